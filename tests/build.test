source [file join [file dirname [info script]] common.tcl]

set build_dir [test_build_dir build]
set build_lib [file join $dicorel::root lib]
set build_cell sky130_fd_sc_hd__dfxtp_1
set build_statistics [file join $build_lib dicorel_tt_100C_1v80.sigma.tsv]

# Stand-in cell rows on a 2 by 2 grid, or 2 by 3 with the point 1.5 that
# the rebuilt grid no longer has
proc standin_rows {scale {columns {0.01 0.5}}} {
  set rows {}
  foreach x {0.01 0.5} i {1 2} {
    set j 0
    foreach y $columns {
      incr j
      foreach side {early late} {
        lappend rows [dict create cell standin_flop pin D related_pin CLK timing_type setup_rising \
                        table rise_constraint sigma_type $side index_1 $x index_2 $y n 25 \
                        value [format %.6g [expr {$scale*(1 + $i + 2*$j)*1e-3}]] seed_base 1000]
      }
    }
  }
  return $rows
}

proc cell_lines {path cell} {
  lsearch -all -inline [split [dicorel::read_file $path] \n] "$cell\t*"
}

# Judged CI figure of dfxtp_1 at hot
proc build_judged {pass value} {
  dict create corner hot cell sky130_fd_sc_hd__dfxtp_1 name "CLK to Q cell_fall, reference" pin Q related_pin CLK \
    timing_type rising_edge table cell_fall sigma_type early_and_late index_1 0.0531 index_2 0.0035 off_grid 0 \
    committed 0.0025 value $value n 50 low 0.002 high 0.003 pass $pass mean_pass 1
}

set build_key sigma:hot/sky130_fd_sc_hd__dfxtp_1/CLK-Q/rising_edge/cell_fall/early_and_late/reference

################################################################
# BUILD BY CELL

proc by_name_build {judged} {
  set dir [test_build_dir build/by_name]
  set statistics [file join $dir dicorel_tt_100C_1v80.sigma.tsv]
  dicorel::lvf::write_statistics $statistics \
    [dicorel::lvf::sorted_rows [concat [dicorel::lvf::read_statistics $::build_statistics] [standin_rows 1 {0.01 0.5 1.5}]]]
  file copy [file join $::build_lib settled.tsv] [file join $dir settled.tsv]
  set pending [file join $dir pending]
  dicorel::write_file $pending "plan:x  not built\n$::build_key  old reason\n"
  set before [cell_lines $statistics $::build_cell]

  dicorel::lvf::write_statistics $statistics \
    [dicorel::montecarlo::merged_statistics $statistics standin_flop [standin_rows 2]]
  lassign [dicorel::montecarlo::record_verdicts [list $judged] {} [file join $dir settled.tsv] $pending] misses
  return [list [expr {[cell_lines $statistics $::build_cell] eq $before}] \
            [expr {[dicorel::read_file [file join $dir settled.tsv]] eq [dicorel::read_file [file join $::build_lib settled.tsv]]}] \
            [llength [cell_lines $statistics standin_flop]] [llength [lsearch -all [cell_lines $statistics standin_flop] "*\t1.5\t*"]] \
            [string trim [dicorel::read_file $pending]]]
}

test build-1.1 {a by-name build leaves the other cell's rows and the settlements byte for byte and rewrites its pending row} -body {
  by_name_build [build_judged 0 0.0019]
} -result [list 1 1 8 0 "plan:x  not built\n[format %-40s $build_key] seed-rule miss of CLK to Q cell_fall, reference at hot: CI sigma 0.0019 ns (n = 50) against committed 0.0025 ns, interval 0.002 to 0.003 ns"]

test build-1.2 {the other cell's row goes when its CI figure now passes} -body {
  lindex [by_name_build [build_judged 1 0.0026]] end
} -result {plan:x  not built}

test build-1.3 {statistics rows are sorted by cell and key whatever their order} -body {
  set rows [concat [standin_rows 1] [lrange [lmap row [dicorel::lvf::read_statistics $build_statistics] {
    expr {[dict get $row cell] eq $build_cell ? $row : [continue]}}] 0 3]]
  set forward [lmap row [dicorel::lvf::sorted_rows $rows] {list [dict get $row cell] [dict get $row index_2] [dict get $row sigma_type]}]
  set backward [lmap row [dicorel::lvf::sorted_rows [lreverse $rows]] {list [dict get $row cell] [dict get $row index_2] [dict get $row sigma_type]}]
  list [expr {$forward eq $backward}] [lindex $forward 0] [lindex $forward 4] [lindex $forward end]
} -result {1 {sky130_fd_sc_hd__dfxtp_1 0.01 early} {standin_flop 0.01 early} {standin_flop 0.5 late}}

