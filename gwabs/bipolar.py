# ----------------------------------------------------------------------------
# bipolar.py - kit bipolars under the 5 V devices
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys

from gwabs.netlist import (COMMENT, NetlistError, logical_lines, parameters, spice_number,
                           split_words)

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NPN  = "sky130_fd_pr__npn_05v5_W1p00L1p00"
PNP  = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# emitter areas, um2
NPN_AREA = 1.00 * 1.00
PNP_AREA = 3.40 * 3.40

GROUND_PORTS = ("vss", "gnd")
GROUND_NETS  = GROUND_PORTS + ("0",)

# kept: the MOS junction diodes stay beside the bipolars; once: the MOS
# diode of every emitter terminal is zeroed, as it is the emitter junction
FORMS         = ("kept", "once")
JUNCTION_KEYS = {"drain": ("ad", "pd"), "source": ("as", "ps")}

# PNP collectors of each n-well reach ground through their own 0 V source
SUBSTRATE_NET    = "QSUB_"
SUBSTRATE_SOURCE = "VQSUB_"


class BipolarError(NetlistError):
    """A netlist whose bipolars cannot be placed."""


class Fet:
    """One g5v0d10v5 transistor of the netlist."""

    def __init__(self, name, model, drain, gate, source, body, drain_area, source_area,
                 values=None):
        self.name = name
        self.model = model
        self.drain = drain
        self.gate = gate
        self.source = source
        self.body = body
        self.drain_area = drain_area
        self.source_area = source_area
        self.values = values or {}
        self.lines = None

    def diffusions(self):
        """Return (net, area) of the drain and the source."""
        return ((self.drain, self.drain_area), (self.source, self.source_area))


# ============================================================================
# Element lines
# ============================================================================

def plain_number(text, what):
    """Parse an unscaled, non-negative number; a suffix or garbage is an error."""
    try:
        value = spice_number(text, scaled=False)
    except NetlistError:
        raise BipolarError(f"{what} is not a plain number: {text!r}") from None
    if value < 0:
        raise BipolarError(f"{what} is {text}")
    return value


def parse_fet(text):
    """Return the Fet of one g5v0d10v5 element line."""
    words = split_words(text)
    name = words[0]
    if not name.lower().startswith("x"):
        raise BipolarError(f"{name}: a g5v0d10v5 device must be a subcircuit instance")
    plain = [word for word in words[1:] if "=" not in word]
    values = parameters(words[1:])
    if len(plain) != 5 or plain[-1].lower() not in (NFET, PFET):
        raise BipolarError(f"{name}: cannot read d g s b and model from {text!r}")
    for key in ("ad", "as"):
        if key not in values:
            raise BipolarError(f"{name}: no {key}")
    scale = 1.0
    for key in ("m", "mult"):
        if key in values:
            scale *= plain_number(values[key], f"{name} {key}")
    drain, gate, source, body = plain[:4]
    return Fet(name, plain[-1].lower(), drain, gate, source, body,
               scale * plain_number(values["ad"], f"{name} ad"),
               scale * plain_number(values["as"], f"{name} as"), values)


def zero_junctions(lines, fet, terminals):
    """Set the area and perimeter of the fet's given terminals to 0 on its own lines."""
    keys = [key for terminal in terminals for key in JUNCTION_KEYS[terminal]]
    missing = [key for key in keys if key not in fet.values]
    if missing:
        raise BipolarError(f"{fet.name}: no {', '.join(missing)}")

    first, last = fet.lines
    before = split_words(logical_lines(lines[first:last + 1])[0].text)
    pattern = re.compile(rf"(?<![^\s+])({'|'.join(keys)})(\s*=\s*)[^\s$;]+", re.IGNORECASE)
    for index in range(first, last + 1):
        line = lines[index]
        if line.lstrip().startswith("*"):
            continue
        comment = COMMENT.search(line)
        cut = comment.start() if comment else len(line)
        lines[index] = pattern.sub(r"\g<1>\g<2>0", line[:cut]) + line[cut:]

    # A key split from its value over two lines would slip past the pattern.
    after = split_words(logical_lines(lines[first:last + 1])[0].text)
    expected = [f"{word.split('=', 1)[0]}=0" if word.split("=", 1)[0].lower() in keys else word
                for word in before]
    if after != expected:
        raise BipolarError(f"{fet.name}: cannot set {', '.join(keys)} to 0 on lines "
                           f"{first + 1} to {last + 1}")


