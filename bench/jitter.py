"""Ring sensitivity and device noise"""

import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH.parent))

import spice  # noqa: E402

ROOT = spice.ROOT
DECKS = ROOT / "bench" / "decks"
ISF_DECK = DECKS / "jitter_isf.sp"
NOISE_DECK = DECKS / "jitter_noise.sp"
EDGES_DECK = DECKS / "jitter_edges.sp"
RUN = ROOT / "build" / "jitter"

# Target and the finder's coarse codes
TARGET_GHZ = 4.0
MID_COARSE = 32
TOP_COARSE = 63
MID_FINE = 16
FINE_PER_COARSE = 10.3
RANGES = 4

# Rough range mids at tt and their process factors, to choose the two mids run first
GUESS_MID_GHZ = 2.5
GUESS_RANGE_STEP = 1.34
GUESS_PROCESS = {"ss": 0.75, "tt": 1.0, "ff": 1.15}

# Supply ramp, enable release and the edges of the code lines
START_PS = 150.0
RAMP_PS = 50.0

# Short runs: least warm-up, timed periods, steps a period and the guess's margin
# The timed periods are the last of the run, so the ring warms up for
# 900 ps or more at tt when the guess is right. This gave the same code at
# tt, (1, 45, 11), with the closed form 0.0004 coarse steps from 4 periods
# after 800 ps. Timing right after 600 ps moved the code across the finder's
# rounding. The ring's period may be up to MARGIN times its guess.
SHORT_WARM_PS = 500.0
SHORT_PERIODS = 3
SHORT_STEPS = 50
MARGIN = 1.4

# Kicks
# A kick of 1 fC stays in the linear range (twice the charge gave twice the
# shift within 2.6% at tt). Each kick is a trapezoid of 1 ps edges and a 2 ps
# top, and the next follows one period and its step in phase later, the
# first half period of which is left to settle. The ring's edges recover
# from a kick with a time constant near 0.7 periods at tt, yet leaving out
# half a period instead of a whole one, at one period instead of two between
# kicks, moved model_rj_ps by under 1% (tt, wires 2).
CHARGE_FC = 1.0
KICK_EDGE_PS = 1.0
KICK_TOP_PS = 2.0
KICKS = 20
DOUBLE_KICKS = 5
SECOND_NODE = 2
SECOND_KICKS = 3
SPACING_PERIODS = 1.0
SETTLE_PERIODS = 0.5
FIT_PERIODS = 1.5
LINEARITY_LIMIT = 0.10
SYMMETRY_LIMIT = 0.20

# Warm-up and steps a period of the kicked run
# A warm-up of 800 ps left the period drifting after the ring's start and
# raised the fit's residual from 91 to 223 fs, so 1200 ps stays. 50 steps a
# period stopped on a timestep too small early in the run (tt).
ISF_WARM_PS = 1200.0
ISF_STEPS = 70

# Bias points of the noise runs and the sense resistor of each held node
# Ten points of the cycle and their ten midpoints gave model_rj_ps 0.9% below
# and above the twenty together (tt, wires 2). The resistor is far below
# every node's impedance at the read frequencies, so the node's noise current
# flows through it.
BIAS_POINTS = 10
SENSE_OHM = 1.0
NOISE_HZ = (1e6, 1e7)

# Operating point of the held circuits
# Newton, gmin and source stepping fail or take minutes on the switched-out
# bank units (their internal nodes are singular in DC), so each point's
# operating point is a transient of 300 ps after a 30 ps supply ramp. At one
# tt point the device noise matched a source-stepped operating point within
# 0.5%. The decks integrate it with Gear. Steps of 4 ps read every group's
# noise as 2 ps steps do within 0.9% (tt). A 100 ps transient in 5 ps steps
# left the others group's jitter 15 times too high.
OPTRAN = "optran 0 0 0 4p 300p 30p"

# Device groups by instance name
GROUPS = ("fixed", "switched", "latch", "banks", "inputs", "others")
GROUP_PATTERNS = (("inputs", re.compile(r"\.x(phase|tap)\d\.")),
                  ("fixed", re.compile(r"\.xstage\d\.nfix\w*$")),
                  ("switched", re.compile(r"\.xstage\d\.n(leg|head|foot)\w*$")),
                  ("latch", re.compile(r"\.xstage\d\.nlat\w*$")),
                  ("banks", re.compile(r"\.xstage\d\.n(coarse|fine|prop|plate)\w*$")))

# ngspice runs at once outside the blocks bench, and retries of a transient
PROCESSES = 2
RETRIES = 3
STEP_SCALE = 0.7


class JitterError(spice.SimulationError):
    pass


def report(message):
    print(message, file=sys.stderr, flush=True)


# Codes
def check_code(code):
    """Return a (range, coarse, fine, p) tuple of ints, or raise ValueError."""
    if len(code) != 4:
        raise ValueError(f"code {code!r} is not (range, coarse, fine, p)")
    values = tuple(int(value) for value in code)
    for value, limit in zip(values, (RANGES - 1, 63, 31, 1)):
        if not 0 <= value <= limit:
            raise ValueError(f"code {code!r} is out of range")
    return values


