namespace eval dicorel::measure {
  # ngspice chatter that carries no result
  variable chatter {
    {^$}
    {^Circuit: }
    {^Reset re-loads circuit }
    {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
    {^Using SPARSE 1\.3 as Direct Linear Solver$}
    {^Doing analysis at TEMP = [-+0-9.e]+ and TNOM = [-+0-9.e]+$}
    {^Note: Simulation executed from \.control section$}
    {^Note: Compatibility modes selected: hs a$}
    {^No\. of Data Rows : [0-9]+$}
    {^(Reference value :\s*[-+0-9.e]+\s*)+$}
    {^binary raw file "[^"]*"$}
  }
  # Some mismatch samples at the cold corner reach their initial operating
  # point only through gmin stepping, which ngspice announces and then
  # reports complete. A stepping that does not complete prints other lines.
  lappend chatter {^Note: Starting dynamic gmin stepping$} {^Note: Dynamic gmin stepping completed$}
  # Warnings that are known and harmless, each with its reason
  variable warnings {}
}

# Parse a whole ngspice log. Returns a dict name -> list of values in log
# order. Every line must be a result, chatter or a listed warning; any other
# line, a failed measure, a missing expected name or a value that is not a
# finite number stops with the log's line number.
proc dicorel::measure::parse {log {expected {}}} {
  variable chatter
  variable warnings
  if {![file readable $log]} {
    dicorel::fail 401 "no ngspice log $log"
  }
  set f [open $log r]
  set lines [split [read $f] "\n"]
  close $f
  if {[lindex $lines end] eq ""} {
    set lines [lrange $lines 0 end-1]
  }

  set results [dict create]
  set number 0
  set finished 0
  foreach raw $lines {
    incr number
    set line [string trim [string map {"\r" " "} $raw]]
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)((\s+(targ|trig|from|to|at|pass)=\s*\S+)*)$} $line -> name value]} {
      if {![string is double -strict $value] || [string match -nocase *nan* $value]
          || [string match -nocase *inf* $value]} {
        dicorel::fail 402 "$log line $number: $name is not a finite number ($value)"
      }
      dict lappend results $name [expr {double($value)}]
      continue
    }
    if {[regexp -nocase {failed} $line]} {
      dicorel::fail 403 "$log line $number: measure failed: $line"
    }
    if {[regexp {^Note: Simulation executed from \.control section$} $line]} {
      set finished 1
    }
    set known 0
    foreach pattern [concat $chatter [dict keys $warnings]] {
      if {[regexp -- $pattern $line]} {
        set known 1
        break
      }
    }
    if {!$known} {
      dicorel::fail 404 "$log line $number: line of unknown form: $line"
    }
  }
  if {!$finished} {
    dicorel::fail 405 "$log: ngspice did not finish the control section (truncated log)"
  }
  foreach name $expected {
    if {![dict exists $results $name]} {
      dicorel::fail 406 "$log: expected measurement $name is missing"
    }
  }
  return $results
}
