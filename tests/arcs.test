source [file join [file dirname [info script]] common.tcl]

set arcs_cases [file join $::cases arcs]

proc arcs_case {name} {
  return [file join $::arcs_cases $name]
}

proc row_of {sta ngspice {edge rise} {instance flop}} {
  return [dicorel::arcs::row [dict create corner hot library sky130_fd_sc_hd__tt_100C_1v80 \
    instance $instance cell sky130_fd_sc_hd__dfxtp_1 from_pin CLK to_pin Q edge $edge \
    load_ff 3.2 sta_ps $sta ngspice_ps $ngspice]]
}

proc errors_of {rows} {
  set out {}
  foreach row $rows {
    lappend out [format %.2f [dict get $row error_pct]]
  }
  return $out
}

################################################################
# REPORT_DCALC PARSER

test arcs-1.1 {dfxtp_1 CLK to Q gives both edges with the values of its text} -body {
  set records [dicorel::arcs::read_dcalc [arcs_case dfxtp_1_clk_q.txt]]
  set out [llength $records]
  foreach record $records {
    lappend out [dict get $record to_edge]
    foreach key {input_net_transition total_output_net_capacitance delay_table_value delay slew driver_waveform_slew} {
      lappend out [dict get $record $key]
    }
  }
  lappend out [dict get [lindex $records 0] library] [dict get [lindex $records 0] cell] \
    [dict get [lindex $records 0] sense] [dict get [lindex $records 0] type] \
    [dict get [lindex $records 0] from_pin] [dict get [lindex $records 0] from_edge] \
    [dict get [lindex $records 0] line]
} -result {2 rise 0.0 0.002 0.2797 0.2797 0.0366 0.0366 fall 0.0 0.002 0.2762 0.2762 0.0263 0.0263 sky130_fd_sc_hd__tt_100C_1v80 sky130_fd_sc_hd__dfxtp_1 non_unate {Reg Clk to Q} CLK rise 5}

test arcs-1.2 {every fixture of a delay arc parses, with its arc type and edges} -body {
  set out {}
  foreach name {nand2_1_a_y dfrtp_4_reset_b_q dlxtp_1_d_q dlxtp_1_gate_q dlclkp_2_clk_gclk} {
    set edges {}
    foreach record [dicorel::arcs::read_dcalc [arcs_case $name.txt]] {
      lappend edges "[dict get $record from_pin] [dict get $record from_edge] [dict get $record to_pin] [dict get $record to_edge]"
    }
    lappend out [list [dict get $record type] $edges]
  }
  set out
} -result {{combinational {{A rise Y fall} {A fall Y rise}}} {{Reg Set/Clr} {{RESET_B fall Q fall}}} {{Latch D to Q} {{D rise Q rise} {D fall Q fall}}} {{Latch En to Q} {{GATE rise Q rise} {GATE rise Q fall}}} {combinational {{CLK rise GCLK rise} {CLK fall GCLK fall}}}}

test arcs-1.3 {constraint arcs give their check, slews and the ideal clock} -body {
  set out {}
  foreach record [dicorel::arcs::read_dcalc [arcs_case checks.txt]] {
    lappend out [list [dict get $record type] [dict get $record to_pin] [dict get $record to_edge] \
                   [dict get $record related_pin_transition] [dict get $record ideal_clock] \
                   [dict get $record constrained_pin_transition] [dict get $record check] \
                   [dict exists $record delay] [dict get $record sense]]
  }
  set out
} -result {{setup D rise 0.0 1 0.0726 0.0681 0 {}} {setup D fall 0.0 1 0.065 0.1172 0 {}} {hold D rise 0.0 1 0.0681 -0.0434 0 {}} {hold D fall 0.0 1 0.0618 -0.0607 0 {}} {removal RESET_B rise 0.0 1 0.1 0.3189 0 {}} {recovery RESET_B rise 0.0 1 0.1 -0.1882 0 {}}}

