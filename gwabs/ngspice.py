# ----------------------------------------------------------------------------
# ngspice.py - batch ngspice runs for the command benches
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess

# any failed measure, simulation error or missing model voids a run
ERRORS = re.compile(r"failed!|^Error|aborted|Warning: .*not found", re.MULTILINE | re.IGNORECASE)


class RunError(RuntimeError):
    """An ngspice run that failed, or a figure that it did not print."""


def read_figures(log, names):
    """Figures printed as "name = number"; a missing or garbled one is an error."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise RunError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise RunError(f"{name} is not a number: {found[0]!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{name} is not finite: {found[0]!r}")
        figures[name] = value
    return figures


def run_deck(folder, text, names):
    """Run deck text in its own folder, one thread; return the named figures."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\n")
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env=os.environ | {"SPICE_USERINIT_DIR": folder})
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "deck.log"), "w") as f:
        f.write(log)
    if result.returncode != 0:
        raise RunError(f"ngspice failed in {folder} (exit {result.returncode})")
    if ERRORS.search(log):
        raise RunError(f"ngspice reported an error in {folder}/deck.log")
    try:
        return read_figures(log, names)
    except RunError as error:
        raise RunError(f"{folder}/deck.log: {error}") from None


def bench_setting(name):
    """A SIGNOFF_* setting of a command bench, as a path or a number."""
    value = os.environ["SIGNOFF_" + name.upper()]
    if name in ("dir", "header", "netlist"):
        return os.path.abspath(value)
    return float(value)
