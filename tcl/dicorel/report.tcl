namespace eval dicorel::report {}

################################################################
# BETWEEN-POINT ERROR

# Error between grid points
proc dicorel::report::between_points {lib_dir corners cell} {
  set jobs {}
  set plan {}
  foreach corner $corners {
    set ctx [dicorel::char::cell_context [dicorel::char::context $corner] $cell]
    set file [file join $lib_dir [dicorel::char::library_file_name $ctx]]
    set ours [dicorel::char::committed_cell $file $cell]
    if {[dicorel::char::is_flop $ctx]} {
      lassign [dicorel::char::flop_pins $ctx] clock data out
      set arcs [list [list $clock $out rising_edge]]
    } else {
      set arcs [lmap arc [dicorel::char::combinational_arcs $ctx] {list {*}[lrange $arc 0 1] combinational $arc}]
    }
    foreach arc $arcs {
      lassign $arc related out timing_type combinational
      set grid [dicorel::liberty::find_table $ours $out $related $timing_type cell_rise]
      set points [list [dicorel::table::between [dict get $grid index_1]] [dicorel::table::between [dict get $grid index_2]]]
      if {$timing_type eq "rising_edge"} {
        set job [dicorel::char::clk_to_q_job $ctx [list $clock $data $out] $points clk_to_q_between]
      } else {
        set job [dicorel::char::combinational_job $ctx $combinational $points]
        set job [dict replace $job name [dict get $job name]_between]
      }
      lappend jobs $job
      lappend plan [list $corner $ctx $ours $job $related $out $timing_type $file]
    }
  }
  set results [dicorel::run::batch $jobs]

  set rows {}
  foreach entry $plan {
    lassign $entry corner ctx ours job related out timing_type file
    set measured [dicorel::char::grid_tables $ctx $job [dict get $results [dict get $job name]]]
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
      set written [dicorel::liberty::find_table $ours $out $related $timing_type $table]
      set points {}
      set i 0
      foreach slew [dict get $job index_1] {
        set j 0
        foreach load [dict get $job index_2] {
          lappend points [list [lindex [dict get $measured $table values] $i $j] \
                            [dicorel::table::lookup $written $slew $load] \
                            [format "slew %.4g ns, load %.4g pF" $slew $load]]
          incr j
        }
        incr i
      }
      lassign [worst_point $points] worst_pct worst_ps where
      lappend rows [dict create cell $cell corner $corner table $table file $file arc $related-$out \
                      points [expr {[llength [dict get $job index_1]]*[llength [dict get $job index_2]]}] \
                      worst_pct $worst_pct worst_ps $worst_ps where $where]
    }
  }
  return $rows
}

# Largest error in %
proc dicorel::report::worst_point {points} {
  if {[llength $points] == 0} {
    dicorel::fail 1101 "no between points to judge"
  }
  set worst ""
  foreach point $points {
    lassign $point sim lut where
    if {![string is double -strict $sim] || $sim <= 0} {
      dicorel::fail 1102 "simulated value at $where is not positive ($sim)"
    }
    set pct [expr {100*abs($lut - $sim)/$sim}]
    if {$worst eq "" || $pct > [lindex $worst 0]} {
      set worst [list $pct [expr {abs($lut - $sim)*1000}] $where]
    }
  }
  return $worst
}

# Command as bin/dicorel got it
proc dicorel::report::command_line {} {
  if {![info exists ::argv0]} {
    return "dicorel inside sta"
  }
  return [join [concat bin/dicorel [list $::argv0] $::argv] " "]
}

proc dicorel::report::between_text {rows command} {
  set text "# Between-point error of the delay tables\n\n"
  append text "Made by `$command`.\n\n"
  append text "Each table was simulated at the geometric midpoints between its index points\n"
  append text "and compared with bilinear interpolation in the written table. The limit of\n"
  append text "signoff's arcs check is 5% or 2 ps, whichever is larger.\n\n"
  append text "| cell | corner | arc | table | points | worst error (%) | there (ps) | at |\n"
  append text "|---|---|---|---|---|---|---|---|\n"
  foreach row $rows {
    append text [format "| %s | %s | %s | %s | %d | %.2f | %.2f | %s |\n" [dict get $row cell] [dict get $row corner] \
      [dict get $row arc] [dict get $row table] [dict get $row points] [dict get $row worst_pct] \
      [dict get $row worst_ps] [dict get $row where]]
  }
  return $text
}

################################################################
# LIBRARY BUILD

