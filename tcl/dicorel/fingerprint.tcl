namespace eval dicorel::fingerprint {
  variable columns {cell corner fingerprint run}
  variable file_hashes
  array set file_hashes {}
}

################################################################
# FINGERPRINT OF A CELL'S MEASUREMENT

# Seeds and search starts are left out of the decks, so a new draw or a new
# nominal table keeps the fingerprint. The template, schedules, constants,
# netlist and models all change it.
proc dicorel::fingerprint::of_cell {ctx} {
  set sample [dicorel::montecarlo::sample_context $ctx full 1]
  dict set sample options ""
  set texts {}
  foreach job [dicorel::montecarlo::measurement_jobs $sample] {
    lappend texts [stripped [dict get $job deck] [pwd] "deck of [dict get $job name]" {}]
  }
  return [dicorel::run::text_hash [join $texts \n]]
}

# Comment-free text, includes hashed
proc dicorel::fingerprint::stripped {text dir where stack} {
  set lines {}
  set number 0
  foreach line [split $text \n] {
    incr number
    if {[regexp {^\s*(\*.*)?$} $line]} { continue }
    if {[dicorel::run::include_line $line head name tail] ne ""} {
      set path [dicorel::run::include_path $name $dir "$where line $number"]
      if {$path in $stack} {
        dicorel::fail 2101 "$where line $number includes $path, which includes this file"
      }
      set line "$head[file_hash $path [concat $stack [list $path]]]$tail"
    }
    lappend lines [string trimright $line]
  }
  return [join $lines \n]
}

proc dicorel::fingerprint::file_hash {path stack} {
  variable file_hashes
  file stat $path st
  set stamp [list $st(mtime) $st(size)]
  if {![info exists file_hashes($path)] || [lindex $file_hashes($path) 0] ne $stamp} {
    set text [stripped [dicorel::read_file $path] [file dirname $path] $path $stack]
    set file_hashes($path) [list $stamp [dicorel::run::text_hash $text]]
  }
  return [lindex $file_hashes($path) 1]
}

################################################################
# FINGERPRINT FILE

proc dicorel::fingerprint::file_of {dir} {
  return [file join $dir fingerprints.tsv]
}

# Records by cell and corner
proc dicorel::fingerprint::read_records {path} {
  if {![file exists $path]} {
    return [dict create]
  }
  return [parse [dicorel::read_file $path] $path]
}

proc dicorel::fingerprint::parse {text path} {
  variable columns
  set out [dict create]
  foreach {number record} [dicorel::tsv_records $text $path $columns 2102 2103] {
    set fields [dict values $record]
    lassign $fields cell corner fingerprint run
    if {![regexp {^\S+$} $cell]} {
      dicorel::fail 2103 "$path line $number: cell '$cell' is empty or holds spaces"
    }
    if {![dict exists $dicorel::corners $corner]} {
      dicorel::fail 2103 "$path line $number: '$corner' is no corner of dicorel::corners"
    }
    if {![regexp {^[0-9a-f]{64}$} $fingerprint]} {
      dicorel::fail 2104 "$path line $number: fingerprint '$fingerprint' is not a SHA-256 in hex"
    }
    if {[string trim $run] eq ""} {
      dicorel::fail 2103 "$path line $number: no run is named"
    }
    if {[dict exists $out [list $cell $corner]]} {
      dicorel::fail 2105 "$path line $number: $cell at $corner again (first on line [lindex [dict get $out [list $cell $corner]] 2])"
    }
    dict set out [list $cell $corner] [list $fingerprint $run $number]
  }
  return $out
}

# Rows are sorted by cell and corner, so a rebuild of one cell leaves the
# rows of the others in place.
proc dicorel::fingerprint::write_records {path records} {
  variable columns
  set text "[join $columns \t]\n"
  foreach key [lsort [dict keys $records]] {
    lassign $key cell corner
    lassign [dict get $records $key] fingerprint run
    if {[regexp {[\t\n]} $run]} {
      dicorel::fail 2106 "run of $cell at $corner holds a tab or a line break"
    }
    append text [join [list $cell $corner $fingerprint $run] \t] \n
  }
  parse $text $path
  dicorel::write_file $path $text
}

