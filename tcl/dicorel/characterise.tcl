namespace eval dicorel::char {
  variable pushout 1.1        ;# clock to Q growth allowed at a constraint
  variable widen_limit 5      ;# widenings of a bracket from a committed value
  variable resolution 1e-12   ;# lattice step of every search
  variable tstep 10e-12
}

################################################################
# CORNER AND CELL CONTEXT

proc dicorel::char::context {corner} {
  set file [dicorel::kit_liberty $corner]
  set header [dicorel::liberty::read_header $file]
  set ctx [dict create corner $corner header $header kit_file $file]
  dict set ctx vdd [dict get $header nom_voltage]
  dict set ctx temp [dict get $header nom_temperature]
  dict set ctx section [dicorel::corner $corner section]
  dict set ctx models [dicorel::netlist::models_file [dict get $ctx section]]
  dict set ctx ramp_share [ramp_share $header]
  check_units $header
  return $ctx
}

# Only ns, pF and V units
proc dicorel::char::check_units {header} {
  set file [dict get $header file]
  if {[dict get $header time_unit] ne "1ns"} {
    dicorel::fail 606 "$file: time_unit [dict get $header time_unit] is not handled (1ns is)"
  }
  set cap [dict get $header capacitive_load_unit]
  if {[llength $cap] != 2 || [lindex $cap 0] != 1 || [string tolower [lindex $cap 1]] ne "pf"} {
    dicorel::fail 607 "$file: capacitive_load_unit ($cap) is not handled (1 pf is)"
  }
  if {[dict get $header voltage_unit] ne "1V"} {
    dicorel::fail 608 "$file: voltage_unit [dict get $header voltage_unit] is not handled (1V is)"
  }
}

