################################################################
# USER COMMANDS

sta::define_cmd_args "dicorel_write_lib" {-out_dir dir\
                                          [-committed_dir dir]\
                                          [-sigma none|committed|full]\
                                          [-pending file]\
                                          [-corners corners]\
                                          [-cells cells]\
                                          [-jobs count]\
                                          [-note text]\
                                          [-report file]}

proc dicorel_write_lib {args} {
  sta::parse_key_args "dicorel_write_lib" args \
    keys {-out_dir -committed_dir -sigma -pending -corners -cells -jobs -note -report} flags {} 1
  if {$args ne ""} {
    dicorel::fail 901 "dicorel_write_lib: unexpected argument '$args'"
  }
  if {![info exists keys(-out_dir)]} {
    dicorel::fail 902 "dicorel_write_lib: -out_dir is required"
  }
  set corners [dict keys $dicorel::corners]
  if {[info exists keys(-corners)]} {
    set corners $keys(-corners)
    foreach corner $corners {
      dicorel::corner $corner
    }
  }
  set cells $dicorel::built_cells
  if {[info exists keys(-cells)]} {
    set cells $keys(-cells)
    foreach cell $cells {
      if {$cell ni $dicorel::cells} {
        dicorel::fail 903 "dicorel_write_lib: $cell is not one of the cells of the plan"
      }
    }
  }
  if {[info exists keys(-jobs)]} {
    dicorel::run::set_jobs $keys(-jobs)
  }
  set committed ""
  if {[info exists keys(-committed_dir)]} {
    set committed $keys(-committed_dir)
  }
  set note ""
  if {[info exists keys(-note)]} {
    set note $keys(-note)
  }
  set mode none
  if {[info exists keys(-sigma)]} {
    set mode $keys(-sigma)
    if {$mode ni {none committed full}} {
      dicorel::fail 907 "dicorel_write_lib: -sigma is none, committed or full, not '$mode'"
    }
  }
  set pending [file join $dicorel::root signoff pending]
  if {[info exists keys(-pending)]} {
    set pending $keys(-pending)
  }
  set start [clock seconds]
  set written [dicorel::char::build_library $corners $cells $keys(-out_dir) $committed $note]
  set stats $dicorel::run::last_stats
  set statistics_dir [file join $dicorel::root lib]
  if {$mode eq "full"} {
    # NOMINAL, THEN SAMPLES, THE CI CHECK AND THE LIBRARY WITH ITS SIGMA
    lassign [dicorel::montecarlo::full_build $corners $cells $keys(-out_dir) $keys(-out_dir)] files full_stats
    foreach path $files {
      puts "wrote $path"
    }
    set statistics_dir $keys(-out_dir)
    set judged [dicorel::montecarlo::ci_run $corners $cells $keys(-out_dir)]
    set misses [dict create]
    foreach result $judged {
      if {![dict get $result pass]} {
        dict set misses [dicorel::montecarlo::miss_key $result] [dicorel::montecarlo::miss_reason $result]
      }
    }
    dicorel::write_file $pending [dicorel::montecarlo::pending_with $pending $misses]
    puts "[dict size $misses] CI figures miss the seed rule; their rows are in $pending"
    set stats [dict create cached [expr {[dict get $stats cached] + [dict get $full_stats cached]}] \
                 simulated [expr {[dict get $stats simulated] + [dict get $full_stats simulated]}] \
                 seconds [dict merge [dict get $stats seconds] [dict get $full_stats seconds]]]
  }
  if {$mode ne "none"} {
    set leave_out [dicorel::montecarlo::left_out [dicorel::montecarlo::listed_misses $pending]]
    set written [dicorel::char::build_library $corners $cells $keys(-out_dir) $committed $note \
                   [dict create statistics_dir $statistics_dir leave_out $leave_out]]
  }
  foreach path $written {
    puts "wrote $path"
  }
  set seconds [expr {[clock seconds] - $start}]
  puts "library build took $seconds s on [dicorel::run::jobs] workers"
  if {[info exists keys(-report)]} {
    dicorel::write_file $keys(-report) [dicorel::report::build_text $note $corners $cells \
      $written $seconds [dicorel::run::jobs] $stats]
    puts "wrote $keys(-report)"
  }
  return $written
}

