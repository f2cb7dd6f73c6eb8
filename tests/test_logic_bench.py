"""Sequencer reset test and its parser."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402

SCRIPT = ROOT / "scripts" / "logic_bench.py"
RTL = ROOT / "rtl" / "sequencer.sv"

GOOD_OUTPUT = """logic_bench: 14 cases run
logic_bench result unknown_outputs 0
logic_bench result reset_window_failures 0
logic_bench finished
"""


def run_bench(rtl, folder, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), "--rtl", str(rtl), "--folder", str(folder)],
                          capture_output=True, text=True, env=env)


def figures(output):
    """Return the 'name = value' figures that the script printed."""
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            found[name.strip()] = int(value)
    return found


def mutant(tmp_path, old, new):
    """Write a copy of the RTL with one change, which must apply."""
    source = RTL.read_text()
    assert old in source, f"the RTL no longer holds {old!r}"
    path = tmp_path / "sequencer.sv"
    path.write_text(source.replace(old, new, 1))
    return path


# Parser

def test_parser_reads_counts():
    text = GOOD_OUTPUT.replace("unknown_outputs 0", "unknown_outputs 2").replace("failures 0", "failures 17")
    assert logic_bench.parse_results(text) == {"unknown_outputs": 2, "reset_window_failures": 17}


def test_parser_refuses_an_unfinished_run():
    with pytest.raises(ValueError, match="did not finish"):
        logic_bench.parse_results(GOOD_OUTPUT.replace("logic_bench finished\n", ""))


def test_parser_refuses_a_missing_figure():
    text = "\n".join(line for line in GOOD_OUTPUT.splitlines() if "unknown_outputs" not in line)
    with pytest.raises(ValueError, match="missing results: unknown_outputs"):
        logic_bench.parse_results(text)


def test_parser_refuses_a_garbled_count():
    with pytest.raises(ValueError, match="not a count"):
        logic_bench.parse_results(GOOD_OUTPUT.replace("failures 0", "failures x"))


def test_parser_refuses_a_repeated_figure():
    text = GOOD_OUTPUT + "logic_bench result unknown_outputs 0\n"
    with pytest.raises(ValueError, match="printed twice"):
        logic_bench.parse_results(text)


def test_parser_refuses_an_unknown_figure():
    with pytest.raises(ValueError, match="unknown result"):
        logic_bench.parse_results(GOOD_OUTPUT + "logic_bench result failures 0\n")


# Known answers from the RTL and its mutants

def test_landed_rtl_passes(tmp_path):
    result = run_bench(RTL, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == {"unknown_outputs": 0, "reset_window_failures": 0}
    assert result.stdout.count("window of 16 periods") == 13


def test_window_of_15_periods_fails(tmp_path):
    rtl = mutant(tmp_path, "count == 4'd15", "count == 4'd14")
    result = run_bench(rtl, tmp_path)
    assert result.returncode == 1
    found = figures(result.stdout)
    assert found["unknown_outputs"] == 0
    assert found["reset_window_failures"] >= 13


def test_counter_free_of_the_window_fails(tmp_path):
    # A counter that runs from reset instead of from the window's opening is
    # the hazard of the design review's case DR36.
    rtl = mutant(tmp_path, "end else if (window) begin\n            count <= count + 4'd1;",
                 "end else begin\n            count <= count + 4'd1;")
    result = run_bench(rtl, tmp_path)
    assert result.returncode == 1
    assert figures(result.stdout)["reset_window_failures"] >= 1


def test_done_without_reset_is_unknown(tmp_path):
    rtl = mutant(tmp_path, "        if (rst) begin\n            done <= 1'b0;\n        end else if (last)",
                 "        if (last)")
    result = run_bench(rtl, tmp_path)
    assert result.returncode == 1
    # The window's next state reads done, so both outputs stay unknown.
    assert figures(result.stdout)["unknown_outputs"] == 2


def test_synchronous_reset_fails(tmp_path):
    rtl = mutant(tmp_path, "always_ff @(posedge clean or posedge rst) begin\n        if (rst) begin\n            window",
                 "always_ff @(posedge clean) begin\n        if (rst) begin\n            window")
    result = run_bench(rtl, tmp_path)
    assert result.returncode == 1
    assert figures(result.stdout)["reset_window_failures"] >= 1


def test_missing_icarus_fails(tmp_path):
    python = Path(sys.executable).parent
    env = dict(os.environ, PATH=str(tmp_path / "empty"))
    result = subprocess.run([str(python / Path(sys.executable).name), str(SCRIPT), "--folder", str(tmp_path)],
                            capture_output=True, text=True, env=env)
    assert result.returncode == 1
    assert "iverilog is not installed" in result.stdout


def test_missing_source_fails(tmp_path):
    result = run_bench(tmp_path / "absent.sv", tmp_path)
    assert result.returncode == 1
    assert "iverilog exited" in result.stdout
