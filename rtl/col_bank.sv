// col_bank: controller of a bank of columns

`timescale 1ns/1ps

module col_bank #(
    parameter int NB         = 64,           // columns
    parameter int INT_CYCLES = 20,           // integration time in clock cycles (>= 1)
    parameter int N_WAIT     = 20            // bias and OTA up before phase R (DR-5; >= 1)
) (
    input  logic            CLK,
    input  logic            RST_N,            // asynchronous, active low
    input  logic            START,            // frame request (asynchronous)
    input  logic            DARK,             // dark frame when START is taken (asynchronous)
    input  logic [NB-1:0]   CMP,              // column k's sa_latch decision, 1: OUT > VOUT0
    output logic            S1,               // auto-zero switches OUT-X, 1 = closed
    output logic            S2,               // CFB-VOUT0, 1 = closed
    output logic            S3,               // CFB-OUT, 1 = closed
    output logic            H,                // half cells, 1 = VTRIMH
    output logic            TX,               // pixel transfer gates (the row)
    output logic            RSTB,             // pixel reset, active low
    output logic            SEL,              // pixel row select
    output logic            LATCH,            // sa_latch clocks, 1 = evaluate
    output logic            BFAST,            // bank bias filter bypass, 1 = closed (fast)
    output logic            CAL_DONE,
    output logic            VALID,            // OUT valid, every column
    output logic [6*NB-1:0] D,                // column k's plates in bits 6k+5..6k, 1 = VTRIMH
    output logic [6*NB-1:0] CODE,             // column k's held code in bits 6k+5..6k
    output logic [NB-1:0]   CAL_SAT           // column k's final code 0 or 63
);
    logic       sar_rst_n, load, plates, done;
    logic [5:0] take, set;

    // sequence the bank
    col_seq #(.INT_CYCLES(INT_CYCLES), .N_WAIT(N_WAIT)) u_seq (
        .CLK(CLK), .RST_N(RST_N), .START(START), .DARK(DARK),
        .S1(S1), .S2(S2), .S3(S3), .H(H), .TX(TX), .RSTB(RSTB), .SEL(SEL), .LATCH(LATCH),
        .BFAST(BFAST), .CAL_DONE(CAL_DONE), .VALID(VALID),
        .SAR_RST_N(sar_rst_n), .SAR_LOAD(load), .SAR_TAKE(take), .SAR_SET(set),
        .SAR_PLATES(plates), .SAR_DONE(done)
    );

    // search each column's trim code
    for (genvar k = 0; k < NB; k++) begin : g_col
        col_sar u_sar (
            .CLK(CLK), .RST_N(sar_rst_n), .CMP(CMP[k]), .LOAD(load), .TAKE(take), .SET(set),
            .PLATES(plates), .DONE(done), .D(D[6*k +: 6]), .CODE(CODE[6*k +: 6]),
            .CAL_SAT(CAL_SAT[k])
        );
    end
endmodule
