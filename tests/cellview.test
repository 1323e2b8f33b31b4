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

test cellview-kit-clear {dfrtp_4 clears while RESET_B is low} -body {
  set view [dicorel::cellview::read sky130_fd_sc_hd__dfrtp_4]
  list [dict get $view ff] [dict get $view functions]
} -result {{state IQ state_n IQ_N clocked_on CLK next_state D clear !RESET_B} {Q IQ}}

test cellview-kit-unsupported {the set and the set-reset flip-flop primitives are not read yet} -body {
  lmap cell {dfstp_1 dfbbp_1} {
    failure {dicorel::cellview::read sky130_fd_sc_hd__$cell}
  }
} -match glob -result {{709 {*sky130_fd_sc_hd.v line *: primitive sky130_fd_sc_hd__udp_dff$PS of cell sky130_fd_sc_hd__dfstp_1 is not supported yet}} {709 {*sky130_fd_sc_hd.v line *: primitive sky130_fd_sc_hd__udp_dff$NSR of cell sky130_fd_sc_hd__dfbbp_1 is not supported yet}}}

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

################################################################
# RESET CASES

set reset_verilog [file join $::cases cellview reset.v]
set reset_lef [file join $::cases cellview reset.lef]

proc reset_view {cell} {
  dicorel::cellview::read $cell $::reset_verilog $::reset_lef
}

test cellview-reset-input {a reset input is the clear itself} -body {
  set view [reset_view case_reset]
  list [pin_summary $view] [dict get $view ff] [dict get $view functions]
} -result {{CLK input true D input false RESET input false Q output false} {state IQ state_n IQ_N clocked_on CLK next_state D clear RESET} {Q IQ}}

test cellview-reset-gated {a reset from a gate on two inputs} -body {
  set view [reset_view case_reset_gated]
  list [dict get $view ff] [dict get $view functions]
} -result {{state IQ state_n IQ_N clocked_on CLK next_state D clear !(RESET_B&CLEAR_B)} {Q IQ Q_N !IQ}}

test cellview-reset-nets {a reset flip-flop one net short or one net long fails} -body {
  lmap cell {case_reset_short case_reset_long} {
    failure {reset_view $cell}
  }
} -match glob -result {{708 {*reset.v line 117: flip-flop of case_reset_short needs (Q, D, CLK, RESET), found (buf_Q, D, CLK)}} {708 {*reset.v line 163: flip-flop of case_reset_long needs (Q, D, CLK, RESET), found (buf_Q, D, CLK, RESET, RESET_B)}}}

test cellview-reset-open {a reset left unconnected fails} -body {
  failure {reset_view case_reset_open}
} -match glob -result {708 {*reset.v line 209: flip-flop of case_reset_open leaves RESET unconnected}}

test cellview-reset-undriven {a reset net that no gate drives fails} -body {
  failure {reset_view case_reset_undriven}
} -result {709 {dicorel-709: cell case_reset_undriven reads internal net RESET, which no gate drives}}

test cellview-reset-state {a reset taken from the state fails} -body {
  failure {reset_view case_reset_state}
} -match glob -result {709 {*reset.v line 297: reset of the flip-flop of case_reset_state follows its own state, which is not supported yet}}

test cellview-reset-twice {a reset net driven twice fails} -body {
  failure {reset_view case_reset_twice}
} -match glob -result {712 {*reset.v line 341: net RESET of case_reset_twice is driven twice}}

################################################################
# SCAN AND ENABLE FLIP-FLOPS

set mux_verilog [file join $::cases cellview mux.v]
set mux_lef [file join $::cases cellview mux.lef]

proc mux_view {cell} {
  dicorel::cellview::read $cell $::mux_verilog $::mux_lef
}

test cellview-kit-scan {sdfxtp_1 takes D with SCE low and SCD with SCE high} -body {
  dict get [dicorel::cellview::read sky130_fd_sc_hd__sdfxtp_1] ff
} -result {state IQ state_n IQ_N clocked_on CLK next_state ((D&!SCE)|(SCD&SCE))}

test cellview-kit-enable {edfxtp_1 keeps its state with DE low} -body {
  dict get [dicorel::cellview::read sky130_fd_sc_hd__edfxtp_1] ff
} -result {state IQ state_n IQ_N clocked_on CLK next_state ((IQ&!DE)|(D&DE))}

test cellview-mux-cases {a mux before the flip-flop is read, with the state fed back, and a mux one net short fails} -body {
  list [dict get [mux_view case_scan] ff next_state] [dict get [mux_view case_enable] ff next_state] \
    [failure {mux_view case_mux_short}]
} -match glob -result {((D&!SCE)|(SCD&SCE)) ((IQ&!DE)|(D&DE)) {708 {*mux.v line * udp_mux_2to1 of case_mux_short needs (X, A0, A1, S), found (mux_out, D, SCD)}}}
