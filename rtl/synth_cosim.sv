// Co-simulation wrapper of synth, with its ports packed into one input and one output vector.
`timescale 1ps / 1ps

module synth_cosim #(
    parameter int CLOCK_TO_OUTPUT = 40  // ps, stands in for the flip-flops and wires
) (
    input  logic [25:0] inputs,  // QUARTER, RSTB, FREQ[23:0]
    output logic [7:0]  outputs  // I[3:0], C[3:0]
);

    logic [3:0] integer_part;
    logic [3:0] carries;

    // The synth bench releases RSTB between QUARTER edges and reads a word from the first edge after it,
    // so the reset is not synchronised here, the ramp is bypassed and the dither is off.
    synth #(.SYNCHRONISE_RESET(1'b0)) logic_core (
        .QUARTER      (inputs[25]),
        .RSTB         (inputs[24]),
        .SAFE         (1'b0),
        .FREQ         (inputs[23:0]),
        .RAMP_ENABLE  (1'b0),
        .RAMP_SHIFT   (5'd0),
        .DITHER_ENABLE(1'b0),
        .DITHER_PAIRED(1'b0),
        .DITHER       (20'd0),
        .I            (integer_part),
        .C            (carries)
    );

    // The XSPICE vector lists bits from the most significant, so the bench's
    // inputs read QUARTER RSTB FREQ23..FREQ0 and its outputs I3..I0 C3..C0.
    assign #(CLOCK_TO_OUTPUT) outputs = {integer_part, carries};

endmodule
