"""Detector measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import detector  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7


def ramp(time, start, width, rising=True):
    """Return a rail-to-rail edge starting at `start`."""
    wave = VDD * np.clip((time - start) / width, 0.0, 1.0)
    return wave if rising else VDD - wave


def clock(time):
    """Return a clock with rising edges at 1 ns and 5 ns, 20 ps wide."""
    return np.maximum(ramp(time, 0.99e-9, 20e-12) - ramp(time, 2.99e-9, 20e-12), 0.0) + \
        np.maximum(ramp(time, 4.99e-9, 20e-12) - ramp(time, 6.99e-9, 20e-12), 0.0)


TIME = np.arange(0.0, 7.2e-9, 1e-12)


# Decisions

def test_decision_reads_a_rising_q_and_its_delay():
    print("rising q 25 ps after the second clock edge")
    q = ramp(TIME, 5.015e-9, 20e-12)
    state, settled, delay = detector.decision(TIME, clock(TIME), q, VDD - q, VDD)
    assert (state, settled) == (1, True)
    assert delay == pytest.approx(25e-12, abs=0.5e-12)


def test_decision_reads_a_falling_q_and_its_delay():
    print("falling q 40 ps after the second clock edge")
    q = ramp(TIME, 5.030e-9, 20e-12, rising=False)
    state, settled, delay = detector.decision(TIME, clock(TIME), q, VDD - q, VDD)
    assert (state, settled) == (0, True)
    assert delay == pytest.approx(40e-12, abs=0.5e-12)


def test_decision_ignores_q_moves_before_the_edge():
    print("q held since the first edge gives no delay")
    q = ramp(TIME, 1.02e-9, 20e-12)
    state, settled, delay = detector.decision(TIME, clock(TIME), q, VDD - q, VDD)
    assert (state, settled, delay) == (1, True, None)


def test_decision_flags_an_unresolved_output():
    print("q and qb near mid-supply 2 ns after the edge")
    q = np.full_like(TIME, 0.36)
    qb = np.full_like(TIME, 0.34)
    state, settled, _ = detector.decision(TIME, clock(TIME), q, qb, VDD)
    assert (state, settled) == (1, False)


def test_decision_refuses_short_or_garbled_waveforms():
    print("one clock edge, a cut record and a NaN must fail")
    q = ramp(TIME, 5.015e-9, 20e-12)
    single = np.where(TIME < 4e-9, clock(TIME), 0.0)
    with pytest.raises(MeasureError):
        detector.decision(TIME, single, q, VDD - q, VDD)
    short = TIME < 6.5e-9
    with pytest.raises(MeasureError):
        detector.decision(TIME[short], clock(TIME)[short], q[short], VDD - q[short], VDD)
    garbled = clock(TIME)
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        detector.decision(TIME, garbled, q, VDD - q, VDD)


# Resolve window

def test_unsettled_span_is_zero_when_every_probe_settled():
    print("six settled probes")
    distances = [-1e-12, -1e-14, -1e-16, 1e-13, 1e-15, 1e-17]
    assert detector.unsettled_span(distances, [True] * 6, 2e-17) == 0.0


def test_unsettled_span_covers_both_sides_in_either_order():
    print("unsettled probes at -3 fs and +1 fs, listed both ways")
    distances = [-3e-15, 1e-15, 5e-15, -8e-15]
    settled = [False, False, True, True]
    span = detector.unsettled_span(distances, settled, 1e-17)
    assert span == pytest.approx(4e-15 + 1e-17)
    assert detector.unsettled_span(distances[::-1], settled[::-1], 1e-17) == pytest.approx(span)
    print("one unsettled probe on the late side only")
    assert detector.unsettled_span([2e-15, -1e-15], [False, True], 1e-17) == pytest.approx(2e-15 + 1e-17)


def test_unsettled_span_refuses_bad_probes():
    print("empty, unequal, NaN and a zero resolution must fail")
    with pytest.raises(MeasureError):
        detector.unsettled_span([], [], 1e-17)
    with pytest.raises(MeasureError):
        detector.unsettled_span([1e-15, 2e-15], [True], 1e-17)
    with pytest.raises(MeasureError):
        detector.unsettled_span([np.nan], [False], 1e-17)
    with pytest.raises(MeasureError):
        detector.unsettled_span([1e-15], [False], 0.0)


# Worst offset

def test_worst_offset_keeps_the_larger_magnitude_in_both_orders():
    print("offsets +2 and -6 ps in both orders")
    assert detector.worst_offset(2e-12, -6e-12) == -6e-12
    assert detector.worst_offset(-6e-12, 2e-12) == -6e-12
    assert detector.worst_offset(7e-12, -3e-12) == 7e-12


# Decision deck on transistors

def test_decision_deck_follows_d_at_tt(tmp_path):
    print("bbpd at tt, wires 2, with d 150 ps early, then 150 ps late")
    vdd = detector.prepare(tmp_path, "tt", 2)
    values, rise, fall = detector.run_decide(tmp_path, vdd, detector.EARLY, detector.EARLY)
    assert (rise[0], fall[0]) == (1, 0)
    assert 5e-12 < rise[2] < 100e-12 and 5e-12 < fall[2] < 100e-12
    _, rise, fall = detector.run_decide(tmp_path, vdd, detector.LATE, detector.LATE)
    assert (rise[0], fall[0]) == (0, 1)
