# ----------------------------------------------------------------------------
# test_measure.py - supply bench figures and stress netlist walk
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

from gwabs import measure
from gwabs.measure import MeasureError, NotReached
from gwabs.netlist import Device, NetlistError
from gwabs.raw import read_raw, write_raw

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

ENABLE  = 0.2e-6
DISABLE = 3.8e-6
STOP    = 5.8e-6
VDD     = 1.5

CELLS = """\
* cells for the measure tests
.subckt stage in out vdd
xm1 out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xm2 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
xm3 out vdd in in sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xlow in mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends stage
.subckt core a b vdd
xstage1 a na vdd stage
xstage2 na b
+ vdd stage
.ends core
.subckt clkgen ck ph0 ph1 ph2 ph3
.ends clkgen
"""

DECK = """\
* supply test deck
.lib sky130.lib.spice tt
.include cells.spice
vsupply vdd 0 1.5
xtop en vout vdd core  $ core under test
xclk clk p0 p1 p2 p3 clkgen
.save v(vout)
.control
xnot in control block
.endc
.end
"""


# ============================================================================
# Waveforms
# ============================================================================

def supply_time():
    """Return a time base with uneven steps, as a simulator writes them."""
    coarse = np.linspace(0.0, STOP, 2901)
    fine = np.linspace(ENABLE - 5e-9, ENABLE + 5e-9, 41)
    return np.unique(np.concatenate((coarse, fine)))


def supply_vectors(time=None):
    """Return bench vectors: VOUT ramps 2 V/us from 1.5 V at enable to 5.0 V."""
    time = supply_time() if time is None else time
    en = np.interp(time, [0, ENABLE, ENABLE + 1e-9, DISABLE, DISABLE + 1e-9, STOP],
                   [0, 0, VDD, VDD, 0, 0])
    vout = np.clip(VDD + 2e6 * np.maximum(time - ENABLE, 0), VDD, 5.0)
    return {
        "time": time,
        "v(en)": en,
        "v(vdd)": np.full_like(time, VDD),
        "v(vout)": vout,
        "i(vsupply)": np.full_like(time, -20e-6),
    }


# ============================================================================
# Primitives
# ============================================================================

def test_crossing_rise_and_fall_on_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 4.0, 2.0, 0.0])
    assert measure.crossing(time, values, 3.0, "rise") == pytest.approx(1.5)
    assert measure.crossing(time, values, 3.0, "fall") == pytest.approx(2.5)
    assert measure.crossing(time, values, 1.0, "rise", start=0.4) == pytest.approx(0.5)
    assert measure.crossing(time, values, 1.0, "fall", start=0.6) == pytest.approx(3.5)


def test_crossing_missing_edge_fails():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.crossing(time, time, 0.5, "fall")
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.crossing(time, time, 2.0, "rise")


def test_time_mean_weights_by_time():
    # Dense samples sit low, so a plain sample average would be near 0.
    time = np.concatenate((np.linspace(0.0, 0.5, 101), [1.0]))
    values = np.where(time > 0.5, 10.0, 0.0)
    values[-2] = 0.0
    expected = (0.5 * 10.0 * 0.5) / 1.0
    assert measure.time_mean(time, values, 0.0, 1.0) == pytest.approx(expected)


def test_window_interpolates_ends():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 10.0, 0.0])
    assert measure.peak_to_peak(time, values, 0.5, 1.5) == pytest.approx(5.0)
    assert measure.time_mean(time, values, 0.5, 1.0) == pytest.approx(7.5)


@pytest.mark.parametrize("start, stop", [(1.0, 1.0), (1.5, 1.0), (-1.0, 1.0), (1.0, 3.0)])
def test_empty_or_outside_window_fails(start, stop):
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.time_mean(time, time, start, stop)


def test_nan_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.time_mean(time, np.array([1.0, np.nan, 1.0]), 0.0, 2.0)
    with pytest.raises(MeasureError):
        measure.maximum(np.array([1.0, np.nan]))


@pytest.mark.parametrize("text, value", [
    ("0.2u", 0.2e-6), ("3.8e-6", 3.8e-6), ("1meg", 1e6), ("2m", 2e-3), ("5", 5.0), ("10ns", 10e-9),
])
def test_spice_number(text, value):
    assert measure.spice_number(text) == pytest.approx(value)


# ============================================================================
# Supply figures
# ============================================================================

def figures(vectors, devices=(), sink=10e-6):
    results = dict(measure.supply_figures(vectors, list(devices), ENABLE, DISABLE, sink=sink))
    return results


def test_rise_time_known_ramp():
    # EN crosses VDD/2 at 0.2005 us, VOUT reaches 4.9 V at 0.2 + 3.4/2 = 1.9 us
    result = figures(supply_vectors())["t_rise_us"]
    assert result == pytest.approx(1.9 - 0.2005, abs=1e-6)


def test_rise_time_ignores_falling_pass_through_target():
    vectors = supply_vectors()
    time = vectors["time"]
    bump = (time > 0.3e-6) & (time < 0.4e-6)
    vectors["v(vout)"] = np.where(bump, 6.0, vectors["v(vout)"])
    vectors["v(vout)"] = np.where((time > 0.4e-6) & (time < 1.0e-6), 4.0, vectors["v(vout)"])
    assert figures(vectors)["t_rise_us"] < 0.2


def test_regulation_mean_ripple_and_current():
    # triangle of 37 mV p-p over the window, its vertices on the time grid
    start = 0.2005e-6 + 2.5e-6
    vertex_time = start + 0.05e-6 * np.arange(21)
    vertex_value = np.where(np.arange(21) % 2, 4.987, 4.95)
    vectors = supply_vectors(np.union1d(supply_time(), vertex_time))
    time = vectors["time"]
    triangle = np.interp(time, vertex_time, vertex_value)
    vectors["v(vout)"] = np.where(time > 2.0e-6, triangle, vectors["v(vout)"])
    vectors["i(vsupply)"] = np.where(time > 2.0e-6, -12e-6, 3e-6)
    result = figures(vectors)

    assert result["ripple_mv"] == pytest.approx(37.0, abs=1e-6)
    assert result["vout_mean_v"] == pytest.approx(4.9685, abs=1e-9)
    assert result["iavg_ua"] == pytest.approx(12.0, abs=1e-9)


