source [file join [file dirname [info script]] common.tcl]

set mc_ctx [dicorel::char::cell_context [dicorel::char::context hot] sky130_fd_sc_hd__dfxtp_1]

################################################################
# SAMPLES

test mc-1.1 {a sample takes the corner's mismatch section and the seed base plus k} -body {
  set sample [dicorel::montecarlo::sample_context $mc_ctx ci 7]
  list [dict get $sample section] [file tail [dict get $sample models]] [dict get $sample options] \
    [dict get $sample sample] [error_code {dicorel::montecarlo::seed nokit 1}]
} -result [list tt_mm tt_mm.spice seed=[expr {[dict get $dicorel::seed_bases ci] + 7}] ci/0007 1501]

test mc-1.2 {half positions are geometric means of their neighbours, and four grid points surround them} -body {
  list [format %.6g [dicorel::montecarlo::index_value {0.01 0.04 0.16} 2.5]] \
    [dicorel::montecarlo::index_value {0.01 0.04 0.16} 3] [dicorel::montecarlo::around {3.5 2.5}] \
    [dicorel::montecarlo::around {3 3}]
} -result {0.08 0.16 {{3 4} {2 3}} {3 3}}

# Two equal grid points in one deck are run one after the other with
# alterparam and reset, so equal values show that mismatch stays fixed.
test mc-1.3 {mismatch stays fixed inside a deck across alterparam, tran and reset, and moves with the seed} -body {
  set jobs {}
  foreach k {1 2} {
    set sample [dicorel::montecarlo::sample_context $mc_ctx ci $k]
    set job [dicorel::char::clk_to_q_job $sample {CLK D Q} {{0.0531 0.0531} {0.0035}}]
    lappend jobs [dict replace $job name test/mc/seed_$k]
  }
  set nominal [dicorel::char::clk_to_q_job $mc_ctx {CLK D Q} {{0.0531} {0.0035}}]
  lappend jobs [dict replace $nominal name test/mc/nominal]
  set results [dicorel::run::batch $jobs]
  set first [dict get $results test/mc/seed_1]
  set second [dict get $results test/mc/seed_2]
  set out {}
  foreach table {cell_rise cell_fall} {
    lappend out [expr {[dict get $first ${table}_101] == [dict get $first ${table}_201]}] \
      [expr {[dict get $first ${table}_101] != [dict get $second ${table}_101]}] \
      [expr {[dict get $first ${table}_101] != [dict get $results test/mc/nominal ${table}_101]}]
  }
  set out
} -result {1 1 1 1 1 1}

test mc-1.4 {a sample whose run fails fails the whole set} -body {
  set sample [dicorel::montecarlo::sample_context $mc_ctx ci 3]
  set good [dict replace [dicorel::char::clk_to_q_job $sample {CLK D Q} {{0.0531} {0.0035}}] name test/mc/good]
  set bad [dict replace $good name test/mc/bad deck [string map {"tran $&tstep" "bogus $&tstep"} [dict get $good deck]]]
  error_code {dicorel::run::batch [list $good $bad]}
} -result 505

################################################################
# STATISTICS AND CI FIGURES

test mc-2.1 {statistics give a sample standard deviation for delays and two semi-deviations for constraints} -body {
  set samples [dict create {Q CLK rising_edge cell_rise 0.0531 0.0035} {0.30 0.31 0.32 0.33} \
                 {D CLK setup_rising rise_constraint 0.01 0.5} {0.10 0.11 0.12 0.16 0.17 0.18}]
  set out {}
  foreach row [dicorel::montecarlo::statistics sky130_fd_sc_hd__dfxtp_1 $samples full] {
    lappend out [list [dict get $row table] [dict get $row sigma_type] [dict get $row n] [dict get $row value]]
  }
  set out
} -result {{rise_constraint early 3 0.0380789} {rise_constraint late 3 0.0380789} {cell_rise early_and_late 4 0.0129099}}

test mc-2.2 {the CI figures of dfxtp_1: CLK to Q at the reference and off-grid points, setup and hold early and late} -body {
  set out {}
  foreach figure [dicorel::montecarlo::ci_figure_list $mc_ctx] {
    lappend out [list [dict get $figure table] [dict get $figure sigma_type] [dict get $figure off_grid]]
  }
  list [llength $out] [lindex $out 0] [lindex $out 4] [lindex $out 8] [lindex $out 11]
} -result {12 {cell_rise early_and_late 0} {cell_rise early_and_late 1} {rise_constraint early 0} {rise_constraint late 0}}

# Committed sigma 1 + 2 i + 3 j ps at grid index i, j, so every corner of
# the table differs and bilinear interpolation is exact.
proc sigma_rows {} {
  set rows {}
  foreach x {0.01 0.04 0.16} i {0 1 2} {
    foreach y {0.001 0.004 0.016} j {0 1 2} {
      lappend rows [dict create pin Q related_pin CLK timing_type rising_edge table cell_rise \
                      sigma_type early_and_late index_1 $x index_2 $y value [expr {(1 + 2*$i + 3*$j)*1e-3}]]
    }
  }
  return $rows
}

