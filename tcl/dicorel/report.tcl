namespace eval dicorel::report {}

################################################################
# BETWEEN-POINT ERROR

# Simulate the CLK to Q group at the midpoints between index points and
# compare with the written table, interpolated as STA does. Returns one
# dict per corner and table with the worst error in % and ps and where.
proc dicorel::report::between_points {lib_dir corners cell} {
  set jobs {}
  set plan {}
  foreach corner $corners {
    set ctx [dicorel::char::cell_context [dicorel::char::context $corner] $cell]
    set file [file join $lib_dir [dicorel::char::library_file_name $ctx]]
    set ours [dicorel::char::committed_cell $file $cell]
    lassign [dicorel::char::flop_pins $ctx] clock data out
    set grid [dicorel::liberty::find_table $ours $out $clock rising_edge cell_rise]
    set slews [dicorel::table::between [dict get $grid index_1]]
    set loads [dicorel::table::between [dict get $grid index_2]]
    set job [dicorel::char::clk_to_q_job $ctx $clock $out [list $slews $loads] clk_to_q_between]
    lappend jobs $job
    lappend plan [list $corner $ctx $ours $job $clock $out $file]
  }
  set results [dicorel::run::batch $jobs]

  set rows {}
  foreach entry $plan {
    lassign $entry corner ctx ours job clock out file
    set measured [dicorel::char::grid_tables $ctx $job [dict get $results [dict get $job name]]]
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
      set written [dicorel::liberty::find_table $ours $out $clock rising_edge $table]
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
      lappend rows [dict create cell $cell corner $corner table $table file $file \
                      points [expr {[llength [dict get $job index_1]]*[llength [dict get $job index_2]]}] \
                      worst_pct $worst_pct worst_ps $worst_ps where $where]
    }
  }
  return $rows
}

# points: {simulated table_value where} in ns; the largest error in %, with
# its error in ps and where it lies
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

proc dicorel::report::between_text {rows command} {
  set text "# Between-point error of the CLK to Q tables\n\n"
  append text "Made by `$command`.\n\n"
  append text "Each table was simulated at the geometric midpoints between its index points\n"
  append text "and compared with bilinear interpolation in the written table. The limit of\n"
  append text "signoff's arcs check is 5% or 2 ps, whichever is larger.\n\n"
  append text "| cell | corner | table | points | worst error (%) | there (ps) | at |\n"
  append text "|---|---|---|---|---|---|---|\n"
  foreach row $rows {
    append text [format "| %s | %s | %s | %d | %.2f | %.2f | %s |\n" [dict get $row cell] [dict get $row corner] \
      [dict get $row table] [dict get $row points] [dict get $row worst_pct] \
      [dict get $row worst_ps] [dict get $row where]]
  }
  return $text
}

################################################################
# LIBRARY BUILD

proc dicorel::report::build_text {note corners cells written seconds workers stats} {
  set text "# Library build\n\n"
  append text "The library was $note.\n"
  append text "Corners [join $corners {, }], cells [join $cells {, }], written to [join $written {, }].\n\n"
  append text "| figure | value |\n|---|---|\n"
  append text "| wall time (s) | $seconds |\n"
  append text "| workers | $workers |\n"
  append text "| runs simulated | [dict get $stats simulated] |\n"
  append text "| runs taken from the cache | [dict get $stats cached] |\n"
  set total 0.0
  dict for {name value} [dict get $stats seconds] {
    set total [expr {$total + $value}]
  }
  append text "| ngspice time, all runs (s) | [format %.0f $total] |\n\n"
  append text "| run | seconds |\n|---|---|\n"
  foreach {name value} [lsort -stride 2 -index 1 -real -decreasing [dict get $stats seconds]] {
    append text "| $name | [format %.1f $value] |\n"
  }
  return $text
}
