"""Finder codes in the loop bench"""

import shutil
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
