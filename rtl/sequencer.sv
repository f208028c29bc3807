// Event sequencer

module sequencer #(
    parameter int PEAK_SHORT    = 24,
    parameter int PEAK_LONG     = 63,
    parameter int SETTLE        = 4,
    parameter int VALID         = 8,
    parameter int CLEAR         = 2,
    parameter int RECOVER_SHORT = 24,
    parameter int RECOVER_LONG  = 90,
    parameter int POWERUP       = 40
) (
    input  logic clk,
    input  logic rst_n,
    input  logic strobe,
    input  logic range_long,
    output logic freeze,
    output logic hold,
    output logic reset,
    output logic clear,
    output logic bypass,
    output logic valid,
    output logic ready
);

    typedef enum logic [2:0] {
        S_POWER   = 3'd0,
        S_ARMED   = 3'd1,
        S_PEAK    = 3'd2,
        S_SETTLE  = 3'd3,
        S_VALID   = 3'd4,
        S_CLEAR   = 3'd5,
        S_RECOVER = 3'd6,
        S_PURGE   = 3'd7
    } state_t;

    localparam int COUNT_BITS = 8;

    state_t                state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic                  pileup, pileup_next;
    logic                  forced, forced_next;

    // Synchronise reset release
    logic [1:0] reset_sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign rst_sync_n = reset_sync[1];

    // Latch freeze on the strobe edge while armed
    // The edge is taken without the clock because a 20 ns strobe is seen by
    // the 50 ns clock only part of the time. Every other strobe edge toggles
    // extra_toggle, so that none is lost between clock edges.
    logic freeze_latch;
    logic extra_toggle;

    always_ff @(posedge strobe or posedge clear)
        if (clear)          freeze_latch <= 1'b0;
        else if (ready)     freeze_latch <= 1'b1;

    always_ff @(posedge strobe or negedge rst_sync_n)
        if (!rst_sync_n)                 extra_toggle <= 1'b0;
        else if (!(ready && !freeze_latch)) extra_toggle <= ~extra_toggle;

    // Synchronise strobe domain
    logic [1:0] freeze_sync;
    logic [2:0] extra_sync;
    logic [1:0] range_sync;
    logic       extra_seen;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            freeze_sync <= 2'b00;
            extra_sync  <= 3'b000;
            range_sync  <= 2'b00;
        end else begin
            freeze_sync <= {freeze_sync[0], freeze_latch};
            extra_sync  <= {extra_sync[1:0], extra_toggle};
            range_sync  <= {range_sync[0], range_long};
        end

    assign extra_seen = extra_sync[2] ^ extra_sync[1];

    // Pick counts for the range
    logic [COUNT_BITS-1:0] peak_count, recover_count;

    assign peak_count    = range_sync[1] ? COUNT_BITS'(PEAK_LONG - 1)    : COUNT_BITS'(PEAK_SHORT - 1);
    assign recover_count = range_sync[1] ? COUNT_BITS'(RECOVER_LONG - 1) : COUNT_BITS'(RECOVER_SHORT - 1);

    // Next state
    always_comb begin
        state_next  = state;
        count_next  = (count == '0) ? '0 : count - 1'b1;
        pileup_next = pileup;
        // The reset that starts at hold removes the charge of a strobe seen
        // during the peak count, so only later strobes force a purge.
        forced_next = forced | (extra_seen && state != S_ARMED && state != S_PEAK);

        case (state)
            S_POWER:
                if (count == '0) begin
                    state_next = S_RECOVER;
                    count_next = recover_count;
                end

            // A strobe edge from before READY leaves charge on Cf, so purge it.
            S_ARMED:
                if (extra_seen) begin
                    state_next  = S_PURGE;
                    count_next  = COUNT_BITS'(SETTLE + VALID - 1);
                    pileup_next = 1'b0;
                end else if (freeze_sync[1]) begin
                    state_next  = S_PEAK;
                    count_next  = peak_count;
                    pileup_next = 1'b0;
                end

            S_PEAK: begin
                if (extra_seen) pileup_next = 1'b1;
                if (count == '0) begin
                    state_next = S_SETTLE;
                    count_next = COUNT_BITS'(SETTLE - 1);
                end
            end

            // Strobes seen in settle may still stem from a hit before hold.
            S_SETTLE: begin
                if (extra_seen) pileup_next = 1'b1;
                if (count == '0) begin
                    state_next = S_VALID;
                    count_next = COUNT_BITS'(VALID - 1);
                end
            end

            S_VALID:
                if (count == '0) begin
                    state_next = S_CLEAR;
                    count_next = COUNT_BITS'(CLEAR - 1);
                end

            S_CLEAR:
                if (count == '0) begin
                    state_next = S_RECOVER;
                    count_next = recover_count;
                end

            S_RECOVER:
                if (count == '0) begin
                    if (forced_next) begin
                        state_next = S_PURGE;
                        count_next = COUNT_BITS'(SETTLE + VALID - 1);
                    end else begin
                        state_next = S_ARMED;
                    end
                end

            S_PURGE:
                if (count == '0) begin
                    state_next = S_CLEAR;
                    count_next = COUNT_BITS'(CLEAR - 1);
                end

            default: begin
                state_next = S_POWER;
                count_next = COUNT_BITS'(POWERUP - 1);
            end
        endcase

        // Serve earlier strobes by the purge being entered
        if (state_next == S_PURGE && state != S_PURGE)
            forced_next = 1'b0;
    end

    // Register state and outputs
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            state       <= S_POWER;
            count       <= COUNT_BITS'(POWERUP - 1);
            pileup      <= 1'b0;
            forced      <= 1'b0;
            hold        <= 1'b0;
            reset       <= 1'b1;
            clear       <= 1'b1;
            bypass      <= 1'b1;
            valid       <= 1'b0;
            ready       <= 1'b0;
        end else begin
            state       <= state_next;
            count       <= count_next;
            pileup      <= pileup_next;
            forced      <= forced_next;
            hold        <= state_next == S_SETTLE || state_next == S_VALID;
            reset       <= state_next == S_POWER || state_next == S_SETTLE || state_next == S_VALID
                           || state_next == S_CLEAR || state_next == S_PURGE;
            clear       <= state_next == S_POWER || state_next == S_CLEAR;
            bypass      <= state_next == S_POWER;
            valid       <= state_next == S_VALID && !pileup_next;
            ready       <= state_next == S_ARMED;
        end

    assign freeze = freeze_latch;

endmodule
