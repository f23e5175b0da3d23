"""Model plots"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.bandwidth import HALF_POWER, bandwidth_mhz  # noqa: E402
from model.corner import load  # noqa: E402
from model.filter import Gains  # noqa: E402
from model.loop import finder_case, simulate  # noqa: E402
from model.sequencer import State  # noqa: E402
from model.system import RAMP_CYCLES, cold_start, ramp  # noqa: E402

FINDER_ERROR = 0.004
RECORD = ROOT / "tests" / "cases" / "model_corner_tt.json"
AFTER_LOCK = 300
RAMP_BIN = 500
STATE_COLOURS = {State.SETTLE: "tab:grey", State.GATE: "tab:blue", State.PICK: "tab:purple",
                 State.SOLVE: "tab:purple", State.HOLD: "tab:orange", State.TRACK: "tab:green"}


def lock_plot(path, cycles=800):
    """Plot lock from the finder's codes 0.4% off, both signs, N = 16."""
    figure, (phase_axis, code_axis) = plt.subplots(2, 1, sharex=True, figsize=(8, 6))
    for sign, colour in ((1, "tab:blue"), (-1, "tab:red")):
        print(f"  lock run, DCO {sign * FINDER_ERROR:+.1%}", flush=True)
        record = simulate(finder_case(16, sign * FINDER_ERROR, Gains(), cycles=cycles))
        cycle = np.arange(cycles)
        label = f"DCO {sign * FINDER_ERROR:+.1%}"
        phase_axis.plot(cycle[1:], record.phase_error_ps[1:], color=colour, lw=0.8, label=label)
        code_axis.plot(cycle, record.fine, color=colour, lw=0.5, alpha=0.5)
        code_axis.plot(cycle, record.integrator / 64, color=colour, lw=1.2, label=f"{label}, integrator")

    # Mark the gears and the lock window
    for axis in (phase_axis, code_axis):
        for edge in np.cumsum(Gains().gear_length):
            axis.axvline(edge, color="grey", lw=0.8, ls=":")
    phase_axis.axhspan(-25, 25, color="green", alpha=0.1)
    phase_axis.set_ylabel("phase error at detector (ps)")
    phase_axis.set_title("Lock from the finder's codes, N = 16 (model, synthetic linear table)")
    phase_axis.legend(loc="upper right")
    code_axis.set_ylabel("fine code")
    code_axis.set_xlabel("reference cycle after release")
    code_axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def bandwidth_plot(path):
    """Plot the jitter transfer at 5 ps peak modulation, N = 12 and 16."""
    figure, axis = plt.subplots(figsize=(8, 4.5))
    for n, style in ((12, dict(color="tab:orange", marker="s", ms=7, ls="--")),
                     (16, dict(color="tab:blue", marker="o", ms=3, ls="-"))):
        print(f"  jitter transfer, N = {n}", flush=True)
        bandwidth, frequencies, magnitudes = bandwidth_mhz(finder_case(n, 0.0, Gains()))
        axis.semilogx(frequencies, 20 * np.log10(magnitudes), **style,
                      label=f"N = {n}, -3 dB at {bandwidth:.1f} MHz")
    axis.axhline(20 * np.log10(HALF_POWER), color="grey", ls=":")
    axis.axvline(25, color="red", ls="--", label="specification, 25 MHz")
    axis.set_xlabel("modulation frequency (MHz)")
    axis.set_ylabel("jitter transfer (dB)")
    axis.set_title("Jitter transfer, 5 ps peak reference phase modulation (model)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def source_of(record_path):
    """Return the corner and a few words on where its table came from."""
    corner = load(record_path)
    text = json.loads(Path(record_path).read_text()).get("source", "")
    if text.startswith("synthetic"):
        kind = "synthetic table"
    elif "schematic" in text:
        kind = "schematic DCO tables"
    else:
        kind = "tables"
    return corner, f"{corner.name} {kind}"


def cold_start_plot(path, record_path=RECORD):
    """Plot frequency and phase error from reset through the finder, acquisition and lock, N = 16."""
    corner, source = source_of(record_path)
    print(f"  cold start, N = 16, {source}", flush=True)
    system, locked = cold_start(corner.table, corner.delays, 16, corner.temperature, 0.0)
    if locked is None:
        raise RuntimeError("the cold start never locked, so there is no transient to draw")
    system.run(AFTER_LOCK)
    record = system.record()
    cycle = np.arange(record.cycles)

    figure, (frequency_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(8, 5.5))
    frequency_axis.plot(cycle, record.frequency_ghz, color="black", lw=0.8)
    frequency_axis.axhline(4.0, color="red", ls="--", lw=0.8, label="target, 4.0 GHz")

    # Shade the sequence's states
    changes = np.concatenate(([0], np.flatnonzero(np.diff(record.state)) + 1, [record.cycles]))
    for start, end in zip(changes[:-1], changes[1:]):
        colour = STATE_COLOURS.get(State(record.state[start]))
        if colour:
            for axis in (frequency_axis, phase_axis):
                axis.axvspan(start, end, color=colour, alpha=0.12, lw=0)
    for axis in (frequency_axis, phase_axis):
        axis.axvline(locked, color="green", lw=1.0, ls=":")
    frequency_axis.text(locked, frequency_axis.get_ylim()[1], f" lock flag, cycle {locked}", va="top", fontsize=8)

    phase_axis.plot(cycle, record.wrapped_error_ps(), color="tab:blue", lw=0.8)
    phase_axis.axhspan(-25, 25, color="green", alpha=0.1)
    frequency_axis.set_ylabel("DCO frequency (GHz)")
    frequency_axis.set_title(f"Cold start at N = 16: measure (blue), hold (orange), track (green)\n"
                             f"model, {source}, DCO phase 0 at reset", fontsize=10)
    frequency_axis.legend(loc="lower right", fontsize=8)
    phase_axis.set_ylabel("phase error at detector (ps)")
    phase_axis.set_xlabel("reference cycle from reset")
    release = system.plant.release_cycle
    phase_axis.set_xlim(0, record.cycles)
    inset = phase_axis.inset_axes([0.08, 0.52, 0.42, 0.42])
    kept = slice(release, record.cycles)
    inset.plot(cycle[kept], record.wrapped_error_ps()[kept], color="tab:blue", lw=0.7)
    inset.axvline(locked, color="green", lw=1.0, ls=":")
    inset.tick_params(labelsize=7)
    inset.set_title("after release", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def binned(values, width):
    """Return the minimum, mean and maximum of each bin of `width` samples."""
    count = values.size // width
    shaped = values[:count * width].reshape(count, width)
    return shaped.min(axis=1), shaped.mean(axis=1), shaped.max(axis=1)


def ramp_plot(path, record_path=RECORD, cycles=RAMP_CYCLES):
    """Plot coarse code, integrator and phase error through a ramp from -40 to 125 C, N = 16."""
    corner, source = source_of(record_path)
    print(f"  ramp -40 to 125 C, N = 16, {source}, {cycles} cycles", flush=True)
    result = ramp(corner.table, corner.delays, 16, -40.0, 125.0, cycles=cycles)
    record = result.record
    kept = slice(result.lock_cycle, record.cycles)
    time_ms = (np.arange(record.cycles)[kept] - result.lock_cycle) * 4e-6
    low, mean, high = binned(record.wrapped_error_ps()[kept], RAMP_BIN)
    binned_ms = binned(time_ms, RAMP_BIN)[1]

    figure, (coarse_axis, fine_axis, phase_axis) = plt.subplots(3, 1, sharex=True, figsize=(8, 6.5))
    coarse_axis.plot(time_ms, record.coarse[kept], color="black", lw=1.0, drawstyle="steps-post")
    coarse_axis.set_ylabel("coarse code")
    temperature_axis = coarse_axis.twinx()
    temperature_axis.plot(time_ms, record.temperature_c[kept], color="tab:red", lw=0.8)
    temperature_axis.set_ylabel("temperature (C)", color="tab:red")
    fine_axis.plot(time_ms, record.integrator[kept] / 64, color="tab:blue", lw=0.5)
    fine_axis.axhline(4, color="grey", ls=":", lw=0.8)
    fine_axis.axhline(28, color="grey", ls=":", lw=0.8)
    fine_axis.set_ylabel("integrator (fine codes)")
    phase_axis.fill_between(binned_ms, low, high, color="tab:blue", alpha=0.3, lw=0, label=f"range per {RAMP_BIN} cycles")
    phase_axis.plot(binned_ms, mean, color="tab:blue", lw=0.8, label="mean")
    phase_axis.set_ylabel("phase error (ps)")
    phase_axis.set_xlabel("time from the first lock (ms)")
    phase_axis.legend(loc="upper right", fontsize=8)
    coarse_axis.set_title(f"Ramp from -40 to 125 C in 1 ms at N = 16: {result.slips} slips, "
                          f"{result.unlocks} losses of lock\nmodel, {source}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def phase_noise_plot(found, carrier_hz, path, run):
    """Plot L(f) of each source group and the total, free-running and in the loop, from a jitter estimate."""
    from model.jitter import GROUPS, phase_noise_dbc

    frequency = found.frequency
    figure, axis = plt.subplots(figsize=(5.6, 3.6))
    free_total = sum(found.free_running.values())
    loop_total = sum(found.in_loop.values())
    for index, group in enumerate(GROUPS):
        if np.max(found.free_running[group]) < 1e-3 * np.max(free_total):
            continue
        axis.semilogx(frequency, phase_noise_dbc(frequency, found.free_running[group], carrier_hz), lw=0.8,
                      ls=":", color=f"C{index}", label=f"{group}, free-running")
    axis.semilogx(frequency, phase_noise_dbc(frequency, free_total, carrier_hz), color="black", lw=1.0, ls="--",
                  label="ring, free-running")
    for name, label, colour in (("reference", "reference buffer", "tab:olive"), ("buffer", "phase buffer", "tab:cyan")):
        axis.semilogx(frequency, phase_noise_dbc(frequency, found.in_loop[name], carrier_hz), color=colour, lw=0.8,
                      label=f"{label}, in the loop")
    axis.semilogx(frequency, phase_noise_dbc(frequency, loop_total, carrier_hz), color="black", lw=1.6,
                  label=f"total in the loop, {found.total * 1e12:.2f} ps rms")
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise at {carrier_hz / 1e9:.3f} GHz, N = 16 (estimate)\n{run}", fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


PLOTS = {
    "model_lock.png": lambda folder, arguments: lock_plot(folder / "model_lock.png"),
    "model_bandwidth.png": lambda folder, arguments: bandwidth_plot(folder / "model_bandwidth.png"),
    "model_cold_start_n16.png": lambda folder, arguments: cold_start_plot(folder / "model_cold_start_n16.png",
                                                                          arguments.record),
    "model_ramp_n16.png": lambda folder, arguments: ramp_plot(folder / "model_ramp_n16.png", arguments.record,
                                                              arguments.ramp_cycles),
}


def main():
    parser = argparse.ArgumentParser(description="Draw the model's plots")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--record", default=str(RECORD), help="corner record for the cold start and ramp")
    parser.add_argument("--ramp-cycles", type=int, default=RAMP_CYCLES)
    parser.add_argument("--only", choices=sorted(PLOTS), action="append", help="draw only this plot")
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)

    for name in arguments.only or PLOTS:
        print(f"Drawing {name}", flush=True)
        PLOTS[name](folder, arguments)
    print(f"Plots written to {folder}")


if __name__ == "__main__":
    main()
