// Reset synchroniser: asserted at once, released on the second clock edge.
module reset_sync (
    input  logic clock,
    input  logic reset_n,  // asynchronous, active low
    output logic synced_n
);

    logic first;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            first <= 1'b0;
            synced_n <= 1'b0;
        end else begin
            first <= 1'b1;
            synced_n <= first;
        end
    end

endmodule
