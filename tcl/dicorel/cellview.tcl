namespace eval dicorel::cellview {
  variable texts      ;# file -> text
  variable modules    ;# Verilog file -> dict cell -> module offsets
  variable views      ;# cell,verilog,lef -> view
  array set texts {}
  array set modules {}
  array set views {}
}

proc dicorel::cellview::kit_file {kind} {
  set library $dicorel::library
  set ref [file join [dicorel::pdk_root] libs.ref $library]
  switch -- $kind {
    verilog { return [file join $ref verilog $library.v] }
    lef { return [file join $ref lef $library.lef] }
  }
}

# Area, pins, supply pins and function of a cell from the Verilog model and
# the LEF. The kit files are used unless others are given.
proc dicorel::cellview::read {cell {verilog ""} {lef ""}} {
  variable views
  if {$verilog eq ""} {
    set verilog [kit_file verilog]
  }
  if {$lef eq ""} {
    set lef [kit_file lef]
  }
  set key $cell,$verilog,$lef
  if {[info exists views($key)]} {
    return $views($key)
  }

  set macro [lef_macro $lef $cell]
  set supplies {}
  set signals {}
  foreach pin [dict get $macro pins] {
    if {[dict get $pin use] in {POWER GROUND}} {
      dict set supplies [dict get $pin name] $pin
    } else {
      dict set signals [dict get $pin name] $pin
    }
  }

  lassign [functional_models $verilog $cell $supplies] plain powered
  set view [dict create name $cell area [dict get $macro area]]
  dict set view pins [signal_pins $cell $plain $signals $verilog $lef]
  dict set view pg_pins [supply_pins $cell $powered $supplies $verilog $lef]
  set logic [logic $cell $plain $verilog]
  if {[dict exists $logic ff]} {
    dict set view ff [dict get $logic ff]
  }
  dict set view functions [dict get $logic functions]
  set views($key) $view
  return $view
}

################################################################
# FILE CACHE

proc dicorel::cellview::text {file} {
  variable texts
  if {![info exists texts($file)]} {
    set texts($file) [dicorel::read_file $file]
  }
  return $texts($file)
}

proc dicorel::cellview::line_at {file offset} {
  set text [text $file]
  return [expr {[regexp -all "\n" [string range $text 0 [expr {$offset - 1}]]] + 1}]
}

################################################################
# LEF

# SIZE and pins of one macro, each pin a dict of name, use, direction (empty
# when the LEF gives none) and line.
proc dicorel::cellview::lef_macro {file cell} {
  set text [text $file]
  set name [string map {$ \\$ . \\.} $cell]
  if {![regexp -line -indices "^MACRO\\s+$name\\s*\$" $text start]} {
    dicorel::fail 703 "$file has no MACRO $cell"
  }
  set start [lindex $start 0]
  set line [line_at $file $start]
  set first_line $line
  if {![regexp -line -indices -start $start "^END\\s+$name\\s*\$" $text end]} {
    dicorel::fail 704 "$file line $first_line: MACRO $cell has no END $cell"
  }

  set size ""
  set pins {}
  set pin ""
  set depth 0
  foreach row [split [string range $text $start [expr {[lindex $end 0] - 1}]] "\n"] {
    set words [regexp -all -inline {[^\s;]+} $row]
    switch -- [lindex $words 0] {
      SIZE {
        lassign $words - width by height
        if {$by ne "BY" || ![string is double -strict $width] || ![string is double -strict $height]
            || $width <= 0 || $height <= 0} {
          dicorel::fail 705 "$file line $line: SIZE of $cell is not 'W BY H': [string trim $row]"
        }
        set size [list $width $height]
      }
      PIN {
        if {$depth != 0} {
          dicorel::fail 704 "$file line $line: PIN inside another block of $cell"
        }
        set pin [dict create name [lindex $words 1] use "" direction "" line $line]
        set depth 1
      }
      PORT - OBS {
        incr depth
      }
      END {
        if {$depth == 0} {
          dicorel::fail 704 "$file line $line: END outside a block of $cell"
        }
        if {$depth == 1 && $pin ne ""} {
          if {[lindex $words 1] ne [dict get $pin name]} {
            dicorel::fail 704 "$file line $line: PIN [dict get $pin name] of $cell is closed by '[string trim $row]'"
          }
          lappend pins $pin
          set pin ""
        }
        incr depth -1
      }
      USE {
        if {$pin ne "" && $depth == 1} {
          dict set pin use [lindex $words 1]
        }
      }
      DIRECTION {
        if {$pin ne "" && $depth == 1} {
          dict set pin direction [string tolower [lindex $words 1]]
        }
      }
    }
    incr line
  }
  if {$depth != 0} {
    dicorel::fail 704 "$file line $first_line: MACRO $cell ends inside a block"
  }
  if {$size eq ""} {
    dicorel::fail 705 "$file line $first_line: MACRO $cell has no SIZE"
  }
  foreach pin $pins {
    set use [dict get $pin use]
    set where "$file line [dict get $pin line]: PIN [dict get $pin name] of $cell"
    if {$use eq ""} {
      dicorel::fail 706 "$where has no USE"
    }
    if {$use ni {SIGNAL CLOCK POWER GROUND}} {
      dicorel::fail 706 "$where has USE $use, which is not supported yet"
    }
  }

  # LEF sizes carry three decimals, so the area is rounded to 1e-6 um2.
  lassign $size width height
  return [dict create area [expr {round($width*$height*1e6)/1e6}] pins $pins]
}

