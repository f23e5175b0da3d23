// Register block
`timescale 1ps/1ps

module timbre_regs (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [4:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_enable,
    input  logic        read_enable,
    output logic [15:0] read_data,

    // Status sources
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        lost,
    input  logic        finder_error,
    input  logic        coarse_limit,
    input  logic        alarm,
    input  logic        armed,
    input  logic        busy,
    input  logic [1:0]  range_code,
    input  logic [5:0]  coarse_code,
    input  logic [4:0]  fine_integer,
    input  logic [4:0]  fine_code,
    input  logic [9:0]  last_count,
    input  logic [9:0]  alarm_count,
    input  logic [11:0] gate_count,

    // Control fields
    output logic        enable,
    output logic        n16,
    output logic        restart,
    output logic        manual,
    output logic        auto_relock,
    output logic [1:0]  manual_range,
    output logic [5:0]  manual_coarse,
    output logic [4:0]  manual_fine,
    output logic [2:0]  ki_shift0,
    output logic [2:0]  ki_shift1,
    output logic [2:0]  ki_shift2,
    output logic [4:0]  kf0,
    output logic [4:0]  kf1,
    output logic [4:0]  kf2,
    output logic [8:0]  gear0_cycles,
    output logic [8:0]  gear1_cycles,
    output logic [3:0]  threshold,
    output logic [3:0]  lock_span,
    output logic [5:0]  run_limit,
    output logic        clear_alarm
);

    localparam logic [4:0] CONTROL     = 5'h00;
    localparam logic [4:0] MANUAL      = 5'h01;
    localparam logic [4:0] KI_SHIFTS   = 5'h02;
    localparam logic [4:0] KF          = 5'h03;
    localparam logic [4:0] GEAR0       = 5'h04;
    localparam logic [4:0] GEAR1       = 5'h05;
    localparam logic [4:0] THRESHOLDS  = 5'h06;
    localparam logic [4:0] STATUS      = 5'h08;
    localparam logic [4:0] CODES       = 5'h09;
    localparam logic [4:0] LAST_COUNT  = 5'h0A;
    localparam logic [4:0] ALARM_COUNT = 5'h0B;
    localparam logic [4:0] FINE_CODE   = 5'h0C;
    localparam logic [4:0] GATE_COUNT  = 5'h0D;

    // Fastest code the sequence visits
    localparam logic [1:0] CLAMP_RANGE  = 2'd3;
    localparam logic [5:0] CLAMP_COARSE = 6'd32;
    localparam logic [4:0] CLAMP_FINE   = 5'd16;

    // Gains the loop locks with, one field at a time
    localparam logic [2:0] SHIFT_HIGH  = 3'd6;
    localparam logic [2:0] SHIFT0_LOW  = 3'd1;
    localparam logic [2:0] SHIFT1_LOW  = 3'd2;
    localparam logic [2:0] SHIFT2_LOW  = 3'd4;
    localparam logic [4:0] KF0_LOW     = 5'd2;
    localparam logic [4:0] KF0_HIGH    = 5'd14;
    localparam logic [4:0] KF1_LOW     = 5'd1;
    localparam logic [4:0] KF1_HIGH    = 5'd13;

    // Lock detector settings the loop locks with, one field at a time
    localparam logic [3:0] SPAN_LOW    = 4'd1;
    localparam logic [5:0] RUN_LOW     = 6'd8;

    logic       lock_lost;
    logic       write_clamped;
    logic       clamped;
    logic       above_clamp;
    logic       unused_bit;
    logic [1:0] written_range;
    logic [5:0] written_coarse;
    logic [4:0] written_fine;
    logic [2:0] written_shift0;
    logic [2:0] written_shift1;
    logic [2:0] written_shift2;
    logic [2:0] kept_shift0;
    logic [2:0] kept_shift1;
    logic [2:0] kept_shift2;
    logic [4:0] written_kf0;
    logic [4:0] written_kf1;
    logic [4:0] kept_kf0;
    logic [4:0] kept_kf1;
    logic [3:0] written_span;
    logic [5:0] written_run;
    logic [3:0] kept_span;
    logic [5:0] kept_run;

    assign clear_alarm = read_enable && address == STATUS;

    // Ignore the spare bit of every written word
    assign unused_bit = write_data[15];

    // Clamp the manual code
    assign written_range = write_data[1:0];
    assign written_coarse = write_data[7:2];
    assign written_fine = write_data[12:8];
    assign above_clamp = written_range == CLAMP_RANGE
                         && (written_coarse > CLAMP_COARSE
                             || (written_coarse == CLAMP_COARSE && written_fine > CLAMP_FINE));

    // Clamp the gains
    // A ki shift of 7 stops the integrator, and the other clamped values
    // keep the loop from locking or holding lock at one corner or more.
    assign written_shift0 = write_data[2:0];
    assign written_shift1 = write_data[5:3];
    assign written_shift2 = write_data[8:6];
    assign kept_shift0 = (written_shift0 > SHIFT_HIGH) ? SHIFT_HIGH
                       : (written_shift0 < SHIFT0_LOW) ? SHIFT0_LOW : written_shift0;
    assign kept_shift1 = (written_shift1 > SHIFT_HIGH) ? SHIFT_HIGH
                       : (written_shift1 < SHIFT1_LOW) ? SHIFT1_LOW : written_shift1;
    assign kept_shift2 = (written_shift2 > SHIFT_HIGH) ? SHIFT_HIGH
                       : (written_shift2 < SHIFT2_LOW) ? SHIFT2_LOW : written_shift2;
    assign written_kf0 = write_data[4:0];
    assign written_kf1 = write_data[9:5];
    assign kept_kf0 = (written_kf0 > KF0_HIGH) ? KF0_HIGH
                    : (written_kf0 < KF0_LOW) ? KF0_LOW : written_kf0;
    assign kept_kf1 = (written_kf1 > KF1_HIGH) ? KF1_HIGH
                    : (written_kf1 < KF1_LOW) ? KF1_LOW : written_kf1;

    // Clamp the lock detector's span and run limit
    // Below these the loop locked late or never at the typical corner.
    assign written_span = write_data[7:4];
    assign written_run = write_data[13:8];
    assign kept_span = (written_span < SPAN_LOW) ? SPAN_LOW : written_span;
    assign kept_run = (written_run < RUN_LOW) ? RUN_LOW : written_run;

    // Flag a write that was clamped
    assign clamped = write_enable
                     && ((address == MANUAL && above_clamp)
                         || (address == KI_SHIFTS && {kept_shift2, kept_shift1, kept_shift0} != write_data[8:0])
                         || (address == KF && {kept_kf1, kept_kf0} != write_data[9:0])
                         || (address == THRESHOLDS && {kept_run, kept_span} != write_data[13:4]));

    // Write the control fields
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable <= 1'b1;
            n16 <= 1'b1;
            restart <= 1'b0;
            manual <= 1'b0;
            auto_relock <= 1'b1;
            manual_range <= 2'd0;
            manual_coarse <= 6'd32;
            manual_fine <= 5'd16;
            // Gear 0 at Ki 1/4 and kf 4 settles within its 100 updates at ss_hot's delays
            ki_shift0 <= 3'd2;
            ki_shift1 <= 3'd4;
            ki_shift2 <= 3'd5;
            kf0 <= 5'd4;
            kf1 <= 5'd1;
            kf2 <= 5'd0;
            gear0_cycles <= 9'd100;
            gear1_cycles <= 9'd200;
            threshold <= 4'd2;
            lock_span <= 4'd4;
            run_limit <= 6'd16;
        end else begin
            restart <= write_enable && address == CONTROL && write_data[2];
            if (write_enable) begin
                case (address)
                    CONTROL: begin
                        enable <= write_data[0];
                        n16 <= write_data[1];
                        manual <= write_data[3];
                        auto_relock <= write_data[4];
                    end
                    MANUAL: begin
                        manual_range <= written_range;
                        manual_coarse <= above_clamp ? CLAMP_COARSE : written_coarse;
                        manual_fine <= above_clamp ? CLAMP_FINE : written_fine;
                    end
                    KI_SHIFTS: begin
                        ki_shift0 <= kept_shift0;
                        ki_shift1 <= kept_shift1;
                        ki_shift2 <= kept_shift2;
                    end
                    KF: begin
                        kf0 <= kept_kf0;
                        kf1 <= kept_kf1;
                        kf2 <= write_data[14:10];
                    end
                    GEAR0: gear0_cycles <= write_data[8:0];
                    GEAR1: gear1_cycles <= write_data[8:0];
                    THRESHOLDS: begin
                        threshold <= write_data[3:0];
                        lock_span <= kept_span;
                        run_limit <= kept_run;
                    end
                    default: begin
                    end
                endcase
            end
        end
    end

    // Hold a loss of lock until read
    // A loss in the same cycle as the read strobe wins, so no event is dropped.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            lock_lost <= 1'b0;
        end else if (lost) begin
            lock_lost <= 1'b1;
        end else if (clear_alarm) begin
            lock_lost <= 1'b0;
        end
    end

    // Hold a clamped write until read
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            write_clamped <= 1'b0;
        end else if (clamped) begin
            write_clamped <= 1'b1;
        end else if (clear_alarm) begin
            write_clamped <= 1'b0;
        end
    end

    // Read any address
    always_comb begin
        case (address)
            CONTROL:     read_data = {11'd0, auto_relock, manual, restart, n16, enable};
            MANUAL:      read_data = {3'd0, manual_fine, manual_coarse, manual_range};
            KI_SHIFTS:   read_data = {7'd0, ki_shift2, ki_shift1, ki_shift0};
            KF:          read_data = {1'b0, kf2, kf1, kf0};
            GEAR0:       read_data = {7'd0, gear0_cycles};
            GEAR1:       read_data = {7'd0, gear1_cycles};
            THRESHOLDS:  read_data = {2'd0, run_limit, lock_span, threshold};
            STATUS:      read_data = {4'd0, write_clamped, busy, armed, alarm, coarse_limit,
                                      finder_error, lock_lost, locked, state};
            CODES:       read_data = {3'd0, fine_integer, coarse_code, range_code};
            LAST_COUNT:  read_data = {6'd0, last_count};
            ALARM_COUNT: read_data = {6'd0, alarm_count};
            FINE_CODE:   read_data = {11'd0, fine_code};
            GATE_COUNT:  read_data = {4'd0, gate_count};
            default:     read_data = 16'd0;
        endcase
    end

endmodule
