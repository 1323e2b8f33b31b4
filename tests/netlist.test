source [file join [file dirname [info script]] common.tcl]

namespace eval netlist_test {
  variable cell sky130_fd_sc_hd__dfxtp_1
  variable dir [file join $::cases netlist]
  variable build [test_build_dir netlist]
  variable design_loaded 0
}

proc netlist_test::case {name} {
  variable dir
  return [file join $dir $name]
}

# Small inputs that only a failing check reads are written per test.
proc netlist_test::write_case {name text} {
  variable build
  set path [file join $build cases $name]
  dicorel::write_file $path $text
  return $path
}

# Error id and whether the message names the file (and line, when given).
proc netlist_test::failure {script path {line ""}} {
  if {![catch {uplevel 1 $script} message options]} {
    return [list ok "no error"]
  }
  set where $path
  if {$line ne ""} {
    append where " line $line:"
  }
  return [list [lindex [dict get $options -errorcode] 1] \
            [expr {[string first $where $message] >= 0}]]
}

proc netlist_test::text {path} {
  return [dicorel::read_file $path]
}

################################################################
# SCANNABLE COPY

test netlist-1.1 {scannable copy of dfxtp_1 holds the extracted devices} -body {
  set source [dicorel::netlist::extracted $netlist_test::cell]
  set copy [dicorel::netlist::scannable_for $netlist_test::cell]
  set lines [regexp -all -line -inline {^[XC]\S*} [netlist_test::text $source]]
  list [expr {[dicorel::netlist::compare $source $copy] == [llength $lines]}] \
    [expr {[llength $lines] > 0}] [dicorel::netlist::compare $copy $source]
} -match glob -result {1 1 *}

test netlist-1.2 {scannable copy of dfxtp_1 only adds a comment after each X line} -body {
  set source [dicorel::netlist::extracted $netlist_test::cell]
  set copy [netlist_test::text [dicorel::netlist::scannable_for $netlist_test::cell]]
  set lines [split $copy "\n"]
  set kept {}
  set misplaced 0
  set previous ""
  foreach line $lines {
    if {$line eq "* $netlist_test::cell"} {
      if {![string match X* $previous]} {
        incr misplaced
      }
    } else {
      lappend kept $line
    }
    set previous $line
  }
  set x_lines [llength [regexp -all -line -inline {^X} $copy]]
  list [expr {[join $kept "\n"] eq [netlist_test::text $source]}] $misplaced \
    [expr {[llength $lines] - [llength $kept] == $x_lines}] \
    [regexp -line "^\\.ends $netlist_test::cell\$" $copy]
} -result {1 0 1 1}

test netlist-1.3 {continuation lines stay with their X statement and .ends gets the name} -body {
  set dest [file join $netlist_test::build pass_scannable.spice]
  dicorel::netlist::scannable [netlist_test::case pass.spice] $dest
  list [expr {[netlist_test::text $dest] eq [netlist_test::text [netlist_test::case pass_scannable.spice]]}] \
    [dicorel::netlist::compare [netlist_test::case pass.spice] $dest]
} -result {1 11}

test netlist-1.4 {scannable copy of a missing netlist fails} -body {
  set path [file join $netlist_test::build nokit_missing.spice]
  netlist_test::failure {dicorel::netlist::scannable $path [file join $netlist_test::build out.spice]} $path
} -result {320 1}

test netlist-1.5 {nested .subckt fails with its line} -body {
  set path [netlist_test::write_case nested.spice \
    "* nested\n.subckt outer A Y\n.subckt inner A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends inner\n.ends outer\n"]
  netlist_test::failure {dicorel::netlist::scannable $path [file join $netlist_test::build out.spice]} $path 3
} -result {321 1}

test netlist-1.6 {.ends naming another subckt fails with its line} -body {
  set path [netlist_test::write_case wrong_ends.spice \
    "* wrong name\n.subckt case_pass A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends case_other\n"]
  netlist_test::failure {dicorel::netlist::scannable $path [file join $netlist_test::build out.spice]} $path 4
} -result {322 1}

test netlist-1.7 {X line outside a subckt fails with its line} -body {
  set path [netlist_test::write_case outside.spice \
    "* stray device\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.subckt case_pass A Y\n.ends\n"]
  netlist_test::failure {dicorel::netlist::scannable $path [file join $netlist_test::build out.spice]} $path 2
} -result {323 1}

