namespace eval dicorel::montecarlo {
  variable last_transients {}
  variable last_mean_lines {}
  variable last_cell_jobs {}
}

################################################################
# SAMPLES

proc dicorel::montecarlo::seed {set k} {
  if {![dict exists $dicorel::seed_bases $set]} {
    dicorel::fail 1501 "no seed base for run set '$set' (known: [dict keys $dicorel::seed_bases])"
  }
  return [expr {[dict get $dicorel::seed_bases $set] + $k}]
}

proc dicorel::montecarlo::count {set} {
  return [dict get $dicorel::sample_counts $set]
}

# Context of sample k
proc dicorel::montecarlo::sample_context {ctx set k} {
  set section [dicorel::corner [dict get $ctx corner] mismatch]
  dict set ctx section $section
  dict set ctx models [dicorel::netlist::models_file $section]
  dict set ctx options "seed=[seed $set $k]"
  dict set ctx sample $set/[format %04d $k]
  return $ctx
}

# Positions count from 1, and a half position takes the geometric mean.
proc dicorel::montecarlo::index_value {index position} {
  set low [expr {int(floor($position))}]
  if {$low == $position} {
    return [lindex $index [expr {$low - 1}]]
  }
  return [expr {sqrt([lindex $index [expr {$low - 1}]]*[lindex $index $low])}]
}

# Grid points around a position
proc dicorel::montecarlo::around {position} {
  lassign $position row column
  set rows [lsort -unique -integer [list [expr {int(floor($row))}] [expr {int(ceil($row))}]]]
  set columns [lsort -unique -integer [list [expr {int(floor($column))}] [expr {int(ceil($column))}]]]
  return [list $rows $columns]
}

################################################################
# COMMITTED SIGMA AS PROBE STEPS

# Late sigma table in ns
proc dicorel::montecarlo::late_sigma_table {rows pins timing_type table grid} {
  lassign $pins clock data out
  set values {}
  foreach clock_slew [dict get $grid index_1] {
    set line {}
    foreach data_slew [dict get $grid index_2] {
      set found ""
      foreach row $rows {
        if {[dict get $row pin] eq $data && [dict get $row related_pin] eq $clock
            && [dict get $row timing_type] eq $timing_type && [dict get $row table] eq $table
            && [dict get $row sigma_type] eq "late"
            && abs([dict get $row index_1] - $clock_slew) <= 1e-9*abs($clock_slew)
            && abs([dict get $row index_2] - $data_slew) <= 1e-9*abs($data_slew)} {
          set found [dict get $row value]
        }
      }
      if {$found eq ""} {
        return ""
      }
      lappend line $found
    }
    lappend values $line
  }
  return $values
}

# Committed value and late sigma tables
proc dicorel::montecarlo::search_tables {ctx committed rows pin timing_type table} {
  set pins [group_pins $ctx $timing_type $pin]
  lassign $pins clock data out
  set start [dict get [dicorel::liberty::find_table $committed $data $clock $timing_type $table] values]
  set grid [dicorel::liberty::find_table [dict get $ctx kit_cell] $data $clock $timing_type $table]
  return [list $start [late_sigma_table $rows $pins $timing_type $table $grid]]
}

################################################################
# FIGURE GROUPS

# Figure group of a timing type, and of a pin where pins share it
proc dicorel::montecarlo::group_of {cell timing_type {pin ""}} {
  dict for {name group} [dict get $dicorel::ci_figures $cell] {
    if {[dict get $group timing_type] eq $timing_type && ($pin eq "" || [dict get $group pin] eq $pin)} {
      return $group
    }
  }
  dicorel::fail 1516 "$cell has no reference point for $timing_type[expr {$pin eq "" ? "" : " of $pin"}] among its CI figures"
}

proc dicorel::montecarlo::ci_groups {cell} {
  set out {}
  dict for {name group} [dict get $dicorel::ci_figures $cell] {
    if {![dict exists $group ci] || [dict get $group ci]} {
      lappend out $group
    }
  }
  return $out
}

# {clock pin out} of a timing type, the pin being the one its decks drive:
# a constraint's own pin, the clear pin of a clear arc, D otherwise
proc dicorel::montecarlo::group_pins {ctx timing_type {pin ""}} {
  lassign [dicorel::char::flop_pins $ctx] clock data out
  set group [group_of [dict get $ctx cell] $timing_type $pin]
  if {[dict exists $group table]} {
    return [list $clock [dict get $group pin] $out]
  }
  if {$timing_type eq "clear"} {
    return [list $clock [dict get $group related_pin] $out]
  }
  return [list $clock $data $out]
}

proc dicorel::montecarlo::is_delay_group {group} {
  expr {[dict get $group timing_type] in {rising_edge clear}}
}


# Delay entries of a group at a slew and load
proc dicorel::montecarlo::delay_entries {ctx group label slew load} {
  set pins [group_pins $ctx [dict get $group timing_type]]
  if {[dict get $group timing_type] eq "clear"} {
    return [dicorel::char::clear_entries $ctx $pins $label $slew $load]
  }
  return [dicorel::char::delay_entries $ctx $pins $label $slew $load]
}

################################################################
# FULL BUILD

# Full-build constraint tables {pin timing_type table ...}: every
# constraint group, its tables as the kit's cell lists them
proc dicorel::montecarlo::full_searches {ctx} {
  set cell [dict get $ctx cell]
  set out {}
  dict for {name group} [dict get $dicorel::ci_figures $cell] {
    if {![dict exists $group table]} { continue }
    foreach table {rise_constraint fall_constraint} {
      if {![catch {dicorel::liberty::find_table [dict get $ctx kit_cell] [dict get $group pin] \
                     [dict get $group related_pin] [dict get $group timing_type] $table}]} {
        lappend out [dict get $group pin] [dict get $group timing_type] $table
      }
    }
  }
  return $out
}

# Label -> side vector that gives a two-vector table's nominal value (the
# first on a tie), empty for one vector; make lib leaves the runs in cache
proc dicorel::montecarlo::governing_vectors {ctx pin timing_type table} {
  variable governing
  lassign [dicorel::char::flop_pins $ctx] clock data out
  set count [llength [dicorel::char::flop_side_plans $ctx $clock $pin]]
  if {$count < 2} {
    return {}
  }
  set key [list [dict get $ctx corner] [dict get $ctx cell] $pin $timing_type $table]
  if {[info exists governing($key)]} {
    return $governing($key)
  }
  set load [lindex [dict get [dicorel::liberty::find_table [dict get $ctx kit_cell] $out $clock rising_edge cell_rise] index_2] 0]
  set jobs {}
  for {set vector 0} {$vector < $count} {incr vector} {
    lappend jobs [dicorel::char::constraint_job $ctx [list $clock $pin $out] $load $timing_type $table "" "" "" $vector]
  }
  set results [dicorel::run::batch $jobs]
  set map [dict create]
  set vector 0
  foreach job $jobs {
    set values [dict get $results [dict get $job name]]
    foreach {label point} [dict get $job points] {
      set value [dicorel::char::constraint_value $job $values $label]
      if {![dict exists $map $label] || $value > [lindex [dict get $map $label] 1]} {
        dict set map $label [list $vector $value]
      }
    }
    incr vector
  }
  set governing($key) [dict map {label entry} $map {lindex $entry 0}]
  return $governing($key)
}

proc dicorel::montecarlo::governing_vector {ctx pin timing_type table label} {
  set map [governing_vectors $ctx $pin $timing_type $table]
  expr {[dict exists $map $label] ? [dict get $map $label] : 0}
}

