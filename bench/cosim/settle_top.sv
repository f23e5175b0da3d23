// Settling run logic and behavioural oscillator
//
// One input vector and one output vector, since the co-simulation bridge
// reorders ports. d_cosim lists a vector MSB first:
//   in_bits  = {ref_clk, early}
//   out_bits = {fb_n, done}, fb inverted so the bridge starts low
// The run folder supplies settle_config.vh (codes, gains, oscillator table,
// delays) and receives settle_log.txt. early comes from the detector through
// the bridge as it is, and ref_clk from the clock tree stand-in's leaf.
`timescale 1ps/1fs

module settle_top (
    input  logic [1:0] in_bits,
    output logic [1:0] out_bits
);

    `include "settle_config.vh"

    localparam logic [4:0] CONTROL = 5'h00;
    localparam logic [4:0] MANUAL = 5'h01;
    localparam logic [4:0] KI_SHIFTS = 5'h02;
    localparam logic [4:0] KF = 5'h03;
    localparam logic [4:0] GEAR0 = 5'h04;
    localparam logic [4:0] GEAR1 = 5'h05;
    localparam logic [4:0] CODES = 5'h09;
    localparam integer WRITES = 6;

    logic        ref_clk;
    logic        early;
    logic        fb;
    logic        done;
    logic        rst_n;

    logic        prescaler;
    logic [3:0]  g;
    logic [4:0]  address;
    logic [15:0] write_data;
    logic        write_enable;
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
    logic [4:0]  fine_integer;
    logic        configured;

    assign ref_clk = in_bits[1];
    assign early = in_bits[0];
    assign out_bits = {~fb, done};

    // Read the integrator's integer part from the codes register
    assign fine_integer = read_data[12:8];

    // Hold reset over the first reference edges
    initial begin
        rst_n = 1'b0;
        #(RESET_PS) rst_n = 1'b1;
    end

    // Run the logic on the detector's output as it is
    timbre_ctrl control (
        .clk          (ref_clk),
        .prescaler    (prescaler),
        .rst_n        (rst_n),
        .early        (early),
        .g            (g),
        .address      (address),
        .write_data   (write_data),
        .write_enable (write_enable),
        .read_enable  (1'b0),
        .read_data    (read_data),
        .r            (r),
        .c            (c),
        .f            (f),
        .p            (p),
        .hold_n       (hold_n),
        .div_sel      (div_sel),
        .locked       (locked),
        .alarm        (alarm),
        .count_step   (count_step)
    );

    // Write the gains and the manual codes
    // The first write lands on the first edge after the reset synchroniser
    // lets go. That edge also starts the finder's first measurement, so the
    // dividers run for one cycle before the manual mode restarts the
    // sequence. The oscillator below starts only at the release.
    logic [4:0]  write_address [0:WRITES-1];
    logic [15:0] write_word [0:WRITES-1];
    integer      write_index;

    initial begin
        write_address[0] = CONTROL;
        write_word[0] = {11'd0, AUTO_RELOCK, 1'b1, 1'b0, DIVIDE == 16, 1'b1};
        write_address[1] = MANUAL;
        write_word[1] = {3'd0, FINE_PRESET, COARSE_PRESET, RANGE_PRESET};
        write_address[2] = KI_SHIFTS;
        write_word[2] = {7'd0, KI_SHIFT2, KI_SHIFT1, KI_SHIFT0};
        write_address[3] = KF;
        write_word[3] = {1'b0, KF2, KF1, KF0};
        write_address[4] = GEAR0;
        write_word[4] = {7'd0, GEAR0_CYCLES};
        write_address[5] = GEAR1;
        write_word[5] = {7'd0, GEAR1_CYCLES};
        address = CODES;
        write_data = 16'd0;
        write_enable = 1'b0;
        configured = 1'b0;
        @(posedge rst_n);
        repeat (2) @(posedge ref_clk);
        for (write_index = 0; write_index < WRITES; write_index = write_index + 1) begin
            @(negedge ref_clk);
            address = write_address[write_index];
            write_data = write_word[write_index];
            write_enable = 1'b1;
        end
        @(negedge ref_clk);
        address = CODES;
        write_data = 16'd0;
        write_enable = 1'b0;
        configured = 1'b1;
    end

    // Codes and p at the oscillator
    // Each reaches the oscillator its delay after it changes in the logic.
    // The behavioural oscillator has no range bank, so r is not delayed.
    logic        p_dco;
    logic [30:0] f_dco;
    logic [5:0]  c_dco;

    always @(p) p_dco <= #(P_DELAY_PS) p;
    always @(f) f_dco <= #(DITHER_DELAY_PS) f;
    always @(c) c_dco <= #(CODE_DELAY_PS) c;

    // Count the fine thermometer
    function automatic integer fine_count(input logic [30:0] code);
        integer i;
        fine_count = 0;
        for (i = 0; i < 31; i = i + 1) begin
            if (code[i] === 1'b1) fine_count = fine_count + 1;
        end
    endfunction

    // Look up the period of the codes at the oscillator with a given p
    // A coarse step of the drift tracker moves the whole fine table by one
    // coarse step, linear in period as the bank is.
    function automatic real period_of(input logic p_value);
        period_of = table_period(fine_count(f_dco)) - (p_value === 1'b1 ? PROPORTIONAL_PS : 0.0)
                    - COARSE_STEP_PS * ($itor(c_dco) - $itor(COARSE_PRESET));
    endfunction

    // Convert the prescaler count to Gray code
    function automatic logic [3:0] gray_of(input integer count);
        logic [3:0] binary;
        binary = count[3:0];
        gray_of = binary ^ (binary >> 1);
    endfunction

    integer log_file;
    real    edge_time;
    real    period;
    integer edge_count;
    integer quarter_count;
    real    ref_time;
    real    fb_time;
    integer cycle;
    integer held;
    integer run_low;
    integer run_high;
    real    phase_error;
    logic   started;
    real    hold_edge;
    real    hold_period;

    initial begin
        log_file = $fopen("settle_log.txt", "w");
        $fdisplay(log_file, "# settle_top N=%0d fine_preset=%0d", DIVIDE, FINE_PRESET);
        fb = 1'b1;
        done = 1'b0;
        started = 1'b0;
        prescaler = 1'b0;
        g = 4'd0;
        quarter_count = 0;
        edge_count = 0;
        p_dco = 1'b0;
        ref_time = 0.0;
        edge_time = -1.0e9;
        fb_time = -1.0e9;
        cycle = -1;
        held = 0;
        run_low = 0;
        run_high = 0;
    end

    // Raise the prescaler and step the Gray count
    // Each prescaler edge comes one divider delay after its DCO edge, as
    // the feedback edge does, since the prescaler's edge also clocks div34.
    // An edge that falls in the wrapper's past is given at once.
    task automatic count_quarter(input real at, input real high);
        real wait_ps;
        wait_ps = at > $realtime ? at - $realtime : 0.0;
        quarter_count = quarter_count + 1;
        g <= #(wait_ps) gray_of(quarter_count);
        prescaler <= #(wait_ps) 1'b1;
        prescaler <= #(wait_ps + high) 1'b0;
    endtask

    // Run the dividers while hold_n is high before the release
    // The preset word crosses on the prescaler clock in HOLD, so the
    // prescaler counts every fourth DCO edge at the present codes from the
    // first DCO edge after hold_n rises, until hold_n falls.
    always @(posedge hold_n) begin
        #0.001;
        if (control.track !== 1'b1 && started !== 1'b1) begin
            hold_period = period_of(1'b0);
            hold_edge = $realtime + hold_period + DIVIDER_DELAY_PS;
            while (hold_n === 1'b1 && started !== 1'b1) begin
                if (hold_edge > $realtime) #(hold_edge - $realtime);
                if (hold_n === 1'b1 && started !== 1'b1) begin
                    hold_period = period_of(1'b0);
                    count_quarter(hold_edge, 2.0 * hold_period);
                    hold_edge = hold_edge + 4.0 * hold_period;
                end
            end
        end
    end

    // Start the oscillator at the release
    // The release is the rise of hold_n that enters tracking, the last
    // one. The first rising edge is placed so that the first feedback edge,
    // N periods later, lands START_PHASE_PS after the next reference edge.
    // The logic sees the release CLOCK_LEAD_PS late, so the first edges may
    // lie in its past, even before the release edge for a small start phase:
    // they are logged at once and only the feedback output, one reference
    // period away, is scheduled.
    initial begin
        wait (configured === 1'b1);
        forever begin
            @(posedge hold_n);
            #0.001;
            if (control.track === 1'b1) break;
        end
        edge_time = ref_time + REFERENCE_PS + START_PHASE_PS - DIVIDER_DELAY_PS - DIVIDE * period_of(p_dco);
        $fdisplay(log_file, "H %0.4f", ref_time);
        started = 1'b1;
        edge_count = 0;
        forever begin
            if (edge_time > $realtime) #(edge_time - $realtime);

            // Fix each period by the codes and p at the oscillator at its rising edge
            // Edge times add up in real numbers, so the 1 fs rounding of
            // each delay does not accumulate.
            period = period_of(p_dco);
            edge_count = edge_count + 1;
            $fdisplay(log_file, "D %0.4f %0d %0d", edge_time, fine_count(f_dco), p_dco);

            // Divide by N with 50% duty, one period ahead
            // div34 holds fb high and releases it high, so fb first falls
            // N/2 periods after the first edge and rises N periods after it.
            // Scheduling from the edge before leaves room for the bridge delay.
            if (edge_count % DIVIDE == 0) begin
                fb <= #(edge_time + period + FB_DELAY_PS - $realtime) 1'b1;
                fb_time = edge_time + period + DIVIDER_DELAY_PS;
                $fdisplay(log_file, "B %0.4f", fb_time);
            end
            if (edge_count % DIVIDE == DIVIDE / 2) begin
                fb <= #(edge_time + period + FB_DELAY_PS - $realtime) 1'b0;
            end

            // Count the prescaler on the first DCO edge and every fourth after it
            if (edge_count % 4 == 1) begin
                count_quarter(edge_time + DIVIDER_DELAY_PS, 2.0 * period);
            end
            edge_time = edge_time + period;
        end
    end

    // Stop on a restart of the sequence
    // The behavioural dividers are not held again once started, so a relock
    // after a loss of lock cannot be modelled and ends the run.
    always @(negedge hold_n) begin
        if (started === 1'b1) begin
            $fdisplay(log_file, "# error: hold_n fell at %0.4f ps, the sequence restarted", $realtime);
            $fflush(log_file);
            done = 1'b1;
        end
    end

    // Record each reference edge at the detector
    // The logic's clock lags the detector's by CLOCK_LEAD_PS.
    always @(posedge ref_clk) begin
        ref_time = $realtime - CLOCK_LEAD_PS;
    end

    // Log the decision and codes of the cycle
    // The detector has resolved by the falling edge, where early_sample takes
    // early, and the feedback edge nearest the reference edge has passed.
    always @(negedge ref_clk) begin
        if (configured === 1'b1 && hold_n === 1'b1) begin
            cycle = cycle + 1;
            phase_error = fb_time - ref_time;
            $fdisplay(log_file, "R %0d %0.4f %0.4f %0d %0d %0d %0d %0d %0d", cycle, ref_time, fb_time,
                      early, fine_integer, fine_count(f), p, c, locked);

            // Log the loop's state for the model to start from
            // The integrator is in fine codes with its six fraction bits, the
            // word is the one the dither has taken, and the edge count places
            // the prescaler against the oscillator's edges.
            $fdisplay(log_file, "S %0d %0.6f %0d %0d %0d %0d %0d %0d", cycle,
                      $itor(control.filter.integrator) / 64.0, control.filter.gear, control.filter.cycle,
                      control.dither.accumulator, control.dither.base, control.dither.fraction, edge_count);

            // Flag a long held lock to end the run early
            // The logic's own lock flag must be up too, so a run whose lock
            // detector never flags runs to its end.
            if (fine_integer < run_low) run_low = fine_integer;
            if (fine_integer > run_high) run_high = fine_integer;
            if (cycle > 0 && phase_error <= DONE_PHASE_PS && phase_error >= -DONE_PHASE_PS
                && run_high - run_low <= DONE_SPAN) begin
                held = held + 1;
            end else begin
                held = 0;
                run_low = fine_integer;
                run_high = fine_integer;
            end
            if (held >= DONE_CYCLES && cycle >= DONE_AFTER && locked === 1'b1) done = 1'b1;

            // Give up once any lock would begin past the limit
            if (cycle - held > GIVE_UP) done = 1'b1;
            $fflush(log_file);
        end
    end

endmodule
