// Proportional-integral loop filter
`timescale 1ps/1ps

module timbre_pi (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        load,
    input  logic        track,
    input  logic        hold_word,
    input  logic        early,
    input  logic        recentre_up,
    input  logic        recentre_down,
    input  logic [4:0]  fine_preset,
    input  logic [2:0]  ki_shift0,
    input  logic [2:0]  ki_shift1,
    input  logic [2:0]  ki_shift2,
    input  logic [4:0]  kf0,
    input  logic [4:0]  kf1,
    input  logic [4:0]  kf2,
    input  logic [8:0]  gear0_cycles,
    input  logic [8:0]  gear1_cycles,
    output logic signed [6:0] dither_base,
    output logic [5:0]  dither_fraction,
    output logic        dither_clear,
    output logic        handover,
    output logic [4:0]  base_code,
    output logic [4:0]  fine_integer,
    output logic [1:0]  gear,
    output logic [1:0]  update_gear
);

    logic [10:0] integrator;
    logic [9:0]  cycle;

    logic [9:0]  gear1_start;
    logic [9:0]  gear2_start;
    logic [2:0]  ki_shift;
    logic [4:0]  kf;
    logic [1:0]  gear_next;
    logic signed [12:0] step;
    logic signed [12:0] recentring;
    logic signed [12:0] moved;
    logic [10:0] integrator_next;
    logic signed [6:0] base_next;
    logic        word_changes;

    // Pick the gear of this cycle
    assign gear1_start = {1'b0, gear0_cycles};
    assign gear2_start = {1'b0, gear0_cycles} + {1'b0, gear1_cycles};

    always_comb begin
        if (cycle < gear1_start) begin
            gear_next = 2'd0;
            ki_shift = ki_shift0;
            kf = kf0;
        end else if (cycle < gear2_start) begin
            gear_next = 2'd1;
            ki_shift = ki_shift1;
            kf = kf1;
        end else begin
            gear_next = 2'd2;
            ki_shift = ki_shift2;
            kf = kf2;
        end
    end

    // Step the integrator by the decision
    assign step = early ? -$signed(13'(7'd64 >> ki_shift)) : $signed(13'(7'd64 >> ki_shift));

    // Add the recentring of 10 fine codes
    always_comb begin
        if (recentre_up && !recentre_down) begin
            recentring = 13'sd640;
        end else if (recentre_down && !recentre_up) begin
            recentring = -13'sd640;
        end else begin
            recentring = 13'sd0;
        end
    end

    // Saturate after both moves
    assign moved = $signed({2'b00, integrator}) + step + recentring;
    assign integrator_next = moved[12] ? 11'd0
                           : moved[11] ? 11'd2047
                           : moved[10:0];

    // Add the acquisition term to the whole codes
    // The base spans -31 to 62 and is not clamped, so that the dither's carry
    // adds to the true sum.
    assign base_next = !early ? $signed({2'b00, integrator_next[10:6]}) + $signed({2'b00, kf})
                              : $signed({2'b00, integrator_next[10:6]}) - $signed({2'b00, kf});

    // Compare the next word with the present one
    assign word_changes = load ? !dither_clear || dither_base != $signed({2'b00, fine_preset})
                                 || dither_fraction != 6'd0
                               : dither_clear || dither_base != base_next
                                 || dither_fraction != integrator_next[5:0];

    // Load the preset or track the detector
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            integrator <= 11'd1024;
            dither_base <= 7'sd16;
            dither_fraction <= 6'd0;
            dither_clear <= 1'b1;
            handover <= 1'b0;
            gear <= 2'd0;
            cycle <= 10'd0;
        end else if (load) begin
            integrator <= {fine_preset, 6'd0};
            dither_base <= $signed({2'b00, fine_preset});
            dither_fraction <= 6'd0;
            dither_clear <= 1'b1;
            handover <= handover ^ word_changes;
            gear <= 2'd0;
            cycle <= 10'd0;
        end else if (track) begin
            integrator <= integrator_next;
            // Keep the word on the edge that leaves tracking
            // That edge stops the prescaler and the next load changes the
            // word again, so two flips of the toggle would cancel unseen.
            if (!hold_word) begin
                dither_base <= base_next;
                dither_fraction <= integrator_next[5:0];
                dither_clear <= 1'b0;
                handover <= handover ^ word_changes;
            end
            gear <= gear_next;
            if (cycle != 10'd1023) begin
                cycle <= cycle + 10'd1;
            end
        end
    end

    assign fine_integer = integrator[10:6];
    assign update_gear = gear_next;

    // Clamp the base to the fine bank for the status register
    assign base_code = dither_base < 0 ? 5'd0
                     : dither_base > 7'sd31 ? 5'd31
                     : dither_base[4:0];

endmodule