test netlist-1.8 {subckt without .ends fails} -body {
  set path [netlist_test::write_case no_ends.spice \
    "* cut short\n.subckt case_pass A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n+ w=0.42 l=0.15\n"]
  netlist_test::failure {dicorel::netlist::scannable $path [file join $netlist_test::build out.spice]} $path
} -result {324 1}

test netlist-1.9 {netlist without .subckt fails} -body {
  set path [netlist_test::write_case no_subckt.spice "* only a capacitor\nC0 A VGND 1e-15\n"]
  netlist_test::failure {dicorel::netlist::scannable $path [file join $netlist_test::build out.spice]} $path
} -result {325 1}

# scannable_for is pointed at a build folder of its own, holding a copy of
# the extracted netlist, so the file times can be set freely.
test netlist-1.10 {scannable_for rebuilds when the source is one second newer, not when older} -setup {
  set saved_build [array get ::env DICOREL_BUILD]
  set extracted [dicorel::netlist::extracted $netlist_test::cell]
  set ::env(DICOREL_BUILD) [file join $netlist_test::build own_build]
  set source [file join $::env(DICOREL_BUILD) extracted $netlist_test::cell.spice]
  dicorel::write_file $source [netlist_test::text $extracted]
} -body {
  set copy [dicorel::netlist::scannable_for $netlist_test::cell]
  set first [string match [file join $::env(DICOREL_BUILD) scannable]* $copy]
  set now [file mtime $copy]

  # source changed, copy one second newer: kept
  dicorel::write_file $source [string map {" w=0.65 l=0.15" " w=0.66 l=0.15"} [netlist_test::text $extracted]]
  file mtime $source [expr {$now - 1}]
  dicorel::netlist::scannable_for $netlist_test::cell
  set kept [error_code {dicorel::netlist::compare $extracted $copy}]

  # source one second newer than the copy: rebuilt
  file mtime $source [expr {$now + 1}]
  dicorel::netlist::scannable_for $netlist_test::cell
  set rebuilt [error_code {dicorel::netlist::compare $extracted $copy}]
  list $first $kept $rebuilt [error_code {dicorel::netlist::compare $source $copy}]
} -cleanup {
  unset ::env(DICOREL_BUILD)
  array set ::env $saved_build
} -result {1 ok 340 ok}

test netlist-1.11 {scannable_for fails when the extracted file holds another subckt} -setup {
  set saved_build [array get ::env DICOREL_BUILD]
  set ::env(DICOREL_BUILD) [file join $netlist_test::build own_build]
  dicorel::write_file [file join $::env(DICOREL_BUILD) extracted nokit_cell.spice] \
    [netlist_test::text [netlist_test::case pass.spice]]
} -body {
  error_code {dicorel::netlist::scannable_for nokit_cell}
} -cleanup {
  unset ::env(DICOREL_BUILD)
  array set ::env $saved_build
} -result 306

################################################################
# DEVICE COMPARISON

test netlist-2.1 {devices are sorted with sorted parameters and plain numbers} -body {
  set devices [dicorel::netlist::devices [netlist_test::case pass.spice]]
  list [llength $devices] [lindex $devices 0] [lindex $devices 8]
} -result {11 {Cw0 A VGND 2.1e-17} {X3 {mid en_b A VPB} sky130_fd_pr__pfet_01v8_hvt {ad=0.06 as=0.06 l=0.15 pd=0.7 ps=0.7 w=0.42}}}

test netlist-2.2 {scale suffixes, parameter order and line order do not matter} -body {
  list [dicorel::netlist::compare [netlist_test::case pass.spice] [netlist_test::case pass_suffixes.spice]] \
    [dicorel::netlist::compare [netlist_test::case pass_suffixes.spice] [netlist_test::case pass.spice]]
} -result {11 11}

test netlist-2.3 {a width one digit wider fails in both orders} -body {
  set a [netlist_test::case pass.spice]
  set b [netlist_test::case pass_width.spice]
  catch {dicorel::netlist::compare $a $b} forward
  catch {dicorel::netlist::compare $b $a} backward
  list [error_code {dicorel::netlist::compare $a $b}] [error_code {dicorel::netlist::compare $b $a}] \
    [string match "*$a (first)*$b (second)*X2 has w=0.36 in the first and w=0.361 in the second" $forward] \
    [string match "*X2 has w=0.361 in the first and w=0.36 in the second" $backward]
} -result {340 340 1 1}

