"""Finder codes in the loop bench"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import finder_codes  # noqa: E402
import loop  # noqa: E402
import settle  # noqa: E402
from finder_codes import FinderError  # noqa: E402
from model import finder as finder_model  # noqa: E402

MIDS = [639, 858, 1149, 1536]


def say(message):
    print(message, file=sys.stderr, flush=True)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the finder run can't be checked")
    say("finder: compiling the finder run with rtl/")
    return finder_codes.build(tmp_path_factory.mktemp("finder"))


# Finder run on known counts

def test_finder_picks_and_solves_a_hand_worked_case(image):
    say("finder: mids 639, 858, 1149, 1536 and top 1300 at N = 16 give range 1, coarse 47, fine 14")
    # W_mid = 19554, W_top = 12906, W_target = 16384, so the code is 46.78
    assert finder_codes.pick(image, MIDS, 1) == 1
    assert finder_codes.solve(image, MIDS, 1300, 1) == (1, 47, 14)


def test_finder_picks_by_n(image):
    say("finder: the same mids pick range 0 at N = 12")
    assert finder_codes.pick(image, MIDS, 0) == 0


@pytest.mark.parametrize("top, n16", [(1250, 1), (1400, 1), (1000, 0), (1100, 0)])
def test_finder_run_matches_the_model(image, top, n16):
    say(f"finder: top count {top} at n16 = {n16} solves as model/finder.py does")
    band = finder_model.pick_range(MIDS, n16)
    coarse, fine, error = finder_model.solve(MIDS[band], top, n16)
    assert error == 0
    assert finder_codes.solve(image, MIDS, top, n16) == (band, coarse, fine)


def test_finder_error_fails(image):
    say("finder: mids far below the target flag an error, which fails the run")
    with pytest.raises(FinderError):
        finder_codes.pick(image, [100, 120, 130, 140], 1)
    with pytest.raises(FinderError):
        finder_codes.solve(image, [100, 120, 130, 140], 200, 1)


def test_finder_refuses_counts_outside_12_bits(image):
    with pytest.raises(FinderError):
        finder_codes.pick(image, [639, 858, 1149, 4096], 1)
    with pytest.raises(FinderError):
        finder_codes.pick(image, [639, 858, 1149], 1)


# Output of the finder run

@pytest.mark.parametrize("text", [
    "range = 1\npick_error = 0\ncoarse = 47\nfine = 14\n",
    "range = 1\npick_error = 0\ncoarse = 47\nfine = x\nerror = 0\n",
    "range = 1\npick_error = 0\ncoarse = 47\nfine = 14\nerror = 0\nerror = 0\n",
    "range = 1\npick_error = 0\ncoarse = 47\nfine = 14\nerror = 0\nfinder_run: no solve_done within 2000 cycles\n",
    "",
])
def test_garbled_finder_output_fails(monkeypatch, text):
    say(f"finder: refuses the output {text!r}")
    monkeypatch.setattr(finder_codes, "simulate", lambda image, counts, n16: text)
    with pytest.raises(FinderError):
        finder_codes.solve("unused", MIDS, 1300, 1)


def test_finder_output_is_read(monkeypatch):
    text = "range = 2\npick_error = 0\ncoarse = 40\nfine = 9\nerror = 0\nfinder_run.sv:168: $finish called at 5380000 (1ps)\n"
    monkeypatch.setattr(finder_codes, "simulate", lambda image, counts, n16: text)
    assert finder_codes.solve("unused", MIDS, 1300, 1) == (2, 40, 9)


# Counts from frequencies

def test_gate_counts_scale_with_frequency():
    say("finder: 4 GHz reads 1024 over a gate, 2 GHz 512, 3 GHz 768")
    assert finder_codes.gate_counts([4.0, 2.0, 3.0], 0.5) == [1024, 512, 768]
    assert finder_codes.gate_counts([4.0009], 0.0) == [1024]
    with pytest.raises(FinderError):
        finder_codes.gate_counts([-1.0], 0.5)
    with pytest.raises(FinderError):
        finder_codes.gate_counts([float("nan")], 0.5)


# The loop bench's use of the finder

def linear_dco(band, coarse, fine, proportional=0):
    """Return GHz of a stand-in DCO linear in period: ranges 1.34 apart, 10.3 fine codes a coarse step."""
    mid_ps = 400.0 / 1.34 ** band
    coarse_ps = mid_ps / 63.0
    period = mid_ps - coarse_ps * (coarse - 32) - coarse_ps / 10.3 * (fine - 16) - 0.25 * coarse_ps / 10.3 * proportional
    return 1e3 / period


def test_dco_figures_take_the_finders_codes(tmp_path, monkeypatch, image):
    say("loop: the DCO figures carry the finder logic's range, coarse and fine for both N")
    import dco

    asked = []

    def measure(codes, corner_name=None, *, wires, folder=None):
        assert wires == 2
        asked.append(list(codes))
        return [linear_dco(*code) for code in codes]

    monkeypatch.setattr(dco, "measure", measure)
    found = loop.dco_figures("tt", tmp_path, 2)
    for divide in (16, 12):
        entry = found[divide]
        mids = [linear_dco(band, 32, 16) for band in range(4)]
        counts = finder_codes.gate_counts(mids, loop.GATE_PHASE)
        band = finder_model.pick_range(counts, divide == 16)
        top = finder_codes.gate_counts([linear_dco(band, 63, 16)], loop.GATE_PHASE)[0]
        coarse, fine, _ = finder_model.solve(counts[band], top, divide == 16)
        assert (entry["range"], entry["coarse"], entry["finder_fine"]) == (band, coarse, fine)
        assert entry["coarse_step_ps"] == pytest.approx(400.0 / 1.34 ** band / 63.0, rel=1e-6)
        assert sorted(entry["fine_ghz"]) == list(loop.FIT_FINE)
    assert asked[0] == [(band, 32, 16, 0) for band in range(4)]


def stand_in(divide=16, lock=15.6):
    target = settle.REFERENCE_PS / divide
    periods = target * (1.0 + 0.001 * (lock - np.arange(32)))
    return settle.Oscillator(divide=divide, periods_ps=periods, proportional_ps=0.00025 * target,
                             divider_delay_ps=60.0)


def test_finder_miss_in_coarse_steps():
    say("loop: the finder's fine code against the lock code, in coarse steps, with its sign")
    oscillator = stand_in()
    step = 10.0 * 0.001 * 250.0
    assert loop.finder_miss(oscillator, 15.6, step) == pytest.approx(0.0, abs=1e-9)
    assert loop.finder_miss(oscillator, 25.6, step) == pytest.approx(1.0, rel=1e-6)
    assert loop.finder_miss(oscillator, 10.6, step) == pytest.approx(-0.5, rel=1e-6)


def test_finder_miss_beyond_the_fine_bank():
    say("loop: a lock code beyond the bank is extended linearly")
    oscillator = stand_in(lock=40.0)
    step = 10.0 * 0.001 * 250.0
    assert loop.finder_miss(oscillator, 20.0, step) == pytest.approx(-2.0, rel=1e-3)
    with pytest.raises(loop.LoopError):
        loop.finder_miss(oscillator, 20.0, 0.0)


def test_dco_figures_measure_each_code_once_and_hand_on_n16_first(tmp_path, monkeypatch):
    say("loop: a solved coarse 32 reuses the range mid, and N = 16's fine bank is handed on before N = 12's")
    import dco

    asked = []

    def measure(codes, corner_name=None, *, wires, folder=None):
        asked.extend(codes)
        return [linear_dco(*code) for code in codes]

    def find_codes(folder, mids, measure_tops, divides, phase):
        tops = measure_tops([1, 0])
        return {16: {"range": 1, "coarse": 32, "fine": 16, "counts_mid": [], "count_top": 0, "top_ghz": tops[0]},
                12: {"range": 0, "coarse": 63, "fine": 16, "counts_mid": [], "count_top": 0, "top_ghz": tops[1]}}

    monkeypatch.setattr(dco, "measure", measure)
    monkeypatch.setattr(finder_codes, "find_codes", find_codes)
    handed = []
    found = loop.dco_figures("tt", tmp_path, 2, lambda divide, entry: handed.append((divide, len(asked))))
    assert len(asked) == len(set(asked)) == 4 + 2 + 2 * len(loop.FIT_FINE)
    assert [divide for divide, _ in handed] == [16, 12]
    assert handed[0][1] == 4 + 2 + len(loop.FIT_FINE)
    assert found[16]["fine_ghz"][16] == pytest.approx(linear_dco(1, 32, 16))
    assert found[12]["fine_ghz"][16] == pytest.approx(linear_dco(0, 63, 16))


def test_transistor_codes_take_the_fine_code_nearest_lock():
    say("loop: the ten-cycle run starts at the finder's range and coarse code and the fine code nearest 4 GHz")
    target = settle.REFERENCE_PS / 16
    fine_ghz = {fine: 1e3 / (target * (1.0 + 0.001 * (20.3 - fine))) for fine in loop.FIT_FINE}
    assert loop.transistor_codes({"range": 1, "coarse": 44, "fine_ghz": fine_ghz}) == (1, 44, 20)
    slow = {fine: 0.9 * value for fine, value in fine_ghz.items()}
    with pytest.raises(loop.LoopError):
        loop.transistor_codes({"range": 1, "coarse": 44, "fine_ghz": slow})


# CPU of each step

def test_ledger_names_each_run_by_its_folder(tmp_path):
    say("loop: runs are charged to the step of their folder, the ten-cycle run's two by their stimulus")
    ledger = loop.Ledger(tmp_path)
    assert ledger.step_of("dco_frequency.sp", tmp_path / "dco" / "r1_c44_f20_p0") == "dco"
    assert ledger.step_of("bbpd_decide.sp", tmp_path / "detector") == "detector"
    assert ledger.step_of("settle_loop.sp", tmp_path / "settle_n12") == "settle_n12"
    assert ledger.step_of("deck.sp", tmp_path.parent) == "other"
    run = tmp_path / "transistor_run"
    run.mkdir()
    (run / "stimulus.spice").write_text("* Ten-cycle run stimulus (pre-run), written by bench/transistor_run.py\n")
    assert ledger.step_of("tran_cycles.sp", run) == "tran_prerun"
    (run / "stimulus.spice").write_text("* Ten-cycle run stimulus (ten cycles), written by bench/transistor_run.py\n")
    assert ledger.step_of("tran_cycles.sp", run) == "tran_main"


def test_counted_run_charges_the_childs_own_cpu(tmp_path):
    say("loop: a child's CPU goes to the step its thread is running, with its output handed back")
    ledger = loop.Ledger(tmp_path)
    run = loop.counted_run(ledger)
    ledger.local.step = "dco"
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3: pass\nprint('done')"
    result = run([sys.executable, "-c", busy], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.strip() == "done"
    assert 0.25 < ledger.seconds["dco"] < 2.0 and ledger.runs["dco"] == 1

    # Keep the exit code and stderr of a failing run
    result = run([sys.executable, "-c", "import sys; sys.exit('broken')"], capture_output=True, text=True)
    assert result.returncode == 1 and "broken" in result.stderr
    assert ledger.runs["dco"] == 2


def test_counted_run_stops_at_its_timeout(tmp_path):
    ledger = loop.Ledger(tmp_path)
    with pytest.raises(subprocess.TimeoutExpired):
        loop.counted_run(ledger)([sys.executable, "-c", "import time; time.sleep(30)"], capture_output=True,
                                 text=True, timeout=0.5)


def test_cpu_figures_add_up_to_the_bench(tmp_path):
    say("loop: the steps' CPU and the rest add up to loop_cpu_s")
    ledger = loop.Ledger(tmp_path)
    ledger.seconds = {"tran_main": 600.0, "dco": 190.0, "other": 1.0, "settle_n16": 110.0}
    figures = loop.cpu_figures(ledger, 1000.0)
    assert list(figures) == ["loop_cpu_dco_s", "loop_cpu_tran_main_s", "loop_cpu_settle_n16_s", "loop_cpu_other_s"]
    assert figures["loop_cpu_other_s"] == pytest.approx(100.0)
    assert sum(figures.values()) == pytest.approx(1000.0)


def test_gated_ngspice_run_is_charged_to_its_step(tmp_path, monkeypatch):
    say("loop: an ngspice run through the bench's gate is charged to the step of its folder")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so a gated run can't be checked")
    import spice

    monkeypatch.setattr(spice, "run", spice.run)
    monkeypatch.setattr(spice, "subprocess", spice.subprocess)
    ledger = loop.Ledger(tmp_path)
    loop.limit_processes(1, ledger)
    folder = tmp_path / "dividers"
    folder.mkdir()
    deck = folder / "rc.sp"
    deck.write_text("* RC\nV1 a 0 pwl(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n.tran 1p 20n\n"
                    ".meas tran settled find v(b) at=20n\n.end\n")
    spice.run(deck, folder)
    assert ledger.runs == {"dividers": 1} and ledger.seconds["dividers"] > 0


def test_detector_halvings_reach_below_the_printed_edge_times():
    say("loop: the detector's last probe lies closer to the flip than half the 0.01 ps ngspice prints")
    assert 300.0 / 2 ** loop.DETECTOR_STEPS < 0.005


# The step in the bench

def test_the_step_runs_by_default():
    say("loop: the bench has no --step opt-in, and --step is refused")
    script = str(ROOT / "bench" / "loop.py")
    shown = subprocess.run([sys.executable, script, "--help"], capture_output=True, text=True, timeout=60)
    assert shown.returncode == 0 and "--step" not in shown.stdout
    refused = subprocess.run([sys.executable, script, "--wires", "2", "--step"], capture_output=True, text=True, timeout=60)
    assert refused.returncode == 2 and "unrecognized arguments: --step" in refused.stderr


def test_skip_step_is_refused_under_signoff():
    say("loop: --skip step leaves out a figure, so signoff refuses it")
    script = str(ROOT / "bench" / "loop.py")
    environment = {**os.environ, "SIGNOFF_CORNER": "tt"}
    refused = subprocess.run([sys.executable, script, "--wires", "2", "--skip", "step"], capture_output=True, text=True,
                             timeout=60, env=environment)
    assert refused.returncode == 2 and "refused under signoff" in refused.stderr
