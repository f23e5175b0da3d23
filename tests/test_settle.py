"""Settling run and loop bench measurements"""

import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
import settle  # noqa: E402


def say(message):
    print(message, file=sys.stderr, flush=True)


# Oscillator fit

def test_fit_periods_is_exact_on_a_line():
    say("fit: a linear table comes back exactly, ends extended")
    periods = settle.fit_periods([0, 16, 31], [260.0, 252.0, 244.5])
    assert periods[0] == pytest.approx(260.0)
    assert periods[8] == pytest.approx(256.0)
    assert periods[31] == pytest.approx(244.5)
    assert periods.size == 32


def test_fit_periods_extends_the_end_segments():
    say("fit: codes outside the measured span follow the nearest segment")
    periods = settle.fit_periods([4, 16, 28], [258.0, 252.0, 246.0])
    assert periods[0] == pytest.approx(260.0)
    assert periods[31] == pytest.approx(244.5)


@pytest.mark.parametrize("codes, values", [
    ([0, 16, 31], [244.0, 252.0, 260.0]),
    ([0, 16], [252.0, float("nan")]),
    ([0, 16, 31], [260.0, 252.0]),
    ([0, 0, 31], [260.0, 252.0, 244.0]),
    ([5], [250.0]),
])
def test_fit_periods_refuses_bad_tables(codes, values):
    say(f"fit: refuses {codes} {values}")
    with pytest.raises(settle.SettleError):
        settle.fit_periods(codes, values)


def test_lock_fine_and_preset_sign():
    say("fit: lock code on a 0.1% step table, preset 0.4% slow lies 4 codes below")
    periods = 250.0 * (1.0 + 0.001 * (15.6 - np.arange(32)))
    lock = settle.lock_fine(periods, 250.0)
    assert lock == pytest.approx(15.6, abs=1e-9)
    preset, offset = settle.preset_for(periods, 250.0, -0.004)
    assert preset in (11, 12)
    assert offset == pytest.approx(-0.004, abs=0.0006)
    fast, fast_offset = settle.preset_for(periods, 250.0, 0.004)
    assert fast in (19, 20)
    assert fast_offset > 0


def test_lock_fine_outside_the_bank():
    say("fit: a target beyond the bank gives no lock code")
    periods = 250.0 * (1.0 + 0.001 * (15.6 - np.arange(32)))
    assert settle.lock_fine(periods, 200.0) is None
    assert settle.lock_fine(periods, 300.0) is None


def test_oscillator_from_frequencies():
    say("fit: oscillator from measured frequencies, p a quarter fine code")
    fine = {0: 3.9, 16: 4.0, 31: 4.1}
    base = 1e3 / 4.0
    step = (1e3 / 3.9 - 1e3 / 4.1) / 31
    proportional = 1e3 / (base - 0.25 * step)
    oscillator = loop.oscillator_from_frequencies(16, 2, 27, fine, proportional, 56.5)
    assert oscillator.periods_ps[16] == pytest.approx(base)
    assert oscillator.proportional_ps == pytest.approx(0.25 * step, rel=1e-6)
    assert oscillator.divider_delay_ps == 56.5


@pytest.mark.parametrize("proportional", [1e3 / (250.0 + 0.05), 1e3 / (250.0 - 5.0), float("nan")])
def test_oscillator_refuses_wrong_proportional_step(proportional):
    say(f"fit: refuses a p = 1 frequency of {proportional}")
    with pytest.raises(loop.LoopError):
        loop.oscillator_from_frequencies(16, 2, 27, {0: 3.9, 16: 4.0, 31: 4.1}, proportional, 56.5)


# Stimulus and configuration

def stand_in_setup(**changes):
    oscillator = settle.stand_in_oscillator(16)
    setup = settle.Setup(oscillator=oscillator, fine_preset=12, cycles=20)
    for name, value in changes.items():
        setattr(setup, name, value)
    return setup


def test_reference_edges_and_step():
    say("stimulus: 4 ns edges, then 0.5% faster from the step cycle")
    setup = stand_in_setup(step=0.005, step_cycle=5)
    edges = settle.reference_edges(setup, 10)
    periods = np.diff(edges)
    assert edges[0] == settle.FIRST_EDGE_PS
    assert periods[:4] == pytest.approx(4000.0)
    assert periods[5:] == pytest.approx(4000.0 / 1.005)