test mc-2.3 {a committed sigma is the row at a grid point and the interpolated table between, in both axes and the last interval} -body {
  set figure [dict create name case pin Q related_pin CLK timing_type rising_edge table cell_rise sigma_type early_and_late]
  list [format %.6g [dicorel::montecarlo::committed_sigma [sigma_rows] [dict replace $figure index_1 0.04 index_2 0.004]]] \
    [format %.6g [dicorel::montecarlo::committed_sigma [sigma_rows] [dict replace $figure index_1 0.025 index_2 0.0025]]] \
    [format %.6g [dicorel::montecarlo::committed_sigma [sigma_rows] [dict replace $figure index_1 0.1 index_2 0.01]]] \
    [error_code {dicorel::montecarlo::committed_sigma [lrange [sigma_rows] 1 end] [dict replace $figure index_1 0.04 index_2 0.004]}] \
    [error_code {dicorel::montecarlo::committed_sigma [sigma_rows] [dict replace $figure table cell_fall index_1 0.04 index_2 0.004]}]
} -result {0.006 0.0035 0.0085 1511 1510}

test mc-2.4 {statistics of two cells at one point fail, in either order, and the sigma bench reads dfxtp_1's rows alone} -body {
  set figure [dict create name case pin Q related_pin CLK timing_type rising_edge table cell_rise sigma_type early_and_late \
                index_1 0.04 index_2 0.004]
  set first [lmap row [sigma_rows] {dict set row cell sky130_fd_sc_hd__dfxtp_1}]
  set second [lmap row [sigma_rows] {dict set row value [expr {2*[dict get $row value]}]; dict set row cell sky130_fd_sc_hd__sdfxtp_1}]
  set ctx [dicorel::char::cell_context [dicorel::char::context hot] sky130_fd_sc_hd__dfxtp_1]
  set file [dicorel::lvf::read_statistics [dicorel::montecarlo::statistics_file [file join $dicorel::root lib] $ctx]]
  set own [lmap row $file {expr {[dict get $row cell] eq "sky130_fd_sc_hd__dfxtp_1" ? $row : [continue]}}]
  set other [lmap row $file {expr {[dict get $row cell] eq "sky130_fd_sc_hd__dfxtp_1" ? [continue] : $row}}]
  list [error_code {dicorel::montecarlo::committed_sigma [concat $first $second] $figure}] \
    [error_code {dicorel::montecarlo::committed_sigma [concat $second $first] $figure}] \
    [format %.6g [dicorel::montecarlo::committed_sigma $second $figure]] \
    [expr {[dicorel::montecarlo::bench_bounds [concat $other $own] 50] eq [dicorel::montecarlo::bench_bounds $own 50]}]
} -result {1518 1518 0.012 1}

################################################################
# LISTED MISSES AND THE CI VERDICT

proc judged {pass {table cell_rise} {value 0.002}} {
  dict create corner hot cell sky130_fd_sc_hd__dfxtp_1 name "CLK to Q $table, reference" pin Q related_pin CLK \
    timing_type rising_edge table $table sigma_type early_and_late index_1 0.0531 index_2 0.0035 off_grid 0 \
    committed 0.0025 value $value n 50 low 0.002 high 0.003 pass $pass mean_pass 1
}

set mc_key sigma:hot/sky130_fd_sc_hd__dfxtp_1/CLK-Q/rising_edge/cell_rise/early_and_late/reference

test mc-3.1 {a pass in the library is fine, a miss in the library fails, a listed miss that still misses is fine} -body {
  set misses [dict create $mc_key reason]
  list [llength [lindex [dicorel::montecarlo::ci_verdict [list [judged 1]] {} {}] 0]] \
    [llength [lindex [dicorel::montecarlo::ci_verdict [list [judged 0]] {} {}] 0]] \
    [llength [lindex [dicorel::montecarlo::ci_verdict [list [judged 0]] $misses {}] 0]] \
    [llength [lindex [dicorel::montecarlo::ci_verdict [list [judged 1]] $misses {}] 0]]
} -result {0 1 0 1}

test mc-3.2 {a miss whose arc another listed miss takes out is still reported until it is listed} -body {
  set misses [dict create $mc_key reason]
  set other [judged 0 cell_fall]
  lindex [lindex [dicorel::montecarlo::ci_verdict [list [judged 0] $other] $misses {}] 0] 0
} -result {sigma:hot/sky130_fd_sc_hd__dfxtp_1/CLK-Q/rising_edge/cell_fall/early_and_late/reference misses and is not listed: seed-rule miss of CLK to Q cell_fall, reference at hot: CI sigma 0.002 ns (n = 50) against committed 0.0025 ns, interval 0.002 to 0.003 ns}

test mc-3.3 {listed misses name their arc, and a garbled or doubled row fails} -body {
  set dir [test_build_dir mc]
  set good [file join $dir pending]
  dicorel::write_file $good "plan:x  not built\n$mc_key  reason\n"
  set bad [file join $dir bad]
  dicorel::write_file $bad "sigma:hot/cell/CLK-Q  reason\n"
  set twice [file join $dir twice]
  dicorel::write_file $twice "$mc_key  a\n$mc_key  b\n"
  list [dicorel::montecarlo::left_out [dicorel::montecarlo::listed_misses $good]] \
    [error_code {dicorel::montecarlo::listed_misses $bad}] [error_code {dicorel::montecarlo::listed_misses $twice}] \
    [dicorel::montecarlo::pending_with $good {}]
} -result {{{hot sky130_fd_sc_hd__dfxtp_1 Q CLK rising_edge}} 1520 1521 {plan:x  not built
}}