def code_levels(code):
    """Return the logic level of every code line for a (range, coarse, fine, p) code."""
    band, coarse, fine, proportional = check_code(code)
    levels = {"r0": band & 1, "r1": band >> 1}
    levels.update({f"c{bit}": (coarse >> bit) & 1 for bit in range(6)})
    levels.update({f"f{unit}": int(unit < fine) for unit in range(31)})
    levels["p"] = proportional
    return levels


def code_lines(code, ramped):
    """Return jitter_codes.spice: each code line from 200 ohm, ramped with the supply or held."""
    lines = [f"* Code lines for {tuple(code)}, written by bench/jitter.py"]
    for name, level in code_levels(code).items():
        if ramped:
            lines.append(f"v{name} {name}_source 0 pwl(0 0 {RAMP_PS:g}p {{vdd*{level}}})")
        else:
            lines.append(f"v{name} {name}_source 0 dc {{vdd*{level}}}")
        lines.append(f"r{name} {name}_source {name} 200 noisy=0")
    return "\n".join(lines) + "\n"


def guess_period_ps(code, process):
    band, coarse, fine, _ = code
    mid = GUESS_MID_GHZ * GUESS_RANGE_STEP ** band * GUESS_PROCESS.get(process, 0.75)
    return 1e3 / mid * (1.0 - 0.014 * ((coarse - MID_COARSE) + (fine - MID_FINE) / FINE_PER_COARSE))


def pick_range(mids_ghz):
    """Return the range whose mid over the target is nearest 0.95, as the finder picks."""
    return min(mids_ghz, key=lambda band: abs(mids_ghz[band] / TARGET_GHZ - 0.95))


def solve_code(band, mid_ps, top_ps):
    """Return the finder's code for the target from the periods at coarse 32 and 63."""
    from model.finder import closed_form, round_code

    exact = closed_form(mid_ps, top_ps, 1e3 / TARGET_GHZ)
    coarse, fine = round_code(exact)
    return (band, min(max(coarse, 0), 63), min(max(fine, 0), 31), 0), exact


# Decks
def deck_text(source, **parameters):
    """Return a deck with absolute includes and its parameter line set."""
    text = source.read_text()
    text = text.replace("../../analog/", str(ROOT / "analog") + "/")
    text = text.replace("../../bench/decks/", str(DECKS) + "/")
    if parameters:
        values = " ".join(f"{name}={value}" for name, value in parameters.items())
        text, count = re.subn(r"^\.param tstart=.*$", f".param {values}", text, flags=re.MULTILINE)
        if count != 1:
            raise JitterError(f"{source.name}: parameter line not found")
    return text