test build-1.4 {the committed statistics are in that order already} -body {
  set rows [dicorel::lvf::read_statistics $build_statistics]
  expr {[dicorel::lvf::sorted_rows $rows] eq $rows}
} -result 1

test build-2.1 {cells outside the plan, not built or without a full build stop make lib before any run} -body {
  set out [file join $build_dir never]
  set codes [list [error_code {dicorel_write_lib -out_dir $out -sigma full -cells nokit_dff}] \
               [error_code {dicorel_write_lib -out_dir $out -sigma full -cells sky130_fd_sc_hd__dlxtp_1}] \
               [error_code {dicorel_write_lib -out_dir $out -sigma committed -cells $build_cell}] \
               [error_code {dicorel_write_lib -out_dir $out -sigma full -cells {}}]]
  list $codes [file exists $out]
} -result {{903 917 919 903} 0}

test build-2.4 {a named cell with nominal tables only gets no full Monte Carlo, in either order} -body {
  list [dicorel::montecarlo::full_build_cells [list nominal_only $build_cell] [list $build_cell]] \
    [dicorel::montecarlo::full_build_cells [list $build_cell nominal_only] [list $build_cell]] \
    [dicorel::montecarlo::full_build_cells nominal_only [list $build_cell]]
} -result [list $build_cell $build_cell {}]

test build-2.2 {the CELLS error names the cell and the plan's cells} -body {
  catch {dicorel_write_lib -out_dir [file join $build_dir never] -sigma full -cells nokit_dff} message
  string match "*nokit_dff is not one of the cells of the plan (sky130_fd_sc_hd__dfxtp_1, *dlclkp_2, sky130_fd_sc_hd__nand2_1)" $message
} -result 1

test build-2.3 {a cell with LVF that is not built, or listed with no corner or an unknown one, stops every command} -setup {
  set saved $dicorel::lvf_corners
} -body {
  set codes {}
  foreach corners [list [list $build_cell {hot cold} sky130_fd_sc_hd__dlxtp_1 hot] [list $build_cell {}] \
                     [list $build_cell {hot nokit}] [list $build_cell]] {
    set dicorel::lvf_corners $corners
    lappend codes [error_code dicorel::sigma_cells]
  }
  set codes
} -cleanup {
  set dicorel::lvf_corners $saved
} -result {5 5 3 5}

################################################################
# CELLS WITH LVF

proc build_cells {} {
  dicorel::lvf::without_sigma [lindex [dicorel::writer::read_back [file join $::build_lib dicorel_tt_100C_1v80.lib]] 1]
}

proc sigma_groups {cells} {
  set count 0
  foreach cell $cells {
    foreach pin [dict get $cell pins] {
      foreach group [dict get $pin timing] {
        incr count [dict exists $group sigma]
      }
    }
  }
  return $count
}

test build-3.1 {a listed cell gets its sigma, an unlisted one is written without ocv_sigma groups} -body {
  set rows [dicorel::lvf::read_statistics $build_statistics]
  set listed [dicorel::lvf::attach_listed [build_cells] $rows [list $build_cell] {} statistics]
  set unlisted [dicorel::lvf::attach_listed [build_cells] $rows {} {} statistics]
  set path [file join $build_dir unlisted.lib]
  dicorel::writer::write $path [dicorel::liberty::read_header [dicorel::kit_liberty hot]] $unlisted build.test
  list [sigma_groups $listed] [sigma_groups $unlisted] [regexp -all ocv_sigma [dicorel::read_file $path]]
} -result {3 0 0}

test build-3.2 {a listed cell without statistics fails by name} -body {
  set standin [dict replace [lindex [build_cells] 0] name standin_flop]
  set rows [dicorel::lvf::read_statistics $build_statistics]
  catch {dicorel::lvf::attach_listed [list [lindex [build_cells] 0] $standin] $rows [list $build_cell standin_flop] {} \
           statistics.tsv} message
  list [error_code {dicorel::lvf::attach_listed [list $standin] $rows standin_flop {} statistics.tsv}] $message
} -result {1815 {dicorel-1815: statistics.tsv holds no statistics of standin_flop, which carries LVF there (dicorel::lvf_corners)}}

################################################################
# FINGERPRINTS

set build_ctx [dicorel::char::cell_context [dicorel::char::context hot] $build_cell]

test build-4.1 {the tree gives the committed fingerprints at both corners} -body {
  dicorel::fingerprint::stale {hot cold} [list $build_cell] $build_lib
} -result {}

