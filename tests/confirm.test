source [file join [file dirname [info script]] common.tcl]

set scan_ctx [dicorel::char::cell_context [dicorel::char::context hot] sky130_fd_sc_hd__sdfxtp_1]

# A stand-in two-vector search of one point started at the committed value
# (ps), its outcome given as the deck's lo and hi
proc vector_search {start lo hi {vector 0}} {
  set job [dict create name standin.vector$vector index_1 {0.01} index_2 {0.01} \
             points [dict create 101 [dict create start $start]] confirm {}]
  list $job [dict create lo_101 $lo hi_101 $hi]
}

proc table_values {table} {
  dict get $table values
}

################################################################
# TWO-VECTOR POINTS

test confirm-1.1 {a point confirms when both vectors pass at the start and one fails below, whichever governs} -body {
  set governs [vector_search 300 299 300 1]
  set below [vector_search 300 -1000 299 0]
  list [table_values [dicorel::char::vector_table [list $below $governs]]] \
    [table_values [dicorel::char::vector_table [list $governs $below]]] \
    [dicorel::char::unconfirmed_labels [list $below $governs]]
} -result {0.3 0.3 {}}

test confirm-1.2 {a point where neither vector fails one step below takes the searches, the larger in either order} -body {
  set searches [list [vector_search 300 -1000 299 0] [vector_search 300 -1000 299 1]]
  set low [lindex [vector_search "" 250 251 0] 0]
  set high [lindex [vector_search "" 280 281 1] 0]
  set fallbacks_a [list [list $low {lo_101 250 hi_101 251}] [list $high {lo_101 280 hi_101 281}]]
  set fallbacks_b [lreverse $fallbacks_a]
  list [dicorel::char::unconfirmed_labels $searches] \
    [table_values [dicorel::char::vector_table $searches $fallbacks_a]] \
    [table_values [dicorel::char::vector_table $searches $fallbacks_b]] \
    [error_code {dicorel::char::vector_table $searches}]
} -result {101 0.281 0.281 669}

test confirm-1.3 {a vector that fails at the start, or a reference that failed, leaves the point unconfirmed} -body {
  list [dicorel::char::unconfirmed_labels [list [vector_search 300 299 300 0] [vector_search 300 300 1200 1]]] \
    [dicorel::char::unconfirmed_labels [list [vector_search 300 300 1200 0] [vector_search 300 299 300 1]]] \
    [dicorel::char::unconfirmed_labels [list [vector_search 300 -1200 1200 0] [vector_search 300 299 300 1]]]
} -result {101 101 101}

test confirm-1.4 {a start outside the reach is searched in full in the confirmation jobs themselves} -body {
  set first [vector_search "" 120 121 0]
  set second [vector_search "" 130 131 1]
  list [table_values [dicorel::char::vector_table [list $first $second]]] \
    [error_code {dicorel::char::vector_table [list [vector_search "" 120 125 0] $second]}]
} -result {0.131 621}

test confirm-1.5 {a table without a committed start takes the worse vector point by point, as before} -body {
  set first [dict create name a index_1 {0.01} index_2 {0.01 0.5}]
  set second [dict create name b index_1 {0.01} index_2 {0.01 0.5}]
  table_values [dicorel::char::vector_table [list [list $first {lo_101 99 hi_101 100 lo_102 199 hi_102 200}] \
                                                 [list $second {lo_101 149 hi_101 150 lo_102 49 hi_102 50}]]]
} -result {{0.15 0.2}}

################################################################
# CONFIRMATION JOBS

test confirm-2.1 {confirmation jobs try the start and one step below; the stop block comes only with them} -body {
  set committed {{0.3 0.3 0.3} {0.3 0.3 0.3} {0.3 0.3 0.3}}
  set confirm [dicorel::char::constraint_job $scan_ctx {CLK SCE Q} 0.0005 setup_rising rise_constraint $committed "" "" 1 1]
  set short [dicorel::char::constraint_job $scan_ctx {CLK SCE Q} 0.0005 setup_rising rise_constraint $committed "" "" 1]
  list [lsort -unique [lmap entry [dict get $confirm entries] {dict get $entry mode}]] \
    [lsort -unique [lmap entry [dict get $short entries] {dict get $entry mode}]] \
    [regexp {if mode eq 3} [dict get $confirm deck]] [regexp {if mode eq 3} [dict get $short deck]] \
    [dict exists $confirm confirm] [dict exists $short confirm]
} -result {3 1 1 0 1 0}

