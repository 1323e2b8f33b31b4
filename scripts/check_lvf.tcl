package require dicorel

sta::parse_key_args "check_lvf.tcl" argv keys {-lib_dir -statistics_dir -leave_out} flags {} 1
if {$argv ne ""} {
  dicorel::fail 1814 "check_lvf.tcl: unexpected argument '$argv'"
}
if {![info exists keys(-lib_dir)]} {
  dicorel::fail 1814 "usage: check_lvf.tcl -lib_dir DIR \[-statistics_dir DIR\] \[-leave_out ENTRIES\]"
}
set statistics_dir [file join $dicorel::root lib]
if {[info exists keys(-statistics_dir)]} {
  set statistics_dir $keys(-statistics_dir)
}
set leave_out {}
if {[info exists keys(-leave_out)]} {
  set leave_out $keys(-leave_out)
}
dicorel::lvf::check_directory $keys(-lib_dir) $statistics_dir $leave_out
