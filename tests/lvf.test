source [file join [file dirname [info script]] common.tcl]

# Build folder of child runs
set lvf_saved_build [expr {[info exists ::env(DICOREL_BUILD)] ? $::env(DICOREL_BUILD) : ""}]
set lvf_dir [test_build_dir lvf]
set ::env(DICOREL_BUILD) $lvf_dir

set lvf_cases [file join $::cases lvf]
set lvf_statistics [file join $lvf_cases dicorel_tt_100C_1v80.sigma.tsv]
set lvf_committed [file join $dicorel::root lib dicorel_tt_100C_1v80.lib]
set lvf_fresh [file join $lvf_dir lib dicorel_tt_100C_1v80.lib]

proc lvf_failure {script} {
  if {[catch {uplevel 1 $script} msg opts]} {
    return [list [lindex [dict get $opts -errorcode] 1] $msg]
  }
  return ok
}

proc lvf_rows {} {
  dicorel::lvf::read_statistics $::lvf_statistics
}

# Committed cells with LVF
proc lvf_write {path rows {leave_out {}}} {
  set cells [dicorel::lvf::without_sigma [lindex [dicorel::writer::read_back $::lvf_committed] 1]]
  set header [dicorel::liberty::read_header [dicorel::kit_liberty hot]]
  dicorel::writer::write $path $header [dicorel::lvf::attach $cells $rows $leave_out] "lvf.test"
  return $path
}

proc lvf_group {path pin timing_type} {
  foreach pin_entry [dict get [lindex [dicorel::writer::read_back $path] 1 0] pins] {
    if {[dict get $pin_entry name] ne $pin} {
      continue
    }
    foreach group [dict get $pin_entry timing] {
      if {[dict get $group timing_type] eq $timing_type} {
        return $group
      }
    }
  }
  error "no $timing_type group on $pin in $path"
}

# Edited copy of fresh library
proc lvf_edited {name script} {
  set text [dicorel::read_file $::lvf_fresh]
  eval $script
  set path [file join $::lvf_dir edited $name.lib]
  dicorel::write_file $path $text
  return $path
}

# Chained pattern search
proc lvf_find {text patterns} {
  set at -1
  foreach pattern $patterns {
    set at [string first $pattern $text [expr {$at + 1}]]
    if {$at < 0} {
      error "no '$pattern' in the text after [lrange $patterns 0 end-1]"
    }
  }
  return $at
}

