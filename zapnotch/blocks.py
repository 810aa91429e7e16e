"""Block characterisation for the bias setting and the model."""

import math
import re
from dataclasses import dataclass

import numpy as np

from . import measure, spice
from .model import Terms
from .deck import DC_INPUT, PHOTODIODE_MOHM, PHOTODIODE_PF, TOP, BenchError, Setting, bias_mirror, code_bits, preamble

# Bias search: DC sweep of a pin current (start, stop, step)
CHARACTERISED_CURRENTS = [0.1e-6, 40e-6, 0.1e-6]
RX_RISE = 5e-3
GM_FALL = 5e-3


# DC characteristics against the pin currents

def mim_capacitance(corner):
    """C1 and C2 at this corner, from an AC run of the kit's MIM with the top cell's sizes."""
    found = re.findall(r"(?im)^x\S+\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", TOP.read_text())
    if len(found) != 2 or found[0] != found[1]:
        raise BenchError(f"{TOP}: expected two equal cap_cmim, found {found}")
    width, length = found[0]
    deck = preamble(corner, "MIM capacitance", top=False) + (
        f"vc c 0 dc 0 ac 1\nxc c 0 cap_cmim w={width} l={length}\n"
        ".control\nac lin 1 1meg 1meg\nlet cap = mag(i(vc))/(2*pi*1e6)\necho \"cap = $&cap\"\n.endc\n.end\n")
    return spice.printed(spice.run(deck, "mim", corner.folder))["cap"]


def _table(corner, name, body, sweep, probe, delta):
    """Run a DC sweep twice, with the probe's offset at -delta and +delta, and return currents and slopes."""
    results = []
    for sign, suffix in ((-1, "m"), (1, "p")):
        deck = preamble(corner, name, top=False) + body.format(delta=sign * delta) + (
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"dc {sweep} {' '.join(f'{value:.6g}' for value in CHARACTERISED_CURRENTS)}\n"
            f"let probe = {probe}\nwrdata {name}_{suffix}.txt probe\n.endc\n.end\n")
        spice.run(deck, f"{name}_{suffix}", corner.folder)
        results.append(measure.read_wrdata(corner.folder / f"{name}_{suffix}.txt", ["probe"]))
    currents = results[0]["scale"]
    return currents, (results[1]["probe"] - results[0]["probe"]) / (2 * delta)


def ota_gm(corner):
    """gm of zn_ota against the IBGM pin current, with zn_bias making its lines."""
    body = (f"vdd vdd 0 {corner.vdd}\nigm vdd ibgm 6u\nirx vdd ibrx 6u\nvpd pd 0 0\n"
            "xb vdd 0 ibgm ibrx pd ngm nrx nfix vref pdi pdb zh xh sh zn_bias\n"
            "ch1 zh 0 1p\nch2 xh 0 1p\nch3 sh 0 1p\n"
            "vd inn vrefc {delta}\nevr vrefc 0 vref 0 1\n"
            "vzm z zq 0\nezq zq 0 vref 0 1\nvzc zc 0 1.3\n"
            "xo vdd 0 vref inn z zc ngm pdi pdb zn_ota\n")
    currents, slope = _table(corner, "char_gm", body, "igm", "i(vzm)", 2e-3)
    return currents, -slope


def conveyor_rx(corner):
    """Rx of zn_core against the IBRX pin current, with its array at code 8 and zn_bias making its lines."""
    body = (f"vdd vdd 0 {corner.vdd}\nigm vdd ibgm 6u\nirx vdd ibrx 6u\nvpd pd 0 0\n"
            "xb vdd 0 ibgm ibrx pd ngm nrx nfix vref pdi pdb zh xh sh zn_bias\n"
            "ch1 zh 0 1p\nch2 xh 0 1p\nch3 sh 0 1p\n"
            "ey y 0 vref 0 1\nix 0 x {delta}\nvo o 0 1.0\n"
            f"vb3 b3 0 {corner.vdd}\nvb0 b0 0 0\n"
            f"{CORE_INSTANCE}\n{DECODE_INSTANCE}\n")
    currents, slope = _table(corner, "char_rx", body, "irx", "v(x)", 0.2e-6)
    return currents, slope


CORE_INSTANCE = "xc vdd 0 y x nrx o pdi pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 gp gn fa fb fkp zn_core"
DECODE_INSTANCE = "xd vdd 0 b0 b3 b0 b0 b0 pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 zn_decode"


