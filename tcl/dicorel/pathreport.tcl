namespace eval dicorel::paths {
  # Delay arcs as OpenSTA names their roles
  variable delay_roles {combinational {Reg Clk to Q} {Latch D to Q} {Latch En to Q} {Reg Set/Clr}}
}

################################################################
# PATH REPORT

# Paths of a full_clock_expanded report_checks text, as dicts. An unknown
# line, or a path that ends before its slack, stops the run.
proc dicorel::paths::parse_checks {text where} {
  set point_pattern {^(?:(-?[0-9.]+)\s+)?(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)$}
  set clock_pattern {^(-?[0-9.]+)\s+(-?[0-9.]+)\s+clock (\S+) \((rise|fall) edge\)$}
  set adjustments {{clock source latency} {clock network delay (propagated)} {clock network delay (ideal)}
                   {clock reconvergence pessimism} {library setup time} {library hold time}
                   {time borrowed from endpoint} {output external delay}}
  set borrow_lines {{nominal pulse width} {clock latency difference} {library setup time}
                    {max time borrow} {actual time borrow} {CRPR difference}}
  set paths {}
  set number 0
  set state idle
  foreach line [split [string trimright $text "\n"] "\n"] {
    incr number
    set trimmed [string trim $line]
    switch -- $state {
      idle - after {
        if {$trimmed eq "" || ($state eq "idle" && $trimmed eq "No paths found.")} { continue }
        if {[regexp {^Startpoint: (\S+)} $trimmed -> start]} {
          set path [dict create startpoint $start endpoint "" type "" points {} capture_points {} \
                      adjustments {} line $number]
          set state header
          continue
        }
        if {$state eq "after" && $trimmed eq "Time Borrowing Information"} {
          set state borrow
          continue
        }
      }
      header {
        if {[regexp {^Endpoint: (\S+)} $trimmed -> end]} {
          dict set path endpoint $end
          continue
        }
        if {[regexp {^Path Type: (max|min)$} $trimmed -> type]} {
          dict set path type $type
          continue
        }
        if {[regexp {^Path Group: } $trimmed] || $trimmed eq ""} { continue }
        if {[regexp {^Cap\s+Slew\s+Delay\s+Time\s+Description$} $trimmed]} { continue }
        if {[regexp {^-+$} $trimmed]} {
          set state arrival
          continue
        }
      }
      arrival - required {
        set key [expr {$state eq "arrival" ? "launch" : "capture"}]
        if {[regexp $clock_pattern $trimmed -> delay time clock edge]} {
          if {[dict exists $path $key]} {
            dicorel::fail 1301 "$where line $number: a second launch or capture clock in one path: $trimmed"
          }
          dict set path $key [dict create clock $clock edge $edge time $time]
          continue
        }
        if {[regexp $point_pattern $trimmed -> cap slew delay time edge pin cell]} {
          dict lappend path [expr {$state eq "arrival" ? "points" : "capture_points"}] \
            [dict create pin $pin cell $cell edge [expr {$edge eq "^" ? "rise" : "fall"}] slew $slew time $time]
          continue
        }
        if {[regexp {^(-?[0-9.]+)\s+(-?[0-9.]+)\s+(\S.*)$} $trimmed -> delay time name] && $name in $adjustments} {
          dict set path adjustments "$key $name" $delay
          continue
        }
        if {$state eq "arrival" && [regexp {^(-?[0-9.]+)\s+data arrival time$} $trimmed -> time]} {
          dict set path arrival $time
          set state required
          continue
        }
        if {$state eq "required" && $trimmed eq ""} { continue }
        if {$state eq "required" && [regexp {^(-?[0-9.]+)\s+data required time$} $trimmed -> time]} {
          dict set path required $time
          set state summary
          continue
        }
      }
      summary {
        if {[regexp {^-+$} $trimmed]} { continue }
        if {[regexp {^(-?[0-9.]+)\s+data (required|arrival) time$} $trimmed -> time kind]} {
          set want [dict get $path [expr {$kind eq "required" ? "required" : "arrival"}]]
          if {abs(abs($time) - abs($want)) > 1e-9} {
            dicorel::fail 1301 "$where line $number: summary $kind time $time differs from the path's $want"
          }
          continue
        }
        if {[regexp {^(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)$} $trimmed -> slack status]} {
          foreach key {type launch capture} {
            if {![dict exists $path $key] || [dict get $path $key] eq ""} {
              dicorel::fail 1307 "$where line [dict get $path line]: path to [dict get $path endpoint] has no $key"
            }
          }
          dict set path slack $slack
          dict set path status $status
          lappend paths $path
          set state after
          continue
        }
      }
      borrow {
        if {[regexp {^-+$} $trimmed]} { continue }
        if {$trimmed eq ""} {
          set state after
          continue
        }
        if {[regexp {^(.*\S)\s+(-?[0-9.]+)$} $trimmed -> name value]} {
          regsub {^\S+ nominal pulse width$} $name {nominal pulse width} name
          if {$name in $borrow_lines} {
            set last [lindex $paths end]
            dict set last borrowing $name $value
            lset paths end $last
            continue
          }
        }
      }
    }
    dicorel::fail 1301 "$where line $number: line of unknown form in a path report: $trimmed"
  }
  if {$state ni {idle after borrow}} {
    dicorel::fail 1302 "$where: path report ends inside a path (line $number)"
  }
  return $paths
}

