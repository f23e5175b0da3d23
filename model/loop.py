"""Bang-bang loop, edge by edge"""

import math
from bisect import bisect_right
from collections import deque
from dataclasses import dataclass, field, replace

import numpy as np

from .settling import settle_cycle

from .dco import Dco, DcoTable, linear_table
from .filter import FINE_MAX, Dither, FilterOutput, Gains, LoopFilter

REFERENCE_PERIOD_PS = 4000.0
PRESCALE = 4


@dataclass(frozen=True)
class Reference:
    """Reference edges with optional phase modulation or frequency step."""

    period_ps: float = REFERENCE_PERIOD_PS
    modulation_ps: float = 0.0
    modulation_mhz: float = 0.0
    step: float = 0.0
    step_cycle: int = 0

    def edges(self, cycles):
        """Return the times of rising edges 0 to cycles, in ps."""
        periods = np.full(cycles, self.period_ps)
        periods[self.step_cycle:] = self.period_ps / (1.0 + self.step)
        times = np.concatenate(([0.0], np.cumsum(periods)))
        if self.modulation_ps:
            times = times + self.modulation_ps * np.sin(2 * math.pi * self.modulation_mhz * 1e-6 * times)
        return times


@dataclass(frozen=True)
class LoopParameters:
    """Plain parameters of the loop, in ps where timed. Block benches supply measured ones."""

    table: DcoTable
    n: int = 16
    range_code: int = 0
    coarse: int = 32
    fine_preset: int = 16
    gains: Gains = field(default_factory=Gains)
    reference: Reference = field(default_factory=Reference)

    # Release and divider delays add to the lock run's 100 ps start
    release_delay_ps: float = 40.0
    divider_delay_ps: float = 60.0
    detector_offset_ps: float = 0.0
    code_delay_ps: float = 150.0
    dco_phase: float = 0.0
    cycles: int = 1000

    # Hand-over to the prescaler domain, its fine code's delay and p's delay
    handover_ps: float = 0.0
    dither_delay_ps: float = 150.0
    p_delay_ps: float = 150.0

    def __post_init__(self):
        """Refuse delays the loop's order cannot place.

        The loop clocks the last update's counts up to the sample, sets p,
        then clocks the rest of them up to the hand-over, so the hand-over
        may fall before or after the p delay. p must follow the sample that
        decides it, the hand-over must come before the next edge's sample
        (the loop ends an update's counts there), and an update's fine codes
        must follow the sample of the edge that formed it, since its counts
        after the hand-over are clocked once that sample is taken.
        """
        # The p bank cannot move before the detector samples
        if not self.p_delay_ps > max(self.detector_offset_ps, 0.0):
            raise ValueError(f"p_delay_ps ({self.p_delay_ps}) must exceed the detector offset "
                             f"({self.detector_offset_ps}) and 0")

        # An update's counts must end before the next edge's sample
        if not 0.0 <= self.handover_ps < self.reference.period_ps + min(self.detector_offset_ps, 0.0):
            raise ValueError(f"handover_ps ({self.handover_ps}) must lie from 0 to below the next edge's sample")

        # An update's fine codes must follow the sample of the edge that formed it
        if not (self.dither_delay_ps > 0 and self.handover_ps + self.dither_delay_ps > self.detector_offset_ps):
            raise ValueError(f"dither_delay_ps ({self.dither_delay_ps}) must be positive and bring a count's fine "
                             "code after the detector's sample")


