package require dicorel
dicorel_check_reports {*}$argv