def prepare(folder, wires, corner_name):
    """Write the header, cells and .spiceinit of a run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corners()[corner_name] if corner_name else None
    spice.write_header(folder, wires, corner)
    spice.write_cells(folder)
    return folder


def read_raw(path):
    """Read an ngspice ASCII raw file into (names, values) with repeated names kept apart.

    A file with several plots gives the first. values has one row a point.
    """
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"no raw file at {path}")
    lines = path.read_text().splitlines()
    names, count, points, index = [], None, None, 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [lines[index + offset].split()[1].lower() for offset in range(1, count + 1)]
            index += count
        elif line.startswith("Values:"):
            index += 1
            break
        index += 1
    if not names or points is None:
        raise JitterError(f"{path}: no variables or points in the raw file")
    numbers = []
    wanted = points * len(names)
    for line in lines[index:]:
        parts = line.split()
        if parts:
            numbers.append(float(parts[-1]))
            if len(numbers) == wanted:
                break
    if len(numbers) != wanted:
        raise JitterError(f"{path}: raw file is cut short")
    return names, np.array(numbers).reshape(points, len(names))


def run_transient(folder, write_deck, step_ps):
    """Run a transient deck, retrying with a step STEP_SCALE times as long after a timestep too small.

    write_deck(step_ps) writes the deck and returns its path. Seen on the
    ring at ff_cold at range 0 in the first nanosecond (trouble with node
    en): 3.6, 3.24 and 2.92 ps failed, 1.5 ps passed.
    """
    for attempt in range(RETRIES + 1):
        deck = write_deck(step_ps)
        try:
            return spice.run(deck, folder)
        except spice.SimulationError:
            log = Path(folder) / (deck.stem + ".log")
            if attempt == RETRIES or not log.exists() or "timestep too small" not in log.read_text().lower():
                raise
            step_ps *= STEP_SCALE
            report(f"  retrying {deck.name} in {Path(folder).name} at {step_ps:.4f} ps a step")


def waveforms(path):
    """Return {name: array} of a transient raw file."""
    names, values = read_raw(path)
    return {name: values[:, column] for column, name in enumerate(names)}


# Short runs
def run_short(code, folder, wires, corner_name, process):
    """Run the ring at one code for a few periods; return its period in ps."""
    folder = prepare(Path(folder) / "r{}_c{}_f{}_p{}".format(*code), wires, corner_name)
    guess = guess_period_ps(code, process)
    stop = START_PS + SHORT_WARM_PS + (SHORT_PERIODS + 1) * guess * MARGIN
    (folder / "jitter_codes.spice").write_text(code_lines(code, ramped=True))
    (folder / "jitter_kicks.spice").write_text("* No kicks\n")
    deck = folder / ISF_DECK.name

    def write_deck(step):
        deck.write_text(deck_text(ISF_DECK, tstart=f"{START_PS:g}p", tstop=f"{stop:.1f}p", tstep=f"{step:.4f}p"))
        return deck

    run_transient(folder, write_deck, min(guess / SHORT_STEPS, 4.0))
    wave = waveforms(folder / "jitter_isf.raw")
    vdd, _ = environment_vdd(corner_name)
    from measure import crossings

    rises = crossings(wave["time"], wave["v(n0)"], vdd / 2)
    return last_period(rises, (START_PS + SHORT_WARM_PS) * 1e-12, folder.name) * 1e12


def last_period(rises, after, name):
    """Return the mean of the last SHORT_PERIODS periods of the rises after a time."""
    rises = np.asarray(rises, dtype=float)
    rises = rises[rises > after]
    if rises.size < SHORT_PERIODS + 1:
        raise JitterError(f"{name}: {rises.size} rises of n0 after the warm-up, {SHORT_PERIODS + 1} needed")
    return (rises[-1] - rises[-1 - SHORT_PERIODS]) / SHORT_PERIODS


def find_code(folder, wires, corner_name, process, pool):
    """Return the finder's 4.0 GHz code from three short runs, and the periods seen."""
    guesses = {band: 1e3 / guess_period_ps((band, MID_COARSE, MID_FINE, 0), process) for band in range(RANGES)}
    candidates = sorted(guesses, key=lambda band: abs(guesses[band] / TARGET_GHZ - 0.95))[:2]
    jobs = {band: pool.submit(run_short, (band, MID_COARSE, MID_FINE, 0), folder, wires, corner_name, process)
            for band in candidates}
    mids = {band: job.result() for band, job in jobs.items()}
    band = pick_range({key: 1e3 / value for key, value in mids.items()})
    report(f"jitter: range mids {', '.join(f'{key}: {1e3 / value:.3f} GHz' for key, value in mids.items())}, "
           f"range {band} picked")
    top = run_short((band, TOP_COARSE, MID_FINE, 0), folder, wires, corner_name, process)
    code, exact = solve_code(band, mids[band], top)
    report(f"jitter: coarse 63 at {1e3 / top:.3f} GHz, closed form x = {exact:.3f}, code {code}")
    return code, {"mid_ps": mids[band], "top_ps": top, "closed_form": exact}


# Kicks
def kick_plan(period_ps, start_ps):
    """Return the kicks: node, start time in ps and charge in fC.

    The single kicks on node 0 step through the cycle by 1/KICKS of a period,
    the double kicks and the second node's kicks follow at spread phases.
    """
    kicks = []
    spacing = SPACING_PERIODS * period_ps
    for index in range(KICKS):
        kicks.append({"node": 0, "charge_fc": CHARGE_FC, "phase": index / KICKS})
    for index in range(DOUBLE_KICKS):
        kicks.append({"node": 0, "charge_fc": 2 * CHARGE_FC, "phase": (index + 0.5) / DOUBLE_KICKS})
    for index in range(SECOND_KICKS):
        kicks.append({"node": SECOND_NODE, "charge_fc": CHARGE_FC, "phase": (index + 0.25) / SECOND_KICKS})

    # Space the kicks by SPACING_PERIODS plus the step to the next phase
    instant = start_ps + kicks[0]["phase"] * period_ps
    for index, kick in enumerate(kicks):
        if index:
            instant += spacing + ((kick["phase"] - kicks[index - 1]["phase"]) % 1.0) * period_ps
        kick["start_ps"] = instant
    return kicks


def kick_width_ps():
    return 2 * KICK_EDGE_PS + KICK_TOP_PS


