// col_model: real-number model of one readout channel.
//
// Pixel, column, CDS amplifier with auto-zero, 6-bit trim plus half cell, comparator. The
// controller col_ctrl drives it unchanged, on the same cycle timing as the transistors.
//
//   pixel      dQpd/dt = IPH (clip at fw_e q); TX with RSTB = 0 empties PD; TX with RSTB = 1
//              moves transfer x Qpd to FD (Poisson when +shot=1), the rest stays on PD (lag);
//              RSTB = 0 holds Qfd = 0
//   column     VCOL -> vcol_rst_v - cg_vpc Qfd - fd_drop_v x   (x = 1 from a transfer to the
//              next reset; SEL = 1; held at SEL = 0), with col_tau_s and col_slew_vps (0: at
//              once); VCOL = VCOL_EXT at once if COL_EXT
//   phase R    S1 closed: OUT -> vx_v, vcol_r follows VCOL; S1 opens: vcol_r held, n drawn
//   phase A    S3 closed: OUT -> vout0_v + gain (vcol_r - VCOL + res_v + VOS
//                                               - step_v (code - 32) - half_v H + n)
//   hold       S1 and S3 open: OUT holds
//   settling   per step dt: dOUT = clip(e (1 - exp(-dt/tau_s)), +-slew_vps dt), e = target - OUT
//   comparator LATCH rises: CMP = (OUT > vout0_v + cmp_os_v) after t_cmp_s; held until the next
//   mismatch   once at time 0, from the column's own seed, each only when its spread is > 0:
//              res_v += res_sd_v N(0,1); step_v, half_v x= 1 + step_sd N(0,1) (one trim DAC
//              unit); cmp_os_v += cmp_sd_v N(0,1)
//
// Parameters: plusargs in SI units (+gain=3.99 ...), defaults the tt values (doc/model.md).

