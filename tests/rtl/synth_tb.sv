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

    // ramped instance
    logic        safe = 1'b0;
    logic [23:0] target = 24'hA00000;
    logic        ramp_enable = 1'b0;
    logic [4:0]  ramp_shift = 5'd14;
    logic        dither_enable = 1'b0;
    logic        dither_paired = 1'b0;
    logic [19:0] dither = 20'd0;
    logic [3:0]  ramped_integer;
    logic [3:0]  ramped_carries;

    int failures = 0;
    int ramp_failures = 0;
    int dither_failures = 0;
    int replay_failures = 0;
    int unknown_outputs = 0;
    longint position = 0;  // every output cycle's r summed, in units of 2^-20
    logic [23:0] words [0:8];

    synth #(.SYNCHRONISE_RESET(1'b0)) dut (
        .QUARTER      (quarter),
        .RSTB         (rstb),
        .SAFE         (1'b0),
        .FREQ         (freq),
        .RAMP_ENABLE  (1'b0),
        .RAMP_SHIFT   (5'd0),
        .DITHER_ENABLE(1'b0),
        .DITHER_PAIRED(1'b0),
        .DITHER       (20'd0),
        .I            (integer_part),
        .C            (carries)
    );

    synth_cosim wrapper (
        .inputs ({quarter, rstb, freq}),
        .outputs(packed_outputs)
    );

    synth ramped (
        .QUARTER      (quarter),
        .RSTB         (rstb),
        .SAFE         (safe),
        .FREQ         (target),
        .RAMP_ENABLE  (ramp_enable),
        .RAMP_SHIFT   (ramp_shift),
        .DITHER_ENABLE(dither_enable),
        .DITHER_PAIRED(dither_paired),
        .DITHER       (dither),
        .I            (ramped_integer),
        .C            (ramped_carries)
    );

    always #(PERIOD / 2) quarter = ~quarter;

    // the word of each edge, taken before the edge moves the ramp on
    logic [23:0] launched_word;

    always @(posedge quarter) launched_word <= ramped.launch;

    // REPLAY
    // Every group that the ramped instance launches after its reset must be the replay's.
    dither_replay replay ();

    logic [3:0] replay_integer;
    logic [3:0] replay_carries;

    always @(posedge quarter) begin
        if ((ramped.reset_n && ramped.running) !== 1'b1) replay.clear();
        else begin
            replay.launch(ramped.launch, dither_enable, dither, dither_paired, replay_integer, replay_carries);
            #1;
            if (ramped_integer !== replay_integer || ramped_carries !== replay_carries) begin
                replay_failures++;
                if (replay_failures <= 10)
                    $display("replay mismatch at %0t: launched I %h C %b, the replay gives I %h C %b", $time,
                             ramped_integer, ramped_carries, replay_integer, replay_carries);
            end
        end
    end

    // REFERENCE
    // The reference steps the fraction one output cycle at a time, so the carry of
    // cycle k is the change of the integer part of the running sum.
    task automatic reference_carries(input logic [23:0] word, inout longint sum, output logic [3:0] expected);
        longint previous;
        for (int k = 0; k < 4; k++) begin
            previous = sum;
            sum = sum + word[19:0];
            expected[k] = (sum >> 20) != (previous >> 20);
        end
    endtask

    function automatic logic [23:0] ramp_step(input logic [23:0] word, input logic [23:0] goal, input int shift);
        longint step;
        step = shift > 23 ? 64'h1FFFFFF : 64'd1 << shift;
        if (goal > word) return goal - word <= step ? goal : word + step;
        return word - goal <= step ? goal : word - step;
    endfunction

    task automatic check_group(input logic [23:0] word);
        logic [3:0] expected;
        reference_carries(word, position, expected);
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
            if ($isunknown(ramped_integer[k])) unknown_outputs++;
            if ($isunknown(ramped_carries[k])) unknown_outputs++;
        end
    endtask

    // RAMPED INSTANCE CHECKS
    // Out of reset the ramped word may change only at a QUARTER rise, whatever SAFE does.
    time last_rise = 0;
    int  off_edge_changes = 0;

    always @(posedge quarter) last_rise = $time;

    always @(ramped_integer or ramped_carries) begin
        if (rstb === 1'b1 && $time != last_rise) begin
            off_edge_changes++;
            $display("ramped word changed to I %h C %b at %0t, off a QUARTER edge", ramped_integer, ramped_carries, $time);
        end
    end

    // Leaves SAFE, then follows the ramp for the given edges, checking every launched word against the
    // reference ramp and, with the paired dither on, every group's carry count against the undithered one.
    task automatic follow_ramp(inout logic [23:0] expected_word, inout longint sum, input int edges,
                               input logic [23:0] new_target, input int change_at);
        logic [3:0] expected;
        for (int n = 0; n < edges; n++) begin
            if (n == change_at) @(negedge quarter) target = new_target;
            if (!ramp_enable) expected_word = target;
            @(posedge quarter) #1;
            count_unknown();
            reference_carries(expected_word, sum, expected);
            if (ramped_integer !== expected_word[23:20] ||
                (!dither_enable && ramped_carries !== expected) ||
                (dither_enable && dither_paired && $countones(ramped_carries) != $countones(expected))) begin
                ramp_failures++;
                if (ramp_failures <= 10)
                    $display("ramp mismatch at %0t: launched I %h C %b, expected word %h with C %b",
                             $time, ramped_integer, ramped_carries, expected_word, expected);
            end
            if (launched_word !== expected_word) begin
                ramp_failures++;
                if (ramp_failures <= 10)
                    $display("ramp word %h at %0t, expected %h", launched_word, $time, expected_word);
            end
            if (ramp_enable) expected_word = ramp_step(expected_word, target, ramp_shift);
        end
    endtask

    // SAFE rises between edges and passes two QUARTER flops, so the third edge after it launches the reset word.
    task automatic leave_safe(output logic [23:0] expected_word, output longint sum);
        @(negedge quarter) #(PERIOD / 8) safe = 1'b1;
        for (int n = 0; n < 3; n++) @(posedge quarter);
        #1;
        if (ramped_integer !== 4'd15 || ramped_carries !== 4'b1111) begin
            ramp_failures++;
            $display("SAFE reset word I %h C %b, expected a step of 16", ramped_integer, ramped_carries);
        end
        @(negedge quarter) safe = 1'b0;

        // two edges of the reset synchroniser still launch the step of 16
        for (int n = 0; n < 2; n++) begin
            @(posedge quarter) #1;
            if (ramped_integer !== 4'd15 || ramped_carries !== 4'b1111) begin
                ramp_failures++;
                $display("edge %0d after SAFE launched I %h C %b", n, ramped_integer, ramped_carries);
            end
        end
        expected_word = ramp_enable ? 24'hFFFFFF : target;
        sum = 0;
    endtask

    // One dithered run of 4096 output cycles at a fixed word, which must launch I or I + 1 only. The paired dither
    // keeps the mean within 1e-4, and the independent one within 4 b / sqrt(3N).
    task automatic dither_run(input logic [23:0] word, input logic [19:0] magnitude, input bit paired);
        logic [23:0] expected_word;
        longint sum;
        longint steps;
        longint spread;
        int largest;
        int nonzero;
        int bound;
        real mean;
        real wanted;
        real tolerance;
        target = word;
        dither = magnitude;
        dither_enable = 1'b1;
        dither_paired = paired;
        ramp_enable = 1'b0;
        leave_safe(expected_word, sum);
        bound = magnitude;
        if (word[19:0] < bound) bound = word[19:0];
        if (2**20 - word[19:0] < bound) bound = 2**20 - word[19:0];
        steps = 0;
        largest = 0;
        nonzero = 0;
        spread = 0;
        for (int n = 0; n < 1024; n++) begin
            @(posedge quarter);
            for (int k = 0; k < 4; k++) begin
                if (ramped.offset[k] > bound) begin
                    dither_failures++;
                    if (dither_failures <= 10)
                        $display("offset %0d over the bound %0d at %h", ramped.offset[k], bound, word);
                end
                if (ramped.offset[k] > largest) largest = ramped.offset[k];
                if (ramped.offset[k] != 0) nonzero++;
                spread += ramped.offset[k];
            end
            if (ramped.lfsr == 64'd0) begin
                dither_failures++;
                $display("LFSR at zero at %0t", $time);
            end
            #1;
            if (ramped_integer !== word[23:20]) begin
                dither_failures++;
                if (dither_failures <= 10) $display("dither launched I %h at word %h", ramped_integer, word);
            end
            steps += 4 * ramped_integer + $countones(ramped_carries);
        end

        // The accumulator's start and end values complete the mean of the dithered fraction.
        mean = (steps + real'(ramped.accumulator) / 2.0**20) / 4096.0;
        wanted = word[23:20] + word[19:0] / 2.0**20;
        tolerance = paired ? 1e-4 : 4.0 * bound / 2.0**20 / $sqrt(3.0 * 4096);
        if (bound == 0) tolerance = 1e-6;
        if (mean - wanted > tolerance || wanted - mean > tolerance) begin
            dither_failures++;
            $display("mean FREQ %.7f at word %h, allowed %.2e", mean, word, tolerance);
        end
        if (bound > 0 && (largest < 0.9 * bound || spread < 0.4 * bound * 4096 || spread > 0.6 * bound * 4096)) begin
            dither_failures++;
            $display("dither at %h: largest %0d, mean size %.1f, bound %0d", word, largest, spread / 4096.0, bound);
        end
        if (bound == 0 && nonzero != 0) begin
            dither_failures++;
            $display("dither of %0d cycles at a whole FREQ %h", nonzero, word);
        end
        $display("%s dither at %h: bound %0d, largest %0d, mean size %.1f, mean FREQ %.7f (%.2e, allowed %.2e)",
                 paired ? "paired" : "independent", word, bound, largest, spread / 4096.0, mean, mean - wanted, tolerance);
    endtask

    // STIMULUS
    initial begin
        longint total;
        longint carried;
        logic [23:0] expected_word;
        longint sum;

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
        rstb = 1'b1;
        #(PERIOD / 20);
        rstb = 1'b0;
        safe = 1'b1;
        #(PERIOD / 5);
        count_unknown();
        if (integer_part !== 4'd15 || carries !== 4'b1111) begin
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

        // RAMP
        // bypassed: the first word after SAFE is the target
        ramp_enable = 1'b0;
        target = 24'hA80000;
        leave_safe(expected_word, sum);
        follow_ramp(expected_word, sum, 16, 24'hC40000, 8);

        // from the slowest word down to 10.5, turned round to 13.0 halfway
        ramp_enable = 1'b1;
        ramp_shift = 5'd16;
        target = 24'hA80000;
        leave_safe(expected_word, sum);
        follow_ramp(expected_word, sum, 120, 24'hD00000, 50);
        if (launched_word !== 24'hD00000) begin
            ramp_failures++;
            $display("the ramp ended at %h, not at 13.0", launched_word);
        end

        // a step wider than the word applies at once
        ramp_shift = 5'd31;
        follow_ramp(expected_word, sum, 8, 24'hA19999, 2);

        // an odd step that does not divide the distance
        ramp_shift = 5'd13;
        follow_ramp(expected_word, sum, 200, 24'hF3C5A7, 0);

        // ramp with dither
        dither_enable = 1'b1;
        dither = 20'h1999A;
        ramp_shift = 5'd14;
        target = 24'hA051EC;
        leave_safe(expected_word, sum);
        follow_ramp(expected_word, sum, 500, 24'hA051EC, 0);
        ramp_enable = 1'b0;

        // DITHER
        for (int paired = 0; paired < 2; paired++) begin
            dither_run(24'hA051EC, 20'h1999A, paired);  // 10.02, D = 0.1
            dither_run(24'hFFAE14, 20'h1999A, paired);  // 15.98
            dither_run(24'hA1999A, 20'h1999A, paired);  // 10.1
            dither_run(24'hC00000, 20'h1999A, paired);  // 12.0, none
            dither_run(24'hB80000, 20'h1999A, paired);  // 11.5, D sets the bound
            dither_run(24'hB80000, 20'h00010, paired);  // a small D
        end

        // the LFSR leaves the all-zero state
        @(negedge quarter);
        force ramped.lfsr = 64'd0;
        @(posedge quarter);
        release ramped.lfsr;
        @(posedge quarter) #1;
        if (ramped.lfsr == 64'd0 || $isunknown(ramped.lfsr)) begin
            dither_failures++;
            $display("the LFSR stayed at zero");
        end

        $display("ramp_failures = %0d", ramp_failures);
        $display("off_edge_changes = %0d", off_edge_changes);
        $display("dither_failures = %0d", dither_failures);
        $display("replay_failures = %0d", replay_failures);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
