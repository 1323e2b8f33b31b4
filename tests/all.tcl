package require tcltest
package require dicorel

# Test bodies run at global level, so the runner keeps its own state in a
# namespace where no test variable can overwrite it.
namespace eval ::test_runner {
  variable here [file dirname [file normalize [info script]]]
  variable pattern [expr {[info exists ::env(DICOREL_TESTS)] ? $::env(DICOREL_TESTS) : "*.test"}]
  variable broken {}
}
tcltest::configure -verbose {body error}
if {[info exists ::env(DICOREL_MATCH)]} {
  tcltest::configure -match $::env(DICOREL_MATCH)
}
foreach ::test_runner::file [lsort [glob -directory $::test_runner::here $::test_runner::pattern]] {
  if {[catch {source $::test_runner::file} ::test_runner::message]} {
    puts "ERROR in [file tail $::test_runner::file]: $::test_runner::message"
    lappend ::test_runner::broken [file tail $::test_runner::file]
  }
}
set ::test_runner::passed $tcltest::numTests(Passed)
set ::test_runner::failed [expr {$tcltest::numTests(Failed) + [llength $::test_runner::broken]}]
puts ""
if {[info exists ::listed_misses]} {
  foreach miss $::listed_misses {
    puts "listed miss, [lindex $miss 0], [lindex $miss 1]"
  }
}
puts "tests: $::test_runner::passed passed, $::test_runner::failed failed"
if {$::test_runner::failed > 0} {
  exit 1
}
