source [file join [file dirname [info script]] common.tcl]

set capacitance_cases [file join $::cases capacitance]
set leakage_cases [file join $::cases leakage]

proc fixture_context {cell file} {
  dict create cell $cell corner test section none temp 27 vdd 1.8 \
    models [file join $::capacitance_cases no_models.spice] \
    netlist [file join $::capacitance_cases $file] \
    ports {A VGND VPWR} pins "a vgnd vpwr" view {pins {{name A direction input}}}
}

proc within {value expected share} {
  expr {abs($value - $expected) <= $share*abs($expected)}
}

################################################################
# PIN CAPACITANCE

set figure_linear [fixture_context linear_cap linear.spice]
set figure_rectified [fixture_context rectified_cap rectified.spice]
set figure_cap_jobs [list [dicorel::char::capacitance_job $figure_linear A] \
                          [dicorel::char::capacitance_job $figure_rectified A]]

proc fixture_capacitance {context} {
  set results [dicorel::run::batch $::figure_cap_jobs]
  foreach job $::figure_cap_jobs {
    if {[dict get $job name] eq "test/[dict get $context cell]/capacitance.A"} {
      return [dicorel::char::capacitance $context $job [dict get $results [dict get $job name]]]
    }
  }
  error "no capacitance job for [dict get $context cell]"
}

test figure-1.1 {two plain capacitors give Q/V = 2 fF on both edges} -body {
  set c [fixture_capacitance $figure_linear]
  set charge [expr {(1.5e-15 + 0.5e-15)*1.8}]
  set expected [expr {$charge/1.8*1e12}]
  list [within [dict get $c rise_capacitance] $expected 1e-3] \
    [within [dict get $c fall_capacitance] $expected 1e-3] \
    [within [dict get $c capacitance] $expected 1e-3]
} -result {1 1 1}

# The 2 fF behind the diode charges during the rise and stays charged, so
# the fall returns the 1 fF alone. Over the rise the diode carries
# 2 fF x 18 V/ns = 36 uA, which sets its drop.
test figure-1.2 {a capacitor that charges through a diode keeps rise and fall apart} -body {
  set c [fixture_capacitance $figure_rectified]
  set vt [expr {1.380649e-23*(27 + 273.15)/1.602176634e-19}]
  set drop [expr {$vt*log(1 + 2e-15*1.8/100e-12/1e-12)}]
  set rise [expr {(1e-15 + 2e-15*(1.8 - $drop)/1.8)*1e12}]
  set fall 1e-3
  list [within [dict get $c rise_capacitance] $rise 1e-3] \
    [within [dict get $c fall_capacitance] $fall 1e-3] \
    [within [dict get $c capacitance] [expr {($rise + $fall)/2}] 1e-3]
} -result {1 1 1}

test figure-1.3 {a missing or garbled charge fails in the conversion and in the parser} -body {
  set context [dict create vdd 1.8]
  list [error_code {dicorel::char::capacitance $context {name cap} {rise_charge -3.6e-15}}] \
    [error_code {dicorel::char::capacitance $context {name cap} {fall_charge 3.6e-15}}] \
    [error_code {dicorel::char::capacitance $context {name cap} {rise_charge -3.6e-15 fall_charge 3.6e-15x}}] \
    [error_code {dicorel::char::capacitance $context {name cap} {rise_charge -3.6e-15 fall_charge NaN}}] \
    [error_code {dicorel::measure::parse [file join $capacitance_cases no_fall_charge.log] {rise_charge fall_charge}}]
} -result {642 642 642 642 406}

test figure-1.4 {a charge of zero fails and the least positive one passes, on either edge} -body {
  set context [dict create vdd 1.8]
  list [error_code {dicorel::char::capacitance $context {name cap} {rise_charge 0 fall_charge 3.6e-15}}] \
    [error_code {dicorel::char::capacitance $context {name cap} {rise_charge -3.6e-15 fall_charge 0}}] \
    [error_code {dicorel::char::capacitance $context {name cap} {rise_charge -1e-300 fall_charge 1e-300}}]
} -result {641 641 ok}

################################################################
# LEAKAGE