# Cell arcs along a parsed path: consecutive points on one instance, from
# an input pin to an output pin, keyed "INSTANCE FROM TO EDGE" with the
# edge of the output.
proc dicorel::paths::path_arcs {path} {
  set out {}
  set previous ""
  foreach point [dict get $path points] {
    if {$previous ne ""} {
      set from [dict get $previous pin]
      set to [dict get $point pin]
      set from_instance [file dirname $from]
      if {$from_instance ne "." && $from_instance eq [file dirname $to] && $from ne $to} {
        lappend out [list $from_instance [file tail $from] [file tail $to] [dict get $point edge]]
      }
    }
    set previous $point
  }
  return $out
}

# Arcs of the design that no path covers; arcs are {instance from to edge}.
proc dicorel::paths::uncovered {arcs paths} {
  set covered [dict create]
  foreach path $paths {
    foreach arc [path_arcs $path] {
      dict set covered $arc 1
    }
  }
  set out {}
  foreach arc $arcs {
    if {![dict exists $covered $arc]} {
      lappend out $arc
    }
  }
  return $out
}

################################################################
# INSIDE STA: ARCS, PATHS AND NETS OF THE LINKED DESIGN

proc dicorel::paths::report_text {args} {
  sta::redirect_string_begin
  set status [catch {uplevel 1 $args} message]
  set text [sta::redirect_string_end]
  if {$status} {
    dicorel::fail 1303 "[lindex $args 0] failed: $message"
  }
  return $text
}

# Delay arcs of every instance: {instance from to edge} with the edge of
# the output, and each arc's role and cell.
proc dicorel::paths::design_arcs {} {
  variable delay_roles
  set out {}
  foreach instance [get_cells *] {
    set name [get_full_name $instance]
    set cell [get_property $instance ref_name]
    foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
      set role [$edge role]
      if {$role ni $delay_roles} { continue }
      set from [file tail [get_full_name [$edge from_pin]]]
      set to [file tail [get_full_name [$edge to_pin]]]
      foreach arc [$edge timing_arcs] {
        set key [list $name $from $to [$arc to_edge_name]]
        if {![dict exists $out $key]} {
          dict set out $key [dict create role $role cell $cell from_edge [$arc from_edge_name]]
        }
      }
    }
  }
  return $out
}

proc dicorel::paths::checks_text {path_args} {
  report_text report_checks {*}$path_args -path_delay max -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 4
}

# Explicit arguments for one parsed path: its start pin, each later pin
# with its edge, and its end pin, so that write_path_spice finds exactly it.
proc dicorel::paths::explicit_args {path} {
  set points [dict get $path points]
  set start [dict get $path startpoint]
  set first ""
  foreach point $points {
    if {[dict get $point pin] eq $start || [file dirname [dict get $point pin]] eq $start} {
      set first $point
      break
    }
  }
  if {$first eq ""} {
    dicorel::fail 1304 "path to [dict get $path endpoint] does not pass its startpoint $start"
  }
  set args [list -from [dict get $first pin]]
  set seen 0
  foreach point [lrange $points 0 end-1] {
    if {$point eq $first} {
      set seen 1
      continue
    }
    if {$seen} {
      lappend args -[dict get $point edge]_through [dict get $point pin]
    }
  }
  set last [lindex $points end]
  lappend args -[dict get $last edge]_to [dict get $last pin]
  return $args
}