test build-4.2 {seeds, search starts and comment lines leave the fingerprint as it is} -setup {
  set saved $dicorel::seed_bases
} -body {
  set first [dicorel::fingerprint::of_cell $build_ctx]
  dict set dicorel::seed_bases full 4321
  set reseeded [dicorel::fingerprint::of_cell $build_ctx]
  set sample [dicorel::montecarlo::sample_context $build_ctx full 1]
  set deck [dict get [lindex [dicorel::montecarlo::measurement_jobs $sample] 1] deck]
  set commented [string map [list ".control\n" ".control\n* a comment\n\n"] $deck]
  list [expr {$first eq $reseeded}] [regexp -line {^\.option noinit seed=} $deck] \
    [expr {[dicorel::fingerprint::stripped $deck [pwd] deck {}] eq [dicorel::fingerprint::stripped $commented [pwd] deck {}]}] \
    [regexp {compose starts values 0 0 0} $deck]
} -cleanup {
  set dicorel::seed_bases $saved
} -result {1 1 1 1}

# Stale statistics of a copy of the package, templates and lib/ with one
# edit, from a child sta
proc fingerprint_copy {name file edit} {
  set root [file join $::build_dir copy_$name]
  file delete -force $root
  file mkdir $root
  foreach part {bin tcl decks lib signoff} {
    file copy [file join $dicorel::root $part] $root
  }
  set path [file join $root $file]
  set text [dicorel::read_file $path]
  set changed [string map $edit $text]
  if {$changed eq $text} {
    error "edit $edit changed nothing"
  }
  dicorel::write_file $path $changed
  set script [file join $root fingerprint.tcl]
  dicorel::write_file $script {package require dicorel
    set stale [dicorel::fingerprint::stale {hot cold} sky130_fd_sc_hd__dfxtp_1 [file join $dicorel::root lib]]
    puts [list $stale [dicorel::fingerprint::pending_rows $stale]]
  }
  set saved [expr {[info exists ::env(DICOREL_BUILD)] ? $::env(DICOREL_BUILD) : ""}]
  set ::env(DICOREL_BUILD) [dicorel::build_dir]
  set status [catch {exec [file join $root bin dicorel] $script 2>@1} out]
  set ::env(DICOREL_BUILD) $saved
  if {$status} {
    error "child failed: $out"
  }
  return [lindex [split [string trim $out] \n] end]
}

test build-4.3 {a measurement constant changed on a copy leaves the cell out and lists both fingerprints} -body {
  lassign [fingerprint_copy pushout tcl/dicorel/characterise.tcl {"variable pushout 1.1 " "variable pushout 1.12 "}] stale rows
  set records [dicorel::fingerprint::read_records [dicorel::fingerprint::file_of $build_lib]]
  set hot [lindex [dict get $records [list $build_cell hot]] 0]
  lassign [lindex $stale 0] corner cell committed current
  list [llength $stale] [dicorel::fingerprint::left_out $stale] [expr {$committed eq $hot}] [expr {$current ne $hot}] \
    [string match "statistics made under fingerprint $hot, the tree gives $current;*make lib CELLS=$build_cell*" \
       [dict get $rows fingerprint:hot/$build_cell]]
} -result [list 2 [list [list hot $build_cell] [list cold $build_cell]] 1 1 1]

test build-4.4 {a comment changed in the deck template on a copy leaves the fingerprint as it is} -body {
  lindex [fingerprint_copy comment decks/timing.sp {"* SCHEDULE, ONE ENTRY" "* SCHEDULE OF THE ENTRIES, ONE ENTRY"}] 0
} -result {}

test build-4.5 {a stale cell's sigma is left out of the written library} -body {
  set stale [list [list hot $build_cell aa bb]]
  set leave_out [lmap entry [dicorel::fingerprint::left_out $stale] {lrange $entry 1 end}]
  sigma_groups [dicorel::lvf::attach_listed [build_cells] [dicorel::lvf::read_statistics $build_statistics] \
                  [list $build_cell] $leave_out statistics]
} -result 0

proc fingerprint_file {name text} {
  set path [file join $::build_dir fingerprints_$name.tsv]
  dicorel::write_file $path $text
  return $path
}

set build_hash [string repeat 0a 32]

