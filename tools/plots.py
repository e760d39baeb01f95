#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py - generates the datasheet's curves under doc/
# ----------------------------------------------------------------------------
# Generated files: doc/rise.png, doc/ripple.png, doc/trip_spread.png,
# doc/core_current.png and doc/load_regulation.png are written by this script
# from the runs of a signoff build folder (make plots RUNS=...).
import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from gwabs.records import pump_from, read_figures  # noqa: E402
from gwabs.raw import read_raw  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
T_ENABLE = 0.2e-6
RISE_RUNS = (("tt", "tt", 1.5), ("ss_cold_vdd_1.35", "ss_cold", 1.35),
             ("ss_hot_vdd_1.35", "ss_hot", 1.35), ("ff_cold_vdd_1.65", "ff_cold", 1.65))
RIPPLE_RUN = "ff_cold_vdd_1.65"
FIGURE = (5.0, 3.2)
DPI = 110


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def supply_raw(runs, folder):
    path = os.path.join(runs, "spec", "supply", folder, "supply.raw")
    if not os.path.exists(path):
        sys.exit(f"plots: {path} is missing")
    vectors = read_raw(path)
    return vectors["time"], vectors["v(vout)"]


# ----------------------------------------------------------------------------
# Rise and ripple
# ----------------------------------------------------------------------------
def rise(runs, output):
    figure, axis = plt.subplots(figsize=FIGURE)
    for folder, corner, vdd in RISE_RUNS:
        time, vout = supply_raw(runs, folder)
        keep = time < 3.8e-6
        axis.plot((time[keep] - T_ENABLE) * 1e6, vout[keep], lw=0.8,
                  label=f"{corner}, {vdd} V")
    axis.axhline(4.9, color="grey", lw=0.6, ls="--")
    axis.axvline(2.5, color="grey", lw=0.6, ls=":")
    axis.set_xlim(-0.2, 3.6)
    axis.set_xlabel("time after enable (us)")
    axis.set_ylabel("VOUT (V)")
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(lw=0.3)
    save(figure, output)


def ripple(runs, output):
    time, vout = supply_raw(runs, RIPPLE_RUN)
    start, stop = T_ENABLE + 2.5e-6, T_ENABLE + 3.5e-6
    keep = (time >= start) & (time <= stop)
    figure, axis = plt.subplots(figsize=FIGURE)
    axis.plot((time[keep] - T_ENABLE) * 1e6, vout[keep], lw=0.8)
    axis.set_xlabel("time after enable (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("ff_cold, 1.65 V", fontsize=9)
    axis.grid(lw=0.3)
    save(figure, output)


# ----------------------------------------------------------------------------
# Trip spread
# ----------------------------------------------------------------------------
def trip_spread(runs, output):
    path = os.path.join(runs, "spec", "values.csv")
    shifts = []
    with open(path) as f:
        for row in csv.DictReader(f):
            if row["row"] == "trip_mismatch":
                shifts.append(float(row["value"]))
    if len(shifts) < 2:
        sys.exit(f"plots: no trip_mismatch samples in {path}")
    figure, axis = plt.subplots(figsize=FIGURE)
    axis.hist(shifts, bins=12, edgecolor="black", lw=0.5)
    axis.axvline(-100, color="grey", lw=0.6, ls="--")
    axis.axvline(100, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("trip shift at VOUT (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"ss_cold, {len(shifts)} mismatch samples, sigma "
                   f"{np.std(shifts, ddof=1):.1f} mV", fontsize=9)
    save(figure, output)


# ----------------------------------------------------------------------------
# Core current and load regulation
# ----------------------------------------------------------------------------
def core_current(model_runs, output):
    figure, axis = plt.subplots(figsize=FIGURE)
    for corner, vdd, colour in (("ss_cold", 1.35, "tab:orange"), ("ff_cold", 1.65, "tab:red")):
        path = os.path.join(model_runs, "spec", "model", corner, "command.log")
        if not os.path.exists(path):
            sys.exit(f"plots: {path} is missing")
        figures = read_figures(path)
        pump = pump_from(figures, vdd, path)
        points = sorted((float(name[5:8].replace("v", ".")), value)
                        for name, value in figures.items()
                        if re.fullmatch(r"iout_\dv\d_ua", name))
        points.append((5.0, figures["iout_core_ua"]))
        vout = np.linspace(vdd, 6.0, 200)
        axis.plot(vout, [pump.current(v) * 1e6 for v in vout], color=colour, lw=0.9,
                  label=f"model, {corner} {vdd} V")
        axis.plot([v for v, _ in points], [i for _, i in points], "o", color=colour, ms=4,
                  label=f"extracted core, {corner}")
    axis.set_xlabel("VOUT held (V)")
    axis.set_ylabel("core current into VOUT (uA)")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=7)
    axis.grid(lw=0.3)
    save(figure, output)


def load_regulation(table, output):
    rows = list(csv.DictReader(open(table)))
    if not rows:
        sys.exit(f"plots: {table} is empty")
    figure, axis = plt.subplots(figsize=FIGURE)
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold"):
        for vdd, style in (("1.35", "-"), ("1.65", "--")):
            picked = [row for row in rows if row["corner"] == corner and row["vdd_v"] == vdd
                      and row["mean_v"] != "nan"]
            if picked:
                axis.plot([float(row["load_ua"]) for row in picked],
                          [float(row["mean_v"]) for row in picked], style, lw=0.9,
                          label=f"{corner}, {vdd} V")
    axis.axhspan(4.85, 5.15, color="grey", alpha=0.1)
    axis.set_xlabel("load sink (uA)")
    axis.set_ylabel("mean VOUT, model (V)")
    axis.legend(fontsize=6, ncol=2)
    axis.grid(lw=0.3)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/gwabs")
    parser.add_argument("--model-runs", default="build/signoff/gwabs")
    parser.add_argument("--records", default="doc/records/load_regulation.csv")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    rise(args.runs, os.path.join(args.out, "rise.png"))
    ripple(args.runs, os.path.join(args.out, "ripple.png"))
    trip_spread(args.runs, os.path.join(args.out, "trip_spread.png"))
    core_current(args.model_runs, os.path.join(args.out, "core_current.png"))
    load_regulation(args.records, os.path.join(args.out, "load_regulation.png"))


if __name__ == "__main__":
    main()