################################################################
# VERILOG

# Offsets of every module of a file by name, found once per process.
proc dicorel::cellview::module_index {file} {
  variable modules
  if {![info exists modules($file)]} {
    set text [text $file]
    set index {}
    foreach {whole name} [regexp -all -inline -line -indices {^[ \t]*module\s+([A-Za-z_][\w$]*)} $text] {
      dict lappend index [string range $text {*}$name] [lindex $whole 0]
    }
    set modules($file) $index
  }
  return $modules($file)
}

# Comments become blanks, so offsets and line numbers still hold.
proc dicorel::cellview::blank_comments {text} {
  foreach pattern {{//[^\n]*} {/\*.*?\*/}} {
    foreach range [lreverse [regexp -all -inline -indices $pattern $text]] {
      lassign $range from to
      set blank [regsub -all {[^\n]} [string range $text $from $to] " "]
      set text [string replace $text $from $to $blank]
    }
  }
  return $text
}

proc dicorel::cellview::parse_module {file cell body first_line} {
  set module [dict create line $first_line ports {} directions {} instances {} specify 0]
  set offset 0
  foreach statement [split $body ";"] {
    set line [expr {$first_line + [regexp -all "\n" [string range $body 0 [expr {$offset - 1}]]]}]
    regexp {^\s*} $statement lead
    incr line [regexp -all "\n" $lead]
    incr offset [expr {[string length $statement] + 1}]
    set statement [string trim $statement]
    if {$statement eq "" || [dict get $module specify]} {
      continue
    }
    set words [regexp -all -inline {[^\s,]+} $statement]
    switch -glob -- [lindex $words 0] {
      module {
        if {![regexp {^module\s+\S+\s*\(([^()]*)\)$} $statement - ports]} {
          dicorel::fail 708 "$file line $line: cannot read the port list of $cell"
        }
        dict set module ports [regexp -all -inline {[^\s,]+} $ports]
      }
      input - output - inout {
        foreach port [lrange $words 1 end] {
          dict set module directions $port [lindex $words 0]
        }
      }
      specify {
        dict set module specify 1
      }
      wire - reg - supply0 - supply1 - assign - `* {}
      default {
        if {![regexp {^([\w$]+)\s+(?:`\w+\s+|#\S+\s+)?(\w+)\s*\(([^()]*)\)$} $statement - type name connections]} {
          dicorel::fail 708 "$file line $line: cannot read this statement of $cell: [regsub -all {\s+} $statement " "]"
        }
        set nets {}
        foreach net [split $connections ,] {
          lappend nets [string trim $net]
        }
        dict lappend module instances [dict create type $type name $name nets $nets line $line]
      }
    }
  }
  if {[llength [dict get $module ports]] == 0} {
    dicorel::fail 708 "$file line $first_line: module $cell has no port list"
  }
  return $module
}

# The functional models of a cell, the one without and the one with supply
# ports. Variants without a specify block that differ only in their line are
# the same model (the kit repeats some for its timing variant).
proc dicorel::cellview::functional_models {file cell supplies} {
  set index [module_index $file]
  if {![dict exists $index $cell]} {
    dicorel::fail 702 "$file has no module $cell"
  }
  set text [text $file]
  set plain {}
  set powered {}
  foreach start [dict get $index $cell] {
    set first_line [line_at $file $start]
    set end [string first endmodule $text $start]
    if {$end < 0} {
      dicorel::fail 708 "$file line $first_line: module $cell has no endmodule"
    }
    set body [blank_comments [string range $text $start [expr {$end - 1}]]]
    set module [parse_module $file $cell $body $first_line]
    if {[dict get $module specify]} {
      continue
    }
    set kind plain
    foreach port [dict get $module ports] {
      if {[dict exists $supplies $port]} {
        set kind powered
      }
    }
    lappend $kind $module
  }

  set out {}
  foreach kind {plain powered} {
    set distinct {}
    set lines {}
    foreach module [set $kind] {
      lappend lines [dict get $module line]
      set shape [list [dict get $module ports] [dict get $module directions]]
      foreach instance [dict get $module instances] {
        lappend shape [dict remove $instance line]
      }
      if {![dict exists $distinct $shape]} {
        dict set distinct $shape $module
      }
    }
    set label [expr {$kind eq "plain" ? "without" : "with"}]
    if {[dict size $distinct] == 0} {
      dicorel::fail 707 "$file: cell $cell has no functional model $label supply ports"
    }
    if {[dict size $distinct] > 1} {
      dicorel::fail 707 "$file: cell $cell has [dict size $distinct] different functional models $label supply ports (lines [join $lines {, }])"
    }
    lappend out [lindex [dict values $distinct] 0]
  }
  return $out
}

