source [file join [file dirname [info script]] .. .. common.tcl]

test standin-source-1.1 {a test ahead of the error} -body {
  expr {1}
} -result 1

error "stand-in stops while sourced"
