namespace eval dicorel::second {
  variable pushout 1.1           ;# clock to Q growth allowed at a constraint
  variable position {1 2}        ;# row and column of the kit's constraint index
  variable tables {setup_rising rise_constraint hold_rising rise_constraint}
  variable cell sky130_fd_sc_hd__dfxtp_1
  variable statuses {
    1 "does not capture at the reference offset"
    2 "passes at the low end of the range"
    3 "is still open after its halving limit"
  }
}

################################################################
# SEARCH LEVELS AND SCHEDULE

# Q's stored level and the three levels of D, as 0 or 1. Setup moves D to
# the new level before the edge, hold takes D back to the stored level
# after it. The table names the direction of D's last change.
proc dicorel::second::levels {timing_type table} {
  switch -- $table {
    rise_constraint { set rising 1 }
    fall_constraint { set rising 0 }
    default { dicorel::fail 1903 "second source has no search for table '$table'" }
  }
  switch -- $timing_type {
    setup_rising {
      set stored [expr {1 - $rising}]
      return [dict create direction -1 store $stored before $stored after $rising]
    }
    hold_rising {
      set stored $rising
      return [dict create direction 1 store $stored before [expr {1 - $stored}] after $stored]
    }
  }
  dicorel::fail 1903 "second source has no search for timing type '$timing_type'"
}

# Whole ps at or above a time in seconds
proc dicorel::second::up_ps {seconds {grain 1}} {
  return [expr {$grain*int(ceil($seconds/($grain*1e-12) - 1e-6))}]
}

# Edges and stop time in whole ps, ramps and step in seconds. The range
# is the method's, and the capture edge leaves the earliest data change
# 1 ns after the preparing ramp has ended.
proc dicorel::second::schedule {clock_slew data_slew share} {
  set clock_ramp [expr {$clock_slew*1e-9/$share}]
  set data_ramp [expr {$data_slew*1e-9/$share}]
  set reach [expr {[up_ps [expr {($clock_ramp + $data_ramp)/2}]] + 1000}]
  set store 300
  set release [up_ps [expr {$store*1e-12 + $clock_ramp + 1e-9}]]
  set prepare [up_ps [expr {$release*1e-12 + $clock_ramp + 0.5e-9}]]
  set capture [up_ps [expr {$prepare*1e-12 + 2*$data_ramp + $reach*1e-12 + 1e-9}]]
  set stop [up_ps [expr {$capture*1e-12 + $clock_ramp + $data_ramp + $reach*1e-12 + 3e-9}] 10]
  return [dict create clock_ramp $clock_ramp data_ramp $data_ramp reach $reach \
            store_edge $store release_edge $release data_prepare $prepare capture_edge $capture stop $stop \
            time_step [expr {min(10e-12, 5e-12 + ($clock_ramp + $data_ramp)/1000)}] \
            halving_limit [expr {int(ceil(log(2*$reach)/log(2.0) - 1e-9))}]]
}

################################################################
# POINT AND COMMITTED FIGURES

# Point of the searches: both slews from the kit's constraint index, the
# Q load from the first load index of its CLK to Q table
proc dicorel::second::point {ctx searches} {
  variable position
  lassign [dicorel::char::flop_pins $ctx] clock data out
  set kit [dict get $ctx kit_cell]
  lassign $position row column
  set slews ""
  foreach {timing_type table} $searches {
    set grid [dicorel::liberty::find_table $kit $data $clock $timing_type $table]
    set these [list [lindex [dict get $grid index_1] $row-1] [lindex [dict get $grid index_2] $column-1]]
    if {"" in $these} {
      dicorel::fail 1904 "[dict get $ctx kit_file]: $timing_type $table has no index position $row, $column"
    }
    if {$slews eq ""} {
      set slews $these
    } elseif {$these ne $slews} {
      dicorel::fail 1904 "$timing_type $table puts position $row, $column at slews $these, not at $slews as the others do"
    }
  }
  set load [lindex [dict get [dicorel::liberty::find_table $kit $out $clock rising_edge cell_rise] index_2] 0]
  lassign $slews clock_slew data_slew
  return [dict create clock_slew $clock_slew data_slew $data_slew load $load row $row column $column]
}

