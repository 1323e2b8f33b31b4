namespace eval dicorel::run {
  variable jobs_limit 0
  variable last_stats {}
  variable file_hashes
  variable ngspice_version ""
  variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\n"
}

proc dicorel::run::set_jobs {n} {
  variable jobs_limit
  if {![string is integer -strict $n] || $n < 1} {
    dicorel::fail 501 "-jobs wants a positive whole number, not '$n'"
  }
  set jobs_limit $n
}

proc dicorel::run::jobs {} {
  variable jobs_limit
  if {$jobs_limit > 0} {
    return $jobs_limit
  }
  if {[catch {exec nproc} n] || ![string is integer -strict $n]} {
    return 1
  }
  return $n
}

################################################################
# CACHE KEY

proc dicorel::run::ngspice_version {} {
  variable ngspice_version
  if {$ngspice_version eq ""} {
    if {[catch {exec ngspice --version} out]} {
      dicorel::fail 502 "ngspice --version failed: $out"
    }
    set ngspice_version [string trim $out]
  }
  return $ngspice_version
}

proc dicorel::run::file_hash {path} {
  variable file_hashes
  file stat $path st
  set stamp [list $st(mtime) $st(size)]
  if {[info exists file_hashes($path)] && [lindex $file_hashes($path) 0] eq $stamp} {
    return [lindex $file_hashes($path) 1]
  }
  set hash [lindex [exec sha256sum $path] 0]
  set file_hashes($path) [list $stamp $hash]
  return $hash
}

# Files a deck includes, followed through nested .include and .lib lines.
proc dicorel::run::included_files {text dir {seen {}}} {
  foreach path [direct_includes $text $dir] {
    if {$path in $seen} { continue }
    lappend seen $path
    set seen [file_includes $path $seen]
  }
  return $seen
}

