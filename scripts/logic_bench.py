#!/usr/bin/env python3
"""Sequencer reset test."""

# Compile the sequencer's RTL with benches/logic_bench.sv in Icarus, run it
# and print the bench's figures for sign-off:
#
#   unknown_outputs         outputs that are unknown or floating after the first reset
#   reset_window_failures   failed checks of the windows, released on and near clean edges
#
# The script exits non-zero when a tool is missing, the compile or the run
# fails, a summary line is missing or garbled, or a figure is not zero.

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "benches" / "logic_bench.sv"

FIGURES = ("unknown_outputs", "reset_window_failures")
RESULT = re.compile(r"^logic_bench result (\w+) (\S+)$")
FINISHED = "logic_bench finished"


def parse_results(text):
    """Return {figure: count} from the bench's output, or raise ValueError."""
    results = {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line == FINISHED:
            finished = True
            continue
        match = RESULT.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name not in FIGURES:
            raise ValueError(f"unknown result line: {line}")
        if name in results:
            raise ValueError(f"result {name} printed twice")
        if not value.isdigit():
            raise ValueError(f"result {name} is not a count: {value}")
        results[name] = int(value)
    if not finished:
        raise ValueError("the bench did not finish")
    missing = [name for name in FIGURES if name not in results]
    if missing:
        raise ValueError("missing results: " + ", ".join(missing))
    return results


def run(rtl, folder):
    """Compile and run the bench, return its output, or raise RuntimeError."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "logic_bench.vvp"
    print(f"logic_bench: compiling {rtl} with {BENCH.name}", flush=True)
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "logic_bench", "-o", str(compiled), str(rtl), str(BENCH)],
        capture_output=True, text=True)
    if compile_run.stdout or compile_run.stderr:
        print(compile_run.stdout + compile_run.stderr, end="", flush=True)
    if compile_run.returncode != 0:
        raise RuntimeError(f"iverilog exited with {compile_run.returncode}")
    print("logic_bench: running in vvp", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(compiled)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line)
    if process.returncode != 0:
        raise RuntimeError(f"vvp exited with {process.returncode}")
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="sequencer source to test")
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")),
                        help="folder for the compiled bench")
    arguments = parser.parse_args()
    try:
        results = parse_results(run(arguments.rtl, arguments.folder))
    except (RuntimeError, ValueError) as error:
        print(f"logic_bench: {error}", flush=True)
        return 1
    for name in FIGURES:
        print(f"{name} = {results[name]}")
    if any(results.values()):
        print("logic_bench: a check failed", flush=True)
        return 1
    print("logic_bench: every check passed", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
