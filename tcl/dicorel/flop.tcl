################################################################
# TIMING DECK

# Entry key and deck vector
namespace eval dicorel::char {
  variable entry_vectors {
    label labels kind kinds clock_ramp clock_ramps data_ramp data_ramps load loads
    first_rise first_rises first_fall first_falls second_rise second_rises
    second_fall second_falls third_rise third_rises data_start data_starts
    first_level first_levels middle_level middle_levels last_level last_levels
    sense senses clock_frac clock_fracs data_frac data_fracs offset offsets
    stop stops time_step time_steps initial_q initial_q out_level out_levels
    reach reaches start starts mode modes probe_step probe_steps halving_limit halving_limits
  }
  variable guess_limit 8      ;# guessed offsets before a search halves
  variable growth_floor 0.005 ;# clock to Q growth below this is noise to a guess
}

# An edge time that needs more than six digits stops the deck, because
# alterparam prints only six.
proc dicorel::char::check_six_digits {value what} {
  if {$value != 0 && abs([format %.6g $value] - $value) > 1e-9*abs($value)} {
    dicorel::fail 612 "$what [format %.12g $value] s does not pass through six digits"
  }
  return $value
}

# One deck, one instance, many entries
proc dicorel::char::timing_job {ctx pins entries what} {
  variable entry_vectors
  variable pushout
  variable widen_limit
  variable guess_limit
  variable growth_floor
  lassign $pins clock data out

  # entries that all drive one input make it the deck's data pin
  set drives [lsort -unique [lmap entry $entries {entry_drive $entry $data}]]
  if {[llength $drives] == 1} {
    set data [lindex $drives 0]
    set pins [list $clock $data $out]
  }
  foreach {key vector} $entry_vectors {
    set column($vector) {}
  }
  set expect {}
  foreach entry $entries {
    foreach {key vector} $entry_vectors {
      set value [dict get $entry $key]
      if {$key in {first_rise first_fall second_rise second_fall third_rise data_start offset}} {
        check_six_digits $value "[dict get $ctx cell] entry [dict get $entry label] $key"
      }
      lappend column($vector) [format %.12g $value]
    }
    set label [dict get $entry label]
    if {[dict get $entry kind] == 0} {
      foreach table {cell_rise cell_fall rise_transition fall_transition} {
        lappend expect ${table}_$label
      }
    } elseif {[dict get $entry kind] == 2} {
      lappend expect cell_fall_$label fall_transition_$label
    } else {
      lappend expect lo_$label hi_$label reference_$label transients_$label
    }
  }

  set vdd [dict get $ctx vdd]
  set params [dict create \
    cell [dict get $ctx cell] corner [dict get $ctx corner] \
    models [dict get $ctx models] netlist [dict get $ctx netlist] options [options $ctx] \
    temp [dict get $ctx temp] vdd $vdd pins [dict get $ctx pins] \
    clock_node [string tolower $clock] out_node [string tolower $out] \
    side_sources [flop_side_lines $ctx $pins [entry_vector [lindex $entries 0]]] count [llength $entries] \
    clock_pct [pct $ctx input_threshold_pct_rise] \
    output_rise_pct [pct $ctx output_threshold_pct_rise] \
    output_fall_pct [pct $ctx output_threshold_pct_fall] \
    slew_lower_rise_pct [pct $ctx slew_lower_threshold_pct_rise] \
    slew_upper_rise_pct [pct $ctx slew_upper_threshold_pct_rise] \
    slew_lower_fall_pct [pct $ctx slew_lower_threshold_pct_fall] \
    slew_upper_fall_pct [pct $ctx slew_upper_threshold_pct_fall] \
    pushout $pushout widen_limit $widen_limit guess_limit $guess_limit growth_floor $growth_floor]
  foreach vector [array names column] {
    dict set params $vector [dicorel::deck::vector $column($vector)]
  }
  dict for {name text} [timing_blocks $ctx $entries $data $out] {
    dict set params $name $text
  }
  lassign [clock_source $ctx $clock $data $entries] source edge_rise
  dict set params clock_source $source
  dict set params edge_rise $edge_rise
  dict set params data_source "VDATA [string tolower $data] 0 PWL(0 {v0} {ta} {v0} {ta+rd} {v1} {tb} {v1} {tb+rd} {v2})"
  dict set params entry_settings ""
  if {[mixed $ctx $clock $data $entries]} {
    set params [mixed_params $ctx $clock $data $entries $params]
  }
  return [dict create name [job_name $ctx $what] \
            deck [dicorel::deck::expand timing $params] \
            section [dict get $ctx section] expect $expect entries $entries]
}

