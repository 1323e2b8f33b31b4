source [file join [file dirname [info script]] .. .. common.tcl]

# The runner started from here is at the third level, which must refuse.
test standin-nested-1.1 {a runner started by a stand-in refuses} -body {
  set status [catch {exec [file join $dicorel::root bin dicorel] [file join $dicorel::root tests all.tcl] \
                       -dir [file dirname [info script]] 2>@1} output]
  list $status [string match "*no further runner starts\ntests: 0 passed, 1 failed*" $output]
} -result {1 1}
