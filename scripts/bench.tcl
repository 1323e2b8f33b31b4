package require dicorel

# One 7x7 CLK to Q grid of dfxtp_1 at the hot corner, uncached, against a
# deck that only loads the models and the netlist.
set ::env(DICOREL_BUILD) [file join $dicorel::root build bench]
file delete -force $::env(DICOREL_BUILD)
set cell sky130_fd_sc_hd__dfxtp_1
set ctx [dicorel::char::cell_context [dicorel::char::context hot] $cell]
set grid [dicorel::char::clk_to_q_job $ctx [dicorel::char::flop_pins $ctx]]
set points [expr {[llength [dict get $grid index_1]]*[llength [dict get $grid index_2]]}]

set load_deck [dicorel::deck::expand model_load \
  [dict create models [dict get $ctx models] netlist [dict get $ctx netlist] cell $cell pins [dict get $ctx pins] \
    ties [dicorel::char::side_sources $ctx "" {}]]]
set loads {}
set grids {}
foreach round {1 2 3} {
  file delete -force [dicorel::run::cache_dir]
  set start [clock milliseconds]
  dicorel::run::batch [list [dict create name bench/load deck $load_deck section tt expect {}]]
  lappend loads [expr {([clock milliseconds] - $start)/1000.0}]
  set start [clock milliseconds]
  dicorel::run::batch [list [dict replace $grid name bench/grid]]
  lappend grids [expr {([clock milliseconds] - $start)/1000.0}]
}
set load [lindex [lsort -real $loads] 1]
set total [lindex [lsort -real $grids] 1]
puts "model and netlist load, one process: [format %.2f $load] s (median of 3)"
puts "7x7 grid, one process: [format %.2f $total] s (median of 3)"
puts "per transient: [format %.3f [expr {($total - $load)/$points}]] s over $points transients"
