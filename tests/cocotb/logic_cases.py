"""Cases of the logic bench

Each cocotb test is one case: timbre_ctrl from reset in a closed loop with
the model's plant on the typical record (tests/cases/logic_tt_record.json),
checked against what a user of the IP expects from the specification, the
architecture and the register map. A failed expectation raises CaseFailure
with its reason, and the bench counts the case as failed.
"""

import sys
from functools import lru_cache
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic_harness import (ALARM_COUNT, CODES, CONTROL, FINE_CODE, GEAR0, GEAR1, KF, KI_SHIFTS,  # noqa: E402
                           LAST_COUNT, MANUAL, ROOT, STATUS, THRESHOLDS, Bench, Probe, State, Status, check,
                           control_word, manual_word)

from model.corner import load  # noqa: E402
from model.finder import pick_range, solve  # noqa: E402
from model.plant import Plant, TemperatureProfile  # noqa: E402

RECORD = ROOT / "tests" / "cases" / "logic_tt_record.json"

# Limits of the specification and the architecture
START_LIMIT = 2000
MONITOR_LIMIT = 128
MONITOR_ONSETS = (0, 16, 32, 48)
STEP = 0.02
HOLD_CYCLES = 8
PRESET_CYCLES = 2
DRIFT_LOW = 4
DRIFT_HIGH = 27
RECENTRE = 10
RECENTRE_BUDGET = 2.0
UNIT = 64
KI_SHIFT_TRACKING = 5
SAFE_CODE = (0, 32, 16)
CLAMP_CODE = (3, 32, 16)
MEASURED_FINE = 16

# Ramp of the coarse limit runs, 65 or 100 C in 32 us, 12 or 19 times the specification's rate
# At half this length the ramp outruns the final gear's Ki of 1/32 and the lock is lost before the limit.
LIMIT_RAMP_CYCLES = 8000

# Register reset values (register map)
RESET_WORDS = {
    CONTROL: control_word(),
    KI_SHIFTS: 2 | 4 << 3 | 5 << 6,
    KF: 4 | 1 << 5 | 0 << 10,
    GEAR0: 100,
    GEAR1: 200,
    THRESHOLDS: 2 | 4 << 4 | 16 << 8,
    STATUS: 0,
    CODES: 0 | 32 << 2 | 16 << 8,
    FINE_CODE: 16,
}
ADDRESSES = tuple(range(32))
RESET_OUTPUTS = {"r": 0, "c": 32, "fine": 16, "p": 0, "hold_n": 0, "div_sel": 1, "locked": 0, "alarm": 0}

# Gear change under a run of decisions (gear 0's ki shift and kf as written, gear 1's at reset)
# The reset's gear 0 (ki shift 2, kf 4) keeps lock through the step, so the case writes ki shift 1 and kf 2.
GEAR_STEP = 0.006
GEAR_STEP_AFTER = 32
KI_SHIFT_GEAR0 = 1
KF_GEAR0 = 2
KI_SHIFT_GEAR1 = 4
GEAR_HOLD = 256
GEAR0_LONGEST = 511

# Gain words outside the register map's ranges, each with the word it is stored as
CLAMPED_WORDS = (
    (KI_SHIFTS, (0, 3, 4), (1, 3, 4)),
    (KI_SHIFTS, (7, 3, 4), (6, 3, 4)),
    (KI_SHIFTS, (1, 0, 4), (1, 2, 4)),
    (KI_SHIFTS, (1, 1, 4), (1, 2, 4)),
    (KI_SHIFTS, (1, 7, 4), (1, 6, 4)),
    *((KI_SHIFTS, (1, 3, shift2), (1, 3, 4)) for shift2 in range(4)),
    (KI_SHIFTS, (1, 3, 7), (1, 3, 6)),
    (KF, (0, 1, 0), (2, 1, 0)),
    (KF, (1, 1, 0), (2, 1, 0)),
    *((KF, (kf0, 1, 0), (14, 1, 0)) for kf0 in range(15, 32)),
    (KF, (2, 0, 0), (2, 1, 0)),
    *((KF, (2, kf1, 0), (2, 13, 0)) for kf1 in range(14, 32)),
)
CLAMP_HOLD = 512

# Lock spans and run limits below the register map's ranges, each with the fields it is stored as
# (monitor threshold, lock span, run limit)
CLAMPED_THRESHOLDS = (
    ((2, 0, 16), (2, 1, 16)),
    *(((2, 4, run_limit), (2, 4, 8)) for run_limit in range(8)),
)

CASES = ("reset", "cold_start_n16", "cold_start_n12", "window_edges", "finder_error", "no_false_lock",
         "drift_recentring", "coarse_limits", "pinned_loss", "loss_and_relock", "monitor", "restart_and_change_of_n",
         "registers", "gear_change", "clamped_gains", "clamped_thresholds")


def progress(message):
    print(f"logic| {message}", flush=True)


@lru_cache(maxsize=1)
def corner():
    return load(RECORD)


def plant(temperature=None, frequency_factor=1.0, dco_phase=0.0):
    """Return a plant on the typical record, at its temperature unless given, its DCO scaled by frequency_factor."""
    record = corner()
    temperature = record.temperature if temperature is None else temperature
    result = Plant(record.table, record.delays, TemperatureProfile(temperature), dco_phase=dco_phase)
    if frequency_factor != 1.0:
        result.step_frequency(0, frequency_factor - 1.0)
    return result


def period_ps(range_code, coarse, fine, p=0):
    """Return the DCO's period at a code at the record's own temperature, unscaled."""
    record = corner()
    return record.table.period(range_code, coarse, fine, p, record.temperature)


def factor_for(range_code, coarse, fine, target_ghz=4.0):
    """Return the frequency factor that puts the DCO at the target at a code."""
    return target_ghz * period_ps(range_code, coarse, fine) / 1e3


