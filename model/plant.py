"""Loop plant on measured tables"""

import math
from dataclasses import dataclass

from .counter import binary_to_gray, gray_to_binary
from .dco import TableError, TemperatureTable
from .loop import REFERENCE_PERIOD_PS

PRESCALE = 4


def gray(count):
    """Return count_fe's reflected Gray code of a count, g0 the least significant bit."""
    return binary_to_gray(count)


def binary(code):
    """Return the count, modulo 16, of a count_fe Gray code."""
    return gray_to_binary(code)


@dataclass(frozen=True)
class Delays:
    """Delays of the analog side, in ps.

    divider_n12_ps and divider_n16_ps run from a DCO edge at the tap to the
    fb edge it makes (tap_buf, prescaler and div34). A positive detector
    offset moves the sampling instant later. The code delay runs from the
    reference edge to new codes at the DCO, the release delay from the
    reference edge to hold_n at the prescaler, less its setup time, and the
    count delay from a DCO edge to the Gray count it moves.
    """

    divider_n12_ps: float = 60.0
    divider_n16_ps: float = 60.0
    detector_offset_ps: float = 0.0
    code_delay_ps: float = 150.0
    release_delay_ps: float = 40.0
    count_delay_ps: float = 30.0

    def __post_init__(self):
        for name, value in self.__dict__.items():
            if not math.isfinite(value):
                raise ValueError(f"delay {name} must be finite: {value!r}")
        if min(self.divider_n12_ps, self.divider_n16_ps, self.release_delay_ps, self.count_delay_ps) < 0:
            raise ValueError("divider, release and count delays must not be negative")

        # Every sample of a cycle must fall before that cycle's code change
        latest = max(self.detector_offset_ps, self.release_delay_ps, 0.0)
        if not latest < self.code_delay_ps < REFERENCE_PERIOD_PS - max(self.divider_n12_ps, self.divider_n16_ps):
            raise ValueError(f"code delay {self.code_delay_ps} ps must follow the detector's sample and the "
                             "release and leave the next cycle's samples after it")

    def divider(self, n):
        return self.divider_n16_ps if n == 16 else self.divider_n12_ps


@dataclass(frozen=True)
class TemperatureProfile:
    """Die temperature against time: constant, or a linear ramp from a start time."""

    start_c: float
    end_c: float = None
    ramp_start_ps: float = 0.0
    ramp_ps: float = 0.0

    def __post_init__(self):
        if self.end_c is not None and not self.ramp_ps > 0:
            raise ValueError("a temperature ramp needs a positive length")

    @classmethod
    def ramp(cls, start_c, end_c, start_ps, length_ps):
        return cls(start_c=start_c, end_c=end_c, ramp_start_ps=start_ps, ramp_ps=length_ps)

    def __call__(self, time_ps):
        if self.end_c is None or time_ps <= self.ramp_start_ps:
            return self.start_c
        fraction = min((time_ps - self.ramp_start_ps) / self.ramp_ps, 1.0)
        return self.start_c + fraction * (self.end_c - self.start_c)


