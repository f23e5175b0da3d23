// Prescaler edge counter
`timescale 1ps/1ps

module timbre_counter (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [3:0]  g,
    input  logic        clear,
    input  logic        gate_start,
    input  logic        window_enable,
    output logic [3:0]  step,
    output logic        gate_done,
    output logic [11:0] gate_count,
    output logic        window_done,
    output logic [9:0]  window_count
);

    localparam logic [7:0] GATE_LAST = 8'd255;
    localparam logic [5:0] WINDOW_LAST = 6'd63;

    logic [3:0]  sample_first;
    logic [3:0]  sample_second;
    logic [3:0]  last_binary;
    logic [1:0]  fill;
    logic [3:0]  binary;
    logic [3:0]  difference;

    logic        gate_active;
    logic [7:0]  gate_cycle;
    logic [11:0] gate_sum;
    logic [11:0] gate_total;

    logic        window_active;
    logic [5:0]  window_cycle;
    logic [9:0]  window_sum;
    logic [9:0]  window_total;

    // Convert the synchronised Gray sample
    assign binary = {sample_second[3], ^sample_second[3:2], ^sample_second[3:1], ^sample_second[3:0]};

    // Count edges since the last sample, modulo 16
    // The first difference after reset compares with the reset value, so it
    // is forced to zero until the synchroniser holds two real samples.
    assign difference = (fill == 2'd3) ? binary - last_binary : 4'd0;

    assign gate_total = gate_sum + {8'd0, difference};
    assign window_total = window_sum + {6'd0, difference};

    // Synchronise and difference
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sample_first <= 4'd0;
            sample_second <= 4'd0;
            last_binary <= 4'd0;
            fill <= 2'd0;
            step <= 4'd0;
        end else begin
            sample_first <= g;
            sample_second <= sample_first;
            last_binary <= binary;
            if (fill != 2'd3) begin
                fill <= fill + 2'd1;
            end
            step <= difference;
        end
    end

    // Run the 256-cycle gate
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gate_active <= 1'b0;
            gate_cycle <= 8'd0;
            gate_sum <= 12'd0;
            gate_done <= 1'b0;
            gate_count <= 12'd0;
        end else begin
            gate_done <= 1'b0;
            if (clear) begin
                gate_active <= 1'b0;
            end else if (gate_start) begin
                gate_active <= 1'b1;
                gate_cycle <= 8'd0;
                gate_sum <= 12'd0;
            end else if (gate_active) begin
                gate_sum <= gate_total;
                gate_cycle <= gate_cycle + 8'd1;
                if (gate_cycle == GATE_LAST) begin
                    gate_active <= 1'b0;
                    gate_done <= 1'b1;
                    gate_count <= gate_total;
                end
            end
        end
    end

    // Run back-to-back 64-cycle windows
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            window_active <= 1'b0;
            window_cycle <= 6'd0;
            window_sum <= 10'd0;
            window_done <= 1'b0;
            window_count <= 10'd0;
        end else begin
            window_done <= 1'b0;
            if (clear || !window_enable) begin
                window_active <= 1'b0;
            end else if (!window_active) begin
                window_active <= 1'b1;
                window_cycle <= 6'd0;
                window_sum <= 10'd0;
            end else if (window_cycle == WINDOW_LAST) begin
                window_done <= 1'b1;
                window_count <= window_total;
                window_cycle <= 6'd0;
                window_sum <= 10'd0;
            end else begin
                window_sum <= window_total;
                window_cycle <= window_cycle + 6'd1;
            end
        end
    end

endmodule
