"""Ramps from both ends of the range pick"""

import math
import sys
from functools import lru_cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import blocks  # noqa: E402
from model.corner import (PICK_ENDS, PICK_SWITCH, TARGET_GHZ, TableAt, factor_sides,  # noqa: E402
                          load, pick_end, pick_end_ranges, pick_ramp_step, pick_set, pick_switch, scaled_table,
                          synthetic_record)
from model.finder import solved_codes  # noqa: E402

SS_SCALES = {-40.0: 1.07, 125.0: 1.25}
FF_SCALES = {-40.0: 0.85, 125.0: 0.99}


@lru_cache(maxsize=None)
def corner(name="tt"):
    if name == "ss_hot":
        return load(synthetic_record(corner=name, temperature=125.0, scales=SS_SCALES))
    if name == "ff_cold":
        return load(synthetic_record(corner=name, temperature=-40.0, scales=FF_SCALES))
    return load(synthetic_record())


# Scaled tables

def test_scaled_table_scales_every_period():
    print("pick: a scaled table multiplies every period and keeps each grid")
    table = corner().table
    scaled = scaled_table(table, 1.1)
    assert scaled.temperatures == table.temperatures
    assert [sorted(grids) for grids in scaled.grids] == [sorted(grids) for grids in table.grids]
    for temperature in (-40.0, 25.0, 60.0, 125.0):
        for code in ((0, 0, 0, 0), (1, 32, 16, 1), (2, 63, 31, 0), (3, 32, 16, 0)):
            assert scaled.period(*code, temperature) == pytest.approx(1.1 * table.period(*code, temperature),
                                                                      rel=1e-12)


def test_table_at_reads_one_temperature():
    print("pick: TableAt answers the finder as a DcoTable at one temperature")
    table = corner().table
    at = TableAt(table, 125.0)
    assert at.period(1, 63, 16) == table.period(1, 63, 16, 0, 125.0)
    assert at.period(3, 32, 16) == table.period(3, 32, 16, 0, 125.0)


# Switches of the pick

@pytest.mark.parametrize("end", sorted(PICK_ENDS))
@pytest.mark.parametrize("n", sorted(TARGET_GHZ))
def test_switch_sums_two_mid_counts_to_the_pick_ratio(n, end):
    print(f"pick: the {end} switch at N = {n} puts two adjacent mids' counts at 1.9 times the target's")
    start_c = PICK_ENDS[end][0]
    mids = corner().table.mid_periods(start_c)
    range_code, factor = pick_switch("tt", [1e3 / period for period in mids], n, end)
    low = range_code if end == "high" else range_code - 1
    counts = [1e3 / (period * factor) * 256 for period in mids[low:low + 2]]
    assert sum(counts) == pytest.approx(PICK_SWITCH * 64 * n, rel=1e-12)


def test_sides_keep_the_factor_between_the_corners():
    print("pick: the slow corner only shortens periods, the fast corner only lengthens them")
    assert factor_sides("ss_hot") == (-1,)
    assert factor_sides("ff_cold") == (1,)
    assert factor_sides("tt") == (-1, 1)
    for name in ("ss_hot", "ff_cold"):
        for n in TARGET_GHZ:
            for end in PICK_ENDS:
                found = pick_end(corner(name), n, end)
                assert math.log(found.factor) * factor_sides(name)[0] >= 0


@pytest.mark.parametrize("end", sorted(PICK_ENDS))
@pytest.mark.parametrize("n", sorted(TARGET_GHZ))
def test_pick_end_is_the_last_factor_of_the_range(n, end):
    print(f"pick: the {end} end at N = {n} picks its range under every offset, and one step on it does not")
    found = pick_end(corner(), n, end)
    mids = corner().table.mid_periods(found.start_c)
    assert pick_set(mids, found.factor, n) == {found.range_code}
    step = 1e-6 if end == "high" else -1e-6
    assert pick_set(mids, found.factor * (1 + step), n) != {found.range_code}


