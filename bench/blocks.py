"""Blocks bench"""

import argparse
import contextlib
import json
import math
import multiprocessing
import os
import re
import shutil
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH.parent))

import dco  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
SWEEP_DECK = ROOT / "bench" / "decks" / "dco_sweep.sp"
RUN = ROOT / "build" / "blocks"
PLOT = ROOT / "doc" / "plots" / "dco_tuning_corners.png"

# Ends of the temperature range and the loop's targets
ENDS_C = (-40.0, 125.0)
TARGETS_GHZ = {12: 3.0, 16: 4.0}

# Code lines in the DCO's port order
LINES = ("r0", "r1", *(f"c{bit}" for bit in range(6)), *(f"f{unit}" for unit in range(31)), "p")

# Sweep timing
# After a fine or proportional change the first rise of n0 lands within a
# period, so timing from the second rise leaves one to two periods to
# settle. After the start the period settles with a time constant of about
# 200 ps instead (0.16% off four periods in at range 3, the same with 20
# ohm code lines), and a change of range or a carry into coarse bit 5 left
# the next code's first and last timed periods 0.02% to 0.18% apart. So a
# sweep holds one range, and its first code is timed from the first rise
# 1.8 ns after the enable (1.5 ns left a slow code at 125 C 0.013% off).
START_PS = 150.0
RAMP_PS = 50.0
EDGE_PS = 20.0
WARM_PS = 1800.0
SETTLE_RISE = 2
START_RISE = 1
TIMED = 3

# Carries inside a sweep
# A carry code (c-1, fine 31) whose period lies within JOIN above the fastest
# code of coarse c's sweep is timed at the end of that sweep instead of in a
# sweep of its own, at a step up to JOIN shorter than its own. That reads it
# up to 0.22 JOIN higher in frequency (the trap error of 0.11% at 80 steps
# goes with the square of the step). A sweep whose codes changed phase moved
# them by up to 90 ppm (range 3, tt), so JOIN leaves the pair (c-1, 31) and
# (c, 0), 2% to 3% apart, in sweeps of their own. A carry into coarse
# bit 5 at range 0 (tt) left the period 530 ppm long one period after the
# change and 120 ppm two periods after, so the code after a carry is timed
# from its second rise CARRY_PS after the change.
JOIN = 0.02
CARRY_PS = 500.0

# Extra rise of settling after a change of period above this fraction
JUMP = 0.06

# Sweeps resumed from a saved state
# Only the first sweep of a chain starts the ring from the enable. Every
# sweep saves each node's voltage at its last timed rise, and the next sweep
# of its chain starts from those voltages with the supply and enable already
# up, changes to its own first code at once with real edges and times it
# from the first rise RESUME_PS later, as long as a code after a carry
# waits. After a jump from coarse 31 fine 31 to coarse 63 fine 31
# (range 3, tt) the first code read within 10 ppm of its value after a
# 1.8 ns warm-up, timed from the third rise 300, 800 or 1600 ps after the
# change. A change of coarse bit 5 settles longer: timed from the first rise
# 500 ps after the change from coarse 16 fine 0, range 3's coarse 32 fine
# 31 read 149 ppm long (tt), so such a change waits RESUME_BIT5_PS.
RESUME_PS = 500.0
RESUME_BIT5_PS = 1200.0

# Newton tolerance of the sweeps
# reltol 1e-2 takes 12% fewer Newton iterations than the default 1e-3 and
# reads periods 5 to 16 ppm shorter (range 1, coarse 63, tt).
SWEEP_RELTOL = 1e-2

# Window of a code over its guessed time to the last timed rise
# Mids are timed from a rough guess. Every later code's guess is scaled by its
# range's measured mid, which leaves a few percent of code slope to cover.
MARGIN_GUESS = 1.25
MARGIN_SCALED = 1.05
DRIFT_PER_C = 0.0009
ROUGH_STEP = 3.0

# Time steps a period of a sweep's fastest code, and codes a sweep at most
# The trap rule's error in period goes with the square of the step: 0.28%
# long at 50 steps a period, 0.11% at 80, 0.07% at 100 and 0.02% at 200
# (range 0 mid, tt). The first and last timed periods of a settled code
# differ by up to 0.06% at 50 steps and 0.03% at 80. The fine bank spans at
# most 7% of the period at one coarse code, so the codes of one sweep differ
# in error by 0.015% at most.
STEPS_PER_PERIOD = 80
CHUNK = 10

# Retries, and the largest difference of the first and last timed periods
# The check finds a code still settling from a carry or the start (0.08% to
# 0.18% seen) above the numerical jitter of single periods.
RETRIES = 2
SETTLE_LIMIT = 5e-4

# Halvings of the detector's 300 ps skew bracket
# The model reads the offset alone, and ngspice prints the edge times behind
# it to 0.01 ps. 18 halvings place the last probe within 0.0011 ps of the
# flip. 16 moved the offset at tt by one printed digit, 2.84 to 2.85 ps. The
# detector's own bench keeps 24 for its resolve window.
DETECTOR_STEPS = 18

# ngspice processes at once over the transistor steps, and the model's processes
PROCESSES = 3
MODEL_PROCESSES = 2

# Niceness of the bench and its ngspice runs
# Under signoff the loop bench's ten-cycle run ends the run last, so this
# bench gives way to it when the corner jobs share the cores.
NICENESS = 5


class SweepError(spice.SimulationError):
    pass


class WindowError(SweepError):
    """A timed edge fell outside its code's window, so the periods were guessed short."""


def report(message):
    print(message, file=sys.stderr, flush=True)


def temperature_key(temp):
    return f"{float(temp):g}"


# Code lines
def code_levels(code):
    """Return the logic level of every code line for a (range, coarse, fine, p) code."""
    band, coarse, fine, proportional = dco.check_code(code)
    levels = {"r0": band & 1, "r1": band >> 1, "p": proportional}
    for bit in range(6):
        levels[f"c{bit}"] = (coarse >> bit) & 1
    for unit in range(31):
        levels[f"f{unit}"] = int(unit < fine)
    return levels


def plan_sweep(codes, periods_ps, margin, stretch=1.0, step_scale=1.0, warm_ps=WARM_PS, resume=None):
    """Place each code's change and window in one transient.

    Returns the segments (code, change_ps, after_ps, first_rise, end_ps), the
    stop time and the largest step, STEPS_PER_PERIOD a period of the fastest
    code. Each code is timed from its first_rise after after_ps, the first
    code warm_ps after the enable and a code after a change of coarse code
    CARRY_PS after its change. The rough runs change range without waiting.

    A resumed sweep (resume = (code, period_ps) of the saved state) holds
    that code at the start, changes to its first code at once and times it
    from the first rise warm_ps after the change.
    """
    if not codes or len(codes) != len(periods_ps):
        raise ValueError("a sweep needs one guessed period for each code")
    if not all(period > 0 for period in periods_ps):
        raise ValueError(f"guessed periods {periods_ps} must be positive")
    if resume is not None and not resume[1] > 0:
        raise ValueError(f"resumed state's period {resume[1]} must be positive")
    segments = []
    change = 0.0 if resume else START_PS
    for index, (code, period) in enumerate(zip(codes, periods_ps)):
        if index == 0 and resume is None:
            first, after = START_RISE, START_PS + warm_ps
        elif index == 0:
            first, after = START_RISE, change + warm_ps
        else:
            jump = abs(period / periods_ps[index - 1] - 1.0)
            carry = code[0] == codes[index - 1][0] and code[1] != codes[index - 1][1]
            first, after = SETTLE_RISE + (1 if jump > JUMP else 0), change + (CARRY_PS if carry else 0.0)
        end = after + EDGE_PS + (first + TIMED) * period * margin * stretch
        segments.append({"code": tuple(code), "change_ps": change, "after_ps": after, "first_rise": first,
                         "end_ps": end})
        change = end
    plan = {"segments": segments, "tstop_ps": change,
            "tstep_ps": min(periods_ps) / STEPS_PER_PERIOD * step_scale}
    if resume is not None:
        plan["resume"] = {"code": tuple(resume[0]), "period_ps": resume[1]}
    return plan