################################################################
# STALE STATISTICS

# Cells with a changed fingerprint
proc dicorel::fingerprint::stale {corners cells dir} {
  set path [file_of $dir]
  set records [read_records $path]
  set out {}
  foreach corner $corners {
    set ctx [dicorel::char::context $corner]
    foreach cell $cells {
      if {![dicorel::carries_lvf $cell $corner]} { continue }
      if {![dict exists $records [list $cell $corner]]} {
        dicorel::fail 2107 "$path has no fingerprint of $cell at $corner, whose statistics the library carries"
      }
      set committed [lindex [dict get $records [list $cell $corner]] 0]
      set current [of_cell [dicorel::char::cell_context $ctx $cell]]
      if {$current ne $committed} {
        lappend out [list $corner $cell $committed $current]
      }
    }
  }
  return $out
}

proc dicorel::fingerprint::key {corner cell} {
  return fingerprint:$corner/$cell
}

# Pending rows of stale cells
proc dicorel::fingerprint::pending_rows {stale} {
  set out [dict create]
  foreach entry $stale {
    lassign $entry corner cell committed current
    dict set out [key $corner $cell] "statistics made under fingerprint $committed, the tree gives $current;\
      sigma left out until make lib CELLS=$cell runs again"
  }
  return $out
}

# Listed fingerprint rows
proc dicorel::fingerprint::listed {pending} {
  set out [dict create]
  if {![file exists $pending]} {
    return $out
  }
  set number 0
  foreach line [split [dicorel::read_file $pending] \n] {
    incr number
    if {![string match fingerprint:* $line]} { continue }
    if {![regexp {^fingerprint:([^/\s]+)/(\S+)\s+\S} $line -> corner cell]} {
      dicorel::fail 2108 "$pending line $number: a fingerprint row is fingerprint:CORNER/CELL and a reason"
    }
    dicorel::corner $corner
    set key [key $corner $cell]
    if {[dict exists $out $key]} {
      dicorel::fail 2108 "$pending line $number: $key is listed twice"
    }
    dict set out $key [list $corner $cell]
  }
  return $out
}

# Leave-out entries of stale cells
proc dicorel::fingerprint::left_out {stale} {
  return [lmap entry $stale {lrange $entry 0 1}]
}

# Stale cells against pending rows
proc dicorel::fingerprint::verdict {corners cells stale listed} {
  set problems {}
  set lines {}
  set stale_keys {}
  foreach entry $stale {
    lassign $entry corner cell committed current
    set key [key $corner $cell]
    lappend stale_keys $key
    if {[dict exists $listed $key]} {
      lappend lines "$corner $cell: fingerprint $current differs from the statistics' $committed, listed; sigma left out and not judged"
    } else {
      lappend problems "$key: statistics made under fingerprint $committed, the tree gives $current, and no pending row lists it (run make lib)"
    }
  }
  foreach corner $corners {
    foreach cell $cells {
      if {![dicorel::carries_lvf $cell $corner]} { continue }
      set key [key $corner $cell]
      if {$key ni $stale_keys} {
        lappend lines "$corner $cell: fingerprint of the statistics holds"
      }
    }
  }
  dict for {key where} $listed {
    if {$key ni $stale_keys} {
      lappend problems "$key is listed but its fingerprint holds: remove its row and run make lib"
    }
  }
  return [list $problems $lines]
}

################################################################
# TCL WITHOUT COMMENTS