@dataclass(frozen=True)
class LoopState:
    """The loop at one instant of reference cycle `cycle`, to start a run from.

    time_ps lies after the cycle's decision has reached the DCO as p and
    the last update's counts have been clocked, and before the next edge's
    sample or hand-over (from the edge plus the larger of p_delay_ps and
    handover_ps to the next edge plus the smaller of the detector offset,
    0 when negative, and handover_ps). output holds the filter's
    registers after the cycle's update, filter_cycle the updates since the
    release (the gear logic's count), early the decision of the cycle.
    The dither's fields are timbre_dither's registers after the last
    prescaler count before time_ps, and count the prescaler counts so far
    (count c falls on DCO phase PRESCALE * c). fine and p are the codes at
    the DCO, pending the fine changes on their way to it as (time, code).
    The DCO's history is its piecewise linear phase up to time_ps: segment
    starts, phases at them and periods, the last one running at the codes
    at the DCO. sample_fine is the fine code at the DCO at the cycle's
    sample, for the record (fine when None).
    """

    cycle: int
    time_ps: float
    output: FilterOutput
    filter_cycle: int
    early: int
    dither_sync1: int
    dither_sync2: int
    dither_base: int
    dither_fraction: int
    dither_accumulator: int
    dither_fine: int
    count: int
    fine: int
    p: int
    dco_starts: tuple
    dco_phases: tuple
    dco_periods: tuple
    pending: tuple = ()
    sample_fine: int = None


@dataclass
class LoopRecord:
    """Per reference cycle record of one run.

    fine is the fine code at the DCO at each edge's sample, and p the p of
    each edge's decision. A run started from a state holds the cycles from
    the state's cycle (first_cycle) on, and a run asked to capture one holds
    it in state.
    """

    reference_ps: np.ndarray
    feedback_ps: np.ndarray
    phase_error_ps: np.ndarray
    early: np.ndarray
    fine: np.ndarray
    p: np.ndarray
    integrator: np.ndarray
    gear: np.ndarray
    frequency_ghz: np.ndarray
    slips: int
    dco: Dco = None
    first_cycle: int = 0
    state: LoopState = None

    @property
    def fine_integer(self):
        return self.integrator >> 6

    def dco_edges(self, first, last):
        """Return the rising DCO edges between reference edges `first` and `last`, in ps.

        The record keeps no edge after its last cycle's, so a `last` of the
        record's length stops at that edge.
        """
        if self.dco is None:
            raise ValueError("the record holds no DCO")
        if not 0 <= first < last <= self.reference_ps.size:
            raise ValueError(f"cycles {first} to {last} lie outside the record's {self.reference_ps.size}")
        end = self.reference_ps[last] if last < self.reference_ps.size else self.reference_ps[-1]
        start = math.ceil(self.dco.phase(self.reference_ps[first]))
        stop = math.floor(self.dco.phase(end))
        return self.dco.times(np.arange(start, stop + 1, dtype=float))


