"""DCO code table"""

import csv
from bisect import bisect_right
from pathlib import Path

import numpy as np

COLUMNS = ("range", "coarse", "fine", "p", "period_ps")
LIMITS = {"range": 3, "coarse": 63, "fine": 31, "p": 1}


class TableError(ValueError):
    pass


class DcoTable:
    """Period of the DCO against range, coarse, fine and proportional codes.

    Each range holds a grid of measured (coarse, fine) points at p = 0, read
    bilinearly, since the period is close to linear in code. The proportional
    element is one period step per range, the mean over its p = 1 rows.
    """

    def __init__(self, rows):
        rows = np.asarray(rows, dtype=float)
        self._check_rows(rows)
        self.rows = rows
        self.grids = {}
        for range_code in sorted(set(rows[:, 0].astype(int))):
            self.grids[range_code] = self._range_grid(rows[rows[:, 0] == range_code], range_code)

    @staticmethod
    def _check_rows(rows):
        if rows.ndim != 2 or rows.shape[1] != len(COLUMNS) or rows.shape[0] == 0:
            raise TableError(f"a DCO table needs rows of {', '.join(COLUMNS)}")
        if not np.all(np.isfinite(rows)):
            raise TableError("DCO table has a non-finite entry")

        # Check codes and periods
        codes = rows[:, :4]
        if np.any(codes != np.round(codes)):
            raise TableError("DCO table has a code that is not a whole number")
        for column, name in enumerate(COLUMNS[:4]):
            if np.any(codes[:, column] < 0) or np.any(codes[:, column] > LIMITS[name]):
                raise TableError(f"DCO table has a {name} code outside 0 to {LIMITS[name]}")
        if np.any(rows[:, 4] <= 0):
            raise TableError("DCO table has a period that is not positive")
        if len({tuple(code) for code in codes.astype(int)}) != len(rows):
            raise TableError("DCO table has a code twice")

    def _range_grid(self, rows, range_code):
        base = rows[rows[:, 3] == 0]
        coarse_points = np.unique(base[:, 1])
        fine_points = np.unique(base[:, 2])
        if coarse_points.size < 2 or fine_points.size < 2:
            raise TableError(f"range {range_code} needs two or more coarse and fine points at p = 0")

        # Fill the grid
        grid = np.full((coarse_points.size, fine_points.size), np.nan)
        for _, coarse, fine, _, period in base:
            grid[np.searchsorted(coarse_points, coarse), np.searchsorted(fine_points, fine)] = period
        if np.any(np.isnan(grid)):
            raise TableError(f"range {range_code} lacks a point of its coarse and fine grid")

        # Check that more code is faster
        if np.any(np.diff(grid, axis=0) >= 0) or np.any(np.diff(grid, axis=1) >= 0):
            raise TableError(f"range {range_code} has a period that does not fall as the code rises")

        entry = {"coarse": coarse_points, "fine": fine_points, "period": grid}

        # Average the proportional step
        boosted = rows[rows[:, 3] == 1]
        if boosted.size == 0:
            raise TableError(f"range {range_code} has no p = 1 row")
        steps = [self._bilinear(entry, coarse, fine) - period for _, coarse, fine, _, period in boosted]
        entry["p_step"] = float(np.mean(steps))
        if entry["p_step"] <= 0:
            raise TableError(f"range {range_code}: p = 1 does not shorten the period")
        return entry

    @staticmethod
    def _bilinear(entry, coarse, fine):
        coarse_points, fine_points = entry["coarse"], entry["fine"]
        if not coarse_points[0] <= coarse <= coarse_points[-1] or not fine_points[0] <= fine <= fine_points[-1]:
            raise TableError(f"code (coarse {coarse}, fine {fine}) lies outside the measured grid")
        i = min(np.searchsorted(coarse_points, coarse, side="right") - 1, coarse_points.size - 2)
        j = min(np.searchsorted(fine_points, fine, side="right") - 1, fine_points.size - 2)
        u = (coarse - coarse_points[i]) / (coarse_points[i + 1] - coarse_points[i])
        v = (fine - fine_points[j]) / (fine_points[j + 1] - fine_points[j])
        grid = entry["period"]
        return ((1 - u) * (1 - v) * grid[i, j] + u * (1 - v) * grid[i + 1, j]
                + (1 - u) * v * grid[i, j + 1] + u * v * grid[i + 1, j + 1])

    def period(self, range_code, coarse, fine, p=0):
        """Return the DCO period in ps."""
        if range_code not in self.grids:
            raise TableError(f"DCO table has no range {range_code}")
        entry = self.grids[range_code]
        period = self._bilinear(entry, coarse, fine)
        return period - entry["p_step"] if p else period

    def fine_step(self, range_code, coarse, fine=16):
        """Return the period change of one fine code near a code, in ps."""
        low = max(fine - 1, self.grids[range_code]["fine"][0])
        return (self.period(range_code, coarse, low) - self.period(range_code, coarse, low + 1))

    @classmethod
    def from_csv(cls, path):
        """Read a table with a header line naming the columns."""
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no DCO table at {path}")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or tuple(name.strip() for name in reader.fieldnames) != COLUMNS:
                raise TableError(f"{path}: header must be {','.join(COLUMNS)}")
            try:
                rows = [[float(row[name]) for name in COLUMNS] for row in reader]
            except (TypeError, ValueError) as error:
                raise TableError(f"{path}: unreadable entry ({error})") from None
        return cls(rows)

    def write_csv(self, path):
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            for row in self.rows:
                writer.writerow([int(value) for value in row[:4]] + [f"{row[4]:.4f}"])