def _interpolate(target, currents, values):
    """The current at which a monotonic characteristic reaches target, interpolated in log-log."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError("a characteristic has non-positive or non-finite points")
    order = np.argsort(values)
    log_values, log_currents = np.log(values[order]), np.log(np.asarray(currents)[order])
    if not log_values[0] <= math.log(target) <= log_values[-1]:
        raise BenchError(f"target {target:.4g} is outside the characterised {values.min():.4g} to {values.max():.4g}")
    return float(math.exp(np.interp(math.log(target), log_values, log_currents)))


def _slope(currents, values, current):
    """d ln(value) / d ln(current) at a current."""
    log_currents, log_values = np.log(currents), np.log(np.abs(values))
    return float(np.interp(math.log(current), log_currents[1:-1], np.gradient(log_values, log_currents)[1:-1]))


@dataclass
class Characterisation:
    capacitance: float
    gm_currents: np.ndarray
    gm: np.ndarray
    rx_currents: np.ndarray
    rx: np.ndarray

    @classmethod
    def run(cls, corner):
        gm_currents, gm = ota_gm(corner)
        rx_currents, rx = conveyor_rx(corner)
        return cls(mim_capacitance(corner), gm_currents, gm, rx_currents, rx)

    def aim(self, fp, q):
        """Pin currents for f_p and Q from f_p = sqrt(gm/(C^2 Rx))/(2 pi) and Q = sqrt(gm Rx)."""
        omega = 2 * math.pi * fp
        falling = self.falling_rx()
        rising = self.rising_gm()
        return Setting(_interpolate(omega * self.capacitance * q, self.gm_currents[:rising], self.gm[:rising]),
                       _interpolate(q / (omega * self.capacitance), self.rx_currents[:falling], self.rx[:falling]))

    def rising_gm(self):
        """Number of points of the gm characteristic up to its first fall.

        gm falls again where the OTA's degenerated mirrors run out of headroom, well above the tuning
        range, so only the branch below that is aimed on. A step down of less than GM_FALL is taken as
        noise of the numerical slope.
        """
        falls = np.flatnonzero(np.diff(self.gm) < -GM_FALL * self.gm[:-1])
        return int(falls[0]) + 1 if falls.size else len(self.gm)

    def falling_rx(self):
        """Number of points of the Rx characteristic up to its first rise.

        Rx rises again where a device of the conveyor leaves saturation (first near 6 uA of IBRX at
        slow_cold), so only the branch before that is aimed on. A step up of less than RX_RISE is
        taken as noise of the numerical slope.
        """
        rises = np.flatnonzero(np.diff(self.rx) > RX_RISE * self.rx[:-1])
        return int(rises[0]) + 1 if rises.size else len(self.rx)

    def frequency_exponent(self, setting):
        """d ln f_p / d ln k when both pin currents are scaled by k."""
        alpha = _slope(self.gm_currents, self.gm, setting.ibgm)
        beta = -_slope(self.rx_currents, self.rx, setting.ibrx)
        exponent = (alpha + beta) / 2
        if not 0.1 < exponent < 2:
            raise BenchError(f"f_p moves as the {exponent:.3g} power of the bias currents, outside 0.1 to 2")
        return exponent


# Small-signal terms at a bias setting

AC_SWEEP = (10e3, 20e6, 40)
FIT_BAND = (0.25, 4.0)
LOW_FREQUENCY = 10e3
NODESET_LINE = re.compile(r"(?i)^\.nodeset\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$")
CAPACITOR_LINE = re.compile(r"(?i)^c\w*\s")
CAPACITOR = re.compile(r"(?i)^(c\w+)\s+(\w+)\s+(\w+)\s+([\d.]+(?:e[-+]?\d+)?)([fp])(?:\s+\$.*)?$")
UNIT = {"f": 1e-15, "p": 1e-12}


@dataclass
class Levels:
    """DC levels of the filter's nodes that the block benches hold their ports at."""

    vref: float
    z: float
    x: float
    s: float
    out: float

    @classmethod
    def from_nodeset(cls, path):
        """Read V(VREF), V(Z), V(X), V(S) and V(OUT) from a nodeset that a wake-up transient left."""
        found = {}
        for line in path.read_text().splitlines():
            match = NODESET_LINE.match(line.strip())
            if match:
                found[match.group(1).lower()] = float(match.group(2))
        names = {"vref": "xdut.vref", "z": "xdut.z", "x": "xdut.x", "s": "xdut.s", "out": "out"}
        missing = [node for node in names.values() if node not in found]
        if missing:
            raise BenchError(f"{path}: no level of {', '.join(missing)}")
        return cls(**{key: found[node] for key, node in names.items()})


