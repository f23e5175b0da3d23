"""Corner record and model steps of one corner"""

import itertools
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.dco import COLUMNS, LIMITS, TableError, TemperatureTable  # noqa: E402
from model.plant import Delays  # noqa: E402

END_TEMPERATURES = (-40.0, 125.0)
TARGET_GHZ = {12: 3.0, 16: 4.0}
PICK_RATIO = 0.95
CARRIES = (8, 16, 32)

# Delays the record must give, and those with a default when absent
REQUIRED_DELAYS = ("fb_delay_n12_ps", "fb_delay_n16_ps", "bbpd_offset_rise_ps")
DEFAULT_DELAYS = {"tap_buf_delay_ps": 0.0, "code_delay_ps": 150.0, "release_delay_ps": 40.0,
                  "count_delay_ps": 30.0, "handover_ps": 0.0, "dither_delay_ps": 150.0, "p_delay_ps": 150.0}


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    """One corner's tables and delays, read from the blocks bench's record."""

    name: str
    temperature: float
    table: TemperatureTable
    delays: Delays
    defaulted: tuple
    finder_periods: dict = None


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{where} must be a finite number: {value!r}")
    return float(value)


def load(record):
    """Return the Corner of a record, a dict or the path of its JSON file."""
    if isinstance(record, (str, Path)):
        path = Path(record)
        if not path.is_file():
            raise RecordError(f"no corner record at {path}")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise RecordError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise RecordError("a corner record is a JSON object")
    for key in ("corner", "temperature", "tables", "delays"):
        if key not in record:
            raise RecordError(f"the corner record has no '{key}'")
    name = record["corner"]
    if not isinstance(name, str) or not name:
        raise RecordError(f"the corner's name must be a string: {name!r}")
    temperature = number(record["temperature"], "temperature")

    # Read the tables by temperature
    tables = record["tables"]
    if not isinstance(tables, dict) or not tables:
        raise RecordError("'tables' must map temperatures to rows")
    by_temperature = {}
    for key, rows in tables.items():
        try:
            value = float(key)
        except ValueError:
            raise RecordError(f"table key {key!r} is not a temperature") from None
        if not isinstance(rows, list) or not rows:
            raise RecordError(f"the table at {key} C has no rows")
        for row in rows:
            if not isinstance(row, list) or len(row) != len(COLUMNS):
                raise RecordError(f"the table at {key} C has a row that is not {', '.join(COLUMNS)}: {row!r}")
            for entry in row:
                number(entry, f"an entry of the table at {key} C")
        by_temperature[value] = rows
    if temperature not in by_temperature:
        raise RecordError(f"no table at the corner's own temperature, {temperature:g} C")
    for end in END_TEMPERATURES:
        if end not in by_temperature:
            raise RecordError(f"no table at {end:g} C for the temperature ramp")
    try:
        table = TemperatureTable(by_temperature)
        table.table(temperature)
    except TableError as error:
        raise RecordError(str(error)) from None
    own = table.grids[table.temperatures.index(temperature)]
    if sorted(own) != [0, 1, 2, 3]:
        raise RecordError(f"the table at {temperature:g} C lacks a full grid of range "
                          f"{sorted(set(range(4)) - set(own))}")

    # Read the delays
    delays = record["delays"]
    if not isinstance(delays, dict):
        raise RecordError("'delays' must map names to ps")
    values = {}
    for key in REQUIRED_DELAYS:
        if key not in delays:
            raise RecordError(f"the record's delays lack '{key}'")
        values[key] = number(delays[key], key)
    defaulted = []
    for key, default in DEFAULT_DELAYS.items():
        if key in delays:
            values[key] = number(delays[key], key)
        else:
            values[key] = default
            defaulted.append(key)
    tap = values["tap_buf_delay_ps"]
    try:
        plant_delays = Delays(divider_n12_ps=values["fb_delay_n12_ps"] + tap,
                              divider_n16_ps=values["fb_delay_n16_ps"] + tap,
                              detector_offset_ps=values["bbpd_offset_rise_ps"],
                              code_delay_ps=values["code_delay_ps"],
                              release_delay_ps=values["release_delay_ps"],
                              count_delay_ps=values["count_delay_ps"], handover_ps=values["handover_ps"],
                              dither_delay_ps=values["dither_delay_ps"], p_delay_ps=values["p_delay_ps"])
    except ValueError as error:
        raise RecordError(str(error)) from None

    # Read the periods at the finder's codes, when the record gives them
    finder_periods = read_finder_rows(record["finder_rows"]) if "finder_rows" in record else None
    return Corner(name=name, temperature=temperature, table=table, delays=plant_delays,
                  defaulted=tuple(defaulted), finder_periods=finder_periods)