def sweep_lines(plan, nodes=(), state=None):
    """Return sweep_codes.spice: the code line sources, the timed edges and the saved state.

    nodes names the nodes whose voltages are saved at the last timed rise,
    and state gives a resumed sweep's starting node voltages.
    """
    segments = plan["segments"]
    resume = plan.get("resume")
    if (resume is None) != (state is None):
        raise ValueError("a resumed plan needs a state, and only a resumed plan takes one")
    levels = [code_levels(segment["code"]) for segment in segments]
    lines = [f"* Code lines and timed edges for {len(segments)} codes, written by bench/blocks.py"]

    # Ramp each line with the supply, then step it with real edges
    # A resumed sweep holds the saved code from the start instead.
    if resume is None:
        starts, changes = levels[0], list(zip(levels, levels[1:], segments[1:]))
    else:
        saved = code_levels(resume["code"])
        starts, changes = saved, list(zip([saved] + levels, levels, segments))
    for name in LINES:
        if resume is None:
            points = ["0 0", f"{RAMP_PS:g}p {{vdd*{starts[name]}}}"]
        else:
            points = [f"0 {{vdd*{starts[name]}}}"]
        for before, after, segment in changes:
            if before[name] != after[name]:
                change = segment["change_ps"]
                if change > 0:
                    points.append(f"{change:.3f}p {{vdd*{before[name]}}}")
                points.append(f"{change + EDGE_PS:.3f}p {{vdd*{after[name]}}}")
        lines.append(f"v{name} {name}_source 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}_source {name} 200")

    # Time three periods of n0 after each change
    # The edge times print to six digits, too coarse late in a sweep, so the
    # periods are measured as differences.
    for index, segment in enumerate(segments):
        first, last, after = segment["first_rise"], segment["first_rise"] + TIMED, f"td={segment['after_ps']:.3f}p"
        edge = "v(n0) val={vdd/2}"
        lines.append(f".meas tran k{index}_start when v(n0)={{vdd/2}} rise={first} {after}")
        lines.append(f".meas tran k{index}_end when v(n0)={{vdd/2}} rise={last} {after}")
        lines.append(f".meas tran k{index}_span trig {edge} rise={first} {after} targ {edge} rise={last} {after}")
        lines.append(f".meas tran k{index}_first trig {edge} rise={first} {after} targ {edge} rise={first + 1} {after}")
        lines.append(f".meas tran k{index}_last trig {edge} rise={last - 1} {after} targ {edge} rise={last} {after}")

    # Save every node at the last timed rise
    if nodes:
        segment = segments[-1]
        crossing = f"when v(n0)={{vdd/2}} rise={segment['first_rise'] + TIMED} td={segment['after_ps']:.3f}p"
        lines += [f".meas tran s{index} find v({node}) {crossing}" for index, node in enumerate(nodes)]

    # Start from the saved node voltages
    if state is not None:
        items = [f"v({node})={value:.9g}" for node, value in state.items()]
        lines += [".ic " + " ".join(items[start:start + 8]) for start in range(0, len(items), 8)]
    return "\n".join(lines) + "\n"


