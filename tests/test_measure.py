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
from gwabs.raw import write_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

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
"""

DECK = """\
* supply test deck
.lib sky130.lib.spice tt
.include cells.spice
vsupply vdd 0 1.5
xtop en vout vdd core  $ core under test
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

def figures(vectors, devices=()):
    results = dict(measure.supply_figures(vectors, list(devices), ENABLE, DISABLE))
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


def test_no_crossing_and_no_enable_fail():
    vectors = supply_vectors()
    vectors["v(vout)"] = np.minimum(vectors["v(vout)"], 4.5)
    assert isinstance(figures(vectors)["t_rise_us"], NotReached)

    vectors = supply_vectors()
    vectors["v(en)"] = np.zeros_like(vectors["time"])
    result = figures(vectors)
    for name in ("t_rise_us", "vout_mean_v", "ripple_mv", "iavg_ua", "exit_dv_v"):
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
    with pytest.raises(MeasureError, match="nocore"):
        measure.find_devices(measure.read_netlist(deck))
    deck = write_netlist(tmp_path, DECK.replace("cells.spice", "absent.spice"))
    with pytest.raises(MeasureError, match="absent.spice"):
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
    with pytest.raises(MeasureError, match="nocore"):
        measure.replace_subcircuits(measure.read_netlist(deck), tmp_path / "drawn.spice")
    (tmp_path / "empty.spice").write_text("* nothing drawn\n")
    with pytest.raises(MeasureError, match="no subcircuit"):
        measure.replace_subcircuits(measure.read_netlist(deck), tmp_path / "empty.spice")
    with pytest.raises(OSError):
        measure.replace_subcircuits(measure.read_netlist(deck), tmp_path / "absent.spice")


def stress_vectors(time, voltages):
    vectors = {"time": time}
    for node, value in voltages.items():
        vectors[f"v({node})"] = np.full_like(time, value)
    return vectors


