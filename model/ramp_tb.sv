// ramp_tb: one CDS cycle, then the column forced along a PWL ramp in phase A.
//
// Same sequence as benches/inl.sp: phase R until t_s1_s; S1 opens at t_s1_s, S2 at t_s2_s,
// the half cell steps at t_h_s, S3 closes at t_s3_s; plates at +code throughout.
// Plusargs (SI units): +pwl=FILE (lines "t v" of the column; default the inl.sp ramp
// 1.7 V to 2 us, 1.4 V at 22 us), +t_end_s, +dt_out_s (sample step), +out=FILE (lines
// "t vcol vout"; without it each sample prints as "model t=... vcol=... vout=...").
// Every model parameter as in col_model.

`timescale 1ns/1ps

module ramp_tb;
    logic       s1 = 1'b1, s2 = 1'b1, s3 = 1'b0, h = 1'b0;
    logic [5:0] d;
    logic       cmp;
    real        vcol_ext, vcol, vout;

    col_model u_ch (
        .S1(s1), .S2(s2), .S3(s3), .H(h), .TX(1'b0), .RSTB(1'b0), .SEL(1'b1), .LATCH(1'b0),
        .D(d), .CMP(cmp), .IPH(0.0), .COL_EXT(1'b1), .VCOL_EXT(vcol_ext), .VOS(0.0),
        .VCOL(vcol), .VOUT(vout)
    );

    // ---- stimulus settings ----
    real    t_s1_s = 1.0e-6, t_s2_s = 1.1e-6, t_s3_s = 1.2e-6, t_h_s = 1.1e-6;
    real    t_end_s = 22e-6, dt_out_s = 10e-9;
    integer code = 32;
    string  pwl_file, out_file;

    // ---- PWL points of the column ----
    real    pt_t[$], pt_v[$];

    task automatic read_pwl();
        integer fd, n;
        real    t, v;
        if (!$value$plusargs("pwl=%s", pwl_file)) begin
            pt_t = '{0.0, 2e-6, 22e-6};
            pt_v = '{1.7, 1.7, 1.4};
            return;
        end
        fd = $fopen(pwl_file, "r");
        if (fd == 0) begin
            $display("model: ERROR cannot open pwl file %s", pwl_file);
            $fatal(1);
        end
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%f %f\n", t, v);
            if (n == 2) begin
                pt_t.push_back(t);
                pt_v.push_back(v);
            end else if (n != -1) begin
                $display("model: ERROR garbled line in %s", pwl_file);
                $fatal(1);
            end
        end
        $fclose(fd);
        if (pt_t.size() < 1) begin
            $display("model: ERROR no points in %s", pwl_file);
            $fatal(1);
        end
    endtask

    function automatic real pwl(real t);      // linear between points, flat outside
        if (t <= pt_t[0]) return pt_v[0];
        for (int i = 1; i < pt_t.size(); i++)
            if (t <= pt_t[i])
                return pt_v[i-1] + (pt_v[i] - pt_v[i-1]) * (t - pt_t[i-1]) / (pt_t[i] - pt_t[i-1]);
        return pt_v[pt_t.size() - 1];
    endfunction

    // ---- column drive, 1 ns ----
    always begin
        vcol_ext = pwl($realtime * 1e-9);
        #1;
    end

    initial begin
        integer fo;
        real    ts[$];
        void'($value$plusargs("t_s1_s=%f", t_s1_s));
        void'($value$plusargs("t_s2_s=%f", t_s2_s));
        void'($value$plusargs("t_s3_s=%f", t_s3_s));
        void'($value$plusargs("t_h_s=%f", t_h_s));
        void'($value$plusargs("t_end_s=%f", t_end_s));
        void'($value$plusargs("dt_out_s=%f", dt_out_s));
        void'($value$plusargs("code=%d", code));
        $display("model: ramp t_s1 %g t_s2 %g t_s3 %g t_h %g t_end %g s, code %0d",
                 t_s1_s, t_s2_s, t_s3_s, t_h_s, t_end_s, code);
        read_pwl();
        d = code[5:0];
        fo = 0;
        if ($value$plusargs("out=%s", out_file)) begin
            fo = $fopen(out_file, "w");
            if (fo == 0) begin
                $display("model: ERROR cannot write %s", out_file);
                $fatal(1);
            end
        end
        fork
            begin #(t_s1_s * 1e9) s1 = 1'b0; end
            begin #(t_s2_s * 1e9) s2 = 1'b0; end
            begin #(t_h_s  * 1e9) h  = 1'b1; end
            begin #(t_s3_s * 1e9) s3 = 1'b1; end
            begin
                real t;
                for (int i = 0; i * dt_out_s <= t_end_s * (1.0 + 1e-9); i++) begin
                    t = i * dt_out_s;
                    #(t * 1e9 - $realtime);
                    if (fo != 0) $fdisplay(fo, "%.9e %.9f %.9f", t, vcol, vout);
                    else         $display("model t=%.9e vcol=%.9f vout=%.9f", t, vcol, vout);
                end
            end
        join
        if (fo != 0) $fclose(fo);
        $display("model: ramp done");
        $finish;
    end
endmodule
