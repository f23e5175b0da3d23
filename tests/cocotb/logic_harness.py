"""Closed-loop harness of the logic bench

Runs timbre_ctrl in Icarus edge by edge around the model's plant. After each
rising reference edge j the harness reads the logic's outputs. DRIVE_PS
after the edge it drives early with the decision of edge j, settled before
the falling edge on which timbre_ctrl samples it, and the bus, and reads p,
which the plant takes at the p delay, then hands the range, coarse and hold
to the plant (model.plant.Plant.apply). It then pulses the prescaler input on
each prescaler count that sees update j (Plant.next_count, up to edge j + 1
plus the hand-over), at the count's DCO edge less the hand-over, and reads
f at the end of each pulse, which the plant takes at the count plus the
dither delay. Last it takes the decision and the Gray count of edge j + 1
(Plant.sample) and drives g before that edge.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.control import (ALARM_COUNT, CODES, CONTROL, FINE_CODE, GEAR0, GEAR1, KF,  # noqa: E402
                           KI_SHIFTS, LAST_COUNT, MANUAL, STATUS, THRESHOLDS)
from model.plant import binary  # noqa: E402
from model.sequencer import State  # noqa: E402

# Inputs change this long after a rising edge, p and reads this long after that
DRIVE_PS = 1
READ_PS = 1

# Prescaler pulse width, and the least gap before the next reference edge
PULSE_PS = 50
EDGE_GAP_PS = 2

OUTPUTS = ("read_data", "r", "c", "f", "p", "hold_n", "div_sel", "locked", "alarm", "count_step")
GRAY_STATES = 16

__all__ = ["ALARM_COUNT", "CODES", "CONTROL", "FINE_CODE", "GEAR0", "GEAR1", "KF", "KI_SHIFTS", "LAST_COUNT",
           "MANUAL", "STATUS", "THRESHOLDS", "State", "Bench", "CaseFailure", "Probe", "Sample", "Status", "check",
           "fine_of", "control_word", "manual_word"]


class CaseFailure(AssertionError):
    """A case's expectation that the logic did not meet."""


def check(condition, reason):
    """Fail the case with a reason unless the condition holds."""
    if not condition:
        raise CaseFailure(reason)


def fine_of(word):
    """Return the fine code of a thermometer word f[30:0], or None for a word with a bubble."""
    fine = bin(word).count("1")
    return fine if word == (1 << fine) - 1 else None


def control_word(enable=1, n16=1, restart=0, manual=0, auto_relock=1):
    """Return the control register's word (register map, address 0x00)."""
    return enable | n16 << 1 | restart << 2 | manual << 3 | auto_relock << 4


def manual_word(range_code, coarse, fine):
    """Return the manual codes register's word (address 0x01)."""
    return range_code | coarse << 2 | fine << 8


@dataclass(frozen=True)
class Status:
    """Fields of the status register (address 0x08)."""

    state: int
    locked: int
    lost: int
    error: int
    limit: int
    alarm: int
    armed: int
    busy: int
    clamped: int

    @classmethod
    def of(cls, word):
        return cls(state=word & 0xF, locked=word >> 4 & 1, lost=word >> 5 & 1, error=word >> 6 & 1,
                   limit=word >> 7 & 1, alarm=word >> 8 & 1, armed=word >> 9 & 1, busy=word >> 10 & 1,
                   clamped=word >> 11 & 1)


@dataclass(frozen=True)
class Sample:
    """The logic's outputs just after one rising edge, and the plant around it.

    data is read_data at the parked address of the cycle before the edge.
    fine is the fine code of f at the edge, p the p that the edge's decision
    drives. count is the prescaler edges the plant counted up to this edge,
    unwrapped from the Gray codes the harness drove. frequency_ghz is the
    DCO's mean frequency over the cycle that starts at this edge, and counts
    the prescaler pulses of that cycle.
    """

    cycle: int
    rst_n: int
    r: int
    c: int
    fine: int
    p: int
    hold_n: int
    div_sel: int
    locked: int
    alarm: int
    step: int
    address: int
    data: int
    early: int
    count: int
    frequency_ghz: float
    counts: int = 0

    @property
    def has_status(self):
        return self.address == STATUS

    @property
    def status(self):
        if self.address != STATUS:
            raise CaseFailure(f"cycle {self.cycle}: read_data holds address {self.address:#x}, not the status")
        return Status.of(self.data)

    @property
    def state(self):
        return self.status.state

    @property
    def codes(self):
        """Range, coarse and fine integer part from the codes register (address 0x09)."""
        if self.address != CODES:
            raise CaseFailure(f"cycle {self.cycle}: read_data holds address {self.address:#x}, not the codes")
        return self.data & 0x3, self.data >> 2 & 0x3F, self.data >> 8 & 0x1F