test build-4.6 {a garbled, doubled or missing fingerprint fails} -body {
  set head "cell\tcorner\tfingerprint\trun\n"
  set good "$build_cell\thot\t$build_hash\tmake lib\n"
  list [error_code {dicorel::fingerprint::read_records [fingerprint_file columns "cell\tcorner\tfingerprint\n"]}] \
    [error_code {dicorel::fingerprint::read_records [fingerprint_file short "$head$build_cell\thot\t$build_hash\n"]}] \
    [error_code {dicorel::fingerprint::read_records [fingerprint_file hex "$head$build_cell\thot\t[string repeat 0A 32]\tmake lib\n"]}] \
    [error_code {dicorel::fingerprint::read_records [fingerprint_file length "$head$build_cell\thot\t[string range $build_hash 1 end]\tmake lib\n"]}] \
    [error_code {dicorel::fingerprint::read_records [fingerprint_file corner "$head$build_cell\tnokit\t$build_hash\tmake lib\n"]}] \
    [error_code {dicorel::fingerprint::read_records [fingerprint_file run "$head$build_cell\thot\t$build_hash\t \n"]}] \
    [error_code {dicorel::fingerprint::read_records [fingerprint_file twice "$head$good$good"]}] \
    [error_code {dicorel::fingerprint::stale hot [list $build_cell] [file join $::build_dir nowhere]}] \
    [dict size [dicorel::fingerprint::read_records [fingerprint_file good "$head$good"]]]
} -result {2102 2103 2104 2104 2103 2103 2105 2107 1}

test build-4.7 {fingerprint records are written sorted, whatever their order, and read back} -body {
  set records [dict create [list standin_flop hot] [list $build_hash b] [list $build_cell hot] [list $build_hash a] \
                 [list $build_cell cold] [list $build_hash a]]
  set path [file join $build_dir fingerprints_sorted.tsv]
  dicorel::fingerprint::write_records $path $records
  set forward [dicorel::read_file $path]
  set reversed [dict create]
  foreach key [lreverse [dict keys $records]] {
    dict set reversed $key [dict get $records $key]
  }
  dicorel::fingerprint::write_records $path $reversed
  list [expr {[dicorel::read_file $path] eq $forward}] \
    [lmap line [lrange [split [string trim $forward] \n] 1 end] {join [lrange [split $line \t] 0 1] /}] \
    [error_code {dicorel::fingerprint::write_records $path [dict create [list $build_cell hot] [list $build_hash "a\tb"]]}]
} -result [list 1 [list $build_cell/cold $build_cell/hot standin_flop/hot] 2106]

test build-4.8 {stale statistics against the pending rows: listed is fine, unlisted or listed while fresh fails} -body {
  set stale [list [list hot $build_cell aa bb]]
  set listed [dict create fingerprint:hot/$build_cell [list hot $build_cell]]
  set extra [dict create fingerprint:cold/$build_cell [list cold $build_cell]]
  list [llength [lindex [dicorel::fingerprint::verdict {hot cold} [list $build_cell] $stale $listed] 0]] \
    [llength [lindex [dicorel::fingerprint::verdict {hot cold} [list $build_cell] $stale {}] 0]] \
    [llength [lindex [dicorel::fingerprint::verdict {hot cold} [list $build_cell] {} $extra] 0]] \
    [lindex [dicorel::fingerprint::verdict {hot cold} [list $build_cell] $stale $listed] 1]
} -result [list 0 1 1 [list "hot $build_cell: fingerprint bb differs from the statistics' aa, listed; sigma left out and not judged" \
                           "cold $build_cell: fingerprint of the statistics holds"]]

test build-4.9 {fingerprint rows of a pending file are read, and a garbled one fails} -body {
  set path [file join $build_dir pending_fingerprint]
  dicorel::write_file $path "plan:x  not built\nfingerprint:hot/$build_cell  made under aa\n"
  set good [dicorel::fingerprint::listed $path]
  dicorel::write_file $path "fingerprint:hot  made under aa\n"
  set garbled [error_code {dicorel::fingerprint::listed $path}]
  dicorel::write_file $path "fingerprint:nokit/$build_cell  made under aa\n"
  set corner [error_code {dicorel::fingerprint::listed $path}]
  dicorel::write_file $path "fingerprint:hot/$build_cell  a\nfingerprint:hot/$build_cell  b\n"
  list $good $garbled $corner [error_code {dicorel::fingerprint::listed $path}]
} -result [list [dict create fingerprint:hot/$build_cell [list hot $build_cell]] 2108 3 2108]

# A cell left out of a corner's library has no statistics there: no
# fingerprint is asked for and no sample is planned at that corner
proc build_no_jobs {ctx committed rows} { return {} }
test build-4.11 {a cell left out at cold needs no cold fingerprint, gets no cold sample and no cold verdict line} -setup {
  set saved $dicorel::left_out
  set dir [test_build_dir build/left_out]
  set records [dicorel::fingerprint::read_records [dicorel::fingerprint::file_of $build_lib]]
  dicorel::fingerprint::write_records [dicorel::fingerprint::file_of $dir] \
    [dict create [list $build_cell hot] [dict get $records [list $build_cell hot]]]
} -body {
  set without [error_code {dicorel::fingerprint::stale {hot cold} [list $build_cell] $dir}]
  set dicorel::left_out [list $build_cell cold]
  lassign [dicorel::montecarlo::run_set {hot cold} [list $build_cell] $build_lib build_no_jobs] plan
  list $without [dicorel::fingerprint::stale {hot cold} [list $build_cell] $dir] \
    [lmap entry $plan {lindex $entry 0}] \
    [lindex [dicorel::fingerprint::verdict {hot cold} [list $build_cell] {} {}] 1]
} -cleanup {
  set dicorel::left_out $saved
} -result [list 2107 {} hot [list "hot $build_cell: fingerprint of the statistics holds"]]

