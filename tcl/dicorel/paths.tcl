namespace eval dicorel::paths {}

################################################################
# CHILD STA PROCESSES

# Run Tcl scripts, each in an sta process of its own with the package
# loaded, at most "jobs" at once. Returns a dict name -> {status output};
# a crash is a non-zero status, which fails that script alone.
proc dicorel::paths::run_scripts {scripts jobs} {
  variable pool
  array unset pool
  set pool(queue) [dict keys $scripts]
  set pool(running) 0
  set pool(done) 0
  set pool(results) [dict create]
  set pool(scripts) $scripts
  set pool(jobs) $jobs
  if {[dict size $scripts] == 0} {
    return {}
  }
  fill_scripts
  while {$pool(done) < [dict size $scripts]} {
    vwait dicorel::paths::pool(done)
  }
  return $pool(results)
}

proc dicorel::paths::fill_scripts {} {
  variable pool
  while {$pool(running) < $pool(jobs) && [llength $pool(queue)] > 0} {
    set name [lindex $pool(queue) 0]
    set pool(queue) [lrange $pool(queue) 1 end]
    set path [dict get $pool(scripts) $name]
    set channel [open [list | [file join $dicorel::root bin dicorel] $path 2>@1] r]
    fconfigure $channel -blocking 0
    set pool(output,$channel) ""
    incr pool(running)
    fileevent $channel readable [list dicorel::paths::script_output $channel $name]
  }
}

proc dicorel::paths::script_output {channel name} {
  variable pool
  append pool(output,$channel) [read $channel]
  if {![eof $channel]} {
    return
  }
  fconfigure $channel -blocking 1
  set status [catch {close $channel} message]
  dict set pool(results) $name [list $status $pool(output,$channel)]
  unset pool(output,$channel)
  incr pool(running) -1
  fill_scripts
  incr pool(done)
}

################################################################
# DECKS OF A CORNER

# Settings of the post-processor for a corner, from the kit's header.
proc dicorel::paths::setting {corner plan cells} {
  set context [dicorel::char::context $corner]
  set header [dict get $context header]
  set thresholds [dict create]
  foreach {key name} {input_rise input_threshold_pct_rise input_fall input_threshold_pct_fall
                      output_rise output_threshold_pct_rise output_fall output_threshold_pct_fall
                      slew_lower_rise slew_lower_threshold_pct_rise slew_upper_rise slew_upper_threshold_pct_rise
                      slew_lower_fall slew_lower_threshold_pct_fall slew_upper_fall slew_upper_threshold_pct_fall
                      slew_derate slew_derate_from_library} {
    dict set thresholds $key [dict get $header $name]
  }
  return [dict create corner $corner vdd [dict get $context vdd] temp [dict get $context temp] \
            share [dict get $context ramp_share] thresholds $thresholds \
            models [dict get $context models] section [dict get $context section] \
            cells $cells kit [dict get $context kit_file] \
            instances [dict get $plan instances] inputs [dict get $plan inputs] \
            port_loads [dict get $plan port_loads]]
}

# One file with the scannable copy of every cell the design uses
proc dicorel::paths::cells_file {instances dir} {
  set text ""
  foreach cell [lsort -unique [dict values $instances]] {
    append text [dicorel::read_file [dicorel::netlist::scannable_for $cell]] "\n"
  }
  set path [file join $dir cells.spice]
  if {![file exists $path] || [dicorel::read_file $path] ne $text} {
    dicorel::write_file $path $text
  }
  return $path
}

# setup: Tcl lines that read the libraries, the design, its SDC and SPEF
# inside sta. Returns the plan and, per path, its deck job or the reason
# write_path_spice gave none.
proc dicorel::paths::corner_decks {corner setup dir jobs} {
  file mkdir $dir
  set plan_file [file join $dir plan.dict]
  set script [file join $dir plan.tcl]
  dicorel::write_file $script "$setup\ndicorel::write_file [list $plan_file] \[dicorel::paths::plan_design\]\n"
  set result [dict get [run_scripts [dict create plan $script] 1] plan]
  if {[lindex $result 0] != 0 || ![file exists $plan_file]} {
    dicorel::fail 1340 "planning the paths of corner $corner failed:\n[lindex $result 1]"
  }
  set plan [dicorel::read_file $plan_file]

  set cells [cells_file [dict get $plan instances] $dir]
  set setting [setting $corner $plan $cells]
  set decks [path_decks $corner paths [dict get $plan paths] $setup $dir $setting $jobs]
  foreach arc [dict get $plan uncovered] {
    set name "arc_[join $arc _]"
    set processed [arc_deck $arc $plan $setting receivers]
    lappend decks [dict create name $name arc $arc processed $processed \
      job [dict create name $corner/paths/$name deck [dict get $processed text] \
             section [dict get $setting section] expect [dict get $processed expect]]]
  }
  return [dict create plan $plan setting $setting decks $decks]
}