test mc-3.4 {a settled miss holds while its CI value is unchanged and reopens when it moves} -body {
  set misses [dict create $mc_key reason]
  set settlement [dict create cell sky130_fd_sc_hd__dfxtp_1 arc hot/CLK-Q/rising_edge/reference edge rise \
    table cell_rise sigma_type early_and_late index_1 0.0531 index_2 0.0035 ci_value 0.002 ci_n 50 \
    settlement_value 0.0026 settlement_n 1000 seed_base 9000 committed 0.0025 low 0.002 high 0.003]
  set settled [dict create [dicorel::montecarlo::settlement_miss_key $settlement] $settlement]
  list [llength [lindex [dicorel::montecarlo::ci_verdict [list [judged 0]] {} $settled] 0]] \
    [llength [lindex [dicorel::montecarlo::ci_verdict [list [judged 0 cell_rise 0.0019]] {} $settled] 0]] \
    [llength [lindex [dicorel::montecarlo::ci_verdict [list [judged 0 cell_rise 0.0019]] $misses $settled] 0]]
} -result {0 1 0}

test mc-4.1 {a settlement runs its figure's point alone in every sample of the settlement seed base} -body {
  set committed [dicorel::char::committed_cell [file join $dicorel::root lib dicorel_tt_100C_1v80.lib] sky130_fd_sc_hd__dfxtp_1]
  set rows [dicorel::lvf::read_statistics [dicorel::montecarlo::statistics_file [file join $dicorel::root lib] $mc_ctx]]
  set figures [dicorel::montecarlo::ci_figure_list [dict replace $mc_ctx corner hot]]
  set delay [lindex $figures 4]
  set hold [lindex $figures 11]
  set out {}
  foreach figure [list $delay $hold] {
    set jobs [dicorel::montecarlo::settlement_jobs $mc_ctx $committed $rows $figure]
    set last [lindex $jobs end]
    set entry [lindex [dict get $last entries] 0]
    lappend out [llength $jobs] [llength [dict get $last entries]] [dict get $entry kind] \
      [regexp {seed=(\d+)} [dict get $last deck] -> seed] $seed
    if {[dict get $entry kind] == 1} {
      lappend out [dict get $entry mode] [dict get $entry clock_slew] [dict get $entry data_slew]
    } else {
      lappend out [format %.4g [dict get $entry slew]] [format %.4g [dict get $entry load_index]]
    }
  }
  set out
} -result [list 1000 1 0 1 [expr {[dict get $dicorel::seed_bases settlement] + 1000}] 0.08067 0.005689 \
             1000 1 1 1 [expr {[dict get $dicorel::seed_bases settlement] + 1000}] 2 0.01 0.5]

test mc-5.1 {the bounds of signoff's sigma rows are the seed rule's interval around the committed statistics} -body {
  set toml [dicorel::read_file [file join $dicorel::root signoff dicorel.toml]]
  set ctx [dicorel::char::cell_context [dicorel::char::context hot] sky130_fd_sc_hd__dfxtp_1]
  set bounds [dicorel::montecarlo::bench_bounds \
                [dicorel::lvf::read_statistics [dicorel::montecarlo::statistics_file [file join $dicorel::root lib] $ctx]] 50]
  set out {}
  foreach {table edge} {cell_rise rise cell_fall fall} {
    regexp "name = \"clk_to_q_${edge}_sigma\"\[^\\\[\]*samples = (\\d+)\[^\\\[\]*min = (\[0-9.e-\]+)\\s*max = (\[0-9.e-\]+)" $toml -> samples min max
    lappend out [expr {$samples == 50}] [expr {[list $min $max] eq [dict get $bounds $table]}]
  }
  set out
} -result {1 1 1 1}

################################################################
# ONE DECK A SAMPLE

proc mc_committed {corner} {
  dicorel::montecarlo::committed_set $corner sky130_fd_sc_hd__dfxtp_1 [file join $dicorel::root lib]
}

test mc-6.1 {a CI sample is one deck with one instance of the cell that holds every CI figure} -body {
  lassign [mc_committed hot] ctx committed rows
  set jobs [dicorel::montecarlo::ci_jobs $ctx $committed $rows]
  set last [lindex $jobs end]
  set entries [dict get $last entries]
  list [llength $jobs] [regexp -all -line {^X} [dict get $last deck]] \
    [lmap entry $entries {dict get $entry kind}] [lmap entry [lrange $entries 2 end] {dict get $entry mode}] \
    [lmap entry [lrange $entries 2 end] {list [dict get $entry timing_type] [dict get $entry start] [dict get $entry probe_step]}] \
    [regexp {seed=(\d+)} [dict get $last deck] -> seed] $seed
} -result [list 50 1 {0 0 1 1} {2 2} {{setup_rising 174 28} {hold_rising -118 26}} 1 [expr {[dict get $dicorel::seed_bases ci] + 50}]]