def kick_lines(kicks):
    """Return jitter_kicks.spice: one PWL current source into each kicked node."""
    lines = [f"* {len(kicks)} charge kicks, written by bench/jitter.py"]
    for node in sorted({kick["node"] for kick in kicks}):
        points = ["0 0"]
        for kick in (kick for kick in kicks if kick["node"] == node):
            current = kick["charge_fc"] * 1e-15 / ((KICK_EDGE_PS + KICK_TOP_PS) * 1e-12)
            start = kick["start_ps"]
            points += [f"{start:.4f}p 0", f"{start + KICK_EDGE_PS:.4f}p {current:.6e}",
                       f"{start + KICK_EDGE_PS + KICK_TOP_PS:.4f}p {current:.6e}",
                       f"{start + kick_width_ps():.4f}p 0"]
        lines.append(f"ikick{node} 0 n{node} pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


# Kick record
def edge_times(time, wave, nodes, level):
    """Return {(node, rising): crossing times} of the ring nodes."""
    from measure import crossings

    return {(node, rising): crossings(time, wave[node], level, rising) for node in nodes for rising in (True, False)}


def phase_fit(edges, kicks, settle, start):
    """Fit the ring's phase between kicks; return (period, offsets, phases, rms residual).

    Every edge of every node is t = offset(edge) + period * cycle +
    a * cycle**2 + phase(interval), with phase 0 before the first kick. The
    quadratic term takes up the last of the start-up drift. An edge within
    `settle` after a kick's end, or before `start`, is left out.
    """
    starts = np.array([kick["start"] for kick in kicks])
    ends = starts + kick_width_ps() * 1e-12
    if starts.size == 0:
        raise JitterError("no kicks in the record")
    if np.any(np.diff(starts) <= 0):
        raise JitterError("kicks must be in time order")
    types = sorted(edges)
    rows, times = [], []
    intervals = len(kicks) + 1
    for column, kind in enumerate(types):
        found = np.asarray(edges[kind], dtype=float)
        found = found[found >= start]
        if found.size < intervals:
            raise JitterError(f"edge {kind} crosses {found.size} times, too few for {len(kicks)} kicks")
        for cycle, instant in enumerate(found):
            # Place the edge in its interval, or leave it out while settling
            interval = int(np.searchsorted(starts, instant))
            if interval > 0 and instant < ends[interval - 1] + settle:
                continue
            if interval < len(kicks) and instant > starts[interval]:
                continue
            rows.append((column, cycle, interval))
            times.append(instant)
    if not rows:
        raise JitterError("no edges between kicks")

    # Solve for offsets, period, drift and interval phases
    offset_count = len(types)
    matrix = np.zeros((len(rows), offset_count + 2 + intervals - 1))
    for row, (column, cycle, interval) in enumerate(rows):
        matrix[row, column] = 1.0
        matrix[row, offset_count] = cycle
        matrix[row, offset_count + 1] = cycle * cycle
        if interval:
            matrix[row, offset_count + 1 + interval] = 1.0
    seen = {interval for _, _, interval in rows}
    missing = sorted(set(range(intervals)) - seen)
    if missing:
        where = "before the first kick" if missing[0] == 0 else f"after kick {missing[0] - 1}"
        raise JitterError(f"no settled edge {where}, a crossing is missing")
    solution, *_ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    residual = np.array(times) - matrix @ solution
    period = solution[offset_count]
    phases = np.concatenate(([0.0], solution[offset_count + 2:]))
    return period, dict(zip(types, solution[:offset_count])), phases, float(np.sqrt(np.mean(residual ** 2)))


def check_edges(edges, period_guess):
    """Fail when a kick has made or removed a crossing: every like edge is a period apart."""
    for kind, found in edges.items():
        gaps = np.diff(found)
        if gaps.size and (gaps.min() < 0.7 * period_guess or gaps.max() > 1.3 * period_guess):
            raise JitterError(f"edge {kind}: spacing {gaps.min() * 1e12:.1f} to {gaps.max() * 1e12:.1f} ps against "
                              f"a {period_guess * 1e12:.1f} ps period, a kick left the linear range")


def kick_shifts(edges, kicks, period_guess, start):
    """Return the period, the edge offsets, each kick's time shift and phase, and the fit residual.

    The shift is the phase after the kick less the phase before it, positive
    when the edges come later. The kick's phase is its centre after the last
    rising edge of node 0 before it, in periods.
    """
    edges = {kind: np.asarray(found, dtype=float)[np.asarray(found) >= start] for kind, found in edges.items()}
    check_edges(edges, period_guess)
    period, offsets, phases, residual = phase_fit(edges, kicks, SETTLE_PERIODS * period_guess, start)
    rises = np.asarray(edges[(0, True)], dtype=float)
    shifts, kick_phases = [], []
    for index, kick in enumerate(kicks):
        centre = kick["start"] + 0.5 * kick_width_ps() * 1e-12
        before = rises[rises < kick["start"]]
        if before.size == 0:
            raise JitterError(f"kick {index} has no rising edge of node 0 before it")
        kick_phases.append(((centre - before[-1]) / period) % 1.0)
        shifts.append(phases[index + 1] - phases[index])
    return period, offsets, np.array(shifts), np.array(kick_phases), residual


def isf_record(edges, kicks, period_guess, start):
    """Return the ISF of node 0 and the checks of linearity and symmetry.

    The ISF is the time shift per unit charge (s/C) against the kick's phase
    after node 0's rising edge.
    """
    period, offsets, shifts, phases, residual = kick_shifts(edges, kicks, period_guess, start)
    charges = np.array([kick["charge_fc"] * 1e-15 for kick in kicks])
    nodes = np.array([kick["node"] for kick in kicks])
    single = (nodes == 0) & np.isclose(charges, CHARGE_FC * 1e-15, rtol=1e-6, atol=0)
    double = (nodes == 0) & np.isclose(charges, 2 * CHARGE_FC * 1e-15, rtol=1e-6, atol=0)
    second = nodes == SECOND_NODE
    from model.jitter import isf_from_kicks, periodic_interpolate

    isf = isf_from_kicks(shifts[single], charges[single])
    peak = float(np.max(np.abs(isf)))
    if not peak > 0:
        raise JitterError("every kick left the phase unchanged")

    # Check that twice the charge gives twice the shift
    # Only kicks where the ISF is over half its peak are compared, since a
    # ratio near a zero of the ISF says nothing.
    expected = periodic_interpolate(phases[single], isf, phases[double])
    measured = shifts[double] / charges[double]
    strong = np.abs(expected) >= 0.5 * peak
    if np.count_nonzero(strong) < 2:
        raise JitterError("fewer than two double kicks fell where the ISF is strong, linearity not checked")
    linearity = float(np.max(np.abs(measured[strong] / expected[strong] - 1.0)))

    # Check a second node against node 0's ISF shifted by its delay
    delay = ((offsets[(SECOND_NODE, True)] - offsets[(0, True)]) / period) % 1.0
    shifted = periodic_interpolate(phases[single], isf, phases[second] - delay)
    symmetry = float(np.max(np.abs(shifts[second] / charges[second] - shifted)) / peak)
    return {"period_ps": period * 1e12, "phases": phases[single].tolist(), "isf_ps_per_fc": (isf * 1e-3).tolist(),
            "double_phases": phases[double].tolist(), "double_ps_per_fc": (measured * 1e-3).tolist(),
            "linearity": linearity, "second_node": SECOND_NODE, "second_delay": float(delay),
            "second_phases": phases[second].tolist(),
            "second_ps_per_fc": (shifts[second] / charges[second] * 1e-3).tolist(), "symmetry": symmetry,
            "fit_residual_ps": residual * 1e12, "kicks": int(len(kicks))}


def run_isf(code, period_ps, folder, wires, corner_name):
    """Run the kicked ring once; return the ISF record and the bias waveforms."""
    folder = prepare(folder, wires, corner_name)
    kick_start = START_PS + ISF_WARM_PS
    kicks = kick_plan(period_ps, kick_start)
    stop = kicks[-1]["start_ps"] + (SPACING_PERIODS + 0.5) * period_ps
    (folder / "jitter_codes.spice").write_text(code_lines(code, ramped=True))
    (folder / "jitter_kicks.spice").write_text(kick_lines(kicks))
    (folder / "kicks.json").write_text(json.dumps(kicks, indent=1))
    deck = folder / ISF_DECK.name

    def write_deck(step):
        deck.write_text(deck_text(ISF_DECK, tstart=f"{START_PS:g}p", tstop=f"{stop:.1f}p", tstep=f"{step:.4f}p"))
        return deck

    report(f"jitter: {len(kicks)} kicks over {stop / period_ps:.0f} periods at {period_ps / ISF_STEPS:.3f} ps a step")
    run_transient(folder, write_deck, period_ps / ISF_STEPS)
    wave = waveforms(folder / "jitter_isf.raw")
    fit_start = (kick_start - FIT_PERIODS * period_ps) * 1e-12
    return wave, [{**kick, "start": kick["start_ps"] * 1e-12} for kick in kicks], fit_start


# Noise runs
NOISE_SOURCES = ("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs")


def device_group(device):
    """Return the group of a device by its instance path."""
    for group, pattern in GROUP_PATTERNS:
        if pattern.search(device):
            return group
    return "others"


def hold_lines(levels, inputs):
    """Return the hold sources: each node held through a noiseless sense resistor.

    The sources of the nodes in inputs carry the AC input .noise asks for.
    """
    lines = ["* Held nodes, written by bench/jitter.py"]
    for node, level in levels.items():
        ac = " ac 1" if node in inputs else ""
        lines.append(f"vhold_{node} hold_{node} 0 dc {level:.6f}{ac}")
        lines.append(f"rsense_{node} hold_{node} {node} {SENSE_OHM:g} noisy=0")
    return "\n".join(lines) + "\n"


def point_lines(points, outputs, inputs, prefix, currents=None):
    """Return the .control block: at each point set the holds, read .noise, write its densities.

    outputs names each point's sensed node and inputs the held node whose
    source .noise takes as its input. Where currents is true for a point,
    the DC current into the sensed node's hold source is printed as
    prefix{index}_current.
    """
    low, high = NOISE_HZ
    currents = currents or [False] * len(points)
    lines = [".control", "set filetype=ascii", OPTRAN]
    for index, (levels, output, source_node, current) in enumerate(zip(points, outputs, inputs, currents)):
        lines.append(f"echo point {index}")
        lines += [f"alter vhold_{node} dc = {level:.6f}" for node, level in levels.items()]
        if current:
            lines += ["op", f"let {prefix}{index}_current = i(vhold_{output})", f"print {prefix}{index}_current"]
        lines += [f"noise v({output}) vhold_{source_node} lin 2 {low:g} {high:g} 1", "setplot previous",
                  f"write {prefix}{index}.raw"]
    lines += ["rusage all", ".endc"]
    return "\n".join(lines) + "\n"


def read_noise(path, sense_ohm=SENSE_OHM):
    """Return {device: {source: current density in A^2/Hz at each frequency}} and the frequencies.

    ngspice gives each source's output noise in V/sqrt(Hz); the sense
    resistor turns it into current. A device's own total is left out, since
    its sources are kept apart.
    """
    names, values = read_raw(path)
    if names[0] != "frequency":
        raise JitterError(f"{path}: the first vector is not the frequency")
    frequencies = values[:, 0]
    devices = {}
    for column, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device, _, source = name[len("onoise_"):].rpartition("_")
        if source not in NOISE_SOURCES or not device:
            continue
        density = (values[:, column] / sense_ohm) ** 2
        if not np.all(np.isfinite(density)):
            raise JitterError(f"{path}: {name} is not finite")
        entry = devices.setdefault(device, {})
        entry[source] = entry.get(source, 0.0) + density
    if not devices:
        raise JitterError(f"{path}: no device noise in the file")
    return devices, frequencies


def split_noise(devices, frequencies):
    """Return {device: (white A^2/Hz, flicker A^2 at 1 Hz)} read at the lower frequency.

    The flicker density must fall as 1/f between the two frequencies, and
    the white density must stay flat, within 5%.
    """
    low, high = frequencies[0], frequencies[-1]
    split = {}
    flicker_low = flicker_high = white_low = white_high = 0.0
    for device, sources in devices.items():
        flicker = sources.get("1overf", np.zeros_like(frequencies))
        white = sum((density for source, density in sources.items() if source != "1overf"),
                    np.zeros_like(frequencies))
        split[device] = (float(white[0]), float(flicker[0] * low))
        flicker_low, flicker_high = flicker_low + flicker[0], flicker_high + flicker[-1]
        white_low, white_high = white_low + white[0], white_high + white[-1]
    if not (flicker_low > 0 and white_low > 0):
        raise JitterError("the devices read no thermal or no flicker noise")
    if abs(flicker_high * high / (flicker_low * low) - 1.0) > 0.05:
        raise JitterError("the flicker noise does not fall as 1/f")
    if abs(white_high / white_low - 1.0) > 0.05:
        raise JitterError("the thermal noise is not flat between the read frequencies")
    return split


def bias_levels(wave, nodes, rise, period, count):
    """Return the node levels at `count` points of one cycle after a rising edge of node 0."""
    return [levels_at(wave, nodes, rise + index * period / count) for index in range(count)]


def levels_at(wave, nodes, instant):
    return {node: float(np.interp(instant, wave["time"], wave[f"v({node})"])) for node in nodes}


def run_noise(code, points, edges, folder, wires, corner_name):
    """Run .noise with the ring nodes and phases held; return the ring's and phase 0's edge noise.

    points are the ring's bias points, read at node 0. edges maps "rise"
    and "fall" to the levels at phase 0's crossings, read at phase 0 with
    the DC current through its resistor.
    """
    folder = prepare(folder, wires, corner_name)
    names = sorted(edges)
    every = points + [edges[name] for name in names]
    outputs = ["n0"] * len(points) + ["ph0"] * len(names)
    currents = [False] * len(points) + [True] * len(names)
    (folder / "jitter_codes.spice").write_text(code_lines(code, ramped=False))
    (folder / "jitter_hold.spice").write_text(hold_lines(points[0], {"n0"}))
    (folder / "jitter_points.spice").write_text(point_lines(every, outputs, ["n0"] * len(every), "point", currents))
    deck = folder / NOISE_DECK.name
    deck.write_text(deck_text(NOISE_DECK))
    report(f"jitter: .noise at {len(points)} bias points and {len(names)} phase edges, "
           f"{len(points[0])} nodes held")
    text = spice.run(deck, folder, expect=("noise",))
    values = spice.measures(text)
    ring = []
    for index in range(len(points)):
        devices, frequencies = read_noise(folder / f"point{index}.raw")
        ring.append(split_noise(devices, frequencies))
    phase = {}
    for offset, name in enumerate(names):
        index = len(points) + offset
        phase[name] = edge_noise(folder / f"point{index}.raw", values, f"point{index}_current")
    return ring, phase


def edge_noise(path, values, current_name):
    """Return an edge's charging current and the white and flicker noise current into its output."""
    if current_name not in values:
        raise JitterError(f"{current_name} not in the noise log")
    devices, frequencies = read_noise(path)
    split = split_noise(devices, frequencies)
    return {"current": abs(values[current_name]), "white": sum(white for white, _ in split.values()),
            "flicker": sum(flicker for _, flicker in split.values())}


# Buffer edges
def crossing_state(wave, input_name, output_name, vdd, rising, after):
    """Return the input and output levels, slew and time at the output's first crossing after a time."""
    from measure import crossings

    time = wave["time"]
    output = wave[output_name]
    found = crossings(time, output, vdd / 2, rising)
    found = found[found > after]
    if found.size == 0:
        raise JitterError(f"{output_name} never crosses half the supply {'rising' if rising else 'falling'}")
    instant = found[0]
    index = int(np.searchsorted(time, instant))
    slew = abs((output[index] - output[index - 1]) / (time[index] - time[index - 1]))
    return {"time": float(instant), "input": float(np.interp(instant, time, wave[input_name])),
            "output": float(np.interp(instant, time, output)), "slew": float(slew)}


def run_reference(folder, wires, corner_name):
    """Run the reference receiver's transient and return its waveforms."""
    folder = prepare(folder, wires, corner_name)
    deck = folder / "jitter_reference.sp"
    deck.write_text(deck_text(DECKS / "jitter_reference.sp"))
    spice.run(deck, folder)
    return waveforms(folder / "jitter_reference.raw")


def run_reference_noise(states, folder, wires, corner_name):
    """Read the noise current into the reference receiver's output at its edges.

    states maps "rise" and "fall" to the crossing states. Returns, for each,
    the charging current (A) and the white (A^2/Hz) and flicker (A^2 at
    1 Hz) current into the output.
    """
    folder = prepare(folder, wires, corner_name)
    names = sorted(states)
    points = [{"ref_in": states[name]["input"], "ref_clk": states[name]["output"]} for name in names]
    (folder / "jitter_edge_holds.spice").write_text(hold_lines(points[0], {"ref_in"}))
    (folder / "jitter_edge_points.spice").write_text(
        point_lines(points, ["ref_clk"] * len(points), ["ref_in"] * len(points), "edge", [True] * len(points)))
    deck = folder / EDGES_DECK.name
    deck.write_text(deck_text(EDGES_DECK))
    values = spice.measures(spice.run(deck, folder, expect=("noise",)))
    return {name: edge_noise(folder / f"edge{index}.raw", values, f"edge{index}_current")
            for index, name in enumerate(names)}


# Step
def environment_vdd(corner_name):
    corner = spice.corners()[corner_name] if corner_name else spice.corner_from_environment()
    if corner is None:
        raise JitterError("no corner named and none in signoff's environment")
    return float(corner["vdd"]), corner


def measure(corner_name, folder, wires, processes=PROCESSES):
    """Measure the ring's ISF and device noise and the buffers' edge noise at a corner.

    corner_name None takes signoff's environment. processes is the number of
    ngspice runs at once. Returns a plain record.
    """
    cpu, wall = spice.cpu_seconds(), time.time()
    folder = Path(folder)
    vdd, corner = environment_vdd(corner_name)
    process = corner["process"]
    report(f"jitter: corner {corner['name']}, wires {wires:g}, folder {folder}")

    with ThreadPoolExecutor(max_workers=processes) as pool:
        # Find the 4.0 GHz code
        code, search = find_code(folder / "short", wires, corner_name, process, pool)
        guess = 1e3 / TARGET_GHZ

        # Kick the ring beside the reference receiver's transient
        kicked = pool.submit(run_isf, code, guess, folder / "isf", wires, corner_name)
        reference_job = pool.submit(run_reference, folder / "reference", wires, corner_name)
        wave, kicks, start = kicked.result()
        reference_wave = reference_job.result()

        # Read the ISF
        ring_edges = edge_times(wave["time"], {index: wave[f"v(n{index})"] for index in range(8)}, range(8),
                                vdd / 2)
        isf = isf_record(ring_edges, kicks, guess * 1e-12, start)
        period = isf["period_ps"] * 1e-12
        report(f"jitter: ring at {1e3 / isf['period_ps']:.4f} GHz, ISF peak "
               f"{max(abs(value) for value in isf['isf_ps_per_fc']):.3f} ps/fC over {isf['kicks']} kicks, "
               f"fit residual {isf['fit_residual_ps']:.3f} ps")
        report(f"jitter: twice the charge within {100 * isf['linearity']:.1f}% of twice the shift, node "
               f"{SECOND_NODE} within {100 * isf['symmetry']:.1f}% of the ISF's peak")
        if isf["linearity"] > LINEARITY_LIMIT:
            raise JitterError(f"twice the charge moved the shift {100 * isf['linearity']:.1f}% from twice, over "
                              f"{100 * LINEARITY_LIMIT:.0f}%")
        if isf["symmetry"] > SYMMETRY_LIMIT:
            raise JitterError(f"node {SECOND_NODE}'s kicks differ from node 0's shifted ISF by "
                              f"{100 * isf['symmetry']:.1f}% of its peak, over {100 * SYMMETRY_LIMIT:.0f}%")

        # Take the bias points and phase 0's edges from the cycle before the first kick
        from measure import crossings

        held = [f"n{index}" for index in range(8)] + [f"ph{index}" for index in range(8)]
        rises = crossings(wave["time"], wave["v(n0)"], vdd / 2)
        rise = rises[rises < kicks[0]["start"] - period][-1]
        points = bias_levels(wave, held, rise, period, BIAS_POINTS)
        phase_states = {"rise": crossing_state(wave, "v(n0)", "v(ph0)", vdd, True, rise),
                        "fall": crossing_state(wave, "v(n0)", "v(ph0)", vdd, False, rise)}
        phase_levels = {name: levels_at(wave, held, state["time"]) for name, state in phase_states.items()}
        reference_states = {"rise": crossing_state(reference_wave, "v(ref_in)", "v(ref_clk)", vdd, True, 0.0),
                            "fall": crossing_state(reference_wave, "v(ref_in)", "v(ref_clk)", vdd, False, 0.0)}

        # Read the device noise at the bias points and the buffers' edges
        ring_job = pool.submit(run_noise, code, points, phase_levels, folder / "noise", wires, corner_name)
        reference_job = pool.submit(run_reference_noise, reference_states, folder / "edges", wires, corner_name)
        noise, phase_noise = ring_job.result()
        reference_noise = reference_job.result()

    edges = {"phase": edge_record(phase_states, phase_noise, vdd),
             "reference": edge_record(reference_states, reference_noise, vdd)}
    record = {"corner": corner["name"], "wires": wires, "vdd": vdd, "code": list(code), "search": search,
              "frequency_ghz": 1e3 / isf["period_ps"], "isf": isf,
              "noise": noise_record(noise, points), "edges": edges,
              "source": "schematic"}
    record["cpu_s"] = spice.cpu_seconds() - cpu
    record["wall_s"] = time.time() - wall
    return record


def noise_record(noise, points):
    """Return the ring's noise by device: group, white and flicker at each bias point.

    Devices whose white and flicker noise both stay under a millionth of the
    largest device's are summed into one entry of their group.
    """
    if not noise:
        raise JitterError("no bias points")
    devices = sorted(noise[0])
    for index, found in enumerate(noise):
        if sorted(found) != devices:
            raise JitterError(f"bias point {index} reads other devices than point 0")
    white = np.array([[found[device][0] for device in devices] for found in noise])
    flicker = np.array([[found[device][1] for device in devices] for found in noise])
    if not (white.max() > 0 and flicker.max() > 0):
        raise JitterError("the ring's devices read no noise")
    kept, rest = {}, {}
    for column, device in enumerate(devices):
        group = device_group(device)
        if white[:, column].max() > 1e-6 * white.max() or flicker[:, column].max() > 1e-6 * flicker.max():
            kept[device] = {"group": group, "white": white[:, column].tolist(), "flicker": flicker[:, column].tolist()}
        else:
            entry = rest.setdefault(group, {"group": group, "white": np.zeros(len(noise)),
                                            "flicker": np.zeros(len(noise)), "devices": 0})
            entry["white"] += white[:, column]
            entry["flicker"] += flicker[:, column]
            entry["devices"] += 1
    for group, entry in rest.items():
        kept[f"{group}_rest"] = {"group": group, "white": entry["white"].tolist(),
                                 "flicker": entry["flicker"].tolist(), "devices": entry["devices"]}
    for group in GROUPS:
        if not any(entry["group"] == group for entry in kept.values()):
            raise JitterError(f"no device of group {group} in the noise runs")
    return {"phases": [index / len(noise) for index in range(len(noise))], "node": "n0", "nodes": 8,
            "sense_ohm": SENSE_OHM, "frequency_hz": list(NOISE_HZ), "devices": kept,
            "levels": [[point[node] for node in sorted(point)] for point in points], "held": sorted(points[0])}


def edge_record(states, noise, vdd):
    """Return each edge's crossing, slew, charging current and output noise current."""
    record = {}
    for name, state in sorted(states.items()):
        record[name] = {**state, **noise[name], "vdd": vdd}
    return record


def main():
    parser = argparse.ArgumentParser(description="Measure the ring's ISF and device noise at one corner.")
    parser.add_argument("--corner", default=None, choices=sorted(spice.corners()),
                        help="corner outside signoff; signoff's environment sets it otherwise")
    spice.add_wires_argument(parser)
    parser.add_argument("--out", help="folder for the runs and the record (build/jitter/CORNER by default)")
    parser.add_argument("--processes", type=int, default=PROCESSES, choices=(1, 2),
                        help=f"ngspice runs at once ({PROCESSES} by default)")
    args = parser.parse_args()
    under_signoff = "SIGNOFF_CORNER" in os.environ
    if under_signoff and args.corner:
        parser.error("the corner comes from signoff's environment under signoff")
    corner_name = None if under_signoff else (args.corner or "tt")
    label = os.environ["SIGNOFF_CORNER"] if under_signoff else corner_name
    folder = Path(args.out) if args.out else RUN / label
    record = measure(corner_name, folder, args.wires, args.processes)
    path = folder / f"jitter_{label}.json"
    path.write_text(json.dumps(record, indent=1))
    report(f"jitter: record written to {path}")
    print(f"jitter_frequency_ghz = {record['frequency_ghz']:.6g}")
    print(f"isf_kicks = {record['isf']['kicks']}")
    print(f"isf_peak_ps_per_fc = {max(abs(value) for value in record['isf']['isf_ps_per_fc']):.6g}")
    print(f"isf_linearity_pct = {100 * record['isf']['linearity']:.6g}")
    print(f"isf_symmetry_pct = {100 * record['isf']['symmetry']:.6g}")
    print(f"jitter_cpu_s = {record['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