def top_capacitance(nodes):
    """Capacitors of the top cell (estimated wire loads and well junctions) on each of the given nets, in F.

    Every capacitor to VSS or VDD counts at the net that it loads. One between two of the nets, or a
    line that does not read as NAME NET NET VALUE with f or p, is refused.
    """
    wanted = {node.upper() for node in nodes}
    total = {node: 0.0 for node in wanted}
    for line in TOP.read_text().splitlines():
        if not CAPACITOR_LINE.match(line.strip()):
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise BenchError(f"{TOP}: capacitor line not understood: {line.strip()!r}")
        name, first, second, value, unit = match.groups()
        ends = {first.upper(), second.upper()}
        loaded = ends & wanted
        if not loaded:
            continue
        if len(loaded) == 2 or not ends - wanted <= {"VSS", "VDD"}:
            raise BenchError(f"{TOP}: {name} joins {first} and {second}, not a net to a supply")
        total[loaded.pop()] += float(value) * UNIT[unit.lower()]
    return total


def _bias_lines(corner, setting, holds=None):
    """Supply, the bias pins fed as in the filter bench, and zn_bias making the lines.

    holds names the nets of the bias block's Z, X and S hold switches; by default they go to
    capacitors of their own.
    """
    text = [f"vdd vdd 0 {corner.vdd}", bias_mirror("bgm", "ibgm", setting.ibgm),
            bias_mirror("brx", "ibrx", setting.ibrx), "vpd pd 0 0",
            f"xb vdd 0 ibgm ibrx pd ngm nrx nfix vref pdi pdb {holds or 'zh xh sh'} zn_bias"]
    if holds is None:
        text += ["czh zh 0 1p", "cxh xh 0 1p", "csh sh 0 1p"]
    return "\n".join(text) + "\n"


def _ac_runs(corner, name, body, sources, probes):
    """One AC sweep for each source in turn (the others at zero), returning each run's complex vectors."""
    start, stop, points = AC_SWEEP
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, source in enumerate(sources):
        for other in sources:
            control.append(f"alter @{other}[acmag] = {1 if other == source else 0}")
        control.append(f"ac dec {points} {start:.6g} {stop:.6g}")
        control += [f"let {probe} = {expression}" for probe, expression in probes.items()]
        control.append(f"wrdata {name}_{index}.txt {' '.join(probes)}")
    deck = preamble(corner, name, top=False) + body + "\n".join(control) + "\n.endc\n.end\n"
    spice.run(deck, name, corner.folder)
    return [measure.read_wrdata(corner.folder / f"{name}_{index}.txt", list(probes)) for index in range(len(sources))]


def _at(data, probe, frequency):
    """A complex vector at one frequency, interpolated in log f on real and imaginary parts."""
    freq = data["scale"]
    if not freq[0] <= frequency <= freq[-1]:
        raise BenchError(f"{frequency:g} Hz is outside the sweep of {freq[0]:g} to {freq[-1]:g} Hz")
    values = data[probe]
    log_freq = np.log(freq)
    return complex(np.interp(math.log(frequency), log_freq, values.real),
                   np.interp(math.log(frequency), log_freq, values.imag))


def _delay(data, probe, frequency):
    """Excess delay -phase / omega at frequency, the phase taken with the sign that the term has at low frequency."""
    turn = _at(data, probe, frequency) * math.copysign(1.0, _at(data, probe, LOW_FREQUENCY).real)
    return -math.atan2(turn.imag, turn.real) / (2 * math.pi * frequency)


def _gain(data, probe, frequency):
    """Size of a gain at frequency, with the sign that it has at low frequency."""
    return math.copysign(abs(_at(data, probe, frequency)), _at(data, probe, LOW_FREQUENCY).real)


def _capacitance(data, probe, frequency):
    return _at(data, probe, frequency).imag / (2 * math.pi * frequency)


def _conductance(data, probe):
    return _at(data, probe, LOW_FREQUENCY).real


OTA_SEARCH = (-0.15, 0.15, 1e-3)


