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
