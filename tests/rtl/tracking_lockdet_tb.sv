// Lock detector testbench
`timescale 1ps/1ps

module tracking_lockdet_tb;

    localparam int PERIOD = 4000;
    localparam int FIELDS = 11;

    logic       clk = 1'b0;
    logic       reset_n;
    logic       enable;
    logic       clear;
    logic       n16;
    logic       early;
    logic [4:0] fine_integer;
    logic [2:0] ki_shift;
    logic       window_done;
    logic [9:0] window_count;
    logic [3:0] lock_span;
    logic [5:0] run_limit;
    logic       locked;
    logic       lost;

    timbre_lockdet dut (.*);

    integer stimulus;
    integer results;
    integer fields;
    integer cycle;
    integer value [0:FIELDS-1];
    integer width [0:FIELDS-1] = '{1, 1, 1, 1, 1, 5, 3, 1, 10, 4, 6};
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

        // Drive one line a reference cycle
        cycle = 0;
        while ($fgets(line, stimulus) != 0) begin
            fields = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d %d",
                             value[0], value[1], value[2], value[3], value[4], value[5], value[6],
                             value[7], value[8], value[9], value[10]);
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
            enable = value[1][0];
            clear = value[2][0];
            n16 = value[3][0];
            early = value[4][0];
            fine_integer = value[5][4:0];
            ki_shift = value[6][2:0];
            window_done = value[7][0];
            window_count = value[8][9:0];
            lock_span = value[9][3:0];
            run_limit = value[10][5:0];

            // Record the outputs before the next edge
            #(PERIOD * 3 / 4);
            $fwrite(results, "%0d %b %b\n", cycle, locked, lost);
            cycle = cycle + 1;
        end

        $fclose(results);
        $finish;
    end

endmodule
