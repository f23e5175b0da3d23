"""Loop bench

Measures the block figures the runs need at one corner, lets the finder
logic solve the preset codes from the DCO's gate counts
(bench/finder_codes.py), then runs the settling run at N = 16 and 12
(bench/settle.py), the ten-cycle transistor run (bench/transistor_run.py,
started as soon as N = 16's codes are known) and the 0.5% reference step
in the settling setup against the model (model.loop.simulate, started from
the step run's logged state). Prints each
figure as "name = value", then the CPU of the bench and of each step, and
exits non-zero when a simulation fails.
"""

import argparse
import os
import subprocess
import sys
import tempfile
import threading
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
import settle  # noqa: E402

ROOT = spice.ROOT
DIVIDES = (16, 12)

# Fine codes measured at the finder's coarse code, and p = 1 at the middle one
FIT_FINE = (0, 8, 16, 24, 31)
PROPORTIONAL_FINE = 16

# Prescaler phase at each gate's first sampling instant
# The chip's phase is arbitrary and moves a count by one at most; the middle
# of the period makes the count the rounded product.
GATE_PHASE = 0.5

# Start of the settling run: the specification's finder error and phase
START_OFFSET = -0.004
START_PHASE_PS = 100.0

# Reference step: applied this long after the release, then recorded
# The run starts at the lock code in the last gear, which holds lock within
# 40 cycles, so 60 cycles before the step leave STEP_BEFORE of held lock to
# check. The model starts from the run's state STEP_LEAD cycles before the
# step and both are compared from there. 150 cycles after the step hold the
# rise, the first phase peak (cycle 91 at tt) and 60 cycles of the overshoot.
STEP = 0.005
STEP_LOCK_CYCLES = 60
STEP_CYCLES = 150
STEP_BEFORE = 20
STEP_LEAD = 1
STEP_SMOOTH = 16

# Detector's delay from ref_clk to early, looked for this long after each reference edge
# It runs 39 to 105 ps into the kit cells' loads (tt and ss_hot, wires 2).
DETECTOR_SEARCH_PS = 400.0

# ngspice processes at once, over every bench this script calls
PROCESSES = 3

# Halvings of the detector's 300 ps bracket, as in the blocks bench
# The ten-cycle run's dead zone is the only detector figure the bench takes.
# ngspice prints the edge times behind the offset to 0.01 ps, and 18 halvings
# place the last probe within 0.0011 ps of the flip. The detector bench's own
# 24 would cost six more runs.
DETECTOR_STEPS = 18

# Steps whose ngspice CPU the bench prints, by run folder
CPU_STEPS = ("dco", "detector", "dividers", "code_step", "tran_prerun", "tran_main", "settle_n16", "settle_n12",
             "step_n16")


class LoopError(RuntimeError):
    pass


def report(message):
    print(message, file=sys.stderr, flush=True)


class Ledger:
    """CPU seconds and ngspice runs of each step, by the run folder under the bench's folder."""

    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.seconds = {}
        self.runs = {}
        self.lock = threading.Lock()
        self.local = threading.local()

    def step_of(self, deck, folder):
        """Return the step a run belongs to: its folder's first part, the ten-cycle run by its stimulus."""
        try:
            parts = Path(folder).resolve().relative_to(self.folder).parts
        except ValueError:
            return "other"
        if not parts:
            return "other"
        if parts[0] == "transistor_run":
            stimulus = Path(folder) / "stimulus.spice"
            title = stimulus.read_text().split("\n", 1)[0] if stimulus.exists() else ""
            return "tran_prerun" if "pre-run" in title else "tran_main"
        return parts[0]

    def charge(self, seconds):
        """Add one finished ngspice run to the step this thread is running."""
        step = getattr(self.local, "step", None) or "other"
        with self.lock:
            self.seconds[step] = self.seconds.get(step, 0.0) + seconds
            self.runs[step] = self.runs.get(step, 0) + 1


def counted_run(ledger):
    """Return a subprocess.run for spice.run that charges each ngspice run's CPU to its step.

    subprocess.run reaps its child itself, so a child's CPU can't be told
    apart from that of runs finishing at the same time. wait4 returns the
    child's own usage.
    """
    def run(args, *, cwd=None, capture_output=False, text=False, timeout=None):
        with tempfile.TemporaryFile() as output, tempfile.TemporaryFile() as errors:
            pipe = {"stdout": output, "stderr": errors} if capture_output else {}
            process = subprocess.Popen(args, cwd=cwd, **pipe)
            deadline = None if timeout is None else time.monotonic() + timeout

            # Wait for the run, polling only when a timeout is set
            while True:
                pid, status, usage = os.wait4(process.pid, 0 if deadline is None else os.WNOHANG)
                if pid:
                    break
                if time.monotonic() > deadline:
                    process.kill()
                    os.wait4(process.pid, 0)
                    process.returncode = -9
                    raise subprocess.TimeoutExpired(args, timeout)
                time.sleep(0.2)
            process.returncode = os.waitstatus_to_exitcode(status)
            ledger.charge(usage.ru_utime + usage.ru_stime)

            # Hand the output back as subprocess.run does
            streams = []
            for handle in (output, errors):
                handle.seek(0)
                data = handle.read() if capture_output else None
                streams.append(data.decode(errors="replace") if text and data is not None else data)
        return subprocess.CompletedProcess(args, process.returncode, *streams)

    return run


