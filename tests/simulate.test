source [file join [file dirname [info script]] common.tcl]

# These tests run ngspice at the hot corner; their runs are cached with the build's.
set sim_cell sky130_fd_sc_hd__dfxtp_1
set sim_ctx [dicorel::char::cell_context [dicorel::char::context hot] $sim_cell]

################################################################
# CLOCK TO Q AGAINST A SINGLE-POINT DECK

test sim-1.1 {the grid deck and a one-point deck agree at a grid point, edge by edge} -body {
  set grid [dicorel::char::clk_to_q_job $sim_ctx {CLK D Q}]
  set row 5
  set col 5
  set slew [lindex [dict get $grid index_1] [expr {$row - 1}]]
  set load [lindex [dict get $grid index_2] [expr {$col - 1}]]
  set ctx $sim_ctx
  set params [dict create cell $sim_cell models ".include [dict get $ctx models]" \
    netlist [dict get $ctx netlist] temp [dict get $ctx temp] vdd [dict get $ctx vdd] \
    ramp [format %gn [expr {$slew/[dict get $ctx ramp_share]}]] load ${load}p period 4n \
    pins [dict get $ctx pins] input_pct 50 output_rise_pct 50 output_fall_pct 50 tstep 1p]
  set point [dict create name test/simulate/one_point section tt expect {cell_rise cell_fall} \
               deck [dicorel::deck::expand model_load_check $params]]
  set results [dicorel::run::batch [list $grid $point]]
  set tables [dicorel::char::grid_tables $ctx $grid [dict get $results [dict get $grid name]]]
  set k [expr {$row - 1}]
  set out {}
  foreach table {cell_rise cell_fall} {
    set from_grid [lindex [dict get $tables $table values] $k [expr {$col - 1}]]
    set single [expr {[lindex [dict get $results test/simulate/one_point $table] 0]*1e9}]
    lappend out [expr {abs($from_grid - $single) < 0.01*$single}]
  }
  set rise [lindex [dict get $tables cell_rise values] $k [expr {$col - 1}]]
  set fall [lindex [dict get $tables cell_fall values] $k [expr {$col - 1}]]
  lappend out [expr {abs($rise - $fall) > 0.03*$fall}]
} -result {1 1 1}

################################################################
# SENSE OF SETUP AND HOLD

# One transient with plain waveforms: edge 1 at 1 ns stores qinit, the data
# pin moves at d_mid (50% time), edge 2 starts at 10 ns.
proc capture_run {ctx name qinit new d_mid d_first cslew dslew} {
  set share [dict get $ctx ramp_share]
  set vdd [dict get $ctx vdd]
  set rc [expr {$cslew*1e-9/$share}]
  set rd [expr {$dslew*1e-9/$share}]
  set edge 10e-9
  set clock [list 0 0 1e-9 0 [expr {1e-9 + $rc}] $vdd 4e-9 $vdd [expr {4e-9 + $rc}] 0 \
               $edge 0 [expr {$edge + $rc}] $vdd]
  set data [list 0 [expr {$qinit*$vdd}]]
  if {$d_first ne ""} {
    lappend data $d_first [expr {$qinit*$vdd}] [expr {$d_first + 50e-12}] [expr {(1 - $qinit)*$vdd}]
  }
  set start [expr {$d_mid - $rd/2}]
  lappend data $start [expr {(1 - $new)*$vdd}] [expr {$start + $rd}] [expr {$new*$vdd}]
  set params [dict create cell [dict get $ctx cell] corner hot models [dict get $ctx models] \
    netlist [dict get $ctx netlist] temp [dict get $ctx temp] vdd $vdd pins [dict get $ctx pins] \
    data_node d side_sources "" \
    clock_pwl [join $clock " "] data_pwl [join $data " "] load 0.5f tstep 2p tstop 16n \
    t_end 15.9n t_edge [format %g $edge] t_check [format %g [expr {$edge + $rc/2 + [dict get $ctx check_delay]}]]]
  return [dict create name test/simulate/$name section tt expect {q_end q_before q_after} \
            deck [dicorel::deck::expand capture_check $params]]
}

proc committed_table {pin related timing_type table} {
  set file [file join $dicorel::root lib dicorel_tt_100C_1v80.lib]
  set cell [dicorel::char::committed_cell $file sky130_fd_sc_hd__dfxtp_1]
  dict get [dicorel::liberty::find_table $cell $pin $related $timing_type $table] values
}

# Q at the end and 1.1 clock to Q delays after edge 2, each 1 when high
proc q_levels {results name} {
  set r [dict get $results test/simulate/$name]
  list [expr {[lindex [dict get $r q_end] 0] > 0.9}] [expr {[lindex [dict get $r q_after] 0] > 0.9}]
}

