// noise_tb: output noise of the model on a flat (dark) column, many CDS cycles.
//
// Each cycle as in a frame: phase R 1 us, S1 opens, S2 100 ns later, S3 100 ns after that,
// phase A 1.5 us (10 tau), OUT sampled at its end. Plates at mid code, half cell on.
// Prints model.noise_out_uv: rms of the samples about their mean, uV at OUT.
// Plusargs: +cycles (default 1000: the rms within ~2.2 %, 1/sqrt(2N)), every model parameter as in col_model.

`timescale 1ns/1ps

module noise_tb;
    logic       s1 = 1'b1, s2 = 1'b1, s3 = 1'b0, h = 1'b0;
    logic       cmp;
    real        vcol, vout;
    integer     cycles = 1000;
    real        sum = 0.0, sum2 = 0.0, v0, var_v, mean, rms;

    col_model u_ch (
        .S1(s1), .S2(s2), .S3(s3), .H(h), .TX(1'b0), .RSTB(1'b0), .SEL(1'b1), .LATCH(1'b0),
        .D(6'd32), .CMP(cmp), .IPH(0.0), .COL_EXT(1'b1), .VCOL_EXT(1.7), .VOS(0.0),
        .VCOL(vcol), .VOUT(vout)
    );

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        if (cycles < 2) $fatal(1, "model: cycles must be >= 2");
        for (int i = 0; i < cycles; i++) begin
            s1 = 1'b1; s2 = 1'b1; s3 = 1'b0; h = 1'b0;
            #1000 s1 = 1'b0;                  // phase R 1 us
            #100  begin s2 = 1'b0; h = 1'b1; end
            #100  s3 = 1'b1;
            #1500;                            // phase A 1.5 us
            if (i == 0) v0 = vout;            // sums about the first sample: no cancellation
            sum  = sum + (vout - v0);
            sum2 = sum2 + (vout - v0) * (vout - v0);
            s3 = 1'b0;
            #100;                             // break before make
        end
        mean  = v0 + sum / cycles;
        var_v = (sum2 - sum * sum / cycles) / (cycles - 1);
        rms   = $sqrt(var_v > 0.0 ? var_v : 0.0);
        $display("model.noise_mean_v = %.6f", mean);
        $display("model.noise_out_uv = %.2f", rms * 1e6);
        $display("model.noise_expect_uv = %.2f", u_ch.gain * u_ch.noise_v * 1e6);
        $finish;
    end
endmodule
