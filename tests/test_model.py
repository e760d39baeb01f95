# ----------------------------------------------------------------------------
# test_model.py - pump model equations, fit and model bench
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from gwabs import model, ngspice
from gwabs.model import ModelError, NotReached, Pump

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "model.py")

F = 33e6


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# ============================================================================
# Output against load
# ============================================================================

def test_ideal_pump_at_ss_cold():
    # k = 0.92, VDD = 1.35 V, C = 2 pF: 4 / (2 f C) = 30.30 kOhm
    v_oc = model.open_circuit_voltage(1.35, 0.92)
    resistance = model.slow_switching_resistance(F, 2e-12)
    assert v_oc == pytest.approx(6.318, abs=1e-3)
    assert resistance == pytest.approx(30.30e3, rel=1e-3)

    pump = Pump(rs=resistance / 4, k=0.92, vsw=0.0, vdd=1.35, f=F, c=2e-12)
    assert pump.limit == pytest.approx(164.0e-6, rel=1e-3)
    assert pump.current(5.0) == pytest.approx(43.49e-6, rel=1e-3)


def test_limit_and_line_each_bind():
    # V_oc 6.75 V, N R_s 56 kOhm, limit 2 f C (1.35 - 0.8) = 86.76 uA, knee 1.891 V
    pump = Pump(rs=14e3, k=1.0, vsw=0.8, vdd=1.35, f=F, c=2.39e-12)
    assert pump.v_oc == pytest.approx(6.75)
    assert pump.limit == pytest.approx(86.76e-6, rel=1e-3)
    assert pump.knee_v == pytest.approx(1.891, abs=1e-3)
    assert pump.current(1.5) == pytest.approx(86.76e-6, rel=1e-3)
    assert pump.current(2.0) == pytest.approx(84.82e-6, rel=1e-3)
    assert pump.current(5.0) == pytest.approx(31.25e-6, rel=1e-3)


@pytest.mark.parametrize("field, value", [("rs", 0.0), ("rs", -1e3), ("k", float("nan")),
                                          ("vdd", "1.35 V"), ("f", None), ("stages", 2.5)])
def test_garbled_pump_fails(field, value):
    values = {"rs": 14e3, "k": 1.0, "vsw": 0.8, "vdd": 1.35, "f": F} | {field: value}
    with pytest.raises(ModelError):
        Pump(**values)


# ============================================================================
# Fit
# ============================================================================

@pytest.mark.parametrize("voltages", [(2.0, 4.0, 5.5), (1.6, 2.0, 4.0, 5.0, 5.5)])
def test_fit_recovers_parameters(voltages):
    truth = Pump(rs=15e3, k=1.05, vsw=0.9, vdd=1.35, f=F)
    assert 2.0 < truth.knee_v < 4.0
    result = model.fit([(v, truth.current(v)) for v in voltages], 1.35, F)
    assert result.pump.rs == pytest.approx(15e3, rel=1e-9)
    assert result.pump.k == pytest.approx(1.05, rel=1e-9)
    assert result.pump.vsw == pytest.approx(0.9, rel=1e-9)
    assert result.on_limit[-1] < truth.knee_v < result.on_line[0]
    assert result.rms_a == pytest.approx(0.0, abs=1e-15)


def test_fit_takes_points_in_any_order():
    truth = Pump(rs=15e3, k=1.05, vsw=0.9, vdd=1.35, f=F)
    points = [(v, truth.current(v)) for v in (5.5, 2.0, 4.0)]
    assert model.fit(points, 1.35, F).pump.rs == pytest.approx(15e3, rel=1e-9)


def test_fit_without_knee_fails():
    # the lowest point lies above the line through the other two
    points = [(2.0, 100e-6), (4.0, 54e-6), (5.5, 27e-6)]
    with pytest.raises(ModelError, match="limit binding"):
        model.fit(points, 1.35, F)


@pytest.mark.parametrize("points", [
    [(2.0, 80e-6), (4.0, 50e-6)],
    [(2.0, 80e-6), (4.0, float("nan")), (5.5, 27e-6)],
    [(2.0, 80e-6), (4.0, "54 uA"), (5.5, 27e-6)],
    [(2.0, 80e-6), (4.0, -54e-6), (5.5, 27e-6)],
    [(2.0, 80e-6), (4.0, 54e-6), (4.0, 27e-6)],
    [(2.0, 80e-6), (4.0,), (5.5, 27e-6)],
    [2.0, 4.0, 5.5],
])
def test_garbled_fit_points_fail(points):
    with pytest.raises(ModelError):
        model.fit(points, 1.35, F)


