source [file join [file dirname [info script]] common.tcl]

set paths_cases [file join $::cases paths]

################################################################
# PATH REPORT

test paths-1.1 {a path report gives each data arrival point with its pin, edge and slew} -body {
  set paths [dicorel::paths::parse_checks [dicorel::read_file [file join $paths_cases two_paths.txt]] two_paths]
  set out [llength $paths]
  foreach path $paths {
    lappend out [lmap point [dict get $path points] {list [dict get $point pin] [dict get $point edge] [dict get $point slew]}]
  }
  set out
} -result {2 {{clk rise 0.1000} {u_a/CLK rise 0.1000} {u_a/Q rise 0.0595} {g1/A rise 0.0595} {g1/Y fall 0.0519} {u_b/D fall 0.0519}} {{clk fall 0.1000} {u_i/A fall 0.1000} {u_i/Y rise 0.0441} {u_l/GATE rise 0.0441} {u_l/Q fall 0.0250} {u_c/D fall 0.0250}}}

test paths-1.2 {cell arcs along a path are consecutive pins of one instance, with the output's edge} -body {
  set paths [dicorel::paths::parse_checks [dicorel::read_file [file join $paths_cases two_paths.txt]] two_paths]
  list [dicorel::paths::path_arcs [lindex $paths 0]] [dicorel::paths::path_arcs [lindex $paths 1]]
} -result {{{u_a CLK Q rise} {g1 A Y fall}} {{u_i A Y rise} {u_l GATE Q fall}}}

test paths-1.3 {a garbled edge mark and a report cut inside a path fail} -body {
  list [error_code {dicorel::paths::parse_checks [dicorel::read_file [file join $paths_cases garbled_edge.txt]] garbled}] \
    [error_code {dicorel::paths::parse_checks [dicorel::read_file [file join $paths_cases truncated.txt]] truncated}]
} -result {1301 1302}

test paths-1.4 {explicit path arguments start at the startpoint's pin and carry every later edge} -body {
  set paths [dicorel::paths::parse_checks [dicorel::read_file [file join $paths_cases two_paths.txt]] two_paths]
  list [dicorel::paths::explicit_args [lindex $paths 0]] [dicorel::paths::explicit_args [lindex $paths 1]]
} -result {{-from u_a/CLK -rise_through u_a/Q -rise_through g1/A -fall_through g1/Y -fall_to u_b/D} {-from u_l/GATE -fall_through u_l/Q -fall_to u_c/D}}

################################################################
# SIDE PINS FROM CELL FUNCTIONS

test paths-2.1 {side pins that pass D: reset inactive, scan enable off, data enable on, clock gate enabled} -body {
  set kit [dicorel::kit_liberty hot]
  set out {}
  foreach {cell clock inputs} {dfrtp_4 CLK {CLK D RESET_B} sdfxtp_1 CLK {CLK D SCD SCE}
                               edfxtp_1 CLK {CLK D DE} dlclkp_2 CLK {CLK GATE}} {
    set node [dicorel::liberty::read_cell $kit sky130_fd_sc_hd__$cell]
    if {[dicorel::paths::is_clock_gate $node]} {
      lappend out [dicorel::paths::enabling_levels $node $clock "" $inputs]
    } else {
      set data [dicorel::paths::data_pin $node $clock $inputs]
      lappend out $data [dicorel::paths::enabling_levels $node $clock $data $inputs]
    }
  }
  set out
} -result {D {RESET_B 1} D {SCD 0 SCE 0} D {DE 1} {GATE 1}}

test paths-2.2 {a function with an unknown name or operator fails} -body {
  list [dicorel::paths::evaluate "(D&DE) | (IQ&!DE)" {D 1 DE 0 IQ 0} case] \
    [error_code {dicorel::paths::evaluate "D&X" {D 1} case}] \
    [error_code {dicorel::paths::evaluate "D'" {D 1} case}]
} -result {0 1321 1320}

################################################################
# DECKS OF THE HOT CORNER

set paths_dir [test_build_dir paths]
set paths_spef [dicorel::design::make_spef [file join $paths_dir c17_top.spef]]
set paths_setup "package require dicorel\n[dicorel::design::link_script hot -spef $paths_spef]"
set paths_corner [dicorel::paths::corner_decks hot $paths_setup [file join $paths_dir hot] [dicorel::run::jobs]]
set paths_plan [dict get $paths_corner plan]
set paths_setting [dict get $paths_corner setting]

