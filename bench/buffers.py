"""Phase and tap buffer figures"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from detector import prepare  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "decks"
PHASE_DECK = DECKS / "buf_phase.sp"
TAP_DECK = DECKS / "buf_tap.sp"

PHASES = 8
PERIOD = 250e-12

# Threshold step for the sensitivity runs, three times the 15 mV sigma for resolution
SIGMA = 0.015
STEP = 0.045
SEEDS = 30
SEED = 7


def report(message):
    print(message, file=sys.stderr, flush=True)


def edge_delay(reference, later, period):
    """Return the delay from one edge to the next matching edge, within one period."""
    if not (np.isfinite(reference) and np.isfinite(later)) or period <= 0:
        raise MeasureError("edge times must be finite and the period positive")
    return (later - reference) % period


def transition(first, second):
    """Return the time from the first threshold crossing to the second."""
    if not (np.isfinite(first) and np.isfinite(second)) or second <= first:
        raise MeasureError("threshold crossings out of order")
    return second - first


def supply_power(current, vdd):
    """Return the power a supply delivers from its ngspice branch current."""
    if not np.isfinite(current) or current >= 0:
        raise MeasureError("supply current must be negative (delivering) and finite")
    return -current * vdd


def check_swing(high, low, vdd, name):
    """Fail when a clock does not reach both rails within a tenth of the supply."""
    if not (high > 0.9 * vdd and low < 0.1 * vdd):
        raise MeasureError(f"{name} swings {low:.3f} to {high:.3f} V, not rail to rail")


def spacing_errors(sensitivity, seeds=SEEDS, sigma=SIGMA, phases=PHASES, seed=SEED):
    """Return the worst adjacent spacing error of each seed from linear sensitivities.

    `sensitivity` holds the output edge's delay change per volt of threshold
    shift for each transistor of one buffer. Each seed draws one offset for
    every transistor of every buffer.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    if sensitivity.ndim != 1 or sensitivity.size == 0 or not np.all(np.isfinite(sensitivity)):
        raise MeasureError("sensitivity must be a finite list, one value a transistor")
    generator = np.random.default_rng(seed)
    offsets = generator.normal(0.0, sigma, size=(seeds, phases, sensitivity.size))
    delays = offsets @ sensitivity
    spacing = np.roll(delays, -1, axis=1) - delays
    return np.max(np.abs(spacing), axis=1)


def run_deck(deck, folder, needed):
    """Run a deck in the folder and return its measures, failing on a missing one."""
    values = spice.measures(spice.run(deck, folder))
    missing = [name for name in needed if name not in values]
    if missing:
        raise spice.SimulationError(f"{deck.name}: measures {', '.join(missing)} missing")
    return values


PHASE_MEASURES = ("node_rise", "clock_rise", "node_fall", "clock_fall", "rise_lo", "rise_hi",
                  "fall_hi", "fall_lo", "buf_current", "clock_high", "clock_low",
                  "sampler_low", "sampler_evaluate", "sampler_reset", "pair_reset",
                  "node_lo", "node_hi", "node_fhi", "node_flo")
TAP_MEASURES = ("node_rise", "out_rise", "node_fall", "out_fall", "fast_peak", "fast_floor")


def require(values, names):
    """Fail when a measure is missing or not finite."""
    bad = [name for name in names if name not in values or not np.isfinite(values[name])]
    if bad:
        raise MeasureError(f"measures {', '.join(bad)} missing or not finite")


def phase_figures(values, vdd):
    """Turn the phase deck's measures into delay, slew and power."""
    require(values, PHASE_MEASURES)
    check_swing(values["clock_high"], values["clock_low"], vdd, "sampler clock")
    rise = edge_delay(values["node_rise"], values["clock_rise"], PERIOD)
    fall = edge_delay(values["node_fall"], values["clock_fall"], PERIOD)
    slew = max(transition(values["rise_lo"], values["rise_hi"]),
               transition(values["fall_hi"], values["fall_lo"]))
    power = supply_power(values["buf_current"], vdd)
    if values["sampler_low"] > 0.1 * vdd:
        raise MeasureError("the sampler replica's output does not discharge")
    reset = max(values["sampler_reset"], values["pair_reset"])
    evaluate = values["sampler_evaluate"]
    if not (0 < reset < PERIOD / 2 and 0 < evaluate < PERIOD / 2):
        raise MeasureError("sampler replica does not evaluate and reset within half a period")
    return {
        "phase_buf_delay_ps": 1e12 * (rise + fall) / 2,
        "phase_buf_delay_rise_ps": 1e12 * rise,
        "phase_buf_delay_fall_ps": 1e12 * fall,
        "phase_buf_slew_ps": 1e12 * slew,
        "phase_power_uw": 1e6 * power,
        "phases_power_mw": 1e3 * PHASES * power,
        "node_slew_rise_ps": 1e12 * transition(values["node_lo"], values["node_hi"]),
        "node_slew_fall_ps": 1e12 * transition(values["node_fhi"], values["node_flo"]),
        "sampler_evaluate_ps": 1e12 * evaluate,
        "sampler_reset_ps": 1e12 * reset,
    }