def target_count(n16):
    """Prescaler edges in a 64-cycle window at the target, 16 N."""
    return 256 if n16 else 192


def window_near(bench, edge, n16, within=1):
    count = bench.window_count(edge)
    return abs(count - target_count(n16)) <= within, count


async def start(dut, name, **changes):
    bench = Bench(dut, plant(**changes), name, progress)
    await bench.start()
    return bench


async def set_n12(bench):
    """Write N = 12 and read it back."""
    await bench.write(CONTROL, control_word(n16=0))
    word = await bench.peek(CONTROL)
    check(word == control_word(n16=0), f"control reads {word:#06x} after writing N = 12")


async def lock(bench, since, limit=START_LIMIT, what="lock"):
    """Run until the lock flag rises; return its edge, failing after `limit` cycles from `since`."""
    left = since + limit - bench.edge
    sample = await bench.run(max(left, 0), until=lambda sample: sample.locked)
    check(sample is not None, f"no {what} within {limit} cycles of edge {since}")
    slips = bench.slips(sample.cycle - 128, sample.cycle)
    check(slips == 0, f"{what} flagged at edge {sample.cycle} with {slips} cycle slips in the 128 cycles before it")
    bench.log(f"{what} at edge {sample.cycle}, {sample.cycle - since} cycles after edge {since}")
    return sample.cycle


async def steady(bench, cycles, n16):
    """Run in lock, failing on a drop of the lock flag, an alarm, a slip or a window count off by 2 or more."""
    first = bench.edge
    for _ in range(cycles):
        sample = await bench.step()
        check(sample.locked, f"lock flag fell at edge {sample.cycle} in steady lock")
        check(not sample.alarm, f"alarm at edge {sample.cycle} in steady lock")
        near, count = window_near(bench, sample.cycle, n16)
        check(near, f"the plant counted {count} prescaler edges in the 64 cycles to edge {sample.cycle}, "
                    f"not {target_count(n16)} within 1")
    slips = bench.slips(first, bench.edge)
    check(slips == 0, f"{slips} cycle slips in steady lock from edge {first}")


class GateCounts:
    """Records each 256-cycle gate count with the codes it was taken at."""

    def __init__(self, bench):
        self.counts = []
        try:
            self.done, self.count = bench.dut.gate_done, bench.dut.gate_count
        except AttributeError:
            check(False, "timbre_ctrl has no gate_done and gate_count nets, so the finder's counts can't be read")
        bench.hooks.append(self)

    def __call__(self, bench, sample):
        done = self.done.value
        check(done.is_resolvable, f"cycle {sample.cycle}: gate_done is unknown")
        if int(done):
            self.counts.append((sample.cycle, sample.r, sample.c, sample.fine, sample.hold_n,
                                int(self.count.value)))


async def cold_start(dut, n16, name=None, **changes):
    """Run from reset to lock and check the gates, the solved codes, the hold and the frequency at lock.

    Returns the bench and the range, coarse and fine codes that model/finder.py solves.
    """
    bench = await start(dut, name or f"cold_start_n{16 if n16 else 12}", **changes)
    gates = GateCounts(bench)
    if not n16:
        await set_n12(bench)
    locked = await lock(bench, bench.release_edge)

    # Check the five gates
    check(len(gates.counts) == 5, f"{len(gates.counts)} gate counts before lock, not 5: {gates.counts}")
    for index, (edge, range_code, coarse, fine, hold_n, _) in enumerate(gates.counts[:4]):
        check((range_code, coarse, fine, hold_n) == (index, 32, MEASURED_FINE, 1),
              f"gate {index} ended at edge {edge} at range {range_code} coarse {coarse} fine {fine} "
              f"hold_n {hold_n}, not range {index} coarse 32 fine 16 with the dividers running")
    mids = [count for *_, count in gates.counts[:4]]
    picked = pick_range(mids, n16)
    edge, top_range, top_coarse, top_fine, hold_n, top = gates.counts[4]
    check((top_range, top_coarse, top_fine, hold_n) == (picked, 63, MEASURED_FINE, 1),
          f"the fifth gate ran at range {top_range} coarse {top_coarse} fine {top_fine}, not range {picked} "
          "coarse 63 fine 16 that model/finder.py picks")
    coarse, fine, error = solve(mids[picked], top, n16)
    check(not error, f"model/finder.py finds no code for counts {mids} and {top}, so the case can't judge")
    bench.log(f"gate counts {mids} and {top}: model/finder.py solves range {picked} coarse {coarse} fine {fine}")

    # Check the preset's crossing with the dividers running, the hold and the release at the solved codes
    held = [sample for sample in bench.since(edge) if not sample.hold_n]
    low = HOLD_CYCLES - PRESET_CYCLES
    check(len(held) == low, f"hold_n was low for {len(held)} cycles before release, not {low}")
    check(held[-1].cycle - held[0].cycle == low - 1, "hold_n did not stay low in one stretch")
    crossing = bench.samples[held[0].cycle - PRESET_CYCLES:held[0].cycle]
    check(all(sample.hold_n and (sample.r, sample.c) == (picked, coarse) for sample in crossing),
          f"the {PRESET_CYCLES} cycles before the hold show hold_n {[sample.hold_n for sample in crossing]} at "
          f"codes {[(sample.r, sample.c) for sample in crossing]}, not the dividers running at range {picked} "
          f"coarse {coarse}")
    last = held[-1]
    check((last.r, last.c, last.fine, last.p) == (picked, coarse, fine, 0),
          f"held at range {last.r} coarse {last.c} fine {last.fine} p {last.p}, not the solved range "
          f"{picked} coarse {coarse} fine {fine} with p 0")
    released = bench.samples[last.cycle + 1]
    check(released.hold_n and (released.r, released.c, released.fine) == (picked, coarse, fine),
          f"the release edge {released.cycle} shows hold_n {released.hold_n} at range {released.r} coarse "
          f"{released.c} fine {released.fine}")
    check(all(sample.hold_n for sample in bench.since(released.cycle)), "hold_n fell again after the release")

    # Check the frequency at lock
    near, count = window_near(bench, locked, n16)
    check(near, f"at lock the plant counted {count} prescaler edges in 64 cycles, not {target_count(n16)} within 1")
    word = await bench.peek(LAST_COUNT)
    check(abs(word - target_count(n16)) <= 1, f"the last window count reads {word}, not {target_count(n16)} within 1")
    await steady(bench, 256, n16)
    bench.log(f"locked {locked - bench.release_edge} cycles after reset at window count {count}, "
              f"{bench.samples[-1].frequency_ghz:.4f} GHz")
    return bench, (picked, coarse, fine)


