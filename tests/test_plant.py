"""Plant tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.counter import binary_to_gray, gray_to_binary  # noqa: E402
from model.dco import TableError, TemperatureTable  # noqa: E402
from model.filter import Dither  # noqa: E402
from model.plant import PRESCALE, Delays, Plant, TemperatureProfile  # noqa: E402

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
    plant.apply(0, 0, 32, hold_n=1, n16=n16, fine=16, p=0)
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
    plant.apply(0, 0, 32, hold_n=1, n16=n16, fine=16, p=0)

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
    plant.apply(0, 0, 32, hold_n=1, n16=1, fine=16, p=0)
    before = plant.phase(4000.0 + 200.0)
    plant.sample(1)
    plant.apply(1, 0, 32, hold_n=1, n16=1, fine=26, p=0)
    assert plant.phase(4200.0) == pytest.approx(before)
    assert plant.period_ps == pytest.approx(250.0 - 4.0)
    assert plant.phase(4200.0 + 246.0) == pytest.approx(before + 1.0)


def test_temperature_moves_the_period():
    print("DCO: a ramp from 25 to 125 C over 100 cycles moves the period from 250 to 270 ps")
    table = TemperatureTable({25.0: grid_rows(250.0), 125.0: grid_rows(270.0)})
    profile = TemperatureProfile.ramp(25.0, 125.0, 0.0, 100 * REFERENCE_PS)
    plant = Plant(table, Delays(code_delay_ps=150.0), profile=profile)
    for k in range(0, 51):
        plant.sample(k)
        plant.apply(k, 0, 32, hold_n=1, n16=1, fine=16, p=0)
    plant.advance(50 * REFERENCE_PS + 150.0)
    assert plant.temperature == pytest.approx(25.0 + 100.0 * (50 * REFERENCE_PS + 150.0) / (100 * REFERENCE_PS))
    assert plant.period_ps == pytest.approx(250.0 + 20.0 * (plant.temperature - 25.0) / 100.0)


# Gray count

def window_count(period, n16, cycles=64, start=8):
    """Return the prescaler edges counted over `cycles` reference cycles from the Gray samples."""
    plant = released_plant(period, n16=n16)
    codes = []
    for k in range(1, start + cycles + 1):
        codes.append(plant.sample(k)[1])
        plant.apply(k, 0, 32, hold_n=1, n16=n16, fine=16, p=0)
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
        plant.apply(k, 0, 32, hold_n=1, n16=1, fine=16, p=0)
    plant.sample(5)
    plant.apply(5, 0, 32, hold_n=0, n16=1, fine=16, p=0)
    held = plant.count(6 * REFERENCE_PS)
    assert held == plant.count(9 * REFERENCE_PS)
    assert abs(held - (5 * REFERENCE_PS + 40.0) / 1000.0) <= 1.0
    plant.sample(10)
    plant.apply(10, 0, 32, hold_n=1, n16=1, fine=16, p=0)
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
    with pytest.raises(TypeError):
        released_plant(250.0).apply(1, 0, 32, 16, 0, 1, 1)
    plant = Plant(flat_table(250.0))
    plant.apply(0, 2, 32, hold_n=1, n16=1, fine=16, p=0)
    with pytest.raises(TableError):
        plant.advance(200.0)


# Changes inside a reference cycle

def test_new_delays_are_checked():
    print("delays: hand-over, dither and p delays outside what the model's order allows are refused, "
          "a hand-over past the p delay is taken")
    assert (Delays().handover_ps, Delays().dither_delay_ps, Delays().p_delay_ps) == (0.0, 150.0, 150.0)
    for bad in ({"handover_ps": -1.0}, {"handover_ps": 41.0}, {"p_delay_ps": 10.0, "detector_offset_ps": 20.0},
                {"p_delay_ps": 0.0}, {"p_delay_ps": 3950.0}, {"dither_delay_ps": 0.0},
                {"dither_delay_ps": 30.0, "detector_offset_ps": 35.0, "release_delay_ps": 0.0},
                {"dither_delay_ps": math.inf}):
        with pytest.raises(ValueError):
            Delays(**bad)
    Delays(handover_ps=40.0, dither_delay_ps=5.0, release_delay_ps=40.0)
    Delays(p_delay_ps=20.0, detector_offset_ps=10.0)
    Delays(handover_ps=30.0, p_delay_ps=20.0)


def test_prescaler_counts_fall_on_every_fourth_dco_edge_and_stop_while_held():
    print("prescaler: counts on DCO edges 0, 4, 8, ... after the release, none while held")
    period = 250.0
    plant = Plant(flat_table(period), Delays(), dco_phase=0.3)
    assert plant.next_count(1e9) is None
    plant.sample(0)
    plant.apply(0, 0, 32, hold_n=1, n16=1)
    first = 0.3 * period
    edges = []
    edge = plant.next_count(REFERENCE_PS)
    while edge is not None:
        edges.append(edge)
        edge = plant.next_count(REFERENCE_PS)
    expected = [first + PRESCALE * period * m for m in range(len(edges))]
    assert len(edges) == 4 and edges == pytest.approx(expected)

    # A count past the limit is not taken
    assert plant.next_count(REFERENCE_PS) is None
    assert plant.next_count(2 * REFERENCE_PS) == pytest.approx(first + 4 * PRESCALE * period)

    # Hold the dividers at edge 1
    plant.sample(1)
    plant.apply(1, 0, 32, hold_n=0, n16=1)
    assert plant.next_count(1e9) is None


def test_fine_code_of_a_count_moves_the_next_count_exactly():
    print("dither: a count's fine code lands the dither delay after it, and the next count follows the new period")
    plant = released_plant(250.0, delays=Delays(release_delay_ps=0.0), dco_phase=0.5)
    first = plant.next_count(REFERENCE_PS)
    assert first == pytest.approx(125.0)
    plant.set_fine(first, 26)
    second = plant.next_count(REFERENCE_PS)

    # Fine 26 is 4 ps shorter from 275 ps on: 0.6 periods at 250, 3.4 at 246
    assert second == pytest.approx(275.0 + 3.4 * 246.0)
    assert plant.phase(275.0) == pytest.approx(0.6)
    assert plant.codes[2] == 26


def test_p_lands_after_the_p_delay_and_changes_before_the_sample_count():
    print("p: edge k's p reaches the DCO at the p delay; a fine code before the sample moves it")
    delays = Delays(divider_n16_ps=0.0, release_delay_ps=0.0, p_delay_ps=100.0)
    plant = Plant(flat_table(250.0), delays)
    plant.sample(0)
    plant.apply(0, 0, 32, hold_n=1, n16=1)
    plant.set_p(0, 1)
    plant.advance(99.0)
    assert plant.codes[3] == 0
    plant.advance(100.0)
    assert plant.codes[3] == 1 and plant.period_ps == pytest.approx(249.9)

    # A fine code that lands before edge 1's sample is in it, one after it is not
    fast = released_plant(250.0, delays=Delays(divider_n16_ps=0.0, release_delay_ps=0.0))
    fast.set_fine(3800.0, 31)
    fast.set_fine(3950.0, 0)
    fast.sample(1)
    assert fast.sample_fine == 31 and fast.codes[2] == 31
    assert fast.phase_at(4000.0) == pytest.approx(3950.0 / 250.0 + 50.0 / 244.0)


def test_clocked_counts_match_counts_taken_one_by_one():
    print("dither: clock_counts matches next_count and set_fine, and skip_counts a dither that stands still")
    plants = [released_plant(250.0, dco_phase=0.4) for _ in range(4)]
    dithers = [Dither() for _ in range(3)]
    moving, still = (1, 17, 37, 0), (0, 16, 0, 1)
    for k in range(1, 12):
        before = (k + 1) * REFERENCE_PS
        for plant in plants:
            plant.sample(k)
            plant.apply(k, 0, 32, hold_n=1, n16=1)
            plant.set_p(k, k % 2)
        plants[0].clock_counts(before, dithers[0].edge, *moving)
        edge = plants[1].next_count(before)
        while edge is not None:
            plants[1].set_fine(edge, dithers[1].edge(*moving))
            edge = plants[1].next_count(before)
        plants[2].clock_counts(before, dithers[2].edge, *still)
        plants[3].skip_counts(before)
        assert plants[0].counts == plants[1].counts and plants[2].counts == plants[3].counts
        assert plants[0].times == plants[1].times and plants[0].codes == plants[1].codes
        assert plants[2].codes == plants[3].codes
    assert dithers[0].fine in (17, 18) and dithers[2].fine == 16


def test_frequency_step_rescales_the_cycle_it_starts():
    print("frequency step: from the edge on, with the changes already held rescaled")
    plant = released_plant(250.0, delays=Delays(release_delay_ps=0.0))
    plant.sample(1)
    plant.set_fine(3900.0, 26)
    plant.advance(4100.0)
    before = plant.phase_at(4000.0)
    plant.step_frequency(1, 0.02)
    assert plant.phase_at(4000.0) == pytest.approx(before)
    assert plant.phase_at(4100.0) == pytest.approx(before + 50.0 * 1.02 / 250.0 + 50.0 * 1.02 / 246.0)
    assert plant.frequency_ghz == pytest.approx(1.02e3 / 246.0)


def test_copy_is_independent():
    print("plant: a copy keeps its own segments and changes")
    plant = released_plant(250.0)
    twin = plant.copy()
    twin.set_fine(100.0, 26)
    twin.advance(300.0)
    assert plant.codes[2] == 16 and twin.codes[2] == 26
    assert len(plant.times) < len(twin.times)