def read_finder_rows(rows):
    """Return {(range, coarse, fine): period_ps} from finder rows [range, coarse, fine, 0, period_ps]."""
    if not isinstance(rows, list):
        raise RecordError("'finder_rows' must be a list of rows [range, coarse, fine, 0, period_ps]")
    periods = {}
    for row in rows:
        if not isinstance(row, list) or len(row) != len(COLUMNS):
            raise RecordError(f"a finder row is not {', '.join(COLUMNS)}: {row!r}")
        values = [number(entry, "an entry of the finder rows") for entry in row]
        code = tuple(int(value) for value in values[:4])
        if list(code) != values[:4] or not all(0 <= value <= LIMITS[name]
                                                for value, name in zip(code, COLUMNS[:4])):
            raise RecordError(f"a finder row's code is out of range or not whole: {row!r}")
        if code[3] != 0:
            raise RecordError(f"a finder row must be at p = 0: {row!r}")
        if values[4] <= 0:
            raise RecordError(f"a finder row's period must be positive: {row!r}")
        if code[:3] in periods:
            raise RecordError(f"finder code {code[:3]} is given twice")
        periods[code[:3]] = values[4]
    return periods


def linear_period(range_code, coarse, fine, p, scale, range0_mid_ghz, range_ratio, period_ratio,
                  fine_per_coarse, p_fraction):
    """Return the period of a DCO whose period is linear in code, in ps."""
    coarse_unit = (period_ratio - 1.0) / (32.0 + 31.0 * period_ratio)
    fine_unit = coarse_unit / fine_per_coarse
    mid = scale * 1e3 / (range0_mid_ghz * range_ratio ** range_code)
    return mid * (1.0 - coarse_unit * (coarse - 32) - fine_unit * (fine - 16) - p * p_fraction * fine_unit)


