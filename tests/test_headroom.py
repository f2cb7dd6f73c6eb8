"""Headroom measurement and its device list."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import headroom  # noqa: E402
import headroom_devices  # noqa: E402

CASE = ROOT / "tests" / "cases" / "headroom_roles.log"
SHOW_ALL_CASE = ROOT / "tests" / "cases" / "headroom_two_blocks.log"
CASCODE = "n.xdut.xia_u.xamplifier.xm_pc_p.nsg13_lv_pmos"
MIRROR = "n.xdut.xia_u.xamplifier.xm_tail.nsg13_lv_nmos"
DIODE = "n.xdut.xbias.xnref.nsg13_lv_nmos"
HALF_SWITCH = "n.xdut.xcomparators.xu.xhalf_sw.nsg13_lv_nmos"
HALF_TAIL = "n.xdut.xcomparators.xu.xhalf_t.nsg13_lv_nmos"
# The drawn pair is simulated flat, its devices named instance_device
DRAWN_HALF_SWITCH = "n.xdut.xcomparators.xu_xhalf_sw.nsg13_lv_nmos"


def run_script(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "headroom.py"), str(path)],
                          capture_output=True, text=True)


def block(text, name):
    """Return the lines of one device's block, echo line included."""
    lines = text.splitlines(keepends=True)
    start = next(i for i, line in enumerate(lines) if line.startswith(f"device {name} "))
    end = start + 1
    while end < len(lines) and not lines[end].startswith("device "):
        end += 1
    return "".join(lines[start:end])


# Known answer

def test_known_answer_from_the_script():
    result = run_script(CASE)
    assert result.returncode == 0, result.stderr
    # Cascode 0.200 - 0.077 V, the least judged margin. A factor of 2 or a
    # swapped sign gives 246 or -123, and a left-out role -200, -80 or -40.
    assert result.stdout.strip() == "headroom_mv = 123.00"
    assert CASCODE in result.stderr


def test_left_out_roles_are_not_counted():
    devices = headroom.parse_table(CASE.read_text())
    judged = dict((name, margin) for margin, name in headroom.margins(devices))
    assert set(judged) == {CASCODE, MIRROR, "n.xdut.xia_u.xamplifier.xm_in_p.nsg13_lv_nmos"}
    assert judged[MIRROR] == pytest.approx(0.180)


@pytest.mark.parametrize("order", [(0.30, 0.10), (0.10, 0.30)])
def test_worst_in_both_orders(order):
    first, second = order
    devices = {
        "n.a.nsg13_lv_nmos": {"role": "mirror", "through": [], "ids": 1e-6, "vds": first + 0.1, "vdss": 0.1, "vgs": 0.5},
        "n.b.nsg13_lv_pmos": {"role": "cascode", "through": [], "ids": 1e-6, "vds": second + 0.1, "vdss": 0.1, "vgs": 0.5},
    }
    margin, name = headroom.least_margin(devices)
    assert margin == pytest.approx(0.10)
    assert name == ("n.b.nsg13_lv_pmos" if first > second else "n.a.nsg13_lv_nmos")


def test_negative_margin_of_a_judged_device_in_triode():
    devices = {"n.a.nsg13_lv_pmos": {"role": "mirror", "through": [], "ids": 5e-5, "vds": 0.05, "vdss": 0.12, "vgs": 0.6}}
    margin, _ = headroom.least_margin(devices)
    assert margin == pytest.approx(-0.07)


# Switched branches

def test_branch_behind_an_off_switch_is_not_judged():
    devices = headroom.parse_table(CASE.read_text())
    assert devices[HALF_TAIL]["through"] == [[HALF_SWITCH]]
    assert HALF_TAIL not in [name for _, name in headroom.margins(devices)]


def test_branch_behind_an_on_switch_that_does_not_conduct_fails():
    devices = headroom.parse_table(CASE.read_text())
    devices[HALF_SWITCH]["vgs"] = 1.2
    with pytest.raises(ValueError, match="does not conduct"):
        headroom.margins(devices)


def test_diode_is_checked_for_current_only():
    text = CASE.read_text()
    diode = block(text, DIODE)
    low = text.replace(diode, diode.replace("0.35\n", "0.15\n"))
    assert headroom.least_margin(headroom.parse_table(low))[0] == pytest.approx(0.123)
    off = text.replace(diode, diode.replace("1e-05", "1e-12"))
    with pytest.raises(ValueError, match="does not conduct"):
        headroom.margins(headroom.parse_table(off))


# Bad input

def test_judged_device_that_does_not_conduct_fails():
    text = CASE.read_text()
    mirror = block(text, MIRROR)
    text = text.replace(mirror, mirror.replace("0.00023", "1e-12"))
    devices = headroom.parse_table(text)
    with pytest.raises(ValueError, match="does not conduct"):
        headroom.margins(devices)


def test_missing_table_fails():
    with pytest.raises(ValueError):
        headroom.parse_table("Circuit: no table here\n")


def test_cut_names_of_show_all_fail():
    with pytest.raises(ValueError):
        headroom.parse_table(SHOW_ALL_CASE.read_text())


