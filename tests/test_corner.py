"""Corner figures and monitor replay tests"""

import copy
import json
import re
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import monitor_run  # noqa: E402
from model.corner import RecordError, finder_step, load, synthetic_record  # noqa: E402
from model.finder import finder_error_steps, solved_codes  # noqa: E402
from model.system import cold_start  # noqa: E402

RECORD = ROOT / "tests" / "cases" / "model_corner_tt.json"
LOGIC_RECORD = ROOT / "tests" / "cases" / "logic_tt_record.json"
GARBLED = ROOT / "tests" / "cases" / "model_corner_garbled.json"
RUN = ROOT / "build" / "model" / "tests"


@lru_cache(maxsize=1)
def record():
    return json.loads(RECORD.read_text())


@lru_cache(maxsize=1)
def locked_system():
    corner = load(RECORD)
    system, locked = cold_start(corner.table, corner.delays, 16, 25.0, 0.0)
    system.run(300)
    return system, locked


# Record

def test_synthetic_record_matches_its_generator():
    print("record: tests/cases/model_corner_tt.json is synthetic_record()'s output")
    assert record() == json.loads(json.dumps(synthetic_record()))


def test_record_loads_with_its_tables_and_delays():
    print("record: the synthetic tt record gives three temperatures and the summed divider delay")
    corner = load(RECORD)
    assert corner.name == "tt" and corner.temperature == 25.0
    assert corner.table.temperatures == [-40.0, 25.0, 125.0]
    assert corner.table.extra == [0, 20, 0]
    assert corner.delays.divider_n16_ps == pytest.approx(58.9 + 12.0)
    assert corner.delays.detector_offset_ps == pytest.approx(2.31)
    assert set(corner.defaulted) == {"release_delay_ps", "count_delay_ps", "handover_ps", "dither_delay_ps",
                                     "p_delay_ps"}
    assert (corner.delays.handover_ps, corner.delays.dither_delay_ps, corner.delays.p_delay_ps) == (0.0, 150.0, 150.0)

    # Take the prescaler domain's delays from the record when it gives them
    given = copy.deepcopy(record())
    given["delays"].update({"handover_ps": 20.0, "dither_delay_ps": 120.0, "p_delay_ps": 130.0})
    delays = load(given).delays
    assert (delays.handover_ps, delays.dither_delay_ps, delays.p_delay_ps) == (20.0, 120.0, 130.0)
    given["delays"]["handover_ps"] = 100.0
    with pytest.raises(RecordError):
        load(given)

    # Hot is slower at every code the table holds
    for range_code in (0, 1, 2):
        cold, own, hot = corner.table.periods(range_code, 63, 31, 0)
        assert cold < own < hot


def test_record_at_an_end_temperature_loads():
    print("record: a corner at -40 C has two tables, its own and 125 C")
    cold = synthetic_record(corner="ff", temperature=-40.0, scales={-40.0: 1.0, 125.0: 1.16})
    corner = load(cold)
    assert corner.table.temperatures == [-40.0, 125.0]
    assert corner.table.period(1, 32, 16, 0, 42.5) == pytest.approx(
        0.5 * (corner.table.period(1, 32, 16, 0, -40.0) + corner.table.period(1, 32, 16, 0, 125.0)))


def test_finder_rows_round_trip():
    print("record: the finder rows are the solved codes of both N, and read back as written")
    written = json.loads(json.dumps(synthetic_record()))
    corner = load(written)
    table = corner.table.table(25.0)
    codes = sorted({code for n in (12, 16) for code in solved_codes(table, n)})
    assert [tuple(row[:3]) for row in written["finder_rows"]] == codes
    assert corner.finder_periods == {tuple(row[:3]): row[4] for row in written["finder_rows"]}
    assert all(row[3] == 0 for row in written["finder_rows"])

    # Linear in code, so the measured codes read as the table does
    logged = []
    worst = finder_step(corner, logged.append)
    plain = max(finder_error_steps(table, n).worst_steps for n in (12, 16))
    print("\n".join(logged))
    assert worst == pytest.approx(plain, abs=2e-3)
    assert 0.05 < worst < 0.3


def test_record_without_finder_rows_loads_but_is_not_judged():
    print("record: the logic bench's record loads without finder rows, and the finder step then fails")
    corner = load(LOGIC_RECORD)
    assert "finder_rows" not in json.loads(LOGIC_RECORD.read_text())
    assert corner.finder_periods is None
    with pytest.raises(RecordError, match="finder_rows"):
        finder_step(corner, print)
    bare = {key: value for key, value in record().items() if key != "finder_rows"}
    with pytest.raises(RecordError, match="finder_rows"):
        monitor_run.figures(bare, folder=RUN / "figures_bare", processes=1, ramp_cycles=100)


