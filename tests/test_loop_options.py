"""Loop model dither and p options"""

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


def test_unknown_options_and_early_p_fail():
    print("loop options: unknown rate, unknown latency, p before the sample")
    table = linear_table(4.0)
    with pytest.raises(ValueError):
        LoopParameters(table=table, dither_rate="dco")
    with pytest.raises(ValueError):
        LoopParameters(table=table, p_latency="half")
    with pytest.raises(ValueError):
        LoopParameters(table=table, p_latency="none", p_delay_ps=5.0, detector_offset_ps=10.0)
    with pytest.raises(ValueError):
        LoopParameters(table=table, dither_rate="prescaler", dither_delay_ps=0.0)


def test_defaults_are_the_present_logic():
    print("loop options: the defaults match the named present options edge for edge")
    parameters = finder_case(16, 0.004, cycles=600, dco_phase=0.25)
    named = replace(parameters, dither_rate="reference", p_latency="register")
    first, second = simulate(parameters), simulate(named)
    assert np.array_equal(first.phase_error_ps, second.phase_error_ps)
    assert np.array_equal(first.fine, second.fine)


def test_registered_p_follows_the_decision_before_and_direct_p_this_one():
    print("loop options: p of the register lags the decision a cycle, direct p does not")
    registered = simulate(finder_case(16, 0.004, cycles=400))
    direct = simulate(finder_case(16, 0.004, cycles=400, p_latency="none"))
    assert np.array_equal(registered.p[1:], 1 - registered.early[:-1])
    assert np.array_equal(direct.p, 1 - direct.early)


def test_prescaler_dither_changes_the_fine_code_within_a_cycle():
    print("loop options: the prescaler-rate dither changes the code N / 4 times a cycle")
    parameters = held_case(0.5, dither_rate="prescaler")
    record = simulate(parameters)
    changes = len(record.dco.starts) - 1
    counts = (parameters.cycles - 1) + parameters.cycles * parameters.n // PRESCALE
    assert abs(changes - counts) <= parameters.n // PRESCALE + 1

    # Check the periods alternate inside a held cycle at half a code
    start, end = record.reference_ps[1200], record.reference_ps[1201]
    periods = [period for time, period in zip(record.dco.starts, record.dco.periods) if start <= time < end]
    assert len(set(np.round(periods, 6))) >= 2


def test_held_lock_locks_and_both_options_cut_the_tie():
    print("loop options: held TIE at half a code, present logic against both options")
    present = held_case(0.5)
    both = held_case(0.5, dither_rate="prescaler", p_latency="none")
    before, after = simulate(present), simulate(both)
    assert before.slips == after.slips == 0
    tie_before, tie_after = held_tie(before, present), held_tie(after, both)
    print(f"  held TIE {tie_before:.1f} ps pp before, {tie_after:.1f} ps pp after")
    assert tie_after < 0.6 * tie_before


def test_dco_edges_lie_inside_the_cycles_asked():
    print("loop options: DCO edges of a stretch of cycles")
    parameters = held_case(0.0, cycles=300)
    record = simulate(parameters)
    edges = record.dco_edges(100, 200)
    assert edges[0] >= record.reference_ps[100] and edges[-1] <= record.reference_ps[200]
    assert abs(edges.size - 100 * 16) <= 1
    with pytest.raises(ValueError):
        record.dco_edges(200, 100)


def test_options_keep_the_gains_untouched():
    print("loop options: Gains() keeps its defaults")
    assert Gains() == Gains(ki_shift=(1, 3, 4), gear_length=(100, 100), kf=(2, 1, 0))
