package require tcltest
package require dicorel

if {$::argc != 2} {
  puts stderr "usage: bin/dicorel tests/one.tcl FILE.test RESULT"
  exit 2
}

# Test bodies run at global level, so the state of this script is kept in
# a namespace where no test variable can overwrite it.
namespace eval ::one_file {
  variable path [file normalize [lindex $::argv 0]]
  variable result [lindex $::argv 1]
  variable source_error ""
}

# The output goes through a pipe to the runner, and line buffering keeps
# tcltest's lines in order with anything written to stderr.
fconfigure stdout -buffering line
tcltest::configure -verbose {body error}
if {[info exists ::env(DICOREL_MATCH)]} {
  tcltest::configure -match $::env(DICOREL_MATCH)
}

if {[catch {source $::one_file::path} ::one_file::message]} {
  puts "ERROR in [file tail $::one_file::path]: $::one_file::message"
  set ::one_file::source_error $::one_file::message
}

# COUNT FOR THE RUNNER
set ::one_file::misses [expr {[info exists ::listed_misses] ? $::listed_misses : {}}]
dicorel::write_file $::one_file::result [list passed $tcltest::numTests(Passed) failed $tcltest::numTests(Failed) \
                                           skipped $tcltest::numTests(Skipped) source_error $::one_file::source_error \
                                           misses $::one_file::misses]
exit [expr {$tcltest::numTests(Failed) > 0 || $::one_file::source_error ne ""}]
