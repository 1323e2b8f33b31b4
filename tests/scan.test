source [file join [file dirname [info script]] common.tcl]

set scan_ctx [dicorel::char::cell_context [dicorel::char::context hot] sky130_fd_sc_hd__sdfxtp_1]
set enable_ctx [dicorel::char::cell_context [dicorel::char::context hot] sky130_fd_sc_hd__edfxtp_1]

# A made-up flop view: inputs A, B and CLK, the next state given
proc scan_standin {next_state {clear ""}} {
  set ff [dict create state IQ state_n IQ_N clocked_on CLK next_state $next_state]
  if {$clear ne ""} {
    dict set ff clear $clear
  }
  set pins {}
  foreach {name direction} {CLK input A input B input R input Q output} {
    lappend pins [dict create name $name direction $direction clock [expr {$name eq "CLK"}]]
  }
  dict create cell standin_scan ports {CLK A B R VGND VNB VPB VPWR Q} \
    view [dict create ff $ff pins $pins functions {Q IQ}]
}

################################################################
# SIDE LEVELS FROM THE FUNCTION

test scan-1.1 {sdfxtp_1: D with SCE low, SCD with SCE high, SCE over D and SCD opposite, each way} -body {
  lmap pin {CLK D SCD SCE} {dicorel::char::flop_side_plans $scan_ctx CLK $pin}
} -result {{{levels {} sense 1}} {{levels {SCD 0 SCE 0} sense 1}} {{levels {D 0 SCE 1} sense 1}} {{levels {D 0 SCD 1} sense 1} {levels {D 1 SCD 0} sense -1}}}

test scan-1.2 {edfxtp_1: D with DE high; DE with D opposite the stored level, each way, loaded with DE high} -body {
  list [dicorel::char::flop_pins $enable_ctx] \
    [dicorel::char::flop_side_plans $enable_ctx CLK D] [dicorel::char::flop_side_plans $enable_ctx CLK DE]
} -result {{CLK D Q} {{levels {DE 1} sense 1}} {{levels {D 1} sense 1 stored 0 load {D 0}} {levels {D 0} sense -1 stored 1 load {D 1}}}}

test scan-1.3 {a two-input next state gives the other input's passing level, in either order} -body {
  set and [scan_standin (A&B)]
  set or [scan_standin (A|B)]
  list [dicorel::char::flop_side_plans $and CLK A] [dicorel::char::flop_side_plans $and CLK B] \
    [dicorel::char::flop_side_plans $or CLK A] [dicorel::char::flop_side_plans $or CLK B] \
    [dicorel::char::flop_side_plans [scan_standin (A^B)] CLK A] [dicorel::char::flop_side_plans [scan_standin !(A|B)] CLK B]
} -result {{{levels {B 1 R 0} sense 1}} {{levels {A 1 R 0} sense 1}} {{levels {B 0 R 0} sense 1}} {{levels {A 0 R 0} sense 1}} {{levels {B 0 R 0} sense 1} {levels {B 1 R 0} sense -1}} {{levels {A 0 R 0} sense -1}}}

test scan-1.4 {a clear holds its inactive level, and a searched clear sets the others against the cleared level} -body {
  set ctx [scan_standin (A&B) !R]
  list [dicorel::char::flop_side_plans $ctx CLK A] [dicorel::char::flop_side_plans $ctx CLK R]
} -result {{{levels {R 1 B 1} sense 1}} {{levels {A 1 B 1} sense 1}}}

