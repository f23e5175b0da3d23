"""Phase spacing bench"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import finder  # noqa: E402

ROOT = spice.ROOT
DECK = ROOT / "bench" / "decks" / "phases.sp"
RUN = ROOT / "build" / "phases"
PARENTS = {"dco.spice": ROOT / "analog" / "dco.sp", "phases.spice": ROOT / "analog" / "phases.sp"}
RAW = "phases.raw"
STATE = "state.raw"
START = "start.spice"

# Span of the nominal run written to state.raw, ending at the state's time
STATE_CUT_PS = 10.0

PHASES = 8
RANGES = 4
TARGETS_GHZ = {16: 4.0, 12: 3.0}

# Mismatch: one threshold offset a transistor, 15 mV sigma, over fixed seeds
SIGMA_V = 0.015
OFFSET = "delvtrand={agauss(0,0.015,1)}"
SEEDS = (101, 202, 303, 404, 505, 606, 707, 808, 909, 1010, 1111, 1212, 1313, 1414, 1515,
         1616, 1717, 1818, 1919, 2020, 2121, 2222, 2323, 2424, 2525, 2626, 2727, 2828, 2929, 3030)

# ngspice runs at once, and reruns of a run that stops on a timestep too small
# Under signoff the seeds end the run, and two a corner left two of the eight
# cores idle for its last seven minutes.
PROCESSES = 3
RETRIES = 2

# Niceness of the seeds and their ngspice runs
# Under signoff the loop and blocks benches end the run last, so the seeds
# give way to them when the corner jobs share the cores. Nominal mode keeps
# its share: niced as far, it starved past its time-out under sign-off.
NICENESS = 10

# Run timing
# The supply and code lines ramp up over RAMP_PS and the enable rises at
# START_PS. Codes move on 20 ps edges through 200 ohm.
START_PS = 100.0
RAMP_PS = 50.0
EDGE_PS = 20.0
CODE_OHMS = 200

# Runs from the enable (the nominal run): settling after the enable and after
# a code change, timed cycles, steps a period
# After the enable the bank bias and the off legs' inner nodes settle for
# about 0.6 ns, and the spacings until about 0.8 ns (tt). Against 280 steps a
# period and 2.0 and 1.2 ns of settling, seed 1616 moved by 0.044 ps in its
# worst error and by up to 0.084 ps in single spacings. 140 steps a period
# gave 0.064 ps for 11% more CPU.
START_SETTLE_PS = 900.0
SETTLE_PS = 600.0
CYCLES = 2
STEPS_PER_PERIOD = 125
ORDER = (12, 16)

# Seed runs: settling from the nominal run's state and after a code change, timed cycles
# Each seed starts with the supply, the enable and the first code up and its
# nodes at the nominal run's voltages at the end of its first window. Timed
# in one long run from that state, seeds 606, 808, 1616, 101, 202 and 2424
# (tt) came within 0.025 ps of their runs from the enable from 500 ps after
# the start and 350 ps after the code change on, and within 0.07 ps at 450
# and 300 ps. These settings moved their single spacings by up to 0.024 ps,
# and 100 steps a period by up to 0.095 ps. One timed cycle in place of two
# moved single spacings by up to 0.021 ps (30 seeds, tt) for a fifth fewer
# timepoints. Each code at its own step from its own state moved them by up
# to 0.074 ps at N = 12 for 7% fewer.
SEED_SETTLE_PS = 600.0
SEED_CODE_SETTLE_PS = 400.0
SEED_CYCLES = 1

# Periods a window holds beyond its timed cycles, for the guess's error
WINDOW_SLACK = 1.1

# Code search runs: settling and timed cycles of each code, steps a period
SEARCH_SETTLE_PS = 500.0
SEARCH_CYCLES = 2
SEARCH_STEPS_PER_PERIOD = 50

# Largest step of any run, and of any run on the ff process
# The ring's start aborted on a timestep too small at 5.6 ps and 5.0 ps (tt).
# At ff_cold with wires 1 the code search (50 steps a period, 3.1 to 3.8 ps)
# stopped 60 to 100 ps after the enable at every step down to 2.4 ps, with
# no sign of the held codes or the enable's edge, and passed at 2.0 and 1.6 ps.
# 2 ps is also the step the nominal run and the seeds take at 4 GHz.
STEP_LIMIT_PS = 4.0
FAST_STEP_LIMIT_PS = 2.0

# Rough periods of the range mids at tt, and the process's factor, to place the search windows
# A window too short for its timed cycles reruns the search 1.5 times as long.
GUESS_PERIOD_PS = (440.0, 335.0, 250.0, 185.0)
GUESS_PROCESS = {"tt": 1.0, "ss": 1.5, "ff": 0.85}


class PhaseError(spice.SimulationError):
    pass


def report(message):
    print(message, file=sys.stderr, flush=True)


# Netlists
def with_offsets(text):
    """Return netlist text with a threshold offset on every transistor line.

    Continuation lines are joined first, so each device is one line, and the
    offset goes before any '$' comment. ngspice draws a new value for every
    expanded instance of a subcircuit.
    """
    text = re.sub(r"\n\+\s*", " ", text)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "nN":
            if "delvtrand" in line.lower():
                raise PhaseError(f"transistor line already has an offset: {line.strip()}")
            body, comment = (line.split("$", 1) + [None])[:2]
            line = f"{body.rstrip()} {OFFSET}" + (f" ${comment}" if comment is not None else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def transistor_lines(text):
    """Return the transistor lines of netlist text, continuations joined."""
    text = re.sub(r"\n\+\s*", " ", text)
    return [line for line in text.splitlines() if line.split() and line.split()[0][0] in "nN"]


def write_netlists(folder, mismatch):
    """Write cells.spice and the parents into a run folder, with offsets in a mismatch run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_cells(folder)
    cells = folder / "cells.spice"
    if mismatch:
        cells.write_text(with_offsets(cells.read_text()))
    for name, source in PARENTS.items():
        text = source.read_text()
        (folder / name).write_text(with_offsets(text) if mismatch else text)


