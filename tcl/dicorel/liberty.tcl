namespace eval dicorel::liberty {
  # Axis variables of each table kind, in the order the callers read them
  variable axes {
    delay {input_net_transition total_output_net_capacitance}
    constraint {related_pin_transition constrained_pin_transition}
    mpw {related_pin_transition}
  }
}

################################################################
# TOKENS AND TREE

# A node is {group NAME ARGS CHILDREN LINE}, {simple NAME VALUE LINE}
# or {complex NAME ARGS LINE}. ARGS is a list of unquoted strings.

proc dicorel::liberty::tokenize {text file first_line} {
  set tokens {}
  set line $first_line
  set n [string length $text]
  set i 0
  while {$i < $n} {
    set c [string index $text $i]
    if {$c eq "\n"} {
      incr line
      incr i
    } elseif {[string is space $c] || $c eq "\\"} {
      incr i
    } elseif {$c eq "/" && [string index $text [expr {$i + 1}]] eq "*"} {
      set end [string first "*/" $text [expr {$i + 2}]]
      if {$end < 0} {
        dicorel::fail 101 "$file line $line: comment is not closed"
      }
      incr line [regexp -all "\n" [string range $text $i $end]]
      set i [expr {$end + 2}]
    } elseif {$c eq "\""} {
      set end [string first "\"" $text [expr {$i + 1}]]
      if {$end < 0} {
        dicorel::fail 102 "$file line $line: string is not closed"
      }
      set s [string range $text [expr {$i + 1}] [expr {$end - 1}]]
      lappend tokens [list str $s $line]
      incr line [regexp -all "\n" $s]
      set i [expr {$end + 1}]
    } elseif {[string first $c "(){};:,"] >= 0} {
      lappend tokens [list $c $c $line]
      incr i
    } else {
      regexp -start $i -indices {[^\s(){};:,"\\]+} $text range
      set end [lindex $range 1]
      lappend tokens [list word [string range $text $i $end] $line]
      set i [expr {$end + 1}]
    }
  }
  return $tokens
}

proc dicorel::liberty::parse_text {text file {first_line 1}} {
  variable toks [tokenize $text $file $first_line]
  variable pos 0
  variable fname $file
  set nodes {}
  while {$pos < [llength $toks]} {
    lappend nodes [parse_statement]
  }
  return $nodes
}

proc dicorel::liberty::peek {} {
  variable toks
  variable pos
  return [lindex $toks $pos]
}

proc dicorel::liberty::next_token {} {
  variable toks
  variable pos
  variable fname
  if {$pos >= [llength $toks]} {
    set last [lindex $toks end 2]
    dicorel::fail 103 "$fname line $last: file ends inside a statement"
  }
  set tok [lindex $toks $pos]
  incr pos
  return $tok
}

proc dicorel::liberty::expect {type} {
  variable fname
  set tok [next_token]
  if {[lindex $tok 0] ne $type} {
    dicorel::fail 104 "$fname line [lindex $tok 2]: expected '$type', found '[lindex $tok 1]'"
  }
  return $tok
}

proc dicorel::liberty::parse_statement {} {
  variable fname
  set tok [next_token]
  if {[lindex $tok 0] ni {word str}} {
    dicorel::fail 105 "$fname line [lindex $tok 2]: unexpected '[lindex $tok 1]'"
  }
  set name [lindex $tok 1]
  set line [lindex $tok 2]
  set tok [next_token]
  switch -- [lindex $tok 0] {
    : {
      set value {}
      while {[lindex [peek] 0] ni {; \}}} {
        lappend value [lindex [next_token] 1]
      }
      if {[lindex [peek] 0] eq ";"} {
        next_token
      }
      return [list simple $name [join $value " "] $line]
    }
    ( {
      set args {}
      set depth 1
      while 1 {
        set t [next_token]
        switch -- [lindex $t 0] {
          ( { incr depth }
          ) {
            incr depth -1
            if {$depth == 0} { break }
          }
          , {}
          default { lappend args [lindex $t 1] }
        }
      }
      if {[lindex [peek] 0] eq "\{"} {
        next_token
        set children {}
        while {[lindex [peek] 0] ne "\}"} {
          lappend children [parse_statement]
        }
        next_token
        return [list group $name $args $children $line]
      }
      if {[lindex [peek] 0] eq ";"} {
        next_token
      }
      return [list complex $name $args $line]
    }
    default {
      dicorel::fail 106 "$fname line [lindex $tok 2]: expected ':' or '(' after '$name'"
    }
  }
}

################################################################
# TREE ACCESS

proc dicorel::liberty::children {node {kind ""} {name ""}} {
  set out {}
  foreach child [lindex $node 3] {
    if {$kind ne "" && [lindex $child 0] ne $kind} { continue }
    if {$name ne "" && [lindex $child 1] ne $name} { continue }
    lappend out $child
  }
  return $out
}

proc dicorel::liberty::groups {node name {arg ""}} {
  set out {}
  foreach child [children $node group $name] {
    if {$arg eq "" || [lindex $child 2 0] eq $arg} {
      lappend out $child
    }
  }
  return $out
}

proc dicorel::liberty::attr {node name {default "\x00"}} {
  foreach child [lindex $node 3] {
    if {[lindex $child 0] eq "simple" && [lindex $child 1] eq $name} {
      return [lindex $child 2]
    }
  }
  return $default
}

proc dicorel::liberty::complex_args {node name} {
  foreach child [lindex $node 3] {
    if {[lindex $child 0] eq "complex" && [lindex $child 1] eq $name} {
      return [lindex $child 2]
    }
  }
  return "\x00"
}

# index_1 ("a, b") and values ("a, b", "c, d") as numbers
proc dicorel::liberty::numbers {strings {where "table"}} {
  set out {}
  foreach s $strings {
    set row {}
    foreach v [split $s ,] {
      set v [string trim $v]
      if {![string is double -strict $v]} {
        dicorel::fail 107 "$where: not a number: '$v'"
      }
      lappend row [expr {double($v)}]
    }
    lappend out $row
  }
  return $out
}

################################################################
# KIT FILE

# Cached text of a kit file: the header (everything ahead of the first cell)
# and the offset of each cell group.
proc dicorel::liberty::load_file {file} {
  variable files
  if {[info exists files($file)]} {
    return
  }
  if {![file readable $file]} {
    dicorel::fail 110 "cannot read Liberty file $file"
  }
  set f [open $file r]
  set text [read $f]
  close $f
  set first [regexp -indices -inline {\n\s*cell\s*\(} $text]
  if {$first eq ""} {
    dicorel::fail 111 "$file has no cell group"
  }
  set files($file) $text
  set files($file,header_end) [lindex $first 0 0]
}

proc dicorel::liberty::read_header {file} {
  variable files
  load_file $file
  set text [string range $files($file) 0 $files($file,header_end)]
  set tree [lindex [parse_text "$text\n\}" $file] 0]
  if {[lindex $tree 0] ne "group" || [lindex $tree 1] ne "library"} {
    dicorel::fail 112 "$file does not start with a library group"
  }

  set header [dict create file $file library [lindex $tree 2 0]]
  foreach name {time_unit voltage_unit current_unit leakage_power_unit
                pulling_resistance_unit
                input_threshold_pct_rise input_threshold_pct_fall
                output_threshold_pct_rise output_threshold_pct_fall
                slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
                slew_derate_from_library nom_voltage nom_temperature nom_process
                default_operating_conditions delay_model} {
    set value [attr $tree $name]
    if {$value eq "\x00"} {
      dicorel::fail 113 "$file: header has no $name"
    }
    if {[regexp {pct|derate|^nom_} $name] && ![string is double -strict $value]} {
      dicorel::fail 117 "$file: header's $name is not a number ($value)"
    }
    dict set header $name $value
  }
  set cap [complex_args $tree capacitive_load_unit]
  if {$cap eq "\x00"} {
    dicorel::fail 113 "$file: header has no capacitive_load_unit"
  }
  dict set header capacitive_load_unit $cap

  set conditions [groups $tree operating_conditions [dict get $header default_operating_conditions]]
  if {[llength $conditions] != 1} {
    dicorel::fail 113 "$file: header has no operating_conditions [dict get $header default_operating_conditions]"
  }
  set conditions [lindex $conditions 0]
  foreach name {voltage process temperature} {
    set value [attr $conditions $name]
    if {$value eq "\x00"} {
      dicorel::fail 113 "$file: operating_conditions has no $name"
    }
    dict set header operating_$name $value
  }

  set voltage_map {}
  foreach node [children $tree complex voltage_map] {
    lappend voltage_map [lindex $node 2]
  }
  dict set header voltage_map $voltage_map

  set waveforms [children $tree group normalized_driver_waveform]
  if {[llength $waveforms] == 0} {
    dicorel::fail 113 "$file: header has no normalized_driver_waveform"
  }
  set wave [lindex $waveforms 0]
  set index_1 [complex_args $wave index_1]
  set index_2 [complex_args $wave index_2]
  set values [complex_args $wave values]
  if {$index_1 eq "\x00" || $index_2 eq "\x00" || $values eq "\x00"} {
    dicorel::fail 113 "$file: normalized_driver_waveform lacks index_1, index_2 or values"
  }
  dict set header driver_waveform [dict create \
    name [attr $wave driver_waveform_name ""] \
    index_1 [lindex [numbers $index_1 "$file line [lindex $wave 4]: driver waveform"] 0] \
    index_2 [lindex [numbers $index_2 "$file line [lindex $wave 4]: driver waveform"] 0] \
    values [numbers $values "$file line [lindex $wave 4]: driver waveform"]]
  return $header
}

# The cell group of a kit file, parsed.
proc dicorel::liberty::read_cell {file cell} {
  variable files
  load_file $file
  set text $files($file)
  set start [string first "cell (\"$cell\")" $text]
  if {$start < 0} {
    dicorel::fail 114 "$file has no cell $cell"
  }
  set open [string first "\{" $text $start]
  set depth 0
  set n [string length $text]
  for {set i $open} {$i < $n} {incr i} {
    switch -- [string index $text $i] {
      "\{" { incr depth }
      "\}" {
        incr depth -1
        if {$depth == 0} { break }
      }
    }
  }
  if {$depth != 0} {
    dicorel::fail 115 "$file: cell $cell is not closed"
  }
  set line [expr {[regexp -all "\n" [string range $text 0 $start]] + 1}]
  set node [lindex [parse_text [string range $text $start $i] $file $line] 0]
  lappend node $file
  return $node
}

# Timing groups of a pin: a list of dicts with related_pin, timing_type,
# timing_sense, when and the tables by name (template, line, index_1,
# index_2, values), each as the file writes it.
proc dicorel::liberty::timing_groups {cell_node pin} {
  set out {}
  foreach pin_node [groups $cell_node pin $pin] {
    foreach timing [children $pin_node group timing] {
      set entry [dict create pin $pin]
      foreach name {related_pin timing_type timing_sense when} {
        set value [attr $timing $name]
        if {$value ne "\x00"} {
          dict set entry $name $value
        }
      }
      set tables {}
      foreach table [children $timing group] {
        set t [dict create template [lindex $table 2 0] line [lindex $table 4]]
        foreach axis {index_1 index_2 values} {
          set value [complex_args $table $axis]
          if {$value ne "\x00"} {
            set where "[lindex $cell_node 5] line [lindex $table 4]: $axis of [lindex $table 1]"
            set numbers [numbers $value $where]
            if {$axis ne "values"} {
              set numbers [lindex $numbers 0]
            }
            dict set t $axis $numbers
          }
        }
        dict set tables [lindex $table 1] $t
      }
      dict set entry tables $tables
      lappend out $entry
    }
  }
  return $out
}

# A table of a cell node from read_cell or committed_cell, oriented by its
# template to the axes of its kind.
proc dicorel::liberty::find_table {cell_node pin related timing_type table} {
  set file [lindex $cell_node 5]
  if {$file eq ""} {
    dicorel::fail 124 "cell [lindex $cell_node 2 0] carries no file name, so its table templates cannot be read"
  }
  foreach group [timing_groups $cell_node $pin] {
    if {[dict get $group related_pin] eq $related
        && [dict get $group timing_type] eq $timing_type
        && [dict exists $group tables $table]} {
      return [orient [dict get $group tables $table] $table $timing_type $file]
    }
  }
  dicorel::fail 116 "no $table of $pin from $related ($timing_type) in cell [lindex $cell_node 2 0]"
}

# The 'when' conditions of the cell's leakage_power groups, in file order.
proc dicorel::liberty::leakage_states {cell_node} {
  set out {}
  foreach node [children $cell_node group leakage_power] {
    set when [attr $node when]
    if {$when ne "\x00"} {
      lappend out $when
    }
  }
  return $out
}

################################################################
# TABLE TEMPLATES

# The lu_table_template groups of a Liberty file by name, each with its
# line, variables, variable lines and own indices. The cache key holds the
# file's time and size, because our own library is rewritten in place.
proc dicorel::liberty::templates {file} {
  variable template_cache
  if {![file readable $file]} {
    dicorel::fail 110 "cannot read Liberty file $file"
  }
  set key [list $file [file mtime $file] [file size $file]]
  if {[info exists template_cache($key)]} {
    return $template_cache($key)
  }

  set text [dicorel::read_file $file]
  if {![regexp -indices {\n\s*cell\s*\(} $text first]} {
    dicorel::fail 111 "$file has no cell group"
  }
  set tree [lindex [parse_text "[string range $text 0 [lindex $first 0]]\n\}" $file] 0]
  if {[lindex $tree 0] ne "group" || [lindex $tree 1] ne "library"} {
    dicorel::fail 112 "$file does not start with a library group"
  }

  set out [dict create]
  foreach node [children $tree group lu_table_template] {
    set name [lindex $node 2 0]
    set line [lindex $node 4]
    if {[dict exists $out $name]} {
      dicorel::fail 122 "$file line $line: template $name is defined again (first at line [dict get $out $name line])"
    }
    set variables {}
    set variable_lines {}
    for {set i 1} {1} {incr i} {
      set found [children $node simple variable_$i]
      if {[llength $found] == 0} {
        break
      }
      lappend variables [lindex $found 0 2]
      lappend variable_lines [lindex $found 0 3]
    }
    set entry [dict create line $line variables $variables variable_lines $variable_lines]
    foreach axis {index_1 index_2} {
      set value [complex_args $node $axis]
      if {$value ne "\x00"} {
        dict set entry $axis [lindex [numbers $value "$file line $line: $axis of template $name"] 0]
      }
    }
    dict set out $name $entry
  }
  set template_cache($key) $out
  return $out
}

proc dicorel::liberty::table_kind {timing_type table where} {
  # a sigma table lies on the axes of its nominal table
  regsub {^ocv_sigma_} $table {} table
  if {$table in {cell_rise cell_fall rise_transition fall_transition}} {
    return delay
  }
  if {$table in {rise_constraint fall_constraint}} {
    if {$timing_type eq "min_pulse_width"} {
      return mpw
    }
    if {[regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $timing_type]} {
      return constraint
    }
  }
  dicorel::fail 123 "$where: no axis order is known for $table of a $timing_type group"
}

proc dicorel::liberty::transpose {rows} {
  set out {}
  for {set j 0} {$j < [llength [lindex $rows 0]]} {incr j} {
    set column {}
    foreach row $rows {
      lappend column [lindex $row $j]
    }
    lappend out $column
  }
  return $out
}

# A table from timing_groups with index_1 and index_2 on the axes of its
# kind. A template that lists the two variables the other way round gives
# the table transposed. An index the table does not write is the template's.
proc dicorel::liberty::orient {table name timing_type file} {
  variable axes
  set line [dict get $table line]
  set template [dict get $table template]
  set where "$file line $line: $name"
  set kind [table_kind $timing_type $name "$file line $line"]

  # Template and its variables
  set all [templates $file]
  if {![dict exists $all $template]} {
    dicorel::fail 118 "$where names template $template, which the file does not define"
  }
  set entry [dict get $all $template]
  set variables [dict get $entry variables]
  set known [lsort -unique [concat {*}[dict values $axes]]]
  foreach variable $variables variable_line [dict get $entry variable_lines] {
    if {$variable ni $known} {
      dicorel::fail 119 "$file line $variable_line: template $template has unknown variable '$variable' (for $name at line $line)"
    }
  }
  set want [dict get $axes $kind]
  if {$variables eq $want} {
    set swap 0
  } elseif {[llength $want] == 2 && $variables eq [lreverse $want]} {
    set swap 1
  } else {
    set have [expr {[llength $variables] ? [join $variables ", "] : "no variables"}]
    dicorel::fail 120 "$where is a $kind table on [join $want {, }], but template $template (line [dict get $entry line]) has $have"
  }

  # Indices and shape
  set out [dict create template $template]
  set count [llength $variables]
  foreach axis {index_1 index_2} n {1 2} {
    if {$n > $count} {
      if {[dict exists $table $axis]} {
        dicorel::fail 121 "$where has $axis, but template $template has no variable_$n"
      }
      continue
    }
    if {[dict exists $table $axis]} {
      dict set out $axis [dict get $table $axis]
    } elseif {[dict exists $entry $axis]} {
      dict set out $axis [dict get $entry $axis]
    } else {
      dicorel::fail 121 "$where has no $axis and template $template gives none"
    }
  }
  if {![dict exists $table values]} {
    dicorel::fail 121 "$where has no values"
  }
  set values [dict get $table values]
  set rows [expr {$count == 2 ? [llength [dict get $out index_1]] : 1}]
  set columns [llength [dict get $out index_[expr {$count == 2 ? 2 : 1}]]]
  set shape_ok [expr {[llength $values] == $rows}]
  foreach row $values {
    if {[llength $row] != $columns} {
      set shape_ok 0
    }
  }
  if {!$shape_ok} {
    dicorel::fail 121 "$where: values are not $rows rows of $columns, as its indices need"
  }

  if {$swap} {
    set index_1 [dict get $out index_1]
    dict set out index_1 [dict get $out index_2]
    dict set out index_2 $index_1
    set values [transpose $values]
  }
  dict set out values $values
  return $out
}
