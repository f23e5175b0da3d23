"""Prescaler edge counter"""

from dataclasses import dataclass

GATE_CYCLES = 256
WINDOW_CYCLES = 64
GATE_MASK = 0xFFF
WINDOW_MASK = 0x3FF
STEP_MASK = 0xF
FILL_CYCLES = 3


def gray_to_binary(gray):
    """Return the count of a 4-bit reflected Gray word, g0 least significant."""
    if int(gray) != gray or not 0 <= gray <= STEP_MASK:
        raise ValueError(f"a Gray word is 4 bits: {gray!r}")
    binary = 0
    for bit in range(3, -1, -1):
        binary |= (((binary >> (bit + 1)) ^ (int(gray) >> bit)) & 1) << bit
    return binary


def binary_to_gray(binary):
    """Return the 4-bit reflected Gray word of a count, modulo 16."""
    binary = int(binary) & STEP_MASK
    return binary ^ (binary >> 1)


def check_bit(name, value):
    if value not in (0, 1, True, False):
        raise ValueError(f"{name} must be 0 or 1: {value!r}")
    return int(value)


@dataclass(frozen=True)
class CounterOutput:
    """Registered outputs just after one rising reference edge."""

    step: int
    gate_done: int
    gate_count: int
    window_done: int
    window_count: int


class Counter:
    """Two-flop synchroniser, Gray to binary, per-cycle difference, gate and windows.

    clock() is one rising reference edge with the inputs sampled there: gray is
    the value of count_fe's g[3:0] at the edge.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        """Take the values of an asynchronous reset."""
        self.sample_first = 0
        self.sample_second = 0
        self.last_binary = 0
        self.fill = 0
        self.gate_active = False
        self.gate_cycle = 0
        self.gate_sum = 0
        self.window_active = False
        self.window_cycle = 0
        self.window_sum = 0
        self.output = CounterOutput(step=0, gate_done=0, gate_count=0, window_done=0, window_count=0)
        return self.output

    def clock(self, gray, clear=0, gate_start=0, window_enable=0):
        """Apply one rising edge and return the registered outputs after it."""
        if int(gray) != gray or not 0 <= gray <= STEP_MASK:
            raise ValueError(f"gray must be a 4-bit word: {gray!r}")
        clear = check_bit("clear", clear)
        gate_start = check_bit("gate_start", gate_start)
        window_enable = check_bit("window_enable", window_enable)
        previous = self.output

        # Difference the synchronised sample
        binary = gray_to_binary(self.sample_second)
        difference = (binary - self.last_binary) & STEP_MASK if self.fill == FILL_CYCLES else 0

        # Shift the synchroniser
        self.sample_second = self.sample_first
        self.sample_first = int(gray)
        self.last_binary = binary
        self.fill = min(self.fill + 1, FILL_CYCLES)

        # Run the gate
        gate_done, gate_count = 0, previous.gate_count
        if clear:
            self.gate_active = False
        elif gate_start:
            self.gate_active, self.gate_cycle, self.gate_sum = True, 0, 0
        elif self.gate_active:
            self.gate_sum = (self.gate_sum + difference) & GATE_MASK
            if self.gate_cycle == GATE_CYCLES - 1:
                self.gate_active = False
                gate_done, gate_count = 1, self.gate_sum
            self.gate_cycle = (self.gate_cycle + 1) % GATE_CYCLES

        # Run the windows back to back
        window_done, window_count = 0, previous.window_count
        if clear or not window_enable:
            self.window_active = False
        elif not self.window_active:
            self.window_active, self.window_cycle, self.window_sum = True, 0, 0
        elif self.window_cycle == WINDOW_CYCLES - 1:
            window_done = 1
            window_count = (self.window_sum + difference) & WINDOW_MASK
            self.window_cycle, self.window_sum = 0, 0
        else:
            self.window_sum = (self.window_sum + difference) & WINDOW_MASK
            self.window_cycle += 1

        self.output = CounterOutput(step=difference, gate_done=gate_done, gate_count=gate_count,
                                    window_done=window_done, window_count=window_count)
        return self.output