def synthetic_record(corner="tt", temperature=25.0, scales=None, delays=None, range0_mid_ghz=2.56,
                     range_ratio=1.34, period_ratio=2.2, fine_per_coarse=10.03, p_fraction=0.29):
    """Return a record of a DCO whose period is linear in code, shaped like the blocks bench's.

    scales maps each temperature to the period's scale against the corner's
    own. The codes are the blocks bench's. The corner's table holds every
    range at coarse 0, 32 and 63 and fine 0, 16 and 31, p = 1 at coarse 32
    fine 16, and the coarse bank's carries of bits 3 to 5. The end tables hold
    every range's mid, and the same grid and p = 1 point for each range that
    the range pick chooses at any of the three temperatures at N = 12 or 16.
    The finder rows hold the period at every code the finder solves on the
    corner's table at N = 12 and 16, as the blocks bench measures them.
    """
    scales = scales or {-40.0: 0.945, temperature: 1.0, 125.0: 1.09}
    shape = dict(range0_mid_ghz=range0_mid_ghz, range_ratio=range_ratio, period_ratio=period_ratio,
                 fine_per_coarse=fine_per_coarse, p_fraction=p_fraction)

    def period(range_code, coarse, fine, p, scale):
        return round(linear_period(range_code, coarse, fine, p, scale, **shape), 4)

    # Pick the ranges the ramp can visit
    picked = set()
    for scale in scales.values():
        mids = [1e3 / period(range_code, 32, 16, 0, scale) for range_code in range(4)]
        for target in TARGET_GHZ.values():
            picked.add(min(range(4), key=lambda range_code: abs(mids[range_code] / target - PICK_RATIO)))

    tables = {}
    for value, scale in sorted(scales.items()):
        own = value == temperature
        codes = []
        for range_code in range(4):
            if own or range_code in picked:
                codes += [(range_code, coarse, fine, 0) for coarse in (0, 32, 63) for fine in (0, 16, 31)]
                codes.append((range_code, 32, 16, 1))
            else:
                codes.append((range_code, 32, 16, 0))
            if own:
                for carry in CARRIES:
                    codes += [(range_code, carry - 1, 31, 0), (range_code, carry, 0, 0)]
        codes = sorted(set(codes))
        tables[f"{value:g}"] = [[*code, period(*code, scale)] for code in codes]

    # Give the period at every code the finder solves on the corner's table
    from model.finder import solved_codes

    corner_table = TemperatureTable({temperature: tables[f"{temperature:g}"]}).table(temperature)
    solved = sorted({code for n in TARGET_GHZ for code in solved_codes(corner_table, n)})
    finder_rows = [[*code, 0, period(*code, 0, scales[temperature])] for code in solved]
    delays = delays or {"fb_delay_n12_ps": 59.2, "fb_delay_n16_ps": 58.9, "bbpd_offset_rise_ps": 2.31,
                        "tap_buf_delay_ps": 12.0, "code_delay_ps": 150.0}
    return {"corner": corner, "temperature": temperature,
            "source": "synthetic, period linear in code, from model/corner.py synthetic_record; not a measurement",
            "tables": tables, "finder_rows": finder_rows, "delays": delays}


# Figures

FINDER_ERROR_STEPS = 64.0
BANDWIDTH_AMPLITUDE_PS = 5.0
RAMPS = ((-40.0, 125.0), (125.0, -40.0))
HOLD_CYCLES = 2048


def finder_periods(corner):
    """Return the record's measured periods at the finder's codes, failing when it has none."""
    if corner.finder_periods is None:
        raise RecordError(f"the {corner.name} record has no 'finder_rows', the DCO measured at the finder's "
                          "codes, so the finder can't be judged")
    return corner.finder_periods


def finder_step(corner, log):
    """Return the finder's worst error in coarse steps, worse of N = 12 and 16.

    The frequency at each code the finder solves is the record's measured
    one, and the coarse step there is the table's.
    """
    from model.finder import finder_error_steps

    measured = finder_periods(corner)
    table = corner.table.table(corner.temperature)
    worst = 0.0
    for n in (12, 16):
        try:
            summary = finder_error_steps(table, n, measured=measured)
        except ValueError as error:
            raise RecordError(f"finder N = {n}: {error}") from None
        steps = summary.worst_steps
        if not math.isfinite(steps):
            log(f"  finder N = {n}: the error bit is set in {summary.error_cases} of {summary.cases} cases, "
                f"counted as {FINDER_ERROR_STEPS:g} steps")
            steps = FINDER_ERROR_STEPS
        else:
            log(f"  finder N = {n}: worst {steps:.3f} coarse steps measured over {summary.cases} count offsets, "
                f"codes {summary.nominal_codes} at exact counts ({summary.nominal_steps:+.3f} measured, "
                f"{summary.nominal_table_steps:+.3f} on the table)")
        worst = max(worst, steps)
    return worst


def lock_step(corner, log):
    """Return the cold starts at the corner's temperature."""
    from model.system import DCO_PHASES, LOCK_LIMIT, cold_starts

    results = cold_starts(corner.table, corner.delays, corner.temperature, DCO_PHASES, log=log)
    figures = {}
    for n in (12, 16):
        cycles = [LOCK_LIMIT if result.lock_cycles is None else result.lock_cycles
                  for result in results if result.n == n]
        figures[n] = max(cycles)
    return figures, results