@cocotb.test()
async def reset(dut):
    """Every output known in every cycle, through a first and a second reset; reset values."""
    bench = Bench(dut, plant(), "reset", progress)
    await bench.start(reset_cycles=0, release=False)

    async def held(when):
        await bench.step(rst_n=0)
        for address in ADDRESSES:
            sample, word = await bench.step(read=address, strobe=False, rst_n=0)
            values = {name: getattr(sample, name) for name in RESET_OUTPUTS}
            check(values == RESET_OUTPUTS, f"{when}, edge {sample.cycle}: outputs {values}, not {RESET_OUTPUTS}")
            expected = RESET_WORDS.get(address, word)
            check(word == expected, f"{when}: address {address:#04x} reads {word:#06x}, not {expected:#06x}")

    await held("first reset")
    await bench.reset(0)
    release = bench.release_edge
    bench.log(f"first reset held {len(ADDRESSES) + 1} cycles, every output known and at its reset value, "
              f"read_data known at all {len(ADDRESSES)} addresses")

    # Read the registers out of reset, write two, run into the measurements
    for address, expected in RESET_WORDS.items():
        word = await bench.peek(address)
        if address == STATUS:
            check(Status.of(word).locked == 0 and Status.of(word).alarm == 0, f"status {word:#06x} out of reset")
        elif address != CODES and address != FINE_CODE:
            check(word == expected, f"address {address:#04x} reads {word:#06x} out of reset, not {expected:#06x}")
    await bench.write(THRESHOLDS, 3 | 5 << 4 | 20 << 8)
    await bench.write(KI_SHIFTS, 3 | 4 << 3 | 5 << 6)
    await bench.run(700 - (bench.edge - release))
    status = Status.of(await bench.peek(STATUS))
    check(status.state in (State.SETTLE, State.GATE), f"state {status.state} at edge {bench.edge}, not measuring")

    # Reset again mid-run, then sweep read_data over every address each 32 cycles
    await held("second reset")
    await bench.reset(0)
    release = bench.release_edge
    bench.log(f"second reset held {len(ADDRESSES) + 1} cycles mid-measurement, registers back at their "
              "reset values")
    bench.rotation = ADDRESSES
    sample = await bench.run(START_LIMIT, until=lambda sample: sample.locked)
    check(sample is not None, f"no lock within {START_LIMIT} cycles of the second reset")
    await bench.run(512)
    bench.log(f"{bench.edge + 1} cycles, every output bit 0 or 1 in every one, locked "
              f"{sample.cycle - release} cycles after the second reset")


@cocotb.test()
async def cold_start_n16(dut):
    """From reset to lock at N = 16 within 2,000 cycles, at the codes model/finder.py solves."""
    await cold_start(dut, 1)


@cocotb.test()
async def cold_start_n12(dut):
    """From reset to lock at N = 12 within 2,000 cycles, at the codes model/finder.py solves."""
    await cold_start(dut, 0)


def picked_range(n16=1):
    """Return the range whose mid is nearest 0.95 of the target in frequency at factor 1."""
    mids = corner().table.mid_periods(corner().temperature)
    target = 4.0 if n16 else 3.0
    return min(range(4), key=lambda code: abs(1e3 / mids[code] / target - 0.95))


@cocotb.test()
async def window_edges(dut):
    """Targets just inside both edges of the range pick's window at N = 16: lock at the solved codes."""
    mids = [1e3 / period for period in corner().table.mid_periods(corner().temperature)]
    low = min(picked_range(), 2)
    high = low + 1

    # Scale the DCO to either side of the pick's tie between two ranges
    # A faster DCO raises both ratios, so the lower range is then the nearer to 0.95.
    tie = 1.9 * 4.0 / (mids[low] + mids[high])
    for factor, expected in ((tie * 1.01, low), (tie * 0.99, high)):
        ratio = mids[expected] * factor / 4.0
        bench, (range_code, coarse, fine) = await cold_start(dut, 1, "window_edges", frequency_factor=factor)
        check(range_code == expected, f"DCO scaled by {factor:.4f}: range {range_code} picked, not {expected}")
        bench.log(f"DCO scaled by {factor:.4f}, target at {ratio:.3f} of range {expected}'s mid: range "
                  f"{range_code} coarse {coarse} fine {fine}")
        bench.clock.stop()


@cocotb.test()
async def finder_error(dut):
    """A DCO too slow for every range: error bit, safe code, no tracking and no lock."""
    fastest = 1e3 / period_ps(3, 63, 31, 1)
    factor = 0.7 * 4.0 / fastest
    bench = await start(dut, "finder_error", frequency_factor=factor)
    bench.log(f"DCO scaled by {factor:.3f}, fastest code {fastest * factor:.3f} GHz against 4 GHz")
    sample = await bench.run(START_LIMIT, until=lambda sample: sample.status.error)
    check(sample is not None, f"no finder error bit within {START_LIMIT} cycles of reset")
    error_edge = sample.cycle
    check(sample.status.state == State.ERROR, f"state {sample.status.state} with the error bit, not ERROR")
    bench.log(f"finder error bit at edge {error_edge}, {error_edge - bench.release_edge} cycles after reset")

    # Stay at the safe code with the dividers held
    await bench.run(1000)
    for sample in bench.since(error_edge):
        check((sample.r, sample.c, sample.fine) == SAFE_CODE,
              f"edge {sample.cycle}: range {sample.r} coarse {sample.c} fine {sample.fine}, not the safe code")
        check(not sample.hold_n, f"edge {sample.cycle}: the dividers run after the finder error")
        check(sample.status.error and sample.status.state == State.ERROR,
              f"edge {sample.cycle}: the error bit or the ERROR state was left")
    check(not any(sample.locked or sample.status.locked for sample in bench.samples), "a lock was flagged")
    check(not any(sample.alarm for sample in bench.samples), "an alarm was raised")
    bench.log("held at the safe code with the dividers held for 1000 cycles, no lock")


