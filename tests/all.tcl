package require dicorel

namespace eval ::runner {
  variable here [file dirname [file normalize [info script]]]
  variable dir $here
  variable only ""
  variable level [expr {[info exists ::env(DICOREL_RUNNER_LEVEL)] ? $::env(DICOREL_RUNNER_LEVEL) : 0}]
  variable pattern [expr {[info exists ::env(DICOREL_TESTS)] ? $::env(DICOREL_TESTS) : "*.test"}]
  variable width 1
  variable files {}
  variable queue {}
  variable running 0
  variable printed 0
  variable finished 0
  variable shared ""
  variable started
  variable output
  variable outcome
}

# A runner that cannot start counts as one failure.
proc runner::refuse {message} {
  puts "runner: $message"
  puts "tests: 0 passed, 1 failed"
  exit 1
}

################################################################
# OPTIONS

proc runner::options {arguments} {
  variable dir
  variable only
  if {[llength $arguments] % 2} {
    refuse "usage: bin/dicorel tests/all.tcl ?-dir DIR? ?-only before_nominal|after_nominal?"
  }
  foreach {key value} $arguments {
    switch -- $key {
      -dir {
        set dir [file normalize $value]
      }
      -only {
        if {$value ni {before_nominal after_nominal}} {
          refuse "-only takes before_nominal or after_nominal, not '$value'"
        }
        set only $value
      }
      default {
        refuse "unknown option $key (-dir and -only are known)"
      }
    }
  }
  if {![file isdirectory $dir]} {
    refuse "no test folder $dir"
  }
}

# nproc lets OMP_NUM_THREADS override the affinity mask, so both OpenMP
# variables are cleared for it.
proc runner::pool_width {} {
  if {[info exists ::env(DICOREL_JOBS)]} {
    set n $::env(DICOREL_JOBS)
    if {![string is integer -strict $n] || $n < 1} {
      refuse "DICOREL_JOBS wants a positive whole number, not '$n'"
    }
    return $n
  }
  if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} n] || ![string is integer -strict $n] || $n < 1} {
    refuse "nproc gave no core count: $n"
  }
  return $n
}

################################################################
# FILE LISTS

# Names in a list file of the test folder, one a line, # for comments
proc runner::list_file {name} {
  variable dir
  set path [file join $dir $name]
  set names {}
  foreach line [split [dicorel::read_file $path] "\n"] {
    set line [string trim [regsub {#.*$} $line ""]]
    if {$line ne ""} {
      lappend names $line
    }
  }
  return $names
}

# Test files whose decks are those of the nominal build. A stale name fails
# every run, so the list cannot fall behind the folder unseen.
proc runner::after_nominal {every} {
  variable dir
  variable only
  if {![file exists [file join $dir after_nominal.txt]]} {
    if {$only ne ""} {
      refuse "-only $only needs [file join $dir after_nominal.txt]"
    }
    return {}
  }
  set names [list_file after_nominal.txt]
  foreach name $names {
    if {$name ni $every} {
      refuse "after_nominal.txt names $name, which is not a test file of $dir"
    }
  }
  return $names
}

proc runner::select {} {
  variable dir
  variable only
  variable pattern
  set every [lsort [lmap path [glob -nocomplain -types f -directory $dir *.test] {file tail $path}]]
  set matched [lmap path [glob -nocomplain -types f -directory $dir -- $pattern] {file tail $path}]
  set later [after_nominal $every]
  set chosen {}
  foreach name $every {
    if {$name ni $matched} { continue }
    if {$only eq "before_nominal" && $name in $later} { continue }
    if {$only eq "after_nominal" && $name ni $later} { continue }
    lappend chosen $name
  }
  if {$chosen eq ""} {
    refuse "no test file of $dir matches '$pattern'[expr {$only eq "" ? "" : " in the $only set"}]"
  }
  return $chosen
}

# Longest first, by seconds.tsv. A file missing from it may be long, so it
# starts ahead of every listed one.
proc runner::longest_first {names} {
  variable dir
  set path [file join $dir seconds.tsv]
  set seconds [dict create]
  if {[file exists $path]} {
    set number 0
    foreach line [split [dicorel::read_file $path] "\n"] {
      incr number
      if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
      set fields [split $line "\t"]
      if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
        refuse "$path line $number is not a file name and a time in seconds"
      }
      dict set seconds {*}$fields
    }
  }
  set keyed {}
  foreach name $names {
    lappend keyed [list $name [expr {[dict exists $seconds $name] ? [dict get $seconds $name] : Inf}]]
  }
  return [lmap pair [lsort -real -decreasing -index 1 $keyed] {lindex $pair 0}]
}

################################################################
# BUILD FOLDERS

# Every file gets a build folder of its own, so no two files share a run
# folder, a child sta's files or a test folder. The run cache and the
# extracted netlists are linked in from the shared build folder, so a file
# finds the runs that the nominal build and the other files left there.
proc runner::build_folder {name} {
  variable shared
  set folder [file join $shared unit [file rootname $name]]
  file mkdir $folder
  foreach part {cache extracted} {
    set target [file join $shared $part]
    file mkdir $target
    set link [file join $folder $part]
    if {[catch {file readlink $link} current] || $current ne $target} {
      file delete -force $link
      file link -symbolic $link $target
    }
  }
  return $folder
}

proc runner::result_file {name} {
  variable shared
  return [file join $shared unit [file rootname $name].result]
}

################################################################
# POOL

proc runner::start {name} {
  variable here
  variable dir
  variable level
  variable running
  variable started
  variable output
  set folder [build_folder $name]
  set result [result_file $name]
  file delete $result
  set command [list | env DICOREL_BUILD=$folder DICOREL_RUNNER_LEVEL=[expr {$level + 1}] \
                 [file join $dicorel::root bin dicorel] [file join $here one.tcl] [file join $dir $name] $result 2>@1]
  set output($name) ""
  set started($name) [clock milliseconds]
  if {[catch {open $command r} channel]} {
    finish $name "" "did not start: $channel"
    return
  }
  incr running
  fconfigure $channel -blocking 0
  fileevent $channel readable [list runner::collect $channel $name]
}

proc runner::fill {} {
  variable queue
  variable running
  variable width
  while {$running < $width && [llength $queue] > 0} {
    set queue [lassign $queue name]
    start $name
  }
}

proc runner::collect {channel name} {
  variable output
  variable running
  append output($name) [read $channel]
  if {![eof $channel]} {
    return
  }
  fconfigure $channel -blocking 1
  set exit ""
  if {[catch {close $channel} message options]} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
      CHILDSTATUS { set exit "exited with status [lindex $code 2]" }
      CHILDKILLED { set exit "was killed by [lindex $code 2]" }
      default { set exit "failed: $message" }
    }
  }
  incr running -1
  finish $name $exit
}

