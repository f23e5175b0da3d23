"""Margin table from two saved sign-off runs"""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import margins  # noqa: E402

CASES = ROOT / "tests" / "cases" / "margins"
CONFIG = CASES / "config.toml"
SHEET = f"# Sheet\n\n{margins.BEGIN}\nold table\n{margins.END}\n\n## After\n"


def say(message):
    print(message, file=sys.stderr, flush=True)


@pytest.fixture
def runs(tmp_path):
    """Copy the hand-written pair of runs and a small datasheet into a folder of their own."""
    for path in CASES.glob("*_wires*"):
        shutil.copy(path, tmp_path / path.name)
    (tmp_path / "sheet.md").write_text(SHEET)
    return tmp_path


def written(folder):
    return margins.margins(folder / "report_wires1.json", folder / "report_wires2.json", CONFIG, folder / "sheet.md")


def line(text, start):
    found = [entry for entry in text.splitlines() if entry.startswith(start)]
    assert len(found) == 1, found
    return found[0]


def corner_lines(text, name):
    """Return the row's three lines, by corner."""
    lines = text.splitlines()
    first = lines.index(line(text, f"| {name} |"))
    return {entry.split("|")[3].strip(): entry for entry in lines[first:first + 3]}


# Known answers

def test_figures_and_margins_of_a_one_sided_row(runs):
    say("margins: dco_low at most 2.8 GHz, 1.699 then 1.5 GHz at tt, margins +1.101 and +1.3, moved +0.199")
    text = written(runs)
    assert line(text, "| dco_low |") == ("| dco_low | at most 2.8 GHz | tt | 1.699 | +1.101 | 1.5 | +1.3 | +0.199 "
                                         "| S pass, L pass |")
    assert corner_lines(text, "dco_low")["ff_cold"] == "|  |  | ff_cold | 1.973 | +0.827 | 1.8 | +1 | +0.173 |  |"


def test_a_two_sided_row_takes_the_nearer_bound(runs):
    say("margins: release_n16 within 16 to 17, 16.236 is 0.236 inside, 16.9 is 0.1 inside")
    rows = corner_lines(written(runs), "release_n16")
    assert "| tt | 16.236 | +0.236 | 16.9 | +0.1 | -0.136 |" in rows["tt"]
    assert "| ss_hot | 16.334 | +0.334 | 16.5 | +0.5 | +0.166 |" in rows["ss_hot"]


def test_a_value_outside_its_limit_has_a_negative_margin_and_signoffs_verdict(runs):
    say("margins: band_overlap at least 0, -5 MHz at ss_hot is 5 outside, and signoff's fail is shown")
    rows = corner_lines(written(runs), "band_overlap")
    assert "| ss_hot | 29.9 | +29.9 | -5 | -5 | -34.9 |" in rows["ss_hot"]
    assert rows["tt"].endswith("| S pass, L fail |")


def test_the_worst_of_several_values_at_a_corner(runs):
    say("margins: two values at ff_cold (60 and 45 MHz, at least 0), in both orders, give 45")
    assert "| ff_cold | 51.4 | +51.4 | 45 | +45 | -6.4 |" in corner_lines(written(runs), "band_overlap")["ff_cold"]
    values = runs / "values_wires2.csv"
    lines = values.read_text().splitlines()
    swap = [index for index, entry in enumerate(lines) if entry.startswith("band_overlap,ff_cold")]
    lines[swap[0]], lines[swap[1]] = lines[swap[1]], lines[swap[0]]
    values.write_text("\n".join(lines) + "\n")
    assert "| ff_cold | 51.4 | +51.4 | 45 | +45 | -6.4 |" in corner_lines(written(runs), "band_overlap")["ff_cold"]


