library ("sky130_fd_sc_hd__case_25C_1v00") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  default_operating_conditions : "case_25C_1v00";
  operating_conditions ("case_25C_1v00") {
    process : 1;
    voltage : 1;
    temperature : 25;
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("0.1, 1");
    index_2 ("0, 1");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.1, 1");
    index_2 ("0, 1");
    values ("0, 0.2", "0, 2");
  }
  voltage_map ("VPWR", 1);
  voltage_map ("VGND", 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 25;
  slew_upper_threshold_pct_fall : 75;
  slew_upper_threshold_pct_rise : 75;

  cell ("case_buf") {
    area : 1;
    pin ("A") {
      direction : "input";
      capacitance : 0.001;
    }
  }
}
