namespace eval dicorel::paths {
  variable max_step 2p        ;# in place of write_path_spice's 0.1 ps step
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

  # ARRIVAL AND SLEW AT THE ENDPOINT
  set td [format %.6g [expr {$launch - $ramp}]]
  set source_node [dict get $deck source node]
  set first_edge [dict get $first edge]
  set endpoint [lindex $points end]
  set end_pin [dict get $endpoint pin]
  set end_edge [dict get $endpoint edge]
  lappend measures [endpoint_measures $source_node $first_edge $end_pin $end_edge $td $vdd [dict get $setting thresholds]]
  lappend expect arrival endpoint_slew
  set stop [lindex $new_points end-1]
  set params [dict create title [dict get $deck title] models [dict get $setting models] \
    subckts_file [lindex [dict get $deck includes] end] temp [dict get $setting temp] \
    source $source stages [join $stage_lines \n] subckts $subckt_text \
    stop [format %.6g $stop] max_step $max_step measures [join $measures \n]]
  return [dict create text [dicorel::deck::expand path_deck $params] expect $expect \
            stages $measured checks [dict create ramp $ramp receivers $receivers \
                                       capacitors $capacitors launch $launch]]
}

# Path delay and endpoint slew measures; the slew comes out times the derate
proc dicorel::paths::endpoint_measures {source source_edge endpoint edge td vdd thresholds} {
  set source_level [expr {$vdd*[dict get $thresholds input_$source_edge]/100.0}]
  set level [expr {$vdd*[dict get $thresholds input_$edge]/100.0}]
  set lower [expr {$vdd*[dict get $thresholds slew_lower_$edge]/100.0}]
  set upper [expr {$vdd*[dict get $thresholds slew_upper_$edge]/100.0}]
  if {$edge eq "fall"} {
    lassign [list $upper $lower] lower upper
  }
  set lines {}
  lappend lines "meas tran arrival trig v($source) val=[format %.6g $source_level] td=$td $source_edge=1 targ v($endpoint) val=[format %.6g $level] td=$td $edge=1"
  lappend lines "meas tran endpoint_slew trig v($endpoint) val=[format %.6g $lower] td=$td $edge=1 targ v($endpoint) val=[format %.6g $upper] td=$td $edge=1"
  return [join $lines \n]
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