@pytest.mark.parametrize("n", sorted(TARGET_GHZ))
def test_pick_ends_solve_the_highest_and_lowest_codes(n):
    print(f"pick: at N = {n} the high end solves coarse 40 or above and the low end 28 or below")
    high, low = pick_end(corner(), n, "high"), pick_end(corner(), n, "low")
    print(f"  {high.line()}")
    print(f"  {low.line()}")
    assert high.coarse >= 40 and low.coarse <= 28
    for found in (high, low):
        assert {code[0] for code in found.codes} == {found.range_code}
        assert abs(found.nominal[1] - found.position) <= 1.0
        at = TableAt(scaled_table(corner().table, found.factor), found.start_c)
        assert tuple(solved_codes(at, n)) == found.codes

    # A factor further into the range solves a code nearer the middle
    at = TableAt(scaled_table(corner().table, high.factor * 0.97), high.start_c)
    assert max(code[1] for code in solved_codes(at, n)) < high.coarse


def test_missing_grid_is_named_and_not_ramped():
    print("pick: a range the end tables hold at its mid alone is named, and its ramp is not run")
    found, result, cpu = pick_ramp_step(corner("ss_hot"), 12, "high", cycles=100)
    print(f"  {found.line()}")
    assert found.missing == "the record has no grid of range 0 at -40 C"
    assert result is None and cpu == 0.0 and found.codes == () and found.coarse is None
    found, result, _ = pick_ramp_step(corner("ff_cold"), 16, "low", cycles=100)
    assert found.missing == "the record has no grid of range 2 at 125 C" and result is None


def test_end_ranges_list_the_ramps_ranges():
    print("pick: pick_end_ranges names every range the four ramps need at both ends")
    table = corner("ss_hot").table
    mids = {temperature: [1e3 / period for period in table.mid_periods(temperature)] for temperature in (-40.0, 125.0)}
    needed = pick_end_ranges("ss_hot", mids)
    ramped = {pick_end(corner("ss_hot"), n, end).range_code for n in TARGET_GHZ for end in PICK_ENDS}
    assert needed == {-40.0: sorted(ramped), 125.0: sorted(ramped)}
    assert 0 in needed[-40.0]


# Ramps

def test_short_pick_ramp_locks_at_the_solved_code():
    print("pick: a short ramp from the low end locks in the picked range at a solved coarse code")
    # A shorter ramp outruns the final gear's Ki of 1/32
    found, result, cpu = pick_ramp_step(corner(), 16, "low", cycles=20000)
    print(f"  {found.line()}, locked at edge {result.lock_cycle} coarse {result.start_coarse}, "
          f"coarse {result.coarse_span}, {cpu:.1f} CPU s")
    assert result.lock_cycle is not None and result.range_code == found.range_code
    assert result.start_coarse in {code[1] for code in found.codes}
    assert result.start_c == 125.0 and result.end_c == -40.0
    assert result.coarse_span[0] < result.start_coarse and result.coarse_limit == 0


def test_bench_leaves_out_the_rows_of_a_ramp_not_run():
    print("pick: the blocks bench leaves out the slips, unlocks and high rows when a high ramp can't run")
    record = synthetic_record()
    record["tables"]["-40"] = [row for row in record["tables"]["-40"] if row[0] != 0 or row[1:4] == [32, 16, 0]]
    found = blocks.pick_figures(record, processes=1, cycles=12000)
    for name, value in sorted(found.items()):
        print(f"  {name} = {value:.6g}")
    for name in ("model_pick_ramp_slips", "model_pick_ramp_unlocks", "model_pick_coarse_high"):
        assert name not in found
    assert "model_pick_high_n12_slips" not in found and "model_pick_high_n16_slips" in found
    assert found["model_pick_coarse_low"] == min(found["model_pick_low_n12_coarse_min"],
                                                 found["model_pick_low_n16_coarse_min"])
    assert set(blocks.MODEL_ROWS) >= {"model_pick_ramp_slips", "model_pick_ramp_unlocks", "model_pick_coarse_high",
                                      "model_pick_coarse_low"}


def test_ramp_that_reaches_an_unmeasured_code_is_not_judged():
    print("pick: a ramp that relocks into a range the record lacks ends with no figures, naming the code")
    record = synthetic_record()
    record["tables"]["-40"] = [row for row in record["tables"]["-40"] if row[0] != 0 or row[1:4] == [32, 16, 0]]
    found, result, cpu = pick_ramp_step(load(record), 12, "low", cycles=1500)
    print(f"  {found.line()}")
    assert result is None and cpu > 0.0
    assert found.missing.startswith("the ramp reached a code the record lacks (range 0 ")
