"""Frequency finder tests"""

import csv
import math
import random
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from logic_tools import StimulusRunner, compile_testbench, lint, synthesise  # noqa: E402
from model.dco import DcoTable, TableError, linear_table  # noqa: E402
from model.finder import (Finder, closed_form, count_from_frequency, finder_cases, fine_preset,  # noqa: E402
                          finder_error_steps, frequency_error_steps, pick_range, position, reciprocal,
                          round_code, solve, solved_codes, target_reciprocal, worst_case)

SOURCE = ROOT / "rtl" / "timbre_finder.sv"
TESTBENCH = ROOT / "tests" / "rtl" / "finder_tb.sv"
HAND_WORKED = ROOT / "tests" / "cases" / "finder_hand_worked.csv"
FIELDS = ("cycle", "pick_done", "range", "solve_done", "coarse", "fine", "error", "busy")
OUTPUTS = FIELDS[1:]
SOLVE_EDGES = 34
FINDER_LIMIT_STEPS = 1.0
CURVATURE_BUDGET_STEPS = 0.45
COARSE_FRACTION = 1 / 94


def parse_results(text):
    """Return one dictionary of integers a cycle, failing on any unknown bit."""
    records = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) != len(FIELDS):
            raise ValueError(f"result line {number} has {len(words)} fields: {line!r}")
        record = {"cycle": int(words[0])}
        for name, word in zip(FIELDS[1:], words[1:]):
            if not re.fullmatch(r"[01]+", word):
                raise ValueError(f"cycle {words[0]}: {name} is unknown ({word})")
            record[name] = int(word, 2)
        records.append(record)
    if not records:
        raise ValueError("no result lines")
    return records