`timescale 1ns/1ps

module col_model #(
    parameter int ID      = 0,                // column number: offsets the seed
    parameter bit VERBOSE = 1                 // print the parameters used
) (
    input  logic       S1, S2, S3, H, TX, RSTB, SEL, LATCH,
    input  logic [5:0] D,
    output logic       CMP,                   // 1: OUT > VOUT0
    input  real        IPH,                   // photocurrent, A
    input  logic       COL_EXT,               // 1: column forced by VCOL_EXT
    input  real        VCOL_EXT,              // V
    input  real        VOS,                   // extra input-referred offset, V
    output real        VCOL,                  // column, V
    output real        VOUT                   // CDS output, V
);
    localparam real QE = 1.602176634e-19;     // electron charge, C

    // ---- parameters (tt defaults) ----
    real    gain       = 3.992;               // CDS gain, V/V
    real    res_v      = 1.4e-3;              // dark residual at code 32, H = 0
    real    step_v     = 1.0e-3;              // trim step per code
    real    half_v     = 0.5e-3;              // half cell step
    real    noise_v    = 3.79e-4;             // input-referred rms per CDS cycle
    real    tau_s      = 0.06e-6;             // OUT settling time constant (CDS loop)
    real    slew_vps   = 5.0e6;               // OUT slew limit
    real    vx_v       = 1.5;                 // OUT in phase R
    real    vout0_v    = 0.9;                 // VOUT0
    real    cg_vpc     = 1.6e14;              // column volts per coulomb on FD
    real    vcol_rst_v = 1.7;                 // column at FD reset
    real    fw_e       = 1.0e9;               // full well, electrons
    real    fd_drop_v  = 0.0;                 // no-light column drop of a light frame (RL-4)
    real    transfer   = 1.0;                 // share of the photodiode's charge a transfer moves
    real    col_tau_s  = 0.135e-6;            // column line time constant; 0: none
    real    col_slew_vps = 5.0e6;             // column slew (sink current / line C); 0: none
    real    cmp_os_v   = 0.0;                 // comparator offset at OUT
    real    t_cmp_s    = 16.4e-9;             // decision delay
    real    dt_s       = 1e-9;                // internal step
    integer shot       = 0;                   // 1: Poisson transfer
    integer seed       = 1;                   // random draws
    real    res_sd_v   = 0.0;                 // column-to-column spread of res_v (sigma)
    real    step_sd    = 0.0;                 // relative spread of step_v and half_v (sigma)
    real    cmp_sd_v   = 0.0;                 // spread of cmp_os_v (sigma, at OUT)

    // ---- state ----
    real    q_pd, q_fd;                       // photodiode and FD charge, C
    bit     xfer;                             // a transfer since the last reset
    bit     tx_on;                            // TX high on the previous step
    real    q_lag;                            // charge a transfer left behind, C
    real    vcol_r;                           // column sampled as S1 opens
    real    n_v;                              // this cycle's noise draw
    real    dt_ns;
    real    alpha, lim;                       // settling per step, slew per step
    real    alpha_c, lim_c;                   // the same for the column
    real    x_step;                           // this column's trim unit over the nominal
    integer rng;

    task automatic arg(input string name, inout real v);
        real x;
        string fmt;
        fmt = {name, "=%f"};
        if ($value$plusargs(fmt, x)) v = x;
        if (VERBOSE) $display("model: %s = %g", name, v);
    endtask

    task automatic iarg(input string name, inout integer v);
        integer x;
        string fmt;
        fmt = {name, "=%d"};
        if ($value$plusargs(fmt, x)) v = x;
        if (VERBOSE) $display("model: %s = %0d", name, v);
    endtask

    initial begin
        arg("gain", gain);       arg("res_v", res_v);         arg("step_v", step_v);
        arg("half_v", half_v);   arg("noise_v", noise_v);     arg("tau_s", tau_s);
        arg("slew_vps", slew_vps); arg("vx_v", vx_v);         arg("vout0_v", vout0_v);
        arg("cg_vpc", cg_vpc);   arg("vcol_rst_v", vcol_rst_v); arg("fw_e", fw_e);
        arg("fd_drop_v", fd_drop_v);   arg("transfer", transfer); arg("col_tau_s", col_tau_s); arg("col_slew_vps", col_slew_vps);
        arg("cmp_os_v", cmp_os_v); arg("t_cmp_s", t_cmp_s);   arg("dt_s", dt_s);
        iarg("shot", shot);      iarg("seed", seed);
        arg("res_sd_v", res_sd_v); arg("step_sd", step_sd);   arg("cmp_sd_v", cmp_sd_v);
        rng    = seed + 7919 * ID;
        // draw this column's mismatch
        if (res_sd_v > 0.0) res_v = res_v + res_sd_v * gauss();
        if (step_sd > 0.0) begin
            x_step = 1.0 + step_sd * gauss();
            step_v = step_v * x_step;
            half_v = half_v * x_step;
        end
        if (cmp_sd_v > 0.0) cmp_os_v = cmp_os_v + cmp_sd_v * gauss();
        dt_ns  = dt_s * 1e9;
        alpha  = 1.0 - $exp(-dt_s / tau_s);
        lim    = slew_vps * dt_s;
        alpha_c = (col_tau_s > 0.0) ? 1.0 - $exp(-dt_s / col_tau_s) : 1.0;
        lim_c   = (col_slew_vps > 0.0) ? col_slew_vps * dt_s : 1.0e9;
        q_pd   = 0.0;
        q_fd   = 0.0;
        xfer   = 1'b0;
        tx_on  = 1'b0;
        q_lag  = 0.0;
        n_v    = 0.0;
        VCOL   = vcol_rst_v;
        vcol_r = vcol_rst_v;
        VOUT   = vx_v;
        CMP    = 1'b0;
    end

    // ---- random draws ----
    function automatic real gauss();          // N(0, 1)
        return $dist_normal(rng, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real uniform();        // (0, 1)
        return ($dist_uniform(rng, 0, 1073741823) + 0.5) / 1073741824.0;
    endfunction

    function automatic real electrons(real mean);  // Poisson (Knuth); normal above 30
        real    l, p;
        integer k;
        if (mean <= 0.0) return 0.0;
        if (mean >= 30.0) return $floor(mean + $sqrt(mean) * gauss() + 0.5);
        l = $exp(-mean);
        p = uniform();
        k = 0;
        while (p > l) begin
            p = p * uniform();
            k = k + 1;
        end
        return k;
    endfunction

    // ---- one step: pixel, column, OUT ----
    real dq, code, tgt, d, dc;
    always begin
        #(dt_ns);
        // pixel
        q_pd = q_pd + IPH * dt_s;
        if (q_pd > fw_e * QE) q_pd = fw_e * QE;
        if (RSTB !== 1'b1) begin              // hard reset
            q_fd = 0.0;
            xfer = 1'b0;
            if (TX === 1'b1) begin
                q_pd  = 0.0;
                q_lag = 0.0;
            end
        end else if (TX === 1'b1) begin       // transfer
            if (!tx_on) begin                 // a share stays behind (lag)
                q_lag = (1.0 - transfer) * q_pd;
                q_pd  = transfer * q_pd;
            end
            dq   = shot ? electrons(q_pd / QE) * QE : q_pd;
            q_fd = q_fd + dq;
            q_pd = 0.0;
            xfer = 1'b1;
        end
        if (TX !== 1'b1 && tx_on) begin       // lag back on the photodiode
            q_pd  = q_pd + q_lag;
            q_lag = 0.0;
        end
        tx_on = (TX === 1'b1);
        // column
        if (COL_EXT === 1'b1)  VCOL = VCOL_EXT;
        else if (SEL === 1'b1) begin
            dc = (vcol_rst_v - cg_vpc * q_fd - fd_drop_v * xfer - VCOL) * alpha_c;
            if (dc > lim_c)  dc = lim_c;
            if (dc < -lim_c) dc = -lim_c;
            VCOL = VCOL + dc;
        end
        // CDS target
        if (S1 === 1'b1) begin                // phase R: auto-zero
            vcol_r = VCOL;
            tgt    = vx_v;
        end else if (S3 === 1'b1) begin       // phase A
            code = D;
            tgt  = vout0_v + gain * (vcol_r - VCOL + res_v + VOS - step_v * (code - 32.0)
                                     - half_v * (H === 1'b1) + n_v);
        end else tgt = VOUT;                  // hold
        // settling: time constant, slew limit
        d = (tgt - VOUT) * alpha;
        if (d > lim)  d = lim;
        if (d < -lim) d = -lim;
        VOUT = VOUT + d;
    end

    // ---- S1 opens: column sampled, noise drawn ----
    always @(negedge S1) begin
        vcol_r = VCOL;
        n_v    = (noise_v > 0.0) ? noise_v * gauss() : 0.0;
    end

    // ---- comparator ----
    always @(posedge LATCH) CMP <= #(t_cmp_s * 1e9) (VOUT > vout0_v + cmp_os_v);

endmodule
