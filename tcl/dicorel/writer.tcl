namespace eval dicorel::writer {
  variable header_strings {
    delay_model time_unit voltage_unit current_unit leakage_power_unit
    pulling_resistance_unit default_operating_conditions
  }
  variable header_numbers {
    input_threshold_pct_rise input_threshold_pct_fall
    output_threshold_pct_rise output_threshold_pct_fall
    slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
    slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    slew_derate_from_library nom_process nom_voltage nom_temperature
    operating_process operating_voltage operating_temperature
  }

  # Table kind of each timing type
  variable kinds {
    combinational delay rising_edge delay falling_edge delay
    clear delay preset delay
    setup_rising constraint setup_falling constraint
    hold_rising constraint hold_falling constraint
    recovery_rising constraint recovery_falling constraint
    removal_rising constraint removal_falling constraint
    min_pulse_width mpw
  }
  variable tables {
    delay {cell_rise cell_fall rise_transition fall_transition}
    constraint {rise_constraint fall_constraint}
    mpw {rise_constraint fall_constraint}
  }
  # Timing types whose output moves one way only
  variable one_way_tables {
    clear {cell_fall fall_transition}
    preset {cell_rise rise_transition}
  }
  variable variables {
    delay {input_net_transition total_output_net_capacitance}
    constraint {related_pin_transition constrained_pin_transition}
    mpw {related_pin_transition}
  }
  variable pg_types {primary_power primary_ground nwell pwell}

  # sigma_type of the ocv_sigma tables of each table kind
  variable sigma_types {
    delay {early_and_late}
    constraint {early late}
  }
}

# Tables of a delay group: one edge for clear and preset, all four otherwise
proc dicorel::writer::delay_tables {timing_type} {
  variable one_way_tables
  variable tables
  if {[dict exists $one_way_tables $timing_type]} {
    return [dict get $one_way_tables $timing_type]
  }
  return [dict get $tables delay]
}

################################################################
# NUMBERS AND KEYS

# Every number is written with 10 significant digits.
proc dicorel::writer::number {value where} {
  if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
    dicorel::fail 801 "$where is not a finite number: '$value'"
  }
  return [format %.10g $value]
}

proc dicorel::writer::need {dict key where} {
  if {![dict exists $dict $key]} {
    dicorel::fail 802 "$where has no $key"
  }
  return [dict get $dict $key]
}

