package require dicorel

sta::parse_key_args "write_lvf.tcl" argv keys {-lib_dir -statistics_dir -out_dir} flags {} 1
foreach key {-lib_dir -statistics_dir -out_dir} {
  if {![info exists keys($key)]} {
    dicorel::fail 1815 "usage: write_lvf.tcl -lib_dir DIR -statistics_dir DIR -out_dir DIR"
  }
}
set kits [dict create]
dict for {corner entry} $dicorel::corners {
  dict set kits dicorel_[dict get $entry kit] $corner
}
set found [lsort [glob -nocomplain -directory $keys(-statistics_dir) dicorel_*.sigma.tsv]]
if {$found eq ""} {
  dicorel::fail 1815 "$keys(-statistics_dir) holds no dicorel_*.sigma.tsv"
}
foreach statistics $found {
  set name [string range [file tail $statistics] 0 end-[string length .sigma.tsv]]
  set cells [dicorel::lvf::without_sigma [lindex [dicorel::writer::read_back [file join $keys(-lib_dir) $name.lib]] 1]]
  set header [dicorel::liberty::read_header [dicorel::kit_liberty [dict get $kits $name]]]
  set cells [dicorel::lvf::attach $cells [dicorel::lvf::read_statistics $statistics]]
  set path [file join $keys(-out_dir) $name.lib]
  dicorel::writer::write $path $header $cells "tests/cases/lvf/write_lvf.tcl"
  puts "wrote $path"
}
