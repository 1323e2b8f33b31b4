/* made by make reference CELLS="sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dfrtp_4" CORNERS="hot" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma reference -cells "sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dfrtp_4" -full_corners "hot") */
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

  lu_table_template ("dicorel_sigma_constraint_3x3_1") {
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

  lu_table_template ("dicorel_sigma_delay_7x7_1") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
  }

  lu_table_template ("dicorel_delay_7x7_2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    index_2 ("0.0005, 0.00143024, 0.00409116, 0.0117027, 0.0334752, 0.0957551, 0.273905");
  }

  lu_table_template ("dicorel_delay_7x7_3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    index_2 ("0.0005, 0.0014201, 0.00403337, 0.0114556, 0.0325362, 0.0924093, 0.262461");
  }

  lu_table_template ("dicorel_delay_7x7_4") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    index_2 ("0.0005, 0.00143288, 0.0041063, 0.0117677, 0.0337234, 0.0966433, 0.276957");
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
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "early";
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.0126931, 0.150939, 0.378378", \
                  "0.151131, 0.255372, 0.421585", \
                  "0.303247, 0.350595, 0.509173");
        }
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "late";
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.0117752, 0.151032, 0.317452", \
                  "0.14472, 0.196661, 0.324736", \
                  "0.289353, 0.327391, 0.393603");
        }
        ocv_sigma_fall_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "early";
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.0264751, 0.054104, 0.10413", \
                  "0.156203, 0.166564, 0.177253", \
                  "0.31065, 0.30916, 0.325789");
        }
        ocv_sigma_fall_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "late";
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.0252855, 0.0554921, 0.0969958", \
                  "0.142623, 0.135678, 0.154173", \
                  "0.281058, 0.27193, 0.266439");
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
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "early";
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.0062565, 0.150619, 0.316081", \
                  "0.141371, 0.197109, 0.32236", \
                  "0.275366, 0.316832, 0.391598");
        }
        ocv_sigma_rise_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "late";
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.0069133, 0.149207, 0.375616", \
                  "0.150089, 0.247443, 0.418471", \
                  "0.30371, 0.343437, 0.489556");
        }
        ocv_sigma_fall_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "early";
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.00866713, 0.0520607, 0.10082", \
                  "0.129755, 0.120061, 0.140964", \
                  "0.24948, 0.236939, 0.228769");
        }
        ocv_sigma_fall_constraint ("dicorel_sigma_constraint_3x3_1") {
          sigma_type : "late";
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.0111247, 0.0522975, 0.104911", \
                  "0.147446, 0.159459, 0.16184", \
                  "0.289501, 0.285511, 0.284702");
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
          values ("0.4922645, 0.5063567, 0.544104, 0.6501185, 0.9476521, 1.788385, 4.174593", \
                  "0.5009161, 0.5150761, 0.5531405, 0.6592479, 0.9567879, 1.797523, 4.183732", \
                  "0.5251087, 0.5392983, 0.5775793, 0.683679, 0.9812089, 1.821947, 4.208158", \
                  "0.5937383, 0.6079364, 0.6462822, 0.7523961, 1.049935, 1.890674, 4.276886", \
                  "0.7560615, 0.7702354, 0.8086443, 0.9147705, 1.212299, 2.053041, 4.439255", \
                  "1.082239, 1.096422, 1.134803, 1.240905, 1.538427, 2.37919, 4.765421", \
                  "1.732543, 1.746768, 1.785097, 1.891181, 2.188694, 3.029503, 5.41578");
        }
        cell_fall ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
          values ("0.5528141, 0.5608678, 0.5780369, 0.6157522, 0.7047096, 0.9464142, 1.622954", \
                  "0.5617458, 0.5698537, 0.5872732, 0.6249558, 0.7138099, 0.95555, 1.632652", \
                  "0.5861196, 0.5942158, 0.6116889, 0.6490943, 0.7377294, 0.9795575, 1.658095", \
                  "0.6534702, 0.6615188, 0.6789954, 0.7162307, 0.8047085, 1.046664, 1.72828", \
                  "0.8133742, 0.8214197, 0.839021, 0.8762736, 0.9647964, 1.206805, 1.892338", \
                  "1.134855, 1.142919, 1.160504, 1.197862, 1.286434, 1.528452, 2.215384", \
                  "1.775654, 1.783778, 1.801362, 1.838712, 1.92729, 2.169308, 2.856276");
        }
        rise_transition ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
          values ("0.04188921, 0.05864338, 0.1072897, 0.2479613, 0.6493551, 1.791676, 5.038875", \
                  "0.04188218, 0.0586596, 0.1073813, 0.2479925, 0.649349, 1.791685, 5.038828", \
                  "0.04186574, 0.05864572, 0.1073795, 0.2479819, 0.6493568, 1.791683, 5.038554", \
                  "0.04188933, 0.05866106, 0.1074048, 0.2479933, 0.6493511, 1.791684, 5.038702", \
                  "0.04188288, 0.05867055, 0.1073506, 0.2479404, 0.6493673, 1.79168, 5.038587", \
                  "0.04193071, 0.05865908, 0.1073155, 0.2479459, 0.6493704, 1.791678, 5.038587", \
                  "0.04205814, 0.05879175, 0.1074804, 0.248, 0.6493842, 1.791678, 5.038587");
        }
        fall_transition ("dicorel_delay_7x7_1") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
          values ("0.02619513, 0.03164373, 0.04564931, 0.08088515, 0.1846398, 0.4955425, 1.388327", \
                  "0.0262046, 0.03169304, 0.0452339, 0.08097396, 0.184623, 0.4955259, 1.388337", \
                  "0.02621554, 0.0316807, 0.04525753, 0.08090785, 0.1846434, 0.4955154, 1.388332", \
                  "0.02620639, 0.03164191, 0.04551166, 0.08099636, 0.1846031, 0.4955381, 1.388332", \
                  "0.0262274, 0.03172256, 0.04574078, 0.0809885, 0.1846117, 0.4955264, 1.38834", \
                  "0.02625108, 0.0317141, 0.04561906, 0.08085209, 0.1846366, 0.4955426, 1.388333", \
                  "0.02626311, 0.03170359, 0.04558221, 0.08101471, 0.18465, 0.4955386, 1.38834");
        }
        ocv_sigma_cell_rise ("dicorel_sigma_delay_7x7_1") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
          values ("0.0202627, 0.0203107, 0.0204469, 0.0215027, 0.0284365, 0.0592384, 0.158242", \
                  "0.0204984, 0.0205436, 0.020682, 0.0217432, 0.0285722, 0.0592425, 0.158181", \
                  "0.0212069, 0.0212451, 0.0237488, 0.024994, 0.0289275, 0.0592643, 0.15803", \
                  "0.0237148, 0.0237308, 0.0263408, 0.0274834, 0.0303488, 0.0595336, 0.157665", \
                  "0.0418861, 0.0418472, 0.0417455, 0.0417798, 0.0443999, 0.0658077, 0.157785", \
                  "0.105851, 0.105779, 0.105572, 0.105123, 0.104883, 0.112133, 0.175794", \
                  "0.290036, 0.289952, 0.289711, 0.289072, 0.287649, 0.286568, 0.306922");
        }
        ocv_sigma_cell_fall ("dicorel_sigma_delay_7x7_1") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
          values ("0.0151938, 0.0152484, 0.0153838, 0.0158082, 0.017842, 0.0283251, 0.0668122", \
                  "0.0154272, 0.0154851, 0.0156304, 0.0160476, 0.0180114, 0.0283586, 0.0667624", \
                  "0.0162262, 0.016277, 0.0189755, 0.0193605, 0.0185509, 0.0285112, 0.0666534", \
                  "0.0189787, 0.0190122, 0.021973, 0.0222814, 0.0206406, 0.0293799, 0.0664863", \
                  "0.0380704, 0.0380673, 0.0380583, 0.0379696, 0.0379812, 0.0415185, 0.0696996", \
                  "0.102903, 0.102877, 0.102813, 0.102559, 0.101838, 0.101025, 0.10986", \
                  "0.286973, 0.286939, 0.286855, 0.286547, 0.285568, 0.283097, 0.280124");
        }
        ocv_sigma_rise_transition ("dicorel_sigma_delay_7x7_1") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
          values ("0.00141556, 0.00215585, 0.00428628, 0.0101973, 0.0269081, 0.0744718, 0.209533", \
                  "0.0014141, 0.00215286, 0.00427736, 0.0102019, 0.0269072, 0.0744437, 0.209522", \
                  "0.00141394, 0.0021547, 0.00439812, 0.0105042, 0.0269067, 0.0744351, 0.209511", \
                  "0.00141353, 0.00214775, 0.00439658, 0.0105041, 0.0269067, 0.0744361, 0.209556", \
                  "0.00141343, 0.00215165, 0.00427436, 0.0102012, 0.0269071, 0.0744354, 0.209448", \
                  "0.00141172, 0.00215041, 0.00428213, 0.0101973, 0.0269113, 0.0744362, 0.209447", \
                  "0.00140225, 0.00214672, 0.00427876, 0.0102024, 0.0269102, 0.0744349, 0.209447");
        }
        ocv_sigma_fall_transition ("dicorel_sigma_delay_7x7_1") {
          sigma_type : "early_and_late";
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224");
          values ("0.000775747, 0.000930299, 0.00151606, 0.00367102, 0.0105923, 0.0301812, 0.084846", \
                  "0.000777517, 0.000920343, 0.00152003, 0.00367071, 0.0105948, 0.030176, 0.0848463", \
                  "0.000777191, 0.000921674, 0.00136442, 0.00336794, 0.0105973, 0.0301767, 0.0848462", \
                  "0.000778896, 0.000930793, 0.0013721, 0.00336519, 0.010591, 0.0301786, 0.0848445", \
                  "0.00078021, 0.000922218, 0.00150266, 0.00367847, 0.0105903, 0.0301806, 0.084846", \
                  "0.000782116, 0.000930282, 0.00151213, 0.00366536, 0.0105886, 0.03018, 0.0848466", \
                  "0.000782322, 0.00093352, 0.00149647, 0.00365595, 0.0105903, 0.0301798, 0.0848473");
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
    cell_leakage_power : 0.0002636370845;
    leakage_power () {
      when : "!A&B";
      value : 1.4432896e-07;
    }
    leakage_power () {
      when : "A&B";
      value : 0.0007906448;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.2212448e-07;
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
      capacitance : 0.001994175312;
      rise_capacitance : 0.00206365625;
      fall_capacitance : 0.001924694375;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : "input";
      clock : "false";
      capacitance : 0.002016745312;
      rise_capacitance : 0.00210784375;
      fall_capacitance : 0.001925646875;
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
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00143024, 0.00409116, 0.0117027, 0.0334752, 0.0957551, 0.273905");
          values ("0.05189519, 0.06582926, 0.1038447, 0.210793, 0.5158117, 1.38707, 3.878768", \
                  "0.0610113, 0.07511162, 0.1137205, 0.2216463, 0.5270586, 1.398579, 3.89028", \
                  "0.09025428, 0.1039814, 0.1426236, 0.2513065, 0.5576907, 1.429702, 3.92172", \
                  "0.1757998, 0.1903286, 0.2282393, 0.3363845, 0.643399, 1.516408, 4.009", \
                  "0.378284, 0.4065016, 0.4662829, 0.5813847, 0.8873858, 1.760949, 4.254527", \
                  "0.844623, 0.901852, 1.020255, 1.23097, 1.581252, 2.453015, 4.94689", \
                  "1.932315, 2.055205, 2.301967, 2.724276, 3.384872, 4.411354, 6.901452");
        }
        cell_fall ("dicorel_delay_7x7_2") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00143024, 0.00409116, 0.0117027, 0.0334752, 0.0957551, 0.273905");
          values ("0.02818319, 0.03477236, 0.0529546, 0.1056113, 0.2561491, 0.6866474, 1.91803", \
                  "0.03572738, 0.04247282, 0.0610104, 0.1138377, 0.2644417, 0.6949652, 1.926357", \
                  "0.05656549, 0.06433527, 0.08330543, 0.1363305, 0.2870619, 0.7176427, 1.949055", \
                  "0.0957269, 0.1094879, 0.1398732, 0.1997772, 0.3504714, 0.7810842, 2.012517", \
                  "0.1618729, 0.1873678, 0.2423148, 0.3464296, 0.5304403, 0.9601473, 2.191286", \
                  "0.2579818, 0.3085552, 0.4140453, 0.6054541, 0.9282943, 1.468452, 2.696281", \
                  "0.328266, 0.436844, 0.6552858, 1.030701, 1.628389, 2.577229, 4.129552");
        }
        rise_transition ("dicorel_delay_7x7_2") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00143024, 0.00409116, 0.0117027, 0.0334752, 0.0957551, 0.273905");
          values ("0.04401935, 0.06173446, 0.112474, 0.2572609, 0.6716158, 1.856996, 5.247778", \
                  "0.04404407, 0.06176122, 0.1123617, 0.2572663, 0.6716254, 1.856992, 5.247782", \
                  "0.04406474, 0.06172193, 0.1124806, 0.2572191, 0.6716221, 1.856989, 5.247781", \
                  "0.05554443, 0.06887105, 0.1135558, 0.2572736, 0.6716173, 1.856996, 5.247781", \
                  "0.1096748, 0.1250443, 0.1589757, 0.2694959, 0.6716243, 1.856992, 5.24778", \
                  "0.2329068, 0.2589033, 0.3155309, 0.4245242, 0.7192166, 1.856987, 5.247779", \
                  "0.5330696, 0.5754665, 0.6692901, 0.8515998, 1.176896, 2.003094, 5.247782");
        }
        fall_transition ("dicorel_delay_7x7_2") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00143024, 0.00409116, 0.0117027, 0.0334752, 0.0957551, 0.273905");
          values ("0.02188943, 0.0301927, 0.05444403, 0.1226096, 0.3181247, 0.8776011, 2.478081", \
                  "0.02199375, 0.03030652, 0.05435742, 0.1225579, 0.3181454, 0.8776117, 2.478088", \
                  "0.0275562, 0.0339715, 0.05541891, 0.1225491, 0.3181455, 0.8776117, 2.478088", \
                  "0.04922581, 0.05796165, 0.07868673, 0.1314945, 0.3181212, 0.8776167, 2.478088", \
                  "0.09767409, 0.1116557, 0.1429857, 0.2065349, 0.3517336, 0.8776161, 2.478088", \
                  "0.212327, 0.2350218, 0.284983, 0.3840265, 0.5711325, 0.9811494, 2.478087", \
                  "0.4999456, 0.538125, 0.6188335, 0.7755675, 1.068038, 1.606303, 2.774235");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        cell_rise ("dicorel_delay_7x7_2") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00143024, 0.00409116, 0.0117027, 0.0334752, 0.0957551, 0.273905");
          values ("0.06751904, 0.08105113, 0.1183813, 0.2252485, 0.5305397, 1.40222, 3.894319", \
                  "0.07751585, 0.09119095, 0.1291207, 0.2365814, 0.5420427, 1.413863, 3.905934", \
                  "0.1071593, 0.1208334, 0.1591142, 0.2671206, 0.5730369, 1.44506, 3.937308", \
                  "0.1938375, 0.2073471, 0.2454715, 0.3534064, 0.6597125, 1.53221, 4.024731", \
                  "0.4148068, 0.4372851, 0.4886671, 0.5991329, 0.904983, 1.777761, 4.270737", \
                  "0.9212369, 0.9655513, 1.065542, 1.258791, 1.59958, 2.471137, 4.96412", \
                  "2.100753, 2.192846, 2.397059, 2.780755, 3.415837, 4.430224, 6.919998");
        }
        cell_fall ("dicorel_delay_7x7_2") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00143024, 0.00409116, 0.0117027, 0.0334752, 0.0957551, 0.273905");
          values ("0.03272468, 0.03925134, 0.05733228, 0.1099846, 0.2605054, 0.6909967, 1.922377", \
                  "0.04087308, 0.04751819, 0.06591368, 0.1185588, 0.2691358, 0.6996474, 1.931035", \
                  "0.06094015, 0.06814237, 0.08702956, 0.139999, 0.2906881, 0.7212511, 1.952658", \
                  "0.103508, 0.1144274, 0.1400277, 0.1978648, 0.3490777, 0.7798786, 2.011377", \
                  "0.1837319, 0.2039341, 0.2488261, 0.3372292, 0.5118215, 0.9443157, 2.176396", \
                  "0.3197726, 0.361001, 0.4493343, 0.6126727, 0.8917465, 1.402349, 2.639779", \
                  "0.4951417, 0.5876351, 0.7780341, 1.109136, 1.633451, 2.461658, 3.930253");
        }
        rise_transition ("dicorel_delay_7x7_2") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00143024, 0.00409116, 0.0117027, 0.0334752, 0.0957551, 0.273905");
          values ("0.05530343, 0.07309233, 0.1240946, 0.269287, 0.6841538, 1.870045, 5.261321", \
                  "0.05530594, 0.07309187, 0.1240056, 0.2692384, 0.6841379, 1.870047, 5.261329", \
                  "0.05520882, 0.07310724, 0.1241036, 0.269265, 0.6841297, 1.87005, 5.261328", \
                  "0.06034281, 0.07596438, 0.1241572, 0.2692871, 0.68415, 1.870051, 5.261329", \
                  "0.1091315, 0.1245734, 0.1600177, 0.2781915, 0.6841473, 1.870047, 5.261328", \
                  "0.2256395, 0.2530415, 0.3119954, 0.4234195, 0.7272667, 1.870045, 5.261328", \
                  "0.5007093, 0.550238, 0.6543538, 0.8454366, 1.175544, 2.011284, 5.261329");
        }
        fall_transition ("dicorel_delay_7x7_2") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00143024, 0.00409116, 0.0117027, 0.0334752, 0.0957551, 0.273905");
          values ("0.02194184, 0.03017126, 0.05417346, 0.1226217, 0.3181423, 0.8776154, 2.478089", \
                  "0.02202136, 0.03030893, 0.05440687, 0.1226592, 0.31809, 0.8776134, 2.478087", \
                  "0.0244539, 0.03207265, 0.05473851, 0.1226629, 0.3181137, 0.8776162, 2.478088", \
                  "0.038992, 0.04698373, 0.0683786, 0.1277822, 0.3181381, 0.8776168, 2.478089", \
                  "0.07567348, 0.08728385, 0.1144571, 0.1755045, 0.3388109, 0.8775997, 2.478085", \
                  "0.1632259, 0.1820539, 0.2241941, 0.3088179, 0.4839609, 0.942829, 2.478094", \
                  "0.3871483, 0.4178703, 0.4853196, 0.6170252, 0.8637878, 1.362165, 2.666384");
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__sdfxtp_1") {
    area : 26.2752;
    cell_leakage_power : 0.0032313325;
    leakage_power () {
      when : "CLK&D&!SCD&!SCE&!Q";
      value : 0.004431904;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&SCE&!Q";
      value : 0.002937488;
    }
    leakage_power () {
      when : "CLK&!D&SCD&!SCE&!Q";
      value : 0.002392512;
    }
    leakage_power () {
      when : "!CLK&!D&!SCD&!SCE&!Q";
      value : 0.0033436;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&!SCE&Q";
      value : 0.001893568;
    }
    leakage_power () {
      when : "CLK&D&!SCD&SCE&Q";
      value : 0.00243856;
    }
    leakage_power () {
      when : "CLK&D&SCD&!SCE&Q";
      value : 0.003931856;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&!SCE&Q";
      value : 0.00298184;
    }
    leakage_power () {
      when : "CLK&D&!SCD&SCE&!Q";
      value : 0.002937856;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&!SCE&!Q";
      value : 0.002392512;
    }
    leakage_power () {
      when : "CLK&!D&SCD&SCE&!Q";
      value : 0.00389056;
    }
    leakage_power () {
      when : "!CLK&!D&!SCD&SCE&!Q";
      value : 0.003887872;
    }
    leakage_power () {
      when : "CLK&D&SCD&SCE&!Q";
      value : 0.00443288;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&SCE&!Q";
      value : 0.003888224;
    }
    leakage_power () {
      when : "CLK&D&SCD&!SCE&!Q";
      value : 0.004431904;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&!SCE&!Q";
      value : 0.0033436;
    }
    leakage_power () {
      when : "CLK&!D&SCD&!SCE&Q";
      value : 0.001893568;
    }
    leakage_power () {
      when : "CLK&D&SCD&SCE&Q";
      value : 0.003933008;
    }
    leakage_power () {
      when : "CLK&D&!SCD&!SCE&Q";
      value : 0.003931856;
    }
    leakage_power () {
      when : "!CLK&D&SCD&!SCE&Q";
      value : 0.00298184;
    }
    leakage_power () {
      when : "CLK&!D&!SCD&SCE&Q";
      value : 0.002438208;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&SCE&Q";
      value : 0.002440848;
    }
    leakage_power () {
      when : "CLK&!D&SCD&SCE&Q";
      value : 0.003390688;
    }
    leakage_power () {
      when : "!CLK&D&SCD&SCE&Q";
      value : 0.002982992;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&!SCE&!Q";
      value : 0.003932496;
    }
    leakage_power () {
      when : "!CLK&!D&!SCD&SCE&Q";
      value : 0.002938096;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&!SCE&Q";
      value : 0.002393104;
    }
    leakage_power () {
      when : "!CLK&!D&!SCD&!SCE&Q";
      value : 0.002393104;
    }
    leakage_power () {
      when : "!CLK&D&SCD&!SCE&!Q";
      value : 0.003932496;
    }
    leakage_power () {
      when : "!CLK&!D&SCD&SCE&!Q";
      value : 0.003391504;
    }
    leakage_power () {
      when : "!CLK&D&!SCD&SCE&Q";
      value : 0.002938448;
    }
    leakage_power () {
      when : "!CLK&D&SCD&SCE&!Q";
      value : 0.003933648;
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
      next_state : "((D&!SCE)|(SCD&SCE))";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.001527787187;
      rise_capacitance : 0.001570675;
      fall_capacitance : 0.001484899375;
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
          values ("0.594, 4.167, 8.334");
        }
      }
    }
    pin ("D") {
      direction : "input";
      clock : "false";
      capacitance : 0.001426060312;
      rise_capacitance : 0.00145339375;
      fall_capacitance : 0.001398726875;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.264, 1.058, 1.572", \
                  "-0.208, 0.542, 1.027", \
                  "-0.437, 0.298, 0.776");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.542, 1.908, 3.123", \
                  "-0.174, 1.178, 2.383", \
                  "-0.603, 0.75, 1.945");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("-0.132, -0.862, -1.297", \
                  "0.265, -0.455, -0.908", \
                  "0.49, -0.222, -0.674");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("-0.135, -1.273, -2.163", \
                  "0.412, -0.908, -2.006", \
                  "0.807, -0.528, -1.648");
        }
      }
    }
    pin ("SCD") {
      direction : "input";
      clock : "false";
      capacitance : 0.00156201625;
      rise_capacitance : 0.00160679375;
      fall_capacitance : 0.00151723875;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.296, 1.104, 1.666", \
                  "-0.18, 0.609, 1.149", \
                  "-0.41, 0.374, 0.91");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.671, 2.002, 3.223", \
                  "-0.047, 1.276, 2.488", \
                  "-0.473, 0.854, 2.059");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("-0.161, -0.931, -1.443", \
                  "0.238, -0.536, -1.056", \
                  "0.465, -0.308, -0.829");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("-0.18, -1.381, -2.375", \
                  "0.31, -0.989, -2.125", \
                  "0.692, -0.622, -1.776");
        }
      }
    }
    pin ("SCE") {
      direction : "input";
      clock : "false";
      capacitance : 0.003196522812;
      rise_capacitance : 0.00329369375;
      fall_capacitance : 0.003099351875;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.662, 1.256, 1.617", \
                  "-0.055, 0.584, 1.084", \
                  "-0.413, 0.345, 0.84");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.559, 1.879, 3.067", \
                  "-0.048, 1.23, 2.326", \
                  "-0.279, 0.998, 2.013");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("-0.142, -0.807, -1.162", \
                  "0.31, -0.305, -0.66", \
                  "0.699, 0.083, -0.27");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("-0.145, -1.316, -2.277", \
                  "0.402, -0.881, -1.989", \
                  "0.79, -0.5, -1.614");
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
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.0014201, 0.00403337, 0.0114556, 0.0325362, 0.0924093, 0.262461");
          values ("0.4920337, 0.5061009, 0.5437866, 0.6495954, 0.9464467, 1.784921, 4.163591", \
                  "0.5006435, 0.5147841, 0.552792, 0.6586829, 0.9555476, 1.794024, 4.172613", \
                  "0.524693, 0.5388631, 0.5770854, 0.6829657, 0.9798209, 1.818299, 4.196969", \
                  "0.5930686, 0.6072451, 0.6455359, 0.7514416, 1.048308, 1.886786, 4.265458", \
                  "0.7562262, 0.7704079, 0.808754, 0.9146778, 1.211525, 2.050007, 4.428684", \
                  "1.082806, 1.096973, 1.135301, 1.241214, 1.538061, 2.376559, 4.755249", \
                  "1.730993, 1.745194, 1.783492, 1.889367, 2.186197, 3.024733, 5.403463");
        }
        cell_fall ("dicorel_delay_7x7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.0014201, 0.00403337, 0.0114556, 0.0325362, 0.0924093, 0.262461");
          values ("0.5529724, 0.5594984, 0.5731816, 0.607687, 0.7003244, 0.9431571, 1.617638", \
                  "0.5582167, 0.5651566, 0.5803394, 0.617281, 0.7097056, 0.9523085, 1.627253", \
                  "0.5774155, 0.5853477, 0.6031853, 0.642974, 0.7342891, 0.976387, 1.652832", \
                  "0.6483056, 0.6566347, 0.6747922, 0.7131946, 0.802313, 1.043785, 1.72328", \
                  "0.813229, 0.8212582, 0.8387809, 0.8757854, 0.9637882, 1.205017, 1.888394", \
                  "1.1349, 1.142945, 1.160472, 1.197697, 1.285994, 1.527356, 2.212119", \
                  "1.775174, 1.783267, 1.800806, 1.838035, 1.92637, 2.16773, 2.852528");
        }
        rise_transition ("dicorel_delay_7x7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.0014201, 0.00403337, 0.0114556, 0.0325362, 0.0924093, 0.262461");
          values ("0.04148162, 0.05823796, 0.1068568, 0.2472799, 0.6478367, 1.787117, 5.024081", \
                  "0.04146371, 0.05826354, 0.1069443, 0.2473306, 0.6478141, 1.787114, 5.024036", \
                  "0.04147887, 0.05825786, 0.1069367, 0.2473288, 0.6478219, 1.787109, 5.023778", \
                  "0.04148067, 0.05824081, 0.1069737, 0.2473315, 0.6478196, 1.787115, 5.023854", \
                  "0.04147897, 0.05827285, 0.1069233, 0.2472868, 0.6478388, 1.787115, 5.02376", \
                  "0.04153309, 0.05829605, 0.1069528, 0.2472819, 0.6478464, 1.787118, 5.023759", \
                  "0.04163181, 0.05836479, 0.1069774, 0.2472933, 0.6478206, 1.787107, 5.023759");
        }
        fall_transition ("dicorel_delay_7x7_3") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.0014201, 0.00403337, 0.0114556, 0.0325362, 0.0924093, 0.262461");
          values ("0.02598277, 0.03144556, 0.04525195, 0.08066262, 0.1841304, 0.4942317, 1.38422", \
                  "0.02596153, 0.03145075, 0.04538488, 0.08052463, 0.1841375, 0.4942528, 1.384221", \
                  "0.02595907, 0.03145868, 0.04514172, 0.08051185, 0.1841054, 0.4942489, 1.384231", \
                  "0.02597303, 0.03144067, 0.04532194, 0.08051569, 0.1841402, 0.4942491, 1.384218", \
                  "0.02598065, 0.03147343, 0.04547619, 0.08067544, 0.1840884, 0.4942485, 1.38422", \
                  "0.02599955, 0.03142059, 0.04502979, 0.08050649, 0.1841454, 0.4942512, 1.384213", \
                  "0.02602037, 0.03150466, 0.04543121, 0.08067444, 0.1841361, 0.4942251, 1.38422");
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__edfxtp_1") {
    area : 30.0288;
    cell_leakage_power : 0.0031364;
    leakage_power () {
      when : "CLK&!D&DE&Q";
      value : 0.002994768;
    }
    leakage_power () {
      when : "CLK&D&!DE&Q";
      value : 0.004487776;
    }
    leakage_power () {
      when : "!CLK&D&DE&Q";
      value : 0.004081184;
    }
    leakage_power () {
      when : "CLK&D&DE&!Q";
      value : 0.004028592;
    }
    leakage_power () {
      when : "CLK&!D&!DE&!Q";
      value : 0.001987056;
    }
    leakage_power () {
      when : "!CLK&!D&DE&!Q";
      value : 0.002531456;
    }
    leakage_power () {
      when : "CLK&D&!DE&!Q";
      value : 0.001987408;
    }
    leakage_power () {
      when : "CLK&!D&DE&!Q";
      value : 0.002531952;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&!Q";
      value : 0.001986608;
    }
    leakage_power () {
      when : "!CLK&D&!DE&!Q";
      value : 0.00198696;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&Q";
      value : 0.002993968;
    }
    leakage_power () {
      when : "CLK&!D&!DE&Q";
      value : 0.003945536;
    }
    leakage_power () {
      when : "CLK&D&DE&Q";
      value : 0.005032672;
    }
    leakage_power () {
      when : "!CLK&D&!DE&Q";
      value : 0.003536112;
    }
    leakage_power () {
      when : "!CLK&!D&DE&Q";
      value : 0.002543136;
    }
    leakage_power () {
      when : "!CLK&D&DE&!Q";
      value : 0.003527216;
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
      next_state : "((IQ&!DE)|(D&DE))";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.00152805125;
      rise_capacitance : 0.00156965625;
      fall_capacitance : 0.00148644625;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("dicorel_mpw_3_1") {
          index_1 ("0.01, 2.5, 5");
          values ("0.588, 4.167, 8.334");
        }
        fall_constraint ("dicorel_mpw_3_1") {
          index_1 ("0.01, 2.5, 5");
          values ("0.753, 4.167, 8.334");
        }
      }
    }
    pin ("D") {
      direction : "input";
      clock : "false";
      capacitance : 0.001497534062;
      rise_capacitance : 0.00152944375;
      fall_capacitance : 0.001465624375;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.208, 1.034, 1.563", \
                  "-0.203, 0.598, 1.114", \
                  "-0.437, 0.357, 0.87");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.81, 2.187, 3.459", \
                  "-0.004, 1.367, 2.643", \
                  "-0.479, 0.895, 2.159");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("-0.178, -0.972, -1.464", \
                  "0.233, -0.562, -1.072", \
                  "0.474, -0.317, -0.828");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("-0.533, -1.913, -3.168", \
                  "0.155, -1.21, -2.454", \
                  "0.591, -0.778, -2.018");
        }
      }
    }
    pin ("DE") {
      direction : "input";
      clock : "false";
      capacitance : 0.002979283125;
      rise_capacitance : 0.00309993125;
      fall_capacitance : 0.002858635;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.857, 1.439, 1.776", \
                  "0.045, 0.627, 1.134", \
                  "-0.424, 0.363, 0.901");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("0.579, 1.918, 3.146", \
                  "-0.078, 1.201, 2.419", \
                  "-0.319, 0.935, 1.977");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("-0.196, -0.987, -1.53", \
                  "0.205, -0.524, -0.86", \
                  "0.501, -0.084, -0.423");
        }
        fall_constraint ("dicorel_constraint_3x3_1") {
          index_1 ("0.01, 2.5, 5");
          index_2 ("0.01, 2.5, 5");
          values ("-0.324, -1.58, -2.57", \
                  "0.143, -1.166, -2.157", \
                  "0.585, -0.753, -1.914");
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
        cell_rise ("dicorel_delay_7x7_4") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00143288, 0.0041063, 0.0117677, 0.0337234, 0.0966433, 0.276957");
          values ("0.5877067, 0.6044184, 0.6470405, 0.7617365, 1.075942, 1.95759, 4.480383", \
                  "0.5963191, 0.6131397, 0.6560674, 0.7708308, 1.085036, 1.966685, 4.489478", \
                  "0.6201412, 0.6369919, 0.680127, 0.7948705, 1.10907, 1.990719, 4.513514", \
                  "0.6868566, 0.7037212, 0.7469562, 0.8617099, 1.1759, 2.057542, 4.580331", \
                  "0.8520893, 0.8689602, 0.912271, 1.027045, 1.341218, 2.222859, 4.745633", \
                  "1.186945, 1.203813, 1.247117, 1.361886, 1.676059, 2.557728, 5.080496", \
                  "1.855757, 1.872661, 1.915968, 2.03072, 2.344896, 3.226617, 5.749408");
        }
        cell_fall ("dicorel_delay_7x7_4") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00143288, 0.0041063, 0.0117677, 0.0337234, 0.0966433, 0.276957");
          values ("0.6299496, 0.650562, 0.6942816, 0.7807879, 0.9418606, 1.236581, 1.963535", \
                  "0.6384874, 0.6592512, 0.7032398, 0.7898373, 0.9511143, 1.246692, 1.972747", \
                  "0.6620864, 0.6828843, 0.7270568, 0.8136048, 0.9752828, 1.270677, 1.996712", \
                  "0.7304477, 0.7512524, 0.7955018, 0.8820781, 1.041862, 1.337431, 2.067543", \
                  "0.8936662, 0.9144692, 0.9587587, 1.045316, 1.205181, 1.50108, 2.234125", \
                  "1.226829, 1.247628, 1.291898, 1.378539, 1.539088, 1.835034, 2.569253", \
                  "1.896043, 1.916991, 1.961436, 2.048134, 2.208622, 2.504568, 3.238785");
        }
        rise_transition ("dicorel_delay_7x7_4") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00143288, 0.0041063, 0.0117677, 0.0337234, 0.0966433, 0.276957");
          values ("0.05238751, 0.06994362, 0.1203559, 0.2662584, 0.6790254, 1.871665, 5.30365", \
                  "0.05237717, 0.06997854, 0.1202479, 0.2662818, 0.6790457, 1.871668, 5.303704", \
                  "0.05238695, 0.06998765, 0.1202412, 0.2662718, 0.6790344, 1.871662, 5.303929", \
                  "0.05237662, 0.06998979, 0.1203428, 0.266277, 0.6790353, 1.871689, 5.303556", \
                  "0.05238756, 0.0699809, 0.1203868, 0.266221, 0.6790365, 1.871686, 5.303593", \
                  "0.05241955, 0.07000684, 0.1203804, 0.2662314, 0.6790279, 1.871681, 5.303577", \
                  "0.0525012, 0.07006477, 0.1204607, 0.2662771, 0.6790461, 1.871678, 5.303577");
        }
        fall_transition ("dicorel_delay_7x7_4") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00143288, 0.0041063, 0.0117677, 0.0337234, 0.0966433, 0.276957");
          values ("0.08354093, 0.09539543, 0.1234617, 0.1853224, 0.2965939, 0.5733078, 1.47764", \
                  "0.0835403, 0.09540241, 0.1234156, 0.1852935, 0.2966303, 0.5730657, 1.477632", \
                  "0.08353877, 0.09540284, 0.1234248, 0.1853062, 0.2966173, 0.5730756, 1.477633", \
                  "0.08352322, 0.09537897, 0.1234601, 0.1852728, 0.2966279, 0.5730719, 1.477473", \
                  "0.08355802, 0.09541566, 0.1234946, 0.1853397, 0.2966205, 0.5730526, 1.477319", \
                  "0.08386448, 0.09572003, 0.1237516, 0.1856233, 0.2968323, 0.5731262, 1.477287", \
                  "0.08474254, 0.09651927, 0.124418, 0.1859136, 0.2968119, 0.5731665, 1.477316");
        }
      }
    }
  }
}
