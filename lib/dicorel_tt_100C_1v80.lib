/* made by make lib CELLS="sky130_fd_sc_hd__dfrtp_4" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__dfrtp_4") */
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

  lu_table_template ("dicorel_sigma_constraint_3x3_1") {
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

  lu_table_template ("dicorel_sigma_delay_7x7_1") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
  }

  lu_table_template ("dicorel_delay_7x7_2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
  }

  lu_table_template ("dicorel_delay_7x7_3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00162138, 0.00525772, 0.0170495, 0.0552872, 0.179283, 0.58137");
  }

  lu_table_template ("dicorel_sigma_delay_7x7_2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00162138, 0.00525772, 0.0170495, 0.0552872, 0.179283, 0.58137");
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
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "early";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00630938, 0.0288491, 0.0901594", \
                  "0.0273016, 0.0450359, 0.0918356", \
                  "0.0738979, 0.085302, 0.121299");
        }
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "late";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00570628, 0.026587, 0.0769919", \
                  "0.0256651, 0.0346052, 0.0793859", \
                  "0.0691777, 0.0695856, 0.0949059");
        }
        ocv_sigma_fall_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "early";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00785665, 0.0102136, 0.0270055", \
                  "0.0281595, 0.0280016, 0.030371", \
                  "0.0762422, 0.0739102, 0.0732905");
        }
        ocv_sigma_fall_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "late";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00745306, 0.0113997, 0.0224938", \
                  "0.0260468, 0.0266624, 0.0393324", \
                  "0.0662225, 0.0676031, 0.0726364");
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
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "early";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00361761, 0.0256254, 0.0751824", \
                  "0.0236937, 0.0328118, 0.0744848", \
                  "0.0641735, 0.0627579, 0.0892883");
        }
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "late";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00427946, 0.027736, 0.0881016", \
                  "0.0260991, 0.043664, 0.0941541", \
                  "0.0696932, 0.0822364, 0.116556");
        }
        ocv_sigma_fall_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "early";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00344602, 0.00786048, 0.02859", \
                  "0.0229901, 0.0226273, 0.0393178", \
                  "0.0604462, 0.0588993, 0.0676573");
        }
        ocv_sigma_fall_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "late";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00547077, 0.00834069, 0.0264751", \
                  "0.0258436, 0.0253957, 0.027899", \
                  "0.0707002, 0.0686948, 0.0620773");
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
          values ("0.2705165, 0.2776495, 0.2943139, 0.3347917, 0.4387059, 0.7108926, 1.429155", \
                  "0.2749615, 0.2821364, 0.2988476, 0.339279, 0.4431558, 0.7153311, 1.433618", \
                  "0.2853409, 0.2925368, 0.3093651, 0.3497641, 0.4536954, 0.7258596, 1.444146", \
                  "0.3092138, 0.3164174, 0.3332653, 0.3737172, 0.4775983, 0.7497821, 1.468068", \
                  "0.3522538, 0.3594644, 0.3763468, 0.4168497, 0.5207297, 0.7929199, 1.511215", \
                  "0.4097216, 0.4169456, 0.4338419, 0.4743075, 0.5782016, 0.8504007, 1.568712", \
                  "0.4761264, 0.4833702, 0.5002851, 0.5407526, 0.6446223, 0.9168492, 1.635184");
        }
        cell_fall ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.284379, 0.2899943, 0.3020709, 0.327425, 0.3842072, 0.5282211, 0.9079773", \
                  "0.2887875, 0.2944463, 0.3065319, 0.3318209, 0.3886212, 0.5325936, 0.9123805", \
                  "0.2990446, 0.30473, 0.3169293, 0.3422617, 0.399034, 0.5430242, 0.9228118", \
                  "0.3225272, 0.3282094, 0.3404631, 0.365799, 0.4225963, 0.5665634, 0.9463609", \
                  "0.3642254, 0.3699145, 0.3822067, 0.4075379, 0.4643353, 0.608304, 0.9881036", \
                  "0.4188526, 0.4245416, 0.4368536, 0.4621886, 0.5189752, 0.6629539, 1.042752", \
                  "0.4789959, 0.4846888, 0.4969952, 0.5223087, 0.5791119, 0.7230802, 1.102881");
        }
        rise_transition ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.02652159, 0.0336302, 0.05299252, 0.106846, 0.2542137, 0.6465635, 1.685184", \
                  "0.02650056, 0.03364691, 0.0530329, 0.1068796, 0.2542801, 0.646538, 1.685182", \
                  "0.02650313, 0.03367567, 0.05313509, 0.1067965, 0.2542183, 0.6465645, 1.685196", \
                  "0.02650054, 0.03361197, 0.05298153, 0.1068299, 0.2542786, 0.6465513, 1.685185", \
                  "0.02653837, 0.03368292, 0.05304448, 0.1068333, 0.2542795, 0.6465509, 1.685185", \
                  "0.02660054, 0.03375256, 0.05315811, 0.1068686, 0.2542818, 0.6465561, 1.68519", \
                  "0.02679459, 0.03385484, 0.05312665, 0.106923, 0.2543001, 0.6465448, 1.685186");
        }
        fall_transition ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.01938064, 0.0236908, 0.0342168, 0.0595081, 0.1274596, 0.3167242, 0.8232904", \
                  "0.01938559, 0.02371686, 0.03433223, 0.05932626, 0.1275206, 0.3166796, 0.8233049", \
                  "0.0194162, 0.02365069, 0.03431946, 0.05945814, 0.127485, 0.3167257, 0.823298", \
                  "0.01941413, 0.02371728, 0.03428654, 0.05916727, 0.127553, 0.3166746, 0.8233081", \
                  "0.01941396, 0.02371355, 0.03409611, 0.05936668, 0.1275074, 0.3166865, 0.8233032", \
                  "0.0194168, 0.02371328, 0.03404302, 0.05909771, 0.1274211, 0.3167198, 0.8232853", \
                  "0.01944633, 0.0237379, 0.03409806, 0.05937982, 0.1275168, 0.3166877, 0.8233039");
        }
        ocv_sigma_cell_rise ("dicorel_sigma_delay_7x7_1") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.00741414, 0.00743614, 0.00743148, 0.00744748, 0.00780367, 0.0105503, 0.0221876", \
                  "0.00760237, 0.00762929, 0.00764604, 0.00763904, 0.00797515, 0.0106364, 0.0222041", \
                  "0.00807537, 0.00809796, 0.00854012, 0.00868014, 0.00840283, 0.0109061, 0.0222618", \
                  "0.00957677, 0.0095903, 0.0100611, 0.0101824, 0.00975216, 0.0118361, 0.0225345", \
                  "0.0162401, 0.0162341, 0.0162085, 0.0161381, 0.0160976, 0.0170808, 0.0250288", \
                  "0.0332262, 0.0332088, 0.033161, 0.033057, 0.0328728, 0.0329267, 0.0366252", \
                  "0.0695583, 0.069534, 0.0694841, 0.0693626, 0.0691049, 0.068685, 0.0693633");
        }
        ocv_sigma_cell_fall ("dicorel_sigma_delay_7x7_1") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.0055807, 0.00560792, 0.00566252, 0.0059363, 0.00718077, 0.0124733, 0.0291457", \
                  "0.00580251, 0.00583416, 0.00590848, 0.00614677, 0.00732947, 0.0125092, 0.0291241", \
                  "0.00636468, 0.00639037, 0.00680745, 0.00708936, 0.00772365, 0.0126523, 0.0290802", \
                  "0.00812173, 0.00813691, 0.00850372, 0.00871497, 0.00903838, 0.0132486, 0.0290446", \
                  "0.0152752, 0.0152723, 0.0152599, 0.0152324, 0.0153749, 0.0175083, 0.0301983", \
                  "0.0322908, 0.0322786, 0.0322395, 0.0321311, 0.0319129, 0.0322106, 0.038823", \
                  "0.0680929, 0.0680792, 0.0680278, 0.0678836, 0.0675023, 0.066861, 0.0682678");
        }
        ocv_sigma_rise_transition ("dicorel_sigma_delay_7x7_1") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.000370505, 0.000434376, 0.000742789, 0.00173435, 0.00436766, 0.0112012, 0.0292899", \
                  "0.000372639, 0.000437561, 0.000735587, 0.00174911, 0.00435553, 0.0112037, 0.0292899", \
                  "0.000371987, 0.00043316, 0.000760269, 0.00178482, 0.00436889, 0.0112007, 0.0292897", \
                  "0.000372368, 0.000434341, 0.000752699, 0.00178555, 0.0043624, 0.0112021, 0.0292895", \
                  "0.000374997, 0.000443189, 0.000723792, 0.00174731, 0.00436365, 0.0111997, 0.0292899", \
                  "0.000365734, 0.000429333, 0.000727444, 0.0017518, 0.00436074, 0.0112036, 0.0292896", \
                  "0.00034971, 0.000417424, 0.000716298, 0.00174295, 0.00436046, 0.0112016, 0.0292891");
        }
        ocv_sigma_fall_transition ("dicorel_sigma_delay_7x7_1") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.000343767, 0.000466547, 0.000863572, 0.00203399, 0.0054081, 0.0143378, 0.037486", \
                  "0.000343143, 0.000479143, 0.000835529, 0.00200497, 0.00541574, 0.0143374, 0.037486", \
                  "0.000339267, 0.000477338, 0.000838356, 0.00199542, 0.00541626, 0.0143361, 0.0374866", \
                  "0.000342035, 0.000475995, 0.000841331, 0.00198276, 0.00540854, 0.0143346, 0.0374861", \
                  "0.000341984, 0.000471981, 0.00084499, 0.00200777, 0.00540985, 0.0143381, 0.0374878", \
                  "0.000346092, 0.000473289, 0.000857811, 0.0020155, 0.00541984, 0.0143352, 0.0374865", \
                  "0.000345105, 0.000467448, 0.000844803, 0.00202048, 0.00541644, 0.0143406, 0.0374871");
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
    cell_leakage_power : 0.016320987;
    leakage_power () {
      when : "!A&B";
      value : 0.017516646;
    }
    leakage_power () {
      when : "!A&!B";
      value : 0.005080788;
    }
    leakage_power () {
      when : "A&B";
      value : 0.026856;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.015830514;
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
    pin ("A") {
      direction : "input";
      clock : "false";
      capacitance : 0.002379715;
      rise_capacitance : 0.002421238889;
      fall_capacitance : 0.002338191111;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      clock : "false";
      capacitance : 0.002323384444;
      rise_capacitance : 0.002423838889;
      fall_capacitance : 0.00222293;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      clock : "false";
      function : "!(B&A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        cell_rise ("dicorel_delay_7x7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
          values ("0.02685459, 0.03299268, 0.04838928, 0.08782123, 0.1916498, 0.4660055, 1.19267", \
                  "0.03133085, 0.03748118, 0.05306938, 0.0929404, 0.1970067, 0.4714625, 1.198068", \
                  "0.04330135, 0.04931173, 0.06471607, 0.1048979, 0.2093235, 0.4840796, 1.210819", \
                  "0.06278195, 0.07233602, 0.09239831, 0.1331041, 0.2376301, 0.5127239, 1.239694", \
                  "0.09205212, 0.1066619, 0.1377232, 0.1959713, 0.3040424, 0.5789806, 1.30615", \
                  "0.138521, 0.1597775, 0.2060217, 0.2956632, 0.4511711, 0.7334558, 1.459923", \
                  "0.2182941, 0.2485879, 0.3149198, 0.4467798, 0.6853997, 1.081517, 1.81721");
        }
        cell_fall ("dicorel_delay_7x7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
          values ("0.02516667, 0.03051296, 0.04410653, 0.07981087, 0.1735702, 0.4217766, 1.079205", \
                  "0.02874088, 0.03416856, 0.04799919, 0.08383317, 0.1778125, 0.4260609, 1.083526", \
                  "0.03727716, 0.04349384, 0.05749675, 0.09359142, 0.1877877, 0.4361953, 1.093728", \
                  "0.04819474, 0.05750249, 0.07747005, 0.1165034, 0.2108169, 0.4593856, 1.117018", \
                  "0.05884538, 0.07262995, 0.1024276, 0.160347, 0.264839, 0.5130981, 1.170698", \
                  "0.06372036, 0.08373702, 0.1273495, 0.2131945, 0.3678635, 0.6386614, 1.295101", \
                  "0.04772665, 0.07661625, 0.1396797, 0.264508, 0.4933747, 0.8891349, 1.58518");
        }
        rise_transition ("dicorel_delay_7x7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
          values ("0.02279323, 0.03080032, 0.05229136, 0.1087557, 0.2583649, 0.6549682, 1.705945", \
                  "0.02293854, 0.03088394, 0.05236644, 0.1086825, 0.258311, 0.6549488, 1.705955", \
                  "0.02677771, 0.03317152, 0.05254018, 0.1087314, 0.258353, 0.6549557, 1.705953", \
                  "0.0422051, 0.04886346, 0.06372931, 0.1112346, 0.2583474, 0.6549481, 1.705955", \
                  "0.06646763, 0.0768716, 0.09876895, 0.1404454, 0.2646565, 0.6549613, 1.70595", \
                  "0.1058627, 0.121648, 0.1556427, 0.2189817, 0.3310557, 0.6660366, 1.705955", \
                  "0.1757537, 0.1979635, 0.2473207, 0.3449643, 0.514133, 0.8084277, 1.720819");
        }
        fall_transition ("dicorel_delay_7x7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
          values ("0.02057879, 0.02731085, 0.04561662, 0.09364358, 0.2210208, 0.5585935, 1.45317", \
                  "0.02052105, 0.02741304, 0.04569526, 0.09368729, 0.2210337, 0.5585636, 1.453159", \
                  "0.02535265, 0.03059509, 0.04680318, 0.09374579, 0.220984, 0.5585964, 1.453172", \
                  "0.03759571, 0.04464433, 0.0599406, 0.09876592, 0.2210353, 0.5585696, 1.453162", \
                  "0.05935478, 0.06895834, 0.09022259, 0.1327369, 0.2340242, 0.5585753, 1.453164", \
                  "0.09826565, 0.1120679, 0.1420998, 0.2013741, 0.3132121, 0.5845685, 1.453165", \
                  "0.1706707, 0.1907278, 0.2339748, 0.3188108, 0.4755701, 0.7622197, 1.497841");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        cell_rise ("dicorel_delay_7x7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
          values ("0.03475725, 0.04065571, 0.05573225, 0.09485896, 0.1986716, 0.4730211, 1.199997", \
                  "0.03957505, 0.04555615, 0.06074279, 0.1003409, 0.2042269, 0.4786528, 1.205252", \
                  "0.05164155, 0.05755208, 0.072874, 0.112657, 0.216755, 0.4912966, 1.217961", \
                  "0.07657227, 0.08435825, 0.1017339, 0.1413614, 0.2454723, 0.5201489, 1.246902", \
                  "0.1144283, 0.1263916, 0.1531333, 0.206478, 0.3124114, 0.5868229, 1.313561", \
                  "0.1730912, 0.1906993, 0.2309215, 0.3131163, 0.4619662, 0.7418665, 1.467725", \
                  "0.2721459, 0.2970067, 0.3544809, 0.4754904, 0.7036414, 1.092068, 1.825609");
        }
        cell_fall ("dicorel_delay_7x7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
          values ("0.0296714, 0.03493445, 0.04844178, 0.08400947, 0.1778977, 0.4259295, 1.083486", \
                  "0.03349491, 0.03885751, 0.05271266, 0.08816104, 0.1820252, 0.4302419, 1.087691", \
                  "0.04076328, 0.04653456, 0.06062167, 0.09666499, 0.1907803, 0.4391284, 1.096639", \
                  "0.05144372, 0.0590859, 0.07648352, 0.1149339, 0.2094888, 0.4581236, 1.115773", \
                  "0.06236572, 0.07401311, 0.09928938, 0.1496667, 0.2522699, 0.5016231, 1.159638", \
                  "0.06530692, 0.08330585, 0.122044, 0.1970228, 0.3332928, 0.601207, 1.260423", \
                  "0.04516724, 0.07188476, 0.1298555, 0.242677, 0.4444639, 0.7962815, 1.49129");
        }
        rise_transition ("dicorel_delay_7x7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
          values ("0.03042329, 0.03846998, 0.06007616, 0.1166029, 0.2663891, 0.6632435, 1.714499", \
                  "0.0305317, 0.03851983, 0.06000781, 0.1164778, 0.2663167, 0.6632214, 1.714504", \
                  "0.03218971, 0.03940636, 0.05994643, 0.1165453, 0.2663736, 0.6632329, 1.714504", \
                  "0.04600358, 0.05207333, 0.06850705, 0.1183035, 0.2663565, 0.6632246, 1.714505", \
                  "0.07224354, 0.08180697, 0.1025967, 0.1444916, 0.2717696, 0.6632407, 1.714499", \
                  "0.1134864, 0.1285616, 0.1612117, 0.2229249, 0.3353286, 0.6735741, 1.714505", \
                  "0.1800042, 0.2025344, 0.2522791, 0.3496418, 0.5177284, 0.8131588, 1.728847");
        }
        fall_transition ("dicorel_delay_7x7_2") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132485, 0.00351048, 0.00930174, 0.0246469, 0.0653071, 0.173045");
          values ("0.02052119, 0.02729089, 0.04569833, 0.09373453, 0.2210243, 0.5585728, 1.453163", \
                  "0.02061017, 0.02743199, 0.04556762, 0.09374719, 0.22096, 0.5585954, 1.453172", \
                  "0.02288886, 0.02885133, 0.04616228, 0.09359097, 0.2210341, 0.5585853, 1.453167", \
                  "0.03214376, 0.03822463, 0.05398649, 0.09668292, 0.2210409, 0.558573, 1.453161", \
                  "0.05158653, 0.05898787, 0.07674164, 0.1182093, 0.2293183, 0.5585691, 1.453159", \
                  "0.08973783, 0.09932258, 0.1219041, 0.1711733, 0.2808098, 0.5757574, 1.453172", \
                  "0.1604956, 0.1739966, 0.2052792, 0.2710668, 0.4039145, 0.6916635, 1.484125");
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__dfrtp_4") {
    area : 28.7776;
    cell_leakage_power : 0.132744105;
    leakage_power () {
      when : "RESET_B&CLK&D&!Q";
      value : 0.13556448;
    }
    leakage_power () {
      when : "RESET_B&!CLK&!D&!Q";
      value : 0.1218618;
    }
    leakage_power () {
      when : "!RESET_B&CLK&!D&!Q";
      value : 0.11303838;
    }
    leakage_power () {
      when : "RESET_B&CLK&!D&Q";
      value : 0.15304698;
    }
    leakage_power () {
      when : "RESET_B&!CLK&D&Q";
      value : 0.14083758;
    }
    leakage_power () {
      when : "!RESET_B&CLK&D&!Q";
      value : 0.12829968;
    }
    leakage_power () {
      when : "RESET_B&!CLK&D&!Q";
      value : 0.1343538;
    }
    leakage_power () {
      when : "RESET_B&CLK&!D&!Q";
      value : 0.12030282;
    }
    leakage_power () {
      when : "!RESET_B&!CLK&!D&!Q";
      value : 0.11768904;
    }
    leakage_power () {
      when : "RESET_B&CLK&D&Q";
      value : 0.14800482;
    }
    leakage_power () {
      when : "RESET_B&!CLK&!D&Q";
      value : 0.14865426;
    }
    leakage_power () {
      when : "!RESET_B&!CLK&D&!Q";
      value : 0.13127562;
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
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.001745658333;
      rise_capacitance : 0.001808511111;
      fall_capacitance : 0.001682805556;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("dicorel_mpw_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.206, 0.834, 2.501");
        }
        fall_constraint ("dicorel_mpw_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.224, 0.834, 2.501");
        }
      }
    }
    pin ("D") {
      direction : "input";
      clock : "false";
      capacitance : 0.001959595278;
      rise_capacitance : 0.002060677778;
      fall_capacitance : 0.001858512778;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.072, 0.176, 0.235", \
                  "0.007, 0.1, 0.146", \
                  "-0.001, 0.089, 0.131");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.101, 0.299, 0.568", \
                  "0.005, 0.197, 0.461", \
                  "-0.054, 0.133, 0.394");
        }
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "early";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00559598, 0.0269596, 0.0729817", \
                  "0.0236644, 0.0389454, 0.0800488", \
                  "0.0637286, 0.0704983, 0.105247");
        }
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "late";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00648447, 0.0270271, 0.10335", \
                  "0.0219849, 0.0383096, 0.0973688", \
                  "0.0569724, 0.065796, 0.103616");
        }
        ocv_sigma_fall_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "early";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00748296, 0.0114994, 0.0301814", \
                  "0.0226132, 0.0248104, 0.0350799", \
                  "0.0588575, 0.0638906, 0.0687965");
        }
        ocv_sigma_fall_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "late";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00728297, 0.0113291, 0.0257874", \
                  "0.0224745, 0.0234889, 0.0355274", \
                  "0.0584038, 0.055735, 0.0618762");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.04, -0.132, -0.168", \
                  "0.015, -0.072, -0.105", \
                  "0.02, -0.066, -0.099");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.025, -0.201, -0.412", \
                  "0.071, -0.105, -0.328", \
                  "0.124, -0.046, -0.27");
        }
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "early";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00516998, 0.0261089, 0.101015", \
                  "0.0215489, 0.0385005, 0.0957166", \
                  "0.0550843, 0.0626142, 0.101613");
        }
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "late";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00411923, 0.0262061, 0.0724014", \
                  "0.0235541, 0.0377637, 0.0793416", \
                  "0.0620277, 0.0701154, 0.103043");
        }
        ocv_sigma_fall_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "early";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00404011, 0.00872858, 0.0272849", \
                  "0.0209667, 0.0201997, 0.0344002", \
                  "0.0552968, 0.0506323, 0.0567638");
        }
        ocv_sigma_fall_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "late";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00424448, 0.010379, 0.0329429", \
                  "0.021303, 0.0244697, 0.0356176", \
                  "0.0565418, 0.0617348, 0.0646361");
        }
      }
    }
    pin ("RESET_B") {
      direction : "input";
      clock : "false";
      capacitance : 0.003793003889;
      rise_capacitance : 0.003809877778;
      fall_capacitance : 0.00377613;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "recovery_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.203, -0.061, 0.344", \
                  "-0.334, -0.209, 0.149", \
                  "-0.427, -0.309, 0.022");
        }
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "early";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00700323, 0.0243608, 0.0698903", \
                  "0.0276045, 0.0407293, 0.085207", \
                  "0.069719, 0.0769522, 0.124945");
        }
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "late";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.00523817, 0.0264126, 0.0828318", \
                  "0.0232049, 0.0332013, 0.0848453", \
                  "0.0612459, 0.0705649, 0.106778");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "removal_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.273, 0.399, 0.63", \
                  "0.391, 0.515, 0.74", \
                  "0.481, 0.599, 0.818");
        }
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "early";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0112148, 0.0151431, 0.0391715", \
                  "0.0249621, 0.0280994, 0.0495802", \
                  "0.0622057, 0.0642819, 0.0766211");
        }
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "late";
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0134654, 0.015428, 0.0452476", \
                  "0.0304405, 0.0362728, 0.0574102", \
                  "0.0660674, 0.0711675, 0.0932129");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : "min_pulse_width";
        fall_constraint ("dicorel_mpw_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.321, 0.834, 2.501");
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
        cell_rise ("dicorel_delay_7x7_3") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00162138, 0.00525772, 0.0170495, 0.0552872, 0.179283, 0.58137");
          values ("0.375066, 0.3804148, 0.3952939, 0.431035, 0.5128469, 0.7300696, 1.409472", \
                  "0.3795079, 0.3849092, 0.3997348, 0.4355085, 0.5173184, 0.734523, 1.413927", \
                  "0.3899028, 0.3953353, 0.4103146, 0.4460389, 0.5278555, 0.7450749, 1.424476", \
                  "0.4138854, 0.4193283, 0.4343218, 0.4701275, 0.5518975, 0.7691032, 1.448503", \
                  "0.45756, 0.463011, 0.4780646, 0.5138501, 0.5956144, 0.8128118, 1.492223", \
                  "0.515429, 0.5208927, 0.5359365, 0.5716936, 0.6534802, 0.8706763, 1.550109", \
                  "0.581201, 0.5866698, 0.6017087, 0.6375101, 0.7192711, 0.9364497, 1.615901");
        }
        cell_fall ("dicorel_delay_7x7_3") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00162138, 0.00525772, 0.0170495, 0.0552872, 0.179283, 0.58137");
          values ("0.4579564, 0.4628383, 0.4763817, 0.5086708, 0.5768149, 0.7204271, 1.091545", \
                  "0.4623587, 0.4673061, 0.4807871, 0.5131153, 0.5812286, 0.7248417, 1.095957", \
                  "0.4726101, 0.4775789, 0.4912272, 0.523503, 0.5916493, 0.7352552, 1.106373", \
                  "0.4961736, 0.5011521, 0.5148468, 0.5471978, 0.6152791, 0.758883, 1.129999", \
                  "0.5384019, 0.5433941, 0.5571113, 0.5894598, 0.6575483, 0.801151, 1.17226", \
                  "0.5936048, 0.5985973, 0.6123191, 0.6446402, 0.7127569, 0.8563571, 1.227457", \
                  "0.6543107, 0.6593009, 0.6730231, 0.7053692, 0.7734578, 0.9170392, 1.288136");
        }
        rise_transition ("dicorel_delay_7x7_3") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00162138, 0.00525772, 0.0170495, 0.0552872, 0.179283, 0.58137");
          values ("0.04249453, 0.04681663, 0.05863303, 0.08857415, 0.1737172, 0.4622287, 1.438337", \
                  "0.04250363, 0.04668457, 0.05913746, 0.08872221, 0.1737569, 0.462209, 1.438327", \
                  "0.04251498, 0.04681654, 0.05866433, 0.08846428, 0.1736975, 0.4622346, 1.438339", \
                  "0.04251783, 0.04681612, 0.05911841, 0.0886425, 0.1737615, 0.4622243, 1.438327", \
                  "0.042508, 0.04682152, 0.05908305, 0.08860354, 0.1737568, 0.4622293, 1.438331", \
                  "0.04253454, 0.04673224, 0.05903952, 0.08864207, 0.1737556, 0.4622394, 1.438336", \
                  "0.04257844, 0.04687, 0.05922277, 0.08876055, 0.1738115, 0.4622294, 1.438328");
        }
        fall_transition ("dicorel_delay_7x7_3") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00162138, 0.00525772, 0.0170495, 0.0552872, 0.179283, 0.58137");
          values ("0.05294482, 0.05585336, 0.06437631, 0.08507314, 0.1342545, 0.2683112, 0.7212973", \
                  "0.05294307, 0.05581022, 0.0643123, 0.08506239, 0.1341993, 0.2683716, 0.7212991", \
                  "0.05294664, 0.05585387, 0.06437172, 0.08511325, 0.1342305, 0.2682844, 0.7212898", \
                  "0.05294701, 0.0558552, 0.06433436, 0.08505929, 0.1341897, 0.2683647, 0.7212922", \
                  "0.05295399, 0.05582331, 0.06432999, 0.0850748, 0.1341897, 0.2683719, 0.721298", \
                  "0.05296453, 0.05586625, 0.06426453, 0.08505679, 0.1342514, 0.2683614, 0.7213026", \
                  "0.05299316, 0.05590197, 0.06437992, 0.08508038, 0.1342129, 0.2683662, 0.7212919");
        }
        ocv_sigma_cell_rise ("dicorel_sigma_delay_7x7_2") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00162138, 0.00525772, 0.0170495, 0.0552872, 0.179283, 0.58137");
          values ("0.0159517, 0.0160882, 0.0164604, 0.0172739, 0.0184222, 0.019461, 0.0216271", \
                  "0.0159605, 0.0160969, 0.0164653, 0.0172757, 0.0184209, 0.0194544, 0.0216133", \
                  "0.0159987, 0.0161345, 0.0163184, 0.0173083, 0.0184422, 0.0194641, 0.0215997", \
                  "0.0162212, 0.0163528, 0.0167223, 0.0175, 0.018596, 0.0195818, 0.0216469", \
                  "0.018594, 0.0187041, 0.0190125, 0.019649, 0.0205576, 0.0213562, 0.0230646", \
                  "0.029209, 0.0292707, 0.0294275, 0.0297807, 0.0302802, 0.0306826, 0.0315819", \
                  "0.0574094, 0.0574324, 0.0574897, 0.0575971, 0.0577394, 0.0578014, 0.0579458");
        }
        ocv_sigma_cell_fall ("dicorel_sigma_delay_7x7_2") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00162138, 0.00525772, 0.0170495, 0.0552872, 0.179283, 0.58137");
          values ("0.0101377, 0.0102062, 0.0104013, 0.010922, 0.0119453, 0.0138182, 0.0194589", \
                  "0.0102531, 0.010328, 0.0105248, 0.0110367, 0.0120513, 0.0139183, 0.0195449", \
                  "0.0105512, 0.0106237, 0.0103181, 0.0113331, 0.0123305, 0.0141731, 0.0197599", \
                  "0.0115596, 0.0116289, 0.0118152, 0.012289, 0.0132315, 0.0150047, 0.0204518", \
                  "0.0164206, 0.0164735, 0.0166139, 0.0169699, 0.0177076, 0.0191686, 0.0239384", \
                  "0.0296876, 0.029722, 0.0298126, 0.030041, 0.0305128, 0.03151, 0.0350035", \
                  "0.0591655, 0.0591884, 0.0592406, 0.0593799, 0.0596688, 0.060315, 0.0626356");
        }
        ocv_sigma_rise_transition ("dicorel_sigma_delay_7x7_2") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00162138, 0.00525772, 0.0170495, 0.0552872, 0.179283, 0.58137");
          values ("0.00192497, 0.00197806, 0.00214512, 0.00240448, 0.00243131, 0.00353688, 0.0107475", \
                  "0.00192478, 0.00198777, 0.00214237, 0.00240324, 0.0024355, 0.00353622, 0.0107478", \
                  "0.00192519, 0.00198066, 0.00185147, 0.00240312, 0.0024358, 0.00353877, 0.0107492", \
                  "0.00192343, 0.00198653, 0.00212211, 0.00241014, 0.00243057, 0.00353587, 0.0107484", \
                  "0.00192415, 0.0019845, 0.0021316, 0.00239348, 0.00244239, 0.00353733, 0.0107488", \
                  "0.00192284, 0.00198496, 0.00214963, 0.00240085, 0.00244413, 0.0035384, 0.0107495", \
                  "0.00191184, 0.0019772, 0.00213295, 0.00239588, 0.00242978, 0.00353892, 0.0107484");
        }
        ocv_sigma_fall_transition ("dicorel_sigma_delay_7x7_2") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00162138, 0.00525772, 0.0170495, 0.0552872, 0.179283, 0.58137");
          values ("0.0015942, 0.00160844, 0.00165979, 0.00190402, 0.00246466, 0.00501097, 0.0168113", \
                  "0.00159559, 0.00160882, 0.00168424, 0.00193307, 0.00246519, 0.00500825, 0.0168125", \
                  "0.00159485, 0.00160911, 0.00143367, 0.00190042, 0.00245621, 0.00500941, 0.0168092", \
                  "0.00159462, 0.00160848, 0.00168915, 0.00193584, 0.00245763, 0.00501151, 0.0168094", \
                  "0.00159583, 0.0016051, 0.00168523, 0.00192693, 0.00245408, 0.00501186, 0.0168123", \
                  "0.00159555, 0.00160736, 0.0016914, 0.00191945, 0.00246262, 0.0050076, 0.01681", \
                  "0.00159707, 0.0016126, 0.00166739, 0.00190948, 0.00245507, 0.0050156, 0.0168101");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : "clear";
        timing_sense : "positive_unate";
        cell_fall ("dicorel_delay_7x7_3") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00162138, 0.00525772, 0.0170495, 0.0552872, 0.179283, 0.58137");
          values ("0.2679326, 0.2729562, 0.2862928, 0.3197327, 0.3908351, 0.5252764, 0.8853955", \
                  "0.2728683, 0.2779704, 0.2917758, 0.3252546, 0.3963427, 0.5306565, 0.8907776", \
                  "0.2848037, 0.2899467, 0.303917, 0.3373938, 0.4085245, 0.5424639, 0.9025933", \
                  "0.3134378, 0.3186015, 0.3326692, 0.3661596, 0.437193, 0.5700084, 0.9301797", \
                  "0.3822294, 0.387397, 0.4015141, 0.4349627, 0.5047687, 0.634507, 0.9947354", \
                  "0.544778, 0.5499388, 0.5641678, 0.5972844, 0.6569759, 0.7816433, 1.142035", \
                  "0.823444, 0.8275862, 0.8387429, 0.8652961, 0.9203364, 1.045209, 1.406255");
        }
        fall_transition ("dicorel_delay_7x7_3") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00162138, 0.00525772, 0.0170495, 0.0552872, 0.179283, 0.58137");
          values ("0.05579749, 0.05881187, 0.06764439, 0.08902898, 0.1354231, 0.2500778, 0.706431", \
                  "0.05583754, 0.05879808, 0.06742112, 0.08905945, 0.1353503, 0.2498628, 0.7064275", \
                  "0.05589629, 0.05886863, 0.06764225, 0.08899829, 0.1350239, 0.2495519, 0.7064155", \
                  "0.05610354, 0.05904381, 0.06771849, 0.08920837, 0.1340715, 0.2484429, 0.7063616", \
                  "0.05659712, 0.0595135, 0.06822344, 0.09005013, 0.1303452, 0.2453115, 0.7062058", \
                  "0.06050365, 0.06330872, 0.07086133, 0.08547058, 0.1168795, 0.2399955, 0.7059312", \
                  "0.05316875, 0.0547612, 0.05995762, 0.07347136, 0.1119453, 0.2412759, 0.7066498");
        }
        ocv_sigma_cell_fall ("dicorel_sigma_delay_7x7_2") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00162138, 0.00525772, 0.0170495, 0.0552872, 0.179283, 0.58137");
          values ("0.00813631, 0.00822317, 0.00844466, 0.00900991, 0.0100129, 0.00996796, 0.0164338", \
                  "0.00819097, 0.00827969, 0.00851064, 0.00908219, 0.0100712, 0.00999153, 0.0164453", \
                  "0.0083223, 0.00841013, 0.00890969, 0.00921163, 0.0101518, 0.0100635, 0.0164793", \
                  "0.00864684, 0.00873252, 0.00896124, 0.00952296, 0.0102999, 0.0102371, 0.0165679", \
                  "0.00944983, 0.00952413, 0.00973425, 0.0103321, 0.010471, 0.0106355, 0.0167538", \
                  "0.0121491, 0.0121923, 0.0122676, 0.0120587, 0.0114928, 0.0122545, 0.0176584", \
                  "0.022687, 0.0226738, 0.0227235, 0.0229716, 0.023295, 0.023652, 0.0265848");
        }
        ocv_sigma_fall_transition ("dicorel_sigma_delay_7x7_2") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00162138, 0.00525772, 0.0170495, 0.0552872, 0.179283, 0.58137");
          values ("0.00169677, 0.00170622, 0.00174476, 0.00208527, 0.00171953, 0.00423856, 0.0169678", \
                  "0.00170286, 0.00170833, 0.00175788, 0.00206262, 0.00169995, 0.00423747, 0.0169694", \
                  "0.00171255, 0.00171478, 0.00179563, 0.00208196, 0.00171759, 0.00423689, 0.01697", \
                  "0.00173326, 0.00173516, 0.00179031, 0.00206207, 0.0018383, 0.00426653, 0.0169776", \
                  "0.00175743, 0.00175866, 0.00182032, 0.00179947, 0.0024692, 0.0043591, 0.0170027", \
                  "0.000942348, 0.000968501, 0.00149574, 0.00374274, 0.00469204, 0.00461264, 0.0170438", \
                  "0.0151514, 0.0146451, 0.0131516, 0.00957158, 0.00397155, 0.00477248, 0.0170364");
        }
      }
    }
  }
}