proc dicorel::writer::name_of {value where} {
  if {$value eq "" || [regexp {["\\\s]} $value]} {
    dicorel::fail 803 "$where is not a usable name: '$value'"
  }
  return $value
}

# Keys beyond those the writer knows fail, so nothing is dropped unseen.
# max_capacitance of a pin is known and left out of the library.
proc dicorel::writer::known_keys {dict known where} {
  foreach key [dict keys $dict] {
    if {$key ni $known} {
      dicorel::fail 808 "$where: $key is not written yet"
    }
  }
}

proc dicorel::writer::identifiers {expression} {
  return [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression]
}

# Names in a function or condition must be known, because OpenSTA 3.1.0
# crashes on a function that names an unknown pin.
proc dicorel::writer::check_names {expression known where} {
  if {[regexp {["\\]} $expression] || [string trim $expression] eq ""} {
    dicorel::fail 804 "$where is not a usable expression: '$expression'"
  }
  foreach name [identifiers $expression] {
    if {$name ni $known} {
      dicorel::fail 804 "$where names $name, which is not a pin of the cell (known: [join $known {, }])"
    }
  }
  return $expression
}

################################################################
# HEADER

# The part of a header that our Liberty repeats, with numbers in the written
# format, so that two headers can be compared with eq.
proc dicorel::writer::canonical_header {header} {
  variable header_strings
  variable header_numbers
  set file [expr {[dict exists $header file] ? [dict get $header file] : "header"}]
  set out {}
  foreach name $header_strings {
    dict set out $name [name_of [need $header $name "$file: header"] "$file: header $name"]
  }
  foreach name $header_numbers {
    dict set out $name [number [need $header $name "$file: header"] "$file: header $name"]
  }

  set unit [need $header capacitive_load_unit "$file: header"]
  if {[llength $unit] != 2} {
    dicorel::fail 803 "$file: header capacitive_load_unit is not (scale, unit): '$unit'"
  }
  dict set out capacitive_load_unit [list \
    [number [lindex $unit 0] "$file: header capacitive_load_unit"] \
    [name_of [lindex $unit 1] "$file: header capacitive_load_unit"]]

  set map {}
  foreach entry [need $header voltage_map "$file: header"] {
    if {[llength $entry] != 2} {
      dicorel::fail 803 "$file: header voltage_map entry is not (name, voltage): '$entry'"
    }
    lassign $entry name volts
    lappend map [list [name_of $name "$file: header voltage_map"] \
                   [number $volts "$file: header voltage_map $name"]]
  }
  if {[llength $map] == 0} {
    dicorel::fail 802 "$file: header has no voltage_map"
  }
  dict set out voltage_map $map

  set wave [need $header driver_waveform "$file: header"]
  set where "$file: header normalized_driver_waveform"
  set table [canonical_table [dict remove $wave name] 2 $where]
  dict set out driver_waveform [dict create name [need $wave name $where] {*}$table]
  return $out
}

# Our library is named after the kit corner that its header came from.
proc dicorel::writer::library_name {header} {
  set file [expr {[dict exists $header file] ? [dict get $header file] : "header"}]
  set kit [need $header library "$file: header"]
  set prefix ${dicorel::library}__
  if {![string match $prefix* $kit] || [string length $kit] == [string length $prefix]} {
    dicorel::fail 805 "$file: library $kit is not named ${prefix}CORNER"
  }
  return dicorel_[string range $kit [string length $prefix] end]
}

################################################################
# CELLS

# A table with checked shape: dims is 1, 2, or 0 when either is allowed.
proc dicorel::writer::canonical_table {table dims where} {
  known_keys $table {index_1 index_2 values} $where
  set out {}
  set axes {index_1}
  if {[dict exists $table index_2]} {
    lappend axes index_2
  }
  if {$dims != 0 && [llength $axes] != $dims} {
    dicorel::fail 806 "$where needs a $dims-D table, found [llength $axes]-D"
  }
  set sizes {}
  foreach axis $axes {
    set values {}
    set last ""
    foreach v [need $table $axis $where] {
      set v [number $v "$where $axis"]
      if {$last ne "" && $v <= $last} {
        dicorel::fail 806 "$where $axis does not increase strictly ($last then $v)"
      }
      lappend values $v
      set last $v
    }
    if {[llength $values] == 0} {
      dicorel::fail 806 "$where $axis is empty"
    }
    dict set out $axis $values
    lappend sizes [llength $values]
  }

  set rows [need $table values $where]
  if {[llength $axes] == 1} {
    set shape [list 1 [lindex $sizes 0]]
  } else {
    set shape $sizes
  }
  if {[llength $rows] != [lindex $shape 0]} {
    dicorel::fail 807 "$where values have [llength $rows] rows where the indices need [lindex $shape 0]"
  }
  set values {}
  set r 0
  foreach row $rows {
    incr r
    if {[llength $row] != [lindex $shape 1]} {
      dicorel::fail 807 "$where values row $r has [llength $row] entries where the indices need [lindex $shape 1]"
    }
    set numbers {}
    foreach v $row {
      lappend numbers [number $v "$where values row $r"]
    }
    lappend values $numbers
  }
  dict set out values $values
  return $out
}

proc dicorel::writer::canonical_timing {timing cell pin names} {
  variable kinds
  variable tables
  variable one_way_tables
  set related [need $timing related_pin "cell $cell pin $pin timing"]
  set type [need $timing timing_type "cell $cell pin $pin timing"]
  set where "cell $cell pin $pin timing from $related ($type)"
  if {$related ni $names} {
    dicorel::fail 804 "$where: related_pin $related is not a pin of the cell"
  }
  if {![dict exists $kinds $type]} {
    dicorel::fail 808 "$where: timing_type $type is not one the writer knows ([join [dict keys $kinds] {, }])"
  }
  known_keys $timing {related_pin timing_type timing_sense tables sigma} $where
  set kind [dict get $kinds $type]
  set out [dict create related_pin $related timing_type $type]
  if {[dict exists $timing timing_sense]} {
    set sense [dict get $timing timing_sense]
    if {$sense ni {positive_unate negative_unate non_unate}} {
      dicorel::fail 808 "$where: timing_sense $sense is not a Liberty sense"
    }
    dict set out timing_sense $sense
  }

  set given [need $timing tables $where]
  set allowed [dict get $tables $kind]
  if {[dict exists $one_way_tables $type]} {
    set allowed [dict get $one_way_tables $type]
  }
  foreach name [dict keys $given] {
    if {$name ni $allowed} {
      dicorel::fail 808 "$where: table $name does not belong to a $type group"
    }
  }
  if {[dict size $given] == 0} {
    dicorel::fail 802 "$where has no tables"
  }
  set dims [dict get {delay 2 constraint 0 mpw 1} $kind]
  set canonical {}
  foreach name [dict get $tables $kind] {
    if {[dict exists $given $name]} {
      dict set canonical $name [canonical_table [dict get $given $name] $dims "$where $name"]
    }
  }
  dict set out tables $canonical
  if {[dict exists $timing sigma]} {
    set sigma [canonical_sigma [dict get $timing sigma] $kind $canonical $dims $where]
    if {[dict size $sigma] > 0} {
      dict set out sigma $sigma
    }
  }
  return $out
}

# LVF of a timing group: table name, then sigma_type, then a table on the
# grid of the nominal table of that name.
proc dicorel::writer::canonical_sigma {sigma kind nominal dims where} {
  variable tables
  variable sigma_types
  if {![dict exists $sigma_types $kind]} {
    dicorel::fail 811 "$where: the writer has no ocv_sigma tables for tables of kind $kind"
  }
  set types [dict get $sigma_types $kind]
  foreach name [dict keys $sigma] {
    if {![dict exists $nominal $name]} {
      dicorel::fail 811 "$where: ocv_sigma_$name has no $name table beside it"
    }
    foreach type [dict keys [dict get $sigma $name]] {
      if {$type ni $types} {
        dicorel::fail 811 "$where: ocv_sigma_$name has sigma_type $type, where a $kind table takes [join $types { or }]"
      }
    }
  }

  set out {}
  foreach name [dict get $tables $kind] {
    if {![dict exists $sigma $name]} {
      continue
    }
    foreach type $types {
      if {![dict exists $sigma $name $type]} {
        continue
      }
      set table_where "$where ocv_sigma_$name ($type)"
      set table [canonical_table [dict get $sigma $name $type] $dims $table_where]
      foreach axis {index_1 index_2} {
        set want [expr {[dict exists $nominal $name $axis] ? [dict get $nominal $name $axis] : ""}]
        set have [expr {[dict exists $table $axis] ? [dict get $table $axis] : ""}]
        if {$have ne $want} {
          dicorel::fail 812 "$table_where $axis ($have) is not the $axis of $name ($want)"
        }
      }
      foreach row [dict get $table values] {
        foreach value $row {
          if {$value < 0} {
            dicorel::fail 813 "$table_where has a negative sigma ($value)"
          }
        }
      }
      dict set out $name $type $table
    }
  }
  return $out
}

# A cell dict with every key checked, numbers in the written format, and
# keys in one order.
proc dicorel::writer::canonical_cell {cell} {
  variable pg_types
  set name [name_of [need $cell name "cell"] "cell name"]
  set where "cell $name"
  known_keys $cell {name area pg_pins ff leakage cell_leakage_power pins} $where
  set out [dict create name $name]
  dict set out area [number [need $cell area $where] "$where area"]
  if {[dict get $out area] <= 0} {
    dicorel::fail 801 "$where area is not positive"
  }
  dict set out cell_leakage_power [number [need $cell cell_leakage_power $where] "$where cell_leakage_power"]

  # PINS AND SUPPLIES
  set pins [need $cell pins $where]
  set names {}
  set inputs {}
  foreach pin $pins {
    set pin_name [name_of [need $pin name "$where pin"] "$where pin name"]
    if {$pin_name in $names} {
      dicorel::fail 809 "$where has pin $pin_name twice"
    }
    lappend names $pin_name
    if {[need $pin direction "$where pin $pin_name"] eq "input"} {
      lappend inputs $pin_name
    }
  }
  if {[llength $names] == 0} {
    dicorel::fail 802 "$where has no pins"
  }
  set supplies {}
  set pg_pins {}
  foreach pg [need $cell pg_pins $where] {
    set pg_name [name_of [need $pg name "$where pg_pin"] "$where pg_pin name"]
    known_keys $pg {name pg_type voltage_name} "$where pg_pin $pg_name"
    set type [need $pg pg_type "$where pg_pin $pg_name"]
    if {$type ni $pg_types} {
      dicorel::fail 808 "$where pg_pin $pg_name: pg_type $type is not one of [join $pg_types {, }]"
    }
    if {[dict exists $supplies $pg_name] || $pg_name in $names} {
      dicorel::fail 809 "$where has pin $pg_name twice"
    }
    dict set supplies $pg_name $type
    lappend pg_pins [dict create name $pg_name pg_type $type \
      voltage_name [name_of [need $pg voltage_name "$where pg_pin $pg_name"] "$where pg_pin $pg_name voltage_name"]]
  }
  dict set out pg_pins $pg_pins

  # LEAKAGE
  set leakage {}
  foreach state [need $cell leakage $where] {
    known_keys $state {when value} "$where leakage"
    set when [check_names [need $state when "$where leakage"] $names "$where leakage when"]
    lappend leakage [dict create when $when value [number [need $state value "$where leakage '$when'"] "$where leakage '$when'"]]
  }
  dict set out leakage $leakage

  # FLIP-FLOP
  set states {}
  if {[dict exists $cell ff]} {
    set ff [dict get $cell ff]
    set state [name_of [need $ff state "$where ff"] "$where ff state"]
    set state_n [name_of [need $ff state_n "$where ff"] "$where ff state_n"]
    set states [list $state $state_n]
    check_names [need $ff clocked_on "$where ff"] $inputs "$where ff clocked_on"
    # an enable flop's next state reads its own state
    check_names [need $ff next_state "$where ff"] [concat $inputs $states] "$where ff next_state"
    known_keys $ff {state state_n clocked_on next_state clear preset} "$where ff"
    set canonical_ff [dict create state $state state_n $state_n \
      clocked_on [dict get $ff clocked_on] next_state [dict get $ff next_state]]
    foreach key {clear preset} {
      if {[dict exists $ff $key]} {
        dict set canonical_ff $key [check_names [dict get $ff $key] $inputs "$where ff $key"]
      }
    }
    # Liberty wants clear_preset_var1 and clear_preset_var2 beside both.
    if {[dict exists $canonical_ff clear] && [dict exists $canonical_ff preset]} {
      dicorel::fail 808 "$where ff: clear and preset together are not written yet"
    }
    dict set out ff $canonical_ff
  }

  set canonical_pins {}
  foreach pin $pins {
    set pin_name [dict get $pin name]
    set pin_where "$where pin $pin_name"
    set direction [dict get $pin direction]
    known_keys $pin {name direction clock capacitance rise_capacitance fall_capacitance function
                     related_power_pin related_ground_pin timing max_capacitance} $pin_where
    set clock [need $pin clock $pin_where]
    if {![string is boolean -strict $clock]} {
      dicorel::fail 803 "$pin_where clock is not a boolean: '$clock'"
    }
    set entry [dict create name $pin_name direction $direction clock [expr {$clock ? "true" : "false"}]]
    switch -- $direction {
      input {
        foreach key {capacitance rise_capacitance fall_capacitance} {
          dict set entry $key [number [need $pin $key $pin_where] "$pin_where $key"]
        }
      }
      output {
        dict set entry function [check_names [need $pin function $pin_where] [concat $names $states] "$pin_where function"]
      }
      default {
        dicorel::fail 808 "$pin_where: direction $direction is not input or output"
      }
    }
    foreach {key type} {related_power_pin primary_power related_ground_pin primary_ground} {
      set supply [need $pin $key $pin_where]
      if {![dict exists $supplies $supply] || [dict get $supplies $supply] ne $type} {
        dicorel::fail 804 "$pin_where: $key $supply is not a $type pg_pin of the cell"
      }
      dict set entry $key $supply
    }
    set timing {}
    foreach group [need $pin timing $pin_where] {
      lappend timing [canonical_timing $group $name $pin_name $names]
    }
    dict set entry timing $timing
    lappend canonical_pins $entry
  }
  dict set out pins $canonical_pins
  return $out
}

################################################################
# TEXT

proc dicorel::writer::quoted {values} {
  return "\"[join $values {, }]\""
}

proc dicorel::writer::template_key {kind table} {
  set key [list $kind [dict get $table index_1]]
  if {[dict exists $table index_2]} {
    lappend key [dict get $table index_2]
  }
  return $key
}

# One template per distinct kind and indices, named by kind, size and count.
proc dicorel::writer::templates {cells} {
  variable kinds
  set out {}
  set counts {}
  foreach cell $cells {
    foreach pin [dict get $cell pins] {
      foreach timing [dict get $pin timing] {
        set kind [dict get $kinds [dict get $timing timing_type]]
        set entries {}
        foreach table [dict values [dict get $timing tables]] {
          lappend entries $kind $table
        }
        if {[dict exists $timing sigma]} {
          foreach types [dict values [dict get $timing sigma]] {
            foreach table [dict values $types] {
              lappend entries sigma_$kind $table
            }
          }
        }
        foreach {template_kind table} $entries {
          set key [template_key $template_kind $table]
          if {[dict exists $out $key]} {
            continue
          }
          set size [llength [dict get $table index_1]]
          if {[dict exists $table index_2]} {
            append size x[llength [dict get $table index_2]]
          }
          dict incr counts $template_kind/$size
          dict set out $key dicorel_${template_kind}_${size}_[dict get $counts $template_kind/$size]
        }
      }
    }
  }
  return $out
}

proc dicorel::writer::table_text {name template table indent {extra ""}} {
  set pad [string repeat " " $indent]
  set text "$pad$name (\"$template\") \{\n"
  foreach line $extra {
    append text "$pad  $line\n"
  }
  foreach axis {index_1 index_2} {
    if {[dict exists $table $axis]} {
      append text "$pad  $axis ([quoted [dict get $table $axis]]);\n"
    }
  }
  set rows {}
  foreach row [dict get $table values] {
    lappend rows [quoted $row]
  }
  set lead "$pad  values ("
  append text $lead [join $rows ", \\\n[string repeat " " [string length $lead]]"] ");\n"
  append text "$pad\}\n"
  return $text
}

proc dicorel::writer::header_text {header templates} {
  variable header_numbers
  variable variables
  set text ""
  foreach name {delay_model time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
    append text "  $name : \"[dict get $header $name]\";\n"
  }
  lassign [dict get $header capacitive_load_unit] scale unit
  append text "  capacitive_load_unit ($scale, \"$unit\");\n"
  foreach name $header_numbers {
    if {![string match operating_* $name]} {
      append text "  $name : [dict get $header $name];\n"
    }
  }

  append text "\n"
  set conditions [dict get $header default_operating_conditions]
  append text "  default_operating_conditions : \"$conditions\";\n"
  append text "  operating_conditions (\"$conditions\") \{\n"
  foreach name {process voltage temperature} {
    append text "    $name : [dict get $header operating_$name];\n"
  }
  append text "  \}\n"
  foreach entry [dict get $header voltage_map] {
    append text "  voltage_map (\"[lindex $entry 0]\", [lindex $entry 1]);\n"
  }

  # DRIVER WAVEFORM
  set wave [dict get $header driver_waveform]
  append text "\n  lu_table_template (\"driver_waveform_template\") \{\n"
  append text "    variable_1 : \"input_net_transition\";\n"
  append text "    variable_2 : \"normalized_voltage\";\n"
  append text "    index_1 ([quoted [dict get $wave index_1]]);\n"
  append text "    index_2 ([quoted [dict get $wave index_2]]);\n"
  append text "  \}\n"
  set extra {}
  if {[dict get $wave name] ne ""} {
    lappend extra "driver_waveform_name : \"[dict get $wave name]\";"
  }
  append text [table_text normalized_driver_waveform driver_waveform_template [dict remove $wave name] 2 $extra]

  # TEMPLATES
  dict for {key name} $templates {
    lassign $key kind index_1 index_2
    append text "\n  lu_table_template (\"$name\") \{\n"
    set axes [expr {$index_2 eq "" ? 1 : 2}]
    set variable_kind [string map {sigma_ ""} $kind]
    for {set i 1} {$i <= $axes} {incr i} {
      append text "    variable_$i : \"[lindex [dict get $variables $variable_kind] [expr {$i - 1}]]\";\n"
    }
    append text "    index_1 ([quoted $index_1]);\n"
    if {$axes == 2} {
      append text "    index_2 ([quoted $index_2]);\n"
    }
    append text "  \}\n"
  }
  return $text
}

proc dicorel::writer::cell_text {cell templates} {
  variable kinds
  set text "\n  cell (\"[dict get $cell name]\") \{\n"
  append text "    area : [dict get $cell area];\n"
  append text "    cell_leakage_power : [dict get $cell cell_leakage_power];\n"
  foreach state [dict get $cell leakage] {
    append text "    leakage_power () \{\n"
    append text "      when : \"[dict get $state when]\";\n"
    append text "      value : [dict get $state value];\n"
    append text "    \}\n"
  }
  foreach pg [dict get $cell pg_pins] {
    append text "    pg_pin (\"[dict get $pg name]\") \{\n"
    append text "      pg_type : \"[dict get $pg pg_type]\";\n"
    append text "      voltage_name : \"[dict get $pg voltage_name]\";\n"
    append text "    \}\n"
  }
  if {[dict exists $cell ff]} {
    set ff [dict get $cell ff]
    append text "    ff (\"[dict get $ff state]\", \"[dict get $ff state_n]\") \{\n"
    append text "      clocked_on : \"[dict get $ff clocked_on]\";\n"
    append text "      next_state : \"[dict get $ff next_state]\";\n"
    foreach key {clear preset} {
      if {[dict exists $ff $key]} {
        append text "      $key : \"[dict get $ff $key]\";\n"
      }
    }
    append text "    \}\n"
  }

  foreach pin [dict get $cell pins] {
    append text "    pin (\"[dict get $pin name]\") \{\n"
    foreach key {direction clock capacitance rise_capacitance fall_capacitance function
                 related_power_pin related_ground_pin} {
      if {![dict exists $pin $key]} {
        continue
      }
      set value [dict get $pin $key]
      if {$key in {capacitance rise_capacitance fall_capacitance}} {
        append text "      $key : $value;\n"
      } else {
        append text "      $key : \"$value\";\n"
      }
    }
    foreach timing [dict get $pin timing] {
      set kind [dict get $kinds [dict get $timing timing_type]]
      append text "      timing () \{\n"
      foreach key {related_pin timing_type timing_sense} {
        if {[dict exists $timing $key]} {
          append text "        $key : \"[dict get $timing $key]\";\n"
        }
      }
      dict for {name table} [dict get $timing tables] {
        append text [table_text $name [dict get $templates [template_key $kind $table]] $table 8]
      }
      if {[dict exists $timing sigma]} {
        dict for {name types} [dict get $timing sigma] {
          dict for {sigma_type table} $types {
            set template [dict get $templates [template_key sigma_$kind $table]]
            append text [table_text ocv_sigma_$name $template $table 8 [list "sigma_type : \"$sigma_type\";"]]
          }
        }
      }
      append text "      \}\n"
    }
    append text "    \}\n"
  }
  append text "  \}\n"
  return $text
}

# Liberty text of a library: HEADER is read_header of the kit file of the
# corner, CELLS a list of cell dicts.
proc dicorel::writer::library {header cells} {
  set name [library_name $header]
  set canonical_header [canonical_header $header]
  set voltages {}
  foreach entry [dict get $canonical_header voltage_map] {
    lappend voltages [lindex $entry 0]
  }

  set canonical_cells {}
  set cell_names {}
  foreach cell $cells {
    set cell [canonical_cell $cell]
    set cell_name [dict get $cell name]
    if {$cell_name in $cell_names} {
      dicorel::fail 809 "library $name has cell $cell_name twice"
    }
    lappend cell_names $cell_name
    foreach pg [dict get $cell pg_pins] {
      if {[dict get $pg voltage_name] ni $voltages} {
        dicorel::fail 804 "cell $cell_name pg_pin [dict get $pg name]: voltage_name [dict get $pg voltage_name] is not in the voltage_map of [dict get $header file]"
      }
    }
    lappend canonical_cells $cell
  }

  set templates [templates $canonical_cells]
  set text "library (\"$name\") \{\n"
  append text [header_text $canonical_header $templates]
  foreach cell $canonical_cells {
    append text [cell_text $cell $templates]
  }
  append text "\}\n"
  return $text
}

# The first line names the command that made the file.
proc dicorel::writer::write {path header cells {note ""}} {
  if {$note eq "" && [info exists ::argv0]} {
    set note [concat [file tail $::argv0] $::argv]
  }
  if {$note eq ""} {
    set note dicorel::writer::write
  }
  if {[string first "*/" $note] >= 0 || [string first "\n" $note] >= 0} {
    dicorel::fail 810 "note for $path must be one line without '*/': $note"
  }
  dicorel::write_file $path "/* $note */\n[library $header $cells]"
}

################################################################
# READ BACK

proc dicorel::writer::simple {node name path} {
  set value [dicorel::liberty::attr $node $name]
  if {$value eq "\x00"} {
    dicorel::fail 841 "$path line [lindex $node 4]: [lindex $node 1] [lindex $node 2] has no $name"
  }
  return $value
}

proc dicorel::writer::complex {node name path} {
  set value [dicorel::liberty::complex_args $node $name]
  if {$value eq "\x00"} {
    dicorel::fail 841 "$path line [lindex $node 4]: [lindex $node 1] [lindex $node 2] has no $name"
  }
  return $value
}

proc dicorel::writer::table_of {node path} {
  set out {}
  foreach axis {index_1 index_2 values} {
    if {$axis eq "values"} {
      set value [complex $node values $path]
    } else {
      set value [dicorel::liberty::complex_args $node $axis]
      if {$value eq "\x00"} {
        continue
      }
    }
    set numbers [dicorel::liberty::numbers $value "$path line [lindex $node 4]: $axis of [lindex $node 1]"]
    dict set out $axis [expr {$axis eq "values" ? $numbers : [lindex $numbers 0]}]
  }
  return $out
}

# A written library as {header cells}, in the shapes that read_header gives
# and that library takes.
proc dicorel::writer::read_back {path} {
  variable header_strings
  variable header_numbers
  variable tables
  set nodes [dicorel::liberty::parse_text [dicorel::read_file $path] $path]
  if {[llength $nodes] != 1 || [lindex $nodes 0 0] ne "group" || [lindex $nodes 0 1] ne "library"} {
    dicorel::fail 840 "$path does not hold exactly one library group"
  }
  set tree [lindex $nodes 0]

  # HEADER
  set header [dict create file $path library [lindex $tree 2 0]]
  foreach name [concat $header_strings $header_numbers] {
    if {![string match operating_* $name]} {
      dict set header $name [simple $tree $name $path]
    }
  }
  dict set header capacitive_load_unit [complex $tree capacitive_load_unit $path]
  set conditions [dicorel::liberty::groups $tree operating_conditions [dict get $header default_operating_conditions]]
  if {[llength $conditions] != 1} {
    dicorel::fail 841 "$path: library has no operating_conditions [dict get $header default_operating_conditions]"
  }
  foreach name {voltage process temperature} {
    dict set header operating_$name [simple [lindex $conditions 0] $name $path]
  }
  set voltage_map {}
  foreach node [dicorel::liberty::children $tree complex voltage_map] {
    lappend voltage_map [lindex $node 2]
  }
  dict set header voltage_map $voltage_map
  set waves [dicorel::liberty::children $tree group normalized_driver_waveform]
  if {[llength $waves] != 1} {
    dicorel::fail 841 "$path: library has [llength $waves] normalized_driver_waveform groups"
  }
  set wave [lindex $waves 0]
  dict set header driver_waveform [dict create \
    name [dicorel::liberty::attr $wave driver_waveform_name ""] {*}[table_of $wave $path]]

  # CELLS
  set cells {}
  foreach node [dicorel::liberty::children $tree group cell] {
    set cell [dict create name [lindex $node 2 0]]
    dict set cell area [simple $node area $path]
    dict set cell cell_leakage_power [simple $node cell_leakage_power $path]
    set leakage {}
    foreach state [dicorel::liberty::children $node group leakage_power] {
      lappend leakage [dict create when [simple $state when $path] value [simple $state value $path]]
    }
    dict set cell leakage $leakage
    set pg_pins {}
    foreach pg [dicorel::liberty::children $node group pg_pin] {
      lappend pg_pins [dict create name [lindex $pg 2 0] \
        pg_type [simple $pg pg_type $path] voltage_name [simple $pg voltage_name $path]]
    }
    dict set cell pg_pins $pg_pins
    foreach ff [dicorel::liberty::children $node group ff] {
      set flop [dict create state [lindex $ff 2 0] state_n [lindex $ff 2 1] \
        clocked_on [simple $ff clocked_on $path] next_state [simple $ff next_state $path]]
      foreach key {clear preset} {
        set value [dicorel::liberty::attr $ff $key]
        if {$value ne "\x00"} {
          dict set flop $key $value
        }
      }
      dict set cell ff $flop
    }

    set pins {}
    foreach pin_node [dicorel::liberty::children $node group pin] {
      set pin [dict create name [lindex $pin_node 2 0]]
      set direction [simple $pin_node direction $path]
      dict set pin direction $direction
      dict set pin clock [simple $pin_node clock $path]
      if {$direction eq "input"} {
        foreach key {capacitance rise_capacitance fall_capacitance} {
          dict set pin $key [simple $pin_node $key $path]
        }
      } else {
        dict set pin function [simple $pin_node function $path]
      }
      foreach key {related_power_pin related_ground_pin} {
        dict set pin $key [simple $pin_node $key $path]
      }
      set timing {}
      foreach group [dicorel::liberty::children $pin_node group timing] {
        set entry [dict create related_pin [simple $group related_pin $path] \
                     timing_type [simple $group timing_type $path]]
        set sense [dicorel::liberty::attr $group timing_sense]
        if {$sense ne "\x00"} {
          dict set entry timing_sense $sense
        }
        set found {}
        set sigma {}
        foreach table [dicorel::liberty::children $group group] {
          set name [lindex $table 1]
          if {[string match ocv_sigma_* $name]} {
            set name [string range $name [string length ocv_sigma_] end]
            set sigma_type [simple $table sigma_type $path]
            if {[dict exists $sigma $name $sigma_type]} {
              dicorel::fail 842 "$path line [lindex $table 4]: ocv_sigma_$name ($sigma_type) is written twice in one timing group"
            }
            dict set sigma $name $sigma_type [table_of $table $path]
          } else {
            dict set found $name [table_of $table $path]
          }
        }
        dict set entry tables $found
        if {[dict size $sigma] > 0} {
          dict set entry sigma $sigma
        }
        lappend timing $entry
      }
      dict set pin timing $timing
      lappend pins $pin
    }
    dict set cell pins $pins
    lappend cells $cell
  }
  return [list $header $cells]
}
