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
    set job [dicorel::char::clk_to_q_job $sample CLK Q {{0.0531 0.0531} {0.0035}}]
    lappend jobs [dict replace $job name test/mc/seed_$k]
  }
  set nominal [dicorel::char::clk_to_q_job $mc_ctx CLK Q {{0.0531} {0.0035}}]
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
  set good [dict replace [dicorel::char::clk_to_q_job $sample CLK Q {{0.0531} {0.0035}}] name test/mc/good]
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

################################################################
# LISTED MISSES AND THE CI VERDICT

proc judged {pass {table cell_rise} {value 0.002}} {
  dict create corner hot cell sky130_fd_sc_hd__dfxtp_1 name "CLK to Q $table, reference" pin Q related_pin CLK \
    timing_type rising_edge table $table sigma_type early_and_late index_1 0.0531 index_2 0.0035 off_grid 0 \
    committed 0.0025 value $value n 50 low 0.002 high 0.003 pass $pass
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
  set figures [dicorel::montecarlo::ci_figure_list [dict replace $mc_ctx corner hot]]
  set delay [lindex $figures 4]
  set hold [lindex $figures 11]
  set out {}
  foreach figure [list $delay $hold] {
    set jobs [dicorel::montecarlo::settlement_jobs $mc_ctx $committed $figure]
    set last [lindex $jobs end]
    lappend out [llength $jobs] [dict get $last kind] [regexp {seed=(\d+)} [dict get $last deck] -> seed] $seed
    if {[dict get $last kind] eq "constraint"} {
      lappend out [dict keys [dict get $last points]]
    } else {
      lappend out [format %.4g [dict get $last index_1]] [format %.4g [dict get $last index_2]]
    }
  }
  set out
} -result [list 1000 delay 1 [expr {[dict get $dicorel::seed_bases settlement] + 1000}] 0.08067 0.005689 1000 constraint 1 [expr {[dict get $dicorel::seed_bases settlement] + 1000}] 102]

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
