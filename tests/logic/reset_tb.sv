// reset_tb: col_ctrl and col_bank from power-up with unknown inputs; no output may stay X or Z
// after reset.
//
// Clock running from t = 0; RST_N low from t = 0. START, DARK and CMP are X for the first
// 2 us of reset, then known (0). RST_N released at 3 us; from two cycles later every output bit
// of col_ctrl (24, BFAST included) and of col_bank with NB = 4 (63) is checked on every clock
// edge (both) for 400 cycles: calibration with each CMP a fixed pseudo-random 0/1 pattern (its
// own for each of the five), then a light frame, a dark frame and frames back to back.
// Prints "reset check ..." lines, logic.reset_unknown (output bits found X or Z, summed over
// the edges checked) and logic.reset_edges (edges checked).

`timescale 1ns/1ps

module reset_tb;
    localparam int NB = 4;
    logic       clk = 1'b0, rst_n = 1'b0, start = 1'bx, dark = 1'bx, cmp = 1'bx;
    logic       s1, s2, s3, h, tx, rstb, sel, latch, bfast, cal_done, cal_sat, valid;
    logic [5:0] d, code;
    logic [NB-1:0]   b_cmp = 'x, b_sat;
    logic [6*NB-1:0] b_d, b_code;
    logic [10:0]     b_g;                     // the bank's global lines
    integer     unknown = 0, edges = 0, in_reset_unknown = 0;
    bit         checking = 1'b0;

    col_ctrl u_ctrl (
        .CLK(clk), .RST_N(rst_n), .START(start), .DARK(dark), .CMP(cmp),
        .S1(s1), .S2(s2), .S3(s3), .D(d), .H(h), .TX(tx), .RSTB(rstb), .SEL(sel),
        .LATCH(latch), .BFAST(bfast), .CAL_DONE(cal_done), .CAL_SAT(cal_sat), .VALID(valid),
        .CODE(code)
    );

    col_bank #(.NB(NB)) u_bank (
        .CLK(clk), .RST_N(rst_n), .START(start), .DARK(dark), .CMP(b_cmp),
        .S1(b_g[0]), .S2(b_g[1]), .S3(b_g[2]), .H(b_g[3]), .TX(b_g[4]), .RSTB(b_g[5]),
        .SEL(b_g[6]), .LATCH(b_g[7]), .BFAST(b_g[8]), .CAL_DONE(b_g[9]), .VALID(b_g[10]),
        .D(b_d), .CODE(b_code), .CAL_SAT(b_sat)
    );

    always #50 clk = ~clk;                    // 10 MHz

    // every output, one vector: col_ctrl's 24, then col_bank's 13 NB + 11
    localparam int N_OUT = 24 + 13 * NB + 11;
    wire [N_OUT-1:0] outs = {b_code, b_sat, b_d, b_g,
                             bfast, code, valid, cal_sat, cal_done, latch, sel, rstb, tx, h, d, s3, s2, s1};
    localparam string NAMES = "col_ctrl: S1 S2 S3 D0..5 H TX RSTB SEL LATCH CAL_DONE CAL_SAT VALID CODE0..5 BFAST; then col_bank";

    function automatic int n_unknown(logic [N_OUT-1:0] v);
        int n = 0;
        for (int i = 0; i < N_OUT; i++) if (v[i] === 1'bx || v[i] === 1'bz) n++;
        return n;
    endfunction

    always @(clk) begin
        #1;                                   // after the edge's updates
        if (checking) begin
            edges++;
            if (n_unknown(outs) > 0) begin
                unknown += n_unknown(outs);
                if (unknown <= 20)
                    $display("reset check: FAIL at %.0f ns, outputs %b (bit 0 = S1)", $realtime, outs);
            end
        end else if (rst_n === 1'b0 && $realtime > 200.0)
            in_reset_unknown += n_unknown(outs);
    end

    // CMP: a fixed pattern, new on each falling edge
    integer seed = 11;
    always @(negedge clk) if ($realtime > 2000.0) begin
        cmp <= $random(seed) & 1;
        b_cmp <= $random(seed) & 4'hf;
    end

    initial begin
        #2000;
        start = 1'b0;                         // inputs known, still in reset
        dark  = 1'b0;
        #1000 rst_n = 1'b1;                   // release at 3 us (a falling clock edge)
        @(posedge clk);
        @(posedge clk);
        checking = 1'b1;                      // two cycles after the release
        wait (cal_done === 1'b1);
        repeat (3) @(negedge clk);
        start = 1'b1;                         // a light frame
        repeat (4) @(negedge clk);
        start = 1'b0;
        wait (valid === 1'b1);
        wait (valid === 1'b0);
        dark  = 1'b1;                         // a dark frame
        start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
        dark  = 1'b0;
        wait (valid === 1'b1);
        wait (valid === 1'b0);
        start = 1'b1;                         // back to back until 400 cycles
        while (edges < 800) @(posedge clk);
        checking = 1'b0;
        $display("reset check: outputs %s", NAMES);
        $display("reset check: %0d output bits X or Z while RST_N was low (from 200 ns)", in_reset_unknown);
        $display("logic.reset_edges = %0d", edges);
        $display("logic.reset_unknown = %0d", unknown);
        $finish;
    end

    initial begin                             // watchdog
        #1ms;
        $display("reset check: FAIL (still running at 1 ms; CAL_DONE %b, VALID %b)", cal_done, valid);
        $display("logic.reset_edges = %0d", edges);
        $display("logic.reset_unknown = %0d", unknown + 1);
        $finish;
    end
endmodule
