################################################################
# CONSTRAINT SEARCH

proc dicorel::char::steps_for {width} {
  variable resolution
  if {$width <= $resolution} {
    return 0
  }
  return [expr {int(ceil(log($width/$resolution)/log(2.0) - 1e-9))}]
}

# Offsets are whole picoseconds, so a closed bracket is exactly one step wide.
proc dicorel::char::search_closed {lo hi} {
  return [expr {$hi - $lo == 1}]
}

# Search kinds: Q start, data levels, offset sense
proc dicorel::char::search_kind {timing_type table} {
  switch -- $timing_type/$table {
    setup_rising/rise_constraint { return {sense -1 qinit 0 v0 0 v1 0 v2 1} }
    setup_rising/fall_constraint { return {sense -1 qinit 1 v0 1 v1 1 v2 0} }
    hold_rising/rise_constraint  { return {sense 1 qinit 1 v0 1 v1 0 v2 1} }
    hold_rising/fall_constraint  { return {sense 1 qinit 0 v0 0 v1 1 v2 0} }
    recovery_rising/rise_constraint { return {sense -1 qinit 0 v0 0 v1 0 v2 1} }
    removal_rising/rise_constraint  { return {sense 1 qinit 0 v0 0 v1 0 v2 1 rule 1} }
  }
  dicorel::fail 620 "no constraint search for $timing_type $table"
}

# A low enable at the measured edge keeps the stored level, so those
# checks take the still rule; qinit is the plan's stored level
proc dicorel::char::enable_search_kind {timing_type table} {
  switch -- $timing_type/$table {
    setup_rising/rise_constraint { return {sense -1 v0 1 v1 0 v2 1} }
    setup_rising/fall_constraint { return {sense -1 v0 1 v1 1 v2 0 rule 1} }
    hold_rising/rise_constraint  { return {sense 1 v0 1 v1 0 v2 1 rule 1} }
    hold_rising/fall_constraint  { return {sense 1 v0 1 v1 1 v2 0} }
  }
  dicorel::fail 620 "no enable pin search for $timing_type $table"
}

# The schedule depends on the two slews alone, so every search judges an
# offset the same way. reach is the largest offset tried either side of
# zero, in ps.
proc dicorel::char::constraint_schedule {clock_slew data_slew share} {
  set clock_ramp [expr {$clock_slew*1e-9/$share}]
  set data_ramp [expr {$data_slew*1e-9/$share}]
  set reach [expr {int(ceil(($clock_ramp + $data_ramp)/2e-12 + 1000 - 1e-6))}]
  set first_fall [whole_ps [expr {0.2e-9 + $clock_ramp + 1e-9}]]
  set data_start [whole_ps [expr {$first_fall + $clock_ramp + 1e-9}]]
  set edge [whole_ps [expr {$data_start + 2*$data_ramp + $reach*1e-12 + 1e-9}]]
  set stop [whole_ps [expr {$edge + 2*$clock_ramp + $data_ramp + $reach*1e-12 + 3e-9}] 10]
  return [dict create clock_ramp $clock_ramp data_ramp $data_ramp \
            first_fall $first_fall data_start $data_start edge $edge stop $stop \
            time_step [expr {10e-12 + ($clock_ramp + $data_ramp)/400}] \
            reach $reach halving_limit [steps_for [expr {2*$reach*1e-12}]]]
}

