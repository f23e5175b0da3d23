"""Loop model's dither and p"""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.dco import linear_table  # noqa: E402
from model.filter import Gains  # noqa: E402
from model.loop import PRESCALE, LoopParameters, finder_case, simulate  # noqa: E402

TIE_STRETCH_PS = 15.0


def held_case(fraction, **changes):
    """Return a loop on a linear table locked at fine code 16 plus a fraction, N = 16."""
    table = linear_table(4.0)
    period = 16 * table.period(0, 32, 16 + fraction)
    parameters = LoopParameters(table=table, n=16, **{"cycles": 1500, **changes})
    return replace(parameters, reference=replace(parameters.reference, period_ps=period))


def held_tie(record, parameters, first=1000):
    edges = record.dco_edges(first, parameters.cycles)
    residual = edges - np.arange(edges.size) * parameters.reference.period_ps / parameters.n
    return float(np.ptp(residual - residual.mean()))


def test_delays_out_of_order_fail():
    print("loop: p before the sample, a hand-over outside 0 to the next sample, no dither delay")
    table = linear_table(4.0)
    for bad in ({"p_delay_ps": 5.0, "detector_offset_ps": 10.0}, {"p_delay_ps": 0.0}, {"handover_ps": -1.0},
                {"handover_ps": 4000.0}, {"handover_ps": 3995.0, "detector_offset_ps": -10.0},
                {"dither_delay_ps": 0.0}, {"dither_delay_ps": 5.0, "detector_offset_ps": 10.0}):
        with pytest.raises(ValueError):
            LoopParameters(table=table, **bad)
    LoopParameters(table=table, handover_ps=150.0)


def test_p_follows_the_decision_of_its_own_edge():
    print("loop: p is the decision of the same edge, with no register")
    record = simulate(finder_case(16, 0.004, cycles=400))
    assert np.array_equal(record.p, 1 - record.early)


