"""Bang-bang loop filter"""

from dataclasses import dataclass, replace

FRACTION_BITS = 6
UNIT = 1 << FRACTION_BITS
INTEGRATOR_MAX = 2047
FINE_MAX = 31
RECENTRE_CODES = 10
RECENTRE_STEP = RECENTRE_CODES * UNIT
GEARS = 3
MID_FINE = 16
MID_INTEGRATOR = MID_FINE * UNIT


@dataclass(frozen=True)
class Gains:
    """Filter gains per gear, as the register block drives them.

    Gear g adds (64 >> ki_shift[g]) / 64 fine codes to the integrator per
    decision and kf[g] whole fine codes of the decision's sign to the dither's
    base code.
    gear_length holds the cycles spent in gears 0 and 1.
    """

    ki_shift: tuple = (2, 4, 5)
    gear_length: tuple = (100, 200)
    kf: tuple = (4, 1, 0)

    def __post_init__(self):
        if len(self.ki_shift) != GEARS or len(self.kf) != GEARS or len(self.gear_length) != GEARS - 1:
            raise ValueError("gains need three shifts, three kf values and two gear lengths")
        if any(int(shift) != shift or not 0 <= shift <= FRACTION_BITS for shift in self.ki_shift):
            raise ValueError(f"ki_shift must be whole numbers from 0 to {FRACTION_BITS}: {self.ki_shift}")
        if any(int(value) != value or not 0 <= value <= FINE_MAX for value in self.kf):
            raise ValueError(f"kf must be whole fine codes from 0 to {FINE_MAX}: {self.kf}")
        if any(int(length) != length or length < 0 for length in self.gear_length):
            raise ValueError(f"gear lengths must be whole, non-negative cycle counts: {self.gear_length}")

    def gear(self, cycle):
        """Return the gear of the decision taken `cycle` reference cycles after release."""
        if cycle < self.gear_length[0]:
            return 0
        if cycle < self.gear_length[0] + self.gear_length[1]:
            return 1
        return 2


@dataclass(frozen=True)
class FilterOutput:
    """Reference-domain registers just after one rising reference edge.

    base, fraction and clear form the word that timbre_dither takes on the
    prescaler clock, and handover toggles on every edge that changes it.
    """

    integrator: int
    gear: int
    sign: int
    base: int
    fraction: int
    clear: int
    handover: int

    @property
    def base_code(self):
        """Return the fine code before the dither's carry, as the status register reads it."""
        return min(max(self.base, 0), FINE_MAX)

    @property
    def word(self):
        return self.clear, self.base, self.fraction


# Word and toggle after the reset
RESET_OUTPUT = FilterOutput(integrator=MID_INTEGRATOR, gear=0, sign=0, base=MID_FINE, fraction=0, clear=1,
                            handover=0)


class LoopFilter:
    """Proportional-integral filter of the reference domain (timbre_pi).

    A new filter holds the reset state, then takes release(fine_preset) as a
    load edge. Call clock() once a rising reference edge after release with
    the detector's early bit sampled in the cycle before. The decision taken
    at release-relative cycle k is applied at edge k + 1 in gear(k). A
    recentring of +1 or -1 (timbre_pi's recentre_up or recentre_down) moves
    the integrator by 10 fine codes in the same update and keeps the gear.

    Each edge forms the dither word: base = floor(integrator / 64) + kf * sign,
    unclamped, and fraction = integrator[5:0] on a track update, base =
    fine_preset, fraction 0 and clear 1 on a load. handover toggles when the
    word changes. Dither takes the word on the prescaler clock.
    """

    def __init__(self, gains=None, fine_preset=MID_FINE):
        self.gains = gains or Gains()
        self.integrator = MID_INTEGRATOR
        self.cycle = 0
        self.output = RESET_OUTPUT
        self.release(fine_preset)

    def hand_over(self, base, fraction, clear):
        """Return the toggle after an edge that forms this word."""
        handover = self.output.handover
        if (clear, base, fraction) != self.output.word:
            handover ^= 1
        return handover

    def release(self, fine_preset):
        """Load the preset code of the held state."""
        if int(fine_preset) != fine_preset or not 0 <= fine_preset <= FINE_MAX:
            raise ValueError(f"fine preset must be a code from 0 to {FINE_MAX}: {fine_preset}")
        self.integrator = int(fine_preset) * UNIT
        self.cycle = 0
        handover = self.hand_over(int(fine_preset), 0, 1)
        self.output = FilterOutput(integrator=self.integrator, gear=0, sign=0, base=int(fine_preset),
                                   fraction=0, clear=1, handover=handover)
        return self.output

    def clock(self, early, recentre=0, hold_word=False):
        """Apply one decision and any recentring, and return the registers after the edge.

        hold_word keeps the word and the toggle, as timbre_pi does on the edge
        that leaves tracking for a restart.
        """
        if early not in (0, 1, True, False):
            raise ValueError(f"early must be 0 or 1: {early!r}")
        if recentre not in (-1, 0, 1):
            raise ValueError(f"recentre must be -1, 0 or +1: {recentre!r}")
        gear = self.gains.gear(self.cycle)
        sign = -1 if early else 1

        # Step, recentre and saturate the integrator
        step = UNIT >> self.gains.ki_shift[gear]
        moved = self.integrator + sign * step + int(recentre) * RECENTRE_STEP
        self.integrator = min(max(moved, 0), INTEGRATOR_MAX)

        # Form the word and toggle on a change
        self.cycle += 1
        if hold_word:
            self.output = replace(self.output, integrator=self.integrator, gear=gear, sign=sign)
            return self.output
        base = (self.integrator >> FRACTION_BITS) + self.gains.kf[gear] * sign
        fraction = self.integrator & (UNIT - 1)
        handover = self.hand_over(base, fraction, 0)
        self.output = FilterOutput(integrator=self.integrator, gear=gear, sign=sign, base=base,
                                   fraction=fraction, clear=0, handover=handover)
        return self.output


class Dither:
    """First-order sigma-delta on the fine code, clocked by the prescaler (timbre_dither).

    edge() takes one rising prescaler edge with the reference domain's
    toggle and word as they stand before it, and returns the fine code after
    it. A word is taken one prescaler edge after its toggle reaches sync1.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        """Take the asynchronous reset."""
        self.sync1 = 0
        self.sync2 = 0
        self.base = MID_FINE
        self.fraction = 0
        self.accumulator = 0
        self.fine = MID_FINE

    def edge(self, handover, base, fraction, clear):
        """Take one rising prescaler edge and return the fine code after it."""
        take = self.sync1 ^ self.sync2

        # Take a new word, or keep the last one
        if take:
            self.base, self.fraction = base, fraction
            if clear:
                self.accumulator = 0

        # Accumulate the fraction and add its carry
        total = self.accumulator + self.fraction
        self.accumulator = total & (UNIT - 1)
        self.fine = min(max(self.base + (total >> FRACTION_BITS), 0), FINE_MAX)

        # Synchronise the toggle
        self.sync2 = self.sync1
        self.sync1 = handover
        return self.fine


def thermometer(fine):
    """Return the fine bank word f[30:0] as an integer, f[i] = 1 for i < fine."""
    if int(fine) != fine or not 0 <= fine <= FINE_MAX:
        raise ValueError(f"fine code must be from 0 to {FINE_MAX}: {fine}")
    return (1 << int(fine)) - 1


def trace(early_bits, gains=None, fine_preset=16):
    """Return the filter outputs for a sequence of decisions, one an edge."""
    loop_filter = LoopFilter(gains, fine_preset)
    return [loop_filter.clock(early) for early in early_bits]
