"""Random jitter estimate"""

import argparse
import contextlib
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# Band of the specification's row, and the loop's reference
BAND_HZ = (1e4, 125e6)
REFERENCE_HZ = 250e6
N = 16
GROUPS = ("fixed", "switched", "latch", "banks", "inputs", "others")

# Lowest frequency of the detector's noise integral and points a decade
FLOOR_HZ = 1.0
POINTS_PER_DECADE = 200
GAIN_ITERATIONS = 40

# Lock held after the lock flag, for the limit cycle's spread
HOLD_CYCLES = 2048

# Peak reference modulation of the model's bandwidth figure
MODULATION_S = 5e-12

# DCO edges a prescaler period
PRESCALE = 4


class JitterRecordError(ValueError):
    pass


# Record
def finite_list(values, where, length=None):
    if not isinstance(values, list) or not values:
        raise JitterRecordError(f"{where} must be a non-empty list")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise JitterRecordError(f"{where} must hold finite numbers")
    if length is not None and array.size != length:
        raise JitterRecordError(f"{where} has {array.size} entries, {length} expected")
    return array


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise JitterRecordError(f"{where} must be a positive number: {value!r}")
    return float(value)


@dataclass(frozen=True)
class Ring:
    """The ring's ISF and its devices' noise at bias points of one cycle, from the jitter bench."""

    frequency_hz: float
    nodes: int
    isf_phases: np.ndarray
    isf: np.ndarray
    bias_phases: np.ndarray
    devices: dict


@dataclass(frozen=True)
class Edge:
    """One buffer edge: charging current, slew, supply and the noise current into its output."""

    current: float
    slew: float
    vdd: float
    white: float
    flicker: float


def read_edge(entry, where):
    if not isinstance(entry, dict):
        raise JitterRecordError(f"{where} must be an object")
    values = {}
    for key in ("current", "slew", "vdd", "white", "flicker"):
        if key not in entry:
            raise JitterRecordError(f"{where} has no {key}")
        values[key] = positive(entry[key], f"{where} {key}")
    return Edge(**values)


def load(record):
    """Return the Ring and the buffer edges of a jitter record, a dict or a JSON path."""
    if isinstance(record, (str, Path)):
        path = Path(record)
        if not path.is_file():
            raise JitterRecordError(f"no jitter record at {path}")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise JitterRecordError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise JitterRecordError("a jitter record is a JSON object")
    for key in ("frequency_ghz", "isf", "noise", "edges"):
        if key not in record:
            raise JitterRecordError(f"the jitter record has no '{key}'")

    # Read the ISF
    isf = record["isf"]
    phases = finite_list(isf.get("phases"), "the ISF's phases")
    values = finite_list(isf.get("isf_ps_per_fc"), "the ISF", phases.size) * 1e3
    if phases.size < 4:
        raise JitterRecordError(f"the ISF has {phases.size} kicks, too few to interpolate")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise JitterRecordError("the ISF's phases must lie in [0, 1)")
    if not np.max(np.abs(values)) > 0:
        raise JitterRecordError("the ISF is zero at every kick")

    # Read the device noise
    noise = record["noise"]
    bias = finite_list(noise.get("phases"), "the bias points' phases")
    devices = noise.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise JitterRecordError("the noise record has no devices")
    table = {}
    for name, entry in devices.items():
        if not isinstance(entry, dict) or entry.get("group") not in GROUPS:
            raise JitterRecordError(f"device {name} has no known group")
        white = finite_list(entry.get("white"), f"device {name}'s white noise", bias.size)
        flicker = finite_list(entry.get("flicker"), f"device {name}'s flicker noise", bias.size)
        if np.any(white < 0) or np.any(flicker < 0):
            raise JitterRecordError(f"device {name} has a negative noise density")
        table[name] = (entry["group"], white, flicker)
    whites = sum(entry[1].max() for entry in table.values())
    flickers = sum(entry[2].max() for entry in table.values())
    if not (whites > 0 and flickers > 0):
        raise JitterRecordError("the devices are silent: no thermal or no flicker noise")
    nodes = noise.get("nodes")
    if not isinstance(nodes, int) or nodes < 1:
        raise JitterRecordError(f"the noise record's node count must be a whole number: {nodes!r}")
    ring = Ring(frequency_hz=positive(record["frequency_ghz"], "frequency_ghz") * 1e9, nodes=nodes,
                isf_phases=phases, isf=values, bias_phases=bias % 1.0, devices=table)

    # Read the rising edges the samplers and the detector act on
    edges = record["edges"]
    buffers = {}
    for buffer in ("phase", "reference"):
        if not isinstance(edges.get(buffer), dict) or "rise" not in edges[buffer]:
            raise JitterRecordError(f"the record has no rising edge of the {buffer} buffer")
        buffers[buffer] = read_edge(edges[buffer]["rise"], f"the {buffer} buffer's rising edge")
    return ring, buffers


