source [file join [file dirname [info script]] common.tcl]

set second_ctx [dicorel::char::cell_context [dicorel::char::context hot] sky130_fd_sc_hd__dfxtp_1]

# Mean 0.17 ns. Below it 0.10, 0.12 and 0.14 give an early semi-deviation
# of sqrt(0.0083/2) = 0.0644205 ns, above it 0.19, 0.20 and 0.27 a late one
# of sqrt(0.0113/2) = 0.0751665 ns. The standard deviation is
# sqrt(0.0196/5), so the standard error is 0.0255604 ns and the mean bound
# 3 x 0.0255604 + 0.002 = 0.0786812 ns. With 2 degrees of freedom the
# chi-square quantile is -2 ln(1 - p), so the interval runs from
# s sqrt(-ln 0.975) = 0.159116 s to s sqrt(-ln 0.025) = 1.92065 s.
set second_short {0.10 0.12 0.14 0.19 0.20 0.27}
set second_committed {nominal 0.17 early 0.064 late 0.075}

proc second_figures {verdict keys} {
  lmap key $keys {
    set value [dict get $verdict $key]
    expr {[string is integer -strict $value] ? $value : [format %.6g $value]}
  }
}

proc negated {values} {
  lmap value $values {expr {-$value}}
}

################################################################
# VERDICT

test second-1.1 {early, late, their counts, the mean check and the seed rule of a short list against values worked from the definitions} -body {
  set verdict [dicorel::second::verdict $second_committed $second_short 6]
  second_figures $verdict {mean standard_error mean_bound mean_pass early early_n late late_n
                           early_low early_high early_pass late_low late_high late_pass pass}
} -result {0.17 0.0255604 0.0786812 1 0.0644205 3 0.0751665 3 0.0101834 0.122921 1 0.0119337 0.144048 1 1}

# Eight samples 4 ps below a 0.2 ns mean and two 16 ps above it give an
# early sigma of 4.27618 ps (n 8) and a late one of 22.6274 ps (n 2).
test second-1.2 {committed early and late swapped, where they differ beyond the seed rule, miss on both sides} -body {
  set samples [concat [lrepeat 8 0.196] [lrepeat 2 0.216]]
  set right {nominal 0.2 early 0.00427618 late 0.0226274}
  set swapped {nominal 0.2 early 0.0226274 late 0.00427618}
  list [second_figures [dicorel::second::verdict $right $samples 10] {early early_n late late_n early_pass late_pass pass}] \
    [second_figures [dicorel::second::verdict $swapped $samples 10] {early_pass late_pass mean_pass pass}]
} -result {{0.00427618 8 0.0226274 2 1 1 1} {0 0 1 0}}

test second-1.3 {negated samples fail the mean check, because the nominal value keeps its sign} -body {
  set negative [negated $second_short]
  list [second_figures [dicorel::second::verdict $second_committed $negative 6] {mean mean_pass pass}] \
    [second_figures [dicorel::second::verdict [dict replace $second_committed nominal -0.17] $negative 6] {mean mean_pass}] \
    [second_figures [dicorel::second::verdict [dict replace $second_committed nominal -0.17] $second_short 6] {mean_pass pass}]
} -result {{-0.17 0 0} {-0.17 1} {0 0}}

test second-1.4 {a missing or non-numeric sample value fails} -body {
  list [error_code {dicorel::second::verdict $second_committed {0.10 0.12 {} 0.19 0.20 0.27} 6}] \
    [error_code {dicorel::second::verdict $second_committed {0.10 0.12 0.14x 0.19 0.20 0.27} 6}] \
    [error_code {dicorel::second::verdict $second_committed {0.10 0.12 nan 0.19 0.20 0.27} 6}] \
    [error_code {dicorel::second::verdict $second_committed {0.10 0.12 0.19 0.20 0.27} 6}] \
    [error_code {dicorel::second::verdict [dict replace $second_committed nominal x] $second_short 6}]
} -result {1702 1702 1702 1909 1717}

