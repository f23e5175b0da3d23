"""Monitor logic against the model"""

import argparse
import json
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

RUN = ROOT / "build" / "model" / "monitor"
TEST_DIR = ROOT / "tests" / "cocotb"
SOURCES = (ROOT / "rtl" / "timbre_counter.sv", ROOT / "rtl" / "timbre_monitor.sv",
           TEST_DIR / "monitor_harness.sv")
TOPLEVEL = "monitor_harness"
TEST_MODULE = "monitor_replay"
DEPTH = 1 << 21

# Reset cycles between two records in one replay
GAP_CYCLES = 2


class MonitorRunError(RuntimeError):
    pass


def report(message):
    print(f"monitor_run: {message}", file=sys.stderr, flush=True)


@dataclass(frozen=True)
class Trace:
    """One record's edges for the replay.

    onset is the edge of a frequency step, None for a record without one.
    quiet_from is the edge from which an alarm counts as false (the first
    lock), up to the onset where there is one.
    """

    name: str
    gray: np.ndarray
    drive: np.ndarray
    alarm: np.ndarray
    window: np.ndarray
    threshold: int
    onset: int = None
    quiet_from: int = None

    @classmethod
    def of(cls, name, record, onset=None, quiet_from=None):
        return cls(name=name, gray=np.asarray(record.gray, dtype=np.int64),
                   drive=np.asarray(record.drive, dtype=np.int64), alarm=np.asarray(record.alarm, dtype=np.int64),
                   window=np.asarray(record.window, dtype=np.int64), threshold=int(record.threshold),
                   onset=onset, quiet_from=quiet_from)

    def __post_init__(self):
        size = self.gray.size
        if size == 0 or any(array.size != size for array in (self.drive, self.alarm, self.window)):
            raise MonitorRunError(f"{self.name}: the record's arrays are empty or of unequal length")
        if np.any((self.gray < 0) | (self.gray > 15)) or np.any((self.drive < 0) | (self.drive > 127)):
            raise MonitorRunError(f"{self.name}: a Gray code or control word is out of range")
        for edge, label in ((self.onset, "onset"), (self.quiet_from, "first lock")):
            if edge is not None and not 0 <= edge < size:
                raise MonitorRunError(f"{self.name}: {label} at edge {edge} lies outside its {size} edges")


@dataclass(frozen=True)
class TraceResult:
    """Replay of one trace: latency is None when the alarm never rose after the onset."""

    name: str
    edges: int
    latency: int
    false_alarms: int
    observed: int

    @property
    def flag_cycles(self):
        return self.observed if self.latency is None else self.latency


@dataclass(frozen=True)
class MonitorResult:
    flag_cycles: int
    false_alarms: int
    edges: int
    cpu_s: float
    traces: tuple


def cpu_seconds():
    """Return this process's CPU time and that of its finished children."""
    times = os.times()
    return time.process_time() + times.children_user + times.children_system


def stimulus(traces):
    """Return the words, expected alarms and windows of the traces, with a reset gap before each."""
    words, alarms, windows, starts = [], [], [], []
    for trace in traces:
        zeros = np.zeros(GAP_CYCLES, dtype=np.int64)
        words += [zeros, trace.gray | trace.drive << 4]
        alarms += [zeros, trace.alarm]
        windows += [zeros, trace.window]
        starts.append(sum(part.size for part in words) - trace.gray.size)
    return np.concatenate(words), np.concatenate(alarms), np.concatenate(windows), starts


def simulate(traces, folder):
    """Replay the traces in one Icarus run and return the RTL's alarm at every edge."""
    from cocotb_tools.runner import get_results, get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    thresholds = {trace.threshold for trace in traces}
    if len(thresholds) != 1:
        raise MonitorRunError(f"the traces of one replay need one threshold, not {sorted(thresholds)}")
    words, alarm, window, starts = stimulus(traces)
    if words.size > DEPTH:
        raise MonitorRunError(f"{words.size} edges exceed the harness's {DEPTH}")
    for source in SOURCES:
        if not source.is_file():
            raise MonitorRunError(f"no {source.relative_to(ROOT)}")

    # Write the stimulus and the model's outputs
    stimulus_path = folder / "stimulus.hex"
    trace_path = folder / "trace.hex"
    expected_path = folder / "expected.npz"
    stimulus_path.write_text("\n".join(f"{word:03x}" for word in words.tolist()) + "\n")
    np.savez(expected_path, alarm=alarm, window=window)
    trace_path.unlink(missing_ok=True)

    # Build and run under cocotb
    # The runner exits the process when a test fails under pytest, so its exit is caught here.
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[str(source) for source in SOURCES], hdl_toplevel=TOPLEVEL,
                     build_dir=folder / "build", timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                     log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise MonitorRunError(f"the harness did not build ({error!r}), see {folder / 'build.log'}") from None
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, test_dir=TEST_DIR, build_dir=folder / "build",
                    results_xml=str(results),
                    plusargs=[f"+stimulus={stimulus_path}", f"+trace={trace_path}", f"+cycles={words.size}",
                              f"+threshold={thresholds.pop()}"],
                    extra_env={"MONITOR_EXPECTED": str(expected_path), "MONITOR_TRACE": str(trace_path)},
                    log_file=folder / "sim.log", seed=1)
    except SystemExit:
        pass
    try:
        tests, failed = get_results(results)
    except (RuntimeError, OSError) as error:
        raise MonitorRunError(f"the replay left no results ({error}), see {folder / 'sim.log'}") from None
    if tests != 1 or failed:
        log = (folder / "sim.log").read_text(errors="replace").splitlines() if (folder / "sim.log").is_file() else []
        errors = [line.strip() for line in log if line.strip().startswith(("AssertionError:", "Error", "SimTimeout"))]
        detail = errors[-1] if errors else "see the log"
        raise MonitorRunError(f"the replay failed ({failed} of {tests} tests): {detail.strip()} "
                              f"({folder / 'sim.log'})")

    # Read back the RTL's alarm
    text = [line.strip() for line in trace_path.read_text().splitlines() if line.strip()]
    rtl = np.array([int(line, 16) for line in text if not line.startswith("//")], dtype=np.int64)
    if rtl.size != words.size:
        raise MonitorRunError(f"the RTL trace has {rtl.size} words for {words.size} edges")
    rtl_alarm = rtl >> 11 & 1
    return [rtl_alarm[start:start + trace.gray.size] for start, trace in zip(starts, traces)]


