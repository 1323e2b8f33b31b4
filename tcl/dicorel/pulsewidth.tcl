################################################################
# MINIMUM PULSE WIDTH

# Widths run from the shortest pulse that still swings rail to rail to
# 1 ns past the ramp.
proc dicorel::char::pulse_width_schedule {clock_slew data_slew share} {
  set clock_ramp [expr {$clock_slew*1e-9/$share}]
  set data_ramp [expr {$data_slew*1e-9/$share}]
  set shortest [expr {int(floor($clock_ramp/1e-12 + 1e-6)) + 1}]
  set longest [expr {$shortest + 1000}]
  set first_fall [whole_ps [expr {0.2e-9 + $clock_ramp + 2e-9}]]
  set data_change [whole_ps [expr {$first_fall + $clock_ramp + 0.5e-9}]]
  set edge [whole_ps [expr {$data_change + $data_ramp + 2e-9 + 2*$clock_ramp}]]
  return [dict create clock_ramp $clock_ramp data_ramp $data_ramp \
            first_fall $first_fall data_change $data_change edge $edge \
            stop [whole_ps [expr {$edge + $longest*1e-12 + 2*$clock_ramp + 3e-9}] 10] \
            shortest $shortest longest $longest \
            halving_limit [steps_for [expr {($longest - $shortest)*1e-12}]]]
}

# committed: the committed table's values (ns), whose widths are then
# confirmed, or "" for full searches
proc dicorel::char::pulse_width_job {ctx clock data out load table {committed ""}} {
  variable tstep
  variable pushout
  foreach name {input_threshold_pct_rise input_threshold_pct_fall} {
    if {[pct $ctx $name] != 50} {
      dicorel::fail 630 "[dict get $ctx kit_file]: pulse width search wants $name at 50, not [pct $ctx $name]"
    }
  }
  set kit [dict get $ctx kit_cell]
  set grid [dicorel::liberty::find_table $kit $clock $clock min_pulse_width $table]
  set clock_slews [dict get $grid index_1]
  set share [dict get $ctx ramp_share]
  switch -- $table {
    rise_constraint {
      set pwl {0 0 {t1s} 0 {t1s+rc} {vdd} {t1f} {vdd} {t1f+rc} 0 {t2s} 0 {t2s+rc} {vdd} {t2s+w} {vdd} {t2s+w+rc} 0}
    }
    fall_constraint {
      set pwl {0 0 {t1s} 0 {t1s+rc} {vdd} {t2s-w} {vdd} {t2s-w+rc} 0 {t2s} 0 {t2s+rc} {vdd}}
    }
    default {
      dicorel::fail 631 "min_pulse_width has no table $table"
    }
  }

  # SCHEDULE OF EACH SLEW
  set vectors {clock_ramp clock_ramps first_fall first_falls data_change data_changes
    edge edges stop stops shortest shortest longest longest halving_limit halving_limits}
  foreach vector [dict values $vectors] {
    set column($vector) {}
  }
  set points {}
  foreach clock_slew $clock_slews {
    set point [pulse_width_schedule $clock_slew [lindex $clock_slews 0] $share]
    dict for {name vector} $vectors {
      lappend column($vector) [format %.10g [dict get $point $name]]
    }
    lappend points $point
  }

  set first [lindex $points 0]
  set params [dict create \
    cell [dict get $ctx cell] corner [dict get $ctx corner] table $table clock $clock \
    models [dict get $ctx models] netlist [dict get $ctx netlist] \
    temp [dict get $ctx temp] vdd [dict get $ctx vdd] \
    clock_node [string tolower $clock] data_node [string tolower $data] \
    out_node [string tolower $out] clock_pwl $pwl \
    side_sources [flop_side_lines $ctx [list $clock $data $out]] \
    pins [dict get $ctx pins] load ${load}p \
    clock_pct [pct $ctx input_threshold_pct_rise] \
    out_rise_pct [pct $ctx output_threshold_pct_rise] \
    out_fall_pct [pct $ctx output_threshold_pct_fall] \
    pushout $pushout time_step [format %g $tstep]]
  foreach name {clock_ramp data_ramp first_fall data_change edge} {
    dict set params $name [format %.10g [dict get $first $name]]
  }
  foreach vector [array names column] {
    dict set params $vector [dicorel::deck::vector $column($vector)]
  }
  dict set params starts [dicorel::deck::vector [pulse_width_starts $points $committed]]
  set expect {}
  for {set i 1} {$i <= [llength $clock_slews]} {incr i} {
    foreach q {1 2} {
      set k [expr {100*$i + $q}]
      lappend expect lo_$k hi_$k reference_$k transients_$k
    }
  }
  set job [dict create name [job_name $ctx min_pulse_width.$table] \
            deck [dicorel::deck::expand pulse_width_search $params] \
            section [dict get $ctx section] expect $expect index_1 $clock_slews points $points]
  if {$committed ne ""} {
    dict set job confirm_width [list pulse_width_job $clock $data $out $load $table]
    dict set job committed $committed
  }
  return $job
}

# Committed widths in ps inside each slew's lattice, -1 for a full search
proc dicorel::char::pulse_width_starts {points committed} {
  set starts {}
  foreach point $points value [lindex $committed 0] {
    set start -1
    if {$value ne ""} {
      set width [expr {round($value*1000)}]
      if {$width >= [dict get $point shortest] && $width <= [dict get $point longest]} {
        set start $width
      }
    }
    lappend starts $start
  }
  return $starts
}

