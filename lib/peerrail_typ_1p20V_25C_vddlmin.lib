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
  voltage_map (VDDL, 0.24);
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
    cell_leakage_power : 882.989;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.24, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 1698.71;
      when : "A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 15.597;
      when : "A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 57.8926;
      when : "A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.48688;
      when : "A & !EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 1679.79;
      when : "!A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 15.8218;
      when : "!A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 61.2823;
      when : "!A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.37099;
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
      capacitance : 0.0417839;
      rise_capacitance : 0.0417913;
      fall_capacitance : 0.0417766;
      max_transition : 20.0;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0113167;
      rise_capacitance : 0.0114653;
      fall_capacitance : 0.0111681;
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
          values ("681.136, 685.797, 689.231, 693.153, 696.85, 704.036", \
    "682.428, 686.361, 689.902, 693.653, 697.382, 704.439", \
    "685.347, 688.85, 692.869, 696.251, 701.016, 707.489", \
    "694.47, 698.432, 701.908, 705.613, 710.16, 716.493");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("13.2284, 12.5516, 11.1475, 9.5911, 9.801, 13.9082", \
    "13.2301, 12.5518, 11.1444, 9.591, 9.8009, 13.908", \
    "13.2306, 12.5506, 11.1442, 9.5909, 9.801, 13.9081", \
    "13.2311, 12.5514, 11.1475, 9.5911, 9.8022, 13.908");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("872.975, 873.5, 874.352, 875.176, 875.706, 876.914", \
    "870.094, 870.825, 871.612, 872.202, 873.012, 874.489", \
    "867.101, 867.514, 868.065, 868.802, 869.766, 871.017", \
    "870.682, 871.309, 871.869, 872.606, 873.556, 874.772");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("2.104, 2.2521, 2.4264, 2.6803, 3.0595, 3.6418", \
    "2.1035, 2.2519, 2.4263, 2.6802, 3.0603, 3.6398", \
    "2.1041, 2.2531, 2.4262, 2.6802, 3.06, 3.6399", \
    "2.1038, 2.2518, 2.4265, 2.6794, 3.0588, 3.6424");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.243979, 0.343793, 0.507302, 0.83003, 1.46948, 2.74218", \
    "0.595274, 0.72771, 0.898857, 1.21568, 1.85005, 3.12061", \
    "1.70745, 1.98955, 2.38322, 3.01822, 3.97764, 5.36312", \
    "4.21833, 4.64801, 5.24395, 6.22881, 7.82547, 10.311");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.195789, 0.327715, 0.547525, 0.987114, 1.86609, 3.62245", \
    "0.320737, 0.42373, 0.596838, 0.993664, 1.86673, 3.62285", \
    "0.719669, 0.971294, 1.30872, 1.8221, 2.5534, 3.92293", \
    "1.36071, 1.73888, 2.25445, 3.10251, 4.44883, 6.4236");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0537967, 0.0652947, 0.0804847, 0.106355, 0.157397, 0.259276", \
    "0.0832607, 0.139701, 0.206109, 0.297416, 0.419848, 0.586549", \
    "-0.420922, -0.242925, -0.024501, 0.284126, 0.696801, 1.22903", \
    "-2.33231, -2.00193, -1.58166, -0.959757, -0.0841367, 1.09303");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.02338, 0.032862, 0.047381, 0.079524, 0.14911, 0.290894", \
    "0.133022, 0.156847, 0.186102, 0.22984, 0.29746, 0.408879", \
    "0.566892, 0.642372, 0.732184, 0.855299, 1.01842, 1.23728", \
    "1.35863, 1.54431, 1.77283, 2.08525, 2.48076, 2.96618");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("1.18281, 1.18313, 1.18214, 1.18215, 1.18153, 1.18396", \
    "1.1841, 1.18319, 1.18238, 1.18209, 1.18154, 1.18376", \
    "1.1841, 1.18248, 1.18247, 1.18155, 1.18273, 1.18398", \
    "1.18601, 1.18515, 1.18424, 1.18389, 1.18469, 1.1857");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("1.21615, 1.2161, 1.21651, 1.21661, 1.21592, 1.2159", \
    "1.21045, 1.21073, 1.21102, 1.2107, 1.21051, 1.21093", \
    "1.20099, 1.20071, 1.20064, 1.2006, 1.20061, 1.20066", \
    "1.19476, 1.1949, 1.19484, 1.1948, 1.19479, 1.19477");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-0.000169136, -0.000169144, -0.000169154, -0.00016913, -0.000169141, -0.00016916", \
    "-0.000169597, -0.000169595, -0.000169587, -0.000169594, -0.000169602, -0.000169644", \
    "-0.000171715, -0.000171734, -0.000171699, -0.000171728, -0.00017174, -0.000171754", \
    "-0.000177011, -0.000177009, -0.000177004, -0.000177002, -0.000177031, -0.000177056");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00236445, 0.00236447, 0.00236455, 0.00236457, 0.00236445, 0.00236445", \
    "0.00236324, 0.00236328, 0.00236341, 0.00236354, 0.00236338, 0.00236342", \
    "0.00235711, 0.00235719, 0.00235721, 0.00235722, 0.00235722, 0.00235723", \
    "0.00234326, 0.00234319, 0.00234319, 0.00234319, 0.00234319, 0.00234324");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00989109, 0.00996414, 0.0100499, 0.0101477, 0.0102258, 0.010255", \
    "0.0100653, 0.0100091, 0.00995295, 0.00989368, 0.00984752, 0.0098227", \
    "0.0144948, 0.014183, 0.0138178, 0.0133369, 0.0127279, 0.0119976", \
    "0.0286243, 0.0279568, 0.0270989, 0.025863, 0.0242541, 0.0222953");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.000981916, 0.00106731, 0.00112215, 0.00115945, 0.00118211, 0.00119433", \
    "0.00107123, 0.00108124, 0.00111061, 0.00115537, 0.00119528, 0.00121618", \
    "0.00574773, 0.00539377, 0.00497722, 0.00444417, 0.00384901, 0.00326068", \
    "0.0210121, 0.0203678, 0.0194794, 0.0181056, 0.0161966, 0.0138568");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.000196042, 0.000196034, 0.000196075, 0.000196121, 0.00019618, 0.000196466", \
    "0.000157557, 0.000157505, 0.000157525, 0.000157532, 0.000157583, 0.000157764", \
    "0.000142738, 0.000142596, 0.000142471, 0.000142373, 0.000142292, 0.000142387", \
    "0.000134848, 0.000134805, 0.000134709, 0.000134531, 0.00013437, 0.000134289");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.000998304, 0.000998257, 0.000998254, 0.0009983, 0.000998247, 0.000998249", \
    "0.000998275, 0.000998232, 0.000998228, 0.000998294, 0.000998272, 0.000998297", \
    "0.00099826, 0.000998221, 0.000998241, 0.000998256, 0.000998216, 0.000998216", \
    "0.000998108, 0.000998107, 0.000998147, 0.00099809, 0.00099813, 0.00099811");
        }
      }
    }
  }
}
