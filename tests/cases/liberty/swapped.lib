library ("liberty_cases") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");

  lu_table_template ("delay_3x2") {
    variable_1 : "total_output_net_capacitance";
    variable_2 : "input_net_transition";
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }

  lu_table_template ("delay_3x2_indexed") {
    variable_1 : "total_output_net_capacitance";
    variable_2 : "input_net_transition";
    index_1 ("0.001, 0.01, 0.1");
    index_2 ("0.01, 0.5");
  }

  lu_table_template ("constraint_3x2") {
    variable_1 : "constrained_pin_transition";
    variable_2 : "related_pin_transition";
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }

  lu_table_template ("mpw_2") {
    variable_1 : "related_pin_transition";
    index_1 ("1, 2");
  }

  cell ("small_flop") {
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("mpw_2") {
          index_1 ("0.01, 0.5");
          values ("0.21, 0.37");
        }
      }
    }
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_3x2") {
          index_1 ("0.02, 0.3, 1.2");
          index_2 ("0.01, 0.5");
          values ("0.11, 0.19", \
                  "0.13, 0.23", \
                  "0.17, 0.29");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        cell_rise ("delay_3x2") {
          index_1 ("0.001, 0.01, 0.1");
          index_2 ("0.01, 0.5");
          values ("0.31, 0.43", \
                  "0.37, 0.47", \
                  "0.41, 0.53");
        }
        cell_fall ("delay_3x2_indexed") {
          values ("0.59, 0.71", \
                  "0.61, 0.73", \
                  "0.67, 0.79");
        }
      }
    }
  }
}
