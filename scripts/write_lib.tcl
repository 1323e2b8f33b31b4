package require dicorel
dicorel_write_lib {*}$argv
