// col_ctrl_cosim: col_ctrl for ngspice d_cosim

`timescale 1ns/1ps

module col_ctrl_cosim #(
    parameter int INT_CYCLES = 20,
    parameter int N_WAIT     = 20
) (
    input  wire [4:0]  din,                   // {CMP, DARK, START, RST_N, CLK}
    output wire [23:0] dout                   // {BFAST, CODE[5:0], VALID, CAL_SAT, CAL_DONE, LATCH,
                                              //  SEL, RSTB, TX, H, D[5:0], S3, S2, S1}
);
    wire       s1, s2, s3, h, tx, rstb, sel, latch, bfast, cal_done, cal_sat, valid;
    wire [5:0] d, code;

    // unpack din: {CMP, DARK, START, RST_N, CLK}
    col_ctrl #(.INT_CYCLES(INT_CYCLES), .N_WAIT(N_WAIT)) u_ctrl (
        .CLK(din[0]), .RST_N(din[1]), .START(din[2]), .DARK(din[3]), .CMP(din[4]),
        .S1(s1), .S2(s2), .S3(s3), .D(d), .H(h), .TX(tx), .RSTB(rstb), .SEL(sel),
        .LATCH(latch), .BFAST(bfast), .CAL_DONE(cal_done), .CAL_SAT(cal_sat), .VALID(valid),
        .CODE(code)
    );

    // pack the outputs, BFAST first
    assign dout = {bfast, code, valid, cal_sat, cal_done, latch, sel, rstb, tx, h, d, s3, s2, s1};
endmodule