def tap_figures(values, vdd):
    """Turn the tap deck's measures into delay and the 10 GHz check."""
    require(values, TAP_MEASURES)
    check_swing(values["fast_peak"], values["fast_floor"], vdd, "tap output at 10 GHz")
    rise = edge_delay(values["node_rise"], values["out_rise"], PERIOD)
    fall = edge_delay(values["node_fall"], values["out_fall"], PERIOD)
    return {
        "tap_buf_delay_ps": 1e12 * (rise + fall) / 2,
        "tap_buf_delay_rise_ps": 1e12 * rise,
        "tap_buf_delay_fall_ps": 1e12 * fall,
        "tap_swing_10ghz_v": values["fast_peak"] - values["fast_floor"],
    }


def shifted_cells(text, device, step):
    """Return the cell text with one phase_buf transistor's threshold shifted."""
    block = re.search(r"^\.subckt phase_buf .*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise MeasureError("phase_buf is missing from the cells")
    line = re.compile(rf"^({device}\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+[^$\n]*?)(\s*\$.*)?$", re.M)
    body, count = line.subn(lambda match: f"{match.group(1)} delvtrand={step}", block.group(0))
    if count != 1:
        raise MeasureError(f"phase_buf transistor {device} found {count} times")
    return text[:block.start()] + body + text[block.end():]


def mismatch(folder, nominal):
    """Return the spacing error estimate from each transistor's delay sensitivity."""
    cells = Path(folder) / "cells.spice"
    original = cells.read_text()
    block = re.search(r"^\.subckt phase_buf .*?^\.ends", original, re.M | re.S | re.I).group(0)
    devices = re.findall(r"^(N\w+)\s", block, re.M)
    sensitivity = []
    try:
        for device in devices:
            report(f"  threshold step on {device}")
            cells.write_text(shifted_cells(original, device, STEP))
            values = run_deck(PHASE_DECK, folder, PHASE_MEASURES)

            # Time the rising edge, the one the samplers fire on
            rise = edge_delay(values["node_rise"], values["clock_rise"], PERIOD)
            sensitivity.append((rise - nominal) / STEP)
    finally:
        cells.write_text(original)
    worst = spacing_errors(sensitivity)
    return {
        "phase_buf_spacing_error_ps": 1e12 * float(np.max(worst)),
        "phase_buf_spacing_sigma_ps": 1e12 * float(np.sqrt(2) * SIGMA * np.linalg.norm(sensitivity)),
    }


def measure(corner_name=None, folder=None, with_mismatch=False, *, wires):
    """Return the phase and tap buffer figures at one corner."""
    label = corner_name or os.environ.get("SIGNOFF_CORNER", "tt")
    if wires != 1.0:
        label += f"_wires{wires:g}"
    folder = Path(folder) if folder else ROOT / "build" / "buffers" / label
    cpu_start = spice.cpu_seconds()
    vdd = prepare(folder, corner_name, wires)

    # Run the phase buffer with four samplers
    report(f"buffers at {label}: phase buffer at 4 GHz")
    values = run_deck(PHASE_DECK, folder, PHASE_MEASURES)
    figures = phase_figures(values, vdd)

    # Run the tap buffer at 4 and 10 GHz
    report(f"buffers at {label}: tap buffer")
    figures.update(tap_figures(run_deck(TAP_DECK, folder, TAP_MEASURES), vdd))

    # Estimate the spacing error from sensitivities
    if with_mismatch:
        report(f"buffers at {label}: mismatch sensitivities, {SEEDS} seeds at {1e3 * SIGMA:g} mV")
        figures.update(mismatch(folder, figures["phase_buf_delay_rise_ps"] * 1e-12))

    figures["buffers_cpu_s"] = spice.cpu_seconds() - cpu_start
    return figures


def main():
    parser = argparse.ArgumentParser(description="Print the phase and tap buffer figures at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--folder", help="run folder, build/buffers/CORNER by default")
    parser.add_argument("--mismatch", action="store_true", help="add the spacing error estimate")
    spice.add_wires_argument(parser)
    args = parser.parse_args()
    figures = measure(args.corner, args.folder, args.mismatch, wires=args.wires)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
