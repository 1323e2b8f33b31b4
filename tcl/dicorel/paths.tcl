namespace eval dicorel::paths {
  # Delay arcs as OpenSTA names their roles
  variable delay_roles {combinational {Reg Clk to Q} {Latch D to Q} {Latch En to Q} {Reg Set/Clr}}
  variable max_step 2p        ;# in place of write_path_spice's 0.1 ps step
  variable ramp_tolerance 0.01
}

################################################################
# PATH REPORT

# Data arrival points of each path in the text of report_checks -format
# full_clock_expanded -fields {slew cap input_pins}: a list of dicts with
# startpoint, endpoint and points {pin cell edge slew time}. Every line of
# the report must be one the parser knows.
proc dicorel::paths::parse_checks {text where} {
  set paths {}
  set number 0
  set state idle
  foreach line [split [string trimright $text "\n"] "\n"] {
    incr number
    set trimmed [string trim $line]
    switch -- $state {
      idle {
        if {$trimmed eq "" || [regexp {^(No paths found\.)$} $trimmed]} { continue }
        if {[regexp {^Startpoint: (\S+)} $trimmed -> start]} {
          set path [dict create startpoint $start endpoint "" points {} line $number]
          set state header
          continue
        }
      }
      header {
        if {[regexp {^Endpoint: (\S+)} $trimmed -> end]} {
          dict set path endpoint $end
          continue
        }
        if {[regexp {^(Path Group|Path Type): } $trimmed]} { continue }
        if {$trimmed eq ""} { continue }
        if {[regexp {^Cap\s+Slew\s+Delay\s+Time\s+Description$} $trimmed]} { continue }
        if {[regexp {^-+$} $trimmed]} {
          set state arrival
          continue
        }
      }
      arrival {
        if {[regexp {^[-0-9.]+\s+[-0-9.]+\s+(clock \S+ \((rise|fall) edge\)|clock source latency|clock network delay \(propagated\))$} $trimmed]} {
          continue
        }
        if {[regexp {^(?:([-0-9.]+)\s+)?([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)$} $trimmed -> cap slew delay time edge pin cell]} {
          dict lappend path points [dict create pin $pin cell $cell \
            edge [expr {$edge eq "^" ? "rise" : "fall"}] slew $slew time $time]
          continue
        }
        if {[regexp {^[-0-9.]+\s+data arrival time$} $trimmed]} {
          lappend paths $path
          set state tail
          continue
        }
      }
      tail {
        if {[regexp {^Startpoint: (\S+)} $trimmed -> start]} {
          set path [dict create startpoint $start endpoint "" points {} line $number]
          set state header
          continue
        }
        # required time and slack, which the decks do not use
        continue
      }
    }
    dicorel::fail 1301 "$where line $number: line of unknown form in a path report: $trimmed"
  }
  if {$state ni {idle tail}} {
    dicorel::fail 1302 "$where: path report ends inside a path (line $number)"
  }
  return $paths
}

# Cell arcs along a parsed path: consecutive points on one instance, from
# an input pin to an output pin, keyed "INSTANCE FROM TO EDGE" with the
# edge of the output.
proc dicorel::paths::path_arcs {path} {
  set out {}
  set previous ""
  foreach point [dict get $path points] {
    if {$previous ne ""} {
      set from [dict get $previous pin]
      set to [dict get $point pin]
      set from_instance [file dirname $from]
      if {$from_instance ne "." && $from_instance eq [file dirname $to] && $from ne $to} {
        lappend out [list $from_instance [file tail $from] [file tail $to] [dict get $point edge]]
      }
    }
    set previous $point
  }
  return $out
}

# Arcs of the design that no path covers; arcs are {instance from to edge}.
proc dicorel::paths::uncovered {arcs paths} {
  set covered [dict create]
  foreach path $paths {
    foreach arc [path_arcs $path] {
      dict set covered $arc 1
    }
  }
  set out {}
  foreach arc $arcs {
    if {![dict exists $covered $arc]} {
      lappend out $arc
    }
  }
  return $out
}

################################################################
# INSIDE STA: ARCS, PATHS AND NETS OF THE LINKED DESIGN

proc dicorel::paths::report_text {args} {
  sta::redirect_string_begin
  set status [catch {uplevel 1 $args} message]
  set text [sta::redirect_string_end]
  if {$status} {
    dicorel::fail 1303 "[lindex $args 0] failed: $message"
  }
  return $text
}

# Delay arcs of every instance: {instance from to edge} with the edge of
# the output, and each arc's role and cell.
proc dicorel::paths::design_arcs {} {
  variable delay_roles
  set out {}
  foreach instance [get_cells *] {
    set name [get_full_name $instance]
    set cell [get_property $instance ref_name]
    foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
      set role [$edge role]
      if {$role ni $delay_roles} { continue }
      set from [file tail [get_full_name [$edge from_pin]]]
      set to [file tail [get_full_name [$edge to_pin]]]
      foreach arc [$edge timing_arcs] {
        set key [list $name $from $to [$arc to_edge_name]]
        if {![dict exists $out $key]} {
          dict set out $key [dict create role $role cell $cell from_edge [$arc from_edge_name]]
        }
      }
    }
  }
  return $out
}

proc dicorel::paths::checks_text {path_args} {
  report_text report_checks {*}$path_args -path_delay max -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 4
}

# Explicit arguments for one parsed path: its start pin, each later pin
# with its edge, and its end pin, so that write_path_spice finds exactly it.
proc dicorel::paths::explicit_args {path} {
  set points [dict get $path points]
  set start [dict get $path startpoint]
  set first ""
  foreach point $points {
    if {[dict get $point pin] eq $start || [file dirname [dict get $point pin]] eq $start} {
      set first $point
      break
    }
  }
  if {$first eq ""} {
    dicorel::fail 1304 "path to [dict get $path endpoint] does not pass its startpoint $start"
  }
  set args [list -from [dict get $first pin]]
  set seen 0
  foreach point [lrange $points 0 end-1] {
    if {$point eq $first} {
      set seen 1
      continue
    }
    if {$seen} {
      lappend args -[dict get $point edge]_through [dict get $point pin]
    }
  }
  set last [lindex $points end]
  lappend args -[dict get $last edge]_to [dict get $last pin]
  return $args
}

# Paths that cover the delay arcs, greedily in sorted order. Returns
# {paths uncovered}; each path holds its report, its explicit arguments and
# the arcs it covers.
proc dicorel::paths::cover_paths {arcs} {
  set paths {}
  set covered [dict create]
  foreach arc [lsort [dict keys $arcs]] {
    if {[dict exists $covered $arc]} { continue }
    lassign $arc instance from to edge
    set text [checks_text [list -through $instance/$from -${edge}_through $instance/$to]]
    set found [parse_checks $text "report_checks through $instance/$from to $instance/$to $edge"]
    if {[llength $found] == 0} {
      continue
    }
    set path [lindex $found 0]
    set path_arcs [path_arcs $path]
    if {$arc ni $path_arcs} {
      dicorel::fail 1305 "the path found for [join $arc] does not pass that arc"
    }
    dict set path args [explicit_args $path]
    dict set path report $text
    dict set path arcs $path_arcs
    lappend paths $path
    foreach covered_arc $path_arcs {
      dict set covered $covered_arc 1
    }
  }
  return [list $paths [uncovered [lsort [dict keys $arcs]] $paths]]
}

