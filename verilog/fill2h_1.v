// Written by char/verilog.tcl from lib/peerrail_typ_1p20V_25C_vddl1p20.lib
`timescale 1ns/10ps
`celldefine
module fill2h_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS
`endif
);
endmodule
`endcelldefine