# A start and a probe (committed value and late sigma, ns) make a short
# search, and confirm with a start tries only the start and one step below.
# The third clock edge is placed past the stop time.
proc dicorel::char::search_entry {ctx pins label timing_type table clock_slew data_slew load {start ""} {probe ""} {vector 0} {confirm 0}} {
  lassign $pins clock pin out
  set kind [search_kind $timing_type $table]
  if {[is_flop $ctx]} {
    set plan [flop_side_plan $ctx $clock $pin $vector]
    if {[dict exists $plan stored]} {
      set kind [dict replace [enable_search_kind $timing_type $table] qinit [dict get $plan stored]]
    } elseif {[dict get $plan sense] < 0} {
      dict set kind qinit [expr {1 - [dict get $kind qinit]}]
    }
  }
  set point [constraint_schedule $clock_slew $data_slew [dict get $ctx ramp_share]]
  set vdd [dict get $ctx vdd]
  if {[dict get $kind v2] == 1} {
    set data_frac [expr {[pct $ctx input_threshold_pct_rise]/100.0}]
  } else {
    set data_frac [expr {1 - [pct $ctx input_threshold_pct_fall]/100.0}]
  }
  set out_pct [pct $ctx [expr {[dict get $kind qinit] ? "output_threshold_pct_fall" : "output_threshold_pct_rise"}]]
  set reach [dict get $point reach]

  # a rule without a delay has no growth to guess from, so it brackets
  set rule [expr {[dict exists $kind rule] ? [dict get $kind rule] : 0}]
  set mode 0
  set start_ps 0
  set probe_ps 0
  if {$start ne ""} {
    set start_ps [expr {round($start*1000)}]
    if {abs($start_ps) < $reach} {
      set mode 1
      if {$confirm} {
        set mode 3
      } elseif {$probe ne "" && $rule == 0} {
        set mode 2
        set probe_ps [expr {max(1, round($probe*1000))}]
      }
    }
  }
  set second_fall [expr {[dict get $point stop] + 1e-9}]
  return [dict replace [blank_entry $label 1] \
    clock_ramp [dict get $point clock_ramp] data_ramp [dict get $point data_ramp] load [expr {$load*1e-12}] \
    first_rise 0.2e-9 first_fall [dict get $point first_fall] second_rise [dict get $point edge] \
    second_fall $second_fall third_rise [whole_ps [expr {$second_fall + [dict get $point clock_ramp] + 1e-9}]] \
    data_start [dict get $point data_start] first_level [expr {[dict get $kind v0]*$vdd}] \
    middle_level [expr {[dict get $kind v1]*$vdd}] last_level [expr {[dict get $kind v2]*$vdd}] \
    sense [dict get $kind sense] clock_frac [expr {[pct $ctx input_threshold_pct_rise]/100.0}] \
    data_frac $data_frac stop [dict get $point stop] time_step [dict get $point time_step] \
    initial_q [dict get $kind qinit] out_level [expr {$vdd*$out_pct/100.0}] \
    reach $reach start $start_ps mode $mode probe_step $probe_ps \
    halving_limit [dict get $point halving_limit] rule $rule \
    pin $pin related_pin $clock timing_type $timing_type table $table \
    clock_slew $clock_slew data_slew $data_slew drive $pin vector $vector]
}

# Point labels, 100 row + column
proc dicorel::char::constraint_job {ctx pins load timing_type table {committed ""} {only ""} {probes ""} {vector 0} {confirm 0}} {
  lassign $pins clock pin out
  set grid [dicorel::liberty::find_table [dict get $ctx kit_cell] $pin $clock $timing_type $table]
  set entries {}
  set points {}
  set row 0
  foreach clock_slew [dict get $grid index_1] {
    incr row
    set column 0
    foreach data_slew [dict get $grid index_2] {
      incr column
      set label [expr {100*$row + $column}]
      if {$only ne "" && $label ni $only} { continue }
      set start ""
      set probe ""
      if {$committed ne ""} {
        set start [lindex $committed $row-1 $column-1]
      }
      if {$probes ne ""} {
        set probe [lindex $probes $row-1 $column-1]
      }
      set entry [search_entry $ctx $pins $label $timing_type $table $clock_slew $data_slew $load $start $probe $vector $confirm]
      lappend entries $entry
      lappend points $label [constraint_schedule $clock_slew $data_slew [dict get $ctx ramp_share]]
      if {[dict get $entry mode] > 0} {
        dict set points $label start [dict get $entry start]
      } else {
        dict set points $label start ""
      }
    }
  }
  set job [timing_job $ctx $pins $entries [constraint_name $ctx $pin $timing_type $table $vector]]
  set job [dict replace $job index_1 [dict get $grid index_1] index_2 [dict get $grid index_2] points $points]
  if {$confirm} {
    dict set job confirm [list $pins $load $timing_type $table $committed $vector]
  }
  return $job
}

# Job name of a constraint table: the pin is named unless it is the data
# or the clear pin, whose names stand as they were
proc dicorel::char::constraint_name {ctx pin timing_type table {vector 0}} {
  set name $timing_type.$table
  if {[is_flop $ctx]} {
    lassign [flop_pins $ctx] clock data
    if {$pin ne $data && $pin ne [clear_pin $ctx]} {
      append name .$pin
    }
  }
  if {$vector > 0} {
    append name .vector[expr {$vector + 1}]
  }
  return $name
}

# Point by point the larger of two constraint tables on one grid: the side
# vectors of a pin each give a table, and the written one must serve both
proc dicorel::char::worse_table {first second} {
  if {$first eq ""} {
    return $second
  }
  foreach key {index_1 index_2} {
    if {[dict get $first $key] ne [dict get $second $key]} {
      dicorel::fail 668 "constraint tables of one pin on different grids ($key [dict get $first $key] and [dict get $second $key])"
    }
  }
  set values {}
  foreach row_a [dict get $first values] row_b [dict get $second values] {
    lappend values [lmap a $row_a b $row_b {expr {max($a, $b)}}]
  }
  dict replace $first values $values
}

