// Bank of modified level shifters for the lowest converting VDDL, sampled by kit flip-flops on clk.
module shifter_bank_vmin (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] a,
    input  wire [3:0] en,
    output wire [3:0] q
);

    wire [3:0] y;

    // MODIFIED DCVS CHANNELS
    ls_mdcvs_en_x1 shift_0 (.A(a[0]), .EN(en[0]), .Y(y[0]));
    ls_mdcvs_en_x1 shift_1 (.A(a[1]), .EN(en[1]), .Y(y[1]));
    ls_mdcvs_en_x1 shift_2 (.A(a[2]), .EN(en[2]), .Y(y[2]));
    ls_mdcvs_en_x1 shift_3 (.A(a[3]), .EN(en[3]), .Y(y[3]));

    // SAMPLING FLIP-FLOPS
    sg13g2_dfrbpq_1 sample_0 (.CLK(clk), .D(y[0]), .RESET_B(rst_n), .Q(q[0]));
    sg13g2_dfrbpq_1 sample_1 (.CLK(clk), .D(y[1]), .RESET_B(rst_n), .Q(q[1]));
    sg13g2_dfrbpq_1 sample_2 (.CLK(clk), .D(y[2]), .RESET_B(rst_n), .Q(q[2]));
    sg13g2_dfrbpq_1 sample_3 (.CLK(clk), .D(y[3]), .RESET_B(rst_n), .Q(q[3]));

endmodule