@dataclass(frozen=True)
class Divider:
    """Divide-by-N with 50% duty, released from its held state.

    The held divider stays low. Its first rising edge comes N DCO periods
    after the first DCO edge that follows the release, then one every N.
    """

    n: int
    delay_ps: float

    def high(self, dco, time):
        """Return the output level at a time."""
        phase = dco.phase(time - self.delay_ps)
        return phase >= self.n and (phase % self.n) < self.n / 2

    def edges(self, dco, until):
        """Return the rising output edges up to a time."""
        count = int(dco.phase(until - self.delay_ps) // self.n) + 1
        return dco.times(self.n * np.arange(1, count + 1, dtype=float)) + self.delay_ps


@dataclass(frozen=True)
class Detector:
    """Bang-bang detector sampling the divider output on the reference edge.

    A positive offset moves the sampling instant later, so the loop locks
    with the feedback edge that much after the reference edge.
    """

    offset_ps: float

    def early(self, divider, dco, reference_time):
        return int(divider.high(dco, reference_time + self.offset_ps))


class Codes:
    """The fine and p codes at the DCO, changed in time order.

    The prescaler counts on every fourth DCO edge from the release (DCO
    phase 0, 4, 8, ...). Each count clocks the dither (filter.Dither) with
    the toggle and word that the hand-over rule gives it, and its fine code
    reaches the DCO dither_delay_ps after the count's DCO edge. p of edge k's
    decision reaches the DCO p_delay_ps after edge k. The dither starts with
    the preset word taken, as the hold leaves it.
    """

    def __init__(self, parameters, dco, preset):
        self.dco = dco
        self.dither_delay_ps = parameters.dither_delay_ps
        self.count = 0
        self.fine = self.pending_fine = preset.base_code
        self.p = self.pending_p = 0

        # Take the preset word as the hold does
        dither = self.dither = Dither()
        dither.sync1 = dither.sync2 = preset.handover
        dither.base, dither.fraction, dither.accumulator, dither.fine = preset.base, 0, 0, preset.base_code
        self.fine_times, self.fine_values = deque(), deque()
        self.p_time, self.p_value = math.inf, 0

    def restore(self, state):
        """Take the dither, the prescaler count and the codes of a state."""
        dither = self.dither
        dither.sync1, dither.sync2 = state.dither_sync1, state.dither_sync2
        dither.base, dither.fraction = state.dither_base, state.dither_fraction
        dither.accumulator, dither.fine = state.dither_accumulator, state.dither_fine
        self.count = state.count
        self.fine, self.pending_fine = state.fine, state.dither_fine
        self.p = self.pending_p = state.p
        self.fine_times = deque(time for time, _ in state.pending)
        self.fine_values = deque(code for _, code in state.pending)
        self.p_time, self.p_value = math.inf, state.p

    def apply_until(self, time):
        """Apply every change that reaches the DCO at or before a time."""
        fine_times, dco = self.fine_times, self.dco
        while True:
            first = fine_times[0] if fine_times else math.inf
            if self.p_time < first:
                first = self.p_time
            if first > time or first == math.inf:
                return
            if self.p_time == first:
                self.p, self.p_time = self.p_value, math.inf
            else:
                fine_times.popleft()
                self.fine = self.fine_values.popleft()
            dco.change(first, self.fine, self.p)

    def set_p(self, time, p):
        """Take p at a time."""
        if p == self.pending_p:
            return

        # Apply only a p still on its way, since every change after it may come before the new p
        if self.p_time != math.inf:
            self.apply_until(self.p_time)
        self.p_time, self.p_value = time, p
        self.pending_p = p

    def count_until(self, before, output):
        """Clock the dither on every prescaler count before a time, with one update's toggle and word."""
        dco, fine_times = self.dco, self.fine_times
        starts, phases, periods = dco.starts, dco.phases, dco.periods
        word = (output.handover, output.base, output.fraction, output.clear)
        while True:
            target = PRESCALE * self.count
            i = max(bisect_right(phases, target) - 1, 0)
            edge = starts[i] + (target - phases[i]) * periods[i]
            first = fine_times[0] if fine_times else math.inf
            if self.p_time < first:
                first = self.p_time
            if first < edge and first < before:
                self.apply_until(first)
                continue
            if edge >= before:
                return
            self.count += 1
            fine = self.dither.edge(*word)
            if fine != self.pending_fine:
                fine_times.append(edge + self.dither_delay_ps)
                self.fine_values.append(fine)
                self.pending_fine = fine


def simulate(parameters, start=None, capture=None):
    """Run the loop from the released state, or from a state, and return its record.

    Edge k clocks the filter with edge k - 1's decision. The dither runs on
    every prescaler count up to edge k's sample with update k - 1's word,
    the detector takes edge k's decision, p follows that decision from edge
    k plus p_delay_ps, the dither runs update k - 1's word on the counts up
    to edge k plus handover_ps, which so see edge k's p when it comes
    first, and then update k's word on the counts up to edge k + 1. fine
    holds the fine code at the DCO at edge k's sample, p the p of edge k's
    decision.

    start is a LoopState: the run goes on from its instant with the same
    reference. capture is a (cycle, time_ps) at which the record keeps the
    loop's state, the instant lying as LoopState describes.
    """
    cycles = parameters.cycles
    reference = parameters.reference.edges(cycles)
    dco = Dco(parameters.table, parameters.range_code, parameters.coarse)
    divider = Divider(parameters.n, parameters.divider_delay_ps)
    detector = Detector(parameters.detector_offset_ps)
    loop_filter = LoopFilter(parameters.gains, parameters.fine_preset)
    if start is not None:
        check_instant(parameters, reference, start.cycle, start.time_ps)
    if capture is not None:
        check_instant(parameters, reference, *capture)
        if start is not None and capture[0] < start.cycle:
            raise ValueError("the capture must come after the start")

    # Run the DCO at the preset codes through the release
    preset = loop_filter.output
    held_period = dco.period(preset.base_code, 0)
    first_edge = reference[0] + parameters.release_delay_ps + parameters.dco_phase * held_period
    dco.start(reference[0], -(first_edge - reference[0]) / held_period, preset.base_code, 0)
    codes = Codes(parameters, dco, preset)
    first = 0
    output = preset

    # Or take the state's DCO, filter, dither and codes
    if start is not None:
        first = start.cycle
        dco.starts, dco.phases, dco.periods = list(start.dco_starts), list(start.dco_phases), list(start.dco_periods)
        if not dco.starts or dco.starts[-1] > start.time_ps:
            raise ValueError("the state's DCO history must end at or before its instant")
        loop_filter.integrator, loop_filter.cycle = start.output.integrator, start.filter_cycle
        loop_filter.output = output = start.output
        codes.restore(start)

    early = np.zeros(cycles, dtype=int)
    fine = np.zeros(cycles, dtype=int)
    p = np.zeros(cycles, dtype=int)
    integrator = np.zeros(cycles, dtype=int)
    gear = np.zeros(cycles, dtype=int)
    state = None

    # Clock the last update's counts up to the sample, or to the hand-over when that comes first
    handover = parameters.handover_ps
    sample = min(max(parameters.detector_offset_ps, 0.0), handover)
    last = output

    for k in range(first, cycles):
        if start is not None and k == first:
            # Take the started cycle's decision and codes from the state
            early[k], p[k] = start.early, start.p
            fine[k] = start.fine if start.sample_fine is None else start.sample_fine
        else:
            # Take the decision of the cycle before
            if k >= 1:
                output = loop_filter.clock(early[k - 1])

            # Clock the last update's counts up to the sample
            if sample > 0.0:
                codes.count_until(reference[k] + sample, last)

            # Decide on this edge, after the changes that reach the DCO before the sample
            codes.apply_until(reference[k] + parameters.detector_offset_ps)
            fine[k] = codes.fine
            early[k] = detector.early(divider, dco, reference[k])

            # Drive p from this decision
            p[k] = 0 if early[k] else 1
            codes.set_p(reference[k] + parameters.p_delay_ps, p[k])

            # Clock the rest of the last update's counts, which see this edge's p
            if handover > sample:
                codes.count_until(reference[k] + handover, last)

        # Keep the state at the instant asked
        if capture is not None and k == capture[0]:
            codes.count_until(capture[1], output)
            state = loop_state(k, capture[1], output, loop_filter.cycle, early[k], fine[k], codes)

        # Dither up to the next edge
        codes.count_until(reference[k + 1], output)
        last = output
        integrator[k], gear[k] = output.integrator, output.gear
    codes.apply_until(reference[-1])

    # Pair each reference edge with its nearest feedback edge
    kept = slice(first, cycles)
    feedback = divider.edges(dco, reference[-1])
    after = np.clip(np.searchsorted(feedback, reference[kept]), 1, feedback.size - 1)
    before = after - 1
    nearest = np.where(reference[kept] - feedback[before] < feedback[after] - reference[kept], before, after)
    phase_error = feedback[nearest] - reference[kept]

    # Count slips as jumps of the pairing
    pairing = nearest - np.arange(first, cycles)
    slips = int(np.count_nonzero(np.diff(pairing[1:])))

    # Average the DCO over each reference cycle
    phase = np.array([dco.phase(time) for time in reference[first:]])
    frequency = np.diff(phase) / np.diff(reference[first:]) * 1e3

    return LoopRecord(reference_ps=reference[kept], feedback_ps=feedback[nearest], phase_error_ps=phase_error,
                      early=early[kept], fine=fine[kept], p=p[kept], integrator=integrator[kept],
                      gear=gear[kept], frequency_ghz=frequency, slips=slips, dco=dco, first_cycle=first,
                      state=state)


def check_instant(parameters, reference, cycle, time_ps):
    """Refuse a state's instant outside its cycle's window (see LoopState)."""
    if not 1 <= cycle < parameters.cycles:
        raise ValueError(f"cycle {cycle} lies outside the run's 1 to {parameters.cycles - 1}")
    low = reference[cycle] + max(parameters.p_delay_ps, parameters.handover_ps)
    high = reference[cycle + 1] + min(max(parameters.detector_offset_ps, 0.0), parameters.handover_ps)
    if not low <= time_ps < high:
        raise ValueError(f"a state of cycle {cycle} must lie from {low:.1f} to below {high:.1f} ps, "
                         f"not at {time_ps:.1f} ps")


def loop_state(cycle, time_ps, output, filter_cycle, early, sample_fine, codes):
    """Return the loop's state from the filter's output and the codes at an instant."""
    dither, dco = codes.dither, codes.dco
    return LoopState(cycle=cycle, time_ps=time_ps, output=output, filter_cycle=filter_cycle, early=int(early),
                     dither_sync1=dither.sync1, dither_sync2=dither.sync2, dither_base=dither.base,
                     dither_fraction=dither.fraction, dither_accumulator=dither.accumulator,
                     dither_fine=dither.fine, count=codes.count, fine=codes.fine, p=codes.p,
                     dco_starts=tuple(dco.starts), dco_phases=tuple(dco.phases), dco_periods=tuple(dco.periods),
                     pending=tuple(zip(codes.fine_times, codes.fine_values)), sample_fine=int(sample_fine))


def finder_case(n, frequency_error=0.0, gains=None, **changes):
    """Return parameters for a start from the finder's codes with a given error.

    The DCO at the preset codes runs frequency_error above the target
    (negative is slow), on a synthetic linear table.
    """
    target_ghz = n * 1e3 / REFERENCE_PERIOD_PS
    table = linear_table(target_ghz * (1.0 + frequency_error))
    parameters = LoopParameters(table=table, n=n, gains=gains or Gains())
    return replace(parameters, **changes)


def lock_code(parameters):
    """Return the fine code, with fraction, at which the DCO meets the target."""
    table, range_code, coarse = parameters.table, parameters.range_code, parameters.coarse
    target = parameters.reference.period_ps / parameters.n
    low, high = 0.0, float(FINE_MAX)
    if not table.period(range_code, coarse, high) <= target <= table.period(range_code, coarse, low):
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if table.period(range_code, coarse, middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@dataclass
class StepResponse:
    """Per reference cycle response to a reference frequency step."""

    cycle: np.ndarray
    frequency_ghz: np.ndarray
    phase_error_ps: np.ndarray
    fine: np.ndarray
    slips: int


def step_response(parameters, step=0.005, lock_cycles=1000, cycles=1000, before=50):
    """Return the response to a reference frequency step applied in lock.

    The loop starts from the released state at the parameters' codes, locks
    for lock_cycles, then the reference frequency rises by `step` (a fraction).
    Cycle 0 of the result is the first shortened reference period.
    """
    if not 0 < before <= lock_cycles:
        raise ValueError("the record before the step must lie inside the lock stretch")
    reference = replace(parameters.reference, step=step, step_cycle=lock_cycles)
    record = simulate(replace(parameters, reference=reference, cycles=lock_cycles + cycles))

    # Check lock before the step
    settled = settle_cycle(record.phase_error_ps[:lock_cycles], record.fine_integer[:lock_cycles])
    if settled is None:
        raise RuntimeError(f"the loop did not lock within {lock_cycles} cycles before the step")

    kept = slice(lock_cycles - before, lock_cycles + cycles)
    return StepResponse(cycle=np.arange(-before, cycles), frequency_ghz=record.frequency_ghz[kept],
                        phase_error_ps=record.phase_error_ps[kept], fine=record.fine[kept],
                        slips=record.slips)