# Row i confirms when every Q direction passes at the committed width and
# one fails one step below. Returns the width in ps, or "".
proc dicorel::char::pulse_width_confirmed {job results i directions} {
  if {![dict exists $job confirm_width]} {
    return ""
  }
  set start [lindex [pulse_width_starts [dict get $job points] [dict get $job committed]] $i-1]
  if {$start < 0} {
    return ""
  }
  set brackets [lmap q $directions {
    set k [expr {100*$i + $q}]
    list [lindex [dict get $results lo_$k] end] [lindex [dict get $results hi_$k] end]
  }]
  expr {[confirms $brackets $start] ? $start : ""}
}

# Full searches of a cell's pulse width tables where a row did not confirm
proc dicorel::char::unconfirmed_pulse_widths {ctx jobs results} {
  set out {}
  foreach job $jobs {
    if {![dict exists $job confirm_width]} { continue }
    set arguments [lassign [dict get $job confirm_width] maker]
    set res [dict get $results [dict get $job name]]
    for {set i 1} {$i <= [llength [dict get $job index_1]]} {incr i} {
      if {[pulse_width_confirmed $job $res $i [pulse_width_directions $job]] eq ""} {
        set search [$maker $ctx {*}$arguments]
        lappend out [dict set search name "[dict get $job name].search"]
        break
      }
    }
  }
  return $out
}

# Q directions searched at each slew: both for the clock, Q falling for a
# clear pin
proc dicorel::char::pulse_width_directions {job} {
  expr {[dict exists $job directions] ? [dict get $job directions] : {1 2}}
}

# At each slew the committed width where it confirms, else the wider of
# the searched Q directions (search and search_results: the full search
# run where a row did not confirm)
proc dicorel::char::pulse_width_table {job results {search ""} {search_results ""}} {
  set directions [pulse_width_directions $job]
  set values {}
  for {set i 1} {$i <= [llength [dict get $job index_1]]} {incr i} {
    set width [pulse_width_confirmed $job $results $i $directions]
    if {$width ne ""} {
      lappend values [expr {$width/1000.0}]
      continue
    }
    set from $job
    set from_results $results
    if {[dict exists $job confirm_width] && [lindex [pulse_width_starts [dict get $job points] [dict get $job committed]] $i-1] >= 0} {
      if {$search eq ""} {
        dicorel::fail 633 "[dict get $job name]: row $i is not confirmed and was not searched"
      }
      set from $search
      set from_results $search_results
    }
    set worst ""
    foreach q $directions {
      set k [expr {100*$i + $q}]
      set lo [lindex [dict get $from_results lo_$k] end]
      set hi [lindex [dict get $from_results hi_$k] end]
      if {$hi != round($hi) || $lo != round($lo) || ![search_closed $lo $hi]} {
        dicorel::fail 632 "[dict get $from name]: search at row $i did not close on the lattice (lo $lo ps, hi $hi ps)"
      }
      if {$worst eq "" || $hi > $worst} {
        set worst $hi
      }
    }
    lappend values [expr {round($worst)/1000.0}]
  }
  return [dict create index_1 [dict get $job index_1] values [list $values]]
}

# A low pulse of a clear pin after Q was clocked high, one search a slew
proc dicorel::char::clear_pulse_width_job {ctx clock pin out load {committed ""}} {
  variable tstep
  variable pushout
  set kit [dict get $ctx kit_cell]
  set grid [dicorel::liberty::find_table $kit $pin $pin min_pulse_width fall_constraint]
  set slews [dict get $grid index_1]
  set share [dict get $ctx ramp_share]
  set vectors {clock_ramp pulse_ramps first_fall first_falls edge edges stop stops
    shortest shortest longest longest halving_limit halving_limits}
  foreach vector [dict values $vectors] {
    set column($vector) {}
  }
  set points {}
  foreach slew $slews {
    set point [pulse_width_schedule $slew $slew $share]
    dict for {name vector} $vectors {
      lappend column($vector) [format %.10g [dict get $point $name]]
    }
    lappend points $point
  }
  set first [lindex $points 0]
  set params [dict create \
    cell [dict get $ctx cell] corner [dict get $ctx corner] pin $pin \
    models [dict get $ctx models] netlist [dict get $ctx netlist] \
    temp [dict get $ctx temp] vdd [dict get $ctx vdd] \
    clock_node [string tolower $clock] pin_node [string tolower $pin] out_node [string tolower $out] \
    side_sources [flop_side_lines $ctx [list $clock $pin $out]] \
    pins [dict get $ctx pins] load ${load}p \
    pulse_pct [pct $ctx input_threshold_pct_fall] out_fall_pct [pct $ctx output_threshold_pct_fall] \
    pushout $pushout time_step [format %g $tstep] \
    pulse_ramp [format %.10g [dict get $first clock_ramp]] first_fall [format %.10g [dict get $first first_fall]] \
    edge [format %.10g [dict get $first edge]]]
  foreach vector [array names column] {
    dict set params $vector [dicorel::deck::vector $column($vector)]
  }
  dict set params starts [dicorel::deck::vector [pulse_width_starts $points $committed]]
  set expect {}
  for {set i 1} {$i <= [llength $slews]} {incr i} {
    set k [expr {100*$i + 1}]
    lappend expect lo_$k hi_$k reference_$k transients_$k
  }
  set job [dict create name [job_name $ctx min_pulse_width.$pin.fall_constraint] \
             deck [dicorel::deck::expand clear_pulse_width $params] \
             section [dict get $ctx section] expect $expect index_1 $slews points $points directions {1}]
  if {$committed ne ""} {
    dict set job confirm_width [list clear_pulse_width_job $clock $pin $out $load]
    dict set job committed $committed
  }
  return $job
}
