"""Closed loop of plant and control logic"""

import copy
import math
import time
from dataclasses import dataclass

import numpy as np

from .control import CONTROL, Control
from .filter import Dither
from .loop import REFERENCE_PERIOD_PS
from .plant import Plant, TemperatureProfile
from .sequencer import State

RAMP_CYCLES = 250_000
RAMP_TAIL_CYCLES = 512
LOCK_LIMIT = 4000
MONITOR_STEP = 0.02
MONITOR_ONSETS = 64
MONITOR_SPREAD = 64
MONITOR_LIMIT = 512
DCO_PHASES = (0.0, 0.2, 0.4, 0.6, 0.8)

# Control register word for N = 12: enable, auto_relock
N12_CONTROL = 0b10001

# Bits of the packed counter and monitor drive
RESET_N, CLEAR, GATE_START, WINDOW_ENABLE, ARM, DISARM, N16 = (1 << bit for bit in range(7))


class ClosedLoopError(RuntimeError):
    pass


@dataclass
class Record:
    """Per reference edge record of one closed-loop run.

    Entry k holds the samples at edge k (phase error, decision, Gray code) and
    the logic's outputs after edge k. fine is the fine code at the DCO at edge
    k's sample (the detector's sampling instant), which the prescaler domain
    set from the words of earlier updates. p is the p that edge k's decision
    drives after the edge. frequency_ghz is the DCO's mean frequency from edge
    k to edge k + 1, under every code change in that cycle. phase_error_ps
    is unwrapped against the fb edge paired with the edge at release, so a
    slip shows as a jump of a whole reference period, and is NaN unless the
    logic tracked in the cycle before the edge. drive packs the inputs
    that timbre_ctrl gives its counter and monitor at edge k, and window holds
    the counter's window_done (bit 10) and window_count after it.
    """

    n: int
    phase_error_ps: np.ndarray
    frequency_ghz: np.ndarray
    temperature_c: np.ndarray
    range_code: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray
    p: np.ndarray
    integrator: np.ndarray
    locked: np.ndarray
    lost: np.ndarray
    alarm: np.ndarray
    state: np.ndarray
    early: np.ndarray
    gray: np.ndarray
    drive: np.ndarray
    window: np.ndarray
    release: np.ndarray
    threshold: int

    @property
    def cycles(self):
        return self.phase_error_ps.size

    def first_lock(self):
        """Return the first edge after which the lock flag is high, None if never."""
        found = np.flatnonzero(self.locked)
        return int(found[0]) if found.size else None

    def wrapped_error_ps(self):
        """Return the phase error against the nearest fb edge."""
        error = self.phase_error_ps
        return error - REFERENCE_PERIOD_PS * np.round(error / REFERENCE_PERIOD_PS)

    def slips(self, start=0):
        """Return the cycle slips from an edge on: changes of the fb edge nearest each reference edge."""
        pairing = np.round(self.phase_error_ps[start:] / REFERENCE_PERIOD_PS)
        release = self.release[start:]
        valid = np.isfinite(pairing)
        same = valid[1:] & valid[:-1] & (release[1:] == release[:-1])
        return int(np.count_nonzero(same & (pairing[1:] != pairing[:-1])))

    def unlocks(self, start=0):
        """Return the falls of the lock flag from an edge on."""
        locked = self.locked[start:].astype(int)
        return int(np.count_nonzero(np.diff(locked) < 0))

    def alarms(self, start=0):
        """Return the rises of the alarm from an edge on."""
        alarm = self.alarm[start:].astype(int)
        return int(np.count_nonzero(np.diff(alarm) > 0) + (alarm[0] if alarm.size else 0))