# Driver, loads and capacitance of a net as STA sees them.
proc dicorel::paths::net_info {pin_name} {
  set pin [get_pins $pin_name]
  set net [get_nets -of_objects $pin]
  set name [get_full_name $net]
  set drivers {}
  set loads {}
  foreach other [get_pins -of_objects $net] {
    set direction [get_property $other direction]
    if {$direction eq "output"} {
      lappend drivers [get_full_name $other]
    } else {
      lappend loads [get_full_name $other]
    }
  }
  foreach port [get_ports -quiet -of_objects $net] {
    if {[get_property $port direction] eq "input"} {
      lappend drivers [get_full_name $port]
    } else {
      lappend loads [get_full_name $port]
    }
  }
  set text [report_text report_net -digits 6 $name]
  foreach kind {Pin Wire Total} {
    set number {[0-9.]+(?:e[-+]?[0-9]+)?}
    if {![regexp -line "^\\s*$kind capacitance: ($number)(?:-($number))?\\s*\$" $text -> low high]} {
      dicorel::fail 1306 "report_net $name has no $kind capacitance line"
    }
    if {$high eq ""} {
      set high $low
    }
    set capacitance([string tolower $kind]) [list $low $high]
  }
  return [dict create net $name drivers $drivers loads $loads \
            pin_capacitance $capacitance(pin) wire_capacitance $capacitance(wire) \
            total_capacitance $capacitance(total)]
}

# report_dcalc text of one arc
proc dicorel::paths::dcalc_text {instance from to} {
  report_text report_dcalc -from $instance/$from -to $instance/$to -max -digits 6
}

################################################################
# WRITE_PATH_SPICE DECK

# A deck written by write_path_spice -simulator ngspice, as a dict: title,
# includes, source {name node points}, stages (a list of {name ports}) and
# subckts (name -> {ports items}). An item is {gate INSTANCE FROM TO},
# {instance NAME NODES CELL}, {source NAME NODE LEVEL}, {net NAME},
# {resistor NAME A B VALUE} or {capacitor NAME A B VALUE}. Any other line
# fails with its number.
proc dicorel::paths::parse_deck {text where} {
  set deck [dict create title "" includes {} source {} stages {} subckts {}]
  set lines [split $text "\n"]
  set number 0
  set subckt ""
  set in_source 0
  set points {}
  foreach line $lines {
    incr number
    set line [string trimright $line]
    if {$number == 1} {
      if {![regexp {^\* Path from } $line]} {
        dicorel::fail 1310 "$where line 1: not a write_path_spice deck: $line"
      }
      dict set deck title $line
      continue
    }
    if {$in_source} {
      if {[regexp {^\+\s*([-0-9.e+]+)\s+([-0-9.e+]+)\s*$} $line -> time level]} {
        lappend points $time $level
        continue
      }
      if {[regexp {^\+\s*\)\s*$} $line]} {
        dict set deck source points $points
        set in_source 0
        continue
      }
      dicorel::fail 1311 "$where line $number: unexpected line in the input source: $line"
    }
    if {$line eq "" || [regexp {^\*+$} $line]} { continue }
    if {$subckt eq ""} {
      if {[regexp {^\.include\s+"?([^"]+)"?$} $line -> path]} {
        dict lappend deck includes $path
        continue
      }
      if {[regexp {^\.(tran|print)\s} $line]} { continue }
      if {[regexp {^\* (Input source|Stage instances|Stage subckts)$} $line]} { continue }
      if {[regexp {^(v\S+)\s+(\S+)\s+0\s+pwl\($} $line -> name node]} {
        dict set deck source [dict create name $name node $node]
        set in_source 1
        continue
      }
      if {[regexp {^(xstage\d+)\s+(.*)\s+(stage\d+)$} $line -> name ports model]} {
        dict lappend deck stages [dict create name $model ports [regexp -all -inline {\S+} $ports]]
        continue
      }
      if {[regexp {^\.subckt\s+(stage\d+)\s+(.*)$} $line -> subckt ports]} {
        set current [dict create ports [regexp -all -inline {\S+} $ports] items {}]
        continue
      }
      if {$line eq ".end"} { continue }
    } else {
      if {$line eq ".ends"} {
        dict set deck subckts $subckt $current
        set subckt ""
        continue
      }
      if {[regexp {^\* Gate (\S+) (\S+) -> (\S+)$} $line -> instance from to]} {
        dict lappend current items [list gate $instance $from $to]
        continue
      }
      if {[regexp {^\* (Load pins|Net has no parasitics\.)$} $line]} { continue }
      if {[regexp {^\* Net (\S+)$} $line -> net]} {
        dict lappend current items [list net $net]
        continue
      }
      if {[regexp {^(x\S+)\s+(.*)\s+(\S+)$} $line -> name nodes cell]} {
        dict lappend current items [list instance $name [regexp -all -inline {\S+} $nodes] $cell]
        continue
      }
      if {[regexp {^(v\d+)\s+(\S+)\s+0\s+([-0-9.e+]+)$} $line -> name node level]} {
        dict lappend current items [list source $name $node $level]
        continue
      }
      if {[regexp {^([RC]\S*)\s+(\S+)\s+(\S+)\s+([-0-9.e+]+)$} $line -> name a b value]} {
        set kind [expr {[string toupper [string index $name 0]] eq "R" ? "resistor" : "capacitor"}]
        dict lappend current items [list $kind $name $a $b $value]
        continue
      }
    }
    if {[regexp {^\.subckt\s+(stage\d+)\s+(.*)$} $line -> name ports]} {
      set subckt $name
      set current [dict create ports [regexp -all -inline {\S+} $ports] items {}]
      continue
    }
    dicorel::fail 1312 "$where line $number: line of unknown form: $line"
  }
  if {$subckt ne "" || $in_source} {
    dicorel::fail 1313 "$where: deck ends inside [expr {$in_source ? "the input source" : "subckt $subckt"}]"
  }
  foreach stage [dict get $deck stages] {
    if {![dict exists $deck subckts [dict get $stage name]]} {
      dicorel::fail 1314 "$where: stage [dict get $stage name] has no subckt"
    }
  }
  if {[dict get $deck source] eq "" || [llength [dict get $deck stages]] == 0} {
    dicorel::fail 1315 "$where: deck has no input source or no stages"
  }
  return $deck
}

