"""Buffer measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import buffers  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7

PHASE = {
    "node_rise": 1.000e-9, "clock_rise": 1.012e-9, "node_fall": 1.125e-9, "clock_fall": 1.139e-9,
    "rise_lo": 1.009e-9, "rise_hi": 1.015e-9, "fall_hi": 1.136e-9, "fall_lo": 1.144e-9,
    "buf_current": -40e-6, "clock_high": 0.70, "clock_low": 0.0,
    "sampler_low": 0.01, "sampler_evaluate": 8e-12, "sampler_reset": 10e-12, "pair_reset": 12e-12,
    "node_lo": 0.980e-9, "node_hi": 1.015e-9, "node_fhi": 1.110e-9, "node_flo": 1.136e-9,
}


# Edges and power

def test_edge_delay_wraps_into_one_period():
    print("12 ps delay, direct and one period back")
    assert buffers.edge_delay(1.000e-9, 1.012e-9, 250e-12) == pytest.approx(12e-12)
    assert buffers.edge_delay(1.000e-9, 0.762e-9, 250e-12) == pytest.approx(12e-12)


def test_edge_delay_and_transition_refuse_bad_times():
    print("NaN edges and swapped crossings must fail")
    with pytest.raises(MeasureError):
        buffers.edge_delay(np.nan, 1e-9, 250e-12)
    with pytest.raises(MeasureError):
        buffers.transition(2e-12, 1e-12)
    assert buffers.transition(1e-12, 7e-12) == pytest.approx(6e-12)


def test_supply_power_sign_and_scale():
    print("1 mA delivered at 0.7 V is 0.7 mW; a sinking supply must fail")
    assert buffers.supply_power(-1e-3, VDD) == pytest.approx(0.7e-3)
    with pytest.raises(MeasureError):
        buffers.supply_power(1e-3, VDD)


def test_phase_figures_from_known_measures():
    print("phase buffer figures from hand-set measures")
    figures = buffers.phase_figures(PHASE, VDD)
    assert figures["phase_buf_delay_rise_ps"] == pytest.approx(12.0)
    assert figures["phase_buf_delay_fall_ps"] == pytest.approx(14.0)
    assert figures["phase_buf_delay_ps"] == pytest.approx(13.0)
    assert figures["phase_buf_slew_ps"] == pytest.approx(8.0)
    assert figures["phase_power_uw"] == pytest.approx(28.0)
    assert figures["phases_power_mw"] == pytest.approx(0.224)
    assert figures["sampler_reset_ps"] == pytest.approx(12.0)
    assert figures["sampler_evaluate_ps"] == pytest.approx(8.0)
    assert figures["node_slew_rise_ps"] == pytest.approx(35.0)
    assert figures["node_slew_fall_ps"] == pytest.approx(26.0)


def test_phase_slew_takes_the_worse_edge_in_both_orders():
    print("slower rise, then slower fall")
    slow_rise = dict(PHASE, rise_hi=1.019e-9)
    assert buffers.phase_figures(slow_rise, VDD)["phase_buf_slew_ps"] == pytest.approx(10.0)
    slow_fall = dict(PHASE, fall_lo=1.147e-9)
    assert buffers.phase_figures(slow_fall, VDD)["phase_buf_slew_ps"] == pytest.approx(11.0)


def test_phase_figures_refuse_missing_or_bad_measures():
    print("missing delay, half swing, a dead sampler and a negative reset must fail")
    missing = dict(PHASE)
    del missing["clock_rise"]
    with pytest.raises(MeasureError):
        buffers.phase_figures(missing, VDD)
    with pytest.raises(MeasureError):
        buffers.phase_figures(dict(PHASE, clock_high=0.5), VDD)
    with pytest.raises(MeasureError):
        buffers.phase_figures(dict(PHASE, sampler_low=0.3), VDD)
    with pytest.raises(MeasureError):
        buffers.phase_figures(dict(PHASE, buf_current=np.nan), VDD)
    with pytest.raises(MeasureError):
        buffers.phase_figures(dict(PHASE, sampler_reset=-3e-12, pair_reset=-2e-12), VDD)


# Mismatch estimate

def test_spacing_errors_match_the_half_normal_mean():
    print("one transistor of 1 ps/V, 20000 seeds, two phases")
    worst = buffers.spacing_errors([1e-12], seeds=20000, sigma=0.015, phases=2)
    expected = 2 * 0.015 * 1e-12 / np.sqrt(np.pi)
    assert np.mean(worst) == pytest.approx(expected, rel=0.03)


def test_spacing_errors_refuse_garbled_sensitivity():
    print("empty and NaN sensitivities must fail")
    with pytest.raises(MeasureError):
        buffers.spacing_errors([])
    with pytest.raises(MeasureError):
        buffers.spacing_errors([1e-12, np.nan])


def test_shifted_cells_touch_only_the_phase_buffer():
    print("Nn2 of phase_buf shifted, tap_buf's Nn2 left alone")
    text = ("* cells\n.subckt tap_buf in out vdd vss\nNn2 out mid vss vss nmos_rvt l=20n nfin=4 $ tap\n.ends tap_buf\n"
            ".subckt phase_buf in out vdd vss\nNn2 out mid vss vss nmos_slvt l=20n nfin=8 $ phase\n.ends phase_buf\n")
    shifted = buffers.shifted_cells(text, "Nn2", 0.045)
    assert "nfin=4 $ tap" in shifted
    assert "nmos_slvt l=20n nfin=8 delvtrand=0.045" in shifted
    with pytest.raises(MeasureError):
        buffers.shifted_cells(text, "Nn9", 0.045)


# Decks on transistors

def test_buffer_decks_run_at_tt(tmp_path):
    print("phase and tap buffer decks at tt, wires 2")
    figures = buffers.measure("tt", tmp_path, wires=2)
    assert 5 < figures["phase_buf_delay_ps"] < 30
    assert 2 < figures["phase_buf_slew_ps"] < 20
    assert 2 < figures["tap_buf_delay_ps"] < 20
    assert 0 < figures["phases_power_mw"] < 3.0
