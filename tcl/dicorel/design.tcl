namespace eval dicorel::design {
  variable top c17_top
  variable wire_base 0.001         ;# pF on every net
  variable wire_per_load 0.0005    ;# pF for each load pin
  variable wire_resistance 0.001   ;# ohm from the driver to each load pin
  variable capacitance_tolerance 1e-6  ;# pF, STA total against the rule's
}

################################################################
# DESIGN FILES

# Verilog and SDC of the test design under a project root, as options of
# link_script
proc dicorel::design::default_files {{root ""}} {
  if {$root eq ""} {
    set root $dicorel::root
  }
  set dir [file join $root tests cases c17]
  return [dict create -netlist [file join $dir c17_top_mapped.v] -sdc [file join $dir c17_top.sdc]]
}

proc dicorel::design::readable {path what} {
  if {![file readable $path] || [file isdirectory $path]} {
    dicorel::fail 1401 "cannot read $what $path"
  }
  return $path
}

proc dicorel::design::our_liberty {corner lib_dir} {
  return [file join $lib_dir dicorel_[dicorel::corner $corner kit].lib]
}

proc dicorel::design::libraries {corner {lib_dir ""}} {
  if {$lib_dir eq ""} {
    return [list [readable [dicorel::kit_liberty $corner] "kit Liberty"]]
  }
  set ours [readable [our_liberty $corner $lib_dir] "our Liberty"]
  return [list $ours [kit_remainder $corner $ours]]
}

proc dicorel::design::liberty_cells {text} {
  set names {}
  foreach {all name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)} $text] {
    lappend names $name
  }
  return $names
}

# First and last offset of a cell group, from the start of its line to its
# closing brace; empty when the text lacks the cell.
proc dicorel::design::cell_span {text cell where} {
  set start [string first "cell (\"$cell\")" $text]
  if {$start < 0} {
    return {}
  }
  set depth 0
  set length [string length $text]
  for {set end [string first "\{" $text $start]} {$end >= 0 && $end < $length} {incr end} {
    switch -- [string index $text $end] {
      "\{" { incr depth }
      "\}" {
        incr depth -1
        if {$depth == 0} {
          return [list [expr {[string last "\n" $text $start] + 1}] $end]
        }
      }
    }
  }
  dicorel::fail 1419 "$where: cell $cell is not closed"
}

# The kit's file less every cell that ours holds. OpenSTA 3.1.0 links a cell
# to the first library read that holds it but times it with the last, so
# with both files whole a cell linked to ours gets the kit's tables.
proc dicorel::design::kit_remainder {corner ours} {
  set kit [readable [dicorel::kit_liberty $corner] "kit Liberty"]
  set text [dicorel::read_file $kit]
  set held [liberty_cells [dicorel::read_file $ours]]
  if {$held eq ""} {
    dicorel::fail 1419 "$ours holds no cell"
  }
  foreach cell $held {
    set span [cell_span $text $cell $kit]
    if {$span ne ""} {
      set text [string replace $text [lindex $span 0] [expr {[lindex $span 1] + 1}]]
    }
  }
  set path [file join [run_dir] liberty [file rootname [file tail $kit]]_less_[file rootname [file tail $ours]].lib]
  dicorel::write_file $path $text
  return $path
}

# Options: -lib_dir (our Liberty, read first), -netlist, -sdc and -spef;
# an empty -sdc or -spef is not read.
proc dicorel::design::link_script {corner args} {
  variable top
  set options [dict merge [dict create -lib_dir ""] [default_files] [dict create -spef ""]]
  if {[llength $args] % 2} {
    dicorel::fail 1402 "link_script: options come in pairs ($args)"
  }
  foreach {key value} $args {
    if {![dict exists $options $key]} {
      dicorel::fail 1402 "link_script: unknown option $key (known: [dict keys $options])"
    }
    dict set options $key $value
  }

  set lines {}
  foreach file [libraries $corner [dict get $options -lib_dir]] {
    lappend lines [list read_liberty $file]
  }
  lappend lines [list read_verilog [readable [dict get $options -netlist] netlist]]
  lappend lines [list link_design $top]
  if {[dict get $options -sdc] ne ""} {
    lappend lines [list read_sdc [readable [dict get $options -sdc] SDC]]
  }
  if {[dict get $options -spef] ne ""} {
    lappend lines [list read_spef [readable [dict get $options -spef] SPEF]]
  }
  return "[join $lines \n]\n"
}

################################################################
# CHILD STA

