"""Settling run in ngspice

The transistor ref_buf and bbpd close the loop around the logic
(rtl/timbre_ctrl.sv) and a behavioural oscillator and dividers fitted to
the corner's block figures, all three in d_cosim under Icarus.
"""

import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
from cosim import build as cosim_build  # noqa: E402
from model.filter import Gains  # noqa: E402
from measure import MeasureError, crossings, phase_errors, settle_cycle, tie_peak_to_peak  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "decks" / "settle_loop.sp"

REFERENCE_PS = 4000.0
FIRST_EDGE_PS = 1000.0
EDGE_PS = 20.0
RESET_PS = 2500.0
FINE_CODES = 32

# Feedback path: d_cosim output delay, half the 20 ps bridge edge and the
# three output inverters. The largest time step stays under the output delay.
COSIM_DELAY_PS = 40.0
MAX_STEP_PS = 30.0
INVERTER_PS = 5.0
BRIDGE_PS = COSIM_DELAY_PS + 0.5 * 20.0 + 3 * INVERTER_PS

# Breakpoints every PACE_PS over a window about each reference edge, so the
# step stays short where the detector switches
# ngspice cuts the step after each breakpoint and doubles it from there, so
# a 4 ps grid gives steps of 2.1 ps at most in the windows (1.6 ps on a 3 ps
# grid) and 18% fewer time points. The window holds every feedback edge
# with about 50 ps to spare (-52 to +106 ps from its centre at tt, wires 2).
PACE_PS = 4.0
PACE_WINDOW_PS = (-100.0, 160.0)

# Second attempt after a collapsed step: time points moved and steps shortened
# The collapse depends on where the time points fall, so a moved grid
# usually passes where the first one failed.
ATTEMPTS = 2
RETRY_SHIFT_PS = 1.5
RETRY_SCALE = 0.8

# Window after a reference step, when feedback edges wander far from the
# reference edges
PACE_STEP_WINDOW_PS = (-650.0, 650.0)

# Window about the feedback edge that a step run expects, when it gives one
# A step run's feedback wanders up to about 900 ps from the reference edge
# (tt, wires 2), and one window wide enough for every cycle paced the whole
# cycle. Following the model's phase error per cycle, this far each side,
# keeps the pace on the detector's input edge alone.
PACE_FOLLOW_PS = 250.0

# Window about each edge of the logic's clock, one tree lag after the
# detector's, over the kit flops' clocking and regeneration
# At ss_hot the flops switched up to 160 ps after the leaf's edge window
# began, beyond the detector's window, and collapsed the step there.
PACE_LOGIC_WINDOW_PS = (-20.0, 80.0)

# Pace points a source
# ngspice finds a PWL source's value by scanning its points from the first
# one at every load, so one source over the whole run costs more each cycle
# (a quarter of the CPU of a 430-cycle run at tt). Short sources on nodes of
# their own keep each scan short and give the same breakpoints.
PACE_POINTS = 2000

# Logic clock: ref_clk through the clock tree stand-in (bench/decks/logic_edge.sp)
# TREE_PS is the stand-in's delay from ref_clk's rise to the leaf's at vdd/2
# with wires 2 (`bench/settle.py --tree --corner CORNER --wires 2`, deck
# bench/decks/settle_tree.sp), and the bridge's 1 ps. The wrapper takes each
# reference edge at the detector as the logic's clock edge less this lag, for
# its logs and early stop only. LOGIC_CLOCK_PS keeps the lag from the source at tt.
REF_BUF_PS = 20.0
TREE_PS = {"tt": 77.9, "ss_hot": 113.6, "ff_cold": 54.5, "ss_cold": 101.6, "ff_hot_low": 71.1}
LOGIC_CLOCK_PS = REF_BUF_PS + TREE_PS["tt"]

# Delays of the logic's outputs at the oscillator
# p follows early in the logic at once and reaches the oscillator
# P_DELAY_PS later: the flow's early_to_p at its slow corner (54.10 ps) and
# a placeholder for the p bank's switch, the 16 ps that the constraints'
# 150 ps budget leaves it beside the logic's 80 ps and the detector's 54 ps.
# The dither and code delays run from the prescaler edge and from the
# logic's clock edge to the oscillator; they are zero as the wrapper ran
# before they were exposed, until a bench measures them.
EARLY_TO_P_PS = 54.10
P_BANK_PS = 16.0
P_DELAY_PS = EARLY_TO_P_PS + P_BANK_PS
DITHER_DELAY_PS = 0.0
CODE_DELAY_PS = 0.0

# Kit cells of the logic's edge, from the kit's RVT cell netlist
KIT_NETLIST = spice.KIT / "netlist" / "asap7sc7p5t_28_R.cdl"
KIT_CELLS = ("BUFx8_ASAP7_75t_R", "BUFx16f_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NOR2x1_ASAP7_75t_R",
             "DFFASRHQNx1_ASAP7_75t_R")

# Input stages cut from the kit cells that the detector drives, by input pin
# Each keeps the devices gated by the pin and those in series with them up
# to the stage's output, and brings out every internal node it shares with
# the devices cut away, for the deck to tie or load (bench/decks/logic_edge.sp).
INPUT_CUTS = {"DFFASRHQNx1_ASAP7_75t_R": "D", "NOR2x1_ASAP7_75t_R": "A"}
INPUT_SUFFIX = "_input"
RAILS = ("VDD", "VSS")

