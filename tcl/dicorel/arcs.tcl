namespace eval dicorel::arcs {
  variable bin_edges {-10 -5 -2 0 2 5 10}   ;# error (%), a value on an edge counts in the bin above
  variable miss_pct 5.0
  variable miss_ps 2.0
  variable classes {
    combinational   combinational
    clock_to_q      {clock to Q}
    reset           reset
    latch_d_to_q    {latch D to Q}
    latch_gate_to_q {latch GATE to Q}
    clock_gate      {clock gate}
  }
  # Arcs of the sequential families: from pin, to pin, class, report_dcalc's arc type
  variable sequential {
    dfxtp  {{CLK Q clock_to_q {Reg Clk to Q}}}
    sdfxtp {{CLK Q clock_to_q {Reg Clk to Q}}}
    edfxtp {{CLK Q clock_to_q {Reg Clk to Q}}}
    dfrtp  {{CLK Q clock_to_q {Reg Clk to Q}} {RESET_B Q reset {Reg Set/Clr}}}
    dlxtp  {{D Q latch_d_to_q {Latch D to Q}} {GATE Q latch_gate_to_q {Latch En to Q}}}
    dlclkp {{CLK GCLK clock_gate combinational}}
  }
  variable combinational {inv clkinv buf clkbuf nand2 nand3 nand4 nor2 nor3 nor4 and2 and3 and4 or2 or3 or4 xor2 xnor2}
}

################################################################
# REPORT_DCALC PARSER

proc dicorel::arcs::number {value where what} {
  if {![string is double -strict $value] || [string match -nocase *nan* $value]
      || [string match -nocase *inf* $value]} {
    dicorel::fail 1203 "$where: $what is not a number ($value)"
  }
  return [expr {double($value)}]
}

# Kind and fields of one line of report_dcalc, or a failure for a line of
# any other form.
proc dicorel::arcs::classify {line where} {
  set patterns {
    library     {^Library: (\S+)$}
    cell        {^Cell: (\S+)$}
    sense       {^Arc sense: (\S+)$}
    type        {^Arc type: (\S.*)$}
    edge        {^(\S+) ([\^v]) -> (\S+) ([\^v])$}
    pi          {^Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=(\S+)$}
    pvt         {^P = (\S+) V = (\S+) T = (\S+)$}
    axis1       {^------- (\w+) = (\S+)( \(ideal clock\))?$}
    axis2       {^\|\s+(\w+) = (\S+)$}
    index       {^\|\s+(\S+)(?:\s+(\S+))?$}
    rule        {^v\s+-+$}
    row         {^(\S+) \| (\S+)(?:\s+(\S+))?$}
    table_value {^Table value = (\S+)$}
    scale       {^PVT scale factor = (\S+)$}
    result      {^(Delay|Slew|Check) = (\S+)$}
    driver      {^Driver waveform slew = (\S+)$}
    end         {^\.{20,}$}
  }
  if {$line eq ""} {
    return {blank {}}
  }
  set kind ""
  foreach {name pattern} $patterns {
    set match [regexp -inline -- $pattern $line]
    if {[llength $match] > 0} {
      set kind $name
      set fields [lrange $match 1 end]
      break
    }
  }
  if {$kind eq ""} {
    dicorel::fail 1201 "$where: line of unknown form: $line"
  }

  # Numbers of each kind; other fields are names
  switch -- $kind {
    pi {
      set names {C2 Rpi C1 Ceff}
    }
    pvt {
      set names {P V T}
    }
    axis1 - axis2 {
      set names {- {axis value}}
    }
    index {
      set names {{index value} {index value}}
    }
    row {
      set names {{index value} {table entry} {table entry}}
    }
    result {
      set names [list - [lindex $fields 0]]
    }
    table_value - scale - driver {
      set names [list $kind]
    }
    default {
      set names {}
    }
  }
  set checked {}
  foreach field $fields what $names {
    if {$what ne "" && $what ne "-" && $field ne ""} {
      set field [number $field $where [string map {_ " "} $what]]
    }
    lappend checked $field
  }
  return [list $kind $checked]
}

proc dicorel::arcs::read_dcalc {path} {
  return [parse_dcalc [dicorel::read_file $path] $path]
}