def test_supply_current_sign():
    vectors = supply_vectors()
    vectors["i(vsupply)"] = np.full_like(vectors["time"], 5e-6)
    assert figures(vectors)["iavg_ua"] == pytest.approx(-5.0)


def test_exit_error_and_peak():
    vectors = supply_vectors()
    time = vectors["time"]
    vout = vectors["v(vout)"]
    vout = np.where(time > DISABLE, VDD + 0.123 + 0.0 * time, vout)
    vout[np.argmin(abs(time - 3.0e-6))] = 5.3
    vectors["v(vout)"] = vout
    result = figures(vectors)
    assert result["exit_dv_v"] == pytest.approx(0.123, abs=1e-9)
    assert result["vout_peak_v"] == pytest.approx(5.3)


def test_exit_error_outside_run_fails():
    vectors = supply_vectors(supply_time()[supply_time() <= 5.0e-6])
    assert isinstance(figures(vectors)["exit_dv_v"], MeasureError)


def disabled_vectors():
    """Return vectors drawing 50 uA in the first exit microsecond and 30 uA in the last."""
    vectors = supply_vectors()
    time = vectors["time"]
    vectors["i(vsupply)"] = np.where(time < DISABLE + 1e-6, -50e-6, -30e-6)
    return vectors


def test_disabled_current_last_microsecond_less_sink():
    assert figures(disabled_vectors())["idisabled_ua"] == pytest.approx(20.0, abs=0.05)
    assert figures(disabled_vectors(), sink=4e-6)["idisabled_ua"] == \
        pytest.approx(26.0, abs=0.05)


def test_disabled_current_fails_without_sink_or_end_of_run():
    assert isinstance(figures(disabled_vectors(), sink=None)["idisabled_ua"], MeasureError)
    vectors = supply_vectors(supply_time()[supply_time() <= 5.5e-6])
    assert isinstance(figures(vectors)["idisabled_ua"], MeasureError)
    vectors = disabled_vectors()
    vectors["v(en)"] = np.where(vectors["time"] > ENABLE + 1e-9, VDD, vectors["v(en)"])
    assert isinstance(figures(vectors)["idisabled_ua"], MeasureError)


def test_no_crossing_and_no_enable_fail():
    vectors = supply_vectors()
    vectors["v(vout)"] = np.minimum(vectors["v(vout)"], 4.5)
    assert isinstance(figures(vectors)["t_rise_us"], NotReached)

    vectors = supply_vectors()
    vectors["v(en)"] = np.zeros_like(vectors["time"])
    result = figures(vectors)
    for name in ("t_rise_us", "vout_mean_v", "ripple_mv", "iavg_ua", "exit_dv_v",
                 "idisabled_ua"):
        assert isinstance(result[name], MeasureError), name
    assert result["vout_peak_v"] == pytest.approx(5.0)


def test_late_enable_fails():
    vectors = supply_vectors()
    vectors["v(en)"] = np.where(vectors["time"] < 0.5e-6, 0.0, vectors["v(en)"])
    assert isinstance(figures(vectors)["t_rise_us"], MeasureError)


# ============================================================================
# Netlist walk
# ============================================================================

def write_netlist(folder, deck=DECK, cells=CELLS):
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    return folder / "run.sp"


def test_devices_and_hierarchical_nodes(tmp_path):
    devices = measure.find_devices(measure.read_netlist(write_netlist(tmp_path)))
    found = {device.name: (device.model.split("__")[1], device.nodes) for device in devices}
    assert found == {
        "xtop.xstage1.xm1": ("nfet_g5v0d10v5", {"d": "xtop.na", "g": "en", "s": "0", "b": "0"}),
        "xtop.xstage1.xm2": ("pfet_g5v0d10v5", {"d": "xtop.na", "g": "en", "s": "vdd", "b": "vdd"}),
        "xtop.xstage1.xm3": ("nfet_g5v0d10v5", {"d": "xtop.na", "g": "vdd", "s": "en", "b": "en"}),
        "xtop.xstage2.xm1": ("nfet_g5v0d10v5", {"d": "vout", "g": "xtop.na", "s": "0", "b": "0"}),
        "xtop.xstage2.xm2": ("pfet_g5v0d10v5", {"d": "vout", "g": "xtop.na", "s": "vdd", "b": "vdd"}),
        "xtop.xstage2.xm3": ("nfet_g5v0d10v5", {"d": "vout", "g": "vdd", "s": "xtop.na",
                                                "b": "xtop.na"}),
    }


def test_include_from_project_root_and_globals(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "run").mkdir()
    (tmp_path / "ip" / "cells.spice").write_text(
        ".subckt leaf a\nxm1 a inner hv gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends\n")
    deck = tmp_path / "run" / "run.sp"
    deck.write_text("* deck\n.global hv\n.include ip/cells.spice\nx1 n1 leaf\n.end\n")
    devices = measure.find_devices(measure.read_netlist(deck, root=tmp_path))
    assert devices[0].nodes == {"d": "n1", "g": "x1.inner", "s": "hv", "b": "0"}


def test_undefined_subcircuit_and_missing_include_fail(tmp_path):
    deck = write_netlist(tmp_path, DECK.replace("vout vdd core", "vout vdd nocore"))
    with pytest.raises(NetlistError, match="nocore"):
        measure.find_devices(measure.read_netlist(deck))
    deck = write_netlist(tmp_path, DECK.replace("cells.spice", "absent.spice"))
    with pytest.raises(NetlistError, match="absent.spice"):
        measure.read_netlist(deck)


