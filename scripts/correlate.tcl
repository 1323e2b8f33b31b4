package require dicorel
dicorel_correlate {*}$argv