test arcs-1.4 {parasitics give the pi model, whose C1 + C2 is the load of the row} -body {
  set records [dicorel::arcs::read_dcalc [arcs_case spef.txt]]
  set nand [lindex $records 0]
  set row [dicorel::arcs::dcalc_row $nand hot nand 110.0]
  set lumped [dicorel::arcs::dcalc_row [lindex [dicorel::arcs::read_dcalc [arcs_case nand2_1_a_y.txt]] 0] hot nand 110.0]
  list [llength $records] [dict get $nand pi_c2] [dict get $nand pi_c1] [dict get $nand ceff] \
    [format %.2f [dict get $row load_ff]] [format %.2f [dict get $row sta_ps]] [dict get $row edge] \
    [dict get $row class] [format %.2f [dict get $lumped load_ff]]
} -result {4 0.0035 0.0055 0.009 9.00 103.20 fall combinational 5.50}

test arcs-1.5 {a line of unknown form, a garbled number and a truncated block fail with file and line} -body {
  set out {}
  foreach name {bad_line bad_number bad_truncated} {
    catch {dicorel::arcs::read_dcalc [arcs_case $name.txt]} msg
    lappend out [error_code {dicorel::arcs::read_dcalc [arcs_case $name.txt]}] [regexp -inline {[a-z_]+\.txt(?: line [0-9]+)?} $msg]
  }
  set out
} -result {1201 {{bad_line.txt line 38}} 1203 {{bad_number.txt line 15}} 1204 bad_truncated.txt}

test arcs-1.6 {a header without edges, a line out of place or empty text fails} -body {
  set text [dicorel::read_file [arcs_case nand2_1_a_y.txt]]
  set head [join [lrange [split $text \n] 0 3] \n]
  set swapped [string map {"PVT scale factor = 1.0000\nDelay" "Delay = 0.0809\nPVT scale factor = 1.0000\nDelay"} $text]
  list [error_code {dicorel::arcs::parse_dcalc $head head}] \
    [error_code {dicorel::arcs::parse_dcalc "$head\n$text" twice}] \
    [error_code {dicorel::arcs::parse_dcalc $swapped swapped}] \
    [error_code {dicorel::arcs::parse_dcalc "" empty}] \
    [error_code {dicorel::arcs::read_dcalc [arcs_case no_such.txt]}]
} -result {1204 1204 1202 1205 4}

test arcs-1.7 {a constraint arc gives no delay row} -body {
  error_code {dicorel::arcs::dcalc_row [lindex [dicorel::arcs::read_dcalc [arcs_case checks.txt]] 0] hot flop 100}
} -result 1215

################################################################
# ARC CLASS AND ERROR

test arcs-2.1 {each fixture's arc gets its class, agreeing with its arc type} -body {
  set out {}
  foreach name {nand2_1_a_y dfxtp_1_clk_q dfrtp_4_reset_b_q dlxtp_1_d_q dlxtp_1_gate_q dlclkp_2_clk_gclk} {
    set record [lindex [dicorel::arcs::read_dcalc [arcs_case $name.txt]] 0]
    lappend out [dicorel::arcs::arc_class [dict get $record cell] [dict get $record from_pin] \
                   [dict get $record to_pin] [dict get $record type]]
  }
  set out
} -result {combinational clock_to_q reset latch_d_to_q latch_gate_to_q clock_gate}

test arcs-2.2 {an unknown arc, cell or class, or an arc type that disagrees, fails} -body {
  list [error_code {dicorel::arcs::arc_class sky130_fd_sc_hd__dfxtp_1 D Q}] \
    [error_code {dicorel::arcs::arc_class sky130_fd_sc_hd__mux2_1 A0 X}] \
    [error_code {dicorel::arcs::arc_class sky130_fd_sc_hd__dfrtp_4 CLK RESET_B setup}] \
    [error_code {dicorel::arcs::arc_class sky130_fd_sc_hd__dlclkp_2 CLK GCLK {Reg Clk to Q}}] \
    [error_code {dicorel::arcs::class_name clock}]
} -result {1212 1212 1212 1212 1211}

test arcs-2.3 {STA slower than ngspice gives a positive error, a slower ngspice a negative one} -body {
  set slower_sta [row_of 110 100]
  set slower_ngspice [row_of 100 110]
  list [format %.3f [dict get $slower_sta error_pct]] [format %.3f [dict get $slower_sta error_ps]] \
    [format %.3f [dict get $slower_ngspice error_pct]] [format %.3f [dict get $slower_ngspice error_ps]]
} -result {10.000 10.000 -9.091 -10.000}

