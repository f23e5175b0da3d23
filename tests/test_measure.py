"""Waveform measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def square(frequency, stop, step=1e-12, delay=0.0, high=0.7, rise=20e-12):
    """Return a trapezoid clock with 50% duty and linear edges."""
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    edge = rise * frequency
    wave = np.clip(np.minimum(phase / edge, (0.5 - phase) / edge + 1.0), 0.0, 1.0)
    wave[time < delay] = 0.0
    return time, high * wave


# Crossings and levels

def test_crossings_find_rising_and_falling_edges():
    time, wave = square(1e9, 5e-9, delay=0.1e-9)
    rising = measure.crossings(time, wave, 0.35)
    falling = measure.crossings(time, wave, 0.35, rising=False)
    assert rising == pytest.approx(0.1e-9 + 10e-12 + np.arange(5) * 1e-9, abs=0.2e-12)
    assert falling == pytest.approx(0.6e-9 + 10e-12 + np.arange(5) * 1e-9, abs=0.2e-12)


def test_crossings_refuse_garbled_waveforms():
    with pytest.raises(MeasureError):
        measure.crossings([], [], 0.35)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.35)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.35)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.35)


def test_levels_read_logic_values():
    time, wave = square(1e9, 3e-9)
    assert list(measure.levels(time, wave, [0.25e-9, 0.75e-9, 1.25e-9], 0.35)) == [True, False, True]
    with pytest.raises(MeasureError):
        measure.levels(time, wave, [4e-9], 0.35)


# Period and frequency

def test_period_and_frequency_of_a_clock():
    time, wave = square(4e9, 4e-9, step=0.5e-12)
    edges = measure.crossings(time, wave, 0.35)
    assert measure.period(edges) == pytest.approx(250e-12, rel=1e-3)
    assert measure.frequency(edges) == pytest.approx(4e9, rel=1e-3)


def test_period_refuses_too_few_or_unordered_edges():
    with pytest.raises(MeasureError):
        measure.period([1e-9])
    with pytest.raises(MeasureError):
        measure.period([2e-9, 1e-9, 3e-9])
    with pytest.raises(MeasureError):
        measure.frequency([])


# Divider counts

def test_divider_counts_each_interval():
    fast = 10e-12 + np.arange(80) * 250e-12
    slow = 30e-12 + np.array([0, 16, 32, 47, 64]) * 250e-12
    counts = measure.divider_counts(fast, slow)
    assert list(counts) == [16, 16, 15, 17]
    assert measure.count_errors(counts, 16) == 2
    assert measure.count_errors(counts, 8) == 4


def test_count_errors_find_a_bad_count_first_or_last():
    assert measure.count_errors([15, 16, 16, 16], 16) == 1
    assert measure.count_errors([16, 16, 16, 17], 16) == 1
    assert measure.count_errors([16, 16, 16, 16], 16) == 0


def test_divider_counts_refuse_missing_edges():
    fast = np.arange(40) * 250e-12
    with pytest.raises(MeasureError):
        measure.divider_counts(fast, [1e-9])
    with pytest.raises(MeasureError):
        measure.divider_counts([], [1e-9, 5e-9])
    with pytest.raises(MeasureError):
        measure.divider_counts(fast[10:], [1e-9, 5e-9])
    with pytest.raises(MeasureError):
        measure.count_errors([], 16)


# Phase errors and the sign check

def test_phase_errors_are_feedback_minus_reference():
    reference = np.arange(4) * 4e-9
    feedback = reference + np.array([30e-12, -20e-12, 5e-12, -40e-12])
    error = measure.phase_errors(reference, feedback)
    assert error == pytest.approx([30e-12, -20e-12, 5e-12, -40e-12], abs=1e-15)


def test_phase_errors_refuse_a_slip():
    reference = np.arange(4) * 4e-9
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, reference[:2])
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, [])


def test_wrong_signs_late_needs_speed_up():
    error = np.array([40.0, -40.0, 40.0, -40.0])
    assert measure.wrong_signs(error, [1, 0, 1, 0], offset=3.0, window=2.0) == 0
    assert measure.wrong_signs(error, [0, 1, 0, 1], offset=3.0, window=2.0) == 4
    assert measure.wrong_signs(error, [1, 1, 1, 1], offset=3.0, window=2.0) == 2


def test_wrong_signs_ignore_the_dead_zone():
    error = np.array([4.0, -4.0, 6.0, -6.0])
    assert measure.wrong_signs(error, [0, 1, 0, 1], offset=3.0, window=2.0) == 2
    assert measure.wrong_signs(error, [0, 1, 0, 1], offset=-3.0, window=2.0) == 2
    assert measure.wrong_signs(error, [0, 1, 0, 1], offset=0.0, window=0.0) == 4


def test_wrong_signs_find_one_error_first_or_last():
    error = np.array([20.0, 20.0, 20.0])
    assert measure.wrong_signs(error, [0, 1, 1], 1.0, 1.0) == 1
    assert measure.wrong_signs(error, [1, 1, 0], 1.0, 1.0) == 1


def test_wrong_signs_refuse_garbled_records():
    with pytest.raises(MeasureError):
        measure.wrong_signs([], [], 1.0, 1.0)
    with pytest.raises(MeasureError):
        measure.wrong_signs([10.0, 10.0], [1], 1.0, 1.0)
    with pytest.raises(MeasureError):
        measure.wrong_signs([10.0], [0.5], 1.0, 1.0)
    with pytest.raises(MeasureError):
        measure.wrong_signs([np.nan], [1], 1.0, 1.0)


# Supply power

def test_average_power_of_a_known_current():
    time = np.linspace(0.0, 4e-9, 401)
    current = -(5e-3 + 2e-3 * np.sin(2 * np.pi * 1e9 * time))
    power = measure.average_power(time, current, 0.7, 0.0, 4e-9)
    assert power == pytest.approx(3.5e-3, rel=1e-3)


def test_average_power_uses_only_its_window():
    time = np.linspace(0.0, 4e-9, 401)
    current = np.where(time < 2e-9, -2e-3, -6e-3)
    assert measure.average_power(time, current, 0.7, 0.0, 2e-9) == pytest.approx(1.4e-3, rel=1e-2)
    assert measure.average_power(time, current, 0.7, 2e-9, 4e-9) == pytest.approx(4.2e-3, rel=1e-2)


def test_average_power_refuses_a_swapped_sign_or_bad_window():
    time = np.linspace(0.0, 4e-9, 401)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.full(time.size, 5e-3), 0.7, 0.0, 4e-9)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.full(time.size, -5e-3), 0.7, 3e-9, 1e-9)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.full(time.size, -5e-3), 0.7, 0.0, 5e-9)
    with pytest.raises(MeasureError):
        measure.average_power(time[:1], [-5e-3], 0.7, 0.0, 4e-9)


# Time interval error

def test_tie_of_a_clean_grid_is_zero():
    edges = 13e-12 + np.arange(160) * 250e-12
    assert measure.tie_peak_to_peak(edges, 250e-12) == pytest.approx(0.0, abs=1e-18)


def test_tie_of_a_known_deviation():
    edges = np.arange(160) * 250e-12
    edges[40] += 6e-12
    edges[100] -= 4e-12
    assert measure.tie_peak_to_peak(edges, 250e-12) == pytest.approx(10e-12, rel=1e-6)


def test_tie_finds_the_worst_first_or_last():
    base = np.arange(20) * 250e-12
    early = base.copy()
    early[1] += 8e-12
    early[18] += 2e-12
    late = base.copy()
    late[1] += 2e-12
    late[18] += 8e-12
    assert measure.tie_peak_to_peak(early, 250e-12) == pytest.approx(8e-12, rel=1e-6)
    assert measure.tie_peak_to_peak(late, 250e-12) == pytest.approx(8e-12, rel=1e-6)


def test_tie_counts_a_frequency_error():
    edges = np.arange(161) * 251e-12
    assert measure.tie_peak_to_peak(edges, 250e-12) == pytest.approx(160e-12, rel=1e-6)


def test_tie_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.tie_peak_to_peak([1e-9, 2e-9], 250e-12)
    with pytest.raises(MeasureError):
        measure.tie_peak_to_peak(np.arange(10) * 250e-12, 0.0)
    with pytest.raises(MeasureError):
        measure.tie_peak_to_peak([0.0, 2e-10, 1e-10, 3e-10], 100e-12)


# Counter count steps

def counter_record(counts, latency=2, period=4000.0, delay=35.0):
    """Return sampling instants, Gray steps and the count steps a right counter shows.

    counts[k] prescaler edges fall in each interval before instant k + 1,
    spread over its first three quarters, and each reaches the logic delay
    ps after its prescaler edge.
    """
    instants = period * np.arange(len(counts) + 1)
    prescaler = []
    for index, count in enumerate(counts):
        prescaler += list(instants[index] + 100.0 + 0.75 * period * np.arange(count) / max(count, 1))
    prescaler = np.array(prescaler)
    steps = np.zeros(instants.size, dtype=int)
    for index, count in enumerate(counts):
        if index + 1 + latency < instants.size:
            steps[index + 1 + latency] = count % 16
    return instants, prescaler, prescaler + delay, steps


def test_gray_arrivals_take_the_first_bit_edge():
    prescaler = np.array([100.0, 1100.0, 2100.0])
    bits = [[130.0, 1140.0], [2125.0, 2130.0]]
    arrivals, missing = measure.gray_arrivals(prescaler, bits)
    assert list(arrivals) == [130.0, 1140.0, 2125.0]
    assert missing == 0


def test_gray_arrivals_fill_a_missed_edge():
    prescaler = np.array([100.0, 1100.0, 2100.0, 3100.0])
    arrivals, missing = measure.gray_arrivals(prescaler, [130.0, 2130.0, 3130.0])
    assert missing == 1
    assert arrivals == pytest.approx([130.0, 1130.0, 2130.0, 3130.0])


def test_gray_arrivals_refuse_a_silent_counter():
    with pytest.raises(MeasureError):
        measure.gray_arrivals([100.0, 1100.0], [])
    with pytest.raises(MeasureError):
        measure.gray_arrivals([], [130.0])
    with pytest.raises(MeasureError):
        measure.gray_arrivals([100.0, 1100.0], [np.nan])


def test_counter_errors_none_on_a_right_counter():
    counts = [0, 0, 2, 4, 5, 3, 4, 4, 1, 4, 4]
    instants, _, arrivals, steps = counter_record(counts)
    assert measure.counter_errors(instants, arrivals, steps, 2) == []


def test_counter_errors_find_one_wrong_count_first_or_last():
    counts = [0, 0, 2, 4, 5, 3, 4, 4, 1, 4, 4]
    instants, _, arrivals, steps = counter_record(counts)
    first = steps.copy()
    first[1 + 2] = 1
    last = steps.copy()
    last[-1] = 3
    assert measure.counter_errors(instants, arrivals, first, 2) == [1]
    assert measure.counter_errors(instants, arrivals, last, 2) == [len(counts) - 2]


def test_counter_errors_find_a_wrong_count_mid_record():
    counts = [0, 0, 2, 4, 5, 3, 4, 4, 1, 4, 4]
    instants, _, arrivals, steps = counter_record(counts)
    steps[6 + 2] = 8
    assert measure.counter_errors(instants, arrivals, steps, 2) == [6]


def test_counter_errors_catch_a_latency_off_by_one():
    counts = [0, 0, 2, 4, 5, 3, 4, 4, 1, 4, 4]
    instants, _, arrivals, steps = counter_record(counts, latency=2)
    assert len(measure.counter_errors(instants, arrivals, steps, 1)) >= 4
    assert len(measure.counter_errors(instants, arrivals, steps, 3)) >= 4


def test_counter_errors_follow_the_arrival_not_the_prescaler_edge():
    # The last prescaler edge of interval 3 reaches the logic after instant 3
    instants = np.array([0.0, 4000.0, 8000.0, 12000.0, 16000.0, 20000.0])
    prescaler = np.array([4500.0, 8500.0, 11990.0, 12500.0])
    arrivals = prescaler + 30.0
    steps = np.array([0, 0, 0, 1, 1, 2])
    assert measure.counter_errors(instants, arrivals, steps, 1) == []
    wrong = np.array([0, 0, 0, 1, 2, 1])
    assert measure.counter_errors(instants, arrivals, wrong, 1) == [3, 4]


def test_counter_errors_accept_either_count_inside_the_tolerance():
    instants = np.array([0.0, 4000.0, 8000.0, 12000.0])
    arrivals = np.array([2000.0, 7999.0, 10000.0])
    early = np.array([0, 1, 1, 1])
    late = np.array([0, 1, 0, 2])
    assert measure.counter_errors(instants, arrivals, early, 0, tolerance=3.0) == []
    assert measure.counter_errors(instants, arrivals, late, 0, tolerance=3.0) == []
    assert measure.counter_errors(instants, arrivals, late, 0) == [2, 3]
    assert measure.counter_errors(instants, arrivals, np.array([0, 1, 3, 0]), 0, tolerance=3.0) == [2, 3]


def test_counter_errors_wrap_modulo_16():
    counts = [0, 15, 2]
    instants, _, arrivals, steps = counter_record(counts, latency=0)
    assert measure.counter_errors(instants, arrivals, steps, 0) == []
    steps[2] = 0
    assert measure.counter_errors(instants, arrivals, steps, 0) == [2]


def test_counter_errors_refuse_garbled_records():
    instants, _, arrivals, steps = counter_record([0, 2, 4, 4])
    with pytest.raises(MeasureError):
        measure.counter_errors(instants, arrivals, steps[:-1], 2)
    with pytest.raises(MeasureError):
        measure.counter_errors(instants, arrivals, np.append(steps[:-1], 16), 2)
    with pytest.raises(MeasureError):
        measure.counter_errors(instants, arrivals, steps.astype(float), 2)
    with pytest.raises(MeasureError):
        measure.counter_errors(instants, arrivals, steps, -1)
    with pytest.raises(MeasureError):
        measure.counter_errors(instants, arrivals, steps, 1.5)
    with pytest.raises(MeasureError):
        measure.counter_errors(instants, arrivals, steps, instants.size)
    with pytest.raises(MeasureError):
        measure.counter_errors(instants[::-1], arrivals, steps, 2)
    with pytest.raises(MeasureError):
        measure.counter_errors(instants, [np.nan], steps, 2)
