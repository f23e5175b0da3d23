"""Coarse drift tracker"""

from dataclasses import dataclass

INTEGER_LOW = 4
INTEGER_HIGH = 27
COARSE_MAX = 63
FINE_MAX = 31


@dataclass(frozen=True)
class DriftOutput:
    """Requests of one cycle, which the next edge applies, and the limit status."""

    coarse_up: int
    coarse_down: int
    limit: int

    @property
    def recentre(self):
        """Return the filter's recentring for these requests (+1 up, -1 down, 0 none)."""
        return self.coarse_down - self.coarse_up

    @property
    def coarse_step(self):
        """Return the coarse code's step for these requests."""
        return self.coarse_up - self.coarse_down


def check_bit(name, value):
    if value not in (0, 1, True, False):
        raise ValueError(f"{name} must be 0 or 1: {value!r}")
    return int(value)


def check_code(name, value, largest):
    if int(value) != value or not 0 <= value <= largest:
        raise ValueError(f"{name} must be a code from 0 to {largest}: {value!r}")
    return int(value)


class Drift:
    """timbre_drift: steps the coarse code when the integrator's integer part leaves [4, 27].

    A step up of the coarse code comes with a recentring of the filter 10 fine
    codes down in the same edge, and the other way round. At coarse 0 or 63
    both moves are blocked and the sticky limit bit is set.
    """

    def __init__(self):
        self.limit = 0

    def compare(self, enable, fine_integer, coarse):
        """Return (high, low): the integer part lies above or below the window while enabled."""
        enable = check_bit("enable", enable)
        fine_integer = check_code("fine_integer", fine_integer, FINE_MAX)
        check_code("coarse", coarse, COARSE_MAX)
        return enable and fine_integer > INTEGER_HIGH, enable and fine_integer < INTEGER_LOW

    def outputs(self, enable, fine_integer, coarse):
        """Return the requests for this cycle's inputs and the limit status as it stands."""
        high, low = self.compare(enable, fine_integer, coarse)
        return DriftOutput(coarse_up=int(high and coarse != COARSE_MAX),
                           coarse_down=int(low and coarse != 0), limit=self.limit)

    def clock(self, enable, clear, fine_integer, coarse):
        """Take one rising edge and return the requests it applies with the limit after it."""
        clear = check_bit("clear", clear)
        requests = self.outputs(enable, fine_integer, coarse)
        high, low = self.compare(enable, fine_integer, coarse)

        # Hold the limit until cleared. A block in the clearing cycle still sets it
        blocked = (high and coarse == COARSE_MAX) or (low and coarse == 0)
        self.limit = int(blocked or (self.limit and not clear))
        return DriftOutput(coarse_up=requests.coarse_up, coarse_down=requests.coarse_down,
                           limit=self.limit)
