source [file join [file dirname [info script]] .. .. common.tcl]

test standin-match-1.1 {a failing stand-in that a match leaves out} -body {
  expr {1}
} -result 0

test standin-match-1.2 {a passing stand-in that a match keeps} -body {
  expr {1}
} -result 1
