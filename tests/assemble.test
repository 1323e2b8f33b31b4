source [file join [file dirname [info script]] common.tcl]

set assemble_context [dicorel::char::cell_context [dicorel::char::context hot] sky130_fd_sc_hd__dfxtp_1]
set assemble_jobs [dicorel::char::cell_jobs $assemble_context]

################################################################
# SYNTHETIC RESULTS

# Each measure of job n at place m in its expect list reads (1000 n + m)
# times 1e-17, so no two measures of the cell are equal. Bracket ends are
# whole ps at 1000 n + m, and each hi follows its lo, so every bracket is
# closed. Charge and supply current are drawn from their sources, so those
# are negative, and Q holds the level of its leakage state at every
# reading (state times 100 plus the gmin's place).
proc synthetic_value {job number place name vdd} {
  set value [expr {(1000*$number + $place)*1e-17}]
  switch -glob -- $name {
    lo_* - hi_* {
      return [expr {1000*$number + $place}]
    }
    rise_charge - supply_current_* {
      return [expr {-$value}]
    }
    q_* {
      set state [expr {[string range $name 2 end]/100}]
      return [expr {[lindex [dict get $job q_levels] [expr {$state - 1}]]*$vdd}]
    }
  }
  return $value
}

proc synthetic_results {jobs vdd} {
  set results [dict create]
  set number 0
  foreach job $jobs {
    incr number
    set measures [dict create]
    set place 0
    foreach name [dict get $job expect] {
      incr place
      dict set measures $name [list [synthetic_value $job $number $place $name $vdd]]
    }
    dict set results [dict get $job name] $measures
  }
  return $results
}

set assemble_results [synthetic_results $assemble_jobs [dict get $assemble_context vdd]]
set assemble_cell [dicorel::char::cell_result $assemble_context $assemble_jobs $assemble_results]

proc job_named {what} {
  foreach job $::assemble_jobs {
    if {[lindex [split [dict get $job name] /] end] eq $what} {
      return $job
    }
  }
  error "no job $what"
}

proc job_results {what} {
  dict get $::assemble_results [dict get [job_named $what] name]
}

proc pin_timing {pin} {
  foreach entry [dict get $::assemble_cell pins] {
    if {[dict get $entry name] eq $pin} {
      return [dict get $entry timing]
    }
  }
  error "no pin $pin"
}

# Groups of a pin's timing with this timing type
proc groups_of {pin timing_type} {
  set out {}
  foreach group [pin_timing $pin] {
    if {[dict get $group timing_type] eq $timing_type} {
      lappend out $group
    }
  }
  return $out
}

proc same_numbers {a b} {
  if {[llength $a] != [llength $b]} {
    return 0
  }
  foreach x $a y $b {
    if {[llength $x] != [llength $y]} {
      return 0
    }
    foreach u $x v $y {
      if {abs($u - $v) > 1e-9*abs($v)} {
        return 0
      }
    }
  }
  return 1
}

# The tables of a D group that differ from their own job's table
proc constraint_mismatches {timing_type} {
  set groups [groups_of D $timing_type]
  if {[llength $groups] != 1} {
    return "[llength $groups] $timing_type groups"
  }
  set group [lindex $groups 0]
  set differ {}
  if {[dict get $group related_pin] ne "CLK"} {
    lappend differ related_pin
  }
  foreach table {rise_constraint fall_constraint} {
    set job [job_named $timing_type.$table]
    set want [dicorel::char::constraint_table $job [job_results $timing_type.$table]]
    if {![dict exists $group tables $table]
        || [dict get $group tables $table index_1] ne [dict get $want index_1]
        || [dict get $group tables $table index_2] ne [dict get $want index_2]
        || ![same_numbers [dict get $group tables $table values] [dict get $want values]]} {
      lappend differ $table
    }
  }
  return $differ
}

################################################################
# CELL ASSEMBLY

test assemble-1.1 {the four constraint jobs give four different tables, so a swap shows} -body {
  set tables {}
  foreach what {setup_rising.rise_constraint setup_rising.fall_constraint
                hold_rising.rise_constraint hold_rising.fall_constraint} {
    lappend tables [dict get [dicorel::char::constraint_table [job_named $what] [job_results $what]] values]
  }
  llength [lsort -unique $tables]
} -result 4

test assemble-1.2 {D holds one setup_rising group from CLK with the setup tables, rise and fall in place} -body {
  constraint_mismatches setup_rising
} -result {}

test assemble-1.3 {D holds one hold_rising group from CLK with the hold tables, rise and fall in place} -body {
  constraint_mismatches hold_rising
} -result {}

test assemble-1.4 {Q holds only the rising_edge CLK group, each table from its own measure} -body {
  set job [job_named clk_to_q]
  set results [job_results clk_to_q]
  set derate [dict get $assemble_context header slew_derate_from_library]
  set groups [pin_timing Q]
  set group [lindex $groups 0]
  set differ [list [llength $groups] [dict get $group timing_type] [dict get $group related_pin]]
  foreach table {cell_rise cell_fall rise_transition fall_transition} {
    set scale [expr {[string match *transition $table] ? 1e9/$derate : 1e9}]
    set want {}
    for {set i 1} {$i <= [llength [dict get $job index_1]]} {incr i} {
      set row {}
      for {set j 1} {$j <= [llength [dict get $job index_2]]} {incr j} {
        lappend row [expr {[lindex [dict get $results ${table}_[expr {100*$i + $j}]] end]*$scale}]
      }
      lappend want $row
    }
    if {![dict exists $group tables $table]
        || [dict get $group tables $table index_1] ne [dict get $job index_1]
        || [dict get $group tables $table index_2] ne [dict get $job index_2]
        || ![same_numbers [dict get $group tables $table values] $want]} {
      lappend differ $table
    }
  }
  set differ
} -result {1 rising_edge CLK}

test assemble-1.5 {CLK holds only min_pulse_width, each table from its own job} -body {
  set groups [pin_timing CLK]
  set group [lindex $groups 0]
  set differ [list [llength $groups] [dict get $group timing_type] [dict get $group related_pin]]
  foreach table {rise_constraint fall_constraint} {
    set want [dicorel::char::pulse_width_table [job_named min_pulse_width.$table] \
                [job_results min_pulse_width.$table]]
    if {![dict exists $group tables $table]
        || [dict get $group tables $table index_1] ne [dict get $want index_1]
        || ![same_numbers [dict get $group tables $table values] [dict get $want values]]} {
      lappend differ $table
    }
  }
  set differ
} -result {1 min_pulse_width CLK}

test assemble-1.6 {D holds no delay group and no delay table} -body {
  set found {}
  foreach group [pin_timing D] {
    if {[dict get $group timing_type] ni {setup_rising hold_rising}} {
      lappend found [dict get $group timing_type]
    }
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
      if {[dict exists $group tables $table]} {
        lappend found $table
      }
    }
  }
  list [llength [pin_timing D]] $found
} -result {2 {}}