proc dicorel::run::direct_includes {text dir} {
  set out {}
  # a one-word .lib line opens a section of a model library, not a file
  foreach {all inc lib} [regexp -all -inline -line -nocase {^[ \t]*\.(?:include|inc)[ \t]+(\S+)|^[ \t]*\.lib[ \t]+(\S+)[ \t]+\S+} $text] {
    set path [string trim [expr {$inc ne "" ? $inc : $lib}] {"'}]
    if {[file pathtype $path] ne "absolute"} {
      set path [file join $dir $path]
    }
    set path [file normalize $path]
    if {![file readable $path]} {
      dicorel::fail 503 "deck includes $path, which cannot be read"
    }
    lappend out $path
  }
  return $out
}

# The includes of an included file are read once while its time and size
# stay the same, because a model section pulls in megabytes.
proc dicorel::run::file_includes {path seen} {
  variable include_lists
  file stat $path st
  set stamp [list $st(mtime) $st(size)]
  if {![info exists include_lists($path)] || [lindex $include_lists($path) 0] ne $stamp} {
    set include_lists($path) [list $stamp [direct_includes [dicorel::read_file $path] [file dirname $path]]]
  }
  foreach child [lindex $include_lists($path) 1] {
    if {$child in $seen} { continue }
    lappend seen $child
    set seen [file_includes $child $seen]
  }
  return $seen
}

proc dicorel::run::text_hash {text} {
  return [lindex [exec sha256sum << $text] 0]
}

proc dicorel::run::cache_key {deck section} {
  set parts [list deck [text_hash $deck] section $section ngspice [ngspice_version]]
  foreach path [lsort [included_files $deck [pwd]]] {
    lappend parts $path [file_hash $path]
  }
  return [text_hash [join $parts "\n"]]
}

proc dicorel::run::cache_dir {} {
  return [file join [dicorel::build_dir] cache]
}

proc dicorel::run::cache_get {key} {
  set path [file join [cache_dir] $key.tsv]
  if {![file exists $path]} {
    return ""
  }
  set results [dict create]
  foreach line [split [string trim [dicorel::read_file $path]] "\n"] {
    set fields [split $line "\t"]
    if {[llength $fields] < 2} {
      dicorel::fail 504 "cache entry $path is damaged"
    }
    dict set results [lindex $fields 0] [lrange $fields 1 end]
  }
  return $results
}

proc dicorel::run::cache_put {key results} {
  set text ""
  dict for {name values} $results {
    append text [join [concat [list $name] $values] "\t"] "\n"
  }
  dicorel::write_file [file join [cache_dir] $key.tsv] $text
}

################################################################
# POOL

# Run a list of jobs, each a dict with name, deck (the expanded text),
# section and expect (measurement names that must be present).
# Returns a dict name -> results. Every failed job is reported; none is cached.
proc dicorel::run::batch {jobs_list} {
  variable state
  array unset state
  set state(queue) {}
  set state(running) 0
  set state(done) 0
  set state(failures) {}
  set state(results) [dict create]
  set state(seconds) [dict create]
  variable last_stats

  foreach job $jobs_list {
    set key [cache_key [dict get $job deck] [dict get $job section]]
    dict set job key $key
    set hit [cache_get $key]
    if {$hit ne ""} {
      dict set state(results) [dict get $job name] $hit
      continue
    }
    lappend state(queue) $job
  }
  set state(total) [llength $state(queue)]
  set state(cached) [expr {[llength $jobs_list] - $state(total)}]
  if {$state(total) > 0} {
    fill_pool
    while {$state(done) < $state(total)} {
      vwait dicorel::run::state(done)
    }
  }
  set last_stats [dict create cached $state(cached) simulated $state(total) seconds $state(seconds)]
  if {$state(failures) ne ""} {
    dicorel::fail 505 "[llength $state(failures)] of [llength $jobs_list] runs failed:\n[join $state(failures) \n]"
  }
  return $state(results)
}

proc dicorel::run::fill_pool {} {
  variable state
  while {$state(running) < [jobs] && [llength $state(queue)] > 0} {
    set job [lindex $state(queue) 0]
    set state(queue) [lrange $state(queue) 1 end]
    start $job
  }
}

proc dicorel::run::run_dir {name} {
  return [file join [dicorel::build_dir] runs $name]
}

proc dicorel::run::start {job} {
  variable state
  variable spiceinit
  set dir [run_dir [dict get $job name]]
  file delete -force $dir
  file mkdir $dir
  dicorel::write_file [file join $dir deck.sp] [dict get $job deck]
  dicorel::write_file [file join $dir .spiceinit] $spiceinit
  set here [pwd]
  cd $dir
  set status [catch {open [list | env OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1] r} channel]
  cd $here
  if {$status} {
    lappend state(failures) "[dict get $job name]: ngspice did not start: $channel"
    incr state(done)
    return
  }
  incr state(running)
  set state(start,$channel) [clock milliseconds]
  set state(log,$channel) [open [file join $dir run.log] w]
  fconfigure $channel -blocking 0
  fileevent $channel readable [list dicorel::run::finish $channel $job]
}

proc dicorel::run::finish {channel job} {
  variable state
  puts -nonewline $state(log,$channel) [read $channel]
  flush $state(log,$channel)
  if {![eof $channel]} {
    return
  }
  fconfigure $channel -blocking 1
  set status [catch {close $channel} out]
  incr state(running) -1
  set name [dict get $job name]
  set log [file join [run_dir $name] run.log]
  close $state(log,$channel)
  unset state(log,$channel)
  dict set state(seconds) [dict get $job name] [expr {([clock milliseconds] - $state(start,$channel))/1000.0}]
  unset state(start,$channel)
  if {$status} {
    lappend state(failures) "$name: ngspice exited with an error ($out), see $log"
  } elseif {[catch {dicorel::measure::parse $log [dict get $job expect]} results]} {
    lappend state(failures) "$name: $results"
  } else {
    cache_put [dict get $job key] $results
    dict set state(results) $name $results
  }
  fill_pool
  incr state(done)
}
