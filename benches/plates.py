#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plates.py - pump cap plate edges of every stage
# ----------------------------------------------------------------------------
import importlib.util
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from gwabs import measure  # noqa: E402
from gwabs.netlist import NetlistError, elements, read_netlist  # noqa: E402
from gwabs.ngspice import RunError, bench_setting, run_deck  # noqa: E402
from gwabs.raw import RawFileError, read_raw  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
MODEL_BENCH = os.path.join(ROOT, "benches", "model.py")
CORE_LINE   = "XCORE VDD VOUT PH0 PH1 PH2 PH3 VSS pump_core"
TRANSFER    = "sky130_fd_pr__pfet_g5v0d10v5"
PUMP_CAP    = "sky130_fd_pr__cap_mim_m3_1"
VHOLD       = 2.0       # held VOUT, V: the rise, where the stages carry most
CYCLES      = 10
MEASURED    = 4         # last cycles measured
STEP        = 50e-12


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", MODEL_BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# ----------------------------------------------------------------------------
# Plates
# ----------------------------------------------------------------------------
def stage_plates(netlist_path):
    """Return [(plate, other plate)] of every stage of the core in a netlist.

    The pump nodes of a stage are the two nets whose transfer PMOS are gated
    by each other, and a plate is the bottom plate of the caps on a node.
    """
    with tempfile.TemporaryDirectory() as folder:
        top = os.path.join(folder, "top.sp")
        with open(top, "w") as f:
            f.write(f"* plates\n.include {netlist_path}\n{CORE_LINE}\n.end\n")
        devices = list(elements(read_netlist(top)))

    channels = set()
    bottoms = {}
    for name, model, nodes in devices:
        if model == TRANSFER:
            drain, gate, source = nodes[:3]
            channels.update({(drain, gate), (source, gate)})
        elif model == PUMP_CAP:
            bottoms.setdefault(nodes[0], set()).add(nodes[1])

    pairs = sorted({tuple(sorted((node, gate))) for node, gate in channels
                    if (gate, node) in channels})
    if not pairs:
        raise NetlistError(f"{netlist_path}: no pair of cross-coupled {TRANSFER}")
    plates = []
    for first, second in pairs:
        found = [bottoms.get(node, set()) for node in (first, second)]
        if any(len(nets) != 1 for nets in found):
            raise NetlistError(f"pump nodes {first} and {second} have "
                               f"{' and '.join(str(len(nets)) for nets in found)} bottom plates")
        plates.append((found[0].pop(), found[1].pop()))
    return plates


def plate_figures(vectors, plates, start, reach):
    """Return the widest and narrowest window and the longest both-low span, s,
    over every stage, and a note for each stage."""
    time = measure.vector(vectors, "time")
    level = 0.5 * measure.vector(vectors, "v(vdd)")
    windows, lows, notes = [], [], []
    for first, second in plates:
        waves = []
        for node in (first, second):
            _, values = measure.window(time, measure.vector(vectors, f"v({node})") - level,
                                       start, time[-1])
            waves.append(values)
        span, _ = measure.window(time, time, start, time[-1])
        stage = measure.plate_windows(span, *waves, 0.0, reach)
        low = measure.both_low(span, *waves, 0.0)
        windows += stage
        lows.append(low)
        notes.append(f"{first} {second}: window {1e9 * min(stage):.3f} to "
                     f"{1e9 * max(stage):.3f} ns over {len(stage)} edges, "
                     f"both low {1e9 * low:.3f} ns")
    return max(windows), min(windows), max(lows), notes


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def main():
    try:
        work = bench_setting("dir")
        netlist = bench_setting("netlist")
        fclk = bench_setting("fclk")
        plates = stage_plates(netlist)
        saves = ["vdd"] + [node for pair in plates for node in pair]
        bench = load_model_bench()
        text = bench.deck(bench_setting("header"), netlist, bench_setting("vdd"), fclk, VHOLD,
                          cycles=CYCLES, average=MEASURED, step=STEP, saves=saves,
                          raw="plates.raw")
        folder = os.path.join(work, "plates")
        run_deck(folder, text, ("iout_ua",))
        vectors = read_raw(os.path.join(folder, "plates.raw"))
        period = 1.0 / fclk
        start = bench.T_START + (CYCLES - MEASURED) * period
        widest, narrowest, low, notes = plate_figures(vectors, plates, start, period / 4)
    except (RunError, NetlistError, measure.MeasureError, RawFileError, OSError,
            KeyError) as error:
        print(f"plates: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(f"plates: {line}", file=sys.stderr)
    print(f"plate_window_ns = {1e9 * widest:.4f}")
    print(f"plate_window_min_ns = {1e9 * narrowest:.4f}")
    print(f"plate_both_low_ns = {1e9 * low:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
