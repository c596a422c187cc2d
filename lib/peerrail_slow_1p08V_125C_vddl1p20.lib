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
    area : 119.75;
    cell_leakage_power : 14308.2;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.22, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 25497.6;
      when : "A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2019.95;
      when : "A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 969.905;
      when : "A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 206.809;
      when : "A & !EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 25479.5;
      when : "!A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2228.83;
      when : "!A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 743.395;
      when : "!A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 86.8344;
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
      capacitance : 0.0711483;
      rise_capacitance : 0.0711497;
      fall_capacitance : 0.071147;
      max_transition : 20.0;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0150727;
      rise_capacitance : 0.0153907;
      fall_capacitance : 0.0147547;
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
          values ("5.79623, 7.9761, 11.3626, 17.7566, 29.8537, 52.1411", \
    "5.66354, 7.79679, 11.1452, 17.5394, 29.6894, 52.0239", \
    "3.59684, 5.78469, 9.17347, 15.5798, 27.7424, 50.1079", \
    "-3.14214, -0.943547, 2.45896, 8.66094, 21.0377, 43.427");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("3.84644, 6.16655, 9.93956, 17.2404, 30.7861, 53.8606", \
    "3.86677, 6.18719, 9.95592, 17.2506, 30.7902, 53.8531", \
    "3.89157, 6.28224, 10.0865, 17.3022, 30.8003, 53.8442", \
    "4.04669, 6.37903, 9.90749, 17.2869, 30.9521, 53.9933");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("250.914, 255.706, 261.218, 268.37, 277.002, 287.148", \
    "239.349, 244.094, 249.575, 256.688, 265.295, 275.431", \
    "238.887, 243.631, 249.102, 256.218, 264.823, 274.96", \
    "237.843, 242.588, 248.069, 255.183, 263.79, 273.924");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("21.4022, 23.5173, 25.5905, 27.786, 30.0163, 32.7591", \
    "21.3999, 23.5114, 25.6137, 27.783, 30.0174, 32.767", \
    "21.4019, 23.5092, 25.5844, 27.7859, 30.0182, 32.7591", \
    "21.3965, 23.5117, 25.6264, 27.7889, 30.0141, 32.7457");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.354188, 0.515426, 0.77846, 1.29768, 2.32873, 4.38479", \
    "0.740076, 0.908405, 1.168, 1.68534, 2.71737, 4.77612", \
    "1.9672, 2.39214, 2.95215, 3.79918, 5.0095, 7.04603", \
    "4.37194, 5.05712, 5.98766, 7.47345, 9.74249, 13.0257");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.319973, 0.529434, 0.878576, 1.57702, 2.97391, 5.76896", \
    "0.408082, 0.571873, 0.88618, 1.57858, 2.97496, 5.76844", \
    "1.00575, 1.33877, 1.75334, 2.34724, 3.36642, 5.82144", \
    "1.76878, 2.34098, 3.10396, 4.27947, 5.96551, 8.24972");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0781897, 0.0941127, 0.119417, 0.169715, 0.270134, 0.471119", \
    "0.192298, 0.257612, 0.335834, 0.446905, 0.604833, 0.836768", \
    "-0.065997, 0.162547, 0.437608, 0.818948, 1.32172, 1.97034", \
    "-1.55401, -1.10465, -0.539717, 0.281483, 1.40865, 2.88476");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.033048, 0.051405, 0.083962, 0.151991, 0.288591, 0.562582", \
    "0.148759, 0.180635, 0.221812, 0.288105, 0.398126, 0.613576", \
    "0.646705, 0.739033, 0.848435, 0.998786, 1.20527, 1.50767", \
    "1.57382, 1.81245, 2.09324, 2.4655, 2.93192, 3.51611");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0327125, 0.0327973, 0.03287, 0.0329042, 0.0328672, 0.0327966", \
    "0.0326172, 0.0326555, 0.0326879, 0.0327171, 0.0327249, 0.0327119", \
    "0.0325808, 0.0326077, 0.0326312, 0.0326541, 0.0326687, 0.0326814", \
    "0.0327591, 0.0327878, 0.0328029, 0.0328188, 0.0328343, 0.032848");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.040969, 0.0407129, 0.0404328, 0.0400639, 0.039626, 0.0391565", \
    "0.0378553, 0.0375925, 0.0372985, 0.0369213, 0.0364754, 0.0359992", \
    "0.0378091, 0.0375474, 0.0372555, 0.0368772, 0.0364334, 0.0359568", \
    "0.0378735, 0.0376121, 0.0373184, 0.0369397, 0.0364935, 0.0360183");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-0.00283588, -0.00283588, -0.00283593, -0.00283593, -0.00283591, -0.00283585", \
    "-0.000201793, -0.000201899, -0.000202006, -0.000202072, -0.000202021, -0.000202105", \
    "0.0309424, 0.0309417, 0.0309419, 0.0309421, 0.0309426, 0.0309427", \
    "0.139662, 0.139681, 0.139674, 0.139681, 0.139681, 0.139681");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.102021, 0.102021, 0.102021, 0.102021, 0.102021, 0.102021", \
    "0.106007, 0.106007, 0.106007, 0.106007, 0.106007, 0.106007", \
    "0.142777, 0.142777, 0.142777, 0.142777, 0.142777, 0.142777", \
    "0.258205, 0.258196, 0.2582, 0.2582, 0.2582, 0.2582");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0133711, 0.0134193, 0.0134609, 0.0134929, 0.0135023, 0.0134734", \
    "0.0130187, 0.013007, 0.0130021, 0.0130099, 0.0130268, 0.0130279", \
    "0.0147379, 0.0145887, 0.0144079, 0.014163, 0.0138598, 0.0135387", \
    "0.0207912, 0.0204865, 0.0200926, 0.0195069, 0.018692, 0.0176349");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00247453, 0.00251885, 0.00254569, 0.00256423, 0.00257587, 0.00258257", \
    "0.00230245, 0.00235204, 0.0024082, 0.00246828, 0.00251459, 0.00254309", \
    "0.00389337, 0.00373673, 0.00356725, 0.00337286, 0.00318379, 0.00301486", \
    "0.0101941, 0.00980009, 0.00928172, 0.00853599, 0.00759187, 0.00654795");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00162489, 0.0016248, 0.00162493, 0.00162525, 0.00162517, 0.001625", \
    "0.00127836, 0.0012784, 0.00127822, 0.00127823, 0.00127833, 0.00127822", \
    "0.00110049, 0.00110068, 0.00110061, 0.00110059, 0.00110079, 0.00110021", \
    "0.00104958, 0.00104929, 0.00104896, 0.00104871, 0.00104821, 0.00104788");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0691657, 0.0691669, 0.0691761, 0.0691867, 0.0691794, 0.0691716", \
    "0.0691861, 0.0691787, 0.0691797, 0.0691939, 0.0691978, 0.0691915", \
    "0.069178, 0.0691759, 0.0691701, 0.0691824, 0.0691849, 0.0691809", \
    "0.0691532, 0.0691523, 0.069148, 0.0691593, 0.0691589, 0.0691569");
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
