/* Written by char/char.tcl from signoff/peerrail_vmin.toml, corner slow_1p08V_125C_vddl0p19 */
library (peerrail_slow_1p08V_125C_vddl0p19) {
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
  operating_conditions (slow_1p08V_125C_vddl0p19) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C_vddl0p19;
  voltage_map (VDD, 1.08);
  voltage_map (VDDL, 0.19);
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
    area : 119.75;
    cell_leakage_power : 14074.8;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.19, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 29492;
      when : "A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 117.798;
      when : "A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 615.828;
      when : "A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 11.4347;
      when : "A & !EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 25479.4;
      when : "!A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 12.8088;
      when : "!A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 564.526;
      when : "!A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5.57403;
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
      capacitance : 0.0426595;
      rise_capacitance : 0.0427069;
      fall_capacitance : 0.0426121;
      max_transition : 20.0;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0148977;
      rise_capacitance : 0.0149489;
      fall_capacitance : 0.0148465;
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
          values ("15.6531, 18.1828, 21.9454, 28.9321, 42.0166, 65.7344", \
    "16.0589, 18.5881, 22.351, 29.338, 42.4251, 66.1253", \
    "18.3352, 20.8639, 24.627, 31.6124, 44.6976, 68.3852", \
    "24.9879, 27.5121, 31.2675, 38.2408, 51.3041, 74.9951");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("5.04053, 7.38774, 11.2764, 18.922, 33.1119, 56.798", \
    "5.04088, 7.38701, 11.2765, 18.9222, 33.1135, 56.8002", \
    "5.0402, 7.38741, 11.2762, 18.9221, 33.1139, 56.8052", \
    "5.06057, 7.40028, 11.2813, 18.9183, 33.1008, 56.7842");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("457.506, 462.267, 467.748, 474.885, 483.523, 493.684", \
    "457.524, 462.282, 467.77, 474.91, 483.539, 493.698", \
    "458.994, 463.752, 469.237, 476.374, 485.004, 495.167", \
    "464.5, 469.259, 474.749, 481.886, 490.519, 500.684");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("21.4797, 23.5987, 25.7141, 27.8802, 30.0972, 32.8432", \
    "21.4807, 23.5952, 25.7163, 27.8847, 30.1146, 32.8484", \
    "21.4802, 23.6027, 25.7163, 27.8853, 30.1121, 32.8552", \
    "21.4819, 23.5974, 25.7137, 27.8809, 30.0928, 32.8662");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.354201, 0.515425, 0.778442, 1.29764, 2.32869, 4.38477", \
    "0.74009, 0.908451, 1.16799, 1.68534, 2.71732, 4.77583", \
    "1.96719, 2.39216, 2.95215, 3.79919, 5.00951, 7.04638", \
    "4.37167, 5.05657, 5.98777, 7.47344, 9.74249, 13.0257");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.319954, 0.529355, 0.878753, 1.57753, 2.97404, 5.76931", \
    "0.408045, 0.571794, 0.886436, 1.5784, 2.97532, 5.76912", \
    "1.00587, 1.33866, 1.75335, 2.34726, 3.36626, 5.82143", \
    "1.76858, 2.34051, 3.10399, 4.27944, 5.9655, 8.24973");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0781947, 0.0941237, 0.119438, 0.169746, 0.270143, 0.470967", \
    "0.192294, 0.257621, 0.335862, 0.446945, 0.604913, 0.83674", \
    "-0.065936, 0.162626, 0.437717, 0.819035, 1.32177, 1.96996", \
    "-1.55361, -1.10425, -0.539297, 0.281803, 1.40864, 2.88305");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.033056, 0.051418, 0.083978, 0.151995, 0.288481, 0.561833", \
    "0.148787, 0.180662, 0.221838, 0.28815, 0.398113, 0.61293", \
    "0.646793, 0.739163, 0.848456, 0.998894, 1.20517, 1.50671", \
    "1.57392, 1.81243, 2.09412, 2.46625, 2.93215, 3.51509");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.195212, 0.19521, 0.195228, 0.195235, 0.195254, 0.195239", \
    "0.195171, 0.195188, 0.195208, 0.195214, 0.195219, 0.195217", \
    "0.19511, 0.195132, 0.195125, 0.195156, 0.195136, 0.195101", \
    "0.195332, 0.195344, 0.195369, 0.195371, 0.19534, 0.195319");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0563605, 0.0560942, 0.0557982, 0.0554204, 0.0549718, 0.0544925", \
    "0.0562431, 0.0559781, 0.0556837, 0.0553035, 0.0548542, 0.0543744", \
    "0.0560518, 0.055783, 0.0554885, 0.0551107, 0.0546618, 0.0541814", \
    "0.0559915, 0.0557261, 0.0554303, 0.0550531, 0.0546038, 0.0541236");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-0.000102563, -0.000102566, -0.000102563, -0.000102567, -0.000102565, -0.000102558", \
    "-0.000102817, -0.000102821, -0.000102813, -0.00010282, -0.000102815, -0.000102811", \
    "-0.000104127, -0.00010412, -0.000104126, -0.000104122, -0.000104123, -0.000104126", \
    "-0.000107613, -0.000107613, -0.000107615, -0.000107613, -0.000107617, -0.000107613");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00152074, 0.00152083, 0.00152088, 0.0015209, 0.0015209, 0.00152088", \
    "0.00152072, 0.00152081, 0.00152086, 0.0015209, 0.00152088, 0.00152086", \
    "0.00152051, 0.00152062, 0.00152066, 0.00152067, 0.00152065, 0.00152064", \
    "0.00151976, 0.00151985, 0.00151991, 0.00151992, 0.00151991, 0.0015199");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0150971, 0.0151462, 0.0151871, 0.01522, 0.0152285, 0.0151993", \
    "0.014704, 0.0146929, 0.0146884, 0.0146959, 0.0147125, 0.0147142", \
    "0.0164097, 0.0162601, 0.0160813, 0.0158361, 0.0155317, 0.0152118", \
    "0.0224642, 0.0221598, 0.0217645, 0.0211795, 0.0203649, 0.0193093");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00259227, 0.00263672, 0.00266382, 0.00268181, 0.00269237, 0.0026985", \
    "0.0024199, 0.00246924, 0.00252622, 0.00258552, 0.0026312, 0.00265886", \
    "0.00401157, 0.00385464, 0.0036847, 0.00348951, 0.00329938, 0.00313045", \
    "0.0103159, 0.00992025, 0.00940074, 0.00865285, 0.00770703, 0.00666295");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-0.000139563, -0.000139561, -0.000139582, -0.000139573, -0.000139578, -0.000139567", \
    "-0.000160438, -0.000160455, -0.000160463, -0.000160465, -0.000160464, -0.000160403", \
    "-0.000170038, -0.000170072, -0.000170111, -0.000170137, -0.000170154, -0.000170108", \
    "-0.000174708, -0.00017476, -0.000174835, -0.000174916, -0.000175, -0.000175024");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00102397, 0.00102398, 0.00102398, 0.00102397, 0.00102394, 0.00102398", \
    "0.00102398, 0.00102394, 0.00102397, 0.0010237, 0.00102397, 0.00102397", \
    "0.00102394, 0.00102393, 0.00102391, 0.00102394, 0.00102394, 0.00102394", \
    "0.00102386, 0.00102387, 0.00102364, 0.00102387, 0.00102386, 0.00102386");
        }
      }
    }
  }
}
