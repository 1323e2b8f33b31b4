namespace eval dicorel::study {}

################################################################
# EARLY AND LATE AT A REFERENCE POINT

# A long reference: the search range and its reference offset moved out by
# extra ps, the edges after it moved to match.
proc dicorel::study::long_reference {entry extra} {
  set reach [expr {[dict get $entry reach] + $extra}]
  set edge [dicorel::char::whole_ps [expr {[dict get $entry data_start] + 2*[dict get $entry data_ramp] + $reach*1e-12 + 1e-9}]]
  set stop [dicorel::char::whole_ps [expr {$edge + 2*[dict get $entry clock_ramp] + [dict get $entry data_ramp] + $reach*1e-12 + 3e-9}] 10]
  set second_fall [expr {$stop + 1e-9}]
  return [dict replace $entry reach $reach second_rise $edge second_fall $second_fall stop $stop \
            third_rise [dicorel::char::whole_ps [expr {$second_fall + [dict get $entry clock_ramp] + 1e-9}]] \
            halving_limit [dicorel::char::steps_for [expr {2*$reach*1e-12}]]]
}

# Entries of a study deck: each variant searches setup and hold of the CI
# list at the reference point.
#   ci         the CI deck's short search
#   whole      whole-range bisection
#   load       short search with Q loaded by load_pf
#   reference  short search with the reference offset extra ps further out
proc dicorel::study::entries {ctx committed rows variants load_pf extra} {
  set figures [dict get $dicorel::ci_figures [dict get $ctx cell]]
  lassign [dicorel::char::flop_pins $ctx] clock data out
  set grid [dicorel::liberty::find_table [dict get $ctx kit_cell] $out $clock rising_edge cell_rise]
  set load [lindex [dict get $grid index_2] 0]
  set entries {}
  set label 0
  foreach variant $variants {
    foreach group {setup hold} {
      set figure [dict get $figures $group]
      set entry [dicorel::montecarlo::search_point $ctx $committed $rows [incr label] [dict get $figure pin] \
                   [dict get $figure timing_type] [dict get $figure table] [dict get $figure reference] $load]
      switch -- $variant {
        ci {}
        whole { set entry [dict replace $entry mode 0 start 0 probe_step 0] }
        load { set entry [dict replace $entry load [expr {$load_pf*1e-12}]] }
        reference { set entry [long_reference $entry $extra] }
        default { dicorel::fail 1931 "unknown study variant '$variant' (known: ci whole load reference)" }
      }
      lappend entries [dict replace $entry variant $variant]
    }
  }
  return $entries
}

proc dicorel::study::jobs {ctx committed rows entries samples} {
  set pins [dicorel::char::flop_pins $ctx]
  set jobs {}
  for {set k 1} {$k <= $samples} {incr k} {
    lappend jobs [dicorel::char::timing_job [dicorel::montecarlo::sample_context $ctx study $k] $pins $entries \
                    study[llength $entries]]
  }
  return $jobs
}

# Values (ns) by {variant timing_type table}, in sample order
proc dicorel::study::values {jobs results} {
  set out [dict create]
  foreach job $jobs {
    set measures [dict get $results [dict get $job name]]
    foreach entry [dict get $job entries] {
      dict lappend out [list [dict get $entry variant] [dict get $entry timing_type] [dict get $entry table]] \
        [dicorel::char::constraint_value $job $measures [dict get $entry label]]
    }
  }
  return $out
}

################################################################
# FIGURES

# Ratio of early to late sigma, with a percentile bootstrap interval of
# 95% from draws resamples on a fixed seed (none for 0 draws). The bootstrap
# wants 20 samples, so a resample seldom lacks a side; one that does stops
# the run.
proc dicorel::study::lean {values draws} {
  set sides [dicorel::sigma::semi_deviations $values]
  set ratio [expr {[dict get $sides early]/[dict get $sides late]}]
  set count [llength $values]
  if {$draws > 0 && $count < 20} {
    dicorel::fail 1935 "a bootstrap of the early to late ratio wants 20 samples, not $count"
  }
  expr {srand(1)}
  set ratios {}
  for {set draw 0} {$draw < $draws} {incr draw} {
    set resample {}
    for {set i 0} {$i < $count} {incr i} {
      lappend resample [lindex $values [expr {int(rand()*$count)}]]
    }
    set resampled [dicorel::sigma::semi_deviations $resample]
    lappend ratios [expr {[dict get $resampled early]/[dict get $resampled late]}]
  }
  set ratios [lsort -real $ratios]
  set low ""
  set high ""
  if {$draws > 0} {
    set low [lindex $ratios [expr {int(0.025*$draws)}]]
    set high [lindex $ratios [expr {int(0.975*$draws) - 1}]]
  }
  return [dict create early [dict get $sides early] late [dict get $sides late] \
            early_n [dict get $sides early_n] late_n [dict get $sides late_n] ratio $ratio low $low high $high \
            mean [dicorel::sigma::mean $values] sigma [dicorel::sigma::standard_deviation $values] \
            skew [skewness $values]]
}