def bandwidth_step(corner, starts, log):
    """Return the -3 dB tracking bandwidth at each N's locked codes."""
    from model.bandwidth import bandwidth_mhz
    from model.loop import LoopParameters

    table = corner.table.table(corner.temperature)
    found = {}
    for n in (12, 16):
        start = next((result for result in starts if result.n == n and result.lock_cycles is not None), None)
        if start is None:
            log(f"  bandwidth N = {n}: not measured, since the loop never locked at the corner's temperature")
            continue
        parameters = LoopParameters(table=table, n=n, range_code=start.range_code, coarse=start.coarse,
                                    fine_preset=start.fine_preset, divider_delay_ps=corner.delays.divider(n),
                                    release_delay_ps=corner.delays.release_delay_ps,
                                    detector_offset_ps=corner.delays.detector_offset_ps,
                                    code_delay_ps=corner.delays.code_delay_ps, handover_ps=corner.delays.handover_ps,
                                    dither_delay_ps=corner.delays.dither_delay_ps,
                                    p_delay_ps=corner.delays.p_delay_ps)
        log(f"  bandwidth N = {n} at range {start.range_code} coarse {start.coarse} fine {start.fine_preset}")
        found[n], _, _ = bandwidth_mhz(parameters, amplitude_ps=BANDWIDTH_AMPLITUDE_PS)
        log(f"  bandwidth N = {n}: {found[n]:.2f} MHz")
    return found


def timed(function, *args):
    started = time.process_time()
    result = function(*args)
    return result, time.process_time() - started


def ramp_step(corner, n, start_c, end_c, cycles):
    """Return one ramp of the corner, its record kept, and its CPU time."""
    from model.system import ramp

    return timed(ramp, corner.table, corner.delays, n, start_c, end_c, cycles)


def short_steps(corner, log):
    """Return the finder, cold starts, bandwidth and the records the monitor is judged on.

    cases are the monitor cases of model.system.monitor_cases, a 2% DCO step
    in lock, and holds are (n, record, first lock) of a lock held for
    HOLD_CYCLES. An N that never locks is left out of both and of monitored.
    The model's closed loop raises its own alarm, and a replay of these
    records into the RTL is the bench's part.
    """
    from model.system import ClosedLoopError, cold_start, monitor_cases

    cpu = {}
    finder, cpu["finder"] = timed(finder_step, corner, log)
    (lock, starts), cpu["lock"] = timed(lock_step, corner, log)
    bandwidth, cpu["bandwidth"] = timed(bandwidth_step, corner, starts, log)

    # Step the DCO in lock, and hold a lock for the quiet count
    started = time.process_time()
    cases, holds, monitored = [], [], []
    for n in (12, 16):
        try:
            stepped = monitor_cases(corner.table, corner.delays, n, corner.temperature, log=log)
        except ClosedLoopError as error:
            log(f"  monitor N = {n}: not run, {error}")
            continue
        system, locked = cold_start(corner.table, corner.delays, n, corner.temperature, 0.0)
        if locked is None:
            log(f"  monitor N = {n}: not run, the lock hold never locked")
            continue
        system.run(HOLD_CYCLES)
        cases += stepped
        holds.append((n, system.record(), locked))
        monitored.append(n)
    cpu["monitor_model"] = time.process_time() - started
    return {"finder": finder, "lock": lock, "starts": starts, "bandwidth": bandwidth, "cases": cases,
            "holds": holds, "monitored": monitored, "cpu": cpu}


# Ends of the range pick

# Start and end temperatures of each end's ramp, the highest code from cold and the lowest from hot
PICK_ENDS = {"high": (-40.0, 125.0), "low": (125.0, -40.0)}

# Sum of two adjacent ranges' mid counts, over the target's, where the pick switches
PICK_SWITCH = 2 * PICK_RATIO

# Offsets on each mid count, the search window about a switch and the bisection's end
PICK_OFFSETS = (-1, 0, 1)
PICK_WINDOW = 0.02
PICK_TOLERANCE = 1e-9


class TableAt:
    """A TemperatureTable read at one temperature, with DcoTable's period()."""

    def __init__(self, table, temperature):
        self.source = table
        self.temperature = temperature

    def period(self, range_code, coarse, fine, p=0):
        return self.source.period(range_code, coarse, fine, p, self.temperature)


