# ----------------------------------------------------------------------------
# test_plates.py - pump cap plates found in a core netlist
# ----------------------------------------------------------------------------

import importlib.util
import os

import pytest

from gwabs.netlist import NetlistError

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def load_bench():
    spec = importlib.util.spec_from_file_location("plates_bench",
                                                  os.path.join(ROOT, "benches", "plates.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


plates = load_bench()


def stub(tmp_path, old, new):
    with open(os.path.join(CASES, "plates_two_stages.spice")) as f:
        text = f.read()
    assert old in text
    path = tmp_path / "core.spice"
    path.write_text(text.replace(old, new))
    return str(path)


def test_plates_of_each_stage():
    found = plates.stage_plates(os.path.join(CASES, "plates_two_stages.spice"))
    assert sorted(found) == [("ph0", "ph3"), ("ph1", "ph2")]


def test_gate_not_crossed_fails(tmp_path):
    path = stub(tmp_path, "XPB VOUT A B VOUT", "XPB VOUT VIN B VOUT")
    with pytest.raises(NetlistError, match="cross-coupled"):
        plates.stage_plates(path)


def test_node_on_two_plates_fails(tmp_path):
    path = stub(tmp_path, "XA2 A  P ", "XA2 A  Q ")
    with pytest.raises(NetlistError, match="2 and 1 bottom plates"):
        plates.stage_plates(path)


def test_node_without_plate_fails(tmp_path):
    path = stub(tmp_path, "XB  B  Q ", "XB  VSS  Q ")
    with pytest.raises(NetlistError, match="1 and 0 bottom plates"):
        plates.stage_plates(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises((NetlistError, OSError)):
        plates.stage_plates(str(tmp_path / "none.spice"))
