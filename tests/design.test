source [file join [file dirname [info script]] common.tcl]

# Child sta runs write under build/test/design.
set design_saved_build [expr {[info exists ::env(DICOREL_BUILD)] ? $::env(DICOREL_BUILD) : ""}]
set design_dir [test_build_dir design]
set ::env(DICOREL_BUILD) $design_dir

set design_cases [file join $::cases c17]
set design_ours [file join $dicorel::root lib]
set design_spef [dicorel::design::make_spef [file join $design_dir c17_top.spef]]
set design_port_load 0.005   ;# set_load of c17_top.sdc, pF

proc design_failure {script} {
  if {[catch {uplevel 1 $script} msg opts]} {
    return [list [lindex [dict get $opts -errorcode] 1] $msg]
  }
  return ok
}

# Net of every instance pin and the cell of every instance, from one child
# sta with the kit's Liberty
proc design_pin_nets {} {
  if {[info exists ::design_pins]} {
    return $::design_pins
  }
  set script [dicorel::design::link_script hot -sdc ""]
  append script "dicorel::design::emit \[list \[dicorel::design::net_connections\] \[dicorel::design::linked_libraries\]\]\n"
  lassign [dicorel::design::sta_result netlist_pins $script] connections libraries
  set pins [dict create]
  dict for {net connection} $connections {
    foreach entry [linsert [dict get $connection loads] 0 [dict get $connection driver]] {
      dict set pins [lindex $entry 0] $net
    }
  }
  set ::design_pins [list $pins $libraries]
  return $::design_pins
}

################################################################
# NETLIST

