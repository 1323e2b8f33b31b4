source [file join [file dirname [info script]] common.tcl]

set perpath_cases [file join $::cases perpath]

proc perpath_case {name} {
  return [dicorel::read_file [file join $::perpath_cases $name]]
}

################################################################
# PATH REPORT WITH REQUIRED TIME AND SLACK

test perpath-1.1 {a full report gives launch, capture, arrival, required time, slack and the capture term} -body {
  set out {}
  foreach path [dicorel::paths::parse_checks [perpath_case checks.txt] checks] {
    lappend out [list [dict get $path type] [dict get $path launch] [dict get $path capture] \
                   [dict get $path arrival] [dict get $path required] [dict get $path slack] \
                   [dict get $path adjustments] [llength [dict get $path capture_points]]]
  }
  set out
} -result [list \
  {max {clock clk edge rise time 0.0000} {clock clk edge rise time 5.0000} 0.4824 4.9744 4.4920 {{launch clock source latency} 0.0000 {capture clock source latency} 0.0000 {capture clock reconvergence pessimism} 0.0000 {capture library setup time} -0.1918} 4} \
  {max {clock clk edge rise time 0.0000} {clock clk' edge rise time 2.5000} 0.3315 2.5697 2.2382 {{launch clock source latency} 0.0000 {capture clock source latency} 0.0000 {capture clock reconvergence pessimism} 0.0000 {capture time borrowed from endpoint} 0.0000} 4} \
  {min {clock clk edge rise time 0.0000} {clock clk' edge fall time 0.0000} 0.3315 0.0692 0.2623 {{launch clock source latency} 0.0000 {capture clock source latency} 0.0000 {capture clock reconvergence pessimism} 0.0000 {capture library hold time} -0.0202} 4}]

test perpath-1.2 {the time borrowing block is read with its path} -body {
  dict get [lindex [dicorel::paths::parse_checks [perpath_case checks.txt] checks] 1] borrowing
} -result {{nominal pulse width} 2.5000 {clock latency difference} 0.0196 {library setup time} -0.0302 {max time borrow} 2.4895 {actual time borrow} 0.0000}

test perpath-1.3 {a misspelt tail line, a report cut before its slack and a path without its type fail} -body {
  list [error_code {dicorel::paths::parse_checks [perpath_case garbled_tail.txt] garbled}] \
    [error_code {dicorel::paths::parse_checks [perpath_case cut_tail.txt] cut}] \
    [error_code {dicorel::paths::parse_checks [perpath_case no_type.txt] no_type}]
} -result {1301 1302 1307}

################################################################
# SELECTION

# A path from the clock port with a launch edge, endpoint and slack
proc made_path {start end edge slack {through g1}} {
  dict create startpoint $start endpoint $end slack $slack type max \
    points [list [dict create pin clk cell in edge $edge slew 0.1 time 0] \
              [dict create pin $start/CLK cell cellx_dff edge $edge slew 0.1 time 0] \
              [dict create pin $start/Q cell cellx_dff edge rise slew 0.05 time 0.3] \
              [dict create pin $through/A cell cellx_nand edge rise slew 0.05 time 0.3] \
              [dict create pin $through/Y cell cellx_nand edge fall slew 0.05 time 0.4] \
              [dict create pin $end/D cell cellx_dff edge fall slew 0.05 time 0.4]]
}

proc names {paths} {
  lmap path $paths {list [dict get $path startpoint] [dict get $path endpoint] [dict get $path slack]}
}

test perpath-2.1 {the worst three of each launch edge, one an endpoint, whichever order the report gives} -body {
  set paths [list [made_path u_a u_p rise 1.5] [made_path u_b u_q rise 0.7] [made_path u_c u_p rise 0.9] \
               [made_path u_a u_r rise 2.0] [made_path u_a u_s rise 3.0] [made_path u_l u_t fall 1.1] \
               [made_path u_m u_t fall 0.4]]
  list [names [dicorel::perpath::worst $paths 3]] [names [dicorel::perpath::worst [lreverse $paths] 3]]
} -result {{{u_m u_t 0.4} {u_b u_q 0.7} {u_c u_p 0.9} {u_a u_r 2.0}} {{u_m u_t 0.4} {u_b u_q 0.7} {u_c u_p 0.9} {u_a u_r 2.0}}}

test perpath-2.2 {unequal slacks to one endpoint keep the least in both orders, and fewer paths than three are all kept} -body {
  set low [made_path u_a u_p rise 0.30 g1]
  set high [made_path u_a u_p rise 0.31 g2]
  list [names [dicorel::perpath::worst [list $low $high] 3]] [names [dicorel::perpath::worst [list $high $low] 3]]
} -result {{{u_a u_p 0.30}} {{u_a u_p 0.30}}}

