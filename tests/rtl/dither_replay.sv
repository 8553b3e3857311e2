// Bit-exact replay of the synth logic's fraction accumulator and dither, one launched group at a time.
`timescale 1ps / 1fs

module dither_replay #(
    parameter logic [63:0] SEED = 64'h9E3779B97F4A7C15
);

    localparam longint ONE = 64'd1 << 20;

    logic [63:0] lfsr;
    longint      limit;
    longint      accumulator;
    longint      sizes [0:3];
    bit          signs [0:3];
    longint      offsets [0:3];  // signed offsets of the last group, in units of 2^-20
    longint      bound;          // of the last group

    // The register is shifted one bit at a time with its taps written out, x^64 + x^63 + x^61 + x^60 + 1.
    task automatic shift_once();
        bit feedback;
        feedback = lfsr[0];
        lfsr = lfsr >> 1;
        if (feedback) begin
            lfsr[63] = ~lfsr[63];
            lfsr[62] = ~lfsr[62];
            lfsr[60] = ~lfsr[60];
            lfsr[59] = ~lfsr[59];
        end
    endtask

    task automatic clear();
        lfsr = SEED;
        limit = 0;
        accumulator = 0;
        bound = 0;
        for (int k = 0; k < 4; k++) begin
            sizes[k] = 0;
            signs[k] = 1'b0;
            offsets[k] = 0;
        end
    endtask

    // The group that the logic launches at an edge, from the word and dither settings in force at that edge.
    task automatic launch(input logic [23:0] word, input bit enable, input logic [19:0] magnitude, input bit paired,
                          output logic [3:0] integer_part, output logic [3:0] carries);
        longint fraction;
        longint room;
        longint total;
        longint whole;
        longint amount;
        int     source;
        bit     lower;

        // OFFSETS AND CARRIES
        fraction = word[19:0];
        room = fraction < ONE - fraction ? fraction : ONE - fraction;
        bound = enable ? (magnitude < room ? magnitude : room) : 0;
        total = accumulator;
        for (int k = 0; k < 4; k++) begin
            source = paired ? k & 2 : k;
            lower = paired ? signs[source] ^ k[0] : signs[k];
            amount = sizes[source] < bound ? sizes[source] : bound;
            offsets[k] = lower ? -amount : amount;
            whole = total / ONE;
            total = total + fraction + offsets[k];
            carries[k] = total / ONE != whole;
        end
        accumulator = total % ONE;
        integer_part = word[23:20];

        // NEXT DRAWS
        for (int k = 0; k < 4; k++) begin
            sizes[k] = ((2 * longint'(lfsr[11 * k +: 10]) + 1) * limit) / 2048;
            signs[k] = lfsr[11 * k + 10];
        end
        limit = bound;
        if (lfsr == 64'd0) lfsr = SEED;
        else repeat (64) shift_once();
    endtask

endmodule
