/* Written by char/char.tcl from signoff/peerrail_vmin.toml, corner slow_1p08V_125C_vddl0p21 */
library (peerrail_slow_1p08V_125C_vddl0p21) {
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
  operating_conditions (slow_1p08V_125C_vddl0p21) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C_vddl0p21;
  voltage_map (VDD, 1.08);
  voltage_map (VDDL, 0.21);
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
  cell (ls_mdcvs_en_x1) {
    area : 123.379;
    cell_leakage_power : 10994.4;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.21, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 21610.4;
      when : "A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 198.204;
      when : "A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 534.979;
      when : "A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 13.9575;
      when : "A & !EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 21079.3;
      when : "!A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 53.6664;
      when : "!A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 477.862;
      when : "!A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 9.31334;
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
      capacitance : 0.0369993;
      rise_capacitance : 0.0370299;
      fall_capacitance : 0.0369687;
      max_transition : 20.0;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0144621;
      rise_capacitance : 0.0146109;
      fall_capacitance : 0.0143134;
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
          values ("11.5876, 14.1408, 17.9821, 25.2398, 38.9421, 63.6875", \
    "12.0236, 14.5766, 18.4179, 25.6755, 39.3724, 64.1296", \
    "14.4648, 17.0163, 20.8548, 28.1064, 41.7946, 66.542", \
    "21.5497, 24.1054, 27.9424, 35.188, 48.8697, 73.612");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("4.00057, 6.46563, 10.6049, 18.7482, 33.7005, 58.1826", \
    "4.00028, 6.46575, 10.6048, 18.7482, 33.7014, 58.185", \
    "4.00043, 6.46638, 10.6057, 18.7489, 33.7062, 58.1899", \
    "4.05103, 6.49177, 10.6148, 18.7482, 33.6966, 58.1805");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("345.359, 350.947, 356.966, 364.501, 373.655, 384.826", \
    "345.546, 351.137, 357.149, 364.685, 373.837, 385.012", \
    "347.442, 353.041, 359.051, 366.584, 375.738, 386.909", \
    "353.557, 359.152, 365.167, 372.701, 381.854, 393.025");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("17.096, 19.5671, 21.7488, 24.1975, 27.2099, 31.4833", \
    "17.0957, 19.5433, 21.7546, 24.1977, 27.2096, 31.4844", \
    "17.0963, 19.5635, 21.7683, 24.1977, 27.2099, 31.4817", \
    "17.0818, 19.5505, 21.754, 24.1979, 27.2004, 31.4903");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.296366, 0.457079, 0.718224, 1.2346, 2.26286, 4.31598", \
    "0.653759, 0.846031, 1.10581, 1.62318, 2.65429, 4.71058", \
    "1.58587, 2.09073, 2.72241, 3.63906, 4.9066, 6.95335", \
    "3.20439, 4.04223, 5.12851, 6.79948, 9.26176, 12.7154");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.252674, 0.461971, 0.811124, 1.5096, 2.90577, 5.70009", \
    "0.38486, 0.527952, 0.826149, 1.51011, 2.9063, 5.7002", \
    "0.984008, 1.35353, 1.78579, 2.37985, 3.35422, 5.76488", \
    "1.78391, 2.44537, 3.28043, 4.51075, 6.19948, 8.42874");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.102431, 0.136173, 0.190967, 0.299638, 0.51644, 0.950475", \
    "0.277451, 0.372681, 0.484215, 0.64551, 0.885551, 1.32203", \
    "0.350082, 0.652689, 1.00528, 1.48793, 2.12905, 2.98757", \
    "-0.241277, 0.348853, 1.06262, 2.07634, 3.45532, 5.27173");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.050006, 0.09317, 0.165963, 0.311636, 0.603261, 1.18857", \
    "0.171772, 0.223163, 0.291919, 0.407465, 0.643649, 1.19249", \
    "0.665951, 0.810467, 0.970316, 1.18998, 1.51051, 2.02351", \
    "1.52959, 1.8812, 2.26964, 2.77078, 3.40521, 4.24824");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0417809, 0.0417944, 0.0418057, 0.0418131, 0.0418122, 0.0418102", \
    "0.0417733, 0.0417874, 0.0417979, 0.0418055, 0.0418044, 0.041802", \
    "0.0417715, 0.041785, 0.0417928, 0.0417954, 0.0417848, 0.0417798", \
    "0.0423991, 0.0424074, 0.0424114, 0.0424099, 0.0423965, 0.0423851");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0480294, 0.0478679, 0.0476938, 0.0474757, 0.0472277, 0.0469876", \
    "0.0479565, 0.0477959, 0.04762, 0.0473999, 0.0471529, 0.0469135", \
    "0.0478369, 0.047678, 0.0475046, 0.047282, 0.0470364, 0.046795", \
    "0.0477694, 0.0476095, 0.0474327, 0.0472139, 0.0469651, 0.0467252");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-7.33849e-05, -7.33857e-05, -7.33862e-05, -7.33877e-05, -7.339e-05, -7.33758e-05", \
    "-7.41503e-05, -7.41443e-05, -7.41491e-05, -7.4152e-05, -7.41589e-05, -7.41436e-05", \
    "-7.79674e-05, -7.79621e-05, -7.79646e-05, -7.79701e-05, -7.79698e-05, -7.79528e-05", \
    "-8.70283e-05, -8.70371e-05, -8.70292e-05, -8.70392e-05, -8.7039e-05, -8.70286e-05");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00163898, 0.001639, 0.00163899, 0.00163899, 0.00163899, 0.00163897", \
    "0.00163866, 0.00163869, 0.00163865, 0.00163867, 0.00163866, 0.00163865", \
    "0.00163686, 0.00163685, 0.00163683, 0.00163687, 0.00163685, 0.00163684", \
    "0.00163275, 0.00163275, 0.00163273, 0.00163273, 0.00163273, 0.00163271");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0115038, 0.0115668, 0.0116062, 0.0116278, 0.0116243, 0.0115981", \
    "0.0110729, 0.01107, 0.0110815, 0.0111103, 0.0111383, 0.0111501", \
    "0.0122922, 0.0121373, 0.011964, 0.0117485, 0.0115047, 0.0113013", \
    "0.0167393, 0.0164482, 0.0160771, 0.015531, 0.0148028, 0.0139182");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00182199, 0.00189385, 0.0019327, 0.00195593, 0.00196922, 0.00197556", \
    "0.00157699, 0.0016442, 0.00172419, 0.0018089, 0.00187528, 0.0019171", \
    "0.00279168, 0.00263087, 0.00247145, 0.00230904, 0.00217821, 0.00208997", \
    "0.00740639, 0.00704295, 0.0065816, 0.00593571, 0.00514801, 0.00432702");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.000103274, 0.000103273, 0.000103269, 0.000103275, 0.000103268, 0.000103673", \
    "7.32187e-05, 7.32085e-05, 7.32146e-05, 7.32033e-05, 7.32277e-05, 7.36596e-05", \
    "5.97413e-05, 5.96934e-05, 5.96529e-05, 5.96162e-05, 5.96352e-05, 6.00435e-05", \
    "5.36656e-05, 5.36708e-05, 5.36863e-05, 5.36327e-05, 5.35685e-05, 5.39307e-05");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00103005, 0.00103005, 0.00103005, 0.00103005, 0.00103005, 0.00103006", \
    "0.00103001, 0.00103001, 0.00103001, 0.00103001, 0.00103001, 0.00103002", \
    "0.00102985, 0.00102985, 0.00102985, 0.00102985, 0.00102985, 0.00102985", \
    "0.00102941, 0.00102942, 0.00102943, 0.00102943, 0.00102941, 0.00102941");
        }
      }
    }
  }
}
