# ----------------------------------------------------------------------------
# measure.py - waveform figures of the supply bench
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

from gwabs.netlist import (KIT_DEVICE_PREFIX, TERMINALS, NetlistError, find_devices,
                           find_instances, read_netlist, replace_subcircuits, spice_number)
from gwabs.raw import RawFileError, read_raw

# netlist walk
TERMINAL_NAMES    = {"d": "drain", "g": "gate", "s": "source", "b": "bulk"}
STRESS_PAIRS      = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"))
CLOCK_CELL        = "clkgen"
CAP_PHASES        = ("ph1", "ph2")     # high pulls a pump cap down

# time limits
EDGE_TOLERANCE    = 0.1e-6     # EN edge against the nominal time
END_TOLERANCE     = 1e-12      # a point this far past the last sample is at it

# supply bench
VOUT_TARGET       = 4.9
MEAN_START        = 2.5e-6
MEAN_STOP         = 3.5e-6
EXIT_DELAY        = 2.0e-6
DISABLED_START    = 1.0e-6     # last microsecond of the exit window
DISABLED_STOP     = 2.0e-6

# junction record: model and sign of V(b) - V(terminal) that forward-biases
JUNCTIONS = {
    "nplus": ("sky130_fd_pr__nfet_g5v0d10v5",  1.0),
    "pplus": ("sky130_fd_pr__pfet_g5v0d10v5", -1.0),
}
PHASES            = ("start", "rise", "regulation", "exit")
JUNCTION_FIGURES  = ("run", "rise", "regulation", "exit", "skip")


class MeasureError(Exception):
    """A figure that cannot be measured."""


class NotReached(MeasureError):
    """The circuit never did what a figure measures, such as VOUT never reaching 4.9 V."""


# ============================================================================
# Numbers
# ============================================================================

def finite(value, what):
    """Return value, or raise when it is NaN or infinite."""
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {value}")
    return value


# ============================================================================
# Waveform primitives
# ============================================================================

def vector(vectors, name):
    """Return one saved vector, or raise naming it."""
    if name not in vectors:
        raise MeasureError(f"vector {name} is not in the raw file")
    return np.asarray(vectors[name], dtype=float)


def crossing(time, values, level, edge, start=None):
    """Return the first time at or after start that values cross level on edge."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if start is not None:
        time, values = window(time, values, start, time[-1])
    if edge == "fall":
        values = -values
    hits = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if not len(hits):
        where = "" if start is None else f" after {start:.6g} s"
        raise MeasureError(f"no {edge} crossing of {level:.6g}{where}")
    index = hits[0]
    fraction = -values[index] / (values[index + 1] - values[index])
    return finite(float(time[index] + fraction * (time[index + 1] - time[index])),
                  "crossing time")


def value_at(time, values, when):
    """Return values linearly interpolated at one time inside the run."""
    time = np.asarray(time, dtype=float)
    if when < time[0] or when > time[-1] + END_TOLERANCE:
        raise MeasureError(f"time {when:.6g} s is outside the run "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")
    when = min(when, time[-1])
    return finite(float(np.interp(when, time, values)), f"value at {when:.6g} s")


def window(time, values, start, stop):
    """Return (time, values) from start to stop with interpolated end points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not stop > start:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g} s")
    if start < time[0] or stop > time[-1] + END_TOLERANCE:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is outside the run "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside],
                                    [np.interp(stop, time, values)]))
    return window_time, window_values


def time_mean(time, values, start, stop):
    """Return the time-weighted (trapezoidal) mean from start to stop."""
    window_time, window_values = window(time, values, start, stop)
    span = window_time[-1] - window_time[0]
    if not span > 0:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g} s")
    area = np.sum(0.5 * (window_values[1:] + window_values[:-1]) * np.diff(window_time))
    return finite(float(area / span), "mean")


def peak_to_peak(time, values, start, stop):
    """Return max minus min from start to stop."""
    _, window_values = window(time, values, start, stop)
    return finite(float(np.max(window_values) - np.min(window_values)), "peak to peak")


