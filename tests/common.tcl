package require tcltest
namespace import -force tcltest::*
set ::cases [file join [file dirname [file normalize [info script]]] cases]
set ::fixtures [file join [file dirname [file normalize [info script]]] fixtures]

# Temporary build folder for a test file
proc test_build_dir {name} {
  set dir [file join [dicorel::build_dir] test $name]
  file delete -force $dir
  file mkdir $dir
  return $dir
}

proc error_code {script} {
  if {[catch {uplevel 1 $script} msg opts]} {
    return [lindex [dict get $opts -errorcode] 1]
  }
  return ok
}

# A listed miss runs on every test run and prints what it gave, but does
# not fail the run.
proc listed_miss_run {name reason script expected} {
  if {[catch {uplevel 1 $script} result]} {
    set result "error: $result"
  }
  if {$result eq $expected} {
    set outcome "now gives the expected {$expected}: remove it from the list"
  } else {
    set outcome "gives {$result}, expected {$expected}"
  }
  lappend ::listed_misses [list $name "ran: $reason; $outcome"]
}

# Leakage results of state n read at the first gmins, one a current in
# amperes drawn from the supply, with each output's voltage
proc leakage_readings {n currents outputs} {
  set results [dict create]
  set g 0
  foreach current $currents {
    incr g
    set reading [expr {100*$n + $g}]
    dict set results supply_current_$reading [expr {-$current}]
    dict for {name volts} $outputs {
      dict set results ${name}_$reading $volts
    }
  }
  return $results
}
