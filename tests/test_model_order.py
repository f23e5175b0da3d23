"""Step order of the closed loop"""

import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import model_order_records as cases  # noqa: E402
from model.corner import load  # noqa: E402
from model.dco import Dco, linear_table  # noqa: E402
from model.filter import LoopFilter  # noqa: E402
from model.loop import Codes, LoopParameters, Reference, finder_case, simulate  # noqa: E402
from model.plant import Delays, Plant  # noqa: E402
from model.system import System, cold_start  # noqa: E402

OLD = json.loads((CASES / "model_order_records.json").read_text())

# Delays the blocks bench measured at tt, wires 2, on the schematic
MEASURED_TT = {"divider_n12_ps": 73.8586, "divider_n16_ps": 74.1505, "detector_offset_ps": 2.84,
               "code_delay_ps": 301.7, "release_delay_ps": 249.3, "count_delay_ps": 76.0, "handover_ps": 146.5,
               "dither_delay_ps": 302.2, "p_delay_ps": 121.2}
LOOP_TT = {name: MEASURED_TT[name] for name in ("detector_offset_ps", "code_delay_ps", "handover_ps",
                                                 "dither_delay_ps", "p_delay_ps")}

# The old order took the fine code after the sample when one landed before the last count it clocked
# Every other column must match to the digit.
SAMPLED_AFTER = "fine"


def compare(found, kept, name):
    """Check a new record's columns against the old order's kept digests and values."""
    for column, old in kept.items():
        if not isinstance(old, dict) or column == SAMPLED_AFTER:
            continue
        values = np.asarray(getattr(found, column), dtype=float)
        new = [None if not np.isfinite(value) else round(float(value), cases.DIGITS)
               for value in values[old["from"]:]]
        assert new == old["values"], f"{name}: {column}"
        assert cases.digest(values) == old["digest"], f"{name}: {column}"


def fine_changes(monkeypatch, owner, method):
    """Log every fine code the DCO takes as (time, fine)."""
    log = []
    original = getattr(owner, method)

    def logged(self, time, *codes):
        log.append((time, codes[0]))
        return original(self, time, *codes)

    monkeypatch.setattr(owner, method, logged)
    return log


def fine_at(log, start, time):
    """Return the fine code at the DCO at a time from a log of changes."""
    fine = start
    for when, code in log:
        if when > time:
            break
        fine = code
    return fine


# Records of the old order

@pytest.mark.parametrize("name", sorted(cases.SYSTEM_CASES))
def test_system_repeats_the_old_order_where_it_was_valid(name):
    print(f"order: System case {name} gives the old order's record, the fine code at the sample aside")
    record = cases.system_case(name)
    compare(record, OLD["system"][name], name)
    differ = np.count_nonzero(record.fine[cases.SYSTEM_KEEP_FROM:] != OLD["system"][name]["fine"]["values"])
    print(f"  fine code at the sample differs at {differ} of the kept edges")


@pytest.mark.parametrize("name", sorted(cases.LOOP_CASES))
def test_simulate_repeats_the_old_order_where_it_was_valid(name):
    print(f"order: simulate case {name} gives the old order's record, the fine code at the sample aside")
    record = simulate(cases.loop_parameters(name))
    assert record.slips == OLD["loop"][name]["slips"]
    compare(record, OLD["loop"][name], name)


def test_a_start_from_a_state_repeats_the_old_order():
    print("order: a state captured and started in the old order's window gives the old record")
    state, started = cases.loop_captured()
    old = OLD["loop"]["started"]
    assert [state.count, state.fine, state.p] == old["state"] and started.slips == old["slips"]
    compare(started, old, "started")


# The fine code at the sample

def test_system_records_the_fine_code_at_the_dco_at_the_sample(monkeypatch):
    print("order: System's fine column is the DCO's fine code at each sample, with the hand-over past a change")
    log = fine_changes(monkeypatch, Plant, "step_fine")
    name = "early_p_n12"
    n, phase, cycles, changes = cases.SYSTEM_CASES[name]
    corner = load(cases.RECORD)
    delays = replace(corner.delays, **changes)
    system = System(corner.table, delays, n=n, dco_phase=phase)
    system.run(cycles)
    record = system.record()
    expected = [fine_at(log, 16, k * 4000.0 + delays.detector_offset_ps) for k in range(record.cycles)]
    assert list(record.fine) == expected


def test_simulate_records_the_fine_code_at_the_dco_at_the_sample(monkeypatch):
    print("order: simulate's fine column is the DCO's fine code at each sample")
    log = fine_changes(monkeypatch, Dco, "change")
    parameters = cases.loop_parameters("handover_40_n16")
    record = simulate(parameters)
    expected = [fine_at(log, parameters.fine_preset, time + parameters.detector_offset_ps)
                for time in record.reference_ps]
    assert list(record.fine) == expected