# The whole text of one or more report_dcalc commands. Returns one dict
# per arc and edge. Values are in the Liberty's units (ns, pF).
proc dicorel::arcs::parse_dcalc {text name} {
  set lines [split [string map {"\r" ""} $text] "\n"]
  if {[lindex $lines end] eq ""} {
    set lines [lrange $lines 0 end-1]
  }
  set records {}
  set state top
  set number 0
  foreach line $lines {
    incr number
    set where "$name line $number"
    lassign [classify $line $where] kind fields

    # States follow the order in which report_dcalc prints a block
    switch -- $state/$kind {
      top/blank - edges/blank {}
      top/library - edges/library {
        if {$state eq "edges" && $edges == 0} {
          dicorel::fail 1204 "$where: arc set of [dict get $header cell] ends before its first edge"
        }
        set header [dict create library [lindex $fields 0] sense ""]
        set state cell
      }
      cell/cell {
        dict set header cell [lindex $fields 0]
        set state sense
      }
      sense/sense {
        dict set header sense [lindex $fields 0]
        set state type
      }
      sense/type - type/type {
        dict set header type [lindex $fields 0]
        set edges 0
        set state edges
      }
      edges/edge {
        lassign $fields from_pin from_edge to_pin to_edge
        set record [dict merge $header [dict create source $name line $number \
          from_pin $from_pin from_edge [expr {$from_edge eq "^" ? "rise" : "fall"}] \
          to_pin $to_pin to_edge [expr {$to_edge eq "^" ? "rise" : "fall"}]]]
        set state open
      }
      open/pi {
        lassign $fields c2 rpi c1 ceff
        dict set record pi_c2 $c2
        dict set record pi_rpi $rpi
        dict set record pi_c1 $c1
        dict set record ceff $ceff
        set state pvt
      }
      open/pvt - pvt/pvt {
        lassign $fields process voltage temperature
        dict set record process $process
        dict set record voltage $voltage
        dict set record temperature $temperature
        set state idle
      }
      open/axis1 - pvt/axis1 - idle/axis1 {
        lassign $fields variable value ideal
        set axes [list $variable $value]
        if {$ideal ne ""} {
          dict set record ideal_clock 1
        } elseif {$variable eq "related_pin_transition"} {
          dict set record ideal_clock 0
        }
        set state axis2
      }
      axis2/axis2 {
        lappend axes {*}$fields
        set state index
      }
      index/index {
        set state rule
      }
      rule/rule {
        set state row
      }
      row/row {
        set rows 1
        set state rows
      }
      rows/row {
        if {[incr rows] > 2} {
          dicorel::fail 1202 "$where: more than two table rows"
        }
      }
      rows/blank {
        if {$rows != 1} {
          dicorel::fail 1202 "$where: blank line after the second table row"
        }
        set state value
      }
      rows/table_value - value/table_value {
        set table_value [lindex $fields 0]
        set state scale
      }
      scale/scale {
        set scale [lindex $fields 0]
        set state result
      }
      result/result {
        lassign $fields quantity value
        set quantity [string tolower $quantity]
        if {[dict exists $record $quantity]} {
          dicorel::fail 1202 "$where: a second $quantity in the block of line [dict get $record line]"
        }
        foreach {variable axis} $axes {
          if {[dict exists $record $variable] && [dict get $record $variable] != $axis} {
            dicorel::fail 1202 "$where: $variable $axis of the $quantity table disagrees with [dict get $record $variable]"
          }
          dict set record $variable $axis
        }
        dict set record ${quantity}_table_value $table_value
        dict set record ${quantity}_scale $scale
        dict set record $quantity $value
        set state idle
      }
      idle/blank {}
      idle/driver {
        if {![dict exists $record slew]} {
          dicorel::fail 1202 "$where: driver waveform slew before the slew"
        }
        dict set record driver_waveform_slew [lindex $fields 0]
      }
      idle/end {
        set gate [expr {[dict exists $record delay] && [dict exists $record slew]}]
        set check [expr {[dict exists $record check] && ![dict exists $record delay] && ![dict exists $record slew]}]
        if {!$gate && !$check} {
          dicorel::fail 1204 "$where: block of line [dict get $record line] has neither a delay and a slew nor a check alone"
        }
        lappend records $record
        incr edges
        set state edges
      }
      default {
        dicorel::fail 1202 "$where: line out of place: $line"
      }
    }
  }

  switch -- $state {
    top - edges {}
    open - pvt - idle - axis2 - index - rule - row - rows - value - scale - result {
      dicorel::fail 1204 "$name: text ends inside the block of line [dict get $record line] (truncated)"
    }
    default {
      dicorel::fail 1204 "$name: text ends inside the header of an arc set (truncated)"
    }
  }
  if {$state eq "edges" && $edges == 0} {
    dicorel::fail 1204 "$name: arc set of [dict get $header cell] ends before its first edge (truncated)"
  }
  if {[llength $records] == 0} {
    dicorel::fail 1205 "$name: no arc in the text"
  }
  return $records
}

