// Lock and loss-of-lock detection by counting FB edges over windows of REF cycles.
module lock_detect #(
    parameter int WIDTH   = 10,
    parameter int ACQUIRE = 32,   // REF cycles a window before lock
    parameter int TRACK   = 256   // REF cycles a window in lock
) (
    input  logic             REF,
    input  logic             reset_n,
    input  logic             enable,
    input  logic [WIDTH-1:0] fb_count,
    output logic             locked,
    output logic             lost  // one cycle
);

    logic [8:0]       cycles;
    logic [WIDTH-1:0] start;
    logic [WIDTH-1:0] previous;
    logic             exact_once;
    logic signed [3:0] slip;  // FB edges less REF cycles since lock

    logic             window_end;
    logic [WIDTH-1:0] delta;
    logic [WIDTH-1:0] step;
    logic signed [3:0] slip_next;
    logic             off_count;

    assign window_end = cycles == (locked ? TRACK - 1 : ACQUIRE - 1);
    assign delta = fb_count - start;
    assign step = fb_count - previous;

    // SLIP
    // The FB count wobbles by one when an edge sits on the sampling point, so a net slip of two counts
    // is a lost cycle.
    always_comb begin
        if (step == 1) slip_next = slip;
        else if (step == 0) slip_next = slip - 1'b1;
        else slip_next = slip + 1'b1;
        if (slip_next > 3) slip_next = 3;
        if (slip_next < -3) slip_next = -3;
    end

    assign off_count = window_end && (delta > TRACK + 1 || delta < TRACK - 1);

    always_ff @(posedge REF or negedge reset_n) begin
        if (!reset_n) begin
            cycles <= '0;
            start <= '0;
            previous <= '0;
            exact_once <= 1'b0;
            slip <= '0;
            locked <= 1'b0;
            lost <= 1'b0;
        end else begin
            previous <= fb_count;
            lost <= 1'b0;
            if (!enable) begin
                cycles <= '0;
                start <= fb_count;
                exact_once <= 1'b0;
                slip <= '0;
                locked <= 1'b0;
            end else begin
                cycles <= window_end ? '0 : cycles + 1'b1;
                if (window_end) start <= fb_count;

                // ACQUIRE
                if (!locked) begin
                    if (window_end) begin
                        exact_once <= delta == ACQUIRE;
                        if (delta == ACQUIRE && exact_once) begin
                            locked <= 1'b1;
                            slip <= '0;
                        end
                    end

                // TRACK
                end else begin
                    slip <= slip_next;
                    if (off_count || slip_next >= 2 || slip_next <= -2) begin
                        locked <= 1'b0;
                        lost <= 1'b1;
                        exact_once <= 1'b0;
                        cycles <= '0;
                        start <= fb_count;
                    end
                end
            end
        end
    end

endmodule
