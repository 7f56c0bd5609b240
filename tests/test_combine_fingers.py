"""Combining identical extracted fingers into instances with m."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("combine_fingers", ROOT / "layout/combine_fingers.py")
combine_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(combine_fingers)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def test_fingers_combined_either_way_round():
    result = combine_fingers.combine((ROOT / "tests/cases/fingers.spice").read_text())
    found = instances(result)
    assert len(found) == 2
    first, second = found
    assert first[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert "m=3" in first and "l=0.5u" in first
    assert "ad=0.95p" in first and "as=0.6p" in first
    assert "m=1" in second and "l=1u" in second


def test_dummy_dropped_and_rest_kept():
    result = combine_fingers.combine((ROOT / "tests/cases/fingers.spice").read_text())
    assert "vss vss vss vss" not in result
    assert "X5 a b cap_cmim l=18u w=18u" in result
    assert "Cw0 a b 1.5e-15" in result
    assert result.splitlines()[-1] == ".ends"


def test_garbled_line_fails():
    text = (ROOT / "tests/cases/fingers.spice").read_text().replace("w=5u l=1u", "w=5u l")
    with pytest.raises(combine_fingers.NetlistError):
        combine_fingers.combine(text)


def test_missing_or_empty_netlist_fails():
    with pytest.raises(combine_fingers.NetlistError):
        combine_fingers.combine("")
    with pytest.raises(combine_fingers.NetlistError):
        combine_fingers.combine(".subckt core a b\nCw0 a b 1f\n.ends\n")
