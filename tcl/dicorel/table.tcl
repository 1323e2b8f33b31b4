namespace eval dicorel::table {}

# Bilinear interpolation in a Liberty table, as STA does it: linear in each
# index between the two nearest points, and linear past the ends from the
# last interval.
proc dicorel::table::segment {index x} {
  set n [llength $index]
  if {$n < 2} {
    dicorel::fail 1001 "an index of [llength $index] point cannot be interpolated"
  }
  for {set i 0} {$i < $n - 1} {incr i} {
    if {[lindex $index $i+1] <= [lindex $index $i]} {
      dicorel::fail 1002 "index is not increasing: $index"
    }
  }
  set i 0
  while {$i < $n - 2 && $x > [lindex $index $i+1]} {
    incr i
  }
  set x0 [lindex $index $i]
  set x1 [lindex $index $i+1]
  return [list $i [expr {double($x - $x0)/($x1 - $x0)}]]
}

proc dicorel::table::lookup {table x {y ""}} {
  set values [dict get $table values]
  lassign [segment [dict get $table index_1] $x] i u
  if {![dict exists $table index_2]} {
    set row [lindex $values 0]
    return [expr {(1 - $u)*[lindex $row $i] + $u*[lindex $row $i+1]}]
  }
  if {$y eq ""} {
    dicorel::fail 1003 "a two-axis table needs both indices"
  }
  lassign [segment [dict get $table index_2] $y] j v
  set f00 [lindex $values $i $j]
  set f01 [lindex $values $i $j+1]
  set f10 [lindex $values $i+1 $j]
  set f11 [lindex $values $i+1 $j+1]
  foreach f [list $f00 $f01 $f10 $f11] {
    if {$f eq ""} {
      dicorel::fail 1004 "table values do not cover its indices"
    }
  }
  return [expr {(1 - $u)*(1 - $v)*$f00 + (1 - $u)*$v*$f01 + $u*(1 - $v)*$f10 + $u*$v*$f11}]
}

# Points between the index points: geometric means of neighbours, as the
# kit's indices are spaced by ratio.
proc dicorel::table::between {index} {
  set out {}
  for {set i 0} {$i < [llength $index] - 1} {incr i} {
    lappend out [expr {sqrt([lindex $index $i]*[lindex $index $i+1])}]
  }
  return $out
}
