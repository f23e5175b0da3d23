"""Phases bench tests"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import phases  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 250e-12


def ring_edges(cycles=4, shifts=None, period=PERIOD, start=1e-9):
    """Return rising edges of ph0 to ph7 spaced an eighth of a period, with shifts in seconds."""
    shifts = shifts or {}
    return [np.array([start + cycle * period + phase * period / 8 + shifts.get(phase, 0.0)
                      for cycle in range(cycles)]) for phase in range(8)]


# Spacing arithmetic

def test_even_edges_give_no_error():
    print("eight phases 31.25 ps apart")
    rows = phases.cycle_edges(ring_edges(), 0.9e-9, 2e-9)
    period, errors = phases.spacing(rows)
    assert period == pytest.approx(PERIOD)
    assert np.allclose(errors, 0.0, atol=1e-18)


def test_one_phase_late_moves_both_of_its_spacings():
    print("ph3 2 ps late: spacing 2 to 3 is 2 ps long, 3 to 4 2 ps short")
    rows = phases.cycle_edges(ring_edges(shifts={3: 2e-12}), 0.9e-9, 2e-9)
    period, errors = phases.spacing(rows)
    expected = np.zeros(8)
    expected[2], expected[3] = 2e-12, -2e-12
    assert period == pytest.approx(PERIOD)
    assert np.allclose(errors, expected, atol=1e-18)


def test_last_phase_wraps_to_the_next_ph0():
    print("ph7 2 ps early: spacing 6 to 7 short, 7 to the next ph0 long")
    rows = phases.cycle_edges(ring_edges(shifts={7: -2e-12}), 0.9e-9, 2e-9)
    _, errors = phases.spacing(rows)
    assert errors[6] == pytest.approx(-2e-12)
    assert errors[7] == pytest.approx(2e-12)
    assert np.allclose(errors[:6], 0.0, atol=1e-18)


def test_period_is_the_seed_own():
    print("a 260 ps period: errors still measured from an eighth of 260 ps")
    rows = phases.cycle_edges(ring_edges(period=260e-12, shifts={5: 1e-12}), 0.9e-9, 2e-9)
    period, errors = phases.spacing(rows)
    assert period == pytest.approx(260e-12)
    assert errors[4] == pytest.approx(1e-12)
    assert errors[5] == pytest.approx(-1e-12)


def test_spacing_uses_the_last_cycles():
    print("a first cycle disturbed, the last two timed")
    edges = ring_edges(cycles=5)
    edges[2][0] += 5e-12
    rows = phases.cycle_edges(edges, 0.9e-9, 3e-9)
    _, errors = phases.spacing(rows, cycles=2)
    assert np.allclose(errors, 0.0, atol=1e-18)
    with pytest.raises(MeasureError):
        phases.spacing(rows, cycles=5)


def test_spread_of_phase_errors():
    print("ph3 2 ps late: phase spread 2 ps")
    errors = np.zeros(8)
    errors[2], errors[3] = 2.0, -2.0
    assert phases.spread(errors) == pytest.approx(2.0)
    assert phases.spread(np.zeros(8)) == 0.0


# Worst over seeds

def test_worst_takes_the_largest_magnitude_in_either_order():
    small = np.array([1.0, -1.0, 0, 0, 0, 0, 0, 0])
    large = np.array([0, 0, 0, -3.0, 3.0, 0, 0, 0])
    print("seeds with 1 and 3 ps errors, both orders")
    for runs in ({1: {16: small, 12: small}, 2: {16: large, 12: small}},
                 {1: {16: large, 12: small}, 2: {16: small, 12: small}}):
        figures = phases.summarise(runs)
        assert figures["spacing_error_ps"] == pytest.approx(3.0)
        assert figures["spacing_error_n16_ps"] == pytest.approx(3.0)
        assert figures["spacing_error_n12_ps"] == pytest.approx(1.0)
    print("the worse ratio sets the figure, both orders")
    figures = phases.summarise({1: {16: small, 12: -large}})
    assert figures["spacing_error_ps"] == pytest.approx(3.0)
    assert figures["spacing_error_n12_ps"] == pytest.approx(3.0)
    figures = phases.summarise({1: {12: small, 16: -large}})
    assert figures["spacing_error_n16_ps"] == pytest.approx(3.0)
    assert figures["phase_spread_ps"] == pytest.approx(3.0)


def test_summary_fails_on_no_seed_or_a_bad_list():
    with pytest.raises(MeasureError):
        phases.summarise({})
    with pytest.raises(MeasureError):
        phases.summarise({1: {16: np.zeros(7)}})
    with pytest.raises(MeasureError):
        phases.summarise({1: {16: np.array([0, 0, 0, np.nan, 0, 0, 0, 0])}})


# Missing and misplaced edges

def test_missing_edge_fails():
    edges = ring_edges()
    edges[4] = np.delete(edges[4], 1)
    print("ph4 missing in one cycle")
    with pytest.raises(MeasureError, match="ph4"):
        phases.cycle_edges(edges, 0.9e-9, 2e-9)


def test_phase_out_of_order_fails():
    print("ph5 before ph4")
    edges = ring_edges(shifts={5: -20e-12, 4: 20e-12})
    with pytest.raises(MeasureError, match="out of order"):
        phases.cycle_edges(edges, 0.9e-9, 2e-9)


def test_too_few_cycles_fail():
    print("one ph0 rise in the window")
    with pytest.raises(MeasureError):
        phases.cycle_edges(ring_edges(), 0.9e-9, 1.1e-9)
    with pytest.raises(MeasureError):
        phases.cycle_edges(ring_edges()[:7], 0.9e-9, 2e-9)


# Raw files

@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    """Write the raw test files into a temporary folder."""
    sys.path.insert(0, str(CASES))
    import phases_raw

    folder = tmp_path_factory.mktemp("waves")
    phases_raw.write(folder)
    return folder


def test_raw_file_gives_the_edges(waves):
    print("a written raw file with a 2 ps late ph1")
    edges = phases.read_edges(waves / "phases_raw_good.raw", 0.7, 1.2e-9)
    rows = phases.cycle_edges(edges, 0.0, 1.2e-9)
    _, errors = phases.spacing(rows)
    assert errors[0] == pytest.approx(2e-12, abs=1e-15)
    assert errors[1] == pytest.approx(-2e-12, abs=1e-15)


def test_garbled_raw_file_fails(waves):
    print("a raw file cut short, one with a phase missing, none at all")
    with pytest.raises(spice.SimulationError):
        phases.read_edges(waves / "phases_raw_garbled.raw", 0.7, 1.2e-9)
    with pytest.raises(phases.PhaseError, match="ph7"):
        phases.read_edges(waves / "phases_raw_no_ph7.raw", 0.7, 1.2e-9)
    with pytest.raises(phases.PhaseError):
        phases.read_edges(waves / "phases_no_such.raw", 0.7, 1.2e-9)


def test_run_cut_short_fails(waves):
    print("a raw file that ends before the stop time")
    with pytest.raises(phases.PhaseError, match="ends at"):
        phases.read_edges(waves / "phases_raw_good.raw", 0.7, 2e-9)


# Deck and netlists

def test_every_transistor_gets_one_offset(tmp_path):
    print("netlists written for a mismatch run")
    phases.write_netlists(tmp_path, mismatch=True)
    for name in ("cells.spice", "dco.spice", "phases.spice"):
        text = (tmp_path / name).read_text()
        lines = phases.transistor_lines(text)
        if name != "phases.spice":
            assert lines, f"{name} has no transistors"
        for line in lines:
            assert line.count("delvtrand={agauss(0,0.015,1)}") == 1, line
            assert line.split("$")[0].rstrip().endswith(phases.OFFSET), line


def test_nominal_netlists_have_no_offsets(tmp_path):
    phases.write_netlists(tmp_path, mismatch=False)
    for name in ("cells.spice", "dco.spice", "phases.spice"):
        assert "delvtrand" not in (tmp_path / name).read_text()


def test_offset_goes_before_the_comment_and_only_once():
    text = "* cell\nNa d g s b nmos_rvt l=20n\n+ nfin=3 $ sized here\nCw d 0 {cwire}\n"
    result = phases.with_offsets(text)
    assert "Na d g s b nmos_rvt l=20n nfin=3 delvtrand={agauss(0,0.015,1)} $ sized here" in result
    assert "Cw d 0 {cwire}" in result
    with pytest.raises(phases.PhaseError):
        phases.with_offsets(result)


def test_deck_sets_the_seed():
    text = phases.deck_text(4242)
    assert "\n.options seed=4242\n" in text
    assert text.count(".options seed=") == 1
    assert len(set(phases.SEEDS)) == len(phases.SEEDS) == 30
    assert text.index(".options seed=4242") < text.index(".include header.spice")
    assert ".include start.spice" in text
    assert "save all" not in text and "state.raw" not in text


def test_state_deck_keeps_every_node():
    print("the nominal run that stores its state saves every node and writes state.raw")
    text = phases.deck_text(1, 2033.333)
    assert "\nsave all\n" in text
    assert text.count("state.raw") == 1
    assert text.index("write phases.raw") < text.index("state.raw")
    assert "2.033333e-09" in text


def draws(folder, seed, header_seed):
    """Return two instances' agauss draws in a deck shaped as the phases deck."""
    import subprocess

    folder.mkdir()
    (folder / "header.spice").write_text(f".option seed={header_seed}\n.param cwire=1.5e-16\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(
        f"* seed check\n.options seed={seed}\n.include header.spice\n"
        ".subckt unit a\nR1 a 0 {agauss(1000,100,1)}\n.ends\n"
        "X1 n1 unit\nX2 n2 unit\nV1 n1 0 1\nV2 n2 0 1\n"
        ".control\nop\nprint i(V1) i(V2)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    found = re.findall(r"i\(v[12]\)\s*=\s*(\S+)", result.stdout)
    assert len(found) == 2, result.stdout + result.stderr
    return tuple(float(value) for value in found)


def test_seed_before_the_header_wins(tmp_path):
    print("two seeds under a header with its own seed give two draws; one seed twice gives one")
    first = draws(tmp_path / "a", 101, 1)
    assert draws(tmp_path / "b", 101, 7) == first
    assert draws(tmp_path / "c", 202, 1) != first


def test_run_lines_move_the_codes():
    plan = phases.plan_run([(1, 45, 11), (0, 44, 16)], [250.0, 333.3], 1300.0, 600.0, 2, 125)
    text = phases.run_lines(plan)
    windows = plan["windows"]
    print("two windows in order, r0 moving once")
    assert windows[0]["from_ps"] == pytest.approx(phases.START_PS + 1300.0)
    assert windows[1]["from_ps"] == pytest.approx(windows[0]["to_ps"] + phases.EDGE_PS + 600.0)
    assert plan["tstep_ps"] == pytest.approx(2.0)
    r0 = next(line for line in text.splitlines() if line.startswith("vr0 "))
    assert r0.count("{vdd*1}") == 2 and r0.count("{vdd*0}") == 1
    assert r0.startswith("vr0 r0_source 0 pwl(0 0 50p {vdd*1}")
    assert "rr0 r0_source r0 200" in text
    assert " running=0" in text


def test_running_plan_starts_at_its_code():
    print("a run from a stored state: timed 300 ps after time 0, code lines up from the start")
    plan = phases.plan_run([(0, 44, 16), (1, 45, 11)], [333.3, 250.0], 300.0, 400.0, 2, 125, running=True)
    windows = plan["windows"]
    assert windows[0]["from_ps"] == pytest.approx(300.0)
    assert windows[1]["from_ps"] == pytest.approx(windows[0]["to_ps"] + phases.EDGE_PS + 400.0)
    text = phases.run_lines(plan)
    assert " running=1" in text
    change = windows[1]["change_ps"]
    r0 = next(line for line in text.splitlines() if line.startswith("vr0 "))
    assert r0 == f"vr0 r0_source 0 pwl(0 {{vdd*0}} {change:.3f}p {{vdd*0}} {change + 20:.3f}p {{vdd*1}})"


def test_seed_plan_is_shorter_than_the_nominal():
    codes = {12: (0, 44, 16), 16: (1, 45, 11)}
    _, nominal, nominal_cycles = phases.spacing_plan(codes)
    _, seed, seed_cycles = phases.spacing_plan(codes, seed_run=True)
    print(f"nominal run to {nominal['tstop_ps']:.0f} ps timing {nominal_cycles} cycles a code, "
          f"seed run to {seed['tstop_ps']:.0f} ps timing {seed_cycles}")
    assert not nominal["running"] and seed["running"]
    assert seed["tstop_ps"] < nominal["tstop_ps"]
    assert seed["tstep_ps"] == nominal["tstep_ps"]
    assert phases.state_time_ps(codes) == pytest.approx(nominal["windows"][1]["change_ps"])
    assert (nominal_cycles, seed_cycles) == (2, 1)


def test_seed_window_holds_one_cycle_and_its_slack():
    print("a seed window is 2.1 periods long and starts 600 ps after the start and 400 ps after the code change")
    codes = {12: (0, 44, 16), 16: (1, 45, 11)}
    _, seed, _ = phases.spacing_plan(codes, seed_run=True)
    first, second = seed["windows"]
    assert first["from_ps"] == pytest.approx(phases.SEED_SETTLE_PS)
    assert first["to_ps"] - first["from_ps"] == pytest.approx(2.1 * 1e3 / 3.0)
    assert second["from_ps"] == pytest.approx(first["to_ps"] + phases.EDGE_PS + phases.SEED_CODE_SETTLE_PS)
    assert second["to_ps"] - second["from_ps"] == pytest.approx(2.1 * 250.0)


def test_one_cycle_window_times_its_last_whole_cycle():
    print("edges with ph3 1 ps late in the third cycle only: one timed cycle over 2.1 periods reads it")
    edges = ring_edges(cycles=4, start=1e-9)
    edges[3][2] += 1e-12
    rows = phases.cycle_edges(edges, 1.4e-9, 1.4e-9 + 2.1 * PERIOD)
    period, errors = phases.spacing(rows, 1)
    assert period == pytest.approx(PERIOD)
    assert errors[2] == pytest.approx(1e-12) and errors[3] == pytest.approx(-1e-12)


def test_fast_process_limits_the_step():
    print("on the ff process every run's step is 2 ps at most, the code search's too")
    codes = {12: (0, 44, 16), 16: (1, 45, 11)}
    guess = [300.0, 200.0]
    slow = phases.plan_run([(0, 32, 16), (1, 32, 16)], guess, 500.0, 500.0, 2, 50,
                           step_limit=phases.step_limit_ps("tt"))
    fast = phases.plan_run([(0, 32, 16), (1, 32, 16)], guess, 500.0, 500.0, 2, 50,
                           step_limit=phases.step_limit_ps("ff"))
    assert slow["tstep_ps"] == pytest.approx(4.0) and fast["tstep_ps"] == pytest.approx(2.0)
    assert slow["windows"] == fast["windows"]
    for seed_run in (False, True):
        plans = [phases.spacing_plan(codes, seed_run, process)[1] for process in ("tt", "ss", "ff")]
        assert [plan["tstep_ps"] for plan in plans] == [pytest.approx(2.0)] * 3


def test_search_takes_the_process_step(monkeypatch, tmp_path):
    print("the code search on the ff process runs at 2 ps, at tt at 50 steps a period")
    seen = []
    monkeypatch.setattr(phases, "run_plan", lambda folder, header, plan, cycles: seen.append(plan["tstep_ps"]))
    phases.search(tmp_path, "* header\n", [(0, 32, 16)], [150.0], "ff")
    phases.search(tmp_path, "* header\n", [(0, 32, 16)], [150.0], "tt")
    assert seen == [pytest.approx(2.0), pytest.approx(150.0 / phases.SEARCH_STEPS_PER_PERIOD)]


def test_code_levels_and_range():
    levels = phases.code_levels((2, 44, 3))
    assert (levels["r0"], levels["r1"]) == (0, 1)
    assert [levels[f"c{bit}"] for bit in range(6)] == [0, 0, 1, 1, 0, 1]
    assert sum(levels[f"f{unit}"] for unit in range(31)) == 3 and levels["f2"] == 1 and levels["f3"] == 0
    with pytest.raises(ValueError):
        phases.code_levels((4, 0, 0))


def test_range_pick_and_code_check():
    print("mids 2.5, 3.3, 4.4, 5.9 GHz: range 1 for 4 GHz, range 0 for 3 GHz")
    mids = [2.494, 3.297, 4.416, 5.921]
    assert phases.pick_range(mids, 4.0) == 1
    assert phases.pick_range(mids, 3.0) == 0
    codes = {16: (1, 45, 11)}
    phases.check_codes({16: 251.0}, codes, {16: 3.0})
    with pytest.raises(phases.PhaseError):
        phases.check_codes({16: 254.0}, codes, {16: 3.0})
    with pytest.raises(phases.PhaseError):
        phases.check_codes({16: 246.0}, codes, {16: 3.0})


def test_vdd_from_the_header():
    assert phases.vdd_of("* tt\n.param vdd=0.7\n.param cwire=1\n") == pytest.approx(0.7)
    with pytest.raises(phases.PhaseError):
        phases.vdd_of("* no supply\n")


def test_state_deck_needs_its_save_and_write(monkeypatch, tmp_path):
    print("a deck without its save line cannot store a state")
    deck = tmp_path / "phases.sp"
    deck.write_text(".options seed=1\n.control\nrun\nwrite phases.raw v(ph0)\n.endc\n")
    monkeypatch.setattr(phases, "DECK", deck)
    assert "write phases.raw" in phases.deck_text(1)
    with pytest.raises(phases.PhaseError, match="save"):
        phases.deck_text(1, 1000.0)


def test_state_cut_in_ngspice(monkeypatch, tmp_path):
    import subprocess

    print("an RC deck shaped as the phases deck: state.raw holds every node, only from 990 to 1000 ps")
    deck = tmp_path / "phases.sp"
    deck.write_text("* state check\n.options seed=1\n.subckt cell a b\nr1 a m 1k\nc1 m 0 1f\nr2 m b 1k\n.ends\n"
                    "v1 a 0 pwl(0 0 500p 0.7)\nx1 a b cell\nc2 b 0 1f\n.tran 2p 1200p 0 2p\n"
                    ".control\nsave v(b)\nrun\nset filetype=ascii\nwrite phases.raw v(b)\n.endc\n.end\n")
    monkeypatch.setattr(phases, "DECK", deck)
    (tmp_path / "state.sp").write_text(phases.deck_text(1, 1000.0))
    result = subprocess.run(["ngspice", "-b", "state.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    waves = spice.read_raw_ascii(tmp_path / phases.STATE)
    assert {"v(a)", "v(b)", "v(x1.m)"} <= set(waves)
    assert waves["time"].size >= 3
    assert waves["time"][0] >= 990e-12 * (1 - 1e-9) and waves["time"][-1] <= 1000e-12 * (1 + 1e-9)
    assert waves["v(a)"][-1] == pytest.approx(0.7)


# Stored state

STATE_NODES = [f"v(n{phase})" for phase in range(8)] + [f"v(ph{phase})" for phase in range(8)] + ["v(vhi)", "v(vlo)"]


def write_state(path, names=None, times=(0.998e-9, 1.0e-9, 1.002e-9), value=None, cut=0):
    """Write a state raw file: node k at k/100 V plus a tenth of the sample's index."""
    sys.path.insert(0, str(CASES))
    import phases_raw

    names = names or STATE_NODES + ["v(xdco.xstage0.nfix#dnode)", "i(vsupply)"]
    time = np.array(times)
    columns = [time] + [np.array([index / 100 + sample / 10 for sample in range(time.size)])
                        for index in range(len(names))]
    if value is not None:
        columns[1][1] = value
    path.write_text(phases_raw.raw_text(["time"] + names, columns, cut=cut))
    return path


def test_state_gives_one_ic_a_node(tmp_path):
    print("a state with three samples: the one at 1000 ps gives the .ic values, internal nodes and currents left out")
    text = phases.start_lines(write_state(tmp_path / "state.raw"), 1001.0)
    lines = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert len(lines) == len(STATE_NODES)
    assert ".ic v(n3)=0.13" in lines
    assert ".ic v(vlo)=0.27" in lines
    assert not any("#" in line or "i(" in line for line in lines)
    assert "1000.000 ps" in text


def test_missing_or_garbled_state_fails(tmp_path):
    print("no state, one cut short, one without n5, one with no sample near the time, one not finite")
    with pytest.raises(phases.PhaseError):
        phases.start_lines(tmp_path / "state.raw", 1001.0)
    with pytest.raises(spice.SimulationError):
        phases.start_lines(write_state(tmp_path / "cut.raw", cut=2), 1001.0)
    with pytest.raises(phases.PhaseError, match="n5"):
        phases.start_lines(write_state(tmp_path / "no_n5.raw", [name for name in STATE_NODES if name != "v(n5)"]),
                           1001.0)
    with pytest.raises(phases.PhaseError, match="no sample"):
        phases.start_lines(write_state(tmp_path / "late.raw"), 990.0)
    with pytest.raises(phases.PhaseError, match="no sample"):
        phases.start_lines(write_state(tmp_path / "early.raw"), 1020.0)
    with pytest.raises(phases.PhaseError, match="finite"):
        phases.start_lines(write_state(tmp_path / "nan.raw", value=float("nan")), 1001.0)


def test_running_plan_needs_a_state(tmp_path):
    codes = {12: (0, 44, 16), 16: (1, 45, 11)}
    _, seed, _ = phases.spacing_plan(codes, seed_run=True)
    _, nominal, _ = phases.spacing_plan(codes)
    print("a seed plan with no state, and a nominal plan with one, both fail before any run")
    with pytest.raises(phases.PhaseError):
        phases.run_plan(tmp_path / "seed", "* no header\n", seed, 101)
    with pytest.raises(phases.PhaseError):
        phases.run_plan(tmp_path / "nominal", "* no header\n", nominal, None, start=".ic v(n0)=0\n")


# Nominal run figures

def test_rise_time_of_a_known_ramp():
    print("a 20 ps ramp from 0 to 0.7 V: 12 ps from 20 to 80%")
    time = np.arange(0, 400e-12, 1e-12)
    voltage = np.clip((time - 100e-12) / 20e-12, 0, 1) * 0.7
    assert phases.rise_time(time, voltage, 0.7, 0, 400e-12) == pytest.approx(12e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        phases.rise_time(time, voltage, 0.7, 200e-12, 400e-12)


def test_crossing_of_a_curved_edge():
    print("a bent edge sampled every 2 ps crosses at 19 ps, where a straight line puts 18.95 ps")
    time = np.arange(0, 40e-12, 2e-12)
    scaled = (time - 19e-12) / 10e-12
    voltage = 0.35 * (1 + scaled + 0.5 * scaled ** 2)
    found = phases.rising_crossings(time, voltage, 0.35)
    assert found == pytest.approx([19e-12], abs=1e-16)
    with pytest.raises(MeasureError):
        phases.rising_crossings(time[:3], voltage[:3], 0.35)


def test_section_power_from_its_current():
    print("40 uA drawn at 0.7 V is 28 uW; a sourcing or empty current fails")
    time = np.linspace(0, 1e-9, 101)
    current = np.full(time.size, -40e-6)
    assert phases.section_power(time, current, 0.7, 0, 1e-9) == pytest.approx(28e-6)
    with pytest.raises(MeasureError):
        phases.section_power(time, -current, 0.7, 0, 1e-9)
    with pytest.raises(MeasureError):
        phases.section_power(time, current, 0.7, 2e-9, 3e-9)


# Exit status

def test_bench_fails_when_a_run_fails(monkeypatch, tmp_path):
    def broken(*args, **kwargs):
        raise spice.SimulationError("phases.sp: ngspice exit 1")

    print("the code search run fails: the bench exits 1")
    monkeypatch.setattr(phases.os, "nice", lambda increment: 0)
    monkeypatch.setattr(phases, "RUN", tmp_path)
    monkeypatch.setattr(phases, "find_codes", broken)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(sys, "argv", ["phases.py", "--wires", "2", "--corner", "tt"])
    assert phases.main() == 1


def test_bench_needs_every_seed(monkeypatch, tmp_path, capsys):
    print("29 seeds measured: the bench prints its figures and exits 1; 30 exits 0")
    monkeypatch.setattr(phases.os, "nice", lambda increment: 0)
    monkeypatch.setattr(phases, "RUN", tmp_path)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(sys, "argv", ["phases.py", "--wires", "2", "--corner", "tt"])
    monkeypatch.setattr(phases, "measure", lambda *args: ({"spacing_error_ps": 3.0, "seeds": 29}, [707]))
    assert phases.main() == 1
    printed = capsys.readouterr().out.splitlines()
    assert "spacing_error_ps = 3" in printed and printed[-1].startswith("cpu_s = ")
    monkeypatch.setattr(phases, "measure", lambda *args: ({"spacing_error_ps": 3.0, "seeds": 30}, []))
    assert phases.main() == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("cpu_s = ")


def test_only_mismatch_mode_is_niced(monkeypatch, tmp_path):
    print("mismatch mode gives way by 10, nominal mode keeps its full share")
    niced = []
    monkeypatch.setattr(phases.os, "nice", lambda increment: niced.append(increment) or 0)
    monkeypatch.setattr(phases, "RUN", tmp_path)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(phases, "measure", lambda *args: ({"spacing_error_ps": 3.0, "seeds": 30}, []))
    monkeypatch.setattr(phases, "measure_nominal", lambda *args: {"spacing_error_ps": 0.01})
    monkeypatch.setattr(sys, "argv", ["phases.py", "--nominal", "--wires", "2", "--corner", "tt"])
    assert phases.main() == 0 and niced == []
    monkeypatch.setattr(sys, "argv", ["phases.py", "--wires", "2", "--corner", "tt"])
    assert phases.main() == 0 and niced == [phases.NICENESS]


def test_folder_option_sets_the_run_folder(monkeypatch, tmp_path):
    print("--folder puts the runs where it says outside signoff, and is refused under signoff")
    seen = []
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(sys, "argv", ["phases.py", "--nominal", "--wires", "1", "--corner", "ff_cold",
                                      "--folder", str(tmp_path / "ff")])
    monkeypatch.setattr(phases, "measure_nominal", lambda folder, header, process: seen.append((folder, process)) or {})
    assert phases.main() == 0
    assert seen == [(tmp_path / "ff", "ff")]
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SystemExit):
        phases.main()


def test_mismatch_mode_gives_seed_figures_only(monkeypatch, tmp_path):
    print("two seeds from a stored state: seed figures, no nominal figures")
    codes = {12: (0, 44, 16), 16: (1, 45, 11)}
    errors = np.array([1.0, -1.0, 0, 0, 0, 0, 0, 0])
    started = []

    def seed_run(folder, header, codes_, seed, start, process):
        started.append((start, process))
        return {12: (333.3, errors * seed), 16: (250.0, errors)}

    monkeypatch.setattr(phases, "find_codes", lambda *args: (codes, {12: 3.0, 16: 3.0}))
    monkeypatch.setattr(phases, "nominal_run", lambda *args, **kwargs: {12: (333.3, errors), 16: (250.0, errors)})
    monkeypatch.setattr(phases, "start_lines", lambda path, time_ps: ".ic v(n0)=0.1\n")
    monkeypatch.setattr(phases, "run_seed", seed_run)
    figures, failed = phases.measure(tmp_path, "* header\n", "ff", (1, 2), 1)
    assert failed == [] and figures["seeds"] == 2
    assert figures["spacing_error_ps"] == pytest.approx(2.0)
    assert started == [(".ic v(n0)=0.1\n", "ff")] * 2
    assert not any(name.startswith(("nominal", "period", "phase_rise", "phase_power", "cpu")) for name in figures)


def test_nominal_mode_gives_the_nominal_figures(monkeypatch, tmp_path):
    print("nominal errors of 0.3 ps at N = 12 and 0.2 ps at N = 16: spacing_error_ps 0.3")
    codes = {12: (0, 44, 16), 16: (1, 45, 11)}
    n12 = np.array([0.1, -0.3, 0.2, 0, 0, 0, 0, 0])
    n16 = np.array([0, 0, 0, 0, 0.2, -0.2, 0, 0])
    monkeypatch.setattr(phases, "find_codes", lambda *args: (codes, {12: 3.0, 16: 3.0}))
    monkeypatch.setattr(phases, "nominal_run", lambda *args, **kwargs: {12: (333.2, n12), 16: (250.1, n16)})
    monkeypatch.setattr(phases, "nominal_figures", lambda *args: {"phase_rise_n16_ps": 8.4})
    figures = phases.measure_nominal(tmp_path, "* header\n", "tt")
    assert figures["spacing_error_ps"] == pytest.approx(0.3)
    assert figures["spacing_error_n12_ps"] == pytest.approx(0.3)
    assert figures["spacing_error_n16_ps"] == pytest.approx(0.2)
    assert figures["period_ps"] == pytest.approx(250.1)
    assert figures["period_n12_ps"] == pytest.approx(333.2)
    assert figures["phase_rise_n16_ps"] == pytest.approx(8.4)
    assert "seeds" not in figures


def test_nominal_option_runs_the_nominal_alone(monkeypatch, tmp_path, capsys):
    print("--nominal prints the nominal figures and exits 0, and 1 when a run fails")
    monkeypatch.setattr(phases, "RUN", tmp_path)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(sys, "argv", ["phases.py", "--nominal", "--wires", "2", "--corner", "tt"])
    monkeypatch.setattr(phases, "measure", lambda *args: pytest.fail("the seeds ran in nominal mode"))
    monkeypatch.setattr(phases, "measure_nominal", lambda *args: {"spacing_error_ps": 0.01})
    capsys.readouterr()
    assert phases.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "spacing_error_ps = 0.01"
    assert re.fullmatch(r"cpu_s = \d\S*", printed[-1]), printed

    def broken(*args):
        raise spice.SimulationError("phases.sp: ngspice exit 1")

    print("a failed nominal run still prints its CPU seconds last")
    monkeypatch.setattr(phases, "measure_nominal", broken)
    capsys.readouterr()
    assert phases.main() == 1
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1 and printed[0].startswith("cpu_s = ")


def test_wires_has_no_default(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["phases.py", "--corner", "tt"])
    with pytest.raises(SystemExit):
        phases.main()
