source [file join [file dirname [info script]] common.tcl]

test report-1.1 {the worst between point is found in either order} -body {
  set a {0.100 0.102 first}
  set b {0.200 0.203 second}
  list [lindex [dicorel::report::worst_point [list $a $b]] 2] \
    [lindex [dicorel::report::worst_point [list $b $a]] 2]
} -result {first first}

test report-1.2 {error in % and ps} -body {
  lassign [dicorel::report::worst_point {{0.5 0.51 here}}] pct ps where
  list [format %.3f $pct] [format %.3f $ps] $where
} -result {2.000 10.000 here}

test report-1.3 {no points, or a simulated value that is not positive, fails} -body {
  list [error_code {dicorel::report::worst_point {}}] \
    [error_code {dicorel::report::worst_point {{0 0.1 here}}}] \
    [error_code {dicorel::report::worst_point {{x 0.1 here}}}]
} -result {1101 1102 1102}

################################################################
# SIGNOFF FIGURES

set signoff_cases [file join $::cases signoff]

test report-2.1 {each row takes the ngspice value furthest from the table, in either order, with table less ngspice} -body {
  set figures [dicorel::report::signoff_figures [file join $signoff_cases good.json]]
  set out {}
  foreach row [dict get $figures rows] {
    lappend out [list [dict get $row edge] [dict get $row point] [dict get $row ngspice_ps] \
                   [format %.3f [dict get $row error_pct]] [format %.3f [dict get $row error_ps]]]
  }
  set out
} -result {{rise grid 100.0 2.000 2.000} {fall grid 101.0 -1.980 -2.000} {rise between 48.0 4.167 2.000} {fall between 21.0 -4.762 -1.000}}

test report-2.2 {the worst row of a corner and kind of point, by size of the error in % in either order} -body {
  set rows [dict get [dicorel::report::signoff_figures [file join $signoff_cases good.json]] rows]
  list [dict get [dicorel::report::worst_row $rows hot grid] edge] \
    [dict get [dicorel::report::worst_row [lreverse $rows] hot grid] edge] \
    [dict get [dicorel::report::worst_row $rows hot between] edge] \
    [dict get [dicorel::report::worst_row [lreverse $rows] hot between] edge] \
    [dicorel::report::worst_row $rows cold grid]
} -result {rise rise fall fall {}}

test report-2.3 {medians, other items and the verdict reach the text} -body {
  set figures [dicorel::report::signoff_figures [file join $signoff_cases good.json]]
  set text [dicorel::report::signoff_text $figures good.json "make case"]
  list [regexp {\| hot \| 2.00% \(2.00 ps\) \| -4.76% \(-1.00 ps\) \| 4.50% \| 12.00% \|} $text] \
    [regexp {cellx/hot/capacitance/A \| pass \| capacitance is 2 fF} $text] [regexp {verdict was OPEN} $text]
} -result {1 1 1}

test report-2.4 {a missing file, a missing section, a missing figure, a bad name, a truncated file or a zero fails} -body {
  set out {}
  foreach name {absent no_arcs no_ngspice bad_name truncated zero_ngspice} {
    lappend out [error_code {dicorel::report::signoff_figures [file join $signoff_cases $name.json]}]
  }
  set out
} -result {4 1112 1112 1114 1111 1113}

test report-3.1 {a -corners option gives its corners, no option all of them, and an unknown corner fails} -body {
  set keys(-corners) {cold}
  set given [dicorel::option_corners keys]
  set keys(-corners) {hot nokit}
  set bad [error_code {dicorel::option_corners keys}]
  unset keys
  list $given [dicorel::option_corners keys] $bad
} -result {cold {hot cold} 3}

test report-4.1 {the build report sums runs by corner and kind and lists the slowest ten, in either order} -body {
  set seconds [dict create hot/c/full/0001/clk_to_q 4.0 hot/c/full/0002/clk_to_q 2.0 cold/c/full/0001/clk_to_q 9.0 \
                 hot/c/full/0001/setup_rising.rise_constraint 1.0]
  for {set k 1} {$k <= 12} {incr k} {
    dict set seconds hot/c/leakage.$k [expr {0.1*$k}]
  }
  set text [dicorel::report::build_text "made here" {hot cold} {{c none none}} {a.lib} 10 2 \
              [dict create simulated 16 cached 0 seconds $seconds] "commit 0000000"]
  set reversed [dict create]
  foreach name [lreverse [dict keys $seconds]] {
    dict set reversed $name [dict get $seconds $name]
  }
  set again [dicorel::report::build_text "made here" {hot cold} {{c none none}} {a.lib} 10 2 \
               [dict create simulated 16 cached 0 seconds $reversed] "commit 0000000"]
  list [regexp -line {^\| hot \| clk_to_q \| 2 \| 6 \| 3.00 \| 4.0 \|$} $text] \
    [regexp -line {^\| cold \| clk_to_q \| 1 \| 9 \| 9.00 \| 9.0 \|$} $text] \
    [llength [regexp -all -inline -line {^\| [a-z]+/c/\S+ \| [0-9.]+ \|$} $text]] \
    [regexp {slowest runs \| seconds \|\n\|---\|---\|\n\| cold/c/full/0001/clk_to_q \| 9.0 \|\n\| hot/c/full/0001/clk_to_q \| 4.0 \|} $text] \
    [expr {$text eq $again}]
} -result {1 1 10 1 1}

test report-4.2 {a rerun from the cache keeps the report of the build that simulated, of the same note and tree only} -body {
  set dir [test_build_dir report_keep]
  set path [file join $dir build.md]
  set cached {cached 131 simulated 0 seconds {}}
  set simulated {cached 130 simulated 1 seconds {}}
  set missing [dicorel::report::keeps_build_report $path $cached "made by make" "commit abc"]
  dicorel::write_file $path [dicorel::report::build_text "made by make" {hot} {} {x.lib} 10 2 $simulated "commit abc"]
  list $missing [dicorel::report::keeps_build_report $path $cached "made by make" "commit abc"] \
    [dicorel::report::keeps_build_report $path $simulated "made by make" "commit abc"] \
    [dicorel::report::keeps_build_report $path $cached "made by make" "commit abd"] \
    [dicorel::report::keeps_build_report $path $cached "made by make lib" "commit abc"]
} -result {0 1 0 0 0}