# Path decks, one sta each; a crash leaves the reason in place of the job
proc dicorel::paths::path_decks {corner kind paths setup dir setting jobs} {
  set scripts [dict create]
  set index 0
  foreach path $paths {
    incr index
    set path_dir [file join $dir path_$index]
    file delete -force $path_dir
    file mkdir $path_dir
    set script [file join $path_dir write.tcl]
    dicorel::write_file $script "$setup\nwrite_path_spice -path_args [list [dict get $path args]] \
      -spice_file [list [file join $path_dir deck.sp]] -lib_subckt_file [list [dict get $setting cells]] \
      -model_file [list [dict get $setting models]] -power VPWR -ground VGND -simulator ngspice\n"
    dict set scripts path_$index $script
  }
  set written [run_scripts $scripts $jobs]

  set decks {}
  set index 0
  foreach path $paths {
    incr index
    set name path_$index
    lassign [dict get $written $name] status output
    set file [file join $dir $name deck.sp_1.sp]
    if {$status != 0 || ![file exists $file]} {
      lappend decks [dict create name $name path $path error "write_path_spice failed: [string trim $output]"]
      continue
    }
    set deck [parse_deck [dicorel::read_file $file] $file]
    set includes {}
    foreach include [dict get $deck includes] {
      if {[file pathtype $include] ne "absolute"} {
        set include [file join [file dirname $file] $include]
      }
      lappend includes $include
    }
    dict set deck includes $includes
    set processed [post_process $deck $path $setting]
    lappend decks [dict create name $name path $path processed $processed \
      job [dict create name $corner/$kind/$name deck [dict get $processed text] \
             section [dict get $setting section] expect [dict get $processed expect]]]
  }
  return $decks
}

################################################################
# PER-ARC ROWS OF A CORNER

# ngspice delay (ps) of every arc from finished decks. An arc that several
# decks measure takes the first deck's figure, in deck order.
proc dicorel::paths::arc_delays {decks results} {
  set out [dict create]
  foreach deck $decks {
    if {![dict exists $deck job]} { continue }
    set measures [dict get $results [dict get $deck job name]]
    dict for {measure arc} [dict get $deck processed stages] {
      if {[dict exists $out $arc]} { continue }
      dict set out $arc [expr {[lindex [dict get $measures $measure] end]*1e12}]
    }
  }
  return $out
}

# The report_dcalc record of an arc with the given output edge
proc dicorel::paths::dcalc_record {text arc} {
  lassign $arc instance from to edge
  foreach record [dicorel::arcs::parse_dcalc $text "report_dcalc $instance/$from $instance/$to"] {
    if {[dict get $record to_edge] eq $edge && [dict exists $record delay]} {
      return $record
    }
  }
  dicorel::fail 1360 "report_dcalc of $instance/$from to $instance/$to has no $edge output arc"
}

# Rows of one corner: the kit's plan for every arc, and a second plan when
# our library is read first, for the arcs of the cells it holds.
proc dicorel::paths::corner_rows {corner delays kit_plan our_plan} {
  set rows {}
  foreach {plan which} [list $kit_plan kit $our_plan ours] {
    if {$plan eq ""} { continue }
    dict for {arc ngspice} $delays {
      lassign $arc instance from to edge
      set record [dcalc_record [dict get $plan dcalc [list $instance $from $to]] $arc]
      set library [dict get $record library]
      if {$which eq "ours" && ![string match dicorel_* $library]} { continue }
      lappend rows [dicorel::arcs::dcalc_row $record $corner $instance $ngspice]
    }
  }
  return $rows
}

################################################################
# CORRELATION

proc dicorel::paths::plan_only {setup dir name} {
  file mkdir $dir
  set plan_file [file join $dir $name.dict]
  set script [file join $dir $name.tcl]
  dicorel::write_file $script "$setup\ndicorel::write_file [list $plan_file] \[dicorel::paths::plan_design\]\n"
  lassign [dict get [run_scripts [dict create $name $script] 1] $name] status output
  if {$status != 0 || ![file exists $plan_file]} {
    dicorel::fail 1361 "planning $name failed:\n$output"
  }
  return [dicorel::read_file $plan_file]
}

