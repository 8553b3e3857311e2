// Gray count of FB edges, read in the REF domain on the falling edge of REF.
module fb_counter #(
    parameter int WIDTH = 10
) (
    input  logic             FB,
    input  logic             REF,
    input  logic             RSTB,
    input  logic             ref_reset_n,
    output logic [WIDTH-1:0] count  // REF domain, binary
);

    logic             fb_reset_n;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] second;

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = code[WIDTH-1];
        for (int k = WIDTH - 2; k >= 0; k--)
            value[k] = value[k + 1] ^ code[k];
        return value;
    endfunction

    reset_sync fb_reset (.clock(FB), .reset_n(RSTB), .synced_n(fb_reset_n));

    // FB DOMAIN
    assign binary_next = binary + 1'b1;

    always_ff @(posedge FB or negedge fb_reset_n) begin
        if (!fb_reset_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary_next;
            gray <= binary_next ^ (binary_next >> 1);
        end
    end

    // SYNCHRONISER
    // Both stages run on the falling edge, because in lock every FB edge sits on a rising edge of REF.
    always_ff @(negedge REF or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            first <= '0;
            second <= '0;
        end else begin
            first <= gray;
            second <= first;
        end
    end

    always_ff @(posedge REF or negedge ref_reset_n) begin
        if (!ref_reset_n) count <= '0;
        else count <= gray_to_binary(second);
    end

endmodule
