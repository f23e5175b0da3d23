// Fine code dither on the prescaler clock
`timescale 1ps/1ps

module timbre_dither (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              handover,
    input  logic signed [6:0] dither_base,
    input  logic [5:0]        dither_fraction,
    input  logic              dither_clear,
    output logic [30:0]       f
);

    logic              sync1;
    logic              sync2;
    logic signed [6:0] base;
    logic [5:0]        fraction;
    logic [5:0]        accumulator;
    logic [4:0]        fine_code;

    logic              take;
    logic [5:0]        taken_accumulator;
    logic [6:0]        taken_sum;
    logic [6:0]        kept_sum;
    logic [4:0]        taken_fine;
    logic [4:0]        kept_fine;

    // Add a carry to a base and clamp to the fine bank
    function automatic logic [4:0] bank_code(input logic signed [6:0] code, input logic carry);
        logic signed [7:0] sum;
        sum = $signed({code[6], code}) + $signed({7'd0, carry});
        if (sum < 0) begin
            return 5'd0;
        end else if (sum > 8'sd31) begin
            return 5'd31;
        end
        return sum[4:0];
    endfunction

    // Accumulate the fraction of a taken word, cleared on a load
    assign taken_accumulator = dither_clear ? 6'd0 : accumulator;
    assign taken_sum = {1'b0, taken_accumulator} + {1'b0, dither_fraction};
    assign taken_fine = bank_code(dither_base, taken_sum[6]);

    // Accumulate the fraction of the kept word
    assign kept_sum = {1'b0, accumulator} + {1'b0, fraction};
    assign kept_fine = bank_code(base, kept_sum[6]);

    // Take the word one edge after its toggle reaches sync1
    // The reference domain changes the word at most once a reference cycle,
    // and the toggle takes one or two prescaler edges to reach sync1, so the
    // word has been steady a prescaler period or more when it is taken. take
    // only selects between the two sums, so sync1 has nearly a whole
    // prescaler period to resolve.
    assign take = sync1 ^ sync2;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
            base <= 7'sd16;
            fraction <= 6'd0;
            accumulator <= 6'd0;
            fine_code <= 5'd16;
        end else begin
            sync1 <= handover;
            sync2 <= sync1;
            base <= take ? dither_base : base;
            fraction <= take ? dither_fraction : fraction;
            accumulator <= take ? taken_sum[5:0] : kept_sum[5:0];
            fine_code <= take ? taken_fine : kept_fine;
        end
    end

    // Encode the fine code as a thermometer
    for (genvar i = 0; i < 31; i++) begin : thermometer
        assign f[i] = (5'(i) < fine_code);
    end

endmodule