def maximum(values):
    """Return the largest sample, NaN failing."""
    values = np.asarray(values, dtype=float)
    if not len(values):
        raise MeasureError("no samples")
    return finite(float(np.max(values)), "maximum")


# ============================================================================
# Saves
# ============================================================================

def cap_phase_nodes(netlist):
    """Return the nodes of the clock generator's cap phases (PH1, PH2) in the deck."""
    instances = find_instances(netlist, CLOCK_CELL)
    if len(instances) != 1:
        raise MeasureError(f"{len(instances)} instances of {CLOCK_CELL}, need exactly one")
    _, ports = instances[0]
    missing = [port for port in CAP_PHASES if port not in ports]
    if missing:
        raise MeasureError(f"{CLOCK_CELL} has no port {', '.join(missing)}")
    return tuple(ports[port] for port in CAP_PHASES)


def save_lines(devices, extra=()):
    """Return the .save lines for every non-ground terminal node of devices, then extra."""
    nodes = []
    for device in devices:
        for terminal in TERMINALS:
            node = device.nodes[terminal]
            if node != "0" and node not in nodes:
                nodes.append(node)
    nodes += [node for node in extra if node not in nodes]
    return [f".save v({node})" for node in nodes]


# ============================================================================
# Stress
# ============================================================================

def terminal_voltage(vectors, device, terminal):
    """Return the waveform at one device terminal, ground as zero."""
    node = device.nodes[terminal]
    if node == "0":
        return np.zeros(len(vectors["time"]))
    name = f"v({node})"
    if name not in vectors:
        raise MeasureError(f"{device.name}: {TERMINAL_NAMES[terminal]} node {node} "
                           f"has no saved vector {name}")
    return np.asarray(vectors[name], dtype=float)


def device_stress(vectors, device):
    """Return (largest terminal voltage, pair) of one device over the run."""
    voltages = {terminal: terminal_voltage(vectors, device, terminal)
                for terminal in TERMINALS}
    worst, worst_pair = -1.0, None
    for first, second in STRESS_PAIRS:
        value = maximum(np.abs(voltages[first] - voltages[second]))
        if value > worst:
            worst, worst_pair = value, f"v{first}{second}"
    return worst, worst_pair


def worst_stress(vectors, devices):
    """Return (value, device, pair) of the most stressed device."""
    if not devices:
        raise MeasureError("no g5v0d10v5 device in the netlist")
    worst = None
    for device in devices:
        value, pair = device_stress(vectors, device)
        if worst is None or value > worst[0]:
            worst = (value, device, pair)
    return worst


# ============================================================================
# Junction forward bias
# ============================================================================

def phase_samples(time, span):
    """Return the mask of the samples in one phase, a (start, stop) or a list of them."""
    spans = span if isinstance(span, list) else [span]
    inside = np.zeros(len(time), dtype=bool)
    for start, stop in spans:
        inside |= (time >= start) & (time < stop)
    return inside


class JunctionRecord:
    """Worst forward bias of one junction kind, per phase and per well."""

    def __init__(self, kind, phases):
        self.kind = kind
        self.phases = {"run": (-math.inf, math.inf), **phases}
        self.peaks = {phase: {} for phase in self.phases}

    def add(self, time, bias, device, terminal):
        """Record one terminal's forward bias over time in every phase."""
        body = device.nodes["b"]
        for phase, span in self.phases.items():
            if isinstance(span, MeasureError):
                continue
            inside = np.flatnonzero(phase_samples(time, span))
            if not len(inside):
                continue
            value = maximum(bias[inside])
            when = float(time[inside[np.argmax(bias[inside])]])
            wells = self.peaks[phase]
            if body not in wells or value > wells[body][0]:
                wells[body] = (value, device, terminal, when)

    def worst(self, phase):
        """Return (value, device, terminal, time) of the worst well in a phase."""
        span = self.phases[phase]
        if isinstance(span, MeasureError):
            raise span
        if not self.peaks[phase]:
            raise MeasureError(f"no samples in the {phase} phase")
        return max(self.peaks[phase].values(), key=lambda peak: peak[0])

    def value(self, phase="run"):
        """Return the worst value in a phase, the whole run by default."""
        return self.worst(phase)[0]

    def lines(self):
        """Return the worst peak and the peak of each well per phase, as text."""
        lines = []
        for phase in self.phases:
            name = junction_figure(self.kind, phase)
            try:
                worst = self.worst(phase)
            except MeasureError as error:
                lines.append(f"{name} not measured: {error}")
                continue
            wells = [("worst", worst)]
            wells += [(f"well {body}", peak) for body, peak in sorted(self.peaks[phase].items())]
            for label, (value, device, terminal, when) in wells:
                lines.append(f"{name} {label}: {value:.4g} V, {device.name} "
                             f"{TERMINAL_NAMES[terminal]} {device.nodes[terminal]} "
                             f"at {when * 1e6:.4g} us")
        return lines


