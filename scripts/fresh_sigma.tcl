package require dicorel
dicorel_fresh_sigma {*}$argv