# Optional deck blocks; empty ones keep older decks' fingerprints
proc dicorel::char::timing_blocks {ctx entries data out} {
  set out_node [string tolower $out]
  set vdd [dict get $ctx vdd]
  set blocks [dict create rule_vectors "" clear_levels "" rule_state "" clear_points "" still_rule "" confirm_stop ""]
  set kinds [lmap entry $entries {dict get $entry kind}]
  set rules [lmap entry $entries {dict get $entry rule}]
  if {2 in $kinds} {
    dict set blocks clear_levels "let vdata_fall = $vdd*[pct $ctx input_threshold_pct_fall]/100"
    # clear points always drive the clear pin
    set clear [expr {[is_flop $ctx] && [clear_pin $ctx] ne "" ? [clear_pin $ctx] : $data}]
    dict set blocks clear_points [dicorel::deck::expand timing_clear \
                                    [dict create data_node [string tolower $clear] out_node $out_node]]
  }
  if {3 in [lmap entry $entries {dict get $entry mode}]} {
    dict set blocks confirm_stop [string trimright [dicorel::deck::read_template timing_confirm]]
  }
  if {1 in $rules} {
    dict set blocks rule_vectors "compose rules values [dicorel::deck::vector $rules]"
    dict set blocks rule_state "let tfrom = 0\nlet qmax = 0\nlet qmin = 0"
    dict set blocks still_rule [dicorel::deck::expand timing_still [dict create out_node $out_node vdd $vdd]]
  }
  return $blocks
}

# The clock of a timing deck and the count of the measured rising edge.
# Searches of a clear pin start from the operating point in clear, with no
# clock pulse before the measured edge, because a pulse under clear leaves
# charge on inner stack nodes that the operating point holds at 0 V.
# dfrtp_4's hot removal at CLK 500 ps moved from 328 ps to between 360 and
# 400 ps without that pulse, and signoff starts from the operating point.
proc dicorel::char::clock_source {ctx clock data entries} {
  set node [string tolower $clock]
  if {[is_flop $ctx] && $data eq [clear_pin $ctx] && 1 in [lmap entry $entries {dict get $entry kind}]} {
    return [list "VCLK $node 0 PWL(0 0 {t2s} 0 {t2s+rc} {vdd} {t2f} {vdd} {t2f+rc} 0 {t3s} 0 {t3s+rc} {vdd})" 1]
  }
  return [list "VCLK $node 0 PWL(0 0 {t1s} 0 {t1s+rc} {vdd} {t1f} {vdd} {t1f+rc} 0 {t2s} 0 {t2s+rc} {vdd}\n+ {t2f} {vdd} {t2f+rc} 0 {t3s} 0 {t3s+rc} {vdd})" 2]
}

################################################################
# ENTRIES OF SEVERAL DRIVEN PINS

# Each entry drives one input: its own drive key, or the job's data pin.
# A clear pin's search wants no clock pulse before its edge (clock_source).
proc dicorel::char::entry_drive {entry data} {
  if {[dict exists $entry drive] && [dict get $entry drive] ne ""} {
    return [dict get $entry drive]
  }
  return $data
}

