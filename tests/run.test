source [file join [file dirname [info script]] common.tcl]

# A small RC deck keeps these tests free of device models.
set run_saved_build [expr {[info exists ::env(DICOREL_BUILD)] ? $::env(DICOREL_BUILD) : ""}]
set run_dir [test_build_dir run]
set ::env(DICOREL_BUILD) $run_dir
set run_include [file join $run_dir rc.spice]
dicorel::write_file $run_include "R1 in out 1k\nC1 out 0 1p\n"

proc rc_deck {include {measure "meas tran t50 when v(out)=0.5 rise=1"}} {
  return "* rc step\n.option noinit\nV1 in 0 PWL(0 0 0.1n 1)\n.include $include\n.control\ntran 10p 5n\n$measure\n.endc\n.end\n"
}

test run-1.1 {a run gives its measurement and is cached} -body {
  set r [dicorel::run::batch [list [dict create name rc/a deck [rc_deck $run_include] section tt expect t50]]]
  set t50 [lindex [dict get $r rc/a t50] 0]
  file delete -force [dicorel::run::run_dir rc/a]
  set again [dicorel::run::batch [list [dict create name rc/a deck [rc_deck $run_include] section tt expect t50]]]
  list [expr {abs($t50 - 0.743e-9) < 0.01e-9}] [file exists [dicorel::run::run_dir rc/a]] \
    [expr {[lindex [dict get $again rc/a t50] 0] == $t50}]
} -result {1 0 1}

test run-1.2 {the key follows the content of an included file} -body {
  set before [dicorel::run::cache_key [rc_deck $run_include] tt]
  dicorel::write_file $run_include "R1 in out 2k\nC1 out 0 1p\n"
  file mtime $run_include [expr {[file mtime $run_include] + 2}]
  set after [dicorel::run::cache_key [rc_deck $run_include] tt]
  set r [dicorel::run::batch [list [dict create name rc/b deck [rc_deck $run_include] section tt expect t50]]]
  dicorel::write_file $run_include "R1 in out 1k\nC1 out 0 1p\n"
  file mtime $run_include [expr {[file mtime $run_include] + 4}]
  list [expr {$before ne $after}] [expr {abs([lindex [dict get $r rc/b t50] 0] - 1.436e-9) < 0.01e-9}]
} -result {1 1}

test run-1.3 {the key follows the section name and the deck text} -body {
  set a [dicorel::run::cache_key [rc_deck $run_include] tt]
  set b [dicorel::run::cache_key [rc_deck $run_include] ss]
  set c [dicorel::run::cache_key "[rc_deck $run_include]\n" tt]
  list [expr {$a ne $b}] [expr {$a ne $c}]
} -result {1 1}

test run-1.7 {a parser change makes a cached deck run again, and a removed chatter pattern fails it} -setup {
  set saved $dicorel::measure::chatter
} -body {
  set job [dict create name rc/parser deck [rc_deck $run_include] section tt expect t50]
  dicorel::run::batch [list $job]
  dicorel::run::batch [list $job]
  set cached [dict get $dicorel::run::last_stats cached]
  lappend dicorel::measure::chatter {^never printed$}
  dicorel::run::batch [list $job]
  set simulated [dict get $dicorel::run::last_stats simulated]
  set dicorel::measure::chatter [lrange $saved 1 end]
  catch {dicorel::run::batch [list $job]} message
  list $cached $simulated [string match "*rc/parser: dicorel-404: *line of unknown form*" $message]
} -cleanup {
  set dicorel::measure::chatter $saved
} -result {1 1 1}

test run-1.4 {a failed run is reported and never cached} -body {
  set deck [rc_deck $run_include "meas tran t50 when v(out)=5 rise=1"]
  set code [error_code {dicorel::run::batch [list [dict create name rc/c deck $deck section tt expect t50]]}]
  set key [dicorel::run::cache_key $deck tt]
  list $code [file exists [file join [dicorel::run::cache_dir] $key.tsv]]
} -result {505 0}

test run-1.5 {a deck including a missing file fails before it runs} -body {
  set deck [rc_deck [file join $run_dir none.spice]]
  catch {dicorel::run::batch [list [dict create name rc/d deck $deck section tt expect t50]]} message options
  list [lindex [dict get $options -errorcode] 1] \
    [string match "*deck of rc/d line 4 includes *none.spice, which cannot be read" $message] \
    [file exists [dicorel::run::run_dir rc/d]]
} -result {503 1 0}

test run-1.6 {a damaged cache entry fails} -body {
  set deck [rc_deck $run_include "meas tran t40 when v(out)=0.4 rise=1"]
  set key [dicorel::run::cache_key $deck tt]
  dicorel::write_file [file join [dicorel::run::cache_dir] $key.tsv] "t40\n"
  error_code {dicorel::run::batch [list [dict create name rc/e deck $deck section tt expect t40]]}
} -result 504

test run-1.7 {a file is written whole under its own name} -body {
  dicorel::write_file [file join $run_dir out.txt] "abc"
  list [dicorel::read_file [file join $run_dir out.txt]] [llength [glob -nocomplain -directory $run_dir *.tmp*]]
} -result {abc 0}

