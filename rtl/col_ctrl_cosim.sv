// col_ctrl_cosim: col_ctrl wrapped for ngspice d_cosim (Icarus Verilog, simulation="ivlng").
// One input vector and one output vector, so the XSPICE instance lists plain digital nodes.
//
//   din[4:0]  = {CMP, DARK, START, RST_N, CLK}            din[0]  = CLK
//   dout[22:0] = {CODE[5:0], VALID, CAL_SAT, CAL_DONE, LATCH, SEL, RSTB, TX, H, D[5:0], S3, S2, S1}
//
//   dout bit:  0 S1     1 S2     2 S3     3..8 D0..D5   9 H      10 TX     11 RSTB
//             12 SEL   13 LATCH 14 CAL_DONE 15 CAL_SAT  16 VALID 17..22 CODE0..CODE5
//
// In the ngspice instance each vector is listed most significant bit first:
//   a_ctrl [cmp dark start rst_n clk]
//   + [code5 code4 code3 code2 code1 code0 valid cal_sat cal_done latch sel rstb tx h
//   +  d5 d4 d3 d2 d1 d0 s3 s2 s1] ctrl_model
// Build: make -f rtl/rtl.mk build/col_ctrl.vvp (iverilog -g2012, top col_ctrl_cosim); the
// benches that start from a settled bias use build/col_ctrl_settled.vvp (N_WAIT = 1).

`timescale 1ns/1ps

module col_ctrl_cosim #(
    parameter int INT_CYCLES = 20,
    parameter int N_WAIT     = 20
) (
    input  wire [4:0]  din,
    output wire [22:0] dout
);
    wire       s1, s2, s3, h, tx, rstb, sel, latch, cal_done, cal_sat, valid;
    wire [5:0] d, code;

    col_ctrl #(.INT_CYCLES(INT_CYCLES), .N_WAIT(N_WAIT)) u_ctrl (
        .CLK(din[0]), .RST_N(din[1]), .START(din[2]), .DARK(din[3]), .CMP(din[4]),
        .S1(s1), .S2(s2), .S3(s3), .D(d), .H(h), .TX(tx), .RSTB(rstb), .SEL(sel),
        .LATCH(latch), .CAL_DONE(cal_done), .CAL_SAT(cal_sat), .VALID(valid), .CODE(code)
    );

    assign dout = {code, valid, cal_sat, cal_done, latch, sel, rstb, tx, h, d, s3, s2, s1};
endmodule