def two_devices():
    first = measure.Device("xa.xm1", "sky130_fd_pr__nfet_g5v0d10v5",
                           {"d": "a_d", "g": "a_g", "s": "a_s", "b": "0"})
    second = measure.Device("xb.xm1", "sky130_fd_pr__pfet_g5v0d10v5",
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
# Junction forward bias
# ============================================================================

def well_device(name, drain, source, body, model="sky130_fd_pr__nfet_g5v0d10v5"):
    return measure.Device(name, model, {"d": drain, "g": name + "_g", "s": source, "b": body})


def junction_vectors(time, waveforms):
    vectors = {"time": time}
    for node, value in waveforms.items():
        vectors[f"v({node})"] = np.broadcast_to(value, time.shape).astype(float)
    return vectors


def test_junction_known_dip():
    # The drain dips 0.5 V below the well at 0.3 us and later rises 0.9 V above it.
    time = np.linspace(0.0, 1e-6, 101)
    drain = 4.1 - 0.5 * np.exp(-((time - 0.3e-6) / 20e-9) ** 2) \
        + 0.9 * np.exp(-((time - 0.7e-6) / 20e-9) ** 2)
    device = well_device("xs.xmna", "a", "vin", "vin")
    vectors = junction_vectors(time, {"a": drain, "vin": 4.1})
    record = measure.junction_forward(vectors, [device])
    assert record.value == pytest.approx(0.5, abs=1e-9)
    assert record.terminal == "d"
    assert record.time == pytest.approx(0.3e-6)


def test_junction_source_side():
    time = np.linspace(0.0, 1e-6, 11)
    device = well_device("xs.xmra", "ga", "s_node", "well")
    source = np.where(np.arange(11) == 4, 3.25, 4.0)
    vectors = junction_vectors(time, {"ga": 5.0, "s_node": source, "well": 4.0})
    record = measure.junction_forward(vectors, [device])
    assert record.value == pytest.approx(0.75)
    assert record.terminal == "s"


@pytest.mark.parametrize("order", ["worse first", "worse second"])
def test_junction_picks_worse_device_and_body(order):
    time = np.linspace(0.0, 1e-6, 11)
    shallow = well_device("x1.xmna", "a1", "v1", "v1")
    deep = well_device("x2.xmna", "a2", "v2", "v2")
    same_well = well_device("x2.xmnb", "b2", "v2", "v2")
    vectors = junction_vectors(time, {"a1": 1.7, "v1": 2.0, "a2": 2.6, "v2": 3.3, "b2": 3.1})
    devices = [deep, same_well, shallow]
    if order == "worse second":
        devices.reverse()
    record = measure.junction_forward(vectors, devices)
    assert record.value == pytest.approx(0.7)
    assert record.device.name == "x2.xmna"
    assert record.by_body == {"v1": (pytest.approx(0.3), "x1.xmna", "d"),
                              "v2": (pytest.approx(0.7), "x2.xmna", "d")}
    assert record.lines()[0].startswith("junction_fwd_v worst x2.xmna: body v2 0.7 V above drain a2")


def test_junction_skips_grounded_body_and_pmos():
    time = np.linspace(0.0, 1e-6, 11)
    grounded = well_device("xl.xmno", "out", "0", "0")
    pmos = well_device("xs.xmpa", "pa", "vout", "vout", model="sky130_fd_pr__pfet_g5v0d10v5")
    well = well_device("xs.xmna", "a", "vin", "vin")
    vectors = junction_vectors(time, {"out": -1.0, "pa": 3.0, "vout": 5.0, "a": 4.0,
                                      "vin": 4.1})
    record = measure.junction_forward(vectors, [grounded, pmos, well])
    assert record.value == pytest.approx(0.1)
    with pytest.raises(MeasureError, match="body off ground"):
        measure.junction_forward(vectors, [grounded, pmos])


def test_junction_reverse_bias_is_negative():
    time = np.linspace(0.0, 1e-6, 11)
    device = well_device("xs.xmna", "a", "vin", "vin")
    vectors = junction_vectors(time, {"a": 4.5, "vin": 4.1})
    assert measure.junction_forward(vectors, [device]).value == pytest.approx(0.0)
    device = well_device("xs.xmna", "a", "s_high", "vin")
    vectors = junction_vectors(time, {"a": 4.5, "vin": 4.1, "s_high": 4.3})
    assert measure.junction_forward(vectors, [device]).value == pytest.approx(-0.2)


def test_junction_missing_or_garbled_input_fails():
    time = np.linspace(0.0, 1e-6, 11)
    device = well_device("xs.xmna", "a", "vin", "vin")
    with pytest.raises(MeasureError, match=r"xs\.xmna: drain node a"):
        measure.junction_forward(junction_vectors(time, {"vin": 4.1}), [device])
    with pytest.raises(MeasureError, match=r"xs\.xmna: bulk node vin"):
        measure.junction_forward(junction_vectors(time, {"a": 4.1}), [device])
    vectors = junction_vectors(time, {"a": np.where(time > 0.5e-6, np.nan, 4.0), "vin": 4.1})
    with pytest.raises(MeasureError):
        measure.junction_forward(vectors, [device])


# ============================================================================
# Command line
# ============================================================================

def bench_folder(tmp_path, vectors, saved=True):
    write_netlist(tmp_path)
    vectors = dict(vectors)
    if saved:
        for node in ("xtop.na", "en", "vdd", "vout"):
            if f"v({node})" not in vectors:
                vectors[f"v({node})"] = np.zeros_like(vectors["time"])
        vectors["v(xtop.na)"] = np.full_like(vectors["time"], 5.2)
    write_raw(tmp_path / "supply.raw", vectors)
    return tmp_path


def run_main(monkeypatch, capsys, folder, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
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
                             "exit_dv_v", "iavg_ua", "vout_peak_v", "junction_fwd_v"]
    assert printed["t_rise_us"] == pytest.approx(1.6995, abs=1e-5)
    assert printed["stress_v"] == pytest.approx(5.2)
    assert printed["iavg_ua"] == pytest.approx(20.0)

    # xtop.xstage2.xm3 has its well on xtop.na (5.2 V) and its drain on VOUT,
    # which starts at 1.5 V.
    assert printed["junction_fwd_v"] == pytest.approx(3.7)
    assert "junction_fwd_v worst xtop.xstage2.xm3: body xtop.na 3.7 V above drain vout" in error
    assert "junction_fwd_v body en: " in error


def test_cli_unreached_figure_is_not_printed(tmp_path, monkeypatch, capsys):
    vectors = supply_vectors()
    vectors["v(vout)"] = np.minimum(vectors["v(vout)"], 4.5)
    folder = bench_folder(tmp_path, vectors)
    status, printed, error = run_main(monkeypatch, capsys, folder)
    assert status == 0
    assert "t_rise_us" not in printed
    assert "t_rise_us" in error
    assert printed["vout_peak_v"] == pytest.approx(4.5)


def test_cli_unsaved_gate_fails(tmp_path, monkeypatch, capsys):
    folder = bench_folder(tmp_path, supply_vectors(), saved=False)
    status, printed, error = run_main(monkeypatch, capsys, folder)
    assert status != 0
    assert "stress_v" not in printed and "junction_fwd_v" not in printed
    assert "xtop.xstage1.xm1: drain node xtop.na has no saved vector v(xtop.na)" in error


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
    assert lines == [".save v(xtop.na)", ".save v(en)", ".save v(vdd)", ".save v(vout)"]


def test_saves_fails_on_missing_include(tmp_path):
    deck = write_netlist(tmp_path, DECK.replace(".include cells.spice",
                                                ".include cells.spice\n.include saves.spice"))
    result = subprocess.run([sys.executable, "-m", "gwabs.measure", "saves", str(deck)],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode != 0 and not result.stdout
    assert "saves.spice" in result.stderr
