################################################################
# USER COMMANDS

# Checked corners, default all
proc dicorel::option_corners {keys_name} {
  upvar 1 $keys_name keys
  if {![info exists keys(-corners)]} {
    return [dict keys $dicorel::corners]
  }
  foreach corner $keys(-corners) {
    dicorel::corner $corner
  }
  return $keys(-corners)
}

sta::define_cmd_args "dicorel_write_lib" {-out_dir dir\
                                          [-committed_dir dir]\
                                          [-sigma none|committed|full|reference]\
                                          [-pending file]\
                                          [-corners corners]\
                                          [-cells cells]\
                                          [-full_corners corners]\
                                          [-jobs count]\
                                          [-note text]\
                                          [-report file]\
                                          [-cell_reports dir]}

# -cells and -full_corners limit only the full Monte Carlo. The CI check
# and the seed rule still run for every cell and corner with LVF.
proc dicorel_write_lib {args} {
  sta::parse_key_args "dicorel_write_lib" args \
    keys {-out_dir -committed_dir -sigma -pending -corners -cells -full_corners -jobs -note -report -cell_reports} \
    flags {} 1
  if {$args ne ""} {
    dicorel::fail 901 "dicorel_write_lib: unexpected argument '$args'"
  }
  if {![info exists keys(-out_dir)]} {
    dicorel::fail 902 "dicorel_write_lib: -out_dir is required"
  }
  set corners [dicorel::option_corners keys]
  set mode none
  if {[info exists keys(-sigma)]} {
    set mode $keys(-sigma)
    if {$mode ni {none committed full reference}} {
      dicorel::fail 907 "dicorel_write_lib: -sigma is none, committed, full or reference, not '$mode'"
    }
  }
  set sigma_cells [dicorel::sigma_cells]
  set named $sigma_cells
  if {[info exists keys(-cells)]} {
    set named $keys(-cells)
    if {$named eq ""} {
      dicorel::fail 903 "dicorel_write_lib: -cells names no cell"
    }
    foreach cell $named {
      if {$cell ni $dicorel::cells} {
        dicorel::fail 903 "dicorel_write_lib: $cell is not one of the cells of the plan ([join $dicorel::cells {, }])"
      }
      if {$cell ni $dicorel::built_cells} {
        dicorel::fail 917 "dicorel_write_lib: $cell is not built yet (dicorel::built_cells)"
      }
    }
    set named [dicorel::montecarlo::full_build_cells $named $sigma_cells]
    if {$mode ni {full reference}} {
      dicorel::fail 919 "dicorel_write_lib: -cells names the cells of a full build and needs -sigma full or reference"
    }
  }
  set full_corners $corners
  if {[info exists keys(-full_corners)]} {
    if {$mode ni {full reference}} {
      dicorel::fail 919 "dicorel_write_lib: -full_corners names the corners of a full build and needs -sigma full or reference"
    }
    if {$keys(-full_corners) eq ""} {
      dicorel::fail 920 "dicorel_write_lib: -full_corners names no corner"
    }
    foreach corner $keys(-full_corners) {
      dicorel::corner $corner
      if {$corner ni $corners} {
        dicorel::fail 920 "dicorel_write_lib: -full_corners names $corner, which -corners leaves out"
      }
    }
    set full_corners $keys(-full_corners)
  }
  set full_plan [dicorel::montecarlo::full_build_plan $named $full_corners [info exists keys(-cells)]]
  if {[info exists keys(-jobs)]} {
    dicorel::run::set_jobs $keys(-jobs)
  }
  dicorel::run::set_progress 1
  set committed ""
  if {[info exists keys(-committed_dir)]} {
    set committed $keys(-committed_dir)
  }
  set note ""
  if {[info exists keys(-note)]} {
    set note $keys(-note)
  }
  set pending [file join $dicorel::root signoff pending]
  if {[info exists keys(-pending)]} {
    set pending $keys(-pending)
  }
  # Tree state before the build writes lib/
  set tree [dicorel::report::tree_state]
  set run "$note, at $tree"
  set start [clock seconds]
  set sigma_lines {}
  set cells $dicorel::built_cells
  set written [dicorel::char::build_library $corners $cells $keys(-out_dir) $committed $note]
  set stats $dicorel::run::last_stats

  # LEAKAGE STATES LEFT OUT
  set leakage_rows [dicorel::char::leakage_rows $dicorel::char::unsettled_leakage]
  if {$mode in {full reference}} {
    dicorel::write_file $pending [dicorel::montecarlo::pending_with $pending $leakage_rows leakage]
  } else {
    set problems [dicorel::char::leakage_row_problems $pending $leakage_rows]
    if {$problems ne ""} {
      dicorel::fail 922 "dicorel_write_lib: leakage states left out differ from signoff/pending:\n[join $problems \n]"
    }
  }
  dict for {key reason} $leakage_rows {
    puts "leakage: $key $reason"
  }
  set statistics_dir [file join $dicorel::root lib]
  set full_seconds 0
  if {$mode in {full reference}} {
    # FULL MONTE CARLO OF THE NAMED CELLS
    set full_start [clock seconds]
    set only_reference [expr {$mode eq "reference"}]
    lassign [dicorel::montecarlo::full_build $full_plan $keys(-out_dir) $keys(-out_dir) $run $only_reference] \
      files full_stats
    set full_seconds [expr {[clock seconds] - $full_start}]
    if {$full_plan ne ""} {
      lappend files [dicorel::montecarlo::record_full_builds $keys(-out_dir) $full_plan $run $full_seconds \
                       [dicorel::run::jobs] $full_stats [expr {$only_reference ? "reference_builds" : "full_builds"}]]
    }
    foreach path $files {
      puts "wrote $path"
    }
    set statistics_dir $keys(-out_dir)

    # CI CHECK AND SEED RULE OF EVERY CELL WITH LVF
    set stale [dicorel::fingerprint::stale $corners $sigma_cells $statistics_dir]
    set skip [dicorel::fingerprint::left_out $stale]
    set judged [dicorel::montecarlo::ci_run $corners $sigma_cells $keys(-out_dir) $skip]
    set ci_stats $dicorel::run::last_stats
    set judged [concat $judged [dicorel::montecarlo::seed_rule_run $corners $sigma_cells $keys(-out_dir) $skip]]
    set check_stats [dicorel::run::add_stats $ci_stats $dicorel::run::last_stats]
    set problems [dicorel::montecarlo::mean_problems $judged]
    if {$problems ne ""} {
      dicorel::fail 914 "dicorel_write_lib: constraint samples off their nominal values:\n[join $problems \n]"
    }
    lassign [dicorel::montecarlo::record_verdicts $judged $stale [file join $keys(-out_dir) settled.tsv] $pending] \
      misses sigma_lines
    foreach line $sigma_lines {
      puts "sigma: $line"
    }
    puts "[dict size $misses] sigma figures miss the seed rule unsettled and [llength $stale] statistics\
      are stale; their rows are in $pending"
    set stats [dicorel::run::add_stats $stats [dicorel::run::add_stats $full_stats $check_stats]]
  }
  set leave_out {}
  if {$mode ne "none"} {
    if {$mode eq "committed"} {
      set stale [dicorel::fingerprint::stale $corners $sigma_cells $statistics_dir]
    }
    set leave_out [concat [dicorel::montecarlo::left_out [dicorel::montecarlo::listed_misses $pending]] \
                     [dicorel::fingerprint::left_out $stale]]
    set written [dicorel::char::build_library $corners $cells $keys(-out_dir) $committed $note \
                   [dict create statistics_dir $statistics_dir leave_out $leave_out]]
  }
  foreach path $written {
    puts "wrote $path"
  }
  set seconds [expr {[clock seconds] - $start}]
  puts "library build took $seconds s on [dicorel::run::jobs] workers"

  # REPORTS
  set cell_rows [dicorel::report::cell_rows $cells $sigma_cells $mode $statistics_dir $corners $leave_out]
  if {$mode eq "full" && [info exists keys(-cell_reports)]} {
    foreach cell [lsort -unique [lmap entry $full_plan {lindex $entry 1}]] {
      set path [file join $keys(-cell_reports) $cell.md]
      dicorel::write_file $path [dicorel::report::cell_build_text $cell $run $corners $statistics_dir \
                                    $full_stats $sigma_lines]
      puts "wrote $path"
    }
  }
  if {[info exists keys(-report)]} {
    set counts ""
    if {$mode in {full reference}} {
      append counts "CI figures and make lib's seed rule:\n\n"
      foreach line $sigma_lines {
        append counts "- $line\n"
      }
    }
    if {[dicorel::report::keeps_build_report $keys(-report) $stats $note $tree]} {
      puts "kept $keys(-report): every run came from the cache, and it holds the times of the build that simulated"
    } else {
      set text [dicorel::report::build_text $note $corners $cell_rows $written $seconds [dicorel::run::jobs] $stats \
                  $tree $counts]
      dicorel::write_file $keys(-report) $text
      puts "wrote $keys(-report)"
    }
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
  set corners [dicorel::option_corners keys]
  if {[info exists keys(-jobs)]} {
    dicorel::run::set_jobs $keys(-jobs)
  }
  set rows {}
  foreach cell $dicorel::built_cells {
    set written [lmap corner $corners {expr {$cell in [dicorel::written_cells $corner] ? $corner : [continue]}}]
    if {$written ne ""} {
      set rows [concat $rows [dicorel::report::between_points $keys(-lib_dir) $written $cell]]
    }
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

# Options of the correlation commands: {corners lib_dir command}. -out is
# required, -jobs sets the pool and -lib_dir defaults to lib/.
proc dicorel::correlation_options {command_name code keys_name} {
  upvar $keys_name keys
  if {![info exists keys(-out)]} {
    dicorel::fail $code "$command_name: -out is required"
  }
  set corners [dicorel::option_corners keys]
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
  return [list $corners $lib_dir $command]
}

sta::define_cmd_args "dicorel_correlate" {-out file\
                                          [-lib_dir dir]\
                                          [-corners corners]\
                                          [-jobs count]\
                                          [-note command]}

# An input that changes while the runs go fails the stamp
proc dicorel::per_arc_report {corners lib_dir dir command {design {}}} {
  set inputs [dicorel::fingerprint::report_inputs per_arc $lib_dir $corners $design]
  set fingerprint [dicorel::fingerprint::of_inputs $inputs]
  lassign [dicorel::paths::correlate $corners $lib_dir $dir [dicorel::run::jobs] $design] rows notes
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
  set line [dicorel::fingerprint::report_line [dicorel::fingerprint::held $inputs $fingerprint]]
  return [list [dicorel::fingerprint::stamped $text $line "per-arc report"] $rows]
}

# Per-path report, fingerprinted the same way. Returns {text rows}.
proc dicorel::per_path_report {corners lib_dir dir command {design {}} {gated_only 0}} {
  set inputs [dicorel::fingerprint::report_inputs per_path $lib_dir $corners $design]
  set fingerprint [dicorel::fingerprint::of_inputs $inputs]
  lassign [dicorel::perpath::correlate $corners $lib_dir $dir [dicorel::run::jobs] $dicorel::direct_path $design \
             $gated_only] rows notes
  set text [dicorel::perpath::report_text $rows $notes $command]
  set line [dicorel::fingerprint::report_line [dicorel::fingerprint::held $inputs $fingerprint]]
  return [list [dicorel::fingerprint::stamped $text $line "per-path report"] $rows]
}

proc dicorel_correlate {args} {
  sta::parse_key_args "dicorel_correlate" args \
    keys {-out -lib_dir -corners -jobs -note} flags {} 1
  lassign [dicorel::correlation_options dicorel_correlate 906 keys] corners lib_dir command
  set dir [file join [dicorel::build_dir] correlate]
  lassign [dicorel::per_arc_report $corners $lib_dir $dir $command] text rows
  dicorel::write_file $keys(-out) $text
  puts "wrote $keys(-out)"
  set csv [file join $dir per_arc.csv]
  dicorel::write_file $csv [dicorel::arcs::csv_text $rows]
  puts "wrote $csv"
  return $rows
}

sta::define_cmd_args "dicorel_correlate_paths" {-out file\
                                                [-lib_dir dir]\
                                                [-corners corners]\
                                                [-jobs count]\
                                                [-note command]\
                                                [-gated_only]}

# Writes the report and the CSV before it fails on a path gate miss.
# -gated_only simulates the gated paths alone: those of our Liberty whose
# arrival runs only through our cells.
proc dicorel_correlate_paths {args} {
  sta::parse_key_args "dicorel_correlate_paths" args \
    keys {-out -lib_dir -corners -jobs -note} flags {-gated_only} 1
  lassign [dicorel::correlation_options dicorel_correlate_paths 920 keys] corners lib_dir command
  set dir [file join [dicorel::build_dir] correlate_paths]
  lassign [dicorel::per_path_report $corners $lib_dir $dir $command {} [info exists flags(-gated_only)]] text rows
  dicorel::write_file $keys(-out) $text
  puts "wrote $keys(-out)"
  set csv [file join [dicorel::build_dir] correlate per_path.csv]
  dicorel::write_file $csv [dicorel::perpath::csv_text $rows]
  puts "wrote $csv"
  set missed [dicorel::perpath::gate_misses $rows]
  if {[llength $missed] > 0} {
    dicorel::fail 921 "[llength $missed] paths of our cells miss the $dicorel::perpath::gate_pct% path gate:\n[join [lmap row $missed {
      format "%s %s %s: %.2f%% (%.1f ps)" [dict get $row corner] [dict get $row check] [dicorel::perpath::path_name $row] \
        [dict get $row error_pct] [dict get $row error_ps]}] \n]"
  }
  return $rows
}

