/* Written by char/char.tcl from signoff/peerrail_vmin.toml, corner slow_1p08V_125C_vddlmin */
library (peerrail_slow_1p08V_125C_vddlmin) {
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
  operating_conditions (slow_1p08V_125C_vddlmin) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C_vddlmin;
  voltage_map (VDD, 1.08);
  voltage_map (VDDL, 0.22);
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
    cell_leakage_power : 13582.6;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.22, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 27465.3;
      when : "A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 143.289;
      when : "A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 632.876;
      when : "A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 14.0383;
      when : "A & !EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 25479.5;
      when : "!A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 15.7577;
      when : "!A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 573.235;
      when : "!A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6.66114;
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
      capacitance : 0.0422732;
      rise_capacitance : 0.0423139;
      fall_capacitance : 0.0422324;
      max_transition : 20.0;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0148845;
      rise_capacitance : 0.0149679;
      fall_capacitance : 0.0148011;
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
          values ("10.8632, 13.1737, 16.7227, 23.4308, 36.1081, 59.2511", \
    "11.2895, 13.6, 17.149, 23.8572, 36.5334, 59.681", \
    "13.6771, 15.9838, 19.5272, 26.226, 38.8888, 62.0249", \
    "20.3444, 22.6634, 26.2104, 32.905, 45.5571, 68.6737");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("4.355, 6.72416, 10.5967, 18.1288, 32.0774, 55.5565", \
    "4.35495, 6.72418, 10.5971, 18.1293, 32.0778, 55.5541", \
    "4.3567, 6.72646, 10.5982, 18.1308, 32.0847, 55.5714", \
    "4.45007, 6.7805, 10.6238, 18.1323, 32.0716, 55.5497");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("359.564, 364.316, 369.803, 376.928, 385.548, 395.693", \
    "359.438, 364.191, 369.677, 376.796, 385.417, 395.569", \
    "361.119, 365.872, 371.357, 378.481, 387.095, 397.238", \
    "367.462, 372.21, 377.691, 384.817, 393.437, 403.595");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("21.4449, 23.5565, 25.6737, 27.8375, 30.0676, 32.8003", \
    "21.4369, 23.5636, 25.6556, 27.8402, 30.0652, 32.8191", \
    "21.438, 23.5579, 25.6284, 27.8341, 30.0664, 32.8294", \
    "21.4368, 23.56, 25.6305, 27.8376, 30.0667, 32.8107");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.354197, 0.515423, 0.778445, 1.29768, 2.32886, 4.38484", \
    "0.740091, 0.908452, 1.16798, 1.68534, 2.71732, 4.77595", \
    "1.96717, 2.39216, 2.95216, 3.79919, 5.00951, 7.04639", \
    "4.37157, 5.05667, 5.98767, 7.47344, 9.74249, 13.0257");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.319936, 0.529362, 0.878704, 1.57736, 2.9742, 5.76914", \
    "0.408029, 0.571797, 0.886422, 1.57838, 2.97531, 5.76879", \
    "1.00593, 1.3388, 1.75335, 2.34726, 3.36618, 5.82098", \
    "1.76851, 2.34033, 3.10396, 4.27944, 5.9655, 8.24972");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0781937, 0.0941237, 0.119438, 0.169741, 0.270144, 0.470999", \
    "0.192292, 0.257619, 0.335847, 0.446948, 0.604907, 0.836746", \
    "-0.065954, 0.162621, 0.43769, 0.819065, 1.3218, 1.96995", \
    "-1.55364, -1.10426, -0.539227, 0.281853, 1.40861, 2.88331");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.033055, 0.051416, 0.083981, 0.151996, 0.288484, 0.561727", \
    "0.148785, 0.180666, 0.221837, 0.288143, 0.398083, 0.612955", \
    "0.646769, 0.739172, 0.848447, 0.998964, 1.20525, 1.50684", \
    "1.57375, 1.81295, 2.09362, 2.4658, 2.93211, 3.51489");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.114178, 0.1142, 0.114223, 0.114243, 0.114238, 0.114236", \
    "0.114163, 0.114192, 0.114208, 0.114227, 0.114226, 0.114213", \
    "0.114148, 0.114164, 0.114184, 0.114195, 0.114191, 0.114142", \
    "0.114704, 0.114733, 0.114747, 0.114753, 0.114742, 0.114706");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0479149, 0.0476529, 0.0473585, 0.0469808, 0.0465344, 0.0460586", \
    "0.0477416, 0.0474788, 0.0471834, 0.0468082, 0.0463604, 0.0458822", \
    "0.0475287, 0.0472663, 0.046972, 0.0465904, 0.0461424, 0.0456707", \
    "0.0474525, 0.0471939, 0.0468939, 0.0465154, 0.0460681, 0.0455902");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-9.22549e-05, -9.2247e-05, -9.22523e-05, -9.22531e-05, -9.22888e-05, -9.22523e-05", \
    "-9.26499e-05, -9.26499e-05, -9.26507e-05, -9.26434e-05, -9.26879e-05, -9.26845e-05", \
    "-9.46548e-05, -9.46547e-05, -9.46563e-05, -9.46553e-05, -9.46566e-05, -9.46918e-05", \
    "-9.99204e-05, -9.98791e-05, -9.98872e-05, -9.98889e-05, -9.98854e-05, -9.98858e-05");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00204404, 0.0020441, 0.00204414, 0.00204414, 0.00204414, 0.0020441", \
    "0.00204397, 0.00204403, 0.00204414, 0.00204408, 0.00204407, 0.00204405", \
    "0.00204346, 0.0020436, 0.00204359, 0.00204371, 0.00204364, 0.00204357", \
    "0.00204212, 0.00204218, 0.00204223, 0.00204229, 0.00204226, 0.00204226");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0150157, 0.0150647, 0.0151066, 0.0151393, 0.0151482, 0.0151166", \
    "0.0146327, 0.0146217, 0.0146172, 0.0146247, 0.0146414, 0.014643", \
    "0.0163453, 0.0161958, 0.0160159, 0.0157708, 0.015466, 0.0151447", \
    "0.0224018, 0.0220967, 0.021703, 0.0211167, 0.0203017, 0.0192471");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00263154, 0.00267619, 0.0027033, 0.00272126, 0.00273186, 0.00273774", \
    "0.00245934, 0.00250877, 0.00256578, 0.00262531, 0.00267064, 0.00269793", \
    "0.00405035, 0.00389339, 0.00372384, 0.00352862, 0.00333847, 0.00316948", \
    "0.0103554, 0.00995962, 0.00944039, 0.00869252, 0.00774687, 0.00670239");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-0.000207833, -0.000207858, -0.000207831, -0.000207824, -0.000207825, -0.000207574", \
    "-0.000233684, -0.000233716, -0.000233724, -0.000233711, -0.000233663, -0.000233352", \
    "-0.000245467, -0.000245528, -0.000245547, -0.000245561, -0.000245533, -0.000245277", \
    "-0.000251069, -0.000251115, -0.000251205, -0.000251323, -0.000251402, -0.000251239");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00130288, 0.00130288, 0.00130288, 0.00130288, 0.00130288, 0.00130289", \
    "0.00130288, 0.00130288, 0.00130287, 0.00130286, 0.00130287, 0.00130288", \
    "0.00130284, 0.00130284, 0.00130284, 0.00130284, 0.00130283, 0.00130283", \
    "0.00130275, 0.00130276, 0.00130276, 0.00130276, 0.00130275, 0.00130274");
        }
      }
    }
  }
}
