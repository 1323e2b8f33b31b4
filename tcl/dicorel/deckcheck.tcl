namespace eval dicorel::paths {
  variable ramp_tolerance 0.01
}

################################################################
# DECK CHECK

# Problems of a finished path deck, read from its text: a launch ramp that
# is not the STA slew of the path's first pin, a receiver of a net that is
# missing or doubled (the net of the input source excepted, which an ideal
# source drives), and capacitors on a net that differ from the wire and
# port capacitance STA sees on it. Returns a list of problems.
proc dicorel::paths::check_deck {text path plan share} {
  variable ramp_tolerance
  set problems {}
  set lines [split $text "\n"]

  # LAUNCH RAMP
  set points {}
  set inside 0
  foreach line $lines {
    if {[regexp {^v\S+\s+\S+\s+0\s+pwl\($} $line]} {
      set inside 1
      continue
    }
    if {$inside} {
      if {[regexp {^\+\s*([-0-9.e+]+)\s+([-0-9.e+]+)$} $line -> time level]} {
        lappend points $time $level
      } else {
        break
      }
    }
  }
  set slew [dict get [lindex [dict get $path points] 0] slew]
  set transitions [transitions $points]
  if {[llength $transitions] == 0} {
    lappend problems "the deck has no switching input source"
  }
  foreach transition $transitions {
    lassign $transition start end
    set deck_slew [expr {($end - $start)*$share*1e9}]
    if {abs($deck_slew - $slew) > $ramp_tolerance*$slew} {
      lappend problems [format "launch ramp gives a slew of %.4g ns where report_checks shows %.4g ns at %s" \
                          $deck_slew $slew [dict get [lindex [dict get $path points] 0] pin]]
      break
    }
  }

  # STAGES AND THEIR NETS
  set stage_inputs {}
  foreach line $lines {
    if {[regexp {^xstage\d+\s+(\S+)} $line -> first]} {
      lappend stage_inputs $first
    }
  }
  set subckt ""
  set index 0
  foreach line $lines {
    if {[regexp {^\.subckt\s+(stage\d+)\s+(.*)$} $line -> subckt ports]} {
      incr index
      set ports [regexp -all -inline {\S+} $ports]
      set nodes [dict create]
      set net ""
      set loads [dict create]
      set net_of [dict create]
      set capacitors {}
      continue
    }
    if {$subckt eq ""} { continue }
    if {$line eq ".ends"} {
      set capacitance [dict create]
      foreach capacitor $capacitors {
        lassign $capacitor node value
        if {![dict exists $net_of $node]} {
          lappend problems "$subckt: a capacitor on $node, which no net of the stage reaches"
          continue
        }
        set owner [dict get $net_of $node]
        dict set capacitance $owner [expr {[value_or $capacitance $owner 0.0] + $value}]
      }
      set next [lindex $stage_inputs $index]
      dict for {net_name net_loads} $loads {
        foreach load $net_loads {
          set count [value_or $nodes $load 0]
          if {$load eq [lindex $ports 2] && $next eq $load} {
            incr count
          }
          if {$index > 1 && $count != 1} {
            lappend problems "net $net_name in $subckt: receiver $load appears $count times"
          }
        }
        if {$index > 1 && [dict exists $plan nets $net_name]} {
          set info [dict get $plan nets $net_name]
          set want [lindex [dict get $info wire_capacitance] 1]
          foreach load [dict get $info loads] {
            if {[file dirname $load] eq "."} {
              set want [expr {$want + [dict get $plan port_loads $load]}]
            }
          }
          set have [expr {[value_or $capacitance $net_name 0.0]*1e12}]
          if {abs($have - $want) > 1e-6} {
            lappend problems [format "net %s: capacitors sum to %.6g pF where STA sees %.6g pF of wire and port load" \
                                $net_name $have $want]
          }
        }
      }
      set subckt ""
      continue
    }
    if {[regexp {^\* Net (\S+)$} $line -> net]} {
      dict set loads $net {}
      continue
    }
    if {[regexp {^[Rr]\S*\s+(\S+)\s+(\S+)\s+\S+$} $line -> driver load]} {
      dict lappend loads $net $load
      dict set net_of $driver $net
      dict set net_of $load $net
      continue
    }
    if {[regexp {^[Cc]\S*\s+(\S+)\s+\S+\s+(\S+)$} $line -> node value]} {
      if {![string is double -strict $value]} {
        set value [dicorel::netlist::spice_number $value]
      }
      lappend capacitors [list $node $value]
      if {[regexp {^Cload_(\S+)\s} $line -> port]} {
        dict incr nodes $port
      }
      continue
    }
    if {[regexp {^x\S+\s+(.*)\s+\S+$} $line -> node_list]} {
      foreach node [regexp -all -inline {\S+} $node_list] {
        dict incr nodes $node
      }
    }
  }
  return $problems
}
