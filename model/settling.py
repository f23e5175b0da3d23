"""Held lock"""

import numpy as np


class RecordError(ValueError):
    pass


def settle_cycle(phase_error_ps, fine_integer, hold=200, phase_ps=25.0, span=4):
    """Return the first reference cycle from which lock holds for `hold` cycles.

    Lock holds over a stretch when every phase error at the detector is within
    phase_ps and the integrator's integer part stays within a span of `span`
    codes. Returns None when lock never holds that long.
    """
    phase = np.asarray(phase_error_ps, dtype=float)
    code = np.asarray(fine_integer, dtype=float)
    if phase.size != code.size:
        raise RecordError("phase error and fine code records differ in length")
    if not np.all(np.isfinite(phase)) or not np.all(np.isfinite(code)):
        raise RecordError("phase error or fine code record has a non-finite value")

    # Scan candidate starts in order
    for start in range(0, phase.size - hold + 1):
        window_phase = phase[start:start + hold]
        window_code = code[start:start + hold]
        if np.max(np.abs(window_phase)) > phase_ps:
            continue
        if np.max(window_code) - np.min(window_code) > span:
            continue
        return start
    return None
