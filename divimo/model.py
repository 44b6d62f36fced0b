import math
import re
from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import fixed_point

from .errors import MeasurementError
from .transfer import FULL_SCALE, SINK_INPUTS, SOURCE_INPUTS, attenuation_db, fit_line, nonlinearity_pct


def pair_current(a, k, tail, iin, r=1.0):
    """Level device current I9 from the balance of the input diode, its copy and the pair.

    I9 = a (r I7 - I8), I7 + I8 = It, I7 = Ip1 + Iin, I8 = k Ip1 + I9, where r is the strength
    of the triode half over the saturated half. For r = 1 this is
    I9 = a ((1 - k) It + 2 k Iin) / (1 + k + 2 a).
    """
    return a * ((r - k) * tail + (1 + r) * k * iin) / (1 + k + a * (1 + r))


def saturated_current(a, tail, i9):
    """I7 from I7 - I8 = I9 / a and I7 + I8 = It."""
    return (tail + i9 / a) / 2


def output_current(i9, m, f, sink, class_a):
    """Current out of pin out: the class A source less the bridging share of what xmt leaves to the sink."""
    return class_a - f * (sink - m * i9)


def first_stage_gain(a, k):
    return 2 * a * k / (1 + k + 2 * a)


@dataclass(frozen=True)
class Point:
    """Sizes and currents as simulated at one operating point."""

    a: float
    k: float
    tail: float
    m: float
    f: float
    sink: float
    class_a: float
    r: float = 1.0

    def gain(self):
        return first_stage_gain(self.a, self.k) * self.m * self.f

    def output(self, iin):
        i9 = pair_current(self.a, self.k, self.tail, iin, self.r)
        return output_current(i9, self.m, self.f, self.sink, self.class_a)

    def offset_terms(self):
        """Output offset at zero input as named terms (A) that add up to output(0)."""
        quiescent = pair_current(self.a, self.k, self.tail, 0.0, self.r)
        return {
            "class_a": self.class_a,
            "secout_sink": -self.f * self.sink,
            "pair_quiescent": self.f * self.m * quiescent,
        }


class Curve:
    """A block ratio or current against the current that sets its operating point."""

    def __init__(self, name, current, value):
        current = np.asarray(current, dtype=float)
        value = np.asarray(value, dtype=float)
        if current.ndim != 1 or current.shape != value.shape or current.size < 4:
            raise MeasurementError(f"{name}: need two equal 1-d arrays of at least 4 points")
        if not (np.all(np.isfinite(current)) and np.all(np.isfinite(value))):
            raise MeasurementError(f"{name}: NaN or infinity in the sweep")
        order = np.argsort(current)
        current, value = current[order], value[order]
        if not np.all(np.diff(current) > 0):
            raise MeasurementError(f"{name}: the sweep current repeats")
        self.name = name
        self.low, self.high = float(current[0]), float(current[-1])
        self.spline = CubicSpline(current, value)

    def __call__(self, current):
        if not self.low <= current <= self.high:
            raise MeasurementError(
                f"{self.name}: {current:g} A lies outside the block sweep {self.low:g} to {self.high:g} A")
        return float(self.spline(current))


@dataclass
class Blocks:
    """Block curves: k against Ip1; a and It against Ip2; m, f, Isk and IA against I9."""

    k: Curve
    a: Curve
    tail: Curve
    m: Curve
    f: Curve
    sink: Curve
    class_a: Curve
    dac_zero: float = 0.0

    def solve(self, iin):
        """Large-signal operating point for an input current iin (A) into pin in."""
        total = iin + self.dac_zero

        # the diode carries what the saturated half draws less the input
        def diode(ip1):
            k = self.k(ip1)
            ip2 = k * ip1
            a, tail = self.a(ip2), self.tail(ip2)
            i9 = pair_current(a, k, tail, total)
            return saturated_current(a, tail, i9) - total

        start = (self.k.low + self.k.high) / 2
        try:
            ip1 = float(fixed_point(diode, start, xtol=1e-12, maxiter=200))
        except RuntimeError:
            raise MeasurementError(f"the input stage does not balance for {iin:g} A") from None
        k = self.k(ip1)
        ip2 = k * ip1
        a, tail = self.a(ip2), self.tail(ip2)
        i9 = pair_current(a, k, tail, total)
        point = Point(a=a, k=k, tail=tail, m=self.m(i9), f=self.f(i9), sink=self.sink(i9), class_a=self.class_a(i9))
        return point, i9, ip1

    def output(self, iin):
        point, i9, _ = self.solve(iin)
        return output_current(i9, point.m, point.f, point.sink, point.class_a)

    def transfer(self, inputs):
        return np.array([self.output(float(iin)) for iin in inputs])

    def quiescent(self):
        return self.solve(0.0)[0]