# ISF
def periodic_interpolate(phases, values, at):
    """Interpolate a function of phase, periodic in 1, at the given phases."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    wrapped_phases = np.concatenate((phases[-1:] - 1.0, phases, phases[:1] + 1.0))
    wrapped_values = np.concatenate((values[-1:], values, values[:1]))
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped_phases, wrapped_values)


def isf_from_kicks(shifts_s, charges_c):
    """Return the ISF, the time shift per unit charge (s/C), of each kick.

    A kick with no charge or a missing shift has no ISF, so it fails.
    """
    shifts = np.asarray(shifts_s, dtype=float)
    charges = np.asarray(charges_c, dtype=float)
    if shifts.size == 0 or shifts.size != charges.size:
        raise ValueError("the ISF needs one shift for each kick, and one kick or more")
    if not np.all(np.isfinite(shifts)) or not np.all(np.isfinite(charges)) or np.any(charges == 0):
        raise ValueError("every kick needs a finite shift and a charge")
    return shifts / charges


# Phase noise of the ring
def white_coefficient(isf_s_per_c, white_a2_per_hz):
    """Return mean(h^2 S_i) over the cycle, in s: a white source's effective ISF squared.

    The cyclostationary noise is read at equally spaced bias points, so the
    mean over them is the mean over the cycle.
    """
    h = np.asarray(isf_s_per_c, dtype=float)
    return float(np.mean(h * h * np.asarray(white_a2_per_hz, dtype=float)))


def flicker_coefficient(isf_s_per_c, flicker_a2):
    """Return mean(h sqrt(K)) over the cycle: a flicker source's effective ISF at dc.

    K is the flicker density at 1 Hz (S_i = K/f). Only the dc part of the
    effective ISF turns slow noise into phase.
    """
    h = np.asarray(isf_s_per_c, dtype=float)
    return float(np.mean(h * np.sqrt(np.asarray(flicker_a2, dtype=float))))


def excess_time_psd(frequency_hz, white_s, flicker):
    """Return the one-sided excess-time PSD S_x(f) in s^2/Hz.

    S_x(f) = white / (2 pi f)^2 + flicker^2 / (f (2 pi f)^2), with white the
    summed mean(h^2 S_i) and flicker the root-sum of the mean(h sqrt(K)).
    """
    f = np.asarray(frequency_hz, dtype=float)
    omega2 = (2 * math.pi * f) ** 2
    return white_s / omega2 + flicker * flicker / (f * omega2)


def phase_noise_dbc(frequency_hz, excess_psd, carrier_hz):
    """Return L(f) in dBc/Hz of an excess-time PSD: L = (2 pi f0)^2 S_x / 2."""
    return 10 * np.log10((2 * math.pi * carrier_hz) ** 2 * np.asarray(excess_psd, dtype=float) / 2)


def ring_sources(ring):
    """Return {group: (white s, flicker)} of the free-running ring, every node counted.

    By the ring's symmetry each node sees node 0's ISF and noise one node
    delay later, so every node adds the same as node 0.
    """
    h = periodic_interpolate(ring.isf_phases, ring.isf, ring.bias_phases)
    groups = {group: [0.0, 0.0] for group in GROUPS}
    for group, white, flicker in ring.devices.values():
        groups[group][0] += ring.nodes * white_coefficient(h, white)
        groups[group][1] += ring.nodes * flicker_coefficient(h, flicker) ** 2
    return {group: (white, math.sqrt(flicker_square)) for group, (white, flicker_square) in groups.items()}


def ring_psd(sources, frequency_hz):
    """Return the free-running ring's excess-time PSD summed over groups."""
    return sum(excess_time_psd(frequency_hz, white, flicker) for white, flicker in sources.values())


