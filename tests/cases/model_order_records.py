"""Closed-loop records at delays of the old order

Writes tests/cases/model_order_records.json, the records that System and
simulate give at delays whose hand-over lies below the p delay, where the
order before the hand-over could pass the p delay (a count clocked to the
next edge plus the hand-over before that edge's sample and p) already ran.
The test of the step order runs the same cases on today's model and
compares. The file holds each column's values over the last stretch of
the run (from SYSTEM_KEEP_FROM, or the last LOOP_KEPT cycles) and a
digest of every column over the whole run.

The file kept here was written at commit f5015ff, whose step order it
holds, and names that in its source field. Run on a later model the script
writes that model's records, so keep the file as it is.

    build/venv/bin/python tests/cases/model_order_records.py [--source TEXT]
"""

import argparse
import hashlib
import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.corner import load  # noqa: E402
from model.filter import Gains  # noqa: E402
from model.loop import Reference, finder_case, simulate  # noqa: E402
from model.system import System  # noqa: E402

OUTPUT = Path(__file__).resolve().parent / "model_order_records.json"
RECORD = Path(__file__).resolve().parent / "model_corner_tt.json"
DIGITS = 6

# Gains of commit f5015ff, which the kept file holds, set here since the reset gains moved on
GAINS = Gains(ki_shift=(1, 4, 5), gear_length=(100, 200), kf=(2, 1, 0))

# System cases: N, DCO phase at reset, cycles, delays replaced in the tt record's
SYSTEM_CASES = {
    "record_delays_n16": (16, 0.4, 1700, {}),
    "early_p_n12": (12, 0.2, 1700, {"handover_ps": 38.0, "p_delay_ps": 60.0, "dither_delay_ps": 120.0}),
    "late_handover_n16": (16, 0.0, 1700, {"handover_ps": 110.0, "p_delay_ps": 150.0, "release_delay_ps": 249.3,
                                         "code_delay_ps": 301.7, "dither_delay_ps": 200.0}),
}
SYSTEM_KEEP_FROM = 1540

# simulate cases: N, frequency error, cycles, parameters replaced
LOOP_CASES = {
    "handover_40_n16": (16, 0.004, 600, {"handover_ps": 40.0}),
    "late_handover_n12": (12, -0.003, 600, {"handover_ps": 100.0, "p_delay_ps": 150.0, "dither_delay_ps": 45.0,
                                            "detector_offset_ps": 2.84,
                                            "reference": Reference(modulation_ps=5.0, modulation_mhz=10.0)}),
}
LOOP_KEPT = 150
CAPTURE = ("handover_40_n16", 300, 2000.0)


def digest(values):
    """Return the SHA-256 of a column rounded to DIGITS decimals."""
    rounded = np.round(np.asarray(values, dtype=float), DIGITS)
    return hashlib.sha256(np.ascontiguousarray(rounded).tobytes()).hexdigest()


def columns(record, names, keep_from):
    """Return each column's digest and its values from keep_from on, NaN as None."""
    found = {}
    for name in names:
        values = np.asarray(getattr(record, name), dtype=float)
        kept = [None if not np.isfinite(value) else round(float(value), DIGITS) for value in values[keep_from:]]
        found[name] = {"digest": digest(values), "from": keep_from, "values": kept}
    return found


SYSTEM_COLUMNS = ("phase_error_ps", "frequency_ghz", "range_code", "coarse", "fine", "p", "integrator", "locked",
                  "state", "early", "gray", "window")
LOOP_COLUMNS = ("reference_ps", "feedback_ps", "phase_error_ps", "early", "fine", "p", "integrator", "gear",
                "frequency_ghz")


def system_case(name):
    n, phase, cycles, changes = SYSTEM_CASES[name]
    corner = load(RECORD)
    system = System(corner.table, replace(corner.delays, **changes), n=n, dco_phase=phase)
    registers = system.control.registers
    registers.ki_shift, registers.kf, registers.gear_length = GAINS.ki_shift, GAINS.kf, GAINS.gear_length
    system.run(cycles)
    return system.record()


def loop_parameters(name):
    n, error, cycles, changes = LOOP_CASES[name]
    return finder_case(n, error, GAINS, cycles=cycles, **changes)


def loop_captured():
    """Return the state captured in CAPTURE's case and the run started from it."""
    name, cycle, offset = CAPTURE
    parameters = loop_parameters(name)
    instant = parameters.reference.edges(parameters.cycles)[cycle] + offset
    state = simulate(parameters, capture=(cycle, instant)).state
    return state, simulate(parameters, start=state)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--source", default="model as committed", help="the model the records come from")
    args = parser.parse_args()

    # Run every System case
    found = {"source": args.source, "system": {}, "loop": {}}
    for name in SYSTEM_CASES:
        record = system_case(name)
        found["system"][name] = columns(record, SYSTEM_COLUMNS, SYSTEM_KEEP_FROM)
        print(f"system {name}: {record.cycles} edges, lock flag at edge {record.first_lock()}", flush=True)

    # Run every simulate case, and the start from a captured state
    for name in LOOP_CASES:
        record = simulate(loop_parameters(name))
        found["loop"][name] = {"slips": record.slips,
                               **columns(record, LOOP_COLUMNS, record.reference_ps.size - LOOP_KEPT)}
        print(f"simulate {name}: {record.reference_ps.size} cycles, {record.slips} slips", flush=True)
    state, started = loop_captured()
    found["loop"]["started"] = {"slips": started.slips, "state": [int(state.count), int(state.fine), int(state.p)],
                                **columns(started, LOOP_COLUMNS, started.reference_ps.size - LOOP_KEPT)}
    print(f"simulate started at cycle {state.cycle}: {started.reference_ps.size} cycles", flush=True)

    OUTPUT.write_text(json.dumps(found, separators=(",", ":")) + "\n")
    print(f"wrote {OUTPUT.relative_to(ROOT)} ({OUTPUT.stat().st_size} bytes)", flush=True)


if __name__ == "__main__":
    main()
