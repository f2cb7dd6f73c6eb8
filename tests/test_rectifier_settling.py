"""Rectifier settling readings."""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
READINGS = ROOT / "benches" / "rectifier_settling.inc"

# An ideal rectifier output that settles from 5.25 us with time constant tau
# to the full-wave mean of its drive, with a 2 MHz ripple that whole periods
# average out
DECK = """Rectifier settling readings check
.param amplitude={amplitude} tau={tau} start=5.25u stop={stop}
{csparam}
bsettled settled 0 v = (time > start) ? {sign}*2*{drive}/pi*(1 - exp(-(time - start)/tau)) : 0
bripple ripple 0 v = (time > start) ? 10m*cos(2*pi*2meg*time) : 0
bout_p out_p 0 v = 0.7 + 0.5*(v(settled) + v(ripple))
bout_n out_n 0 v = 0.7 - 0.5*(v(settled) + v(ripple))
.control
tran 5n {stop} 0 5n
.endc
.include {readings}
.end
"""

FIGURE = re.compile(r"^rectifier_settling_pct = (\S+)$", re.MULTILINE)


def run(tmp_path, amplitude="80m", tau=6e-6, stop="95.5u", sign=1, drive="80m", csparam=True):
    """Run the readings on the ideal output and return ngspice's result."""
    deck = tmp_path / "check.cir"
    deck.write_text(DECK.format(amplitude=amplitude, tau=tau, stop=stop, sign=sign, drive=drive,
                                csparam=".csparam amplitude={amplitude}" if csparam else "",
                                readings=READINGS))
    print(f"running the readings with tau {tau} s, stop {stop}, sign {sign}, drive {drive}")
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)


def expected_pct(tau):
    """Return the window 2 error of a first-order step from 5.25 us, in percent."""
    def shortfall(start, stop):
        return tau / (stop - start) * (math.exp(-(start - 5.25e-6) / tau) - math.exp(-(stop - 5.25e-6) / tau))
    window = 1 - shortfall(25e-6, 41e-6)
    settled = 1 - shortfall(79e-6, 95e-6)
    return 100 * (settled - window) / settled


# Known answer

@pytest.mark.parametrize("tau", [3e-6, 6e-6, 9e-6])
def test_known_answer(tmp_path, tau):
    result = run(tmp_path, tau=tau)
    assert result.returncode == 0, result.stdout + result.stderr
    found = FIGURE.findall(result.stdout)
    assert len(found) == 1, result.stdout
    # 6 us reads 1.30%. A factor of 2, a window 16 periods off or a settled
    # window read too early would move it by far more than 1%.
    assert float(found[0]) == pytest.approx(expected_pct(tau), rel=0.01, abs=2e-4)


# Refused inputs

def test_swapped_sign_fails(tmp_path):
    result = run(tmp_path, sign=-1)
    assert result.returncode != 0
    assert "error: the settled mean is not the drive's full-wave mean" in result.stdout
    assert not FIGURE.findall(result.stdout)


def test_drive_of_twice_the_amplitude_fails(tmp_path):
    result = run(tmp_path, drive="160m")
    assert result.returncode != 0
    assert "error: the settled mean is not the drive's full-wave mean" in result.stdout


def test_missing_amplitude_fails(tmp_path):
    result = run(tmp_path, csparam=False)
    assert result.returncode != 0
    assert not FIGURE.findall(result.stdout)


@pytest.mark.parametrize("stop", ["60u", "90u"])
def test_short_transient_fails(tmp_path, stop):
    result = run(tmp_path, stop=stop)
    assert result.returncode != 0
    assert "error: the transient ended at" in result.stdout
    assert not FIGURE.findall(result.stdout)