def limit_processes(count, ledger=None):
    """Let at most `count` ngspice runs go at once, whichever bench starts them.

    With a ledger, each run's CPU is charged to its step.
    """
    gate = threading.BoundedSemaphore(count)
    run = spice.run
    if getattr(run, "gated", False):
        return
    if ledger is not None:
        spice.subprocess = SimpleNamespace(run=counted_run(ledger), TimeoutExpired=subprocess.TimeoutExpired)

    def gated(deck, folder, *args, **kwargs):
        with gate:
            if ledger is not None:
                ledger.local.step = ledger.step_of(deck, folder)
            try:
                return run(deck, folder, *args, **kwargs)
            finally:
                if ledger is not None:
                    ledger.local.step = None

    gated.gated = True
    spice.run = gated


def cpu_figures(ledger, total):
    """Return loop_cpu_<step>_s for every step that ran, and the rest as loop_cpu_other_s.

    The rest is the bench's own Python, the finder and logic compiles and
    Icarus outside ngspice.
    """
    steps = [step for step in CPU_STEPS if step in ledger.seconds]
    steps += sorted(set(ledger.seconds) - set(CPU_STEPS) - {"other"})
    figures = {f"loop_cpu_{step}_s": ledger.seconds[step] for step in steps}
    figures["loop_cpu_other_s"] = total - sum(figures.values())
    return figures


def oscillator_from_frequencies(divide, range_code, coarse, fine_ghz, proportional_ghz, divider_delay_ps,
                                source="schematic", coarse_step_ps=None):
    """Fit the behavioural oscillator to measured frequencies.

    fine_ghz maps fine codes to GHz at p = 0, proportional_ghz is the
    frequency at PROPORTIONAL_FINE with p = 1, and coarse_step_ps the period
    step of one coarse code (settle.COARSE_FINE_CODES fine codes when None).
    """
    codes = sorted(fine_ghz)
    if any(not np.isfinite(fine_ghz[code]) or fine_ghz[code] <= 0 for code in codes):
        raise LoopError(f"DCO frequencies must be positive: {fine_ghz}")
    periods = settle.fit_periods(codes, [1e3 / fine_ghz[code] for code in codes])
    if not np.isfinite(proportional_ghz) or proportional_ghz <= 0:
        raise LoopError(f"proportional frequency must be positive: {proportional_ghz}")
    proportional_ps = periods[PROPORTIONAL_FINE] - 1e3 / proportional_ghz
    fine_step_ps = (periods[0] - periods[-1]) / (settle.FINE_CODES - 1)
    if not 0 < proportional_ps < fine_step_ps:
        raise LoopError(f"p = 1 must speed the DCO by less than a fine code: {proportional_ps:.4f} ps "
                        f"against a fine code of {fine_step_ps:.4f} ps")
    if coarse_step_ps is None:
        coarse_step_ps = settle.COARSE_FINE_CODES * fine_step_ps
    if not np.isfinite(coarse_step_ps) or not coarse_step_ps > fine_step_ps:
        raise LoopError(f"a coarse step must exceed a fine code: {coarse_step_ps} ps against {fine_step_ps:.4f} ps")
    return settle.Oscillator(divide=divide, periods_ps=periods, proportional_ps=proportional_ps,
                             divider_delay_ps=divider_delay_ps, range_code=range_code, coarse=coarse,
                             source=source, coarse_step_ps=coarse_step_ps)


def dco_figures(corner_name, folder, wires, ready=None):
    """Solve the finder's codes for both targets and measure the DCO around them.

    The range mids and the picked ranges' coarse 63 are measured on
    transistors, turned into gate counts and solved by the finder logic.
    The fine bank is measured one N at a time in DIVIDES order, and
    ready(divide, entry) is called as each N's figures are complete.
    """
    import dco
    import finder_codes

    folder = Path(folder)
    dco_folder = folder / "dco"
    table = {}

    # Measure each code once
    # A solved coarse code of 32 or 63 meets a mid or a top again at fine 16.
    def measure(codes):
        fresh = [code for code in dict.fromkeys(codes) if code not in table]
        if fresh:
            table.update(zip(fresh, dco.measure(fresh, corner_name, wires=wires, folder=dco_folder)))
        return [table[code] for code in codes]

    def measure_tops(bands):
        return measure([(band, dco.COARSE_MAX, 16, 0) for band in bands])

    # Let the finder logic pick the range and solve the codes
    mids = measure([(band, 32, 16, 0) for band in range(dco.RANGES)])
    report("loop: range mids " + ", ".join(f"{value:.3f}" for value in mids) + " GHz")
    solved = finder_codes.find_codes(folder / "finder", mids, measure_tops, DIVIDES, GATE_PHASE)

    # Measure the fine bank and p at each solved coarse code
    result = {}
    for divide in DIVIDES:
        entry = solved[divide]
        band, coarse = entry["range"], entry["coarse"]
        measure([(band, coarse, fine, 0) for fine in FIT_FINE] + [(band, coarse, PROPORTIONAL_FINE, 1)])
        mid_ps, top_ps = 1e3 / mids[band], 1e3 / entry["top_ghz"]
        result[divide] = {"range": band, "coarse": coarse, "finder_fine": entry["fine"],
                          "counts_mid": entry["counts_mid"], "count_top": entry["count_top"],
                          "coarse_step_ps": (mid_ps - top_ps) / (dco.COARSE_MAX - 32),
                          "fine_ghz": {fine: table[(band, coarse, fine, 0)] for fine in FIT_FINE},
                          "proportional_ghz": table[(band, coarse, PROPORTIONAL_FINE, 1)]}
        if ready is not None:
            ready(divide, result[divide])
    return result


