namespace eval dicorel::perpath {
  variable worst_count 3        ;# per corner, Liberty, launch edge and check
  variable gate_pct 10.0        ;# path delay, our Liberty
  variable stage_sum_ps 1.0     ;# arrival against its stages
  variable report_limit 1000    ;# paths per report_checks
  variable lookup_ns 0.00005    ;# half the last digit of -digits 4
}

################################################################
# INSIDE STA

# Every register-to-register path of the linked design for setup (max)
# and hold (min), with the facts the decks need.
proc dicorel::perpath::enumerate {} {
  variable report_limit
  set out [dict create facts [dicorel::paths::design_facts] \
             libraries [dicorel::design::linked_libraries] clocks {}]
  foreach clock [all_clocks] {
    dict set out clocks [get_name $clock] [get_property $clock period]
  }
  foreach type {max min} {
    dict set out reports $type [dicorel::paths::report_text report_checks -path_delay $type \
      -from [all_registers -clock_pins] -to [all_registers -data_pins] \
      -group_path_count $report_limit -endpoint_path_count $report_limit \
      -format full_clock_expanded -fields {slew cap input_pins} -digits 4]
  }
  return $out
}

################################################################
# SELECTION

proc dicorel::perpath::check_name {path} {
  return [expr {[dict get $path type] eq "max" ? "setup" : "hold"}]
}

# Edge of the clock port that launches the path
proc dicorel::perpath::launch_edge {path} {
  set first [lindex [dict get $path points] 0]
  if {[dict get $first cell] ne "in"} {
    dicorel::fail 2201 "path [dict get $path startpoint] to [dict get $path endpoint] does not start at a clock port ([dict get $first pin])"
  }
  return [dict get $first edge]
}

proc dicorel::perpath::key {path} {
  return [join [dicorel::paths::explicit_args $path]]
}

# Cells that the data arrival runs through (clock network included, the
# endpoint's own cell left out), each once, in path order.
proc dicorel::perpath::arrival_cells {path} {
  set out {}
  foreach point [lrange [dict get $path points] 0 end-1] {
    set cell [dict get $point cell]
    if {$cell ne "in" && $cell ni $out} {
      lappend out $cell
    }
  }
  return $out
}

# Cells of a path that a library other than ours holds. libraries:
# instance -> {cell library}.
proc dicorel::perpath::foreign_cells {path libraries} {
  set out {}
  foreach point [lrange [dict get $path points] 0 end-1] {
    if {[dict get $point cell] eq "in"} { continue }
    set instance [file dirname [dict get $point pin]]
    if {![dict exists $libraries $instance]} {
      dicorel::fail 2202 "instance $instance of path to [dict get $path endpoint] has no linked library"
    }
    lassign [dict get $libraries $instance] cell library
    if {![string match dicorel_* $library] && $cell ni $out} {
      lappend out $cell
    }
  }
  return $out
}

# Worst paths of each launch edge: the worst one per endpoint, then the
# count with least slack. Equal slacks keep the order of startpoint,
# endpoint and arguments, so the choice does not depend on report order.
proc dicorel::perpath::worst {paths count} {
  set ordered [lsort -command [list apply {{a b} {
    set by [expr {[dict get $a slack] < [dict get $b slack] ? -1 : [dict get $a slack] > [dict get $b slack] ? 1 : 0}]
    if {$by != 0} { return $by }
    return [string compare [list [dict get $a startpoint] [dict get $a endpoint] [dicorel::perpath::key $a]] \
              [list [dict get $b startpoint] [dict get $b endpoint] [dicorel::perpath::key $b]]]
  }}] $paths]
  set out {}
  set taken [dict create]
  set counts [dict create rise 0 fall 0]
  foreach path $ordered {
    set edge [launch_edge $path]
    set endpoint [dict get $path endpoint]
    if {[dict exists $taken $edge $endpoint] || [dict get $counts $edge] >= $count} { continue }
    dict set taken $edge $endpoint 1
    dict incr counts $edge
    lappend out $path
  }
  return $out
}

# Selected paths of one report with their reasons: the worst of each launch
# edge, every path between consecutive instances of the direct path and,
# for our Liberty, every path whose arrival runs only through our cells.
# Returns a list of {path reasons}.
proc dicorel::perpath::select {paths libraries which direct} {
  variable worst_count
  set reasons [dict create]
  set by_key [dict create]
  foreach path [worst $paths $worst_count] {
    dict lappend reasons [key $path] worst
    dict set by_key [key $path] $path
  }
  foreach path $paths {
    foreach start [lrange $direct 0 end-1] end [lrange $direct 1 end] {
      if {[dict get $path startpoint] eq $start && [dict get $path endpoint] eq $end} {
        dict lappend reasons [key $path] direct
        dict set by_key [key $path] $path
      }
    }
    if {$which eq "ours" && [foreign_cells $path $libraries] eq ""} {
      dict lappend reasons [key $path] "our cells"
      dict set by_key [key $path] $path
    }
  }
  set out {}
  dict for {key path} $by_key {
    lappend out [list $path [dict get $reasons $key]]
  }
  return $out
}