sta::define_cmd_args "dicorel_check_reports" {}

# Every committed finding report against the tree, without simulating
proc dicorel_check_reports {args} {
  if {$args ne ""} {
    dicorel::fail 2311 "dicorel_check_reports: unexpected argument '$args'"
  }
  lassign [dicorel::fingerprint::check_reports] problems lines
  foreach line $lines {
    puts "reports: $line"
  }
  if {$problems ne ""} {
    dicorel::fail [lindex $problems 0 0] "[llength $problems] committed reports fail their fingerprint check:\n[join [lmap problem $problems {lindex $problem 1}] \n]"
  }
}

sta::define_cmd_args "dicorel_check_sigma" {[-lib_dir dir]\
                                            [-pending file]\
                                            [-settled file]\
                                            [-corners corners]\
                                            [-jobs count]\
                                            [-report file]}

# Fails on a miss whose sigma is in the library, and also on a listed miss
# that now passes.
proc dicorel_check_sigma {args} {
  sta::parse_key_args "dicorel_check_sigma" args \
    keys {-lib_dir -pending -settled -corners -jobs -report} flags {} 1
  set lib_dir [file join $dicorel::root lib]
  if {[info exists keys(-lib_dir)]} {
    set lib_dir $keys(-lib_dir)
  }
  set pending [file join $dicorel::root signoff pending]
  if {[info exists keys(-pending)]} {
    set pending $keys(-pending)
  }
  set settled_file [file join $lib_dir settled.tsv]
  if {[info exists keys(-settled)]} {
    set settled_file $keys(-settled)
  }
  set corners [dicorel::option_corners keys]
  if {[info exists keys(-jobs)]} {
    dicorel::run::set_jobs $keys(-jobs)
  }
  dicorel::run::set_progress 1
  set settled [dicorel::montecarlo::settled_misses $settled_file]
  set sigma_cells [dicorel::sigma_cells]
  set stale [dicorel::fingerprint::stale $corners $sigma_cells $lib_dir]
  lassign [dicorel::fingerprint::verdict $corners $sigma_cells $stale [dicorel::fingerprint::listed $pending]] \
    problems fingerprint_lines
  lassign [dicorel::lvf::corner_rows_verdict $corners $pending] corner_problems corner_lines
  set problems [concat $problems $corner_problems]
  set fingerprint_lines [concat $fingerprint_lines $corner_lines]
  set start [clock seconds]
  set judged [dicorel::montecarlo::ci_run $corners $sigma_cells $lib_dir [dicorel::fingerprint::left_out $stale]]
  set seconds [expr {[clock seconds] - $start}]
  set stats $dicorel::run::last_stats
  lassign [dicorel::montecarlo::ci_verdict $judged [dicorel::montecarlo::listed_misses $pending] $settled] figure_problems lines
  set problems [concat $problems $figure_problems]
  set text "# CI Monte Carlo\n\n[dicorel::montecarlo::count ci] samples a corner, seed base [dict get $dicorel::seed_bases ci].\n\n"
  foreach line [concat $fingerprint_lines $lines] {
    append text "- $line\n"
    puts "sigma: $line"
  }
  append text "\nTransients of the constraint searches:\n\n"
  foreach line [dicorel::montecarlo::transients_text] {
    append text "- $line\n"
    puts "sigma: $line"
  }
  append text "\nTime, $seconds s on [dicorel::run::jobs] workers:\n\n"
  puts "sigma: CI Monte Carlo took $seconds s on [dicorel::run::jobs] workers"
  foreach line [dicorel::montecarlo::deck_times_text $stats] {
    append text "- $line\n"
    puts "sigma: $line"
  }
  if {[info exists keys(-report)]} {
    dicorel::write_file $keys(-report) $text
  }
  if {$problems ne ""} {
    dicorel::fail 908 "the CI Monte Carlo fails:\n[join $problems \n]"
  }
  puts "sigma: [llength $judged] CI figures checked"
}