test build-4.10 {make lib keeps the other kinds of pending rows when it writes sigma and fingerprint rows} -body {
  set path [file join $build_dir pending_kinds]
  dicorel::write_file $path "plan:x  not built\nlisted:y  a miss\nfingerprint:hot/$build_cell  old\nsigma:old  old\n"
  set rows [dict create fingerprint:cold/$build_cell new]
  list [dicorel::montecarlo::pending_with $path $rows {sigma fingerprint}] [dicorel::montecarlo::pending_with $path {}]
} -result [list "plan:x  not built\nlisted:y  a miss\n[format %-40s fingerprint:cold/$build_cell] new\n" \
             "plan:x  not built\nlisted:y  a miss\nfingerprint:hot/$build_cell  old\n"]

################################################################
# SETTLEMENTS AFTER A REBUILD

test build-5.1 {a settlement reopens when the committed value it was judged against moves in its written digits} -body {
  lassign [dicorel::sigma::interval 0.0025 1000] low high
  set settlement [dict create cell $build_cell arc hot/CLK-Q/rising_edge/reference edge fall table cell_fall \
    sigma_type early_and_late index_1 0.0531 index_2 0.0035 ci_value 0.0019 ci_n 50 settlement_value 0.0026 \
    settlement_n 1000 seed_base 9000 committed 0.0025 low [format %.6g $low] high [format %.6g $high]]
  set settled [dict create $build_key $settlement]
  list [dicorel::montecarlo::settlement_state $settled [build_judged 0 0.0019]] \
    [dicorel::montecarlo::settlement_state $settled [dict replace [build_judged 0 0.0019] committed 0.00250001]] \
    [dicorel::montecarlo::settlement_state $settled [dict replace [build_judged 0 0.0019] committed 0.002500001]]
} -result {settled reopened settled}

################################################################
# REPORTS

test build-6.1 {the cell table names the statistics run and where LVF is written or left out} -body {
  set rows [dicorel::report::cell_rows [list $build_cell standin_flop] [list $build_cell] committed $build_lib {hot cold} \
              [list [list hot $build_cell] [list cold $build_cell Q CLK rising_edge]]]
  list [lindex $rows 0 2] [string match "made by make lib*" [lindex $rows 0 1]] [lrange [lindex $rows 1] 1 end]
} -result [list "left out at hot, where its fingerprint differs, written at cold with 1 arc left out by listed misses" 1 \
             {none {none, as the cell is not listed in dicorel::lvf_corners; nominal tables only}}]

test build-6.2 {a cell left out of a corner's library is named as not written there} -setup {
  set saved $dicorel::left_out
  set dicorel::left_out [list $build_cell cold]
} -body {
  lindex [dicorel::report::cell_rows [list $build_cell] [list $build_cell] committed $build_lib {hot cold} {}] 0 2
} -cleanup {
  set dicorel::left_out $saved
} -result "written at hot, not written at cold, where the cell is left out (dicorel::left_out)"

################################################################
# FULL BUILD BY CORNER

test build-7.1 {a named cell runs at its listed corners only and fails at a written corner it is not listed for, an unlisted one never runs} -setup {
  set saved $dicorel::lvf_corners
} -body {
  set dicorel::lvf_corners [list $build_cell {hot cold} sky130_fd_sc_hd__sdfxtp_1 hot]
  list [dicorel::montecarlo::full_build_plan [list sky130_fd_sc_hd__sdfxtp_1 $build_cell] hot 1] \
    [dicorel::montecarlo::full_build_plan [list $build_cell sky130_fd_sc_hd__sdfxtp_1] {hot cold} 0] \
    [error_code {dicorel::montecarlo::full_build_plan sky130_fd_sc_hd__sdfxtp_1 {hot cold} 1}] \
    [dicorel::montecarlo::full_build_plan sky130_fd_sc_hd__dfrtp_4 {hot cold} 0]
} -cleanup {
  set dicorel::lvf_corners $saved
} -result [list [list {hot sky130_fd_sc_hd__sdfxtp_1} [list hot $build_cell]] \
             [list [list hot $build_cell] {hot sky130_fd_sc_hd__sdfxtp_1} [list cold $build_cell]] 918 {}]

