// Loop control top
`timescale 1ps/1ps

module timbre_ctrl (
    input  logic        clk,
    input  logic        prescaler,
    input  logic        rst_n,
    input  logic        early,
    input  logic [3:0]  g,
    input  logic [4:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_enable,
    input  logic        read_enable,
    output logic [15:0] read_data,
    output logic [1:0]  r,
    output logic [5:0]  c,
    output logic [30:0] f,
    output logic        p,
    output logic        hold_n,
    output logic        div_sel,
    output logic        locked,
    output logic        alarm,
    output logic [3:0]  count_step
);

    logic [1:0]  reset_sync;
    logic        reset_n;
    logic        early_sample;

    // Register fields
    logic        enable;
    logic        n16;
    logic        restart;
    logic        manual;
    logic        auto_relock;
    logic [1:0]  manual_range;
    logic [5:0]  manual_coarse;
    logic [4:0]  manual_fine;
    logic [2:0]  ki_shift0;
    logic [2:0]  ki_shift1;
    logic [2:0]  ki_shift2;
    logic [4:0]  kf0;
    logic [4:0]  kf1;
    logic [4:0]  kf2;
    logic [8:0]  gear0_cycles;
    logic [8:0]  gear1_cycles;
    logic [3:0]  threshold;
    logic [3:0]  lock_span;
    logic [5:0]  run_limit;
    logic        clear_alarm;

    // Sequencer
    logic [3:0]  state;
    logic [4:0]  fine_preset;
    logic        load;
    logic        track;
    logic        counter_clear;
    logic        gate_start;
    logic        finder_start;
    logic        reset_request;
    logic        leaving;
    logic        finder_failed;

    // Counter and finder
    logic        gate_done;
    logic [11:0] gate_count;
    logic        window_done;
    logic [9:0]  window_count;
    logic        pick_done;
    logic        solve_done;
    logic        finder_error;
    logic        finder_busy;
    logic [1:0]  finder_range;
    logic [5:0]  finder_coarse;
    logic [4:0]  finder_fine;

    // Tracking
    logic [4:0]  fine_integer;
    logic [4:0]  base_code;
    logic [1:0]  update_gear;
    logic signed [6:0] dither_base;
    logic [5:0]  dither_fraction;
    logic        dither_clear;
    logic        handover;

    // Keep the last update's gear, which only testbenches read
    /* verilator lint_off UNUSEDSIGNAL */
    logic [1:0]  gear;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [2:0]  ki_shift;
    logic        coarse_up;
    logic        coarse_down;
    logic        coarse_limit;
    logic        detector_locked;
    logic        lost;
    logic        armed;
    logic [9:0]  last_count;
    logic [9:0]  alarm_count;

    // Release the reset on a rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign reset_n = reset_sync[1];

    // Sample the detector mid-cycle
    // The detector resolves within half a reference period, so the decision
    // of edge k is taken on the falling edge and used at edge k+1.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            early_sample <= 1'b0;
        end else begin
            early_sample <= early;
        end
    end

    timbre_regs registers (
        .clk           (clk),
        .reset_n       (reset_n),
        .address       (address),
        .write_data    (write_data),
        .write_enable  (write_enable),
        .read_enable   (read_enable),
        .read_data     (read_data),
        .state         (state),
        .locked        (locked),
        .lost          (lost),
        .finder_error  (finder_failed),
        .coarse_limit  (coarse_limit),
        .alarm         (alarm),
        .armed         (armed),
        .busy          (finder_busy),
        .range_code    (r),
        .coarse_code   (c),
        .fine_integer  (fine_integer),
        .fine_code     (base_code),
        .last_count    (last_count),
        .alarm_count   (alarm_count),
        .gate_count    (gate_count),
        .enable        (enable),
        .n16           (n16),
        .restart       (restart),
        .manual        (manual),
        .auto_relock   (auto_relock),
        .manual_range  (manual_range),
        .manual_coarse (manual_coarse),
        .manual_fine   (manual_fine),
        .ki_shift0     (ki_shift0),
        .ki_shift1     (ki_shift1),
        .ki_shift2     (ki_shift2),
        .kf0           (kf0),
        .kf1           (kf1),
        .kf2           (kf2),
        .gear0_cycles  (gear0_cycles),
        .gear1_cycles  (gear1_cycles),
        .threshold     (threshold),
        .lock_span     (lock_span),
        .run_limit     (run_limit),
        .clear_alarm   (clear_alarm)
    );

    timbre_seq sequencer (
        .clk           (clk),
        .reset_n       (reset_n),
        .enable        (enable),
        .n16           (n16),
        .manual        (manual),
        .auto_relock   (auto_relock),
        .restart       (restart),
        .manual_range  (manual_range),
        .manual_coarse (manual_coarse),
        .manual_fine   (manual_fine),
        .gate_done     (gate_done),
        .pick_done     (pick_done),
        .solve_done    (solve_done),
        .finder_error  (finder_error),
        .finder_range  (finder_range),
        .finder_coarse (finder_coarse),
        .finder_fine   (finder_fine),
        .coarse_up     (coarse_up),
        .coarse_down   (coarse_down),
        .lost          (lost),
        .state         (state),
        .r             (r),
        .c             (c),
        .fine_preset   (fine_preset),
        .hold_n        (hold_n),
        .div_sel       (div_sel),
        .load          (load),
        .track         (track),
        .counter_clear (counter_clear),
        .gate_start    (gate_start),
        .finder_start  (finder_start),
        .reset_request (reset_request),
        .leaving       (leaving),
        .error         (finder_failed)
    );

    timbre_counter counter (
        .clk           (clk),
        .reset_n       (reset_n),
        .g             (g),
        .clear         (counter_clear),
        .gate_start    (gate_start),
        .window_enable (track),
        .step          (count_step),
        .gate_done     (gate_done),
        .gate_count    (gate_count),
        .window_done   (window_done),
        .window_count  (window_count)
    );

    timbre_finder finder (
        .clk           (clk),
        .reset_n       (reset_n),
        .n16           (div_sel),
        .start         (finder_start),
        .count_valid   (gate_done),
        .count         (gate_count),
        .pick_done     (pick_done),
        .range         (finder_range),
        .solve_done    (solve_done),
        .coarse        (finder_coarse),
        .fine          (finder_fine),
        .error         (finder_error),
        .busy          (finder_busy)
    );

    timbre_pi filter (
        .clk             (clk),
        .reset_n         (reset_n),
        .load            (load),
        .track           (track),
        .hold_word       (leaving),
        .early           (early_sample),
        .recentre_up     (coarse_down),
        .recentre_down   (coarse_up),
        .fine_preset     (fine_preset),
        .ki_shift0       (ki_shift0),
        .ki_shift1       (ki_shift1),
        .ki_shift2       (ki_shift2),
        .kf0             (kf0),
        .kf1             (kf1),
        .kf2             (kf2),
        .gear0_cycles    (gear0_cycles),
        .gear1_cycles    (gear1_cycles),
        .dither_base     (dither_base),
        .dither_fraction (dither_fraction),
        .dither_clear    (dither_clear),
        .handover        (handover),
        .base_code       (base_code),
        .fine_integer    (fine_integer),
        .gear            (gear),
        .update_gear     (update_gear)
    );

    // Dither the fine code on the prescaler clock
    timbre_dither dither (
        .clk             (prescaler),
        .reset_n         (reset_n),
        .handover        (handover),
        .dither_base     (dither_base),
        .dither_fraction (dither_fraction),
        .dither_clear    (dither_clear),
        .f               (f)
    );

    // Drive p from the detector with no register
    assign p = track && !early;

    timbre_drift drift (
        .clk           (clk),
        .reset_n       (reset_n),
        .enable        (track),
        .clear         (counter_clear),
        .fine_integer  (fine_integer),
        .coarse        (c),
        .coarse_up     (coarse_up),
        .coarse_down   (coarse_down),
        .limit         (coarse_limit)
    );

    // Pick the integral shift of the update being judged
    // The gear register holds the last update's gear and lags by one cycle
    // at a gear change, so the run limit takes the gear of the update itself.
    always_comb begin
        case (update_gear)
            2'd0:    ki_shift = ki_shift0;
            2'd1:    ki_shift = ki_shift1;
            default: ki_shift = ki_shift2;
        endcase
    end

    timbre_lockdet lock_detector (
        .clk           (clk),
        .reset_n       (reset_n),
        .enable        (track),
        .clear         (counter_clear),
        .n16           (div_sel),
        .early         (early_sample),
        .fine_integer  (fine_integer),
        .ki_shift      (ki_shift),
        .window_done   (window_done),
        .window_count  (window_count),
        .lock_span     (lock_span),
        .run_limit     (run_limit),
        .locked        (detector_locked),
        .lost          (lost)
    );

    // Drop the lock on the edge that leaves tracking
    assign locked = detector_locked && track;

    timbre_monitor monitor (
        .clk           (clk),
        .reset_n       (reset_n),
        .arm           (locked && !armed),
        .disarm        (reset_request),
        .n16           (div_sel),
        .threshold     (threshold),
        .window_done   (window_done),
        .window_count  (window_count),
        .clear_alarm   (clear_alarm),
        .armed         (armed),
        .alarm         (alarm),
        .last_count    (last_count),
        .alarm_count   (alarm_count)
    );

endmodule
