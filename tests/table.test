source [file join [file dirname [info script]] common.tcl]

# Corners all differ: f = 1 + 2x + 3y + 5xy is exact under bilinear interpolation.
proc table_of {xs ys} {
  set values {}
  foreach x $xs {
    set row {}
    foreach y $ys {
      lappend row [expr {1 + 2*$x + 3*$y + 5*$x*$y}]
    }
    lappend values $row
  }
  dict create index_1 $xs index_2 $ys values $values
}
set plane [table_of {0.0 1.0 3.0} {0.0 2.0 4.0 10.0}]

test table-1.1 {on a grid point the table value comes back} -body {
  dicorel::table::lookup $plane 1.0 4.0
} -result 35.0

test table-1.2 {off the grid in both axes} -body {
  format %.9g [dicorel::table::lookup $plane 0.25 3.0]
} -result [format %.9g [expr {1 + 0.5 + 9 + 3.75}]]

test table-1.3 {in the last interval of both axes} -body {
  format %.9g [dicorel::table::lookup $plane 2.5 7.0]
} -result [format %.9g [expr {1 + 5 + 21 + 87.5}]]

test table-1.4 {x and y are not swapped: a point and its mirror differ} -body {
  expr {[dicorel::table::lookup $plane 0.5 2.0] != [dicorel::table::lookup $plane 2.0 0.5]}
} -result 1

test table-1.5 {past the last point the last interval carries on} -body {
  format %.9g [dicorel::table::lookup $plane 4.0 10.0]
} -result [format %.9g [expr {1 + 8 + 30 + 200}]]

test table-1.6 {a one-axis table} -body {
  format %.9g [dicorel::table::lookup {index_1 {0.01 0.5 1.5} values {{0.2 0.8 2.6}}} 1.0]
} -result 1.7

test table-1.7 {a table whose index falls, or whose values are short, fails} -body {
  list [error_code {dicorel::table::lookup {index_1 {1.0 0.5} values {{1 2}}} 0.7}] \
    [error_code {dicorel::table::lookup {index_1 {0 1} index_2 {0 1} values {{1 2}}} 0.5 0.5}] \
    [error_code {dicorel::table::lookup $plane 0.5}]
} -result {1002 1004 1003}

test table-1.8 {between points are geometric means} -body {
  lmap v [dicorel::table::between {0.01 0.04 0.16}] {format %.6g $v}
} -result {0.02 0.08}

# At an inner grid point segment keeps the lower interval, where u is
# (x1 - x0)/(x1 - x0), exactly 1. Taking the upper interval gives
# u = 0/(x2 - x1), exactly 0. Both give the values at the point a weight of
# exactly 1 and the others exactly 0, and the zero terms add nothing, so `>`
# and `>=` in segment are equivalent there. The two can differ only in the
# sign of a zero result, for a table that holds -0.0.
proc table_interval {table axis first} {
  set last [expr {$first + 1}]
  dict set table $axis [lrange [dict get $table $axis] $first $last]
  if {$axis eq "index_1"} {
    dict set table values [lrange [dict get $table values] $first $last]
  } else {
    dict set table values [lmap row [dict get $table values] {lrange $row $first $last}]
  }
  return $table
}

set uneven [dict create index_1 {0.01 0.0523 0.2734 1.5} index_2 {0.0005 0.0019 0.0071 0.0265 0.1} values {
  {0.2113 0.2287 0.2741 0.3962 0.8519}
  {0.2236 0.2419 0.2893 0.4127 0.8702}
  {0.2651 0.2874 0.3398 0.4716 0.9334}
  {0.3378 0.3802 0.4617 0.6259 1.1171}
}]

test table-1.9 {at each inner grid point both intervals give the whole table's value to the last bit} -body {
  set checked 0
  set differ {}
  set apart 0
  foreach axis {index_1 index_2} other {index_2 index_1} {
    set points [dict get $uneven $axis]
    set across [concat [dict get $uneven $other] [dicorel::table::between [dict get $uneven $other]]]
    for {set i 1} {$i < [llength $points] - 1} {incr i} {
      set lower [table_interval $uneven $axis [expr {$i - 1}]]
      set upper [table_interval $uneven $axis $i]
      set at [lindex $points $i]
      set near [expr {1.1*$at}]
      foreach position $across {
        set point [expr {$axis eq "index_1" ? [list $at $position] : [list $position $at]}]
        set whole [dicorel::table::lookup $uneven {*}$point]
        set from_lower [dicorel::table::lookup $lower {*}$point]
        set from_upper [dicorel::table::lookup $upper {*}$point]
        incr checked
        if {$from_lower ne $whole || $from_upper ne $whole} {
          lappend differ [list $axis $point $whole $from_lower $from_upper]
        }
        set point [expr {$axis eq "index_1" ? [list $near $position] : [list $position $near]}]
        if {[dicorel::table::lookup $lower {*}$point] != [dicorel::table::lookup $upper {*}$point]} {
          incr apart
        }
      }
    }
  }
  list $checked $differ $apart
} -result {39 {} 39}

test table-1.10 {whole-number index values and points interpolate in floating point} -body {
  list [dicorel::table::lookup {index_1 {0 1 3} values {{0 10 30}}} 2] \
    [dicorel::table::lookup {index_1 {0 1 3} index_2 {0 2} values {{0 0} {10 20} {30 60}}} 2 1]
} -result {20.0 30.0}
