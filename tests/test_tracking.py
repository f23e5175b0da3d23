"""Tracking logic tests"""

import random
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from logic_tools import StimulusRunner, compile_testbench, lint, synthesise  # noqa: E402
from model.drift import Drift  # noqa: E402
from model.filter import Dither, Gains, LoopFilter  # noqa: E402
from model.lockdet import LockDetector, window_target  # noqa: E402
from model.monitor import Monitor  # noqa: E402

RTL = ROOT / "rtl"
TESTBENCHES = ROOT / "tests" / "rtl"
MODULES = ("timbre_pi", "timbre_dither", "timbre_drift", "timbre_lockdet", "timbre_monitor")
GAIN_INPUTS = ("ki_shift0", "ki_shift1", "ki_shift2", "kf0", "kf1", "kf2", "gear0_cycles", "gear1_cycles")
RESET_ROWS = 2
WINDOW = 64

# Seven-bit two's complement outputs
SIGNED = ("base", "held_base")


@dataclass(frozen=True)
class Bench:
    """One Icarus testbench: its modules, stimulus columns, result columns and input defaults."""

    name: str
    modules: tuple
    inputs: tuple
    outputs: tuple
    defaults: dict

    def row(self, **values):
        """Return one stimulus row, the defaults changed by values."""
        unknown = set(values) - set(self.inputs)
        if unknown:
            raise KeyError(f"{self.name} has no input {sorted(unknown)}")
        return {**self.defaults, **values}

    def reset(self, **values):
        return [self.row(reset_n=0, **values) for _ in range(RESET_ROWS)]


def gain_values(gains):
    return dict(zip(GAIN_INPUTS, (*gains.ki_shift, *gains.kf, *gains.gear_length)))


# Gains the hand-worked cases assume: gear 0 steps 32 with kf 2
WORKED_GAINS = Gains(ki_shift=(1, 4, 5), gear_length=(100, 200), kf=(2, 1, 0))


WORD = ("base", "fraction", "clear", "handover", "base_code")
PI = Bench("tracking_pi_tb", ("timbre_pi",),
           ("reset_n", "load", "track", "hold_word", "early", "recentre_up", "recentre_down", "fine_preset")
           + GAIN_INPUTS,
           WORD + ("fine_integer", "gear", "integrator"),
           {"reset_n": 1, "load": 0, "track": 1, "hold_word": 0, "early": 0, "recentre_up": 0, "recentre_down": 0,
            "fine_preset": 16, **gain_values(WORKED_GAINS)})
DITHER = Bench("tracking_dither_tb", ("timbre_dither",),
               ("reset_n", "handover", "base", "fraction", "clear"),
               ("f", "take", "sync1", "sync2", "held_base", "held_fraction", "accumulator"),
               {"reset_n": 1, "handover": 0, "base": 16, "fraction": 0, "clear": 1})
DRIFT = Bench("tracking_drift_tb", ("timbre_drift",),
              ("reset_n", "enable", "clear", "fine_integer", "coarse"),
              ("coarse_up", "coarse_down", "limit"),
              {"reset_n": 1, "enable": 1, "clear": 0, "fine_integer": 16, "coarse": 32})
RECENTRE = Bench("tracking_recentre_tb", ("timbre_pi", "timbre_drift"),
                 ("reset_n", "load", "early", "fine_preset", "coarse_preset") + GAIN_INPUTS,
                 WORD + ("fine_integer", "gear", "integrator", "coarse", "coarse_up", "coarse_down", "limit"),
                 {"reset_n": 1, "load": 0, "early": 0, "fine_preset": 16, "coarse_preset": 32,
                  **gain_values(WORKED_GAINS)})
LOCKDET = Bench("tracking_lockdet_tb", ("timbre_lockdet",),
                ("reset_n", "enable", "clear", "n16", "early", "fine_integer", "ki_shift", "window_done",
                 "window_count", "lock_span", "run_limit"),
                ("locked", "lost"),
                {"reset_n": 1, "enable": 1, "clear": 0, "n16": 1, "early": 0, "fine_integer": 16,
                 "ki_shift": 4, "window_done": 0, "window_count": 0, "lock_span": 4, "run_limit": 16})
MONITOR = Bench("tracking_monitor_tb", ("timbre_monitor",),
                ("reset_n", "arm", "disarm", "n16", "threshold", "window_done", "window_count", "clear_alarm"),
                ("armed", "alarm", "last_count", "alarm_count"),
                {"reset_n": 1, "arm": 0, "disarm": 0, "n16": 1, "threshold": 2, "window_done": 0,
                 "window_count": 0, "clear_alarm": 0})


def fine_from_thermometer(word):
    """Return the fine code of a thermometer word, failing on a bubble."""
    fine = bin(word).count("1")
    if word != (1 << fine) - 1:
        raise ValueError(f"f = {word:031b} is not a thermometer code")
    return fine


