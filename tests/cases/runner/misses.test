source [file join [file dirname [info script]] .. .. common.tcl]

listed_miss_run standin-miss "stand-in reason" {expr {1 + 1}} 3

test standin-misses-1.1 {a passing test beside the listed miss} -body {
  expr {1}
} -result 1
