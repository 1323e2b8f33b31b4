source [file join [file dirname [info script]] .. .. common.tcl]

test standin-pass-1.1 {a passing stand-in} -body {
  expr {1 + 1}
} -result 2

test standin-pass-1.2 {another passing stand-in} -body {
  string length four
} -result 4