def parse_results(text, bench, cycles):
    """Return one dictionary of integers a cycle, failing on any unknown bit or missing line."""
    records = []
    for number, line in enumerate(text.splitlines()):
        words = line.split()
        if len(words) != len(bench.outputs) + 1:
            raise ValueError(f"result line {number + 1} has {len(words)} fields: {line!r}")
        if words[0] != str(number):
            raise ValueError(f"result line {number + 1} is numbered {words[0]}")
        record = {}
        for name, word in zip(bench.outputs, words[1:]):
            if not re.fullmatch(r"[01]+", word):
                raise ValueError(f"cycle {number}: {name} is unknown ({word})")
            record[name] = int(word, 2)
            if name in SIGNED and record[name] >= 64:
                record[name] -= 128
        if "f" in record:
            record["fine"] = fine_from_thermometer(record.pop("f"))
        records.append(record)
    if len(records) != cycles:
        raise ValueError(f"{len(records)} result lines for {cycles} stimulus lines")
    return records


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    """Compile each testbench once and return a runner."""
    folder = tmp_path_factory.mktemp("tracking")
    images = {}
    runner = StimulusRunner(folder)

    def run(bench, rows):
        if bench.name not in images:
            sources = [RTL / f"{module}.sv" for module in bench.modules] + [TESTBENCHES / f"{bench.name}.sv"]
            print(f"compiling {bench.name} in Icarus")
            images[bench.name] = compile_testbench(sources, folder / f"{bench.name}.vvp")
        lines = [" ".join(str(row[name]) for name in bench.inputs) for row in rows]
        return parse_results(runner(images[bench.name], lines, f"cycles of {bench.name}"), bench, len(rows))

    return run


# Python models replayed as the testbenches drive the logic

def replay(rows, make, step, observe):
    """Return the model's outputs of each cycle as the testbench records them.

    Row k is driven just after edge k and taken by edge k + 1. A reset acts at
    once within its own row, and an edge that sees reset only resets.
    """
    if rows[0]["reset_n"]:
        raise ValueError("the first row must reset")
    expected = []
    state = None
    previous = None
    for row in rows:
        if previous is not None and previous["reset_n"]:
            step(state, previous)
        if not row["reset_n"]:
            state = make()
        expected.append(observe(state, row))
        previous = row
    return expected


def gains_of(rows):
    """Return the gains of a run, which must not change within it."""
    values = {tuple(row[name] for name in GAIN_INPUTS) for row in rows}
    if len(values) != 1:
        raise ValueError("the gains change within the run")
    shifts0, shifts1, shifts2, kf0, kf1, kf2, gear0, gear1 = values.pop()
    return Gains(ki_shift=(shifts0, shifts1, shifts2), gear_length=(gear0, gear1), kf=(kf0, kf1, kf2))


def filter_view(loop_filter):
    output = loop_filter.output
    return {"base": output.base, "fraction": output.fraction, "clear": output.clear, "handover": output.handover,
            "base_code": output.base_code, "fine_integer": output.integrator >> 6, "gear": output.gear,
            "integrator": output.integrator}


def pi_model(rows):
    gains = gains_of(rows)

    def step(loop_filter, row):
        if row["load"]:
            loop_filter.release(row["fine_preset"])
        elif row["track"]:
            loop_filter.clock(row["early"], row["recentre_up"] - row["recentre_down"], hold_word=row["hold_word"])

    return replay(rows, lambda: LoopFilter(gains, 16), step, lambda loop_filter, row: filter_view(loop_filter))


def dither_model(rows):
    def step(dither, row):
        base = row["base"] - 128 if row["base"] >= 64 else row["base"]
        dither.edge(row["handover"], base, row["fraction"], row["clear"])

    def observe(dither, row):
        return {"fine": dither.fine, "take": dither.sync1 ^ dither.sync2, "sync1": dither.sync1,
                "sync2": dither.sync2, "held_base": dither.base, "held_fraction": dither.fraction,
                "accumulator": dither.accumulator}

    return replay(rows, Dither, step, observe)


def drift_model(rows):
    def step(drift, row):
        drift.clock(row["enable"], row["clear"], row["fine_integer"], row["coarse"])

    def observe(drift, row):
        output = drift.outputs(row["enable"], row["fine_integer"], row["coarse"])
        return {"coarse_up": output.coarse_up, "coarse_down": output.coarse_down, "limit": output.limit}

    return replay(rows, Drift, step, observe)


class Chain:
    """timbre_pi and timbre_drift with the coarse register of timbre_seq, as tracking_recentre_tb wires them."""

    def __init__(self, gains):
        self.filter = LoopFilter(gains, 16)
        self.drift = Drift()
        self.coarse = 32

    def clock(self, row):
        tracking = not row["load"]
        applied = self.drift.clock(tracking, row["load"], self.filter.integrator >> 6, self.coarse)
        if row["load"]:
            self.filter.release(row["fine_preset"])
            self.coarse = row["coarse_preset"]
        else:
            self.filter.clock(row["early"], applied.recentre)
            self.coarse += applied.coarse_step

    def view(self, row):
        requests = self.drift.outputs(not row["load"], self.filter.integrator >> 6, self.coarse)
        return {**filter_view(self.filter), "coarse": self.coarse, "coarse_up": requests.coarse_up,
                "coarse_down": requests.coarse_down, "limit": requests.limit}


def recentre_model(rows):
    gains = gains_of(rows)
    return replay(rows, lambda: Chain(gains), Chain.clock, Chain.view)


def lockdet_inputs(row):
    return {name: row[name] for name in LOCKDET.inputs if name != "reset_n"}


def lockdet_model(rows):
    def step(detector, row):
        detector.clock(**lockdet_inputs(row))

    return replay(rows, LockDetector, step, lambda detector, row: {"locked": detector.locked, "lost": detector.lost})


