package require dicorel
dicorel_check_sigma {*}$argv