# Committed nominal value, early and late sigma (ns) of a table at the point
proc dicorel::second::committed {committed_cell rows pins timing_type table point} {
  lassign $pins clock data out
  set nominal [dicorel::liberty::find_table $committed_cell $data $clock $timing_type $table]
  set row [dict get $point row]
  set column [dict get $point column]
  set where "$timing_type $table of [lindex $committed_cell end]"
  foreach axis {index_1 index_2} slew [list [dict get $point clock_slew] [dict get $point data_slew]] position [list $row $column] {
    set value [lindex [dict get $nominal $axis] $position-1]
    if {$value eq "" || abs($value - $slew) > 1e-9*abs($slew)} {
      dicorel::fail 1905 "$where: $axis position $position is '$value', where the kit has $slew"
    }
  }
  set out [dict create nominal [lindex [dict get $nominal values] $row-1 $column-1]]
  foreach side {early late} {
    set found {}
    foreach entry $rows {
      if {[dict get $entry pin] eq $data && [dict get $entry related_pin] eq $clock
          && [dict get $entry timing_type] eq $timing_type && [dict get $entry table] eq $table
          && [dict get $entry sigma_type] eq $side
          && abs([dict get $entry index_1] - [dict get $point clock_slew]) <= 1e-9*[dict get $point clock_slew]
          && abs([dict get $entry index_2] - [dict get $point data_slew]) <= 1e-9*[dict get $point data_slew]} {
        lappend found $entry
      }
    }
    if {[llength $found] != 1} {
      dicorel::fail 1906 "the statistics hold [llength $found] $side sigma rows of $timing_type $table at\
        [dict get $point clock_slew], [dict get $point data_slew], where one is needed"
    }
    dict set out $side [dict get [lindex $found 0] value]
    dict set out ${side}_n [dict get [lindex $found 0] n]
  }
  return $out
}

################################################################
# DECKS

# One deck a sample, its searches one after the other
proc dicorel::second::job {ctx pins searches point} {
  variable pushout
  lassign $pins clock data out
  set vdd [dict get $ctx vdd]
  set header [dict get $ctx header]
  set plan [schedule [dict get $point clock_slew] [dict get $point data_slew] [dict get $ctx ramp_share]]

  set columns {labels {} directions {} store_levels {} before_levels {} after_levels {} data_shares {} out_levels {}}
  set expect {}
  set label 0
  set entries {}
  foreach {timing_type table} $searches {
    incr label
    set levels [levels $timing_type $table]
    if {[dict get $levels after] > [dict get $levels before]} {
      set share [expr {[dict get $header input_threshold_pct_rise]/100.0}]
    } else {
      set share [expr {1 - [dict get $header input_threshold_pct_fall]/100.0}]
    }
    set out_pct [dict get $header [expr {[dict get $levels store] ? "output_threshold_pct_fall" : "output_threshold_pct_rise"}]]
    dict lappend columns labels $label
    dict lappend columns directions [dict get $levels direction]
    foreach name {store before after} {
      dict lappend columns ${name}_levels [dict get $levels $name]
    }
    dict lappend columns data_shares [format %.10g $share]
    dict lappend columns out_levels [format %.10g [expr {$vdd*$out_pct/100.0}]]
    lappend expect fail_$label pass_$label reference_$label transients_$label status_$label
    lappend entries [dict create label $label timing_type $timing_type table $table]
  }

  set params [dict create \
    cell [dict get $ctx cell] corner [dict get $ctx corner] \
    models [dict get $ctx models] netlist [dict get $ctx netlist] options [dicorel::char::options $ctx] \
    temp [dict get $ctx temp] vdd $vdd pins [dict get $ctx pins] \
    clock_node [string tolower $clock] data_node [string tolower $data] out_node [string tolower $out] \
    clock_ramp [format %.10gp [expr {[dict get $plan clock_ramp]*1e12}]] \
    data_ramp [format %.10gp [expr {[dict get $plan data_ramp]*1e12}]] \
    load [format %.10gp [dict get $point load]] \
    clock_share [format %.10g [expr {[dict get $header input_threshold_pct_rise]/100.0}]] \
    clock_pct [dict get $header input_threshold_pct_rise] pushout $pushout \
    reach [dict get $plan reach] halving_limit [dict get $plan halving_limit] \
    time_step [format %.6gp [expr {[dict get $plan time_step]*1e12}]] count [llength $entries]]
  foreach name {store_edge release_edge data_prepare capture_edge stop} {
    dict set params $name [dict get $plan $name]p
  }
  dict for {name values} $columns {
    dict set params $name [dicorel::deck::vector $values]
  }
  return [dict create name [dicorel::char::job_name $ctx second_constraint] \
            deck [dicorel::deck::expand second_constraint $params] \
            section [dict get $ctx section] expect $expect entries $entries schedule $plan]
}

