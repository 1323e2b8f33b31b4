source [file join [file dirname [info script]] common.tcl]

set writer_dir [test_build_dir writer]

proc failure {script} {
  if {[catch {uplevel 1 $script} msg opts]} {
    return [list [lindex [dict get $opts -errorcode] 1] $msg]
  }
  return ok
}

proc kit_header {corner} {
  dicorel::liberty::read_header [dicorel::kit_liberty $corner]
}

# SYNTHETIC CELL

# Values follow simple made-up formulas, so that every table differs and no
# figure of a shipped library is involved.
proc synthetic_table {index_1 index_2 base} {
  set values {}
  set i 0
  foreach x $index_1 {
    set row {}
    set j 0
    foreach y $index_2 {
      lappend row [format %.6f [expr {$base + 0.5*$x + 3.0*$y + 0.001*(10*$i + $j)}]]
      incr j
    }
    lappend values $row
    incr i
  }
  return [dict create index_1 $index_1 index_2 $index_2 values $values]
}

proc synthetic_1d {index_1 base} {
  set row {}
  foreach x $index_1 {
    lappend row [format %.6f [expr {$base + 0.25*$x}]]
  }
  return [dict create index_1 $index_1 values [list $row]]
}

proc synthetic_cell {} {
  set view [dicorel::cellview::read sky130_fd_sc_hd__dfxtp_1]
  set slews {0.02 0.15 0.9}
  set loads {0.002 0.02 0.12}
  set pins {}
  foreach pin [dict get $view pins] {
    set name [dict get $pin name]
    dict set pin related_power_pin VPWR
    dict set pin related_ground_pin VGND
    set timing {}
    switch -- $name {
      CLK {
        dict set pin capacitance 0.00211
        dict set pin rise_capacitance 0.00222
        dict set pin fall_capacitance 0.00199
        lappend timing [dict create related_pin CLK timing_type min_pulse_width tables [dict create \
          rise_constraint [synthetic_1d $slews 0.31] fall_constraint [synthetic_1d $slews 0.27]]]
      }
      D {
        dict set pin capacitance 0.00177
        dict set pin rise_capacitance 0.00181
        dict set pin fall_capacitance 0.00173
        foreach type {setup_rising hold_rising} base {0.11 -0.05} {
          lappend timing [dict create related_pin CLK timing_type $type tables [dict create \
            rise_constraint [synthetic_table $slews $slews $base] \
            fall_constraint [synthetic_table $slews $slews [expr {$base + 0.02}]]]]
        }
      }
      Q {
        dict set pin function [dict get $view functions Q]
        dict set pin max_capacitance 0.13
        set tables {}
        foreach table {cell_rise cell_fall rise_transition fall_transition} base {0.33 0.36 0.04 0.05} {
          dict set tables $table [synthetic_table $slews $loads $base]
        }
        lappend timing [dict create related_pin CLK timing_type rising_edge timing_sense non_unate tables $tables]
      }
    }
    dict set pin timing $timing
    lappend pins $pin
  }
  return [dict create name sky130_fd_sc_hd__dfxtp_1 area [dict get $view area] \
            pg_pins [dict get $view pg_pins] ff [dict get $view ff] \
            leakage {{when "!CLK&!D&Q" value 1.25} {when "CLK&D&!Q" value 1.75}} \
            cell_leakage_power 1.5 pins $pins]
}

proc pin_index {cell pin_name} {
  set index 0
  foreach pin [dict get $cell pins] {
    if {[dict get $pin name] eq $pin_name} {
      return $index
    }
    incr index
  }
  error "no pin $pin_name"
}

proc with_table {cell pin table key value} {
  set pins [dict get $cell pins]
  set index [pin_index $cell $pin]
  set entry [lindex $pins $index]
  set timing [dict get $entry timing]
  set group [lindex $timing 0]
  dict set group tables $table $key $value
  lset timing 0 $group
  dict set entry timing $timing
  lset pins $index $entry
  dict set cell pins $pins
  return $cell
}