# Replace after chained patterns
proc lvf_replace {text patterns old new} {
  set at [lvf_find $text [concat $patterns [list $old]]]
  return [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
}

# Check result or failure
proc lvf_check {liberty {statistics ""} {leave_out {}}} {
  if {$statistics eq ""} {
    set statistics $::lvf_statistics
  }
  if {[catch {dicorel::lvf::check_readback $liberty $statistics $leave_out} result options]} {
    return [list [lindex [dict get $options -errorcode] 1] $result]
  }
  return $result
}

################################################################
# STATISTICS FILE

test lvf-1.1 {the fixture reads in file order with every column} -body {
  set rows [lvf_rows]
  list [llength $rows] [lindex $rows 0]
} -result {268 {cell sky130_fd_sc_hd__dfxtp_1 pin D related_pin CLK timing_type setup_rising table rise_constraint sigma_type early index_1 0.01 index_2 0.01 n 25 value 0.0036 seed_base 1000}}

test lvf-1.2 {rows written and read again are equal, values at %.6g} -body {
  set rows [lvf_rows]
  set first [lindex $rows 0]
  dict set first value 0.00123456789
  lset rows 0 $first
  set path [file join $lvf_dir statistics dicorel_tt_100C_1v80.sigma.tsv]
  dicorel::lvf::write_statistics $path $rows
  set back [dicorel::lvf::read_statistics $path]
  list [dict get [lindex $back 0] value] [expr {[lrange $back 1 end] eq [lrange $rows 1 end]}] \
    [llength [glob -nocomplain [file join $lvf_dir statistics *.tmp*]]]
} -result {0.00123457 1 0}

test lvf-1.3 {a value of 1e-06 and two samples, just inside the limits, read} -body {
  set rows [dicorel::lvf::read_statistics [file join $lvf_cases small.sigma.tsv]]
  list [llength $rows] [dict get [lindex $rows 6] value] [dict get [lindex $rows 6] n]
} -result {8 1e-06 2}

foreach {case code message} {
  missing_column 1801 {*missing_column.sigma.tsv line 1: no column n}
  unknown_column 1801 {*unknown_column.sigma.tsv line 1: unknown column 'mean'*}
  garbled_value 1803 {*garbled_value.sigma.tsv line 4: value is not a positive number: '0.0o77'}
  zero_value 1803 {*zero_value.sigma.tsv line 8: value is not a positive number: '0'}
  one_sample 1803 {*one_sample.sigma.tsv line 7: n is not a whole number of at least 2: '1'}
  duplicated_row 1805 {*duplicated_row.sigma.tsv line 6 repeats the row of line 3 (sky130_fd_sc_hd__dfxtp_1 D CLK hold_rising rise_constraint early at 0.01, 0.5)}
  short_grid 1806 {*short_grid.sigma.tsv line 6: table sky130_fd_sc_hd__dfxtp_1 D CLK hold_rising rise_constraint late has no row at 0.5, 0.01 (3 of 4 grid points)}
  short_row 1802 {*short_row.sigma.tsv line 5 has 10 fields where the columns need 11}
  wrong_sigma_type 1804 {*wrong_sigma_type.sigma.tsv line 2: sigma_type early_and_late is not early or late as a hold_rising table needs}
  clear_rise 1804 {*clear_rise.sigma.tsv line 2: table cell_rise does not belong to a clear group}
} {
  test lvf-1.4-$case "statistics with $case fail with file and line" -body {
    lvf_failure {dicorel::lvf::read_statistics [file join $lvf_cases $case.sigma.tsv]}
  } -match glob -result [list $code $message]
}

test lvf-1.5 {a missing or empty statistics file fails} -body {
  list [lvf_failure {dicorel::lvf::read_statistics [file join $lvf_cases nokit.sigma.tsv]}] \
    [lvf_failure {dicorel::lvf::read_statistics [file join $lvf_cases empty.sigma.tsv]}]
} -match glob -result {{1807 {*no statistics file *nokit.sigma.tsv}} {1801 {*empty.sigma.tsv line 1: no column names}}}

test lvf-1.6 {a row without value is not written} -body {
  set path [file join $lvf_dir statistics unwritten.sigma.tsv]
  list [lvf_failure {dicorel::lvf::write_statistics $path [list [dict remove [lindex [lvf_rows] 0] value]]}] \
    [file exists $path]
} -match glob -result {{1808 {*statistics row 1 for *unwritten.sigma.tsv has no value}} 0}

################################################################
# WRITER

# The fixture's late hold sigma is twice its early one.
test lvf-2.1 {early and late hold tables are both written and read back unswapped} -body {
  lvf_write $lvf_fresh [lvf_rows]
  set group [lvf_group $lvf_fresh D hold_rising]
  set early [dict get $group sigma rise_constraint early values]
  set late [dict get $group sigma rise_constraint late values]
  set doubled [lmap row $early {lmap value $row {format %.6g [expr {2*$value}]}}]
  set text [dicorel::read_file $lvf_fresh]
  set at [lvf_find $text {{timing_type : "hold_rising"} ocv_sigma_rise_constraint}]
  list [lindex $early 0] [expr {[lmap row $late {lmap value $row {format %.6g $value}}] eq $doubled}] \
    [regexp -inline {sigma_type : "[a-z_]+"} [string range $text $at end]] \
    [regexp -inline {sigma_type : "[a-z_]+"} [string range $text [lvf_find $text {{timing_type : "hold_rising"} ocv_sigma_rise_constraint ocv_sigma_rise_constraint}] end]]
} -result {{0.0021 0.0267 0.0768} 1 {{sigma_type : "early"}} {{sigma_type : "late"}}}

test lvf-2.2 {every table gets its sigma groups under Liberty names only} -body {
  set text [dicorel::read_file $lvf_fresh]
  set counts {}
  foreach name {ocv_sigma_cell_rise ocv_sigma_cell_fall ocv_sigma_rise_transition ocv_sigma_fall_transition
                ocv_sigma_rise_constraint ocv_sigma_fall_constraint constraiint} {
    lappend counts $name [regexp -all "$name \\(" $text]
  }
  lappend counts early_and_late [regexp -all {sigma_type : "early_and_late"} $text] \
    early [regexp -all {sigma_type : "early"} $text] late [regexp -all {sigma_type : "late"} $text]
} -result {ocv_sigma_cell_rise 1 ocv_sigma_cell_fall 1 ocv_sigma_rise_transition 1 ocv_sigma_fall_transition 1 ocv_sigma_rise_constraint 4 ocv_sigma_fall_constraint 4 constraiint 0 early_and_late 4 early 4 late 4}

# Continuations joined
test lvf-2.3 {one sigma group as written} -body {
  set text [dicorel::read_file $lvf_fresh]
  set at [lvf_find $text {{timing_type : "hold_rising"} ocv_sigma_fall_constraint ocv_sigma_fall_constraint}]
  regsub -all {\s*\\\n\s*} [string range $text $at [string first "\}" $text $at]] " "
} -result {ocv_sigma_fall_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "late";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0048, 0.054, 0.1542", "0.016, 0.0652, 0.1654", "0.0374, 0.0866, 0.1868");
        }}