def monitor_model(rows):
    def step(monitor, row):
        monitor.clock(**{name: row[name] for name in MONITOR.inputs if name != "reset_n"})

    def observe(monitor, row):
        return vars(monitor.output())

    return replay(rows, Monitor, step, observe)


def compare(records, expected, label):
    """Fail on the first cycle where the logic and the model differ."""
    assert len(records) == len(expected), f"{label}: {len(records)} cycles against {len(expected)}"
    mismatches = [(cycle, logic, model) for cycle, (logic, model) in enumerate(zip(records, expected))
                  if logic != model]
    print(f"{label}: compared {len(records)} cycles, {len(mismatches)} differ")
    if mismatches:
        cycle, logic, model = mismatches[0]
        pytest.fail(f"{label}: {len(mismatches)} cycles differ, first at cycle {cycle}: "
                    f"logic {logic}, model {model}")


def run_both(simulate, bench, rows, model):
    records = simulate(bench, rows)
    expected = model(rows)
    compare(records, expected, bench.name)
    return records


def column(records, name, start=RESET_ROWS):
    """Return one output over the cycles after the reset rows."""
    return [record[name] for record in records[start:]]


# Stimulus: fixed-seed random runs

def pi_random_rows(seed, cycles, gains):
    generator = random.Random(seed)
    rows = PI.reset(**gain_values(gains))
    rows.append(PI.row(load=1, track=0, fine_preset=generator.randint(0, 31), **gain_values(gains)))
    bias = 0.5
    for _ in range(cycles):
        if generator.random() < 0.02:
            bias = generator.choice((0.5, 0.5, 0.1, 0.9, 0.0, 1.0))
        recentre = generator.random()
        values = {"early": int(generator.random() < bias), "track": int(generator.random() < 0.97),
                  "hold_word": int(generator.random() < 0.03),
                  "recentre_up": int(recentre < 0.04 or recentre > 0.995),
                  "recentre_down": int(0.04 <= recentre < 0.08 or recentre > 0.995)}
        if generator.random() < 0.005:
            values.update(load=1, fine_preset=generator.randint(0, 31))
        if generator.random() < 0.001:
            values.update(reset_n=0)
        rows.append(PI.row(**values, **gain_values(gains)))
    return rows


def drift_random_rows(seed, cycles):
    generator = random.Random(seed)
    rows = DRIFT.reset()
    for _ in range(cycles):
        integer = generator.choice((0, 1, 3, 4, 5, 26, 27, 28, 30, 31, generator.randint(0, 31)))
        coarse = generator.choice((0, 1, 62, 63, generator.randint(0, 63)))
        rows.append(DRIFT.row(enable=int(generator.random() < 0.9), clear=int(generator.random() < 0.05),
                              fine_integer=integer, coarse=coarse,
                              reset_n=int(generator.random() > 0.002)))
    return rows


def recentre_random_rows(seed, cycles, gains):
    generator = random.Random(seed)
    rows = RECENTRE.reset(**gain_values(gains))
    bias = 0.5
    for cycle in range(cycles):
        values = {}
        if cycle % 400 == 0:
            values.update(load=1, fine_preset=generator.randint(0, 31),
                          coarse_preset=generator.choice((0, 1, 2, 32, 61, 62, 63, generator.randint(0, 63))))
        if generator.random() < 0.02:
            bias = generator.choice((0.5, 0.2, 0.8, 0.05, 0.95))
        rows.append(RECENTRE.row(early=int(generator.random() < bias), **values, **gain_values(gains)))
    return rows


def window_offset(generator):
    """Return a window count's difference from 16 N, mostly 0 or 1 each way, sometimes 2, 3 or far off."""
    choice = generator.random()
    if choice < 0.4:
        return 0
    if choice < 0.7:
        return generator.choice((-1, 1))
    if choice < 0.85:
        return generator.choice((-2, 2))
    if choice < 0.95:
        return generator.choice((-3, 3))
    return generator.randint(-150, 150)