proc without_pin_key {cell pin key} {
  set pins [dict get $cell pins]
  set index [pin_index $cell $pin]
  lset pins $index [dict remove [lindex $pins $index] $key]
  dict set cell pins $pins
  return $cell
}

# RESET CELL

# dfrtp_4 on the tables of synthetic_cell, with a RESET_B input and a clear
# arc to Q that carries sigma for both of its tables
proc synthetic_reset_cell {} {
  set view [dicorel::cellview::read sky130_fd_sc_hd__dfrtp_4]
  set cell [synthetic_cell]
  set slews {0.02 0.15 0.9}
  set loads {0.002 0.02 0.12}
  set reset [dict create name RESET_B direction input clock false related_power_pin VPWR related_ground_pin VGND \
    capacitance 0.00164 rise_capacitance 0.00169 fall_capacitance 0.00158 \
    timing [list [dict create related_pin CLK timing_type recovery_rising tables [dict create \
      rise_constraint [synthetic_table $slews $slews 0.21]]]]]
  set clear [dict create related_pin RESET_B timing_type clear timing_sense positive_unate \
    tables [dict create cell_fall [synthetic_table $slews $loads 0.29] fall_transition [synthetic_table $slews $loads 0.06]] \
    sigma [dict create cell_fall [dict create early_and_late [synthetic_table $slews $loads 0.012]] \
             fall_transition [dict create early_and_late [synthetic_table $slews $loads 0.004]]]]

  set pins [dict get $cell pins]
  set q [pin_index $cell Q]
  set entry [lindex $pins $q]
  dict lappend entry timing $clear
  lset pins $q $entry
  dict set cell pins [linsert $pins $q $reset]
  dict set cell name [dict get $view name]
  dict set cell area [dict get $view area]
  dict set cell ff [dict get $view ff]
  return $cell
}

proc with_ff {cell key value} {
  dict set cell ff $key $value
  return $cell
}

# SCRIPT edits the clear group of Q, held in the variable group.
proc with_clear_group {cell script} {
  set pins [dict get $cell pins]
  set q [pin_index $cell Q]
  set entry [lindex $pins $q]
  set timing [dict get $entry timing]
  set group [lindex $timing end]
  eval $script
  lset timing end $group
  dict set entry timing $timing
  lset pins $q $entry
  dict set cell pins $pins
  return $cell
}

################################################################
# HEADER

foreach corner {hot cold} {
  test writer-header-$corner "header read back equals the kit header ($corner)" -body {
    set kit [kit_header $corner]
    set path [file join $writer_dir header_$corner.lib]
    dicorel::writer::write $path $kit {} "writer.test header"
    set back [lindex [dicorel::writer::read_back $path] 0]
    expr {[dicorel::writer::canonical_header $back] eq [dicorel::writer::canonical_header $kit]}
  } -result 1

  test writer-header-values-$corner "units, thresholds and nominal conditions match ($corner)" -body {
    set kit [kit_header $corner]
    set back [lindex [dicorel::writer::read_back [file join $writer_dir header_$corner.lib]] 0]
    set differ {}
    foreach name {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
                  delay_model default_operating_conditions} {
      if {[dict get $back $name] ne [dict get $kit $name]} {
        lappend differ $name
      }
    }
    foreach name {input_threshold_pct_rise input_threshold_pct_fall
                  output_threshold_pct_rise output_threshold_pct_fall
                  slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                  slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
                  slew_derate_from_library nom_process nom_voltage nom_temperature
                  operating_process operating_voltage operating_temperature} {
      if {[dict get $back $name] != [dict get $kit $name]} {
        lappend differ $name
      }
    }
    lassign [dict get $kit capacitive_load_unit] scale unit
    if {[lindex [dict get $back capacitive_load_unit] 0] != $scale
        || [lindex [dict get $back capacitive_load_unit] 1] ne $unit} {
      lappend differ capacitive_load_unit
    }
    set differ
  } -result {}
}

test writer-library-name {library is named after the kit corner} -body {
  list [dicorel::writer::library_name [kit_header hot]] [dicorel::writer::library_name [kit_header cold]]
} -result {dicorel_tt_100C_1v80 dicorel_ss_n40C_1v60}

