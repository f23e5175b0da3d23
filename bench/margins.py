"""Margin table

Reads two saved runs of signoff's specification check, one at wires 1 (the
schematic estimate) and one at the locked wires (the layout stand-in), and
writes every row's figure and margin at each corner into doc/datasheet.md
between its margin markers.

A saved run is three files side by side, as the Makefile's margins targets
leave them in build/margins/:

    report_wiresN.json    signoff's report.json
    values_wiresN.csv     signoff's spec/values.csv, one line a row, corner and value
    commands_wiresN.txt   the command lines signoff ran for the benches

Figures, limits and pass or fail are signoff's. This script only lays them
out, and takes each margin as the distance inside the row's limit.
"""

import argparse
import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "timbre.toml"
DATASHEET = ROOT / "doc" / "datasheet.md"
SAVED = ROOT / "build" / "margins"
BEGIN = "<!-- margins: begin, written by bench/margins.py -->"
END = "<!-- margins: end -->"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
DASH = "\u2014"
SCHEMATIC_RUN = "`make margins-schematic`"
LAYOUT_RUN = "`make margins-layout`"


class MarginError(RuntimeError):
    pass


def report(message):
    print(message, file=sys.stderr, flush=True)


# Configuration

@dataclass
class Row:
    name: str
    unit: str
    min: float = None
    max: float = None
    stretch: bool = False
    corners: list = field(default_factory=list)

    @property
    def limits(self):
        """Return the limit in signoff's words, as its report prints them."""
        bounds = (("least", self.min), ("most", self.max))
        return ", ".join(f"at {word} {bar:.7g}" for word, bar in bounds if bar is not None) or "no limit"

    def margin(self, value):
        """Return how far a value lies inside the limit; negative outside, the nearer bound for two."""
        sides = [sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]
        if not sides:
            raise MarginError(f"row {self.name} has no limit")
        return min(sides)


def read_config(path):
    """Return the corner names, the rows and the locked wires of a configuration and its includes."""
    corners, rows, wires = [], [], None
    seen = set()

    def read(path):
        nonlocal wires
        path = Path(path)
        if path.resolve() in seen:
            raise MarginError(f"{path} is included twice")
        seen.add(path.resolve())
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MarginError(f"{path}: {error}") from error
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            read(ROOT / other)
        corners.extend(corner["name"] for corner in data.get("corner", []) if corner["name"] not in corners)
        for entry in data.get("spec", []):
            if "min" not in entry and "max" not in entry and not entry.get("stretch"):
                raise MarginError(f"{path}: row {entry.get('name')} has no limit")
            rows.append(Row(name=entry["name"], unit=entry.get("unit", ""), min=entry.get("min"),
                            max=entry.get("max"), stretch=bool(entry.get("stretch")),
                            corners=list(entry.get("corners", []))))
        if "wires" in data.get("vars", {}):
            wires = float(data["vars"]["wires"])

    read(path)
    if not corners or not rows:
        raise MarginError(f"{path}: no corners or no rows")
    if wires is None:
        raise MarginError(f"{path}: no [vars] wires")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise MarginError(f"{path}: a row name appears twice")
    return corners, rows, wires


# Saved runs

@dataclass
class Run:
    wires: float
    label: str
    items: dict
    values: dict
    version: str
    sources: str
    verdict: str


def sibling(report_path, stem, suffix):
    """Return the file saved beside report_wiresN.json as STEM_wiresN.SUFFIX."""
    report_path = Path(report_path)
    match = re.fullmatch(r"report(_wires[^.]+)\.json", report_path.name)
    if not match:
        raise MarginError(f"{report_path.name}: a saved report is named report_wiresN.json")
    return report_path.with_name(f"{stem}{match.group(1)}.{suffix}")


