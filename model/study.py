"""Loop gain study"""

import argparse
import itertools
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.settling import settle_cycle  # noqa: E402
from model.bandwidth import bandwidth_mhz  # noqa: E402
from model.dco import linear_table  # noqa: E402
from model.filter import Gains  # noqa: E402
from model.loop import LoopParameters, finder_case, simulate, step_response  # noqa: E402

FINDER_ERROR = 0.004
COARSE_STEP = 0.0103
DCO_PHASES = (0.0, 0.25, 0.5, 0.75, 0.95)
SETTLE_LIMIT = 700
ACQUISITION_LIMIT = 250
GAIN_CHOICES = {
    "quarter unit only": Gains(kf=(0, 0, 0), gear_length=(150, 150)),
    "kf 2 in gear 0": Gains(kf=(2, 0, 0), gear_length=(150, 150)),
    "kf 2, 1, gears 150": Gains(kf=(2, 1, 0), gear_length=(150, 150)),
    "chosen": Gains(),
}


def longest_run(decisions):
    """Return the longest run of equal decisions."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.size == 0 or not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be a non-empty record of 0 and 1")
    changes = np.flatnonzero(np.diff(decisions)) + 1
    bounds = np.concatenate(([0], changes, [decisions.size]))
    return int(np.max(np.diff(bounds)))


def worst_settle(cases):
    """Return the latest settle cycle of a set of runs, None when any fails."""
    worst = 0
    for parameters in cases:
        record = simulate(parameters)
        settled = settle_cycle(record.phase_error_ps, record.fine_integer)
        if settled is None or record.slips:
            return None
        worst = max(worst, settled)
    return worst


def start_cases(n, frequency_error, gains, cycles, **changes):
    """Return runs over the DCO's phase at release."""
    return [finder_case(n, frequency_error, gains, cycles=cycles, dco_phase=phase, **changes)
            for phase in DCO_PHASES]


def text(settled):
    return "none" if settled is None else str(settled)


def settling(gains, cycles):
    print("Settling from the finder's codes 0.4% off, 100 ps start (model, synthetic linear table)")
    rows = []
    for n in (12, 16):
        for sign in (1, -1):
            settled = worst_settle(start_cases(n, sign * FINDER_ERROR, gains, cycles))
            rows.append(settled)
            print(f"  N = {n}, DCO {sign * FINDER_ERROR:+.1%}: settle_cycle {text(settled)}", flush=True)
    return rows


def gear_zero_swing():
    print("Integrator swing with gear 0 held, one coarse step off, N = 16 (model)")
    for name, gains in GAIN_CHOICES.items():
        held = replace(gains, gear_length=(100000, 0))
        swings = []
        for sign in (1, -1):
            record = simulate(finder_case(16, sign * COARSE_STEP, held, cycles=4000))
            swings.append(int(np.ptp(record.fine_integer[2000:])))
        print(f"  {name:20s} integer part spans {max(swings)} codes", flush=True)


def acquisition(cycles):
    print("Acquisition from one coarse step, worst over the DCO's phase at release (model)")
    results = {}
    for name, gains in GAIN_CHOICES.items():
        for n in (12, 16):
            for sign in (1, -1):
                settled = worst_settle(start_cases(n, sign * COARSE_STEP, gains, cycles))
                results[(name, n, sign)] = settled
                print(f"  {name:20s} N = {n}, DCO {sign * COARSE_STEP:+.2%}: settle_cycle {text(settled)}",
                      flush=True)
    return results


