package require dicorel
dicorel_correlate_paths {*}$argv
