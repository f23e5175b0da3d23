"""Flow bench"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
for folder in (ROOT, FLOW, ROOT / "tests" / "cocotb"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from bench.spice import cpu_seconds  # noqa: E402

TOP = "timbre_ctrl"
CORNERS = ("slow", "fast")
TOOLS = ("openroad", "yosys", "klayout", "iverilog", "vvp")
ACTIVITY_CYCLES = 1024
SEED = 1
INPUT_PORTS = ("early",)
PRESCALER_NET = "prescaler"

# Periods in lock at N = 16 with the PLL at 4 GHz, in ps
REFERENCE_PS = 4000.0
PRESCALER_PS = 1000.0

# Gray count bits: at N = 16 the prescaler moves g four steps a reference
# cycle, one bit a step, so each bit toggles once a cycle on average. The
# simulation samples g once a cycle and would miss those toggles.
GRAY_ACTIVITY = {f"g[{bit}]": (1.0, 0.5) for bit in range(4)}

# Figures of timing.tcl, and which way each gets worse
TIMING = ("setup_slack_ps", "hold_slack_ps", "flow_cells", "core_area_um2", "prescaler_setup_slack_ps",
          "prescaler_hold_slack_ps", "crossing_slack_ps", "prescaler_to_f_ps", "early_to_p_ps",
          "early_to_p_slack_ps", "other_crossings", "timing_done")
SLACKS = ("setup_slack", "hold_slack", "prescaler_setup_slack", "prescaler_hold_slack", "crossing_slack",
          "early_to_p_slack")
DELAYS = ("early_to_p", "prescaler_to_f")

FIGURE = re.compile(r"^figure: (\w+) = (\S+)\s*$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
REGISTER = re.compile(r"^\s*DFF\w*ASAP7\w*\s+\\(\S+?)\$_[A-Z0-9]+(?:_[A-Z0-9]+)*_\s", re.MULTILINE)
CLOCKED = re.compile(r"^\s*DFF\w*ASAP7\w*\s+\\(\S+?)\$_[A-Z0-9]+(?:_[A-Z0-9]+)*_\s*\((?:(?!\);).)*?"
                     r"\.CLK\(\s*([^)\s]+)\s*\)", re.MULTILINE | re.DOTALL)


class BenchError(RuntimeError):
    pass


def report(message):
    print(message, file=sys.stderr, flush=True)


def run_folder():
    """Return the bench's folder: signoff's own when it runs the bench, build/flow otherwise."""
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "flow" if folder else ROOT / "build" / "flow"


def synth_cells(text):
    """Return the cell count of the top module in Yosys's synth_stat.txt."""
    section = text.split(f"=== {TOP} ===", 1)
    if len(section) != 2:
        raise BenchError(f"the synthesis report has no section for {TOP}")
    counts = re.findall(r"^\s*(\d+)\s+[\d.]+\s+cells\s*$", section[1], re.MULTILINE)
    if not counts:
        raise BenchError("the synthesis report gives no cell count")
    return int(counts[0])


def route_violations(text):
    """Return the detailed router's last violation count from its log."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise BenchError("the detailed route log gives no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise BenchError("the detailed route log does not say that routing completed")
    return int(counts[-1])


def figures(text, names):
    """Return {name: float} of the 'figure: NAME = VALUE' lines of a report, each name once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"the report gives {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise BenchError(f"the report gives {name} = {value}, not a number")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the report gives no {', '.join(missing)}")
    return {name: found[name] for name in names}


def worse(slow, fast):
    """Return the worse (lower) of two slacks."""
    return min(slow, fast)


def register_names(netlist):
    """Return the RTL names of the registers in a Yosys netlist, such as filter.integrator[3]."""
    names = REGISTER.findall(netlist)
    if not names:
        raise BenchError("the netlist names no register")
    if len(set(names)) != len(names):
        raise BenchError("the netlist names a register twice")
    return names


def prescaler_registers(netlist):
    """Return the RTL names of the registers that the prescaler port clocks in a Yosys netlist."""
    names = [name for name, clock in CLOCKED.findall(netlist) if clock == PRESCALER_NET]
    if not names:
        raise BenchError(f"the netlist names no register clocked by {PRESCALER_NET}")
    return names


