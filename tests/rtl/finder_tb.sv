// Frequency finder testbench
`timescale 1ps/1ps

module finder_tb;

    localparam int PERIOD = 4000;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        n16 = 1'b1;
    logic        start = 1'b0;
    logic        count_valid = 1'b0;
    logic [11:0] count = 12'd0;

    logic        pick_done;
    logic [1:0]  range;
    logic        solve_done;
    logic [5:0]  coarse;
    logic [4:0]  fine;
    logic        error;
    logic        busy;

    timbre_finder dut (.*);

    integer stimulus;
    integer results;
    integer fields;
    integer cycle;
    integer reset_bit;
    integer select_bit;
    integer start_bit;
    integer valid_bit;
    integer value;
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

        // Apply one line, then record the outputs of the edge that samples it
        cycle = 0;
        while ($fgets(line, stimulus) != 0) begin
            fields = $sscanf(line, "%d %d %d %d %d", reset_bit, select_bit, start_bit, valid_bit, value);
            if (fields != 5) begin
                $fatal(1, "stimulus line %0d has %0d fields, expected 5", cycle + 1, fields);
            end
            if ((reset_bit | select_bit | start_bit | valid_bit) > 1 ||
                (reset_bit | select_bit | start_bit | valid_bit) < 0) begin
                $fatal(1, "stimulus line %0d has a control value other than 0 or 1", cycle + 1);
            end
            if (value < 0 || value > 4095) begin
                $fatal(1, "stimulus line %0d has a count outside 0 to 4095", cycle + 1);
            end

            reset_n = reset_bit[0];
            n16 = select_bit[0];
            start = start_bit[0];
            count_valid = valid_bit[0];
            count = value[11:0];

            @(posedge clk);
            #(PERIOD / 8);
            $fwrite(results, "%0d %b %b %b %b %b %b %b\n",
                    cycle, pick_done, range, solve_done, coarse, fine, error, busy);
            cycle = cycle + 1;
        end

        $fclose(results);
        $finish;
    end

endmodule
