namespace eval dicorel::lvf {
  variable columns {cell pin related_pin timing_type table sigma_type index_1 index_2 n value seed_base}
  variable table_keys {cell pin related_pin timing_type table sigma_type}
  variable shown 5   ;# differences named in a failed read-back check
}

################################################################
# STATISTICS FILE

proc dicorel::lvf::statistics_file {dir library} {
  return [file join $dir $library.sigma.tsv]
}

# Allowed tables and sigma types
proc dicorel::lvf::allowed {timing_type} {
  set kind [expr {[dict exists $dicorel::writer::kinds $timing_type] ? [dict get $dicorel::writer::kinds $timing_type] : ""}]
  if {![dict exists $dicorel::writer::sigma_types $kind]} {
    return {}
  }
  set tables [dict get $dicorel::writer::tables $kind]
  if {$kind eq "delay"} {
    set tables [dicorel::writer::delay_tables $timing_type]
  }
  return [list $tables [dict get $dicorel::writer::sigma_types $kind]]
}

# Plain decimal numbers only, so hex, padding and NaN count as garbled
proc dicorel::lvf::positive {value kind where} {
  switch -- $kind {
    count {
      set ok [expr {[regexp {^[0-9]+$} $value] && $value >= 2}]
    }
    seed {
      set ok [regexp {^[0-9]+$} $value]
    }
    default {
      set ok [expr {[regexp {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                    && $value > 0 && $value < 1e300}]
    }
  }
  if {!$ok} {
    set need [dict get {count "a whole number of at least 2" seed "a whole number of 0 or more" number "a positive number"} $kind]
    dicorel::fail 1803 "$where is not $need: '$value'"
  }
  return $value
}

# Checked rows in file order
proc dicorel::lvf::parse_statistics {text path} {
  variable columns
  variable table_keys
  set lines [split [string trimright $text \n] \n]
  if {[string trim [lindex $lines 0]] eq ""} {
    dicorel::fail 1801 "$path line 1: no column names"
  }

  # COLUMNS
  set names [split [lindex $lines 0] \t]
  foreach name $names {
    if {$name ni $columns} {
      dicorel::fail 1801 "$path line 1: unknown column '$name' (known: [join $columns {, }])"
    }
    if {[llength [lsearch -all -exact $names $name]] > 1} {
      dicorel::fail 1801 "$path line 1: column $name is named twice"
    }
  }
  foreach name $columns {
    if {$name ni $names} {
      dicorel::fail 1801 "$path line 1: no column $name"
    }
  }

  # ROWS
  set rows {}
  set seen [dict create]
  set grids [dict create]
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set where "$path line $number"
    set fields [split $line \t]
    if {[llength $fields] != [llength $names]} {
      dicorel::fail 1802 "$where has [llength $fields] fields where the columns need [llength $names]"
    }
    set row [dict create]
    foreach name $columns {
      set value [lindex $fields [lsearch -exact $names $name]]
      if {$value eq ""} {
        dicorel::fail 1802 "$where: $name is empty"
      }
      dict set row $name $value
    }

    lassign [allowed [dict get $row timing_type]] tables types
    if {$tables eq ""} {
      dicorel::fail 1804 "$where: timing_type [dict get $row timing_type] carries no ocv_sigma tables"
    }
    if {[dict get $row table] ni $tables} {
      dicorel::fail 1804 "$where: table [dict get $row table] does not belong to a [dict get $row timing_type] group"
    }
    if {[dict get $row sigma_type] ni $types} {
      dicorel::fail 1804 "$where: sigma_type [dict get $row sigma_type] is not [join $types { or }] as a [dict get $row timing_type] table needs"
    }
    foreach name {index_1 index_2 value} {
      positive [dict get $row $name] number "$where: $name"
    }
    positive [dict get $row n] count "$where: n"
    positive [dict get $row seed_base] seed "$where: seed_base"

    set table [lmap key $table_keys {dict get $row $key}]
    set point [list [index_text [dict get $row index_1]] [index_text [dict get $row index_2]]]
    if {[dict exists $seen [list $table $point]]} {
      dicorel::fail 1805 "$where repeats the row of line [dict get $seen [list $table $point]] ([join $table { }] at [join $point {, }])"
    }
    dict set seen [list $table $point] $number
    if {![dict exists $grids $table]} {
      dict set grids $table [dict create line $number index_1 {} index_2 {} points {}]
    }
    set grid [dict get $grids $table]
    foreach axis {index_1 index_2} value $point {
      if {$value ni [dict get $grid $axis]} {
        dict lappend grid $axis $value
      }
    }
    dict lappend grid points $point
    dict set grids $table $grid
    lappend rows $row
  }
  if {[llength $rows] == 0} {
    dicorel::fail 1806 "$path holds no rows"
  }

  # WHOLE GRIDS
  dict for {table grid} $grids {
    foreach index_1 [dict get $grid index_1] {
      foreach index_2 [dict get $grid index_2] {
        if {[list $index_1 $index_2] ni [dict get $grid points]} {
          dicorel::fail 1806 "$path line [dict get $grid line]: table [join $table { }] has no row at $index_1, $index_2 ([llength [dict get $grid points]] of [expr {[llength [dict get $grid index_1]]*[llength [dict get $grid index_2]]}] grid points)"
        }
      }
    }
  }
  return $rows
}

# Index values compare at the precision that the writer gives them.
proc dicorel::lvf::index_text {value} {
  return [format %.10g $value]
}

proc dicorel::lvf::value_text {value} {
  return [format %.6g $value]
}

proc dicorel::lvf::read_statistics {path} {
  if {![file exists $path]} {
    dicorel::fail 1807 "no statistics file $path"
  }
  return [parse_statistics [dicorel::read_file $path] $path]
}

# The text is parsed before it is written, so every file written can be read back.
proc dicorel::lvf::write_statistics {path rows} {
  variable columns
  set lines [list [join $columns \t]]
  set number 0
  foreach row $rows {
    incr number
    foreach key [dict keys $row] {
      if {$key ni $columns} {
        dicorel::fail 1808 "statistics row $number for $path has key $key, which is no column"
      }
    }
    set fields {}
    foreach name $columns {
      if {![dict exists $row $name]} {
        dicorel::fail 1808 "statistics row $number for $path has no $name"
      }
      set value [dict get $row $name]
      switch -- $name {
        index_1 - index_2 {
          set value [index_text [positive $value number "statistics row $number for $path: $name"]]
        }
        value {
          set value [value_text [positive $value number "statistics row $number for $path: value"]]
        }
        default {
          if {[regexp {[\t\n]} $value]} {
            dicorel::fail 1808 "statistics row $number for $path: $name holds a tab or a line break"
          }
        }
      }
      lappend fields $value
    }
    lappend lines [join $fields \t]
  }
  set text "[join $lines \n]\n"
  parse_statistics $text $path
  dicorel::write_file $path $text
}

# By cell and key, sigma_type last
proc dicorel::lvf::row_key {row} {
  list [dict get $row cell] [dict get $row pin] [dict get $row related_pin] [dict get $row timing_type] \
    [dict get $row table] [index_text [dict get $row index_1]] [index_text [dict get $row index_2]] \
    [dict get $row sigma_type]
}

proc dicorel::lvf::sorted_rows {rows} {
  set keyed {}
  foreach row $rows {
    lappend keyed [list [row_key $row] $row]
  }
  return [lmap entry [lsort -index 0 $keyed] {lindex $entry 1}]
}

################################################################
# ATTACH

# Points by table key
proc dicorel::lvf::statistics_tables {rows} {
  variable table_keys
  set out [dict create]
  foreach row $rows {
    set table [lmap key $table_keys {dict get $row $key}]
    dict set out $table [list [index_text [dict get $row index_1]] [index_text [dict get $row index_2]]] [dict get $row value]
  }
  return $out
}

# Cell, arc or table entries
proc dicorel::lvf::check_leave_out {leave_out} {
  foreach entry $leave_out {
    if {[llength $entry] ni {1 4 5}} {
      dicorel::fail 1809 "leave-out entry '$entry' is not a cell, an arc (cell pin related_pin timing_type) or a table (the same and the table)"
    }
  }
  return $leave_out
}

proc dicorel::lvf::left_out {table leave_out} {
  foreach entry $leave_out {
    if {[lrange $table 0 [expr {[llength $entry] - 1}]] eq $entry} {
      return 1
    }
  }
  return 0
}

# Sigma on the nominal grid
proc dicorel::lvf::grid_table {nominal points} {
  set index_1 [dict get $nominal index_1]
  set index_2 [expr {[dict exists $nominal index_2] ? [dict get $nominal index_2] : ""}]
  if {$index_2 eq ""} {
    return ""
  }
  set values {}
  foreach x $index_1 {
    set row {}
    foreach y $index_2 {
      set point [list [index_text $x] [index_text $y]]
      if {![dict exists $points $point]} {
        return ""
      }
      lappend row [dict get $points $point]
    }
    lappend values $row
  }
  return [dict create index_1 $index_1 index_2 $index_2 values $values]
}

# Cells as written without LVF
proc dicorel::lvf::without_sigma {cells} {
  set out {}
  foreach cell $cells {
    set pins {}
    foreach pin [dict get $cell pins] {
      dict set pin timing [lmap group [dict get $pin timing] {dict remove $group sigma}]
      lappend pins $pin
    }
    dict set cell pins $pins
    lappend out $cell
  }
  return $out
}

# Sigma of the listed cells only
proc dicorel::lvf::attach_listed {cells rows listed leave_out where} {
  set with_rows [lsort -unique [lmap row $rows {dict get $row cell}]]
  foreach cell $cells {
    set name [dict get $cell name]
    if {$name ni $listed} {
      lappend leave_out [list $name]
    } elseif {$name ni $with_rows} {
      dicorel::fail 1815 "$where holds no statistics of $name, which carries LVF there (dicorel::lvf_corners)"
    }
  }
  return [attach $cells $rows $leave_out]
}

proc dicorel::lvf::attach {cells rows {leave_out {}}} {
  check_leave_out $leave_out
  set statistics [statistics_tables $rows]
  set out {}
  foreach cell $cells {
    set cell_name [dict get $cell name]
    set pins {}
    foreach pin [dict get $cell pins] {
      set timing {}
      foreach group [dict get $pin timing] {
        lassign [allowed [dict get $group timing_type]] tables types
        foreach table $tables {
          if {![dict exists $group tables $table]} {
            continue
          }
          foreach type $types {
            set key [list $cell_name [dict get $pin name] [dict get $group related_pin] \
                       [dict get $group timing_type] $table $type]
            if {![dict exists $statistics $key] || [left_out $key $leave_out]} {
              continue
            }
            set sigma [grid_table [dict get $group tables $table] [dict get $statistics $key]]
            if {$sigma ne ""} {
              dict set group sigma $table $type $sigma
            }
          }
        }
        lappend timing $group
      }
      dict set pin timing $timing
      lappend pins $pin
    }
    dict set cell pins $pins
    lappend out $cell
  }
  return $out
}

################################################################
# READ-BACK CHECK

proc dicorel::lvf::arc_text {table} {
  lassign $table cell pin related type name sigma_type
  return "$cell $pin from $related ($type) ocv_sigma_$name $sigma_type"
}

# Written ocv_sigma tables by key
proc dicorel::lvf::written_tables {liberty_file} {
  set out [dict create]
  foreach cell [lindex [dicorel::writer::read_back $liberty_file] 1] {
    foreach pin [dict get $cell pins] {
      foreach group [dict get $pin timing] {
        if {![dict exists $group sigma]} {
          continue
        }
        dict for {name types} [dict get $group sigma] {
          dict for {type table} $types {
            set key [list [dict get $cell name] [dict get $pin name] [dict get $group related_pin] \
                       [dict get $group timing_type] $name $type]
            if {[dict exists $out $key]} {
              dicorel::fail 1810 "$liberty_file: [arc_text $key] is written in two timing groups"
            }
            dict set out $key $table
          }
        }
      }
    }
  }
  return $out
}

# Differences from the statistics
proc dicorel::lvf::table_differences {key table points} {
  set out {}
  if {![dict exists $table index_2]} {
    return [list "[arc_text $key] is written as a 1-D table"]
  }
  set rows [dict get $table values]
  set columns [llength [dict get $table index_2]]
  if {[llength $rows] != [llength [dict get $table index_1]] || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
      || [llength [lindex $rows 0]] != $columns} {
    return [list "[arc_text $key] values are not [llength [dict get $table index_1]] rows of $columns, as its indices need"]
  }
  set written {}
  foreach x [dict get $table index_1] row [dict get $table values] {
    foreach y [dict get $table index_2] value $row {
      dict set written [list [index_text $x] [index_text $y]] $value
    }
  }
  dict for {point value} $points {
    if {![dict exists $written $point]} {
      lappend out "[arc_text $key] has no grid point [join $point {, }], which the statistics hold"
    } elseif {[value_text [dict get $written $point]] ne [value_text $value]} {
      lappend out "[arc_text $key] at [join $point {, }]: written [value_text [dict get $written $point]], statistics [value_text $value]"
    }
  }
  dict for {point value} $written {
    if {![dict exists $points $point]} {
      lappend out "[arc_text $key] has grid point [join $point {, }], which the statistics lack"
    }
  }
  return $out
}

# Read-back of one library
proc dicorel::lvf::check_readback {liberty_file statistics_file {leave_out {}}} {
  variable shown
  check_leave_out $leave_out
  set statistics [statistics_tables [read_statistics $statistics_file]]
  set written [written_tables $liberty_file]
  set differences {}
  set skipped 0
  dict for {key points} $statistics {
    if {[left_out $key $leave_out]} {
      if {[dict exists $written $key]} {
        lappend differences "[arc_text $key] is written although it is left out"
      } else {
        incr skipped
      }
    } elseif {![dict exists $written $key]} {
      lappend differences "[arc_text $key] is in the statistics but not written"
    } else {
      lappend differences {*}[table_differences $key [dict get $written $key] $points]
    }
  }
  dict for {key table} $written {
    if {![dict exists $statistics $key]} {
      lappend differences "[arc_text $key] is written but not in the statistics"
    }
  }
  if {$differences ne ""} {
    set count [llength $differences]
    set total [expr {$count == 1 ? "1 difference" : "$count differences"}]
    dicorel::fail 1811 "$liberty_file: ocv_sigma read-back differs from $statistics_file: [join [lrange $differences 0 $shown-1] {; }] ($total in all)"
  }
  return [dict create tables [dict size $written] left_out $skipped]
}

# Read-back of every corner
proc dicorel::lvf::check_directory {lib_dir statistics_dir {leave_out {}} {by_corner {}}} {
  if {![file isdirectory $lib_dir]} {
    dicorel::fail 1812 "no Liberty folder $lib_dir"
  }
  set libraries [lsort [glob -nocomplain -directory $lib_dir dicorel_*.lib]]
  if {$libraries eq ""} {
    dicorel::fail 1812 "$lib_dir holds no dicorel_*.lib"
  }
  set corners [dict create]
  dict for {corner entry} $dicorel::corners {
    dict set corners dicorel_[dict get $entry kit] $corner
  }

  set failed 0
  set checked 0
  set names {}
  foreach liberty $libraries {
    incr checked
    set name [file rootname [file tail $liberty]]
    lappend names $name
    set corner [expr {[dict exists $corners $name] ? [dict get $corners $name] : "unknown corner"}]
    set statistics [statistics_file $statistics_dir $name]
    if {![dict exists $corners $name]} {
      puts "$corner $name: FAIL, $name is no corner of dicorel::corners"
      incr failed
    } elseif {[catch {check_readback $liberty $statistics \
                        [concat $leave_out [expr {[dict exists $by_corner $corner] ? [dict get $by_corner $corner] : {}}]]} result]} {
      puts "$corner $name: FAIL, $result"
      incr failed
    } else {
      puts "$corner $name: pass, [dict get $result tables] ocv_sigma tables equal $statistics, [dict get $result left_out] left out"
    }
  }
  foreach statistics [lsort [glob -nocomplain -directory $statistics_dir dicorel_*.sigma.tsv]] {
    set name [string range [file tail $statistics] 0 end-[string length .sigma.tsv]]
    if {$name ni $names} {
      incr checked
      puts "[expr {[dict exists $corners $name] ? [dict get $corners $name] : "unknown corner"}] $name: FAIL, $statistics has no Liberty in $lib_dir"
      incr failed
    }
  }
  if {$failed} {
    dicorel::fail 1813 "LVF read-back check: $failed of $checked corners fail"
  }
  return $checked
}

################################################################
# CORNERS WITHOUT LVF

# Every written cell and corner without LVF has its plan:lvf:CELL/CORNER
# row, and no such row names a corner that carries LVF.
proc dicorel::lvf::corner_rows_verdict {corners pending} {
  set listed [dict create]
  if {![file exists $pending]} {
    dicorel::fail 1816 "no pending file $pending to list the corners without LVF"
  }
  set number 0
  foreach line [split [dicorel::read_file $pending] \n] {
    incr number
    if {![regexp {^plan:lvf:(\S+)/(\S+)(\s+\S.*)?$} $line -> cell corner reason]} { continue }
    if {$cell ni $dicorel::cells} {
      dicorel::fail 1816 "$pending line $number: $cell is not one of the cells of the plan"
    }
    dicorel::corner $corner
    if {[string trim $reason] eq ""} {
      dicorel::fail 1816 "$pending line $number: plan:lvf:$cell/$corner gives no reason"
    }
    dict set listed [list $cell $corner] $number
  }
  set problems {}
  set lines {}
  foreach corner $corners {
    foreach cell [dicorel::written_cells $corner] {
      set key [list $cell $corner]
      if {[dicorel::carries_lvf $cell $corner]} {
        if {[dict exists $listed $key]} {
          lappend problems "$pending line [dict get $listed $key]: plan:lvf:$cell/$corner is listed, but the cell\
            carries LVF there: remove the row"
        }
      } elseif {[dict exists $listed $key]} {
        lappend lines "$corner $cell: no LVF, listed as plan:lvf:$cell/$corner"
      } else {
        lappend problems "$cell is written at $corner without LVF and no plan:lvf:$cell/$corner row lists it"
      }
    }
  }
  return [list $problems $lines]
}