test build-7.2 {a corner where the cell is left out carries no LVF whatever the list says} -setup {
  set saved $dicorel::lvf_corners
} -body {
  set dicorel::lvf_corners {sky130_fd_sc_hd__dfrtp_4 {hot cold}}
  list [dicorel::carries_lvf sky130_fd_sc_hd__dfrtp_4 hot] [dicorel::carries_lvf sky130_fd_sc_hd__dfrtp_4 cold] \
    [dicorel::montecarlo::full_build_plan sky130_fd_sc_hd__dfrtp_4 {hot cold} 1] [dicorel::lvf_cells_at cold]
} -cleanup {
  set dicorel::lvf_corners $saved
} -result {1 0 {{hot sky130_fd_sc_hd__dfrtp_4}} {}}

test build-7.3 {-full_corners needs -sigma full, a corner, only corners that -corners builds and the named cell listed there} -setup {
  set saved $dicorel::lvf_corners
  set dicorel::lvf_corners [list $build_cell {hot cold} sky130_fd_sc_hd__sdfxtp_1 cold]
} -body {
  set out [file join $build_dir never]
  set codes [list [error_code {dicorel_write_lib -out_dir $out -sigma committed -full_corners hot}] \
               [error_code {dicorel_write_lib -out_dir $out -sigma full -full_corners {}}] \
               [error_code {dicorel_write_lib -out_dir $out -sigma full -corners hot -full_corners cold}] \
               [error_code {dicorel_write_lib -out_dir $out -sigma full -full_corners nokit}] \
               [error_code {dicorel_write_lib -out_dir $out -sigma full -cells sky130_fd_sc_hd__sdfxtp_1 -full_corners hot}]]
  list $codes [file exists $out]
} -cleanup {
  set dicorel::lvf_corners $saved
} -result {{919 920 920 3 918} 0}

proc build_record {cell corner decks} {
  dict create cell $cell corner $corner run "made by build.test" corners_of_run $corner wall_seconds 10 workers 2 \
    sample_decks $decks simulated $decks ngspice_seconds 20
}

test build-7.4 {a corner's record replaces its own row and leaves the others byte for byte} -body {
  set path [dicorel::montecarlo::full_builds_file [test_build_dir build/records]]
  dicorel::montecarlo::write_full_builds $path [dict create [list b hot] [build_record b hot 5] [list a cold] [build_record a cold 3]]
  set before [split [dicorel::read_file $path] \n]
  set records [dicorel::montecarlo::read_full_builds $path]
  dict set records [list b cold] [build_record b cold 7]
  dicorel::montecarlo::write_full_builds $path $records
  set after [split [dicorel::read_file $path] \n]
  list [lindex $after 1] [lindex $after 2] [expr {[lindex $after 3] eq [lindex $before 2]}] [lindex $before 0]
} -result [list "a\tcold\tmade by build.test\tcold\t10\t2\t3\t3\t20" "b\tcold\tmade by build.test\tcold\t10\t2\t7\t7\t20" 1 \
             "cell\tcorner\trun\tcorners_of_run\twall_seconds\tworkers\tsample_decks\tsimulated\tngspice_seconds"]

test build-7.5 {garbled, short, repeated or impossible records fail by line, and a bad write leaves the file} -body {
  set path [file join [test_build_dir build/garbled] full_builds.tsv]
  set head "[join $dicorel::montecarlo::build_columns \t]\n"
  set good "a\thot\trun\thot\t10\t2\t3\t3\t20\n"
  set codes {}
  foreach text [list "cell\tcorner\n" "$head${good}a\thot\trun\n" "$head${good}b\thot\trun\thot\tten\t2\t3\t3\t20\n" \
                  "$head${good}b\thot\trun\thot\t10\t2\t3\t4\t20\n" "$head${good}b\tcold\trun\thot\t10\t2\t3\t3\t20\n" \
                  "$head$good$good" "$head${good}b\tnokit\trun\tnokit\t10\t2\t3\t3\t20\n"] {
    dicorel::write_file $path $text
    lappend codes [error_code {dicorel::montecarlo::read_full_builds $path}]
  }
  dicorel::write_file $path $head$good
  set bad [dict create {b hot} [dict replace [build_record b hot 1] simulated 2]]
  lappend codes [error_code {dicorel::montecarlo::write_full_builds $path $bad}]
  list $codes [expr {[dicorel::read_file $path] eq "$head$good"}] [file exists $path.check]
} -result {{1533 1534 1534 1534 1534 1535 3 1534} 1 0}