EDGE_DECK = ROOT / "bench" / "decks" / "logic_edge.sp"
TREE_DECK = ROOT / "bench" / "decks" / "settle_tree.sp"

# Lock as bench/measure.py's settle_cycle judges it
HOLD_CYCLES = 200
PHASE_WINDOW_PS = 25.0
SPAN_CODES = 4

# Settling limit: a lock not begun by then cannot meet it, so the run ends
SETTLE_LIMIT = 700

# TIE of the held lock, taken in the last gear over this many cycles or more
TIE_CYCLES = 100

# Early stop: the wrapper's own test of held lock, a few cycles longer
# The wrapper's phase estimate reads about 10 ps below the phase at the
# detector's pins (9.7 ps at tt, wires 2), as ref_buf is faster and fb's
# inverters slower than it assumes. So its 30 ps window sits near the
# bench's 25 ps one on the early side. On the late side its held lock may
# start a few cycles before the bench's, which the ten extra cycles cover.
# A run whose early stop comes before the bench's lock runs again to its end.
DONE_CYCLES = HOLD_CYCLES + 10
DONE_MARGIN = 3
DONE_PHASE_PS = 30.0

# Cycles from the first reference edge to the release (reset, sync, one
# measurement cycle, restart into manual mode, hold)
RELEASE_CYCLES = 13

# Fine codes a coarse step, where no coarse step was measured
COARSE_FINE_CODES = 10.03

# Keep the automatic relock on, as after reset
# The behavioural prescaler gives the logic a real Gray count, so the lock
# detector's window counts are the oscillator's own.
AUTO_RELOCK = 1


# Loop state logged each cycle, after the cycle number: the integrator in
# fine codes (integer and six fraction bits), the gear and its cycle count,
# the dither's accumulator and taken word (base, fraction in 64ths), and the
# oscillator edges counted since the release
STATE_NAMES = ("integrator", "gear", "gear_cycles", "accumulator", "word_base", "word_fraction", "dco_edges")


class SettleError(RuntimeError):
    pass


@dataclass
class Oscillator:
    """Behavioural oscillator and dividers fitted to block figures.

    periods_ps holds the period at each fine code 0 to 31 with p = 0 at the
    preset coarse code. p = 1 shortens it by proportional_ps, and each coarse
    code above the preset by coarse_step_ps.
    """

    divide: int
    periods_ps: np.ndarray
    proportional_ps: float
    divider_delay_ps: float
    range_code: int = 0
    coarse: int = 32
    source: str = "stand-in"
    coarse_step_ps: float = None

    def __post_init__(self):
        if self.coarse_step_ps is None:
            periods = np.asarray(self.periods_ps, dtype=float)
            self.coarse_step_ps = COARSE_FINE_CODES * (periods[0] - periods[-1]) / (periods.size - 1)


@dataclass
class Setup:
    """One settling run: oscillator, start point and reference."""

    oscillator: Oscillator
    fine_preset: int
    start_phase_ps: float = 100.0
    ki_shift: tuple = Gains().ki_shift
    gear_length: tuple = Gains().gear_length
    kf: tuple = Gains().kf
    cycles: int = SETTLE_LIMIT + HOLD_CYCLES + 50
    step: float = 0.0
    step_cycle: int = 0
    early_stop: bool = True
    reference_ps: float = REFERENCE_PS
    p_delay_ps: float = P_DELAY_PS
    dither_delay_ps: float = DITHER_DELAY_PS
    code_delay_ps: float = CODE_DELAY_PS
    step_follow_ps: tuple = None


def fit_periods(fine_codes, periods_ps):
    """Return the period at every fine code, linear between measured codes.

    The period is linear in switched capacitance, so the ends extend the
    nearest measured segment.
    """
    codes = np.asarray(fine_codes, dtype=float)
    periods = np.asarray(periods_ps, dtype=float)
    if codes.size < 2 or codes.size != periods.size:
        raise SettleError("the fit needs two or more fine codes, each with a period")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise SettleError(f"measured periods must be positive numbers: {periods_ps}")
    order = np.argsort(codes)
    codes, periods = codes[order], periods[order]
    if np.any(np.diff(codes) <= 0):
        raise SettleError(f"fine codes repeat: {fine_codes}")
    if np.any(np.diff(periods) >= 0):
        raise SettleError(f"the period must fall as the fine code rises: {list(periods)}")

    # Interpolate, then extend the end segments
    table = np.interp(np.arange(FINE_CODES), codes, periods)
    low_slope = (periods[1] - periods[0]) / (codes[1] - codes[0])
    high_slope = (periods[-1] - periods[-2]) / (codes[-1] - codes[-2])
    for code in range(FINE_CODES):
        if code < codes[0]:
            table[code] = periods[0] + low_slope * (code - codes[0])
        elif code > codes[-1]:
            table[code] = periods[-1] + high_slope * (code - codes[-1])
    return table


def lock_fine(periods_ps, target_ps):
    """Return the fractional fine code whose period meets the target, or None."""
    periods = np.asarray(periods_ps, dtype=float)
    if not periods[-1] <= target_ps <= periods[0]:
        return None

    # Periods fall with code, so interpolate on the reversed table
    return float(np.interp(target_ps, periods[::-1], np.arange(periods.size)[::-1]))