proc dicorel::char::entry_vector {entry} {
  expr {[dict exists $entry vector] ? [dict get $entry vector] : 0}
}

proc dicorel::char::entry_pulse {ctx entry data} {
  expr {!([is_flop $ctx] && [entry_drive $entry $data] eq [clear_pin $ctx] && [dict get $entry kind] == 1)}
}

proc dicorel::char::mixed {ctx clock data entries} {
  set drives [lsort -unique [lmap entry $entries {entry_drive $entry $data}]]
  set pulses [lsort -unique [lmap entry $entries {entry_pulse $ctx $entry $data}]]
  set vectors [lsort -unique [lmap entry $entries {entry_vector $entry}]]
  expr {[llength $drives] > 1 || [llength $pulses] > 1 || [llength $vectors] > 1}
}

# Sources and clock set by entry
proc dicorel::char::mixed_params {ctx clock data entries params} {
  set vdd [dict get $ctx vdd]
  set drives [lsort -unique [lmap entry $entries {entry_drive $entry $data}]]
  set inputs [lmap port [dict get $ctx ports] {
    expr {$port ne $clock && $port ni {VGND VNB VPWR VPB} && [pin_direction $ctx $port] eq "input" ? $port : [continue]}
  }]
  foreach port $inputs {
    if {$port ni $drives} {
      dicorel::fail 665 "[dict get $ctx cell]: input $port is driven by no entry of a deck that mixes driven pins"
    }
  }

  # Side pins of an enable search that move after the first edge
  set plans [dict create]
  set toggled {}
  foreach entry $entries {
    set drive [entry_drive $entry $data]
    set key [list $drive [entry_vector $entry]]
    if {[dict exists $plans $key]} { continue }
    set plan [flop_side_plan $ctx $clock $drive [entry_vector $entry]]
    dict set plans $key $plan
    if {![dict exists $plan load]} { continue }
    dict for {pin level} [dict get $plan load] {
      if {$level != [dict get $plan levels $pin] && $pin ni $toggled} {
        lappend toggled $pin
      }
    }
  }

  # SOURCES
  set lines [list ".param c1=1"]
  foreach pin $drives {
    set name [string tolower $pin]
    lappend lines ".param on_$name=0 side_$name=0"
    set levels {}
    foreach level {v0 v1 v2} {
      lappend levels "{on_$name*$level + (1 - on_$name)*side_$name}"
    }
    lassign $levels first middle last
    if {$pin in $toggled} {
      lappend lines ".param toggle_$name=0"
      lappend lines "VDATA_$name ${name}_base 0 PWL(0 $first {ta} $first {ta+rd} $middle {tb} $middle {tb+rd} $last)"
      lappend lines "VTOGGLE_$name $name ${name}_base PWL(0 0 {ta+rd} 0 {ta+2*rd} {toggle_$name})"
    } else {
      lappend lines "VDATA_$name $name 0 PWL(0 $first {ta} $first {ta+rd} $middle {tb} $middle {tb+rd} $last)"
    }
  }
  dict set params data_source [join $lines \n]
  dict set params side_sources ""
  set node [string tolower $clock]
  dict set params clock_source "VCLK $node 0 PWL(0 0 {t1s} 0 {t1s+rc} {c1*vdd} {t1f} {c1*vdd} {t1f+rc} 0 {t2s} 0 {t2s+rc} {vdd}\n+ {t2f} {vdd} {t2f+rc} 0 {t3s} 0 {t3s+rc} {vdd})"
  dict set params edge_rise {$&edge_rise}

  # VECTORS AND SETTINGS BY ENTRY
  set columns [dict create c1s {} edge_rises {}]
  foreach entry $entries {
    set drive [entry_drive $entry $data]
    set pulse [entry_pulse $ctx $entry $data]
    dict lappend columns c1s $pulse
    dict lappend columns edge_rises [expr {$pulse ? 2 : 1}]
    set plan [dict get $plans [list $drive [entry_vector $entry]]]
    set sides [dict get $plan levels]
    set load [expr {[dict exists $plan load] ? [dict get $plan load] : $sides}]
    foreach pin $drives {
      set name [string tolower $pin]
      set after [expr {[dict exists $sides $pin] ? [dict get $sides $pin] : 0}]
      set before [expr {[dict exists $load $pin] ? [dict get $load $pin] : $after}]
      dict lappend columns on_${name}s [expr {$pin eq $drive}]
      dict lappend columns side_${name}s [expr {$before*$vdd}]
      if {$pin in $toggled} {
        dict lappend columns toggle_${name}s [expr {$pin eq $drive ? 0 : ($after - $before)*$vdd}]
      }
    }
  }
  set vectors {}
  set settings [list "  let edge_rise = edge_rises\[i\]" "  let value = c1s\[i\]" "  alterparam c1 = \$&value"]
  dict for {vector values} $columns {
    lappend vectors "compose $vector values [dicorel::deck::vector $values]"
    if {$vector in {c1s edge_rises}} { continue }
    set parameter [string range $vector 0 end-1]
    lappend settings "  let value = $vector\[i\]" "  alterparam $parameter = \$&value"
  }
  dict set params rule_vectors [string trim "[dict get $params rule_vectors]\n[join $vectors \n]"]
  dict set params rule_state [string trim "[dict get $params rule_state]\nlet edge_rise = 0"]
  dict set params entry_settings [join $settings \n]
  return $params
}

