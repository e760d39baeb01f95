#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bipolar.py - pump current lost to the kit's bipolars
# ----------------------------------------------------------------------------
import argparse
import importlib.util
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from gwabs import bipolar, measure  # noqa: E402
from gwabs.netlist import NetlistError, spice_number  # noqa: E402
from gwabs.ngspice import RunError, bench_setting, run_deck  # noqa: E402
from gwabs.raw import RawFileError, read_raw  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
SUPPLY_DECK   = os.path.join(ROOT, "benches", "supply.sp")
TOP_LEVEL     = os.path.join(ROOT, "ip", "gwabs.spice")
MODEL_BENCH   = os.path.join(ROOT, "benches", "model.py")
CORE_CELL     = "pump_core"
CORE_PATH     = "xgwabs.xcore"  # pump core in the supply deck

POINTS        = (2.0, 5.0)      # held VOUT, V
RUNS          = ("extracted",) + bipolar.FORMS
CORE_JOBS     = 2               # simulations at once
SUPPLY_JOBS   = 3

# The model bench's 24 cycles, the last 4 averaged at a 0.1 ns step. With
# ideal phases these gave each of the four currents of 60 cycles with the last
# 20 at 50 ps within 0.54 % at ss_cold, and the loss within 0.04 points.


def point_name(vout):
    return f"{vout:.1f}".replace(".", "v")


def run_tag(run):
    return "" if run == "extracted" else f"_{run}"


def figure_name(name, run):
    """Return a figure's name for one run: t_rise_us, t_rise_kept_us, t_rise_once_us."""
    head, unit = name.rsplit("_", 1)
    return f"{head}{run_tag(run)}_{unit}"


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", MODEL_BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def write_netlists(work, source, runs=RUNS):
    """Write the bench's netlist as extracted and with the core's bipolars in each
    form; return {run: path}."""
    with open(source) as f:
        text = f.read()
    os.makedirs(work, exist_ok=True)
    paths = {}
    for run in runs:
        content = text if run == "extracted" else bipolar.add_bipolars(text, CORE_CELL, run)
        name = "netlist.spice" if run == "extracted" else f"netlist_{run}.spice"
        paths[run] = os.path.join(work, name)
        with open(paths[run], "w") as f:
            f.write(content)
    return paths


def deck_body(path):
    """Lines of a bench deck after its title, without .include lines."""
    with open(path) as f:
        lines = f.read().splitlines()[1:]
    return [line for line in lines if not re.match(r"\s*\.include\s", line, re.IGNORECASE)]


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
def core_deck(header, netlist_path, vhold, vdd, fclk):
    # The model bench's deck: the core driven by the clock generator, whose
    # cap-phase gap (1.0 to 1.5 ns over the corners) sets how long a risen
    # node stands over its well. Ideal phases with a fixed 1.0 ns gap gave
    # 6.1 % at ss_cold against 15.8 % here.
    return load_model_bench().deck(header, netlist_path, vdd, fclk, vhold)


def loss_pct(without, with_bipolars):
    """Return 100 * (1 - with / without) of one point's core currents."""
    if not without > 0:
        raise RunError(f"core current without bipolars is {without} uA")
    return 100.0 * (1.0 - with_bipolars / without)


def worst_loss(currents):
    """Return the largest loss over {vout: (without, with)}."""
    if not currents:
        raise RunError("no points")
    return max(loss_pct(*pair) for pair in currents.values())


def core_losses(currents):
    """Return {figure: loss} of each form and the worst of both from {(vout, run): uA}."""
    losses = {}
    for form in bipolar.FORMS:
        pairs = {vout: (currents[vout, "extracted"], currents[vout, form]) for vout in POINTS}
        losses[f"bjt_loss_{form}_pct"] = worst_loss(pairs)
    losses["bjt_loss_pct"] = max(losses.values())
    return losses


def run_core():
    work = bench_setting("dir")
    header = bench_setting("header")
    vdd = bench_setting("vdd")
    fclk = bench_setting("fclk")
    paths = write_netlists(work, bench_setting("netlist"))

    with ThreadPoolExecutor(max_workers=CORE_JOBS) as pool:
        runs = {}
        for vhold in POINTS:
            for run in RUNS:
                folder = os.path.join(work, f"vout_{point_name(vhold)}{run_tag(run)}")
                deck = core_deck(header, paths[run], vhold, vdd, fclk)
                runs[vhold, run] = pool.submit(run_deck, folder, deck, ("iout_ua",))
        currents = {key: run.result()["iout_ua"] for key, run in runs.items()}

    for vhold in POINTS:
        for run in RUNS:
            name = figure_name(f"iout_{point_name(vhold)}_ua", run)
            print(f"{name} = {currents[vhold, run]:.3f}")
    for name, value in core_losses(currents).items():
        print(f"{name} = {value:.3f}")


# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------
def substrate_vectors(sources):
    """Return the saved names of the core's collector sources in the supply deck."""
    return [f"v.{CORE_PATH}.{source}".lower() for source in sources]


