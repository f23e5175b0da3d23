"""DCO bench arithmetic"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import dco  # noqa: E402

FINE_SPAN = 3.0
UNIT = FINE_SPAN / (31 * 63)
SLOW_PART = 1.2


def period(band, coarse, fine):
    """Return a linear period: the range sets the scale, the codes count units out."""
    scale = 1.0 / (2.0 * 1.34 ** band)
    return scale * (1.0 + SLOW_PART * (63 - coarse) / 63 + SLOW_PART * UNIT * (31 - fine))


def linear_table(proportional_units=0.25):
    table = {}
    for band in range(4):
        for coarse in (0, 32, 63):
            for fine in (0, 16, 31):
                table[(band, coarse, fine, 0)] = 1.0 / period(band, coarse, fine)
        fine_step = (table[(band, 32, 31, 0)] - table[(band, 32, 0, 0)]) / 31
        table[(band, 32, 16, 1)] = table[(band, 32, 16, 0)] + proportional_units * fine_step
    return table


def test_figures_of_linear_table():
    figures = dco.tuning_figures(linear_table())
    expected_ratio = period(0, 0, 16) / period(0, 63, 16)
    for band in range(4):
        entry = figures[band]
        print(f"range {band}: ratio {entry['ratio']:.4f} span {entry['fine_span_steps']:.3f}")
        assert entry["ratio"] == pytest.approx(expected_ratio, rel=1e-9)
        assert entry["fine_span_steps"] == pytest.approx(FINE_SPAN, rel=1e-9)
        assert entry["proportional_units"] == pytest.approx(0.25, rel=1e-9)
        assert entry["fine_step_mhz"] > 0
        assert entry["low_ghz"] < entry["mid_ghz"] < entry["high_ghz"]


def test_proportional_sign_is_kept():
    figures = dco.tuning_figures(linear_table(proportional_units=-0.25))
    assert figures[1]["proportional_units"] == pytest.approx(-0.25, rel=1e-9)


def test_missing_code_fails():
    table = linear_table()
    del table[(2, 63, 16, 0)]
    with pytest.raises(KeyError):
        dco.tuning_figures(table)


def test_pick_range_nearest_095():
    assert dco.pick_range([2.36, 3.17, 4.27, 5.74], 4.0) == 2
    assert dco.pick_range([2.36, 3.17, 4.27, 5.74], 3.0) == 1


def test_pick_range_either_order():
    assert dco.pick_range([3.8, 2.85], 4.0) == 0
    assert dco.pick_range([2.85, 3.8], 4.0) == 1


def test_solve_code_known_answers():
    mid, top = 3.0, 4.5
    assert dco.solve_code(mid, top, mid) == (32, 16)
    assert dco.solve_code(mid, top, top) == (63, 16)

    # Place the target at coarse 40.3 in W
    w_mid, w_top = 1 / mid, 1 / top
    target = 1 / (w_mid - (40.3 - 32) / 31 * (w_mid - w_top))
    assert dco.solve_code(mid, top, target) == (40, 19)

    # Place the target below mid, at coarse 20.7
    target = 1 / (w_mid - (20.7 - 32) / 31 * (w_mid - w_top))
    assert dco.solve_code(mid, top, target) == (21, 13)


@pytest.mark.parametrize("code", [(0, 64, 0, 0), (4, 0, 0, 0), (0, 0, 32, 0), (0, 0, 0, 2),
                                  (0, 0, 0), (0, 0, 0, 0, 0), (0, "x", 0, 0)])
def test_garbled_code_fails(code):
    with pytest.raises(ValueError):
        dco.check_code(code)


def test_measure_rejects_before_running(tmp_path):
    with pytest.raises(ValueError):
        dco.measure([(0, 32, 16, 0), (0, -1, 0, 0)], "tt", wires=2, folder=tmp_path)
    assert not any(tmp_path.iterdir())


def test_deck_is_set_to_code():
    text = dco.deck_text((2, 40, 7, 1), 250.0)
    assert ".param range=2 coarse=40 fine=7 prop=1" in text
    assert "tstart=150p tstop=2275.0p" in text
    assert "../../analog" not in text


def test_guessed_period_orders():
    assert dco.guess_period_ps((0, 0, 0, 0)) > dco.guess_period_ps((0, 63, 31, 0))
    assert dco.guess_period_ps((0, 32, 16, 0)) > dco.guess_period_ps((3, 32, 16, 0))
    assert dco.guess_period_ps((1, 32, 16, 0), "ss") > dco.guess_period_ps((1, 32, 16, 0), "ff")


def carry_table(fine_span):
    unit = fine_span / (31 * 63)
    table = {}
    for code in dco.carry_codes():
        band, coarse, fine, _ = code
        table[code] = 1.0 / ((1.0 + SLOW_PART * (63 - coarse) / 63 + SLOW_PART * unit * (31 - fine))
                             / (2.0 * 1.34 ** band))
    return table


def test_bands_overlap_with_three_step_span():
    overlaps = dco.band_overlaps(carry_table(3.0))
    print(f"smallest overlap {min(overlaps.values()):.1f} MHz")
    assert len(overlaps) == 12
    assert all(value > 0 for value in overlaps.values())

    # A span of three steps overlaps the next band by two coarse steps
    step = (1 / period(0, 16, 31) - 1 / period(0, 15, 31)) * 1e3
    assert overlaps[(0, 16)] == pytest.approx(2 * step, rel=0.05)


def test_bands_gap_with_half_step_span():
    overlaps = dco.band_overlaps(carry_table(0.5))
    assert all(value < 0 for value in overlaps.values())


def test_missing_carry_fails():
    table = carry_table(3.0)
    del table[(3, 32, 0, 0)]
    with pytest.raises(KeyError):
        dco.band_overlaps(table)


def test_step_rule():
    assert dco.step_ps(400.0) == pytest.approx(4.0)
    assert dco.step_ps(160.0) == pytest.approx(2.0)
    assert dco.step_ps(1000.0) == pytest.approx(4.0)


def test_settled_deck_times_later():
    skip = dco.settled_skip(250.0)
    assert skip == 10
    text = dco.deck_text((2, 40, 7, 1), 250.0, skip=skip)
    assert ".meas tran rise3 when v(n0)={vdd/2} rise=13" in text
    assert ".meas tran rise7 when v(n0)={vdd/2} rise=17" in text
    assert "tstop=4775.0p" in text
    assert dco.deck_text((2, 40, 7, 1), 250.0).count("rise=3\n") == 1


def test_step_override():
    text = dco.deck_text((2, 40, 7, 1), 250.0, step=1.234)
    assert "tstep=1.234p" in text
    assert "tstep=1.111p" in dco.deck_text((2, 40, 7, 1), 250.0, step_scale=0.9, step=1.234)


def test_measure_rejects_wrong_step_count(tmp_path):
    with pytest.raises(ValueError):
        dco.measure([(0, 32, 16, 0), (1, 32, 16, 0)], "tt", wires=2, folder=tmp_path, steps_ps=[3.0])
    assert not any(tmp_path.iterdir())