################################################################
# CELL FUNCTIONS AND SIDE PINS

# Value of a Liberty function for levels given as a dict pin -> 0 or 1.
proc dicorel::paths::evaluate {function levels where} {
  set expression ""
  foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|*+^()]|\S} $function] {
    switch -- $token {
      ! - ( - ) { append expression $token }
      & - * { append expression " && " }
      | - + { append expression " || " }
      ^ { append expression " ^ " }
      default {
        if {![regexp {^[A-Za-z_]} $token]} {
          dicorel::fail 1320 "$where: function '$function' has '$token', which is not handled"
        }
        if {![dict exists $levels $token]} {
          dicorel::fail 1321 "$where: function '$function' names $token, which has no level"
        }
        append expression [dict get $levels $token]
      }
    }
  }
  return [expr "($expression) ? 1 : 0"]
}

# Every assignment of 0 and 1 to pins, as dicts, counting up from all low
proc dicorel::paths::assignments {pins} {
  set count [llength $pins]
  set out {}
  for {set code 0} {$code < 2**$count} {incr code} {
    set levels [dict create]
    set i 0
    foreach pin $pins {
      dict set levels $pin [expr {($code >> ($count - 1 - $i)) & 1}]
      incr i
    }
    lappend out $levels
  }
  return $out
}

# Levels of the side inputs of a sequential or clock-gating cell that make
# it pass data_pin at clock_pin: clear and preset inactive, the next state
# (or latch data) equal to the data pin whatever the stored state, and a
# clock gate enabled. Returns a dict pin -> level; the first assignment
# found, counting up from all low, is taken.
proc dicorel::paths::enabling_levels {cell_node clock_pin data_pin inputs} {
  set cell [lindex $cell_node 2 0]
  set where "cell $cell"
  set side {}
  foreach pin $inputs {
    if {$pin ni [list $clock_pin $data_pin]} {
      lappend side $pin
    }
  }

  # Clock gate: enable pins high, test pins low
  if {[dicorel::liberty::attr $cell_node clock_gating_integrated_cell ""] ne ""} {
    set levels [dict create]
    foreach pin $side {
      set node [lindex [dicorel::liberty::groups $cell_node pin $pin] 0]
      set level 0
      if {[dicorel::liberty::attr $node clock_gate_enable_pin false] eq "true"} {
        set level 1
      }
      dict set levels $pin $level
    }
    return $levels
  }

  set groups [concat [dicorel::liberty::groups $cell_node ff] [dicorel::liberty::groups $cell_node latch]]
  if {[llength $groups] != 1} {
    dicorel::fail 1322 "$where has [llength $groups] ff or latch groups, and one is handled"
  }
  set group [lindex $groups 0]
  set states [lindex $group 2]
  if {[lindex $group 1] eq "ff"} {
    set next [dicorel::liberty::attr $group next_state]
  } else {
    set next [dicorel::liberty::attr $group data_in]
  }
  set inactive {}
  foreach name {clear preset} {
    set value [dicorel::liberty::attr $group $name]
    if {$value ne "\x00"} {
      lappend inactive $value
    }
  }

  foreach levels [assignments $side] {
    set works 1
    foreach data {0 1} {
      foreach state {0 1} {
        set all [dict merge $levels [dict create $data_pin $data $clock_pin 0 \
                   [lindex $states 0] $state [lindex $states 1] [expr {1 - $state}]]]
        foreach function $inactive {
          if {[evaluate $function $all $where]} {
            set works 0
          }
        }
        if {[evaluate $next $all $where] != $data} {
          set works 0
        }
      }
    }
    if {$works} {
      return $levels
    }
  }
  dicorel::fail 1323 "$where: no levels of [join $side {, }] pass $data_pin at $clock_pin"
}

# The data pin of a sequential cell: the first input named in its next
# state (or latch data) for which enabling levels exist.
proc dicorel::paths::data_pin {cell_node clock_pin inputs} {
  set groups [concat [dicorel::liberty::groups $cell_node ff] [dicorel::liberty::groups $cell_node latch]]
  set group [lindex $groups 0]
  set function [dicorel::liberty::attr $group [expr {[lindex $group 1] eq "ff" ? "next_state" : "data_in"}]]
  foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
    if {$name in $inputs && $name ne $clock_pin
        && ![catch {enabling_levels $cell_node $clock_pin $name $inputs}]} {
      return $name
    }
  }
  dicorel::fail 1324 "cell [lindex $cell_node 2 0]: no data pin passes at $clock_pin"
}

# Levels of the other inputs of a combinational cell under which the output
# follows the input pin, the first found counting up from all low.
proc dicorel::paths::sensitizing_levels {cell_node output input inputs} {
  set where "cell [lindex $cell_node 2 0]"
  set node [lindex [dicorel::liberty::groups $cell_node pin $output] 0]
  set function [dicorel::liberty::attr $node function]
  if {$function eq "\x00"} {
    dicorel::fail 1325 "$where: pin $output has no function"
  }
  set side [lsearch -all -inline -not -exact $inputs $input]
  foreach levels [assignments $side] {
    if {[evaluate $function [dict merge $levels [dict create $input 0]] $where]
        != [evaluate $function [dict merge $levels [dict create $input 1]] $where]} {
      return $levels
    }
  }
  dicorel::fail 1326 "$where: no levels of [join $side {, }] make $output follow $input"
}

proc dicorel::paths::is_sequential {cell_node} {
  expr {[llength [dicorel::liberty::groups $cell_node ff]] + [llength [dicorel::liberty::groups $cell_node latch]] > 0}
}

proc dicorel::paths::is_clock_gate {cell_node} {
  expr {[dicorel::liberty::attr $cell_node clock_gating_integrated_cell ""] ne ""}
}

################################################################
# POST-PROCESSOR

# Transitions of a PWL as {start end from to}, in time order
proc dicorel::paths::transitions {points} {
  set out {}
  set previous ""
  foreach {time level} $points {
    if {$previous ne ""} {
      lassign $previous last_time last_level
      if {$level != $last_level} {
        lappend out [list $last_time $time $last_level $level]
      }
    }
    set previous [list $time $level]
  }
  return $out
}

# The source rebuilt with ramps of full swing "ramp" centred where
# write_path_spice centred its own.
proc dicorel::paths::source_points {points ramp} {
  set transitions [transitions $points]
  if {[llength $transitions] == 0} {
    dicorel::fail 1330 "the input source never switches"
  }
  set out [list 0 [lindex $points 1]]
  foreach transition $transitions {
    lassign $transition start end from to
    set middle [expr {($start + $end)/2}]
    if {[expr {$middle - $ramp/2}] <= [lindex $out end-1]} {
      dicorel::fail 1331 "a ramp of [format %g $ramp] s does not fit between the source's edges"
    }
    lappend out [expr {$middle - $ramp/2}] $from [expr {$middle + $ramp/2}] $to
  }
  lappend out [lindex $points end-1] [lindex $points end]
  return $out
}

