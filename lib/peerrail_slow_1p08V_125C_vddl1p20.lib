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
    variable_1 : input_net_transition;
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
    area : 123.379;
    cell_leakage_power : 12193.9;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.21, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 21002.7;
      when : "A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2986.25;
      when : "A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 791.116;
      when : "A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 216.363;
      when : "A & !EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 21079.3;
      when : "!A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1985.98;
      when : "!A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 591.342;
      when : "!A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 122.594;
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
      capacitance : 0.0502684;
      rise_capacitance : 0.0502703;
      fall_capacitance : 0.0502665;
      max_transition : 20.0;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0146459;
      rise_capacitance : 0.0149569;
      fall_capacitance : 0.0143349;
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
          values ("4.54155, 6.75357, 10.2091, 16.8615, 29.5689, 52.8712", \
    "4.31516, 6.53209, 10.0104, 16.6905, 29.4224, 52.7284", \
    "2.37557, 4.45524, 7.94429, 14.6405, 27.3902, 50.7324", \
    "-4.30838, -2.03307, 1.51124, 7.93497, 20.8022, 44.1809");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("3.2071, 5.6262, 9.58865, 17.2764, 31.454, 55.187", \
    "3.2174, 5.63464, 9.59319, 17.2795, 31.4576, 55.187", \
    "3.11503, 5.4975, 9.55946, 17.3028, 31.4708, 55.1989", \
    "3.35269, 5.78904, 9.5625, 17.1317, 31.3721, 55.3112");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("240.201, 245.793, 251.801, 259.327, 268.467, 279.618", \
    "238.086, 243.675, 249.675, 257.202, 266.339, 277.488", \
    "237.349, 242.939, 248.941, 256.462, 265.6, 276.752", \
    "235.345, 240.931, 246.929, 254.456, 263.593, 274.744");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("17.0796, 19.501, 21.7151, 24.1474, 27.1549, 31.4605", \
    "17.0404, 19.5281, 21.7203, 24.1498, 27.1576, 31.4515", \
    "17.0328, 19.5281, 21.7149, 24.1481, 27.1428, 31.4585", \
    "17.0617, 19.5211, 21.7186, 24.1486, 27.1408, 31.4586");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.296352, 0.457074, 0.718201, 1.23465, 2.26284, 4.31593", \
    "0.653747, 0.846021, 1.10579, 1.62317, 2.65415, 4.71054", \
    "1.58587, 2.09073, 2.72242, 3.63911, 4.90658, 6.95312", \
    "3.2047, 4.04285, 5.12857, 6.80019, 9.26176, 12.7153");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.252669, 0.462061, 0.811028, 1.50951, 2.90598, 5.70008", \
    "0.384884, 0.527814, 0.825942, 1.51007, 2.90612, 5.7001", \
    "0.984219, 1.35328, 1.78565, 2.38034, 3.35411, 5.76633", \
    "1.78312, 2.445, 3.28085, 4.5115, 6.19973, 8.42945");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.101328, 0.13423, 0.187698, 0.293898, 0.506426, 0.932885", \
    "0.275871, 0.370637, 0.48127, 0.64083, 0.87785, 1.307", \
    "0.343283, 0.645416, 0.997635, 1.47995, 2.11998, 2.97484", \
    "-0.261317, 0.328633, 1.04274, 2.05769, 3.43754, 5.254");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.048933, 0.090997, 0.162142, 0.305023, 0.592123, 1.1694", \
    "0.171489, 0.221946, 0.289314, 0.402848, 0.634079, 1.17388", \
    "0.667451, 0.810942, 0.970254, 1.18893, 1.50639, 2.01225", \
    "1.53435, 1.88473, 2.27344, 2.77447, 3.40607, 4.2413");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0337981, 0.0338206, 0.0338207, 0.0338028, 0.0337743, 0.0337408", \
    "0.0337458, 0.0337705, 0.0337861, 0.0337926, 0.0337809, 0.0337553", \
    "0.0337623, 0.0337788, 0.0337928, 0.0338045, 0.0338068, 0.0337919", \
    "0.0340237, 0.0340423, 0.0340479, 0.0340566, 0.0340601, 0.0340591");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0382159, 0.0380575, 0.0378833, 0.0376674, 0.0374233, 0.0371857", \
    "0.037602, 0.0374434, 0.0372681, 0.0370479, 0.0368021, 0.0365675", \
    "0.0375826, 0.0374232, 0.0372454, 0.0370283, 0.0367843, 0.0365446", \
    "0.0376326, 0.0374734, 0.0372999, 0.0370803, 0.0368366, 0.0365972");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-0.0043202, -0.00432019, -0.00432011, -0.00432009, -0.00432009, -0.00432008", \
    "-0.00086253, -0.000862625, -0.000862748, -0.000862885, -0.000862902, -0.000862868", \
    "0.0329425, 0.0329427, 0.0329425, 0.0329424, 0.0329423, 0.0329422", \
    "0.1433, 0.143318, 0.143317, 0.143319, 0.14332, 0.14332");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0718787, 0.0718787, 0.0718788, 0.0718788, 0.0718788, 0.0718786", \
    "0.0762279, 0.0762279, 0.0762279, 0.0762279, 0.0762279, 0.0762278", \
    "0.114877, 0.114877, 0.114877, 0.114877, 0.114877, 0.114877", \
    "0.231571, 0.231571, 0.231571, 0.231571, 0.231571, 0.231571");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0114022, 0.0114648, 0.011504, 0.0115265, 0.0115223, 0.0114974", \
    "0.0109918, 0.0109884, 0.0110009, 0.0110288, 0.0110579, 0.0110694", \
    "0.0122194, 0.0120646, 0.0118914, 0.0116748, 0.0114344, 0.0112288", \
    "0.0166703, 0.016379, 0.0160077, 0.0154619, 0.0147321, 0.0138448");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.000819206, 0.000891229, 0.000930133, 0.000954544, 0.000967777, 0.000974445", \
    "0.000575718, 0.000642545, 0.000722885, 0.000808061, 0.000874761, 0.000916739", \
    "0.00179899, 0.00163758, 0.0014787, 0.00131491, 0.00118288, 0.00109435", \
    "0.00643861, 0.00607631, 0.00561484, 0.00496588, 0.00417436, 0.00334815");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00127014, 0.00127017, 0.00127019, 0.0012702, 0.00127018, 0.00127041", \
    "0.000925881, 0.000925883, 0.000925838, 0.000925728, 0.000925575, 0.000925494", \
    "0.000774073, 0.000773987, 0.000773832, 0.000773653, 0.000773399, 0.00077317", \
    "0.000726845, 0.000726544, 0.000726393, 0.000726128, 0.000725779, 0.000725384");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0365876, 0.0365905, 0.036588, 0.0365855, 0.0365843, 0.0365841", \
    "0.0365885, 0.0365997, 0.0365988, 0.0365971, 0.036596, 0.0365956", \
    "0.0365813, 0.0365886, 0.0365882, 0.0365872, 0.0365863, 0.0365862", \
    "0.036565, 0.0365673, 0.0365674, 0.0365659, 0.0365651, 0.0365649");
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
