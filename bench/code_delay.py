"""Code line to DCO period delay"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = spice.ROOT
DECK = ROOT / "bench" / "decks" / "dco_code_step.sp"
RUN = ROOT / "build" / "code_delay"
BANKS = ("coarse", "fine", "p")

# Code the loop tracks at when no code is given: range 1's mid, near 4.0 GHz at tt
MID_CODE = (1, 32, 16, 0)

# Lines each bank steps, and the cell that drives them
# A coarse step of one code at the tracked code moves c0 alone when no carry
# follows. Fine units step four at a time, each from its own cell, which gives
# four times one unit's change of period and the same delay a line.
FINE_UNITS = 4
DRIVERS = {"coarse": "code_inv", "fine": "code_nor", "p": "code_nor"}

# Run timing
# The first step waits WARM_PS after the enable (the period settles with a
# time constant of about 200 ps after the start), and the steps then come
# SEGMENT periods apart. Each step's fit leaves out SETTLE periods after its
# line's crossing, and the line before it stays put until its own source edge.
START_PS = 150.0
RAMP_PS = 50.0
EDGE_PS = 20.0
WARM_PS = 1800.0
SEGMENT = 8
SETTLE = 3
FIRST_FIT = 4
STEPS_PER_PERIOD = 80

# Instants a bank steps at, spread evenly over one period
# The first step moves the bank off its code and the next moves it back, so
# the instants alternate in direction.
INSTANTS = 2

# Largest standard error of a step's delay, as a fraction of the period
# A step whose two lines barely differ in slope places their crossing poorly.
# p's steps read 0.1 to 0.9 ps at tt and ss_hot, a few thousandths of a period.
ERROR_LIMIT = 0.04


class CodeDelayError(spice.SimulationError):
    pass


def report(message):
    print(message, file=sys.stderr, flush=True)


def check_banks(banks):
    banks = tuple(banks)
    if not banks or any(bank not in BANKS for bank in banks) or len(set(banks)) != len(banks):
        raise ValueError(f"banks {banks!r} must be distinct names of {BANKS}")
    return banks


def stepped_lines(bank, code):
    """Return the lines a bank's step moves at a code, and their level at the code."""
    band, coarse, fine, proportional = dco.check_code(code)
    if bank == "coarse":
        return ["c0"], coarse & 1
    if bank == "p":
        return ["p"], proportional
    if fine + FINE_UNITS <= dco.FINE_MAX:
        return [f"f{unit}" for unit in range(fine, fine + FINE_UNITS)], 0
    return [f"f{unit}" for unit in range(fine - FINE_UNITS, fine)], 1


def plan_steps(code, banks, period_ps, instants=INSTANTS):
    """Place every bank's steps in one transient.

    Returns the steps (bank, instant, source edge in ps, level after), the
    stop time and the time step. Step j of a bank lands j/instants of a
    period later in its segment than its first, so the instants spread over
    one period of the ring. Each bank's steps alternate in direction and end
    on the code's own level.
    """
    if not period_ps > 0:
        raise ValueError(f"period {period_ps} must be positive")
    if instants < 2:
        raise ValueError("a bank needs two or more instants")
    steps = []
    edge = START_PS + WARM_PS + FIRST_FIT * period_ps
    for bank in check_banks(banks):
        _, level = stepped_lines(bank, code)

        # Keep an even count so the bank returns to its code
        count = instants + (instants % 2)
        for index in range(count):
            instant = index % instants
            time = edge + instant * period_ps / instants
            level = 1 - level
            steps.append({"bank": bank, "instant": instant, "edge_ps": time, "level": level})
            edge += SEGMENT * period_ps
    stop = steps[-1]["edge_ps"] + (SETTLE + FIRST_FIT) * period_ps
    return {"code": tuple(code), "period_ps": period_ps, "steps": steps, "tstop_ps": stop,
            "tstep_ps": period_ps / STEPS_PER_PERIOD}


