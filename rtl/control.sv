// REF-domain part of the control logic: registers, sequencer, band search and lock detect.
module control (
    input  logic        REF,
    input  logic        RSTB,
    input  logic        WRITE,
    input  logic [2:0]  ADDRESS,
    input  logic [23:0] WRITE_DATA,
    output logic [23:0] READ_DATA,
    input  logic [9:0]  fb_count,
    input  logic        ref_lost,  // FB domain
    output logic        ref_reset_n,
    output logic [3:0]  band,
    output logic        hold,
    output logic        pump_enable,
    output logic        safe,
    output logic        locked,
    output logic        clear_ref_lost,
    output logic [23:0] freq,
    output logic [27:0] synth_settings  // dither_paired, ramp_enable, dither_enable, ramp shift, dither magnitude
);

    logic [1:0]  ref_lost_sync;
    logic        enable;
    logic        auto_relock;
    logic        dither_enable;
    logic        dither_paired;
    logic        ramp_enable;
    logic        band_override;
    logic        relock;
    logic [4:0]  ramp_shift;
    logic [19:0] dither;
    logic [3:0]  override_code;
    logic [7:0]  reach;
    logic [3:0]  state;
    logic        start_search;
    logic [3:0]  search_band;
    logic        search_done;
    logic        search_failed;
    logic [3:0]  search_found;
    logic        detect_enable;
    logic        lock_seen;
    logic        lock_lost;
    logic        calibration_failed;
    logic        lost_lock_event;

    reset_sync ref_reset (.clock(REF), .reset_n(RSTB), .synced_n(ref_reset_n));

    always_ff @(posedge REF or negedge ref_reset_n) begin
        if (!ref_reset_n) ref_lost_sync <= '0;
        else ref_lost_sync <= {ref_lost_sync[0], ref_lost};
    end

    assign synth_settings = {dither_paired, ramp_enable, dither_enable, ramp_shift, dither};

    registers register_block (
        .REF               (REF),
        .reset_n           (ref_reset_n),
        .WRITE             (WRITE),
        .ADDRESS           (ADDRESS),
        .WRITE_DATA        (WRITE_DATA),
        .READ_DATA         (READ_DATA),
        .locked            (locked && !ref_lost_sync[1]),
        .lost_lock_event   (lost_lock_event),
        .calibration_failed(calibration_failed),
        .ref_lost          (ref_lost_sync[1]),
        .band              (band),
        .state             (state),
        .enable            (enable),
        .auto_relock       (auto_relock),
        .dither_enable     (dither_enable),
        .dither_paired     (dither_paired),
        .ramp_enable       (ramp_enable),
        .band_override     (band_override),
        .relock            (relock),
        .freq              (freq),
        .ramp_shift        (ramp_shift),
        .dither            (dither),
        .override_code     (override_code),
        .reach             (reach)
    );

    sequencer sequencer_block (
        .REF               (REF),
        .reset_n           (ref_reset_n),
        .enable            (enable),
        .auto_relock       (auto_relock),
        .relock            (relock),
        .band_override     (band_override),
        .override_code     (override_code),
        .search_done       (search_done),
        .search_failed     (search_failed),
        .search_band       (search_band),
        .search_found      (search_found),
        .lock_seen         (lock_seen),
        .lock_lost         (lock_lost),
        .ref_lost          (ref_lost_sync[1]),
        .state             (state),
        .band              (band),
        .hold              (hold),
        .pump_enable       (pump_enable),
        .safe              (safe),
        .locked            (locked),
        .start_search      (start_search),
        .detect_enable     (detect_enable),
        .clear_ref_lost    (clear_ref_lost),
        .calibration_failed(calibration_failed),
        .lost_lock_event   (lost_lock_event)
    );

    band_search search_block (
        .REF        (REF),
        .reset_n    (ref_reset_n),
        .start      (start_search),
        .fb_count   (fb_count),
        .reach      (reach),
        .band_next  (search_band),
        .done       (search_done),
        .failed     (search_failed),
        .found      (search_found)
    );

    lock_detect lock_block (
        .REF     (REF),
        .reset_n (ref_reset_n),
        .enable  (detect_enable),
        .fb_count(fb_count),
        .locked  (lock_seen),
        .lost    (lock_lost)
    );

endmodule