DRAWN = """\
* core, extracted
.subckt core a b vdd
X0 b a_1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
X1 a_1 a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_drawn_subcircuit_replaces_the_schematic(tmp_path):
    deck = write_netlist(tmp_path)
    (tmp_path / "drawn.spice").write_text(DRAWN)
    netlist = measure.replace_subcircuits(measure.read_netlist(deck), tmp_path / "drawn.spice")
    found = {device.name: device.nodes for device in measure.find_devices(netlist)}
    assert found == {"xtop.x0": {"d": "vout", "g": "xtop.a_1", "s": "vdd", "b": "vdd"}}


def test_drawn_netlist_with_unknown_or_no_subcircuit_fails(tmp_path):
    deck = write_netlist(tmp_path)
    (tmp_path / "drawn.spice").write_text(DRAWN.replace("core", "nocore"))
    with pytest.raises(NetlistError, match="nocore"):
        measure.replace_subcircuits(measure.read_netlist(deck), tmp_path / "drawn.spice")
    (tmp_path / "empty.spice").write_text("* nothing drawn\n")
    with pytest.raises(NetlistError, match="no subcircuit"):
        measure.replace_subcircuits(measure.read_netlist(deck), tmp_path / "empty.spice")
    with pytest.raises(OSError):
        measure.replace_subcircuits(measure.read_netlist(deck), tmp_path / "absent.spice")


def stress_vectors(time, voltages):
    vectors = {"time": time}
    for node, value in voltages.items():
        vectors[f"v({node})"] = np.full_like(time, value)
    return vectors


def two_devices():
    first = Device("xa.xm1", "sky130_fd_pr__nfet_g5v0d10v5",
                           {"d": "a_d", "g": "a_g", "s": "a_s", "b": "0"})
    second = Device("xb.xm1", "sky130_fd_pr__pfet_g5v0d10v5",
                            {"d": "b_d", "g": "b_g", "s": "b_s", "b": "b_b"})
    return first, second


@pytest.mark.parametrize("order", ["worse first", "worse second"])
def test_stress_picks_worse_device(order):
    time = np.linspace(0.0, 1e-6, 11)
    first, second = two_devices()
    vectors = stress_vectors(time, {"a_d": 5.5, "a_g": 1.0, "a_s": 0.0,
                                    "b_d": 4.0, "b_g": 4.0, "b_s": 4.0, "b_b": 4.0})
    devices = [first, second] if order == "worse first" else [second, first]
    value, device, pair = measure.worst_stress(vectors, devices)
    assert (value, device.name, pair) == (pytest.approx(5.5), "xa.xm1", "vds")


@pytest.mark.parametrize("pair, voltages", [
    ("vgs", {"g": -6.0, "d": 0.0, "s": 0.0, "b": 0.0}),
    ("vgd", {"g": 3.0, "d": -3.0, "s": 1.0, "b": 1.0}),
    ("vgb", {"g": 2.0, "d": 0.0, "s": 0.0, "b": -4.0}),
    ("vds", {"g": 0.0, "d": 5.0, "s": -1.0, "b": 0.0}),
])
def test_stress_worst_pair(pair, voltages):
    time = np.linspace(0.0, 1e-6, 11)
    _, device = two_devices()
    nodes = {device.nodes[terminal]: value for terminal, value in voltages.items()}
    vectors = stress_vectors(time, nodes)
    value, worst = measure.device_stress(vectors, device)
    assert worst == pair
    assert value == pytest.approx(6.0)


def test_stress_peak_in_time():
    time = np.linspace(0.0, 1e-6, 11)
    first, _ = two_devices()
    vectors = stress_vectors(time, {"a_d": 1.0, "a_g": 0.0, "a_s": 0.0})
    vectors["v(a_g)"] = np.where(time == time[7], 5.25, 0.0)
    assert measure.device_stress(vectors, first)[0] == pytest.approx(5.25)


def test_stress_missing_gate_fails():
    time = np.linspace(0.0, 1e-6, 11)
    first, _ = two_devices()
    vectors = stress_vectors(time, {"a_d": 1.0, "a_s": 0.0})
    with pytest.raises(MeasureError, match=r"xa\.xm1: gate node a_g"):
        measure.device_stress(vectors, first)


# ============================================================================
# Junction record
# ============================================================================

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def well_device(name, drain, source, body, model=NFET):
    return Device(name, model, {"d": drain, "g": name + "_g", "s": source, "b": body})


def junction_vectors(time, waveforms):
    vectors = {"time": time}
    for node, value in waveforms.items():
        vectors[f"v({node})"] = np.broadcast_to(value, time.shape).astype(float)
    return vectors


def run_record(vectors, devices, kind):
    return measure.junction_record(vectors, devices, kind, {})


def spike(time, when, height, base):
    """Return base with height at the one sample nearest when, and that sample's time."""
    index = int(np.argmin(abs(time - when)))
    assert time[index] == pytest.approx(when, abs=1e-12)
    values = np.array(np.broadcast_to(base, time.shape), dtype=float)
    values[index] = height
    return values, float(time[index])


def pmos_supply(time=None, source=None):
    """Return supply vectors and a PMOS whose n-well is VOUT, its source 0.3 V below it."""
    vectors = supply_vectors(time)
    vout = vectors["v(vout)"]
    vectors["v(pa)"] = vout - 0.3 if source is None else source
    vectors["v(pb)"] = vout - 1.0
    vectors["v(xs.xmpa_g)"] = np.full_like(vout, 6.0)
    return vectors, well_device("xs.xmpa", "pb", "pa", "vout", model=PFET)


def phase_record(vectors, devices, kind="pplus"):
    phases = measure.supply_phases(vectors, ENABLE, DISABLE)
    return measure.junction_record(vectors, devices, kind, phases)


def test_supply_phases_known_edges():
    # EN crosses VDD/2 at 0.2005 us and, on the 2 ns samples, at 3.801 us. VOUT
    # reaches 4.9 V at 1.9 us.
    phases = measure.supply_phases(supply_vectors(), ENABLE, DISABLE)
    assert list(phases) == ["start", "rise", "regulation", "exit"]
    assert phases["start"][1] == pytest.approx(0.2005e-6, abs=1e-12)
    assert phases["rise"] == (phases["start"][1], pytest.approx(1.9e-6, abs=1e-12))
    assert phases["regulation"] == (phases["rise"][1], pytest.approx(3.801e-6, abs=1e-12))
    assert phases["exit"][0] == phases["regulation"][1]