# Path decks and their arcs
proc path_decks {} {
  lmap deck [dict get $::paths_corner decks] {expr {[dict exists $deck path] ? $deck : [continue]}}
}

# First path deck with a stage on a cell of this name
proc deck_on {cell} {
  foreach deck [path_decks] {
    dict for {measure arc} [dict get $deck processed stages] {
      if {[dict get $::paths_setting instances [lindex $arc 0]] eq "sky130_fd_sc_hd__$cell"} {
        return [list $deck [lindex $arc 0]]
      }
    }
  }
  error "no deck has a stage on $cell"
}

test paths-3.1 {every arc is measured, and dropping one path leaves its arcs unmeasured} -body {
  set arcs [lsort [dict keys [dict get $paths_plan arcs]]]
  set own [dict get $paths_plan uncovered]
  set paths [dict get $paths_plan paths]
  set dropped [lreplace $paths 0 0]
  list [dicorel::paths::check_cover $arcs $paths $own] [llength $own] \
    [error_code {dicorel::paths::check_cover $arcs $dropped $own}]
} -result {56 8 1364}

test paths-3.2 {the arcs that no timed path reaches are the latch D to Q, reset and falling clock arcs} -body {
  lsort -unique [lmap arc [dict get $paths_plan uncovered] {dict get $paths_plan arcs $arc role}]
} -result {{Latch D to Q} {Reg Set/Clr} combinational}

test paths-3.3 {every path deck passes the deck check} -body {
  set problems {}
  foreach deck [path_decks] {
    lappend problems {*}[dicorel::paths::check_deck [dict get $deck processed text] [dict get $deck path] \
                           $paths_plan [dict get $paths_setting share]]
  }
  set problems
} -result {}

# An off-path receiver in a stage of a path deck: the instance line of a
# load that is not the stage's own gate
proc off_path_receiver {} {
  foreach deck [path_decks] {
    set text [dict get $deck processed text]
    foreach block [regexp -all -inline {\n\.subckt stage\d+ [^\n]*\n.*?\n\.ends} $text] {
      set gate [lindex [regexp -inline {\n(x\S+) } $block] 1]
      foreach line [lrange [split $block \n] 3 end] {
        if {[regexp {^x\S+ } $line] && [lindex $line 0] ne $gate} {
          return [list $deck $line]
        }
      }
    }
  }
  error "no deck has an off-path receiver"
}

test paths-3.4 {the deck check finds a missing receiver, a doubled one, a wrong launch ramp and an extra capacitor} -body {
  lassign [off_path_receiver] deck receiver
  set text [dict get $deck processed text]
  set path [dict get $deck path]
  set share [dict get $paths_setting share]
  set missing [string map [list "\n$receiver\n" "\n"] $text]
  set doubled [string map [list "\n$receiver\n" "\n$receiver\n[lindex $receiver 0]_again [lrange $receiver 1 end]\n"] $text]
  set first_ramp [lindex [regexp -all -inline {\n\+ [-0-9.e]+ [-0-9.e]+} $text] 2]
  set ramp [string map [list $first_ramp "\n+ [expr {[lindex $first_ramp 1] - 20e-12}] [lindex $first_ramp 2]"] $text]
  set extra [string map [list "\n$receiver\n" "\n$receiver\nCextra [lindex $receiver 1] 0 1f\n"] $text]
  set out [llength [dicorel::paths::check_deck $text $path $paths_plan $share]]
  foreach variant [list $missing $doubled $ramp $extra] {
    lappend out [llength [dicorel::paths::check_deck $variant $path $paths_plan $share]]
  }
  set out
} -result {0 1 1 1 1}

################################################################
# SIDE PINS IN THE DECKS (DR-10)

# The deck as write_path_spice tied it: the stage of one instance gets
# back its side sources and constant data level.
proc unfixed_deck {deck instance} {
  set raw_file [file join $::paths_dir hot [dict get $deck name] deck.sp_1.sp]
  set raw [dicorel::paths::parse_deck [dicorel::read_file $raw_file] $raw_file]
  set text [dict get $deck processed text]
  dict for {name body} [dict get $raw subckts] {
    set gate ""
    foreach item [dict get $body items] {
      if {[lindex $item 0] eq "gate"} {
        set gate [lindex $item 1]
      }
    }
    if {$gate ne $instance} { continue }
    set start [string first "\n.subckt $name " $text]
    set end [string first "\n.ends" $text $start]
    set block [string range $text $start $end]
    foreach item [dict get $body items] {
      if {[lindex $item 0] eq "source"} {
        lassign $item kind element node level
        regsub -line "^$element [regsub -all {\W} $node {\\&}] 0 .*$" $block "$element $node 0 $level" block
      }
    }
    return [string replace $text $start $end $block]
  }
  error "no stage of $instance"
}

