"""Loop control top"""

from dataclasses import dataclass

from .counter import Counter
from .drift import Drift
from .filter import Gains, LoopFilter
from .finder import Finder
from .lockdet import LockDetector
from .monitor import Monitor
from .sequencer import HOLD_CYCLES, MID_COARSE, MID_FINE, SETTLE_CYCLES, Sequencer, SequencerInput, State

# Register addresses
CONTROL = 0x00
MANUAL = 0x01
KI_SHIFTS = 0x02
KF = 0x03
GEAR0 = 0x04
GEAR1 = 0x05
THRESHOLDS = 0x06
STATUS = 0x08
CODES = 0x09
LAST_COUNT = 0x0A
ALARM_COUNT = 0x0B
FINE_CODE = 0x0C
GATE_COUNT = 0x0D
ADDRESS_MAX = 31
WORD_MAX = 0xFFFF

# Fastest code the sequence visits
CLAMP_CODE = (3, MID_COARSE, MID_FINE)

# Gains the loop locks with, lowest and highest of each gear
KI_SHIFT_RANGES = ((1, 6), (2, 6), (4, 6))
KF_RANGES = ((2, 14), (1, 13), (0, 31))

# Thresholds the loop locks with: monitor threshold, lock span, run limit
THRESHOLD_RANGES = ((0, 15), (1, 15), (8, 63))


def check_bit(name, value):
    if value not in (0, 1, True, False):
        raise ValueError(f"{name} must be 0 or 1: {value!r}")
    return int(value)


def check_word(name, value, largest):
    if int(value) != value or not 0 <= value <= largest:
        raise ValueError(f"{name} must be a whole number from 0 to {largest}: {value!r}")
    return int(value)


def clamp_manual(range_code, coarse, fine):
    """Return the manual code, lowered to range 3 coarse 32 fine 16 when above it."""
    if (range_code, coarse, fine) > CLAMP_CODE:
        return CLAMP_CODE
    return range_code, coarse, fine


def clamp_fields(values, ranges):
    """Return a register's fields, each clamped to its (lowest, highest) range."""
    return tuple(min(max(value, low), high) for value, (low, high) in zip(values, ranges))


@dataclass(frozen=True)
class Status:
    """Status sources of the register block in one cycle."""

    state: int = 0
    locked: int = 0
    lost: int = 0
    finder_error: int = 0
    coarse_limit: int = 0
    alarm: int = 0
    armed: int = 0
    busy: int = 0
    range_code: int = 0
    coarse_code: int = MID_COARSE
    fine_integer: int = MID_FINE
    fine_code: int = MID_FINE
    last_count: int = 0
    alarm_count: int = 0
    gate_count: int = 0