test build-7.6 {the committed records hold every cell and corner with LVF} -body {
  set records [dicorel::montecarlo::read_full_builds [dicorel::montecarlo::full_builds_file $build_lib]]
  set missing {}
  foreach corner {hot cold} {
    foreach cell [dicorel::lvf_cells_at $corner] {
      if {![dict exists $records [list $cell $corner]]} {
        lappend missing "$cell $corner"
      }
    }
  }
  set missing
} -result {}

################################################################
# PENDING ROWS OF CORNERS WITHOUT LVF

proc corner_rows {text} {
  set path [file join [test_build_dir build/corner_rows] pending]
  dicorel::write_file $path $text
  dicorel::lvf::corner_rows_verdict {hot cold} $path
}

test build-8.1 {the committed pending file lists every written corner without LVF and no other} -body {
  lindex [dicorel::lvf::corner_rows_verdict {hot cold} [file join $dicorel::root signoff pending]] 0
} -result {}

test build-8.2 {a written corner without LVF and without a row is a problem, and so is a row for a corner with LVF} -setup {
  set saved $dicorel::lvf_corners
} -body {
  set dicorel::lvf_corners [list $build_cell hot]
  set text ""
  foreach corner {hot cold} {
    foreach cell [dicorel::written_cells $corner] {
      if {$cell ne $build_cell} {
        append text "plan:lvf:$cell/$corner  not built\n"
      }
    }
  }
  lassign [corner_rows $text] missing
  lassign [corner_rows "${text}plan:lvf:$build_cell/cold  not built\nplan:lvf:$build_cell/hot  not built\n"] extra
  list $missing [llength $extra] [string match "*plan:lvf:$build_cell/hot is listed, but the cell carries LVF there*" $extra]
} -cleanup {
  set dicorel::lvf_corners $saved
} -result [list [list "$build_cell is written at cold without LVF and no plan:lvf:$build_cell/cold row lists it"] 1 1]

test build-8.3 {a row naming no cell of the plan, no known corner or no reason fails, and so does a missing file} -body {
  list [error_code {corner_rows "plan:lvf:nokit_dff/hot  not built\n"}] \
    [error_code {corner_rows "plan:lvf:$build_cell/nokit  not built\n"}] \
    [error_code {corner_rows "plan:lvf:$build_cell/hot\n"}] \
    [error_code {dicorel::lvf::corner_rows_verdict hot [file join $build_dir nowhere]}]
} -result {1816 3 1816 1816}

test build-7.7 {a full build records each corner's decks and ngspice time, and the cell report shows every recorded corner} -setup {
  set saved_jobs $dicorel::montecarlo::last_cell_jobs
  set saved_means $dicorel::montecarlo::last_mean_lines
} -body {
  set dir [test_build_dir build/record_run]
  set path [dicorel::montecarlo::full_builds_file $dir]
  dicorel::montecarlo::write_full_builds $path [dict create [list standin_flop cold] [build_record standin_flop cold 4]]
  set dicorel::montecarlo::last_cell_jobs [dict create {standin_flop hot} {hot/standin_flop/full/0001/a hot/standin_flop/full/0002/a} \
                                             {other_flop hot} {hot/other_flop/full/0001/a}]
  set dicorel::montecarlo::last_mean_lines {}
  set stats [dict create cached 1 simulated 2 seconds {hot/standin_flop/full/0001/a 12.4 hot/other_flop/full/0001/a 30.0}]
  dicorel::montecarlo::record_full_builds $dir {{hot standin_flop} {hot other_flop}} "made by build.test" 55 3 $stats
  set records [dicorel::montecarlo::read_full_builds $path]
  set text [dicorel::report::cell_build_text standin_flop "made by build.test" {hot cold} $dir $stats {}]
  list [dict get $records {standin_flop hot}] [dict get $records {other_flop hot} ngspice_seconds] \
    [dict get $records {standin_flop cold} sample_decks] \
    [regexp -line {^\| hot \| made by build\.test \| hot \| 55 \| 3 \| 2 \| 1 \| 12 \| none \|$} $text] \
    [regexp -line {^\| cold \| made by build\.test \| cold \| 10 \| 2 \| 4 \| 4 \| 20 \| none \|$} $text]
} -cleanup {
  set dicorel::montecarlo::last_cell_jobs $saved_jobs
  set dicorel::montecarlo::last_mean_lines $saved_means
} -result [list [dict create cell standin_flop corner hot run "made by build.test" corners_of_run {hot} wall_seconds 55 workers 3 \
                   sample_decks 2 simulated 1 ngspice_seconds 12] 30 4 1 1]

################################################################
# REFERENCE SET