def scaled_table(table, factor):
    """Return a TemperatureTable with every period of `table` multiplied by factor.

    The rows that `table` left off its grids (the carries) stay out.
    """
    tables = {}
    for index, temperature in enumerate(table.temperatures):
        rows = [grid.rows for grid in table.grids[index].values()]
        rows += [np.array([[range_code, *code, period] for code, period in points.items()], dtype=float)
                 for range_code, points in table.points[index].items()]
        stacked = np.concatenate(rows)
        stacked[:, 4] = stacked[:, 4] * factor
        tables[temperature] = stacked
    return TemperatureTable(tables)


def factor_sides(name):
    """Return the signs of log(factor) that keep a scaled table between the corners.

    A factor above 1 lengthens every period. The slow corner can only
    shorten them and the fast corner only lengthen them.
    """
    return {"ss": (-1,), "ff": (1,)}.get(name[:2], (-1, 1))


def pick_set(mid_periods, factor, n):
    """Return the ranges the finder picks from scaled mids over every combination of count offsets."""
    from model.finder import COUNT_MAX, count_from_frequency, pick_range

    counts = [count_from_frequency(1e3 / (period * factor), 0.5) for period in mid_periods]
    return {pick_range([min(max(count + offset, 0), COUNT_MAX) for count, offset in zip(counts, combination)],
                       int(n == 16))
            for combination in itertools.product(PICK_OFFSETS, repeat=len(counts))}


def pick_switch(name, mids_ghz, n, end):
    """Return the range and the closed form's factor of the switch nearest the corner at one end.

    mids_ghz are the range mids at the ramp's starting temperature.
    """
    target = TARGET_GHZ[n]
    switches = [(low + (end == "low"), (mids_ghz[low] + mids_ghz[low + 1]) / (PICK_SWITCH * target))
                for low in range(len(mids_ghz) - 1)]
    sides = factor_sides(name)
    allowed = [(range_code, factor) for range_code, factor in switches
               if any(side * math.log(factor) >= 0 for side in sides)]
    if not allowed:
        raise RecordError(f"no switch of the pick at N = {n} lies between the corners from {name}")
    return min(allowed, key=lambda item: abs(math.log(item[1])))


def pick_end_ranges(name, mids_ghz):
    """Return {temperature: ranges} that the pick's end ramps need as grids, from the mids at each end.

    mids_ghz maps -40 and 125 C to the four range mids in GHz. A ramp needs
    its range's grid at both end temperatures.
    """
    ranges = set()
    for n in TARGET_GHZ:
        for end, (start_c, _) in PICK_ENDS.items():
            ranges.add(pick_switch(name, mids_ghz[start_c], n, end)[0])
    return {temperature: sorted(ranges) for temperature in END_TEMPERATURES}


@dataclass
class PickEnd:
    """One end of the range pick at one N: the scaled table's process point and what the finder solves there.

    codes are the finder's codes over every combination of count offsets on
    its five counts, nominal its code at exact counts and position the
    closed form's real coarse code. missing names what the record lacks for
    the ramp, None when the ramp can run.
    """

    n: int
    end: str
    start_c: float
    end_c: float
    range_code: int
    factor: float
    codes: tuple = ()
    nominal: tuple = None
    position: float = math.nan
    missing: str = None

    @property
    def coarse(self):
        """Return the pick's highest solved coarse code at the high end, its lowest at the low end."""
        coarses = [code[1] for code in self.codes]
        return (max(coarses) if self.end == "high" else min(coarses)) if coarses else None

    def line(self):
        head = (f"pick {self.end} N = {self.n}: range {self.range_code}, periods x {self.factor:.5f} "
                f"({100 * (self.factor - 1):+.2f}%)")
        if self.missing:
            return f"{head}, no ramp figures: {self.missing}"
        return (f"{head}, the finder solves {', '.join(map(str, self.codes))} at {self.start_c:g} C "
                f"(exact counts {self.nominal}, closed form coarse {self.position:.2f})")


