"""Sequencer RTL in ngspice through d_cosim."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "rtl" / "sequencer.so"

# clean at 1 MHz from ideal sources, rising edges at 2.5 us + k us, none
# while rst is high, so only rst itself can reset the RTL
DECK = """Sequencer co-simulation check
.model sequencer_rtl d_cosim simulation="{library}" delay=35p
.model logic_input adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
vclean clean 0 pulse(0 1.2 2.5u 100p 100p 0.5u 1u)
vrst rst 0 {rst}
acleanbridge [clean rst] [clean_digital rst_digital] logic_input
alogic [clean_digital rst_digital] [window done] sequencer_rtl
.control
tran 10n 25u
eprint window done
tran 10n 25u
eprint window done
.endc
.end
"""

EVENT = re.compile(r"^\s*(\d\.\d+e[-+]\d+)\s+([01XU])s\s+([01XU])s\s*$")


@pytest.fixture(scope="module")
def library():
    """Build the Verilator library as the decks use it."""
    subprocess.run(["make", "-C", str(ROOT), "rtl"], check=True)
    assert LIBRARY.is_file(), "make rtl wrote no library"
    return LIBRARY


def events(tmp_path, library, rst):
    """Run the deck's two transients and return [[(time, window, done)]] for each."""
    deck = tmp_path / "check.cir"
    deck.write_text(DECK.format(library=library, rst=rst))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Unable to open" not in result.stdout + result.stderr
    runs = []
    for line in result.stdout.splitlines():
        match = EVENT.match(line)
        if not match:
            continue
        time, window, done = match.groups()
        if not runs or float(time) < runs[-1][-1][0]:
            runs.append([])
        runs[-1].append((float(time), window, done))
    assert len(runs) == 2, f"eprint printed {len(runs)} runs of events, not 2"
    return runs


def changes(found, column):
    """Return [(time, value)] where one output changes."""
    out = []
    last = None
    for row in found:
        if row[column] != last:
            out.append((row[0], row[column]))
            last = row[column]
    return out


@pytest.mark.parametrize("rst", ["pwl(0 1.2 2.2u 1.2 2.2001u 0)", "pwl(0 0 0.2u 1.2 2.2u 1.2 2.2001u 0)"],
                         ids=["high from the start", "rising after the start"])
def test_window_of_16_periods_after_release(tmp_path, library, rst):
    for found in events(tmp_path, library, rst):
        check_window(found)


def check_window(found):
    window = changes(found, 1)
    done = changes(found, 2)
    # window opens at the edge at 2.5 us, closes at 18.5 us, and done rises then
    # The bridge sees an edge at the first time point past it, a nanosecond
    # late at most with this deck's steps, against a period of 1 us.
    assert [value for _, value in window] == ["0", "1", "0"], window
    assert window[1][0] == pytest.approx(2.5e-6, abs=2e-9)
    assert window[2][0] - window[1][0] == pytest.approx(16e-6, abs=2e-9)
    assert [value for _, value in done] == ["0", "1"], done
    assert done[1][0] == pytest.approx(window[2][0], abs=1e-12)
