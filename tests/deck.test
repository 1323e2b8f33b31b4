source [file join [file dirname [info script]] common.tcl]

proc deck_params {} {
  dict create cell sky130_fd_sc_hd__dfxtp_1 models /dev/null netlist /dev/null pins "clk d vgnd vgnd vpwr vpwr q" ties ""
}

test deck-1.1 {every parameter is filled in} -body {
  set text [dicorel::deck::expand model_load [deck_params]]
  list [regexp {%\{} $text] [regexp {\.include /dev/null} $text]
} -result {0 1}

test deck-1.2 {an unset parameter fails with the template line} -body {
  set params [dict remove [deck_params] netlist]
  catch {dicorel::deck::expand model_load $params} msg
  list [error_code {dicorel::deck::expand model_load $params}] [regexp {model_load.sp line 3: parameter netlist} $msg]
} -result {202 1}

test deck-1.3 {a parameter the template does not have fails} -body {
  error_code {dicorel::deck::expand model_load [dict replace [deck_params] slew 1n]}
} -result 203

test deck-1.4 {an unknown template fails} -body {
  error_code {dicorel::deck::expand nokit_grid [deck_params]}
} -result 201

test deck-1.5 {parameter names are found once each, in order} -body {
  dicorel::deck::parameters "a %{x} b %{y} c %{x}"
} -result {x y}

test deck-2.1 {negative values reach compose in parentheses, because ngspice reads "5 -4" as 1} -body {
  dicorel::deck::vector {5 -4 0 -0.5e-12 7}
} -result {5 (-4) 0 (-0.5e-12) 7}

test deck-2.2 {a lone value is written twice, because ngspice cannot index a vector of one} -body {
  list [dicorel::deck::vector {-3}] [dicorel::deck::vector {1 2}]
} -result {{(-3) (-3)} {1 2}}
