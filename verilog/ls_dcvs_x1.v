// Written by char/verilog.tcl from lib/peerrail_typ_1p20V_25C_vddl1p20.lib
`timescale 1ns/10ps
`celldefine
module ls_dcvs_x1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout VDD,
    inout VDDL,
    inout VSS
`endif
);
    assign Y = A;
    specify
        (A => Y) = (1.947, 0.576);
    endspecify
endmodule
`endcelldefine
