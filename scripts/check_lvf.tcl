package require dicorel

sta::parse_key_args "check_lvf.tcl" argv keys {-lib_dir -statistics_dir -leave_out -pending} flags {} 1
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
# Arcs of listed sigma misses and cells of listed stale statistics
set pending [file join $dicorel::root signoff pending]
if {[info exists keys(-pending)]} {
  set pending $keys(-pending)
}
set by_corner [dict create]
foreach arc [concat [dicorel::montecarlo::left_out [dicorel::montecarlo::listed_misses $pending]] \
               [dict values [dicorel::fingerprint::listed $pending]]] {
  dict lappend by_corner [lindex $arc 0] [lrange $arc 1 end]
}
dicorel::lvf::check_directory $keys(-lib_dir) $statistics_dir $leave_out $by_corner
