"""Register activity in lock

A cocotb module for the flow bench. It runs timbre_ctrl from reset to lock at
N = 16 around the model's plant on the typical record (the logic bench's
cold_start_n16 case and its checks), then records each register bit named in
the file $TIMBRE_REGISTERS (one RTL name a line, such as filter.integrator[3])
and the input early over TIMBRE_CYCLES cycles of steady lock, one sample a
reference edge. The registers named in $TIMBRE_PRESCALER_REGISTERS change on
the prescaler's edges, so they are sampled on every rising prescaler edge
instead. It writes $TIMBRE_ACTIVITY as JSON: the reference cycles, the
prescaler edges and, for each name, its transitions and the samples it was
high.
"""

import json
import os
import re
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "tests" / "cocotb"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from logic_cases import cold_start  # noqa: E402

NAME = re.compile(r"^([A-Za-z_][\w.]*?)(?:\[(\d+)\])?$")
INPUTS = ("early",)


def handle_of(dut, name):
    """Return (handle, bit) of an RTL register bit such as filter.integrator[3]; bit is None for a scalar."""
    match = NAME.match(name)
    if not match:
        raise ValueError(f"can't read the register name {name!r}")
    handle = dut
    for part in match.group(1).split("."):
        handle = getattr(handle, part)
    return handle, None if match.group(2) is None else int(match.group(2))


class Recorder:
    """Counts each bit's transitions and high samples, one sample a call."""

    def __init__(self, dut, names):
        self.bits = [(name, *handle_of(dut, name)) for name in names]
        self.last = {}
        self.transitions = {name: 0 for name in names}
        self.high = {name: 0 for name in names}
        self.cycles = 0

    def sample(self, when):
        self.cycles += 1
        for name, handle, bit in self.bits:
            value = handle.value
            if not value.is_resolvable:
                raise AssertionError(f"{when}: {name} is unknown")
            level = (int(value) >> (bit or 0)) & 1
            if name in self.last and self.last[name] != level:
                self.transitions[name] += 1
            self.last[name] = level
            self.high[name] += level

    def __call__(self, bench, sample):
        self.sample(f"cycle {sample.cycle}")


async def on_prescaler(dut, recorder):
    """Sample the prescaler domain on each rising prescaler edge, before the edge's update."""
    while True:
        await RisingEdge(dut.prescaler)
        recorder.sample(f"prescaler edge {recorder.cycles + 1}")


@cocotb.test()
async def lock_activity(dut):
    """Lock at N = 16, then record the registers' activity in steady lock."""
    names = Path(os.environ["TIMBRE_REGISTERS"]).read_text().split()
    fast = Path(os.environ["TIMBRE_PRESCALER_REGISTERS"]).read_text().split()
    cycles = int(os.environ.get("TIMBRE_CYCLES", "1024"))
    bench, codes = await cold_start(dut, 1, name="activity")

    # Record in steady lock
    recorder = Recorder(dut, [name for name in names if name not in fast] + list(INPUTS))
    prescaler = Recorder(dut, fast)
    bench.hooks.append(recorder)
    watcher = cocotb.start_soon(on_prescaler(dut, prescaler))
    for _ in range(cycles):
        sample = await bench.step()
        assert sample.locked, f"lock flag fell at edge {sample.cycle}"
    watcher.cancel()
    bench.log(f"recorded {len(recorder.bits)} bits over {recorder.cycles} cycles and {len(prescaler.bits)} bits "
              f"over {prescaler.cycles} prescaler edges in lock at codes {codes}")
    Path(os.environ["TIMBRE_ACTIVITY"]).write_text(json.dumps(
        {"cycles": recorder.cycles, "prescaler_edges": prescaler.cycles,
         "transitions": {**recorder.transitions, **prescaler.transitions},
         "high": {**recorder.high, **prescaler.high}}, indent=1))
