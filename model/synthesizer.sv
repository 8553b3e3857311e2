// Behavioural phase pointer, 8:1 mux and toggle of the flying-adder synthesizer.
module model_synthesizer (
    input  logic [7:0] phases,        // P7..P0, P0 in bit 0
    input  logic       rstb,
    input  logic       safe,
    input  logic [3:0] integer_part,  // I
    input  logic [3:0] carries,       // C[3:0], C0 for the first cycle of a group
    output logic       clk_out,
    output logic       quarter
);

    logic [2:0] index;                // selected phase
    logic       middle;               // the toggle's second counter bit
    logic       load;                 // the next CLK_OUT rising edge loads the word
    logic       safe_first;           // first of the two SAFE flops on LOAD
    logic       safe_held;            // second, the one that acts
    logic [3:0] word_integer;
    logic [3:0] word_carries;
    logic [1:0] position;             // output cycle within the group
    logic [3:0] next_integer;         // the cycle that a rising edge starts
    logic       next_carry;
    logic       next_safe;
    logic [4:0] step;
    logic       first_carry;

    assign first_carry = carries[0];

    // The select changes at the mux edge. Every half step (5 to 8 phases) selects a phase that is
    // already high at that moment, so the change gives no edge of its own, as in the glitch-free mux.
    wire mux = phases[index];

    // HALF STEPS
    // floor(S/2) on the edge that starts a cycle, ceil(S/2) on the other, S = I + c, and 8 in SAFE.
    always_comb begin
        if (load) begin
            next_integer = integer_part;
            next_carry   = first_carry;
            next_safe    = safe_first;
        end else begin
            next_integer = word_integer;
            next_carry   = word_carries[position + 2'd1];
            next_safe    = safe_held;
        end
        if (!clk_out) step = next_safe ? 5'd8 : (5'(next_integer) + 5'(next_carry)) >> 1;
        else step = safe_held ? 5'd8 : (5'(word_integer) + 5'(word_carries[position]) + 5'd1) >> 1;
    end

    // POINTER AND TOGGLE
    // SAFE passes two flops on LOAD, as in the transistor pointer, so it acts at the second LOAD after it moves.
    always @(posedge mux or negedge rstb) begin
        if (!rstb) begin
            index        <= 3'd0;
            clk_out      <= 1'b0;
            middle       <= 1'b0;
            quarter      <= 1'b0;
            load         <= 1'b0;
            safe_first   <= 1'b1;
            safe_held    <= 1'b1;
            word_integer <= 4'd10;
            word_carries <= 4'd0;
            position     <= 2'd0;
        end else begin
            index   <= index + step[2:0];
            clk_out <= ~clk_out;
            if (!clk_out) begin
                middle <= ~middle;
                if (middle) quarter <= ~quarter;
                load <= middle && !quarter;
                word_integer <= next_integer;
                safe_held    <= next_safe;
                if (load) begin
                    safe_first   <= safe;
                    word_carries <= carries;
                    position     <= 2'd0;
                end else begin
                    position <= position + 2'd1;
                end
            end
        end
    end

endmodule
