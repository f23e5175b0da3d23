"""Closed-loop model tests"""

import math
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.corner import load  # noqa: E402
from model.filter import Gains  # noqa: E402
from model.sequencer import State  # noqa: E402
from model.system import (ARM, N16, RESET_N, WINDOW_ENABLE, Record, System, cold_start,  # noqa: E402
                          monitor_cases, ramp, worst)

RECORD = ROOT / "tests" / "cases" / "model_corner_tt.json"
REFERENCE_PS = 4000.0
START_LIMIT = 2000
MONITOR_LIMIT = 128


@lru_cache(maxsize=1)
def corner():
    return load(RECORD)


def record_of(phase_error, locked=None, alarm=None, release=None):
    """Return a Record with the given columns and zeros elsewhere."""
    size = len(phase_error)
    zeros = np.zeros(size, dtype=np.int64)
    return Record(n=16, phase_error_ps=np.asarray(phase_error, dtype=float), frequency_ghz=np.zeros(size),
                  temperature_c=np.zeros(size), range_code=zeros, coarse=zeros, fine=zeros, p=zeros,
                  integrator=zeros, locked=np.asarray(locked if locked is not None else zeros),
                  lost=zeros, alarm=np.asarray(alarm if alarm is not None else zeros), state=zeros, early=zeros,
                  gray=zeros, drive=zeros, window=zeros,
                  release=np.asarray(release if release is not None else zeros), threshold=2)


# Record measures

def test_slips_count_changes_of_the_paired_edge():
    print("record: a phase error drifting through +-1.5 periods slips once each way")
    rising = [0.0, 1500.0, 2100.0, 3000.0, 6100.0, 6000.0]
    assert record_of(rising).slips() == 2
    falling = [0.0, -1500.0, -2100.0, -3000.0, -6100.0, -6000.0]
    assert record_of(falling).slips() == 2
    assert record_of([0.0, 1999.0, -1999.0, 10.0]).slips() == 0
    assert record_of(rising).slips(start=3) == 1


def test_slips_skip_unreleased_edges_and_new_releases():
    print("record: no slip across a new release or an edge before release")
    error = [math.nan, math.nan, 10.0, 20.0, 4100.0, 4110.0]
    assert record_of(error, release=[-1, -1, 1, 1, 1, 1]).slips() == 1
    assert record_of(error, release=[-1, -1, 1, 1, 4, 4]).slips() == 0


def test_wrapped_error():
    print("record: wrapped phase error against the nearest fb edge")
    wrapped = record_of([4100.0, -4100.0, 1900.0, -2100.0]).wrapped_error_ps()
    assert wrapped == pytest.approx([100.0, -100.0, 1900.0, 1900.0])


def test_unlocks_and_alarms():
    print("record: falls of lock and rises of alarm")
    record = record_of([0.0] * 8, locked=[0, 1, 1, 0, 1, 0, 0, 1], alarm=[1, 0, 1, 1, 0, 1, 0, 0])
    assert record.unlocks() == 2
    assert record.unlocks(start=4) == 1
    assert record.alarms() == 3
    assert record.alarms(start=3) == 2
    assert record.first_lock() == 1
    assert record_of([0.0] * 3).first_lock() is None


def test_worst_in_both_orders():
    print("worst: the larger of unequal values in either order, infinity for a missing one")
    assert worst([3, 7]) == 7 and worst([7, 3]) == 7
    assert worst([3, None]) == math.inf and worst([None, 3]) == math.inf
    with pytest.raises(ValueError):
        worst([])


# Closed loop

@pytest.mark.parametrize("n", [16, 12])
def test_cold_start_locks_within_the_limit(n):
    print(f"system: cold start at N = {n} on the synthetic tt record")
    system, locked = cold_start(corner().table, corner().delays, n, 25.0, 0.3)
    record = system.record()
    assert locked is not None and locked < START_LIMIT

    # Measure four ranges and the top, hold, then track (N = 12 restarts once for its write)
    states = record.state[np.flatnonzero(np.diff(record.state)) + 1]
    restarts = np.flatnonzero(states == State.RESET)
    assert restarts.size == (n == 12)
    states = states[restarts[-1] + 1:] if restarts.size else states
    assert list(states[:2]) == [State.SETTLE, State.GATE]
    assert State.PICK in states and State.SOLVE in states and State.HOLD in states
    assert states[-1] == State.TRACK
    assert system.plant.n == n and system.control.sequencer.div_sel == (n == 16)

    # Lock near zero phase error, dividers released once
    release = system.plant.release_cycle
    assert np.all(record.release[release:] == release)
    assert np.max(np.abs(record.phase_error_ps[locked - 64:locked + 1])) < 60.0
    assert record.slips() == 0
    assert abs(record.frequency_ghz[locked] - n / 4.0) / (n / 4.0) < 0.003


def test_drive_follows_the_sequence():
    print("system: the recorded counter and monitor inputs follow the sequence")
    system, locked = cold_start(corner().table, corner().delays, 16, 25.0, 0.0)
    system.run(200)
    record = system.record()
    drive = record.drive
    assert drive[0] == 0 and drive[1] == 0 and drive[2] == 0 and drive[3] & RESET_N
    assert np.all(drive[3:] & N16)
    tracking = np.flatnonzero(drive & WINDOW_ENABLE)
    assert record.state[tracking[0] - 1] == State.TRACK
    arms = np.flatnonzero(drive & ARM)
    assert arms.size == 1 and arms[0] == locked + 1