proc side_pin_case {cell} {
  lassign [deck_on $cell] deck instance
  set fixed [dict get $deck job]
  set unfixed [dict replace $fixed name test/paths/$cell/unfixed deck [unfixed_deck $deck $instance]]
  dict set fixed name test/paths/$cell/fixed
  set good [expr {![catch {dicorel::run::batch [list $fixed]}]}]
  set bad [error_code {dicorel::run::batch [list $unfixed]}]
  list $good $bad
}

test paths-4.1 {dlclkp_2: GATE tied low stops GCLK and the deck fails; enabled, it runs} -body {
  side_pin_case dlclkp_2
} -result {1 505}

test paths-4.2 {edfxtp_1: D and DE tied low keep Q still and the deck fails; with DE on and D switching, it runs} -body {
  side_pin_case edfxtp_1
} -result {1 505}

test paths-4.3 {sdfxtp_1: a constant D leaves Q without its edge and the deck fails; with D switching, it runs} -body {
  side_pin_case sdfxtp_1
} -result {1 505}

test paths-4.4 {dfrtp_4: RESET_B tied low holds Q and the deck fails; with reset inactive, it runs} -body {
  side_pin_case dfrtp_4
} -result {1 505}

################################################################
# TIME STEP

# The shortest path deck, run to 2 ns past its launch edge with the 2 ps
# maximum step and with the 0.1 ps step that write_path_spice writes
test paths-5.1 {a 2 ps maximum step gives stage delays within 0.5 ps of a 0.1 ps step} -body {
  set shortest ""
  foreach deck [path_decks] {
    if {$shortest eq "" || [dict size [dict get $deck processed stages]] < [dict size [dict get $shortest processed stages]]} {
      set shortest $deck
    }
  }
  set job [dict get $shortest job]
  set stop [format %.6g [expr {[dict get $shortest processed checks launch] + 2e-9}]]
  regsub -line {^tran .*$} [dict get $job deck] "tran 2p $stop 0 2p" coarse
  regsub -line {^tran .*$} [dict get $job deck] "tran 0.1p $stop 0 0.1p" fine
  set jobs [list [dict replace $job name test/paths/step_2p deck $coarse] \
                 [dict replace $job name test/paths/step_0p1 deck $fine]]
  set results [dicorel::run::batch $jobs]
  set out {}
  foreach measure [dict get $job expect] {
    set a [lindex [dict get $results test/paths/step_2p $measure] end]
    set b [lindex [dict get $results test/paths/step_0p1 $measure] end]
    lappend out [expr {abs($a - $b) < 0.5e-12}]
  }
  lsort -unique $out
} -result 1

test paths-2.3 {a NAND's other input is held high and an inverter has none} -body {
  set kit [dicorel::kit_liberty hot]
  list [dicorel::paths::sensitizing_levels [dicorel::liberty::read_cell $kit sky130_fd_sc_hd__nand2_1] Y B {A B}] \
    [dicorel::paths::sensitizing_levels [dicorel::liberty::read_cell $kit sky130_fd_sc_hd__clkinv_1] Y A {A}]
} -result {{A 1} {}}

################################################################
# SECOND SOURCE OF ONE ARC

