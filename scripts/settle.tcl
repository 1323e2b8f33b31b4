package require dicorel
dicorel_settle {*}$argv