# Full-build decks without search starts
proc dicorel::montecarlo::measurement_jobs {sample} {
  set pins [dicorel::char::flop_pins $sample]
  lassign $pins clock data out
  set delay_grid [dicorel::liberty::find_table [dict get $sample kit_cell] $out $clock rising_edge cell_rise]
  set load [lindex [dict get $delay_grid index_2] 0]
  set jobs [list [dicorel::char::clk_to_q_job $sample $pins]]
  set clear [dicorel::char::clear_pin $sample]
  if {$clear ne "" && [has_group [dict get $sample cell] clear]} {
    lappend jobs [dicorel::char::clear_job $sample [list $clock $clear $out]]
  }
  foreach {pin timing_type table} [full_searches $sample] {
    lappend jobs [dicorel::char::constraint_job $sample [group_pins $sample $timing_type $pin] $load $timing_type $table]
  }
  return $jobs
}

proc dicorel::montecarlo::has_group {cell timing_type} {
  expr {![catch {group_of $cell $timing_type}]}
}

# Grid decks, and the reference set: point decks on the same seeds whose
# samples alone give the statistics of the reference points
proc dicorel::montecarlo::full_jobs {ctx committed rows {sets {grid reference}}} {
  set cell [dict get $ctx cell]
  set pins [dicorel::char::flop_pins $ctx]
  lassign $pins clock data out
  set delay_grid [dicorel::liberty::find_table [dict get $ctx kit_cell] $out $clock rising_edge cell_rise]
  set load [lindex [dict get $delay_grid index_2] 0]

  # delay groups: their reference points and the points around an off-grid one
  set delays {}
  foreach timing_type {rising_edge clear} {
    if {![has_group $cell $timing_type]} { continue }
    set group [group_of $cell $timing_type]
    set group_pins [group_pins $ctx $timing_type]
    set grid [dicorel::liberty::find_table [dict get $ctx kit_cell] $out [dict get $group related_pin] $timing_type cell_fall]
    set position [expr {[dict exists $group off_grid] ? [dict get $group off_grid] : [dict get $group reference]}]
    lassign [around $position] rows_around columns_around
    set near_slews [lmap row $rows_around {lindex [dict get $grid index_1] [expr {$row - 1}]}]
    set near_loads [lmap column $columns_around {lindex [dict get $grid index_2] [expr {$column - 1}]}]
    lappend delays $timing_type $group_pins [list $near_slews $near_loads]
  }

  set searches {}
  foreach {pin timing_type table} [full_searches $ctx] {
    lappend searches $pin $timing_type $table [reference_position $cell $timing_type $pin] \
      [search_tables $ctx $committed $rows $pin $timing_type $table] \
      [governing_vectors $ctx $pin $timing_type $table]
  }

  set jobs {}
  foreach set $sets {
    if {$set ni {grid reference}} {
      dicorel::fail 1538 "full build sample set '$set' is neither grid nor reference"
    }
    set last [count [expr {$set eq "grid" ? "full" : "reference"}]]
    for {set k 1} {$k <= $last} {incr k} {
      set sample [sample_context $ctx full $k]
      set sample_jobs {}
      foreach {timing_type group_pins near} $delays {
        set points [expr {$set eq "grid" ? "" : $near}]
        if {$timing_type eq "clear"} {
          lappend sample_jobs [dicorel::char::clear_job $sample $group_pins $points]
        } else {
          lappend sample_jobs [dicorel::char::clk_to_q_job $sample $group_pins $points]
        }
      }
      foreach {pin timing_type table reference tables vectors} $searches {
        lassign $reference row column
        set only [expr {$set eq "grid" ? "" : [expr {100*$row + $column}]}]
        lappend sample_jobs {*}[search_jobs $sample [group_pins $ctx $timing_type $pin] $load $timing_type $table \
                                  $tables $only $vectors]
      }
      foreach job $sample_jobs {
        if {$set eq "reference"} {
          dict set job name [dict get $job name].reference
        }
        lappend jobs [dict replace $job sample_set $set]
      }
    }
  }
  return $jobs
}

# Samples by table point, those of the reference set in place of the grid
# decks' at its points
proc dicorel::montecarlo::full_samples {ctx jobs results} {
  set grid {}
  set reference {}
  foreach job $jobs {
    if {[dict get $job sample_set] eq "reference"} {
      lappend reference $job
    } else {
      lappend grid $job
    }
  }
  dict merge [collect $ctx $grid $results] [collect $ctx $reference $results]
}

# One table's decks in a sample, one a governing vector
proc dicorel::montecarlo::search_jobs {sample pins load timing_type table tables only vectors} {
  lassign $tables start probes
  if {[dict size $vectors] == 0} {
    return [list [dicorel::char::constraint_job $sample $pins $load $timing_type $table $start $only $probes]]
  }
  set jobs {}
  foreach vector [lsort -integer -unique [dict values $vectors]] {
    set labels [dict keys [dict filter $vectors value $vector]]
    if {$only ne ""} {
      set labels [expr {$only in $labels ? $only : ""}]
    }
    if {$labels eq ""} { continue }
    lappend jobs [dicorel::char::constraint_job $sample $pins $load $timing_type $table $start $labels $probes $vector]
  }
  return $jobs
}

# Samples (ns) by table point
proc dicorel::montecarlo::collect {ctx jobs results} {
  set samples [dict create]
  foreach job $jobs {
    set measures [dict get $results [dict get $job name]]
    foreach entry [dict get $job entries] {
      set label [dict get $entry label]
      if {[dict exists $entry twin_of]} { continue }
      if {[dict get $entry kind] in {0 2}} {
        # A CI deck mixes CLK to Q and clear entries: each entry's own tables
        set timing_type [expr {[dict get $entry kind] == 0 ? "rising_edge" : "clear"}]
        set entry_job [dict replace $job tables [dicorel::writer::delay_tables $timing_type]]
        dict for {table value} [dicorel::char::delay_values $ctx $entry_job $measures $label] {
          dict lappend samples [list [dict get $entry pin] [dict get $entry related_pin] $timing_type $table \
                                  [dict get $entry slew] [dict get $entry load_index]] $value
        }
      } else {
        dict lappend samples [list [dict get $entry pin] [dict get $entry related_pin] \
                                [dict get $entry timing_type] [dict get $entry table] \
                                [dict get $entry clock_slew] [dict get $entry data_slew]] \
          [dicorel::char::constraint_value $job $measures $label]
      }
    }
  }
  return $samples
}

# Transients by {timing_type table}
proc dicorel::montecarlo::search_transients {jobs results} {
  set out [dict create]
  foreach job $jobs {
    set measures [dict get $results [dict get $job name]]
    foreach entry [dict get $job entries] {
      if {[dict get $entry kind] != 1} { continue }
      dict lappend out [list [dict get $entry timing_type] [dict get $entry table]] \
        [expr {int([lindex [dict get $measures transients_[dict get $entry label]] end])}]
    }
  }
  return $out
}

################################################################
# STATISTICS

# Statistics rows of collected samples
proc dicorel::montecarlo::statistics {cell samples set} {
  set base [dict get $dicorel::seed_bases $set]
  set rows {}
  foreach key [lsort [dict keys $samples]] {
    lassign $key pin related timing_type table index_1 index_2
    set values [dict get $samples $key]
    set row [dict create cell $cell pin $pin related_pin $related timing_type $timing_type \
               table $table index_1 $index_1 index_2 $index_2 seed_base $base]
    if {[string match *_constraint $table]} {
      set sides [dicorel::sigma::semi_deviations $values]
      foreach side {early late} {
        lappend rows [dict merge $row [dict create sigma_type $side n [dict get $sides ${side}_n] \
                                         value [format %.6g [dict get $sides $side]]]]
      }
    } else {
      lappend rows [dict merge $row [dict create sigma_type early_and_late n [llength $values] \
                                       value [format %.6g [dicorel::sigma::standard_deviation $values]]]]
    }
  }
  return $rows
}

