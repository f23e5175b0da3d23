"""Blocks bench arithmetic and sweep parser"""

import json
import multiprocessing
import re
import sys
import threading
import time
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import blocks  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "dco_sweep"
SLOW_PART = 1.2


def linear_period(band, coarse, fine, proportional=0, fine_span=3.0):
    """Return a period linear in code: the range sets the scale, the codes count units out."""
    unit = fine_span / (31 * 63)
    scale = 1.0 / (2.0 * 1.34 ** band)
    return scale * (1.0 + SLOW_PART * (63 - coarse) / 63 + SLOW_PART * unit * (31 - fine - 0.25 * proportional))


def linear_table(fine_span=3.0, range_scale=1.34):
    """Return {code: GHz} over the blocks bench's corner codes."""
    table = {}
    for code in blocks.corner_codes():
        band = code[0]
        period = linear_period(*code, fine_span=fine_span) * 2.0 * 1.34 ** band / (2.0 * range_scale ** band)
        table[code] = 1.0 / period
    return table


# Band and range overlaps
def test_band_overlap_known_answer():
    worst, where = blocks.band_overlap(linear_table())
    print(f"worst band overlap {worst:.1f} MHz at range {where[0]}, carry to {where[1]}")

    # A three-step fine span overlaps the next band by two coarse steps
    step = (1 / linear_period(0, 8, 31) - 1 / linear_period(0, 7, 31)) * 1e3
    assert where == (0, 8)
    assert worst == pytest.approx(2 * step, rel=0.05)


def test_band_overlap_worst_either_order():
    table = linear_table()

    # Close the carry to 16 in range 3, then the one to 32 in range 1
    narrowed = dict(table)
    narrowed[(3, 15, 31, 0)] = narrowed[(3, 16, 0, 0)] + 0.001
    assert blocks.band_overlap(narrowed) == (pytest.approx(1.0), (3, 16))
    narrowed = dict(table)
    narrowed[(1, 31, 31, 0)] = narrowed[(1, 32, 0, 0)] + 0.002
    assert blocks.band_overlap(narrowed) == (pytest.approx(2.0), (1, 32))


def test_band_gap_is_negative():
    worst, _ = blocks.band_overlap(linear_table(fine_span=0.5))
    print(f"half-step fine span: worst band overlap {worst:.1f} MHz")
    assert worst < 0


def test_range_overlap_known_answer():
    table = {(band, 63, 31, 0): 4.0 + band for band in range(4)}
    table.update({(band, 0, 0, 0): 2.0 + band for band in range(4)})
    overlaps = blocks.range_overlaps(table)
    assert overlaps == {(0, 1): pytest.approx(1000.0), (1, 2): pytest.approx(1000.0), (2, 3): pytest.approx(1000.0)}


def test_range_overlap_worst_either_order():
    table = {(band, 63, 31, 0): 4.0 + band for band in range(4)}
    table.update({(band, 0, 0, 0): 2.0 + band for band in range(4)})
    first = dict(table)
    first[(1, 0, 0, 0)] = 3.9
    assert blocks.range_overlap(first) == (pytest.approx(100.0), (0, 1))
    last = dict(table)
    last[(3, 0, 0, 0)] = 5.8
    assert blocks.range_overlap(last) == (pytest.approx(200.0), (2, 3))


def test_range_gap_is_negative():
    table = {(band, 63, 31, 0): 4.0 + band for band in range(4)}
    table.update({(band, 0, 0, 0): 2.0 + band for band in range(4)})
    table[(2, 0, 0, 0)] = 5.25
    assert blocks.range_overlap(table) == (pytest.approx(-250.0), (1, 2))


def test_range_overlap_of_linear_table_follows_range_step():
    # Ranges 2.0 apart leave a gap, 1.34 apart overlap
    assert blocks.range_overlap(linear_table(range_scale=1.34))[0] > 0
    assert blocks.range_overlap(linear_table(range_scale=3.0))[0] < 0


def test_extremes():
    table = linear_table()
    low, low_code, high, high_code = blocks.extremes(table)
    assert low_code == (0, 0, 0, 0)
    assert high_code == (3, 63, 31, 1)
    assert low == pytest.approx(1 / linear_period(0, 0, 0))


def test_missing_code_fails():
    table = linear_table()
    del table[(2, 0, 0, 0)]
    with pytest.raises(KeyError):
        blocks.range_overlap(table)


# Record
def record_of(table_ghz, temperature=25.0):
    rows = blocks.table_rows({code: 1e3 / value for code, value in table_ghz.items()})
    return {"corner": "tt", "temperature": temperature, "tables": {"25": rows}, "delays": {"fb_delay_n16_ps": 59.0}}