test lvf-2.4 {sigma templates are our own and carry the indices of the nominal ones} -body {
  set templates [dicorel::liberty::templates $lvf_fresh]
  set out {}
  foreach {sigma nominal} {dicorel_sigma_constraint_3x3_1 dicorel_constraint_3x3_1 dicorel_sigma_delay_7x7_1 dicorel_delay_7x7_1} {
    lappend out [expr {[dict get $templates $sigma] eq [dict replace [dict get $templates $nominal] line [dict get $templates $sigma line] variable_lines [dict get $templates $sigma variable_lines]]}]
  }
  lappend out [lsort [lsearch -all -inline [dict keys $templates] *sigma*]]
} -result {1 1 {dicorel_sigma_constraint_3x3_1 dicorel_sigma_delay_7x7_1}}

test lvf-2.5 {a library with LVF reads back to the cell it was written from} -body {
  set cells [dicorel::lvf::attach [lindex [dicorel::writer::read_back $lvf_committed] 1] [lvf_rows]]
  set back [lindex [dicorel::writer::read_back $lvf_fresh] 1 0]
  expr {[dicorel::writer::canonical_cell $back] eq [dicorel::writer::canonical_cell [lindex $cells 0]]}
} -result 1

foreach corner {hot cold} {
  test lvf-2.6-$corner "with no rows the committed library is written unchanged ($corner)" -body {
    set committed [file join $dicorel::root lib dicorel_[dicorel::corner $corner kit].lib]
    set text [dicorel::read_file $committed]
    regexp {^/\* (.*?) \*/} $text - note
    set cells [dicorel::lvf::attach [lindex [dicorel::writer::read_back $committed] 1] {}]
    set path [file join $lvf_dir nominal [file tail $committed]]
    dicorel::writer::write $path [dicorel::liberty::read_header [dicorel::kit_liberty $corner]] $cells $note
    expr {[dicorel::read_file $path] eq $text}
  } -result 1
}