# The CI deck of samples 1 to 5 at each corner with a whole-range bisection
# of each search and the reference delay point again behind it
proc mc_same_deck_runs {} {
  if {[info exists ::mc_same_deck]} {
    return $::mc_same_deck
  }
  set jobs {}
  set plan {}
  foreach corner {hot cold} {
    lassign [mc_committed $corner] ctx committed rows
    set entries [dicorel::montecarlo::ci_entries $ctx $committed $rows]
    set label [llength $entries]
    foreach entry [lrange $entries 2 3] {
      lappend entries [dict replace $entry label [incr label] mode 0 start 0 probe_step 0]
    }
    lappend entries [dict replace [lindex $entries 0] label [incr label]]
    for {set k 1} {$k <= 5} {incr k} {
      set job [dicorel::char::timing_job [dicorel::montecarlo::sample_context $ctx ci $k] \
                 [dicorel::char::flop_pins $ctx] $entries same_deck]
      lappend jobs $job
      lappend plan $corner $ctx $job
    }
  }
  set results [dicorel::run::batch $jobs]
  set ::mc_same_deck [list $plan $results]
  return $::mc_same_deck
}

test mc-6.2 {the device draw stays fixed through the deck: CLK to Q first and last agree within 0.1 ps} -body {
  lassign [mc_same_deck_runs] plan results
  set worst 0
  foreach {corner ctx job} $plan {
    set measures [dict get $results [dict get $job name]]
    set first [dicorel::char::delay_values $ctx $job $measures 1]
    set last [dicorel::char::delay_values $ctx $job $measures 7]
    foreach table {cell_rise cell_fall} {
      set worst [expr {max($worst, abs([dict get $first $table] - [dict get $last $table]))}]
    }
  }
  expr {$worst < 0.0001}
} -result 1

test mc-6.3 {short searches and whole-range bisections give the same lattice points in the same deck, 5 samples a corner} -body {
  lassign [mc_same_deck_runs] plan results
  set out {}
  foreach {corner ctx job} $plan {
    set measures [dict get $results [dict get $job name]]
    foreach short {3 4} full {5 6} {
      lappend out [expr {[dicorel::char::constraint_value $job $measures $short]
                         == [dicorel::char::constraint_value $job $measures $full]}]
    }
  }
  set out
} -result [lrepeat 20 1]

# The answer goes into the method notes: a changed .control section keeps
# the draw, so a new committed nominal value leaves the samples as they are.
test mc-6.4 {a CI deck with another start list in its .control section draws the same devices} -body {
  lassign [mc_committed hot] ctx committed rows
  set entries [dicorel::montecarlo::ci_entries $ctx $committed $rows]
  set moved [lmap entry $entries {
    expr {[dict get $entry kind] == 1 ? [dict replace $entry start [expr {[dict get $entry start] + 20}]] : $entry}
  }]
  set sample [dicorel::montecarlo::sample_context $ctx ci 1]
  set pins [dicorel::char::flop_pins $ctx]
  set a [dicorel::char::timing_job $sample $pins $entries start_list_a]
  set b [dicorel::char::timing_job $sample $pins $moved start_list_b]
  set results [dicorel::run::batch [list $a $b]]
  set out [expr {[dict get $a deck] ne [dict get $b deck]}]
  foreach label {1 2} {
    lappend out [expr {[dicorel::char::delay_values $ctx $a [dict get $results [dict get $a name]] $label]
                       eq [dicorel::char::delay_values $ctx $b [dict get $results [dict get $b name]] $label]}]
  }
  set out
} -result {1 1 1}

################################################################
# REPORTS AND INPUTS OF THE SAMPLE DECKS

test mc-7.1 {transients a search: mean, least and greatest whatever the order} -setup {
  set saved $dicorel::montecarlo::last_transients
} -body {
  set dicorel::montecarlo::last_transients [list {hot c setup_rising rise_constraint} {5 9 6} \
                                                {cold c hold_rising rise_constraint} {9 5 7 11}]
  dicorel::montecarlo::transients_text
} -cleanup {
  set dicorel::montecarlo::last_transients $saved
} -result {{hot c setup_rising rise_constraint: 6.67 transients a search, 5 to 9, 3 searches} {cold c hold_rising rise_constraint: 8.00 transients a search, 5 to 11, 4 searches}}

test mc-7.2 {sample deck times by corner and cell, and the count found in the cache} -body {
  dicorel::montecarlo::deck_times_text [dict create cached 3 seconds \
    [dict create hot/c/ci/0001/sample 4.0 hot/c/ci/0002/sample 6.0 cold/c/ci/0001/sample 9.5]]
} -result {{hot c: 2 sample decks simulated, 5.0 s of ngspice each on average, 10 s in all} {cold c: 1 sample decks simulated, 9.5 s of ngspice each on average, 10 s in all} {3 sample decks came from the cache}}

