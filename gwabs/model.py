# ----------------------------------------------------------------------------
# model.py - pump output, input current, rise and ripple
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

STAGES   = 4
PUMP_CAP = 2.39e-12     # one side of one stage, nominal


class ModelError(ValueError):
    """Inputs that the model cannot use, or points that it cannot fit."""


def _number(value, what, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{what} is not finite: {value!r}")
    if positive and number <= 0:
        raise ModelError(f"{what} must be positive: {value!r}")
    return number


# ============================================================================
# Output against load
# ============================================================================

@dataclass(frozen=True)
class Pump:
    """A pump core at one corner: the fitted R_s, k and V_sw and the circuit it ran in."""

    rs: float                   # slow-switching resistance of one stage, ohm
    k: float                    # C / (C + C_top)
    vsw: float                  # voltage the switches' thresholds take from each lift, V
    vdd: float
    f: float
    c: float = PUMP_CAP
    stages: int = STAGES

    def __post_init__(self):
        for name in ("rs", "vdd", "f", "c"):
            _number(getattr(self, name), name, positive=True)
        _number(self.k, "k", positive=True)
        _number(self.vsw, "vsw")
        if int(self.stages) != self.stages or self.stages < 1:
            raise ModelError(f"stages must be a whole number of at least 1: {self.stages!r}")

    @property
    def v_oc(self):
        return open_circuit_voltage(self.vdd, self.k, self.stages)

    @property
    def limit(self):
        return threshold_limit(self.f, self.c, self.k, self.vdd, self.vsw)

    def line(self, vout):
        return (self.v_oc - _number(vout, "vout")) / (self.stages * self.rs)

    def current(self, vout):
        return min(self.limit, self.line(vout))

    @property
    def knee_v(self):
        """VOUT where the line meets the threshold limit."""
        return self.v_oc - self.limit * self.stages * self.rs


def open_circuit_voltage(vdd, k, stages=STAGES):
    return _number(vdd, "vdd", positive=True) * (1 + stages * _number(k, "k", positive=True))


def slow_switching_resistance(f, c, stages=STAGES):
    """Output resistance of the ideal pump, N / (2 f C)."""
    return stages / (2 * _number(f, "f", positive=True) * _number(c, "c", positive=True))


def threshold_limit(f, c, k, vdd, vsw):
    return 2 * f * c * (k * vdd - vsw)


# ============================================================================
# Fit
# ============================================================================

@dataclass(frozen=True)
class Fit:
    pump: Pump
    on_limit: tuple             # VOUT of the points where the limit binds
    on_line: tuple              # VOUT of the points on the line
    rms_a: float


def _line_through(points):
    """Least-squares I = b - s V; return (s, b)."""
    count = len(points)
    mean_v = sum(v for v, _ in points) / count
    mean_i = sum(i for _, i in points) / count
    spread = sum((v - mean_v) ** 2 for v, _ in points)
    if spread == 0:
        raise ModelError("the line points share one VOUT")
    slope = -sum((v - mean_v) * (i - mean_i) for v, i in points) / spread
    return slope, mean_i + slope * mean_v


def fit(points, vdd, f, c=PUMP_CAP, stages=STAGES):
    """Fit R_s, k and V_sw to (VOUT, current) points on both sides of the knee.

    The lowest points take the threshold limit and at least two higher ones the
    line. Each split is tried, and one is kept only if the limit is the smaller
    term at its own points and the line at its own.
    """
    vdd = _number(vdd, "vdd", positive=True)
    f = _number(f, "f", positive=True)
    c = _number(c, "c", positive=True)
    clean = []
    for point in points:
        if not isinstance(point, (tuple, list)) or len(point) != 2:
            raise ModelError(f"a fit point must be a (VOUT, current) pair: {point!r}")
        clean.append((_number(point[0], "fit VOUT", positive=True),
                      _number(point[1], "fit current", positive=True)))
    clean.sort()
    if len(clean) < 3:
        raise ModelError(f"the fit needs at least three points, got {len(clean)}")
    if len({v for v, _ in clean}) != len(clean):
        raise ModelError("two fit points share one VOUT")

    best = None
    for split in range(1, len(clean) - 1):
        low, high = clean[:split], clean[split:]
        slope, intercept = _line_through(high)
        if slope <= 0:
            continue
        limit = sum(i for _, i in low) / len(low)

        def line(v):
            return intercept - slope * v

        if any(line(v) < limit for v, _ in low) or any(line(v) > limit for v, _ in high):
            continue
        residuals = [i - limit for _, i in low] + [i - line(v) for v, i in high]
        rms = math.sqrt(sum(r * r for r in residuals) / len(residuals))
        if best is None or rms < best[0]:
            best = (rms, split, slope, intercept, limit)

    if best is None:
        raise ModelError("no split of the points has the limit binding below the line: "
                         + ", ".join(f"{v:g} V {i * 1e6:.2f} uA" for v, i in clean))

    rms, split, slope, intercept, limit = best
    v_oc = intercept / slope
    k = (v_oc / vdd - 1) / stages
    if k <= 0:
        raise ModelError(f"the line gives V_oc = {v_oc:.3f} V, below VDD")
    pump = Pump(rs=1 / (slope * stages), k=k, vsw=k * vdd - limit / (2 * f * c),
                vdd=vdd, f=f, c=c, stages=stages)
    return Fit(pump=pump, on_limit=tuple(v for v, _ in clean[:split]),
               on_line=tuple(v for v, _ in clean[split:]), rms_a=rms)


# ============================================================================
# Input current
# ============================================================================

def input_current(i_out, vdd, f, bottom_ratio, duty, i_fixed, c=PUMP_CAP, stages=STAGES):
    """VDD current: the pumped charge, the bottom plates' loss and a fixed part."""
    i_out = _number(i_out, "i_out")
    duty = _number(duty, "duty")
    if not 0 <= duty <= 1:
        raise ModelError(f"duty must lie from 0 to 1: {duty!r}")
    bottom = 2 * stages * _number(bottom_ratio, "bottom_ratio") * c * vdd * f * duty
    return (stages + 1) * i_out + bottom + _number(i_fixed, "i_fixed")


# ============================================================================
# Rise
# ============================================================================

class NotReached(ModelError):
    """VOUT settles below the target, so the rise never ends."""


def rise_time(current, v_start, v_target, c_load, i_load, steps=4000):
    """Time for C_L dV/dt = I(V) - I_load to take VOUT from v_start to v_target.

    The integral of C_L / (I - I_load) over V is taken by Simpson's rule, which
    is exact enough across the knee at a few thousand steps.
    """
    v_start = _number(v_start, "v_start")
    v_target = _number(v_target, "v_target")
    c_load = _number(c_load, "c_load", positive=True)
    i_load = _number(i_load, "i_load")
    if v_target <= v_start:
        raise ModelError(f"target {v_target} V is not above the start {v_start} V")
    steps += steps % 2
    width = (v_target - v_start) / steps
    total = 0.0
    for n in range(steps + 1):
        v = v_start + n * width
        drive = _number(current(v), f"current at {v:.3f} V") - i_load
        if drive <= 0:
            raise NotReached(f"pump current at {v:.3f} V does not exceed the load")
        weight = 1 if n in (0, steps) else (4 if n % 2 else 2)
        total += weight / drive
    return c_load * total * width / 3


def rise_mean_current(current, v_start, v_target, c_load, i_load):
    """The constant pump current that gives the same rise, C_L dV / t + I_load.

    A pump that never overcomes the load has a rise without end, and its mean
    tends to I_load.
    """
    try:
        time = rise_time(current, v_start, v_target, c_load, i_load)
    except NotReached:
        return float(i_load)
    return i_load + c_load * (v_target - v_start) / time


# ============================================================================
# Ripple and mean VOUT
# ============================================================================

def step_per_cycle(i_pump, i_load, f, c_load):
    """VOUT rise in one pumped cycle."""
    return (_number(i_pump, "i_pump") - _number(i_load, "i_load")) / (
        _number(f, "f", positive=True) * _number(c_load, "c_load", positive=True))


def droop_per_cycle(i_load, f, c_load):
    """VOUT fall in one skipped cycle."""
    return _number(i_load, "i_load") / (_number(f, "f", positive=True)
                                        * _number(c_load, "c_load", positive=True))


def ripple(i_pump, i_load, f, c_load, latency_cycles=0, comparator_v=0.0, ratio=5.0):
    """Peak-to-peak VOUT in regulation.

    Each cycle of decision latency pumps one more step past the trip. The
    comparator's offset spread and noise (comparator_v, at its input) widen the
    band by the divider ratio.
    """
    latency = _number(latency_cycles, "latency_cycles")
    if latency < 0:
        raise ModelError(f"latency_cycles must not be negative: {latency_cycles!r}")
    step = step_per_cycle(i_pump, i_load, f, c_load)
    if step <= 0:
        raise NotReached("the pump does not exceed the load, so VOUT never reaches the trip")
    return (step * (1 + latency) + droop_per_cycle(i_load, f, c_load)
            + _number(ratio, "ratio", positive=True) * abs(_number(comparator_v, "comparator_v")))


def mean_vout(trip, i_pump, i_load, f, c_load, offset_v=0.0, ratio=5.0):
    """Trip, moved by the comparator's offset at VOUT, plus half a step."""
    step = step_per_cycle(i_pump, i_load, f, c_load)
    if step <= 0:
        raise NotReached("the pump does not exceed the load, so VOUT never reaches the trip")
    return (_number(trip, "trip") + _number(ratio, "ratio", positive=True)
            * _number(offset_v, "offset_v") + step / 2)


# ============================================================================
# Comparator noise
# ============================================================================

def comparator_noise_sigma(density, integration_time):
    """Estimated input-referred sigma of one decision, V.

    A white density (V/rtHz, one-sided) seen through the sinc-squared window of
    a boxcar integration of length T has a noise bandwidth of 1 / (2 T). This is
    an estimate from .noise, which cannot see the latch's own regeneration.
    """
    density = _number(density, "density")
    if density < 0:
        raise ModelError(f"density must not be negative: {density!r}")
    return density / math.sqrt(2 * _number(integration_time, "integration_time", positive=True))


def comparator_noise_spectrum(frequency, density, integration_time):
    """Estimated input-referred sigma of one decision from a .noise spectrum, V.

    sigma^2 is the integral of density^2 |sinc(f T)|^2 over the spectrum's band,
    so flicker noise below 1 / T counts in full and white noise above it falls
    away. For a flat density over a wide band it is density / sqrt(2 T).
    """
    period = _number(integration_time, "integration_time", positive=True)
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ModelError("the spectrum needs two or more (frequency, density) points")
    points = [(_number(f, "frequency", positive=True), _number(d, "density"))
              for f, d in zip(frequency, density)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ModelError("the spectrum's frequencies must rise")
    if any(d < 0 for _, d in points):
        raise ModelError("a noise density must not be negative")

    def power(f, d):
        x = math.pi * f * period
        return d * d * (math.sin(x) / x) ** 2

    total = sum((b[0] - a[0]) * (power(*a) + power(*b)) / 2 for a, b in zip(points, points[1:]))
    return math.sqrt(total)
