"""Divider and counter front-end benches"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402

DECKS = spice.ROOT / "bench" / "decks"
RUN = spice.ROOT / "build" / "dividers"

# DCO frequency for each division ratio
MODES = {12: {"fdco": 3.0e9, "sel_level": 0}, 16: {"fdco": 4.0e9, "sel_level": 1}}

# Setup search: hold_n's leads before the releasing clk edge, in ps
# The first run brackets the setup time to 7.5 ps over every corner's span,
# the second splits that bracket eight ways, to under 1 ps.
SETUP_LEADS = tuple(7.5 * index for index in range(-1, 7))
SETUP_SPLIT = 8
SETUP_FDCO = 4.0e9
SETUP_HOLD_CYCLES = 4

# Bisection of the input frequency, in Hz
SPEED_LOW = 4e9
SPEED_HIGH = 36e9
SPEED_STEPS = 6


def log(message):
    print(message, file=sys.stderr, flush=True)


def set_params(text, **values):
    """Return deck text with each named .param value replaced."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\b{name}=)(\S+)", re.MULTILINE)
        if not pattern.search(text):
            raise ValueError(f"deck has no .param {name}")
        text = pattern.sub(lambda match: f"{match.group(1)}{value:g}", text, count=1)
    return text


def gray_to_binary(code):
    """Return the binary value of a reflected Gray code."""
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


def rising_after(time, voltage, level, start):
    """Return the rising crossings of a level after a time."""
    edges = crossings(time, voltage, level, rising=True)
    return edges[edges > start]


def release_latency(time, clk, hold_n, fb, level, count):
    """Return the delay from the first clk edge after release to the first fb edge.

    The release is the first rising crossing of hold_n. The result holds the
    latency in ps and in clk periods, and the excess over count periods in ps.
    """
    releases = crossings(time, hold_n, level, rising=True)
    if releases.size == 0:
        raise MeasureError("hold_n never rises")
    release = releases[0]

    # Find the releasing clk edge and the clk period after it
    clk_edges = rising_after(time, clk, level, release)
    if clk_edges.size < 3:
        raise MeasureError("fewer than three clk edges after the release")
    period = (clk_edges[-1] - clk_edges[0]) / (clk_edges.size - 1)

    # Find the first fb edge after the release
    fb_edges = rising_after(time, fb, level, release)
    if fb_edges.size == 0:
        raise MeasureError("fb never rises after the release")
    latency = fb_edges[0] - clk_edges[0]
    return {
        "latency_ps": latency * 1e12,
        "latency_periods": latency / period,
        "delay_ps": (latency - count * period) * 1e12,
        "period_ps": period * 1e12,
    }


def duty(time, voltage, level, start):
    """Return the high fraction and period of the first whole period after a time."""
    rises = rising_after(time, voltage, level, start)
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges after the start")
    falls = crossings(time, voltage, level, rising=False)
    falls = falls[(falls > rises[0]) & (falls < rises[1])]
    if falls.size != 1:
        raise MeasureError(f"{falls.size} falling edges in one period")
    period = rises[1] - rises[0]
    return (falls[0] - rises[0]) / period, period


def division_errors(time, clk, out, level, ratio, start):
    """Return how many out periods after a time differ from ratio clk periods.

    A period counts as wrong when it is more than a quarter clk period off.
    Returns the count of wrong periods and the count checked.
    """
    clk_edges = rising_after(time, clk, level, start)
    out_edges = rising_after(time, out, level, start)
    if clk_edges.size < 2 or out_edges.size < 3:
        return None, 0
    period = (clk_edges[-1] - clk_edges[0]) / (clk_edges.size - 1)
    spans = np.diff(out_edges)
    wrong = np.abs(spans - ratio * period) > 0.25 * period
    return int(np.sum(wrong)), int(spans.size)


