# ----------------------------------------------------------------------------
# records.py - load regulation and yield grid from the model
# ----------------------------------------------------------------------------
# Reads the runs of `signoff run signoff/records/gwabs_records.toml` and
# writes doc/records/load_regulation.md, doc/records/yield.md and
# doc/records/load_regulation.csv, which it generates. With --supply it reads
# the runs of signoff/records/gwabs_supply_mismatch.toml instead and writes
# doc/records/supply_mismatch.md.
import argparse
import csv
import math
import os
import re
import statistics
import sys

from gwabs import model

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CORNERS     = ("tt", "ss_cold", "ss_hot", "ff_cold")
SUPPLIES    = (1.35, 1.65)
LOADS_UA    = (0, 5, 10, 15, 20, 25, 30)
F_CLK       = 33e6
C_LOAD      = 20e-12
R_DIVIDER   = 2.0e6         # nominal string, so 2.5 uA at 5.0 V
V_TARGET    = 4.9
MEAN_LIMITS = (4.85, 5.15)
RIPPLE_MAX  = 0.250
RISE_MAX    = 2.5e-6

FOLDER = re.compile(r"^(?P<corner>" + "|".join(CORNERS) + r")"
                    r"(?:_vdd_(?P<vdd>[0-9.]+))?(?:_sample_(?P<sample>[0-9]+))?$")


class RecordError(RuntimeError):
    """A run that the records need is missing or unreadable."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def read_figures(path):
    """Return {name: value} from the 'name = value' lines of a bench's log."""
    figures = {}
    try:
        with open(path) as f:
            for line in f:
                match = re.match(r"^(\w+) = (\S+)\s*$", line)
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        raise RecordError(f"{path}: {line.strip()!r} is not a number") from None
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    return figures


def bench_runs(runs, bench, default_vdd, log="command.log"):
    """Return [(corner, vdd, sample, figures)] for every run folder of a bench."""
    folder = os.path.join(runs, "spec", bench)
    if not os.path.isdir(folder):
        raise RecordError(f"no runs of {bench} under {folder}")
    found = []
    for name in sorted(os.listdir(folder)):
        match = FOLDER.match(name)
        if not match:
            continue
        corner = match.group("corner")
        vdd = float(match.group("vdd")) if match.group("vdd") else default_vdd[corner]
        sample = int(match.group("sample")) if match.group("sample") else None
        figures = read_figures(os.path.join(folder, name, log))
        found.append((corner, vdd, sample, figures))
    if not found:
        raise RecordError(f"no run folders of {bench} under {folder}")
    return found


def figure(figures, name, where):
    if name not in figures:
        raise RecordError(f"{where}: no figure {name}")
    return figures[name]


def pump_from(figures, vdd, where):
    return model.Pump(rs=figure(figures, "rs_kohm", where) * 1e3,
                      k=figure(figures, "k", where),
                      vsw=figure(figures, "vsw_v", where), vdd=vdd, f=F_CLK)


# ----------------------------------------------------------------------------
# Load regulation
# ----------------------------------------------------------------------------
def regulation_row(pump, trip, load):
    """Mean VOUT, ripple and rise at one load, or the reason there is none."""
    i_load = load + trip / R_DIVIDER
    i_pump = pump.current(trip)
    try:
        mean = model.mean_vout(trip, i_pump, i_load, F_CLK, C_LOAD)
        ripple = model.ripple(i_pump, i_load, F_CLK, C_LOAD)
        rise = model.rise_time(pump.current, pump.vdd, V_TARGET, C_LOAD,
                               load + V_TARGET / R_DIVIDER)
    except model.NotReached as reason:
        return {"i_pump": i_pump, "mean": math.nan, "ripple": math.nan, "rise": math.nan,
                "status": f"not reached: {reason}"}
    misses = []
    if not MEAN_LIMITS[0] <= mean <= MEAN_LIMITS[1]:
        misses.append("mean")
    if ripple > RIPPLE_MAX:
        misses.append("ripple")
    if rise > RISE_MAX:
        misses.append("rise")
    return {"i_pump": i_pump, "mean": mean, "ripple": ripple, "rise": rise,
            "status": "misses " + ", ".join(misses) if misses else "within"}