def read_hand_worked():
    with open(HAND_WORKED, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{HAND_WORKED} holds no case")
    cases = []
    for row in rows:
        values = {name: int(value) for name, value in row.items() if name != "case"}
        cases.append((row["case"], values))
    return cases


def model_records(rows):
    """Run model.finder on stimulus rows (reset_n, n16, start, count_valid, count)."""
    finder = Finder()
    records = []
    for reset_n, n16, start, count_valid, count in rows:
        output = finder.clock(n16, start, count_valid, count) if reset_n else finder.reset()
        records.append({name: getattr(output, name) for name in OUTPUTS})
    return records


def protocol_rows(n16, mids, top, gaps, tail=40):
    """Return rows: a start, four mid counts and an optional top count after the given gaps."""
    rows = [(1, n16, 1, 0, 0)]
    for count, gap in zip(list(mids) + ([top] if top is not None else []), gaps):
        rows += [(1, n16, 0, 0, 0)] * gap
        rows.append((1, n16, 0, 1, count))
    rows += [(1, n16, 0, 0, 0)] * tail
    return rows


def valid_rows(rows):
    return [index for index, row in enumerate(rows) if row[3]]


def compare(records, expected):
    mismatches = []
    for index, (logic, model) in enumerate(zip(records, expected)):
        logic = {name: logic[name] for name in OUTPUTS}
        if logic != model:
            mismatches.append((index, logic, model))
    assert not mismatches, f"{len(mismatches)} cycles differ, first {mismatches[0]}"


def synthetic_table(mid_period, range_ratio=1.34, fine_per_coarse=10.03, bow=0.0):
    """Return a DCO table with every coarse code at fine 0, 16 and 31.

    Range r runs at mid_period / range_ratio^r at coarse 32 fine 16. A coarse
    code shortens the period by 1/94 of that (a period ratio of 2.0 over the
    range) and a fine code by 1/fine_per_coarse of a coarse step. The bow is
    zero at coarse 32 and 63 and reaches `bow` coarse steps at coarse 18.
    """
    rows = []
    for range_code in range(4):
        mid = mid_period / range_ratio ** range_code
        step = COARSE_FRACTION * mid
        for coarse in range(64):
            curve = bow * step * (coarse - 32) * (coarse - 63) / ((18 - 32) * (18 - 63))
            for fine in (0, 16, 31):
                period = mid - step * (coarse - 32) - step / fine_per_coarse * (fine - 16) + curve
                rows.append([range_code, coarse, fine, 0, period])
        rows.append([range_code, 32, 16, 1, mid - 0.25 * step / fine_per_coarse])
    return DcoTable(rows)


def table_for_target(n, range_code, code, **options):
    """Return a synthetic table whose range's line meets the target at a code."""
    target_period = 1e3 / (n / 4.0)
    mid = target_period / (1 - COARSE_FRACTION * (code - 32))
    return synthetic_table(mid * options.get("range_ratio", 1.34) ** range_code, **options)


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    """Compile the testbench once and return a runner."""
    folder = tmp_path_factory.mktemp("finder")
    print("compiling timbre_finder and its testbench in Icarus")
    image = compile_testbench([SOURCE, TESTBENCH], folder / "finder_tb.vvp")
    runner = StimulusRunner(folder)

    def run(rows):
        lines = [" ".join(str(int(value)) for value in row) for row in rows]
        records = parse_results(runner(image, lines, "reference cycles"))
        if len(records) != len(rows):
            raise RuntimeError(f"{len(records)} result lines for {len(rows)} stimulus lines")
        return records

    return run


# Arithmetic against hand-worked cases

def test_hand_worked_cases_in_the_model():
    cases = read_hand_worked()
    print(f"model: {len(cases)} hand-worked cases from {HAND_WORKED.name}")
    for name, case in cases:
        mids = [case[f"count{index}"] for index in range(4)]
        picked = pick_range(mids, case["n16"])
        assert picked == case["range"], name
        expected = (case["coarse"], case["fine"], case["error"])
        assert solve(mids[picked], case["count_top"], case["n16"]) == expected, name
        assert (reciprocal(mids[picked]) is None) == bool(case["pick_error"]), name


def test_reciprocals_round_the_quotient():
    print("model: W = 2^24 / R rounded to the nearest")
    assert reciprocal(1024) == 16384
    assert reciprocal(1000) == 16777
    assert reciprocal(1500) == 11185
    assert reciprocal(3) is None and reciprocal(256) is None and reciprocal(0) is None
    assert reciprocal(257) == 65281
    assert target_reciprocal(1) == 16384 and target_reciprocal(0) == 21845
    for count in (257, 300, 768, 1023, 2047, 4095):
        assert abs(reciprocal(count) - 2 ** 24 / count) <= 0.5


def test_position_against_the_exact_code():
    print("model: fixed-point position against the real code, and the error bit at -0.5 and 63.5")
    inside = outside = 0
    for n16 in (0, 1):
        w_target = target_reciprocal(n16)
        for w_mid in (w_target + 3000, w_target - 300):
            for w_top in range(w_target - 7000, w_mid):
                exact = 32 + 31 * (w_mid - w_target) / (w_mid - w_top)
                value = position(w_mid, w_top, n16)
                if -0.5 + 1e-3 < exact < 63.5 - 1e-3:
                    assert value is not None, exact
                    assert 0 <= exact - (value / 1024 - 0.5) < 1 / 1024 + 1e-9
                    inside += 1
                elif not -0.5 - 1e-3 < exact < 63.5 + 1e-3:
                    assert value is None, exact
                    outside += 1
    print(f"{inside} positions inside the coarse range, {outside} outside")
    assert inside > 1000 and outside > 1000
    assert position(w_target, w_target, 1) is None


def test_fine_preset_rounds_the_remainder():
    print("model: fine preset for every fraction of the position")
    for fraction in range(1024):
        remainder = fraction / 1024 - 0.5
        fine = fine_preset((40 << 10) + fraction)
        assert fine == 16 + math.floor(10.3125 * remainder + 0.5)
        assert abs(fine - (16 + 10.3 * remainder)) <= 0.5 + 0.0063
    assert [fine_preset((40 << 10) + fraction) for fraction in (0, 512, 1023)] == [11, 16, 21]


def test_closed_form_known_answers():
    print("model: closed form on exact periods")
    assert closed_form(250.0, 200.0, 250.0) == 32
    assert closed_form(250.0, 200.0, 200.0) == 63
    assert closed_form(250.0, 200.0, 225.0) == pytest.approx(47.5)
    assert closed_form(250.0, 200.0, 300.0) == pytest.approx(1.0)
    assert round_code(47.0) == (47, 16)
    assert round_code(47.5) == (48, 11)
    assert round_code(47.4) == (47, 20)
    assert round_code(47.6) == (48, 12)
    with pytest.raises(ValueError):
        closed_form(200.0, 250.0, 225.0)
    with pytest.raises(ValueError):
        closed_form(250.0, 200.0, math.nan)


def test_count_from_frequency_known_answers():
    print("model: gate counts of 256 reference cycles at DCO / 4")
    assert count_from_frequency(4.0, 0.0) == 1024
    assert count_from_frequency(3.0, 0.5) == 768
    assert count_from_frequency(3.999, 0.0) == 1023
    assert count_from_frequency(3.999, 0.5) == 1024
    assert count_from_frequency(2.0, 0.99) == 512
    for ghz, phase in ((0.0, 0.5), (-3.0, 0.5), (math.nan, 0.5), (4.0, 1.0), (4.0, -0.1), (16.0, 0.5)):
        with pytest.raises(ValueError):
            count_from_frequency(ghz, phase)


def test_garbled_inputs_fail():
    garbled = ([1000, 1000, 1000], [1000, 1000, 1000, 4096], [1000, 1000, -1, 1000], [1000, 1000, 1000, 10.5],
               [1000, None, 1000, 1000], [1000, "1000", 1000, 1000], [1000, math.nan, 1000, 1000])
    for counts in garbled:
        with pytest.raises(ValueError):
            pick_range(counts, 1)
    with pytest.raises(ValueError):
        solve(1000, 5000, 1)
    with pytest.raises(ValueError):
        solve(1000, 1500, 2)
    finder = Finder()
    with pytest.raises(ValueError):
        finder.clock(1, 0, 1, 4096)
    with pytest.raises(ValueError):
        finder.clock(1, 2, 0, 0)


# Measurement of the finder's error

def test_frequency_error_steps_known_answer():
    print("model: frequency error at a code, in coarse steps")
    table = linear_table(4.0, range_code=1, coarse=40, fine=16)
    low = 1e3 / table.period(1, 40, 16)
    high = 1e3 / table.period(1, 41, 16)
    assert frequency_error_steps(table, 1, 40, 16, low) == pytest.approx(0.0, abs=1e-12)
    assert frequency_error_steps(table, 1, 40, 16, low + 0.5 * (high - low)) == pytest.approx(-0.5)
    assert frequency_error_steps(table, 1, 41, 16, low + 0.25 * (high - low)) == pytest.approx(0.75, rel=0.03)
    top = 1e3 / table.period(1, 63, 16)
    below = 1e3 / table.period(1, 62, 16)
    assert frequency_error_steps(table, 1, 63, 16, top - 2 * (top - below)) == pytest.approx(2.0)


def test_worst_case_in_both_orders():
    cases = [(0.2, "a"), (-0.7, "b"), (0.5, "c")]
    assert worst_case(cases) == (-0.7, "b")
    assert worst_case(list(reversed(cases))) == (-0.7, "b")
    assert worst_case([(0.3, "x"), (0.9, "y")]) == worst_case([(0.9, "y"), (0.3, "x")]) == (0.9, "y")
    with pytest.raises(ValueError):
        worst_case([])


def test_finder_error_steps_rejects_garbled_input():
    table = linear_table(4.0, range_code=1, coarse=40)
    with pytest.raises(ValueError):
        finder_error_steps(table, 14)
    with pytest.raises(ValueError):
        finder_error_steps(table, 16, offsets=())
    with pytest.raises(ValueError):
        finder_error_steps(table, 16, offsets=(0.5,))
    partial = DcoTable([row for row in table.rows if row[0] != 3])
    with pytest.raises(TableError):
        finder_error_steps(partial, 16)


def test_finder_error_steps_known_answer():
    print("model: target at code 40.4, fine bank at 10.03 and at half that gain")
    for fine_per_coarse in (10.03, 5.15):
        table = table_for_target(16, 1, 40.4, fine_per_coarse=fine_per_coarse)
        summary = finder_error_steps(table, 16, offsets=(0,))
        print(summary.line())

        # The solved fine code lands 0.4 x 10.3 above 16, give or take the count's rounding
        range_code, coarse, fine = summary.nominal_codes
        assert (range_code, coarse) == (1, 40) and fine in (20, 21)
        expected = coarse + (fine - 16) / fine_per_coarse - 40.4
        assert summary.worst_signed_steps == pytest.approx(expected, rel=0.03, abs=0.005)
        assert summary.worst_steps == abs(summary.worst_signed_steps)
        assert summary.closed_form_code == pytest.approx(40.4, abs=1e-9)


# Finder at measured codes

def grid_table():
    """Return a table of the blocks bench's grid whose line meets 4 GHz at range 1 coarse 40 fine 16."""
    return linear_table(4.0, range_code=1, coarse=40, fine=16)


def shifted(table, codes, steps):
    """Return measured periods at codes, each `steps` coarse steps faster than the table there."""
    measured = {}
    for code, step in zip(codes, steps):
        range_code, coarse, fine = code
        here = 1e3 / table.period(range_code, coarse, fine)
        up = 1e3 / table.period(range_code, coarse + 1 if coarse < 63 else coarse - 1, fine)
        measured[code] = 1e3 / (here + step * abs(up - here))
    return measured


def test_solved_codes_hold_every_case():
    print("model: the solved codes are every case's codes and the exact counts' codes, each once")
    table = grid_table()
    codes = solved_codes(table, 16)
    cases, nominal, _ = finder_cases(table, 16)
    print(f"  {len(codes)} codes over {len(cases)} cases: {codes}")
    assert codes == sorted({found for _, found in cases})
    assert nominal in codes and len(cases) == 243
    assert all(code[:2] == (1, 40) for code in codes) and 2 <= len(codes) <= 6
    assert solved_codes(table, 16, offsets=(0,)) == [nominal]

    # The table's own periods give the table's figure
    measured = {code: table.period(*code) for code in codes}
    plain = finder_error_steps(table, 16)
    read = finder_error_steps(table, 16, measured=measured)
    assert read.source == "measured" and plain.source == "table"
    assert read.worst_signed_steps == pytest.approx(plain.worst_signed_steps, abs=1e-12)
    assert read.nominal_steps == pytest.approx(read.nominal_table_steps, abs=1e-12)


def test_out_of_range_target_solves_no_code():
    assert solved_codes(table_for_target(16, 3, 70.0), 16) == []
    summary = finder_error_steps(table_for_target(16, 3, 70.0), 16, measured={})
    assert summary.worst_steps == math.inf


def test_measured_step_fast_and_slow_known_answer():
    print("model: a DCO one coarse step fast at every solved code reads one step more, one step slow one less")
    table = grid_table()
    codes = solved_codes(table, 16)
    plain = finder_error_steps(table, 16)
    print(f"  table: {plain.line()}")
    assert plain.worst_steps < 0.2
    for step in (1.0, -1.0):
        summary = finder_error_steps(table, 16, measured=shifted(table, codes, [step] * len(codes)))
        print(f"  {step:+.0f} step: {summary.line()}")
        assert summary.nominal_steps == pytest.approx(summary.nominal_table_steps + step, abs=1e-9)
        assert summary.worst_signed_steps == pytest.approx(
            max((steps + step for steps in (frequency_error_steps(table, *code, 4.0) for code in codes)), key=abs),
            abs=1e-9)
        assert 0.8 < summary.worst_steps < 1.2
        assert math.copysign(1.0, summary.worst_signed_steps) == step
        assert summary.closed_form_steps == pytest.approx(plain.closed_form_steps, abs=1e-12)


def test_measured_worst_in_both_orders():
    print("model: the worst solved code wins whichever code carries it")
    table = grid_table()
    codes = solved_codes(table, 16)
    first, last = codes[0], codes[-1]
    assert first != last
    for fast, slow in ((first, last), (last, first)):
        steps = [3.0 if code == fast else -2.0 if code == slow else 0.0 for code in codes]
        summary = finder_error_steps(table, 16, measured=shifted(table, codes, steps))
        print(f"  fast {fast}, slow {slow}: {summary.line()}")
        assert summary.worst_codes == fast
        assert 2.8 < summary.worst_signed_steps < 3.2
        steps = [-3.0 if code == slow else 2.0 if code == fast else 0.0 for code in codes]
        summary = finder_error_steps(table, 16, measured=shifted(table, codes, steps))
        assert summary.worst_codes == slow
        assert -3.2 < summary.worst_signed_steps < -2.8


def test_missing_measured_code_fails():
    print("model: a solved code without a measured period fails, naming the code")
    table = grid_table()
    codes = solved_codes(table, 16)
    measured = {code: table.period(*code) for code in codes}
    for code in codes:
        partial = {key: value for key, value in measured.items() if key != code}
        with pytest.raises(ValueError, match=f"range {code[0]} coarse {code[1]} fine {code[2]}"):
            finder_error_steps(table, 16, measured=partial)


@pytest.mark.parametrize("name, measured", [
    ("list", [((1, 40, 16), 250.0)]),
    ("short code", {(1, 40): 250.0}),
    ("text code", {("1", 40, 16): 250.0}),
    ("fractional code", {(1, 40.5, 16): 250.0}),
    ("negative period", {(1, 40, 16): -250.0}),
    ("infinite period", {(1, 40, 16): math.inf}),
    ("text period", {(1, 40, 16): "250"}),
])
def test_garbled_measured_periods_fail(name, measured):
    print(f"model: measured periods refused, {name}")
    with pytest.raises(ValueError):
        finder_error_steps(grid_table(), 16, measured=measured)


# Finder against the closed form

def test_linear_tables_match_the_closed_form():
    print("model: exact counts on linear tables of the blocks bench's grid")
    worst = 0.0
    for n in (12, 16):
        for anchor in np.linspace(2.2, 3.6, 29):
            table = linear_table(anchor, range_code=0, coarse=32, fine=16, fine_per_coarse=10.3)
            summary = finder_error_steps(table, n, offsets=(0,))
            assert summary.error_cases == 0, summary.line()
            range_code, coarse, fine = summary.nominal_codes
            solved = coarse + (fine - 16) / 10.3
            worst = max(worst, abs(solved - summary.closed_form_code))
            assert abs(solved - summary.closed_form_code) < 0.2, summary.line()
            assert abs(summary.nominal_steps) < 0.2, summary.line()
    print(f"largest difference of the solved code from the closed form: {worst:.3f} coarse steps")


@pytest.mark.parametrize("n", (12, 16))
def test_error_under_one_step_across_the_windows(n):
    print(f"model: N = {n}, targets from code 18 to 52 in every range, bows of -0.45, 0 and +0.45 steps")
    results = []
    for bow in (-CURVATURE_BUDGET_STEPS, 0.0, CURVATURE_BUDGET_STEPS):
        for range_code in range(4):
            for code in np.arange(18.0, 52.01, 1.0):
                summary = finder_error_steps(table_for_target(n, range_code, code, bow=bow), n)
                assert summary.error_cases == 0, summary.line()
                results.append((summary.worst_steps, (bow, range_code, code, summary)))
    worst, (bow, range_code, code, summary) = worst_case(results)
    print(f"worst of {len(results)} tables: bow {bow:+.2f}, target at range {range_code} code {code:.0f}")
    print(summary.line())
    assert abs(worst) < FINDER_LIMIT_STEPS


@pytest.mark.parametrize("n", (12, 16))
def test_targets_at_the_window_edges(n):
    print(f"model: N = {n}, targets at code 18 of range 0 and code 52 of range 3")
    for range_code, code in ((0, 18.0), (3, 52.0)):
        for fine_per_coarse in (9.1, 10.03, 11.9):
            for bow in (-CURVATURE_BUDGET_STEPS, CURVATURE_BUDGET_STEPS):
                table = table_for_target(n, range_code, code, bow=bow, fine_per_coarse=fine_per_coarse)
                summary = finder_error_steps(table, n)
                print(f"  fine per coarse {fine_per_coarse}, bow {bow:+.2f}: {summary.line()}")
                assert summary.nominal_codes[0] == range_code
                assert abs(summary.nominal_codes[1] - code) <= 1
                assert summary.error_cases == 0
                assert abs(summary.worst_steps) < FINDER_LIMIT_STEPS


@pytest.mark.parametrize("n", (12, 16))
def test_out_of_range_target_sets_the_error_bit(n):
    print(f"model: N = {n}, targets beyond range 0's coarse 0 and range 3's coarse 63")
    below = table_for_target(n, 0, -6.0)
    above = table_for_target(n, 3, 70.0)
    for name, table in (("below range 0's coarse 0", below), ("above range 3's coarse 63", above)):
        summary = finder_error_steps(table, n)
        print(f"  target {name}: {summary.line()}")
        assert summary.error_cases == summary.cases == 243
        assert summary.worst_steps == math.inf
        assert math.isnan(summary.nominal_steps)


# Logic against the model

def test_lint_is_clean():
    print("linting timbre_finder with verilator -Wall")
    done = lint([SOURCE], "timbre_finder")
    assert done.returncode == 0, done.stderr
    assert "%Warning" not in done.stderr, done.stderr


def test_synthesis_is_clean(tmp_path):
    print("synthesising timbre_finder in yosys")
    done = synthesise([SOURCE], "timbre_finder", tmp_path)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr
    assert not re.search(r"^Warning:", done.stdout, re.MULTILINE), done.stdout[-3000:]
    assert "Build succeeded: 0 errors, 0 warnings" in done.stdout


def test_reset_leaves_no_unknown_output(simulator):
    rows = [(0, 1, 0, 0, 0)] * 2 + protocol_rows(1, [800, 1000, 1340, 1800], 1500, [3, 3, 3, 3, 20])
    rows[30] = (0,) + rows[30][1:]
    records = simulator(rows)
    assert {name: records[0][name] for name in OUTPUTS} == {
        "pick_done": 0, "range": 0, "solve_done": 0, "coarse": 32, "fine": 16, "error": 0, "busy": 0}
    compare(records, model_records(rows))


def test_protocol_timing(simulator):
    rows = protocol_rows(1, [800, 1000, 1340, 1800], 1500, [2, 5, 5, 5, 40], tail=45)
    records = simulator(rows)
    compare(records, model_records(rows))
    counts = valid_rows(rows)
    fourth, fifth = counts[3], counts[4]

    # Pick on the edge that takes the fourth count
    assert [index for index, record in enumerate(records) if record["pick_done"]] == [fourth]
    assert records[fourth]["range"] == 1

    # Divide for W_mid in the background, then solve after the fifth
    busy = [index for index, record in enumerate(records) if record["busy"]]
    assert busy == list(range(fourth, fourth + 16)) + list(range(fifth, fifth + SOLVE_EDGES))
    assert [index for index, record in enumerate(records) if record["solve_done"]] == [fifth + SOLVE_EDGES]
    done = records[fifth + SOLVE_EDGES]
    assert (done["coarse"], done["fine"], done["error"]) == (34, 18, 0)
    print(f"pick_done on the fourth count's edge, solve_done {SOLVE_EDGES} edges after the fifth")


def test_top_count_during_the_mid_division(simulator):
    rows = protocol_rows(0, [600, 760, 1020, 1370], 1200, [1, 1, 1, 1, 3], tail=70)
    records = simulator(rows)
    compare(records, model_records(rows))
    fourth = valid_rows(rows)[3]
    solved = [index for index, record in enumerate(records) if record["solve_done"]]
    assert solved == [fourth + 17 + SOLVE_EDGES]
    assert (records[solved[0]]["coarse"], records[solved[0]]["fine"]) == (33, 15)


def test_hand_worked_cases_in_the_logic(simulator):
    cases = read_hand_worked()
    rows, marks = [(0, 1, 0, 0, 0)] * 2, []
    for name, case in cases:
        mids = [case[f"count{index}"] for index in range(4)]
        top = None if case["pick_error"] else case["count_top"]
        start = len(rows)
        rows += protocol_rows(case["n16"], mids, top, [4, 6, 6, 6, 30], tail=50)
        marks.append((name, case, start))
    records = simulator(rows)
    compare(records, model_records(rows))
    ends = [start for _, _, start in marks[1:]] + [len(rows)]
    for (name, case, start), end in zip(marks, ends):
        window = records[start:end]
        picks = [index for index, record in enumerate(window) if record["pick_done"]]
        solves = [index for index, record in enumerate(window) if record["solve_done"]]
        assert len(picks) == 1 and len(solves) == 1, name
        assert window[picks[0]]["range"] == case["range"], name
        assert window[picks[0]]["error"] == case["pick_error"], name
        result = window[solves[0]]
        expected = (case["coarse"], case["fine"], case["error"])
        assert (result["coarse"], result["fine"], result["error"]) == expected, name
        if case["pick_error"]:
            assert solves[0] == picks[0] + 1, name
    print(f"{len(cases)} hand-worked cases through the logic")


def random_counts(generator, n16):
    """Return four mid counts and a top count, most of them from a plausible DCO."""
    if generator.random() < 0.7:
        target = 1024 if n16 else 768
        mid = target * generator.uniform(0.35, 1.3)
        ratio = generator.uniform(1.2, 1.55)
        mids = [min(int(mid * ratio ** index), 4095) for index in range(4)]
        top = min(int(mids[pick_range(mids, n16)] * generator.uniform(1.1, 1.9)), 4095)
        return mids, top
    highest = 600 if generator.random() < 0.3 else 4095
    return [generator.randint(0, highest) for _ in range(4)], generator.randint(0, highest)


def test_logic_matches_model_on_random_counts(simulator):
    generator = random.Random(77)
    rows = [(0, 1, 0, 0, 0)] * 2
    scenarios = 0
    for index in range(400):
        n16 = generator.randint(0, 1)
        mids, top = random_counts(generator, n16)
        gaps = [generator.randint(0, 8) for _ in range(4)] + [generator.randint(0, 40)]
        scenario = protocol_rows(n16, mids, top, gaps, tail=generator.randint(30, 60))

        # Abort a few runs with a start or a reset
        if generator.random() < 0.05:
            scenario = scenario[:generator.randint(2, len(scenario) - 1)]
        if generator.random() < 0.02:
            scenario[generator.randint(1, len(scenario) - 1)] = (0, n16, 0, 0, 0)
        rows += scenario
        scenarios += 1
    expected = model_records(rows)
    solved = sum(record["solve_done"] for record in expected)
    errors = sum(record["solve_done"] and record["error"] for record in expected)
    print(f"comparing {len(rows)} cycles of {scenarios} runs with model/finder.py: "
          f"{solved} solves, {errors} with the error bit")
    assert solved > 300 and 20 < errors < solved - 150
    compare(simulator(rows), expected)


def test_parser_fails_on_unknown_bit():
    good = "12 1 01 0 100010 10010 0 1"
    assert parse_results(good)[0]["coarse"] == 34
    with pytest.raises(ValueError, match="unknown"):
        parse_results(good.replace(" 100010 ", " 10z010 "))
    with pytest.raises(ValueError, match="fields"):
        parse_results(good.rsplit(" ", 1)[0])
    with pytest.raises(ValueError):
        parse_results("")


def test_garbled_stimulus_fails(simulator):
    with pytest.raises(RuntimeError, match="fields"):
        simulator([(1, 1, 0, 1)])
    with pytest.raises(RuntimeError, match="other than 0 or 1"):
        simulator([(1, 1, 0, 3, 100)])
    with pytest.raises(RuntimeError, match="count outside"):
        simulator([(1, 1, 0, 1, 4096)])
