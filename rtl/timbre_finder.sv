// Frequency finder
`timescale 1ps/1ps

module timbre_finder (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        n16,
    input  logic        start,
    input  logic        count_valid,
    input  logic [11:0] count,
    output logic        pick_done,
    output logic [1:0]  range,
    output logic        solve_done,
    output logic [5:0]  coarse,
    output logic [4:0]  fine,
    output logic        error,
    output logic        busy
);

    localparam logic [2:0] COLLECT      = 3'd0;
    localparam logic [2:0] DIVIDE_MID   = 3'd1;
    localparam logic [2:0] WAIT_TOP     = 3'd2;
    localparam logic [2:0] DIVIDE_TOP   = 3'd3;
    localparam logic [2:0] FORM         = 3'd4;
    localparam logic [2:0] DIVIDE_RATIO = 3'd5;
    localparam logic [2:0] ROUND        = 3'd6;
    localparam logic [2:0] DONE         = 3'd7;

    // Pick targets, 19 times the target count
    localparam logic [17:0] PICK_TARGET_N16 = 18'd19456;
    localparam logic [17:0] PICK_TARGET_N12 = 18'd14592;

    // Target reciprocals, 2^24 / (64 N) rounded
    localparam logic [15:0] W_TARGET_N16 = 16'd16384;
    localparam logic [15:0] W_TARGET_N12 = 16'd21845;

    // Reciprocal dividend 2^24, split at the quotient's 16 bits
    localparam logic [15:0] DIVIDEND_HIGH = 16'd256;

    localparam logic [5:0]  SAFE_COARSE = 6'd32;
    localparam logic [4:0]  SAFE_FINE   = 5'd16;

    logic [2:0]  state;
    logic [2:0]  counts_seen;
    logic [16:0] best_distance;
    logic [11:0] best_count;
    logic [1:0]  best_range;
    logic [11:0] top_count;
    logic [15:0] w_mid;

    logic [15:0] divide_remainder;
    logic [15:0] divide_quotient;
    logic [15:0] divide_divisor;
    logic [3:0]  divide_step;

    logic [17:0] scaled_count;
    logic [17:0] pick_target;
    logic [16:0] distance;
    logic        better;
    logic [16:0] chosen_distance;
    logic [11:0] chosen_count;
    logic [1:0]  chosen_range;

    logic        top_ready;
    logic [11:0] top_value;
    logic [11:0] reciprocal_count;

    logic [15:0] w_target;
    logic [24:0] numerator;
    logic [16:0] span;

    logic [15:0] load_high;
    logic [15:0] load_low;
    logic [15:0] load_divisor;
    logic        load_invalid;

    logic [16:0] shifted;
    logic        fits;
    logic [15:0] remainder_next;
    logic [15:0] quotient_next;

    logic [3:0]  fine_offset;
    logic [4:0]  fine_next;

    // Pick the range whose count is nearest 0.95 of the target
    // W_target/W_mid equals R_mid/R_target, so the pick compares |20 R - 19 R_target|
    // and needs no division. Ties keep the lower range.
    assign scaled_count = {2'd0, count, 4'd0} + {4'd0, count, 2'd0};
    assign pick_target = n16 ? PICK_TARGET_N16 : PICK_TARGET_N12;
    assign distance = (scaled_count >= pick_target) ? 17'(scaled_count - pick_target)
                                                    : 17'(pick_target - scaled_count);
    assign better = (counts_seen == 3'd0) || (distance < best_distance);
    assign chosen_distance = better ? distance : best_distance;
    assign chosen_count = better ? count : best_count;
    assign chosen_range = better ? counts_seen[1:0] : best_range;

    // Take the top count as it arrives or from its register
    assign top_ready = (counts_seen == 3'd5) || (count_valid && counts_seen == 3'd4);
    assign top_value = (counts_seen == 3'd5) ? top_count : count;
    assign reciprocal_count = (state == COLLECT) ? chosen_count : top_value;

    logic [15:0] numerator_high;
    logic [6:0]  numerator_low;
    logic        numerator_over;
    logic [15:0] span_low;
    logic        span_over;
    logic [10:0] half_count;

    // Form 2 x + 1 as numerator / span
    // numerator = 127 W_mid - 62 W_target - 65 W_top, with W_top still in the quotient.
    assign w_target = n16 ? W_TARGET_N16 : W_TARGET_N12;
    assign numerator = 25'(w_mid) * 25'd127 - 25'(w_target) * 25'd62 - 25'(divide_quotient) * 25'd65;
    assign span = {1'b0, w_mid} - {1'b0, divide_quotient};

    // Choose the divider operands and reject a quotient over 16 bits
    // The count is a difference of synchronised samples, so its mean over the
    // prescaler's phase is the true count and needs no half-count correction.
    // The integer quotient truncates, so R/2 is added to 2^24.
    assign numerator_high = numerator[22:7];
    assign numerator_low = numerator[6:0];
    assign numerator_over = (numerator[24:23] != 2'd0);
    assign span_low = span[15:0];
    assign span_over = span[16];
    assign half_count = reciprocal_count[11:1];

    always_comb begin
        if (state == FORM) begin
            load_high = numerator_high;
            load_low = {numerator_low, 9'd0};
            load_divisor = span_low;
            load_invalid = numerator_over || span_over || (numerator_high >= span_low);
        end else begin
            load_high = DIVIDEND_HIGH;
            load_low = {5'd0, half_count};
            load_divisor = {4'd0, reciprocal_count};
            load_invalid = DIVIDEND_HIGH >= {4'd0, reciprocal_count};
        end
    end

    // Take one restoring division step
    assign shifted = {divide_remainder, divide_quotient[15]};
    assign fits = shifted >= {1'b0, divide_divisor};
    assign remainder_next = fits ? 16'(shifted - {1'b0, divide_divisor}) : shifted[15:0];
    assign quotient_next = {divide_quotient[14:0], fits};

    // Load the remainder into the fine preset
    // The quotient is x + 1/2 in 6.10 fixed point, so its fraction less 512 is
    // the remainder r. 16 + round(10.3125 r) is formed unsigned, as
    // 11 + ((165 fraction + 5632) >> 14).
    assign fine_offset = 4'((18'(divide_quotient[9:0]) * 18'd165 + 18'd5632) >> 14);
    assign fine_next = 5'd11 + {1'b0, fine_offset};

    assign busy = (state == DIVIDE_MID) || (state == DIVIDE_TOP) || (state == FORM)
               || (state == DIVIDE_RATIO) || (state == ROUND);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= COLLECT;
            counts_seen <= 3'd0;
            best_distance <= 17'd0;
            best_count <= 12'd0;
            best_range <= 2'd0;
            top_count <= 12'd0;
            w_mid <= 16'd0;
            divide_remainder <= 16'd0;
            divide_quotient <= 16'd0;
            divide_divisor <= 16'd0;
            divide_step <= 4'd0;
            pick_done <= 1'b0;
            range <= 2'd0;
            solve_done <= 1'b0;
            coarse <= SAFE_COARSE;
            fine <= SAFE_FINE;
            error <= 1'b0;
        end else if (start) begin
            state <= COLLECT;
            counts_seen <= 3'd0;
            pick_done <= 1'b0;
            range <= 2'd0;
            solve_done <= 1'b0;
            coarse <= SAFE_COARSE;
            fine <= SAFE_FINE;
            error <= 1'b0;
        end else begin
            pick_done <= 1'b0;
            solve_done <= 1'b0;

            // Keep the top count until the divider is free
            if (count_valid && counts_seen == 3'd4) begin
                top_count <= count;
                counts_seen <= 3'd5;
            end

            case (state)
                // Keep the best mid count, pick after the fourth
                COLLECT: begin
                    if (count_valid && counts_seen < 3'd4) begin
                        counts_seen <= counts_seen + 3'd1;
                        best_distance <= chosen_distance;
                        best_count <= chosen_count;
                        best_range <= chosen_range;
                        if (counts_seen == 3'd3) begin
                            range <= chosen_range;
                            pick_done <= 1'b1;
                            if (load_invalid) begin
                                error <= 1'b1;
                                state <= ROUND;
                            end else begin
                                state <= DIVIDE_MID;
                            end
                        end
                    end
                end

                // Divide for W_mid while the top count is taken
                DIVIDE_MID: begin
                    if (divide_step == 4'd15) begin
                        w_mid <= quotient_next;
                        state <= WAIT_TOP;
                    end
                end

                WAIT_TOP: begin
                    if (top_ready) begin
                        if (load_invalid) begin
                            error <= 1'b1;
                            state <= ROUND;
                        end else begin
                            state <= DIVIDE_TOP;
                        end
                    end
                end

                DIVIDE_TOP: begin
                    if (divide_step == 4'd15) begin
                        state <= FORM;
                    end
                end

                // Reject a code outside -0.5 to 63.5, else divide for it
                FORM: begin
                    if (load_invalid) begin
                        error <= 1'b1;
                        state <= ROUND;
                    end else begin
                        state <= DIVIDE_RATIO;
                    end
                end

                DIVIDE_RATIO: begin
                    if (divide_step == 4'd15) begin
                        state <= ROUND;
                    end
                end

                // Round the code and preset the fine code
                ROUND: begin
                    solve_done <= 1'b1;
                    state <= DONE;
                    if (!error) begin
                        coarse <= divide_quotient[15:10];
                        fine <= fine_next;
                    end
                end

                default: begin
                end
            endcase

            // Run the shared divider
            if ((state == COLLECT && count_valid && counts_seen == 3'd3)
                || (state == WAIT_TOP && top_ready) || state == FORM) begin
                divide_remainder <= load_high;
                divide_quotient <= load_low;
                divide_divisor <= load_divisor;
                divide_step <= 4'd0;
            end else if (state == DIVIDE_MID || state == DIVIDE_TOP || state == DIVIDE_RATIO) begin
                divide_remainder <= remainder_next;
                divide_quotient <= quotient_next;
                divide_step <= divide_step + 4'd1;
            end
        end
    end

endmodule
