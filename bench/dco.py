"""DCO frequency bench"""

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
DECK = ROOT / "bench" / "decks" / "dco_frequency.sp"
RANGES = 4
COARSE_MAX = 63
FINE_MAX = 31
WORKERS = 2
CARRIES = (8, 16, 32)

# Rough mid-code frequency of range 0 at tt, and the range and code slopes
GUESS_MID_GHZ = 2.5
GUESS_RANGE_STEP = 1.34
GUESS_CODE_SLOPE = 0.014
GUESS_PROCESS = {"ss": 0.75, "tt": 1.0, "ff": 1.15}

# Enable release after the supply ramp, settling periods before the measured
# four, and the retries of a short or aborted run
START_PS = 150.0
PERIODS = 8.5
RETRIES = 2

# Largest time step: 80 a period, at most 4 ps
STEP_LIMIT_PS = 4.0
STEPS_PER_PERIOD = 80

# Time after the enable before a settled run's timed edges
# The period settles after the start with a time constant of about 200 ps,
# so rises 3 to 7 read up to 0.24% off at range 3 (tt). A settled run skips
# this much of the start, for comparisons at the 0.02% level.
SETTLED_PS = 2500.0


def check_code(code):
    """Return a (range, coarse, fine, p) tuple of ints, or raise ValueError."""
    if len(code) != 4:
        raise ValueError(f"code {code!r} is not (range, coarse, fine, p)")
    values = tuple(int(value) for value in code)
    limits = (RANGES - 1, COARSE_MAX, FINE_MAX, 1)
    for value, limit in zip(values, limits):
        if not 0 <= value <= limit:
            raise ValueError(f"code {code!r} is outside 0..{limits}")
    return values


def guess_period_ps(code, process="tt"):
    """Return a rough period for a code, to size the run."""
    band, coarse, fine, _ = code
    mid = GUESS_MID_GHZ * GUESS_RANGE_STEP ** band * GUESS_PROCESS.get(process, 0.75)
    offset = (coarse - 32) + (fine - 16) / 10.3
    return 1000.0 / mid * (1.0 - GUESS_CODE_SLOPE * offset)


def step_ps(period_ps):
    """Return the largest time step for a period; a sweep matches it to agree with this bench."""
    return min(STEP_LIMIT_PS, period_ps / STEPS_PER_PERIOD)


def settled_skip(period_ps):
    """Return the rises a settled run skips past the deck's own third rise."""
    return int(math.ceil(SETTLED_PS / period_ps))


def deck_text(code, period_ps, step_scale=1.0, skip=0, step=None):
    """Return the frequency deck set to one code, run length and step.

    A settled run skips `skip` more rises before its four timed periods; the
    measures keep their names rise3 and rise7. A given step replaces the
    bench's own, to compare with a sweep at its step.
    """
    band, coarse, fine, proportional = code
    text = DECK.read_text()
    text = text.replace("../../analog/dco.sp", str(ROOT / "analog" / "dco.sp"))
    step = (step or step_ps(period_ps)) * step_scale
    stop = START_PS + (PERIODS + skip) * period_ps
    text, count = re.subn(r"^\.param range=.*$",
                          f".param range={band} coarse={coarse} fine={fine} prop={proportional}",
                          text, flags=re.MULTILINE)
    text, more = re.subn(r"^\.param tstart=.*$",
                         f".param tstart={START_PS:.0f}p tstop={stop:.1f}p tstep={step:.3f}p",
                         text, flags=re.MULTILINE)
    if count != 1 or more != 1:
        raise spice.SimulationError(f"{DECK.name}: parameter lines not found")
    if skip:
        text, moved = re.subn(r"^(\.meas tran rise([37]) when v\(n0\)=\{vdd/2\} rise=)[37]$",
                              lambda match: f"{match.group(1)}{int(match.group(2)) + skip}", text,
                              flags=re.MULTILINE)
        if moved != 2:
            raise spice.SimulationError(f"{DECK.name}: timed edges not found")
    return text


def header_text(corner_name, temp, wires):
    """Return the header: signoff's own under signoff unless a corner is named, wire loads scaled."""
    corner = spice.corners()[corner_name] if corner_name else None
    return spice.deck_header(wires, corner, temp)


