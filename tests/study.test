source [file join [file dirname [info script]] common.tcl]

proc study_committed {corner} {
  dicorel::montecarlo::committed_set $corner sky130_fd_sc_hd__dfxtp_1 [file join $dicorel::root lib]
}

################################################################
# VARIANTS

test study-1.1 {each variant searches setup and hold of the CI list, changed only where it says} -body {
  lassign [study_committed cold] ctx committed rows
  set entries [dicorel::study::entries $ctx $committed $rows {ci whole load reference} 0.0035 2000]
  lassign $entries ci_setup ci_hold whole_setup whole_hold load_setup load_hold far_setup far_hold
  set same {}
  foreach {entry base} [list $whole_setup $ci_setup $load_setup $ci_setup $far_setup $ci_setup] {
    set differ {}
    dict for {key value} $entry {
      if {$key ni {label variant} && $value ne [dict get $base $key]} {
        lappend differ $key
      }
    }
    lappend same [lsort $differ]
  }
  list [llength $entries] [lmap entry $entries {dict get $entry timing_type}] $same \
    [dict get $whole_setup mode] [dict get $ci_setup mode] [format %.4g [dict get $load_hold load]] \
    [expr {[dict get $far_setup reach] - [dict get $ci_setup reach]}] \
    [expr {round(([dict get $far_setup second_rise] - [dict get $ci_setup second_rise])*1e12)}] \
    [expr {round(([dict get $far_setup stop] - [dict get $ci_setup stop])*1e12)}]
} -result {8 {setup_rising hold_rising setup_rising hold_rising setup_rising hold_rising setup_rising hold_rising} {{mode probe_step start} load {halving_limit reach second_fall second_rise stop third_rise}} 0 2 3.5e-15 2000 2000 4000}

test study-1.2 {an unknown variant fails} -body {
  lassign [study_committed hot] ctx committed rows
  error_code {dicorel::study::entries $ctx $committed $rows {ci nokit} 0.0035 2000}
} -result 1931

test study-1.3 {a sample deck of the study holds one instance and the study seed base} -body {
  lassign [study_committed hot] ctx committed rows
  set entries [dicorel::study::entries $ctx $committed $rows {ci load} 0.0035 2000]
  set jobs [dicorel::study::jobs $ctx $committed $rows $entries 3]
  set last [lindex $jobs end]
  list [llength $jobs] [regexp -all -line {^X} [dict get $last deck]] \
    [regexp {seed=(\d+)} [dict get $last deck] -> seed] $seed [file tail [dict get $last name]]
} -result [list 3 1 1 [expr {[dict get $dicorel::seed_bases study] + 3}] study4]

################################################################
# FIGURES

# Mean 26/6: early side 1, 2, 3 and late side 5, 6, 9, so early is
# sqrt(55/6) and late sqrt(12.5)
set study_list {1 2 3 5 6 9}

# Forty samples on exponential quantiles, a long late tail
set study_long {}
for {set k 0} {$k < 40} {incr k} {
  lappend study_long [expr {-log(1 - ($k + 0.5)/40.0)}]
}

test study-2.1 {the lean of a fixed list: early and late, their ratio and the skewness against values worked from the definitions} -body {
  set lean [dicorel::study::lean $study_list 0]
  list [format %.4f [dict get $lean early]] [dict get $lean early_n] [format %.4f [dict get $lean late]] \
    [dict get $lean late_n] [format %.4f [dict get $lean ratio]] [format %.4f [dict get $lean skew]] \
    [dict get $lean low] [dict get $lean high]
} -result {3.0277 3 3.5355 3 0.8563 0.4675 {} {}}

test study-2.2 {the mirrored list gives the inverse ratio and the negated skewness} -body {
  set lean [dicorel::study::lean [lmap value $study_list {expr {10 - $value}}] 0]
  list [format %.4f [dict get $lean ratio]] [format %.4f [dict get $lean skew]]
} -result {1.1677 -0.4675}

test study-2.3 {the bootstrap interval holds the ratio, is the same on every run and wants 20 samples} -body {
  set first [dicorel::study::lean $study_long 400]
  set second [dicorel::study::lean $study_long 400]
  list [expr {[dict get $first low] < [dict get $first ratio] && [dict get $first ratio] < [dict get $first high]}] \
    [expr {[dict get $first high] < 1}] \
    [expr {[dict get $first low] == [dict get $second low] && [dict get $first high] == [dict get $second high]}] \
    [error_code {dicorel::study::lean [lrange $study_long 0 18] 400}]
} -result {1 1 1 1935}

test study-2.4 {a report names each variant against the CI search, counting samples that differ} -body {
  set moved [lreplace $study_long end end [expr {[lindex $study_long end] + 0.006}]]
  set values [dict create {ci setup_rising rise_constraint} $study_long {load setup_rising rise_constraint} $moved]
  set text [dicorel::study::report_text cold 40 {ci load} $values "make study"]
  list [regexp {\| load \| setup_rising \| rise_constraint \| 1 of 40 \| 0\.15 \| 6 \|} $text] \
    [regexp {Made by `make study`} $text]
} -result {1 1}

test study-2.5 {missing options and garbled counts fail} -body {
  list [error_code {dicorel_early_late_study -corner cold}] \
    [error_code {dicorel_early_late_study -corner cold -out x -samples 0}] \
    [error_code {dicorel_early_late_study -corner cold -out x -extra 1.5}] \
    [error_code {dicorel_early_late_study -corner cold -out x -load -1}] \
    [error_code {dicorel_early_late_study -corner nokit -out x}]
} -result {1932 1933 1933 1934 3}