# Every test runs in one sta, so a design is linked in a child sta of its own
# and never in the calling one.
proc dicorel::design::run_dir {} {
  return [file join [dicorel::build_dir] design]
}

proc dicorel::design::sta_run {name script} {
  set path [file join [run_dir] $name.tcl]
  set log [file join [run_dir] $name.log]
  set result [file join [run_dir] $name.result]
  file delete $log $result
  set prelude [list "lappend auto_path [list [file join $dicorel::root tcl]]" "package require dicorel" \
                 "set dicorel::design::result_file [list $result]"]
  dicorel::write_file $path "[join $prelude \n]\n$script"
  set status [catch {exec sta -no_init -no_splash -exit $path >& $log} message options]
  set output [expr {[file exists $log] ? [dicorel::read_file $log] : ""}]
  set where "script $path, log $log:\n[string trimright $output]"
  if {$status} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
      CHILDSTATUS {
        dicorel::fail 1403 "sta run $name exited with status [lindex $code 2], $where"
      }
      CHILDKILLED {
        dicorel::fail 1403 "sta run $name was killed by [lindex $code 2], $where"
      }
      default {
        dicorel::fail 1404 "sta run $name did not start: $message"
      }
    }
  }
  set flagged [regexp -all -inline -line {^(?:Warning|Error).*$} $output]
  if {$flagged ne ""} {
    dicorel::fail 1405 "sta run $name printed [llength $flagged] warning or error lines, $where"
  }
  return $output
}

# A child hands back one value through a file of its own.
proc dicorel::design::emit {value} {
  variable result_file
  if {![info exists result_file]} {
    dicorel::fail 1406 "emit runs only in a child sta started by sta_run"
  }
  dicorel::write_file $result_file $value
}

proc dicorel::design::sta_result {name script} {
  sta_run $name $script
  set path [file join [run_dir] $name.result]
  if {![file exists $path]} {
    dicorel::fail 1406 "sta run $name gave no result ([file join [run_dir] $name.tcl])"
  }
  return [dicorel::read_file $path]
}

################################################################
# SPEF

proc dicorel::design::wire_capacitance {loads} {
  variable wire_base
  variable wire_per_load
  return [expr {$wire_base + $wire_per_load*$loads}]
}

proc dicorel::design::spef_name {name where} {
  if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
    dicorel::fail 1407 "$where: name '$name' needs escaping in SPEF, which the writer does not do"
  }
  return $name
}

# Runs in a child sta with the design linked. Each net gives its driver and
# its loads as {node direction cell}, with an empty cell for a port.
proc dicorel::design::net_connections {} {
  foreach instance [get_cells *] {
    if {![$instance is_leaf]} {
      dicorel::fail 1408 "instance [get_full_name $instance] is hierarchical; the SPEF writer takes a flat netlist"
    }
  }
  set out [dict create]
  foreach net [lsort -dictionary [lmap net [get_nets *] {get_full_name $net}]] {
    set where "net $net"
    spef_name $net $where
    set drivers {}
    set loads {}
    foreach port [get_ports -quiet -of_objects [get_nets $net]] {
      set node [spef_name [get_full_name $port] $where]
      switch -- [get_property $port direction] {
        input { lappend drivers [list $node I ""] }
        output { lappend loads [list $node O ""] }
        default {
          dicorel::fail 1409 "$where: port $node is [get_property $port direction]"
        }
      }
    }
    foreach pin [get_pins -quiet -of_objects [get_nets $net]] {
      set instance [get_cells -of_objects $pin]
      set node "[spef_name [get_full_name $instance] $where]:[spef_name [get_property $pin lib_pin_name] $where]"
      set cell [get_property $instance ref_name]
      switch -- [get_property $pin direction] {
        output { lappend drivers [list $node O $cell] }
        input { lappend loads [list $node I $cell] }
        default {
          dicorel::fail 1409 "$where: pin $node is [get_property $pin direction]"
        }
      }
    }
    if {[llength $drivers] != 1} {
      dicorel::fail 1410 "$where has [llength $drivers] drivers, not one"
    }
    dict set out $net [dict create driver [lindex $drivers 0] loads [lsort -index 0 $loads]]
  }
  return $out
}

