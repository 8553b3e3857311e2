// Lost-reference watch, clocked by FB so that it keeps working when REF stops.
module ref_watch #(
    parameter int LIMIT = 8  // FB edges since the last REF edge
) (
    input  logic FB,
    input  logic REF,
    input  logic RSTB,
    input  logic ref_reset_n,
    input  logic clear,  // REF domain, held by the sequencer while it relocks
    output logic ref_lost
);

    logic [2:0] ref_binary;
    logic [2:0] ref_binary_next;
    logic [2:0] ref_gray;
    logic       watch_reset_n;
    logic [2:0] seen_first;
    logic [2:0] seen;
    logic [2:0] seen_last;
    logic [3:0] missed;

    // REF EDGE COUNT
    // A Gray count of period 8 in place of a toggle, because a toggle sampled on FB edges that sit on
    // its own transitions can read the same value for any number of edges in a row.
    assign ref_binary_next = ref_binary + 1'b1;

    always_ff @(negedge REF or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            ref_binary <= '0;
            ref_gray <= '0;
        end else begin
            ref_binary <= ref_binary_next;
            ref_gray <= ref_binary_next ^ (ref_binary_next >> 1);
        end
    end

    // FB DOMAIN
    // ref_lost rises on the LIMIT-th FB edge after the last REF edge. Two of those edges pass in the
    // synchroniser and one in the comparison, so the count of unchanged samples stops at LIMIT - 3.
    reset_sync watch_reset (.clock(FB), .reset_n(RSTB & ~clear), .synced_n(watch_reset_n));

    always_ff @(posedge FB or negedge watch_reset_n) begin
        if (!watch_reset_n) begin
            seen_first <= '0;
            seen <= '0;
            seen_last <= '0;
            missed <= '0;
            ref_lost <= 1'b0;
        end else begin
            seen_first <= ref_gray;
            seen <= seen_first;
            seen_last <= seen;
            if (seen != seen_last) missed <= '0;
            else if (missed < LIMIT) missed <= missed + 1'b1;
            if (seen == seen_last && missed == LIMIT - 3) ref_lost <= 1'b1;
        end
    end

endmodule
