package require dicorel
set verdicts [dicorel_second_constraint {*}$argv]
set missed [lmap verdict $verdicts {expr {[dict get $verdict pass] ? [continue] : "[dict get $verdict timing_type] [dict get $verdict table]"}}]
if {$missed ne ""} {
  puts stderr "second source misses at [join $missed {, }]"
  exit 1
}
