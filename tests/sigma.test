source [file join [file dirname [info script]] common.tcl]

set sigma_cases [file join $::cases sigma]

proc within {value expected tolerance} {
  expr {abs($value - $expected) <= $tolerance}
}

################################################################
# CHI-SQUARE INTERVAL

test sigma-1.1 {chi-square quantiles at n = 50 and n = 200 match the published values to 0.001} -body {
  set out {}
  foreach {p dof published} {0.025 49 31.555 0.975 49 70.222 0.025 199 161.826 0.975 199 239.960} {
    lappend out [within [dicorel::sigma::chi2_quantile $p $dof] $published 0.001]
  }
  set out
} -result {1 1 1 1}

test sigma-1.2 {the interval is 0.80 to 1.20 at n = 50 and 0.90 to 1.10 at n = 200} -body {
  set out {}
  foreach n {50 200} {
    lappend out [lmap bound [dicorel::sigma::interval 1.0 $n] {format %.2f $bound}]
  }
  set out
} -result {{0.80 1.20} {0.90 1.10}}

# Ends for a committed 10 ps from the published quantiles. An offset of
# 1e-4 of the end lies outside the 0.001 the quantiles are given to.
set committed 0.010
set ends [dict create \
  50 [list [expr {$committed*sqrt(31.555/49)}] [expr {$committed*sqrt(70.222/49)}]] \
  200 [list [expr {$committed*sqrt(161.826/199)}] [expr {$committed*sqrt(239.960/199)}]]]

test sigma-1.3 {the interval ends agree with the published quantiles} -body {
  set out {}
  foreach n {50 200} {
    foreach bound [dicorel::sigma::interval $committed $n] expected [dict get $ends $n] {
      lappend out [within $bound $expected [expr {1e-5*$committed}]]
    }
  }
  set out
} -result {1 1 1 1}

test sigma-1.4 {a value just inside each end passes and one just outside fails, at n = 50 and 200} -body {
  set out {}
  foreach n {50 200} {
    lassign [dict get $ends $n] low high
    foreach value [list [expr {$low*0.9999}] [expr {$low*1.0001}] [expr {$high*0.9999}] [expr {$high*1.0001}]] {
      lappend out [dict get [dicorel::sigma::judge $committed $value $n] pass]
    }
  }
  set out
} -result {0 1 1 0 0 1 1 0}

# At 1 ps the interval (0.80 to 1.20 ps) is narrower than 0.5 ps either way
test sigma-1.5 {outside a narrow interval, within 0.5 ps of the committed value passes, past it fails} -body {
  set out {}
  foreach value {0.00049 0.00051 0.00149 0.00151} {
    lappend out [dict get [dicorel::sigma::judge 0.001 $value 50] pass]
  }
  set out
} -result {0 1 1 0}

test sigma-1.6 {the verdict carries the interval and its inputs} -body {
  set verdict [dicorel::sigma::judge 0.010 0.0095 50]
  list [dict get $verdict pass] [format %.6g [dict get $verdict low]] [format %.6g [dict get $verdict high]] \
    [dict get $verdict committed] [dict get $verdict value] [dict get $verdict n]
} -result {1 0.00802482 0.0119713 0.010 0.0095 50}

################################################################
# SAMPLE STATISTICS

# Mean 120/10 = 12, and the sample 12 joins neither side.
#   below: 6 8 9 10 11, deviations -6 -4 -3 -2 -1, squares 36+16+9+4+1 = 66, 5 samples
#   above: 13 14 17 20, deviations 1 2 5 8, squares 1+4+25+64 = 94, 4 samples
#   early = sqrt(66/4) = 4.062019, late = sqrt(94/3) = 5.597619
#   standard deviation = sqrt((66 + 0 + 94)/9) = sqrt(160/9) = 4.216370
set samples {13 6 20 9 12 17 8 14 11 10}

proc semi_figures {samples} {
  set result [dicorel::sigma::semi_deviations $samples]
  list [format %.6f [dict get $result early]] [dict get $result early_n] \
    [format %.6f [dict get $result late]] [dict get $result late_n]
}

test sigma-2.1 {early and late semi-deviation of a fixed list with unequal sides} -body {
  semi_figures $samples
} -result {4.062019 5 5.597619 4}

test sigma-2.2 {sorted either way the sides stay the same} -body {
  list [semi_figures [lsort -integer $samples]] [semi_figures [lsort -integer -decreasing $samples]]
} -result {{4.062019 5 5.597619 4} {4.062019 5 5.597619 4}}

test sigma-2.3 {the mirrored list swaps early and late} -body {
  semi_figures [lmap sample $samples {expr {24 - $sample}}]
} -result {5.597619 4 4.062019 5}

test sigma-2.4 {standard deviation of the same list, in either order} -body {
  list [format %.6f [dicorel::sigma::standard_deviation $samples]] \
    [format %.6f [dicorel::sigma::standard_deviation [lreverse $samples]]]
} -result {4.216370 4.216370}