def _sinking_input(corner, setting, levels, body):
    """The n input level at which the OTA sinks the DC input from Z, found on a DC sweep around V(X).

    Holding the n input at the filter's own V(X) would do at the nominal run, but in a mismatch sample
    the OTA and its VREF divider draw offsets of their own, which the filter's loop takes up and a
    fixed level would not. They reach about 50 mV, so the sweep spans 150 mV each way.
    """
    low, high, step = OTA_SEARCH
    deck = preamble(corner, "model_ota_dc", top=False) + body.format(vn=levels.x) + (
        ".control\nset wr_singlescale\nset wr_vecnames\n"
        f"dc vn {levels.x + low:.6g} {levels.x + high:.6g} {step:.6g}\n"
        "let iz = i(vz)\nwrdata model_ota_dc.txt iz\n.endc\n.end\n")
    spice.run(deck, "model_ota_dc", corner.folder)
    data = measure.read_wrdata(corner.folder / "model_ota_dc.txt", ["iz"])
    current = data["iz"] + DC_INPUT
    crossings = np.flatnonzero(np.sign(current[:-1]) != np.sign(current[1:]))
    if crossings.size != 1:
        raise BenchError(f"the OTA sinks {DC_INPUT * 1e6:g} uA at {crossings.size} points of the n input sweep")
    index = crossings[0]
    inputs = data["scale"]
    fraction = current[index] / (current[index] - current[index + 1])
    return float(inputs[index] + fraction * (inputs[index + 1] - inputs[index]))


def ota_terms(corner, setting, levels, frequency):
    """gm, copy ratio, their delays, and the OTA's port admittances with the bias block's holds on them."""
    template = _bias_lines(corner, setting, holds="z inn zc").replace("{", "{{").replace("}", "}}") + (
        "vn inn 0 dc {vn:.6g} ac 0\n"
        f"vz z 0 dc {levels.z:.6g} ac 0\n"
        f"vzc zc 0 dc {levels.s:.6g} ac 0\n"
        "xo vdd 0 vref inn z zc ngm pdi pdb zn_ota\n")
    body = template.format(vn=_sinking_input(corner, setting, levels, template))
    probes = {"iz": "i(vz)", "izc": "i(vzc)", "in": "-i(vn)", "yz": "-i(vz)", "yzc": "-i(vzc)", "vref": "v(vref)"}
    drive_n, drive_z, drive_zc = _ac_runs(corner, "model_ota", body, ["vn", "vz", "vzc"], probes)
    gm = -_gain(drive_n, "iz", frequency)
    ratio = -_gain(drive_n, "izc", frequency) / _gain(drive_n, "iz", frequency)
    return {
        "gm": gm,
        "tau_gm": _delay(drive_n, "iz", frequency),
        "zc_ratio": ratio,
        "tau_zc": _delay(drive_n, "izc", frequency),
        "c_ota_x": _capacitance(drive_n, "in", frequency),
        "g_ota_z": _conductance(drive_z, "yz"),
        "c_ota_z": _capacitance(drive_z, "yz", frequency),
        "g_ota_s": _conductance(drive_zc, "yzc"),
        "c_ota_s": _capacitance(drive_zc, "yzc", frequency),
    }


def input_terms(corner, setting, levels, frequency):
    """Current gain from the photodiode to Z and the input stage's admittance at Z."""
    wire = top_capacitance(["IN"])["IN"]
    body = _bias_lines(corner, setting) + (
        f"iph 0 in dc {DC_INPUT:.6g} ac 0\ncpd in 0 {PHOTODIODE_PF}p\nrpd in 0 {PHOTODIODE_MOHM}meg\n"
        f"cwin in 0 {wire:.6g}\n"
        f"vz z 0 dc {levels.z:.6g} ac 0\n"
        "xi vdd 0 in z nfix pdi pdb zn_input\n")
    probes = {"iz": "i(vz)", "yz": "-i(vz)"}
    drive_in, drive_z = _ac_runs(corner, "model_input", body, ["iph", "vz"], probes)
    return {
        "in_gain": _gain(drive_in, "iz", frequency),
        "tau_in": _delay(drive_in, "iz", frequency),
        "g_in_z": _conductance(drive_z, "yz"),
        "c_in_z": _capacitance(drive_z, "yz", frequency),
    }


def _fit_x_impedance(data, frequency, capacitance):
    """Rx and L_X of Z_X = (Rx + s L_X) / (1 + s Rx C_X), least squares over FIT_BAND around frequency.

    C_X is the core's own capacitance at X, given, because a fit of all three trades it against L_X.
    Z = Rx (1 - s C_X Z) + s L_X is linear in Rx and L_X, so the fit is one real solve.
    """
    freq = data["scale"]
    band = (freq >= frequency * FIT_BAND[0]) & (freq <= frequency * FIT_BAND[1])
    if np.count_nonzero(band) < 4:
        raise BenchError("too few points for the fit of the X impedance")
    s = 2j * math.pi * freq[band]
    impedance = data["zx"][band]
    columns = np.stack([1 - s * capacitance * impedance, s], axis=1)
    system = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([impedance.real, impedance.imag])
    (rx, inductance), *_ = np.linalg.lstsq(system, target, rcond=None)
    return rx, inductance