test netlist-2.4 {a dropped capacitor fails in both orders} -body {
  set a [netlist_test::case pass.spice]
  set b [netlist_test::case pass_no_cap.spice]
  catch {dicorel::netlist::compare $a $b} forward
  catch {dicorel::netlist::compare $b $a} backward
  list [error_code {dicorel::netlist::compare $a $b}] [error_code {dicorel::netlist::compare $b $a}] \
    [string match "*$a (first)*$b (second)*Cw3 is only in the first" $forward] \
    [string match "*Cw3 is only in the second" $backward]
} -result {340 340 1 1}

test netlist-2.5 {a changed device model fails in both orders} -body {
  set a [netlist_test::case pass.spice]
  set b [netlist_test::case pass_model.spice]
  catch {dicorel::netlist::compare $a $b} forward
  catch {dicorel::netlist::compare $b $a} backward
  list [error_code {dicorel::netlist::compare $a $b}] [error_code {dicorel::netlist::compare $b $a}] \
    [string match "*X2 has model sky130_fd_pr__special_nfet_01v8 in the first and sky130_fd_pr__nfet_01v8 in the second" $forward] \
    [string match "*X2 has model sky130_fd_pr__nfet_01v8 in the first and sky130_fd_pr__special_nfet_01v8 in the second" $backward]
} -result {340 340 1 1}

test netlist-2.6 {a capacitor on other nodes fails} -body {
  set path [netlist_test::write_case moved_cap.spice \
    [string map {"Cw3 mid en_b" "Cw3 mid EN"} [netlist_test::text [netlist_test::case pass.spice]]]]
  catch {dicorel::netlist::compare [netlist_test::case pass.spice] $path} message
  list [error_code {dicorel::netlist::compare $path [netlist_test::case pass.spice]}] \
    [string match "*Cw3 connects mid en_b in the first and mid EN in the second" $message]
} -result {340 1}

test netlist-2.7 {a missing netlist fails in either place} -body {
  set path [file join $netlist_test::build nokit_missing.spice]
  list [netlist_test::failure {dicorel::netlist::compare $path [netlist_test::case pass.spice]} $path] \
    [netlist_test::failure {dicorel::netlist::compare [netlist_test::case pass.spice] $path} $path]
} -result {{330 1} {330 1}}

test netlist-2.8 {a continuation line with no statement fails} -body {
  set path [netlist_test::write_case leading_plus.spice "+ w=0.42 l=0.15\n.subckt case_pass A Y\n.ends\n"]
  netlist_test::failure {dicorel::netlist::devices $path} $path 1
} -result {331 1}

test netlist-2.9 {an X line without a model fails} -body {
  set path [netlist_test::write_case no_model.spice ".subckt case_pass A Y\nX0 Y w=0.42 l=0.15\n.ends\n"]
  netlist_test::failure {dicorel::netlist::devices $path} $path 2
} -result {332 1}

test netlist-2.10 {a node after the parameters fails} -body {
  set path [netlist_test::write_case late_node.spice \
    ".subckt case_pass A Y\nX0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.42 VNB l=0.15\n.ends\n"]
  netlist_test::failure {dicorel::netlist::devices $path} $path 2
} -result {332 1}

test netlist-2.11 {a garbled capacitor value fails} -body {
  set path [netlist_test::write_case bad_cap.spice ".subckt case_pass A Y\nCw0 A Y 3.4e-17x\n.ends\n"]
  netlist_test::failure {dicorel::netlist::devices $path} $path 2
} -result {333 1}

test netlist-2.12 {a capacitor with three fields fails} -body {
  set path [netlist_test::write_case short_cap.spice ".subckt case_pass A Y\n\nCw0 A 3.4e-17\n.ends\n"]
  netlist_test::failure {dicorel::netlist::devices $path} $path 3
} -result {333 1}

test netlist-2.13 {an element that is neither X nor C fails} -body {
  set path [netlist_test::write_case resistor.spice ".subckt case_pass A Y\nR0 A Y 10\n.ends\n"]
  netlist_test::failure {dicorel::netlist::devices $path} $path 2
} -result {334 1}

test netlist-2.14 {a device name given twice fails} -body {
  set path [netlist_test::write_case twice.spice ".subckt case_pass A Y\nCw0 A Y 1e-17\nCw0 A VGND 1e-17\n.ends\n"]
  netlist_test::failure {dicorel::netlist::devices $path} $path 3
} -result {335 1}

test netlist-2.15 {a netlist without devices fails} -body {
  set path [netlist_test::write_case empty.spice "* nothing\n.subckt case_pass A Y\n.ends\n"]
  netlist_test::failure {dicorel::netlist::devices $path} $path
} -result {336 1}