test sigma-2.5 {two samples, or two on each side, are enough} -body {
  set sides [dicorel::sigma::semi_deviations {1 2 10 11 6}]
  list [format %.6f [dicorel::sigma::standard_deviation {1 3}]] \
    [format %.6f [dict get $sides early]] [dict get $sides early_n] \
    [format %.6f [dict get $sides late]] [dict get $sides late_n]
} -result {1.414214 6.403124 2 6.403124 2}

################################################################
# SETTLEMENTS

test sigma-3.1 {settlements are read by key, index values as numbers} -body {
  set settled [dicorel::sigma::read_settled [file join $sigma_cases settled.tsv]]
  set figure {cell sky130_fd_sc_hd__dfxtp_1 arc D_to_CLK edge fall table fall_constraint
              sigma_type early index_1 0.50 index_2 0.500}
  set row [dict get $settled [dicorel::sigma::settlement_key $figure]]
  list [dict size $settled] [dict get $row ci_value] [dict get $row ci_n] [dict get $row line]
} -result {2 0.00602 23 3}

test sigma-3.2 {an equal CI value keeps the miss settled, a changed one reopens it} -body {
  set settled [dicorel::sigma::read_settled [file join $sigma_cases settled.tsv]]
  set row [lindex [dict values $settled] 0]
  lmap ci_value {0.00812 0.008120000001 0.00812001 0.00811999 0.0102} {
    dicorel::sigma::settled_status $row $ci_value
  }
} -result {settled settled reopened reopened reopened}

# The interval of 1000 samples around 30 ps is 28.68 to 31.31 ps, wider
# than 0.5 ps; around 1 ps the 0.5 ps holds.
test sigma-3.3 {a settlement passes inside the interval of its own count or within 0.5 ps, and fails outside both} -body {
  set settled [dicorel::sigma::read_settled [file join $sigma_cases settled.tsv]]
  set out [lmap row [dict values $settled] {dicorel::sigma::settlement_passes $row}]
  set wide [dict create committed 0.03 low 0.0286844 high 0.0313148 settlement_n 1000]
  foreach value {0.02868 0.02869 0.03131 0.03132} {
    lappend out [dicorel::sigma::settlement_passes [dict replace $wide settlement_value $value]]
  }
  set small {committed 0.001 low 0.000802482 high 0.00119713}
  foreach value {0.00149 0.00151} {
    lappend out [dicorel::sigma::settlement_passes [dict replace $small settlement_value $value]]
  }
  set out
} -result {1 1 0 1 1 0 1 0}

test sigma-3.4 {no file holds no settlement, a header alone none either} -body {
  list [dicorel::sigma::read_settled [file join $sigma_cases absent.tsv]] \
    [dicorel::sigma::read_settled [file join $sigma_cases header_only.tsv]]
} -result {{} {}}

################################################################
# FALSE MISSES

# Box-Muller from rand(), seeded by the caller
proc normal_samples {count mean sigma} {
  set out {}
  while {[llength $out] < $count} {
    set radius [expr {$sigma*sqrt(-2.0*log(rand()))}]
    set angle [expr {2*acos(-1)*rand()}]
    lappend out [expr {$mean + $radius*cos($angle)}] [expr {$mean + $radius*sin($angle)}]
  }
  lrange $out 0 $count-1
}

proc draw_sigma {count} {
  dicorel::sigma::standard_deviation [normal_samples $count 0.3 0.010]
}

# A correct table judged 2000 times with 10 ps true sigma everywhere: 50 CI
# samples against 200 committed ones, at a reference point and at an off-grid
# point interpolated from four grid points of 200 samples each. The seed is
# fixed, so the rates are the same on every run. The accepted band is 5 to
# 11% for each.
test sigma-4.1 {false-miss rate of a correct table at a reference and an off-grid point} -body {
  expr {srand(4711)}
  set draws 2000
  set misses {reference 0 off_grid 0}
  set slews {0.01 0.5}
  set loads {0.0017 0.0085}
  for {set draw 0} {$draw < $draws} {incr draw} {
    if {![dict get [dicorel::sigma::judge [draw_sigma 200] [draw_sigma 50] 50] pass]} {
      dict incr misses reference
    }
    set values [list [list [draw_sigma 200] [draw_sigma 200]] [list [draw_sigma 200] [draw_sigma 200]]]
    set table [dict create index_1 $slews index_2 $loads values $values]
    set committed [dicorel::table::lookup $table 0.1325 0.00442]
    if {![dict get [dicorel::sigma::judge $committed [draw_sigma 50] 50] pass]} {
      dict incr misses off_grid
    }
  }
  set out {}
  foreach {point count} $misses {
    set rate [expr {100.0*$count/$draws}]
    puts "sigma-4.1 false-miss rate, $point: [format %.2f $rate]% ($count of $draws)"
    lappend out [expr {$rate >= 5.0 && $rate <= 11.0}]
  }
  set out
} -result {1 1}

################################################################
# BAD INPUT