test writer-library-name-nokit {a header from another kit fails} -body {
  set header [kit_header hot]
  dict set header library nokit__tt_100C_1v80
  failure {dicorel::writer::library_name $header}
} -match glob -result {805 {*sky130_fd_sc_hd__tt_100C_1v80.lib: library nokit__tt_100C_1v80 is not named sky130_fd_sc_hd__CORNER}}

test writer-header-case-missing {a kit header without slew_lower_threshold_pct_rise fails} -body {
  failure {dicorel::liberty::read_header [file join $::cases writer no_slew_lower.lib]}
} -match glob -result {113 {*writer/no_slew_lower.lib: header has no slew_lower_threshold_pct_rise}}

test writer-header-dict-missing {a header dict without a threshold fails naming it} -body {
  set header [dict remove [kit_header cold] slew_upper_threshold_pct_fall]
  failure {dicorel::writer::library $header {}}
} -match glob -result {802 {*sky130_fd_sc_hd__ss_n40C_1v60.lib: header has no slew_upper_threshold_pct_fall}}

test writer-header-garbled {a threshold that is not a number fails} -body {
  set header [kit_header hot]
  dict set header input_threshold_pct_rise fifty
  failure {dicorel::writer::library $header {}}
} -match glob -result {801 {*: header input_threshold_pct_rise is not a finite number: 'fifty'}}

test writer-header-waveform-shape {a driver waveform row short of its index fails} -body {
  set header [kit_header hot]
  set wave [dict get $header driver_waveform]
  dict set wave values [lreplace [dict get $wave values] end end {0 1.25}]
  dict set header driver_waveform $wave
  failure {dicorel::writer::library $header {}}
} -match glob -result {807 {*header normalized_driver_waveform values row 8 has 2 entries where the indices need 3}}

################################################################
# CELL ROUND TRIP

test writer-cell-round-trip {a cell written and read back equals its dict} -body {
  set cell [synthetic_cell]
  set path [file join $writer_dir cell.lib]
  dicorel::writer::write $path [kit_header hot] [list $cell] "writer.test cell"
  set back [lindex [dicorel::writer::read_back $path] 1]
  list [llength $back] [expr {[dicorel::writer::canonical_cell [lindex $back 0]] eq [dicorel::writer::canonical_cell $cell]}]
} -result {1 1}

test writer-cell-parts {tables, pins, ff and leakage come back in place} -body {
  set cell [lindex [dicorel::writer::read_back [file join $writer_dir cell.lib]] 1 0]
  set q [lindex [dict get $cell pins] 2]
  set d [lindex [dict get $cell pins] 1]
  list [dict get $cell ff] [dict get $q function] \
    [lindex [dict get [lindex [dict get $q timing] 0] tables cell_fall values] 2 1] \
    [dict get [lindex [dict get $d timing] 1] timing_type] \
    [lindex [dict get [lindex [dict get $d timing] 1] tables rise_constraint values] 0 2] \
    [dict get [lindex [dict get $cell leakage] 1] value] [dict get $d rise_capacitance]
} -result {{state IQ state_n IQ_N clocked_on CLK next_state D} IQ 0.891 hold_rising 2.662 1.75 0.00181}

test writer-first-line {the first line names the command} -body {
  set f [open [file join $writer_dir cell.lib]]
  gets $f line
  close $f
  set line
} -result {/* writer.test cell */}

test writer-note-garbled {a note that would close the comment fails} -body {
  failure {dicorel::writer::write [file join $writer_dir bad.lib] [kit_header hot] {} "a */ b"}
} -match glob -result {810 *}

test writer-no-max-capacitance {max_capacitance is not written} -body {
  string first max_capacitance [dicorel::read_file [file join $writer_dir cell.lib]]
} -result -1

test writer-templates {templates carry kind, size and the variables of their kind} -body {
  set text [dicorel::read_file [file join $writer_dir cell.lib]]
  regexp -all -inline {lu_table_template \("([^"]+)"\)} $text
} -result {{lu_table_template ("driver_waveform_template")} driver_waveform_template {lu_table_template ("dicorel_mpw_3_1")} dicorel_mpw_3_1 {lu_table_template ("dicorel_constraint_3x3_1")} dicorel_constraint_3x3_1 {lu_table_template ("dicorel_delay_3x3_1")} dicorel_delay_3x3_1}