def lockdet_random_rows(seed, cycles):
    """Return a loop that is calm in most windows and breaks one rule in the others."""
    generator = random.Random(seed)
    rows = LOCKDET.reset()
    settings = dict(n16=1, lock_span=4, run_limit=16, ki_shift=4)
    early, run_left, integer, centre = 0, 0, 16, 16
    while len(rows) < RESET_ROWS + cycles:

        # Change the settings now and then
        if generator.random() < 0.04:
            settings = dict(n16=generator.randint(0, 1), lock_span=generator.choice((4, 4, 4, 2, 7, 0)),
                            run_limit=generator.choice((16, 16, 16, 8, 40, 63)),
                            ki_shift=generator.choice((4, 4, 3, 5, 1)))

        # Plan the window: its length, count and disturbance
        length = WINDOW if generator.random() < 0.95 else generator.randint(20, 100)
        mode = generator.choice(("calm",) * 5 + ("near", "run", "pinned", "count", "count", "span"))
        offset = generator.choice((0, 0, 1, -1))
        if mode == "count":
            offset = generator.choice((2, -2, 3, -3, generator.randint(-150, 150)))
        special = generator.randint(0, length - 1)
        recentre_at = generator.randint(0, length - 1) if generator.random() < 0.3 else None
        upset_at = generator.randint(0, length - 1) if generator.random() < 0.02 else None
        pinned_left = 0

        for cycle in range(length):
            values = {}
            if cycle == upset_at:
                values[generator.choice(("clear", "enable", "reset_n"))] = int(generator.random() < 0.5)

            # Draw runs of equal decisions, short unless the window plans a long one
            if cycle == special and mode in ("near", "run"):
                early ^= 1
                limit = settings["run_limit"] if mode == "near" else 4 << settings["ki_shift"]
                run_left = limit + generator.randint(-2, 3)
            elif run_left == 0:
                early ^= 1
                run_left = generator.randint(1, 3) if generator.random() < 0.97 else generator.randint(4, 10)
            run_left -= 1

            # Walk the integer part, with recentrings, rail visits and wide walks
            if cycle == special and mode == "pinned":
                pinned_left = generator.randint(12, 20)
            if pinned_left:
                pinned_left -= 1
                fine_integer = generator.choice((0, 31)) if generator.random() < 0.02 else (0 if centre < 16 else 31)
            else:
                if cycle == recentre_at:
                    centre += -10 if centre >= 16 else 10
                    integer += -10 if integer >= 16 else 10
                elif mode == "span" and cycle >= special and cycle < special + 8:
                    centre = min(max(centre + (1 if centre < 16 else -1), 3), 28)
                step = generator.choice((-1, 0, 0, 1))
                if abs(integer + step - centre) <= 1 or (integer - centre) * step < 0:
                    integer = min(max(integer + step, 0), 31)
                fine_integer = integer

            # End the window on its last cycle
            done = cycle == length - 1
            count = window_target(settings["n16"]) + offset if done else generator.randint(0, 1023)
            rows.append(LOCKDET.row(early=early, fine_integer=fine_integer, window_done=int(done),
                                    window_count=min(max(count, 0), 1023), **settings, **values))
    return rows[:RESET_ROWS + cycles]


def monitor_random_rows(seed, cycles):
    generator = random.Random(seed)
    rows = MONITOR.reset()
    settings = {"n16": 1, "threshold": 2}
    for cycle in range(cycles):
        if cycle % 1000 == 0:
            settings = {"n16": generator.randint(0, 1), "threshold": generator.choice((2, 2, 2, 1, 3, 0, 15))}
        done = cycle % WINDOW == WINDOW - 1
        count = window_target(settings["n16"]) + window_offset(generator) if done else generator.randint(0, 1023)
        rows.append(MONITOR.row(arm=int(generator.random() < 0.01), disarm=int(generator.random() < 0.004),
                                window_done=int(done), window_count=min(max(count, 0), 1023),
                                clear_alarm=int(generator.random() < 0.02) or int(done and generator.random() < 0.2),
                                reset_n=int(generator.random() > 0.0005), **settings))
    return rows


# Lint and synthesis

@pytest.mark.parametrize("module", MODULES)
def test_lint_is_clean(module):
    print(f"linting {module} with verilator -Wall")
    done = lint([RTL / f"{module}.sv"], module)
    assert done.returncode == 0, done.stderr
    assert "%Warning" not in done.stderr, done.stderr


def synthesise_checked(source, top, folder):
    """Run yosys on one module and fail on a warning, a latch or a flop without reset."""
    return synthesise([source], top, folder, "; select -assert-none t:*DLATCH* t:*dlatch*; "
                      "select -assert-none t:$_DFF_P_ t:$_DFF_N_ t:$_DFFE_P?_ t:$_DFFE_N?_ t:$_SDFF*; stat")


@pytest.mark.parametrize("module", MODULES)
def test_synthesis_is_clean(module, tmp_path):
    print(f"synthesising {module} in yosys")
    done = synthesise_checked(RTL / f"{module}.sv", module, tmp_path)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr
    assert not re.search(r"^Warning:", done.stdout, re.MULTILINE), done.stdout[-3000:]
    assert "Build succeeded: 0 errors, 0 warnings" in done.stdout
    assert re.search(r"\$_DFF\w*_PN0", done.stdout), "no flop with an asynchronous reset in the netlist"
    cells = re.findall(r"^\s+(\d+) cells$", done.stdout, re.MULTILINE)
    last = done.stdout.split("Printing statistics")[-1]
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFF\w*$", last, re.MULTILINE))
    assert cells, "yosys printed no cell count"
    print(f"{module}: {cells[-1]} generic cells, {flops} of them flops")


@pytest.mark.parametrize("top", ("tracking_latch", "tracking_unreset"))
def test_synthesis_check_catches_a_fault(top, tmp_path):
    print(f"synthesising the deliberate fault {top}")
    done = synthesise_checked(TESTBENCHES / "tracking_faults.sv", top, tmp_path)
    assert done.returncode != 0, f"{top} passed the synthesis check"


# Testbench plumbing

def test_parser_fails_on_unknown_or_missing_results():
    good = "0 0 1 0000000011 0000000000\n1 1 0 0100000000 0000000000\n"
    assert parse_results(good, MONITOR, 2)[1]["last_count"] == 256
    with pytest.raises(ValueError, match="unknown"):
        parse_results(good.replace("0 1 00", "x 1 00"), MONITOR, 2)
    with pytest.raises(ValueError, match="fields"):
        parse_results("0 0 1 0000000011\n", MONITOR, 1)
    with pytest.raises(ValueError, match="result lines"):
        parse_results(good, MONITOR, 3)
    with pytest.raises(ValueError, match="numbered"):
        parse_results(good.replace("1 1 0", "2 1 0"), MONITOR, 2)
    with pytest.raises(ValueError, match="thermometer"):
        parse_results("0 " + "0" * 29 + "10 0 0 0 0010000 000000 000000\n", DITHER, 1)
    signed = parse_results("0 1111110 000000 1 0 00000 10000 00 10000000000\n", PI, 1)[0]
    assert (signed["base"], signed["clear"]) == (-2, 1)