def test_junction_pmos_step_in_regulation():
    vectors, device = pmos_supply()
    time = vectors["time"]
    step = (time >= 3.0e-6 - 1e-12) & (time < 3.2e-6)
    vectors["v(pa)"] = np.where(step, vectors["v(vout)"] + 0.7, vectors["v(pa)"])
    record = phase_record(vectors, [device])

    value, worst, terminal, when = record.worst("regulation")
    assert (value, worst.name, terminal) == (pytest.approx(0.7), "xs.xmpa", "s")
    assert when == pytest.approx(3.0e-6, abs=1e-12)
    assert record.value() == pytest.approx(0.7)
    for phase in ("start", "rise", "exit"):
        assert record.value(phase) == pytest.approx(-0.3), phase

    result = figures(vectors, [device, well_device("xs.xmna", "pa", "vdd", "vdd")])
    assert result["pplus_fwd_regulation_v"] == pytest.approx(0.7)
    assert result["pplus_fwd_rise_v"] == pytest.approx(-0.3)
    assert result["pplus_fwd_v"] == pytest.approx(0.7)


def test_junction_node_below_its_nwell_is_reverse():
    time = np.linspace(0.0, 1e-6, 11)
    vectors = junction_vectors(time, {"d": 4.2, "s": 3.0, "well": 5.0})
    pmos = well_device("xs.xmpa", "d", "s", "well", model=PFET)
    nmos = well_device("xs.xmna", "d", "s", "well")
    assert run_record(vectors, [pmos], "pplus").value() == pytest.approx(-0.8)
    assert run_record(vectors, [nmos], "nplus").value() == pytest.approx(2.0)


@pytest.mark.parametrize("drain, source, terminal", [(5.4, 4.4, "d"), (4.4, 5.4, "s")])
def test_junction_pmos_terminal(drain, source, terminal):
    time = np.linspace(0.0, 1e-6, 11)
    vectors = junction_vectors(time, {"d": drain, "s": source, "well": 5.0})
    pmos = well_device("xs.xmpa", "d", "s", "well", model=PFET)
    value, _, found, _ = run_record(vectors, [pmos], "pplus").worst("run")
    assert (value, found) == (pytest.approx(0.4), terminal)


def test_junction_nmos_known_dip():
    # The drain dips 0.5 V below the well at 0.3 us and later rises 0.9 V above it.
    time = np.linspace(0.0, 1e-6, 101)
    drain = 4.1 - 0.5 * np.exp(-((time - 0.3e-6) / 20e-9) ** 2) \
        + 0.9 * np.exp(-((time - 0.7e-6) / 20e-9) ** 2)
    device = well_device("xs.xmna", "a", "vin", "vin")
    vectors = junction_vectors(time, {"a": drain, "vin": 4.1})
    value, _, terminal, when = run_record(vectors, [device], "nplus").worst("run")
    assert (value, terminal) == (pytest.approx(0.5, abs=1e-9), "d")
    assert when == pytest.approx(0.3e-6)


def test_junction_nmos_source_side():
    time = np.linspace(0.0, 1e-6, 11)
    device = well_device("xs.xmra", "ga", "s_node", "well")
    source = np.where(np.arange(11) == 4, 3.25, 4.0)
    vectors = junction_vectors(time, {"ga": 5.0, "s_node": source, "well": 4.0})
    value, _, terminal, when = run_record(vectors, [device], "nplus").worst("run")
    assert (value, terminal, when) == (pytest.approx(0.75), "s", pytest.approx(0.4e-6))


@pytest.mark.parametrize("kind", ["nplus", "pplus"])
@pytest.mark.parametrize("order", ["worse first", "worse second"])
def test_junction_picks_worse_device_and_well(kind, order):
    time = np.linspace(0.0, 1e-6, 11)
    model, sign = measure.JUNCTIONS[kind]
    shallow = well_device("x1.xma", "a1", "w1", "w1", model)
    deep = well_device("x2.xma", "a2", "w2", "w2", model)
    same_well = well_device("x2.xmb", "b2", "w2", "w2", model)
    vectors = junction_vectors(time, {"w1": 2.0, "a1": 2.0 - sign * 0.3,
                                      "w2": 3.3, "a2": 3.3 - sign * 0.7, "b2": 3.3 - sign * 0.2})
    devices = [deep, same_well, shallow]
    if order == "worse second":
        devices.reverse()
    record = run_record(vectors, devices, kind)
    assert record.worst("run")[:3] == (pytest.approx(0.7), deep, "d")
    assert {body: peak[:3] for body, peak in record.peaks["run"].items()} == {
        "w1": (pytest.approx(0.3), shallow, "d"), "w2": (pytest.approx(0.7), deep, "d")}
    assert record.lines()[:3] == [
        f"{kind}_fwd_v worst: 0.7 V, x2.xma drain a2 at 0 us",
        f"{kind}_fwd_v well w1: 0.3 V, x1.xma drain a1 at 0 us",
        f"{kind}_fwd_v well w2: 0.7 V, x2.xma drain a2 at 0 us",
    ]


@pytest.mark.parametrize("when, phase", [
    (0.150e-6, "start"), (0.201e-6, "rise"), (1.898e-6, "rise"),
    (1.902e-6, "regulation"), (3.800e-6, "regulation"), (3.802e-6, "exit"),
])
def test_junction_phase_boundaries(when, phase):
    vectors, device = pmos_supply()
    time = vectors["time"]
    vectors["v(pa)"], at = spike(time, when, vectors["v(vout)"][np.argmin(abs(time - when))]
                                 + 0.6, vectors["v(pa)"])
    record = phase_record(vectors, [device])
    assert record.worst(phase)[0::3] == (pytest.approx(0.6), at)
    for other in set(measure.PHASES) - {phase}:
        assert record.value(other) == pytest.approx(-0.3), other