def process_of(corner_name):
    if corner_name:
        return spice.corners()[corner_name]["process"]
    return os.environ.get("SIGNOFF_PROCESS", "tt")


def run_one(code, folder, header, process, settled=False, step=None):
    """Run one code in its own folder and return (GHz, mW)."""
    band, coarse, fine, proportional = code
    run_folder = Path(folder) / (f"r{band}_c{coarse}_f{fine}_p{proportional}" + ("_settled" if settled else ""))
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "header.spice").write_text(header)
    spice.write_cells(run_folder)
    period = guess_period_ps(code, process)
    skip = settled_skip(period) if settled else 0

    # Lengthen a run that ends early, shorten the step of an aborted one
    # ngspice on BSIM-CMG now and then aborts on a timestep too small; another
    # step size passes the same point.
    step_scale = 1.0
    for attempt in range(RETRIES + 1):
        deck = run_folder / "dco_frequency.sp"
        deck.write_text(deck_text(code, period, step_scale, skip, step))
        try:
            text = spice.run(deck, run_folder)
            break
        except spice.SimulationError:
            log = run_folder / "dco_frequency.log"
            logged = log.read_text() if log.exists() else ""
            if attempt == RETRIES:
                raise
            if re.search(r"rise7\s.*failed", logged):
                period *= 1.6
            elif "Timestep too small" in logged or "timestep too small" in logged:
                step_scale *= 0.9
            else:
                raise
            print(f"  retrying {run_folder.name}", file=sys.stderr, flush=True)
    values = spice.measures(text)
    frequency = values.get("frequency_ghz")
    if frequency is None or not 0.3 < frequency < 30.0:
        raise spice.SimulationError(f"{run_folder}: no plausible frequency ({frequency})")
    return frequency, values.get("power_mw", float("nan"))


def measure(codes, corner_name=None, temp=None, *, wires, folder=None, power=False, settled=False,
            steps_ps=None):
    """Return the DCO frequency in GHz for each (range, coarse, fine, p) code.

    With no corner name the corner comes from signoff's environment, else tt.
    wires scales every wire load (the layout stand-in).
    settled times the four periods past SETTLED_PS after the enable, and
    steps_ps gives each code's largest time step in place of the bench's own.
    """
    codes = [check_code(code) for code in codes]
    steps = steps_ps or [None] * len(codes)
    if len(steps) != len(codes):
        raise ValueError("steps_ps needs one step for each code")
    if folder is None:
        base = Path(os.environ["SIGNOFF_DIR"]) / "dco" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "dco" / "measure"
        label = corner_name or os.environ.get("SIGNOFF_CORNER", "tt")
        if temp is not None:
            label += f"_{temp:g}C"
        if wires != 1.0:
            label += f"_wires{wires:g}"
        folder = base / label
    header = header_text(corner_name, temp, wires)
    process = process_of(corner_name)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda item: run_one(item[0], folder, header, process, settled, item[1]),
                                zip(codes, steps)))
    if power:
        return results
    return [frequency for frequency, _ in results]


def tuning_figures(table):
    """Return the range figures from a table {(range, coarse, fine, p): GHz}."""
    figures = {}
    for band in range(RANGES):
        period = {key: 1.0 / value for key, value in table.items() if key[0] == band}

        # Period ratio and coarse step at mid fine
        slow, fast = period[(band, 0, 16, 0)], period[(band, COARSE_MAX, 16, 0)]
        coarse_step = (slow - fast) / COARSE_MAX
        fine_span = period[(band, 32, 0, 0)] - period[(band, 32, FINE_MAX, 0)]
        mid = table[(band, 32, 16, 0)]
        fine_mhz = (table[(band, 32, FINE_MAX, 0)] - table[(band, 32, 0, 0)]) / FINE_MAX * 1e3
        entry = {
            "mid_ghz": mid,
            "low_ghz": table[(band, 0, 0, 0)],
            "high_ghz": table[(band, COARSE_MAX, FINE_MAX, 0)],
            "ratio": slow / fast,
            "fine_step_mhz": fine_mhz,
            "fine_span_steps": fine_span / coarse_step,
        }

        # Proportional step where measured
        if (band, 32, 16, 1) in table:
            step = (table[(band, 32, 16, 1)] - mid) * 1e3
            entry["proportional_mhz"] = step
            entry["proportional_units"] = step / fine_mhz
        figures[band] = entry
    return figures