def test_rows_without_a_figure_say_why(runs):
    say("margins: a pending row shows a dash and pending, a tt-only row a dash and tt only")
    text = written(runs)
    assert corner_lines(text, "jitter")["ss_hot"] == ("|  |  | ss_hot | \u2014 (pending) | \u2014 | \u2014 (pending) "
                                                      "| \u2014 | \u2014 |  |")
    assert line(text, "| jitter |").endswith("| S error (pending), L error (pending) |")
    assert "| ff_cold | \u2014 (tt only) | \u2014 |" in corner_lines(text, "power")["ff_cold"]
    assert "| tt | 1.02 | +22.98 | 1.3 | +22.7 | -0.28 |" in corner_lines(text, "power")["tt"]


def test_a_stretch_row_is_shown_without_a_verdict(runs):
    say("margins: tie_stretch has figures and margins, and its status says stretch")
    assert line(written(runs), "| tie_stretch |").endswith("| 21.3 | -6.3 | 22 | -7 | -0.7 | stretch |")


def test_each_figure_names_its_run(runs):
    say("margins: the section names both runs, signoff's version and verdict, and their wire factors")
    text = written(runs)
    assert "| Run S, wires 1 | Margin | Run L, wires 2 | Margin |" in text
    assert "Run S is `make margins-schematic` (signoff 1.6c" in text and "verdict OPEN) at wires 1" in text
    assert "Run L is `make margins-layout` (signoff 1.6c" in text and "verdict FAIL) at wires 2" in text


def test_a_run_made_another_way_is_named_as_it_was_made(runs):
    say("margins: a layout run taken from CI is named as CI, not as make margins-layout")
    text = margins.margins(runs / "report_wires1.json", runs / "report_wires2.json", CONFIG, runs / "sheet.md",
                           layout_run="the CI run")
    assert "Run L is the CI run (signoff 1.6c" in text
    assert "make margins-layout" not in text


def test_rows_in_both_orders_give_the_same_table(runs):
    say("margins: report items and values in reverse order write the same section")
    first = written(runs)
    for wires in (1, 2):
        path = runs / f"report_wires{wires}.json"
        data = json.loads(path.read_text())
        data["checks"]["spec"]["items"].reverse()
        path.write_text(json.dumps(data))
        values = runs / f"values_wires{wires}.csv"
        lines = values.read_text().splitlines()
        values.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    assert written(runs) == first


# Datasheet

def test_only_the_text_between_the_markers_changes(runs):
    say("margins: the datasheet keeps everything outside its markers")
    text = written(runs)
    sheet = (runs / "sheet.md").read_text()
    assert sheet == f"# Sheet\n\n{margins.BEGIN}\n{text}\n{margins.END}\n\n## After\n"
    written(runs)
    assert (runs / "sheet.md").read_text() == sheet


@pytest.mark.parametrize("sheet", ["# Sheet\n", f"{margins.BEGIN}\n{margins.BEGIN}\n{margins.END}\n",
                                   f"{margins.END}\n{margins.BEGIN}\n"])
def test_missing_or_misplaced_markers_fail(runs, sheet):
    say("margins: no markers, two begin markers or reversed markers fail")
    (runs / "sheet.md").write_text(sheet)
    with pytest.raises(margins.MarginError, match="marker"):
        written(runs)


def test_the_datasheet_holds_one_pair_of_markers():
    say("margins: doc/datasheet.md holds the begin marker once, then the end marker once")
    text = margins.DATASHEET.read_text()
    assert text.count(margins.BEGIN) == 1 and text.count(margins.END) == 1
    assert text.index(margins.BEGIN) < text.index(margins.END)


def test_the_projects_configuration_reads():
    say("margins: signoff/timbre.toml gives three corners, its rows and the locked wires 2")
    corners, rows, wires = margins.read_config(margins.CONFIG)
    assert corners == ["tt", "ss_hot", "ff_cold"]
    assert wires == 2.0
    names = [row.name for row in rows]
    assert names[0] == "dco_low" and "release_n16" in names and "spacing_stretch" in names


