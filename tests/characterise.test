source [file join [file dirname [info script]] common.tcl]

set hot_header [dicorel::liberty::read_header [dicorel::kit_liberty hot]]

################################################################
# SEARCH STEPS

# Halve a lattice bracket of width ps, keeping the wider half each time as
# the deck's floor midpoint can, and return the width that is left.
proc worst_bisection {width halvings} {
  set lo 0
  set hi $width
  for {set n 0} {$n < $halvings && $hi - $lo > 1} {incr n} {
    set mid [expr {($lo + $hi)/2}]
    if {$hi - $mid >= $mid - $lo} {
      set lo $mid
    } else {
      set hi $mid
    }
  }
  expr {$hi - $lo}
}

test char-1.1 {a bracket just over 2^10 ps needs 11 halvings and does not close in 10} -body {
  list [dicorel::char::steps_for 1025e-12] [worst_bisection 1025 10] [worst_bisection 1025 11]
} -result {11 2 1}

test char-1.2 {a bracket of 2^10 ps closes in 10 halvings} -body {
  list [dicorel::char::steps_for 1024e-12] [worst_bisection 1024 10] [worst_bisection 1024 9]
} -result {10 1 2}

test char-1.3 {the cold 5 ns by 5 ns point of a setup table closes in its own halving count} -body {
  set ctx [dicorel::char::cell_context [dicorel::char::context cold] sky130_fd_sc_hd__dfxtp_1]
  set job [dicorel::char::constraint_job $ctx {CLK D Q} 0.0005 setup_rising rise_constraint]
  set point [dict get $job points 303]
  set width [expr {2*[dict get $point reach]}]
  set steps [dict get $point halving_limit]
  list [lindex [dict get $job index_1] end] [lindex [dict get $job index_2] end] \
    [expr {$width > 16384}] $steps [worst_bisection $width $steps] [worst_bisection $width [expr {$steps - 1}]]
} -result {5.0 5.0 1 15 1 2}

test char-1.4 {a bracket is closed when its ends are exactly one lattice step apart} -body {
  list [dicorel::char::search_closed 41 42] [dicorel::char::search_closed -3 -2] \
    [dicorel::char::search_closed 41 43] [dicorel::char::search_closed 42 42] \
    [dicorel::char::search_closed 42 41]
} -result {1 1 0 0 0}

test char-1.5 {a grid point's schedule does not depend on where its search starts} -body {
  set ctx [dicorel::char::cell_context [dicorel::char::context hot] sky130_fd_sc_hd__dfxtp_1]
  set full [dicorel::char::constraint_job $ctx {CLK D Q} 0.0005 hold_rising fall_constraint]
  set start {{0.2 -0.3 0.4} {-0.5 0.6 -0.7} {0.8 -0.9 1.0}}
  set bracketed [dicorel::char::constraint_job $ctx {CLK D Q} 0.0005 hold_rising fall_constraint $start]
  set same 1
  foreach {label point} [dict get $full points] {
    if {[dict remove $point start] ne [dict remove [dict get $bracketed points $label] start]} {
      set same 0
    }
  }
  list $same [dict get $full points 203 start] [dict get $bracketed points 203 start]
} -result {1 {} -700}

test char-1.6 {every schedule time is a whole ps and every stop time a whole 10 ps} -body {
  set share 0.6
  set bad {}
  foreach clock_slew {0.01 0.5 5} {
    foreach data_slew {0.01 0.5 5} {
      set point [dicorel::char::constraint_schedule $clock_slew $data_slew $share]
      foreach name {first_fall data_start edge} {
        set ps [expr {[dict get $point $name]/1e-12}]
        if {abs($ps - round($ps)) > 1e-6} { lappend bad $name }
      }
      set tens [expr {[dict get $point stop]/1e-11}]
      if {abs($tens - round($tens)) > 1e-6} { lappend bad stop }
    }
  }
  set bad
} -result {}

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
  set results [dict merge [leakage_readings 1 {1e-9 1e-9} {q 1.8}] [leakage_readings 2 {2.1e-12 2e-12} {q 0.001}]]
  set out {}
  foreach state [dicorel::char::leakage [synthetic_ctx 1.8 1nW] $job $results] {
    lappend out [format %.6g [dict get $state value]]
  }
  set out
} -result {1.8 0.0036}

