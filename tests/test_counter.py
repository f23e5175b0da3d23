"""Edge counter tests"""

import random
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from logic_tools import StimulusRunner, compile_testbench, lint, synthesise  # noqa: E402
from model.counter import Counter, binary_to_gray, gray_to_binary  # noqa: E402
from model.finder import count_from_frequency  # noqa: E402

SOURCE = ROOT / "rtl" / "timbre_counter.sv"
TESTBENCH = ROOT / "tests" / "rtl" / "counter_tb.sv"
FIELDS = ("cycle", "step", "gate_done", "gate_count", "window_done", "window_count")
OUTPUTS = FIELDS[1:]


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


def count_fe_next(gray):
    """Return count_fe's next state, transcribed from its netlist's gates."""
    g0, g1, g2, g3 = ((gray >> bit) & 1 for bit in range(4))
    parity = g1 ^ g2 ^ g3
    d0 = 1 - parity
    t1 = g0 & d0
    t2 = parity & (1 - g0) & g1
    t3 = parity & (1 - g0) & (1 - g1)
    return d0 | ((g1 ^ t1) << 1) | ((g2 ^ t2) << 2) | ((g3 ^ t3) << 3)


def model_records(rows):
    """Run model.counter on stimulus rows (reset_n, gray, clear, gate_start, window_enable)."""
    counter = Counter()
    records = []
    for reset_n, gray, clear, gate_start, window_enable in rows:
        output = counter.reset() if not reset_n else counter.clock(gray, clear, gate_start, window_enable)
        records.append({name: getattr(output, name) for name in OUTPUTS})
    return records


def rows_from_edges(edges, controls=None):
    """Return rows that count the given prescaler edges a cycle, after two reset rows."""
    controls = controls or {}
    rows = [(0, 0, 0, 0, 0)] * 2
    total = 0
    for index, count in enumerate(edges):
        total += count
        clear, gate_start, window_enable = controls.get(index, (0, 0, 0))
        rows.append((1, binary_to_gray(total), clear, gate_start, window_enable))
    return rows


def with_controls(rows, start=None, clear=(), enable=()):
    """Set gate_start, clear and window_enable on some rows."""
    changed = []
    for index, (reset_n, gray, _, _, _) in enumerate(rows):
        changed.append((reset_n, gray, int(index in clear), int(index == start), int(index in enable)))
    return changed


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    """Compile the testbench once and return a runner."""
    folder = tmp_path_factory.mktemp("counter")
    print("compiling timbre_counter and its testbench in Icarus")
    image = compile_testbench([SOURCE, TESTBENCH], folder / "counter_tb.vvp")
    runner = StimulusRunner(folder)

    def run(rows):
        lines = [" ".join(str(int(value)) for value in row) for row in rows]
        records = parse_results(runner(image, lines, "reference cycles"))
        if len(records) != len(rows):
            raise RuntimeError(f"{len(records)} result lines for {len(rows)} stimulus lines")
        return records

    return run


def compare(records, expected):
    mismatches = []
    for index, (logic, model) in enumerate(zip(records, expected)):
        logic = {name: logic[name] for name in OUTPUTS}
        if logic != model:
            mismatches.append((index, logic, model))
    assert not mismatches, f"{len(mismatches)} cycles differ, first {mismatches[0]}"


# Gray sequence of count_fe

def test_gray_sequence_follows_count_fe():
    print("count_fe: 16 counts from every state")
    for binary in range(16):
        gray = binary_to_gray(binary)
        following = count_fe_next(gray)
        assert bin(gray ^ following).count("1") == 1, f"{gray:04b} -> {following:04b}"
        assert gray_to_binary(following) == (binary + 1) % 16
    assert [binary_to_gray(value) for value in range(4)] == [0b0000, 0b0001, 0b0011, 0b0010]
    assert gray_to_binary(0b1000) == 15


def test_gray_to_binary_rejects_a_bad_word():
    for word in (16, -1, 2.5):
        with pytest.raises(ValueError):
            gray_to_binary(word)


# Model against hand-worked cycles

def test_model_steps_and_gate():
    print("model: 7 edges a cycle, gate started on edge 10")
    rows = with_controls(rows_from_edges([7] * 280), start=2 + 9)
    records = model_records(rows)

    # Edges 1 to 3 after reset fill the synchroniser
    steps = [record["step"] for record in records[2:8]]
    assert steps == [0, 0, 0, 7, 7, 7]

    # The gate sums the 256 edges after the start edge
    done = [index for index, record in enumerate(records) if record["gate_done"]]
    assert done == [11 + 256]
    assert records[11 + 256]["gate_count"] == 256 * 7
    assert records[11 + 257]["gate_count"] == 256 * 7


def test_model_gate_counts_a_change_of_rate():
    print("model: 3 edges a cycle, then 10, across a gate")
    edges = [3] * 100 + [10] * 300
    rows = with_controls(rows_from_edges(edges), start=2 + 50)
    records = model_records(rows)
    done = [index for index, record in enumerate(records) if record["gate_done"]]
    assert done == [52 + 256]

    # Each difference counts the edges of four rows before
    gated = edges[49:49 + 256]
    assert records[52 + 256]["gate_count"] == sum(gated)


def test_model_windows_run_back_to_back():
    print("model: 5 edges a cycle, windows enabled from row 20, cleared at row 150")
    enable = set(range(20, 400))
    rows = with_controls(rows_from_edges([5] * 400), clear={150}, enable=enable)
    records = model_records(rows)
    done = [index for index, record in enumerate(records) if record["window_done"]]

    # Windows end 64 and 128 edges after the start; the clear restarts the phase
    assert done[:2] == [20 + 64, 20 + 128]
    assert done[2] == 151 + 64
    assert all(records[index]["window_count"] == 320 for index in done)


