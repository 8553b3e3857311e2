// Self-checking testbench of gazfa_logic with the loops closed around loop_model, one case a run.
`timescale 1ps / 1fs

module logic_tb;

    localparam real NS = 1000.0;
    localparam real US = 1e6;
    localparam real REF_PERIOD = 4000.0;

    localparam int OFF = 0;
    localparam int PRECHARGE = 1;
    localparam int SEARCH = 2;
    localparam int SETTLE = 3;
    localparam int LOCK = 4;
    localparam int FAILED = 5;
    localparam int LOST = 6;

    logic        REF;
    logic        FB;
    logic        QUARTER;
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

    loop_model model (
        .BAND   (BAND),
        .HOLD   (HOLD),
        .PUMP_EN(PUMP_EN),
        .SAFE   (SAFE),
        .I      (I),
        .C      (C),
        .REF    (REF),
        .FB     (FB),
        .QUARTER(QUARTER)
    );

    string case_name;
    string label;
    string curves;
    int    seed = 1;
    int    band_low = 0;
    int    band_high = 15;
    int    checks = 0;
    int    misses = 0;
    real   released = 0.0;  // ps, RSTB rise of the last power-up

    // CHECKS
    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            misses++;
            $display("miss at %.3f us: %s", $realtime / US, message);
        end
    endtask

    function automatic int state();
        return dut.control_block.sequencer_block.state;
    endfunction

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

    task automatic read_register(input logic [2:0] address, output logic [23:0] data);
        ADDRESS = address;
        #(1.0);
        data = READ_DATA;
        ADDRESS = 3'd1;
    endtask

    task automatic status_bits(output logic [23:0] value);
        read_register(3'd1, value);
    endtask

    // WATCHERS
    // Final pair: how far the filter sits from VHOLD when the first window of the pair opens.
    localparam int PAIR_COUNT = 4;  // band_search's step while it counts one code of the final pair

    real pair_error = -1.0;

    always @(dut.control_block.search_block.step) begin
        if (dut.control_block.search_block.step == PAIR_COUNT && !dut.control_block.search_block.second)
            pair_error = model.vctrl > model.vhold ? model.vctrl - model.vhold : model.vhold - model.vctrl;
    end

    real settle_entered = -1.0;
    real search_ended = -1.0;
    int  searches = 0;
    int  previous_state = 0;

    always @(posedge REF) begin
        if (state() == SETTLE && previous_state != SETTLE) settle_entered = $realtime;
        if (state() == SEARCH && previous_state != SEARCH) searches++;
        if (previous_state == SEARCH && state() != SEARCH) search_ended = $realtime;
        previous_state = state();
    end

    int  lock_drops = 0;
    real lock_rise = -1.0;

    always @(posedge LOCKED) lock_rise = $realtime;
    always @(negedge LOCKED) lock_drops++;

    // Output steps: with watch_steps set, consecutive output cycles after SAFE must differ by one phase at most.
    bit  watch_steps = 1'b0;
    int  step_jumps = 0;
    int  previous_step = 16;
    int  cycles_out_of_safe = 0;

    always @(model.cycles) begin
        if (watch_steps && !model.safe_held) begin
            cycles_out_of_safe++;
            if (model.last_step - previous_step > 1 || previous_step - model.last_step > 1) begin
                step_jumps++;
                if (step_jumps <= 5)
                    $display("step %0d follows %0d at %.3f us", model.last_step, previous_step, $realtime / US);
            end
        end
        previous_step = model.last_step;
    end

    // Launched words: with watch_words and the ramp on, each word must be the ramp's step from the last one
    // toward the target in force at that edge, and the first word out of reset must be the slowest one. The
    // values are read at the edge, before its own updates, so they are the ones that the edge launches.
    bit          watch_words = 1'b0;
    int          word_errors = 0;
    int          words_seen = 0;
    int          first_words = 0;
    logic [23:0] launched = 24'd0;
    logic [23:0] launched_target = 24'd0;
    logic [4:0]  launched_shift = 5'd0;
    logic        launched_ramp = 1'b0;
    logic        launched_running = 1'b0;
    logic [23:0] expected_word = 24'd0;
    logic        expected_valid = 1'b0;
    logic [23:0] first_word_after_safe = 24'd0;

    function automatic logic [23:0] ramp_step(input logic [23:0] word, input logic [23:0] goal, input int shift);
        longint step;
        step = shift > 23 ? 64'h1FFFFFF : 64'd1 << shift;
        if (goal > word) return goal - word <= step ? goal : word + step;
        return word - goal <= step ? goal : word - step;
    endfunction

    always @(posedge QUARTER) begin
        launched_running = dut.synth_block.reset_n && dut.synth_block.running;
        launched = dut.synth_block.launch;
        launched_target = dut.synth_block.FREQ;
        launched_shift = dut.synth_block.RAMP_SHIFT;
        launched_ramp = dut.synth_block.RAMP_ENABLE;
        if (!launched_running) expected_valid = 1'b0;
        else begin
            words_seen++;
            if (!expected_valid) begin
                first_words++;
                first_word_after_safe = launched;
                if (watch_words && launched_ramp && launched !== 24'hFFFFFF) begin
                    word_errors++;
                    $display("first word after SAFE %h at %.3f us", launched, $realtime / US);
                end
            end else if (watch_words && launched_ramp && launched !== expected_word) begin
                word_errors++;
                if (word_errors <= 5)
                    $display("word %h at %.3f us, the ramp gives %h", launched, $realtime / US, expected_word);
            end
            expected_word = launched_ramp ? ramp_step(launched, launched_target, launched_shift) : launched_target;
            expected_valid = 1'b1;
        end
    end

    // WORD CHANGES OFF THE QUARTER EDGE
    // With RSTB high, I and C may change only at a QUARTER rise, entering and leaving SAFE included.
    realtime last_quarter_rise = -1.0;
    int      changes_off_edge = 0;

    always @(posedge QUARTER) last_quarter_rise = $realtime;

    always @(I or C) begin
        if (RSTB === 1'b1 && $realtime != last_quarter_rise) begin
            changes_off_edge++;
            if (changes_off_edge <= 5)
                $display("I %0d C %b at %.4f us, off a QUARTER rise", I, C, $realtime / US);
        end
    end

    // DITHER REPLAY
    // Follows every group that the synth logic launches from its reset release. With replay_on set, each launched
    // I and C must be the replay's, which covers every output cycle's step.
    dither_replay replay ();

    bit         replay_on = 1'b0;
    int         replay_groups = 0;
    int         replay_errors = 0;
    logic [3:0] replay_integer;
    logic [3:0] replay_carries;

    always @(posedge QUARTER) begin
        if ((dut.synth_block.reset_n && dut.synth_block.running) !== 1'b1) replay.clear();
        else begin
            replay.launch(dut.synth_block.launch, dut.synth_block.DITHER_ENABLE, dut.synth_block.DITHER,
                          dut.synth_block.DITHER_PAIRED, replay_integer, replay_carries);
            #(1.0);
            if (replay_on) begin
                replay_groups++;
                if (I !== replay_integer || C !== replay_carries) begin
                    replay_errors++;
                    if (replay_errors <= 5)
                        $display("launched I %0d C %b at %.3f us, the replay gives I %0d C %b", I, C, $realtime / US,
                                 replay_integer, replay_carries);
                end
            end
        end
    end

    // SAFE ENTRY
    // Armed before a disturbance of lock. From the rise of SAFE it notes the first change of BAND, HOLD or the
    // sequencer's own PUMP_EN, the first output cycle that the model's pointer steps 16, and the ring's range
    // until that cycle has begun and SAFE_HOLD_OFF has passed. The values are compared with those at arming, since
    // a faulty sequencer changes them in the same time step as SAFE.
    localparam real SAFE_HOLD_OFF = 2.0 * REF_PERIOD;
    localparam real RING_TOLERANCE = 0.005;

    bit         entry_armed = 1'b0;
    bit         entry_done = 1'b0;
    logic [3:0] entry_band;
    logic       entry_hold;
    logic       entry_pump;
    logic [3:0] changed_band;
    logic       changed_hold;
    logic       changed_pump;
    real        entry_rise = -1.0;
    real        entry_change = -1.0;
    real        entry_taken = -1.0;
    real        entry_frequency = 0.0;
    real        entry_low = 0.0;
    real        entry_high = 0.0;
    int         entry_cycles = 0;

    task automatic arm_entry();
        entry_band = BAND;
        entry_hold = HOLD;
        entry_pump = dut.pump_enable;
        entry_rise = -1.0;
        entry_change = -1.0;
        entry_taken = -1.0;
        entry_done = 1'b0;
        entry_armed = 1'b1;
    endtask

    always @(BAND or HOLD or dut.pump_enable) begin
        if ((entry_armed || entry_rise >= 0.0) && entry_change < 0.0 &&
            (BAND !== entry_band || HOLD !== entry_hold || dut.pump_enable !== entry_pump)) begin
            entry_change = $realtime;
            #(1.0);
            changed_band = BAND;
            changed_hold = HOLD;
            changed_pump = dut.pump_enable;
        end
    end

    always @(posedge SAFE) begin
        if (entry_armed) begin
            entry_armed = 1'b0;
            entry_rise = $realtime;
            entry_frequency = model.ring_now();
            entry_low = entry_frequency;
            entry_high = entry_frequency;
            entry_cycles = model.cycles;
            while (entry_taken < 0.0 || $realtime - entry_rise < SAFE_HOLD_OFF) begin
                #(5.0);
                if (entry_taken < 0.0 && model.pointer_safe) begin
                    entry_taken = $realtime;
                    entry_cycles = model.cycles - entry_cycles;
                end
                if (model.ring_now() < entry_low) entry_low = model.ring_now();
                if (model.ring_now() > entry_high) entry_high = model.ring_now();
            end
            entry_done = 1'b1;
        end
    end

    // Checks a watch after the relock that followed it. Normally the ring must hold its frequency. With a ceiling
    // it may move, as when the pump stops on a lost reference, but not above the ceiling.
    task automatic check_entry(input string what, input real ceiling);
        real   hold_off;
        bit    changed;
        string moved;
        check(entry_done, $sformatf("%s: SAFE never rose, or the pointer never stepped 16", what));
        if (!entry_done) return;
        changed = entry_change >= 0.0;
        hold_off = changed ? entry_change - entry_rise : 0.0;
        if (changed) moved = $sformatf("moved after %.2f ns", hold_off / NS);
        else moved = "never moved";
        $display("info %s: pointer at S = 16 %.2f ns (%0d output cycles) after SAFE, BAND, HOLD or PUMP_EN %s, ring %.4f to %.4f GHz from %.4f GHz",
                 what, (entry_taken - entry_rise) / NS, entry_cycles, moved, entry_low / 1e9, entry_high / 1e9,
                 entry_frequency / 1e9);
        check(entry_cycles >= 5 && entry_cycles <= 9,
              $sformatf("%s: the pointer took SAFE after %0d output cycles, and its two flops on LOAD need 5 to 9", what,
                        entry_cycles));
        check(!changed || (hold_off >= SAFE_HOLD_OFF && entry_change >= entry_taken),
              $sformatf("%s: BAND %0d to %0d, HOLD %b to %b, PUMP_EN %b to %b %.2f ns after SAFE rose", what, entry_band,
                        changed_band, entry_hold, changed_hold, entry_pump, changed_pump, hold_off / NS));
        if (ceiling > 0.0)
            check(entry_high <= ceiling * (1.0 + RING_TOLERANCE),
                  $sformatf("%s: ring up to %.4f GHz before the pointer took SAFE, %.4f GHz in lock", what,
                            entry_high / 1e9, ceiling / 1e9));
        else
            check(entry_high <= entry_frequency * (1.0 + RING_TOLERANCE) &&
                  entry_low >= entry_frequency * (1.0 - RING_TOLERANCE),
                  $sformatf("%s: ring moved from %.4f GHz to %.4f to %.4f GHz before the pointer took SAFE", what,
                            entry_frequency / 1e9, entry_low / 1e9, entry_high / 1e9));
    endtask

    // POWER-UP AND WAITS
    task automatic power_up(input int run_seed);
        RSTB = 1'b0;
        model.cold(run_seed);
        #(150.0 * NS + 370.0);
        RSTB = 1'b1;
        released = $realtime;
        lock_drops = 0;
        lock_rise = -1.0;
        pair_error = -1.0;
        settle_entered = -1.0;
        search_ended = -1.0;
    endtask

    task automatic wait_until_locked(input real limit, output bit found);
        real start;
        start = $realtime;
        found = 1'b0;
        while (!found && $realtime - start < limit) begin
            #(REF_PERIOD);
            found = LOCKED === 1'b1;
        end
    endtask

    task automatic wait_until_unlocked(input real limit, output bit found);
        real start;
        start = $realtime;
        found = 1'b0;
        while (!found && $realtime - start < limit) begin
            #(REF_PERIOD / 4.0);
            found = LOCKED !== 1'b1;
        end
    endtask

    task automatic wait_for_state(input int wanted, input real limit, output bit found);
        real start;
        start = $realtime;
        found = 1'b0;
        while (!found && $realtime - start < limit) begin
            #(REF_PERIOD);
            found = state() == wanted;
        end
    endtask

    // Holds for a time and checks that the loop stays locked with the pins of lock.
    task automatic hold_lock(input real duration, input string what);
        int drops;
        int fb_start;
        int ref_start;
        drops = lock_drops;
        fb_start = model.fb_edges;
        ref_start = model.ref_edges;
        #(duration);
        check(lock_drops == drops && LOCKED === 1'b1, $sformatf("%s: lock dropped while held", what));
        check(SAFE === 1'b0 && PUMP_EN === 1'b1 && HOLD === 1'b0 && REF_LOST === 1'b0,
              $sformatf("%s: pins SAFE %b PUMP_EN %b HOLD %b REF_LOST %b in lock", what, SAFE, PUMP_EN, HOLD, REF_LOST));
        check(model.fb_edges - fb_start - (model.ref_edges - ref_start) <= 1 &&
              model.ref_edges - ref_start - (model.fb_edges - fb_start) <= 1,
              $sformatf("%s: %0d FB edges against %0d REF edges", what, model.fb_edges - fb_start,
                        model.ref_edges - ref_start));
    endtask

    task automatic report_search();
        $display("info band %0d, final count %0d of 64, filter %.2f mV from VHOLD at the final pair, search ended at %.3f us, lock at %.3f us",
                 dut.control_block.search_block.found, dut.control_block.search_block.found_count,
                 pair_error * 1e3, search_ended < 0.0 ? -1.0 : (search_ended - released) / US,
                 lock_rise < 0.0 ? -1.0 : (lock_rise - released) / US);
    endtask

    // CASES
    // Cold start on a set of band curves: lock within 3 us of RSTB with no register write.
    task automatic cold_start();
        bit found;
        logic [23:0] value;
        power_up(seed);
        wait_until_locked(4.0 * US, found);
        report_search();
        check(found, "no lock within 4 us of RSTB");
        if (!found) return;
        check(lock_rise - released <= 3.0 * US, $sformatf("lock after %.3f us", (lock_rise - released) / US));
        check(pair_error >= 0.0 && pair_error < 1e-3,
              $sformatf("filter %.3f mV from VHOLD at the final pair", pair_error * 1e3));
        check(dut.control_block.search_block.found >= band_low && dut.control_block.search_block.found <= band_high,
              $sformatf("band %0d, expected %0d to %0d", dut.control_block.search_block.found, band_low, band_high));
        status_bits(value);
        check(value[2] == 1'b0 && value[0] == 1'b1 && value[15:12] == LOCK,
              $sformatf("STATUS %h after lock", value));
        hold_lock(2.0 * US, "after cold start");
        $display("info ring %.4f GHz, VCTRL %.4f V at the end", model.ring_now() / 1e9, model.vctrl);
    endtask

    // A part that can't calibrate parks with the pump off and SAFE high.
    task automatic calibration_fails();
        bit found;
        logic [23:0] value;
        power_up(seed);
        wait_for_state(FAILED, 4.0 * US, found);
        report_search();
        check(found, "the sequencer never reported a failed calibration");
        if (!found) return;
        #(2.0 * US);
        status_bits(value);
        check(value[2] == 1'b1 && value[0] == 1'b0 && value[15:12] == FAILED, $sformatf("STATUS %h", value));
        check(PUMP_EN === 1'b0 && SAFE === 1'b1 && LOCKED === 1'b0 && HOLD === 1'b1,
              $sformatf("pins PUMP_EN %b SAFE %b LOCKED %b HOLD %b when parked", PUMP_EN, SAFE, LOCKED, HOLD));
        check(lock_rise < 0.0, "LOCKED rose on a part that can't calibrate");
        check(dut.control_block.search_block.found >= band_low && dut.control_block.search_block.found <= band_high,
              $sformatf("search ended at band %0d, expected %0d to %0d", dut.control_block.search_block.found,
                        band_low, band_high));
    endtask

    // A search that is accepted but never locks fails 2 us after the search.
    task automatic lock_timeout();
        bit found;
        logic [23:0] value;
        power_up(seed);
        wait_for_state(FAILED, 6.0 * US, found);
        report_search();
        check(found, "no failure after a search that never locks");
        if (!found) return;
        check(search_ended > 0.0 && $realtime - search_ended > 1.99 * US && $realtime - search_ended < 2.02 * US,
              $sformatf("failed %.3f us after the search", ($realtime - search_ended) / US));
        status_bits(value);
        check(value[2] == 1'b1 && PUMP_EN === 1'b0 && SAFE === 1'b1, $sformatf("STATUS %h, PUMP_EN %b", value, PUMP_EN));
    endtask

    // Target midway between two bands 8.8% apart, with a new FB phase each run.
    task automatic midway();
        bit found;
        for (int run = 0; run < 3; run++) begin
            power_up(seed + 17 * run);
            wait_until_locked(4.0 * US, found);
            report_search();
            check(found && lock_rise - released <= 3.0 * US, $sformatf("run %0d: no lock within 3 us", run));
            check(dut.control_block.search_block.found >= band_low && dut.control_block.search_block.found <= band_high,
                  $sformatf("run %0d: band %0d", run, dut.control_block.search_block.found));
            if (found) hold_lock(0.5 * US, $sformatf("run %0d", run));
        end
    endtask

    // The ring pulled off by a factor after lock, which the loop can't correct until the next precharge.
    task automatic oscillator_off(input real factor, input bit automatic_relock);
        bit found;
        real pulled;
        logic [23:0] value;
        power_up(seed);
        wait_until_locked(4.0 * US, found);
        report_search();
        check(found, "no lock before the fault");
        if (!found) return;
        hold_lock(1.0 * US, "before the fault");
        if (!automatic_relock) write_register(3'd0, 24'h000001);
        #(1.3 * US);
        pulled = $realtime;
        model.disturb(factor);
        wait_until_unlocked(2.5 * US, found);
        check(found, $sformatf("lock still flagged 2.5 us after the ring moved by %.1f%%", (factor - 1.0) * 100.0));
        if (!found) return;
        $display("info loss of lock flagged %.3f us after the fault", ($realtime - pulled) / US);
        check($realtime - pulled <= 2.1 * US, "loss of lock flagged later than two windows of 256");
        check(SAFE === 1'b1, "SAFE low after the loss of lock");
        #(10.0 * NS);
        status_bits(value);
        check(value[1] == 1'b1, $sformatf("lost_lock not set, STATUS %h", value));

        if (!automatic_relock) begin
            #(2.0 * US);
            check(state() == LOST && LOCKED === 1'b0 && SAFE === 1'b1 && lock_rise < pulled,
                  $sformatf("relocked with auto_relock clear, state %0d", state()));
            write_register(3'd0, 24'h000021);
        end
        wait_until_locked(4.0 * US, found);
        report_search();
        check(found, "no relock within 4 us");
        if (!found) return;
        hold_lock(1.0 * US, "after relock");
        write_register(3'd1, 24'h000002);
        status_bits(value);
        check(value[1] == 1'b0 && value[0] == 1'b1, $sformatf("lost_lock not cleared by a write of 1, STATUS %h", value));
    endtask

    // FB offset from REF with jitter, on an ideal ring: lock within three windows of 32 after the search.
    task automatic fb_offset();
        bit found;
        real offsets [0:4];
        offsets[0] = -60.0;
        offsets[1] = -30.0;
        offsets[2] = 0.0;
        offsets[3] = 30.0;
        offsets[4] = 60.0;
        for (int run = 0; run < 5; run++) begin
            power_up(seed + run);
            model.seed = seed + 101 * run;
            model.ideal(2.5e9, offsets[run], 15.0);
            wait_until_locked(3.0 * US, found);
            check(found, $sformatf("no lock with FB %.0f ps from REF", offsets[run]));
            if (!found) continue;
            $display("info FB %+.0f ps: lock %.0f REF cycles after the search", offsets[run],
                     (lock_rise - settle_entered) / REF_PERIOD);
            check(lock_rise - settle_entered <= (3 * 32 + 4) * REF_PERIOD,
                  $sformatf("FB %.0f ps: lock %.0f REF cycles after the search", offsets[run],
                            (lock_rise - settle_entered) / REF_PERIOD));
            hold_lock(2.0 * US, $sformatf("FB %.0f ps", offsets[run]));
        end
    endtask

    // REF stopped for 2 us: ref_lost, SAFE and LOCKED pins without a REF clock, pump off, then relock.
    task automatic ref_stopped();
        bit found;
        bit pins_held;
        real stopped;
        real flagged;
        real droop;
        real locked_vctrl;
        logic [23:0] value;
        power_up(seed);
        wait_until_locked(4.0 * US, found);
        report_search();
        check(found, "no lock before REF stops");
        if (!found) return;
        hold_lock(0.5 * US, "before REF stops");
        locked_vctrl = model.vctrl;
        @(negedge REF);
        model.ref_running = 1'b0;
        stopped = model.last_ref_time;
        flagged = -1.0;
        pins_held = 1'b1;
        droop = 0.0;
        while ($realtime - stopped < 2.0 * US) begin
            #(NS);
            if (flagged < 0.0 && REF_LOST === 1'b1) flagged = $realtime;
            if (flagged >= 0.0 && !(SAFE === 1'b1 && LOCKED === 1'b0 && PUMP_EN === 1'b0 && REF_LOST === 1'b1))
                pins_held = 1'b0;
            if (locked_vctrl - model.vctrl > droop) droop = locked_vctrl - model.vctrl;
        end
        check(flagged >= 0.0, "REF_LOST never rose");
        if (flagged < 0.0) return;
        $display("info REF_LOST %.1f ns after the last REF edge, VCTRL droop %.2f mV at its peak, %.2f mV after 2 us",
                 (flagged - stopped) / NS, droop * 1e3, (locked_vctrl - model.vctrl) * 1e3);
        check(flagged - stopped <= 60.0 * NS, "REF_LOST later than 60 ns");
        check(pins_held, "SAFE, LOCKED or PUMP_EN left their lost-reference values while REF was stopped");
        model.ref_running = 1'b1;
        wait_until_locked(4.0 * US, found);
        report_search();
        check(found, "no relock within 4 us of REF's return");
        if (!found) return;
        check(REF_LOST === 1'b0, "REF_LOST still high after relock");
        hold_lock(1.0 * US, "after REF returned");
        status_bits(value);
        check(value[3] == 1'b1 && value[1] == 1'b1, $sformatf("sticky ref_lost or lost_lock missing, STATUS %h", value));
        write_register(3'd1, 24'h00000A);
        status_bits(value);
        check(value[3] == 1'b0 && value[1] == 1'b0, $sformatf("sticky bits not cleared, STATUS %h", value));
    endtask

    // Every way out of lock on a set of band curves: CONTROL.relock, lost lock with auto_relock, enable cleared and
    // set again, and a reference stopped for 1 us. Each must leave the ring alone until the pointer steps 16, and a
    // band override written in lock must wait for the next relock.
    task automatic safe_entry();
        bit found;
        real locked_frequency;
        logic [3:0] in_use;
        logic [3:0] override;
        power_up(seed);
        wait_until_locked(4.0 * US, found);
        report_search();
        check(found, "no lock after the cold start");
        if (!found) return;
        hold_lock(0.3 * US, "after the cold start");
        model.shortest_period = 1e9;
        model.shortest_quarter = 1e9;
        model.last_quarter_time = -1.0;

        // BAND OVERRIDE WRITTEN IN LOCK
        in_use = BAND;
        override = in_use == 4'd15 ? 4'd14 : in_use + 4'd1;
        write_register(3'd5, {20'd0, override});
        write_register(3'd0, 24'h000013);
        hold_lock(0.3 * US, "band override written in lock");
        check(BAND === in_use, $sformatf("BAND %0d in lock after an override of %0d was written", BAND, override));
        write_register(3'd0, 24'h000003);

        // CONTROL.RELOCK
        arm_entry();
        write_register(3'd0, 24'h000023);
        wait_until_unlocked(0.1 * US, found);
        check(found, "lock still flagged after CONTROL.relock");
        wait_until_locked(4.0 * US, found);
        check(found, "no lock after CONTROL.relock");
        if (!found) return;
        check_entry("relock", 0.0);
        hold_lock(0.3 * US, "after CONTROL.relock");

        // LOST LOCK
        arm_entry();
        model.disturb(0.975);
        wait_until_unlocked(2.5 * US, found);
        check(found, "lock still flagged with the ring 2.5% slow");
        wait_until_locked(4.0 * US, found);
        check(found, "no relock after the ring was pulled 2.5% slow");
        if (!found) return;
        check_entry("lost lock", 0.0);
        hold_lock(0.3 * US, "after lost lock");

        // ENABLE CLEARED AND SET
        arm_entry();
        write_register(3'd0, 24'h000002);
        #(100.0 * NS);
        check(state() == OFF && HOLD === 1'b1, $sformatf("state %0d, HOLD %b with enable clear", state(), HOLD));
        write_register(3'd0, 24'h000003);
        wait_until_locked(4.0 * US, found);
        check(found, "no lock after enable was set again");
        if (!found) return;
        check_entry("enable", 0.0);
        hold_lock(0.3 * US, "after enable");

        // REFERENCE STOPPED
        locked_frequency = model.ring_now();
        arm_entry();
        @(negedge REF);
        model.ref_running = 1'b0;
        #(1.0 * US);
        model.ref_running = 1'b1;
        wait_until_locked(4.0 * US, found);
        check(found, "no lock after the reference returned");
        if (!found) return;
        check_entry("reference stopped", locked_frequency);
        hold_lock(0.3 * US, "after the reference returned");

        $display("info shortest output period %.1f ps, shortest QUARTER period %.3f ns after the first lock",
                 model.shortest_period, model.shortest_quarter / NS);
        check(changes_off_edge == 0, $sformatf("%0d changes of I or C off a QUARTER rise", changes_off_edge));
        check(model.shortest_period >= 490.0, $sformatf("output period of %.1f ps", model.shortest_period));
        check(model.shortest_quarter >= 1960.0, $sformatf("QUARTER period of %.3f ns", model.shortest_quarter / NS));
    endtask

    // Locks an ideal ring with FB on REF, for the cases that need no loop.
    task automatic ideal_lock();
        bit found;
        power_up(seed);
        model.ideal(2.5e9, 0.0, 0.0);
        wait_until_locked(3.0 * US, found);
        check(found, "no lock on an ideal ring");
    endtask

    task automatic wait_quarters(input int count);
        repeat (count) @(posedge QUARTER);
        #(1.0);
    endtask

    // A FREQ outside 10.0 to 15.999999 is refused, flagged, and the last good word stays in force.
    task automatic freq_range();
        logic [23:0] value;
        ideal_lock();
        read_register(3'd2, value);
        check(value == 24'hA00000, $sformatf("FREQ reads %h after reset", value));
        write_register(3'd2, 24'h900000);
        read_register(3'd2, value);
        check(value == 24'hA00000, $sformatf("FREQ 9.0 accepted, reads %h", value));
        status_bits(value);
        check(value[4] == 1'b1, "freq_refused not set by FREQ 9.0");
        wait_quarters(20);
        check(dut.synth_block.FREQ == 24'hA00000 && I == 4'd10, $sformatf("synth target %h, I %0d after a refused word",
              dut.synth_block.FREQ, I));
        write_register(3'd2, 24'hF00000);
        wait_quarters(20);
        read_register(3'd2, value);
        check(value == 24'hF00000 && dut.synth_block.FREQ == 24'hF00000 && I == 4'd15,
              $sformatf("FREQ 15.0 reads %h, synth target %h, I %0d", value, dut.synth_block.FREQ, I));
        write_register(3'd2, 24'h0FFFFF);
        write_register(3'd2, 24'h000000);
        wait_quarters(20);
        read_register(3'd2, value);
        check(value == 24'hF00000 && dut.synth_block.FREQ == 24'hF00000, $sformatf("FREQ %h after refused words", value));
        write_register(3'd1, 24'h000010);
        status_bits(value);
        check(value[4] == 1'b0, "freq_refused not cleared by a write of 1");
        write_register(3'd2, 24'hFFFFFF);
        wait_quarters(20);
        status_bits(value);
        check(value[4] == 1'b0 && dut.synth_block.FREQ == 24'hFFFFFF, "15.999999 refused");
        check(LOCKED === 1'b1, "lock lost during FREQ writes");
    endtask

    // Ramp to a word with the dither at D = 0.1, then 4096 output cycles. Every step must be I or I + 1 and every
    // group the replay's. The independent dither's mean must lie within 4 b / sqrt(3N) of the word, and the paired
    // dither's within 1e-4 with each group's carry count the undithered one.
    localparam int DITHER_CYCLES = 4096;

    task automatic ramp_dither(input logic [23:0] word, input bit paired);
        int guard;
        int cycles_start;
        int wrong_steps;
        int wrong_counts;
        int groups;
        int bound;
        int largest;
        int expected_count;
        longint carries;
        longint undithered;
        real accumulator_start;
        real mean;
        real wanted;
        real tolerance;
        ideal_lock();
        write_register(3'd4, 24'h01999A);
        write_register(3'd0, paired ? 24'h00004F : 24'h00000F);
        watch_words = 1'b1;
        watch_steps = 1'b1;
        write_register(3'd2, word);
        guard = 0;
        while (launched !== word && guard < 2000) begin
            @(posedge QUARTER);
            guard++;
        end
        check(launched === word, $sformatf("the ramp did not reach %h", word));
        check(dut.synth_block.DITHER_PAIRED === paired, $sformatf("dither_paired %b in the synth logic",
              dut.synth_block.DITHER_PAIRED));

        // OUTPUT CYCLES
        bound = word[19:0] < 20'h1999A ? word[19:0] : 20'h1999A;
        if (2**20 - word[19:0] < bound) bound = 2**20 - word[19:0];
        wrong_steps = 0;
        wrong_counts = 0;
        largest = 0;
        carries = 0;
        replay_on = 1'b1;
        replay_groups = 0;
        replay_errors = 0;
        @(posedge QUARTER);
        #(1.0);
        accumulator_start = dut.synth_block.accumulator;
        undithered = dut.synth_block.accumulator;
        cycles_start = model.cycles;
        for (groups = 0; groups < DITHER_CYCLES / 4; groups++) begin
            @(posedge QUARTER);
            for (int k = 0; k < 4; k++)
                if (dut.synth_block.offset[k] > largest) largest = dut.synth_block.offset[k];
            #(1.0);
            if (I !== word[23:20]) wrong_steps++;
            carries += $countones(C);
            expected_count = (undithered + 4 * word[19:0]) / 2**20;
            undithered = (undithered + 4 * word[19:0]) % 2**20;
            if (paired && $countones(C) != expected_count) wrong_counts++;
        end
        replay_on = 1'b0;
        while (model.cycles < cycles_start + DITHER_CYCLES) begin
            @(model.cycles);
            if (model.last_step != word[23:20] && model.last_step != word[23:20] + 1) wrong_steps++;
        end
        mean = word[23:20] + (carries + (dut.synth_block.accumulator - accumulator_start) / 2.0**20) / DITHER_CYCLES;
        wanted = word[23:20] + word[19:0] / 2.0**20;
        tolerance = paired ? 1e-4 : 4.0 * bound / 2.0**20 / $sqrt(3.0 * DITHER_CYCLES);
        $display("info word %h, %s dither: mean %.7f over %0d cycles (%.2e from the word, allowed %.2e), largest dither %0d of %0d, %0d groups replayed",
                 word, paired ? "paired" : "independent", mean, DITHER_CYCLES, mean - wanted, tolerance, largest, bound,
                 replay_groups);
        check(wrong_steps == 0, $sformatf("%0d steps other than I or I + 1", wrong_steps));
        check(replay_errors == 0 && replay_groups >= DITHER_CYCLES / 4,
              $sformatf("%0d of %0d groups differ from the replay", replay_errors, replay_groups));
        check(mean - wanted <= tolerance && wanted - mean <= tolerance,
              $sformatf("mean FREQ %.7f, wanted %.7f within %.2e", mean, wanted, tolerance));
        check(wrong_counts == 0, $sformatf("%0d paired groups whose carry count is not the undithered one", wrong_counts));
        check(largest <= bound && largest > bound / 2, $sformatf("largest dither %0d, bound %0d", largest, bound));
        check(word_errors == 0 && step_jumps == 0, $sformatf("%0d words off the ramp, %0d steps over one phase",
              word_errors, step_jumps));
    endtask

    // A FREQ write during a ramp turns the ramp round, one ramp step at a time.
    task automatic freq_write_ramp();
        int guard;
        ideal_lock();
        write_register(3'd0, 24'h00000B);
        watch_words = 1'b1;
        watch_steps = 1'b1;
        write_register(3'd2, 24'hF80000);
        wait_quarters(150);
        check(launched > 24'hA00000 && launched < 24'hF80000, $sformatf("word %h halfway up the ramp", launched));
        write_register(3'd2, 24'hC00000);
        guard = 0;
        while (launched !== 24'hC00000 && guard < 2000) begin
            @(posedge QUARTER);
            guard++;
        end
        check(launched === 24'hC00000, $sformatf("the ramp ended at %h, not at 12.0", launched));
        wait_quarters(50);
        check(word_errors == 0 && step_jumps == 0 && words_seen > 200,
              $sformatf("%0d words off the ramp, %0d steps over one phase in %0d words", word_errors, step_jumps,
                        words_seen));
        check(LOCKED === 1'b1 && lock_drops == 0, "lock lost during the ramp");
    endtask

    // A FREQ write during a relock, with the ramp off and then on.
    task automatic freq_write_relock();
        bit found;
        int guard;
        ideal_lock();
        watch_words = 1'b1;
        write_register(3'd0, 24'h000023);
        wait_for_state(SEARCH, 1.0 * US, found);
        check(found, "no search after a relock write");
        write_register(3'd2, 24'hD40000);
        wait_until_locked(3.0 * US, found);
        check(found, "no lock after the relock");
        wait_quarters(8);
        check(first_word_after_safe === 24'hD40000, $sformatf("first word after SAFE %h, not 13.25", first_word_after_safe));

        write_register(3'd0, 24'h00002B);
        wait_for_state(SEARCH, 1.0 * US, found);
        write_register(3'd2, 24'hB00000);
        watch_steps = 1'b1;
        wait_until_locked(3.0 * US, found);
        check(found, "no lock after the second relock");
        guard = 0;
        while (launched !== 24'hB00000 && guard < 2000) begin
            @(posedge QUARTER);
            guard++;
        end
        check(first_word_after_safe === 24'hFFFFFF, $sformatf("first ramped word after SAFE %h", first_word_after_safe));
        check(launched === 24'hB00000, $sformatf("the ramp ended at %h, not at 11.0", launched));
        check(word_errors == 0 && step_jumps == 0, $sformatf("%0d words off the ramp, %0d steps over one phase",
              word_errors, step_jumps));
    endtask

    // Lock lost halfway down a ramp: after SAFE falls the words start at 15.999999 and every step is a ramp step.
    task automatic ramp_lost_lock();
        bit found;
        int guard;
        int after_safe;
        ideal_lock();
        write_register(3'd2, 24'hF80000);
        wait_quarters(20);
        write_register(3'd0, 24'h00000B);
        watch_words = 1'b1;
        write_register(3'd2, 24'hA00000);
        wait_quarters(100);
        check(launched < 24'hF80000 && launched > 24'hA00000, $sformatf("word %h halfway down the ramp", launched));
        model.disturb(1.025);
        wait_until_unlocked(2.5 * US, found);
        check(found, "lock still flagged with the ring 2.5% fast");

        // The pointer's own SAFE and the synth's reset word both step 16, and whichever acts first after a ramp
        // word is the entry into SAFE, not a step of the ramp.
        wait (model.safe_held === 1'b1);
        watch_steps = 1'b1;
        cycles_out_of_safe = 0;
        wait_until_locked(4.0 * US, found);
        check(found, "no relock");
        guard = 0;
        while (launched !== 24'hA00000 && guard < 3000) begin
            @(posedge QUARTER);
            guard++;
        end
        check(launched === 24'hA00000, $sformatf("the ramp ended at %h, not at 10.0", launched));
        wait_quarters(64);
        check(first_words == 2 && first_word_after_safe === 24'hFFFFFF,
              $sformatf("%0d starts out of reset, the last at %h", first_words, first_word_after_safe));
        check(word_errors == 0 && step_jumps == 0 && cycles_out_of_safe > 1000,
              $sformatf("%0d words off the ramp, %0d steps over one phase in %0d cycles after SAFE", word_errors,
                        step_jumps, cycles_out_of_safe));
    endtask

    // Register reset values, widths, the relock bit, enable and band override.
    task automatic registers();
        bit found;
        int found_searches;
        logic [23:0] value;
        logic [23:0] expected [0:7];
        power_up(seed);
        model.ideal(2.5e9, 0.0, 0.0);
        #(100.0 * NS);
        expected[0] = 24'h000003;
        expected[1] = 24'h001800;
        expected[2] = 24'hA00000;
        expected[3] = 24'h00000E;
        expected[4] = 24'h000000;
        expected[5] = 24'h000000;
        expected[6] = 24'h000018;
        expected[7] = 24'h000000;
        for (int address = 0; address < 8; address++) begin
            read_register(address, value);
            check(value == expected[address], $sformatf("register %0d reads %h after reset, expected %h", address, value,
                                                        expected[address]));
        end
        wait_until_locked(3.0 * US, found);
        check(found, "no lock with the reset values");

        write_register(3'd3, 24'hFFFFFF);
        read_register(3'd3, value);
        check(value == 24'h00001F, $sformatf("RAMP reads %h", value));
        write_register(3'd4, 24'hFFFFFF);
        read_register(3'd4, value);
        check(value == 24'h0FFFFF, $sformatf("DITHER reads %h", value));
        write_register(3'd5, 24'hFFFFF5);
        read_register(3'd5, value);
        check(value == 24'h000005, $sformatf("BAND reads %h", value));
        write_register(3'd6, 24'hFFFF2A);
        read_register(3'd6, value);
        check(value == 24'h00002A, $sformatf("REACH reads %h", value));
        write_register(3'd4, 24'h000000);
        write_register(3'd0, 24'h000043);
        read_register(3'd0, value);
        check(value == 24'h000043, $sformatf("CONTROL reads %h with dither_paired set", value));
        wait_quarters(20);
        check(dut.synth_block.DITHER_PAIRED === 1'b1, "dither_paired did not reach the synth logic");
        write_register(3'd0, 24'h000003);

        // enable off parks the loop, on starts it again
        write_register(3'd0, 24'h000002);
        #(40.0 * NS);
        check(state() == OFF && HOLD === 1'b1 && PUMP_EN === 1'b0 && SAFE === 1'b1 && LOCKED === 1'b0,
              $sformatf("enable off: state %0d HOLD %b PUMP_EN %b SAFE %b", state(), HOLD, PUMP_EN, SAFE));
        write_register(3'd0, 24'h000003);
        wait_until_locked(3.0 * US, found);
        check(found, "no lock after enable");

        // band override with a relock skips the search
        found_searches = searches;
        write_register(3'd0, 24'h000033);
        read_register(3'd0, value);
        check(value == 24'h000013, $sformatf("CONTROL reads %h, relock must read 0", value));
        #(40.0 * NS);
        check(BAND === 4'd5, $sformatf("BAND %0d with override 5", BAND));
        wait_until_locked(3.0 * US, found);
        check(found && BAND === 4'd5, "no lock on the override band");
        check(searches == found_searches, "a search ran with the band overridden");
        status_bits(value);
        check(value[11:8] == 4'd5 && value[1] == 1'b0, $sformatf("STATUS %h with the override", value));
    endtask

    // RUN
    initial begin
        bit known;
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "give +case=NAME");
        if (!$value$plusargs("label=%s", label)) label = case_name;
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("band_low=%d", band_low));
        void'($value$plusargs("band_high=%d", band_high));
        if ($value$plusargs("curves=%s", curves)) model.load_curves(curves);
        known = 1'b1;

        #(10.0 * NS);
        if (case_name == "cold_start") cold_start();
        else if (case_name == "calibration_fails") calibration_fails();
        else if (case_name == "lock_timeout") lock_timeout();
        else if (case_name == "midway") midway();
        else if (case_name == "oscillator_low") oscillator_off(0.99, 1'b1);
        else if (case_name == "oscillator_high") oscillator_off(1.01, 1'b0);
        else if (case_name == "oscillator_high_2p5") oscillator_off(1.025, 1'b1);
        else if (case_name == "fb_offset") fb_offset();
        else if (case_name == "ref_stopped") ref_stopped();
        else if (case_name == "freq_range") freq_range();
        else if (case_name == "ramp_dither_low") ramp_dither(24'hA051EC, 1'b0);
        else if (case_name == "ramp_dither_high") ramp_dither(24'hFFAE14, 1'b0);
        else if (case_name == "ramp_dither_10p1") ramp_dither(24'hA1999A, 1'b0);
        else if (case_name == "ramp_dither_low_paired") ramp_dither(24'hA051EC, 1'b1);
        else if (case_name == "ramp_dither_high_paired") ramp_dither(24'hFFAE14, 1'b1);
        else if (case_name == "ramp_dither_10p1_paired") ramp_dither(24'hA1999A, 1'b1);
        else if (case_name == "freq_write_ramp") freq_write_ramp();
        else if (case_name == "freq_write_relock") freq_write_relock();
        else if (case_name == "ramp_lost_lock") ramp_lost_lock();
        else if (case_name == "registers") registers();
        else if (case_name == "safe_entry") safe_entry();
        else known = 1'b0;
        if (!known) $fatal(1, "no case named %s", case_name);
        check(model.unknown_words == 0, $sformatf("%0d unknown words reached the pointer", model.unknown_words));
        check(model.short_steps == 0, $sformatf("%0d output cycles of fewer than 10 phases", model.short_steps));
        $display("info %0d checks, %0d missed, %.2f us simulated", checks, misses, $realtime / US);
        $display("case_%s = %0d", label, misses == 0 && checks > 0);
        $finish;
    end

endmodule