# The verdict of a finished file. exit is "" for status 0, else its text.
# A file's own run writes its count last, so a file that stopped early has
# none.
proc runner::finish {name exit {start_error ""}} {
  variable outcome
  variable started
  variable finished
  set seconds [expr {([clock milliseconds] - $started($name))/1000.0}]
  set verdict [dict create seconds $seconds counted 0 passed 0 failed 0 misses {} broken ""]
  set result [result_file $name]
  if {$start_error ne ""} {
    dict set verdict broken $start_error
  } elseif {![file exists $result]} {
    dict set verdict broken "[expr {$exit eq "" ? "exited with status 0" : $exit}] before writing its count"
  } elseif {[catch {count $result} count]} {
    dict set verdict broken "left a damaged count in $result ($count)"
  } else {
    set verdict [dict merge $verdict $count]
    dict set verdict counted 1
    set clean [expr {[dict get $count failed] == 0 && [dict get $count source_error] eq ""}]
    if {[dict get $count source_error] ne ""} {
      dict set verdict broken "could not be sourced: [dict get $count source_error]"
    } elseif {$exit ne [expr {$clean ? "" : "exited with status 1"}]} {
      dict set verdict broken "[expr {$exit eq "" ? "exited with status 0" : $exit}] after its count"
    }
  }
  set outcome($name) $verdict
  print_ready
  incr finished
  fill
}

proc runner::count {path} {
  set count [dicorel::read_file $path]
  foreach key {passed failed skipped source_error misses} {
    if {![dict exists $count $key]} {
      error "no $key"
    }
  }
  foreach key {passed failed skipped} {
    if {![string is integer -strict [dict get $count $key]]} {
      error "$key is not a count"
    }
  }
  if {![string is list [dict get $count misses]]} {
    error "misses is not a list"
  }
  return [dict filter $count key passed failed source_error misses]
}

################################################################
# OUTPUT

# Outputs go out whole and in name order, each as soon as every file
# ahead of it has finished.
proc runner::print_ready {} {
  variable files
  variable printed
  variable outcome
  variable output
  while {$printed < [llength $files] && [info exists outcome([lindex $files $printed])]} {
    set name [lindex $files $printed]
    set verdict $outcome($name)
    set head [format "== %s (%.0f s): " $name [dict get $verdict seconds]]
    if {[dict get $verdict counted]} {
      append head "passed [dict get $verdict passed], failed [dict get $verdict failed]"
      if {[dict get $verdict broken] ne ""} {
        append head ", and "
      }
    }
    if {[dict get $verdict broken] ne ""} {
      append head "the file failed: it [dict get $verdict broken]"
    }
    puts $head
    if {$output($name) ne ""} {
      puts [string trimright $output($name) "\n"]
    }
    flush stdout
    unset output($name)
    incr printed
  }
}

proc runner::summary {} {
  variable files
  variable outcome
  set passed 0
  set failed 0
  set misses {}
  set broken {}
  foreach name $files {
    set verdict $outcome($name)
    incr passed [dict get $verdict passed]
    incr failed [dict get $verdict failed]
    foreach miss [dict get $verdict misses] {
      lappend misses "listed miss, [lindex $miss 0], [lindex $miss 1]"
    }
    if {[dict get $verdict broken] ne ""} {
      incr failed
      lappend broken "failed file, $name, [dict get $verdict broken]"
    }
  }
  puts ""
  foreach line [concat $misses $broken] {
    puts $line
  }
  if {$passed + $failed == 0} {
    puts "runner: no test ran"
    set failed 1
  }
  puts "tests: $passed passed, $failed failed"
  return [expr {$failed > 0}]
}

################################################################
# RUN

# A test of this runner starts it once more on stand-in files. A stand-in
# that started it again would go on without end, so a third level refuses.
if {$runner::level >= 2} {
  runner::refuse "started at level $runner::level, inside a test of a runner inside a test; no further runner starts"
}
runner::options $argv
set runner::shared [dicorel::build_dir]
set runner::width [runner::pool_width]
set runner::files [runner::select]
set runner::queue [runner::longest_first $runner::files]
runner::fill
while {$runner::finished < [llength $runner::files]} {
  vwait runner::finished
}
exit [runner::summary]