proc dicorel::second::jobs {ctx searches point samples} {
  set pins [dicorel::char::flop_pins $ctx]
  set jobs {}
  for {set k 1} {$k <= $samples} {incr k} {
    lappend jobs [job [dicorel::montecarlo::sample_context $ctx second $k] $pins $searches $point]
  }
  return $jobs
}

################################################################
# SEARCH RESULTS

# Passing end (ns) and transients of one search; a search that did not
# close stops the run
proc dicorel::second::search_result {job results label} {
  variable statuses
  set name [dict get $job name]
  foreach key {fail pass transients status} {
    if {![dict exists $results ${key}_$label]} {
      dicorel::fail 1911 "$name: search $label printed no ${key}_$label"
    }
    set $key [lindex [dict get $results ${key}_$label] end]
    if {![dicorel::sigma::finite [set $key]]} {
      dicorel::fail 1911 "$name: ${key}_$label is not a number: '[set $key]'"
    }
  }
  if {$status != 0} {
    set reason [expr {[dict exists $statuses [expr {int($status)}]] ? [dict get $statuses [expr {int($status)}]] : "ends in status $status"}]
    dicorel::fail 1907 "$name: search $label $reason (fail $fail ps, pass $pass ps)"
  }
  if {$fail != round($fail) || $pass != round($pass) || $pass - $fail != 1} {
    dicorel::fail 1908 "$name: search $label did not close on the lattice (fail $fail ps, pass $pass ps)"
  }
  return [list [expr {round($pass)/1000.0}] [expr {int($transients)}]]
}

# Values (ns) and transients of each search, in sample order
proc dicorel::second::collect {jobs results} {
  set values [dict create]
  set transients [dict create]
  foreach job $jobs {
    set measures [dict get $results [dict get $job name]]
    foreach entry [dict get $job entries] {
      set key [list [dict get $entry timing_type] [dict get $entry table]]
      lassign [search_result $job $measures [dict get $entry label]] value count
      dict lappend values $key $value
      dict lappend transients $key $count
    }
  }
  return [list $values $transients]
}

################################################################
# VERDICT

# Samples of one table against its committed figures {nominal early late}
proc dicorel::second::verdict {committed samples count} {
  if {[llength $samples] != $count} {
    dicorel::fail 1909 "[llength $samples] sample values where $count samples were run"
  }
  set sides [dicorel::sigma::semi_deviations $samples]
  set check [dicorel::sigma::mean_agrees [dict get $committed nominal] $samples]
  set mean [dict get $check mean]
  set standard_error [expr {[dicorel::sigma::standard_deviation $samples]/sqrt($count)}]
  set out [dict create nominal [dict get $committed nominal] mean $mean standard_error $standard_error \
             mean_bound [dict get $check tolerance] mean_pass [dict get $check pass]]
  foreach side {early late} {
    set value [format %.6g [dict get $sides $side]]
    set n [dict get $sides ${side}_n]
    set judged [dicorel::sigma::judge [dict get $committed $side] $value $n]
    dict set out $side $value
    dict set out ${side}_n $n
    dict set out committed_$side [dict get $committed $side]
    dict set out ${side}_low [dict get $judged low]
    dict set out ${side}_high [dict get $judged high]
    dict set out ${side}_pass [dict get $judged pass]
  }
  dict set out pass [expr {[dict get $out mean_pass] && [dict get $out early_pass] && [dict get $out late_pass]}]
  return $out
}

################################################################
# REPORT

proc dicorel::second::word {pass} {
  return [expr {$pass ? "pass" : "miss"}]
}

proc dicorel::second::ps_text {ns {digits 2}} {
  return [format %.${digits}f [expr {1000*$ns}]]
}

# Sigma in ps to the six digits of the statistics file
proc dicorel::second::sigma_text {ns} {
  return [format %.6g [expr {1000*$ns}]]
}

