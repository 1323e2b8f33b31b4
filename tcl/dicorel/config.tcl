namespace eval dicorel {
  # Corners of the plan
  variable corners {
    hot  {kit tt_100C_1v80 section tt mismatch tt_mm}
    cold {kit ss_n40C_1v60 section ss mismatch ss_mm}
  }
  variable library sky130_fd_sc_hd
  variable cells {
    sky130_fd_sc_hd__dfxtp_1
    sky130_fd_sc_hd__dfrtp_4
    sky130_fd_sc_hd__dlxtp_1
    sky130_fd_sc_hd__sdfxtp_1
    sky130_fd_sc_hd__edfxtp_1
    sky130_fd_sc_hd__dlclkp_2
    sky130_fd_sc_hd__nand2_1
  }
  variable built_cells {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1}

  # Cells with LVF and the corners whose full build has landed. Every other
  # corner where the cell is written stands in signoff/pending as
  # plan:lvf:CELL/CORNER.
  variable lvf_corners {
    sky130_fd_sc_hd__dfxtp_1 {hot cold}
    sky130_fd_sc_hd__dfrtp_4 {hot}
    sky130_fd_sc_hd__sdfxtp_1 {hot}
  }

  # Built cells left out of a corner's library (cell, then corners). Each
  # stands in signoff/pending with its measured figure until it passes.
  variable left_out {sky130_fd_sc_hd__dfrtp_4 cold}

  # Delay points take periods on a whole ps and stop times on a whole 10 ps,
  # and both on a whole ns for these cells (grain in ps). At dfrtp_4's
  # slowest point (1.5 ns, 0.58 pF) ngspice 45 stops with "Timestep too
  # small" exactly at a hot stop anywhere from 119.0 to 119.5 ns, where 120,
  # 121, 125 and 130 ns run, and the cold period gives edge times of more
  # digits than alterparam prints. edfxtp_1's slowest hot point stopped the
  # same way at its 63.26 ns stop.
  variable schedule_grains {sky130_fd_sc_hd__dfrtp_4 1000 sky130_fd_sc_hd__edfxtp_1 1000}

  # Instances of the test design's direct path, launch to capture
  variable direct_path {u_direct_launch u_direct_latch u_direct_capture}

  # FINDING REPORTS
  # Read by the report writers and by make check-reports
  variable finding_reports {
    per_arc {report reports/per_arc.md target per-arc script scripts/correlate.tcl lib_dir lib
             templates {path_deck arc_stage}}
    per_path {report reports/per_path.md target per-path script scripts/correlate_paths.tcl lib_dir lib
              templates {path_deck clock_path}}
  }

  # MONTE CARLO
  # Sample k of a set is seeded with its base + k. The bases were fixed
  # before any run of their set.
  variable seed_bases {full 1000 ci 5000 settlement 9000 path 13000 study 17000 second 21000}
  variable sample_counts {full 50 reference 1000 ci 50 settlement 1000}

  # Points are index positions counted from 1, and an off-grid position
  # lies at the geometric mean of its two neighbours. The reference points
  # and the four grid points around the off-grid point take the reference
  # sample count. A group marked ci 0 runs in the full build and make lib's
  # seed rule only.
  variable ci_figures {
    sky130_fd_sc_hd__dfxtp_1 {
      delay {pin Q related_pin CLK timing_type rising_edge reference {3 3} off_grid {3.5 3.5}}
      setup {pin D related_pin CLK timing_type setup_rising table rise_constraint reference {1 2}}
      hold {pin D related_pin CLK timing_type hold_rising table rise_constraint reference {1 2}}
    }
    sky130_fd_sc_hd__dfrtp_4 {
      delay {pin Q related_pin CLK timing_type rising_edge reference {3 3}}
      clear {pin Q related_pin RESET_B timing_type clear reference {3 3}}
      recovery {pin RESET_B related_pin CLK timing_type recovery_rising table rise_constraint reference {1 2}}
      setup {pin D related_pin CLK timing_type setup_rising table rise_constraint reference {1 2} ci 0}
      hold {pin D related_pin CLK timing_type hold_rising table rise_constraint reference {1 2} ci 0}
      removal {pin RESET_B related_pin CLK timing_type removal_rising table rise_constraint reference {1 2} ci 0}
    }
    sky130_fd_sc_hd__sdfxtp_1 {
      delay {pin Q related_pin CLK timing_type rising_edge reference {3 3}}
      setup {pin D related_pin CLK timing_type setup_rising table rise_constraint reference {1 2} ci 0}
      hold {pin D related_pin CLK timing_type hold_rising table rise_constraint reference {1 2} ci 0}
      scan_data_setup {pin SCD related_pin CLK timing_type setup_rising table rise_constraint reference {1 2} ci 0}
      scan_data_hold {pin SCD related_pin CLK timing_type hold_rising table rise_constraint reference {1 2} ci 0}
      scan_enable_setup {pin SCE related_pin CLK timing_type setup_rising table rise_constraint reference {1 2} ci 0}
      scan_enable_hold {pin SCE related_pin CLK timing_type hold_rising table rise_constraint reference {1 2} ci 0}
    }
    sky130_fd_sc_hd__edfxtp_1 {
      delay {pin Q related_pin CLK timing_type rising_edge reference {3 3}}
      setup {pin D related_pin CLK timing_type setup_rising table rise_constraint reference {1 2} ci 0}
      hold {pin D related_pin CLK timing_type hold_rising table rise_constraint reference {1 2} ci 0}
      enable_setup {pin DE related_pin CLK timing_type setup_rising table rise_constraint reference {1 2} ci 0}
      enable_hold {pin DE related_pin CLK timing_type hold_rising table rise_constraint reference {1 2} ci 0}
    }
  }
}