class System:
    """Plant and timbre_ctrl's model in a closed loop, one reference edge a step.

    Each step clocks the prescaler domain (Dither) with update k - 1's
    toggle and word on every count up to edge k's sample, samples edge k,
    clocks the reference domain (Control), drives p from edge k's decision
    and the track flag, clocks update k - 1's word on the counts up to
    t(k) + handover_ps (Delays.handover_ps), which so see edge k's p when it
    comes first, hands update k's hold and codes to the plant, and clocks
    update k's word on the counts up to edge k + 1. Each count's fine code
    goes to the plant. A step of the DCO's frequency at edge k comes after
    the counts before edge k. The run starts with the logic in reset and
    the DCO at its reset codes. At N = 12 the control register is written
    in the first cycle out of reset, which restarts the sequence as a change
    of N does.
    """

    def __init__(self, table, delays, n=16, temperature_c=25.0, dco_phase=0.0):
        if n not in (12, 16):
            raise ValueError(f"N must be 12 or 16: {n}")
        self.n = n
        self.plant = Plant(table, delays, TemperatureProfile(temperature_c), dco_phase=dco_phase)
        self.control = Control()
        self.dither = Dither()
        self.k = 0
        self.cpu_s = 0.0

        # Pass over the counts of a dither that stands still, which change nothing
        self.skip_still = True

        # Keep edge 0, which the logic sees in reset, so entry k is edge k
        self.early, code = self.plant.sample(0)
        plant, output = self.plant, self.control.output()

        # Keep the word of the last update, which the prescaler domain takes up to the next hand-over
        self.word = (self.control.reset_n, output.handover, output.base, output.fraction, output.clear)
        first = {"phase_error_ps": math.nan,
                 "frequency_ghz": plant.mean_frequency_ghz(0.0, plant.reference_period_ps),
                 "temperature_c": plant.temperature, "range_code": output.r, "coarse": output.c,
                 "fine": plant.sample_fine, "p": 0, "integrator": self.control.filter.integrator, "locked": 0,
                 "lost": 0, "alarm": 0, "state": int(output.state), "early": self.early, "gray": code, "drive": 0,
                 "window": 0, "release": -1}
        self.columns = {name: [value] for name, value in first.items()}

    def copy(self):
        """Return an independent copy that shares the table."""
        twin = copy.copy(self)
        twin.plant = self.plant.copy()
        twin.control = copy.deepcopy(self.control)
        twin.dither = copy.copy(self.dither)
        twin.columns = {name: list(values) for name, values in self.columns.items()}
        return twin

    def run(self, cycles, stop_at_lock=False, stop_at_alarm=False, step=None):
        """Run up to `cycles` more reference edges; return the edge it stopped at, if it did.

        step = (edge, fraction) scales the DCO's frequency by 1 + fraction
        from that edge on.
        """
        step_edge, step_fraction = step if step else (None, 0.0)
        if step and not self.k < step_edge <= self.k + cycles:
            raise ValueError(f"a step at edge {step_edge} lies outside edges {self.k + 1} to {self.k + cycles}")
        started = time.process_time()
        plant, control, dither = self.plant, self.control, self.dither
        sample, apply, set_p, clock = plant.sample, plant.apply, plant.set_p, control.clock
        skip_counts, clock_counts, dither_edge = plant.skip_counts, plant.clock_counts, dither.edge
        skip_still = self.skip_still
        period = plant.reference_period_ps
        handover_ps = plant.delays.handover_ps

        # Clock the last update's counts up to the sample, or to the hand-over when that comes first
        sample_ps = min(max(plant.delays.detector_offset_ps, 0.0), handover_ps)

        def count(before, word):
            """Clock the prescaler domain on every count before a time with one update's word."""
            reset_n, handover, base, fraction, clear = word
            if not reset_n:
                dither.reset()
                skip_counts(before)

            # A dither that has taken its word and holds no fraction stands still, so its counts are skipped
            elif skip_still and dither.sync1 == dither.sync2 == handover and not dither.fraction:
                skip_counts(before)
            else:
                clock_counts(before, dither_edge, handover, base, fraction, clear)

        # Only rst_n replaces the logic's blocks, and these runs never assert it
        sequencer, registers = control.sequencer, control.registers
        columns = self.columns
        (phase_error, frequency, temperature, range_codes, coarses, fines, ps, integrators, lockeds, losts,
         alarms, states, earlies, grays, drives, windows, releases) = (columns[name] for name in columns)
        early, word = self.early, self.word
        stopped = None

        for k in range(self.k + 1, self.k + 1 + cycles):
            edge_ps = k * period

            # Step the DCO at the edge, once every count before it is clocked
            if k == step_edge:
                plant.step_frequency(k, step_fraction)

            # Clock the last update's counts up to the sample, then sample at the reference edge
            if sample_ps > 0.0:
                count(edge_ps + sample_ps, word)
            next_early, code = sample(k)
            fine = plant.sample_fine

            # Write N = 12 once the reset is released
            if self.n == 12 and registers.n16 and control.reset_n and not control.bus.write_enable:
                control.write(CONTROL, N12_CONTROL)

            # Note the counter and monitor inputs, then clock the reference domain
            state = sequencer.state
            if control.reset_n:
                drive = (RESET_N | sequencer.counter_clear * CLEAR | sequencer.gate_start * GATE_START
                         | sequencer.track * WINDOW_ENABLE | control.monitor_arm * ARM
                         | bool(control.monitor_disarm) * DISARM | sequencer.div_sel * N16)
            else:
                drive = 0
            output = clock(early, code)
            p = int(output.track and not next_early)
            set_p(k, p)

            # Clock the rest of the last update's counts, which see this edge's p
            if handover_ps > sample_ps:
                count(edge_ps + handover_ps, word)

            # Hold or release the dividers and send the codes
            apply(k, output.r, output.c, hold_n=output.hold_n, n16=output.div_sel)

            # Clock this update's counts up to the next edge
            word = (control.reset_n, output.handover, output.base, output.fraction, output.clear)
            count(edge_ps + period, word)

            # Record the edge
            phase_error.append(plant.phase_error_ps if state == State.TRACK else math.nan)
            frequency.append(plant.mean_frequency_ghz(edge_ps, edge_ps + period))
            temperature.append(plant.temperature)
            range_codes.append(output.r)
            coarses.append(output.c)
            fines.append(fine)
            ps.append(p)
            integrators.append(control.filter.integrator)
            lockeds.append(output.locked)
            losts.append(control.lock_detector.lost)
            alarms.append(output.alarm)
            states.append(int(output.state))
            earlies.append(next_early)
            grays.append(code)
            drives.append(drive)
            counted = control.counter.output
            windows.append(counted.window_count | counted.window_done << 10)
            releases.append(plant.release_cycle if plant.release_cycle is not None else -1)
            early = next_early
            self.k = k
            if (stop_at_lock and output.locked) or (stop_at_alarm and output.alarm):
                stopped = k
                break

        self.word = word
        self.early = early
        self.cpu_s += time.process_time() - started
        return stopped

    def record(self):
        columns = {name: np.asarray(values, dtype=float if name in ("phase_error_ps", "frequency_ghz",
                                                                    "temperature_c") else np.int64)
                   for name, values in self.columns.items()}
        return Record(n=self.n, threshold=self.control.registers.threshold, **columns)