def test_garbled_stimulus_fails(simulate):
    with pytest.raises(RuntimeError, match="out of range"):
        simulate(MONITOR, MONITOR.reset() + [MONITOR.row(window_count=1024)])
    with pytest.raises(RuntimeError, match="unknown"):
        simulate(LOCKDET, LOCKDET.reset() + [{**LOCKDET.row(), "early": "x"}])
    with pytest.raises(RuntimeError, match="fields"):
        simulate(DRIFT, DRIFT.reset() + [{**DRIFT.row(), "coarse": ""}])


def test_models_reject_bad_inputs():
    with pytest.raises(ValueError):
        LoopFilter().clock(0, recentre=2)
    with pytest.raises(ValueError):
        Drift().clock(1, 0, 32, 10)
    with pytest.raises(ValueError):
        Drift().clock(1, 0, 10, 64)
    with pytest.raises(ValueError):
        LockDetector().clock(1, 0, 1, 2, 16, 4, 0, 256)
    with pytest.raises(ValueError):
        Monitor().clock(0, 0, 1, 2, 1, 1024, 0)
    with pytest.raises(ValueError):
        replay([LOCKDET.row()], LockDetector, None, None)


# Filter with recentring

def test_filter_matches_model_with_recentring(simulate):
    for seed, gains in ((21, Gains()), (22, Gains(ki_shift=(0, 2, 6), gear_length=(40, 25), kf=(31, 5, 1))),
                        (23, Gains(ki_shift=(1, 3, 5), gear_length=(511, 511), kf=(2, 1, 0)))):
        rows = pi_random_rows(seed, 4000, gains)
        run_both(simulate, PI, rows, pi_model)

        # Count recentrings at the rails
        expected = pi_model(rows)
        rails = sum(1 for row, after in zip(rows, expected[1:])
                    if row["reset_n"] and not row["load"] and row["track"]
                    and row["recentre_up"] != row["recentre_down"] and after["integrator"] in (0, 2047))
        print(f"seed {seed}: {rails} recentrings ended at a rail")
        assert rails >= 5


def test_recentring_keeps_gear_and_moves_640(simulate):
    gains = Gains(ki_shift=(1, 3, 4), gear_length=(2, 2), kf=(2, 1, 0))
    early = [0, 0, 0, 0, 1, 1, 0]
    up = [0, 0, 1, 0, 0, 0, 0]
    down = [0, 0, 0, 0, 1, 0, 0]

    def rows(recentring):
        lines = PI.reset(**gain_values(gains)) + [PI.row(load=1, track=0, fine_preset=20, **gain_values(gains))]
        for bit, raise_up, lower in zip(early, up, down):
            lines.append(PI.row(early=bit, recentre_up=raise_up * recentring, recentre_down=lower * recentring,
                                **gain_values(gains)))
        return lines + [PI.row(track=0, **gain_values(gains))]

    recentred = run_both(simulate, PI, rows(1), pi_model)[RESET_ROWS + 2:]
    plain = run_both(simulate, PI, rows(0), pi_model)[RESET_ROWS + 2:]

    # Worked by hand: gear 0 steps 32 with kf 2, gear 1 steps 8 with kf 1, gear 2 steps 4
    assert [record["integrator"] for record in recentred] == [1312, 1344, 1992, 2000, 1356, 1352, 1356]
    assert [record["integrator"] for record in plain] == [1312, 1344, 1352, 1360, 1356, 1352, 1356]
    assert [record["fraction"] for record in recentred] == [32, 0, 8, 16, 12, 8, 12]
    assert [record["base"] for record in recentred] == [22, 23, 32, 32, 21, 21, 21]
    assert [record["base_code"] for record in recentred] == [22, 23, 31, 31, 21, 21, 21]
    assert [record["base"] for record in plain] == [22, 23, 22, 22, 21, 21, 21]
    for name in ("gear", "clear"):
        assert [record[name] for record in recentred] == [record[name] for record in plain]
    assert [record["gear"] for record in recentred] == [0, 0, 1, 1, 2, 2, 2]


def test_recentring_saturates_after_both_moves(simulate):
    lines = PI.reset() + [PI.row(load=1, track=0, fine_preset=31),
                          PI.row(early=0, recentre_up=1), PI.row(early=0, recentre_down=1),
                          PI.row(early=1, recentre_up=1, recentre_down=1), PI.row(track=0)]
    records = run_both(simulate, PI, lines, pi_model)

    # 1984 + 32 + 640 rails at 2047, then 2047 + 32 - 640, then both requests cancel
    assert column(records, "integrator", RESET_ROWS + 1) == [1984, 2047, 1439, 1407]


# Drift tracker

def test_drift_matches_model(simulate):
    rows = drift_random_rows(31, 3000)
    records = run_both(simulate, DRIFT, rows, drift_model)
    assert sum(record["coarse_up"] for record in records) > 100
    assert sum(record["coarse_down"] for record in records) > 100
    assert 0 < sum(record["limit"] for record in records) < len(records)


