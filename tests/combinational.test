source [file join [file dirname [info script]] common.tcl]

set comb_cell sky130_fd_sc_hd__nand2_1
set comb_ctx [dicorel::char::cell_context [dicorel::char::context hot] $comb_cell]

# Module of a model without supply ports, as parse_module gives it
proc comb_module {directions instances} {
  set list {}
  set line 10
  foreach instance $instances {
    lassign $instance type nets
    lappend list [dict create type $type name u[incr line] nets $nets line $line]
  }
  dict create line 1 ports [dict keys $directions] directions $directions instances $list specify 0
}

################################################################
# FUNCTIONS FROM GATE PRIMITIVES

test comb-1.1 {functions of kit cells come through internal nets and buffers} -body {
  lmap cell {nand2_1 and2_1 inv_1 o21ai_1 dfxtp_1} {
    dict get [dicorel::cellview::read sky130_fd_sc_hd__$cell] functions
  }
} -result {{Y !(B&A)} {X (A&B)} {Y !A} {Y !(B1&(A2|A1))} {Q IQ}}

test comb-1.2 {every gate kind, in operand order, and a not of a not} -body {
  set directions {A input B input C input Y output Z output}
  dict get [dicorel::cellview::logic case [comb_module $directions {
    {nor {n1 A B}} {xnor {n2 n1 C}} {not {n3 n2}} {not {Y n3}} {or {n4 C A}} {xor {n5 n4 B}} {and {n6 n5 A}} {buf {Z n6}}
  }] case.v] functions
} -result {Y !(!(!(!(A|B)^C))) Z (((C|A)^B)&A)}

test comb-1.3 {a net driven twice, an undriven net, a loop and a short gate fail} -body {
  set directions {A input B input Y output}
  lmap instances {
    {{nand {n1 A B}} {and {n1 A B}} {buf {Y n1}}}
    {{nand {n1 A n9}} {buf {Y n1}}}
    {{nand {n1 A n2}} {and {n2 n1 B}} {buf {Y n2}}}
    {{and {n1 A}} {buf {Y n1}}}
    {{nand {A A B}} {buf {Y A}}}
    {{nand {n1 A B}}}
  } {
    error_code {dicorel::cellview::logic case [comb_module $directions $instances] case.v}
  }
} -result {712 709 709 708 712 712}

test comb-1.4 {the messages name the net and the line} -body {
  set directions {A input B input Y output}
  catch {dicorel::cellview::logic case [comb_module $directions {{nand {n1 A n2}} {and {n2 n1 B}} {buf {Y n2}}}] case.v} loop
  catch {dicorel::cellview::logic case [comb_module $directions {{nand {n1 A n9}} {buf {Y n1}}}] case.v} undriven
  list $loop $undriven
} -result {{dicorel-709: case.v line 12: net n2 of case feeds back on itself} {dicorel-709: cell case reads internal net n9, which no gate drives}}

################################################################
# ARCS, SENSES AND SIDE LEVELS

proc comb_fake {function inputs} {
  set pins [lmap name $inputs {dict create name $name direction input clock false}]
  lappend pins [dict create name Y direction output clock false]
  dict create cell fake view [dict create pins $pins functions [dict create Y $function]]
}

test comb-2.1 {each input gets its sense and the first side levels that make the arc} -body {
  list [dicorel::char::combinational_arcs $comb_ctx] \
    [dicorel::char::combinational_arcs [comb_fake {(A&B)} {A B}]] \
    [dicorel::char::combinational_arcs [comb_fake {!(B1&(A2|A1))} {A1 A2 B1}]]
} -result {{{A Y negative_unate {B 1}} {B Y negative_unate {A 1}}} {{A Y positive_unate {B 1}} {B Y positive_unate {A 1}}} {{A1 Y negative_unate {A2 0 B1 1}} {A2 Y negative_unate {A1 0 B1 1}} {B1 Y negative_unate {A1 0 A2 1}}}}

test comb-2.2 {an arc that is not unate fails, an input that drives nothing has no arc} -body {
  list [error_code {dicorel::char::combinational_arcs [comb_fake {(A^B)} {A B}]}] \
    [dicorel::char::combinational_arcs [comb_fake {!A} {A B}]] \
    [error_code {dicorel::char::combinational_arcs [comb_fake {(A|!A)} {A}]}]
} -result {662 {{A Y negative_unate {B 0}}} 663}

################################################################
# DECKS