@cocotb.test()
async def no_false_lock(dut):
    """Manual starts 6 and 12 fine codes off either way: the lock flag only after the loop has settled."""
    range_code = picked_range()
    for offset in (-12, -6, 6, 12):
        bench = await start(dut, "no_false_lock")
        factor = factor_for(range_code, 40, 16 + offset)
        bench.plant.step_frequency(bench.edge + 1, factor - 1.0)
        await bench.write(MANUAL, manual_word(range_code, 40, 16))
        await bench.write(CONTROL, control_word(manual=1))
        since = bench.edge
        locked = await lock(bench, since, what=f"lock from {offset:+d} fine codes")
        near, count = window_near(bench, locked, 1)
        check(near, f"start {offset:+d} codes off: lock flagged at a window count of {count}")
        await steady(bench, 128, 1)
        bench.clock.stop()


async def recentring(bench, integrator, temperature_to, cycles, steps, direction):
    """Ramp the temperature until `steps` coarse steps in `direction`; check each one."""
    start_ps = (bench.edge + 1) * bench.period_ps
    plant = bench.plant
    plant.profile = TemperatureProfile.ramp(plant.temperature, temperature_to, start_ps, cycles * bench.period_ps)
    seen = 0
    for _ in range(cycles + 400):
        before = bench.samples[-1]
        sample = await bench.step()
        check(sample.locked, f"lock flag fell at edge {sample.cycle} in the ramp to {temperature_to} C")
        if sample.c == before.c:
            continue
        _, _, integer_before = before.codes
        _, coarse, integer = sample.codes
        check(sample.c - before.c == direction and coarse == sample.c,
              f"edge {sample.cycle}: coarse went from {before.c} to {sample.c}")
        bound = DRIFT_HIGH if direction > 0 else DRIFT_LOW
        check(integer_before > DRIFT_HIGH if direction > 0 else integer_before < DRIFT_LOW,
              f"edge {sample.cycle}: a coarse step with the integer part at {integer_before}, inside the "
              f"bound {bound}")

        # Move the integrator by exactly 10 codes against the step, with this edge's decision
        decision = -(UNIT >> KI_SHIFT_TRACKING) if before.early else UNIT >> KI_SHIFT_TRACKING
        moved = integrator.values[sample.cycle] - integrator.values[before.cycle]
        check(moved == decision - RECENTRE * UNIT * direction,
              f"edge {sample.cycle}: coarse {before.c} to {sample.c} moved the integrator by {moved / UNIT:+.4f} "
              f"codes, not {(decision - RECENTRE * UNIT * direction) / UNIT:+.4f} (10 codes against the step "
              "and the decision's step)")

        # Keep gear 2: the fine code is the integer part or one above, with no acquisition term
        for _ in range(32):
            sample = await bench.step()
            _, _, integer = sample.codes
            check(sample.fine - integer in (0, 1),
                  f"edge {sample.cycle}: fine code {sample.fine} against integer part {integer} after the "
                  "recentring, so the gear was not kept")

        # Hold the frequency across the step within the recentring budget
        edge = before.cycle + 1
        mean_before = sum(bench.samples[cycle].frequency_ghz for cycle in range(edge - 16, edge)) / 16
        mean_after = sum(bench.samples[cycle].frequency_ghz for cycle in range(edge, edge + 16)) / 16
        unit = period_ps(sample.r, before.c, 15, 0) / period_ps(sample.r, before.c, 16, 0) - 1
        kick = (mean_after / mean_before - 1) / unit
        check(abs(kick) <= RECENTRE_BUDGET, f"edge {edge}: the DCO moved {kick:+.2f} fine codes across the "
                                            f"recentring, over {RECENTRE_BUDGET}")
        seen += 1
        bench.log(f"coarse {before.c} to {before.c + direction} at edge {edge}, integrator {moved / UNIT:+.4f} "
                  f"codes, DCO {kick:+.2f} fine codes across it, gear kept, still locked, {plant.temperature:.1f} C")
        if seen == steps:
            plant.profile = TemperatureProfile(plant.temperature)
            return
    check(False, f"{seen} coarse steps in the ramp to {temperature_to} C, not {steps}")


@cocotb.test()
async def drift_recentring(dut):
    """Temperature drift in lock: coarse steps with 10-code recentrings, the gear kept, no loss of lock."""
    bench = await start(dut, "drift_recentring")
    locked = await lock(bench, bench.release_edge)
    await steady(bench, 128, 1)
    await bench.park_at(CODES)

    # Check gear 2 before any ramp
    for _ in range(64):
        sample = await bench.step()
        _, _, integer = sample.codes
        check(sample.fine - integer in (0, 1), f"edge {sample.cycle}: fine {sample.fine} against integer part "
                                               f"{integer} before the ramp, not in gear 2")
    integrator = Probe(bench, "filter.integrator")
    await recentring(bench, integrator, 85.0, 3000, 2, 1)
    await recentring(bench, integrator, -20.0, 4000, 3, -1)
    slips = bench.slips(locked, bench.edge)
    check(slips == 0, f"{slips} cycle slips in the ramps")

    # Check the status: no loss, no limit
    word = await bench.read(STATUS)
    status = Status.of(word)
    check(status.locked and not status.lost and not status.limit,
          f"status after the ramps: locked {status.locked}, lock lost {status.lost}, coarse limit {status.limit}")
    bench.log(f"locked at edge {locked}; five recentrings without a loss of lock")


