// Control and synth logic of GAZFA on its three clocks, REF, FB and QUARTER.
module gazfa_logic (
    input  logic        REF,
    input  logic        FB,
    input  logic        QUARTER,
    input  logic        RSTB,
    input  logic        WRITE,
    input  logic [2:0]  ADDRESS,
    input  logic [23:0] WRITE_DATA,
    output logic [23:0] READ_DATA,
    output logic [3:0]  BAND,
    output logic        HOLD,
    output logic        PUMP_EN,
    output logic        SAFE,
    output logic        LOCKED,
    output logic        REF_LOST,
    output logic [3:0]  I,
    output logic [3:0]  C
);

    logic        ref_reset_n;
    logic [9:0]  fb_count;
    logic        ref_lost;
    logic        clear_ref_lost;
    logic        pump_enable;
    logic        safe;
    logic        locked;
    logic [23:0] freq;
    logic [27:0] synth_settings;
    logic [23:0] target;
    logic [27:0] settings;

    // REF DOMAIN
    control control_block (
        .REF           (REF),
        .RSTB          (RSTB),
        .WRITE         (WRITE),
        .ADDRESS       (ADDRESS),
        .WRITE_DATA    (WRITE_DATA),
        .READ_DATA     (READ_DATA),
        .fb_count      (fb_count),
        .ref_lost      (ref_lost),
        .ref_reset_n   (ref_reset_n),
        .band          (BAND),
        .hold          (HOLD),
        .pump_enable   (pump_enable),
        .safe          (safe),
        .locked        (locked),
        .clear_ref_lost(clear_ref_lost),
        .freq          (freq),
        .synth_settings(synth_settings)
    );

    // FB DOMAIN
    fb_counter counter_block (
        .FB         (FB),
        .REF        (REF),
        .RSTB       (RSTB),
        .ref_reset_n(ref_reset_n),
        .count      (fb_count)
    );

    ref_watch watch_block (
        .FB         (FB),
        .REF        (REF),
        .RSTB       (RSTB),
        .ref_reset_n(ref_reset_n),
        .clear      (clear_ref_lost),
        .ref_lost   (ref_lost)
    );

    // PINS
    // ref_lost comes from the FB domain and acts without a REF clock. The sequencer clears it only while it
    // relocks, with safe already high and locked low, so these gates never glitch.
    assign PUMP_EN = pump_enable && !ref_lost;
    assign SAFE = safe || ref_lost;
    assign LOCKED = locked && !ref_lost;
    assign REF_LOST = ref_lost;

    // QUARTER DOMAIN
    freq_sync #(.WIDTH(24), .RESET(24'hA00000)) freq_block (
        .REF        (REF),
        .ref_reset_n(ref_reset_n),
        .word       (freq),
        .QUARTER    (QUARTER),
        .RSTB       (RSTB),
        .synced     (target)
    );

    freq_sync #(.WIDTH(28), .RESET({3'b000, 5'd14, 20'd0})) settings_block (
        .REF        (REF),
        .ref_reset_n(ref_reset_n),
        .word       (synth_settings),
        .QUARTER    (QUARTER),
        .RSTB       (RSTB),
        .synced     (settings)
    );

    synth synth_block (
        .QUARTER      (QUARTER),
        .RSTB         (RSTB),
        .SAFE         (SAFE),
        .FREQ         (target),
        .RAMP_ENABLE  (settings[26]),
        .DITHER_ENABLE(settings[25]),
        .DITHER_PAIRED(settings[27]),
        .RAMP_SHIFT   (settings[24:20]),
        .DITHER       (settings[19:0]),
        .I            (I),
        .C            (C)
    );

endmodule
