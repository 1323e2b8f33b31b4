source [file join [file dirname [info script]] common.tcl]

set hot_header [dicorel::liberty::read_header [dicorel::kit_liberty hot]]

proc failure {script} {
  if {[catch {uplevel 1 $script} msg opts]} {
    return [list [lindex [dict get $opts -errorcode] 1] $msg]
  }
  return ok
}

proc header_with {header name value} {
  dict set header $name $value
  return $header
}

################################################################
# FALL SLEW THRESHOLDS

# The kit's share is 0.599999988 and the limit is 0.1% of it, so 0.06
# points on a threshold lies just on the limit.
test liberty-1.1 {fall thresholds 0.061 points wide of the waveform fail, naming the file and the fall edge} -body {
  list [failure {dicorel::char::ramp_share [header_with $hot_header slew_upper_threshold_pct_fall 80.061]}] \
    [failure {dicorel::char::ramp_share [header_with $hot_header slew_lower_threshold_pct_fall 20.061]}]
} -match glob -result {{605 {*sky130_fd_sc_hd__tt_100C_1v80.lib: driver waveform share 0.599999988* disagrees with the fall slew thresholds (20.000000000 to 80.061 % give 0.60061*)}} {605 {*sky130_fd_sc_hd__tt_100C_1v80.lib: *disagrees with the fall slew thresholds (20.061 to 80.00000000 % give 0.59939*)}}}

test liberty-1.2 {fall thresholds 0.059 points wide of the waveform pass with the waveform's share} -body {
  list [format %.9f [dicorel::char::ramp_share [header_with $hot_header slew_upper_threshold_pct_fall 80.059]]] \
    [format %.9f [dicorel::char::ramp_share [header_with $hot_header slew_lower_threshold_pct_fall 20.059]]]
} -result {0.599999988 0.599999988}