test second-1.5 {a search that does not close, or prints a bracket that is not a number, fails} -body {
  set job {name hot/test/second}
  set closed {fail_1 173 pass_1 174 transients_1 14 status_1 0 fail_2 -119 pass_2 -118 transients_2 13 status_2 0}
  list [dicorel::second::search_result $job $closed 1] [dicorel::second::search_result $job $closed 2] \
    [error_code {dicorel::second::search_result $job [dict replace $closed status_1 1] 1}] \
    [error_code {dicorel::second::search_result $job [dict replace $closed status_1 3 fail_1 170] 1}] \
    [error_code {dicorel::second::search_result $job [dict replace $closed fail_1 170] 1}] \
    [error_code {dicorel::second::search_result $job [dict replace $closed pass_1 173.5] 1}] \
    [error_code {dicorel::second::search_result $job [dict remove $closed pass_1] 1}] \
    [error_code {dicorel::second::search_result $job [dict replace $closed pass_1 nan] 1}]
} -result {{0.174 14} {-0.118 13} 1907 1907 1908 1908 1911 1911}

# Rows at the hot reference point, a clock slew of 0.01 ns and a data slew
# of 0.5 ns, among rows at other slews. One clock slew lies 2e-11 ns off,
# twice the reader's match of 1e-9 of the slew.
proc second_row {side clock_slew data_slew value n} {
  dict create pin D related_pin CLK timing_type setup_rising table rise_constraint sigma_type $side \
    index_1 $clock_slew index_2 $data_slew value $value n $n
}

test second-1.6 {committed early and late come from the rows at the point's slews, whether these come first or last} -body {
  set committed [dicorel::char::committed_cell [file join $dicorel::root lib dicorel_tt_100C_1v80.lib] sky130_fd_sc_hd__dfxtp_1]
  set point {clock_slew 0.01 data_slew 0.5 load 0.0005 row 1 column 2}
  set wanted [list [second_row early 0.01 0.5 0.0111 11] [second_row late 0.01 0.5 0.0122 12]]
  set others {}
  set count 0
  foreach {clock_slew data_slew} {0.01000000002 0.5 0.5 0.5 1.5 0.5 0.01 0.01 0.01 1.5} {
    incr count
    lappend others [second_row early $clock_slew $data_slew 0.0${count}211 2$count] \
      [second_row late $clock_slew $data_slew 0.0${count}222 3$count]
  }
  lmap rows [list [concat $wanted $others] [concat $others $wanted]] {
    dict values [dicorel::second::committed $committed $rows {CLK D Q} setup_rising rise_constraint $point]
  }
} -result {{0.174 0.0111 11 0.0122 12} {0.174 0.0111 11 0.0122 12}}

################################################################
# SEARCHES AND DECK

test second-2.1 {levels of the four searches: stored Q, then D before and after its last change} -body {
  lmap {timing_type table} {setup_rising rise_constraint setup_rising fall_constraint
                            hold_rising rise_constraint hold_rising fall_constraint} {
    dict values [dicorel::second::levels $timing_type $table]
  }
} -result {{-1 0 0 1} {-1 1 1 0} {1 1 0 1} {1 0 1 0}}

# Hot reference point: ramps of 16.667 and 833.33 ps, so the range reaches
# 426 + 1000 ps (the kit's ramp share is 0.59999998, not 0.6) and takes
# ceil(log2 2852) = 12 halvings. The capture edge is 1834 + 2 x 833.33 +
# 1426 + 1000, and the stop time 5927 + 16.667 + 833.33 + 1426 + 3000 on a
# whole 10 ps.
test second-2.2 {the schedule of the hot reference point in whole ps} -body {
  set plan [dicorel::second::schedule 0.01 0.5 [dict get $second_ctx ramp_share]]
  dict values [dict remove $plan clock_ramp data_ramp time_step]
} -result {1426 300 1317 1834 5927 11210 12}