async def limit_run(bench, coarse_start, coarse_limit, temperature_to):
    """Track from manual codes at coarse_start until the drift is blocked at coarse_limit."""
    direction = 1 if coarse_limit > coarse_start else -1
    range_code = picked_range()
    fine_start = 20 if direction > 0 else 12
    factor = factor_for(range_code, coarse_start, fine_start)
    bench.plant.step_frequency(bench.edge + 1, factor - 1.0)
    await bench.write(MANUAL, manual_word(range_code, coarse_start, 16))
    await bench.write(CONTROL, control_word(manual=1))
    since = bench.edge
    await lock(bench, since, what=f"manual lock at coarse {coarse_start}")
    check(not Status.of(await bench.peek(STATUS)).limit, "the coarse limit bit is set before any drift")
    await bench.park_at(CODES)

    # Ramp until the integer part passes its bound at the limit
    plant = bench.plant
    plant.profile = TemperatureProfile.ramp(plant.temperature, temperature_to, (bench.edge + 1) * bench.period_ps,
                                            LIMIT_RAMP_CYCLES * bench.period_ps)
    reached = None
    for _ in range(LIMIT_RAMP_CYCLES + 400):
        before = bench.samples[-1]
        sample = await bench.step()
        _, _, integer_before = before.codes
        _, _, integer = sample.codes
        check(sample.c in (coarse_start, coarse_limit),
              f"edge {sample.cycle}: coarse {sample.c}, which is not {coarse_start} or {coarse_limit}")
        if sample.c == coarse_limit and reached is None:
            reached = sample.cycle
            bench.log(f"coarse {coarse_start} to {coarse_limit} at edge {sample.cycle}")
        if reached is not None and sample.cycle > reached:
            check(abs(integer - integer_before) <= 1,
                  f"edge {sample.cycle}: integer part {integer_before} to {integer} at coarse {coarse_limit}, a "
                  "recentring without a coarse step")
        out = integer > DRIFT_HIGH if direction > 0 else integer < DRIFT_LOW
        if reached is not None and out:
            break
    check(reached is not None, f"coarse never reached {coarse_limit}")
    check(out, f"the integer part never passed its drift bound at coarse {coarse_limit} in the ramp to "
               f"{temperature_to} C")

    # Hold the temperature and look for the limit bit
    plant.profile = TemperatureProfile(plant.temperature)
    await bench.park_at(STATUS)
    sample = await bench.run(8, until=lambda sample: sample.status.limit)
    check(sample is not None, f"integer part beyond the drift bound at coarse {coarse_limit} and no coarse "
                              "limit bit within 8 cycles")
    blocked = sample.cycle
    await bench.run(200)
    for sample in bench.since(blocked):
        check(sample.c == coarse_limit, f"edge {sample.cycle}: coarse {sample.c} after the block at "
                                        f"{coarse_limit}, so the code moved past its limit")
        check(sample.status.limit or sample.status.state != State.TRACK,
              f"edge {sample.cycle}: the coarse limit bit cleared in tracking")
    bench.log(f"drift blocked at coarse {coarse_limit}, limit bit set at edge {blocked}, "
              f"coarse held for 200 cycles at {plant.temperature:.1f} C")


@cocotb.test()
async def coarse_limits(dut):
    """Drift at coarse 63 and at coarse 0 is blocked, sets the limit bit and never wraps."""
    bench = await start(dut, "coarse_limits")
    await limit_run(bench, 62, 63, 125.0)
    bench.clock.stop()
    bench = await start(dut, "coarse_limits")
    await limit_run(bench, 1, 0, -40.0)


@cocotb.test()
async def pinned_loss(dut):
    """At coarse 63, drift that pins the integrator at 31 flags a loss of lock."""
    bench = await start(dut, "pinned_loss")
    range_code = picked_range()
    factor = factor_for(range_code, 63, 22)
    bench.plant.step_frequency(bench.edge + 1, factor - 1.0)
    await bench.write(MANUAL, manual_word(range_code, 63, 16))
    await bench.write(CONTROL, control_word(manual=1))
    since = bench.edge
    await lock(bench, since, what="manual lock at coarse 63")
    await steady(bench, 64, 1)
    await bench.park_at(CODES)

    # Ramp hot until the lock flag falls
    plant = bench.plant
    plant.profile = TemperatureProfile.ramp(plant.temperature, 125.0, (bench.edge + 1) * bench.period_ps,
                                            4000 * bench.period_ps)
    pinned = None
    for _ in range(4000):
        sample = await bench.step()
        _, coarse, integer = sample.codes
        check(sample.c == 63, f"edge {sample.cycle}: coarse {sample.c} after a manual lock at 63")
        if integer == 31 and pinned is None:
            pinned = sample.cycle
        elif integer != 31:
            pinned = None
        if not sample.locked:
            break
    check(not sample.locked, "the lock flag stayed high through the ramp to 125 C at coarse 63")
    fell = sample.cycle
    check(pinned is None or fell - pinned <= 16 + 2,
          f"the integer part sat at 31 from edge {pinned} and the lock flag fell only at edge {fell}")
    await bench.park_at(STATUS)
    word = await bench.read(STATUS)
    check(Status.of(word).lost, f"the lock flag fell at edge {fell} and the lock-lost bit reads 0")
    bench.log(f"lock lost at edge {fell} at {plant.temperature:.1f} C, "
              + (f"{fell - pinned} cycles after the integer part reached 31" if pinned is not None
                 else "before the integer part reached 31"))