################################################################
# ARC CLASS

proc dicorel::arcs::class_name {class} {
  variable classes
  if {![dict exists $classes $class]} {
    dicorel::fail 1211 "unknown arc class '$class'"
  }
  return [dict get $classes $class]
}

# Class of the arc from the cell's family and the pins. A report_dcalc arc
# type, when given, must agree with it.
proc dicorel::arcs::arc_class {cell from_pin to_pin {arc_type ""}} {
  variable sequential
  variable combinational
  set family [regsub {_[0-9]+$} [regsub {^.*__} $cell ""] ""]
  set class ""
  if {[dict exists $sequential $family]} {
    foreach arc [dict get $sequential $family] {
      lassign $arc from to name type
      if {$from eq $from_pin && $to eq $to_pin} {
        set class $name
        set expected $type
      }
    }
  } elseif {$family in $combinational && $to_pin in {X Y} && $from_pin ne $to_pin} {
    set class combinational
    set expected combinational
  }
  if {$class eq ""} {
    dicorel::fail 1212 "no arc class for $cell $from_pin to $to_pin"
  }
  if {$arc_type ne "" && $arc_type ne $expected} {
    dicorel::fail 1212 "$cell $from_pin to $to_pin has arc type '$arc_type', not '$expected'"
  }
  return $class
}

################################################################
# ROWS

# Error of STA against ngspice, in % of ngspice and in ps
proc dicorel::arcs::arc_error {sta_ps ngspice_ps} {
  return [list [expr {100.0*($sta_ps - $ngspice_ps)/$ngspice_ps}] [expr {$sta_ps - $ngspice_ps}]]
}

# fields: corner library instance cell from_pin to_pin edge load_ff sta_ps
# ngspice_ps, and arc_type optionally. Returns the row with class,
# error_pct and error_ps added.
proc dicorel::arcs::row {fields {where ""}} {
  set prefix [expr {$where eq "" ? "" : "$where: "}]
  foreach key {corner library instance cell from_pin to_pin edge load_ff sta_ps ngspice_ps} {
    if {![dict exists $fields $key] || [dict get $fields $key] eq ""} {
      dicorel::fail 1213 "${prefix}arc row has no $key"
    }
  }
  if {[dict get $fields edge] ni {rise fall}} {
    dicorel::fail 1213 "${prefix}edge '[dict get $fields edge]' is neither rise nor fall"
  }
  set what [string trimright $prefix ": "]
  if {$what eq ""} {
    set what "[dict get $fields instance] [dict get $fields from_pin] to [dict get $fields to_pin]"
  }
  foreach key {load_ff sta_ps ngspice_ps} {
    dict set fields $key [number [dict get $fields $key] $what $key]
  }
  if {[dict get $fields ngspice_ps] <= 0 || [dict get $fields load_ff] < 0} {
    dicorel::fail 1214 "$what: ngspice delay must be positive and load not negative\
      ([dict get $fields ngspice_ps] ps, [dict get $fields load_ff] fF)"
  }
  set arc_type [expr {[dict exists $fields arc_type] ? [dict get $fields arc_type] : ""}]
  dict set fields class [arc_class [dict get $fields cell] [dict get $fields from_pin] [dict get $fields to_pin] $arc_type]
  lassign [arc_error [dict get $fields sta_ps] [dict get $fields ngspice_ps]] pct ps
  dict set fields error_pct $pct
  dict set fields error_ps $ps
  return $fields
}