test arcs-2.4 {a missing field, a garbled number, a zero ngspice delay or a bad edge fails} -body {
  set fields [dict create corner hot library sky130_fd_sc_hd__tt_100C_1v80 instance flop \
    cell sky130_fd_sc_hd__dfxtp_1 from_pin CLK to_pin Q edge rise load_ff 3.2 sta_ps 100 ngspice_ps 90]
  list [error_code {dicorel::arcs::row [dict remove $fields ngspice_ps]}] \
    [error_code {dicorel::arcs::row [dict replace $fields sta_ps 1O0]}] \
    [error_code {dicorel::arcs::row [dict replace $fields ngspice_ps 0]}] \
    [error_code {dicorel::arcs::row [dict replace $fields edge up]}] \
    [dict get [dicorel::arcs::row $fields] class]
} -result {1213 1203 1214 1213 clock_to_q}

test arcs-2.5 {a garbled row of a rows file fails with its line} -body {
  catch {dicorel::arcs::read_rows [arcs_case bad_rows.tsv]} msg
  list [error_code {dicorel::arcs::read_rows [arcs_case bad_rows.tsv]}] [regexp {bad_rows.tsv line 3: sta_ps is not a number \(9O\)} $msg]
} -result {1203 1}

test arcs-2.6 {a bad edge is named in its message, after the row's place when there is one} -body {
  set fields [dict create corner hot library sky130_fd_sc_hd__tt_100C_1v80 instance flop \
    cell sky130_fd_sc_hd__dfxtp_1 from_pin CLK to_pin Q edge up load_ff 3.2 sta_ps 100 ngspice_ps 90]
  catch {dicorel::arcs::row $fields} bare
  catch {dicorel::arcs::row $fields "rows.tsv line 4"} placed
  list $bare $placed
} -result {{dicorel-1213: edge 'up' is neither rise nor fall} {dicorel-1213: rows.tsv line 4: edge 'up' is neither rise nor fall}}

test arcs-2.7 {a load of 0 fF is read and a negative load fails with its line} -body {
  set out {}
  foreach row [dicorel::arcs::read_rows [arcs_case zero_load.tsv]] {
    lappend out [dict get $row load_ff] [format %.2f [dict get $row error_pct]]
  }
  catch {dicorel::arcs::read_rows [arcs_case negative_load.tsv]} msg
  lappend out [error_code {dicorel::arcs::read_rows [arcs_case negative_load.tsv]}] \
    [regexp -inline {negative_load.tsv line .*} $msg]
} -result {0.0 -4.00 0.0 4.00 1214 {{negative_load.tsv line 3: ngspice delay must be positive and load not negative (50.0 ps, -0.01 fF)}}}

################################################################
# HISTOGRAMS, MISSES, MEDIANS

# rows.tsv has ngspice at 100 ps, so each error in % is STA less 100.
# Combinational fall: -12 -10 -5 -3 0 1.5 2 10 11. Clock to Q rise: -1 4 5,
# and 0.33 from our library. Clock to Q fall: 7.
test arcs-3.1 {counts per bin, a value on a bin edge counted in the bin above} -body {
  dicorel::arcs::histograms [dicorel::arcs::read_rows [arcs_case rows.tsv]]
} -result {{combinational fall {1 1 2 0 2 1 0 2}} {clock_to_q rise {0 0 0 1 1 1 1 0}} {clock_to_q fall {0 0 0 0 0 0 1 0}}}

test arcs-3.2 {bin edges sit at -10 -5 -2 0 2 5 10} -body {
  set out {}
  foreach pct {-10.001 -10 -5.001 -5 -2 -0.001 0 1.999 2 5 9.999 10} {
    lappend out [dicorel::arcs::bin_of $pct]
  }
  list $out [dicorel::arcs::bin_labels]
} -result {{0 1 1 2 3 3 4 4 5 6 6 7} {{< -10} {-10 to -5} {-5 to -2} {-2 to 0} {0 to 2} {2 to 5} {5 to 10} {>= 10}}}

test arcs-3.3 {a miss passes both 5% and 2 ps, and a row on either limit is no miss} -body {
  set rows [list [row_of 104.99 100 rise a] [row_of 105.01 100 rise b] [row_of 94.99 100 rise c] \
              [row_of 21.99 20 rise d] [row_of 22.01 20 rise e] [row_of 17.99 20 rise f] \
              [row_of 63 60 rise g] [row_of 22 20 rise h]]
  set out {}
  foreach row [dicorel::arcs::misses $rows] {
    lappend out [dict get $row instance]
  }
  set out
} -result {b c e f}

