"""Monitor replay test"""

import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, with_timeout

REFERENCE_PS = 4000
SPARE_CYCLES = 8
SHOWN = 10


def read_trace(path, cycles):
    """Return the harness's result words, failing on a short or unreadable file."""
    words = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        try:
            words.append(int(text, 16))
        except ValueError:
            raise AssertionError(f"{path}, line {number}: unreadable result word {text!r}") from None
    if len(words) != cycles:
        raise AssertionError(f"{path}: {len(words)} result words for {cycles} edges")
    return np.asarray(words, dtype=np.int64)


@cocotb.test()
async def replay(dut):
    """Replay every edge and compare alarm and window counts with the model.

    bench/monitor_run.py passes MONITOR_EXPECTED (numpy file of the model's
    alarm and window arrays) and MONITOR_TRACE (the harness's result file).
    """
    expected = np.load(os.environ["MONITOR_EXPECTED"])
    alarm, window = expected["alarm"], expected["window"]
    cycles = alarm.size
    dut._log.info(f"replaying {cycles} edges")

    # Run the whole record without a Python step per edge
    Clock(dut.clk, REFERENCE_PS, unit="ps", impl="gpi").start(start_high=False)
    await with_timeout(RisingEdge(dut.done), (cycles + SPARE_CYCLES) * REFERENCE_PS, "ps")

    # Compare edge by edge
    trace = read_trace(os.environ["MONITOR_TRACE"], cycles)
    rtl_alarm = trace >> 11 & 1
    rtl_window = trace & 0x7FF
    wrong = np.flatnonzero((rtl_alarm != alarm) | (rtl_window != window))
    if wrong.size:
        shown = ", ".join(f"replay edge {edge}: RTL alarm {rtl_alarm[edge]} window {rtl_window[edge]:#05x}, model alarm "
                          f"{alarm[edge]} window {window[edge]:#05x}" for edge in wrong[:SHOWN])
        raise AssertionError(f"{wrong.size} edges differ from the model: {shown}")
    dut._log.info(f"{cycles} edges match the model, {int(np.count_nonzero(np.diff(rtl_alarm) > 0))} alarm rises")