# Selected paths that the gate judges
proc dicorel::perpath::gated_entries {chosen which} {
  if {$which ne "ours"} {
    return {}
  }
  lmap entry $chosen {expr {"our cells" in [lindex $entry 1] ? $entry : [continue]}}
}

################################################################
# CAPTURE CLOCK DECKS

proc dicorel::perpath::clock_key {path} {
  return [lmap point [dict get $path capture_points] {list [dict get $point pin] [dict get $point edge]}]
}

# A deck of the capture clock network of a path: an ideal source on the
# clock port with the port's slew, every cell between it and the capture
# clock pin with its side pins set so that the clock passes, and every net
# that a cell drives loaded with its receivers from the netlist copy, its
# SPEF wire capacitance and its port loads. Measures the arrival at the
# capture pin from the port's crossing, and the capture pin's slew.
proc dicorel::perpath::clock_deck {path setting period} {
  set points [dict get $path capture_points]
  set port [lindex $points 0]
  set capture [lindex $points end]
  set where "capture clock of [dict get $path endpoint]"
  if {[llength $points] < 2 || [dict get $port cell] ne "in"} {
    dicorel::fail 2210 "$where does not run from a clock port to a pin"
  }
  set vdd [dict get $setting vdd]
  set ports_of [dicorel::paths::cell_ports [dict get $setting cells]]
  set nets [dict get $setting nets]

  # SOURCE: the measured edge is the third of its direction
  set ramp [expr {[dict get $port slew]*1e-9/[dict get $setting share]}]
  set high [expr {[dict get $port edge] eq "rise"}]
  set start 0.5e-9
  set half [expr {$period*1e-9/2}]
  set level [expr {$high ? 0 : $vdd}]
  set pwl [list 0 $level]
  for {set k 0} {$k < 5} {incr k} {
    set middle [expr {$start + $k*$half}]
    set next [expr {$vdd - $level}]
    lappend pwl [format %.6g [expr {$middle - $ramp/2}]] $level [format %.6g [expr {$middle + $ramp/2}]] $next
    set level $next
  }
  set edge_time [expr {$start + 4*$half}]
  set td [format %.6g [expr {$edge_time - $ramp}]]
  set stop [format %.6g [expr {$edge_time + $half}]]

  # NETWORK
  set lines {}
  set driver [dict get $port pin]
  set on_path [lmap point [lrange $points 1 end] {dict get $point pin}]
  set index 1
  while {$index < [llength $points]} {
    set point [lindex $points $index]
    set pin [dict get $point pin]
    lappend lines "R_$pin $driver $pin 1e-3"
    if {$index == [llength $points] - 1} {
      set instance [file dirname $pin]
      set cell [dict get $setting instances $instance]
      lappend lines {*}[dicorel::paths::receiver_lines $instance $cell [file tail $pin] \
                          [dict get $ports_of $cell] [dict get $setting inputs $cell] $vdd]
      break
    }
    set output [lindex $points $index+1]
    set instance [file dirname $pin]
    if {[file dirname [dict get $output pin]] ne $instance} {
      dicorel::fail 2211 "$where: $pin is followed by [dict get $output pin], not an output of $instance"
    }
    lappend lines {*}[cell_lines $instance [file tail $pin] [file tail [dict get $output pin]] $setting $ports_of $where]
    set driver [dict get $output pin]

    # the output net, its receivers other than the next pin on the path
    set net [dicorel::paths::net_of [dict create nets $nets] $driver]
    if {$net eq ""} {
      dicorel::fail 2212 "$where: no net is driven by $driver"
    }
    set info [dict get $nets $net]
    set wire [lindex [dict get $info wire_capacitance] 1]
    lappend lines "CWIRE_$net $driver 0 [format %.6g [expr {$wire*1e-12}]]"
    set next [lindex $points $index+2]
    foreach load [dict get $info loads] {
      if {$load eq [dict get $next pin]} { continue }
      if {[file dirname $load] eq "."} {
        lappend lines "Cload_$load $driver 0 [format %.6g [expr {[dict get $setting port_loads $load]*1e-12}]]"
        continue
      }
      set receiver [file dirname $load]
      set receiver_cell [dict get $setting instances $receiver]
      lappend lines "R_$load $driver $load 1e-3"
      lappend lines {*}[dicorel::paths::receiver_lines $receiver $receiver_cell [file tail $load] \
                          [dict get $ports_of $receiver_cell] [dict get $setting inputs $receiver_cell] $vdd]
    }
    incr index 2
  }

  set measures [dicorel::paths::endpoint_measures [dict get $port pin] [dict get $port edge] \
                  [dict get $capture pin] [dict get $capture edge] $td $vdd [dict get $setting thresholds]]
  set params [dict create port [dict get $port pin] capture [dict get $capture pin] \
    corner [dict get $setting corner] models [dict get $setting models] cells [dict get $setting cells] \
    temp [dict get $setting temp] pwl [join $pwl] network [join $lines \n] \
    max_step $dicorel::paths::max_step stop $stop measures $measures]
  return [dict create text [dicorel::deck::expand clock_path $params] expect {arrival endpoint_slew}]
}

