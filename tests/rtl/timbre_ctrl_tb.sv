// Loop control testbench
`timescale 1ps/1ps

module timbre_ctrl_tb;

    localparam int PERIOD = 4000;
    localparam int FIELDS = 8;
    localparam int EDGES = 12;
    localparam int PULSE = 200;
    localparam int RING = 64;

    logic        clk = 1'b0;
    logic        prescaler = 1'b0;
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
    integer value [0:FIELDS+EDGES-1];
    integer limit [0:FIELDS-1];
    integer index;
    string  line;
    string  row;
    string  stimulus_path;
    string  results_path;

    // Scheduled prescaler edges
    time    edge_time [0:RING-1];
    integer edge_line [0:RING-1];
    integer edge_offset [0:RING-1];
    integer scheduled = 0;
    event   pushed;

    always #(PERIOD / 2) clk = ~clk;

    // Write the outputs of one sample
    function automatic string sample(input string label);
        return $sformatf(" %s %b %b %b %b %b %b %b %b %b %b", label, read_data, r, c, f, p, hold_n, div_sel,
                         locked, alarm, count_step);
    endfunction

    // Pulse the prescaler at each scheduled time and record the edge
    // One process takes the edges in time order from a ring, since Icarus
    // forks share an automatic task's arguments. take is read before the edge
    // and f just after it.
    initial begin : driver
        integer next_edge;
        logic   taken;
        next_edge = 0;
        forever begin
            while (next_edge == scheduled) begin
                @(pushed);
            end
            if (edge_time[next_edge % RING] > $time) begin
                #(edge_time[next_edge % RING] - $time);
            end
            taken = dut.dither.take;
            prescaler = 1'b1;
            #1;
            $fwrite(results, "edge %0d %0d %b %b\n", edge_line[next_edge % RING], edge_offset[next_edge % RING],
                    taken, f);
            #(PULSE - 1);
            prescaler = 1'b0;
            next_edge = next_edge + 1;
        end
    end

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

        // Largest value of rst_n, early, g, address, write_enable, write_data, read_enable, edge count
        limit[0] = 1;
        limit[1] = 1;
        limit[2] = 15;
        limit[3] = 31;
        limit[4] = 1;
        limit[5] = 65535;
        limit[6] = 1;
        limit[7] = EDGES;

        // Drive one line a reference cycle, 500 ps after the rising edge
        @(posedge clk);
        #(PERIOD / 8);
        cycle = 0;
        while ($fgets(line, stimulus) != 0) begin
            fields = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d",
                             value[0], value[1], value[2], value[3], value[4], value[5], value[6], value[7],
                             value[8], value[9], value[10], value[11], value[12], value[13], value[14],
                             value[15], value[16], value[17], value[18], value[19]);
            if (fields < FIELDS || fields != FIELDS + value[7]) begin
                $fatal(1, "stimulus line %0d has %0d fields, expected %0d and its edges", cycle + 1, fields,
                       FIELDS);
            end
            for (index = 0; index < FIELDS; index = index + 1) begin
                if (value[index] < 0 || value[index] > limit[index]) begin
                    $fatal(1, "stimulus line %0d field %0d is out of range (%0d)", cycle + 1, index + 1,
                           value[index]);
                end
            end

            // Schedule the prescaler edges, in order and a pulse apart
            for (index = FIELDS; index < fields; index = index + 1) begin
                if (value[index] < 0 || value[index] >= PERIOD
                        || (index > FIELDS && value[index] < value[index - 1] + 2 * PULSE)) begin
                    $fatal(1, "stimulus line %0d edge %0d is out of range (%0d)", cycle + 1, index - FIELDS + 1,
                           value[index]);
                end
                edge_time[scheduled % RING] = $time + value[index];
                edge_line[scheduled % RING] = cycle;
                edge_offset[scheduled % RING] = value[index];
                scheduled = scheduled + 1;
                -> pushed;
            end

            rst_n = value[0][0];
            early = value[1][0];
            g = value[2][3:0];
            address = value[3][4:0];
            write_enable = value[4][0];
            write_data = value[5][15:0];
            read_enable = value[6][0];

            // Sample before the edge, then just after it, and write the line at once
            #(PERIOD * 3 / 4);
            row = $sformatf("%0d%s", cycle, sample("before"));
            #(PERIOD * 3 / 16);
            row = {row, sample("after")};
            $fwrite(results, "%s probe %b %b %b %b %b %b %b %b %b\n", row, dut.state, dut.filter.integrator,
                    dut.gear, dut.coarse_up, dut.coarse_down, dut.filter.dither_base, dut.filter.dither_fraction,
                    dut.filter.dither_clear, dut.filter.handover);
            #(PERIOD / 16);
            cycle = cycle + 1;
        end

        // Let the last line's edges finish
        #(PERIOD);
        $fclose(results);
        $finish;
    end

endmodule