def transistor_codes(entry):
    """Return the ten-cycle run's (range, coarse, fine): the finder's codes and the fine code nearest lock."""
    codes = sorted(entry["fine_ghz"])
    periods = settle.fit_periods(codes, [1e3 / entry["fine_ghz"][code] for code in codes])
    lock = settle.lock_fine(periods, settle.REFERENCE_PS / 16)
    if lock is None:
        raise LoopError(f"N = 16: the fine bank at coarse {entry['coarse']} misses the target")
    return entry["range"], entry["coarse"], int(round(lock))


def finder_miss(oscillator, finder_fine, coarse_step_ps):
    """Return how far the finder's code lies from the target, in coarse steps.

    The target's fine code comes from the fitted fine bank, extended linearly
    beyond it. A positive miss is a code faster than the target.
    """
    periods = oscillator.periods_ps
    target = settle.REFERENCE_PS / oscillator.divide
    fine_step = (periods[0] - periods[-1]) / (settle.FINE_CODES - 1)
    if not fine_step > 0 or not coarse_step_ps > 0:
        raise LoopError(f"fine step {fine_step} ps and coarse step {coarse_step_ps} ps must be positive")
    exact = settle.lock_fine(periods, target)
    if exact is None:
        end = 0 if target > periods[0] else settle.FINE_CODES - 1
        exact = end + (periods[end] - target) / fine_step
    return (finder_fine - exact) * fine_step / coarse_step_ps


def oscillators(found, divider):
    """Return the fitted oscillator for each N."""
    result = {}
    for divide in DIVIDES:
        entry = found[divide]
        result[divide] = oscillator_from_frequencies(
            divide, entry["range"], entry["coarse"], entry["fine_ghz"], entry["proportional_ghz"],
            divider[f"fb_delay_n{divide}_ps"], coarse_step_ps=entry["coarse_step_ps"])
    return result


def bank_delays(oscillator, corner_name, folder, wires):
    """Measure each bank's code-to-period delay at the oscillator's lock code (bench/code_delay.py)."""
    import code_delay

    target = settle.REFERENCE_PS / oscillator.divide
    lock = settle.lock_fine(oscillator.periods_ps, target)
    if lock is None:
        raise LoopError(f"N = {oscillator.divide}: the fine bank at coarse {oscillator.coarse} misses the target")
    code = (oscillator.range_code, oscillator.coarse, int(round(lock)), 0)
    found = code_delay.measure(corner_name, folder, wires=wires, codes=code, period_ps=target)
    return {name: found[name] for name in ("coarse_bank_delay_ps", "fine_bank_delay_ps", "p_bank_delay_ps")}


def settle_setup(oscillator, delays=None):
    """Return the settling run's start: 0.4% slow, fb 100 ps late, with the wrapper's delays (wrapper_delays)."""
    target = settle.REFERENCE_PS / oscillator.divide
    preset, offset = settle.preset_for(oscillator.periods_ps, target, START_OFFSET)
    lock = settle.lock_fine(oscillator.periods_ps, target)
    if lock is None:
        raise LoopError(f"N = {oscillator.divide}: the fine bank at coarse {oscillator.coarse} misses the target")
    report(f"loop: N = {oscillator.divide} locks near fine {lock:.2f}, preset {preset} starts "
           f"{100 * offset:+.3f}% off")
    return settle.Setup(oscillator=oscillator, fine_preset=preset, start_phase_ps=START_PHASE_PS,
                        **(delays or {})), offset


def settling_run(oscillator, folder, corner, wires, delays=None):
    """Run one settling run and return its figures."""
    setup, offset = settle_setup(oscillator, delays)
    record = settle.run(setup, folder, corner, wires=wires)
    cycles, tie = settle.settle_figures(record, setup)
    ran = record["phase_error_ps"].size
    if cycles is None:
        report(f"loop: N = {oscillator.divide} did not hold lock for {settle.HOLD_CYCLES} cycles in {ran}")
    else:
        report(f"loop: N = {oscillator.divide} settled at cycle {cycles}, TIE {tie:.2f} ps peak to peak")
    flagged = np.nonzero(record["locked"] > 0)[0]
    lock_flag = int(flagged[0]) + 1 if flagged.size else None
    report(f"loop: N = {oscillator.divide} lock detector "
           + (f"flagged lock at cycle {lock_flag}" if lock_flag else "never flagged lock"))
    return {"cycles": cycles, "tie": tie, "ran": ran, "offset": offset, "lock_flag": lock_flag,
            "start_phase_ps": float(record["phase_error_ps"][0])}


def model_table(oscillator):
    """Return the model's DCO table as the settling wrapper's oscillator: its 32 periods, p and coarse step.

    The wrapper looks each whole fine code's period up, so the model's grid
    holds every code, with the next coarse code one coarse step faster.
    """
    from model.dco import DcoTable

    coarse = oscillator.coarse
    other = coarse + 1 if coarse < 63 else coarse - 1
    rows = []
    for fine, period in enumerate(oscillator.periods_ps):
        rows.append((oscillator.range_code, coarse, fine, 0, period))
        rows.append((oscillator.range_code, other, fine, 0, period - (other - coarse) * oscillator.coarse_step_ps))
        rows.append((oscillator.range_code, coarse, fine, 1, period - oscillator.proportional_ps))
    return DcoTable(rows)