# Buffer edges
def edge_variance(edge):
    """Return the white time variance of one edge in s^2.

    The output ramps through half the supply in tau = (vdd/2)/slew while its
    charging current I flows, so white current noise of one-sided density S
    moves the crossing by a charge of variance (S/2) tau, and the edge by
    that over I squared.
    """
    tau = edge.vdd / 2 / edge.slew
    return edge.white / 2 * tau / edge.current ** 2


def edge_psd(edge, rate_hz, frequency_hz):
    """Return an edge's excess-time PSD: its white variance spread flat to rate/2, and its flicker.

    Each edge's white noise is its own, so the edge train's samples are
    uncorrelated and their variance lies flat up to half the edge rate. A
    slow current change dI moves the edge by tau dI / I.
    """
    f = np.asarray(frequency_hz, dtype=float)
    tau = edge.vdd / 2 / edge.slew
    return 2 * edge_variance(edge) / rate_hz + edge.flicker / f * (tau / edge.current) ** 2


# Loop
@dataclass(frozen=True)
class LoopGains:
    """Linear gains of the locked loop at N = 16.

    integral_delay is the mean delay, in reference cycles, from the edge that
    clocks a decision into the integrator to the dithered fine code at the
    DCO, and p_delay the delay from the decision's own edge to p at the DCO.
    """

    fine_step_s: float
    proportional_codes: float
    integral_codes: float
    integral_delay: float
    p_delay: float
    n: int = N
    reference_hz: float = REFERENCE_HZ


def integral_delay(n, dither_delay_ps, handover_ps=0.0, reference_ps=1e12 / REFERENCE_HZ):
    """Return the integral path's mean delay in reference cycles after the edge that clocks the integrator.

    The toggle reaches sync1 on the first prescaler count after the edge plus
    the hand-over, half a prescaler period later on average, the dither takes
    the word one prescaler period after that, and its fine code reaches the
    DCO the dither delay after the count.
    """
    return (handover_ps + dither_delay_ps) / reference_ps + 1.5 * PRESCALE / n


def bang_bang_gain(sigma_s):
    """Return the detector's gain for a Gaussian timing error of rms sigma: sqrt(2/pi) / sigma."""
    if not sigma_s > 0:
        raise ValueError(f"the detector's timing error must have a spread: {sigma_s!r}")
    return math.sqrt(2 / math.pi) / sigma_s


def open_loop(gains, detector_gain, frequency_hz):
    """Return A(z) of the loop, the feedback edge's time over the timing error.

    The decision of edge k drives p from edge k plus a fraction dp of a
    cycle, with no register, and enters the integrator at edge k + 1, whose
    fine code reaches the DCO a fraction di of a cycle later through the
    prescaler-clocked dither. A code held for a fraction of a cycle moves the
    next feedback edge by that fraction of N fine steps of period, so
    A = N g K_bb (z^-1 ((1 - di) + di z^-1) Ki / (1 - z^-1) + ((1 - dp) + dp z^-1) Kp) / (z - 1).
    """
    z = np.exp(2j * math.pi * np.asarray(frequency_hz, dtype=float) / gains.reference_hz)
    di, dp = gains.integral_delay, gains.p_delay
    gain = gains.n * gains.fine_step_s * detector_gain
    integral = ((1 - di) + di / z) / z * gains.integral_codes / (1 - 1 / z)
    proportional = ((1 - dp) + dp / z) * gains.proportional_codes
    return gain * (integral + proportional) / (z - 1)


def transfers(gains, detector_gain, frequency_hz):
    """Return H = A / (1 + A), the reference's transfer, and 1 - H, the DCO's."""
    a = open_loop(gains, detector_gain, frequency_hz)
    return a / (1 + a), 1 / (1 + a)