def direction_figures(blocks):
    """Attenuation and nonlinearity in each direction from the large-signal transfer of the model."""
    figures = {}
    for direction, inputs in (("source", SOURCE_INPUTS), ("sink", SINK_INPUTS)):
        outputs = blocks.transfer(inputs)
        slope, _ = fit_line(inputs, outputs)
        figures[f"attenuation_{direction}_db"] = attenuation_db(slope)
        figures[f"nonlinearity_{direction}_pct"] = nonlinearity_pct(inputs, outputs, FULL_SCALE)
    figures["attenuation_difference_db"] = abs(figures["attenuation_source_db"] - figures["attenuation_sink_db"])
    return figures


def agreement_db(model, transistors):
    """Larger of the two directions' attenuation differences, model against transistors."""
    return max(abs(model[f"attenuation_{direction}_db"] - transistors[f"attenuation_{direction}_db"])
               for direction in ("source", "sink"))


# offset from device mismatch

@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    gm_over_i: float


def strength_sigma(device, coefficients):
    """Sigma of a device's relative strength from the kit's mismatch coefficients.

    Threshold and mobility terms fall with the square root of the area in um2, the width and
    length terms are absolute.
    """
    vt, mobility, width, length = (coefficients[device.kind][name] for name in ("delvto", "factuo", "dw", "dl"))
    area = device.w * device.l * 1e12
    return math.sqrt((device.gm_over_i * vt) ** 2 / area + mobility ** 2 / area
                     + (width / device.w) ** 2 + (length / device.l) ** 2)


# each role is the instances of the core schematic whose names match its pattern
ROLES = {
    "input_diode": r"xp1[a-z]?",
    "input_copy": r"xp2[a-z]?",
    "saturated": r"xm7[a-z]?",
    "triode": r"xm8[a-z]?",
    "level": r"xm9[a-z]?",
    "tail": r"xm10[a-z]?",
    "reference_sink": r"xmc",
    "reference_fold": r"xpr",
    "reference_copy": r"xpc",
    "reference_diode": r"xnr",
    "first_diode": r"xdp[a-z]",
    "transconductor": r"xmt[a-z]?",
    "secout_sink": r"xmk[a-z]",
    "class_a_reference": r"xmn[a-z]?",
    "shunt": r"xms[a-z]",
    "bridging": r"xmb[a-z]",
    "fold_diode": r"xda[a-z]",
    "class_a_source": r"xma[a-z]",
}

GROUPS = {
    "input_stage": ("input_diode", "input_copy"),
    "pair": ("saturated", "triode", "level"),
    "tail": ("tail",),
    "sink_reference": ("reference_sink", "reference_fold", "reference_copy", "reference_diode"),
    "firstout_mirror": ("first_diode", "transconductor"),
    "secout_sink": ("secout_sink",),
    "split": ("shunt", "bridging"),
    "class_a": ("class_a_reference", "fold_diode", "class_a_source"),
}


def members(role, devices):
    return sorted(name for name in devices if re.fullmatch(ROLES[role], name))


def check_roles(devices):
    """Every core device has exactly one role and every role has a device."""
    for name in devices:
        roles = [role for role in ROLES if re.fullmatch(ROLES[role], name)]
        if len(roles) != 1:
            raise MeasurementError(f"core device {name} has {len(roles)} roles in the model, expected one")
    empty = [role for role in ROLES if not members(role, devices)]
    if empty:
        raise MeasurementError(f"no core device for the roles {empty}")


