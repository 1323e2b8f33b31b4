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
  set expect {}
  foreach reading [reading_indices [llength $states] 1 2] {
    lappend expect supply_current_$reading
    foreach out $outputs {
      lappend expect out_[string tolower $out]_$reading
    }
  }
  foreach out $outputs {
    set node [string tolower $out]
    lappend lets "    let out_${node}_\$&reading = v($node)" "    print out_${node}_\$&reading"
  }
  set params [dict create \
    cell [dict get $ctx cell] corner [dict get $ctx corner] \
    models [dict get $ctx models] netlist [dict get $ctx netlist] \
    temp [dict get $ctx temp] vdd [dict get $ctx vdd] pins [dict get $ctx pins] \
    level_params [join $params " "] input_sources [join $sources \n] \
    level_vectors [join $vectors \n] level_alters [join $alters \n] output_lets [join $lets \n] \
    count [llength $states] gmins [join $dicorel::char::leakage_gmins " "] agreement $dicorel::char::leakage_agreement]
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
      foreach reading [reading_indices $n $n] gmin $dicorel::char::leakage_gmins {
        if {![dict exists $results out_[string tolower $pin]_$reading]} { break }
        set volts [lindex [dict get $results out_[string tolower $pin]_$reading] end]
        if {abs($volts - $expected*$vdd) > 0.1*$vdd} {
          dicorel::fail 654 "[dict get $job name]: state '$when' did not hold $pin at $expected at gmin $gmin ($pin = $volts V)"
        }
      }
    }
    lappend out [state_power $ctx $job $results $n $when]
  }
  return $out
}