test mc-7.3 {a late sigma table needs every grid point, and a CI search needs that table} -body {
  lassign [mc_committed hot] ctx committed rows
  set grid [dicorel::liberty::find_table [dict get $ctx kit_cell] D CLK setup_rising rise_constraint]
  set table [dicorel::montecarlo::late_sigma_table $rows {CLK D Q} setup_rising rise_constraint $grid]
  set short [lmap row $rows {
    expr {[dict get $row timing_type] eq "setup_rising" && [dict get $row table] eq "rise_constraint"
          && [dict get $row sigma_type] eq "late" && [dict get $row index_1] == 0.01
          && [dict get $row index_2] == 0.5 ? [continue] : $row}
  }]
  list [format %.5f [lindex $table 0 1]] [llength $table] \
    [dicorel::montecarlo::late_sigma_table $short {CLK D Q} setup_rising rise_constraint $grid] \
    [error_code {dicorel::montecarlo::ci_entries $ctx $committed $short}]
} -result {0.02771 3 {} 1513}

test mc-7.4 {an edge time that six digits cannot carry stops the deck} -body {
  list [dicorel::char::check_six_digits 3.4867e-9 edge] [error_code {dicorel::char::check_six_digits 3.486712e-9 edge}] \
    [error_code {dicorel::char::check_six_digits 12.3456e-9 edge}] [error_code {dicorel::char::check_six_digits 123.4567e-9 edge}]
} -result {3.4867e-9 612 ok 612}

################################################################
# SEARCH COMPARISON

test mc-8.1 {each point is searched short, bracketed and over the whole range in one deck a sample} -body {
  lassign [mc_committed cold] ctx committed rows
  set jobs [dicorel::montecarlo::comparison_jobs $ctx $committed $rows full \
              {setup_rising rise_constraint 1 3 hold_rising fall_constraint 3 3} 2]
  set entries [dict get [lindex $jobs 1] entries]
  list [llength $jobs] [lmap entry $entries {dict get $entry mode}] \
    [lmap entry $entries {dict get $entry start}] [regexp {seed=1002} [dict get [lindex $jobs 1] deck]]
} -result {2 {2 1 0 2 1 0} {1317 1317 0 -1434 -1434 0} 1}

test mc-8.2 {search values are read per point, unequal in either order} -body {
  set short [dict create label 1 kind 1 timing_type setup_rising table rise_constraint clock_slew 0.01 data_slew 5.0]
  set job [dict create name comparison entries [list $short [dict replace $short label 2] [dict replace $short label 3]]]
  set results [dict create comparison {lo_1 1848 hi_1 1849 lo_2 1846 hi_2 1847 lo_3 1846 hi_3 1847}]
  set other [dict create comparison {lo_1 1846 hi_1 1847 lo_2 1848 hi_2 1849 lo_3 1846 hi_3 1847}]
  list [lmap key {short bracketed whole} {dict get [lindex [dicorel::montecarlo::comparison_rows [list $job] $results] 0] $key}] \
    [lmap key {short bracketed whole} {dict get [lindex [dicorel::montecarlo::comparison_rows [list $job] $other] 0] $key}] \
    [error_code {dicorel::montecarlo::comparison_rows [list $job] [dict create comparison {lo_1 1846 hi_1 1849}]}]
} -result {{1.849 1.847 1.847} {1.847 1.849 1.847} 621}

test mc-8.3 {a point off the grid, a short point list or an unknown run set stops the comparison} -body {
  lassign [mc_committed cold] ctx committed rows
  list [error_code {dicorel::montecarlo::comparison_jobs $ctx $committed $rows full {setup_rising rise_constraint 4 1} 1}] \
    [error_code {dicorel::montecarlo::comparison_jobs $ctx $committed $rows full {setup_rising rise_constraint 0 1} 1}] \
    [error_code {dicorel::montecarlo::comparison_jobs $ctx $committed $rows full {setup_rising rise_constraint one 1} 1}] \
    [error_code {dicorel_compare_searches -corner cold -points {setup_rising rise_constraint 1}}] \
    [error_code {dicorel_compare_searches -corner cold -points {setup_rising rise_constraint 1 1} -set nokit}] \
    [error_code {dicorel_compare_searches -corner nokit -points {setup_rising rise_constraint 1 1}}]
} -result {1514 1514 1514 911 1501 3}

################################################################
# EARLY AND LATE, SECOND SEED AND SETTLEMENT

# Committed early and late sigma of setup D rise at every grid point of the
# hot table, and samples on exponential quantiles around the committed
# nominal value (174 ps at the reference point), so the late side is about
# twice the early side
proc mc_sided_rows {early late} {
  set rows {}
  foreach x {0.01 0.5 1.5} {
    foreach y {0.01 0.5 1.5} {
      foreach {side value} [list early $early late $late] {
        lappend rows [dict create pin D related_pin CLK timing_type setup_rising table rise_constraint \
                        sigma_type $side index_1 $x index_2 $y value $value]
      }
    }
  }
  return $rows
}

proc mc_sided_samples {} {
  set out {}
  for {set k 0} {$k < 50} {incr k} {
    lappend out [expr {0.174 + 0.01*(-log(1 - ($k + 0.5)/50.0) - 1)}]
  }
  return $out
}

proc mc_setup_figures {} {
  set out {}
  foreach side {early late} {
    lappend out [dict create name "setup_rising D rise_constraint $side" pin D related_pin CLK \
                   timing_type setup_rising table rise_constraint sigma_type $side index_1 0.01 index_2 0.5 off_grid 0]
  }
  return $out
}

