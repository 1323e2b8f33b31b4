namespace eval dicorel {
  variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc dicorel::fail {id msg} {
  return -code error -errorcode [list DICOREL $id] "dicorel-$id: $msg"
}

foreach part {config liberty deck run measure netlist cellview table sigma characterise flop constraint pulsewidth capacitance leakage combinational writer lvf report arcs design pathreport pathdeck deckcheck paths perpath montecarlo fingerprint study second commands} {
  source [file join [file dirname [info script]] $part.tcl]
}

package provide dicorel 0.1
