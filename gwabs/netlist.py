# ----------------------------------------------------------------------------
# netlist.py - SPICE netlist reader
# ----------------------------------------------------------------------------

import collections
import math
import os
import re

HV_MODELS         = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
KIT_LOGIC_PREFIX  = "sky130_fd_sc_hd__"
KIT_DEVICE_PREFIX = "sky130_fd_pr__"
GROUND            = ("0", "gnd")
TERMINALS         = ("d", "g", "s", "b")
MAX_DEPTH         = 64

COMMENT  = re.compile(r"\s[$;]|^[$;]")
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
SCALED   = re.compile(rf"\s*({NUMBER})(meg|[fpnumkgt])?[a-z]*\s*")
PLAIN    = re.compile(rf"\s*({NUMBER})\s*")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

Line = collections.namedtuple("Line", "first last text")


class NetlistError(ValueError):
    """A netlist or a number that cannot be read."""


# ============================================================================
# Numbers and words
# ============================================================================

def spice_number(text, scaled=True):
    """Parse a SPICE number (0.2u, 3.8e-6, 1meg); with scaled false a suffix is an error."""
    match = (SCALED if scaled else PLAIN).fullmatch(text.lower())
    if not match:
        kind = "number" if scaled else "plain number"
        raise NetlistError(f"not a {kind}: {text!r}")
    value = float(match.group(1)) * (SUFFIXES.get(match.group(2), 1.0) if scaled else 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"not a finite number: {text!r}")
    return value


def split_words(text):
    """Return the words of an element line, each key=value as one word."""
    return re.sub(r"\s*=\s*", "=", text).split()


def parameters(words):
    """Return {key: value} of the key=value words, both in lower case."""
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


# ============================================================================
# Lines
# ============================================================================

def logical_lines(lines, title=False):
    """Return a Line(first, last, text) for each statement of lines.

    first and last are the indices of its first and last physical line, so
    that a caller can edit the statement or insert before it. Comment lines
    and inline $ or ; comments are dropped, and continuations are joined.
    """
    joined = []
    for index, raw in enumerate(lines):
        if title and index == 0:
            continue
        text = COMMENT.split(raw)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"line {index + 1}: continuation with nothing before it")
            first, _, before = joined[-1]
            joined[-1] = Line(first, index, before + " " + text[1:].strip())
            continue
        joined.append(Line(index, index, text))
    return joined


def read_lines(path, title=False):
    """Return the logical lines of a file, its first line skipped as a title if asked."""
    with open(path) as handle:
        text = handle.read()
    try:
        return logical_lines(text.splitlines(), title)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None


# ============================================================================
# Decks and includes
# ============================================================================

