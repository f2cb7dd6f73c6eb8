"""Net capacitance sums."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "net_capacitance.py"
CASES = ROOT / "tests" / "cases"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_known_answer_counts_ground_and_coupling():
    result = run(CASES / "net_capacitance.spice", "a", "b")
    assert result.returncode == 0, result.stderr
    # a: 10 fF and 500 fF to vss, 5 fF to b; b: 5 fF to a, 2.5 fF to vss
    assert result.stdout.splitlines() == ["a_fF = 515.00", "b_fF = 7.50"]


def test_order_of_the_nets_follows_the_request():
    result = run(CASES / "net_capacitance.spice", "b", "a")
    assert result.stdout.splitlines() == ["b_fF = 7.50", "a_fF = 515.00"]


def test_unknown_net_fails():
    result = run(CASES / "net_capacitance.spice", "c")
    assert result.returncode != 0
    assert "no capacitor touches c" in result.stderr


def test_garbled_value_fails():
    result = run(CASES / "net_capacitance_garbled.spice", "a")
    assert result.returncode != 0
    assert "unreadable capacitance" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.spice", "a")
    assert result.returncode != 0