def sweep_deck(plan):
    """Return the sweep deck set to a plan's stop time and step.

    A resumed sweep's supply and enable are up from the start, since the
    ring's state comes from the sweep before it.
    """
    text = SWEEP_DECK.read_text().replace("../../analog/dco.sp", str(ROOT / "analog" / "dco.sp"))
    text, count = re.subn(r"^\.param tstart=.*$",
                          f".param tstart={START_PS:g}p tstop={plan['tstop_ps']:.3f}p "
                          f"tstep={plan['tstep_ps']:.4f}p", text, flags=re.MULTILINE)
    if count != 1:
        raise SweepError(f"{SWEEP_DECK.name}: parameter line not found")

    # Set the sweeps' Newton tolerance
    text, count = re.subn(r"^(\.option method=trap klu.*)$", rf"\1\n.option reltol={SWEEP_RELTOL:g}", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise SweepError(f"{SWEEP_DECK.name}: option line not found")

    # Hold the supply and enable up in a resumed sweep
    if "resume" in plan:
        text, supply = re.subn(r"^vsupply vdd 0 pwl\(.*\)$", "vsupply vdd 0 {vdd}", text, flags=re.MULTILINE)
        text, enable = re.subn(r"^venable enable_source 0 pwl\(.*\)$", "venable enable_source 0 {vdd}", text,
                               flags=re.MULTILINE)
        if supply != 1 or enable != 1:
            raise SweepError(f"{SWEEP_DECK.name}: supply or enable source not found")
    return text


def sweep_periods(text, plan):
    """Return each code's period in ps and its settling from a sweep's log.

    The settling is the difference of the first and last timed periods over
    the mean. Every measure must be printed, the timed edges must lie inside
    their code's window, and the periods must add up, else the sweep fails.
    """
    bad = spice.failures(text)
    if bad:
        raise SweepError(f"'{bad[0]}' in the sweep log")
    values = spice.measures(text)
    periods, settles = [], []
    for index, segment in enumerate(plan["segments"]):
        names = {part: f"k{index}_{part}" for part in ("start", "end", "span", "first", "last")}
        missing = [name for name in names.values() if name not in values]
        if missing:
            raise SweepError(f"code {segment['code']}: {missing[0]} not in the sweep log")
        found = {part: values[name] * 1e12 for part, name in names.items()}
        if not all(math.isfinite(value) for value in found.values()):
            raise SweepError(f"code {segment['code']}: a measure is not finite")
        if not (0 < found["first"] < found["span"] and 0 < found["last"] < found["span"]):
            raise SweepError(f"code {segment['code']}: periods {found} do not fit the timed span")
        if abs(found["end"] - found["start"] - found["span"]) > 1e-3 * found["span"]:
            raise SweepError(f"code {segment['code']}: edges {found['start']:.1f} and {found['end']:.1f} ps "
                             f"do not match the span {found['span']:.3f} ps")
        if found["start"] <= segment["after_ps"] or found["end"] >= segment["end_ps"]:
            raise WindowError(f"code {segment['code']}: timed edges {found['start']:.1f} to {found['end']:.1f} ps "
                              f"outside its window {segment['after_ps']:.1f} to {segment['end_ps']:.1f} ps")
        period = found["span"] / TIMED
        periods.append(period)
        settles.append(abs(found["first"] - found["last"]) / period)
    return periods, settles


def sweep_state(text, nodes):
    """Return {node: volts} saved at a sweep's last timed rise, failing on a missing or odd value."""
    values = spice.measures(text)
    state = {}
    for index, node in enumerate(nodes):
        value = values.get(f"s{index}")
        if value is None or not math.isfinite(value) or abs(value) > 5.0:
            raise SweepError(f"saved voltage of {node} is {value!r}")
        state[node] = value
    return state


def resume_wait(saved, code):
    """Return the time from a resumed sweep's change to its first code's timing."""
    return RESUME_BIT5_PS if (saved[1] >> 5) != (code[1] >> 5) else RESUME_PS


def run_sweep(codes, periods_ps, folder, header, margin, step_scale=1.0, settle_limit=SETTLE_LIMIT, nodes=(),
              resume=None):
    """Run one sweep in its own folder; return {code: period_ps} and the worst settling.

    A code whose edges leave its window reruns the sweep with every window
    1.3 times as long, and a run that aborts on a timestep too small reruns
    with a step 0.9 times as long. A first code whose settling is the
    sweep's worst and over the limit reruns the sweep with twice the time
    before its first timed edge. The limit itself never changes.

    With nodes the sweep saves those nodes' voltages at its last timed rise
    in state.json. resume = {"code", "period_ps", "state"} starts the sweep
    from a state another sweep saved, with resume_wait before its first
    timed rise instead of WARM_PS.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    spice.write_cells(folder)
    deck = folder / SWEEP_DECK.name
    saved = None if resume is None else (tuple(resume["code"]), resume["period_ps"])
    stretch, warm = 1.0, (WARM_PS if resume is None else resume_wait(resume["code"], codes[0]))
    for attempt in range(RETRIES + 1):
        plan = plan_sweep(codes, periods_ps, margin, stretch, step_scale, warm, saved)
        state = None if resume is None else resume["state"]
        (folder / "sweep_codes.spice").write_text(sweep_lines(plan, nodes, state))
        deck.write_text(sweep_deck(plan))
        (folder / "plan.json").write_text(json.dumps(plan, indent=1))
        try:
            text = spice.run(deck, folder)
            periods, settles = sweep_periods(text, plan)

            # Wait longer for a first code still settling from the start
            # Seen on the DCO with the circuit fault's coarse bank (range 1,
            # coarse 31, fine 31, tt): 604 ppm after 1.8 ns, 88 ppm after 3.6 ns.
            start_bound = settle_limit is not None and settles[0] > settle_limit and settles[0] == max(settles)
            if start_bound and attempt < RETRIES:
                warm *= 2
                report(f"  retrying {folder.name}: code {codes[0]} still settling from the start "
                       f"({settles[0] * 1e6:.0f} ppm), timed {warm:g} ps after the "
                       + ("enable" if resume is None else "change"))
                continue
            break
        except spice.SimulationError as error:
            log = folder / (deck.stem + ".log")
            logged = log.read_text().lower() if log.exists() else ""
            if attempt == RETRIES:
                raise
            if isinstance(error, WindowError) or "out of interval" in logged:
                stretch *= 1.3
            elif "timestep too small" in logged:
                step_scale *= 0.9
            else:
                raise
            report(f"  retrying {folder.name}: {error}")
    worst = max(settles)
    if settle_limit is not None and worst > settle_limit:
        index = settles.index(worst)
        raise SweepError(f"{folder.name}: code {codes[index]} still settling, first and last timed periods "
                         f"differ by {worst * 1e6:.0f} ppm")
    if nodes:
        (folder / "state.json").write_text(json.dumps(sweep_state(text, nodes)))
    return dict(zip((tuple(code) for code in codes), periods)), worst


def state_nodes(folder, header):
    """Return the sweep deck's nodes that a saved state holds, from an operating point.

    The sources' own nodes and ground are left out, and so are device
    internal nodes, which the operating point of a resumed sweep solves.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    spice.write_cells(folder)
    plan = plan_sweep([mid_codes()[0]], [400.0], 1.0)
    (folder / "sweep_codes.spice").write_text(sweep_lines(plan))
    text, count = re.subn(r"^\.tran .*$", ".op", sweep_deck(plan), flags=re.MULTILINE)
    if count != 1:
        raise SweepError(f"{SWEEP_DECK.name}: .tran line not found")
    deck = folder / "state_nodes.sp"
    deck.write_text(text)
    log = spice.run(deck, folder, expect=())
    table = re.search(r"^\s*Node\s+Voltage\s*$(.*?)^\s*Source\s+Current", log, re.MULTILINE | re.DOTALL)
    if table is None:
        raise SweepError(f"{deck.name}: no node table in the log")
    nodes = []
    for line in table.group(1).splitlines():
        parts = line.split()
        if len(parts) != 2 or set(parts[0]) <= set("-"):
            continue
        name = parts[0].lower()
        if "#" in name or name == "vdd" or name.endswith("_source"):
            continue
        nodes.append(name)
    if "n0" not in nodes or "vhi" not in nodes or len(nodes) < 50:
        raise SweepError(f"{deck.name}: {len(nodes)} nodes read, the ring's among them expected")
    return nodes


# Codes
def corner_codes():
    """Return the corner temperature's codes: every range's grid at p = 0 and 1, and the carries."""
    codes = [(band, coarse, fine, proportional) for band in range(dco.RANGES) for coarse in (0, 32, dco.COARSE_MAX)
             for fine in (0, 16, dco.FINE_MAX) for proportional in (0, 1)]
    return list(dict.fromkeys(codes + dco.carry_codes()))


def mid_codes():
    return [(band, 32, 16, 0) for band in range(dco.RANGES)]


def end_codes(ranges):
    """Return the codes measured at the other temperatures: the mids and the picked ranges' grids."""
    codes = mid_codes()
    for band in sorted(ranges):
        codes += [(band, coarse, fine, 0) for coarse in (0, 32, dco.COARSE_MAX) for fine in (0, 16, dco.FINE_MAX)]
        codes.append((band, 32, 16, 1))
    return list(dict.fromkeys(codes))


def picked_ranges(mids_ghz):
    """Return the ranges the finder picks at N = 12 and 16 from the range mids.

    The finder logic's own pick from the gate counts is taken as well, so the
    tables hold every range either rule chooses.
    """
    from model import finder

    picks = {dco.pick_range(mids_ghz, target) for target in TARGETS_GHZ.values()}
    counts = [int(value * 256) for value in mids_ghz]
    picks |= {int(finder.pick_range(counts, n == 16)) for n in TARGETS_GHZ}
    return picks


def corner_model_table(rows, temp):
    """Return the model's DcoTable of a corner's rows, read as model.corner.load reads the record."""
    from model.dco import TemperatureTable

    return TemperatureTable({float(temp): rows}).table(float(temp))


def finder_codes(model_table):
    """Return {N: codes} of the (range, coarse, fine) codes the finder solves at N = 12 and 16.

    The codes are model.finder's, bit-exact, over every combination of count
    offsets that the model's finder figure walks.
    """
    from model.finder import solved_codes

    return {n: solved_codes(model_table, n) for n in TARGETS_GHZ}


def finder_summaries(record):
    """Return the finder's summary at N = 12 and 16 on a record's corner table and finder rows."""
    if "finder_rows" not in record:
        raise ValueError("the record has no finder_rows")
    rows = record["tables"][temperature_key(record["temperature"])]
    model_table = corner_model_table(rows, record["temperature"])
    measured = {tuple(int(value) for value in row[:3]): float(row[4]) for row in record["finder_rows"]}
    return summaries_on(model_table, measured)


def summaries_on(model_table, measured):
    """Return the finder's summary at N = 12 and 16 on a table and the periods measured at its codes."""
    from model.finder import finder_error_steps

    return {n: finder_error_steps(model_table, n, measured=measured) for n in TARGETS_GHZ}


# The corner table's grid, as model.corner.load reads a blocks record
GRID_COARSE = (0, 32, dco.COARSE_MAX)
GRID_FINE = (0, 16, dco.FINE_MAX)


class FinderTable:
    """The corner's DCO table as the finder reads it, from the grid codes measured so far.

    A code of the blocks bench's grid (coarse 0, 32 and 63, fine 0, 16 and 31,
    p = 0) reads as measured, rounded as the record's rows are, and any other
    code through model.dco's bilinear reading of its grid cell. Wherever the
    grid points a reading weighs equal the blocks bench's, the reading equals
    its table's to every bit. Codes off the grid are left out, as the model
    leaves out the carries.

    With a guess, a reading that weighs a grid point not measured returns the
    guess and keeps the point in `missing`. Without one it raises TableError.
    """

    def __init__(self, periods, guess=None):
        self.periods = {tuple(code[:3]): round(float(period), 5) for code, period in periods.items()
                        if code[1] in GRID_COARSE and code[2] in GRID_FINE and code[3] == 0}
        self.guess = guess
        self.missing = set()

    def reading(self, range_code, coarse, fine, fill):
        """Return the bilinear reading with every grid point not measured set to fill, a dict or a value."""
        from model.dco import DcoTable

        def value(point):
            if point in self.periods:
                return self.periods[point]
            return fill.get(point, 0.0) if isinstance(fill, dict) else fill

        grid = [[value((range_code, grid_coarse, grid_fine)) for grid_fine in GRID_FINE]
                for grid_coarse in GRID_COARSE]
        entry = {"coarse": np.array(GRID_COARSE, dtype=float), "fine": np.array(GRID_FINE, dtype=float),
                 "period": np.array(grid, dtype=float)}
        return float(DcoTable._bilinear(entry, coarse, fine))

    def period(self, range_code, coarse, fine, p=0):
        """Return the period in ps at p = 0."""
        from model.dco import TableError

        if p:
            raise TableError("the finder reads the DCO at p = 0 only")
        if (range_code, coarse, fine) in self.periods:
            return self.periods[(range_code, coarse, fine)]
        found = self.reading(range_code, coarse, fine, 0.0)
        if found == self.reading(range_code, coarse, fine, 1.0):
            return found

        # Find the grid points the reading weighs
        absent = [(range_code, grid_coarse, grid_fine) for grid_coarse in GRID_COARSE for grid_fine in GRID_FINE
                  if (range_code, grid_coarse, grid_fine) not in self.periods]
        needed = {point for point in absent if self.reading(range_code, coarse, fine, {point: 1.0}) != found}
        if self.guess is None:
            raise TableError(f"range {range_code} coarse {coarse} fine {fine} reads grid points "
                             f"{sorted(needed)} that were not measured")
        self.missing |= needed
        return self.guess((range_code, coarse, fine, 0))

    def table(self, temperature):
        """Return this table, as model.corner's Corner.table.table does for the corner's temperature."""
        return self


def guess_period_ps(code, process, temp, corner_temp):
    """Return a rough period at a temperature, to size a sweep's windows."""
    return dco.guess_period_ps(code, process) * (1.0 + DRIFT_PER_C * (temp - corner_temp))


def chunks(codes, periods, size=CHUNK):
    """Group codes into sweeps of one range and coarse code, each in order of period.

    A code alone at its coarse code joins the end of the sweep of the next or
    previous coarse code when its period lies from that sweep's fastest to
    JOIN above it. That sweep's step and its own codes' runs stay as they
    were, and each sweep takes one such code at most.
    """
    order = sorted(range(len(codes)), key=lambda index: (codes[index][0], codes[index][1], periods[index]))
    groups, current = [], []
    for index in order:
        if current and (len(current) == size or codes[current[0]][:2] != codes[index][:2]):
            groups.append(current)
            current = []
        current.append(index)
    if current:
        groups.append(current)

    # Append each lone carry code to a neighbour's sweep
    joined = set()
    for group in list(groups):
        if len(group) != 1 or id(group) in joined:
            continue
        band, coarse = codes[group[0]][:2]
        period = periods[group[0]]
        for step in (1, -1):
            host = next((other for other in groups if other is not group
                         and codes[other[0]][:2] == (band, coarse + step)
                         and id(other) not in joined and len(other) < size), None)
            if host is None:
                continue
            fastest = min(periods[member] for member in host)
            if fastest <= period <= fastest * (1.0 + JOIN):
                host.append(group[0])
                joined.add(id(host))
                groups.remove(group)
                break
    return [[codes[index] for index in group] for group in groups]


# Figures
def frequencies(table_ps):
    return {code: 1e3 / period for code, period in table_ps.items()}


def band_overlap(table_ghz):
    """Return the worst overlap of adjacent coarse bands in MHz and where it is (range, carry)."""
    overlaps = dco.band_overlaps(table_ghz)
    where = min(overlaps, key=overlaps.get)
    return overlaps[where], where


def range_overlaps(table_ghz):
    """Return how far each range's top lies above the next range's bottom, in MHz.

    The top is coarse 63 fine 31 and the bottom coarse 0 fine 0, both at p = 0;
    a negative overlap is a gap.
    """
    overlaps = {}
    for band in range(dco.RANGES - 1):
        top = table_ghz[(band, dco.COARSE_MAX, dco.FINE_MAX, 0)]
        bottom = table_ghz[(band + 1, 0, 0, 0)]
        overlaps[(band, band + 1)] = (top - bottom) * 1e3
    return overlaps


def range_overlap(table_ghz):
    """Return the worst range overlap in MHz and the pair of ranges."""
    overlaps = range_overlaps(table_ghz)
    where = min(overlaps, key=overlaps.get)
    return overlaps[where], where


def extremes(table_ghz):
    """Return the lowest and highest frequency in GHz and their codes."""
    low = min(table_ghz, key=table_ghz.get)
    high = max(table_ghz, key=table_ghz.get)
    return table_ghz[low], low, table_ghz[high], high


def transistor_figures(record):
    """Return the bench's transistor figures from a record, in print order."""
    corner_table = table_from_rows(record["tables"][temperature_key(record["temperature"])])
    table_ghz = frequencies(corner_table)
    figures = {}
    low, _, high, _ = extremes(table_ghz)
    figures["dco_low_ghz"] = low
    figures["dco_high_ghz"] = high
    figures["band_overlap_mhz"], _ = band_overlap(table_ghz)
    figures["range_overlap_mhz"], _ = range_overlap(table_ghz)

    # Name the tables' temperatures
    temps = sorted(float(key) for key in record["tables"])
    figures["table_cold_c"] = temps[0]
    figures["table_corner_c"] = float(record["temperature"])
    figures["table_hot_c"] = temps[-1]
    for temp in temps:
        label = "corner" if temp == float(record["temperature"]) else ("cold" if temp == temps[0] else "hot")
        figures[f"table_{label}_codes"] = len(record["tables"][temperature_key(temp)])

    # Give each range's datasheet figures
    for band, entry in dco.tuning_figures(table_ghz).items():
        figures[f"range{band}_mid_ghz"] = entry["mid_ghz"]
        figures[f"range{band}_period_ratio"] = entry["ratio"]
        figures[f"range{band}_fine_step_mhz"] = entry["fine_step_mhz"]
        figures[f"range{band}_fine_span_steps"] = entry["fine_span_steps"]
        figures[f"range{band}_proportional_mhz"] = entry["proportional_mhz"]
        figures[f"range{band}_proportional_units"] = entry["proportional_units"]
    return figures


# Record
def table_rows(table_ps):
    return [[*code, round(period, 5)] for code, period in sorted(table_ps.items())]


def table_from_rows(rows):
    """Return {code: period_ps} from rows [range, coarse, fine, p, period_ps]."""
    table = {}
    for row in rows:
        if len(row) != 5:
            raise ValueError(f"table row {row!r} is not [range, coarse, fine, p, period_ps]")
        code = dco.check_code(row[:4])
        period = float(row[4])
        if not (math.isfinite(period) and period > 0):
            raise ValueError(f"table row {row!r} has no positive period")
        if code in table:
            raise ValueError(f"code {code} appears twice")
        table[code] = period
    return table


def read_record(path):
    """Read a blocks record and check its tables."""
    record = json.loads(Path(path).read_text())
    for key in ("corner", "temperature", "tables", "delays"):
        if key not in record:
            raise ValueError(f"{path}: record has no {key}")
    if temperature_key(record["temperature"]) not in record["tables"]:
        raise ValueError(f"{path}: no table at the corner's own temperature")
    for rows in record["tables"].values():
        table_from_rows(rows)
    if "finder_rows" in record:
        check_finder_rows(record["finder_rows"])
    return record


def check_finder_rows(rows):
    """Check the finder rows: [range, coarse, fine, 0, period_ps], each code once."""
    if not isinstance(rows, list):
        raise ValueError("finder_rows must be a list of rows")
    table = table_from_rows(rows)
    if any(code[3] != 0 for code in table):
        raise ValueError("finder_rows must be at p = 0")
    return table


# Steps
class Gate:
    """Slots for ngspice runs shared by the step processes; urgent runs go first.

    The divider and detector runs are urgent, so their long runs start early
    and the many DCO sweeps fill the slots around them.
    """

    def __init__(self, context, slots):
        self.condition = context.Condition()
        self.free = context.Value("i", slots, lock=False)
        self.urgent = context.Value("i", 0, lock=False)

    def acquire(self, urgent):
        with self.condition:
            if urgent:
                self.urgent.value += 1
            while self.free.value == 0 or (not urgent and self.urgent.value > 0):
                self.condition.wait()
            self.free.value -= 1
            if urgent:
                self.urgent.value -= 1

    def release(self):
        with self.condition:
            self.free.value += 1
            self.condition.notify_all()


def gate_processes(gate, urgent):
    """Route every ngspice run of this process through the gate."""
    run = spice.run

    def gated(*args, **kwargs):
        gate.acquire(urgent)
        try:
            return run(*args, **kwargs)
        finally:
            gate.release()

    spice.run = gated


def clear_sweeps(folder):
    """Remove an earlier run's sweep folders, whose plans would outlive a regrouping."""
    for old in sorted(Path(folder).glob("t*_*")):
        if old.is_dir() and (old / "plan.json").exists():
            shutil.rmtree(old)


class Chains:
    """One bench run's DCO sweeps, chained by temperature and range.

    Every sweep of a chain saves its last state, and the next sweep of that
    temperature and range resumes from it, also across calls of run.
    """

    def __init__(self, folder, headers, nodes):
        self.folder = Path(folder)
        self.headers = headers
        self.nodes = nodes
        self.states = {}
        self.settles = []

    def rough(self, temp, label, codes, periods, margin):
        """Run one rough sweep at three times the step, outside the chains and the settling check."""
        table, _ = run_sweep(codes, periods, self.folder / f"t{temperature_key(temp)}_{label}", self.headers[temp],
                             margin, ROUGH_STEP, None)
        return temp, table

    def chain(self, items, margin):
        """Run one temperature and range's sweeps in turn, each resumed from the last one's state if any."""
        found = []
        for temp, label, codes, periods in items:
            key = (temp, codes[0][0])
            resume = None
            if key in self.states:
                code, period, saved = self.states[key]
                resume = {"code": code, "period_ps": period, "state": json.loads(saved.read_text())}
            sweep_folder = self.folder / f"t{temperature_key(temp)}_{label}"
            table, worst = run_sweep(codes, periods, sweep_folder, self.headers[temp], margin, nodes=self.nodes,
                                     resume=resume)
            self.settles.append(worst)
            self.states[key] = (tuple(codes[-1]), table[tuple(codes[-1])], sweep_folder / "state.json")
            found.append((temp, table))
        return found

    def run(self, work, margin=MARGIN_SCALED):
        """Run the work's sweeps, (temp, label, codes, periods) each; return {temp: {code: period_ps}}."""
        tables = {temp: {} for temp in self.headers}

        # Chain the sweeps of each temperature and range, slowest coarse code first
        # A chain never changes range. Resumed from range 0's coarse 63, range
        # 1's coarse 0 (tt) left its first code 816 ppm apart in its first and
        # last timed periods 420 ps after the change.
        chains = {}
        for item in work:
            chains.setdefault((item[0], item[2][0][0]), []).append(item)

        # Start the chains of most time steps first
        def points(items):
            total = 0.0
            for index, (temp, _, codes, periods) in enumerate(items):
                wait = RESUME_BIT5_PS if index or (temp, codes[0][0]) in self.states else START_PS + WARM_PS
                total += (wait + (SETTLE_RISE + TIMED) * margin * sum(periods)) / min(periods)
            return total

        order = sorted(chains, key=lambda key: -points(chains[key]))
        with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
            for job in [pool.submit(self.chain, chains[key], margin) for key in order]:
                for temp, table in job.result():
                    tables[temp].update(table)
        return tables


def chunked(temp, codes, periods, prefix="sweep"):
    """Return the work items of a temperature's codes, in sweeps of one range and coarse code."""
    return [(temp, f"{prefix}{index}", part, [periods[code] for code in part])
            for index, part in enumerate(chunks(codes, [periods[code] for code in codes]))]


def scaled_period_ps(code, process, temp, corner_temp, mids_ps):
    """Return a code's guessed period scaled by its range's measured mid, {mid code: period_ps}."""
    mid = (code[0], 32, 16, 0)
    return guess_period_ps(code, process, temp, corner_temp) * mids_ps[mid] / guess_period_ps(
        mid, process, temp, corner_temp)


def needed_ranges(process, mids_ghz):
    """Return the ranges the end temperatures' tables need, from {temperature: range mids in GHz}.

    These are the ranges the finder picks at any of the temperatures, and
    the ranges the model's ramps from both ends of the pick start in.
    """
    from model.corner import pick_end_ranges

    ranges = set()
    for mids in mids_ghz.values():
        ranges |= picked_ranges(mids)
    ends = pick_end_ranges(process, {temp: mids_ghz[temp] for temp in ENDS_C})
    for found in ends.values():
        ranges |= set(found)
    return ranges


def dco_tables(corner_name, corner, folder, wires):
    """Measure the DCO tables at the corner's temperature and at both ends."""
    folder = Path(folder)
    corner_temp = float(corner["temp"])
    temps = sorted({corner_temp, *ENDS_C})

    clear_sweeps(folder)
    headers = {temp: dco.header_text(corner_name, None if temp == corner_temp else temp, wires) for temp in temps}
    process = corner["process"]

    # Save each sweep's last state for the next sweep of its chain, or the finder's
    nodes = state_nodes(folder / "nodes", headers[corner_temp])
    report(f"blocks: a saved state holds {len(nodes)} nodes")
    chains = Chains(folder, headers, nodes)

    # Find the range mids roughly at every temperature
    # These runs take three times the step and change range between codes,
    # which the pick and the windows allow, and their values stay out of the
    # tables.
    mids = mid_codes()
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        jobs = [pool.submit(chains.rough, temp, "rough", mids, [guess_period_ps(code, process, temp, corner_temp)
                                                                for code in mids], MARGIN_GUESS)
                for temp in temps]
        rough = dict(job.result() for job in jobs)
    for temp in temps:
        report(f"blocks: rough range mids at {temp:g} C: "
               + ", ".join(f"{1e3 / rough[temp][code]:.3f}" for code in mids) + " GHz")

    # Scale each guess by its range's rough mid
    def scaled(code, temp):
        return scaled_period_ps(code, process, temp, corner_temp, rough[temp])

    # Sweep the corner's codes and the picked ranges at both ends
    ranges = needed_ranges(process, {temp: [1e3 / rough[temp][code] for code in mids] for temp in temps})
    report(f"blocks: finder and the ends of its pick take ranges {sorted(ranges)} at N = 12 and 16")
    work = []
    for temp in temps:
        codes = corner_codes() if temp == corner_temp else end_codes(ranges)
        work += chunked(temp, codes, {code: scaled(code, temp) for code in codes})
    report(f"blocks: {sum(len(item[2]) for item in work)} codes in {len(work)} sweeps")
    tables = chains.run(work)

    # Add any range the measured mids pick that the rough ones missed
    missing = needed_ranges(process, {temp: [1e3 / tables[temp][code] for code in mids] for temp in temps}) - ranges
    if missing:
        report(f"blocks: measured mids also pick ranges {sorted(missing)}")
        work = []
        for temp in temps:
            codes = [code for code in end_codes(missing) if code not in tables[temp]]
            if codes:
                work += chunked(temp, codes, {code: scaled(code, temp) for code in codes}, "added")
        for temp, table in chains.run(work).items():
            tables[temp].update(table)

    # Measure the codes the finder solves on the corner's table
    # The guesses come from the table's straight lines, which a bank with
    # curvature or a coarse bit of the wrong weight misses by several
    # percent, so these windows take the rough margin.
    model_table = corner_model_table(table_rows(tables[corner_temp]), corner_temp)
    solved = finder_codes(model_table)
    for n, codes in solved.items():
        report(f"blocks: finder at N = {n} solves {', '.join(map(str, codes)) or 'no code'} on the "
               f"{corner_temp:g} C table")
    codes = sorted({(*code, 0) for found in solved.values() for code in found})
    fresh = [code for code in codes if code not in tables[corner_temp]]
    work = chunked(corner_temp, fresh, {code: model_table.period(*code) for code in fresh}, "finder")
    report(f"blocks: {len(fresh)} finder codes in {len(work)} sweeps, {len(codes) - len(fresh)} already in the "
           "table")
    found = dict(tables[corner_temp])
    found.update(chains.run(work, MARGIN_GUESS)[corner_temp] if work else {})
    finder_rows = table_rows({code: found[code] for code in codes})
    return {"tables": tables, "finder_rows": finder_rows, "settle_ppm": 1e6 * max(chains.settles),
            "sweeps": len(chains.settles)}


def finder_tables(corner_name, corner, folder, wires):
    """Measure on transistors what the finder reads at the corner's temperature.

    Three rounds of sweeps, each of the codes that a reading of the finder on
    the codes measured so far finds missing: the range mids, then coarse 63
    at fine 16 of every range the finder picks at N = 12 and 16 with any
    count offset, then the grid points the error's coarse step reads and the
    codes the finder solves. Returns the grid rows and the finder rows.
    """
    from model.finder import finder_error_steps

    folder = Path(folder)
    temp = float(corner["temp"])
    process = corner["process"]
    clear_sweeps(folder)
    headers = {temp: dco.header_text(corner_name, None, wires)}
    nodes = state_nodes(folder / "nodes", headers[temp])
    report(f"finder: a saved state holds {len(nodes)} nodes")
    chains = Chains(folder, headers, nodes)

    # Time the range mids, one chain a range
    mids = mid_codes()
    work = chunked(temp, mids, {code: guess_period_ps(code, process, temp, temp) for code in mids}, "mid")
    grid = chains.run(work, MARGIN_GUESS)[temp]
    report(f"finder: range mids at {temp:g} C: " + ", ".join(f"{1e3 / grid[code]:.4f}" for code in mids) + " GHz")

    def guess(code):
        return scaled_period_ps(code, process, temp, temp, grid)

    def measure(codes, label, margin):
        codes = sorted(set(codes) - set(grid))
        if codes:
            report(f"finder: {label} {', '.join(map(str, codes))}")
            work = chunked(temp, codes, {code: guess(code) for code in codes}, label)
            return chains.run(work, margin)[temp]
        return {}

    # Time coarse 63 of every range the finder picks
    probe = FinderTable(grid, guess)
    finder_codes(probe)
    grid.update(measure([(*point, 0) for point in probe.missing], "top", MARGIN_SCALED))

    # Time the grid points the error reads at the solved codes
    probe = FinderTable(grid, guess)
    solved = finder_codes(probe)
    if probe.missing:
        raise SweepError(f"the finder still reads {sorted(probe.missing)} with its five counts measured")
    for n, codes in solved.items():
        report(f"finder: N = {n} solves {', '.join(map(str, codes)) or 'no code'} on the {temp:g} C mids and tops")
    codes = sorted({(*code, 0) for found in solved.values() for code in found})
    stand_in = {code[:3]: guess(code) for code in codes}
    for n in TARGETS_GHZ:
        finder_error_steps(probe, n, measured=stand_in)
    grid.update(measure([(*point, 0) for point in probe.missing], "grid", MARGIN_SCALED))

    # Time the solved codes
    # Their guesses take no bank shape, which a coarse bit of the wrong weight
    # misses by several percent, so these windows take the rough margin.
    found = dict(grid)
    found.update(measure(codes, "finder", MARGIN_GUESS))
    return {"grid_rows": table_rows(grid), "finder_rows": table_rows({code: found[code] for code in codes}),
            "settle_ppm": 1e6 * max(chains.settles), "sweeps": len(chains.settles)}


def finder_figures(result, name, temp):
    """Return the finder's figures from finder_tables' rows, model_finder_steps as the model forms it."""
    from types import SimpleNamespace

    from model.corner import finder_step

    table = FinderTable(table_from_rows(result["grid_rows"]))
    measured = {code[:3]: period for code, period in check_finder_rows(result["finder_rows"]).items()}
    figures = {}
    for n, summary in summaries_on(table, measured).items():
        report(f"finder: {summary.line()}")
        codes = summary.nominal_codes
        figures.update({f"finder_n{n}_range": codes[0], f"finder_n{n}_coarse": codes[1],
                        f"finder_n{n}_fine": codes[2]})
        if math.isfinite(summary.worst_steps):
            figures[f"finder_n{n}_steps"] = summary.worst_steps

    # Form the row's figure with the model's own step
    # finder_step reads only these of the model's Corner.
    corner = SimpleNamespace(name=name, temperature=temp, table=table, finder_periods=measured)
    with contextlib.redirect_stdout(sys.stderr):
        figures["model_finder_steps"] = finder_step(corner, report)
    figures["finder_codes"] = len(measured)
    figures["finder_grid_codes"] = len(result["grid_rows"])
    return figures


def dividers_step(corner_name, folder, wires):
    import dividers

    return dividers.measure(corner_name, Path(folder) / "dividers", wires=wires)


def detector_step(corner_name, folder, wires):
    """Measure the detector's offsets to DETECTOR_STEPS halvings of the skew."""
    import detector

    return detector.measure(corner_name, Path(folder) / "detector", wires=wires, steps=DETECTOR_STEPS)


def tap_step(corner_name, folder, wires):
    """Measure the tap buffer's delay, ring node to prescaler clock."""
    import buffers

    folder = Path(folder) / "tap"
    vdd = buffers.prepare(folder, corner_name, wires)
    figures = buffers.tap_figures(buffers.run_deck(buffers.TAP_DECK, folder, buffers.TAP_MEASURES), vdd)
    return {name: value for name, value in figures.items() if name.startswith("tap_buf_delay")}


def tracked_code(record):
    """Return the code the loop tracks at, (range, coarse, fine, 0), and its measured period in ps.

    It is the finder's code at N = 16 at exact counts on the corner's table,
    read as the model reads the record, with its period from the finder rows.
    """
    from model.finder import finder_cases

    rows = record["tables"][temperature_key(record["temperature"])]
    _, codes, _ = finder_cases(corner_model_table(rows, record["temperature"]), 16)
    if codes is None:
        raise ValueError("the finder sets its error bit at N = 16 on the corner's table")
    periods = {tuple(int(value) for value in row[:3]): float(row[4]) for row in record["finder_rows"]}
    if codes not in periods:
        raise ValueError(f"the finder rows lack the finder's code {codes} at N = 16")
    return (*codes, 0), periods[codes]


def code_step(corner_name, folder, wires, code, period_ps):
    """Measure each bank's delay from its code line to the DCO's period at the tracked code."""
    import code_delay

    return code_delay.measure(corner_name, Path(folder) / "code_step", wires=wires, codes=code, period_ps=period_ps)


# Logic's share of the model's delays, from the routed flow, in ps
# Each figure is the flow's arrival less the transition of its input port
# (the kit cell the SDC drives it with), which stands for the analog block's
# output stage that the bench measures on transistors. ref_to_c runs from the
# ref_clk port to the c0 port and ref_to_hold_n to the hold_n port, clock
# tree and register included. ref_to_sync1 runs from the ref_clk port
# through the tree and the toggle's register to the first synchroniser flop
# of the dither, plus that flop's setup, and prescaler_to_sync1 is the
# prescaler clock's tree to that flop. early_to_p and prescaler_to_f are the
# flow bench's figures (Logic through the OpenROAD flow, Results) less the
# port's transition. Every output drives the flow's 5 fF port load. The slow
# and fast figures come from the kit's libraries at 0.63 V and 0.77 V, the
# typical ones from its TT libraries at 0.70 V, which the flow's power report
# also reads. The rest come from one run of the flow on this tree, timed path
# by path at each library by flow/logic_share.tcl and read from its reports
# (Loop model, Timing of the codes).
FLOW_DELAYS = {
    "slow": {"ref_to_c": 394.8, "ref_to_hold_n": 353.2, "early_to_p": 48.3, "prescaler_to_f": 344.5,
             "ref_to_sync1": 332.0, "prescaler_to_sync1": 74.3},
    "fast": {"ref_to_c": 187.4, "ref_to_hold_n": 169.2, "early_to_p": 20.5, "prescaler_to_f": 175.1,
             "ref_to_sync1": 160.2, "prescaler_to_sync1": 39.1},
    "typical": {"ref_to_c": 260.8, "ref_to_hold_n": 234.7, "early_to_p": 30.6, "prescaler_to_f": 241.1,
                "ref_to_sync1": 220.2, "prescaler_to_sync1": 51.9},
}
FLOW_LIBRARY = {"ss": "slow", "ff": "fast", "tt": "typical"}


def model_delays(measured, process):
    """Return the model's delays from the measured parts and the flow's share, and each delay's parts.

    measured holds the detector's, dividers', tap buffer's and code step's
    figures. Returns ({name: ps}, {name: [(part, ps)]}).
    """
    logic = FLOW_DELAYS[FLOW_LIBRARY[process]]
    parts = {
        "code_delay_ps": [("ref_buf", measured["ref_buf_delay_ps"]), ("logic to c0", logic["ref_to_c"]),
                          ("coarse bank", measured["coarse_bank_delay_ps"])],
        "p_delay_ps": [("ref_buf", measured["ref_buf_delay_ps"]), ("detector clock to q", measured["bbpd_clk_to_q_ps"]),
                       ("logic early to p", logic["early_to_p"]), ("p bank", measured["p_bank_delay_ps"])],
        "release_delay_ps": [("ref_buf", measured["ref_buf_delay_ps"]), ("logic to hold_n", logic["ref_to_hold_n"]),
                             ("prescaler setup", measured["prescaler_setup_ps"]),
                             ("less tap_buf", -measured["tap_buf_delay_ps"])],
        "count_delay_ps": [("tap_buf", measured["tap_buf_delay_ps"]), ("count_fe", measured["count_fe_delay_ps"])],
        "dither_delay_ps": [("tap_buf", measured["tap_buf_delay_ps"]), ("prescaler", measured["prescaler_delay_ps"]),
                            ("logic prescaler to f", logic["prescaler_to_f"]),
                            ("fine bank", measured["fine_bank_delay_ps"])],
        "handover_ps": [("ref_buf", measured["ref_buf_delay_ps"]), ("logic to sync1", logic["ref_to_sync1"]),
                        ("less tap_buf", -measured["tap_buf_delay_ps"]),
                        ("less prescaler", -measured["prescaler_delay_ps"]),
                        ("less prescaler tree to sync1", -logic["prescaler_to_sync1"])],
    }
    return {name: sum(value for _, value in items) for name, items in parts.items()}, parts


# Checks of the ISF that a finished jitter run can fail
ISF_CHECKS = ("twice the charge moved the shift", "kicks differ from node 0's shifted ISF",
              "linearity not checked")


def jitter_unmeasured(name, status, result):
    """Return whether the jitter step's ISF failed, or could not judge, its linearity or symmetry check.

    Its ngspice runs finished, so the other figures stand and the record is
    written without the jitter measurement. model_rj_ps is then not printed,
    which fails its row as unmeasured.
    """
    text = str(result)
    return (name == "jitter" and status != "ok" and text.startswith("JitterError:")
            and any(check in text for check in ISF_CHECKS))


def jitter_step(corner_name, folder, wires):
    """Measure the ring's ISF and device noise at 4.0 GHz, and the buffers' edge noise."""
    import jitter

    return jitter.measure(corner_name, Path(folder) / "jitter", wires)


def step_worker(function, arguments, gate, urgent, connection):
    """Run one step in its own process and send back (result, cpu seconds, wall seconds)."""
    gate_processes(gate, urgent)
    cpu, wall = spice.cpu_seconds(), time.time()
    try:
        result = function(*arguments)
        connection.send(("ok", result, spice.cpu_seconds() - cpu, time.time() - wall))
    except Exception as error:
        traceback.print_exc(file=sys.stderr)
        connection.send(("failed", f"{type(error).__name__}: {error}", spice.cpu_seconds() - cpu,
                         time.time() - wall))
    finally:
        connection.close()


def run_steps(steps, processes=PROCESSES):
    """Run the steps side by side, each in a process, sharing `processes` ngspice slots.

    steps maps a name to (function, arguments, urgent). Each step runs in its
    own process so its CPU time, ngspice included, is its own.
    """
    context = multiprocessing.get_context("fork")
    gate = Gate(context, processes)
    started = {}
    for name, (function, arguments, urgent) in steps.items():
        receive, send = context.Pipe(duplex=False)
        process = context.Process(target=step_worker, args=(function, arguments, gate, urgent, send), name=name,
                                  daemon=True)
        process.start()
        send.close()
        started[name] = (process, receive)
    results = {}
    for name, (process, receive) in started.items():
        try:
            results[name] = receive.recv()
        except EOFError:
            results[name] = ("failed", "step process ended without a result", float("nan"), float("nan"))
        process.join()
        if process.exitcode != 0 and results[name][0] == "ok":
            results[name] = ("failed", f"step process exit {process.exitcode}", *results[name][2:])
    return results


MODEL_ROWS = ("model_finder_steps", "model_lock_cycles", "model_ramp_slips", "model_ramp_unlocks",
              "model_bandwidth_mhz", "monitor_flag_cycles", "monitor_false_alarms", "model_pick_ramp_slips",
              "model_pick_ramp_unlocks", "model_pick_coarse_high", "model_pick_coarse_low")


def pick_figures(record, processes=MODEL_PROCESSES, cycles=None):
    """Ramp the model from both ends of the range pick at N = 12 and 16 and return its figures.

    A ramp that the record's tables can't carry leaves out the rows it
    bears on, which then read as not measured.
    """
    from concurrent.futures import ProcessPoolExecutor

    from model.corner import PICK_ENDS, load, pick_ramp_job

    corner = load(record)
    jobs = [(n, end) for n in (12, 16) for end in PICK_ENDS]
    with ProcessPoolExecutor(max_workers=max(1, processes), mp_context=multiprocessing.get_context("spawn")) as pool:
        futures = [pool.submit(pick_ramp_job, corner, n, end, cycles) for n, end in jobs]
        results = [future.result() for future in futures]

    # Report each ramp
    found, ran = {}, {end: [] for end in PICK_ENDS}
    for found_end, result, cpu in results:
        report(f"blocks: model {found_end.line()}")
        key = f"model_pick_{found_end.end}_n{found_end.n}"
        found[f"{key}_factor"] = found_end.factor
        if result is None:
            continue
        locked = ("never locked, counted as" if result.lock_cycle is None
                  else f"locked at edge {result.lock_cycle} in range {result.range_code} coarse {result.start_coarse},")
        report(f"blocks: model pick {found_end.end} N = {found_end.n} ramp {result.start_c:g} to {result.end_c:g} C "
               f"{locked} {result.slips} slips, {result.unlocks} losses of lock, coarse {result.coarse_span[0]} to "
               f"{result.coarse_span[1]}, drift limit {result.coarse_limit} ({cpu:.1f} CPU s)")
        if found_end.coarse is not None:
            found[f"{key}_solved_coarse"] = found_end.coarse
        found[f"{key}_slips"] = result.slips
        found[f"{key}_unlocks"] = result.unlocks
        found[f"{key}_coarse_min"], found[f"{key}_coarse_max"] = result.coarse_span
        found[f"{key}_cpu_s"] = cpu
        ran[found_end.end].append(result)

    # Total the rows over the ramps that ran, and only when all of them ran
    whole = {end: len(results) == len(jobs) // len(PICK_ENDS) for end, results in ran.items()}
    done = ran["high"] + ran["low"]
    if all(whole.values()):
        found["model_pick_ramp_slips"] = sum(result.slips for result in done)
        found["model_pick_ramp_unlocks"] = sum(result.unlocks for result in done)
    if whole["high"]:
        found["model_pick_coarse_high"] = max(result.coarse_span[1] for result in ran["high"])
    if whole["low"]:
        found["model_pick_coarse_low"] = min(result.coarse_span[0] for result in ran["low"])
    return found


def model_figures(record, folder=None):
    """Run the model part on a record and return its figures."""
    from bench.monitor_run import figures

    # Keep the model's own lines off the figure stream
    with contextlib.redirect_stdout(sys.stderr):
        found = figures(record, folder=folder, processes=MODEL_PROCESSES)
    if not isinstance(found, dict) or not found:
        raise ValueError("bench.monitor_run.figures returned no figures")

    # Estimate the random jitter from the ISF and device noise
    # A record without the jitter step's measurement leaves model_rj_ps
    # unmeasured, which fails its row.
    if "jitter" in record:
        from model.jitter import figures as jitter_figures

        with contextlib.redirect_stdout(sys.stderr):
            estimate, _ = jitter_figures(record["jitter"], record, log=report,
                                         bandwidth_mhz=found.get("model_bandwidth_n16_mhz"))
        found.update(estimate)
    else:
        report("blocks: model_rj_ps not measured, the record has no jitter measurement")

    # Ramp from both ends of the range pick
    # A failure here leaves only the pick's rows unmeasured.
    try:
        found.update(pick_figures(record))
    except Exception as error:
        report(f"blocks: model pick ramps failed: {type(error).__name__}: {error}")
        traceback.print_exc(file=sys.stderr)
    for name, value in found.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"model figure {name} is {value!r}")

    # Name the figures a loop that never locked left unmeasured
    for name in MODEL_ROWS:
        if name not in found:
            report(f"blocks: {name} not measured, the model's loop never locked for it or its ramp could not run "
                   "(see the model's log)")
    return found


# Plot
def plot_records(paths, wires, output=PLOT):
    """Draw the tuning curves of every record's corner table in one small figure."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    records = [read_record(path) for path in paths]
    for path, record in zip(paths, records):
        if record.get("wires") != wires:
            raise ValueError(f"{path}: record measured at wires {record.get('wires')}, not {wires:g}")
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    styles = ("-", "--", ":", "-.")
    coarse = [0, 32, dco.COARSE_MAX]
    for style, record in zip(styles, records):
        table = frequencies(table_from_rows(record["tables"][temperature_key(record["temperature"])]))
        for band in range(dco.RANGES):
            axes.plot(coarse, [table[(band, code, 16, 0)] for code in coarse], style, marker="o", markersize=3,
                      color=f"C{band}")
            axes.fill_between(coarse, [table[(band, code, 0, 0)] for code in coarse],
                              [table[(band, code, dco.FINE_MAX, 0)] for code in coarse],
                              color=f"C{band}", alpha=0.12, linewidth=0)
    axes.axhline(3.0, color="grey", linewidth=0.6)
    axes.axhline(4.0, color="grey", linewidth=0.6)

    # Label ranges by colour and corners by line
    handles = [Line2D([], [], color=f"C{band}", label=f"range {band}") for band in range(dco.RANGES)]
    handles += [Line2D([], [], color="black", linestyle=style, label=record["corner"])
                for style, record in zip(styles, records)]
    axes.legend(handles=handles, fontsize=7)
    axes.set_xlabel("coarse code")
    axes.set_ylabel("frequency (GHz)")
    corners = ", ".join(record["corner"] for record in records)
    axes.set_title(f"DCO tuning, blocks bench at {corners} (schematic, wires {wires:g})\n"
                   "fine 16 marked, fine 0 to 31 shaded, p = 0", fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    report(f"plot written to {output}")


# Comparison with the single-code bench: codes, and the agreement asked of a settled run
AGREEMENT_PCT = 0.02
COMPARE = [((0, 0, 0, 0), None), ((3, 63, 31, 0), None), ((1, 32, 16, 1), None), ((2, 7, 31, 0), None),
           ((2, 8, 0, 0), None), ((0, 63, 16, 0), None), ((1, 32, 16, 0), "cold"), ((1, 0, 31, 0), "hot")]


def sweep_steps(folder):
    """Return {(temperature, code): largest step in ps} from a run folder's sweep plans."""
    steps = {}
    for plan_path in sorted(Path(folder).glob("dco/t*_*/plan.json")):
        if plan_path.parent.name.endswith("_rough"):
            continue
        temp = float(plan_path.parent.name[1:].split("_")[0])
        plan = json.loads(plan_path.read_text())
        for segment in plan["segments"]:
            steps[(temp, tuple(segment["code"]))] = plan["tstep_ps"]
    return steps


def compare(record_path, output, wires):
    """Measure a few of a record's codes with the single-code bench, as it is and settled.

    The settled runs take each code's step in its sweep. Prints each code's
    difference and the worst of each, and returns the worst difference from
    the settled runs in percent.
    """
    record = read_record(record_path)
    if record.get("wires") != wires:
        raise ValueError(f"{record_path}: record measured at wires {record.get('wires')}, not {wires:g}")
    corner_name = record["corner"]
    steps = sweep_steps(Path(record_path).parent)
    temps = sorted(float(key) for key in record["tables"])
    chosen = []
    for code, which in COMPARE:
        temp = {None: float(record["temperature"]), "cold": temps[0], "hot": temps[-1]}[which]
        table = table_from_rows(record["tables"][temperature_key(temp)])
        if code not in table:
            code = (min(key[0] for key in table if key[1:] == code[1:]), *code[1:])
        if (temp, code) not in steps:
            raise ValueError(f"no sweep plan holds {code} at {temp:g} C")
        chosen.append((code, temp, 1e3 / table[code]))
    results = []
    for temp in sorted({temp for _, temp, _ in chosen}):
        codes = [code for code, at, _ in chosen if at == temp]
        sweep = [value for _, at, value in chosen if at == temp]
        own = None if temp == float(record["temperature"]) else temp
        folder = RUN / "compare" / f"{corner_name}_{temperature_key(temp)}"
        report(f"compare: {len(codes)} codes at {temp:g} C with the single-code bench, as it is and settled")
        single = dco.measure(codes, corner_name, own, wires=wires, folder=folder)
        settled = dco.measure(codes, corner_name, own, wires=wires, folder=folder, settled=True,
                              steps_ps=[steps[(temp, code)] for code in codes])
        for code, swept, plain, late in zip(codes, sweep, single, settled):
            results.append({"code": code, "temp": temp, "step_ps": steps[(temp, code)], "sweep_ghz": swept,
                            "single_ghz": plain, "settled_ghz": late, "single_pct": 100 * (swept - plain) / plain,
                            "settled_pct": 100 * (swept - late) / late})
    print("code            temp  step_ps  sweep_ghz  single_ghz  settled_ghz  vs_single_pct  vs_settled_pct")
    for entry in results:
        print(f"{str(tuple(entry['code'])):15s} {entry['temp']:4g}  {entry['step_ps']:7.3f}  {entry['sweep_ghz']:9.5f}"
              f"  {entry['single_ghz']:10.5f}  {entry['settled_ghz']:11.5f}  {entry['single_pct']:+13.4f}"
              f"  {entry['settled_pct']:+14.4f}")
    worst_single = max(abs(entry["single_pct"]) for entry in results)
    worst_settled = max(abs(entry["settled_pct"]) for entry in results)
    print(f"sweep_vs_single_pct = {worst_single:.4f}")
    print(f"sweep_vs_settled_pct = {worst_settled:.4f}")
    Path(output).write_text(json.dumps({"record": str(record_path), "codes": results}, indent=1))
    return worst_settled


# Bench
def finder_main(corner_name, corner, folder, wires, processes):
    """Run the finder bench at one corner: print its figures, and return the exit status."""
    label = corner["name"]
    temp = float(corner["temp"])
    report(f"finder bench at {label}, wires {wires:g}, folder {folder}")
    cpu_start, wall_start = spice.cpu_seconds(), time.time()
    steps = {"finder": (finder_tables, (corner_name, corner, folder / "dco", wires), False)}
    status, result, cpu, wall = run_steps(steps, max(1, min(processes, PROCESSES)))["finder"]
    report(f"finder: DCO {'done' if status == 'ok' else 'failed: ' + result}, {cpu:.0f} CPU s, {wall:.0f} s")

    # Judge the finder on what was measured
    failed = status != "ok"
    figures = {}
    if not failed:
        try:
            for row in result["finder_rows"]:
                report(f"finder: code {tuple(row[:3])} measured at {1e3 / row[4]:.5f} GHz")
            figures = finder_figures(result, label, temp)
            figures["finder_settle_ppm"] = result["settle_ppm"]
            figures["finder_sweeps"] = result["sweeps"]
            record = {"corner": label, "temperature": temp, "source": "schematic", "wires": wires,
                      "grid_rows": result["grid_rows"], "finder_rows": result["finder_rows"]}
            path = folder / f"finder_{label}.json"
            path.write_text(json.dumps(record, indent=1))
            report(f"finder: rows written to {path}")
        except Exception as error:
            failed = True
            figures = {}
            report(f"finder: figures failed: {type(error).__name__}: {error}")
            traceback.print_exc(file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    print(f"cpu_finder_s = {cpu:.1f}")
    print(f"cpu_s = {spice.cpu_seconds() - cpu_start:.1f}")
    print(f"wall_s = {time.time() - wall_start:.1f}")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description="Run the blocks bench at one corner.")
    parser.add_argument("--corner", default=None, choices=sorted(spice.corners()),
                        help="corner outside signoff; signoff's environment sets it otherwise")
    parser.add_argument("--plot", nargs="*", metavar="RECORD",
                        help=f"draw {PLOT.relative_to(ROOT)} from blocks records (by default every one under "
                             "build/signoff) and run nothing")
    parser.add_argument("--compare", metavar="RECORD",
                        help="measure a few of a record's codes with the single-code bench")
    parser.add_argument("--processes", type=int, default=PROCESSES, help="ngspice runs at once, at most 3")
    parser.add_argument("--finder", action="store_true",
                        help="measure only what the finder reads at the corner and print its figures")
    parser.add_argument("--folder", help="run folder outside signoff, build/blocks/CORNER by default")
    spice.add_wires_argument(parser)
    args = parser.parse_args()

    # Give way to the loop bench's long runs
    # The short finder bench keeps its full share, so that it ends well inside
    # its time-out when the corner jobs share the cores.
    if not args.finder:
        os.nice(NICENESS)
    if args.plot is not None:
        paths = args.plot or sorted(str(path) for path in (ROOT / "build" / "signoff").glob("**/blocks_*.json")
                                    if json.loads(path.read_text()).get("wires") == args.wires)
        if not paths:
            parser.error(f"no blocks record at wires {args.wires:g} given or found under build/signoff")
        plot_records(paths, args.wires)
        return 0
    if args.compare:
        worst = compare(args.compare, RUN / "compare.json", args.wires)
        return 0 if worst <= AGREEMENT_PCT else 1

    # Find the corner and the run folder
    under_signoff = "SIGNOFF_CORNER" in os.environ
    if under_signoff and args.corner:
        parser.error("the corner comes from signoff's environment under signoff")
    if under_signoff and args.folder:
        parser.error("the run folder comes from signoff's environment under signoff")
    corner_name = None if under_signoff else (args.corner or "tt")
    corner = spice.corner_from_environment() if under_signoff else spice.corners()[corner_name]
    label = corner["name"]
    local = label if args.wires == 1.0 else f"{label}_wires{args.wires:g}"
    if args.finder:
        local = f"finder_{local}"
    folder = Path(os.environ["SIGNOFF_DIR"]) if under_signoff else Path(args.folder or RUN / local)
    folder.mkdir(parents=True, exist_ok=True)
    if args.finder:
        return finder_main(corner_name, corner, folder, args.wires, args.processes)
    report(f"blocks bench at {label}, wires {args.wires:g}, folder {folder}")
    failed = False
    cpu_start, wall_start = spice.cpu_seconds(), time.time()

    # Measure the DCO, dividers, detector and tap buffer side by side
    steps = {"dco": (dco_tables, (corner_name, corner, folder / "dco", args.wires), False),
             "dividers": (dividers_step, (corner_name, folder, args.wires), True),
             "detector": (detector_step, (corner_name, folder, args.wires), True),
             "tap": (tap_step, (corner_name, folder, args.wires), True),
             "jitter": (jitter_step, (corner_name, folder, args.wires), True)}
    results = run_steps(steps, max(1, min(args.processes, PROCESSES)))
    wall_transistor = time.time() - wall_start
    for name, (status, result, cpu, wall) in results.items():
        report(f"blocks: {name} {'done' if status == 'ok' else 'failed: ' + result}, "
               f"{cpu:.0f} CPU s, {wall:.0f} s")
        failed |= status != "ok" and not jitter_unmeasured(name, status, result)

    # Form the record and the transistor figures from what was measured
    # The record is written, and the model run, only when every step passed or
    # the jitter step missed only its ISF checks.
    record = None
    figures = {}
    if results["dco"][0] == "ok":
        tables = results["dco"][1]["tables"]
        delays = {}
        for name in ("dividers", "detector", "tap"):
            if results[name][0] == "ok":
                delays.update(results[name][1])
        measured = {"corner": label, "temperature": float(corner["temp"]), "source": "schematic",
                    "wires": args.wires,
                    "tables": {temperature_key(temp): table_rows(table) for temp, table in sorted(tables.items())},
                    "finder_rows": results["dco"][1]["finder_rows"], "delays": delays}

        # Step each bank's code line at the code the loop tracks at
        try:
            code, period = tracked_code(measured)
            report(f"blocks: code step at {code}, {period:.2f} ps")
            steps = {"code": (code_step, (corner_name, folder, args.wires, code, period), True)}
            results.update(run_steps(steps, max(1, min(args.processes, PROCESSES))))
        except Exception as error:
            results["code"] = ("failed", f"{type(error).__name__}: {error}", 0.0, 0.0)
            traceback.print_exc(file=sys.stderr)
        status, result, cpu, wall = results["code"]
        report(f"blocks: code {'done' if status == 'ok' else 'failed: ' + result}, {cpu:.0f} CPU s, {wall:.0f} s")
        failed |= status != "ok"

        # Form the model's delays from the measured parts
        if not failed:
            try:
                parts = {**delays, **results["code"][1]}
                found, terms = model_delays(parts, corner["process"])
                for name, value in found.items():
                    listed = ", ".join(f"{part} {ps:+.1f}" for part, ps in terms[name])
                    report(f"blocks: {name} = {value:.1f} ps from {listed} ({FLOW_LIBRARY[corner['process']]} "
                           "library for the logic)")
                delays.update({name: value for name, value in results["code"][1].items() if name.endswith("_ps")})
                delays.update(found)
            except Exception as error:
                failed = True
                report(f"blocks: model delays failed: {type(error).__name__}: {error}")
                traceback.print_exc(file=sys.stderr)
        wall_transistor = time.time() - wall_start
        if results["jitter"][0] == "ok":
            measured["jitter"] = results["jitter"][1]
            figures["isf_kicks"] = results["jitter"][1]["isf"]["kicks"]
        try:
            figures.update(transistor_figures(measured))

            # Compare the finder with the closed form at the measured codes
            for row in measured["finder_rows"]:
                report(f"blocks: finder code {tuple(row[:3])} measured at {1e3 / row[4]:.5f} GHz")
            for summary in finder_summaries(measured).values():
                report(f"blocks: finder {summary.line()}")
            figures["finder_codes"] = len(measured["finder_rows"])
            figures["dco_sweep_settle_ppm"] = results["dco"][1]["settle_ppm"]
            figures["dco_sweeps"] = results["dco"][1]["sweeps"]
            figures.update(delays)
            if not failed:
                record = measured
                path = folder / f"blocks_{label}.json"
                path.write_text(json.dumps(record, indent=1))
                report(f"blocks: record written to {path}")
        except Exception as error:
            failed = True
            report(f"blocks: transistor figures failed: {error}")
            traceback.print_exc(file=sys.stderr)
    for name, (_, _, cpu, wall) in results.items():
        figures[f"cpu_{name}_s"] = cpu
    figures["wall_transistor_s"] = wall_transistor
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)

    # Run the model on this corner's tables
    if record is None:
        report("blocks: no record, so the model part is not run")
        failed = True
    else:
        cpu_model, wall_model = spice.cpu_seconds(), time.time()
        try:
            found = model_figures(record, folder / "model")
            for name, value in found.items():
                print(f"{name} = {value:.6g}", flush=True)
        except Exception as error:
            failed = True
            report(f"blocks: model part failed: {type(error).__name__}: {error}")
            traceback.print_exc(file=sys.stderr)
        print(f"cpu_model_s = {spice.cpu_seconds() - cpu_model:.1f}")
        print(f"wall_model_s = {time.time() - wall_model:.1f}")
    print(f"cpu_total_s = {spice.cpu_seconds() - cpu_start:.1f}")
    print(f"wall_total_s = {time.time() - wall_start:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