proc dicorel::montecarlo::statistics_file {lib_dir ctx} {
  return [file join $lib_dir [dicorel::writer::library_name [dict get $ctx header]].sigma.tsv]
}

# Committed cell and its statistics
proc dicorel::montecarlo::committed_set {corner cell lib_dir} {
  set ctx [dicorel::char::cell_context [dicorel::char::context $corner] $cell]
  set committed [dicorel::char::committed_cell [file join $lib_dir [dicorel::char::library_file_name $ctx]] $cell]
  set rows [dicorel::lvf::read_statistics [statistics_file $lib_dir $ctx]]
  return [list $ctx $committed [lmap row $rows {expr {[dict get $row cell] eq $cell ? $row : [continue]}}]]
}

################################################################
# CI MONTE CARLO

proc dicorel::montecarlo::ci_figure_list {ctx} {
  set cell [dict get $ctx cell]
  set kit [dict get $ctx kit_cell]
  set out_list {}
  foreach group [ci_groups $cell] {
    set timing_type [dict get $group timing_type]
    if {[is_delay_group $group]} {
      set tables [dicorel::writer::delay_tables $timing_type]
      set grid [dicorel::liberty::find_table $kit [dict get $group pin] [dict get $group related_pin] \
                  $timing_type [lindex $tables 0]]
      foreach where {reference off_grid} {
        if {![dict exists $group $where]} { continue }
        lassign [dict get $group $where] row column
        set slew [index_value [dict get $grid index_1] $row]
        set load [index_value [dict get $grid index_2] $column]
        foreach table $tables {
          lappend out_list [dict create name "[dict get $group related_pin] to [dict get $group pin] $table, $where" \
            pin [dict get $group pin] related_pin [dict get $group related_pin] timing_type $timing_type \
            table $table sigma_type early_and_late index_1 $slew index_2 $load \
            off_grid [expr {$where eq "off_grid"}]]
        }
      }
      continue
    }
    set grid [dicorel::liberty::find_table $kit [dict get $group pin] [dict get $group related_pin] \
                $timing_type [dict get $group table]]
    lassign [dict get $group reference] row column
    foreach side {early late} {
      lappend out_list [dict create name "$timing_type [dict get $group pin] [dict get $group table] $side" \
        pin [dict get $group pin] related_pin [dict get $group related_pin] \
        timing_type $timing_type table [dict get $group table] sigma_type $side \
        index_1 [index_value [dict get $grid index_1] $row] index_2 [index_value [dict get $grid index_2] $column] \
        off_grid 0]
    }
  }
  return $out_list
}

# Entries of a cell's CI deck, in the order of its groups
proc dicorel::montecarlo::ci_entries {ctx committed rows} {
  set cell [dict get $ctx cell]
  lassign [dicorel::char::flop_pins $ctx] clock data out
  set kit [dict get $ctx kit_cell]
  set load [lindex [dict get [dicorel::liberty::find_table $kit $out $clock rising_edge cell_rise] index_2] 0]
  set entries {}
  set label 0
  foreach group [ci_groups $cell] {
    if {[is_delay_group $group]} {
      set grid [dicorel::liberty::find_table $kit [dict get $group pin] [dict get $group related_pin] \
                  [dict get $group timing_type] cell_fall]
      foreach where {reference off_grid} {
        if {![dict exists $group $where]} { continue }
        lassign [dict get $group $where] row column
        lappend entries {*}[delay_entries $ctx $group [incr label] \
                           [index_value [dict get $grid index_1] $row] [index_value [dict get $grid index_2] $column]]
      }
      continue
    }
    lappend entries [search_point $ctx $committed $rows [incr label] [dict get $group pin] \
                       [dict get $group timing_type] [dict get $group table] [dict get $group reference] $load]
  }
  return $entries
}

# Short search at a grid position {row column}
proc dicorel::montecarlo::search_point {ctx committed rows label pin timing_type table position load} {
  set pins [group_pins $ctx $timing_type $pin]
  lassign $pins clock data out
  set grid [dicorel::liberty::find_table [dict get $ctx kit_cell] $data $clock $timing_type $table]
  lassign $position row column
  lassign [search_tables $ctx $committed $rows $data $timing_type $table] start probes
  if {$probes eq ""} {
    dicorel::fail 1513 "[dict get $ctx cell] at [dict get $ctx corner]: the committed statistics lack a late sigma of $timing_type $data $table"
  }
  set vector [governing_vector $ctx $data $timing_type $table [expr {100*$row + $column}]]
  return [dicorel::char::search_entry $ctx $pins $label $timing_type $table \
            [lindex [dict get $grid index_1] $row-1] [lindex [dict get $grid index_2] $column-1] $load \
            [lindex $start $row-1 $column-1] [lindex $probes $row-1 $column-1] $vector]
}

# One deck a sample
proc dicorel::montecarlo::ci_jobs {ctx committed rows} {
  set entries [ci_entries $ctx $committed $rows]
  set pins [dicorel::char::flop_pins $ctx]
  set jobs {}
  for {set k 1} {$k <= [count ci]} {incr k} {
    lappend jobs [dicorel::char::timing_job [sample_context $ctx ci $k] $pins $entries sample]
  }
  return $jobs
}

# Committed sigma, interpolated off the grid
# Rows of a figure's table and sigma type
proc dicorel::montecarlo::figure_rows {rows figure} {
  lmap row $rows {
    set same 1
    foreach key {pin related_pin timing_type table sigma_type} {
      if {[dict get $row $key] ne [dict get $figure $key]} {
        set same 0
      }
    }
    expr {$same ? $row : [continue]}
  }
}

proc dicorel::montecarlo::committed_sigma {rows figure} {
  set index_1 {}
  set index_2 {}
  set values [dict create]
  set cells {}
  foreach row [figure_rows $rows $figure] {
    if {[dict exists $row cell] && [dict get $row cell] ni $cells} {
      lappend cells [dict get $row cell]
    }
    if {[llength $cells] > 1} {
      dicorel::fail 1518 "the statistics given for [dict get $figure name] hold the tables of [join $cells { and }]"
    }
    lappend index_1 [dict get $row index_1]
    lappend index_2 [dict get $row index_2]
    dict set values [list [dict get $row index_1] [dict get $row index_2]] [dict get $row value]
  }
  set index_1 [lsort -real -unique $index_1]
  set index_2 [lsort -real -unique $index_2]
  if {[dict size $values] == 0} {
    dicorel::fail 1510 "the statistics hold no table for [dict get $figure name]"
  }
  set table {}
  foreach x $index_1 {
    set line {}
    foreach y $index_2 {
      if {![dict exists $values [list $x $y]]} {
        dicorel::fail 1511 "the statistics table of [dict get $figure name] has no point $x, $y"
      }
      lappend line [dict get $values [list $x $y]]
    }
    lappend table $line
  }
  return [dicorel::table::lookup [dict create index_1 $index_1 index_2 $index_2 values $table] \
            [dict get $figure index_1] [dict get $figure index_2]]
}

# Samples of each figure
proc dicorel::montecarlo::figure_values {ctx figures jobs results} {
  set samples [collect $ctx $jobs $results]
  set out [dict create]
  foreach figure $figures {
    set found ""
    dict for {key values} $samples {
      lassign $key pin related timing_type table index_1 index_2
      if {$pin eq [dict get $figure pin] && $related eq [dict get $figure related_pin]
          && $timing_type eq [dict get $figure timing_type] && $table eq [dict get $figure table]
          && abs($index_1 - [dict get $figure index_1]) <= 1e-9*abs($index_1)
          && abs($index_2 - [dict get $figure index_2]) <= 1e-9*abs($index_2)} {
        set found $values
      }
    }
    if {$found eq ""} {
      dicorel::fail 1512 "no sample measured [dict get $figure name]"
    }
    dict set out [dict get $figure name] $found
  }
  return $out
}