# Inputs with setup and hold against the clock in the kit's cell, the data
# pin first
proc dicorel::char::constrained_pins {ctx clock data} {
  set out [list $data]
  foreach pin [dict get $ctx view pins] {
    set name [dict get $pin name]
    if {[dict get $pin direction] ne "input" || $name in [list $clock $data [clear_pin $ctx]]} { continue }
    foreach group [dicorel::liberty::timing_groups [dict get $ctx kit_cell] $name] {
      if {[dict get $group related_pin] eq $clock && [dict get $group timing_type] eq "setup_rising"} {
        lappend out $name
        break
      }
    }
  }
  return $out
}

# Passing end of a closed bracket, ns
proc dicorel::char::constraint_value {job results label} {
  set lo [lindex [dict get $results lo_$label] end]
  set hi [lindex [dict get $results hi_$label] end]
  if {$hi != round($hi) || $lo != round($lo) || ![search_closed $lo $hi]} {
    dicorel::fail 621 "[dict get $job name]: search at point $label did not close on the lattice (lo $lo ps, hi $hi ps)"
  }
  return [expr {round($hi)/1000.0}]
}

proc dicorel::char::constraint_table {job results} {
  set values {}
  for {set i 1} {$i <= [llength [dict get $job index_1]]} {incr i} {
    set row {}
    for {set j 1} {$j <= [llength [dict get $job index_2]]} {incr j} {
      lappend row [constraint_value $job $results [expr {100*$i + $j}]]
    }
    lappend values $row
  }
  return [dict create index_1 [dict get $job index_1] index_2 [dict get $job index_2] values $values]
}

################################################################
# CONFIRMATION OF TWO-VECTOR TABLES

# Brackets {lo hi} in ps of searches started at one committed value:
# every one passes there and one fails a step below
proc dicorel::char::confirms {brackets start} {
  set closes 0
  foreach bracket $brackets {
    lassign $bracket lo hi
    if {$hi > $start} {
      return 0
    }
    if {$hi == $start && $lo == $start - 1} {
      set closes 1
    }
  }
  return $closes
}

proc dicorel::char::point_confirmed {searches label start} {
  set brackets [lmap search $searches {
    lassign $search job results
    list [lindex [dict get $results lo_$label] end] [lindex [dict get $results hi_$label] end]
  }]
  confirms $brackets $start
}

proc dicorel::char::unconfirmed_labels {searches} {
  set labels {}
  dict for {label point} [dict get [lindex $searches 0 0] points] {
    set start [dict get $point start]
    if {$start ne "" && ![point_confirmed $searches $label $start]} {
      lappend labels $label
    }
  }
  return $labels
}

# Committed value where confirmed, else the larger search
proc dicorel::char::vector_table {searches {fallbacks ""}} {
  lassign [lindex $searches 0] first
  if {![dict exists $first confirm]} {
    set worst {}
    foreach search $searches {
      set worst [worse_table $worst [constraint_table {*}$search]]
    }
    return $worst
  }
  set values {}
  for {set i 1} {$i <= [llength [dict get $first index_1]]} {incr i} {
    set row {}
    for {set j 1} {$j <= [llength [dict get $first index_2]]} {incr j} {
      set label [expr {100*$i + $j}]
      set start [dict get $first points $label start]
      if {$start ne "" && [point_confirmed $searches $label $start]} {
        lappend row [expr {$start/1000.0}]
        continue
      }
      set pool [expr {$start eq "" ? $searches : $fallbacks}]
      if {$pool eq ""} {
        dicorel::fail 669 "[dict get $first name]: point $label is not confirmed at $start ps and was not searched"
      }
      set worst ""
      foreach search $pool {
        set value [constraint_value {*}$search $label]
        if {$worst eq "" || $value > $worst} {
          set worst $value
        }
      }
      lappend row $worst
    }
    lappend values $row
  }
  return [dict create index_1 [dict get $first index_1] index_2 [dict get $first index_2] values $values]
}

# Searches from the committed value at the points of a cell's two-vector
# tables that did not confirm, one job a vector named NAME.search
proc dicorel::char::unconfirmed_searches {ctx jobs results} {
  set groups [dict create]
  foreach job $jobs {
    if {![dict exists $job confirm]} { continue }
    lassign [dict get $job confirm] pins load timing_type table
    dict lappend groups [list $pins $timing_type $table] [list $job [dict get $results [dict get $job name]]]
  }
  set out {}
  dict for {key searches} $groups {
    set labels [unconfirmed_labels $searches]
    if {$labels eq ""} { continue }
    foreach search $searches {
      lassign [dict get [lindex $search 0] confirm] pins load timing_type table committed vector
      set job [constraint_job $ctx $pins $load $timing_type $table $committed $labels "" $vector]
      lappend out [dict set job name "[dict get $job name].search"]
    }
  }
  return $out
}