test comb-3.1 {a negative-unate arc measures the output fall from the input rise, a positive one the rise} -body {
  set points {{0.0531329} {0.00351048}}
  set negative [dict get [dicorel::char::combinational_job $comb_ctx {A Y negative_unate {B 1}} $points] deck]
  set positive [dict get [dicorel::char::combinational_job $comb_ctx {A Y positive_unate {B 1}} $points] deck]
  list [regexp {meas tran cell_fall_\$&k trig v\(a\) val=\$&vin_rise rise=1 targ v\(y\) val=\$&vout_fall fall=1} $negative] \
    [regexp {meas tran cell_rise_\$&k trig v\(a\) val=\$&vin_fall fall=1 targ v\(y\) val=\$&vout_rise rise=1} $negative] \
    [regexp {meas tran cell_rise_\$&k trig v\(a\) val=\$&vin_rise rise=1 targ v\(y\) val=\$&vout_rise rise=1} $positive] \
    [regexp -line {^VSIDE_b b 0 1.8$} $negative]
} -result {1 1 1 1}

# Two slews by two loads of A to Y at the hot corner
proc comb_grid {} {
  if {![info exists ::comb_grid]} {
    set job [dicorel::char::combinational_job $::comb_ctx {A Y negative_unate {B 1}} {{0.0531329 1.5} {0.00351048 0.173045}}]
    set job [dict replace $job name test/comb/grid]
    set ::comb_grid [dicorel::char::grid_tables $::comb_ctx $job [dict get [dicorel::run::batch [list $job]] test/comb/grid]]
  }
  return $::comb_grid
}

test comb-3.2 {delays and slews grow with load, and the slowest input ramp runs to its end} -body {
  set out {}
  foreach table {cell_rise cell_fall rise_transition fall_transition} {
    set values [dict get [comb_grid] $table values]
    lappend out [expr {[lindex $values 0 1] > [lindex $values 0 0]}] [expr {[lindex $values 1 1] > [lindex $values 1 0]}]
  }
  set out
} -result {1 1 1 1 1 1 1 1}

# At CLK slew 1.5 ns and 3.51 fF the kit's cell_rise is 1.6 times its
# cell_fall, so a swapped edge shows
test comb-3.3 {each delay lies nearer the kit's own edge than the other, and slews within a factor of 1.5} -body {
  set kit [dict get $comb_ctx kit_cell]
  set out {}
  foreach {table other} {cell_rise cell_fall cell_fall cell_rise rise_transition fall_transition fall_transition rise_transition} {
    set ours [lindex [dict get [comb_grid] $table values] 1 0]
    set same [lindex [dict get [dicorel::liberty::find_table $kit Y A combinational $table] values] 6 2]
    set opposite [lindex [dict get [dicorel::liberty::find_table $kit Y A combinational $other] values] 6 2]
    if {[string match cell_* $table]} {
      lappend out [expr {abs(log($ours/$same)) < abs(log($ours/$opposite))}]
    } else {
      lappend out [expr {abs(log($ours/$same)) < log(1.5)}]
    }
  }
  set out
} -result {1 1 1 1}

################################################################
# CAPACITANCE AND LEAKAGE

test comb-4.1 {pin capacitance holds the side input at the arc's level} -body {
  set deck [dict get [dicorel::char::capacitance_job $comb_ctx A {B 1}] deck]
  list [regexp -line {^VSIDE_b b 0 1.8$} $deck] [regexp -line {^VSIDE_a } $deck]
} -result {1 0}

test comb-4.2 {leakage runs one operating point a kit state, each input at its level} -body {
  set job [dicorel::char::static_leakage_job $comb_ctx]
  list [dict get $job states] [regexp -line {^compose levels_a values 0 0 1 1$} [dict get $job deck]] \
    [regexp -line {^compose levels_b values 1 0 1 0$} [dict get $job deck]]
} -result {{!A&B !A&!B A&B A&!B} 1 1}

test comb-4.3 {leakage of each state is supply current times VDD, and an output off its level fails} -body {
  set job [dicorel::char::static_leakage_job $comb_ctx]
  set results [dict create]
  foreach n {1 2 3 4} y {1.8 1.8 0.0 1.8} {
    set results [dict merge $results [leakage_readings $n [list [expr {1e-12*$n}] [expr {1e-12*$n}]] [list out_y $y]]]
  }
  set values [lmap state [dicorel::char::static_leakage $comb_ctx $job $results] {format %.4g [dict get $state value]}]
  dict set results out_y_302 1.8
  set wrong [error_code {dicorel::char::static_leakage $comb_ctx $job $results}]
  dict set results out_y_302 0.0
  dict set results supply_current_202 1e-12
  list $values $wrong [error_code {dicorel::char::static_leakage $comb_ctx $job $results}]
} -result {{0.0018 0.0036 0.0054 0.0072} 654 655}

