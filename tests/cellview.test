source [file join [file dirname [info script]] common.tcl]

set case_verilog [file join $::cases cellview cells.v]
set case_lef [file join $::cases cellview cells.lef]

proc case_view {cell} {
  dicorel::cellview::read $cell $::case_verilog $::case_lef
}

# Error id and message of a failing script
proc failure {script} {
  if {[catch {uplevel 1 $script} msg opts]} {
    return [list [lindex [dict get $opts -errorcode] 1] $msg]
  }
  return ok
}

proc pin_summary {view} {
  set out {}
  foreach pin [dict get $view pins] {
    lappend out [dict get $pin name] [dict get $pin direction] [dict get $pin clock]
  }
  return $out
}

proc pg_summary {view} {
  set out {}
  foreach pg [dict get $view pg_pins] {
    lappend out [dict get $pg name] [dict get $pg pg_type] [dict get $pg voltage_name]
  }
  return $out
}

################################################################
# KIT CELL

test cellview-kit-area {dfxtp_1 area is the LEF size product} -body {
  dict get [dicorel::cellview::read sky130_fd_sc_hd__dfxtp_1] area
} -result 20.0192

test cellview-kit-pins {dfxtp_1 pins, clock marked from LEF USE CLOCK} -body {
  pin_summary [dicorel::cellview::read sky130_fd_sc_hd__dfxtp_1]
} -result {CLK input true D input false Q output false}

test cellview-kit-ff {dfxtp_1 flip-flop from the Verilog model} -body {
  dict get [dicorel::cellview::read sky130_fd_sc_hd__dfxtp_1] ff
} -result {state IQ state_n IQ_N clocked_on CLK next_state D}

test cellview-kit-function {Q of dfxtp_1 follows the state} -body {
  dict get [dicorel::cellview::read sky130_fd_sc_hd__dfxtp_1] functions
} -result {Q IQ}

test cellview-kit-pg-pins {rails fed to the primitives are primary, the others body ties} -body {
  pg_summary [dicorel::cellview::read sky130_fd_sc_hd__dfxtp_1]
} -result {VGND primary_ground VGND VNB pwell VNB VPB nwell VPB VPWR primary_power VPWR}

test cellview-kit-unknown {a cell missing from the kit names the LEF} -body {
  failure {dicorel::cellview::read sky130_fd_sc_hd__dicorel_unknown_1}
} -match glob -result {703 {*sky130_fd_sc_hd.lef has no MACRO sky130_fd_sc_hd__dicorel_unknown_1}}

test cellview-kit-unsupported {the reset flip-flop primitive is not read yet} -body {
  failure {dicorel::cellview::read sky130_fd_sc_hd__dfrtp_4}
} -match glob -result {709 {*sky130_fd_sc_hd.v line *: primitive sky130_fd_sc_hd__udp_dff$PR of cell sky130_fd_sc_hd__dfrtp_4 is not supported yet}}

test cellview-kit-cached {a second read comes from the cache} -body {
  dicorel::cellview::read sky130_fd_sc_hd__dfxtp_1
  set start [clock microseconds]
  dicorel::cellview::read sky130_fd_sc_hd__dfxtp_1
  expr {[clock microseconds] - $start < 50000}
} -result 1

################################################################
# CASE CELLS

test cellview-case-flop {flip-flop with both outputs, the specify variant passed over} -body {
  set view [case_view case_flop]
  list [dict get $view area] [pin_summary $view] [dict get $view ff] [dict get $view functions]
} -result {10.0096 {CLK input true D input false Q output false Q_N output false} {state IQ state_n IQ_N clocked_on CLK next_state D} {Q IQ Q_N !IQ}}

test cellview-case-latch {a latch fails naming the cell and the primitive} -body {
  failure {case_view case_latch}
} -match glob -result {709 {*cells.v line 86: primitive sky130_fd_sc_hd__udp_dlatch$P of cell case_latch is not supported yet}}

test cellview-case-twice {an output driven twice fails} -body {
  failure {case_view case_twice}
} -match glob -result {712 {*cells.v line 126: output Q of case_twice is driven twice}}

test cellview-case-unpowered {a model that feeds no rail to a primitive fails} -body {
  failure {case_view case_unpowered}
} -match glob -result {713 {*case_unpowered: the model at *cells.v line 168 feeds no power pin of *cells.lef to a primitive}}

test cellview-case-plain-only {a cell without a powered model fails} -body {
  failure {case_view case_plain_only}
} -match glob -result {707 {*cells.v: cell case_plain_only has no functional model with supply ports}}

test cellview-case-ports {Verilog ports that differ from the LEF pins fail} -body {
  failure {case_view case_ports}
} -match glob -result {710 {*case_ports: ports of the model at *cells.v line 206 (CLK DATA Q) differ from the signal pins in *cells.lef (CLK D Q)}}

test cellview-case-direction {an input that the LEF calls an output fails} -body {
  failure {case_view case_direction}
} -match glob -result {711 {*case_direction: pin D is input at *cells.v line 259 and output in *cells.lef line 531}}

test cellview-case-garbled {an instance without parentheses fails with its line} -body {
  failure {case_view case_garbled}
} -match glob -result {708 {*cells.v line 255: cannot read this statement of case_garbled: *}}

test cellview-case-no-verilog {a cell missing from the Verilog names the file} -body {
  failure {case_view case_no_verilog}
} -match glob -result {702 {*cells.v has no module case_no_verilog}}

test cellview-case-no-size {a macro without SIZE fails} -body {
  failure {case_view case_no_size}
} -match glob -result {705 {*cells.lef line 583: MACRO case_no_size has no SIZE}}

test cellview-case-no-use {a pin without USE fails with its line} -body {
  failure {case_view case_no_use}
} -match glob -result {706 {*cells.lef line 657: PIN D of case_no_use has no USE}}

test cellview-case-open {a macro that is not closed fails} -body {
  failure {case_view case_open}
} -match glob -result {704 {*cells.lef line 707: MACRO case_open has no END case_open}}

test cellview-case-missing-file {a missing Verilog file fails naming it} -body {
  failure {dicorel::cellview::read case_flop [file join $::cases cellview none.v] $::case_lef}
} -match glob -result {4 {*cannot read *cellview/none.v}}