test perpath-2.3 {with our Liberty a path is ours when every arrival cell is, the endpoint's own cell aside} -body {
  set libraries {u_a {cellx_dff dicorel_x} g1 {cellx_nand dicorel_x} g2 {cellx_nand kit_x} u_p {cellx_dff kit_x}}
  set ours [made_path u_a u_p rise 0.5 g1]
  set theirs [made_path u_a u_q rise 0.6 g2]
  set out [list [dicorel::perpath::foreign_cells $ours $libraries] [dicorel::perpath::foreign_cells $theirs $libraries]]
  foreach entry [dicorel::perpath::select [list $ours $theirs] $libraries ours {}] {
    lappend out [lindex $entry 1]
  }
  foreach entry [dicorel::perpath::select [list $ours $theirs] $libraries kit {}] {
    lappend out [lindex $entry 1]
  }
  lappend out [error_code {dicorel::perpath::foreign_cells [made_path u_z u_p rise 0.5] $libraries}]
} -result {{} cellx_nand {worst {our cells}} worst worst worst 2202}

test perpath-2.4 {a path that does not start at a clock port fails} -body {
  set path [made_path u_a u_p rise 0.5]
  dict set path points [lrange [dict get $path points] 1 end]
  error_code {dicorel::perpath::launch_edge $path}
} -result 2201

################################################################
# PATH GATE AND STAGE SUM

proc gate_row {error gated} {
  dict create gated $gated error_pct $error
}

test perpath-3.1 {the path gate passes 9.99% and fails 10.01% of either sign, and holds only gated rows} -body {
  set rows [list [gate_row 9.99 1] [gate_row -9.99 1] [gate_row 10.01 1] [gate_row -10.01 1] [gate_row 50.0 0]]
  list [lmap row [dicorel::perpath::gate_misses $rows] {dict get $row error_pct}] \
    [lmap row [dicorel::perpath::misses $rows] {dict get $row error_pct}]
} -result {{10.01 -10.01} {10.01 -10.01 50.0}}

test perpath-3.2 {an arrival 0.9 ps from its stage sum passes, and 1.1 ps fails in both directions} -body {
  list [format %.1f [dicorel::perpath::check_stage_sum inside 100.0 {60.0 39.1}]] \
    [error_code {dicorel::perpath::check_stage_sum past 100.0 {60.0 38.9}}] \
    [error_code {dicorel::perpath::check_stage_sum past 100.0 {60.0 41.1}}]
} -result {0.9 2230 2230}

# Hand sum of the stage delays in the ngspice log of the hot path deck
# from u_n3/CLK through g10 and g22 to u_n22/D: 345.883 ps (CLK to Q),
# 68.823 ps (g10 A to Y) and 68.829 ps (g22 A to Y) make 483.535 ps.
test perpath-3.3 {the path arrival of one deck is the hand sum of its stage delays} -body {
  set values [dicorel::measure::parse [file join $perpath_cases path_run.log] {delay_2 delay_3 delay_4 arrival}]
  set arrival [expr {[dict get $values arrival]*1e12}]
  list [expr {abs($arrival - 483.535) < 0.01}] \
    [format %.3f [dicorel::perpath::check_stage_sum path_run $arrival \
                    [lmap name {delay_2 delay_3 delay_4} {expr {[dict get $values $name]*1e12}}]]]
} -result {1 0.000}

################################################################
# REQUIRED TIME

# The capture check of a made-up flop of capture.lib, as capture_check
# gives it for the path's capture term.
proc capture_case {kind table} {
  set sign [expr {$kind eq "setup" ? -1 : 1}]
  dict create kind $kind sign $sign report_term 0 file [file join $::perpath_cases capture.lib] \
    cell capture_flop pin D related CLK timing_type ${kind}_rising table $table
}

proc setup_path {term data_slew clock_slew} {
  set path [made_path u_a u_b rise 1.0]
  dict set path launch [dict create clock clk edge rise time 0.0]
  dict set path capture [dict create clock clk edge rise time 5.0]
  dict set path arrival 0.4824
  dict set path required 4.9
  set points [dict get $path points]
  lset points end [dict merge [lindex $points end] [dict create slew $data_slew]]
  dict set path points $points
  dict set path capture_points [list [dict create pin clk cell in edge rise slew 0.1 time 5] \
                                  [dict create pin u_b/CLK cell cellx_dff edge rise slew $clock_slew time 5.1]]
  return $path
}