def supply_deck(header, netlist_path, sources=()):
    # gwabs.spice wires the blocks that the netlist defines, and supply.sp
    # drives it; the stress saves of supply.sp are left out.
    top = "\n".join(deck_body(TOP_LEVEL))
    bench = "\n".join(line for line in deck_body(SUPPLY_DECK) if "hv_saves" not in line)
    saves = "".join(f".save i({name})\n" for name in substrate_vectors(sources))
    return f"""* bipolar supply bench: enable, regulation and exit
.include {header}
.include {netlist_path}
{top}
{saves}{bench}
"""


def supply_edges():
    """Return the nominal EN rising and falling edges of supply.sp, s."""
    edges = []
    text = "\n".join(deck_body(SUPPLY_DECK))
    for name in ("ten", "tdis"):
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text,
                           re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise RunError(f"{SUPPLY_DECK}: {len(found)} .param {name} lines")
        edges.append(spice_number(found[0]))
    return tuple(edges)


def supply_figures(raw_path, enable, disable, sources=None, notes=None):
    """Return [(name, value or error)] of t_rise_us, exit_dv_v and, with the
    collector sources given, ipnp_ua of one run. The current of each source is
    appended to notes when it is given."""
    names = ["t_rise_us", "exit_dv_v"] + (["ipnp_ua"] if sources is not None else [])
    try:
        vectors = read_raw(raw_path)
    except (OSError, RawFileError) as error:
        return [(name, measure.MeasureError(str(error))) for name in names]

    def substrate():
        currents = measure.substrate_currents(vectors, substrate_vectors(sources), enable)
        if notes is not None:
            notes.extend(f"{name}: {1e6 * value:.4g} uA" for name, value in currents.items())
        return 1e6 * sum(currents.values())

    steps = {"t_rise_us": lambda: 1e6 * measure.rise_time(vectors, enable),
             "exit_dv_v": lambda: measure.exit_error(vectors, disable),
             "ipnp_ua":   substrate}
    figures = []
    for name in names:
        try:
            figures.append((name, measure.finite(steps[name](), name)))
        except measure.MeasureError as error:
            figures.append((name, error))
    return figures


def run_supply(runs):
    work = bench_setting("dir")
    header = bench_setting("header")
    enable, disable = supply_edges()
    paths = write_netlists(work, bench_setting("netlist"), runs)
    sources = {}
    for run in runs:
        if run != "extracted":
            with open(paths[run]) as f:
                sources[run] = bipolar.substrate_sources(f.read())

    folders = {run: os.path.join(work, f"supply{run_tag(run)}") for run in runs}
    with ThreadPoolExecutor(max_workers=SUPPLY_JOBS) as pool:
        started = [pool.submit(run_deck, folders[run],
                               supply_deck(header, paths[run], sources.get(run, ())), ())
                   for run in runs]
        for run in started:
            run.result()

    # A rise never reached is printed as missing, so every run still shows.
    status = 0
    for run in runs:
        notes = []
        figures = supply_figures(os.path.join(folders[run], "supply.raw"), enable, disable,
                                 sources.get(run), notes)
        for name, value in figures:
            name = figure_name(name, run)
            if isinstance(value, Exception):
                print(f"bipolar: {name} not measured: {value}", file=sys.stderr)
                status = 1
            else:
                print(f"{name} = {value:.5g}")
        for line in notes:
            print(f"bipolar: {figure_name('ipnp_ua', run)} {line}", file=sys.stderr)
    return status


# ----------------------------------------------------------------------------
# Slower form
# ----------------------------------------------------------------------------
def slower_form(log):
    """Return the form whose supply rise is the longer in the log of a supply run.

    A rise that never reached 4.9 V counts as the longest. Equal rises give
    the first form.
    """
    rises = {}
    for form in bipolar.FORMS:
        name = figure_name("t_rise_us", form)
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) == 1:
            rises[form] = spice_number(found[0], scaled=False)
        elif not found and f"{name} not measured: VOUT never reached" in log:
            rises[form] = math.inf
        else:
            raise RunError(f"{name} printed {len(found)} times and not reported as unreached")
    if all(math.isinf(rise) for rise in rises.values()):
        raise RunError("VOUT reached 4.9 V in neither form")
    return max(bipolar.FORMS, key=lambda form: rises[form])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def run_list(text):
    runs = text.split(",")
    unknown = sorted(set(runs) - set(RUNS))
    if unknown or len(set(runs)) != len(runs):
        raise argparse.ArgumentTypeError(f"runs are a list of {', '.join(RUNS)}, not {text!r}")
    return tuple(runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pump current lost to the kit's bipolars.")
    parser.add_argument("bench", nargs="?", choices=("core", "supply", "slower"),
                        default="core")
    parser.add_argument("--runs", type=run_list, default=RUNS,
                        help="supply runs, from extracted, kept and once (default: all)")
    parser.add_argument("--log", help="supply bench log that slower reads")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "core":
            run_core()
            return 0
        if arguments.bench == "slower":
            if not arguments.log:
                raise RunError("slower needs --log")
            with open(arguments.log) as f:
                print(slower_form(f.read()))
            return 0
        return run_supply(arguments.runs)
    except (RunError, NetlistError, measure.MeasureError, RawFileError, OSError,
            KeyError) as error:
        print(f"bipolar: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
