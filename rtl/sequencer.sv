// Start-up and relock sequencer of the PLL.
module sequencer #(
    parameter int PRECHARGE_CYCLES = 100,  // 0.4 us of bias start and filter precharge
    parameter int LOCK_TIMEOUT     = 500,  // 2 us from the end of the search to lock
    parameter int SAFE_CYCLES      = 8     // REF cycles from SAFE rising to the first change of the ring
) (
    input  logic       REF,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       auto_relock,
    input  logic       relock,         // one cycle, from CONTROL
    input  logic       band_override,
    input  logic [3:0] override_code,
    input  logic       search_done,
    input  logic       search_failed,
    input  logic [3:0] search_band,    // the search's band from the coming edge
    input  logic [3:0] search_found,
    input  logic       lock_seen,
    input  logic       lock_lost,
    input  logic       ref_lost,       // synchronised to REF
    output logic [3:0] state,
    output logic [3:0] band,
    output logic       hold,
    output logic       pump_enable,
    output logic       safe,
    output logic       locked,
    output logic       start_search,   // with the edge that enters SEARCH
    output logic       detect_enable,
    output logic       clear_ref_lost,
    output logic       calibration_failed,
    output logic       lost_lock_event  // one cycle
);

    localparam logic [3:0] OFF       = 4'd0;
    localparam logic [3:0] PRECHARGE = 4'd1;
    localparam logic [3:0] SEARCH    = 4'd2;
    localparam logic [3:0] SETTLE    = 4'd3;
    localparam logic [3:0] LOCK      = 4'd4;
    localparam logic [3:0] FAILED    = 4'd5;
    localparam logic [3:0] LOST      = 4'd6;
    localparam logic [3:0] SAFE_WAIT = 4'd7;

    logic [8:0] timer;
    logic [3:0] band_in_use;
    logic [3:0] next_state;
    logic       leaving_lock;
    logic       restart;        // SAFE_WAIT goes on to PRECHARGE, else to LOST
    logic       restart_next;

    // NEXT STATE
    // Every way out of LOCK passes SAFE_WAIT, which raises SAFE but leaves BAND, HOLD and PUMP_EN alone. The
    // pointer passes SAFE through two flops on LOAD, once a group, so it steps 16 only from the second LOAD,
    // up to two FB periods later, and until then it steps I + c on whatever the ring does. SAFE_CYCLES of 8
    // cover that for a ring down to 625 MHz.
    always_comb begin
        next_state = state;
        leaving_lock = 1'b0;
        restart_next = restart;
        if (state == LOCK) begin
            if (!enable || relock || ref_lost || lock_lost) begin
                next_state = SAFE_WAIT;
                leaving_lock = enable && !relock;
                restart_next = !enable || relock || auto_relock;
            end
        end else if (state == SAFE_WAIT) begin
            if (relock) restart_next = 1'b1;
            if (timer >= SAFE_CYCLES - 1) next_state = !enable ? OFF : restart_next ? PRECHARGE : LOST;
        end else if (!enable) next_state = OFF;
        else if (relock) next_state = PRECHARGE;
        else begin
            case (state)
                OFF: next_state = PRECHARGE;
                PRECHARGE:
                    if (timer == PRECHARGE_CYCLES - 1) next_state = band_override ? SETTLE : SEARCH;
                SEARCH:
                    if (ref_lost) next_state = auto_relock ? PRECHARGE : LOST;
                    else if (search_done) next_state = search_failed ? FAILED : SETTLE;
                SETTLE:
                    if (ref_lost) next_state = auto_relock ? PRECHARGE : LOST;
                    else if (lock_seen) next_state = LOCK;
                    else if (timer == LOCK_TIMEOUT - 1) next_state = FAILED;
                FAILED, LOST: ;
                default: next_state = OFF;
            endcase
        end
    end

    assign start_search = state == PRECHARGE && next_state == SEARCH;

    // STATE AND OUTPUTS
    // Every pin comes from a flop, so HOLD, PUMP_EN and SAFE never glitch.
    always_ff @(posedge REF or negedge reset_n) begin
        if (!reset_n) begin
            state <= OFF;
            timer <= '0;
            restart <= 1'b0;
            band_in_use <= 4'd8;
            band <= 4'd8;
            hold <= 1'b1;
            pump_enable <= 1'b0;
            safe <= 1'b1;
            locked <= 1'b0;
            detect_enable <= 1'b0;
            clear_ref_lost <= 1'b0;
            calibration_failed <= 1'b0;
            lost_lock_event <= 1'b0;
        end else begin
            state <= next_state;
            timer <= next_state == state ? timer + 1'b1 : '0;
            restart <= restart_next;
            lost_lock_event <= leaving_lock;
            if (search_done && state == SEARCH) band_in_use <= search_found;

            hold <= next_state == OFF || next_state == PRECHARGE || next_state == SEARCH || next_state == FAILED;
            pump_enable <= next_state == SETTLE || next_state == LOCK || next_state == SAFE_WAIT || next_state == LOST;
            safe <= next_state != LOCK;
            locked <= next_state == LOCK;
            detect_enable <= next_state == SETTLE || next_state == LOCK;
            clear_ref_lost <= next_state == PRECHARGE;
            calibration_failed <= next_state == FAILED;

            // The search's band is taken at the same edge as the search takes it, so its windows start
            // a known number of cycles after the pin changes. A band override written in lock waits for the next
            // relock, because SAFE is low there.
            if (next_state == LOCK || next_state == SAFE_WAIT) band <= band;
            else if (band_override) band <= override_code;
            else if (state == SEARCH || next_state == SEARCH) band <= search_band;
            else if (next_state == PRECHARGE) band <= 4'd8;
            else band <= band_in_use;
        end
    end

endmodule
