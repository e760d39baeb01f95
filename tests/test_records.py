# ----------------------------------------------------------------------------
# test_records.py - model records from the records runs
# ----------------------------------------------------------------------------

import math
import os

import pytest

from gwabs import model, records

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def write_run(base, bench, folder, text):
    path = base / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / ("post.log" if bench == "supply" else "command.log")).write_text(text)


def fit_text(rs_kohm, k, vsw, rise=1.5):
    return (f"iout_2v0_ua = 80.0\nrs_kohm = {rs_kohm}\nk = {k}\nvsw_v = {vsw}\n"
            f"rise_model_us = {rise}\niout_err_pct = 1.0\n")


def trip_text(trip, nominal=4.98):
    return f"trip_v = {trip}\ntrip_nominal_v = {nominal}\nshift_mv = {(trip - nominal) * 1e3}\n"


# log reading
def test_figures_read_from_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("ngspice noise\nk = 0.95\nrs_kohm = 12.5\nnot a figure line\n")
    assert records.read_figures(path) == {"k": 0.95, "rs_kohm": 12.5}


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("k = 0.9x5\n")
    with pytest.raises(records.RecordError):
        records.read_figures(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_figures(tmp_path / "command.log")


def test_folder_names(tmp_path):
    write_run(tmp_path, "model", "ss_cold_vdd_1.65", fit_text(14, 0.9, 0.8))
    write_run(tmp_path, "model", "ss_hot_vdd_1.35_sample_7", fit_text(14, 0.9, 0.8, rise=2.0))
    write_run(tmp_path, "model", "tt", fit_text(14, 0.9, 0.8))
    runs = records.bench_runs(tmp_path, "model", {"tt": 1.5, "ss_cold": 1.35,
                                                  "ss_hot": 1.35, "ff_cold": 1.65})
    assert [(c, v, s) for c, v, s, _ in runs] == [("ss_cold", 1.65, None),
                                                  ("ss_hot", 1.35, 7), ("tt", 1.5, None)]


def test_missing_bench_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.bench_runs(tmp_path, "model", {})


# known answers
def test_regulation_row_known_answer():
    # a pump far above the load: 110 uA at the trip, 12.5 uA of load
    pump = model.Pump(rs=10e3, k=1.0, vsw=0.0, vdd=1.5, f=33e6)
    trip = 5.0
    row = records.regulation_row(pump, trip, 10e-6)
    i_pump = pump.current(trip)
    step = (i_pump - 12.5e-6) / (33e6 * 20e-12)
    assert row["i_pump"] == pytest.approx(i_pump)
    assert row["mean"] == pytest.approx(trip + step / 2, rel=1e-6)
    assert row["ripple"] > step


def test_regulation_row_not_reached():
    # a pump that delivers less than the load at the trip point
    pump = model.Pump(rs=40e3, k=0.9, vsw=0.0, vdd=1.35, f=33e6)
    row = records.regulation_row(pump, 5.0, 30e-6)
    assert math.isnan(row["mean"])
    assert row["status"].startswith("not reached")


def test_heavier_load_lowers_the_step():
    pump = model.Pump(rs=10e3, k=1.0, vsw=0.0, vdd=1.5, f=33e6)
    light = records.regulation_row(pump, 5.0, 0.0)
    heavy = records.regulation_row(pump, 5.0, 20e-6)
    assert heavy["mean"] < light["mean"]
    assert heavy["rise"] > light["rise"]


def test_yield_counts_both_orders(tmp_path):
    pump = model.Pump(rs=10e3, k=1.0, vsw=0.0, vdd=1.35, f=33e6)
    pumps = {("ss_cold", 1.35): pump, ("ss_cold", 1.65): pump}
    for order in ((4.70, 5.00), (5.00, 4.70)):
        base = tmp_path / f"{order[0]}"
        for n, trip in enumerate(order, start=1):
            write_run(base, "trip", f"ss_cold_sample_{n}", trip_text(trip))
        for n, rise in enumerate((1.8, 2.7), start=1):
            write_run(base, "model", f"ss_cold_vdd_1.35_sample_{n}",
                      fit_text(10, 1.0, 0.0, rise=rise))
        write_run(base, "model", "ss_cold_vdd_1.35", fit_text(10, 1.0, 0.0, rise=1.5))
        write_run(base, "supply", "ss_cold_vdd_1.35", "t_rise_us = 2.0\n")
        default = {"ss_cold": 1.35}
        rises, means = records.yield_grid(records.bench_runs(base, "model", default),
                                          records.bench_runs(base, "trip", default),
                                          records.bench_runs(base, "supply", default, log="post.log"),
                                          pumps)
        # model rise against the model without mismatch, scaled to the supply's 2.0 us
        assert sorted(rises["ss_cold", 1.35]) == [pytest.approx((1.8, 2.4)),
                                                  pytest.approx((2.7, 3.6))]
        values = sorted(means["ss_cold", 1.35])
        assert values[0] < 4.85 < values[1]


def test_sample_without_nominal_fails(tmp_path):
    write_run(tmp_path, "model", "ss_cold_vdd_1.35_sample_1", fit_text(10, 1.0, 0.0, rise=1.8))
    write_run(tmp_path, "trip", "ss_cold_sample_1", trip_text(4.98))
    write_run(tmp_path, "supply", "ss_cold_vdd_1.35", "t_rise_us = 2.0\n")
    default = {"ss_cold": 1.35}
    with pytest.raises(records.RecordError):
        records.yield_grid(records.bench_runs(tmp_path, "model", default),
                           records.bench_runs(tmp_path, "trip", default),
                           records.bench_runs(tmp_path, "supply", default, log="post.log"), {})


# whole supply under mismatch
def test_supply_mismatch_table(tmp_path):
    write_run(tmp_path, "supply", "ss_cold_vdd_1.35_sample_2",
              "t_rise_us = 2.31\nvout_mean_v = 4.97\nripple_mv = 48.0\n")
    write_run(tmp_path, "supply", "ss_cold_vdd_1.35_sample_1", "vout_mean_v = 4.70\n")
    write_run(tmp_path, "supply", "ss_cold_vdd_1.35",
              "t_rise_us = 2.14\nvout_mean_v = 4.98\nripple_mv = 45.0\n")
    table = records.supply_mismatch(records.bench_runs(tmp_path, "supply", {"ss_cold": 1.35},
                                                       log="post.log"))
    runs = table["ss_cold", 1.35]
    assert [sample for sample, _ in runs] == [None, 1, 2]
    assert runs[0][1] == {"t_rise_us": 2.14, "vout_mean_v": 4.98, "ripple_mv": 45.0}
    assert runs[1][1]["t_rise_us"] is None

    records.write_supply_mismatch(table, tmp_path, "test")
    text = (tmp_path / "supply_mismatch.md").read_text()
    assert "| ss_cold | 1.35 | none | 2.140 | 4.9800 | 45.0 |" in text
    assert "| ss_cold | 1.35 | 1 | not reached | 4.7000 | not reached |" in text
    assert "| ss_cold | 1.35 | 2 | 2.310 | 4.9700 | 48.0 |" in text


def test_supply_mismatch_needs_samples_and_figures(tmp_path):
    write_run(tmp_path, "supply", "ss_cold_vdd_1.35", "t_rise_us = 2.14\n")
    runs = records.bench_runs(tmp_path, "supply", {"ss_cold": 1.35}, log="post.log")
    with pytest.raises(records.RecordError):
        records.supply_mismatch(runs)

    write_run(tmp_path, "supply", "ss_cold_vdd_1.35_sample_1", "measure: crashed\n")
    runs = records.bench_runs(tmp_path, "supply", {"ss_cold": 1.35}, log="post.log")
    with pytest.raises(records.RecordError):
        records.supply_mismatch(runs)
