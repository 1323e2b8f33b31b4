source [file join [file dirname [info script]] common.tcl]

set runner_cases [file join $::cases runner]

# Exit status and output of the runner on the stand-in files that match
# tests. The runner starts at level 1, as under the suite's own runner,
# whatever started this file.
proc runner_run {tests {settings {}} {options {}} {dir ""}} {
  if {$dir eq ""} {
    set dir $::runner_cases
  }
  set command [list env -u DICOREL_MATCH -u DICOREL_JOBS -u STANDIN_LOG DICOREL_RUNNER_LEVEL=1 \
                 DICOREL_TESTS=$tests {*}$settings [file join $dicorel::root bin dicorel] \
                 [file join $dicorel::root tests all.tcl] -dir $dir {*}$options]
  if {[catch {exec {*}$command 2>@1} output options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
      error "runner did not finish: $output"
    }
    return [list [lindex $code 2] [regsub {\nchild process exited abnormally$} $output ""]]
  }
  return [list 0 $output]
}

proc closing_line {output} {
  return [lindex [split [string trimright $output "\n"] "\n"] end]
}

# Names of the files whose output heads appear, in order
proc heads {output} {
  return [regexp -all -inline -line {^== \S+} $output]
}

################################################################
# COUNTS

test runner-1.1 {counts are summed over files and a failure gives a non-zero exit} -body {
  lassign [runner_run {{pass,fail}.test}] status output
  list $status [closing_line $output] [heads $output] [string match "*\n==== standin-fail-1.2 FAILED\n*" $output]
} -result {1 {tests: 3 passed, 1 failed} {{== fail.test} {== pass.test}} 1}

test runner-1.2 {passing files exit with status 0} -body {
  lassign [runner_run {{pass,late}.test}] status output
  list $status [closing_line $output]
} -result {0 {tests: 3 passed, 0 failed}}

test runner-1.3 {listed misses of every file are printed and fail nothing} -body {
  lassign [runner_run {{misses,pass}.test}] status output
  list $status [regexp -all -inline -line {^listed miss, .*$} $output] [closing_line $output]
} -result {0 {{listed miss, standin-miss, ran: stand-in reason; gives {2}, expected {3}}} {tests: 3 passed, 0 failed}}

################################################################
# FILES THAT GIVE NO CLEAN COUNT

test runner-2.1 {a file that fails while sourced keeps its tests' count and fails by name} -body {
  lassign [runner_run source_error.test] status output
  list $status [regexp -all -inline -line {^failed file, .*$} $output] [closing_line $output]
} -result {1 {{failed file, source_error.test, could not be sourced: stand-in stops while sourced}} {tests: 1 passed, 1 failed}}

test runner-2.2 {a killed file fails by name and its tests are not counted} -body {
  lassign [runner_run {{killed,pass}.test}] status output
  list $status [regexp -all -inline -line {^failed file, .*$} $output] [closing_line $output]
} -result {1 {{failed file, killed.test, exited with status 137 before writing its count}} {tests: 2 passed, 1 failed}}

test runner-2.3 {a file that exits before its count fails by name} -body {
  lassign [runner_run no_count.test] status output
  list $status [regexp -all -inline -line {^failed file, .*$} $output] [closing_line $output]
} -result {1 {{failed file, no_count.test, exited with status 0 before writing its count}} {tests: 0 passed, 1 failed}}

################################################################
# OUTPUT ORDER

# Both files print 300 lines one at a time while running side by side.
test runner-3.1 {outputs run whole, in name order} -body {
  lassign [runner_run chatty_*.test {DICOREL_JOBS=2}] status output
  set expected [list "== chatty_a.test"]
  for {set line 1} {$line <= 300} {incr line} {
    lappend expected "chatty_a line $line"
  }
  lappend expected "== chatty_b.test"
  for {set line 1} {$line <= 300} {incr line} {
    lappend expected "chatty_b line $line"
  }
  set printed [regexp -all -inline -line {^(?:== chatty_\S+|chatty_\S+ line \d+)} $output]
  list $status [expr {$printed eq $expected}] [closing_line $output]
} -result {0 1 {tests: 2 passed, 0 failed}}

# seconds.tsv of the stand-ins gives chatty_b the longer time.
test runner-3.2 {the longest file starts first and still prints in name order} -body {
  set log [file join [test_build_dir runner] starts]
  lassign [runner_run chatty_*.test [list DICOREL_JOBS=1 STANDIN_LOG=$log]] status output
  list $status [split [string trim [dicorel::read_file $log]] "\n"] [heads $output]
} -result {0 {chatty_b.test chatty_a.test} {{== chatty_a.test} {== chatty_b.test}}}

################################################################
# SELECTION

test runner-4.1 {DICOREL_MATCH reaches tcltest, whose failure report is printed} -body {
  lassign [runner_run match.test] all_status all_output
  lassign [runner_run match.test {DICOREL_MATCH=standin-match-1.2}] status output
  list $all_status [string match "*\n==== standin-match-1.1 FAILED\n*" $all_output] [closing_line $all_output] \
    $status [closing_line $output]
} -result {1 1 {tests: 1 passed, 1 failed} 0 {tests: 1 passed, 0 failed}}

test runner-4.2 {a pattern that matches no file fails} -body {
  lassign [runner_run nothing*.test] status output
  list $status [string match "*no test file of * matches 'nothing\\*.test'*" $output] [closing_line $output]
} -result {1 1 {tests: 0 passed, 1 failed}}

test runner-4.3 {the after_nominal.txt list splits the files in two} -body {
  lassign [runner_run {{late,pass}.test} {} {-only before_nominal}] before_status before
  lassign [runner_run {{late,pass}.test} {} {-only after_nominal}] after_status after
  list $before_status [heads $before] $after_status [heads $after]
} -result {0 {{== pass.test}} 0 {{== late.test}}}

test runner-4.4 {a name in after_nominal.txt without its file fails the run} -body {
  lassign [runner_run *.test {} {} [file join $runner_cases stale]] status output
  list $status [string match "*after_nominal.txt names gone.test, which is not a test file of *" $output] \
    [closing_line $output]
} -result {1 1 {tests: 0 passed, 1 failed}}

test runner-4.5 {a pool width that is not a positive whole number fails} -body {
  lassign [runner_run pass.test {DICOREL_JOBS=0}] status output
  list $status [closing_line $output]
} -result {1 {tests: 0 passed, 1 failed}}

################################################################
# NESTING

# The stand-in starts a third runner, which refuses before running any file.
test runner-5.1 {a runner started inside a test of a runner inside a test refuses} -body {
  lassign [runner_run nested.test] status output
  list $status [closing_line $output]
} -result {0 {tests: 1 passed, 0 failed}}
