################################################################
# LEAKAGE

# Levels of CLK, D and Q in a leakage 'when' such as "!CLK&D&Q"
proc dicorel::char::state_levels {when names} {
  set levels [dict create]
  foreach term [split [string map {" " ""} $when] &] {
    set level 1
    if {[string index $term 0] eq "!"} {
      set level 0
      set term [string range $term 1 end]
    }
    if {$term ni $names} {
      dicorel::fail 650 "leakage state '$when' names $term, which is not one of $names"
    }
    dict set levels $term $level
  }
  foreach name $names {
    if {![dict exists $levels $name]} {
      dicorel::fail 651 "leakage state '$when' does not set $name"
    }
  }
  return $levels
}

# Inner nodes for nodesets
proc dicorel::char::inner_nodes {netlist ports} {
  set nodes {}
  foreach device [dicorel::netlist::devices $netlist] {
    if {[string match -nocase x* [lindex $device 0]]} {
      set terminals [lindex $device 1]
    } else {
      set terminals [lrange $device 1 2]
    }
    foreach node $terminals {
      if {$node ni $ports && $node ni $nodes} {
        lappend nodes $node
      }
    }
  }
  if {$nodes eq ""} {
    dicorel::fail 656 "$netlist has no inner nodes to hold a state"
  }
  foreach node $nodes {
    if {![regexp {^[A-Za-z0-9_]+$} $node]} {
      dicorel::fail 657 "$netlist: inner node '$node' is not a plain name"
    }
  }
  return [lsort -dictionary -unique [lmap node $nodes {string tolower $node}]]
}

proc dicorel::char::leakage_job {ctx clock data out} {
  variable tstep
  set states [dicorel::liberty::leakage_states [dict get $ctx kit_cell]]
  if {[llength $states] == 0} {
    dicorel::fail 652 "[dict get $ctx kit_file]: [dict get $ctx cell] lists no leakage states"
  }
  # other inputs (a clear pin) hold the state's level through store and hold
  set sides {}
  foreach port [dict get $ctx ports] {
    if {$port ni [list $clock $data] && $port ni {VGND VNB VPWR VPB} && [pin_direction $ctx $port] eq "input"} {
      lappend sides $port
    }
  }
  set clk_levels {}
  set d_levels {}
  set q_levels {}
  set side_levels [dict create]
  foreach when $states {
    set levels [state_levels $when [concat [list $clock $data $out] $sides]]
    lappend clk_levels [dict get $levels $clock]
    lappend d_levels [dict get $levels $data]
    lappend q_levels [dict get $levels $out]
    foreach side $sides {
      dict lappend side_levels $side [dict get $levels $side]
    }
  }
  # A scan or enable pin takes the level that passes D while Q is stored,
  # and moves to the state's level with D. A clear pin holds its level.
  set store [flop_side_levels $ctx $clock $data]
  set forced [dict keys [flop_forced $ctx]]
  set side_params {}
  set side_sources {}
  set side_vectors {}
  set side_alters {}
  foreach side $sides {
    set name [string tolower $side]
    if {$side in $forced} {
      lappend side_params ".param ${name}_level=0"
      lappend side_sources "VSIDE_$name $name 0 \{${name}_level*vdd\}"
    } else {
      set level [expr {[dict exists $store $side] ? [dict get $store $side] : 0}]
      lappend side_params ".param ${name}_level=0 ${name}_store=$level" \
        ".param ${name}_start=\{held ? ${name}_level*vdd : ${name}_store*vdd\}"
      lappend side_sources "VSIDE_$name $name 0 PWL(0 \{${name}_start\} 3n \{${name}_start\} 3.05n \{${name}_level*vdd\})"
    }
    lappend side_vectors "compose ${name}_levels values [dict get $side_levels $side]"
    lappend side_alters "  let side = ${name}_levels\[k\]" "  alterparam ${name}_level = \$&side"
  }

  set nodes [inner_nodes [dict get $ctx netlist] [dict get $ctx ports]]
  set seed_params {}
  set nodesets {}
  set index 0
  foreach node $nodes {
    incr index
    lappend seed_params seed_$index=0
    lappend nodesets "v(x1.$node)=\{seed_$index\}"
  }

  set params [dict create \
    cell [dict get $ctx cell] corner [dict get $ctx corner] \
    models [dict get $ctx models] netlist [dict get $ctx netlist] \
    temp [dict get $ctx temp] vdd [dict get $ctx vdd] \
    clock_node [string tolower $clock] data_node [string tolower $data] out_node [string tolower $out] \
    pins [dict get $ctx pins] clk_levels $clk_levels d_levels $d_levels q_levels $q_levels \
    side_params [join $side_params \n] side_sources [join $side_sources \n] \
    side_vectors [join $side_vectors \n] side_alters [join $side_alters \n] \
    seed_params [continued $seed_params] nodesets [continued $nodesets] inner_nodes $nodes \
    tstep [format %g $tstep] store_time 10n]
  set expect {}
  for {set n 1} {$n <= [llength $states]} {incr n} {
    lappend expect supply_current_$n q_$n
  }
  return [dict create name [job_name $ctx leakage] \
            deck [dicorel::deck::expand leakage $params] \
            section [dict get $ctx section] expect $expect \
            states $states q_levels $q_levels]
}

# SPICE continuation lines
proc dicorel::char::continued {words} {
  set lines {}
  for {set i 0} {$i < [llength $words]} {incr i 4} {
    lappend lines [join [lrange $words $i [expr {$i + 3}]] " "]
  }
  return [join $lines "\n+ "]
}

# Power of state n from its supply current, in the header's leakage unit
proc dicorel::char::state_power {ctx job results n when} {
  set unit [dict get $ctx header leakage_power_unit]
  if {![regexp {^1(nW|pW|uW|mW)$} $unit -> prefix]} {
    dicorel::fail 653 "[dict get $ctx kit_file]: leakage_power_unit '$unit' is not handled"
  }
  set current [expr {-[lindex [dict get $results supply_current_$n] end]}]
  if {$current <= 0} {
    dicorel::fail 655 "[dict get $job name]: supply current in state '$when' is not positive ($current A)"
  }
  return [dict create when $when value [expr {$current*[dict get $ctx vdd]*[dict get {pW 1e12 nW 1e9 uW 1e6 mW 1e3} $prefix]}]]
}

# Leakage in the header unit
proc dicorel::char::leakage {ctx job results} {
  set vdd [dict get $ctx vdd]
  set out {}
  set n 0
  foreach when [dict get $job states] q [dict get $job q_levels] {
    incr n
    set qv [lindex [dict get $results q_$n] end]
    if {abs($qv - $q*$vdd) > 0.1*$vdd} {
      dicorel::fail 654 "[dict get $job name]: state '$when' did not hold Q at $q (Q = $qv V)"
    }
    lappend out [state_power $ctx $job $results $n $when]
  }
  return $out
}