# Instance and side sources of a cell on the clock path
proc dicorel::perpath::cell_lines {instance from to setting ports_of where} {
  set vdd [dict get $setting vdd]
  set cell [dict get $setting instances $instance]
  set node [dicorel::liberty::read_cell [dict get $setting kit] $cell]
  set inputs [dict get $setting inputs $cell]
  if {[dicorel::paths::is_clock_gate $node]} {
    set side [dicorel::paths::enabling_levels $node $from "" $inputs]
  } elseif {[dicorel::paths::is_sequential $node]} {
    dicorel::fail 2213 "$where: $instance ($cell) is sequential, which a clock deck does not handle"
  } else {
    set side [dicorel::paths::sensitizing_levels $node $to $from $inputs]
  }
  set nodes {}
  set lines {}
  foreach port [dict get $ports_of $cell] {
    lappend nodes $instance/$port
    if {$port eq $from} { continue }
    set level [dicorel::paths::supply_level $port $vdd]
    if {$level eq "" && [dict exists $side $port]} {
      set level [expr {[dict get $side $port]*$vdd}]
    }
    if {$level ne ""} {
      lappend lines "V_$instance/$port $instance/$port 0 $level"
    }
  }
  return [concat [list "x$instance [join $nodes] $cell"] $lines]
}

################################################################
# CONSTRAINTS

# The Liberty file that holds an instance's cell in the linked libraries
proc dicorel::perpath::liberty_file {instance libraries corner lib_dir} {
  lassign [dict get $libraries $instance] cell library
  if {[string match dicorel_* $library]} {
    return [dicorel::design::our_liberty $corner $lib_dir]
  }
  return [dicorel::kit_liberty $corner]
}

# The capture check of a path: a dict with kind (setup, hold or borrow),
# report_term (the report's own term of the required time, ns), sign and,
# for a Liberty lookup, file, cell, pin, related, timing_type and table.
# The required time is the capture edge plus the clock arrival plus the
# term, which is sign times the Liberty value. A latch setup has no
# constraint term, because STA times it to the opening edge with any time
# borrowed, so its term is the report's time borrowed from endpoint.
proc dicorel::perpath::capture_check {path libraries corner lib_dir} {
  set adjustments [dict get $path adjustments]
  set end [lindex [dict get $path points] end]
  set clock_pin [lindex [dict get $path capture_points] end]
  set instance [file dirname [dict get $end pin]]
  set where "path to [dict get $end pin]"
  foreach name [dict keys $adjustments] {
    if {$name ni {{launch clock source latency} {capture clock source latency}
                  {capture clock reconvergence pessimism} {capture library setup time}
                  {capture library hold time} {capture time borrowed from endpoint}}} {
      dicorel::fail 2220 "$where: report line '$name' is not handled"
    }
  }
  foreach name {{launch clock source latency} {capture clock source latency} {capture clock reconvergence pessimism}} {
    if {[dict exists $adjustments $name] && [dict get $adjustments $name] != 0} {
      dicorel::fail 2221 "$where: $name is [dict get $adjustments $name], and only 0 is handled"
    }
  }
  set found {}
  foreach {name kind sign} {{capture library setup time} setup -1 {capture library hold time} hold 1
                            {capture time borrowed from endpoint} borrow 1} {
    if {[dict exists $adjustments $name]} {
      lappend found $kind $sign [dict get $adjustments $name]
    }
  }
  if {[llength $found] != 3} {
    dicorel::fail 2222 "$where: [expr {[llength $found]/3}] capture checks in the report, and one is handled"
  }
  lassign $found kind sign term
  set check [dict create kind $kind sign $sign report_term $term]
  if {$kind eq "borrow"} {
    return $check
  }
  if {[file dirname [dict get $clock_pin pin]] ne $instance} {
    dicorel::fail 2223 "$where: the capture clock ends at [dict get $clock_pin pin], not on $instance"
  }
  set clock_edge [expr {[dict get $clock_pin edge] eq "rise" ? "rising" : "falling"}]
  dict set check file [liberty_file $instance $libraries $corner $lib_dir]
  dict set check cell [lindex [dict get $libraries $instance] 0]
  dict set check pin [file tail [dict get $end pin]]
  dict set check related [file tail [dict get $clock_pin pin]]
  dict set check timing_type ${kind}_$clock_edge
  dict set check table [dict get $end edge]_constraint
  return $check
}

