"""Random jitter estimate tests"""

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import jitter  # noqa: E402
from model import jitter as estimate  # noqa: E402

PERIOD = 250e-12
START = 1.0e-9
PEAK = 0.6e3


def isf(phase, sign=1.0):
    """Return a known ISF in s/C: a sine with an offset, so its sign and dc both show."""
    return sign * PEAK * (np.sin(2 * math.pi * phase) + 0.2)


def kick_record(sign=1.0, double_errors=None, drop=None):
    """Return edges of eight nodes, both edges, and the kicks that moved them by a known ISF.

    Node k rises k/8 of a period after node 0 and falls half a period after
    it rises. Each kick moves every later edge by isf(phase) times its
    charge, node 2's kicks by the ISF one quarter of a period earlier.
    double_errors scales each double kick's shift by 1 + error, and drop
    removes one rising edge of node 3.
    """
    kicks = [{**kick, "start": kick["start_ps"] * 1e-12}
             for kick in jitter.kick_plan(PERIOD * 1e12, START * 1e12)]
    doubles = iter(double_errors or [0.0] * jitter.DOUBLE_KICKS)
    width = jitter.kick_width_ps() * 1e-12
    shifts, offset = [], 0.0
    for kick in kicks:
        centre = kick["start"] + width / 2
        phase = ((centre - offset - START) / PERIOD) % 1.0
        charge = kick["charge_fc"] * 1e-15
        if kick["node"] == 0:
            shift = isf(phase, sign) * charge
            if kick["charge_fc"] == 2 * jitter.CHARGE_FC:
                shift *= 1.0 + next(doubles)
        else:
            shift = isf(phase - 0.25, sign) * charge
        shifts.append(shift)
        offset += shift
    starts = np.array([kick["start"] for kick in kicks])
    cumulative = np.concatenate(([0.0], np.cumsum(shifts)))
    cycles = int((kicks[-1]["start"] - START) / PERIOD) + 6
    edges = {}
    for node in range(8):
        for rising in (True, False):
            base = START - 2 * PERIOD + node * PERIOD / 8 + (0.0 if rising else PERIOD / 2)
            times = base + PERIOD * np.arange(cycles)
            # Move an edge once the kick has ended, so no shift carries it back past its kick
            times = times + cumulative[np.searchsorted(starts + width + 2e-12, times)]
            edges[(node, rising)] = times
    if drop is not None:
        edges[(3, True)] = np.delete(edges[(3, True)], drop)
    return edges, kicks, START - 1.5 * PERIOD


# ISF from kicks

def test_isf_recovers_a_known_shift_per_charge_with_its_sign():
    for sign in (1.0, -1.0):
        print(f"synthetic kicks, ISF sign {sign:+.0f}")
        edges, kicks, start = kick_record(sign)
        record = jitter.isf_record(edges, kicks, PERIOD, start)
        expected = isf(np.array(record["phases"]), sign) * 1e-3
        assert np.allclose(record["isf_ps_per_fc"], expected, atol=1e-4)
        assert record["period_ps"] == pytest.approx(250.0, abs=1e-6)
        # Linear interpolation of the ISF between kicks leaves under 2%
        assert record["linearity"] < 0.02
        assert record["symmetry"] < 0.02
        assert record["second_delay"] == pytest.approx(0.25, abs=1e-6)


def test_linearity_takes_the_worst_double_kick_in_either_order():
    # Double kicks land at phases 0.1, 0.3 and so on: the first and fourth
    # where the ISF is strong, the third where it is weak.
    for position, error, expected in ((0, 0.08, 0.08), (3, 0.08, 0.08), (2, 0.5, 0.0)):
        errors = [0.0] * jitter.DOUBLE_KICKS
        errors[position] = error
        errors[3 if position == 0 else 0] = 0.03
        print(f"double kick {position} off by {error:.0%}, another by 3%")
        edges, kicks, start = kick_record(double_errors=errors)
        record = jitter.isf_record(edges, kicks, PERIOD, start)
        assert record["linearity"] == pytest.approx(max(expected, 0.03), abs=0.015)


