"""Deterministic jitter study"""

import math
import sys
from dataclasses import replace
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


def test_choice_parameters_set_the_final_gear_and_p_scale():
    print("jitter study: a final ki shift and a p scale")
    parameters = study.choice_parameters(LoopParameters(table=linear_table(4.0)), 6, 2.0)
    assert parameters.gains.ki_shift == (2, 4, 6)
    assert parameters.table.scale == 2.0


def test_error_peaking_rises_with_the_p_delay():
    print("jitter study: |1 - H| peaks higher when p waits longer")
    gains = jitter.LoopGains(fine_step_s=0.425e-12, proportional_codes=0.14, integral_codes=1 / 32,
                             integral_delay=jitter.integral_delay(16, 150.0), p_delay=0.0375)

    def sources(frequency):
        return 1e-30 / np.asarray(frequency, dtype=float) ** 2

    direct = study.error_peaking(gains, 5e-12, sources)
    late = study.error_peaking(replace(gains, p_delay=1.0375), 5e-12, sources)
    print(f"  peaks {direct[0]:+.1f} dB with p at 150 ps, {late[0]:+.1f} dB a cycle later")
    assert math.isfinite(direct[0]) and math.isfinite(late[0])
    assert direct[0] < late[0]


def test_recommended_choice_holds_the_synthetic_corner_under_the_row():
    print("jitter study: Ki 1/32 and the bank's p step on the synthetic tt-like record at N = 16")
    row = study.corner_job((str(ROOT / "tests" / "cases" / "model_corner_tt.json"), 16, 5, 1.0))
    print(f"  held TIE {min(row['tie_ps']):.1f} to {max(row['tie_ps']):.1f} ps pp, step peak "
          f"{row['step_peak_ps']:.0f} ps")
    assert len(row["tie_ps"]) == study.LOCK_FRACTIONS
    assert max(row["tie_ps"]) < study.TIE_LIMIT_PS
    assert row["held_slips"] == 0 and row["step_slips"] == 0

    # Check that a record without its jitter part gives no peaking
    assert row["peaking"] is None
