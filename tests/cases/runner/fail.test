source [file join [file dirname [info script]] .. .. common.tcl]

test standin-fail-1.1 {a passing stand-in} -body {
  expr {2 * 3}
} -result 6

test standin-fail-1.2 {a failing stand-in} -body {
  expr {2 * 3}
} -result 7
