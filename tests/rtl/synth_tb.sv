// Self-checking testbench of synth and its co-simulation wrapper.
`timescale 1ps / 1ps

module synth_tb;

    localparam int PERIOD = 2000;  // ps, QUARTER at FREQ 10.0
    localparam int GROUPS = 64;    // logic cycles for each word

    logic        quarter = 1'b0;
    logic        rstb;
    logic [23:0] freq = 24'hA00000;
    logic [3:0]  integer_part;
    logic [3:0]  carries;
    logic [7:0]  packed_outputs;

    int failures = 0;
    int unknown_outputs = 0;
    longint position = 0;  // every output cycle's r summed, in units of 2^-20
    logic [23:0] words [0:8];

    synth dut (
        .QUARTER(quarter),
        .RSTB   (rstb),
        .FREQ   (freq),
        .I      (integer_part),
        .C      (carries)
    );

    synth_cosim wrapper (
        .inputs ({quarter, rstb, freq}),
        .outputs(packed_outputs)
    );

    always #(PERIOD / 2) quarter = ~quarter;

    // REFERENCE
    // The reference steps the fraction one output cycle at a time, so the carry of
    // cycle k is the change of the integer part of the running sum.
    task automatic check_group(input logic [23:0] word);
        longint previous;
        logic [3:0] expected;
        for (int k = 0; k < 4; k++) begin
            previous = position;
            position = position + word[19:0];
            expected[k] = (position >> 20) != (previous >> 20);
        end
        if (integer_part !== word[23:20] || carries !== expected) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t: word %h gives I %h C %b, expected I %h C %b",
                         $time, word, integer_part, carries, word[23:20], expected);
        end
    endtask

    task automatic count_unknown;
        for (int k = 0; k < 4; k++) begin
            if ($isunknown(integer_part[k])) unknown_outputs++;
            if ($isunknown(carries[k])) unknown_outputs++;
        end
    endtask

    // STIMULUS
    initial begin
        longint total;
        longint carried;

        words[0] = 24'hA00000;  // 10.0
        words[1] = 24'hF80000;  // 15.5
        words[2] = 24'hA00000;  // 10.0
        words[3] = 24'hB80000;  // 11.5
        words[4] = 24'hC80000;  // 12.5
        words[5] = 24'hA19999;  // 10.1
        words[6] = 24'hFFFFFF;  // 15.999999
        words[7] = 24'hD40001;  // 13.25 and one step
        words[8] = 24'hA00001;  // 10.000001

        // reset, outputs known before any clock edge
        rstb = 1'b0;
        #(PERIOD / 4);
        count_unknown();
        if (integer_part !== 4'd15 || carries !== 4'b0000) begin
            failures++;
            $display("reset state I %h C %b", integer_part, carries);
        end
        #(PERIOD * 3);
        count_unknown();

        // release between edges
        @(negedge quarter) rstb = 1'b1;

        for (int w = 0; w < 9; w++) begin
            total = 0;
            carried = 0;
            for (int g = 0; g < GROUPS; g++) begin
                @(negedge quarter) freq = words[w];
                @(posedge quarter) #1;
                count_unknown();
                check_group(words[w]);
                carried += $countones(carries);
                total += 4;
            end

            // wrapper order and delay
            #(PERIOD / 4);
            if (packed_outputs !== {integer_part, carries}) begin
                failures++;
                $display("wrapper gives %b, expected %b", packed_outputs, {integer_part, carries});
            end
        end

        // long-run mean of a fine fraction
        freq = 24'hA00001;
        position = 0;
        rstb = 1'b0;
        #(PERIOD);
        @(negedge quarter) rstb = 1'b1;
        total = 0;
        for (int g = 0; g < 1024; g++) begin
            @(posedge quarter) #1;
            total += $countones(carries);
        end
        if (total != 0) begin
            failures++;
            $display("4096 cycles of r = 2^-20 carried %0d times", total);
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
