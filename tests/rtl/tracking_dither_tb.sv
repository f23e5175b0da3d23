// Fine code dither testbench
`timescale 1ps/1ps

module tracking_dither_tb;

    localparam int PERIOD = 1000;
    localparam int FIELDS = 5;

    logic              clk = 1'b0;
    logic              reset_n;
    logic              handover;
    logic signed [6:0] dither_base;
    logic [5:0]        dither_fraction;
    logic              dither_clear;
    logic [30:0]       f;

    timbre_dither dut (.*);

    integer stimulus;
    integer results;
    integer fields;
    integer cycle;
    integer value [0:FIELDS-1];
    integer width [0:FIELDS-1] = '{1, 1, 7, 6, 1};
    string  line;
    string  stimulus_path;
    string  results_path;

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)) begin
            $fatal(1, "no +stimulus= file given");
        end
        if (!$value$plusargs("results=%s", results_path)) begin
            $fatal(1, "no +results= file given");
        end
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) begin
            $fatal(1, "cannot open %s", stimulus_path);
        end
        results = $fopen(results_path, "w");

        // Drive one line a prescaler cycle, the base as a 7-bit two's complement word
        cycle = 0;
        while ($fgets(line, stimulus) != 0) begin
            fields = $sscanf(line, "%d %d %d %d %d", value[0], value[1], value[2], value[3], value[4]);
            if (fields != FIELDS) begin
                $fatal(1, "stimulus line %0d has %0d fields, expected %0d", cycle + 1, fields, FIELDS);
            end
            for (int index = 0; index < FIELDS; index++) begin
                if ($isunknown(value[index]) || value[index] < 0 || value[index] >= (1 << width[index])) begin
                    $fatal(1, "stimulus line %0d field %0d is unknown or out of range: %0d", cycle + 1, index + 1,
                           value[index]);
                end
            end

            // Change inputs after the rising edge
            @(posedge clk);
            #(PERIOD / 8);
            reset_n = value[0][0];
            handover = value[1][0];
            dither_base = value[2][6:0];
            dither_fraction = value[3][5:0];
            dither_clear = value[4][0];

            // Record the registers before the next edge
            #(PERIOD * 3 / 4);
            $fwrite(results, "%0d %b %b %b %b %b %b %b\n", cycle, f, dut.take, dut.sync1, dut.sync2, dut.base,
                    dut.fraction, dut.accumulator);
            cycle = cycle + 1;
        end

        $fclose(results);
        $finish;
    end

endmodule