################################################################
# OPENSTA SCAN

# The kit Liberty is read once for all scan tests, and not again when an
# earlier test file has read it.
proc netlist_test::load_design {} {
  variable design_loaded
  if {$design_loaded} {
    return
  }
  set liberty [dicorel::kit_liberty hot]
  if {[llength [get_libs -quiet [file rootname [file tail $liberty]]]] == 0} {
    read_liberty $liberty
  }
  read_verilog [case dfxtp_scan.v]
  link_design dfxtp_scan
  create_clock -name clk -period 10 [get_ports clk]
  set_output_delay 0 -clock clk [get_ports q]
  set design_loaded 1
}

# write_gate_spice is the command we want here, but this sta build lacks
# write_gate_spice_cmd (netlist-3.3), so the scan is exercised through
# write_path_spice, which reads the subckt file with the same scanner.
proc netlist_test::write_path {name subckts} {
  variable build
  load_design
  write_path_spice -path_args {-to q} \
    -spice_file [file join $build $name] \
    -lib_subckt_file $subckts \
    -model_file [dicorel::netlist::models_file tt] \
    -power VPWR \
    -ground VGND \
    -simulator ngspice
  return [file join $build ${name}_1]
}

test netlist-3.1 {OpenSTA scans the scannable copy and writes its subckt into the path deck} -body {
  set copy [dicorel::netlist::scannable_for $netlist_test::cell]
  set written [netlist_test::write_path scannable $copy]
  set text [netlist_test::text $copy]
  set start [string first ".subckt $netlist_test::cell " $text]
  set end [string first ".ends $netlist_test::cell" $text]
  set block [string range $text $start [expr {$end + [string length ".ends $netlist_test::cell"] - 1}]]
  list [expr {$start >= 0 && $end > $start}] \
    [expr {[string first $block [netlist_test::text $written.subckt]] >= 0}] \
    [regexp -line -nocase "^x\\S+ .* $netlist_test::cell\$" [netlist_test::text $written.sp]]
} -result {1 1 1}

# This failure is why the scannable copy exists: the line after each X line
# of the extracted netlist ends in l=0.15 or a capacitor value, which the
# scanner looks up as a subckt.
test netlist-3.2 {OpenSTA cannot scan the extracted netlist itself} -body {
  set source [dicorel::netlist::extracted $netlist_test::cell]
  set status [catch {netlist_test::write_path extracted $source} message]
  list $status [string match "*1605*missing definitions*l=0.15*" $message]
} -result {1 1}

# When this fails, the sta build has gained write_gate_spice_cmd and the scan
# tests can move to write_gate_spice.
test netlist-3.3 {write_gate_spice is not usable in this sta build} -body {
  netlist_test::load_design
  set status [catch {
    write_gate_spice -gates {{flop CLK Q rise}} \
      -spice_filename [file join $netlist_test::build gate.sp] \
      -lib_subckt_file [dicorel::netlist::scannable_for $netlist_test::cell] \
      -model_file [dicorel::netlist::models_file tt] \
      -power VPWR \
      -ground VGND \
      -simulator ngspice
  } message]
  list $status $message
} -result {1 {invalid command name "write_gate_spice_cmd"}}

################################################################
# MODEL INCLUDE LIST

test netlist-4.1 {section tt lists the includes of .lib tt in order} -body {
  set library [dicorel::model_library]
  set dir [file dirname [file normalize $library]]
  set expected {}
  set params {}
  set inside 0
  foreach line [split [netlist_test::text $library] "\n"] {
    if {[regexp {^\.lib\s+tt\s*$} $line]} {
      set inside 1
    } elseif {$inside && [regexp {^\.endl} $line]} {
      break
    } elseif {$inside && [regexp {^\.include\s+(\S+)} $line -> path]} {
      lappend expected ".include [file join $dir $path]"
    } elseif {$inside && [regexp {^\.param} $line]} {
      lappend params [string trim $line]
    }
  }
  set lines [dicorel::netlist::section_lines tt]
  list [expr {[llength $expected] > 0}] \
    [expr {[lsearch -all -inline -glob $lines ".include *"] eq $expected}] \
    [expr {[lsearch -all -inline -glob $lines ".param *"] eq $params}]
} -result {1 1 1}

test netlist-4.2 {a section stops at its own .endl} -body {
  set path [netlist_test::case two_sections.lib.spice]
  set dir [file dirname [file normalize $path]]
  list [dicorel::netlist::section_lines tt $path] [dicorel::netlist::section_lines ss $path]
} -result [list \
  [list ".param mc_mm_switch=0" ".include [file join $::cases netlist continuous nokit_tt.spice]"] \
  [list ".param mc_mm_switch=0" ".include [file join $::cases netlist continuous nokit_ss.spice]"]]

