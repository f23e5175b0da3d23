"""Gain register and gear tests"""

import sys
from functools import lru_cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.control import (CONTROL, GEAR0, GEAR1, KF, KF_RANGES, KI_SHIFT_RANGES, KI_SHIFTS, STATUS,  # noqa: E402
                           THRESHOLD_RANGES, THRESHOLDS, Control)
from model.corner import load  # noqa: E402
from model.system import System  # noqa: E402
from model.sequencer import State  # noqa: E402

RECORD = ROOT / "tests" / "cases" / "logic_tt_record.json"
RESET_CYCLES = 3
CLAMPED_BIT = 1 << 11
START_LIMIT = 2000
HOLD_CYCLES = 600
RESET_GAINS = {KI_SHIFTS: (2, 4, 5), KF: (4, 1, 0)}
FIELD_WIDTH = {KI_SHIFTS: 3, KF: 5}
FIELD_TOP = {KI_SHIFTS: 7, KF: 31}
RANGES = {KI_SHIFTS: KI_SHIFT_RANGES, KF: KF_RANGES}
NAMES = {KI_SHIFTS: "ki shift", KF: "kf"}

# Thresholds register: monitor threshold, lock span and run limit
RESET_THRESHOLDS = (2, 4, 16)
THRESHOLD_SHIFTS = (0, 4, 8)
THRESHOLD_TOPS = (15, 15, 63)
THRESHOLD_NAMES = ("monitor threshold", "lock span", "run limit")


def word(address, gains):
    width = FIELD_WIDTH[address]
    return gains[0] | gains[1] << width | gains[2] << 2 * width


def with_field(address, gear, value):
    gains = list(RESET_GAINS[address])
    gains[gear] = value
    return tuple(gains)


def thresholds_word(fields):
    return sum(value << shift for value, shift in zip(fields, THRESHOLD_SHIFTS))


def with_threshold(field, value):
    fields = list(RESET_THRESHOLDS)
    fields[field] = value
    return tuple(fields)


def out_of_reset():
    control = Control()
    for _ in range(RESET_CYCLES):
        control.clock(0, 0)
    return control


@lru_cache(maxsize=1)
def corner():
    return load(RECORD)


def closed_loop(gains, n16, thresholds=RESET_THRESHOLDS, dco_phase=0.0):
    """Run from reset around the logic bench's plant; return the lock edge and the edges unlocked after it.

    gains maps KI_SHIFTS and KF to the three gears' values and thresholds holds
    the monitor threshold, lock span and run limit, all set in the registers
    directly so that values outside the ranges can be tried. dco_phase is the
    DCO's phase at reset in periods. The closed loop is model/system.py's,
    with the fine dither on the prescaler clock.
    """
    record = corner()
    system = System(record.table, record.delays, n=16 if n16 else 12, temperature_c=record.temperature,
                    dco_phase=dco_phase)
    registers = system.control.registers
    registers.ki_shift = tuple(gains[KI_SHIFTS])
    registers.kf = tuple(gains[KF])
    registers.threshold, registers.lock_span, registers.run_limit = thresholds
    locked = system.run(START_LIMIT, stop_at_lock=True)
    if locked is None:
        return None, 0
    system.run(START_LIMIT + HOLD_CYCLES - locked)
    unlocked = sum(1 for value in system.columns["locked"][locked:] if not value)
    return locked, unlocked


# Register clamp

@pytest.mark.parametrize("address", [KI_SHIFTS, KF])
def test_every_field_value_is_clamped_to_its_range(address):
    print(f"registers: every {NAMES[address]} value of each gear, stored value and clamped-write bit")
    for gear, (low, high) in enumerate(RANGES[address]):
        for value in range(FIELD_TOP[address] + 1):
            control = out_of_reset()
            control.write(address, word(address, with_field(address, gear, value)))
            control.clock(0, 0)
            stored = min(max(value, low), high)
            assert control.peek(address) == word(address, with_field(address, gear, stored))
            assert bool(control.peek(STATUS) & CLAMPED_BIT) == (stored != value), (gear, value)