def load_regulation(pumps, trips):
    rows = []
    for corner in CORNERS:
        for vdd in SUPPLIES:
            if (corner, vdd) not in pumps:
                raise RecordError(f"no model fit at {corner}, {vdd} V")
            for load in LOADS_UA:
                row = regulation_row(pumps[corner, vdd], trips[corner], load * 1e-6)
                rows.append({"corner": corner, "vdd": vdd, "load_ua": load, **row})
    return rows


# ----------------------------------------------------------------------------
# Yield grid
# ----------------------------------------------------------------------------
def spread(values):
    return (min(values), statistics.mean(values), max(values),
            statistics.stdev(values) if len(values) > 1 else math.nan)


def yield_grid(model_runs, trip_runs, supply_runs, pumps):
    """Rise under pump mismatch and mean VOUT under the trip spread.

    The model's rise from held-VOUT currents is shorter than the transistors'
    (doc/notes/model.md), so each sample's model rise is taken relative to the
    model's rise without mismatch and scaled to the supply run without mismatch.
    """
    nominal = {}
    for corner, vdd, sample, figures in model_runs:
        if sample is None:
            nominal[corner, vdd] = figure(figures, "rise_model_us", f"model {corner} {vdd} V")
    transistor = {}
    for corner, vdd, _, figures in supply_runs:
        transistor[corner, vdd] = figure(figures, "t_rise_us", f"supply {corner} {vdd} V")

    rises = {}
    for corner, vdd, sample, figures in model_runs:
        if sample is None:
            continue
        where = f"model {corner} {vdd} V sample {sample}"
        if (corner, vdd) not in nominal or (corner, vdd) not in transistor:
            raise RecordError(f"{where}: no run without mismatch to scale it by")
        rise = figure(figures, "rise_model_us", where)
        rises.setdefault((corner, vdd), []).append(
            (rise, transistor[corner, vdd] * rise / nominal[corner, vdd]))
    if not rises:
        raise RecordError("no model runs with mismatch samples")

    means = {}
    for corner, _, sample, figures in trip_runs:
        if sample is None:
            continue
        trip = figure(figures, "trip_v", f"trip {corner} sample {sample}")
        for vdd in SUPPLIES:
            pump = pumps[corner, vdd]
            i_load = 10e-6 + trip / R_DIVIDER
            mean = model.mean_vout(trip, pump.current(trip), i_load, F_CLK, C_LOAD)
            means.setdefault((corner, vdd), []).append(mean)
    if not means:
        raise RecordError("no trip runs with mismatch samples")
    return rises, means


# ----------------------------------------------------------------------------
# Whole supply under mismatch
# ----------------------------------------------------------------------------
SUPPLY_FIGURES = ("t_rise_us", "vout_mean_v", "ripple_mv")


def supply_mismatch(supply_runs):
    """Return {(corner, vdd): [(sample, {figure: value or None})]}, the run without
    mismatch first as sample None.

    A figure the post script left out (VOUT never reached 4.9 V) is None.
    """
    table = {}
    for corner, vdd, sample, figures in supply_runs:
        if not any(name in figures for name in SUPPLY_FIGURES):
            raise RecordError(f"supply {corner} {vdd} V sample {sample}: no supply figures")
        table.setdefault((corner, vdd), []).append(
            (sample, {name: figures.get(name) for name in SUPPLY_FIGURES}))
    for runs in table.values():
        runs.sort(key=lambda run: -1 if run[0] is None else run[0])
    if not any(sample is not None for runs in table.values() for sample, _ in runs):
        raise RecordError("no supply runs with mismatch samples")
    return table


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def millivolts(value):
    return "" if math.isnan(value) else f"{value * 1e3:.0f}"