def preset_for(periods_ps, target_ps, offset):
    """Return the fine preset nearest a relative frequency offset from the target.

    A negative offset starts the oscillator slow.
    """
    periods = np.asarray(periods_ps, dtype=float)
    frequency = 1.0 / periods
    wanted = (1.0 + offset) / target_ps
    code = int(np.argmin(np.abs(frequency - wanted)))
    return code, float(frequency[code] * target_ps - 1.0)


def stand_in_oscillator(divide, divider_delay_ps=60.0):
    """Return the stand-in oscillator used until the block benches report.

    0.1% of period per fine code, a quarter of that for p, target at code 15.6.
    """
    target = REFERENCE_PS / divide
    codes = np.arange(FINE_CODES)
    periods = target * (1.0 + 0.001 * (15.6 - codes))
    return Oscillator(divide=divide, periods_ps=periods, proportional_ps=0.00025 * target,
                      divider_delay_ps=divider_delay_ps, source="stand-in")


def reference_edges(setup, count):
    """Return the rising reference edge times of the source, in ps."""
    periods = np.full(count, setup.reference_ps)
    if setup.step:
        periods[setup.step_cycle:] = setup.reference_ps / (1.0 + setup.step)
    return FIRST_EDGE_PS + np.concatenate(([0.0], np.cumsum(periods[:-1])))


def reference_pwl(edges, periods):
    """Return PWL points for a clock with 20 ps edges centred on each time."""
    half = 0.5 * EDGE_PS
    points = ["0 0"]
    for time, period in zip(edges, periods):
        fall = time + 0.5 * period
        points.append(f"{(time - half) * 1e-12:.6e} 0")
        points.append(f"{(time + half) * 1e-12:.6e} {{vdd}}")
        points.append(f"{(fall - half) * 1e-12:.6e} {{vdd}}")
        points.append(f"{(fall + half) * 1e-12:.6e} 0")
    return "\n".join("+ " + point for point in points)


def pace_pwl(edges, periods, shift_ps=0.0, step_edge=None, pace_ps=PACE_PS, lag_ps=None, follow=None):
    """Return PWL points every pace_ps over a window about each reference edge.

    Each point is a breakpoint, so the time step stays under pace_ps where
    the detector switches and grows to MAX_STEP_PS between. A second window
    follows each edge by the logic clock's lag (the tree's at tt when None),
    over the kit flops. Points of overlapping windows fall on one grid and
    merge. From step_edge on, the window is PACE_STEP_WINDOW_PS, or with
    `follow` (the feedback edge's expected lag at each edge from step_edge,
    the last one held) the usual window and one PACE_FOLLOW_PS each side of
    that lag.
    """
    lag_ps = TREE_PS["tt"] if lag_ps is None else lag_ps
    logic = (lag_ps + PACE_LOGIC_WINDOW_PS[0], lag_ps + PACE_LOGIC_WINDOW_PS[1])
    times = set()
    for index, (time, period) in enumerate(zip(edges, periods)):
        windows = [PACE_WINDOW_PS, logic]
        if step_edge is not None and index >= step_edge:
            if follow is None:
                windows = [PACE_STEP_WINDOW_PS, logic]
            else:
                lag = follow[min(index - step_edge, len(follow) - 1)]
                windows.append((lag - PACE_FOLLOW_PS, lag + PACE_FOLLOW_PS))
        for centre in (time, time + 0.5 * period):
            for start, end in windows:
                first = int(np.ceil((centre + start) / pace_ps))
                last = int(np.floor((centre + end) / pace_ps))
                times.update(range(first, last + 1))
    points = ["0 0"] + [f"{(slot * pace_ps + shift_ps) * 1e-12:.6e} {(slot % 2) * 1e-3:g}"
                        for slot in sorted(times) if slot > 0]
    return "\n".join("+ " + point for point in points)


def pace_sources(pace_text, size=PACE_POINTS):
    """Return the pace points as PWL sources of `size` points each.

    The first source drives the deck's pace node, each later one a node of
    its own with the same 1 Mohm load. Every source starts from 0 at time 0.
    """
    points = [line for line in pace_text.splitlines() if line.strip() != "+ 0 0"]
    if size < 1:
        raise SettleError("a pace source needs one point or more")
    lines = []
    for index, first in enumerate(range(0, max(len(points), 1), size)):
        node = "pace" if index == 0 else f"pace_{index}"
        name = "Vpace" if index == 0 else f"Vpace_{index}"
        lines += [f"{name} {node} 0 pwl(", "+ 0 0", *points[first:first + size], "+ )"]
        if index:
            lines.append(f"Rpace_{index} {node} 0 1meg")
    return "\n".join(lines)


def stimulus_text(setup, attempt=0, lag_ps=None):
    """Return stimulus.spice: reference, pace and run length."""
    count = RELEASE_CYCLES + setup.cycles + 2
    edges = reference_edges(setup, count)
    periods = np.diff(np.append(edges, edges[-1] + edges[-1] - edges[-2]))
    stop = edges[-1] + 0.25 * setup.reference_ps
    lines = ["* Settling run stimulus, written by bench/settle.py",
             f"* {setup.cycles} cycles after release, step {setup.step:g} at cycle {setup.step_cycle}",
             "Vref ref_src 0 pwl(", reference_pwl(edges, periods), "+ )",
             pace_sources(pace_pwl(edges + REF_BUF_PS, periods, RETRY_SHIFT_PS * attempt,
                                   setup.step_cycle if setup.step else None, PACE_PS * RETRY_SCALE ** attempt,
                                   lag_ps, setup.step_follow_ps)),
             ".csparam stop_time={:.6e}".format(stop * 1e-12),
             f".csparam max_step={MAX_STEP_PS * RETRY_SCALE ** attempt * 1e-12:.3e}",
             f".param cosim_delay={COSIM_DELAY_PS * 1e-12:.3e}"]
    return "\n".join(lines) + "\n"


