// logic_tb: self-checking bench of col_ctrl and col_bank around the channel model.
//
// One channel (model/col_channel.sv) at 10 MHz, the model's parameters from
// tests/cases/model/tt.args (tests/logic/run.py passes them). The residual of each case is set
// through the model's VOS: residual r = res_v + VOS, input-referred.
// Beside it, on the same CLK, RST_N, START, DARK and light: col_bank (NB = 4) driving four
// models (ID 1..4, each its own noise draws) with residuals -20.5, -5.5, +3.5, +25.5 mV (mid-code:
// off by two needs a 4-sigma draw), and the two d_cosim wrappers (col_ctrl_cosim,
// col_bank_cosim), all run through every case below.
// Expected figures, from col_ctrl's header (cycles of 100 ns):
//   code      largest c in 0..63 with r - step_v (c - 32) > cmp_os_v / gain (truncating SAR):
//             within +-1 of it for r alone, and exactly for r + n, n the model's noise draw of
//             that search (read from the model); CAL_SAT for 0 or 63 of the latter
//   CAL_DONE  111 cycles after the first clock edge that follows RST_N's release:
//             sync 2 + wait 20 + phase R 10 + switch 3 + settle 15 + SAR 60 + hold 2 - 1
//   LATCH     6 pulses 1 us apart, the first 57 cycles after that edge (SAR from cycle 49,
//             LATCH in cycle 8 of a bit, CMP read 2 edges later: >= 180 ns static)
//   VALID     56 cycles after the first edge after START (sync 2 + shutter 2 + integrate 20 +
//             reset 2 + phase R 10 + switch 3 + transfer 2 + settle 15); dark: 36 (no
//             integration); high 2 cycles; back-to-back frames 58 cycles apart
//   OUT       at VALID: vout0 + gain (cg IPH t_int + r - step (code - 32) - half + n), with
//             t_int = 37 cycles (shutter's end to the transfer's end) and n the model's draw;
//             a dark frame without the photocharge term, also under light
//   frame     S1 opens; 1 cycle later S2 opens and the plates and H step; 1 later S3 closes;
//             TX pulses 2 (light) or 1 (dark: shutter only), RSTB released 2 or 0 times
//   BFAST     1 in reset; falls 21 cycles after the first edge after the release (sync 2 +
//             wait 20 - 1: the edge that begins phase R); 0 from then on, frames included
//   bank      each column's code by the same rule from its own r + n, CAL_SAT likewise, OUT at
//             VALID by the same rule; on every clock edge and reset change (sampled 1 ns
//             after): the bank's S1 S2 S3 H TX RSTB SEL LATCH VALID CAL_DONE BFAST equal
//             col_ctrl's, and column k's D, CODE, CAL_SAT equal those of a col_ctrl driven by
//             column k's CMP; each d_cosim vector equals its packing (doc/blocks/controller.md)
// Prints one line per check ("logic check NAME: PASS|FAIL ...") and logic.failures.
// Listed misses (checks that fail at this revision): none.