# Row of a report_dcalc delay arc. The load is the whole net: C1 + C2 of
# the pi model when parasitics are read, because the printed
# total_output_net_capacitance is then the effective capacitance.
proc dicorel::arcs::dcalc_row {record corner instance ngspice_ps} {
  if {![dict exists $record delay]} {
    dicorel::fail 1215 "[dict get $record source] line [dict get $record line]: a constraint arc has no delay row"
  }
  if {[dict exists $record pi_c1]} {
    set load [expr {[dict get $record pi_c1] + [dict get $record pi_c2]}]
  } elseif {[dict exists $record total_output_net_capacitance]} {
    set load [dict get $record total_output_net_capacitance]
  } else {
    dicorel::fail 1215 "[dict get $record source] line [dict get $record line]: no output capacitance"
  }
  return [row [dict create corner $corner library [dict get $record library] instance $instance \
                 cell [dict get $record cell] from_pin [dict get $record from_pin] \
                 to_pin [dict get $record to_pin] edge [dict get $record to_edge] \
                 load_ff [expr {1000*$load}] sta_ps [expr {1000*[dict get $record delay]}] \
                 ngspice_ps $ngspice_ps arc_type [dict get $record type]]]
}

# Rows of a tab-separated file whose first line names the fields
proc dicorel::arcs::read_rows {path} {
  set lines [split [dicorel::read_file $path] "\n"]
  set keys [split [lindex $lines 0] "\t"]
  set rows {}
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    if {[string trim $line] eq ""} { continue }
    set values [split $line "\t"]
    if {[llength $values] != [llength $keys]} {
      dicorel::fail 1216 "$path line $number: [llength $values] fields where the header names [llength $keys]"
    }
    set fields {}
    foreach key $keys value $values {
      dict set fields $key $value
    }
    lappend rows [row $fields "$path line $number"]
  }
  if {[llength $rows] == 0} {
    dicorel::fail 1216 "$path: no rows"
  }
  return $rows
}

################################################################
# GROUPS, HISTOGRAMS, MISSES

# Rows by class and output edge, in report order: {class edge rows} each
proc dicorel::arcs::groups {rows} {
  variable classes
  set groups {}
  foreach class [dict keys $classes] {
    foreach edge {rise fall} {
      set members {}
      foreach row $rows {
        if {[dict get $row class] eq $class && [dict get $row edge] eq $edge} {
          lappend members $row
        }
      }
      if {[llength $members] > 0} {
        lappend groups [list $class $edge $members]
      }
    }
  }
  return $groups
}

proc dicorel::arcs::bin_labels {} {
  variable bin_edges
  set labels [list "< [lindex $bin_edges 0]"]
  foreach low [lrange $bin_edges 0 end-1] high [lrange $bin_edges 1 end] {
    lappend labels "$low to $high"
  }
  lappend labels ">= [lindex $bin_edges end]"
  return $labels
}

proc dicorel::arcs::bin_of {pct} {
  variable bin_edges
  set index 0
  foreach edge $bin_edges {
    if {$pct >= $edge} {
      incr index
    }
  }
  return $index
}

# {class edge counts} per group, counts one per bin of bin_labels
proc dicorel::arcs::histograms {rows} {
  set out {}
  foreach group [groups $rows] {
    lassign $group class edge members
    set counts [lrepeat [llength [bin_labels]] 0]
    foreach row $members {
      set index [bin_of [dict get $row error_pct]]
      lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    lappend out [list $class $edge $counts]
  }
  return $out
}

proc dicorel::arcs::histogram_text {histograms} {
  set labels [bin_labels]
  set text "| class | edge | [join $labels { | }] |\n"
  append text "|---|---|[string repeat ---| [llength $labels]]\n"
  foreach histogram $histograms {
    lassign $histogram class edge counts
    append text "| [class_name $class] | $edge | [join $counts { | }] |\n"
  }
  return $text
}

proc dicorel::arcs::misses {rows} {
  variable miss_pct
  variable miss_ps
  set out {}
  foreach row $rows {
    if {abs([dict get $row error_pct]) > $miss_pct && abs([dict get $row error_ps]) > $miss_ps} {
      lappend out $row
    }
  }
  return $out
}

proc dicorel::arcs::median {values} {
  set sorted [lsort -real $values]
  set count [llength $sorted]
  if {$count == 0} {
    dicorel::fail 1217 "median of no values"
  }
  set middle [expr {$count/2}]
  if {$count % 2} {
    return [lindex $sorted $middle]
  }
  return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle])/2.0}]
}

# Row of the largest error in size, in %
proc dicorel::arcs::worst {rows} {
  set worst ""
  foreach row $rows {
    if {$worst eq "" || abs([dict get $row error_pct]) > abs([dict get $worst error_pct])} {
      set worst $row
    }
  }
  if {$worst eq ""} {
    dicorel::fail 1217 "worst of no rows"
  }
  return $worst
}