test sigma-5.1 {too few samples or a sample that is not a finite number fails} -body {
  list [error_code {dicorel::sigma::standard_deviation {0.01}}] \
    [error_code {dicorel::sigma::standard_deviation {}}] \
    [error_code {dicorel::sigma::standard_deviation {0.01 0.02 abc}}] \
    [error_code {dicorel::sigma::standard_deviation {0.01 NaN}}] \
    [error_code {dicorel::sigma::semi_deviations {0.01 Inf 0.02}}]
} -result {1701 1701 1702 1702 1702}

test sigma-5.2 {a side of one sample fails, below or above the mean} -body {
  list [error_code {dicorel::sigma::semi_deviations {1 2 3 10}}] \
    [error_code {dicorel::sigma::semi_deviations {1 8 9 10}}] \
    [error_code {dicorel::sigma::semi_deviations {5 5 5 5}}]
} -result {1703 1703 1703}

test sigma-5.3 {a missing, garbled or non-positive committed value, value or count fails} -body {
  list [error_code {dicorel::sigma::judge "" 0.01 50}] \
    [error_code {dicorel::sigma::judge 0 0.01 50}] \
    [error_code {dicorel::sigma::judge -0.01 0.01 50}] \
    [error_code {dicorel::sigma::judge 0.01 x 50}] \
    [error_code {dicorel::sigma::judge 0.01 "" 50}] \
    [error_code {dicorel::sigma::judge 0.01 0.01 1}] \
    [error_code {dicorel::sigma::judge 0.01 0.01 fifty}] \
    [error_code {dicorel::sigma::chi2_quantile 1.0 49}] \
    [error_code {dicorel::sigma::chi2_quantile 0.5 0}]
} -result {1706 1706 1706 1707 1707 1707 1707 1704 1704}

test sigma-5.4 {settlements with a missing or unknown column, a garbled number, a repeated key or the CI run's bounds fail} -body {
  set out {}
  foreach name {missing_column unknown_column garbled_number duplicate_key ci_bounds} {
    catch {dicorel::sigma::read_settled [file join $sigma_cases $name.tsv]} message options
    lappend out [lindex [dict get $options -errorcode] 1] [regexp "$name.tsv line \\d+" $message]
  }
  set out
} -result {1710 1 1710 1 1712 1 1713 1 1715 1}

test sigma-5.5 {the messages name the line of the fault} -body {
  set out {}
  foreach name {garbled_number duplicate_key} {
    catch {dicorel::sigma::read_settled [file join $sigma_cases $name.tsv]} message
    regexp {line (\d+)} $message -> line
    lappend out $line
  }
  set out
} -result {3 4}

test sigma-5.6 {a garbled CI value, or a settlement short of a figure, fails} -body {
  set row [lindex [dict values [dicorel::sigma::read_settled [file join $sigma_cases settled.tsv]]] 0]
  list [error_code {dicorel::sigma::settled_status $row 0.00812x}] \
    [error_code {dicorel::sigma::settled_status [dict remove $row ci_value] 0.00812}] \
    [error_code {dicorel::sigma::settlement_passes [dict remove $row low]}]
} -result {1716 1716 1716}

################################################################
# MEAN AGAINST NOMINAL

# Mean 0.174 ns, standard error 1.4142 ps, so the tolerance is 6.2426 ps.
set centred {0.170 0.172 0.174 0.176 0.178}

test sigma-6.1 {a mean just inside the tolerance either side passes, just outside fails} -body {
  lmap nominal {0.1802 0.1803 0.1678 0.1677} {dict get [dicorel::sigma::mean_agrees $nominal $centred] pass}
} -result {1 0 1 0}

test sigma-6.2 {the tolerance is 3 standard errors plus 2 ps} -body {
  set check [dicorel::sigma::mean_agrees 0.174 $centred]
  list [format %.6g [dict get $check mean]] [format %.6g [dict get $check tolerance]] [dict get $check n]
} -result {0.174 0.00624264 5}

test sigma-6.3 {negated samples fail, unless the nominal value lies within half the tolerance of zero} -body {
  set negated [lmap sample $centred {expr {-$sample}}]
  set small [lmap sample $centred {expr {$sample - 0.172}}]
  list [dict get [dicorel::sigma::mean_agrees 0.174 $negated] pass] \
    [dict get [dicorel::sigma::mean_agrees 0.002 $small] pass] \
    [dict get [dicorel::sigma::mean_agrees 0.002 [lmap sample $small {expr {-$sample}}]] pass]
} -result {0 1 1}

test sigma-6.4 {a garbled sample or nominal value, or one sample, fails} -body {
  list [error_code {dicorel::sigma::mean_agrees 0.174 {0.17 x 0.18}}] \
    [error_code {dicorel::sigma::mean_agrees nan $centred}] \
    [error_code {dicorel::sigma::mean_agrees "" $centred}] \
    [error_code {dicorel::sigma::mean_agrees 0.174 {0.17}}]
} -result {1702 1717 1717 1701}
