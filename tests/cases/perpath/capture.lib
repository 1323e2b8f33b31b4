library ("perpath_cases") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");

  lu_table_template ("constraint_3x3") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.01, 0.1, 0.5");
  }

  lu_table_template ("constraint_3x3_swapped") {
    variable_1 : "constrained_pin_transition";
    variable_2 : "related_pin_transition";
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.01, 0.1, 0.5");
  }

  cell ("capture_flop") {
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
    }
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_3x3") {
          values ("0.10, 0.14, 0.22", \
                  "0.12, 0.17, 0.26", \
                  "0.18, 0.21, 0.33");
        }
        fall_constraint ("constraint_3x3") {
          values ("0.30, 0.34, 0.42", \
                  "0.32, 0.37, 0.46", \
                  "0.38, 0.41, 0.53");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_3x3_swapped") {
          values ("-0.05, -0.03, 0.02", \
                  "-0.07, -0.04, 0.01", \
                  "-0.11, -0.08, -0.02");
        }
        fall_constraint ("constraint_3x3_swapped") {
          values ("-0.25, -0.23, -0.18", \
                  "-0.27, -0.24, -0.19", \
                  "-0.31, -0.28, -0.22");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
  }
}
