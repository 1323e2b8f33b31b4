package require tcltest
package require dicorel

set here [file dirname [file normalize [info script]]]
set pattern [expr {[info exists ::env(DICOREL_TESTS)] ? $::env(DICOREL_TESTS) : "*.test"}]
tcltest::configure -verbose {body error}
if {[info exists ::env(DICOREL_MATCH)]} {
  tcltest::configure -match $::env(DICOREL_MATCH)
}
set broken {}
foreach file [lsort [glob -directory $here $pattern]] {
  if {[catch {source $file} msg]} {
    puts "ERROR in [file tail $file]: $msg"
    lappend broken [file tail $file]
  }
}
set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + [llength $broken]}]
puts ""
if {[info exists ::listed_misses]} {
  foreach miss $::listed_misses {
    puts "listed miss, [lindex $miss 0], [lindex $miss 1]"
  }
}
puts "tests: $passed passed, $failed failed"
if {$failed > 0} {
  exit 1
}
