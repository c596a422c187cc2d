/* Written by char/char.tcl from signoff/peerrail_vmin.toml, corner typ_1p20V_25C_vddl0p21 */
library (peerrail_typ_1p20V_25C_vddl0p21) {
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
  operating_conditions (typ_1p20V_25C_vddl0p21) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C_vddl0p21;
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 990.197;
    dont_touch : true;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.21, 1.2);
    output_voltage_range (1.08, 1.2);
    leakage_power () {
      value : 1907.12;
      when : "A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 16.2347;
      when : "A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 77.5363;
      when : "A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.22131;
      when : "A & !EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 1881.68;
      when : "!A & EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4.00588;
      when : "!A & EN";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 72.2609;
      when : "!A & !EN";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.719621;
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
      capacitance : 0.0407498;
      rise_capacitance : 0.040741;
      fall_capacitance : 0.0407586;
      max_transition : 20.0;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0145747;
      rise_capacitance : 0.0148077;
      fall_capacitance : 0.0143417;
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
          values ("58.0027, 75.8733, 100.713, 138.253, 183.707, 222.972", \
    "58.5158, 76.3847, 101.22, 138.78, 184.214, 223.491", \
    "61.3853, 79.2572, 104.097, 141.647, 187.094, 226.364", \
    "69.5661, 87.4263, 112.281, 149.832, 195.286, 234.557");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("31.7959, 48.1576, 67.9352, 88.8064, 95.2955, 79.3607", \
    "31.7955, 48.1673, 67.9626, 88.8007, 95.3076, 79.3529", \
    "31.7982, 48.168, 67.9388, 88.8186, 95.3013, 79.3665", \
    "31.8, 48.1731, 67.958, 88.8236, 95.3251, 79.3536");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("919.42, 921.647, 924.002, 926.981, 930.662, 935.217", \
    "919.15, 921.435, 923.769, 926.742, 930.416, 934.978", \
    "919.627, 921.841, 924.158, 927.175, 930.846, 935.41", \
    "924.672, 926.97, 929.325, 932.293, 935.965, 940.529");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("6.634, 7.4938, 8.2783, 9.2341, 10.5203, 12.361", \
    "6.6416, 7.4931, 8.2702, 9.2284, 10.5203, 12.3619", \
    "6.6373, 7.4933, 8.2771, 9.2368, 10.518, 12.3552", \
    "6.6412, 7.4933, 8.2764, 9.2346, 10.5128, 12.3579");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.201724, 0.301679, 0.464571, 0.785605, 1.42268, 2.69326", \
    "0.508477, 0.662372, 0.849369, 1.16725, 1.80293, 3.0745", \
    "1.34639, 1.68771, 2.13812, 2.83402, 3.8493, 5.27394", \
    "3.09058, 3.63769, 4.35622, 5.49257, 7.25831, 9.90764");
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.159691, 0.291152, 0.510358, 0.949107, 1.82641, 3.58197", \
    "0.302535, 0.41374, 0.574651, 0.95947, 1.82664, 3.58112", \
    "0.693555, 0.977463, 1.33838, 1.86358, 2.59001, 3.91697", \
    "1.28603, 1.74554, 2.33983, 3.26966, 4.67042, 6.64388");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0720357, 0.0916867, 0.121261, 0.179609, 0.295744, 0.527769", \
    "0.163351, 0.240828, 0.32998, 0.453775, 0.627872, 0.884478", \
    "-0.015447, 0.212448, 0.484978, 0.866834, 1.3795, 2.05387", \
    "-1.06706, -0.640547, -0.116537, 0.643793, 1.70507, 3.13519");
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.032432, 0.052869, 0.090197, 0.168827, 0.326554, 0.64198", \
    "0.147528, 0.184759, 0.231065, 0.305039, 0.4288, 0.683641", \
    "0.553034, 0.673457, 0.806556, 0.983526, 1.2215, 1.56399", \
    "1.25441, 1.5317, 1.84805, 2.26541, 2.79352, 3.45938");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.226526, 0.226257, 0.225912, 0.225379, 0.22468, 0.224095", \
    "0.226506, 0.226245, 0.22589, 0.225359, 0.224656, 0.224074", \
    "0.2264, 0.226139, 0.225784, 0.225257, 0.224554, 0.223972", \
    "0.226249, 0.225988, 0.225636, 0.225106, 0.224403, 0.22382");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.324954, 0.324833, 0.324704, 0.324559, 0.324409, 0.32428", \
    "0.324455, 0.324356, 0.324221, 0.324073, 0.323924, 0.323796", \
    "0.323042, 0.322915, 0.32277, 0.322645, 0.322493, 0.322365", \
    "0.321764, 0.321669, 0.321542, 0.321392, 0.32124, 0.321113");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("-7.68624e-05, -7.68609e-05, -7.68553e-05, -7.68552e-05, -7.68684e-05, -7.68407e-05", \
    "-7.7039e-05, -7.70371e-05, -7.70361e-05, -7.70351e-05, -7.70445e-05, -7.70214e-05", \
    "-7.79301e-05, -7.79265e-05, -7.79251e-05, -7.79262e-05, -7.79383e-05, -7.79135e-05", \
    "-8.02701e-05, -8.02681e-05, -8.02673e-05, -8.02645e-05, -8.0276e-05, -8.0252e-05");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00181396, 0.00181396, 0.00181397, 0.00181397, 0.00181398, 0.00181399", \
    "0.00181384, 0.00181389, 0.00181386, 0.00181387, 0.00181387, 0.00181388", \
    "0.00181314, 0.00181314, 0.0018131, 0.00181315, 0.00181315, 0.00181316", \
    "0.00181093, 0.00181102, 0.00181102, 0.00181103, 0.00181103, 0.00181104");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.0108229, 0.0109164, 0.0110003, 0.01107, 0.0111068, 0.0110878", \
    "0.0106951, 0.0106381, 0.0105901, 0.0105587, 0.0105541, 0.0105555", \
    "0.0139828, 0.013693, 0.0133452, 0.0128792, 0.0123112, 0.0116759", \
    "0.024366, 0.0238636, 0.0232069, 0.0222092, 0.0207966, 0.0189925");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00440787, 0.00452744, 0.00459927, 0.00464596, 0.00467256, 0.00468703", \
    "0.00435948, 0.00437851, 0.00442905, 0.00450781, 0.00458424, 0.00463943", \
    "0.00792538, 0.00758652, 0.00719967, 0.00672774, 0.00624057, 0.00581244", \
    "0.019323, 0.0187297, 0.0179319, 0.016722, 0.0150758, 0.0131217");
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDL;
        rise_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.000148186, 0.000148204, 0.000148209, 0.000148193, 0.000148209, 0.000148145", \
    "0.000114811, 0.000114782, 0.000114738, 0.000114727, 0.000114713, 0.000114735", \
    "0.000101036, 0.000100951, 0.000100884, 0.000100813, 0.000100778, 0.000100714", \
    "9.47142e-05, 9.47102e-05, 9.47381e-05, 9.47236e-05, 9.46228e-05, 9.45035e-05");
        }
        fall_power (energy_template) {
          index_1 ("0.1, 1, 6, 20");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04, 0.08");
          values ("0.00112446, 0.00112445, 0.00112447, 0.00112444, 0.00112442, 0.00112446", \
    "0.00112446, 0.0011244, 0.00112447, 0.00112447, 0.00112436, 0.00112447", \
    "0.0011244, 0.00112444, 0.00112443, 0.0011244, 0.00112434, 0.00112445", \
    "0.00112429, 0.00112433, 0.00112434, 0.00112434, 0.00112436, 0.00112435");
        }
      }
    }
  }
}