@cocotb.test()
async def loss_and_relock(dut):
    """A 2% DCO jump in lock flags a loss of lock, and the loop locks again within 2,000 cycles."""
    bench = await start(dut, "loss_and_relock")
    await lock(bench, bench.release_edge)
    await steady(bench, 200, 1)
    jump = bench.edge + 1
    bench.plant.step_frequency(jump, STEP)
    bench.log(f"DCO {STEP:+.0%} at edge {jump}")
    sample = await bench.run(512, until=lambda sample: sample.status.lost)
    check(sample is not None, "no lock-lost bit within 512 cycles of the jump")
    bench.log(f"lock lost at edge {sample.cycle}, {sample.cycle - jump} cycles after the jump")
    check(not sample.locked, f"edge {sample.cycle}: lock-lost bit with the lock flag high")
    sample = await bench.run(64, until=lambda sample: sample.status.state != State.TRACK)
    check(sample is not None, "the sequence did not restart after the loss of lock")
    relocked = await lock(bench, jump, what="relock")
    check(relocked - jump <= START_LIMIT, f"relocked {relocked - jump} cycles after the jump")
    near, count = window_near(bench, relocked, 1)
    check(near, f"relocked with a window count of {count}")
    word = await bench.read(STATUS)
    check(Status.of(word).lost, "the lock-lost bit was not held until read")
    word = await bench.read(STATUS)
    check(not Status.of(word).lost, "the lock-lost bit did not clear on a status read")
    await steady(bench, 200, 1)


async def monitor_run(bench, n16, fraction, offset):
    since = bench.release_edge
    if not n16:
        await set_n12(bench)
    locked = await lock(bench, since)
    sample = await bench.run(2, until=lambda sample: sample.status.armed)
    check(sample is not None, f"the monitor was not armed at the first lock (edge {locked})")

    # No alarm in steady lock
    await steady(bench, 256 + offset, n16)
    check(not Status.of(await bench.peek(STATUS)).alarm, "alarm bit set in steady lock")

    # Step the DCO and wait for the alarm
    onset = bench.edge + 1
    bench.plant.step_frequency(onset, fraction)
    sample = await bench.run(MONITOR_LIMIT + 64, until=lambda sample: sample.alarm)
    check(sample is not None, f"no alarm within {MONITOR_LIMIT + 64} cycles of a {fraction:+.0%} step")
    latency = sample.cycle - onset
    check(latency <= MONITOR_LIMIT, f"alarm {latency} cycles after a {fraction:+.0%} step, over {MONITOR_LIMIT}")
    raised = sample.cycle

    # Read the count of the alarm, then clear the alarm
    count = await bench.peek(ALARM_COUNT)
    target = target_count(n16)
    check(abs(count - target) >= 2 and (count > target) == (fraction > 0),
          f"alarm count {count} against {target} for a {fraction:+.0%} step")
    windows = [bench.window_count(edge) for edge in range(raised - 8, raised)]
    check(count in windows, f"alarm count {count} is none of the plant's 64-cycle counts {windows} "
                            "ending in the 8 cycles before the alarm")
    word = await bench.read(STATUS)
    check(Status.of(word).alarm, "the status read shows no alarm bit")
    sample = await bench.step()
    check(not sample.alarm, f"edge {sample.cycle}: alarm still high after the status read")
    check(not Status.of(await bench.peek(STATUS)).alarm, "the alarm bit did not clear on a status read")
    bench.log(f"N = {16 if n16 else 12}: alarm {latency} cycles after a {fraction:+.0%} step at edge {onset}, "
              f"count {count} against {target}, cleared by the status read")


@cocotb.test()
async def monitor(dut):
    """The monitor: armed at lock, quiet in lock, a 2% step either way at N = 12 and 16 alarmed in 128 cycles."""
    for n16 in (0, 1):
        for fraction in (STEP, -STEP):
            for offset in MONITOR_ONSETS:
                bench = await start(dut, "monitor")
                await monitor_run(bench, n16, fraction, offset)
                bench.clock.stop()


@cocotb.test()
async def restart_and_change_of_n(dut):
    """A restart and a change of N during a measurement and during tracking start the sequence again."""
    bench = await start(dut, "restart_and_change_of_n")

    async def restarted(word, what, n16, relock=True):
        await bench.write(CONTROL, word)
        since = bench.edge
        await bench.step()
        sample = await bench.step()
        check(sample.status.state == State.RESET and not sample.hold_n,
              f"{what}: state {sample.status.state} hold_n {sample.hold_n} on the second edge after the write, "
              "not RESET with the dividers held")
        check(not sample.status.armed, f"{what}: the monitor is still armed")
        if not relock:
            bench.log(f"{what}: sequence back at RESET")
            return
        locked = await lock(bench, since, what=f"lock after {what}")
        check(bench.samples[-1].div_sel == n16, f"{what}: div_sel {bench.samples[-1].div_sel}")
        near, count = window_near(bench, locked, n16)
        check(near, f"{what}: locked at a window count of {count}, not {target_count(n16)} within 1")
        await steady(bench, 64, n16)

    await bench.run(300)
    check(bench.samples[-1].status.state == State.GATE, "not measuring 300 cycles after reset")
    await restarted(control_word(restart=1), "restart in a measurement", 1, relock=False)
    await bench.run(700)
    check(bench.samples[-1].status.state == State.GATE, "not measuring 700 cycles after the restart")
    await restarted(control_word(n16=0), "N = 12 in a measurement", 0)
    await restarted(control_word(n16=1), "N = 16 in tracking", 1)
    await restarted(control_word(restart=1), "restart in tracking", 1)
    await restarted(control_word(n16=0), "N = 12 in tracking", 0)