# Sigma of a figure and its count
proc dicorel::montecarlo::figure_sigma {figure values} {
  if {[dict get $figure sigma_type] eq "early_and_late"} {
    return [list [dicorel::sigma::standard_deviation $values] [llength $values]]
  }
  set sides [dicorel::sigma::semi_deviations $values]
  return [list [dict get $sides [dict get $figure sigma_type]] [dict get $sides [dict get $figure sigma_type]_n]]
}

# Committed nominal value at a figure's point
proc dicorel::montecarlo::nominal_value {committed figure} {
  set table [dicorel::liberty::find_table $committed [dict get $figure pin] [dict get $figure related_pin] \
               [dict get $figure timing_type] [dict get $figure table]]
  return [dicorel::table::lookup $table [dict get $figure index_1] [dict get $figure index_2]]
}

# Seed rule and mean check
proc dicorel::montecarlo::judge_figures {ctx rows committed figures samples} {
  set out {}
  foreach figure $figures {
    set values [dict get $samples [dict get $figure name]]
    lassign [figure_sigma $figure $values] value n
    set reference [committed_sigma $rows $figure]
    set verdict [dicorel::sigma::judge $reference [format %.6g $value] $n]
    set result [dict merge $figure [dict create corner [dict get $ctx corner] cell [dict get $ctx cell] \
      committed $reference value [format %.6g $value] n $n \
      low [dict get $verdict low] high [dict get $verdict high] pass [dict get $verdict pass] mean_pass 1]]
    if {[dict get $figure sigma_type] ne "early_and_late"} {
      set centre [dicorel::sigma::mean_agrees [nominal_value $committed $figure] $values]
      dict set result mean_pass [dict get $centre pass]
      foreach key {mean nominal tolerance} {
        dict set result $key [format %.6g [dict get $centre $key]]
      }
      dict set result samples [llength $values]
    }
    lappend out $result
  }
  return $out
}

################################################################
# LISTED MISSES

# Pending row key of a figure
proc dicorel::montecarlo::miss_key {figure} {
  set point [expr {[dict get $figure off_grid] ? "off_grid" : "reference"}]
  return "sigma:[dict get $figure corner]/[dict get $figure cell]/[dict get $figure related_pin]-[dict get $figure pin]/[dict get $figure timing_type]/[dict get $figure table]/[dict get $figure sigma_type]/$point"
}

proc dicorel::montecarlo::arc_of_key {key} {
  set parts [split [string range $key [string length sigma:] end] /]
  if {[llength $parts] != 7} {
    dicorel::fail 1520 "pending row $key is not sigma:CORNER/CELL/RELATED-PIN/TIMING_TYPE/TABLE/SIGMA_TYPE/POINT"
  }
  lassign $parts corner cell pins timing_type
  lassign [split $pins -] related pin
  return [list $corner $cell $pin $related $timing_type]
}

proc dicorel::montecarlo::miss_reason {result} {
  set run CI
  if {[dict exists $result run] && [dict get $result run] eq "seed_rule"} {
    set run "make lib's seed rule, sigma"
  }
  format "seed-rule miss of %s at %s: %s %s ns (n = %d) against committed %.6g ns, interval %.6g to %.6g ns" \
    [dict get $result name] [dict get $result corner] [expr {$run eq "CI" ? "CI sigma" : $run}] \
    [dict get $result value] [dict get $result n] \
    [dict get $result committed] [dict get $result low] [dict get $result high]
}

# Off-nominal sample mean
proc dicorel::montecarlo::mean_reason {result} {
  format "%s at %s: sample mean %s ns of %d samples lies off the committed nominal %s ns by more than %s ns, or on the other side of zero" \
    [dict get $result name] [dict get $result corner] [dict get $result mean] [dict get $result samples] \
    [dict get $result nominal] [dict get $result tolerance]
}

# Misses without a passing settlement
proc dicorel::montecarlo::open_misses {results settled} {
  set out [dict create]
  foreach result $results {
    if {[dict get $result pass]} { continue }
    set key [miss_key $result]
    set reason [miss_reason $result]
    switch -- [settlement_state $settled $result] {
      settled { continue }
      failed { append reason "; [failed_text [dict get $settled [miss_key $result]]]" }
    }
    dict set out $key $reason
  }
  return $out
}

# A settlement holds only while both its CI value and the committed value
# it was judged against are unchanged.
proc dicorel::montecarlo::settlement_state {settled result} {
  set key [miss_key $result]
  if {![dict exists $settled $key]} {
    return none
  }
  set settlement [dict get $settled $key]
  if {[dicorel::sigma::settled_status $settlement [dict get $result value]] eq "reopened"
      || [format %.6g [dict get $settlement committed]] ne [format %.6g [dict get $result committed]]} {
    return reopened
  }
  return [expr {[dicorel::sigma::settlement_passes $settlement] ? "settled" : "failed"}]
}

proc dicorel::montecarlo::failed_text {settlement} {
  format "settlement failed, %s ns (n = %d, seed base %d) outside %s to %s ns" \
    [dict get $settlement settlement_value] [dict get $settlement settlement_n] \
    [dict get $settlement seed_base] [dict get $settlement low] [dict get $settlement high]
}

# Listed misses: key -> reason
proc dicorel::montecarlo::listed_misses {pending} {
  set out [dict create]
  if {![file exists $pending]} {
    return $out
  }
  set number 0
  foreach line [split [dicorel::read_file $pending] "\n"] {
    incr number
    if {![regexp {^(sigma:\S+)\s+(.*)$} $line -> key reason]} { continue }
    arc_of_key $key
    if {[dict exists $out $key]} {
      dicorel::fail 1521 "$pending line $number: $key is listed twice"
    }
    dict set out $key $reason
  }
  return $out
}

# Arcs left out: {corner cell pin related_pin timing_type}
proc dicorel::montecarlo::left_out {misses} {
  set out {}
  foreach key [dict keys $misses] {
    set arc [arc_of_key $key]
    if {$arc ni $out} {
      lappend out $arc
    }
  }
  return $out
}

# Pending text with rows replaced
proc dicorel::montecarlo::pending_with {pending misses {kinds sigma}} {
  set lines {}
  foreach line [split [string trimright [dicorel::read_file $pending] "\n"] "\n"] {
    set kind [lindex [split $line :] 0]
    if {$kind ni $kinds || ![string match *:* $line]} {
      lappend lines $line
    }
  }
  dict for {key reason} $misses {
    lappend lines [format "%-40s %s" $key $reason]
  }
  return "[join $lines \n]\n"
}

# Settlements by pending key
proc dicorel::montecarlo::settled_misses {path} {
  set out [dict create]
  dict for {key settlement} [dicorel::sigma::read_settled $path] {
    dict set out [settlement_miss_key $settlement] $settlement
  }
  return $out
}

# Pending sigma and fingerprint rows
proc dicorel::montecarlo::record_verdicts {judged stale settled_file pending} {
  set misses [open_misses $judged [settled_misses $settled_file]]
  set lines {}
  foreach result $judged {
    set line [result_text $result]
    if {![dict get $result pass] && ![dict exists $misses [miss_key $result]]} {
      append line ", a miss settled by its settlement run"
    }
    lappend lines $line
  }
  foreach entry $stale {
    lassign $entry corner cell committed current
    lappend lines "$corner $cell: statistics made under fingerprint $committed, the tree gives $current;\
      sigma left out and not judged"
  }
  set rows [dict merge $misses [dicorel::fingerprint::pending_rows $stale]]
  dicorel::write_file $pending [pending_with $pending $rows {sigma fingerprint}]
  return [list $misses $lines]
}

