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
    area : 119.75;
    cell_leakage_power : 2309.53;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.22, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 2303.11;
      when : "A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 173.561;
      when : "A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 153.176;
      when : "A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 24.975;
      when : "A & !EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 2282.41;
      when : "!A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4109.05;
      when : "!A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 117.113;
      when : "!A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 74.7305;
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
      capacitance : 0.0743775;
      rise_capacitance : 0.0743754;
      fall_capacitance : 0.0743796;
      max_transition : 20.0;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0152339;
      rise_capacitance : 0.0156713;
      fall_capacitance : 0.0147965;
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
          values ("2.71964, 3.74324, 5.34774, 8.40192, 14.2139, 25.0203", \
    "2.61553, 3.6119, 5.18996, 8.2331, 14.0676, 24.9184", \
    "0.847889, 1.84779, 3.39768, 6.50702, 12.3458, 23.21", \
    "-5.09646, -4.07331, -2.46822, 0.605723, 6.37026, 17.3847");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("1.72839, 2.82399, 4.62506, 8.13986, 14.736, 26.2125", \
    "1.74232, 2.83697, 4.63561, 8.14911, 14.7476, 26.2246", \
    "1.79196, 2.84343, 4.6906, 8.23583, 14.8039, 26.2468", \
    "1.82875, 2.93314, 4.74124, 8.18522, 14.8278, 26.3704");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("109.804, 111.634, 113.665, 116.257, 119.435, 123.309", \
    "107.857, 109.679, 111.701, 114.286, 117.462, 121.333", \
    "107.199, 109.02, 111.045, 113.632, 116.804, 120.676", \
    "105.587, 107.409, 109.434, 112.021, 115.194, 119.064");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("7.8921, 8.5719, 9.1997, 9.9099, 10.8048, 12.0494", \
    "7.8919, 8.5716, 9.2038, 9.9149, 10.8032, 12.0504", \
    "7.8919, 8.5687, 9.2014, 9.917, 10.7955, 12.0504", \
    "7.8921, 8.5695, 9.2025, 9.9119, 10.7995, 12.0503");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.243913, 0.343728, 0.507236, 0.829893, 1.46916, 2.74172", \
    "0.594145, 0.726659, 0.897944, 1.21525, 1.85006, 3.12089", \
    "1.69253, 1.97926, 2.37669, 3.01396, 3.97436, 5.36038", \
    "4.14688, 4.59055, 5.20088, 6.20147, 7.81078, 10.3021");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.199651, 0.331157, 0.550492, 0.989384, 1.86733, 3.62283", \
    "0.318334, 0.421897, 0.596541, 0.995239, 1.86766, 3.62324", \
    "0.705777, 0.961356, 1.30171, 1.81651, 2.54885, 3.92054", \
    "1.28747, 1.68032, 2.21334, 3.08128, 4.44131, 6.42263");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0561647, 0.0680107, 0.0839917, 0.112277, 0.168511, 0.280857", \
    "0.0942467, 0.149623, 0.215463, 0.306947, 0.431459, 0.60479", \
    "-0.377017, -0.200326, 0.017113, 0.325113, 0.737954, 1.27242", \
    "-2.21657, -1.88534, -1.46384, -0.840147, 0.0377433, 1.21911");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.024601, 0.034763, 0.051003, 0.086629, 0.162939, 0.317502", \
    "0.131062, 0.155517, 0.185828, 0.231866, 0.304767, 0.426952", \
    "0.55311, 0.629924, 0.721178, 0.846041, 1.01245, 1.23895", \
    "1.3147, 1.50461, 1.73561, 2.05006, 2.44902, 2.94173");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0563195, 0.0564448, 0.0565748, 0.0566789, 0.0566919, 0.05663", \
    "0.0563078, 0.0563623, 0.0564198, 0.0564873, 0.0565477, 0.0565809", \
    "0.0564635, 0.0564954, 0.0565287, 0.0565693, 0.056605, 0.0566461", \
    "0.0571838, 0.057213, 0.0572446, 0.0572645, 0.0572853, 0.0573079");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0642691, 0.0640657, 0.0638576, 0.0636133, 0.0633561, 0.0631271", \
    "0.0623246, 0.0621195, 0.0619092, 0.0616625, 0.0613928, 0.0611621", \
    "0.0621612, 0.0619581, 0.0617413, 0.06149, 0.0612294, 0.0609976", \
    "0.0620185, 0.0618144, 0.0615981, 0.0613472, 0.0610855, 0.0608572");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-0.0031263, -0.00312631, -0.0031263, -0.00312634, -0.00312636, -0.00312636", \
    "-0.000406278, -0.000406344, -0.000406303, -0.000406376, -0.000406414, -0.000406528", \
    "0.0321676, 0.0321682, 0.0321688, 0.0321691, 0.0321691, 0.032168", \
    "0.14763, 0.147618, 0.147641, 0.147651, 0.147652, 0.147653");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.106489, 0.106489, 0.106489, 0.106489, 0.106489, 0.106489", \
    "0.111122, 0.111122, 0.111122, 0.111122, 0.111122, 0.111122", \
    "0.151108, 0.151108, 0.151106, 0.151106, 0.151106, 0.151106", \
    "0.275308, 0.27531, 0.27531, 0.275312, 0.275313, 0.275313");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0126961, 0.0127651, 0.0128465, 0.012935, 0.0130044, 0.013018", \
    "0.0127101, 0.0126559, 0.0126001, 0.012545, 0.0125046, 0.0124757", \
    "0.0169695, 0.0166892, 0.0163477, 0.0158766, 0.0152681, 0.0145259", \
    "0.03052, 0.0299787, 0.0292645, 0.0281854, 0.0266838, 0.0247449");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00620425, 0.00628345, 0.00633577, 0.0063724, 0.00639528, 0.00640792", \
    "0.00626559, 0.00627897, 0.00631048, 0.00635768, 0.0064003, 0.00642448", \
    "0.0107626, 0.0104224, 0.0100218, 0.00950995, 0.00893936, 0.00837627", \
    "0.0256134, 0.0249839, 0.0241146, 0.0227718, 0.0209069, 0.0186246");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00318329, 0.0031833, 0.00318323, 0.00318311, 0.00318326, 0.00318314", \
    "0.00275309, 0.00275354, 0.00275363, 0.00275355, 0.00275344, 0.00275343", \
    "0.00257077, 0.00257069, 0.00257053, 0.0025706, 0.00257049, 0.00257005", \
    "0.00254279, 0.00254229, 0.0025419, 0.00254125, 0.00254038, 0.00253975");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0757844, 0.0757847, 0.0757905, 0.0758033, 0.075801, 0.0757903", \
    "0.0758013, 0.0757963, 0.0757941, 0.0758112, 0.0758119, 0.0758067", \
    "0.0757844, 0.075784, 0.0757787, 0.0757904, 0.0757912, 0.0757885", \
    "0.0757457, 0.0757423, 0.0757388, 0.0757509, 0.0757496, 0.0757493");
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