def deck_text(seed, state_ps=None):
    """Return the deck with the seed of its offsets.

    With state_ps the run also keeps every node and writes state.raw, its
    node voltages at the last sample up to state_ps.
    """
    text, count = re.subn(r"^\.options seed=\d+$", f".options seed={seed}", DECK.read_text(), flags=re.M)
    if count != 1:
        raise PhaseError(f"{DECK.name}: seed line not found")
    if state_ps is None:
        return text

    # Keep every node, then cut the state out after the run
    # ngspice reads cut-tstart and cut-tstop as vectors, so let sets them.
    saves = re.findall(r"^save .*$", text, flags=re.M)
    writes = re.findall(r"^write phases\.raw .*$", text, flags=re.M)
    if len(saves) != 1 or len(writes) != 1:
        raise PhaseError(f"{DECK.name}: save or write line not found")
    text = text.replace(saves[0], "save all")
    cut = [writes[0], f"let cut-tstart={(state_ps - STATE_CUT_PS) * 1e-12:.6e}",
           f"let cut-tstop={state_ps * 1e-12:.6e}", "cutout", f"write {STATE}"]
    return text.replace(writes[0], "\n".join(cut))


# Codes
def code_levels(code):
    """Return the level of every code line for a (range, coarse, fine) code, p low."""
    band, coarse, fine = code
    if not (0 <= band < RANGES and 0 <= coarse <= finder.COARSE_MAX and 0 <= fine <= finder.FINE_MAX):
        raise ValueError(f"code {code!r} lies outside range 0-3, coarse 0-63, fine 0-31")
    levels = {"r0": band & 1, "r1": band >> 1, "p": 0}
    for bit in range(6):
        levels[f"c{bit}"] = (coarse >> bit) & 1
    for unit in range(31):
        levels[f"f{unit}"] = int(unit < fine)
    return levels


def step_limit_ps(process):
    """Return the largest step of a run on a process."""
    return FAST_STEP_LIMIT_PS if process == "ff" else STEP_LIMIT_PS


