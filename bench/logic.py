"""Logic bench

Builds timbre_ctrl from every file in rtl/ for Icarus, runs the cocotb cases
of tests/cocotb/logic_cases.py in one simulation, each a closed loop with the
model's plant on the typical record, and prints "failures = N",
"cases = M" and "cpu_s = S" as its last three lines. cases counts the cases
that ran and failures those that failed; each failed case goes to stderr
with its reason. cpu_s is the CPU time of the bench and its finished
children, the Icarus build and simulation with cocotb among them. The
bench exits non-zero when it can't run: a missing tool, a build error, a
crash of the simulator, or a case that never reported.
"""

import json
import os
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_FOLDER = ROOT / "tests" / "cocotb"
for folder in (ROOT, CASES_FOLDER):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from bench.spice import cpu_seconds  # noqa: E402

TOP = "timbre_ctrl"
MODULE = "logic_cases"
SEED = 1
TOOLS = ("iverilog", "vvp")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Outcome:
    name: str
    passed: bool
    reason: str


def report(message):
    print(message, file=sys.stderr, flush=True)


def run_folder():
    """Return the bench's folder: signoff's own when it runs the bench, build/logic otherwise."""
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "logic" if folder else ROOT / "build" / "logic"


def parse_results(text, expected):
    """Return one Outcome a case from cocotb's results XML, in the order of `expected`.

    Fails on XML it can't read, a case missing, skipped or reported twice,
    and a case that the module does not list.
    """
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"the results file is not XML ({error})") from None
    found = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError("the results file has a case with no name")
        if name in found:
            raise BenchError(f"case {name} is reported twice")
        if name not in expected:
            raise BenchError(f"case {name} is not one of the bench's cases")
        if case.find("skipped") is not None:
            raise BenchError(f"case {name} was skipped")
        failures = case.findall("failure") + case.findall("error")
        reasons = []
        for failure in failures:
            kind = failure.get("type") or "failure"
            message = (failure.get("message") or failure.text or "no message").strip()
            reasons.append(message if kind == "CaseFailure" else f"{kind}: {message}; the case could not finish")
        found[name] = Outcome(name, not failures, "; ".join(reasons))
    missing = [name for name in expected if name not in found]
    if missing:
        raise BenchError(f"no result for case{'s' if len(missing) > 1 else ''} {', '.join(missing)}, so the "
                         "simulation stopped early")
    return [found[name] for name in expected]


def figures(outcomes):
    """Return (failures, cases) of the cases that ran."""
    if not outcomes:
        raise BenchError("no case ran")
    return sum(not outcome.passed for outcome in outcomes), len(outcomes)


def simulate(folder):
    """Build timbre_ctrl, run every case and return their outcomes."""
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
        from logic_cases import CASES
    except ImportError as error:
        raise BenchError(f"can't load cocotb or the cases ({error})") from None
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("rtl/ holds no SystemVerilog")

    # Build
    folder.mkdir(parents=True, exist_ok=True)
    build = folder / "sim_build"
    runner = get_runner("icarus")
    report(f"logic: building {TOP} from {len(sources)} files in rtl/")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"), always=True,
                     log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        log = (folder / "build.log").read_text(errors="replace") if (folder / "build.log").is_file() else ""
        raise BenchError(f"the build failed ({error})\n{log}") from None

    # Name the plant's tables
    try:
        from logic_cases import RECORD, corner
        record = corner()
    except Exception as error:
        raise BenchError(f"can't read the plant's record ({error})") from None
    report(f"logic: plant on {RECORD.relative_to(ROOT)}, corner {record.name}: "
           f"{json.loads(RECORD.read_text()).get('source', 'no source given')}")

    # Run every case in one simulation, its output on stderr
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    report(f"logic: running {len(CASES)} cases in Icarus, seed {SEED}")
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                    results_xml=str(results), seed=SEED)
    except SystemExit as error:
        raise BenchError(f"the simulator exited with {error.code}") from None
    except RuntimeError as error:
        raise BenchError(f"the simulation failed ({error})") from None
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)
    if not results.is_file():
        raise BenchError("the simulation wrote no results file")
    return parse_results(results.read_text(), CASES)


def main():
    started = time.monotonic()
    try:
        outcomes = simulate(run_folder())
        failures, cases = figures(outcomes)
    except BenchError as error:
        report(f"logic: can't run: {error}")
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1

    for outcome in outcomes:
        report(f"logic: {outcome.name} {'passed' if outcome.passed else 'FAILED'}")
    for outcome in outcomes:
        if not outcome.passed:
            report(f"logic: case {outcome.name} failed: {outcome.reason}")
    report(f"logic: {cases} cases in {time.monotonic() - started:.0f} s")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