test run-1.8 {jobs wants a positive count} -body {
  list [error_code {dicorel::run::set_jobs 0}] [error_code {dicorel::run::set_jobs two}]
} -result {501 501}

test run-1.9 {the key follows the content of the included files, not their folders} -body {
  foreach folder {one two} {
    file mkdir [file join $run_dir $folder]
    dicorel::write_file [file join $run_dir $folder rc.spice] "R1 in out 1k\nC1 out 0 1p\n"
    dicorel::write_file [file join $run_dir $folder top.spice] ".include [file join $run_dir $folder rc.spice]\n"
    set flat($folder) [dicorel::run::cache_key [rc_deck [file join $run_dir $folder rc.spice]] tt]
    set nested($folder) [dicorel::run::cache_key [rc_deck [file join $run_dir $folder top.spice]] tt]
  }
  dicorel::write_file [file join $run_dir two rc.spice] "R1 in out 2k\nC1 out 0 1p\n"
  file mtime [file join $run_dir two rc.spice] [expr {[file mtime [file join $run_dir two rc.spice]] + 2}]
  set changed [dicorel::run::cache_key [rc_deck [file join $run_dir two top.spice]] tt]
  list [expr {$flat(one) eq $flat(two)}] [expr {$nested(one) eq $nested(two)}] \
    [expr {$flat(one) ne $nested(one)}] [expr {$changed ne $nested(one)}]
} -result {1 1 1 1}

test run-1.10 {an include that leads back to itself fails, a .lib section of the same file does not} -body {
  set loop [file join $run_dir loop.spice]
  dicorel::write_file $loop "* loop\n.include $loop\n"
  set sections [file join $run_dir sections.spice]
  dicorel::write_file $sections ".lib one\n.lib $sections two\n.endl one\n.lib two\nR1 in out 1k\nC1 out 0 1p\n.endl two\n"
  set deck "* sections\n.lib $sections one\n.end\n"
  catch {dicorel::run::cache_key [rc_deck $loop] tt} message options
  list [lindex [dict get $options -errorcode] 1] [string match "*$loop line 2 includes $loop,*" $message] \
    [string length [dicorel::run::cache_key $deck tt]]
} -result {506 1 64}

test run-2.1 {a progress line is due after 30 s or another 5% of the runs} -body {
  lmap case {
    {29.9 0 1 0 1000} {30 0 1 0 1000} {10 0 49 0 1000} {10 0 50 0 1000}
    {75.4 45.5 120 100 1000} {75.5 45.5 120 100 1000} {50 45.5 149 100 1000} {50 45.5 150 100 1000}
    {100 0 0 0 0}
  } {
    dicorel::run::progress_due {*}$case
  }
} -result {0 1 0 1 0 1 0 1 0}

test run-2.2 {a progress line counts runs, hits, failures, time and the time left} -body {
  list [dicorel::run::progress_text 50 200 20 0 62.4 60.0] \
    [dicorel::run::progress_text 200 200 20 2 250.2 248] \
    [dicorel::run::progress_text 0 0 5 0 0.3 0]
} -result {{runs: 70 of 220 done, 20 from the cache, 62 s, about 180 s left} {runs: 220 of 220 done, 20 from the cache, 2 failed, 250 s} {runs: 5 of 5 done, 5 from the cache, 0 s}}

test run-2.3 {a batch of cache hits prints its last line only} -setup {
  set job [dict create name rc/f deck [rc_deck $run_include "meas tran t20 when v(out)=0.2 rise=1"] section tt expect t20]
  dicorel::run::batch [list $job]
  dicorel::run::set_progress 1
} -body {
  dicorel::run::batch [list $job]
  return
} -cleanup {
  dicorel::run::set_progress 0
} -match glob -errorOutput "runs: 1 of 1 done, 1 from the cache, * s\n"

test run-2.4 {a simulated batch prints a line as runs finish and a last line} -setup {
  dicorel::run::set_progress 1
} -body {
  dicorel::run::batch [list \
    [dict create name rc/g deck [rc_deck $run_include "meas tran t30 when v(out)=0.3 rise=1"] section tt expect t30] \
    [dict create name rc/h deck [rc_deck $run_include "meas tran t60 when v(out)=0.6 rise=1"] section tt expect t60]]
  return
} -cleanup {
  dicorel::run::set_progress 0
} -match glob -errorOutput "runs: 1 of 2 done, 0 from the cache, * s, about * s left\nruns: 2 of 2 done, 0 from the cache, * s\n"

test run-2.5 {progress is switched by a boolean} -body {
  error_code {dicorel::run::set_progress maybe}
} -result 507

if {$run_saved_build eq ""} {
  unset ::env(DICOREL_BUILD)
} else {
  set ::env(DICOREL_BUILD) $run_saved_build
}

test run-2.6 {the stats of two batches add their counts and keep the times of both} -body {
  set first [dict create cached 3 simulated 2 seconds {a 1.5 b 2.0}]
  set second [dict create cached 0 simulated 1 seconds {c 4.0}]
  set both [dicorel::run::add_stats $first $second]
  list [dict get $both cached] [dict get $both simulated] [dict get $both seconds]
} -result {3 3 {a 1.5 b 2.0 c 4.0}}
