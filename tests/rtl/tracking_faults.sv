// Deliberate faults for the synthesis check's own test
`timescale 1ps/1ps

module tracking_latch (
    input  logic enable,
    input  logic data,
    output logic held
);

    // Hold data in a latch while enable is low
    always_latch begin
        if (enable) begin
            held = data;
        end
    end

endmodule

module tracking_unreset (
    input  logic clk,
    input  logic data,
    output logic held
);

    // Register data without a reset
    always_ff @(posedge clk) begin
        held <= data;
    end

endmodule