def core_terms(corner, setting, levels, frequency, codes=(8, 16)):
    """Follower gain, X impedance, Y admittance and the array's gain and delay at each code."""
    loads = top_capacitance(["A", "B", "KP", "GP", "GN"])
    terms = {}
    for code in codes:
        bits = code_bits(code)
        body = _bias_lines(corner, setting) + (
            f"vy y 0 dc {levels.z:.6g} ac 0\n"
            "ix 0 x dc 0 ac 0\n"
            f"vout out 0 dc {levels.out:.6g} ac 0\n"
            + "".join(f"vb{bit} b{bit} 0 {corner.vdd if bits[bit] else 0}\n" for bit in range(5))
            + "xc vdd 0 y x nrx out pdi pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 gp gn a b kp zn_core\n"
            "xd vdd 0 b4 b3 b2 b1 b0 pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 zn_decode\n"
            + "".join(f"cj{node.lower()} {node.lower()} 0 {value:.6g}\n" for node, value in loads.items()))
        probes = {"vx": "v(x)", "yy": "-i(vy)", "zx": "v(x)", "iout": "-i(vout)", "yout": "-i(vout)"}
        drive_y, drive_x, drive_out = _ac_runs(corner, f"model_core_{code}", body, ["vy", "ix", "vout"], probes)
        terms[f"b_ratio_{code}"] = _gain(drive_x, "iout", frequency) / (code / 8)
        terms[f"tau_b_{code}"] = _delay(drive_x, "iout", frequency)
        if code == codes[0]:
            # With X open the followers carry only the current of the core's own capacitance at X,
            # and the array mirrors it, so the array's output per volt at Y gives that capacitance
            gain = _gain(drive_x, "iout", frequency)
            follow = _at(drive_y, "iout", frequency) / gain
            follower = _gain(drive_y, "vx", frequency)
            capacitance = follow.imag / (2 * math.pi * frequency) / follower
            rx, inductance = _fit_x_impedance(drive_x, frequency, capacitance)
            terms.update({
                "g_array_y": follow.real,
                "c_array_y": follow.imag / (2 * math.pi * frequency),
                "a": follower,
                "tau_a": _delay(drive_y, "vx", frequency),
                "c_core_y": _capacitance(drive_y, "yy", frequency),
                "rx": rx,
                "l_x": inductance,
                "c_core_x": capacitance,
                "g_core_out": _conductance(drive_out, "yout"),
                "c_core_out": _capacitance(drive_out, "yout", frequency),
            })
    return terms


def output_terms(corner, setting, levels, frequency):
    """Gain and delay of the output mirror, its impedance at S and its admittance at OUT."""
    body = _bias_lines(corner, setting) + (
        f"is 0 s dc {DC_INPUT:.6g} ac 0\n"
        f"vout out 0 dc {levels.out:.6g} ac 0\n"
        "xo vdd 0 s out nfix pdi pdb vref zn_output\n")
    probes = {"iout": "-i(vout)", "zs": "v(s)", "yout": "-i(vout)"}
    drive_s, drive_out = _ac_runs(corner, "model_output", body, ["is", "vout"], probes)
    impedance = _at(drive_s, "zs", frequency)
    return {
        "m": _gain(drive_s, "iout", frequency),
        "tau_m": _delay(drive_s, "iout", frequency),
        "r_s": impedance.real,
        "l_s": impedance.imag / (2 * math.pi * frequency),
        "g_mirror_out": _conductance(drive_out, "yout"),
        "c_mirror_out": _capacitance(drive_out, "yout", frequency),
    }


def load_terms(corner, levels, frequency):
    """Admittance of the next stage's diode at the OUT level."""
    body = f"vout out 0 dc {levels.out:.6g} ac 0\nxload out out 0 0 sg13_hv_nmos w=10u l=2u\n"
    (drive,) = _ac_runs(corner, "model_load", body, ["vout"], {"yload": "-i(vout)"})
    return {"g_load": _conductance(drive, "yload"), "c_load": _capacitance(drive, "yload", frequency)}


def model_terms(corner, setting, levels, frequency, capacitance):
    """Every block's terms at this bias, with the MIM at the corner and the top cell's wire loads."""
    wires = top_capacitance(["Z", "X", "S", "OUT"])
    return Terms.from_blocks(
        capacitance, capacitance,
        ota_terms(corner, setting, levels, frequency),
        input_terms(corner, setting, levels, frequency),
        core_terms(corner, setting, levels, frequency),
        output_terms(corner, setting, levels, frequency),
        load_terms(corner, levels, frequency),
        {"c_wire_z": wires["Z"], "c_wire_x": wires["X"], "c_wire_s": wires["S"], "c_wire_out": wires["OUT"]})