def junction_figure(kind, phase):
    """Return the figure name of one junction kind in one phase."""
    return f"{kind}_fwd_v" if phase == "run" else f"{kind}_fwd_{phase}_v"


def junction_record(vectors, devices, kind, phases):
    """Return the JunctionRecord of every g5v0d10v5 junction of one kind.

    An n+ diffusion is forward-biased into its p-well by V(b) - V(d) or
    V(b) - V(s), a p+ diffusion into its n-well by V(d) - V(b) or V(s) - V(b).
    With a deep n-well under the p-well, the n+ is the emitter of a vertical
    NPN. The p+ is the emitter of a vertical PNP into the substrate.
    """
    model, sign = JUNCTIONS[kind]

    # An NMOS body on ground is the substrate, not an isolated p-well.
    wells = [device for device in devices
             if device.model == model and (kind == "pplus" or device.nodes["b"] != "0")]
    if not wells:
        grounded = " with its body off ground" if kind == "nplus" else ""
        raise MeasureError(f"no {model.removeprefix(KIT_DEVICE_PREFIX)}{grounded} "
                           f"in the netlist")

    time = vector(vectors, "time")
    record = JunctionRecord(kind, phases)
    for device in wells:
        body = terminal_voltage(vectors, device, "b")
        for terminal in ("d", "s"):
            bias = sign * (body - terminal_voltage(vectors, device, terminal))
            record.add(time, bias, device, terminal)
    return record


# ============================================================================
# Supply bench
# ============================================================================

def enable_edge(vectors, nominal, edge):
    """Return the EN crossing of VDD/2 on edge within tolerance of nominal."""
    time = vector(vectors, "time")
    difference = vector(vectors, "v(en)") - 0.5 * vector(vectors, "v(vdd)")
    start = max(time[0], nominal - EDGE_TOLERANCE)
    found = crossing(time, difference, 0.0, edge, start=start)
    if found > nominal + EDGE_TOLERANCE:
        raise MeasureError(f"EN {edge} edge at {found:.6g} s, expected near {nominal:.6g} s")
    return found


def rise_time(vectors, enable):
    """Return the time from the EN rising edge to VOUT first reaching 4.9 V, s."""
    time = vector(vectors, "time")
    start = enable_edge(vectors, enable, "rise")
    try:
        return crossing(time, vector(vectors, "v(vout)"), VOUT_TARGET, "rise", start=start) - start
    except MeasureError as error:
        raise NotReached(f"VOUT never reached {VOUT_TARGET:g} V: {error}") from None


def regulation_window(vectors, enable):
    """Return the (start, stop) of the regulation window after the EN rising edge."""
    start = enable_edge(vectors, enable, "rise")
    return start + MEAN_START, start + MEAN_STOP


def supply_phases(vectors, enable, disable):
    """Return {phase: (start, stop) or MeasureError} of the supply run.

    A phase holds the samples from its start up to, not including, its stop.
    When VOUT never reaches 4.9 V the rise runs to disable.
    """
    try:
        on = enable_edge(vectors, enable, "rise")
        off = enable_edge(vectors, disable, "fall")
        reached = on + rise_time(vectors, enable)
    except NotReached:
        reached = math.inf
    except MeasureError as error:
        return dict.fromkeys(PHASES, error)

    if reached < off:
        rise, regulation = (on, reached), (reached, off)
    else:
        rise = (on, off)
        regulation = NotReached(f"VOUT never reached {VOUT_TARGET:g} V before disable")
    return {"start": (-math.inf, on), "rise": rise, "regulation": regulation,
            "exit": (off, math.inf)}


