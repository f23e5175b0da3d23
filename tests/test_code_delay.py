"""Code step bench arithmetic"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import code_delay  # noqa: E402
from measure import MeasureError  # noqa: E402

CODE = (1, 44, 20, 0)


def test_stepped_lines_follow_the_tracked_code():
    print("lines: c0 for the coarse bank, four fine units above the code or below it at the top, p")
    assert code_delay.stepped_lines("coarse", CODE) == (["c0"], 0)
    assert code_delay.stepped_lines("coarse", (1, 45, 20, 0)) == (["c0"], 1)
    assert code_delay.stepped_lines("fine", CODE) == (["f20", "f21", "f22", "f23"], 0)
    assert code_delay.stepped_lines("fine", (1, 44, 30, 0)) == (["f26", "f27", "f28", "f29"], 1)
    assert code_delay.stepped_lines("p", (1, 44, 20, 1)) == (["p"], 1)


def test_plan_spreads_each_bank_over_a_period_and_returns_to_the_code():
    print("plan: two steps a bank, half a period apart in the ring's phase, off the code and back")
    plan = code_delay.plan_steps(CODE, ("coarse", "fine", "p"), 250.0, instants=2)
    steps = plan["steps"]
    assert [step["bank"] for step in steps] == ["coarse", "coarse", "fine", "fine", "p", "p"]
    assert [step["level"] for step in steps] == [1, 0] * 3
    gaps = np.diff([step["edge_ps"] for step in steps])
    assert gaps == pytest.approx([code_delay.SEGMENT * 250.0 + 125.0, code_delay.SEGMENT * 250.0 - 125.0] * 2
                                 + [code_delay.SEGMENT * 250.0 + 125.0])
    assert plan["tstop_ps"] == pytest.approx(steps[-1]["edge_ps"] + (code_delay.SETTLE + code_delay.FIRST_FIT) * 250.0)
    assert plan["tstep_ps"] == pytest.approx(250.0 / code_delay.STEPS_PER_PERIOD)
    with pytest.raises(ValueError):
        code_delay.plan_steps(CODE, ("coarse", "coarse"), 250.0)
    with pytest.raises(ValueError):
        code_delay.plan_steps(CODE, ("range",), 250.0)


def test_lines_drive_stepped_lines_from_their_cells_and_hold_the_rest():
    print("lines: held lines behind 200 ohm, stepped lines from the kit cell's stage with the port load")
    plan = code_delay.plan_steps(CODE, ("coarse", "p"), 250.0)
    text, moved = code_delay.lines_text(plan)
    assert moved == ["c0", "p"]
    assert "rc2 c2_source c2 200" in text and "vc2 c2_source 0 pwl(0 0 50p {vdd*1})" in text
    assert "xc0_drive c0_in c0 vdd 0 code_inv" in text
    assert "xp_drive p_in 0 p vdd 0 code_nor" in text
    assert "cc0_port c0 0 {5f*cscale+cwire}" in text

    # Drive each cell's input inverted, with 20 ps edges
    source = re.search(r"^vc0 c0_source 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    first = plan["steps"][0]["edge_ps"]
    assert source[:4] == ["0", "0", "50p", "{vdd*1}"]
    assert source[4:8] == [f"{first:.3f}p", "{vdd*1}", f"{first + 20:.3f}p", "{vdd*0}"]


def test_step_delay_finds_where_the_new_period_takes_over():
    print("fit: rises at 250 ps, then 246 ps from 10,030 ps, with the line at 10,000 ps, read 30 ps")
    change = 10030.0
    before = np.arange(8000.0, change, 250.0)
    phase = (change - before[-1]) / 250.0
    after = change + (np.arange(1, 12) - phase) * 246.0
    rises = np.concatenate([before, after])
    found = code_delay.step_delay(rises, (7000.0, 9990.0), (10600.0, 13000.0), 10000.0)
    assert found["delay_ps"] == pytest.approx(30.0, abs=1e-6)
    assert found["period_before_ps"] == pytest.approx(250.0) and found["period_after_ps"] == pytest.approx(246.0)
    assert found["error_ps"] < 1e-6


def test_step_delay_fails_on_too_few_rises():
    print("fit: three rises before the step are too few")
    rises = np.arange(0.0, 5000.0, 250.0)
    with pytest.raises(MeasureError):
        code_delay.step_delay(rises, (100.0, 800.0), (1500.0, 5000.0), 1000.0)


def test_cubic_crossings_beat_straight_interpolation():
    print("crossings: a 4 GHz sine sampled 80 times a period, cubic within 1e-4 ps")
    time = np.arange(0.0, 2000.0, 250.0 / 80 * 1.013)
    voltage = 0.35 + 0.35 * np.sin(2 * np.pi * time / 250.0)
    found = code_delay.crossings(time, voltage, 0.35, rising=True)
    exact = np.arange(250.0, 2000.0, 250.0)[: found.size]
    assert found == pytest.approx(exact, abs=1e-4)
    falls = code_delay.crossings(time, voltage, 0.35, rising=False)
    assert falls == pytest.approx(np.arange(125.0, 2000.0, 250.0)[: falls.size], abs=1e-4)


def test_deck_writes_the_moved_lines_and_sets_the_run():
    print("deck: the stop time and step from the plan, the ring node and moved lines written")
    plan = code_delay.plan_steps(CODE, ("fine",), 250.0)
    _, moved = code_delay.lines_text(plan)
    text = code_delay.deck_text(plan, moved)
    assert f"tstop={plan['tstop_ps']:.3f}p" in text
    assert "write code_step.raw v(n0) v(f20) v(f21) v(f22) v(f23) v(f20_in)" in text