# Commit and tracked changes
proc dicorel::report::tree_state {} {
  if {[catch {exec git -C $dicorel::root rev-parse --short HEAD} commit]} {
    return "a tree outside git"
  }
  if {[catch {exec git -C $dicorel::root status --porcelain --untracked-files=no} changes]} {
    return "commit $commit"
  }
  return [expr {$changes eq "" ? "commit $commit" : "commit $commit with uncommitted changes"}]
}

# Build report cell table
proc dicorel::report::cell_rows {cells sigma_cells mode statistics_dir corners leave_out} {
  set records [dicorel::fingerprint::read_records [dicorel::fingerprint::file_of $statistics_dir]]
  set rows {}
  foreach cell $cells {
    if {$cell ni $sigma_cells} {
      lappend rows [list $cell none "none, as the cell is not listed in dicorel::lvf_corners; nominal tables only"]
      continue
    }
    set runs {}
    foreach corner $corners {
      if {[dict exists $records [list $cell $corner]]} {
        set run [lindex [dict get $records [list $cell $corner]] 1]
        if {$run ni $runs} {
          lappend runs $run
        }
      }
    }
    set statistics [expr {$runs eq "" ? "no fingerprint record" : [join $runs "; "]}]
    if {$mode eq "none"} {
      lappend rows [list $cell $statistics "not written (-sigma none)"]
      continue
    }
    set notes {}
    foreach corner $corners {
      if {$cell ni [dicorel::written_cells $corner]} {
        lappend notes "not written at $corner, where the cell is left out (dicorel::left_out)"
        continue
      }
      if {![dicorel::carries_lvf $cell $corner]} {
        lappend notes "nominal tables only at $corner, where no full build has landed"
        continue
      }
      if {[list $corner $cell] in $leave_out} {
        lappend notes "left out at $corner, where its fingerprint differs"
        continue
      }
      set arcs [llength [lmap entry $leave_out {expr {[llength $entry] > 2 && [lrange $entry 0 1] eq [list $corner $cell] ? 1 : [continue]}}]]
      if {$arcs > 0} {
        lappend notes "written at $corner with $arcs [expr {$arcs == 1 ? "arc" : "arcs"}] left out by listed misses"
      } else {
        lappend notes "written at $corner"
      }
    }
    lappend rows [list $cell $statistics [join $notes ", "]]
  }
  return $rows
}

# Runs by corner and kind, and the slowest twenty
proc dicorel::report::runs_text {stats} {
  set kinds [dict create]
  dict for {name value} [dict get $stats seconds] {
    set parts [split $name /]
    dict lappend kinds [list [lindex $parts 0] [lindex $parts end]] $value
  }
  set text "| corner | run | runs | ngspice (s) | mean (s) | longest (s) |\n|---|---|---|---|---|---|\n"
  foreach key [lsort [dict keys $kinds]] {
    set values [dict get $kinds $key]
    set sum 0.0
    foreach value $values {
      set sum [expr {$sum + $value}]
    }
    append text [format "| %s | %s | %d | %.0f | %.2f | %.1f |\n" [lindex $key 0] [lindex $key 1] \
                   [llength $values] $sum [expr {$sum/[llength $values]}] [tcl::mathfunc::max {*}$values]]
  }

  append text "\n| slowest runs | seconds |\n|---|---|\n"
  set by_name [lsort -stride 2 -index 0 [dict get $stats seconds]]
  foreach {name value} [lrange [lsort -stride 2 -index 1 -real -decreasing $by_name] 0 19] {
    append text "| $name | [format %.1f $value] |\n"
  }
  return $text
}

proc dicorel::report::ngspice_seconds {stats} {
  set total 0.0
  dict for {name value} [dict get $stats seconds] {
    set total [expr {$total + $value}]
  }
  return $total
}

# A rerun that took every run from the cache keeps the report of the
# build that simulated, when that build had the same note and tree
proc dicorel::report::keeps_build_report {path stats note tree} {
  if {[dict get $stats simulated] > 0 || ![file exists $path]} {
    return 0
  }
  set lines [split [dicorel::read_file $path] \n]
  expr {[lindex $lines 2] eq "The library was $note, at $tree."}
}

