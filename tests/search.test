source [file join [file dirname [info script]] common.tcl]

# A behavioural flop (tests/cases/search/synthetic_flop.spice) stands in for
# the cell, so each case sets where the 10% growth crossing lies and how the
# growth runs towards it. Offsets are in ps; the committed start is 174 ps
# and the late sigma 27 ps, so the probes sit at 201 and 228 ps.
set search_dir [test_build_dir search]
set search_models [file join $search_dir no_models.spice]
dicorel::write_file $search_models "* no device models\n"
set search_ctx [dict replace [dicorel::char::context hot] cell synthetic_flop models $search_models \
                  pins "clk d vgnd vgnd vpwr vpwr q"]

proc synthetic_case {name parameters} {
  set values [dict merge {crossing 150.4p tau_near 30p knee 0 tau_far 30p bump 0 bump_at 0
                          capture_limit -1 d0 200p} $parameters]
  set text ".include [file join $::cases search synthetic_flop.spice]\n"
  dict for {parameter value} $values {
    append text ".param $parameter=$value\n"
  }
  set netlist [file join $::search_dir $name.spice]
  dicorel::write_file $netlist $text
  return $netlist
}

# Short search of case name, with the whole-range bisection of the same case
# behind it in the same deck. Returns {short full tried transients}.
proc synthetic_search {name parameters {start 0.174} {probe 0.027}} {
  set ctx [dict replace $::search_ctx netlist [synthetic_case $name $parameters]]
  set pins {CLK D Q}
  set short [dicorel::char::search_entry $ctx $pins 1 setup_rising rise_constraint 0.01 0.5 0.0005 $start $probe]
  set full [dicorel::char::search_entry $ctx $pins 2 setup_rising rise_constraint 0.01 0.5 0.0005]
  set job [dicorel::char::timing_job $ctx $pins [list $short $full] test/$name]
  set results [dict get [dicorel::run::batch [list $job]] [dict get $job name]]
  set tried [lmap value [dict get $results point_1] {expr {int($value)}}]
  list [dicorel::char::constraint_value $job $results 1] [dicorel::char::constraint_value $job $results 2] \
    [lrange $tried 1 end] [expr {int([dict get $results transients_1])}]
}

################################################################
# SHORT SEARCH

test search-1.1 {log-linear growth: probes, the interpolated point and the one below} -body {
  synthetic_search straight {}
} -result {0.151 0.151 {201 228 151 150} 5}

# Growth steepens below 160 ps. The second probe's growth is under the
# noise floor, so the search steps down one probe step to 174 ps, whose
# growth and the first probe's put the crossing at 149.9 ps: the point 150
# fails before 151 passes.
test search-1.2 {a crossing just past the interpolated point is still found} -body {
  synthetic_search past {tau_near 20p knee 160p tau_far 21p}
} -result {0.151 0.151 {201 228 174 150 151} 6}

# Growth flattens below 160 ps, so the first guess lies 3 ps high and passes
test search-1.3 {a crossing below the interpolated point is found from the passing side} -body {
  lrange [synthetic_search below {tau_near 40p knee 160p tau_far 30p}] 0 2
} -result {0.151 0.151 {201 228 153 151 150}}

test search-1.4 {probe growths in the other order are not extrapolated, and the search still agrees} -body {
  lassign [synthetic_search bump {bump 0.05 bump_at 228p}] short full tried
  list $short $full [lrange $tried 0 2]
} -result {0.151 0.151 {201 228 174}}

test search-1.5 {a run out of guesses halves the rest of the bracket} -setup {
  set saved $dicorel::char::guess_limit
  set dicorel::char::guess_limit 1
} -body {
  lrange [synthetic_search limited {tau_near 20p knee 160p tau_far 21p}] 0 2
} -cleanup {
  set dicorel::char::guess_limit $saved
} -result {0.151 0.151 {201 228 174 158 30 94 126 142 150 154 152 151}}

test search-1.6 {a sample that does not capture at the reference offset fails its run} -body {
  catch {synthetic_search no_capture {capture_limit 2n}} message
  list [error_code {synthetic_search no_capture {capture_limit 2n}}] \
    [regexp {does not capture at the reference offset 1426 ps} $message]
} -result {505 1}

