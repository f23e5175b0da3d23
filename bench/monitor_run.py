"""Monitor logic against the model, and a corner's model figures"""

import argparse
import contextlib
import json
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

RUN = ROOT / "build" / "model" / "monitor"
FIGURES_RUN = ROOT / "build" / "model"
FIGURE_LINE = re.compile(r"^\w+ = ")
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


# Corner figures

def stderr_log(message):
    print(message, file=sys.stderr, flush=True)


def ramp_job(corner, n, start_c, end_c, cycles, folder):
    """Run one ramp and replay its record into the RTL, in a worker process."""
    from model.corner import ramp_step

    result, model_cpu = ramp_step(corner, n, start_c, end_c, cycles)
    trace = Trace.of(f"ramp N = {n} {start_c:g} to {end_c:g} C", result.record, quiet_from=result.lock_cycle)
    replay = run([trace], folder, log=lambda message: None)
    if replay.false_alarms != result.alarms:
        raise RuntimeError(f"{trace.name}: the closed loop raised {result.alarms} alarms, the replay "
                           f"{replay.false_alarms}")
    result.record = None
    return result, model_cpu, replay


def short_job(corner, folder):
    """Run the finder, cold starts, bandwidth and monitor cases, and replay the monitor's, in a worker process."""
    from model.corner import short_steps

    lines = []
    log = lines.append
    found = short_steps(corner, log)
    cases = found.pop("cases")
    traces = step_traces(cases) + [Trace.of(f"lock N = {n}", record, quiet_from=locked)
                                   for n, record, locked in found.pop("holds")]
    replay = run(traces, folder, log=log) if traces else None
    found["cpu"]["monitor_rtl"] = replay.cpu_s if replay else 0.0

    # Hold the closed loop's own alarm to the replay's
    for case, traced in zip(cases, replay.traces if replay else []):
        if case.latency != traced.latency:
            raise RuntimeError(f"{traced.name}: the closed loop's alarm came after {case.latency} cycles, the "
                               f"replay's after {traced.latency}")
    found.update(replay=replay, lines=lines)
    return found


def quiet_short_job(corner, folder):
    with contextlib.redirect_stdout(sys.stderr):
        return short_job(corner, folder)


def quiet_ramp_job(corner, n, start_c, end_c, cycles, folder):
    with contextlib.redirect_stdout(sys.stderr):
        return ramp_job(corner, n, start_c, end_c, cycles, folder)


