"""Headroom measurement: known answers, worst in both orders, bad input."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import headroom  # noqa: E402

CASE = ROOT / "tests" / "cases" / "headroom_two_blocks.log"


def test_known_answer_from_the_script():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "headroom.py"), str(CASE), "--vdd", "1.2"],
                            capture_output=True, text=True, check=True)
    # xm7: 0.200 - 0.077 = 123 mV, the least of the conducting devices
    assert result.stdout.strip() == "headroom_mv = 123.00"


def test_logic_leakage_and_rail_gates_are_not_counted():
    devices = headroom.parse_table(CASE.read_text())
    margin, name = headroom.least_margin(devices, 1.2)
    assert name == "n.xdut.xia_u.xm7.nsg13_lv_pmos"
    assert margin == pytest.approx(0.123)


@pytest.mark.parametrize("order", [(0.30, 0.10), (0.10, 0.30)])
def test_worst_in_both_orders(order):
    first, second = order
    devices = {
        "n.a.nsg13_lv_nmos": {"ids": 1e-6, "vds": first + 0.1, "vdss": 0.1, "vgs": 0.5},
        "n.b.nsg13_lv_nmos": {"ids": 1e-6, "vds": second + 0.1, "vdss": 0.1, "vgs": 0.5},
    }
    margin, _ = headroom.least_margin(devices, 1.2)
    assert margin == pytest.approx(0.10)


def test_negative_margin_of_a_device_in_triode():
    devices = {"n.a.nsg13_lv_pmos": {"ids": 5e-5, "vds": 0.05, "vdss": 0.12, "vgs": 0.6}}
    margin, _ = headroom.least_margin(devices, 1.2)
    assert margin == pytest.approx(-0.07)


def test_missing_table_fails():
    with pytest.raises(ValueError):
        headroom.parse_table("Circuit: no table here\n")


def test_fallen_back_operating_point_fails():
    text = CASE.read_text().replace("device table begins", "Note: Transient op started\ndevice table begins", 1)
    with pytest.raises(ValueError):
        headroom.parse_table(text)


def test_garbled_value_fails():
    garbled = CASE.read_text().replace("0.300", "0.3x0")
    with pytest.raises(ValueError):
        headroom.parse_table(garbled)


def test_short_row_fails():
    garbled = CASE.read_text().replace("2.0e-04             1.0e-05", "2.0e-04")
    with pytest.raises(ValueError):
        headroom.parse_table(garbled)


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "headroom.py"),
                             str(tmp_path / "absent.log"), "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "headroom_mv" not in result.stdout


def test_cut_names_stay_apart():
    devices = headroom.parse_table(CASE.read_text())
    cut = [name for name in devices if name.startswith("n.xdut.xcomparators.x")]
    assert len(cut) == 2
    assert len(devices) == 7