def plan_run(codes, periods_ps, start_settle_ps, settle_ps, cycles, steps_per_period, running=False,
             step_limit=STEP_LIMIT_PS):
    """Place each code's window in one transient.

    Returns the windows (code, change_ps, from_ps, to_ps), the stop time, the
    step, no longer than step_limit, and whether the run starts running. The
    first code is set from the start and is timed start_settle_ps after the
    enable, or after time 0 in a run that starts running from a stored state.
    The others move at the end of the window before and settle for settle_ps.
    """
    if not codes or len(codes) != len(periods_ps) or min(periods_ps) <= 0:
        raise ValueError("a run needs one positive guessed period for each code")
    windows = []
    change = 0.0
    for index, (code, period) in enumerate(zip(codes, periods_ps)):
        begin = (0.0 if running else START_PS) + start_settle_ps if index == 0 else change + EDGE_PS + settle_ps
        end = begin + (cycles + WINDOW_SLACK) * period
        windows.append({"code": tuple(code), "change_ps": change, "from_ps": begin, "to_ps": end})
        change = end
    return {"windows": windows, "tstop_ps": change, "running": running,
            "tstep_ps": min(step_limit, min(periods_ps) / steps_per_period)}


def run_lines(plan):
    """Return run.spice: the times, the step, the start, and the code line sources and wire loads."""
    windows = plan["windows"]
    levels = [code_levels(window["code"]) for window in windows]
    running = int(plan.get("running", False))
    lines = ["* Run settings and code lines, written by bench/phases.py",
             f".param ramp={RAMP_PS:g}p tstart={START_PS:g}p tstop={plan['tstop_ps']:.3f}p "
             f"tstep={plan['tstep_ps']:.4f}p running={running}"]

    # Ramp each line with the supply, or hold it from the start, then move it with real edges
    for name in levels[0]:
        points = [f"0 {{vdd*{levels[0][name]}}}"] if running else ["0 0", f"{RAMP_PS:g}p {{vdd*{levels[0][name]}}}"]
        for before, after, window in zip(levels, levels[1:], windows[1:]):
            if before[name] != after[name]:
                points.append(f"{window['change_ps']:.3f}p {{vdd*{before[name]}}}")
                points.append(f"{window['change_ps'] + EDGE_PS:.3f}p {{vdd*{after[name]}}}")
        lines.append(f"v{name} {name}_source 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}_source {name} {CODE_OHMS}")
        lines.append(f"cw_{name} {name} 0 {{cwire}}")
    return "\n".join(lines) + "\n"


# Edges and spacing
def cycle_edges(edges, start, stop):
    """Return the rising edges of each whole cycle in a window, one row a cycle.

    A row holds ph0 to ph7 and the next ph0. Each phase must rise once, in
    order, between two rises of ph0, else the run fails.
    """
    if len(edges) != PHASES:
        raise MeasureError(f"edges of {len(edges)} phases, not {PHASES}")
    edges = [np.asarray(list_, dtype=float) for list_ in edges]
    starts = edges[0][(edges[0] >= start) & (edges[0] <= stop)]
    if starts.size < 2:
        raise MeasureError(f"ph0 rises {starts.size} times in {start * 1e12:.0f} to {stop * 1e12:.0f} ps")
    rows = []
    for first, last in zip(starts, starts[1:]):
        row = [first]
        for phase in range(1, PHASES):
            inside = edges[phase][(edges[phase] > first) & (edges[phase] < last)]
            if inside.size != 1:
                raise MeasureError(f"ph{phase} rises {inside.size} times between two rises of ph0 "
                                   f"at {first * 1e12:.1f} ps")
            row.append(inside[0])
        row.append(last)
        if not np.all(np.diff(row) > 0):
            raise MeasureError(f"phases out of order in the cycle at {first * 1e12:.1f} ps")
        rows.append(row)
    return np.array(rows)