def test_transistor_figures_of_record():
    figures = blocks.transistor_figures(record_of(linear_table()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    assert figures["dco_low_ghz"] == pytest.approx(1 / linear_period(0, 0, 0), rel=1e-6)
    assert figures["dco_high_ghz"] == pytest.approx(1 / linear_period(3, 63, 31, 1), rel=1e-6)
    assert figures["table_corner_c"] == 25.0
    assert figures["table_corner_codes"] == len(blocks.corner_codes())
    assert figures["range2_fine_span_steps"] == pytest.approx(3.0, rel=1e-3)
    assert figures["range1_proportional_units"] == pytest.approx(0.25, rel=0.02)
    assert figures["range0_period_ratio"] > 1.0


def test_record_rows_checked(tmp_path):
    record = record_of(linear_table())
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    assert blocks.read_record(path)["corner"] == "tt"

    # Garble one row at a time
    for garble in ([0, 0, 0, 0, -1.0], [0, 64, 0, 0, 300.0], [0, 0, 0, 300.0], record["tables"]["25"][0]):
        broken = json.loads(json.dumps(record))
        broken["tables"]["25"].append(garble)
        path.write_text(json.dumps(broken))
        with pytest.raises(ValueError):
            blocks.read_record(path)

    # Drop the corner's own table, then the delays
    broken = dict(record, temperature=125.0)
    path.write_text(json.dumps(broken))
    with pytest.raises(ValueError):
        blocks.read_record(path)
    broken = {key: value for key, value in record.items() if key != "delays"}
    path.write_text(json.dumps(broken))
    with pytest.raises(ValueError):
        blocks.read_record(path)


# Finder codes
def synthetic():
    from model.corner import synthetic_record

    return json.loads(json.dumps(synthetic_record()))


def test_finder_codes_match_the_model():
    print("finder: the bench solves the model's codes on the corner's rows, carries left out as the model does")
    from model.corner import load
    from model.finder import solved_codes

    record = synthetic()
    found = blocks.finder_codes(blocks.corner_model_table(record["tables"]["25"], 25.0))
    table = load(record).table.table(25.0)
    for n, codes in found.items():
        print(f"  N = {n}: {codes}")
        assert codes == solved_codes(table, n) and codes
    assert sorted(code for codes in found.values() for code in codes) == [
        tuple(row[:3]) for row in record["finder_rows"]]


def test_finder_summaries_read_the_measured_rows():
    print("finder: rows one coarse step fast at N = 16 read one step more there, and N = 12 stays")
    record = synthetic()
    plain = blocks.finder_summaries(record)
    table = blocks.corner_model_table(record["tables"]["25"], 25.0)
    for row in record["finder_rows"]:
        if row[0] == plain[16].nominal_codes[0]:
            here = 1e3 / table.period(*row[:3])
            row[4] = 1e3 / (here + (1e3 / table.period(row[0], row[1] + 1, row[2]) - here))
    fast = blocks.finder_summaries(record)
    for n in (12, 16):
        print(f"  {fast[n].line()}")
    assert fast[16].nominal_steps == pytest.approx(plain[16].nominal_steps + 1.0, abs=1e-3)
    assert fast[12].worst_signed_steps == pytest.approx(plain[12].worst_signed_steps, abs=1e-12)

    # A record without the rows, or short of a code, fails
    with pytest.raises(ValueError):
        blocks.finder_summaries({key: value for key, value in record.items() if key != "finder_rows"})
    record["finder_rows"].pop(0)
    with pytest.raises(ValueError, match="no measured period"):
        blocks.finder_summaries(record)


def test_finder_rows_checked(tmp_path):
    record = synthetic()
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    assert len(blocks.read_record(path)["finder_rows"]) == len(record["finder_rows"])
    for garble in ([1, 44, 15, 1, 250.0], [1, 44, 15, 0], [1, 44, 15, 0, -250.0], record["finder_rows"][0]):
        broken = json.loads(json.dumps(record))
        broken["finder_rows"].append(garble)
        path.write_text(json.dumps(broken))
        with pytest.raises(ValueError):
            blocks.read_record(path)
    broken = dict(record, finder_rows={"1": 250.0})
    path.write_text(json.dumps(broken))
    with pytest.raises(ValueError):
        blocks.read_record(path)


# Codes and sweeps
def test_corner_and_end_codes():
    corner = blocks.corner_codes()
    assert len(corner) == 72 + 24 - 4
    assert len(set(corner)) == len(corner)
    ends = blocks.end_codes({1, 2})
    assert len(ends) == 4 + 2 * 10 - 2
    assert (1, 32, 16, 1) in ends and (0, 32, 16, 0) in ends and (0, 0, 0, 0) not in ends


def test_code_levels():
    levels = blocks.code_levels((2, 37, 5, 1))
    assert (levels["r0"], levels["r1"], levels["p"]) == (0, 1, 1)
    assert [levels[f"c{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [levels[f"f{unit}"] for unit in range(31)] == [1] * 5 + [0] * 26
    with pytest.raises(ValueError):
        blocks.code_levels((4, 0, 0, 0))


def test_plan_and_lines():
    codes = [(0, 32, 16, 0), (0, 32, 17, 0), (0, 32, 17, 1)]
    plan = blocks.plan_sweep(codes, [400.0, 398.0, 397.0], 1.05)
    segments = plan["segments"]
    assert segments[0]["change_ps"] == blocks.START_PS
    assert segments[0]["first_rise"] == blocks.START_RISE and segments[1]["first_rise"] == blocks.SETTLE_RISE
    assert segments[1]["change_ps"] == segments[0]["end_ps"]
    assert segments[1]["end_ps"] - segments[1]["change_ps"] == pytest.approx(
        blocks.EDGE_PS + (blocks.SETTLE_RISE + blocks.TIMED) * 398.0 * 1.05)
    assert plan["tstep_ps"] == pytest.approx(397.0 / blocks.STEPS_PER_PERIOD)

    # Only the lines that change get edges
    text = blocks.sweep_lines(plan)
    f16 = next(line for line in text.splitlines() if line.startswith("vf16 "))
    f15 = next(line for line in text.splitlines() if line.startswith("vf15 "))
    vp = next(line for line in text.splitlines() if line.startswith("vp "))
    assert f16.count("p {vdd*") == 3 and f15.count("p {vdd*") == 1 and vp.count("p {vdd*") == 3
    assert text.count(".meas tran") == 5 * len(codes)
    assert "rr0 r0_source r0 200" in text


def test_sweep_deck_is_set():
    plan = blocks.plan_sweep([(3, 63, 31, 0)], [92.0], 1.05)
    text = blocks.sweep_deck(plan)
    assert f"tstop={plan['tstop_ps']:.3f}p" in text
    assert ".include sweep_codes.spice" in text
    assert "../../analog" not in text

    # Stop the run at the last timed edge, at the sweeps' Newton tolerance
    assert re.search(r"^\.option .*\bautostop\b", text, re.MULTILINE)
    assert text.count(f".option reltol={blocks.SWEEP_RELTOL:g}\n") == 1


def test_plan_rejects_bad_periods():
    with pytest.raises(ValueError):
        blocks.plan_sweep([(0, 0, 0, 0)], [0.0], 1.05)
    with pytest.raises(ValueError):
        blocks.plan_sweep([(0, 0, 0, 0), (0, 1, 0, 0)], [400.0], 1.05)


def test_chunks_hold_one_range_and_one_carry():
    print("chunks: a lone carry code joins the end of the next coarse code's sweep, a range never does")
    codes = [(0, 32, 16, 0), (1, 32, 16, 0), (0, 32, 0, 0), (0, 31, 31, 0), (0, 32, 31, 1), (0, 32, 31, 0),
             (1, 31, 31, 0), (2, 31, 31, 0)]
    periods = [400.0, 300.0, 410.0, 401.0, 395.0, 396.0, 303.0, 297.0]
    groups = blocks.chunks(codes, periods)
    assert groups == [[(0, 32, 31, 1), (0, 32, 31, 0), (0, 32, 16, 0), (0, 32, 0, 0), (0, 31, 31, 0)],
                      [(1, 32, 16, 0), (1, 31, 31, 0)], [(2, 31, 31, 0)]]

    # Reversed input gives the same sweeps
    assert blocks.chunks(codes[::-1], periods[::-1]) == groups

    # A full sweep takes no carry code
    assert [len(group) for group in blocks.chunks(codes, periods, size=2)] == [1, 2, 2, 2, 1]


def test_chunks_join_only_close_periods_once():
    print("chunks: a carry code joins from the host's fastest period to JOIN above it, one a sweep")
    close = 1.0 + 0.9 * blocks.JOIN
    far = 1.0 + 1.1 * blocks.JOIN

    # Within JOIN above the fastest joins, beyond it or faster does not
    assert blocks.chunks([(2, 31, 31, 0), (2, 32, 31, 0)], [250.0 * close, 250.0]) == [
        [(2, 32, 31, 0), (2, 31, 31, 0)]]
    assert blocks.chunks([(2, 31, 31, 0), (2, 32, 31, 0)], [250.0 * far, 250.0]) == [
        [(2, 31, 31, 0)], [(2, 32, 31, 0)]]
    assert blocks.chunks([(2, 31, 31, 0), (2, 32, 16, 0), (2, 32, 31, 0)], [245.0, 252.0, 250.0]) == [
        [(2, 31, 31, 0)], [(2, 32, 31, 0), (2, 32, 16, 0)]]

    # The slower of a lone pair joins the faster
    pair = [(0, 7, 31, 0), (0, 8, 0, 0)]
    assert blocks.chunks(pair, [300.0, 300.0 * close]) == [[(0, 7, 31, 0), (0, 8, 0, 0)]]
    assert blocks.chunks(pair[::-1], [300.0 * close, 300.0]) == [[(0, 7, 31, 0), (0, 8, 0, 0)]]

    # A sweep takes one carry code, and coarse codes two apart never join
    codes = [(2, 7, 31, 0), (2, 8, 16, 0), (2, 8, 0, 0), (2, 9, 0, 0), (2, 11, 0, 0)]
    periods = [301.0, 300.0, 303.0, 302.0, 302.0]
    assert blocks.chunks(codes, periods) == [[(2, 8, 16, 0), (2, 8, 0, 0), (2, 7, 31, 0)], [(2, 9, 0, 0)],
                                             [(2, 11, 0, 0)]]


def test_plan_waits_after_a_carry():
    print("plan: the code after a carry is timed CARRY_PS later, a change of range is not")
    codes = [(0, 32, 31, 0), (0, 32, 16, 0), (0, 31, 31, 0), (1, 31, 31, 0)]
    plan = blocks.plan_sweep(codes, [392.6, 401.0, 398.3, 300.0], 1.05)
    segments = plan["segments"]
    assert segments[1]["after_ps"] == segments[1]["change_ps"]
    assert segments[2]["after_ps"] == pytest.approx(segments[2]["change_ps"] + blocks.CARRY_PS)
    assert segments[2]["first_rise"] == blocks.SETTLE_RISE
    assert segments[2]["end_ps"] - segments[2]["change_ps"] == pytest.approx(
        blocks.CARRY_PS + blocks.EDGE_PS + (blocks.SETTLE_RISE + blocks.TIMED) * 398.3 * 1.05)
    assert segments[3]["after_ps"] == segments[3]["change_ps"]
    assert plan["tstep_ps"] == pytest.approx(300.0 / blocks.STEPS_PER_PERIOD)


def test_picked_ranges_follow_targets():
    assert blocks.picked_ranges([2.498, 3.305, 4.437, 5.967]) >= {0, 1}
    assert blocks.picked_ranges([1.95, 2.588, 3.484, 4.701]) >= {1, 2}


# Sweep log parser
def measure_log(edges_ps, extra=""):
    """Write an ngspice log holding the measures of a sweep with known edges."""
    lines = ["", "  Measurements for Transient Analysis", ""]
    for index, edges in enumerate(edges_ps):
        start, end = edges[0], edges[-1]
        lines.append(f"k{index}_start          =   {start * 1e-12:.5e}")
        lines.append(f"k{index}_end            =   {end * 1e-12:.5e}")
        lines.append(f"k{index}_span           =   {(end - start) * 1e-12:.5e} targ=  {end * 1e-12:.5e} "
                     f"trig=  {start * 1e-12:.5e}")
        lines.append(f"k{index}_first          =   {(edges[1] - edges[0]) * 1e-12:.5e}")
        lines.append(f"k{index}_last           =   {(edges[-1] - edges[-2]) * 1e-12:.5e}")
    lines.append(extra)
    lines.append("Total analysis time (seconds) = 10.5")
    return "\n".join(lines) + "\n"


def known_sweep():
    codes = [(0, 32, 16, 0), (3, 63, 31, 0)]
    plan = blocks.plan_sweep(codes, [400.0, 200.0], 1.05)
    first = plan["segments"][0]["after_ps"] + 300.0
    second = plan["segments"][1]["change_ps"] + 300.0
    edges = [[first + 400.0 * rise for rise in range(4)], [second + 200.0 * rise for rise in range(4)]]
    return plan, edges


def test_parser_known_periods():
    plan, edges = known_sweep()
    periods, settles = blocks.sweep_periods(measure_log(edges), plan)
    assert periods == [pytest.approx(400.0, rel=1e-5), pytest.approx(200.0, rel=1e-5)]
    assert max(settles) < 1e-4


def test_parser_settling():
    plan, edges = known_sweep()
    edges[1][1] += 1.0
    _, settles = blocks.sweep_periods(measure_log(edges), plan)
    assert settles[1] == pytest.approx(1.0 / 200.0, rel=1e-3)


def fake_sweeps(monkeypatch, unsettled):
    """Answer each sweep run with edges inside its windows, the codes in `unsettled(run)` 0.1% off at first."""
    runs = []

    def run(deck, folder):
        plan = json.loads((Path(folder) / "plan.json").read_text())
        runs.append(plan)
        edges = []
        for index, segment in enumerate(plan["segments"]):
            start = segment["after_ps"] + 100.0
            period = 300.0 - 10.0 * index
            times = [start + period * rise for rise in range(4)]
            if index in unsettled(len(runs)):
                times[0] -= 0.001 * period
            edges.append(times)
        return measure_log(edges)

    monkeypatch.setattr(blocks.spice, "run", run)
    monkeypatch.setattr(blocks.spice, "write_cells", lambda folder: None)
    return runs


def test_first_code_settling_reruns_later(monkeypatch, tmp_path):
    print("sweep: a first code still settling from the start reruns with twice the time, the limit unchanged")
    codes = [(1, 31, 31, 0), (1, 31, 16, 0)]
    runs = fake_sweeps(monkeypatch, lambda run: {0} if run == 1 else set())
    table, worst = blocks.run_sweep(codes, [300.0, 290.0], tmp_path / "first", "* header\n", 1.25)
    assert len(runs) == 2 and worst < 1e-5
    assert runs[0]["segments"][0]["after_ps"] == blocks.START_PS + blocks.WARM_PS
    assert runs[1]["segments"][0]["after_ps"] == blocks.START_PS + 2 * blocks.WARM_PS
    assert table[codes[0]] == pytest.approx(300.0, rel=1e-5)

    # A first code that never settles still fails after the retries
    runs = fake_sweeps(monkeypatch, lambda run: {0})
    with pytest.raises(blocks.SweepError, match="still settling"):
        blocks.run_sweep(codes, [300.0, 290.0], tmp_path / "never", "* header\n", 1.25)
    assert len(runs) == blocks.RETRIES + 1


def test_later_code_settling_fails_at_once(monkeypatch, tmp_path):
    print("sweep: a later code still settling fails without a rerun")
    runs = fake_sweeps(monkeypatch, lambda run: {1})
    with pytest.raises(blocks.SweepError, match=r"code \(1, 31, 16, 0\) still settling"):
        blocks.run_sweep([(1, 31, 31, 0), (1, 31, 16, 0)], [300.0, 290.0], tmp_path / "later", "* header\n", 1.25)
    assert len(runs) == 1


def test_parser_window():
    plan, edges = known_sweep()
    late = [[edge + 1500.0 for edge in edges[0]], edges[1]]
    with pytest.raises(blocks.WindowError):
        blocks.sweep_periods(measure_log(late), plan)


@pytest.mark.parametrize("garble", ["drop", "failed", "timestep", "empty", "text", "mismatch", "order"])
def test_parser_garbled_log_fails(garble):
    plan, edges = known_sweep()
    text = measure_log(edges)
    if garble == "drop":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("k1_last"))
    elif garble == "failed":
        text += "Error: measure  k1_end  when(WHEN) : out of interval\n"
    elif garble == "timestep":
        text += "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-20: trouble\n"
    elif garble == "empty":
        text = ""
    elif garble == "text":
        text = text.replace("k0_span           =   ", "k0_span           =   x")
    elif garble == "mismatch":
        text = text.replace(f"k0_end            =   {edges[0][-1] * 1e-12:.5e}",
                            f"k0_end            =   {(edges[0][-1] + 50) * 1e-12:.5e}")
    elif garble == "order":
        text = text.replace(f"k1_first          =   {200e-12:.5e}", f"k1_first          =   {900e-12:.5e}")
    with pytest.raises(blocks.SweepError):
        blocks.sweep_periods(text, plan)


def test_parser_real_log():
    plan = json.loads((CASES / "plan.json").read_text())
    text = (CASES / "dco_sweep.log").read_text()
    periods, settles = blocks.sweep_periods(text, plan)
    values = spice.measures(text)
    for index, (segment, period) in enumerate(zip(plan["segments"], periods)):
        print(f"{segment['code']}: {period:.3f} ps, settling {settles[index] * 1e6:.0f} ppm")
        span = values[f"k{index}_end"] - values[f"k{index}_start"]
        assert period == pytest.approx(span * 1e12 / blocks.TIMED, abs=0.05)
        assert 50.0 < period < 700.0
    assert max(settles) < blocks.SETTLE_LIMIT


def test_parser_real_log_cut_short():
    plan = json.loads((CASES / "plan.json").read_text())
    text = (CASES / "dco_sweep.log").read_text()
    with pytest.raises(blocks.SweepError):
        blocks.sweep_periods(text[: len(text) // 2], plan)


# Model part
def test_model_figures_checked(monkeypatch):
    record = record_of(linear_table())
    corner = types.ModuleType("bench.monitor_run")
    monkeypatch.setitem(sys.modules, "bench.monitor_run", corner)

    corner.figures = lambda record, folder=None, processes=2: {"model_finder_steps": 0.4}
    assert blocks.model_figures(record) == {"model_finder_steps": 0.4}
    for bad in ({}, {"model_finder_steps": float("nan")}, {"model_lock_cycles": None}, None):
        corner.figures = lambda record, folder=None, processes=2, bad=bad: bad
        with pytest.raises(ValueError):
            blocks.model_figures(record)


def test_model_part_missing_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "bench.monitor_run", None)
    with pytest.raises(ImportError):
        blocks.model_figures(record_of(linear_table()))


# Process slots
def test_gate_lets_urgent_runs_first():
    gate = blocks.Gate(multiprocessing.get_context("fork"), 1)
    order = []

    def take(name, urgent):
        gate.acquire(urgent)
        order.append(name)
        gate.release()

    gate.acquire(False)
    normal = threading.Thread(target=take, args=("normal", False))
    normal.start()
    time.sleep(0.1)
    urgent = threading.Thread(target=take, args=("urgent", True))
    urgent.start()
    time.sleep(0.1)
    assert order == []
    gate.release()
    normal.join(5)
    urgent.join(5)
    assert order == ["urgent", "normal"]


def test_earlier_sweeps_cleared(tmp_path):
    print("dco tables: an earlier run's sweep folders go, other files stay")
    for name in ("t25_sweep31", "t-40_finder2"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "plan.json").write_text("{}")
    (tmp_path / "t25_notes").mkdir()
    (tmp_path / "t25_table.json").write_text("{}")
    blocks.clear_sweeps(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["t25_notes", "t25_table.json"]


def test_sweep_steps_read_from_plans(tmp_path):
    plan = blocks.plan_sweep([(0, 32, 16, 0), (0, 32, 16, 1)], [400.0, 399.9], 1.05)
    for name in ("t-40_sweep0", "t25_rough"):
        (tmp_path / "dco" / name).mkdir(parents=True)
        (tmp_path / "dco" / name / "plan.json").write_text(json.dumps(plan))
    steps = blocks.sweep_steps(tmp_path)
    assert steps == {(-40.0, (0, 32, 16, 0)): pytest.approx(399.9 / blocks.STEPS_PER_PERIOD),
                     (-40.0, (0, 32, 16, 1)): pytest.approx(399.9 / blocks.STEPS_PER_PERIOD)}


def test_only_a_failed_isf_check_leaves_the_other_figures_standing():
    print("an ISF linearity or symmetry miss leaves model_rj_ps unmeasured; any other failure fails the bench")
    miss = "JitterError: twice the charge moved the shift 12.9% from twice, over 10%"
    assert blocks.jitter_unmeasured("jitter", "failed", miss)
    assert blocks.jitter_unmeasured("jitter", "failed", "JitterError: node 2's kicks differ from node 0's shifted ISF by 30%")
    assert blocks.jitter_unmeasured("jitter", "failed", "JitterError: fewer than two double kicks fell where the "
                                    "ISF is strong, linearity not checked")
    assert not blocks.jitter_unmeasured("dco", "failed", miss)
    assert not blocks.jitter_unmeasured("jitter", "ok", miss)
    assert not blocks.jitter_unmeasured("jitter", "failed", "JitterError: raw file is cut short")
    assert not blocks.jitter_unmeasured("jitter", "failed", "SimulationError: jitter_isf.sp: ngspice exit 1")


# Resumed sweeps
NODES = ["n0", "n4", "vhi", "xdco.xstage0.vp0p"]


def test_plan_resumes_with_a_change():
    print("plan: a resumed sweep holds the saved code, changes at once and times its first code from the first "
          "rise RESUME_PS later")
    codes = [(0, 7, 31, 0), (0, 8, 0, 0)]
    plan = blocks.plan_sweep(codes, [530.0, 545.0], 1.05, warm_ps=blocks.RESUME_PS, resume=((0, 0, 0, 0), 590.0))
    first, second = plan["segments"]
    assert plan["resume"] == {"code": (0, 0, 0, 0), "period_ps": 590.0}
    assert first["change_ps"] == 0.0 and first["after_ps"] == blocks.RESUME_PS
    assert first["first_rise"] == blocks.START_RISE
    assert first["end_ps"] == pytest.approx(
        blocks.RESUME_PS + blocks.EDGE_PS + (blocks.START_RISE + blocks.TIMED) * 530.0 * 1.05)
    assert second["change_ps"] == first["end_ps"]
    assert second["after_ps"] == pytest.approx(second["change_ps"] + blocks.CARRY_PS)
    assert second["first_rise"] == blocks.SETTLE_RISE

    # The wait is the caller's, and a saved period must be positive
    plan = blocks.plan_sweep(codes[:1], [530.0], 1.05, warm_ps=1000.0, resume=((0, 7, 30, 0), 532.0))
    assert plan["segments"][0]["after_ps"] == 1000.0
    with pytest.raises(ValueError):
        blocks.plan_sweep(codes[:1], [530.0], 1.05, resume=((0, 0, 0, 0), 0.0))


def test_resumed_lines_start_from_the_state():
    print("lines: a resumed sweep starts at the saved code with its node voltages, and steps to its first code")
    plan = blocks.plan_sweep([(0, 32, 16, 0), (0, 32, 16, 1)], [400.0, 399.0], 1.05, resume=((0, 31, 31, 0), 402.0))
    state = {node: 0.1 * index for index, node in enumerate(NODES)}
    text = blocks.sweep_lines(plan, NODES, state)
    lines = text.splitlines()
    c5 = next(line for line in lines if line.startswith("vc5 "))
    c0 = next(line for line in lines if line.startswith("vc0 "))
    f16 = next(line for line in lines if line.startswith("vf16 "))
    vp = next(line for line in lines if line.startswith("vp "))
    assert c5 == "vc5 c5_source 0 pwl(0 {vdd*0} 20.000p {vdd*1})"
    assert c0.startswith("vc0 c0_source 0 pwl(0 {vdd*1} 20.000p {vdd*0})")
    assert f16 == "vf16 f16_source 0 pwl(0 {vdd*1} 20.000p {vdd*0})"
    assert vp.count("p {vdd*") == 2 and "0 0 " not in text

    # Every line's time points increase, which ngspice warns about otherwise
    for line in lines:
        if " pwl(" in line:
            times = [float(point.rstrip("p")) for point in line.split("pwl(")[1].rstrip(")").split()[0::2]]
            assert all(later > earlier for earlier, later in zip(times, times[1:])), line

    # Every node is set at the start and saved at the last timed rise
    ic = " ".join(line for line in lines if line.startswith(".ic "))
    assert all(f"v({node})={value:.9g}" in ic for node, value in state.items())
    saves = [line for line in lines if line.startswith(".meas tran s")]
    assert len(saves) == len(NODES)
    assert saves[2] == (f".meas tran s2 find v(vhi) when v(n0)={{vdd/2}} rise={blocks.SETTLE_RISE + blocks.TIMED} "
                        f"td={plan['segments'][1]['after_ps']:.3f}p")

    # A state goes only with a resumed plan
    with pytest.raises(ValueError):
        blocks.sweep_lines(plan)
    with pytest.raises(ValueError):
        blocks.sweep_lines(blocks.plan_sweep([(0, 32, 16, 0)], [400.0], 1.05), NODES, state)


def test_resumed_deck_keeps_supply_and_enable_up():
    print("deck: a resumed sweep's supply and enable are up from the start, a first sweep's ramp and release")
    fresh = blocks.sweep_deck(blocks.plan_sweep([(3, 63, 31, 0)], [92.0], 1.05))
    resumed = blocks.sweep_deck(blocks.plan_sweep([(3, 63, 31, 0)], [92.0], 1.05, resume=((3, 32, 0, 0), 160.0)))
    assert re.search(r"^vsupply vdd 0 pwl\(0 0 50p \{vdd\}\)$", fresh, re.MULTILINE)
    assert re.search(r"^venable enable_source 0 pwl\(", fresh, re.MULTILINE)
    assert re.search(r"^vsupply vdd 0 \{vdd\}$", resumed, re.MULTILINE)
    assert re.search(r"^venable enable_source 0 \{vdd\}$", resumed, re.MULTILINE)
    assert re.search(r"^\.option .*\bautostop\b", resumed, re.MULTILINE)


def state_log(edges_ps, voltages):
    """Write a sweep log with known edges and the saved node voltages."""
    extra = "\n".join(f"s{index}                  =  {value:.6e}" for index, value in enumerate(voltages))
    return measure_log(edges_ps, extra)


def test_sweep_saves_and_resumes_state(monkeypatch, tmp_path):
    print("sweep: the node voltages at the last timed rise go to state.json, and the next sweep starts from them")
    runs = fake_sweeps(monkeypatch, lambda run: set())
    run = blocks.spice.run

    def with_state(deck, folder):
        return run(deck, folder) + state_log([], [0.7, 0.0, 0.52, 0.31])

    monkeypatch.setattr(blocks.spice, "run", with_state)
    codes = [(1, 0, 31, 0), (1, 0, 0, 0)]
    table, _ = blocks.run_sweep(codes, [300.0, 310.0], tmp_path / "head", "* header\n", 1.05, nodes=NODES)
    state = json.loads((tmp_path / "head" / "state.json").read_text())
    assert state == {"n0": 0.7, "n4": 0.0, "vhi": 0.52, "xdco.xstage0.vp0p": 0.31}
    assert "resume" not in runs[0]

    resume = {"code": codes[-1], "period_ps": table[codes[-1]], "state": state}
    blocks.run_sweep([(1, 7, 31, 0)], [280.0], tmp_path / "next", "* header\n", 1.05, nodes=NODES, resume=resume)
    assert runs[1]["resume"]["code"] == [1, 0, 0, 0]
    assert runs[1]["segments"][0]["after_ps"] == blocks.RESUME_PS
    written = (tmp_path / "next" / "sweep_codes.spice").read_text()
    assert ".ic v(n0)=0.7 v(n4)=0 v(vhi)=0.52 v(xdco.xstage0.vp0p)=0.31" in written


def test_resumed_first_code_settling_waits_longer(monkeypatch, tmp_path):
    print("sweep: a resumed first code still settling reruns with twice the time after the change")
    wait = blocks.RESUME_PS
    runs = fake_sweeps(monkeypatch, lambda run: {0} if run == 1 else set())
    resume = {"code": (1, 0, 0, 0), "period_ps": 320.0, "state": {"n0": 0.1}}
    blocks.run_sweep([(1, 7, 31, 0), (1, 7, 30, 0)], [300.0, 290.0], tmp_path / "later", "* header\n", 1.05,
                     resume=resume)
    assert [plan["segments"][0]["after_ps"] for plan in runs] == [wait, 2 * wait]


@pytest.mark.parametrize("garble", ["missing", "text", "huge"])
def test_saved_state_checked(garble):
    print(f"saved state: a {garble} voltage fails the sweep")
    plan, edges = known_sweep()
    voltages = [0.7, 0.0, 0.52, 0.31]
    text = state_log(edges, voltages)
    if garble == "missing":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("s3 "))
    elif garble == "text":
        text = text.replace("s1                  =  ", "s1                  =  x")
    elif garble == "huge":
        text = text.replace(f"s2                  =  {0.52:.6e}", "s2                  =  5.2e+03")
    assert blocks.sweep_state(state_log(edges, voltages), NODES)["vhi"] == pytest.approx(0.52)
    with pytest.raises(blocks.SweepError):
        blocks.sweep_state(text, NODES)


def op_log(names):
    rows = "\n".join(f"\t{name:40s}\t7.000000e-01" for name in names)
    return (f"\n\tNode                                  Voltage\n\t----                                  -------\n"
            f"\t----\t-------\n{rows}\n\n\tSource\tCurrent\n\t------\t-------\n\tvsupply#branch\t-1.0e-04\n")


def test_state_nodes_read_from_the_operating_point(monkeypatch, tmp_path):
    print("state nodes: every circuit node but the sources' own and the devices' internal ones")
    ring = [f"n{index}" for index in range(8)] + [f"xdco.xstage0.vp{index}p" for index in range(60)]
    names = ["vdd", "en", "enable_source", "c0_source", "c0", "vhi", "vlo", "xdco.xstage0.nleg0pp#dint", *ring]
    monkeypatch.setattr(blocks.spice, "write_cells", lambda folder: None)
    monkeypatch.setattr(blocks.spice, "run", lambda deck, folder, expect=(): op_log(names))
    nodes = blocks.state_nodes(tmp_path, "* header\n")
    assert nodes == ["en", "c0", "vhi", "vlo", *ring]
    assert ".op" in (tmp_path / "state_nodes.sp").read_text()

    # A log without the table, or with too few nodes, fails
    monkeypatch.setattr(blocks.spice, "run", lambda deck, folder, expect=(): "Total analysis time = 1\n")
    with pytest.raises(blocks.SweepError):
        blocks.state_nodes(tmp_path, "* header\n")
    monkeypatch.setattr(blocks.spice, "run", lambda deck, folder, expect=(): op_log(["n0", "vhi", "vlo"]))
    with pytest.raises(blocks.SweepError):
        blocks.state_nodes(tmp_path, "* header\n")


def test_tables_chain_each_temperature_and_range(monkeypatch, tmp_path):
    print("dco tables: each temperature and range runs in one chain, slowest coarse code first, each sweep "
          "after the first resumed from the last code of the one before")
    calls = []
    lock = threading.Lock()

    def run_sweep(codes, periods, folder, header, margin, step_scale=1.0, settle_limit=None, nodes=(), resume=None):
        with lock:
            calls.append({"folder": Path(folder).name, "codes": [tuple(code) for code in codes],
                          "resume": resume and tuple(resume["code"]), "nodes": tuple(nodes)})
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "state.json").write_text(json.dumps({"n0": 0.1}))
        return {tuple(code): 1e3 * linear_period(*code) for code in codes}, 1e-5

    monkeypatch.setattr(blocks, "run_sweep", run_sweep)
    monkeypatch.setattr(blocks, "state_nodes", lambda folder, header: ["n0"])
    corner = blocks.spice.corners()["tt"]
    result = blocks.dco_tables("tt", corner, tmp_path, 2.0)
    assert len(result["tables"][25.0]) == len(blocks.corner_codes())

    # Check each chain's order and where each sweep resumed from
    # A sweep resumes from the last code of the sweep before it of its
    # temperature and range, slower coarse codes first, and a finder sweep
    # from the end of its range's chain.
    last = {}
    heads = finders = 0
    for call in calls:
        if call["folder"].endswith("_rough"):
            assert call["resume"] is None and call["nodes"] == ()
            continue
        temp = call["folder"].split("_")[0]
        band = call["codes"][0][0]
        assert {code[0] for code in call["codes"]} == {band} and call["nodes"] == ("n0",)
        key = (temp, band)
        if key not in last:
            assert call["resume"] is None
            heads += 1
        else:
            assert call["resume"] == last[key]["codes"][-1]
            if call["folder"].startswith(f"{temp}_finder"):
                finders += 1
            elif "_finder" not in last[key]["folder"]:
                assert min(code[1] for code in call["codes"]) >= min(code[1] for code in last[key]["codes"])
        last[key] = call
    assert finders >= 1 and heads == len(last) and heads < len(calls) / 3


def test_a_change_of_coarse_bit_5_waits_longer():
    print("resume: a change of coarse bit 5 waits RESUME_BIT5_PS, any other change RESUME_PS")
    assert blocks.resume_wait((0, 16, 0, 0), (0, 32, 31, 0)) == blocks.RESUME_BIT5_PS
    assert blocks.resume_wait((2, 0, 0, 0), (2, 32, 31, 1)) == blocks.RESUME_BIT5_PS
    assert blocks.resume_wait((2, 63, 0, 0), (2, 31, 16, 0)) == blocks.RESUME_BIT5_PS
    assert blocks.resume_wait((2, 32, 0, 0), (2, 63, 31, 1)) == blocks.RESUME_PS
    assert blocks.resume_wait((1, 7, 31, 0), (1, 8, 0, 0)) == blocks.RESUME_PS
    assert blocks.RESUME_PS < blocks.RESUME_BIT5_PS < blocks.WARM_PS


# Finder bench
def bent_period(band, coarse, fine, proportional=0):
    """Return the period in ps of a DCO whose coarse bank bends between its grid points."""
    from model.corner import linear_period

    linear = linear_period(band, coarse, fine, proportional, 1.0, range0_mid_ghz=2.56, range_ratio=1.34,
                           period_ratio=2.2, fine_per_coarse=10.03, p_fraction=0.29)
    return linear * (1.0 + 4e-3 * ((coarse - 32) / 31.0) * ((coarse - 63) / 31.0))


def known_sweeps(monkeypatch, period=bent_period, fail=None):
    """Replace the sweeps with a known table, and return the list of (label, codes) swept."""
    calls = []
    lock = threading.Lock()

    def run_sweep(codes, periods, folder, header, margin, step_scale=1.0, settle_limit=None, nodes=(),
                  resume=None):
        codes = [tuple(code) for code in codes]
        if fail is not None and fail in codes:
            raise blocks.SweepError(f"code {fail}: k0_span not in the sweep log")
        with lock:
            calls.append((Path(folder).name, codes))
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "state.json").write_text(json.dumps({"n0": 0.1}))
        return {code: period(*code) for code in codes}, 1e-5

    monkeypatch.setattr(blocks, "run_sweep", run_sweep)
    monkeypatch.setattr(blocks, "state_nodes", lambda folder, header: ["n0"])
    return calls


def blocks_finder_steps(period=bent_period):
    """Return model_finder_steps as the blocks bench forms it: full corner table, rows at the solved codes."""
    from model.corner import finder_step, load

    record = synthetic()
    table = {code: period(*code) for code in blocks.corner_codes()}
    record["tables"]["25"] = blocks.table_rows(table)
    model_table = blocks.corner_model_table(record["tables"]["25"], 25.0)
    codes = sorted({(*code, 0) for found in blocks.finder_codes(model_table).values() for code in found})
    record["finder_rows"] = blocks.table_rows({code: period(*code) for code in codes})
    return finder_step(load(record), print), codes


def test_finder_bench_measures_what_the_finder_reads(monkeypatch, tmp_path):
    print("finder bench: on a known table it sweeps the mids, the picked tops, the grid the step reads and the "
          "solved codes, and forms the blocks bench's figure")
    calls = known_sweeps(monkeypatch)
    corner = blocks.spice.corners()["tt"]
    result = blocks.finder_tables("tt", corner, tmp_path, 2.0)
    rounds = {}
    for label, codes in calls:
        rounds.setdefault(label.split("_")[1].rstrip("0123456789"), []).extend(codes)
    for name, codes in rounds.items():
        print(f"  {name}: {sorted(codes)}")

    # Check each round's codes against the finder on the known table
    expected, codes = blocks_finder_steps()
    assert sorted(rounds["mid"]) == blocks.mid_codes()
    picked = sorted({code[0] for code in codes})
    assert sorted(rounds["top"]) == [(band, 63, 16, 0) for band in picked]
    assert sorted(rounds["finder"]) == [code for code in codes if code[1:3] not in ((32, 16), (63, 16))]
    assert all(code[0] in picked and code[1] in (0, 32, 63) and code[2] in (0, 31) for code in rounds["grid"])
    assert [tuple(row[:4]) for row in result["finder_rows"]] == codes
    assert len(result["grid_rows"]) < 20

    # Form the figure as the blocks bench does
    figures = blocks.finder_figures(result, "tt", 25.0)
    print(f"  model_finder_steps = {figures['model_finder_steps']:.6f}, blocks bench {expected:.6f}")
    assert figures["model_finder_steps"] == expected
    assert figures["finder_codes"] == len(codes)
    for n in (12, 16):
        assert (figures[f"finder_n{n}_range"], figures[f"finder_n{n}_coarse"], figures[f"finder_n{n}_fine"]) \
            in [code[:3] for code in codes]


def test_finder_table_reads_as_the_model_table():
    print("finder table: with the whole grid it reads every code as the model's table does, and a grid point it "
          "lacks fails a reading that weighs it")
    from model.dco import TableError

    table = blocks.table_from_rows(blocks.table_rows({code: bent_period(*code) for code in blocks.corner_codes()}))
    model_table = blocks.corner_model_table(blocks.table_rows(table), 25.0)
    finder_table = blocks.FinderTable(table)
    for code in [(0, 44, 14), (1, 44, 16), (1, 31, 20), (2, 0, 0), (3, 63, 31), (0, 45, 31)]:
        assert finder_table.period(*code) == model_table.period(*code)

    # Leave out one grid point
    grid = {code: period for code, period in table.items() if code != (1, 63, 0, 0)}
    partial = blocks.FinderTable(grid)
    assert partial.period(1, 44, 16) == model_table.period(1, 44, 16)
    with pytest.raises(TableError, match=r"\(1, 63, 0\)"):
        partial.period(1, 44, 15)
    guessed = blocks.FinderTable(grid, guess=lambda code: 123.0)
    assert guessed.period(1, 44, 15) == 123.0 and guessed.missing == {(1, 63, 0)}


def test_finder_bench_fails_on_a_missing_or_garbled_measurement(monkeypatch, tmp_path):
    print("finder bench: a solved code or grid point missing, or a garbled row, fails the figures")
    from model.dco import TableError

    known_sweeps(monkeypatch)
    result = blocks.finder_tables("tt", blocks.spice.corners()["tt"], tmp_path, 2.0)

    # Drop a solved code
    broken = dict(result, finder_rows=result["finder_rows"][1:])
    with pytest.raises(ValueError, match="no measured period"):
        blocks.finder_figures(broken, "tt", 25.0)

    # Drop a top
    top = next(row for row in result["grid_rows"] if row[1:3] == [63, 16])
    broken = dict(result, grid_rows=[row for row in result["grid_rows"] if row is not top])
    with pytest.raises(TableError):
        blocks.finder_figures(broken, "tt", 25.0)

    # Garble a row
    for garble in ([*result["finder_rows"][0][:4], -250.0], [*result["finder_rows"][0][:3], 1, 250.0],
                   result["finder_rows"][0][:4], [*result["finder_rows"][0][:4], float("nan")]):
        broken = dict(result, finder_rows=[garble] + result["finder_rows"][1:])
        with pytest.raises(ValueError):
            blocks.finder_figures(broken, "tt", 25.0)


def test_finder_bench_prints_no_figure_after_a_failed_sweep(monkeypatch, tmp_path, capsys):
    print("finder bench: a sweep that fails leaves model_finder_steps unprinted and the exit status 1")
    known_sweeps(monkeypatch, fail=(1, 63, 16, 0))
    status = blocks.finder_main("tt", blocks.spice.corners()["tt"], tmp_path, 2.0, 1)
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert not re.search(r"^model_finder_steps = ", printed, re.MULTILINE)
    assert re.search(r"^cpu_s = \d", printed, re.MULTILINE)


# Detector step
def test_detector_bisection_needs_a_step(tmp_path):
    print("detector: the blocks bench bisects fewer times than the detector's bench, to under 0.002 ps, and "
          "never zero times")
    import detector

    with pytest.raises(ValueError):
        detector.measure("tt", tmp_path, wires=2.0, steps=0)
    assert 300.0 / 2 ** blocks.DETECTOR_STEPS < 0.002 and blocks.DETECTOR_STEPS < detector.STEPS


# Model delays from measured parts
PARTS = {"ref_buf_delay_ps": 12.0, "bbpd_clk_to_q_ps": 40.0, "prescaler_setup_ps": 15.0, "prescaler_delay_ps": 20.0,
         "count_fe_delay_ps": 40.0, "tap_buf_delay_ps": 10.0, "coarse_bank_delay_ps": 24.0,
         "fine_bank_delay_ps": 22.0, "p_bank_delay_ps": 80.0}


def test_model_delays_add_the_measured_parts_and_the_flow_share():
    print("delays: each model delay is its transistor parts plus the logic's share of the corner's library")
    for process, library in (("tt", "typical"), ("ss", "slow"), ("ff", "fast")):
        logic = blocks.FLOW_DELAYS[library]
        found, parts = blocks.model_delays(PARTS, process)
        assert blocks.FLOW_LIBRARY[process] == library
        assert found["code_delay_ps"] == pytest.approx(12.0 + logic["ref_to_c"] + 24.0)
        assert found["p_delay_ps"] == pytest.approx(12.0 + 40.0 + logic["early_to_p"] + 80.0)
        assert found["release_delay_ps"] == pytest.approx(12.0 + logic["ref_to_hold_n"] + 15.0 - 10.0)
        assert found["count_delay_ps"] == pytest.approx(10.0 + 40.0)
        assert found["dither_delay_ps"] == pytest.approx(10.0 + 20.0 + logic["prescaler_to_f"] + 22.0)
        assert found["handover_ps"] == pytest.approx(12.0 + logic["ref_to_sync1"] - 10.0 - 20.0
                                                     - logic["prescaler_to_sync1"])
        assert all(sum(value for _, value in parts[name]) == pytest.approx(found[name]) for name in found)
    with pytest.raises(KeyError):
        blocks.model_delays({name: value for name, value in PARTS.items() if name != "p_bank_delay_ps"}, "tt")


def test_blocks_record_leaves_the_model_no_default_delay():
    print("delays: a record with the blocks bench's delays loads with no delay defaulted")
    from model.corner import DEFAULT_DELAYS, load, synthetic_record

    found, _ = blocks.model_delays(PARTS, "tt")
    record = synthetic_record()
    record["delays"] = {"fb_delay_n12_ps": 59.2, "fb_delay_n16_ps": 58.9, "bbpd_offset_rise_ps": 2.3,
                        "tap_buf_delay_ps": PARTS["tap_buf_delay_ps"], **found}
    assert set(DEFAULT_DELAYS) <= set(record["delays"])
    corner = load(record)
    assert corner.defaulted == ()
    assert corner.delays.code_delay_ps == pytest.approx(found["code_delay_ps"])
    assert corner.delays.handover_ps == pytest.approx(found["handover_ps"])


def test_measured_tt_delays_load_into_the_model():
    print("delays: the parts the blocks bench measured at tt form a record the model loads")
    from model.corner import load, synthetic_record

    case = json.loads((Path(__file__).resolve().parent / "cases" / "blocks_delay_parts_tt.json").read_text())
    found, _ = blocks.model_delays(case["parts"], case["process"])
    print({name: round(value, 1) for name, value in found.items()})
    record = synthetic_record()
    record["delays"] = {**case["delays"], "tap_buf_delay_ps": case["parts"]["tap_buf_delay_ps"], **found}
    corner = load(record)
    assert corner.defaulted == ()
    assert corner.delays.handover_ps > corner.delays.p_delay_ps
