namespace eval dicorel::sigma {
  variable coverage {0.025 0.975}  ;# chi-square 95% interval
  variable floor 0.0005            ;# ns, closeness that passes whatever the interval
  variable mean_floor 0.002        ;# ns, added to 3 standard errors of a sample mean
  variable columns {cell arc edge table sigma_type index_1 index_2 ci_value ci_n
                    settlement_value settlement_n seed_base committed low high}
  variable key_columns {cell arc edge table sigma_type index_1 index_2}
  variable tables {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
  variable sigma_types {early_and_late early late}
  variable quantiles
  array set quantiles {}
}

proc dicorel::sigma::finite {value} {
  return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

proc dicorel::sigma::check_samples {samples} {
  if {[llength $samples] < 2} {
    dicorel::fail 1701 "a sigma needs at least 2 samples, got [llength $samples]"
  }
  set index 0
  foreach sample $samples {
    if {![finite $sample]} {
      dicorel::fail 1702 "sample $index is not a finite number: '$sample'"
    }
    incr index
  }
}

proc dicorel::sigma::mean {samples} {
  set sum 0.0
  foreach sample $samples {
    set sum [expr {$sum + $sample}]
  }
  return [expr {$sum/[llength $samples]}]
}

################################################################
# SAMPLE STATISTICS

proc dicorel::sigma::standard_deviation {samples} {
  check_samples $samples
  set mean [mean $samples]
  set squares 0.0
  foreach sample $samples {
    set squares [expr {$squares + ($sample - $mean)**2}]
  }
  return [expr {sqrt($squares/([llength $samples] - 1))}]
}

# A sample equal to the mean joins neither side. The comparison is exact,
# so a tie depends on the mean's rounding.
proc dicorel::sigma::semi_deviations {samples} {
  check_samples $samples
  set mean [mean $samples]
  set sums {early 0.0 late 0.0}
  set counts {early 0 late 0}
  foreach sample $samples {
    if {$sample < $mean} {
      set side early
    } elseif {$sample > $mean} {
      set side late
    } else {
      continue
    }
    dict set sums $side [expr {[dict get $sums $side] + ($sample - $mean)**2}]
    dict incr counts $side
  }

  set result {}
  foreach side {early late} {
    set count [dict get $counts $side]
    if {$count < 2} {
      set where [expr {$side eq "early" ? "below" : "above"}]
      dicorel::fail 1703 "$count sample(s) $where the mean of [llength $samples], a $side semi-deviation needs 2"
    }
    dict set result $side [expr {sqrt([dict get $sums $side]/($count - 1))}]
    dict set result ${side}_n $count
  }
  return $result
}

################################################################
# CHI-SQUARE INTERVAL

proc dicorel::sigma::chi2_quantile {p dof} {
  variable quantiles
  if {![finite $p] || $p <= 0 || $p >= 1} {
    dicorel::fail 1704 "chi-square probability must lie between 0 and 1, got '$p'"
  }
  if {![finite $dof] || $dof <= 0} {
    dicorel::fail 1704 "chi-square degrees of freedom must be positive, got '$dof'"
  }
  if {[info exists quantiles($p,$dof)]} {
    return $quantiles($p,$dof)
  }

  # OpenSTA's unknown handler runs the result of an autoloaded command as a
  # command, so ln_Gamma, which cdf-chisquare calls, is loaded here first.
  package require math::statistics
  auto_load ::math::ln_Gamma

  set low 0.0
  set high [expr {max(1.0, 2.0*$dof)}]
  set doublings 0
  while {[math::statistics::cdf-chisquare $dof $high] < $p} {
    set high [expr {2*$high}]
    if {[incr doublings] > 60} {
      dicorel::fail 1705 "chi-square quantile $p for $dof degrees of freedom not bracketed"
    }
  }
  for {set step 0} {$step < 200 && $high - $low > 1e-12*$high} {incr step} {
    set middle [expr {($low + $high)/2}]
    if {[math::statistics::cdf-chisquare $dof $middle] < $p} {
      set low $middle
    } else {
      set high $middle
    }
  }
  set quantiles($p,$dof) [expr {($low + $high)/2}]
  return $quantiles($p,$dof)
}

proc dicorel::sigma::check_count {n} {
  if {![string is entier -strict $n] || $n < 2} {
    dicorel::fail 1707 "sample count must be a whole number of at least 2, got '$n'"
  }
}

proc dicorel::sigma::interval {committed n} {
  variable coverage
  if {![finite $committed] || $committed <= 0} {
    dicorel::fail 1706 "committed sigma must be a positive number, got '$committed'"
  }
  check_count $n
  set dof [expr {$n - 1}]
  set bounds {}
  foreach p $coverage {
    lappend bounds [expr {$committed*sqrt([chi2_quantile $p $dof]/$dof)}]
  }
  return $bounds
}

################################################################
# SEED RULE

proc dicorel::sigma::judge {committed value n} {
  variable floor
  lassign [interval $committed $n] low high
  if {![finite $value] || $value < 0} {
    dicorel::fail 1707 "sigma to judge must be a number of at least 0, got '$value'"
  }
  set pass [expr {($value >= $low && $value <= $high) || abs($value - $committed) <= $floor}]
  return [dict create pass $pass low $low high $high committed $committed value $value n $n]
}

################################################################
# MEAN AGAINST NOMINAL

# The samples of a constraint point must centre on the committed nominal
# value, within 3 standard errors plus 2 ps. A mean that close to a nominal
# value farther than that from zero has its sign, so negated samples, which
# also swap early and late, fail wherever the nominal value lies more than
# half the tolerance from zero.
proc dicorel::sigma::mean_agrees {nominal samples} {
  variable mean_floor
  check_samples $samples
  if {![finite $nominal]} {
    dicorel::fail 1717 "nominal value to check a sample mean against is not a number: '$nominal'"
  }
  set mean [mean $samples]
  set tolerance [expr {3*[standard_deviation $samples]/sqrt([llength $samples]) + $mean_floor}]
  return [dict create pass [expr {abs($mean - $nominal) <= $tolerance}] mean $mean nominal $nominal \
            tolerance $tolerance n [llength $samples]]
}

################################################################
# SETTLEMENTS

proc dicorel::sigma::settlement_key {row} {
  variable key_columns
  set key {}
  foreach column $key_columns {
    set value [dict get $row $column]
    if {$column in {index_1 index_2}} {
      set value [format %.6g $value]
    }
    lappend key $value
  }
  return $key
}

# Settlement rows by settlement_key. A missing file holds no settlement.
proc dicorel::sigma::read_settled {path} {
  variable columns
  variable tables
  variable sigma_types
  if {![file exists $path]} {
    return {}
  }
  set lines [split [dicorel::read_file $path] "\n"]
  if {[lindex $lines end] eq ""} {
    set lines [lrange $lines 0 end-1]
  }

  # Header
  set header [split [lindex $lines 0] "\t"]
  foreach name $header {
    if {$name ni $columns} {
      dicorel::fail 1710 "$path line 1: unknown column '$name'"
    }
  }
  foreach name $columns {
    set found [llength [lsearch -all -exact $header $name]]
    if {$found == 0} {
      dicorel::fail 1710 "$path line 1: column $name is missing"
    }
    if {$found > 1} {
      dicorel::fail 1710 "$path line 1: column $name appears $found times"
    }
  }

  # Rows
  set settled {}
  set first_line {}
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set where "$path line $number"
    set fields [split $line "\t"]
    if {[llength $fields] != [llength $header]} {
      dicorel::fail 1711 "$where: [llength $fields] fields where the header names [llength $header]"
    }
    set row [dict create line $number]
    foreach name $header value $fields {
      dict set row $name $value
    }

    foreach name {cell arc} {
      if {![regexp {^\S+$} [dict get $row $name]]} {
        dicorel::fail 1714 "$where: $name '[dict get $row $name]' is empty or holds spaces"
      }
    }
    if {[dict get $row edge] ni {rise fall}} {
      dicorel::fail 1714 "$where: edge '[dict get $row edge]' is neither rise nor fall"
    }
    if {[dict get $row table] ni $tables} {
      dicorel::fail 1714 "$where: unknown table '[dict get $row table]'"
    }
    if {[dict get $row sigma_type] ni $sigma_types} {
      dicorel::fail 1714 "$where: unknown sigma_type '[dict get $row sigma_type]'"
    }
    foreach name {index_1 index_2 ci_value settlement_value committed low high} {
      set value [dict get $row $name]
      if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || ![finite $value]} {
        dicorel::fail 1712 "$where: $name '$value' is not a number"
      }
    }
    foreach name {ci_n settlement_n seed_base} {
      set value [dict get $row $name]
      if {![regexp {^[0-9]+$} $value]} {
        dicorel::fail 1712 "$where: $name '$value' is not a whole number"
      }
    }
    foreach name {ci_n settlement_n} {
      if {[dict get $row $name] < 2} {
        dicorel::fail 1712 "$where: $name [dict get $row $name] is below 2"
      }
    }
    foreach name {ci_value settlement_value} {
      if {[dict get $row $name] < 0} {
        dicorel::fail 1712 "$where: $name [dict get $row $name] is negative"
      }
    }
    if {[dict get $row committed] <= 0} {
      dicorel::fail 1712 "$where: committed [dict get $row committed] is not positive"
    }

    # The bounds are the interval of the settlement's own count
    set expected [interval [dict get $row committed] [dict get $row settlement_n]]
    foreach name {low high} bound $expected {
      if {[format %.6g [dict get $row $name]] ne [format %.6g $bound]} {
        dicorel::fail 1715 "$where: $name [dict get $row $name] is not the interval of committed\
          [dict get $row committed] at n = [dict get $row settlement_n] ([format %.6g $bound])"
      }
    }

    set key [settlement_key $row]
    if {[dict exists $settled $key]} {
      dicorel::fail 1713 "$where: settles [join $key { }] again (first on line [dict get $first_line $key])"
    }
    dict set settled $key $row
    dict set first_line $key $number
  }
  return $settled
}

# Values are compared as written (%.6g), so any change that moves the
# CI value in its written digits reopens the miss.
proc dicorel::sigma::settled_status {settlement ci_value} {
  if {![finite $ci_value]} {
    dicorel::fail 1716 "CI value '$ci_value' is not a number"
  }
  if {![dict exists $settlement ci_value] || ![finite [dict get $settlement ci_value]]} {
    dicorel::fail 1716 "settlement has no number for ci_value"
  }
  set settled [dict get $settlement ci_value]
  if {[format %.6g $ci_value] eq [format %.6g $settled]} {
    return settled
  }
  return reopened
}

proc dicorel::sigma::settlement_passes {settlement} {
  variable floor
  foreach name {settlement_value committed low high} {
    if {![dict exists $settlement $name] || ![finite [dict get $settlement $name]]} {
      dicorel::fail 1716 "settlement has no number for $name"
    }
  }
  set value [dict get $settlement settlement_value]
  set committed [dict get $settlement committed]
  return [expr {($value >= [dict get $settlement low] && $value <= [dict get $settlement high])
                || abs($value - $committed) <= $floor}]
}