# Setup rise_constraint at clock slew 0.3 and data slew 0.3, the middle of
# the last interval on both axes: (0.17 + 0.26 + 0.21 + 0.33)/4 = 0.2425 ns.
# Required time = 5.0 + 0.1638 - 0.2425 = 4.9213 ns.
# Hold rise_constraint (variables listed the other way round) at clock slew
# 0.3 and data slew 0.05: -0.005 at data 0.01 and -0.015 at data 0.1, so
# -0.005 - 0.01*0.04/0.09 = -0.009444 ns. Required = 0.1638 - 0.009444.
test perpath-4.1 {the ngspice required time is the capture edge plus the clock deck arrival and the Liberty term} -body {
  set setup [dicorel::perpath::row [setup_path 0 0.3 0.3] worst hot kit {} [capture_case setup rise_constraint] \
               {483.5 0.3} {163.8 0.3}]
  set path [setup_path 0 0.05 0.3]
  dict set path type min
  dict set path capture time 0.0
  set hold [dicorel::perpath::row $path worst hot kit {} [capture_case hold rise_constraint] {483.5 0.05} {163.8 0.3}]
  list [format %.4f [dict get $setup ngspice_required_ns]] [format %.4f [dict get $setup ngspice_slack_ns]] \
    [format %.6f [dict get $hold ngspice_required_ns]] [format %.6f [dict get $hold ngspice_slack_ns]]
} -result {4.9213 4.4378 0.154356 0.329144}

test perpath-4.2 {the path error is STA less ngspice on the path delay, in % and ps} -body {
  set path [setup_path 0 0.3 0.3]
  dict set path launch time 2.5
  dict set path arrival 2.9
  set row [dicorel::perpath::row $path worst hot kit {} [capture_case setup rise_constraint] {380.0 0.3} {163.8 0.3}]
  list [format %.4f [dict get $row sta_delay_ns]] [format %.4f [dict get $row ngspice_arrival_ns]] \
    [format %.3f [dict get $row error_pct]] [format %.1f [dict get $row error_ps]]
} -result {0.4000 2.8800 5.263 20.0}

test perpath-4.3 {our lookup must give the term report_checks prints; the other edge's table and a term one digit off fail} -body {
  set path [setup_path 0 0.3 0.3]
  set check [capture_case setup rise_constraint]
  dict set check report_term -0.2425
  set out [error_code {dicorel::perpath::check_lookup $path $check}]
  dict set check report_term -0.2426
  lappend out [error_code {dicorel::perpath::check_lookup $path $check}]
  dict set check report_term -0.2425
  dict set check table fall_constraint
  lappend out [error_code {dicorel::perpath::check_lookup $path $check}]
} -result {ok 2224 2224}

test perpath-4.4 {a report term that is not handled, two capture terms and a clock that ends off the endpoint fail} -body {
  set path [setup_path 0 0.3 0.3]
  set libraries {u_b {capture_flop kit_x}}
  dict set path adjustments [dict create {capture library setup time} -0.2 {capture output external delay} -1.0]
  set out [error_code {dicorel::perpath::capture_check $path $libraries hot ""}]
  dict set path adjustments [dict create {capture library setup time} -0.2 {capture time borrowed from endpoint} 0.0]
  lappend out [error_code {dicorel::perpath::capture_check $path $libraries hot ""}]
  dict set path adjustments [dict create {capture library setup time} -0.2]
  set points [dict get $path capture_points]
  lset points end [dict merge [lindex $points end] [dict create pin u_c/CLK]]
  dict set path capture_points $points
  lappend out [error_code {dicorel::perpath::capture_check $path $libraries hot ""}]
} -result {2220 2222 2223}

################################################################
# DECKS OF THE HOT CORNER

set perpath_dir [test_build_dir perpath]
set perpath_spef [dicorel::design::make_spef [file join $perpath_dir c17_top.spef]]
set perpath_setup "package require dicorel\n[dicorel::design::link_script hot -spef $perpath_spef]"
dicorel::write_file [file join $perpath_dir enumerate.tcl] \
  [dicorel::perpath::enumerate_script $perpath_setup [file join $perpath_dir enumerate.dict]]
dicorel::paths::run_scripts [dict create enumerate [file join $perpath_dir enumerate.tcl]] 1
set perpath_listing [dicorel::read_file [file join $perpath_dir enumerate.dict]]
set perpath_facts [dict get $perpath_listing facts]
set perpath_setting [dicorel::paths::setting hot $perpath_facts \
                       [dicorel::paths::cells_file [dict get $perpath_facts instances] $perpath_dir]]
dict set perpath_setting nets [dict get $perpath_facts nets]
set perpath_paths [dicorel::paths::parse_checks [dict get $perpath_listing reports max] perpath]

# The direct path's first part with a falling Q, its shortest deck
proc direct_path {} {
  foreach path $::perpath_paths {
    if {[dict get $path startpoint] eq "u_direct_launch" && [dict get [lindex [dict get $path points] end] edge] eq "fall"} {
      dict set path args [dicorel::paths::explicit_args $path]
      return $path
    }
  }
  error "no path from u_direct_launch with a falling Q"
}