test char-3.2 {leakage whose Q did not hold, or whose current is not drawn, fails} -body {
  set job [dict create name leak states {CLK&D&Q} q_levels 1]
  list [error_code {dicorel::char::leakage [synthetic_ctx 1.8 1nW] $job [leakage_readings 1 {1e-9 1e-9} {q 0.5}]}] \
    [error_code {dicorel::char::leakage [synthetic_ctx 1.8 1nW] $job [leakage_readings 1 {1e-9 -1e-9} {q 1.8}]}] \
    [error_code {dicorel::char::leakage [synthetic_ctx 1.8 1mJ] $job [leakage_readings 1 {1e-9 1e-9} {q 1.8}]}] \
    [error_code {dicorel::char::leakage [synthetic_ctx 1.8 1nW] $job [leakage_readings 1 {1e-9} {q 1.8}]}]
} -result {654 655 653 658}

# GMIN STEPS
test char-3.4 {a reading that moves 6% over a decade of gmin is not written there, one that moves 4% is} -body {
  list [dicorel::char::settled_reading {1.06e-12 1e-12 1e-12}] [dicorel::char::settled_reading {1.04e-12 1e-12}] \
    [dicorel::char::settled_reading {0.94e-12 1e-12 1e-12}] [dicorel::char::settled_reading {0.96e-12 1e-12}]
} -result {{settled 1 current 1e-12 gmin 1e-17} {settled 1 current 1e-12 gmin 1e-16} {settled 1 current 1e-12 gmin 1e-17} {settled 1 current 1e-12 gmin 1e-16}}

test char-3.5 {a state that never settles within the count is left out with its readings and listed by name} -setup {
  set saved $dicorel::char::unsettled_leakage
  set dicorel::char::unsettled_leakage {}
} -body {
  set job [dict create name leak states {CLK&D&Q !CLK&!D&!Q} q_levels {1 0}]
  set results [dict merge [leakage_readings 1 {2e-12 1.5e-12 1.2e-12 1e-12 0.9e-12} {q 1.8}] \
                 [leakage_readings 2 {1.02e-12 1e-12} {q 0}]]
  set context [dict merge [synthetic_ctx 1.8 1nW] {corner cold cell standin_flop}]
  set states [dicorel::char::leakage $context $job $results]
  lassign [dicorel::char::written_leakage $context $states] written mean
  set rows [dicorel::char::leakage_rows $dicorel::char::unsettled_leakage]
  list [dict get [lindex $states 0] settled] $written [format %.4g $mean] $rows
} -cleanup {
  set dicorel::char::unsettled_leakage $saved
} -result [list 0 {{when !CLK&!D&!Q value 0.0018}} 0.0018 \
             [dict create {leakage:cold/standin_flop/CLK&D&Q} "left out: its reading never settled within 5% over a decade of gmin (in nW, 0.0036 at 1e-15, 0.0027 at 1e-16, 0.00216 at 1e-17, 0.0018 at 1e-18, 0.00162 at 1e-19)"]]

test char-3.6 {readings cut short without agreeing, going on past an agreeing pair, or a cell with no settled state fail} -body {
  set context [dict merge [synthetic_ctx 1.8 1nW] {corner cold cell standin_flop}]
  set unsettled [dict create when CLK&D&Q readings {1 2} gmins {1e-15 1e-16} settled 0]
  list [error_code {dicorel::char::settled_reading {2e-12 1e-12 0.5e-12}}] \
    [error_code {dicorel::char::settled_reading {1e-12 1e-12 1e-12}}] \
    [error_code {dicorel::char::settled_reading {6e-12 5e-12 4e-12 3e-12 2e-12 1e-12}}] \
    [error_code {dicorel::char::written_leakage $context [list $unsettled]}]
} -result {658 658 658 659}

