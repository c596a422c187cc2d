/* Written by char/char.tcl from signoff/peerrail_vmin.toml, corner typ_1p20V_25C_vddlmin */
library (peerrail_typ_1p20V_25C_vddlmin) {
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
  operating_conditions (typ_1p20V_25C_vddlmin) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C_vddlmin;
  voltage_map (VDD, 1.2);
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
    area : 119.75;
    cell_leakage_power : 1208.74;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.22, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 2359.5;
      when : "A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 12.2649;
      when : "A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 91.3215;
      when : "A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.21928;
      when : "A & !EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 2282.41;
      when : "!A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.92239;
      when : "!A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 85.8322;
      when : "!A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.48881;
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
      capacitance : 0.0439753;
      rise_capacitance : 0.0440128;
      fall_capacitance : 0.0439378;
      max_transition : 20.0;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0149182;
      rise_capacitance : 0.0151365;
      fall_capacitance : 0.0146999;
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
          values ("23.0682, 26.1692, 30.0669, 35.9017, 44.6003, 58.0763", \
    "23.5843, 26.6848, 30.5807, 36.418, 45.1168, 58.5901", \
    "26.4696, 29.5709, 33.4653, 39.3026, 47.9992, 61.4742", \
    "34.7253, 37.8257, 41.7206, 47.5586, 56.2546, 69.7327");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("7.03595, 8.98205, 11.4821, 15.3463, 21.6378, 32.1294", \
    "7.03425, 8.98141, 11.4834, 15.347, 21.6377, 32.1262", \
    "7.03638, 8.9764, 11.4832, 15.3461, 21.6412, 32.1288", \
    "7.03481, 8.98192, 11.4835, 15.3466, 21.6403, 32.1293");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("759.084, 760.729, 762.759, 765.448, 768.603, 772.495", \
    "759.061, 760.896, 762.737, 765.426, 768.535, 772.637", \
    "760.368, 762.221, 764.389, 766.865, 770.154, 774.059", \
    "766.961, 768.734, 770.78, 773.396, 776.622, 780.515");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("7.9951, 8.6764, 9.3122, 10.0253, 10.9125, 12.1461", \
    "7.9952, 8.6754, 9.3148, 10.0273, 10.91, 12.1473", \
    "7.9987, 8.6757, 9.3135, 10.0286, 10.911, 12.1454", \
    "7.9995, 8.6757, 9.3156, 10.0296, 10.9134, 12.1453");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.243932, 0.343754, 0.507273, 0.829894, 1.46922, 2.74173", \
    "0.594154, 0.726668, 0.897949, 1.21525, 1.85009, 3.12097", \
    "1.69251, 1.97927, 2.37671, 3.01401, 3.97436, 5.36042", \
    "4.1469, 4.59058, 5.20102, 6.20148, 7.81078, 10.3022");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.199691, 0.331239, 0.550594, 0.989203, 1.86712, 3.62276", \
    "0.318338, 0.421891, 0.596602, 0.995253, 1.86766, 3.62274", \
    "0.705773, 0.961346, 1.30176, 1.81658, 2.54862, 3.91928", \
    "1.28738, 1.68027, 2.21328, 3.08127, 4.44131, 6.42264");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0561657, 0.0680167, 0.0840047, 0.11229, 0.168513, 0.280778", \
    "0.0942547, 0.149638, 0.21548, 0.306963, 0.431478, 0.604739", \
    "-0.376927, -0.200216, 0.017268, 0.325278, 0.738145, 1.27231", \
    "-2.21601, -1.8848, -1.46335, -0.839707, 0.0379933, 1.2178");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.024604, 0.034773, 0.051017, 0.086637, 0.162873, 0.317082", \
    "0.131097, 0.155541, 0.185851, 0.231915, 0.304746, 0.42652", \
    "0.553166, 0.629978, 0.721335, 0.846343, 1.01267, 1.23845", \
    "1.3151, 1.50509, 1.73645, 2.05127, 2.44997, 2.94104");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.678037, 0.677938, 0.677856, 0.677726, 0.677624, 0.677515", \
    "0.677963, 0.677947, 0.677856, 0.677727, 0.677576, 0.677465", \
    "0.677745, 0.677652, 0.677619, 0.677489, 0.6773, 0.677232", \
    "0.677304, 0.677259, 0.677227, 0.677045, 0.676937, 0.676835");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.223917, 0.223527, 0.223288, 0.223116, 0.222787, 0.222526", \
    "0.223445, 0.223238, 0.222825, 0.222654, 0.222275, 0.222226", \
    "0.22224, 0.22205, 0.221942, 0.221561, 0.22137, 0.221126", \
    "0.221586, 0.221316, 0.221099, 0.220844, 0.2206, 0.220343");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-7.0599e-05, -7.05999e-05, -7.05989e-05, -7.06045e-05, -7.06007e-05, -7.05971e-05", \
    "-7.06892e-05, -7.06859e-05, -7.06859e-05, -7.06877e-05, -7.06901e-05, -7.06874e-05", \
    "-7.11282e-05, -7.11296e-05, -7.11279e-05, -7.11277e-05, -7.11338e-05, -7.11272e-05", \
    "-7.23162e-05, -7.23127e-05, -7.23071e-05, -7.23138e-05, -7.23152e-05, -7.2311e-05");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.002148, 0.00214801, 0.00214801, 0.002148, 0.00214802, 0.00214802", \
    "0.002148, 0.002148, 0.00214798, 0.00214792, 0.00214798, 0.00214797", \
    "0.00214757, 0.00214758, 0.0021476, 0.00214759, 0.0021476, 0.00214761", \
    "0.00214649, 0.0021465, 0.0021465, 0.00214649, 0.00214649, 0.00214649");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.012971, 0.0130413, 0.0131217, 0.0132103, 0.0132801, 0.0132929", \
    "0.0129344, 0.0128811, 0.0128253, 0.0127695, 0.0127292, 0.0126993", \
    "0.0171727, 0.0168938, 0.0165502, 0.0160793, 0.0154725, 0.0147282", \
    "0.030714, 0.0301729, 0.0294574, 0.0283774, 0.0268777, 0.0249393");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00641588, 0.00649518, 0.00654733, 0.00658379, 0.00660517, 0.0066173", \
    "0.00647675, 0.00648911, 0.00652128, 0.00656829, 0.00661015, 0.00663314", \
    "0.0109734, 0.0106332, 0.0102335, 0.00972021, 0.00914792, 0.0085837", \
    "0.0258238, 0.0251922, 0.0243223, 0.0229767, 0.0211108, 0.018829");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("9.99946e-05, 9.99876e-05, 9.99799e-05, 9.99643e-05, 9.99417e-05, 9.98954e-05", \
    "6.75158e-05, 6.74777e-05, 6.74545e-05, 6.74415e-05, 6.74126e-05, 6.73768e-05", \
    "5.44104e-05, 5.42898e-05, 5.41692e-05, 5.41141e-05, 5.40294e-05, 5.39223e-05", \
    "4.83863e-05, 4.83309e-05, 4.8243e-05, 4.80417e-05, 4.78421e-05, 4.76206e-05");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00128885, 0.00128868, 0.00128868, 0.00128893, 0.00128849, 0.00128888", \
    "0.00128904, 0.00128876, 0.00128886, 0.0012889, 0.00128888, 0.00128875", \
    "0.00128867, 0.00128886, 0.001289, 0.00128867, 0.00128894, 0.00128868", \
    "0.00128894, 0.00128888, 0.00128891, 0.00128858, 0.00128901, 0.00128866");
        }
      }
    }
  }
}
