// Lock detector
`timescale 1ps/1ps

module timbre_lockdet (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       clear,
    input  logic       n16,
    input  logic       early,
    input  logic [4:0] fine_integer,
    input  logic [2:0] ki_shift,
    input  logic       window_done,
    input  logic [9:0] window_count,
    input  logic [3:0] lock_span,
    input  logic [5:0] run_limit,
    output logic       locked,
    output logic       lost
);

    localparam logic [9:0] RUN_MAX = 10'd1023;
    localparam logic [4:0] PINNED_CYCLES = 5'd16;

    logic       started;
    logic       last_early;
    logic [9:0] run;
    logic [4:0] pinned;
    logic [4:0] previous_integer;
    logic [4:0] span_low;
    logic [4:0] span_high;
    logic       window_bad;
    logic       window_good_last;

    logic [9:0]  run_next;
    logic [10:0] run_loss_limit;
    logic [4:0]  pinned_next;
    logic [4:0]  jump;
    logic        recentred;
    logic [4:0]  span_low_next;
    logic [4:0]  span_high_next;
    logic [10:0] target;
    logic [10:0] error;
    logic        count_near;
    logic        run_long;
    logic        run_lost;
    logic        pin_lost;
    logic        count_lost;
    logic        loss;
    logic        bad_now;
    logic        window_good;

    // Extend the run of equal decisions
    assign run_next = (started && (early == last_early)) ? ((run == RUN_MAX) ? RUN_MAX : run + 10'd1)
                                                         : 10'd1;
    assign run_loss_limit = 11'd4 << ki_shift;

    // Count cycles with the integrator at a rail
    assign pinned_next = ((fine_integer == 5'd0) || (fine_integer == 5'd31))
                       ? ((pinned == PINNED_CYCLES) ? PINNED_CYCLES : pinned + 5'd1)
                       : 5'd0;

    // Spot a recentring, the only move of more than one code a cycle
    assign jump = (fine_integer > previous_integer) ? fine_integer - previous_integer
                                                    : previous_integer - fine_integer;
    assign recentred = started && (jump > 5'd1);

    // Restart the span at a recentring, since the integer part moved by the fixed 10 codes
    assign span_low_next = (!started || recentred || (fine_integer < span_low)) ? fine_integer : span_low;
    assign span_high_next = (!started || recentred || (fine_integer > span_high)) ? fine_integer : span_high;

    // Compare the window count with 16 N
    assign target = n16 ? 11'd256 : 11'd192;
    assign error = {1'b0, window_count} - target;
    assign count_near = (error == 11'd0) || (error == 11'd1) || (error == 11'h7ff);

    // Apply the lock and loss rules
    assign run_long = run_next > {4'd0, run_limit};
    assign run_lost = {1'b0, run_next} > run_loss_limit;
    assign pin_lost = pinned_next == PINNED_CYCLES;
    assign count_lost = window_done && !count_near;
    assign loss = run_lost || pin_lost || count_lost;
    assign bad_now = window_bad || ((span_high_next - span_low_next) > {1'b0, lock_span})
                   || run_long || run_lost || pin_lost;
    assign window_good = window_done && !bad_now && count_near;

    // Track while enabled and start afresh otherwise
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            started <= 1'b0;
            last_early <= 1'b0;
            run <= 10'd0;
            pinned <= 5'd0;
            previous_integer <= 5'd0;
            span_low <= 5'd0;
            span_high <= 5'd0;
            window_bad <= 1'b0;
            window_good_last <= 1'b0;
            locked <= 1'b0;
            lost <= 1'b0;
        end else if (clear || !enable) begin
            started <= 1'b0;
            last_early <= 1'b0;
            run <= 10'd0;
            pinned <= 5'd0;
            previous_integer <= 5'd0;
            span_low <= 5'd0;
            span_high <= 5'd0;
            window_bad <= 1'b0;
            window_good_last <= 1'b0;
            locked <= 1'b0;
            lost <= 1'b0;
        end else begin
            started <= 1'b1;
            last_early <= early;
            run <= run_next;
            pinned <= pinned_next;
            previous_integer <= fine_integer;

            // Open the next window at this sample
            if (window_done) begin
                span_low <= fine_integer;
                span_high <= fine_integer;
                window_bad <= 1'b0;
                window_good_last <= window_good;
            end else begin
                span_low <= span_low_next;
                span_high <= span_high_next;
                window_bad <= bad_now;
            end

            // Lock on the second good window in a row, lose it on any loss rule
            if (locked) begin
                locked <= !loss;
                lost <= loss;
            end else begin
                locked <= window_good && window_good_last;
                lost <= 1'b0;
            end
        end
    end

endmodule