# Time of the second transition of the source in a direction, and the
# period between like transitions.
proc dicorel::paths::launch_time {points edge} {
  set times {}
  foreach transition [transitions $points] {
    lassign $transition start end from to
    if {($edge eq "rise") == ($to > $from)} {
      lappend times [expr {($start + $end)/2}]
    }
  }
  if {[llength $times] < 2} {
    dicorel::fail 1332 "the input source has fewer than two $edge edges"
  }
  return [list [lindex $times 1] [expr {[lindex $times 1] - [lindex $times 0]}]]
}

# Ports of each cell subckt in a SPICE file
proc dicorel::paths::cell_ports {path} {
  set out [dict create]
  foreach {all cell ports} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)\s+(.*)$} [dicorel::read_file $path]] {
    dict set out $cell [regexp -all -inline {\S+} $ports]
  }
  return $out
}

proc dicorel::paths::value_or {dictionary key default} {
  if {[dict exists $dictionary $key]} {
    return [dict get $dictionary $key]
  }
  return $default
}

proc dicorel::paths::supply_level {pin vdd} {
  switch -- $pin {
    VPWR - VPB { return $vdd }
    VGND - VNB { return 0 }
  }
  return ""
}

# Lines of a receiver instance whose pin is on the net, its other inputs
# tied low and its outputs left open
proc dicorel::paths::receiver_lines {instance cell pin ports inputs vdd} {
  set nodes {}
  set lines {}
  foreach port $ports {
    lappend nodes $instance/$port
    if {$port eq $pin} { continue }
    set level [supply_level $port $vdd]
    if {$level eq "" && $port in $inputs} {
      set level 0
    }
    if {$level ne ""} {
      lappend lines "v_$instance/$port $instance/$port 0 $level"
    }
  }
  return [concat [list "x$instance [join $nodes] $cell"] $lines]
}

# path: a parsed path of the plan with its points; setting: dict with vdd,
# temp, share, thresholds (input_rise input_fall output_rise output_fall in
# %), models, cells (the subckt file), kit (kit Liberty file), instances
# (instance -> cell), inputs (cell -> input pins), port_loads (port -> pF),
# endpoint_clock (instance -> its clock pin).
# Returns a dict with text, expect, stages (measure name -> {instance from
# to edge}) and checks (what the deck check needs).
proc dicorel::paths::post_process {deck path setting} {
  variable max_step
  set vdd [dict get $setting vdd]
  set points [dict get $path points]
  set edge_of [dict create]
  foreach point $points {
    dict set edge_of [dict get $point pin] [dict get $point edge]
  }
  set first [lindex $points 0]
  set ramp [expr {[dict get $first slew]*1e-9/[dict get $setting share]}]
  set source_points [dict get $deck source points]
  lassign [launch_time $source_points [dict get $first edge]] launch period
  set change [expr {$launch - $period/4}]
  set ports_of [cell_ports [dict get $setting cells]]

  # SOURCE
  set new_points [source_points $source_points $ramp]
  set source "[dict get $deck source name] [dict get $deck source node] 0 pwl("
  foreach {time level} $new_points {
    append source "\n+ [format %.6g $time] [format %.6g $level]"
  }
  append source "\n+ )"

  # STAGES
  set stage_lines {}
  foreach stage [dict get $deck stages] {
    lappend stage_lines "x[dict get $stage name] [join [dict get $stage ports]] [dict get $stage name]"
  }

  set subckt_text ""
  set measures {}
  set expect {}
  set measured [dict create]
  set receivers [dict create]
  set capacitors [dict create]
  set launch_done 0
  set stage_count [llength [dict get $deck stages]]
  set index 0
  foreach stage [dict get $deck stages] {
    incr index
    set name [dict get $stage name]
    set body [dict get $deck subckts $name]
    set ports [dict get $body ports]
    set gate ""
    set side [dict create]
    set lines {}
    set net ""
    set present [dict create]
    set loads {}

    foreach item [dict get $body items] {
      switch -- [lindex $item 0] {
        gate {
          set gate [lrange $item 1 3]
        }
        instance {
          lassign $item kind element nodes cell
          foreach node $nodes {
            dict incr present $node
          }
          lappend lines "$element [join $nodes] $cell"
        }
        source {
          lassign $item kind element node level
          dict set side $node [list $element $level]
        }
        net {
          set net [lindex $item 1]
          lappend lines "* Net $net"
        }
        resistor {
          lassign $item kind element a b value
          lappend lines "$element $a $b $value"
          lappend loads $b
        }
        capacitor {
          lassign $item kind element a b value
          lappend lines "$element $a $b $value"
          dict set capacitors $net [expr {[value_or $capacitors $net 0.0] + $value}]
        }
      }
    }

    # SIDE PINS OF SEQUENTIAL AND CLOCK-GATING STAGES
    if {$gate ne ""} {
      lassign $gate instance from to
      set cell [dict get $setting instances $instance]
      set node [dicorel::liberty::read_cell [dict get $setting kit] $cell]
      set inputs [dict get $setting inputs $cell]
      if {[is_clock_gate $node]} {
        dict for {pin level} [enabling_levels $node $from "" $inputs] {
          if {[dict exists $side $instance/$pin]} {
            dict set side $instance/$pin [list [lindex [dict get $side $instance/$pin] 0] [expr {$level*$vdd}]]
          }
        }
      } elseif {[is_sequential $node]} {
        set data [data_pin $node $from $inputs]
        dict for {pin level} [enabling_levels $node $from $data $inputs] {
          dict set side $instance/$pin [list [lindex [dict get $side $instance/$pin] 0] [expr {$level*$vdd}]]
        }
        set final [expr {[dict get $edge_of $instance/$to] eq "rise" ? $vdd : 0}]
        set opposite [expr {$vdd - $final}]
        set element [lindex [dict get $side $instance/$data] 0]
        dict set side $instance/$data [list $element \
          "pwl(0 $opposite [format %.6g $change] $opposite [format %.6g [expr {$change + 50e-12}]] $final)"]
        set launch_done 1
      }

      # measure of this stage
      set in_edge [dict get $edge_of $instance/$from]
      set out_edge [dict get $edge_of $instance/$to]
      set in_level [expr {$vdd*[dict get $setting thresholds input_$in_edge]/100.0}]
      set out_level [expr {$vdd*[dict get $setting thresholds output_$out_edge]/100.0}]
      set td [format %.6g [expr {$launch - $ramp}]]
      set measure delay_$index
      lappend measures "meas tran $measure trig v($instance/$from) val=[format %.6g $in_level] td=$td $in_edge=1 targ v($instance/$to) val=[format %.6g $out_level] td=$td $out_edge=1"
      lappend expect $measure
      dict set measured $measure [list $instance $from $to $out_edge]
    }

    dict for {node tie} $side {
      lassign $tie element level
      lappend lines "$element $node 0 $level"
    }

    # RECEIVERS, CAPTURE CELL AND LOADS
    set next_input [expr {[llength $ports] == 3 ? [lindex $ports 2] : ""}]
    foreach load $loads {
      set count [value_or $present $load 0]
      if {$load eq $next_input && $index < $stage_count} {
        incr count
      }
      if {$index > 1 && $count == 0} {
        if {[file dirname $load] eq "."} {
          set farads [expr {[dict get $setting port_loads $load]*1e-12}]
          lappend lines "Cload_$load $load 0 [format %.6g $farads]"
          dict set capacitors $net [expr {[value_or $capacitors $net 0.0] + $farads}]
          set count 1
        } else {
          set instance [file dirname $load]
          set cell [dict get $setting instances $instance]
          set lines [concat $lines [receiver_lines $instance $cell [file tail $load] \
                                      [dict get $ports_of $cell] [dict get $setting inputs $cell] $vdd]]
          set count 1
        }
      }
      if {$index > 1} {
        dict set receivers $net $load $count
      }
    }

    append subckt_text "\n.subckt $name [join $ports]\n[join $lines \n]\n.ends\n"
  }

  if {!$launch_done} {
    dicorel::fail 1333 "path [dict get $path args]: no sequential stage launches it"
  }
  set stop [lindex $new_points end-1]
  set params [dict create title [dict get $deck title] models [dict get $setting models] \
    subckts_file [lindex [dict get $deck includes] end] temp [dict get $setting temp] \
    source $source stages [join $stage_lines \n] subckts $subckt_text \
    stop [format %.6g $stop] max_step $max_step measures [join $measures \n]]
  return [dict create text [dicorel::deck::expand path_deck $params] expect $expect \
            stages $measured checks [dict create ramp $ramp receivers $receivers \
                                       capacitors $capacitors launch $launch]]
}