test second-2.3 {one deck a sample holds both searches, the seed and the first load of the CLK to Q table} -body {
  set point [dicorel::second::point $second_ctx $dicorel::second::tables]
  set job [lindex [dicorel::second::jobs $second_ctx $dicorel::second::tables $point 1] 0]
  set deck [dict get $job deck]
  list $point [lindex [split $deck \n] 0] [regexp -line {^\.option noinit seed=21001$} $deck] \
    [regexp -line {^\.param rc=16\.66666\d*p rd=833\.3333\d*p cload=0\.0005p$} $deck] \
    [regexp -line {^compose directions values \(-1\) 1$} $deck] [regexp {%\{} $deck] [dict get $job expect]
} -result {{clock_slew 0.01 data_slew 0.5 load 0.0005 row 1 column 2} {* sky130_fd_sc_hd__dfxtp_1 constraint bisection at one point, hot} 1 1 1 0 {fail_1 pass_1 reference_1 transients_1 status_1 fail_2 pass_2 reference_2 transients_2 status_2}}

test second-2.4 {-tables wants known pairs, each once} -body {
  list [error_code {dicorel::second::check_tables {setup_rising}}] \
    [error_code {dicorel::second::check_tables {setup_rising rise_constraint setup_rising rise_constraint}}] \
    [error_code {dicorel::second::check_tables {recovery_rising rise_constraint}}] \
    [error_code {dicorel::second::check_tables {hold_rising cell_rise}}] \
    [error_code {dicorel::second::check_tables {setup_rising fall_constraint hold_rising rise_constraint}}]
} -result {1903 1903 1903 1903 ok}

# At the kit's ramp share of 0.59999999 the step of 5 ps plus a thousandth
# of the ramps reaches 10 ps where the slews add to 3 ns. The kit's slowest
# constraint point, 1.5 ns on both pins, lies just past that; 5 ns lies
# beyond the kit's index.
test second-2.5 {the time step is 5 ps plus a thousandth of the ramps, at most 10 ps} -body {
  set share [dict get $second_ctx ramp_share]
  set slow [lmap {clock_slew data_slew} {5 5 1.5 1.5} {
    set step [dict get [dicorel::second::schedule $clock_slew $data_slew $share] time_step]
    list [format %.6g [expr {$step*1e12}]] [expr {$step <= 10e-12}]
  }]
  set fast [lmap {clock_slew data_slew} {0.01 0.5 1.5 1.49} {
    set step [dict get [dicorel::second::schedule $clock_slew $data_slew $share] time_step]
    set ramps [expr {($clock_slew + $data_slew)*1e-9/$share}]
    list [format %.6g [expr {$step*1e12}]] [expr {abs($step - (5e-12 + $ramps/1000)) <= 1e-9*$step}]
  }]
  list $slow $fast
} -result {{{10 1} {10 1}} {{5.85 1} {9.98333 1}}}

################################################################
# REAL RUN

# Two hot samples on two workers, simulated in a build folder of their own
# so that no run comes from the cache. The netlist is copied in rather
# than extracted again.
proc second_real_run {} {
  if {[info exists ::second_real]} {
    return $::second_real
  }
  set saved_build [expr {[info exists ::env(DICOREL_BUILD)] ? $::env(DICOREL_BUILD) : ""}]
  set saved_jobs $dicorel::run::jobs_limit
  set netlist [dicorel::netlist::extracted sky130_fd_sc_hd__dfxtp_1]
  set dir [test_build_dir second]
  file mkdir [file join $dir extracted]
  file copy $netlist [file join $dir extracted]
  set ::env(DICOREL_BUILD) $dir
  dicorel::run::set_jobs 2
  set status [catch {
    set ctx [dicorel::char::cell_context [dicorel::char::context hot] sky130_fd_sc_hd__dfxtp_1]
    set point [dicorel::second::point $ctx $dicorel::second::tables]
    set jobs [dicorel::second::jobs $ctx $dicorel::second::tables $point 2]
    set results [dicorel::run::batch $jobs]
    lassign [dicorel::second::collect $jobs $results] values transients
    dict create values $values transients $transients stats $dicorel::run::last_stats
  } out options]
  set dicorel::run::jobs_limit $saved_jobs
  if {$saved_build eq ""} {
    unset ::env(DICOREL_BUILD)
  } else {
    set ::env(DICOREL_BUILD) $saved_build
  }
  if {$status} {
    return -options $options $out
  }
  set ::second_real $out
  return $out
}

test second-3.1 {two hot samples run, both searches of each close, and a search takes 3 to 14 transients} -body {
  set run [second_real_run]
  set counts [concat {*}[dict values [dict get $run transients]]]
  list [dict get $run stats simulated] [dict get $run stats cached] [dict keys [dict get $run values]] \
    [llength [concat {*}[dict values [dict get $run values]]]] \
    [expr {[tcl::mathfunc::min {*}$counts] >= 3 && [tcl::mathfunc::max {*}$counts] <= 14}]
} -result {2 0 {{setup_rising rise_constraint} {hold_rising rise_constraint}} 4 1}

# Mismatch scatters a single sample by about 26 ps at this point, so the
# deck is run once with the nominal models instead.
test second-3.2 {the deck at nominal models gives the committed setup and hold values of the hot point} -body {
  set ctx [dicorel::char::cell_context [dicorel::char::context hot] sky130_fd_sc_hd__dfxtp_1]
  set point [dicorel::second::point $ctx $dicorel::second::tables]
  set job [dicorel::second::job $ctx [dicorel::char::flop_pins $ctx] $dicorel::second::tables $point]
  set results [dicorel::run::batch [list $job]]
  lassign [dicorel::second::collect [list $job] $results] values
  set committed [dicorel::char::committed_cell [file join $dicorel::root lib dicorel_tt_100C_1v80.lib] sky130_fd_sc_hd__dfxtp_1]
  set out {}
  foreach {timing_type table} $dicorel::second::tables {
    set nominal [lindex [dict get [dicorel::liberty::find_table $committed D CLK $timing_type $table] values] 0 1]
    lappend out [expr {round(1000*[dict get $values [list $timing_type $table]])}] [expr {round(1000*$nominal)}]
  }
  set out
} -result {174 174 -118 -118}

################################################################
# CONSOLE LINE

# corner_run stands in for the run, so the line is built from fixed
# verdicts and nothing is simulated.
test second-4.1 {the console line puts each side's sigma, n, interval and seed rule in its own place} -setup {
  set second_progress $dicorel::run::progress
  rename dicorel::second::corner_run ::second_corner_run
  proc dicorel::second::corner_run {corner searches samples lib_dir} {
    set verdict {timing_type setup_rising table rise_constraint mean 0.171 nominal 0.17 mean_pass 1
                 early 0.0644205 early_n 3 early_low 0.0101834 early_high 0.122921 early_pass 1
                 late 0.0751665 late_n 5 late_low 0.0119337 late_high 0.144048 late_pass 0 pass 0}
    return [list [list $verdict] {} {seconds {} cached 0} {} {}]
  }
} -body {
  llength [dicorel_second_constraint -corner hot]
} -cleanup {
  rename dicorel::second::corner_run {}
  rename ::second_corner_run dicorel::second::corner_run
  set dicorel::run::progress $second_progress
} -result 1 -output "hot setup_rising rise_constraint: mean 171.00 ps against 170 ps (pass),\
  early 64.4205 ps n 3 in 10.1834 to 122.921 (pass), late 75.1665 ps n 5 in 11.9337 to 144.048 (miss)\n\n"
