namespace eval dicorel::deck {}

# Templates in decks/ carry %{name} for each parameter.
proc dicorel::deck::template_path {name} {
  return [file join $dicorel::root decks $name.sp]
}

proc dicorel::deck::read_template {name} {
  set path [template_path $name]
  if {![file readable $path]} {
    dicorel::fail 201 "no deck template $path"
  }
  return [dicorel::read_file $path]
}

proc dicorel::deck::parameters {text} {
  set names {}
  foreach {all name} [regexp -all -inline {%\{([A-Za-z_][A-Za-z0-9_]*)\}} $text] {
    if {$name ni $names} {
      lappend names $name
    }
  }
  return $names
}

# Expand a template; every parameter must be given and every given value used.
proc dicorel::deck::expand {name params} {
  set text [read_template $name]
  set wanted [parameters $text]
  foreach p $wanted {
    if {![dict exists $params $p]} {
      set line [expr {[regexp -all "\n" [string range $text 0 [string first "%\{$p\}" $text]]] + 1}]
      dicorel::fail 202 "[template_path $name] line $line: parameter $p is not set"
    }
  }
  dict for {p value} $params {
    if {$p ni $wanted} {
      dicorel::fail 203 "[template_path $name]: template has no parameter $p"
    }
  }
  set map {}
  foreach p $wanted {
    lappend map "%\{$p\}" [dict get $params $p]
  }
  set out [string map $map $text]
  if {[regexp {%\{[^\}]*\}} $out leftover]} {
    dicorel::fail 204 "[template_path $name]: '$leftover' is left after expansion"
  }
  return $out
}

# SPICE numbers with a unit suffix, from seconds and farads
proc dicorel::deck::ns {seconds} {
  return [format %.10gn [expr {$seconds * 1e9}]]
}

proc dicorel::deck::list_of {values suffix} {
  set out {}
  foreach v $values {
    lappend out [format %.10g$suffix $v]
  }
  return [join $out " "]
}

# Values for ngspice's compose, which reads "5 -4" as the one value 1.
# ngspice cannot index a vector of one value, so a lone value is written
# twice, and a deck whose loop runs to the vector's length measures its
# point twice.
proc dicorel::deck::vector {values} {
  if {[llength $values] == 1} {
    set values [concat $values $values]
  }
  set out {}
  foreach v $values {
    lappend out [expr {[string index $v 0] eq "-" ? "($v)" : $v}]
  }
  return [join $out " "]
}
