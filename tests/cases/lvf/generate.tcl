package require dicorel

# Writes dicorel_tt_100C_1v80.sigma.tsv on the grids of the committed hot
# library. The sigmas follow made-up formulas, so that every table and both
# sides of a constraint differ. They come from no run and no shipped library.
set library [file join $dicorel::root lib dicorel_tt_100C_1v80.lib]
set out [file join [file dirname [file normalize [info script]]] dicorel_tt_100C_1v80.sigma.tsv]
set cell [lindex [dicorel::writer::read_back $library] 1 0]

# Base sigma (ns) of each table, and the late side over the early one
set bases {
  rising_edge {cell_rise 0.004 cell_fall 0.005 rise_transition 0.002 fall_transition 0.0025}
  setup_rising {rise_constraint 0.003 fall_constraint 0.0035}
  hold_rising {rise_constraint 0.0015 fall_constraint 0.0018}
}
set late_over_early {setup_rising 1.5 hold_rising 2.0}

set rows {}
foreach pin [dict get $cell pins] {
  foreach group [dict get $pin timing] {
    set type [dict get $group timing_type]
    if {![dict exists $bases $type]} {
      continue
    }
    dict for {table base} [dict get $bases $type] {
      set nominal [dict get $group tables $table]
      set sides [expr {$type eq "rising_edge" ? {early_and_late 1.0} : [list early 1.0 late [dict get $late_over_early $type]]}]
      foreach {side scale} $sides {
        set n [expr {$type eq "rising_edge" ? 50 : 25}]
        set i 0
        foreach x [dict get $nominal index_1] {
          set j 0
          foreach y [dict get $nominal index_2] {
            set value [expr {$scale*($base + 0.01*$x + 0.05*$y + 0.0001*(7*$i + $j))}]
            lappend rows [dict create cell [dict get $cell name] pin [dict get $pin name] \
              related_pin [dict get $group related_pin] timing_type $type table $table sigma_type $side \
              index_1 $x index_2 $y n $n value $value seed_base 1000]
            incr j
          }
          incr i
        }
      }
    }
  }
}
dicorel::lvf::write_statistics $out $rows
puts "wrote $out, [llength $rows] rows"