def test_drift_and_filter_match_model(simulate):
    # Run 8,000 cycles, as the reset gears leave gear 2 only 100 of every 400
    for seed, gains in ((41, Gains()), (42, Gains(ki_shift=(0, 1, 2), gear_length=(50, 50), kf=(3, 1, 0)))):
        rows = recentre_random_rows(seed, 8000, gains)
        records = run_both(simulate, RECENTRE, rows, recentre_model)
        ups = sum(record["coarse_up"] for record in records)
        downs = sum(record["coarse_down"] for record in records)
        limits = sum(1 for before, after in zip(records, records[1:]) if after["limit"] and not before["limit"])
        print(f"seed {seed}: {ups} steps up, {downs} steps down, limit set {limits} times")
        assert ups >= 10 and downs >= 10 and limits >= 3


@pytest.mark.parametrize("coarse, fine, blocked", [(63, 28, True), (62, 28, False), (0, 3, True), (1, 3, False)])
def test_drift_at_the_coarse_limits(simulate, coarse, fine, blocked):
    rows = RECENTRE.reset() + [RECENTRE.row(load=1, fine_preset=fine, coarse_preset=coarse)]
    rows += [RECENTRE.row(early=int(fine < 16)) for _ in range(3)] + [RECENTRE.row(load=1)]
    records = run_both(simulate, RECENTRE, rows, recentre_model)
    first, second = records[RESET_ROWS + 1:RESET_ROWS + 3]

    # Gear 0 steps 32 toward the rail each cycle
    direction = 1 if fine > 16 else -1
    assert (first["integrator"], first["coarse"], first["limit"]) == (fine * 64, coarse, 0)
    if blocked:
        assert (first["coarse_up"], first["coarse_down"]) == (0, 0)
        assert (second["coarse"], second["integrator"], second["limit"]) == (coarse, fine * 64 + 32 * direction, 1)
    else:
        assert (first["coarse_up"], first["coarse_down"]) == ((1, 0) if direction > 0 else (0, 1))
        assert second["coarse"] == coarse + direction
        assert second["integrator"] == fine * 64 + 32 * direction - 640 * direction
        assert second["limit"] == 0
        assert (second["coarse_up"], second["coarse_down"]) == (0, 0)

    # Clear the status with the next load
    assert records[-1]["limit"] == (1 if blocked else 0)
    rows.append(RECENTRE.row(load=1))
    assert run_both(simulate, RECENTRE, rows, recentre_model)[-1]["limit"] == 0


# Lock detector

def lockdet_case(cycles, n16=1, offsets=(), decisions=None, integers=None, **settings):
    """Return two reset rows, then enabled cycles with a window ending every 64th cycle."""
    rows = LOCKDET.reset(n16=n16, **settings)
    for cycle in range(cycles):
        done = cycle % WINDOW == WINDOW - 1
        window = cycle // WINDOW
        offset = offsets[window] if window < len(offsets) else 0
        rows.append(LOCKDET.row(n16=n16, window_done=int(done),
                                window_count=window_target(n16) + offset if done else 0,
                                early=decisions[cycle] if decisions else cycle % 2,
                                fine_integer=integers[cycle] if integers else 16, **settings))
    return rows


def from_runs(runs, cycles):
    """Return decisions made of runs of equal values, alternating after the last run."""
    bits, value = [], 0
    for length in runs:
        bits += [value] * length
        value ^= 1
    while len(bits) < cycles:
        bits.append(value)
        value ^= 1
    return bits[:cycles]


def events(records, name):
    """Return the cycles, counted from the first enabled row, where an output is high."""
    return [cycle for cycle, value in enumerate(column(records, name)) if value]


def first_lock(records):
    cycles = events(records, "locked")
    return cycles[0] if cycles else None


def test_lockdet_matches_model(simulate):
    for seed in (51, 52):
        rows = lockdet_random_rows(seed, 40000)
        records = run_both(simulate, LOCKDET, rows, lockdet_model)

        # Show that the run reached lock and lost it by every rule
        locks = sum(1 for before, after in zip(records, records[1:]) if after["locked"] and not before["locked"])
        rules = {}
        model = LockDetector()
        for row in rows:
            if not row["reset_n"]:
                model = LockDetector()
                continue
            if model.clock(**lockdet_inputs(row)).lost:
                for rule in model.loss_rules:
                    rules[rule] = rules.get(rule, 0) + 1
        print(f"seed {seed}: {locks} locks, losses by rule {rules}")
        assert locks >= 30
        assert all(rules.get(rule, 0) >= 5 for rule in ("pinned", "run", "count"))


def test_lockdet_window_offsets(simulate):
    offsets = {}
    for row in lockdet_random_rows(51, 40000):
        if row["window_done"]:
            difference = row["window_count"] - window_target(row["n16"])
            offsets[difference] = offsets.get(difference, 0) + 1
    print(f"window offsets of the random run: {dict(sorted((k, v) for k, v in offsets.items() if abs(k) <= 3))}")
    assert all(offsets.get(difference, 0) >= 5 for difference in range(-3, 4))


