#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bipolar.py - pump current lost to the kit's bipolars
# ----------------------------------------------------------------------------
import argparse
import importlib.util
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

POINTS  = (2.0, 5.0)            # held VOUT, V

# The model bench's 24 cycles, the last 4 averaged at a 0.1 ns step. With
# ideal phases these gave each of the four currents of 60 cycles with the last
# 20 at 50 ps within 0.54 % at ss_cold, and the loss within 0.04 points.


def point_name(vout):
    return f"{vout:.1f}".replace(".", "v")


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", MODEL_BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def write_netlists(work, source):
    """Copy the bench's netlist and write one with the core's bipolars; return both paths."""
    with open(source) as f:
        text = f.read()
    with_bipolars = bipolar.add_bipolars(text, CORE_CELL)
    paths = (os.path.join(work, "netlist.spice"), os.path.join(work, "netlist_bjt.spice"))
    os.makedirs(work, exist_ok=True)
    for path, content in zip(paths, (text, with_bipolars)):
        with open(path, "w") as f:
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


def run_core():
    work = bench_setting("dir")
    header = bench_setting("header")
    vdd = bench_setting("vdd")
    fclk = bench_setting("fclk")
    plain, with_bipolars = write_netlists(work, bench_setting("netlist"))

    # four runs, one after the other
    currents = {}
    for vhold in POINTS:
        pair = []
        for tag, netlist in (("", plain), ("_bjt", with_bipolars)):
            folder = os.path.join(work, f"vout_{point_name(vhold)}{tag}")
            figures = run_deck(folder, core_deck(header, netlist, vhold, vdd, fclk),
                               ("iout_ua",))
            pair.append(figures["iout_ua"])
        currents[vhold] = tuple(pair)

    for vhold, (without, with_bjt) in currents.items():
        print(f"iout_{point_name(vhold)}_ua = {without:.3f}")
        print(f"iout_{point_name(vhold)}_bjt_ua = {with_bjt:.3f}")
    print(f"bjt_loss_pct = {worst_loss(currents):.3f}")


# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------
def supply_deck(header, netlist_path):
    # gwabs.spice wires the blocks that the netlist defines, and supply.sp
    # drives it; the stress saves of supply.sp are left out.
    top = "\n".join(deck_body(TOP_LEVEL))
    bench = "\n".join(line for line in deck_body(SUPPLY_DECK) if "hv_saves" not in line)
    return f"""* bipolar supply bench: enable, regulation and exit
.include {header}
.include {netlist_path}
{top}
{bench}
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


def supply_figures(raw_path, enable, disable):
    """Return [(name, value or error)] of t_rise_us and exit_dv_v of one run."""
    try:
        vectors = read_raw(raw_path)
    except (OSError, RawFileError) as error:
        return [(name, measure.MeasureError(str(error))) for name in ("t_rise_us", "exit_dv_v")]
    steps = (("t_rise_us", lambda: 1e6 * measure.rise_time(vectors, enable)),
             ("exit_dv_v", lambda: measure.exit_error(vectors, disable)))
    figures = []
    for name, step in steps:
        try:
            figures.append((name, measure.finite(step(), name)))
        except (measure.MeasureError, measure.NotReached) as error:
            figures.append((name, error))
    return figures


def run_supply():
    work = bench_setting("dir")
    header = bench_setting("header")
    enable, disable = supply_edges()
    plain, with_bipolars = write_netlists(work, bench_setting("netlist"))

    # two runs at once
    folders = [os.path.join(work, name) for name in ("supply", "supply_bjt")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_deck, folder, supply_deck(header, netlist), ())
                for folder, netlist in zip(folders, (plain, with_bipolars))]
        for run in runs:
            run.result()

    # A rise never reached is printed as missing, so both runs still show.
    status = 0
    for folder, tag in zip(folders, ("", "_bjt")):
        for name, value in supply_figures(os.path.join(folder, "supply.raw"), enable, disable):
            head, unit = name.rsplit("_", 1)
            name = f"{head}{tag}_{unit}"
            if isinstance(value, Exception):
                print(f"bipolar: {name} not measured: {value}", file=sys.stderr)
                status = 1
            else:
                print(f"{name} = {value:.5g}")
    return status


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Pump current lost to the kit's bipolars.")
    parser.add_argument("bench", nargs="?", choices=("core", "supply"), default="core")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "core":
            run_core()
            return 0
        return run_supply()
    except (RunError, NetlistError, measure.MeasureError, measure.NotReached,
            RawFileError, OSError, KeyError) as error:
        print(f"bipolar: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
