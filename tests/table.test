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