def skip_phase(vectors, regulation, cap_phases, period):
    """Return the spans of the regulation phase in which the clock generator rests.

    A sample is in the skip phase when neither cap phase has been above VDD/2
    within one clock period before it. The result is a list of (start, stop),
    or the error that stands for the phase: NotReached when regulation holds
    no skip or was never reached, MeasureError when an input is missing.
    """
    if isinstance(regulation, MeasureError):
        return regulation
    if isinstance(cap_phases, Exception):
        return MeasureError(f"cap phases: {cap_phases}")
    if period is None:
        return MeasureError("clock frequency not given (--fclk or SIGNOFF_FCLK)")
    if not period > 0 or not math.isfinite(period):
        return MeasureError(f"clock period is {period}")
    try:
        time = vector(vectors, "time")
        half = 0.5 * vector(vectors, "v(vdd)")
        level = np.max([vector(vectors, f"v({node})") - half for node in cap_phases], axis=0)
    except MeasureError as error:
        return error
    if not np.all(np.isfinite(level)):
        return MeasureError("a cap phase is not finite")

    # low spans of both phases, edges interpolated at VDD/2
    high = level > 0
    edges = np.flatnonzero(high[:-1] != high[1:])
    lows = []
    start = None if high[0] else -math.inf
    for index in edges:
        step = level[index + 1] - level[index]
        when = time[index] - level[index] * (time[index + 1] - time[index]) / step
        if high[index]:
            start = when
        else:
            lows.append((start, when))
            start = None
    if start is not None:
        lows.append((start, math.inf))

    first, last = regulation
    spans = [(max(low_start + period, first), min(low_stop, last)) for low_start, low_stop in lows]
    spans = [(start, stop) for start, stop in spans if stop > start]
    if not spans:
        return NotReached("no skip in regulation: a cap phase was high in every clock period")
    return spans


def skip_note(spans, regulation):
    """Return a line giving how much of the regulation phase is skip."""
    skipped = sum(stop - start for start, stop in spans)
    return (f"skip spans: {len(spans)}, {skipped * 1e6:.4g} us of the "
            f"{(regulation[1] - regulation[0]) * 1e6:.4g} us in regulation")


def supply_current(vectors):
    """Return the current drawn from the VDD source, positive when drawn."""
    return -vector(vectors, "i(vsupply)")


def substrate_currents(vectors, sources, enable):
    """Return {source: mean current over the regulation window, A} of 0 V sources.

    A source from a collector net to ground carries the collector current
    as positive, so each mean is the current into the substrate.
    """
    if not sources:
        raise MeasureError("no collector source to measure")
    time = vector(vectors, "time")
    start, stop = regulation_window(vectors, enable)
    return {source: time_mean(time, vector(vectors, f"i({source.lower()})"), start, stop)
            for source in sources}


def exit_error(vectors, disable):
    """Return abs(VOUT - VDD) at the nominal disable time plus 2 us."""
    enable_edge(vectors, disable, "fall")
    time = vector(vectors, "time")
    when = disable + EXIT_DELAY
    return abs(value_at(time, vector(vectors, "v(vout)"), when)
               - value_at(time, vector(vectors, "v(vdd)"), when))


def disabled_current(vectors, disable, sink):
    """Return the VDD current over the last microsecond of the exit window less the sink, A.

    By then the discharge switch holds VOUT at VDD, so the sink's current comes
    from VDD and the rest is the IP's own.
    """
    if sink is None:
        raise MeasureError("sink current not given (--sink or SIGNOFF_ILOAD)")
    enable_edge(vectors, disable, "fall")
    time = vector(vectors, "time")
    return time_mean(time, supply_current(vectors), disable + DISABLED_START,
                     disable + DISABLED_STOP) - sink


