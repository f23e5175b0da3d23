"""Waveform measurements"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.settling import settle_cycle  # noqa: E402,F401


class MeasureError(ValueError):
    pass


def _waveform(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.size != voltage.size:
        raise MeasureError("waveform needs equal time and voltage arrays of two or more samples")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(voltage)):
        raise MeasureError("waveform has a non-finite value")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("waveform time runs backwards")
    return time, voltage


def _edges(edges, least=2, name="edge list"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasureError(f"{name} needs {least} or more edges, has {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} has a non-finite edge")
    if not np.all(np.diff(edges) > 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return edges


def crossings(time, voltage, level, rising=True):
    """Return the times a waveform crosses a level, interpolated between samples."""
    time, voltage = _waveform(time, voltage)

    # Find sign changes about the level
    above = voltage >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    # Interpolate each crossing
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def levels(time, voltage, at, threshold):
    """Return the logic level (True high) of a waveform at each of the given times."""
    time, voltage = _waveform(time, voltage)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if not np.all(np.isfinite(at)):
        raise MeasureError("sample time is not finite")
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("sample time lies outside the waveform")
    return np.interp(at, time, voltage) >= threshold


def period(edges):
    """Return the mean period of a train of like edges."""
    edges = _edges(edges)
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(edges):
    """Return the mean frequency of a train of like edges."""
    return 1.0 / period(edges)


def divider_counts(fast_edges, slow_edges):
    """Return the fast edges counted in each interval between consecutive slow edges.

    An interval runs from one slow edge up to, not including, the next, so a
    fast edge that the divider delays into the next interval is counted once.
    """
    fast = _edges(fast_edges, 1, "fast edge list")
    slow = _edges(slow_edges, 2, "slow edge list")
    if fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise MeasureError("fast edges do not cover the slow edges")
    position = np.searchsorted(fast, slow, side="left")
    return np.diff(position)


def count_errors(counts, modulus):
    """Return the number of intervals whose count differs from the modulus."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0:
        raise MeasureError("count record is empty")
    return int(np.count_nonzero(counts != modulus))


def phase_errors(reference_edges, feedback_edges):
    """Return fb edge minus reference edge for each reference edge.

    Each reference edge is paired with the nearest feedback edge, which must
    lie within half a reference period, or the loop has slipped.
    """
    reference = _edges(reference_edges, 2, "reference edge list")
    feedback = _edges(feedback_edges, 1, "feedback edge list")
    half = 0.5 * period(reference)

    # Pair each reference edge with its nearest fb edge
    right = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    left = np.clip(right - 1, 0, feedback.size - 1)
    after = feedback[right] - reference
    before = feedback[left] - reference
    error = np.where(np.abs(before) < np.abs(after), before, after)

    if np.any(np.abs(error) >= half):
        raise MeasureError("a reference edge has no feedback edge within half a period")
    return error


def wrong_signs(phase_error, speed_up, offset, window):
    """Return the number of corrections of the wrong sign.

    phase_error is fb edge minus reference edge at the detector's pins, one per
    reference edge, and speed_up is the proportional bit p that the logic
    applied for that decision (p = 1 speeds the DCO up). A positive error means
    fb came late, so the DCO is slow and p must be 1. A negative error needs
    p = 0. Near zero the detector may resolve either way, so a correction is
    wrong only when its sign is wrong for an error larger than the detector's
    measured offset plus its resolve window, both in the unit of the error.
    """
    error = np.asarray(phase_error, dtype=float)
    applied = np.asarray(speed_up)
    if error.ndim != 1 or error.size == 0 or error.size != applied.size:
        raise MeasureError("phase errors and corrections must be equal, non-empty records")
    if not np.all(np.isfinite(error)):
        raise MeasureError("phase error record has a non-finite value")
    if not np.all(np.isin(applied, (0, 1))):
        raise MeasureError("corrections must be 0 or 1")
    if not np.isfinite(offset) or not np.isfinite(window) or window < 0:
        raise MeasureError("offset and window must be finite, window not negative")

    # Judge only errors outside the dead zone
    clear = np.abs(error) > abs(offset) + window
    wanted = error > 0
    return int(np.count_nonzero(clear & (applied.astype(bool) != wanted)))