def test_stimulus_holds_the_reference_pace_and_run_length():
    say("stimulus: reference and pace in short sources, no logic clock or window, stop after the last edge")
    text = settle.stimulus_text(stand_in_setup())
    pace = text.count("Vpace")
    edges = settle.reference_edges(stand_in_setup(), 35) + settle.REF_BUF_PS
    points = len(settle.pace_pwl(edges, np.full(35, 4000.0)).splitlines())
    assert pace == -(-(points - 1) // settle.PACE_POINTS) and pace >= 2
    assert text.count("pwl(") == 1 + pace
    assert "Vlogic_clk" not in text and "Vsample_window" not in text
    assert "Vpace pace 0 pwl(" in text and text.count("Rpace_") == pace - 1
    stop = float(text.split(".csparam stop_time=")[1].split()[0])
    assert stop * 1e12 > settle.FIRST_EDGE_PS + (settle.RELEASE_CYCLES + 20) * 4000.0


def test_config_refuses_a_wrong_ratio_and_preset():
    say("config: N other than 12 or 16, or a preset outside the bank, fails")
    setup = stand_in_setup()
    setup.oscillator.divide = 10
    with pytest.raises(settle.SettleError):
        settle.config_text(setup)
    setup = stand_in_setup(fine_preset=32)
    with pytest.raises(settle.SettleError):
        settle.config_text(setup)


def test_config_writes_the_period_table():
    say("config: every fine code has its period")
    text = settle.config_text(stand_in_setup())
    assert text.count("table_period =") == 33
    assert "localparam integer DIVIDE = 16;" in text


# Records

def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_log(tmp_path):
    say("log: release, cycles and edges read back")
    path = write_log(tmp_path / "settle_log.txt", [
        "# settle_top N=16 fine_preset=12", "H 45000.0", "D 45030.0 12 1",
        "R 0 45000.0 -1000000000.0 0 12 12 0 44 0", "S 0 12.000000 0 0 0 12 0 3", "D 45280.0 13 0",
        "R 1 49000.0 49100.0 1 13 14 1 45 1", "S 1 13.265625 1 1 40 -2 17 19"])
    record = settle.read_log(path)
    assert record["release_ps"] == 45000.0
    assert list(record["fine_integer"]) == [12, 13]
    assert list(record["coarse"]) == [44, 45]
    assert list(record["locked"]) == [0, 1]
    assert list(record["edges_ps"]) == [45030.0, 45280.0]
    assert list(record["edge_fine"]) == [12, 13]
    assert list(record["edge_p"]) == [1, 0]
    state = record["state"]
    assert sorted(state) == sorted(settle.STATE_NAMES)
    assert list(state["integrator"]) == [12.0, 13.265625]
    assert list(state["gear"]) == [0, 1]
    assert list(state["gear_cycles"]) == [0, 1]
    assert list(state["accumulator"]) == [0, 40]
    assert list(state["word_base"]) == [12, -2]
    assert list(state["word_fraction"]) == [0, 17]
    assert list(state["dco_edges"]) == [3, 19]


@pytest.mark.parametrize("lines", [
    ["H 45000.0", "R 0 45000.0 0 0 12"],
    ["H 45000.0", "R 0 45000.0 0 0 12 12 0 0"],
    ["H 45000.0", "R 0 45000.0 x 0 12 12 0 44 0"],
    ["R 0 45000.0 0 0 12 12 0 44 0"],
    ["H 1.0", "R 0 1 0 0 1 1 0 44 0", "# error: hold_n fell at 9.0 ps, the sequence restarted"],
    ["H 1.0", "D 5.0", "R 0 1 0 0 1 1 0 44 0"],
    ["H 1.0", "D 5.0 32 0", "R 0 1 0 0 1 1 0 44 0"],
    ["H 1.0", "D 5.0 12 2", "R 0 1 0 0 1 1 0 44 0"],
    ["H 1.0", "D 5.0 12 0", "D 4.0 12 0", "R 0 1 0 0 1 1 0 44 0"],
    ["H 1.0", "R 0 1 0 0 1 1 0 44 0"],
    ["H 1.0", "R 0 1 0 0 1 1 0 44 0", "S 0 12.0 0 0 0 12 0"],
    ["H 1.0", "R 0 1 0 0 1 1 0 44 0", "S 0 12.0 0 0 0 12 0 3 4"],
    ["H 1.0", "R 0 1 0 0 1 1 0 44 0", "S 0 12.0 x 0 0 12 0 3"],
    ["H 1.0", "R 0 1 0 0 1 1 0 44 0", "S 0 12.0 0 0 0 12.5 0 3"],
    ["H 1.0", "R 0 1 0 0 1 1 0 44 0", "S 1 12.0 0 0 0 12 0 3"],
    ["H 1.0", "R 0 1 0 0 1 1 0 44 0", "S 0 12.0 0 0 0 12 0 3", "S 0 12.0 0 0 0 12 0 3"],
    [],
])
def test_read_log_refuses_garbled_logs(tmp_path, lines):
    say(f"log: refuses {lines}")
    with pytest.raises(settle.SettleError):
        settle.read_log(write_log(tmp_path / "settle_log.txt", lines))


def test_read_log_missing(tmp_path):
    say("log: a missing log fails")
    with pytest.raises(settle.SettleError):
        settle.read_log(tmp_path / "none.txt")


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    return path


def test_read_raw_binary(tmp_path):
    say("raw: two points of two vectors read back")
    path = write_raw(tmp_path / "a.raw", ["time", "v(fb)"], [(0.0, 0.1), (1e-12, 0.6)])
    waves = settle.read_raw_binary(path)
    assert list(waves["v(fb)"]) == [0.1, 0.6]
    assert waves["time"][1] == 1e-12


def test_read_raw_binary_refuses_cut_and_text(tmp_path):
    say("raw: a file cut short or in ASCII fails")
    path = write_raw(tmp_path / "b.raw", ["time", "v(fb)"], [(0.0, 0.1)], points=2)
    with pytest.raises(settle.SettleError):
        settle.read_raw_binary(path)
    (tmp_path / "c.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(settle.SettleError):
        settle.read_raw_binary(tmp_path / "c.raw")


# Settling figures

def locked_record(settle_at, cycles=400, divide=16, wobble_ps=3.0):
    """Return a record that locks at a known cycle, with known oscillator edges."""
    reference = 10000.0 + 4000.0 * np.arange(cycles)
    phase = np.where(np.arange(cycles) < settle_at, 80.0, wobble_ps * np.sin(np.arange(cycles)))
    fine = np.where(np.arange(cycles) < settle_at, 9, 15)
    period = 4000.0 / divide
    edges = reference[0] + period * np.arange(cycles * divide)
    edges = edges + np.repeat(phase, divide)
    return {"reference_ps": reference, "phase_error_ps": phase, "fine_integer": fine, "edges_ps": edges}


def test_settle_figures_known_lock():
    say("settle: lock from cycle 37 of the record is cycle 38 from the release, TIE twice the wobble")
    setup = stand_in_setup()
    cycles, tie = settle.settle_figures(locked_record(37), setup)
    assert cycles == 38
    assert tie == pytest.approx(6.0, abs=0.1)


def test_settle_figures_no_lock():
    say("settle: a record that never holds 200 cycles gives no figures")
    setup = stand_in_setup()
    cycles, tie = settle.settle_figures(locked_record(250), setup)
    assert cycles is None and tie is None


def test_cycle_frequency():
    say("step: per-cycle frequency from feedback edges, N = 16 at 4 ns is 4 GHz")
    feedback = 4000.0 * np.arange(5)
    assert settle.cycle_frequency(feedback, 16) == pytest.approx(4.0)
    assert settle.cycle_frequency(feedback, 12) == pytest.approx(3.0)


# Step comparison

def response(cycles=240, before=40, tau=30.0, size=0.02):
    cycle = np.arange(-before, cycles - before)
    return 4.0 + size * np.where(cycle >= 0, 1.0 - np.exp(-np.maximum(cycle, 0) / tau), 0.0)


def test_step_mismatch_known_answers():
    say("step: equal responses 0%, a response of twice the size about 100%")
    base = response()
    assert loop.step_mismatch(base, base, 4.0) == pytest.approx(0.0)
    double = 4.0 + 2.0 * (base - 4.0)
    assert loop.step_mismatch(double, base, 4.0) == pytest.approx(100.0, abs=5.0)
    assert loop.step_mismatch(base, double, 4.0) == pytest.approx(100.0, abs=5.0)


def test_step_mismatch_catches_a_swapped_sign():
    say("step: a response of the wrong sign differs by about twice the step")
    base = response()
    swapped = 4.0 - (base - 4.0)
    assert loop.step_mismatch(swapped, base, 4.0) > 180.0


def test_step_mismatch_ignores_dither():
    say("step: a one-cycle dither of a fifth of the step averages out")
    base = response()
    dither = base + 0.004 * np.where(np.arange(base.size) % 2, 1.0, -1.0)
    assert loop.step_mismatch(dither, base, 4.0) < 5.0


@pytest.mark.parametrize("first, second", [
    (np.ones(100), np.ones(99)),
    (np.ones(100), np.full(100, np.nan)),
    (np.ones(10), np.ones(10)),
])
def test_step_mismatch_refuses_bad_records(first, second):
    say("step: unequal, non-finite or short records fail")
    with pytest.raises(loop.LoopError):
        loop.step_mismatch(first, second, 4.0)


def test_settle_figures_needs_the_last_gear():
    say("settle: a lock that ends before 100 cycles of the last gear fails")
    setup = stand_in_setup()
    record = locked_record(20, cycles=250)
    with pytest.raises(settle.SettleError):
        settle.settle_figures(record, setup)


def test_model_start_matches_the_settling_run():
    say("step: the model's first feedback edge lands at the settling run's start phase")
    from dataclasses import replace
    from model.loop import simulate

    oscillator = settle.stand_in_oscillator(16)
    setup = settle.Setup(oscillator=oscillator, fine_preset=16, start_phase_ps=60.0, gear_length=(0, 0))
    parameters = loop.model_parameters(oscillator, {"bbpd_offset_rise_ps": 0.0}, setup, settle.TREE_PS["tt"], 40.0)
    record = simulate(replace(parameters, cycles=4))
    assert record.phase_error_ps[1] == pytest.approx(60.0, abs=1.0)


def test_cosim_wrapper_builds_with_the_logic(tmp_path):
    say("cosim: settle_top compiles in Icarus with rtl/ and a stand-in configuration")
    from cosim import build

    output = build.build(tmp_path, settle.config_text(stand_in_setup()))
    assert output.exists()
    assert "error" not in (tmp_path / "build.log").read_text().lower()


def test_cosim_build_refuses_a_broken_configuration(tmp_path):
    say("cosim: a configuration missing its period table fails to build")
    from cosim import build

    text = settle.config_text(stand_in_setup()).split("// Period per fine code")[0]
    with pytest.raises(build.BuildError):
        build.build(tmp_path, text)


def test_slipped_phase_errors_keep_the_record():
    say("settle: a slipped record pairs each reference edge with its nearest feedback edge")
    reference = 4000.0 * np.arange(6)
    feedback = np.array([10.0, 4010.0, 8010.0, 16010.0, 20010.0])
    error = settle.slipped_phase_errors(reference, feedback)
    assert list(error) == [10.0, 10.0, 10.0, -3990.0, 10.0, 10.0]
    with pytest.raises(settle.SettleError):
        settle.slipped_phase_errors(reference, [])


def test_feedback_times_fill_a_lost_edge():
    say("settle: scheduled edges shifted by the waveform's 7 ps, one lost edge counted and kept")
    intended = 4000.0 * np.arange(1, 8)
    analog = np.delete(intended + 7.0, 3)
    aligned, lost = settle.feedback_times(analog, intended)
    assert lost == 1
    assert aligned == pytest.approx(intended + 7.0)


def test_feedback_times_refuse_an_empty_or_foreign_waveform():
    say("settle: no analog edges, or edges that match nothing scheduled, fail")
    intended = 4000.0 * np.arange(1, 8)
    with pytest.raises(settle.SettleError):
        settle.feedback_times([], intended)
    with pytest.raises(settle.SettleError):
        settle.feedback_times(intended + 1500.0, intended)


def pace_times(text):
    return np.array([float(line.split()[1]) * 1e12 for line in text.splitlines()[1:]])


def test_pace_points_cover_each_edge_and_rise():
    say("stimulus: pace points every 3 ps over each edge's window, rising, none between")
    edges = np.array([1000.0, 5000.0])
    times = pace_times(settle.pace_pwl(edges, np.array([4000.0, 4000.0])))
    assert np.all(np.diff(times) > 0)
    assert np.any(np.abs(times - 1000.0) < 3.0) and np.any(np.abs(times - 3000.0) < 3.0)
    assert not np.any((times > 1300.0) & (times < 2800.0))
    assert np.diff(times[(times > 900.0) & (times < 1100.0)]) == pytest.approx(settle.PACE_PS)


def test_pace_sources_split_the_points_in_order():
    say("stimulus: 7 pace points in sources of 3 keep every point once, each source from 0 at time 0")
    edges = np.array([1000.0, 5000.0])
    text = settle.pace_pwl(edges, np.full(2, 4000.0))
    points = text.splitlines()[1:]
    sources = settle.pace_sources("\n".join(["+ 0 0"] + points[:7]), size=3)
    lines = sources.splitlines()
    assert [line.split()[0] for line in lines if not line.startswith("+")] == [
        "Vpace", "Vpace_1", "Rpace_1", "Vpace_2", "Rpace_2"]
    assert lines[0] == "Vpace pace 0 pwl(" and "Vpace_2 pace_2 0 pwl(" in lines
    assert lines.count("+ 0 0") == 3
    kept = [line for line in lines if line.startswith("+ ") and line not in ("+ 0 0", "+ )")]
    assert kept == points[:7]
    with pytest.raises(settle.SettleError):
        settle.pace_sources(text, size=0)


def test_early_stop_before_the_bench_lock_is_found():
    say("settle: a run that stops before 200 held cycles runs again, a held or given-up run does not")
    assert not settle.stopped_early(locked_record(37, cycles=300))
    assert settle.stopped_early(locked_record(150, cycles=300))
    assert not settle.stopped_early(locked_record(650, cycles=settle.SETTLE_LIMIT + 2))


def test_config_stops_on_the_wrapper_lock_only_when_asked():
    say("config: the early stop waits 210 held cycles and 403 cycles, none without early stop")
    text = settle.config_text(stand_in_setup())
    assert "DONE_CYCLES = 210;" in text and "DONE_AFTER = 403;" in text
    assert "DONE_PHASE_PS = 30.0000;" in text and f"GIVE_UP = {settle.SETTLE_LIMIT + 1};" in text
    text = settle.config_text(stand_in_setup(early_stop=False))
    assert "DONE_CYCLES = 1000000;" in text and "GIVE_UP = 1000000;" in text


def test_pace_windows_widen_after_a_step():
    say("stimulus: from the step edge on, the pace covers 650 ps each side")
    edges = np.array([1000.0, 5000.0, 9000.0])
    times = pace_times(settle.pace_pwl(edges, np.full(3, 4000.0), step_edge=2))
    assert not np.any((times > 5400.0) & (times < 6700.0))
    assert np.any((times > 8400.0) & (times < 8600.0))


def test_config_carries_the_coarse_step_and_relock():
    say("config: the coarse step defaults to 10.03 fine codes, relock stays on, bad codes fail")
    setup = stand_in_setup()
    oscillator = setup.oscillator
    fine_step = (oscillator.periods_ps[0] - oscillator.periods_ps[-1]) / 31
    assert oscillator.coarse_step_ps == pytest.approx(10.03 * fine_step)
    text = settle.config_text(setup)
    assert f"localparam real COARSE_STEP_PS = {oscillator.coarse_step_ps:.8f};" in text
    assert "localparam logic AUTO_RELOCK = 1'b1;" in text
    for change in ({"coarse": 64}, {"range_code": 4}, {"coarse_step_ps": -1.0}):
        broken = stand_in_setup()
        for name, value in change.items():
            setattr(broken.oscillator, name, value)
        with pytest.raises(settle.SettleError):
            settle.config_text(broken)


# Wrapper and logic closed around an ideal detector in Icarus

IDEAL_TESTBENCH = """`timescale 1ps/1fs
module ideal_tb;
    logic logic_clk = 1'b0;
    logic early = 1'b0;
    logic [1:0] out_bits;
    settle_top top (.in_bits({logic_clk, early}), .out_bits(out_bits));

    // Sample fb at each detector edge, clock the logic the tree's lag later
    initial begin
        #(1000 + BUFFER);
        forever begin
            early = !out_bits[1];
            #(LEAD) logic_clk = 1'b1;
            #2000 logic_clk = 1'b0;
            #(2000 - LEAD);
        end
    end

    initial begin
        #(4000.0 * CYCLES);
        $display("no done within %0d cycles", CYCLES);
        $finish;
    end

    always @(posedge out_bits[0]) begin
        $display("done");
        $finish;
    end
endmodule
"""


def ideal_run(tmp_path, setup, cycles=1200):
    """Run settle_top around an ideal detector in Icarus and return its log."""
    import shutil
    import subprocess

    from cosim import build

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the wrapper can't be checked")
    (tmp_path / "settle_config.vh").write_text(settle.config_text(setup))
    testbench = IDEAL_TESTBENCH.replace("CYCLES", str(cycles)).replace("BUFFER", f"{settle.REF_BUF_PS:g}")
    (tmp_path / "ideal_tb.sv").write_text(testbench.replace("LEAD", f"{settle.LOGIC_CLOCK_PS - settle.REF_BUF_PS:g}"))
    image = tmp_path / "ideal.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "ideal_tb", "-o", str(image),
                    str(tmp_path / "ideal_tb.sv"), *map(str, build.sources())],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout, tmp_path / "settle_log.txt"


def test_wrapper_writes_the_registers_and_counts_the_prescaler(tmp_path):
    say("cosim: around an ideal detector the logic releases on edge 14, locks and flags lock")
    setup = stand_in_setup(fine_preset=12, cycles=settle.SETTLE_LIMIT + settle.HOLD_CYCLES + 50)
    output, log = ideal_run(tmp_path, setup)
    assert "done" in output
    record = settle.read_log(log)
    release_edge = (record["release_ps"] - settle.FIRST_EDGE_PS - settle.REF_BUF_PS) / settle.REFERENCE_PS
    assert release_edge == pytest.approx(settle.RELEASE_CYCLES)
    assert record["fine_integer"][0] == 12
    assert set(record["coarse"]) == {32}

    # The state lines agree with the cycle records and count edges forward
    state = record["state"]
    assert np.all(np.floor(state["integrator"]) == record["fine_integer"])
    assert np.all(state["integrator"] * 64 == np.round(state["integrator"] * 64))
    assert set(state["gear"]) <= {0, 1, 2} and state["gear"][-1] == 2
    assert np.all(np.diff(state["gear_cycles"]) >= 0)
    assert np.all((state["accumulator"] >= 0) & (state["accumulator"] < 64))
    assert np.all((state["word_fraction"] >= 0) & (state["word_fraction"] < 64))
    assert np.all(np.diff(state["dco_edges"]) >= 0) and state["dco_edges"][-1] > 0

    # The lock detector needs window counts of 256, so it shows the count works
    flagged = np.nonzero(record["locked"])[0]
    assert flagged.size and 128 <= flagged[0] <= 400
    assert np.all(record["locked"][flagged[0]:] == 1)


def test_wrapper_follows_the_coarse_code(tmp_path):
    say("cosim: a lock code beyond the fine bank drives the drift tracker, and the oscillator follows")
    oscillator = settle.stand_in_oscillator(16)
    oscillator.periods_ps = oscillator.periods_ps + 14 * (oscillator.periods_ps[0] - oscillator.periods_ps[1])
    setup = settle.Setup(oscillator=oscillator, fine_preset=26, cycles=400, early_stop=False)
    _, log = ideal_run(tmp_path, setup, cycles=420)
    record = settle.read_log(log)
    assert record["coarse"].max() == 33 and record["coarse"][-1] == 33
    assert 4 <= record["fine_integer"][-1] <= 27
    frequency = settle.cycle_frequency(record["feedback_ps"][-60:], 16)
    assert np.mean(frequency) == pytest.approx(4.0, rel=2e-4)


def test_config_carries_the_delays():
    say("config: p, dither and code delays from the setup, today's defaults, and no decision window")
    text = settle.config_text(stand_in_setup())
    assert f"localparam real P_DELAY_PS = {settle.EARLY_TO_P_PS + settle.P_BANK_PS:.4f};" in text
    assert "localparam real DITHER_DELAY_PS = 0.0000;" in text
    assert "localparam real CODE_DELAY_PS = 0.0000;" in text
    assert "DECISION_PS" not in text
    moved = settle.config_text(stand_in_setup(p_delay_ps=95.5, dither_delay_ps=120.0, code_delay_ps=30.0))
    assert "localparam real P_DELAY_PS = 95.5000;" in moved
    assert "localparam real DITHER_DELAY_PS = 120.0000;" in moved
    assert "localparam real CODE_DELAY_PS = 30.0000;" in moved


@pytest.mark.parametrize("change", [{"p_delay_ps": -1.0}, {"dither_delay_ps": float("nan")},
                                    {"code_delay_ps": 2500.0}])
def test_config_refuses_a_delay_outside_half_a_period(change):
    say(f"config: refuses {change}")
    with pytest.raises(settle.SettleError):
        settle.config_text(stand_in_setup(**change))


def test_kit_cells_are_read_from_the_kit():
    say("kit cells: every cell of the logic's edge, devices renamed N, widths dropped")
    text = settle.kit_cells_text()
    for cell in settle.KIT_CELLS:
        assert f".subckt {cell} " in text
    devices = [line for line in text.splitlines() if line and line[0] not in ".*"]
    assert devices and all(line.startswith("NMM") for line in devices)
    assert "w=" not in text.lower().replace("nfin=", "")
    flop = text[text.index(".subckt DFFASRHQNx1_ASAP7_75t_R "):]
    assert flop.splitlines()[0].split()[2:] == ["CLK", "D", "QN", "RESETn", "SETn", "VDD", "VSS"]


def stage_devices(text, cell):
    """Return the ports and the devices of a cut input stage in kit_cells.spice text."""
    lines = text[text.index(f".subckt {cell}{settle.INPUT_SUFFIX} "):].splitlines()
    body = lines[1:lines.index(".ends")]
    return lines[0].split()[2:], {line.split()[0]: line.split()[1:5] for line in body}


def test_input_stages_keep_the_pin_devices_and_their_stacks():
    say("kit cells: the flop's input stage holds its four d devices, the p gate's its three a devices")
    text = settle.kit_cells_text()
    ports, devices = stage_devices(text, "DFFASRHQNx1_ASAP7_75t_R")
    assert ports == ["D", "VDD", "VSS", "MH", "clkb", "clkn"]
    assert devices == {"NMM4": ["MH", "clkb", "pd1", "VSS"], "NMM5": ["pd1", "D", "VSS", "VSS"],
                       "NMM3": ["pu1", "D", "VDD", "VDD"], "NMM1": ["MH", "clkn", "pu1", "VDD"]}
    ports, devices = stage_devices(text, "NOR2x1_ASAP7_75t_R")
    assert ports == ["A", "B", "VDD", "VSS", "Y"]
    assert sorted(devices) == ["NMM2", "NMM3", "NMM4"]


def test_input_stage_of_a_made_up_cell():
    say("kit cells: a stage cut from a two-stage cell brings out the node it shares, a pin absent or gating nothing fails")
    cell = [".subckt nokit_cell A CK VDD VSS Y", "N1 n1 A VSS VSS nmos_rvt l=20n nfin=1",
            "N2 x CK n1 VSS nmos_rvt l=20n nfin=1", "N3 x A VDD VDD pmos_rvt l=20n nfin=1",
            "N4 Y x VSS VSS nmos_rvt l=20n nfin=1", "N5 Y x VDD VDD pmos_rvt l=20n nfin=1", ".ends"]
    lines = settle.input_stage(cell, "A")
    assert lines[1] == ".subckt nokit_cell_input A CK VDD VSS x"
    assert [line.split()[0] for line in lines[2:-1]] == ["N1", "N2", "N3"]
    with pytest.raises(settle.SettleError):
        settle.input_stage(cell, "B")
    with pytest.raises(settle.SettleError):
        settle.input_stage(cell, "Y")


def test_kit_cells_refuse_a_missing_cell_or_netlist(tmp_path):
    say("kit cells: a missing netlist or cell fails")
    with pytest.raises(settle.SettleError):
        settle.kit_cells_text(tmp_path / "none.cdl")
    (tmp_path / "cells.cdl").write_text(".SUBCKT INVx1_ASAP7_75t_R A VDD VSS Y\n"
                                        "MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3\n.ENDS\n")
    assert "NMM0 Y A VSS VSS nmos_rvt l=20n nfin=3" in settle.kit_cells_text(tmp_path / "cells.cdl",
                                                                              ("INVx1_ASAP7_75t_R",))
    with pytest.raises(settle.SettleError):
        settle.kit_cells_text(tmp_path / "cells.cdl", ("INVx1_ASAP7_75t_R", "nokit_cell"))


def test_deck_has_no_ideal_part_between_detector_and_logic():
    say("deck: no B, E, F, G or H element, early straight into the bridge, the kit cells' input stages "
        "and a matched dummy load it")
    deck = settle.DECK.read_text() + settle.EDGE_DECK.read_text()
    elements = [line.split()[0] for line in deck.splitlines() if line.strip() and line[0] not in "*.+"]
    assert not [name for name in elements if name[0].upper() in "BEFGH"]
    assert "Alogic_in [logic_clk early]" in deck
    assert "Xearly_load early logic_clk sample_clk vdd 0 early_load" in deck
    assert "Xearly_b_load early_b logic_clk sample_clk vdd 0 early_load" in deck
    assert "Xsample d vdd vss mh leaf sample_clk DFFASRHQNx1_ASAP7_75t_R_input" in deck
    assert "Xp d vss vdd vss p NOR2x1_ASAP7_75t_R_input" in deck
    assert ".ic v(xearly_load.mh)={vdd} v(xearly_b_load.mh)=0" in deck
    stimulus = settle.stimulus_text(stand_in_setup(cycles=5))
    assert "logic_clk" not in stimulus and "window" not in stimulus


def test_wrapper_dithers_on_the_prescaler_and_applies_p_from_its_delay(tmp_path):
    say("cosim: the preset crosses before the release, every period follows its logged fine code and p, "
        "p takes each decision P_DELAY_PS after early changes, and the fine code dithers")
    setup = stand_in_setup(fine_preset=12, cycles=400, early_stop=False)
    _, log = ideal_run(tmp_path, setup, cycles=420)
    record = settle.read_log(log)
    oscillator = setup.oscillator
    edges, fine, p = record["edges_ps"], record["edge_fine"], record["edge_p"]

    # The first period runs at the preset, not at the reset code 16
    assert fine[0] == 12
    assert edges[0] > record["release_ps"] - settle.REFERENCE_PS

    # Each period is the table's at its fine code, less p's step
    expected = oscillator.periods_ps[fine[:-1]] - p[:-1] * oscillator.proportional_ps
    assert np.diff(edges) == pytest.approx(expected, abs=1e-3)

    # p is not the detector's decision of the last edge at least P_DELAY_PS old
    # The ideal detector changes early on the reference edge itself.
    edge = np.searchsorted(record["reference_ps"] + setup.p_delay_ps, edges, side="right") - 1
    taken = edge >= 0
    assert np.all(p[taken] == 1 - record["early"][edge[taken]])
    assert np.any(np.diff(p) != 0)

    # The fine code moves inside a reference period in the held lock
    late = edges > record["reference_ps"][-100]
    per_cycle = [set(fine[late & (edges >= start) & (edges < start + settle.REFERENCE_PS)])
                 for start in record["reference_ps"][-100:-1]]
    assert max(len(codes) for codes in per_cycle) == 2


def test_tree_lag_by_corner():
    say("clock tree: the lag of each corner reaches the wrapper, an unknown corner fails")
    assert settle.tree_ps({"name": "ss_hot"}) == settle.TREE_PS["ss_hot"]
    text = settle.config_text(stand_in_setup(), settle.tree_ps({"name": "ff_cold"}))
    assert f"localparam real CLOCK_LEAD_PS = {settle.TREE_PS['ff_cold']:.4f};" in text
    with pytest.raises(settle.SettleError):
        settle.tree_ps({"name": "nokit"})


def test_pace_covers_the_logic_clock_after_its_lag():
    say("stimulus: a second pace window follows each edge by the logic clock's lag")
    edges = np.array([1000.0, 5000.0])
    slow = pace_times(settle.pace_pwl(edges, np.full(2, 4000.0), lag_ps=settle.TREE_PS["ss_hot"]))
    end = 1000.0 + settle.TREE_PS["ss_hot"] + settle.PACE_LOGIC_WINDOW_PS[1]
    assert np.any(np.abs(slow - end) < settle.PACE_PS) and not np.any((slow > end + 5.0) & (slow < 2800.0))
    assert np.any(np.abs(slow - (3000.0 + end - 1000.0)) < settle.PACE_PS)
    typical = pace_times(settle.pace_pwl(edges, np.full(2, 4000.0)))
    assert typical.size < slow.size


def test_setup_read_back_from_its_configuration(tmp_path):
    say("config: a run folder's settle_config.vh gives back its setup, a garbled one fails")
    setup = stand_in_setup(p_delay_ps=95.5, fine_preset=11)
    setup.oscillator.coarse = 40
    path = tmp_path / "settle_config.vh"
    path.write_text(settle.config_text(setup))
    again = settle.setup_from_config(path)
    assert settle.config_text(again) == settle.config_text(setup)
    path.write_text(settle.config_text(setup).replace("P_DELAY_PS", "P_DELAY"))
    with pytest.raises(settle.SettleError):
        settle.setup_from_config(path)