class Plant:
    """DCO, dividers, count_fe and detector, one reference edge at a time.

    The DCO phase counts periods and rises at 1/T between code changes, with
    rising edges at whole values. The dividers are held from reset. Released,
    the prescaler rises on the first DCO edge after the release and on every
    fourth after it, and fb first rises N DCO periods after that edge. Held,
    fb stays high (div34's retiming flop is forced high). count_fe counts the
    prescaler's rising edges and keeps its count through a hold.

    Call sample(k) at reference edge k, then apply(k, ...) with the logic's
    outputs after that edge.
    """

    def __init__(self, table, delays=None, profile=None, dco_phase=0.0, count=0,
                 codes=(0, 32, 16, 0), reference_period_ps=REFERENCE_PERIOD_PS):
        if not isinstance(table, TemperatureTable):
            raise TypeError("the plant needs a TemperatureTable")
        if not 0.0 <= dco_phase < 1.0:
            raise ValueError(f"the DCO phase must lie in [0, 1): {dco_phase}")
        self.table = table
        self.delays = delays or Delays()
        self.profile = profile or TemperatureProfile(25.0)
        self.reference_period_ps = float(reference_period_ps)
        self.frequency_factor = 1.0

        # Held dividers at reset
        self.n = 16
        self.divider_ps = self.delays.divider(16)
        self.anchor = None
        self.release_cycle = None
        self.release_phase = None
        self.base_count = int(count)

        # DCO phase segment: the first edge falls dco_phase periods after time 0
        self.codes = tuple(codes)
        self.segment_time = 0.0
        self.temperature = self.profile(0.0)
        self.period_ps = self.code_period(*self.codes, self.temperature)
        self.segment_phase = -dco_phase

        # Per-cycle figures of the last sample
        self.phase_error_ps = math.nan

    def code_period(self, range_code, coarse, fine, p, temperature):
        """Return the DCO period at codes and a temperature, with any frequency step."""
        table = self.table
        index, weight = table.bracket(temperature)
        periods = table.periods(range_code, coarse, fine, p)
        return table.interpolate(periods, index, weight, (range_code, coarse, fine, p),
                                 temperature) / self.frequency_factor

    def phase(self, time_ps):
        """Return the DCO phase in periods at a time within the present segment."""
        return self.segment_phase + (time_ps - self.segment_time) / self.period_ps

    def count(self, time_ps):
        """Return count_fe's count (not reduced) at a time."""
        if self.anchor is None:
            return self.base_count
        offset = self.phase(time_ps - self.delays.count_delay_ps) - self.anchor
        return self.base_count + (math.floor(offset / PRESCALE) + 1 if offset >= 0 else 0)

    def fb(self, time_ps):
        """Return div34's output level at a time."""
        if self.anchor is None:
            return 1
        offset = self.phase(time_ps - self.divider_ps) - self.anchor
        return 1 if offset < 0 or offset % self.n < 0.5 * self.n else 0

    def sample(self, k):
        """Return the detector's decision and count_fe's Gray code at reference edge k."""
        time = k * self.reference_period_ps
        early = self.fb(time + self.delays.detector_offset_ps)
        code = binary_to_gray(self.count(time))

        # Take the phase error against the fb edge paired with this reference edge
        if self.anchor is not None and k > self.release_cycle:
            lag = (k - self.release_cycle) * self.n - (self.phase(time - self.divider_ps) - self.anchor)
            self.phase_error_ps = lag * self.period_ps
        else:
            self.phase_error_ps = math.nan
        return early, code

    def apply(self, k, range_code, coarse, fine, p, hold_n, n16):
        """Take the logic's outputs after reference edge k."""
        time = k * self.reference_period_ps

        # Hold or release the dividers
        held = self.anchor is None
        if hold_n and held:
            release = time + self.delays.release_delay_ps
            phase = self.phase(release)
            self.anchor = math.floor(phase) + 1
            self.release_phase = self.anchor - phase
            self.release_cycle = k
            self.n = 16 if n16 else 12
            self.divider_ps = self.delays.divider(self.n)
        elif not hold_n and not held:
            self.base_count = self.count(time + self.delays.release_delay_ps + self.delays.count_delay_ps)
            self.anchor = None

        # Change the codes
        change = time + self.delays.code_delay_ps
        temperature = self.profile(change)
        codes = (range_code, coarse, fine, p)
        if codes == self.codes and temperature == self.temperature:
            return
        self.temperature = temperature
        self.codes = codes
        self.segment_phase = self.phase(change)
        self.segment_time = change
        self.period_ps = self.code_period(range_code, coarse, fine, p, self.temperature)

    def step_frequency(self, k, fraction):
        """Scale the DCO's frequency by 1 + fraction from reference edge k on.

        Call it between sample(k) and apply(k).
        """
        time = k * self.reference_period_ps
        if time < self.segment_time:
            raise ValueError("a frequency step must follow the last code change")
        self.segment_phase = self.phase(time)
        self.segment_time = time
        self.frequency_factor = 1.0 + fraction
        self.period_ps = self.code_period(*self.codes, self.temperature)

    @property
    def frequency_ghz(self):
        return 1e3 / self.period_ps


__all__ = ["Delays", "Plant", "TableError", "TemperatureProfile", "binary", "gray"]
