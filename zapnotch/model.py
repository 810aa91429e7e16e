"""Behavioural model of the zapnotch biquad"""

import math
from dataclasses import asdict, dataclass, field, replace

import control
import numpy as np

from . import measure

# Sweeps as the filter benches take them
COARSE = (10e3, 10e6, 200)
FINE_SPAN = 0.02
FINE_POINTS = 81
POLE_SPAN = 8.0


class ModelError(ValueError):
    """Terms that do not make a filter."""


# Ideal transfer, equation (11) of the reference paper

def pole_frequency(gm, rx, c1, c2, a=1.0):
    """f_p = sqrt(a gm / (C1 C2 Rx)) / (2 pi)"""
    return math.sqrt(a * gm / (c1 * c2 * rx)) / (2 * math.pi)


def quality_factor(gm, rx, c1, c2, a=1.0):
    """Q = sqrt(a gm Rx C1 / C2)"""
    return math.sqrt(a * gm * rx * c1 / c2)


def ideal_transfer(gm, rx, c1, c2, b, a=1.0):
    """K(s) = -(s^2 C1 C2 Rx + s (C2 - a B C1) + a gm) / (s^2 C1 C2 Rx + s C2 + a gm)"""
    for name, value in (("gm", gm), ("Rx", rx), ("C1", c1), ("C2", c2), ("a", a)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} must be positive and finite, got {value}")
    return -control.tf([c1 * c2 * rx, c2 - a * b * c1, a * gm], [c1 * c2 * rx, c2, a * gm])


def poles(transfer):
    """f_p and Q of a second-order transfer from its poles."""
    natural, damping, _ = control.damp(transfer, doprint=False)
    return float(natural[0]) / (2 * math.pi), 1 / (2 * float(damping[0]))


def gain_db(transfer, frequency):
    return 20 * math.log10(abs(complex(transfer(2j * math.pi * frequency))))


# Block terms at one corner and bias

@dataclass
class Terms:
    """Small-signal terms of the blocks, in SI units, as the block benches give them."""

    c1: float
    c2: float
    gm: float
    rx: float
    a: float = 1.0
    tau_gm: float = 0.0
    zc_ratio: float = 1.0
    tau_zc: float = 0.0
    g_ota_z: float = 0.0
    c_ota_z: float = 0.0
    c_ota_x: float = 0.0
    g_ota_s: float = 0.0
    c_ota_s: float = 0.0
    in_gain: float = 1.0
    tau_in: float = 0.0
    g_in_z: float = 0.0
    c_in_z: float = 0.0
    tau_a: float = 0.0
    c_core_y: float = 0.0
    l_x: float = 0.0
    c_core_x: float = 0.0
    g_core_out: float = 0.0
    c_core_out: float = 0.0
    g_array_y: float = 0.0
    c_array_y: float = 0.0
    b_ratio: dict = field(default_factory=lambda: {8: 1.0, 16: 1.0})
    tau_b: dict = field(default_factory=lambda: {8: 0.0, 16: 0.0})
    m: float = 1.0
    tau_m: float = 0.0
    r_s: float = 0.0
    l_s: float = 0.0
    g_mirror_out: float = 0.0
    c_mirror_out: float = 0.0
    g_load: float = math.inf
    c_load: float = 0.0
    c_wire_z: float = 0.0
    c_wire_x: float = 0.0
    c_wire_s: float = 0.0
    c_wire_out: float = 0.0

    def __post_init__(self):
        for name in ("c1", "c2", "gm", "rx", "a", "zc_ratio", "m", "in_gain"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive and finite, got {value}")
        for name, value in asdict(self).items():
            if isinstance(value, float) and math.isnan(value):
                raise ModelError(f"{name} is not a number")

    @classmethod
    def from_blocks(cls, c1, c2, *parts):
        """Terms from the dictionaries of the block benches; per-code terms end in _<code>."""
        merged = {}
        for part in parts:
            merged.update(part)
        codes = sorted(int(name.rsplit("_", 1)[1]) for name in merged if name.startswith("b_ratio_"))
        b_ratio = {code: merged.pop(f"b_ratio_{code}") for code in codes}
        tau_b = {code: merged.pop(f"tau_b_{code}") for code in codes}
        known = {name for name in cls.__dataclass_fields__}
        unknown = set(merged) - known
        if unknown:
            raise ModelError(f"terms not in the model: {', '.join(sorted(unknown))}")
        return cls(c1=c1, c2=c2, b_ratio=b_ratio, tau_b=tau_b, **merged)

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, values):
        """Terms from to_dict() after a trip through JSON, which turns the per-code keys into text."""
        values = dict(values)
        for name in ("b_ratio", "tau_b"):
            values[name] = {int(code): value for code, value in values[name].items()}
        return cls(**values)

    @property
    def c_z(self):
        """Parasitic capacitance at Z: OTA z output, input stage, conveyor Y and the wire."""
        return self.c_ota_z + self.c_in_z + self.c_core_y + self.c_wire_z

    @property
    def c_x(self):
        """Parasitic capacitance at X: the conveyor's own, the OTA's n input and the wire."""
        return self.c_core_x + self.c_ota_x + self.c_wire_x

    @property
    def c_s(self):
        """Parasitic capacitance at S beside the output mirror's own: OTA zc output and the wire."""
        return self.c_ota_s + self.c_wire_s


