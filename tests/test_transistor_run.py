"""Ten-cycle transistor run tests"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import transistor_run  # noqa: E402
from measure import MeasureError  # noqa: E402
from transistor_run import CROSS_PS, CYCLES, DIVIDE, FAST_PS, REFERENCE_PS, Hold, RunError  # noqa: E402

VDD = 0.7
RELEASE = 12
STEP = 1e-12


def square(time, rises, high_ps):
    """Return a clock with 10 ps linear edges, high for high_ps after each rise."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / 10e-12, 0.0, 1.0)
        down = np.clip((time - rise - high_ps * 1e-12) / 10e-12, 0.0, 1.0)
        wave += up - down
    return VDD * wave


def level(time, changes, start=0):
    """Return a logic level that takes each (time, value) from that time on."""
    wave = np.full(time.size, float(start))
    for when, value in changes:
        wave[time >= when] = value
    return VDD * wave


def waves(errors_ps, corrections, counts=None, jitter_ps=None, current=-10e-3):
    """Return waveforms of a ten-cycle run with the given phase errors and corrections."""
    edges = 1e-12 * transistor_run.reference_edges(RELEASE, 0.0, RELEASE + CYCLES + 1)
    stop = edges[-1] + 0.6 * REFERENCE_PS * 1e-12
    time = np.arange(0.0, stop, STEP)

    # Reference edges and the feedback edges against them
    judged = edges[RELEASE:]
    feedback = judged + 1e-12 * np.asarray(errors_ps)

    # Oscillator edges, sixteen a cycle unless told otherwise
    counts = [DIVIDE] * CYCLES if counts is None else counts
    oscillator = [feedback[0] - 40e-12 - 250e-12 * k for k in range(DIVIDE, 0, -1)]
    for cycle, count in enumerate(counts):
        span = feedback[cycle + 1] - feedback[cycle]
        oscillator += list(feedback[cycle] - 40e-12 + span * np.arange(count) / count)
    oscillator += list(feedback[-1] - 40e-12 + 250e-12 * np.arange(DIVIDE))

    # Phase 0 on the 250 ps grid
    phase = judged[0] + 30e-12 + 250e-12 * np.arange(CYCLES * DIVIDE + 8)
    if jitter_ps is not None:
        phase[: len(jitter_ps)] += 1e-12 * np.asarray(jitter_ps)

    # p just after the edge of each decision
    changes = [(judged[k] + 50e-12, value) for k, value in enumerate(corrections)]
    hold = [(edges[RELEASE - 1] + 30e-12, 1)]
    return {
        "time": time,
        "v(ref_clk)": square(time, edges, 0.5 * FAST_PS),
        "v(fb)": square(time, feedback, 2000.0),
        "v(xtop.tap)": square(time, oscillator, 100.0),
        "v(ph0)": square(time, phase, 100.0),
        "v(p)": level(time, changes),
        "v(hold_n)": level(time, hold),
        "i(vanalog)": np.full(time.size, current),
    }


def analyse(data, offset=2.0, window=1.0):
    return transistor_run.analyse(data, RELEASE, VDD, offset, window)


# Reference edges and stimulus

def test_reference_edges_switch_to_the_reference_period_after_release():
    edges = transistor_run.reference_edges(RELEASE, 37.0, RELEASE + 3)
    assert edges[:RELEASE] == pytest.approx(FAST_PS * np.arange(1, RELEASE + 1))
    assert np.diff(edges[RELEASE - 1:]) == pytest.approx([REFERENCE_PS + 37.0, REFERENCE_PS, REFERENCE_PS])


def test_reference_edges_give_the_preset_time_to_cross():
    print("stimulus: the cycles from the preset's toggle to the fall of hold_n last CROSS_PS together")
    edges = transistor_run.reference_edges(14, 0.0, 16, (7, 8))
    periods = np.diff(np.concatenate(([0.0], edges)))
    assert periods[7] == pytest.approx(CROSS_PS)
    assert np.delete(periods[:14], 7) == pytest.approx(FAST_PS)
    spread = np.diff(transistor_run.reference_edges(14, 0.0, 16, (5, 9)))
    assert spread[4:8] == pytest.approx(CROSS_PS / 4)
    for crossing in ((0, 8), (8, 8), (7, 15)):
        with pytest.raises(RunError):
            transistor_run.reference_edges(14, 0.0, 16, crossing)