def tree_ps(corner=None):
    """Return the clock tree stand-in's lag at a corner, tt when none is named."""
    name = (corner or spice.corner_from_environment() or {"name": "tt"})["name"]
    if name not in TREE_PS:
        raise SettleError(f"no clock tree lag for corner {name}; measure it as doc/loop.md says")
    return TREE_PS[name]


def config_text(setup, lead_ps=None):
    """Return settle_config.vh for the logic wrapper.

    lead_ps is the logic clock's lag behind ref_clk, the tree's at tt when None.
    """
    lead_ps = TREE_PS["tt"] if lead_ps is None else lead_ps
    oscillator = setup.oscillator
    divide = oscillator.divide
    if divide not in (12, 16):
        raise SettleError(f"N must be 12 or 16, not {divide}")
    if not 0 <= setup.fine_preset < FINE_CODES:
        raise SettleError(f"fine preset {setup.fine_preset} is outside the bank")
    if not 0 <= oscillator.coarse <= 63 or not 0 <= oscillator.range_code <= 3:
        raise SettleError(f"range {oscillator.range_code} and coarse {oscillator.coarse} lie outside the banks")
    if not np.isfinite(oscillator.coarse_step_ps) or oscillator.coarse_step_ps <= 0:
        raise SettleError(f"coarse step {oscillator.coarse_step_ps} ps must be positive")
    lines = ["// Settling run configuration, written by bench/settle.py",
             f"localparam integer DIVIDE = {divide};",
             f"localparam logic [1:0] RANGE_PRESET = 2'd{oscillator.range_code};",
             f"localparam logic [5:0] COARSE_PRESET = 6'd{oscillator.coarse};",
             f"localparam logic [4:0] FINE_PRESET = 5'd{setup.fine_preset};"]
    for gear in range(3):
        lines.append(f"localparam logic [2:0] KI_SHIFT{gear} = 3'd{setup.ki_shift[gear]};")
        lines.append(f"localparam logic [4:0] KF{gear} = 5'd{setup.kf[gear]};")
    lines += [f"localparam logic [8:0] GEAR0_CYCLES = 9'd{setup.gear_length[0]};",
              f"localparam logic [8:0] GEAR1_CYCLES = 9'd{setup.gear_length[1]};",
              f"localparam real RESET_PS = {RESET_PS:.4f};",
              f"localparam real REFERENCE_PS = {setup.reference_ps:.6f};",
              f"localparam real CLOCK_LEAD_PS = {lead_ps:.4f};",
              f"localparam real P_DELAY_PS = {setup.p_delay_ps:.4f};",
              f"localparam real DITHER_DELAY_PS = {setup.dither_delay_ps:.4f};",
              f"localparam real CODE_DELAY_PS = {setup.code_delay_ps:.4f};",
              f"localparam real START_PHASE_PS = {setup.start_phase_ps:.4f};",
              f"localparam real DIVIDER_DELAY_PS = {oscillator.divider_delay_ps:.6f};",
              f"localparam real FB_DELAY_PS = {oscillator.divider_delay_ps - BRIDGE_PS:.6f};",
              f"localparam real PROPORTIONAL_PS = {oscillator.proportional_ps:.8f};",
              f"localparam real COARSE_STEP_PS = {oscillator.coarse_step_ps:.8f};",
              f"localparam logic AUTO_RELOCK = 1'b{AUTO_RELOCK};",
              f"localparam real DONE_PHASE_PS = {DONE_PHASE_PS:.4f};",
              f"localparam integer DONE_SPAN = {SPAN_CODES};",
              f"localparam integer DONE_CYCLES = {DONE_CYCLES if setup.early_stop else 1000000};",
              f"localparam integer DONE_AFTER = {sum(setup.gear_length) + TIE_CYCLES + DONE_MARGIN};",
              f"localparam integer GIVE_UP = {SETTLE_LIMIT + 1 if setup.early_stop else 1000000};",
              "",
              "// Period per fine code with p = 0, in ps",
              "function automatic real table_period(input integer code);",
              "    case (code)"]
    lines += [f"        {code}: table_period = {period:.8f};" for code, period in enumerate(oscillator.periods_ps)]
    lines += [f"        default: table_period = {oscillator.periods_ps[0]:.8f};",
              "    endcase",
              "endfunction"]
    for name in ("p_delay_ps", "dither_delay_ps", "code_delay_ps"):
        delay = getattr(setup, name)
        if not (np.isfinite(delay) and 0.0 <= delay < 0.5 * setup.reference_ps):
            raise SettleError(f"{name} {delay} must lie from 0 to half a reference period")
    if oscillator.divider_delay_ps + oscillator.periods_ps.min() <= BRIDGE_PS:
        raise SettleError(f"divider delay {oscillator.divider_delay_ps} ps and a period are shorter than the bridge")
    return "\n".join(lines) + "\n"


