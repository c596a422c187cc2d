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
    area : 97.9776;
    cell_leakage_power : 1794.81;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.24, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 1697.53;
      when : "A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 116.51;
      when : "A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 70.677;
      when : "A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 26.1242;
      when : "A & !EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 1679.79;
      when : "!A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3337.5;
      when : "!A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 62.3029;
      when : "!A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 188.79;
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
      capacitance : 0.0696801;
      rise_capacitance : 0.0696787;
      fall_capacitance : 0.0696815;
      max_transition : 20.0;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0114327;
      rise_capacitance : 0.0116493;
      fall_capacitance : 0.0112161;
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
          values ("1.73729, 2.56911, 3.85702, 6.12285, 9.89125, 15.9131", \
    "1.72771, 2.53792, 3.80359, 6.05807, 9.84581, 15.9073", \
    "-0.002849, 0.836655, 2.13073, 4.44497, 8.35118, 14.5686", \
    "-5.63554, -4.78939, -3.4955, -1.2201, 2.5163, 9.71381");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("1.29121, 2.1916, 3.50693, 5.66023, 9.06696, 14.3489", \
    "1.29166, 2.18971, 3.52178, 5.69054, 9.10998, 14.381", \
    "1.37555, 2.28663, 3.62815, 5.88084, 9.39829, 14.631", \
    "1.41698, 2.31694, 3.63468, 5.73057, 9.53831, 16.827");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("23.1413, 23.6518, 24.2154, 24.9562, 25.9109, 27.1477", \
    "22.8352, 23.3439, 23.9042, 24.6416, 25.5938, 26.8291", \
    "21.7209, 22.2299, 22.7901, 23.5274, 24.4799, 25.7152", \
    "24.0989, 24.6078, 25.168, 25.9051, 26.8579, 28.0934");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("2.03776, 2.1901, 2.36626, 2.62593, 3.01185, 3.59892", \
    "2.03787, 2.19022, 2.36633, 2.62593, 3.01194, 3.5991", \
    "2.03686, 2.18954, 2.36594, 2.62517, 3.011, 3.59775", \
    "2.03744, 2.19029, 2.36631, 2.62518, 3.01135, 3.59714");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.243968, 0.343777, 0.507304, 0.830024, 1.46948, 2.74219", \
    "0.595263, 0.727704, 0.898844, 1.21567, 1.85005, 3.1206", \
    "1.70744, 1.98954, 2.38322, 3.01822, 3.97764, 5.3631", \
    "4.21832, 4.64801, 5.24395, 6.22881, 7.82547, 10.311");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.195782, 0.327821, 0.547692, 0.987233, 1.866, 3.62275", \
    "0.320738, 0.423738, 0.596782, 0.993836, 1.86627, 3.62313", \
    "0.719593, 0.971291, 1.30871, 1.82208, 2.55352, 3.92363", \
    "1.36074, 1.73895, 2.25445, 3.10247, 4.44883, 6.42362");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0537927, 0.0652847, 0.0804677, 0.10633, 0.157403, 0.259513", \
    "0.0832567, 0.139672, 0.206063, 0.297358, 0.419814, 0.58669", \
    "-0.420972, -0.243039, -0.024627, 0.284028, 0.696766, 1.22926", \
    "-2.33226, -2.00185, -1.5815, -0.959417, -0.0835967, 1.09482");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.023378, 0.032851, 0.047359, 0.079517, 0.149249, 0.291807", \
    "0.133031, 0.156835, 0.186083, 0.229857, 0.297598, 0.409716", \
    "0.56688, 0.642505, 0.732227, 0.855382, 1.01843, 1.23804", \
    "1.35865, 1.54452, 1.77292, 2.08457, 2.48026, 2.96744");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0378595, 0.0379695, 0.0381062, 0.0382516, 0.0383225, 0.0382656", \
    "0.0384242, 0.0384766, 0.0385339, 0.0386049, 0.0386762, 0.0387023", \
    "0.0400062, 0.0400327, 0.0400734, 0.0401121, 0.040148, 0.0401537", \
    "0.0512041, 0.0512064, 0.0511919, 0.0511913, 0.0512907, 0.0513049");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.044905, 0.0448667, 0.044849, 0.0448568, 0.044903, 0.0449968", \
    "0.043734, 0.0436855, 0.0436552, 0.0436495, 0.0436854, 0.0437729", \
    "0.0427332, 0.0426858, 0.0426565, 0.0426506, 0.0426866, 0.0427725", \
    "0.0483239, 0.0482757, 0.048247, 0.0482391, 0.048268, 0.0483305");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-0.0108063, -0.0108063, -0.0108063, -0.0108062, -0.0108062, -0.0108063", \
    "-0.00829432, -0.00829409, -0.00829398, -0.00829393, -0.00829393, -0.00829403", \
    "0.0232671, 0.0232676, 0.0232697, 0.0232687, 0.0232702, 0.0232701", \
    "0.122602, 0.1226, 0.122607, 0.122615, 0.122614, 0.122615");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0967168, 0.096717, 0.096717, 0.0967171, 0.0967172, 0.0967172", \
    "0.0997185, 0.0997185, 0.0997185, 0.0997184, 0.0997184, 0.0997184", \
    "0.134146, 0.134146, 0.134146, 0.134146, 0.134146, 0.134146", \
    "0.238786, 0.238785, 0.238785, 0.238786, 0.238786, 0.238786");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00973628, 0.00981025, 0.00989527, 0.00999119, 0.0100723, 0.0100993", \
    "0.00992396, 0.00986798, 0.00981118, 0.00975201, 0.0097068, 0.009681", \
    "0.0143571, 0.0140444, 0.0136797, 0.0131992, 0.0125916, 0.0118591", \
    "0.0284869, 0.0278205, 0.0269623, 0.0257272, 0.0241173, 0.0221586");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.000614848, 0.000700055, 0.000754451, 0.000791922, 0.000815094, 0.000827094", \
    "0.000705356, 0.000715444, 0.000744921, 0.000788774, 0.000828947, 0.000849684", \
    "0.00538306, 0.00502923, 0.0046134, 0.00407976, 0.00348506, 0.00289593", \
    "0.0206451, 0.0200026, 0.0191162, 0.0177429, 0.0158354, 0.0134961");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0027241, 0.00272414, 0.00272423, 0.00272405, 0.00272434, 0.00272445", \
    "0.00241041, 0.0024103, 0.00241051, 0.00241054, 0.00241054, 0.00241059", \
    "0.00228272, 0.00228248, 0.00228248, 0.00228237, 0.00228204, 0.00228175", \
    "0.00226227, 0.00226195, 0.00226148, 0.00226101, 0.0022604, 0.00226023");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0530656, 0.0530649, 0.0530682, 0.0530781, 0.0530792, 0.0530711", \
    "0.0530797, 0.0530789, 0.053074, 0.0530771, 0.0530875, 0.0530829", \
    "0.0530661, 0.0530661, 0.0530649, 0.0530581, 0.0530722, 0.0530685", \
    "0.0530319, 0.0530316, 0.0530296, 0.0530247, 0.0530369, 0.0530327");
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
