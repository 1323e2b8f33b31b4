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
    cell_leakage_power : 0.0031221536;
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.0043071712;
    }
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.0033445664;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.0019275936;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.0028578416;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.0038124768;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.0024081936;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.0038266752;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.0024927104;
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
      capacitance : 0.001909509375;
      rise_capacitance : 0.00190951875;
      fall_capacitance : 0.0019095;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("dicorel_mpw_3_1") {
          index_1 ("0.01, 2.5, 5");
          values ("0.3146, 4.17093, 8.34177");
        }
        fall_constraint ("dicorel_mpw_3_1") {
          index_1 ("0.01, 2.5, 5");
          values ("0.505008, 4.17093, 8.34177");
        }
      }
    }
    pin ("D") {
      direction : "input";
      clock : "false";
      capacitance : 0.00173215625;
      rise_capacitance : 0.001732175;
      fall_capacitance : 0.0017321375;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.159847, 0.862738, 1.31649", \
                  "-0.297392, 0.356974, 0.779694", \
                  "-0.53064, 0.107086, 0.525798");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.264095, 1.69226, 2.90841", \
                  "-0.43552, 0.957398, 2.15942", \
                  "-0.862289, 0.522156, 1.71297");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("-0.0605632, -0.688379, -1.06002", \
                  "0.347209, -0.263631, -0.646942", \
                  "0.577386, -0.0283203, -0.413005");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("-0.0446777, -1.26429, -2.20721", \
                  "0.632524, -0.72467, -1.81604", \
                  "1.05496, -0.330109, -1.43441");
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
          values ("0.5035119, 0.5139754, 0.5463429, 0.6501791, 0.9476543, 1.788385, 4.174593", \
                  "0.5048784, 0.5176286, 0.5538256, 0.6592671, 0.9567899, 1.797523, 4.183732", \
                  "0.5251903, 0.5393476, 0.577592, 0.6836878, 0.9812099, 1.821947, 4.208159", \
                  "0.5937568, 0.6079537, 0.6462959, 0.7524012, 1.049935, 1.890674, 4.276886", \
                  "0.7560598, 0.7702337, 0.8086423, 0.9147685, 1.212298, 2.05304, 4.439254", \
                  "1.082237, 1.096426, 1.134802, 1.240904, 1.538426, 2.37919, 4.765421", \
                  "1.732544, 1.746768, 1.785102, 1.891182, 2.188696, 3.029504, 5.41578");
        }
        cell_fall ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
          values ("0.5819657, 0.5766307, 0.5831772, 0.6118493, 0.704067, 0.9443601, 1.613102", \
                  "0.5703675, 0.5757969, 0.588206, 0.6207333, 0.7133555, 0.9538107, 1.623354", \
                  "0.583745, 0.5909638, 0.6070585, 0.6464843, 0.7376208, 0.9784648, 1.650204", \
                  "0.6513572, 0.6596597, 0.6778662, 0.7163863, 0.8048561, 1.046368, 1.72331", \
                  "0.8143532, 0.8223776, 0.8398479, 0.8768035, 0.9648857, 1.206796, 1.891004", \
                  "1.134888, 1.14293, 1.160527, 1.197874, 1.28644, 1.528453, 2.215352", \
                  "1.775661, 1.783786, 1.801355, 1.838714, 1.927295, 2.169309, 2.856277");
        }
        rise_transition ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
          values ("0.0419207, 0.05863137, 0.1073032, 0.2479274, 0.6496304, 1.791593, 5.039025", \
                  "0.04190332, 0.05865384, 0.1073998, 0.2479706, 0.6494763, 1.791876, 5.039021", \
                  "0.04186937, 0.05864483, 0.1073801, 0.2479818, 0.649347, 1.792187, 5.039005", \
                  "0.04188991, 0.05866142, 0.1074046, 0.2479933, 0.6493511, 1.791679, 5.038818", \
                  "0.04188291, 0.05867055, 0.1073507, 0.2479403, 0.6493673, 1.79168, 5.038589", \
                  "0.04193064, 0.05870335, 0.1073156, 0.2479459, 0.6493723, 1.791678, 5.038587", \
                  "0.04206589, 0.05879561, 0.1074715, 0.2479994, 0.6493756, 1.791678, 5.038587");
        }
        fall_transition ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
          values ("0.02632648, 0.03171392, 0.04557529, 0.08085859, 0.1846486, 0.4955481, 1.388327", \
                  "0.02621775, 0.03165166, 0.04539574, 0.08086698, 0.1846132, 0.4955498, 1.388336", \
                  "0.02619907, 0.03163046, 0.04570695, 0.08098885, 0.1846423, 0.495529, 1.388338", \
                  "0.02618687, 0.03169465, 0.04527499, 0.08099438, 0.1845984, 0.4955414, 1.38834", \
                  "0.02622509, 0.03170595, 0.04571798, 0.08096998, 0.1846139, 0.4955265, 1.38834", \
                  "0.02624887, 0.03172088, 0.04561444, 0.0808523, 0.1846006, 0.4955426, 1.388333", \
                  "0.02625226, 0.03172641, 0.04546273, 0.08101388, 0.184652, 0.4955386, 1.38834");
        }
      }
    }
  }
}