def gray_errors(time, clk, bits, level, start):
    """Check a Gray counter's outputs between rising clk edges after a time.

    Each clk interval must hold exactly one bit crossing, and the code sampled
    before the next edge must be one count on from the previous one. Returns
    the count of bad steps and the count checked.
    """
    if len(bits) != 4:
        raise MeasureError("a 4-bit counter needs four bit waveforms")
    edges = rising_after(time, clk, level, start)
    if edges.size < 3:
        raise MeasureError("fewer than three clk edges to check the count")

    # Sample each code just before the next edge
    samples = edges[1:] - 0.25 * np.diff(edges)
    codes = []
    for moment in samples:
        code = 0
        for index, bit in enumerate(bits):
            if np.interp(moment, time, bit) > level:
                code |= 1 << index
        codes.append(code)

    # Count crossings and steps in each interval
    all_crossings = [np.concatenate([crossings(time, bit, level, True),
                                     crossings(time, bit, level, False)]) for bit in bits]
    bad = 0
    for step in range(1, len(codes)):
        low, high = samples[step - 1], samples[step]
        toggles = sum(int(np.sum((found > low) & (found <= high))) for found in all_crossings)
        counted = (gray_to_binary(codes[step]) - gray_to_binary(codes[step - 1])) % 16
        if toggles != 1 or counted != 1:
            bad += 1
    return bad, len(codes) - 1


def count_delays(time, clk, pre, bits, level, start):
    """Return the delays from each clk edge that raises the prescaler to pre's rise and to the Gray code's change.

    Each prescaler rise after a time is paired with the last clk rise before
    it and with the first crossing of any g bit after it. Returns two arrays
    in seconds: clk to pre, and clk to g.
    """
    clk_edges = rising_after(time, clk, level, start)
    pre_edges = rising_after(time, pre, level, start)
    changes = np.sort(np.concatenate([np.concatenate([crossings(time, bit, level, True),
                                                      crossings(time, bit, level, False)]) for bit in bits]))
    to_pre, to_count = [], []
    for edge in pre_edges:
        before = clk_edges[clk_edges < edge]
        after = changes[changes > edge]
        if before.size == 0 or after.size == 0:
            continue
        to_pre.append(edge - before[-1])
        to_count.append(after[0] - before[-1])
    if not to_count:
        raise MeasureError("no prescaler rise with a clk edge before it and a count change after it")
    return np.array(to_pre), np.array(to_count)


def prepare(folder, corner_name, wires):
    """Make a run folder with the header and cells for a corner, wire loads scaled by wires."""
    folder = Path(folder)
    corner = spice.corners()[corner_name] if corner_name else None
    spice.write_header(folder, wires, corner)
    spice.write_cells(folder)
    return folder


def run_release(folder, count, hold_shift=0.0):
    """Run the release deck at one division ratio and measure it."""
    name = f"div_release_n{count}" + (f"_shift{hold_shift * 1e12:.0f}ps" if hold_shift else "")
    deck = folder / f"{name}.sp"
    text = set_params((DECKS / "div_release.sp").read_text(), hold_shift=hold_shift, **MODES[count])
    deck.write_text(text.replace("write div_release.raw", f"write {name}.raw"))
    log(f"  release at N = {count}, hold shifted {hold_shift * 1e12:.0f} ps")
    printed = spice.measures(spice.run(deck, folder))
    if "div_power_uw" not in printed:
        raise MeasureError(f"N = {count}: the deck printed no div_power_uw")

    # Measure from the waveforms
    wave = spice.read_raw_ascii(folder / f"{name}.raw")
    time = wave["time"]
    level = 0.5 * float(np.max(wave["v(clk)"]))
    found = release_latency(time, wave["v(clk)"], wave["v(hold_n)"], wave["v(fb)"], level, count)
    release = crossings(time, wave["v(hold_n)"], level, rising=True)[0]
    first_edge = rising_after(time, wave["v(clk)"], level, release)[0]
    found["lead_ps"] = (first_edge - release) * 1e12

    # Take the duty of the first whole fb period
    first_fb = first_edge + found["latency_ps"] * 1e-12
    found["duty"], _ = duty(time, wave["v(fb)"], level, first_fb - 1e-12)

    # Check the count after release
    bits = [wave[f"v(g{index})"] for index in range(4)]
    found["gray_bad"], found["gray_steps"] = gray_errors(time, wave["v(pre)"], bits, level, release)

    # Time the prescaler and the count from their clk edges
    to_pre, to_count = count_delays(time, wave["v(clk)"], wave["v(pre)"], bits, level, release)
    found["prescaler_delays"], found["count_delays"] = to_pre, to_count
    found["power_uw"] = printed["div_power_uw"]
    return found


