"""Logic bench parsing and counting tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "bench", ROOT / "tests" / "cocotb"):
    sys.path.insert(0, str(folder))

import logic  # noqa: E402
import logic_cases  # noqa: E402
from logic import BenchError, figures, parse_results  # noqa: E402
from logic_harness import Status, control_word, fine_of, manual_word  # noqa: E402

CASES = ("first", "second", "third", "fourth")


def case(name, failure=None):
    """Return one testcase element as cocotb writes it, failed when given a (type, message)."""
    body = ""
    if failure:
        kind, message = failure
        body = f'<failure message="{message}" type="{kind}">Traceback (most recent call last): ...</failure>'
    return f'<testcase classname="logic_cases" name="{name}" time="0.1">{body}</testcase>'


def results(*cases):
    return ('<?xml version="1.0" encoding="utf-8"?><testsuites name="cocotb tests">'
            f'<testsuite name="logic_cases" tests="{len(cases)}">{"".join(cases)}</testsuite></testsuites>')


def test_counts_failed_cases_and_keeps_their_reasons():
    text = results(case("third", ("CaseFailure", "edge 12: coarse 0 after the block at 63")), case("first"),
                   case("fourth", ("ValueError", "a temperature outside the table")), case("second"))
    outcomes = parse_results(text, CASES)
    assert [outcome.name for outcome in outcomes] == list(CASES)
    assert [outcome.passed for outcome in outcomes] == [True, True, False, False]
    assert outcomes[2].reason == "edge 12: coarse 0 after the block at 63"
    assert outcomes[3].reason.startswith("ValueError: a temperature outside the table")
    assert figures(outcomes) == (2, 4)


def test_all_passed_gives_no_failures():
    outcomes = parse_results(results(*(case(name) for name in CASES)), CASES)
    assert figures(outcomes) == (0, 4)


def test_a_case_that_never_reported_fails():
    with pytest.raises(BenchError, match="fourth"):
        parse_results(results(case("first"), case("second"), case("third")), CASES)


@pytest.mark.parametrize("text, words", [
    (results(case("first"), case("first"), case("second"), case("third"), case("fourth")), "twice"),
    (results(*(case(name) for name in CASES), case("fifth")), "not one of"),
    (results(case("first"), case("second"), case("third"),
             '<testcase classname="logic_cases" name="fourth"><skipped /></testcase>'), "skipped"),
    (results(*(case(name) for name in CASES))[:-40], "not XML"),
    ("", "not XML"),
    (results(case(""), *(case(name) for name in CASES)), "no name"),
])
def test_garbled_or_partial_results_fail(text, words):
    with pytest.raises(BenchError, match=words):
        parse_results(text, CASES)


def test_no_case_is_not_a_pass():
    with pytest.raises(BenchError, match="no case ran"):
        figures([])


def test_a_missing_tool_stops_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None if name == "vvp" else "/usr/bin/" + name)
    with pytest.raises(BenchError, match="vvp is not on PATH"):
        logic.simulate(tmp_path)


def test_case_list_matches_the_cocotb_tests():
    kind = type(getattr(logic_cases, logic_cases.CASES[0]))
    found = {name for name, value in vars(logic_cases).items() if isinstance(value, kind)}
    assert found == set(logic_cases.CASES)
    assert len(logic_cases.CASES) >= 8


def test_register_words_follow_the_map():
    # Control: enable, n16 and auto_relock set at reset (0b10011)
    assert control_word() == 0x13
    assert control_word(n16=0, restart=1, manual=1, auto_relock=0) == 0b01101
    assert manual_word(3, 32, 16) == 3 | 32 << 2 | 16 << 8 == 0x1083
    status = Status.of(0b101_1010_0110)
    assert (status.state, status.locked, status.lost, status.error) == (6, 0, 1, 0)
    assert (status.limit, status.alarm, status.armed, status.busy) == (1, 1, 0, 1)


def test_thermometer_decoding():
    assert fine_of(0) == 0
    assert fine_of((1 << 16) - 1) == 16
    assert fine_of((1 << 31) - 1) == 31
    assert fine_of(0b1011) is None
    assert fine_of(0b10) is None


def bench_with(errors=(), counts=()):
    """Return a harness bench with a recorded phase error and count a cycle, and no simulator."""
    from types import SimpleNamespace

    from logic_harness import Bench

    from model.plant import Delays

    plant = SimpleNamespace(reference_period_ps=4000.0, delays=Delays())
    bench = Bench(dut=None, plant=plant, name="test", log=print)
    bench.errors = [float(error) for error in errors]
    bench.counts = list(counts)
    return bench


def test_slips_count_changes_of_the_paired_edge():
    nan = float("nan")
    bench = bench_with([nan, 0.0, 150.0, -1900.0, 2100.0, 2300.0, -6100.0, nan, 8000.0, 8100.0])
    # -1900 to 2100 pairs the next fb edge, 2300 to -6100 goes back two edges; the held gap is passed over
    assert bench.slips(0, 9) == 2
    assert bench.slips(1, 3) == 0
    assert bench.slips(3, 4) == 1
    assert bench.slips(7, 9) == 0


def test_window_count_takes_the_last_64_cycles():
    counts = [4 * edge + (edge >= 100) for edge in range(200)]
    bench = bench_with(counts=counts)
    assert bench.window_count(99) == 256
    assert bench.window_count(150) == 257
    assert bench.window_count(190) == 256
    assert bench.window_count(100, length=32) == 129
    for edge in (30, 200):
        with pytest.raises(AssertionError, match="no count"):
            bench.window_count(edge)


def test_harness_refuses_a_p_delay_before_its_drive():
    from types import SimpleNamespace

    from logic_harness import Bench, CaseFailure

    from model.plant import Delays

    plant = SimpleNamespace(reference_period_ps=4000.0, delays=Delays(p_delay_ps=2.0))
    with pytest.raises(CaseFailure, match="p delay"):
        Bench(dut=None, plant=plant, name="test", log=print)


def test_cases_follow_the_preset_hold_and_the_final_gain():
    assert logic_cases.HOLD_CYCLES - logic_cases.PRESET_CYCLES == 6
    assert logic_cases.RESET_WORDS[logic_cases.KI_SHIFTS] >> 6 == logic_cases.KI_SHIFT_TRACKING == 5
