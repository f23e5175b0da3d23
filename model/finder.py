"""Frequency finder"""

import itertools
import math
from collections.abc import Mapping
from dataclasses import dataclass

RANGES = 4
MID_COARSE = 32
TOP_COARSE = 63
MID_FINE = 16
COARSE_MAX = 63
FINE_MAX = 31
COUNT_MAX = 4095

REFERENCE_NS = 4.0
GATE_CYCLES = 256
PRESCALER = 4
COUNTER_EDGES_MAX = 15

DIVIDEND = 1 << 24
QUOTIENT_BITS = 16
DIVIDE_CYCLES = 16
POSITION_FRACTION_BITS = 10
PICK_RATIO = (19, 20)

# 10.3 fine codes a coarse step, as 165/16 = 10.3125
FINE_GAIN = 165
FINE_GAIN_SHIFT = 4
FINE_PER_COARSE = 10.3

COLLECT, DIVIDE_MID, WAIT_TOP, DIVIDE_TOP, FORM, DIVIDE_RATIO, ROUND, DONE = range(8)
BUSY_STATES = (DIVIDE_MID, DIVIDE_TOP, FORM, DIVIDE_RATIO, ROUND)


def check_count(count):
    try:
        whole = not isinstance(count, bool) and int(count) == count
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole or not 0 <= count <= COUNT_MAX:
        raise ValueError(f"a gate count is 12 bits: {count!r}")
    return int(count)


def check_bit(name, value):
    if value not in (0, 1, True, False):
        raise ValueError(f"{name} must be 0 or 1: {value!r}")
    return int(value)


def target_count(n16):
    """Return the gate count of the target, 64 N."""
    return 64 * (16 if check_bit("n16", n16) else 12)


