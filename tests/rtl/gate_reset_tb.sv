// Gate-level reset test of gazfa_logic from X or a random state, through a cold lock and launched words.
`timescale 1ps / 1fs

module gate_reset_tb;

    localparam real NS = 1000.0;
    localparam real US = 1e6;

    logic        REF;
    logic        FB;
    logic        QUARTER;
    logic        RSTB = 1'b1;
    logic        WRITE = 1'b0;
    logic [2:0]  ADDRESS = 3'd1;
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

    // CLOCKS
    // The bench's own clocks run until just before the release, and the loop model's from then on.
    logic bench_ref = 1'b0;
    logic bench_fb = 1'b0;
    logic bench_quarter = 1'b0;
    logic model_ref;
    logic model_fb;
    logic model_quarter;
    bit   model_clocks = 1'b0;
    bit   ref_running = 1'b1;
    bit   fb_running = 1'b1;
    bit   quarter_running = 1'b1;
    real  fb_half = 2000.0;
    real  quarter_half = 1000.0;

    assign REF = model_clocks ? model_ref : bench_ref;
    assign FB = model_clocks ? model_fb : bench_fb;
    assign QUARTER = model_clocks ? model_quarter : bench_quarter;

    always begin
        #(2000.0);
        if (ref_running || bench_ref) bench_ref = ~bench_ref;
    end

    always begin
        #(fb_half);
        if (fb_running || bench_fb) bench_fb = ~bench_fb;
    end

    always begin
        #(quarter_half);
        if (quarter_running || bench_quarter) bench_quarter = ~bench_quarter;
    end

    loop_model model (
        .BAND   (BAND),
        .HOLD   (HOLD),
        .PUMP_EN(PUMP_EN),
        .SAFE   (SAFE),
        .I      (I),
        .C      (C),
        .REF    (model_ref),
        .FB     (model_fb),
        .QUARTER(model_quarter)
    );

    int  seed = 0;
    int  unknown_outputs = 0;
    int  interval_checks = 0;
    int  quarter_checks = 0;
    int  reset_mismatches = 0;
    real released = 0.0;
    int  model_unknown_words = 0;  // the loop model's count at the release

    // UNKNOWN OUTPUTS
    // Every output bit counts on its own. An unknown bit in reset shows as a reset mismatch.
    task automatic count_unknown();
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
        if (found > 0 && unknown_outputs == 0) $display("first unknown output bits at %.3f us", $realtime / US);
        unknown_outputs += found;
    endtask

    task automatic compare_reset(input string when);
        if (READ_DATA !== 24'h000800 || BAND !== 4'd8 || HOLD !== 1'b1 || PUMP_EN !== 1'b0 || SAFE !== 1'b1 ||
            LOCKED !== 1'b0 || REF_LOST !== 1'b0 || I !== 4'd15 || C !== 4'b1111) begin
            reset_mismatches++;
            $display("%s: READ_DATA %h BAND %h HOLD %b PUMP_EN %b SAFE %b LOCKED %b REF_LOST %b I %h C %b", when,
                     READ_DATA, BAND, HOLD, PUMP_EN, SAFE, LOCKED, REF_LOST, I, C);
        end
    endtask

    // Every 10 ns from the release, off the clock edges, and I and C just after every QUARTER rise.
    bit counting = 1'b0;

    initial begin
        #(0.13);
        forever begin
            #(10.0 * NS);
            if (counting) begin
                interval_checks++;
                count_unknown();
            end
        end
    end

    always @(posedge QUARTER) begin
        #(1.0);
        if (counting) begin
            quarter_checks++;
            for (int k = 0; k < 4; k++) begin
                if ($isunknown(I[k])) unknown_outputs++;
                if ($isunknown(C[k])) unknown_outputs++;
            end
        end
    end

    // LAUNCHED WORDS
    // With a word under check, every launched I must be its integer and the carries of a group must come to its
    // fraction on average.
    bit  checking_words = 1'b0;
    int  expected_integer = 0;
    int  groups = 0;
    int  carries = 0;
    int  word_errors = 0;
    int  groups_checked = 0;

    always @(posedge QUARTER) begin
        #(1.0);
        if (checking_words) begin
            groups++;
            groups_checked++;
            carries += C[0] + C[1] + C[2] + C[3];
            if (I !== expected_integer) begin
                word_errors++;
                if (word_errors <= 5) $display("launched I %b C %b at %.3f us, expected I %0d", I, C, $realtime / US,
                                               expected_integer);
            end
        end
    end

    // Checks the word launched over a time: the integer at every group, and the carries within tolerance of
    // the fraction. The check starts eight QUARTER rises after the write, by when the word has passed the
    // handshake, or the synth logic has left SAFE, and been launched.
    task automatic check_word(input string what, input int integer_part, input real fraction, input real tolerance,
                              input real duration);
        real share;
        #(100.0 * NS);
        fork
            repeat (8) @(posedge QUARTER);
            #(4.0 * US);
        join_any
        disable fork;
        expected_integer = integer_part;
        groups = 0;
        carries = 0;
        checking_words = 1'b1;
        #(duration);
        checking_words = 1'b0;
        share = groups > 0 ? carries / (4.0 * groups) : -1.0;
        $display("info %s: %0d groups, carry share %.4f", what, groups, share);
        if (groups == 0 || share < fraction - tolerance || share > fraction + tolerance) begin
            word_errors++;
            $display("%s: carry share %.4f over %0d groups, expected %.4f", what, share, groups, fraction);
        end
    endtask

    // REGISTER PORT
    task automatic write_register(input logic [2:0] address, input logic [23:0] data);
        @(negedge REF);
        WRITE = 1'b1;
        ADDRESS = address;
        WRITE_DATA = data;
        @(negedge REF);
        WRITE = 1'b0;
        ADDRESS = 3'd1;
    endtask

    function automatic int draw(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // RANDOM STATE
    // Random traffic on every input, then a random value in every flip-flop. The bench writes the force and
    // release of each flip-flop's D from the netlist, and the bench's clocks tick while they are forced.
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
                    write_register(draw(0, 7), $random(seed));
                end
            endcase
        end
        ref_running = 1'b1;
        fb_running = 1'b1;
    endtask

    // FLOPS, scramble_bits, force_flops and release_flops
    `include "gate_flops.svh"

    task automatic scramble();
        for (int k = 0; k < FLOPS; k++) scramble_bits[k] = draw(0, 1);
        force_flops();
        #(20.0 * NS);
        release_flops();
    endtask

    // RUN
    initial begin
        string curves;
        bit    found;
        void'($value$plusargs("seed=%d", seed));
        if (!$value$plusargs("curves=%s", curves)) $fatal(1, "give +curves=TABLE");
        model.load_curves(curves);

        // from X: the clocks run with RSTB high, so no register has a value yet
        #(100.0 * NS + 0.37);
        if (seed != 0) begin
            RSTB = 1'b0;
            #(50.0 * NS);
            RSTB = 1'b1;
            random_activity();
            scramble();
            #(20.0 * NS + draw(0, 4000) * 1.0 + 0.11);
        end

        // reset with the clocks running, then stopped, then running again
        RSTB = 1'b0;
        #(1.0 * NS);
        compare_reset("1 ns into reset");
        ref_running = 1'b0;
        fb_running = 1'b0;
        quarter_running = 1'b0;
        #(100.0 * NS);
        compare_reset("with the clocks stopped");
        ref_running = 1'b1;
        fb_running = 1'b1;
        quarter_running = 1'b1;
        #(100.0 * NS);
        compare_reset("during reset");

        // cold start on the loop model, as the logic bench powers up
        model.cold(seed + 1);
        model_clocks = 1'b1;
        #(150.0 * NS + 370.0);
        RSTB = 1'b1;
        released = $realtime;
        model_unknown_words = model.unknown_words;
        counting = 1'b1;

        found = 1'b0;
        while (!found && $realtime - released < 4.0 * US) begin
            #(4.0 * NS);
            found = LOCKED === 1'b1 && SAFE === 1'b0;
        end
        $display("locked = %0d", found);
        if (found) begin
            $display("lock_ns = %0d", $rtoi(($realtime - released) / NS));

            // reset word, then an integer, a fraction with the dither on and a half
            check_word("FREQ 10.0", 10, 0.0, 0.0, 0.4 * US);
            write_register(3'd4, 24'h01999A);
            write_register(3'd0, 24'h000007);
            write_register(3'd2, 24'hC00000);
            check_word("FREQ 12.0", 12, 0.0, 0.0, 0.4 * US);
            write_register(3'd2, 24'hA1999A);
            check_word("FREQ 10.1, dither 0.1", 10, 0.1, 0.03, 1.0 * US);
            write_register(3'd2, 24'hF80000);
            check_word("FREQ 15.5, dither 0.1", 15, 0.5, 0.06, 0.6 * US);
            if (LOCKED !== 1'b1 || SAFE !== 1'b0) begin
                word_errors++;
                $display("lock lost during the words, LOCKED %b SAFE %b", LOCKED, SAFE);
            end
        end

        $display("unknown_outputs = %0d", unknown_outputs + model.unknown_words - model_unknown_words);
        $display("interval_checks = %0d", interval_checks);
        $display("quarter_checks = %0d", quarter_checks);
        $display("load_unknowns = %0d", model.unknown_words - model_unknown_words);
        $display("reset_mismatches = %0d", reset_mismatches);
        $display("groups_checked = %0d", groups_checked);
        $display("word_errors = %0d", word_errors);
        $finish;
    end

endmodule
