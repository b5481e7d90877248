// col_channel: one channel, the controller col_ctrl driving the model col_model.

`timescale 1ns/1ps

module col_channel #(
    parameter int INT_CYCLES = 20,            // integration, clock cycles
    parameter int ID         = 0,             // column number (model seed)
    parameter bit VERBOSE    = 1              // model prints its parameters
) (
    input  logic       CLK, RST_N, START, DARK,
    input  real        IPH,                   // photocurrent, A
    input  logic       COL_EXT,
    input  real        VCOL_EXT,
    input  real        VOS,                   // extra input-referred offset, V
    output logic       CAL_DONE, CAL_SAT, VALID,
    output logic [5:0] CODE,
    output real        VCOL, VOUT
);
    logic       s1, s2, s3, h, tx, rstb, sel, latch, bfast, cmp;
    logic [5:0] d;

    col_ctrl #(.INT_CYCLES(INT_CYCLES)) u_ctrl (
        .CLK(CLK), .RST_N(RST_N), .START(START), .DARK(DARK), .CMP(cmp),
        .S1(s1), .S2(s2), .S3(s3), .D(d), .H(h), .TX(tx), .RSTB(rstb), .SEL(sel),
        .LATCH(latch), .BFAST(bfast), .CAL_DONE(CAL_DONE), .CAL_SAT(CAL_SAT), .VALID(VALID),
        .CODE(CODE)
    );

    col_model #(.ID(ID), .VERBOSE(VERBOSE)) u_model (
        .S1(s1), .S2(s2), .S3(s3), .H(h), .TX(tx), .RSTB(rstb), .SEL(sel), .LATCH(latch),
        .D(d), .CMP(cmp), .IPH(IPH), .COL_EXT(COL_EXT), .VCOL_EXT(VCOL_EXT), .VOS(VOS),
        .VCOL(VCOL), .VOUT(VOUT)
    );
endmodule