def judge(trace, rtl_alarm):
    """Return the latency after the onset and the false alarms of one trace's RTL alarm."""
    rises = np.flatnonzero(np.diff(np.concatenate(([0], rtl_alarm))) > 0)
    end = trace.onset if trace.onset is not None else rtl_alarm.size
    quiet = 0 if trace.quiet_from is None else int(np.count_nonzero((rises >= trace.quiet_from) & (rises < end)))
    latency = None
    if trace.onset is not None:
        raised = np.flatnonzero(rtl_alarm[trace.onset:])
        latency = int(raised[0]) if raised.size else None
    return latency, quiet


def run(traces, folder=RUN, log=report):
    """Replay the traces into timbre_counter and timbre_monitor and return the monitor's figures.

    Every edge's alarm and window count must match the closed loop's model,
    or the run raises MonitorRunError.

    flag_cycles is the worst latency over the traces with an onset; a trace
    whose alarm never rises gives the edges it ran after its onset, which
    exceeds any latency it could have shown.
    """
    traces = list(traces)
    if not traces:
        raise MonitorRunError("no traces to replay")
    started = cpu_seconds()
    log(f"replaying {len(traces)} records, {sum(trace.gray.size for trace in traces)} edges, in Icarus")
    rtl_alarms = simulate(traces, folder)

    results = []
    for trace, rtl_alarm in zip(traces, rtl_alarms):
        latency, quiet = judge(trace, rtl_alarm)
        observed = None if trace.onset is None else trace.gray.size - trace.onset
        if trace.onset is not None and latency is None:
            log(f"{trace.name}: no alarm in the {observed} edges after the onset")
        results.append(TraceResult(name=trace.name, edges=trace.gray.size, latency=latency,
                                   false_alarms=quiet, observed=observed))
    stepped = [result.flag_cycles for result in results if result.observed is not None]
    flag_cycles = max(stepped) if stepped else None
    false_alarms = sum(result.false_alarms for result in results)
    cpu = cpu_seconds() - started
    log(f"RTL matches the model at every edge; worst latency {flag_cycles}, false alarms {false_alarms}, "
        f"{cpu:.1f} CPU s")
    return MonitorResult(flag_cycles=flag_cycles, false_alarms=false_alarms,
                         edges=sum(result.edges for result in results), cpu_s=cpu, traces=tuple(results))


def step_traces(cases):
    """Return a trace of each monitor case of model.system.monitor_cases."""
    traces = []
    for case in cases:
        quiet_from = case.record.first_lock()
        traces.append(Trace.of(f"N = {case.n}, DCO {case.fraction:+.0%} at edge {case.onset}", case.record,
                               onset=case.onset, quiet_from=quiet_from))
    return traces


def main():
    parser = argparse.ArgumentParser(description="Replay the model's monitor cases and ramps into the RTL")
    parser.add_argument("record", help="corner record (JSON) of the blocks bench")
    parser.add_argument("--ramp-cycles", type=int, default=None, help="ramp length in reference cycles")
    parser.add_argument("--folder", default=str(RUN))
    arguments = parser.parse_args()

    from model.corner import load
    from model.system import RAMP_CYCLES, monitor_cases, ramp

    corner = load(arguments.record)
    cycles = arguments.ramp_cycles or RAMP_CYCLES
    traces = []
    for n in (12, 16):
        traces += step_traces(monitor_cases(corner.table, corner.delays, n, corner.temperature, log=report))
    for n in (12, 16):
        for start, end in ((-40.0, 125.0), (125.0, -40.0)):
            result = ramp(corner.table, corner.delays, n, start, end, cycles=cycles)
            report(f"ramp N = {n} {start:g} to {end:g} C: locked at edge {result.lock_cycle}, model alarms "
                   f"{result.alarms}")
            traces.append(Trace.of(f"ramp N = {n} {start:g} to {end:g} C", result.record,
                                   quiet_from=result.lock_cycle))
    result = run(traces, arguments.folder)
    print(f"monitor_flag_cycles = {result.flag_cycles}")
    print(f"monitor_false_alarms = {result.false_alarms}")
    print(json.dumps({"edges": result.edges, "cpu_s": round(result.cpu_s, 1)}), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