class Probe:
    """Records a net inside timbre_ctrl after every edge, by its hierarchical path."""

    def __init__(self, bench, path):
        handle = bench.dut
        try:
            for name in path.split("."):
                handle = getattr(handle, name)
        except AttributeError:
            raise CaseFailure(f"timbre_ctrl has no net {path}, so the case can't observe it") from None
        self.path = path
        self.handle = handle
        self.values = {}
        bench.hooks.append(self)

    def __call__(self, bench, sample):
        value = self.handle.value
        if not value.is_resolvable:
            raise CaseFailure(f"cycle {sample.cycle}: {self.path} is unknown ({value})")
        self.values[sample.cycle] = int(value)


class Bench:
    """timbre_ctrl around one plant, one reference cycle a step."""

    def __init__(self, dut, plant, name, log):
        self.dut = dut
        self.plant = plant
        self.name = name
        self.log_line = log
        self.period_ps = int(round(plant.reference_period_ps))
        delays = plant.delays
        if not DRIVE_PS + READ_PS + delays.handover_ps < delays.p_delay_ps:
            raise CaseFailure(f"the plant's p delay ({delays.p_delay_ps} ps) comes before the harness drives early")
        self.edge = -1
        self.release_edge = None
        self.rst_n = 0
        self.park = STATUS
        self.rotation = None
        self.address = STATUS
        self.early_next = 0
        self.counts = [0]
        self.errors = [math.nan]
        self.last_gray = 0
        self.count = 0
        self.samples = []
        self.hooks = []

    def log(self, message):
        self.log_line(f"{self.name}: {message}")

    async def start(self, reset_cycles=4, release=True):
        """Drive every input, start the reference clock, hold the reset and release it."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.address.value = self.park
        dut.write_data.value = 0
        dut.write_enable.value = 0
        dut.read_enable.value = 0

        # Present edge 0's decision and count
        early, code = self.plant.sample(0)
        self.early_next = early
        self.last_gray = code
        dut.early.value = 0
        dut.prescaler.value = 0
        dut.g.value = code
        self.clock = Clock(dut.clk, self.period_ps, unit="ps")
        self.clock.start(start_high=False)
        for _ in range(reset_cycles):
            await self.step(rst_n=0)
        if release:
            await self.reset(0)

    async def step(self, write=None, read=None, strobe=True, rst_n=None):
        """Run one reference cycle and return its Sample, with the read data when a read was asked.

        A write (address, data) or a read (address) is driven after the edge
        and takes effect at the next one; a read returns read_data before that
        edge, and strobe raises read_enable with it.
        """
        dut = self.dut
        await RisingEdge(dut.clk)
        await ReadOnly()
        self.edge += 1
        edge = self.edge
        self.now = 0

        # Read every output, failing on an unknown bit
        values = {}
        for name in OUTPUTS:
            value = getattr(dut, name).value
            if not value.is_resolvable:
                raise CaseFailure(f"cycle {edge}: output {name} is unknown ({value})")
            values[name] = int(value)
        fine = fine_of(values["f"])
        check(fine is not None, f"cycle {edge}: f = {values['f']:031b} is not a thermometer code")

        plant = self.plant
        early = self.early_next
        parked = self.address

        # Drive the decision of this edge and the bus, then read p and read_data
        await self.wait_until(DRIVE_PS)
        if rst_n is not None:
            self.rst_n = rst_n
        dut.rst_n.value = self.rst_n
        dut.early.value = early
        address = self.park if self.rotation is None else self.rotation[edge % len(self.rotation)]
        dut.write_enable.value = 0
        dut.read_enable.value = 0
        if write is not None:
            address, data = write
            dut.write_data.value = data
            dut.write_enable.value = 1
        elif read is not None:
            address = read
            dut.read_enable.value = int(strobe)
        dut.address.value = address
        self.address = address
        await self.wait_until(DRIVE_PS + READ_PS)
        p = self.resolved("p", edge)
        word = self.resolved("read_data", edge, f" at {address:#x}") if read is not None else None

        # Hand p and the reference domain's outputs to the plant
        plant.set_p(edge, p)
        plant.apply(edge, values["r"], values["c"], hold_n=values["hold_n"], n16=values["div_sel"])

        # Pulse the prescaler on every count that sees this update
        following = (edge + 1) * plant.reference_period_ps + plant.delays.handover_ps
        pulses = await self.pulse_counts(edge, following, DRIVE_PS + READ_PS + 1)

        # Take the decision and the count of the next edge, and drive the count with the last write of the cycle
        start = edge * plant.reference_period_ps
        frequency = plant.mean_frequency_ghz(start, start + plant.reference_period_ps)
        early_next, gray_next = plant.sample(edge + 1)
        self.early_next = early_next
        count = self.count
        self.count += (binary(gray_next) - binary(self.last_gray)) % GRAY_STATES
        self.last_gray = gray_next
        self.counts.append(self.count)
        self.errors.append(plant.phase_error_ps)
        dut.g.value = gray_next

        sample = Sample(cycle=edge, rst_n=self.rst_n, r=values["r"], c=values["c"], fine=fine, p=p,
                        hold_n=values["hold_n"], div_sel=values["div_sel"], locked=values["locked"],
                        alarm=values["alarm"], step=values["count_step"], address=parked,
                        data=values["read_data"], early=early, count=count, frequency_ghz=frequency,
                        counts=pulses)
        self.samples.append(sample)
        for hook in self.hooks:
            hook(self, sample)
        if read is None:
            return sample
        return sample, word

    def resolved(self, name, edge, where=""):
        """Return an output's value now, failing on an unknown bit."""
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise CaseFailure(f"cycle {edge}: {name}{where} is unknown ({value})")
        return int(value)

    async def wait_until(self, offset):
        """Wait until a time after the present reference edge, in ps."""
        if offset > self.now:
            await Timer(offset - self.now, unit="ps")
            self.now = offset

    async def pulse_counts(self, edge, before, earliest):
        """Pulse the prescaler on each plant count before a time; return how many.

        Each pulse rises at the count's DCO edge less the hand-over, no earlier
        than `earliest` ps after the reference edge and ending EDGE_GAP_PS
        before the next, and f is read as it falls.
        """
        plant, dut = self.plant, self.dut
        reference = edge * plant.reference_period_ps + plant.delays.handover_ps
        latest = self.period_ps - PULSE_PS - EDGE_GAP_PS
        pulses = 0
        count_time = plant.next_count(before)
        while count_time is not None:
            rise = min(max(round(count_time - reference), earliest), latest)
            if rise < self.now + 1:
                raise CaseFailure(f"cycle {edge}: prescaler counts {PULSE_PS} ps or less apart, faster than the "
                                  "harness drives them")
            await self.wait_until(rise)
            dut.prescaler.value = 1
            await self.wait_until(rise + PULSE_PS)
            fine = fine_of(self.resolved("f", edge))
            check(fine is not None, f"cycle {edge}: f after a prescaler count is not a thermometer code")
            dut.prescaler.value = 0
            plant.set_fine(count_time, fine)
            pulses += 1
            count_time = plant.next_count(before)
        return pulses

    async def write(self, address, data):
        """Write a register, taken at the next edge.

        The registers leave reset only on the second edge that sees rst_n high,
        so a write asked for before then waits for it.
        """
        while self.release_edge is not None and self.edge < self.release_edge + 1:
            await self.step()
        return await self.step(write=(address, data))

    async def read(self, address, strobe=True):
        """Return the word at an address; a read of the status clears its sticky bits."""
        _, word = await self.step(read=address, strobe=strobe)
        return word

    async def peek(self, address):
        """Return the word at an address without a read strobe."""
        return await self.read(address, strobe=False)

    async def park_at(self, address):
        """Keep read_data at an address, and run until the last sample holds it."""
        self.park = address
        while not self.samples or self.samples[-1].address != address:
            await self.step()

    async def run(self, cycles, until=None):
        """Run up to `cycles` cycles; return the first sample that meets `until`, or None."""
        for _ in range(cycles):
            sample = await self.step()
            if until is not None and until(sample):
                return sample
        return None

    async def reset(self, cycles):
        """Hold rst_n low for a number of cycles, then release it; the next edge is the first that sees it high."""
        for _ in range(cycles):
            await self.step(rst_n=0)
        self.release_edge = self.edge + 1
        self.rst_n = 1
        self.dut.rst_n.value = 1

    def window_count(self, edge, length=64):
        """Return the prescaler edges the plant counted over `length` cycles up to an edge."""
        if not 0 <= edge - length < edge < len(self.counts):
            raise CaseFailure(f"no count of the {length} cycles up to edge {edge}: {len(self.counts)} edges run")
        return self.counts[edge] - self.counts[edge - length]

    def slips(self, first, last):
        """Return the cycle slips between two edges: changes of the fb edge paired with the reference edge.

        The plant gives the phase error against the fb edge paired at the
        release, so a slip moves it by a whole reference period. Edges with
        the dividers held carry no phase error and are passed over.
        """
        slips = 0
        previous = None
        for error in self.errors[max(first, 0):last + 1]:
            if math.isnan(error):
                previous = None
                continue
            pairing = round(error / self.period_ps)
            if previous is not None and pairing != previous:
                slips += 1
            previous = pairing
        return slips

    def since(self, edge):
        """Return the samples from an edge on."""
        return self.samples[edge:]