test lvf-2.7 {a table short of one grid point, and a left-out cell, arc or table, are not attached} -body {
  set rows [lvf_rows]
  set short [lsearch -all -inline -not -glob $rows {*table cell_fall * index_1 1.5 index_2 0.171214 *}]
  set cells [dicorel::lvf::without_sigma [lindex [dicorel::writer::read_back $lvf_committed] 1]]
  set names {}
  foreach leave_out {{} {sky130_fd_sc_hd__dfxtp_1} {{sky130_fd_sc_hd__dfxtp_1 D CLK hold_rising}}
                     {{sky130_fd_sc_hd__dfxtp_1 D CLK setup_rising fall_constraint}}} {
    set attached 0
    foreach pin [dict get [lindex [dicorel::lvf::attach $cells $short $leave_out] 0] pins] {
      foreach group [dict get $pin timing] {
        if {[dict exists $group sigma]} {
          dict for {table types} [dict get $group sigma] {
            incr attached [dict size $types]
          }
        }
      }
    }
    lappend names [expr {[llength $rows] - [llength $short]}] $attached
  }
  set names
} -result {1 11 1 0 1 7 1 9}

test lvf-2.8 {a leave-out entry that names no cell, arc or table fails} -body {
  lvf_failure {dicorel::lvf::attach [lindex [dicorel::writer::read_back $lvf_committed] 1] [lvf_rows] {{sky130_fd_sc_hd__dfxtp_1 D}}}
} -result {1809 {dicorel-1809: leave-out entry 'sky130_fd_sc_hd__dfxtp_1 D' is not a cell, an arc (cell pin related_pin timing_type) or a table (the same and the table)}}

proc lvf_with_sigma {pin timing_type sigma} {
  set cell [lindex [dicorel::writer::read_back $::lvf_committed] 1 0]
  set pins {}
  foreach entry [dict get $cell pins] {
    if {[dict get $entry name] eq $pin} {
      set timing {}
      foreach group [dict get $entry timing] {
        if {[dict get $group timing_type] eq $timing_type} {
          dict set group sigma $sigma
        }
        lappend timing $group
      }
      dict set entry timing $timing
    }
    lappend pins $entry
  }
  dict set cell pins $pins
  return $cell
}

set lvf_3x3 {index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5} values {{1 2 3} {4 5 6} {7 8 9}}}
foreach {case pin type sigma code message} [list \
  grid D setup_rising [list rise_constraint [list early [dict replace $lvf_3x3 index_2 {0.01 0.5 1.25}]]] \
    812 {*(setup_rising) ocv_sigma_rise_constraint (early) index_2 (0.01 0.5 1.25) is not the index_2 of rise_constraint (0.01 0.5 1.5)} \
  sigma_type D hold_rising [list fall_constraint [list early_and_late $lvf_3x3]] \
    811 {*(hold_rising): ocv_sigma_fall_constraint has sigma_type early_and_late, where a constraint table takes early or late} \
  pulse_width CLK min_pulse_width [list rise_constraint [list early {index_1 {0.01 0.5 1.5} values {{1 2 3}}}]] \
    811 {*(min_pulse_width): the writer has no ocv_sigma tables for tables of kind mpw} \
  negative D setup_rising [list fall_constraint [list late [dict replace $lvf_3x3 values {{1 2 3} {4 -5 6} {7 8 9}}]]] \
    813 {*(setup_rising) ocv_sigma_fall_constraint (late) has a negative sigma (-5)} \
  no_nominal Q rising_edge [list rise_constraint [list early $lvf_3x3]] \
    811 {*(rising_edge): ocv_sigma_rise_constraint has no rise_constraint table beside it}] {
  test lvf-2.9-$case "the writer refuses sigma with a bad $case" -body {
    lvf_failure {dicorel::writer::library [dicorel::liberty::read_header [dicorel::kit_liberty hot]] [list [lvf_with_sigma $pin $type $sigma]]}
  } -match glob -result [list $code $message]
}

