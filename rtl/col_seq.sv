// col_seq: sequencer of one column or a bank

`timescale 1ns/1ps

module col_seq #(
    parameter int INT_CYCLES = 20,           // integration time in clock cycles (>= 1)
    parameter int N_WAIT     = 20            // bias and OTA up before phase R (DR-5; >= 1)
) (
    input  logic       CLK,
    input  logic       RST_N,                 // asynchronous, active low
    input  logic       START,                 // frame request (asynchronous)
    input  logic       DARK,                  // dark frame when START is taken (asynchronous)
    output logic       S1,                    // auto-zero switch OUT-X, 1 = closed
    output logic       S2,                    // CFB-VOUT0, 1 = closed
    output logic       S3,                    // CFB-OUT, 1 = closed
    output logic       H,                     // half cell, 1 = VTRIMH
    output logic       TX,                    // pixel transfer gate
    output logic       RSTB,                  // pixel reset, active low
    output logic       SEL,                   // pixel row select
    output logic       LATCH,                 // sa_latch clock, 1 = evaluate
    output logic       BFAST,                 // bias filter bypass, 1 = closed (fast)
    output logic       CAL_DONE,
    output logic       VALID,                 // OUT valid
    // strobes to the SARs (col_sar), read at the next clock edge
    output logic       SAR_RST_N,             // synchronised reset
    output logic       SAR_LOAD,              // code takes the mid pattern
    output logic [5:0] SAR_TAKE,              // bit i takes CMP (decide cycle of bit i)
    output logic [5:0] SAR_SET,               // bit i set: the next trial bit
    output logic       SAR_PLATES,            // D takes the code from this edge
    output logic       SAR_DONE               // calibration done from this edge
);

    // count the cycles of each step
    localparam int N_PHASE_R = 10;            // auto-zero
    localparam int N_SWITCH  = 3;             // S1 open, S2 open + plates, S3 closed
    localparam int N_SETTLE  = 15;            // phase A settle (calibration and frame)
    localparam int N_BITS    = 6;             // SAR bits
    localparam int C_LATCH   = 8;             // cycle of the bit with LATCH = 1
    localparam int C_DECIDE  = 9;             // cycle of the bit whose closing edge reads CMP
    localparam int N_HOLD    = 2;             // code held before CAL_DONE
    localparam int N_SHUTTER = 2;             // TX + RST on
    localparam int N_RSTP    = 2;             // pixel reset pulse before phase R
    localparam int N_TX      = 2;             // transfer pulse in phase A
    localparam int N_VALID   = 2;             // VALID high
    localparam int N_BREAK   = 1;             // S3 opens before S1, S2 close (break before make)

    typedef enum logic [3:0] {
        ST_WAIT, ST_PH_R, ST_SWITCH, ST_SETTLE, ST_SAR, ST_HOLD, ST_BREAK, ST_IDLE,
        ST_SHUTTER, ST_INTEG, ST_RSTP, ST_TX, ST_VALID
    } state_t;

    // release the reset on a clock edge
    logic [1:0] rst_sync;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire rst_n = rst_sync[1];
    assign SAR_RST_N = rst_n;

    // synchronise START and DARK
    logic [1:0] start_sync, dark_sync;
    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            start_sync <= 2'b00;
            dark_sync  <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], START};
            dark_sync  <= {dark_sync[0], DARK};
        end
    wire start_s = start_sync[1];
    wire dark_s  = dark_sync[1];

    // hold the state
    state_t      st, st_n;
    logic [15:0] cnt, cnt_n;                  // cycle within the state
    logic [2:0]  bit_i, bit_n;                // SAR bit under trial
    logic        frame, frame_n;              // 0: calibration, 1: frame
    logic        dark, dark_n;                // current frame is dark
    logic        done, done_n;                // calibration finished since reset
    logic        load, decide;                // SAR strobes of this cycle

    // choose the next state
    always_comb begin
        st_n    = st;
        cnt_n   = cnt + 16'd1;
        bit_n   = bit_i;
        frame_n = frame;
        dark_n  = dark;
        done_n  = done;
        load    = 1'b0;
        decide  = 1'b0;
        case (st)
            ST_WAIT:
                if (cnt == N_WAIT - 1) begin st_n = ST_PH_R; cnt_n = '0; end
            ST_PH_R:
                if (cnt == N_PHASE_R - 1) begin st_n = ST_SWITCH; cnt_n = '0; end
            ST_SWITCH:
                if (cnt == N_SWITCH - 1) begin
                    if (frame) st_n = ST_TX;
                    else       st_n = ST_SETTLE;
                    cnt_n = '0;
                end
            ST_SETTLE:
                if (cnt == N_SETTLE - 1) begin
                    cnt_n = '0;
                    if (frame) st_n = ST_VALID;
                    else begin                // first trial: MSB
                        st_n  = ST_SAR;
                        bit_n = 3'(N_BITS - 1);
                        load  = 1'b1;
                    end
                end
            ST_SAR:
                if (cnt == C_DECIDE) begin
                    cnt_n  = '0;
                    decide = 1'b1;
                    if (bit_i == 3'd0) st_n = ST_HOLD;
                    else               bit_n = bit_i - 3'd1;
                end
            ST_HOLD:
                if (cnt == N_HOLD - 1) begin
                    st_n   = ST_BREAK;
                    cnt_n  = '0;
                    done_n = 1'b1;
                end
            ST_BREAK:
                if (cnt == N_BREAK - 1) begin st_n = ST_IDLE; cnt_n = '0; end
            ST_IDLE: begin
                cnt_n = '0;
                if (done && start_s) begin
                    st_n    = ST_SHUTTER;
                    frame_n = 1'b1;
                    dark_n  = dark_s;
                end
            end
            ST_SHUTTER:                       // dark: no integration
                if (cnt == N_SHUTTER - 1) begin
                    if (dark) st_n = ST_RSTP;
                    else      st_n = ST_INTEG;
                    cnt_n = '0;
                end
            ST_INTEG:
                if (cnt == INT_CYCLES - 1) begin st_n = ST_RSTP; cnt_n = '0; end
            ST_RSTP:
                if (cnt == N_RSTP - 1) begin st_n = ST_PH_R; cnt_n = '0; end
            ST_TX:
                if (cnt == N_TX - 1) begin st_n = ST_SETTLE; cnt_n = '0; end
            ST_VALID:
                if (cnt == N_VALID - 1) begin st_n = ST_BREAK; cnt_n = '0; end
            default: begin st_n = ST_WAIT; cnt_n = '0; end
        endcase
    end

    // strobe the SARs: keep the trial bit on CMP, set the next one (bit decoder shared)
    always_comb begin
        SAR_TAKE = '0;
        SAR_SET  = '0;
        if (decide) begin
            SAR_TAKE[bit_i] = 1'b1;
            if (bit_i != 3'd0) SAR_SET[bit_i - 3'd1] = 1'b1;
        end
    end
    assign SAR_LOAD = load;
    assign SAR_DONE = done_n;

    // name the pixel-reset states (RSTB = 0)
    function automatic logic pixel_reset(state_t s);
        return (s == ST_IDLE) || (s == ST_SHUTTER) || (s == ST_RSTP) || (s == ST_BREAK);
    endfunction

    // decode the outputs from the next state
    logic s1_n, s2_n, s3_n, h_n, tx_n, rstb_n, latch_n, valid_n, bfast_n;
    logic phase_r, phase_a, plates;
    always_comb begin
        // group the phases
        phase_r = (st_n == ST_WAIT) || (st_n == ST_PH_R) || (st_n == ST_IDLE)
               || (st_n == ST_SHUTTER) || (st_n == ST_INTEG) || (st_n == ST_RSTP);
        phase_a = (st_n == ST_SETTLE) || (st_n == ST_SAR) || (st_n == ST_HOLD)
               || (st_n == ST_TX) || (st_n == ST_VALID);
        plates  = phase_a || (st_n == ST_SWITCH && cnt_n >= 16'd1);   // DR-7: S1 + 1 cycle
        s1_n    = phase_r;
        s2_n    = phase_r || (st_n == ST_SWITCH && cnt_n == 16'd0);
        s3_n    = phase_a || (st_n == ST_SWITCH && cnt_n == 16'd2);
        h_n     = plates && frame_n;      // half cell steps in frames only
        tx_n    = (st_n == ST_SHUTTER) || (st_n == ST_TX && !dark_n);
        rstb_n  = frame_n && !dark_n && !pixel_reset(st_n);
        latch_n = (st_n == ST_SAR) && (cnt_n == 16'(C_LATCH));
        valid_n = (st_n == ST_VALID);
        bfast_n = (st_n == ST_WAIT);      // bias filter bypassed until phase R
    end
    assign SAR_PLATES = plates;

    // register the state and outputs
    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            st       <= ST_WAIT;
            cnt      <= '0;
            bit_i    <= 3'(N_BITS - 1);
            frame    <= 1'b0;
            dark     <= 1'b0;
            done     <= 1'b0;
            S1       <= 1'b1;
            S2       <= 1'b1;
            S3       <= 1'b0;
            H        <= 1'b0;
            TX       <= 1'b0;
            RSTB     <= 1'b0;
            SEL      <= 1'b1;
            LATCH    <= 1'b0;
            BFAST    <= 1'b1;
            CAL_DONE <= 1'b0;
            VALID    <= 1'b0;
        end else begin
            st       <= st_n;
            cnt      <= cnt_n;
            bit_i    <= bit_n;
            frame    <= frame_n;
            dark     <= dark_n;
            done     <= done_n;
            S1       <= s1_n;
            S2       <= s2_n;
            S3       <= s3_n;
            H        <= h_n;
            TX       <= tx_n;
            RSTB     <= rstb_n;
            SEL      <= 1'b1;
            LATCH    <= latch_n;
            BFAST    <= bfast_n;
            CAL_DONE <= done_n;
            VALID    <= valid_n;
        end

endmodule