################################################################
# PLAN OF A CORNER, INSIDE STA

# Everything the decks and the table need from STA, as one dict.
proc dicorel::paths::plan_design {} {
  set arcs [design_arcs]
  lassign [cover_paths $arcs] paths left

  set instances [dict create]
  set inputs [dict create]
  foreach instance [get_cells *] {
    set cell [get_property $instance ref_name]
    dict set instances [get_full_name $instance] $cell
    if {![dict exists $inputs $cell]} {
      set pins {}
      foreach pin [get_pins -of_objects $instance] {
        if {[get_property $pin direction] eq "input"} {
          lappend pins [file tail [get_full_name $pin]]
        }
      }
      dict set inputs $cell $pins
    }
  }

  set port_loads [dict create]
  foreach port [all_outputs] {
    dict set port_loads [get_full_name $port] [expr {[sta::port_ext_pin_cap $port max]*1e12}]
  }

  set nets [dict create]
  set dcalc [dict create]
  foreach arc [dict keys $arcs] {
    lassign $arc instance from to edge
    set info [net_info $instance/$to]
    dict set nets [dict get $info net] $info
    set key [list $instance $from $to]
    if {![dict exists $dcalc $key]} {
      dict set dcalc $key [dcalc_text $instance $from $to]
    }
  }
  return [dict create arcs $arcs paths $paths uncovered $left instances $instances \
            inputs $inputs port_loads $port_loads nets $nets dcalc $dcalc]
}

################################################################
# CHILD STA PROCESSES

# Run Tcl scripts, each in an sta process of its own with the package
# loaded, at most "jobs" at once. Returns a dict name -> {status output};
# a crash is a non-zero status, which fails that script alone.
proc dicorel::paths::run_scripts {scripts jobs} {
  variable pool
  array unset pool
  set pool(queue) [dict keys $scripts]
  set pool(running) 0
  set pool(done) 0
  set pool(results) [dict create]
  set pool(scripts) $scripts
  set pool(jobs) $jobs
  if {[dict size $scripts] == 0} {
    return {}
  }
  fill_scripts
  while {$pool(done) < [dict size $scripts]} {
    vwait dicorel::paths::pool(done)
  }
  return $pool(results)
}

proc dicorel::paths::fill_scripts {} {
  variable pool
  while {$pool(running) < $pool(jobs) && [llength $pool(queue)] > 0} {
    set name [lindex $pool(queue) 0]
    set pool(queue) [lrange $pool(queue) 1 end]
    set path [dict get $pool(scripts) $name]
    set channel [open [list | [file join $dicorel::root bin dicorel] $path 2>@1] r]
    fconfigure $channel -blocking 0
    set pool(output,$channel) ""
    incr pool(running)
    fileevent $channel readable [list dicorel::paths::script_output $channel $name]
  }
}

proc dicorel::paths::script_output {channel name} {
  variable pool
  append pool(output,$channel) [read $channel]
  if {![eof $channel]} {
    return
  }
  fconfigure $channel -blocking 1
  set status [catch {close $channel} message]
  dict set pool(results) $name [list $status $pool(output,$channel)]
  unset pool(output,$channel)
  incr pool(running) -1
  fill_scripts
  incr pool(done)
}

################################################################
# DECKS OF A CORNER

# Settings of the post-processor for a corner, from the kit's header.
proc dicorel::paths::setting {corner plan cells} {
  set context [dicorel::char::context $corner]
  set header [dict get $context header]
  set thresholds [dict create]
  foreach {key name} {input_rise input_threshold_pct_rise input_fall input_threshold_pct_fall
                      output_rise output_threshold_pct_rise output_fall output_threshold_pct_fall} {
    dict set thresholds $key [dict get $header $name]
  }
  return [dict create corner $corner vdd [dict get $context vdd] temp [dict get $context temp] \
            share [dict get $context ramp_share] thresholds $thresholds \
            models [dict get $context models] section [dict get $context section] \
            cells $cells kit [dict get $context kit_file] \
            instances [dict get $plan instances] inputs [dict get $plan inputs] \
            port_loads [dict get $plan port_loads]]
}

# One file with the scannable copy of every cell the design uses
proc dicorel::paths::cells_file {instances dir} {
  set text ""
  foreach cell [lsort -unique [dict values $instances]] {
    append text [dicorel::read_file [dicorel::netlist::scannable_for $cell]] "\n"
  }
  set path [file join $dir cells.spice]
  if {![file exists $path] || [dicorel::read_file $path] ne $text} {
    dicorel::write_file $path $text
  }
  return $path
}