def average_power(time, current, supply, start, stop):
    """Return the mean power a supply delivers between two times.

    current is the supply source's branch current as ngspice reports it, which
    is negative while the source delivers power.
    """
    time, current = _waveform(time, current)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("power window lies outside the waveform or is empty")

    # Integrate the current over the window
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    value = np.interp(span, time, current)
    charge = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(span))

    power = -supply * charge / (stop - start)
    if power <= 0:
        raise MeasureError("supply delivers no power; check the current's sign")
    return power


def tie_peak_to_peak(edges, ideal_period):
    """Return the peak-to-peak time interval error of edges on a fixed-period grid.

    Edge i takes grid slot i, so the record must hold every edge. The grid's
    period is fixed (the reference period over N in lock) and its phase is
    fitted by least squares, which is the mean residual.
    """
    edges = _edges(edges, 3)
    if not np.isfinite(ideal_period) or ideal_period <= 0:
        raise MeasureError("ideal period must be positive")

    # Give edge i grid slot i
    index = np.arange(edges.size)
    residual = edges - index * ideal_period
    residual -= np.mean(residual)
    return float(np.max(residual) - np.min(residual))


def gray_arrivals(prescaler_edges, bit_edges):
    """Return when each prescaler rising edge reaches the logic as a Gray step.

    bit_edges holds every transition of the count bits where the logic reads
    them, either direction. Each prescaler edge takes the first transition
    after it and before the next prescaler edge. An edge that moved no bit
    takes its own time plus the median delay of the others, so the count the
    logic should have seen still counts. Returns the arrivals and the number
    of edges that moved no bit.
    """
    prescaler = _edges(prescaler_edges, 1, "prescaler edge list")
    bits = np.sort(np.asarray(bit_edges, dtype=float).ravel())
    if not np.all(np.isfinite(bits)):
        raise MeasureError("count bit edge list has a non-finite edge")

    # Take the first bit transition of each prescaler period
    ends = np.append(prescaler[1:], np.inf)
    first = np.searchsorted(bits, prescaler, side="right")
    found = first < bits.size
    found[found] = bits[first[found]] < ends[found]
    if not np.any(found):
        raise MeasureError("no prescaler edge moved a count bit")
    delays = bits[first[found]] - prescaler[found]
    arrivals = prescaler + np.median(delays)
    arrivals[found] = bits[first[found]]
    return arrivals, int(np.count_nonzero(~found))


def counter_errors(instants, arrivals, read_steps, latency, tolerance=0.0):
    """Return the sampling intervals whose count step disagrees with the waveform.

    instants are the logic's sampling instants and arrivals the Gray steps at
    its inputs (gray_arrivals). Interval k runs from instant k - 1, excluded,
    to instant k. read_steps[j] is the count step the logic showed after
    instant j, modulo 16, and the step of interval k appears after instant
    k + latency. An arrival within tolerance of an instant may fall on either
    side for the logic, so either count passes there. Returns the indices k
    in error.
    """
    instants = _edges(instants, 2, "sampling instant list")
    arrivals = np.sort(np.asarray(arrivals, dtype=float).ravel())
    steps = np.asarray(read_steps)
    if not np.all(np.isfinite(arrivals)):
        raise MeasureError("arrival list has a non-finite time")
    if steps.ndim != 1 or steps.size != instants.size:
        raise MeasureError(f"{steps.size} count steps for {instants.size} sampling instants")
    if not np.issubdtype(steps.dtype, np.integer) or np.any((steps < 0) | (steps > 15)):
        raise MeasureError("count steps must be integers 0 to 15")
    if int(latency) != latency or latency < 0:
        raise MeasureError(f"latency must be a whole number of cycles, not {latency}")
    if not np.isfinite(tolerance) or tolerance < 0:
        raise MeasureError("tolerance must be finite and not negative")
    latency = int(latency)
    judged = np.arange(1, instants.size - latency)
    if judged.size == 0:
        raise MeasureError("no interval's count step lies inside the record")

    # Count arrivals up to each instant, either side of the tolerance
    low = np.searchsorted(arrivals, instants - tolerance, side="right")
    high = np.searchsorted(arrivals, instants + tolerance, side="right")
    least = low[judged] - high[judged - 1]
    most = high[judged] - low[judged - 1]
    if np.any(most - least >= 16):
        raise MeasureError("the tolerance spans a whole count cycle")

    # Compare modulo 16
    read = steps[judged + latency].astype(int)
    wrong = np.mod(read - least, 16) > most - least
    return [int(index) for index in judged[wrong]]
