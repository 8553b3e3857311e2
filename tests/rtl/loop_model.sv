// Behavioural analog blocks around the logic: REF, PFD, pump, filter, ring, divider and synthesizer.
`timescale 1ps / 1fs

module loop_model (
    input  logic [3:0] BAND,
    input  logic       HOLD,
    input  logic       PUMP_EN,
    input  logic       SAFE,
    input  logic [3:0] I,
    input  logic [3:0] C,
    output logic       REF,
    output logic       FB,       // the divider output as the logic sees it
    output logic       QUARTER
);

    // BLOCK VALUES
    // Filter as placed in the filter cell, hold switches of about 90 ohm (C1) and 5.8 kohm (C2), and a VHOLD
    // buffer that gives at most 1 mA.
    localparam real PUMP_CURRENT = 40e-6;
    localparam real RESISTOR     = 526.0;
    localparam real C1           = 343e-12;
    localparam real C2           = 11e-12;
    localparam real HOLD_C1      = 90.0;
    localparam real HOLD_C2      = 5.8e3;
    localparam real HOLD_LIMIT   = 1e-3;
    localparam real SUPPLY       = 0.7;
    localparam real REF_HALF     = 2000.0;  // ps
    localparam real TARGET       = 2.5e9;
    localparam int  BANDS        = 16;
    localparam int  MAX_POINTS   = 1024;

    // CURVES
    real table_values [0:BANDS * MAX_POINTS - 1];
    real vhold = 0.425;
    real grid_start = 0.0;
    real grid_step = 1e-3;
    int  points = 0;

    // STATE
    real    vctrl = 0.0;
    real    v1 = 0.0;
    real    phase = 0.0;          // ring cycles
    real    frequency = 0.0;      // Hz, over the coming interval
    real    last_time = 0.0;      // s
    real    next_edge = 5.0;      // ring cycles of the next divider edge
    int     pfd_state = 0;        // +1 up, -1 down
    bit     ref_running = 1'b1;
    bit     filter_on = 1'b1;
    real    max_step = 20.0;      // ps
    bit     forced = 1'b0;        // ring at forced_frequency, VCTRL and BAND ignored
    real    forced_frequency = 2.5e9;
    bit     release_on_hold = 1'b0;
    bit     base_forced = 1'b0;   // the mode that a disturbance returns to
    real    base_frequency = 2.5e9;
    real    fb_offset = 0.0;      // ps, of an ideal ring's divider edges from REF's rising edges
    real    fb_delay = 0.0;       // ps, divider to logic
    real    fb_jitter = 0.0;      // ps, uniform either side
    int     seed = 1;
    logic   divider = 1'b0;
    int     ref_edges = 0;
    int     fb_edges = 0;
    real    last_ref_time = 0.0;  // ps

    // synthesizer
    int     cycles = 0;           // output cycles so far
    int     last_step = 16;
    bit     safe_first = 1'b1;    // the pointer's two SAFE flops on LOAD
    bit     safe_held = 1'b1;
    int     steps [0:3];
    real    last_cycle_time = 0.0;
    real    last_period = 0.0;    // ps
    real    shortest_period = 1e9;
    real    shortest_quarter = 1e9;
    bit     pointer_safe = 1'b1;  // the current output cycle steps 16 because of SAFE
    real    last_quarter_time = -1.0;
    int     unknown_words = 0;
    int     short_steps = 0;      // steps under 10 phases, shorter than any FREQ gives

    initial begin
        REF = 1'b0;
        FB = 1'b0;
        QUARTER = 1'b0;
        for (int k = 0; k < 4; k++) steps[k] = 16;
    end

    // Reads a table written by benches/logic.py: VHOLD, grid start, grid step, points, then each band's
    // frequencies in Hz on the grid.
    task automatic load_curves(input string path);
        integer fd;
        integer found;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open the curve table %s", path);
        found = $fscanf(fd, "%f %f %f %d", vhold, grid_start, grid_step, points);
        if (found != 4 || points < 2 || points > MAX_POINTS) $fatal(1, "bad curve table header in %s", path);
        for (int k = 0; k < BANDS * points; k++) begin
            found = $fscanf(fd, "%f", value);
            if (found != 1) $fatal(1, "curve table %s ends at value %0d", path, k);
            table_values[k] = value;
        end
        $fclose(fd);
    endtask

    function automatic real curve(input int band, input real control);
        real position;
        int  index;
        position = (control - grid_start) / grid_step;
        if (position < 0.0) position = 0.0;
        if (position > points - 1.001) position = points - 1.001;
        index = $rtoi(position);
        return table_values[band * points + index] * (index + 1 - position)
             + table_values[band * points + index + 1] * (position - index);
    endfunction

    function automatic real ring_frequency();
        if (forced) return forced_frequency;
        if ($isunknown(BAND)) return 0.0;
        return curve(BAND, vctrl);
    endfunction

    // ANALOG STEP
    // Integrates the filter and the ring's phase from the last call to now, with the pump current that held
    // over the interval, so the callers run it before any edge changes that current.
    task automatic advance();
        real now;
        real interval;
        real step;
        real pump;
        real through;
        real into_c1;
        real into_c2;
        real total;
        int  count;
        now = $realtime * 1e-12;
        interval = now - last_time;
        if (interval <= 0.0) return;
        phase = phase + frequency * interval;
        if (filter_on) begin
            count = $rtoi(interval / 20e-12) + 1;
            step = interval / count;
            pump = PUMP_EN === 1'b1 ? PUMP_CURRENT * pfd_state : 0.0;
            for (int k = 0; k < count; k++) begin
                through = (vctrl - v1) / RESISTOR;
                into_c1 = 0.0;
                into_c2 = 0.0;
                if (HOLD === 1'b1) begin
                    into_c1 = (vhold - v1) / HOLD_C1;
                    into_c2 = (vhold - vctrl) / HOLD_C2;
                    total = into_c1 + into_c2;
                    if (total > HOLD_LIMIT) begin
                        into_c1 = into_c1 * HOLD_LIMIT / total;
                        into_c2 = into_c2 * HOLD_LIMIT / total;
                    end else if (total < -HOLD_LIMIT) begin
                        into_c1 = -into_c1 * HOLD_LIMIT / total;
                        into_c2 = -into_c2 * HOLD_LIMIT / total;
                    end
                end
                vctrl = vctrl + step * (pump - through + into_c2) / C2;
                v1 = v1 + step * (through + into_c1) / C1;
                if (vctrl < 0.0) vctrl = 0.0;
                if (vctrl > SUPPLY) vctrl = SUPPLY;
                if (v1 < 0.0) v1 = 0.0;
                if (v1 > SUPPLY) v1 = SUPPLY;
            end
        end
        last_time = now;
        frequency = ring_frequency();
    endtask

    // REF SOURCE
    // Rising edges at 2 ns + k x 4 ns. A stopped REF stays low.
    initial begin
        forever begin
            #(REF_HALF);
            if (REF) REF = 1'b0;
            else if (ref_running) begin
                advance();
                REF = 1'b1;
                ref_edges++;
                last_ref_time = $realtime;
                pfd_state = pfd_state < 1 ? pfd_state + 1 : 1;
            end
        end
    end

    // RING AND DIVIDER
    // Steps of at most max_step, cut short at the predicted divider edge, which toggles every five ring cycles.
    initial begin
        real wait_time;
        real jitter;
        forever begin
            wait_time = max_step;
            if (frequency > 0.0 && (next_edge - phase) / frequency * 1e12 < wait_time)
                wait_time = (next_edge - phase) / frequency * 1e12;
            if (wait_time < 1e-3) wait_time = 1e-3;
            #(wait_time);
            advance();
            if (phase >= next_edge - 1e-5) begin
                next_edge = next_edge + 5.0;
                divider = ~divider;
                if (divider) begin
                    fb_edges++;
                    pfd_state = pfd_state > -1 ? pfd_state - 1 : -1;
                end
                jitter = fb_jitter > 0.0 ? fb_jitter * (2.0 * ($unsigned($random(seed)) % 100001) / 100000.0 - 1.0) : 0.0;
                FB <= #(fb_delay + jitter) divider;
            end
            if (release_on_hold && HOLD === 1'b1) begin
                forced = base_forced;
                forced_frequency = base_frequency;
                release_on_hold = 1'b0;
                if (forced && !filter_on) align();
                frequency = ring_frequency();
            end
        end
    end

    // SYNTHESIZER
    // Output cycle j takes S x T_ring / 8. QUARTER rises at the start of every fourth cycle, the pointer loads
    // I and C at the next cycle (LOAD) and samples SAFE half a cycle before that. SAFE passes two flops on
    // LOAD, so a sample acts one group after it is taken.
    initial begin
        real duration;
        int  position;
        int  step;
        forever begin
            position = cycles % 4;
            if (position == 0) begin
                QUARTER = 1'b1;
                if (last_quarter_time >= 0.0 && $realtime - last_quarter_time < shortest_quarter)
                    shortest_quarter = $realtime - last_quarter_time;
                last_quarter_time = $realtime;
            end
            if (position == 2) QUARTER = 1'b0;
            if (position == 1) begin
                if (!safe_held && ($isunknown(I) || $isunknown(C))) begin
                    unknown_words++;
                    if (unknown_words <= 3) $display("unknown word I %b C %b at %.3f us", I, C, $realtime / 1e6);
                end
                for (int k = 0; k < 4; k++) steps[k] = safe_held || ($isunknown(I) || $isunknown(C)) ? 16 : I + C[k];
                pointer_safe = safe_held;
            end
            step = steps[(position + 3) % 4];
            if (step < 10) begin
                short_steps++;
                step = 10;  // counted, and kept at 10 so that time moves on
            end
            while (!(frequency > 0.0)) #(1000.0);
            duration = step / (8.0 * frequency) * 1e12;
            if (position == 0) begin
                #(duration / 2.0);
                safe_held = safe_first;
                safe_first = SAFE === 1'b1;
                #(duration / 2.0);
            end else #(duration);
            last_period = duration;
            if (duration < shortest_period) shortest_period = duration;
            last_step = step;
            last_cycle_time = $realtime;
            cycles++;
        end
    end

    // CONTROLS
    task automatic cold(input int new_seed);
        seed = new_seed;
        vctrl = 0.0;
        v1 = 0.0;
        pfd_state = 0;
        phase = 10.0 * ($unsigned($random(seed)) % 1000) / 1000.0;
        next_edge = 5.0 * ($rtoi(phase / 5.0) + 1);
        last_time = $realtime * 1e-12;
        frequency = ring_frequency();
    endtask

    // A ring held at a fixed frequency with its divider edges on REF's rising edges shifted by offset (ps), and
    // no filter, for cases that need no loop.
    task automatic ideal(input real ring, input real offset, input real jitter);
        forced = 1'b1;
        forced_frequency = ring;
        filter_on = 1'b0;
        max_step = 1000.0;
        fb_offset = offset;
        fb_jitter = jitter;
        fb_delay = jitter;
        align();
    endtask

    // Puts the next rising divider edge where the logic sees it fb_offset after a rising edge of REF.
    task automatic align();
        real until_ref;
        advance();
        until_ref = REF_HALF * (2 * $rtoi(($realtime - REF_HALF) / (2 * REF_HALF)) + 3) - $realtime;
        phase = 0.0;
        next_edge = (until_ref + fb_offset - fb_delay) * 1e-12 * forced_frequency;
        while (next_edge <= 1e-3) next_edge = next_edge + 10.0;
        divider = 1'b0;
        last_time = $realtime * 1e-12;
        frequency = forced_frequency;
    endtask

    // Pulls the ring off by a factor until HOLD next rises, as a fault that the loop can't correct.
    task automatic disturb(input real factor);
        advance();
        base_forced = forced;
        base_frequency = forced_frequency;
        forced_frequency = frequency * factor;
        forced = 1'b1;
        release_on_hold = 1'b1;
        frequency = forced_frequency;
    endtask

    function automatic real ring_now();
        return frequency;
    endfunction

endmodule