# g11 B to Y at the cold corner, whose rise and fall differ by a factor of
# about 2 in the circuit, against one-stage decks of our own template with
# the STA slew as a ramp and the STA load as one capacitor.
test paths-6.1 {one-stage decks of g11 B to Y agree within 15% with its in-circuit edges and not with the other edge} -body {
  set cold_dir [file join $paths_dir cold]
  set cold_setup "package require dicorel\n[dicorel::design::link_script cold -spef $paths_spef]"
  set cold [dicorel::paths::corner_decks cold $cold_setup $cold_dir [dicorel::run::jobs]]
  set jobs {}
  set decks {}
  foreach edge {rise fall} {
    set arc [list g11 B Y $edge]
    foreach deck [dict get $cold decks] {
      if {[dict exists $deck path] && $arc in [dict values [dict get $deck processed stages]]} {
        lappend jobs [dict get $deck job]
        lappend decks $deck
        break
      }
    }
    set one [dicorel::paths::arc_deck $arc [dict get $cold plan] [dict get $cold setting] capacitor]
    lappend jobs [dict create name test/paths/one_stage_$edge deck [dict get $one text] \
                    section [dict get $cold setting section] expect delay]
  }
  set results [dicorel::run::batch $jobs]
  set circuit [dicorel::paths::arc_delays $decks $results]
  set rise [dict get $circuit {g11 B Y rise}]
  set fall [dict get $circuit {g11 B Y fall}]
  set one_rise [expr {[dict get $results test/paths/one_stage_rise delay]*1e12}]
  set one_fall [expr {[dict get $results test/paths/one_stage_fall delay]*1e12}]
  list [expr {$rise > 1.3*$fall}] \
    [expr {abs($one_rise - $rise) < 0.15*$rise}] [expr {abs($one_fall - $fall) < 0.15*$fall}] \
    [expr {abs($one_rise - $fall) > 0.15*$fall}] [expr {abs($one_fall - $rise) > 0.15*$rise}]
} -result {1 1 1 1 1}

################################################################
# OPENSTA DEFECTS KEPT REPRODUCED

# write_path_spice on a path that starts at an input port with no cell arc
# before the first pin stops sta with a segmentation fault, so every deck
# is written in an sta process of its own. A fixed sta fails these tests.
test paths-7.1 {write_path_spice crashes on paths from rst_n, scan_in and data_enable into their pins} -body {
  set scripts [dict create]
  foreach {name args} {reset {-from rst_n -to u_n2/RESET_B} scan {-from scan_in -to u_n22/SCD}
                       enable {-from data_enable -to u_latch_capture/DE}} {
    set dir [file join $paths_dir crash_$name]
    file mkdir $dir
    set script [file join $dir write.tcl]
    dicorel::write_file $script "$paths_setup\nwrite_path_spice -path_args [list $args] \
      -spice_file [list [file join $dir deck.sp]] -lib_subckt_file [list [dict get $paths_setting cells]] \
      -model_file [list [dict get $paths_setting models]] -power VPWR -ground VGND -simulator ngspice\n"
    dict set scripts $name $script
  }
  set out {}
  dict for {name result} [dicorel::paths::run_scripts $scripts 3] {
    lassign $result status output
    lappend out $name [expr {$status != 0 && [regexp -nocase {segmentation} $output]}]
  }
  lsort -stride 2 $out
} -result {enable 1 reset 1 scan 1}

# STA splits a path at a transparent latch, so no timed path passes a
# latch from D to Q and those arcs get decks of our own.
test paths-7.2 {no timed path passes u_latch from D to Q} -body {
  set script [file join $paths_dir latch_through.tcl]
  dicorel::write_file $script "$paths_setup\nputs \[dicorel::paths::report_text report_checks -through u_latch/D -through u_latch/Q\]\n"
  lassign [dict get [dicorel::paths::run_scripts [dict create latch $script] 1] latch] status output
  list $status [string trim $output]
} -result {0 {No paths found.}}

################################################################
# LOAD COLUMN

# N11 has a 2 fF wire (1 fF and 0.5 fF for each of its two loads) and the B
# pins of g16 and g19. A rising Y charges the rise capacitance of each.
test paths-8.1 {the load of g11 A to Y is the wire rule plus the kit's B pin capacitance of both loads} -body {
  set kit [dicorel::kit_liberty hot]
  lassign [dicorel::design::pin_capacitance $kit sky130_fd_sc_hd__nand2_1 B] rise fall
  set out {}
  foreach edge {rise fall} pin [list $rise $fall] {
    set arc [list g11 A Y $edge]
    set record [dicorel::paths::dcalc_record [dict get $paths_plan dcalc {g11 A Y}] $arc]
    set row [dicorel::arcs::dcalc_row $record hot g11 50.0]
    set hand [expr {1000*(0.001 + 2*0.0005 + 2*$pin)}]
    lappend out [format %.3f $hand] [expr {abs([dict get $row load_ff] - $hand) < 0.002}]
  }
  set out
} -result {6.980 1 6.570 1}