def test_junction_vout_never_reaches_target():
    vectors, device = pmos_supply()
    time = vectors["time"]
    vectors["v(vout)"] = np.minimum(vectors["v(vout)"], 4.5)
    vectors["v(pa)"] = vectors["v(vout)"] - 0.3
    vectors["v(pa)"], at = spike(time, 3.0e-6, 4.5 + 0.7, vectors["v(pa)"])
    phases = measure.supply_phases(vectors, ENABLE, DISABLE)
    assert phases["rise"] == (phases["start"][1], phases["exit"][0])
    record = measure.junction_record(vectors, [device], "pplus", phases)
    assert record.worst("rise")[0::3] == (pytest.approx(0.7), at)
    assert record.value("exit") == pytest.approx(-0.3)
    with pytest.raises(MeasureError, match="never reached 4.9 V"):
        record.value("regulation")
    assert "pplus_fwd_regulation_v not measured: VOUT never reached 4.9 V before disable" \
        in record.lines()

    result = figures(vectors, [device, well_device("xs.xmna", "pa", "vdd", "vdd")])
    assert isinstance(result["pplus_fwd_regulation_v"], NotReached)
    assert isinstance(result["nplus_fwd_regulation_v"], MeasureError)
    assert result["pplus_fwd_rise_v"] == pytest.approx(0.7)


def test_junction_without_enable_gives_the_run_only():
    vectors, device = pmos_supply()
    vectors["v(en)"] = np.zeros_like(vectors["time"])
    result = figures(vectors, [device])
    assert result["pplus_fwd_v"] == pytest.approx(-0.3)
    for phase in ("rise", "regulation", "exit"):
        assert isinstance(result[f"pplus_fwd_{phase}_v"], MeasureError), phase
        assert not isinstance(result[f"pplus_fwd_{phase}_v"], NotReached), phase


def test_junction_skips_grounded_nmos_body():
    time = np.linspace(0.0, 1e-6, 11)
    grounded = well_device("xl.xmno", "out", "0", "0")
    pmos = well_device("xs.xmpa", "pa", "vout", "vout", model=PFET)
    well = well_device("xs.xmna", "a", "vin", "vin")
    vectors = junction_vectors(time, {"out": -1.0, "pa": 3.0, "vout": 5.0, "a": 4.0,
                                      "vin": 4.1})
    assert run_record(vectors, [grounded, pmos, well], "nplus").value() == pytest.approx(0.1)
    assert run_record(vectors, [grounded, pmos, well], "pplus").value() == pytest.approx(0.0)
    with pytest.raises(MeasureError, match="no nfet_g5v0d10v5 with its body off ground"):
        run_record(vectors, [grounded, pmos], "nplus")
    with pytest.raises(MeasureError, match="no pfet_g5v0d10v5 in the netlist"):
        run_record(vectors, [grounded, well], "pplus")


def test_junction_missing_or_garbled_input_fails():
    time = np.linspace(0.0, 1e-6, 11)
    nmos = well_device("xs.xmna", "a", "vin", "vin")
    pmos = well_device("xs.xmpa", "vout", "a", "nw", model=PFET)
    with pytest.raises(MeasureError, match=r"xs\.xmna: drain node a"):
        run_record(junction_vectors(time, {"vin": 4.1}), [nmos], "nplus")
    with pytest.raises(MeasureError, match=r"xs\.xmna: bulk node vin"):
        run_record(junction_vectors(time, {"a": 4.1}), [nmos], "nplus")
    with pytest.raises(MeasureError, match=r"xs\.xmpa: bulk node nw"):
        run_record(junction_vectors(time, {"a": 4.1, "vout": 5.0}), [pmos], "pplus")
    vectors = junction_vectors(time, {"a": np.where(time > 0.5e-6, np.nan, 4.0), "vin": 4.1})
    with pytest.raises(MeasureError):
        run_record(vectors, [nmos], "nplus")


# ============================================================================
# Skip phase
# ============================================================================

SKIP_PERIOD = 40e-9
ACTIVE      = ((0.0, 480e-9), (880e-9, 1000e-9), (1030e-9, 1320e-9))


def cap_phase_vectors(active=ACTIVE, period=SKIP_PERIOD):
    """Return vectors whose PH1 and PH2 take turns within the active spans, both low elsewhere.

    On the 1 ns grid each edge crosses VDD/2 half a step before the span's
    ends, so rests from 479.5, 999.5 and 1319.5 ns.
    """
    time = np.linspace(0.0, 2e-6, 2001)
    inside = np.zeros(len(time), dtype=bool)
    for start, stop in active:
        inside |= (time >= start - 1e-15) & (time < stop - 1e-15)
    first_half = np.mod(time + 1e-15, period) < 0.5 * period
    return {"time": time, "v(vdd)": np.full_like(time, VDD),
            "v(p1)": np.where(inside & first_half, VDD, 0.0),
            "v(p2)": np.where(inside & ~first_half, VDD, 0.0)}


@pytest.mark.parametrize("period, spans", [
    (40e-9, [(519.5e-9, 879.5e-9), (1359.5e-9, 1.8e-6)]),
    (80e-9, [(559.5e-9, 879.5e-9), (1399.5e-9, 1.8e-6)]),
    (20e-9, [(499.5e-9, 879.5e-9), (1019.5e-9, 1029.5e-9), (1339.5e-9, 1.8e-6)]),
])
def test_skip_spans_follow_the_period(period, spans):
    found = measure.skip_phase(cap_phase_vectors(), (0.2e-6, 1.8e-6), ("p1", "p2"), period)
    assert found == [(pytest.approx(start, abs=1e-12), pytest.approx(stop, abs=1e-12))
                     for start, stop in spans]


def test_skip_either_phase_holds_it_off():
    # PH1 alone last falls at 459.5 ns, and PH2 alone is high from 599.5 to 649.5 ns.
    vectors = cap_phase_vectors()
    vectors["v(p2)"] = np.zeros_like(vectors["time"])
    found = measure.skip_phase(vectors, (0.2e-6, 1.8e-6), ("p1", "p2"), SKIP_PERIOD)
    assert found[0] == (pytest.approx(499.5e-9, abs=1e-12), pytest.approx(879.5e-9, abs=1e-12))
    vectors["v(p1)"] = np.zeros_like(vectors["time"])
    vectors["v(p2)"] = np.where((vectors["time"] > 599.5e-9) & (vectors["time"] < 649.5e-9),
                                VDD, 0.0)
    found = measure.skip_phase(vectors, (0.2e-6, 1.8e-6), ("p1", "p2"), SKIP_PERIOD)
    assert found == [(pytest.approx(0.2e-6, abs=1e-12), pytest.approx(599.5e-9, abs=1e-12)),
                     (pytest.approx(689.5e-9, abs=1e-12), pytest.approx(1.8e-6, abs=1e-12))]