sta::define_cmd_args "dicorel_settle" {[-lib_dir dir]\
                                       [-pending file]\
                                       [-jobs count]}

# A settlement is judged with the interval of its own count. Every
# settlement is written to lib/settled.tsv, failed or not, and only a pass
# removes its pending row.
proc dicorel_settle {args} {
  sta::parse_key_args "dicorel_settle" args keys {-lib_dir -pending -jobs} flags {} 1
  set lib_dir [file join $dicorel::root lib]
  if {[info exists keys(-lib_dir)]} {
    set lib_dir $keys(-lib_dir)
  }
  set pending [file join $dicorel::root signoff pending]
  if {[info exists keys(-pending)]} {
    set pending $keys(-pending)
  }
  if {[info exists keys(-jobs)]} {
    dicorel::run::set_jobs $keys(-jobs)
  }
  dicorel::run::set_progress 1
  set misses [dicorel::montecarlo::listed_misses $pending]
  if {[dict size $misses] == 0} {
    puts "settle: no listed miss"
    return
  }
  set settled_file [file join $lib_dir settled.tsv]
  set settled [dicorel::montecarlo::settled_misses $settled_file]
  set corners [dict keys $dicorel::corners]
  set sigma_cells [dicorel::sigma_cells]
  set skip [dicorel::fingerprint::left_out [dicorel::fingerprint::stale $corners $sigma_cells $lib_dir]]
  set judged [concat [dicorel::montecarlo::ci_run $corners $sigma_cells $lib_dir $skip] \
                [dicorel::montecarlo::seed_rule_run $corners $sigma_cells $lib_dir $skip]]
  set found {}
  set jobs {}
  set plan {}
  foreach result $judged {
    set key [dicorel::montecarlo::miss_key $result]
    if {![dict exists $misses $key]} { continue }
    lappend found $key
    if {[dict get $result pass]} {
      dicorel::fail 915 "settle: $key is listed but passes now; run make lib to remove its row"
    }
    if {[dict exists $settled $key]} {
      dicorel::fail 916 "settle: $key was settled once and reopened; it stays listed"
    }
    lassign [dicorel::montecarlo::committed_set [dict get $result corner] [dict get $result cell] $lib_dir] ctx committed rows
    set figure_jobs [dicorel::montecarlo::settlement_jobs $ctx $committed $rows $result]
    lappend plan [list $key $result $ctx $figure_jobs]
    set jobs [concat $jobs $figure_jobs]
  }
  foreach key [dict keys $misses] {
    if {$key ni $found} {
      dicorel::fail 913 "settle: listed miss $key is no figure of the CI list or of make lib's seed rule"
    }
  }
  set results [dicorel::run::batch [dicorel::montecarlo::unique_jobs $jobs]]

  set outcomes {}
  foreach entry $plan {
    lassign $entry key result ctx figure_jobs
    set samples [dicorel::montecarlo::figure_values $ctx [list $result] $figure_jobs $results]
    set samples [dict get $samples [dict get $result name]]
    if {[llength $samples] != [dicorel::montecarlo::count settlement]} {
      dicorel::fail 909 "settlement of $key has [llength $samples] samples, not [dicorel::montecarlo::count settlement]"
    }
    lassign [dicorel::montecarlo::figure_sigma $result $samples] value n
    set row [dicorel::montecarlo::settlement_row $result $value $n]
    lappend outcomes $key $row
    set verdict [expr {[dicorel::sigma::settlement_passes $row] ? "settled" : "stays a miss"}]
    puts "settle: $key $verdict, [dict get $row settlement_value] ns from $n samples against committed\
      [dict get $row committed] ns, interval [dict get $row low] to [dict get $row high] ns (CI [dict get $row ci_value] ns)"
  }
  lassign [dicorel::montecarlo::apply_settlements $misses $outcomes] misses rows
  dicorel::write_file $settled_file [dicorel::montecarlo::settled_text $settled_file $rows]
  dicorel::write_file $pending [dicorel::montecarlo::pending_with $pending $misses]
  set passed [llength [lmap row $rows {expr {[dicorel::sigma::settlement_passes $row] ? 1 : [continue]}}]]
  puts "settle: $passed of [llength $rows] settled, [dict size $misses] listed; make lib writes the settled tables back"
}