def test_dither_changes_the_fine_code_within_a_cycle():
    print("loop: the prescaler-clocked dither changes the code up to N / 4 times a cycle")
    parameters = held_case(0.5)
    record = simulate(parameters)
    changes = len(record.dco.starts) - 1
    assert changes <= parameters.cycles * (1 + parameters.n // PRESCALE) + 1

    # Check the periods alternate inside a held cycle at half a code
    start, end = record.reference_ps[1200], record.reference_ps[1201]
    periods = [period for time, period in zip(record.dco.starts, record.dco.periods) if start <= time < end]
    assert len(set(np.round(periods, 6))) >= 2


@pytest.mark.parametrize("n", [16, 12])
def test_each_sample_sees_the_last_update_in_the_last_gear(n):
    print(f"loop: at N = {n} the fine code at each sample comes from the update of the edge before")
    parameters = replace(finder_case(n, 0.002, cycles=600), gains=Gains(gear_length=(0, 0)))
    record = simulate(parameters)
    offset = record.fine[2:] - (record.integrator[1:-1] >> 6)
    assert set(np.unique(offset)) <= {0, 1}


def test_handover_delays_the_take_without_losing_the_lock():
    print("loop: a 40 ps hand-over moves the counts that see each update, and the loop still locks")
    record = simulate(finder_case(16, 0.004, cycles=800, handover_ps=40.0))
    assert record.slips == 0 and np.max(np.abs(record.phase_error_ps[400:])) < 25.0


def test_held_lock_keeps_under_the_stretch_row():
    print("loop: held TIE at half a code and at a whole code, N = 16")
    for fraction in (0.0, 0.5):
        parameters = held_case(fraction)
        record = simulate(parameters)
        tie = held_tie(record, parameters)
        print(f"  lock at fine 16 + {fraction}: held TIE {tie:.1f} ps pp, slips {record.slips}")
        assert record.slips == 0 and tie < TIE_STRETCH_PS


def test_dco_edges_lie_inside_the_cycles_asked():
    print("loop: DCO edges of a stretch of cycles")
    parameters = held_case(0.0, cycles=300)
    record = simulate(parameters)
    edges = record.dco_edges(100, 200)
    assert edges[0] >= record.reference_ps[100] and edges[-1] <= record.reference_ps[200]
    assert abs(edges.size - 100 * 16) <= 1
    with pytest.raises(ValueError):
        record.dco_edges(200, 100)


def test_final_gear_takes_ki_one_32nd():
    print("loop: Gains() ends in ki shift 5")
    assert Gains() == Gains(ki_shift=(2, 4, 5), gear_length=(100, 200), kf=(4, 1, 0))


# Start from a logged state

def stepped_case(cycles=600, step_cycle=400):
    """Return a finder start that locks, then a 0.5% reference step."""
    parameters = finder_case(16, 0.004, cycles=cycles)
    return replace(parameters, reference=replace(parameters.reference, step=0.005, step_cycle=step_cycle))


@pytest.mark.parametrize("cycle, offset_ps", [(380, 2280.0), (399, 150.5), (400, 3800.0), (250, 1000.0)])
def test_a_run_started_from_its_own_state_repeats_it(cycle, offset_ps):
    print(f"loop: the state captured at cycle {cycle}, {offset_ps} ps after its edge, gives the same run from there")
    parameters = stepped_case()
    full = simulate(parameters)
    time = parameters.reference.edges(parameters.cycles)[cycle] + offset_ps
    captured = simulate(parameters, capture=(cycle, time))
    for name in ("early", "integrator", "phase_error_ps"):
        assert np.array_equal(getattr(captured, name), getattr(full, name))

    again = simulate(parameters, start=captured.state)
    assert again.first_cycle == cycle and again.early.size == parameters.cycles - cycle
    for name in ("early", "fine", "p", "integrator", "gear", "phase_error_ps", "feedback_ps", "frequency_ghz"):
        assert np.array_equal(getattr(again, name), getattr(full, name)[cycle:]), name
    assert again.slips == 0


def test_a_state_needs_only_the_dco_history_of_its_cycles():
    print("loop: a state holding two cycles of DCO history repeats the run as one holding all of it")
    parameters = stepped_case()
    reference = parameters.reference.edges(parameters.cycles)
    cycle = 390
    state = simulate(parameters, capture=(cycle, reference[cycle] + 2280.0)).state
    keep = [index for index, start in enumerate(state.dco_starts) if start >= reference[cycle - 2]]
    keep = [keep[0] - 1] + keep
    short = replace(state, dco_starts=tuple(state.dco_starts[i] for i in keep),
                    dco_phases=tuple(state.dco_phases[i] for i in keep),
                    dco_periods=tuple(state.dco_periods[i] for i in keep))
    assert len(short.dco_starts) < len(state.dco_starts) / 10
    full = simulate(parameters, start=state)
    again = simulate(parameters, start=short)
    for name in ("early", "fine", "integrator", "phase_error_ps", "frequency_ghz"):
        assert np.array_equal(getattr(again, name), getattr(full, name)), name


def test_a_changed_state_changes_the_run():
    print("loop: a state with the dither's accumulator moved gives another run, so the state is read")
    parameters = stepped_case()
    reference = parameters.reference.edges(parameters.cycles)
    state = simulate(parameters, capture=(390, reference[390] + 2280.0)).state
    moved = replace(state, dither_accumulator=(state.dither_accumulator + 32) % 64)
    first = simulate(parameters, start=state)
    second = simulate(parameters, start=moved)
    assert not np.array_equal(first.fine, second.fine)


@pytest.mark.parametrize("cycle, offset_ps", [(390, 100.0), (390, 4100.0), (0, 2000.0), (600, 2000.0)])
def test_a_state_outside_its_cycle_fails(cycle, offset_ps):
    print(f"loop: a state at cycle {cycle}, {offset_ps} ps after its edge, is refused")
    parameters = stepped_case()
    time = cycle * parameters.reference.period_ps + offset_ps
    with pytest.raises(ValueError):
        simulate(parameters, capture=(cycle, time))