# ============================================================================
# Bipolars
# ============================================================================

def emitter_count(area, emitter_area):
    """Return max(1, area / emitter_area rounded half up)."""
    return max(1, math.floor(area / emitter_area + 0.5))


def emitter_fets(fets):
    """Return (NMOS in isolated p-wells, PMOS) of fets, the devices whose diffusions emit."""
    nfets = [fet for fet in fets if fet.model == NFET and fet.body.lower() not in GROUND_NETS]
    pfets = [fet for fet in fets if fet.model == PFET]
    return nfets, pfets


def emitter_terminals(fet):
    """Return the terminals ("drain", "source") of a fet that are not on its body."""
    return [terminal for terminal in ("drain", "source") if getattr(fet, terminal) != fet.body]


def emitters(fets):
    """Return {(emitter net, body net): diffusion area} of the fets' drains and sources."""
    areas = {}
    for fet in fets:
        for net, area in fet.diffusions():
            if net == fet.body:
                continue
            key = (net, fet.body)
            areas[key] = areas.get(key, 0.0) + area
    return areas


def tub_collectors(nfets):
    """Return {p-well net: tub net} for the NMOS in isolated p-wells.

    Every stage taps its deep n-well tub and the p-well inside it to one net
    (VIN), so each NPN's collector is its own base net.
    """
    return {fet.body: fet.body for fet in nfets}


def substrate_nets(pfets, taken, nets):
    """Return {n-well net: (collector net, source name)} of the PNP under pfets."""
    substrate = {}
    for well in sorted({fet.body for fet in pfets}, key=str.lower):
        word = re.sub(r"\W", "_", well)
        net, source = SUBSTRATE_NET + word, SUBSTRATE_SOURCE + word
        if net.lower() in nets or any(net.lower() == other[0].lower()
                                      for other in substrate.values()):
            raise BipolarError(f"n-well {well}: collector net {net} is already taken")
        if source.lower() in taken:
            raise BipolarError(f"instance name {source} is already taken")
        substrate[well] = (net, source)
    return substrate


def bipolar_lines(fets, ground, taken, nets=frozenset()):
    """Return the instance lines of the NPN and PNP under fets and their collector sources."""
    nfets, pfets = emitter_fets(fets)
    collectors = tub_collectors(nfets)
    substrate = substrate_nets(pfets, taken, nets)
    lines = []

    def add(prefix, pins, model, count):
        for _ in range(count):
            name = f"{prefix}{sum(line.startswith(prefix) for line in lines)}"
            if name.lower() in taken:
                raise BipolarError(f"instance name {name} is already taken")
            lines.append(f"{name} {' '.join(pins)} {model}")

    for (net, body), area in sorted(emitters(nfets).items()):
        add("XQN", (collectors[body], body, net, ground), NPN, emitter_count(area, NPN_AREA))
    for (net, body), area in sorted(emitters(pfets).items()):
        add("XQP", (substrate[body][0], body, net), PNP, emitter_count(area, PNP_AREA))

    lines.append("* PNP collectors of each n-well, to ground through a 0 V source")
    for collector, source in substrate.values():
        lines.append(f"{source} {collector} {ground} 0")
    return lines


# ============================================================================
# Netlist
# ============================================================================