def test_stimulus_centres_each_edge_and_sets_the_run():
    edges = transistor_run.reference_edges(2, 0.0, 3)
    text = transistor_run.stimulus_text(edges, 9000.0, "test")
    assert text.startswith("* Ten-cycle run stimulus")
    assert f"+ {(FAST_PS - 10) * 1e-12:.6e} 0" in text and f"+ {(FAST_PS + 10) * 1e-12:.6e} {{vdd}}" in text
    assert f"+ {(1.5 * FAST_PS - 10) * 1e-12:.6e} {{vdd}}" in text
    assert f"+ {(1.5 * FAST_PS + 10) * 1e-12:.6e} 0" in text
    assert f"+ {(2 * FAST_PS + REFERENCE_PS - 10) * 1e-12:.6e} 0" in text
    assert ".csparam stop_time=9.000000e-09" in text


def test_stimulus_stops_only_the_pre_run():
    print("stimulus: the pre-run stops on fb and ref_clk at the given level, the ten cycles run to their end")
    edges = transistor_run.reference_edges(2, 0.0, 3)
    main = transistor_run.stimulus_text(edges, 9000.0, "ten cycles")
    assert ".csparam stop_on_feedback=0" in main
    prerun = transistor_run.stimulus_text(edges, 9000.0, "pre-run", stop_level=0.35, stop_after_ps=3000.0)
    assert ".csparam stop_on_feedback=1" in prerun and ".csparam stop_level=0.35" in prerun
    assert ".csparam stop_after=3.000000e-09" in prerun
    assert ".csparam stop_time=9.000000e-09" in prerun


def control_block(deck):
    """Return the lines of a deck's .control block."""
    lines = deck.read_text().splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