test confirm-2.2 {only the unconfirmed points of a table are searched again, in both vectors} -body {
  set committed {{0.3 0.3 0.3} {0.3 0.3 0.3} {0.3 0.3 0.3}}
  set jobs {}
  set results [dict create]
  foreach vector {0 1} {
    set job [dicorel::char::constraint_job $scan_ctx {CLK SCE Q} 0.0005 setup_rising rise_constraint $committed "" "" $vector 1]
    lappend jobs $job
    set res [dict create]
    foreach {label point} [dict get $job points] {
      if {$vector == 0} {
        dict set res lo_$label 299
        dict set res hi_$label 300
      } else {
        dict set res lo_$label -1000
        dict set res hi_$label 299
      }
    }
    if {$vector == 0} {
      dict set res lo_203 -1000
      dict set res hi_203 299
    }
    dict set results [dict get $job name] $res
  }
  set searches [dicorel::char::unconfirmed_searches $scan_ctx $jobs $results]
  list [lmap job $searches {lindex [split [dict get $job name] /] end}] \
    [lmap job $searches {lmap entry [dict get $job entries] {dict get $entry label}}] \
    [lmap job $searches {lmap entry [dict get $job entries] {dict get $entry mode}}]
} -result {{setup_rising.rise_constraint.SCE.search setup_rising.rise_constraint.SCE.vector2.search} {203 203} {1 1}}

################################################################
# PULSE WIDTHS

# Clock pulse width stand-in: two slews, lattice 10 to 1010 ps
proc width_job {committed} {
  set job [dict create name mpw index_1 {0.01 0.5} \
             points [list {shortest 10 longest 1010} {shortest 10 longest 1010}]]
  if {$committed ne ""} {
    dict set job confirm_width {pulse_width_job CLK D Q 0.0005 rise_constraint}
    dict set job committed $committed
  }
  return $job
}

test confirm-3.1 {a width confirms when both Q directions pass there and one fails below, in either order} -body {
  set job [width_job {{0.2 0.01}}]
  set a [dicorel::char::pulse_width_table $job {lo_101 199 hi_101 200 lo_102 10 hi_102 199 lo_201 9 hi_201 10 lo_202 9 hi_202 10}]
  set b [dicorel::char::pulse_width_table $job {lo_101 10 hi_101 199 lo_102 199 hi_102 200 lo_201 9 hi_201 10 lo_202 9 hi_202 10}]
  list [table_values $a] [table_values $b]
} -result {{{0.2 0.01}} {{0.2 0.01}}}

test confirm-3.2 {an unconfirmed width takes the full search, and fails without one} -body {
  set job [width_job {{0.2 0.3}}]
  set results {lo_101 199 hi_101 200 lo_102 10 hi_102 199 lo_201 10 hi_201 299 lo_202 10 hi_202 299}
  set search [width_job ""]
  set searched {lo_101 199 hi_101 200 lo_102 149 hi_102 150 lo_201 249 hi_201 250 lo_202 279 hi_202 280}
  list [table_values [dicorel::char::pulse_width_table $job $results $search $searched]] \
    [error_code {dicorel::char::pulse_width_table $job $results}] \
    [error_code {dicorel::char::pulse_width_table $job {lo_101 199 hi_101 200 lo_102 10 hi_102 199 lo_201 300 hi_201 1010 lo_202 299 hi_202 300}}]
} -result {{{0.2 0.28}} 633 633}

test confirm-3.3 {a committed width outside the lattice is searched in full in the confirmation job} -body {
  set job [width_job {{2.0 0.2}}]
  list [dicorel::char::pulse_width_starts [dict get $job points] {{2.0 0.2}}] \
    [dicorel::char::pulse_width_starts [dict get $job points] {{0.009 1.010}}] \
    [table_values [dicorel::char::pulse_width_table $job {lo_101 899 hi_101 900 lo_102 949 hi_102 950 lo_201 199 hi_201 200 lo_202 10 hi_202 200}]]
} -result {{-1 200} {-1 1010} {{0.95 0.2}}}

test confirm-3.4 {a clear pin's width has one direction} -body {
  set job [dict replace [width_job {{0.2 0.3}}] directions {1}]
  table_values [dicorel::char::pulse_width_table $job {lo_101 199 hi_101 200 lo_201 299 hi_201 300}]
} -result {{0.2 0.3}}

################################################################
# CONFIRMATION IN NGSPICE

# SCE setup (rise) at CLK 10 ps and SCE 10 ps, both vectors started at the
# committed value and one step either side of it
test confirm-4.1 {sdfxtp_1 SCE setup confirms at its committed value and not a step either side} -body {
  set committed [dicorel::char::committed_cell [file join $dicorel::root lib dicorel_tt_100C_1v80.lib] sky130_fd_sc_hd__sdfxtp_1]
  set value [lindex [dict get [dicorel::liberty::find_table $committed SCE CLK setup_rising rise_constraint] values] 0 0]
  set jobs {}
  foreach shift {0 0.001 -0.001} {
    set start [list [list [expr {$value + $shift}]]]
    foreach vector {0 1} {
      set job [dicorel::char::constraint_job $scan_ctx {CLK SCE Q} 0.0005 setup_rising rise_constraint $start {101} "" $vector 1]
      lappend jobs [dict set job name "[dict get $job name].$shift"]
    }
  }
  set results [dicorel::run::batch $jobs]
  set out {}
  foreach {first second} $jobs {
    set searches [list [list $first [dict get $results [dict get $first name]]] \
                    [list $second [dict get $results [dict get $second name]]]]
    lappend out [dicorel::char::unconfirmed_labels $searches]
  }
  set out
} -result {{} 101 101}