test build-8.1 {the grid set holds the full count of whole decks, the reference set the reference count of point decks} -body {
  lassign [dicorel::montecarlo::committed_set hot $build_cell $build_lib] ctx committed rows
  set grid [dicorel::montecarlo::full_jobs $ctx $committed $rows grid]
  set reference [dicorel::montecarlo::reference_jobs $ctx $committed $rows]
  set first [lindex $reference 0]
  list [llength $grid] [llength $reference] [lsort -unique [lmap job $grid {dict get $job sample_set}]] \
    [lsort -unique [lmap job $reference {dict get $job sample_set}]] \
    [llength [lsearch -all -not [lmap job $reference {dict get $job name}] *.reference]] \
    [file tail [dict get $first name]] [llength [dict get $first entries]] \
    [llength [dict get [lindex $grid 0] entries]] [llength [dict get [lindex $reference 1] entries]] \
    [error_code {dicorel::montecarlo::full_jobs $ctx $committed $rows nokit}]
} -result [list [expr {5*[dicorel::montecarlo::count full]}] [expr {5*[dicorel::montecarlo::count reference]}] \
             grid reference 0 clk_to_q.reference 4 49 1 1538]

# One CLK to Q point of sample 1 as a grid job and as a reference job,
# read from stand-in measures
proc reference_pair {grid_rise reference_rise} {
  set sample [dicorel::montecarlo::sample_context [dicorel::char::cell_context [dicorel::char::context hot] $::build_cell] full 1]
  set grid [dict replace [dicorel::char::clk_to_q_job $sample {CLK D Q} {{0.0531329} {0.00349805 0.0093996}}] \
              name grid sample_set grid]
  set reference [dict replace [dicorel::char::clk_to_q_job $sample {CLK D Q} {{0.0531329} {0.00349805}}] \
                   name reference sample_set reference]
  set measures {cell_fall_101 2e-10 rise_transition_101 1e-10 fall_transition_101 1e-10}
  set results [dict create grid [dict merge $measures [list cell_rise_101 $grid_rise cell_rise_102 3e-10 \
                                                         cell_fall_102 2e-10 rise_transition_102 1e-10 fall_transition_102 1e-10]] \
                 reference [dict merge $measures [list cell_rise_101 $reference_rise]]]
  list $sample [list $grid $reference] $results
}

test build-8.2 {the reference set's samples replace the grid decks' at its points, in either order, and other points keep theirs} -body {
  set out {}
  foreach {grid_rise reference_rise} {4e-10 5e-10 5e-10 4e-10} {
    lassign [reference_pair $grid_rise $reference_rise] sample jobs results
    foreach order [list $jobs [lreverse $jobs]] {
      set samples [dicorel::montecarlo::full_samples $sample $order $results]
      lappend out [format %.2f [lindex [dict get $samples {Q CLK rising_edge cell_rise 0.0531329 0.00349805}] 0]] \
        [format %.2f [lindex [dict get $samples {Q CLK rising_edge cell_rise 0.0531329 0.0093996}] 0]]
    }
  }
  set out
} -result {0.50 0.30 0.50 0.30 0.40 0.30 0.40 0.30}

test build-8.3 {a reference run replaces the rows of its points alone, and a point the file lacks fails} -body {
  set dir [test_build_dir build/reference_rows]
  set path [file join $dir dicorel_tt_100C_1v80.sigma.tsv]
  dicorel::lvf::write_statistics $path [dicorel::lvf::sorted_rows [standin_rows 1]]
  set new [dict replace [lindex [standin_rows 1] 2] value 0.009 n 500]
  set rows [dicorel::montecarlo::replaced_points $path [list $new]]
  set changed [lmap row $rows {expr {[dict get $row value] == 0.009 ? [dict get $row n] : [continue]}}]
  list [llength $rows] $changed \
    [expr {[lrange $rows 0 1] eq [lrange [dicorel::lvf::sorted_rows [standin_rows 1]] 0 1]}] \
    [error_code {dicorel::montecarlo::replaced_points $path [list [dict replace $new index_2 1.5]]}]
} -result {8 500 1 1540}

test build-8.4 {a reference run stops before any run when the statistics were made under another fingerprint, or none} -body {
  set dir [test_build_dir build/reference_fingerprint]
  set fingerprints [dicorel::fingerprint::file_of $dir]
  dicorel::fingerprint::write_records $fingerprints [dict create [list $build_cell hot] [list [string repeat 0 64] "made by build.test"]]
  set other [test_build_dir build/reference_none]
  list [error_code {dicorel::montecarlo::full_build [list [list hot $build_cell]] $dir $build_lib "made by build.test" 1}] \
    [error_code {dicorel::montecarlo::full_build [list [list hot $build_cell]] $other $build_lib "made by build.test" 1}]
} -result {1539 1539}