def kit_cells_text(netlist=None, cells=KIT_CELLS):
    """Return the kit cells of the logic's edge as ngspice subcircuits.

    The kit's netlist names its devices M, which the BSIM-CMG models of this
    kit do not take, so each device is renamed N and its width dropped (the
    fin count sets it). The input stages of INPUT_CUTS follow the whole
    cells. A missing netlist or cell fails.
    """
    netlist = Path(netlist or KIT_NETLIST)
    if not netlist.exists():
        raise SettleError(f"{netlist}: the kit's cell netlist is missing")
    wanted = {cell.upper(): cell for cell in cells}
    found = {}
    current = None
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT" and len(words) > 1 and words[1].upper() in wanted:
            current = [f".subckt {wanted[words[1].upper()]} {' '.join(words[2:])}"]
        elif current is not None and head == ".ENDS":
            current.append(".ends")
            found[current[0].split()[1]] = current
            current = None
        elif current is not None and head.startswith("M"):
            kept = [word for word in words[1:] if not word.lower().startswith("w=")]
            if len(kept) < 6:
                raise SettleError(f"{netlist}: unreadable device line '{line.strip()}'")
            current.append(f"N{words[0]} {' '.join(kept)}")
        elif current is not None and not line.startswith("*"):
            raise SettleError(f"{netlist}: unexpected line '{line.strip()}' in a kit cell")
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise SettleError(f"{netlist}: no cell {', '.join(missing)}")
    lines = [f"* Kit cells of the logic's edge, written by bench/settle.py from {netlist.name}"]
    for cell in cells:
        lines += found[cell]
    for cell, pin in INPUT_CUTS.items():
        if cell in found:
            lines += input_stage(found[cell], pin)
    return "\n".join(lines) + "\n"


def input_stage(cell_lines, pin):
    """Return the input stage of a kit cell, as subcircuit lines.

    cell_lines is the cell as kit_cells_text writes it. The stage keeps the
    devices whose gate is the pin and the devices in series with them through
    a node no other device touches, up to the stage's output. Its ports are
    the cell's ports that the kept devices touch, in the cell's order, then
    each internal node that a kept device shares with a cut one, in the order
    the kept devices first name them. The subcircuit takes the cell's name
    with INPUT_SUFFIX.
    """
    header = cell_lines[0].split()
    name, ports = header[1], header[2:]
    devices = [line.split() for line in cell_lines[1:-1]]
    if pin not in ports:
        raise SettleError(f"{name} has no pin {pin}")

    # Take the devices gated by the pin
    kept = [device for device in devices if device[2] == pin]
    if not kept:
        raise SettleError(f"no device of {name} has its gate on {pin}")

    # Add the devices in series through nodes private to the stack
    def users(node):
        return [device for device in devices if node in (device[1], device[3])]

    for device in list(kept):
        for node in (device[1], device[3]):
            if node in ports or node in RAILS:
                continue
            partners = [other for other in users(node) if other is not device]
            if len(partners) == 1 and partners[0] not in kept and partners[0][2] != node:
                kept.append(partners[0])
    kept.sort(key=devices.index)

    # Bring out the nodes shared with cut devices
    touched = [node for device in kept for node in device[1:5]]
    cut = [device for device in devices if device not in kept]
    shared = []
    for node in touched:
        if node in ports or node in shared:
            continue
        if any(node in other[1:5] for other in cut):
            shared.append(node)
    stage_ports = [port for port in ports if port in touched] + shared
    lines = [f"* Input stage of {name} on {pin}, ports {' '.join(stage_ports)}",
             f".subckt {name}{INPUT_SUFFIX} {' '.join(stage_ports)}"]
    lines += [" ".join(device) for device in kept]
    lines.append(".ends")
    return lines


def read_log(path):
    """Read the logic wrapper's log: release, cycle records and oscillator edges.

    Each oscillator edge comes with the fine code and p of the period it
    starts, as the oscillator saw them.
    """
    path = Path(path)
    if not path.exists():
        raise SettleError(f"{path}: no log from the logic")
    release = None
    cycles = []
    edges = []
    edge_codes = []
    feedback = []
    states = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts or parts[0].startswith("#"):
            if "error" in line:
                raise SettleError(f"{path}: {line.strip()}")
            continue
        try:
            if parts[0] == "H" and len(parts) == 2:
                release = float(parts[1])
            elif parts[0] == "D" and len(parts) == 4:
                edges.append(float(parts[1]))
                edge_codes.append((int(parts[2]), int(parts[3])))
                if not 0 <= edge_codes[-1][0] < FINE_CODES or edge_codes[-1][1] not in (0, 1):
                    raise ValueError(line)
            elif parts[0] == "B" and len(parts) == 2:
                feedback.append(float(parts[1]))
            elif parts[0] == "R" and len(parts) == 10:
                cycles.append([float(value) for value in parts[1:]])
            elif parts[0] == "S" and len(parts) == 2 + len(STATE_NAMES):
                states.append([int(parts[1]), float(parts[2]), *(int(value) for value in parts[3:])])
            else:
                raise ValueError(line)
        except ValueError as error:
            raise SettleError(f"{path}:{number}: garbled line '{line.strip()}'") from error
    if release is None or not cycles:
        raise SettleError(f"{path}: no release or no cycle records")
    table = np.array(cycles)
    names = ["cycle", "reference_ps", "feedback_ps", "early", "fine_integer", "fine", "p", "coarse", "locked"]
    record = {name: table[:, column] for column, name in enumerate(names)}
    record["release_ps"] = release

    # Pair each cycle with its state line
    state = np.array(states, dtype=float).reshape(-1, 1 + len(STATE_NAMES))
    if state.shape[0] != table.shape[0] or np.any(state[:, 0] != record["cycle"]):
        raise SettleError(f"{path}: {state.shape[0]} state lines for {table.shape[0]} cycle records, "
                          f"or their cycles differ")
    record["state"] = {name: state[:, column + 1] for column, name in enumerate(STATE_NAMES)}
    record["edges_ps"] = np.array(edges)
    codes = np.array(edge_codes, dtype=int).reshape(-1, 2)
    record["edge_fine"] = codes[:, 0]
    record["edge_p"] = codes[:, 1]
    if np.any(np.diff(record["edges_ps"]) <= 0):
        raise SettleError(f"{path}: oscillator edges out of order")
    record["feedback_edges_ps"] = np.array(feedback)
    return record


