/* Written by char/char.tcl from signoff/peerrail.toml, corner slow_1p08V_125C_vddl1p20 */
library (peerrail_slow_1p08V_125C_vddl1p20) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C_vddl1p20) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C_vddl1p20;
  voltage_map (VDD, 1.08);
  voltage_map (VDDL, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1, 6, 20");
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1, 6, 20");
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
  }
  cell (fill2h_1) {
    area : 3.6288;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    leakage_power () {
      value : 0;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (decap2h_8) {
    area : 29.0304;
    cell_leakage_power : 573.677;
    dont_touch : true;
    dont_use : true;
    is_decap_cell : true;
    leakage_power () {
      value : 573.677;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (vddl_tap2h) {
    area : 43.5456;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_tap_cell : true;
    leakage_power () {
      value : 0;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (ls_mdcvs_en_x1) {
    area : 97.9776;
    cell_leakage_power : 12056.5;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.24, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 20164.5;
      when : "A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3274.87;
      when : "A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 484.823;
      when : "A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 215.875;
      when : "A & !EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 20108.5;
      when : "!A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3423.88;
      when : "!A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 399.137;
      when : "!A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 154.263;
      when : "!A & !EN";
      related_pg_pin : VDDL;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
      std_cell_main_rail : true;
    }
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0669301;
      rise_capacitance : 0.0669311;
      fall_capacitance : 0.0669292;
      max_transition : 20.0;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0113088;
      rise_capacitance : 0.0114719;
      fall_capacitance : 0.0111458;
      max_transition : 20.0;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      level_shifter_enable_pin : true;
    }
    pin (Y) {
      direction : output;
      function : "A | !EN";
      max_capacitance : 0.08;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("3.15137, 4.6632, 6.99157, 11.0697, 17.6631, 27.9318", \
    "3.18086, 4.65839, 6.94833, 11.013, 17.6448, 27.9693", \
    "1.2885, 2.83485, 5.2348, 9.34018, 16.0551, 26.5477", \
    "-5.19458, -3.6647, -1.3185, 2.81418, 9.49214, 21.4977");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("2.40351, 4.02328, 6.38843, 10.1682, 15.8329, 24.1106", \
    "2.39817, 4.03165, 6.41576, 10.2199, 15.8936, 24.1495", \
    "2.58471, 4.25896, 6.64197, 10.419, 16.1148, 24.4189", \
    "2.58801, 4.2254, 6.6215, 10.3916, 17.1462, 26.6712");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("45.1337, 46.1945, 47.3381, 48.7934, 50.6181, 52.9354", \
    "42.9681, 44.0029, 45.1216, 46.5548, 48.3637, 50.6704", \
    "42.3088, 43.3444, 44.4631, 45.8961, 47.7055, 50.012", \
    "40.9458, 41.9815, 43.1007, 44.534, 46.3431, 48.6508");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("4.24826, 4.54881, 4.85601, 5.28674, 5.94107, 6.97051", \
    "4.24984, 4.54794, 4.85556, 5.28456, 5.94171, 6.97128", \
    "4.2508, 4.54885, 4.85594, 5.28682, 5.94543, 6.97053", \
    "4.25122, 4.54432, 4.85545, 5.28605, 5.93967, 6.96495");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.362342, 0.524351, 0.788523, 1.30896, 2.34089, 4.39698", \
    "0.752693, 0.918845, 1.1779, 1.69427, 2.72526, 4.78382", \
    "2.02559, 2.43713, 2.986, 3.82358, 5.02648, 7.06129", \
    "4.58826, 5.23522, 6.12635, 7.5708, 9.80695, 13.0698");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.308268, 0.518171, 0.867825, 1.56736, 2.9664, 5.76338", \
    "0.390845, 0.55752, 0.874568, 1.56861, 2.96685, 5.76507", \
    "0.978787, 1.31572, 1.73501, 2.334, 3.35846, 5.81808", \
    "1.78869, 2.3493, 3.09766, 4.26002, 5.94367, 8.23274");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0729847, 0.0873277, 0.108702, 0.151126, 0.235799, 0.405395", \
    "0.173342, 0.239869, 0.318031, 0.426259, 0.57472, 0.784925", \
    "-0.148546, 0.082835, 0.35979, 0.741827, 1.24242, 1.88086", \
    "-1.77419, -1.32539, -0.762967, 0.0534133, 1.1739, 2.64059");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.029131, 0.043995, 0.07097, 0.128382, 0.244827, 0.478847", \
    "0.151045, 0.180737, 0.217945, 0.275584, 0.368765, 0.54276", \
    "0.669009, 0.757619, 0.863076, 1.00752, 1.20194, 1.47435", \
    "1.64283, 1.86987, 2.1417, 2.50564, 2.9616, 3.52662");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0277697, 0.0278587, 0.0279615, 0.0280583, 0.0280678, 0.0279939", \
    "0.0280876, 0.0281297, 0.0281707, 0.0282194, 0.028244, 0.0282326", \
    "0.0288347, 0.0288568, 0.0288836, 0.0289139, 0.0289284, 0.0289295", \
    "0.0326171, 0.0326255, 0.0326265, 0.0326854, 0.0327116, 0.0326948");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0353784, 0.0353276, 0.0352869, 0.0352513, 0.0352322, 0.0352489", \
    "0.032035, 0.031945, 0.0318635, 0.0317911, 0.0317461, 0.031747", \
    "0.0321305, 0.03204, 0.0319586, 0.0318859, 0.0318406, 0.0318417", \
    "0.0329344, 0.0328437, 0.0327627, 0.0326895, 0.0326442, 0.0326414");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-0.0101104, -0.0101104, -0.0101104, -0.0101104, -0.0101103, -0.0101103", \
    "-0.00843703, -0.00843712, -0.00843716, -0.0084372, -0.00843723, -0.00843725", \
    "0.0171744, 0.0171752, 0.0171757, 0.0171758, 0.0171757, 0.0171749", \
    "0.0982659, 0.0982646, 0.098285, 0.0982898, 0.0982891, 0.0982895");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0931617, 0.0931618, 0.0931619, 0.0931619, 0.093162, 0.093162", \
    "0.0952258, 0.0952257, 0.0952257, 0.0952258, 0.0952257, 0.0952257", \
    "0.12212, 0.12212, 0.12212, 0.12212, 0.12212, 0.12212", \
    "0.206154, 0.206154, 0.206154, 0.206154, 0.206154, 0.206154");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00990036, 0.00996238, 0.0100234, 0.0100774, 0.0101078, 0.0100936", \
    "0.00971579, 0.00970447, 0.00969914, 0.00970354, 0.00972207, 0.009736", \
    "0.0116003, 0.0114398, 0.0112524, 0.0110073, 0.0107034, 0.0103781", \
    "0.0180992, 0.0177104, 0.0172271, 0.016552, 0.0156872, 0.0146388");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.000132979, 0.00018378, 0.000210655, 0.000230632, 0.000242594, 0.000247551", \
    "-2.2156e-05, 2.74231e-05, 8.34577e-05, 0.000141275, 0.000188897, 0.000213725", \
    "0.00171125, 0.00154236, 0.00135978, 0.00114928, 0.000941497, 0.000755781", \
    "0.00836673, 0.0079581, 0.00742106, 0.00664504, 0.00565897, 0.00456438");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0018293, 0.0018294, 0.00182946, 0.00182939, 0.00182945, 0.00182949", \
    "0.00157052, 0.00157066, 0.00157069, 0.00157058, 0.00157057, 0.00157053", \
    "0.00144459, 0.00144459, 0.00144457, 0.00144442, 0.00144399, 0.00144389", \
    "0.00143347, 0.00143325, 0.00143293, 0.00143245, 0.00143179, 0.00143133");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0497759, 0.0497752, 0.0497761, 0.0497855, 0.0497869, 0.0497795", \
    "0.0497861, 0.049785, 0.0497792, 0.0497824, 0.0497944, 0.0497887", \
    "0.0497739, 0.0497732, 0.049772, 0.0497657, 0.0497792, 0.049776", \
    "0.0497419, 0.0497415, 0.0497401, 0.0497343, 0.049746, 0.049744");
        }
      }
    }
  }
  cell (ls_dcvs_x1) {
    area : 54.432;
    cell_leakage_power : 689.882;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.66, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 365.791;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 248.332;
      when : "A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 708.878;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 56.7631;
      when : "!A";
      related_pg_pin : VDDL;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
      std_cell_main_rail : true;
    }
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00358691;
      rise_capacitance : 0.0035868;
      fall_capacitance : 0.00358702;
      max_transition : 20.0;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.08;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.100525, 0.116035, 0.139612, 0.184246, 0.271117, 0.443868", \
    "0.382701, 0.405292, 0.431468, 0.476223, 0.562626, 0.735172", \
    "1.57773, 1.60738, 1.63771, 1.68294, 1.76762, 1.93826", \
    "4.1708, 4.20317, 4.2356, 4.28197, 4.36591, 4.53501");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.030593, 0.04871, 0.078635, 0.138685, 0.260868, 0.507369", \
    "0.067901, 0.075045, 0.093356, 0.144473, 0.262847, 0.508108", \
    "0.105455, 0.107273, 0.115673, 0.155041, 0.266332, 0.509573", \
    "0.12037, 0.12131, 0.12745, 0.16231, 0.26912, 0.51061");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.283168, 0.302771, 0.328506, 0.371353, 0.448108, 0.59597", \
    "0.428075, 0.44784, 0.473761, 0.516893, 0.594133, 0.742869", \
    "0.648416, 0.671119, 0.70092, 0.75044, 0.838423, 1.00419", \
    "0.802953, 0.828603, 0.862503, 0.919173, 1.02069, 1.21376");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.047772, 0.062023, 0.084301, 0.12894, 0.222022, 0.415487", \
    "0.048309, 0.062657, 0.085066, 0.129926, 0.223439, 0.417337", \
    "0.056671, 0.073219, 0.098801, 0.149436, 0.252564, 0.458571", \
    "0.0651, 0.08418, 0.11374, 0.17245, 0.29304, 0.53579");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00950547, 0.00954042, 0.00958641, 0.00963473, 0.00967321, 0.0096907", \
    "0.0193552, 0.0191898, 0.0190972, 0.0190509, 0.0190518, 0.0190724", \
    "0.0623833, 0.0620357, 0.0617698, 0.0615279, 0.0613268, 0.0611787", \
    "0.151153, 0.150788, 0.150474, 0.150156, 0.149853, 0.149563");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0102193, 0.0102782, 0.0103578, 0.0104482, 0.0105162, 0.0105523", \
    "0.0110161, 0.0110713, 0.0111447, 0.0112281, 0.011294, 0.0113336", \
    "0.0194368, 0.0194774, 0.0195378, 0.0196145, 0.0196853, 0.019738", \
    "0.0496357, 0.0496611, 0.049708, 0.0497753, 0.049846, 0.0499014");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-0.000553299, -0.000553299, -0.000553308, -0.000553345, -0.000553366, -0.000553377", \
    "0.000295054, 0.000295165, 0.000295176, 0.000295161, 0.000295158, 0.000295151", \
    "0.00736356, 0.00736351, 0.00736343, 0.0073631, 0.00736311, 0.00736302", \
    "0.0285075, 0.0285081, 0.028508, 0.0285075, 0.0285079, 0.0285079");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00479641, 0.0047964, 0.00479639, 0.00479639, 0.00479639, 0.00479638", \
    "0.00567243, 0.00567236, 0.00567231, 0.00567221, 0.0056723, 0.00567216", \
    "0.0126781, 0.0126782, 0.0126783, 0.012678, 0.0126776, 0.0126774", \
    "0.0337318, 0.033732, 0.0337321, 0.0337327, 0.0337334, 0.0337325");
        }
      }
    }
  }
}
