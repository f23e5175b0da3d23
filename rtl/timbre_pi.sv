// Proportional-integral loop filter
`timescale 1ps/1ps

module timbre_pi (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        load,
    input  logic        track,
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
    output logic [30:0] f,
    output logic        p,
    output logic [4:0]  fine_integer,
    output logic [1:0]  gear,
    output logic [1:0]  update_gear
);

    logic [10:0] integrator;
    logic [5:0]  accumulator;
    logic [9:0]  cycle;
    logic [4:0]  fine_code;

    logic [9:0]  gear1_start;
    logic [9:0]  gear2_start;
    logic [2:0]  ki_shift;
    logic [4:0]  kf;
    logic [1:0]  gear_next;
    logic signed [12:0] step;
    logic signed [12:0] recentring;
    logic signed [12:0] moved;
    logic [10:0] integrator_next;
    logic [6:0]  carry_sum;
    logic [7:0]  fine_sum;
    logic [4:0]  fine_next;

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

    // Dither the last fine unit
    assign carry_sum = {1'b0, accumulator} + {1'b0, integrator_next[5:0]};

    // Add the carry and the acquisition term
    assign fine_sum = !early ? {3'd0, integrator_next[10:6]} + {7'd0, carry_sum[6]} + {3'd0, kf}
                             : {3'd0, integrator_next[10:6]} + {7'd0, carry_sum[6]} - {3'd0, kf};

    // Clamp to the fine bank
    assign fine_next = fine_sum[7] ? 5'd0
                     : (fine_sum[6:5] != 2'd0) ? 5'd31
                     : fine_sum[4:0];

    // Load the preset or track the detector
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            integrator <= 11'd1024;
            accumulator <= 6'd0;
            fine_code <= 5'd16;
            p <= 1'b0;
            gear <= 2'd0;
            cycle <= 10'd0;
        end else if (load) begin
            integrator <= {fine_preset, 6'd0};
            accumulator <= 6'd0;
            fine_code <= fine_preset;
            p <= 1'b0;
            gear <= 2'd0;
            cycle <= 10'd0;
        end else if (track) begin
            integrator <= integrator_next;
            accumulator <= carry_sum[5:0];
            fine_code <= fine_next;
            p <= !early;
            gear <= gear_next;
            if (cycle != 10'd1023) begin
                cycle <= cycle + 10'd1;
            end
        end
    end

    assign fine_integer = integrator[10:6];
    assign update_gear = gear_next;

    // Encode the fine code as a thermometer
    for (genvar i = 0; i < 31; i++) begin : thermometer
        assign f[i] = (5'(i) < fine_code);
    end

endmodule
