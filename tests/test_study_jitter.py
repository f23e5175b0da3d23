"""Deterministic jitter study"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import jitter, study  # noqa: E402
from model.dco import linear_table  # noqa: E402
from model.loop import LoopParameters  # noqa: E402


def test_scaled_proportional_scales_only_p():
    print("jitter study: a scaled p step leaves the fine bank alone")
    table = linear_table(4.0)
    scaled = study.ScaledProportional(table, 2.0)
    assert scaled.period(0, 32, 16) == table.period(0, 32, 16)
    step = table.period(0, 32, 16) - table.period(0, 32, 16, 1)
    assert table.period(0, 32, 16) - scaled.period(0, 32, 16, 1) == pytest.approx(2 * step)
    assert scaled.fine_step(0, 32, 16) == table.fine_step(0, 32, 16)


def test_option_parameters_set_the_final_gear_and_options():
    print("jitter study: an option set, a final ki shift and a p scale")
    parameters = study.option_parameters(LoopParameters(table=linear_table(4.0)), "prescaler dither, p direct", 6, 2.0)
    assert parameters.gains.ki_shift == (1, 3, 6)
    assert (parameters.dither_rate, parameters.p_latency) == ("prescaler", "none")
    assert parameters.table.scale == 2.0


def test_study_open_loop_is_jitter_open_loop_with_a_register():
    print("jitter study: the registered open loop is model/jitter.py's")
    gains = jitter.LoopGains(fine_step_s=0.4e-12, proportional_codes=0.14, integral_codes=1 / 16, code_delay=0.0375)
    frequency = np.geomspace(1e5, 1e8, 50)
    registered = study.study_open_loop(gains, 1e12, frequency, False, 0.0375)
    assert np.allclose(registered, jitter.open_loop(gains, 1e12, frequency))

    # Check that the direct p path leads the registered one by a cycle
    direct = study.study_open_loop(gains, 1e12, frequency, True, 0.0375)
    low = frequency < 1e6
    assert np.allclose(direct[low], registered[low], rtol=0.05)
    assert not np.allclose(direct, registered, rtol=0.01)


def test_direct_p_lowers_the_error_peaking():
    print("jitter study: |1 - H| peaks lower with a direct p")
    gains = jitter.LoopGains(fine_step_s=0.425e-12, proportional_codes=0.14, integral_codes=1 / 16,
                             code_delay=0.0375)

    def sources(frequency):
        return 1e-30 / np.asarray(frequency, dtype=float) ** 2

    registered = study.error_peaking(gains, 5e-12, sources, False, 0.0375)
    direct = study.error_peaking(gains, 5e-12, sources, True, 0.0375)
    print(f"  peaks {registered[0]:+.1f} dB registered, {direct[0]:+.1f} dB direct")
    assert math.isfinite(registered[0]) and math.isfinite(direct[0])
    assert direct[0] < registered[0]


def test_recommended_choice_holds_the_synthetic_corner_under_the_row():
    print("jitter study: prescaler dither, direct p, Ki 1/32 on the synthetic tt-like record at N = 16")
    row = study.corner_job((str(ROOT / "tests" / "cases" / "model_corner_tt.json"), 16,
                            "prescaler dither, p direct", 5, 1.0))
    print(f"  held TIE {min(row['tie_ps']):.1f} to {max(row['tie_ps']):.1f} ps pp, step peak "
          f"{row['step_peak_ps']:.0f} ps")
    assert len(row["tie_ps"]) == study.LOCK_FRACTIONS
    assert max(row["tie_ps"]) < study.TIE_LIMIT_PS
    assert row["held_slips"] == 0 and row["step_slips"] == 0

    # Check that a record without its jitter part gives no peaking
    assert row["peaking"] is None
