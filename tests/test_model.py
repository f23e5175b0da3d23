"""Loop model tests"""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.settling import settle_cycle  # noqa: E402
from model.bandwidth import BandwidthError, corner_frequency, jitter_transfer, phasor  # noqa: E402
from model.dco import DcoTable, TableError, linear_table  # noqa: E402
from model.filter import Dither, Gains, LoopFilter, thermometer, trace  # noqa: E402
from model.loop import finder_case, lock_code, simulate, step_response  # noqa: E402
from model.study import longest_run, worst_settle  # noqa: E402

LINEAR_TABLE = ROOT / "tests" / "cases" / "model_dco_linear.csv"

# Gear 0 at Ki 1/2 and kf 2, which saturates in one step and settles the two study cases apart
HALF = Gains(ki_shift=(1, 4, 5), gear_length=(100, 200), kf=(2, 1, 0))


def columns(outputs, name):
    return [getattr(output, name) for output in outputs]


def settle_of(parameters):
    record = simulate(parameters)
    return settle_cycle(record.phase_error_ps, record.fine_integer)


# Filter against hand-worked cycles

def test_filter_hand_worked_cycles():
    print("filter: preset 16, late, late, early, early in gear 0 at the reset gains (Ki 1/4, kf 4)")
    outputs = trace([0, 0, 1, 1], Gains(), fine_preset=16)
    assert columns(outputs, "integrator") == [1040, 1056, 1040, 1024]
    assert columns(outputs, "base") == [20, 20, 12, 12]
    assert columns(outputs, "fraction") == [16, 32, 16, 0]
    assert columns(outputs, "clear") == [0, 0, 0, 0]
    assert columns(outputs, "handover") == [1, 0, 1, 0]
    assert columns(outputs, "sign") == [1, 1, -1, -1]


def test_filter_gear_changes():
    print("filter: preset 10, six late decisions over gears of two cycles")
    gains = Gains(ki_shift=(1, 3, 4), gear_length=(2, 2), kf=(2, 1, 0))
    outputs = trace([0] * 6, gains, fine_preset=10)
    assert columns(outputs, "gear") == [0, 0, 1, 1, 2, 2]
    assert columns(outputs, "integrator") == [672, 704, 712, 720, 724, 728]
    assert columns(outputs, "base") == [12, 13, 12, 12, 11, 11]
    assert columns(outputs, "fraction") == [32, 0, 8, 16, 20, 24]


def test_filter_saturates_at_both_ends():
    print("filter: saturation at codes 31 and 0, the base unclamped, the toggle still on a kept word")
    high_filter = LoopFilter(HALF, fine_preset=31)
    assert (high_filter.output.word, high_filter.output.handover) == ((1, 31, 0), 1)
    high = [high_filter.clock(0) for _ in range(3)]
    assert columns(high, "integrator") == [2016, 2047, 2047]
    assert columns(high, "base") == [33, 33, 33]
    assert columns(high, "base_code") == [31, 31, 31]
    assert columns(high, "handover") == [0, 1, 1]
    low = trace([1, 1], HALF, fine_preset=0)
    assert columns(low, "integrator") == [0, 0]
    assert columns(low, "base") == [-2, -2]
    assert columns(low, "base_code") == [0, 0]
    assert columns(low, "handover") == [0, 0]


def test_filter_load_toggles_only_on_a_new_word():
    print("filter: a load of the reset word keeps the toggle, a new preset or a track update flips it")
    loop_filter = LoopFilter(Gains())
    assert (loop_filter.output.word, loop_filter.output.handover) == ((1, 16, 0), 0)
    assert loop_filter.release(16).handover == 0
    assert loop_filter.release(20).handover == 1
    assert loop_filter.release(20).handover == 1
    assert loop_filter.clock(0).handover == 0
    assert loop_filter.release(20).word == (1, 20, 0) and loop_filter.output.handover == 1


def test_filter_held_state_and_bad_inputs():
    print("filter: held state, thermometer and rejected inputs")
    loop_filter = LoopFilter(Gains(), fine_preset=7)
    assert (loop_filter.output.base, loop_filter.output.clear, loop_filter.integrator) == (7, 1, 448)
    assert thermometer(0) == 0 and thermometer(3) == 0b111 and thermometer(31) == 2 ** 31 - 1
    with pytest.raises(ValueError):
        loop_filter.clock(2)
    with pytest.raises(ValueError):
        Gains(ki_shift=(1, 3, 7))
    with pytest.raises(ValueError):
        Gains(kf=(2, 1))
    with pytest.raises(ValueError):
        LoopFilter(Gains(), fine_preset=32)


def test_final_gain_is_a_thirty_second():
    print("filter: the reset gains step 1/32 of a fine code in gear 2")
    assert Gains().ki_shift == (2, 4, 5)
    assert Gains().kf == (4, 1, 0)


# Dither on the prescaler clock

