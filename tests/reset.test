source [file join [file dirname [info script]] common.tcl]

set reset_cell sky130_fd_sc_hd__dfrtp_4
set reset_ctx [dicorel::char::cell_context [dicorel::char::context hot] $reset_cell]
set plain_ctx [dicorel::char::cell_context [dicorel::char::context hot] sky130_fd_sc_hd__dfxtp_1]

################################################################
# SIDE PINS AND SEARCH KINDS

test reset-1.1 {the clear pin is held inactive, and D opposes the cleared level when the clear pin is searched} -body {
  list [dicorel::char::flop_side_levels $reset_ctx CLK D] \
    [dicorel::char::flop_side_levels $reset_ctx CLK RESET_B] \
    [dicorel::char::flop_side_levels $plain_ctx CLK D] \
    [dicorel::char::flop_side_lines $reset_ctx {CLK RESET_B Q}]
} -result {{RESET_B 1} {D 1} {} {VSIDE_d d 0 1.8}}

test reset-1.2 {a clear that is not one pin or its inverse fails, as does a cell whose kit lists no recovery} -body {
  set ctx $reset_ctx
  dict set ctx view ff clear {!(RESET_B&D)}
  list [error_code {dicorel::char::flop_side_levels $ctx CLK D}] [error_code {dicorel::char::clear_pin $ctx}] \
    [error_code {dicorel::char::clear_checks $plain_ctx CLK D}] \
    [dicorel::char::clear_checks $reset_ctx CLK RESET_B]
} -result {662 662 663 {recovery_rising rise_constraint removal_rising rise_constraint}}

test reset-1.3 {a removal search never takes probes, as its rule has no delay to guess from; recovery does} -body {
  set removal [dicorel::char::search_entry $reset_ctx {CLK RESET_B Q} 101 removal_rising rise_constraint 0.01 0.01 0.0005 0.2 0.01]
  set recovery [dicorel::char::search_entry $reset_ctx {CLK RESET_B Q} 101 recovery_rising rise_constraint 0.01 0.01 0.0005 -0.2 0.01]
  list [dict get $removal mode] [dict get $removal rule] [dict get $recovery mode] [dict get $recovery rule]
} -result {1 1 2 0}

test reset-1.4 {the clear and rule 1 blocks appear only in the decks that use them} -body {
  set plain [dicorel::char::constraint_job $plain_ctx {CLK D Q} 0.0005 hold_rising rise_constraint]
  set removal [dicorel::char::constraint_job $reset_ctx {CLK RESET_B Q} 0.0005 removal_rising rise_constraint]
  set clear [dicorel::char::clear_job $reset_ctx {CLK RESET_B Q}]
  set out {}
  foreach job [list $plain $removal $clear] {
    lappend out [regexp -line {^compose rules values} [dict get $job deck]] \
      [regexp {CLEAR POINT} [dict get $job deck]]
  }
  set out
} -result {0 0 1 0 0 1}

test reset-1.5 {dfrtp_4's delay points take whole ns periods and stops, and every edge passes six digits at both corners} -body {
  set bad {}
  foreach corner {hot cold} {
    set ctx [dicorel::char::cell_context [dicorel::char::context $corner] $reset_cell]
    foreach job [list [dicorel::char::clk_to_q_job $ctx {CLK D Q}] [dicorel::char::clear_job $ctx {CLK RESET_B Q}]] {
      foreach entry [dict get $job entries] {
        foreach key {first_rise stop} {
          set ns [expr {[dict get $entry $key]/1e-9}]
          if {abs($ns - round($ns)) > 1e-6} {
            lappend bad "$corner [dict get $entry label] $key"
          }
        }
      }
    }
  }
  set first [lindex [dict get [dicorel::char::clk_to_q_job $plain_ctx {CLK D Q}] entries] 0]
  list $bad [expr {abs([dict get $first first_rise]/1e-9 - round([dict get $first first_rise]/1e-9)) > 1e-6}]
} -result {{} 1}

