// Co-simulation top of the model: control logic, behavioural synthesizer and the run's register writes.
`timescale 1ps / 1fs

module model_cosim (
    input  logic [10:0] inputs,   // REF, FB, REF source, P7..P0
    output logic [22:0] outputs   // BAND[3:0], HOLD, PUMP_EN, SAFE, LOCKED, REF_LOST, CLK_OUT, QUARTER,
                                  // RSTB, REF_GATE, MARK, DONE, STATE[3:0], I[3:0]
);

    localparam logic [23:0] CONTROL_RELOCK = 24'h000023;  // enable, auto_relock and relock
    localparam time NS = 1000;

    logic        ref_clock, feedback, ref_source;
    logic [7:0]  phases;
    logic        rstb;
    logic        ref_gate = 1'b1;
    logic        mark = 1'b0;
    logic        done = 1'b0;
    logic        write = 1'b0;
    logic [2:0]  address = 3'd1;
    logic [23:0] write_data = 24'd0;
    logic [23:0] read_data;
    logic [3:0]  band, integer_part, carries, state;
    logic        hold, pump_enable, safe, locked, ref_lost, clk_out, quarter;
    logic        unlocked_seen = 1'b0;

    assign {ref_clock, feedback, ref_source, phases} = inputs;

    gazfa_logic control (
        .REF       (ref_clock),
        .FB        (feedback),
        .QUARTER   (quarter),
        .RSTB      (rstb),
        .WRITE     (write),
        .ADDRESS   (address),
        .WRITE_DATA(write_data),
        .READ_DATA (read_data),
        .BAND      (band),
        .HOLD      (hold),
        .PUMP_EN   (pump_enable),
        .SAFE      (safe),
        .LOCKED    (locked),
        .REF_LOST  (ref_lost),
        .I         (integer_part),
        .C         (carries)
    );

    model_synthesizer synthesizer (
        .phases      (phases),
        .rstb        (rstb),
        .safe        (safe),
        .integer_part(integer_part),
        .carries     (carries),
        .clk_out     (clk_out),
        .quarter     (quarter)
    );

    // STATUS
    // The sequencer state is read from STATUS, which the port shows while ADDRESS is 1.
    always_latch if (address == 3'd1) state = read_data[15:12];

    always @(negedge locked) unlocked_seen = 1'b1;

    assign outputs = {band, hold, pump_enable, safe, locked, ref_lost, clk_out, quarter,
                      rstb, ref_gate, mark, done, state, integer_part};

    // RUN
    // RSTB rises at the +rstb_cycles-th falling edge of the reference source. +disturb=1 then runs, after
    // each lock and +hold_ns of it, a forced relock and +ref_stop_cycles periods of stopped reference, and
    // raises DONE after the last lock. MARK toggles at the REF edge that takes the relock write, at the
    // stop and at the restart. Every output changes at an input edge, because an output that Icarus
    // times by itself can make ngspice step back past it.
    time hold_ns, timeout_ns;
    integer rstb_cycles, ref_stop_cycles, disturb;

    task automatic wait_for_lock(input time limit, output logic found);
        time start;
        start = $time;
        found = 1'b0;
        while (!found && $time - start < limit) begin
            #(4 * NS);
            found = locked && unlocked_seen;
        end
    endtask

    initial begin
        logic found;
        if (!$value$plusargs("rstb_cycles=%d", rstb_cycles)) rstb_cycles = 5;
        if (!$value$plusargs("hold_ns=%d", hold_ns)) hold_ns = 300;
        if (!$value$plusargs("ref_stop_cycles=%d", ref_stop_cycles)) ref_stop_cycles = 250;
        if (!$value$plusargs("timeout_ns=%d", timeout_ns)) timeout_ns = 4000;
        if (!$value$plusargs("disturb=%d", disturb)) disturb = 0;

        rstb = 1'b0;
        @(posedge ref_source);
        repeat (rstb_cycles) @(negedge ref_source);
        rstb = 1'b1;
        unlocked_seen = 1'b1;
        if (disturb != 0) begin
            wait_for_lock(timeout_ns * NS, found);
            if (found) begin
                #(hold_ns * NS);

                // FORCED RELOCK
                @(negedge ref_clock);
                write = 1'b1;
                address = 3'd0;
                write_data = CONTROL_RELOCK;
                @(posedge ref_clock);
                mark = ~mark;
                unlocked_seen = 1'b0;
                @(negedge ref_clock);
                write = 1'b0;
                address = 3'd1;
                wait_for_lock(timeout_ns * NS, found);
            end
            if (found) begin
                #(hold_ns * NS);

                // REFERENCE STOPPED
                // The gate closes and opens on falling edges of the reference source, so REF is low at both.
                @(negedge ref_source);
                ref_gate = 1'b0;
                mark = ~mark;
                unlocked_seen = 1'b0;
                repeat (ref_stop_cycles) @(negedge ref_source);
                ref_gate = 1'b1;
                mark = ~mark;
                wait_for_lock(timeout_ns * NS, found);
            end
            if (found) #(hold_ns * NS);
            @(posedge ref_source);
            done = 1'b1;
        end
    end

endmodule
