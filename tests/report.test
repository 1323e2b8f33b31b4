source [file join [file dirname [info script]] common.tcl]

test report-1.1 {the worst between point is found in either order} -body {
  set a {0.100 0.102 first}
  set b {0.200 0.203 second}
  list [lindex [dicorel::report::worst_point [list $a $b]] 2] \
    [lindex [dicorel::report::worst_point [list $b $a]] 2]
} -result {first first}

test report-1.2 {error in % and ps} -body {
  lassign [dicorel::report::worst_point {{0.5 0.51 here}}] pct ps where
  list [format %.3f $pct] [format %.3f $ps] $where
} -result {2.000 10.000 here}

test report-1.3 {no points, or a simulated value that is not positive, fails} -body {
  list [error_code {dicorel::report::worst_point {}}] \
    [error_code {dicorel::report::worst_point {{0 0.1 here}}}] \
    [error_code {dicorel::report::worst_point {{x 0.1 here}}}]
} -result {1101 1102 1102}
