"""Divider bench measurement tests"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import dividers  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 1e-12
LEVEL = 0.35
PERIOD = 250e-12


def square(time, rises, falls, start_high=False):
    """Return a 0.7 V waveform with 10 ps ramps at the given edges."""
    events = sorted([(edge, 1) for edge in rises] + [(edge, 0) for edge in falls])
    voltage = np.full(time.size, 0.7 if start_high else 0.0)
    for edge, high in events:
        ramp = np.clip((time - edge) / 10e-12 + 0.5, 0, 1)
        after = time >= edge - 5e-12
        voltage[after] = 0.7 * (ramp[after] if high else 1 - ramp[after])
    return voltage


def clock(time, period=PERIOD, phase=0.0):
    rises = np.arange(phase, time[-1], period)
    return square(time, rises, rises + period / 2)


def gray_waves(time, edges, first=0, order=1):
    """Return four bit waveforms of a Gray counter stepping after each edge."""
    bits = np.zeros((4, time.size))
    for step in range(len(edges) + 1):
        value = (first + order * step) % 16
        code = value ^ (value >> 1)
        start = edges[step - 1] + 20e-12 if step else 0.0
        for index in range(4):
            bits[index, time >= start] = 0.7 * ((code >> index) & 1)
    return list(bits)


def test_set_params_replaces_only_the_named_value():
    print("replacing one .param value")
    text = ".param fdco=4g sel_level=1 hold_cycles=4\n.param period={1/fdco}\n"
    changed = dividers.set_params(text, fdco=3e9)
    assert ".param fdco=3e+09 sel_level=1 hold_cycles=4" in changed
    assert "{1/fdco}" in changed


def test_set_params_fails_on_a_missing_name():
    print("replacing a .param the deck lacks")
    with pytest.raises(ValueError):
        dividers.set_params(".param fin=10g\n", fdco=3e9)


def test_gray_to_binary_known_codes():
    print("decoding Gray codes")
    assert [dividers.gray_to_binary(code) for code in (0, 1, 3, 2, 6, 7, 5, 4, 12, 8)] == \
        [0, 1, 2, 3, 4, 5, 6, 7, 8, 15]


def test_release_latency_counts_from_the_first_clk_edge_after_release():
    print("release latency on a synthetic chain")
    time = np.arange(0, 6e-9, STEP)
    clk = clock(time)
    hold_n = square(time, [1.125e-9], [])
    first_edge = 1.25e-9
    fb = square(time, [first_edge + 16 * PERIOD + 50e-12], [first_edge + 8 * PERIOD + 50e-12],
                start_high=True)
    found = dividers.release_latency(time, clk, hold_n, fb, LEVEL, 16)
    assert found["delay_ps"] == pytest.approx(50, abs=1)
    assert found["latency_periods"] == pytest.approx(16.2, abs=0.01)
    assert found["latency_ps"] == pytest.approx(4050, abs=1)


def test_release_latency_ignores_edges_before_release():
    print("release latency with an fb edge during hold")
    time = np.arange(0, 6e-9, STEP)
    clk = clock(time)
    hold_n = square(time, [1.125e-9], [])
    fb = square(time, [0.5e-9, 1.25e-9 + 12 * PERIOD + 60e-12], [0.8e-9])
    found = dividers.release_latency(time, clk, hold_n, fb, LEVEL, 12)
    assert found["delay_ps"] == pytest.approx(60, abs=1)


def test_release_latency_fails_without_release():
    print("release latency with hold_n never rising")
    time = np.arange(0, 3e-9, STEP)
    with pytest.raises(MeasureError):
        dividers.release_latency(time, clock(time), np.zeros(time.size), clock(time, 1e-9), LEVEL, 4)


def test_release_latency_fails_on_garbled_waveform():
    print("release latency with a non-finite sample")
    time = np.arange(0, 3e-9, STEP)
    hold_n = square(time, [1.125e-9], [])
    hold_n[100] = np.nan
    with pytest.raises(MeasureError):
        dividers.release_latency(time, clock(time), hold_n, clock(time, 1e-9), LEVEL, 4)


def test_duty_reads_high_fraction_not_low():
    print("duty of a 30% waveform and its complement")
    time = np.arange(0, 4e-9, STEP)
    rises = np.arange(0.1e-9, 4e-9, 1e-9)
    high = square(time, rises, rises + 0.3e-9)
    assert dividers.duty(time, high, LEVEL, 0)[0] == pytest.approx(0.3, abs=0.005)
    assert dividers.duty(time, 0.7 - high, LEVEL, 0)[0] == pytest.approx(0.7, abs=0.005)
    assert dividers.duty(time, high, LEVEL, 0)[1] == pytest.approx(1e-9, rel=1e-3)


def test_duty_fails_without_a_whole_period():
    print("duty with one rising edge")
    time = np.arange(0, 2e-9, STEP)
    with pytest.raises(MeasureError):
        dividers.duty(time, square(time, [0.5e-9], [1.0e-9]), LEVEL, 0)


def test_division_errors_catch_a_wrong_ratio():
    print("division check at ratios 4 and 3")
    time = np.arange(0, 8e-9, STEP)
    clk = clock(time)
    by_four = clock(time, 4 * PERIOD, 20e-12)
    by_three = clock(time, 3 * PERIOD, 20e-12)
    assert dividers.division_errors(time, clk, by_four, LEVEL, 4, 0)[0] == 0
    wrong, checked = dividers.division_errors(time, clk, by_three, LEVEL, 4, 0)
    assert wrong == checked > 5
    wrong, checked = dividers.division_errors(time, clk, by_four, LEVEL, 2, 0)
    assert wrong == checked > 5


def test_gray_errors_pass_a_gray_count():
    print("Gray check on a clean up-count")
    time = np.arange(0, 6e-9, STEP)
    edges = np.arange(0.1e-9, 6e-9, PERIOD)
    pre = square(time, edges, edges + PERIOD / 2)
    bad, steps = dividers.gray_errors(time, pre, gray_waves(time, edges, first=5), LEVEL, 0)
    assert bad == 0 and steps >= 20


def test_gray_errors_catch_a_down_count():
    print("Gray check on a down-count")
    time = np.arange(0, 6e-9, STEP)
    edges = np.arange(0.1e-9, 6e-9, PERIOD)
    pre = square(time, edges, edges + PERIOD / 2)
    bad, steps = dividers.gray_errors(time, pre, gray_waves(time, edges, order=-1), LEVEL, 0)
    assert bad == steps


def test_gray_errors_catch_a_binary_count():
    print("Gray check on a binary count")
    time = np.arange(0, 6e-9, STEP)
    edges = np.arange(0.1e-9, 6e-9, PERIOD)
    pre = square(time, edges, edges + PERIOD / 2)
    bits = np.zeros((4, time.size))
    for step in range(len(edges) + 1):
        start = edges[step - 1] + 20e-12 if step else 0.0
        for index in range(4):
            bits[index, time >= start] = 0.7 * ((step >> index) & 1)
    bad, steps = dividers.gray_errors(time, pre, list(bits), LEVEL, 0)
    assert bad >= steps // 2


def test_gray_errors_catch_a_glitch():
    print("Gray check with one glitch on a steady bit")
    time = np.arange(0, 6e-9, STEP)
    edges = np.arange(0.1e-9, 6e-9, PERIOD)
    pre = square(time, edges, edges + PERIOD / 2)
    bits = gray_waves(time, edges)
    glitch = (time > edges[4] + 30e-12) & (time < edges[4] + 60e-12)
    bits[3][glitch] = 0.7 - bits[3][glitch]
    bad, _ = dividers.gray_errors(time, pre, bits, LEVEL, 0)
    assert bad == 1


def test_gray_errors_fail_on_missing_bit():
    print("Gray check with three bits")
    time = np.arange(0, 2e-9, STEP)
    with pytest.raises(MeasureError):
        dividers.gray_errors(time, clock(time), gray_waves(time, [])[:3], LEVEL, 0)


def test_count_delays_pair_each_prescaler_rise_with_its_clk_edge_and_count():
    print("count delay: clk rise to pre rise 20 ps and to the Gray change 45 ps, the bits 20 ps after their edge")
    time = np.arange(0, 6e-9, STEP)
    clk_rises = np.arange(0.1e-9, 6e-9, PERIOD / 4)
    pre_rises = clk_rises[::4] + 20e-12
    pre = square(time, pre_rises, pre_rises + PERIOD / 2)
    bits = gray_waves(time, pre_rises + 5e-12, first=3)
    to_pre, to_count = dividers.count_delays(time, clock(time, PERIOD / 4, 0.1e-9), pre, bits, LEVEL, 0.0)
    assert to_pre.size == to_count.size >= 20
    assert to_pre == pytest.approx(20e-12, abs=0.5e-12)
    assert to_count == pytest.approx(45e-12, abs=1e-12)


def test_count_delays_fail_without_a_count_change():
    print("count delay: a counter that never moves fails")
    time = np.arange(0, 2e-9, STEP)
    clk_rises = np.arange(0.1e-9, 2e-9, PERIOD / 4)
    pre = square(time, clk_rises[::4] + 20e-12, clk_rises[::4] + 20e-12 + PERIOD / 2)
    flat = [np.zeros(time.size)] * 4
    with pytest.raises(MeasureError):
        dividers.count_delays(time, clock(time, PERIOD / 4, 0.1e-9), pre, flat, LEVEL, 0.0)


def test_setup_copies_give_every_copy_its_own_tap_hold_and_prescaler():
    print("setup deck: one tap stand-in, hold driver, prescaler and load a copy, holds released lead ps early")
    text = dividers.setup_copies([0.0, 10.0], 250.0)
    for index in (0, 1):
        for part in (f"Xtap1_{index} clk_in", f"Xtap2_{index} tap{index} clk{index}",
                     f"Xpre{index} clk{index} hold_n{index} out{index}", f"Xload{index} out{index}"):
            assert part in text
    edge = 125.0 + 5 * 250.0
    assert f"{{vdd}} {edge:.3f}p {{vdd}}" in text
    assert f"{{vdd}} {edge - 10.0:.3f}p {{vdd}}" in text
    assert len(re.findall(r"^Cw_", text, re.MULTILINE)) == 12


def test_setup_bracket_takes_the_last_miss_and_the_first_release():
    print("setup: misses at 2 and 9 ps and releases at 16 and 23 ps bracket 9 to 16 ps, a miss above a release fails")
    assert dividers.setup_bracket([(2.0, False), (9.0, False), (16.0, True), (23.0, True)]) == (9.0, 16.0)
    with pytest.raises(MeasureError):
        dividers.setup_bracket([(2.0, False), (9.0, True), (16.0, False)])
    with pytest.raises(MeasureError):
        dividers.setup_bracket([(2.0, True), (9.0, True)])
