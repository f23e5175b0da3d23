"""Bang-bang loop, edge by edge"""

import math
from bisect import bisect_right
from dataclasses import dataclass, field, replace

import numpy as np

from .settling import settle_cycle

from .dco import Dco, DcoTable, linear_table
from .filter import FINE_MAX, FRACTION_BITS, UNIT, Gains, LoopFilter

REFERENCE_PERIOD_PS = 4000.0
PRESCALE = 4

# Clocks of the fine code's dither, and latencies of the proportional path
DITHER_RATES = ("reference", "prescaler")
P_LATENCIES = ("register", "none")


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

    # Dither and proportional options, the present logic by default
    dither_rate: str = "reference"
    p_latency: str = "register"
    dither_delay_ps: float = 150.0
    p_delay_ps: float = 150.0

    def __post_init__(self):
        if self.dither_rate not in DITHER_RATES:
            raise ValueError(f"dither_rate must be one of {', '.join(DITHER_RATES)}: {self.dither_rate!r}")
        if self.p_latency not in P_LATENCIES:
            raise ValueError(f"p_latency must be one of {', '.join(P_LATENCIES)}: {self.p_latency!r}")

        # The p bank cannot move before the detector samples
        if self.p_latency == "none" and not self.p_delay_ps > self.detector_offset_ps:
            raise ValueError(f"p_delay_ps ({self.p_delay_ps}) must exceed the detector offset "
                             f"({self.detector_offset_ps})")
        if self.dither_rate == "prescaler" and not self.dither_delay_ps > 0:
            raise ValueError(f"dither_delay_ps must be positive: {self.dither_delay_ps}")


@dataclass
class LoopRecord:
    """Per reference cycle record of one run."""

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

    At the reference rate the fine code is the filter's, sigma-delta and all.
    At the prescaler rate a first-order sigma-delta adds the integrator's
    fraction on every prescaler count (DCO phase 0, 4, 8, ...) and the fine
    code floor(I / 64) + c + kf s follows each count after dither_delay_ps.
    The integrator is read as it stands at each count.
    """

    def __init__(self, parameters, dco, output):
        self.gains = parameters.gains
        self.prescaled = parameters.dither_rate == "prescaler"
        self.dither_delay_ps = parameters.dither_delay_ps
        self.dco = dco
        self.count = 0
        self.accumulator = 0
        self.carry = 0
        self.take(output)
        self.p = output.p

    def take(self, output):
        """Latch the filter's integrator, its proportional term and its fine code."""
        self.integrator = output.integrator
        self.proportional = self.gains.kf[output.gear] * output.sign
        self.filter_fine = output.fine

    @property
    def fine(self):
        if not self.prescaled:
            return self.filter_fine
        fine = (self.integrator >> FRACTION_BITS) + self.carry + self.proportional
        return min(max(fine, 0), FINE_MAX)

    def edge_time(self, phase):
        """Return when the DCO reaches a phase, on the changes made so far."""
        dco = self.dco
        i = max(bisect_right(dco.phases, phase) - 1, 0)
        return dco.starts[i] + (phase - dco.phases[i]) * dco.periods[i]

    def dither_until(self, time):
        """Apply every prescaler count's fine code that reaches the DCO before a time."""
        while self.prescaled:
            arrival = self.edge_time(PRESCALE * self.count) + self.dither_delay_ps
            if arrival >= time:
                return

            # Accumulate the fraction on this count
            total = self.accumulator + (self.integrator & (UNIT - 1))
            self.carry = total >> FRACTION_BITS
            self.accumulator = total & (UNIT - 1)
            self.count += 1
            self.dco.change(arrival, self.fine, self.p)

    def apply(self, time, output=None, p=None):
        """Change the filter's codes, p or both at a time."""
        self.dither_until(time)
        if output is not None:
            self.take(output)
        if p is not None:
            self.p = p
        self.dco.change(time, self.fine, self.p)


def simulate(parameters):
    """Run the loop from the released state and return its record.

    With p_latency "register" p follows the filter's register, set from the
    decision of edge k at edge k + 1 plus code_delay_ps. With "none" the
    decision of edge k drives p itself from edge k plus p_delay_ps.
    """
    cycles = parameters.cycles
    reference = parameters.reference.edges(cycles)
    dco = Dco(parameters.table, parameters.range_code, parameters.coarse)
    divider = Divider(parameters.n, parameters.divider_delay_ps)
    detector = Detector(parameters.detector_offset_ps)
    loop_filter = LoopFilter(parameters.gains, parameters.fine_preset)
    direct_p = parameters.p_latency == "none"

    # Run the DCO at the preset codes through the release
    preset = loop_filter.output
    held_period = dco.period(preset.fine, preset.p)
    first_edge = reference[0] + parameters.release_delay_ps + parameters.dco_phase * held_period
    dco.start(reference[0], -(first_edge - reference[0]) / held_period, preset.fine, preset.p)
    codes = Codes(parameters, dco, preset)

    early = np.zeros(cycles, dtype=int)
    fine = np.zeros(cycles, dtype=int)
    p = np.zeros(cycles, dtype=int)
    integrator = np.zeros(cycles, dtype=int)
    gear = np.zeros(cycles, dtype=int)

    for k in range(cycles):
        # Take the decision of the cycle before
        output = loop_filter.output
        changes = []
        if k >= 1:
            output = loop_filter.clock(early[k - 1])
            changes.append((reference[k] + parameters.code_delay_ps, output, None if direct_p else output.p))

        # Decide on this edge, after the changes that reach the DCO before the divider's sample
        sample = reference[k] + parameters.detector_offset_ps - parameters.divider_delay_ps
        for change in changes:
            if change[0] < sample:
                codes.apply(*change)
        codes.dither_until(sample)
        early[k] = detector.early(divider, dco, reference[k])

        # Drive p from this decision, then apply the rest in time order
        later = [change for change in changes if change[0] >= sample]
        if direct_p:
            later.append((reference[k] + parameters.p_delay_ps, None, 0 if early[k] else 1))
        for change in sorted(later, key=lambda change: change[0]):
            codes.apply(*change)
        fine[k], p[k], integrator[k], gear[k] = codes.fine, codes.p, output.integrator, output.gear

    # Pair each reference edge with its nearest feedback edge
    feedback = divider.edges(dco, reference[-1])
    after = np.clip(np.searchsorted(feedback, reference[:-1]), 1, feedback.size - 1)
    before = after - 1
    nearest = np.where(reference[:-1] - feedback[before] < feedback[after] - reference[:-1], before, after)
    phase_error = feedback[nearest] - reference[:-1]

    # Count slips as jumps of the pairing
    pairing = nearest - np.arange(cycles)
    slips = int(np.count_nonzero(np.diff(pairing[1:])))

    # Average the DCO over each reference cycle
    phase = np.array([dco.phase(time) for time in reference])
    frequency = np.diff(phase) / np.diff(reference) * 1e3

    return LoopRecord(reference_ps=reference[:-1], feedback_ps=feedback[nearest], phase_error_ps=phase_error,
                      early=early, fine=fine, p=p, integrator=integrator, gear=gear,
                      frequency_ghz=frequency, slips=slips, dco=dco)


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