proc dicorel::second::report_text {ctx point verdicts transients stats samples command} {
  set plan [schedule [dict get $point clock_slew] [dict get $point data_slew] [dict get $ctx ramp_share]]
  set text "# Second source of constraint sigma, [dict get $ctx corner] corner\n\n"
  append text "Made by `$command`.\n\n"
  append text "The point is position [dict get $point row], [dict get $point column] of the constraint index of\n"
  append text "[dict get $ctx cell] in [dict get $ctx header library], a CLK slew of [dict get $point clock_slew] ns and a D slew\n"
  append text "of [dict get $point data_slew] ns, with [dict get $point load] pF on Q. Each of $samples mismatch samples\n"
  append text "(seed base [dict get $dicorel::seed_bases second], sample k at seed base + k) ran one deck of\n"
  append text "decks/second_constraint.sp with the searches below one after the other. A search runs the\n"
  append text "reference offset +[dict get $plan reach] ps and the low end -[dict get $plan reach] ps, then halves on whole ps.\n\n"
  append text "Early and late are judged by the seed rule against the committed statistics, with n the\n"
  append text "count of this run on that side. The mean passes when it lies within 3 standard errors\n"
  append text "plus [ps_text $dicorel::second::mean_margin 0] ps of the committed nominal value. Values are in ps.\n\n"

  append text "| timing_type | table | committed nominal | mean | standard error | bound | mean check |\n"
  append text "|---|---|---:|---:|---:|---:|---|\n"
  foreach verdict $verdicts {
    append text [format "| %s | %s | %s | %s | %s | %s | %s |\n" [dict get $verdict timing_type] [dict get $verdict table] \
                   [ps_text [dict get $verdict nominal] 0] [ps_text [dict get $verdict mean]] \
                   [ps_text [dict get $verdict standard_error]] [ps_text [dict get $verdict mean_bound]] \
                   [word [dict get $verdict mean_pass]]]
  }
  append text "\n| timing_type | table | side | sigma | n | committed | committed n | interval | seed rule |\n"
  append text "|---|---|---|---:|---:|---:|---:|---|---|\n"
  foreach verdict $verdicts {
    foreach side {early late} {
      append text [format "| %s | %s | %s | %s | %d | %s | %d | %s to %s | %s |\n" \
                     [dict get $verdict timing_type] [dict get $verdict table] $side \
                     [sigma_text [dict get $verdict $side]] [dict get $verdict ${side}_n] \
                     [sigma_text [dict get $verdict committed_$side]] [dict get $verdict committed_${side}_n] \
                     [sigma_text [dict get $verdict ${side}_low]] [sigma_text [dict get $verdict ${side}_high]] \
                     [word [dict get $verdict ${side}_pass]]]
    }
  }

  append text "\n| timing_type | table | transients a search | fewest | most |\n|---|---|---:|---:|---:|\n"
  dict for {key counts} $transients {
    set total 0
    foreach count $counts {
      incr total $count
    }
    append text [format "| %s | %s | %.2f | %d | %d |\n" {*}$key [expr {double($total)/[llength $counts]}] \
                   [tcl::mathfunc::min {*}$counts] [tcl::mathfunc::max {*}$counts]]
  }
  append text "\n[time_text $stats]\n"

  set missed [lmap verdict $verdicts {expr {[dict get $verdict pass] ? [continue] : "[dict get $verdict timing_type] [dict get $verdict table]"}}]
  if {$missed eq ""} {
    append text "\nEvery table passes the mean check and the seed rule on both sides.\n"
  } else {
    append text "\nMissed: [join $missed {, }].\n"
  }

  # SAMPLES
  append text "\n## Samples\n\n| sample |"
  set rule "|---:|"
  foreach verdict $verdicts {
    append text " [dict get $verdict timing_type] [dict get $verdict table] |"
    append rule "---:|"
  }
  append text "\n$rule\n"
  for {set k 0} {$k < $samples} {incr k} {
    append text "| [expr {$k + 1}] |"
    foreach verdict $verdicts {
      append text " [ps_text [lindex [dict get $verdict samples] $k] 0] |"
    }
    append text "\n"
  }
  return $text
}

proc dicorel::second::time_text {stats} {
  set seconds [dict values [dict get $stats seconds]]
  set text ""
  if {$seconds ne ""} {
    set total 0.0
    foreach value $seconds {
      set total [expr {$total + $value}]
    }
    append text [format "ngspice ran %d sample decks, %.1f s each on average, %.0f s in all, on %d workers." \
                   [llength $seconds] [expr {$total/[llength $seconds]}] $total [dicorel::run::jobs]]
  }
  if {[dict get $stats cached] > 0} {
    append text [expr {$text eq "" ? "" : " "}]
    append text "[dict get $stats cached] sample decks came from the run cache, so their ngspice time is not in this figure."
  }
  return $text
}

################################################################
# USER COMMAND

proc dicorel::second::check_tables {searches} {
  if {[llength $searches] == 0 || [llength $searches] % 2} {
    dicorel::fail 1903 "-tables wants timing_type and table pairs, not '$searches'"
  }
  set seen {}
  foreach {timing_type table} $searches {
    levels $timing_type $table
    if {[list $timing_type $table] in $seen} {
      dicorel::fail 1903 "-tables names $timing_type $table twice"
    }
    lappend seen [list $timing_type $table]
  }
}