# A comment is a command that starts with #, in a script or in a braced
# word over several lines, which is read as a script too. A braced word on
# one line is kept whole, as it is as often a list or a pattern as a body
# ({## hot} is data). Blank lines, trailing blanks and the semicolon before
# a comment go as well, so that adding or removing a comment leaves the
# text as it is. The text is walked from one special character to the
# next, as a walk over every character takes seconds for the package.
proc dicorel::fingerprint::tcl_code {text} {
  set length [string length $text]
  set marks {}
  foreach pair [regexp -all -inline -indices {[][{}"\\;#\n]} $text] {
    lappend marks [lindex $pair 0]
  }
  array set partner [brace_partners $text $marks]

  # The context is top, body (of a braced word), bracket or quote, with
  # the end of the body it lies in, whether a command and a word may start
  set kind top
  set end $length
  set start 1
  set word 1
  set stack {}
  set dropped {}
  set previous 0
  foreach at $marks {
    if {$at < $previous} { continue }
    if {$kind ne "quote" && $at > $previous} {
      set run [string range $text $previous $at-1]
      if {[string trim $run] ne ""} {
        set start 0
      }
      set word [string is space [string index $run end]]
    }
    set char [string index $text $at]
    set previous [expr {$at + 1}]

    # END OF A BODY, whatever was left open inside it
    if {$char eq "\}" && $at == $end && $kind ne "top"} {
      while {$kind ne "body"} {
        lassign [lindex $stack end] kind end start word
        set stack [lrange $stack 0 end-1]
      }
      lassign [lindex $stack end] kind end start word
      set stack [lrange $stack 0 end-1]
      set start 0
      set word 0
      continue
    }

    # QUOTED WORD
    if {$kind eq "quote"} {
      switch -- $char {
        "\\" {
          set previous [expr {$at + 2}]
        }
        "\"" {
          lassign [lindex $stack end] kind end start word
          set stack [lrange $stack 0 end-1]
        }
        "\[" {
          lappend stack [list $kind $end 0 0]
          set kind bracket
          set start 1
          set word 1
        }
      }
      continue
    }

    # SCRIPT
    switch -- $char {
      "\\" {
        if {[string index $text $at+1] eq "\n"} {
          set word 1
        } else {
          set start 0
          set word 0
        }
        set previous [expr {$at + 2}]
      }
      "\n" - ";" {
        set start 1
        set word 1
      }
      "#" {
        if {!$start} {
          set word 0
          continue
        }
        set from $at
        set back [expr {$at - 1}]
        while {[string index $text $back] in {" " "\t"}} {
          incr back -1
        }
        if {$back >= 0 && [string index $text $back] eq ";"} {
          set from $back
        }
        set previous [comment_end $text $at $end]
        lappend dropped $from $previous
      }
      "\{" {
        if {!$word} {
          set start 0
          continue
        }
        set close [expr {[info exists partner($at)] ? $partner($at) : $length}]
        set newline [string first \n $text $at]
        if {$newline >= 0 && $newline < $close} {
          lappend stack [list $kind $end 0 0]
          set kind body
          set end $close
          set start 1
          set word 1
        } else {
          set previous [expr {$close + 1}]
          set start 0
          set word 0
        }
      }
      "\"" {
        if {$word} {
          lappend stack [list $kind $end 0 0]
          set kind quote
        } else {
          set start 0
          set word 0
        }
      }
      "\[" {
        lappend stack [list $kind $end 0 0]
        set kind bracket
        set start 1
        set word 1
      }
      "\]" {
        if {$kind eq "bracket"} {
          lassign [lindex $stack end] kind end start word
          set stack [lrange $stack 0 end-1]
        } else {
          set start 0
          set word 0
        }
      }
      default {
        set start 0
        set word 0
      }
    }
  }

  # KEPT TEXT
  set code ""
  set from 0
  foreach {first after} $dropped {
    append code [string range $text $from $first-1]
    set from $after
  }
  append code [string range $text $from end]
  set lines {}
  foreach line [split $code \n] {
    set line [string trimright $line]
    if {$line ne ""} {
      lappend lines $line
    }
  }
  return [join $lines \n]
}

# Closing brace of every opening one, by counting as Tcl does for a braced
# word: every brace that no backslash escapes, inside quotes or not
proc dicorel::fingerprint::brace_partners {text marks} {
  set partners {}
  set open {}
  set skip -1
  foreach at $marks {
    if {$at == $skip} { continue }
    switch -- [string index $text $at] {
      "\\" {
        set skip [expr {$at + 1}]
      }
      "\{" {
        lappend open $at
      }
      "\}" {
        if {$open ne ""} {
          lappend partners [lindex $open end] $at
          set open [lrange $open 0 end-1]
        }
      }
    }
  }
  return $partners
}

# A comment runs to a newline after an even count of backslashes, or to
# the brace that ends its body
proc dicorel::fingerprint::comment_end {text at end} {
  set from $at
  while {1} {
    set newline [string first \n $text $from]
    if {$newline < 0 || $newline > $end} {
      return $end
    }
    set back [expr {$newline - 1}]
    while {$back >= $at && [string index $text $back] eq "\\"} {
      incr back -1
    }
    if {($newline - 1 - $back) % 2 == 0} {
      return $newline
    }
    set from [expr {$newline + 1}]
  }
}

################################################################
# FINGERPRINT OF A FINDING REPORT

namespace eval dicorel::fingerprint {
  variable report_groups {sources decks netlists models liberty design tools}
  variable code_hashes
  array set code_hashes {}
}

# Table entry of a kind of finding report
proc dicorel::fingerprint::finding {kind} {
  if {![dict exists $dicorel::finding_reports $kind]} {
    dicorel::fail 2300 "no finding report of kind '$kind' in dicorel::finding_reports\
      (known: [dict keys $dicorel::finding_reports])"
  }
  set entry [dict get $dicorel::finding_reports $kind]
  foreach key {report target script lib_dir templates} {
    if {![dict exists $entry $key] || [dict get $entry $key] eq ""} {
      dicorel::fail 2300 "finding report $kind has no $key in dicorel::finding_reports"
    }
  }
  return $entry
}

# Cells that the design's Verilog instantiates from the kit
proc dicorel::fingerprint::design_cells {netlist} {
  readable $netlist "the design netlist"
  set cells {}
  foreach {all cell} [regexp -all -inline -line "^\\s*(${dicorel::library}__\\w+)\\s+\\S+\\s*\\(" \
                        [dicorel::read_file $netlist]] {
    lappend cells $cell
  }
  if {$cells eq ""} {
    dicorel::fail 2308 "$netlist instantiates no cell of $dicorel::library"
  }
  return [lsort -unique $cells]
}

proc dicorel::fingerprint::readable {path what} {
  if {![file readable $path] || [file isdirectory $path]} {
    dicorel::fail 2307 "cannot read $path, $what"
  }
  return $path
}

# Everything a finding report's runs read, each as {group label method
# source}: the package and the script, the deck templates, the netlist
# copies of the design's cells, each corner's model section and Liberty
# files, the design and the tool versions. Labels hold no path outside the
# project, so a copied tree gives the same fingerprint. The SPEF is written
# by the run from the Verilog, so the two and the package cover it.
proc dicorel::fingerprint::report_inputs {kind lib_dir corners {design {}} {root ""}} {
  if {$root eq ""} {
    set root $dicorel::root
  }
  set entry [finding $kind]
  set design [dict merge [dicorel::design::default_files $root] $design]
  set inputs {}

  # SOURCES
  set sources [lsort [glob -nocomplain -directory [file join $root tcl dicorel] *.tcl]]
  if {$sources eq ""} {
    dicorel::fail 2307 "no package source under [file join $root tcl dicorel]"
  }
  foreach path $sources {
    lappend inputs [list sources tcl/dicorel/[file tail $path] tcl $path]
  }
  lappend inputs [list sources [dict get $entry script] tcl [file join $root [dict get $entry script]]]
  lappend inputs [list sources bin/dicorel plain [file join $root bin dicorel]]

  # DECKS AND NETLISTS
  foreach template [dict get $entry templates] {
    lappend inputs [list decks decks/$template.sp template [file join $root decks $template.sp]]
  }
  foreach cell [design_cells [dict get $design -netlist]] {
    lappend inputs [list netlists $cell spice [dicorel::netlist::scannable_for $cell]]
  }

  # MODELS AND LIBERTY
  foreach corner $corners {
    lappend inputs [list models "$corner [dicorel::corner $corner section]" models \
                      [list [dicorel::model_library] [dicorel::corner $corner section]]]
  }
  foreach corner $corners {
    lappend inputs [list liberty "$corner kit" plain [dicorel::kit_liberty $corner]]
    if {$lib_dir ne ""} {
      lappend inputs [list liberty "$corner ours" liberty \
                        [dicorel::design::our_liberty $corner [file join $root $lib_dir]]]
    }
  }

  # DESIGN AND TOOLS
  lappend inputs [list design Verilog plain [dict get $design -netlist]] [list design SDC plain [dict get $design -sdc]]
  lappend inputs [list tools ngspice text [dicorel::run::ngspice_version]] \
    [list tools OpenSTA text "[sta::version] [sta::git_sha1]"]
  return $inputs
}

proc dicorel::fingerprint::input_hash {input} {
  lassign $input group label method source
  switch -- $method {
    text {
      return [dicorel::run::text_hash $source]
    }
    models {
      lassign $source library section
      readable $library "the model library"
      set text [join [dicorel::netlist::section_lines $section $library] \n]
      return [dicorel::run::text_hash [dicorel::run::hashed_text $text [file dirname $library] \
                                         "section $section of $library" {}]]
    }
  }
  readable $source "the $group input $label"
  set path [file normalize $source]
  if {$method eq "spice"} {
    return [file_hash $path [list $path]]
  }
  if {$method ni {tcl template liberty plain}} {
    dicorel::fail 2300 "$group input $label: no hash method '$method'"
  }
  return [code_hash $path $method]
}

# Hash of a file's text taken by a method, kept while the file's time and
# size hold
proc dicorel::fingerprint::code_hash {path method} {
  variable code_hashes
  file stat $path st
  set stamp [list $st(mtime) $st(size)]
  if {![info exists code_hashes($method,$path)] || [lindex $code_hashes($method,$path) 0] ne $stamp} {
    if {$method eq "plain"} {
      set hash [lindex [exec sha256sum $path] 0]
    } else {
      set hash [dicorel::run::text_hash [${method}_code [dicorel::read_file $path]]]
    }
    set code_hashes($method,$path) [list $stamp $hash]
  }
  return [lindex $code_hashes($method,$path) 1]
}

# A template's parameters stand where include paths go, so its includes
# are not followed.
proc dicorel::fingerprint::template_code {text} {
  set lines {}
  foreach line [split $text \n] {
    if {[regexp {^\s*(\*.*)?$} $line]} { continue }
    lappend lines [string trimright $line]
  }
  return [join $lines \n]
}

proc dicorel::fingerprint::liberty_code {text} {
  set text [regsub -all {/\*.*?\*/} $text ""]
  set text [regsub -all -line {[ \t\r]+$} $text ""]
  return [string trim [regsub -all {\n\n+} $text \n] \n]
}

# The whole hash and one a group
proc dicorel::fingerprint::of_inputs {inputs} {
  variable report_groups
  set lines [dict create]
  foreach input $inputs {
    lassign $input group label
    if {$group ni $report_groups} {
      dicorel::fail 2300 "input $label is of group '$group', which is not one of $report_groups"
    }
    dict lappend lines $group "$label\t[input_hash $input]"
  }
  set groups [dict create]
  set summary {}
  foreach group $report_groups {
    if {![dict exists $lines $group]} {
      dicorel::fail 2300 "no input of group $group"
    }
    dict set groups $group [dicorel::run::text_hash [join [dict get $lines $group] \n]]
    lappend summary "$group\t[dict get $groups $group]"
  }
  return [dict create total [dicorel::run::text_hash [join $summary \n]] groups $groups]
}

################################################################
# FINGERPRINT LINE

proc dicorel::fingerprint::report_line {fingerprint} {
  set parts {}
  dict for {group hash} [dict get $fingerprint groups] {
    lappend parts "$group [string range $hash 0 11]"
  }
  return "Fingerprint: [dict get $fingerprint total] ([join $parts {, }])."
}

# The total and the short hash of each group
proc dicorel::fingerprint::parse_line {line where} {
  variable report_groups
  if {![regexp {^Fingerprint: ([0-9a-f]{64}) \(([^()]*)\)\.$} $line -> total list]} {
    dicorel::fail 2303 "$where: fingerprint line is garbled: '$line'"
  }
  set groups [dict create]
  foreach part [split $list ,] expected $report_groups {
    if {![regexp {^ ?([a-z]+) ([0-9a-f]{12})$} $part -> group hash] || $group ne $expected} {
      dicorel::fail 2303 "$where: fingerprint line is garbled at '[string trim $part]', where the groups\
        are $report_groups with 12 hex digits each"
    }
    dict set groups $group $hash
  }
  return [dict create total $total groups $groups]
}

# The report text with its fingerprint line after the paragraph that names
# the run
proc dicorel::fingerprint::stamped {text line where} {
  if {[regexp -line -nocase {^\s*fingerprint\M} $text]} {
    dicorel::fail 2304 "$where already holds a fingerprint line"
  }
  if {![regexp -indices -line {^Made by .*$} $text made]} {
    dicorel::fail 2306 "$where has no Made by line"
  }
  set end [string first "\n\n" $text [lindex $made 1]]
  if {$end < 0} {
    dicorel::fail 2306 "$where ends in its Made by paragraph"
  }
  return [string replace $text $end $end+1 "\n\n$line\n\n"]
}

# Fingerprint of a run's inputs when it ends, which must be the one taken
# when it began
proc dicorel::fingerprint::held {inputs before} {
  set after [of_inputs $inputs]
  if {[dict get $after total] ne [dict get $before total]} {
    set changed [lmap group [dict keys [dict get $before groups]] {
      expr {[dict get $before groups $group] eq [dict get $after groups $group] ? [continue] : $group}
    }]
    dicorel::fail 2310 "inputs changed during the run ([join $changed {, }]), so no fingerprint fits the report;\
      run it again, and the run cache will give back the decks that did not change"
  }
  return $before
}

################################################################
# CHECK OF THE COMMITTED REPORTS

# One committed report against the tree. Returns its fingerprint.
proc dicorel::fingerprint::check_report {kind {root ""}} {
  if {$root eq ""} {
    set root $dicorel::root
  }
  set entry [finding $kind]
  set report [dict get $entry report]
  set renew "renew it with make [dict get $entry target]"
  set path [file join $root $report]
  if {![file readable $path] || [file isdirectory $path]} {
    dicorel::fail 2301 "$report is missing: $renew"
  }
  set text [dicorel::read_file $path]
  if {![regexp -line "^Made by `make [dict get $entry target]\[ `\]" $text]} {
    dicorel::fail 2306 "$report has no Made by line naming make [dict get $entry target]: $renew"
  }

  set found {}
  set number 0
  foreach line [split $text \n] {
    incr number
    if {[regexp -nocase {^\s*fingerprint\M} $line]} {
      lappend found $number $line
    }
  }
  if {$found eq ""} {
    dicorel::fail 2302 "$report has no fingerprint line: $renew"
  }
  if {[llength $found] > 2} {
    dicorel::fail 2304 "$report lines [join [dict keys $found] { and }] are each a fingerprint line: $renew"
  }
  lassign $found number line
  set committed [parse_line $line "$report line $number"]

  set current [of_inputs [report_inputs $kind [dict get $entry lib_dir] [dict keys $dicorel::corners] {} $root]]
  if {[dict get $current total] ne [dict get $committed total]} {
    set changed {}
    dict for {group hash} [dict get $committed groups] {
      if {![string match $hash* [dict get $current groups $group]]} {
        lappend changed $group
      }
    }
    dicorel::fail 2305 "$report is stale: $renew (line $number holds [dict get $committed total],\
      the tree gives [dict get $current total]; changed: [expr {$changed eq "" ? "none by group" : [join $changed {, }]}])"
  }
  return [dict get $current total]
}

# Every committed report. Returns {problems lines}; a problem is {code message}.
proc dicorel::fingerprint::check_reports {{root ""}} {
  set problems {}
  set lines {}
  foreach kind [dict keys $dicorel::finding_reports] {
    set report [dict get [finding $kind] report]
    if {[catch {check_report $kind $root} result options]} {
      set code [dict get $options -errorcode]
      if {[lindex $code 0] ne "DICOREL"} {
        return -options $options $result
      }
      if {[string first $report $result] < 0} {
        set result "$report: $result"
      }
      lappend problems [list [lindex $code 1] $result]
    } else {
      lappend lines "$report: fingerprint $result holds"
    }
  }
  return [list $problems $lines]
}