`timescale 1ns/1ps

module logic_tb;
    localparam real TCK      = 100.0;         // ns
    localparam real T_CAL    = 111 * TCK + 50.0;   // RST_N released on a falling clock edge
    localparam real T_LIGHT  = 56 * TCK + 50.0;    // START raised on a falling clock edge
    localparam real T_DARK   = 36 * TCK + 50.0;
    localparam real T_B2B    = 58 * TCK;
    localparam real T_LATCH0 = 57 * TCK + 50.0;    // first LATCH (cycle 8 of the first bit)
    localparam real T_INT    = 37 * TCK * 1e-9;    // s
    localparam real IPH_L    = 0.45e-9;            // A: ~270 mV of column swing
    localparam real TOL_OUT  = 1e-3;               // V at OUT
    localparam real T_BFAST  = 21 * TCK + 50.0;    // BFAST falls (phase R begins)
    localparam int  NB       = 4;                  // bank columns

    logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0, dark = 1'b0;
    logic       cal_done, cal_sat, valid;
    logic [5:0] code;
    real        iph = 0.0, vos = 0.0, vcol, vout;

    col_channel u_ch (
        .CLK(clk), .RST_N(rst_n), .START(start), .DARK(dark), .IPH(iph), .COL_EXT(1'b0),
        .VCOL_EXT(0.0), .VOS(vos), .CAL_DONE(cal_done), .CAL_SAT(cal_sat), .VALID(valid),
        .CODE(code), .VCOL(vcol), .VOUT(vout)
    );

    always #50 clk = ~clk;                    // 10 MHz

    // ---- the bank: col_bank around four models ----
    logic            b_s1, b_s2, b_s3, b_h, b_tx, b_rstb, b_sel, b_latch, b_bfast, b_cal_done, b_valid;
    logic [NB-1:0]   b_cmp, b_sat;
    logic [6*NB-1:0] b_d, b_code;
    real             b_res[NB];               // column k's residual r, input-referred
    real             b_n[NB];                 // column k's noise draw of this CDS cycle
    real             b_out[NB], b_nv[NB];     // column k's OUT and draw at VALID
    integer          b_mism = 0, b_col_mism = 0, cs_mism = 0, samples = 0;
    event            b_set;                   // b_res changed

    col_bank #(.NB(NB)) u_bank (
        .CLK(clk), .RST_N(rst_n), .START(start), .DARK(dark), .CMP(b_cmp),
        .S1(b_s1), .S2(b_s2), .S3(b_s3), .H(b_h), .TX(b_tx), .RSTB(b_rstb), .SEL(b_sel),
        .LATCH(b_latch), .BFAST(b_bfast), .CAL_DONE(b_cal_done), .VALID(b_valid), .D(b_d),
        .CODE(b_code), .CAL_SAT(b_sat)
    );

    for (genvar k = 0; k < NB; k++) begin : g_col
        real        vos = 0.0, vcol, vout;
        logic [5:0] r_d, r_code;
        logic       r_sat;

        col_model #(.ID(k + 1), .VERBOSE(0)) u_m (
            .S1(b_s1), .S2(b_s2), .S3(b_s3), .H(b_h), .TX(b_tx), .RSTB(b_rstb), .SEL(b_sel),
            .LATCH(b_latch), .D(b_d[6*k +: 6]), .CMP(b_cmp[k]), .IPH(iph), .COL_EXT(1'b0),
            .VCOL_EXT(0.0), .VOS(vos), .VCOL(vcol), .VOUT(vout)
        );

        // reference: col_ctrl on column k's decisions
        col_ctrl u_ref (
            .CLK(clk), .RST_N(rst_n), .START(start), .DARK(dark), .CMP(b_cmp[k]),
            .S1(), .S2(), .S3(), .D(r_d), .H(), .TX(), .RSTB(), .SEL(), .LATCH(), .BFAST(),
            .CAL_DONE(), .CAL_SAT(r_sat), .VALID(), .CODE(r_code)
        );

        always @(b_set) vos = b_res[k] - u_m.res_v;
        always @(u_m.n_v) b_n[k] = u_m.n_v;
        always @(posedge b_valid) begin
            #1 b_out[k] = vout;
            b_nv[k] = u_m.n_v;
        end
        always @(clk or rst_n) begin
            #1;
            if (r_d !== b_d[6*k +: 6] || r_code !== b_code[6*k +: 6] || r_sat !== b_sat[k]) begin
                b_col_mism++;
                if (b_col_mism <= 5)
                    $display("logic bank: column %0d at %.0f ns: D %b CODE %b CAL_SAT %b, col_ctrl %b %b %b",
                             k, $realtime, b_d[6*k +: 6], b_code[6*k +: 6], b_sat[k], r_d, r_code, r_sat);
            end
        end
    end

    // ---- the d_cosim wrappers ----
    localparam int    CB_S = (13 * NB + 11 + 7) / 8;   // bits of col_bank_cosim's dout6 .. dout0
    wire [23:0]       c_dout;
    wire [13*NB+10:0] cb_dout;                // {dout7, ..., dout0}
    col_ctrl_cosim u_cc (.din({u_ch.cmp, dark, start, rst_n, clk}), .dout(c_dout));
    col_bank_cosim #(.NB(NB)) u_cb (
        .din({b_cmp, dark, start, rst_n, clk}), .dout7(cb_dout[13*NB+10:7*CB_S]),
        .dout6(cb_dout[7*CB_S-1:6*CB_S]), .dout5(cb_dout[6*CB_S-1:5*CB_S]),
        .dout4(cb_dout[5*CB_S-1:4*CB_S]), .dout3(cb_dout[4*CB_S-1:3*CB_S]),
        .dout2(cb_dout[3*CB_S-1:2*CB_S]), .dout1(cb_dout[2*CB_S-1:CB_S]), .dout0(cb_dout[CB_S-1:0])
    );

    // pack col_bank's outputs bit by bit, as documented
    function automatic logic [13*NB+10:0] bank_packed();
        logic [13*NB+10:0] v;
        for (int k = 0; k < NB; k++) begin
            v[6*k +: 6]            = b_d[6*k +: 6];
            v[6*NB + 11 + k]       = b_sat[k];
            v[7*NB + 11 + 6*k +: 6] = b_code[6*k +: 6];
        end
        v[6*NB]      = b_s1;
        v[6*NB + 1]  = b_s2;
        v[6*NB + 2]  = b_s3;
        v[6*NB + 3]  = b_h;
        v[6*NB + 4]  = b_tx;
        v[6*NB + 5]  = b_rstb;
        v[6*NB + 6]  = b_sel;
        v[6*NB + 7]  = b_latch;
        v[6*NB + 8]  = b_cal_done;
        v[6*NB + 9]  = b_valid;
        v[6*NB + 10] = b_bfast;
        return v;
    endfunction

    // compare on every clock edge and reset change
    wire [10:0] g_ctrl = {u_ch.s1, u_ch.s2, u_ch.s3, u_ch.h, u_ch.tx, u_ch.rstb, u_ch.sel,
                          u_ch.latch, valid, cal_done, u_ch.bfast};
    wire [10:0] g_bank = {b_s1, b_s2, b_s3, b_h, b_tx, b_rstb, b_sel, b_latch, b_valid,
                          b_cal_done, b_bfast};
    always @(clk or rst_n) begin
        #1;
        samples++;
        if (g_bank !== g_ctrl) begin
            b_mism++;
            if (b_mism <= 5)
                $display("logic bank: at %.0f ns S1 S2 S3 H TX RSTB SEL LATCH VALID CAL_DONE BFAST %b, col_ctrl %b",
                         $realtime, g_bank, g_ctrl);
        end
        if (c_dout !== {u_ch.bfast, code, valid, cal_sat, cal_done, u_ch.latch, u_ch.sel, u_ch.rstb,
                        u_ch.tx, u_ch.h, u_ch.d, u_ch.s3, u_ch.s2, u_ch.s1}
            || cb_dout !== bank_packed()) begin
            cs_mism++;
            if (cs_mism <= 5)
                $display("logic cosim: at %.0f ns col_ctrl_cosim %b, col_bank_cosim %b", $realtime,
                         c_dout, cb_dout);
        end
    end

    // ---- check bookkeeping ----
    integer failures = 0, checks = 0;

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) failures++;
        $display("logic check %s: %s (%s)", name, ok ? "PASS" : "FAIL", detail);
    endtask

    // ---- events ----
    real    t_rel, t_cal, t_start, t_vrise, t_vfall, vout_v, n_v_v;
    integer n_valid = 0, n_tx = 0;
    always @(posedge cal_done) t_cal = $realtime;
    always @(posedge valid) begin
        t_vrise = $realtime;
        n_valid++;
        #1 vout_v = vout;
        n_v_v = u_ch.u_model.n_v;
    end
    always @(negedge valid) t_vfall = $realtime;
    always @(posedge u_ch.tx) n_tx++;

    // switch order and pixel pulses of a frame
    real    t_s1f, t_s2f, t_s3r, t_hr, t_d;
    integer n_rstb = 0;
    always @(negedge u_ch.s1) t_s1f = $realtime;
    always @(negedge u_ch.s2) t_s2f = $realtime;
    always @(posedge u_ch.s3) t_s3r = $realtime;
    always @(posedge u_ch.h)  t_hr  = $realtime;
    always @(u_ch.d) if (t_d < t_s1f) t_d = $realtime;   // first change after S1 opens
    always @(posedge u_ch.rstb) n_rstb++;
    real    t_bfast_f;
    integer n_bfast_r = 0;
    bit     bfast_rel;                        // BFAST as RST_N was released
    always @(negedge u_ch.bfast) t_bfast_f = $realtime;
    always @(posedge u_ch.bfast) if (rst_n === 1'b1) n_bfast_r++;
    real    t_latch[$];                       // LATCH rises since the last reset
    always @(posedge u_ch.latch) t_latch.push_back($realtime);

    // ---- model's expectations ----
    function automatic int exp_code(real r);
        real x;
        int  c;
        x = (r - u_ch.u_model.cmp_os_v / u_ch.u_model.gain) / u_ch.u_model.step_v;
        c = $rtoi($ceil(32.0 + x)) - 1;
        if (c < 0)  c = 0;
        if (c > 63) c = 63;
        return c;
    endfunction

    function automatic real exp_out(real r, int c, real q, real n);
        return u_ch.u_model.vout0_v + u_ch.u_model.gain * (u_ch.u_model.cg_vpc * q + r
               - u_ch.u_model.step_v * (c - 32) - u_ch.u_model.half_v + n);
    endfunction

    // ---- stimulus steps ----
    task automatic reset_to(real r);          // RST_N low 5 cycles, released on a falling edge
        rst_n = 1'b0;
        start = 1'b0;
        dark  = 1'b0;
        iph   = 0.0;
        vos   = r - u_ch.u_model.res_v;
        repeat (5) @(negedge clk);
        bfast_rel = u_ch.bfast;
        n_bfast_r = 0;
        rst_n = 1'b1;
        t_rel = $realtime;
        t_latch.delete();
    endtask

    task automatic wait_cal(input int max_cycles, output bit ok);
        ok = 1'b0;
        for (int i = 0; i < max_cycles && !ok; i++) begin
            @(negedge clk);
            ok = (cal_done === 1'b1);
        end
    endtask

    task automatic wait_valid(input integer n_before, input int max_cycles, output bit ok);
        ok = 1'b0;
        for (int i = 0; i < max_cycles && !ok; i++) begin
            @(negedge clk);
            ok = (n_valid > n_before);
        end
    endtask

    function automatic string fmt_t(real t, real t_exp);
        return $sformatf("%.1f ns, expected %.1f", t, t_exp);
    endfunction

    // ---- calibration from residual r ----
    task automatic cal_case(input string name, input real r, output int got);
        bit ok;
        int ce, cn;
        reset_to(r);
        wait_cal(200, ok);
        check({name, "_done"}, ok && ($realtime - t_rel) < 200 * TCK, ok ? "CAL_DONE rose" : "no CAL_DONE in 200 cycles");
        got = code;
        if (!ok) return;
        ce = exp_code(r);
        cn = exp_code(r + u_ch.u_model.n_v);
        check({name, "_time"}, t_cal - t_rel > T_CAL - 1.0 && t_cal - t_rel < T_CAL + 1.0,
              fmt_t(t_cal - t_rel, T_CAL));
        check({name, "_code"}, int'(code) >= ce - 1 && int'(code) <= ce + 1,
              $sformatf("code %0d, expected %0d +-1 from r %.2f mV", code, ce, r * 1e3));
        ok = t_latch.size() == 6;
        for (int k = 0; k < t_latch.size(); k++)
            ok &= t_latch[k] - t_rel > T_LATCH0 + k * 10 * TCK - 1.0
                  && t_latch[k] - t_rel < T_LATCH0 + k * 10 * TCK + 1.0;
        check({name, "_latch"}, ok, $sformatf("%0d LATCH pulses, the first %.1f ns after the release; expected 6 from %.1f, 1 us apart",
              t_latch.size(), t_latch.size() > 0 ? t_latch[0] - t_rel : -1.0, T_LATCH0));
        check({name, "_code_draw"}, int'(code) == cn,
              $sformatf("code %0d, expected %0d from r + n = %.3f mV", code, cn,
                        (r + u_ch.u_model.n_v) * 1e3));
        check({name, "_sat"}, cal_sat === (cn == 0 || cn == 63),
              $sformatf("CAL_SAT %b, expected %0d", cal_sat, cn == 0 || cn == 63));
        check({name, "_bfast"}, bfast_rel === 1'b1 && t_bfast_f - t_rel > T_BFAST - 1.0
              && t_bfast_f - t_rel < T_BFAST + 1.0 && n_bfast_r == 0 && u_ch.bfast === 1'b0,
              $sformatf("BFAST %b at the release, fell %.1f ns after it (expected %.1f), %0d rises since",
                        bfast_rel, t_bfast_f - t_rel, T_BFAST, n_bfast_r));
        bank_cal({name, "_bank"});
    endtask

    // ---- the bank's codes after a calibration: each column by the same rule ----
    task automatic bank_cal(input string name);
        bit    ok = 1'b1;
        int    ce, cn, c;
        string got = "", exp = "";
        for (int k = 0; k < NB; k++) begin
            c  = b_code[6*k +: 6];
            ce = exp_code(b_res[k]);
            cn = exp_code(b_res[k] + b_n[k]);
            ok &= c == cn && c >= ce - 1 && c <= ce + 1 && b_sat[k] === (cn == 0 || cn == 63);
            got = {got, $sformatf(" %0d/%b", c, b_sat[k])};
            exp = {exp, $sformatf(" %0d/%0d", cn, cn == 0 || cn == 63)};
        end
        check(name, ok && b_cal_done === 1'b1,
              $sformatf("CAL_DONE %b; code/CAL_SAT of columns 0..3:%s; expected from r + n:%s (and within +-1 of r alone)",
                        b_cal_done, got, exp));
    endtask

    // ---- one frame: START held n_hold cycles ----
    task automatic frame_case(input string name, input bit is_dark, input bit lit, input real r);
        bit  ok;
        int  nb, ntx, nrst;
        real q, ve, te;
        iph  = lit ? IPH_L : 0.0;
        nb   = n_valid;
        ntx  = n_tx;
        nrst = n_rstb;
        @(negedge clk);
        dark    = is_dark;
        start   = 1'b1;
        t_start = $realtime;
        repeat (4) @(negedge clk);
        start = 1'b0;
        dark  = 1'b0;
        wait_valid(nb, 100, ok);
        check({name, "_valid"}, ok, ok ? "VALID rose" : "no VALID in 100 cycles");
        if (!ok) return;
        @(negedge valid);
        te = is_dark ? T_DARK : T_LIGHT;
        check({name, "_valid_time"}, t_vrise - t_start > te - 1.0 && t_vrise - t_start < te + 1.0,
              fmt_t(t_vrise - t_start, te));
        check({name, "_valid_width"}, t_vfall - t_vrise > 2 * TCK - 1.0 && t_vfall - t_vrise < 2 * TCK + 1.0,
              fmt_t(t_vfall - t_vrise, 2 * TCK));
        check({name, "_switch_order"}, t_s2f - t_s1f > TCK - 1.0 && t_s2f - t_s1f < TCK + 1.0
              && t_hr - t_s1f > TCK - 1.0 && t_hr - t_s1f < TCK + 1.0
              && t_d - t_s1f > TCK - 1.0 && t_d - t_s1f < TCK + 1.0
              && t_s3r - t_s1f > 2 * TCK - 1.0 && t_s3r - t_s1f < 2 * TCK + 1.0,
              $sformatf("after S1 opens: S2 opens %.0f, H and D %.0f / %.0f, S3 closes %.0f ns; expected 100, 100, 200",
                        t_s2f - t_s1f, t_hr - t_s1f, t_d - t_s1f, t_s3r - t_s1f));
        check({name, "_pixel_pulses"}, n_tx - ntx == (is_dark ? 1 : 2) && n_rstb - nrst == (is_dark ? 0 : 2),
              $sformatf("TX %0d, RSTB releases %0d; expected %0d, %0d", n_tx - ntx, n_rstb - nrst,
                        is_dark ? 1 : 2, is_dark ? 0 : 2));
        q  = is_dark ? 0.0 : IPH_L * T_INT;
        ve = exp_out(r, code, q, n_v_v);
        check({name, "_out"}, vout_v > ve - TOL_OUT && vout_v < ve + TOL_OUT,
              $sformatf("OUT %.5f V at VALID, expected %.5f +-%.1f mV", vout_v, ve, TOL_OUT * 1e3));
        check({name, "_bfast"}, u_ch.bfast === 1'b0 && n_bfast_r == 0,
              $sformatf("BFAST %b at the frame's end, %0d rises since the release", u_ch.bfast, n_bfast_r));
        bank_out({name, "_bank_out"}, q);
    endtask

    // ---- the bank's OUT at VALID: each column by the same rule ----
    task automatic bank_out(input string name, input real q);
        bit  ok = 1'b1;
        real e, worst = 0.0;
        for (int k = 0; k < NB; k++) begin
            e = b_out[k] - exp_out(b_res[k], b_code[6*k +: 6], q, b_nv[k]);
            if (e < 0.0) e = -e;
            if (e > worst) worst = e;
            ok &= e < TOL_OUT;
        end
        check(name, ok, $sformatf("worst |OUT - expected| over %0d columns %.3f mV (+-%.1f)",
                                  NB, worst * 1e3, TOL_OUT * 1e3));
    endtask

    // ---- the cases ----
    initial begin
        int  c_pos, c, nb, ntx;
        bit  ok, clean;
        real r_pos, tb[$];

        r_pos = 5.5e-3;
        b_res[0] = -20.5e-3;                  // the bank's residuals, mid-code
        b_res[1] = -5.5e-3;
        b_res[2] = 3.5e-3;
        b_res[3] = 25.5e-3;
        #1;                                   // the model has read its plusargs
        -> b_set;
        $display("logic: model gain %.4f, res_v %.2f mV, step_v %.3f mV, noise_v %.0f uV",
                 u_ch.u_model.gain, u_ch.u_model.res_v * 1e3, u_ch.u_model.step_v * 1e3,
                 u_ch.u_model.noise_v * 1e6);

        // calibration from a positive, negative, zero residual; both ends and next to them
        cal_case("cal_pos",   r_pos,    c_pos);
        cal_case("cal_neg",   -7.5e-3,  c);
        cal_case("cal_zero",  0.0,      c);
        cal_case("cal_end0",  -40e-3,   c);
        check("cal_end0_exact", c == 0, $sformatf("code %0d, expected 0", c));
        cal_case("cal_end63", 40e-3,    c);
        check("cal_end63_exact", c == 63, $sformatf("code %0d, expected 63", c));
        cal_case("cal_near0", -30.5e-3, c);
        cal_case("cal_near63", 30.5e-3, c);

        // RST_N asserted mid-search: a clean restart, the same final code
        reset_to(r_pos);
        repeat (75) @(negedge clk);           // SAR from cycle ~51: bit 3 under trial
        #23 rst_n = 1'b0;                     // asynchronous, off the clock edges
        #1;
        check("rst_mid_cal_outputs", cal_done === 1'b0 && u_ch.s1 === 1'b1 && u_ch.s2 === 1'b1
              && u_ch.s3 === 1'b0 && u_ch.d === 6'd32 && code === 6'd32 && u_ch.latch === 1'b0
              && u_ch.bfast === 1'b1,
              $sformatf("CAL_DONE %b S1 %b S2 %b S3 %b D %0d CODE %0d LATCH %b BFAST %b in reset",
                        cal_done, u_ch.s1, u_ch.s2, u_ch.s3, u_ch.d, code, u_ch.latch, u_ch.bfast));
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        t_rel = $realtime;
        clean = 1'b1;
        for (int i = 0; i < 100; i++) begin   // the search restarts from the wait (S3 at ~34)
            @(negedge clk);
            if (cal_done !== 1'b0 || (i < 30 && u_ch.s3 !== 1'b0)) clean = 1'b0;
        end
        check("rst_mid_cal_restart", clean, "CAL_DONE low and S3 open until the new search");
        wait_cal(100, ok);
        check("rst_mid_cal_time", ok && t_cal - t_rel > T_CAL - 1.0 && t_cal - t_rel < T_CAL + 1.0,
              fmt_t(t_cal - t_rel, T_CAL));
        // the same rule as the clean search (cal_pos_code_draw); with its own noise draw the
        // code may differ from that search's by a code or, 1.5 % of seeds, two
        check("rst_mid_cal_code", int'(code) == exp_code(r_pos + u_ch.u_model.n_v),
              $sformatf("code %0d, expected %0d from this search's r + n (the clean search: %0d)",
                        code, exp_code(r_pos + u_ch.u_model.n_v), c_pos));
        bank_cal("rst_mid_cal_bank");
        #23 rst_n = 1'b0;                     // reset after CAL_DONE clears it at once
        #1 check("rst_clears_cal_done", cal_done === 1'b0, $sformatf("CAL_DONE %b", cal_done));

        // START (and DARK) before CAL_DONE: ignored, not remembered
        reset_to(r_pos);
        nb  = n_valid;
        ntx = n_tx;
        repeat (30) @(negedge clk);
        start = 1'b1;
        dark  = 1'b1;
        repeat (10) @(negedge clk);
        start = 1'b0;
        repeat (40) @(negedge clk);
        start = 1'b1;
        repeat (5) @(negedge clk);
        start = 1'b0;
        dark  = 1'b0;
        wait_cal(100, ok);
        check("start_early_cal", ok && t_cal - t_rel > T_CAL - 1.0 && t_cal - t_rel < T_CAL + 1.0
              && int'(code) == exp_code(r_pos + u_ch.u_model.n_v), $sformatf("%s, code %0d (expected %0d)",
              fmt_t(t_cal - t_rel, T_CAL), code, exp_code(r_pos + u_ch.u_model.n_v)));
        check("start_early_no_tx", n_tx == ntx, $sformatf("%0d TX pulses before CAL_DONE", n_tx - ntx));
        bank_cal("start_early_bank");
        repeat (100) @(negedge clk);
        check("start_early_no_frame", n_valid == nb,
              $sformatf("%0d VALID pulses up to 10 us after CAL_DONE", n_valid - nb));

        // frames and dark frames after a clean calibration
        frame_case("frame_light", 1'b0, 1'b1, r_pos);
        frame_case("frame_dark",  1'b1, 1'b0, r_pos);
        frame_case("frame_light2", 1'b0, 1'b1, r_pos);
        frame_case("frame_dark_lit", 1'b1, 1'b1, r_pos);   // pixel at reset: no photocharge

        // back-to-back frames: START held through three VALIDs
        iph = IPH_L;
        nb  = n_valid;
        @(negedge clk);
        start = 1'b1;
        ok    = 1'b1;
        for (int k = 0; k < 3 && ok; k++) begin
            wait_valid(nb + k, 100, ok);
            tb.push_back(t_vrise);
            if (ok) begin
                c = code;
                check($sformatf("b2b_out_%0d", k + 1),
                      vout_v > exp_out(r_pos, c, IPH_L * T_INT, n_v_v) - TOL_OUT
                      && vout_v < exp_out(r_pos, c, IPH_L * T_INT, n_v_v) + TOL_OUT,
                      $sformatf("OUT %.5f V, expected %.5f", vout_v,
                                exp_out(r_pos, c, IPH_L * T_INT, n_v_v)));
                bank_out($sformatf("b2b_bank_out_%0d", k + 1), IPH_L * T_INT);
            end
        end
        start = 1'b0;
        check("b2b_frames", ok, ok ? "three VALIDs" : "fewer than three VALIDs");
        if (ok)
            check("b2b_period", tb[1] - tb[0] > T_B2B - 1.0 && tb[1] - tb[0] < T_B2B + 1.0
                  && tb[2] - tb[1] > T_B2B - 1.0 && tb[2] - tb[1] < T_B2B + 1.0,
                  $sformatf("%.1f, %.1f ns, expected %.1f", tb[1] - tb[0], tb[2] - tb[1], T_B2B));
        repeat (80) @(negedge clk);
        check("b2b_stop", n_valid == nb + 3, $sformatf("%0d frames for START held over three", n_valid - nb));

        // the bank at both ends of the code: column 0 at 0, column 3 at 63
        b_res[0] = -40e-3;
        b_res[3] = 40e-3;
        -> b_set;
        reset_to(r_pos);
        wait_cal(200, ok);
        bank_cal("bank_ends");
        check("bank_ends_exact", b_code[5:0] == 6'd0 && b_code[23:18] == 6'd63 && b_sat === 4'b1001,
              $sformatf("codes %0d, %0d; CAL_SAT %b; expected 0, 63; 1001", b_code[5:0],
                        b_code[23:18], b_sat));
        frame_case("bank_ends_dark", 1'b1, 1'b0, r_pos);

        // the bank against col_ctrl, and the d_cosim packings, over the whole run
        check("bank_globals", b_mism == 0 && samples > 3000,
              $sformatf("%0d of %0d samples differ from col_ctrl's", b_mism, samples));
        check("bank_columns", b_col_mism == 0,
              $sformatf("%0d column samples differ from col_ctrl's (%0d columns x %0d samples)",
                        b_col_mism, NB, samples));
        check("cosim_packing", cs_mism == 0,
              $sformatf("%0d of %0d samples differ from the documented packing", cs_mism, samples));

        $display("logic.checks = %0d", checks);
        $display("logic.failures = %0d", failures);
        $finish;
    end

    // ---- watchdog ----
    initial begin
        #2ms;
        failures++;
        $display("logic check watchdog: FAIL (bench still running at 2 ms)");
        $display("logic.checks = %0d", checks + 1);
        $display("logic.failures = %0d", failures);
        $finish;
    end
endmodule
