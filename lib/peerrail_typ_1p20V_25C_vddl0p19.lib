/* Written by char/char.tcl from signoff/peerrail_vmin.toml, corner typ_1p20V_25C_vddl0p19 */
library (peerrail_typ_1p20V_25C_vddl0p19) {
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
  operating_conditions (typ_1p20V_25C_vddl0p19) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C_vddl0p19;
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 1225.09;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.19, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 2430.55;
      when : "A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 10.2382;
      when : "A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 89.4847;
      when : "A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.936025;
      when : "A & !EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 2282.41;
      when : "!A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.50664;
      when : "!A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 84.8912;
      when : "!A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.350086;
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
      capacitance : 0.0455834;
      rise_capacitance : 0.0456013;
      fall_capacitance : 0.0455656;
      max_transition : 20.0;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0149089;
      rise_capacitance : 0.0151161;
      fall_capacitance : 0.0147017;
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
          values ("737.917, 755.666, 778.739, 811.107, 848.083, 881.218", \
    "738.423, 756.174, 779.214, 811.608, 848.56, 881.719", \
    "741.301, 758.972, 782.003, 814.402, 851.374, 884.511", \
    "749.22, 766.823, 789.888, 822.269, 859.243, 892.38");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("104.626, 107.496, 110.607, 110.843, 101.256, 81.4718", \
    "104.588, 107.414, 110.523, 110.839, 101.222, 81.4728", \
    "104.172, 107.349, 110.532, 110.842, 101.259, 81.471", \
    "104.171, 107.478, 110.563, 110.839, 101.258, 81.4707");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("2600.98, 2602.91, 2604.63, 2607.59, 2611.06, 2615.1", \
    "2597.99, 2599.94, 2601.97, 2604.77, 2608.01, 2612.16", \
    "2589.39, 2591.31, 2593.45, 2596.18, 2599.51, 2603.5", \
    "2584.91, 2586.87, 2589.02, 2591.77, 2595.11, 2599.13");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("8.499, 9.21, 9.866, 10.559, 11.411, 12.592", \
    "8.498, 9.211, 9.86, 10.568, 11.411, 12.593", \
    "8.5, 9.21, 9.861, 10.57, 11.411, 12.593", \
    "8.497, 9.211, 9.865, 10.571, 11.413, 12.593");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.243929, 0.343749, 0.507272, 0.829905, 1.46919, 2.74166", \
    "0.594153, 0.726673, 0.897957, 1.21524, 1.85008, 3.12093", \
    "1.69254, 1.97927, 2.37669, 3.01396, 3.97436, 5.36043", \
    "4.14689, 4.5905, 5.20083, 6.20148, 7.81078, 10.3022");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.199689, 0.331239, 0.550586, 0.989408, 1.86734, 3.62279", \
    "0.318338, 0.421822, 0.596466, 0.995288, 1.86768, 3.62337", \
    "0.70578, 0.961338, 1.30172, 1.81651, 2.54859, 3.91925", \
    "1.28742, 1.6803, 2.21332, 3.08127, 4.44131, 6.42263");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0561667, 0.0680167, 0.0840047, 0.112294, 0.168516, 0.280773", \
    "0.0942577, 0.149641, 0.215483, 0.306974, 0.431476, 0.604737", \
    "-0.376929, -0.200216, 0.017259, 0.325275, 0.738119, 1.27231", \
    "-2.21602, -1.8848, -1.46335, -0.839727, 0.0379833, 1.21777");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.024605, 0.034772, 0.051022, 0.086634, 0.162886, 0.317077", \
    "0.131096, 0.155534, 0.185841, 0.231883, 0.304757, 0.426515", \
    "0.553139, 0.629967, 0.72127, 0.846345, 1.01259, 1.23854", \
    "1.31508, 1.50478, 1.73652, 2.0509, 2.44979, 2.94099");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("1.40786, 1.40621, 1.4041, 1.40149, 1.39889, 1.3965", \
    "1.4078, 1.40615, 1.40403, 1.40143, 1.39882, 1.39644", \
    "1.40753, 1.40585, 1.40374, 1.40114, 1.39854, 1.39615", \
    "1.40678, 1.40509, 1.403, 1.4004, 1.39779, 1.3954");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.836875, 0.83665, 0.836269, 0.836058, 0.835752, 0.835447", \
    "0.835013, 0.834807, 0.834544, 0.834269, 0.83391, 0.833625", \
    "0.829093, 0.828869, 0.828634, 0.828336, 0.828014, 0.827685", \
    "0.82321, 0.822997, 0.822751, 0.822461, 0.82214, 0.821823");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-7.2072e-05, -7.20719e-05, -7.20714e-05, -7.20769e-05, -7.20807e-05, -7.20781e-05", \
    "-7.21227e-05, -7.21214e-05, -7.21238e-05, -7.21247e-05, -7.21302e-05, -7.21282e-05", \
    "-7.23676e-05, -7.23671e-05, -7.23654e-05, -7.23704e-05, -7.2375e-05, -7.23741e-05", \
    "-7.3034e-05, -7.30322e-05, -7.30347e-05, -7.30374e-05, -7.30408e-05, -7.30396e-05");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00165846, 0.00165849, 0.00165832, 0.00165836, 0.00165846, 0.0016585", \
    "0.00165845, 0.00165847, 0.00165836, 0.00165836, 0.00165838, 0.00165848", \
    "0.00165827, 0.0016583, 0.00165827, 0.00165824, 0.00165829, 0.00165825", \
    "0.00165773, 0.0016577, 0.00165767, 0.00165771, 0.00165772, 0.00165771");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0129966, 0.0130671, 0.0131474, 0.0132355, 0.0133061, 0.0133172", \
    "0.0129446, 0.0128896, 0.0128355, 0.0127796, 0.0127386, 0.0127086", \
    "0.0171759, 0.0168958, 0.0165539, 0.0160809, 0.015474, 0.0147308", \
    "0.0307131, 0.0301716, 0.029457, 0.0283777, 0.0268779, 0.0249387");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00639538, 0.00647416, 0.00652671, 0.00656279, 0.00658416, 0.00659613", \
    "0.00645566, 0.00646829, 0.00650113, 0.00654697, 0.00658884, 0.00661218", \
    "0.0109523, 0.0106123, 0.010212, 0.00969887, 0.00912624, 0.00856296", \
    "0.0258032, 0.0251716, 0.024302, 0.0229572, 0.0210902, 0.0188105");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("8.17412e-05, 8.17262e-05, 8.17453e-05, 8.16865e-05, 8.17519e-05, 8.16444e-05", \
    "5.8972e-05, 5.88579e-05, 5.89437e-05, 5.89308e-05, 5.88634e-05, 5.88607e-05", \
    "4.94158e-05, 4.93202e-05, 4.92915e-05, 4.9178e-05, 4.91782e-05, 4.90975e-05", \
    "4.49948e-05, 4.49236e-05, 4.48994e-05, 4.47778e-05, 4.46954e-05, 4.45567e-05");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00105578, 0.00105578, 0.00105581, 0.0010558, 0.00105579, 0.00105582", \
    "0.00105577, 0.00105579, 0.0010558, 0.0010558, 0.00105579, 0.00105581", \
    "0.0010558, 0.00105581, 0.00105576, 0.00105579, 0.00105579, 0.00105577", \
    "0.00105577, 0.00105575, 0.00105577, 0.00105577, 0.00105579, 0.0010558");
        }
      }
    }
  }
}