sta::define_cmd_args "dicorel_fresh_sigma" {-corner corner\
                                            -cell cell\
                                            -out file\
                                            [-lib_dir dir]\
                                            [-jobs count]\
                                            [-note text]}

# Settlement-set samples at the CLK to Q reference point, judged at their
# own count; the report is written before a miss fails
proc dicorel_fresh_sigma {args} {
  sta::parse_key_args "dicorel_fresh_sigma" args keys {-corner -cell -out -lib_dir -jobs -note} flags {} 1
  foreach key {-corner -cell -out} {
    if {![info exists keys($key)]} {
      dicorel::fail 923 "dicorel_fresh_sigma: $key is required"
    }
  }
  dicorel::corner $keys(-corner)
  set lib_dir [expr {[info exists keys(-lib_dir)] ? $keys(-lib_dir) : [file join $dicorel::root lib]}]
  if {[info exists keys(-jobs)]} {
    dicorel::run::set_jobs $keys(-jobs)
  }
  dicorel::run::set_progress 1
  if {![dicorel::carries_lvf $keys(-cell) $keys(-corner)]} {
    dicorel::fail 924 "dicorel_fresh_sigma: $keys(-cell) carries no LVF at $keys(-corner)"
  }
  lassign [dicorel::montecarlo::committed_set $keys(-corner) $keys(-cell) $lib_dir] ctx committed rows
  set figures [lmap figure [dicorel::montecarlo::ci_figure_list $ctx] {
    expr {[dict get $figure timing_type] eq "rising_edge" && ![dict get $figure off_grid] ? $figure : [continue]}
  }]
  set jobs [dicorel::montecarlo::settlement_jobs $ctx $committed $rows [lindex $figures 0]]
  set results [dicorel::run::batch $jobs]
  set values [dicorel::montecarlo::figure_values $ctx $figures $jobs $results]
  set verdicts {}
  foreach figure $figures {
    set samples [dict get $values [dict get $figure name]]
    if {[llength $samples] != [dicorel::montecarlo::count settlement]} {
      dicorel::fail 925 "dicorel_fresh_sigma: [dict get $figure name] has [llength $samples] samples,\
        not [dicorel::montecarlo::count settlement]"
    }
    lassign [dicorel::montecarlo::figure_sigma $figure $samples] value n
    set reference [dicorel::montecarlo::committed_sigma $rows $figure]
    lappend verdicts [dict merge $figure [dicorel::sigma::judge $reference $value $n] \
                        [dict create committed_n [dicorel::montecarlo::committed_count $rows $figure]]]
  }
  set note [expr {[info exists keys(-note)] ? $keys(-note) : "dicorel_fresh_sigma"}]
  dicorel::write_file $keys(-out) [dicorel::montecarlo::fresh_text $ctx $verdicts $note]
  set missed [lmap verdict $verdicts {expr {[dict get $verdict pass] ? [continue] : [dict get $verdict name]}}]
  if {$missed ne ""} {
    dicorel::fail 926 "dicorel_fresh_sigma: $keys(-corner) $keys(-cell) misses at [join $missed {, }]"
  }
  puts "fresh sigma: [llength $verdicts] figures of $keys(-cell) at $keys(-corner) pass"
}