proc dicorel::montecarlo::result_text {result} {
  set run [expr {[dict exists $result run] && [dict get $result run] eq "seed_rule" ? "seed rule" : "CI"}]
  set text [format "%s %s %s: %s %s ns (n = %d), committed %.6g ns, interval %.6g to %.6g ns, %s" \
              [dict get $result corner] [dict get $result cell] [dict get $result name] $run [dict get $result value] \
              [dict get $result n] [dict get $result committed] [dict get $result low] \
              [dict get $result high] [expr {[dict get $result pass] ? "pass" : "miss"}]]
  if {[dict exists $result mean]} {
    append text [format ", sample mean %s ns against nominal %s ns within %s ns, %s" [dict get $result mean] \
                   [dict get $result nominal] [dict get $result tolerance] \
                   [expr {[dict get $result mean_pass] ? "pass" : "miss"}]]
  }
  return $text
}

proc dicorel::montecarlo::mean_problems {results} {
  set out {}
  foreach result $results {
    if {![dict get $result mean_pass]} {
      lappend out [mean_reason $result]
    }
  }
  return $out
}

# Problems and report lines
proc dicorel::montecarlo::ci_verdict {results misses settled} {
  set problems [mean_problems $results]
  set lines {}
  set out [left_out $misses]
  foreach result $results {
    set key [miss_key $result]
    set arc [list [dict get $result corner] [dict get $result cell] [dict get $result pin] \
               [dict get $result related_pin] [dict get $result timing_type]]
    set text [result_text $result]
    switch -- [settlement_state $settled $result] {
      reopened { append text ", settlement reopened by a changed CI or committed value" }
      failed { append text ", [failed_text [dict get $settled $key]]" }
      settled {
        append text ", a miss settled by its settlement run"
        lappend lines $text
        continue
      }
    }
    if {[dict exists $misses $key]} {
      if {[dict get $result pass]} {
        lappend problems "$key is listed as a miss but passes: remove its row and run make lib"
      }
      append text ", listed"
    } elseif {![dict get $result pass]} {
      if {$arc in $out} {
        append text ", arc left out by another listed miss"
        lappend problems "$key misses and is not listed: [miss_reason $result]"
      } else {
        lappend problems "$key misses while its arc's sigma is in the library: [miss_reason $result]"
      }
    }
    lappend lines $text
  }
  return [list $problems $lines]
}

################################################################
# RUN SETS

# Jobs by corner and cell
proc dicorel::montecarlo::run_set {corners cells lib_dir maker {skip {}}} {
  set jobs {}
  set plan {}
  foreach corner $corners {
    set ctx [dicorel::char::context $corner]
    set file [file join $lib_dir [dicorel::char::library_file_name $ctx]]
    set statistics [statistics_file $lib_dir $ctx]
    set rows {}
    if {[file exists $statistics]} {
      set rows [dicorel::lvf::read_statistics $statistics]
    }
    foreach cell $cells {
      # Only a written cell with LVF at this corner has tables to vary
      if {[list $corner $cell] in $skip || ![dicorel::carries_lvf $cell $corner]} { continue }
      set cell_ctx [dicorel::char::cell_context $ctx $cell]
      set cell_rows [lmap row $rows {expr {[dict get $row cell] eq $cell ? $row : [continue]}}]
      set committed [dicorel::char::committed_cell $file $cell]
      set cell_jobs [$maker $cell_ctx $committed $cell_rows]
      lappend plan [list $corner $cell_ctx $cell_jobs $cell_rows $committed]
      set jobs [concat $jobs $cell_jobs]
    }
  }
  return [list $plan $jobs]
}

proc dicorel::montecarlo::reference_jobs {ctx committed rows} {
  full_jobs $ctx $committed $rows reference
}

# Full build of a plan of corners and cells, or of its reference set alone
proc dicorel::montecarlo::full_build {full_plan out_dir committed_dir run {only_reference 0}} {
  variable last_mean_lines
  variable last_cell_jobs
  set last_mean_lines {}
  set last_cell_jobs [dict create]
  if {$full_plan eq ""} {
    return [list {} [dict create cached 0 simulated 0 seconds {}]]
  }
  set fingerprint_file [dicorel::fingerprint::file_of $out_dir]
  set fingerprints [dicorel::fingerprint::read_records $fingerprint_file]
  foreach entry $full_plan {
    lassign $entry corner cell
    set key [list $cell $corner]
    set current [dicorel::fingerprint::of_cell [dicorel::char::cell_context [dicorel::char::context $corner] $cell]]
    if {$only_reference} {
      if {![dict exists $fingerprints $key] || [lindex [dict get $fingerprints $key] 0] ne $current} {
        dicorel::fail 1539 "the statistics of [join $key { at }] in $out_dir were not made under the tree's\
          fingerprint $current: its reference set alone cannot renew them, run its whole full build"
      }
      continue
    }
    dict set fingerprints $key [list $current $run]
  }
  set plan {}
  set jobs {}
  foreach corner [lsort -unique [lmap entry $full_plan {lindex $entry 0}]] {
    set cells [lmap entry $full_plan {expr {[lindex $entry 0] eq $corner ? [lindex $entry 1] : [continue]}}]
    set maker [expr {$only_reference ? "dicorel::montecarlo::reference_jobs" : "dicorel::montecarlo::full_jobs"}]
    lassign [run_set [list $corner] $cells $committed_dir $maker] corner_plan corner_jobs
    set plan [concat $plan $corner_plan]
    set jobs [concat $jobs $corner_jobs]
  }

  set results [dicorel::run::batch $jobs]
  set stats $dicorel::run::last_stats
  set off {}
  set files [dict create]
  foreach corner [lsort -unique [lmap entry $plan {lindex $entry 0}]] {
    set rows {}
    set cells {}
    set path ""
    foreach entry $plan {
      lassign $entry entry_corner cell_ctx cell_jobs cell_rows committed
      if {$entry_corner ne $corner} { continue }
      set path [statistics_file $out_dir $cell_ctx]
      set cell [dict get $cell_ctx cell]
      lappend cells $cell
      dict set last_cell_jobs [list $cell $corner] [lmap job $cell_jobs {dict get $job name}]
      set samples [full_samples $cell_ctx $cell_jobs $results]
      lassign [mean_check $cell_ctx $committed $samples] line failures
      lappend last_mean_lines $line
      set off [concat $off $failures]
      set rows [concat $rows [statistics $cell $samples full]]
    }
    if {$only_reference} {
      dict set files $path [replaced_points $path $rows]
    } else {
      dict set files $path [merged_statistics $path $cells $rows]
    }
  }
  if {$off ne ""} {
    dicorel::fail 1515 "constraint samples off their nominal values, so no statistics were written:\n[join $off \n]"
  }
  dict for {path rows} $files {
    dicorel::lvf::write_statistics $path $rows
  }
  dicorel::fingerprint::write_records $fingerprint_file $fingerprints
  return [list [dict keys $files] $stats]
}

# Corners and cells of a full build. A named cell must carry LVF at every
# named corner where it is written.
proc dicorel::montecarlo::full_build_plan {cells corners named} {
  set plan {}
  foreach corner $corners {
    foreach cell $cells {
      if {[dicorel::carries_lvf $cell $corner]} {
        lappend plan [list $corner $cell]
      } elseif {$named && $cell in [dicorel::written_cells $corner]} {
        dicorel::fail 918 "dicorel_write_lib: $cell carries no LVF at $corner: list the corner in dicorel::lvf_corners\
          for its full build, or leave the corner out of -full_corners"
      }
    }
  }
  return $plan
}

