source [file join [file dirname [info script]] common.tcl]

set measure_cases [file join $::cases measure]

test measure-1.1 {a clean log gives every value, repeated names in order} -body {
  set r [dicorel::measure::parse [file join $measure_cases good.log] {cell_rise_101 cell_fall_101}]
  list [dict get $r cell_rise_101] [dict get $r point_101] [dict get $r rise_charge]
} -result {2.704593e-10 {1.03333e-9 5.16667e-10} -3.73866e-15}

test measure-1.2 {a truncated log fails} -body {
  error_code {dicorel::measure::parse [file join $measure_cases truncated.log]}
} -result 405

test measure-1.3 {a measure that printed failed stops with its line} -body {
  catch {dicorel::measure::parse [file join $measure_cases failed_measure.log]} msg
  list [error_code {dicorel::measure::parse [file join $measure_cases failed_measure.log]}] \
    [regexp {failed_measure.log line 14:} $msg]
} -result {403 1}

test measure-1.4 {a line of unknown form stops with its line} -body {
  catch {dicorel::measure::parse [file join $measure_cases unknown_line.log]} msg
  list [error_code {dicorel::measure::parse [file join $measure_cases unknown_line.log]}] \
    [regexp {unknown_line.log line 12:} $msg]
} -result {404 1}

test measure-1.5 {a value that is not finite fails} -body {
  error_code {dicorel::measure::parse [file join $measure_cases not_finite.log]}
} -result 402

test measure-1.6 {a missing expected name fails} -body {
  error_code {dicorel::measure::parse [file join $measure_cases good.log] {cell_rise_101 cell_rise_102}}
} -result 406

test measure-1.7 {a search that could not bracket fails} -body {
  error_code {dicorel::measure::parse [file join $measure_cases search_failed.log]}
} -result 403

test measure-1.8 {a missing log fails} -body {
  error_code {dicorel::measure::parse [file join $measure_cases no_such.log]}
} -result 401

test measure-2.1 {gmin stepping that ngspice reports complete is known chatter} -body {
  set dir [test_build_dir measure]
  set log [file join $dir gmin.log]
  dicorel::write_file $log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nx_1 = 1.5e-10\nNote: Simulation executed from .control section\n"
  dict get [dicorel::measure::parse $log x_1] x_1
} -result 1.5e-10