def sensitivity(cycles):
    print("Acquisition from one coarse step against the DCO and the delays, N = 16 (model)")
    for name, gains in (("plan gears 150, 150", GAIN_CHOICES["kf 2, 1, gears 150"]), ("chosen", Gains())):
        for fraction in (0.0007, 0.001, 0.0014):
            worst = 0
            for per_coarse, p_fraction, code_delay, offset in itertools.product(
                    (9.1, 11.9), (0.2, 0.3), (100.0, 300.0), (-10.0, 10.0)):
                cases = []
                for sign in (1, -1):
                    table = linear_table(4.0 * (1 + sign * per_coarse * fraction), fine_fraction=fraction,
                                         fine_per_coarse=per_coarse, p_fraction=p_fraction)
                    cases += [LoopParameters(table=table, n=16, gains=gains, cycles=cycles, dco_phase=phase,
                                             code_delay_ps=code_delay, detector_offset_ps=offset)
                              for phase in (0.0, 0.5)]
                settled = worst_settle(cases)
                worst = None if settled is None or worst is None else max(worst, settled)
            print(f"  {name:20s} fine unit {fraction:.2%}: worst settle_cycle {text(worst)}", flush=True)


def late_start(gains, cycles):
    print("Start 2 ns late instead of from the released state (model)")
    results = []
    for n in (12, 16):
        for sign in (1, -1):
            parameters = finder_case(n, sign * FINDER_ERROR, gains, cycles=cycles, release_delay_ps=1940.0)
            record = simulate(parameters)
            settled = settle_cycle(record.phase_error_ps, record.fine_integer)
            results.append((settled, record.slips))
            print(f"  N = {n}, DCO {sign * FINDER_ERROR:+.1%}: first error {record.phase_error_ps[1]:.0f} ps, "
                  f"settle_cycle {text(settled)}, slips {record.slips}", flush=True)
    return results


def tracking(gains):
    print("Tracking in the last gear (model)")
    figures = {}
    for n in (12, 16):
        record = simulate(finder_case(n, 0.0, gains, cycles=6000))
        error = record.phase_error_ps[2000:]
        print(f"  N = {n}: locked phase error {np.ptp(error):.1f} ps peak-to-peak, "
              f"longest run of equal decisions {longest_run(record.early[2000:])}", flush=True)
        bandwidth, frequencies, magnitudes = bandwidth_mhz(finder_case(n, 0.0, gains))
        peaking = 20 * math.log10(magnitudes.max())
        print(f"  N = {n}: bandwidth {bandwidth:.1f} MHz, peaking {peaking:.1f} dB", flush=True)
        figures[n] = (np.ptp(error), bandwidth, peaking)
    return figures


def step(gains):
    print("Reference frequency step of 0.5% from lock (model)")
    for n in (12, 16):
        for size in (0.005, -0.005):
            parameters = finder_case(n, 0.0, gains)
            response = step_response(parameters, step=size, cycles=6000)
            error = response.phase_error_ps[response.cycle >= 0]
            reference = replace(parameters.reference, step=size, step_cycle=1000)
            record = simulate(replace(parameters, reference=reference, cycles=7000))
            recovered = np.nonzero(np.abs(error) > 25)[0]
            last = int(recovered[-1]) + 1 if recovered.size else 0
            print(f"  N = {n}, step {size:+.1%}: peak phase error {np.max(np.abs(error)):.0f} ps, "
                  f"within 25 ps from cycle {last}, slips {response.slips}, "
                  f"longest run of equal decisions {longest_run(record.early[1000:])}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Run the loop gain study on the model")
    parser.add_argument("--cycles", type=int, default=1500)
    parser.add_argument("--long-cycles", type=int, default=8000)
    arguments = parser.parse_args()
    gains = Gains()
    print(f"Gains: ki_shift {gains.ki_shift}, gear lengths {gains.gear_length}, kf {gains.kf}")

    # Run each study
    settle_rows = settling(gains, arguments.cycles)
    gear_zero_swing()
    acquisition_rows = acquisition(arguments.long_cycles)
    sensitivity(arguments.cycles)
    late_start(gains, arguments.cycles)
    tracking(gains)
    step(gains)

    # Judge the chosen gains
    chosen = [acquisition_rows[("chosen", n, sign)] for n in (12, 16) for sign in (1, -1)]
    passed = (all(row is not None and row <= SETTLE_LIMIT for row in settle_rows)
              and all(row is not None and row <= ACQUISITION_LIMIT for row in chosen))
    print(f"chosen gains {'meet' if passed else 'miss'} the settling and acquisition targets")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