def test_kick_plan_leaves_half_a_period_settled_after_each_kick():
    print("kick plan at 250 ps: 28 kicks, each one period and its step in phase after the last")
    kicks = jitter.kick_plan(250.0, 1000.0)
    starts = np.array([kick["start_ps"] for kick in kicks])
    assert len(kicks) == jitter.KICKS + jitter.DOUBLE_KICKS + jitter.SECOND_KICKS == 28
    assert (starts[-1] - starts[0]) / 250.0 == pytest.approx(29.75, abs=1e-9)

    # Leave every node an edge between a kick's settling and the next kick
    settled = (np.diff(starts) - jitter.kick_width_ps()) / 250.0 - jitter.SETTLE_PERIODS
    assert settled.min() == pytest.approx(0.534, abs=1e-9)

    # Land every kick at its phase
    landed = (kicks[0]["phase"] + (starts - starts[0]) / 250.0) % 1.0
    wanted = np.array([kick["phase"] for kick in kicks])
    assert np.abs((landed - wanted + 0.5) % 1.0 - 0.5).max() < 1e-9


def test_bias_points_split_the_cycle_evenly():
    print("ten bias points on a ramp of 1 V a ns, one 250 ps cycle after 100 ps")
    wave = {"time": np.linspace(0.0, 1e-9, 1001), "v(n0)": np.linspace(0.0, 1.0, 1001)}
    points = jitter.bias_levels(wave, ["n0"], 100e-12, 250e-12, jitter.BIAS_POINTS)
    assert [point["n0"] for point in points] == pytest.approx([0.1 + 0.025 * index for index in range(10)])


def test_isf_of_each_kick_is_shift_over_charge():
    print("ISF of three kicks, one of each sign")
    found = estimate.isf_from_kicks([1e-12, -2e-12, 0.0], [1e-15, 2e-15, 1e-15])
    assert np.allclose(found, [1e3, -1e3, 0.0])


def test_zero_kicks_fail():
    print("no kicks")
    edges, _, start = kick_record()
    with pytest.raises(jitter.JitterError):
        jitter.phase_fit(edges, [], 0.25 * PERIOD, start)
    with pytest.raises(ValueError):
        estimate.isf_from_kicks([], [])


def test_a_missing_crossing_fails():
    print("one rising edge of node 3 removed")
    edges, kicks, start = kick_record(drop=20)
    with pytest.raises(jitter.JitterError):
        jitter.isf_record(edges, kicks, PERIOD, start)


def test_a_kick_with_no_charge_fails():
    print("a kick of no charge")
    with pytest.raises(ValueError):
        estimate.isf_from_kicks([1e-12], [0.0])


# Phase noise

def ring(white, flicker, isf_values=None, points=24):
    phases = np.arange(points) / points
    values = np.full(points, 1e3) if isf_values is None else isf_values(phases)
    return estimate.Ring(frequency_hz=4e9, nodes=8, isf_phases=phases, isf=values, bias_phases=phases,
                         devices={"a": ("fixed", np.full(points, white), np.full(points, flicker))})


def test_white_source_gives_the_typed_in_phase_noise():
    print("1 ps/fC everywhere, 1e-23 A^2/Hz on each of eight nodes")
    sources = estimate.ring_sources(ring(1e-23, 0.0))
    assert sources["fixed"][0] == pytest.approx(8e-17, rel=1e-9)
    psd = estimate.ring_psd(sources, np.array([1e6]))
    assert psd[0] == pytest.approx(2.02642e-30, rel=1e-5)
    assert estimate.phase_noise_dbc(np.array([1e6]), psd, 4e9)[0] == pytest.approx(-91.938, abs=0.001)


def test_flicker_source_follows_the_dc_of_the_effective_isf():
    print("flicker 1e-16 A^2 at 1 Hz, constant ISF, then an ISF with no dc")
    sources = estimate.ring_sources(ring(0.0, 1e-16))
    assert sources["fixed"][1] ** 2 == pytest.approx(8e-10, rel=1e-9)
    psd = estimate.ring_psd(sources, np.array([1e6]))
    assert psd[0] == pytest.approx(2.02642e-29, rel=1e-5)
    balanced = estimate.ring_sources(ring(0.0, 1e-16, lambda phase: np.where(phase < 0.5, 1e3, -1e3)))
    assert balanced["fixed"][1] == pytest.approx(0.0, abs=1e-12)


def test_edge_variance_is_typed_in():
    print("an edge of 0.1 mA at 50 mV/ps, 1e-23 A^2/Hz")
    edge = estimate.Edge(current=1e-4, slew=5e10, vdd=0.7, white=1e-23, flicker=1e-17)
    assert estimate.edge_variance(edge) == pytest.approx(3.5e-27, rel=1e-9)
    psd = estimate.edge_psd(edge, 4e9, np.array([1e6]))
    assert psd[0] == pytest.approx(2 * 3.5e-27 / 4e9 + 1e-17 / 1e6 * (7e-12 / 1e-4) ** 2, rel=1e-9)