def test_dither_hand_worked_edges():
    print("dither: a word of base 21 fraction 48 crosses, dithers 3 carries in 4, then a load clears it")
    dither = Dither()
    fines = [dither.edge(1, 21, 48, 0) for _ in range(6)]
    assert fines == [16, 21, 22, 22, 22, 21]
    assert (dither.sync1, dither.sync2, dither.base, dither.fraction, dither.accumulator) == (1, 1, 21, 48, 48)
    fines = [dither.edge(0, 10, 0, 1) for _ in range(3)]
    assert fines == [22, 10, 10]
    assert dither.accumulator == 0


def test_dither_takes_a_word_once_and_keeps_the_accumulator():
    print("dither: a track word keeps the accumulator, and a word seen without a toggle is not taken")
    dither = Dither()
    for _ in range(3):
        dither.edge(1, 5, 40, 0)
    assert (dither.base, dither.accumulator) == (5, 16)

    # A changed word without a toggle stays out
    assert dither.edge(1, 9, 0, 1) == 5
    assert (dither.base, dither.fraction, dither.accumulator) == (5, 40, 56)

    # The toggle takes it and keeps the accumulator, since clear is 0
    assert dither.edge(0, 9, 8, 0) == 6 and dither.accumulator == 32
    assert dither.edge(0, 9, 8, 0) == 9 and dither.accumulator == 40


def test_dither_clamps_to_the_bank():
    print("dither: bases below 0 and above 31 clamp, with and without the carry")
    for base, fraction, fines in ((-2, 63, [0, 0]), (31, 63, [31, 31]), (40, 0, [31, 31]), (-1, 32, [0, 0]),
                                  (0, 32, [0, 1])):
        dither = Dither()
        dither.edge(1, base, fraction, 1)
        assert [dither.edge(1, base, fraction, 1) for _ in range(2)] == fines, (base, fraction)
    dither.reset()
    assert (dither.sync1, dither.sync2, dither.base, dither.fraction, dither.accumulator, dither.fine) == \
        (0, 0, 16, 0, 0, 16)


def test_dither_mean_is_the_integrator():
    print("dither: the mean fine code over 64 edges is the integrator over 64, plus kf")
    for integrator in (16 * 64 + 1, 20 * 64 + 37, 3 * 64 + 63):
        dither = Dither()
        base, fraction = integrator >> 6, integrator & 63
        dither.edge(1, base, fraction, 1)
        dither.edge(1, base, fraction, 1)
        fines = [dither.edge(1, base, fraction, 1) for _ in range(64)]
        assert sum(fines) == 64 * base + fraction


# Loop lock

@pytest.mark.parametrize("n", [12, 16])
@pytest.mark.parametrize("sign", [1, -1])
def test_loop_locks_from_both_signs(n, sign):
    print(f"loop: N = {n}, DCO {sign * 0.4:+.1f}% off at release")
    parameters = finder_case(n, sign * 0.004, cycles=900)
    record = simulate(parameters)
    settled = settle_cycle(record.phase_error_ps, record.fine_integer)
    assert settled is not None and settled <= 700
    assert record.slips == 0

    # Check the code moved the right way
    target = lock_code(parameters)
    assert abs(target - (16 - sign * 4)) < 0.5
    assert abs(np.mean(record.integrator[-200:]) / 64 - target) < 1.0


def test_start_is_the_released_state():
    print("loop: first feedback edge after release")
    parameters = finder_case(16, 0.0, dco_phase=0.5, cycles=4)
    record = simulate(parameters)
    expected = parameters.release_delay_ps + parameters.divider_delay_ps + 0.5 * 250.0
    assert record.phase_error_ps[1] == pytest.approx(expected, abs=2.0)


def test_worst_settle_picks_the_latest_in_both_orders():
    print("study: worst settle over two cases in both orders")
    quick = finder_case(16, 0.0103, HALF, cycles=700)
    slow = finder_case(16, 0.004, HALF, cycles=700)
    first, second = settle_of(quick), settle_of(slow)
    assert first != second
    assert worst_settle([quick, slow]) == worst_settle([slow, quick]) == max(first, second)


def test_longest_run_in_both_orders():
    print("study: longest run of equal decisions")
    assert longest_run([0, 0, 1, 1, 1, 0]) == 3
    assert longest_run([1] * 5 + [0] * 2) == longest_run([0] * 2 + [1] * 5) == 5
    assert longest_run([1, 0, 1, 0]) == 1
    for garbled in ([], [0, 2, 1], [[0, 1], [1, 0]]):
        with pytest.raises(ValueError):
            longest_run(garbled)


