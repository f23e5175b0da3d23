"""Lock detector"""

from dataclasses import dataclass

RUN_MAX = 1023
PINNED_CYCLES = 16
FINE_MAX = 31
COUNT_MAX = 1023
LOCK_SPAN = 4
RUN_LIMIT = 16


def window_target(n16):
    """Return the prescaler edges in a 64-cycle window when locked (16 N)."""
    return 256 if n16 else 192


@dataclass(frozen=True)
class LockOutput:
    """Registered outputs just after one rising edge."""

    locked: int
    lost: int


def check_bit(name, value):
    if value not in (0, 1, True, False):
        raise ValueError(f"{name} must be 0 or 1: {value!r}")
    return int(value)


def check_word(name, value, largest):
    if int(value) != value or not 0 <= value <= largest:
        raise ValueError(f"{name} must be a whole number from 0 to {largest}: {value!r}")
    return int(value)


class LockDetector:
    """timbre_lockdet: lock over two good 64-cycle windows, loss on any of three rules.

    A window is good when the integrator's integer part stays within lock_span
    codes, no run of more than run_limit equal decisions occurs, no loss rule
    fires, and its count is within 1 of 16 N. Lock is lost when the integer
    part sits at 0 or 31 for 16 cycles, when more than 4 << ki_shift decisions
    in a row agree, or when a window count differs from 16 N by 2 or more. A
    move of more than one code in a cycle can only be a recentring, so it
    restarts the span at the new integer part and keeps the window.
    loss_rules names the rules that fired on the last edge that lost lock.
    """

    def __init__(self):
        self.restart()
        self.locked = 0
        self.lost = 0
        self.loss_rules = ()

    def restart(self):
        """Forget every decision, sample and window."""
        self.started = 0
        self.last_early = 0
        self.run = 0
        self.pinned = 0
        self.previous_integer = 0
        self.span_low = 0
        self.span_high = 0
        self.window_bad = 0
        self.window_good_last = 0

    def clock(self, enable, clear, n16, early, fine_integer, ki_shift, window_done, window_count,
              lock_span=LOCK_SPAN, run_limit=RUN_LIMIT):
        """Take one rising edge with the inputs of the cycle before it."""
        enable = check_bit("enable", enable)
        clear = check_bit("clear", clear)
        n16 = check_bit("n16", n16)
        early = check_bit("early", early)
        window_done = check_bit("window_done", window_done)
        fine_integer = check_word("fine_integer", fine_integer, FINE_MAX)
        ki_shift = check_word("ki_shift", ki_shift, 7)
        window_count = check_word("window_count", window_count, COUNT_MAX)
        lock_span = check_word("lock_span", lock_span, 15)
        run_limit = check_word("run_limit", run_limit, 63)

        # Start afresh while disabled or cleared
        if clear or not enable:
            self.restart()
            self.locked = 0
            self.lost = 0
            return LockOutput(self.locked, self.lost)

        # Extend the run of equal decisions
        run = min(self.run + 1, RUN_MAX) if self.started and early == self.last_early else 1

        # Count cycles with the integrator at a rail
        pinned = min(self.pinned + 1, PINNED_CYCLES) if fine_integer in (0, FINE_MAX) else 0

        # Restart the span at a recentring
        recentred = self.started and abs(fine_integer - self.previous_integer) > 1
        if not self.started or recentred:
            span_low = span_high = fine_integer
        else:
            span_low = min(self.span_low, fine_integer)
            span_high = max(self.span_high, fine_integer)

        # Apply the lock and loss rules
        count_near = abs(window_count - window_target(n16)) <= 1
        run_long = run > run_limit
        run_lost = run > (4 << ki_shift)
        pin_lost = pinned == PINNED_CYCLES
        count_lost = window_done and not count_near
        loss = run_lost or pin_lost or count_lost
        bad = self.window_bad or span_high - span_low > lock_span or run_long or run_lost or pin_lost
        window_good = window_done and not bad and count_near

        # Lock on the second good window in a row, lose it on any loss rule
        if self.locked:
            locked, lost = int(not loss), int(loss)
            if loss:
                fired = (("pinned", pin_lost), ("run", run_lost), ("count", count_lost))
                self.loss_rules = tuple(name for name, rule in fired if rule)
        else:
            locked, lost = int(window_good and self.window_good_last), 0

        # Store the registers, opening the next window at this sample
        self.started = 1
        self.last_early = early
        self.run = run
        self.pinned = pinned
        self.previous_integer = fine_integer
        if window_done:
            self.span_low = self.span_high = fine_integer
            self.window_bad = 0
            self.window_good_last = int(window_good)
        else:
            self.span_low, self.span_high = span_low, span_high
            self.window_bad = int(bad)
        self.locked, self.lost = locked, lost
        return LockOutput(self.locked, self.lost)