test char-3.7 {leakage rows listed as built pass, and a missing, changed or extra row is named} -body {
  set path [file join [test_build_dir char/leakage_rows] pending]
  set rows [dict create leakage:cold/a/X "left out: r1" leakage:cold/b/Y "left out: r2"]
  dicorel::write_file $path "plan:x  not built\n[format %-40s leakage:cold/a/X] left out: r1\nleakage:cold/b/Y  left out: r2\n"
  set same [dicorel::char::leakage_row_problems $path $rows]
  set missing [dicorel::char::leakage_row_problems $path [dict merge $rows {leakage:cold/c/Z {left out: r3}}]]
  set changed [dicorel::char::leakage_row_problems $path [dict replace $rows leakage:cold/b/Y "left out: r9"]]
  set extra [dicorel::char::leakage_row_problems $path [dict remove $rows leakage:cold/a/X]]
  dicorel::write_file $path "leakage:cold/a/X\n"
  list $same [llength $missing] [string match "leakage:cold/c/Z: *" [lindex $missing 0]] [llength $changed] \
    [string match "leakage:cold/a/X is listed, but the state now settles*" [lindex $extra 0]] \
    [error_code {dicorel::char::leakage_row_problems $path $rows}]
} -result {{} 1 1 1 1 1817}

test char-3.3 {capacitance is charge over swing, rise and fall apart} -body {
  set c [dicorel::char::capacitance [synthetic_ctx 1.8 1nW] {name cap} {rise_charge -3.6e-15 fall_charge 4.5e-15}]
  list [format %.6g [dict get $c rise_capacitance]] [format %.6g [dict get $c fall_capacitance]] \
    [format %.6g [dict get $c capacitance]]
} -result {0.002 0.0025 0.00225}

test char-3.4 {a capacitance of the wrong sign fails} -body {
  error_code {dicorel::char::capacitance [synthetic_ctx 1.8 1nW] {name cap} {rise_charge 3.6e-15 fall_charge 4.5e-15}}
} -result 641

test char-3.5 {grid values go to ns and a non-positive one fails} -body {
  set job [dict create name grid index_1 {0.01 0.5} index_2 {0.001} entries {}]
  set results {}
  foreach table {cell_rise cell_fall rise_transition fall_transition} {
    dict set results ${table}_101 1e-10
    dict set results ${table}_201 2e-10
  }
  set tables [dicorel::char::grid_tables [synthetic_ctx 1.8 1nW] $job $results]
  dict set results fall_transition_201 0
  list [dict get $tables cell_fall values] [error_code {dicorel::char::grid_tables [synthetic_ctx 1.8 1nW] $job $results}]
} -result {{0.1 0.2} 611}

test char-3.6 {a constraint takes the passing end in ps, and a bracket that is open or off the lattice fails} -body {
  set job [dict create name setup index_1 {0.01} index_2 {0.01 0.5}]
  set results {lo_101 100 hi_101 101 lo_102 -201 hi_102 -200}
  set table [dicorel::char::constraint_table $job $results]
  set open [dict replace $results lo_102 -202]
  set off [dict replace $results lo_101 100.5 hi_101 101.5]
  list [dict get $table values] [error_code {dicorel::char::constraint_table $job $open}] \
    [error_code {dicorel::char::constraint_table $job $off}]
} -result {{{0.101 -0.2}} 621 621}

test char-3.7 {pulse width takes the wider Q direction in either order} -body {
  set job [dict create name mpw index_1 {0.01}]
  set a [dicorel::char::pulse_width_table $job {lo_101 199 hi_101 200 lo_102 299 hi_102 300}]
  set b [dicorel::char::pulse_width_table $job {lo_101 299 hi_101 300 lo_102 199 hi_102 200}]
  set open [error_code {dicorel::char::pulse_width_table $job {lo_101 197 hi_101 200 lo_102 299 hi_102 300}}]
  list [dict get $a values] [dict get $b values] $open
} -result {0.3 0.3 632}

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
    [error_code {dicorel::char::search_kind nochange_high_high rise_constraint}] \
    [error_code {dicorel::char::search_kind removal_rising fall_constraint}]
} -result {{sense -1 qinit 0 v0 0 v1 0 v2 1} {sense 1 qinit 1 v0 1 v1 0 v2 1} 620 620}

test char-4.4 {recovery releases the clear before the clock and must capture; removal releases it after and must hold Q still} -body {
  list [dicorel::char::search_kind recovery_rising rise_constraint] \
    [dicorel::char::search_kind removal_rising rise_constraint]
} -result {{sense -1 qinit 0 v0 0 v1 0 v2 1} {sense 1 qinit 0 v0 0 v1 0 v2 1 rule 1}}
