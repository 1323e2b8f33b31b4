namespace eval dicorel::netlist {}

################################################################
# MODEL INCLUDE LIST

# The .param and .include lines of one section of sky130.lib.spice, with
# include paths made absolute. Loading them directly skips the .lib scan.
proc dicorel::netlist::section_lines {section {libfile ""}} {
  if {$libfile eq ""} {
    set libfile [dicorel::model_library]
  }
  if {![file readable $libfile]} {
    dicorel::fail 301 "cannot read model library $libfile"
  }
  set dir [file dirname [file normalize $libfile]]
  set f [open $libfile r]
  set lines [split [read $f] "\n"]
  close $f
  set out {}
  set inside 0
  set found 0
  set number 0
  foreach line $lines {
    incr number
    set words [regexp -all -inline {\S+} $line]
    set key [string tolower [lindex $words 0]]
    if {!$inside} {
      if {$key eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $section} {
        set inside 1
        set found 1
      }
      continue
    }
    switch -- $key {
      .endl {
        return $out
      }
      .param {
        lappend out [string trim $line]
      }
      .include - .inc {
        set path [string trim [lindex $words 1] {"'}]
        if {[file pathtype $path] ne "absolute"} {
          set path [file join $dir $path]
        }
        lappend out ".include $path"
      }
      default {
        if {$key ne "" && [string index $key 0] ne "*"} {
          dicorel::fail 302 "$libfile line $number: unexpected line in section $section: $line"
        }
      }
    }
  }
  if {!$found} {
    dicorel::fail 303 "$libfile has no section $section"
  }
  dicorel::fail 304 "$libfile: section $section has no .endl"
}

# Write the include list of a section once per build; returns its path.
proc dicorel::netlist::models_file {section} {
  set dir [file join [dicorel::build_dir] models]
  file mkdir $dir
  set path [file join $dir $section.spice]
  set text "* models of section $section of [dicorel::model_library]\n[join [section_lines $section] \n]\n"
  if {![file exists $path] || [dicorel::read_file $path] ne $text} {
    dicorel::write_file $path $text
  }
  return $path
}

################################################################
# EXTRACTED NETLISTS

# C-extracted netlist of a kit cell from signoff extract, in build/extracted.
proc dicorel::netlist::extracted {cell} {
  set dir [file join [dicorel::build_dir] extracted]
  set path [file join $dir $cell.spice]
  if {[file exists $path]} {
    return $path
  }

  # Unit test files run side by side and share this folder, so each process
  # extracts into a folder of its own, logs included (signoff refuses a log
  # folder that another run holds), and moves the netlist in whole.
  set scratch [file join $dir extracting.[pid]]
  file delete -force $scratch
  set config [file join $dicorel::root signoff dicorel.toml]
  set here [pwd]
  cd $dicorel::root
  set status [catch {exec signoff extract $config $cell --to $scratch --out [file join $scratch logs] 2>@1} out]
  cd $here
  set written [file join $scratch $cell.spice]
  if {$status || ![file exists $written]} {
    file delete -force $scratch
    dicorel::fail 305 "signoff extract did not write $path: $out"
  }
  file rename -force $written $path
  file delete -force $scratch
  return $path
}

proc dicorel::netlist::subckt_ports {path cell} {
  set f [open $path r]
  set text [read $f]
  close $f
  set pattern "^\\.subckt\\s+[regsub -all {\W} $cell {\\&}]\\s+(.*)$"
  if {![regexp -line -nocase $pattern $text -> ports]} {
    dicorel::fail 306 "$path has no .subckt $cell"
  }
  return [regexp -all -inline {\S+} $ports]
}

################################################################
# SCANNABLE COPY

# OpenSTA 3.1.0 reads the last token of the line that follows each X
# statement as the name of a subckt to look up, so a copy is written with
# a comment line after every X statement. The comment ends in the name of
# the enclosing subckt, which the scanner already has, because any other
# word would be looked up as a missing cell. The .ends line gets the subckt
# name for the same reason.
proc dicorel::netlist::scannable {source dest} {
  if {![file readable $source]} {
    dicorel::fail 320 "cannot read netlist $source"
  }
  set f [open $source r]
  set lines [split [read $f] "\n"]
  close $f

  set out {}
  set cell ""
  set cells {}
  set open_x 0
  set number 0
  foreach line $lines {
    incr number
    if {$open_x} {
      if {[string index $line 0] eq "+"} {
        lappend out $line
        continue
      }
      lappend out "* $cell"
      set open_x 0
    }
    set words [regexp -all -inline {\S+} $line]
    set key [string tolower [lindex $words 0]]
    if {$key eq ".subckt"} {
      if {$cell ne ""} {
        dicorel::fail 321 "$source line $number: .subckt inside subckt $cell"
      }
      if {[llength $words] < 2} {
        dicorel::fail 321 "$source line $number: .subckt without a name"
      }
      set cell [lindex $words 1]
      lappend cells $cell
    } elseif {$key eq ".ends"} {
      if {$cell eq ""} {
        dicorel::fail 322 "$source line $number: .ends outside a subckt"
      }
      if {[llength $words] == 1} {
        set line "[string trimright $line] $cell"
      } elseif {[lindex $words 1] ne $cell} {
        dicorel::fail 322 "$source line $number: .ends [lindex $words 1] closes subckt $cell"
      }
      set cell ""
    } elseif {[string match {[xX]*} $line]} {
      if {$cell eq ""} {
        dicorel::fail 323 "$source line $number: X statement outside a subckt"
      }
      set open_x 1
    }
    lappend out $line
  }

  if {$cell ne ""} {
    dicorel::fail 324 "$source: subckt $cell has no .ends"
  }
  if {$cells eq ""} {
    dicorel::fail 325 "$source has no .subckt"
  }
  dicorel::write_file $dest [join $out "\n"]
  return $dest
}

# Scannable copy of a cell's C-extracted netlist, in build/scannable. Equal
# times also rebuild it, because file times step in whole seconds.
proc dicorel::netlist::scannable_for {cell} {
  set source [extracted $cell]
  set dest [file join [dicorel::build_dir] scannable $cell.spice]
  if {![file exists $dest] || [file mtime $dest] <= [file mtime $source]} {
    scannable $source $dest
  }
  subckt_ports $dest $cell
  return $dest
}

################################################################
# DEVICE COMPARISON

# SPICE number with an optional scale suffix, as a plain number; "" when
# the text is not a number.
proc dicorel::netlist::spice_number {text} {
  set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
  if {[string is double -strict $text]} {
    if {[regexp -nocase {inf|nan} $text]} {
      return ""
    }
    return [format %.12g $text]
  }
  if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])[a-z]*$} $text -> mantissa suffix]} {
    return ""
  }
  return [format %.12g [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]]
}