def test_missing_finder_code_fails():
    print("record: finder rows that lack a solved code fail the finder step, naming the code")
    broken = copy.deepcopy(record())
    dropped = broken["finder_rows"].pop(1)
    corner = load(broken)
    with pytest.raises(RecordError, match=f"range {dropped[0]} coarse {dropped[1]} fine {dropped[2]}"):
        finder_step(corner, print)


def slowed(n_slow, steps):
    """Return the synthetic record with the codes of one N made `steps` coarse steps slow."""
    slow = copy.deepcopy(record())
    table = load(slow).table.table(25.0)
    codes = set(solved_codes(table, n_slow))
    for row in slow["finder_rows"]:
        if tuple(row[:3]) in codes:
            range_code, coarse, fine = row[:3]
            here = 1e3 / table.period(range_code, coarse, fine)
            step = 1e3 / table.period(range_code, coarse + 1, fine) - here
            row[4] = 1e3 / (here - steps * step)
    return slow


@pytest.mark.parametrize("n_slow", (12, 16))
def test_finder_step_takes_the_worse_n(n_slow):
    print(f"record: codes at N = {n_slow} two coarse steps slow give the finder figure, the other N's stay")
    corner = load(slowed(n_slow, 2.0))
    logged = []
    worst = finder_step(corner, logged.append)
    print("\n".join(logged))
    assert 1.8 < worst < 2.2
    found = {int(match[1]): float(match[2])
             for match in re.finditer(r"finder N = (\d+): worst ([\d.]+)", "\n".join(logged))}
    assert found[n_slow] == pytest.approx(worst, abs=1e-3)
    assert found[28 - n_slow] < 0.3


@pytest.mark.parametrize("name, change", [
    ("finder rows not a list", lambda r: r.__setitem__("finder_rows", {"1": 250.0})),
    ("short finder row", lambda r: r["finder_rows"][0].pop()),
    ("finder row at p = 1", lambda r: r["finder_rows"][0].__setitem__(3, 1)),
    ("finder row off the code range", lambda r: r["finder_rows"][0].__setitem__(1, 64)),
    ("fractional finder code", lambda r: r["finder_rows"][0].__setitem__(2, 15.5)),
    ("text finder period", lambda r: r["finder_rows"][0].__setitem__(4, "333")),
    ("negative finder period", lambda r: r["finder_rows"][0].__setitem__(4, -333.0)),
    ("finder code twice", lambda r: r["finder_rows"].append(list(r["finder_rows"][0]))),
])
def test_garbled_finder_rows_fail(name, change):
    print(f"record: {name} is refused")
    with pytest.raises(RecordError):
        load(garble(change))


def garble(change):
    broken = copy.deepcopy(record())
    change(broken)
    return broken


@pytest.mark.parametrize("name, change", [
    ("no tables", lambda r: r.pop("tables")),
    ("no delays", lambda r: r.pop("delays")),
    ("missing offset", lambda r: r["delays"].pop("bbpd_offset_rise_ps")),
    ("text delay", lambda r: r["delays"].__setitem__("fb_delay_n16_ps", "59")),
    ("infinite delay", lambda r: r["delays"].__setitem__("fb_delay_n12_ps", float("inf"))),
    ("short row", lambda r: r["tables"]["25"][0].pop()),
    ("text period", lambda r: r["tables"]["25"][0].__setitem__(4, "x")),
    ("no hot table", lambda r: r["tables"].pop("125")),
    ("no own table", lambda r: r.__setitem__("temperature", 30.0)),
    ("bad key", lambda r: r["tables"].__setitem__("warm", r["tables"].pop("25"))),
    ("missing grid point", lambda r: r["tables"]["25"].remove([0, 0, 16, 0, r["tables"]["25"][1][4]])),
    ("rising period", lambda r: r["tables"]["-40"][0].__setitem__(4, 1.0)),
    ("name", lambda r: r.__setitem__("corner", 3)),
])
def test_garbled_record_fails(name, change):
    print(f"record: {name} is refused")
    with pytest.raises(RecordError):
        load(garble(change))


def test_garbled_file_fails():
    print("record: the garbled case file, a missing file and a file that is not JSON are refused")
    with pytest.raises(RecordError):
        load(GARBLED)
    with pytest.raises(RecordError):
        load(RUN / "no_such_record.json")
    RUN.mkdir(parents=True, exist_ok=True)
    broken = RUN / "not_json.json"
    broken.write_text("{corner: tt")
    with pytest.raises(RecordError):
        load(broken)


# Monitor replay

