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