proc dicorel::char::blank_entry {label kind} {
  variable entry_vectors
  set entry [dict create]
  foreach {key vector} $entry_vectors {
    dict set entry $key 0
  }
  return [dict replace $entry label $label kind $kind rule 0]
}

################################################################
# SIDE PINS OF A FLOP

# Side levels of a deck that drives pin: those of its first side plan
proc dicorel::char::flop_side_levels {ctx clock pin} {
  if {![dict exists $ctx view ff]} {
    return [dict create]
  }
  set plan [flop_side_plan $ctx $clock $pin]
  return [dict get $plan levels]
}

proc dicorel::char::flop_side_plan {ctx clock pin {vector 0}} {
  set plans [flop_side_plans $ctx $clock $pin]
  if {$vector < 0 || $vector >= [llength $plans]} {
    dicorel::fail 667 "[dict get $ctx cell]: $pin has no side vector $vector"
  }
  lindex $plans $vector
}

# Side plans {levels sense ?stored load?}, one for each sense in which Q
# can follow pin, so that a table is the worse of the two
proc dicorel::char::flop_side_plans {ctx clock pin} {
  set cell [dict get $ctx cell]
  set ff [dict get $ctx view ff]
  set forced [flop_forced $ctx]
  set inactive [dict create]
  dict for {name entry} $forced {
    dict set inactive $name [lindex $entry 0]
  }
  set next [dict get $ff next_state]
  set state [dict get $ff state]
  set where "cell $cell next_state"
  set free {}
  foreach port [dict get $ctx ports] {
    if {$port in [list $clock $pin] || $port in {VGND VNB VPWR VPB} || [dict exists $forced $port]} { continue }
    if {[pin_direction $ctx $port] eq "input"} {
      lappend free $port
    }
  }

  # CLOCK DRIVEN: THE OTHER INPUTS STAY LOW
  if {$pin eq $clock} {
    return [list [dict create levels $inactive sense 1]]
  }

  # CLEAR OR PRESET SEARCHED: NEXT STATE OPPOSES THE FORCED LEVEL
  if {[dict exists $forced $pin]} {
    set wanted [expr {1 - [lindex [dict get $forced $pin] 1]}]
    foreach levels [dicorel::paths::assignments $free] {
      set all [dict merge $inactive $levels]
      dict unset all $pin
      if {[next_for_states $next $state $all $where] eq [list $wanted $wanted]} {
        return [list [dict create levels $all sense 1]]
      }
    }
    dicorel::fail 666 "$cell: no levels of [join $free {, }] set the next state against $pin"
  }

  # PIN PASSES WHATEVER THE STATE, EACH SENSE
  set plans [dict create]
  foreach levels [dicorel::paths::assignments $free] {
    set all [dict merge $inactive $levels]
    set low [next_for_states $next $state [dict merge $all [list $pin 0]] $where]
    set high [next_for_states $next $state [dict merge $all [list $pin 1]] $where]
    foreach {sense wanted_low wanted_high} {1 {0 0} {1 1} -1 {1 1} {0 0}} {
      if {$low eq $wanted_low && $high eq $wanted_high && ![dict exists $plans $sense]} {
        dict set plans $sense [dict create levels $all sense $sense]
      }
    }
  }
  if {[dict size $plans] > 0} {
    return [lmap sense {1 -1} {expr {[dict exists $plans $sense] ? [dict get $plans $sense] : [continue]}}]
  }

  # ENABLE PIN: PASSES OVER ONE STORED LEVEL, LOADED AT THE FIRST EDGE
  set out {}
  foreach stored {0 1} {
    set found 0
    foreach levels [dicorel::paths::assignments $free] {
      set all [dict merge $inactive $levels]
      if {[dicorel::paths::evaluate $next [dict merge $all [list $pin 0 $state $stored]] $where] != $stored
          || [dicorel::paths::evaluate $next [dict merge $all [list $pin 1 $state $stored]] $where] == $stored} {
        continue
      }
      foreach load [dicorel::paths::assignments $free] {
        set first [dict merge $inactive $load [list $pin 1]]
        if {[next_for_states $next $state $first $where] eq [list $stored $stored]} {
          lappend out [dict create levels $all sense [expr {$stored ? -1 : 1}] stored $stored \
                         load [dict merge $inactive $load]]
          set found 1
          break
        }
      }
      if {$found} { break }
    }
  }
  if {$out eq ""} {
    dicorel::fail 666 "$cell: no levels of [join $free {, }] make the next state follow $pin"
  }
  return $out
}