def pick_range(mids_ghz, target_ghz):
    """Return the range whose W_target/W_mid is nearest 0.95."""
    ratios = [mid / target_ghz for mid in mids_ghz]
    return min(range(len(ratios)), key=lambda band: abs(ratios[band] - 0.95))


def solve_code(mid_ghz, top_ghz, target_ghz):
    """Return (coarse, fine) by linear interpolation in W between coarse 32 and 63."""
    w_mid, w_top, w_target = 1.0 / mid_ghz, 1.0 / top_ghz, 1.0 / target_ghz
    exact = 32 + (w_mid - w_target) / (w_mid - w_top) * (COARSE_MAX - 32)
    coarse = int(min(COARSE_MAX, max(0, round(exact))))
    fine = int(min(FINE_MAX, max(0, 16 + round(10.3 * (exact - coarse)))))
    return coarse, fine


def tuning_codes():
    codes = []
    for band in range(RANGES):
        for coarse in (0, 32, COARSE_MAX):
            for fine in (0, 16, FINE_MAX):
                codes.append((band, coarse, fine, 0))
        codes.append((band, 32, 16, 1))
    return codes


def carry_codes():
    codes = []
    for band in range(RANGES):
        for carry in CARRIES:
            codes += [(band, carry - 1, FINE_MAX, 0), (band, carry, 0, 0)]
    return codes


def band_overlaps(values):
    """Return the overlap in MHz of the bands below and above each carry.

    The band below a carry ends at its fine 31 and the band above starts at its
    fine 0; a negative overlap is a gap.
    """
    overlaps = {}
    for band in range(RANGES):
        for carry in CARRIES:
            below, above = values[(band, carry - 1, FINE_MAX, 0)], values[(band, carry, 0, 0)]
            overlaps[(band, carry)] = (below - above) * 1e3
    return overlaps


def carry_overlaps(corner_name, temp=None, *, wires):
    """Measure each range's band overlap at the carries of coarse bits 3 to 5."""
    codes = carry_codes()
    print(f"measuring {len(codes)} carry codes at {corner_name}, wires {wires:g}", flush=True)
    overlaps = band_overlaps(dict(zip(codes, measure(codes, corner_name, temp, wires=wires))))
    for (band, carry), value in overlaps.items():
        print(f"  range {band} carry to {carry}: overlap {value:.1f} MHz")
    print(f"band_overlap_mhz = {min(overlaps.values()):.1f}")
    return overlaps


def print_table(table, figures, corner_name):
    print(f"tuning table at {corner_name} (GHz, fine 0/16/31)")
    for band in range(RANGES):
        for coarse in (0, 32, COARSE_MAX):
            row = " ".join(f"{table[(band, coarse, fine, 0)]:7.3f}" for fine in (0, 16, FINE_MAX))
            print(f"  range {band} coarse {coarse:2d}: {row}")
    print("range  mid_ghz  ratio  fine_step_mhz  fine_span_steps  proportional_mhz  proportional_units")
    for band, entry in figures.items():
        print(f"  {band}    {entry['mid_ghz']:6.3f}  {entry['ratio']:5.3f}  {entry['fine_step_mhz']:10.2f}"
              f"  {entry['fine_span_steps']:14.2f}  {entry.get('proportional_mhz', float('nan')):14.2f}"
              f"  {entry.get('proportional_units', float('nan')):16.3f}")
    for band in range(RANGES - 1):
        print(f"range_step_{band}{band + 1} = {figures[band + 1]['mid_ghz'] / figures[band]['mid_ghz']:.3f}")
    print(f"dco_low_ghz = {min(entry['low_ghz'] for entry in figures.values()):.4f}")
    print(f"dco_high_ghz = {max(entry['high_ghz'] for entry in figures.values()):.4f}")
    print(f"ratio_min = {min(entry['ratio'] for entry in figures.values()):.3f}")


