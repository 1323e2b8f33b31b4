source [file join [file dirname [info script]] common.tcl]

set findings_cases [file join $::cases findings]
set findings_dir [test_build_dir findings]

# A file of a copy rewritten with its time moved on, so that no hash kept
# for the old text can stand for the new one
proc rewrite {path text} {
  set mtime [file mtime $path]
  dicorel::write_file $path $text
  file mtime $path [expr {$mtime + 1}]
}

# A text edited in place, restored by the cleanup of the test
proc edit {path from to} {
  set text [dicorel::read_file $path]
  if {[string first $from $text] < 0} {
    error "$path holds no '$from'"
  }
  set ::edited($path) $text
  rewrite $path [string map [list $from $to] $text]
}

proc restore {} {
  foreach path [array names ::edited] {
    rewrite $path $::edited($path)
  }
  array unset ::edited
}

proc problems {{root ""}} {
  if {$root eq ""} {
    set root $::findings_root
  }
  lmap problem [lindex [dicorel::fingerprint::check_reports $root] 0] {
    list [lindex $problem 0] [regsub { \(line .*$} [regsub {^dicorel-\d+: } [lindex $problem 1] ""] ""]
  }
}

################################################################
# PROJECT COPY

# The report inputs of the project with nand_pair.v as the design, and
# both reports from tests/cases/findings stamped with their fingerprints
proc project_copy {root} {
  file delete -force $root
  foreach dir {tcl/dicorel scripts bin decks lib tests/cases/c17 reports} {
    file mkdir [file join $root $dir]
  }
  foreach path [glob -directory [file join $dicorel::root tcl dicorel] *.tcl] {
    file copy $path [file join $root tcl dicorel]
  }
  foreach path {scripts/correlate.tcl scripts/correlate_paths.tcl bin/dicorel
                decks/path_deck.sp decks/arc_stage.sp decks/clock_path.sp
                lib/dicorel_tt_100C_1v80.lib lib/dicorel_ss_n40C_1v60.lib tests/cases/c17/c17_top.sdc} {
    file copy [file join $dicorel::root $path] [file join $root $path]
  }
  file copy [file join $::findings_cases nand_pair.v] [file join $root tests cases c17 c17_top_mapped.v]
  foreach kind {per_arc per_path} {
    set entry [dicorel::fingerprint::finding $kind]
    set inputs [dicorel::fingerprint::report_inputs $kind [dict get $entry lib_dir] [dict keys $dicorel::corners] {} $root]
    set line [dicorel::fingerprint::report_line [dicorel::fingerprint::of_inputs $inputs]]
    dicorel::write_file [file join $root [dict get $entry report]] \
      [dicorel::fingerprint::stamped [dicorel::read_file [file join $::findings_cases $kind.md]] $line $kind]
  }
  return $root
}

set findings_root [project_copy [file join $findings_dir project]]
set findings_arc [file join $findings_root reports per_arc.md]

################################################################
# TCL WITHOUT COMMENTS

test findings-1.1 {comment lines, comments after a semicolon and comments inside bodies go, and the code stays} -body {
  dicorel::fingerprint::tcl_code [join {
    "# SECTION"
    "namespace eval n {"
    "  variable limit 3   ;# per corner"
    "}"
    ""
    "proc n::f {a} {"
    "  # step label"
    "  if {$a} {"
    "    # inner label"
    "    return 1 ;# early"
    "  }"
    "  return [list $a; # inside a substitution"
    "  ]"
    "}"
  } \n]
} -result "namespace eval n {\n  variable limit 3\n}\nproc n::f {a} {\n  if {\$a} {\n    return 1\n  }\n  return \[list \$a\n  \]\n}"

test findings-1.2 {a # inside quotes, inside a one-line braced word, inside a word or escaped stays} -body {
  set text [join {
    "set heading \"first"
    "# kept in the quotes\""
    "set data {# kept, a one-line list}"
    "regexp {^\\s*#} $line"
    "puts a#b"
    "\\# kept"
    "set x {{; # kept in a one-line word}}"
  } \n]
  expr {[dicorel::fingerprint::tcl_code $text] eq $text}
} -result 1

test findings-1.3 {a comment continued by a backslash goes with its next line, and a body's comment ends at its brace} -body {
  dicorel::fingerprint::tcl_code [join {
    "proc f {} {"
    "  # one \\"
    "  continued"
    "  set y 2"
    "  # last }"
    "set z 3"
  } \n]
} -result "proc f {} {\n  set y 2\n  }\nset z 3"

test findings-1.4 {added, changed and removed comment lines give the same text, and a changed word does not} -body {
  set text [dicorel::read_file [file join $dicorel::root tcl dicorel measure.tcl]]
  set code [dicorel::fingerprint::tcl_code $text]
  set commented [string map [list "proc " "# a new label\nproc " "\n\n" "\n\n  ;# a new note\n"] $text]
  set changed [string map [list "proc " "proc  "] $text]
  list [expr {$commented ne $text}] [expr {[dicorel::fingerprint::tcl_code $commented] eq $code}] \
    [expr {[dicorel::fingerprint::tcl_code $changed] eq $code}]
} -result {1 1 0}

test findings-1.5 {the walk cuts from each package source what a cut of comment lines and trailing comments cuts, but where a pattern holds ;#} -body {
  set differ {}
  foreach path [glob -directory [file join $dicorel::root tcl dicorel] *.tcl] {
    set text [dicorel::read_file $path]
    set lines {}
    foreach line [split $text \n] {
      if {[regexp {^\s*#} $line]} { continue }
      regsub {\s*;#.*$} $line "" line
      if {[string trim $line] ne ""} {
        lappend lines [string trimright $line]
      }
    }
    if {[join $lines \n] ne [dicorel::fingerprint::tcl_code $text]} {
      lappend differ [file tail $path]
    }
  }
  set differ
} -result fingerprint.tcl

################################################################
# INPUTS

test findings-2.1 {a report's inputs: the package, its script and templates, the design's netlists, each corner's models and Liberty, the design and tools} -body {
  set out {}
  foreach input [dicorel::fingerprint::report_inputs per_arc lib {hot cold} {} $findings_root] {
    lassign $input group label method
    if {$group eq "sources" && [string match tcl/dicorel/* $label]} { continue }
    lappend out "$group $label $method"
  }
  set out
} -result [list {sources scripts/correlate.tcl tcl} {sources bin/dicorel plain} \
             {decks decks/path_deck.sp template} {decks decks/arc_stage.sp template} \
             {netlists sky130_fd_sc_hd__dfxtp_1 spice} {netlists sky130_fd_sc_hd__nand2_1 spice} \
             {models hot tt models} {models cold ss models} \
             {liberty hot kit plain} {liberty hot ours liberty} {liberty cold kit plain} {liberty cold ours liberty} \
             {design Verilog plain} {design SDC plain} {tools ngspice text} {tools OpenSTA text}]

test findings-2.2 {every package source is an input, and the per-path report takes its own script and templates} -body {
  set inputs [dicorel::fingerprint::report_inputs per_path lib {hot} {} $findings_root]
  set sources [lmap input $inputs {expr {[string match tcl/dicorel/* [lindex $input 1]] ? [file tail [lindex $input 1]] : [continue]}}]
  list [expr {$sources eq [lsort [lmap path [glob -directory [file join $dicorel::root tcl dicorel] *.tcl] {file tail $path}]]}] \
    [lmap input $inputs {expr {[lindex $input 0] in {decks} || [lindex $input 1] eq "scripts/correlate_paths.tcl" ? [lindex $input 1] : [continue]}}]
} -result {1 {scripts/correlate_paths.tcl decks/path_deck.sp decks/clock_path.sp}}

test findings-2.3 {a design without a kit cell, an unknown kind and a table entry without its target fail} -setup {
  set saved $dicorel::finding_reports
  dict unset dicorel::finding_reports per_path target
  set netlist [file join $findings_dir no_cells.v]
  dicorel::write_file $netlist "module c17_top (a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n"
} -body {
  list [error_code {dicorel::fingerprint::report_inputs per_arc lib {hot} [list -netlist $netlist] $findings_root}] \
    [error_code {dicorel::fingerprint::finding per_gate}] [error_code {dicorel::fingerprint::finding per_path}]
} -cleanup {
  set dicorel::finding_reports $saved
} -result {2308 2300 2300}

################################################################
# HASHES OF INPUTS OUTSIDE THE PROJECT

test findings-3.1 {a netlist's device size changes its hash, and a comment does not} -body {
  set source [dicorel::netlist::scannable_for sky130_fd_sc_hd__nand2_1]
  set text [dicorel::read_file $source]
  set out {}
  foreach {name variant} [list same $text commented "* a note\n$text" resized [regsub {w=0\.65} $text {w=0.64}]] {
    set path [file join $findings_dir nand2_$name.spice]
    dicorel::write_file $path $variant
    lappend out [dicorel::fingerprint::input_hash [list netlists nand2_1 spice $path]]
  }
  list [expr {[lindex $out 0] eq [lindex $out 1]}] [expr {[lindex $out 0] ne [lindex $out 2]}]
} -result {1 1}

# A copy of the small model library, with its shared parameters as given
proc model_copy {name params} {
  set dir [file join $::findings_dir models_$name]
  file delete -force $dir
  file copy [file join $::findings_cases models] $dir
  if {$params eq ""} {
    file delete [file join $dir shared params.spice]
  } else {
    dicorel::write_file [file join $dir shared params.spice] $params
  }
  return [list models "hot tt" models [list [file join $dir sky130.lib.spice] tt]]
}

test findings-3.2 {a parameter two includes down the model chain changes the models' hash, and a missing include fails} -body {
  set first [dicorel::fingerprint::input_hash [model_copy first ".param width_scale=1.0\n"]]
  set again [dicorel::fingerprint::input_hash [model_copy again ".param width_scale=1.0\n"]]
  set wider [dicorel::fingerprint::input_hash [model_copy wider ".param width_scale=1.1\n"]]
  list [expr {$first eq $again}] [expr {$first ne $wider}] [error_code {dicorel::fingerprint::input_hash [model_copy missing ""]}]
} -result {1 1 503}

test findings-3.3 {another ngspice build changes the tools group and the whole, and no other group} -body {
  set inputs [dicorel::fingerprint::report_inputs per_arc lib {hot} {} $findings_root]
  set other [lmap input $inputs {
    expr {[lindex $input 1] eq "ngspice" ? [lreplace $input 3 3 "[lindex $input 3]\n** Compiled another way"] : $input}
  }]
  set a [dicorel::fingerprint::of_inputs $inputs]
  set b [dicorel::fingerprint::of_inputs $other]
  list [expr {[dict get $a total] ne [dict get $b total]}] \
    [lmap group [dict keys [dict get $a groups]] {expr {[dict get $a groups $group] eq [dict get $b groups $group] ? [continue] : $group}}]
} -result {1 tools}

test findings-3.4 {an input that changes while the run goes fails the report, naming its group} -body {
  set inputs [dicorel::fingerprint::report_inputs per_arc lib {hot} {} $findings_root]
  set before [dicorel::fingerprint::of_inputs $inputs]
  set held [expr {[dicorel::fingerprint::held $inputs $before] eq $before}]
  edit [file join $findings_root decks arc_stage.sp] ".end" ".option temp=27\n.end"
  catch {dicorel::fingerprint::held $inputs $before} message
  list $held [error_code {dicorel::fingerprint::held $inputs $before}] [regexp {inputs changed during the run \(decks\)} $message]
} -cleanup {
  restore
} -result {1 2310 1}

################################################################
# FINGERPRINT LINE

test findings-4.1 {the line goes after the Made by paragraph and reads back} -body {
  set text [dicorel::read_file $findings_arc]
  set lines [split $text \n]
  set parsed [dicorel::fingerprint::parse_line [lindex $lines 4] here]
  list [lindex $lines 2] [regexp {^Fingerprint: [0-9a-f]{64} \(sources [0-9a-f]{12}, decks [0-9a-f]{12}, netlists [0-9a-f]{12}, models [0-9a-f]{12}, liberty [0-9a-f]{12}, design [0-9a-f]{12}, tools [0-9a-f]{12}\)\.$} [lindex $lines 4]] \
    [lindex $lines 5] [lindex $lines 6] [dict keys [dict get $parsed groups]]
} -result [list {Made by `make per-arc (bin/dicorel scripts/correlate.tcl -lib_dir lib -out reports/per_arc.md)`.} 1 \
             {} {Each arc and output edge is timed by report_dcalc and measured by ngspice in} \
             {sources decks netlists models liberty design tools}]

test findings-4.2 {a text without a Made by line, or with a fingerprint line already, is not stamped} -body {
  set line [lindex [split [dicorel::read_file $findings_arc] \n] 4]
  list [error_code {dicorel::fingerprint::stamped "# Report\n\nNo run named.\n" $line case}] \
    [error_code {dicorel::fingerprint::stamped [dicorel::read_file $findings_arc] $line case}] \
    [error_code {dicorel::fingerprint::stamped "# Report\n\nMade by `make case`." $line case}]
} -result {2306 2304 2306}

################################################################
# CHECK OF THE COMMITTED REPORTS

test findings-5.1 {reports stamped from the tree hold} -body {
  lassign [dicorel::fingerprint::check_reports $findings_root] problems lines
  list $problems [lmap line $lines {regsub {[0-9a-f]{64}} $line HASH}]
} -result {{} {{reports/per_arc.md: fingerprint HASH holds} {reports/per_path.md: fingerprint HASH holds}}}

test findings-5.2 {a changed template makes stale the report that reads it and names its target} -body {
  edit [file join $findings_root decks arc_stage.sp] ".end" ".option temp=27\n.end"
  problems
} -cleanup {
  restore
} -result {{2305 {reports/per_arc.md is stale: renew it with make per-arc}}}

test findings-5.3 {the stale message names both fingerprints and the changed groups} -body {
  edit [file join $findings_root decks path_deck.sp] ".end" ".option temp=27\n.end"
  set messages [lmap problem [lindex [dicorel::fingerprint::check_reports $findings_root] 0] {lindex $problem 1}]
  list [llength $messages] [regexp {^dicorel-2305: reports/per_arc.md is stale: renew it with make per-arc \(line 5 holds [0-9a-f]{64}, the tree gives [0-9a-f]{64}; changed: decks\)$} [lindex $messages 0]] \
    [regexp {^dicorel-2305: reports/per_path.md is stale: renew it with make per-path .*changed: decks\)$} [lindex $messages 1]]
} -cleanup {
  restore
} -result {2 1 1}

test findings-5.4 {comment-only changes to a package source, a template and our Liberty leave both reports current} -body {
  edit [file join $findings_root tcl dicorel measure.tcl] "proc " "# a new label\nproc "
  edit [file join $findings_root tcl dicorel perpath.tcl] "variable gate_pct 10.0" "variable gate_pct 10.0 ;# a note"
  edit [file join $findings_root decks path_deck.sp] ".end" "* a note\n.end"
  edit [file join $findings_root lib dicorel_tt_100C_1v80.lib] "library (" "/* a note */\nlibrary ("
  problems
} -cleanup {
  restore
} -result {}

test findings-5.5 {a change to the code of a package source, our Liberty, the Verilog or the SDC makes both reports stale} -body {
  set out {}
  foreach {path from to} {
    tcl/dicorel/measure.tcl "proc " "proc  "
    lib/dicorel_tt_100C_1v80.lib "area : 3.7536;" "area : 3.7537;"
    tests/cases/c17/c17_top_mapped.v "u_gate" "u_nand"
    tests/cases/c17/c17_top.sdc "-period 5" "-period 6"
  } {
    edit [file join $findings_root $path] $from $to
    lappend out [problems]
    restore
  }
  set out
} -cleanup {
  restore
} -result [lrepeat 4 {{2305 {reports/per_arc.md is stale: renew it with make per-arc}} {2305 {reports/per_path.md is stale: renew it with make per-path}}}]

test findings-5.6 {a report without its fingerprint line, and a missing report, fail naming the target} -body {
  edit $findings_arc [lindex [split [dicorel::read_file $findings_arc] \n] 4] ""
  set without [problems]
  restore
  file rename [file join $findings_root reports per_path.md] [file join $findings_root reports per_path.md.away]
  list $without [problems]
} -cleanup {
  file rename -force [file join $findings_root reports per_path.md.away] [file join $findings_root reports per_path.md]
  restore
} -result {{{2302 {reports/per_arc.md has no fingerprint line: renew it with make per-arc}}} {{2301 {reports/per_path.md is missing: renew it with make per-path}}}}

# Problems with the fingerprint line of per_arc.md made over by a regsub
proc garbled {pattern replacement} {
  set line [lindex [split [dicorel::read_file $::findings_arc] \n] 4]
  set bad [regsub $pattern $line $replacement]
  if {$bad eq $line} {
    error "'$pattern' leaves the line as it is"
  }
  edit $::findings_arc $line $bad
  set out [lmap problem [lindex [dicorel::fingerprint::check_reports $::findings_root] 0] {lindex $problem 0}]
  restore
  return $out
}

test findings-5.7 {a whole hash one digit short or long, a group hash of 11 or 13 digits, groups out of order, a capital or a cut line fail} -body {
  list [garbled {^(Fingerprint: )[0-9a-f]} {\1}] [garbled {^(Fingerprint: )} {\1a}] \
    [garbled {(sources [0-9a-f]{11})[0-9a-f]} {\1}] [garbled {(sources [0-9a-f]{12})} {\1a}] \
    [garbled {sources ([0-9a-f]{12}), decks ([0-9a-f]{12})} {decks \2, sources \1}] \
    [garbled {^Fingerprint: ([0-9a-f])} {Fingerprint: \1A}] [garbled {, tools.*$} {}] [garbled {^Fingerprint:} {fingerprint:}]
} -result {2303 2303 2303 2303 2303 2303 2303 2303}

test findings-5.8 {a garbled line is named by file and line} -body {
  set line [lindex [split [dicorel::read_file $findings_arc] \n] 4]
  edit $findings_arc $line [string range $line 0 end-1]
  problems
} -cleanup {
  restore
} -match glob -result {{2303 {reports/per_arc.md line 5: fingerprint line is garbled: 'Fingerprint: *'}}}

test findings-5.9 {two fingerprint lines, and a Made by line of another target, fail} -body {
  set line [lindex [split [dicorel::read_file $findings_arc] \n] 4]
  edit $findings_arc "## hot" "$line\n\n## hot"
  set twice [problems]
  restore
  edit $findings_arc "make per-arc" "make correlate"
  list $twice [problems]
} -cleanup {
  restore
} -result {{{2304 {reports/per_arc.md lines 5 and 10 are each a fingerprint line: renew it with make per-arc}}} {{2306 {reports/per_arc.md has no Made by line naming make per-arc: renew it with make per-arc}}}}

test findings-5.10 {a missing template or Liberty of ours fails the check of each report that reads it} -body {
  set template [file join $findings_root decks arc_stage.sp]
  file rename $template $template.away
  set no_template [problems]
  file rename $template.away $template
  set liberty [file join $findings_root lib dicorel_ss_n40C_1v60.lib]
  file rename $liberty $liberty.away
  list $no_template [problems]
} -cleanup {
  foreach path [concat [glob -nocomplain -directory [file join $findings_root decks] *.away] \
                  [glob -nocomplain -directory [file join $findings_root lib] *.away]] {
    file rename -force $path [file rootname $path]
  }
} -match glob -result {{{2307 {reports/per_arc.md: dicorel-2307: cannot read */decks/arc_stage.sp, the decks input decks/arc_stage.sp}}} {{2307 {reports/per_arc.md: dicorel-2307: cannot read */lib/dicorel_ss_n40C_1v60.lib, the liberty input cold ours}} {2307 {reports/per_path.md: dicorel-2307: cannot read */lib/dicorel_ss_n40C_1v60.lib, the liberty input cold ours}}}}

test findings-5.11 {the command takes no argument, and fails with the first problem's code} -body {
  list [error_code {dicorel_check_reports -root x}]
} -result 2311

################################################################
# REPORTS OF A SMALL CASE

# Two launch registers into one capture register through a nand2_1 at the
# hot corner, kit's Liberty and ours: six path decks and a capture clock deck
set findings_design [dict create -netlist [file join $findings_cases nand_pair.v]]
set findings_lib [file join $dicorel::root lib]
lassign [dicorel::per_arc_report hot $findings_lib [file join $findings_dir arc] "make case" $findings_design] \
  findings_arc_text findings_arc_rows
lassign [dicorel::per_path_report hot $findings_lib [file join $findings_dir path] "make case" $findings_design] \
  findings_path_text findings_path_rows

# Fingerprint line that the case's inputs give now
proc case_line {kind} {
  dicorel::fingerprint::report_line [dicorel::fingerprint::of_inputs \
    [dicorel::fingerprint::report_inputs $kind $::findings_lib hot $::findings_design]]
}

test findings-6.1 {the per-arc report of the case holds every arc and edge with each Liberty, and its fingerprint} -body {
  set lines [split $findings_arc_text \n]
  set arcs {}
  foreach line $lines {
    if {[regexp {^\| (u_\w+) \(\w+\) \| [0-9.]+ \| (\w+) to (\w+) \| (rise|fall) \|} $line -> instance from to edge]} {
      lappend arcs "$instance $from $to $edge"
    }
  }
  list [expr {[lindex $lines 4] eq [case_line per_arc]}] [regexp -all -inline -line {^## .*$} $findings_arc_text] \
    [llength $arcs] [lsort -unique $arcs] [regexp -all -line {^Plots: } $findings_arc_text] \
    [regexp -line {^- hot: 6 decks \(6 from write_path_spice, 0 of our own\)} $findings_arc_text]
} -result [list 1 {{## hot, sky130_fd_sc_hd__tt_100C_1v80 (kit)} {## hot, dicorel_tt_100C_1v80 (ours)} {## Decks}} 20 \
             {{u_capture CLK Q fall} {u_capture CLK Q rise} {u_gate A Y fall} {u_gate A Y rise} {u_gate B Y fall} {u_gate B Y rise} {u_launch_a CLK Q fall} {u_launch_a CLK Q rise} {u_launch_b CLK Q fall} {u_launch_b CLK Q rise}} \
             2 1]

test findings-6.2 {the per-path report of the case gates its four paths of our cells and carries its fingerprint} -body {
  set lines [split $findings_path_text \n]
  list [expr {[lindex $lines 4] eq [case_line per_path]}] \
    [llength [lmap row $findings_path_rows {expr {[dict get $row library] eq "kit" ? $row : [continue]}}]] \
    [llength [lmap row $findings_path_rows {expr {[dict get $row gated] ? $row : [continue]}}]] \
    [regexp -line {^8 rows of our Liberty run only through our cells\. The worst is } $findings_path_text] \
    [regexp -line {^Every one is within 10%\.$} $findings_path_text] \
    [regexp -line {^- hot: 4 path decks and 1 capture clock decks, } $findings_path_text]
} -result {1 2 8 1 1 1}

test findings-6.3 {each arc's ngspice delay is the same in the kit's table and in ours} -body {
  set by [dict create]
  foreach row $findings_arc_rows {
    dict lappend by [list [dict get $row instance] [dict get $row from_pin] [dict get $row edge]] [dict get $row ngspice_ps]
  }
  set pairs [lsort -unique [lmap {key values} $by {expr {[llength $values] == 2 && [lindex $values 0] == [lindex $values 1]}}]]
  list [dict size $by] $pairs
} -result {10 1}


# A braced list that is data, not a body, holds a line that starts with #:
# the walk reads every braced word as a body and cuts that line as a
# comment, so a change in it leaves the fingerprint as it is
listed_miss_run findings-7.1 "a data line that starts with # inside a braced list is cut as a comment" {
  set first "variable rows {\n  a 1\n  # b 2\n}\n"
  set second "variable rows {\n  a 1\n  # b 3\n}\n"
  expr {[dicorel::fingerprint::tcl_code $first] ne [dicorel::fingerprint::tcl_code $second]}
} 1
