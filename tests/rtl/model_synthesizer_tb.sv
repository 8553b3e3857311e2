// Testbench of the model's synthesizer: SAFE edges against its LOAD edges on an ideal 2.5 GHz ring.
`timescale 1ps / 1fs

module model_synthesizer_tb;

    logic [7:0] phases = 8'd0;
    logic       rstb;
    logic       safe = 1'b1;
    logic [3:0] integer_part = 4'd10;
    logic [3:0] carries = 4'b0000;
    logic       clk_out;
    logic       quarter;

    real safe_fall = 20000.0;  // ps
    real safe_rise = 40000.0;
    real stop = 60000.0;

    model_synthesizer dut (
        .phases      (phases),
        .rstb        (rstb),
        .safe        (safe),
        .integer_part(integer_part),
        .carries     (carries),
        .clk_out     (clk_out),
        .quarter     (quarter)
    );

    // RING
    // Phase k rises at 10 ps + k x 50 ps and every 400 ps after.
    for (genvar k = 0; k < 8; k++) begin : g_phase
        initial begin
            #(10.0 + 50.0 * k);
            forever begin
                phases[k] = 1'b1;
                #(200.0);
                phases[k] = 1'b0;
                #(200.0);
            end
        end
    end

    // RECORD
    always @(posedge clk_out) $display("clk_out %.3f", $realtime);
    always @(posedge quarter) $display("quarter %.3f", $realtime);
    always @(safe) $display("safe %.3f %b", $realtime, safe);

    initial begin
        void'($value$plusargs("safe_fall=%f", safe_fall));
        void'($value$plusargs("safe_rise=%f", safe_rise));
        rstb = 1'b0;
        #(1000.0);
        rstb = 1'b1;
        $display("rstb %.3f", $realtime);
        #(safe_fall - $realtime);
        safe = 1'b0;
        #(safe_rise - $realtime);
        safe = 1'b1;
        #(stop - $realtime);
        $finish;
    end

endmodule