class Registers:
    """timbre_regs: control fields written on the rising edge, reads combinational."""

    def __init__(self):
        self.enable = 1
        self.n16 = 1
        self.restart = 0
        self.manual = 0
        self.auto_relock = 1
        self.manual_range = 0
        self.manual_coarse = MID_COARSE
        self.manual_fine = MID_FINE
        self.ki_shift = (2, 4, 5)
        self.kf = (4, 1, 0)
        self.gear_length = (100, 200)
        self.threshold = 2
        self.lock_span = 4
        self.run_limit = 16
        self.lock_lost = 0
        self.write_clamped = 0

    @property
    def gains(self):
        return Gains(ki_shift=self.ki_shift, gear_length=self.gear_length, kf=self.kf)

    @staticmethod
    def clear_alarm(address, read_enable):
        """Return the read strobe of the status register."""
        return int(bool(read_enable) and address == STATUS)

    def read(self, address, status):
        """Return the word at an address for this cycle's status."""
        check_word("address", address, ADDRESS_MAX)
        if address == CONTROL:
            return (self.enable | self.n16 << 1 | self.restart << 2 | self.manual << 3
                    | self.auto_relock << 4)
        if address == MANUAL:
            return self.manual_range | self.manual_coarse << 2 | self.manual_fine << 8
        if address == KI_SHIFTS:
            return self.ki_shift[0] | self.ki_shift[1] << 3 | self.ki_shift[2] << 6
        if address == KF:
            return self.kf[0] | self.kf[1] << 5 | self.kf[2] << 10
        if address == GEAR0:
            return self.gear_length[0]
        if address == GEAR1:
            return self.gear_length[1]
        if address == THRESHOLDS:
            return self.threshold | self.lock_span << 4 | self.run_limit << 8
        if address == STATUS:
            return (status.state | status.locked << 4 | self.lock_lost << 5 | status.finder_error << 6
                    | status.coarse_limit << 7 | status.alarm << 8 | status.armed << 9
                    | status.busy << 10 | self.write_clamped << 11)
        if address == CODES:
            return status.range_code | status.coarse_code << 2 | status.fine_integer << 8
        if address == LAST_COUNT:
            return status.last_count
        if address == ALARM_COUNT:
            return status.alarm_count
        if address == FINE_CODE:
            return status.fine_code
        if address == GATE_COUNT:
            return status.gate_count
        return 0

    def clock(self, address, write_data, write_enable, read_enable, lost):
        """Take one rising edge with the bus and the lock detector's loss pulse."""
        address = check_word("address", address, ADDRESS_MAX)
        data = check_word("write_data", write_data, WORD_MAX)
        write_enable = check_bit("write_enable", write_enable)
        clear = self.clear_alarm(address, read_enable)

        # Write the control fields
        self.restart = int(write_enable and address == CONTROL and data >> 2 & 1)
        clamped = 0
        if write_enable:
            if address == CONTROL:
                self.enable = data & 1
                self.n16 = data >> 1 & 1
                self.manual = data >> 3 & 1
                self.auto_relock = data >> 4 & 1
            elif address == MANUAL:
                written = (data & 0x3, data >> 2 & 0x3F, data >> 8 & 0x1F)
                self.manual_range, self.manual_coarse, self.manual_fine = clamp_manual(*written)
                clamped = (self.manual_range, self.manual_coarse, self.manual_fine) != written
            elif address == KI_SHIFTS:
                written = (data & 7, data >> 3 & 7, data >> 6 & 7)
                self.ki_shift = clamp_fields(written, KI_SHIFT_RANGES)
                clamped = self.ki_shift != written
            elif address == KF:
                written = (data & 0x1F, data >> 5 & 0x1F, data >> 10 & 0x1F)
                self.kf = clamp_fields(written, KF_RANGES)
                clamped = self.kf != written
            elif address == GEAR0:
                self.gear_length = (data & 0x1FF, self.gear_length[1])
            elif address == GEAR1:
                self.gear_length = (self.gear_length[0], data & 0x1FF)
            elif address == THRESHOLDS:
                written = (data & 0xF, data >> 4 & 0xF, data >> 8 & 0x3F)
                kept = clamp_fields(written, THRESHOLD_RANGES)
                self.threshold, self.lock_span, self.run_limit = kept
                clamped = kept != written

        # Hold a loss of lock and a clamped write until read
        if lost:
            self.lock_lost = 1
        elif clear:
            self.lock_lost = 0
        if clamped:
            self.write_clamped = 1
        elif clear:
            self.write_clamped = 0


@dataclass(frozen=True)
class ControlOutput:
    """Reference-domain outputs of timbre_ctrl just after one rising edge.

    base, fraction, clear and handover are the word and toggle that
    timbre_dither takes on the prescaler clock, and base_code is the fine
    code before the dither's carry. The outputs f and p are not here: f comes
    from the prescaler domain (filter.Dither) and p = track and not early
    follows the detector with no register.
    """

    r: int
    c: int
    hold_n: int
    div_sel: int
    locked: int
    alarm: int
    count_step: int
    state: State
    track: int
    base: int
    fraction: int
    clear: int
    handover: int
    base_code: int


