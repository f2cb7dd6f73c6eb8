"""Back-end readings."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
READINGS = ROOT / "benches" / "back_end_readings.inc"

# An ideal back end: s and u from the bench's own sources through ideal
# inverters, an ideal XOR, and a 0.5 uA unit into 20 pF while the window is
# open, reset to 0.2 V while rst is high. The windows open at the first s
# edge after rst falls and close 16 periods later, as the sequencer does.
DECK = """Back-end readings check
.param vdd=1.2 period=1u lag={{{first}/360*1u}} start=0.25u edge=100p
.csparam supply_level={{vdd}}
.csparam period_length={{period}}
.csparam start_time={{start}}
.csparam edge_time={{edge}}
vdd vdd 0 {{vdd}}
vsupplyxor vdd loadxor 0
vsupplysequencer vdd loadsequencer 0
vsupplyintegrator vdd loadintegrator 0
rloadxor loadxor 0 12meg
rloadsequencer loadsequencer 0 6meg
rloadintegrator loadintegrator 0 120k
vsources sources 0 pulse({{vdd}} 0 {{start}} {{edge}} {{edge}} {{period/2-edge}} {{period}})
vsourceub sourceub 0 pulse(0 {{vdd}} {{start+lag+1p}} {{edge}} {{edge}} {{period/2-edge}} {{period}})
vsourceu sourceu 0 pulse({{vdd}} 0 {{start+lag}} {{edge}} {{edge}} {{period/2-edge}} {{period}})
bs s 0 v = v(vdd) - v(sources)
bu u 0 v = v(vdd) - v(sourceu)
bwindow window 0 v = ((time > 3.25u) && (time < 19.25u)) || ((time > 22.25u) && (time < 38.25u)) ? 1 : 0
bdone done 0 v = {done}
brst rst 0 v = ((time > 1u) && (time < 3u)) || ((time > 20.2u) && (time < 22u)) ? 1 : 0
bxor x 0 v = (v(s) > 0.6) + (v(u) > 0.6) - 2*(v(s) > 0.6)*(v(u) > 0.6)
bselected selected 0 v = time < 21u ? v(x) : (v(s) > 0.6 ? 1 : 0)
bunit 0 vint i = {unit}*v(window)*v(selected)
cintegral vint 0 20p ic=0.2
sreset vint level rst 0 resetswitch
vlevel level 0 0.2
.model resetswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15
.option method=gear reltol=1e-4
.control
tran 10n 39.1u 0 2n uic
.endc
.include {readings}
.end
"""

CLOSED = "((time > 19.3u) && (time < 20.2u)) || (time > 38.3u) ? v(vdd) : 0"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run(tmp_path, first=19.4, done=CLOSED, unit="0.5u"):
    """Run the readings on the ideal back end and return ngspice's result."""
    deck = tmp_path / "check.cir"
    deck.write_text(DECK.format(first=first, done=done, unit=unit, readings=READINGS))
    print(f"running the readings on an ideal back end, first lag {first} deg, unit {unit}")
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)


def figures(result):
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


# Known answer

def test_ideal_back_end_reads_each_lag(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result)
    # A swapped edge, a pulse counted once a period or a reference of half a
    # period would read 2 or 4 times the lag, far outside 1%.
    for label, lag in (("lag19p4", 19.4), ("lag3p0", 3.0), ("lag1p0", 1.0), ("lag0p5", 0.5)):
        assert found[f"phase_{label}_deg"] == pytest.approx(lag, rel=0.01), label
        assert found[f"error_{label}_deg"] == pytest.approx(abs(found[f"phase_{label}_deg"] - lag), abs=1e-4)
        assert found[f"error_{label}_deg"] >= 0
    assert found["vref_v"] == pytest.approx(0.5e-6 * 8e-6 / 20e-12, rel=0.01)


def test_each_lag_reads_its_own_window(tmp_path):
    # Start from 3.0 deg: the first window then reads 3.0 under the 19.4
    # label, so a reading that kept the first window's vxor for every lag
    # would show.
    result = run(tmp_path, first=3.0)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result)
    assert found["phase_lag19p4_deg"] == pytest.approx(3.0, rel=0.01)
    assert found["phase_lag1p0_deg"] == pytest.approx(1.0, rel=0.01)


# Refused inputs

def test_window_that_never_closes_fails(tmp_path):
    result = run(tmp_path, done="0")
    assert result.returncode != 0
    assert "error: a window did not close" in result.stdout
    assert "phase_lag19p4_deg" not in result.stdout


def test_dead_integrator_fails(tmp_path):
    result = run(tmp_path, unit="0")
    assert result.returncode != 0
    assert "error: the reference window's output is out of range" in result.stdout
