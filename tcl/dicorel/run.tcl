namespace eval dicorel::run {
  variable jobs_limit 0
  variable progress 0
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

proc dicorel::run::set_progress {on} {
  variable progress
  if {![string is boolean -strict $on]} {
    dicorel::fail 507 "progress is switched on or off by a boolean, not '$on'"
  }
  set progress [string is true $on]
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

# The key holds no path: each include path in the deck is replaced by the
# hash of its file, whose own includes are replaced the same way, so a
# copied project and build folder find their runs in the copied cache.
proc dicorel::run::cache_key {deck section {where deck}} {
  set parts [list deck [text_hash [hashed_text $deck [pwd] $where {}]] section $section ngspice [ngspice_version] \
               parser [parser_hash]]
  return [text_hash [join $parts "\n"]]
}

# The parser as it runs, with its chatter and warnings, so a changed rule
# reads no stored result
proc dicorel::run::parser_hash {} {
  variable parser_memo
  set text [list [info args dicorel::measure::parse] [info body dicorel::measure::parse] \
              $dicorel::measure::chatter $dicorel::measure::warnings]
  if {![info exists parser_memo] || [lindex $parser_memo 0] ne $text} {
    set parser_memo [list $text [text_hash $text]]
  }
  return [lindex $parser_memo 1]
}

proc dicorel::run::text_hash {text} {
  return [lindex [exec sha256sum << $text] 0]
}

# Text with each include path replaced by the content hash of its file.
# A .lib line may name a section of a file that its includes come from.
# That file's hash already covers it, so the line gets the file's place
# in the chain of includes instead.
proc dicorel::run::hashed_text {text dir where stack} {
  set lines {}
  set number 0
  foreach line [split $text "\n"] {
    incr number
    set kind [include_line $line head name tail]
    if {$kind ne ""} {
      set path [include_path $name $dir "$where line $number"]
      set level [lsearch -exact $stack $path]
      if {$level < 0} {
        set line "$head[content_hash $path $stack]$tail"
      } elseif {$kind eq "lib"} {
        set line "${head}level-$level$tail"
      } else {
        dicorel::fail 506 "$where line $number includes $path, whose includes lead to this line, so they never end"
      }
    }
    lappend lines $line
  }
  return [join $lines "\n"]
}

# Kind of an include line, include or lib, or "" for any other line. A
# one-word .lib line opens a section of a model library, not a file.
proc dicorel::run::include_line {line head_name name_name tail_name} {
  upvar 1 $head_name head $name_name name $tail_name tail
  if {[regexp -nocase {^([ \t]*\.(?:include|inc)[ \t]+)(\S+)(.*)$} $line -> head name tail]} {
    return include
  }
  if {[regexp -nocase {^([ \t]*\.lib[ \t]+)(\S+)([ \t]+\S.*)$} $line -> head name tail]} {
    return lib
  }
  return ""
}

proc dicorel::run::include_path {name dir where} {
  set path [string trim $name {"'}]
  if {[file pathtype $path] ne "absolute"} {
    set path [file join $dir $path]
  }
  set path [file normalize $path]
  if {![file readable $path]} {
    dicorel::fail 503 "$where includes $path, which cannot be read"
  }
  return $path
}

# A file without includes is hashed as it stands and read once while its
# time and size stay the same, because a model section pulls in megabytes.
# A file with includes keeps its text, and its hash follows theirs.
proc dicorel::run::content_hash {path stack} {
  variable file_hashes
  file stat $path st
  set stamp [list $st(mtime) $st(size)]
  if {![info exists file_hashes($path)] || [dict get $file_hashes($path) stamp] ne $stamp} {
    set text [dicorel::read_file $path]
    if {[regexp -nocase -line {^[ \t]*\.(?:include|inc|lib)[ \t]} $text]} {
      set file_hashes($path) [dict create stamp $stamp text $text hashed "" hash ""]
    } else {
      set file_hashes($path) [dict create stamp $stamp text "" hashed "" hash [lindex [exec sha256sum $path] 0]]
    }
  }
  set text [dict get $file_hashes($path) text]
  if {$text eq ""} {
    return [dict get $file_hashes($path) hash]
  }
  set hashed [hashed_text $text [file dirname $path] $path [concat $stack [list $path]]]
  if {$hashed ne [dict get $file_hashes($path) hashed]} {
    dict set file_hashes($path) hashed $hashed
    dict set file_hashes($path) hash [text_hash $hashed]
  }
  return [dict get $file_hashes($path) hash]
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
  set state(started) [clock milliseconds]
  set state(line_seconds) 0
  set state(line_done) 0
  variable last_stats
  variable progress

  foreach job $jobs_list {
    set key [cache_key [dict get $job deck] [dict get $job section] "deck of [dict get $job name]"]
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
  set state(pool_started) [clock milliseconds]
  if {$state(total) > 0} {
    fill_pool
    while {$state(done) < $state(total)} {
      vwait dicorel::run::state(done)
    }
  }
  if {$progress} {
    puts stderr [progress_text $state(done) $state(total) $state(cached) [llength $state(failures)] \
                   [elapsed $state(started)] [elapsed $state(pool_started)]]
  }
  set last_stats [dict create cached $state(cached) simulated $state(total) seconds $state(seconds)]
  if {$state(failures) ne ""} {
    dicorel::fail 505 "[llength $state(failures)] of [llength $jobs_list] runs failed:\n[join $state(failures) \n]"
  }
  return $state(results)
}

# Counts and run times of two batches together
proc dicorel::run::add_stats {first second} {
  return [dict create cached [expr {[dict get $first cached] + [dict get $second cached]}] \
            simulated [expr {[dict get $first simulated] + [dict get $second simulated]}] \
            seconds [dict merge [dict get $first seconds] [dict get $second seconds]]]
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
  report_progress
}

################################################################
# PROGRESS

proc dicorel::run::elapsed {since} {
  return [expr {([clock milliseconds] - $since)/1000.0}]
}

# A line while runs are left, when one is due; the batch prints the last
proc dicorel::run::report_progress {} {
  variable progress
  variable state
  if {!$progress || $state(done) >= $state(total)} {
    return
  }
  set seconds [elapsed $state(started)]
  if {![progress_due $seconds $state(line_seconds) $state(done) $state(line_done) $state(total)]} {
    return
  }
  puts stderr [progress_text $state(done) $state(total) $state(cached) [llength $state(failures)] \
                 $seconds [elapsed $state(pool_started)]]
  set state(line_seconds) $seconds
  set state(line_done) $state(done)
}

# Due 30 s after the last line, or once another 5% of the runs to
# simulate have finished since it
proc dicorel::run::progress_due {seconds line_seconds done line_done total} {
  if {$total == 0} {
    return 0
  }
  return [expr {$seconds - $line_seconds >= 30 || ($done - $line_done) * 20 >= $total}]
}

# done and total count the runs to simulate, and the time left is taken
# from the pool's time alone because looking up thousands of cache hits
# can take a while. The line adds the hits to both counts.
proc dicorel::run::progress_text {done total cached failed seconds pool_seconds} {
  set text "runs: [expr {$cached + $done}] of [expr {$cached + $total}] done, $cached from the cache"
  if {$failed > 0} {
    append text ", $failed failed"
  }
  append text ", [format %.0f $seconds] s"
  if {$done > 0 && $done < $total} {
    append text ", about [format %.0f [expr {$pool_seconds / $done * ($total - $done)}]] s left"
  }
  return $text
}
