// Clocks the synth cells bench's SAFE entry top on an even QUARTER and prints each launched word.
`timescale 1ps / 1ps

module safe_entry_tb;

    logic       quarter = 1'b0;
    logic       rstb = 1'b0;
    logic [8:0] outputs;
    int         edges = 0;

    // SAFE leaves the top and comes back to the logic, as it does through the cells' SAFE pin
    safe_entry top (.inputs({quarter, rstb, outputs[0]}), .outputs(outputs));

    always #1000 quarter = ~quarter;

    initial begin
        #2500 rstb = 1'b1;
        repeat (40) begin
            @(posedge quarter);
            edges++;
            #600 $display("edge %0d safe %b word %b %b", edges, outputs[0], outputs[8:5], outputs[4:1]);
        end
        $finish;
    end

endmodule