# The constraint table of a capture check. Tables are kept by file, its
# time and size, and the check, as a run looks each up many times.
proc dicorel::perpath::check_table {check} {
  variable tables
  set file [dict get $check file]
  if {![file readable $file]} {
    dicorel::fail 2225 "cannot read Liberty file $file"
  }
  set key [list $file [file mtime $file] [file size $file] \
             {*}[lmap name {cell pin related timing_type table} {dict get $check $name}]]
  if {![info exists tables($key)]} {
    set node [dicorel::liberty::read_cell $file [dict get $check cell]]
    set tables($key) [dicorel::liberty::find_table $node [dict get $check pin] [dict get $check related] \
                        [dict get $check timing_type] [dict get $check table]]
  }
  return $tables($key)
}

# Term (ns) of a capture check in the required time at a data slew and a
# clock slew (ns)
proc dicorel::perpath::check_term {check data_slew clock_slew} {
  if {[dict get $check kind] eq "borrow"} {
    return [dict get $check report_term]
  }
  return [expr {[dict get $check sign]*[dicorel::table::lookup [check_table $check] $clock_slew $data_slew]}]
}

# Our lookup at the report's own slews must give the printed term. The
# report rounds the slews and the term to its last digit, so the term
# must lie within the lookup's range over the rounded slews' intervals,
# widened by half a digit. This holds the table, edge and sense we take to
# STA's.
proc dicorel::perpath::check_lookup {path check} {
  variable lookup_ns
  if {[dict get $check kind] eq "borrow"} {
    return
  }
  set data_slew [dict get [lindex [dict get $path points] end] slew]
  set clock_slew [dict get [lindex [dict get $path capture_points] end] slew]
  set terms {}
  foreach data_step {-1 0 1} {
    foreach clock_step {-1 0 1} {
      lappend terms [check_term $check [expr {$data_slew + $data_step*$lookup_ns}] \
                       [expr {$clock_slew + $clock_step*$lookup_ns}]]
    }
  }
  set low [expr {[tcl::mathfunc::min {*}$terms] - $lookup_ns - 1e-9}]
  set high [expr {[tcl::mathfunc::max {*}$terms] + $lookup_ns + 1e-9}]
  set printed [dict get $check report_term]
  if {$printed < $low || $printed > $high} {
    dicorel::fail 2224 [format "path to %s: %s of %s %s (%s) at slews %s and %s ns gives a term of %.5f ns where report_checks prints %.4f" \
      [dict get $path endpoint] [dict get $check table] [dict get $check cell] [dict get $check timing_type] \
      [dict get $check file] $data_slew $clock_slew [lindex $terms 4] $printed]
  }
}

################################################################
# MEASURE AND COMPARE

# Arrival against the sum of the stage delays of the same run; fails past
# the bound.
proc dicorel::perpath::check_stage_sum {name arrival_ps stage_ps} {
  variable stage_sum_ps
  set sum 0.0
  foreach delay $stage_ps {
    set sum [expr {$sum + $delay}]
  }
  if {abs($arrival_ps - $sum) > $stage_sum_ps} {
    dicorel::fail 2230 [format "%s: arrival %.3f ps and the sum of its stage delays %.3f ps differ by more than %g ps" \
                          $name $arrival_ps $sum $stage_sum_ps]
  }
  return [expr {$arrival_ps - $sum}]
}

