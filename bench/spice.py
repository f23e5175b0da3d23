"""ngspice run helpers"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
OSDI = KIT / "models" / "osdi" / "bsimcmg.osdi"
LIMITS = ROOT / "signoff" / "timbre.limits.toml"

# Crossings of the specification's ranges, run outside CI only
CROSSINGS = {
    "ss_cold": {"name": "ss_cold", "process": "ss", "vdd": 0.665, "temp": -40,
                "params": {"cscale": 1.15, "rscale": 1.15, "cwire": 0.1725e-15}},
    "ff_hot_low": {"name": "ff_hot_low", "process": "ff", "vdd": 0.665, "temp": 125,
                   "params": {"cscale": 0.85, "rscale": 0.85, "cwire": 0.1275e-15}},
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def corners():
    """Return the locked corners and the crossings by name."""
    with open(LIMITS, "rb") as handle:
        locked = tomllib.load(handle)["corner"]
    table = {corner["name"]: corner for corner in locked}
    table.update(CROSSINGS)
    return table


def corner_from_environment():
    """Return the corner signoff has set, or None outside signoff."""
    if "SIGNOFF_CORNER" not in os.environ:
        return None
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ["SIGNOFF_PROCESS"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "params": {
            "cscale": float(os.environ["SIGNOFF_CSCALE"]),
            "rscale": float(os.environ["SIGNOFF_RSCALE"]),
            "cwire": float(os.environ["SIGNOFF_CWIRE"]),
        },
    }


def header_text(corner, temp=None):
    """Return a deck header for a named corner, as signoff writes it."""
    model = KIT / "models" / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    lines = [f"* {corner['name']}", f".include {model}",
             f".temp {corner['temp'] if temp is None else temp}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def check_wires(wires):
    """Return the wire factor as a float, failing on anything but a positive finite number."""
    if isinstance(wires, bool) or not isinstance(wires, (int, float)):
        raise ValueError(f"wire factor {wires!r} is not a number")
    if not math.isfinite(wires) or wires <= 0:
        raise ValueError(f"wire factor {wires} is not positive")
    return float(wires)


def positive_wires(text):
    """Parse --wires for argparse."""
    try:
        return check_wires(float(text))
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from error


def add_wires_argument(parser):
    """Add the required --wires of every bench entry point."""
    parser.add_argument("--wires", type=positive_wires, required=True,
                        help="wire load factor of the layout stand-in: 2 as signoff locks it, "
                             "1 for the schematic estimate")


def header_cwire(text):
    """Return the one cwire a corner's header defines, failing on none or several."""
    found = re.findall(rf"^\s*\.param\s+cwire\s*=\s*({NUMBER})\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise SimulationError(f"the corner's header defines cwire {len(found)} times, once expected")
    return float(found[0])


def deck_header(wires, corner=None, temp=None):
    """Return header.spice: the corner's header, then the wire loads scaled by wires.

    Under signoff with no corner or temperature named, the corner's header is
    signoff's own file and the wire load is $SIGNOFF_CWIRE. ngspice takes the
    later .param, so the redefinition reaches every {cwire} of the netlists.
    """
    wires = check_wires(wires)
    if corner is None and temp is None and "SIGNOFF_HEADER" in os.environ:
        base = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        if "SIGNOFF_CWIRE" not in os.environ:
            raise SimulationError("SIGNOFF_HEADER is set but SIGNOFF_CWIRE is not")
        cwire = float(os.environ["SIGNOFF_CWIRE"])
    else:
        corner = corner or corner_from_environment() or corners()["tt"]
        base = header_text(corner, temp)
        cwire = float(corner["params"]["cwire"])

    # Refuse a header whose own wire load is not the one scaled
    if not math.isclose(header_cwire(base), cwire, rel_tol=1e-9):
        raise SimulationError(f"the corner's header gives cwire {header_cwire(base):g}, the corner {cwire:g}")
    if not (math.isfinite(cwire) and cwire > 0):
        raise SimulationError(f"wire load {cwire} is not positive")

    stand_in = ["* Layout stand-in: every wire load scaled by wires",
                f".param wires={wires:g}", f".param cwire={{{cwire:.6g}*wires}}"]
    return base.rstrip("\n") + "\n" + "\n".join(stand_in) + "\n"


def write_header(folder, wires, corner=None, temp=None):
    """Write header.spice into a run folder and return its path."""
    text = deck_header(wires, corner, temp)
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def netlist_paths(cells):
    """Return the cell files: signoff's netlist where it is running, else analog/."""
    if "SIGNOFF_NETLIST" in os.environ:
        return [Path(os.environ["SIGNOFF_NETLIST"])]
    return [ROOT / "analog" / f"{cell}.sp" for cell in cells]


def write_spiceinit(folder):
    """Put a .spiceinit beside the deck: one thread, BSIM-CMG loaded."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {OSDI}\nset ngbehavior=hsa\n")


def run(deck, folder, timeout=None, expect=("tran",)):
    """Run one deck in batch mode in its folder and return the log text.

    ngspice can abort on ASAP7 with exit code 0, so the log must show every
    expected analysis finishing and no measure may have failed. A run is
    bounded by its deck's stop time; timeout is for interactive use only.
    """
    folder = Path(folder)
    write_spiceinit(folder)
    deck = Path(deck)
    log = folder / (deck.stem + ".log")
    wall = time.time()
    try:
        result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name}: no result within {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    for analysis in expect:
        if not re.search(rf"{analysis}.*analysis time|Total analysis time", text, re.IGNORECASE):
            raise SimulationError(f"{deck.name}: no finished {analysis} analysis, see {log}")
    bad = failures(text)
    if bad:
        raise SimulationError(f"{deck.name}: '{bad[0]}' in the log, see {log}")
    print(f"  {deck.name}: {time.time() - wall:.1f} s", file=sys.stderr, flush=True)
    return text


FAILURES = ("simulation(s) aborted", "error:", "rror on line", "timestep too small", "measure failed",
            "failed to")


def failures(text):
    """Return the failure messages found in a log, in any letter case."""
    lower = text.lower()
    return [word for word in FAILURES if word in lower]


def measures(text):
    """Return every 'name = value' line of a log as floats."""
    found = {}
    for match in re.finditer(rf"^\s*(\w+)\s*=\s*({NUMBER})", text, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def read_raw_ascii(path):
    """Read an ngspice ASCII raw file into a dict of numpy arrays."""
    import numpy as np

    lines = Path(path).read_text().splitlines()
    names = []
    count = None
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        if line.startswith("Variables:"):
            for offset in range(1, count + 1):
                parts = lines[index + offset].split()
                names.append(parts[1].lower())
            index += count
        if line.startswith("Values:"):
            index += 1
            break
        index += 1
    if not names:
        raise SimulationError(f"{path}: no variables in the raw file")
    numbers = []
    for line in lines[index:]:
        parts = line.split()
        if not parts:
            continue
        numbers.append(float(parts[-1]))
    values = np.array(numbers)
    if values.size % len(names):
        raise SimulationError(f"{path}: raw file is cut short")
    values = values.reshape(-1, len(names))
    return {name: values[:, column] for column, name in enumerate(names)}


def cpu_seconds():
    """Return the CPU time of this process and its finished children."""
    import resource

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

# Leaf blocks, as signoff lists them; parents are included by the decks
CELLS = ["dco_stage", "bank_bias", "tap_buf", "phase_buf", "sampler_load", "prescaler",
         "div34", "count_fe", "ref_buf", "bbpd"]


def write_cells(folder, cells=CELLS):
    """Write cells.spice: signoff's netlist where it is running, else the leaf files present."""
    path = Path(folder) / "cells.spice"
    if "SIGNOFF_NETLIST" in os.environ:
        path.write_text(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        return path
    parts = ["* leaf cells from analog/"]
    for cell in cells:
        source = ROOT / "analog" / f"{cell}.sp"
        if source.exists():
            parts.append(source.read_text())
    path.write_text("\n".join(parts) + "\n")
    return path


def run_deck(deck, *, wires, corner_name="tt", temp=None, tag=None, timeout=None):
    """Run a deck of bench/decks in its own folder under build/run and return its measures."""
    deck = Path(deck).resolve()
    corner = corners()[corner_name]
    label = tag or (corner_name if temp is None else f"{corner_name}_{temp}C")
    if wires != 1.0:
        label += f"_wires{wires:g}"
    folder = ROOT / "build" / "run" / deck.stem / label
    write_header(folder, wires, corner, temp)
    write_cells(folder)
    text = run(deck, folder, timeout=timeout)
    return measures(text), folder


def main():
    parser = argparse.ArgumentParser(description="Run one bench deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--temp", type=float)
    add_wires_argument(parser)
    args = parser.parse_args()
    print(f"running {Path(args.deck).name} at {args.corner}, wires {args.wires:g}", flush=True)
    values, folder = run_deck(args.deck, wires=args.wires, corner_name=args.corner, temp=args.temp)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"folder {folder}")


if __name__ == "__main__":
    main()