# Two delay grids of one size: the one met first takes _1, in either order.
foreach order {first second} {
  test writer-template-count-$order "same size, other indices, $order grid first" -body {
    set cell [synthetic_cell]
    set other [synthetic_table {0.02 0.15 0.9} {0.004 0.04 0.24} 0.2]
    set q [pin_index $cell Q]
    set timing [lindex [dict get $cell pins] $q]
    set group [lindex [dict get $timing timing] 0]
    set second $group
    dict set second timing_type falling_edge
    dict set second tables [dict create cell_rise $other]
    set groups [expr {$order eq "first" ? [list $group $second] : [list $second $group]}]
    dict set timing timing $groups
    set pins [dict get $cell pins]
    lset pins $q $timing
    dict set cell pins $pins
    set text [dicorel::writer::library [kit_header hot] [list $cell]]
    regexp {cell_rise \("([^"]+)"\) \{\s*index_1 \("[^"]*"\);\s*index_2 \("0.004} $text - name
    set name
  } -result [expr {$order eq "first" ? "dicorel_delay_3x3_2" : "dicorel_delay_3x3_1"}]
}

test writer-number-format {numbers keep 10 significant digits} -body {
  list [dicorel::writer::number 0.12345678901234 x] [dicorel::writer::number 1.0000000000 x] \
    [dicorel::writer::number -40.000000000 x] [dicorel::writer::number 2.5e-7 x]
} -result {0.123456789 1 -40 2.5e-07}

test writer-number-non-finite {a value that is not finite fails} -body {
  list [lindex [failure {dicorel::writer::number NaN x}] 0] [lindex [failure {dicorel::writer::number Inf x}] 0] \
    [lindex [failure {dicorel::writer::number "" x}] 0]
} -result {801 801 801}

################################################################
# BAD CELLS

test writer-shape-row-extra {values with one row more than index_1 fail} -body {
  set cell [synthetic_cell]
  set rows [dict get [lindex [dict get [lindex [dict get $cell pins] 2] timing] 0] tables cell_rise values]
  failure {dicorel::writer::library [kit_header hot] [list [with_table $cell Q cell_rise values [concat $rows [list [lindex $rows end]]]]]}
} -match glob -result {807 {*cell sky130_fd_sc_hd__dfxtp_1 pin Q timing from CLK (rising_edge) cell_rise values have 4 rows where the indices need 3}}

test writer-shape-column-short {a row one entry short of index_2 fails} -body {
  set cell [synthetic_cell]
  set rows [dict get [lindex [dict get [lindex [dict get $cell pins] 2] timing] 0] tables fall_transition values]
  lset rows 1 [lrange [lindex $rows 1] 0 end-1]
  failure {dicorel::writer::library [kit_header hot] [list [with_table $cell Q fall_transition values $rows]]}
} -match glob -result {807 {*pin Q timing from CLK (rising_edge) fall_transition values row 2 has 2 entries where the indices need 3}}

test writer-shape-1d {a 1-D pulse width table given two rows fails} -body {
  set cell [synthetic_cell]
  failure {dicorel::writer::library [kit_header hot] [list [with_table $cell CLK rise_constraint values {{1 2 3} {4 5 6}}]]}
} -match glob -result {807 {*pin CLK timing from CLK (min_pulse_width) rise_constraint values have 2 rows where the indices need 1}}

test writer-shape-2d-mpw {a pulse width table with index_2 fails} -body {
  set cell [synthetic_cell]
  failure {dicorel::writer::library [kit_header hot] [list [with_table $cell CLK fall_constraint index_2 {0.1 0.2 0.3}]]}
} -match glob -result {806 {*(min_pulse_width) fall_constraint needs a 1-D table, found 2-D}}

test writer-index-repeated {an index with a repeated point fails} -body {
  set cell [synthetic_cell]
  failure {dicorel::writer::library [kit_header hot] [list [with_table $cell Q cell_rise index_2 {0.002 0.02 0.02}]]}
} -match glob -result {806 {*cell_rise index_2 does not increase strictly (0.02 then 0.02)}}

test writer-table-garbled {a table value that is not a number fails with its row} -body {
  set cell [synthetic_cell]
  failure {dicorel::writer::library [kit_header hot] [list [with_table $cell D rise_constraint values {{1 2 3} {4 x 6} {7 8 9}}]]}
} -match glob -result {801 {*(setup_rising) rise_constraint values row 2 is not a finite number: 'x'}}

test writer-table-wrong-group {a delay table in a constraint group fails} -body {
  set cell [synthetic_cell]
  failure {dicorel::writer::library [kit_header hot] [list [with_table $cell D cell_rise index_1 {0.02 0.15 0.9}]]}
} -match glob -result {808 {*(setup_rising): table cell_rise does not belong to a setup_rising group}}

foreach key {name area pg_pins leakage cell_leakage_power pins} {
  test writer-cell-missing-$key "a cell without $key fails naming it" -body {
    failure {dicorel::writer::library [kit_header hot] [list [dict remove [synthetic_cell] $key]]}
  } -match glob -result "802 {*has no $key}"
}

foreach {pin key} {CLK capacitance D fall_capacitance Q function Q related_power_pin D clock CLK timing} {
  test writer-pin-missing-$pin-$key "pin $pin without $key fails naming it" -body {
    failure {dicorel::writer::library [kit_header hot] [list [without_pin_key [synthetic_cell] $pin $key]]}
  } -match glob -result "802 {*cell sky130_fd_sc_hd__dfxtp_1 pin $pin has no $key}"
}

test writer-timing-missing-related {a timing group without related_pin fails} -body {
  set cell [synthetic_cell]
  set pins [dict get $cell pins]
  set q [lindex $pins 2]
  dict set q timing [list [dict remove [lindex [dict get $q timing] 0] related_pin]]
  lset pins 2 $q
  dict set cell pins $pins
  failure {dicorel::writer::library [kit_header hot] [list $cell]}
} -match glob -result {802 {*pin Q timing has no related_pin}}

test writer-pin-unknown-key {a pin key the writer does not know fails} -body {
  set cell [synthetic_cell]
  set pins [dict get $cell pins]
  lset pins 0 [dict replace [lindex $pins 0] max_transition 1.5]
  dict set cell pins $pins
  failure {dicorel::writer::library [kit_header hot] [list $cell]}
} -match glob -result {808 {*pin CLK: max_transition is not written yet}}

test writer-function-unknown {a function naming an unknown pin fails} -body {
  set cell [synthetic_cell]
  set pins [dict get $cell pins]
  lset pins 2 [dict replace [lindex $pins 2] function IQX]
  dict set cell pins $pins
  failure {dicorel::writer::library [kit_header hot] [list $cell]}
} -match glob -result {804 {*pin Q function names IQX, which is not a pin of the cell*}}

test writer-voltage-name-unknown {a pg_pin outside the voltage_map fails} -body {
  set cell [synthetic_cell]
  set pg [dict get $cell pg_pins]
  lset pg 0 [dict replace [lindex $pg 0] voltage_name VDDX]
  dict set cell pg_pins $pg
  failure {dicorel::writer::library [kit_header hot] [list $cell]}
} -match glob -result {804 {*pg_pin VGND: voltage_name VDDX is not in the voltage_map of *}}

test writer-read-back-garbled {a written file without area fails with its line} -body {
  set text [dicorel::read_file [file join $writer_dir cell.lib]]
  set path [file join $writer_dir no_area.lib]
  dicorel::write_file $path [regsub {\n\s*area : [^\n]*} $text ""]
  failure {dicorel::writer::read_back $path}
} -match glob -result {841 {*no_area.lib line 77: cell sky130_fd_sc_hd__dfxtp_1 has no area}}

test writer-read-back-number {a garbled table value fails with the line of its table} -body {
  set text [dicorel::read_file [file join $writer_dir cell.lib]]
  set path [file join $writer_dir bad_value.lib]
  set start [string first "cell_fall (" $text]
  set at [string first "values (\"" $text $start]
  dicorel::write_file $path [string replace $text [expr {$at + 9}] [expr {$at + 9}] "x"]
  set line [expr {[regexp -all "\n" [string range $text 0 $start]] + 1}]
  set result [failure {dicorel::writer::read_back $path}]
  list [lindex $result 0] [string match "*bad_value.lib line $line: values of cell_fall: not a number: 'x.376'" [lindex $result 1]]
} -result {107 1}

################################################################
# RESET FLIP-FLOP

test writer-clear-round-trip {a clear flip-flop with LVF on its clear arc reads back equal} -body {
  set cell [synthetic_reset_cell]
  set path [file join $writer_dir reset.lib]
  dicorel::writer::write $path [kit_header hot] [list $cell] "writer.test reset"
  set back [lindex [dicorel::writer::read_back $path] 1]
  list [llength $back] [expr {[dicorel::writer::canonical_cell [lindex $back 0]] eq [dicorel::writer::canonical_cell $cell]}]
} -result {1 1}

test writer-clear-text {clear is written inside ff after next_state} -body {
  set text [dicorel::read_file [file join $writer_dir reset.lib]]
  regexp {\n( *ff \([^\}]*\})} $text - group
  set group
} -result {    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }}

