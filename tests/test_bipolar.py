# ----------------------------------------------------------------------------
# test_bipolar.py - kit bipolars under the 5 V devices
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

from gwabs import bipolar
from gwabs.bipolar import NPN, PNP, BipolarError
from gwabs.measure import MeasureError, NotReached
from gwabs.netlist import NetlistError
from gwabs.ngspice import RunError
from gwabs.raw import read_raw, write_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BENCH = os.path.join(ROOT, "benches", "bipolar.py")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def added(text, cell=None, form="kept", kind="XQ"):
    """Return the (pins, model or value) of every X or V element that add_bipolars put in."""
    before = set(text.splitlines())
    lines = [line for line in bipolar.add_bipolars(text, cell, form).splitlines()
             if line not in before and line.startswith(kind)]
    return [(tuple(line.split()[1:-1]), line.split()[-1]) for line in lines]


def load_bench():
    spec = importlib.util.spec_from_file_location("bipolar_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# ============================================================================
# Placement
# ============================================================================

def test_two_devices_known_pins():
    assert added(case("bipolar_two_devices.spice")) == [
        (("VIN", "VIN", "a", "VSS"), NPN),
        (("QSUB_VOUT", "VOUT", "a"), PNP),
    ]
    assert added(case("bipolar_two_devices.spice"), kind="VQ") == [(("QSUB_VOUT", "VSS"), "0")]


def test_areas_give_one_and_three_emitters():
    instances = added(case("bipolar_areas.spice"))
    assert instances.count((("VIN", "VIN", "a", "VSS"), NPN)) == 3
    assert instances.count((("VIN", "VIN", "g2", "VSS"), NPN)) == 1
    assert instances.count((("QSUB_VOUT", "VOUT", "a"), PNP)) == 3
    assert instances.count((("QSUB_VOUT", "VOUT", "g2"), PNP)) == 1
    assert len(instances) == 8


@pytest.mark.parametrize("area, emitter, count", [
    (0.29, 1.0, 1), (1.45, 1.0, 1), (2.6, 1.0, 3), (3.4, 1.0, 3), (34.0, 11.56, 3),
    (5.0, 11.56, 1), (0.0, 11.56, 1)])
def test_emitter_count(area, emitter, count):
    assert bipolar.emitter_count(area, emitter) == count


def test_net_on_its_body_gets_none():
    emitters = [pins[2] for pins, _ in added(case("bipolar_two_devices.spice"))]
    assert "VIN" not in emitters and "VOUT" not in emitters


def test_separate_well_is_pnp_base():
    assert sorted(added(case("bipolar_separate_well.spice"))) == sorted([
        (("VIN", "VIN", "a", "VSS"), NPN),
        (("QSUB_NW", "NW", "a"), PNP),
        (("QSUB_NW", "NW", "VOUT"), PNP),
    ])


def test_tub_on_its_pwell_net():
    assert sorted(added(case("bipolar_two_stages.spice"))) == sorted([
        (("VIN", "VIN", "a1", "VSS"), NPN),
        (("PW2", "PW2", "a2", "VSS"), NPN),
        (("PW2", "PW2", "V1", "VSS"), NPN),
        (("QSUB_V1", "V1", "a1"), PNP),
        (("QSUB_V2", "V2", "a2"), PNP),
    ])


def test_substrate_source_for_each_nwell():
    text = bipolar.add_bipolars(case("bipolar_two_stages.spice"))
    assert added(case("bipolar_two_stages.spice"), kind="VQ") == [
        (("QSUB_V1", "VSS"), "0"), (("QSUB_V2", "VSS"), "0")]
    assert bipolar.substrate_sources(text) == ["VQSUB_V1", "VQSUB_V2"]
    assert bipolar.substrate_sources(case("bipolar_two_stages.spice")) == []


@pytest.mark.parametrize("old, new", [("X4 V2", "X4 QSUB_V2"),
                                      (".ends", "VQSUB_V1 V1 VSS 0\n.ends")])
def test_substrate_name_taken_fails(old, new):
    with pytest.raises(BipolarError, match="already taken"):
        bipolar.add_bipolars(case("bipolar_two_stages.spice").replace(old, new, 1))


def test_text_kept_and_bipolars_inside_subcircuit():
    text = case("bipolar_two_devices.spice")
    result = bipolar.add_bipolars(text).splitlines()
    assert [line for line in result if line in text.splitlines()] == text.splitlines()
    assert result[-1].startswith(".ends")
    assert result[-2] == "VQSUB_VOUT QSUB_VOUT VSS 0"
    assert result[-4].split()[-1] == PNP


def test_no_multiplier():
    result = bipolar.add_bipolars(case("bipolar_areas.spice"))
    assert " m=" not in result.lower() and "mult" not in result.lower()


def test_only_named_cell():
    text = case("bipolar_thin_only.spice") + case("bipolar_two_devices.spice")
    assert len(added(text, "stage")) == 2
    assert len(added(text, "stage", kind="VQ")) == 1
    with pytest.raises(BipolarError, match="no subcircuit"):
        bipolar.add_bipolars(text, "core")


# ============================================================================
# Junctions counted once
# ============================================================================

def test_once_zeroes_emitter_terminals_only():
    text = case("bipolar_once.spice")
    result = bipolar.add_bipolars(text, form="once").splitlines()
    assert result[:len(text.splitlines()) - 1] == [
        "* emitter terminals of a stage, with a thin device and a grounded NMOS",
        ".subckt stage VIN VOUT G VSS",
        "X1 a G VIN VIN sky130_fd_pr__nfet_g5v0d10v5 ad=0 pd=0 as=1.45 ps=10.58 w=5 l=0.5",
        "X2 VOUT G a VOUT sky130_fd_pr__pfet_g5v0d10v5 AD=11.56 PD=20.58",
        "+ AS = 0 ps=0 w=10 l=0.5 $ source on the pump node",
        "X3 ga gb VIN VIN sky130_fd_pr__nfet_g5v0d10v5 ad=0 pd=0 as=0.29 ps=2.58 w=1 l=0.5",
        "X4 VOUT G b VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5",
        "X5 b G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15",
    ]
    assert result[len(text.splitlines()) - 1] == \
        "* kit bipolars under the 5 V devices, each junction counted once"
    assert result[-1] == ".ends stage"


def test_once_and_kept_place_the_same_bipolars():
    text = case("bipolar_once.spice")
    assert added(text, form="once") == added(text, form="kept")
    assert added(text, form="once", kind="VQ") == [(("QSUB_VOUT", "VSS"), "0")]
    kept = bipolar.add_bipolars(text, form="kept").splitlines()
    assert kept[:len(text.splitlines()) - 1] == text.splitlines()[:-1]


@pytest.mark.parametrize("old, missing", [(" pd=10.58 as=1.45", " as=1.45"),
                                          ("+ AS = 1.45 ps=20.58", "+ AS = 1.45")])
def test_once_terminal_without_perimeter_fails(old, missing):
    text = case("bipolar_once.spice").replace(old, missing, 1)
    assert added(text, form="kept")
    with pytest.raises(BipolarError, match=r"no p[ds]"):
        bipolar.add_bipolars(text, form="once")


def test_once_key_split_from_its_value_fails():
    text = case("bipolar_once.spice").replace("+ AS = 1.45", "+ AS =\n+ 1.45", 1)
    with pytest.raises(BipolarError, match="cannot set"):
        bipolar.add_bipolars(text, form="once")


def test_unknown_form_fails():
    with pytest.raises(BipolarError, match="form"):
        bipolar.add_bipolars(case("bipolar_once.spice"), form="twice")


# ============================================================================
# Broken netlists
# ============================================================================

def test_missing_ad_fails():
    with pytest.raises(BipolarError, match="no ad"):
        bipolar.add_bipolars(case("bipolar_missing_ad.spice"))


@pytest.mark.parametrize("text", ["", "* title only\n"])
def test_empty_netlist_fails(text):
    with pytest.raises(BipolarError, match="no g5v0d10v5"):
        bipolar.add_bipolars(text)


def test_thin_devices_only_fail():
    with pytest.raises(BipolarError, match="no g5v0d10v5"):
        bipolar.add_bipolars(case("bipolar_thin_only.spice"))


def test_three_pin_device_fails():
    with pytest.raises(BipolarError, match="d g s b"):
        bipolar.add_bipolars(case("bipolar_three_pins.spice"))


@pytest.mark.parametrize("old, new", [("ad=1.45", "ad=1.45p"), ("ad=1.45", "ad=x"),
                                      ("X1 a", "1 a"), (".ends stage", "")])
def test_garbled_line_fails(old, new):
    with pytest.raises(BipolarError):
        bipolar.add_bipolars(case("bipolar_two_devices.spice").replace(old, new, 1))


def test_command_line_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gwabs.bipolar", str(tmp_path / "none")],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode != 0 and not result.stdout


# ============================================================================
# Bench
# ============================================================================

def test_loss_known_answer():
    bench = load_bench()
    assert bench.loss_pct(80.0, 60.0) == pytest.approx(25.0)
    assert bench.loss_pct(40.0, 44.0) == pytest.approx(-10.0)


@pytest.mark.parametrize("currents, worst", [
    ({2.0: (80.0, 60.0), 5.0: (40.0, 38.0)}, 25.0),
    ({2.0: (80.0, 76.0), 5.0: (40.0, 30.0)}, 25.0)])
def test_worst_loss_either_point(currents, worst):
    assert load_bench().worst_loss(currents) == pytest.approx(worst)


@pytest.mark.parametrize("kept, once, worst", [
    ((80.0, 60.0, 40.0, 39.0), (80.0, 84.0, 40.0, 38.0), ("kept", 25.0)),
    ((80.0, 84.0, 40.0, 38.0), (80.0, 60.0, 40.0, 39.0), ("once", 25.0))])
def test_core_losses_of_each_form(kept, once, worst):
    currents = {}
    for form, (extracted_2v0, form_2v0, extracted_5v0, form_5v0) in (("kept", kept),
                                                                    ("once", once)):
        currents[2.0, "extracted"], currents[2.0, form] = extracted_2v0, form_2v0
        currents[5.0, "extracted"], currents[5.0, form] = extracted_5v0, form_5v0
    losses = load_bench().core_losses(currents)
    other = "once" if worst[0] == "kept" else "kept"
    assert losses[f"bjt_loss_{worst[0]}_pct"] == pytest.approx(worst[1])
    assert losses[f"bjt_loss_{other}_pct"] == pytest.approx(5.0)
    assert losses["bjt_loss_pct"] == pytest.approx(worst[1])


@pytest.mark.parametrize("currents", [{}, {2.0: (0.0, 1.0)}, {2.0: (-5.0, -4.0)}])
def test_worst_loss_without_current_fails(currents):
    with pytest.raises(RunError):
        load_bench().worst_loss(currents)


def run_bench(tmp_path, netlist):
    environment = os.environ | {
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_HEADER": os.path.join(CASES, "bipolar_stub_models.spice"),
        "SIGNOFF_VDD": "1.35", "SIGNOFF_FCLK": "33e6"}
    result = subprocess.run([sys.executable, BENCH], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_bench_on_stand_in_core(tmp_path):
    netlist = os.path.join(CASES, "bipolar_stub_cells.spice")
    status, figures, error = run_bench(tmp_path, netlist)
    assert status == 0, error

    # As extracted both drain diodes load VOUT. The kept form adds both
    # bipolars, and the once form trades the diodes for them.
    expected = {"iout_2v0_ua": 8.0, "iout_2v0_kept_ua": 7.0, "iout_2v0_once_ua": 9.0,
                "iout_5v0_ua": 5.0, "iout_5v0_kept_ua": 2.5, "iout_5v0_once_ua": 7.5,
                "bjt_loss_kept_pct": 50.0, "bjt_loss_once_pct": -12.5, "bjt_loss_pct": 50.0}
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name
    with open(netlist) as f:
        assert (tmp_path / "netlist.spice").read_text() == f.read()


def test_bench_without_5v_devices_fails(tmp_path):
    status, figures, error = run_bench(tmp_path, os.path.join(CASES, "bipolar_thin_only.spice"))
    assert status != 0 and not figures
    assert "g5v0d10v5" in error or "pump_core" in error


def supply_raw(path, peak):
    """Write a supply run: VOUT 2 V/us from 1.5 V at enable to peak, then to 1.55 V."""
    time = np.linspace(0.0, 5.8e-6, 5801)
    vout = np.interp(time, [0, 0.2e-6, 0.2e-6 + (peak - 1.5) / 2e6, 3.8e-6, 4.8e-6, 5.8e-6],
                     [1.5, 1.5, peak, peak, 1.55, 1.55])
    en = np.interp(time, [0, 0.2e-6, 0.201e-6, 3.8e-6, 3.801e-6, 5.8e-6],
                   [0, 0, 1.5, 1.5, 0, 0])
    write_raw(path, {"time": time, "v(en)": en, "v(vdd)": np.full_like(time, 1.5),
                     "v(vout)": vout})


def test_supply_edges_from_deck():
    enable, disable = load_bench().supply_edges()
    assert enable == pytest.approx(0.2e-6) and disable == pytest.approx(3.8e-6)


def test_supply_figures_known_answer(tmp_path):
    supply_raw(tmp_path / "supply.raw", 5.0)
    figures = dict(load_bench().supply_figures(tmp_path / "supply.raw", 0.2e-6, 3.8e-6))
    assert figures["t_rise_us"] == pytest.approx(1.7, abs=1e-3)
    assert figures["exit_dv_v"] == pytest.approx(0.05, abs=1e-4)


def test_supply_rise_not_reached(tmp_path):
    supply_raw(tmp_path / "supply.raw", 4.8)
    figures = dict(load_bench().supply_figures(tmp_path / "supply.raw", 0.2e-6, 3.8e-6))
    assert isinstance(figures["t_rise_us"], NotReached)
    assert figures["exit_dv_v"] == pytest.approx(0.05, abs=1e-4)


def test_supply_missing_raw_fails(tmp_path):
    figures = load_bench().supply_figures(tmp_path / "supply.raw", 0.2e-6, 3.8e-6)
    assert [name for name, _ in figures] == ["t_rise_us", "exit_dv_v"]
    assert all(isinstance(value, MeasureError) for _, value in figures)


def test_supply_deck_wires_top_level(tmp_path):
    text = load_bench().supply_deck("header.spice", "netlist.spice")
    assert ".subckt gwabs" in text and "xgwabs" in text
    assert "hv_saves" not in text and "ip/" not in text
    assert text.count(".include") == 2
    assert ".save i(" not in text


def test_supply_deck_saves_collector_sources():
    text = load_bench().supply_deck("header.spice", "netlist.spice", ["VQSUB_v1", "VQSUB_VOUT"])
    assert ".save i(v.xgwabs.xcore.vqsub_v1)\n.save i(v.xgwabs.xcore.vqsub_vout)\n" in text


def substrate_raw(path, sources):
    """Write a supply run whose collector sources carry the given currents, A."""
    supply_raw(path, 5.0)
    vectors = read_raw(path)
    for name, current in sources.items():
        vectors[f"i(v.xgwabs.xcore.{name})"] = current(vectors["time"])
    write_raw(path, vectors)


def test_supply_substrate_current_known_answer(tmp_path):
    # Regulation window 2.7 to 3.7 us: 3 uA in stage 1, and 8 uA in stage 4
    # for a quarter of it. Currents outside the window must not count.
    substrate_raw(tmp_path / "supply.raw", {
        "vqsub_v1": lambda time: np.where((time > 2.6e-6) & (time < 3.8e-6), 3e-6, 50e-6),
        "vqsub_vout": lambda time: np.where((time >= 3.0e-6) & (time < 3.25e-6), 8e-6, 0.0)})
    notes = []
    figures = dict(load_bench().supply_figures(tmp_path / "supply.raw", 0.2e-6, 3.8e-6,
                                               ["VQSUB_v1", "VQSUB_VOUT"], notes))
    assert figures["ipnp_ua"] == pytest.approx(5.0, abs=0.02)
    assert figures["t_rise_us"] == pytest.approx(1.7, abs=1e-3)
    assert notes == ["v.xgwabs.xcore.vqsub_v1: 3 uA", "v.xgwabs.xcore.vqsub_vout: 2 uA"]


def test_supply_substrate_current_missing_vector_fails(tmp_path):
    substrate_raw(tmp_path / "supply.raw", {"vqsub_v1": lambda time: np.full_like(time, 1e-6)})
    figures = dict(load_bench().supply_figures(tmp_path / "supply.raw", 0.2e-6, 3.8e-6,
                                               ["VQSUB_v1", "VQSUB_v2"]))
    assert isinstance(figures["ipnp_ua"], MeasureError)
    assert "vqsub_v2" in str(figures["ipnp_ua"])
    figures = dict(load_bench().supply_figures(tmp_path / "supply.raw", 0.2e-6, 3.8e-6, []))
    assert isinstance(figures["ipnp_ua"], MeasureError)


# ============================================================================
# Slower form
# ============================================================================

def supply_log(kept, once):
    lines = []
    for form, rise in (("kept", kept), ("once", once)):
        if rise is None:
            lines.append(f"bipolar: t_rise_{form}_us not measured: VOUT never reached 4.9 V: "
                         f"no rise crossing")
        else:
            lines.append(f"t_rise_{form}_us = {rise}")
    return "t_rise_us = 2.144\n" + "\n".join(lines) + "\n"


@pytest.mark.parametrize("kept, once, slower", [
    (2.445, 2.301, "kept"), (2.301, 2.445, "once"), (None, 2.9, "kept"), (2.9, None, "once")])
def test_slower_form(kept, once, slower):
    assert load_bench().slower_form(supply_log(kept, once)) == slower


@pytest.mark.parametrize("log", [supply_log(None, None), "t_rise_us = 2.1\n",
                                 supply_log(2.4, 2.3).replace("t_rise_once_us = 2.3",
                                                              "t_rise_once_us = 2.3u")])
def test_slower_form_undecided_fails(log):
    with pytest.raises((RunError, NetlistError)):
        load_bench().slower_form(log)


def test_slower_command_needs_a_log(tmp_path):
    bench = load_bench()
    assert bench.main(["slower"]) == 1
    assert bench.main(["slower", "--log", str(tmp_path / "none.log")]) == 1


@pytest.mark.parametrize("text", ["kept,kept", "twice", ""])
def test_run_list_garbled_fails(text):
    with pytest.raises(SystemExit):
        load_bench().main(["supply", "--runs", text])