# ============================================================================
# Input current
# ============================================================================

def test_input_current():
    # 5 x 30 uA, 2 x 4 x 0.016 x 2.39 pF x 1.5 V x 33 MHz x 0.5 = 7.57 uA, and 20 uA fixed
    current = model.input_current(30e-6, 1.5, F, bottom_ratio=0.016, duty=0.5, i_fixed=20e-6)
    assert current == pytest.approx(177.57e-6, rel=1e-4)


@pytest.mark.parametrize("duty", [-0.1, 1.5, float("nan")])
def test_input_current_bad_duty_fails(duty):
    with pytest.raises(ModelError):
        model.input_current(30e-6, 1.5, F, bottom_ratio=0.016, duty=duty, i_fixed=0.0)


# ============================================================================
# Rise
# ============================================================================

def test_rise_at_constant_current():
    # 20 pF x 3.55 V / (50 - 10) uA = 1.775 us
    time = model.rise_time(lambda v: 50e-6, 1.35, 4.9, 20e-12, 10e-6)
    assert time == pytest.approx(1.775e-6, rel=1e-6)


def test_rise_on_the_line():
    # exponential towards V_oc - N R_s I_load with time constant N R_s C_L
    pump = Pump(rs=14e3, k=1.0, vsw=-5.0, vdd=1.35, f=F)
    resistance = 4 * 14e3
    final = pump.v_oc - resistance * 10e-6
    expected = resistance * 20e-12 * math.log((final - 1.35) / (final - 4.9))
    time = model.rise_time(pump.current, 1.35, 4.9, 20e-12, 10e-6)
    assert time == pytest.approx(expected, rel=1e-5)
    assert time == pytest.approx(1.481e-6, rel=1e-3)


def test_rise_not_reached():
    pump = Pump(rs=14e3, k=1.0, vsw=0.8, vdd=1.35, f=F)
    with pytest.raises(NotReached):
        model.rise_time(pump.current, 1.35, 4.9, 20e-12, 40e-6)


def test_rise_mean_current():
    # a constant pump gives back its own current; one below the load gives the load
    assert model.rise_mean_current(lambda v: 50e-6, 1.35, 4.9, 20e-12, 10e-6) == \
        pytest.approx(50e-6, rel=1e-6)
    pump = Pump(rs=14e3, k=1.0, vsw=-5.0, vdd=1.35, f=F)
    mean = model.rise_mean_current(pump.current, 1.35, 4.9, 20e-12, 10e-6)
    assert mean == pytest.approx(10e-6 + 20e-12 * 3.55 / 1.481e-6, rel=1e-3)
    assert model.rise_mean_current(lambda v: 8e-6, 1.35, 4.9, 20e-12, 10e-6) == 10e-6


def test_rise_target_below_start_fails():
    with pytest.raises(ModelError):
        model.rise_time(lambda v: 50e-6, 4.9, 1.35, 20e-12, 10e-6)


# ============================================================================
# Ripple and mean VOUT
# ============================================================================

def test_ripple_budget_at_ff_cold():
    # step (110 - 11) uA / 33 MHz / 20 pF = 150 mV, droop 16.7 mV, comparator 5 x 4 mV
    assert model.step_per_cycle(110e-6, 11e-6, F, 20e-12) == pytest.approx(0.150)
    assert model.droop_per_cycle(11e-6, F, 20e-12) == pytest.approx(16.67e-3, rel=1e-3)
    assert model.ripple(110e-6, 11e-6, F, 20e-12, comparator_v=4e-3) == \
        pytest.approx(0.18667, rel=1e-4)
    assert model.ripple(110e-6, 11e-6, F, 20e-12, latency_cycles=1, comparator_v=-4e-3) == \
        pytest.approx(0.33667, rel=1e-4)


def test_mean_vout():
    # trip 4.96 V, offset +2 mV at the comparator, step (26 - 11) uA / 33 MHz / 20 pF
    mean = model.mean_vout(4.96, 26e-6, 11e-6, F, 20e-12, offset_v=2e-3)
    assert mean == pytest.approx(4.96 + 0.010 + 0.022727 / 2, abs=1e-6)
    mean = model.mean_vout(4.96, 26e-6, 11e-6, F, 20e-12, offset_v=-4e-3)
    assert mean == pytest.approx(4.96 - 0.020 + 0.022727 / 2, abs=1e-6)


def test_pump_below_load_has_no_ripple():
    with pytest.raises(NotReached):
        model.ripple(9e-6, 11e-6, F, 20e-12)
    with pytest.raises(NotReached):
        model.mean_vout(4.96, 9e-6, 11e-6, F, 20e-12)


