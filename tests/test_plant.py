"""Plant tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.counter import binary_to_gray, gray_to_binary  # noqa: E402
from model.dco import TableError, TemperatureTable  # noqa: E402
from model.plant import Delays, Plant, TemperatureProfile  # noqa: E402

REFERENCE_PS = 4000.0


def grid_rows(period, ranges=(0,), fine_unit=0.4, coarse_unit=4.0, p_step=0.1):
    """Return a linear grid at coarse 0, 32, 63 and fine 0, 16, 31 around a mid period."""
    rows = []
    for range_code in ranges:
        for coarse in (0, 32, 63):
            for fine in (0, 16, 31):
                value = period - coarse_unit * (coarse - 32) - fine_unit * (fine - 16)
                rows.append([range_code, coarse, fine, 0, value])
        rows.append([range_code, 32, 16, 1, period - p_step])
    return rows


def flat_table(period, temperatures=(25.0,)):
    """Return a table whose period at coarse 32 fine 16 is `period` at every temperature."""
    return TemperatureTable({temperature: grid_rows(period) for temperature in temperatures})


def released_plant(period, n16=1, delays=None, dco_phase=0.0):
    """Return a plant at coarse 32 fine 16 released on edge 0."""
    plant = Plant(flat_table(period), delays or Delays(), dco_phase=dco_phase)
    plant.sample(0)
    plant.apply(0, 0, 32, 16, 0, 1, n16)
    return plant


# Temperature table

def test_temperature_interpolation_is_exact_at_points_and_linear_between():
    print("temperature table: 250 ps at -40 C, 260 ps at 25 C, 280 ps at 125 C")
    table = TemperatureTable({-40.0: grid_rows(250.0), 25.0: grid_rows(260.0), 125.0: grid_rows(280.0)})
    assert table.period(0, 32, 16, 0, -40.0) == pytest.approx(250.0, abs=1e-12)
    assert table.period(0, 32, 16, 0, 25.0) == pytest.approx(260.0, abs=1e-12)
    assert table.period(0, 32, 16, 0, 125.0) == pytest.approx(280.0, abs=1e-12)
    assert table.period(0, 32, 16, 0, -7.5) == pytest.approx(255.0, abs=1e-12)
    assert table.period(0, 32, 16, 0, 75.0) == pytest.approx(270.0, abs=1e-12)
    assert table.period(0, 63, 31, 0, 75.0) == pytest.approx(270.0 - 4 * 31 - 0.4 * 15, abs=1e-12)
    assert table.period(0, 32, 16, 1, 75.0) == pytest.approx(269.9, abs=1e-12)
    with pytest.raises(TableError):
        table.period(0, 32, 16, 0, 126.0)
    with pytest.raises(TableError):
        table.period(0, 32, 16, 0, -41.0)


def test_partial_range_answers_only_its_own_codes():
    print("temperature table: range 1 measured at its mid alone at 125 C")
    rows = grid_rows(260.0, ranges=(0, 1))
    hot = grid_rows(280.0) + [[1, 32, 16, 0, 290.0]]
    table = TemperatureTable({25.0: rows, 125.0: hot})
    assert table.period(1, 32, 16, 0, 125.0) == pytest.approx(290.0)
    assert table.period(1, 32, 16, 0, 75.0) == pytest.approx(275.0)
    assert table.period(1, 40, 16, 0, 25.0) == pytest.approx(260.0 - 32.0)
    with pytest.raises(TableError, match="not measured at 125 C"):
        table.period(1, 40, 16, 0, 75.0)
    with pytest.raises(TableError):
        table.period(2, 32, 16, 0, 25.0)


def test_garbled_tables_fail():
    print("temperature table: rising period, duplicate code, temperature given twice")
    rising = grid_rows(260.0)
    rising[0][4] = 100.0
    with pytest.raises(TableError):
        TemperatureTable({25.0: rising})
    with pytest.raises(TableError):
        TemperatureTable({25.0: grid_rows(260.0) + [[0, 32, 16, 0, 260.0]]})
    with pytest.raises(TableError):
        TemperatureTable({25.0: grid_rows(260.0), "25": grid_rows(260.0)})
    with pytest.raises(TableError):
        TemperatureTable({})


def test_temperature_profile():
    print("profile: -40 to 125 C over 1 ms from 2 us")
    profile = TemperatureProfile.ramp(-40.0, 125.0, 2e6, 1e9)
    assert profile(0.0) == -40.0 and profile(2e6) == -40.0
    assert profile(2e6 + 0.5e9) == pytest.approx(42.5)
    assert profile(2e6 + 2e9) == 125.0
    assert TemperatureProfile(80.0)(1e12) == 80.0
    with pytest.raises(ValueError):
        TemperatureProfile(25.0, 125.0, 0.0, 0.0)


# Dividers and detector

@pytest.mark.parametrize("n16, n", [(1, 16), (0, 12)])
def test_held_divider_first_edge_after_n_periods(n16, n):
    print(f"dividers: release at N = {n}, first fb edge after exactly N periods")
    period = 250.0
    delays = Delays(divider_n12_ps=0.0, divider_n16_ps=0.0, release_delay_ps=40.0)
    plant = Plant(flat_table(period), delays, dco_phase=0.3)

    # Held fb reads high
    assert plant.fb(0.0) == 1 and plant.fb(3000.0) == 1
    plant.sample(0)
    plant.apply(0, 0, 32, 16, 0, 1, n16)

    # First DCO edge after the release at 40 ps: the phase starts at -0.3, so edge 0 is at 75 ps
    assert plant.anchor == 0
    first = 0.3 * period
    assert plant.release_phase == pytest.approx(0.3 - 40.0 / period)
    assert plant.fb(first + 0.4 * n * period) == 1
    assert plant.fb(first + 0.6 * n * period) == 0
    assert plant.fb(first + n * period - 1.0) == 0
    assert plant.fb(first + n * period + 1.0) == 1
    assert plant.fb(first + 1.4 * n * period) == 1
    assert plant.fb(first + 1.6 * n * period) == 0


def test_phase_error_and_detector_offset():
    print("detector: fb 90 ps late reads late, and early with the sample 100 ps later")
    period = 4090.0 / 16.5
    delays = Delays(divider_n16_ps=0.0, release_delay_ps=0.0)
    plant = released_plant(period, delays=delays, dco_phase=0.5)
    early, _ = plant.sample(1)
    assert plant.phase_error_ps == pytest.approx(90.0, abs=1e-6)
    assert early == 0

    shifted = released_plant(period, delays=Delays(divider_n16_ps=0.0, release_delay_ps=0.0,
                                                   detector_offset_ps=100.0), dco_phase=0.5)
    early, _ = shifted.sample(1)
    assert early == 1


def test_phase_error_sign():
    print("phase error: a slow DCO lags (positive, late), a fast one leads (negative, early)")
    delays = Delays(divider_n16_ps=0.0, release_delay_ps=0.0)
    slow = released_plant(260.0, delays=delays, dco_phase=0.5)
    fast = released_plant(240.0, delays=delays, dco_phase=0.5)

    # First DCO edge half a period after the release, fb edge N periods later
    assert slow.sample(1)[0] == 0 and fast.sample(1)[0] == 1
    assert slow.phase_error_ps == pytest.approx(16.5 * 260.0 - 4000.0, abs=1e-6)
    assert fast.phase_error_ps == pytest.approx(16.5 * 240.0 - 4000.0, abs=1e-6)

    # A divider delay makes fb later still
    delayed = released_plant(260.0, delays=Delays(divider_n16_ps=50.0, release_delay_ps=0.0), dco_phase=0.5)
    delayed.sample(1)
    assert delayed.phase_error_ps == pytest.approx(16.5 * 260.0 - 4000.0 + 50.0, abs=1e-6)


def test_code_change_keeps_phase_and_lands_after_code_delay():
    print("DCO: new codes at edge + code delay, phase continuous")
    table = TemperatureTable({25.0: grid_rows(250.0)})
    plant = Plant(table, Delays(code_delay_ps=200.0))
    plant.sample(0)
    plant.apply(0, 0, 32, 16, 0, 1, 1)
    before = plant.phase(4000.0 + 200.0)
    plant.sample(1)
    plant.apply(1, 0, 32, 26, 0, 1, 1)
    assert plant.period_ps == pytest.approx(250.0 - 4.0)
    assert plant.phase(4200.0) == pytest.approx(before)
    assert plant.phase(4200.0 + 246.0) == pytest.approx(before + 1.0)


def test_temperature_moves_the_period():
    print("DCO: a ramp from 25 to 125 C over 100 cycles moves the period from 250 to 270 ps")
    table = TemperatureTable({25.0: grid_rows(250.0), 125.0: grid_rows(270.0)})
    profile = TemperatureProfile.ramp(25.0, 125.0, 0.0, 100 * REFERENCE_PS)
    plant = Plant(table, Delays(code_delay_ps=150.0), profile=profile)
    for k in range(0, 51):
        plant.sample(k)
        plant.apply(k, 0, 32, 16, 0, 1, 1)
    assert plant.temperature == pytest.approx(25.0 + 100.0 * (50 * REFERENCE_PS + 150.0) / (100 * REFERENCE_PS))
    assert plant.period_ps == pytest.approx(250.0 + 20.0 * (plant.temperature - 25.0) / 100.0)


# Gray count

def window_count(period, n16, cycles=64, start=8):
    """Return the prescaler edges counted over `cycles` reference cycles from the Gray samples."""
    plant = released_plant(period, n16=n16)
    codes = []
    for k in range(1, start + cycles + 1):
        codes.append(plant.sample(k)[1])
        plant.apply(k, 0, 32, 16, 0, 1, n16)
    counts = [gray_to_binary(code) for code in codes]
    return sum((counts[i + 1] - counts[i]) % 16 for i in range(start - 1, start - 1 + cycles))


def test_gray_code_steps_one_bit_per_prescaler_edge():
    print("count_fe: one bit changes per prescaler edge, in count order")
    plant = released_plant(250.0)
    previous = plant.sample(0)[1]
    for index in range(1, 80):
        time = (index * 4 + 0.5) * 250.0 / 4
        code = binary_to_gray(plant.count(time))
        changed = bin(code ^ previous).count("1")
        assert changed in (0, 1)
        previous = code


def test_window_count_of_a_fast_dco():
    print("counter: a DCO 2% fast counts about 5 over at N = 16 and about 4 at N = 12")
    assert window_count(250.0, 1) == 256
    assert window_count(1e3 / 3.0, 0) == 192
    fast16 = window_count(250.0 / 1.02, 1)
    slow16 = window_count(250.0 / 0.98, 1)
    fast12 = window_count(1e3 / 3.0 / 1.02, 0)
    assert fast16 - 256 in (5, 6)
    assert 256 - slow16 in (5, 6)
    assert fast12 - 192 in (3, 4)


def test_count_holds_through_a_hold():
    print("count_fe: the count stays put while the dividers are held")
    plant = released_plant(250.0)
    for k in range(1, 5):
        plant.sample(k)
        plant.apply(k, 0, 32, 16, 0, 1, 1)
    plant.sample(5)
    plant.apply(5, 0, 32, 16, 0, 0, 1)
    held = plant.count(6 * REFERENCE_PS)
    assert held == plant.count(9 * REFERENCE_PS)
    assert abs(held - (5 * REFERENCE_PS + 40.0) / 1000.0) <= 1.0
    plant.sample(10)
    plant.apply(10, 0, 32, 16, 0, 1, 1)
    assert plant.count(11 * REFERENCE_PS) - held in (4, 5)


def test_bad_inputs_fail():
    print("plant: bad table, phase and delays are refused")
    with pytest.raises(TypeError):
        Plant(grid_rows(250.0))
    with pytest.raises(ValueError):
        Plant(flat_table(250.0), dco_phase=1.0)
    with pytest.raises(ValueError):
        Delays(code_delay_ps=0.0, detector_offset_ps=10.0)
    with pytest.raises(ValueError):
        Delays(divider_n16_ps=math.nan)
    plant = Plant(flat_table(250.0))
    with pytest.raises(TableError):
        plant.apply(0, 2, 32, 16, 0, 1, 1)
