package require dicorel
dicorel_early_late_study {*}$argv