def integrate(frequency_hz, psd):
    """Return the integral of a PSD sampled on rising frequencies, trapezoids in log frequency."""
    f = np.asarray(frequency_hz, dtype=float)
    values = np.asarray(psd, dtype=float)
    if f.size < 2 or f.size != values.size or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise ValueError("an integral needs rising positive frequencies, one value each")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("a PSD must be finite and not negative")
    log_f = np.log(f)
    integrand = values * f
    return float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(log_f)))


def grid(low_hz, high_hz):
    decades = math.log10(high_hz / low_hz)
    return np.geomspace(low_hz, high_hz, max(2, int(decades * POINTS_PER_DECADE) + 1))


def locked_detector_gain(gains, limit_cycle_s, dco_psd, reference_psd):
    """Return the detector gain at the locked dither and the timing error's rms.

    The error at the detector is the limit cycle and the random jitter,
    taken as Gaussian: sigma^2 = sigma_lc^2 + int (S_dco + S_ref) |1 - H|^2
    df, and K_bb = sqrt(2/pi) / sigma. The two are solved together.
    """
    frequency = grid(FLOOR_HZ, gains.reference_hz / 2)
    source = dco_psd(frequency) + reference_psd(frequency)
    sigma = max(limit_cycle_s, 1e-15)
    for _ in range(GAIN_ITERATIONS):
        gain = bang_bang_gain(sigma)
        _, error = transfers(gains, gain, frequency)
        random = integrate(frequency, source * np.abs(error) ** 2)
        updated = math.sqrt(limit_cycle_s ** 2 + random)
        if abs(updated - sigma) < 1e-6 * sigma:
            sigma = updated
            break
        sigma = updated
    return bang_bang_gain(sigma), sigma


def bandwidth_hz(gains, detector_gain):
    """Return the first frequency at which |H| falls to -3 dB."""
    from model.bandwidth import corner_frequency

    frequency = grid(1e3, gains.reference_hz / 2)
    reference, _ = transfers(gains, detector_gain, frequency)
    return corner_frequency(frequency / 1e6, np.abs(reference)) * 1e6


def peaking(gains, detector_gain):
    """Return the peaks of |H| and of |1 - H| in dB, each with its frequency in Hz.

    |1 - H| carries the DCO's own noise to the output, so its peak above one
    is where the loop amplifies that noise.
    """
    frequency = grid(1e3, gains.reference_hz / 2)
    reference, error = transfers(gains, detector_gain, frequency)
    found = {}
    for name, transfer in (("reference", reference), ("error", error)):
        decibels = 20 * np.log10(np.abs(transfer))
        index = int(np.argmax(decibels))
        found[name] = (float(decibels[index]), float(frequency[index]))
    return found


@dataclass
class Estimate:
    """Integrated jitter in s rms over the band and its parts."""

    total: float
    dco: float
    buffer: float
    reference: float
    detector_gain: float
    sigma: float
    bandwidth_hz: float
    groups: dict
    frequency: np.ndarray
    free_running: dict
    in_loop: dict


def estimate(ring, buffers, gains, limit_cycle_s):
    """Return the loop's random jitter over the band, from ISF, device noise and the locked gains."""
    sources = ring_sources(ring)

    def dco_psd(frequency):
        return ring_psd(sources, frequency)

    def reference_psd(frequency):
        return edge_psd(buffers["reference"], gains.reference_hz, frequency)

    detector_gain, sigma = locked_detector_gain(gains, limit_cycle_s, dco_psd, reference_psd)
    frequency = grid(*BAND_HZ)
    reference, error = transfers(gains, detector_gain, frequency)
    high_pass, low_pass = np.abs(error) ** 2, np.abs(reference) ** 2

    # Pass the DCO through 1 - H, the reference through H, the phase buffer directly
    in_loop = {group: excess_time_psd(frequency, *source) * high_pass for group, source in sources.items()}
    in_loop["reference"] = reference_psd(frequency) * low_pass
    in_loop["buffer"] = edge_psd(buffers["phase"], ring.frequency_hz, frequency)
    dco = math.sqrt(sum(integrate(frequency, in_loop[group]) for group in GROUPS))
    buffer = math.sqrt(integrate(frequency, in_loop["buffer"]))
    reference_part = math.sqrt(integrate(frequency, in_loop["reference"]))
    free = {group: excess_time_psd(frequency, *source) for group, source in sources.items()}
    return Estimate(total=math.sqrt(dco ** 2 + buffer ** 2 + reference_part ** 2), dco=dco, buffer=buffer,
                    reference=reference_part, detector_gain=detector_gain, sigma=sigma,
                    bandwidth_hz=bandwidth_hz(gains, detector_gain),
                    groups={group: math.sqrt(integrate(frequency, in_loop[group])) for group in GROUPS},
                    frequency=frequency, free_running=free, in_loop=in_loop)