@pytest.mark.parametrize("fb_ps, stop_ns", [(4300.0, 4.3), (3950.0, 4.0), (None, 9.0)])
def test_deck_stops_at_the_later_of_fb_and_ref_clk(tmp_path, fb_ps, stop_ns):
    print(f"pre-run: fb rising at {fb_ps} ps and the reference at 4000 ps end the deck at {stop_ns} ns")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the deck's stop can't be checked")

    # Stand in for the top: fb high until 2.3 ns as after the release, ref_clk high over 1 to 1.1 ns and from 4 ns
    rise = "" if fb_ps is None else f" {fb_ps - 10:.0f}p 0 {fb_ps + 10:.0f}p 0.7"
    control = [line for line in control_block(transistor_run.DECK)
               if not line.startswith(("write", "set filetype", "rusage", "save"))]
    deck = ["* Pre-run stop check", "Vref ref_clk 0 pwl(0 0 1n 0 1.01n 0.7 1.1n 0.7 1.11n 0 4n 0 4.01n 0.7)",
            f"Vfb fb 0 pwl(0 0.7 2.3n 0.7 2.31n 0{rise})", "Rref ref_clk 0 1k", "Rfb fb 0 1k",
            ".csparam stop_time=9e-9", ".csparam max_step=10e-12", ".csparam stop_on_feedback=1",
            ".csparam stop_level=0.35", ".csparam stop_after=3e-9",
            ".control", *control, "let last = time[length(time) - 1]", "print last", ".endc", ".end"]
    (tmp_path / "stop.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "stop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"^last\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert found, result.stdout + result.stderr
    assert float(found[-1]) == pytest.approx(stop_ns * 1e-9, abs=15e-12)


def test_detector_figures_are_asked_for_after_the_runs(tmp_path, monkeypatch):
    print("run: a detector given as a function is called once, after both ngspice runs")
    calls = []
    monkeypatch.setattr(transistor_run, "prepare", lambda folder, corner, wires: (VDD, 3.0))
    monkeypatch.setattr(transistor_run, "count_devices", lambda texts, top: 965)
    monkeypatch.setattr(transistor_run, "build_logic", lambda folder, codes: Hold(RELEASE, 7, 8))
    (tmp_path / "cells.spice").write_text("* cells\n")

    def simulate(folder, edges, stop_ps, label, timeout, step_ps=3.0, stop_level=None, stop_after_ps=0.0):
        calls.append((label, stop_level))
        if stop_level is not None:
            assert stop_after_ps == pytest.approx(edges[RELEASE - 1] + 0.75 * REFERENCE_PS)
        return {"time": np.array([0.0, 1e-12 * stop_ps])}

    def detector():
        calls.append("detector")
        return 2.0, 1.0

    def analyse(waves, release, vdd, offset, window):
        calls.append(("analyse", offset, window))
        return {"tran_counts": [16], "tran_phase_errors_ps": [0.0], "tran_corrections": [1]}

    monkeypatch.setattr(transistor_run, "simulate", simulate)
    monkeypatch.setattr(transistor_run, "check_release", lambda waves, edges, release, vdd: None)
    monkeypatch.setattr(transistor_run, "first_phase", lambda waves, release, vdd: 12.0)
    monkeypatch.setattr(transistor_run, "analyse", analyse)
    monkeypatch.setattr(transistor_run, "read_steps", lambda path: (np.zeros(1), np.zeros(1, dtype=int)))
    monkeypatch.setattr(transistor_run, "counter_figures", lambda *args: {
        "tran_counter_errors": 0, "tran_counter_cycles": 13, "tran_counter_missed": 0, "tran_counter_close": 0,
        "tran_counter_expected": [4], "tran_counter_read": [4], "tran_counter_wrong": []})
    monkeypatch.setattr(transistor_run, "read_codes", lambda path: (np.zeros(1), np.full(1, 20), np.zeros(1)))
    monkeypatch.setattr(transistor_run, "check_crossing", lambda *args: (calls.append("crossed"), 0.0)[1])
    monkeypatch.setattr(transistor_run, "clock_edges", lambda waves, name, vdd: np.zeros(RELEASE + CYCLES + 1))
    monkeypatch.setattr(transistor_run, "code_figures", lambda *args: {
        "tran_fine_mean": np.full(CYCLES, 20.0), "tran_fine_changes": 0, "tran_p_delay_ps": 40.0, "tran_p_moves": 1})
    transistor_run.run(tmp_path, "tt", (1, 44, 20), detector, wires=2.0)
    assert calls == [("pre-run", 0.5 * VDD), "crossed", ("ten cycles", None), "crossed", "detector",
                     ("analyse", 2.0, 1.0)]


def test_config_refuses_codes_outside_the_banks():
    assert "COARSE_PRESET = 6'd40" in transistor_run.config_text((1, 40, 16))
    for codes in ((4, 32, 16), (1, 64, 16), (1, 32, 32), (-1, 32, 16)):
        with pytest.raises(RunError):
            transistor_run.config_text(codes)


def test_logic_releases_on_the_fourteenth_edge(tmp_path):
    print("logic: the manual codes release the dividers on edge 14, after one measurement cycle, and the "
          "preset toggles on edge 7 with hold_n high until edge 8")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH, so this check can't run")
    assert transistor_run.build_logic(tmp_path, (1, 32, 20)) == Hold(14, 7, 8)
    assert (tmp_path / "tran_logic.vvp").exists()
    times, steps = transistor_run.read_steps(tmp_path / transistor_run.STEPS)
    assert times[:3] * 1e12 == pytest.approx([FAST_PS, 2 * FAST_PS, 3 * FAST_PS])
    assert not np.any(steps)

    # With no prescaler edge the fine code stays at its reset value, and p follows track
    code_times, fines, values = transistor_run.read_codes(tmp_path / transistor_run.CODES)
    assert set(fines) == {16}
    assert values[0] == 0 and values[-1] == 1

    # The reset word's fine code 16 has nothing to cross
    assert transistor_run.build_logic(tmp_path, (1, 32, 16)) == Hold(14)


PROBE = "hold_rise = 4\nhold_fall = 5\nhold_rise = 6\nhandover = 7\nhold_fall = 8\nhold_rise = 14\nhandover = 15\n"


def test_hold_sequence_reads_the_probe():
    print("logic: the probe's rises, falls and toggles give the release, the toggle and the fall")
    assert transistor_run.hold_sequence(PROBE) == Hold(14, 7, 8)
    assert transistor_run.hold_sequence(PROBE).crossing == (7, 8)
    assert transistor_run.hold_sequence(PROBE.replace("handover = 7\n", "")).crossing is None


@pytest.mark.parametrize("text", [
    "",
    PROBE.replace("hold_fall = 8\n", ""),
    PROBE.replace("handover = 7", "handover = 5"),
    PROBE.replace("hold_fall = 8\n", "hold_fall = 7\n"),
    "hold_rise = 2\nhold_rise = 4\nhold_rise = 6\nhandover = 7\nhold_fall = 8\nhold_rise = 14\n",
    PROBE.replace("hold_rise = 14", "hold_rise = 33"),
])
def test_hold_sequence_refuses_a_preset_that_cannot_cross(text):
    print(f"logic: refuses the probe output {text!r}")
    with pytest.raises(RunError):
        transistor_run.hold_sequence(text)



def test_first_phase_skips_feedback_edges_before_the_release():
    print("pre-run: fb edges while the preset crosses are not the first edge after the release")
    edges = 1e-12 * transistor_run.reference_edges(RELEASE, 0.0, RELEASE + 2)
    time = np.arange(0.0, edges[-1] + 1e-9, STEP)
    feedback = [edges[RELEASE - 6] + 100e-12, edges[RELEASE] + 37e-12]
    data = {"time": time, "v(ref_clk)": square(time, edges, 0.5 * FAST_PS), "v(fb)": square(time, feedback, 500.0)}
    assert transistor_run.first_phase(data, RELEASE, VDD) == pytest.approx(37.0, abs=0.5)
    data["v(fb)"] = square(time, feedback[:1], 500.0)
    with pytest.raises(RunError):
        transistor_run.first_phase(data, RELEASE, VDD)

# Figures from known waveforms

def test_locked_run_gives_clean_figures():
    errors = [3.0, -8.0, 6.0, -5.0, 9.0, -4.0, 7.0, -6.0, 5.0, -7.0, 4.0]
    corrections = [1, 0, 1, 0, 1, 0, 1, 0, 1, 0]
    figures = analyse(waves(errors, corrections))
    assert list(figures["tran_counts"]) == [DIVIDE] * CYCLES
    assert figures["tran_count_errors"] == 0
    assert figures["tran_wrong_sign"] == 0
    assert figures["tran_power_mw"] == pytest.approx(7.0, rel=1e-3)
    assert figures["tran_tie_pp_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["tran_phase_errors_ps"] == pytest.approx(errors, abs=0.05)


def test_wrong_count_is_found_first_or_last():
    errors = [0.0] * (CYCLES + 1)
    corrections = [1] * CYCLES
    first = analyse(waves(errors, corrections, counts=[15] + [DIVIDE] * (CYCLES - 1)))
    last = analyse(waves(errors, corrections, counts=[DIVIDE] * (CYCLES - 1) + [17]))
    assert list(first["tran_counts"]) == [15] + [DIVIDE] * (CYCLES - 1)
    assert first["tran_count_errors"] == 1
    assert list(last["tran_counts"]) == [DIVIDE] * (CYCLES - 1) + [17]
    assert last["tran_count_errors"] == 1


def test_swapped_corrections_are_all_wrong():
    errors = [20.0, -20.0] * 5 + [20.0]
    right = analyse(waves(errors, [1, 0] * 5))
    swapped = analyse(waves(errors, [0, 1] * 5))
    assert right["tran_wrong_sign"] == 0
    assert swapped["tran_wrong_sign"] == CYCLES


def test_corrections_inside_the_dead_zone_are_not_judged():
    errors = [2.5, -2.5] * 5 + [2.5]
    figures = analyse(waves(errors, [0, 1] * 5), offset=2.0, window=1.0)
    assert figures["tran_wrong_sign"] == 0


def test_wrong_correction_is_found_first_or_last():
    errors = [20.0] * (CYCLES + 1)
    first = analyse(waves(errors, [0] + [1] * (CYCLES - 1)))
    last = analyse(waves(errors, [1] * (CYCLES - 1) + [0]))
    assert first["tran_wrong_sign"] == 1
    assert last["tran_wrong_sign"] == 1


def test_tie_of_a_displaced_phase_edge():
    errors = [0.0] * (CYCLES + 1)
    early = analyse(waves(errors, [1] * CYCLES, jitter_ps=[0, 6.0] + [0] * 100 + [-3.0]))
    late = analyse(waves(errors, [1] * CYCLES, jitter_ps=[0, -3.0] + [0] * 100 + [6.0]))
    assert early["tran_tie_pp_ps"] == pytest.approx(9.0, abs=0.1)
    assert late["tran_tie_pp_ps"] == pytest.approx(9.0, abs=0.1)


def test_power_follows_the_supply_current():
    errors = [0.0] * (CYCLES + 1)
    figures = analyse(waves(errors, [1] * CYCLES, current=-20e-3))
    assert figures["tran_power_mw"] == pytest.approx(14.0, rel=1e-3)
    with pytest.raises(MeasureError):
        analyse(waves(errors, [1] * CYCLES, current=20e-3))


# Broken runs

def test_short_run_fails():
    data = waves([0.0] * (CYCLES + 1), [1] * CYCLES)
    cut = data["time"] < data["time"][-1] - 2.6e-9
    with pytest.raises((RunError, MeasureError)):
        analyse({name: values[cut] for name, values in data.items()})


def test_slipped_feedback_fails():
    errors = [0.0] * 5 + [2500.0] + [0.0] * 5
    with pytest.raises((RunError, MeasureError)):
        analyse(waves(errors, [1] * CYCLES))


def test_release_on_the_wrong_edge_fails():
    data = waves([0.0] * (CYCLES + 1), [1] * CYCLES)
    edges = transistor_run.reference_edges(RELEASE, 0.0, RELEASE + CYCLES + 1)
    transistor_run.check_release(data, edges, RELEASE, VDD)
    with pytest.raises(RunError):
        transistor_run.check_release(data, edges, RELEASE - 1, VDD)
    data["v(hold_n)"] = np.zeros_like(data["time"])
    with pytest.raises(RunError):
        transistor_run.check_release(data, edges, RELEASE, VDD)


# Device count

def test_device_count_expands_children():
    leaf = ".subckt leaf a b vdd vss\nNn b a vss vss nmos_rvt l=20n nfin=2\nNp b a vdd vdd pmos_rvt l=20n nfin=2\n.ends leaf\n"
    middle = ".subckt middle a b vdd vss\nX1 a m vdd vss leaf\nX2 m b vdd vss\n+ leaf\nCw_m m vss {cwire}\n.ends middle\n"
    top = ".subckt top a b vdd vss\nX1 a c vdd vss middle\nX2 c b vdd vss leaf\nNx c a vss vss nmos_rvt\n.ends top\n"
    assert transistor_run.count_devices([leaf, middle, top], "top") == 7
    assert transistor_run.count_devices([leaf, middle], "middle") == 4
    with pytest.raises(RunError):
        transistor_run.count_devices([middle, top], "top")


# Log check around the logic bridge

def failing_run(text):
    def run(deck, folder, timeout=600, expect=("tran",)):
        (Path(folder) / (deck.stem + ".log")).write_text(text)
        raise transistor_run.spice.SimulationError("'Error:' in the log")
    return run


def test_bridge_time_reversal_alone_passes(tmp_path, monkeypatch):
    text = ("Error: time reversal (6.0275e-09->6.027040337e-09) in Icarus Shim VPI!\n"
            "Total analysis time (seconds) = 182.2\n")
    monkeypatch.setattr(transistor_run.spice, "run", failing_run(text))
    assert "Total analysis time" in transistor_run.run_deck(tmp_path, 10)


def test_stopped_pre_run_with_time_reversal_passes(tmp_path, monkeypatch):
    print("pre-run: a run ended by its stop, with only the bridge's time reversal, passes without an analysis time")
    text = ("Error: time reversal (6.0275e-09->6.027040337e-09) in Icarus Shim VPI!\n"
            "Simulation interrupted due to stop breakpoint at 6.45e-09\n")
    monkeypatch.setattr(transistor_run.spice, "run", failing_run(text))
    assert "interrupted" in transistor_run.run_deck(tmp_path, 10, expect=())
    with pytest.raises(transistor_run.spice.SimulationError):
        transistor_run.run_deck(tmp_path, 10)


def test_other_failures_still_stop_the_run(tmp_path, monkeypatch):
    for text in ("Error: time reversal (1e-09->0.9e-09) in Icarus Shim VPI!\ntran simulation(s) aborted\n"
                 "Total analysis time (seconds) = 1\n",
                 "Error: time reversal (1e-09->0.9e-09) in Icarus Shim VPI!\n",
                 "Error: no such vector\nTotal analysis time (seconds) = 1\n"):
        monkeypatch.setattr(transistor_run.spice, "run", failing_run(text))
        with pytest.raises(transistor_run.spice.SimulationError):
            transistor_run.run_deck(tmp_path, 10)


# Counter check

def counter_waves(latency=transistor_run.COUNTER_LATENCY, delay_ps=35.0):
    """Return a run's clock pin, prescaler and count pin waveforms and a right counter's log.

    The prescaler starts 1.1 ns after the release edge and runs at 1 GHz, so
    the count steps go 0 before the release, then 3 and 4 a cycle.
    """
    edges = 1e-12 * transistor_run.reference_edges(RELEASE, 0.0, RELEASE + CYCLES + 1)
    stop = edges[-1] + 0.6 * REFERENCE_PS * 1e-12
    time = np.arange(0.0, stop, STEP)
    instants = edges + 10e-12
    prescaler = np.arange(edges[RELEASE - 1] + 1100e-12, stop - 600e-12, 1000e-12)
    arrivals = prescaler + delay_ps * 1e-12

    # Gray count at the inverting count pins
    gray = [count % 16 ^ (count % 16 >> 1) for count in range(1, prescaler.size + 1)]
    data = {"time": time, "v(clock_in)": square(time, instants, 0.5 * FAST_PS),
            "v(quarter)": square(time, prescaler, 500.0)}
    for bit in range(4):
        changes = [(when, 1 - (value >> bit & 1)) for when, value in zip(arrivals, gray)]
        data[f"v(g{bit}_in)"] = level(time, changes, start=1)

    # Count steps of a right counter, logged 1 ps after each edge
    samples = np.searchsorted(arrivals, instants, side="right")
    steps = np.zeros(instants.size, dtype=int)
    for edge in range(latency + 1, instants.size):
        steps[edge] = (samples[edge - latency] - samples[edge - latency - 1]) % 16
    return data, instants + 1e-12, steps


def counter(data, times, steps, tolerance=0.0):
    return transistor_run.counter_figures(data, times, steps, RELEASE, VDD, tolerance)


def test_counter_check_passes_a_right_counter():
    print("counter: a right counter's steps match the prescaler edges on the waveform")
    figures = counter(*counter_waves())
    assert figures["tran_counter_errors"] == 0
    assert figures["tran_counter_missed"] == 0
    assert list(figures["tran_counter_expected"][:7]) == [0, 0, 0, 0, 3, 4, 4]
    assert list(figures["tran_counter_read"]) == list(figures["tran_counter_expected"])


def test_counter_check_finds_one_wrong_step_at_its_cycle():
    print("counter: one wrong step is found in the cycle it counts")
    data, times, steps = counter_waves()
    latency = transistor_run.COUNTER_LATENCY
    wrong = steps.copy()
    wrong[RELEASE + 3 + latency - 1] = 5
    figures = counter(data, times, wrong)
    assert figures["tran_counter_errors"] == 1
    assert list(figures["tran_counter_wrong"]) == [3]
    first = steps.copy()
    first[RELEASE - 1 - transistor_run.COUNTER_BEFORE + 1 + latency] = 1
    assert counter(data, times, first)["tran_counter_errors"] == 1


def test_counter_check_catches_a_latency_off_by_one():
    print("counter: a counter one edge early or late fails at the release")
    latency = transistor_run.COUNTER_LATENCY
    for other in (latency - 1, latency + 1):
        assert counter(*counter_waves(latency=other))["tran_counter_errors"] >= 2


def test_counter_check_counts_a_missed_prescaler_edge():
    print("counter: a prescaler edge that moves no count bit is counted and shows as a wrong step")
    data, times, steps = counter_waves()
    edges = 1e-12 * transistor_run.reference_edges(RELEASE, 0.0, RELEASE + CYCLES + 1)
    quarter = np.arange(edges[RELEASE - 1] + 1100e-12, data["time"][-1] - 600e-12, 1000e-12)
    extra = edges[RELEASE + 4] + 600e-12
    data["v(quarter)"] = square(data["time"], np.sort(np.append(quarter, extra)), 200.0)
    figures = counter(data, times, steps)
    assert figures["tran_counter_missed"] == 1
    assert figures["tran_counter_errors"] == 1


def test_counter_check_refuses_a_broken_log():
    print("counter: a log that misses an edge, or a garbled log, fails")
    data, times, steps = counter_waves()
    with pytest.raises(RunError):
        counter(data, np.delete(times, RELEASE + 2), np.delete(steps, RELEASE + 2))
    with pytest.raises(RunError):
        counter(data, times[:RELEASE], steps[:RELEASE])


@pytest.mark.parametrize("lines", [
    ["S 500.0 0000", "S 1000.0 00x0"],
    ["S 500.0 0000", "S 1000.0 000"],
    ["S 500.0 0000", "T 1000.0 0000"],
    ["S five 0000"],
    ["# header only"],
])
def test_read_steps_refuses_garbled_logs(tmp_path, lines):
    print(f"counter: refuses the log {lines}")
    path = tmp_path / "tran_steps.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RunError):
        transistor_run.read_steps(path)
    with pytest.raises(RunError):
        transistor_run.read_steps(tmp_path / "none.txt")


def test_read_steps_reads_times_and_steps(tmp_path):
    path = tmp_path / "tran_steps.txt"
    path.write_text("# count_step\nS 500.0000 0000\nS 4500.0000 0100\nS 8500.0000 1111\n")
    times, steps = transistor_run.read_steps(path)
    assert times == pytest.approx([500e-12, 4500e-12, 8500e-12])
    assert list(steps) == [0, 4, 15]


# Fine code and p

def write_codes(path, lines):
    path.write_text("# fine code and p\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("lines", [
    ["C 0.0 16 0", "C 10.0 16 x"],
    ["C 0.0 16 0", "C 10.0 32 1"],
    ["C 0.0 16"],
    ["D 0.0 16 0"],
    ["C five 16 0"],
    ["C 10.0 16 0", "C 5.0 17 0"],
    [],
])
def test_read_codes_refuses_garbled_logs(tmp_path, lines):
    print(f"codes: refuses the log {lines}")
    with pytest.raises(RunError):
        transistor_run.read_codes(write_codes(tmp_path / "tran_codes.txt", lines))
    with pytest.raises(RunError):
        transistor_run.read_codes(tmp_path / "none.txt")


def code_waves(p_changes):
    """Return a clock pin with the run's edges and p with the given changes, with code log times."""
    edges = 1e-12 * transistor_run.reference_edges(RELEASE, 0.0, RELEASE + CYCLES + 1)
    time = np.arange(0.0, edges[-1] + 1e-9, STEP)
    return edges, {"time": time, "v(clock_in)": square(time, edges + 20e-12, 0.5 * FAST_PS),
                   "v(p)": level(time, p_changes)}


def test_check_crossing_wants_the_preset_at_the_release():
    print("codes: the preset fine code at the release edge passes, the reset code fails")
    edges, data = code_waves([])
    release_time = edges[RELEASE - 1] + 20e-12
    crossed = np.array([0.0, release_time - 1e-9]), np.array([16, 21])
    instant = transistor_run.check_crossing(data, *crossed, RELEASE, 21, VDD)
    assert instant == pytest.approx(release_time + 5e-12, abs=1.5e-12)
    late = np.array([0.0, release_time + 50e-12]), np.array([16, 21])
    for times, fines in (late, (np.array([release_time + 20e-12]), np.array([21]))):
        with pytest.raises(RunError):
            transistor_run.check_crossing(data, times, fines, RELEASE, 21, VDD)


def test_code_figures_weigh_the_dither_and_time_p():
    print("codes: a half-time dither reads 20.5 a cycle, and p's delay runs from the reference edge")
    edges, data = code_waves([])
    judged = edges[RELEASE:RELEASE + CYCLES + 1]
    times = [0.0]
    fines = [20]
    for start in judged[:-1]:
        times += [start + 1000e-12, start + 3000e-12]
        fines += [21, 20]
    _, data = code_waves([(judged[2] + 60e-12, 1), (judged[5] + 80e-12, 0)])
    figures = transistor_run.code_figures(data, np.array(times), np.array(fines), judged, VDD)
    assert figures["tran_fine_mean"] == pytest.approx(np.full(CYCLES, 20.5), abs=1e-3)
    assert figures["tran_fine_changes"] == 2 * CYCLES
    assert figures["tran_p_moves"] == 2
    assert figures["tran_p_delay_ps"] == pytest.approx(80.0, abs=2.0)
