// Band search by counting FB edges against REF with VCTRL held at VHOLD.
module band_search #(
    parameter int WIDTH = 10,
    parameter int PROBE = 32,  // REF cycles a probe
    parameter int PAIR  = 64,  // REF cycles for each code of the final pair
    parameter int GAP   = 3    // REF cycles from a band change to its window
) (
    input  logic             REF,
    input  logic             reset_n,
    input  logic             start,  // with the first edge of the search
    input  logic [WIDTH-1:0] fb_count,
    input  logic [7:0]       reach,
    output logic [3:0]       band_next,  // the band from the coming edge, registered as the pin
    output logic             done,       // one cycle
    output logic             failed,
    output logic [3:0]       found
);

    typedef enum logic [2:0] {IDLE, PROBE_GAP, PROBE_COUNT, PAIR_GAP, PAIR_COUNT, DECIDE} step_t;

    step_t            step;
    logic [1:0]       bit_index;
    logic [3:0]       code;
    logic [3:0]       band;
    logic             second;
    logic [6:0]       timer;
    logic [WIDTH-1:0] start_count;
    logic [WIDTH-1:0] first_count;
    logic [WIDTH-1:0] found_count;  // for the testbench

    logic [WIDTH-1:0] delta;
    logic [3:0]       trial;
    logic [3:0]       code_next;
    logic [3:0]       pair_code;
    logic [WIDTH-1:0] first_error;
    logic [WIDTH-1:0] second_error;
    logic             take_second;
    logic [3:0]       winner;
    logic [WIDTH-1:0] winner_count;
    logic             too_slow;
    logic             too_fast;
    logic             probe_end;
    logic             pair_end;

    localparam logic [WIDTH-1:0] PAIR_TARGET = WIDTH'(PAIR);

    function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] count);
        return count > PAIR_TARGET ? count - PAIR_TARGET : PAIR_TARGET - count;
    endfunction

    // BINARY SEARCH
    // Code 0 is the fastest band. A probe that still counts fast keeps its bit, so the search ends at the
    // slowest code that counts fast, and the final pair is that code and the next slower one.
    assign delta = fb_count - start_count;
    assign trial = code | (4'b0001 << bit_index);
    assign code_next = delta > PROBE ? trial : code;
    assign pair_code = code == 4'd15 ? 4'd14 : code;
    assign probe_end = step == PROBE_COUNT && timer == PROBE - 1;
    assign pair_end = step == PAIR_COUNT && timer == PAIR - 1;

    // DECISION
    // An end code is refused only when its count is still on the wrong side of PAIR by more than reach.
    // A part at the fast-hot end can only cool, which slows the ring, so a fast end code is safe to keep.
    assign first_error = distance(first_count);
    assign second_error = distance(delta);
    assign take_second = second_error < first_error;
    assign winner = take_second ? pair_code + 1'b1 : pair_code;
    assign winner_count = take_second ? delta : first_count;
    assign too_slow = winner == 4'd0 && {2'b00, winner_count} + reach < PAIR;
    assign too_fast = winner == 4'd15 && winner_count > PAIR + reach;

    // BAND
    always_comb begin
        band_next = band;
        if (start) band_next = 4'd8;
        else if (probe_end)
            band_next = bit_index == 2'd0 ? (code_next == 4'd15 ? 4'd14 : code_next)
                                          : code_next | (4'b0001 << (bit_index - 1'b1));
        else if (pair_end) band_next = second ? winner : pair_code + 1'b1;
    end

    always_ff @(posedge REF or negedge reset_n) begin
        if (!reset_n) begin
            step <= IDLE;
            bit_index <= 2'd3;
            code <= '0;
            band <= 4'd8;
            second <= 1'b0;
            timer <= '0;
            start_count <= '0;
            first_count <= '0;
            done <= 1'b0;
            failed <= 1'b0;
            found <= 4'd8;
            found_count <= '0;
        end else begin
            band <= band_next;
            done <= 1'b0;
            timer <= timer + 1'b1;
            // A start restarts the search from any step, since the sequencer may leave a search and come back.
            if (start) begin
                step <= PROBE_GAP;
                bit_index <= 2'd3;
                code <= '0;
                failed <= 1'b0;
                timer <= '0;
            end else case (step)
                IDLE: ;

                PROBE_GAP: if (timer == GAP - 1) begin
                    step <= PROBE_COUNT;
                    start_count <= fb_count;
                    timer <= '0;
                end
                PROBE_COUNT: if (probe_end) begin
                    timer <= '0;
                    code <= code_next;
                    second <= 1'b0;
                    if (bit_index == 2'd0) step <= PAIR_GAP;
                    else step <= PROBE_GAP;
                    bit_index <= bit_index - 1'b1;
                end

                // FINAL PAIR
                PAIR_GAP: if (timer == GAP - 1) begin
                    step <= PAIR_COUNT;
                    start_count <= fb_count;
                    timer <= '0;
                end
                PAIR_COUNT: if (pair_end) begin
                    timer <= '0;
                    if (!second) begin
                        first_count <= delta;
                        second <= 1'b1;
                        step <= PAIR_GAP;
                    end else begin
                        step <= DECIDE;
                        found <= winner;
                        found_count <= winner_count;
                        failed <= too_slow || too_fast;
                    end
                end

                DECIDE: begin
                    step <= IDLE;
                    done <= 1'b1;
                end

                default: step <= IDLE;
            endcase
        end
    end

endmodule
