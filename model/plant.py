"""Loop plant on measured tables"""

import math
from collections import deque
from dataclasses import dataclass

from .counter import binary_to_gray, gray_to_binary
from .dco import TableError, TemperatureTable
from .loop import REFERENCE_PERIOD_PS

PRESCALE = 4
NEVER = math.inf

# Segments kept for look-ups back in time, and the count that triggers a trim
SEGMENTS_KEPT = 24
SEGMENTS_TRIM = 96


def gray(count):
    """Return count_fe's reflected Gray code of a count, g0 the least significant bit."""
    return binary_to_gray(count)


def binary(code):
    """Return the count, modulo 16, of a count_fe Gray code."""
    return gray_to_binary(code)


@dataclass(frozen=True)
class Delays:
    """Delays of the analog side and of the logic's outputs, in ps.

    divider_n12_ps and divider_n16_ps run from a DCO edge at the tap to the
    fb edge it makes (tap_buf, prescaler and div34). A positive detector
    offset moves the sampling instant later. The code delay runs from the
    reference edge to new range and coarse codes at the DCO, the release
    delay from the reference edge to hold_n at the prescaler, less its setup
    time, and the count delay from a DCO edge to the Gray count it moves.

    handover_ps places the reference domain's toggle against the prescaler:
    a prescaler count whose DCO edge falls at or after t(k) + handover_ps
    sees the toggle and word of update k, an earlier one those of update
    k - 1. dither_delay_ps runs from a prescaler count's DCO edge to its fine
    code at the DCO, and p_delay_ps from reference edge k to the p of edge
    k's decision at the DCO.

    The closed loop (System.run) clocks update k - 1's counts up to edge k's
    sample, samples, sets edge k's p, clocks the rest of them up to
    t(k) + handover_ps, and only then holds or releases the dividers and
    clocks update k's counts. So the hand-over may fall before or after the
    p delay. These rules guard the hazards that remain:
    - the code delay follows the sample and the release, which read update
      k - 1's codes, and ends before the next cycle's samples
    - the p delay follows the sample that decides it and ends before the
      next cycle's samples
    - the hand-over lies from 0 to the release delay, since update k - 1's
      counts must all be clocked before update k holds or releases the
      dividers (a later hand-over would clock counts that a held prescaler
      does not make)
    - the hand-over plus the dither delay follows the sample and the
      release, since update k's counts are clocked after both and their
      fine codes must not act before them
    """

    divider_n12_ps: float = 60.0
    divider_n16_ps: float = 60.0
    detector_offset_ps: float = 0.0
    code_delay_ps: float = 150.0
    release_delay_ps: float = 40.0
    count_delay_ps: float = 30.0
    handover_ps: float = 0.0
    dither_delay_ps: float = 150.0
    p_delay_ps: float = 150.0

    def __post_init__(self):
        for name, value in self.__dict__.items():
            if not math.isfinite(value):
                raise ValueError(f"delay {name} must be finite: {value!r}")
        if min(self.divider_n12_ps, self.divider_n16_ps, self.release_delay_ps, self.count_delay_ps) < 0:
            raise ValueError("divider, release and count delays must not be negative")

        # Every sample of a cycle must fall before that cycle's code change
        latest = max(self.detector_offset_ps, self.release_delay_ps, 0.0)
        last = REFERENCE_PERIOD_PS - max(self.divider_n12_ps, self.divider_n16_ps)
        if not latest < self.code_delay_ps < last:
            raise ValueError(f"code delay {self.code_delay_ps} ps must follow the detector's sample and the "
                             "release and leave the next cycle's samples after it")
        if not max(self.detector_offset_ps, 0.0) < self.p_delay_ps < last:
            raise ValueError(f"p delay {self.p_delay_ps} ps must follow the detector's sample and leave the next "
                             "cycle's samples after it")

        # The last update's counts must end before its successor holds or releases the dividers
        if not 0.0 <= self.handover_ps <= self.release_delay_ps:
            raise ValueError(f"hand-over {self.handover_ps} ps must lie from 0 to the release delay "
                             f"({self.release_delay_ps} ps)")

        # An update's fine codes must follow the samples and the release of the edge that formed it
        if not (self.dither_delay_ps > 0 and self.handover_ps + self.dither_delay_ps > latest):
            raise ValueError(f"dither delay {self.dither_delay_ps} ps must be positive and bring a count's fine "
                             "code after the detector's sample and the release of the edge it follows")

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
    """DCO, dividers, count_fe and detector, with the logic's code changes in time order.

    The DCO phase counts periods and rises at 1/T between code changes, with
    rising edges at whole values. The dividers are held from reset. Released,
    the prescaler rises on the first DCO edge after the release and on every
    fourth after it, and fb first rises N DCO periods after that edge. Held,
    fb stays high (div34's retiming flop is forced high) and the prescaler
    has no edges. count_fe counts the prescaler's rising edges and keeps its
    count through a hold.

    At reference edge k take every prescaler count before the sample
    (next_count(before) and set_fine(time, fine) with the fine code after
    the count, or clock_counts), call sample(k), then set_p(k, p) with the
    p of edge k's decision, take the counts up to the hand-over, and call
    apply(k, ...) with the reference domain's outputs after that edge.
    Changes wait in time order and take effect when the plant reaches their
    time. The DCO's temperature is taken at each range and coarse change,
    once a reference cycle.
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
        self.counts = 0

        # DCO segments: the first edge falls dco_phase periods after time 0
        self.codes = tuple(int(code) for code in codes)
        self.temperature = self.profile(0.0)
        self.bracket = table.bracket(self.temperature)
        self.periods_at = {}
        self.period_ps = self.code_period(*self.codes, self.temperature)
        self.times = [0.0]
        self.phases = [-dco_phase]
        self.periods = [self.period_ps]

        # Changes waiting for their time, and the codes they leave
        self.code_time, self.code_change = NEVER, None
        self.p_time, self.p_change = NEVER, None
        self.fine_times, self.fine_changes = deque(), deque()
        self.last_codes = self.codes[:2]
        self.last_fine = self.codes[2]
        self.last_p = self.codes[3]

        # Per-cycle figures of the last sample
        self.phase_error_ps = math.nan
        self.sample_fine = self.codes[2]

    def copy(self):
        """Return an independent copy that shares the table and the profile."""
        twin = object.__new__(Plant)
        twin.__dict__.update(self.__dict__)
        twin.periods_at = dict(self.periods_at)
        twin.times, twin.phases, twin.periods = list(self.times), list(self.phases), list(self.periods)
        twin.fine_times, twin.fine_changes = deque(self.fine_times), deque(self.fine_changes)
        return twin

    def code_period(self, range_code, coarse, fine, p, temperature):
        """Return the DCO period at codes and a temperature, with any frequency step."""
        table = self.table
        index, weight = self.bracket if temperature == self.temperature else table.bracket(temperature)
        periods = table.periods(range_code, coarse, fine, p)
        return table.interpolate(periods, index, weight, (range_code, coarse, fine, p),
                                 temperature) / self.frequency_factor

    # DCO phase
    def phase_at(self, time_ps):
        """Return the DCO phase at a time, on the changes applied so far."""
        times = self.times
        i = len(times) - 1
        while times[i] > time_ps and i:
            i -= 1
        return self.phases[i] + (time_ps - times[i]) / self.periods[i]

    def time_of(self, phase):
        """Return the time at which the DCO reaches a phase, on the changes applied so far."""
        phases = self.phases
        i = len(phases) - 1
        while phases[i] > phase and i:
            i -= 1
        return self.times[i] + (phase - phases[i]) * self.periods[i]

    def phase(self, time_ps):
        """Return the DCO phase at a time, after applying every change that waits before it.

        Call it only for times that no change still to come precedes.
        """
        self.advance(time_ps)
        return self.phase_at(time_ps)

    def period_at(self, time_ps):
        """Return the DCO period at a time, on the changes applied so far."""
        times = self.times
        i = len(times) - 1
        while times[i] > time_ps and i:
            i -= 1
        return self.periods[i]

    def change(self, time_ps, codes, temperature):
        """Start a new DCO segment at a time with new codes or a new temperature."""
        if codes == self.codes and temperature == self.temperature:
            return
        if time_ps < self.times[-1]:
            raise ValueError(f"a DCO change at {time_ps:.3f} ps comes before the last one at "
                             f"{self.times[-1]:.3f} ps")
        if temperature != self.temperature:
            self.bracket = self.table.bracket(temperature)
            self.periods_at.clear()
            self.temperature = temperature
        period = self.periods_at.get(codes)
        if period is None:
            period = self.periods_at[codes] = self.code_period(*codes, temperature)
        phase = self.phases[-1] + (time_ps - self.times[-1]) / self.periods[-1]
        self.codes = codes
        self.period_ps = period
        if time_ps == self.times[-1]:
            self.phases[-1], self.periods[-1] = phase, period
            return
        self.times.append(time_ps)
        self.phases.append(phase)
        self.periods.append(period)
        if len(self.times) > SEGMENTS_TRIM:
            del self.times[:-SEGMENTS_KEPT], self.phases[:-SEGMENTS_KEPT], self.periods[:-SEGMENTS_KEPT]

    def next_change(self):
        """Return the time of the earliest change that waits."""
        first = self.code_time if self.code_time < self.p_time else self.p_time
        if self.fine_times and self.fine_times[0] < first:
            return self.fine_times[0]
        return first

    def apply_next(self):
        """Apply the earliest change that waits."""
        range_code, coarse, fine, p = self.codes
        temperature = self.temperature
        fine_time = self.fine_times[0] if self.fine_times else NEVER
        if self.code_time <= self.p_time and self.code_time <= fine_time:
            time = self.code_time
            range_code, coarse, given_fine, given_p = self.code_change
            fine = fine if given_fine is None else given_fine
            p = p if given_p is None else given_p
            temperature = self.profile(time)
            self.code_time, self.code_change = NEVER, None
        elif self.p_time <= fine_time:
            time, p = self.p_time, self.p_change
            self.p_time, self.p_change = NEVER, None
        else:
            self.fine_times.popleft()
            self.step_fine(fine_time, self.fine_changes.popleft())
            return
        self.change(time, (range_code, coarse, fine, p), temperature)

    def step_fine(self, time_ps, fine):
        """Start a new DCO segment at a time with a new fine code, the quick path of change()."""
        codes = self.codes
        if fine == codes[2]:
            return
        codes = (codes[0], codes[1], fine, codes[3])
        times, phases, periods = self.times, self.phases, self.periods
        last = times[-1]
        if time_ps <= last:
            self.change(time_ps, codes, self.temperature)
            return
        period = self.periods_at.get(codes)
        if period is None:
            period = self.periods_at[codes] = self.code_period(*codes, self.temperature)
        phases.append(phases[-1] + (time_ps - last) / periods[-1])
        times.append(time_ps)
        periods.append(period)
        self.codes = codes
        self.period_ps = period
        if len(times) > SEGMENTS_TRIM:
            del times[:-SEGMENTS_KEPT], phases[:-SEGMENTS_KEPT], periods[:-SEGMENTS_KEPT]

    def advance(self, time_ps):
        """Apply, in time order, every change that waits at or before a time."""
        while self.next_change() <= time_ps:
            self.apply_next()

    # Dividers and detector
    def count(self, time_ps):
        """Return count_fe's count (not reduced) at a time."""
        if self.anchor is None:
            return self.base_count
        offset = self.phase_at(time_ps - self.delays.count_delay_ps) - self.anchor
        return self.base_count + (math.floor(offset / PRESCALE) + 1 if offset >= 0 else 0)

    def fb(self, time_ps):
        """Return div34's output level at a time."""
        if self.anchor is None:
            return 1
        offset = self.phase_at(time_ps - self.divider_ps) - self.anchor
        return 1 if offset < 0 or offset % self.n < 0.5 * self.n else 0

    def sample(self, k):
        """Return the detector's decision and count_fe's Gray code at reference edge k.

        Every change that reaches the DCO before the detector's sample is
        applied first, and sample_fine keeps the fine code at the DCO then.
        """
        time = k * self.reference_period_ps
        offset = self.delays.detector_offset_ps
        self.advance(time + offset)
        self.sample_fine = self.codes[2]
        if offset < 0:
            self.advance(time)
        early = self.fb(time + offset)
        code = binary_to_gray(self.count(time))

        # Take the phase error against the fb edge paired with this reference edge
        if self.anchor is not None and k > self.release_cycle:
            lag = (k - self.release_cycle) * self.n - (self.phase_at(time - self.divider_ps) - self.anchor)
            self.phase_error_ps = lag * self.period_at(time - self.divider_ps)
        else:
            self.phase_error_ps = math.nan
        return early, code

    def apply(self, k, range_code, coarse, *, hold_n, n16, fine=None, p=None):
        """Take the reference domain's outputs after reference edge k.

        hold_n holds or releases the dividers at the release delay, and the
        range and coarse codes reach the DCO at the code delay. A fine code
        or p given here changes with them, as a reference-rate code would.
        """
        time = k * self.reference_period_ps

        # Hold or release the dividers
        held = self.anchor is None
        if hold_n and held:
            release = time + self.delays.release_delay_ps
            self.advance(release)
            phase = self.phase_at(release)
            self.anchor = math.floor(phase) + 1
            self.release_phase = self.anchor - phase
            self.release_cycle = k
            self.counts = 0
            self.n = 16 if n16 else 12
            self.divider_ps = self.delays.divider(self.n)
        elif not hold_n and not held:
            release = time + self.delays.release_delay_ps
            self.advance(release)
            self.base_count = self.count(release + self.delays.count_delay_ps)
            self.anchor = None

        # Wait for the code delay, unless nothing would change
        codes = (int(range_code), int(coarse))
        if fine is None and p is None and codes == self.last_codes and self.profile.end_c is None:
            return
        if self.code_time != NEVER:
            self.advance(self.code_time)
        self.code_time = time + self.delays.code_delay_ps
        self.code_change = (*codes, None if fine is None else int(fine), None if p is None else int(p))
        self.last_codes = codes
        if fine is not None:
            self.last_fine = int(fine)
        if p is not None:
            self.last_p = int(p)

    def set_p(self, k, p):
        """Take the p of edge k's decision, which reaches the DCO at the p delay."""
        if p == self.last_p:
            return
        if self.p_time != NEVER:
            self.advance(self.p_time)
        self.p_time, self.p_change = k * self.reference_period_ps + self.delays.p_delay_ps, int(p)
        self.last_p = self.p_change

    def next_count(self, before):
        """Return the DCO edge time of the next prescaler count if it falls before a time, else None.

        The time is exact under every change that reaches the DCO before it.
        None while the dividers are held. A count returned is taken.
        """
        if self.anchor is None:
            return None
        target = self.anchor + PRESCALE * self.counts
        times, phases, periods, fine_times = self.times, self.phases, self.periods, self.fine_times
        while True:
            i = len(phases) - 1
            while phases[i] > target and i:
                i -= 1
            edge = times[i] + (target - phases[i]) * periods[i]
            first = self.code_time if self.code_time < self.p_time else self.p_time
            if fine_times and fine_times[0] < first:
                first = fine_times[0]
            if first < edge and first < before:
                self.apply_next()
                continue
            if edge >= before:
                return None
            self.counts += 1
            return edge

    def clock_counts(self, before, edge, handover, base, fraction, clear):
        """Clock every prescaler count before a time with edge(handover, base, fraction, clear), taking its fine codes.

        The same as next_count() and set_fine() in a loop, with the look-ups
        inlined for the closed loop's speed.
        """
        if self.anchor is None:
            return
        times, phases, periods, fine_times = self.times, self.phases, self.periods, self.fine_times
        delay = self.delays.dither_delay_ps
        target = self.anchor + PRESCALE * self.counts
        while True:
            i = len(phases) - 1
            while phases[i] > target and i:
                i -= 1
            count_time = times[i] + (target - phases[i]) * periods[i]
            first = self.code_time if self.code_time < self.p_time else self.p_time
            if fine_times and fine_times[0] < first:
                first = fine_times[0]
            if first < count_time and first < before:
                self.apply_next()
                continue
            if count_time >= before:
                return
            self.counts += 1
            target += PRESCALE
            fine = edge(handover, base, fraction, clear)
            if fine != self.last_fine:
                fine_times.append(count_time + delay)
                self.fine_changes.append(fine)
                self.last_fine = fine

    def skip_counts(self, before):
        """Take every prescaler count before a time without clocking anything on it.

        For a prescaler domain that stands still: its counts change no code.
        """
        if self.anchor is None:
            return
        self.advance(before)
        offset = self.phase_at(before) - self.anchor
        if offset > 0:
            self.counts = max(self.counts, math.ceil(offset / PRESCALE))

    def set_fine(self, count_time, fine):
        """Take the fine code after a prescaler count, which reaches the DCO the dither delay after it."""
        if fine == self.last_fine:
            return
        self.fine_times.append(count_time + self.delays.dither_delay_ps)
        self.fine_changes.append(fine)
        self.last_fine = fine

    def mean_frequency_ghz(self, start_ps, end_ps):
        """Return the DCO's mean frequency between two times, applying every change before the second."""
        self.advance(end_ps)
        return (self.phase_at(end_ps) - self.phase_at(start_ps)) / (end_ps - start_ps) * 1e3

    def step_frequency(self, k, fraction):
        """Scale the DCO's frequency by 1 + fraction from reference edge k on.

        Call it once every prescaler count before edge k is taken and
        before any count after it. Segments the plant already holds after
        edge k are rescaled, so the phase stays exact.
        """
        time = k * self.reference_period_ps
        self.advance(time)
        scale = self.frequency_factor / (1.0 + fraction)
        self.frequency_factor = 1.0 + fraction
        self.periods_at.clear()

        # Split the segment at the edge and rescale every later one
        times, phases, periods = self.times, self.phases, self.periods
        i = len(times) - 1
        while times[i] > time and i:
            i -= 1
        phase = phases[i] + (time - times[i]) / periods[i]
        if times[i] == time:
            periods[i] *= scale
        else:
            i += 1
            times.insert(i, time)
            phases.insert(i, phase)
            periods.insert(i, periods[i - 1] * scale)
        for j in range(i + 1, len(times)):
            periods[j] *= scale
            phases[j] = phases[j - 1] + (times[j] - times[j - 1]) / periods[j - 1]
        self.period_ps = periods[-1]

    @property
    def frequency_ghz(self):
        return 1e3 / self.period_ps


__all__ = ["Delays", "Plant", "TableError", "TemperatureProfile", "binary", "gray"]