proc dicorel::report::build_text {note corners cell_rows written seconds workers stats tree {counts ""}} {
  set text "# Library build\n\n"
  append text "The library was $note, at $tree.\n"
  append text "Corners [join $corners {, }], written to [join $written {, }].\n"
  append text "Every built cell's nominal tables come from this build.\n\n"
  append text "| cell | statistics made by | LVF |\n|---|---|---|\n"
  foreach row $cell_rows {
    append text "| [join $row { | }] |\n"
  }
  append text "\n| figure | value |\n|---|---|\n"
  append text "| wall time (s) | $seconds |\n"
  append text "| workers | $workers |\n"
  append text "| runs simulated | [dict get $stats simulated] |\n"
  append text "| runs taken from the cache | [dict get $stats cached] |\n"
  append text "| ngspice time, all runs (s) | [format %.0f [ngspice_seconds $stats]] |\n\n"
  if {[dict get $stats cached] > 0} {
    append text "Runs taken from the cache are not timed again, so the times below are those of the runs simulated.\n\n"
  }
  if {$counts ne ""} {
    append text "$counts\n"
  }
  append text [runs_text $stats]
  return $text
}

proc dicorel::report::cell_build_text {cell run corners statistics_dir stats sigma_lines} {
  set names {}
  dict for {key jobs} $dicorel::montecarlo::last_cell_jobs {
    if {[lindex $key 0] eq $cell} {
      set names [concat $names $jobs]
    }
  }
  set own [dict create]
  dict for {name value} [dict get $stats seconds] {
    if {$name in $names} {
      dict set own $name $value
    }
  }
  set records [dicorel::fingerprint::read_records [dicorel::fingerprint::file_of $statistics_dir]]
  set builds [dicorel::montecarlo::read_full_builds [dicorel::montecarlo::full_builds_file $statistics_dir]]
  set text "# Full build of $cell\n\n"
  append text "The last full build of this cell was $run.\n"
  append text "Each corner's statistics come from the run named in its row. Wall time is that of the run's\n"
  append text "whole full Monte Carlo, over the corners of that run.\n\n"
  append text "| corner | statistics made by | corners of the run | wall time (s) | workers | sample decks |\
    simulated | ngspice time, simulated (s) | fingerprint |\n|---|---|---|---|---|---|---|---|---|\n"
  foreach corner $corners {
    if {![dict exists $builds [list $cell $corner]]} { continue }
    set build [dict get $builds [list $cell $corner]]
    set fingerprint [expr {[dict exists $records [list $cell $corner]] ? [lindex [dict get $records [list $cell $corner]] 0] : "none"}]
    append text "| $corner | [dict get $build run] | [dict get $build corners_of_run] | [dict get $build wall_seconds] |\
      [dict get $build workers] | [dict get $build sample_decks] | [dict get $build simulated] |\
      [dict get $build ngspice_seconds] | $fingerprint |\n"
  }
  append text "\n[dicorel::montecarlo::build_counts_text]\n"
  append text "Sample means of every constraint point against the nominal tables, in the last build:\n\n"
  foreach line $dicorel::montecarlo::last_mean_lines {
    if {[string match "* $cell: *" $line]} {
      append text "- $line\n"
    }
  }
  append text "\nCI figures and make lib's seed rule in the same run:\n\n"
  foreach line $sigma_lines {
    if {[string match "* $cell *" $line]} {
      append text "- $line\n"
    }
  }
  if {[dict size $own] > 0} {
    append text "\n[runs_text [dict create seconds $own]]"
  }
  return $text
}

################################################################
# SIGNOFF FIGURES

