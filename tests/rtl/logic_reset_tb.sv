// Reset test of gazfa_logic: outputs known and at their reset values after RSTB, from X or from a random state.
`timescale 1ps / 1fs

module logic_reset_tb;

    localparam real NS = 1000.0;

    logic        REF = 1'b0;
    logic        FB = 1'b0;
    logic        QUARTER = 1'b0;
    logic        RSTB = 1'b1;
    logic        WRITE = 1'b0;
    logic [2:0]  ADDRESS = 3'd0;
    logic [23:0] WRITE_DATA = 24'd0;
    logic [23:0] READ_DATA;
    logic [3:0]  BAND;
    logic        HOLD;
    logic        PUMP_EN;
    logic        SAFE;
    logic        LOCKED;
    logic        REF_LOST;
    logic [3:0]  I;
    logic [3:0]  C;

    gazfa_logic dut (.*);

    int  seed = 0;
    int  unknown_outputs = 0;
    int  reset_mismatches = 0;
    bit  ref_running = 1'b1;
    bit  fb_running = 1'b1;
    bit  quarter_running = 1'b1;
    real fb_half = 2000.0;
    real quarter_half = 1000.0;

    // CLOCKS
    always begin
        #(2000.0);
        if (ref_running || REF) REF = ~REF;
    end

    always begin
        #(fb_half);
        if (fb_running || FB) FB = ~FB;
    end

    always begin
        #(quarter_half);
        if (quarter_running || QUARTER) QUARTER = ~QUARTER;
    end

    // CHECKS
    // Every output bit counts on its own; READ_DATA is read at ADDRESS 0.
    task automatic count_unknown(input string when);
        int found;
        found = 0;
        for (int k = 0; k < 24; k++) if ($isunknown(READ_DATA[k])) found++;
        for (int k = 0; k < 4; k++) begin
            if ($isunknown(BAND[k])) found++;
            if ($isunknown(I[k])) found++;
            if ($isunknown(C[k])) found++;
        end
        if ($isunknown(HOLD)) found++;
        if ($isunknown(PUMP_EN)) found++;
        if ($isunknown(SAFE)) found++;
        if ($isunknown(LOCKED)) found++;
        if ($isunknown(REF_LOST)) found++;
        if (found > 0 && unknown_outputs == 0) $display("unknown output bits %s at %.3f us", when, $realtime / 1e6);
        unknown_outputs += found;
    endtask

    task automatic compare_reset(input string when);
        if (READ_DATA !== 24'h000003 || BAND !== 4'd8 || HOLD !== 1'b1 || PUMP_EN !== 1'b0 || SAFE !== 1'b1 ||
            LOCKED !== 1'b0 || REF_LOST !== 1'b0 || I !== 4'd15 || C !== 4'b1111) begin
            reset_mismatches++;
            $display("%s: READ_DATA %h BAND %h HOLD %b PUMP_EN %b SAFE %b LOCKED %b REF_LOST %b I %h C %b", when,
                     READ_DATA, BAND, HOLD, PUMP_EN, SAFE, LOCKED, REF_LOST, I, C);
        end
    endtask

    function automatic int draw(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // RANDOM STATE
    // Random traffic on every input, then random values written straight into the state registers, invalid
    // encodings included.
    task automatic random_activity();
        int events;
        events = draw(200, 600);
        for (int n = 0; n < events; n++) begin
            #(draw(1000, 20000) * 1.0 + 0.37);
            case (draw(0, 5))
                0: fb_half = draw(1200, 4000);
                1: fb_running = draw(0, 3) != 0;
                2: quarter_half = draw(980, 1600);
                3: ref_running = draw(0, 5) != 0;
                default: if (ref_running) begin
                    @(negedge REF);
                    WRITE = 1'b1;
                    ADDRESS = draw(0, 7);
                    WRITE_DATA = $random(seed);
                    @(negedge REF);
                    WRITE = 1'b0;
                    ADDRESS = 3'd0;
                end
            endcase
        end
        ref_running = 1'b1;
        fb_running = 1'b1;
    endtask

    task automatic scramble();
        dut.control_block.sequencer_block.state = draw(0, 15);
        dut.control_block.sequencer_block.timer = draw(0, 511);
        dut.control_block.search_block.code = draw(0, 15);
        dut.control_block.search_block.timer = draw(0, 127);
        dut.control_block.search_block.start_count = draw(0, 1023);
        dut.control_block.lock_block.cycles = draw(0, 511);
        dut.control_block.lock_block.slip = draw(0, 15);
        dut.control_block.lock_block.locked = draw(0, 1);
        dut.control_block.register_block.freq = $random(seed);
        dut.control_block.register_block.enable = draw(0, 1);
        dut.counter_block.binary = draw(0, 1023);
        dut.counter_block.gray = draw(0, 1023);
        dut.watch_block.missed = draw(0, 15);
        dut.watch_block.ref_lost = draw(0, 1);
        dut.freq_block.request = draw(0, 1);
        dut.freq_block.held = $random(seed);
        dut.synth_block.word = $random(seed);
        dut.synth_block.lfsr = draw(0, 1) ? 0 : $random(seed);
        dut.synth_block.accumulator = $random(seed);
    endtask

    // RUN
    initial begin
        void'($value$plusargs("seed=%d", seed));

        // from X: the clocks run with RSTB high, so no register has a value yet
        #(100.0 * NS + 0.37);
        if (seed != 0) begin
            RSTB = 1'b0;
            #(50.0 * NS);
            RSTB = 1'b1;
            random_activity();
            scramble();

            // Every clock ticks before RSTB, since a register written while its own reset is held keeps the
            // written value in simulation until its next event, a state no flip-flop can take.
            #(20.0 * NS + draw(0, 4000) * 1.0 + 0.11);
        end

        // reset with the clocks running, then stopped, then running again
        RSTB = 1'b0;
        #(1.0 * NS);
        count_unknown("1 ns into reset");
        compare_reset("1 ns into reset");
        ref_running = 1'b0;
        fb_running = 1'b0;
        quarter_running = 1'b0;
        #(100.0 * NS);
        count_unknown("with the clocks stopped");
        compare_reset("with the clocks stopped");
        ref_running = 1'b1;
        fb_running = 1'b1;
        quarter_running = 1'b1;
        for (int n = 0; n < 20; n++) begin
            #(10.0 * NS);
            count_unknown("during reset");
            compare_reset("during reset");
        end

        // after the release the outputs move on but must stay known
        RSTB = 1'b1;
        for (int n = 0; n < 300; n++) begin
            #(10.0 * NS + 0.13);
            count_unknown("after the release");
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_mismatches = %0d", reset_mismatches);
        $finish;
    end

endmodule
