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
    cell_leakage_power : 10442.9;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.24, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 20347.6;
      when : "A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 365.575;
      when : "A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 366.659;
      when : "A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 17.3126;
      when : "A & !EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 20108.5;
      when : "!A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 208.414;
      when : "!A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 344.623;
      when : "!A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 12.8109;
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
      capacitance : 0.0416896;
      rise_capacitance : 0.0416996;
      fall_capacitance : 0.0416797;
      max_transition : 20.0;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0111496;
      rise_capacitance : 0.0112004;
      fall_capacitance : 0.0110989;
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
          values ("8.82204, 10.69, 13.4251, 18.004, 24.9975, 36.063", \
    "9.24779, 11.1159, 13.8489, 18.429, 25.4232, 36.4877", \
    "11.7572, 13.6246, 16.3561, 20.9325, 27.9202, 38.9617", \
    "20.0646, 21.9217, 24.6452, 29.2167, 36.2029, 47.13");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("3.47015, 5.22633, 7.73492, 11.4588, 17.045, 25.6646", \
    "3.47014, 5.22622, 7.73497, 11.459, 17.0445, 25.658", \
    "3.47014, 5.22683, 7.73614, 11.4629, 17.0428, 25.634", \
    "3.52981, 5.25387, 7.7525, 11.4809, 17.0012, 25.4035");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("81.6383, 82.6774, 83.8008, 85.2379, 87.0514, 89.3638", \
    "81.959, 82.9977, 84.1213, 85.5588, 87.3713, 89.6839", \
    "84.1799, 85.2195, 86.3425, 87.7795, 89.5933, 91.9054", \
    "91.0848, 92.1235, 93.247, 94.6846, 96.4978, 98.8104");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("4.26719, 4.56561, 4.87523, 5.30665, 5.95635, 6.97785", \
    "4.26797, 4.56786, 4.87072, 5.30652, 5.95508, 6.97868", \
    "4.26798, 4.5673, 4.87113, 5.30627, 5.96243, 6.97719", \
    "4.2672, 4.5676, 4.8718, 5.3066, 5.9614, 6.9751");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.362349, 0.524359, 0.788531, 1.30894, 2.34082, 4.39697", \
    "0.752701, 0.918859, 1.1779, 1.69425, 2.72522, 4.78378", \
    "2.02559, 2.43714, 2.98601, 3.82359, 5.02648, 7.06121", \
    "4.58825, 5.23522, 6.12635, 7.5708, 9.80696, 13.0698");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.308236, 0.518171, 0.86794, 1.56753, 2.96584, 5.76363", \
    "0.390854, 0.557654, 0.874433, 1.56835, 2.96769, 5.7647", \
    "0.978788, 1.31571, 1.73503, 2.33399, 3.35788, 5.81829", \
    "1.78877, 2.3493, 3.09766, 4.26003, 5.94367, 8.23274");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0738567, 0.0886877, 0.111157, 0.155762, 0.244734, 0.422638", \
    "0.176321, 0.243163, 0.321755, 0.430958, 0.581948, 0.797975", \
    "-0.133707, 0.099242, 0.377417, 0.760674, 1.26269, 1.90366", \
    "-1.72901, -1.27608, -0.709977, 0.110303, 1.2345, 2.70407");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.029767, 0.045642, 0.074222, 0.134718, 0.25687, 0.501358", \
    "0.149288, 0.179917, 0.218338, 0.278331, 0.376309, 0.561421", \
    "0.658888, 0.750285, 0.857638, 1.00428, 1.2019, 1.48086", \
    "1.61306, 1.84658, 2.12341, 2.49163, 2.95228, 3.52109");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0355541, 0.0355048, 0.035455, 0.035455, 0.0354464, 0.0354362", \
    "0.0355398, 0.0354898, 0.0354402, 0.0354399, 0.0354328, 0.0354197", \
    "0.0358147, 0.0357636, 0.0357109, 0.0357041, 0.0356834, 0.0356453", \
    "0.0399107, 0.0398434, 0.0397777, 0.0397509, 0.0397047, 0.0396509");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0469472, 0.0468548, 0.046773, 0.0466977, 0.0466522, 0.0466503", \
    "0.0468284, 0.0467358, 0.0466544, 0.0465793, 0.0465328, 0.0465308", \
    "0.0466351, 0.0465443, 0.0464617, 0.0463859, 0.0463392, 0.0463378", \
    "0.0465418, 0.0464495, 0.0463681, 0.0462938, 0.0462463, 0.0462441");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-0.000151848, -0.000151849, -0.000151847, -0.000151847, -0.000151835, -0.000151818", \
    "-0.000154295, -0.000154308, -0.000154303, -0.00015431, -0.000154297, -0.000154289", \
    "-0.000164891, -0.000164896, -0.000164899, -0.000164893, -0.000164885, -0.000164877", \
    "-0.000184197, -0.000184205, -0.000184198, -0.000184192, -0.000184188, -0.000184168");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00235588, 0.00235587, 0.00235587, 0.00235586, 0.00235586, 0.00235585", \
    "0.00235301, 0.002353, 0.002353, 0.00235299, 0.00235299, 0.00235298", \
    "0.00234033, 0.00234032, 0.00234033, 0.00234032, 0.00234032, 0.0023403", \
    "0.00232215, 0.00232214, 0.00232213, 0.00232212, 0.00232212, 0.00232211");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0103412, 0.0104041, 0.0104649, 0.0105205, 0.0105493, 0.0105345", \
    "0.0101462, 0.0101344, 0.0101282, 0.0101335, 0.0101512, 0.0101657", \
    "0.0120285, 0.0118663, 0.0116803, 0.011435, 0.0111319, 0.0108061", \
    "0.0185269, 0.0181371, 0.0176534, 0.0169786, 0.0161154, 0.0150668");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00102134, 0.00107021, 0.00109928, 0.00111815, 0.00112908, 0.00113519", \
    "0.000861447, 0.00091091, 0.00096815, 0.00102791, 0.00107332, 0.00110045", \
    "0.00256995, 0.00240182, 0.00222122, 0.00201335, 0.00180991, 0.00162804", \
    "0.00915029, 0.00874388, 0.00821056, 0.00743738, 0.00646022, 0.00537453");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("3.75302e-05, 3.77786e-05, 3.77985e-05, 3.77815e-05, 3.78592e-05, 3.79931e-05", \
    "2.74695e-06, 2.79653e-06, 2.62588e-06, 2.66263e-06, 2.72726e-06, 2.78282e-06", \
    "-1.13983e-05, -1.15719e-05, -1.14309e-05, -1.1527e-05, -1.14582e-05, -1.15589e-05", \
    "-1.56788e-05, -1.56895e-05, -1.58761e-05, -1.60389e-05, -1.60576e-05, -1.6e-05");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00119976, 0.00119976, 0.00119975, 0.00119975, 0.00119975, 0.00119975", \
    "0.00119961, 0.00119961, 0.0011996, 0.0011996, 0.0011996, 0.0011996", \
    "0.00119895, 0.00119895, 0.00119894, 0.00119894, 0.00119894, 0.00119894", \
    "0.0011973, 0.0011973, 0.00119731, 0.00119731, 0.00119727, 0.00119727");
        }
      }
    }
  }
}