def wrapper_delays(corner, banks, divider):
    """Return the settling wrapper's p, dither and code delays at a corner, in ps.

    Each is the logic's share from the routed flow at the corner's library
    (bench/blocks.py, FLOW_DELAYS) and the bank's own delay that
    bench/code_delay.py measures at the fitted code. The wrapper changes
    p a p delay after early changes in the logic, the fine code a dither
    delay after its prescaler edge, which it places one divider delay after
    the DCO edge (so the prescaler's own delay counts and div34's does not),
    and the coarse code a code delay after the logic's clock, which lags
    ref_clk by the clock tree stand-in's delay.
    """
    import blocks

    logic = blocks.FLOW_DELAYS[blocks.FLOW_LIBRARY[corner["process"]]]
    lag = settle.tree_ps(corner)
    late_prescaler = divider["fb_delay_n16_ps"] - divider["prescaler_delay_ps"]
    delays = {"p_delay_ps": logic["early_to_p"] + banks["p_bank_delay_ps"],
              "dither_delay_ps": logic["prescaler_to_f"] + banks["fine_bank_delay_ps"] - late_prescaler,
              "code_delay_ps": logic["ref_to_c"] + banks["coarse_bank_delay_ps"] - lag}
    for name, value in delays.items():
        if not np.isfinite(value) or value < 0:
            raise LoopError(f"the wrapper's {name} comes to {value:.1f} ps, which it cannot apply")
    return delays


def detector_delay(folder, vdd):
    """Return the mean delay from ref_clk's rise to each change of early in a finished run, in ps."""
    from measure import crossings

    raw = settle.read_raw_binary(Path(folder) / "settle.raw")
    time_ps = raw["time"] * 1e12
    reference = crossings(time_ps, raw["v(ref_clk)"], 0.5 * vdd)
    early = np.asarray(crossings(time_ps, raw["v(early)"], 0.5 * vdd))
    delays = []
    for edge in reference:
        after = early[(early > edge) & (early < edge + DETECTOR_SEARCH_PS)]
        if after.size:
            delays.append(after[0] - edge)
    if len(delays) < 10:
        raise LoopError(f"{folder}: early changed after only {len(delays)} reference edges")
    return float(np.mean(delays))


def model_delays(oscillator, setup, lag_ps, detector_ps):
    """Return the model's delays from the reference edge at the detector, in ps, as the wrapper applies them.

    The wrapper takes p, the fine code and the coarse code at the first DCO
    edge after each reaches the oscillator, where the model changes the
    period at once. So p and the code delay take half a period more, and the
    dither delay (from the count's DCO edge) rounds up to whole periods.
    p changes in the logic when early does, detector_ps after the reference
    edge. The logic's clock lags it by lag_ps, and a count whose prescaler
    edge comes after that clock sees the new word.
    """
    period = oscillator.periods_ps[PROPORTIONAL_FINE]
    dither = oscillator.divider_delay_ps + setup.dither_delay_ps
    return {"p_delay_ps": detector_ps + setup.p_delay_ps + 0.5 * period,
            "dither_delay_ps": period * max(np.ceil(dither / period), 1.0),
            "code_delay_ps": lag_ps + setup.code_delay_ps + 0.5 * period,
            "handover_ps": max(lag_ps - oscillator.divider_delay_ps, 0.0)}


def model_parameters(oscillator, detected, setup, lag_ps, detector_ps):
    """Return model parameters matching the settling setup, on the wrapper's own oscillator table."""
    from model.filter import Gains
    from model.loop import LoopParameters, Reference

    gains = Gains(ki_shift=tuple(setup.ki_shift), gear_length=tuple(setup.gear_length), kf=tuple(setup.kf))
    timing = model_delays(oscillator, setup, lag_ps, detector_ps)

    # Place the model's first DCO edge as the settling run does
    preset_period = oscillator.periods_ps[setup.fine_preset]
    first_edge = (setup.reference_ps + setup.start_phase_ps - oscillator.divider_delay_ps
                  - oscillator.divide * preset_period)
    return LoopParameters(table=model_table(oscillator), n=oscillator.divide, range_code=oscillator.range_code,
                          coarse=oscillator.coarse, fine_preset=setup.fine_preset, gains=gains,
                          reference=Reference(period_ps=setup.reference_ps),
                          divider_delay_ps=oscillator.divider_delay_ps, release_delay_ps=first_edge,
                          detector_offset_ps=detected.get("bbpd_offset_rise_ps", 0.0), **timing)