class Subcircuit:
    """One .subckt: ports and its element lines."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.elements = []


class Netlist:
    """Subcircuits, top-level elements and global nodes of a deck."""

    def __init__(self):
        self.subcircuits = {}
        self.top = []
        self.globals = set()


def resolve_include(name, including, root):
    """Find an .include file next to the including file, then under root."""
    name = name.strip().strip("\"'")
    name = os.path.expanduser(os.path.expandvars(name))
    if os.path.isabs(name):
        candidates = [name]
    else:
        candidates = [os.path.join(os.path.dirname(including), name),
                      os.path.join(root, name)]
    for candidate in candidates:
        if os.path.isfile(candidate):
            return candidate
    raise NetlistError(f"{including}: cannot find .include {name}")


def read_netlist(path, root=".", title=True):
    """Read a deck and its .include files into a Netlist."""
    netlist = Netlist()
    seen = set()

    def read(file_path, current, depth):
        if depth > MAX_DEPTH:
            raise NetlistError(f"{file_path}: .include nesting deeper than {MAX_DEPTH}")

        # The first line of the deck itself is its title, never an element.
        control = False
        for _, _, line in read_lines(file_path, title=title and depth == 0):
            words = line.split()
            keyword = words[0].lower()
            if control:
                control = keyword != ".endc"
                continue
            if keyword == ".control":
                control = True
            elif keyword in (".include", ".inc"):
                if len(words) < 2:
                    raise NetlistError(f"{file_path}: .include without a file")
                target = resolve_include(line.split(None, 1)[1], file_path, root)
                key = os.path.realpath(target)
                if key in seen:
                    continue
                seen.add(key)
                current = read(target, current, depth + 1)
            elif keyword == ".subckt":
                ports = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    ports.append(word.lower())
                current = Subcircuit(words[1].lower(), ports)
                netlist.subcircuits[current.name] = current
            elif keyword == ".ends":
                current = None
            elif keyword == ".global":
                netlist.globals.update(word.lower() for word in words[1:])
            elif keyword == ".end":
                break
            elif keyword[0] in "xm":
                element = split_words(line.lower())
                (current.elements if current else netlist.top).append(element)
        return current

    read(path, None, 0)
    return netlist


def replace_subcircuits(netlist, path, root="."):
    """Replace the deck's subcircuits by those a drawn block's netlist defines."""
    drawn = read_netlist(path, root=root, title=False)
    if not drawn.subcircuits:
        raise NetlistError(f"{path}: defines no subcircuit")
    for name, subcircuit in drawn.subcircuits.items():
        if name not in netlist.subcircuits:
            raise NetlistError(f"{path}: subcircuit {name} is not defined by the deck")
        netlist.subcircuits[name] = subcircuit
    return netlist


# ============================================================================
# Hierarchy
# ============================================================================

class Device:
    """One g5v0d10v5 device with the hierarchical nodes of d, g, s and b."""

    def __init__(self, name, model, nodes):
        self.name = name
        self.model = model
        self.nodes = nodes

    def __repr__(self):
        return f"Device({self.name}, {self.model}, {self.nodes})"


def split_instance(element):
    """Return (nodes, subcircuit or model name) of an X or M element."""
    words = [word for word in element[1:] if "=" not in word and word != "params:"]
    if len(words) < 2:
        raise NetlistError(f"element {element[0]} has no nodes")
    return words[:-1], words[-1]


def elements(netlist):
    """Yield (name, model, nodes) of every X and M element reached from the top level.

    Names and nodes are hierarchical (xtop.xstage1.xm1, xtop.na), with ground
    as 0 and global nodes as they are.
    """
    def node_name(node, prefix, ports):
        if node in GROUND:
            return "0"
        if node in ports:
            return ports[node]
        if node in netlist.globals:
            return node
        return prefix + node

    def walk(lines, prefix, ports, depth):
        if depth > MAX_DEPTH:
            raise NetlistError(f"{prefix}: subcircuit nesting deeper than {MAX_DEPTH}")
        for element in lines:
            name = prefix + element[0]
            nodes, model = split_instance(element)
            nodes = [node_name(node, prefix, ports) for node in nodes]
            yield name, model, nodes
            if element[0].startswith("m") or model.startswith(KIT_DEVICE_PREFIX):
                continue
            if model not in netlist.subcircuits:
                # Kit logic cells hold 1.8 V devices only, so a deck that
                # leaves them to the kit's own netlist loses no 5 V device.
                if model.startswith(KIT_LOGIC_PREFIX):
                    continue
                raise NetlistError(f"{name}: subcircuit {model} is not defined")
            subcircuit = netlist.subcircuits[model]
            if len(nodes) != len(subcircuit.ports):
                raise NetlistError(f"{name}: {model} has {len(subcircuit.ports)} ports, "
                                   f"instance connects {len(nodes)}")
            yield from walk(subcircuit.elements, name + ".",
                            dict(zip(subcircuit.ports, nodes)), depth + 1)

    yield from walk(netlist.top, "", {}, 0)


def find_devices(netlist):
    """Return every g5v0d10v5 device reached from the top-level instances."""
    devices = []
    for name, model, nodes in elements(netlist):
        if model not in HV_MODELS:
            continue
        if len(nodes) != 4:
            raise NetlistError(f"{name}: {model} needs 4 nodes, has {len(nodes)}")
        devices.append(Device(name, model, dict(zip(TERMINALS, nodes))))
    return devices


def find_instances(netlist, cell):
    """Return (name, {port: node}) of every instance of one subcircuit."""
    cell = cell.lower()
    if cell not in netlist.subcircuits:
        raise NetlistError(f"subcircuit {cell} is not defined")
    ports = netlist.subcircuits[cell].ports
    return [(name, dict(zip(ports, nodes)))
            for name, model, nodes in elements(netlist) if model == cell]
