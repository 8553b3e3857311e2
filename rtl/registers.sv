// Register port of the control logic, in the REF domain.
module registers #(
    parameter logic [4:0] RAMP_RESET  = 5'd14,  // 2^-6 of a phase a logic cycle
    parameter logic [7:0] REACH_RESET = 8'd24   // counts of 64, from the fast-hot band curves
) (
    input  logic        REF,
    input  logic        reset_n,
    input  logic        WRITE,
    input  logic [2:0]  ADDRESS,
    input  logic [23:0] WRITE_DATA,
    output logic [23:0] READ_DATA,

    // status
    input  logic        locked,
    input  logic        lost_lock_event,  // one cycle
    input  logic        calibration_failed,
    input  logic        ref_lost,         // synchronised to REF
    input  logic [3:0]  band,
    input  logic [3:0]  state,

    // settings
    output logic        enable,
    output logic        auto_relock,
    output logic        dither_enable,
    output logic        dither_paired,
    output logic        ramp_enable,
    output logic        band_override,
    output logic        relock,           // one cycle
    output logic [23:0] freq,
    output logic [4:0]  ramp_shift,
    output logic [19:0] dither,
    output logic [3:0]  override_code,
    output logic [7:0]  reach
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] STATUS  = 3'd1;
    localparam logic [2:0] FREQ    = 3'd2;
    localparam logic [2:0] RAMP    = 3'd3;
    localparam logic [2:0] DITHER  = 3'd4;
    localparam logic [2:0] BAND    = 3'd5;
    localparam logic [2:0] REACH   = 3'd6;

    logic lost_lock;
    logic ref_lost_seen;
    logic ref_lost_last;
    logic freq_refused;
    logic write_status;
    logic refuse;

    assign write_status = WRITE && ADDRESS == STATUS;
    assign refuse = WRITE && ADDRESS == FREQ && WRITE_DATA[23:20] < 4'd10;

    // WRITE
    always_ff @(posedge REF or negedge reset_n) begin
        if (!reset_n) begin
            enable <= 1'b1;
            auto_relock <= 1'b1;
            dither_enable <= 1'b0;
            dither_paired <= 1'b0;
            ramp_enable <= 1'b0;
            band_override <= 1'b0;
            relock <= 1'b0;
            freq <= 24'hA00000;
            ramp_shift <= RAMP_RESET;
            dither <= '0;
            override_code <= '0;
            reach <= REACH_RESET;
        end else begin
            relock <= WRITE && ADDRESS == CONTROL && WRITE_DATA[5];
            if (WRITE) begin
                case (ADDRESS)
                    CONTROL: begin
                        {band_override, ramp_enable, dither_enable, auto_relock, enable} <= WRITE_DATA[4:0];
                        dither_paired <= WRITE_DATA[6];
                    end
                    FREQ: if (!refuse) freq <= WRITE_DATA;
                    RAMP: ramp_shift <= WRITE_DATA[4:0];
                    DITHER: dither <= WRITE_DATA[19:0];
                    BAND: override_code <= WRITE_DATA[3:0];
                    REACH: reach <= WRITE_DATA[7:0];
                    default: ;
                endcase
            end
        end
    end

    // STICKY STATUS
    // A new event wins over a clear in the same cycle.
    always_ff @(posedge REF or negedge reset_n) begin
        if (!reset_n) begin
            lost_lock <= 1'b0;
            ref_lost_seen <= 1'b0;
            ref_lost_last <= 1'b0;
            freq_refused <= 1'b0;
        end else begin
            ref_lost_last <= ref_lost;
            lost_lock <= lost_lock_event || (lost_lock && !(write_status && WRITE_DATA[1]));
            ref_lost_seen <= (ref_lost && !ref_lost_last) || (ref_lost_seen && !(write_status && WRITE_DATA[3]));
            freq_refused <= refuse || (freq_refused && !(write_status && WRITE_DATA[4]));
        end
    end

    // READ
    always_comb begin
        case (ADDRESS)
            CONTROL: READ_DATA = {17'd0, dither_paired, 1'b0, band_override, ramp_enable, dither_enable, auto_relock,
                                  enable};
            STATUS: READ_DATA = {8'd0, state, band, 3'd0, freq_refused, ref_lost_seen, calibration_failed,
                                 lost_lock, locked};
            FREQ: READ_DATA = freq;
            RAMP: READ_DATA = {19'd0, ramp_shift};
            DITHER: READ_DATA = {4'd0, dither};
            BAND: READ_DATA = {20'd0, override_code};
            REACH: READ_DATA = {16'd0, reach};
            default: READ_DATA = '0;
        endcase
    end

endmodule