def supply_figures(vectors, devices, enable, disable, notes=None, sink=None, cap_phases=None,
                   period=None):
    """Return [(figure, value or MeasureError)] of the supply bench.

    cap_phases names the nodes of PH1 and PH2 and period is the clock's, for
    the skip phase of the junction record. Lines that explain a figure, such
    as the junction record, are appended to notes when it is given.
    """
    time = vectors.get("time")
    records = {}

    def junction(kind, phase):
        if kind not in records:
            phases = supply_phases(vectors, enable, disable)
            phases["skip"] = skip_phase(vectors, phases["regulation"], cap_phases, period)
            if notes is not None and not records and isinstance(phases["skip"], list):
                notes.append(skip_note(phases["skip"], phases["regulation"]))
            records[kind] = junction_record(vectors, devices, kind, phases)
            if notes is not None:
                notes.extend(records[kind].lines())
        return records[kind].value(phase)

    def regulation(function, values, scale):
        start, stop = regulation_window(vectors, enable)
        return scale * function(time, values(), start, stop)

    vout = lambda: vector(vectors, "v(vout)")
    steps = [
        ("t_rise_us",   lambda: 1e6 * rise_time(vectors, enable)),
        ("vout_mean_v", lambda: regulation(time_mean, vout, 1.0)),
        ("ripple_mv",   lambda: regulation(peak_to_peak, vout, 1e3)),
        ("stress_v",    lambda: worst_stress(vectors, devices)[0]),
        ("exit_dv_v",   lambda: exit_error(vectors, disable)),
        ("iavg_ua",     lambda: regulation(time_mean, lambda: supply_current(vectors), 1e6)),
        ("vout_peak_v", lambda: maximum(vout())),
        ("idisabled_ua", lambda: 1e6 * disabled_current(vectors, disable, sink)),
    ]
    steps += [(junction_figure(kind, phase), lambda kind=kind, phase=phase: junction(kind, phase))
              for kind in JUNCTIONS for phase in JUNCTION_FIGURES]
    figures = []
    for name, step in steps:
        try:
            if time is None:
                raise MeasureError("raw file has no time vector")
            figures.append((name, finite(step(), name)))
        except MeasureError as error:
            figures.append((name, error))
    return figures


# ============================================================================
# Plates
# ============================================================================

def level_crossings(time, values, level):
    """Return (rises, falls), the interpolated times at which values cross level."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError(f"{len(time)} times against {len(values)} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a plate sample is not finite")
    above = values >= 0
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = -values[index] / (values[index + 1] - values[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def plate_windows(time, first, second, level, reach):
    """Return the windows of one stage's plates, s.

    Each fall of a plate is paired with the other plate's rise nearest to it,
    which must lie within reach, and its window is the fall's time less the
    rise's, so a falling plate that leads gives a negative window.
    """
    windows = []
    for rising, falling in ((first, second), (second, first)):
        rises, _ = level_crossings(time, rising, level)
        _, falls = level_crossings(time, falling, level)
        for fall in falls:
            if not len(rises):
                raise MeasureError(f"plate fall at {fall:.6g} s with no rise of the other")
            rise = rises[np.argmin(np.abs(rises - fall))]
            if abs(fall - rise) > reach:
                raise MeasureError(f"plate fall at {fall:.6g} s is {abs(fall - rise):.3g} s "
                                   f"from the other plate's nearest rise")
            windows.append(float(fall - rise))
    if not windows:
        raise MeasureError("no plate fall")
    return windows


def both_low(time, first, second, level):
    """Return the longest span in which both plates stand below level, s."""
    time = np.asarray(time, dtype=float)
    events = [time[0], time[-1]]
    for values in (first, second):
        events.extend(np.concatenate(level_crossings(time, values, level)))
    events = np.unique(events)
    middle = 0.5 * (events[1:] + events[:-1])
    low = (np.interp(middle, time, first) < level) & (np.interp(middle, time, second) < level)
    longest = span = 0.0
    for inside, width in zip(low, np.diff(events)):
        span = span + width if inside else 0.0
        longest = max(longest, span)
    return longest


# ============================================================================
# Command line
# ============================================================================

def signoff_path(name):
    """Return a file under $SIGNOFF_DIR, or raise when it is not set."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"SIGNOFF_DIR is not set, cannot find {name}")
    return os.path.join(folder, name)