# Per-arc rows, kit Liberty and ours; returns {rows notes}
proc dicorel::paths::correlate {corners lib_dir dir jobs {design {}}} {
  file mkdir $dir
  set design [dict merge [dicorel::design::default_files] $design]
  set spef [dicorel::design::make_spef [file join $dir c17_top.spef] -netlist [dict get $design -netlist]]
  set rows {}
  set notes {}
  foreach corner $corners {
    set corner_dir [file join $dir $corner]
    set setup "package require dicorel\n[dicorel::design::link_script $corner -spef $spef {*}$design]"
    set decks [corner_decks $corner $setup $corner_dir $jobs]
    set plan [dict get $decks plan]
    set setting [dict get $decks setting]

    # Arcs of a path whose deck write_path_spice did not write get decks
    # of their own, and the deck check runs on every path deck.
    set measured [dict create]
    set failed {}
    foreach deck [dict get $decks decks] {
      if {[dict exists $deck error]} {
        lappend failed $deck
        continue
      }
      foreach arc [dict values [dict get $deck processed stages]] {
        dict set measured $arc 1
      }
      if {[dict exists $deck path]} {
        set problems [check_deck [dict get $deck processed text] [dict get $deck path] $plan [dict get $setting share]]
        if {$problems ne ""} {
          dicorel::fail 1362 "$corner [dict get $deck name] ([dict get $deck path args]) fails the deck check:\n[join $problems \n]"
        }
      }
    }
    set all [dict get $decks decks]
    foreach deck $failed {
      lappend notes "$corner [dict get $deck name]: [dict get $deck error]"
      foreach arc [dict get $deck path arcs] {
        if {[dict exists $measured $arc]} { continue }
        set name "arc_[join $arc _]"
        set processed [arc_deck $arc $plan $setting receivers]
        lappend all [dict create name $name arc $arc processed $processed \
          job [dict create name $corner/paths/$name deck [dict get $processed text] \
                 section [dict get $setting section] expect [dict get $processed expect]]]
        dict set measured $arc 1
      }
    }

    set jobs_list {}
    foreach deck $all {
      if {[dict exists $deck job]} {
        lappend jobs_list [dict get $deck job]
      }
    }
    set results [dicorel::run::batch $jobs_list]
    set seconds [dicorel::report::ngspice_seconds $dicorel::run::last_stats]
    set path_count [llength [lsearch -all -glob [lmap deck $all {dict exists $deck path}] 1]]
    lappend notes [format "%s: %d decks (%d from write_path_spice, %d of our own), %d simulated in this run with %.0f s of ngspice, %d taken from the cache" \
                     $corner [llength $jobs_list] [expr {[llength [dict get $plan paths]] - [llength $failed]}] \
                     [expr {[llength $jobs_list] - [llength [dict get $plan paths]] + [llength $failed]}] \
                     [dict get $dicorel::run::last_stats simulated] $seconds \
                     [dict get $dicorel::run::last_stats cached]]

    set own {}
    set measured_paths {}
    foreach deck $all {
      if {[dict exists $deck arc]} {
        lappend own [dict get $deck arc]
      } elseif {![dict exists $deck error]} {
        lappend measured_paths [dict get $deck path]
      }
    }
    check_cover [lsort [dict keys [dict get $plan arcs]]] $measured_paths $own
    set delays [arc_delays $all $results]

    set our_plan ""
    if {$lib_dir ne ""} {
      set our_setup "package require dicorel\n[dicorel::design::link_script $corner -lib_dir $lib_dir -spef $spef {*}$design]"
      set our_plan [plan_only $our_setup $corner_dir ours]
    }
    set rows [concat $rows [corner_rows $corner $delays $plan $our_plan]]
  }
  return [list $rows $notes]
}

# Arcs that neither a path nor a deck of our own measures. Fails naming them.
proc dicorel::paths::check_cover {arcs paths own} {
  set missing {}
  foreach arc [uncovered $arcs $paths] {
    if {$arc ni $own} {
      lappend missing [join $arc]
    }
  }
  if {$missing ne ""} {
    dicorel::fail 1364 "no deck measures [join $missing {, }]"
  }
  return [llength $arcs]
}
