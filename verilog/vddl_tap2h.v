// Written by char/verilog.tcl from lib/peerrail_typ_1p20V_25C_vddl1p20.lib
`timescale 1ns/10ps
`celldefine
module vddl_tap2h (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VDDL,
    inout VSS
`endif
);
endmodule
`endcelldefine
