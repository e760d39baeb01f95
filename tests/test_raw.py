# ----------------------------------------------------------------------------
# test_raw.py - ngspice raw file reader
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from gwabs.raw import RawFileError, read_plots, read_raw, write_raw

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture(scope="module")
def rc_runs(tmp_path_factory):
    """Binary and ascii raw files of tests/cases/rc_step.sp, written by ngspice here."""
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(os.path.join(CASES, "rc_step.sp"), folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    paths = {}
    for kind, extra in (("binary", {}), ("ascii", {"SPICE_ASCIIRAWFILE": "1"})):
        paths[kind] = folder / f"rc_step_{kind}.raw"
        subprocess.run(["ngspice", "-b", "-r", paths[kind].name, "rc_step.sp"], cwd=folder,
                       env=os.environ | {"SPICE_USERINIT_DIR": str(folder)} | extra,
                       capture_output=True, check=True)
    return paths


def synthetic(points=5):
    time = np.linspace(0.0, 1e-6, points)
    return {"time": time, "V(OUT)": 2.0 * time / 1e-6, "I(VSUPPLY)": -1e-6 * np.ones(points)}


# ============================================================================
# Real ngspice output
# ============================================================================

def test_rc_binary_names_and_values(rc_runs):
    vectors = read_raw(rc_runs["binary"])
    assert list(vectors) == ["time", "v(in)", "v(out)", "i(vsupply)"]
    assert len(vectors["time"]) == 70
    assert vectors["time"][-1] == pytest.approx(5e-6)

    # 1 k and 1 nF, step at 1.0 to 1.01 us, so VOUT is 1 - exp(-3.995) at 5 us
    assert vectors["v(out)"][-1] == pytest.approx(1 - math.exp(-3.995), abs=2e-3)

    # ngspice counts source current into the + terminal
    drawn = (vectors["v(in)"][-1] - vectors["v(out)"][-1]) / 1e3
    assert vectors["i(vsupply)"][-1] == pytest.approx(-drawn, rel=1e-6)


def test_rc_ascii_matches_binary(rc_runs):
    binary = read_raw(rc_runs["binary"])
    ascii = read_raw(rc_runs["ascii"])
    assert list(ascii) == list(binary)
    for name in binary:
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-12, atol=1e-20)


# ============================================================================
# Written files
# ============================================================================

@pytest.mark.parametrize("binary", [True, False])
def test_round_trip_lower_cases_names(tmp_path, binary):
    path = tmp_path / "round.raw"
    source = synthetic()
    write_raw(path, source, binary=binary)
    vectors = read_raw(path)
    assert list(vectors) == ["time", "v(out)", "i(vsupply)"]
    np.testing.assert_array_equal(vectors["v(out)"], source["V(OUT)"])
    np.testing.assert_array_equal(vectors["i(vsupply)"], source["I(VSUPPLY)"])


def test_transient_plot_picked_after_operating_point(tmp_path):
    operating = tmp_path / "op.raw"
    transient = tmp_path / "tran.raw"
    write_raw(operating, {"time": [0.0], "v(out)": [9.0]})
    write_raw(transient, synthetic())
    text = operating.read_bytes().replace(b"Transient Analysis", b"Operating Point")
    both = tmp_path / "both.raw"
    both.write_bytes(text + transient.read_bytes())

    assert [name for name, _ in read_plots(both)] == ["Operating Point", "Transient Analysis"]
    assert read_raw(both)["v(out)"][-1] == 2.0


# ============================================================================
# Bad input
# ============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("cut", [1, 8, 100])
def test_truncated_binary(tmp_path, cut, rc_runs):
    path = tmp_path / "cut.raw"
    path.write_bytes(open(rc_runs["binary"], "rb").read()[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_truncated_ascii(tmp_path, rc_runs):
    path = tmp_path / "cut.raw"
    lines = open(rc_runs["ascii"], "rb").read().splitlines(keepends=True)
    path.write_bytes(b"".join(lines[:-2]))
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("declared", [4, 6])
def test_point_count_disagrees(tmp_path, binary, declared):
    path = tmp_path / "count.raw"
    write_raw(path, synthetic(5), binary=binary, points=declared)
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 70", b"No Points 70"),
    (b"No. Points: 70", b"No. Points: seventy"),
    (b"No. Variables: 4", b"No. Variables: 0"),
    (b"\t2\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage"),
    (b"Binary:", b"Binary"),
    (b"Flags: real", b"Flags: complex"),
    (b"Plotname: Transient Analysis", b"Plotname: Operating Point"),
    (b"Title:", b"\xff\xfe:"),
])
def test_garbled_header(tmp_path, old, new, rc_runs):
    data = open(rc_runs["binary"], "rb").read()
    assert old in data
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_ascii_value(tmp_path, rc_runs):
    data = open(rc_runs["ascii"], "rb").read()
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(b"5.000000000000000e-06", b"5.0000000000000x0e-06", 1))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_time_not_monotonic(tmp_path):
    path = tmp_path / "back.raw"
    source = synthetic()
    source["time"] = source["time"][::-1].copy()
    write_raw(path, source)
    with pytest.raises(RawFileError, match="monotonic"):
        read_raw(path)