# Verdicts of one corner: {verdicts transients stats point context}
proc dicorel::second::corner_run {corner searches samples lib_dir} {
  variable cell
  lassign [dicorel::montecarlo::committed_set $corner $cell $lib_dir] ctx committed_cell rows
  set pins [dicorel::char::flop_pins $ctx]
  set point [point $ctx $searches]
  set figures [dict create]
  foreach {timing_type table} $searches {
    dict set figures [list $timing_type $table] [committed $committed_cell $rows $pins $timing_type $table $point]
  }

  set jobs [jobs $ctx $searches $point $samples]
  set results [dicorel::run::batch $jobs]
  set stats $dicorel::run::last_stats
  lassign [collect $jobs $results] values transients

  set verdicts {}
  foreach {timing_type table} $searches {
    set key [list $timing_type $table]
    set figure [dict get $figures $key]
    set verdict [verdict $figure [dict get $values $key] $samples]
    lappend verdicts [dict merge $verdict [dict create corner $corner timing_type $timing_type table $table \
      committed_early_n [dict get $figure early_n] committed_late_n [dict get $figure late_n] \
      samples [dict get $values $key]]]
  }
  return [list $verdicts $transients $stats $point $ctx]
}

sta::define_cmd_args "dicorel_second_constraint" {-corner corner\
                                                  [-samples count]\
                                                  [-tables timing_type_table_pairs]\
                                                  [-lib_dir dir]\
                                                  [-jobs count]\
                                                  [-out file]\
                                                  [-note command]}

proc dicorel_second_constraint {args} {
  sta::parse_key_args "dicorel_second_constraint" args \
    keys {-corner -samples -tables -lib_dir -jobs -out -note} flags {} 1
  if {$args ne ""} {
    dicorel::fail 1901 "dicorel_second_constraint: unexpected argument '$args'"
  }
  if {![info exists keys(-corner)]} {
    dicorel::fail 1901 "dicorel_second_constraint: -corner is required"
  }
  dicorel::corner $keys(-corner)
  set samples [expr {[info exists keys(-samples)] ? $keys(-samples) : 50}]
  if {![string is integer -strict $samples] || $samples < 4} {
    dicorel::fail 1902 "dicorel_second_constraint: -samples wants a whole number of at least 4, not '$samples'"
  }
  set searches [expr {[info exists keys(-tables)] ? $keys(-tables) : $dicorel::second::tables}]
  dicorel::second::check_tables $searches
  set lib_dir [expr {[info exists keys(-lib_dir)] ? [file normalize $keys(-lib_dir)] : [file join $dicorel::root lib]}]
  if {[info exists keys(-jobs)]} {
    dicorel::run::set_jobs $keys(-jobs)
  }
  dicorel::run::set_progress 1
  set command [expr {[info exists keys(-note)] ? $keys(-note) : [dicorel::report::command_line]}]

  lassign [dicorel::second::corner_run $keys(-corner) $searches $samples $lib_dir] verdicts transients stats point ctx
  foreach verdict $verdicts {
    puts [format "%s %s %s: mean %s ps against %s ps (%s), early %s ps n %d in %s to %s (%s), late %s ps n %d in %s to %s (%s)" \
            $keys(-corner) [dict get $verdict timing_type] [dict get $verdict table] \
            [dicorel::second::ps_text [dict get $verdict mean]] [dicorel::second::ps_text [dict get $verdict nominal] 0] \
            [dicorel::second::word [dict get $verdict mean_pass]] \
            [dicorel::second::sigma_text [dict get $verdict early]] [dict get $verdict early_n] \
            [dicorel::second::sigma_text [dict get $verdict early_low]] [dicorel::second::sigma_text [dict get $verdict early_high]] \
            [dicorel::second::word [dict get $verdict early_pass]] \
            [dicorel::second::sigma_text [dict get $verdict late]] [dict get $verdict late_n] \
            [dicorel::second::sigma_text [dict get $verdict late_low]] [dicorel::second::sigma_text [dict get $verdict late_high]] \
            [dicorel::second::word [dict get $verdict late_pass]]]
  }
  puts [dicorel::second::time_text $stats]
  if {[info exists keys(-out)]} {
    dicorel::write_file $keys(-out) [dicorel::second::report_text $ctx $point $verdicts $transients $stats $samples $command]
    puts "wrote $keys(-out)"
  }
  return $verdicts
}
