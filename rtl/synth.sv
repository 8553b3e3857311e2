// Fraction accumulator that launches the integer and four carries of each output group.
module synth (
    input  logic        QUARTER,
    input  logic        RSTB,
    input  logic [23:0] FREQ,  // I[23:20], r[19:0]
    output logic [3:0]  I,
    output logic [3:0]  C
);

    logic [19:0] accumulator;
    logic [22:0] sum [0:4];  // acc + k*r
    logic [3:0]  carry;

    // CARRIES
    assign sum[0] = {3'b000, accumulator};

    for (genvar k = 1; k <= 4; k++) begin : g_step
        assign sum[k] = sum[k - 1] + {3'b000, FREQ[19:0]};
        assign carry[k - 1] = sum[k][22:20] != sum[k - 1][22:20];
    end

    // LAUNCH
    always_ff @(posedge QUARTER or negedge RSTB) begin
        if (!RSTB) begin
            accumulator <= '0;
            I <= 4'd15;
            C <= 4'b0000;
        end else begin
            accumulator <= sum[4][19:0];
            I <= FREQ[23:20];
            C <= carry;
        end
    end

endmodule