@dataclass(frozen=True)
class ColdStart:
    n: int
    dco_phase: float
    lock_cycles: int
    release_cycle: int
    release_phase: float
    coarse: int
    range_code: int
    fine_preset: int
    cpu_s: float


def cold_start(table, delays, n, temperature_c, dco_phase, limit=LOCK_LIMIT):
    """Run from reset to the lock flag and return the system stopped there."""
    system = System(table, delays, n=n, temperature_c=temperature_c, dco_phase=dco_phase)
    locked = system.run(limit, stop_at_lock=True)
    return system, locked


def cold_starts(table, delays, temperature_c, phases=DCO_PHASES, log=print):
    """Return the cold start of each N and DCO phase at reset."""
    results = []
    for n in (12, 16):
        for phase in phases:
            system, locked = cold_start(table, delays, n, temperature_c, phase)
            plant = system.plant
            result = ColdStart(n=n, dco_phase=phase, lock_cycles=locked, release_cycle=plant.release_cycle,
                               release_phase=plant.release_phase, coarse=plant.codes[1],
                               range_code=plant.codes[0], fine_preset=system.control.sequencer.fine_preset,
                               cpu_s=system.cpu_s)
            log(f"  cold start N = {n}, DCO phase {phase:.1f} at reset: release at edge {result.release_cycle} "
                f"(first DCO edge {result.release_phase:.2f} periods after), range {result.range_code} "
                f"coarse {result.coarse}, lock flag at edge {'never' if locked is None else locked}")
            results.append(result)
    return results


