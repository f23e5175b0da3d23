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
from model import jitter  # noqa: E402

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
                                             code_delay_ps=code_delay, dither_delay_ps=code_delay,
                                             p_delay_ps=code_delay, detector_offset_ps=offset)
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


# Deterministic jitter study
FINAL_KI_SHIFTS = (4, 5, 6)
P_SCALES = (1.0, 2.0, 4.0)
LOCK_FRACTIONS = 16
HELD_FROM = 1000
HELD_CYCLES = 1000
TIE_LIMIT_PS = 15.0
STEP = 0.005


class ScaledProportional:
    """A DCO table whose proportional step is scaled by a factor."""

    def __init__(self, table, scale):
        self.table = table
        self.scale = scale
        self.grids = table.grids

    def period(self, range_code, coarse, fine, p=0):
        period = self.table.period(range_code, coarse, fine)
        return period - self.scale * self.grids[range_code]["p_step"] if p else period

    def fine_step(self, range_code, coarse, fine=16):
        return self.table.fine_step(range_code, coarse, fine)


def choice_parameters(parameters, ki_shift, p_scale):
    """Return parameters with a final ki shift and a scaled p step."""
    gains = replace(parameters.gains, ki_shift=parameters.gains.ki_shift[:-1] + (ki_shift,))
    return replace(parameters, table=ScaledProportional(parameters.table, p_scale), gains=gains)


def held_tie(parameters):
    """Return the held lock's TIE peak to peak over every DCO edge, its phase error rms and its slips."""
    record = simulate(replace(parameters, cycles=HELD_FROM + HELD_CYCLES))
    edges = record.dco_edges(HELD_FROM, HELD_FROM + HELD_CYCLES)
    residual = edges - np.arange(edges.size) * parameters.reference.period_ps / parameters.n
    residual -= residual.mean()
    error = record.phase_error_ps[HELD_FROM:]
    return float(np.ptp(residual)), float(np.std(error)), record.slips


def lock_cases(corner, n):
    """Return the corner's loop at N, its reference set at each lock fraction of the fine code."""
    from model.system import cold_start

    # Take the codes of the closed loop's cold start
    system, locked = cold_start(corner.table, corner.delays, n, corner.temperature, 0.0)
    if locked is None:
        raise RuntimeError(f"{corner.name}: the closed loop never locked at N = {n}")
    system.run(HELD_CYCLES)
    record = system.record()
    range_code, coarse = int(record.range_code[-1]), int(record.coarse[-1])
    fine = int(math.floor(np.mean(record.fine[locked + 1:])))
    table = corner.table.table(corner.temperature)
    delays = corner.delays
    base = LoopParameters(table=table, n=n, range_code=range_code, coarse=coarse, fine_preset=fine,
                          divider_delay_ps=delays.divider(n), detector_offset_ps=delays.detector_offset_ps,
                          code_delay_ps=delays.code_delay_ps, release_delay_ps=delays.release_delay_ps,
                          handover_ps=delays.handover_ps, dither_delay_ps=delays.dither_delay_ps,
                          p_delay_ps=delays.p_delay_ps)

    # Place the lock at each fraction by the reference period
    cases = []
    for index in range(LOCK_FRACTIONS):
        fraction = index / LOCK_FRACTIONS
        period = n * table.period(range_code, coarse, fine + fraction)
        cases.append(replace(base, reference=replace(base.reference, period_ps=period)))
    return cases, table.fine_step(range_code, coarse, fine), table.grids[range_code]["p_step"]


def step_slips(parameters):
    """Return the slips of a 0.5% reference step each way from lock, and the larger peak phase error."""
    slips, peak = 0, 0.0
    for size in (STEP, -STEP):
        try:
            response = step_response(parameters, step=size, lock_cycles=1000, cycles=1500)
        except RuntimeError:
            return None, None
        slips += response.slips
        peak = max(peak, float(np.max(np.abs(response.phase_error_ps[response.cycle >= 0]))))
    return slips, peak


def error_peaking(gains, limit_cycle_s, sources):
    """Return the peak of |1 - H| in dB and its frequency, at the locked detector gain.

    The detector gain comes from the limit cycle and the random jitter that
    |1 - H| passes, solved together as in model/jitter.py.
    """
    _, sigma = jitter.locked_detector_gain(gains, limit_cycle_s, sources, lambda frequency: 0.0 * frequency)
    frequency = jitter.grid(1e3, gains.reference_hz / 2)
    _, error = jitter.transfers(gains, jitter.bang_bang_gain(sigma), frequency)
    decibels = 20 * np.log10(np.abs(error))
    index = int(np.argmax(decibels))
    return float(decibels[index]), float(frequency[index])


def corner_sources(record_path):
    """Return the DCO's and the reference's noise PSD of a corner record's jitter part, or None."""
    import json

    record = json.loads(Path(record_path).read_text())
    if "jitter" not in record:
        return None
    ring, buffers = jitter.load(record["jitter"])
    ring_sources = jitter.ring_sources(ring)

    def sources(frequency):
        return (jitter.ring_psd(ring_sources, frequency)
                + jitter.edge_psd(buffers["reference"], jitter.REFERENCE_HZ, frequency))
    return sources


