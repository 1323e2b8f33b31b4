package require dicorel
dicorel_report_between {*}$argv
