// Monitor replay harness
`timescale 1ps/1ps

// Replays a closed-loop record into timbre_counter and timbre_monitor. Each
// stimulus word holds the Gray count and the control inputs of one rising
// edge, {n16, disarm, arm, window_enable, gate_start, clear, reset_n, g[3:0]},
// applied on the falling edge before it. Each result word holds
// {alarm, window_done, window_count[9:0]} after that edge. The clock comes
// from the testbench, and done rises once every word has been replayed.
module monitor_harness;

    localparam int DEPTH = 1 << 21;

    logic        clk;
    logic        reset_n;
    logic [3:0]  g;
    logic        clear;
    logic        gate_start;
    logic        window_enable;
    logic        arm;
    logic        disarm;
    logic        n16;
    logic [3:0]  threshold;
    logic [3:0]  step;
    logic        gate_done;
    logic [11:0] gate_count;
    logic        window_done;
    logic [9:0]  window_count;
    logic        armed;
    logic        alarm;
    logic [9:0]  last_count;
    logic [9:0]  alarm_count;
    logic        started;
    logic        done;

    logic [10:0] stimulus [0:DEPTH-1];
    logic [11:0] result [0:DEPTH-1];
    int          cycles;
    int          index;
    int          threshold_value;
    string       stimulus_path;
    string       trace_path;

    timbre_counter counter (
        .clk           (clk),
        .reset_n       (reset_n),
        .g             (g),
        .clear         (clear),
        .gate_start    (gate_start),
        .window_enable (window_enable),
        .step          (step),
        .gate_done     (gate_done),
        .gate_count    (gate_count),
        .window_done   (window_done),
        .window_count  (window_count)
    );

    timbre_monitor monitor (
        .clk          (clk),
        .reset_n      (reset_n),
        .arm          (arm),
        .disarm       (disarm),
        .n16          (n16),
        .threshold    (threshold),
        .window_done  (window_done),
        .window_count (window_count),
        .clear_alarm  (1'b0),
        .armed        (armed),
        .alarm        (alarm),
        .last_count   (last_count),
        .alarm_count  (alarm_count)
    );

    task automatic apply(input logic [10:0] word);
        {n16, disarm, arm, window_enable, gate_start, clear, reset_n, g} = word;
    endtask

    // Read the stimulus
    initial begin
        started = 1'b0;
        done = 1'b0;
        index = 0;
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("trace=%s", trace_path)
                || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("threshold=%d", threshold_value)) begin
            $display("monitor_harness: needs +stimulus, +trace, +cycles and +threshold");
            $fatal(1);
        end
        if (cycles < 1 || cycles > DEPTH) begin
            $display("monitor_harness: %0d cycles do not fit the %0d-word memory", cycles, DEPTH);
            $fatal(1);
        end
        threshold = threshold_value[3:0];
        $readmemh(stimulus_path, stimulus, 0, cycles - 1);
        apply(stimulus[0]);
    end

    // Note the first rising edge, since the clock's start from X reads as a falling edge
    always @(posedge clk) begin
        started <= 1'b1;
    end

    // Keep the outputs, then drive the next edge's inputs
    // Blocking writes are safe here, half a cycle from the rising edge.
    always @(negedge clk) begin
        if (started && !done) begin
            result[index] = {alarm, window_done, window_count};
            index = index + 1;
            if (index == cycles) begin
                $writememh(trace_path, result, 0, cycles - 1);
                done = 1'b1;
            end else begin
                apply(stimulus[index]);
            end
        end
    end

endmodule