################################################################
# FULL BUILD RECORDS

namespace eval dicorel::montecarlo {
  variable build_columns {cell corner run corners_of_run wall_seconds workers sample_decks simulated ngspice_seconds}
}

proc dicorel::montecarlo::full_builds_file {dir {name full_builds}} {
  return [file join $dir $name.tsv]
}

proc dicorel::montecarlo::read_full_builds {path} {
  variable build_columns
  set out [dict create]
  if {![file exists $path]} {
    return $out
  }
  foreach {number record} [dicorel::tsv_records [dicorel::read_file $path] $path $build_columns 1533 1534] {
    dict with record {
      dicorel::corner $corner
      foreach column {wall_seconds workers sample_decks simulated ngspice_seconds} {
        if {![string is integer -strict [set $column]] || [set $column] < 0} {
          dicorel::fail 1534 "$path line $number: $column '[set $column]' is not a whole number"
        }
      }
      if {$simulated > $sample_decks} {
        dicorel::fail 1534 "$path line $number: $simulated decks simulated of $sample_decks"
      }
      if {$corner ni $corners_of_run || [string trim $run] eq ""} {
        dicorel::fail 1534 "$path line $number: no run, or a run whose corners ($corners_of_run) leave out $corner"
      }
    }
    if {[dict exists $out [list $cell $corner]]} {
      dicorel::fail 1535 "$path line $number: $cell at $corner again"
    }
    dict set out [list $cell $corner] $record
  }
  return $out
}

proc dicorel::montecarlo::write_full_builds {path records} {
  variable build_columns
  set text "[join $build_columns \t]\n"
  foreach key [lsort [dict keys $records]] {
    set record [dict get $records $key]
    set fields [lmap column $build_columns {dict get $record $column}]
    if {[regexp {[\t\n]} [join $fields ""]]} {
      dicorel::fail 1536 "full build record of [join $key { at }] holds a tab or a line break"
    }
    append text [join $fields \t] \n
  }
  dicorel::write_file $path.check $text
  if {[catch {read_full_builds $path.check} message options]} {
    file delete $path.check
    return -options $options $message
  }
  file rename -force $path.check $path
}

# One record a cell and corner of the plan. The wall time is that of the
# whole full Monte Carlo, so corners_of_run says what it covers.
proc dicorel::montecarlo::record_full_builds {dir full_plan run seconds workers stats {name full_builds}} {
  variable last_cell_jobs
  set path [full_builds_file $dir $name]
  set records [read_full_builds $path]
  set corners [lsort -unique [lmap entry $full_plan {lindex $entry 0}]]
  foreach entry $full_plan {
    lassign $entry corner cell
    set names [expr {[dict exists $last_cell_jobs [list $cell $corner]] ? [dict get $last_cell_jobs [list $cell $corner]] : {}}]
    set simulated 0
    set ngspice 0.0
    foreach name $names {
      if {[dict exists $stats seconds $name]} {
        incr simulated
        set ngspice [expr {$ngspice + [dict get $stats seconds $name]}]
      }
    }
    dict set records [list $cell $corner] [dict create cell $cell corner $corner run $run corners_of_run $corners \
      wall_seconds $seconds workers $workers sample_decks [llength $names] simulated $simulated \
      ngspice_seconds [expr {round($ngspice)}]]
  }
  write_full_builds $path $records
  return $path
}

# Named cells that get a full Monte Carlo: those with LVF. A cell with
# nominal tables only is built by every make lib anyway.
proc dicorel::montecarlo::full_build_cells {named sigma_cells} {
  return [lmap cell $named {expr {$cell in $sigma_cells ? $cell : [continue]}}]
}

# Named cells' rows replaced, others kept
proc dicorel::montecarlo::merged_statistics {path cells rows} {
  set kept {}
  if {[file exists $path]} {
    foreach row [dicorel::lvf::read_statistics $path] {
      if {[dict get $row cell] ni $cells} {
        lappend kept $row
      }
    }
  }
  return [dicorel::lvf::sorted_rows [concat $kept $rows]]
}

# Rows of the same cell, table, point and sigma type replaced; each new
# row must replace one
proc dicorel::montecarlo::replaced_points {path rows} {
  set new [dict create]
  foreach row $rows {
    dict set new [dicorel::lvf::row_key $row] $row
  }
  set out {}
  set used [dict create]
  foreach row [dicorel::lvf::read_statistics $path] {
    set key [dicorel::lvf::row_key $row]
    if {[dict exists $new $key]} {
      lappend out [dict get $new $key]
      dict set used $key 1
    } else {
      lappend out $row
    }
  }
  dict for {key row} $new {
    if {![dict exists $used $key]} {
      dicorel::fail 1540 "$path holds no row at [join $key { }] to replace"
    }
  }
  return [dicorel::lvf::sorted_rows $out]
}

# Sample means against nominal
proc dicorel::montecarlo::mean_check {ctx committed samples} {
  set failures {}
  set points 0
  set worst 0.0
  set worst_name ""
  foreach key [lsort [dict keys $samples]] {
    lassign $key pin related timing_type table index_1 index_2
    if {![string match *_constraint $table]} { continue }
    set figure [dict create pin $pin related_pin $related timing_type $timing_type table $table \
                  index_1 $index_1 index_2 $index_2]
    set centre [dicorel::sigma::mean_agrees [nominal_value $committed $figure] [dict get $samples $key]]
    incr points
    set name "[dict get $ctx corner] [dict get $ctx cell] $timing_type $pin $table at $index_1, $index_2"
    set ratio [expr {abs([dict get $centre mean] - [dict get $centre nominal])/[dict get $centre tolerance]}]
    if {$ratio > $worst} {
      set worst $ratio
      set worst_name $name
    }
    if {![dict get $centre pass]} {
      lappend failures [format "%s: sample mean %.6g ns of %d samples, nominal %.6g ns, tolerance %.6g ns" $name \
                          [dict get $centre mean] [dict get $centre n] [dict get $centre nominal] [dict get $centre tolerance]]
    }
  }
  set line [format "%s %s: %d constraint points, %d off their nominal value; largest distance %.2f of the tolerance, %s" \
              [dict get $ctx corner] [dict get $ctx cell] $points [llength $failures] $worst $worst_name]
  return [list $line $failures]
}

# CI Monte Carlo against lib_dir
proc dicorel::montecarlo::ci_run {corners cells lib_dir {skip {}}} {
  variable last_transients
  lassign [run_set $corners $cells $lib_dir dicorel::montecarlo::ci_jobs $skip] plan jobs
  set results [dicorel::run::batch $jobs]
  set judged {}
  set last_transients {}
  foreach entry $plan {
    lassign $entry corner cell_ctx cell_jobs rows committed
    set figures [ci_figure_list $cell_ctx]
    set samples [figure_values $cell_ctx $figures $cell_jobs $results]
    set judged [concat $judged [judge_figures $cell_ctx $rows $committed $figures $samples]]
    dict for {search counts} [search_transients $cell_jobs $results] {
      lappend last_transients [list $corner [dict get $cell_ctx cell] {*}$search] $counts
    }
  }
  return $judged
}

################################################################
# SEED RULE OF MAKE LIB

proc dicorel::montecarlo::reference_position {cell timing_type {pin ""}} {
  return [dict get [group_of $cell $timing_type $pin] reference]
}