def lines_text(plan):
    """Return code_step_lines.spice: held lines from 200 ohm, stepped lines from their cells."""
    code = plan["code"]
    levels = code_levels(code)
    moved = {}
    for bank in dict.fromkeys(step["bank"] for step in plan["steps"]):
        for name in stepped_lines(bank, code)[0]:
            moved[name] = bank
    lines = [f"* Code lines at {code}, written by bench/code_delay.py"]
    for name, level in levels.items():
        if name not in moved:
            lines.append(f"v{name} {name}_source 0 pwl(0 0 {RAMP_PS:g}p {{vdd*{level}}})")
            lines.append(f"r{name} {name}_source {name} 200")
            continue

        # Drive the cell's input low for a high line
        bank = moved[name]
        points = ["0 0", f"{RAMP_PS:g}p {{vdd*{1 - level}}}"]
        before = level
        for step in plan["steps"]:
            if step["bank"] != bank:
                continue
            points.append(f"{step['edge_ps']:.3f}p {{vdd*{1 - before}}}")
            points.append(f"{step['edge_ps'] + EDGE_PS:.3f}p {{vdd*{1 - step['level']}}}")
            before = step["level"]
        lines.append(f"v{name} {name}_source 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}_source {name}_in 50")
        lines.append(f"c{name}_in {name}_in 0 {{cwire}}")
        if DRIVERS[bank] == "code_inv":
            lines.append(f"x{name}_drive {name}_in {name} vdd 0 code_inv")
        else:
            lines.append(f"x{name}_drive {name}_in 0 {name} vdd 0 code_nor")
        lines.append(f"c{name}_port {name} 0 {{5f*cscale+cwire}}")
    return "\n".join(lines) + "\n", list(moved)


def code_levels(code):
    """Return the logic level of every code line, in the DCO's port order."""
    band, coarse, fine, proportional = dco.check_code(code)
    levels = {"r0": band & 1, "r1": band >> 1}
    for bit in range(6):
        levels[f"c{bit}"] = (coarse >> bit) & 1
    for unit in range(dco.FINE_MAX):
        levels[f"f{unit}"] = int(unit < fine)
    levels["p"] = proportional
    return levels


def deck_text(plan, moved):
    """Return the step deck set to a plan's stop time and step, writing the moved lines."""
    text = DECK.read_text().replace("../../analog/dco.sp", str(ROOT / "analog" / "dco.sp"))
    text, count = re.subn(r"^\.param tstart=.*$",
                          f".param tstart={START_PS:g}p tstop={plan['tstop_ps']:.3f}p tstep={plan['tstep_ps']:.4f}p",
                          text, flags=re.MULTILINE)
    vectors = " ".join(f"v({name})" for name in ["n0", *moved, *(f"{line}_in" for line in moved)])
    text, written = re.subn(r"^write code_step\.raw .*$", f"write code_step.raw {vectors}", text, flags=re.MULTILINE)
    if count != 1 or written != 1:
        raise CodeDelayError(f"{DECK.name}: parameter or write line not found")
    return text