test lvf-2.10 {a zero sigma is written} -body {
  set text [dicorel::writer::library [dicorel::liberty::read_header [dicorel::kit_liberty hot]] \
    [list [lvf_with_sigma D setup_rising [list rise_constraint [list late [dict replace $lvf_3x3 values {{0 0 0} {0 0 0} {0 0 0}}]]]]]]
  regexp -inline {values \("0, 0, 0"} $text
} -result {{values ("0, 0, 0"}}

test lvf-2.11 {read-back fails on a sigma group written twice or without sigma_type} -body {
  set twice [lvf_edited twice {
    set text [lvf_replace $text {{timing_type : "setup_rising"}} {sigma_type : "late"} {sigma_type : "early"}]
  }]
  set untyped [lvf_edited untyped {
    set text [lvf_replace $text {{timing_type : "rising_edge"}} {sigma_type : "early_and_late";} ""]
  }]
  list [lvf_failure {dicorel::writer::read_back $twice}] [lvf_failure {dicorel::writer::read_back $untyped}]
} -match glob -result {{842 {*twice.lib line *: ocv_sigma_rise_constraint (early) is written twice in one timing group}} {841 {*untyped.lib line *: ocv_sigma_cell_rise dicorel_sigma_delay_7x7_1 has no sigma_type}}}

################################################################
# READ-BACK CHECK

test lvf-3.1 {the check passes on a fresh write} -body {
  dicorel::lvf::check_readback $lvf_fresh $lvf_statistics
} -result {tables 12 left_out 0}

test lvf-3.2 {early and late hold tables swapped fail} -body {
  set path [lvf_edited swapped_sides {
    set text [lvf_replace $text {{timing_type : "hold_rising"}} {sigma_type : "late"} {sigma_type : "early"}]
    set text [lvf_replace $text {{timing_type : "hold_rising"}} {sigma_type : "early"} {sigma_type : "late"}]
  }]
  lvf_check $path
} -match glob -result {1811 {*swapped_sides.lib: ocv_sigma read-back differs from *dicorel_tt_100C_1v80.sigma.tsv: sky130_fd_sc_hd__dfxtp_1 D from CLK (hold_rising) ocv_sigma_rise_constraint early at 0.01, 0.01: written 0.0042, statistics 0.0021;* (18 differences in all)}}

test lvf-3.3 {rise and fall delay sigma swapped fail} -body {
  set path [lvf_edited swapped_edges {
    set text [string map {ocv_sigma_cell_rise ocv_sigma_cell_fall ocv_sigma_cell_fall ocv_sigma_cell_rise} $text]
  }]
  lvf_check $path
} -match glob -result {1811 {*.sigma.tsv: sky130_fd_sc_hd__dfxtp_1 Q from CLK (rising_edge) ocv_sigma_cell_rise early_and_late at 0.01, 0.0005: written 0.005125, statistics 0.004125;* (98 differences in all)}}

test lvf-3.4 {a missing table fails} -body {
  set path [lvf_edited missing {
    regsub {\n\s*ocv_sigma_fall_transition \([^)]*\) \{[^\}]*\}} $text "" text
  }]
  lvf_check $path
} -match glob -result {1811 {*.sigma.tsv: sky130_fd_sc_hd__dfxtp_1 Q from CLK (rising_edge) ocv_sigma_fall_transition early_and_late is in the statistics but not written (1 difference in all)}}

test lvf-3.5 {a table that the statistics lack fails} -body {
  set rows [lsearch -all -inline -not -glob [lvf_rows] {*table cell_rise *}]
  set statistics [file join $lvf_dir statistics no_cell_rise dicorel_tt_100C_1v80.sigma.tsv]
  dicorel::lvf::write_statistics $statistics $rows
  lvf_check $lvf_fresh $statistics
} -match glob -result {1811 {*.sigma.tsv: sky130_fd_sc_hd__dfxtp_1 Q from CLK (rising_edge) ocv_sigma_cell_rise early_and_late is written but not in the statistics (1 difference in all)}}

# The hold sigma at the first grid point is 0.0021 and is written at %.6g.
foreach {case value result} {
  seventh_digit 0.002100001 {tables 12 left_out 0}
  sixth_digit 0.00210001 {1811 {*.sigma.tsv: sky130_fd_sc_hd__dfxtp_1 D from CLK (hold_rising) ocv_sigma_rise_constraint early at 0.01, 0.01: written 0.00210001, statistics 0.0021 (1 difference in all)}}
} {
  test lvf-3.6-$case "an edited value in the $case" -body {
    set path [lvf_edited $case [format {
      set text [lvf_replace $text {{timing_type : "hold_rising"} ocv_sigma_rise_constraint} 0.0021 %s]
    } $value]]
    lvf_check $path
  } -match glob -result $result
}