def write_regulation(rows, folder, source):
    with open(os.path.join(folder, "load_regulation.csv"), "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["corner", "vdd_v", "load_ua", "pump_ua", "mean_v", "ripple_mv",
                         "rise_us", "status"])
        for row in rows:
            writer.writerow([row["corner"], row["vdd"], row["load_ua"],
                             f"{row['i_pump'] * 1e6:.2f}", f"{row['mean']:.4f}",
                             millivolts(row["ripple"]), f"{row['rise'] * 1e6:.3f}",
                             row["status"]])

    lines = ["# Load regulation from the model", "",
             "Generated by `gwabs/records.py` (`make records`); do not edit.", "",
             f"The model's pump at each corner and supply end was fitted to the extracted core "
             f"driven by the clock generator ({source}). Each row is the model at VOUT held near "
             f"the corner's nominal trip point, with the 20 pF load, the given sink and the "
             f"divider's 2.5 uA. The rise runs from VDD to 4.9 V and is the model's own, which is "
             f"30 to 40 % shorter than the transistors' (doc/notes/model.md). The status names "
             f"every figure "
             f"outside the specification's limits (mean 4.85 to 5.15 V, ripple 250 mV, rise "
             f"2.5 us), which apply at 10 uA.", "",
             "| Corner | VDD (V) | Sink (uA) | Pump at trip (uA) | Mean VOUT (V) | Ripple (mV) "
             "| Rise (us) | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        rise = "" if math.isnan(row["rise"]) else f"{row['rise'] * 1e6:.2f}"
        mean = "" if math.isnan(row["mean"]) else f"{row['mean']:.3f}"
        lines.append(f"| {row['corner']} | {row['vdd']:.2f} | {row['load_ua']} | "
                     f"{row['i_pump'] * 1e6:.1f} | {mean} | {millivolts(row['ripple'])} | "
                     f"{rise} | {row['status']} |")
    with open(os.path.join(folder, "load_regulation.md"), "w") as f:
        f.write("\n".join(lines) + "\n")


def write_yield(rises, means, folder, source):
    lines = ["# Yield grid from the model", "",
             "Generated by `gwabs/records.py` (`make records`); do not edit.", "",
             f"Rise time at 1.35 V under pump mismatch ({source}). Each sample is one fixed-seed "
             f"mismatch draw of the extracted core and the clock generator, fitted by the model "
             f"bench and integrated from VDD to 4.9 V with the 10 uA sink. The model's rise is "
             f"shorter than the transistors', so the last columns scale each sample by the whole "
             f"supply's rise without mismatch over the model's rise without mismatch.", "",
             "| Corner | VDD (V) | Samples | Model, least to greatest (us) | Scaled, least (us) "
             "| Scaled, mean (us) | Scaled, greatest (us) | Scaled, sigma (us) | Over 2.5 us |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (corner, vdd), pairs in sorted(rises.items()):
        raw = [model_rise for model_rise, _ in pairs]
        scaled = [value for _, value in pairs]
        low, mean, high, sigma = spread(scaled)
        over = sum(value > RISE_MAX * 1e6 for value in scaled)
        lines.append(f"| {corner} | {vdd:.2f} | {len(pairs)} | {min(raw):.3f} to {max(raw):.3f} "
                     f"| {low:.3f} | {mean:.3f} | {high:.3f} | {sigma:.3f} | {over} |")
    lines += ["", "Mean VOUT under the trip spread: each trip sample (divider and comparator "
              "mismatch) plus half the model's step at that corner and supply, with the 10 uA "
              "sink.", "",
              "| Corner | VDD (V) | Samples | Least (V) | Mean (V) | Greatest (V) "
              "| Outside 4.85 to 5.15 V |",
              "|---|---|---|---|---|---|---|"]
    for (corner, vdd), values in sorted(means.items()):
        low, mean, high, _ = spread(values)
        outside = sum(not MEAN_LIMITS[0] <= value <= MEAN_LIMITS[1] for value in values)
        lines.append(f"| {corner} | {vdd:.2f} | {len(values)} | {low:.3f} | {mean:.3f} | "
                     f"{high:.3f} | {outside} |")
    with open(os.path.join(folder, "yield.md"), "w") as f:
        f.write("\n".join(lines) + "\n")


def write_supply_mismatch(table, folder, source):
    def shown(value, form):
        return "not reached" if value is None else format(value, form)

    lines = ["# Whole supply under mismatch", "",
             "Generated by `gwabs/records.py` (`make records`); do not edit.", "",
             f"Each row is one supply run with every block extracted from its layout but the "
             f"clock generator and the sequencer, which are schematic ({source}). A sample is "
             f"one fixed-seed mismatch draw of every device, and a row with sample none has no "
             f"mismatch. The figures are those of the supply rows: rise from enable to "
             f"4.9 V, and mean VOUT and ripple from 2.5 to 3.5 us after enable.", "",
             "| Corner | VDD (V) | Sample | Rise (us) | Mean VOUT (V) | Ripple (mV) |",
             "|---|---|---|---|---|---|"]
    for (corner, vdd), runs in sorted(table.items()):
        for sample, figures in runs:
            lines.append(f"| {corner} | {vdd:.2f} | {'none' if sample is None else sample} | "
                         f"{shown(figures['t_rise_us'], '.3f')} | "
                         f"{shown(figures['vout_mean_v'], '.4f')} | "
                         f"{shown(figures['ripple_mv'], '.1f')} |")
    with open(os.path.join(folder, "supply_mismatch.md"), "w") as f:
        f.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/gwabs_records")
    parser.add_argument("--supply", metavar="RUNS",
                        help="runs of the whole supply under mismatch; writes only its table")
    parser.add_argument("--out", default="doc/records")
    parser.add_argument("--source", default="make records")
    args = parser.parse_args(argv)

    default_vdd = {"tt": 1.5, "ss_cold": 1.35, "ss_hot": 1.35, "ff_cold": 1.65}
    if args.supply:
        try:
            table = supply_mismatch(bench_runs(args.supply, "supply", default_vdd,
                                               log="post.log"))
        except RecordError as error:
            sys.exit(f"records: {error}")
        os.makedirs(args.out, exist_ok=True)
        write_supply_mismatch(table, args.out, args.source)
        print(f"wrote {args.out}/supply_mismatch.md")
        return

    try:
        model_runs = bench_runs(args.runs, "model", default_vdd)
        trip_runs = bench_runs(args.runs, "trip", default_vdd)
        pumps = {}
        for corner, vdd, sample, figures in model_runs:
            if sample is None:
                pumps[corner, vdd] = pump_from(figures, vdd, f"model {corner} {vdd} V")
        trips = {}
        for corner, _, _, figures in trip_runs:
            trips[corner] = figure(figures, "trip_nominal_v", f"trip {corner}")
        missing = [corner for corner in CORNERS if corner not in trips]
        if missing:
            raise RecordError(f"no trip runs at {', '.join(missing)}")
        rows = load_regulation(pumps, trips)
        supply_runs = bench_runs(args.runs, "supply", default_vdd, log="post.log")
        rises, means = yield_grid(model_runs, trip_runs, supply_runs, pumps)
    except (RecordError, model.ModelError) as error:
        sys.exit(f"records: {error}")

    os.makedirs(args.out, exist_ok=True)
    write_regulation(rows, args.out, args.source)
    write_yield(rises, means, args.out, args.source)
    print(f"wrote {args.out}/load_regulation.md, load_regulation.csv and yield.md")


if __name__ == "__main__":
    main()
