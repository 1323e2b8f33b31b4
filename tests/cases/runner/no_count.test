source [file join [file dirname [info script]] .. .. common.tcl]

test standin-exit-1.1 {a test ahead of the exit} -body {
  expr {1}
} -result 1

exit 0
