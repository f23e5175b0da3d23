"""Loop control logic tests"""

import random
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from logic_tools import StimulusRunner, compile_testbench, lint, synthesise  # noqa: E402
from model.control import (ALARM_COUNT, CODES, CONTROL, FINE_CODE, GATE_COUNT, GEAR0, GEAR1,  # noqa: E402
                           KF, KI_SHIFTS, LAST_COUNT, MANUAL, STATUS, THRESHOLDS, Control,
                           clamp_manual)
from model.counter import binary_to_gray  # noqa: E402
from model.filter import Dither, Gains, LoopFilter, thermometer  # noqa: E402
from model.sequencer import HOLD_CYCLES, PRESET_CYCLES, SETTLE_CYCLES, State  # noqa: E402

MODULES = ("timbre_ctrl", "timbre_regs", "timbre_seq", "timbre_counter", "timbre_finder", "timbre_pi",
           "timbre_dither", "timbre_drift", "timbre_lockdet", "timbre_monitor")
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in MODULES]
TESTBENCH = ROOT / "tests" / "rtl" / "timbre_ctrl_tb.sv"
OUTPUTS = ("read_data", "r", "c", "f", "p", "hold_n", "div_sel", "locked", "alarm", "count_step")
PROBES = ("state", "integrator", "gear", "coarse_up", "coarse_down", "base", "fraction", "clear", "handover")
RESET_CYCLES = 2
REFERENCE_GHZ = 0.25

# Testbench timing from each reference edge, in ps
PERIOD_PS = 4000
DRIVE_PS = 500
BEFORE_PS = 3500
AFTER_PS = 250
PULSE_PS = 200
GUARD_PS = 5
MAX_EDGES = 12


@dataclass(frozen=True)
class Line:
    """Inputs of timbre_ctrl in one reference cycle, with the prescaler edges from the line's drive time."""

    rst_n: int = 1
    early: int = 0
    g: int = 0
    address: int = 0
    write_enable: int = 0
    write_data: int = 0
    read_enable: int = 0
    edges: tuple = ()

    def text(self):
        values = (self.rst_n, self.early, self.g, self.address, self.write_enable, self.write_data,
                  self.read_enable, len(self.edges), *self.edges)
        return " ".join(str(int(value)) for value in values)


@dataclass(frozen=True)
class Edge:
    """One rising prescaler edge: its line, its time from the line's drive, take before it and f after it."""

    line: int
    offset: int
    take: int
    f: int


class Records(list):
    """Cycle records with the prescaler edges beside them."""

    def __init__(self, records=(), edges=()):
        super().__init__(records)
        self.edges = list(edges)


def parse_bits(cycle, name, word):
    if not re.fullmatch(r"[01]+", word):
        raise ValueError(f"cycle {cycle}: {name} is unknown ({word})")
    value = int(word, 2)
    if name == "base" and value >= 64:
        value -= 128
    return value


def parse_edge(number, words):
    if len(words) != 5:
        raise ValueError(f"result line {number} has {len(words)} fields for an edge: {' '.join(words)!r}")
    line, offset = int(words[1]), int(words[2])
    return Edge(line=line, offset=offset, take=parse_bits(line, "take", words[3]), f=parse_bits(line, "f", words[4]))


def parse_results(text):
    """Return one record a cycle (before the edge, after it, probes) and the edges, failing on any unknown bit."""
    width = 1 + (1 + len(OUTPUTS)) * 2 + 1 + len(PROBES)
    records = Records()
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words and words[0] == "edge":
            records.edges.append(parse_edge(number, words))
            continue
        if len(words) != width:
            raise ValueError(f"result line {number} has {len(words)} fields: {line!r}")
        cycle = int(words[0])
        groups = {}
        position = 1
        for label, names in (("before", OUTPUTS), ("after", OUTPUTS), ("probe", PROBES)):
            if words[position] != label:
                raise ValueError(f"result line {number} lacks its {label} group")
            values = words[position + 1:position + 1 + len(names)]
            groups[label] = {name: parse_bits(cycle, name, word) for name, word in zip(names, values)}
            position += 1 + len(names)
        records.append({"cycle": cycle, **groups})
    if not records:
        raise ValueError("no result lines")
    return records


def fine_from_thermometer(word):
    """Return the fine code of a thermometer word, failing on a bubble."""
    fine = bin(word).count("1")
    if word != (1 << fine) - 1:
        raise ValueError(f"f = {word:031b} is not a thermometer code")
    return fine


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    """Compile the testbench once and return a runner of stimulus lines."""
    folder = tmp_path_factory.mktemp("rtl")
    print("compiling timbre_ctrl and its testbench in Icarus")
    image = compile_testbench([*SOURCES, TESTBENCH], folder / "timbre_ctrl_tb.vvp")
    runner = StimulusRunner(folder)

    def run(lines):
        text = [line if isinstance(line, str) else line.text() for line in lines]
        records = parse_results(runner(image, text, "reference cycles"))
        if len(records) != len(lines):
            raise RuntimeError(f"{len(records)} result lines for {len(lines)} stimulus lines")
        return records

    return run


