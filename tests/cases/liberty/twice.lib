library ("liberty_cases") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");

  lu_table_template ("delay_2x3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }

  lu_table_template ("delay_2x3") {
    variable_1 : "total_output_net_capacitance";
    variable_2 : "input_net_transition";
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }

  cell ("small_flop") {
    pin ("Q") {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        cell_rise ("delay_2x3") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.31, 0.37, 0.41", \
                  "0.43, 0.47, 0.53");
        }
      }
    }
  }
}
