"""Ten reference cycles on transistors"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
from measure import (average_power, count_errors, counter_errors, crossings, divider_counts,  # noqa: E402
                     gray_arrivals, levels, phase_errors, tie_peak_to_peak, wrong_signs)

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "decks" / "tran_cycles.sp"
RAW = "tran_cycles.raw"
STEPS = "tran_steps.txt"
CODES = "tran_codes.txt"
COUNT_BITS = ("v(g0_in)", "v(g1_in)", "v(g2_in)", "v(g3_in)")

DIVIDE = 16
CYCLES = 10
REFERENCE_PS = 4000.0
EDGE_PS = 20.0
TARGET_GHZ = 4.0

# Limit the step to 3 ps, 1.8 ps on the fast process
# The run stops with a too-small timestep at 4 ps and above at tt. On the ff
# process it stopped at 3 ps where the enable starts the ring, and at 2 ps
# where a falling reference ramp starts.
MAX_STEP_PS = 3.0
FAST_PROCESS_STEP_PS = 1.8

# Clock the logic every 150 ps until the release
# The logic only counts these edges, and the short cycles save about 54 ns
# of transistor time in each of the two runs. hold_n follows its edge by
# 26 ps at tt (wires 2), well inside the half cycle check_release allows.
# The cycle after the release is a full reference period.
FAST_PS = 150.0
RESET_PS = 1.5 * FAST_PS
RELEASE_LIMIT = 40

# Give the preset word time to cross on the prescaler clock
# The cycles from the edge that toggles handover in HOLD to the edge that
# holds the dividers again last this long together. The dither takes the
# word on the second prescaler edge after the toggle, which comes 2 ns after
# it at most near 4 GHz, and the fine code then reaches the DCO 1 ns or more
# before the release.
CROSS_PS = 2500.0

# hold_n rises for the finder's first gate, on entering HOLD and at the release
HOLD_RISES = 3
RELEASE_MARGIN = 8

# Pre-run: longest wait for the first feedback edge after its reference edge
PRERUN_LIMIT_PS = 800.0

# Read p this long after the reference edge whose decision it carries
# p follows the detector with no register, and the model takes 150 ps from
# the reference edge to p at the DCO. The run ends 250 ps after the last
# judged reference edge.
SAMPLE_PS = 150.0
END_PS = 250.0

# Counter check: read count_step this long after each logic clock edge, and
# judge from this many cycles before the release, while the dividers are held
STEP_READ_PS = 10.0
COUNTER_BEFORE = 4

# Logic clock edges to count_step: two synchroniser flops, then the
# registered difference (rtl/timbre_counter.sv)
COUNTER_LATENCY = 2

# Pair a logged logic edge with the clock pin's crossing within this time
PAIR_PS = 10.0

# Tracking gains, as after the gears: Ki = 1/32, no acquisition term
# The gains go to gear 2 and both gear lengths to 0, so the run tracks in
# the final gear from its first update. Gears 0 and 1 may not take kf 0 (the
# register block clamps gear 0's kf to 2 to 14 and gear 1's to 1 to 13), so
# they keep in-range words that no update reads.
KI_SHIFT = 5
KF = 0
KF_UNUSED = 2

# Logic wrapper for d_cosim
# The Icarus bridge passes 32 bits of a port at most, so the outputs leave in
# two halves. The deck lists both MSB first, high half first, and the input
# as {clock, prescaler, early, g3, g2, g1, g0}.
LOGIC = """// Ten-cycle run logic
`timescale 1ps/1fs

module tran_logic (
    input  logic [6:0]  in_bits,
    output logic [20:0] out_high,
    output logic [20:0] out_low
);

    `include "tran_config.vh"

    localparam logic [4:0] CONTROL = 5'h00;
    localparam logic [4:0] MANUAL = 5'h01;
    localparam logic [4:0] KI_SHIFTS = 5'h02;
    localparam logic [4:0] KF_GAINS = 5'h03;
    localparam logic [4:0] GEAR0 = 5'h04;
    localparam logic [4:0] GEAR1 = 5'h05;
    localparam logic [4:0] CODES = 5'h09;
    localparam integer WRITES = 6;

    logic        clock;
    logic        rst_n;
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

    assign clock = in_bits[6];
    assign {out_high, out_low} = {r, c, f, p, hold_n, div_sel};

    // Hold reset over the first reference edge
    initial begin
        rst_n = 1'b0;
        #(RESET_PS) rst_n = 1'b1;
    end

    timbre_ctrl control (
        .clk          (clock),
        .prescaler    (in_bits[5]),
        .rst_n        (rst_n),
        .early        (in_bits[4]),
        .g            (in_bits[3:0]),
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

    // Write the manual mode, codes and tracking gains
    // The first write lands on the first edge after the reset synchroniser
    // lets go. That edge also starts the finder's first measurement, so the
    // dividers run for one cycle before the manual mode restarts the sequence.
    logic [4:0]  write_address [0:WRITES-1];
    logic [15:0] write_word [0:WRITES-1];
    integer      write_index;

    initial begin
        write_address[0] = CONTROL;
        write_word[0] = {11'd0, 1'b1, 1'b1, 1'b0, DIVIDE == 16, 1'b1};
        write_address[1] = MANUAL;
        write_word[1] = {3'd0, FINE_PRESET, COARSE_PRESET, RANGE_PRESET};
        write_address[2] = KI_SHIFTS;
        write_word[2] = {7'd0, KI_SHIFT, KI_SHIFT, KI_SHIFT};
        write_address[3] = KF_GAINS;
        write_word[3] = {1'b0, KF, KF_UNUSED, KF_UNUSED};
        write_address[4] = GEAR0;
        write_word[4] = 16'd0;
        write_address[5] = GEAR1;
        write_word[5] = 16'd0;
        address = CODES;
        write_data = 16'd0;
        write_enable = 1'b0;
        @(posedge rst_n);
        repeat (2) @(posedge clock);
        for (write_index = 0; write_index < WRITES; write_index = write_index + 1) begin
            @(negedge clock);
            address = write_address[write_index];
            write_data = write_word[write_index];
            write_enable = 1'b1;
        end
        @(negedge clock);
        address = CODES;
        write_data = 16'd0;
        write_enable = 1'b0;
    end

    // Log each cycle's count step with its rising edge
    // The step is read a little after the edge, so the last edge of the run
    // is logged too.
    integer step_file;
    real    edge_time;

    initial begin
        step_file = $fopen("tran_steps.txt", "w");
        $fdisplay(step_file, "# count_step after each rising edge of the logic clock");
    end

    always @(posedge clock) begin
        edge_time = $realtime;
        #(STEP_READ_PS);
        $fdisplay(step_file, "S %0.4f %b", edge_time, count_step);
        $fflush(step_file);
    end

    // Log the fine code and p on each change
    // The thermometer's bits change one by one within a time step, so the
    // log waits 1 fs and writes a line only when the code or p has moved.
    integer code_file;
    integer fine_now;
    integer fine_logged = -1;
    logic   p_logged = 1'bx;

    function automatic integer fine_count(input logic [30:0] code);
        integer i;
        fine_count = 0;
        for (i = 0; i < 31; i = i + 1) begin
            if (code[i] === 1'b1) fine_count = fine_count + 1;
        end
    endfunction

    initial begin
        code_file = $fopen("tran_codes.txt", "w");
        $fdisplay(code_file, "# fine code and p of the logic at each change");
    end

    always @(f or p) begin
        #0.001;
        fine_now = fine_count(f);
        if (fine_now != fine_logged || p !== p_logged) begin
            $fdisplay(code_file, "C %0.4f %0d %b", $realtime, fine_now, p);
            $fflush(code_file);
            fine_logged = fine_now;
            p_logged = p;
        end
    end

endmodule

// Find the reference edges that move hold_n and handover
module tran_release;

    `include "tran_config.vh"

    logic        clock = 1'b0;
    logic [20:0] out_high;
    logic [20:0] out_low;
    logic        released = 1'b0;
    logic        handover = 1'b0;
    integer      count = 0;

    tran_logic logic_top (.in_bits({clock, 6'd0}), .out_high(out_high), .out_low(out_low));

    // Print each rise and fall of hold_n and each toggle of handover
    // The last rise is the release. The toggle in HOLD starts the preset's
    // crossing, which the prescaler must clock before hold_n falls.
    initial begin
        #(FAST_PS);
        repeat (RELEASE_LIMIT) begin
            clock = 1'b1;
            count = count + 1;
            #1;
            if (out_low[1] === 1'b1 && !released) begin
                $display("hold_rise = %0d", count);
            end
            if (out_low[1] === 1'b0 && released) begin
                $display("hold_fall = %0d", count);
            end
            if (logic_top.control.handover !== handover) begin
                $display("handover = %0d", count);
            end
            released = out_low[1] === 1'b1;
            handover = logic_top.control.handover;
            #(FAST_PS / 2 - 1) clock = 1'b0;
            #(FAST_PS / 2);
        end
        $finish;
    end

endmodule
"""


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Hold:
    """Reference edges, counted from 1, that move hold_n and handover before the release.

    release is the last rise of hold_n, toggle the last handover toggle
    before it (the preset word in HOLD) and fall the edge after the toggle
    on which hold_n falls. toggle and fall are None when the preset word
    is the reset word, which has nothing to cross.
    """

    release: int
    toggle: int = None
    fall: int = None

    @property
    def crossing(self):
        return None if self.toggle is None else (self.toggle, self.fall)


def report(message):
    print(message, file=sys.stderr, flush=True)


def config_text(codes):
    """Return tran_config.vh for the logic wrapper."""
    range_code, coarse, fine = codes
    if not (0 <= range_code <= 3 and 0 <= coarse <= 63 and 0 <= fine <= 31):
        raise RunError(f"codes out of range: range {range_code}, coarse {coarse}, fine {fine}")
    lines = ["// Ten-cycle run configuration, written by bench/transistor_run.py",
             f"localparam integer DIVIDE = {DIVIDE};",
             f"localparam logic [1:0] RANGE_PRESET = 2'd{range_code};",
             f"localparam logic [5:0] COARSE_PRESET = 6'd{coarse};",
             f"localparam logic [4:0] FINE_PRESET = 5'd{fine};",
             f"localparam logic [2:0] KI_SHIFT = 3'd{KI_SHIFT};",
             f"localparam logic [4:0] KF = 5'd{KF};",
             f"localparam logic [4:0] KF_UNUSED = 5'd{KF_UNUSED};",
             f"localparam integer RESET_PS = {RESET_PS:.0f};",
             f"localparam integer FAST_PS = {FAST_PS:.0f};",
             f"localparam integer RELEASE_LIMIT = {RELEASE_LIMIT};",
             f"localparam integer STEP_READ_PS = {STEP_READ_PS:.0f};"]
    return "\n".join(lines) + "\n"


def build_logic(folder, codes):
    """Compile the logic for d_cosim and return the edges of its hold sequence (Hold)."""
    folder = Path(folder)
    (folder / "tran_config.vh").write_text(config_text(codes))
    (folder / "tran_logic.sv").write_text(LOGIC)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RunError("rtl/ holds no SystemVerilog")

    # Compile the run's logic and the release probe
    for top, output in (("tran_logic", "tran_logic.vvp"), ("tran_release", "tran_release.vvp")):
        result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", output,
                                 "tran_logic.sv", *sources], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise RunError(f"iverilog failed on {top}:\n{result.stderr}")

    # Count edges to the release, the last rise of hold_n
    result = subprocess.run(["vvp", "-n", "tran_release.vvp"], cwd=folder, capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise RunError(f"the release probe failed:\n{result.stdout}{result.stderr}")
    return hold_sequence(result.stdout)


def hold_sequence(text):
    """Return the Hold edges from the release probe's output.

    The dividers must run from the preset's toggle until hold_n falls, so
    that the prescaler clocks the preset word across before the release.
    """
    rises = [int(value) for value in re.findall(r"hold_rise = (\d+)", text)]
    falls = [int(value) for value in re.findall(r"hold_fall = (\d+)", text)]
    toggles = [int(value) for value in re.findall(r"handover = (\d+)", text)]
    if not rises:
        raise RunError(f"the logic never released the dividers:\n{text}")
    if len(rises) > HOLD_RISES or rises[-1] > RELEASE_LIMIT - RELEASE_MARGIN:
        raise RunError(f"hold_n rose on edges {rises}, at most {HOLD_RISES} times and by edge "
                       f"{RELEASE_LIMIT - RELEASE_MARGIN} expected")
    release = rises[-1]

    # Find the preset's toggle and the hold that follows it
    toggles = [edge for edge in toggles if edge < release]
    if not toggles:
        return Hold(release=release)
    toggle = toggles[-1]
    high = [rise for rise in rises[:-1] if rise <= toggle]
    if not high or any(high[-1] < fall <= toggle for fall in falls):
        raise RunError(f"handover toggled on edge {toggle} with the dividers held (hold_n rose on {rises}, "
                       f"fell on {falls})")
    after = [edge for edge in falls if toggle < edge < release]
    if not after or any(toggle < rise < after[0] for rise in rises):
        raise RunError(f"hold_n did not fall between the toggle on edge {toggle} and the release on edge "
                       f"{release} (falls {falls})")
    return Hold(release=release, toggle=toggle, fall=after[0])


def reference_edges(release, shift_ps, count, crossing=None):
    """Return the rising reference edges in ps: FAST_PS apart to the release, then 250 MHz.

    Edge `release` (counted from 1) raises hold_n. Every later edge moves by
    shift_ps, which aligns the first feedback edge with edge release + 1.
    crossing is (toggle, fall): the cycles from edge toggle to edge fall
    then last CROSS_PS together, so the prescaler clocks the preset across.
    """
    periods = np.full(release, FAST_PS)
    if crossing is not None:
        toggle, fall = crossing
        if not 1 <= toggle < fall <= release:
            raise RunError(f"crossing cycles from edge {toggle} to {fall} lie outside the {release} before the release")
        periods[toggle:fall] = max(FAST_PS, CROSS_PS / (fall - toggle))
    fast = np.cumsum(periods)
    slow = fast[-1] + shift_ps + REFERENCE_PS * np.arange(1, count - release + 1)
    return np.concatenate((fast, slow))


def stimulus_text(edges, stop_ps, label, step_ps=MAX_STEP_PS, stop_level=None, stop_after_ps=0.0):
    """Return stimulus.spice: reference source, run length and the pre-run's stop.

    With a stop level the run ends at the first time point after
    stop_after_ps where fb and ref_clk both stand above it, else at stop_ps.
    """
    half = 0.5 * EDGE_PS
    periods = np.diff(np.append(edges, edges[-1] + REFERENCE_PS))
    points = ["0 0"]
    for time, period in zip(edges, periods):
        fall = time + 0.5 * period
        points += [f"{(time - half) * 1e-12:.6e} 0", f"{(time + half) * 1e-12:.6e} {{vdd}}",
                   f"{(fall - half) * 1e-12:.6e} {{vdd}}", f"{(fall + half) * 1e-12:.6e} 0"]
    lines = [f"* Ten-cycle run stimulus ({label}), written by bench/transistor_run.py",
             "Vref ref_src 0 pwl("] + ["+ " + point for point in points] + [
             "+ )",
             f".csparam stop_time={stop_ps * 1e-12:.6e}",
             f".csparam max_step={step_ps * 1e-12:.6e}",
             f".csparam stop_on_feedback={0 if stop_level is None else 1}",
             f".csparam stop_level={0.0 if stop_level is None else stop_level:.6g}",
             f".csparam stop_after={stop_after_ps * 1e-12:.6e}"]
    return "\n".join(lines) + "\n"


def run_deck(folder, timeout, expect=("tran",)):
    """Run the deck, passing the Icarus bridge's time reversal message alone.

    A rejected time step after the logic has advanced makes the bridge print
    "Error: time reversal", and the bridge then waits for SPICE to catch up.
    spice.run fails on any "Error:", so the log is read again here and every
    other failure still stops the run.
    """
    try:
        return spice.run(DECK, folder, timeout=timeout, expect=expect)
    except spice.SimulationError as error:
        log = Path(folder) / (DECK.stem + ".log")
        if not log.exists():
            raise
        text = log.read_text()
        cleaned = re.sub(r"Error: time reversal \([^)]*\) in Icarus Shim VPI!", "", text)
        count = len(re.findall(r"time reversal", text))
        finished = re.search(r"Total analysis time", cleaned) or not expect
        bad = spice.failures(cleaned)
        if count == 0 or bad or not finished:
            raise error
        report(f"transistor run: the logic bridge stepped back {count} times, see {log}")
        return text


def simulate(folder, edges, stop_ps, label, timeout, step_ps=MAX_STEP_PS, stop_level=None, stop_after_ps=0.0):
    """Run the deck once in the folder and return its waveforms.

    With a stop level the run may end before stop_ps (stimulus_text), so its
    log shows the stop in place of an analysis time.
    """
    folder = Path(folder)
    (folder / "stimulus.spice").write_text(stimulus_text(edges, stop_ps, label, step_ps, stop_level, stop_after_ps))
    (folder / RAW).unlink(missing_ok=True)
    (folder / STEPS).unlink(missing_ok=True)
    (folder / CODES).unlink(missing_ok=True)
    report(f"transistor run: {label} to {stop_ps / 1000:.1f} ns at most, step {step_ps:g} ps at most")
    run_deck(folder, timeout, expect=("tran",) if stop_level is None else ())
    if not (folder / RAW).exists():
        raise spice.SimulationError(f"{DECK.name}: no waveforms written, see {folder}")
    waves = spice.read_raw_ascii(folder / RAW)
    missing = [name for name in ("time", "v(ref_clk)", "v(fb)", "v(xtop.tap)", "v(p)", "v(ph0)",
                                 "v(hold_n)", "i(vanalog)", "v(quarter)", "v(clock_in)", *COUNT_BITS)
               if name not in waves]
    if missing:
        raise spice.SimulationError(f"{RAW} lacks {', '.join(missing)}")
    return waves


def clock_edges(waves, name, vdd):
    return crossings(waves["time"], waves[name], vdd / 2)


def check_release(waves, edges, release, vdd):
    """Check that hold_n last rose in the cycle of the expected reference edge and stayed high."""
    rise = crossings(waves["time"], waves["v(hold_n)"], vdd / 2)
    fall = crossings(waves["time"], waves["v(hold_n)"], vdd / 2, rising=False)
    if not 1 <= rise.size <= HOLD_RISES:
        raise RunError(f"hold_n rose {rise.size} times, once to {HOLD_RISES} times expected")
    if np.any(fall > rise[-1]):
        raise RunError("hold_n fell after the release")
    clock = clock_edges(waves, "v(ref_clk)", vdd)
    before = clock[clock < rise[-1]]
    if before.size != release or rise[-1] - before[-1] > FAST_PS / 2:
        raise RunError(f"hold_n rose after reference edge {before.size}, edge {release} expected")
    return rise[-1]


def first_phase(waves, release, vdd):
    """Return the first feedback edge after the release minus reference edge release + 1, in ps.

    The dividers also run while the preset crosses, so fb may rise before the release too.
    """
    clock = clock_edges(waves, "v(ref_clk)", vdd)
    feedback = clock_edges(waves, "v(fb)", vdd)
    if clock.size < release + 1:
        raise RunError("the pre-run shows no reference edge after the release")
    feedback = feedback[feedback > clock[release - 1]]
    if feedback.size < 1:
        raise RunError("the pre-run shows no feedback edge after the release")
    return 1e12 * (feedback[0] - clock[release])


def analyse(waves, release, vdd, offset_ps, window_ps):
    """Return the ten-cycle figures from the main run's waveforms."""
    time = waves["time"]
    clock = clock_edges(waves, "v(ref_clk)", vdd)
    feedback = clock_edges(waves, "v(fb)", vdd)
    oscillator = clock_edges(waves, "v(xtop.tap)", vdd)
    if clock.size < release + CYCLES + 1:
        raise RunError(f"the run holds {clock.size} reference edges, {release + CYCLES + 1} needed")

    # Judge reference edges release + 1 to release + 10
    judged = clock[release:release + CYCLES + 1]
    errors = phase_errors(judged, feedback)

    # Count oscillator edges between feedback edges
    nearest = np.array([feedback[np.argmin(np.abs(feedback - edge))] for edge in judged])
    counts = divider_counts(oscillator, nearest)

    # Read the correction that follows each decision
    # p follows the detector's decision of edge k just after edge k.
    applied = levels(time, waves["v(p)"], judged[:-1] + SAMPLE_PS * 1e-12, vdd / 2)
    wrong = wrong_signs(1e12 * errors[:CYCLES], applied.astype(int), offset_ps, window_ps)

    # Power and TIE over the ten cycles
    start, stop = judged[0], judged[-1]
    power = average_power(time, waves["i(vanalog)"], vdd, start, stop)
    phase = clock_edges(waves, "v(ph0)", vdd)
    phase = phase[(phase >= start) & (phase < stop)]
    tie = tie_peak_to_peak(phase, (stop - start) / (CYCLES * DIVIDE))

    return {
        "tran_count_errors": count_errors(counts, DIVIDE),
        "tran_wrong_sign": wrong,
        "tran_power_mw": 1e3 * power,
        "tran_tie_pp_ps": 1e12 * tie,
        "tran_first_phase_ps": 1e12 * errors[0],
        "tran_phase_min_ps": 1e12 * float(np.min(errors)),
        "tran_phase_max_ps": 1e12 * float(np.max(errors)),
        "tran_counts": counts,
        "tran_phase_errors_ps": 1e12 * errors,
        "tran_corrections": applied.astype(int),
    }


def read_steps(path):
    """Read the logic's count steps: (edge time in s, step) a logic clock edge."""
    path = Path(path)
    if not path.exists():
        raise RunError(f"{path}: no count steps from the logic")
    times, steps = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3 or words[0] != "S" or not re.fullmatch(r"[01]{4}", words[2]):
            raise RunError(f"{path}:{number}: garbled or unknown count step '{line.strip()}'")
        try:
            times.append(float(words[1]) * 1e-12)
        except ValueError as error:
            raise RunError(f"{path}:{number}: garbled time '{line.strip()}'") from error
        steps.append(int(words[2], 2))
    if not steps:
        raise RunError(f"{path}: no count steps logged")
    return np.array(times), np.array(steps, dtype=int)


def read_codes(path):
    """Read the logic's fine code and p log: (time in s, fine code, p) at each change."""
    path = Path(path)
    if not path.exists():
        raise RunError(f"{path}: no fine code and p log from the logic")
    times, fines, values = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4 or words[0] != "C" or not re.fullmatch(r"\d+", words[2]) or words[3] not in "01":
            raise RunError(f"{path}:{number}: garbled or unknown code line '{line.strip()}'")
        try:
            times.append(float(words[1]) * 1e-12)
        except ValueError as error:
            raise RunError(f"{path}:{number}: garbled time '{line.strip()}'") from error
        if int(words[2]) > 31:
            raise RunError(f"{path}:{number}: fine code {words[2]} outside the bank")
        fines.append(int(words[2]))
        values.append(int(words[3]))
    if not times:
        raise RunError(f"{path}: no codes logged")
    if np.any(np.diff(times) < 0):
        raise RunError(f"{path}: times go backwards")
    return np.array(times), np.array(fines, dtype=int), np.array(values, dtype=int)


def check_crossing(waves, code_times, fines, release, fine_preset, vdd):
    """Check that the preset crossed into the prescaler domain by the release.

    The logic's fine code at its release edge (its clock pin's crossing)
    must be the preset. Returns the time of that edge in s.
    """
    instants = crossings(waves["time"], waves["v(clock_in)"], vdd / 2)
    if instants.size < release:
        raise RunError(f"the logic's clock pin shows {instants.size} edges, the release is edge {release}")
    at_release = np.searchsorted(code_times, instants[release - 1], side="right") - 1
    if at_release < 0 or fines[at_release] != fine_preset:
        seen = "none" if at_release < 0 else str(fines[at_release])
        raise RunError(f"the preset fine code {fine_preset} had not crossed by the release: the logic drove "
                       f"fine {seen} at its release edge")
    return instants[release - 1]


def code_figures(waves, code_times, fines, judged, vdd):
    """Return the fine code and p figures from the logic's log and the waveform.

    Each judged cycle's fine codes are weighted by their time, and p's delay
    runs from a reference edge to p's crossing at the analog top, for every
    judged edge after which p moves.
    """
    time = waves["time"]

    # Weigh each judged cycle's fine codes by their time
    means = []
    for start, stop in zip(judged[:-1], judged[1:]):
        inside = (code_times > start) & (code_times < stop)
        points = np.concatenate(([start], code_times[inside], [stop]))
        first = np.searchsorted(code_times, start, side="right") - 1
        codes = np.concatenate(([fines[max(first, 0)]], fines[inside]))
        means.append(float(np.sum(codes * np.diff(points)) / (stop - start)))

    # Count the fine code's changes over the judged cycles
    first = max(np.searchsorted(code_times, judged[0], side="right") - 1, 0)
    window = (code_times > judged[0]) & (code_times < judged[-1])
    codes = np.concatenate(([fines[first]], fines[window]))
    changes = int(np.count_nonzero(np.diff(codes)))

    # Time p from each judged reference edge it follows
    moves = np.sort(np.concatenate((crossings(time, waves["v(p)"], vdd / 2),
                                    crossings(time, waves["v(p)"], vdd / 2, rising=False))))
    delays = []
    for start, stop in zip(judged[:-1], judged[1:]):
        after = moves[(moves > start) & (moves < stop)]
        if after.size:
            delays.append(after[0] - start)
    return {
        "tran_fine_mean": np.array(means),
        "tran_fine_changes": changes,
        "tran_p_delay_ps": 1e12 * max(delays) if delays else float("nan"),
        "tran_p_moves": len(delays),
    }


def counter_figures(waves, step_times, steps, release, vdd, tolerance_s):
    """Return the counter figures: count_step against the prescaler edges on the waveform.

    The logic's sampling instants are the crossings of its clock pin, and a
    prescaler edge reaches it when the first count bit moves at its pins.
    Intervals are judged from COUNTER_BEFORE cycles before the release to
    the last one whose step the run logged. Each bridge turns a crossing into
    an event up to one time step late, so an arrival within tolerance_s (one
    step) of a sampling instant may count on either side.
    """
    time = waves["time"]
    instants = crossings(time, waves["v(clock_in)"], vdd / 2)
    prescaler = crossings(time, waves["v(quarter)"], vdd / 2)
    bits = [crossings(time, waves[name], vdd / 2, rising=rising) for name in COUNT_BITS
            for rising in (True, False)]
    arrivals, missed = gray_arrivals(prescaler, np.concatenate(bits))

    # Pair each clock pin crossing with the logic's logged edge
    # Only the run's last edge may go unlogged, when the run ends first.
    first = release - 1 - COUNTER_BEFORE
    if first < 1:
        raise RunError(f"the counter check would start at logic clock edge {first}")
    paired = []
    for instant in instants[first:]:
        match = np.nonzero(np.abs(step_times - instant) <= PAIR_PS * 1e-12)[0]
        if match.size != 1:
            break
        paired.append(match[0])
    if len(paired) < instants.size - first - 1 or len(paired) <= COUNTER_LATENCY + COUNTER_BEFORE + 1:
        raise RunError(f"the logic logged {len(paired)} count steps for {instants.size - first} logic clock edges")
    judged_instants = instants[first:first + len(paired)]
    judged_steps = steps[paired]

    # Compare after the synchroniser's latency
    errors = counter_errors(judged_instants, arrivals, judged_steps, COUNTER_LATENCY, tolerance_s)
    expected = np.diff(np.searchsorted(arrivals, judged_instants, side="right"))
    close = int(np.count_nonzero(np.min(np.abs(arrivals[:, None] - judged_instants[None, :]), axis=1)
                                 <= tolerance_s))
    return {
        "tran_counter_errors": len(errors),
        "tran_counter_cycles": judged_instants.size - 1 - COUNTER_LATENCY,
        "tran_counter_missed": missed,
        "tran_counter_close": close,
        "tran_counter_expected": expected[:expected.size - COUNTER_LATENCY],
        "tran_counter_read": judged_steps[1 + COUNTER_LATENCY:],
        "tran_counter_wrong": np.array(errors, dtype=int) - COUNTER_BEFORE,
    }


def count_devices(texts, top):
    """Return the transistor instances under a subcircuit, expanded through its children."""
    children = {}
    current = None
    for text in texts:
        text = re.sub(r"\n\+", " ", text)
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                children[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] in "nx":
                children[current].append(words)

    # Expand each instance down to its devices
    def count(name):
        if name not in children:
            raise RunError(f"no subcircuit {name} among the cells")
        total = 0
        for words in children[name]:
            if words[0][0].lower() == "n":
                total += 1
            else:
                total += count([word for word in words[1:] if "=" not in word][-1].lower())
        return total

    return count(top.lower())


def prepare(folder, corner_name, wires):
    """Write header, cells and .spiceinit into the folder and return vdd and the step limit.

    The header is signoff's own under signoff unless a corner is named, and
    wires scales every wire load (the layout stand-in).
    """
    folder = Path(folder)
    corner = spice.corners()[corner_name] if corner_name else None
    text = spice.write_header(folder, wires, corner).read_text()
    spice.write_cells(folder)
    spice.write_spiceinit(folder)
    match = re.search(rf"vdd\s*=\s*({spice.NUMBER})", text)
    if match is None:
        raise RunError("header gives no vdd")
    step = FAST_PROCESS_STEP_PS if re.search(r"7nm_FF\.pm", text, re.IGNORECASE) else MAX_STEP_PS
    return float(match.group(1)), step


def detector_figures(corner_name, folder, wires):
    """Return the detector's offset and resolve window in ps, from its own bench."""
    import detector

    figures = detector.measure(corner_name, Path(folder) / "detector", wires=wires)
    return figures["bbpd_offset_rise_ps"], figures["bbpd_resolve_window_ps"]


def lock_codes(corner_name, folder, wires):
    """Return (range, coarse, fine) nearest 4.0 GHz: the finder logic's codes, fine from the DCO bench."""
    import dco
    import finder_codes

    folder = Path(folder)

    # Measure one code at a time, so the run holds one ngspice process
    def frequency(code):
        return dco.measure([code], corner_name, wires=wires, folder=folder / "dco")[0]

    # Let the finder logic solve the range and coarse code
    mids = [frequency((band, 32, 16, 0)) for band in range(4)]
    solved = finder_codes.find_codes(folder / "finder", mids,
                                     lambda bands: [frequency((band, 63, 16, 0)) for band in bands], (DIVIDE,))
    band, coarse, fine = (solved[DIVIDE][name] for name in ("range", "coarse", "fine"))

    # Interpolate the fine code in period between two measured codes
    other = fine - 8 if fine >= 8 else fine + 8
    low, high = frequency((band, coarse, fine, 0)), frequency((band, coarse, other, 0))
    slope = (1.0 / high - 1.0 / low) / (other - fine)
    exact = fine + (1.0 / TARGET_GHZ - 1.0 / low) / slope
    report(f"transistor run: 4.0 GHz at range {band}, coarse {coarse}, fine {exact:.2f}")
    if not -0.5 <= exact <= 31.5:
        raise RunError(f"4.0 GHz lies outside the fine bank at coarse {coarse} (fine {exact:.1f})")
    return band, coarse, int(round(min(31.0, max(0.0, exact))))


def run(folder, corner_name=None, codes=None, detector=None, timeout=None, step_ps=None, *, wires):
    """Run ten reference cycles on transistors started in lock and return the figures.

    codes is (range, coarse, fine) for 4.0 GHz, measured by the DCO bench when
    None. detector is (offset, resolve window) in ps, measured by the detector
    bench when None, or a function returning them, called once the runs are
    done. wires scales every wire load (the layout stand-in).
    """
    folder = Path(folder)
    cpu_start = spice.cpu_seconds()
    label = corner_name or os.environ.get("SIGNOFF_CORNER", "tt")
    vdd, step = prepare(folder, corner_name, wires)
    step = step_ps or step

    # Gather codes and the detector's dead zone
    if codes is None:
        codes = lock_codes(corner_name, folder, wires)
    if detector is None:
        detector = detector_figures(corner_name, folder, wires)
    texts = [(folder / "cells.spice").read_text()] + [(ROOT / "analog" / name).read_text()
                                                     for name in ("dco.sp", "phases.sp", "timbre_analog.sp")]
    devices = count_devices(texts, "timbre_analog")
    report(f"transistor run at {label}, wires {wires:g}: {devices} devices in the analog top, range {codes[0]}, "
           f"coarse {codes[1]}, fine {codes[2]}")

    # Build the logic and find the release edge
    hold = build_logic(folder, codes)
    release, crossing = hold.release, hold.crossing
    report(f"transistor run: dividers released on reference edge {release}, "
           + ("the preset word is the reset word" if crossing is None else
              f"the preset toggled on edge {hold.toggle} and crosses until hold_n falls on edge {hold.fall}"))

    # Find where the first feedback edge lands
    # The pre-run stops once fb and the reference edge after the release have
    # both risen. fb stands high until N/2 DCO periods after the release, so
    # the stop waits until both are low, three quarters of a cycle on.
    edges = reference_edges(release, 0.0, release + 2, crossing)
    waves = simulate(folder, edges, edges[release - 1] + REFERENCE_PS + PRERUN_LIMIT_PS, "pre-run", timeout,
                     step, stop_level=0.5 * vdd, stop_after_ps=edges[release - 1] + 0.75 * REFERENCE_PS)
    check_release(waves, edges, release, vdd)
    code_times, fines, _ = read_codes(folder / CODES)
    check_crossing(waves, code_times, fines, release, codes[2], vdd)
    shift = first_phase(waves, release, vdd)
    report(f"transistor run: first feedback edge {shift:.1f} ps after its reference edge, "
           f"pre-run stopped at {1e9 * waves['time'][-1]:.2f} ns")

    # Run the ten cycles with the reference moved onto it
    edges = reference_edges(release, shift, release + CYCLES + 2, crossing)
    waves = simulate(folder, edges, edges[release + CYCLES] + END_PS, "ten cycles", timeout, step)
    check_release(waves, edges, release, vdd)
    code_times, fines, _ = read_codes(folder / CODES)
    released = check_crossing(waves, code_times, fines, release, codes[2], vdd)
    report(f"transistor run: fine code {codes[2]} crossed by the release at {1e9 * released:.3f} ns")
    offset_ps, window_ps = detector() if callable(detector) else detector
    report(f"transistor run: detector offset {offset_ps:.3f} ps, resolve window {window_ps:.2g} ps")
    figures = analyse(waves, release, vdd, offset_ps, window_ps)
    step_times, steps = read_steps(folder / STEPS)
    tolerance = step * 1e-12
    figures.update(counter_figures(waves, step_times, steps, release, vdd, tolerance))
    judged = clock_edges(waves, "v(ref_clk)", vdd)[release:release + CYCLES + 1]
    figures.update(code_figures(waves, code_times, fines, judged, vdd))
    figures["tran_devices"] = devices
    figures["tran_cpu_s"] = spice.cpu_seconds() - cpu_start
    report("transistor run: counts " + " ".join(str(int(count)) for count in figures["tran_counts"]))
    report("transistor run: phase errors " + " ".join(f"{value:.1f}" for value in figures["tran_phase_errors_ps"])
           + " ps")
    report("transistor run: corrections p " + " ".join(str(int(value)) for value in figures["tran_corrections"]))
    report("transistor run: mean fine code a cycle " + " ".join(f"{value:.2f}" for value in figures["tran_fine_mean"])
           + f", {figures['tran_fine_changes']} changes in ten cycles")
    report(f"transistor run: p moved after {figures['tran_p_moves']} of {CYCLES} judged edges"
           + (f", {figures['tran_p_delay_ps']:.1f} ps after the edge at most" if figures["tran_p_moves"] else ""))
    report("transistor run: prescaler edges a cycle from the waveform "
           + " ".join(str(int(value)) for value in figures["tran_counter_expected"])
           + ", count_step " + " ".join(str(int(value)) for value in figures["tran_counter_read"])
           + f", from {COUNTER_BEFORE} cycles before the release")
    report(f"transistor run: {figures['tran_counter_errors']} counter errors in {figures['tran_counter_cycles']} "
           f"cycles, {figures['tran_counter_missed']} prescaler edges moved no count bit, "
           f"{figures['tran_counter_close']} count steps within {tolerance * 1e12:.0f} ps of a logic clock edge")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run ten reference cycles on transistors at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--codes", type=int, nargs=3, metavar=("RANGE", "COARSE", "FINE"),
                        help="preset codes for 4.0 GHz, from the finder logic on the DCO bench when left out")
    parser.add_argument("--detector", type=float, nargs=2, metavar=("OFFSET_PS", "WINDOW_PS"),
                        help="detector offset and resolve window, from the detector bench when left out")
    parser.add_argument("--step", type=float, help="step limit in ps, 3 (1.8 on the ff process) by default")
    parser.add_argument("--folder", help="run folder, build/transistor_run/CORNER by default")
    spice.add_wires_argument(parser)
    args = parser.parse_args()
    label = args.corner if args.wires == 1.0 else f"{args.corner}_wires{args.wires:g}"
    folder = Path(args.folder) if args.folder else ROOT / "build" / "transistor_run" / label
    figures = run(folder, args.corner, args.codes, args.detector, step_ps=args.step, wires=args.wires)
    for name, value in figures.items():
        if np.ndim(value) == 0:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