# Integration and loop

def test_flat_psd_integrates_to_its_width():
    print("flat 1e-30 s^2/Hz from 10 kHz to 125 MHz")
    frequency = estimate.grid(1e4, 125e6)
    assert estimate.integrate(frequency, np.full(frequency.size, 1e-30)) == pytest.approx(1e-30 * (125e6 - 1e4),
                                                                                            rel=1e-4)


def test_integration_refuses_a_garbled_psd():
    with pytest.raises(ValueError):
        estimate.integrate([1e4, 1e5], [1e-30, math.nan])
    with pytest.raises(ValueError):
        estimate.integrate([1e5, 1e4], [1e-30, 1e-30])


def test_detector_gain_for_a_gaussian():
    assert estimate.bang_bang_gain(1e-12) == pytest.approx(math.sqrt(2 / math.pi) * 1e12)
    with pytest.raises(ValueError):
        estimate.bang_bang_gain(0.0)


GAINS = estimate.LoopGains(fine_step_s=1e-12, proportional_codes=0.15, integral_codes=1 / 32,
                           integral_delay=estimate.integral_delay(16, 150.0), p_delay=0.0375)


def test_loop_transfer_limits():
    print("H far below the bandwidth, 1 - H far above it")
    gain = 0.02e12
    reference, error = estimate.transfers(GAINS, gain, np.array([1e3, 100e6]))
    assert abs(reference[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(error[1]) == pytest.approx(1.0, abs=0.05)
    assert abs(reference + error - 1).max() < 1e-12
    bandwidth = estimate.bandwidth_hz(GAINS, gain)
    assert 1e3 < bandwidth < 100e6


def test_integral_delay_of_the_hand_over():
    print("integral path: half a prescaler period, one more to take the word, and the dither delay")
    assert estimate.integral_delay(16, 150.0) == pytest.approx(0.375 + 0.0375)
    assert estimate.integral_delay(12, 0.0, handover_ps=40.0) == pytest.approx(0.5 + 0.01)


def test_open_loop_paths():
    print("open loop: the p path has no register's cycle, the integral path waits an edge and the hand-over")
    frequency = np.array([1e3, 1e4, 60e6])
    z = np.exp(2j * math.pi * frequency / estimate.REFERENCE_HZ)
    only_p = replace(GAINS, integral_codes=0.0)
    expected = 16 * 1e-12 * 2e10 * ((1 - 0.0375) + 0.0375 / z) * 0.15 / (z - 1)
    assert estimate.open_loop(only_p, 2e10, frequency) == pytest.approx(expected)
    only_i = replace(GAINS, proportional_codes=0.0)
    delay = GAINS.integral_delay
    expected = 16 * 1e-12 * 2e10 * ((1 - delay) + delay / z) / z / 32 / (1 - 1 / z) / (z - 1)
    assert estimate.open_loop(only_i, 2e10, frequency) == pytest.approx(expected)


def test_dco_noise_is_suppressed_as_f_squared_below_the_bandwidth():
    print("two integrators in the loop: 1 - H falls 40 dB a decade")
    _, error = estimate.transfers(GAINS, 0.02e12, np.array([1e3, 1e4]))
    assert abs(error[1]) / abs(error[0]) == pytest.approx(100.0, rel=0.02)


# Noise logs

# Typed-in noise logs in ngspice's ASCII raw format, written at test time
NOISE_POINT = """Title: * two devices held at one bias point, typed in for tests/test_jitter.py
Date: Mon Dec 21 00:00:00  2026
Command: ngspice-45
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 9
No. Points: 2
Variables:
	0	frequency	frequency
	1	inoise_spectrum	voltage-density
	2	onoise_n.xdco.xstage0.nfixpp	voltage-density
	3	onoise_n.xdco.xstage0.nfixpp_1overf	voltage-density
	4	onoise_n.xdco.xstage0.nfixpp_id	voltage-density
	5	onoise_n.xdco.xstage0.nfixpp_id	voltage-density
	6	onoise_n.xload0_0.npre_drain_1overf	voltage-density
	7	onoise_n.xload0_0.npre_drain_id	voltage-density
	8	onoise_spectrum	voltage-density
Values:
 0	1.000000000000000e+06
	1.000000000000000e-09
	5.000000000000000e-12
	3.000000000000000e-12
	0.000000000000000e+00
	4.000000000000000e-12
	1.000000000000000e-12
	2.000000000000000e-12
	5.500000000000000e-12

 1	1.000000000000000e+07
	1.000000000000000e-09
	4.123105625617661e-12
	9.486832980505138e-13
	0.000000000000000e+00
	4.000000000000000e-12
	3.162277660168379e-13
	2.000000000000000e-12
	4.600000000000000e-12
"""

NOISE_SHORT = """Title: * two devices held at one bias point and cut short, typed in for tests/test_jitter.py
Date: Mon Dec 21 00:00:00  2026
Command: ngspice-45
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 9
No. Points: 3
Variables:
	0	frequency	frequency
	1	inoise_spectrum	voltage-density
	2	onoise_n.xdco.xstage0.nfixpp	voltage-density
	3	onoise_n.xdco.xstage0.nfixpp_1overf	voltage-density
	4	onoise_n.xdco.xstage0.nfixpp_id	voltage-density
	5	onoise_n.xdco.xstage0.nfixpp_id	voltage-density
	6	onoise_n.xload0_0.npre_drain_1overf	voltage-density
	7	onoise_n.xload0_0.npre_drain_id	voltage-density
	8	onoise_spectrum	voltage-density
Values:
 0	1.000000000000000e+06
	1.000000000000000e-09
	5.000000000000000e-12
	3.000000000000000e-12
	0.000000000000000e+00
	4.000000000000000e-12
	1.000000000000000e-12
	2.000000000000000e-12
	5.500000000000000e-12

 1	1.000000000000000e+07
	1.000000000000000e-09
	4.123105625617661e-12
	9.486832980505138e-13
	0.000000000000000e+00
	4.000000000000000e-12
	3.162277660168379e-13
	2.000000000000000e-12
	4.600000000000000e-12
"""

NOISE_SILENT = """Title: * two silent devices, typed in for tests/test_jitter.py
Date: Mon Dec 21 00:00:00  2026
Command: ngspice-45
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 9
No. Points: 2
Variables:
	0	frequency	frequency
	1	inoise_spectrum	voltage-density
	2	onoise_n.xdco.xstage0.nfixpp	voltage-density
	3	onoise_n.xdco.xstage0.nfixpp_1overf	voltage-density
	4	onoise_n.xdco.xstage0.nfixpp_id	voltage-density
	5	onoise_n.xdco.xstage0.nfixpp_id	voltage-density
	6	onoise_n.xload0_0.npre_drain_1overf	voltage-density
	7	onoise_n.xload0_0.npre_drain_id	voltage-density
	8	onoise_spectrum	voltage-density
Values:
 0	1.000000000000000e+06
	1.000000000000000e-09
	5.000000000000000e-12
	0.000000000000000e+00
	0.000000000000000e+00
	0.000000000000000e+00
	0.000000000000000e+00
	0.000000000000000e+00
	5.500000000000000e-12

 1	1.000000000000000e+07
	1.000000000000000e-09
	4.123105625617661e-12
	0.000000000000000e+00
	0.000000000000000e+00
	0.000000000000000e+00
	0.000000000000000e+00
	0.000000000000000e+00
	4.600000000000000e-12
"""


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    """Write the typed-in noise logs into a temporary folder."""
    folder = tmp_path_factory.mktemp("noise")
    for name, text in (("point", NOISE_POINT), ("short", NOISE_SHORT), ("silent", NOISE_SILENT)):
        (folder / f"jitter_noise_{name}.raw").write_text(text)
    return folder

def test_noise_point_reads_each_source(logs):
    print("typed-in noise point, two devices")
    devices, frequencies = jitter.read_noise(logs / "jitter_noise_point.raw")
    assert list(frequencies) == [1e6, 1e7]
    assert sorted(devices) == ["n.xdco.xstage0.nfixpp", "n.xload0_0.npre_drain"]
    split = jitter.split_noise(devices, frequencies)
    assert split["n.xdco.xstage0.nfixpp"] == pytest.approx((1.6e-23, 9e-18), rel=1e-6)
    assert split["n.xload0_0.npre_drain"] == pytest.approx((4e-24, 1e-18), rel=1e-6)
    assert jitter.device_group("n.xdco.xstage0.nfixpp") == "fixed"
    assert jitter.device_group("n.xphases.xphase3.nn1") == "inputs"


def test_a_short_noise_log_fails(logs):
    with pytest.raises(jitter.JitterError):
        jitter.read_noise(logs / "jitter_noise_short.raw")


def test_a_silent_noise_log_fails(logs):
    devices, frequencies = jitter.read_noise(logs / "jitter_noise_silent.raw")
    with pytest.raises(jitter.JitterError):
        jitter.split_noise(devices, frequencies)


def test_a_missing_noise_log_fails(logs):
    with pytest.raises(jitter.JitterError):
        jitter.read_noise(logs / "jitter_noise_absent.raw")


def record(white=1e-23, flicker=1e-17):
    points = 4
    edge = {"current": 1e-4, "slew": 5e10, "vdd": 0.7, "white": 1e-23, "flicker": 1e-17}
    return {"frequency_ghz": 4.0,
            "isf": {"phases": [0.0, 0.25, 0.5, 0.75], "isf_ps_per_fc": [0.5, -0.2, 0.4, -0.6]},
            "noise": {"phases": [index / points for index in range(points)], "nodes": 8,
                      "devices": {"a": {"group": "fixed", "white": [white] * points, "flicker": [flicker] * points}}},
            "edges": {"phase": {"rise": edge}, "reference": {"rise": edge}}}


def test_model_reads_a_record_and_refuses_a_silent_one():
    ring_read, buffers = estimate.load(record())
    assert ring_read.nodes == 8 and ring_read.isf[0] == pytest.approx(500.0)
    assert buffers["phase"].current == pytest.approx(1e-4)
    with pytest.raises(estimate.JitterRecordError):
        estimate.load(record(white=0.0))
    with pytest.raises(estimate.JitterRecordError):
        estimate.load(record(flicker=0.0))
    garbled = record()
    garbled["noise"]["devices"]["a"]["white"] = [1e-23, "x", 1e-23, 1e-23]
    with pytest.raises((estimate.JitterRecordError, ValueError)):
        estimate.load(garbled)
    with pytest.raises(estimate.JitterRecordError):
        estimate.load(json.loads(json.dumps({"frequency_ghz": 4.0})))


# Decks

def test_noise_control_sets_every_point_and_reads_noise():
    points = [{"n0": 0.1, "n1": 0.6}, {"n0": 0.2, "n1": 0.5}]
    text = jitter.point_lines(points, ["n0", "n0"], ["n0", "n0"], "point")
    assert text.count("noise v(n0) vhold_n0") == 2
    assert "alter vhold_n1 dc = 0.500000" in text and jitter.OPTRAN in text
    assert "write point1.raw" in text
    holds = jitter.hold_lines(points[0], {"n0"})
    assert "vhold_n0 hold_n0 0 dc 0.100000 ac 1" in holds and "noisy=0" in holds


def test_short_run_times_its_last_periods():
    print("rises of a ring that starts at 300 ps and settles to 250 ps")
    rises = np.concatenate(([0.3e-9, 0.62e-9, 0.9e-9], 0.9e-9 + 250e-12 * np.arange(1, 6)))
    assert jitter.last_period(rises, 0.5e-9, "settling") == pytest.approx(250e-12, rel=1e-12)
    with pytest.raises(jitter.JitterError):
        jitter.last_period(rises, 1.5e-9, "cut short")


def test_range_pick_takes_the_nearest_in_either_order():
    assert jitter.pick_range({1: 3.30, 2: 4.43}) == 1
    assert jitter.pick_range({2: 4.43, 1: 3.30}) == 1
    assert jitter.pick_range({1: 3.0, 2: 3.9}) == 2


def test_transient_retries_only_a_timestep_too_small(tmp_path, monkeypatch):
    steps = []

    def write_deck(step):
        steps.append(step)
        deck = tmp_path / "ring.sp"
        deck.write_text("* ring\n")
        return deck

    def aborted(deck, folder, **_):
        (tmp_path / "ring.log").write_text("doAnalyses: TRAN: Timestep too small\n")
        raise jitter.spice.SimulationError("aborted")

    print("a run that aborts on its step each time")
    monkeypatch.setattr(jitter.spice, "run", aborted)
    with pytest.raises(jitter.spice.SimulationError):
        jitter.run_transient(tmp_path, write_deck, 2.0)
    assert steps == pytest.approx([2.0 * jitter.STEP_SCALE ** attempt for attempt in range(jitter.RETRIES + 1)])
    assert jitter.STEP_SCALE < 1

    print("a run that fails for another reason")
    steps.clear()

    def broken(deck, folder, **_):
        (tmp_path / "ring.log").write_text("Error: unknown subckt\n")
        raise jitter.spice.SimulationError("failed")

    monkeypatch.setattr(jitter.spice, "run", broken)
    with pytest.raises(jitter.spice.SimulationError):
        jitter.run_transient(tmp_path, write_deck, 2.0)
    assert steps == [2.0]
