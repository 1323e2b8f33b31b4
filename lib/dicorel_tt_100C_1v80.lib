/* made by make lib (bin/dicorel scripts/write_lib.tcl -out_dir lib) */
library ("dicorel_tt_100C_1v80") {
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
  nom_voltage : 1.8;
  nom_temperature : 100;

  default_operating_conditions : "tt_100C_1v80";
  operating_conditions ("tt_100C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 100;
  }
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);

  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
    index_2 ("0, 0.5, 1");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
    index_2 ("0, 0.5, 1");
    values ("0, 0.0083333333, 0.016666667", \
            "0, 0.019208818, 0.038417635", \
            "0, 0.04427744, 0.088554881", \
            "0, 0.10206207, 0.20412415", \
            "0, 0.23525901, 0.47051801", \
            "0, 0.41666667, 0.83333333", \
            "0, 0.54228568, 1.0845714", \
            "0, 1.25, 2.5");
  }

  lu_table_template ("dicorel_mpw_3_1") {
    variable_1 : "related_pin_transition";
    index_1 ("0.01, 0.5, 1.5");
  }

  lu_table_template ("dicorel_constraint_3x3_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("0.01, 0.5, 1.5");
    index_2 ("0.01, 0.5, 1.5");
  }

  lu_table_template ("dicorel_delay_7x7_1") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
  }

  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.0192;
    cell_leakage_power : 0.0994450275;
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.10250964;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.10624536;
    }
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.09428148;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.1027377;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.0945153;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.10659276;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.09148824;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.09718974;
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
      capacitance : 0.001730316944;
      rise_capacitance : 0.001789572222;
      fall_capacitance : 0.001671061667;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("dicorel_mpw_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.161, 0.834, 2.501");
        }
        fall_constraint ("dicorel_mpw_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.223, 0.834, 2.501");
        }
      }
    }
    pin ("D") {
      direction : "input";
      clock : "false";
      capacitance : 0.001665022222;
      rise_capacitance : 0.001752444444;
      fall_capacitance : 0.0015776;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.074, 0.174, 0.229", \
                  "0.006, 0.094, 0.134", \
                  "-0.004, 0.079, 0.113");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.105, 0.302, 0.567", \
                  "0.005, 0.198, 0.462", \
                  "-0.057, 0.132, 0.394");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.032, -0.118, -0.143", \
                  "0.02, -0.061, -0.085", \
                  "0.022, -0.058, -0.083");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.03, -0.209, -0.425", \
                  "0.064, -0.118, -0.35", \
                  "0.118, -0.06, -0.293");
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
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.2704972, 0.2776287, 0.2943096, 0.3347955, 0.4387112, 0.7108974, 1.429159", \
                  "0.27495, 0.2821286, 0.2988462, 0.3392831, 0.4431611, 0.715336, 1.433622", \
                  "0.2853385, 0.292536, 0.3093672, 0.349769, 0.4537006, 0.7258643, 1.44415", \
                  "0.309217, 0.3164209, 0.3332639, 0.3737214, 0.4776026, 0.7497864, 1.468071", \
                  "0.352256, 0.3594666, 0.3763491, 0.416852, 0.5207319, 0.792922, 1.511217", \
                  "0.409721, 0.416945, 0.4338413, 0.4743069, 0.578201, 0.8504005, 1.568711", \
                  "0.4761244, 0.4833681, 0.5002829, 0.5407506, 0.6446203, 0.9168473, 1.635182");
        }
        cell_fall ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.2842643, 0.2898955, 0.3020247, 0.3274181, 0.3842029, 0.5282117, 0.9079012", \
                  "0.2887658, 0.2944362, 0.3065404, 0.3318367, 0.3886193, 0.5325854, 0.9123108", \
                  "0.29915, 0.3048304, 0.317013, 0.3423068, 0.3990363, 0.5430179, 0.9227549", \
                  "0.3227026, 0.328366, 0.3406228, 0.3658555, 0.4226001, 0.5665594, 0.9463252", \
                  "0.3643199, 0.3699974, 0.3822693, 0.4075654, 0.4643368, 0.6083019, 0.988091", \
                  "0.4188586, 0.4245462, 0.4368563, 0.4621892, 0.5189745, 0.6629528, 1.04275", \
                  "0.4789968, 0.4846891, 0.4969968, 0.522308, 0.5791111, 0.7230793, 1.10288");
        }
        rise_transition ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.0265214, 0.03362862, 0.05299293, 0.1068462, 0.2542138, 0.6465635, 1.685184", \
                  "0.02649999, 0.03364767, 0.05303288, 0.1068795, 0.2542801, 0.646538, 1.685181", \
                  "0.02650352, 0.03367583, 0.05313529, 0.1067969, 0.2542182, 0.6465646, 1.685196", \
                  "0.02650045, 0.03361211, 0.05302724, 0.1068298, 0.2542786, 0.6465514, 1.685185", \
                  "0.02653848, 0.03368309, 0.05304447, 0.1068333, 0.2542795, 0.6465509, 1.685185", \
                  "0.02660055, 0.03375259, 0.05315809, 0.1068686, 0.2542818, 0.6465561, 1.68519", \
                  "0.02679453, 0.03385506, 0.05320142, 0.1069231, 0.2543001, 0.6465448, 1.685186");
        }
        fall_transition ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.0193609, 0.02368748, 0.03419806, 0.05950563, 0.127459, 0.3167242, 0.823291", \
                  "0.01937779, 0.02370833, 0.03432611, 0.0593218, 0.12752, 0.3166798, 0.8233045", \
                  "0.01940571, 0.02365533, 0.03430934, 0.05945839, 0.1274844, 0.3167257, 0.8232983", \
                  "0.01941011, 0.02371118, 0.03414319, 0.05915549, 0.1275525, 0.3166744, 0.8233081", \
                  "0.01941197, 0.02371086, 0.03408192, 0.05936169, 0.127507, 0.3166865, 0.8233031", \
                  "0.01941273, 0.02370937, 0.03404046, 0.05909647, 0.1274208, 0.3167198, 0.8232853", \
                  "0.01944438, 0.02373582, 0.0341603, 0.0593792, 0.1275166, 0.3166877, 0.8233039");
        }
      }
    }
  }
}