# At CLK 10 ps and D 500 ps from the committed hot table
set sim_edge_mid [expr {10e-9 + 0.01e-9/0.6/2}]
set sim_setup [expr {[lindex [committed_table D CLK setup_rising rise_constraint] 0 1]*1e-9}]
set sim_hold [expr {[lindex [committed_table D CLK hold_rising rise_constraint] 0 1]*1e-9}]
set sim_rise [expr {[lindex [committed_table Q CLK rising_edge cell_rise] 0 0]*1e-9}]
set sim_fall [expr {[lindex [committed_table Q CLK rising_edge cell_fall] 0 0]*1e-9}]

test sim-2.1 {setup: D rising 5 ps before the table's time is taken, 30 ps after it is not} -body {
  set ctx [dict replace $sim_ctx check_delay [expr {1.1*$sim_rise}]]
  set jobs [list [capture_run $ctx setup_pass 0 1 [expr {$sim_edge_mid - $sim_setup - 5e-12}] "" 0.01 0.5] \
                 [capture_run $ctx setup_fail 0 1 [expr {$sim_edge_mid - $sim_setup + 30e-12}] "" 0.01 0.5]]
  set results [dicorel::run::batch $jobs]
  set fail [q_levels $results setup_fail]
  list [q_levels $results setup_pass] [expr {$fail ne "1 1"}]
} -result {{1 1} 1}

test sim-2.2 {hold: D rising 5 ps after the table's time keeps the stored low, 30 ps before it does not} -body {
  set ctx [dict replace $sim_ctx check_delay [expr {1.1*$sim_fall}]]
  set jobs [list [capture_run $ctx hold_pass 1 1 [expr {$sim_edge_mid + $sim_hold + 5e-12}] 5e-9 0.01 0.5] \
                 [capture_run $ctx hold_fail 1 1 [expr {$sim_edge_mid + $sim_hold - 30e-12}] 5e-9 0.01 0.5]]
  set results [dicorel::run::batch $jobs]
  set fail [q_levels $results hold_fail]
  list [q_levels $results hold_pass] [expr {$fail ne "0 0"}]
} -result {{0 0} 1}

test sim-2.3 {the hold time lies after the setup time, so the window has positive width} -body {
  expr {$sim_setup + $sim_hold > 0}
} -result 1

################################################################
# PUSH-OUT LIMIT AT THE SEARCH'S OWN BRACKET

test sim-3.1 {setup: 2 ps past the bracket's passing end meets the 10% push-out, 2 ps short of its failing end does not} -body {
  set start [committed_table D CLK setup_rising rise_constraint]
  set job [dicorel::char::constraint_job $sim_ctx {CLK D Q} 0.0005 setup_rising rise_constraint $start]
  set r [dict get [dicorel::run::batch [list $job]] [dict get $job name]]
  set lo [expr {[lindex [dict get $r lo_102] end]*1e-12}]
  set hi [expr {[lindex [dict get $r hi_102] end]*1e-12}]
  set ref [lindex [dict get $r reference_102] end]
  set ctx [dict replace $sim_ctx check_delay [expr {1.1*$ref}]]
  set jobs [list [capture_run $ctx limit_pass 0 1 [expr {$sim_edge_mid - $hi - 2e-12}] "" 0.01 0.5] \
                 [capture_run $ctx limit_fail 0 1 [expr {$sim_edge_mid - $lo + 2e-12}] "" 0.01 0.5]]
  set results [dicorel::run::batch $jobs]
  list [q_levels $results limit_pass] [lindex [q_levels $results limit_fail] 1]
} -result {{1 1} 0}

################################################################
# FULL AND BRACKETED SEARCHES

# Cold hold of a falling D, where the two searches once differed by 3 ps
test sim-4.1 {a full search and searches started on and off its answer give the same lattice points} -body {
  set ctx [dicorel::char::cell_context [dicorel::char::context cold] $sim_cell]
  set full [dicorel::char::constraint_job $ctx {CLK D Q} 0.0005 hold_rising fall_constraint]
  set result [dicorel::run::batch [list $full]]
  set values [dict get [dicorel::char::constraint_table $full [dict get $result [dict get $full name]]] values]
  set shifted {}
  set sign 1
  foreach row $values {
    set new {}
    foreach value $row {
      lappend new [expr {$value + $sign*0.021}]
      set sign [expr {-$sign}]
    }
    lappend shifted $new
  }
  set on [dicorel::char::constraint_job $ctx {CLK D Q} 0.0005 hold_rising fall_constraint $values]
  set off [dicorel::char::constraint_job $ctx {CLK D Q} 0.0005 hold_rising fall_constraint $shifted]
  dict set on name test/simulate/hold_on_start
  dict set off name test/simulate/hold_off_start
  set results [dicorel::run::batch [list $on $off]]
  set transients {}
  foreach {label point} [dict get $on points] {
    lappend transients [dict get $results test/simulate/hold_on_start transients_$label]
  }
  list [expr {[dict get [dicorel::char::constraint_table $on [dict get $results test/simulate/hold_on_start]] values] eq $values}] \
    [expr {[dict get [dicorel::char::constraint_table $off [dict get $results test/simulate/hold_off_start]] values] eq $values}] \
    [lsort -unique $transients]
} -result {1 1 3.0}