def add_bipolars(text, cell=None, form="kept"):
    """Return text with the kit's bipolars added inside each subcircuit that
    holds g5v0d10v5 devices, or inside cell alone when it is given.

    In the form "once" every drain or source that carries an emitter loses its
    own ad and pd (as and ps), because that diode is the bipolar's
    emitter-base junction. In the form "kept" the MOS diodes stay as they are.
    """
    if form not in FORMS:
        raise BipolarError(f"form must be one of {', '.join(FORMS)}, not {form!r}")
    lines = text.splitlines()
    inserts = {}
    fets_found = 0
    subcircuit = None

    try:
        statements = logical_lines(lines)
    except NetlistError as error:
        raise BipolarError(str(error)) from None

    for first, last, line in statements:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subcircuit is not None:
                raise BipolarError(f"line {first + 1}: .subckt inside {subcircuit['name']}")
            if len(words) < 2:
                raise BipolarError(f"line {first + 1}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            subcircuit = {"name": words[1], "ports": ports, "fets": [], "names": set(),
                          "nets": {word.lower() for word in ports}}
        elif keyword == ".ends":
            if subcircuit is None:
                raise BipolarError(f"line {first + 1}: .ends outside a subcircuit")
            if cell is None or subcircuit["name"].lower() == cell.lower():
                fets_found += len(subcircuit["fets"])
                if subcircuit["fets"]:
                    inserts[first] = place(subcircuit, lines, form)
            subcircuit = None
        elif keyword.startswith("."):
            continue
        elif not keyword[0].isalpha():
            raise BipolarError(f"line {first + 1}: cannot read {line!r}")
        elif subcircuit is None:
            raise BipolarError(f"line {first + 1}: element outside a subcircuit: {line!r}")
        else:
            subcircuit["names"].add(keyword)
            subcircuit["nets"].update(word.lower() for word in words[1:] if "=" not in word)
            if "g5v0d10v5" in line.lower():
                try:
                    fet = parse_fet(line)
                except BipolarError as error:
                    raise BipolarError(f"line {first + 1}: {error}") from None
                fet.lines = (first, last)
                subcircuit["fets"].append(fet)
            elif keyword[0] == "x" and len([w for w in words if "=" not in w]) < 3:
                raise BipolarError(f"line {first + 1}: cannot read {line!r}")

    if subcircuit is not None:
        raise BipolarError(f"subcircuit {subcircuit['name']} has no .ends")
    if cell is not None and not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", text,
                                          re.IGNORECASE | re.MULTILINE):
        raise BipolarError(f"no subcircuit {cell}")
    if not fets_found:
        raise BipolarError("no g5v0d10v5 device")

    out = []
    for index, line in enumerate(lines):
        out.extend(inserts.get(index, ()))
        out.append(line)
    return "\n".join(out) + "\n"


def place(subcircuit, lines, form):
    """Return the lines to insert before a subcircuit's .ends, zeroing the
    MOS junctions on lines in the form "once"."""
    # SPICE nets are case-blind, so each takes the spelling it first had
    spelling = {}
    for net in subcircuit["ports"]:
        spelling.setdefault(net.lower(), net)
    for fet in subcircuit["fets"]:
        for terminal in ("drain", "gate", "source", "body"):
            net = getattr(fet, terminal)
            setattr(fet, terminal, spelling.setdefault(net.lower(), net))

    grounds = [port for port in subcircuit["ports"] if port.lower() in GROUND_PORTS]
    if len(grounds) != 1:
        raise BipolarError(f"subcircuit {subcircuit['name']}: needs one ground port "
                           f"({', '.join(GROUND_PORTS)}), has {len(grounds)}")
    added = bipolar_lines(subcircuit["fets"], grounds[0], subcircuit["names"],
                          subcircuit["nets"])
    if form == "kept":
        return ["* kit bipolars under the 5 V devices, MOS junctions kept"] + added

    nfets, pfets = emitter_fets(subcircuit["fets"])
    for fet in nfets + pfets:
        terminals = emitter_terminals(fet)
        if terminals:
            zero_junctions(lines, fet, terminals)
    return ["* kit bipolars under the 5 V devices, each junction counted once"] + added


def substrate_sources(text):
    """Return the names of the PNP collector sources in a netlist from add_bipolars."""
    return re.findall(rf"^\s*({SUBSTRATE_SOURCE}\S+)\s", text, re.IGNORECASE | re.MULTILINE)


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gwabs.bipolar",
                                     description="Add the kit's bipolars to a netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", help="subcircuit to add them to (default: every one)")
    parser.add_argument("--form", choices=FORMS, default="kept",
                        help="MOS junctions kept beside the bipolars, or counted once")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            sys.stdout.write(add_bipolars(handle.read(), arguments.cell, arguments.form))
    except (OSError, BipolarError) as error:
        print(f"bipolar: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