def read_raw_binary(path):
    """Read an ngspice binary raw file of real vectors into a dict of arrays."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SettleError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace")
    variables = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
    if "complex" in header.split("Flags:")[1].splitlines()[0]:
        raise SettleError(f"{path}: complex data, expected a transient")
    names = []
    block = header.split("Variables:\n", 1)[1].splitlines()
    for line in block[:variables]:
        names.append(line.split()[1].lower())
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size < points * variables:
        raise SettleError(f"{path}: raw file is cut short")
    values = values[:points * variables].reshape(points, variables)
    return {name: values[:, column] for column, name in enumerate(names)}


def slipped_phase_errors(reference_ps, feedback_ps):
    """Return the phase error of the nearest feedback edge at each reference edge, slips kept.

    bench/measure.py's phase_errors refuses a record in which the loop slipped.
    A settling run may slip, and then simply shows no lock.
    """
    reference = np.asarray(reference_ps, dtype=float)
    feedback = np.asarray(feedback_ps, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise SettleError("no reference or no feedback edges to pair")
    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    pick = np.where(np.abs(feedback[before] - reference) < np.abs(feedback[after] - reference), before, after)
    return feedback[pick] - reference


def cycle_frequency(feedback_ps, divide):
    """Return the oscillator's mean frequency in GHz between feedback edges."""
    feedback = np.asarray(feedback_ps, dtype=float)
    return divide / np.diff(feedback) * 1e3


def feedback_times(analog_ps, intended_ps, tolerance_ps=30.0):
    """Return the feedback edges the logic scheduled, aligned to the waveform.

    A bridge event can be lost when ngspice rejects the step that carried it,
    and the waveform then misses an edge. The scheduled edges, shifted by the
    median offset of the edges that did arrive, keep every cycle. Returns the
    aligned edges and the count of edges missing from the waveform.
    """
    analog = np.asarray(analog_ps, dtype=float)
    intended = np.asarray(intended_ps, dtype=float)
    if analog.size == 0 or intended.size == 0:
        raise SettleError("no feedback edges in the waveform or in the logic's log")
    intended = intended[intended <= analog[-1] + tolerance_ps]
    index = np.clip(np.searchsorted(analog, intended), 1, analog.size - 1)
    nearest = np.where(np.abs(analog[index - 1] - intended) < np.abs(analog[index] - intended),
                       analog[index - 1], analog[index])
    arrived = np.abs(nearest - intended) <= tolerance_ps
    if np.count_nonzero(arrived) < 0.5 * intended.size:
        raise SettleError("most scheduled feedback edges are missing from the waveform")
    offset = float(np.median(nearest[arrived] - intended[arrived]))
    return intended + offset, int(intended.size - np.count_nonzero(arrived))


def analyse(folder, setup, vdd):
    """Turn a finished run's waveforms and log into per-cycle records."""
    folder = Path(folder)
    log = read_log(folder / "settle_log.txt")
    raw = read_raw_binary(folder / "settle.raw")
    time_ps = raw["time"] * 1e12
    reference = crossings(time_ps, raw["v(ref_clk)"], 0.5 * vdd)
    analog_feedback = crossings(time_ps, raw["v(fb)"], 0.5 * vdd)

    # Count cycles from the release edge
    release = log["release_ps"]
    reference = reference[reference > release + 0.5 * setup.reference_ps]
    analog_feedback = analog_feedback[analog_feedback > release]
    if reference.size < 2 or analog_feedback.size < 2:
        raise SettleError(f"{folder}: too few edges after the release")
    feedback, lost = feedback_times(analog_feedback, log["feedback_edges_ps"])
    if lost:
        print(f"settle: {lost} feedback edges lost by the bridge, taken from the logic's schedule",
              file=sys.stderr, flush=True)
    reference = reference[reference < feedback[-1] + 0.5 * setup.reference_ps]
    reference = reference[reference < log["reference_ps"][-1] + 0.25 * setup.reference_ps]
    try:
        phase_error = phase_errors(reference, feedback)
    except MeasureError:
        phase_error = slipped_phase_errors(reference, feedback)
        print(f"settle: the loop slipped, {np.count_nonzero(np.abs(phase_error) > 0.5 * setup.reference_ps)} "
              f"cycles without a feedback edge within half a period", file=sys.stderr, flush=True)

    # Take each cycle's integrator from the logic's record of that edge
    match = np.searchsorted(log["reference_ps"], reference - 0.25 * setup.reference_ps)
    match = np.clip(match, 0, log["reference_ps"].size - 1)
    if np.any(np.abs(log["reference_ps"][match] - reference) > 0.25 * setup.reference_ps):
        raise SettleError(f"{folder}: the logic's record misses a reference edge")
    record = {"reference_ps": reference, "feedback_ps": feedback, "phase_error_ps": phase_error,
              "fine_integer": log["fine_integer"][match], "fine": log["fine"][match],
              "early": log["early"][match], "p": log["p"][match], "coarse": log["coarse"][match],
              "locked": log["locked"][match],
              "state": {name: values[match] for name, values in log["state"].items()},
              "edges_ps": log["edges_ps"], "edge_fine": log["edge_fine"], "edge_p": log["edge_p"],
              "release_ps": release, "lost_edges": lost}
    return record