# setup: Tcl lines that read the libraries, the design, its SDC and SPEF
# inside sta. Returns the plan and, per path, its deck job or the reason
# write_path_spice gave none.
proc dicorel::paths::corner_decks {corner setup dir jobs} {
  file mkdir $dir
  set plan_file [file join $dir plan.dict]
  set script [file join $dir plan.tcl]
  dicorel::write_file $script "$setup\ndicorel::write_file [list $plan_file] \[dicorel::paths::plan_design\]\n"
  set result [dict get [run_scripts [dict create plan $script] 1] plan]
  if {[lindex $result 0] != 0 || ![file exists $plan_file]} {
    dicorel::fail 1340 "planning the paths of corner $corner failed:\n[lindex $result 1]"
  }
  set plan [dicorel::read_file $plan_file]

  set cells [cells_file [dict get $plan instances] $dir]
  set setting [setting $corner $plan $cells]
  set scripts [dict create]
  set index 0
  foreach path [dict get $plan paths] {
    incr index
    set path_dir [file join $dir path_$index]
    file delete -force $path_dir
    file mkdir $path_dir
    set script [file join $path_dir write.tcl]
    dicorel::write_file $script "$setup\nwrite_path_spice -path_args [list [dict get $path args]] \
      -spice_file [list [file join $path_dir deck.sp]] -lib_subckt_file [list $cells] \
      -model_file [list [dict get $setting models]] -power VPWR -ground VGND -simulator ngspice\n"
    dict set scripts path_$index $script
  }
  set written [run_scripts $scripts $jobs]

  set decks {}
  set index 0
  foreach path [dict get $plan paths] {
    incr index
    set name path_$index
    lassign [dict get $written $name] status output
    set file [file join $dir $name deck.sp_1.sp]
    if {$status != 0 || ![file exists $file]} {
      lappend decks [dict create name $name path $path error "write_path_spice failed: [string trim $output]"]
      continue
    }
    set deck [parse_deck [dicorel::read_file $file] $file]
    set includes {}
    foreach include [dict get $deck includes] {
      if {[file pathtype $include] ne "absolute"} {
        set include [file join [file dirname $file] $include]
      }
      lappend includes $include
    }
    dict set deck includes $includes
    set processed [post_process $deck $path $setting]
    lappend decks [dict create name $name path $path processed $processed \
      job [dict create name $corner/paths/$name deck [dict get $processed text] \
             section [dict get $setting section] expect [dict get $processed expect]]]
  }
  foreach arc [dict get $plan uncovered] {
    set name "arc_[join $arc _]"
    set processed [arc_deck $arc $plan $setting receivers]
    lappend decks [dict create name $name arc $arc processed $processed \
      job [dict create name $corner/paths/$name deck [dict get $processed text] \
             section [dict get $setting section] expect [dict get $processed expect]]]
  }
  return [dict create plan $plan setting $setting decks $decks]
}

################################################################
# ONE-STAGE DECKS OF OUR OWN

# Slew at the arc's input that report_dcalc used, in ns
proc dicorel::paths::dcalc_input_slew {text where} {
  if {![regexp -line {input_net_transition = ([0-9.]+(?:e[-+]?[0-9]+)?)\s*$} $text -> slew]} {
    dicorel::fail 1350 "$where: report_dcalc gives no input_net_transition"
  }
  return $slew
}

# A deck of one arc on its own: the input pin driven by a straight ramp of
# the STA slew, side pins at the levels that pass the arc, and the output
# net loaded either by its receivers, its wire capacitance and its port
# loads as STA sees the net (mode receivers), or by one capacitor of the
# net's total capacitance in STA (mode capacitor). Used for the arcs that
# no write_path_spice deck reaches and as the second source of one arc.
proc dicorel::paths::arc_deck {arc plan setting mode} {
  variable max_step
  lassign $arc instance from to edge
  set info [dict get $plan arcs $arc]
  set cell [dict get $info cell]
  set role [dict get $info role]
  set from_edge [dict get $info from_edge]
  set vdd [dict get $setting vdd]
  set kit_cell [dicorel::liberty::read_cell [dict get $setting kit] $cell]
  set inputs [dict get $setting inputs $cell]
  set ports_of [cell_ports [dict get $setting cells]]
  set where "arc [join $arc]"

  set text [dict get $plan dcalc [list $instance $from $to]]
  set ramp [expr {[dcalc_input_slew $text $where]*1e-9/[dict get $setting share]}]
  set high [expr {$from_edge eq "rise"}]
  set levels [list [expr {1 - $high}] $high [expr {1 - $high}] $high]
  set pwl [list 0 [expr {(1 - $high)*$vdd}]]
  foreach time {2e-9 4e-9 6e-9} level [lrange $levels 1 end] {
    lappend pwl [format %.6g $time] [expr {(1 - $level)*$vdd}] \
      [format %.6g [expr {$time + $ramp}]] [expr {$level*$vdd}]
  }
  set td [format %.6g [expr {5e-9}]]

  # SIDE PINS
  set side [dict create]
  if {[is_clock_gate $kit_cell]} {
    set side [enabling_levels $kit_cell $from "" $inputs]
  } elseif {$role eq "Latch D to Q"} {
    set group [lindex [dicorel::liberty::groups $kit_cell latch] 0]
    set enable [dicorel::liberty::attr $group enable]
    set side [enabling_levels $kit_cell $enable $from $inputs]
    dict set side $enable 1
  } elseif {$role eq "Reg Set/Clr"} {
    set group [lindex [dicorel::liberty::groups $kit_cell ff] 0]
    set clock [dicorel::liberty::attr $group clocked_on]
    set data [data_pin $kit_cell $clock $inputs]
    set store [expr {$edge eq "fall" ? 1 : 0}]
    dict set side $data $store
    # clock pulses store the level that the clear or preset then removes
    dict set side $clock "pwl(0 0 1n 0 [format %.6g [expr {1e-9 + $ramp}]] $vdd 1.5n $vdd [format %.6g [expr {1.5e-9 + $ramp}]] 0 4.5n 0 [format %.6g [expr {4.5e-9 + $ramp}]] $vdd 5n $vdd [format %.6g [expr {5e-9 + $ramp}]] 0)"
    set pwl [list 0 [expr {(1 - $high)*$vdd}]]
    foreach time {2e-9 3.5e-9 6e-9} level [lrange $levels 1 end] {
      lappend pwl [format %.6g $time] [expr {(1 - $level)*$vdd}] \
        [format %.6g [expr {$time + $ramp}]] [expr {$level*$vdd}]
    }
  } elseif {[is_sequential $kit_cell]} {
    dicorel::fail 1351 "$where: a $role arc has no deck of its own"
  } else {
    set side [sensitizing_levels $kit_cell $to $from $inputs]
  }
  set side_lines {}
  set nodes {}
  foreach port [dict get $ports_of $cell] {
    lappend nodes $instance/$port
    set level [supply_level $port $vdd]
    if {$port eq $from} { continue }
    if {$level eq "" && [dict exists $side $port]} {
      set level [dict get $side $port]
      if {[string is double -strict $level]} {
        set level [expr {$level*$vdd}]
      }
    } elseif {$level eq "" && $port in $inputs} {
      set level 0
    }
    if {$level ne ""} {
      lappend side_lines "V_$instance/$port $instance/$port 0 $level"
    }
  }

  # OUTPUT LOAD
  set net_info [value_or [dict get $plan nets] [net_of $plan $instance/$to] ""]
  if {$net_info eq ""} {
    dicorel::fail 1352 "$where: the plan has no net on $instance/$to"
  }
  set load_lines {}
  if {$mode eq "capacitor"} {
    set total [lindex [dict get $net_info total_capacitance] 1]
    lappend load_lines "CLOAD $instance/$to 0 [format %.6g [expr {$total*1e-12}]]"
  } else {
    set wire [lindex [dict get $net_info wire_capacitance] 1]
    if {$wire > 0} {
      lappend load_lines "CWIRE $instance/$to 0 [format %.6g [expr {$wire*1e-12}]]"
    }
    foreach load [dict get $net_info loads] {
      if {[file dirname $load] eq "."} {
        lappend load_lines "Cload_$load $instance/$to 0 [format %.6g [expr {[dict get $setting port_loads $load]*1e-12}]]"
        continue
      }
      set receiver [file dirname $load]
      set receiver_cell [dict get $setting instances $receiver]
      set lines [receiver_lines $receiver $receiver_cell [file tail $load] \
                   [dict get $ports_of $receiver_cell] [dict get $setting inputs $receiver_cell] $vdd]
      set lines [lreplace $lines 0 0 [string map [list " $load " " $instance/$to "] "[lindex $lines 0] "]]
      set load_lines [concat $load_lines $lines]
    }
  }

  set thresholds [dict get $setting thresholds]
  set params [dict create instance $instance from $from to $to edge $edge \
    corner [dict get $setting corner] models [dict get $setting models] \
    cells [dict get $setting cells] temp [dict get $setting temp] input_pwl [join $pwl] \
    side_sources [join $side_lines \n] cell_line "x$instance [join $nodes] $cell" \
    load_lines [join $load_lines \n] max_step $max_step stop 9n td $td from_edge $from_edge \
    input_level [format %.6g [expr {$vdd*[dict get $thresholds input_$from_edge]/100.0}]] \
    output_level [format %.6g [expr {$vdd*[dict get $thresholds output_$edge]/100.0}]]]
  return [dict create text [dicorel::deck::expand arc_stage $params] expect delay \
            stages [dict create delay $arc]]
}