def read_report(path):
    """Return the spec items by name, and the version, sources and verdict of a saved report."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MarginError(f"{path}: {error}") from error
    if "spec" in data.get("not_run", []):
        raise MarginError(f"{path}: the run left the spec check out")
    spec = data.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise MarginError(f"{path}: the report has no spec section with items")
    items = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or "status" not in item:
            raise MarginError(f"{path}: a spec item has no name or status: {item!r}")
        if item["name"] in items:
            raise MarginError(f"{path}: spec item {item['name']} appears twice")
        items[item["name"]] = item
    sources = hashlib.sha256(json.dumps(data.get("inputs", {}), sort_keys=True).encode()).hexdigest()[:8]
    return items, str(data.get("version", "")), sources, str(data.get("verdict", ""))


def read_values(path):
    """Return {(row, corner): [values]} from signoff's values.csv."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MarginError(f"{path}: {error}") from error
    reader = csv.reader(lines)
    if next(reader, None) != VALUES_HEADER:
        raise MarginError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER):
            raise MarginError(f"{path}: line {number} has {len(fields)} fields")
        name, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise MarginError(f"{path}: line {number} has no number: {text!r}") from None
        if not math.isfinite(value):
            raise MarginError(f"{path}: line {number} is not finite")
        values.setdefault((name, where), []).append((value, unit))
    return values


def read_wires(path):
    """Return the one wire factor that every bench command of a run was given."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MarginError(f"{path}: {error}") from error
    found = re.findall(r"--wires[ =](\S+)", text)
    if not found:
        raise MarginError(f"{path}: no command was given --wires")
    try:
        factors = {float(value.strip("'\"")) for value in found}
    except ValueError:
        raise MarginError(f"{path}: a --wires value is not a number: {found}") from None
    if len(factors) != 1:
        raise MarginError(f"{path}: the commands were given several wire factors {sorted(factors)}")
    return factors.pop()


def read_run(report_path, wires, label):
    """Read a saved run and check that its benches ran at the expected wires."""
    found = read_wires(sibling(report_path, "commands", "txt"))
    if found != wires:
        raise MarginError(f"{report_path}: its benches ran at wires {found:g}, not {wires:g}")
    items, version, sources, verdict = read_report(report_path)
    values = read_values(sibling(report_path, "values", "csv"))
    return Run(wires=wires, label=label, items=items, values=values, version=version, sources=sources,
               verdict=verdict)


def check_run(run, corners, rows, path):
    """Fail when a run's rows, corners, units or limits differ from the configuration's."""
    known = {row.name: row for row in rows}
    binding = {row.name for row in rows if not row.stretch}
    if set(run.items) != binding:
        extra, missing = sorted(set(run.items) - binding), sorted(binding - set(run.items))
        raise MarginError(f"{path}: spec items differ from the configuration's rows "
                          f"(not configured: {extra}, not reported: {missing})")
    for (name, where), entries in run.values.items():
        row = known.get(name)
        if row is None:
            raise MarginError(f"{path}: values of an unknown row {name}")
        if where not in corners or (row.corners and where not in row.corners):
            raise MarginError(f"{path}: row {name} has a value at {where!r}, which is not one of its corners")
        if any(unit != row.unit for _, unit in entries):
            raise MarginError(f"{path}: row {name} is printed in another unit than {row.unit!r}")
        item = run.items.get(name)
        if item is not None and f"({row.limits})" not in str(item.get("text", "")):
            raise MarginError(f"{path}: the report's text for {name} does not hold its limit {row.limits}")


# Table

def quantity(value):
    return f"{value:.5g}"


def signed(value):
    return "0" if value == 0 else f"{value:+.4g}"


def cell(row, run, corner):
    """Return the figure and margin texts at a corner and the margin, from the worst value there.

    With no value there the figure is a dash and why, and the margin None.
    """
    entries = run.values.get((row.name, corner))
    if entries:
        worst = min((value for value, _ in entries), key=row.margin)
        return quantity(worst), signed(row.margin(worst)), row.margin(worst)
    if row.corners and corner not in row.corners:
        why = f"{' and '.join(row.corners)} only"
    elif "pending" in run.items.get(row.name, {}):
        why = "pending"
    else:
        why = "not measured"
    return f"{DASH} ({why})", DASH, None


def status(row, run):
    """Return signoff's word for a row in a run, and whether it is pending."""
    item = run.items[row.name]
    return f"{run.label} {item['status']}" + (" (pending)" if "pending" in item else "")


