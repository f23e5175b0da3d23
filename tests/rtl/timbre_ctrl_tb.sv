// Loop control testbench
`timescale 1ps/1ps

module timbre_ctrl_tb;

    localparam int PERIOD = 4000;
    localparam int FIELDS = 7;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic [3:0]  g = 4'd0;
    logic [4:0]  address = 5'd0;
    logic [15:0] write_data = 16'd0;
    logic        write_enable = 1'b0;
    logic        read_enable = 1'b0;

    logic [15:0] read_data;
    logic [1:0]  r;
    logic [5:0]  c;
    logic [30:0] f;
    logic        p;
    logic        hold_n;
    logic        div_sel;
    logic        locked;
    logic        alarm;
    logic [3:0]  count_step;

    timbre_ctrl dut (.*);

    integer stimulus;
    integer results;
    integer fields;
    integer cycle;
    integer value [0:FIELDS-1];
    integer limit [0:FIELDS-1];
    integer index;
    string  line;
    string  stimulus_path;
    string  results_path;

    always #(PERIOD / 2) clk = ~clk;

    // Write the outputs of one sample
    task automatic record(input string label);
        $fwrite(results, " %s %b %b %b %b %b %b %b %b %b %b", label,
                read_data, r, c, f, p, hold_n, div_sel, locked, alarm, count_step);
    endtask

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
        if (results == 0) begin
            $fatal(1, "cannot open %s", results_path);
        end

        // Largest value of rst_n, early, g, address, write_enable, write_data, read_enable
        limit[0] = 1;
        limit[1] = 1;
        limit[2] = 15;
        limit[3] = 31;
        limit[4] = 1;
        limit[5] = 65535;
        limit[6] = 1;

        // Drive one line a reference cycle, 500 ps after the rising edge
        @(posedge clk);
        #(PERIOD / 8);
        cycle = 0;
        while ($fgets(line, stimulus) != 0) begin
            fields = $sscanf(line, "%d %d %d %d %d %d %d", value[0], value[1], value[2], value[3],
                             value[4], value[5], value[6]);
            if (fields != FIELDS) begin
                $fatal(1, "stimulus line %0d has %0d fields, expected %0d", cycle + 1, fields, FIELDS);
            end
            for (index = 0; index < FIELDS; index = index + 1) begin
                if (value[index] < 0 || value[index] > limit[index]) begin
                    $fatal(1, "stimulus line %0d field %0d is out of range (%0d)", cycle + 1, index + 1,
                           value[index]);
                end
            end
            rst_n = value[0][0];
            early = value[1][0];
            g = value[2][3:0];
            address = value[3][4:0];
            write_enable = value[4][0];
            write_data = value[5][15:0];
            read_enable = value[6][0];

            // Sample before the edge, then just after it
            #(PERIOD * 3 / 4);
            $fwrite(results, "%0d", cycle);
            record("before");
            #(PERIOD * 3 / 16);
            record("after");
            $fwrite(results, " probe %b %b %b %b %b %b\n", dut.state, dut.filter.integrator,
                    dut.filter.accumulator, dut.gear, dut.coarse_up, dut.coarse_down);
            #(PERIOD / 16);
            cycle = cycle + 1;
        end

        $fclose(results);
        $finish;
    end

endmodule