# Each net's wire capacitance sits on its driver, with a resistor to every
# load. STA drops a capacitance written on a bare net name (warning 1656),
# and drops the wire capacitance of a net with a load pin that no resistor
# reaches without any warning.
proc dicorel::design::spef_text {design connections} {
  variable wire_resistance
  set text "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"$design\"\n*DATE \"\"\n*VENDOR \"dicorel\"\n"
  append text "*PROGRAM \"dicorel::design::spef_text\"\n*VERSION \"[package provide dicorel]\"\n"
  append text "*DESIGN_FLOW \"NAME_SCOPE LOCAL\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[ \]\n"
  append text "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n"
  dict for {net connection} $connections {
    set driver [dict get $connection driver]
    set loads [dict get $connection loads]
    set capacitance [format %.6f [wire_capacitance [llength $loads]]]
    append text "\n*D_NET $net $capacitance\n*CONN\n"
    foreach entry [linsert $loads 0 $driver] {
      lassign $entry node direction cell
      if {$cell eq ""} {
        append text "*P $node $direction\n"
      } else {
        append text "*I $node $direction *D $cell\n"
      }
    }
    append text "*CAP\n1 [lindex $driver 0] $capacitance\n"
    if {$loads ne ""} {
      append text "*RES\n"
      set count 0
      foreach load $loads {
        append text "[incr count] [lindex $driver 0] [lindex $load 0] $wire_resistance\n"
      }
    }
    append text "*END\n"
  }
  return $text
}

# Runs in a child sta with the design linked.
proc dicorel::design::write_spef {path} {
  variable top
  dicorel::write_file $path [spef_text $top [net_connections]]
}

# Connectivity does not depend on the corner or library, so the kit's hot
# file serves. Options as for link_script.
proc dicorel::design::make_spef {path args} {
  sta_run spef_write "[link_script hot -sdc {} {*}$args]dicorel::design::write_spef [list $path]\n"
  return $path
}

################################################################
# NET CAPACITANCE

# Runs in a child sta: each net's total capacitance in pF, least and
# greatest over the two edges, as STA sees it.
proc dicorel::design::sta_totals {} {
  set scene [sta::cmd_scene]
  set out [dict create]
  foreach net [get_nets *] {
    set least [sta::capacitance_sta_ui [$net capacitance $scene min]]
    set greatest [sta::capacitance_sta_ui [$net capacitance $scene max]]
    dict set out [get_full_name $net] [list $least $greatest]
  }
  return $out
}

# Parsed cell groups, kept because every load pin asks again
proc dicorel::design::liberty_cell {file cell} {
  variable cells
  if {![info exists cells($file,$cell)]} {
    set cells($file,$cell) [dicorel::liberty::read_cell $file $cell]
  }
  return $cells($file,$cell)
}

proc dicorel::design::holds_cell {file cell} {
  if {[catch {liberty_cell $file $cell} message options]} {
    if {[dict get $options -errorcode] eq {DICOREL 114}} {
      return 0
    }
    return -options $options $message
  }
  return 1
}

# rise_capacitance and fall_capacitance of a pin in pF; a pin with only
# capacitance has it on both edges, as in STA.
proc dicorel::design::pin_capacitance {file cell pin} {
  set pins [dicorel::liberty::groups [liberty_cell $file $cell] pin $pin]
  if {[llength $pins] != 1} {
    dicorel::fail 1411 "$file: cell $cell has [llength $pins] pins $pin, not one"
  }
  set node [lindex $pins 0]
  set plain [dicorel::liberty::attr $node capacitance]
  set out {}
  foreach edge {rise fall} {
    set value [dicorel::liberty::attr $node ${edge}_capacitance $plain]
    if {![string is double -strict $value]} {
      dicorel::fail 1411 "$file line [lindex $node 4]: pin $pin of $cell has no number for its $edge capacitance ('$value')"
    }
    lappend out $value
  }
  return $out
}

# The wire rule plus the Liberty capacitance of every load pin, each taken
# from the library that holds its cell (ours first when lib_dir is given),
# and port_load (pF) on every output port. Gives {least greatest} per net.
proc dicorel::design::rule_totals {connections corner lib_dir port_load} {
  set files [libraries $corner $lib_dir]
  set out [dict create]
  dict for {net connection} $connections {
    set loads [dict get $connection loads]
    set rise [wire_capacitance [llength $loads]]
    set fall $rise
    foreach load $loads {
      lassign $load node direction cell
      if {$cell eq ""} {
        set rise [expr {$rise + $port_load}]
        set fall [expr {$fall + $port_load}]
        continue
      }
      set pin [lindex [split $node :] end]
      set found 0
      foreach file $files {
        if {[holds_cell $file $cell]} {
          lassign [pin_capacitance $file $cell $pin] pin_rise pin_fall
          set rise [expr {$rise + $pin_rise}]
          set fall [expr {$fall + $pin_fall}]
          set found 1
          break
        }
      }
      if {!$found} {
        dicorel::fail 1412 "net $net: no library of [join $files {, }] holds $cell"
      }
    }
    dict set out $net [list [expr {min($rise, $fall)}] [expr {max($rise, $fall)}]]
  }
  return $out
}

