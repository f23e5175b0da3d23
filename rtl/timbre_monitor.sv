// Frequency monitor
`timescale 1ps/1ps

module timbre_monitor (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       arm,
    input  logic       disarm,
    input  logic       n16,
    input  logic [3:0] threshold,
    input  logic       window_done,
    input  logic [9:0] window_count,
    input  logic       clear_alarm,
    output logic       armed,
    output logic       alarm,
    output logic [9:0] last_count,
    output logic [9:0] alarm_count
);

    logic [10:0] target;
    logic [10:0] error;
    logic [10:0] distance;
    logic        raise;

    // Measure the window count against 16 N
    assign target = n16 ? 11'd256 : 11'd192;
    assign error = {1'b0, window_count} - target;
    assign distance = error[10] ? -error : error;
    assign raise = armed && window_done && (distance >= {7'd0, threshold});

    // Arm, compare and hold the alarm until it is read
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            armed <= 1'b0;
            alarm <= 1'b0;
            last_count <= 10'd0;
            alarm_count <= 10'd0;
        end else begin
            if (disarm) begin
                armed <= 1'b0;
            end else if (arm) begin
                armed <= 1'b1;
            end

            if (window_done) begin
                last_count <= window_count;
            end

            // Keep the count of the raising window. A raise in the reading cycle wins
            if (raise && (!alarm || clear_alarm)) begin
                alarm_count <= window_count;
            end
            alarm <= raise || (alarm && !clear_alarm);
        end
    end

endmodule
