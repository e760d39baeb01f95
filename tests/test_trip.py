# ----------------------------------------------------------------------------
# test_trip.py - trip point bisection of benches/trip.py
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STUBS = os.path.join(ROOT, "tests", "cases", "trip_stub_cells.spice")


def run_trip(tmp_path, offset, header=True, netlist=STUBS):
    """Run the trip command on stand-in cells; return (status, {figure: value}, stderr)."""
    header_path = tmp_path / "header.spice"
    if header:
        header_path.write_text(f".param mc_mm_switch=1\n.param offset={offset}\n.param vdd=1.5\n")
    environment = os.environ | {
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header_path),
        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.5", "SIGNOFF_VREF": "1.0",
        "SIGNOFF_FCLK": "33e6", "SPICE_USERINIT_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "benches/trip.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


# known answers
@pytest.mark.parametrize("offset, shift", [(0.01, 50.0), (-0.01, -50.0)])
def test_known_trip_and_shift(tmp_path, offset, shift):
    status, figures, error = run_trip(tmp_path, offset)
    assert status == 0, error
    assert figures["trip_nominal_v"] == pytest.approx(5.0, abs=1e-3)
    assert figures["trip_v"] == pytest.approx(5.0 + 5 * offset, abs=1e-3)
    assert figures["shift_mv"] == pytest.approx(shift, abs=1.5)


# broken input
def test_missing_header_fails(tmp_path):
    status, figures, _ = run_trip(tmp_path, 0.01, header=False)
    assert status != 0 and not figures


def test_out_of_bracket_fails(tmp_path):
    status, figures, error = run_trip(tmp_path, 0.2)
    assert status != 0 and not figures
    assert "bracket" in error