def test_replay_matches_the_model_and_counts_from_the_onset():
    print("monitor_run: a lock record replays clean, and the judge reads latency and false alarms")
    system, locked = locked_system()
    trace = monitor_run.Trace.of("lock", system.record(), quiet_from=locked)
    result = monitor_run.run([trace], RUN / "replay_clean")
    assert result.false_alarms == 0 and result.flag_cycles is None
    assert result.edges == trace.gray.size

    # Known alarms: onset at 10, rise at 25, one false rise at 5
    alarm = np.zeros(40, dtype=np.int64)
    alarm[5:7] = 1
    alarm[25:] = 1
    stepped = monitor_run.Trace(name="known", gray=np.zeros(40, dtype=np.int64), drive=np.zeros(40, dtype=np.int64),
                                alarm=alarm, window=np.zeros(40, dtype=np.int64), threshold=2, onset=10,
                                quiet_from=2)
    assert monitor_run.judge(stepped, alarm) == (15, 1)
    late = monitor_run.Trace(**{**stepped.__dict__, "quiet_from": 6})
    assert monitor_run.judge(late, alarm) == (15, 0)


def test_replay_fails_on_a_mismatch():
    print("monitor_run: one wrong alarm bit in the model's record fails the replay")
    system, locked = locked_system()
    trace = monitor_run.Trace.of("lock", system.record(), quiet_from=locked)
    alarm = trace.alarm.copy()
    alarm[locked + 100] = 1
    wrong = monitor_run.Trace(**{**trace.__dict__, "alarm": alarm})
    with pytest.raises(monitor_run.MonitorRunError, match="failed"):
        monitor_run.run([wrong], RUN / "replay_wrong")

    window = trace.window.copy()
    done = np.flatnonzero(window >> 10)[-1]
    window[done] += 1
    wrong = monitor_run.Trace(**{**trace.__dict__, "window": window})
    with pytest.raises(monitor_run.MonitorRunError):
        monitor_run.run([wrong], RUN / "replay_wrong_window")


def test_replay_refuses_bad_traces(monkeypatch):
    print("monitor_run: unequal arrays, a Gray code out of range, no traces and a missing source are refused")
    zeros = np.zeros(8, dtype=np.int64)
    with pytest.raises(monitor_run.MonitorRunError):
        monitor_run.Trace(name="short", gray=zeros, drive=zeros[:7], alarm=zeros, window=zeros, threshold=2)
    with pytest.raises(monitor_run.MonitorRunError):
        monitor_run.Trace(name="gray", gray=zeros + 16, drive=zeros, alarm=zeros, window=zeros, threshold=2)
    with pytest.raises(monitor_run.MonitorRunError):
        monitor_run.Trace(name="onset", gray=zeros, drive=zeros, alarm=zeros, window=zeros, threshold=2, onset=8)
    with pytest.raises(monitor_run.MonitorRunError):
        monitor_run.run([], RUN / "replay_none")
    trace = monitor_run.Trace(name="ok", gray=zeros, drive=zeros, alarm=zeros, window=zeros, threshold=2)
    monkeypatch.setattr(monitor_run, "SOURCES", monitor_run.SOURCES + (ROOT / "rtl" / "no_such_module.sv",))
    with pytest.raises(monitor_run.MonitorRunError, match="no rtl"):
        monitor_run.run([trace], RUN / "replay_missing")


# Figures

def test_figures_on_the_synthetic_record():
    print("figures: the synthetic tt record with 20,000-cycle ramps on two processes")
    # A shorter ramp outruns the final gear's Ki of 1/32
    found = monitor_run.figures(RECORD, folder=RUN / "figures", processes=2, ramp_cycles=20000)
    for name in ("model_finder_steps", "model_lock_cycles", "model_ramp_slips", "model_ramp_unlocks",
                 "model_bandwidth_mhz", "monitor_flag_cycles", "monitor_false_alarms"):
        assert np.isfinite(found[name]), name
    assert found["model_finder_steps"] < 0.5
    assert 1300 < found["model_lock_cycles"] < 2000
    assert found["model_lock_cycles"] == max(found["model_lock_n12_cycles"], found["model_lock_n16_cycles"])
    assert found["model_ramp_slips"] == 0 and found["model_ramp_unlocks"] == 0
    assert 5.0 < found["model_bandwidth_mhz"] < 25.0
    assert found["model_bandwidth_mhz"] == max(found["model_bandwidth_n12_mhz"], found["model_bandwidth_n16_mhz"])
    assert 64 <= found["monitor_flag_cycles"] <= 128
    assert found["monitor_false_alarms"] == 0


def test_bandwidth_leaves_out_an_n_that_never_locked():
    from types import SimpleNamespace

    from model.corner import bandwidth_step

    print("corner: bandwidth with N = 12 never locked")
    corner = load(record())
    locked = SimpleNamespace(n=16, lock_cycles=1546, range_code=1, coarse=44, fine_preset=20)
    unlocked = SimpleNamespace(n=12, lock_cycles=None, range_code=0, coarse=44, fine_preset=14)
    lines = []
    found = bandwidth_step(corner, [unlocked, locked], lines.append)
    assert sorted(found) == [16]
    assert 5.0 < found[16] < 25.0
    assert any("N = 12: not measured" in line for line in lines)
