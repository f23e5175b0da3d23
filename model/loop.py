"""Bang-bang loop, edge by edge"""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from .settling import settle_cycle

from .dco import Dco, DcoTable, linear_table
from .filter import FINE_MAX, Gains, LoopFilter

REFERENCE_PERIOD_PS = 4000.0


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

    @property
    def fine_integer(self):
        return self.integrator >> 6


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


def simulate(parameters):
    """Run the loop from the released state and return its record."""
    cycles = parameters.cycles
    reference = parameters.reference.edges(cycles)
    dco = Dco(parameters.table, parameters.range_code, parameters.coarse)
    divider = Divider(parameters.n, parameters.divider_delay_ps)
    detector = Detector(parameters.detector_offset_ps)
    loop_filter = LoopFilter(parameters.gains, parameters.fine_preset)

    # Run the DCO at the preset codes through the release
    preset = loop_filter.output
    held_period = dco.period(preset.fine, preset.p)
    first_edge = reference[0] + parameters.release_delay_ps + parameters.dco_phase * held_period
    dco.start(reference[0], -(first_edge - reference[0]) / held_period, preset.fine, preset.p)

    early = np.zeros(cycles, dtype=int)
    fine = np.zeros(cycles, dtype=int)
    p = np.zeros(cycles, dtype=int)
    integrator = np.zeros(cycles, dtype=int)
    gear = np.zeros(cycles, dtype=int)

    for k in range(cycles):
        # Apply the decision of the cycle before
        output = loop_filter.output
        if k >= 1:
            output = loop_filter.clock(early[k - 1])
            dco.change(reference[k] + parameters.code_delay_ps, output.fine, output.p)

        # Decide on this edge
        early[k] = detector.early(divider, dco, reference[k])
        fine[k], p[k], integrator[k], gear[k] = output.fine, output.p, output.integrator, output.gear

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
                      frequency_ghz=frequency, slips=slips)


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