# Statements of a netlist with continuation lines joined, each as
# {first-line-number text}.
proc dicorel::netlist::statements {path} {
  set f [open $path r]
  set lines [split [read $f] "\n"]
  close $f
  set out {}
  set number 0
  foreach line $lines {
    incr number
    set line [string trimright $line "\r"]
    if {[string index $line 0] eq "+"} {
      if {$out eq ""} {
        dicorel::fail 331 "$path line $number: continuation line with no statement before it"
      }
      lset out end 1 "[lindex $out end 1] [string range $line 1 end]"
      continue
    }
    if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "*"} {
      continue
    }
    lappend out [list $number $line]
  }
  return $out
}

# Devices of a flat netlist, sorted by name. An X device is
# {name nodes model params} with params sorted, a capacitor
# {name node1 node2 value}. Numbers are normalised, so 0.15 and 150m match.
proc dicorel::netlist::devices {path} {
  if {![file readable $path]} {
    dicorel::fail 330 "cannot read netlist $path"
  }
  set devices {}
  set seen [dict create]
  foreach statement [statements $path] {
    lassign $statement number line
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    switch -glob -- [string tolower $name] {
      .subckt - .ends - .end {
        continue
      }
      x* {
        set first [lsearch -glob $words *=*]
        if {$first < 0} {
          set first [llength $words]
        }
        if {$first < 3} {
          dicorel::fail 332 "$path line $number: X statement without nodes and model: $line"
        }
        set params {}
        foreach word [lrange $words $first end] {
          if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dicorel::fail 332 "$path line $number: '$word' is not a parameter: $line"
          }
          set number_value [spice_number $value]
          if {$number_value ne ""} {
            set value $number_value
          }
          lappend params [string tolower $key]=$value
        }
        set device [list $name [lrange $words 1 $first-2] [lindex $words $first-1] [lsort $params]]
      }
      c* {
        if {[llength $words] != 4} {
          dicorel::fail 333 "$path line $number: capacitor wants name, two nodes and a value: $line"
        }
        set value [spice_number [lindex $words 3]]
        if {$value eq ""} {
          dicorel::fail 333 "$path line $number: capacitor value '[lindex $words 3]' is not a number"
        }
        set device [list $name [lindex $words 1] [lindex $words 2] $value]
      }
      default {
        dicorel::fail 334 "$path line $number: neither an X device nor a capacitor: $line"
      }
    }
    if {[dict exists $seen $name]} {
      dicorel::fail 335 "$path line $number: device $name is also on line [dict get $seen $name]"
    }
    dict set seen $name $number
    lappend devices $device
  }
  if {$devices eq ""} {
    dicorel::fail 336 "$path has no devices"
  }
  return [lsort -index 0 $devices]
}