################################################################
# PINS

proc dicorel::cellview::signal_pins {cell module signals verilog lef} {
  set where "$verilog line [dict get $module line]"
  set ports [dict get $module ports]
  if {[lsort $ports] ne [lsort [dict keys $signals]]} {
    dicorel::fail 710 "$cell: ports of the model at $where ([lsort $ports]) differ from the signal pins in $lef ([lsort [dict keys $signals]])"
  }
  set pins {}
  dict for {name pin} $signals {
    if {![dict exists $module directions $name]} {
      dicorel::fail 711 "$where: port $name of $cell has no direction"
    }
    set direction [dict get $module directions $name]
    if {$direction ni {input output}} {
      dicorel::fail 711 "$where: port $name of $cell is $direction, which is not supported yet"
    }
    if {[dict get $pin direction] ni [list "" $direction]} {
      dicorel::fail 711 "$cell: pin $name is $direction at $where and [dict get $pin direction] in $lef line [dict get $pin line]"
    }
    set clock [expr {[dict get $pin use] eq "CLOCK" ? "true" : "false"}]
    lappend pins [dict create name $name direction $direction clock $clock]
  }
  return $pins
}

# Supplies that the powered model feeds to its primitives are the primary
# rails, the others are body ties.
proc dicorel::cellview::supply_pins {cell module supplies verilog lef} {
  set where "$verilog line [dict get $module line]"
  foreach name [dict keys $supplies] {
    if {$name ni [dict get $module ports]} {
      dicorel::fail 710 "$cell: supply pin $name of $lef is not a port of the model at $where"
    }
  }
  set fed {}
  foreach instance [dict get $module instances] {
    foreach net [dict get $instance nets] {
      if {[dict exists $supplies $net]} {
        dict set fed $net 1
      }
    }
  }

  set pg_pins {}
  set types {}
  dict for {name pin} $supplies {
    set power [expr {[dict get $pin use] eq "POWER"}]
    if {[dict exists $fed $name]} {
      set type [expr {$power ? "primary_power" : "primary_ground"}]
    } else {
      set type [expr {$power ? "nwell" : "pwell"}]
    }
    lappend types $type
    lappend pg_pins [dict create name $name pg_type $type voltage_name $name]
  }
  foreach type {primary_power primary_ground} {
    if {$type ni $types} {
      dicorel::fail 713 "$cell: the model at $where feeds no [lindex [split $type _] 1] pin of $lef to a primitive"
    }
  }
  return $pg_pins
}

################################################################
# FUNCTION

# Flip-flop and output functions from the model without supply ports: a
# rising-edge flip-flop, with or without an active-high reset, and the gate
# primitives, through internal nets
namespace eval dicorel::cellview {
  variable gates {buf not and nand or nor xor xnor}
  # User primitives read as gates: output first, then inputs
  variable udp_gates {
    udp_mux_2to1 {X A0 A1 S}
  }
  variable flops {
    udp_dff$P  {Q D CLK}
    udp_dff$PR {Q D CLK RESET}
  }
}