def table_lines(corners, rows, schematic, layout):
    """Return the margin table: a line for each row and corner."""
    lines = [f"| Row | Limit | Corner | Run {schematic.label}, wires {schematic.wires:g} | Margin "
             f"| Run {layout.label}, wires {layout.wires:g} | Margin | Moved | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        for index, corner in enumerate(corners):
            figure_1, margin_1, value_1 = cell(row, schematic, corner)
            figure_2, margin_2, value_2 = cell(row, layout, corner)
            moved = signed(value_2 - value_1) if value_1 is not None and value_2 is not None else DASH
            name, limit, verdict = "", "", ""

            # Name the row, its limit and its verdicts on its first line
            if index == 0:
                name, limit = row.name, f"{row.limits} {row.unit}".strip()
                verdict = "stretch" if row.stretch else f"{status(row, schematic)}, {status(row, layout)}"
            lines.append(f"| {name} | {limit} | {corner} | {figure_1} | {margin_1} | {figure_2} | {margin_2} "
                         f"| {moved} | {verdict} |")
    return lines


def section_text(corners, rows, schematic, layout, schematic_run=SCHEMATIC_RUN, layout_run=LAYOUT_RUN):
    """Return the text that stands between the markers."""
    lines = [f"Run {schematic.label} is {schematic_run} (signoff {schematic.version}, sources "
             f"{schematic.sources}, verdict {schematic.verdict}) at wires {schematic.wires:g}. Run {layout.label} "
             f"is {layout_run} (signoff {layout.version}, sources {layout.sources}, verdict "
             f"{layout.verdict}) at wires {layout.wires:g}. The sources digest stands for the files signoff read.",
             "",
             f"A margin is the distance inside the row's limit in the row's unit, negative outside it. A row with "
             f"two bounds takes the nearer one. Moved is the margin at wires {layout.wires:g} less the margin at "
             f"wires {schematic.wires:g}. Status is signoff's verdict on the row in each run, over all its corners. "
             "A stretch row gates nothing and has no verdict. Each row's description in the specification says "
             "whether its figure comes from the schematic or the model, and none comes from an extracted layout.",
             ""]
    lines += table_lines(corners, rows, schematic, layout)
    return "\n".join(lines)


def write_section(path, text):
    """Replace the text between the margin markers of a document."""
    document = Path(path).read_text()
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        raise MarginError(f"{path}: the margin markers must each appear once")
    start, end = document.index(BEGIN) + len(BEGIN), document.index(END)
    if end < start:
        raise MarginError(f"{path}: the end marker comes before the begin marker")
    Path(path).write_text(document[:start] + "\n" + text + "\n" + document[end:])


def margins(schematic_path, layout_path, config=CONFIG, datasheet=DATASHEET, schematic_run=SCHEMATIC_RUN,
            layout_run=LAYOUT_RUN):
    """Read both saved runs and write the table into the datasheet; return the section text."""
    corners, rows, locked = read_config(config)
    if locked == 1.0:
        raise MarginError(f"{config}: the locked wires is 1, so the two runs would not differ")
    report(f"margins: {len(rows)} rows at {', '.join(corners)}, locked wires {locked:g}")
    schematic = read_run(schematic_path, 1.0, "S")
    check_run(schematic, corners, rows, schematic_path)
    report(f"margins: read {schematic_path} at wires 1, values for {len(schematic.values)} rows and corners")
    layout = read_run(layout_path, locked, "L")
    check_run(layout, corners, rows, layout_path)
    report(f"margins: read {layout_path} at wires {locked:g}, values for {len(layout.values)} rows and corners")
    text = section_text(corners, rows, schematic, layout, schematic_run, layout_run)
    write_section(datasheet, text)
    report(f"margins: table written into {datasheet}")
    return text


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's margin table from two saved sign-off runs.")
    parser.add_argument("--schematic", default=str(SAVED / "report_wires1.json"),
                        help="saved report of the run at wires 1")
    parser.add_argument("--layout", default=str(SAVED / "report_wires2.json"),
                        help="saved report of the run at the locked wires")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--datasheet", default=str(DATASHEET))
    parser.add_argument("--schematic-run", default=SCHEMATIC_RUN, help="how the run at wires 1 was made")
    parser.add_argument("--layout-run", default=LAYOUT_RUN, help="how the run at the locked wires was made")
    args = parser.parse_args()
    try:
        margins(args.schematic, args.layout, args.config, args.datasheet, args.schematic_run, args.layout_run)
    except MarginError as error:
        report(f"margins failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