proc dicorel::paths::net_of {plan pin} {
  dict for {net info} [dict get $plan nets] {
    if {$pin in [dict get $info drivers]} {
      return $net
    }
  }
  return ""
}

################################################################
# DECK CHECK

# Problems of a finished path deck, read from its text: a launch ramp that
# is not the STA slew of the path's first pin, a receiver of a net that is
# missing or doubled (the net of the input source excepted, which an ideal
# source drives), and capacitors on a net that differ from the wire and
# port capacitance STA sees on it. Returns a list of problems.
proc dicorel::paths::check_deck {text path plan share} {
  variable ramp_tolerance
  set problems {}
  set lines [split $text "\n"]

  # LAUNCH RAMP
  set points {}
  set inside 0
  foreach line $lines {
    if {[regexp {^v\S+\s+\S+\s+0\s+pwl\($} $line]} {
      set inside 1
      continue
    }
    if {$inside} {
      if {[regexp {^\+\s*([-0-9.e+]+)\s+([-0-9.e+]+)$} $line -> time level]} {
        lappend points $time $level
      } else {
        break
      }
    }
  }
  set slew [dict get [lindex [dict get $path points] 0] slew]
  set transitions [transitions $points]
  if {[llength $transitions] == 0} {
    lappend problems "the deck has no switching input source"
  }
  foreach transition $transitions {
    lassign $transition start end
    set deck_slew [expr {($end - $start)*$share*1e9}]
    if {abs($deck_slew - $slew) > $ramp_tolerance*$slew} {
      lappend problems [format "launch ramp gives a slew of %.4g ns where report_checks shows %.4g ns at %s" \
                          $deck_slew $slew [dict get [lindex [dict get $path points] 0] pin]]
      break
    }
  }

  # STAGES AND THEIR NETS
  set stage_inputs {}
  foreach line $lines {
    if {[regexp {^xstage\d+\s+(\S+)} $line -> first]} {
      lappend stage_inputs $first
    }
  }
  set subckt ""
  set index 0
  foreach line $lines {
    if {[regexp {^\.subckt\s+(stage\d+)\s+(.*)$} $line -> subckt ports]} {
      incr index
      set ports [regexp -all -inline {\S+} $ports]
      set nodes [dict create]
      set net ""
      set loads [dict create]
      set net_of [dict create]
      set capacitors {}
      continue
    }
    if {$subckt eq ""} { continue }
    if {$line eq ".ends"} {
      set capacitance [dict create]
      foreach capacitor $capacitors {
        lassign $capacitor node value
        if {![dict exists $net_of $node]} {
          lappend problems "$subckt: a capacitor on $node, which no net of the stage reaches"
          continue
        }
        set owner [dict get $net_of $node]
        dict set capacitance $owner [expr {[value_or $capacitance $owner 0.0] + $value}]
      }
      set next [lindex $stage_inputs $index]
      dict for {net_name net_loads} $loads {
        foreach load $net_loads {
          set count [value_or $nodes $load 0]
          if {$load eq [lindex $ports 2] && $next eq $load} {
            incr count
          }
          if {$index > 1 && $count != 1} {
            lappend problems "net $net_name in $subckt: receiver $load appears $count times"
          }
        }
        if {$index > 1 && [dict exists $plan nets $net_name]} {
          set info [dict get $plan nets $net_name]
          set want [lindex [dict get $info wire_capacitance] 1]
          foreach load [dict get $info loads] {
            if {[file dirname $load] eq "."} {
              set want [expr {$want + [dict get $plan port_loads $load]}]
            }
          }
          set have [expr {[value_or $capacitance $net_name 0.0]*1e12}]
          if {abs($have - $want) > 1e-6} {
            lappend problems [format "net %s: capacitors sum to %.6g pF where STA sees %.6g pF of wire and port load" \
                                $net_name $have $want]
          }
        }
      }
      set subckt ""
      continue
    }
    if {[regexp {^\* Net (\S+)$} $line -> net]} {
      dict set loads $net {}
      continue
    }
    if {[regexp {^[Rr]\S*\s+(\S+)\s+(\S+)\s+\S+$} $line -> driver load]} {
      dict lappend loads $net $load
      dict set net_of $driver $net
      dict set net_of $load $net
      continue
    }
    if {[regexp {^[Cc]\S*\s+(\S+)\s+\S+\s+(\S+)$} $line -> node value]} {
      if {![string is double -strict $value]} {
        set value [dicorel::netlist::spice_number $value]
      }
      lappend capacitors [list $node $value]
      if {[regexp {^Cload_(\S+)\s} $line -> port]} {
        dict incr nodes $port
      }
      continue
    }
    if {[regexp {^x\S+\s+(.*)\s+\S+$} $line -> node_list]} {
      foreach node [regexp -all -inline {\S+} $node_list] {
        dict incr nodes $node
      }
    }
  }
  return $problems
}

################################################################
# PER-ARC ROWS OF A CORNER

# ngspice delay (ps) of every arc from finished decks. An arc that several
# decks measure takes the first deck's figure, in deck order.
proc dicorel::paths::arc_delays {decks results} {
  set out [dict create]
  foreach deck $decks {
    if {![dict exists $deck job]} { continue }
    set measures [dict get $results [dict get $deck job name]]
    dict for {measure arc} [dict get $deck processed stages] {
      if {[dict exists $out $arc]} { continue }
      dict set out $arc [expr {[lindex [dict get $measures $measure] end]*1e12}]
    }
  }
  return $out
}

# The report_dcalc record of an arc with the given output edge
proc dicorel::paths::dcalc_record {text arc} {
  lassign $arc instance from to edge
  foreach record [dicorel::arcs::parse_dcalc $text "report_dcalc $instance/$from $instance/$to"] {
    if {[dict get $record to_edge] eq $edge && [dict exists $record delay]} {
      return $record
    }
  }
  dicorel::fail 1360 "report_dcalc of $instance/$from to $instance/$to has no $edge output arc"
}

# Rows of one corner: the kit's plan for every arc, and a second plan when
# our library is read first, for the arcs of the cells it holds.
proc dicorel::paths::corner_rows {corner delays kit_plan our_plan} {
  set rows {}
  foreach {plan which} [list $kit_plan kit $our_plan ours] {
    if {$plan eq ""} { continue }
    dict for {arc ngspice} $delays {
      lassign $arc instance from to edge
      set record [dcalc_record [dict get $plan dcalc [list $instance $from $to]] $arc]
      set library [dict get $record library]
      if {$which eq "ours" && ![string match dicorel_* $library]} { continue }
      lappend rows [dicorel::arcs::dcalc_row $record $corner $instance $ngspice]
    }
  }
  return $rows
}

################################################################
# CORRELATION

proc dicorel::paths::plan_only {setup dir name} {
  file mkdir $dir
  set plan_file [file join $dir $name.dict]
  set script [file join $dir $name.tcl]
  dicorel::write_file $script "$setup\ndicorel::write_file [list $plan_file] \[dicorel::paths::plan_design\]\n"
  lassign [dict get [run_scripts [dict create $name $script] 1] $name] status output
  if {$status != 0 || ![file exists $plan_file]} {
    dicorel::fail 1361 "planning $name failed:\n$output"
  }
  return [dicorel::read_file $plan_file]
}

# Per-arc rows of the c17 design at each corner, with the kit's Liberty
# and with ours from lib_dir. Returns {rows notes}; notes hold the deck
# counts, ngspice time and any deck that write_path_spice did not write.
proc dicorel::paths::correlate {corners lib_dir dir jobs} {
  file mkdir $dir
  set spef [dicorel::design::make_spef [file join $dir c17_top.spef]]
  set rows {}
  set notes {}
  foreach corner $corners {
    set corner_dir [file join $dir $corner]
    set setup "package require dicorel\n[dicorel::design::link_script $corner -spef $spef]"
    set decks [corner_decks $corner $setup $corner_dir $jobs]
    set plan [dict get $decks plan]
    set setting [dict get $decks setting]

    # Arcs of a path whose deck write_path_spice did not write get decks
    # of their own, and the deck check runs on every path deck.
    set measured [dict create]
    set failed {}
    foreach deck [dict get $decks decks] {
      if {[dict exists $deck error]} {
        lappend failed $deck
        continue
      }
      foreach arc [dict values [dict get $deck processed stages]] {
        dict set measured $arc 1
      }
      if {[dict exists $deck path]} {
        set problems [check_deck [dict get $deck processed text] [dict get $deck path] $plan [dict get $setting share]]
        if {$problems ne ""} {
          dicorel::fail 1362 "$corner [dict get $deck name] ([dict get $deck path args]) fails the deck check:\n[join $problems \n]"
        }
      }
    }
    set all [dict get $decks decks]
    foreach deck $failed {
      lappend notes "$corner [dict get $deck name]: [dict get $deck error]"
      foreach arc [dict get $deck path arcs] {
        if {[dict exists $measured $arc]} { continue }
        set name "arc_[join $arc _]"
        set processed [arc_deck $arc $plan $setting receivers]
        lappend all [dict create name $name arc $arc processed $processed \
          job [dict create name $corner/paths/$name deck [dict get $processed text] \
                 section [dict get $setting section] expect [dict get $processed expect]]]
        dict set measured $arc 1
      }
    }

    set jobs_list {}
    foreach deck $all {
      if {[dict exists $deck job]} {
        lappend jobs_list [dict get $deck job]
      }
    }
    set results [dicorel::run::batch $jobs_list]
    set seconds 0.0
    dict for {name value} [dict get $dicorel::run::last_stats seconds] {
      set seconds [expr {$seconds + $value}]
    }
    set path_count [llength [lsearch -all -glob [lmap deck $all {dict exists $deck path}] 1]]
    lappend notes [format "%s: %d decks (%d from write_path_spice, %d of our own), %d simulated in this run with %.0f s of ngspice, %d taken from the cache" \
                     $corner [llength $jobs_list] [expr {[llength [dict get $plan paths]] - [llength $failed]}] \
                     [expr {[llength $jobs_list] - [llength [dict get $plan paths]] + [llength $failed]}] \
                     [dict get $dicorel::run::last_stats simulated] $seconds \
                     [dict get $dicorel::run::last_stats cached]]

    set own {}
    set measured_paths {}
    foreach deck $all {
      if {[dict exists $deck arc]} {
        lappend own [dict get $deck arc]
      } elseif {![dict exists $deck error]} {
        lappend measured_paths [dict get $deck path]
      }
    }
    check_cover [lsort [dict keys [dict get $plan arcs]]] $measured_paths $own
    set delays [arc_delays $all $results]

    set our_plan ""
    if {$lib_dir ne ""} {
      set our_setup "package require dicorel\n[dicorel::design::link_script $corner -lib_dir $lib_dir -spef $spef]"
      set our_plan [plan_only $our_setup $corner_dir ours]
    }
    set rows [concat $rows [corner_rows $corner $delays $plan $our_plan]]
  }
  return [list $rows $notes]
}

# Arcs that neither a path nor a deck of our own measures. Fails naming them.
proc dicorel::paths::check_cover {arcs paths own} {
  set missing {}
  foreach arc [uncovered $arcs $paths] {
    if {$arc ni $own} {
      lappend missing [join $arc]
    }
  }
  if {$missing ne ""} {
    dicorel::fail 1364 "no deck measures [join $missing {, }]"
  }
  return [llength $arcs]
}