@dataclass
class Ramp:
    n: int
    start_c: float
    end_c: float
    lock_cycle: int
    slips: int
    unlocks: int
    alarms: int
    coarse_span: tuple
    cpu_s: float
    record: Record
    range_code: int = None
    start_coarse: int = None
    coarse_limit: int = 0


def ramp(table, delays, n, start_c, end_c, cycles=RAMP_CYCLES, tail=RAMP_TAIL_CYCLES, dco_phase=0.0,
         lock_limit=LOCK_LIMIT):
    """Lock at start_c from reset, then ramp linearly to end_c over `cycles` reference cycles."""
    system, locked = cold_start(table, delays, n, start_c, dco_phase, lock_limit)

    # Count a start that never locks as one loss of lock
    # The ramp can't run from there, and the loop held no lock at the
    # starting temperature, which the ramp rows must not pass.
    if locked is None:
        record = system.record()
        return Ramp(n=n, start_c=start_c, end_c=end_c, lock_cycle=None, slips=0, unlocks=1, alarms=0,
                    coarse_span=(int(record.coarse.min()), int(record.coarse.max())), cpu_s=system.cpu_s,
                    record=record)
    start_ps = (locked + 1) * REFERENCE_PERIOD_PS
    system.plant.profile = TemperatureProfile.ramp(start_c, end_c, start_ps, cycles * REFERENCE_PERIOD_PS)
    system.run(cycles + tail)
    record = system.record()
    after = locked
    coarse = record.coarse[after:]
    return Ramp(n=n, start_c=start_c, end_c=end_c, lock_cycle=locked, slips=record.slips(after),
                unlocks=record.unlocks(after), alarms=record.alarms(after),
                coarse_span=(int(coarse.min()), int(coarse.max())), cpu_s=system.cpu_s, record=record,
                range_code=int(record.range_code[after]), start_coarse=int(coarse[0]),
                coarse_limit=system.control.drift.limit)


@dataclass
class MonitorCase:
    n: int
    fraction: float
    onset: int
    alarm_cycle: int
    latency: int
    record: Record


def monitor_cases(table, delays, n, temperature_c, fraction=MONITOR_STEP, onsets=MONITOR_ONSETS,
                  spread=MONITOR_SPREAD, limit=MONITOR_LIMIT, settle=2 * MONITOR_SPREAD, log=print):
    """Step the DCO by each sign of `fraction` at onsets spread over a window, from lock.

    The loop locks from reset, runs `settle` more cycles, and then the DCO's
    frequency steps at edge onset. Latency counts edges from the onset to
    the first edge after which the alarm is high, None when it stays low for
    `limit` edges.
    """
    system, locked = cold_start(table, delays, n, temperature_c, 0.0)
    if locked is None:
        raise ClosedLoopError(f"N = {n} never locked, so the monitor cases can't run")
    system.run(settle)
    base = system.k + 1
    cases = []
    for sign in (1, -1):
        latencies = []
        for index in range(onsets):
            onset = base + (index * spread) // onsets
            branch = system.copy()
            branch.run(onset - base)
            branch.run(limit, stop_at_alarm=True, step=(onset, sign * fraction))
            record = branch.record()
            raised = np.flatnonzero(record.alarm[onset:])
            latency = int(raised[0]) if raised.size else None
            latencies.append(latency)
            cases.append(MonitorCase(n=n, fraction=sign * fraction, onset=onset,
                                     alarm_cycle=None if latency is None else onset + latency,
                                     latency=latency, record=record))
        missed = latencies.count(None)
        found = [latency for latency in latencies if latency is not None]
        log(f"  monitor N = {n}, DCO {sign * fraction:+.0%} at {onsets} onsets from edge {base}: alarm after "
            f"{min(found) if found else '-'} to {max(found) if found else '-'} cycles"
            + (f", never within {limit} cycles at {missed} onsets" if missed else ""))
    return cases


def worst(values):
    """Return the largest value, or infinity when any is None."""
    values = list(values)
    if not values:
        raise ValueError("no values to take the worst of")
    return math.inf if any(value is None for value in values) else max(values)