test writer-clear-parts {the clear arc keeps its two tables and their sigma} -body {
  set cell [lindex [dicorel::writer::read_back [file join $writer_dir reset.lib]] 1 0]
  set q [lindex [dict get $cell pins] [pin_index $cell Q]]
  set group [lindex [dict get $q timing] end]
  list [dict get $cell ff] [dict get $group timing_type] [dict get $group timing_sense] \
    [dict keys [dict get $group tables]] [dict keys [dict get $group sigma]] \
    [dict keys [dict get $group sigma cell_fall]] \
    [lindex [dict get $group sigma fall_transition early_and_late values] 2 2]
} -result {{state IQ state_n IQ_N clocked_on CLK next_state D clear !RESET_B} clear positive_unate {cell_fall fall_transition} {cell_fall fall_transition} early_and_late 0.836}

test writer-clear-names {a clear on an input is written, on an output or an unknown pin it fails} -body {
  set cell [synthetic_reset_cell]
  list [lindex [failure {dicorel::writer::library [kit_header hot] [list [with_ff $cell clear RESET_B]]}] 0] \
    [failure {dicorel::writer::library [kit_header hot] [list [with_ff $cell clear !Q]]}] \
    [lindex [failure {dicorel::writer::library [kit_header hot] [list [with_ff $cell clear !RESET]]}] 0]
} -match glob -result {ok {804 {*cell sky130_fd_sc_hd__dfrtp_4 ff clear names Q, which is not a pin of the cell (known: CLK, D, RESET_B)}} 804}