def test_skip_none_in_regulation_is_not_reached():
    found = measure.skip_phase(cap_phase_vectors(), (0.1e-6, 0.45e-6), ("p1", "p2"),
                               SKIP_PERIOD)
    assert isinstance(found, NotReached) and "no skip" in str(found)
    regulation = NotReached("VOUT never reached 4.9 V before disable")
    assert measure.skip_phase(cap_phase_vectors(), regulation, ("p1", "p2"),
                              SKIP_PERIOD) is regulation


def test_skip_missing_input_fails():
    vectors = cap_phase_vectors()
    del vectors["v(p2)"]
    for found in (measure.skip_phase(vectors, (0.2e-6, 1.8e-6), ("p1", "p2"), SKIP_PERIOD),
                  measure.skip_phase(cap_phase_vectors(), (0.2e-6, 1.8e-6), ("p1", "p2"), None),
                  measure.skip_phase(cap_phase_vectors(), (0.2e-6, 1.8e-6),
                                     MeasureError("no clkgen"), SKIP_PERIOD)):
        assert isinstance(found, MeasureError) and not isinstance(found, NotReached), found


@pytest.mark.parametrize("first, second", [(0.7, 0.4), (0.4, 0.7)])
def test_skip_record_picks_the_worse_skip(first, second):
    # Forward bias in each skip, and more while the pump runs in regulation,
    # which the skip phase must leave out.
    vectors = cap_phase_vectors()
    time = vectors["time"]
    source = np.full_like(time, 4.7)
    source[np.argmin(abs(time - 700e-9))] = 5.0 + first
    source[np.argmin(abs(time - 1500e-9))] = 5.0 + second
    source[np.argmin(abs(time - 950e-9))] = 5.9
    vectors.update({"v(pa)": source, "v(pb)": np.full_like(time, 4.0),
                    "v(vout)": np.full_like(time, 5.0)})
    device = well_device("xs.xmpa", "pb", "pa", "vout", model=PFET)
    spans = measure.skip_phase(vectors, (0.2e-6, 1.8e-6), ("p1", "p2"), SKIP_PERIOD)
    record = measure.junction_record(vectors, [device], "pplus",
                                     {"regulation": (0.2e-6, 1.8e-6), "skip": spans})
    value, _, terminal, when = record.worst("skip")
    assert (value, terminal) == (pytest.approx(0.7), "s")
    assert when == pytest.approx(700e-9 if first > second else 1500e-9)
    assert record.value("regulation") == pytest.approx(0.9)
    assert any(line.startswith("pplus_fwd_skip_v well vout: 0.7 V") for line in record.lines())


def test_cap_phase_nodes_need_one_clock_generator(tmp_path):
    deck = write_netlist(tmp_path)
    assert measure.cap_phase_nodes(measure.read_netlist(deck)) == ("p1", "p2")
    deck = write_netlist(tmp_path, DECK.replace("xclk clk", "xclk2 clk q0 q1 q2 q3 clkgen\nxclk clk"))
    with pytest.raises(MeasureError, match="2 instances"):
        measure.cap_phase_nodes(measure.read_netlist(deck))
    deck = write_netlist(tmp_path, DECK.replace("xclk clk p0 p1 p2 p3 clkgen\n", ""))
    with pytest.raises(MeasureError, match="0 instances"):
        measure.cap_phase_nodes(measure.read_netlist(deck))


# ============================================================================
# Command line
# ============================================================================

def bench_folder(tmp_path, vectors, saved=True):
    write_netlist(tmp_path)
    vectors = dict(vectors)
    if saved:
        for node in ("xtop.na", "en", "vdd", "vout", "p1", "p2"):
            if f"v({node})" not in vectors:
                vectors[f"v({node})"] = np.zeros_like(vectors["time"])
        vectors["v(xtop.na)"] = np.full_like(vectors["time"], 5.2)
    write_raw(tmp_path / "supply.raw", vectors)
    return tmp_path


