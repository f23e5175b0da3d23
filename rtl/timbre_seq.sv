// Start-up sequencer
`timescale 1ps/1ps

module timbre_seq #(
    parameter int SETTLE_CYCLES = 4,
    parameter int HOLD_CYCLES = 8
) (
    input  logic       clk,
    input  logic       reset_n,

    // Register fields
    input  logic       enable,
    input  logic       n16,
    input  logic       manual,
    input  logic       auto_relock,
    input  logic       restart,
    input  logic [1:0] manual_range,
    input  logic [5:0] manual_coarse,
    input  logic [4:0] manual_fine,

    // Counter and finder
    input  logic       gate_done,
    input  logic       pick_done,
    input  logic       solve_done,
    input  logic       finder_error,
    input  logic [1:0] finder_range,
    input  logic [5:0] finder_coarse,
    input  logic [4:0] finder_fine,

    // Tracking
    input  logic       coarse_up,
    input  logic       coarse_down,
    input  logic       lost,

    output logic [3:0] state,
    output logic [1:0] r,
    output logic [5:0] c,
    output logic [4:0] fine_preset,
    output logic       hold_n,
    output logic       div_sel,
    output logic       load,
    output logic       track,
    output logic       counter_clear,
    output logic       gate_start,
    output logic       finder_start,
    output logic       reset_request,
    output logic       leaving,
    output logic       error
);

    localparam logic [3:0] RESET  = 4'd0;
    localparam logic [3:0] SETTLE = 4'd1;
    localparam logic [3:0] GATE   = 4'd2;
    localparam logic [3:0] PICK   = 4'd3;
    localparam logic [3:0] SOLVE  = 4'd4;
    localparam logic [3:0] HOLD   = 4'd5;
    localparam logic [3:0] TRACK  = 4'd6;
    localparam logic [3:0] ERROR  = 4'd7;

    // Measurement codes and the safe code
    localparam logic [5:0] MID_COARSE = 6'd32;
    localparam logic [5:0] TOP_COARSE = 6'd63;
    localparam logic [4:0] MID_FINE   = 5'd16;

    localparam int TIMER_WIDTH = $clog2((SETTLE_CYCLES > HOLD_CYCLES ? SETTLE_CYCLES : HOLD_CYCLES) + 1);
    localparam logic [TIMER_WIDTH-1:0] SETTLE_LAST = TIMER_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [TIMER_WIDTH-1:0] HOLD_LAST = TIMER_WIDTH'(HOLD_CYCLES - 1);
    localparam logic [TIMER_WIDTH-1:0] PRESET_LAST = TIMER_WIDTH'(1);

    logic [TIMER_WIDTH-1:0] timer;
    logic [2:0]             measurement;
    logic                   manual_mode;
    logic                   relock;

    // Decode the state
    assign load = state != TRACK;
    assign track = state == TRACK;
    assign counter_clear = state == RESET;
    assign finder_start = state == RESET;
    assign gate_start = state == SETTLE && timer == SETTLE_LAST;
    assign error = state == ERROR;

    // Restart on request, on a new mode, or on a loss of lock
    assign reset_request = restart || !enable || n16 != div_sel || manual != manual_mode;
    assign relock = track && lost && auto_relock;

    // Flag the edge that leaves tracking for a restart
    assign leaving = track && (reset_request || relock);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= RESET;
            timer <= '0;
            measurement <= 3'd0;
            r <= 2'd0;
            c <= MID_COARSE;
            fine_preset <= MID_FINE;
            hold_n <= 1'b0;
            div_sel <= 1'b1;
            manual_mode <= 1'b0;
        end else if (reset_request || relock) begin
            state <= RESET;
            timer <= '0;
            measurement <= 3'd0;
            r <= 2'd0;
            c <= MID_COARSE;
            fine_preset <= MID_FINE;
            hold_n <= 1'b0;
            div_sel <= n16;
            manual_mode <= manual;
        end else begin
            case (state)
                // Start measuring, or go straight to the manual codes
                RESET: begin
                    timer <= '0;
                    measurement <= 3'd0;
                    if (manual_mode) begin
                        state <= HOLD;
                        hold_n <= 1'b1;
                        r <= manual_range;
                        c <= manual_coarse;
                        fine_preset <= manual_fine;
                    end else begin
                        state <= SETTLE;
                        hold_n <= 1'b1;
                    end
                end

                // Let the oscillator and the count pipeline settle
                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == SETTLE_LAST) begin
                        state <= GATE;
                    end
                end

                // Take the count, then step to the next range
                GATE: begin
                    if (gate_done) begin
                        measurement <= measurement + 3'd1;
                        timer <= '0;
                        if (measurement < 3'd3) begin
                            state <= SETTLE;
                            r <= r + 2'd1;
                        end else if (measurement == 3'd3) begin
                            state <= PICK;
                        end else begin
                            state <= SOLVE;
                        end
                    end
                end

                // Measure the picked range at the top coarse code
                PICK: begin
                    if (solve_done && finder_error) begin
                        state <= ERROR;
                        hold_n <= 1'b0;
                        r <= 2'd0;
                        c <= MID_COARSE;
                    end else if (pick_done) begin
                        if (finder_error) begin
                            state <= SOLVE;
                        end else begin
                            state <= SETTLE;
                            r <= finder_range;
                            c <= TOP_COARSE;
                        end
                    end
                end

                // Hold at the solved code, or park at the safe code
                SOLVE: begin
                    if (solve_done) begin
                        if (finder_error) begin
                            state <= ERROR;
                            hold_n <= 1'b0;
                            r <= 2'd0;
                            c <= MID_COARSE;
                        end else begin
                            state <= HOLD;
                            c <= finder_coarse;
                            fine_preset <= finder_fine;
                        end
                    end
                end

                // Let the preset cross, hold, then release both dividers on one edge
                // The prescaler clocks the dither, so the dividers run for the
                // first two cycles while the preset word crosses.
                HOLD: begin
                    timer <= timer + 1'b1;
                    if (timer == PRESET_LAST) begin
                        hold_n <= 1'b0;
                    end
                    if (timer == HOLD_LAST) begin
                        state <= TRACK;
                        hold_n <= 1'b1;
                    end
                end

                // Step the coarse code for the drift tracker
                TRACK: begin
                    if (coarse_up) begin
                        c <= c + 6'd1;
                    end else if (coarse_down) begin
                        c <= c - 6'd1;
                    end
                end

                // Stay at the safe code until restarted
                ERROR: begin
                end

                default: begin
                    state <= RESET;
                    hold_n <= 1'b0;
                end
            endcase
        end
    end

endmodule