def corner_job(job):
    """Run one corner, N, final ki shift and p scale: TIE over the fractions, steps and peaking."""
    record_path, n, ki_shift, p_scale = job
    from model.corner import load

    corner = load(record_path)
    cases, fine_step, p_step = lock_cases(corner, n)
    ties, spreads, slips = [], [], 0
    for parameters in cases:
        tie, spread, slipped = held_tie(choice_parameters(parameters, ki_shift, p_scale))
        ties.append(tie)
        spreads.append(spread)
        slips += slipped
    stepped, peak = step_slips(choice_parameters(cases[LOCK_FRACTIONS // 2], ki_shift, p_scale))

    # Fold the loop's linear gains at this lock
    sources = corner_sources(record_path)
    peaking = None
    if sources is not None:
        parameters = cases[0]
        period = parameters.reference.period_ps
        gains = jitter.LoopGains(fine_step_s=fine_step * 1e-12, proportional_codes=p_scale * p_step / fine_step / 2,
                                 integral_codes=(64 >> ki_shift) / 64,
                                 integral_delay=jitter.integral_delay(n, parameters.dither_delay_ps,
                                                                      parameters.handover_ps, period),
                                 p_delay=parameters.p_delay_ps / period, n=n)
        peaking = error_peaking(gains, float(np.mean(spreads)) * 1e-12, sources)
    return {"corner": corner.name, "n": n, "ki_shift": ki_shift, "p_scale": p_scale,
            "tie_ps": ties, "held_slips": slips, "step_slips": stepped, "step_peak_ps": peak,
            "peaking": peaking, "p_units": p_scale * p_step / fine_step}


def settling_job(job):
    """Return the worst settle cycle from the study's start cases with a final ki shift and p scale."""
    ki_shift, p_scale, cycles = job
    gains = Gains(ki_shift=Gains().ki_shift[:-1] + (ki_shift,))
    cases = []
    for n in (12, 16):
        for sign in (1, -1):
            error = sign * FINDER_ERROR
            table = linear_table(n * 1e3 / 4000.0 * (1.0 + error), p_fraction=0.25 * p_scale)
            cases += start_cases(n, error, gains, cycles, table=table)
    return worst_settle(cases)


def deterministic_jitter(records, cycles, processes):
    """Run the deterministic jitter study on corner records and print each row and the choice."""
    import multiprocessing

    print(f"Deterministic jitter study (model): held TIE over {LOCK_FRACTIONS} lock fractions on each corner's "
          f"table, DCO edges between reference edges {HELD_FROM} and {HELD_FROM + HELD_CYCLES - 1}", flush=True)
    choices = list(itertools.product(FINAL_KI_SHIFTS, P_SCALES))
    jobs = [(record, n, *choice) for choice in choices for record in records for n in (12, 16)]
    results = {}
    with multiprocessing.Pool(processes) as pool:
        settled = dict(zip(choices, pool.map(settling_job, [(*choice, cycles) for choice in choices])))
        for row in pool.imap(corner_job, jobs):
            peaking = "n/a" if row["peaking"] is None else f"{row['peaking'][0]:+.1f} dB at " \
                                                           f"{row['peaking'][1] / 1e6:.1f} MHz"
            stepped = "never locked before the step" if row["step_slips"] is None else \
                f"{row['step_slips']} (peak {row['step_peak_ps']:.0f} ps)"
            print(f"  Ki 1/{1 << row['ki_shift']:<3d} p x{row['p_scale']:.0f} ({row['p_units']:.2f} unit) "
                  f"{row['corner']:8s} N = {row['n']}: held TIE {min(row['tie_ps']):.1f} to "
                  f"{max(row['tie_ps']):.1f} ps pp, held slips {row['held_slips']}, 0.5% step slips {stepped}, |1 - H| {peaking}", flush=True)
            results.setdefault((row["ki_shift"], row["p_scale"]), []).append(row)

    # Summarise each choice
    print("Summary, worst over corners, N and lock fractions (model)")
    passing = []
    for choice in choices:
        rows = results[choice]
        tie = max(max(row["tie_ps"]) for row in rows)
        slips = sum(row["held_slips"] + (row["step_slips"] if row["step_slips"] is not None else 1) for row in rows)
        stepped = [row["step_peak_ps"] for row in rows if row["step_peak_ps"] is not None]
        peaks = [row["peaking"][0] for row in rows if row["peaking"] is not None]
        peak = max(peaks) if len(peaks) == len(rows) else None
        settle = settled[choice]
        met = (tie < TIE_LIMIT_PS and slips == 0 and settle is not None and settle <= SETTLE_LIMIT
               and peak is not None)
        ki_shift, p_scale = choice
        step_peak = max(stepped) if stepped else float("nan")
        peaking = "n/a" if peak is None else f"{peak:+.1f} dB"
        print(f"  Ki 1/{1 << ki_shift:<3d} p x{p_scale:.0f}: held TIE {tie:.1f} ps pp, slips {slips}, "
              f"step peak {step_peak:.0f} ps, settle_cycle {text(settle)}, |1 - H| peak {peaking}"
              f"{', meets' if met else ''}", flush=True)
        if met:
            passing.append((tie, peak, choice))
    if not passing:
        print("no choice meets the held TIE, the step and the settling targets")
        return 1
    # Take the lowest TIE, then the lowest peaking
    tie, peak, (ki_shift, p_scale) = min(passing)
    print(f"recommended: final Ki 1/{1 << ki_shift}, p step x{p_scale:.0f} of the bank's, "
          f"held TIE {tie:.1f} ps pp, |1 - H| peak {peak:+.1f} dB")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Run the loop gain study on the model")
    parser.add_argument("--cycles", type=int, default=1500)
    parser.add_argument("--long-cycles", type=int, default=8000)
    parser.add_argument("--jitter", nargs="+", metavar="RECORD",
                        help="run only the deterministic jitter study on these blocks bench records")
    parser.add_argument("--processes", type=int, default=2)
    arguments = parser.parse_args()
    if arguments.jitter:
        return deterministic_jitter(arguments.jitter, arguments.cycles, arguments.processes)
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
