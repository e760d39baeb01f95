#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sequencer_spice.py - gate netlist to kit-cell SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

CELL_SPICE = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                          "sky130_fd_sc_hd.spice")

TOP_PORTS = ["clk", "rst_n", "en", "above", "run", "dis", "ready"]
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANT_NETS = {"1'b0": "VSS", "1'h0": "VSS", "1'b1": "VDD", "1'h1": "VDD"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}
CELL_PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


# ============================================================================
# Kit cells
# ============================================================================

def read_kit_cells(path):
    """Return {cell: (port list, transistor count)} from the kit's SPICE."""
    cells = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                cells[current] = [words[2:], 0]
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x") and any(
                    word.startswith("sky130_fd_pr__") for word in words):
                cells[current][1] += 1
    return {name: tuple(value) for name, value in cells.items()}


# ============================================================================
# Verilog netlist
# ============================================================================

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<constant>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<bit>[A-Za-z_][\w$]*\s*\[\s*\d+\s*\])
  | (?P<word>[A-Za-z_][\w$]*)
  | (?P<number>\d+)
  | (?P<symbol>[(){}\[\]:;,.=])
""", re.VERBOSE)


def tokenize(text):
    """Split structural Verilog into tokens, dropping comments and attributes."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"unexpected text: {text[position:position + 40]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            value = value[1:]
        elif kind == "bit":
            value = re.sub(r"\s+", "", value)
        tokens.append((kind, value))
        position = match.end()
    return tokens


def parse_verilog(text, module_name):
    """Return (ports, instances, aliases) of one flat module."""
    tokens = tokenize(text)
    index = 0

    def expect(value):
        nonlocal index
        if index >= len(tokens) or tokens[index][1] != value:
            found = tokens[index][1] if index < len(tokens) else "end of file"
            raise NetlistError(f"expected {value!r}, found {found!r}")
        index += 1

    def take():
        nonlocal index
        if index >= len(tokens):
            raise NetlistError("unexpected end of file")
        index += 1
        return tokens[index - 1]

    def skip_statement():
        nonlocal index
        while take()[1] != ";":
            pass

    def net_reference():
        kind, value = take()
        if value == "{":
            raise NetlistError("concatenation on a cell pin is not supported")
        if kind not in ("escaped", "bit", "word", "constant"):
            raise NetlistError(f"bad net reference {value!r}")
        if index < len(tokens) and tokens[index][1] == "[":
            raise NetlistError(f"bus reference {value}[...] is not supported")
        return value

    while index < len(tokens):
        if tokens[index][1] == "module" and tokens[index + 1][1] == module_name:
            break
        index += 1
    else:
        raise NetlistError(f"module {module_name} not found")
    index += 2

    ports = []
    if tokens[index][1] == "(":
        index += 1
        while tokens[index][1] != ")":
            kind, value = take()
            if value != ",":
                ports.append(value)
        index += 1
    expect(";")

    instances = []
    aliases = []
    declared = {}
    while True:
        kind, value = take()
        if value == "endmodule":
            break
        if value in ("input", "output", "inout", "wire"):
            names = []
            while tokens[index][1] != ";":
                item_kind, item = take()
                if item == "[":
                    high = int(take()[1])
                    expect(":")
                    low = int(take()[1])
                    expect("]")
                    if high != low:
                        raise NetlistError("multi-bit wires must be split before writing")
                elif item != ",":
                    names.append(item)
            index += 1
            for name in names:
                declared.setdefault(name, value)
            continue
        if value == "assign":
            left = net_reference()
            expect("=")
            right = net_reference()
            expect(";")
            aliases.append((left, right))
            continue
        if kind in ("word", "escaped") and value.startswith(CELL_PREFIX):
            cell = value
            name = take()[1]
            expect("(")
            pins = {}
            while tokens[index][1] != ")":
                expect(".")
                pin = take()[1]
                expect("(")
                if tokens[index][1] == ")":
                    net = None
                else:
                    net = net_reference()
                expect(")")
                pins[pin] = net
                if tokens[index][1] == ",":
                    index += 1
            index += 1
            expect(";")
            instances.append((name, cell, pins))
            continue
        if kind in ("word", "escaped"):
            raise NetlistError(f"instance of {value} is not a {CELL_PREFIX} cell")
        skip_statement()

    return ports, instances, aliases


# ============================================================================
# SPICE names
# ============================================================================

def spice_name(name, prefix="n"):
    """Map a Verilog name onto a lower-case ngspice-safe name."""
    safe = re.sub(r"[^A-Za-z0-9_]", "_", name).lower()
    if prefix and (not safe or not safe[0].isalpha()):
        safe = prefix + safe
    return safe


class NameTable:
    """Unique ngspice-safe names, never colliding after lower-casing."""

    def __init__(self, reserved, prefix="n"):
        self.names = {}
        self.used = {name.lower() for name in reserved}
        self.prefix = prefix

    def get(self, name):
        if name not in self.names:
            base = spice_name(name, self.prefix)
            candidate = base
            suffix = 1
            while candidate in self.used:
                candidate = f"{base}_{suffix}"
                suffix += 1
            self.used.add(candidate)
            self.names[name] = candidate
        return self.names[name]


# ============================================================================
# Writer
# ============================================================================

def build_spice(ports, instances, aliases, kit_cells, module_name, command):
    """Return the subcircuit text and the cell and transistor counts."""
    missing = [port for port in TOP_PORTS if port not in ports]
    extra = [port for port in ports if port not in TOP_PORTS]
    if missing or extra:
        raise NetlistError(f"port mismatch: missing {missing}, unexpected {extra}")

    # merge aliased nets
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in CONSTANT_NETS or a in TOP_PORTS:
            a, b = b, a
        if a in TOP_PORTS and b in TOP_PORTS:
            raise NetlistError(f"ports {a} and {b} are shorted; buffer one in synthesis")
        if a in CONSTANT_NETS and b in CONSTANT_NETS:
            raise NetlistError(f"constants {a} and {b} are shorted")
        parent[a] = b

    names = NameTable(TOP_PORTS + ["VDD", "VSS", "0", "gnd"])
    for port in TOP_PORTS:
        names.names[port] = port

    def node(net):
        net = root(net)
        if net in CONSTANT_NETS:
            return CONSTANT_NETS[net]
        if re.fullmatch(r"\d*'[bBhH][xXzZ]+", net):
            raise NetlistError(f"undefined constant {net} in the netlist")
        return names.get(net)

    instance_names = NameTable([], prefix="")
    lines = []
    cell_count = {}
    transistors = 0
    for name, cell, pins in instances:
        if cell not in kit_cells:
            raise NetlistError(f"{cell} has no subcircuit in the kit cell file")
        cell_ports, cell_transistors = kit_cells[cell]
        unknown = set(pins) - set(cell_ports)
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {sorted(unknown)}")
        label = instance_names.get(name)
        nets = []
        for pin in cell_ports:
            if pin in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[pin])
            elif pins.get(pin) is not None:
                nets.append(node(pins[pin]))
            elif pin in OUTPUT_PINS:
                nets.append(f"nc_{label}_{pin.lower()}")
            else:
                raise NetlistError(f"{name}: input {pin} of {cell} is unconnected")
        lines.append(f"X{label} {' '.join(nets)} {cell}")
        cell_count[cell] = cell_count.get(cell, 0) + 1
        transistors += cell_transistors

    header = [
        f"* {module_name} on sky130_fd_sc_hd cells",
        "* Generated file, do not edit. Written by tools/sequencer_spice.py:",
        f"*   {command}",
        f"* {sum(cell_count.values())} cells, {transistors} transistors",
        "* Cell subcircuits come from the kit's sky130_fd_sc_hd.spice,",
        "* which the including deck must also include.",
        "",
        f".subckt {module_name} {' '.join(TOP_PORTS)} VDD VSS",
    ]
    text = "\n".join(header + lines + [f".ends {module_name}", ""])
    return text, cell_count, transistors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the sequencer netlist as SPICE.")
    parser.add_argument("netlist", help="Yosys write_verilog output")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--cells", help="kit cell SPICE file (default: under $PDK_ROOT)")
    parser.add_argument("--stats", action="store_true",
                        help="print cell and transistor counts on stderr")
    arguments = parser.parse_args(argv)

    command = "python3 tools/sequencer_spice.py " + " ".join(
        sys.argv[1:] if argv is None else argv)
    cells = arguments.cells
    if not cells:
        if not os.environ.get("PDK_ROOT"):
            print("sequencer_spice: PDK_ROOT is not set and --cells is not given", file=sys.stderr)
            return 1
        cells = os.path.join(os.environ["PDK_ROOT"], CELL_SPICE)
    try:
        with open(arguments.netlist) as handle:
            text = handle.read()
        kit_cells = read_kit_cells(cells)
        ports, instances, aliases = parse_verilog(text, arguments.top)
        spice, cell_count, transistors = build_spice(
            ports, instances, aliases, kit_cells, arguments.top, command)
    except (OSError, NetlistError) as error:
        print(f"sequencer_spice: {error}", file=sys.stderr)
        return 1

    sys.stdout.write(spice)
    if arguments.stats:
        for cell in sorted(cell_count):
            print(f"{cell_count[cell]:4d}  {cell}", file=sys.stderr)
        print(f"{sum(cell_count.values()):4d}  cells", file=sys.stderr)
        print(f"{transistors:4d}  transistors", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