def linear_table(frequency_ghz, range_code=0, coarse=32, fine=16, fine_fraction=0.001,
                 fine_per_coarse=10.3, p_fraction=0.25, range_ratio=1.34):
    """Return a table whose period is linear in code.

    The DCO runs at frequency_ghz at the given code with p = 0. A fine code
    shortens the period by fine_fraction of that period, a coarse code by
    fine_per_coarse fine codes and p by p_fraction of a fine code. Each range
    up is range_ratio faster.
    """
    anchor = 1e3 / frequency_ghz
    fine_step = fine_fraction * anchor
    coarse_step = fine_per_coarse * fine_step
    p_step = p_fraction * fine_step

    rows = []
    for range_value in range(4):
        scale = range_ratio ** (range_code - range_value)
        for coarse_value in (0, 32, 63):
            for fine_value in (0, 16, 31):
                period = anchor - coarse_step * (coarse_value - coarse) - fine_step * (fine_value - fine)
                rows.append([range_value, coarse_value, fine_value, 0, period * scale])
        period = anchor - coarse_step * (32 - coarse) - fine_step * (16 - fine)
        rows.append([range_value, 32, 16, 1, (period - p_step) * scale])
    return DcoTable(rows)


class Dco:
    """DCO phase in periods, piecewise linear in time between code changes.

    Phase 0 is the first rising DCO edge after the dividers' release. A code
    change takes effect at once, part way through a period.
    """

    def __init__(self, table, range_code, coarse):
        self.table = table
        self.range_code = range_code
        self.coarse = coarse
        self.starts = []
        self.phases = []
        self.periods = []

    def period(self, fine, p):
        return self.table.period(self.range_code, self.coarse, fine, p)

    def start(self, time, phase, fine, p):
        self.starts, self.phases, self.periods = [time], [phase], [self.period(fine, p)]

    def change(self, time, fine, p):
        """Switch to new codes at a time after the last change."""
        if time < self.starts[-1]:
            raise ValueError("DCO codes must change in time order")
        phase = self.phase(time)
        self.starts.append(time)
        self.phases.append(phase)
        self.periods.append(self.period(fine, p))

    def phase(self, time):
        i = max(bisect_right(self.starts, time) - 1, 0)
        return self.phases[i] + (time - self.starts[i]) / self.periods[i]

    def times(self, phases):
        """Return the times at which the phase reaches each of the given values."""
        starts, origin, periods = map(np.asarray, (self.starts, self.phases, self.periods))
        i = np.clip(np.searchsorted(origin, phases, side="right") - 1, 0, None)
        return starts[i] + (phases - origin[i]) * periods[i]