def figures(record, folder=None, processes=2, ramp_cycles=None, log=stderr_log):
    """Return the model's figures of one corner record, printing each step and its CPU time.

    The monitor figures come from replaying the model's records into the
    RTL. The ramps run in `processes` worker processes beside the other steps.
    """
    from concurrent.futures import ProcessPoolExecutor
    from multiprocessing import get_context

    from model.corner import RAMPS, finder_periods, load
    from model.system import RAMP_CYCLES

    wall = time.time()
    corner = load(record)

    # Refuse a record without finder rows before the long steps start
    finder_periods(corner)

    # Set up the run folder
    folder = Path(folder) if folder else FIGURES_RUN / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    cycles = ramp_cycles or RAMP_CYCLES
    log(f"model: corner {corner.name} at {corner.temperature:g} C, tables at "
        f"{', '.join(f'{value:g}' for value in corner.table.temperatures)} C, "
        f"{sum(corner.table.extra)} rows off the grid left out")
    if corner.defaulted:
        log(f"model: the record gives no {', '.join(corner.defaulted)}, so the plant's defaults stand")

    # Start the ramps and the other steps side by side
    with ProcessPoolExecutor(max_workers=max(1, processes), mp_context=get_context("spawn")) as pool:
        short = pool.submit(quiet_short_job, corner, folder / "monitor_steps")
        ramps = [pool.submit(quiet_ramp_job, corner, n, start, end, cycles, folder / f"monitor_ramp_n{n}_{index}")
                 for n in (12, 16) for index, (start, end) in enumerate(RAMPS)]
        found = short.result()
        for line in found["lines"]:
            log(line)
        ramp_results = [job.result() for job in ramps]

    # Report each step
    cpu = dict(found["cpu"])
    log(f"model: finder {found['finder']:.3f} coarse steps ({cpu['finder']:.1f} CPU s)")
    log(f"model: reset to lock {found['lock'][12]} cycles at N = 12, {found['lock'][16]} at N = 16 "
        f"({cpu['lock']:.1f} CPU s)")
    log("model: bandwidth " + ", ".join(f"{value:.2f} MHz at N = {n}" for n, value in sorted(found["bandwidth"].items()))
        + f" ({cpu['bandwidth']:.1f} CPU s)")
    slips = unlocks = ramp_alarms = 0
    cpu["ramp_model"] = cpu["ramp_rtl"] = 0.0
    for result, model_cpu, replay in ramp_results:
        slips += result.slips
        unlocks += result.unlocks
        ramp_alarms += result.alarms
        cpu["ramp_model"] += model_cpu
        cpu["ramp_rtl"] += replay.cpu_s
        locked = ("never locked at its starting temperature, counted as" if result.lock_cycle is None
                  else f"locked at edge {result.lock_cycle},")
        log(f"model: ramp N = {result.n} {result.start_c:g} to {result.end_c:g} C {locked} "
            f"{result.slips} slips, {result.unlocks} losses of lock, coarse "
            f"{result.coarse_span[0]} to {result.coarse_span[1]}, RTL alarms {replay.false_alarms} "
            f"({model_cpu:.1f} CPU s, replay {replay.cpu_s:.1f} CPU s)")
    log(f"model: ramps {slips} slips, {unlocks} losses of lock ({cpu['ramp_model']:.1f} CPU s, replay "
        f"{cpu['ramp_rtl']:.1f} CPU s)")
    replay = found["replay"]
    monitored = found["monitored"] == [12, 16]
    if monitored:
        false_alarms = replay.false_alarms + sum(result[2].false_alarms for result in ramp_results)
        log(f"model: monitor worst {replay.flag_cycles} cycles from a 2% DCO step to the alarm, "
            f"{false_alarms} false alarms ({cpu['monitor_model']:.1f} CPU s, replay {cpu['monitor_rtl']:.1f} CPU s)")
    else:
        log(f"model: monitor figures not measured, since only N = {found['monitored']} locked at the corner's "
            "temperature")
    total = sum(cpu.values())
    log(f"model: {total:.1f} CPU s over every step, {time.time() - wall:.1f} s wall on {processes} processes")

    # Leave out a figure whose run never locked
    # Its row then reads as not measured, which fails it as a miss would.
    bandwidth = found["bandwidth"]
    result = {
        "model_finder_steps": found["finder"],
        "model_lock_cycles": max(found["lock"].values()),
        "model_ramp_slips": slips,
        "model_ramp_unlocks": unlocks,
    }
    if sorted(bandwidth) == [12, 16]:
        result["model_bandwidth_mhz"] = max(bandwidth.values())
    else:
        log("model: model_bandwidth_mhz not measured, since the loop never locked at N = "
            f"{sorted({12, 16} - set(bandwidth))}")
    if monitored:
        result["monitor_flag_cycles"] = replay.flag_cycles
        result["monitor_false_alarms"] = false_alarms
    result["model_lock_n12_cycles"] = found["lock"][12]
    result["model_lock_n16_cycles"] = found["lock"][16]
    for n, value in sorted(bandwidth.items()):
        result[f"model_bandwidth_n{n}_mhz"] = value
    result["model_ramp_alarms"] = ramp_alarms
    result.update({f"model_cpu_{name}_s": value for name, value in cpu.items()})
    for name, value in result.items():
        log(f"{name} = {value:.6g}")
    return result


def main():
    parser = argparse.ArgumentParser(description="Replay the model's monitor cases and ramps into the RTL, or run "
                                                 "every model figure of a corner record")
    parser.add_argument("record", help="corner record (JSON) of the blocks bench")
    parser.add_argument("--figures", action="store_true",
                        help="every model figure, as the blocks bench forms them, on worker processes")
    parser.add_argument("--processes", type=int, default=2, help="worker processes of --figures")
    parser.add_argument("--ramp-cycles", type=int, default=None, help="ramp length in reference cycles")
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()

    # Import by package name so the worker processes find the jobs
    if arguments.figures:
        from bench.monitor_run import figures as corner_figures

        found = corner_figures(arguments.record, folder=arguments.folder, processes=arguments.processes,
                               ramp_cycles=arguments.ramp_cycles,
                               log=lambda message: None if FIGURE_LINE.match(message) else stderr_log(message))
        for name, value in found.items():
            print(f"{name} = {value:.6g}", flush=True)
        return 0

    from model.corner import RAMPS, load
    from model.system import RAMP_CYCLES, monitor_cases, ramp

    corner = load(arguments.record)
    cycles = arguments.ramp_cycles or RAMP_CYCLES
    traces = []
    for n in (12, 16):
        traces += step_traces(monitor_cases(corner.table, corner.delays, n, corner.temperature, log=report))
    for n in (12, 16):
        for start, end in RAMPS:
            result = ramp(corner.table, corner.delays, n, start, end, cycles=cycles)
            report(f"ramp N = {n} {start:g} to {end:g} C: locked at edge {result.lock_cycle}, model alarms "
                   f"{result.alarms}")
            traces.append(Trace.of(f"ramp N = {n} {start:g} to {end:g} C", result.record,
                                   quiet_from=result.lock_cycle))
    result = run(traces, arguments.folder or RUN)
    print(f"monitor_flag_cycles = {result.flag_cycles}")
    print(f"monitor_false_alarms = {result.false_alarms}")
    print(json.dumps({"edges": result.edges, "cpu_s": round(result.cpu_s, 1)}), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