# Two NMOS off in series leak least (stack effect)
test comb-4.4 {the leakage deck holds each state, and both inputs low leak least} -body {
  set job [dict replace [dicorel::char::static_leakage_job $comb_ctx] name test/comb/leakage]
  set states [dicorel::char::static_leakage $comb_ctx $job [dict get [dicorel::run::batch [list $job]] test/comb/leakage]]
  set at_deck_gmin [lmap state $states {list [dict get $state when] [lindex [dict get $state readings] 1]}]
  lindex [lsort -real -index 1 $at_deck_gmin] 0 0
} -result {!A&!B}

# A deck of our own for one state, outside the characteriser, with B low
# and A at the given level
proc comb_leakage_op {gmin {a_level 0}} {
  set ctx [dicorel::char::cell_context [dicorel::char::context cold] $::comb_cell]
  set deck [string map [list MODELS [dict get $ctx models] NETLIST [dict get $ctx netlist] GMIN $gmin ALEVEL $a_level] \
              [dicorel::read_file [file join $::cases combinational nand2_leakage_op.sp]]]
  set name test/comb/leakage_op_${a_level}_$gmin
  set results [dicorel::run::batch [list [dict create name $name deck $deck section ss expect supply]]]
  expr {[lindex [dict get $results $name supply] end]*1.6*1e12}
}

# signoff judges A&!B at cold and cannot resolve it, so this stands in
test comb-4.5 {cold A&!B leakage equals a separate deck a decade of gmin below its own within 5%, signoff's lowest gmin is 5 times it, and !A&!B never settles and is left out} -body {
  set ctx [dicorel::char::cell_context [dicorel::char::context cold] $comb_cell]
  set job [dict replace [dicorel::char::static_leakage_job $ctx] name test/comb/leakage_cold]
  set states [dicorel::char::static_leakage $ctx $job [dict get [dicorel::run::batch [list $job]] test/comb/leakage_cold]]
  set saved $dicorel::char::unsettled_leakage
  lassign [dicorel::char::written_leakage $ctx $states] written
  set dicorel::char::unsettled_leakage $saved
  foreach state $states {
    dict set by_when [dict get $state when] $state
  }
  set ours [expr {[dict get $by_when A&!B value]*1e3}]
  set below [format %g [expr {[dict get $by_when A&!B gmin]/10}]]
  set separate [comb_leakage_op $below 1.6]
  set left [dict get $by_when !A&!B]
  set same_readings [lmap gmin [dict get $left gmins] reading [dict get $left readings] {
    expr {abs($reading*1e3 - [comb_leakage_op $gmin 0]) <= 1e-3*$reading*1e3}
  }]
  list [expr {abs($ours - $separate) <= 0.05*$separate}] [expr {[comb_leakage_op 1e-15 1.6] > 5*$separate}] \
    [dict get $left settled] [lsort -unique $same_readings] [lsort [lmap state $written {dict get $state when}]]
} -result {1 1 0 1 {!A&B A&!B A&B}}

# ngspice 45 stops with "Timestep too small" where a 1.5 ns input ramp of
# nand2_1 leaves its long flat stretch, at 0.5 fF and the hot corner, when
# the largest step is 2 ps. The decks take at least 5 ps.
test comb-3.4 {a 2 ps largest step stops the slowest ramp at the hot corner, the deck's own step runs it} -body {
  set job [dicorel::char::combinational_job $comb_ctx {A Y negative_unate {B 1}} {{1.5} {0.0005 0.00132485}}]
  set short [dict replace $job name test/comb/step_2ps \
               deck [regsub -line {^compose max_steps values .*$} [dict get $job deck] "compose max_steps values 2e-12 2e-12"]]
  set failed [catch {dicorel::run::batch [list $short]} message]
  set log [dicorel::read_file [file join [dicorel::run::run_dir test/comb/step_2ps] run.log]]
  set results [dicorel::run::batch [list [dict replace $job name test/comb/step_own]]]
  list $failed [regexp {Timestep too small} $log] [regexp -line {^compose max_steps values 5e-12 5e-12$} [dict get $job deck]] \
    [expr {[lindex [dict get $results test/comb/step_own cell_fall_101] end] > 0}]
} -result {1 1 1 1}
