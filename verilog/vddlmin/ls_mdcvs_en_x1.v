// Written by char/verilog.tcl from lib/peerrail_typ_1p20V_25C_vddlmin.lib
`timescale 1ns/10ps
`celldefine
module ls_mdcvs_en_x1 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout VDD,
    inout VDDL,
    inout VSS
`endif
);
    assign Y = A | ~EN;
    specify
        (A => Y) = (692.869, 868.065);
        (EN => Y) = (2.383, 0.000);
    endspecify
endmodule
`endcelldefine