def activity_tcl(record, registers, prescaler=()):
    """Return the Tcl that flow/power.tcl sources: transitions per ps and duty of each register and input.

    Registers and early come from the record, the Gray count bits from GRAY_ACTIVITY. A register
    in prescaler was sampled on each prescaler edge and toggles at most once a prescaler period
    (PRESCALER_PS); the others once a reference period (REFERENCE_PS).

    Fails when the record misses a register or an input, or counts no cycle or no prescaler edge.
    """
    cycles = record.get("cycles", 0)
    if cycles < 2:
        raise BenchError(f"the activity record holds {cycles} cycles")
    edges = record.get("prescaler_edges", 0)
    if prescaler and edges < 2:
        raise BenchError(f"the activity record holds {edges} prescaler edges")
    transitions, high = record.get("transitions", {}), record.get("high", {})

    def entry(name):
        if name not in transitions or name not in high:
            raise BenchError(f"the activity record has no {name}")
        samples, period = (edges, PRESCALER_PS) if name in prescaler else (cycles, REFERENCE_PS)
        return f"{{{name}}} {{{transitions[name] / (samples - 1) / period:.6e} {high[name] / samples:.5f}}}"

    lines = ["# Activity in lock at N = 16 in transitions per ps, written by bench/flow.py",
             "set register_activity {"]
    lines += [f"    {entry(name)}" for name in registers]
    lines += ["}", "set input_activity {"]
    lines += [f"    {entry(name)}" for name in INPUT_PORTS]
    lines += [f"    {{{name}}} {{{activity / REFERENCE_PS:.6e} {duty:.5f}}}"
              for name, (activity, duty) in GRAY_ACTIVITY.items()]
    lines += ["}"]
    return "\n".join(lines) + "\n"


def corner_figures(timing):
    """Return the worse of the slow and fast corners for each slack and delay, in ns and ps.

    Fails when a corner finds a path between the two clocks that the crossing's constraints leave
    to the clocks' edges.
    """
    for corner, values in timing.items():
        if values["other_crossings"]:
            raise BenchError(f"the {corner} corner finds {values['other_crossings']:.0f} paths between the "
                             "reference and prescaler clocks that no constraint of the crossing covers")
    slow, fast = timing["slow"], timing["fast"]
    worst = {f"{name}_ns": worse(slow[f"{name}_ps"], fast[f"{name}_ps"]) / 1e3 for name in SLACKS}
    worst.update({f"{name}_ps": max(slow[f"{name}_ps"], fast[f"{name}_ps"]) for name in DELAYS})
    return worst


def total_power_mw(text):
    """Return the total power in mW from report_power's JSON."""
    try:
        total = float(json.loads(text)["Total"]["total"])
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"can't read the total power from report_power's JSON ({error})") from None
    if not math.isfinite(total) or total <= 0:
        raise BenchError(f"report_power gives a total power of {total} W")
    return total * 1e3


def results_folder(work):
    return work / "results" / "asap7" / TOP / "base"


def run_flow(work, log, *arguments, env=None):
    """Run flow/run.sh in the work folder, its output to the log, and report the flow's stages."""
    command = [str(FLOW / "run.sh"), str(work), *arguments]
    with open(log, "a") as stream:
        stream.write(f"$ {' '.join(command)}\n")
        stream.flush()
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env={**os.environ, **(env or {})}, cwd=ROOT)
        output = []
        for line in process.stdout:
            stream.write(line)
            output.append(line)
            if line.startswith("Running ") and ", stage " in line:
                report(f"flow: {line.strip()}")
        process.wait()
    if process.returncode != 0:
        raise BenchError(f"flow/run.sh {' '.join(arguments)} exited with {process.returncode}; see {log}")
    return "".join(output)


def run_script(work, log, script, name, env):
    """Run an OpenROAD script in the flow's environment and return its output."""
    return run_flow(work, log, "run", f"RUN_SCRIPT={script}", f"RUN_LOG_NAME_STEM={name}", env=env)