test lvf-3.7 {a grid point that the statistics lack fails} -body {
  set path [lvf_edited extra_point {
    set text [lvf_replace $text {{timing_type : "hold_rising"} ocv_sigma_rise_constraint} {index_1 ("0.01, 0.5, 1.5")} {index_1 ("0.01, 0.5, 1.25")}]
  }]
  lvf_check $path
} -match glob -result {1811 {*.sigma.tsv: sky130_fd_sc_hd__dfxtp_1 D from CLK (hold_rising) ocv_sigma_rise_constraint early has no grid point 1.5, 0.01, which the statistics hold;*has grid point 1.25, 0.01, which the statistics lack* (6 differences in all)}}

test lvf-3.8 {a sigma table with a short row fails} -body {
  set path [lvf_edited short_row {
    set text [lvf_replace $text {{timing_type : "hold_rising"} ocv_sigma_rise_constraint} {"0.0077, 0.0323, 0.0824"} {"0.0077, 0.0323"}]
  }]
  lvf_check $path
} -match glob -result {1811 {*.sigma.tsv: sky130_fd_sc_hd__dfxtp_1 D from CLK (hold_rising) ocv_sigma_rise_constraint early values are not 3 rows of 3, as its indices need (1 difference in all)}}

test lvf-3.9 {left-out arcs pass only when the check is told} -body {
  set leave_out {{sky130_fd_sc_hd__dfxtp_1 D CLK hold_rising}}
  set path [lvf_write [file join $lvf_dir left_out dicorel_tt_100C_1v80.lib] [lvf_rows] $leave_out]
  list [lvf_check $path $lvf_statistics $leave_out] [lindex [lvf_check $path] 0] \
    [lvf_check $lvf_fresh $lvf_statistics $leave_out]
} -match glob -result {{tables 8 left_out 4} 1811 {1811 {*.sigma.tsv: sky130_fd_sc_hd__dfxtp_1 D from CLK (hold_rising) ocv_sigma_rise_constraint early is written although it is left out;* (4 differences in all)}}}

test lvf-3.10 {a missing or garbled Liberty fails} -body {
  # cut after the first cell's opening brace, so the file ends inside a statement
  set garbled [lvf_edited garbled {
    set text [string range $text 0 [string first "\{" $text [string first "cell (" $text]]]
  }]
  list [lindex [lvf_check [file join $lvf_dir nokit.lib]] 0] [lindex [lvf_check $garbled] 0] \
    [lindex [lvf_check $lvf_fresh [file join $lvf_cases garbled_value.sigma.tsv]] 0]
} -result {4 103 1803}

# Command run in DIR. DICOREL_BUILD is unset to keep the build files of
# the child under its own package.
proc lvf_run {dir args} {
  set status [catch {exec env -u DICOREL_BUILD sh -c {cd "$1" && shift && exec "$@"} sh $dir {*}$args 2>@1} output]
  return [list $status $output]
}

test lvf-3.11 {check_lvf.tcl prints one line a corner and fails on any failure} -body {
  set script [file join $dicorel::root scripts check_lvf.tcl]
  set dicorel [file join $dicorel::root bin dicorel]
  set swapped [file join $lvf_dir script_swapped]
  file mkdir $swapped
  file copy -force [file join $lvf_dir edited swapped_sides.lib] [file join $swapped dicorel_tt_100C_1v80.lib]
  set empty [file join $lvf_dir script_empty]
  file mkdir $empty
  set out {}
  foreach dir [list [file dirname $lvf_fresh] $swapped $empty] {
    lassign [lvf_run $dicorel::root $dicorel $script -lib_dir $dir -statistics_dir $lvf_cases \
               -pending [file join $lvf_dir no_pending]] status output
    lappend out $status [lsort [regexp -all -inline -line {^(?:hot|cold|dicorel-[0-9]+)[^:]*} $output]]
  }
  set out
} -result {0 {{hot dicorel_tt_100C_1v80}} 1 {dicorel-1813 {hot dicorel_tt_100C_1v80}} 1 dicorel-1812}

