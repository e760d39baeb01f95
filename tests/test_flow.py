# ----------------------------------------------------------------------------
# test_flow.py - report reading of benches/flow.py
# ----------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def make_work(folder, corners="flow_corners.rpt", route="flow_route.log", drc="flow_drc_clean.lyrdb"):
    """Lay out case files as the flow leaves its reports; None leaves one out."""
    (folder / flow.REPORTS).mkdir(parents=True, exist_ok=True)
    (folder / flow.LOGS).mkdir(parents=True, exist_ok=True)
    for case, target in ((corners, flow.REPORTS / "6_corners.rpt"),
                         (route, flow.LOGS / "5_2_route.log"),
                         (drc, flow.REPORTS / "6_drc.lyrdb")):
        if case is not None:
            shutil.copy(CASES / case, folder / target)
    return folder


def parse(lines):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}


# known answers
def test_clean_run(tmp_path):
    figures = parse(flow.figures(make_work(tmp_path)))
    assert figures["setup_slack_ns"] == pytest.approx(0.0275)
    assert figures["hold_slack_ns"] == pytest.approx(0.2823)
    assert figures["route_violations"] == 0
    assert figures["setup_slack_fast_ns"] == pytest.approx(2.4187)


def test_violations_add_up(tmp_path):
    figures = parse(flow.figures(make_work(tmp_path, route="flow_route_dirty.log",
                                           drc="flow_drc.lyrdb")))
    assert figures["route_violations"] == 3 + 1 + 2


# worst of unequal slacks, both orders
def test_worst_slack_either_corner(tmp_path):
    first = parse(flow.figures(make_work(tmp_path / "a")))
    second = parse(flow.figures(make_work(tmp_path / "b", corners="flow_corners_swapped.rpt")))
    assert (first["setup_slack_ns"], first["hold_slack_ns"]) == pytest.approx((0.0275, 0.2823))
    assert (second["setup_slack_ns"], second["hold_slack_ns"]) == pytest.approx((-0.125, 0.04))


# missing or garbled reports
@pytest.mark.parametrize("files", [
    {"corners": None}, {"route": None}, {"drc": None},
    {"corners": "flow_corners_missing.rpt"}, {"corners": "flow_corners_garbled.rpt"},
    {"corners": "flow_corners_untimed.rpt"}, {"route": "flow_route_cut.log"},
    {"drc": "flow_drc_cut.lyrdb"}, {"drc": "flow_route.log"}])
def test_bad_report_fails(tmp_path, files):
    with pytest.raises(flow.ReportError):
        flow.figures(make_work(tmp_path, **files))


# whole command on a stand-in flow
@pytest.mark.parametrize("script, status", [
    ("cp -r \"$CASE_WORK\"/. \"$1\"\n", 0),
    ("exit 3\n", 1),
    ("mkdir -p \"$1\"\n", 1)])
def test_command_status(tmp_path, monkeypatch, capsys, script, status):
    (tmp_path / "flow").mkdir()
    run = tmp_path / "flow" / "run.sh"
    run.write_text("#!/bin/sh\n" + script)
    run.chmod(0o755)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setenv("CASE_WORK", str(make_work(tmp_path / "case")))
    assert flow.main(["flow.py", str(tmp_path / "work")]) == status
    printed = capsys.readouterr().out
    assert ("setup_slack_ns = 0.0275" in printed) == (status == 0)