def test_model_window_stops_when_disabled():
    print("model: windows dropped while window_enable is low")
    enable = set(range(10, 60)) | set(range(100, 300))
    rows = with_controls(rows_from_edges([4] * 300), enable=enable)
    records = model_records(rows)
    done = [index for index, record in enumerate(records) if record["window_done"]]
    assert done == [100 + 64, 100 + 128, 100 + 192]


def test_model_rejects_garbled_inputs():
    counter = Counter()
    with pytest.raises(ValueError):
        counter.clock(16)
    with pytest.raises(ValueError):
        counter.clock(3, clear=2)
    with pytest.raises(ValueError):
        counter.clock(3, window_enable=None)


def test_gate_reads_the_count_of_a_frequency():
    print("model: gate counts of a free-running prescaler against count_from_frequency")
    for ghz in (2.6, 3.0, 4.0, 4.66, 8.3, 9.97):
        for start_phase in (0.0, 0.25, 0.731):
            counter = Counter()
            per_cycle = ghz / 4 * 4.0
            phases = [start_phase + per_cycle * edge for edge in range(300)]
            records = []
            for edge, phase in enumerate(phases):
                records.append(counter.clock(binary_to_gray(int(phase)), 0, int(edge == 20), 0))
            done = [index for index, record in enumerate(records) if record.gate_done]
            assert done == [20 + 256]

            # The gate spans the samples taken at edges 18 and 274
            first = phases[18] - int(phases[18])
            expected = count_from_frequency(ghz, first)
            assert records[done[0]].gate_count == expected, (ghz, start_phase)
            assert abs(expected - 256 * ghz) < 1


# Logic against the model

def test_lint_is_clean():
    print("linting timbre_counter with verilator -Wall")
    done = lint([SOURCE], "timbre_counter")
    assert done.returncode == 0, done.stderr
    assert "%Warning" not in done.stderr, done.stderr


def test_synthesis_is_clean(tmp_path):
    print("synthesising timbre_counter in yosys")
    done = synthesise([SOURCE], "timbre_counter", tmp_path)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr
    assert not re.search(r"^Warning:", done.stdout, re.MULTILINE), done.stdout[-3000:]
    assert "Build succeeded: 0 errors, 0 warnings" in done.stdout


def test_reset_leaves_no_unknown_output(simulator):
    rows = with_controls(rows_from_edges([9] * 40), start=12, enable=set(range(5, 42)))

    # Assert reset again mid-run
    rows[25] = (0,) + rows[25][1:]
    records = simulator(rows)
    assert records[0] == {"cycle": 0, "step": 0, "gate_done": 0, "gate_count": 0, "window_done": 0,
                          "window_count": 0}
    assert records[25]["step"] == 0
    compare(records, model_records(rows))


def test_logic_hand_worked_gate(simulator):
    rows = with_controls(rows_from_edges([7] * 280), start=2 + 9, enable=set(range(30, 282)))
    records = simulator(rows)
    assert [record["step"] for record in records[2:8]] == [0, 0, 0, 7, 7, 7]
    assert [index for index, record in enumerate(records) if record["gate_done"]] == [11 + 256]
    assert records[11 + 256]["gate_count"] == 1792
    windows = [index for index, record in enumerate(records) if record["window_done"]]
    assert windows == [30 + 64, 30 + 128, 30 + 192]
    assert all(records[index]["window_count"] == 448 for index in windows)


def test_logic_matches_model_on_random_stimulus(simulator):
    generator = random.Random(2024)
    rows = [(0, 0, 0, 0, 0)] * 2
    total = 0
    enable = 0
    for index in range(12000):
        # Count up to 15 edges a cycle, with a rare jump of the word
        total += generator.randint(0, 15)
        gray = binary_to_gray(total)
        if generator.random() < 0.005:
            gray = generator.randint(0, 15)
        if generator.random() < 0.01:
            enable = 1 - enable
        clear = int(generator.random() < 0.0005)
        gate_start = int(generator.random() < 0.003)
        reset_n = 0 if index == 6100 else 1
        rows.append((reset_n, gray, clear, gate_start, enable))
    expected = model_records(rows)
    print(f"comparing {len(rows)} cycles with model/counter.py: "
          f"{sum(record['gate_done'] for record in expected)} gates, "
          f"{sum(record['window_done'] for record in expected)} windows")
    assert sum(record["gate_done"] for record in expected) > 10
    assert sum(record["window_done"] for record in expected) > 20
    compare(simulator(rows), expected)


def test_parser_fails_on_unknown_bit():
    good = "3 0111 0 000000000000 1 0101000000"
    assert parse_results(good)[0]["window_count"] == 320
    with pytest.raises(ValueError, match="unknown"):
        parse_results(good.replace(" 0111 ", " 01x1 "))
    with pytest.raises(ValueError, match="fields"):
        parse_results(good.rsplit(" ", 1)[0])
    with pytest.raises(ValueError):
        parse_results("")


def test_garbled_stimulus_fails(simulator):
    with pytest.raises(RuntimeError, match="fields"):
        simulator([(1, 0, 0, 0)])
    with pytest.raises(RuntimeError, match="other than 0 or 1"):
        simulator([(1, 0, 2, 0, 0)])
    with pytest.raises(RuntimeError, match="Gray word"):
        simulator([(1, 16, 0, 0, 0)])