class Plant:
    """Linear DCO, held dividers, detector and Gray front end, one reference cycle a step.

    Each range's period falls linearly with the coarse code, by a ratio of 2.0
    from code 0 to 63, with a fine code worth 1/10.03 of a coarse step and p a
    quarter of a fine code. The feedback divides by 16 or 12 as div_sel says.
    step is a relative change of the DCO's frequency from step_cycle on and
    ramp a relative change a cycle from ramp_cycle on, for lock loss and drift.
    """

    def __init__(self, mid_ghz=(3.1, 4.15, 5.57, 7.46), step=0.0, step_cycle=None, ramp=0.0,
                 ramp_cycle=0):
        self.mid_ghz = mid_ghz
        self.step = step
        self.step_cycle = step_cycle
        self.ramp = ramp
        self.ramp_cycle = ramp_cycle
        self.cycle = 0
        self.phase = 0.0
        self.base_count = 0
        self.early = 1

    def frequency_ghz(self, r, c, fine, p):
        effective = c + (fine - 16 + 0.29 * p) / 10.03
        frequency = self.mid_ghz[r] * 94.0 / (126.0 - effective)
        if self.step_cycle is not None and self.cycle >= self.step_cycle:
            frequency *= 1.0 + self.step
        if self.cycle >= self.ramp_cycle:
            frequency *= 1.0 + self.ramp * (self.cycle - self.ramp_cycle)
        return frequency

    def run(self, output, fine):
        """Run one reference cycle at the codes after the edge that opened it and the cycle's mean fine code.

        p follows the decision of the opening edge with no register. Return
        that decision and the Gray count at the closing edge.
        """
        early = self.early
        n = 16 if output.div_sel else 12
        if output.hold_n:
            p = int(output.track and not early)
            self.phase += self.frequency_ghz(output.r, output.c, fine, p) / REFERENCE_GHZ
        else:
            # Hold the prescaler and keep the count front end where it stopped
            self.base_count += int(self.phase // 4)
            self.phase = 0.0
        count = self.base_count + int(self.phase // 4)

        # Sample fb, held high, then high for the first half of every N DCO periods
        self.early = int(not output.hold_n or self.phase % n < n / 2)
        self.cycle += 1
        return early, binary_to_gray(count)


class Prescaler:
    """Prescaler edges at a fixed phase: count edges a reference cycle, N/4 unless given, from phase_ps on.

    measure_count, when given, is the count in the measurement states, where
    the DCO runs far from the target.
    """

    def __init__(self, phase_ps=100, count=None, measure_count=None):
        self.phase_ps = phase_ps
        self.count = count
        self.measure_count = measure_count

    def offsets(self, output):
        """Return the edge times of a running prescaler from the reference edge, for the codes after it."""
        count = self.count or (4 if output.div_sel else 3)
        if self.measure_count and output.state not in (State.HOLD, State.TRACK):
            count = self.measure_count
        return sorted(round(self.phase_ps + index * PERIOD_PS / count) % PERIOD_PS for index in range(count))


def mean_code(codes):
    """Return the time-weighted mean of a cycle's fine codes, given as (time from the reference edge, code)."""
    times = [time for time, _ in codes] + [PERIOD_PS]
    return sum(code * (end - start) for (start, code), end in zip(codes, times[1:])) / PERIOD_PS


class Session:
    """Drive the model cycle by cycle and keep the stimulus and the expected records.

    The reference domain runs in model/control.py and the prescaler domain in
    model/filter.py's Dither. The prescaler runs in a cycle whose opening edge
    leaves hold_n high, and each of its edges sees the word of that opening
    edge, since the edges fall after it. An edge before the line's drive time
    goes in the line before, and a reset at the drive time stops the rest.
    """

    def __init__(self, plant=None, seed=None, prescaler=None):
        self.control = Control()
        self.dither = Dither()
        self.plant = plant
        self.prescaler = prescaler or Prescaler()
        self.random = random.Random(seed)
        self.lines = []
        self.expected = Records()
        self.output = self.control.output()
        self.actions = []
        self.address = 0
        self.pending = []
        self.codes = [(0, self.dither.fine)]
        self.last_edge_ps = None

    def write(self, address, data):
        self.actions.append(("write", address, data))

    def read(self, address):
        self.actions.append(("read", address, None))

    def edge(self, line, time_ps, offset, word):
        """Clock the model's dither on one edge of the present word, and return its fine code."""
        previous = self.last_edge_ps
        if previous is not None and time_ps - previous < 2 * PULSE_PS:
            raise ValueError(f"prescaler edges {previous} and {time_ps} ps are closer than two pulses")
        within = time_ps % PERIOD_PS
        if any(abs(within - point) < GUARD_PS for point in (0, AFTER_PS, DRIVE_PS, BEFORE_PS, PERIOD_PS)):
            raise ValueError(f"prescaler edge at {within} ps from the reference edge meets a drive or a sample")
        self.last_edge_ps = time_ps
        take = self.dither.sync1 ^ self.dither.sync2
        fine = self.dither.edge(word.handover, word.base, word.fraction, word.clear)
        self.expected.edges.append(Edge(line=line, offset=offset, take=take, f=thermometer(fine)))
        return fine

    def cycle(self, rst_n=1, early=None, gray=None):
        """Run one cycle with queued bus actions and the plant's or the given decision and count."""
        control = self.control
        index = len(self.lines)
        start_ps = index * PERIOD_PS
        word = self.output

        # Run this cycle's edges after the drive time, unless the reset stops them
        offsets = []
        codes, self.codes = self.codes, None
        if not rst_n:
            self.pending = []
        for time in self.pending:
            codes.append((time, self.edge(index, start_ps + time, time - DRIVE_PS, word)))
            offsets.append(time - DRIVE_PS)
        self.pending = []

        if self.plant is not None:
            plant_early, plant_gray = self.plant.run(self.output, mean_code(codes))
            early = plant_early if early is None else early
            gray = plant_gray if gray is None else gray
        early = self.random.randint(0, 1) if early is None else early
        gray = 0 if gray is None else gray
        if not rst_n:
            control.reset()
            self.dither.reset()
        before_fine = self.dither.fine if not rst_n else [code for time, code in codes if time < BEFORE_PS][-1]
        before_p = control.p(early)

        # Drive one queued access on the bus
        line = Line(rst_n=rst_n, early=early, g=gray, address=self.address)
        address, before = self.address, None
        if self.actions:
            kind, address, data = self.actions.pop(0)
            if kind == "write":
                control.write(address, data)
                line = replace(line, address=address, write_enable=1, write_data=data)
            else:
                before = control.read(address)
                line = replace(line, address=address, read_enable=1)
        if before is None:
            before = control.peek(address)
        self.output = control.clock(early, gray, rst_n)

        # Run the next cycle's edges before this line's drive time ends
        after_fine = self.dither.fine
        self.codes = [(0, self.dither.fine)]
        if self.output.hold_n:
            for time in self.prescaler.offsets(self.output):
                if time >= DRIVE_PS:
                    self.pending.append(time)
                    continue
                fine = self.edge(index, start_ps + PERIOD_PS + time, PERIOD_PS - DRIVE_PS + time, self.output)
                offsets.append(PERIOD_PS - DRIVE_PS + time)
                self.codes.append((time, fine))
                if time < AFTER_PS:
                    after_fine = fine
        if len(offsets) > MAX_EDGES:
            raise ValueError(f"line {index} holds {len(offsets)} prescaler edges, more than {MAX_EDGES}")

        self.lines.append(replace(line, edges=tuple(offsets)))
        self.expected.append(self.record(before, address, early, before_fine, before_p, after_fine))
        return self.output

    def run(self, cycles, **inputs):
        for _ in range(cycles):
            self.cycle(**inputs)
        return self.output

    def until(self, condition, limit, **inputs):
        """Run until condition(output, control) holds, failing after limit cycles."""
        for _ in range(limit):
            self.cycle(**inputs)
            if condition(self.output, self.control):
                return len(self.lines) - 1
        raise AssertionError(f"condition not met within {limit} cycles")

    def record(self, before, address, early, before_fine, before_p, after_fine):
        control = self.control
        output = self.output
        request = control.drift_request()
        filter_output = control.filter.output
        after = {"read_data": control.peek(address), "r": output.r, "c": output.c, "f": thermometer(after_fine),
                 "p": control.p(early), "hold_n": output.hold_n, "div_sel": output.div_sel, "locked": output.locked,
                 "alarm": output.alarm, "count_step": output.count_step}
        probe = {"state": int(output.state), "integrator": filter_output.integrator, "gear": filter_output.gear,
                 "coarse_up": request.coarse_up, "coarse_down": request.coarse_down, "base": output.base,
                 "fraction": output.fraction, "clear": output.clear, "handover": output.handover}
        return {"before": {"read_data": before, "f": thermometer(before_fine), "p": before_p}, "after": after,
                "probe": probe}

    def start(self, reset_cycles=3):
        """Assert the reset, then release it through the synchroniser.

        The next cycle is the sequencer's first, in RESET, and a write in it lands.
        """
        self.run(reset_cycles, rst_n=0)
        self.run(RESET_CYCLES)
        return self

    def status(self):
        return self.control.peek(STATUS)


def compare(records, expected):
    """Fail at the first cycle or prescaler edge where the logic and the model differ."""
    assert len(records) == len(expected)
    for record, want in zip(records, expected):
        got = {"before": {name: record["before"][name] for name in want["before"]}, "after": record["after"],
               "probe": record["probe"]}
        if got != want:
            differing = {group: {name: (got[group][name], want[group][name])
                                 for name in want[group] if got[group][name] != want[group][name]}
                         for group in want if got[group] != want[group]}
            raise AssertionError(f"cycle {record['cycle']}: logic and model differ (logic, model): {differing}")
    for got, want in zip(records.edges, expected.edges):
        if got != want:
            raise AssertionError(f"prescaler edge in line {want.line} at {want.offset} ps: logic and model differ "
                                 f"(logic {got}, model {want})")
    if len(records.edges) != len(expected.edges):
        raise AssertionError(f"{len(records.edges)} prescaler edges in the logic, {len(expected.edges)} in the model")
    print(f"{len(records)} cycles and {len(records.edges)} prescaler edges match model/control.py and Dither")


def edge_time(edge):
    """Return an edge's time from the first line's reference edge."""
    return edge.line * PERIOD_PS + DRIVE_PS + edge.offset


def word_changes(records):
    """Return the times of the reference edges where the logic's toggle flips, from its reset value."""
    changes, previous = [], 0
    for index, record in enumerate(records):
        if record["probe"]["handover"] != previous:
            changes.append((index + 1) * PERIOD_PS)
        previous = record["probe"]["handover"]
    return changes


def check_takes(records, spacing_ps):
    """Check that the logic takes each word once, a prescaler period or more from every change.

    Return the number of takes and the smallest margins before and after them.
    """
    changes = word_changes(records) + [float("inf")]
    edges = [edge_time(edge) for edge in records.edges]
    takes = [edge_time(edge) for edge in records.edges if edge.take]
    before, after = float("inf"), float("inf")
    for time in takes:
        last = max((change for change in changes if change <= time), default=None)
        assert last is not None, f"a take at {time} ps with no word change before it"
        following = min(change for change in changes if change > time)
        before, after = min(before, time - last), min(after, following - time)
    assert before >= spacing_ps - 1, f"a word was taken {before} ps after it changed"
    assert after >= spacing_ps - 1, f"a word changed {after} ps after it was taken"

    # Take every word that the prescaler sees for two edges or more
    for change, following in zip(changes, changes[1:]):
        seen = sum(1 for time in edges if change < time < following)
        taken = sum(1 for time in takes if change < time < following)
        assert taken == (1 if seen >= 2 else 0), f"the word of {change} ps was taken {taken} times"
    return len(takes), before, after


def check_measurement_fine(records):
    """Check that f reads 16 in every cycle spent measuring, sampled before the closing edge.

    Return the number of cycles checked.
    """
    measuring = (State.SETTLE, State.GATE, State.PICK, State.SOLVE)
    checked = 0
    for previous, record in zip(records, records[1:]):
        if previous["probe"]["state"] in measuring:
            fine = record["before"]["f"]
            assert fine == thermometer(16), f"cycle {record['cycle']} measures at f = {fine:b}"
            checked += 1
    return checked


def states_of(records):
    """Return the sequence of states with the first cycle of each."""
    visits = []
    for record in records:
        state = record["probe"]["state"]
        if not visits or visits[-1][0] != state:
            visits.append((state, record["cycle"]))
    return visits


def first_cycle(records, condition):
    for record in records:
        if condition(record):
            return record["cycle"]
    raise AssertionError("condition never met")


# Tools


def test_lint_is_clean():
    print("linting timbre_ctrl with verilator -Wall")
    done = lint(SOURCES, "timbre_ctrl")
    assert done.returncode == 0, done.stderr
    assert "%Warning" not in done.stderr, done.stderr


def test_synthesis_is_clean(tmp_path):
    print("synthesising timbre_ctrl in yosys")
    done = synthesise(SOURCES, "timbre_ctrl", tmp_path)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr
    assert not re.search(r"^Warning:", done.stdout, re.MULTILINE), done.stdout[-3000:]
    assert "Build succeeded: 0 errors, 0 warnings" in done.stdout
    assert re.search(r"\$_DFF_NN0_", done.stdout), "the falling-edge sample of early is missing"


def test_parser_fails_on_unknown_bit():
    outputs = "0" * 16 + " 00 100000 " + "0" * 15 + "1" * 16 + " 0 0 1 0 0 0000"
    good = f"0 before {outputs} after {outputs} probe 0000 10000000000 00 0 0 1111110 000000 1 0"
    edge = "edge 0 600 1 " + "0" * 15 + "1" * 16
    records = parse_results(f"{edge}\n{good}")
    assert records[0]["after"]["c"] == 32 and records[0]["probe"]["base"] == -2
    assert records.edges == [Edge(line=0, offset=600, take=1, f=(1 << 16) - 1)]
    with pytest.raises(ValueError, match="unknown"):
        parse_results(good.replace(" 0 0 1 0 0 ", " x 0 1 0 0 ", 1))
    with pytest.raises(ValueError, match="unknown"):
        parse_results(good.replace("probe 0000", "probe 00z0"))
    with pytest.raises(ValueError, match="unknown"):
        parse_results(f"{edge.replace(' 1 0', ' x 0', 1)}\n{good}")
    with pytest.raises(ValueError, match="edge"):
        parse_results(f"{edge} 1\n{good}")
    with pytest.raises(ValueError, match="fields"):
        parse_results(good.rsplit(" ", 1)[0])
    with pytest.raises(ValueError, match="after"):
        parse_results(good.replace("after", "later"))
    with pytest.raises(ValueError):
        parse_results("")


def test_garbled_stimulus_fails(simulator):
    with pytest.raises(RuntimeError, match="fields"):
        simulator(["1 0 0 0 0 0 0"])
    with pytest.raises(RuntimeError, match="fields"):
        simulator(["1 0 0 0 0 0 0 2 100"])
    with pytest.raises(RuntimeError, match="out of range"):
        simulator(["1 0 16 0 0 0 0 0"])
    with pytest.raises(RuntimeError, match="out of range"):
        simulator(["1 0 0 0 1 70000 0 0"])
    with pytest.raises(RuntimeError, match="out of range"):
        simulator(["1 0 0 0 0 0 0 1 4000"])
    with pytest.raises(RuntimeError, match="out of range"):
        simulator(["1 0 0 0 0 0 0 2 1000 1300"])


def test_session_refuses_edges_at_a_drive_or_a_sample():
    for phase in (0, AFTER_PS + 2, DRIVE_PS - 3, BEFORE_PS):
        session = Session(seed=1, prescaler=Prescaler(phase_ps=phase)).start()
        with pytest.raises(ValueError, match="meets"):
            session.run(10)
    with pytest.raises(ValueError, match="closer"):
        Session(seed=1, prescaler=Prescaler(count=12)).start().run(10)


def test_comparison_fails_on_a_difference(simulator):
    session = Session(seed=5).start()
    session.run(20)
    records = simulator(session.lines)
    compare(records, session.expected)
    records[12]["after"]["c"] ^= 1
    with pytest.raises(AssertionError, match="cycle 12"):
        compare(records, session.expected)
    records[12]["after"]["c"] ^= 1
    records[12]["before"]["p"] ^= 1
    with pytest.raises(AssertionError, match="cycle 12"):
        compare(records, session.expected)
    records[12]["before"]["p"] ^= 1

    # A wrong fine code or a missing edge fails too
    assert len(records.edges) > 20
    kept = records.edges[5]
    records.edges[5] = replace(kept, f=kept.f >> 1)
    with pytest.raises(AssertionError, match="prescaler edge"):
        compare(records, session.expected)
    records.edges[5] = kept
    records.edges.pop()
    with pytest.raises(AssertionError, match="prescaler edges"):
        compare(records, session.expected)


# Model helpers


def test_manual_clamp_in_both_orders():
    assert clamp_manual(3, 40, 5) == (3, 32, 16)
    assert clamp_manual(3, 32, 17) == (3, 32, 16)
    assert clamp_manual(3, 32, 16) == (3, 32, 16)
    assert clamp_manual(3, 32, 10) == (3, 32, 10)
    assert clamp_manual(3, 31, 31) == (3, 31, 31)
    assert clamp_manual(2, 63, 31) == (2, 63, 31)


def test_fine_code_encoding():
    for fine in range(32):
        assert fine_from_thermometer(thermometer(fine)) == fine
    with pytest.raises(ValueError, match="thermometer"):
        fine_from_thermometer(0b1011)


def test_prescaler_edges_and_mean_code():
    @dataclass
    class Codes:
        div_sel: int = 1

    assert Prescaler().offsets(Codes()) == [100, 1100, 2100, 3100]
    assert Prescaler().offsets(Codes(div_sel=0)) == [100, 1433, 2767]
    assert Prescaler(phase_ps=3900).offsets(Codes()) == [900, 1900, 2900, 3900]
    assert Prescaler(count=8).offsets(Codes(div_sel=0))[:3] == [100, 600, 1100]
    assert mean_code([(0, 16), (1000, 18), (3000, 14)]) == pytest.approx((16 + 2 * 18 + 14) / 4)


def test_model_rejects_garbled_inputs():
    control = Control()
    with pytest.raises(ValueError, match="early"):
        control.clock(2, 0)
    with pytest.raises(ValueError, match="gray"):
        control.clock(0, 16)
    with pytest.raises(ValueError, match="address"):
        control.write(32, 0)
    with pytest.raises(ValueError, match="write_data"):
        control.write(CONTROL, 1 << 16)
    control.write(CONTROL, 0x13)
    with pytest.raises(ValueError, match="already holds"):
        control.read(STATUS)

    # Clamp a ki shift of 7 and flag it in the status
    control = Control()
    for _ in range(RESET_CYCLES):
        control.clock(0, 0)
    control.write(KI_SHIFTS, 7)
    control.clock(0, 0)
    control.clock(0, 0)
    assert control.registers.ki_shift == (6, 2, 4)
    assert control.peek(STATUS) >> 11 & 1

    # Refuse a hold too short for the preset to cross
    with pytest.raises(ValueError, match="hold"):
        Control(hold_cycles=PRESET_CYCLES)


def test_plant_counts_and_decides():
    plant = Plant(mid_ghz=(4.0, 4.0, 4.0, 4.0))

    @dataclass
    class Codes:
        r: int = 0
        c: int = 32
        track: int = 0
        hold_n: int = 1
        div_sel: int = 1

    # 4 GHz at coarse 32 gives 16 DCO periods and 4 prescaler edges a cycle
    assert plant.frequency_ghz(0, 32, 16, 0) == pytest.approx(4.0)
    assert plant.frequency_ghz(0, 63, 16, 0) == pytest.approx(4.0 * 94 / 63)
    grays = [plant.run(Codes(), 16)[1] for _ in range(4)]
    assert grays == [binary_to_gray(4), binary_to_gray(8), binary_to_gray(12), binary_to_gray(0)]

    # Held, fb stays high, so every decision is early
    held = Plant()
    assert all(held.run(Codes(hold_n=0), 16)[0] == 1 for _ in range(3))

    # A slow DCO is late after release, a fast one early
    slow, fast = Plant(mid_ghz=(3.9,) * 4), Plant(mid_ghz=(4.1,) * 4)
    decisions = [(slow.run(Codes(), 16)[0], fast.run(Codes(), 16)[0]) for _ in range(3)]
    assert decisions[1:] == [(0, 1), (0, 1)]

    # p follows a late decision in tracking only
    tracking = Plant(mid_ghz=(3.9,) * 4)
    tracking.early = 0
    tracking.run(Codes(track=1), 16)
    assert tracking.phase == pytest.approx(tracking.frequency_ghz(0, 32, 16, 1) / REFERENCE_GHZ)


# Reset and registers

LOCKED = 1 << 4
LOCK_LOST = 1 << 5
FINDER_ERROR = 1 << 6
COARSE_LIMIT = 1 << 7
ALARM = 1 << 8
ARMED = 1 << 9
RESET_OUTPUTS = {"r": 0, "c": 32, "f": (1 << 16) - 1, "p": 0, "hold_n": 0, "div_sel": 1, "locked": 0,
                 "alarm": 0, "count_step": 0}


def state_is(state):
    return lambda output, control: output.state == state


def test_reset_leaves_no_unknown_output(simulator):
    session = Session(plant=Plant(), seed=3)
    session.address = CONTROL

    # Hold the reset with the detector, the count and the bus moving
    generator = random.Random(3)
    for _ in range(6):
        session.write(CONTROL, generator.randrange(1 << 16))
        session.cycle(rst_n=0, gray=generator.randrange(16))
    session.run(RESET_CYCLES)

    # Assert it again in a gate and again in lock, mid-cycle
    session.run(300)
    session.run(2, rst_n=0)
    session.run(RESET_CYCLES)
    session.until(lambda output, control: output.locked and control.monitor.armed, limit=1800)
    session.run(70)
    locked_line = len(session.lines)
    session.run(3, rst_n=0)
    session.run(RESET_CYCLES + 40)

    # Every bit is known in every sample, or the parser fails
    records = simulator(session.lines)
    compare(records, session.expected)
    assert records[locked_line - 1]["after"]["locked"] == 1
    assert records[locked_line - 1]["after"]["hold_n"] == 1
    for line, record in zip(session.lines, records):
        if line.rst_n:
            continue
        for group in ("before", "after"):
            got = {name: record[group][name] for name in RESET_OUTPUTS}
            assert got == RESET_OUTPUTS, f"cycle {record['cycle']} {group} the edge: {got}"
            assert record[group]["read_data"] == 0x13


def test_register_reset_values(simulator):
    session = Session(seed=4).start()

    # Read the status in the sequencer's first cycle, then every address
    session.read(STATUS)
    for address in range(32):
        session.read(address)
    session.run(34)
    records = simulator(session.lines)
    compare(records, session.expected)

    first = len(session.lines) - 34
    assert records[first]["before"]["read_data"] == 0
    words = {address: records[first + 1 + address]["before"]["read_data"] for address in range(32)}
    expected = {CONTROL: 0x13, MANUAL: 0x1080, KI_SHIFTS: 0x162, KF: 0x24, GEAR0: 100, GEAR1: 200,
                THRESHOLDS: 0x1042, CODES: 0x1080, FINE_CODE: 16}
    for address in range(32):
        if address == STATUS:
            assert words[address] & ~0xF == 0 and words[address] & 0xF in (State.SETTLE, State.GATE)
            continue
        assert words[address] == expected.get(address, 0), f"address {address:#04x} reads {words[address]:#06x}"


def test_register_write_and_read_back(simulator):
    session = Session(seed=5).start()
    session.run(4)

    # Write every field with its spare bits set, then read it back
    writes = [(MANUAL, 0xE000 | 2 | 45 << 2 | 9 << 8, 2 | 45 << 2 | 9 << 8),
              (KI_SHIFTS, 0xFE00 | 6 | 2 << 3 | 5 << 6, 6 | 2 << 3 | 5 << 6),
              (KI_SHIFTS, 7 | 0 << 3 | 2 << 6, 6 | 2 << 3 | 4 << 6),
              (KF, 0 | 31 << 5 | 31 << 10, 2 | 13 << 5 | 31 << 10),
              (KF, 0x8000 | 14 | 1 << 5 | 17 << 10, 14 | 1 << 5 | 17 << 10),
              (GEAR0, 0xFFFF, 511),
              (GEAR1, 0xFE00, 0),
              (THRESHOLDS, 0xC000 | 15 | 3 << 4 | 63 << 8, 15 | 3 << 4 | 63 << 8),
              (THRESHOLDS, 0 | 0 << 4 | 7 << 8, 0 | 1 << 4 | 8 << 8)]

    # Clamp manual codes above range 3 coarse 32 fine 16
    for range_code, coarse, fine, kept in ((3, 40, 5, (3, 32, 16)), (3, 32, 17, (3, 32, 16)),
                                           (3, 32, 10, (3, 32, 10)), (3, 31, 31, (3, 31, 31)),
                                           (2, 63, 31, (2, 63, 31))):
        word = range_code | coarse << 2 | fine << 8
        writes.append((MANUAL, word, kept[0] | kept[1] << 2 | kept[2] << 8))

    # Write the unused addresses, which read 0
    writes += [(address, 0xFFFF, 0) for address in (0x07, 0x0E, 0x1F)]
    for address, word, _ in writes:
        session.write(address, word)
        session.read(address)

    # Write the read-only addresses, which the model ignores cycle by cycle
    for address in (STATUS, CODES, LAST_COUNT, ALARM_COUNT, FINE_CODE, GATE_COUNT):
        session.write(address, 0xFFFF)
        session.read(address)

    # Restart reads back for one cycle
    session.write(CONTROL, 0x17)
    session.read(CONTROL)
    session.read(CONTROL)
    start = len(session.lines)
    session.run(len(session.actions) + 3)
    records = simulator(session.lines)
    compare(records, session.expected)

    reads = [record["before"]["read_data"] for record, line in zip(records[start:], session.lines[start:])
             if line.read_enable]
    for index, (address, _, expected) in enumerate(writes):
        assert reads[index] == expected, f"address {address:#04x} reads {reads[index]:#06x}"
    assert reads[-2:] == [0x17, 0x13]


def test_read_strobe_clears_sticky_bits(simulator):
    plant = Plant()
    session = Session(plant=plant, seed=6).start()
    session.address = STATUS

    # Lock with auto relock off, then step the DCO by 2%
    session.write(CONTROL, 0x03)
    session.until(lambda output, control: control.monitor.armed, limit=2400)
    plant.step, plant.step_cycle = 0.02, plant.cycle + 10
    both = LOCK_LOST | ALARM
    session.until(lambda output, control: control.peek(STATUS) & both == both, limit=400)

    # Read another address, then the status three times
    session.read(ALARM_COUNT)
    session.read(STATUS)
    session.read(STATUS)
    session.read(STATUS)
    start = len(session.lines)
    session.run(4)
    records = simulator(session.lines)
    compare(records, session.expected)

    words = [record["before"]["read_data"] for record in records[start:start + 4]]
    assert abs(words[0] - 256) >= 2
    assert words[1] & both == both
    assert words[2] & both == 0 and words[3] & both == 0
    assert words[2] & ARMED and not words[2] & LOCKED


# Sequence

SEQUENCE = [State.RESET] + [State.SETTLE, State.GATE] * 4 + [State.PICK, State.SETTLE, State.GATE, State.SOLVE,
                                                             State.HOLD, State.TRACK]
GATE_STATE_CYCLES = 257
SOLVE_CYCLES = 35
RELEASE_EDGES = 2 + 5 * (SETTLE_CYCLES + GATE_STATE_CYCLES) + 1 + SOLVE_CYCLES + HOLD_CYCLES
LOCK_LIMIT = 2000


def first_high_line(lines):
    """Return the first line after the last reset, whose closing edge is the first to see rst_n high."""
    return max(index for index, line in enumerate(lines) if not line.rst_n) + 1


@pytest.mark.parametrize("n16", [1, 0])
def test_full_sequence_matches_model(simulator, n16):
    session = Session(plant=Plant(), seed=20 + n16).start()
    session.address = STATUS
    if not n16:
        session.write(CONTROL, 0x11)
    session.run(2400)
    records = simulator(session.lines)
    compare(records, session.expected)

    # Visit the states in order with the planned lengths, from the last entry to RESET
    start = first_high_line(session.lines)
    visits = states_of(records[start:])
    last_reset = max(index for index, (state, _) in enumerate(visits) if state == State.RESET)
    visits = visits[last_reset:]
    assert [state for state, _ in visits] == SEQUENCE
    lengths = [later - earlier for (_, earlier), (_, later) in zip(visits, visits[1:])]
    assert lengths[1:9] == [SETTLE_CYCLES, GATE_STATE_CYCLES] * 4
    assert lengths[9:14] == [1, SETTLE_CYCLES, GATE_STATE_CYCLES, SOLVE_CYCLES, HOLD_CYCLES]
    release = visits[-1][1]
    assert release - visits[1][1] == RELEASE_EDGES - 2
    if n16:
        assert release - start == RELEASE_EDGES
    print(f"N = {16 if n16 else 12}: release {release - start} edges after the first edge with rst_n high")

    # Measure the four mids, then the picked range's top, with the dividers running
    picked = 1 if n16 else 0
    gates = [cycle for state, cycle in visits if state == State.GATE]
    codes = [(records[cycle]["after"]["r"], records[cycle]["after"]["c"],
              fine_from_thermometer(records[cycle]["after"]["f"])) for cycle in gates]
    assert codes == [(0, 32, 16), (1, 32, 16), (2, 32, 16), (3, 32, 16), (picked, 63, 16)]
    hold = visits[-2][1]
    assert all(record["after"]["hold_n"] == 1 for record in records[visits[1][1]:hold])
    assert all(record["after"]["div_sel"] == n16 for record in records[visits[0][1]:])

    # Run the dividers while the preset crosses, hold at the solved code, then release on one edge
    finder = session.control.finder.output
    held = records[hold:release]
    assert [record["after"]["hold_n"] for record in held] == [1] * PRESET_CYCLES + [0] * (HOLD_CYCLES - PRESET_CYCLES)
    assert all((record["after"]["r"], record["after"]["c"]) == (picked, finder.coarse) for record in held)
    assert all(fine_from_thermometer(record["after"]["f"]) == finder.fine for record in held[PRESET_CYCLES:])
    assert 18 <= finder.coarse <= 52
    assert all(record["after"]["hold_n"] == 1 for record in records[release:])

    # Take no word before the preset, then the preset in the second cycle of HOLD with the dividers running
    takes = [edge for edge in records.edges if edge_time(edge) > start * PERIOD_PS and edge.take]
    assert (hold + 2) * PERIOD_PS < edge_time(takes[0]) < (hold + 3) * PERIOD_PS
    assert fine_from_thermometer(takes[0].f) == finder.fine
    assert edge_time(takes[1]) > release * PERIOD_PS
    count, before, after = check_takes(records, PERIOD_PS * 4 / (16 if n16 else 12))
    print(f"{count} words taken, {before:.0f} ps or more after a change and {after:.0f} ps or more before one")

    # Lock inside the budget and arm the monitor at the first lock
    locked = first_cycle(records, lambda record: record["after"]["locked"])
    armed = first_cycle(records, lambda record: record["before"]["read_data"] & ARMED)
    print(f"locked {locked - start} edges after the first edge with rst_n high")
    assert locked - start < LOCK_LIMIT
    assert armed == locked + 2
    assert records[-1]["after"]["locked"] == 1 and not records[-1]["after"]["alarm"]


def test_restart_and_change_of_n_mid_sequence(simulator):
    session = Session(plant=Plant(), seed=8).start()
    session.address = STATUS

    # Restart in the second gate
    session.run(400)
    session.write(CONTROL, 0x17)
    restart_line = len(session.lines)

    # Change N in the fifth measurement, then again in lock
    session.until(lambda output, control: output.state == State.GATE and output.c == 63, limit=1400)
    session.write(CONTROL, 0x11)
    n12_line = len(session.lines)
    session.until(lambda output, control: control.monitor.armed, limit=2400)
    session.run(20)
    session.write(CONTROL, 0x13)
    n16_line = len(session.lines)
    session.until(lambda output, control: not control.monitor.armed, limit=4)
    session.until(lambda output, control: control.monitor.armed, limit=2400)
    session.run(10)
    records = simulator(session.lines)
    compare(records, session.expected)

    # The restart bit is seen one edge after the write, and measuring starts again at range 0
    after = [record["after"] for record in records]
    assert after[restart_line]["hold_n"] == 1
    assert records[restart_line + 1]["probe"]["state"] == State.RESET and after[restart_line + 1]["hold_n"] == 0
    assert records[restart_line + 2]["probe"]["state"] == State.SETTLE
    assert (after[restart_line + 2]["r"], after[restart_line + 2]["c"]) == (0, 32)

    # div_sel follows N on the edge that lowers hold_n
    for line, n16 in ((n12_line, 0), (n16_line, 1)):
        assert (after[line]["div_sel"], after[line]["hold_n"]) == (1 - n16, 1)
        assert (after[line + 1]["div_sel"], after[line + 1]["hold_n"]) == (n16, 0)
        assert records[line + 1]["probe"]["state"] == State.RESET

    # Measure at fine code 16 after each restart, however the last tracking word stood
    check_measurement_fine(records)

    # A change of N disarms the monitor, which arms again at the next lock
    assert records[n16_line - 1]["before"]["read_data"] & ARMED
    assert not records[n16_line + 2]["before"]["read_data"] & ARMED
    assert records[-1]["before"]["read_data"] & ARMED and after[-1]["locked"]


@pytest.mark.parametrize("case, mid_ghz", [("no count at the pick", (0.9, 0.9, 0.9, 0.9)),
                                           ("too slow", (1.0, 1.34, 1.8, 2.4)),
                                           ("too fast", (6.5, 6.8, 7.1, 7.4))])
def test_error_state(simulator, case, mid_ghz):
    session = Session(plant=Plant(mid_ghz=mid_ghz), seed=9).start()
    session.address = STATUS
    session.until(state_is(State.ERROR), limit=1400)
    error_line = len(session.lines) - 1
    session.run(300)

    # Restart, measure again and fail again
    session.write(CONTROL, 0x17)
    session.until(state_is(State.SETTLE), limit=10)
    session.until(state_is(State.ERROR), limit=1400)
    session.run(20)
    records = simulator(session.lines)
    compare(records, session.expected)

    # Park at the safe code with the dividers held and the filter loaded
    parked = [record for record in records[error_line:] if record["probe"]["state"] == State.ERROR]
    assert len(parked) > 300
    for record in parked:
        after = record["after"]
        assert (after["r"], after["c"], after["f"], after["p"], after["hold_n"], after["locked"]) == \
            (0, 32, (1 << 16) - 1, 0, 0, 0)
        assert record["probe"]["integrator"] == 16 * 64
    assert records[error_line + 2]["before"]["read_data"] & FINDER_ERROR
    print(f"{case}: error state entered at cycle {error_line}")


def test_enable_low_parks_the_sequence(simulator):
    session = Session(plant=Plant(), seed=10).start()
    session.run(300)
    session.write(CONTROL, 0x12)
    off_line = len(session.lines)
    session.run(100)
    session.write(CONTROL, 0x13)
    on_line = len(session.lines)
    session.run(20)
    records = simulator(session.lines)
    compare(records, session.expected)

    parked = records[off_line + 1:on_line + 1]
    assert all(record["probe"]["state"] == State.RESET for record in parked)
    assert all({name: record["after"][name] for name in ("r", "c", "f", "hold_n")} ==
               {"r": 0, "c": 32, "f": (1 << 16) - 1, "hold_n": 0} for record in parked)
    assert records[on_line + 1]["probe"]["state"] == State.SETTLE


@pytest.mark.parametrize("written, held", [((2, 40, 7), (2, 40, 7)), ((3, 50, 20), (3, 32, 16))])
def test_manual_hold_and_release(simulator, written, held):
    session = Session(plant=Plant(), seed=11).start()
    session.run(50)
    session.write(MANUAL, written[0] | written[1] << 2 | written[2] << 8)
    session.write(CONTROL, 0x1B)
    session.until(state_is(State.TRACK), limit=20)
    session.run(30)
    records = simulator(session.lines)
    compare(records, session.expected)

    # Run the dividers while the preset crosses, hold the manual codes, then release on one edge
    visits = states_of(records)
    assert [state for state, _ in visits[-3:]] == [State.RESET, State.HOLD, State.TRACK]
    hold, release = visits[-2][1], visits[-1][1]
    assert release - hold == HOLD_CYCLES
    assert records[hold - 1]["after"]["hold_n"] == 0
    for offset, record in enumerate(records[hold:release]):
        assert (record["after"]["r"], record["after"]["c"]) == held[:2]
        assert record["after"]["hold_n"] == int(offset < PRESET_CYCLES)
    assert all(fine_from_thermometer(record["after"]["f"]) == held[2]
               for record in records[hold + PRESET_CYCLES:release])
    assert records[release]["after"]["hold_n"] == 1


# Filter in manual mode


def manual_filter_run(simulator, gains, fine_preset, early_after_release, seed=12, coarse=40):
    """Release at manual codes, feed decisions, and return the records from the release on.

    The filter is checked against model/filter.py with the recentring that the
    drift tracker requested in the cycle before each update.
    """
    session = Session(seed=seed).start()
    session.write(KI_SHIFTS, gains.ki_shift[0] | gains.ki_shift[1] << 3 | gains.ki_shift[2] << 6)
    session.write(KF, gains.kf[0] | gains.kf[1] << 5 | gains.kf[2] << 10)
    session.write(GEAR0, gains.gear_length[0])
    session.write(GEAR1, gains.gear_length[1])
    session.write(MANUAL, 1 | coarse << 2 | fine_preset << 8)
    session.write(CONTROL, 0x1B)
    session.until(state_is(State.TRACK), limit=30)
    release = len(session.lines) - 1
    for bit in early_after_release:
        session.cycle(early=bit, gray=0)
    records = simulator(session.lines)
    compare(records, session.expected)

    loop_filter = LoopFilter(gains, fine_preset)
    mismatches = []
    for index, (line, record) in enumerate(zip(session.lines[release + 1:], records[release + 1:])):
        previous = records[release + index]["probe"]
        model = loop_filter.clock(line.early, previous["coarse_down"] - previous["coarse_up"])
        probe = record["probe"]
        logic = (record["before"]["p"], probe["gear"], probe["integrator"], probe["base"], probe["fraction"],
                 probe["clear"])
        want = (int(not line.early), model.gear, model.integrator, model.base, model.fraction, model.clear)
        if logic != want:
            mismatches.append((index, logic, want))
    assert not mismatches, f"{len(mismatches)} cycles differ from model/filter.py, first {mismatches[0]}"
    print(f"{len(early_after_release)} updates match model/filter.py")
    return records[release + 1:]


def random_decisions(count, seed):
    generator = random.Random(seed)
    return [generator.randint(0, 1) for _ in range(count)]


def test_hand_worked_cycles(simulator):
    gains = Gains(ki_shift=(1, 3, 4), gear_length=(2, 2), kf=(2, 1, 0))

    # Late, early, late, late, early, early: gears 0, 0, 1, 1, 2, 2
    after = manual_filter_run(simulator, gains, 20, [0, 1, 0, 0, 1, 1, 0])[:6]
    assert [record["probe"]["integrator"] for record in after] == [1312, 1280, 1288, 1296, 1292, 1288]
    assert [record["probe"]["base"] for record in after] == [22, 18, 21, 21, 20, 20]
    assert [record["probe"]["fraction"] for record in after] == [32, 0, 8, 16, 12, 8]
    assert [record["before"]["p"] for record in after] == [1, 0, 1, 1, 0, 0]
    assert [record["probe"]["gear"] for record in after] == [0, 0, 1, 1, 2, 2]


def test_filter_matches_model_with_default_gains(simulator):
    manual_filter_run(simulator, Gains(), 16, random_decisions(700, seed=1))


def test_filter_matches_model_at_the_limits(simulator):
    gains = Gains(ki_shift=(1, 2, 6), gear_length=(40, 25), kf=(14, 5, 1))

    # Pin the integrator at a rail where the drift tracker is blocked, then dither
    high_first = [0] * 60 + [1] * 120 + random_decisions(200, seed=7)
    low_first = [1 - bit for bit in high_first[:180]] + high_first[180:]
    after = manual_filter_run(simulator, gains, 30, high_first, coarse=63)
    assert max(record["probe"]["integrator"] for record in after) == 2047
    after = manual_filter_run(simulator, gains, 1, low_first, coarse=0)
    assert min(record["probe"]["integrator"] for record in after) == 0

    # Recentre the same run away from the coarse limits
    after = manual_filter_run(simulator, gains, 30, high_first, coarse=40)
    assert sum(record["probe"]["coarse_up"] for record in after) >= 1


def test_filter_matches_model_from_both_ends(simulator):
    for preset, seed in ((0, 3), (31, 4)):
        gains = Gains(ki_shift=(1, 3, 4), gear_length=(0, 511), kf=(2, 2, 0))
        manual_filter_run(simulator, gains, preset, random_decisions(600, seed=seed))


# Tracking


def test_drift_steps_the_coarse_code(simulator):
    for ramp in (2e-5, -2e-5):
        plant = Plant()
        session = Session(plant=plant, seed=13).start()
        session.until(lambda output, control: control.monitor.armed, limit=2400)
        plant.ramp, plant.ramp_cycle = ramp, plant.cycle
        session.run(2500)
        records = simulator(session.lines)
        compare(records, session.expected)

        # Step the coarse code against the ramp with the integrator recentred on the same edge
        steps = [(previous, record) for previous, record in zip(records, records[1:])
                 if record["after"]["c"] != previous["after"]["c"] and record["probe"]["state"] == State.TRACK
                 and previous["probe"]["state"] == State.TRACK]
        assert len(steps) >= 2, f"ramp {ramp}: {len(steps)} coarse steps"
        for previous, record in steps:
            step = record["after"]["c"] - previous["after"]["c"]
            assert step == (-1 if ramp > 0 else 1)
            assert previous["probe"]["coarse_up" if step > 0 else "coarse_down"] == 1
            moved = record["probe"]["integrator"] - previous["probe"]["integrator"]
            assert abs(moved + 640 * step) <= 64, f"integrator moved {moved} with coarse step {step}"
        assert all(record["probe"]["state"] == State.TRACK for record in records[steps[0][1]["cycle"]:])
        print(f"ramp {ramp}: {len(steps)} coarse steps in lock")


# The ramp of 4e-5 a cycle at coarse 0 outruns the integrator's slew with the
# final Ki of 1/32, about 2.5e-5 a cycle there, and the loop slips cycles
# instead of reaching the limit. It stays as a listed miss beside a ramp the
# loop can follow.
SLEW_MISS = pytest.mark.xfail(strict=True, reason="ramp beyond the slew of Ki 1/32 at coarse 0")


@pytest.mark.parametrize("coarse, ramp", [(63, -4e-5), pytest.param(0, 4e-5, marks=SLEW_MISS), (0, 2e-5)])
def test_drift_blocked_at_the_coarse_limits(simulator, coarse, ramp):
    # Put the target at the limit code of range 0
    mid = 4.0 * (126.0 - coarse) / 94.0
    plant = Plant(mid_ghz=(mid, mid, mid, mid))
    session = Session(plant=plant, seed=14).start()
    session.address = STATUS
    session.write(MANUAL, 0 | coarse << 2 | 16 << 8)
    session.write(CONTROL, 0x0B)
    session.until(lambda output, control: control.monitor.armed, limit=800)
    plant.ramp, plant.ramp_cycle = ramp, plant.cycle
    session.until(lambda output, control: control.drift.limit, limit=2000)
    session.run(20)
    records = simulator(session.lines)
    compare(records, session.expected)

    assert all(record["after"]["c"] == coarse for record in records if record["probe"]["state"] == State.TRACK)
    assert records[-1]["before"]["read_data"] & COARSE_LIMIT


@pytest.mark.parametrize("auto_relock", [1, 0])
def test_loss_of_lock(simulator, auto_relock):
    plant = Plant()
    session = Session(plant=plant, seed=15).start()
    session.address = STATUS
    session.write(CONTROL, 0x03 | auto_relock << 4)
    session.until(lambda output, control: control.monitor.armed, limit=2400)
    armed_line = len(session.lines)
    plant.step, plant.step_cycle = 0.03, plant.cycle + 20
    session.until(lambda output, control: control.lock_detector.lost, limit=400)
    lost_line = len(session.lines)
    session.run(1700 if auto_relock else 300)
    records = simulator(session.lines)
    compare(records, session.expected)

    # The monitor stays armed through the loss, the restart and the second lock
    words = [record["before"]["read_data"] for record in records[armed_line + 1:]]
    assert all(word & ARMED for word in words)
    assert records[lost_line + 1]["before"]["read_data"] & LOCK_LOST
    visits = [state for state, _ in states_of(records[lost_line - 1:])]
    if auto_relock:
        assert visits[:3] == [State.TRACK, State.RESET, State.SETTLE] and visits[-1] == State.TRACK
        assert records[-1]["after"]["locked"] == 1
        assert check_measurement_fine(records[lost_line - 1:]) > 1000
    else:
        assert visits == [State.TRACK]


def test_random_bus_and_inputs(simulator):
    generator = random.Random(16)
    session = Session(seed=16).start()
    count = 0
    for _ in range(4000):
        # Access the bus in one cycle of four, the control word rarely
        if generator.random() < 0.25:
            address = generator.choice([MANUAL, KI_SHIFTS, KF, GEAR0, GEAR1, THRESHOLDS, STATUS, CODES,
                                        LAST_COUNT, ALARM_COUNT, FINE_CODE, GATE_COUNT, 0x07, 0x1F]
                                       + [CONTROL] * (generator.random() < 0.05))
            data = generator.randrange(1 << 16)
            if generator.random() < 0.5:
                session.write(address, data)
            else:
                session.read(address)
        count = (count + generator.choice((3, 4, 4, 5))) % 16
        session.cycle(rst_n=int(generator.random() > 0.002), gray=binary_to_gray(count))
    records = simulator(session.lines)
    compare(records, session.expected)
    assert len({record["probe"]["state"] for record in records}) >= 3


# Prescaler domain


def sweep_phases(n, count=16):
    """Return prescaler phases spread over the reference period whose edges miss the drive and sample times."""
    phases = []
    for index in range(count * 2):
        phase = 37 + index * PERIOD_PS // (count * 2)
        edges = Prescaler(phase).offsets(SimpleNamespace(div_sel=int(n == 16), state=State.TRACK))
        if all(abs(edge - point) >= GUARD_PS for edge in edges for point in (0, AFTER_PS, DRIVE_PS, BEFORE_PS)):
            phases.append(phase)
    return phases[::2][:count]


def manual_track_session(phase, n16, preset=(1, 40, 23), seed=30):
    """Hold at manual codes and track random decisions, restart from tracking, and track again."""
    control = 0x0B if n16 else 0x09
    session = Session(seed=seed, prescaler=Prescaler(phase)).start()
    session.write(MANUAL, preset[0] | preset[1] << 2 | preset[2] << 8)
    session.write(CONTROL, control)
    session.until(state_is(State.TRACK), limit=30)
    session.run(40)
    session.write(CONTROL, control | 0x04)
    session.until(state_is(State.RESET), limit=4)
    session.until(state_is(State.TRACK), limit=30)
    session.run(30)
    return session


@pytest.mark.parametrize("n16", [1, 0])
def test_word_is_never_read_while_it_changes(simulator, n16):
    n = 16 if n16 else 12
    spacing = PERIOD_PS * 4 / n
    phases = sweep_phases(n)
    assert len(phases) >= 12
    print(f"N = {n}: {len(phases)} prescaler phases from {phases[0]} to {phases[-1]} ps after the reference edge")
    margins = []
    for phase in phases:
        session = manual_track_session(phase, n16)
        records = simulator(session.lines)
        compare(records, session.expected)
        count, before, after = check_takes(records, spacing)
        assert count >= 70
        margins.append((before, after))
    print(f"N = {n}: every take {min(m[0] for m in margins):.0f} ps or more after its word changed and "
          f"{min(m[1] for m in margins):.0f} ps or more before the next change, prescaler period {spacing:.0f} ps")


@pytest.mark.parametrize("n16, phase", [(1, 100), (0, 100), (1, 3637), (0, 3237)])
def test_preset_crosses_before_the_hold(simulator, n16, phase):
    preset = 25
    session = manual_track_session(phase, n16, preset=(2, 40, preset))
    records = simulator(session.lines)
    compare(records, session.expected)

    # Find both holds, each entered from RESET in manual mode, the second after tracking
    visits = states_of(records)
    holds = [(cycle, later) for (state, cycle), (_, later) in zip(visits, visits[1:]) if state == State.HOLD]
    assert len(holds) == 2
    for hold, release in holds:
        # The entry edge loads the measurement word, the next edge the preset with a flip of the toggle
        entry, loaded = records[hold]["probe"], records[hold + 1]["probe"]
        assert (entry["clear"], entry["base"], entry["fraction"]) == (1, 16, 0)
        assert (loaded["clear"], loaded["base"], loaded["fraction"]) == (1, preset, 0)
        assert loaded["handover"] != entry["handover"]

        # One take in the cycle after it, before hold_n falls, and no edge while held
        window = [edge for edge in records.edges if (hold + 2) * PERIOD_PS < edge_time(edge) <= release * PERIOD_PS]
        takes = [edge for edge in window if edge.take]
        assert len(takes) == 1 and edge_time(takes[0]) < (hold + 3) * PERIOD_PS
        assert fine_from_thermometer(takes[0].f) == preset
        assert all(edge_time(edge) < (hold + 3) * PERIOD_PS for edge in window)
        assert [record["after"]["hold_n"] for record in records[hold:release]] == [1, 1, 0, 0, 0, 0, 0, 0]
        assert all(fine_from_thermometer(record["after"]["f"]) == preset
                   for record in records[hold + PRESET_CYCLES:release])
    print(f"N = {16 if n16 else 12}, phase {phase} ps: preset {preset} crossed in both holds")


def test_fast_prescaler_while_measuring(simulator):
    # Ten prescaler edges a cycle while measuring, as a DCO at 10 GHz gives
    session = Session(plant=Plant(), seed=31, prescaler=Prescaler(phase_ps=150, measure_count=10)).start()
    session.until(state_is(State.TRACK), limit=1500)
    session.run(200)
    records = simulator(session.lines)
    compare(records, session.expected)

    # No word is taken and the fine code stays at 16 until HOLD
    hold = first_cycle(records, lambda record: record["probe"]["state"] == State.HOLD)
    measured = [edge for edge in records.edges if edge_time(edge) < (hold + 2) * PERIOD_PS]
    assert len(measured) > 10000
    assert not any(edge.take for edge in measured)
    assert all(edge.f == thermometer(16) for edge in measured)
    assert check_measurement_fine(records) > 1000
    print(f"{len(measured)} prescaler edges while measuring, none took a word")


def test_restart_from_tracking_measures_at_fine_16(simulator):
    # Track away from 16, then restart; the edge that leaves tracking keeps the word
    plant = Plant(mid_ghz=(3.02, 4.05, 5.45, 7.3))
    session = Session(plant=plant, seed=32).start()
    session.until(lambda output, control: control.monitor.armed, limit=2400)
    session.run(5)
    session.write(CONTROL, 0x17)
    leave = session.until(state_is(State.RESET), limit=4)
    session.until(state_is(State.TRACK), limit=1500)
    records = simulator(session.lines)
    compare(records, session.expected)

    tracked = records[leave - 1]["probe"]
    assert tracked["clear"] == 0 and tracked["base"] != 16
    assert records[leave]["probe"]["handover"] == tracked["handover"]
    assert records[leave]["probe"]["base"] == tracked["base"]
    assert records[leave + 1]["probe"]["clear"] == 1
    assert check_measurement_fine(records[leave:]) > 1000
