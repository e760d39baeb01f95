#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py - sequencer bench and reset test in Icarus
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
RTL = ["rtl/sequencer.sv"]
GATES = ["build/rtl/sequencer.v"]
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

# top, figure, count that shows the run happened
BENCHES = [
    ("sequencer_tb", "tb/sequencer_tb.sv", "failures", "checks"),
    ("reset_tb", "tb/reset_tb.sv", "unknown_outputs", "samples"),
]


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------
def read_count(text, name):
    """The one 'name = N' line of a simulator log, N a whole number."""
    lines = re.findall(rf"^{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
    if not lines:
        raise BenchError(f"no '{name} =' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name} =' lines")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def read_result(text, figure, count):
    """Figure of one bench log, which must also show a run with checks in it."""
    made = read_count(text, count)
    if made == 0:
        raise BenchError(f"'{count} = 0': the bench checked nothing")
    return read_count(text, figure)


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------
def netlists():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set, so the cell models cannot be found")
    models = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    cells = [os.path.join(models, name) for name in CELL_MODELS]
    return {
        "rtl": ([], [os.path.join(ROOT, path) for path in RTL]),
        "gates": (CELL_DEFINES, cells + [os.path.join(ROOT, path) for path in GATES]),
    }


def run_tool(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as f:
        f.write(log)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, "
                         f"see {os.path.join(folder, log_name)}")
    return log


def run_bench(work, netlist, defines, sources, top, bench, figure, count):
    folder = os.path.join(work, netlist)
    os.makedirs(folder, exist_ok=True)
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
    image = f"{top}.vvp"
    run_tool(["iverilog", "-g2012", *defines, "-s", top, "-o", image,
              *sources, os.path.join(ROOT, bench)], folder, f"{top}.compile.log")
    log = run_tool(["vvp", "-n", image], folder, f"{top}.log")
    try:
        return read_result(log, figure, count)
    except BenchError as error:
        raise BenchError(f"{netlist} {top}: {error}") from None


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise BenchError("SIGNOFF_DIR is not set")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    work = os.path.join(os.path.abspath(work), "logic")

    totals = {figure: 0 for _, _, figure, _ in BENCHES}
    for netlist, (defines, sources) in netlists().items():
        for top, bench, figure, count in BENCHES:
            value = run_bench(work, netlist, defines, sources, top, bench, figure, count)
            print(f"logic: {netlist} {top} {figure} {value}", file=sys.stderr)
            totals[figure] += value

    for figure, value in totals.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic: {error}")