def release_window(corner_name=None, folder=RUN / "window", shifts=(85e-12, 100e-12, 110e-12, 120e-12), *, wires):
    """Move hold_n's rise toward a clk edge at N = 16 and see which edge releases.

    Returns, for each shift, the lead of hold_n's rise before the next clk edge
    and the latency counted from that edge. A latency a whole period over N
    means that edge missed the release.
    """
    folder = prepare(folder, corner_name, wires)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda shift: run_release(folder, 16, shift), shifts))
    figures = {}
    for shift, found in zip(shifts, results):
        tag = f"shift{shift * 1e12:.0f}ps"
        figures[f"lead_{tag}"] = found["lead_ps"]
        figures[f"release_periods_{tag}"] = found["latency_periods"]
    return figures


def measure(corner_name=None, folder=RUN / "measure", *, wires, setup=True):
    """Measure both division ratios at one corner, and the prescaler's setup time; return figures by name."""
    folder = prepare(folder, corner_name, wires)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(MODES, pool.map(lambda count: run_release(folder, count), MODES)))

    figures = {}
    for count, found in results.items():
        figures[f"fb_delay_n{count}_ps"] = found["delay_ps"]
        figures[f"release_n{count}_periods"] = found["latency_periods"]
        figures[f"release_n{count}_ps"] = found["latency_ps"]
        figures[f"duty_n{count}_pct"] = 100 * found["duty"]
        figures[f"power_n{count}_uw"] = found["power_uw"]
    figures["gray_bad_steps"] = sum(found["gray_bad"] for found in results.values())
    figures["gray_steps"] = sum(found["gray_steps"] for found in results.values())

    # Time the prescaler's output and the count over both runs' counts
    to_pre = np.concatenate([found["prescaler_delays"] for found in results.values()])
    to_count = np.concatenate([found["count_delays"] for found in results.values()])
    figures["prescaler_delay_ps"] = 1e12 * float(np.mean(to_pre))
    figures["count_fe_delay_ps"] = 1e12 * float(np.mean(to_count))
    figures["count_fe_delay_max_ps"] = 1e12 * float(np.max(to_count))
    figures["count_fe_counts"] = int(to_count.size)
    if setup:
        figures.update(setup_time(corner_name, folder / "setup", wires=wires))
    return figures


def setup_copies(shifts_ps, period_ps):
    """Return div_setup_copies.spice: a prescaler copy for each lead of hold_n's source before the clk edge."""
    edge = period_ps / 2 + (SETUP_HOLD_CYCLES + 1) * period_ps
    lines = [f"* {len(shifts_ps)} prescaler copies, written by bench/dividers.py"]
    for index, lead in enumerate(shifts_ps):
        start = edge - lead
        lines += [
            f"Xtap1_{index} clk_in tap{index} vdd 0 div_bench_inverter fins=3",
            f"Xtap2_{index} tap{index} clk{index} vdd 0 div_bench_inverter fins=6",
            f"Vhold{index} hold_source{index} 0 PWL(0 {{vdd}} {start:.3f}p {{vdd}} {start + 20:.3f}p 0)",
            f"Rhold{index} hold_source{index} hold_in{index} 50",
            f"Xhold{index} hold_in{index} hold_n{index} vdd 0 div_bench_inverter fins=2",
            f"Xpre{index} clk{index} hold_n{index} out{index} vdd 0 prescaler",
            f"Xload{index} out{index} load{index} vdd 0 div_bench_inverter fins=4",
        ]
        nets = ("tap", "clk", "hold_in", "hold_n", "out", "load")
        lines += [f"Cw_{net}{index} {net}{index} 0 {{cwire}}" for net in nets]
    return "\n".join(lines) + "\n"