# Paths that cover the delay arcs, greedily in sorted order. Returns
# {paths uncovered}; each path holds its report, its explicit arguments and
# the arcs it covers.
proc dicorel::paths::cover_paths {arcs} {
  set paths {}
  set covered [dict create]
  foreach arc [lsort [dict keys $arcs]] {
    if {[dict exists $covered $arc]} { continue }
    lassign $arc instance from to edge
    set text [checks_text [list -through $instance/$from -${edge}_through $instance/$to]]
    set found [parse_checks $text "report_checks through $instance/$from to $instance/$to $edge"]
    if {[llength $found] == 0} {
      continue
    }
    set path [lindex $found 0]
    set path_arcs [path_arcs $path]
    if {$arc ni $path_arcs} {
      dicorel::fail 1305 "the path found for [join $arc] does not pass that arc"
    }
    dict set path args [explicit_args $path]
    dict set path report $text
    dict set path arcs $path_arcs
    lappend paths $path
    foreach covered_arc $path_arcs {
      dict set covered $covered_arc 1
    }
  }
  return [list $paths [uncovered [lsort [dict keys $arcs]] $paths]]
}

# Driver, loads and capacitance of a net as STA sees them.
proc dicorel::paths::net_info {pin_name} {
  set pin [get_pins $pin_name]
  set net [get_nets -of_objects $pin]
  set name [get_full_name $net]
  set drivers {}
  set loads {}
  foreach other [get_pins -of_objects $net] {
    set direction [get_property $other direction]
    if {$direction eq "output"} {
      lappend drivers [get_full_name $other]
    } else {
      lappend loads [get_full_name $other]
    }
  }
  foreach port [get_ports -quiet -of_objects $net] {
    if {[get_property $port direction] eq "input"} {
      lappend drivers [get_full_name $port]
    } else {
      lappend loads [get_full_name $port]
    }
  }
  set text [report_text report_net -digits 6 $name]
  foreach kind {Pin Wire Total} {
    set number {[0-9.]+(?:e[-+]?[0-9]+)?}
    if {![regexp -line "^\\s*$kind capacitance: ($number)(?:-($number))?\\s*\$" $text -> low high]} {
      dicorel::fail 1306 "report_net $name has no $kind capacitance line"
    }
    if {$high eq ""} {
      set high $low
    }
    set capacitance([string tolower $kind]) [list $low $high]
  }
  return [dict create net $name drivers $drivers loads $loads \
            pin_capacitance $capacitance(pin) wire_capacitance $capacitance(wire) \
            total_capacitance $capacitance(total)]
}

# report_dcalc text of one arc
proc dicorel::paths::dcalc_text {instance from to} {
  report_text report_dcalc -from $instance/$from -to $instance/$to -max -digits 6
}

################################################################
# PLAN OF A CORNER, INSIDE STA

# Instances, input pins by cell, port loads (pF) and the nets that
# instance outputs drive, as the decks need them.
proc dicorel::paths::design_facts {} {
  set instances [dict create]
  set inputs [dict create]
  set nets [dict create]
  foreach instance [get_cells *] {
    set cell [get_property $instance ref_name]
    dict set instances [get_full_name $instance] $cell
    set pins {}
    foreach pin [get_pins -of_objects $instance] {
      set direction [get_property $pin direction]
      if {$direction eq "input"} {
        lappend pins [file tail [get_full_name $pin]]
      } elseif {$direction eq "output"} {
        set info [net_info [get_full_name $pin]]
        dict set nets [dict get $info net] $info
      }
    }
    if {![dict exists $inputs $cell]} {
      dict set inputs $cell $pins
    }
  }

  set port_loads [dict create]
  foreach port [all_outputs] {
    dict set port_loads [get_full_name $port] [expr {[sta::port_ext_pin_cap $port max]*1e12}]
  }
  return [dict create instances $instances inputs $inputs port_loads $port_loads nets $nets]
}

# Everything the decks and the table need from STA, as one dict.
proc dicorel::paths::plan_design {} {
  set arcs [design_arcs]
  lassign [cover_paths $arcs] paths left
  set facts [design_facts]

  set dcalc [dict create]
  foreach arc [dict keys $arcs] {
    lassign $arc instance from to edge
    set key [list $instance $from $to]
    if {![dict exists $dcalc $key]} {
      dict set dcalc $key [dcalc_text $instance $from $to]
    }
  }
  return [dict merge $facts [dict create arcs $arcs paths $paths uncovered $left dcalc $dcalc]]
}
