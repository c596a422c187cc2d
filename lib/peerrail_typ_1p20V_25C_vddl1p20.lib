/* Written by char/char.tcl from signoff/peerrail.toml, corner typ_1p20V_25C_vddl1p20 */
library (peerrail_typ_1p20V_25C_vddl1p20) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C_vddl1p20) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C_vddl1p20;
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 2296.18;
    dont_touch : true;
    dont_use : true;
    is_decap_cell : true;
    leakage_power () {
      value : 2296.18;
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
    cell_leakage_power : 1772.33;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.21, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 1890.94;
      when : "A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 245.604;
      when : "A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 128.16;
      when : "A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.4195;
      when : "A & !EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 1881.69;
      when : "!A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2711.08;
      when : "!A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 92.0592;
      when : "!A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 114.38;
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
      capacitance : 0.052831;
      rise_capacitance : 0.0528262;
      fall_capacitance : 0.0528359;
      max_transition : 20.0;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0148228;
      rise_capacitance : 0.0152667;
      fall_capacitance : 0.0143789;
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
          values ("2.1568, 3.17874, 4.78024, 7.8725, 13.82, 24.8751", \
    "1.97259, 2.98806, 4.59498, 7.70367, 13.6708, 24.7369", \
    "0.246706, 1.27602, 2.8145, 5.94816, 11.9278, 23.0088", \
    "-5.60074, -4.55963, -2.92975, 0.207333, 6.07836, 17.2646");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("1.4425, 2.56105, 4.40988, 8.02499, 14.7794, 26.374", \
    "1.44495, 2.56513, 4.41355, 8.02849, 14.7819, 26.3744", \
    "1.49871, 2.54927, 4.37497, 8.01705, 14.8246, 26.3864", \
    "1.52424, 2.64238, 4.49314, 8.06379, 14.7705, 26.4091");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("107.18, 109.37, 111.69, 114.619, 118.249, 122.772", \
    "106.814, 109.005, 111.324, 114.25, 117.879, 122.402", \
    "105.614, 107.805, 110.125, 113.052, 116.682, 121.205", \
    "103.41, 105.6, 107.919, 110.846, 114.474, 118.998");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("6.5096, 7.354, 8.1318, 9.0894, 10.3873, 12.2378", \
    "6.5079, 7.353, 8.1311, 9.0885, 10.3866, 12.2364", \
    "6.5069, 7.3514, 8.1311, 9.0906, 10.387, 12.2372", \
    "6.5047, 7.3478, 8.1339, 9.0939, 10.3856, 12.2387");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.201713, 0.301659, 0.464542, 0.785575, 1.42274, 2.69336", \
    "0.508471, 0.662367, 0.849356, 1.16725, 1.80299, 3.07428", \
    "1.34648, 1.6877, 2.13812, 2.83395, 3.84927, 5.27396", \
    "3.09061, 3.63772, 4.35655, 5.4926, 7.25811, 9.90764");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.159699, 0.291088, 0.510309, 0.949253, 1.82676, 3.58154", \
    "0.302499, 0.413684, 0.574733, 0.95952, 1.82663, 3.58215", \
    "0.693529, 0.977456, 1.3384, 1.86346, 2.58998, 3.91747", \
    "1.28592, 1.74542, 2.33996, 3.26962, 4.67023, 6.64385");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0714487, 0.0907347, 0.119568, 0.176521, 0.290208, 0.517949", \
    "0.161985, 0.23924, 0.328033, 0.45108, 0.623717, 0.877435", \
    "-0.022013, 0.205407, 0.477562, 0.85939, 1.3722, 2.04576", \
    "-1.08633, -0.659777, -0.135007, 0.626513, 1.68861, 3.11901");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.031999, 0.051835, 0.088196, 0.165258, 0.320415, 0.631512", \
    "0.147862, 0.184623, 0.23022, 0.303033, 0.424938, 0.674988", \
    "0.555432, 0.674891, 0.807638, 0.984496, 1.22172, 1.56101", \
    "1.26239, 1.53866, 1.85483, 2.27204, 2.79807, 3.46031");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0553324, 0.0553883, 0.0554178, 0.0554196, 0.0553885, 0.0553433", \
    "0.0552869, 0.0553226, 0.0553613, 0.0553971, 0.0554095, 0.0553924", \
    "0.0554586, 0.0554786, 0.0555003, 0.0555275, 0.0555461, 0.0555544", \
    "0.0562332, 0.0562521, 0.0562718, 0.0562807, 0.0562888, 0.0562942");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0605424, 0.0604276, 0.0603081, 0.0601658, 0.0600245, 0.0599091", \
    "0.0602377, 0.0601183, 0.0599965, 0.059858, 0.0597172, 0.0596015", \
    "0.0599115, 0.0597945, 0.0596702, 0.0595287, 0.0593876, 0.0592716", \
    "0.0597741, 0.0596565, 0.0595351, 0.0593938, 0.0592535, 0.059138");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-0.00475461, -0.00475464, -0.00475464, -0.00475459, -0.00475457, -0.00475454", \
    "-0.000490132, -0.000489845, -0.000489821, -0.00048999, -0.000490315, -0.000490457", \
    "0.0393055, 0.0393075, 0.0393081, 0.0393082, 0.039308, 0.0393078", \
    "0.170968, 0.170955, 0.170966, 0.170977, 0.170978, 0.170979");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0753842, 0.0753843, 0.0753844, 0.0753844, 0.0753844, 0.0753844", \
    "0.0811362, 0.0811362, 0.0811362, 0.0811362, 0.0811362, 0.0811362", \
    "0.127984, 0.127984, 0.127984, 0.127984, 0.127984, 0.127984", \
    "0.267655, 0.267654, 0.267654, 0.267655, 0.267655, 0.267655");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0107179, 0.0108109, 0.0108951, 0.0109643, 0.0110013, 0.0109841", \
    "0.0106289, 0.0105715, 0.0105236, 0.0104925, 0.0104883, 0.0104886", \
    "0.0139316, 0.0136422, 0.013294, 0.012829, 0.0122597, 0.0116268", \
    "0.0243222, 0.0238197, 0.0231621, 0.0221639, 0.0207515, 0.0189428");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00295346, 0.00307251, 0.00314526, 0.00319269, 0.00321965, 0.00323395", \
    "0.00290848, 0.00292767, 0.00297848, 0.00305635, 0.00313316, 0.00318714", \
    "0.00649508, 0.00615597, 0.00576888, 0.00529554, 0.00480592, 0.00437299", \
    "0.0179564, 0.0173626, 0.0165629, 0.0153481, 0.0136938, 0.0117275");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00181194, 0.0018119, 0.00181187, 0.00181189, 0.00181184, 0.00181175", \
    "0.0013888, 0.00138893, 0.00138888, 0.00138879, 0.00138869, 0.00138842", \
    "0.00122841, 0.00122819, 0.00122788, 0.00122763, 0.00122729, 0.00122684", \
    "0.00118913, 0.00118893, 0.00118857, 0.00118814, 0.00118764, 0.00118702");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0439189, 0.0439262, 0.0439247, 0.0439204, 0.0439186, 0.0439182", \
    "0.0439199, 0.0439278, 0.0439318, 0.0439297, 0.0439282, 0.0439271", \
    "0.0439111, 0.0439186, 0.0439191, 0.0439172, 0.0439164, 0.0439162", \
    "0.0438895, 0.0438913, 0.0438918, 0.0438905, 0.0438899, 0.0438893");
        }
      }
    }
  }
  cell (ls_dcvs_x1) {
    area : 54.432;
    cell_leakage_power : 128.958;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.66, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 76.0608;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 27.871;
      when : "A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 117.094;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 36.8906;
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
      capacitance : 0.00370643;
      rise_capacitance : 0.00370633;
      fall_capacitance : 0.00370653;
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
          values ("0.0888527, 0.0992417, 0.114578, 0.143193, 0.1987, 0.309022", \
    "0.432862, 0.448503, 0.465967, 0.494422, 0.549136, 0.658931", \
    "1.90897, 1.92765, 1.94733, 1.97616, 2.02961, 2.13784", \
    "5.38636, 5.40564, 5.42629, 5.4561, 5.50937, 5.61694");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.022019, 0.03295, 0.051617, 0.089963, 0.168682, 0.328216", \
    "0.048285, 0.053275, 0.063797, 0.094775, 0.170185, 0.328658", \
    "0.066504, 0.069702, 0.076253, 0.101275, 0.172261, 0.329565", \
    "0.0708, 0.07428, 0.08088, 0.10464, 0.17374, 0.33008");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.202732, 0.214904, 0.230792, 0.256996, 0.303381, 0.391985", \
    "0.338035, 0.350293, 0.366275, 0.392625, 0.439236, 0.528194", \
    "0.544855, 0.558269, 0.57579, 0.604719, 0.65586, 0.752766", \
    "0.728253, 0.742523, 0.761223, 0.792183, 0.847133, 0.951873");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.029342, 0.03817, 0.051802, 0.078793, 0.134668, 0.250862", \
    "0.029632, 0.038518, 0.052201, 0.079273, 0.135245, 0.251761", \
    "0.032931, 0.042711, 0.057704, 0.087219, 0.147871, 0.271815", \
    "0.03546, 0.04594, 0.06198, 0.09368, 0.15919, 0.29417");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0129803, 0.0129916, 0.0130355, 0.0130987, 0.0131626, 0.0131995", \
    "0.0337972, 0.0334922, 0.0332782, 0.0331117, 0.0330165, 0.0329842", \
    "0.112578, 0.112112, 0.11173, 0.111337, 0.110965, 0.110639", \
    "0.284427, 0.283958, 0.283566, 0.283149, 0.2827, 0.282245");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.013124, 0.0131931, 0.0132927, 0.0134079, 0.0134959, 0.013544", \
    "0.0149746, 0.0150378, 0.015128, 0.0152344, 0.0153212, 0.0153747", \
    "0.0274351, 0.027479, 0.0275508, 0.0276451, 0.0277346, 0.0278001", \
    "0.0673236, 0.0673518, 0.0674087, 0.0674901, 0.0675787, 0.0676511");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-0.000610369, -0.000610346, -0.000610313, -0.000610333, -0.000610395, -0.000610427", \
    "0.000372864, 0.000373078, 0.0003731, 0.000373097, 0.000373087, 0.000373089", \
    "0.00834415, 0.00834354, 0.00834328, 0.00834324, 0.00834385, 0.00834329", \
    "0.0321196, 0.0321195, 0.0321195, 0.0321205, 0.0321192, 0.0321204");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00491043, 0.00491042, 0.00491041, 0.00491041, 0.0049104, 0.0049104", \
    "0.0059566, 0.00595657, 0.00595655, 0.00595651, 0.00595642, 0.0059565", \
    "0.0139166, 0.0139167, 0.013917, 0.0139171, 0.0139166, 0.0139158", \
    "0.0376212, 0.0376216, 0.0376218, 0.0376218, 0.0376228, 0.037623");
        }
      }
    }
  }
}