# One function per term, of s = j omega

def transconductance(s, terms):
    """gm with its excess delay"""
    return terms.gm * np.exp(-s * terms.tau_gm)


def copy_transconductance(s, terms):
    """The zc copy, -zc_ratio gm, with its own delay"""
    return terms.zc_ratio * terms.gm * np.exp(-s * terms.tau_zc)


def input_gain(s, terms):
    return terms.in_gain * np.exp(-s * terms.tau_in)


def follower_gain(s, terms):
    """a, with the follower's delay"""
    return terms.a * np.exp(-s * terms.tau_a)


def x_impedance(s, terms):
    """Z_X = (Rx + s L_X) / (1 + s Rx C_X,core)"""
    return (terms.rx + s * terms.l_x) / (1 + s * terms.rx * terms.c_core_x)


def array_input(s, terms, current_x, vz):
    """What the array mirrors: I_X, and the part of the follower current that follows V_Y with X open"""
    return current_x + (terms.g_array_y + s * terms.c_array_y) * vz


def array_gain(s, terms, code):
    """B (1 + ratio error) with the array path's delay"""
    if code == 0:
        return np.zeros_like(s)
    if code not in terms.b_ratio:
        raise ModelError(f"no array terms at code {code}")
    return code / 8 * terms.b_ratio[code] * np.exp(-s * terms.tau_b[code])


def mirror_gain(s, terms):
    """Output mirror gain M with its delay"""
    return terms.m * np.exp(-s * terms.tau_m)


def s_impedance(s, terms):
    """Z_S = R_S + s L_S"""
    return terms.r_s + s * terms.l_s


def z_admittance(s, terms):
    return terms.g_ota_z + terms.g_in_z + s * terms.c_z


def x_load(s, terms):
    """Admittance that X drives outside the conveyor: C1 and the parasitics"""
    return s * (terms.c1 + terms.c_ota_x + terms.c_wire_x)


def s_admittance(s, terms):
    return terms.g_ota_s + s * terms.c_s


def load_share(s, terms):
    """Part of the OUT current that reaches the next stage's diode past the output resistances"""
    if math.isinf(terms.g_load):
        return np.ones_like(s)
    load = terms.g_load + s * terms.c_load
    output = terms.g_core_out + terms.g_mirror_out + s * (terms.c_core_out + terms.c_mirror_out + terms.c_wire_out)
    return load / (load + output)


# Nodal solution

SOURCES = ("in", "z", "ota", "x", "s", "s_series", "out")