def pick_end(corner, n, end):
    """Return the process point nearest the corner where the finder solves its highest or lowest code.

    Adjacent ranges a and a + 1 with mid frequencies f(a) and f(a + 1)
    switch the pick where their counts sum to 1.9 times the target's, so
    periods scaled by (f(a) + f(a + 1)) / (1.9 f(target)) put a range's
    mid at the switch. Below its switch with the next range up a range
    solves its highest code, and above its switch with the next range down
    its lowest. Of the switches that keep the table between the corners
    the one nearest the corner is taken at the ramp's starting
    temperature, and a bisection moves it to the last factor at which
    every combination of count offsets -1, 0 and +1 on the four mids still
    picks the range.
    """
    from model.finder import closed_form, finder_cases, solved_codes

    start_c, end_c = PICK_ENDS[end]
    table = corner.table
    mids = table.mid_periods(start_c)
    target = TARGET_GHZ[n]
    range_code, factor = pick_switch(corner.name, [1e3 / period for period in mids], n, end)

    # Move to the last factor that picks the range under every offset
    def inside(value):
        return pick_set(mids, value, n) == {range_code}

    grow = 1 if end == "high" else -1
    inner, outer = factor * (1 - grow * PICK_WINDOW), factor * (1 + grow * PICK_WINDOW)
    if not inside(inner) or inside(outer):
        raise RecordError(f"the pick of range {range_code} at N = {n} does not switch within "
                          f"{PICK_WINDOW:.0%} of periods x {factor:.4f}")
    while abs(outer - inner) > PICK_TOLERANCE * factor:
        middle = 0.5 * (inner + outer)
        if inside(middle):
            inner = middle
        else:
            outer = middle
    found = PickEnd(n=n, end=end, start_c=start_c, end_c=end_c, range_code=range_code, factor=inner)

    # Ramp only a range that both end tables hold as a grid
    for temperature in (start_c, end_c):
        if range_code not in table.grids[table.temperatures.index(temperature)]:
            found.missing = f"the record has no grid of range {range_code} at {temperature:g} C"
            return found

    # Solve on the scaled table at the starting temperature
    at = TableAt(scaled_table(table, found.factor), start_c)
    found.codes = tuple(solved_codes(at, n, PICK_OFFSETS))
    _, found.nominal, (_, period_mid, period_top) = finder_cases(at, n, PICK_OFFSETS)
    found.position = closed_form(period_mid, period_top, 1e3 / target)
    return found


def pick_ramp_step(corner, n, end, cycles=None):
    """Return one end of the pick and its ramp on the scaled table, with the ramp's CPU time.

    The ramp is None when the record lacks a table the ramp needs, before it
    starts or at a code it reaches (a relock in another range).
    """
    from model.system import RAMP_CYCLES, ramp

    found = pick_end(corner, n, end)
    if found.missing:
        return found, None, 0.0
    scaled = scaled_table(corner.table, found.factor)
    started = time.process_time()
    try:
        result = ramp(scaled, corner.delays, n, found.start_c, found.end_c, cycles or RAMP_CYCLES)
    except TableError as error:
        found.missing = f"the ramp reached a code the record lacks ({error})"
        return found, None, time.process_time() - started
    return found, result, time.process_time() - started


def pick_ramp_job(corner, n, end, cycles=None):
    """Run pick_ramp_step in a worker process and return it without the ramp's record."""
    found, result, cpu = pick_ramp_step(corner, n, end, cycles)
    if result is not None:
        result.record = None
    return found, result, cpu


def main():
    import argparse

    parser = argparse.ArgumentParser(description="Write the synthetic tt-like corner record")
    parser.add_argument("--write-synthetic", metavar="PATH", required=True,
                        help="write the synthetic tt-like record to PATH")
    arguments = parser.parse_args()
    Path(arguments.write_synthetic).write_text(json.dumps(synthetic_record(), indent=1) + "\n")
    print(f"wrote {arguments.write_synthetic}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