# Where two devices of the same name differ, in words.
proc dicorel::netlist::device_difference {a b} {
  set name [lindex $a 0]
  if {[string match -nocase x* $name]} {
    lassign $a -> nodes_a model_a params_a
    lassign $b -> nodes_b model_b params_b
    if {$nodes_a ne $nodes_b} {
      return "$name has nodes {$nodes_a} in the first and {$nodes_b} in the second"
    }
    if {$model_a ne $model_b} {
      return "$name has model $model_a in the first and $model_b in the second"
    }
    set values_a [dict create]
    set values_b [dict create]
    foreach param $params_a {
      regexp {^([^=]+)=(.*)$} $param -> key value
      dict set values_a $key $value
    }
    foreach param $params_b {
      regexp {^([^=]+)=(.*)$} $param -> key value
      dict set values_b $key $value
    }
    foreach key [lsort -unique [concat [dict keys $values_a] [dict keys $values_b]]] {
      if {![dict exists $values_a $key]} {
        return "$name has $key only in the second"
      }
      if {![dict exists $values_b $key]} {
        return "$name has $key only in the first"
      }
      if {[dict get $values_a $key] ne [dict get $values_b $key]} {
        return "$name has $key=[dict get $values_a $key] in the first and $key=[dict get $values_b $key] in the second"
      }
    }
    return ""
  }
  lassign $a -> a1 a2 value_a
  lassign $b -> b1 b2 value_b
  if {[list $a1 $a2] ne [list $b1 $b2]} {
    return "$name connects $a1 $a2 in the first and $b1 $b2 in the second"
  }
  if {$value_a ne $value_b} {
    return "$name is $value_a in the first and $value_b in the second"
  }
  return ""
}

# Fails unless both netlists hold the same devices, sizes and capacitors;
# returns the device count.
proc dicorel::netlist::compare {first second} {
  set devices_a [dict create]
  set devices_b [dict create]
  foreach device [devices $first] {
    dict set devices_a [lindex $device 0] $device
  }
  foreach device [devices $second] {
    dict set devices_b [lindex $device 0] $device
  }
  foreach name [lsort -unique [concat [dict keys $devices_a] [dict keys $devices_b]]] {
    if {![dict exists $devices_b $name]} {
      set difference "$name is only in the first"
    } elseif {![dict exists $devices_a $name]} {
      set difference "$name is only in the second"
    } else {
      set difference [device_difference [dict get $devices_a $name] [dict get $devices_b $name]]
    }
    if {$difference ne ""} {
      dicorel::fail 340 "netlists $first (first) and $second (second) differ: $difference"
    }
  }
  return [dict size $devices_a]
}