# Built cells written at a corner
proc dicorel::written_cells {corner} {
  variable built_cells
  variable left_out
  set out {}
  foreach cell $built_cells {
    if {[dict exists $left_out $cell] && $corner in [dict get $left_out $cell]} { continue }
    lappend out $cell
  }
  return $out
}

# Cells with LVF at some corner, all built
proc dicorel::sigma_cells {} {
  variable built_cells
  variable lvf_corners
  if {[llength $lvf_corners] % 2} {
    dicorel::fail 5 "lvf_corners is not a list of cells and corners"
  }
  dict for {cell corners} $lvf_corners {
    if {$cell ni $built_cells} {
      dicorel::fail 5 "$cell carries LVF (lvf_corners) but is not built (built_cells)"
    }
    if {$corners eq ""} {
      dicorel::fail 5 "$cell is listed in lvf_corners with no corner"
    }
    foreach corner $corners {
      corner $corner
    }
  }
  return [dict keys $lvf_corners]
}

# Does the cell carry LVF at the corner, where it is written
proc dicorel::carries_lvf {cell corner} {
  variable lvf_corners
  sigma_cells
  return [expr {[dict exists $lvf_corners $cell] && $corner in [dict get $lvf_corners $cell]
                && $cell in [written_cells $corner]}]
}

proc dicorel::lvf_cells_at {corner} {
  return [lmap cell [sigma_cells] {expr {[carries_lvf $cell $corner] ? $cell : [continue]}}]
}

proc dicorel::pdk_root {} {
  global env
  if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    dicorel::fail 1 "PDK_ROOT is not set"
  }
  set root [file join $env(PDK_ROOT) sky130A]
  if {![file isdirectory $root]} {
    dicorel::fail 2 "no sky130A kit under PDK_ROOT ($env(PDK_ROOT))"
  }
  return $root
}

proc dicorel::corner {name {key ""}} {
  variable corners
  if {![dict exists $corners $name]} {
    dicorel::fail 3 "unknown corner '$name' (known: [dict keys $corners])"
  }
  if {$key eq ""} {
    return [dict get $corners $name]
  }
  return [dict get $corners $name $key]
}

proc dicorel::kit_liberty {corner} {
  variable library
  set kit [corner $corner kit]
  return [file join [pdk_root] libs.ref $library lib ${library}__$kit.lib]
}

proc dicorel::model_library {} {
  return [file join [pdk_root] libs.tech combined sky130.lib.spice]
}

proc dicorel::build_dir {} {
  variable root
  global env
  if {[info exists env(DICOREL_BUILD)] && $env(DICOREL_BUILD) ne ""} {
    return [file normalize $env(DICOREL_BUILD)]
  }
  return [file join $root build]
}

proc dicorel::read_file {path} {
  if {![file readable $path]} {
    dicorel::fail 4 "cannot read $path"
  }
  set f [open $path r]
  set text [read $f]
  close $f
  return $text
}

# Rows of a tab-separated file under a fixed header, each as its line
# number and a dict by column
proc dicorel::tsv_records {text path columns header_code row_code} {
  set lines [split [string trimright $text \n] \n]
  if {[lindex $lines 0] ne [join $columns \t]} {
    dicorel::fail $header_code "$path line 1: columns are not [join $columns {, }]"
  }
  set out {}
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set fields [split $line \t]
    if {[llength $fields] != [llength $columns]} {
      dicorel::fail $row_code "$path line $number has [llength $fields] fields where the columns need [llength $columns]"
    }
    set record [dict create]
    foreach column $columns value $fields {
      dict set record $column $value
    }
    lappend out $number $record
  }
  return $out
}

# Written under a temporary name and renamed, so a killed run leaves no part file.
proc dicorel::write_file {path text} {
  file mkdir [file dirname $path]
  set tmp $path.tmp[pid]
  set f [open $tmp w]
  puts -nonewline $f $text
  close $f
  file rename -force $tmp $path
}