test reset-1.6 {each clear point has a CLK-low twin: RESET_B starts falling once CLK is low and Q falls before any third edge} -body {
  set job [dicorel::char::clear_job $reset_ctx {CLK RESET_B Q}]
  set bad {}
  set pairs 0
  foreach entry [dict get $job entries] {
    if {![dict exists $entry twin]} { continue }
    set low {}
    foreach candidate [dict get $job entries] {
      if {[dict get $candidate label] == [dict get $entry twin]} { set low $candidate }
    }
    incr pairs
    set fall [expr {[dict get $low second_rise] + [dict get $low offset]}]
    set high_fall [expr {[dict get $entry second_rise] + [dict get $entry offset]}]
    if {[dict get $low twin_of] != [dict get $entry label]
        || $fall < [dict get $low second_fall] + [dict get $low clock_ramp] - 1e-12
        || [dict get $low third_rise] <= [dict get $low stop]
        || $high_fall >= [dict get $entry second_fall]
        || [dict get $entry third_rise] >= [dict get $entry stop]} {
      lappend bad [dict get $entry label]
    }
  }
  list $pairs [llength [dict get $job entries]] $bad
} -result {49 98 {}}

test reset-1.7 {a clear point is the greater of its two CLK levels in each table, unequal in both orders, and a missing twin fails} -body {
  set job [dicorel::char::clear_job $reset_ctx {CLK RESET_B Q} {{0.01} {0.0005}}]
  set measures [dict create cell_fall_101 3e-10 fall_transition_101 0.5e-10 cell_fall_10101 2e-10 fall_transition_10101 0.9e-10]
  set swapped [dict create cell_fall_101 2e-10 fall_transition_101 0.9e-10 cell_fall_10101 3e-10 fall_transition_10101 0.5e-10]
  set out {}
  foreach m [list $measures $swapped] {
    set tables [dicorel::char::grid_tables $reset_ctx $job $m]
    lappend out [format %.3f [lindex [dict get $tables cell_fall values] 0 0]] \
      [format %.3f [lindex [dict get $tables fall_transition values] 0 0]]
  }
  lappend out [error_code {dicorel::char::grid_tables $reset_ctx $job [dict remove $measures fall_transition_10101]}]
} -result {0.300 0.090 0.300 0.090 614}

################################################################
# COMMITTED TABLES AGAINST PLAIN WAVEFORMS

proc committed_reset_table {pin related timing_type table} {
  set file [file join $dicorel::root lib dicorel_tt_100C_1v80.lib]
  set cell [dicorel::char::committed_cell $file sky130_fd_sc_hd__dfrtp_4]
  dict get [dicorel::liberty::find_table $cell $pin $related $timing_type $table] values
}

# One transient with plain waveforms from the operating point in clear: D
# high, RESET_B rises with its 50% point at release, and the one clock edge
# starts at 10 ns. Q is read at the end and 1.1 clock to Q delays after the
# edge.
proc reset_run {name release cslew rslew check_delay} {
  set ctx $::reset_ctx
  set share [dict get $ctx ramp_share]
  set vdd [dict get $ctx vdd]
  set rc [expr {$cslew*1e-9/$share}]
  set rr [expr {$rslew*1e-9/$share}]
  set edge 10e-9
  set clock [list 0 0 $edge 0 [expr {$edge + $rc}] $vdd]
  set start [expr {$release - $rr/2}]
  set reset [list 0 0 $start 0 [expr {$start + $rr}] $vdd]
  set params [dict create cell [dict get $ctx cell] corner hot models [dict get $ctx models] \
    netlist [dict get $ctx netlist] temp [dict get $ctx temp] vdd $vdd pins [dict get $ctx pins] \
    data_node reset_b side_sources "VSIDE_d d 0 $vdd" \
    clock_pwl [join $clock " "] data_pwl [join $reset " "] load 0.5f tstep 2p tstop 16n \
    t_end 15.9n t_edge [format %g $edge] t_check [format %g [expr {$edge + $rc/2 + $check_delay}]]]
  return [dict create name test/reset/$name section tt expect {q_end q_before q_after} \
            deck [dicorel::deck::expand capture_check $params]]
}