def run_supply(arguments):
    """Print the supply figures; return the exit status."""
    try:
        raw_path = arguments.raw or signoff_path("supply.raw")
        deck_path = arguments.deck or signoff_path("run.sp")
        vectors = read_raw(raw_path)
    except (OSError, RawFileError, MeasureError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    try:
        netlist = read_netlist(deck_path, root=arguments.root)
        devices = find_devices(netlist)
    except (OSError, NetlistError) as error:
        devices = []
        netlist_error = MeasureError(f"netlist: {error}")
        cap_phases = netlist_error
    else:
        netlist_error = None
        try:
            cap_phases = cap_phase_nodes(netlist)
        except (NetlistError, MeasureError) as error:
            cap_phases = error
    period = 1.0 / arguments.fclk if arguments.fclk else None

    netlist_figures = {"stress_v"} | {junction_figure(kind, phase) for kind in JUNCTIONS
                                      for phase in JUNCTION_FIGURES}
    status = 0
    notes = []
    for name, value in supply_figures(vectors, devices, arguments.enable, arguments.disable,
                                      notes, arguments.sink, cap_phases, period):
        if name in netlist_figures and netlist_error:
            value = netlist_error
        if isinstance(value, NotReached):
            # Left out, so that a row that needs it fails as a miss.
            print(f"measure: {name} not printed: {value}", file=sys.stderr)
        elif isinstance(value, MeasureError):
            print(f"measure: {name} failed: {value}", file=sys.stderr)
            status = 1
        else:
            print(f"{name} = {value:.6g}")
    for line in notes:
        print(f"measure: {line}", file=sys.stderr)
    return status


def run_saves(arguments):
    """Print the .save lines of every g5v0d10v5 terminal; return the exit status."""
    try:
        netlist = read_netlist(arguments.deck, root=arguments.root)
        for path in arguments.drawn:
            replace_subcircuits(netlist, path, root=arguments.root)
        devices = find_devices(netlist)
        cap_phases = cap_phase_nodes(netlist)
    except (OSError, NetlistError, MeasureError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    if not devices:
        print(f"measure: no g5v0d10v5 device reached from {arguments.deck}", file=sys.stderr)
        return 1
    drawn = "".join(f" --drawn {path}" for path in arguments.drawn)
    print(f"* Generated by python3 -m gwabs.measure saves {arguments.deck}{drawn}")
    print(f"* {len(devices)} g5v0d10v5 devices, then the cap phases {', '.join(cap_phases)}")
    for line in save_lines(devices, cap_phases):
        print(line)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gwabs.measure",
                                     description="Waveform figures of the GWABS benches.")
    commands = parser.add_subparsers(dest="command", required=True)

    supply = commands.add_parser("supply", help="figures of the supply bench")
    supply.add_argument("--enable", type=spice_number, default=0.2e-6,
                        help="nominal EN rising edge (default 0.2u)")
    supply.add_argument("--disable", type=spice_number, default=3.8e-6,
                        help="nominal EN falling edge (default 3.8u)")
    supply.add_argument("--sink", type=spice_number, default=os.environ.get("SIGNOFF_ILOAD"),
                        help="load sink current, subtracted from the disabled VDD current "
                             "(default $SIGNOFF_ILOAD)")
    supply.add_argument("--fclk", type=spice_number, default=os.environ.get("SIGNOFF_FCLK"),
                        help="clock frequency, whose period sets the skip phase "
                             "(default $SIGNOFF_FCLK)")
    supply.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/supply.raw)")
    supply.add_argument("--deck", help="simulated deck (default $SIGNOFF_DIR/run.sp)")
    supply.add_argument("--root", default=".", help="project root for .include")

    saves = commands.add_parser("saves", help=".save lines for g5v0d10v5 terminals and "
                                              "the cap phases")
    saves.add_argument("deck")
    saves.add_argument("--drawn", action="append", default=[],
                       help="extracted netlist whose subcircuits replace the deck's")
    saves.add_argument("--root", default=".", help="project root for .include")

    arguments = parser.parse_args(argv)
    if arguments.command == "supply":
        return run_supply(arguments)
    return run_saves(arguments)


if __name__ == "__main__":
    sys.exit(main())