# Median and worst error per class and edge
proc dicorel::arcs::class_figures {rows} {
  set out {}
  foreach group [groups $rows] {
    lassign $group class edge members
    set errors {}
    foreach row $members {
      lappend errors [dict get $row error_pct]
    }
    lappend out [dict create class $class edge $edge count [llength $members] \
                   median_pct [median $errors] worst [worst $members]]
  }
  return $out
}

################################################################
# PLOTS

proc dicorel::arcs::gnuplot {} {
  global env
  set path [expr {[info exists env(PATH)] ? $env(PATH) : ""}]
  foreach dir [split $path :] {
    set program [file join $dir gnuplot]
    if {$dir ne "" && [file isfile $program] && [file executable $program]} {
      return $program
    }
  }
  dicorel::fail 1221 "gnuplot is not on PATH (Debian's gnuplot-nox, which scripts/setup installs)"
}

# One histogram as a PNG, with its data and script beside it
proc dicorel::arcs::plot_histogram {counts title path} {
  set program [gnuplot]
  if {[string first ' $path] >= 0 || [string first \" $title] >= 0} {
    dicorel::fail 1222 "plot path or title holds a quote: $path, $title"
  }
  set stem [file rootname $path]
  set data ""
  set top 1
  foreach label [bin_labels] count $counts {
    append data "\"$label\" $count\n"
    set top [expr {max($top, $count)}]
  }
  dicorel::write_file $stem.dat $data
  dicorel::write_file $stem.gp [join [list \
    "set terminal pngcairo size 800,450" \
    "set output '$path'" \
    "set title \"$title\"" \
    "set style data histograms" \
    "set style histogram gap 0.5" \
    "set style fill solid 0.5 border -1" \
    "set xtics nomirror" \
    "set xlabel \"error (%), STA less ngspice\"" \
    "set ylabel \"arcs\"" \
    "set yrange \[0:[expr {$top + 1}]\]" \
    "set ytics [expr {$top < 10 ? 1 : int(ceil($top/10.0))}]" \
    "set grid ytics" \
    "plot '$stem.dat' using 2:xtic(1) notitle" ""] "\n"]

  file delete -force $path
  if {[catch {exec $program $stem.gp 2>@1} output]} {
    dicorel::fail 1222 "gnuplot failed on $stem.gp: $output"
  }
  if {![file isfile $path]} {
    dicorel::fail 1223 "gnuplot wrote no $path"
  }
  set f [open $path rb]
  set signature [read $f 8]
  close $f
  if {$signature ne "\x89PNG\r\n\x1a\n"} {
    dicorel::fail 1223 "$path is not a PNG file"
  }
  return $path
}

# A PNG per class and edge under dir, named PREFIX_CLASS_EDGE.png
proc dicorel::arcs::plot_histograms {histograms dir prefix} {
  set files {}
  foreach histogram $histograms {
    lassign $histogram class edge counts
    lappend files [plot_histogram $counts "$prefix: [class_name $class], $edge" \
                     [file join $dir ${prefix}_${class}_$edge.png]]
  }
  return $files
}

################################################################
# REPORT

proc dicorel::arcs::short_cell {cell} {
  return [regsub {^.*__} $cell ""]
}

proc dicorel::arcs::is_kit_library {corner library} {
  return [expr {$library eq "${dicorel::library}__[dicorel::corner $corner kit]"}]
}

proc dicorel::arcs::relative {path} {
  set root $dicorel::root/
  if {[string first $root $path] == 0} {
    return [string range $path [string length $root] end]
  }
  return $path
}

# Rows of one corner and library, kit first, in the corners' order
proc dicorel::arcs::sections {rows} {
  foreach row $rows {
    dicorel::corner [dict get $row corner]
  }
  set sections {}
  foreach corner [dict keys $dicorel::corners] {
    set libraries {}
    foreach row $rows {
      set library [dict get $row library]
      if {[dict get $row corner] eq $corner && $library ni $libraries} {
        if {[is_kit_library $corner $library]} {
          set libraries [linsert $libraries 0 $library]
        } else {
          lappend libraries $library
        }
      }
    }
    foreach library $libraries {
      set members {}
      foreach row $rows {
        if {[dict get $row corner] eq $corner && [dict get $row library] eq $library} {
          lappend members $row
        }
      }
      lappend sections [list $corner $library $members]
    }
  }
  return $sections
}

# plots: optional dict "corner library" -> PNG files
# One row a line, for a spreadsheet; a field never holds a comma
proc dicorel::arcs::csv_text {rows} {
  set columns {corner library instance cell from_pin to_pin edge class load_ff sta_ps ngspice_ps error_pct error_ps}
  set text "corner,library,instance,cell,from_pin,to_pin,edge,class,load_fF,report_dcalc_ps,ngspice_ps,error_pct,error_ps\n"
  foreach row $rows {
    set fields {}
    foreach column $columns {
      set value [dict get $row $column]
      if {[regexp {[,"\n]} $value]} {
        dicorel::fail 1218 "arc row of [dict get $row instance]: $column '$value' holds a comma, quote or line break"
      }
      if {$column in {load_ff sta_ps ngspice_ps error_pct error_ps}} {
        set value [format %.4f $value]
      }
      lappend fields $value
    }
    append text [join $fields ,] \n
  }
  return $text
}

proc dicorel::arcs::report_text {rows command {plots {}}} {
  variable miss_pct
  variable miss_ps
  set text "# Per-arc correlation\n\n"
  append text "Made by `$command`.\n\n"
  append text "Each arc and output edge is timed by report_dcalc and measured by ngspice in\n"
  append text "its circuit. The error is report_dcalc less ngspice, in % of ngspice and in\n"
  append text "ps, so a slower ngspice gives a negative error. An arc misses when its error\n"
  append text [format "passes both %g%% and %g ps. A histogram counts an error that lies on a bin\n" $miss_pct $miss_ps]
  append text "edge in the bin above it.\n"

  foreach section [sections $rows] {
    lassign $section corner library members
    set kit [is_kit_library $corner $library]
    append text "\n## $corner, $library ([expr {$kit ? "kit" : "ours"}])\n\n"
    append text "| instance | load (fF) | arc | edge | report_dcalc (ps) | ngspice (ps) | error (%) |\n"
    append text "|---|---|---|---|---|---|---|\n"
    foreach row $members {
      append text [format "| %s (%s) | %.2f | %s to %s | %s | %.1f | %.1f | %.2f |\n" \
        [dict get $row instance] [short_cell [dict get $row cell]] [dict get $row load_ff] \
        [dict get $row from_pin] [dict get $row to_pin] [dict get $row edge] \
        [dict get $row sta_ps] [dict get $row ngspice_ps] [dict get $row error_pct]]
    }

    append text "\n### Histograms\n\n"
    append text "Arcs per error bin (%).\n\n"
    append text [histogram_text [histograms $members]]
    if {[dict exists $plots "$corner $library"]} {
      append text "\nPlots:"
      foreach file [dict get $plots "$corner $library"] {
        append text " `[relative $file]`"
      }
      append text "\n"
    }

    append text "\n### Misses\n\n"
    set missed [misses $members]
    if {$kit} {
      append text "Misses of the kit's Liberty are findings. They are listed here and fail nothing.\n\n"
    }
    if {[llength $missed] == 0} {
      append text "No arc misses.\n"
    } else {
      append text "| instance | arc | edge | error (%) | error (ps) |\n|---|---|---|---|---|\n"
      foreach row $missed {
        append text [format "| %s (%s) | %s to %s | %s | %.2f | %.1f |\n" \
          [dict get $row instance] [short_cell [dict get $row cell]] [dict get $row from_pin] \
          [dict get $row to_pin] [dict get $row edge] [dict get $row error_pct] [dict get $row error_ps]]
      }
    }

    append text "\n### Medians and worst errors\n\n"
    append text "| class | edge | arcs | median (%) | worst (%) | worst (ps) | worst arc |\n"
    append text "|---|---|---|---|---|---|---|\n"
    foreach figure [class_figures $members] {
      set row [dict get $figure worst]
      append text [format "| %s | %s | %d | %.2f | %.2f | %.1f | %s %s to %s |\n" \
        [class_name [dict get $figure class]] [dict get $figure edge] [dict get $figure count] \
        [dict get $figure median_pct] [dict get $row error_pct] [dict get $row error_ps] \
        [dict get $row instance] [dict get $row from_pin] [dict get $row to_pin]]
    }
  }
  return $text
}