def run_setup(folder, name, shifts_ps):
    """Run one set of prescaler copies and return (lead in ps, released on that edge) for each."""
    (folder / f"{name}_copies.spice").write_text(setup_copies(shifts_ps, 1e12 / SETUP_FDCO))
    vectors = " ".join(f"v(clk{index}) v(hold_n{index}) v(out{index})" for index in range(len(shifts_ps)))
    text = set_params((DECKS / "div_setup.sp").read_text(), fdco=SETUP_FDCO, hold_cycles=SETUP_HOLD_CYCLES)
    text, count = re.subn(r"^write div_setup\.raw .*$", f"write {name}.raw {vectors}", text, flags=re.MULTILINE)
    text, included = re.subn(r"^\.include div_setup_copies\.spice$", f".include {name}_copies.spice", text,
                             flags=re.MULTILINE)
    if count != 1 or included != 1:
        raise MeasureError("div_setup.sp has no write line or copies include")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    spice.run(deck, folder)
    wave = spice.read_raw_ascii(folder / f"{name}.raw")
    time = wave["time"]
    found = []
    for index in range(len(shifts_ps)):
        clk, hold_n, out = (wave[f"v({node}{index})"] for node in ("clk", "hold_n", "out"))
        level = 0.5 * float(np.max(clk))
        releases = crossings(time, hold_n, level, rising=True)
        if releases.size == 0:
            raise MeasureError(f"copy {index}: hold_n never rises")
        clk_edges = rising_after(time, clk, level, releases[0])
        out_edges = rising_after(time, out, level, releases[0])
        if clk_edges.size < 2 or out_edges.size == 0:
            raise MeasureError(f"copy {index}: no clk edge or prescaler rise after the release")
        released = bool(out_edges[0] < clk_edges[1])
        found.append(((clk_edges[0] - releases[0]) * 1e12, released))
    return found


def setup_time(corner_name=None, folder=RUN / "setup", *, wires):
    """Return the prescaler's setup time for hold_n at its pins, in ps, and the search's resolution.

    It is the least lead of hold_n's rise before a clk edge, both at
    vdd/2 at the prescaler's pins, for which that edge releases the
    prescaler. One run brackets it, a second splits the bracket.
    """
    folder = prepare(folder, corner_name, wires)

    # Bracket the setup time
    log("  prescaler setup: bracketing")
    found = run_setup(folder, "div_setup_bracket", SETUP_LEADS)
    low, high = setup_bracket(found)

    # Split the bracket, moving the sources by the pins' offset seen in the first run
    # A lead that wrapped into the next period is left out of the offset.
    offset = float(np.median([lead - shift for (lead, _), shift in zip(found, SETUP_LEADS)
                              if abs(lead - shift) < 0.25e12 / SETUP_FDCO]))
    shifts = [low - offset + (high - low) * (index + 0.5) / SETUP_SPLIT for index in range(SETUP_SPLIT)]
    log(f"  prescaler setup: splitting {low:.1f} to {high:.1f} ps")
    low, high = setup_bracket(run_setup(folder, "div_setup_split", shifts))
    return {"prescaler_setup_ps": 0.5 * (low + high), "prescaler_setup_resolution_ps": high - low}


