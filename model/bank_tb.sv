// bank_tb: a bank of model columns under col_bank, calibrated, then read dark.
//
// NB columns of col_model (ID 0..NB-1: each its own noise draws and, with +res_sd_v, +step_sd,
// +cmp_sd_v, its own offset, trim step and comparator offset) on one col_bank, one bias and one
// set of references (every other plusarg is shared). The row noise is one draw a read (each
// falling edge of S1, the start of a CDS cycle: the calibration's and each frame's), rms
// +row_noise_v, added to every column's input through VOS. RST_N released at 1 us; after
// CAL_DONE, +reads dark frames back to back (START and DARK held).
// Prints, x being a column's dark output input-referred, (VOUT - vout0_v) / gain:
//   bank: nb=NB reads=N row_noise_v=V seed=S
//   bank col=K code=C sat=S res_v=V step_v=V cmp_os_v=V        one line a column (its draws)
//   bank read=J row_v=V vout=V0 V1 ... V(NB-1)                   one line a read, OUT at VALID
//   bank.fpn_uv = X       rms over columns of each column's mean x over the reads (N - 1)
//   bank.banding_uv = X   rms over reads of the row mean of x (N - 1)
//   bank.mean_uv = X      mean of x over columns and reads
// Plusargs: +reads (default 16, >= 2), +row_noise_v (default 0), every model parameter as in
// col_model. Build: make model (build/model/bank.vvp, NB = 64).

`timescale 1ns/1ps

module bank_tb #(
    parameter int NB = 64                     // columns
);
    logic            clk = 1'b0, rst_n = 1'b0, start = 1'b0, dark = 1'b0;
    logic            s1, s2, s3, h, tx, rstb, sel, latch, bfast, cal_done, valid;
    logic [NB-1:0]   cmp, sat;
    logic [6*NB-1:0] d, code;
    real             row_n = 0.0;             // this read's row noise, V at the input
    real             row_noise_v = 0.0;
    real             vread[NB];               // OUT of each column at VALID
    real             res[NB], step[NB], cos[NB];   // each column's drawn res_v, step_v, cmp_os_v
    integer          reads = 16, seed = 1, rng;

    col_bank #(.NB(NB)) u_bank (
        .CLK(clk), .RST_N(rst_n), .START(start), .DARK(dark), .CMP(cmp),
        .S1(s1), .S2(s2), .S3(s3), .H(h), .TX(tx), .RSTB(rstb), .SEL(sel), .LATCH(latch),
        .BFAST(bfast), .CAL_DONE(cal_done), .VALID(valid), .D(d), .CODE(code), .CAL_SAT(sat)
    );

    // place the columns
    for (genvar k = 0; k < NB; k++) begin : g_col
        real vcol, vout;
        col_model #(.ID(k), .VERBOSE(k == 0)) u_m (
            .S1(s1), .S2(s2), .S3(s3), .H(h), .TX(tx), .RSTB(rstb), .SEL(sel), .LATCH(latch),
            .D(d[6*k +: 6]), .CMP(cmp[k]), .IPH(0.0), .COL_EXT(1'b0), .VCOL_EXT(0.0),
            .VOS(row_n), .VCOL(vcol), .VOUT(vout)
        );
        always @(posedge valid) #1 vread[k] = vout;
        initial #1 begin                      // after the model's draws
            res[k]  = u_m.res_v;
            step[k] = u_m.step_v;
            cos[k]  = u_m.cmp_os_v;
        end
    end

    always #50 clk = ~clk;                    // 10 MHz

    // draw the row noise at each read
    always @(negedge s1)
        row_n = (row_noise_v > 0.0) ? row_noise_v * $dist_normal(rng, 0, 1000000) / 1.0e6 : 0.0;

    // read the bank
    real   gain, vout0, x, m_col[NB], rows[$], row_mean, mean, ss, fpn, banding;
    string line;
    initial begin
        void'($value$plusargs("reads=%d", reads));
        void'($value$plusargs("row_noise_v=%f", row_noise_v));
        void'($value$plusargs("seed=%d", seed));
        if (reads < 2) $fatal(1, "bank: reads must be >= 2");
        rng = seed + 7919 * (NB + 1);         // the row's draws: seeded apart from every column
        $display("bank: nb=%0d reads=%0d row_noise_v=%.6e seed=%0d", NB, reads, row_noise_v, seed);
        #1000 rst_n = 1'b1;
        @(posedge cal_done);
        #1;
        for (int k = 0; k < NB; k++)
            $display("bank col=%0d code=%0d sat=%0d res_v=%.6e step_v=%.6e cmp_os_v=%.6e", k,
                     code[6*k +: 6], sat[k], res[k], step[k], cos[k]);
        gain  = g_col[0].u_m.gain;            // shared
        vout0 = g_col[0].u_m.vout0_v;
        for (int k = 0; k < NB; k++) m_col[k] = 0.0;
        @(negedge clk);
        start = 1'b1;
        dark  = 1'b1;
        for (int j = 1; j <= reads; j++) begin
            @(posedge valid);
            #2;
            line = "";
            row_mean = 0.0;
            for (int k = 0; k < NB; k++) begin
                line = {line, $sformatf(" %.7f", vread[k])};
                x = (vread[k] - vout0) / gain;
                m_col[k] += x / reads;
                row_mean += x / NB;
            end
            $display("bank read=%0d row_v=%.6e vout=%s", j, row_n, line);
            rows.push_back(row_mean);
        end
        start = 1'b0;
        dark  = 1'b0;
        // spread over columns of their means, then over reads of the row means (n - 1)
        mean = 0.0;
        ss   = 0.0;
        for (int k = 0; k < NB; k++) mean += m_col[k] / NB;
        for (int k = 0; k < NB; k++) ss += (m_col[k] - mean) ** 2;
        fpn  = $sqrt(ss / (NB - 1));
        row_mean = 0.0;
        ss   = 0.0;
        for (int j = 0; j < reads; j++) row_mean += rows[j] / reads;
        for (int j = 0; j < reads; j++) ss += (rows[j] - row_mean) ** 2;
        banding = $sqrt(ss / (reads - 1));
        $display("bank.fpn_uv = %.3f", 1e6 * fpn);
        $display("bank.banding_uv = %.3f", 1e6 * banding);
        $display("bank.mean_uv = %.3f", 1e6 * mean);
        $finish;
    end

    // watchdog: calibration 11.2 us, a dark frame 3.8 us
    initial begin
        #(20000.0 + 5000.0 * reads);
        $fatal(1, "bank: still running at %.0f us", $realtime / 1000.0);
    end
endmodule
