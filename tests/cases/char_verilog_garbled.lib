/* Deliberate test bug: the file ends inside the cell group */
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