def simulate_activity(work, registers, prescaler):
    """Run the logic to lock at N = 16 in Icarus and return the activity record."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"can't load cocotb ({error})") from None
    folder = work / "activity"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "registers.txt").write_text("\n".join(registers) + "\n")
    (folder / "prescaler_registers.txt").write_text("\n".join(prescaler) + "\n")
    record = folder / "activity.json"
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ps", "1ps"),
                     always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the activity build failed ({error})") from None
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        runner.test(test_module="activity", hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                    results_xml=str(folder / "results.xml"), seed=SEED,
                    extra_env={"TIMBRE_REGISTERS": str(folder / "registers.txt"),
                               "TIMBRE_PRESCALER_REGISTERS": str(folder / "prescaler_registers.txt"),
                               "TIMBRE_ACTIVITY": str(record), "TIMBRE_CYCLES": str(ACTIVITY_CYCLES)})
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the activity simulation failed ({error})") from None
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)
    results = (folder / "results.xml").read_text() if (folder / "results.xml").is_file() else ""
    if "<testcase" not in results or "<failure" in results or "<error" in results:
        raise BenchError(f"the activity simulation did not pass; see {folder / 'results.xml'}")
    if not record.is_file():
        raise BenchError("the activity simulation wrote no record")
    return json.loads(record.read_text())


def measure(work):
    """Run the flow and return the bench's figures, cpu_s aside."""
    log = work / "flow.log"
    results = results_folder(work)
    reports = work / "reports" / "asap7" / TOP / "base"
    logs = work / "logs" / "asap7" / TOP / "base"

    # Synthesise and count cells
    started = time.monotonic()
    run_flow(work, log, "synth")
    cells = synth_cells((reports / "synth_stat.txt").read_text())
    netlist = (results / "1_2_yosys.v").read_text()
    registers = register_names(netlist)
    prescaler = prescaler_registers(netlist)
    report(f"flow: {cells} cells after synthesis, {len(registers)} registers, {len(prescaler)} of them on the "
           f"prescaler clock, {time.monotonic() - started:.0f} s")

    # Place, route and finish
    run_flow(work, log, "finish")
    report(f"flow: finished in {time.monotonic() - started:.0f} s")
    violations = route_violations((logs / "5_2_route.log").read_text())

    # Read the timing of each corner
    timing = {}
    for corner in CORNERS:
        output = run_script(work, log, FLOW / "timing.tcl", f"timbre_timing_{corner}", {"TIMBRE_CORNER": corner})
        timing[corner] = values = figures(output, TIMING)
        report(f"flow: {corner} corner setup slack {values['setup_slack_ps']:.1f} ps, "
               f"hold slack {values['hold_slack_ps']:.1f} ps")
        report(f"flow: {corner} corner prescaler domain setup slack {values['prescaler_setup_slack_ps']:.1f} ps, "
               f"hold slack {values['prescaler_hold_slack_ps']:.1f} ps, crossing slack "
               f"{values['crossing_slack_ps']:.1f} ps, early to p {values['early_to_p_ps']:.1f} ps, "
               f"prescaler to f {values['prescaler_to_f_ps']:.1f} ps")
    worst = corner_figures(timing)

    # Record the activity in lock and read the power
    report(f"flow: simulating lock at N = 16 for register activity over {ACTIVITY_CYCLES} cycles")
    record = simulate_activity(work, registers, prescaler)
    activity = work / "activity" / "activity.tcl"
    activity.write_text(activity_tcl(record, registers, prescaler))
    power_json = work / "activity" / "power.json"
    output = run_script(work, log, FLOW / "power.tcl", "timbre_power",
                        {"TIMBRE_ACTIVITY_TCL": str(activity), "TIMBRE_POWER_JSON": str(power_json)})
    matched = figures(output, ("registers_matched", "registers_unmatched", "power_done"))
    if matched["registers_unmatched"] or matched["registers_matched"] != len(registers):
        raise BenchError(f"{matched['registers_unmatched']:.0f} registers of the routed design have no activity, "
                         f"{matched['registers_matched']:.0f} of {len(registers)} have")
    power = total_power_mw(power_json.read_text())

    corners = {f"{name[:-3]}_{corner}_ns": timing[corner][name] / 1e3
               for name in (f"{slack}_ps" for slack in SLACKS[2:]) for corner in CORNERS}
    corners.update({f"{name}_{corner}_ps": timing[corner][f"{name}_ps"] for name in DELAYS for corner in CORNERS})
    return {
        **worst,
        **corners,
        "route_violations": violations,
        "flow_cells": int(timing["slow"]["flow_cells"]),
        "core_area_um2": timing["slow"]["core_area_um2"],
        "logic_power_mw": power,
    }


def main():
    started = time.monotonic()
    work = run_folder()
    try:
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        if not (Path(os.environ.get("FLOW_HOME", "")) / "Makefile").is_file():
            raise BenchError("FLOW_HOME names no flow Makefile")

        # Start from an empty folder, so that make runs every step
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        report(f"flow: running in {work}")
        values = measure(work)
    except (BenchError, OSError) as error:
        report(f"flow: can't run: {error}")
        return 1

    values["cpu_s"] = cpu_seconds()
    report(f"flow: done in {time.monotonic() - started:.0f} s of wall time")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    for name in SLACKS[2:]:
        for suffix in ("slow_ns", "fast_ns", "ns"):
            print(f"{name}_{suffix} = {values[f'{name}_{suffix}']:.4f}")
    for name in DELAYS:
        for suffix in ("slow_ps", "fast_ps", "ps"):
            print(f"{name}_{suffix} = {values[f'{name}_{suffix}']:.2f}")
    print(f"route_violations = {values['route_violations']}")
    print(f"flow_cells = {values['flow_cells']}")
    print(f"core_area_um2 = {values['core_area_um2']:.2f}")
    print(f"logic_power_mw = {values['logic_power_mw']:.4f}")
    print(f"cpu_s = {values['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
