// Toggle handshake that carries a word from the REF domain to the QUARTER domain.
module freq_sync #(
    parameter int                 WIDTH = 24,
    parameter logic [WIDTH-1:0]   RESET = 24'hA00000
) (
    input  logic             REF,
    input  logic             ref_reset_n,
    input  logic [WIDTH-1:0] word,  // REF domain
    input  logic             QUARTER,
    input  logic             RSTB,
    output logic [WIDTH-1:0] synced  // QUARTER domain
);

    logic [WIDTH-1:0] held;
    logic             request;
    logic [1:0]       acknowledge_sync;
    logic             busy;
    logic             quarter_reset_n;
    logic [2:0]       request_sync;
    logic             acknowledge;

    // SOURCE
    // held only changes while no transfer is open, so the destination reads it settled.
    assign busy = request != acknowledge_sync[1];

    always_ff @(posedge REF or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            held <= RESET;
            request <= 1'b0;
            acknowledge_sync <= '0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};
            if (!busy && word != held) begin
                held <= word;
                request <= ~request;
            end
        end
    end

    // DESTINATION
    reset_sync quarter_reset (.clock(QUARTER), .reset_n(RSTB), .synced_n(quarter_reset_n));

    always_ff @(posedge QUARTER or negedge quarter_reset_n) begin
        if (!quarter_reset_n) begin
            request_sync <= '0;
            acknowledge <= 1'b0;
            synced <= RESET;
        end else begin
            request_sync <= {request_sync[1:0], request};
            if (request_sync[2] != request_sync[1]) synced <= held;
            acknowledge <= request_sync[1];
        end
    end

endmodule