@cocotb.test()
async def registers(dut):
    """Reset values, write and read back, the manual-code clamp, manual mode locking at given codes."""
    bench = await start(dut, "registers")
    for address, expected in RESET_WORDS.items():
        if address in (STATUS, CODES, FINE_CODE):
            continue
        word = await bench.peek(address)
        check(word == expected, f"address {address:#04x} reads {word:#06x} after reset, not {expected:#06x}")

    # Write and read back each field
    patterns = {KI_SHIFTS: (0x1B6, 0x115, 0x16A), KF: (0x7DAD, 0x2D6B, 0x50C6), GEAR0: (0x1FF, 0x0AA, 0x155),
                GEAR1: (0x1FF, 0x155, 0x0AA), THRESHOLDS: (0x3FFF, 0x2A5A, 0x15A5)}
    for address, words in patterns.items():
        for word in words:
            await bench.write(address, word)
            read = await bench.peek(address)
            check(read == word, f"address {address:#04x}: wrote {word:#06x}, read {read:#06x}")
        await bench.write(address, RESET_WORDS[address])
    check(not Status.of(await bench.peek(STATUS)).clamped, "the clamped-write bit is set after writes in range")
    await bench.write(CONTROL, control_word(restart=1))
    await bench.step()
    read = await bench.peek(CONTROL)
    check(read == control_word(), f"the restart bit reads back: control {read:#06x}")
    bench.log("reset values, write and read back of every control field, restart bit self-clearing")

    # Clamp the manual code
    cases = {(3, 63, 31): CLAMP_CODE, (3, 32, 17): CLAMP_CODE, (3, 33, 0): CLAMP_CODE,
             (3, 32, 16): (3, 32, 16), (3, 31, 31): (3, 31, 31), (2, 63, 31): (2, 63, 31), (0, 0, 0): (0, 0, 0)}
    for written, expected in cases.items():
        await bench.write(MANUAL, manual_word(*written))
        word = await bench.peek(MANUAL)
        read = (word & 3, word >> 2 & 0x3F, word >> 8 & 0x1F)
        check(read == expected, f"manual code {written} reads back as {read}, not {expected}")
    bench.log("manual codes above range 3 coarse 32 fine 16 read back clamped")

    # Release manual mode at the clamped code
    await bench.write(MANUAL, manual_word(3, 63, 31))
    await bench.write(CONTROL, control_word(manual=1))
    since = bench.edge
    sample = await bench.run(4, until=lambda sample: not sample.hold_n)
    check(sample is not None, "manual mode did not restart the sequence within 4 cycles of the write")
    sample = await bench.run(4, until=lambda sample: sample.hold_n)
    check(sample is not None, "manual mode did not run the dividers for the preset within 4 cycles")
    sample = await bench.run(PRESET_CYCLES + 1, until=lambda sample: not sample.hold_n)
    check(sample is not None, f"manual mode did not hold the dividers {PRESET_CYCLES} cycles after the preset")
    sample = await bench.run(64, until=lambda sample: sample.hold_n)
    check(sample is not None, "manual mode did not release the dividers within 64 cycles")
    last = bench.samples[sample.cycle - 1]
    check((last.r, last.c, last.fine) == CLAMP_CODE and (sample.r, sample.c) == CLAMP_CODE[:2],
          f"manual mode held at range {last.r} coarse {last.c} fine {last.fine} and released at range {sample.r} "
          f"coarse {sample.c} for a written range 3 coarse 63 fine 31")
    bench.log(f"manual mode released at the clamped code {sample.cycle - since} cycles after the write")

    # Lock in manual mode at given codes
    code = (1, 40, 18)
    factor = factor_for(*code)
    bench.plant.step_frequency(bench.edge + 1, factor - 1.0)
    await bench.write(MANUAL, manual_word(*code))
    await bench.write(CONTROL, control_word(manual=1, restart=1))
    since = bench.edge
    locked = await lock(bench, since, what="manual lock")
    run = bench.samples[since + 1:]
    check(not any(sample.has_status and sample.state in (State.SETTLE, State.GATE, State.PICK, State.SOLVE)
                  for sample in run), "manual mode measured")
    held = [sample for sample in run if not sample.hold_n]
    check(held and all((sample.r, sample.c) == code[:2] for sample in held[1:]),
          f"manual hold at {[(sample.r, sample.c, sample.fine) for sample in held]}")
    check(held[-1].fine == code[2], f"released at fine {held[-1].fine}, not {code[2]}")
    check(all((sample.r, sample.c) == code[:2] for sample in bench.since(held[-1].cycle)),
          "the manual range and coarse code moved in tracking")
    near, count = window_near(bench, locked, 1)
    check(near, f"manual lock at a window count of {count}")
    await steady(bench, 128, 1)
    bench.log(f"manual mode at range 1 coarse 40 fine 18 locked {locked - since} cycles after the write")


def gain_word(address, gains):
    """Return the word of three gear fields, three bits each for ki shifts and five for kf."""
    width = 3 if address == KI_SHIFTS else 5
    return gains[0] | gains[1] << width | gains[2] << 2 * width


def run_of(bench, edge):
    """Return the run of equal decisions that the logic judges at an edge (decided in the cycle before it)."""
    last = bench.samples[edge - 1].early
    run = 0
    while run < edge and bench.samples[edge - 1 - run].early == last:
        run += 1
    return run


async def gear_change_run(dut, gear0_cycles):
    """Lock in gear 0, lasting gear0_cycles updates, and step the DCO; return the bench, the gears and the edges."""
    bench = await start(dut, "gear_change")
    await bench.write(GEAR0, gear0_cycles)
    await bench.write(KI_SHIFTS, KI_SHIFT_GEAR0 | KI_SHIFT_GEAR1 << 3 | KI_SHIFT_TRACKING << 6)
    await bench.write(KF, KF_GEAR0 | 1 << 5 | 0 << 10)
    gear = Probe(bench, "filter.gear")
    locked = await lock(bench, bench.release_edge)
    released = max(sample.cycle for sample in bench.samples[:locked] if not sample.hold_n) + 1
    check(gear.values[locked] == 0, f"locked at edge {locked} in gear {gear.values[locked]}, not gear 0")
    await bench.run(GEAR_STEP_AFTER)
    step = bench.edge + 1
    bench.plant.step_frequency(step, GEAR_STEP)
    return bench, gear, released, locked, step