# Tables outside the CI list
proc dicorel::montecarlo::seed_rule_figure_list {ctx rows} {
  set cell [dict get $ctx cell]
  set checked {}
  foreach figure [ci_figure_list $ctx] {
    lappend checked [list [dict get $figure pin] [dict get $figure related_pin] [dict get $figure timing_type] \
                       [dict get $figure table] [dict get $figure sigma_type]]
  }
  set tables {}
  foreach row $rows {
    set key [list [dict get $row pin] [dict get $row related_pin] [dict get $row timing_type] \
               [dict get $row table] [dict get $row sigma_type]]
    if {$key ni $checked && $key ni $tables} {
      lappend tables $key
    }
  }
  set out {}
  foreach key [lsort $tables] {
    lassign $key pin related timing_type table sigma_type
    if {$sigma_type eq "early_and_late"} {
      dicorel::fail 1517 "$cell $related to $pin $table has sigma but is no CI figure"
    }
    lassign [reference_position $cell $timing_type $pin] row column
    set grid [dicorel::liberty::find_table [dict get $ctx kit_cell] $pin $related $timing_type $table]
    lappend out [dict create name "$timing_type $pin $table $sigma_type" pin $pin related_pin $related \
      timing_type $timing_type table $table sigma_type $sigma_type \
      index_1 [index_value [dict get $grid index_1] $row] index_2 [index_value [dict get $grid index_2] $column] \
      off_grid 0 run seed_rule]
  }
  return $out
}

# The seed rule runs on the CI seed base, one deck a sample.
proc dicorel::montecarlo::seed_rule_jobs {ctx committed rows} {
  set pins [dicorel::char::flop_pins $ctx]
  lassign $pins clock data out
  set load [lindex [dict get [dicorel::liberty::find_table [dict get $ctx kit_cell] $out $clock rising_edge cell_rise] index_2] 0]
  set entries {}
  set searched {}
  set label 0
  foreach figure [seed_rule_figure_list $ctx $rows] {
    set search [list [dict get $figure pin] [dict get $figure timing_type] [dict get $figure table]]
    if {$search in $searched} { continue }
    lappend searched $search
    lappend entries [search_point $ctx $committed $rows [incr label] {*}$search \
                       [reference_position [dict get $ctx cell] [dict get $figure timing_type] [dict get $figure pin]] $load]
  }
  if {$entries eq ""} {
    return {}
  }
  set jobs {}
  for {set k 1} {$k <= [count ci]} {incr k} {
    lappend jobs [dicorel::char::timing_job [sample_context $ctx ci $k] $pins $entries seed_rule]
  }
  return $jobs
}

proc dicorel::montecarlo::seed_rule_run {corners cells lib_dir {skip {}}} {
  lassign [run_set $corners $cells $lib_dir dicorel::montecarlo::seed_rule_jobs $skip] plan jobs
  set results [dicorel::run::batch $jobs]
  set judged {}
  foreach entry $plan {
    lassign $entry corner cell_ctx cell_jobs rows committed
    set figures [seed_rule_figure_list $cell_ctx $rows]
    if {$figures eq ""} { continue }
    set samples [figure_values $cell_ctx $figures $cell_jobs $results]
    set judged [concat $judged [judge_figures $cell_ctx $rows $committed $figures $samples]]
  }
  return $judged
}

# ngspice time by cell
proc dicorel::montecarlo::deck_times_text {stats} {
  set times [dict create]
  dict for {name seconds} [dict get $stats seconds] {
    lassign [split $name /] corner cell
    dict lappend times "$corner $cell" $seconds
  }
  set lines {}
  dict for {key values} $times {
    set total 0.0
    foreach value $values {
      set total [expr {$total + $value}]
    }
    lappend lines [format "%s: %d sample decks simulated, %.1f s of ngspice each on average, %.0f s in all" \
                     $key [llength $values] [expr {$total/[llength $values]}] $total]
  }
  if {[dict get $stats cached] > 0} {
    lappend lines "[dict get $stats cached] sample decks came from the cache"
  }
  return $lines
}

# Transients of the last CI run
proc dicorel::montecarlo::transients_text {} {
  variable last_transients
  set lines {}
  foreach {key counts} $last_transients {
    lassign $key corner cell timing_type table
    set total 0
    foreach count $counts {
      incr total $count
    }
    lappend lines [format "%s %s %s %s: %.2f transients a search, %d to %d, %d searches"                      $corner $cell $timing_type $table [expr {double($total)/[llength $counts]}]                      [tcl::mathfunc::min {*}$counts] [tcl::mathfunc::max {*}$counts] [llength $counts]]
  }
  return $lines
}

################################################################
# SEARCH COMPARISON

# Three searches of each point
proc dicorel::montecarlo::comparison_jobs {ctx committed rows set points samples} {
  set pins [dicorel::char::flop_pins $ctx]
  lassign $pins clock data out
  set load [lindex [dict get [dicorel::liberty::find_table [dict get $ctx kit_cell] $out $clock rising_edge cell_rise] index_2] 0]
  set entries {}
  set label 0
  foreach {timing_type table row column} $points {
    set grid [dicorel::liberty::find_table [dict get $ctx kit_cell] $data $clock $timing_type $table]
    if {![string is integer -strict $row] || ![string is integer -strict $column]
        || $row < 1 || $column < 1 || $row > [llength [dict get $grid index_1]]
        || $column > [llength [dict get $grid index_2]]} {
      dicorel::fail 1514 "$timing_type $table has no grid point at row $row, column $column"
    }
    set short [search_point $ctx $committed $rows [incr label] $data $timing_type $table [list $row $column] $load]
    lappend entries $short [dict replace $short label [incr label] mode 1 probe_step 0] \
      [dict replace $short label [incr label] mode 0 start 0 probe_step 0]
  }
  set jobs {}
  for {set k 1} {$k <= $samples} {incr k} {
    lappend jobs [dicorel::char::timing_job [sample_context $ctx $set $k] $pins $entries comparison]
  }
  return $jobs
}

# Values of the three searches
proc dicorel::montecarlo::comparison_rows {jobs results} {
  set out {}
  set sample 0
  foreach job $jobs {
    incr sample
    set measures [dict get $results [dict get $job name]]
    foreach {short bracketed whole} [dict get $job entries] {
      lappend out [dict create sample $sample timing_type [dict get $short timing_type] table [dict get $short table] \
        clock_slew [dict get $short clock_slew] data_slew [dict get $short data_slew] \
        short [dicorel::char::constraint_value $job $measures [dict get $short label]] \
        bracketed [dicorel::char::constraint_value $job $measures [dict get $bracketed label]] \
        whole [dicorel::char::constraint_value $job $measures [dict get $whole label]]]
    }
  }
  return $out
}

################################################################
# SETTLEMENT

# Decks are named by their point to keep figures of one cell at different
# points out of the same run folder.
proc dicorel::montecarlo::settlement_jobs {ctx committed rows figure} {
  set pins [dicorel::char::flop_pins $ctx]
  lassign $pins clock data out
  set kit [dict get $ctx kit_cell]
  set grid [dicorel::liberty::find_table $kit $out $clock rising_edge cell_rise]
  set group [group_of [dict get $ctx cell] [dict get $figure timing_type] [dict get $figure pin]]
  if {[dict get $figure sigma_type] eq "early_and_late"} {
    set entries [delay_entries $ctx $group 1 [dict get $figure index_1] [dict get $figure index_2]]
  } else {
    lassign [group_pins $ctx [dict get $figure timing_type] [dict get $figure pin]] clock data out
    set constraint [dicorel::liberty::find_table $kit $data $clock [dict get $figure timing_type] [dict get $figure table]]
    set row [expr {[lsearch -real [dict get $constraint index_1] [dict get $figure index_1]] + 1}]
    set column [expr {[lsearch -real [dict get $constraint index_2] [dict get $figure index_2]] + 1}]
    set entries [list [search_point $ctx $committed $rows 1 $data [dict get $figure timing_type] [dict get $figure table] \
                         [list $row $column] [lindex [dict get $grid index_2] 0]]]
  }
  set point [expr {[dict get $figure off_grid] ? "off_grid" : "reference"}]
  set delay_name [expr {[dict get $figure timing_type] eq "clear" ? "clear" : "delay"}]
  set what [expr {[dict get $figure sigma_type] eq "early_and_late" ? "$delay_name.$point"
                  : "[dict get $figure timing_type].[dict get $figure table].$point"}]
  set jobs {}
  for {set k 1} {$k <= [count settlement]} {incr k} {
    lappend jobs [dicorel::char::timing_job [sample_context $ctx settlement $k] $pins $entries $what]
  }
  return $jobs
}

