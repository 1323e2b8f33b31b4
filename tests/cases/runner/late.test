source [file join [file dirname [info script]] .. .. common.tcl]

test standin-late-1.1 {a stand-in listed after the nominal build} -body {
  expr {1}
} -result 1
