// Coarse drift tracker
`timescale 1ps/1ps

module timbre_drift (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       clear,
    input  logic [4:0] fine_integer,
    input  logic [5:0] coarse,
    output logic       coarse_up,
    output logic       coarse_down,
    output logic       limit
);

    localparam logic [4:0] INTEGER_LOW = 5'd4;
    localparam logic [4:0] INTEGER_HIGH = 5'd27;

    logic high;
    logic low;
    logic blocked;

    // Compare the integer part with the window
    assign high = enable && (fine_integer > INTEGER_HIGH);
    assign low = enable && (fine_integer < INTEGER_LOW);

    // Request a coarse step away from the limits
    assign coarse_up = high && (coarse != 6'd63);
    assign coarse_down = low && (coarse != 6'd0);
    assign blocked = (high && (coarse == 6'd63)) || (low && (coarse == 6'd0));

    // Hold the limit until cleared. A block in the clearing cycle still sets it
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            limit <= 1'b0;
        end else begin
            limit <= blocked || (limit && !clear);
        end
    end

endmodule