def test_fallen_back_operating_point_fails():
    text = CASE.read_text().replace("device table begins", "Note: Transient op started\ndevice table begins", 1)
    with pytest.raises(ValueError, match="transient op"):
        headroom.parse_table(text)


def test_missing_device_block_fails():
    text = CASE.read_text()
    mirror = block(text, MIRROR)
    echo = mirror.splitlines(keepends=True)[0]
    with pytest.raises(ValueError, match="no block"):
        headroom.parse_table(text.replace(mirror, echo))


def test_unknown_device_fails():
    text = CASE.read_text()
    mirror = block(text, MIRROR)
    echo = mirror.splitlines(keepends=True)[0]
    with pytest.raises(ValueError):
        headroom.parse_table(text.replace(mirror, echo + "No matching instances or models\n"))


def test_garbled_value_fails():
    text = CASE.read_text()
    cascode = block(text, CASCODE)
    with pytest.raises(ValueError, match="unreadable"):
        headroom.parse_table(text.replace(cascode, cascode.replace("0.077", "0.0x7")))


def test_short_row_fails():
    text = CASE.read_text()
    cascode = block(text, CASCODE)
    garbled = cascode.replace("                 0.077", "")
    assert garbled != cascode
    with pytest.raises(ValueError):
        headroom.parse_table(text.replace(cascode, garbled))


def test_block_of_another_device_fails():
    text = CASE.read_text()
    cascode = block(text, CASCODE)
    with pytest.raises(ValueError, match="shows device"):
        headroom.parse_table(text.replace(cascode, cascode.replace("     device n.xdut.xia_u.xamplifi\n", "     device n.xdut.xbias.xnref.ns\n")))


def test_missing_log_fails(tmp_path):
    result = run_script(tmp_path / "absent.log")
    assert result.returncode != 0
    assert "headroom_mv" not in result.stdout


def test_non_conducting_device_stops_the_script(tmp_path):
    text = CASE.read_text()
    mirror = block(text, MIRROR)
    path = tmp_path / "off.log"
    path.write_text(text.replace(mirror, mirror.replace("0.00023", "1e-12")))
    result = run_script(path)
    assert result.returncode != 0
    assert "headroom_mv" not in result.stdout
    assert "does not conduct" in result.stderr


# Device list

def test_committed_include_equals_the_generator():
    text, _ = headroom_devices.generate()
    committed = (ROOT / "benches" / "headroom_devices.inc").read_text()
    assert committed == text, "run scripts/headroom_devices.py and commit benches/headroom_devices.inc"


def test_include_names_every_device_in_full():
    text, devices = headroom_devices.generate()
    assert text.startswith("* Headroom device list\n* Generated by scripts/headroom_devices.py")
    assert f'echo "device {MIRROR} role mirror"' in text
    assert f"show {MIRROR} : ids vds vdss vgs" in text
    assert text.count("\nshow ") == len(devices)
    assert not any("sg13g2_" in device.path for device in devices)


@pytest.mark.parametrize("path, role", [
    ("xdut.xbias.xnref", "diode"),
    ("xdut.xia_u.xamplifier.xm_tail", "mirror"),
    ("xdut.xia_u.xamplifier.xm_pc_p", "cascode"),
    ("xdut.xia_u.xamplifier.xm_in_p", "stage 1 pair"),
    ("xdut.xcomparators.xs_xs2_n", "stage 2 pair"),
    ("xdut.xcomparators.xs_xs3_p", "limiting pair"),
    ("xdut.xcomparators.xs_xyp_a", "limiting pair"),
    ("xdut.xcomparators.xs_xh_xa", "latch"),
    ("xdut.xcomparators.xs_xh_a", "latch"),
    ("xdut.xcomparators.xs_xh_mn", "rail output"),
    ("xdut.xcomparators.xs_xh_tail", "mirror"),
    ("xdut.xcomparators.xu_xsw3_g3p_hn", "switch"),
    ("xdut.xcomparators.xu_xbit3_ip", "logic"),
    ("xdut.xintegrator.xsink0", "mirror"),
    ("xdut.xintegrator.xsink5", "stack segment"),
    ("xdut.xintegrator.xfollower.xdrive", "amplifier"),
    ("xdut.xintegrator.xcascap", "switched cascode"),
    ("xdut.xrect_u.xcrosspn", "switch"),
])
def test_roles_follow_the_rule(path, role):
    _, devices = headroom_devices.generate()
    roles = {device.path: device.role for device in devices}
    assert roles[path] == role


def test_steered_branches_name_their_switches():
    _, devices = headroom_devices.generate()
    switches = {device.path: device.switches for device in devices}
    assert switches["xdut.xcomparators.xu_xhalf_t"] == [[DRAWN_HALF_SWITCH]]
    assert switches["xdut.xintegrator.xcell0"] == [[
        "n.xdut.xintegrator.xbit0.nsg13_lv_pmos", "n.xdut.xintegrator.xdump0.nsg13_lv_pmos"]]
    assert switches["xdut.xintegrator.xcasdummy"] == [
        ["n.xdut.xintegrator.xcasdummy.nsg13_lv_pmos"],
        [f"n.xdut.xintegrator.xbit{bit}.nsg13_lv_pmos" for bit in range(5)]]
    assert switches["xdut.xia_u.xamplifier.xm_tail"] == []