test lvf-3.12 {a Liberty without statistics, and statistics without a Liberty, fail} -body {
  set dir [file join $lvf_dir script_other]
  file mkdir $dir
  file copy -force $lvf_fresh [file join $dir dicorel_ss_n40C_1v60.lib]
  lvf_failure {dicorel::lvf::check_directory $dir $lvf_cases}
} -match glob -result {1813 {*2 of 2 corners fail}} -output {cold dicorel_ss_n40C_1v60: FAIL, dicorel-1807: no statistics file */dicorel_ss_n40C_1v60.sigma.tsv
hot dicorel_tt_100C_1v80: FAIL, */dicorel_tt_100C_1v80.sigma.tsv has no Liberty in */script_other
}

################################################################
# OPENSTA

proc lvf_timing_script {liberty commands {mode normal}} {
  return [join [list "set sta_pocv_mode $mode" [list read_liberty $liberty] \
    [list read_verilog [file join $::lvf_cases pair.v]] "link_design lvf_pair" \
    [list read_sdc [file join $::lvf_cases pair.sdc]] {*}$commands] \n]\n
}

test lvf-4.1 {OpenSTA reads our LVF with POCV on, without a warning, and uses the delay sigma} -body {
  set script [lvf_timing_script $lvf_fresh {
    {dicorel::design::emit [list [sta::pocv_mode] [dicorel::design::report_text {report_dcalc -from launch/CLK -to launch/Q}] [dicorel::design::report_text {report_dcalc -from capture/CLK -to capture/D -max}]]}
  }]
  lassign [dicorel::design::sta_result lvf_reads $script] mode delay check
  list $mode [regexp -all {(Delay|Slew) sigma\((early|late)\)} $delay] [regexp -all {Check sigma} $check] \
    [regexp -all {Check = } $check]
} -result {normal 8 0 2}

# Constraint sigma of 0 and of 0.1 ns in every table, and as a control
# the 0.1 ns tables under the names that OpenSTA 3.1.0 looks for.
proc lvf_slack_sigmas {name constraint_sigma {rename 0}} {
  set rows {}
  foreach row [lvf_rows] {
    if {[string match *_constraint [dict get $row table]]} {
      dict set row value $constraint_sigma
    }
    lappend rows $row
  }
  set path [lvf_write [file join $::lvf_dir sta $name dicorel_tt_100C_1v80.lib] $rows]
  if {$rename} {
    set text [string map {ocv_sigma_rise_constraint ocv_sigma_rise_constraiint ocv_sigma_fall_constraint ocv_sigma_fall_constraiint} [dicorel::read_file $path]]
    dicorel::write_file $path $text
  }
  set script [lvf_timing_script $path {
    {dicorel::design::emit [dicorel::design::report_text {report_slack -report_variance -digits 6 capture/D}]}
  }]
  set report [dicorel::design::sta_result lvf_slack_$name $script]
  if {![regexp {r [-0-9.]+\[([0-9.]+)\]:[-0-9.]+\[([0-9.]+)\] f [-0-9.]+\[([0-9.]+)\]:[-0-9.]+\[([0-9.]+)\]} $report - hold_rise setup_rise hold_fall setup_fall]} {
    error "no slack sigmas in: $report"
  }
  return [list $hold_rise $setup_rise $hold_fall $setup_fall]
}

test lvf-4.2 {OpenSTA 3.1.0 does not apply our constraint sigma to the slack sigma} -body {
  set zero [lvf_slack_sigmas zero 0]
  set large [lvf_slack_sigmas large 0.1]
  set control [lvf_slack_sigmas misspelled 0.1 1]
  list [expr {$zero eq $large}] [lmap a $zero b $control {expr {$b > $a + 0.05}}] \
    [lmap a $zero {expr {$a > 0}}]
} -result {1 {1 1 1 1} {1 1 1 1}}