sta::define_cmd_args "dicorel_compare_searches" {-corner corner\
                                                 -points {timing_type table row column ...}\
                                                 [-samples count]\
                                                 [-set full|ci|settlement]\
                                                 [-lib_dir dir]\
                                                 [-jobs count]}

# Short, bracketed and whole-range searches
proc dicorel_compare_searches {args} {
  sta::parse_key_args "dicorel_compare_searches" args \
    keys {-corner -points -samples -set -lib_dir -jobs} flags {} 1
  foreach key {-corner -points} {
    if {![info exists keys($key)]} {
      dicorel::fail 910 "dicorel_compare_searches: $key is required"
    }
  }
  if {[llength $keys(-points)] == 0 || [llength $keys(-points)] % 4 != 0} {
    dicorel::fail 911 "dicorel_compare_searches: -points takes timing_type table row column, four words a point"
  }
  dicorel::corner $keys(-corner)
  set samples [expr {[info exists keys(-samples)] ? $keys(-samples) : [dicorel::montecarlo::count full]}]
  if {![string is integer -strict $samples] || $samples < 1} {
    dicorel::fail 912 "dicorel_compare_searches: -samples wants a positive whole number, not '$samples'"
  }
  set set [expr {[info exists keys(-set)] ? $keys(-set) : "full"}]
  dicorel::montecarlo::seed $set 0
  set lib_dir [expr {[info exists keys(-lib_dir)] ? $keys(-lib_dir) : [file join $dicorel::root lib]}]
  if {[info exists keys(-jobs)]} {
    dicorel::run::set_jobs $keys(-jobs)
  }
  dicorel::run::set_progress 1

  lassign [dicorel::montecarlo::committed_set $keys(-corner) sky130_fd_sc_hd__dfxtp_1 $lib_dir] cell_ctx committed rows
  set jobs [dicorel::montecarlo::comparison_jobs $cell_ctx $committed $rows $set $keys(-points) $samples]
  set results [dicorel::run::batch $jobs]
  set compared [dicorel::montecarlo::comparison_rows $jobs $results]
  set whole 0
  set bracketed 0
  foreach row $compared {
    if {[dict get $row short] != [dict get $row whole] || [dict get $row short] != [dict get $row bracketed]} {
      puts [format "compare: sample %d %s %s at %s, %s: short %s, bracketed %s, whole range %s ns" \
              [dict get $row sample] [dict get $row timing_type] [dict get $row table] [dict get $row clock_slew] \
              [dict get $row data_slew] [dict get $row short] [dict get $row bracketed] [dict get $row whole]]
    }
    incr whole [expr {[dict get $row short] != [dict get $row whole]}]
    incr bracketed [expr {[dict get $row short] != [dict get $row bracketed]}]
  }
  puts "compare: [llength $compared] searches of $set samples; the short search differs from the whole range in $whole, from the bracketed search in $bracketed"
  return $compared
}
