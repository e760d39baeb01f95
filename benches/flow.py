#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py - sequencer through the OpenROAD flow, final figures
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
REPORTS = Path("reports/sky130hd/sequencer/base")
LOGS = Path("logs/sky130hd/sequencer/base")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------
def read_slacks(path):
    """Slack in ns for each (corner, check) of flow/corners.tcl's report."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
        try:
            slack = float(fields[2])
        except ValueError:
            raise ReportError(f"{path}:{number}: no slack in {line!r}") from None
        if slack != slack or abs(slack) > 1e6:
            raise ReportError(f"{path}:{number}: slack {fields[2]} is not a timed path")
        slacks[(fields[0], fields[1])] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def read_last_count(path, pattern, what):
    counts = re.findall(pattern, read_text(path))
    if not counts:
        raise ReportError(f"{path}: no {what} count")
    return int(counts[-1])


def read_router_violations(log):
    return read_last_count(log, r"Number of violations = (\d+)\.", "detailed-route violation")


def read_antenna_violations(log):
    return read_last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna")


def read_drc_items(path):
    """Marker count of a KLayout report database."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(work):
    work = Path(work)
    slacks = read_slacks(work / REPORTS / "6_corners.rpt")
    route_log = work / LOGS / "5_2_route.log"
    violations = (read_router_violations(route_log)
                  + read_antenna_violations(route_log)
                  + read_drc_items(work / REPORTS / "6_drc.lyrdb"))
    lines = [f"setup_slack_ns = {worst_slack(slacks, 'setup'):.4f}",
             f"hold_slack_ns = {worst_slack(slacks, 'hold'):.4f}",
             f"route_violations = {violations}"]
    for corner in CORNERS:
        for check in CHECKS:
            lines.append(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")
    return lines


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1].startswith("-")):
        print("usage: flow.py [WORK_FOLDER]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        work = Path(argv[1]).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"

    # run
    work.parent.mkdir(parents=True, exist_ok=True)
    log_path = work.parent / f"{work.name}.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        print(f"flow.py: flow/run.sh failed with status {result.returncode}, see {log_path}",
              file=sys.stderr)
        return 1

    # read
    try:
        lines = figures(work)
    except ReportError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"run_time_s = {elapsed:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
