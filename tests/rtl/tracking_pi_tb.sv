// Loop filter testbench
`timescale 1ps/1ps

module tracking_pi_tb;

    localparam int PERIOD = 4000;
    localparam int FIELDS = 16;

    logic        clk = 1'b0;
    logic        reset_n;
    logic        load;
    logic        track;
    logic        hold_word;
    logic        early;
    logic        recentre_up;
    logic        recentre_down;
    logic [4:0]  fine_preset;
    logic [2:0]  ki_shift0;
    logic [2:0]  ki_shift1;
    logic [2:0]  ki_shift2;
    logic [4:0]  kf0;
    logic [4:0]  kf1;
    logic [4:0]  kf2;
    logic [8:0]  gear0_cycles;
    logic [8:0]  gear1_cycles;
    logic signed [6:0] dither_base;
    logic [5:0]  dither_fraction;
    logic        dither_clear;
    logic        handover;
    logic [4:0]  base_code;
    logic [4:0]  fine_integer;
    logic [1:0]  gear;
    logic [1:0]  update_gear;

    timbre_pi dut (.*);

    integer stimulus;
    integer results;
    integer fields;
    integer cycle;
    integer value [0:FIELDS-1];
    integer width [0:FIELDS-1] = '{1, 1, 1, 1, 1, 1, 1, 5, 3, 3, 3, 5, 5, 5, 9, 9};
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
            fields = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d",
                             value[0], value[1], value[2], value[3], value[4], value[5], value[6],
                             value[7], value[8], value[9], value[10], value[11], value[12], value[13],
                             value[14], value[15]);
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
            load = value[1][0];
            track = value[2][0];
            hold_word = value[3][0];
            early = value[4][0];
            recentre_up = value[5][0];
            recentre_down = value[6][0];
            fine_preset = value[7][4:0];
            ki_shift0 = value[8][2:0];
            ki_shift1 = value[9][2:0];
            ki_shift2 = value[10][2:0];
            kf0 = value[11][4:0];
            kf1 = value[12][4:0];
            kf2 = value[13][4:0];
            gear0_cycles = value[14][8:0];
            gear1_cycles = value[15][8:0];

            // Record the registers before the next edge
            #(PERIOD * 3 / 4);
            $fwrite(results, "%0d %b %b %b %b %b %b %b %b\n", cycle, dither_base, dither_fraction, dither_clear,
                    handover, base_code, fine_integer, gear, dut.integrator);
            cycle = cycle + 1;
        end

        $fclose(results);
        $finish;
    end

endmodule