proc dicorel::study::skewness {values} {
  set mean [dicorel::sigma::mean $values]
  set second 0.0
  set third 0.0
  foreach value $values {
    set second [expr {$second + ($value - $mean)**2}]
    set third [expr {$third + ($value - $mean)**3}]
  }
  set count [llength $values]
  return [expr {($third/$count)/(($second/$count)**1.5)}]
}

# Report of one study run
proc dicorel::study::report_text {corner samples variants values command} {
  set text "# Early and late sigma at the $corner reference point\n\n"
  append text "Made by `$command`.\n"
  append text "$samples samples, seed base [dict get $dicorel::seed_bases study] (sample k has seed base + k), "
  append text "one deck a sample holding every search below, so the variants see the same draw.\n\n"
  append text "| search | timing_type | table | mean (ps) | sigma (ps) | early (ps) | n | late (ps) | n | early/late | bootstrap 95% | skewness |\n"
  append text "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---|---:|\n"
  dict for {key list} $values {
    lassign $key variant timing_type table
    set lean [lean $list 2000]
    append text [format "| %s | %s | %s | %.1f | %.2f | %.2f | %d | %.2f | %d | %.3f | %.3f to %.3f | %.2f |\n" \
                   $variant $timing_type $table [expr {1000*[dict get $lean mean]}] [expr {1000*[dict get $lean sigma]}] \
                   [expr {1000*[dict get $lean early]}] [dict get $lean early_n] [expr {1000*[dict get $lean late]}] \
                   [dict get $lean late_n] [dict get $lean ratio] [dict get $lean low] [dict get $lean high] \
                   [dict get $lean skew]]
  }
  if {[llength $variants] > 1} {
    append text "\nEach variant against the CI search of the same sample:\n\n"
    append text "| search | timing_type | table | samples that differ | mean difference (ps) | largest difference (ps) |\n"
    append text "|---|---|---|---:|---:|---:|\n"
    dict for {key list} $values {
      lassign $key variant timing_type table
      if {$variant eq "ci"} { continue }
      set base [dict get $values [list ci $timing_type $table]]
      set differ 0
      set sum 0.0
      set largest 0.0
      foreach value $list reference $base {
        set difference [expr {1000*($value - $reference)}]
        incr differ [expr {abs($difference) > 0.5}]
        set sum [expr {$sum + $difference}]
        if {abs($difference) > abs($largest)} {
          set largest $difference
        }
      }
      append text [format "| %s | %s | %s | %d of %d | %.2f | %.0f |\n" $variant $timing_type $table \
                     $differ [llength $list] [expr {$sum/[llength $list]}] $largest]
    }
  }
  return $text
}

sta::define_cmd_args "dicorel_early_late_study" {-corner corner\
                                                 -out file\
                                                 [-variants variants]\
                                                 [-samples count]\
                                                 [-load load_pf]\
                                                 [-extra ps]\
                                                 [-lib_dir dir]\
                                                 [-jobs count]\
                                                 [-note command]}

proc dicorel_early_late_study {args} {
  sta::parse_key_args "dicorel_early_late_study" args \
    keys {-corner -out -variants -samples -load -extra -lib_dir -jobs -note} flags {} 1
  foreach key {-corner -out} {
    if {![info exists keys($key)]} {
      dicorel::fail 1932 "dicorel_early_late_study: $key is required"
    }
  }
  dicorel::corner $keys(-corner)
  set variants [expr {[info exists keys(-variants)] ? $keys(-variants) : "ci"}]
  set samples [expr {[info exists keys(-samples)] ? $keys(-samples) : 200}]
  set load_pf [expr {[info exists keys(-load)] ? $keys(-load) : 0.0035}]
  set extra [expr {[info exists keys(-extra)] ? $keys(-extra) : 2000}]
  foreach {name value} [list -samples $samples -extra $extra] {
    if {![string is integer -strict $value] || $value < 1} {
      dicorel::fail 1933 "dicorel_early_late_study: $name wants a positive whole number, not '$value'"
    }
  }
  if {![string is double -strict $load_pf] || $load_pf <= 0} {
    dicorel::fail 1934 "dicorel_early_late_study: -load wants a capacitance in pF, not '$load_pf'"
  }
  set lib_dir [expr {[info exists keys(-lib_dir)] ? $keys(-lib_dir) : [file join $dicorel::root lib]}]
  if {[info exists keys(-jobs)]} {
    dicorel::run::set_jobs $keys(-jobs)
  }
  dicorel::run::set_progress 1

  lassign [dicorel::montecarlo::committed_set $keys(-corner) sky130_fd_sc_hd__dfxtp_1 $lib_dir] cell_ctx committed rows
  set entries [dicorel::study::entries $cell_ctx $committed $rows $variants $load_pf $extra]
  set jobs [dicorel::study::jobs $cell_ctx $committed $rows $entries $samples]
  set values [dicorel::study::values $jobs [dicorel::run::batch $jobs]]
  set command [expr {[info exists keys(-note)] ? $keys(-note) : [dicorel::report::command_line]}]
  dicorel::write_file $keys(-out) [dicorel::study::report_text $keys(-corner) $samples $variants $values $command]
  puts "wrote $keys(-out)"
}