proc dicorel::cellview::logic {cell module verilog} {
  variable gates
  variable flops
  variable udp_gates
  set ports [dict create]
  dict for {primitive nets} $flops {
    dict set ports ${dicorel::library}__$primitive $nets
  }
  set udps [dict create]
  dict for {primitive nets} $udp_gates {
    dict set udps ${dicorel::library}__$primitive $primitive
  }
  foreach instance [dict get $module instances] {
    set type [dict get $instance type]
    if {$type ni [concat [dict keys $ports] [dict keys $udps] $gates]} {
      dicorel::fail 709 "$verilog line [dict get $instance line]: primitive $type of cell $cell is not supported yet"
    }
  }

  set inputs {}
  set outputs {}
  dict for {port direction} [dict get $module directions] {
    if {$direction eq "input"} {
      lappend inputs $port
    } elseif {$direction eq "output"} {
      lappend outputs $port
    }
  }

  # FLIP-FLOP
  set state ""
  set reset ""
  set logic [dict create functions {}]
  foreach instance [dict get $module instances] {
    set type [dict get $instance type]
    if {![dict exists $ports $type]} {
      continue
    }
    set where "$verilog line [dict get $instance line]"
    if {$state ne ""} {
      dicorel::fail 709 "$where: a second flip-flop in cell $cell is not supported yet"
    }
    set nets [dict get $instance nets]
    set names [dict get $ports $type]
    if {[llength $nets] != [llength $names]} {
      dicorel::fail 708 "$where: flip-flop of $cell needs ([join $names {, }]), found ([join $nets {, }])"
    }
    foreach net $nets name $names {
      if {$net eq ""} {
        dicorel::fail 708 "$where: flip-flop of $cell leaves $name unconnected"
      }
    }
    lassign $nets state data clock reset
    set flop_where $where
    if {$clock ni $inputs} {
      dicorel::fail 709 "$where: flip-flop of $cell clocked from internal net $clock is not supported yet"
    }
    dict set logic ff [dict create state IQ state_n IQ_N clocked_on $clock next_state $data]
  }

  # GATES BY THE NET THEY DRIVE
  set drivers [dict create]
  foreach instance [dict get $module instances] {
    set type [dict get $instance type]
    if {$type ni $gates && ![dict exists $udps $type]} {
      continue
    }
    set where "$verilog line [dict get $instance line]"
    set nets [dict get $instance nets]
    if {[dict exists $udps $type]} {
      set type [dict get $udps $type]
      set names [dict get $udp_gates $type]
      if {[llength $nets] != [llength $names] || "" in $nets} {
        dicorel::fail 708 "$where: $type of $cell needs ([join $names {, }]), found ([join $nets {, }])"
      }
    }
    set least [expr {$type in {buf not} ? 2 : 3}]
    if {[llength $nets] < $least || ($type in {buf not} && [llength $nets] != 2)} {
      dicorel::fail 708 "$where: $type of $cell needs (out, in[expr {$least == 3 ? ", in ..." : ""}]), found ([join $nets {, }])"
    }
    set out [lindex $nets 0]
    if {[dict exists $drivers $out] || $out eq $state || $out in $inputs} {
      dicorel::fail 712 "$where: [expr {$out in $outputs ? "output" : "net"}] $out of $cell is driven twice"
    }
    dict set drivers $out [dict create type $type ins [lrange $nets 1 end] where $where]
  }

  # NEXT STATE THROUGH GATES
  if {$state ne ""} {
    set data [dict get $logic ff next_state]
    if {$data ni $inputs} {
      dict set logic ff next_state [expression $cell $data $drivers $inputs $state {}]
    }
  }

  # ASYNCHRONOUS RESET
  if {$reset ne ""} {
    set clear [expression $cell $reset $drivers $inputs $state {}]
    foreach name [regexp -all -inline {\w+} $clear] {
      if {$name ni $inputs} {
        dicorel::fail 709 "$flop_where: reset of the flip-flop of $cell follows its own state, which is not supported yet"
      }
    }
    dict set logic ff clear $clear
  }

  foreach out $outputs {
    if {![dict exists $drivers $out]} {
      dicorel::fail 712 "$verilog line [dict get $module line]: output $out of $cell is not driven by a gate"
    }
    dict set logic functions $out [expression $cell $out $drivers $inputs $state {}]
  }
  return $logic
}

# Liberty expression of a net, the flip-flop state named IQ
proc dicorel::cellview::expression {cell net drivers inputs state seen} {
  if {$state ne "" && $net eq $state} {
    return IQ
  }
  if {$net in $inputs} {
    return $net
  }
  if {![dict exists $drivers $net]} {
    dicorel::fail 709 "cell $cell reads internal net $net, which no gate drives"
  }
  set gate [dict get $drivers $net]
  if {$net in $seen} {
    dicorel::fail 709 "[dict get $gate where]: net $net of $cell feeds back on itself"
  }
  set terms {}
  foreach in [dict get $gate ins] {
    lappend terms [expression $cell $in $drivers $inputs $state [concat $seen [list $net]]]
  }
  set type [dict get $gate type]
  switch -- $type {
    buf { return [lindex $terms 0] }
    udp_mux_2to1 {
      lassign $terms zero one select
      return "(($zero&![parenthesised $select])|($one&[parenthesised $select]))"
    }
    not {
      set term [lindex $terms 0]
      return [expr {[regexp {^!?\w+$|^\(.*\)$} $term] && ![regexp {^!} $term] ? "!$term" : "!($term)"}]
    }
  }
  set operator [dict get {and & nand & or | nor | xor ^ xnor ^} $type]
  set joined "([join $terms $operator])"
  return [expr {$type in {nand nor xnor} ? "!$joined" : $joined}]
}

proc dicorel::cellview::parenthesised {term} {
  expr {[regexp {^!?\w+$|^\(.*\)$} $term] ? $term : "($term)"}
}