def settle_figures(record, setup):
    """Return settle_cycles (counted from the release edge) and the held lock's TIE.

    The TIE is taken over the held lock's cycles in the last gear, so the
    acquisition gears' larger steps stay out of it.
    """
    start = settle_cycle(record["phase_error_ps"], record["fine_integer"], hold=HOLD_CYCLES,
                         phase_ps=PHASE_WINDOW_PS, span=SPAN_CODES)
    if start is None:
        return None, None
    cycles = start + 1

    # Take the oscillator edges of the held lock in the last gear
    first = max(start, sum(setup.gear_length))
    if record["reference_ps"].size - first < TIE_CYCLES:
        raise SettleError(f"the run holds {record['reference_ps'].size - first} cycles of the last gear, "
                          f"{TIE_CYCLES} needed for the TIE")
    edges = record["edges_ps"]
    held = edges[edges >= record["reference_ps"][first]]
    tie = tie_peak_to_peak(held, setup.reference_ps / setup.oscillator.divide)
    return cycles, tie


def run(setup, folder, corner=None, timeout=None, *, wires):
    """Build and run one settling run in a folder and return its record.

    wires scales every wire load of the transistor blocks (the layout stand-in).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    oscillator = setup.oscillator
    print(f"settle: N = {oscillator.divide}, fine preset {setup.fine_preset}, "
          f"{setup.cycles} cycles at most, wires {wires:g}, folder {folder}", file=sys.stderr, flush=True)

    # Header and cells as signoff gives them
    spice.write_header(folder, wires, corner)
    spice.write_cells(folder)
    cells = (folder / "cells.spice").read_text()
    for cell in ("ref_buf", "bbpd"):
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", cells, re.IGNORECASE | re.MULTILINE):
            raise SettleError(f"cells.spice has no {cell}")

    # Write the kit cells and the logic's edge
    (folder / "kit_cells.spice").write_text(kit_cells_text())
    (folder / EDGE_DECK.name).write_text(EDGE_DECK.read_text())

    # Build the logic and write the stimulus
    for stale in ("settle_log.txt", "settle.raw"):
        (folder / stale).unlink(missing_ok=True)
    cosim_build.build(folder, config_text(setup, tree_ps(corner)))

    # Run, with the log checked by spice.run
    # The stop on held lock ends the transient before its final time, so
    # the log shows the stop rather than an analysis time.
    for attempt in range(ATTEMPTS):
        (folder / "stimulus.spice").write_text(stimulus_text(setup, attempt, tree_ps(corner)))
        try:
            text = spice.run(DECK, folder, timeout=timeout, expect=())
            break
        except spice.SimulationError as error:
            log = folder / (DECK.stem + ".log")
            collapsed = log.exists() and "Timestep too small" in log.read_text()
            if not collapsed or attempt == ATTEMPTS - 1:
                raise
            print(f"settle: time step collapsed ({error}), running again with moved time points",
                  file=sys.stderr, flush=True)
            (log).rename(folder / f"{DECK.stem}_attempt{attempt + 1}.log")
    if "settle.raw" not in os.listdir(folder):
        raise spice.SimulationError(f"{DECK.name}: no waveforms written, see {folder}")
    if re.search(r"simulation interrupted|stopped", text, re.IGNORECASE) is None and "No. of Data Rows" not in text:
        raise spice.SimulationError(f"{DECK.name}: transient did not run, see {folder}")
    vdd = (corner or spice.corner_from_environment() or spice.corners()["tt"])["vdd"]
    record = analyse(folder, setup, vdd)
    print(f"settle: {record['phase_error_ps'].size} cycles recorded, first phase error "
          f"{record['phase_error_ps'][0]:.1f} ps", file=sys.stderr, flush=True)

    # Run to the end when the early stop came before the bench's lock
    if setup.early_stop and stopped_early(record):
        print(f"settle: the wrapper stopped at cycle {record['phase_error_ps'].size} before the bench's "
              f"{HOLD_CYCLES} cycles of held lock, running again to the end", file=sys.stderr, flush=True)
        (folder / f"{DECK.stem}.log").rename(folder / f"{DECK.stem}_early.log")
        return run(replace(setup, early_stop=False), folder, corner, timeout, wires=wires)
    return record


def tree_lag(corner, folder, *, wires):
    """Run settle_tree.sp at a corner and return the leaf's rising and falling lag in ps."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_header(folder, wires, corner)
    spice.write_cells(folder)
    (folder / "kit_cells.spice").write_text(kit_cells_text())
    (folder / EDGE_DECK.name).write_text(EDGE_DECK.read_text())
    found = spice.measures(spice.run(TREE_DECK, folder))
    for name in ("tree_rise", "tree_fall"):
        if not 0.0 < found.get(name, -1.0) < 1e-9:
            raise SettleError(f"{TREE_DECK.name}: no {name} in the log, or out of range, see {folder}")
    return found["tree_rise"] * 1e12, found["tree_fall"] * 1e12


