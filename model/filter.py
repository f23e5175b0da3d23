"""Bang-bang loop filter"""

from dataclasses import dataclass

FRACTION_BITS = 6
UNIT = 1 << FRACTION_BITS
INTEGRATOR_MAX = 2047
FINE_MAX = 31
RECENTRE_CODES = 10
RECENTRE_STEP = RECENTRE_CODES * UNIT
GEARS = 3


@dataclass(frozen=True)
class Gains:
    """Filter gains per gear, as the register block drives them.

    Gear g adds (64 >> ki_shift[g]) / 64 fine codes to the integrator per
    decision and kf[g] whole fine codes of the decision's sign to the fine code.
    gear_length holds the cycles spent in gears 0 and 1.
    """

    ki_shift: tuple = (1, 3, 4)
    gear_length: tuple = (100, 100)
    kf: tuple = (2, 1, 0)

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
    """Registers and codes just after one rising reference edge."""

    fine: int
    p: int
    carry: int
    integrator: int
    accumulator: int
    gear: int
    sign: int


class LoopFilter:
    """Proportional-integral filter with a first-order sigma-delta on the fine code.

    Call release() for the held state, then clock() once a rising reference
    edge after release with the detector's early bit sampled in the cycle
    before. The decision taken at release-relative cycle k is applied at edge
    k + 1 in gear(k). A recentring of +1 or -1 (timbre_pi's recentre_up or
    recentre_down) moves the integrator by 10 fine codes in the same update
    and keeps the fraction, the accumulator and the gear.
    """

    def __init__(self, gains=None, fine_preset=16):
        self.gains = gains or Gains()
        self.release(fine_preset)

    def release(self, fine_preset):
        """Load the preset codes of the held state."""
        if int(fine_preset) != fine_preset or not 0 <= fine_preset <= FINE_MAX:
            raise ValueError(f"fine preset must be a code from 0 to {FINE_MAX}: {fine_preset}")
        self.integrator = int(fine_preset) * UNIT
        self.accumulator = 0
        self.cycle = 0
        self.output = FilterOutput(fine=int(fine_preset), p=0, carry=0, integrator=self.integrator,
                                   accumulator=0, gear=0, sign=0)
        return self.output

    def clock(self, early, recentre=0):
        """Apply one decision and any recentring, and return the codes after the edge."""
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

        # Accumulate the fraction
        total = self.accumulator + (self.integrator & (UNIT - 1))
        carry = total >> FRACTION_BITS
        self.accumulator = total & (UNIT - 1)

        # Form the fine code
        fine = (self.integrator >> FRACTION_BITS) + carry + self.gains.kf[gear] * sign
        fine = min(max(fine, 0), FINE_MAX)

        self.cycle += 1
        self.output = FilterOutput(fine=fine, p=1 if sign > 0 else 0, carry=carry,
                                   integrator=self.integrator, accumulator=self.accumulator,
                                   gear=gear, sign=sign)
        return self.output


def thermometer(fine):
    """Return the fine bank word f[30:0] as an integer, f[i] = 1 for i < fine."""
    if int(fine) != fine or not 0 <= fine <= FINE_MAX:
        raise ValueError(f"fine code must be from 0 to {FINE_MAX}: {fine}")
    return (1 << int(fine)) - 1


def trace(early_bits, gains=None, fine_preset=16):
    """Return the filter outputs for a sequence of decisions, one an edge."""
    loop_filter = LoopFilter(gains, fine_preset)
    return [loop_filter.clock(early) for early in early_bits]