@pytest.mark.parametrize("n16", (0, 1))
@pytest.mark.parametrize("offset", (-2, -1, 1, 2))
def test_window_off_by_two_loses_lock_and_raises_the_alarm(simulate, n16, offset):
    rows = lockdet_case(200, n16=n16, offsets=(0, 0, offset))
    records = run_both(simulate, LOCKDET, rows, lockdet_model)
    assert first_lock(records) == 128

    # Arm the monitor on the lock and give it the same windows
    monitor_rows = MONITOR.reset(n16=n16)
    for cycle, row in enumerate(rows[RESET_ROWS:]):
        monitor_rows.append(MONITOR.row(n16=n16, arm=int(cycle == 128), window_done=row["window_done"],
                                        window_count=row["window_count"]))
    monitor = run_both(simulate, MONITOR, monitor_rows, monitor_model)

    if abs(offset) == 2:
        assert events(records, "lost") == [192]
        assert events(records, "locked") == list(range(128, 192))
        assert events(monitor, "alarm") == list(range(192, 200))
        assert monitor[-1]["alarm_count"] == window_target(n16) + offset
    else:
        assert events(records, "lost") == []
        assert events(records, "locked") == list(range(128, 200))
        assert events(monitor, "alarm") == []
    assert monitor[-1]["last_count"] == window_target(n16) + offset


@pytest.mark.parametrize("offsets, lock", [((1, -1), 128), ((-1, 1), 128), ((0, 2, 0, 0), 256), ((0, -2, 0, 0), 256),
                                           ((2, 0, 0), 192)])
def test_lock_needs_two_windows_within_one(simulate, offsets, lock):
    records = run_both(simulate, LOCKDET, lockdet_case(280, offsets=offsets), lockdet_model)
    assert first_lock(records) == lock


@pytest.mark.parametrize("length, lock", [(16, 128), (17, 256)])
def test_run_limit_blocks_lock(simulate, length, lock):
    decisions = from_runs([1] * 70 + [length], 280)
    records = run_both(simulate, LOCKDET, lockdet_case(280, decisions=decisions), lockdet_model)
    assert first_lock(records) == lock


