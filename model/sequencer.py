"""Start-up sequencer"""

from dataclasses import dataclass
from enum import IntEnum

SETTLE_CYCLES = 4
HOLD_CYCLES = 8
MID_COARSE = 32
TOP_COARSE = 63
MID_FINE = 16
MEASUREMENTS = 5

# Cycles of HOLD with the dividers running, for the preset to cross
PRESET_CYCLES = 2


class State(IntEnum):
    """State codes, as the status register reads them."""

    RESET = 0
    SETTLE = 1
    GATE = 2
    PICK = 3
    SOLVE = 4
    HOLD = 5
    TRACK = 6
    ERROR = 7


@dataclass(frozen=True)
class SequencerInput:
    """Inputs of timbre_seq in the cycle before one rising edge."""

    enable: int = 1
    n16: int = 1
    manual: int = 0
    auto_relock: int = 1
    restart: int = 0
    manual_range: int = 0
    manual_coarse: int = MID_COARSE
    manual_fine: int = MID_FINE
    gate_done: int = 0
    pick_done: int = 0
    solve_done: int = 0
    finder_error: int = 0
    finder_range: int = 0
    finder_coarse: int = 0
    finder_fine: int = 0
    coarse_up: int = 0
    coarse_down: int = 0
    lost: int = 0


@dataclass(frozen=True)
class SequencerOutput:
    """Registers of timbre_seq just after one rising edge."""

    state: State
    r: int
    c: int
    fine_preset: int
    hold_n: int
    div_sel: int


class Sequencer:
    """timbre_seq: measures four ranges and the picked range's top, then holds, releases and tracks.

    HOLD keeps the dividers running for its first PRESET_CYCLES cycles, so
    that the preset crosses to the prescaler domain, then holds them until
    the release.

    The decoded outputs (load, track, counter_clear, gate_start, finder_start,
    error) are properties of the present registers, and reset_request() is the
    combinational restart of one cycle's register fields.
    """

    def __init__(self, settle_cycles=SETTLE_CYCLES, hold_cycles=HOLD_CYCLES):
        if settle_cycles < 1 or hold_cycles <= PRESET_CYCLES:
            raise ValueError(f"settle needs a cycle or more and hold more than {PRESET_CYCLES}: "
                             f"{settle_cycles}, {hold_cycles}")
        self.settle_cycles = int(settle_cycles)
        self.hold_cycles = int(hold_cycles)
        self.reset()

    def reset(self):
        """Take the asynchronous reset."""
        self.state = State.RESET
        self.timer = 0
        self.measurement = 0
        self.r = 0
        self.c = MID_COARSE
        self.fine_preset = MID_FINE
        self.hold_n = 0
        self.div_sel = 1
        self.manual_mode = 0

    @property
    def load(self):
        return int(self.state != State.TRACK)

    @property
    def track(self):
        return int(self.state == State.TRACK)

    @property
    def counter_clear(self):
        return int(self.state == State.RESET)

    @property
    def finder_start(self):
        return int(self.state == State.RESET)

    @property
    def gate_start(self):
        return int(self.state == State.SETTLE and self.timer == self.settle_cycles - 1)

    @property
    def error(self):
        return int(self.state == State.ERROR)

    def leaving(self, inputs):
        """Return 1 when this cycle's edge leaves tracking for a restart."""
        relock = self.track and inputs.lost and inputs.auto_relock
        return int(bool(self.track and (self.reset_request(inputs) or relock)))

    def reset_request(self, inputs):
        """Return 1 for a restart, enable low, or a new N or mode in these inputs."""
        return int(bool(inputs.restart) or not inputs.enable or inputs.n16 != self.div_sel
                    or inputs.manual != self.manual_mode)

    def output(self):
        return SequencerOutput(state=self.state, r=self.r, c=self.c, fine_preset=self.fine_preset,
                               hold_n=self.hold_n, div_sel=self.div_sel)

    def clock(self, inputs):
        """Take one rising edge with the inputs of the cycle before it."""
        relock = self.track and inputs.lost and inputs.auto_relock
        if self.reset_request(inputs) or relock:
            self.reset()
            self.div_sel = int(inputs.n16)
            self.manual_mode = int(inputs.manual)
            return self.output()

        state = self.state
        if state == State.RESET:
            self.timer = 0
            self.measurement = 0
            if self.manual_mode:
                self.state = State.HOLD
                self.hold_n = 1
                self.r, self.c, self.fine_preset = inputs.manual_range, inputs.manual_coarse, inputs.manual_fine
            else:
                self.state = State.SETTLE
                self.hold_n = 1

        # Settle, then gate
        elif state == State.SETTLE:
            if self.timer == self.settle_cycles - 1:
                self.state = State.GATE
            self.timer += 1

        # Step to the next range after each count
        elif state == State.GATE:
            if inputs.gate_done:
                self.timer = 0
                if self.measurement < 3:
                    self.state = State.SETTLE
                    self.r += 1
                elif self.measurement == 3:
                    self.state = State.PICK
                else:
                    self.state = State.SOLVE
                self.measurement += 1

        # Measure the picked range at the top coarse code
        elif state == State.PICK:
            if inputs.solve_done and inputs.finder_error:
                self.park()
            elif inputs.pick_done:
                if inputs.finder_error:
                    self.state = State.SOLVE
                else:
                    self.state = State.SETTLE
                    self.r, self.c = inputs.finder_range, TOP_COARSE

        # Hold at the solved code, or park at the safe code
        elif state == State.SOLVE:
            if inputs.solve_done:
                if inputs.finder_error:
                    self.park()
                else:
                    self.state = State.HOLD
                    self.c, self.fine_preset = inputs.finder_coarse, inputs.finder_fine

        # Let the preset cross on the prescaler clock, hold, then release both dividers on one edge
        elif state == State.HOLD:
            if self.timer == PRESET_CYCLES - 1:
                self.hold_n = 0
            if self.timer == self.hold_cycles - 1:
                self.state = State.TRACK
                self.hold_n = 1
            self.timer += 1

        # Step the coarse code for the drift tracker
        elif state == State.TRACK:
            if inputs.coarse_up:
                self.c += 1
            elif inputs.coarse_down:
                self.c -= 1
        return self.output()

    def park(self):
        """Enter the error state at the safe code with the dividers held."""
        self.state = State.ERROR
        self.hold_n = 0
        self.r, self.c = 0, MID_COARSE