test arcs-3.4 {median and worst per class and edge, in either order} -body {
  set rows [list [row_of 103 100 rise a] [row_of 93 100 rise b] [row_of 105 100 rise c] \
              [row_of 101 100 fall d] [row_of 104 100 fall e]]
  set out {}
  foreach order [list $rows [lreverse $rows]] {
    foreach figure [dicorel::arcs::class_figures $order] {
      lappend out [list [dict get $figure edge] [dict get $figure count] [format %.2f [dict get $figure median_pct]] \
                     [dict get $figure worst instance] [format %.2f [dict get $figure worst error_pct]]]
    }
  }
  set out
} -result {{rise 3 3.00 b -7.00} {fall 2 2.50 e 4.00} {rise 3 3.00 b -7.00} {fall 2 2.50 e 4.00}}

test arcs-3.5 {the report holds a section per library, kit first, with misses and figures} -body {
  set text [dicorel::arcs::report_text [dicorel::arcs::read_rows [arcs_case rows.tsv]] "make case"]
  list [regexp {Made by `make case`} $text] \
    [expr {[string first "## hot, sky130_fd_sc_hd__tt_100C_1v80 (kit)" $text] < [string first "## hot, dicorel_tt_100C_1v80 (ours)" $text]}] \
    [regexp {\| u1 \(nand2_1\) \| 5.50 \| A to Y \| fall \| 88.0 \| 100.0 \| -12.00 \|} $text] \
    [regexp {\| clock to Q \| fall \| 0 \| 0 \| 0 \| 0 \| 0 \| 0 \| 1 \| 0 \|} $text] \
    [regexp {\| u9 \(nand2_1\) \| A to Y \| fall \| 11.00 \| 11.0 \|} $text] \
    [regexp {\| combinational \| fall \| 9 \| 0.00 \| -12.00 \| -12.0 \| u1 A to Y \|} $text] \
    [regexp {No arc misses} $text]
} -result {1 1 1 1 1 1 1}

test arcs-3.6 {plot paths under the package root are given from it, others in full} -body {
  set root $dicorel::root
  set plots [dict create "hot sky130_fd_sc_hd__tt_100C_1v80" [list [file join $root build arcs hot_kit_combinational_fall.png] \
    /tmp/arcs/hot_kit_clock_to_q_rise.png ${root}_copy/hot_kit_clock_to_q_fall.png]]
  set text [dicorel::arcs::report_text [dicorel::arcs::read_rows [arcs_case rows.tsv]] "make case" $plots]
  regexp -all -inline -line {^Plots:.*$} $text
} -result [list "Plots: `build/arcs/hot_kit_combinational_fall.png` `/tmp/arcs/hot_kit_clock_to_q_rise.png` `${dicorel::root}_copy/hot_kit_clock_to_q_fall.png`"]

################################################################
# PLOTS

set arcs_build [test_build_dir arcs]
set arcs_path $::env(PATH)

proc fake_gnuplot {dir script} {
  file mkdir $dir
  set program [file join $dir gnuplot]
  dicorel::write_file $program "#!/bin/sh\n$script\n"
  file attributes $program -permissions 0755
}

test arcs-4.1 {a histogram is drawn as a PNG} -body {
  set png [file join $arcs_build hot_kit_clock_to_q_rise.png]
  dicorel::arcs::plot_histogram {1 0 2 5 3 0 0 1} "hot kit: clock to Q, rise" $png
  set f [open $png rb]
  set signature [read $f 8]
  close $f
  list [expr {$signature eq "\x89PNG\r\n\x1a\n"}] [expr {[file size $png] > 1000}]
} -result {1 1}

test arcs-4.2 {a PNG per class and edge under the given folder} -body {
  set files [dicorel::arcs::plot_histograms [dicorel::arcs::histograms [dicorel::arcs::read_rows [arcs_case rows.tsv]]] \
               [file join $arcs_build plots] hot_kit]
  set out {}
  foreach file $files {
    lappend out [file tail $file] [file exists $file]
  }
  set out
} -result {hot_kit_combinational_fall.png 1 hot_kit_clock_to_q_rise.png 1 hot_kit_clock_to_q_fall.png 1}