proc mc_judge {rows samples} {
  lassign [mc_committed hot] ctx committed
  set figures [mc_setup_figures]
  set values [dict create]
  foreach figure $figures {
    dict set values [dict get $figure name] $samples
  }
  dicorel::montecarlo::judge_figures $ctx $rows $committed $figures $values
}

proc mc_outcome {results} {
  lmap result $results {list [dict get $result sigma_type] [dict get $result pass] [dict get $result mean_pass]}
}

test mc-9.1 {sided samples pass against their committed early and late, and the sides' values are those of the list} -body {
  set sides [dicorel::sigma::semi_deviations [mc_sided_samples]]
  list [format %.3g [dict get $sides early]] [dict get $sides early_n] [format %.3g [dict get $sides late]] \
    [dict get $sides late_n] [mc_outcome [mc_judge [mc_sided_rows 0.00657 0.0136] [mc_sided_samples]]]
} -result {0.00657 31 0.0136 19 {{early 1 1} {late 1 1}}}

test mc-9.2 {committed early and late swapped miss the seed rule} -body {
  mc_outcome [mc_judge [mc_sided_rows 0.0136 0.00657] [mc_sided_samples]]
} -result {{early 0 1} {late 0 1}}

test mc-9.3 {negated samples fail the mean check, swap early and late and fail the CI verdict} -body {
  set results [mc_judge [mc_sided_rows 0.00657 0.0136] [lmap sample [mc_sided_samples] {expr {-$sample}}]]
  lassign [dicorel::montecarlo::ci_verdict $results {} {}] problems
  list [mc_outcome $results] [llength $problems] [string match "*sample mean -0.1739* ns of 50 samples lies off the committed nominal 0.174 ns*" [lindex $problems 0]]
} -result {{{early 0 0} {late 0 0}} 4 1}

test mc-9.4 {samples just inside and just outside the mean tolerance of the nominal value} -body {
  set samples [mc_sided_samples]
  set check [dicorel::sigma::mean_agrees 0.174 $samples]
  set tolerance [dict get $check tolerance]
  set centre [expr {0.174 - [dict get $check mean]}]
  set out {}
  foreach shift [list [expr {$tolerance - 2e-6}] [expr {$tolerance + 2e-6}] [expr {-$tolerance + 2e-6}] [expr {-$tolerance - 2e-6}]] {
    set moved [lmap sample $samples {expr {$sample + $centre + $shift}}]
    lappend out [lindex [mc_outcome [mc_judge [mc_sided_rows 0.00657 0.0136] $moved]] 0 2]
  }
  set out
} -result {1 0 1 0}

test mc-9.5 {the full build checks every constraint point's mean, and names a point off its nominal value} -body {
  lassign [mc_committed hot] ctx committed
  set key {D CLK setup_rising rise_constraint 0.01 0.5}
  set good [dicorel::montecarlo::mean_check $ctx $committed [dict create $key [mc_sided_samples]]]
  set bad [dicorel::montecarlo::mean_check $ctx $committed \
             [dict create $key [lmap sample [mc_sided_samples] {expr {-$sample}}] \
                {Q CLK rising_edge cell_rise 0.0531329 0.00349805} {0.3 0.31}]]
  list [llength [lindex $good 1]] [llength [lindex $bad 1]] [string match "hot * 1 constraint points, 1 off*" [lindex $bad 0]] \
    [string match "*setup_rising D rise_constraint at 0.01, 0.5: sample mean -0.1739* ns*" [lindex $bad 1 0]]
} -result {0 1 1 1}

test mc-9.6 {make lib's seed rule takes every table that CI leaves out at its reference point} -body {
  lassign [mc_committed hot] ctx committed rows
  set figures [dicorel::montecarlo::seed_rule_figure_list $ctx $rows]
  set jobs [dicorel::montecarlo::seed_rule_jobs $ctx $committed $rows]
  set last [lindex $jobs end]
  list [lmap figure $figures {list [dict get $figure timing_type] [dict get $figure table] [dict get $figure sigma_type] \
                               [dict get $figure index_1] [dict get $figure index_2] [dict get $figure run]}] \
    [llength $jobs] [lmap entry [dict get $last entries] {list [dict get $entry timing_type] [dict get $entry table] [dict get $entry mode]}] \
    [regexp {seed=(\d+)} [dict get $last deck] -> seed] $seed [file tail [dict get $last name]]
} -result [list {{hold_rising fall_constraint early 0.01 0.5 seed_rule} {hold_rising fall_constraint late 0.01 0.5 seed_rule} {setup_rising fall_constraint early 0.01 0.5 seed_rule} {setup_rising fall_constraint late 0.01 0.5 seed_rule}} \
             50 {{hold_rising fall_constraint 2} {setup_rising fall_constraint 2}} 1 [expr {[dict get $dicorel::seed_bases ci] + 50}] seed_rule]

test mc-9.7 {a delay table outside the CI list, or a timing type without a reference point, fails} -body {
  lassign [mc_committed hot] ctx committed rows
  set delay [dict create cell sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK timing_type falling_edge table cell_rise \
               sigma_type early_and_late index_1 0.01 index_2 0.001 value 0.001]
  set removal [dict create cell sky130_fd_sc_hd__dfxtp_1 pin D related_pin CLK timing_type removal_rising table rise_constraint \
                 sigma_type early index_1 0.01 index_2 0.01 value 0.001]
  list [error_code {dicorel::montecarlo::seed_rule_figure_list $ctx [concat $rows [list $delay]]}] \
    [error_code {dicorel::montecarlo::seed_rule_figure_list $ctx [concat $rows [list $removal]]}]
} -result {1517 1516}