def reciprocal(count):
    """Return W = 2^24 / R, rounded, or None when W needs more than 16 bits."""
    count = check_count(count)
    if count <= DIVIDEND >> QUOTIENT_BITS:
        return None
    return (DIVIDEND + count // 2) // count


def target_reciprocal(n16):
    return reciprocal(target_count(n16))


def pick_distance(count, n16):
    """Return |20 R - 19 R_target|, the distance of R_mid/R_target from 0.95."""
    below, above = PICK_RATIO
    return abs(above * check_count(count) - below * target_count(n16))


def pick_range(counts_mid, n16):
    """Return the range whose W_target/W_mid = R_mid/R_target is nearest 0.95.

    Ties keep the lower range.
    """
    counts_mid = list(counts_mid)
    if len(counts_mid) != RANGES:
        raise ValueError(f"the pick needs {RANGES} mid counts: {counts_mid!r}")
    distances = [pick_distance(count, n16) for count in counts_mid]
    return distances.index(min(distances))


def position(w_mid, w_top, n16):
    """Return x + 1/2 in 6.10 fixed point, or None when x lies outside -0.5 to 63.5.

    x = 32 + 31 (W_mid - W_target) / (W_mid - W_top), so 2 x + 1 is
    (127 W_mid - 62 W_target - 65 W_top) / (W_mid - W_top).
    """
    numerator = 127 * w_mid - 62 * target_reciprocal(n16) - 65 * w_top
    span = w_mid - w_top
    if numerator < 0 or span <= 0 or numerator >> 7 >= span:
        return None
    return (numerator << (POSITION_FRACTION_BITS - 1)) // span


def fine_preset(position_value):
    """Return 16 + round(10.3125 r) for the remainder r = x - round(x) of a position."""
    unit = 1 << POSITION_FRACTION_BITS
    remainder = (position_value & (unit - 1)) - unit // 2
    shift = POSITION_FRACTION_BITS + FINE_GAIN_SHIFT
    return MID_FINE + ((FINE_GAIN * remainder + (1 << (shift - 1))) >> shift)


def solve(count_mid, count_top, n16):
    """Return (coarse, fine, error) from the picked range's mid and top counts."""
    w_mid = reciprocal(count_mid)
    w_top = reciprocal(count_top)
    if w_mid is None or w_top is None:
        return MID_COARSE, MID_FINE, 1
    value = position(w_mid, w_top, n16)
    if value is None:
        return MID_COARSE, MID_FINE, 1
    return value >> POSITION_FRACTION_BITS, fine_preset(value), 0


def closed_form(period_mid, period_top, period_target):
    """Return the real coarse code x where the line through coarse 32 and 63 meets the target."""
    for name, value in (("mid", period_mid), ("top", period_top), ("target", period_target)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} period must be positive: {value!r}")
    if period_top >= period_mid:
        raise ValueError(f"coarse 63 ({period_top} ps) is not faster than coarse 32 ({period_mid} ps)")
    return MID_COARSE + (TOP_COARSE - MID_COARSE) * (period_mid - period_target) / (period_mid - period_top)


def round_code(code):
    """Return (coarse, fine) for a real code, rounded as the finder does with 10.3 exactly."""
    coarse = math.floor(code + 0.5)
    return coarse, MID_FINE + math.floor(FINE_PER_COARSE * (code - coarse) + 0.5)


def count_from_frequency(ghz, phase):
    """Return the count of one 256-cycle gate of 4 ns cycles at the prescaler (DCO / 4).

    phase is the prescaler's phase at the gate's first sampling instant, in
    periods from 0 up to 1.
    """
    if not math.isfinite(ghz) or ghz <= 0:
        raise ValueError(f"frequency must be positive: {ghz!r}")
    if not math.isfinite(phase) or not 0 <= phase < 1:
        raise ValueError(f"phase must lie in [0, 1): {phase!r}")
    per_cycle = ghz / PRESCALER * REFERENCE_NS
    if per_cycle >= COUNTER_EDGES_MAX:
        raise ValueError(f"{ghz} GHz gives more prescaler edges a cycle than the counter can take")
    return math.floor(phase + per_cycle * GATE_CYCLES)


@dataclass(frozen=True)
class FinderOutput:
    """Registered outputs just after one rising reference edge."""

    pick_done: int
    range: int
    solve_done: int
    coarse: int
    fine: int
    error: int
    busy: int


class Finder:
    """Pick and solve from the gate counts, cycle by cycle.

    clock() is one rising reference edge with the inputs sampled there. The
    first four counts after start are the range mids; pick_done comes on the
    edge that takes the fourth. The fifth is the picked range at coarse 63;
    solve_done comes 34 edges after the one that takes it, once W_mid is done.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        """Take the values of an asynchronous reset."""
        self.state = COLLECT
        self.counts_seen = 0
        self.best = (0, 0, 0)
        self.top_count = 0
        self.w_mid = 0
        self.quotient = 0
        self.divide_step = 0
        self.output = FinderOutput(pick_done=0, range=0, solve_done=0, coarse=MID_COARSE, fine=MID_FINE,
                                   error=0, busy=0)
        return self.output

    def clock(self, n16, start=0, count_valid=0, count=0):
        """Apply one rising edge and return the registered outputs after it."""
        n16 = check_bit("n16", n16)
        start = check_bit("start", start)
        count_valid = check_bit("count_valid", count_valid)
        count = check_count(count)
        previous = self.output
        range_code, coarse, fine, error = previous.range, previous.coarse, previous.fine, previous.error
        pick_done = solve_done = 0

        # Forget the counts
        if start:
            self.state = COLLECT
            self.counts_seen = 0
            self.output = FinderOutput(pick_done=0, range=0, solve_done=0, coarse=MID_COARSE, fine=MID_FINE,
                                       error=0, busy=0)
            return self.output

        # Take the top count as it arrives or from its register
        top_ready = self.counts_seen == 5 or (count_valid and self.counts_seen == 4)
        top_value = self.top_count if self.counts_seen == 5 else count
        if count_valid and self.counts_seen == 4:
            self.top_count = count
            self.counts_seen = 5

        state = self.state
        if state == COLLECT:
            if count_valid and self.counts_seen < RANGES:
                distance = pick_distance(count, n16)
                if self.counts_seen == 0 or distance < self.best[0]:
                    self.best = (distance, count, self.counts_seen)
                self.counts_seen += 1
                if self.counts_seen == RANGES:
                    range_code, pick_done = self.best[2], 1
                    self.quotient = reciprocal(self.best[1])
                    if self.quotient is None:
                        error, self.state = 1, ROUND
                    else:
                        self.divide_step, self.state = 0, DIVIDE_MID
        elif state in (DIVIDE_MID, DIVIDE_TOP, DIVIDE_RATIO):
            self.divide_step += 1
            if self.divide_step == DIVIDE_CYCLES:
                if state == DIVIDE_MID:
                    self.w_mid, self.state = self.quotient, WAIT_TOP
                else:
                    self.state = FORM if state == DIVIDE_TOP else ROUND
        elif state == WAIT_TOP:
            if top_ready:
                self.quotient = reciprocal(top_value)
                if self.quotient is None:
                    error, self.state = 1, ROUND
                else:
                    self.divide_step, self.state = 0, DIVIDE_TOP
        elif state == FORM:
            self.quotient = position(self.w_mid, self.quotient, n16)
            if self.quotient is None:
                error, self.state = 1, ROUND
            else:
                self.divide_step, self.state = 0, DIVIDE_RATIO
        elif state == ROUND:
            solve_done, self.state = 1, DONE
            if not error:
                coarse = self.quotient >> POSITION_FRACTION_BITS
                fine = fine_preset(self.quotient)

        self.output = FinderOutput(pick_done=pick_done, range=range_code, solve_done=solve_done, coarse=coarse,
                                   fine=fine, error=error, busy=int(self.state in BUSY_STATES))
        return self.output


def frequency_error_steps(table, range_code, coarse, fine, target_ghz, period=None):
    """Return the frequency error at a code in coarse steps of that range at that code.

    Positive is faster than the target. The frequency comes from `period` in
    ps when given, else from the table. The step is always the table's, taken
    to the next coarse code up, or down from coarse 63.
    """
    table_period = table.period(range_code, coarse, fine)
    frequency = 1e3 / (table_period if period is None else period)
    neighbour = coarse + 1 if coarse < COARSE_MAX else coarse - 1
    step = abs(1e3 / table.period(range_code, neighbour, fine) - 1e3 / table_period)
    if step <= 0:
        raise ValueError(f"range {range_code} has no frequency step at coarse {coarse}")
    return (frequency - target_ghz) / step


def worst_case(cases):
    """Return the case of largest |steps| from (steps, detail) pairs, the first of equals."""
    cases = list(cases)
    if not cases:
        raise ValueError("no finder cases to compare")
    return max(cases, key=lambda case: abs(case[0]))


def check_measured(measured):
    """Return measured periods as {(range, coarse, fine): period_ps}, failing on a garbled entry."""
    if not isinstance(measured, Mapping):
        raise ValueError(f"measured periods must map (range, coarse, fine) to ps: {measured!r}")
    checked = {}
    for code, period in measured.items():
        if (not isinstance(code, tuple) or len(code) != 3
                or any(isinstance(value, bool) or not isinstance(value, int) for value in code)):
            raise ValueError(f"a measured code is (range, coarse, fine): {code!r}")
        if (isinstance(period, bool) or not isinstance(period, (int, float)) or not math.isfinite(period)
                or period <= 0):
            raise ValueError(f"the measured period at {code} must be positive: {period!r}")
        checked[code] = float(period)
    return checked


def measured_period(measured, codes):
    """Return the measured period at a solved code, failing when it was not measured."""
    if codes not in measured:
        range_code, coarse, fine = codes
        raise ValueError(f"no measured period at range {range_code} coarse {coarse} fine {fine}, a code the "
                         "finder solves")
    return measured[codes]


def check_finder_inputs(n, offsets):
    if n not in (12, 16):
        raise ValueError(f"N must be 12 or 16: {n!r}")
    offsets = tuple(offsets)
    if not offsets or any(int(offset) != offset for offset in offsets):
        raise ValueError(f"count offsets must be whole numbers: {offsets!r}")
    return offsets


def finder_cases(table, n, offsets=(-1, 0, 1)):
    """Return the finder's codes on a DCO table at N over every combination of count offsets.

    The five counts are taken as the sequence takes them (range mids at coarse
    32 fine 16, the picked range at coarse 63 fine 16), each the nearest whole
    count (phase 0.5). Every combination of the offsets is added to the five
    counts, clipped to 12 bits, and solved bit-exactly. Returns the cases as
    (offsets, (range, coarse, fine)), with None for the codes where the error
    bit is set, the codes at exact counts (None on an error), and the picked
    range's coarse 32 and 63 periods at exact counts.
    """
    offsets = check_finder_inputs(n, offsets)
    n16 = int(n == 16)

    # Count the range mids, and the top of a range once it is picked
    mid_periods = [table.period(range_code, MID_COARSE, MID_FINE) for range_code in range(RANGES)]
    mids = [count_from_frequency(1e3 / period, 0.5) for period in mid_periods]
    top_periods, tops = {}, {}

    def top_count(range_code):
        if range_code not in tops:
            top_periods[range_code] = table.period(range_code, TOP_COARSE, MID_FINE)
            tops[range_code] = count_from_frequency(1e3 / top_periods[range_code], 0.5)
        return tops[range_code]

    # Solve every combination of count offsets
    cases = []
    for combination in itertools.product(offsets, repeat=RANGES + 1):
        counts = [min(max(count + offset, 0), COUNT_MAX) for count, offset in zip(mids, combination)]
        range_code = pick_range(counts, n16)
        top = min(max(top_count(range_code) + combination[-1], 0), COUNT_MAX)
        coarse, fine, error = solve(counts[range_code], top, n16)
        cases.append((combination, None if error else (range_code, coarse, fine)))

    # Solve with exact counts
    nominal_range = pick_range(mids, n16)
    coarse, fine, error = solve(mids[nominal_range], top_count(nominal_range), n16)
    nominal_codes = None if error else (nominal_range, coarse, fine)
    return cases, nominal_codes, (nominal_range, mid_periods[nominal_range], top_periods[nominal_range])


def solved_codes(table, n, offsets=(-1, 0, 1)):
    """Return the distinct (range, coarse, fine) codes the finder solves on a table at N, sorted.

    These are the codes of every combination of count offsets that
    finder_error_steps walks, and the codes at exact counts, leaving out the
    cases that set the error bit.
    """
    cases, nominal_codes, _ = finder_cases(table, n, offsets)
    codes = {found for _, found in cases if found is not None}
    if nominal_codes is not None:
        codes.add(nominal_codes)
    return sorted(codes)


@dataclass(frozen=True)
class FinderErrorSummary:
    """Worst finder error on one table at one N, with the closed form for comparison.

    source is "measured" when the frequency at the solved codes came from
    measured periods, else "table". nominal_table_steps and the closed form's
    steps are read on the table either way.
    """

    n: int
    worst_steps: float
    worst_signed_steps: float
    worst_offsets: tuple
    worst_codes: tuple
    nominal_codes: tuple
    nominal_steps: float
    nominal_table_steps: float
    closed_form_code: float
    closed_form_codes: tuple
    closed_form_steps: float
    cases: int
    error_cases: int
    source: str

    def line(self):
        if self.error_cases:
            head = f"N = {self.n}: the error bit is set in {self.error_cases} of {self.cases} cases"
        else:
            head = (f"N = {self.n}: worst {self.worst_signed_steps:+.3f} coarse steps ({self.source}) at codes "
                    f"{self.worst_codes} with count offsets {self.worst_offsets} over {self.cases} cases")
        if self.source == "measured":
            nominal = f"{self.nominal_steps:+.3f} measured, {self.nominal_table_steps:+.3f} on the table"
        else:
            nominal = f"{self.nominal_steps:+.3f} on the table"
        return (f"{head}. Exact counts give {self.nominal_codes} ({nominal}), the closed form "
                f"x = {self.closed_form_code:.3f} gives {self.closed_form_codes} ({self.closed_form_steps:+.3f} on "
                "the table)")


def finder_error_steps(table, n, offsets=(-1, 0, 1), measured=None):
    """Return the finder's worst frequency error on a DCO table at N, in coarse steps.

    The codes are those of finder_cases. measured, when given, maps (range,
    coarse, fine) to the DCO's measured period in ps at p = 0, and the
    frequency at every solved code comes from it; a solved code it lacks
    raises ValueError. The size of a coarse step at a code comes from the
    table. worst_steps is the largest |error| at the solved codes, or inf when
    any case sets the error bit, and worst_signed_steps is that error with its
    sign (positive is fast).
    """
    offsets = check_finder_inputs(n, offsets)
    if measured is not None:
        measured = check_measured(measured)
    target_ghz = n / REFERENCE_NS
    target_period = 1e3 / target_ghz

    def steps_at(codes):
        period = None if measured is None else measured_period(measured, codes)
        return frequency_error_steps(table, *codes, target_ghz, period)

    # Read the error at every solved code
    found, nominal_codes, (nominal_range, period_mid, period_top) = finder_cases(table, n, offsets)
    cases, error_cases = [], 0
    for combination, codes in found:
        if codes is None:
            error_cases += 1
            continue
        cases.append((steps_at(codes), (combination, codes)))

    # Compare exact counts and the closed form
    if nominal_codes is None:
        nominal_codes = (nominal_range, MID_COARSE, MID_FINE)
        nominal_steps = nominal_table_steps = math.nan
    else:
        nominal_steps = steps_at(nominal_codes)
        nominal_table_steps = frequency_error_steps(table, *nominal_codes, target_ghz)
    code = closed_form(period_mid, period_top, target_period)
    closed_coarse, closed_fine = round_code(code)
    if 0 <= closed_coarse <= COARSE_MAX and 0 <= closed_fine <= FINE_MAX:
        closed_steps = frequency_error_steps(table, nominal_range, closed_coarse, closed_fine, target_ghz)
    else:
        closed_steps = math.nan

    if cases:
        signed, (worst_offsets, worst_codes) = worst_case(cases)
    else:
        signed, worst_offsets, worst_codes = math.inf, (), ()
    worst_steps = math.inf if error_cases else abs(signed)
    return FinderErrorSummary(n=n, worst_steps=worst_steps, worst_signed_steps=signed,
                              worst_offsets=worst_offsets, worst_codes=worst_codes,
                              nominal_codes=nominal_codes, nominal_steps=nominal_steps,
                              nominal_table_steps=nominal_table_steps, closed_form_code=code,
                              closed_form_codes=(nominal_range, closed_coarse, closed_fine),
                              closed_form_steps=closed_steps, cases=len(cases) + error_cases,
                              error_cases=error_cases, source="table" if measured is None else "measured")