# Clear and preset pins: pin -> {inactive level, forced state}
proc dicorel::char::flop_forced {ctx} {
  set forced [dict create]
  foreach {key value} {clear 0 preset 1} {
    if {![dict exists $ctx view ff $key]} { continue }
    set expression [dict get $ctx view ff $key]
    if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $expression -> bar name]} {
      dicorel::fail 662 "[dict get $ctx cell]: $key '$expression' is not one pin or its inverse"
    }
    dict set forced $name [list [expr {$bar eq "!" ? 1 : 0}] $value]
  }
  return $forced
}

# Next state with the stored state low, then high
proc dicorel::char::next_for_states {next state levels where} {
  lmap stored {0 1} {dicorel::paths::evaluate $next [dict merge $levels [list $state $stored]] $where}
}

# Sources of every other input of a timing deck, at its side level or low
proc dicorel::char::flop_side_lines {ctx pins {vector 0}} {
  lassign $pins clock pin out
  if {![dict exists $ctx view]} {
    return ""
  }
  set plan [flop_side_plan $ctx $clock $pin $vector]
  set load [expr {[dict exists $plan load] ? [dict get $plan load] : {}}]
  side_sources $ctx [list $clock $pin] [dict get $plan levels] $load
}

################################################################
# CLOCK TO Q

# The period has a 2 ns floor to keep D's lead of 0.3 periods above the
# setup time of mismatch samples at the cold corner. The largest time step
# shrinks with the load so that a 20 ps output edge gets a few ps.
proc dicorel::char::clk_to_q_schedule {slew load share {grain 1}} {
  variable tstep
  set ramp [expr {$slew*1e-9/$share}]
  set capacitance [expr {$load*1e-12}]
  set period [whole_ps [expr {2e-9 + 3*$ramp + $capacitance*4e4}] $grain]
  return [dict create ramp $ramp load $capacitance period $period \
            stop [whole_ps [expr {3*$period + 3*$ramp + 2e-9 + $capacitance*2e4}] [expr {max(10, $grain)}]] \
            time_step [expr {min(1e-12 + $capacitance*2e3, $tstep)}]]
}