proc reset_levels {results name} {
  set r [dict get $results test/reset/$name]
  list [expr {[lindex [dict get $r q_end] 0] > 0.9}] [expr {[lindex [dict get $r q_after] 0] > 0.9}]
}

# At CLK 10 ps and RESET_B 10 ps from the committed hot tables
set reset_edge_mid [expr {10e-9 + 0.01e-9/0.6/2}]
set reset_check [expr {1.1*[lindex [committed_reset_table Q CLK rising_edge cell_rise] 0 0]*1e-9}]

test reset-2.1 {recovery: RESET_B released 5 ps before the table's time lets Q take D, 30 ps after it does not} -body {
  set recovery [expr {[lindex [committed_reset_table RESET_B CLK recovery_rising rise_constraint] 0 0]*1e-9}]
  set jobs [list [reset_run recovery_pass [expr {$reset_edge_mid - $recovery - 5e-12}] 0.01 0.01 $reset_check] \
                 [reset_run recovery_fail [expr {$reset_edge_mid - $recovery + 30e-12}] 0.01 0.01 $reset_check]]
  set results [dicorel::run::batch $jobs]
  list [reset_levels $results recovery_pass] [expr {[reset_levels $results recovery_fail] ne "1 1"}]
} -result {{1 1} 1}

test reset-2.2 {removal: RESET_B released 5 ps after the table's time keeps Q cleared, 30 ps before it does not} -body {
  set removal [expr {[lindex [committed_reset_table RESET_B CLK removal_rising rise_constraint] 0 0]*1e-9}]
  set jobs [list [reset_run removal_pass [expr {$reset_edge_mid + $removal + 5e-12}] 0.01 0.01 $reset_check] \
                 [reset_run removal_fail [expr {$reset_edge_mid + $removal - 30e-12}] 0.01 0.01 $reset_check]]
  set results [dicorel::run::batch $jobs]
  list [reset_levels $results removal_pass] [expr {[reset_levels $results removal_fail] ne "0 0"}]
} -result {{0 0} 1}

# RESET_B to Q from tests/cases/reset/clear_point.sp: CLK low when
# RESET_B falls, {q_before clear_fall clear_transition} in V and ns
proc clear_point_run {name slew load} {
  set ctx $::reset_ctx
  set text [string map [list %{models} [dict get $ctx models] %{netlist} [dict get $ctx netlist] \
                          %{temp} [dict get $ctx temp] %{vdd} [dict get $ctx vdd] \
                          %{ramp} [format %g [expr {$slew*1e-9/[dict get $ctx ramp_share]}]] \
                          %{load} [format %g [expr {$load*1e-12}]] %{pins} [dict get $ctx pins] \
                          %{slew_upper} [dicorel::char::pct $ctx slew_upper_threshold_pct_fall] \
                          %{slew_lower} [dicorel::char::pct $ctx slew_lower_threshold_pct_fall]] \
             [dicorel::read_file [file join $::cases reset clear_point.sp]]]
  set job [dict create name test/reset/$name section tt expect {clear_fall clear_transition q_before} deck $text]
  set values [dict get [dicorel::run::batch [list $job]] test/reset/$name]
  set derate [dict get $ctx header slew_derate_from_library]
  list [lindex [dict get $values q_before] 0] [expr {[lindex [dict get $values clear_fall] 0]*1e9}] \
    [expr {[lindex [dict get $values clear_transition] 0]*1e9/$derate}]
}

proc clear_index {axis position} {
  lindex [dict get [dicorel::liberty::find_table [dict get $::reset_ctx kit_cell] Q RESET_B clear cell_fall] $axis] $position
}

