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
        set confirm [expr {$vectors > 1 && $start ne ""}]
        for {set vector 0} {$vector < $vectors} {incr vector} {
          lappend jobs [constraint_job $ctx [list $clock $pin $out] $load $timing_type $table $start "" "" $vector $confirm]
        }
      }
    }
  }
  foreach table {rise_constraint fall_constraint} {
    set start ""
    if {$committed ne ""} {
      set start [dict get [dicorel::liberty::find_table $committed $clock $clock min_pulse_width $table] values]
    }
    lappend jobs [pulse_width_job $ctx $clock $data $out $load $table $start]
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
    set start ""
    if {$committed ne ""} {
      set start [dict get [dicorel::liberty::find_table $committed $clear $clear min_pulse_width fall_constraint] values]
    }
    lappend jobs [clear_pulse_width_job $ctx $clock $clear $out $load $start]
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
  lassign [written_leakage $ctx [static_leakage $ctx $job [dict get $results [dict get $job name]]]] leakage mean
  return [dict create name [dict get $ctx cell] area [dict get $view area] \
            pg_pins [dict get $view pg_pins] pins $pins leakage $leakage cell_leakage_power $mean]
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

  set get_search {{name} {
    upvar by_name by_name results results
    if {![dict exists $by_name $name]} {
      return {}
    }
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
        set searches {}
        set fallbacks {}
        for {set vector 0} {$vector < $vectors} {incr vector} {
          set name [constraint_name $ctx $pin $timing_type $table $vector]
          lappend searches [apply $get $name]
          if {[dict exists $by_name $name.search]} {
            lappend fallbacks [apply $get $name.search]
          }
        }
        dict set tables $table [vector_table $searches $fallbacks]
      }
      dict lappend constraints $pin [dict create related_pin $clock timing_type $timing_type tables $tables]
    }
  }

  set tables [dict create]
  foreach table {rise_constraint fall_constraint} {
    dict set tables $table [pulse_width_table {*}[apply $get min_pulse_width.$table] \
                              {*}[apply $get_search min_pulse_width.$table.search]]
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
    set name min_pulse_width.$clear.fall_constraint
    lappend clear_timing [dict create related_pin $clear timing_type min_pulse_width \
                            tables [dict create fall_constraint [pulse_width_table {*}[apply $get $name] \
                                                                   {*}[apply $get_search $name.search]]]]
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
  lassign [written_leakage $ctx [leakage $ctx $job $res]] leakage mean

  set cell [dict create name [dict get $ctx cell] area [dict get $view area] \
              pg_pins [dict get $view pg_pins] pins $pins leakage $leakage cell_leakage_power $mean]
  if {[dict exists $view ff]} {
    dict set cell ff [dict get $view ff]
  }
  return $cell
}

################################################################
# LIBRARY BUILD

# One Liberty file a corner
proc dicorel::char::build_library {corners cells out_dir {committed_dir ""} {note ""} {sigma ""}} {
  variable unsettled_leakage
  set unsettled_leakage {}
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

  # searches where a confirmation failed
  set searches {}
  set confirmed_plan {}
  foreach entry $plan {
    lassign $entry corner cell_ctx jobs
    set more [concat [unconfirmed_searches $cell_ctx $jobs $results] [unconfirmed_pulse_widths $cell_ctx $jobs $results]]
    lappend confirmed_plan [list $corner $cell_ctx [concat $jobs $more]]
    set searches [concat $searches $more]
  }
  set plan $confirmed_plan
  if {$searches ne ""} {
    set first_stats $dicorel::run::last_stats
    set results [dict merge $results [dicorel::run::batch $searches]]
    set dicorel::run::last_stats [dicorel::run::add_stats $first_stats $dicorel::run::last_stats]
  }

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