# Grain of a cell's delay point schedule, in ps
proc dicorel::char::schedule_grain {ctx} {
  set cell [dict get $ctx cell]
  if {[dict exists $dicorel::schedule_grains $cell]} {
    return [dict get $dicorel::schedule_grains $cell]
  }
  return 1
}

# D high from 1.7 to 2.7 periods
proc dicorel::char::delay_entry {ctx pins label slew load} {
  lassign $pins clock data out
  set point [clk_to_q_schedule $slew $load [dict get $ctx ramp_share] [schedule_grain $ctx]]
  set period [dict get $point period]
  set vdd [dict get $ctx vdd]
  return [dict replace [blank_entry $label 0] \
    clock_ramp [dict get $point ramp] data_ramp [dict get $point ramp] load [dict get $point load] \
    first_rise $period first_fall [expr {1.5*$period}] second_rise [expr {2*$period}] \
    second_fall [expr {2.5*$period}] third_rise [expr {3*$period}] \
    data_start [expr {1.7*$period}] first_level 0 middle_level $vdd last_level 0 \
    sense 1 clock_frac 0 data_frac 0 offset [expr {0.7*$period}] \
    stop [dict get $point stop] time_step [dict get $point time_step] \
    pin $out related_pin $clock slew $slew load_index $load drive $data]
}

proc dicorel::char::check_delay_indices {ctx clock out {timing_type rising_edge}} {
  set kit [dict get $ctx kit_cell]
  set tables [dicorel::writer::delay_tables $timing_type]
  set first [dicorel::liberty::find_table $kit $out $clock $timing_type [lindex $tables 0]]
  foreach table [lrange $tables 1 end] {
    set t [dicorel::liberty::find_table $kit $out $clock $timing_type $table]
    if {[dict get $t index_1] ne [dict get $first index_1] || [dict get $t index_2] ne [dict get $first index_2]} {
      dicorel::fail 610 "[dict get $ctx cell]: $table of $out has other indices than [lindex $tables 0]"
    }
  }
  return $first
}

# points: optional {slews loads} in place of the kit's indices
proc dicorel::char::clk_to_q_job {ctx pins {points ""} {what clk_to_q}} {
  lassign $pins clock data out
  grid_job $ctx $pins $clock rising_edge delay_entries $points $what
}

proc dicorel::char::delay_entries {ctx pins label slew load} {
  list [delay_entry $ctx $pins $label $slew $load]
}

# A delay arc over its grid, a point's entries made by maker; the job keeps
# its tables
proc dicorel::char::grid_job {ctx pins related timing_type maker points what} {
  lassign $pins clock pin out
  set grid [check_delay_indices $ctx $related $out $timing_type]
  set slews [dict get $grid index_1]
  set loads [dict get $grid index_2]
  if {$points ne ""} {
    lassign $points slews loads
  }
  set entries {}
  set row 0
  foreach slew $slews {
    incr row
    set column 0
    foreach load $loads {
      incr column
      lappend entries {*}[$maker $ctx $pins [expr {100*$row + $column}] $slew $load]
    }
  }
  set job [timing_job $ctx $pins $entries $what]
  return [dict replace $job index_1 $slews index_2 $loads tables [dicorel::writer::delay_tables $timing_type]]
}

proc dicorel::char::job_tables {job} {
  if {[dict exists $job tables]} {
    return [dict get $job tables]
  }
  return [dicorel::writer::delay_tables combinational]
}