# Nets whose STA total and rule total part by more than the tolerance, at
# either end, and nets that only one side has.
proc dicorel::design::capacitance_misses {sta rule} {
  variable capacitance_tolerance
  set misses {}
  foreach net [lsort -dictionary [lsort -unique [concat [dict keys $sta] [dict keys $rule]]]] {
    if {![dict exists $sta $net] || ![dict exists $rule $net]} {
      lappend misses [list $net [expr {[dict exists $sta $net] ? [dict get $sta $net] : "none"}] \
                        [expr {[dict exists $rule $net] ? [dict get $rule $net] : "none"}]]
      continue
    }
    foreach sta_value [dict get $sta $net] rule_value [dict get $rule $net] {
      if {abs($sta_value - $rule_value) > $capacitance_tolerance} {
        lappend misses [list $net [dict get $sta $net] [dict get $rule $net]]
        break
      }
    }
  }
  return $misses
}

proc dicorel::design::range_text {values} {
  if {$values eq "none"} {
    return "none"
  }
  return [format "%.6f to %.6f" {*}$values]
}

# Options as for link_script; -port_load is the set_load of the SDC in pF.
# Returns, per net, {sta {least greatest} rule {least greatest}}, and
# fails if any net misses.
proc dicorel::design::check_capacitances {corner port_load args} {
  set script [link_script $corner {*}$args]
  set lib_dir [expr {[dict exists $args -lib_dir] ? [dict get $args -lib_dir] : ""}]
  append script "dicorel::design::emit \[list \[dicorel::design::net_connections\] \[dicorel::design::sta_totals\]\]\n"
  lassign [sta_result capacitance_$corner $script] connections sta
  set rule [rule_totals $connections $corner $lib_dir $port_load]
  set misses [capacitance_misses $sta $rule]
  if {$misses ne ""} {
    set lines {}
    foreach miss $misses {
      lassign $miss net sta_values rule_values
      lappend lines "  $net: STA [range_text $sta_values], rule [range_text $rule_values]"
    }
    dicorel::fail 1413 "net capacitance at $corner: [llength $misses] nets part from the wire rule and Liberty pin sum (pF, least and greatest edge):\n[join $lines \n]"
  }
  set out [dict create]
  dict for {net values} $sta {
    dict set out $net [dict create sta $values rule [dict get $rule $net]]
  }
  return $out
}

################################################################
# CONSTRAINTS