# Lock from the corner's tables
def locked_loop(corner):
    """Return the loop gains at the lock at N = 16, the limit cycle's rms and the lock's codes.

    The model's cold start locks at the corner's temperature, then holds
    HOLD_CYCLES cycles, with the fine code dithered on the prescaler clock.
    The fine step and the proportional step are the table's at the locked
    codes; the integral gain is the final gear's, and the delays are the
    corner's.
    """
    from model.filter import UNIT, Gains
    from model.system import cold_start

    table = corner.table.table(corner.temperature)
    system, locked = cold_start(corner.table, corner.delays, N, corner.temperature, 0.0)
    if locked is None:
        raise RuntimeError("the model's loop never locked at N = 16")
    system.run(HOLD_CYCLES)
    record = system.record()
    held = slice(locked + 1, None)
    error = record.phase_error_ps[held]
    error = error[np.isfinite(error)]
    if error.size < HOLD_CYCLES // 2:
        raise RuntimeError("the held lock has too few phase errors")
    range_code = int(record.range_code[-1])
    coarse = int(record.coarse[-1])
    fine = float(np.mean(record.fine[held]))
    fine_step = table.fine_step(range_code, coarse, int(round(min(max(fine, 1), 30))))
    p_step = table.grids[range_code]["p_step"]
    gains = Gains()
    integral = (UNIT >> gains.ki_shift[-1]) / UNIT
    delays = corner.delays
    loop = LoopGains(fine_step_s=fine_step * 1e-12, proportional_codes=p_step / fine_step / 2,
                     integral_codes=integral,
                     integral_delay=integral_delay(N, delays.dither_delay_ps, delays.handover_ps),
                     p_delay=delays.p_delay_ps * 1e-12 * REFERENCE_HZ)
    codes = {"range": range_code, "coarse": coarse, "fine": fine, "fine_step_ps": fine_step, "p_step_ps": p_step}
    return loop, float(np.std(error)) * 1e-12, codes


def measured_bandwidth(corner, codes):
    """Return the model's -3 dB bandwidth at 5 ps peak modulation at the lock's codes, N = 16."""
    from model.bandwidth import bandwidth_mhz
    from model.loop import LoopParameters

    parameters = LoopParameters(table=corner.table.table(corner.temperature), n=N, range_code=codes["range"],
                                coarse=codes["coarse"], fine_preset=int(round(codes["fine"])),
                                divider_delay_ps=corner.delays.divider(N),
                                detector_offset_ps=corner.delays.detector_offset_ps,
                                code_delay_ps=corner.delays.code_delay_ps, handover_ps=corner.delays.handover_ps,
                                dither_delay_ps=corner.delays.dither_delay_ps, p_delay_ps=corner.delays.p_delay_ps)
    found, _, _ = bandwidth_mhz(parameters, amplitude_ps=5.0)
    return found * 1e6


