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
    cell_leakage_power : 0.1019622195;
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.120087018;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.10624608;
    }
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.0943164;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.102738636;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.094561758;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.109065654;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.091491714;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.097190496;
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
      capacitance : 0.002077069444;
      rise_capacitance : 0.002077033333;
      fall_capacitance : 0.002077105556;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("dicorel_mpw_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.161298, 0.834267, 2.5026");
        }
        fall_constraint ("dicorel_mpw_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.222814, 0.834267, 2.5026");
        }
      }
    }
    pin ("D") {
      direction : "input";
      clock : "false";
      capacitance : 0.001853991667;
      rise_capacitance : 0.001854022222;
      fall_capacitance : 0.001853961111;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0734701, 0.17395, 0.228259", \
                  "0.00556641, 0.0939941, 0.133464", \
                  "-0.00441081, 0.0787761, 0.113647");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.105241, 0.301978, 0.56734", \
                  "0.0041748, 0.197835, 0.46224", \
                  "-0.0567891, 0.13151, 0.393921");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0327637, -0.118286, -0.143351", \
                  "0.0194824, -0.0608724, -0.0859375", \
                  "0.0215027, -0.0579427, -0.0828857");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.030778, -0.210132, -0.426194", \
                  "0.0633179, -0.119059, -0.350912", \
                  "0.117438, -0.0605469, -0.293945");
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
          values ("0.2704972, 0.2776287, 0.2943096, 0.3347955, 0.4387112, 0.7109143, 1.429159", \
                  "0.2749499, 0.2821285, 0.2988461, 0.3392831, 0.4431611, 0.715336, 1.433622", \
                  "0.2853385, 0.292536, 0.3093672, 0.349769, 0.4537006, 0.7258643, 1.44415", \
                  "0.3092171, 0.316421, 0.3332637, 0.3737215, 0.4776026, 0.7497864, 1.468071", \
                  "0.3522566, 0.3594667, 0.3763491, 0.4168521, 0.520732, 0.7929221, 1.511217", \
                  "0.4097211, 0.4169451, 0.4338414, 0.474307, 0.5782047, 0.8504006, 1.568711", \
                  "0.4761244, 0.4833681, 0.5002812, 0.5407506, 0.6446203, 0.9168473, 1.635182");
        }
        cell_fall ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.2842643, 0.2898954, 0.3020247, 0.327418, 0.3842029, 0.528232, 0.9079011", \
                  "0.2887655, 0.2944359, 0.3065402, 0.3318367, 0.3886193, 0.5325854, 0.9123108", \
                  "0.29915, 0.3048305, 0.317013, 0.3423069, 0.3990363, 0.5430179, 0.9227549", \
                  "0.322703, 0.3283664, 0.3406234, 0.3658557, 0.4226001, 0.5665594, 0.9463252", \
                  "0.3643209, 0.3699976, 0.3822695, 0.4075655, 0.4643369, 0.608302, 0.988091", \
                  "0.4188587, 0.4245464, 0.4368565, 0.4621893, 0.5189776, 0.6629529, 1.04275", \
                  "0.4789968, 0.4846891, 0.496992, 0.522308, 0.5791111, 0.7230793, 1.10288");
        }
        rise_transition ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.0265214, 0.03362862, 0.05299292, 0.1068462, 0.2542138, 0.6465626, 1.685184", \
                  "0.02649998, 0.03364761, 0.05303288, 0.1068795, 0.2542801, 0.646538, 1.685181", \
                  "0.02650352, 0.03367583, 0.05313529, 0.1067969, 0.2542182, 0.6465646, 1.685196", \
                  "0.02650046, 0.03361211, 0.05302813, 0.1068298, 0.2542786, 0.6465514, 1.685185", \
                  "0.02652037, 0.03368308, 0.05304448, 0.1068333, 0.2542795, 0.6465509, 1.685185", \
                  "0.02660059, 0.0337526, 0.05315816, 0.1068686, 0.2542808, 0.6465561, 1.68519", \
                  "0.02679453, 0.03385505, 0.05324614, 0.1069231, 0.2543001, 0.6465448, 1.685186");
        }
        fall_transition ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.0193609, 0.02368748, 0.03419806, 0.05950563, 0.127459, 0.3167241, 0.823291", \
                  "0.0193778, 0.0237083, 0.0343261, 0.0593218, 0.12752, 0.3166798, 0.8233045", \
                  "0.01940571, 0.02365734, 0.03430934, 0.05945839, 0.1274844, 0.3167257, 0.8232983", \
                  "0.01941011, 0.02371117, 0.03414281, 0.05915549, 0.1275525, 0.3166744, 0.8233081", \
                  "0.0194083, 0.02371086, 0.03408192, 0.0593617, 0.127507, 0.3166865, 0.8233031", \
                  "0.01941267, 0.02370932, 0.03404062, 0.05909642, 0.1274293, 0.3167198, 0.8232853", \
                  "0.01944438, 0.02373582, 0.03417933, 0.0593792, 0.1275166, 0.3166877, 0.8233039");
        }
      }
    }
  }
}
