"""Held lock tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.settling import RecordError, settle_cycle  # noqa: E402


def test_settle_cycle_finds_the_start_of_held_lock():
    phase = np.concatenate((np.full(30, 80.0), np.full(250, 5.0)))
    code = np.full(280, 16.0)
    assert settle_cycle(phase, code) == 30
    assert settle_cycle(phase[:100], code[:100]) is None


def test_settle_cycle_needs_a_steady_code():
    phase = np.zeros(300)
    code = np.concatenate((np.arange(50.0), np.full(250, 20.0)))
    assert settle_cycle(phase, code) == 50


def test_settle_cycle_refuses_garbled_records():
    with pytest.raises(RecordError):
        settle_cycle(np.zeros(10), np.zeros(9))
    with pytest.raises(RecordError):
        settle_cycle([np.nan] * 300, np.zeros(300))