proc within_bound {own table} {
  expr {abs($own - $table) <= max(0.05*abs($own), 0.002)}
}

# Grid point 4,4 of the clear arc: RESET_B 0.1225 ns, 0.01705 pF on the
# kit's indices
test reset-2.3 {RESET_B to Q from a deck of its own agrees within 2% with the table, and not with CLK to Q fall} -body {
  lassign [clear_point_run clear_point [clear_index index_1 3] [clear_index index_2 3]] q_before own
  set table [lindex [committed_reset_table Q RESET_B clear cell_fall] 3 3]
  set clock [lindex [committed_reset_table Q CLK rising_edge cell_fall] 3 3]
  list [expr {$q_before > 0.9*[dict get $reset_ctx vdd]}] \
    [expr {abs($own - $table) < 0.02*$table}] [expr {abs($own - $clock) > 0.02*$own}]
} -result {1 1 1}

# Grid point 7,3: RESET_B 1.5 ns, 0.00526 pF. With CLK low Q falls slower
# below about 60% of VDD than with CLK high, and the arc has no when.
test reset-2.4 {clear arc at hot, RESET_B 1.5 ns, 0.00526 pF, CLK low: cell_fall and fall_transition within 5% or 2 ps of the table} -body {
  lassign [clear_point_run clear_slow_ramp [clear_index index_1 6] [clear_index index_2 2]] q_before fall transition
  set table_fall [lindex [committed_reset_table Q RESET_B clear cell_fall] 6 2]
  set table_transition [lindex [committed_reset_table Q RESET_B clear fall_transition] 6 2]
  set out [list [expr {$q_before > 0.9*[dict get $reset_ctx vdd]}] [within_bound $fall $table_fall] \
             [within_bound $transition $table_transition]]
  if {$out ne "1 1 1"} {
    lappend out [format "cell_fall %.1f ps (table %.1f), fall_transition %.1f ps (table %.1f)" \
                   [expr {1000*$fall}] [expr {1000*$table_fall}] [expr {1000*$transition}] [expr {1000*$table_transition}]]
  }
  set out
} -result {1 1 1}

################################################################
# NGSPICE DEFECT KEPT REPRODUCED

# dfrtp_4's slowest CLK to Q point (hot, 1.5 ns, 0.58137 pF) on a whole ps
# period stops at 119.4 ns, where ngspice 45 ends the run with "Timestep
# too small" at the stop time itself; the whole ns schedule runs. A fixed
# ngspice passes the first job, and this test then fails.
test reset-3.1 {ngspice stops at a 119.4 ns stop of the slowest point and runs at the whole ns one} -body {
  set points {{1.5} {0.58137}}
  set grains $dicorel::schedule_grains
  dict set dicorel::schedule_grains $reset_cell 1
  set fine [dicorel::char::clk_to_q_job $reset_ctx {CLK D Q} $points clk_to_q_whole_ps]
  set dicorel::schedule_grains $grains
  set whole [dicorel::char::clk_to_q_job $reset_ctx {CLK D Q} $points clk_to_q_whole_ns]
  set stops [list [dict get [lindex [dict get $fine entries] 0] stop] [dict get [lindex [dict get $whole entries] 0] stop]]
  list [format %.4g [lindex $stops 0]] [error_code {dicorel::run::batch [list $fine]}] \
    [format %.4g [lindex $stops 1]] [error_code {dicorel::run::batch [list $whole]}]
} -result {1.194e-07 505 1.21e-07 ok}

################################################################
# ONE DECK FOR ENTRIES OF SEVERAL DRIVEN PINS

