source [file join [file dirname [info script]] .. .. common.tcl]

test standin-killed-1.1 {a test ahead of the kill} -body {
  expr {1}
} -result 1

exec kill -KILL [pid]