def test_step_response_follows_the_reference():
    print("step: 0.5% up and down from lock at N = 16")
    for step in (0.005, -0.005):
        response = step_response(finder_case(16, 0.0), step=step, lock_cycles=600, cycles=5000)
        assert response.cycle.size == response.frequency_ghz.size == response.phase_error_ps.size
        before = np.mean(response.frequency_ghz[response.cycle < 0])
        after = np.mean(response.frequency_ghz[-500:])
        assert after / before - 1 == pytest.approx(step, abs=0.0005)
        assert np.sign(np.mean(response.fine[-500:]) - 16) == np.sign(step)


# Bandwidth measurement

def first_order(frequency, corner):
    return 1 / (1 + 1j * frequency / corner)


def test_phasor_reads_a_known_tone():
    print("bandwidth: tone fit of a 3 MHz, 5 ps sine")
    time = np.arange(3000) * 4000.0
    signal = 5.0 * np.sin(2 * math.pi * 3e-6 * time + 0.3) + 7.0
    value = phasor(time, signal, 3.0)
    assert abs(value) == pytest.approx(5.0, rel=1e-3)
    assert math.atan2(value.imag, value.real) == pytest.approx(0.3, abs=1e-3)


def test_corner_of_a_first_order_transfer():
    print("bandwidth: -3 dB of a first-order transfer with a 10 MHz corner")
    frequencies = np.geomspace(0.5, 80.0, 22)
    time = np.arange(4000) * 4000.0
    magnitudes = []
    for frequency in frequencies:
        transfer = first_order(frequency, 10.0)
        angle = 2 * math.pi * frequency * 1e-6 * time
        source = 5.0 * np.sin(angle)
        output = 5.0 * abs(transfer) * np.sin(angle + np.angle(transfer))
        magnitudes.append(abs(phasor(time, output, frequency)) / abs(phasor(time, source, frequency)))
    assert corner_frequency(frequencies, magnitudes) == pytest.approx(10.0, rel=0.03)


def test_corner_rejects_bad_transfers():
    print("bandwidth: garbled transfers fail")
    frequencies = np.geomspace(1.0, 100.0, 10)
    good = np.abs(first_order(frequencies, 10.0))
    with pytest.raises(BandwidthError):
        corner_frequency(frequencies, np.ones(10))
    with pytest.raises(BandwidthError):
        corner_frequency(frequencies[::-1], good)
    with pytest.raises(BandwidthError):
        corner_frequency(frequencies, np.where(np.arange(10) == 3, np.nan, good))
    with pytest.raises(BandwidthError):
        corner_frequency(frequencies[:5], good)
    with pytest.raises(BandwidthError):
        phasor([0.0, 1.0], [0.0, 1.0], 1.0)


def test_jitter_transfer_passes_low_and_stops_high():
    print("bandwidth: loop transfer at 0.5 and 80 MHz, N = 16")
    magnitudes = jitter_transfer(finder_case(16, 0.0), [0.5, 80.0], settle=600, periods=4, minimum=1000)
    assert 0.9 < magnitudes[0] < 1.1
    assert magnitudes[1] < 0.2


# DCO table

def test_table_reads_back():
    print("table: committed linear table against the synthetic one")
    table = DcoTable.from_csv(LINEAR_TABLE)
    synthetic = linear_table(4.0)
    for code in [(0, 32, 16, 0), (0, 10, 3, 1), (2, 63, 31, 0)]:
        assert table.period(*code) == pytest.approx(synthetic.period(*code), abs=1e-3)
    assert table.period(0, 32, 16) == pytest.approx(250.0, abs=1e-3)
    assert table.fine_step(0, 32) == pytest.approx(0.25, rel=1e-3)
    assert table.period(0, 32, 16) - table.period(0, 32, 16, 1) == pytest.approx(0.0625, rel=1e-3)


GARBLES = {
    "missing": None,
    "header": lambda lines: ["range,coarse,fine,period_ps,p"] + lines[1:],
    "text": lambda lines: lines[:3] + ["0,32,abc,0,250.0"] + lines[4:],
    "rising": lambda lines: lines[:2] + ["0,0,16,0,400.0"] + lines[3:],
    "hole": lambda lines: lines[:5] + lines[6:],
    "no p row": lambda lines: [line for line in lines if not line.startswith("1,32,16,1")],
    "twice": lambda lines: lines + [lines[1]],
    "nan": lambda lines: lines[:2] + ["0,0,16,0,nan"] + lines[3:],
    "code": lambda lines: lines + ["0,64,0,0,10.0"],
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_table_fails(tmp_path, garble):
    print(f"table: garbled case '{garble}' must fail")
    path = tmp_path / "table.csv"
    change = GARBLES[garble]
    if change is not None:
        lines = LINEAR_TABLE.read_text().splitlines()
        path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(TableError):
        DcoTable.from_csv(path)


def test_table_case_is_intact(tmp_path):
    print("table: unchanged copy still reads")
    shutil.copy(LINEAR_TABLE, tmp_path / "table.csv")
    assert DcoTable.from_csv(tmp_path / "table.csv").period(1, 32, 16) > 0