# One row of the per-path table. deck: {delay_ps slew_ns} of the path deck;
# clock: {arrival_ps slew_ns} of the capture clock deck.
proc dicorel::perpath::row {path reasons corner which foreign check deck clock} {
  lassign $deck delay_ps data_slew
  lassign $clock clock_ps clock_slew
  set launch [dict get $path launch time]
  set sta_delay [expr {[dict get $path arrival] - $launch}]
  set ngspice_delay [expr {$delay_ps/1000.0}]
  set ngspice_arrival [expr {$launch + $ngspice_delay}]
  set term [check_term $check $data_slew $clock_slew]
  set ngspice_required [expr {[dict get $path capture time] + $clock_ps/1000.0 + $term}]
  if {[dict get $path type] eq "max"} {
    set ngspice_slack [expr {$ngspice_required - $ngspice_arrival}]
  } else {
    set ngspice_slack [expr {$ngspice_arrival - $ngspice_required}]
  }
  set end [lindex [dict get $path points] end]
  return [dict create corner $corner library $which check [check_name $path] \
            launch_edge [launch_edge $path] startpoint [dict get $path startpoint] \
            endpoint [dict get $end pin] endpoint_edge [dict get $end edge] reasons $reasons \
            cells [arrival_cells $path] foreign $foreign gated [expr {$which eq "ours" && $foreign eq ""}] \
            launch_ns $launch sta_arrival_ns [dict get $path arrival] sta_required_ns [dict get $path required] \
            sta_slack_ns [dict get $path slack] ngspice_arrival_ns $ngspice_arrival \
            ngspice_required_ns $ngspice_required ngspice_slack_ns $ngspice_slack \
            sta_delay_ns $sta_delay ngspice_delay_ns $ngspice_delay \
            constraint_ns $term data_slew_ns $data_slew clock_slew_ns $clock_slew \
            error_pct [expr {($sta_delay - $ngspice_delay)/$ngspice_delay*100.0}] \
            error_ps [expr {($sta_delay - $ngspice_delay)*1000.0}]]
}

# Gated rows past the path gate
proc dicorel::perpath::gate_misses {rows} {
  variable gate_pct
  set out {}
  foreach row $rows {
    if {[dict get $row gated] && abs([dict get $row error_pct]) > $gate_pct} {
      lappend out $row
    }
  }
  return $out
}

# Rows past the gate's bound whether gated or not
proc dicorel::perpath::misses {rows} {
  variable gate_pct
  lmap row $rows {expr {abs([dict get $row error_pct]) > $gate_pct ? $row : [continue]}}
}

################################################################
# CORNERS

proc dicorel::perpath::enumerate_script {setup result} {
  return "$setup\ndicorel::write_file [list $result] \[dicorel::perpath::enumerate\]\n"
}