test search-1.7 {a failing offset above a passing one fails the run} -body {
  error_code {synthetic_search island {bump 0.5 bump_at 228p}}
} -result 505

# A fail island on the passing side that takes in the first probe hides the
# crossing below it: the search closes on the island's lower edge.
listed_miss_run search-1.9 "a fail island at the first probe is taken for the crossing" {
  lrange [synthetic_search island_at_probe {bump 0.5 bump_at 201p}] 0 1
} {0.151 0.151}

test search-1.8 {a short search needs a start, and a start outside the range gives the whole range} -body {
  set pins {CLK D Q}
  set ctx $::search_ctx
  list [dict get [dicorel::char::search_entry $ctx $pins 1 setup_rising rise_constraint 0.01 0.5 0.0005 "" 0.027] mode] \
    [dict get [dicorel::char::search_entry $ctx $pins 1 setup_rising rise_constraint 0.01 0.5 0.0005 0.174] mode] \
    [dict get [dicorel::char::search_entry $ctx $pins 1 setup_rising rise_constraint 0.01 0.5 0.0005 0.174 0.0002] probe_step] \
    [dict get [dicorel::char::search_entry $ctx $pins 1 setup_rising rise_constraint 0.01 0.5 0.0005 5.0 0.027] mode]
} -result {0 1 1 0}

################################################################
# PASS RULE OF THE CELL

# Two searches of one sample from starts two steps apart, each confirming
# its start: both should close on the same lattice point.
proc bracket_pair {corner sample timing_type table row column first second} {
  set ctx [dicorel::char::cell_context [dicorel::char::context $corner] sky130_fd_sc_hd__dfxtp_1]
  set pins [dicorel::char::flop_pins $ctx]
  set grid [dicorel::liberty::find_table [dict get $ctx kit_cell] D CLK $timing_type $table]
  set clock_slew [lindex [dict get $grid index_1] $row-1]
  set data_slew [lindex [dict get $grid index_2] $column-1]
  set entries {}
  foreach label {1 2} start [list $first $second] {
    lappend entries [dicorel::char::search_entry $ctx $pins $label $timing_type $table $clock_slew $data_slew 0.0005 $start]
  }
  set job [dicorel::char::timing_job [dicorel::montecarlo::sample_context $ctx full $sample] $pins $entries bracket_pair]
  set results [dict get [dicorel::run::batch [list $job]] [dict get $job name]]
  list [dicorel::char::constraint_value $job $results 1] [dicorel::char::constraint_value $job $results 2]
}

# At a 5 ns data ramp the rule passes at 1847 ps, fails at 1848 and passes
# from 1849 on, so searches that take other paths end 2 ps apart.
listed_miss_run search-2.1 "the 10% rule changes sense twice within 3 ps at the cold corner, CLK 0.01 ns, D 5 ns, setup of D rising, full-build sample 24" {
  bracket_pair cold 24 setup_rising rise_constraint 1 3 1.849 1.847
} {1.849 1.849}

################################################################
# REMOVAL RULE

# Whole-range search of a removal point on tests/cases/search/synthetic_still.spice
proc still_search {name glitch} {
  set netlist [file join $::search_dir $name.spice]
  dicorel::write_file $netlist ".include [file join $::cases search synthetic_still.spice]\n.param crossing=150.4p glitch=$glitch\n"
  set ctx [dict replace $::search_ctx netlist $netlist pins "clk d vgnd vgnd vpwr vpwr q" cell synthetic_still]
  set entry [dicorel::char::search_entry $ctx {CLK D Q} 1 removal_rising rise_constraint 0.01 0.5 0.0005]
  set job [dicorel::char::timing_job $ctx {CLK D Q} [list $entry] test/$name]
  set results [dict get [dicorel::run::batch [list $job]] [dict get $job name]]
  dicorel::char::constraint_value $job $results 1
}

test search-3.1 {removal: a glitch of 9% of VDD passes and the search closes on the crossing; 11% fails from the reference run on} -body {
  list [still_search still_inside 0.09] [error_code {still_search still_past 0.11}]
} -result {0.151 505}
