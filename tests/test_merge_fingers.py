"""Finger merge of the extracted comparator pair."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCHEMATIC = [CASES / "merge_schematic.spice"]


def merged(tmp_path, source):
    target = tmp_path / "merged.spice"
    merge_fingers.main(source, target, SCHEMATIC, top="pair")
    return {line.split()[0]: line.split() for line in target.read_text().splitlines()
            if line[:1] in "xX"}, target.read_text()


def test_fingers_merge_under_the_schematic_name_with_its_drain(tmp_path):
    devices, _ = merged(tmp_path, CASES / "merge_extracted.spice")
    assert sorted(devices) == ["xs_xm1", "xs_xm2", "xu_xm1", "xu_xm2"]
    words = devices["xu_xm1"]
    assert words[1:4] == ["b", "a", "xu_mid"]
    params = dict(word.split("=") for word in words[6:])
    assert params["w"] == "2e-06" and params["ng"] == "2"
    # The second finger's drain is its source's junction: ad 1p + 8p, as 2p + 4p
    assert float(params["ad"]) == pytest.approx(9e-12)
    assert float(params["as"]) == pytest.approx(6e-12)


def test_every_capacitor_stays(tmp_path):
    _, text = merged(tmp_path, CASES / "merge_extracted.spice")
    assert "C0 a b 0.02f" in text


def test_missing_schematic_device_fails(tmp_path):
    source = tmp_path / "short.spice"
    lines = (CASES / "merge_extracted.spice").read_text().splitlines()
    source.write_text("\n".join(line for line in lines if not line.startswith("X4")) + "\n")
    with pytest.raises(SystemExit, match="lacks xs_xm2"):
        merge_fingers.main(source, tmp_path / "merged.spice", SCHEMATIC, top="pair")


def test_device_with_no_schematic_twin_fails(tmp_path):
    source = tmp_path / "extra.spice"
    text = (CASES / "merge_extracted.spice").read_text()
    source.write_text(text.replace("C0 a b", "X5 a vss b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=2u\nC0 a b"))
    with pytest.raises(SystemExit, match="no schematic device"):
        merge_fingers.main(source, tmp_path / "merged.spice", SCHEMATIC, top="pair")