# Slew to full-ramp ratio
proc dicorel::char::ramp_share {header} {
  set wave [dict get $header driver_waveform]
  set file [dict get $header file]
  set volts [dict get $wave index_2]
  if {[lindex $volts 0] != 0.0 || [lindex $volts end] != 1.0} {
    dicorel::fail 601 "$file: driver waveform does not run from 0 to 1"
  }
  set share ""
  foreach slew [dict get $wave index_1] row [dict get $wave values] {
    set full [lindex $row end]
    if {$full <= 0} {
      dicorel::fail 602 "$file: driver waveform has a non-positive ramp time at slew $slew"
    }
    foreach v $volts t $row {
      if {abs($t - $full*$v) > 1e-6*$full + 1e-9} {
        dicorel::fail 603 "$file: driver waveform is not a straight ramp at slew $slew"
      }
    }
    set s [expr {$slew/$full}]
    if {$share eq ""} {
      set share $s
    } elseif {abs($s - $share) > 1e-5*$share} {
      dicorel::fail 604 "$file: driver waveform ramps differ in share ($share and $s)"
    }
  }

  # Falling inputs take the same ramp, so both edges' thresholds must fit it
  foreach name {slew_derate_from_library slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
                slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {
    if {![dict exists $header $name] || ![string is double -strict [dict get $header $name]]} {
      dicorel::fail 609 "$file: header's $name is missing or not a number"
    }
  }
  set derate [dict get $header slew_derate_from_library]
  if {$derate <= 0} {
    dicorel::fail 609 "$file: header's slew_derate_from_library is not positive ($derate)"
  }
  foreach edge {rise fall} {
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    set span [expr {($upper - $lower)/100.0/$derate}]
    if {abs($span - $share) > 1e-3*$share} {
      dicorel::fail 605 "$file: driver waveform share $share disagrees with the $edge slew thresholds ($lower to $upper % give $span)"
    }
  }
  return $share
}

# Subckt port nets
proc dicorel::char::pin_nodes {ports} {
  set out {}
  foreach port $ports {
    switch -- $port {
      VGND - VNB { lappend out vgnd }
      VPWR - VPB { lappend out vpwr }
      default { lappend out [string tolower $port] }
    }
  }
  return $out
}

proc dicorel::char::cell_context {ctx cell} {
  set node [dicorel::liberty::read_cell [dict get $ctx kit_file] $cell]
  set netlist [dicorel::netlist::extracted $cell]
  set ports [dicorel::netlist::subckt_ports $netlist $cell]
  set view [dicorel::cellview::read $cell]
  dict set ctx cell $cell
  dict set ctx kit_cell $node
  dict set ctx netlist $netlist
  dict set ctx ports $ports
  dict set ctx pins [join [pin_nodes $ports] " "]
  dict set ctx view $view
  return $ctx
}

proc dicorel::char::pct {ctx name} {
  return [dict get $ctx header $name]
}

# A Monte Carlo sample gets a run folder and cache entry of its own.
proc dicorel::char::job_name {ctx what} {
  if {[dict exists $ctx sample]} {
    return "[dict get $ctx corner]/[dict get $ctx cell]/[dict get $ctx sample]/$what"
  }
  return "[dict get $ctx corner]/[dict get $ctx cell]/$what"
}

# Extra .option words
proc dicorel::char::options {ctx} {
  if {[dict exists $ctx options]} {
    return [dict get $ctx options]
  }
  return ""
}

# Schedule times are rounded up to whole ps, because ngspice vectors print
# only six digits. Stop times on a whole 10 ps also avoid an ngspice
# "Timestep too small" at the very end of some runs.
proc dicorel::char::whole_ps {seconds {grain 1}} {
  return [expr {$grain*ceil($seconds/($grain*1e-12) - 1e-6)*1e-12}]
}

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
  set blocks [dict create rule_vectors "" clear_levels "" rule_state "" clear_points "" still_rule ""]
  set kinds [lmap entry $entries {dict get $entry kind}]
  set rules [lmap entry $entries {dict get $entry rule}]
  if {2 in $kinds} {
    dict set blocks clear_levels "let vdata_fall = $vdd*[pct $ctx input_threshold_pct_fall]/100"
    # clear points always drive the clear pin
    set clear [expr {[is_flop $ctx] && [clear_pin $ctx] ne "" ? [clear_pin $ctx] : $data}]
    dict set blocks clear_points [dicorel::deck::expand timing_clear \
                                    [dict create data_node [string tolower $clear] out_node $out_node]]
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
  grid_job $ctx $pins $clock rising_edge delay_entry $points $what
}

# A delay arc over its grid, entries made by maker; the job keeps its tables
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
      lappend entries [$maker $ctx $pins [expr {100*$row + $column}] $slew $load]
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

# One point in ns, transitions derated
proc dicorel::char::delay_values {ctx job results label} {
  set derate [dict get $ctx header slew_derate_from_library]
  set values [dict create]
  foreach table [job_tables $job] {
    set scale [expr {[string match *transition $table] ? 1e9/$derate : 1e9}]
    if {![dict exists $results ${table}_$label]} {
      dicorel::fail 614 "[dict get $job name]: no $table measured at point $label"
    }
    set v [lindex [dict get $results ${table}_$label] end]
    if {$v <= 0} {
      dicorel::fail 611 "[dict get $job name]: $table at point $label is not positive ($v)"
    }
    dict set values $table [expr {$v*$scale}]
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

# Q is clocked high at the first edge, and the clear pin falls a quarter
# period after the second, so its last fall clears Q.
proc dicorel::char::clear_entry {ctx pins label slew load} {
  lassign $pins clock pin out
  set point [clk_to_q_schedule $slew $load [dict get $ctx ramp_share] [schedule_grain $ctx]]
  set period [dict get $point period]
  set vdd [dict get $ctx vdd]
  return [dict replace [blank_entry $label 2] \
    clock_ramp [dict get $point ramp] data_ramp [dict get $point ramp] load [dict get $point load] \
    first_rise $period first_fall [expr {1.5*$period}] second_rise [expr {2*$period}] \
    second_fall [expr {2.5*$period}] third_rise [expr {3*$period}] \
    data_start [expr {0.5*$period}] first_level $vdd middle_level $vdd last_level 0 \
    sense 1 clock_frac 0 data_frac 0 offset [expr {0.25*$period}] \
    stop [dict get $point stop] time_step [dict get $point time_step] \
    pin $out related_pin $pin slew $slew load_index $load drive $pin]
}

# points: optional {slews loads} in place of the kit's indices
proc dicorel::char::clear_job {ctx pins {points ""}} {
  lassign $pins clock pin out
  grid_job $ctx $pins $pin clear clear_entry $points clear.$pin
}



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
# search. The third clock edge is placed past the stop time.
proc dicorel::char::search_entry {ctx pins label timing_type table clock_slew data_slew load {start ""} {probe ""} {vector 0}} {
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
      if {$probe ne "" && $rule == 0} {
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
proc dicorel::char::constraint_job {ctx pins load timing_type table {committed ""} {only ""} {probes ""} {vector 0}} {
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
      set entry [search_entry $ctx $pins $label $timing_type $table $clock_slew $data_slew $load $start $probe $vector]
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
  return [dict replace $job index_1 [dict get $grid index_1] index_2 [dict get $grid index_2] points $points]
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

proc dicorel::char::pulse_width_job {ctx clock data out load table} {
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
  set expect {}
  for {set i 1} {$i <= [llength $clock_slews]} {incr i} {
    foreach q {1 2} {
      set k [expr {100*$i + $q}]
      lappend expect lo_$k hi_$k reference_$k transients_$k
    }
  }
  return [dict create name [job_name $ctx min_pulse_width.$table] \
            deck [dicorel::deck::expand pulse_width_search $params] \
            section [dict get $ctx section] expect $expect index_1 $clock_slews points $points]
}

# The wider of the two Q directions at each slew
proc dicorel::char::pulse_width_table {job results} {
  set values {}
  for {set i 1} {$i <= [llength [dict get $job index_1]]} {incr i} {
    set worst ""
    foreach q {1 2} {
      set k [expr {100*$i + $q}]
      set lo [lindex [dict get $results lo_$k] end]
      set hi [lindex [dict get $results hi_$k] end]
      if {$hi != round($hi) || $lo != round($lo) || ![search_closed $lo $hi]} {
        dicorel::fail 632 "[dict get $job name]: search at row $i did not close on the lattice (lo $lo ps, hi $hi ps)"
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
proc dicorel::char::clear_pulse_width_job {ctx clock pin out load} {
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
  set expect {}
  for {set i 1} {$i <= [llength $slews]} {incr i} {
    set k [expr {100*$i + 1}]
    lappend expect lo_$k hi_$k reference_$k transients_$k
  }
  return [dict create name [job_name $ctx min_pulse_width.$pin.fall_constraint] \
            deck [dicorel::deck::expand clear_pulse_width $params] \
            section [dict get $ctx section] expect $expect index_1 $slews points $points]
}

proc dicorel::char::clear_pulse_width_table {job results} {
  set values {}
  for {set i 1} {$i <= [llength [dict get $job index_1]]} {incr i} {
    set k [expr {100*$i + 1}]
    set lo [lindex [dict get $results lo_$k] end]
    set hi [lindex [dict get $results hi_$k] end]
    if {$hi != round($hi) || $lo != round($lo) || ![search_closed $lo $hi]} {
      dicorel::fail 632 "[dict get $job name]: search at row $i did not close on the lattice (lo $lo ps, hi $hi ps)"
    }
    lappend values [expr {round($hi)/1000.0}]
  }
  return [dict create index_1 [dict get $job index_1] values [list $values]]
}

################################################################
# PIN CAPACITANCE

# pins: the inputs that the deck drives itself; a pin whose load level
# differs moves to its level after the first clock edge
proc dicorel::char::side_sources {ctx pins levels {load {}}} {
  set vdd [dict get $ctx vdd]
  set lines {}
  foreach port [dict get $ctx ports] {
    if {$port in $pins || $port in {VGND VNB VPWR VPB}} { continue }
    set direction [pin_direction $ctx $port]
    if {$direction ne "input"} { continue }
    set level 0
    if {[dict exists $levels $port]} {
      set level [dict get $levels $port]
    }
    set node [string tolower $port]
    if {[dict exists $load $port] && [dict get $load $port] != $level} {
      set before [expr {[dict get $load $port]*$vdd}]
      lappend lines "VSIDE_$node $node 0 PWL(0 $before {ta+rd} $before {ta+2*rd} [expr {$level*$vdd}])"
    } else {
      lappend lines "VSIDE_$node $node 0 [expr {$level*$vdd}]"
    }
  }
  return [join $lines \n]
}

proc dicorel::char::pin_direction {ctx pin} {
  foreach p [dict get $ctx view pins] {
    if {[dict get $p name] eq $pin} {
      return [dict get $p direction]
    }
  }
  dicorel::fail 640 "[dict get $ctx cell] has no pin $pin in its cell view"
}

proc dicorel::char::capacitance_job {ctx pin {levels {}}} {
  variable tstep
  set ramp 100e-12
  set settle 2e-9
  set rise_start 1e-9
  set fall_start [expr {$rise_start + $ramp + $settle}]
  set params [dict create \
    cell [dict get $ctx cell] corner [dict get $ctx corner] pin $pin \
    models [dict get $ctx models] netlist [dict get $ctx netlist] \
    temp [dict get $ctx temp] vdd [dict get $ctx vdd] \
    rise_start [format %g $rise_start] rise_end [format %g [expr {$rise_start + $ramp}]] \
    fall_start [format %g $fall_start] fall_end [format %g [expr {$fall_start + $ramp}]] \
    stop [format %g [expr {$fall_start + $ramp + $settle}]] \
    pin_node [string tolower $pin] side_sources [side_sources $ctx $pin $levels] \
    pins [dict get $ctx pins] tstep [format %g [expr {$tstep/10}]]]
  return [dict create name [job_name $ctx capacitance.$pin] \
            deck [dicorel::deck::expand pin_capacitance $params] \
            section [dict get $ctx section] expect {rise_charge fall_charge} pin $pin]
}

# The rise charge is negated because the source delivers negative current
# into the pin.
proc dicorel::char::capacitance {ctx job results} {
  set vdd [dict get $ctx vdd]
  foreach name {rise_charge fall_charge} {
    if {![dict exists $results $name]} {
      dicorel::fail 642 "[dict get $job name]: no $name in the results"
    }
    set charge [lindex [dict get $results $name] end]
    if {![string is double -strict $charge] || [regexp -nocase {inf|nan} $charge]} {
      dicorel::fail 642 "[dict get $job name]: $name is not a finite number ($charge)"
    }
  }
  set rise [expr {-[lindex [dict get $results rise_charge] end]/$vdd*1e12}]
  set fall [expr {[lindex [dict get $results fall_charge] end]/$vdd*1e12}]
  foreach value [list $rise $fall] {
    if {$value <= 0} {
      dicorel::fail 641 "[dict get $job name]: capacitance is not positive ($value pF)"
    }
  }
  return [dict create rise_capacitance $rise fall_capacitance $fall \
            capacitance [expr {($rise + $fall)/2}]]
}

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

################################################################
# COMBINATIONAL ARCS

# One arc a signal input and output: {input output sense side_levels}, the
# side inputs at the first levels that make the output follow the input
proc dicorel::char::combinational_arcs {ctx} {
  set view [dict get $ctx view]
  set inputs {}
  foreach pin [dict get $view pins] {
    if {[dict get $pin direction] eq "input"} {
      lappend inputs [dict get $pin name]
    }
  }
  set arcs {}
  dict for {out function} [dict get $view functions] {
    set where "[dict get $ctx cell] pin $out"
    foreach input $inputs {
      set side [lsearch -all -inline -not -exact $inputs $input]
      set senses {}
      set levels ""
      foreach assignment [dicorel::paths::assignments $side] {
        set low [dicorel::paths::evaluate $function [dict merge $assignment [dict create $input 0]] $where]
        set high [dicorel::paths::evaluate $function [dict merge $assignment [dict create $input 1]] $where]
        if {$low == $high} { continue }
        lappend senses [expr {$high > $low ? "positive_unate" : "negative_unate"}]
        if {$levels eq ""} {
          set levels $assignment
        }
      }
      if {$senses eq ""} { continue }
      if {[llength [lsort -unique $senses]] > 1} {
        dicorel::fail 662 "$where: the arc from $input is not unate ($function), which is not characterised yet"
      }
      lappend arcs [list $input $out [lindex $senses 0] $levels]
    }
  }
  if {$arcs eq ""} {
    dicorel::fail 663 "[dict get $ctx cell]: no output follows an input"
  }
  return $arcs
}

# Input ramp up at one period and down at two, on the kit's grid of the arc
proc dicorel::char::combinational_job {ctx arc {points ""}} {
  lassign $arc input out sense levels
  set rise [check_delay_indices $ctx $input $out combinational]
  set slews [dict get $rise index_1]
  set loads [dict get $rise index_2]
  if {$points ne ""} {
    lassign $points slews loads
  }
  foreach name {labels ramps loads rises falls stops time_steps max_steps} {
    set column($name) {}
  }
  set row 0
  foreach slew $slews {
    incr row
    set position 0
    foreach load $loads {
      incr position
      set point [clk_to_q_schedule $slew $load [dict get $ctx ramp_share]]
      set period [dict get $point period]
      lappend column(labels) [expr {100*$row + $position}]
      lappend column(ramps) [format %.12g [dict get $point ramp]]
      lappend column(loads) [format %.12g [dict get $point load]]
      lappend column(rises) [format %.12g [check_six_digits $period "[dict get $ctx cell] $input rise"]]
      lappend column(falls) [format %.12g [check_six_digits [expr {2*$period}] "[dict get $ctx cell] $input fall"]]
      lappend column(stops) [format %.12g [dict get $point stop]]
      lappend column(time_steps) [format %.12g [dict get $point time_step]]
      lappend column(max_steps) [format %.12g [expr {max([dict get $point time_step], 5e-12)}]]
    }
  }
  set after_rise [expr {$sense eq "negative_unate" ? "fall" : "rise"}]
  set after_fall [expr {$sense eq "negative_unate" ? "rise" : "fall"}]
  set params [dict create \
    cell [dict get $ctx cell] corner [dict get $ctx corner] input $input out $out \
    models [dict get $ctx models] netlist [dict get $ctx netlist] options [options $ctx] \
    temp [dict get $ctx temp] vdd [dict get $ctx vdd] pins [dict get $ctx pins] \
    input_node [string tolower $input] out_node [string tolower $out] \
    side_sources [side_sources $ctx $input $levels] after_rise $after_rise after_fall $after_fall \
    input_rise_pct [pct $ctx input_threshold_pct_rise] input_fall_pct [pct $ctx input_threshold_pct_fall] \
    output_rise_pct [pct $ctx output_threshold_pct_rise] output_fall_pct [pct $ctx output_threshold_pct_fall] \
    slew_lower_rise_pct [pct $ctx slew_lower_threshold_pct_rise] \
    slew_upper_rise_pct [pct $ctx slew_upper_threshold_pct_rise] \
    slew_lower_fall_pct [pct $ctx slew_lower_threshold_pct_fall] \
    slew_upper_fall_pct [pct $ctx slew_upper_threshold_pct_fall]]
  foreach name [array names column] {
    dict set params $name [dicorel::deck::vector $column($name)]
  }
  set expect {}
  foreach label $column(labels) {
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
      lappend expect ${table}_$label
    }
  }
  return [dict create name [job_name $ctx $input.$out] \
            deck [dicorel::deck::expand combinational $params] \
            section [dict get $ctx section] expect $expect \
            index_1 $slews index_2 $loads input $input out $out sense $sense]
}

# Leakage of a cell without state: one operating point a listed state
proc dicorel::char::static_leakage_job {ctx} {
  set states [dicorel::liberty::leakage_states [dict get $ctx kit_cell]]
  if {[llength $states] == 0} {
    dicorel::fail 652 "[dict get $ctx kit_file]: [dict get $ctx cell] lists no leakage states"
  }
  set inputs {}
  set outputs {}
  foreach pin [dict get $ctx view pins] {
    if {[dict get $pin direction] eq "input"} {
      lappend inputs [dict get $pin name]
    } else {
      lappend outputs [dict get $pin name]
    }
  }
  set vectors {}
  set alters {}
  set params {}
  set sources {}
  foreach input $inputs {
    set node [string tolower $input]
    set levels [lmap when $states {dict get [state_levels $when $inputs] $input}]
    lappend params level_$node=0
    lappend sources "VIN_$node $node 0 {level_$node*vdd}"
    lappend vectors "compose levels_$node values [join $levels { }]"
    lappend alters "  let value = levels_$node\[k\]" "  alterparam level_$node = \$&value"
  }
  set lets {}
  set printed {}
  set expect {}
  for {set n 1} {$n <= [llength $states]} {incr n} {
    lappend expect supply_current_$n
    foreach out $outputs {
      lappend expect out_[string tolower $out]_$n
    }
  }
  foreach out $outputs {
    set node [string tolower $out]
    lappend lets "  let out_${node}_\$&n = v($node)" "  print out_${node}_\$&n"
  }
  set params [dict create \
    cell [dict get $ctx cell] corner [dict get $ctx corner] \
    models [dict get $ctx models] netlist [dict get $ctx netlist] \
    temp [dict get $ctx temp] vdd [dict get $ctx vdd] pins [dict get $ctx pins] \
    level_params [join $params " "] input_sources [join $sources \n] \
    level_vectors [join $vectors \n] level_alters [join $alters \n] output_lets [join $lets \n] \
    count [llength $states]]
  return [dict create name [job_name $ctx leakage] \
            deck [dicorel::deck::expand static_leakage $params] \
            section [dict get $ctx section] expect $expect states $states inputs $inputs outputs $outputs]
}

# Leakage in the header unit; every output must sit at its function's level
proc dicorel::char::static_leakage {ctx job results} {
  set vdd [dict get $ctx vdd]
  set out {}
  set n 0
  foreach when [dict get $job states] {
    incr n
    set levels [state_levels $when [dict get $job inputs]]
    foreach pin [dict get $job outputs] {
      set expected [dicorel::paths::evaluate [dict get $ctx view functions $pin] $levels "[dict get $ctx cell] pin $pin"]
      set volts [lindex [dict get $results out_[string tolower $pin]_$n] end]
      if {abs($volts - $expected*$vdd) > 0.1*$vdd} {
        dicorel::fail 654 "[dict get $job name]: state '$when' did not hold $pin at $expected ($pin = $volts V)"
      }
    }
    lappend out [state_power $ctx $job $results $n $when]
  }
  return $out
}

################################################################
# WHOLE CELL

# Clock, D and Q pins
proc dicorel::char::flop_pins {ctx} {
  set view [dict get $ctx view]
  if {![dict exists $view ff]} {
    dicorel::fail 660 "[dict get $ctx cell]: only flip-flops are characterised so far"
  }
  set clock [dict get $view ff clocked_on]
  set out ""
  dict for {pin function} [dict get $view functions] {
    if {$function eq [dict get $view ff state]} {
      set out $pin
    }
  }

  # data pin: the first input of the next state that passes whatever the state
  set data ""
  foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $view ff next_state]] {
    if {$name eq [dict get $view ff state] || $name eq $clock} { continue }
    if {![dict exists [flop_side_plan $ctx $clock $name] stored]} {
      set data $name
      break
    }
  }
  if {$out eq "" || $data eq ""} {
    dicorel::fail 661 "[dict get $ctx cell]: no plain D to Q flop in its cell view"
  }
  return [list $clock $data $out]
}

proc dicorel::char::is_flop {ctx} {
  return [dict exists $ctx view ff]
}

# committed: a cell node of our committed library, or "" for a full search
proc dicorel::char::cell_jobs {ctx {committed ""}} {
  if {![is_flop $ctx]} {
    return [combinational_jobs $ctx]
  }
  lassign [flop_pins $ctx] clock data out
  set kit [dict get $ctx kit_cell]
  set load [lindex [dict get [dicorel::liberty::find_table $kit $out $clock rising_edge cell_rise] index_2] 0]
  set pins [list $clock $data $out]
  set jobs [list [clk_to_q_job $ctx $pins]]
  foreach pin [constrained_pins $ctx $clock $data] {
    set vectors [llength [flop_side_plans $ctx $clock $pin]]
    foreach timing_type {setup_rising hold_rising} {
      foreach table {rise_constraint fall_constraint} {
        set start ""
        if {$committed ne ""} {
          set start [dict get [dicorel::liberty::find_table $committed $pin $clock $timing_type $table] values]
        }
        for {set vector 0} {$vector < $vectors} {incr vector} {
          lappend jobs [constraint_job $ctx [list $clock $pin $out] $load $timing_type $table $start "" "" $vector]
        }
      }
    }
  }
  foreach table {rise_constraint fall_constraint} {
    lappend jobs [pulse_width_job $ctx $clock $data $out $load $table]
  }

  # CLEAR PIN
  set clear [clear_pin $ctx]
  if {$clear ne ""} {
    set clear_pins [list $clock $clear $out]
    lappend jobs [clear_job $ctx $clear_pins]
    foreach {timing_type table} [clear_checks $ctx $clock $clear] {
      set start ""
      if {$committed ne ""} {
        set start [dict get [dicorel::liberty::find_table $committed $clear $clock $timing_type $table] values]
      }
      lappend jobs [constraint_job $ctx $clear_pins $load $timing_type $table $start]
    }
    lappend jobs [clear_pulse_width_job $ctx $clock $clear $out $load]
  }

  foreach pin [dict get $ctx view pins] {
    if {[dict get $pin direction] eq "input"} {
      set name [dict get $pin name]
      lappend jobs [capacitance_job $ctx $name [flop_side_levels $ctx $clock $name]]
    }
  }
  lappend jobs [leakage_job $ctx $clock $data $out]
  return $jobs
}

# The pin of the ff group's clear, or "" for none
proc dicorel::char::clear_pin {ctx} {
  set ff [dict get $ctx view ff]
  if {![dict exists $ff clear]} {
    return ""
  }
  if {![regexp {^!?([A-Za-z_][A-Za-z0-9_]*)$} [dict get $ff clear] -> pin]} {
    dicorel::fail 662 "[dict get $ctx cell]: clear '[dict get $ff clear]' is not one pin or its inverse"
  }
  return $pin
}

# Recovery and removal tables of the clear pin, as the kit's cell lists
# them: {timing_type table ...}
proc dicorel::char::clear_checks {ctx clock clear} {
  set out {}
  foreach group [dicorel::liberty::timing_groups [dict get $ctx kit_cell] $clear] {
    set timing_type [dict get $group timing_type]
    if {[dict get $group related_pin] ne $clock || $timing_type ni {recovery_rising removal_rising}} { continue }
    foreach table {rise_constraint fall_constraint} {
      if {[dict exists $group tables $table]} {
        lappend out $timing_type $table
      }
    }
  }
  if {[llength $out] == 0} {
    dicorel::fail 663 "[dict get $ctx kit_file]: [dict get $ctx cell] lists no recovery or removal of $clear"
  }
  return $out
}

# Cell dict for the writer
# Writer's pin dict before its capacitance, function and timing
proc dicorel::char::pin_entry {pin} {
  return [dict create name [dict get $pin name] direction [dict get $pin direction] \
            clock [dict get $pin clock] related_power_pin VPWR related_ground_pin VGND timing {}]
}

proc dicorel::char::combinational_jobs {ctx} {
  set jobs {}
  foreach arc [combinational_arcs $ctx] {
    lappend jobs [combinational_job $ctx $arc]
  }
  set measured {}
  foreach arc [combinational_arcs $ctx] {
    lassign $arc input out sense levels
    if {$input ni $measured} {
      lappend measured $input
      lappend jobs [capacitance_job $ctx $input $levels]
    }
  }
  lappend jobs [static_leakage_job $ctx]
  return $jobs
}

proc dicorel::char::combinational_result {ctx jobs results} {
  set view [dict get $ctx view]
  set by_name [dict create]
  foreach job $jobs {
    dict set by_name [lindex [split [dict get $job name] /] end] $job
  }
  set groups [dict create]
  set capacitances [dict create]
  foreach arc [combinational_arcs $ctx] {
    lassign $arc input out sense
    set job [dict get $by_name $input.$out]
    dict lappend groups $out [dict create related_pin $input timing_type combinational timing_sense $sense \
                               tables [grid_tables $ctx $job [dict get $results [dict get $job name]]]]
    if {![dict exists $capacitances $input]} {
      set job [dict get $by_name capacitance.$input]
      dict set capacitances $input [capacitance $ctx $job [dict get $results [dict get $job name]]]
    }
  }
  set pins {}
  foreach pin [dict get $view pins] {
    set name [dict get $pin name]
    set entry [pin_entry $pin]
    if {[dict get $pin direction] eq "input"} {
      if {![dict exists $capacitances $name]} {
        dicorel::fail 664 "[dict get $ctx cell]: input $name drives no output, so its capacitance is not measured"
      }
      set entry [dict merge $entry [dict get $capacitances $name]]
    } else {
      dict set entry function [dict get $view functions $name]
      if {[dict exists $groups $name]} {
        dict set entry timing [dict get $groups $name]
      }
    }
    lappend pins $entry
  }
  set job [dict get $by_name leakage]
  set leakage [static_leakage $ctx $job [dict get $results [dict get $job name]]]
  set total 0.0
  foreach state $leakage {
    set total [expr {$total + [dict get $state value]}]
  }
  return [dict create name [dict get $ctx cell] area [dict get $view area] \
            pg_pins [dict get $view pg_pins] pins $pins leakage $leakage \
            cell_leakage_power [expr {$total/[llength $leakage]}]]
}

proc dicorel::char::cell_result {ctx jobs results} {
  if {![is_flop $ctx]} {
    return [combinational_result $ctx $jobs $results]
  }
  lassign [flop_pins $ctx] clock data out
  set view [dict get $ctx view]
  set by_name [dict create]
  foreach job $jobs {
    dict set by_name [lindex [split [dict get $job name] /] end] $job
  }
  set get {{name} {
    upvar by_name by_name results results
    set job [dict get $by_name $name]
    return [list $job [dict get $results [dict get $job name]]]
  }}

  lassign [apply $get clk_to_q] job res
  set delay [dict create related_pin $clock timing_type rising_edge timing_sense non_unate \
               tables [grid_tables $ctx $job $res]]

  set constraints [dict create]
  foreach pin [constrained_pins $ctx $clock $data] {
    dict set constraints $pin {}
    set vectors [llength [flop_side_plans $ctx $clock $pin]]
    foreach timing_type {setup_rising hold_rising} {
      set tables [dict create]
      foreach table {rise_constraint fall_constraint} {
        set worst {}
        for {set vector 0} {$vector < $vectors} {incr vector} {
          lassign [apply $get [constraint_name $ctx $pin $timing_type $table $vector]] job res
          set worst [worse_table $worst [constraint_table $job $res]]
        }
        dict set tables $table $worst
      }
      dict lappend constraints $pin [dict create related_pin $clock timing_type $timing_type tables $tables]
    }
  }

  set tables [dict create]
  foreach table {rise_constraint fall_constraint} {
    lassign [apply $get min_pulse_width.$table] job res
    dict set tables $table [pulse_width_table $job $res]
  }
  set pulse [dict create related_pin $clock timing_type min_pulse_width tables $tables]

  # CLEAR PIN
  set clear [clear_pin $ctx]
  set delays [list $delay]
  set clear_timing {}
  if {$clear ne ""} {
    lassign [apply $get clear.$clear] job res
    lappend delays [dict create related_pin $clear timing_type clear timing_sense positive_unate \
                      tables [grid_tables $ctx $job $res]]
    set groups [dict create]
    foreach {timing_type table} [clear_checks $ctx $clock $clear] {
      lassign [apply $get $timing_type.$table] job res
      dict set groups $timing_type $table [constraint_table $job $res]
    }
    dict for {timing_type tables} $groups {
      lappend clear_timing [dict create related_pin $clock timing_type $timing_type tables $tables]
    }
    lassign [apply $get min_pulse_width.$clear.fall_constraint] job res
    lappend clear_timing [dict create related_pin $clear timing_type min_pulse_width \
                            tables [dict create fall_constraint [clear_pulse_width_table $job $res]]]
  }

  set pins {}
  foreach pin [dict get $view pins] {
    set name [dict get $pin name]
    set entry [pin_entry $pin]
    if {[dict get $pin direction] eq "input"} {
      lassign [apply $get capacitance.$name] job res
      set entry [dict merge $entry [capacitance $ctx $job $res]]
      if {$name eq $clock} {
        dict set entry timing [list $pulse]
      } elseif {[dict exists $constraints $name]} {
        dict set entry timing [dict get $constraints $name]
      } elseif {$name eq $clear} {
        dict set entry timing $clear_timing
      }
    } else {
      dict set entry function [dict get $view functions $name]
      if {$name eq $out} {
        dict set entry timing $delays
      }
    }
    lappend pins $entry
  }

  lassign [apply $get leakage] job res
  set leakage [leakage $ctx $job $res]
  set total 0.0
  foreach state $leakage {
    set total [expr {$total + [dict get $state value]}]
  }

  set cell [dict create name [dict get $ctx cell] area [dict get $view area] \
              pg_pins [dict get $view pg_pins] pins $pins leakage $leakage \
              cell_leakage_power [expr {$total/[llength $leakage]}]]
  if {[dict exists $view ff]} {
    dict set cell ff [dict get $view ff]
  }
  return $cell
}

################################################################
# LIBRARY BUILD

# One Liberty file a corner
proc dicorel::char::build_library {corners cells out_dir {committed_dir ""} {note ""} {sigma ""}} {
  set all_jobs {}
  set plan {}
  foreach corner $corners {
    set ctx [context $corner]
    set committed_file ""
    if {$committed_dir ne ""} {
      set committed_file [file join $committed_dir [library_file_name $ctx]]
    }
    foreach cell $cells {
      if {$cell ni [dicorel::written_cells $corner]} { continue }
      set cell_ctx [cell_context $ctx $cell]
      set committed ""
      if {$committed_file ne ""} {
        set committed [committed_cell $committed_file $cell]
      }
      set jobs [cell_jobs $cell_ctx $committed]
      lappend plan [list $corner $cell_ctx $jobs]
      set all_jobs [concat $all_jobs $jobs]
    }
  }

  set results [dicorel::run::batch $all_jobs]

  set written {}
  foreach corner $corners {
    set cell_dicts {}
    set header ""
    foreach entry $plan {
      lassign $entry c cell_ctx jobs
      if {$c ne $corner} { continue }
      set header [dict get $cell_ctx header]
      lappend cell_dicts [cell_result $cell_ctx $jobs $results]
    }
    set path [file join $out_dir [library_file_name [dict create header $header]]]
    if {$sigma ne ""} {
      set statistics [file join [dict get $sigma statistics_dir] [file rootname [file tail $path]].sigma.tsv]
      set leave_out {}
      foreach arc [dict get $sigma leave_out] {
        if {[lindex $arc 0] eq $corner} {
          lappend leave_out [lrange $arc 1 end]
        }
      }
      set cell_dicts [dicorel::lvf::attach_listed $cell_dicts [dicorel::lvf::read_statistics $statistics] \
                        [dicorel::lvf_cells_at $corner] $leave_out "$statistics at $corner"]
    }
    dicorel::writer::write $path $header $cell_dicts $note
    lappend written $path
  }
  return $written
}

proc dicorel::char::library_file_name {ctx} {
  return [dicorel::writer::library_name [dict get $ctx header]].lib
}

proc dicorel::char::committed_cell {file cell} {
  if {![file exists $file]} {
    dicorel::fail 671 "no committed library $file to start the searches from"
  }
  set tree [lindex [dicorel::liberty::parse_text [dicorel::read_file $file] $file] 0]
  set node [dicorel::liberty::groups $tree cell $cell]
  if {[llength $node] != 1} {
    dicorel::fail 672 "$file has no cell $cell"
  }
  set node [lindex $node 0]
  lappend node $file
  return $node
}
