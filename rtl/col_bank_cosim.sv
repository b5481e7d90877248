// col_bank_cosim: col_bank for ngspice d_cosim

`timescale 1ns/1ps

// ngspice's Icarus bridge (ivlng) passes each port as one 32-bit word, so dout goes out as eight
// ports, consecutive slices from its MSB down (dout7 first); d_cosim lists the ports' bits in
// port order, MSB first, so the instance lists dout, MSB first. NB from 1 to 18.
module col_bank_cosim #(
    parameter int NB         = 64,
    parameter int INT_CYCLES = 20,
    parameter int N_WAIT     = 20,
    localparam int W         = 13 * NB + 11,      // dout bits
    localparam int S         = (W + 7) / 8        // bits of dout6 .. dout0; dout7 the rest
) (
    // din = {CMP[NB-1:0], DARK, START, RST_N, CLK}: CLK bit 0, CMP[k] bit 4+k
    input  wire [NB+3:0]    din,
    // dout = {CODE[NB-1] .. CODE[0] (6 bits each, CODE5 first), CAL_SAT[NB-1:0], BFAST, VALID,
    //         CAL_DONE, LATCH, SEL, RSTB, TX, H, S3, S2, S1, D[NB-1] .. D[0] (6 bits each)}:
    // D of column k in bits 6k+5..6k, S1 bit 6NB, BFAST bit 6NB+10, CAL_SAT[k] bit 6NB+11+k,
    // CODE of column k in bits 7NB+16+6k..7NB+11+6k; dout = {dout7, dout6, ..., dout0}
    output wire [W-7*S-1:0] dout7,
    output wire [S-1:0]     dout6, dout5, dout4, dout3, dout2, dout1, dout0
);
    wire            s1, s2, s3, h, tx, rstb, sel, latch, bfast, cal_done, valid;
    wire [6*NB-1:0] d, code;
    wire [NB-1:0]   cal_sat;

    // stop on a bank the bridge cannot carry
    if (NB < 1 || NB > 18) begin : g_nb_range
        initial $fatal(1, "col_bank_cosim: NB = %0d, 1 to 18 fit d_cosim's 32-bit ports", NB);
    end

    // unpack din
    col_bank #(.NB(NB), .INT_CYCLES(INT_CYCLES), .N_WAIT(N_WAIT)) u_bank (
        .CLK(din[0]), .RST_N(din[1]), .START(din[2]), .DARK(din[3]), .CMP(din[NB+3:4]),
        .S1(s1), .S2(s2), .S3(s3), .H(h), .TX(tx), .RSTB(rstb), .SEL(sel), .LATCH(latch),
        .BFAST(bfast), .CAL_DONE(cal_done), .VALID(valid), .D(d), .CODE(code),
        .CAL_SAT(cal_sat)
    );

    // pack the outputs, codes first, plates last
    assign {dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0} =
        {code, cal_sat, bfast, valid, cal_done, latch, sel, rstb, tx, h, s3, s2, s1, d};
endmodule