# Listed miss. A child sta reads our LVF in scalar mode, reports checks,
# switches to normal and reports the slack with its variance. The child
# crashed with SIGSEGV in every local run and not in one CI run, so it runs
# on every test run and prints what it gave against a report without a
# crash. Only the first clause of a failure is kept, as the rest names the
# script, the log and its text. sta_run puts no time limit on the child, so
# a hang stops the test run.
listed_miss_run lvf-4.3 "switching POCV mode from scalar to normal after a timing update, in a child sta" {
  set script [lvf_timing_script $lvf_fresh {
    {report_checks -format end}
    {set sta_pocv_mode normal}
    {report_slack -report_variance capture/D}
  } scalar]
  if {[catch {dicorel::design::sta_run lvf_scalar_to_normal $script} message]} {
    lindex [split $message ,] 0
  } else {
    set report "slack reported"
  }
} {slack reported}

test lvf-4.4 {switching from normal to scalar after a timing update prints nothing and drops the sigma} -body {
  set script [lvf_timing_script $lvf_fresh {
    {report_slack -report_variance capture/D}
    {puts switching}
    {set sta_pocv_mode scalar}
    {puts switched}
    {report_slack -report_variance capture/D}
  }]
  set output [dicorel::design::sta_run lvf_normal_to_scalar $script]
  regexp {(.*)switching\n(.*)switched\n(.*)} $output - before between after
  list [regexp -all {\[} $before] [string length $between] [regexp -all {\[} $after] [string trim $after]
} -result {4 0 0 {(clk ^) r 0.32:4.64 f 0.33:4.60}}

################################################################
# PLANTED FAULT

# Scratch copy, optionally patched
proc lvf_scratch {name {patch ""}} {
  set dir [file join $::lvf_dir $name]
  file delete -force $dir
  file mkdir [file join $dir scripts] [file join $dir tests cases] [file join $dir build]
  foreach part {bin tcl lib tests/faults tests/cases/lvf scripts/check_lvf.tcl} {
    file copy [file join $dicorel::root $part] [file join $dir $part]
  }
  file delete {*}[glob -nocomplain -directory [file join $dir lib] *.sigma.tsv]
  file copy $::lvf_statistics [file join $dir lib]
  if {$patch ne ""} {
    exec patch -s -p1 -d $dir -i [file join $dir $patch]
  }
  lassign [lvf_run $dir bin/dicorel tests/cases/lvf/write_lvf.tcl -lib_dir lib -statistics_dir lib -out_dir build/lib] status output
  if {$status} {
    error "write_lvf.tcl in $dir failed: $output"
  }
  return [lvf_run $dir bin/dicorel scripts/check_lvf.tcl -lib_dir build/lib]
}

test lvf-5.1 {the clean copy passes the check and the early-into-late copy fails it} -body {
  set clean [lvf_scratch scratch_clean]
  set fault [lvf_scratch scratch_fault tests/faults/early_into_late.patch]
  list [lindex $clean 0] [lindex $fault 0] [string match "*ocv_sigma read-back differs from*" [lindex $fault 1]] \
    [regexp -inline {sigma.tsv: [^;]*;} [lindex $fault 1]]
} -result {0 1 1 {{sigma.tsv: sky130_fd_sc_hd__dfxtp_1 D from CLK (hold_rising) ocv_sigma_rise_constraint late at 0.01, 0.01: written 0.0021, statistics 0.0042;}}}

test lvf-5.2 {the fault patch starts by saying that it is a deliberate test bug} -body {
  string match "*deliberate test bug*" [lindex [split [dicorel::read_file [file join $dicorel::root tests faults early_into_late.patch]] \n] 0]
} -result 1

if {$lvf_saved_build eq ""} {
  unset ::env(DICOREL_BUILD)
} else {
  set ::env(DICOREL_BUILD) $lvf_saved_build
}