@cocotb.test()
async def gear_change(dut):
    """At a gear change the lock detector's run limit is the new gear's, from the first update of that gear."""
    limit0, limit1 = 4 << KI_SHIFT_GEAR0, 4 << KI_SHIFT_GEAR1

    # Find the edge where a step's run first passes gear 0's limit
    bench, gear, released, locked, step = await gear_change_run(dut, GEAR0_LONGEST)
    sample = await bench.run(GEAR_HOLD, until=lambda sample: not sample.locked)
    check(sample is not None, f"a {GEAR_STEP:+.1%} step in gear 0 kept lock, so the case can't judge")
    fell = sample.cycle
    run = run_of(bench, fell)
    check(run == limit0 + 1 and gear.values[fell] == 0,
          f"in gear 0 the lock fell at edge {fell} on a run of {run} in gear {gear.values[fell]}, not on a run of "
          f"{limit0 + 1} in gear 0, so the case can't judge")
    update = fell - released - 1
    first = [sample.early for sample in bench.samples[:fell]]
    bench.log(f"released at edge {released}, locked at {locked}, DCO {GEAR_STEP:+.1%} at {step}, lock fell at "
              f"{fell} (update {update}) on a run of {run} over gear 0's limit of {limit0}")
    bench.clock.stop()

    # Start gear 1 at that update and keep the lock
    bench, gear, released_again, locked_again, step_again = await gear_change_run(dut, update)
    check((released_again, locked_again, step_again) == (released, locked, step),
          f"the second run released, locked and stepped at edges {released_again}, {locked_again} and {step_again}, "
          f"not {released}, {locked} and {step}")
    await bench.run(fell + GEAR_HOLD - bench.edge)
    check([sample.early for sample in bench.samples[:fell]] == first,
          "the decisions before the gear change differ from the first run's, so the case can't judge")
    check(gear.values[fell - 1] == 0 and gear.values[fell] == 1,
          f"gear {gear.values[fell - 1]} at edge {fell - 1} and {gear.values[fell]} at edge {fell}, not the change "
          "from 0 to 1")
    dropped = next((sample.cycle for sample in bench.since(locked) if not sample.locked), None)
    check(dropped is None,
          f"the lock fell at edge {dropped}, the first update of gear 1, on a run of {run_of(bench, fell)} that gear "
          f"1's limit of {limit1} allows" if dropped == fell else f"the lock fell at edge {dropped}")
    longest = max(run_of(bench, edge) for edge in range(fell, bench.edge + 1))
    check(longest <= limit1, f"a run of {longest} in gear 1 passes its limit of {limit1}, so the case can't judge")
    bench.log(f"gear 1 from update {update} (edge {fell}): lock held through a run of {run_of(bench, fell)} at the "
              f"change and runs up to {longest} in the {GEAR_HOLD} cycles after it, under gear 1's limit of {limit1}")


async def write_clamped(bench, address, word, kept_word, what, kept):
    """Write a word outside the register map's ranges, and check its clamped read-back and the status bit."""
    await bench.write(address, word)
    read = await bench.peek(address)
    check(read == kept_word, f"{what}, read {read:#06x}, not {kept}")
    status = Status.of(await bench.read(STATUS))
    check(status.clamped, f"{what} and the clamped-write bit reads 0")
    status = Status.of(await bench.peek(STATUS))
    check(not status.clamped, "the clamped-write bit did not clear on a status read")
    bench.log(f"{what}, stored {kept}, clamped-write bit set and cleared")


@cocotb.test()
async def clamped_gains(dut):
    """Every gain outside the register map's ranges is clamped, flagged in the status and the loop still locks."""
    stored_settings = []
    for _, _, stored in CLAMPED_WORDS:
        if stored not in stored_settings:
            stored_settings.append(stored)
    for stored in stored_settings:
        bench = await start(dut, "clamped_gains")
        for address, written, kept in CLAMPED_WORDS:
            if kept != stored:
                continue

            await write_clamped(bench, address, gain_word(address, written), gain_word(address, kept),
                                f"address {address:#04x}: wrote {written}", kept)

        # Lock from reset with the stored gains and hold it through the gears
        locked = await lock(bench, bench.release_edge, what=f"lock with {stored}")
        await steady(bench, CLAMP_HOLD, 1)
        bench.log(f"gains {stored}: locked {locked - bench.release_edge} cycles after reset and held {CLAMP_HOLD}")
        bench.clock.stop()


def thresholds_word(fields):
    """Return the thresholds word of a monitor threshold, lock span and run limit."""
    threshold, lock_span, run_limit = fields
    return threshold | lock_span << 4 | run_limit << 8


@cocotb.test()
async def clamped_thresholds(dut):
    """Every lock span and run limit below the register map's ranges is clamped, flagged and the loop still locks."""
    stored_settings = []
    for _, stored in CLAMPED_THRESHOLDS:
        if stored not in stored_settings:
            stored_settings.append(stored)
    for stored in stored_settings:
        bench = await start(dut, "clamped_thresholds")
        for written, kept in CLAMPED_THRESHOLDS:
            if kept != stored:
                continue

            await write_clamped(bench, THRESHOLDS, thresholds_word(written), thresholds_word(kept),
                                f"thresholds: wrote {written}", kept)

        # Lock from reset with the stored thresholds and hold it
        locked = await lock(bench, bench.release_edge, what=f"lock with thresholds {stored}")
        await steady(bench, CLAMP_HOLD, 1)
        bench.log(f"thresholds {stored}: locked {locked - bench.release_edge} cycles after reset and held {CLAMP_HOLD}")
        bench.clock.stop()