test scan-1.5 {a pin the next state cannot follow, or a garbled next state, fails} -body {
  list [error_code {dicorel::char::flop_side_plan [scan_standin (A&!A)] CLK A}] \
    [error_code {dicorel::char::flop_side_plan [scan_standin (B&IQ)] CLK A}] \
    [error_code {dicorel::char::flop_side_plan [scan_standin (A#B)] CLK A}] \
    [error_code {dicorel::char::flop_side_plan [scan_standin (A&C)] CLK A}] \
    [error_code {dicorel::char::flop_side_plan $scan_ctx CLK SCE 2}]
} -result {666 666 1320 1321 667}

################################################################
# ENABLE SEARCHES

test scan-2.1 {an enable pin's search moves D after the first edge; a scan pin's sides stay put} -body {
  list [dicorel::char::flop_side_lines $enable_ctx {CLK DE Q}] [dicorel::char::flop_side_lines $enable_ctx {CLK D Q}] \
    [dicorel::char::flop_side_lines $scan_ctx {CLK SCE Q}]
} -result [list "VSIDE_d d 0 PWL(0 0.0 {ta+rd} 0.0 {ta+2*rd} 1.8)" "VSIDE_de de 0 1.8" "VSIDE_d d 0 0.0\nVSIDE_scd scd 0 1.8"]

test scan-2.2 {an enable pin loads with the pin high over either stored level; a low pin at the edge takes the still rule} -body {
  set out {}
  foreach vector {0 1} {
    foreach {timing_type table} {setup_rising rise_constraint setup_rising fall_constraint
                                 hold_rising rise_constraint hold_rising fall_constraint} {
      set entry [dicorel::char::search_entry $enable_ctx {CLK DE Q} 1 $timing_type $table 0.01 0.01 0.0005 "" "" $vector]
      lappend out [list [dict get $entry first_level] [dict get $entry last_level] [dict get $entry rule] [dict get $entry initial_q]]
    }
  }
  set out
} -result {{1.8 1.8 0 0} {1.8 0.0 1 0} {1.8 1.8 1 0} {1.8 0.0 0 0} {1.8 1.8 0 1} {1.8 0.0 1 1} {1.8 1.8 1 1} {1.8 0.0 0 1}}

test scan-2.5 {SCE's second vector starts from the inverse stored level, and the written table is the worse of the two, either order} -body {
  set entries [lmap vector {0 1} {dicorel::char::search_entry $scan_ctx {CLK SCE Q} 1 setup_rising rise_constraint 0.01 0.01 0.0005 "" "" $vector}]
  set first [dict create index_1 {0.01 0.5} index_2 {0.01 0.5} values {{1 4} {2 3}}]
  set second [dict create index_1 {0.01 0.5} index_2 {0.01 0.5} values {{2 3} {1 4}}]
  list [lmap entry $entries {dict get $entry initial_q}] [dict get [dicorel::char::worse_table $first $second] values] \
    [dict get [dicorel::char::worse_table $second $first] values] \
    [error_code {dicorel::char::worse_table $first [dict replace $second index_2 {0.01 1.5}]}] \
    [dicorel::char::flop_side_lines $scan_ctx {CLK SCE Q} 1]
} -result [list {0 1} {{2 4} {2 4}} {{2 4} {2 4}} 668 "VSIDE_d d 0 1.8\nVSIDE_scd scd 0 0.0"]

test scan-2.3 {job names carry the pin for every constrained pin but D} -body {
  lmap job [dicorel::char::cell_jobs $scan_ctx] {
    expr {[string match *_rising.* [dict get $job name]] ? [file tail [dict get $job name]] : [continue]}
  }
} -result {setup_rising.rise_constraint setup_rising.fall_constraint hold_rising.rise_constraint hold_rising.fall_constraint setup_rising.rise_constraint.SCD setup_rising.fall_constraint.SCD hold_rising.rise_constraint.SCD hold_rising.fall_constraint.SCD setup_rising.rise_constraint.SCE setup_rising.rise_constraint.SCE.vector2 setup_rising.fall_constraint.SCE setup_rising.fall_constraint.SCE.vector2 hold_rising.rise_constraint.SCE hold_rising.rise_constraint.SCE.vector2 hold_rising.fall_constraint.SCE hold_rising.fall_constraint.SCE.vector2}

# A D search and a DE search in one deck: D follows its own ramp for the
# first and steps after the first edge for the second
test scan-2.4 {a deck of a D search and a DE search gives each the value of its own deck} -body {
  set d [dicorel::char::search_entry $enable_ctx {CLK D Q} 1 setup_rising rise_constraint 0.01 0.01 0.0005]
  set de [dicorel::char::search_entry $enable_ctx {CLK DE Q} 2 setup_rising rise_constraint 0.01 0.01 0.0005]
  set mixed [dicorel::char::timing_job $enable_ctx {CLK D Q} [list $d $de] scan_mixed]
  set alone [list [dicorel::char::timing_job $enable_ctx {CLK D Q} [list $d] scan_alone_d] \
                  [dicorel::char::timing_job $enable_ctx {CLK DE Q} [list $de] scan_alone_de]]
  set results [dicorel::run::batch [concat [list $mixed] $alone]]
  set together [dict get $results [dict get $mixed name]]
  set out {}
  foreach job $alone label {1 2} {
    lappend out [expr {[dicorel::char::constraint_value $mixed $together $label]
                       == [dicorel::char::constraint_value $job [dict get $results [dict get $job name]] $label]}]
  }
  lappend out [regexp -line {^compose toggle_ds values 0 1.8$} [dict get $mixed deck]]
} -result {1 1 1}

test scan-2.6 {leakage decks store through D with SCE and SCD low or DE high; dfrtp_4's RESET_B holds its level} -body {
  set lines {}
  foreach {ctx cell} [list $scan_ctx sdfxtp_1 $enable_ctx edfxtp_1 \
                        [dicorel::char::cell_context [dicorel::char::context hot] sky130_fd_sc_hd__dfrtp_4] dfrtp_4] {
    set deck [dict get [dicorel::char::leakage_job $ctx CLK D Q] deck]
    lappend lines $cell [lsearch -all -inline -regexp [split $deck \n] {^(VSIDE|\.param \w+_level)}]
  }
  set lines
} -result {sdfxtp_1 {{.param scd_level=0 scd_store=0} {.param sce_level=0 sce_store=0} {VSIDE_scd scd 0 PWL(0 {scd_start} 3n {scd_start} 3.05n {scd_level*vdd})} {VSIDE_sce sce 0 PWL(0 {sce_start} 3n {sce_start} 3.05n {sce_level*vdd})}} edfxtp_1 {{.param de_level=0 de_store=1} {VSIDE_de de 0 PWL(0 {de_start} 3n {de_start} 3.05n {de_level*vdd})}} dfrtp_4 {{.param reset_b_level=0} {VSIDE_reset_b reset_b 0 {reset_b_level*vdd}}}}

################################################################
# COMMITTED TABLES AGAINST PLAIN WAVEFORMS

proc scan_committed {cell pin related timing_type table} {
  set file [file join $dicorel::root lib dicorel_tt_100C_1v80.lib]
  set node [dicorel::char::committed_cell $file $cell]
  dict get [dicorel::liberty::find_table $node $pin $related $timing_type $table] values
}

# One transient: edge 1 at 1 ns, edge 2 at 10 ns with CLK 10 ps. Q is read
# at the end and 1.1 clock to Q delays after edge 2.
proc scan_run {ctx name data_node data_pwl side_sources check_delay} {
  set vdd [dict get $ctx vdd]
  set rc [expr {0.01e-9/[dict get $ctx ramp_share]}]
  set edge 10e-9
  set clock [list 0 0 1e-9 0 [expr {1e-9 + $rc}] $vdd 4e-9 $vdd [expr {4e-9 + $rc}] 0 $edge 0 [expr {$edge + $rc}] $vdd]
  set params [dict create cell [dict get $ctx cell] corner hot models [dict get $ctx models] \
    netlist [dict get $ctx netlist] temp [dict get $ctx temp] vdd $vdd pins [dict get $ctx pins] \
    data_node $data_node side_sources $side_sources \
    clock_pwl [join $clock " "] data_pwl [join $data_pwl " "] load 0.5f tstep 2p tstop 16n \
    t_end 15.9n t_edge [format %g $edge] t_check [format %g [expr {$edge + $rc/2 + $check_delay}]]]
  dict create name test/scan/$name section tt expect {q_end q_before q_after} \
    deck [dicorel::deck::expand capture_check $params]
}

proc scan_levels {results name} {
  set r [dict get $results test/scan/$name]
  list [expr {[lindex [dict get $r q_end] 0] > 0.9}] [expr {[lindex [dict get $r q_after] 0] > 0.9}]
}

# CLK 10 ps, data pin 500 ps: the 50% points of edge 2 and of the data ramp
set scan_edge_mid [expr {10e-9 + 0.01e-9/0.6/2}]
set scan_ramp [expr {0.5e-9/0.6}]

test scan-3.1 {SCD setup: SCD rising 5 ps before the table's time is taken with SCE high, 30 ps after it is not} -body {
  set cell sky130_fd_sc_hd__sdfxtp_1
  set setup [expr {[lindex [scan_committed $cell SCD CLK setup_rising rise_constraint] 0 1]*1e-9}]
  set check [expr {1.1*[lindex [scan_committed $cell Q CLK rising_edge cell_rise] 0 0]*1e-9}]
  set vdd [dict get $scan_ctx vdd]
  set sides "VSIDE_d d 0 0\nVSIDE_sce sce 0 $vdd"
  set jobs {}
  foreach {name offset} [list scd_pass [expr {-$setup - 5e-12}] scd_fail [expr {-$setup + 30e-12}]] {
    set start [expr {$scan_edge_mid + $offset - $scan_ramp/2}]
    lappend jobs [scan_run $scan_ctx $name scd [list 0 0 $start 0 [expr {$start + $scan_ramp}] $vdd] $sides $check]
  }
  set results [dicorel::run::batch $jobs]
  list [scan_levels $results scd_pass] [expr {[scan_levels $results scd_fail] ne "1 1"}]
} -result {{1 1} 1}

# Edge 1 loads D low with DE high; DE falls at 5 ns and D rises at 6 ns, so
# a low DE at edge 2 keeps Q low and an early rise of DE takes D's high
test scan-3.2 {DE hold: DE rising 5 ps after the table's time keeps Q low, 30 ps before it takes D} -body {
  set cell sky130_fd_sc_hd__edfxtp_1
  set hold [expr {[lindex [scan_committed $cell DE CLK hold_rising rise_constraint] 0 1]*1e-9}]
  set check [expr {1.1*[lindex [scan_committed $cell Q CLK rising_edge cell_rise] 0 0]*1e-9}]
  set vdd [dict get $enable_ctx vdd]
  set sides "VSIDE_d d 0 PWL(0 0 6n 0 6.1n $vdd)"
  set jobs {}
  foreach {name offset} [list de_pass [expr {$hold + 5e-12}] de_fail [expr {$hold - 30e-12}]] {
    set start [expr {$scan_edge_mid + $offset - $scan_ramp/2}]
    lappend jobs [scan_run $enable_ctx $name de [list 0 $vdd 5n $vdd 5.1n 0 $start 0 [expr {$start + $scan_ramp}] $vdd] \
                    $sides $check]
  }
  set results [dicorel::run::batch $jobs]
  list [scan_levels $results de_pass] [expr {[scan_levels $results de_fail] ne "0 0"}]
} -result {{0 0} 1}

################################################################
# SIDE LEVELS INVERTED

# One search point (setup of the pin rising, CLK 10 ps, pin 10 ps) with the
# function's side levels, and again with the side pin's final level
# inverted: the inverted deck must fail or close elsewhere
proc scan_inverted {ctx pin side} {
  set job [dicorel::char::constraint_job $ctx [list CLK $pin Q] 0.0005 setup_rising rise_constraint "" {101}]
  set node [string tolower $side]
  set deck [dict get $job deck]
  if {![regexp -line "^VSIDE_$node $node 0 (.*)\$" $deck line level]} {
    return "no side source of $side"
  }
  set vdd [dict get $ctx vdd]
  if {[regexp {^PWL\((.*) ([0-9.]+)\)$} $level -> head last]} {
    set inverted "PWL($head [expr {$vdd - $last}])"
  } else {
    set inverted [expr {$vdd - $level}]
  }
  set flipped [dict replace $job name [dict get $job name]/inverted_$side \
                 deck [string map [list $line "VSIDE_$node $node 0 $inverted"] $deck]]
  set normal [dicorel::char::constraint_value $job [dict get [dicorel::run::batch [list $job]] [dict get $job name]] 101]
  if {[catch {dicorel::run::batch [list $flipped]} results]} {
    return [list $normal failed]
  }
  if {[catch {dicorel::char::constraint_value $flipped [dict get $results [dict get $flipped name]] 101} other]} {
    return [list $normal failed]
  }
  return [list $normal [expr {$other == $normal ? "same" : "differs"}]]
}

test scan-4.1 {SCD, SCE and DE searches fail or move with the function's side level inverted} -body {
  lmap {ctx pin side} [list $scan_ctx SCD SCE $scan_ctx SCE SCD $enable_ctx DE D] {
    lindex [scan_inverted $ctx $pin $side] 1
  }
} -result {failed failed failed}

################################################################
# NGSPICE DEFECT KEPT REPRODUCED

# edfxtp_1's slowest CLK to Q point at hot on a whole ps period stops at
# 63.26 ns, where ngspice 45 ends the run with "Timestep too small" at the
# stop time itself; the whole ns schedule runs. A fixed ngspice passes the
# first job, and this test then fails.
test scan-5.1 {ngspice stops at a 63.26 ns stop of edfxtp_1's slowest point and runs at the whole ns one} -body {
  set grid [dicorel::liberty::find_table [dict get $enable_ctx kit_cell] Q CLK rising_edge cell_rise]
  set points [list [lrange [dict get $grid index_1] end end] [lrange [dict get $grid index_2] end end]]
  set grains $dicorel::schedule_grains
  dict set dicorel::schedule_grains sky130_fd_sc_hd__edfxtp_1 1
  set fine [dicorel::char::clk_to_q_job $enable_ctx {CLK D Q} $points clk_to_q_whole_ps]
  set dicorel::schedule_grains $grains
  set whole [dicorel::char::clk_to_q_job $enable_ctx {CLK D Q} $points clk_to_q_whole_ns]
  set stops [list [dict get [lindex [dict get $fine entries] 0] stop] [dict get [lindex [dict get $whole entries] 0] stop]]
  list [format %.4g [lindex $stops 0]] [error_code {dicorel::run::batch [list $fine]}] \
    [format %.4g [lindex $stops 1]] [error_code {dicorel::run::batch [list $whole]}]
} -result {6.326e-08 505 6.5e-08 ok}

test scan-5.2 {edfxtp_1's delay points take whole ns periods and stops at both corners} -body {
  set bad {}
  foreach corner {hot cold} {
    set ctx [dicorel::char::cell_context [dicorel::char::context $corner] sky130_fd_sc_hd__edfxtp_1]
    foreach entry [dict get [dicorel::char::clk_to_q_job $ctx {CLK D Q}] entries] {
      foreach key {first_rise stop} {
        set ns [expr {[dict get $entry $key]/1e-9}]
        if {abs($ns - round($ns)) > 1e-6} {
          lappend bad "$corner [dict get $entry label] $key"
        }
      }
    }
  }
  set bad
} -result {}

################################################################
# MONTE CARLO OVER TWO SIDE VECTORS

# Nominal SCE setup (rise) at hot, ns, from the two vectors' own searches:
# D low and SCD high {0.158 0.293 0.42} {0.085 0.213 0.327} {0.082 0.208 0.315},
# D high and SCD low {0.254 0.33 0.356} {0.155 0.231 0.257} {0.096 0.173 0.198}
test scan-6.1 {each point of a two-vector table is sampled in the vector that governs it nominally} -body {
  list [dicorel::montecarlo::governing_vectors $scan_ctx SCE setup_rising rise_constraint] \
    [dicorel::montecarlo::governing_vectors $scan_ctx D setup_rising rise_constraint]
} -result {{101 1 102 1 103 0 201 1 202 1 203 0 301 1 302 0 303 0} {}}

test scan-6.2 {a full-build sample splits SCE's table between two decks; a reference-only sample runs the governing one} -body {
  set vectors [dicorel::montecarlo::governing_vectors $scan_ctx SCE setup_rising rise_constraint]
  set out {}
  foreach {k only} {1 {} 200 102} {
    set sample [dicorel::montecarlo::sample_context $scan_ctx full $k]
    foreach job [dicorel::montecarlo::search_jobs $sample {CLK SCE Q} 0.0005 setup_rising rise_constraint {} $only $vectors] {
      lappend out [file tail [dict get $job name]] [lmap entry [dict get $job entries] {dict get $entry label}] \
        [lsort -unique [lmap entry [dict get $job entries] {dict get $entry vector}]]
    }
  }
  set out
} -result {setup_rising.rise_constraint.SCE {103 203 302 303} 0 setup_rising.rise_constraint.SCE.vector2 {101 102 201 202 301} 1 setup_rising.rise_constraint.SCE.vector2 102 1}
