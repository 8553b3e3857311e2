// Synth logic: FREQ ramp, dither and the fraction accumulator that launches I and four carries each group.
module synth #(
    parameter bit          SYNCHRONISE_RESET = 1'b1,
    parameter logic [63:0] SEED              = 64'h9E3779B97F4A7C15
) (
    input  logic        QUARTER,
    input  logic        RSTB,
    input  logic        SAFE,           // holds the logic in reset, through two QUARTER flops
    input  logic [23:0] FREQ,           // target, I[23:20], r[19:0]
    input  logic        RAMP_ENABLE,
    input  logic [4:0]  RAMP_SHIFT,     // step of 2^RAMP_SHIFT LSBs a logic cycle
    input  logic        DITHER_ENABLE,
    input  logic        DITHER_PAIRED,  // offsets in pairs of opposite sign
    input  logic [19:0] DITHER,         // magnitude D
    output logic [3:0]  I,
    output logic [3:0]  C
);

    localparam logic [23:0] SLOWEST = 24'hFFFFFF;  // 15.999999

    logic        reset_n;
    logic        running;      // SAFE low, as the second QUARTER flop saw it
    logic [23:0] word;         // ramp position
    logic [19:0] accumulator;
    logic [63:0] lfsr;
    logic [19:0] limit;        // dither bound of the last word
    logic [19:0] size [0:3];
    logic [3:0]  signs;

    logic [23:0] launch;
    logic [24:0] step;
    logic [23:0] step_word;
    logic [23:0] word_next;
    logic [19:0] fraction;
    logic [19:0] room;
    logic [19:0] bound;
    logic        dither_below_room;  // D < room
    logic [3:0]  size_below_dither;  // size[j] < D
    logic [3:0]  size_below_room;    // size[j] < room
    logic [20:0] dither_headroom;
    logic [19:0] clipped [0:3];      // min(size[j], D, room)
    logic [19:0] offset [0:3];
    logic [3:0]  lower;
    logic [20:0] dithered [0:3];
    logic [22:0] sum [0:4];
    logic [3:0]  carry;
    logic [30:0] product [0:3];

    // A whole register of new bits each cycle, so no draw shares a bit with the last cycle's.
    function automatic logic [63:0] advance(input logic [63:0] state);
        for (int k = 0; k < 64; k++)
            state = {1'b0, state[63:1]} ^ (state[0] ? 64'hD800000000000000 : 64'h0);  // x^64 + x^63 + x^61 + x^60 + 1
        return state;
    endfunction

    function automatic logic [19:0] smaller(input logic [19:0] a, input logic [19:0] b);
        return a < b ? a : b;
    endfunction

    // RESET
    // RSTB clears the logic at once and is released on the second QUARTER edge after it rises. SAFE passes
    // two QUARTER flops and then resets the registers synchronously, so entering and leaving SAFE changes I
    // and C only on a QUARTER edge, as a launch the flow times to the pointer.
    generate
        if (SYNCHRONISE_RESET) begin : g_reset
            logic [1:0] stages;
            logic [1:0] safe_stages;
            always_ff @(posedge QUARTER or negedge RSTB) begin
                if (!RSTB) begin
                    stages <= 2'b00;
                    safe_stages <= 2'b11;
                end else begin
                    stages <= {stages[0], 1'b1};
                    safe_stages <= {safe_stages[0], SAFE};
                end
            end
            assign reset_n = stages[1];
            assign running = !safe_stages[1];
        end else begin : g_direct
            assign reset_n = RSTB;
            assign running = !SAFE;
        end
    endgenerate

    // RAMP
    // With the ramp off the target is launched at the next edge, and the ramp position follows it.
    assign launch = RAMP_ENABLE ? word : FREQ;
    assign step = RAMP_SHIFT > 5'd23 ? 25'h1FFFFFF : 25'd1 << RAMP_SHIFT;
    assign step_word = step[23:0];

    always_comb begin
        if (FREQ > word) word_next = {1'b0, FREQ - word} <= step ? FREQ : word + step_word;
        else word_next = {1'b0, word - FREQ} <= step ? FREQ : word - step_word;
    end

    // DITHER
    // Each cycle's fraction gets r + d with |d| <= min(D, r, 1 - r), so a step is always I or I + 1, and r = 0
    // gets none. A draw is a sign and a size of (2m + 1) / 2048 of the bound, m from 0 to 1023, so both signs
    // see the same sizes and the mean is zero. The size is scaled by the last word's bound, which keeps the
    // multiplier off the launch path, and clipped to the bound of the word launched. In the paired mode cycles 2
    // and 4 repeat the offsets of cycles 1 and 3 with the other sign.
    assign fraction = launch[19:0];
    assign room = fraction[19] ? ~fraction + 1'b1 : fraction;
    assign bound = DITHER_ENABLE ? smaller(DITHER, room) : '0;

    // The offset min(size, D, room) is picked from three comparisons made side by side, so only one
    // comparator stands between the launch word and the offset. Above one half, x < 1 - r is read as
    // no carry out of x + r, which needs no negation of r first.
    assign dither_headroom = {1'b0, DITHER} + {1'b0, fraction};
    assign dither_below_room = fraction[19] ? !dither_headroom[20] : DITHER < fraction;

    for (genvar j = 0; j < 4; j++) begin : g_clip
        logic [20:0] size_headroom;
        assign size_headroom = {1'b0, size[j]} + {1'b0, fraction};
        assign size_below_room[j] = fraction[19] ? !size_headroom[20] : size[j] < fraction;
        assign size_below_dither[j] = size[j] < DITHER;
        assign clipped[j] = size_below_dither[j] ? (size_below_room[j] ? size[j] : room)
                                                 : (dither_below_room ? DITHER : room);
    end

    for (genvar k = 0; k < 4; k++) begin : g_draw
        localparam int SOURCE = k & 2;
        localparam bit SECOND = k % 2;
        assign product[k] = {lfsr[11 * k +: 10], 1'b1} * limit;
        assign offset[k] = !DITHER_ENABLE ? '0 : clipped[DITHER_PAIRED ? SOURCE : k];
        assign lower[k] = DITHER_PAIRED ? signs[SOURCE] ^ SECOND : signs[k];
        assign dithered[k] = lower[k] ? {1'b0, fraction} - offset[k] : {1'b0, fraction} + offset[k];
    end

    // CARRIES
    // Each partial sum is an adder tree of its own, in place of a chain of four adders.
    always_comb begin
        sum[0] = {3'b000, accumulator};
        for (int k = 1; k <= 4; k++) begin
            sum[k] = {3'b000, accumulator};
            for (int j = 0; j < k; j++) sum[k] = sum[k] + {2'b00, dithered[j]};
        end
    end

    for (genvar k = 1; k <= 4; k++) begin : g_step
        assign carry[k - 1] = sum[k][22:20] != sum[k - 1][22:20];
    end

    // LAUNCH
    // The reset word is I = 15 with every carry set, a step of 16 like SAFE's, so leaving SAFE never shortens
    // the period before the first word arrives. RSTB clears it at once and SAFE on a QUARTER edge.
    always_ff @(posedge QUARTER or negedge reset_n) begin
        if (!reset_n) begin
            word <= SLOWEST;
            accumulator <= '0;
            lfsr <= SEED;
            limit <= '0;
            for (int k = 0; k < 4; k++) size[k] <= '0;
            signs <= '0;
            I <= 4'd15;
            C <= 4'b1111;
        end else if (!running) begin
            word <= SLOWEST;
            accumulator <= '0;
            lfsr <= SEED;
            limit <= '0;
            for (int k = 0; k < 4; k++) size[k] <= '0;
            signs <= '0;
            I <= 4'd15;
            C <= 4'b1111;
        end else begin
            word <= RAMP_ENABLE ? word_next : FREQ;
            accumulator <= sum[4][19:0];
            lfsr <= lfsr == '0 ? SEED : advance(lfsr);
            limit <= bound;
            for (int k = 0; k < 4; k++) begin
                size[k] <= product[k][30:11];
                signs[k] <= lfsr[11 * k + 10];
            end
            I <= launch[23:20];
            C <= carry;
        end
    end

endmodule