test figure-2.1 {inner nodes are every node that is not a port, once, in lower case} -body {
  dicorel::char::inner_nodes [file join $leakage_cases two_inverters.spice] {A VGND VNB VPB VPWR Y}
} -result {mid out_wire}

test figure-2.2 {a netlist with no inner node, an odd node name or no devices fails} -body {
  list [error_code {dicorel::char::inner_nodes [file join $leakage_cases no_inner.spice] {A VGND VNB VPB VPWR Y}}] \
    [error_code {dicorel::char::inner_nodes [file join $leakage_cases odd_name.spice] {A VGND VNB VPB VPWR Y}}] \
    [error_code {dicorel::char::inner_nodes [file join $capacitance_cases no_models.spice] {A}}]
} -result {656 657 336}

test figure-2.3 {Q 1 mV inside 10% of VDD from its level passes, 1 mV outside fails} -body {
  set context [dict create vdd 1.8 header [dict create leakage_power_unit 1nW] kit_file nokit.lib]
  set job [dict create name leak states {!CLK&!D&Q !CLK&!D&!Q} q_levels {1 0}]
  set results {}
  foreach {one two} {1.621 0.179 1.619 0 1.8 0.181} {
    lappend results [dict merge [leakage_readings 1 {1e-10 1e-10} [list q $one]] [leakage_readings 2 {1e-10 1e-10} [list q $two]]]
  }
  # Q off its level at the second gmin only
  lappend results [dict merge [leakage_readings 1 {1e-10 1e-10} {q 1.8}] [leakage_readings 2 {1e-10 1e-10} {q 0}] {q_202 0.181}]
  lmap result $results {error_code {dicorel::char::leakage $context $job $result}}
} -result {ok 654 654 654}

# The tests below run ngspice at the hot corner, and their runs are cached with the build's.
set figure_context [dicorel::char::cell_context [dicorel::char::context hot] sky130_fd_sc_hd__dfxtp_1]

proc case_deck {path params} {
  set text [dicorel::read_file $path]
  set map {}
  dict for {name value} $params {
    lappend map "%\{$name\}" $value
  }
  set text [string map $map $text]
  if {[regexp {%\{[^\}]*\}} $text leftover]} {
    error "$path: '$leftover' is left after expansion"
  }
  return $text
}

test figure-2.4 {the leakage deck seeds every inner node of dfxtp_1 and keeps the kit's states in order} -body {
  set job [dicorel::char::leakage_job $figure_context CLK D Q]
  set nodes [dicorel::char::inner_nodes [dict get $figure_context netlist] [dict get $figure_context ports]]
  list [llength $nodes] [regexp -all {v\(x1\.[a-z0-9_]+\)=\{seed_[0-9]+\}} [dict get $job deck]] \
    [dict get $job states]
} -result {11 11 {!CLK&!D&Q CLK&D&!Q !CLK&!D&!Q CLK&!D&Q !CLK&D&Q !CLK&D&!Q CLK&!D&!Q CLK&D&Q}}

test figure-2.5 {in state !CLK&!D&Q the operating point and a 10 ms gear transient agree within 1%} -body {
  set context $figure_context
  set job [dicorel::char::leakage_job $context CLK D Q]
  set state [lsearch -exact [dict get $job states] {!CLK&!D&Q}]
  set params [dict create cell [dict get $context cell] corner hot \
    models [dict get $context models] netlist [dict get $context netlist] \
    temp [dict get $context temp] vdd [dict get $context vdd] pins [dict get $context pins] \
    clock_node clk data_node d out_node q clk_level 0 d_level 0 q_level 1 \
    tstop 10m max_step 100u window_start 9m]
  set gear [dict create name test/cell_figures/gear_transient section tt expect {supply_current q} \
              deck [case_deck [file join $leakage_cases gear_transient.sp] $params]]
  set results [dicorel::run::batch [list $job $gear]]
  set by_point [dicorel::char::leakage $context $job [dict get $results [dict get $job name]]]
  set point [dict get [lindex $by_point $state] value]
  set gear_results [dict get $results test/cell_figures/gear_transient]
  set transient [expr {-[lindex [dict get $gear_results supply_current] end]*[dict get $context vdd]*1e9}]
  list $state [expr {[lindex [dict get $gear_results q] end] > 1.7}] [within $point $transient 0.01]
} -result {0 1 1}