def figures(jitter_record, corner_record, log=print, bandwidth_mhz=None):
    """Return model_rj_ps and its parts from a jitter record and a blocks record.

    bandwidth_mhz is the model's own measured bandwidth at N = 16, when the
    caller has it; otherwise it is measured here.
    """
    from model.corner import load as load_corner

    ring, buffers = load(jitter_record)
    corner = load_corner(corner_record)
    gains, limit_cycle, codes = locked_loop(corner)
    log(f"jitter: lock at range {codes['range']} coarse {codes['coarse']} fine {codes['fine']:.2f}, fine step "
        f"{codes['fine_step_ps']:.3f} ps, p step {codes['p_step_ps']:.3f} ps, limit cycle "
        f"{limit_cycle * 1e12:.2f} ps rms")
    found = estimate(ring, buffers, gains, limit_cycle)
    measured = bandwidth_mhz * 1e6 if bandwidth_mhz else measured_bandwidth(corner, codes)
    modulated = bandwidth_hz(gains, bang_bang_gain(math.hypot(limit_cycle, MODULATION_S / math.sqrt(2))))
    log(f"jitter: detector gain {found.detector_gain * 1e-12:.4f} a ps for a {found.sigma * 1e12:.2f} ps rms "
        f"timing error, linear bandwidth {found.bandwidth_hz / 1e6:.2f} MHz")
    log(f"jitter: with the gain that 5 ps peak modulation and the limit cycle set, the linear bandwidth is "
        f"{modulated / 1e6:.2f} MHz against the model's own measured {measured / 1e6:.2f} MHz")
    peaks = peaking(gains, found.detector_gain)
    log(f"jitter: |H| peaks at {peaks['reference'][0]:+.2f} dB at {peaks['reference'][1] / 1e6:.2f} MHz, and the DCO's "
        f"error transfer |1 - H| at {peaks['error'][0]:+.2f} dB at {peaks['error'][1] / 1e6:.2f} MHz")
    log("jitter: an estimate from the ISF and .noise at the cycle's bias points, folded through the loop's "
        "linear transfer, not a noisy transient")
    for group in GROUPS:
        log(f"jitter: {group} {found.groups[group] * 1e12:.3f} ps rms in the loop")
    result = {"model_rj_ps": found.total * 1e12, "rj_dco_ps": found.dco * 1e12,
              "rj_buffer_ps": found.buffer * 1e12, "rj_reference_ps": found.reference * 1e12,
              "rj_bandwidth_mhz": found.bandwidth_hz / 1e6, "rj_modulated_bandwidth_mhz": modulated / 1e6,
              "rj_model_bandwidth_mhz": measured / 1e6,
              "rj_peaking_db": peaks["reference"][0], "rj_error_peaking_db": peaks["error"][0],
              "rj_error_peak_mhz": peaks["error"][1] / 1e6,
              "rj_limit_cycle_ps": limit_cycle * 1e12}
    return result, found


def run_label(jitter_record, blocks_record):
    """Name the runs behind a plot: corner and wire factor of each record."""
    return (f"bench/jitter.py at {jitter_record.get('corner')}, wires {float(jitter_record.get('wires', 1)):g}; "
            f"blocks bench at {blocks_record.get('corner')}, wires {float(blocks_record.get('wires', 1)):g} "
            "(schematic and model)")


def main():
    parser = argparse.ArgumentParser(description="Estimate the loop's random jitter from a blocks record")
    parser.add_argument("blocks", help="record of the blocks bench")
    parser.add_argument("--jitter", help="record of bench/jitter.py at the same corner, when the blocks record "
                                         "holds none")
    parser.add_argument("--plot", help="write the phase-noise plot here")
    arguments = parser.parse_args()
    blocks_record = json.loads(Path(arguments.blocks).read_text())
    if arguments.jitter:
        jitter_record = json.loads(Path(arguments.jitter).read_text())
    elif "jitter" in blocks_record:
        jitter_record = blocks_record["jitter"]
    else:
        parser.error(f"{arguments.blocks} holds no jitter measurement, so give --jitter")
    with contextlib.redirect_stdout(sys.stderr):
        result, found = figures(jitter_record, blocks_record, log=lambda message: print(message, file=sys.stderr))
    if arguments.plot:
        from model.plots import phase_noise_plot

        phase_noise_plot(found, load(jitter_record)[0].frequency_hz, arguments.plot,
                         run_label(jitter_record, blocks_record))
        print(f"plot written to {arguments.plot}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
