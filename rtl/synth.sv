// Synth logic: FREQ ramp, dither and the fraction accumulator that launches I and four carries each group.
module synth #(
    parameter bit          SYNCHRONISE_RESET = 1'b1,
    parameter logic [31:0] SEED              = 32'h9E3779B9
) (
    input  logic        QUARTER,
    input  logic        RSTB,
    input  logic        SAFE,           // holds the logic in reset
    input  logic [23:0] FREQ,           // target, I[23:20], r[19:0]
    input  logic        RAMP_ENABLE,
    input  logic [4:0]  RAMP_SHIFT,     // step of 2^RAMP_SHIFT LSBs a logic cycle
    input  logic        DITHER_ENABLE,
    input  logic [19:0] DITHER,         // magnitude D
    output logic [3:0]  I,
    output logic [3:0]  C
);

    localparam logic [23:0] SLOWEST = 24'hFFFFFF;  // 15.999999

    logic        request_n;
    logic        reset_n;
    logic [23:0] word;         // ramp position
    logic [19:0] accumulator;
    logic [31:0] lfsr;
    logic [19:0] limit;        // dither bound of the last word
    logic [19:0] size [0:1];
    logic [1:0]  signs;

    logic [23:0] launch;
    logic [24:0] step;
    logic [23:0] step_word;
    logic [23:0] word_next;
    logic [19:0] fraction;
    logic [19:0] room;
    logic [19:0] bound;
    logic [19:0] offset [0:1];
    logic [20:0] dithered [0:3];
    logic [22:0] sum [0:4];
    logic [3:0]  carry;
    logic [29:0] product [0:1];

    function automatic logic [31:0] advance(input logic [31:0] state);
        for (int k = 0; k < 32; k++)
            state = {1'b0, state[31:1]} ^ (state[0] ? 32'h80200003 : 32'h0);  // x^32 + x^22 + x^2 + x + 1
        return state;
    endfunction

    function automatic logic [19:0] smaller(input logic [19:0] a, input logic [19:0] b);
        return a < b ? a : b;
    endfunction

    // RESET
    // SAFE or RSTB asserts it at once, and it is released on the second QUARTER edge after both fall.
    assign request_n = RSTB && !SAFE;

    generate
        if (SYNCHRONISE_RESET) begin : g_reset
            logic [1:0] stages;
            always_ff @(posedge QUARTER or negedge request_n) begin
                if (!request_n) stages <= 2'b00;
                else stages <= {stages[0], 1'b1};
            end
            assign reset_n = stages[1];
        end else begin : g_direct
            assign reset_n = request_n;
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
    // Each cycle's fraction gets r + d with |d| <= min(D, r, 1 - r), so a step is always I or I + 1. The
    // offsets come in pairs of opposite sign, which removes the mean exactly, and r = 0 gets none.
    assign fraction = launch[19:0];
    assign room = fraction[19] ? ~fraction + 1'b1 : fraction;
    assign bound = DITHER_ENABLE ? smaller(DITHER, room) : '0;
    assign product[0] = lfsr[9:0] * limit;
    assign product[1] = lfsr[19:10] * limit;

    for (genvar pair = 0; pair < 2; pair++) begin : g_pair
        assign offset[pair] = smaller(size[pair], bound);
        assign dithered[2 * pair] = signs[pair] ? {1'b0, fraction} - offset[pair] : {1'b0, fraction} + offset[pair];
        assign dithered[2 * pair + 1] = signs[pair] ? {1'b0, fraction} + offset[pair] : {1'b0, fraction} - offset[pair];
    end

    // CARRIES
    assign sum[0] = {3'b000, accumulator};

    for (genvar k = 1; k <= 4; k++) begin : g_step
        assign sum[k] = sum[k - 1] + {2'b00, dithered[k - 1]};
        assign carry[k - 1] = sum[k][22:20] != sum[k - 1][22:20];
    end

    // LAUNCH
    // The reset word is I = 15 with every carry set, a step of 16 like SAFE's, so leaving SAFE never shortens
    // the period before the first word arrives.
    always_ff @(posedge QUARTER or negedge reset_n) begin
        if (!reset_n) begin
            word <= SLOWEST;
            accumulator <= '0;
            lfsr <= SEED;
            limit <= '0;
            size[0] <= '0;
            size[1] <= '0;
            signs <= '0;
            I <= 4'd15;
            C <= 4'b1111;
        end else begin
            word <= RAMP_ENABLE ? word_next : FREQ;
            accumulator <= sum[4][19:0];
            lfsr <= lfsr == '0 ? SEED : advance(lfsr);
            limit <= bound;
            size[0] <= product[0][29:10];
            size[1] <= product[1][29:10];
            signs <= lfsr[21:20];
            I <= launch[23:20];
            C <= carry;
        end
    end

endmodule
