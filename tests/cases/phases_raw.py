"""Phases bench raw test files

Writes phases_raw_good.raw, phases_raw_garbled.raw and phases_raw_no_ph7.raw
into a folder in ngspice's ASCII raw format: eight phases of a 250 ps clock
with 20 ps linear edges, ph1 2 ps late, sampled every 2 ps to 1.2 ns.
tests/test_phases.py writes them into its temporary folder, so none is kept.
"""

from pathlib import Path

import numpy as np

PERIOD = 250e-12
EDGE = 20e-12
VDD = 0.7
STOP = 1.2e-9


def phase_wave(time, delay):
    """Return a trapezoid clock rising through vdd/2 at delay plus whole periods."""
    position = np.mod(time - delay + EDGE / 2, PERIOD)
    rising = np.clip(position / EDGE, 0, 1)
    falling = np.clip((position - PERIOD / 2) / EDGE, 0, 1)
    return VDD * (rising - falling)


def raw_text(names, columns, cut=0):
    lines = ["Title: phases bench test waves, written by tests/cases/phases_raw.py",
             "Date: fixed", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {columns[0].size}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}")
    lines.append("Values:")
    values = []
    for point in range(columns[0].size):
        values.append(f" {point}\t{columns[0][point]:.12e}")
        values += [f"\t{column[point]:.12e}" for column in columns[1:]]
    if cut:
        values = values[:-cut]
    return "\n".join(lines + values) + "\n"


def write(folder):
    """Write the three raw files into folder."""
    folder = Path(folder)
    time = np.arange(0, STOP + 1e-12, 2e-12)
    delays = [100e-12 + phase * PERIOD / 8 + (2e-12 if phase == 1 else 0.0) for phase in range(8)]
    waves = [phase_wave(time, delay) for delay in delays]
    names = ["time"] + [f"v(ph{phase})" for phase in range(8)]
    (folder / "phases_raw_good.raw").write_text(raw_text(names, [time] + waves))
    (folder / "phases_raw_garbled.raw").write_text(raw_text(names, [time] + waves, cut=3))
    (folder / "phases_raw_no_ph7.raw").write_text(raw_text(names[:-1], [time] + waves[:-1]))
