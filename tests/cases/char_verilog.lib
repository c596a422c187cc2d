library (char_verilog) {
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (decap2h_8) {
    area : 29.0304;
    cell_leakage_power : 2296.18;
    is_decap_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (ls_test_x1) {
    area : 10;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A | !EN";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("1, 6");
          index_2 ("0.005, 0.01");
          values ("1.5, 2.5", "3.5, 4.25");
        }
        cell_fall (delay_template) {
          index_1 ("1, 6");
          index_2 ("0.005, 0.01");
          values ("10, 20", "30, 40.5");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          index_1 ("1, 6");
          index_2 ("0.005, 0.01");
          values ("0.5, 0.6", "0.7, 0.8");
        }
        cell_fall (delay_template) {
          index_1 ("1, 6");
          index_2 ("0.005, 0.01");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