# The error is the table value less ngspice's, taken at the ngspice value
# furthest from the table.
proc dicorel::report::signoff_figures {path} {
  package require json
  set text [dicorel::read_file $path]
  if {[catch {json::json2dict $text} report]} {
    dicorel::fail 1111 "$path is not JSON: $report"
  }
  foreach key {verdict figures checks} {
    if {![dict exists $report $key]} {
      dicorel::fail 1112 "$path has no $key"
    }
  }
  if {![dict exists $report checks arcs items]} {
    dicorel::fail 1112 "$path has no items of the arcs check"
  }

  set medians {}
  dict for {name value} [dict get $report figures] {
    if {[regexp {^kit_median_error_(\w+?)_(extracted|constraints)_pct$} $name -> corner kind]} {
      if {![string is double -strict $value]} {
        dicorel::fail 1113 "$path: figure $name is not a number ($value)"
      }
      dict set medians $corner $kind $value
    }
  }

  set rows {}
  set others {}
  foreach item [dict get $report checks arcs items] {
    foreach key {name status text} {
      if {![dict exists $item $key]} {
        dicorel::fail 1112 "$path: an arcs item has no $key"
      }
    }
    set name [dict get $item name]
    set parts [split $name /]
    set quantity [lindex $parts 2]
    if {$quantity ni {delay slew}} {
      lappend others [list $name [dict get $item status] [dict get $item text]]
      continue
    }
    if {[llength $parts] ni {5 6} || ([llength $parts] == 6 && [lindex $parts 5] ne "between")} {
      dicorel::fail 1114 "$path: arcs item '$name' is not CELL/CORNER/KIND/ARC/EDGE\[/between\]"
    }
    foreach key {table_ps ngspice_ps} {
      if {![dict exists $item $key]} {
        dicorel::fail 1112 "$path: arcs item $name has no $key"
      }
    }
    set table [dict get $item table_ps]
    set simulated [dict get $item ngspice_ps]
    if {![string is double -strict $table] || [llength $simulated] == 0} {
      dicorel::fail 1113 "$path: arcs item $name has no usable table_ps or ngspice_ps"
    }
    set worst ""
    foreach value $simulated {
      if {![string is double -strict $value] || $value <= 0} {
        dicorel::fail 1113 "$path: arcs item $name has an ngspice value that is not positive ($value)"
      }
      if {$worst eq "" || abs($table - $value) > abs($table - $worst)} {
        set worst $value
      }
    }
    lappend rows [dict create cell [lindex $parts 0] corner [lindex $parts 1] quantity $quantity \
                    arc [lindex $parts 3] edge [lindex $parts 4] \
                    point [expr {[llength $parts] == 6 ? "between" : "grid"}] \
                    status [dict get $item status] table_ps $table ngspice_ps $worst \
                    error_ps [expr {$table - $worst}] error_pct [expr {100*($table - $worst)/$worst}]]
  }
  if {[llength $rows] == 0} {
    dicorel::fail 1115 "$path: the arcs check holds no delay or slew item"
  }
  return [dict create verdict [dict get $report verdict] medians $medians rows $rows others $others]
}

# Largest error by point kind
proc dicorel::report::worst_row {rows corner point} {
  set worst ""
  foreach row $rows {
    if {[dict get $row corner] ne $corner || [dict get $row point] ne $point} { continue }
    if {$worst eq "" || abs([dict get $row error_pct]) > abs([dict get $worst error_pct])} {
      set worst $row
    }
  }
  return $worst
}

proc dicorel::report::signoff_text {figures source command} {
  set rows [dict get $figures rows]
  set text "# Arcs figures of signoff\n\n"
  append text "Made by `$command` from `$source`, whose verdict was [dict get $figures verdict].\n"
  append text "signoff simulates each table at one grid point and at one point between\n"
  append text "grid points. The error is the table's value less ngspice's.\n\n"

  append text "| corner | grid point, worst | between points, worst | kit median, delay and slew | kit median, constraints |\n"
  append text "|---|---|---|---|---|\n"
  set corners {}
  foreach row $rows {
    if {[dict get $row corner] ni $corners} {
      lappend corners [dict get $row corner]
    }
  }
  foreach corner $corners {
    set line "| $corner"
    foreach point {grid between} {
      set worst [worst_row $rows $corner $point]
      if {$worst eq ""} {
        append line " | none"
      } else {
        append line [format " | %.2f%% (%.2f ps)" [dict get $worst error_pct] [dict get $worst error_ps]]
      }
    }
    foreach kind {extracted constraints} {
      if {[dict exists $figures medians $corner $kind]} {
        append line [format " | %.2f%%" [dict get $figures medians $corner $kind]]
      } else {
        append line " | not given"
      }
    }
    append text "$line |\n"
  }

  append text "\n| cell | corner | figure | arc | edge | point | table (ps) | ngspice (ps) | error (%) | error (ps) | status |\n"
  append text "|---|---|---|---|---|---|---|---|---|---|---|\n"
  foreach row $rows {
    append text [format "| %s | %s | %s | %s | %s | %s | %.2f | %.2f | %.2f | %.2f | %s |\n" \
      [dict get $row cell] [dict get $row corner] [dict get $row quantity] [dict get $row arc] \
      [dict get $row edge] [dict get $row point] [dict get $row table_ps] [dict get $row ngspice_ps] \
      [dict get $row error_pct] [dict get $row error_ps] [dict get $row status]]
  }

  append text "\nOther items of the arcs check, as signoff words them:\n\n"
  append text "| item | status | signoff's text |\n|---|---|---|\n"
  foreach other [dict get $figures others] {
    lassign $other name status words
    append text "| $name | $status | [string map {| /} $words] |\n"
  }
  return $text
}
