################################################################
# LEAKAGE

# Each state is solved at the first two gmins and, until two neighbours
# agree, a decade lower each time. The list stops at 1e-19 because there
# gmin's current per node (about 0.2 aA) sits far below the supply
# current's own resolution in double precision (7 aA steps at the cold
# corner), so lower decades compare roundoff with roundoff. The flops'
# operating points do not converge from their seeds below 1e-16 at the
# cold corner, so the list starts a decade above the decks' own gmin.
namespace eval dicorel::char {
  variable leakage_gmins {1e-15 1e-16 1e-17 1e-18 1e-19}
  variable leakage_agreement 0.05
  variable unsettled_leakage {}
}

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
  variable leakage_gmins
  variable leakage_agreement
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
    tstep [format %g $tstep] store_time 10n gmins [join $leakage_gmins " "] agreement $leakage_agreement]
  set expect {}
  foreach reading [reading_indices [llength $states] 1 2] {
    lappend expect supply_current_$reading q_$reading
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

# Result indices of states first to last, 100 a state and one a gmin
proc dicorel::char::reading_indices {last {first 1} {count 0}} {
  variable leakage_gmins
  if {$count == 0} {
    set count [llength $leakage_gmins]
  }
  set out {}
  for {set n $first} {$n <= $last} {incr n} {
    for {set g 1} {$g <= $count} {incr g} {
      lappend out [expr {100*$n + $g}]
    }
  }
  return $out
}

# Readings of state n, one a gmin down to the deck's last, in amperes
# drawn from the supply
proc dicorel::char::state_readings {job results n when} {
  variable leakage_gmins
  set readings {}
  for {set g 1} {$g <= [llength $leakage_gmins]} {incr g} {
    set name supply_current_[expr {100*$n + $g}]
    if {![dict exists $results $name]} { break }
    set current [expr {-[lindex [dict get $results $name] end]}]
    if {$current <= 0} {
      dicorel::fail 655 "[dict get $job name]: supply current in state '$when' is not positive ($current A\
        at gmin [lindex $leakage_gmins $g-1])"
    }
    lappend readings $current
  }
  if {[llength $readings] < 2} {
    dicorel::fail 658 "[dict get $job name]: state '$when' has [llength $readings] leakage readings, and two are the least"
  }
  return $readings
}

# The deck stops at the first two neighbouring readings that agree, and
# the lower gmin's reading is written. A state read at every gmin without
# such a pair never settled.
proc dicorel::char::settled_reading {readings {where "leakage"}} {
  variable leakage_gmins
  variable leakage_agreement
  set count [llength $readings]
  if {$count < 2 || $count > [llength $leakage_gmins]} {
    dicorel::fail 658 "$where: $count leakage readings for gmins [join $leakage_gmins {, }]"
  }
  for {set g 1} {$g < $count} {incr g} {
    set higher [lindex $readings $g-1]
    set lower [lindex $readings $g]
    if {abs($higher - $lower) <= $leakage_agreement*$lower} {
      if {$g + 1 < $count} {
        dicorel::fail 658 "$where: readings go on past gmin [lindex $leakage_gmins $g], where two already agree"
      }
      return [dict create settled 1 current $lower gmin [lindex $leakage_gmins $g]]
    }
  }
  if {$count < [llength $leakage_gmins]} {
    dicorel::fail 658 "$where: readings stop at gmin [lindex $leakage_gmins $count-1] with no two agreeing"
  }
  return [dict create settled 0]
}

# Power of state n in the header's leakage unit, or the readings of a
# state that never settled
proc dicorel::char::state_power {ctx job results n when} {
  variable leakage_gmins
  set unit [dict get $ctx header leakage_power_unit]
  if {![regexp {^1(nW|pW|uW|mW)$} $unit -> prefix]} {
    dicorel::fail 653 "[dict get $ctx kit_file]: leakage_power_unit '$unit' is not handled"
  }
  set scale [expr {[dict get $ctx vdd]*[dict get {pW 1e12 nW 1e9 uW 1e6 mW 1e3} $prefix]}]
  set readings [state_readings $job $results $n $when]
  set powers [lmap current $readings {expr {$current*$scale}}]
  set reading [settled_reading $readings "[dict get $job name] state '$when'"]
  set state [dict create when $when readings $powers gmins [lrange $leakage_gmins 0 [llength $readings]-1] \
               settled [dict get $reading settled]]
  if {[dict get $reading settled]} {
    dict set state value [expr {[dict get $reading current]*$scale}]
    dict set state gmin [dict get $reading gmin]
  }
  return $state
}

# Written states and their mean; a state that never settled is left out
# and kept for its pending row
proc dicorel::char::written_leakage {ctx states} {
  variable unsettled_leakage
  set written {}
  set total 0.0
  foreach state $states {
    if {![dict get $state settled]} {
      lappend unsettled_leakage [list [dict get $ctx corner] [dict get $ctx cell] [dict get $state when] \
                                   [dict get $state gmins] [dict get $state readings] \
                                   [dict get $ctx header leakage_power_unit]]
      continue
    }
    lappend written [dict create when [dict get $state when] value [dict get $state value]]
    set total [expr {$total + [dict get $state value]}]
  }
  if {$written eq ""} {
    dicorel::fail 659 "[dict get $ctx corner] [dict get $ctx cell]: no leakage state settled over gmin\
      [join [dict get [lindex $states 0] gmins] {, }]"
  }
  return [list $written [expr {$total/[llength $written]}]]
}

# Pending rows of the states left out
proc dicorel::char::leakage_rows {unsettled} {
  set rows [dict create]
  foreach entry $unsettled {
    lassign $entry corner cell when gmins readings unit
    set pairs [lmap gmin $gmins reading $readings {format "%.4g at %s" $reading $gmin}]
    dict set rows leakage:$corner/$cell/$when "left out: its reading never settled within\
      [format %.0f [expr {100*$dicorel::char::leakage_agreement}]]% over a decade of gmin\
      (in [string range $unit 1 end], [join $pairs {, }])"
  }
  return $rows
}

# Listed leakage rows against the states left out: problems
proc dicorel::char::leakage_row_problems {pending rows} {
  set listed [dict create]
  set number 0
  foreach line [split [dicorel::read_file $pending] \n] {
    incr number
    if {![string match leakage:* $line]} { continue }
    if {![regexp {^(leakage:\S+)\s+(\S.*)$} $line -> key reason]} {
      dicorel::fail 1817 "$pending line $number: a leakage row is leakage:CORNER/CELL/WHEN and a reason"
    }
    dict set listed $key [string trim $reason]
  }
  set problems {}
  dict for {key reason} $rows {
    if {![dict exists $listed $key]} {
      lappend problems "$key: $reason, and no pending row lists it (run make lib)"
    } elseif {[dict get $listed $key] ne $reason} {
      lappend problems "$key is listed as '[dict get $listed $key]', and this build gives '$reason' (run make lib)"
    }
  }
  dict for {key reason} $listed {
    if {![dict exists $rows $key]} {
      lappend problems "$key is listed, but the state now settles and is written: run make lib"
    }
  }
  return $problems
}

# Leakage in the header unit
proc dicorel::char::leakage {ctx job results} {
  set vdd [dict get $ctx vdd]
  set out {}
  set n 0
  foreach when [dict get $job states] q [dict get $job q_levels] {
    incr n
    foreach reading [reading_indices $n $n] gmin $dicorel::char::leakage_gmins {
      if {![dict exists $results q_$reading]} { break }
      set qv [lindex [dict get $results q_$reading] end]
      if {abs($qv - $q*$vdd) > 0.1*$vdd} {
        dicorel::fail 654 "[dict get $job name]: state '$when' did not hold Q at $q at gmin $gmin (Q = $qv V)"
      }
    }
    lappend out [state_power $ctx $job $results $n $when]
  }
  return $out
}