def test_dco_step_moves_the_window_count_with_its_sign():
    print("system: a DCO 2% fast counts over 256 in a window, 2% slow under, and the alarm follows")
    for fraction, sign in ((0.02, 1), (-0.02, -1)):
        system, locked = cold_start(corner().table, corner().delays, 16, 25.0, 0.0)
        system.run(64)
        onset = system.k + 1
        system.run(200, step=(onset, fraction))
        record = system.record()
        done = np.flatnonzero(record.window[onset:] >> 10) + onset
        counts = (record.window[done] & 0x3FF).astype(int) - 256
        before = record.window[locked:onset]
        assert np.all(np.abs((before[before >> 10 == 1] & 0x3FF).astype(int) - 256) <= 1)
        flagged = np.flatnonzero(np.abs(counts) >= 2)
        assert flagged.size and sign * counts[flagged[0]] >= 2
        assert record.alarm[done[flagged[0]] + 1] == 1 and record.alarm[done[flagged[0]] - 1] == 0


def test_monitor_cases_flag_within_the_limit():
    print("system: a 2% DCO step at 4 onsets each sign, N = 16")
    cases = monitor_cases(corner().table, corner().delays, 16, 25.0, onsets=4, log=print)
    assert len(cases) == 8
    assert {case.fraction for case in cases} == {0.02, -0.02}
    assert all(case.latency is not None and 0 < case.latency <= MONITOR_LIMIT for case in cases)
    onsets = sorted({case.onset for case in cases})
    assert np.all(np.diff(onsets) == 16)


def test_short_ramp_tracks_without_slips():
    print("system: 20,000-cycle ramp from -40 to 125 C at N = 16")
    result = ramp(corner().table, corner().delays, 16, -40.0, 125.0, cycles=20000, tail=64)
    record = result.record
    assert result.slips == 0 and result.unlocks == 0 and result.alarms == 0
    assert record.temperature_c[result.lock_cycle] == pytest.approx(-40.0)
    assert record.temperature_c[-1] == pytest.approx(125.0)

    # Hot is slower, so the coarse code climbs
    assert result.coarse_span[1] > result.coarse_span[0]
    assert record.coarse[-1] == result.coarse_span[1]


def test_ramp_that_never_locks_counts_one_loss():
    print("system: ramp whose start is given too few cycles to lock")
    result = ramp(corner().table, corner().delays, 16, -40.0, 125.0, cycles=2000, lock_limit=200)
    assert result.lock_cycle is None
    assert result.unlocks == 1 and result.slips == 0


def test_copy_runs_apart_from_its_source():
    print("system: a copy continues on its own")
    system, _ = cold_start(corner().table, corner().delays, 16, 25.0, 0.0)
    twin = system.copy()
    twin.run(10, step=(twin.k + 1, 0.02))
    system.run(10)
    assert system.record().cycles == twin.record().cycles
    assert system.plant.frequency_factor == 1.0 and twin.plant.frequency_factor == 1.02
    assert system.record().frequency_ghz[-1] < twin.record().frequency_ghz[-1]


def test_prescaler_domain_takes_each_update_and_the_preset_crosses_before_the_hold():
    print("system: the dither takes the preset before the dividers are held, then each update in gear 2")
    system = System(corner().table, corner().delays, n=16, temperature_c=25.0, dco_phase=0.6)
    locked = system.run(START_LIMIT, stop_at_lock=True)
    system.run(600)
    record = system.record()
    release = system.plant.release_cycle
    preset = system.control.sequencer.fine_preset

    # Hold: two cycles with the dividers running, then held at the preset until the release
    hold = np.flatnonzero(record.state == State.HOLD)
    assert hold.size == 8 and hold[-1] + 1 == release
    assert np.all(record.fine[hold[-1] - 2:release + 1] == preset)

    # In gear 2 the fine code at each sample is the last update's integer part or one above
    tracked = np.arange(release + sum(Gains().gear_length) + 3, record.cycles)
    offset = record.fine[tracked] - (record.integrator[tracked - 1] >> 6)
    assert set(np.unique(offset)) <= {0, 1} and locked is not None

    # p follows this edge's decision while tracking
    tracking = record.state == State.TRACK
    assert np.array_equal(record.p, (tracking & (record.early == 0)).astype(int))


@pytest.mark.parametrize("n", [16, 12])
def test_skipped_counts_change_nothing(n):
    print(f"system: passing over a still dither's counts gives the same run, N = {n}")
    records = []
    for skip in (True, False):
        system = System(corner().table, corner().delays, n=n, temperature_c=25.0, dco_phase=0.2)
        system.skip_still = skip
        system.run(1800)
        records.append(system.record())
    for name in ("phase_error_ps", "frequency_ghz", "fine", "p", "integrator", "early", "gray", "locked"):
        assert np.array_equal(getattr(records[0], name), getattr(records[1], name), equal_nan=True), name


def test_early_p_and_a_late_hand_over_still_lock():
    print("system: p 30 ps after the edge, before the release, and a 20 ps hand-over")
    from dataclasses import replace

    delays = replace(corner().delays, p_delay_ps=30.0, handover_ps=20.0)
    system, locked = cold_start(corner().table, delays, 16, 25.0, 0.4)
    assert locked is not None and locked < START_LIMIT and system.record().slips() == 0


def test_bad_arguments_fail():
    print("system: N other than 12 or 16, and a temperature outside the tables")
    with pytest.raises(ValueError):
        System(corner().table, corner().delays, n=8)
    with pytest.raises(ValueError):
        System(corner().table, corner().delays, temperature_c=130.0)