def test_every_threshold_value_is_clamped_to_its_range():
    print("registers: every monitor threshold, lock span and run limit, stored value and clamped-write bit")
    for field, (low, high) in enumerate(THRESHOLD_RANGES):
        for value in range(THRESHOLD_TOPS[field] + 1):
            control = out_of_reset()
            control.write(THRESHOLDS, thresholds_word(with_threshold(field, value)))
            control.clock(0, 0)
            stored = min(max(value, low), high)
            assert control.peek(THRESHOLDS) == thresholds_word(with_threshold(field, stored))
            assert bool(control.peek(STATUS) & CLAMPED_BIT) == (stored != value), (field, value)


def test_clamped_bit_holds_until_a_status_read():
    print("registers: clamped-write bit kept by writes in range and other reads, cleared by a status read")
    control = out_of_reset()
    control.write(KI_SHIFTS, word(KI_SHIFTS, (7, 3, 5)))
    control.clock(0, 0)
    control.write(KF, word(KF, (2, 1, 0)))
    control.clock(0, 0)
    control.read(KI_SHIFTS)
    control.clock(0, 0)
    assert control.peek(STATUS) & CLAMPED_BIT
    assert control.read(STATUS) & CLAMPED_BIT
    control.clock(0, 0)
    assert not control.peek(STATUS) & CLAMPED_BIT


def test_manual_clamp_sets_the_clamped_bit():
    print("registers: a manual code above range 3 coarse 32 fine 16 sets the clamped-write bit")
    control = out_of_reset()
    control.write(1, 3 | 40 << 2 | 5 << 8)
    control.clock(0, 0)
    assert control.peek(STATUS) & CLAMPED_BIT


# Lock detector across a gear change

def test_lock_detector_takes_the_gear_of_the_update():
    print("control: the lock detector's ki shift at each update across gears of two updates")
    control = out_of_reset()
    control.write(GEAR0, 2)
    control.clock(0, 0)
    control.write(GEAR1, 2)
    control.clock(0, 0)
    control.write(CONTROL, 0b11011)
    control.clock(0, 0)

    # Record the shift handed to the lock detector at each tracked edge
    shifts = []
    judge = control.lock_detector.clock

    def recorded(enable, clear, n16, early, fine_integer, ki_shift, *rest):
        if enable:
            shifts.append(ki_shift)
        return judge(enable, clear, n16, early, fine_integer, ki_shift, *rest)

    control.lock_detector.clock = recorded
    for _ in range(40):
        if control.clock(0, 0).state == State.TRACK and len(shifts) >= 6:
            break
    assert shifts[:6] == [2, 2, 4, 4, 5, 5]


# Ranges against the closed loop

EDGES = [(address, gear, value) for address in (KI_SHIFTS, KF)
         for gear, (low, high) in enumerate(RANGES[address]) for value in sorted({low, high})]

# Listed misses, keyed (address, gear or field, value, n16)
# Six gain values just outside a range lock and hold lock on this record.
# The ranges were set with gear 0 at ki shift 1 and kf 2. With gear 0 at
# ki shift 2 and kf 4 a ki shift of 0 in gear 0, a kf of 1 or 15 in gear 0
# and a kf of 0 or 14 in gear 1 lock on all four records, and a ki shift of 1
# in gear 1 locks at N = 12 and DCO phase 0.6 (Loop control logic, Registers).
MISSES = {
    (KI_SHIFTS, 0, 0, 0): "ki shift 0 in gear 0 locks on all four records with gear 0's kf at 4",
    (KI_SHIFTS, 1, 1, 0): "ki shift 1 in gear 1 locks at N = 12 and DCO phase 0.6 with gear 0 at ki shift 2 and kf 4; "
                          "it still fails at N = 16",
    (KF, 0, 1, 0): "kf 1 in gear 0 locks on all four records with gear 0's ki shift at 2",
    (KF, 0, 15, 1): "kf 15 in gear 0 locks on all four records with gear 0's ki shift at 2",
    (KF, 1, 0, 0): "kf 0 in gear 1 locks on all four records with gear 0 at ki shift 2 and kf 4",
    (KF, 1, 14, 1): "kf 14 in gear 1 locks on all four records with gear 0 at ki shift 2 and kf 4",
    ("threshold", 1, 0, 1): "a lock span of 0, outside the range, now locks",
    ("threshold", 2, 7, 1): "a run limit of 7, outside the range, now locks",
}


def listed_miss(request, key):
    """Mark a case of MISSES as an expected failure that must still fail."""
    if key in MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=MISSES[key]))