set perpath_deck [lindex [dicorel::paths::path_decks hot perpath_test [list [direct_path]] $perpath_setup \
                            $perpath_dir $perpath_setting [dicorel::run::jobs]] 0]

test perpath-5.1 {the deck's arrival is its stage sum, and a deck whose endpoint never switches fails its run} -body {
  set job [dict get $perpath_deck job]
  set values [dict get [dicorel::run::batch [list $job]] [dict get $job name]]
  set arrival [expr {[lindex [dict get $values arrival] end]*1e12}]
  set stages [lmap name [dict keys [dict get $perpath_deck processed stages]] {expr {[lindex [dict get $values $name] end]*1e12}}]
  set difference [dicorel::perpath::check_stage_sum direct $arrival $stages]

  # the arrival measure aimed at the latch's supply, which never crosses
  set still_deck [regsub {(meas tran arrival .* targ v\()u_direct_latch/D\)} [dict get $job deck] {\1u_direct_latch/VPWR)}]
  dict set job deck $still_deck
  dict set job name hot/perpath_test/endpoint_still
  list [expr {abs($difference) <= 1.0}] [expr {$still_deck ne [dict get $perpath_deck job deck]}] \
    [error_code {dicorel::run::batch [list $job]}]
} -result {1 1 505}

test perpath-5.2 {the capture clock deck of the direct latch loads the inverter's net once a receiver and with its wire} -body {
  set path ""
  foreach candidate $perpath_paths {
    if {[dict get $candidate endpoint] eq "u_direct_latch"} {
      set path $candidate
      break
    }
  }
  set deck [dicorel::perpath::clock_deck $path $perpath_setting 5.0]
  set text [dict get $deck text]
  set info [dict get $perpath_facts nets clk_n]
  set out {}
  foreach load [dict get $info loads] {
    lappend out [regexp -all -line "^x\\S+ .*\\m[string map {/ \\/} $load]\\M" $text]
  }
  regexp -line {^CWIRE_clk_n \S+ 0 (\S+)$} $text -> wire
  lappend out [expr {abs($wire*1e12 - [lindex [dict get $info wire_capacitance] 1]) < 1e-9}]
  set values [dict get [dicorel::run::batch [list [dict create name hot/perpath_test/clock deck $text \
                                                      section [dict get $perpath_setting section] expect [dict get $deck expect]]]] \
                hot/perpath_test/clock]
  # against the clock network delay that report_checks prints for the path
  set points [dict get $path capture_points]
  set sta_ps [expr {([dict get [lindex $points end] time] - [dict get [lindex $points 0] time])*1000.0}]
  lappend out [expr {abs([lindex [dict get $values arrival] end]*1e12 - $sta_ps) < 0.15*$sta_ps}] [expr {$sta_ps > 10}]
} -result {1 1 1 1 1}

################################################################
# REPORT

test perpath-6.1 {each corner's table heading names its kit corner's Liberty, kit before ours} -body {
  set rows {}
  foreach {corner which} {hot kit hot ours cold kit} {
    lappend rows [dicorel::perpath::row [setup_path 0 0.3 0.3] worst $corner $which {} \
                    [capture_case setup rise_constraint] {483.5 0.3} {163.8 0.3}]
  }
  regexp -all -inline -line {^## (?:hot|cold), .*$} [dicorel::perpath::report_text $rows {} "make case"]
} -result {{## hot, sky130_fd_sc_hd__tt_100C_1v80 (kit)} {## hot, dicorel_tt_100C_1v80 (ours, with the kit's for the rest)} {## cold, sky130_fd_sc_hd__ss_n40C_1v60 (kit)}}

test perpath-6.2 {the heading follows the kit corner of dicorel::corners} -setup {
  set saved $dicorel::corners
  dict set dicorel::corners hot kit ff_n40C_1v95
} -body {
  list [dicorel::perpath::heading hot kit] [dicorel::perpath::heading hot ours]
} -cleanup {
  set dicorel::corners $saved
} -result {{hot, sky130_fd_sc_hd__ff_n40C_1v95 (kit)} {hot, dicorel_ff_n40C_1v95 (ours, with the kit's for the rest)}}

test perpath-7.1 {the path gate alone keeps the paths of our Liberty through our cells only, in any order} -body {
  set a [list pathA [list worst "our cells"]]
  set b [list pathB [list worst direct]]
  set c [list pathC [list "our cells"]]
  list [dicorel::perpath::gated_entries [list $a $b $c] ours] [dicorel::perpath::gated_entries [list $c $b $a] ours] \
    [dicorel::perpath::gated_entries [list $a $b $c] kit]
} -result {{{pathA {worst {our cells}}} {pathC {{our cells}}}} {{pathC {{our cells}}} {pathA {worst {our cells}}}} {}}
