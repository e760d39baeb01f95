# ----------------------------------------------------------------------------
# test_netlist.py - SPICE netlist reader
# ----------------------------------------------------------------------------

import os

import pytest

from gwabs import netlist
from gwabs.netlist import Line, NetlistError

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


# ============================================================================
# Lines
# ============================================================================

def test_continuations_joined_with_their_line_span():
    lines = netlist.read_lines(case("netlist_lines.sp"), title=True)
    assert lines == [
        Line(2, 2, ".subckt cell a b vss"),
        Line(4, 7, "xm1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l = 0.5 ad=0.6"),
        Line(9, 9, ".ends cell"),
        Line(11, 11, "x1 n1 n2 0 cell"),
        Line(12, 12, ".end"),
    ]


def test_title_is_read_only_when_asked():
    lines = netlist.logical_lines(["x1 a b cell", "x2 c d cell"])
    assert [line.text for line in lines] == ["x1 a b cell", "x2 c d cell"]
    assert netlist.logical_lines(["x1 a b cell", "x2 c d cell"], title=True) == \
        [Line(1, 1, "x2 c d cell")]


@pytest.mark.parametrize("raw", ["* x1 a b cell", "$ x1 a b cell", "; x1 a b cell",
                                 "   * x1 a b cell", ""])
def test_comment_lines_dropped(raw):
    assert netlist.logical_lines([raw, "x2 c d cell"]) == [Line(1, 1, "x2 c d cell")]


def test_continuation_with_nothing_before_it_fails():
    with pytest.raises(NetlistError, match="line 2: continuation"):
        netlist.logical_lines(["* only a comment", "+ w=1"])


def test_words_and_parameters():
    words = netlist.split_words("X1 a b  c d Model AD = 1.45 pd= 10.58 W=5")
    assert words == ["X1", "a", "b", "c", "d", "Model", "AD=1.45", "pd=10.58", "W=5"]
    assert netlist.parameters(words) == {"ad": "1.45", "pd": "10.58", "w": "5"}


# ============================================================================
# Numbers
# ============================================================================

@pytest.mark.parametrize("text, value", [
    ("0.2u", 0.2e-6), ("3.8e-6", 3.8e-6), ("1meg", 1e6), ("1MEG", 1e6), ("2m", 2e-3),
    ("5", 5.0), ("10ns", 10e-9), ("-1.5k", -1.5e3), (".5p", 0.5e-12)])
def test_scaled_number(text, value):
    assert netlist.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, value", [("1.45", 1.45), ("2e-3", 2e-3), ("10", 10.0)])
def test_plain_number(text, value):
    assert netlist.spice_number(text, scaled=False) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.45p", "1.45u", "1meg"])
def test_plain_number_with_suffix_fails(text):
    with pytest.raises(NetlistError, match="plain number"):
        netlist.spice_number(text, scaled=False)


@pytest.mark.parametrize("text", ["", "x", "1..2", "u1", "1.2.3", "1e999", "{w*2}"])
def test_garbled_number_fails(text):
    with pytest.raises(NetlistError):
        netlist.spice_number(text)


# ============================================================================
# Decks
# ============================================================================

def test_device_read_through_continuations():
    devices = netlist.find_devices(netlist.read_netlist(case("netlist_lines.sp")))
    assert [(device.name, device.nodes) for device in devices] == [
        ("x1.xm1", {"d": "n1", "g": "n2", "s": "0", "b": "0"})]


def test_missing_include_fails():
    with pytest.raises(NetlistError, match="cannot find .include absent_cells.spice"):
        netlist.read_netlist(case("netlist_missing_include.sp"))


def test_instances_of_one_cell(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.subckt gen ck p1 p2\n.ends\n.subckt top ck\n"
                    "xgen ck ph1 ph2 gen\n.ends\nxtop clk top\n.end\n")
    found = netlist.find_instances(netlist.read_netlist(deck), "GEN")
    assert found == [("xtop.xgen", {"ck": "clk", "p1": "xtop.ph1", "p2": "xtop.ph2"})]
    with pytest.raises(NetlistError, match="subcircuit nogen is not defined"):
        netlist.find_instances(netlist.read_netlist(deck), "nogen")