# A CLK to Q point (D driven, RESET_B high, a clock pulse first), a clear
# point (RESET_B driven, D high) and a recovery search (RESET_B driven, D
# high, no clock pulse before its edge) in one deck must give what each
# gives in a deck of its own.
test reset-4.1 {a deck of entries that drive D and RESET_B gives each entry's own figures} -body {
  set kit [dict get $reset_ctx kit_cell]
  set grid [dicorel::liberty::find_table $kit Q CLK rising_edge cell_rise]
  set slew [lindex [dict get $grid index_1] 2]
  set load [lindex [dict get $grid index_2] 2]
  set start [lindex [committed_reset_table RESET_B CLK recovery_rising rise_constraint] 0 1]
  set recovery_grid [dicorel::liberty::find_table $kit RESET_B CLK recovery_rising rise_constraint]
  set delay [dicorel::char::delay_entry $reset_ctx {CLK D Q} 1 $slew $load]
  set clear [dicorel::char::clear_entry $reset_ctx {CLK RESET_B Q} 2 $slew $load]
  set search [dicorel::char::search_entry $reset_ctx {CLK RESET_B Q} 3 recovery_rising rise_constraint \
                [lindex [dict get $recovery_grid index_1] 0] [lindex [dict get $recovery_grid index_2] 1] 0.0005 $start 0.01]
  set mixed [dicorel::char::timing_job $reset_ctx {CLK D Q} [list $delay $clear $search] mixed]
  set alone [list [dicorel::char::timing_job $reset_ctx {CLK D Q} [list $delay] alone_delay] \
                  [dicorel::char::timing_job $reset_ctx {CLK RESET_B Q} [list $clear] alone_clear] \
                  [dicorel::char::timing_job $reset_ctx {CLK RESET_B Q} [list $search] alone_search]]
  set results [dicorel::run::batch [concat [list $mixed] $alone]]
  set together [dict get $results [dict get $mixed name]]
  set out {}
  foreach job $alone name {cell_rise_1 cell_fall_2 hi_3} {
    lappend out [expr {[lindex [dict get $together $name] end] == [lindex [dict get $results [dict get $job name] $name] end]}]
  }
  lappend out [regexp -line {^compose c1s values 1 1 0$} [dict get $mixed deck]]
} -result {1 1 1 1}

test reset-4.2 {a deck whose entries differ only in clock history and leave D undriven fails} -body {
  set grid [dicorel::liberty::find_table [dict get $reset_ctx kit_cell] RESET_B CLK recovery_rising rise_constraint]
  set clear [dicorel::char::clear_entry $reset_ctx {CLK RESET_B Q} 1 0.01 0.0005]
  set search [dicorel::char::search_entry $reset_ctx {CLK RESET_B Q} 2 recovery_rising rise_constraint 0.01 0.01 0.0005]
  error_code {dicorel::char::timing_job $reset_ctx {CLK RESET_B Q} [list $clear $search] undriven}
} -result 665

################################################################
# MONTE CARLO GROUPS

test reset-5.1 {dfrtp_4's full build searches every constraint table the kit lists, recovery first} -body {
  dicorel::montecarlo::full_searches $reset_ctx
} -result {RESET_B recovery_rising rise_constraint D setup_rising rise_constraint D setup_rising fall_constraint D hold_rising rise_constraint D hold_rising fall_constraint RESET_B removal_rising rise_constraint}

test reset-5.2 {each group's decks drive D, or RESET_B for the clear arc and the RESET_B checks} -body {
  lmap timing_type {rising_edge clear recovery_rising removal_rising setup_rising} {
    dicorel::montecarlo::group_pins $reset_ctx $timing_type
  }
} -result {{CLK D Q} {CLK RESET_B Q} {CLK RESET_B Q} {CLK RESET_B Q} {CLK D Q}}

test reset-5.3 {dfrtp_4's CI figures are CLK to Q and RESET_B to Q at their reference points and recovery, early and late} -body {
  lmap figure [dicorel::montecarlo::ci_figure_list $reset_ctx] {dict get $figure name}
} -result {{CLK to Q cell_rise, reference} {CLK to Q cell_fall, reference} {CLK to Q rise_transition, reference} {CLK to Q fall_transition, reference} {RESET_B to Q cell_fall, reference} {RESET_B to Q fall_transition, reference} {recovery_rising RESET_B rise_constraint early} {recovery_rising RESET_B rise_constraint late}}

