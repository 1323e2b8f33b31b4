namespace eval dicorel {
  # Corners of the plan: name, kit Liberty corner, model section, mismatch section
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
  }
  # Cells that the library holds today
  variable built_cells {sky130_fd_sc_hd__dfxtp_1}

  # MONTE CARLO
  # Sample k of a run set uses seed base + k, the bases fixed here before
  # any run of the set.
  variable seed_bases {full 1000 ci 5000 settlement 9000 path 13000 study 17000 second 21000}
  variable sample_counts {full 50 reference 200 ci 50 settlement 1000}

  # CI figures of each cell, printed by every run. Points are index
  # positions counted from 1; an off-grid position lies at the geometric
  # mean of its two neighbours. The four grid points around the off-grid
  # point and the reference points get the reference sample count.
  variable ci_figures {
    sky130_fd_sc_hd__dfxtp_1 {
      delay {pin Q related_pin CLK timing_type rising_edge reference {3 3} off_grid {3.5 3.5}}
      setup {pin D related_pin CLK timing_type setup_rising table rise_constraint reference {1 2}}
      hold {pin D related_pin CLK timing_type hold_rising table rise_constraint reference {1 2}}
    }
  }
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

# Written under a temporary name and renamed, so a killed run leaves no part file.
proc dicorel::write_file {path text} {
  file mkdir [file dirname $path]
  set tmp $path.tmp[pid]
  set f [open $tmp w]
  puts -nonewline $f $text
  close $f
  file rename -force $tmp $path
}
