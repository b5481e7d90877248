// col_ctrl: one column's controller

`timescale 1ns/1ps

module col_ctrl #(
    parameter int INT_CYCLES = 20,           // integration time in clock cycles (>= 1)
    parameter int N_WAIT     = 20            // bias and OTA up before phase R (DR-5; >= 1)
) (
    input  logic       CLK,
    input  logic       RST_N,                 // asynchronous, active low
    input  logic       START,                 // frame request (asynchronous)
    input  logic       DARK,                  // dark frame when START is taken (asynchronous)
    input  logic       CMP,                   // sa_latch decision, 1: OUT > VOUT0
    output logic       S1,                    // auto-zero switch OUT-X, 1 = closed
    output logic       S2,                    // CFB-VOUT0, 1 = closed
    output logic       S3,                    // CFB-OUT, 1 = closed
    output logic [5:0] D,                     // trim plate pattern, 1 = VTRIMH
    output logic       H,                     // half cell, 1 = VTRIMH
    output logic       TX,                    // pixel transfer gate
    output logic       RSTB,                  // pixel reset, active low
    output logic       SEL,                   // pixel row select
    output logic       LATCH,                 // sa_latch clock, 1 = evaluate
    output logic       BFAST,                 // bias filter bypass, 1 = closed (fast)
    output logic       CAL_DONE,
    output logic       CAL_SAT,               // final code 0 or 63
    output logic       VALID,                 // OUT valid
    output logic [5:0] CODE                   // held trim code (observation)
);
    logic       sar_rst_n, load, plates, done;
    logic [5:0] take, set;

    // sequence the column
    col_seq #(.INT_CYCLES(INT_CYCLES), .N_WAIT(N_WAIT)) u_seq (
        .CLK(CLK), .RST_N(RST_N), .START(START), .DARK(DARK),
        .S1(S1), .S2(S2), .S3(S3), .H(H), .TX(TX), .RSTB(RSTB), .SEL(SEL), .LATCH(LATCH),
        .BFAST(BFAST), .CAL_DONE(CAL_DONE), .VALID(VALID),
        .SAR_RST_N(sar_rst_n), .SAR_LOAD(load), .SAR_TAKE(take), .SAR_SET(set),
        .SAR_PLATES(plates), .SAR_DONE(done)
    );

    // search its trim code
    col_sar u_sar (
        .CLK(CLK), .RST_N(sar_rst_n), .CMP(CMP), .LOAD(load), .TAKE(take), .SET(set),
        .PLATES(plates), .DONE(done), .D(D), .CODE(CODE), .CAL_SAT(CAL_SAT)
    );
endmodule