test arcs-4.3 {gnuplot missing from PATH fails} -body {
  file mkdir [file join $arcs_build empty]
  set ::env(PATH) [file join $arcs_build empty]
  error_code {dicorel::arcs::plot_histogram {0 0 0 1 0 0 0 0} missing [file join $arcs_build missing.png]}
} -cleanup {
  set ::env(PATH) $arcs_path
} -result 1221

test arcs-4.4 {a gnuplot that fails, or that writes no PNG, fails} -body {
  fake_gnuplot [file join $arcs_build failing] "echo 'line 1: unknown command' >&2; exit 1"
  fake_gnuplot [file join $arcs_build silent] "exit 0"
  set ::env(PATH) [file join $arcs_build failing]:$arcs_path
  set failing [error_code {dicorel::arcs::plot_histogram {0 0 0 1 0 0 0 0} failing [file join $arcs_build failing.png]}]
  set ::env(PATH) [file join $arcs_build silent]:$arcs_path
  set silent [error_code {dicorel::arcs::plot_histogram {0 0 0 1 0 0 0 0} silent [file join $arcs_build silent.png]}]
  list $failing $silent
} -cleanup {
  set ::env(PATH) $arcs_path
} -result {1222 1223}

test arcs-4.5 {the y axis runs to one above the tallest bar, with a tick per arc below 10 arcs and a tenth of the top, rounded up, from 10} -body {
  set out {}
  foreach {name counts} {empty {0 0 0 0 0 0 0 0} short {1 0 2 5 3 0 0 1} tall {0 3 12 25 7 0 0 0}} {
    dicorel::arcs::plot_histogram $counts "hot kit: $name" [file join $arcs_build axis_$name.png]
    lappend out {*}[regexp -all -inline -line {^set y(?:range|tics) .*$} [dicorel::read_file [file join $arcs_build axis_$name.gp]]]
  }
  set out
} -result {{set yrange [0:2]} {set ytics 1} {set yrange [0:6]} {set ytics 1} {set yrange [0:26]} {set ytics 3}}

test arcs-4.6 {a gnuplot that fails gives its own error text} -body {
  fake_gnuplot [file join $arcs_build failing] "echo 'line 1: unknown command' >&2; exit 1"
  set ::env(PATH) [file join $arcs_build failing]:$arcs_path
  catch {dicorel::arcs::plot_histogram {0 0 0 1 0 0 0 0} failing [file join $arcs_build failing.png]} message
  lindex [split [regsub { on \S+/} $message " on "] \n] 0
} -cleanup {
  set ::env(PATH) $arcs_path
} -result {dicorel-1222: gnuplot failed on failing.gp: line 1: unknown command}

# Text on stderr alone must not fail a plot, as gnuplot prints warnings there.
test arcs-4.7 {a gnuplot that warns on stderr and writes its PNG passes} -body {
  fake_gnuplot [file join $arcs_build warning] "echo 'warning: font not found' >&2; exec [dicorel::arcs::gnuplot] \"\$@\""
  set ::env(PATH) [file join $arcs_build warning]:$arcs_path
  set png [file join $arcs_build warning.png]
  expr {[dicorel::arcs::plot_histogram {0 0 0 1 0 0 0 0} warning $png] eq $png && [file size $png] > 1000}
} -cleanup {
  set ::env(PATH) $arcs_path
} -result 1

################################################################
# CSV

test arcs-5.1 {the CSV has a header with units and one line a row, values as the report gives them} -body {
  set text [dicorel::arcs::csv_text [list [row_of 102.0 100.0] [row_of 95.0 100.0 fall]]]
  split [string trimright $text \n] \n
} -result {corner,library,instance,cell,from_pin,to_pin,edge,class,load_fF,report_dcalc_ps,ngspice_ps,error_pct,error_ps hot,sky130_fd_sc_hd__tt_100C_1v80,flop,sky130_fd_sc_hd__dfxtp_1,CLK,Q,rise,clock_to_q,3.2000,102.0000,100.0000,2.0000,2.0000 hot,sky130_fd_sc_hd__tt_100C_1v80,flop,sky130_fd_sc_hd__dfxtp_1,CLK,Q,fall,clock_to_q,3.2000,95.0000,100.0000,-5.0000,-5.0000}

test arcs-5.2 {a field with a comma fails by name} -body {
  error_code {dicorel::arcs::csv_text [list [dict replace [row_of 102.0 100.0] instance "a,b"]]}
} -result 1218