test mc-9.8 {a miss of make lib's seed rule is listed by name with its run and leaves its arc out} -body {
  set miss [dict merge [judged 0] [dict create name "setup_rising D fall_constraint late" pin D timing_type setup_rising \
              table fall_constraint sigma_type late run seed_rule mean_pass 1]]
  set misses [dicorel::montecarlo::open_misses [list $miss [judged 1]] {}]
  set dir [test_build_dir mc_seed_rule]
  set pending [file join $dir pending]
  dicorel::write_file $pending "plan:x  not built\n"
  dicorel::write_file $pending [dicorel::montecarlo::pending_with $pending $misses]
  set listed [dicorel::montecarlo::listed_misses $pending]
  list [dict keys $listed] [string match "seed-rule miss of setup_rising D fall_constraint late at hot: make lib's seed rule, sigma 0.002 ns (n = 50)*" \
                              [dict get $listed [lindex [dict keys $listed] 0]]] \
    [dicorel::montecarlo::left_out $listed]
} -result {sigma:hot/sky130_fd_sc_hd__dfxtp_1/CLK-D/setup_rising/fall_constraint/late/reference 1 {{hot sky130_fd_sc_hd__dfxtp_1 D CLK setup_rising}}}

# Interval 0.00239037 to 0.00260957 ns around 0.0025 ns at the
# settlement's n = 1000
proc mc_settlement {ci_value settlement_value} {
  lassign [dicorel::sigma::interval 0.0025 1000] low high
  dict create cell sky130_fd_sc_hd__dfxtp_1 arc hot/CLK-Q/rising_edge/reference edge rise \
    table cell_rise sigma_type early_and_late index_1 0.0531 index_2 0.0035 ci_value $ci_value ci_n 50 \
    settlement_value $settlement_value settlement_n 1000 seed_base 9000 committed 0.0025 \
    low [format %.6g $low] high [format %.6g $high]
}

test mc-9.9 {a settled miss reopens when its CI value moves in the last written digit} -body {
  set settled [dict create $mc_key [mc_settlement 0.00193859 0.0026]]
  list [dict keys [dicorel::montecarlo::open_misses [list [judged 0 cell_rise 0.00193859]] $settled]] \
    [dict keys [dicorel::montecarlo::open_misses [list [judged 0 cell_rise 0.00193858]] $settled]] \
    [llength [lindex [dicorel::montecarlo::ci_verdict [list [judged 0 cell_rise 0.00193858]] {} $settled] 0]]
} -result [list {} $mc_key 1]

test mc-9.10 {a failing settlement keeps its row, its arc out and its value in the reason; a passing one clears both} -body {
  set other sigma:cold/sky130_fd_sc_hd__dfxtp_1/CLK-Q/rising_edge/cell_rise/early_and_late/reference
  set misses [dict create $mc_key reason $other reason]
  lassign [dicorel::montecarlo::apply_settlements $misses \
             [list $mc_key [mc_settlement 0.0019 0.0031] $other [mc_settlement 0.0019 0.0029]]] left rows
  list [dict keys $left] [dict get $left $mc_key] [dicorel::montecarlo::left_out $left] [llength $rows] \
    [error_code {dicorel::montecarlo::apply_settlements [dict create] [list $mc_key [mc_settlement 0.0019 0.0029]]}]
} -result [list [list $mc_key] {reason; settlement failed, 0.0031 ns (n = 1000, seed base 9000) outside 0.00239037 to 0.00260957 ns} \
             {{hot sky130_fd_sc_hd__dfxtp_1 Q CLK rising_edge}} 2 1531]

test mc-9.13 {a failed settlement keeps the figure listed in make lib and in the CI verdict} -body {
  set settled [dict create $mc_key [mc_settlement 0.0019 0.0031]]
  set misses [dicorel::montecarlo::open_misses [list [judged 0 cell_rise 0.0019]] $settled]
  lassign [dicorel::montecarlo::ci_verdict [list [judged 0 cell_rise 0.0019]] {} $settled] unlisted
  lassign [dicorel::montecarlo::ci_verdict [list [judged 0 cell_rise 0.0019]] $misses $settled] listed lines
  list [string match "*; settlement failed, 0.0031 ns*" [dict get $misses $mc_key]] [llength $unlisted] [llength $listed] \
    [string match "*, settlement failed, 0.0031 ns*, listed" [lindex $lines 0]]
} -result {1 1 0 1}