def run_main(monkeypatch, capsys, folder, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_ILOAD", "1e-05")
    monkeypatch.setenv("SIGNOFF_FCLK", "33000000.0")
    status = measure.main(["supply", *arguments])
    output = capsys.readouterr()
    lines = dict(line.split(" = ") for line in output.out.splitlines())
    return status, {name: float(value) for name, value in lines.items()}, output.err


def test_cli_prints_every_figure(tmp_path, monkeypatch, capsys):
    folder = bench_folder(tmp_path, supply_vectors())
    status, printed, error = run_main(monkeypatch, capsys, folder, "--enable", "0.2u",
                                      "--disable", "3.8u")
    assert status == 0
    assert list(printed) == ["t_rise_us", "vout_mean_v", "ripple_mv", "stress_v",
                             "exit_dv_v", "iavg_ua", "vout_peak_v", "idisabled_ua",
                             "nplus_fwd_v", "nplus_fwd_rise_v", "nplus_fwd_regulation_v",
                             "nplus_fwd_exit_v", "nplus_fwd_skip_v",
                             "pplus_fwd_v", "pplus_fwd_rise_v", "pplus_fwd_regulation_v",
                             "pplus_fwd_exit_v", "pplus_fwd_skip_v"]
    assert printed["t_rise_us"] == pytest.approx(1.6995, abs=1e-5)
    assert printed["stress_v"] == pytest.approx(5.2)
    assert printed["iavg_ua"] == pytest.approx(20.0)
    assert printed["idisabled_ua"] == pytest.approx(10.0)

    # xtop.xstage2.xm3 has its p-well on xtop.na (5.2 V) and its drain on VOUT,
    # which starts at 1.5 V. xtop.xstage1.xm2 has its drain on xtop.na and its
    # n-well on VDD.
    assert printed["nplus_fwd_v"] == pytest.approx(3.7)
    assert printed["pplus_fwd_v"] == pytest.approx(3.7)
    assert "nplus_fwd_v worst: 3.7 V, xtop.xstage2.xm3 drain vout at 0 us" in error
    assert "nplus_fwd_start_v well en: " in error
    assert "pplus_fwd_exit_v well vdd: 3.7 V, xtop.xstage1.xm2 drain xtop.na at 3.802 us" \
        in error


def test_cli_junction_record_names_the_well(tmp_path, monkeypatch, capsys):
    vectors = supply_vectors()
    time, vout = vectors["time"], vectors["v(vout)"]
    vectors["v(xstage1.g)"] = np.zeros_like(time)
    vectors["v(xstage1.b)"] = np.zeros_like(time)
    vectors["v(xstage1.a)"], _ = spike(time, 1.0e-6, 0.9, 2.0)
    vectors["v(nwell)"] = np.where(time < 3.8e-6 + 1e-9, vout + 0.6, vout - 0.4)
    vectors["v(ph1)"] = vectors["v(ph2)"] = np.zeros_like(time)
    write_raw(tmp_path / "supply.raw", vectors)
    status, printed, error = run_main(monkeypatch, capsys, tmp_path,
                                      "--deck", os.path.join(CASES, "junction_wells.sp"))
    assert status == 0, error
    expected = {
        "nplus_fwd_v": 0.6, "nplus_fwd_rise_v": 0.6,
        "nplus_fwd_regulation_v": 0.0, "nplus_fwd_exit_v": 0.0,
        "pplus_fwd_v": 0.4, "pplus_fwd_rise_v": -0.101,
        "pplus_fwd_regulation_v": -0.6, "pplus_fwd_exit_v": 0.4,
        "nplus_fwd_skip_v": 0.0, "pplus_fwd_skip_v": -0.6,
    }
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, abs=1e-6), name
    assert "nplus_fwd_rise_v well vdd: 0.6 V, xstage1.xmna drain xstage1.a at 1 us" in error
    assert "pplus_fwd_exit_v well nwell: 0.4 V, xstage1.xmpa drain vout at 3.802 us" in error
    assert "well vout" not in error


def test_cli_unreached_figure_is_not_printed(tmp_path, monkeypatch, capsys):
    vectors = supply_vectors()
    vectors["v(vout)"] = np.minimum(vectors["v(vout)"], 4.5)
    folder = bench_folder(tmp_path, vectors)
    status, printed, error = run_main(monkeypatch, capsys, folder)
    assert status == 0
    for name in ("t_rise_us", "nplus_fwd_regulation_v", "pplus_fwd_regulation_v",
                 "nplus_fwd_skip_v", "pplus_fwd_skip_v"):
        assert name not in printed
        assert f"measure: {name} not printed: " in error
    assert printed["vout_peak_v"] == pytest.approx(4.5)
    assert "pplus_fwd_rise_v" in printed


def regulation_phases(vectors, rest=None):
    """Set PH1 and PH2 to take turns every 30.3 ns, resting both low within rest."""
    time = vectors["time"]
    period = 1 / 33e6
    first_half = np.mod(time, period) < 0.5 * period
    running = np.ones(len(time), dtype=bool)
    if rest is not None:
        running = (time < rest[0]) | (time >= rest[1])
    vectors["v(p1)"] = np.where(running & first_half, VDD, 0.0)
    vectors["v(p2)"] = np.where(running & ~first_half, VDD, 0.0)
    return vectors


def test_cli_skip_figures(tmp_path, monkeypatch, capsys):
    # The worst p+ junction is xtop.xstage2.xm2's drain on VOUT over its n-well
    # on VDD (1.5 V). VOUT steps to 5.6 V in the rest from 3.0 to 3.2 us, and
    # to 5.9 V at 2.5 us while the clock runs.
    vectors = regulation_phases(supply_vectors(), rest=(3.0e-6, 3.2e-6))
    time = vectors["time"]
    vout = np.where((time > 3.1e-6) & (time < 3.15e-6), 5.6, vectors["v(vout)"])
    vectors["v(vout)"] = np.where((time > 2.5e-6) & (time < 2.51e-6), 5.9, vout)
    folder = bench_folder(tmp_path, vectors)
    status, printed, error = run_main(monkeypatch, capsys, folder)
    assert status == 0, error
    assert printed["pplus_fwd_skip_v"] == pytest.approx(4.1)
    assert printed["pplus_fwd_regulation_v"] == pytest.approx(4.4)
    assert "pplus_fwd_skip_v worst: 4.1 V, xtop.xstage2.xm2 drain vout at 3.1" in error
    assert "measure: skip spans: 1, 0.1697 us of the 1.901 us in regulation" in error


def test_cli_no_skip_is_not_printed(tmp_path, monkeypatch, capsys):
    folder = bench_folder(tmp_path, regulation_phases(supply_vectors()))
    status, printed, error = run_main(monkeypatch, capsys, folder)
    assert status == 0, error
    for name in ("nplus_fwd_skip_v", "pplus_fwd_skip_v"):
        assert name not in printed
        assert f"measure: {name} not printed: no skip in regulation" in error
    assert "pplus_fwd_regulation_v" in printed