def perturbed(point, errors, devices):
    """The point with each device's relative strength error applied (errors: instance name to error).

    A copy's error is its own less the reference's, the latter scaled by the ratio of their gm/I,
    because the reference's error moves the shared gate voltage.
    """
    def mean(role):
        names = members(role, devices)
        return sum(errors.get(name, 0.0) for name in names) / len(names)

    def gm_i(role):
        return devices[members(role, devices)[0]].gm_over_i

    def copy(output, reference):
        return mean(output) - gm_i(output) / gm_i(reference) * mean(reference)

    scale = 1 + mean("reference_sink") + copy("reference_copy", "reference_fold")
    bridging, shunt = 1 + mean("bridging"), 1 + mean("shunt")
    return replace(
        point,
        k=point.k * (1 + copy("input_copy", "input_diode")),
        r=point.r * (1 + mean("triode") - mean("saturated")),
        a=point.a * (1 + mean("level") - mean("triode")),
        tail=point.tail * scale * (1 + copy("tail", "reference_diode")),
        m=point.m * (1 + copy("transconductor", "first_diode")),
        sink=point.sink * scale * (1 + copy("secout_sink", "reference_diode")),
        class_a=point.class_a * scale * (1 + copy("class_a_reference", "reference_diode")
                                         + copy("class_a_source", "fold_diode")),
        f=point.f * bridging / (point.f * bridging + (1 - point.f) * shunt),
    )


def offset_sigmas(point, devices, coefficients, gain=None, step=1e-4):
    """Input-referred offset sigma (A) of each group and of all, from first-order sensitivities.

    gain refers the output to the input; by default the small-signal gain of the point.
    """
    check_roles(devices)
    gain = point.gain() if gain is None else gain
    base = point.output(0.0)
    variance = {}
    for group, roles in GROUPS.items():
        total = 0.0
        for role in roles:
            for name in members(role, devices):
                moved = perturbed(point, {name: step}, devices).output(0.0)
                sensitivity = (moved - base) / step / gain
                total += (sensitivity * strength_sigma(devices[name], coefficients)) ** 2
        variance[group] = total
    sigmas = {group: math.sqrt(value) for group, value in variance.items()}
    sigmas["all"] = math.sqrt(sum(variance.values()))
    return sigmas


# trim dac

def dac_levels(units_source, units_sink, zero_source, zero_sink):
    """Injected current (A) for every code -31..31 from the six measured bit currents of each sign.

    units_* hold the current that each magnitude bit adds, zero_* the current at magnitude 0.
    """
    units_source, units_sink = np.asarray(units_source, float), np.asarray(units_sink, float)
    if units_source.shape != (5,) or units_sink.shape != (5,):
        raise MeasurementError("need five bit currents of each sign")
    levels = []
    for code in range(-31, 32):
        bits = np.array([(abs(code) >> bit) & 1 for bit in range(5)])
        if code < 0:
            levels.append(zero_sink + bits @ units_sink)
        else:
            levels.append(zero_source + bits @ units_source)
    return np.array(levels)


def carry_step_sigma(unit_sigma, bits=5):
    """Sigma of the major-carry step in LSB, where all 2^bits - 1 lower units hand over to the top bit."""
    return math.sqrt(2 ** bits - 1) * unit_sigma


def dac_figures(levels):
    steps = np.diff(levels)
    if not np.all(np.isfinite(steps)):
        raise MeasurementError("DAC levels contain NaN or infinity")
    return {
        "dac_lsb_na": (levels[32] - levels[30]) / 2 * 1e9,
        "dac_span_na": (levels[-1] - levels[0]) * 1e9,
        "dac_step_max_na": float(np.max(steps)) * 1e9,
        "dac_monotonic": int(np.all(steps > 0)),
    }



def kit_coefficients(path):
    """The sg13_hv mismatch coefficients of the kit's mismatch library, by device kind."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    coefficients = {}
    for kind in ("nmos", "pmos"):
        coefficients[kind] = {}
        for name in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"^\.param\s+sg13g2_hv_{kind}_{name}_mm\s*=\s*(\S+)\s*$", text, re.MULTILINE)
            if not match:
                raise MeasurementError(f"{path}: no mismatch coefficient {name} for the hv {kind}")
            try:
                coefficients[kind][name] = float(match.group(1))
            except ValueError:
                raise MeasurementError(f"{path}: coefficient {name} of the hv {kind} is {match.group(1)!r}") from None
    return coefficients