def smooth(values, width):
    """Return the running mean over `width` cycles, trimmed to full windows."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < width or width < 1:
        raise LoopError("a response must hold at least one full averaging window")
    return np.convolve(values, np.ones(width) / width, mode="valid")


def step_mismatch(spice_ghz, model_ghz, base_ghz, step=STEP, width=STEP_SMOOTH):
    """Return the largest difference of two step responses, in % of the step.

    Each response is the DCO frequency per reference cycle from a common
    cycle before the step. Both are averaged over `width` cycles to remove
    the bang-bang dither, and the largest difference is taken relative to
    the step's size in frequency.
    """
    spice_ghz = np.asarray(spice_ghz, dtype=float)
    model_ghz = np.asarray(model_ghz, dtype=float)
    if spice_ghz.shape != model_ghz.shape or spice_ghz.ndim != 1:
        raise LoopError("step responses must be records of equal length")
    if not np.all(np.isfinite(spice_ghz)) or not np.all(np.isfinite(model_ghz)):
        raise LoopError("a step response has a non-finite value")
    if not step > 0 or not base_ghz > 0:
        raise LoopError("step and base frequency must be positive")
    difference = smooth(spice_ghz, width) - smooth(model_ghz, width)
    return float(100.0 * np.max(np.abs(difference)) / (step * base_ghz))


def step_follow(parameters, lock_cycles):
    """Return the model's phase error at each cycle from the step, and its largest value, in ps.

    The model runs from the same release and preset as the step run, and
    the step run paces the detector about this lag (settle.PACE_FOLLOW_PS).
    """
    from model.loop import simulate

    reference = replace(parameters.reference, step=STEP, step_cycle=lock_cycles)
    model = simulate(replace(parameters, reference=reference, cycles=lock_cycles + STEP_CYCLES + 2))
    follow = model.phase_error_ps[lock_cycles:]
    if not np.all(np.isfinite(follow)):
        raise LoopError("the model's step run has no phase error to follow")
    return tuple(float(value) for value in follow), float(np.max(np.abs(follow)))


def run_state(record, log, parameters, index, lag_ps):
    """Return the model's LoopState at the run's cycle `index` (model cycle index + 1).

    The state is the wrapper's at its "S" line, the logic clock's falling
    edge: the filter's registers and gear count, the dither's accumulator
    and taken word, the decision of the cycle and the codes at the
    oscillator. The oscillator's edges give the DCO's phase, placed in the
    model's time so that the model's feedback edge of the cycle lands at the
    run's phase error, and the prescaler counts the dither has taken.
    """
    from model.filter import FINE_MAX, FRACTION_BITS, UNIT, FilterOutput
    from model.loop import LoopState

    n = parameters.n
    cycle = index + 1
    if index < 2:
        raise LoopError("a state needs two cycles before it")
    reference = parameters.reference.edges(cycle + 2)
    edges, state = record["edges_ps"], record["state"]
    divider = parameters.divider_delay_ps
    gains = parameters.gains

    # Map the run's time onto the model's reference
    origin = record["reference_ps"][index] - reference[cycle]
    logged = int(np.argmin(np.abs(log["reference_ps"] - record["reference_ps"][index])))
    instant = log["reference_ps"][logged] + lag_ps + 0.5 * (reference[cycle + 1] - reference[cycle])

    # Check the logged edge count against the edges before the instant
    counted = int(state["dco_edges"][index])
    if not (counted >= 1 and edges[counted - 1] <= instant and (counted == edges.size or edges[counted] > instant)):
        raise LoopError(f"cycle {index}: the state counts {counted} oscillator edges, the log holds "
                        f"{np.count_nonzero(edges <= instant)} before {instant:.1f} ps")

    # Place the DCO so that the cycle's feedback edge lands where the run's did
    # Scheduled feedback edge m comes from edge N (m + 1), model phase N (m + 1).
    scheduled = log["feedback_edges_ps"]
    feedback = record["feedback_ps"][index]
    m = int(np.argmin(np.abs(scheduled - feedback)))
    if abs(scheduled[m] - feedback) > 30.0 or n * (m + 1) + 1 >= edges.size:
        raise LoopError(f"cycle {index}: no scheduled feedback edge near {feedback:.1f} ps")
    shift = feedback - divider - edges[n * (m + 1)]
    time = instant - origin + shift

    # Take the edges from two cycles back as the DCO's history
    last = counted - 1
    first = max(int(np.searchsorted(edges, reference[cycle - 2] + origin - shift)) - 1, 0)
    periods = np.diff(edges[first:last + 2])
    starts = edges[first:last + 1] - origin + shift
    phases = np.arange(first, last + 1, dtype=float)
    fine_dco, p_dco = int(record["edge_fine"][last]), int(record["edge_p"][last])
    if p_dco != 1 - int(record["early"][index]):
        raise LoopError(f"cycle {index}: p {p_dco} at the oscillator is not the cycle's decision's")
    phase = last + (time - starts[-1]) / periods[-1]
    period = parameters.table.period(parameters.range_code, parameters.coarse, fine_dco, p_dco)
    sample = np.searchsorted(edges, reference[cycle] + parameters.detector_offset_ps + origin - shift) - 1

    # Form the filter's word of this update and of the one before
    def word(at):
        integrator = int(round(state["integrator"][at] * UNIT))
        gear = int(state["gear"][at])
        sign = -1 if record["early"][at - 1] else 1
        return integrator, gear, sign, (integrator >> FRACTION_BITS) + gains.kf[gear] * sign, integrator & (UNIT - 1)

    integrator, gear, sign, base, fraction = word(index)
    changed = (base, fraction) != word(index - 1)[3:]

    # Count the prescaler edges the dither has taken, and those since the update
    # The wrapper's prescaler edge comes one divider delay after its DCO edge,
    # on count 1, 5, 9 and on, and the logic's update at its clock's rise.
    prescaler = edges[0::4] + divider
    count = int(np.count_nonzero(prescaler <= instant))
    update = log["reference_ps"][logged] + lag_ps
    since = int(np.count_nonzero((prescaler > update) & (prescaler <= instant)))
    handover = 0
    sync1 = handover if since >= 1 or not changed else handover ^ 1
    sync2 = handover if since >= 2 or not changed else handover ^ 1

    # Check the taken word and the fine code against the dither's registers
    taken = (int(state["word_base"][index]), int(state["word_fraction"][index]))
    expected = (base, fraction) if since >= 2 else word(index - 1)[3:]
    if taken != expected:
        raise LoopError(f"cycle {index}: the dither holds word {taken}, {expected} expected "
                        f"({since} prescaler edges since the update)")
    accumulator = int(state["accumulator"][index])
    dither_fine = min(max(taken[0] + int(accumulator < taken[1]), 0), FINE_MAX)

    # Hold a fine code still on its way to the oscillator
    # The wrapper takes it at the next DCO edge, as the model's dither delay does.
    next_edge = time + (last + 1 - phase) * period
    pending = () if dither_fine == fine_dco else ((float(next_edge), dither_fine),)

    output = FilterOutput(integrator=integrator, gear=gear, sign=sign, base=base, fraction=fraction, clear=0,
                          handover=handover)
    return LoopState(cycle=cycle, time_ps=float(time), output=output, filter_cycle=int(state["gear_cycles"][index]),
                     early=int(record["early"][index]), dither_sync1=sync1, dither_sync2=sync2,
                     dither_base=taken[0], dither_fraction=taken[1], dither_accumulator=accumulator,
                     dither_fine=dither_fine, count=count, fine=fine_dco, p=p_dco, pending=pending,
                     dco_starts=(*starts, time), dco_phases=(*phases, phase),
                     dco_periods=(*periods, period), sample_fine=int(record["edge_fine"][sample]))


def step_run(oscillator, detected, folder, corner, wires, delays=None):
    """Apply the 0.5% reference step in the settling setup and in the model from the run's state.

    The run starts at the lock code with no phase error and tracks in the
    last gear from the release, so the step meets a held lock after
    STEP_LOCK_CYCLES. The model starts from the run's logged state
    STEP_LEAD cycles before the step and runs the same reference. delays
    holds the wrapper's p, dither and code delays (wrapper_delays). Returns
    the mismatch (step_mismatch) and the step's pace window.
    """
    corner = corner or spice.corner_from_environment()
    lag = settle.tree_ps(corner)
    target = settle.REFERENCE_PS / oscillator.divide
    lock = settle.lock_fine(oscillator.periods_ps, target)
    if lock is None:
        raise LoopError(f"N = {oscillator.divide}: the fine bank misses the target")
    setup = settle.Setup(oscillator=oscillator, fine_preset=int(round(lock)), start_phase_ps=0.0,
                         gear_length=(0, 0), cycles=STEP_LOCK_CYCLES + STEP_CYCLES + 2, step=STEP,
                         step_cycle=0, early_stop=False, **(delays or {}))

    # Size the window with the detector bench's delay, lighter loaded than the run's
    guess = 0.5 * (detected["bbpd_clk_to_q_rise_ps"] + detected["bbpd_clk_to_q_fall_ps"])
    parameters = model_parameters(oscillator, detected, setup, lag, guess)

    # Pace the detector about the model's feedback edge after the step
    follow, peak = step_follow(parameters, STEP_LOCK_CYCLES)
    report(f"loop: step run paced {settle.PACE_FOLLOW_PS:.0f} ps each side of the model's phase error after the "
           f"step, which reaches {peak:.0f} ps")

    # Step STEP_LOCK_CYCLES after the release
    setup = replace(setup, step_cycle=settle.RELEASE_CYCLES + STEP_LOCK_CYCLES, step_follow_ps=follow)
    record = settle.run(setup, folder, corner, wires=wires)
    detector = detector_delay(folder, corner["vdd"])
    report(f"loop: step run's detector changes early {detector:.1f} ps after ref_clk on average")
    result = step_compare(oscillator, detected, setup, record, settle.read_log(Path(folder) / "settle_log.txt"),
                          folder, lag, detector)
    return {**result, "peak": peak}


def step_compare(oscillator, detected, setup, record, log, folder, lag_ps, detector_ps):
    """Compare a finished step run with the model started from its state, and write step_response.csv.

    lag_ps is the logic clock's lag behind ref_clk and detector_ps the run's
    delay from ref_clk to early (model_delays).
    """
    from model.loop import simulate

    target = settle.REFERENCE_PS / oscillator.divide
    parameters = model_parameters(oscillator, detected, setup, lag_ps, detector_ps)

    # Find the release edge
    edges = settle.reference_edges(setup, settle.RELEASE_CYCLES + 4) + settle.REF_BUF_PS
    release_edge = int(np.argmin(np.abs(edges - record["release_ps"])))
    lock_cycles = setup.step_cycle - release_edge
    report(f"loop: step run released on edge {release_edge}, step {lock_cycles} cycles later")

    # Check the lock before the step
    before = record["phase_error_ps"][lock_cycles - 1 - STEP_BEFORE:lock_cycles - 1]
    if np.max(np.abs(before)) > settle.PHASE_WINDOW_PS:
        raise LoopError(f"step run not locked before the step: {np.max(np.abs(before)):.1f} ps of phase error")

    # Take feedback intervals from STEP_LEAD cycles before the step
    # Run cycle j is the model's cycle j + 1.
    first = lock_cycles - 1 - STEP_LEAD
    count = STEP_LEAD + STEP_CYCLES
    if first + count + 1 > record["feedback_ps"].size:
        raise LoopError(f"step run holds {record['feedback_ps'].size} cycles, {first + count + 1} needed")
    spice_ghz = settle.cycle_frequency(record["feedback_ps"][first:first + count + 1], oscillator.divide)

    # Run the model from the run's state at the first compared cycle
    reference = replace(parameters.reference, step=STEP, step_cycle=lock_cycles)
    parameters = replace(parameters, reference=reference, cycles=lock_cycles + STEP_CYCLES + 1)
    state = run_state(record, log, parameters, first, lag_ps)
    model = simulate(parameters, start=state)
    model_ghz = settle.cycle_frequency(model.feedback_ps[:count + 1], oscillator.divide)
    report(f"loop: model started at cycle {state.cycle} from the run's state, phase error "
           f"{model.phase_error_ps[0]:.1f} ps against the run's {record['phase_error_ps'][first]:.1f} ps")
    mismatch = step_mismatch(spice_ghz, model_ghz, 1e3 / target)
    report(f"loop: step response differs from the model by {mismatch:.1f}% of the step at most")

    # Report the figure from states further back, where the dither runs free
    # The model's dither path before the step moves the figure, so the
    # spread says how much of it the state start removes.
    # It prints no figure, so a state it cannot read is reported and passed.
    spread = []
    for back in range(STEP_LEAD + 1, STEP_BEFORE + 1):
        try:
            earlier = simulate(parameters, start=run_state(record, log, parameters, lock_cycles - 1 - back, lag_ps))
        except (LoopError, ValueError) as error:
            report(f"loop: no model from the state {back} cycles before the step: {error}")
            continue
        skip = back - STEP_LEAD
        spread.append(step_mismatch(spice_ghz, settle.cycle_frequency(
            earlier.feedback_ps[skip:skip + count + 1], oscillator.divide), 1e3 / target))
    if spread:
        report(f"loop: from {len(spread)} states {STEP_LEAD + 1} to {STEP_BEFORE} cycles before the step the "
               f"model reads {min(spread):.2f} to {max(spread):.2f}%")

    cycles = np.arange(-STEP_LEAD, STEP_CYCLES)
    np.savetxt(Path(folder) / "step_response.csv",
               np.column_stack((cycles, spice_ghz, model_ghz, record["phase_error_ps"][first:first + count],
                                model.phase_error_ps[:count], record["fine_integer"][first:first + count],
                                model.fine_integer[:count], record["early"][first:first + count],
                                model.early[:count])),
               delimiter=",", header="cycle,settling_run_ghz,model_ghz,settling_run_phase_ps,model_phase_ps,"
               "settling_run_fine_integer,model_fine_integer,settling_run_early,model_early",
               comments="", fmt="%.6f")
    return {"mismatch": mismatch, "spread": (min(spread), max(spread)) if spread else None,
            "phase_peak": float(np.max(np.abs(record["phase_error_ps"][lock_cycles - 1:first + count])))}


def main():
    parser = argparse.ArgumentParser(description="Run the loop bench at one corner.")
    parser.add_argument("--corner", default=None, choices=sorted(spice.corners()),
                        help="corner outside signoff; signoff's environment sets it otherwise")
    parser.add_argument("--skip", nargs="*", default=[], choices=["n12", "step", "transistor"],
                        help="leave out parts while working; never under signoff")
    parser.add_argument("--processes", type=int, default=int(os.environ.get("LOOP_PROCESSES", PROCESSES)),
                        help="ngspice runs at once, at most 3 (LOOP_PROCESSES sets it under signoff)")
    parser.add_argument("--folder", help="run folder outside signoff, build/loop/CORNER by default")
    spice.add_wires_argument(parser)
    args = parser.parse_args()
    if args.skip and "SIGNOFF_CORNER" in os.environ:
        parser.error("--skip leaves out figures, so it is refused under signoff")
    if args.folder and "SIGNOFF_DIR" in os.environ:
        parser.error("--folder is refused under signoff, which gives the run folder")

    cpu_start = spice.cpu_seconds()
    corner_name = None if "SIGNOFF_CORNER" in os.environ else (args.corner or "tt")
    label = os.environ.get("SIGNOFF_CORNER", corner_name)
    corner = None if corner_name is None else spice.corners()[corner_name]
    local = label if args.wires == 1.0 else f"{label}_wires{args.wires:g}"
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "loop"
    else:
        folder = Path(args.folder).resolve() if args.folder else ROOT / "build" / "loop" / local
    folder.mkdir(parents=True, exist_ok=True)
    ledger = Ledger(folder)
    limit_processes(max(1, min(args.processes, PROCESSES)), ledger)
    report(f"loop bench at {label}, wires {args.wires:g}, folder {folder}")
    failed = False
    figures = {}

    jobs = {}
    results = {}
    try:
        with ThreadPoolExecutor(max_workers=6) as pool:
            try:
                # Measure the detector beside the oscillator side
                import detector
                import dividers

                report("loop: measuring DCO, dividers and detector")
                detector_job = pool.submit(detector.measure, corner_name, folder / "detector", wires=args.wires,
                                           steps=DETECTOR_STEPS)

                # Start the ten-cycle run once N = 16's codes are known
                # It is the longest run, and it needs the detector's figures only
                # for its analysis, so it starts ahead of the other block runs.
                def dead_zone():
                    detected = detector_job.result()
                    return detected["bbpd_offset_rise_ps"], detected["bbpd_resolve_window_ps"]

                def ready(divide, entry):
                    if divide != 16 or "transistor" in args.skip:
                        return
                    import transistor_run

                    jobs["transistor"] = pool.submit(transistor_run.run, folder / "transistor_run", corner_name,
                                                     transistor_codes(entry), dead_zone, wires=args.wires)

                found = dco_figures(corner_name, folder, args.wires, ready)
                divider = dividers.measure(corner_name, folder / "dividers", wires=args.wires)
                for name in ("release_n12_periods", "release_n16_periods", "duty_n12_pct", "duty_n16_pct"):
                    figures[name] = divider[name]
                fitted = oscillators(found, divider)
                for divide, oscillator in fitted.items():
                    report(f"loop: N = {divide} fitted, period {oscillator.periods_ps[16]:.3f} ps at fine 16, "
                           f"fine code {(oscillator.periods_ps[0] - oscillator.periods_ps[-1]) / 31:.4f} ps, "
                           f"coarse code {oscillator.coarse_step_ps:.4f} ps, "
                           f"p {oscillator.proportional_ps:.4f} ps, divider {oscillator.divider_delay_ps:.1f} ps")

                # Print the finder's codes and how far they land from the target
                misses = []
                for divide in DIVIDES:
                    entry = found[divide]
                    miss = finder_miss(fitted[divide], entry["finder_fine"], entry["coarse_step_ps"])
                    misses.append(abs(miss))
                    figures[f"finder_range_n{divide}"] = entry["range"]
                    figures[f"finder_coarse_n{divide}"] = entry["coarse"]
                    figures[f"finder_fine_n{divide}"] = entry["finder_fine"]
                    figures[f"finder_miss_n{divide}_steps"] = miss
                figures["finder_miss_steps"] = max(misses)

                # Time the banks at N = 16's lock code and set the wrapper's delays
                # N = 12's code lies in another range, where the banks were
                # not stepped, so both runs take N = 16's figures.
                banks = bank_delays(fitted[16], corner_name, folder / "code_step", args.wires)
                figures.update(banks)
                delays = wrapper_delays(corner or spice.corner_from_environment(), banks, divider)
                report("loop: wrapper delays " + ", ".join(f"{name} {value:.1f} ps" for name, value in delays.items()))

                # Run the settling runs and the step beside the ten-cycle run
                for divide in DIVIDES:
                    if divide == 12 and "n12" in args.skip:
                        continue
                    jobs[f"settle_n{divide}"] = pool.submit(settling_run, fitted[divide],
                                                            folder / f"settle_n{divide}", corner, args.wires, delays)

                # Run the step against the model at N = 16
                if "step" not in args.skip:
                    jobs["step"] = pool.submit(step_run, fitted[16], detector_job.result(), folder / "step_n16",
                                               corner, args.wires, delays)
                detector_job.result()
            finally:
                # Collect every run started, also after a failure
                for name, job in jobs.items():
                    try:
                        results[name] = job.result()
                    except Exception as error:
                        failed = True
                        report(f"loop: {name} failed: {error}")
                        traceback.print_exc(file=sys.stderr)
    except Exception as error:
        failed = True
        report(f"loop: failed: {error}")
        traceback.print_exc(file=sys.stderr)

    try:
        # Take the worse settling run
        settled = [results[name] for name in ("settle_n16", "settle_n12") if name in results]
        if settled:
            if any(entry["cycles"] is None for entry in settled):
                figures["settle_cycles"] = max(entry["ran"] for entry in settled) + 1
                report("loop: a settling run never held lock; settle_cycles is its length plus one")
            else:
                figures["settle_cycles"] = max(entry["cycles"] for entry in settled)
                figures["settle_tie_pp_ps"] = max(entry["tie"] for entry in settled)
            flags = [entry["lock_flag"] or entry["ran"] + 1 for entry in settled]
            figures["settle_lock_flag_cycles"] = max(flags)
        if "step" in results:
            figures["step_mismatch_pct"] = results["step"]["mismatch"]
        if "transistor" in results:
            for name in ("tran_count_errors", "tran_wrong_sign", "tran_power_mw", "tran_tie_pp_ps",
                         "tran_counter_errors", "tran_counter_cycles"):
                if name in results["transistor"]:
                    figures[name] = results["transistor"][name]
    except Exception as error:
        failed = True
        report(f"loop: failed: {error}")
        traceback.print_exc(file=sys.stderr)

    # Print every figure, then the CPU of the bench and of each step
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    total = spice.cpu_seconds() - cpu_start
    print(f"loop_cpu_s = {total:.1f}")
    for name, value in cpu_figures(ledger, total).items():
        print(f"{name} = {value:.1f}")
    report("loop: ngspice runs by step " + ", ".join(f"{step} {count}" for step, count in ledger.runs.items()))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