@dataclass
class Bus:
    """Register access of one cycle."""

    address: int = 0
    write_data: int = 0
    write_enable: int = 0
    read_enable: int = 0


class Control:
    """timbre_ctrl: the whole control logic, cycle by cycle.

    clock(early, gray) runs one reference cycle: the falling edge samples the
    detector's early bit and the rising edge that ends the cycle clocks every
    block with the Gray count g. write() and read() drive the register bus in
    the cycle before the next clock(), so a write takes effect at that edge,
    and read() returns the combinational read data of the present cycle and
    clears the sticky bits at that edge when it reads the status register.
    rst_n = 0 asserts the asynchronous reset for the whole cycle, which the
    logic releases on the second rising edge with rst_n high. timbre_dither
    (filter.Dither) shares that reset: hold it in reset while reset_n is 0.
    """

    def __init__(self, settle_cycles=SETTLE_CYCLES, hold_cycles=HOLD_CYCLES):
        self.settle_cycles = settle_cycles
        self.hold_cycles = hold_cycles
        self.reset()

    def reset(self):
        """Assert the asynchronous reset."""
        self.reset_sync = (0, 0)
        self.early_sample = 0
        self.registers = Registers()
        self.sequencer = Sequencer(self.settle_cycles, self.hold_cycles)
        self.counter = Counter()
        self.finder = Finder()
        self.filter = LoopFilter(self.registers.gains, MID_FINE)
        self.drift = Drift()
        self.lock_detector = LockDetector()
        self.monitor = Monitor()
        self.bus = Bus()

    @property
    def reset_n(self):
        return self.reset_sync[1]

    def p(self, early):
        """Return the proportional bit for the detector's present early bit, with no register."""
        return int(self.sequencer.track and not early)

    @property
    def locked(self):
        """Return the lock detector's flag, dropped outside tracking."""
        return int(self.lock_detector.locked and self.sequencer.track)

    def status(self):
        """Return this cycle's status sources."""
        filter_output = self.filter.output
        return Status(state=int(self.sequencer.state), locked=self.locked,
                      lost=self.lock_detector.lost, finder_error=self.sequencer.error,
                      coarse_limit=self.drift.limit, alarm=self.monitor.alarm, armed=self.monitor.armed,
                      busy=self.finder.output.busy, range_code=self.sequencer.r, coarse_code=self.sequencer.c,
                      fine_integer=filter_output.integrator >> 6, fine_code=filter_output.base_code,
                      last_count=self.monitor.last_count, alarm_count=self.monitor.alarm_count,
                      gate_count=self.counter.output.gate_count)

    def peek(self, address):
        """Return the read data at an address without a read strobe."""
        return self.registers.read(address, self.status())

    def read(self, address):
        """Drive a read for the next edge and return this cycle's read data."""
        self.access(address)
        self.bus.read_enable = 1
        return self.peek(address)

    def write(self, address, data):
        """Drive a write for the next edge."""
        check_word("write_data", data, WORD_MAX)
        self.access(address)
        self.bus.write_enable = 1
        self.bus.write_data = int(data)

    def access(self, address):
        check_word("address", address, ADDRESS_MAX)
        if (self.bus.write_enable or self.bus.read_enable) and self.bus.address != address:
            raise ValueError(f"the bus already holds address {self.bus.address:#x} this cycle")
        self.bus.address = int(address)

    def output(self):
        filter_output = self.filter.output
        return ControlOutput(r=self.sequencer.r, c=self.sequencer.c, hold_n=self.sequencer.hold_n,
                             div_sel=self.sequencer.div_sel, locked=self.locked,
                             alarm=self.monitor.alarm, count_step=self.counter.output.step,
                             state=self.sequencer.state, track=self.sequencer.track,
                             base=filter_output.base, fraction=filter_output.fraction,
                             clear=filter_output.clear, handover=filter_output.handover,
                             base_code=filter_output.base_code)

    def clock(self, early, gray, rst_n=1):
        """Run one reference cycle and return the outputs after its rising edge."""
        early = check_bit("early", early)
        gray = check_word("gray", gray, 15)
        bus, self.bus = self.bus, Bus()
        if not check_bit("rst_n", rst_n):
            self.reset()
            return self.output()

        # Hold every block in reset until the synchroniser lets go
        if not self.reset_n:
            self.reset_sync = (1, self.reset_sync[0])
            return self.output()

        # Sample the detector on the falling edge, then clock every block
        self.early_sample = early
        self.rise(gray, bus)
        return self.output()

    def sequencer_input(self):
        """Return timbre_seq's inputs in the present cycle."""
        registers = self.registers
        counter_output = self.counter.output
        finder_output = self.finder.output
        request = self.drift_request()
        return SequencerInput(
            enable=registers.enable, n16=registers.n16, manual=registers.manual,
            auto_relock=registers.auto_relock, restart=registers.restart,
            manual_range=registers.manual_range, manual_coarse=registers.manual_coarse,
            manual_fine=registers.manual_fine, gate_done=counter_output.gate_done,
            pick_done=finder_output.pick_done, solve_done=finder_output.solve_done,
            finder_error=finder_output.error, finder_range=finder_output.range,
            finder_coarse=finder_output.coarse, finder_fine=finder_output.fine,
            coarse_up=request.coarse_up, coarse_down=request.coarse_down, lost=self.lock_detector.lost)

    def drift_request(self):
        """Return the drift tracker's requests in the present cycle."""
        return self.drift.outputs(self.sequencer.track, self.filter.output.integrator >> 6, self.sequencer.c)

    @property
    def monitor_arm(self):
        """Return the monitor's arm input in the present cycle."""
        return int(self.locked and not self.monitor.armed)

    @property
    def monitor_disarm(self):
        """Return the monitor's disarm input in the present cycle."""
        return self.sequencer.reset_request(self.sequencer_input())

    def rise(self, gray, bus):
        """Clock every block on one rising edge."""
        registers = self.registers
        sequencer = self.sequencer
        fine_integer = self.filter.output.integrator >> 6
        counter_output = self.counter.output

        # Form this cycle's combinational signals
        load, track, clear = sequencer.load, sequencer.track, sequencer.counter_clear
        gate_start, finder_start, div_sel = sequencer.gate_start, sequencer.finder_start, sequencer.div_sel
        inputs = self.sequencer_input()
        recentre = self.drift_request().recentre
        gains = registers.gains
        ki_shift = gains.ki_shift[gains.gear(self.filter.cycle)]
        arm, disarm = self.monitor_arm, sequencer.reset_request(inputs)
        clear_alarm = registers.clear_alarm(bus.address, bus.read_enable)
        lost = self.lock_detector.lost

        # Clock every block
        self.finder.clock(div_sel, finder_start, counter_output.gate_done, counter_output.gate_count)
        self.counter.clock(gray, clear, gate_start, track)
        self.filter.gains = gains
        if load:
            self.filter.release(sequencer.fine_preset)
        else:
            self.filter.clock(self.early_sample, recentre, hold_word=sequencer.leaving(inputs))
        self.drift.clock(track, clear, fine_integer, sequencer.c)
        self.lock_detector.clock(track, clear, div_sel, self.early_sample, fine_integer, ki_shift,
                                 counter_output.window_done, counter_output.window_count,
                                 registers.lock_span, registers.run_limit)
        self.monitor.clock(arm, disarm, div_sel, registers.threshold, counter_output.window_done,
                           counter_output.window_count, clear_alarm)
        sequencer.clock(inputs)
        registers.clock(bus.address, bus.write_data, bus.write_enable, bus.read_enable, lost)
