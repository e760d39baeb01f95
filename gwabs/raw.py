# ----------------------------------------------------------------------------
# raw.py - ngspice raw file reader and writer
# ----------------------------------------------------------------------------

import numpy as np

REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")


class RawFileError(ValueError):
    """A raw file that cannot be read as written."""


# ============================================================================
# Header
# ============================================================================

def _next_line(data, position, path):
    """Return one header line and the position after it."""
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends without a newline")
    try:
        line = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled header near byte {position}") from None
    return line, end + 1


def _read_header(data, position, path):
    """Parse one plot header up to its Binary: or Values: line."""
    header = {}
    while True:
        line, position = _next_line(data, position, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")
        key = key.strip().lower()
        if key == "variables":
            break
        if not header and key != "title":
            raise RawFileError(f"{path}: plot header does not start with Title:")
        header[key] = value.strip()

    for key in REQUIRED_KEYS:
        if key not in header:
            raise RawFileError(f"{path}: header has no {key!r} line")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: bad variable or point count in header") from None
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: {count} variables, {points} points in header")

    names = []
    for index in range(count):
        line, position = _next_line(data, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line {line[:60]!r}")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: duplicate vector names")

    line, position = _next_line(data, position, path)
    kind = line.strip().lower()
    if kind not in ("binary:", "values:"):
        raise RawFileError(f"{path}: expected Binary: or Values:, found {line[:60]!r}")

    flags = header["flags"].lower().split()
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not supported")
    return {
        "plotname": header["plotname"],
        "names": names,
        "points": points,
        "binary": kind == "binary:",
    }, position


# ============================================================================
# Data blocks
# ============================================================================

def _read_binary(data, position, plot, path):
    """Return the (points, variables) array of a binary block."""
    count = plot["points"] * len(plot["names"])
    size = 8 * count
    if len(data) - position < size:
        held = (len(data) - position) // (8 * len(plot["names"]))
        raise RawFileError(
            f"{path}: truncated, header promises {plot['points']} points, "
            f"file holds {held}")
    values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
    return values.reshape(plot["points"], len(plot["names"])), position + size


def _read_ascii(data, position, plot, path):
    """Return the (points, variables) array of an ascii block."""
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    width = len(plot["names"]) + 1
    tokens = data[position:end].split()
    if len(tokens) % width:
        raise RawFileError(f"{path}: ascii block is cut off inside a point")
    if len(tokens) // width != plot["points"]:
        raise RawFileError(
            f"{path}: header promises {plot['points']} points, "
            f"file holds {len(tokens) // width}")
    try:
        table = np.array(tokens, dtype=float).reshape(-1, width)
    except ValueError:
        raise RawFileError(f"{path}: garbled value in ascii block") from None
    if not np.array_equal(table[:, 0], np.arange(plot["points"])):
        raise RawFileError(f"{path}: ascii point indices out of sequence")
    return table[:, 1:], end


# ============================================================================
# Reader
# ============================================================================

def read_plots(path):
    """Return every plot of a raw file as (plot name, {vector: array})."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data.strip():
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_header(data, position, path)
        if plot["binary"]:
            table, position = _read_binary(data, position, plot, path)
            rest = data[position:].lstrip()
            if rest and not rest.startswith(b"Title:"):
                raise RawFileError(
                    f"{path}: {len(rest)} bytes follow the {plot['points']} points "
                    f"that the header promises")
        else:
            table, position = _read_ascii(data, position, plot, path)
        vectors = {name: table[:, index] for index, name in enumerate(plot["names"])}
        plots.append((plot["plotname"], vectors))
    return plots


def read_raw(path):
    """Return the transient plot of a raw file as {vector name: array}."""
    for name, vectors in read_plots(path):
        if not name.lower().startswith("transient"):
            continue
        if "time" not in vectors:
            raise RawFileError(f"{path}: transient plot has no time vector")
        time = vectors["time"]
        if len(time) < 2:
            raise RawFileError(f"{path}: transient plot has {len(time)} points")
        if not np.all(np.diff(time) >= 0):
            raise RawFileError(f"{path}: time vector is not monotonic")
        return vectors
    raise RawFileError(f"{path}: no transient plot")


# ============================================================================
# Writer
# ============================================================================

def write_raw(path, vectors, binary=True, title="gwabs", points=None):
    """Write {vector: array} as a real transient raw file, time first."""
    names = ["time"] + [name for name in vectors if name != "time"]
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    kinds = {"time": "time"}
    lines = [
        f"Title: {title}",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table) if points is None else points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:" if binary else "Values:")

    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode("ascii"))
        if binary:
            handle.write(table.astype("<f8").tobytes())
            return
        for index, row in enumerate(table):
            handle.write(f"{index}\t\t{row[0]:.15e}\n".encode("ascii"))
            for value in row[1:]:
                handle.write(f"\t{value:.15e}\n".encode("ascii"))
