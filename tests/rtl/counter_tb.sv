// Edge counter testbench
`timescale 1ps/1ps

module counter_tb;

    localparam int PERIOD = 4000;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic [3:0]  g = 4'd0;
    logic        clear = 1'b0;
    logic        gate_start = 1'b0;
    logic        window_enable = 1'b0;

    logic [3:0]  step;
    logic        gate_done;
    logic [11:0] gate_count;
    logic        window_done;
    logic [9:0]  window_count;

    timbre_counter dut (.*);

    integer stimulus;
    integer results;
    integer fields;
    integer cycle;
    integer reset_bit;
    integer gray;
    integer clear_bit;
    integer start_bit;
    integer enable_bit;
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
            fields = $sscanf(line, "%d %d %d %d %d", reset_bit, gray, clear_bit, start_bit, enable_bit);
            if (fields != 5) begin
                $fatal(1, "stimulus line %0d has %0d fields, expected 5", cycle + 1, fields);
            end
            if ((reset_bit | clear_bit | start_bit | enable_bit) > 1 ||
                (reset_bit | clear_bit | start_bit | enable_bit) < 0) begin
                $fatal(1, "stimulus line %0d has a control value other than 0 or 1", cycle + 1);
            end
            if (gray < 0 || gray > 15) begin
                $fatal(1, "stimulus line %0d has a Gray word outside 0 to 15", cycle + 1);
            end

            reset_n = reset_bit[0];
            g = gray[3:0];
            clear = clear_bit[0];
            gate_start = start_bit[0];
            window_enable = enable_bit[0];

            @(posedge clk);
            #(PERIOD / 8);
            $fwrite(results, "%0d %b %b %b %b %b\n",
                    cycle, step, gate_done, gate_count, window_done, window_count);
            cycle = cycle + 1;
        end

        $fclose(results);
        $finish;
    end

endmodule