test liberty-1.3 {rise thresholds off with fall thresholds in place fail as rise} -body {
  failure {dicorel::char::ramp_share [header_with $hot_header slew_upper_threshold_pct_rise 80.061]}
} -match glob -result {605 {*disagrees with the rise slew thresholds (*}}

test liberty-1.4 {a missing or garbled fall threshold or derate fails} -body {
  list [error_code {dicorel::char::ramp_share [dict remove $hot_header slew_lower_threshold_pct_fall]}] \
    [error_code {dicorel::char::ramp_share [header_with $hot_header slew_upper_threshold_pct_fall eighty]}] \
    [error_code {dicorel::char::ramp_share [header_with $hot_header slew_derate_from_library 0]}]
} -result {609 609 609}

################################################################
# TABLE AXES FROM THE TEMPLATES

set normal_file [file join $::cases liberty normal.lib]
set swapped_file [file join $::cases liberty swapped.lib]
set bad_file [file join $::cases liberty bad_templates.lib]

proc fixture_table {file pin timing_type table} {
  set cell [dicorel::liberty::read_cell $file small_flop]
  dict remove [dicorel::liberty::find_table $cell $pin CLK $timing_type $table] template
}

# Every table of the fixtures, by pin, timing type and name
set fixture_tables {
  {CLK min_pulse_width rise_constraint}
  {D setup_rising rise_constraint}
  {Q rising_edge cell_rise}
  {Q rising_edge cell_fall}
}

test liberty-2.1 {tables under templates in the usual order come back as written} -body {
  lmap entry $fixture_tables {fixture_table $normal_file {*}$entry}
} -result {{index_1 {0.01 0.5} values {{0.21 0.37}}} {index_1 {0.01 0.5} index_2 {0.02 0.3 1.2} values {{0.11 0.13 0.17} {0.19 0.23 0.29}}} {index_1 {0.01 0.5} index_2 {0.001 0.01 0.1} values {{0.31 0.37 0.41} {0.43 0.47 0.53}}} {index_1 {0.01 0.5} index_2 {0.001 0.01 0.1} values {{0.59 0.61 0.67} {0.71 0.73 0.79}}}}

test liberty-2.2 {tables under templates with swapped variables come back as the usual ones} -body {
  set differ {}
  foreach entry $fixture_tables {
    if {[fixture_table $swapped_file {*}$entry] ne [fixture_table $normal_file {*}$entry]} {
      lappend differ $entry
    }
  }
  set differ
} -result {}

test liberty-2.3 {a cell of our own library is oriented by the templates of its file} -body {
  set cell [dicorel::char::committed_cell $swapped_file small_flop]
  dict get [dicorel::liberty::find_table $cell D CLK setup_rising rise_constraint] values
} -result {{0.11 0.13 0.17} {0.19 0.23 0.29}}

test liberty-2.4 {a template variable the timing tables do not use fails, naming the file, line and template} -body {
  set cell [dicorel::liberty::read_cell $bad_file small_flop]
  failure {dicorel::liberty::find_table $cell Q CLK rising_edge cell_rise}
} -match glob -result {119 {*liberty/bad_templates.lib line 11: template delay_power has unknown variable 'input_transition_time' (for cell_rise at line 96)}}

test liberty-2.5 {a template the file does not define fails} -body {
  set cell [dicorel::liberty::read_cell $bad_file small_flop]
  failure {dicorel::liberty::find_table $cell Q CLK rising_edge cell_fall}
} -match glob -result {118 {*liberty/bad_templates.lib line 102: cell_fall names template delay_9x9, which the file does not define}}

test liberty-2.6 {a delay table under a constraint template fails} -body {
  set cell [dicorel::liberty::read_cell $bad_file small_flop]
  failure {dicorel::liberty::find_table $cell Q CLK rising_edge rise_transition}
} -match glob -result {120 {*liberty/bad_templates.lib line 108: rise_transition is a delay table on input_net_transition, total_output_net_capacitance, but template constraint_2x3 (line 24) has related_pin_transition, constrained_pin_transition}}

test liberty-2.7 {a constraint table under a delay template, and a pulse width table under a 2-D template, fail} -body {
  set cell [dicorel::liberty::read_cell $bad_file small_flop]
  list [error_code {dicorel::liberty::find_table $cell D CLK setup_rising rise_constraint}] \
    [error_code {dicorel::liberty::find_table $cell CLK CLK min_pulse_width rise_constraint}]
} -result {120 120}

test liberty-2.8 {values that do not fit the indices, an index beyond the template and an index from nowhere fail} -body {
  set cell [dicorel::liberty::read_cell $bad_file small_flop]
  list [failure {dicorel::liberty::find_table $cell Q CLK rising_edge fall_transition}] \
    [failure {dicorel::liberty::find_table $cell CLK CLK min_pulse_width fall_constraint}] \
    [failure {dicorel::liberty::find_table $cell D CLK setup_rising fall_constraint}]
} -match glob -result {{121 {*bad_templates.lib line 114: fall_transition: values are not 2 rows of 3, as its indices need}} {121 {*bad_templates.lib line 56: fall_constraint has index_2, but template mpw_2 has no variable_2}} {121 {*bad_templates.lib line 74: fall_constraint has no index_1 and template constraint_bare gives none}}}

test liberty-2.9 {a constraint of a timing type without a known axis order fails} -body {
  set cell [dicorel::liberty::read_cell $bad_file small_flop]
  failure {dicorel::liberty::find_table $cell D CLK skew_rising rise_constraint}
} -match glob -result {123 {*bad_templates.lib line 82: no axis order is known for rise_constraint of a skew_rising group}}

test liberty-2.10 {a template defined twice fails} -body {
  set cell [dicorel::liberty::read_cell [file join $::cases liberty twice.lib] small_flop]
  failure {dicorel::liberty::find_table $cell Q CLK rising_edge cell_rise}
} -match glob -result {122 {*liberty/twice.lib line 14: template delay_2x3 is defined again (first at line 7)}}

test liberty-2.11 {a cell node without its file name fails} -body {
  set cell [lrange [dicorel::liberty::read_cell $normal_file small_flop] 0 4]
  error_code {dicorel::liberty::find_table $cell Q CLK rising_edge cell_rise}
} -result 124

################################################################
# KIT AND COMMITTED TABLES

# Each table as the file writes it, from the raw timing groups
proc unoriented_differences {cell} {
  set differ {}
  set count 0
  foreach pin {CLK D Q} {
    foreach group [dicorel::liberty::timing_groups $cell $pin] {
      dict for {name raw} [dict get $group tables] {
        set found [dicorel::liberty::find_table $cell $pin [dict get $group related_pin] \
                     [dict get $group timing_type] $name]
        incr count
        foreach key {template index_1 index_2 values} {
          if {[dict exists $raw $key] != [dict exists $found $key]
              || ([dict exists $raw $key] && [dict get $raw $key] ne [dict get $found $key])} {
            lappend differ "$pin [dict get $group timing_type] $name $key"
          }
        }
      }
    }
  }
  list $count $differ
}

foreach corner {hot cold} {
  test liberty-3.1-$corner "the kit's dfxtp_1 tables come back as the file writes them ($corner)" -body {
    unoriented_differences [dicorel::liberty::read_cell [dicorel::kit_liberty $corner] sky130_fd_sc_hd__dfxtp_1]
  } -result {10 {}}
}

# Ten nominal tables and eight sigma table names: four of CLK to Q, and
# ocv_sigma_rise_constraint and ocv_sigma_fall_constraint of setup and of
# hold, where early and late share a name.
foreach name {dicorel_tt_100C_1v80 dicorel_ss_n40C_1v60} {
  test liberty-3.2-$name "our committed dfxtp_1 tables come back as the file writes them ($name)" -body {
    set file [file join $dicorel::root lib $name.lib]
    unoriented_differences [dicorel::char::committed_cell $file sky130_fd_sc_hd__dfxtp_1]
  } -result {18 {}}
}