class TemperatureTable:
    """DCO period against code and temperature, from tables at a few temperatures.

    Between two measured temperatures the period is linear in temperature.
    A range whose p = 0 rows hold two or more coarse and fine codes at one
    temperature is a full DcoTable grid there, less any rows off the grid (the
    bank's carries), which are counted in `extra`. A range measured at fewer codes
    (the end temperatures often hold only the range's mid) answers at those
    exact codes only, and any other code there raises TableError.
    """

    def __init__(self, tables):
        if not tables:
            raise TableError("a temperature table needs at least one temperature")
        self.temperatures = sorted(float(temperature) for temperature in tables)
        if len(set(self.temperatures)) != len(self.temperatures):
            raise TableError("a temperature is given twice")
        by_value = {float(temperature): rows for temperature, rows in tables.items()}
        self.grids = []
        self.points = []
        self.extra = []
        for temperature in self.temperatures:
            grids, points, extra = self._split(by_value[temperature], temperature)
            self.grids.append(grids)
            self.points.append(points)
            self.extra.append(extra)
        self._cache = {}

    @staticmethod
    def _split(rows, temperature):
        if isinstance(rows, DcoTable):
            rows = rows.rows
        rows = np.asarray(rows, dtype=float)
        try:
            DcoTable._check_rows(rows)
        except TableError as error:
            raise TableError(f"table at {temperature:g} C: {error}") from None
        grids, points, extra = {}, {}, 0
        for range_code in sorted(set(rows[:, 0].astype(int))):
            subset = rows[rows[:, 0] == range_code]
            base = subset[subset[:, 3] == 0]
            if np.unique(base[:, 1]).size >= 2 and np.unique(base[:, 2]).size >= 2:
                kept = TemperatureTable._grid_rows(subset, range_code, temperature)
                extra += len(subset) - len(kept)
                try:
                    grids[range_code] = DcoTable(kept)
                except TableError as error:
                    raise TableError(f"table at {temperature:g} C: {error}") from None
            else:
                points[range_code] = {tuple(int(value) for value in row[1:4]): float(row[4]) for row in subset}
        return grids, points, extra

    @staticmethod
    def _grid_rows(rows, range_code, temperature):
        """Return a range's grid rows and its p = 1 rows, leaving out codes off the grid.

        The grid's fine codes are those measured at the coarse code with the
        most p = 0 rows, and its coarse codes are those measured at every one of
        them. Rows at other codes (the bank's carries) are left out. The grid
        must still reach the lowest and highest coarse and fine code measured.
        """
        base = rows[rows[:, 3] == 0]
        coarse_values, counts = np.unique(base[:, 1], return_counts=True)
        widest = coarse_values[np.argmax(counts)]
        fine_points = set(base[base[:, 1] == widest][:, 2])
        coarse_points = [coarse for coarse in coarse_values
                         if fine_points <= set(base[base[:, 1] == coarse][:, 2])]
        if (min(coarse_points) != coarse_values[0] or max(coarse_points) != coarse_values[-1]
                or min(fine_points) != base[:, 2].min() or max(fine_points) != base[:, 2].max()):
            raise TableError(f"table at {temperature:g} C: range {range_code}'s coarse and fine grid has a "
                             "missing point")
        on_grid = (rows[:, 3] == 1) | (np.isin(rows[:, 1], coarse_points) & np.isin(rows[:, 2], list(fine_points)))
        return rows[on_grid]

    def _at(self, index, range_code, coarse, fine, p):
        """Return the period at one measured temperature, None when not measured."""
        grid = self.grids[index].get(range_code)
        if grid is not None:
            return float(grid.period(range_code, coarse, fine, p))
        points = self.points[index].get(range_code)
        if points is None:
            return None
        return points.get((coarse, fine, p))

    def periods(self, range_code, coarse, fine, p=0):
        """Return the period at every measured temperature, None where not measured."""
        key = (range_code, coarse, fine, p)
        found = self._cache.get(key)
        if found is None:
            found = tuple(self._at(index, *key) for index in range(len(self.temperatures)))
            self._cache[key] = found
        return found

    def bracket(self, temperature):
        """Return the lower table index and the weight of the upper one."""
        temperatures = self.temperatures
        if not temperatures[0] <= temperature <= temperatures[-1]:
            raise TableError(f"{temperature:g} C lies outside the measured {temperatures[0]:g} to "
                             f"{temperatures[-1]:g} C")
        if len(temperatures) == 1:
            return 0, 0.0
        index = min(bisect_right(temperatures, temperature) - 1, len(temperatures) - 2)
        low, high = temperatures[index], temperatures[index + 1]
        return index, (temperature - low) / (high - low)

    def period(self, range_code, coarse, fine, p=0, temperature=25.0):
        """Return the period in ps at a temperature, linear between measured ones."""
        index, weight = self.bracket(temperature)
        return self.interpolate(self.periods(range_code, coarse, fine, p), index, weight,
                                (range_code, coarse, fine, p), temperature)

    def interpolate(self, periods, index, weight, code, temperature):
        low = periods[index] if weight < 1.0 else 0.0
        high = periods[index + 1] if weight > 0.0 else 0.0
        if low is None or high is None:
            missing = self.temperatures[index] if low is None else self.temperatures[index + 1]
            raise TableError(f"range {code[0]} coarse {code[1]} fine {code[2]} p {code[3]} is not measured at "
                             f"{missing:g} C, needed at {temperature:g} C")
        return low + weight * (high - low)

    def table(self, temperature):
        """Return the DcoTable of the ranges with a full grid at a measured temperature."""
        index = self.temperatures.index(float(temperature))
        grids = self.grids[index]
        if not grids:
            raise TableError(f"no range has a full grid at {temperature:g} C")
        return DcoTable(np.concatenate([grids[range_code].rows for range_code in sorted(grids)]))

    def mid_periods(self, temperature):
        """Return each range's period at coarse 32, fine 16, p = 0."""
        return [self.period(range_code, 32, 16, 0, temperature) for range_code in range(4)]