def spacing(rows, cycles=CYCLES):
    """Return (period, errors) from the last cycles of edge rows.

    The errors are each spacing (ph0 to ph1 ... ph7 to the next ph0) less an
    eighth of the period, averaged over the cycles, with the period that of
    the same cycles.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != PHASES + 1:
        raise MeasureError("edge rows must hold ph0 to ph7 and the next ph0")
    if rows.shape[0] < cycles:
        raise MeasureError(f"{rows.shape[0]} whole cycles timed, {cycles} needed")
    rows = rows[-cycles:]
    gaps = np.diff(rows, axis=1)
    periods = rows[:, -1] - rows[:, 0]
    errors = gaps - periods[:, None] / PHASES
    return float(np.mean(periods)), np.mean(errors, axis=0)


def spread(errors):
    """Return the spread of the phase errors about their mean.

    The error of phase k is its edge less k eighths of the period after ph0,
    the running sum of the spacing errors before it.
    """
    errors = np.asarray(errors, dtype=float)
    phase = np.concatenate([[0.0], np.cumsum(errors[:-1])])
    centred = phase - np.mean(phase)
    return float(np.max(centred) - np.min(centred))


def rising_crossings(time, voltage, level):
    """Return the times a waveform rises through a level.

    Each crossing is the root of the cubic through the two samples either
    side. At a 2 ps step, straight lines between samples put a latched edge's
    spacing up to 0.14 ps off a 1 ps run, the cubic 0.07 ps (tt).
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.size < 4 or time.size != voltage.size:
        raise MeasureError("a waveform needs four or more samples of time and voltage")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))) or np.any(np.diff(time) < 0):
        raise MeasureError("a waveform has a value that is not finite, or time running backwards")
    above = voltage >= level
    found = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        start, span = time[index], time[index + 1] - time[index]
        linear = start + (level - voltage[index]) * span / (voltage[index + 1] - voltage[index])
        first = min(max(index - 1, 0), time.size - 4)
        points = slice(first, first + 4)
        scaled = (time[points] - start) / span
        if span <= 0 or np.min(np.diff(scaled)) <= 1e-9:
            found.append(linear)
            continue

        # Keep the cubic's root inside the crossing's own interval
        roots = np.roots(np.polyfit(scaled, voltage[points] - level, 3))
        inside = [root.real for root in roots if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
        found.append(start + span * min(inside, key=lambda root: abs(start + span * root - linear))
                     if inside else linear)
    return np.array(found)


def read_waves(path):
    """Return a raw file's waves, failing when it is missing or holds no time."""
    if not path.exists():
        raise PhaseError(f"{path.name} was not written")
    waves = spice.read_raw_ascii(path)
    if "time" not in waves:
        raise PhaseError(f"{path.name} holds no time")
    return waves


def read_edges(path, vdd, stop):
    """Return the rising edges of ph0 to ph7 at vdd/2 from a run's raw file.

    A run cut short fails, since ngspice can stop early and still write the
    waves it has.
    """
    path = Path(path)
    waves = read_waves(path)
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise PhaseError(f"{path.name} ends at {waves['time'][-1] * 1e12:.1f} ps, before {stop * 1e12:.1f} ps")
    edges = []
    for phase in range(PHASES):
        name = f"v(ph{phase})"
        if name not in waves:
            raise PhaseError(f"{path.name} holds no {name}")
        edges.append(rising_crossings(waves["time"], waves[name], vdd / 2))
    return edges


def rise_time(time, voltage, vdd, start, stop):
    """Return the slowest 20 to 80% rise of a waveform inside a window."""
    lows = rising_crossings(time, voltage, 0.2 * vdd)
    highs = rising_crossings(time, voltage, 0.8 * vdd)
    lows = lows[(lows >= start) & (lows <= stop)]
    times = []
    for low in lows:
        later = highs[highs > low]
        if later.size:
            times.append(later[0] - low)
    if not times:
        raise MeasureError(f"no whole rising edge between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    return max(times)


def section_power(time, current, vdd, start, stop):
    """Return the mean power a supply delivers from its ngspice current inside a window."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the power window holds fewer than two samples")
    mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    if not np.isfinite(mean) or mean >= 0:
        raise MeasureError("the phase section's supply current must be negative (delivering) and finite")
    return -mean * vdd


def nominal_figures(folder, header, codes):
    """Return the sampler clock's slowest rise and the phase section's power at each ratio of the nominal run."""
    ratios, plan, _ = spacing_plan(codes)
    vdd = vdd_of(header)
    waves = spice.read_raw_ascii(Path(folder) / "nominal" / RAW)
    if "i(vphases)" not in waves:
        raise PhaseError("the nominal run holds no phase section current")
    figures = {}
    for ratio, window in zip(ratios, plan["windows"]):
        start, stop = window["from_ps"] * 1e-12, window["to_ps"] * 1e-12
        figures[f"phase_rise_n{ratio}_ps"] = 1e12 * max(rise_time(waves["time"], waves[f"v(ph{phase})"], vdd,
                                                                  start, stop) for phase in range(PHASES))
        figures[f"phase_power_n{ratio}_mw"] = 1e3 * section_power(waves["time"], waves["i(vphases)"], vdd,
                                                                  start, stop)
    return figures


def window_results(edges, plan, cycles):
    """Return (period_ps, errors_ps) of each window of a run."""
    results = []
    for window in plan["windows"]:
        rows = cycle_edges(edges, window["from_ps"] * 1e-12, window["to_ps"] * 1e-12)
        period, errors = spacing(rows, cycles)
        results.append((period * 1e12, errors * 1e12))
    return results


def summarise(runs):
    """Return the spacing figures from {seed: {n: errors_ps}}.

    The worst error is the largest magnitude over seeds, spacings and both
    divide ratios; the spread is the largest of any seed at either ratio.
    """
    if not runs:
        raise MeasureError("no seed measured")
    worst = {}
    values = []
    spreads = []
    for seed, by_ratio in runs.items():
        for ratio, errors in by_ratio.items():
            errors = np.asarray(errors, dtype=float)
            if errors.shape != (PHASES,) or not np.all(np.isfinite(errors)):
                raise MeasureError(f"seed {seed} at N = {ratio}: errors must be {PHASES} finite values")
            worst[ratio] = max(worst.get(ratio, 0.0), float(np.max(np.abs(errors))))
            values.extend(errors)
            spreads.append(spread(errors))
    figures = {"spacing_error_ps": max(worst.values()),
               "spacing_sigma_ps": float(np.std(values)),
               "phase_spread_ps": max(spreads)}
    for ratio in sorted(worst):
        figures[f"spacing_error_n{ratio}_ps"] = worst[ratio]
    return figures


# Stored state
def start_lines(path, time_ps):
    """Return start.spice: an .ic line for every node of a stored state, at its last sample up to time_ps.

    The models' internal nodes (names with '#') are left out, and ngspice
    solves them in the operating point with the listed nodes held. A state
    that is missing, garbled, short of the ring and phase nodes, or with no
    sample within a step of time_ps fails.
    """
    path = Path(path)
    waves = read_waves(path)
    time = waves["time"]
    earlier = np.nonzero(time <= time_ps * 1e-12 * (1 + 1e-9))[0]
    if earlier.size == 0 or time[earlier[-1]] < (time_ps - STEP_LIMIT_PS) * 1e-12:
        raise PhaseError(f"{path.name} holds no sample within {STEP_LIMIT_PS:g} ps before {time_ps:.1f} ps")
    index = earlier[-1]

    # Keep the node voltages, and check the ones the bench times
    nodes = {name: float(values[index]) for name, values in waves.items()
             if name.startswith("v(") and "#" not in name}
    needed = [f"v({prefix}{phase})" for prefix in ("n", "ph") for phase in range(PHASES)] + ["v(vhi)", "v(vlo)"]
    missing = [name for name in needed if name not in nodes]
    if missing:
        raise PhaseError(f"{path.name} holds no {', '.join(missing)}")
    if not all(np.isfinite(value) for value in nodes.values()):
        raise PhaseError(f"{path.name} holds a node voltage that is not finite")
    lines = [f"* Node voltages of the nominal run at {time[index] * 1e12:.3f} ps, written by bench/phases.py"]
    lines += [f".ic {name}={value:.9g}" for name, value in sorted(nodes.items())]
    return "\n".join(lines) + "\n"


# Runs
def run_plan(folder, header, plan, seed=None, cycles=CYCLES, start=None, state_ps=None):
    """Run one transient over a plan's codes and return each window's (period_ps, errors_ps).

    A plan that starts running needs start, the .ic lines of a stored state.
    With state_ps the run also writes its own state at that time.
    """
    if plan.get("running", False) != (start is not None):
        raise PhaseError("a run starts from a stored state exactly when its plan starts running")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    write_netlists(folder, mismatch=seed is not None)
    (folder / "run.spice").write_text(run_lines(plan))
    (folder / START).write_text(start or "* Start from the supply ramp with the ring held\n")
    deck = folder / DECK.name
    deck.write_text(deck_text(seed if seed is not None else 1, state_ps))
    raw = folder / RAW

    # Shorten the step when ngspice stops on a timestep too small
    # BSIM-CMG runs now and then stop at one step size and pass at another.
    for attempt in range(RETRIES + 1):
        for old in (raw, folder / STATE):
            if old.exists():
                old.unlink()
        try:
            spice.run(deck, folder)
            break
        except spice.SimulationError:
            log = folder / (deck.stem + ".log")
            if attempt == RETRIES or "timestep too small" not in (log.read_text().lower() if log.exists() else ""):
                raise
            plan = dict(plan, tstep_ps=0.8 * plan["tstep_ps"])
            (folder / "run.spice").write_text(run_lines(plan))
            report(f"  retrying {folder.name} with a {plan['tstep_ps']:.3f} ps step after a timestep too small")
    return window_results(read_edges(raw, vdd_of(header), plan["tstop_ps"] * 1e-12), plan, cycles)


def vdd_of(header):
    """Return vdd from a header's .param line."""
    found = re.findall(rf"^\.param\s+vdd\s*=\s*({spice.NUMBER})\s*$", header, re.M | re.I)
    if not found:
        raise PhaseError("header sets no vdd")
    return float(found[-1])


def search(folder, header, codes, guess_ps, process):
    """Time nominal codes in one run and return each window's (period_ps, errors_ps).

    A window that holds too few cycles for a guess on the short side reruns
    the search with every guess 1.5 times as long, twice at most.
    """
    for attempt in range(RETRIES + 1):
        plan = plan_run(codes, guess_ps, SEARCH_SETTLE_PS, SEARCH_SETTLE_PS, SEARCH_CYCLES, SEARCH_STEPS_PER_PERIOD,
                        step_limit=step_limit_ps(process))
        try:
            return run_plan(folder, header, plan, cycles=SEARCH_CYCLES)
        except MeasureError as error:
            if attempt == RETRIES:
                raise
            guess_ps = [1.5 * period for period in guess_ps]
            report(f"  retrying {Path(folder).name} with longer windows: {error}")


def find_codes(folder, header, process):
    """Return {N: (range, coarse, fine)} from nominal runs, as the finder solves them.

    The four range mids pick each ratio's range as the finder does, its coarse
    63 gives the line to interpolate on, and the finder's rounding gives the
    coarse and fine codes.
    """
    mids = [(band, finder.MID_COARSE, finder.MID_FINE) for band in range(RANGES)]
    guess = [period * GUESS_PROCESS[process] for period in GUESS_PERIOD_PS]
    report("phases: timing the four range mids")
    mid_ps = [period for period, _ in search(Path(folder) / "mids", header, mids, guess, process)]
    report("phases: range mids " + ", ".join(f"{1e3 / period:.3f}" for period in mid_ps) + " GHz")

    # Pick the ranges and time their coarse 63
    picked = {ratio: pick_range([1e3 / period for period in mid_ps], ghz) for ratio, ghz in TARGETS_GHZ.items()}
    bands = sorted(set(picked.values()))
    tops = [(band, finder.TOP_COARSE, finder.MID_FINE) for band in bands]
    report("phases: timing coarse 63 of range " + " and ".join(str(band) for band in bands))
    top_ps = dict(zip(bands, (period for period, _ in search(Path(folder) / "tops", header, tops,
                                                               [0.75 * mid_ps[band] for band in bands], process))))

    # Solve as the finder does
    codes, steps = {}, {}
    for ratio, ghz in TARGETS_GHZ.items():
        band = picked[ratio]
        exact = finder.closed_form(mid_ps[band], top_ps[band], 1e3 / ghz)
        coarse, fine = finder.round_code(exact)
        if not (0 <= coarse <= finder.COARSE_MAX and 0 <= fine <= finder.FINE_MAX):
            raise PhaseError(f"N = {ratio}: {ghz} GHz lies outside range {band} (coarse {exact:.2f})")
        codes[ratio] = (band, coarse, fine)
        steps[ratio] = (mid_ps[band] - top_ps[band]) / (finder.TOP_COARSE - finder.MID_COARSE)
        report(f"phases: N = {ratio} at range {band}, coarse {coarse}, fine {fine} (coarse {exact:.2f})")
    return codes, steps


def pick_range(mids_ghz, target_ghz):
    """Return the range whose mid over the target lies nearest 0.95, as the finder picks."""
    below, above = finder.PICK_RATIO
    return min(range(len(mids_ghz)), key=lambda band: abs(mids_ghz[band] / target_ghz - below / above))


def check_codes(periods_ps, codes, steps_ps):
    """Fail when a solved code's period lies more than a coarse step from its target."""
    for ratio, period in periods_ps.items():
        target = 1e3 / TARGETS_GHZ[ratio]
        if abs(period - target) > steps_ps[ratio]:
            raise PhaseError(f"N = {ratio}: code {codes[ratio]} runs at {1e3 / period:.4f} GHz, more than a "
                             f"coarse step ({steps_ps[ratio]:.2f} ps) from {TARGETS_GHZ[ratio]} GHz")


def spacing_plan(codes, seed_run=False, process="tt"):
    """Return the ratios in run order, the plan of a spacing run and its timed cycles.

    The nominal run starts from the supply ramp and times two cycles a code,
    and a seed run starts from the nominal run's stored state and times one.
    """
    ratios = list(ORDER)
    if seed_run:
        settle = {"start_settle_ps": SEED_SETTLE_PS, "settle_ps": SEED_CODE_SETTLE_PS, "cycles": SEED_CYCLES,
                  "running": True}
    else:
        settle = {"start_settle_ps": START_SETTLE_PS, "settle_ps": SETTLE_PS, "cycles": CYCLES}
    plan = plan_run([codes[ratio] for ratio in ratios], [1e3 / TARGETS_GHZ[ratio] for ratio in ratios],
                    steps_per_period=STEPS_PER_PERIOD, step_limit=step_limit_ps(process), **settle)
    return ratios, plan, settle["cycles"]


def state_time_ps(codes):
    """Return the time of the nominal run's stored state: the end of its first window."""
    _, plan, _ = spacing_plan(codes)
    return plan["windows"][0]["to_ps"]


def nominal_run(folder, header, codes, steps, state, process="tt"):
    """Run both codes with no mismatch, check the codes, and return {N: (period_ps, errors_ps)}.

    With state the run also stores its node voltages for the seed runs.
    """
    report("phases: nominal run at both codes, no mismatch")
    ratios, plan, cycles = spacing_plan(codes, process=process)
    results = run_plan(Path(folder) / "nominal", header, plan, None, cycles,
                       state_ps=state_time_ps(codes) if state else None)
    nominal = dict(zip(ratios, results))
    check_codes({ratio: period for ratio, (period, _) in nominal.items()}, codes, steps)
    for ratio, (period, errors) in nominal.items():
        report(f"phases: nominal N = {ratio}, {1e3 / period:.4f} GHz, spacing errors "
               + " ".join(f"{value:+.2f}" for value in errors) + " ps")
    return nominal


def run_seed(folder, header, codes, seed, start, process="tt"):
    """Return {N: (period_ps, errors_ps)} of one seed, started from the nominal run's state."""
    ratios, plan, cycles = spacing_plan(codes, seed_run=True, process=process)
    results = run_plan(Path(folder) / f"seed_{seed}", header, plan, seed, cycles, start=start)
    return dict(zip(ratios, results))


def measure_nominal(folder, header, process):
    """Return the nominal run's figures: its worst spacing error, the periods, the rise and the power."""
    # Find the codes and run them with no mismatch
    codes, steps = find_codes(folder, header, process)
    nominal = nominal_run(folder, header, codes, steps, state=False, process=process)

    # Gather the figures
    worst = {ratio: float(np.max(np.abs(errors))) for ratio, (_, errors) in nominal.items()}
    figures = {"spacing_error_ps": max(worst.values())}
    for ratio in sorted(worst):
        figures[f"spacing_error_n{ratio}_ps"] = worst[ratio]
    figures["period_ps"] = nominal[16][0]
    for ratio, (period, _) in sorted(nominal.items()):
        figures[f"period_n{ratio}_ps"] = period
    figures.update(nominal_figures(folder, header, codes))
    return figures


def measure(folder, header, process, seeds, processes):
    """Return the seeds' figures and the seeds that failed.

    The search and nominal runs must pass; a seed that fails is reported and
    left out of the figures.
    """
    # Find the codes, check them and store the state the seeds start from
    codes, steps = find_codes(folder, header, process)
    nominal_run(folder, header, codes, steps, state=True, process=process)
    start = start_lines(Path(folder) / "nominal" / STATE, state_time_ps(codes))
    report(f"phases: seeds start from {start.count('.ic ')} node voltages of the nominal run at "
           f"{state_time_ps(codes):.1f} ps, settle {SEED_SETTLE_PS:g} ps and {SEED_CODE_SETTLE_PS:g} ps "
           f"after the code change, and time {SEED_CYCLES} cycle a code")

    # Run the seeds, three at a time by default
    def one(seed):
        try:
            result = run_seed(folder, header, codes, seed, start, process)
        except (spice.SimulationError, MeasureError) as error:
            report(f"phases: seed {seed} failed: {error}")
            return seed, None
        for ratio, (_, errors) in result.items():
            report(f"phases: seed {seed} N = {ratio} spacing errors "
                   + " ".join(f"{value:+.3f}" for value in errors) + " ps")
        worst = max(float(np.max(np.abs(errors))) for _, errors in result.values())
        report(f"phases: seed {seed} worst spacing error {worst:.2f} ps")
        return seed, result

    runs, failed = {}, []
    with ThreadPoolExecutor(max_workers=processes) as pool:
        for seed, result in pool.map(one, seeds):
            if result is None:
                failed.append(seed)
            else:
                runs[seed] = {ratio: errors for ratio, (_, errors) in result.items()}

    # Gather the figures
    figures = summarise(runs) if runs else {}
    figures["seeds"] = len(runs)
    return figures, failed


def main():
    cpu_start = spice.cpu_seconds()
    parser = argparse.ArgumentParser(description="Run the phases bench at one corner.")
    parser.add_argument("--wires", type=float, required=True, help="wire load factor of the layout stand-in")
    parser.add_argument("--corner", choices=sorted(spice.corners()),
                        help="corner outside signoff; signoff's environment sets it otherwise")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="seeds to run, for trials only")
    parser.add_argument("--processes", type=int, default=PROCESSES, choices=range(1, PROCESSES + 1),
                        help="ngspice runs at once")
    parser.add_argument("--nominal", action="store_true",
                        help="run the codes and the nominal run only, and print the nominal figures")
    parser.add_argument("--folder", type=Path, help="run folder outside signoff, build/phases/CORNER by default")
    args = parser.parse_args()

    # Give way to the loop and blocks benches
    if not args.nominal:
        os.nice(NICENESS)

    # Find the corner and the run folder
    under_signoff = "SIGNOFF_CORNER" in os.environ
    if under_signoff and (args.corner or args.folder):
        parser.error("the corner and the folder come from signoff's environment under signoff")
    corner_name = None if under_signoff else (args.corner or "tt")
    label = os.environ["SIGNOFF_CORNER"] if under_signoff else corner_name
    folder = Path(os.environ["SIGNOFF_DIR"]) if under_signoff else (args.folder or RUN / label)
    process = os.environ["SIGNOFF_PROCESS"] if under_signoff else spice.corners()[corner_name]["process"]
    header = spice.deck_header(args.wires, spice.corners()[corner_name] if corner_name else None)
    report(f"phases bench at {label}, wires {args.wires:g}, folder {folder}")

    # Measure, then give the CPU seconds last whether the bench passed or failed
    try:
        return measure_mode(args, folder, header, process)
    finally:
        print(f"cpu_s = {spice.cpu_seconds() - cpu_start:.6g}", flush=True)


def measure_mode(args, folder, header, process):
    """Run the mode the arguments name, print its figures and return the exit status."""

    # Measure the nominal run alone
    if args.nominal:
        report("phases: nominal mode, codes and the nominal run only")
        try:
            figures = measure_nominal(folder, header, process)
        except (spice.SimulationError, MeasureError, ValueError) as error:
            report(f"phases: failed: {error}")
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0

    # Measure the seeds, and fail on any run that did not give its figures
    report(f"phases: mismatch is delvtrand at {1e3 * SIGMA_V:g} mV sigma on every transistor of the deck, "
           f"one draw an instance, {args.seeds} fixed seeds")
    try:
        figures, failed = measure(folder, header, process, SEEDS[:args.seeds], args.processes)
    except (spice.SimulationError, MeasureError, ValueError) as error:
        report(f"phases: failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failed:
        report(f"phases: {len(failed)} seeds failed: {', '.join(str(seed) for seed in failed)}")
    if figures["seeds"] < len(SEEDS):
        report(f"phases: {figures['seeds']} seeds measured, {len(SEEDS)} needed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