def setup_bracket(found):
    """Return the largest lead that missed its edge and the smallest that released on it, in ps."""
    passing = [lead for lead, released in found if released]
    failing = [lead for lead, released in found if not released]
    if not passing or not failing:
        raise MeasureError(f"no bracket of the setup time: leads {[round(lead, 1) for lead, _ in found]} "
                           f"released {[released for _, released in found]}")
    low, high = max(failing), min(passing)
    if low >= high:
        raise MeasureError(f"the release is not monotonic in the lead: failed at {low:.1f} ps, released at "
                           f"{high:.1f} ps")
    return low, high


def works_at(folder, frequency):
    """Run the chain at one input frequency; return (prescaler ok, counter ok)."""
    deck = folder / f"div_speed_{frequency / 1e9:.2f}g.sp"
    raw = deck.with_suffix(".raw")
    text = set_params((DECKS / "div_speed.sp").read_text(), fin=frequency)
    deck.write_text(text.replace("write div_speed.raw", f"write {raw.name}"))
    spice.run(deck, folder)

    # Skip the power-up and the first counts after release
    wave = spice.read_raw_ascii(raw)
    time = wave["time"]
    level = 0.5 * float(np.max(wave["v(clk)"]))
    start = 8 / frequency
    wrong, checked = division_errors(time, wave["v(clk)"], wave["v(pre)"], level, 4, start)
    prescaler_ok = wrong == 0 and checked >= 16
    bits = [wave[f"v(g{index})"] for index in range(4)]
    try:
        bad, steps = gray_errors(time, wave["v(pre)"], bits, level, start)
    except MeasureError:
        bad, steps = None, 0
    counter_ok = prescaler_ok and bad == 0 and steps >= 16
    log(f"  {frequency / 1e9:.2f} GHz: prescaler {'ok' if prescaler_ok else 'fails'} "
        f"({checked} periods), count_fe {'ok' if counter_ok else 'fails'} ({steps} steps)")
    return prescaler_ok, counter_ok


def highest_frequency(corner_name=None, folder=RUN / "speed", *, wires):
    """Bisect the highest input frequency the prescaler and counter handle."""
    folder = prepare(folder, corner_name, wires)

    # Bisect the prescaler and the counter on the same runs
    limits = {"prescaler": [SPEED_LOW, SPEED_HIGH], "count_fe": [SPEED_LOW, SPEED_HIGH]}
    for _ in range(SPEED_STEPS):
        middle = 0.5 * sum(limits["prescaler"])
        prescaler_ok, counter_ok = works_at(folder, middle)
        limits["prescaler"][0 if prescaler_ok else 1] = middle
        if limits["count_fe"][0] < middle < limits["count_fe"][1]:
            limits["count_fe"][0 if counter_ok else 1] = middle

    # Reject a search with no working run
    for block, (low, _) in limits.items():
        if low == SPEED_LOW:
            raise spice.SimulationError(f"{block} failed at every frequency tried")
    return {"prescaler_max_ghz": limits["prescaler"][0] / 1e9,
            "count_fe_max_ghz": limits["count_fe"][0] / 4e9}


def main():
    parser = argparse.ArgumentParser(description="Measure the dividers and counter at one corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--run", default="release", choices=("release", "speed", "both", "window"),
                        help="release runs at N = 12 and 16, the speed bisection, or the release window")
    spice.add_wires_argument(parser)
    args = parser.parse_args()

    figures = {}
    label = args.corner if args.wires == 1.0 else f"{args.corner}_wires{args.wires:g}"
    if args.run in ("release", "both"):
        log(f"release runs at {args.corner}, wires {args.wires:g}")
        figures.update(measure(args.corner, RUN / label / "measure", wires=args.wires))
    if args.run in ("speed", "both"):
        log(f"bisecting the highest input frequency at {args.corner}, wires {args.wires:g}")
        figures.update(highest_frequency(args.corner, RUN / label / "speed", wires=args.wires))
    if args.run == "window":
        log(f"moving the release toward a clk edge at {args.corner}, wires {args.wires:g}")
        figures.update(release_window(args.corner, RUN / label / "window", wires=args.wires))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
