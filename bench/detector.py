"""Detector and reference receiver figures"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "decks" / "bbpd_decide.sp"

# Half a reference period, the time a metastable decision may take
RESOLVE_LIMIT = 2e-9

# Source shifts of d that surely decide early and late
EARLY = -150e-12
LATE = 150e-12

# Halvings of the bracket, 300 ps down to about 2e-5 ps
STEPS = 24


def report(message):
    print(message, file=sys.stderr, flush=True)


def decision(time, clock, q, qb, vdd, edge=2, limit=RESOLVE_LIMIT):
    """Return (state, settled, delay) of a detector after a rising clock edge.

    The state is 1 when q stands above qb at `limit` after the edge, and the
    decision is settled when they stand apart by most of the supply. The delay
    runs from the clock edge to the last crossing of q through half the
    supply, None when q never crosses.
    """
    time = np.asarray(time, dtype=float)
    edges = crossings(time, clock, vdd / 2, rising=True)
    if edges.size < edge:
        raise MeasureError(f"clock has {edges.size} rising edges, {edge} needed")
    start = edges[edge - 1]
    read = start + limit
    if time[-1] < read:
        raise MeasureError("waveform ends before the decision is read")

    # Read the state
    split = np.interp(read, time, q) - np.interp(read, time, qb)
    state = 1 if split > 0 else 0
    settled = abs(split) > 0.8 * vdd

    # Find the last crossing of q
    after = time >= start
    found = np.concatenate([crossings(time[after], np.asarray(q)[after], vdd / 2, rising=True),
                            crossings(time[after], np.asarray(q)[after], vdd / 2, rising=False)])
    delay = float(found.max() - start) if found.size else None
    return state, settled, delay


def unsettled_span(distances, settled, resolution):
    """Return the span of skews whose decision was not settled in time.

    Every probe lies `distance` from the flip. The span runs from the
    farthest unsettled probe on the early side to the farthest on the late
    side, widened by the search's resolution; it is zero when every probe
    settled.
    """
    distances = np.asarray(distances, dtype=float)
    settled = np.asarray(settled, dtype=bool)
    if distances.size == 0 or distances.size != settled.size or not np.all(np.isfinite(distances)):
        raise MeasureError("probes need one finite distance and one settled flag each")
    if resolution <= 0:
        raise MeasureError("search resolution must be positive")
    late = distances[~settled]
    if late.size == 0:
        return 0.0
    return float(max(late.max(), 0.0) - min(late.min(), 0.0) + resolution)


def worst_offset(offset_rise, offset_fall):
    """Return the offset of larger magnitude, keeping its sign."""
    return offset_rise if abs(offset_rise) >= abs(offset_fall) else offset_fall


def prepare(folder, corner_name, wires):
    """Write header, cells and .spiceinit into the run folder and return vdd.

    The header is signoff's own under signoff unless a corner is named, and
    wires scales every wire load (the layout stand-in).
    """
    folder = Path(folder)
    corner = spice.corners()[corner_name] if corner_name else None
    text = spice.write_header(folder, wires, corner).read_text()
    spice.write_cells(folder)
    spice.write_spiceinit(folder)
    match = re.search(rf"vdd\s*=\s*({spice.NUMBER})", text)
    if not match:
        raise spice.SimulationError("header gives no vdd")
    return float(match.group(1))


def run_decide(folder, vdd, shift_rise, shift_fall):
    """Run the decision deck once and return its measures and both decisions."""
    text = DECK.read_text()
    text = re.sub(r"^\.param shift_rise=.*$", f".param shift_rise={shift_rise:.12e}", text, flags=re.M)
    text = re.sub(r"^\.param shift_fall=.*$", f".param shift_fall={shift_fall:.12e}", text, flags=re.M)
    deck = Path(folder) / DECK.name
    deck.write_text(text)
    raw = Path(folder) / "bbpd_decide.raw"
    raw.unlink(missing_ok=True)
    values = spice.measures(spice.run(deck, folder))
    for name in ("clk_r_t", "d_r_t", "clk_f_t", "d_f_t", "ref_r_t", "ref_r_fall_t", "clk_r_fall_t"):
        if name not in values:
            raise spice.SimulationError(f"measure {name} missing from the decision run")
    waves = spice.read_raw_ascii(raw)
    rise = decision(waves["time"], waves["v(clk_r)"], waves["v(q_r)"], waves["v(qb_r)"], vdd)
    fall = decision(waves["time"], waves["v(clk_f)"], waves["v(q_f)"], waves["v(qb_f)"], vdd)
    return values, rise, fall


def measure(corner_name=None, folder=None, *, wires, steps=STEPS):
    """Return the detector and reference receiver figures at one corner, bisecting the flips `steps` times."""
    label = corner_name or os.environ.get("SIGNOFF_CORNER", "tt")
    if wires != 1.0:
        label += f"_wires{wires:g}"
    folder = Path(folder) if folder else ROOT / "build" / "detector" / label
    if steps < 1:
        raise ValueError(f"the bisection needs one step or more, not {steps}")
    cpu_start = spice.cpu_seconds()
    vdd = prepare(folder, corner_name, wires)

    # Decide with d settled early, then late
    report(f"detector at {label}: settled decisions")
    early, rise, fall = run_decide(folder, vdd, EARLY, EARLY)
    if (rise[0], fall[0]) != (1, 0) or not (rise[1] and fall[1]):
        raise MeasureError(f"early d gave q {rise[0]} (rising d) and {fall[0]} (falling d), 1 and 0 expected")
    if rise[2] is None or fall[2] is None:
        raise MeasureError("q did not move with d settled early")
    clock_to_q_rise, clock_to_q_fall = rise[2], fall[2]
    _, rise, fall = run_decide(folder, vdd, LATE, LATE)
    if (rise[0], fall[0]) != (0, 1) or not (rise[1] and fall[1]):
        raise MeasureError(f"late d gave q {rise[0]} (rising d) and {fall[0]} (falling d), 0 and 1 expected")

    # Bisect both edge orders together
    bracket = {"rise": [EARLY, LATE], "fall": [EARLY, LATE]}
    early_state = {"rise": 1, "fall": 0}
    probes = {"rise": [], "fall": []}
    unsettled = {"rise": 0, "fall": 0}
    for step in range(steps):
        middle = {edge: sum(bracket[edge]) / 2 for edge in bracket}
        values, rise, fall = run_decide(folder, vdd, middle["rise"], middle["fall"])
        for edge, (state, settled, delay) in (("rise", rise), ("fall", fall)):
            if not settled:
                unsettled[edge] += 1
            if state == early_state[edge]:
                bracket[edge][0] = middle[edge]
            else:
                bracket[edge][1] = middle[edge]
            probes[edge].append((middle[edge], delay, state == early_state[edge], settled))
        last = values
        report(f"  step {step + 1} of {steps}: brackets {1e12 * (bracket['rise'][1] - bracket['rise'][0]):.2e} ps")

    # Keep the probes for review
    with open(folder / "bbpd_probes.csv", "w") as handle:
        handle.write("edge,shift_s,distance_s,delay_s,early,settled\n")
        for edge in probes:
            flip = sum(bracket[edge]) / 2
            for shift, delay, early_side, settled in probes[edge]:
                handle.write(f"{edge},{shift:.12e},{shift - flip:.6e},"
                             f"{'' if delay is None else f'{delay:.6e}'},{int(early_side)},{int(settled)}\n")

    # Convert the flips to skews at the pins
    offset_rise = last["d_r_t"] - last["clk_r_t"]
    offset_fall = last["d_f_t"] - last["clk_f_t"]

    # Find the skews left unsettled at the read time
    resolution = max(bracket[edge][1] - bracket[edge][0] for edge in bracket)
    distances, settled_flags = [], []
    for edge in probes:
        flip = sum(bracket[edge]) / 2
        for shift, _, _, settled in probes[edge]:
            distances.append(shift - flip)
            settled_flags.append(settled)
    window = unsettled_span(distances, settled_flags, resolution)
    slowest = max(delay for edge in probes for _, delay, _, _ in probes[edge] if delay is not None)

    return {
        "bbpd_clk_to_q_ps": 1e12 * max(clock_to_q_rise, clock_to_q_fall),
        "bbpd_clk_to_q_rise_ps": 1e12 * clock_to_q_rise,
        "bbpd_clk_to_q_fall_ps": 1e12 * clock_to_q_fall,
        "bbpd_offset_rise_ps": 1e12 * offset_rise,
        "bbpd_offset_fall_ps": 1e12 * offset_fall,
        "bbpd_offset_ps": 1e12 * worst_offset(offset_rise, offset_fall),
        "bbpd_resolve_window_ps": 1e12 * window,
        "bbpd_search_resolution_ps": 1e12 * resolution,
        "bbpd_slowest_ps": 1e12 * slowest,
        "bbpd_unsettled_probes": unsettled["rise"] + unsettled["fall"],
        "ref_buf_delay_ps": 1e12 * (early["clk_r_t"] - early["ref_r_t"]),
        "ref_buf_delay_fall_ps": 1e12 * (early["clk_r_fall_t"] - early["ref_r_fall_t"]),
        "detector_cpu_s": spice.cpu_seconds() - cpu_start,
    }


def main():
    parser = argparse.ArgumentParser(description="Print the detector and reference receiver figures at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--folder", help="run folder, build/detector/CORNER by default")
    spice.add_wires_argument(parser)
    args = parser.parse_args()
    figures = measure(args.corner, args.folder, wires=args.wires)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
