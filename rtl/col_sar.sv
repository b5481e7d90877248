// col_sar: 6-bit trim SAR of one column

`timescale 1ns/1ps

module col_sar (
    input  logic       CLK,
    input  logic       RST_N,                 // col_seq's SAR_RST_N (synchronised release)
    input  logic       CMP,                   // sa_latch decision, 1: OUT > VOUT0
    input  logic       LOAD,                  // col_seq's strobes (SAR_*)
    input  logic [5:0] TAKE,
    input  logic [5:0] SET,
    input  logic       PLATES,
    input  logic       DONE,
    output logic [5:0] D,                     // trim plate pattern, 1 = VTRIMH
    output logic [5:0] CODE,                  // held trim code (observation)
    output logic       CAL_SAT                // final code 0 or 63
);

    localparam logic [5:0] MID = 6'b100000;   // mid pattern of the trim plates

    // take the decision, set the next trial
    logic [5:0] code, code_n;
    always_comb
        for (int i = 0; i < 6; i++)
            if (LOAD)         code_n[i] = MID[i];
            else if (TAKE[i]) code_n[i] = CMP;       // keep the trial bit when OUT > VOUT0 (DR-1)
            else if (SET[i])  code_n[i] = 1'b1;      // next trial bit
            else              code_n[i] = code[i];

    // register the code and outputs
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            code    <= MID;
            D       <= MID;
            CAL_SAT <= 1'b0;
        end else begin
            code    <= code_n;
            D       <= PLATES ? code_n : MID;
            CAL_SAT <= DONE && (code_n == 6'd0 || code_n == 6'd63);
        end

    assign CODE = code;

endmodule
