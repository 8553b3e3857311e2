// Stand-in for the logic's netlist in the gate-level bench's tests, with unknown outputs chosen by +unknown=.
module gazfa_logic (
    input  wire        REF,
    input  wire        FB,
    input  wire        QUARTER,
    input  wire        RSTB,
    input  wire        WRITE,
    input  wire [2:0]  ADDRESS,
    input  wire [23:0] WRITE_DATA,
    output reg  [23:0] READ_DATA,
    output reg  [3:0]  BAND,
    output reg         HOLD,
    output reg         PUMP_EN,
    output reg         SAFE,
    output reg         LOCKED,
    output reg         REF_LOST,
    output reg  [3:0]  I,
    output reg  [3:0]  C
);

    wire sampled;

    DFFHQNx1_ASAP7_75t_R stub_flop (.CLK(REF), .D(WRITE), .QN(sampled));
    TAPCELL_ASAP7_75t_R stub_tap ();

    // In reset every output is at the logic's reset value, and out of it the loop sees a locked part at FREQ 10.0
    // with the filter held, so the loop model's ring runs at VHOLD.
    reg [8*16-1:0] unknown;

    initial begin
        if (!$value$plusargs("unknown=%s", unknown)) unknown = "none";
    end

    always @(RSTB) begin
        if (RSTB === 1'b1) begin
            READ_DATA = 24'h004701;
            BAND = 4'd7;
            HOLD = 1'b1;
            PUMP_EN = 1'b0;
            SAFE = 1'b0;
            LOCKED = 1'b1;
            REF_LOST = 1'b0;
            I = 4'd10;
            C = 4'b0000;
            if (unknown == "read_data" || unknown == "two") READ_DATA[5] = 1'bx;
            if (unknown == "two") READ_DATA[6] = 1'bx;
            if (unknown == "carry") C[1] = 1'bx;
        end else begin
            READ_DATA = 24'h000800;
            BAND = 4'd8;
            HOLD = 1'b1;
            PUMP_EN = 1'b0;
            SAFE = 1'b1;
            LOCKED = 1'b0;
            REF_LOST = 1'b0;
            I = 4'd15;
            C = 4'b1111;
            if (unknown == "in_reset") LOCKED = 1'bx;
        end
    end

endmodule