# Sample count of the committed row at a figure's grid point
proc dicorel::montecarlo::committed_count {rows figure} {
  foreach row [figure_rows $rows $figure] {
    if {abs([dict get $row index_1] - [dict get $figure index_1]) <= 1e-9*abs([dict get $figure index_1])
        && abs([dict get $row index_2] - [dict get $figure index_2]) <= 1e-9*abs([dict get $figure index_2])} {
      return [dict get $row n]
    }
  }
  dicorel::fail 1537 "the statistics hold no grid point at [dict get $figure name]"
}

proc dicorel::montecarlo::fresh_text {ctx verdicts note} {
  set cell [dict get $ctx cell]
  set first [lindex $verdicts 0]
  set text "# Fresh CLK to Q sigma, $cell, [dict get $ctx corner] corner\n\n"
  append text "Made by `$note`.\n\n"
  append text [format "Each of %d mismatch samples (seed base %d, sample k at seed base + k) ran one deck\n" \
                 [count settlement] [dict get $dicorel::seed_bases settlement]]
  append text [format "with the CLK to Q point at CLK %.6g ns and %.6g pF alone. Each table is judged\n" \
                 [dict get $first index_1] [dict get $first index_2]]
  append text "against the committed sigma with the chi-square 95% interval of this run's count,\n"
  append text "or within 0.5 ps. Values are in ps.\n\n"
  append text "| table | sigma | n | committed | committed n | interval | result |\n"
  append text "|---|---:|---:|---:|---:|---|---|\n"
  foreach verdict $verdicts {
    append text [format "| %s | %.3f | %d | %.3f | %d | %.3f to %.3f | %s |\n" [dict get $verdict table] \
                   [expr {1000*[dict get $verdict value]}] [dict get $verdict n] \
                   [expr {1000*[dict get $verdict committed]}] [dict get $verdict committed_n] \
                   [expr {1000*[dict get $verdict low]}] [expr {1000*[dict get $verdict high]}] \
                   [expr {[dict get $verdict pass] ? "pass" : "miss"}]]
  }
  return $text
}

# Figures at one point share their settlement decks, so a name comes once
proc dicorel::montecarlo::unique_jobs {jobs} {
  set decks [dict create]
  set out {}
  foreach job $jobs {
    set name [dict get $job name]
    if {[dict exists $decks $name]} {
      if {[dict get $decks $name] ne [dict get $job deck]} {
        dicorel::fail 1532 "two different decks are named $name"
      }
      continue
    }
    dict set decks $name [dict get $job deck]
    lappend out $job
  }
  return $out
}

# The interval is taken around the committed value as written, because the
# reader checks it against that value. Off the grid the interpolated value
# has more digits than the written one.
proc dicorel::montecarlo::settlement_row {result value n} {
  set committed [format %.6g [dict get $result committed]]
  lassign [dicorel::sigma::interval $committed $n] low high
  set point [expr {[dict get $result off_grid] ? "off_grid" : "reference"}]
  set edge [expr {[string match *rise* [dict get $result table]] ? "rise" : "fall"}]
  return [dict create cell [dict get $result cell] \
    arc "[dict get $result corner]/[dict get $result related_pin]-[dict get $result pin]/[dict get $result timing_type]/$point" \
    edge $edge table [dict get $result table] sigma_type [dict get $result sigma_type] \
    index_1 [format %.6g [dict get $result index_1]] index_2 [format %.6g [dict get $result index_2]] \
    ci_value [dict get $result value] ci_n [dict get $result n] \
    settlement_value [format %.6g $value] settlement_n $n \
    seed_base [dict get $dicorel::seed_bases settlement] committed $committed \
    low [format %.6g $low] high [format %.6g $high]]
}

# Failed settlements are kept in lib/settled.tsv as well, because a figure
# is settled only once.
proc dicorel::montecarlo::apply_settlements {misses outcomes} {
  set rows {}
  foreach {key row} $outcomes {
    if {![dict exists $misses $key]} {
      dicorel::fail 1531 "settlement of $key, which is not listed"
    }
    if {[dicorel::sigma::settlement_passes $row]} {
      dict unset misses $key
    } else {
      dict set misses $key "[dict get $misses $key]; [failed_text $row]"
    }
    lappend rows $row
  }
  return [list $misses $rows]
}

# Settled rows, new ones last
proc dicorel::montecarlo::settled_text {path rows} {
  set columns $dicorel::sigma::columns
  set text "[join $columns \t]\n"
  dict for {key row} [dicorel::sigma::read_settled $path] {
    append text [join [lmap column $columns {dict get $row $column}] \t] "\n"
  }
  foreach row $rows {
    append text [join [lmap column $columns {dict get $row $column}] \t] "\n"
  }
  return $text
}

# Pending key of a settlement
proc dicorel::montecarlo::settlement_miss_key {settlement} {
  set parts [split [dict get $settlement arc] /]
  if {[llength $parts] != 4} {
    dicorel::fail 1530 "settlement of [dict get $settlement cell]: arc '[dict get $settlement arc]' is not CORNER/RELATED-PIN/TIMING_TYPE/POINT"
  }
  lassign $parts corner pins timing_type point
  return "sigma:$corner/[dict get $settlement cell]/$pins/$timing_type/[dict get $settlement table]/[dict get $settlement sigma_type]/$point"
}

# Sample counts for the report
proc dicorel::montecarlo::build_counts_text {} {
  set text "Sigma comes from [count full] mismatch samples at every grid point of the CLK to Q group and of\n"
  append text "the setup and hold tables, and [count reference] at the reference points and the four grid points\n"
  append text "around each off-grid CI figure, seed base [dict get $dicorel::seed_bases full] (sample k has seed base + k).\n"
  append text "The CI check then ran [count ci] samples a corner, seed base [dict get $dicorel::seed_bases ci], and the\n"
  append text "seed rule of make lib as many at the reference point of every other sigma table, one deck a cell\n"
  append text "and sample on the same seed base.\n"
  return $text
}

################################################################
# SIGMA BENCH OF SIGNOFF

# The seed rule's interval is widened to 0.5 ps either side of the
# committed sigma where it is narrower.
proc dicorel::montecarlo::bench_bounds {rows samples} {
  set ctx [dicorel::char::cell_context [dicorel::char::context hot] sky130_fd_sc_hd__dfxtp_1]
  set rows [lmap row $rows {expr {[dict get $row cell] eq [dict get $ctx cell] ? $row : [continue]}}]
  set out [dict create]
  foreach figure [ci_figure_list $ctx] {
    if {[dict get $figure off_grid] || [dict get $figure table] ni {cell_rise cell_fall}} { continue }
    set committed [committed_sigma $rows $figure]
    lassign [dicorel::sigma::interval $committed $samples] low high
    dict set out [dict get $figure table] [list [format %.4g [expr {min($low, $committed - 0.0005)}]] \
                                              [format %.4g [expr {max($high, $committed + 0.0005)}]]]
  }
  return $out
}