test design-1.1 {the committed netlist is what map_c17.sh writes today} -body {
  set dir [file join $design_dir netlist]
  exec sh [file join $design_cases map_c17.sh] $dir
  set fresh [dicorel::read_file [file join $dir c17_top_mapped.v]]
  set committed [dicorel::read_file [file join $design_cases c17_top_mapped.v]]
  list [expr {$fresh eq $committed}] [lindex [split $committed \n] 0]
} -result {1 {// Made by tests/cases/c17/map_c17.sh (Yosys, map_c17.ys) from c17.v and c17_top.v.}}

test design-1.2 {exactly six nand2_1 carry c17, each on the benchmark's nets} -body {
  lassign [design_pin_nets] pins libraries
  set nands [lsort [dict keys [dict filter $libraries script {instance entry} {
    expr {[lindex $entry 0] eq "sky130_fd_sc_hd__nand2_1"}
  }]]]
  set gates {}
  foreach gate $nands {
    lappend gates [list $gate [lsort [list [dict get $pins $gate:A] [dict get $pins $gate:B]]] [dict get $pins $gate:Y]]
  }
  set gates
} -result {{g10 {N1 N3} N10} {g11 {N3 N6} N11} {g16 {N11 N2} N16} {g19 {N11 N7} N19} {g22 {N10 N16} N22} {g23 {N16 N19} N23}}

test design-1.3 {registers, clock gate and latches sit where the plan puts them} -body {
  lassign [design_pin_nets] pins libraries
  set expected {
    u_n1 dfxtp_1 {CLK clk D in1 Q N1}
    u_n2 dfrtp_4 {CLK clk D in2 RESET_B rst_n Q N2}
    u_n3 dfxtp_1 {CLK clk D in3 Q N3}
    u_n6 dfrtp_4 {CLK clk D in6 RESET_B rst_n Q N6}
    u_n7 dfxtp_1 {CLK clk D in7 Q N7}
    u_clock_inverter clkinv_1 {A clk Y clk_n}
    u_clock_gate dlclkp_2 {CLK clk GATE clock_enable GCLK gclk}
    u_latch dlxtp_1 {D N23 GATE clk_n Q latch_q}
    u_n22 sdfxtp_1 {CLK gclk D N22 SCD scan_in SCE scan_enable Q q22}
    u_latch_capture edfxtp_1 {CLK clk D latch_q DE data_enable Q q23}
    u_direct_launch dfxtp_1 {CLK clk D direct_in Q direct_launch_q}
    u_direct_latch dlxtp_1 {D direct_launch_q GATE clk_n Q direct_latch_q}
    u_direct_capture sdfxtp_1 {CLK gclk D direct_latch_q SCD scan_in SCE scan_enable Q direct_q}
  }
  set wrong {}
  foreach {instance cell connections} $expected {
    if {[lindex [dict get $libraries $instance] 0] ne "sky130_fd_sc_hd__$cell"} {
      lappend wrong "$instance is [lindex [dict get $libraries $instance] 0]"
    }
    foreach {pin net} $connections {
      if {![dict exists $pins $instance:$pin] || [dict get $pins $instance:$pin] ne $net} {
        lappend wrong "$instance:$pin"
      }
    }
  }
  list [dict size $libraries] $wrong
} -result {19 {}}

################################################################
# SPEF

test design-2.1 {the writer's SPEF reads with no warning, and every net's total at hot is the wire rule plus Liberty pins} -body {
  set kit [dicorel::design::check_capacitances hot $design_port_load -spef $design_spef]
  set ours [dicorel::design::check_capacitances hot $design_port_load -spef $design_spef -lib_dir $design_ours]
  list [dict size $kit] [dict size $ours] [expr {[dict get $kit in1] ne [dict get $ours in1]}]
} -result {31 31 1}

# N11 drives g16/B and g19/B: wire 1 + 2 x 0.5 = 2 fF, and nand2_1 B is
# 2.490 fF rising and 2.285 fF falling in the kit's tt_100C_1v80 file.
test design-2.2 {N11 at hot comes to 6.570 and 6.980 fF, as worked out from the kit's file} -body {
  set totals [dicorel::design::check_capacitances hot $design_port_load -spef $design_spef]
  set worked [list [expr {0.002 + 2*0.002285}] [expr {0.002 + 2*0.002490}]]
  list [lmap value [dict get $totals N11 sta] {format %.6f $value}] [lmap value $worked {format %.6f $value}]
} -result {{0.006570 0.006980} {0.006570 0.006980}}

test design-2.3 {the writer puts the wire capacitance on the driver and a resistor to every load} -body {
  set connections [dict create \
    a {driver {a I {}} loads {{u1:D I cell_a}}} \
    b {driver {u1:Q O cell_a} loads {{u2:A I cell_b} {u3:A I cell_b} {b O {}}}} \
    c {driver {u3:Y O cell_b} loads {}}]
  set text [dicorel::design::spef_text top $connections]
  string range $text [string first "*D_NET" $text] end
} -result {*D_NET a 0.001500
*CONN
*P a I
*I u1:D I *D cell_a
*CAP
1 a 0.001500
*RES
1 a u1:D 0.001
*END

*D_NET b 0.002500
*CONN
*I u1:Q O *D cell_a
*I u2:A I *D cell_b
*I u3:A I *D cell_b
*P b O
*CAP
1 u1:Q 0.002500
*RES
1 u1:Q u2:A 0.001
2 u1:Q u3:A 0.001
3 u1:Q b 0.001
*END

*D_NET c 0.001000
*CONN
*I u3:Y O *D cell_b
*CAP
1 u3:Y 0.001000
*END
}

test design-2.4 {a name that SPEF would need escaped fails} -body {
  list [error_code {dicorel::design::spef_name {bus[0]} test}] [error_code {dicorel::design::spef_name u/a test}] \
    [dicorel::design::spef_name u_a1 test]
} -result {1407 1407 u_a1}

test design-2.5 {a capacitance on a bare net name fails on OpenSTA's warning 1656} -body {
  design_failure {dicorel::design::check_capacitances hot $design_port_load -spef [file join $design_cases bare_net_cap.spef]}
} -match glob -result {1405 {*Warning 1656: *bare_net_cap.spef line 255, pin N11 not found.*}}

# OpenSTA drops the wire capacitance of a net with a load pin that no
# resistor reaches, and says nothing.
test design-2.6 {a load pin with no resistor is caught by the total comparison} -body {
  design_failure {dicorel::design::check_capacitances hot $design_port_load -spef [file join $design_cases unreached_pin.spef]}
} -match glob -result {1413 {*1 nets part*N11: STA 0.004570 to 0.004980, rule 0.006570 to 0.006980}}

test design-2.7 {totals 0.9 aF apart pass and 1.1 aF apart miss, whichever side is larger} -body {
  set sta {n1 {0.0030 0.0040} n2 {0.0050 0.0060}}
  set inside {n1 {0.0030009 0.0040} n2 {0.0050 0.0059991}}
  set past {n1 {0.0030011 0.0040} n2 {0.0050 0.0059989}}
  list [dicorel::design::capacitance_misses $sta $inside] [dicorel::design::capacitance_misses $inside $sta] \
    [lmap miss [dicorel::design::capacitance_misses $sta $past] {lindex $miss 0}] \
    [lmap miss [dicorel::design::capacitance_misses $past $sta] {lindex $miss 0}]
} -result {{} {} {n1 n2} {n1 n2}}

test design-2.8 {a net that only one side has is a miss} -body {
  list [dicorel::design::capacitance_misses {n1 {1 2} n2 {1 2}} {n1 {1 2}}] \
    [dicorel::design::capacitance_misses {n1 {1 2}} {n1 {1 2} n3 {1 2}}]
} -result {{{n2 {1 2} none}} {{n3 none {1 2}}}}

test design-2.9 {a pin or cell that the Liberty lacks fails} -body {
  set kit [dicorel::kit_liberty hot]
  list [error_code {dicorel::design::pin_capacitance $kit sky130_fd_sc_hd__nand2_1 C}] \
    [error_code {dicorel::design::rule_totals {n {driver {x I {}} loads {{u:A I nokit_cell}}}} hot "" 0}]
} -result {1411 1412}

test design-2.10 {each net takes the greater and the lesser edge of its pins, whichever edge that is} -body {
  set connections {
    n1 {driver {x I {}} loads {{u:A I nokit_pins}}}
    n2 {driver {x I {}} loads {{u:B I nokit_pins}}}
    n3 {driver {x I {}} loads {{u:C I nokit_pins}}}
    n4 {driver {x I {}} loads {{u:A I nokit_pins} {v:B I nokit_pins}}}
    n5 {driver {u:Y O nokit_pins} loads {{p O {}}}}
  }
  set totals [dicorel::design::rule_totals $connections hot [file join $design_cases pin_library] 0.005]
  dict map {net values} $totals {lmap value $values {format %.4f $value}}
} -result {n1 {0.0035 0.0045} n2 {0.0025 0.0065} n3 {0.0055 0.0055} n4 {0.0060 0.0090} n5 {0.0065 0.0065}}

test design-2.11 {a pin capacitance that is not a number fails with the file and line} -body {
  design_failure {dicorel::design::pin_capacitance [file join $design_cases pin_library dicorel_tt_100C_1v80.lib] nokit_pins D}
} -match glob -result {1411 {*pin_library/dicorel_tt_100C_1v80.lib line 18: pin D of nokit_pins has no number for its rise capacitance ('low')}}

test design-2.12 {a net with two drivers is refused by the SPEF writer} -body {
  design_failure {dicorel::design::make_spef [file join $design_dir two_drivers.spef] -netlist [file join $design_cases two_drivers.v]}
} -match glob -result {1403 {*dicorel-1410: net y has 2 drivers, not one*}}

################################################################
# CONSTRAINTS

test design-3.1 {no endpoint is unconstrained at either corner} -body {
  list [dicorel::design::check_constrained hot -spef $design_spef] \
    [dicorel::design::check_constrained cold -spef $design_spef -lib_dir $design_ours]
} -result {ok ok}

test design-3.2 {output ports with no output delay fail check_setup, and each endpoint's report_checks names them} -body {
  set sdc [file join $design_cases no_output_delay.sdc]
  set script [dicorel::design::link_script hot -sdc $sdc]
  append script "dicorel::design::emit \[dicorel::design::unconstrained_endpoints\]\n"
  list [design_failure {dicorel::design::check_constrained hot -sdc $sdc}] \
    [dicorel::design::sta_result unconstrained_outputs $script]
} -match glob -result {{1405 {*Warning: There are 3 unconstrained endpoints.*}} {direct_q q22 q23}}

# OpenSTA 3.1.0 leaves out the unconstrained group when a report also holds
# constrained endpoints, which is why each endpoint is asked alone.
test design-3.3 {report_checks -unconstrained over the whole design omits the unconstrained outputs} -body {
  set script [dicorel::design::link_script hot -sdc [file join $design_cases no_output_delay.sdc]]
  append script "dicorel::design::emit \[list \[dicorel::design::report_text {report_checks -unconstrained -path_delay min_max -group_path_count 100 -format end}\] \[dicorel::design::report_text {report_checks -unconstrained -to q22 -format end}\]\]\n"
  lassign [dicorel::design::sta_result unconstrained_whole $script] whole single
  list [string match "*unconstrained*" $whole] [string match "*q22*" $whole] [string match "*group unconstrained*q22 (output)*INF*" $single]
} -result {0 0 1}

test design-3.4 {the clock is propagated and its ramp comes from the port, never from set_clock_transition} -body {
  set sdc [dicorel::read_file [file join $design_cases c17_top.sdc]]
  set script [dicorel::design::link_script hot]
  append script "dicorel::design::emit \[get_property \[get_clocks clk\] is_propagated\]\n"
  list [regexp -line {^\s*set_clock_transition} $sdc] [regexp -line {^set_input_transition 0.1 \[get_ports clk\]$} $sdc] \
    [dicorel::design::sta_result clock_propagated $script]
} -result {0 1 1}

################################################################
# SDF

test design-4.1 {write_sdf and read_sdf run clean at both corners and annotate every arc} -body {
  lmap corner [dict keys $dicorel::corners] {
    file tail [dicorel::design::sdf_round_trip $corner [file join $design_dir c17_top_$corner.sdf] \
                 -spef $design_spef -lib_dir $design_ours]
  }
} -result {c17_top_hot.sdf c17_top_cold.sdf}

proc design_annotation {annotated missing} {
  set total [expr {$annotated + $missing}]
  format "%s\n%-30s %8d %11d %11d\n%s\n%37d %11d %11d\n" [string repeat - 64] "cell arcs" $total $annotated $missing \
    [string repeat - 64] $total $annotated $missing
}

test design-4.2 {a report with every arc annotated passes, one arc short or none at all fails} -body {
  list [dicorel::design::check_annotation [design_annotation 29 0] test] \
    [dicorel::design::annotation_counts [design_annotation 28 1] test] \
    [error_code {dicorel::design::check_annotation [design_annotation 28 1] test}] \
    [error_code {dicorel::design::check_annotation [design_annotation 0 0] test}]
} -result {29 {29 28 1} 1418 1418}

test design-4.3 {a report without its total row, or with two, fails} -body {
  list [error_code {dicorel::design::annotation_counts "cell arcs 29 29 0" test}] \
    [error_code {dicorel::design::annotation_counts "[design_annotation 29 0] 1 1 0\n" test}]
} -result {1418 1418}

################################################################
# YOSYS

test design-5.1 {Yosys maps the shift register onto our Liberty at both corners, clean, with dfxtp_1} -body {
  lmap corner [dict keys $dicorel::corners] {dicorel::design::yosys_map $corner $design_ours}
} -result {{sky130_fd_sc_hd__dfxtp_1 4} {sky130_fd_sc_hd__dfxtp_1 4}}

test design-5.2 {Yosys with no Liberty of ours in the folder fails} -body {
  design_failure {dicorel::design::yosys_map hot [file join $design_dir nokit]}
} -match glob -result {1401 {*cannot read our Liberty *nokit/dicorel_tt_100C_1v80.lib}}

################################################################
# LIBRARIES

proc design_library_rows {corner lib_dir} {
  set kit [dicorel::liberty::read_header [dicorel::kit_liberty $corner]]
  set rows {}
  dict for {instance entry} [dicorel::design::instance_libraries $corner $lib_dir] {
    lassign $entry cell library
    set source [expr {$library eq [dict get $kit library] ? "kit" : $library}]
    dict lappend rows $source $cell
  }
  dict map {source cells} $rows {lsort -unique $cells}
}

foreach corner [dict keys $dicorel::corners] {
  test design-6.1-$corner "every cell comes from the kit when the kit is read alone ($corner)" -body {
    dict keys [design_library_rows $corner ""]
  } -result kit

  test design-6.2-$corner "the cells written at $corner come from ours and every other cell from the kit when ours is read first" -body {
    set rows [design_library_rows $corner $design_ours]
    list [dict get $rows dicorel_[dicorel::corner $corner kit]] [llength [dict get $rows kit]] \
      [expr {"sky130_fd_sc_hd__dfxtp_1" in [dict get $rows kit]}] [expr {"sky130_fd_sc_hd__dfrtp_4" in [dict get $rows kit]}]
  } -result [dict get {
    hot {{sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__sdfxtp_1} 3 0 0}
    cold {{sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__sdfxtp_1} 4 0 1}
  } $corner]
}

# Reading ours first and then the whole kit links dfxtp_1 to ours, while the
# pin capacitance (and every table) that STA uses comes from the kit.
test design-6.3 {with the whole kit read after ours, STA times ours-linked dfxtp_1 with the kit's figures, and the library check fails} -body {
  set ours [dicorel::design::our_liberty hot $design_ours]
  set kit [dicorel::kit_liberty hot]
  set script "read_liberty [list $ours]\nread_liberty [list $kit]\n"
  append script "read_verilog [list [file join $design_cases c17_top_mapped.v]]\nlink_design c17_top\n"
  append script {set port [[get_pins u_n1/D] liberty_port]
set scene [sta::cmd_scene]
dicorel::design::emit [list [[[[get_cells u_n1] liberty_cell] liberty_library] name] \
  [sta::capacitance_sta_ui [$port capacitance $scene min]] [sta::capacitance_sta_ui [$port capacitance $scene max]]]
}
  lassign [dicorel::design::sta_result whole_kit_after_ours $script] library least greatest
  set kit_pin [dicorel::design::pin_capacitance $kit sky130_fd_sc_hd__dfxtp_1 D]
  set our_pin [dicorel::design::pin_capacitance $ours sky130_fd_sc_hd__dfxtp_1 D]
  set seen [list [format %.6f $least] [format %.6f $greatest]]
  list $library [expr {$seen eq [lmap value [lsort -real $kit_pin] {format %.6f $value}]}] \
    [expr {$seen eq [lmap value [lsort -real $our_pin] {format %.6f $value}]}] \
    [design_failure {dicorel::design::sta_run whole_kit_check "${script}dicorel::design::linked_libraries\n"}]
} -match glob -result {dicorel_tt_100C_1v80 1 0 {1403 {*: 2 libraries hold its cell (dicorel_tt_100C_1v80/sky130_fd_sc_hd__*, sky130_fd_sc_hd__tt_100C_1v80/sky130_fd_sc_hd__*)*}}}

test design-6.4 {the kit remainder lacks exactly the cells that ours holds} -body {
  set ours [dicorel::design::our_liberty hot $design_ours]
  set remainder [lindex [dicorel::design::libraries hot $design_ours] 1]
  set kit_cells [dicorel::design::liberty_cells [dicorel::read_file [dicorel::kit_liberty hot]]]
  set rest [dicorel::design::liberty_cells [dicorel::read_file $remainder]]
  set gone {}
  foreach cell $kit_cells {
    if {$cell ni $rest} {
      lappend gone $cell
    }
  }
  list $gone [expr {[llength $kit_cells] - [llength $rest]}] [dicorel::design::liberty_cells [dicorel::read_file $ours]]
} -result {{sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__sdfxtp_1} 5 {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1}}

test design-6.5 {a library of ours with no cell, and a cell group left open, fail} -body {
  list [design_failure {dicorel::design::kit_remainder hot [file join $design_cases no_cells.lib]}] \
    [error_code {dicorel::design::cell_span "library (x) \{\n  cell (\"nokit\") \{\n    area : 1;\n" nokit test}] \
    [dicorel::design::cell_span "library (x) \{\n  cell (\"nokit\") \{\n    area : 1;\n  \}\n\}\n" nokit test] \
    [dicorel::design::cell_span "library (x) \{\n\}\n" nokit test]
} -match glob -result {{1419 {*no_cells.lib holds no cell}} 1419 {14 49} {}}

################################################################
# BAD INPUT

test design-7.1 {a missing netlist, SPEF or Liberty of ours fails before sta starts} -body {
  list [design_failure {dicorel::design::link_script hot -netlist [file join $design_cases nokit.v]}] \
    [error_code {dicorel::design::link_script hot -spef [file join $design_cases nokit.spef]}] \
    [error_code {dicorel::design::instance_libraries hot [file join $design_dir nokit]}]
} -match glob -result {{1401 {*cannot read netlist *c17/nokit.v}} 1401 1401}

test design-7.2 {a garbled SDC line fails with the file and line} -body {
  design_failure {dicorel::design::check_constrained hot -sdc [file join $design_cases garbled.sdc]}
} -match glob -result {1403 {*exited with status 1*Error 562: garbled.sdc line 10, set_input_delay -clok is not a known keyword or flag.}}

test design-7.3 {an sta error and a run that gives no result fail} -body {
  list [design_failure {dicorel::design::sta_run link_nokit "read_verilog [list [file join $design_cases c17_top_mapped.v]]\nlink_design nokit_top\n"}] \
    [error_code {dicorel::design::sta_result silent "puts quiet\n"}] \
    [error_code {dicorel::design::emit outside}] \
    [error_code {dicorel::design::link_script hot -spef}] \
    [error_code {dicorel::design::link_script hot -corner hot}]
} -match glob -result {{1403 {*Error: 1398 nokit_top is not a verilog module.}} 1406 1406 1402 1402}

test design-7.4 {a warning alone fails the run} -body {
  error_code {dicorel::design::sta_run warning_only "puts {Warning: from the script}\n"}
} -result 1405

################################################################
# OPENSTA DEFECTS

# The summary format prints the endpoint's cell (or the design, for an
# output port) beside the startpoint, so cell names are taken from the
# netlist and never from this report.
test design-8.1 {report_checks -format summary names the wrong cell for a startpoint} -body {
  lassign [design_pin_nets] pins libraries
  set script [dicorel::design::link_script hot -spef $design_spef]
  append script "dicorel::design::emit \[dicorel::design::report_text {report_checks -format summary -group_path_count 100}\]\n"
  set wrong {}
  foreach {all pin cell} [regexp -all -inline -line {^(\S+/\S+) \((\S+)\)} [dicorel::design::sta_result summary_cells $script]] {
    set instance [lindex [split $pin /] 0]
    if {[lindex [dict get $libraries $instance] 0] ne $cell} {
      lappend wrong "$pin $cell"
    }
  }
  lsort -unique $wrong
} -result {{u_direct_capture/Q c17_top} {u_direct_latch/Q sky130_fd_sc_hd__sdfxtp_1} {u_direct_launch/Q sky130_fd_sc_hd__dlxtp_1} {u_latch/Q sky130_fd_sc_hd__edfxtp_1} {u_latch_capture/Q c17_top} {u_n22/Q c17_top} {u_n6/Q sky130_fd_sc_hd__dlxtp_1} {u_n6/Q sky130_fd_sc_hd__sdfxtp_1}}

# get_property is_register_clock is asked of instance pins only.
test design-8.2 {get_property is_clock on a top-level port pin crashes sta} -body {
  set script [dicorel::design::link_script hot]
  append script "report_checks -format end\nget_property \[lindex \[sta::endpoints\] 0\] is_clock\n"
  design_failure {dicorel::design::sta_run port_is_clock $script}
} -match glob -result {1403 {*sta run port_is_clock was killed by SIGSEGV*}}

unset -nocomplain ::design_pins
if {$design_saved_build eq ""} {
  unset ::env(DICOREL_BUILD)
} else {
  set ::env(DICOREL_BUILD) $design_saved_build
}
