// Stand-in control logic with fixed outputs, for the bit-order test of the model's co-simulation top.
module gazfa_logic (
    input  logic        REF,
    input  logic        FB,
    input  logic        QUARTER,
    input  logic        RSTB,
    input  logic        WRITE,
    input  logic [2:0]  ADDRESS,
    input  logic [23:0] WRITE_DATA,
    output logic [23:0] READ_DATA,
    output logic [3:0]  BAND,
    output logic        HOLD,
    output logic        PUMP_EN,
    output logic        SAFE,
    output logic        LOCKED,
    output logic        REF_LOST,
    output logic [3:0]  I,
    output logic [3:0]  C
);

    assign READ_DATA = {8'd0, 4'b1001, 12'd0};
    assign BAND = 4'b1010;
    assign HOLD = 1'b1;
    assign PUMP_EN = 1'b0;
    assign SAFE = 1'b1;
    assign LOCKED = FB;
    assign REF_LOST = REF;
    assign I = 4'b0110;
    assign C = 4'b0000;

endmodule