# Rows of every selected path at each corner, with the kit's Liberty and
# with ours from lib_dir read first. design: -netlist and -sdc in place of
# c17's. gated_only keeps the gated paths alone. Returns {rows notes}.
proc dicorel::perpath::correlate {corners lib_dir dir jobs direct {design {}} {gated_only 0}} {
  file mkdir $dir
  set design [dict merge [dicorel::design::default_files] $design]
  set spef [dicorel::design::make_spef [file join $dir c17_top.spef] -netlist [dict get $design -netlist]]
  set rows {}
  set notes {}
  foreach corner $corners {
    set corner_dir [file join $dir $corner]
    file mkdir $corner_dir

    # SELECTION
    set scripts [dict create]
    set setups [dict create]
    foreach which {kit ours} {
      set options [list -spef $spef {*}$design]
      if {$which eq "ours"} {
        lappend options -lib_dir $lib_dir
      }
      dict set setups $which "package require dicorel\n[dicorel::design::link_script $corner {*}$options]"
      dict set scripts $which [file join $corner_dir enumerate_$which.tcl]
      dicorel::write_file [dict get $scripts $which] \
        [enumerate_script [dict get $setups $which] [file join $corner_dir enumerate_$which.dict]]
    }
    set results [dicorel::paths::run_scripts $scripts $jobs]
    set selected [dict create]
    set decks_by_key [dict create]
    set clocks_by_key [dict create]
    foreach which {kit ours} {
      lassign [dict get $results $which] status output
      set file [file join $corner_dir enumerate_$which.dict]
      if {$status != 0 || ![file exists $file]} {
        dicorel::fail 2240 "listing the paths of $corner with the $which Liberty failed:\n$output"
      }
      set listing [dicorel::read_file $file]
      dict set selected $which listing $listing
      foreach type {max min} {
        set paths [dicorel::paths::parse_checks [dict get $listing reports $type] \
                     "report_checks -path_delay $type of $corner with the $which Liberty"]
        if {[llength $paths] >= $dicorel::perpath::report_limit} {
          dicorel::fail 2241 "$corner $which $type: report_checks gave $dicorel::perpath::report_limit paths, so the list may be cut"
        }
        set chosen [select $paths [dict get $listing libraries] $which $direct]
        if {$gated_only} {
          set chosen [gated_entries $chosen $which]
        }
        dict set selected $which $type $chosen
        foreach entry $chosen {
          set path [lindex $entry 0]
          set key [key $path]
          if {![dict exists $decks_by_key $key]} {
            dict set path args [dicorel::paths::explicit_args $path]
            dict set decks_by_key $key $path
          }
          if {![dict exists $clocks_by_key [clock_key $path]]} {
            dict set clocks_by_key [clock_key $path] $path
          }
        }
      }
    }

    # DECKS
    set facts [dict get $selected kit listing facts]
    set cells [dicorel::paths::cells_file [dict get $facts instances] $corner_dir]
    set setting [dicorel::paths::setting $corner $facts $cells]
    dict set setting nets [dict get $facts nets]
    set path_list [dict values $decks_by_key]
    set decks [dicorel::paths::path_decks $corner path_timing $path_list [dict get $setups kit] \
                 $corner_dir $setting $jobs]
    set jobs_list {}
    set deck_of [dict create]
    foreach deck $decks {
      set path [dict get $deck path]
      if {[dict exists $deck error]} {
        dicorel::fail 2242 "$corner: no deck for the path [key $path]: [dict get $deck error]"
      }
      set problems [dicorel::paths::check_deck [dict get $deck processed text] $path $facts [dict get $setting share]]
      if {$problems ne ""} {
        dicorel::fail 2243 "$corner [dict get $deck name] ([key $path]) fails the deck check:\n[join $problems \n]"
      }
      dict set deck_of [key $path] $deck
      lappend jobs_list [dict get $deck job]
    }
    set clock_of [dict create]
    set index 0
    foreach {clock_key path} $clocks_by_key {
      incr index
      set clock [string trimright [dict get $path capture clock] ']
      if {![dict exists $selected kit listing clocks $clock]} {
        dicorel::fail 2244 "$corner: capture clock $clock of [dict get $path endpoint] is not a clock of the design"
      }
      set processed [clock_deck $path $setting [dict get $selected kit listing clocks $clock]]
      set job [dict create name $corner/clock_timing/clock_$index deck [dict get $processed text] \
                 section [dict get $setting section] expect [dict get $processed expect]]
      dict set clock_of $clock_key $job
      lappend jobs_list $job
    }

    # RUN
    set measured [dicorel::run::batch $jobs_list]
    set seconds [dicorel::report::ngspice_seconds $dicorel::run::last_stats]
    lappend notes [format "%s: %d path decks and %d capture clock decks, %d simulated in this run with %.0f s of ngspice, %d taken from the cache" \
                     $corner [dict size $deck_of] [dict size $clock_of] [dict get $dicorel::run::last_stats simulated] \
                     $seconds [dict get $dicorel::run::last_stats cached]]

    # MEASURE
    set deck_figures [dict create]
    set worst_sum 0.0
    dict for {key deck} $deck_of {
      set values [dict get $measured [dict get $deck job name]]
      set arrival_ps [expr {[lindex [dict get $values arrival] end]*1e12}]
      set stage_ps [lmap measure [dict keys [dict get $deck processed stages]] {
        expr {[lindex [dict get $values $measure] end]*1e12}
      }]
      set difference [check_stage_sum "$corner [dict get $deck name] ($key)" $arrival_ps $stage_ps]
      if {abs($difference) > abs($worst_sum)} {
        set worst_sum $difference
      }
      set slew [expr {[lindex [dict get $values endpoint_slew] end]*1e9/[dict get $setting thresholds slew_derate]}]
      dict set deck_figures $key [list $arrival_ps $slew]
    }
    set clock_figures [dict create]
    dict for {clock_key job} $clock_of {
      set values [dict get $measured [dict get $job name]]
      dict set clock_figures $clock_key [list [expr {[lindex [dict get $values arrival] end]*1e12}] \
        [expr {[lindex [dict get $values endpoint_slew] end]*1e9/[dict get $setting thresholds slew_derate]}]]
    }
    lappend notes [format "%s: arrival less the sum of its stage delays, worst over the path decks: %.4f ps" $corner $worst_sum]

    # COMPARE
    foreach which {kit ours} {
      set libraries [dict get $selected $which listing libraries]
      foreach type {max min} {
        foreach entry [dict get $selected $which $type] {
          lassign $entry path reasons
          set check [capture_check $path $libraries $corner $lib_dir]
          check_lookup $path $check
          set foreign [expr {$which eq "ours" ? [foreign_cells $path $libraries] : ""}]
          lappend rows [row $path $reasons $corner $which $foreign $check \
                          [dict get $deck_figures [key $path]] [dict get $clock_figures [clock_key $path]]]
        }
      }
    }
  }
  return [list $rows $notes]
}

################################################################
# REPORT

# Rows of one corner and Liberty in table order: setup before hold, rising
# launch before falling, then by STA slack.
proc dicorel::perpath::ordered {rows corner which} {
  set members {}
  foreach row $rows {
    if {[dict get $row corner] eq $corner && [dict get $row library] eq $which} {
      lappend members $row
    }
  }
  return [lsort -command [list apply {{a b} {
    foreach key {check launch_edge} {
      set by [string compare [dict get $b $key] [dict get $a $key]]
      if {$by != 0} { return $by }
    }
    set by [expr {[dict get $a sta_slack_ns] < [dict get $b sta_slack_ns] ? -1 : [dict get $a sta_slack_ns] > [dict get $b sta_slack_ns] ? 1 : 0}]
    if {$by != 0} { return $by }
    return [string compare [dict get $a endpoint] [dict get $b endpoint]]
  }}] $members]
}

# Worst error of each corner, Liberty, launch edge and check: a list of
# {corner which edge check count worst_row}, worst by magnitude of %.
proc dicorel::perpath::worst_errors {rows} {
  set out {}
  foreach corner [dict keys $dicorel::corners] {
    foreach which {kit ours} {
      foreach edge {rise fall} {
        foreach check {setup hold} {
          set worst ""
          set count 0
          foreach row $rows {
            if {[dict get $row corner] ne $corner || [dict get $row library] ne $which
                || [dict get $row launch_edge] ne $edge || [dict get $row check] ne $check} { continue }
            incr count
            if {$worst eq "" || abs([dict get $row error_pct]) > abs([dict get $worst error_pct])} {
              set worst $row
            }
          }
          if {$count > 0} {
            lappend out [list $corner $which $edge $check $count $worst]
          }
        }
      }
    }
  }
  return $out
}

proc dicorel::perpath::path_name {row} {
  return "[dict get $row startpoint] to [dict get $row endpoint] [dict get $row endpoint_edge]"
}

# Corner and Liberty heading
proc dicorel::perpath::heading {corner which} {
  set kit ${dicorel::library}__[dicorel::corner $corner kit]
  if {$which eq "kit"} {
    return "$corner, $kit (kit)"
  }
  return "$corner, [dicorel::writer::library_name [dict create library $kit]] (ours, with the kit's for the rest)"
}

proc dicorel::perpath::report_text {rows notes command} {
  variable gate_pct
  set text "# Per-path results\n\n"
  append text "Made by `$command`.\n\n"
  append text "Each register-to-register path is timed by report_checks and simulated whole in\n"
  append text "its write_path_spice deck. The path delay is the arrival less the ideal launch\n"
  append text "edge, and the error is STA less ngspice in % of the ngspice path delay and in\n"
  append text "ps. The ngspice required time is the capture edge plus the capture clock\n"
  append text "deck's arrival at the capture pin, less the setup or plus the hold that the\n"
  append text "Liberty gives at the data and clock slews of the two decks. A latch setup\n"
  append text "takes STA's time borrowed, as STA times it to the opening edge. Paths are\n"
  append text "chosen as the worst three by slack of each launch edge (one a endpoint), the\n"
  append text "direct path, and with our Liberty every path whose arrival runs only through\n"
  append text [format "our cells, which the path gate holds to %g%%. Times are in ns.\n" $gate_pct]

  append text "\n## Worst errors\n\n"
  append text "| corner | Liberty | launch edge | check | paths | worst error (%) | worst error (ps) | path |\n"
  append text "|---|---|---|---|---|---|---|---|\n"
  foreach entry [worst_errors $rows] {
    lassign $entry corner which edge check count row
    append text [format "| %s | %s | %s | %s | %d | %.2f | %.1f | %s |\n" $corner $which $edge $check $count \
                   [dict get $row error_pct] [dict get $row error_ps] [path_name $row]]
  }

  foreach corner [dict keys $dicorel::corners] {
    foreach which {kit ours} {
      set members [ordered $rows $corner $which]
      if {[llength $members] == 0} { continue }
      append text "\n## [heading $corner $which]\n\n"
      append text "| check | launch | startpoint | endpoint | chosen as | STA arrival | STA required | STA slack | ngspice arrival | ngspice required | ngspice slack | STA delay | ngspice delay | error (%) | error (ps) |\n"
      append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
      foreach row $members {
        append text [format "| %s | %s | %s | %s %s | %s | %.4f | %.4f | %.4f | %.4f | %.4f | %.4f | %.4f | %.4f | %.2f | %.1f |\n" \
          [dict get $row check] [dict get $row launch_edge] [dict get $row startpoint] [dict get $row endpoint] \
          [dict get $row endpoint_edge] [join [dict get $row reasons] ", "] \
          [dict get $row sta_arrival_ns] [dict get $row sta_required_ns] [dict get $row sta_slack_ns] \
          [dict get $row ngspice_arrival_ns] [dict get $row ngspice_required_ns] [dict get $row ngspice_slack_ns] \
          [dict get $row sta_delay_ns] [dict get $row ngspice_delay_ns] [dict get $row error_pct] [dict get $row error_ps]]
      }
    }
  }

  append text "\n## Path gate\n\n"
  set gated [lmap row $rows {expr {[dict get $row gated] ? $row : [continue]}}]
  set failed [gate_misses $rows]
  if {[llength $gated] == 0} {
    append text "No path of our Liberty runs only through our cells, so the gate holds no path.\n"
  } else {
    set worst [lindex [lsort -real -decreasing -command {apply {{a b} {
      expr {abs([dict get $a error_pct]) < abs([dict get $b error_pct]) ? -1 : abs([dict get $a error_pct]) > abs([dict get $b error_pct]) ? 1 : 0}
    }}} $gated] 0]
    append text [format "%d rows of our Liberty run only through our cells. The worst is %.2f%% (%.1f ps), %s %s at %s.\n" \
                   [llength $gated] [dict get $worst error_pct] [dict get $worst error_ps] \
                   [dict get $worst check] [path_name $worst] [dict get $worst corner]]
    if {[llength $failed] == 0} {
      append text [format "Every one is within %g%%.\n" $gate_pct]
    } else {
      append text [format "\n%d miss the %g%% gate:\n\n" [llength $failed] $gate_pct]
      foreach row $failed {
        append text [format "- %s %s %s: %.2f%% (%.1f ps)\n" [dict get $row corner] [dict get $row check] \
                       [path_name $row] [dict get $row error_pct] [dict get $row error_ps]]
      }
    }
  }

  append text "\n## Paths not gated\n\n"
  append text "Paths of our Liberty that pass a cell our Liberty does not hold yet are reported\n"
  append text "and not gated, because their arrival takes the kit's tables for that cell.\n\n"
  set listed [dict create]
  foreach row $rows {
    if {[dict get $row library] eq "ours" && ![dict get $row gated]} {
      dict set listed "[dict get $row corner] [dict get $row check] [path_name $row]" [dict get $row foreign]
    }
  }
  if {[dict size $listed] == 0} {
    append text "None.\n"
  }
  dict for {name foreign} $listed {
    append text "- $name: through [join [lmap cell $foreign {dicorel::arcs::short_cell $cell}] {, }]\n"
  }

  append text "\n## Path misses\n\n"
  append text [format "Rows past %g%% that the gate does not hold. Misses of the kit's Liberty are\n" $gate_pct]
  append text "findings and fail nothing.\n\n"
  set missed [lmap row [misses $rows] {expr {[dict get $row gated] ? [continue] : $row}}]
  if {[llength $missed] == 0} {
    append text "None.\n"
  } else {
    append text "| corner | Liberty | check | path | error (%) | error (ps) |\n|---|---|---|---|---|---|\n"
    foreach row $missed {
      append text [format "| %s | %s | %s | %s | %.2f | %.1f |\n" [dict get $row corner] [dict get $row library] \
                     [dict get $row check] [path_name $row] [dict get $row error_pct] [dict get $row error_ps]]
    }
  }

  append text "\n## Decks\n\n"
  foreach note $notes {
    append text "- $note\n"
  }
  return $text
}

# One row a line, for a spreadsheet; a field never holds a comma
proc dicorel::perpath::csv_text {rows} {
  set columns {corner library check launch_edge startpoint endpoint endpoint_edge reasons gated foreign
               launch_ns sta_arrival_ns sta_required_ns sta_slack_ns ngspice_arrival_ns ngspice_required_ns
               ngspice_slack_ns sta_delay_ns ngspice_delay_ns constraint_ns data_slew_ns clock_slew_ns
               error_pct error_ps}
  set text "[join [lmap column $columns {expr {$column eq "foreign" ? "foreign_cells" : $column}}] ,]\n"
  foreach row $rows {
    set fields {}
    foreach column $columns {
      set value [dict get $row $column]
      if {$column in {reasons foreign}} {
        set value [join $value " "]
      }
      if {[regexp {[,"\n]} $value]} {
        dicorel::fail 2250 "path row to [dict get $row endpoint]: $column '$value' holds a comma, quote or line break"
      }
      if {[string match *_ns $column]} {
        set value [format %.5f $value]
      } elseif {[string match error_* $column]} {
        set value [format %.4f $value]
      }
      lappend fields $value
    }
    append text [join $fields ,] \n
  }
  return $text
}