def solve(frequency, terms, code, sources):
    """V(X) and the current into the next stage for the given sources, at each frequency.

    sources maps a name of SOURCES to its size: a current at IN ("in", through the input stage), a
    current into Z ("z"), a voltage in series with the OTA's n input ("ota"), a voltage in series
    with the follower at X ("x"), a current into S ("s"), a voltage in series with the output
    mirror's input ("s_series") and a current at OUT ("out"). Unknowns V_Z, V_X, V_S:
        Z:  (Y_Z + s C2) V_Z + gm V_X - s C2 V_S = H_in I_in + I_z - gm v_ota
        X:  -a V_Z + (1 + Z_X Y_X) V_X = v_x
        S:  -s C2 V_Z - gm_c V_X + (s C2 + Y_S + 1/Z_S) V_S = gm_c v_ota + I_s + v_s / Z_S
    then I_S = (V_S - v_s) / Z_S, I_X = -Y_X V_X and I(OUT) = -(M I_S + B (I_X + Y_BY V_Z)) + I_out.
    """
    unknown = set(sources) - set(SOURCES)
    if unknown:
        raise ModelError(f"no source named {', '.join(sorted(unknown))}")
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * math.pi * frequency
    c2 = s * terms.c2
    zs = s_impedance(s, terms)
    if np.any(zs == 0):
        if sources.get("s_series", 0):
            raise ModelError("a voltage in series at S needs the output mirror's impedance Z_S")
        zs = zs + 1e-6

    # Fill the node equations
    matrix = np.zeros(s.shape + (3, 3), dtype=complex)
    matrix[..., 0, 0] = z_admittance(s, terms) + c2
    matrix[..., 0, 1] = transconductance(s, terms)
    matrix[..., 0, 2] = -c2
    matrix[..., 1, 0] = -follower_gain(s, terms)
    matrix[..., 1, 1] = 1 + x_impedance(s, terms) * x_load(s, terms)
    matrix[..., 2, 0] = -c2
    matrix[..., 2, 1] = -copy_transconductance(s, terms)
    matrix[..., 2, 2] = c2 + s_admittance(s, terms) + 1 / zs

    # Place the sources
    vector = np.zeros(s.shape + (3,), dtype=complex)
    vector[..., 0] = (input_gain(s, terms) * sources.get("in", 0) + sources.get("z", 0)
                      - transconductance(s, terms) * sources.get("ota", 0))
    vector[..., 1] = sources.get("x", 0)
    vector[..., 2] = (copy_transconductance(s, terms) * sources.get("ota", 0) + sources.get("s", 0)
                      + sources.get("s_series", 0) / zs)

    # Sum the currents at OUT
    vz, vx, vs = np.moveaxis(np.linalg.solve(matrix, vector[..., None])[..., 0], -1, 0)
    current_s = (vs - sources.get("s_series", 0)) / zs
    current_x = -x_load(s, terms) * vx
    array = array_gain(s, terms, code) * array_input(s, terms, current_x, vz)
    out = (-(mirror_gain(s, terms) * current_s + array) + sources.get("out", 0)) * load_share(s, terms)
    return vx, out


def respond(frequency, terms, code):
    """V(X) and K = I(OUT) / I(IN) at each frequency, I(OUT) flowing into the next stage."""
    return solve(frequency, terms, code, {"in": 1.0})


# Figures as the benches read them

def _log_sweep(start, stop, points_per_decade):
    count = int(round(math.log10(stop / start) * points_per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def pole(terms, target):
    """f_p and Q read from f |V(X)| over target / 8 to 8 target, as the tuning passes read them."""
    freq = _log_sweep(target / POLE_SPAN, target * POLE_SPAN, COARSE[2])
    vx, _ = respond(freq, terms, 8)
    return measure.pole_frequency_and_q(freq, vx)


def notch(terms, code=8):
    """Notch frequency and depth from a coarse sweep joined to a fine one around its minimum."""
    freq = _log_sweep(*COARSE)
    _, k = respond(freq, terms, code)
    centre = measure.notch_frequency(freq, k)
    fine = np.linspace(centre * (1 - FINE_SPAN), centre * (1 + FINE_SPAN), FINE_POINTS)
    _, fine_k = respond(fine, terms, code)
    freq, k = measure.merge_sweeps((freq, k), (fine, fine_k))
    return measure.notch_frequency(freq, k), measure.notch_depth_db(freq, k)


def rejection_db(terms, tone):
    """Direct transfer (code 0) over the notch (code 8) at the tone"""
    _, direct = respond([tone], terms, 0)
    _, notched = respond([tone], terms, 8)
    return measure.rejection_db(abs(direct[0]), abs(notched[0]))


def allpass_deviation_db(terms):
    freq = _log_sweep(*COARSE)
    _, k = respond(freq, terms, 16)
    return measure.allpass_deviation_db(freq, k)


def predict(terms, target=1e6):
    """Every figure that the model bench sets beside the transistors."""
    fp, q = pole(terms, target)
    notch_frequency, depth = notch(terms)
    lumped = ideal_transfer(terms.gm, terms.rx, terms.c1 + terms.c_x, terms.c2 + terms.c_z, 1.0, terms.a)
    return {
        "fp": fp,
        "q": q,
        "fp_lumped": poles(lumped)[0],
        "notch": notch_frequency,
        "offset_pct": measure.offset_pct(notch_frequency, fp),
        "depth_db": depth,
        "rejection_db": rejection_db(terms, target),
        "allpass_dev_db": allpass_deviation_db(terms),
    }


def with_errors(terms, **relative):
    """A copy with terms scaled by (1 + error), for mismatch draws: with_errors(t, zc_ratio=0.01)."""
    changes = {}
    for name, error in relative.items():
        if name == "b_ratio":
            changes[name] = {code: value * (1 + error) for code, value in terms.b_ratio.items()}
        else:
            changes[name] = getattr(terms, name) * (1 + error)
    return replace(terms, **changes)
