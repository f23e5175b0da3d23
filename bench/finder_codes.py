"""Finder codes from measured frequencies

Turns DCO frequencies into the counts timbre_counter reads over one gate and
lets rtl/timbre_finder.sv pick the range and solve the coarse and fine
preset in Icarus (bench/cosim/finder_run.sv).
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

TESTBENCH = ROOT / "bench" / "cosim" / "finder_run.sv"
TOP = "finder_run"
RANGES = 4
COUNT_MAX = 4095
TIMEOUT_S = 60


class FinderError(RuntimeError):
    pass


def report(message):
    print(message, file=sys.stderr, flush=True)


def build(folder):
    """Compile the finder run with every logic source and return the image."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "timbre_finder.sv" for path in sources):
        raise FinderError("rtl/timbre_finder.sv is missing")
    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(TESTBENCH),
                             *map(str, sources)], capture_output=True, text=True)
    (folder / "finder_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise FinderError(f"iverilog failed on the finder run:\n{result.stderr[-2000:]}")
    return image


def parse(text, names, optional=()):
    """Return the named 'name = value' integers of the finder run's output.

    Every line must be one of the names with a whole number, each at most
    once, and every name that is not optional must be there.
    """
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD") or re.match(r"^\S+\.sv:\d+: \$finish", line):
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        if match is None or match.group(1) not in (*names, *optional):
            raise FinderError(f"finder run printed '{line}'")
        if match.group(1) in found:
            raise FinderError(f"finder run printed {match.group(1)} twice")
        found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FinderError(f"finder run printed no {', '.join(missing)}:\n{text}")
    return found


def check_counts(counts):
    counts = [int(count) for count in counts]
    if any(not 0 <= count <= COUNT_MAX for count in counts):
        raise FinderError(f"counts must fit 12 bits: {counts}")
    return counts


def simulate(image, counts, n16):
    """Run the finder on four or five counts and return its printed lines."""
    counts = check_counts(counts)
    if len(counts) not in (RANGES, RANGES + 1):
        raise FinderError(f"the finder takes {RANGES} or {RANGES + 1} counts, not {len(counts)}")
    arguments = [f"+n16={int(bool(n16))}"] + [f"+count{index}={count}" for index, count in enumerate(counts)]
    try:
        result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=Path(image).parent,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise FinderError(f"the finder run did not end within {TIMEOUT_S} s") from error
    if result.returncode != 0:
        raise FinderError(f"vvp failed on the finder run:\n{result.stdout}{result.stderr}")
    return result.stdout


def pick(image, counts_mid, n16):
    """Return the range the finder picks from the four mid counts."""
    found = parse(simulate(image, counts_mid, n16), ("range", "pick_error"), optional=("error",))
    if found["pick_error"]:
        raise FinderError(f"the finder found no range for counts {list(counts_mid)} at n16 = {int(bool(n16))}")
    if not 0 <= found["range"] < RANGES:
        raise FinderError(f"the finder picked range {found['range']}")
    return found["range"]


def solve(image, counts_mid, count_top, n16):
    """Return (range, coarse, fine) from the four mid counts and the top count."""
    text = simulate(image, list(counts_mid) + [count_top], n16)
    found = parse(text, ("range", "pick_error", "error"), optional=("coarse", "fine"))
    if found["pick_error"] or found["error"] or "coarse" not in found or "fine" not in found:
        raise FinderError(f"the finder flagged an error for counts {list(counts_mid)} and {count_top}")
    if found["coarse"] > 63 or found["fine"] > 31:
        raise FinderError(f"the finder returned coarse {found['coarse']} fine {found['fine']}")
    return found["range"], found["coarse"], found["fine"]


def gate_counts(frequencies_ghz, phase):
    """Return the gate counts the counter reads at each DCO frequency.

    phase is the prescaler's phase at the gate's first sampling instant, in
    periods.
    """
    from model.finder import count_from_frequency

    try:
        return [int(count_from_frequency(float(value), phase)) for value in frequencies_ghz]
    except ValueError as error:
        raise FinderError(str(error)) from error


def find_codes(folder, mids_ghz, measure_tops, divides=(16, 12), phase=0.5):
    """Solve the preset codes for each N from measured frequencies.

    mids_ghz holds the four range mids (coarse 32, fine 16).
    measure_tops(ranges) returns the frequency at coarse 63, fine 16 of each
    range asked for. Returns {N: {"range", "coarse", "fine", "counts_mid",
    "count_top", "top_ghz"}}.
    """
    if len(mids_ghz) != RANGES:
        raise FinderError(f"{RANGES} range mids needed, {len(mids_ghz)} given")
    image = build(folder)
    counts_mid = check_counts(gate_counts(mids_ghz, phase))
    report("finder: mid counts " + " ".join(str(count) for count in counts_mid))

    # Pick each N's range, then measure the picked ranges at coarse 63
    picked = {divide: pick(image, counts_mid, divide == 16) for divide in divides}
    bands = sorted(set(picked.values()))
    tops = dict(zip(bands, measure_tops(bands)))

    # Solve with the fifth count
    result = {}
    for divide in divides:
        count_top = check_counts(gate_counts([tops[picked[divide]]], phase))[0]
        band, coarse, fine = solve(image, counts_mid, count_top, divide == 16)
        if band != picked[divide]:
            raise FinderError(f"N = {divide}: the finder picked range {picked[divide]}, then solved in {band}")
        report(f"finder: N = {divide} at range {band}, coarse {coarse}, fine {fine} (top count {count_top})")
        result[divide] = {"range": band, "coarse": coarse, "fine": fine, "counts_mid": counts_mid,
                          "count_top": count_top, "top_ghz": tops[band]}
    return result


def main():
    parser = argparse.ArgumentParser(description="Solve preset codes with the finder logic from gate counts.")
    parser.add_argument("--n16", type=int, choices=(0, 1), default=1)
    parser.add_argument("--mids", type=int, nargs=RANGES, required=True, metavar="COUNT",
                        help="gate counts at the four range mids")
    parser.add_argument("--top", type=int, help="gate count of the picked range at coarse 63")
    parser.add_argument("--folder", default=str(ROOT / "build" / "finder_codes"))
    args = parser.parse_args()
    report(f"finder: compiling the finder run in {args.folder}")
    image = build(args.folder)
    report(f"finder: n16 = {args.n16}, mid counts {' '.join(map(str, args.mids))}"
           + (f", top count {args.top}" if args.top is not None else ""))
    if args.top is None:
        print(f"range = {pick(image, args.mids, args.n16)}")
        return
    band, coarse, fine = solve(image, args.mids, args.top, args.n16)
    print(f"range = {band}\ncoarse = {coarse}\nfine = {fine}")


if __name__ == "__main__":
    main()