def setup_from_config(path):
    """Return the Setup of a settle_config.vh, its oscillator, codes and delays.

    Gains and start phase are read back too. A missing or garbled entry fails.
    """
    text = Path(path).read_text()

    def value(name):
        found = re.search(rf"^localparam \S+(?: \[\d+:0\])? {name} = (?:\d+'[db])?([-0-9.]+);$", text, re.MULTILINE)
        if found is None:
            raise SettleError(f"{path}: no {name}")
        return float(found.group(1))

    periods = [float(period) for period in re.findall(r"^\s+\d+: table_period = ([0-9.]+);$", text, re.MULTILINE)]
    if len(periods) != FINE_CODES:
        raise SettleError(f"{path}: {len(periods)} periods, {FINE_CODES} expected")
    oscillator = Oscillator(divide=int(value("DIVIDE")), periods_ps=np.array(periods),
                            proportional_ps=value("PROPORTIONAL_PS"), divider_delay_ps=value("DIVIDER_DELAY_PS"),
                            range_code=int(value("RANGE_PRESET")), coarse=int(value("COARSE_PRESET")),
                            source=str(path), coarse_step_ps=value("COARSE_STEP_PS"))
    return Setup(oscillator=oscillator, fine_preset=int(value("FINE_PRESET")),
                 start_phase_ps=value("START_PHASE_PS"),
                 ki_shift=tuple(int(value(f"KI_SHIFT{gear}")) for gear in range(3)),
                 gear_length=(int(value("GEAR0_CYCLES")), int(value("GEAR1_CYCLES"))),
                 kf=tuple(int(value(f"KF{gear}")) for gear in range(3)), reference_ps=value("REFERENCE_PS"),
                 p_delay_ps=value("P_DELAY_PS"), dither_delay_ps=value("DITHER_DELAY_PS"),
                 code_delay_ps=value("CODE_DELAY_PS"))


def stopped_early(record):
    """Return True when a run ended before its settling limit with no lock the bench confirms."""
    size = record["phase_error_ps"].size
    if size > SETTLE_LIMIT:
        return False
    return settle_cycle(record["phase_error_ps"], record["fine_integer"], hold=HOLD_CYCLES,
                        phase_ps=PHASE_WINDOW_PS, span=SPAN_CODES) is None


def main():
    import argparse

    parser = argparse.ArgumentParser(description="Run the settling run at one corner with stand-in figures.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--divide", type=int, default=16, choices=(12, 16))
    parser.add_argument("--cycles", type=int, default=SETTLE_LIMIT + HOLD_CYCLES + 50)
    parser.add_argument("--tree", action="store_true", help="print the logic clock's lag (TREE_PS) and stop")
    parser.add_argument("--again", metavar="FOLDER",
                        help="run the setup of a finished run folder again, in FOLDER_pPS, with --p-delay")
    parser.add_argument("--p-delay", type=float, help="p delay in ps from early at the logic to the oscillator")
    spice.add_wires_argument(parser)
    args = parser.parse_args()
    if args.again:
        setup = setup_from_config(Path(args.again) / "settle_config.vh")
        if args.p_delay is not None:
            setup = replace(setup, p_delay_ps=args.p_delay)
        folder = Path(f"{Path(args.again).resolve()}_p{setup.p_delay_ps:g}")
        wall_cpu = spice.cpu_seconds()
        record = run(setup, folder, spice.corners()[args.corner], wires=args.wires)
        cycles, tie = settle_figures(record, setup)
        flagged = np.nonzero(record["locked"] > 0)[0]
        print(f"settle_cycles = {cycles if cycles is not None else 'none'}")
        print(f"settle_tie_pp_ps = {tie if tie is not None else 'none'}")
        print(f"settle_lock_flag_cycles = {int(flagged[0]) + 1 if flagged.size else 'none'}")
        print(f"settle_cpu_s = {spice.cpu_seconds() - wall_cpu:.1f}")
        return
    if args.tree:
        label = args.corner if args.wires == 1.0 else f"{args.corner}_wires{args.wires:g}"
        rise, fall = tree_lag(spice.corners()[args.corner], ROOT / "build" / "run" / "settle_tree" / label,
                              wires=args.wires)
        print(f"tree_rise_ps = {rise:.2f}")
        print(f"tree_fall_ps = {fall:.2f}")
        return

    # Start 0.4% slow from stand-in figures
    oscillator = stand_in_oscillator(args.divide)
    target = REFERENCE_PS / args.divide
    preset, offset = preset_for(oscillator.periods_ps, target, -0.004)
    print(f"settle: stand-in oscillator, start {offset * 100:+.3f}% at fine {preset}", file=sys.stderr)
    setup = Setup(oscillator=oscillator, fine_preset=preset, cycles=args.cycles)
    label = args.corner if args.wires == 1.0 else f"{args.corner}_wires{args.wires:g}"
    folder = ROOT / "build" / "loop" / label / f"settle_n{args.divide}"
    corner = spice.corners()[args.corner]
    wall_cpu = spice.cpu_seconds()
    record = run(setup, folder, corner, wires=args.wires)
    cycles, tie = settle_figures(record, setup)
    print(f"settle_cycles = {cycles if cycles is not None else 'none'}")
    print(f"settle_tie_pp_ps = {tie if tie is not None else 'none'}")
    print(f"settle_cpu_s = {spice.cpu_seconds() - wall_cpu:.1f}")


if __name__ == "__main__":
    main()