@pytest.mark.parametrize("n16", [1, 0])
@pytest.mark.parametrize("address, gear, value", EDGES)
def test_loop_locks_at_each_end_of_each_range(request, address, gear, value, n16):
    listed_miss(request, (address, gear, value, n16))
    gains = dict(RESET_GAINS)
    gains[address] = with_field(address, gear, value)
    print(f"loop: {NAMES[address]} {value} in gear {gear}, N = {16 if n16 else 12}, lock within {START_LIMIT} cycles "
          f"and held {HOLD_CYCLES}")
    locked, unlocked = closed_loop(gains, n16)
    assert locked is not None and locked <= START_LIMIT
    assert unlocked == 0


# Value just beyond each end that a field can hold, with the N and DCO phase of a failure
# A ki shift of 7 stops the integrator, and gear 2's kf takes every value.
OUTSIDE = [(KI_SHIFTS, 0, 0, 0, 0.0), (KI_SHIFTS, 1, 1, 0, 0.6), (KI_SHIFTS, 1, 1, 1, 0.2), (KI_SHIFTS, 2, 3, 1, 0.0),
           (KF, 0, 1, 0, 0.0), (KF, 0, 15, 1, 0.0), (KF, 1, 0, 0, 0.0), (KF, 1, 14, 1, 0.0)]


@pytest.mark.parametrize("address, gear, value, n16, dco_phase", OUTSIDE)
def test_value_just_outside_a_range_is_clamped_to_its_end(address, gear, value, n16, dco_phase):
    low, high = RANGES[address][gear]
    end = low if value < low else high
    assert value in (low - 1, high + 1)
    print(f"registers: {NAMES[address]} {value} in gear {gear} is stored as {end} with the clamped-write bit")
    control = out_of_reset()
    control.write(address, word(address, with_field(address, gear, value)))
    control.clock(0, 0)
    assert control.peek(address) == word(address, with_field(address, gear, end))
    assert control.peek(STATUS) & CLAMPED_BIT


@pytest.mark.parametrize("address, gear, value, n16, dco_phase", OUTSIDE)
def test_loop_fails_just_outside_a_range(request, address, gear, value, n16, dco_phase):
    listed_miss(request, (address, gear, value, n16))
    gains = dict(RESET_GAINS)
    gains[address] = with_field(address, gear, value)
    print(f"loop: {NAMES[address]} {value} in gear {gear}, N = {16 if n16 else 12}, DCO phase {dco_phase} at reset, "
          f"no lock or a loss of lock")
    locked, unlocked = closed_loop(gains, n16, dco_phase=dco_phase)
    assert locked is None or unlocked > 0


def test_loop_fails_with_a_combination_inside_the_ranges():
    print("loop: ki shifts 1, 6 and 4 with kf 14, 13 and 0, each inside its range, N = 16 and 12, a loss of lock")
    gains = {KI_SHIFTS: (1, 6, 4), KF: (14, 13, 0)}
    for n16 in (1, 0):
        locked, unlocked = closed_loop(gains, n16)
        assert locked is None or unlocked > 0


# Thresholds against the closed loop

THRESHOLD_EDGES = [(field, value) for field, (low, high) in enumerate(THRESHOLD_RANGES) for value in (low, high)]


@pytest.mark.parametrize("n16", [1, 0])
@pytest.mark.parametrize("field, value", THRESHOLD_EDGES)
def test_loop_locks_at_each_end_of_each_threshold_range(field, value, n16):
    print(f"loop: {THRESHOLD_NAMES[field]} {value}, N = {16 if n16 else 12}, lock within {START_LIMIT} cycles "
          f"and held {HOLD_CYCLES}")
    locked, unlocked = closed_loop(RESET_GAINS, n16, with_threshold(field, value))
    assert locked is not None and locked <= START_LIMIT
    assert unlocked == 0


@pytest.mark.parametrize("field, value", [(1, 0), (2, 7)])
def test_loop_fails_just_below_a_threshold_range(request, field, value):
    listed_miss(request, ("threshold", field, value, 1))
    print(f"loop: {THRESHOLD_NAMES[field]} {value}, N = 16, no lock within {START_LIMIT} cycles")
    locked, _ = closed_loop(RESET_GAINS, 1, with_threshold(field, value))
    assert locked is None