def target_codes(table, corner_name, targets=(4.0, 3.0), *, wires):
    """Solve and measure the finder's codes for each target, as the sequence would."""
    mids = [table[(band, 32, 16, 0)] for band in range(RANGES)]
    found = {}
    for target in targets:
        band = pick_range(mids, target)
        top = table.get((band, COARSE_MAX, 16, 0))
        if top is None:
            top = measure([(band, COARSE_MAX, 16, 0)], corner_name, wires=wires)[0]
        coarse, fine = solve_code(mids[band], top, target)
        found[target] = (band, coarse, fine)
    codes = [(band, coarse, fine, 0) for band, coarse, fine in found.values()]
    measured = measure(codes, corner_name, wires=wires)
    result = {}
    for (target, code), frequency in zip(found.items(), measured):
        label = f"{target:.0f}"
        print(f"target {target:.1f} GHz: range {code[0]} coarse {code[1]} fine {code[2]}")
        print(f"target_{label}_ghz = {frequency:.4f}")
        result[target] = {"code": code, "ghz": frequency}
    return result


def plot(table, path, wires):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    for band in range(RANGES):
        for fine, style in ((0, ":"), (16, "-"), (FINE_MAX, "--")):
            coarse = [0, 32, COARSE_MAX]
            values = [table[(band, code, fine, 0)] for code in coarse]
            axes.plot(coarse, values, style, marker="o", markersize=3, color=f"C{band}",
                      label=f"range {band}" if fine == 16 else None)
    axes.axhline(3.0, color="grey", linewidth=0.6)
    axes.axhline(4.0, color="grey", linewidth=0.6)
    axes.set_xlabel("coarse code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"DCO at tt, fine 0 (dotted), 16 and 31 (dashed), schematic, wires {wires:g}", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    print(f"plot written to {path}")


def main():
    parser = argparse.ArgumentParser(description="Print the DCO tuning table at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--plot", action="store_true", help="write doc/plots/dco_tuning_tt.png")
    parser.add_argument("--targets", action="store_true", help="solve and measure the 3.0 and 4.0 GHz codes")
    parser.add_argument("--carries", action="store_true",
                        help="measure the band overlaps at the carries instead of the table")
    parser.add_argument("--replot", action="store_true", help="redraw the plot from the last tt record")
    spice.add_wires_argument(parser)
    args = parser.parse_args()

    # Redraw from the record without simulating
    suffix = "" if args.wires == 1.0 else f"_wires{args.wires:g}"
    if args.replot:
        record = json.loads((ROOT / "build" / "dco" / f"tuning_tt{suffix}.json").read_text())
        if record.get("wires") != args.wires:
            raise SystemExit(f"the tt record was measured at wires {record.get('wires')}, not {args.wires:g}")
        table = {tuple(int(value) for value in row[:4]): row[4] for row in record["table"]}
        plot(table, ROOT / "doc" / "plots" / "dco_tuning_tt.png", args.wires)
        return

    # Measure the band overlaps alone
    start = spice.cpu_seconds()
    if args.carries:
        carry_overlaps(args.corner, args.temp, wires=args.wires)
        print(f"cpu_seconds = {spice.cpu_seconds() - start:.0f}")
        return

    # Measure the tuning table
    codes = tuning_codes()
    print(f"measuring {len(codes)} codes at {args.corner}, wires {args.wires:g}", flush=True)
    frequencies = measure(codes, args.corner, args.temp, wires=args.wires)
    table = dict(zip(codes, frequencies))
    figures = tuning_figures(table)
    print_table(table, figures, args.corner)

    # Solve the loop's codes
    result = {"corner": args.corner, "temp": args.temp, "wires": args.wires,
              "table": [[*code, value] for code, value in table.items()], "figures": figures}
    if args.targets:
        targets = target_codes(table, args.corner, wires=args.wires)
        result["targets"] = {f"{key:.1f}": value for key, value in targets.items()}

    # Keep the figures for the documents
    label = (args.corner if args.temp is None else f"{args.corner}_{args.temp:g}C") + suffix
    record = ROOT / "build" / "dco" / f"tuning_{label}.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps(result, indent=1))
    if args.plot:
        plot(table, ROOT / "doc" / "plots" / "dco_tuning_tt.png", args.wires)
    print(f"cpu_seconds = {spice.cpu_seconds() - start:.0f}")


if __name__ == "__main__":
    main()
