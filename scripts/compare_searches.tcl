package require dicorel
dicorel_compare_searches {*}$argv
