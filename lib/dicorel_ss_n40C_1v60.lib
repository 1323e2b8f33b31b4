/* made by make lib (bin/dicorel scripts/write_lib.tcl -out_dir lib) */
library ("dicorel_ss_n40C_1v60") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.6;
  nom_temperature : -40;

  default_operating_conditions : "ss_n40C_1v60";
  operating_conditions ("ss_n40C_1v60") {
    process : 1;
    voltage : 1.6;
    temperature : -40;
  }
  voltage_map ("KAPWR", 1.6);
  voltage_map ("LOWLVPWR", 1.6);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.6);
  voltage_map ("VPWR", 1.6);
  voltage_map ("VPWRIN", 1.6);

  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("0.01, 0.0281727, 0.07937, 0.2236068, 0.223607, 0.6299605, 0.629961, 1.774768, 1.7747683, 1.77477, 2.5, 5");
    index_2 ("0, 0.5, 1");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.0281727, 0.07937, 0.2236068, 0.223607, 0.6299605, 0.629961, 1.774768, 1.7747683, 1.77477, 2.5, 5");
    index_2 ("0, 0.5, 1");
    values ("0, 0.0083333333, 0.016666667", \
            "0, 0.023477242, 0.046954483", \
            "0, 0.066141708, 0.13228342", \
            "0, 0.186339, 0.372678", \
            "0, 0.18633917, 0.37267833", \
            "0, 0.52496708, 1.0499342", \
            "0, 0.5249675, 1.049935", \
            "0, 1.4789733, 2.9579467", \
            "0, 1.4789736, 2.9579472", \
            "0, 1.478975, 2.95795", \
            "0, 2.0833333, 4.1666667", \
            "0, 4.1666667, 8.3333333");
  }

  lu_table_template ("dicorel_mpw_3_1") {
    variable_1 : "related_pin_transition";
    index_1 ("0.01, 2.5, 5");
  }

  lu_table_template ("dicorel_constraint_3x3_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("0.01, 2.5, 5");
    index_2 ("0.01, 2.5, 5");
  }

  lu_table_template ("dicorel_delay_7x7_1") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
  }

  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.0192;
    cell_leakage_power : 0.003093256;
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.004292352;
    }
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.003343408;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.001894848;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.002842528;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.003793136;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.002393248;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.003794048;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.00239248;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.001530435312;
      rise_capacitance : 0.00157415;
      fall_capacitance : 0.001486720625;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("dicorel_mpw_3_1") {
          index_1 ("0.01, 2.5, 5");
          values ("0.314, 4.167, 8.334");
        }
        fall_constraint ("dicorel_mpw_3_1") {
          index_1 ("0.01, 2.5, 5");
          values ("0.505, 4.167, 8.334");
        }
      }
    }
    pin ("D") {
      direction : "input";
      clock : "false";
      capacitance : 0.001530007812;
      rise_capacitance : 0.0016096375;
      fall_capacitance : 0.001450378125;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.16, 0.863, 1.317", \
                  "-0.297, 0.357, 0.78", \
                  "-0.53, 0.107, 0.526");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.264, 1.692, 2.909", \
                  "-0.436, 0.957, 2.159", \
                  "-0.862, 0.522, 1.713");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("-0.061, -0.688, -1.06", \
                  "0.348, -0.263, -0.647", \
                  "0.578, -0.028, -0.413");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("-0.045, -1.264, -2.207", \
                  "0.633, -0.725, -1.819", \
                  "1.055, -0.33, -1.434");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      clock : "false";
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        timing_sense : "non_unate";
        cell_rise ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
          values ("0.5035119, 0.5139614, 0.5463292, 0.6501791, 0.9476543, 1.788385, 4.174593", \
                  "0.504872, 0.5176192, 0.5538192, 0.6592671, 0.9567899, 1.797523, 4.183732", \
                  "0.5251902, 0.5393475, 0.577592, 0.683688, 0.98121, 1.821947, 4.208158", \
                  "0.5937568, 0.6079536, 0.6462958, 0.7524011, 1.049935, 1.890674, 4.276886", \
                  "0.756061, 0.7702348, 0.8086434, 0.9147695, 1.212299, 2.053041, 4.439255", \
                  "1.082237, 1.096421, 1.134802, 1.240904, 1.538427, 2.37919, 4.765421", \
                  "1.732543, 1.746768, 1.785096, 1.891181, 2.188696, 3.029503, 5.41578");
        }
        cell_fall ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
          values ("0.5819657, 0.5765957, 0.583148, 0.6118366, 0.7040671, 0.9443631, 1.613103", \
                  "0.5703559, 0.575779, 0.5881774, 0.6207347, 0.7133557, 0.9538138, 1.623356", \
                  "0.5837415, 0.5909575, 0.6070564, 0.646487, 0.737621, 0.9784669, 1.650201", \
                  "0.6513637, 0.6596606, 0.6778692, 0.7163863, 0.8048557, 1.046368, 1.72331", \
                  "0.8143535, 0.8223782, 0.839848, 0.8768042, 0.9648867, 1.206797, 1.891005", \
                  "1.134888, 1.142948, 1.160527, 1.197874, 1.286437, 1.528453, 2.215352", \
                  "1.775656, 1.783785, 1.801357, 1.838714, 1.927295, 2.169309, 2.856277");
        }
        rise_transition ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
          values ("0.0419207, 0.0586303, 0.1072917, 0.2479278, 0.6496302, 1.791594, 5.039025", \
                  "0.04190309, 0.05865369, 0.1073997, 0.2479692, 0.6494771, 1.791877, 5.039021", \
                  "0.04186935, 0.05864484, 0.1073801, 0.2479818, 0.649347, 1.792186, 5.039005", \
                  "0.04188992, 0.05866142, 0.1074046, 0.2479933, 0.6493511, 1.791679, 5.038818", \
                  "0.04188285, 0.05867054, 0.1073506, 0.2479404, 0.6493673, 1.79168, 5.038589", \
                  "0.04193063, 0.058659, 0.1073156, 0.2479459, 0.6493704, 1.791678, 5.038587", \
                  "0.04205814, 0.05879541, 0.1074741, 0.248, 0.6493757, 1.791678, 5.038587");
        }
        fall_transition ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
          values ("0.02632648, 0.03171342, 0.04557137, 0.08085951, 0.1846486, 0.4955481, 1.388327", \
                  "0.02621732, 0.03165069, 0.04539, 0.0808671, 0.1846132, 0.4955497, 1.388336", \
                  "0.02619901, 0.03163086, 0.04570696, 0.08098885, 0.1846423, 0.495529, 1.388338", \
                  "0.026187, 0.03169466, 0.04527575, 0.08099439, 0.1845985, 0.4955414, 1.38834", \
                  "0.02622502, 0.03170602, 0.04571809, 0.08097004, 0.1846138, 0.4955265, 1.38834", \
                  "0.02624887, 0.03171015, 0.04561445, 0.0808523, 0.1846364, 0.4955426, 1.388333", \
                  "0.02626213, 0.03172362, 0.04549223, 0.08101433, 0.1846521, 0.4955386, 1.38834");
        }
      }
    }
  }
}