# One point in ns, transitions derated; a point with a twin entry takes the
# greater of the two in each table
proc dicorel::char::delay_values {ctx job results label} {
  set derate [dict get $ctx header slew_derate_from_library]
  set labels [list $label]
  set entries [expr {[dict exists $job entries] ? [dict get $job entries] : {}}]
  foreach entry $entries {
    if {[dict get $entry label] == $label && [dict exists $entry twin]} {
      lappend labels [dict get $entry twin]
    }
  }
  set values [dict create]
  foreach table [job_tables $job] {
    set scale [expr {[string match *transition $table] ? 1e9/$derate : 1e9}]
    foreach point $labels {
      if {![dict exists $results ${table}_$point]} {
        dicorel::fail 614 "[dict get $job name]: no $table measured at point $point"
      }
      set v [lindex [dict get $results ${table}_$point] end]
      if {$v <= 0} {
        dicorel::fail 611 "[dict get $job name]: $table at point $point is not positive ($v)"
      }
      if {![dict exists $values $table] || $v*$scale > [dict get $values $table]} {
        dict set values $table [expr {$v*$scale}]
      }
    }
  }
  return $values
}

proc dicorel::char::grid_tables {ctx job results} {
  set grid [dict create]
  for {set i 1} {$i <= [llength [dict get $job index_1]]} {incr i} {
    for {set j 1} {$j <= [llength [dict get $job index_2]]} {incr j} {
      dict for {table value} [delay_values $ctx $job $results [expr {100*$i + $j}]] {
        dict lappend rows $table,$i $value
      }
    }
  }
  set tables {}
  foreach table [job_tables $job] {
    set values {}
    for {set i 1} {$i <= [llength [dict get $job index_1]]} {incr i} {
      lappend values [dict get $rows $table,$i]
    }
    dict set tables $table [dict create index_1 [dict get $job index_1] \
                              index_2 [dict get $job index_2] values $values]
  }
  return $tables
}

################################################################
# CLEAR TO Q

# Q is clocked high at edge 1. The clear pin falls a quarter period after
# edge 2 (CLK high), or after CLK falls with edge 3 past the stop (CLK low).
proc dicorel::char::clear_entry {ctx pins label slew load {clock_level 1}} {
  lassign $pins clock pin out
  set point [clk_to_q_schedule $slew $load [dict get $ctx ramp_share] [schedule_grain $ctx]]
  set period [dict get $point period]
  set stop [dict get $point stop]
  set vdd [dict get $ctx vdd]
  return [dict replace [blank_entry $label 2] \
    clock_ramp [dict get $point ramp] data_ramp [dict get $point ramp] load [dict get $point load] \
    first_rise $period first_fall [expr {1.5*$period}] second_rise [expr {2*$period}] \
    second_fall [expr {2.5*$period}] third_rise [expr {$clock_level ? 3*$period : $stop + $period}] \
    data_start [expr {0.5*$period}] first_level $vdd middle_level $vdd last_level 0 \
    sense 1 clock_frac 0 data_frac 0 offset [expr {($clock_level ? 0.25 : 0.75)*$period}] \
    stop $stop time_step [dict get $point time_step] \
    pin $out related_pin $pin slew $slew load_index $load drive $pin]
}

# The clear arc has no when, so each point takes the slower CLK level: at
# slow clear ramps Q falls slower with CLK low (dfrtp_4 hot, 1.5 ns: 40%).
proc dicorel::char::clear_entries {ctx pins label slew load} {
  set twin [expr {$label + 10000}]
  list [dict replace [clear_entry $ctx $pins $label $slew $load 1] twin $twin] \
    [dict replace [clear_entry $ctx $pins $twin $slew $load 0] twin_of $label]
}

# points: optional {slews loads} in place of the kit's indices
proc dicorel::char::clear_job {ctx pins {points ""}} {
  lassign $pins clock pin out
  grid_job $ctx $pins $pin clear clear_entries $points clear.$pin
}