# Missing or garbled inputs

def edit_report(folder, wires, change):
    path = folder / f"report_wires{wires}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("change, words", [
    (lambda data: data.pop("checks"), "no spec section"),
    (lambda data: data["checks"].pop("spec"), "no spec section"),
    (lambda data: data["checks"]["spec"].pop("items"), "no spec section"),
    (lambda data: data["not_run"].append("spec"), "left the spec check out"),
    (lambda data: data["checks"]["spec"]["items"].pop(0), "not reported"),
    (lambda data: data["checks"]["spec"]["items"].append({"name": "extra", "status": "pass", "text": ""}),
     "not configured"),
    (lambda data: data["checks"]["spec"]["items"][0].update(text="1.9 GHz (at most 3) at tt"), "limit"),
    (lambda data: data["checks"]["spec"]["items"][0].pop("status"), "no name or status"),
])
def test_a_garbled_report_fails(runs, change, words):
    say(f"margins: a report that fails with '{words}'")
    edit_report(runs, 2, change)
    with pytest.raises(margins.MarginError, match=words):
        written(runs)


def test_a_report_that_is_not_json_fails(runs):
    say("margins: a cut-short report fails")
    path = runs / "report_wires1.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(margins.MarginError):
        written(runs)


@pytest.mark.parametrize("name", ["report_wires1.json", "values_wires1.csv", "commands_wires2.txt"])
def test_a_missing_file_fails(runs, name):
    say(f"margins: {name} missing fails")
    (runs / name).unlink()
    with pytest.raises(margins.MarginError):
        written(runs)


@pytest.mark.parametrize("old, new, words", [
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist", "first line"),
    ("dco_low,tt,1.5,GHz", "dco_low,tt,fast,GHz", "no number"),
    ("dco_low,tt,1.5,GHz", "dco_low,tt,nan,GHz", "not finite"),
    ("dco_low,tt,1.5,GHz,configured", "dco_low,tt,1.5,GHz", "fields"),
    ("dco_low,tt,1.5,GHz", "dco_low,ss_cold,1.5,GHz", "not one of its corners"),
    ("power,tt,1.3", "power,ss_hot,1.3", "not one of its corners"),
    ("dco_low,tt,1.5,GHz", "dco_low,tt,1.5,MHz", "unit"),
    ("dco_low,tt,1.5,GHz", "dco_fast,tt,1.5,GHz", "unknown row"),
])
def test_garbled_values_fail(runs, old, new, words):
    say(f"margins: values.csv with '{new}' fails with '{words}'")
    path = runs / "values_wires2.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(margins.MarginError, match=words):
        written(runs)


def test_swapped_runs_fail(runs):
    say("margins: the wires 2 run given as the wires 1 run fails on its commands")
    with pytest.raises(margins.MarginError, match="ran at wires 2, not 1"):
        margins.margins(runs / "report_wires2.json", runs / "report_wires1.json", CONFIG, runs / "sheet.md")


@pytest.mark.parametrize("commands, words", [
    ("bench/blocks.py\nbench/loop.py\n", "no command was given --wires"),
    ("bench/blocks.py --wires 2\nbench/loop.py --wires 1\n", "several wire factors"),
    ("bench/blocks.py --wires two\n", "not a number"),
])
def test_commands_without_one_wire_factor_fail(runs, commands, words):
    say(f"margins: commands that fail with '{words}'")
    (runs / "commands_wires2.txt").write_text(commands)
    with pytest.raises(margins.MarginError, match=words):
        written(runs)


def test_a_report_named_otherwise_fails(runs):
    say("margins: a report not named report_wiresN.json fails, since its values can't be found")
    shutil.copy(runs / "report_wires1.json", runs / "report.json")
    with pytest.raises(margins.MarginError, match="report_wiresN"):
        margins.margins(runs / "report.json", runs / "report_wires2.json", CONFIG, runs / "sheet.md")