def test_cli_skip_without_phase_or_clock_fails(tmp_path, monkeypatch, capsys):
    vectors = regulation_phases(supply_vectors(), rest=(3.0e-6, 3.2e-6))
    folder = bench_folder(tmp_path, vectors)
    monkeypatch.delenv("SIGNOFF_FCLK", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_ILOAD", "1e-05")
    assert measure.main(["supply"]) == 1
    output = capsys.readouterr()
    assert "pplus_fwd_skip_v" not in output.out and "pplus_fwd_regulation_v" in output.out
    assert "pplus_fwd_skip_v failed: clock frequency not given" in output.err

    vectors = read_raw(folder / "supply.raw")
    del vectors["v(p2)"]
    write_raw(folder / "supply.raw", vectors)
    status, printed, error = run_main(monkeypatch, capsys, folder)
    assert status == 1 and "pplus_fwd_skip_v" not in printed
    assert "pplus_fwd_skip_v failed: vector v(p2) is not in the raw file" in error


def test_cli_unsaved_gate_fails(tmp_path, monkeypatch, capsys):
    folder = bench_folder(tmp_path, supply_vectors(), saved=False)
    status, printed, error = run_main(monkeypatch, capsys, folder)
    assert status != 0
    assert "stress_v" not in printed and "nplus_fwd_v" not in printed
    assert "pplus_fwd_exit_v" not in printed
    assert "xtop.xstage1.xm1: drain node xtop.na has no saved vector v(xtop.na)" in error


def test_cli_disabled_current_needs_the_sink(tmp_path, monkeypatch, capsys):
    folder = bench_folder(tmp_path, supply_vectors())
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.delenv("SIGNOFF_ILOAD", raising=False)
    assert measure.main(["supply"]) == 1
    output = capsys.readouterr()
    assert "idisabled_ua" not in output.out and "sink current not given" in output.err

    monkeypatch.setenv("SIGNOFF_ILOAD", "ten")
    with pytest.raises(SystemExit) as stop:
        measure.main(["supply"])
    assert stop.value.code != 0


def test_cli_missing_raw_fails(tmp_path, monkeypatch, capsys):
    write_netlist(tmp_path)
    status, printed, error = run_main(monkeypatch, capsys, tmp_path)
    assert status != 0 and not printed
    assert "supply.raw" in error


def test_cli_truncated_raw_fails(tmp_path, monkeypatch, capsys):
    folder = bench_folder(tmp_path, supply_vectors())
    raw = folder / "supply.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    status, printed, error = run_main(monkeypatch, capsys, folder)
    assert status != 0 and not printed
    assert "truncated" in error


def test_saves_lists_every_terminal(tmp_path):
    deck = write_netlist(tmp_path, DECK)
    result = subprocess.run([sys.executable, "-m", "gwabs.measure", "saves", str(deck)],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("*")]
    assert lines == [".save v(xtop.na)", ".save v(en)", ".save v(vdd)", ".save v(vout)",
                     ".save v(p1)", ".save v(p2)"]


def test_saves_fails_on_missing_include(tmp_path):
    deck = write_netlist(tmp_path, DECK.replace(".include cells.spice",
                                                ".include cells.spice\n.include saves.spice"))
    result = subprocess.run([sys.executable, "-m", "gwabs.measure", "saves", str(deck)],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode != 0 and not result.stdout
    assert "saves.spice" in result.stderr


# ----------------------------------------------------------------------------
# Plates
# ----------------------------------------------------------------------------
PLATE_STEP = 10e-12


def plate(edges, start_high, stop=40e-9, slope=0.2e-9):
    """Return (time, values) of a 0 to 1 V plate toggling at edges (s)."""
    time = np.arange(0.0, stop, PLATE_STEP)
    level = 1.0 if start_high else 0.0
    values = np.full_like(time, level)
    for edge in edges:
        target = 1.0 - level
        ramp = np.clip((time - edge) / slope + 0.5, 0.0, 1.0)
        values = np.where(time >= edge - slope / 2, level + (target - level) * ramp, values)
        level = target
    return time, values


def test_level_crossings_known_edges():
    time, values = plate([10e-9, 20e-9], start_high=False)
    rises, falls = measure.level_crossings(time, values, 0.5)
    assert rises == pytest.approx([10e-9], abs=1e-12)
    assert falls == pytest.approx([20e-9], abs=1e-12)


def test_plate_windows_rising_plate_leads():
    time, first = plate([10e-9, 30e-9], start_high=False)
    _, second = plate([10.3e-9, 29.9e-9], start_high=True)
    windows = measure.plate_windows(time, first, second, 0.5, 2e-9)
    assert sorted(windows) == pytest.approx([0.1e-9, 0.3e-9], abs=2e-12)


def test_plate_windows_falling_plate_leads_is_negative():
    time, first = plate([10e-9], start_high=False)
    _, second = plate([9.6e-9], start_high=True)
    assert measure.plate_windows(time, first, second, 0.5, 2e-9) == pytest.approx([-0.4e-9],
                                                                                  abs=2e-12)


def test_plate_windows_either_order_of_plates():
    time, first = plate([10e-9, 30e-9], start_high=False)
    _, second = plate([10.5e-9, 29.8e-9], start_high=True)
    forward = measure.plate_windows(time, first, second, 0.5, 2e-9)
    backward = measure.plate_windows(time, second, first, 0.5, 2e-9)
    assert max(forward) == max(backward) == pytest.approx(0.5e-9, abs=2e-12)
    assert min(forward) == min(backward) == pytest.approx(0.2e-9, abs=2e-12)


def test_plate_windows_fall_without_near_rise_fails():
    time, first = plate([10e-9], start_high=False)
    _, second = plate([25e-9], start_high=True)
    with pytest.raises(MeasureError, match="nearest rise"):
        measure.plate_windows(time, first, second, 0.5, 2e-9)


def test_plate_windows_without_edges_fails():
    time, first = plate([], start_high=False)
    _, second = plate([], start_high=True)
    with pytest.raises(MeasureError, match="no plate fall"):
        measure.plate_windows(time, first, second, 0.5, 2e-9)


def test_both_low_known_span_in_either_order():
    time, first = plate([10e-9, 30e-9], start_high=True)
    _, second = plate([10.6e-9, 31e-9], start_high=False)
    assert measure.both_low(time, first, second, 0.5) == pytest.approx(0.6e-9, abs=2e-12)
    assert measure.both_low(time, second, first, 0.5) == pytest.approx(0.6e-9, abs=2e-12)


def test_both_low_zero_when_rising_plate_leads():
    time, first = plate([10e-9], start_high=False)
    _, second = plate([10.3e-9], start_high=True)
    assert measure.both_low(time, first, second, 0.5) == 0.0


def test_plate_measures_fail_on_garbled_samples():
    time, first = plate([10e-9], start_high=False)
    _, second = plate([10.3e-9], start_high=True)
    second[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.plate_windows(time, first, second, 0.5, 2e-9)
    with pytest.raises(MeasureError, match="not finite"):
        measure.both_low(time, first, second, 0.5)
    with pytest.raises(MeasureError, match="times against"):
        measure.level_crossings(time, first[:-5], 0.5)