# ============================================================================
# Comparator noise
# ============================================================================

def test_noise_sigma_known_case():
    # 10 nV/rtHz over 1 ns: bandwidth 1 / (2 T) = 500 MHz, sigma 223.6 uV
    assert model.comparator_noise_sigma(10e-9, 1e-9) == pytest.approx(223.6e-6, rel=1e-4)


def test_noise_sigma_matches_the_sinc_window():
    period = 0.5e-9
    frequency = np.linspace(1.0, 4000 / period, 2_000_001)
    window = np.sinc(frequency * period) ** 2
    variance = (20e-9) ** 2 * np.trapezoid(window, frequency)
    assert model.comparator_noise_sigma(20e-9, period) == \
        pytest.approx(math.sqrt(variance), rel=2e-3)


@pytest.mark.parametrize("density, time", [(-1e-9, 1e-9), (1e-9, 0.0), ("x", 1e-9)])
def test_noise_bad_input_fails(density, time):
    with pytest.raises(ModelError):
        model.comparator_noise_sigma(density, time)


# ============================================================================
# Model bench
# ============================================================================

def test_bench_reads_each_figure_once():
    log = "iout_ua = 36.92\nivdd_ua = 298.4\n"
    assert ngspice.read_figures(log, ("iout_ua", "ivdd_ua")) == {"iout_ua": 36.92, "ivdd_ua": 298.4}


@pytest.mark.parametrize("log", ["ivdd_ua = 298.4\n",
                                 "iout_ua = nan\nivdd_ua = 298.4\n",
                                 "iout_ua = 3x\nivdd_ua = 298.4\n",
                                 "iout_ua = 1\niout_ua = 2\nivdd_ua = 298.4\n"])
def test_bench_missing_or_garbled_figure_fails(log):
    with pytest.raises(ngspice.RunError):
        ngspice.read_figures(log, ("iout_ua", "ivdd_ua"))


def test_bench_node_names():
    bench = load_bench()
    assert bench.stage_node("X1 xstage2_ga xstage2_gb v1 v1 nfet", 2, "ga") == "xcore.xstage2_ga"
    assert bench.stage_node("xstage2 V1 V2 PH0 PH1 PH2 PH3 VDD VSS pump_stage", 2, "ga") == \
        "xcore.xstage2.ga"


def test_bench_without_header_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = os.environ | {
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "missing.spice"),
        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.35", "SIGNOFF_FCLK": "33e6"}
    result = subprocess.run([sys.executable, BENCH], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "iout_err_pct" not in result.stdout


def run_bench_main(monkeypatch, tmp_path, currents):
    bench = load_bench()
    runs = {v: {"iout_ua": i, "ivdd_ua": 300.0, "ibefore_ua": i} for v, i in currents.items()}
    monkeypatch.setattr(bench, "simulate", lambda folder, text: runs[float(
        os.path.basename(folder).removeprefix("vout_").replace("v", "."))])
    monkeypatch.setattr(bench, "deck", lambda *arguments, **options: "")
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_VDD": "1.35", "SIGNOFF_FCLK": "33e6", "SIGNOFF_ILOAD": "10e-6",
                        "SIGNOFF_CLOAD": "20e-12"}.items():
        monkeypatch.setenv(name, value)
    bench.main()


def test_bench_compares_model_and_core(monkeypatch, tmp_path, capsys):
    truth = Pump(rs=15e3, k=1.05, vsw=0.9, vdd=1.35, f=F)
    currents = {v: truth.current(v) * 1e6 for v in (2.0, 3.0, 5.5)} | {5.0: 40.0}
    run_bench_main(monkeypatch, tmp_path, currents)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["rs_kohm"]) == pytest.approx(15.0, abs=1e-3)
    assert float(figures["iout_core_ua"]) == pytest.approx(40.0)
    assert float(figures["iout_model_ua"]) == pytest.approx(truth.current(5.0) * 1e6, abs=1e-3)
    assert float(figures["iout_err_pct"]) == pytest.approx(
        (truth.current(5.0) * 1e6 / 40.0 - 1) * 100, abs=1e-2)


def test_bench_without_fit_prints_no_model_figures(monkeypatch, tmp_path, capsys):
    run_bench_main(monkeypatch, tmp_path, {2.0: 45.6, 3.0: 21.1, 5.5: -72.8, 5.0: -70.7})
    output = capsys.readouterr()
    assert "iout_core_ua = -70.700" in output.out
    assert "iout_err_pct" not in output.out and "rs_kohm" not in output.out
    assert "no fit" in output.err