# Runs in a child sta: the text of a report command.
proc dicorel::design::report_text {command} {
  sta::redirect_string_begin
  set status [catch {uplevel #0 $command} message options]
  set text [sta::redirect_string_end]
  if {$status} {
    return -options $options $message
  }
  return $text
}

# Runs in a child sta with the design linked and constrained. A single
# report_checks -unconstrained over the design leaves out the unconstrained
# group when other endpoints are constrained, so each endpoint is asked alone.
proc dicorel::design::unconstrained_endpoints {} {
  report_text {report_checks -path_delay max -format end}
  set out {}
  foreach pin [sta::endpoints] {
    if {![$pin is_top_level_port] && [get_property $pin is_register_clock]} {
      continue
    }
    set name [get_full_name $pin]
    set report [report_text [list report_checks -unconstrained -path_delay min_max -to $name -format end]]
    if {[string match "*group unconstrained*" $report]} {
      lappend out $name
    }
  }
  return [lsort -dictionary $out]
}

# check_setup -verbose warns on an unconstrained endpoint, a missing input or
# output delay, a loop or an unclocked register, and a warning fails the run.
proc dicorel::design::check_constrained {corner args} {
  set script [link_script $corner {*}$args]
  append script "check_setup -verbose\n"
  append script "dicorel::design::emit \[dicorel::design::unconstrained_endpoints\]\n"
  set found [sta_result constraints_$corner $script]
  if {$found ne ""} {
    dicorel::fail 1414 "report_checks -unconstrained at $corner finds unconstrained endpoints: $found"
  }
  return ok
}

################################################################
# LIBRARIES

# Runs in a child sta with the design linked: instance -> {cell library}.
# A cell that two libraries hold fails, because STA would time it with the
# other library than the one named here.
proc dicorel::design::linked_libraries {} {
  set out [dict create]
  foreach instance [lsort -dictionary [lmap instance [get_cells *] {get_full_name $instance}]] {
    set cell [[get_cells $instance] liberty_cell]
    if {$cell eq "NULL"} {
      dicorel::fail 1415 "instance $instance has no Liberty cell"
    }
    set copies [get_lib_cells -quiet */[get_property [get_cells $instance] ref_name]]
    if {[llength $copies] != 1} {
      dicorel::fail 1415 "instance $instance: [llength $copies] libraries hold its cell ([join [lmap copy $copies {get_full_name $copy}] {, }])"
    }
    dict set out $instance [list [get_property [get_cells $instance] ref_name] [[$cell liberty_library] name]]
  }
  return $out
}

proc dicorel::design::instance_libraries {corner {lib_dir ""}} {
  set script [link_script $corner -lib_dir $lib_dir]
  append script "dicorel::design::emit \[dicorel::design::linked_libraries\]\n"
  set kind [expr {$lib_dir eq "" ? "kit" : "ours"}]
  return [sta_result libraries_${corner}_$kind $script]
}

################################################################
# SDF

# Counts from the total row of report_annotated_delay or
# report_annotated_check: {total annotated not_annotated}.
proc dicorel::design::annotation_counts {text what} {
  set rows [regexp -all -inline -line {^\s*(\d+)\s+(\d+)\s+(\d+)\s*$} $text]
  if {[llength $rows] != 4} {
    dicorel::fail 1418 "$what: no single total row of three counts in:\n$text"
  }
  return [lrange $rows 1 3]
}

proc dicorel::design::check_annotation {text what} {
  lassign [annotation_counts $text $what] total annotated missing
  if {$total == 0 || $missing != 0} {
    dicorel::fail 1418 "$what: $missing of $total not annotated"
  }
  return $total
}

# STA writes the SDF and a fresh sta reads it back. A warning from either
# fails, and so does an arc or check that the SDF leaves unannotated.
proc dicorel::design::sdf_round_trip {corner path args} {
  set script [link_script $corner {*}$args]
  sta_run sdf_write_$corner "${script}write_sdf -no_timestamp [list $path]\n"
  readable $path SDF
  append script "read_sdf [list $path]\n"
  append script "dicorel::design::emit \[list \[dicorel::design::report_text report_annotated_delay\] \[dicorel::design::report_text report_annotated_check\]\]\n"
  lassign [sta_result sdf_read_$corner $script] delays checks
  check_annotation $delays "$path at $corner, report_annotated_delay"
  check_annotation $checks "$path at $corner, report_annotated_check"
  return $path
}

################################################################
# YOSYS

# Maps our shift register onto our Liberty with dfflibmap; returns the count
# of each cell in the mapped netlist.
proc dicorel::design::yosys_map {corner lib_dir} {
  set liberty [readable [our_liberty $corner $lib_dir] "our Liberty"]
  set source [readable [file join $dicorel::root tests cases yosys shift_register.v] "Verilog"]
  set dir [file join [run_dir] yosys_$corner]
  file mkdir $dir
  set log [file join $dir yosys.log]
  set netlist [file join $dir shift_register_mapped.v]
  file delete $log $netlist

  set commands [join [list "read_liberty -lib $liberty" "read_slang $source" \
    "hierarchy -check -top shift_register" proc opt techmap opt \
    "dfflibmap -liberty $liberty" opt_clean "write_verilog -noattr $netlist"] "; "]
  if {[catch {exec -ignorestderr yosys -q -l $log -p $commands} message]} {
    dicorel::fail 1416 "yosys on [file tail $liberty] failed, log $log: $message"
  }
  set text [dicorel::read_file $log]
  set flagged [regexp -all -inline -line {^(?:Warning|ERROR).*$} $text]
  if {$flagged ne ""} {
    dicorel::fail 1416 "yosys on [file tail $liberty] printed [llength $flagged] warning or error lines, log $log:\n[join $flagged \n]"
  }

  set counts [dict create]
  foreach {all cell} [regexp -all -inline -line {^\s*(\S+)\s+\S+\s*\($} [dicorel::read_file $netlist]] {
    dict incr counts $cell
  }
  return $counts
}
