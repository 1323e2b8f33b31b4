package require dicorel
dicorel_signoff_figures {*}$argv