@pytest.mark.parametrize("span, lock", [(4, 128), (5, None)])
def test_span_blocks_lock(simulate, span, lock):
    integers = [14 + (cycle // 3) % (span + 1) for cycle in range(200)]
    records = run_both(simulate, LOCKDET, lockdet_case(200, integers=integers), lockdet_model)
    assert first_lock(records) == lock


@pytest.mark.parametrize("rail", (0, 31))
@pytest.mark.parametrize("stay, lost", [(15, []), (16, [170])])
def test_pinned_integrator_loses_lock(simulate, rail, stay, lost):
    direction = 1 if rail == 31 else -1
    integers = [16] * 140 + [16 + direction * step for step in range(1, 15)] + [rail] * stay
    integers += [rail - direction] * (260 - len(integers))
    records = run_both(simulate, LOCKDET, lockdet_case(260, integers=integers), lockdet_model)
    assert first_lock(records) == 128
    assert integers[154] == rail
    assert events(records, "lost") == lost


@pytest.mark.parametrize("ki_shift, length, lost", [(4, 64, []), (4, 65, [205]), (3, 32, []), (3, 33, [173])])
def test_long_run_loses_lock(simulate, ki_shift, length, lost):
    decisions = from_runs([1] * 140 + [length], 260)
    records = run_both(simulate, LOCKDET, lockdet_case(260, decisions=decisions, ki_shift=ki_shift), lockdet_model)
    assert first_lock(records) == 128
    assert events(records, "lost") == lost


def test_recentring_in_lock_keeps_lock(simulate):
    integers = [16] * 150 + list(range(17, 28)) + [17] * 99
    records = run_both(simulate, LOCKDET, lockdet_case(260, integers=integers), lockdet_model)
    assert events(records, "locked") == list(range(128, 260))
    assert events(records, "lost") == []


@pytest.mark.parametrize("walk, lock", [(False, 128), (True, 256)])
def test_recentring_restarts_the_span(simulate, walk, lock):
    # A jump of 10 codes is a recentring; the same move one code a cycle is a wide span
    integers = [26] * 90 + [27]
    integers += list(range(26, 16, -1)) if walk else []
    integers += [17, 18] * 140
    records = run_both(simulate, LOCKDET, lockdet_case(280, integers=integers[:280]), lockdet_model)
    assert first_lock(records) == lock


@pytest.mark.parametrize("change", ({"enable": 0}, {"clear": 1}))
def test_disable_drops_lock_without_loss(simulate, change):
    rows = lockdet_case(200)
    rows[RESET_ROWS + 150] = {**rows[RESET_ROWS + 150], **change}
    records = run_both(simulate, LOCKDET, rows, lockdet_model)
    assert events(records, "locked") == list(range(128, 151))
    assert events(records, "lost") == []


# Frequency monitor

def test_monitor_matches_model(simulate):
    rows = monitor_random_rows(61, 12000)
    records = run_both(simulate, MONITOR, rows, monitor_model)
    raises = sum(1 for before, after in zip(records, records[1:]) if after["alarm"] and not before["alarm"])
    print(f"{raises} alarms raised")
    assert raises >= 20


@pytest.mark.parametrize("n16", (0, 1))
@pytest.mark.parametrize("sign", (1, -1))
def test_monitor_sequence(simulate, n16, sign):
    target = window_target(n16)
    offsets = [3, 1, -2, 3, -1, 2, 3, 0]
    events_at = {70: {"arm": 1}, 260: {"clear_alarm": 1}, 383: {"clear_alarm": 1}, 400: {"disarm": 1},
                 450: {"clear_alarm": 1}}
    rows = MONITOR.reset(n16=n16)
    for cycle in range(520):
        done = cycle % WINDOW == WINDOW - 1
        rows.append(MONITOR.row(n16=n16, window_done=int(done),
                                window_count=target + sign * offsets[cycle // WINDOW] if done else 999,
                                **events_at.get(cycle, {})))
    records = run_both(simulate, MONITOR, rows, monitor_model)

    # Unarmed at the first window, armed from cycle 71 until the disarm
    assert events(records, "armed") == list(range(71, 401))
    assert records[RESET_ROWS + 64]["last_count"] == target + 3 * sign

    # Raised by the third window, held through the fourth, read at 260
    assert events(records, "alarm") == list(range(192, 261)) + list(range(384, 451))
    assert records[RESET_ROWS + 300]["alarm_count"] == target - 2 * sign
    assert records[RESET_ROWS + 300]["last_count"] == target + 3 * sign

    # A raise in the reading cycle wins and takes its own count
    assert records[RESET_ROWS + 384]["alarm_count"] == target + 2 * sign
    assert records[-1]["last_count"] == target
    assert records[-1]["alarm_count"] == target + 2 * sign


@pytest.mark.parametrize("threshold, alarms", [(2, [2, 3]), (3, [3]), (1, [1, 2, 3])])
def test_monitor_threshold(simulate, threshold, alarms):
    target = window_target(1)
    raised = []
    for offset in (1, 2, 3):
        rows = MONITOR.reset(threshold=threshold) + [MONITOR.row(arm=1, threshold=threshold)]
        rows += [MONITOR.row(threshold=threshold, window_done=1, window_count=target - offset),
                 MONITOR.row(threshold=threshold)]
        if run_both(simulate, MONITOR, rows, monitor_model)[-1]["alarm"]:
            raised.append(offset)
    assert raised == alarms


# Filter word and toggle

def test_word_holds_and_toggles_as_the_model(simulate):
    gains = Gains(ki_shift=(1, 3, 5), gear_length=(5, 5), kf=(2, 1, 0))
    rows = PI.reset(**gain_values(gains)) + [PI.row(load=1, track=0, fine_preset=16, **gain_values(gains)),
                                             PI.row(load=1, track=0, fine_preset=20, **gain_values(gains))]
    rows += [PI.row(early=bit, **gain_values(gains)) for bit in (0, 1, 0)]
    rows += [PI.row(early=1, hold_word=1, **gain_values(gains)), PI.row(load=1, track=0, **gain_values(gains)),
             PI.row(track=0, **gain_values(gains))]
    records = run_both(simulate, PI, rows, pi_model)[RESET_ROWS + 1:]

    # A reload of the reset word keeps the toggle, a new preset and each update flip it
    assert [record["handover"] for record in records] == [0, 1, 0, 1, 0, 0, 1]
    assert [record["clear"] for record in records] == [1, 1, 0, 0, 0, 0, 1]

    # The leaving edge steps the integrator and keeps the word
    assert records[5]["integrator"] == records[4]["integrator"] - 32
    assert (records[5]["base"], records[5]["fraction"]) == (records[4]["base"], records[4]["fraction"])


# Dither on the prescaler clock

def dither_random_rows(seed, cycles):
    """Return words that change now and then, with toggles sometimes early, late or doubled."""
    generator = random.Random(seed)
    rows = DITHER.reset()
    handover, base, fraction, clear = 0, 16, 0, 1
    for _ in range(cycles):
        if generator.random() < 0.1:
            base = generator.choice((-64, -31, -1, 0, 1, 30, 31, 32, 62, 63, generator.randint(-40, 70) % 128))
            base = base - 128 if base >= 64 else base
            fraction = generator.choice((0, 1, 32, 63, generator.randint(0, 63)))
            clear = int(generator.random() < 0.3)
        if generator.random() < 0.12:
            handover ^= 1
        rows.append(DITHER.row(reset_n=int(generator.random() > 0.003), handover=handover, base=base % 128,
                               fraction=fraction, clear=clear))
    return rows


def test_dither_matches_model(simulate):
    rows = dither_random_rows(71, 20000)
    records = run_both(simulate, DITHER, rows, dither_model)
    takes = sum(record["take"] for record in records)
    rails = {record["fine"] for record in records} & {0, 31}
    print(f"{takes} words taken, rails reached {sorted(rails)}")
    assert takes >= 500 and rails == {0, 31}


def test_dither_hand_worked_edges(simulate):
    # Base 21 fraction 48 crosses, carries 3 edges in 4, then a load of 10 clears the accumulator
    rows = DITHER.reset() + [DITHER.row(handover=1, base=21, fraction=48, clear=0) for _ in range(6)]
    rows += [DITHER.row(handover=0, base=10, fraction=0, clear=1) for _ in range(3)]
    rows.append(DITHER.row(handover=0, base=10, fraction=0, clear=1))
    records = run_both(simulate, DITHER, rows, dither_model)[RESET_ROWS + 1:]
    assert [record["fine"] for record in records] == [16, 21, 22, 22, 22, 21, 22, 10, 10]
    assert [record["take"] for record in records] == [1, 0, 0, 0, 0, 0, 1, 0, 0]