test reset-5.4 {a full-build sample of dfrtp_4 measures both delay arcs and each search in a deck of its own} -body {
  set sample [dicorel::montecarlo::sample_context $reset_ctx full 1]
  lmap job [dicorel::montecarlo::measurement_jobs $sample] {file tail [dict get $job name]}
} -result {clk_to_q clear.RESET_B recovery_rising.rise_constraint setup_rising.rise_constraint setup_rising.fall_constraint hold_rising.rise_constraint hold_rising.fall_constraint removal_rising.rise_constraint}

test reset-5.5 {a mixed CI sample is read by entry: four CLK to Q tables, two clear tables, unequal in both orders} -body {
  set delay [dicorel::char::delay_entry $reset_ctx {CLK D Q} 1 0.01 0.0005]
  set clear [dicorel::char::clear_entries $reset_ctx {CLK RESET_B Q} 2 0.01 0.0005]
  set job [dicorel::char::timing_job $reset_ctx {CLK D Q} [list $delay {*}$clear] mixed_read]
  set measures [dict create cell_rise_1 2e-10 cell_fall_1 3e-10 rise_transition_1 1e-10 fall_transition_1 0.5e-10 \
                  cell_fall_2 4e-10 fall_transition_2 0.25e-10 cell_fall_10002 3.5e-10 fall_transition_10002 0.2e-10]
  set swapped [dict replace $measures cell_rise_1 3e-10 cell_fall_1 2e-10 cell_fall_2 3.5e-10 cell_fall_10002 4e-10]
  set out {}
  foreach m [list $measures $swapped] {
    set samples [dicorel::montecarlo::collect $reset_ctx [list $job] [dict create [dict get $job name] $m]]
    lappend out [lmap key [dict keys $samples] {lrange $key 1 3}] \
      [format %.3f [lindex [dict get $samples [list Q CLK rising_edge cell_rise 0.01 0.0005]] 0]] \
      [format %.3f [lindex [dict get $samples [list Q RESET_B clear cell_fall 0.01 0.0005]] 0]]
  }
  foreach name {fall_transition_2 fall_transition_10002} {
    lappend out [error_code {dicorel::montecarlo::collect $reset_ctx [list $job] \
                               [dict create [dict get $job name] [dict remove $measures $name]]}]
  }
  set out
} -result {{{CLK rising_edge cell_rise} {CLK rising_edge cell_fall} {CLK rising_edge rise_transition} {CLK rising_edge fall_transition} {RESET_B clear cell_fall} {RESET_B clear fall_transition}} 0.200 0.400 {{CLK rising_edge cell_rise} {CLK rising_edge cell_fall} {CLK rising_edge rise_transition} {CLK rising_edge fall_transition} {RESET_B clear cell_fall} {RESET_B clear fall_transition}} 0.300 0.400 614 614}

# The table of the rise_fall_swap fault
test reset-5.6 {committed CLK to Q cell_rise and cell_fall sigma of dfrtp_4 each lie outside the other's seed-rule interval} -body {
  lassign [dicorel::montecarlo::committed_set hot $reset_cell [file join $dicorel::root lib]] ctx committed rows
  set figures [dicorel::montecarlo::ci_figure_list $ctx]
  set swap_sigma [dict create]
  foreach figure $figures {
    dict set swap_sigma [dict get $figure table],[dict get $figure timing_type] \
      [dicorel::montecarlo::committed_sigma $rows $figure]
  }
  set rise [dict get $swap_sigma cell_rise,rising_edge]
  set fall [dict get $swap_sigma cell_fall,rising_edge]
  list [expr {$rise > $fall}] \
    [dict get [dicorel::sigma::judge $fall $rise 50] pass] [dict get [dicorel::sigma::judge $rise $fall 50] pass] \
    [dict get [dicorel::sigma::judge $rise $rise 50] pass]
} -result {1 0 0 1}
