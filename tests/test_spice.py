"""Deck headers and the layout stand-in"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import spice  # noqa: E402

SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_CWIRE", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
                     "SIGNOFF_TEMP", "SIGNOFF_CSCALE", "SIGNOFF_RSCALE", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def say(message):
    print(message, file=sys.stderr, flush=True)


@pytest.fixture(autouse=True)
def outside_signoff(monkeypatch):
    for name in SIGNOFF_VARIABLES:
        monkeypatch.delenv(name, raising=False)


def last_cwire(text):
    """Return the wire load ngspice takes: the last cwire definition, its {VALUE*wires} worked out."""
    wires = float(re.findall(r"^\.param wires=(\S+)$", text, re.MULTILINE)[-1])
    definition = re.findall(r"^\.param cwire=(\S+)$", text, re.MULTILINE)[-1]
    scaled = re.fullmatch(r"\{(\S+)\*wires\}", definition)
    return float(scaled.group(1)) * wires if scaled else float(definition)


def signoff_environment(monkeypatch, tmp_path, cwire="1.5e-16", header_cwire="1.5e-16"):
    """Set the variables signoff gives a command bench, with its own header file."""
    header = tmp_path / "signoff_header.spice"
    header.write_text("* tt\n.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.option seed=1 \n.temp 25\n"
                      f".param vdd=0.7\n.param cscale=1.0\n.param rscale=1.0\n.param cwire={header_cwire}\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.7",
              "SIGNOFF_TEMP": "25", "SIGNOFF_CSCALE": "1.0", "SIGNOFF_RSCALE": "1.0", "SIGNOFF_CWIRE": cwire}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return header


# Header text

@pytest.mark.parametrize("corner, wires, expected", [("tt", 2, 3.0e-16), ("ss_hot", 2, 3.45e-16),
                                                     ("ff_cold", 1, 1.275e-16), ("tt", 1.5, 2.25e-16)])
def test_wires_scale_the_corners_wire_load(corner, wires, expected):
    say(f"header: wires {wires} at {corner} gives cwire {expected:g} in the last definition")
    text = spice.deck_header(wires, spice.corners()[corner])
    assert last_cwire(text) == pytest.approx(expected, rel=1e-9)
    assert text.index(".param wires=") > text.index(".include")


def test_the_corners_own_definition_comes_first():
    say("header: the corner's cwire stays above the stand-in, which redefines it")
    text = spice.deck_header(2, spice.corners()["ss_hot"])
    definitions = re.findall(r"^\.param cwire=(\S+)$", text, re.MULTILINE)
    assert definitions == ["1.725e-16", "{1.725e-16*wires}"]


def test_temperature_and_corner_reach_the_header():
    say("header: a named temperature replaces the corner's, the model follows the process")
    text = spice.deck_header(2, spice.corners()["ff_cold"], temp=125)
    assert ".temp 125" in text and "7nm_FF.pm" in text and ".param vdd=0.735" in text


def test_signoff_header_is_copied_under_signoff(monkeypatch, tmp_path):
    say("header: under signoff the file of $SIGNOFF_HEADER comes first, as it is")
    header = signoff_environment(monkeypatch, tmp_path)
    text = spice.deck_header(2)
    assert text.startswith(header.read_text())
    assert last_cwire(text) == pytest.approx(3.0e-16, rel=1e-9)


def test_a_named_corner_under_signoff_writes_its_own_header(monkeypatch, tmp_path):
    say("header: a named temperature under signoff writes signoff's corner at that temperature")
    signoff_environment(monkeypatch, tmp_path, cwire="1.725e-16", header_cwire="1.725e-16")
    monkeypatch.setenv("SIGNOFF_CSCALE", "1.15")
    text = spice.deck_header(2, temp=-40)
    assert ".option seed" not in text and ".temp -40" in text
    assert last_cwire(text) == pytest.approx(3.45e-16, rel=1e-9)


def test_write_header_puts_the_text_in_the_folder(tmp_path):
    say("header: write_header writes folder/header.spice")
    path = spice.write_header(tmp_path / "run", 2, spice.corners()["tt"])
    assert path == tmp_path / "run" / "header.spice"
    assert path.read_text() == spice.deck_header(2, spice.corners()["tt"])


@pytest.mark.parametrize("wires", [0, -2, 0.0, float("nan"), float("inf"), "2", None, True, [2]])
def test_bad_wires_fail(wires):
    say(f"header: wires {wires!r} is refused")
    with pytest.raises(ValueError):
        spice.deck_header(wires, spice.corners()["tt"])


def test_missing_signoff_cwire_fails(monkeypatch, tmp_path):
    say("header: $SIGNOFF_HEADER without $SIGNOFF_CWIRE fails")
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_CWIRE")
    with pytest.raises(spice.SimulationError, match="SIGNOFF_CWIRE"):
        spice.deck_header(2)


def test_signoff_cwire_unlike_its_header_fails(monkeypatch, tmp_path):
    say("header: $SIGNOFF_CWIRE that differs from the header's cwire fails")
    signoff_environment(monkeypatch, tmp_path, cwire="1.725e-16")
    with pytest.raises(spice.SimulationError, match="cwire"):
        spice.deck_header(2)


@pytest.mark.parametrize("lines", ["", ".param cwire=1.5e-16\n.param cwire=1.5e-16\n"])
def test_header_without_one_cwire_fails(monkeypatch, tmp_path, lines):
    say("header: a corner's header with no cwire, or two, fails")
    header = signoff_environment(monkeypatch, tmp_path)
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n" + lines)
    with pytest.raises(spice.SimulationError, match="defines cwire"):
        spice.deck_header(2)


# Entry points

def test_wires_argument_is_required_and_positive():
    say("argument: --wires is required, a positive number")
    import argparse

    parser = argparse.ArgumentParser()
    spice.add_wires_argument(parser)
    assert parser.parse_args(["--wires", "2"]).wires == 2.0
    for bad in ([], ["--wires", "0"], ["--wires", "-1"], ["--wires", "two"], ["--wires", "nan"]):
        with pytest.raises(SystemExit):
            parser.parse_args(bad)


@pytest.mark.parametrize("script", ["blocks", "loop", "dco", "buffers", "detector", "dividers", "settle",
                                    "transistor_run", "tables", "spice"])
def test_every_entry_point_requires_wires(script):
    say(f"argument: bench/{script}.py refuses to start without --wires")
    extra = ["bench/decks/dco_frequency.sp"] if script == "spice" else []
    done = subprocess.run([sys.executable, f"bench/{script}.py", *extra], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 2
    assert "--wires" in done.stderr


# Benches' headers

def stand_in_at(path, expected):
    text = Path(path).read_text()
    assert "* Layout stand-in" in text
    assert last_cwire(text) == pytest.approx(expected, rel=1e-9)
    return text


def test_block_benches_write_the_stand_in(tmp_path):
    say("benches: detector, dividers, buffers and transistor run headers carry wires 2 at ss_hot")
    import buffers
    import detector
    import dividers
    import transistor_run

    assert detector.prepare(tmp_path / "detector", "ss_hot", 2) == pytest.approx(0.665)
    stand_in_at(tmp_path / "detector" / "header.spice", 3.45e-16)
    dividers.prepare(tmp_path / "dividers", "ss_hot", 2)
    stand_in_at(tmp_path / "dividers" / "header.spice", 3.45e-16)
    assert buffers.prepare(tmp_path / "buffers", "ss_hot", 2) == pytest.approx(0.665)
    stand_in_at(tmp_path / "buffers" / "header.spice", 3.45e-16)
    vdd, step = transistor_run.prepare(tmp_path / "transistor", "ff_cold", 2)
    assert vdd == pytest.approx(0.735) and step == transistor_run.FAST_PROCESS_STEP_PS
    stand_in_at(tmp_path / "transistor" / "header.spice", 2.55e-16)


def test_dco_headers_carry_the_temperature_and_wires():
    say("benches: the DCO header at a named end of the range keeps the stand-in")
    import dco

    text = dco.header_text("tt", -40.0, 2)
    assert ".temp -40.0" in text
    assert last_cwire(text) == pytest.approx(3.0e-16, rel=1e-9)


def test_settling_run_writes_the_stand_in(tmp_path, monkeypatch):
    say("benches: the settling run's header carries wires 2, checked before its logic is built")
    import settle

    class Stop(Exception):
        pass

    def build(folder, config):
        raise Stop

    monkeypatch.setattr(settle.cosim_build, "build", build)
    setup = settle.Setup(oscillator=settle.stand_in_oscillator(16), fine_preset=16)
    with pytest.raises(Stop):
        settle.run(setup, tmp_path, spice.corners()["ss_hot"], wires=2)
    stand_in_at(tmp_path / "header.spice", 3.45e-16)


def test_table_header_carries_wires(tmp_path, monkeypatch):
    say("benches: the tables' header carries the wires they are given")
    import tables

    monkeypatch.setattr(tables, "RUNS", tmp_path)
    monkeypatch.setattr(tables.spice, "run", lambda *args, **kwargs: "")
    with pytest.raises(tables.TableError, match="no raw file"):
        tables.simulate("inverter", "tt", 1)
    stand_in_at(tmp_path / "tt" / "inverter" / "header.spice", 1.5e-16)


# ngspice

RC_DECK = """RC check of the wire load
.include header.spice
.subckt wire_load a
Cwire a 0 {cwire}
.ends
Vsource source 0 pwl(0 0 1p {vdd})
Rsource source node 1meg
Xload node wire_load
.tran 1p 1.5n
.meas tran tau when v(node)={0.632121*vdd}
.end
"""


@pytest.mark.parametrize("wires, tau_ps", [(1, 150.0), (2, 300.0)])
def test_netlist_takes_the_redefined_wire_load(tmp_path, wires, tau_ps):
    say(f"ngspice: a subcircuit's {{cwire}} through 1 Mohm at wires {wires} gives a {tau_ps:g} ps time constant")
    spice.write_header(tmp_path, wires, spice.corners()["tt"])
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    values = spice.measures(spice.run(deck, tmp_path))
    assert values["tau"] * 1e12 == pytest.approx(tau_ps, rel=0.01)