test netlist-4.3 {an unknown section fails} -body {
  set library [dicorel::model_library]
  netlist_test::failure {dicorel::netlist::section_lines nokit_tt} $library
} -result {303 1}

test netlist-4.4 {a section without .endl fails} -body {
  set path [netlist_test::case no_endl.lib.spice]
  netlist_test::failure {dicorel::netlist::section_lines tt $path} $path
} -result {304 1}

test netlist-4.5 {an element line inside a section fails with its line} -body {
  set path [netlist_test::case stray_line.lib.spice]
  netlist_test::failure {dicorel::netlist::section_lines tt $path} $path 5
} -result {302 1}

test netlist-4.6 {a missing model library fails} -body {
  set path [file join $netlist_test::build nokit.lib.spice]
  netlist_test::failure {dicorel::netlist::section_lines tt $path} $path
} -result {301 1}

# One CLK to Q point of dfxtp_1 at the hot corner, once with the models
# loaded through .lib and once through the include list of section tt.
test netlist-4.7 {.lib and the include list give the same CLK to Q} -body {
  set header [dicorel::liberty::read_header [dicorel::kit_liberty hot]]
  set netlist [dicorel::netlist::extracted $netlist_test::cell]
  set pins {}
  foreach port [dicorel::netlist::subckt_ports $netlist $netlist_test::cell] {
    switch -- $port {
      VGND - VNB { lappend pins vgnd }
      VPWR - VPB { lappend pins vpwr }
      default { lappend pins [string tolower $port] }
    }
  }
  set share [expr {([dict get $header slew_upper_threshold_pct_rise]
                    - [dict get $header slew_lower_threshold_pct_rise])
                   / 100.0 / [dict get $header slew_derate_from_library]}]
  set params [dict create \
    cell $netlist_test::cell netlist $netlist pins [join $pins " "] \
    temp [dict get $header nom_temperature] vdd [dict get $header nom_voltage] \
    ramp [format %.6gn [expr {0.1/$share}]] load 5f period 2n tstep 10p \
    input_pct [dict get $header input_threshold_pct_rise] \
    output_rise_pct [dict get $header output_threshold_pct_rise] \
    output_fall_pct [dict get $header output_threshold_pct_fall]]
  set jobs {}
  foreach {name models} [list \
      lib ".lib [dicorel::model_library] tt" \
      include ".include [dicorel::netlist::models_file tt]"] {
    lappend jobs [dict create name test/netlist/$name section tt expect {cell_rise cell_fall} \
                    deck [dicorel::deck::expand model_load_check [dict replace $params models $models]]]
  }
  set results [dicorel::run::batch $jobs]
  set out {}
  foreach measure {cell_rise cell_fall} {
    set by_lib [dict get $results test/netlist/lib $measure]
    set by_include [dict get $results test/netlist/include $measure]
    lappend out [llength $by_lib] [llength $by_include] \
      [expr {$by_lib > 0 && $by_lib < 5e-9}] \
      [expr {abs($by_lib - $by_include) <= 0.01e-12}]
  }
  set out
} -result {1 1 1 1 1 1 1 1}

# Two processes extract one cell into one empty build folder at once, as
# test files of the pool can
test netlist-5.1 {two extractions of one cell side by side both give the netlist} -body {
  set build [file join [dicorel::build_dir] test netlist_side_by_side]
  file delete -force $build
  file mkdir $build
  set script [file join $build extract.tcl]
  dicorel::write_file $script "package require dicorel\nputs \[dicorel::netlist::extracted sky130_fd_sc_hd__dfxtp_1\]\n"
  set dicorel [file join $dicorel::root bin dicorel]
  set pipes {}
  foreach side {a b} {
    lappend pipes [open "|env DICOREL_BUILD=$build $dicorel $script 2>@1" r]
  }
  set out {}
  foreach pipe $pipes {
    set text [string trim [read $pipe]]
    lappend out [expr {[catch {close $pipe}] ? "failed: $text" : [file tail $text]}]
  }
  lappend out [lsort [glob -nocomplain -tails -directory [file join $build extracted] *]]
} -result {sky130_fd_sc_hd__dfxtp_1.spice sky130_fd_sc_hd__dfxtp_1.spice sky130_fd_sc_hd__dfxtp_1.spice}