test writer-clear-garbled {an empty or quoted clear fails} -body {
  set cell [synthetic_reset_cell]
  list [failure {dicorel::writer::library [kit_header hot] [list [with_ff $cell clear ""]]}] \
    [lindex [failure {dicorel::writer::library [kit_header hot] [list [with_ff $cell clear {!"RESET_B}]]}] 0]
} -match glob -result {{804 {*cell sky130_fd_sc_hd__dfrtp_4 ff clear is not a usable expression: ''}} 804}

test writer-preset-round-trip {a preset in place of the clear is written and reads back} -body {
  set cell [synthetic_reset_cell]
  dict set cell ff [dict remove [dict get $cell ff] clear]
  set cell [with_ff $cell preset !RESET_B]
  set cell [with_clear_group $cell {
    dict set group timing_type preset
    dict set group timing_sense negative_unate
    dict set group tables [dict create cell_rise [dict get $group tables cell_fall]]
    dict set group sigma [dict create cell_rise [dict get $group sigma cell_fall]]
  }]
  set path [file join $writer_dir preset.lib]
  dicorel::writer::write $path [kit_header hot] [list $cell] "writer.test preset"
  set back [lindex [dicorel::writer::read_back $path] 1 0]
  list [dict get $back ff] [expr {[dicorel::writer::canonical_cell $back] eq [dicorel::writer::canonical_cell $cell]}] \
    [regexp {next_state : "D";\n *preset : "!RESET_B";\n *\}} [dicorel::read_file $path]]
} -result {{state IQ state_n IQ_N clocked_on CLK next_state D preset !RESET_B} 1 1}

test writer-clear-and-preset {a flip-flop with both clear and preset fails} -body {
  failure {dicorel::writer::library [kit_header hot] [list [with_ff [synthetic_reset_cell] preset !D]]}
} -match glob -result {808 {*cell sky130_fd_sc_hd__dfrtp_4 ff: clear and preset together are not written yet}}

test writer-clear-ff-unknown-key {an ff key beyond clear and preset fails} -body {
  failure {dicorel::writer::library [kit_header hot] [list [with_ff [synthetic_reset_cell] clear_preset_var1 L]]}
} -match glob -result {808 {*cell sky130_fd_sc_hd__dfrtp_4 ff: clear_preset_var1 is not written yet}}

test writer-clear-one-way {a clear arc with a rise table or a preset arc with a fall table fails} -body {
  set cell [synthetic_reset_cell]
  set rise [with_clear_group $cell {dict set group tables cell_rise [dict get $group tables cell_fall]}]
  set preset [with_clear_group $cell {dict set group timing_type preset}]
  list [failure {dicorel::writer::library [kit_header hot] [list $rise]}] \
    [lindex [failure {dicorel::writer::library [kit_header hot] [list $preset]}] 1]
} -match glob -result {{808 {*pin Q timing from RESET_B (clear): table cell_rise does not belong to a clear group}} {*pin Q timing from RESET_B (preset): table cell_fall does not belong to a preset group}}

test writer-clear-fall-only {a clear arc with cell_fall alone is written} -body {
  set cell [with_clear_group [synthetic_reset_cell] {
    dict set group tables [dict remove [dict get $group tables] fall_transition]
    dict set group sigma [dict remove [dict get $group sigma] fall_transition]
  }]
  set text [dicorel::writer::library [kit_header hot] [list $cell]]
  regexp -all {timing_type : "clear";\n *timing_sense : "positive_unate";\n *cell_fall \(} $text
} -result 1

test writer-clear-no-tables {a clear arc without tables fails} -body {
  failure {dicorel::writer::library [kit_header hot] [list [with_clear_group [synthetic_reset_cell] {
    dict set group tables {}
    dict unset group sigma
  }]]}
} -match glob -result {802 {*pin Q timing from RESET_B (clear) has no tables}}

test writer-clear-sigma {clear sigma for a table the arc lacks, or of the wrong sigma_type, fails} -body {
  set cell [synthetic_reset_cell]
  set other [with_clear_group $cell {dict set group sigma cell_rise [dict get $group sigma cell_fall]}]
  set early [with_clear_group $cell {dict set group sigma cell_fall [dict create early [dict get $group sigma cell_fall early_and_late]]}]
  list [failure {dicorel::writer::library [kit_header hot] [list $other]}] \
    [failure {dicorel::writer::library [kit_header hot] [list $early]}]
} -match glob -result {{811 {*(clear): ocv_sigma_cell_rise has no cell_rise table beside it}} {811 {*(clear): ocv_sigma_cell_fall has sigma_type early, where a delay table takes early_and_late}}}

test writer-clear-read-back-garbled {a clear without its colon fails to read, one without a value fails its check} -body {
  set text [dicorel::read_file [file join $writer_dir reset.lib]]
  set path [file join $writer_dir no_colon.lib]
  dicorel::write_file $path [string map {{clear : "!RESET_B";} {clear "!RESET_B";}} $text]
  set colon [lindex [failure {dicorel::writer::read_back $path}] 0]
  set path [file join $writer_dir no_value.lib]
  dicorel::write_file $path [string map {{clear : "!RESET_B";} {clear : ;}} $text]
  set cell [lindex [dicorel::writer::read_back $path] 1 0]
  list $colon [lindex [failure {dicorel::writer::canonical_cell $cell}] 0]
} -result {106 804}

################################################################
# OPENSTA

# Warnings reach the report, so a string redirect catches them. The case
# library shows that the redirect does catch a warning.
proc read_liberty_quietly {path} {
  sta::redirect_string_begin
  set failed [catch {read_liberty $path} msg]
  set report [sta::redirect_string_end]
  if {$failed} {
    error "read_liberty $path: $msg"
  }
  return $report
}

test writer-sta-control {the redirect catches a Liberty warning} -body {
  string match "*Warning*case_unknown_axis*" [read_liberty_quietly [file join $::cases writer warns.lib]]
} -result 1

foreach corner {hot cold} {
  test writer-sta-reads-$corner "OpenSTA reads a written library without a warning ($corner)" -body {
    set header [kit_header $corner]
    # A name of its own keeps the library apart from any real one in this process.
    dict set header library [dict get $header library]_synthetic
    set path [file join $writer_dir synthetic_$corner.lib]
    dicorel::writer::write $path $header [list [synthetic_cell]] "writer.test synthetic library"
    read_liberty_quietly $path
  } -result {}
}

test writer-sta-cell {the written cell is found by name} -body {
  set names {}
  foreach cell [get_lib_cells */sky130_fd_sc_hd__dfxtp_1] {
    lappend names [get_full_name $cell]
  }
  list [expr {"dicorel_tt_100C_1v80_synthetic/sky130_fd_sc_hd__dfxtp_1" in $names}] \
    [expr {"dicorel_ss_n40C_1v60_synthetic/sky130_fd_sc_hd__dfxtp_1" in $names}]
} -result {1 1}

test writer-sta-arcs {OpenSTA sees the register, its checks and the pulse width} -body {
  sta::redirect_string_begin
  report_lib_cell dicorel_tt_100C_1v80_synthetic/sky130_fd_sc_hd__dfxtp_1
  set report [sta::redirect_string_end]
  set found {}
  foreach text {"Q output function=IQ" "VPWR power" "VGND ground" "Reg Clk to Q" setup hold width} {
    lappend found [expr {[string first $text $report] >= 0}]
  }
  set found
} -result {1 1 1 1 1 1 1}

# In an sta of its own, because a kit library read earlier in this one
# makes OpenSTA compare the cell's timing groups with the kit's.
test writer-sta-clear {OpenSTA reads a written clear flip-flop without a warning and sees its clear arc} -body {
  set header [kit_header hot]
  dict set header library [dict get $header library]_reset
  set path [file join $writer_dir synthetic_reset.lib]
  dicorel::writer::write $path $header [list [synthetic_reset_cell]] "writer.test reset library"
  set script "sta::redirect_string_begin\nread_liberty [list $path]\nset warnings \[sta::redirect_string_end\]\n"
  append script "sta::redirect_string_begin\nreport_lib_cell dicorel_tt_100C_1v80_reset/sky130_fd_sc_hd__dfrtp_4\n"
  append script "dicorel::design::emit \[list \$warnings \[sta::redirect_string_end\]\]\n"
  lassign [dicorel::design::sta_result writer_sta_clear $script] warnings report
  list $warnings [regexp {RESET_B -> Q\n\s+Reg Set/Clr\n\s+v -> v\n} $report] [regexp {CLK -> RESET_B\n\s+recovery\n} $report]
} -result {{} 1 1}

test writer-next-state-reads-state {a next state that reads the stored state is written and reads back; a name beyond the pins and state fails} -body {
  set cell [with_ff [synthetic_reset_cell] next_state {((IQ&!RESET_B)|(D&RESET_B))}]
  set path [file join $writer_dir enable_state.lib]
  dicorel::writer::write $path [kit_header hot] [list $cell] "writer.test enable state"
  set back [lindex [dicorel::writer::read_back $path] 1 0]
  list [dict get $back ff next_state] \
    [lindex [failure {dicorel::writer::library [kit_header hot] [list [with_ff $cell next_state {((IQX&!RESET_B)|D)}]]}] 0]
} -result {((IQ&!RESET_B)|(D&RESET_B)) 804}
