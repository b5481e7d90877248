// frame_tb: the channel from reset: calibration, then frames at one photocurrent.
//
// Clock 10 MHz (+tclk_ns: another period); RST_N released at 1 us; START pulses after CAL_DONE, one frame at a time.
// Prints "model cal: code=C sat=S t_us=T" and for each frame at VALID's rise
// "model frame=K dark=D vout=V vcol=C t_us=T settle_us=S", S the time from the transfer's start
// until OUT stays within 1.2 mV (0.1 % of 1.2 V) of its level at VALID (benches/settle.sp's
// measure; 0 for a dark frame).
// Plusargs: +frames (default 2), +dark_every (every Nth frame dark; 0: none, default 2),
// +iph_a (photocurrent, A, default 0.45 nA: ~270 mV of column swing), +vos_v, every model parameter as in col_model.

`timescale 1ns/1ps

module frame_tb;
    logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0, dark = 1'b0;
    logic       cal_done, cal_sat, valid;
    logic [5:0] code;
    real        iph = 0.45e-9, vos = 0.0, vcol, vout;
    integer     frames = 2, dark_every = 2;

    col_channel u_ch (
        .CLK(clk), .RST_N(rst_n), .START(start), .DARK(dark), .IPH(iph), .COL_EXT(1'b0),
        .VCOL_EXT(0.0), .VOS(vos), .CAL_DONE(cal_done), .CAL_SAT(cal_sat), .VALID(valid),
        .CODE(code), .VCOL(vcol), .VOUT(vout)
    );

    real        tclk_ns = 100.0;              // clock period (10 MHz), +tclk_ns
    initial void'($value$plusargs("tclk_ns=%f", tclk_ns));
    always #(tclk_ns / 2.0) clk = ~clk;

    // ---- OUT from the transfer's start to VALID, 1 ns apart ----
    real    t_tx, v_trace[$];
    always @(posedge u_ch.tx) if (u_ch.rstb === 1'b1) begin
        t_tx = $realtime;
        v_trace.delete();
        while (valid !== 1'b1) begin
            v_trace.push_back(vout);
            #1;
        end
    end

    function automatic real settle_us(real v_end);
        int i;
        for (i = v_trace.size() - 1; i >= 0; i--)
            if (v_trace[i] > v_end + 1.2e-3 || v_trace[i] < v_end - 1.2e-3) break;
        return (i + 1) * 1e-3;
    endfunction

    initial begin
        void'($value$plusargs("frames=%d", frames));
        void'($value$plusargs("dark_every=%d", dark_every));
        void'($value$plusargs("iph_a=%f", iph));
        void'($value$plusargs("vos_v=%f", vos));
        #1000 rst_n = 1'b1;
        @(posedge cal_done);
        $display("model cal: code=%0d sat=%0d t_us=%.3f", code, cal_sat, $realtime / 1000.0);
        for (int k = 1; k <= frames; k++) begin
            @(negedge clk);
            dark  = (dark_every > 0) && (k % dark_every == 0);
            start = 1'b1;
            @(posedge valid);
            start = 1'b0;
            $display("model frame=%0d dark=%0d vout=%.6f vcol=%.6f t_us=%.3f settle_us=%.3f",
                     k, dark, vout, vcol, $realtime / 1000.0, dark ? 0.0 : settle_us(vout));
            @(negedge valid);
        end
        $finish;
    end
endmodule