def header_vdd(header):
    found = re.findall(rf"^\s*\.param\s+vdd\s*=\s*({spice.NUMBER})\s*$", header, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise CodeDelayError(f"the header defines vdd {len(found)} times, once expected")
    return float(found[0])


def crossings(time, voltage, level, rising=True):
    """Return the times a waveform crosses a level, from a cubic through the four samples around each.

    Straight interpolation across a step of an 80th of a period moved ring
    edges by up to 0.015 ps in a sawtooth as the step grid slid along the
    ring's period, which hides p's change of 0.13 ps. The cubic leaves about
    0.001 ps.
    """
    above = voltage >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    found = []
    for point in index:
        low, high = max(point - 1, 0), min(point + 3, time.size)
        local = time[low:high] - time[point]
        span = time[point + 1] - time[point]
        if high - low == 4:
            roots = np.roots(np.polyfit(local, voltage[low:high] - level, 3))
            roots = roots[np.isreal(roots)].real
            roots = roots[(roots >= -1e-9 * span) & (roots <= span * (1 + 1e-9))]
        else:
            roots = np.array([])
        if roots.size:
            found.append(time[point] + roots.min())
        else:
            v0, v1 = voltage[point], voltage[point + 1]
            found.append(time[point] + (level - v0) * span / (v1 - v0))
    return np.array(found)


def line_fit(index, times):
    """Return the slope, intercept and the variance function of a straight line t = a + T k."""
    slope, intercept = np.polyfit(index, times, 1)
    residual = times - (intercept + slope * index)
    spread = float(np.sum(residual ** 2) / max(index.size - 2, 1))
    mean, scatter = float(np.mean(index)), float(np.sum((index - np.mean(index)) ** 2))

    def variance(k):
        return spread * (1.0 / index.size + (k - mean) ** 2 / scatter)

    return slope, intercept, variance


def step_delay(rises, before_window, after_window, line_ps):
    """Return the effective time of a step less its line's crossing, and its standard error, in ps.

    Straight lines through the rises of each window (edge number against
    time) cross where the new period takes over.
    """
    index = np.arange(rises.size, dtype=float)
    masks = [(rises >= low) & (rises < high) for low, high in (before_window, after_window)]
    for mask, name in zip(masks, ("before", "after")):
        if np.count_nonzero(mask) < 4:
            raise MeasureError(f"{np.count_nonzero(mask)} rises {name} the step, four or more needed")
    slope_before, intercept_before, variance_before = line_fit(index[masks[0]], rises[masks[0]])
    slope_after, intercept_after, variance_after = line_fit(index[masks[1]], rises[masks[1]])
    if slope_before == slope_after:
        raise MeasureError("the period did not change")
    crossing = (intercept_after - intercept_before) / (slope_before - slope_after)
    effective = intercept_before + slope_before * crossing
    error = slope_before * math.sqrt(variance_before(crossing) + variance_after(crossing)) / abs(
        slope_before - slope_after)
    return {"delay_ps": effective - line_ps, "error_ps": error, "period_before_ps": slope_before,
            "period_after_ps": slope_after}


def analyse(wave, plan, moved, vdd):
    """Return each step's delay from the waveforms of one run."""
    time = wave["time"] * 1e12
    rises = crossings(time, wave["v(n0)"], 0.5 * vdd, rising=True)
    steps = plan["steps"]
    period = plan["period_ps"]
    results = []
    previous_settled = START_PS + WARM_PS
    for number, step in enumerate(steps):
        lines = stepped_lines(step["bank"], plan["code"])[0]

        # Find each line's crossing, and its cell input's, after the source edge
        found, inputs = [], []
        for name in lines:
            for node, rising, into in ((name, bool(step["level"]), found),
                                       (f"{name}_in", not step["level"], inputs)):
                edges = crossings(time, wave[f"v({node})"], 0.5 * vdd, rising=rising)
                edges = edges[edges > step["edge_ps"]]
                if edges.size == 0:
                    raise MeasureError(f"{node} never crossed after its edge at {step['edge_ps']:.0f} ps")
                into.append(edges[0])
        line_ps = float(np.mean(found))
        cell_ps = line_ps - float(np.mean(inputs))

        # Fit the rises before the source edge and after the settling
        following = steps[number + 1]["edge_ps"] if number + 1 < len(steps) else time[-1]
        settled = line_ps + SETTLE * period
        result = step_delay(rises, (previous_settled, step["edge_ps"]), (settled, following), line_ps)
        previous_settled = settled

        # Place the line's crossing in the ring's period
        last = rises[rises <= line_ps]
        phase = (line_ps - last[-1]) / result["period_before_ps"] if last.size else float("nan")
        result.update(bank=step["bank"], instant=step["instant"], line_ps=line_ps, cell_ps=cell_ps, phase=phase,
                      rising=bool(step["level"]), line_spread_ps=float(np.ptp(found)))
        if result["error_ps"] > ERROR_LIMIT * period:
            raise MeasureError(f"{step['bank']} step at {line_ps:.0f} ps: delay {result['delay_ps']:.1f} ps has a "
                               f"standard error of {result['error_ps']:.1f} ps, over {ERROR_LIMIT:g} of a period")
        results.append(result)
    return results


def measure(corner_name, folder, *, wires, codes=None, banks=BANKS, period_ps=None, instants=INSTANTS):
    """Measure the delay from a code line's 50% crossing to the DCO's new period, per bank, in ps.

    codes is one (range, coarse, fine, p) code for every bank, or a dict of a
    code a bank; MID_CODE by default. period_ps is the ring's period at the
    code, guessed from the code when not given, and only places the steps.
    With no corner name the corner comes from signoff's environment. Returns
    {BANK_bank_delay_ps: mean over the instants} with each instant's figure
    and the CPU seconds of the runs.
    """
    banks = check_banks(banks)
    if codes is None:
        codes = MID_CODE
    by_bank = dict(codes) if isinstance(codes, dict) else {bank: tuple(codes) for bank in banks}
    if set(by_bank) != set(banks):
        raise ValueError(f"codes name banks {sorted(by_bank)}, the run steps {list(banks)}")
    folder = Path(folder)
    header = dco.header_text(corner_name, None, wires)
    vdd = header_vdd(header)
    process = dco.process_of(corner_name)
    cpu = spice.cpu_seconds()

    # Run each code's banks in one transient
    figures = {}
    groups = {}
    for bank in banks:
        groups.setdefault(dco.check_code(by_bank[bank]), []).append(bank)
    for code, group in groups.items():
        period = period_ps if period_ps else dco.guess_period_ps(code, process)
        plan = plan_steps(code, group, period, instants)
        run_folder = folder / ("r{}_c{}_f{}_p{}".format(*code))
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "header.spice").write_text(header)
        spice.write_cells(run_folder)
        text, moved = lines_text(plan)
        (run_folder / "code_step_lines.spice").write_text(text)
        deck = run_folder / DECK.name
        deck.write_text(deck_text(plan, moved))
        report(f"  code step at {code}: {', '.join(group)}, {len(plan['steps'])} steps, "
               f"{plan['tstop_ps'] / 1e3:.1f} ns")
        spice.run(deck, run_folder)
        wave = spice.read_raw_ascii(run_folder / "code_step.raw")
        results = analyse(wave, plan, moved, vdd)

        # Print each step and take each bank's mean
        for result in results:
            report(f"  {result['bank']} {'rise' if result['rising'] else 'fall'} at phase {result['phase']:.2f}: "
                   f"delay {result['delay_ps']:.1f} ps (standard error {result['error_ps']:.1f} ps), cell input to "
                   f"line {result['cell_ps']:.1f} ps, period "
                   f"{result['period_before_ps']:.2f} to {result['period_after_ps']:.2f} ps")
        for bank in group:
            mine = [result for result in results if result["bank"] == bank]
            figures[f"{bank}_bank_delay_ps"] = float(np.mean([result["delay_ps"] for result in mine]))
            figures[f"{bank}_bank_delay_min_ps"] = float(min(result["delay_ps"] for result in mine))
            figures[f"{bank}_bank_delay_max_ps"] = float(max(result["delay_ps"] for result in mine))
            figures[f"{bank}_bank_error_ps"] = float(max(result["error_ps"] for result in mine))
            figures[f"{bank}_cell_delay_ps"] = float(np.mean([result["cell_ps"] for result in mine]))
    figures["code_step_cpu_s"] = spice.cpu_seconds() - cpu
    return figures


def parse_code(text):
    values = tuple(int(part) for part in text.split(","))
    return dco.check_code(values)


def main():
    parser = argparse.ArgumentParser(description="Measure the code lines' delay to the DCO's period at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--code", type=parse_code, default=MID_CODE, help="range,coarse,fine,p")
    parser.add_argument("--banks", nargs="+", default=list(BANKS), choices=BANKS)
    parser.add_argument("--period", type=float, help="ring period at the code in ps, guessed by default")
    parser.add_argument("--instants", type=int, default=INSTANTS)
    parser.add_argument("--folder", help="run folder, build/code_delay/CORNER by default")
    spice.add_wires_argument(parser)
    args = parser.parse_args()
    label = args.corner if args.wires == 1.0 else f"{args.corner}_wires{args.wires:g}"
    folder = Path(args.folder) if args.folder else RUN / label
    report(f"code step at {args.corner}, wires {args.wires:g}, code {args.code}, folder {folder}")
    figures = measure(args.corner, folder, wires=args.wires, codes=args.code, banks=args.banks,
                      period_ps=args.period, instants=args.instants)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
