"""Logic tools for the tests"""

import shutil
import subprocess
from pathlib import Path

import pytest


def tool(name):
    """Return a tool's path, failing the test when it is missing."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so this check can't run")
    return path


def compile_testbench(sources, image):
    """Compile sources into an Icarus image, failing on any error."""
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed: {done.stdout}{done.stderr}")
    return image


class StimulusRunner:
    """Run compiled testbenches on stimulus lines, a numbered pair of files a run.

    Each testbench reads +stimulus and writes +results, and the runner returns
    the results' text.
    """

    def __init__(self, folder):
        self.folder = Path(folder)
        self.count = 0

    def __call__(self, image, lines, what):
        self.count += 1
        stimulus = self.folder / f"stimulus_{self.count}.txt"
        results = self.folder / f"results_{self.count}.txt"
        stimulus.write_text("".join(line + "\n" for line in lines))
        print(f"simulating {len(lines)} {what}")
        done = subprocess.run([tool("vvp"), "-n", str(image), f"+stimulus={stimulus}", f"+results={results}"],
                              capture_output=True, text=True)
        if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
            raise RuntimeError(f"vvp failed: {done.stdout}{done.stderr}")
        return results.read_text()


def lint(sources, top):
    """Run verilator -Wall on sources with a top module."""
    return subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top, *map(str, sources)],
                          capture_output=True, text=True)


def synthesise(sources, top, folder, checks=""):
    """Run yosys read_slang, synth and check -assert, then any further checks."""
    script = f"read_slang {' '.join(map(str, sources))}; synth -top {top}; check -assert{checks}"
    return subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, cwd=folder)