# The measured delays

@pytest.mark.parametrize("n", [12, 16])
def test_system_locks_on_the_measured_tt_delays(n):
    print(f"order: N = {n} locks from reset on the delays measured at tt, hand-over after the p delay")
    corner = load(cases.RECORD)
    delays = Delays(**MEASURED_TT)
    assert delays.handover_ps > delays.p_delay_ps
    system, locked = cold_start(corner.table, delays, n, 25.0, 0.4)
    assert locked is not None and locked < 2000 and system.record().slips() == 0
    print(f"  lock flag at edge {locked}")


@pytest.mark.parametrize("dither_ps", [150.0, 250.0, 302.2])
def test_simulate_runs_the_measured_tt_dither_delays(dither_ps):
    print(f"order: simulate runs the tt delays with a {dither_ps} ps dither delay, reference modulated")
    parameters = finder_case(16, 0.002, cycles=2500, **{**LOOP_TT, "dither_delay_ps": dither_ps},
                             reference=Reference(modulation_ps=5.0, modulation_mhz=10.0))
    record = simulate(parameters)
    assert record.slips == 0
    assert np.all(np.diff(record.dco.starts) >= 0)


def test_a_new_p_leaves_later_fine_codes_waiting():
    print("order: taking a p with none on its way applies no fine code due after the new p")
    table = linear_table(4.0)
    parameters = LoopParameters(table=table, **LOOP_TT)
    dco = Dco(table, 0, 32)
    dco.start(0.0, 0.0, 16, 0)
    codes = Codes(parameters, dco, LoopFilter(parameters.gains, 16).output)
    codes.fine_times.append(500.0)
    codes.fine_values.append(17)
    codes.set_p(300.0, 1)
    assert dco.starts == [0.0] and list(codes.fine_times) == [500.0]
    codes.apply_until(600.0)
    assert dco.starts == [0.0, 300.0, 500.0] and (codes.p, codes.fine) == (1, 17)


@pytest.mark.parametrize("cycle, offset_ps", [(380, 2280.0), (399, 150.5), (399, 4002.0), (250, 1000.0)])
def test_a_run_started_from_its_own_state_repeats_it_on_the_tt_delays(cycle, offset_ps):
    print(f"order: a state at cycle {cycle}, {offset_ps} ps after its edge, repeats the run on the tt delays")
    parameters = finder_case(16, 0.004, cycles=600, **LOOP_TT)
    full = simulate(parameters)
    time = parameters.reference.edges(parameters.cycles)[cycle] + offset_ps
    captured = simulate(parameters, capture=(cycle, time))
    again = simulate(parameters, start=captured.state)
    for name in ("early", "fine", "p", "integrator", "gear", "phase_error_ps", "feedback_ps", "frequency_ghz"):
        assert np.array_equal(getattr(again, name), getattr(full, name)[cycle:]), name


@pytest.mark.parametrize("offset_ps", [140.0, 4002.9, 4146.0])
def test_a_state_outside_the_new_window_fails(offset_ps):
    print(f"order: a state {offset_ps} ps after its edge is refused on the tt delays (window 146.5 to 4002.84 ps)")
    parameters = finder_case(16, 0.004, cycles=600, **LOOP_TT)
    time = parameters.reference.edges(parameters.cycles)[390] + offset_ps
    with pytest.raises(ValueError):
        simulate(parameters, capture=(390, time))


# Rules that stay

def test_delays_keep_the_rules_of_real_ordering_hazards():
    print("order: a hand-over past the p delay is taken, one past the release or a dither into the sample is not")
    Delays(**MEASURED_TT)
    Delays(handover_ps=40.0, p_delay_ps=20.0, release_delay_ps=40.0)
    for bad in ({"handover_ps": 250.0}, {"handover_ps": -1.0}, {"dither_delay_ps": 100.0, "handover_ps": 100.0},
                {"p_delay_ps": 2.0}, {"code_delay_ps": 240.0}):
        with pytest.raises(ValueError):
            Delays(**{**MEASURED_TT, **bad})


def test_loop_parameters_keep_the_rules_of_real_ordering_hazards():
    print("order: simulate takes a hand-over past the p delay, not one past the next sample")
    table = linear_table(4.0)
    LoopParameters(table=table, **LOOP_TT)
    LoopParameters(table=table, handover_ps=150.0, p_delay_ps=150.0)
    for bad in ({"handover_ps": 4002.84}, {"handover_ps": -1.0}, {"p_delay_ps": 2.0},
                {"dither_delay_ps": 0.0}):
        with pytest.raises(ValueError):
            LoopParameters(table=table, **{**LOOP_TT, **bad})