sta::define_cmd_args "dicorel_report_between" {-lib_dir dir\
                                               -out file\
                                               [-corners corners]\
                                               [-jobs count]\
                                               [-note command]}

proc dicorel_report_between {args} {
  sta::parse_key_args "dicorel_report_between" args \
    keys {-lib_dir -out -corners -jobs -note} flags {} 1
  foreach key {-lib_dir -out} {
    if {![info exists keys($key)]} {
      dicorel::fail 904 "dicorel_report_between: $key is required"
    }
  }
  set corners [dict keys $dicorel::corners]
  if {[info exists keys(-corners)]} {
    set corners $keys(-corners)
  }
  if {[info exists keys(-jobs)]} {
    dicorel::run::set_jobs $keys(-jobs)
  }
  set rows {}
  foreach cell $dicorel::built_cells {
    set rows [concat $rows [dicorel::report::between_points $keys(-lib_dir) $corners $cell]]
  }
  set command [dicorel::report::command_line]
  if {[info exists keys(-note)]} {
    set command $keys(-note)
  }
  dicorel::write_file $keys(-out) [dicorel::report::between_text $rows $command]
  puts "wrote $keys(-out)"
}

sta::define_cmd_args "dicorel_signoff_figures" {-report file\
                                                -out file\
                                                [-note command]}

proc dicorel_signoff_figures {args} {
  sta::parse_key_args "dicorel_signoff_figures" args \
    keys {-report -out -note} flags {} 1
  foreach key {-report -out} {
    if {![info exists keys($key)]} {
      dicorel::fail 905 "dicorel_signoff_figures: $key is required"
    }
  }
  set command [dicorel::report::command_line]
  if {[info exists keys(-note)]} {
    set command $keys(-note)
  }
  set figures [dicorel::report::signoff_figures $keys(-report)]
  dicorel::write_file $keys(-out) [dicorel::report::signoff_text $figures $keys(-report) $command]
  puts "wrote $keys(-out)"
}

sta::define_cmd_args "dicorel_correlate" {-out file\
                                          [-lib_dir dir]\
                                          [-corners corners]\
                                          [-jobs count]\
                                          [-note command]}

proc dicorel_correlate {args} {
  sta::parse_key_args "dicorel_correlate" args \
    keys {-out -lib_dir -corners -jobs -note} flags {} 1
  if {![info exists keys(-out)]} {
    dicorel::fail 906 "dicorel_correlate: -out is required"
  }
  set corners [dict keys $dicorel::corners]
  if {[info exists keys(-corners)]} {
    set corners $keys(-corners)
    foreach corner $corners {
      dicorel::corner $corner
    }
  }
  if {[info exists keys(-jobs)]} {
    dicorel::run::set_jobs $keys(-jobs)
  }
  set lib_dir [file join $dicorel::root lib]
  if {[info exists keys(-lib_dir)]} {
    set lib_dir [file normalize $keys(-lib_dir)]
  }
  set command [dicorel::report::command_line]
  if {[info exists keys(-note)]} {
    set command $keys(-note)
  }
  set dir [file join [dicorel::build_dir] correlate]
  lassign [dicorel::paths::correlate $corners $lib_dir $dir [dicorel::run::jobs]] rows notes
  set plots [dict create]
  foreach corner $corners {
    foreach library [lsort -unique [lmap row $rows {expr {[dict get $row corner] eq $corner ? [dict get $row library] : ""}}]] {
      if {$library eq ""} { continue }
      set selected [lmap row $rows {expr {[dict get $row corner] eq $corner && [dict get $row library] eq $library ? $row : [continue]}}]
      dict set plots [list $corner $library] [dicorel::arcs::plot_histograms [dicorel::arcs::histograms $selected] \
                                                [file join $dir plots] ${corner}_$library]
    }
  }
  set text [dicorel::arcs::report_text $rows $command $plots]
  append text "\n## Decks\n\n"
  foreach note $notes {
    append text "- $note\n"
  }
  dicorel::write_file $keys(-out) $text
  puts "wrote $keys(-out)"
  return $rows
}