test mc-9.11 {settlement rows carry the run that missed and the interval of their own count, and the file keeps earlier rows first} -body {
  lassign [dicorel::sigma::interval 0.0025 50] low high
  set row [dicorel::montecarlo::settlement_row [dict replace [judged 0 cell_fall] low $low high $high] 0.00261234567 1000]
  set dir [test_build_dir mc_settled]
  set path [file join $dir settled.tsv]
  file delete $path
  dicorel::write_file $path [dicorel::montecarlo::settled_text $path [list [mc_settlement 0.0019 0.0029]]]
  set text [dicorel::montecarlo::settled_text $path [list $row]]
  dicorel::write_file $path $text
  list [dict get $row arc] [dict get $row edge] [dict get $row settlement_value] [dict get $row ci_value] [dict get $row low] \
    [llength [split [string trim $text] \n]] [dict size [dicorel::sigma::read_settled $path]]
} -result {hot/CLK-Q/rising_edge/reference fall 0.00261235 0.002 0.00239037 3 2}

test mc-9.12 {settlements of two points of a cell run in folders of their own; equal decks run once} -body {
  lassign [mc_committed hot] ctx committed rows
  set figures [dicorel::montecarlo::ci_figure_list $ctx]
  set reference [lindex [dicorel::montecarlo::settlement_jobs $ctx $committed $rows [lindex $figures 0]] 0]
  set off_grid [lindex [dicorel::montecarlo::settlement_jobs $ctx $committed $rows [lindex $figures 4]] 0]
  set fall [lindex [dicorel::montecarlo::settlement_jobs $ctx $committed $rows [lindex $figures 1]] 0]
  list [file tail [dict get $reference name]] [file tail [dict get $off_grid name]] \
    [llength [dicorel::montecarlo::unique_jobs [list $reference $off_grid $fall]]] \
    [error_code {dicorel::montecarlo::unique_jobs [list $reference [dict replace $fall deck x]]}]
} -result {delay.reference delay.off_grid 2 1532}

test mc-9.14 {a settlement of an off-grid figure takes its interval around the committed value as written, which the reader accepts} -body {
  set result [dict merge [judged 0] [dict create off_grid 1 committed 0.009194594321 index_1 0.08066844980907963 \
                                       index_2 0.005689052894770798]]
  lassign [dicorel::sigma::interval 0.009194594321 50] low high
  set row [dicorel::montecarlo::settlement_row [dict replace $result low $low high $high] 0.0098 1000]
  set dir [test_build_dir mc_off_grid]
  set path [file join $dir settled.tsv]
  dicorel::write_file $path [dicorel::montecarlo::settled_text $path [list $row]]
  list [dict get $row committed] [dict get $row low] [dict get $row index_1] [dict get $row index_2] \
    [dict size [dicorel::sigma::read_settled $path]]
} -result {0.00919459 0.00879137 0.0806684 0.00568905 1}

################################################################
# FRESH SAMPLES AT THE REFERENCE POINT

proc fresh_row {index_1 n} {
  dict create cell sky130_fd_sc_hd__dfxtp_1 pin Q related_pin CLK timing_type rising_edge table cell_rise \
    sigma_type early_and_late index_1 $index_1 index_2 0.0035 n $n value 0.009
}

test mc-10.1 {the committed count is that of the row at the figure's point, rows in either order, and a point without a row fails} -body {
  set figure {name {CLK to Q cell_rise, reference} pin Q related_pin CLK timing_type rising_edge table cell_rise
              sigma_type early_and_late index_1 0.0531 index_2 0.0035}
  set rows [list [fresh_row 0.0531 200] [fresh_row 0.1225 50]]
  list [dicorel::montecarlo::committed_count $rows $figure] \
    [dicorel::montecarlo::committed_count [lreverse $rows] $figure] \
    [error_code {dicorel::montecarlo::committed_count [lrange $rows 1 1] $figure}] \
    [error_code {dicorel::montecarlo::committed_count [list [dict replace [fresh_row 0.0531 200] table cell_fall]] $figure}]
} -result {200 200 1537 1537}

test mc-10.2 {fresh sigma wants its corner, cell and report, a known corner and a cell with LVF there} -body {
  list [error_code {dicorel_fresh_sigma -cell sky130_fd_sc_hd__dfxtp_1 -out x.md}] \
    [error_code {dicorel_fresh_sigma -corner hot -out x.md}] \
    [error_code {dicorel_fresh_sigma -corner hot -cell sky130_fd_sc_hd__dfxtp_1}] \
    [error_code {dicorel_fresh_sigma -corner nokit -cell sky130_fd_sc_hd__dfxtp_1 -out x.md}] \
    [error_code {dicorel_fresh_sigma -corner hot -cell sky130_fd_sc_hd__nand2_1 -out x.md}]
} -result {923 923 923 3 924}

test mc-10.3 {the fresh report gives each table in ps with its committed count, interval and verdict} -body {
  set base [dict create table cell_rise n 1000 committed 0.0085 committed_n 200 low 0.00812 high 0.00887]
  set text [dicorel::montecarlo::fresh_text [dict create cell sky130_fd_sc_hd__dfxtp_1 corner hot] \
              [list [dict merge $base {value 0.00922 pass 0 index_1 0.0531 index_2 0.0035}] \
                 [dict merge $base {table cell_fall value 0.00886 pass 1}]] note]
  lrange [split [string trim $text] \n] end-1 end
} -result {{| cell_rise | 9.220 | 1000 | 8.500 | 200 | 8.120 to 8.870 | miss |} {| cell_fall | 8.860 | 1000 | 8.500 | 200 | 8.120 to 8.870 | pass |}}
