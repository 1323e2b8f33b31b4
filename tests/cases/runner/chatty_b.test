source [file join [file dirname [info script]] .. .. common.tcl]

if {[info exists ::env(STANDIN_LOG)]} {
  set standin_log [open $::env(STANDIN_LOG) a]
  puts $standin_log [file tail [info script]]
  close $standin_log
}

test standin-chatty-b {prints 300 lines one at a time} -body {
  for {set line 1} {$line <= 300} {incr line} {
    puts "chatty_b line $line"
    flush stdout
  }
  return $line
} -result 301
