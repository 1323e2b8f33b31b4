source [file join [file dirname [info script]] common.tcl]

set hot_header [dicorel::liberty::read_header [dicorel::kit_liberty hot]]

################################################################
# SEARCH STEPS

test char-1.1 {a bracket just over 2^10 ps needs 11 halvings and does not close in 10} -body {
  set width 1024.5e-12
  list [dicorel::char::steps_for $width] [dicorel::char::search_closed [expr {$width/2**10}]] \
    [dicorel::char::search_closed [expr {$width/2**11}]]
} -result {11 0 1}

test char-1.2 {a bracket just under 2^10 ps closes in 10 halvings} -body {
  set width 1023.5e-12
  list [dicorel::char::steps_for $width] [dicorel::char::search_closed [expr {$width/2**10}]]
} -result {10 1}

test char-1.3 {the 5 ns ramp bracket of the cold corner closes in its own count} -body {
  set width [expr {2*(5e-9/0.6 + 5e-9/0.6) + 2e-9}]
  set steps [dicorel::char::steps_for $width]
  list $steps [dicorel::char::search_closed [expr {$width/2**$steps}]] \
    [dicorel::char::search_closed [expr {$width/2**($steps - 1)}]]
} -result {16 1 0}

test char-1.4 {a closed bracket is at most 1 ps and never negative} -body {
  list [dicorel::char::search_closed 1.001e-12] [dicorel::char::search_closed 0.999e-12] \
    [dicorel::char::search_closed -1e-15]
} -result {0 1 0}

################################################################
# DRIVER WAVEFORM AND UNITS

test char-2.1 {the kit's ramp runs its full swing in slew over 0.6} -body {
  format %.6f [dicorel::char::ramp_share $hot_header]
} -result 0.600000

test char-2.2 {a bent driver waveform fails} -body {
  set header $hot_header
  set values [dict get $header driver_waveform values]
  lset values 2 1 [expr {[lindex $values 2 1]*1.1}]
  dict set header driver_waveform values $values
  error_code {dicorel::char::ramp_share $header}
} -result 603

test char-2.3 {a waveform that disagrees with the slew thresholds fails} -body {
  set header $hot_header
  dict set header slew_lower_threshold_pct_rise 10
  error_code {dicorel::char::ramp_share $header}
} -result 605

test char-2.4 {units other than ns, pF and V fail} -body {
  set a $hot_header
  dict set a time_unit 1ps
  set b $hot_header
  dict set b capacitive_load_unit {1 ff}
  list [error_code {dicorel::char::check_units $a}] [error_code {dicorel::char::check_units $b}] \
    [error_code {dicorel::char::check_units $hot_header}]
} -result {606 607 ok}

################################################################
# RESULT CONVERSION

proc synthetic_ctx {vdd unit} {
  dict create vdd $vdd header [dict create leakage_power_unit $unit slew_derate_from_library 1.0] \
    kit_file nokit.lib
}

test char-3.1 {leakage is supply current times VDD in the header's unit} -body {
  set job [dict create name leak states {{CLK&D&Q} {!CLK&!D&!Q}} q_levels {1 0}]
  set results [dict create supply_current_1 -1e-9 q_1 1.8 supply_current_2 -2e-12 q_2 0.001]
  set out {}
  foreach state [dicorel::char::leakage [synthetic_ctx 1.8 1nW] $job $results] {
    lappend out [format %.6g [dict get $state value]]
  }
  set out
} -result {1.8 0.0036}

test char-3.2 {leakage whose Q did not hold, or whose current is not drawn, fails} -body {
  set job [dict create name leak states {CLK&D&Q} q_levels 1]
  list [error_code {dicorel::char::leakage [synthetic_ctx 1.8 1nW] $job {supply_current_1 -1e-9 q_1 0.5}}] \
    [error_code {dicorel::char::leakage [synthetic_ctx 1.8 1nW] $job {supply_current_1 1e-9 q_1 1.8}}] \
    [error_code {dicorel::char::leakage [synthetic_ctx 1.8 1mJ] $job {supply_current_1 -1e-9 q_1 1.8}}]
} -result {654 655 653}

test char-3.3 {capacitance is charge over swing, rise and fall apart} -body {
  set c [dicorel::char::capacitance [synthetic_ctx 1.8 1nW] {name cap} {rise_charge -3.6e-15 fall_charge 4.5e-15}]
  list [format %.6g [dict get $c rise_capacitance]] [format %.6g [dict get $c fall_capacitance]] \
    [format %.6g [dict get $c capacitance]]
} -result {0.002 0.0025 0.00225}

test char-3.4 {a capacitance of the wrong sign fails} -body {
  error_code {dicorel::char::capacitance [synthetic_ctx 1.8 1nW] {name cap} {rise_charge 3.6e-15 fall_charge 4.5e-15}}
} -result 641

test char-3.5 {grid values go to ns and a non-positive one fails} -body {
  set job [dict create name grid index_1 {0.01 0.5} index_2 {0.001}]
  set results {}
  foreach table {cell_rise cell_fall rise_transition fall_transition} {
    dict set results ${table}_101 1e-10
    dict set results ${table}_201 2e-10
  }
  set tables [dicorel::char::grid_tables [synthetic_ctx 1.8 1nW] $job $results]
  dict set results fall_transition_201 0
  list [dict get $tables cell_fall values] [error_code {dicorel::char::grid_tables [synthetic_ctx 1.8 1nW] $job $results}]
} -result {{0.1 0.2} 611}

test char-3.6 {a constraint takes the passing end, and an open bracket fails} -body {
  set job [dict create name setup index_1 {0.01} index_2 {0.01 0.5}]
  set results {lo_101 1.0e-10 hi_101 1.009e-10 width_101 0.9e-12 lo_102 2e-10 hi_102 2.0008e-10 width_102 0.8e-12}
  set table [dicorel::char::constraint_table $job $results]
  dict set results width_102 1.5e-12
  set row [lmap v [lindex [dict get $table values] 0] {format %.6g $v}]
  list $row [error_code {dicorel::char::constraint_table $job $results}]
} -result {{0.1009 0.20008} 621}

test char-3.7 {pulse width takes the wider Q direction in either order} -body {
  set job [dict create name mpw index_1 {0.01}]
  set a [dicorel::char::pulse_width_table $job {hi_101 2e-10 width_101 0 hi_102 3e-10 width_102 0}]
  set b [dicorel::char::pulse_width_table $job {hi_101 3e-10 width_101 0 hi_102 2e-10 width_102 0}]
  list [dict get $a values] [dict get $b values]
} -result {0.3 0.3}

################################################################
# STATES AND KINDS

test char-4.1 {a leakage state gives each pin's level} -body {
  dicorel::char::state_levels "!CLK&D&Q" {CLK D Q}
} -result {CLK 0 D 1 Q 1}

test char-4.2 {a state naming another pin, or leaving one out, fails} -body {
  list [error_code {dicorel::char::state_levels "!CLK&SCE&Q" {CLK D Q}}] \
    [error_code {dicorel::char::state_levels "CLK&D" {CLK D Q}}]
} -result {650 651}

test char-4.3 {setup takes D before the clock, hold after it, each from the other start} -body {
  list [dicorel::char::search_kind setup_rising rise_constraint] \
    [dicorel::char::search_kind hold_rising rise_constraint] \
    [error_code {dicorel::char::search_kind recovery_rising rise_constraint}]
} -result {{sense -1 qinit 0 v0 0 v1 0 v2 1} {sense 1 qinit 1 v0 1 v1 0 v2 1} 620}
