"""Noise estimate through the model"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, model as behavioural, spice
from .benches import F_TARGET, Q_TARGET, say
from .blocks import Levels, _bias_lines, mim_capacitance, model_terms, top_capacitance
from .deck import DC_INPUT, PHOTODIODE_MOHM, PHOTODIODE_PF, BenchError, Corner, code_bits, filter_circuit, preamble
from .filterbench import sample_bias

# Noise sweep (start, stop, points per decade) and the band of the integral
SWEEP = (10e3, 10e6, 20)
BAND = (10e3, 4e6)
SPOTS = (100e3, 1e6, 4e6)
INTEGRATION_POINTS = 400

# Codes of the block runs, and those referred to IN
CODES = (0, 8, 16)
REFERRED_CODES = (0, 16)

# Checks and readings of the block runs
OTA_GAIN_TOLERANCE = 0.02
REFERENCE_RESISTOR = "onoise_n.xb.xrf.nr1_body thermal noise"
OUTPUT_READING = 1e3
TABLE = "noise.csv"


class NoiseError(measure.MeasureError):
    """A noise table or combination from which no estimate can be taken."""


# Noise tables that ngspice writes

def read_spectrum(path):
    """Frequency and every vector of an ASCII raw file of a .noise spectrum (noise1 plot).

    Returns the frequency and a list of (name, density) pairs in the file's order, in V^2/Hz or
    A^2/Hz as ngspice writes them with sqrnoise set. Names can repeat and hold spaces, because the
    kit's resistor names its generators in words. A missing file, a header out of order, a count
    that does not match, a value that is not a finite number, a frequency that does not rise or a
    negative density raises NoiseError.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such noise table")
    lines = path.read_text(errors="replace").splitlines()

    # Header
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if "Noise Spectral Density" not in header.get("Plotname", ""):
        raise NoiseError(f"{path}: not a noise spectrum (plot {header.get('Plotname')!r})")
    if header.get("Flags") != "real":
        raise NoiseError(f"{path}: flags {header.get('Flags')!r}, expected real")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no count of variables and points") from None
    if count < 2 or points < 2:
        raise NoiseError(f"{path}: {count} variables and {points} points")

    # Variable names
    names = []
    for number, line in enumerate(lines[index + 1:index + 1 + count]):
        fields = line.split("\t")
        if len(fields) < 4 or fields[0].strip() or fields[1] != str(number) or not fields[2]:
            raise NoiseError(f"{path}: variable {number} not understood: {line!r}")
        names.append(fields[2])
    values_line = index + 1 + count
    if len(names) != count or values_line >= len(lines) or lines[values_line].strip() != "Values:":
        raise NoiseError(f"{path}: {len(names)} of {count} variables, then no Values: line")
    if names[0] != "frequency":
        raise NoiseError(f"{path}: first variable is {names[0]!r}, expected frequency")

    # Values: each point is its index, then one value per variable
    tokens = " ".join(lines[values_line + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} numbers, {points * (count + 1)} expected")
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, count + 1)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path}: point indices out of order")
    table = table[:, 1:]
    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise NoiseError(f"{path}: {names[column]} is {table[row, column]} at point {row}")
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency does not rise from above zero")

    # Densities, every one of which must be positive or zero
    densities = table[:, 1:]
    if np.any(densities < 0):
        row, column = np.argwhere(densities < 0)[0]
        raise NoiseError(f"{path}: {names[column + 1]} is negative ({densities[row, column]:.4g}) "
                         f"at {frequency[row]:.4g} Hz")
    return frequency, list(zip(names[1:], densities.T))


def vector(vectors, name):
    """The one vector of that name from read_spectrum."""
    found = [values for label, values in vectors if label == name]
    if len(found) != 1:
        raise NoiseError(f"{len(found)} vectors named {name}")
    return found[0]


@dataclass
class Spectrum:
    frequency: np.ndarray
    output: np.ndarray
    referred: np.ndarray
    generators: list


def port_reading(node, level, ohms=1.0):
    """Hold node at level and give its short-circuit current as the voltage of read_<node>, ohms V per A.

    A current-controlled source reads the current because it makes no noise of its own, where a
    sense resistor would add its own 4kT/R.
    """
    return (f"vhold_{node} {node} 0 dc {level:.6g} ac 0\n"
            f"hread_{node} read_{node} 0 vhold_{node} {ohms:g}\n")


def noise_runs(head, body, source, outputs, name, folder, sweep=SWEEP):
    """Run .noise of one circuit for each output node and return a Spectrum for each.

    head holds the title, models and options, outputs maps a label to the node whose voltage is
    the output, and source is the independent source that the referred density is taken to.
    """
    start, stop, points = sweep
    control = [".control", "set sqrnoise", "set filetype=ascii"]
    for index, node in enumerate(outputs.values()):
        # ngspice names the spectrum of the n-th analysis noise(2n-1) and its integral noise(2n)
        control += [f"noise v({node}) {source} dec {points} {start:.6g} {stop:.6g} 1",
                    f"setplot noise{2 * index + 1}", f"write {name}_{index}.raw"]
    deck = head + ".options sparse\n" + body + "\n".join(control) + "\n.endc\n.end\n"
    log = spice.run(deck, name, folder)

    # Check the solver, since KLU gives wrong .noise results
    solvers = [line for line in log.read_text(errors="replace").splitlines() if "Direct Linear Solver" in line]
    if not solvers or any("SPARSE" not in line for line in solvers):
        raise NoiseError(f"{log}: .noise must run on the Sparse solver, the log shows {solvers}")

    spectra = {}
    for index, label in enumerate(outputs):
        frequency, vectors = read_spectrum(Path(folder) / f"{name}_{index}.raw")
        spectra[label] = Spectrum(frequency, vector(vectors, "onoise_spectrum"), vector(vectors, "inoise_spectrum"),
                                  vectors)
    return spectra


# Block noise at the filter's levels

@dataclass
class Source:
    """A block's noise at one model node, or at two with the real part of their cross density."""

    nodes: tuple
    densities: tuple
    cross: np.ndarray = None

    def __post_init__(self):
        if len(self.nodes) != len(self.densities) or len(self.nodes) not in (1, 2):
            raise NoiseError(f"{len(self.densities)} densities for the nodes {self.nodes}")
        if (len(self.nodes) == 2) != (self.cross is not None):
            raise NoiseError("a cross density belongs to a source at two nodes, and only there")
        self.densities = tuple(_density(node, values) for node, values in zip(self.nodes, self.densities))
        if self.cross is not None:
            self.cross = np.asarray(self.cross, dtype=float)
            bound = np.sqrt(self.densities[0] * self.densities[1]) * (1 + 1e-6)
            if self.cross.shape != self.densities[0].shape or not np.all(np.abs(self.cross) <= bound):
                raise NoiseError("the cross density is larger than the two densities allow, or not finite")


def input_noise(corner, setting, levels):
    """Noise current into Z of the input stage, Z held, the photodiode and the IN wire load at IN.

    The photodiode's 100 MOhm is made noiseless, so that the figure is the filter's noise alone.
    """
    wire = top_capacitance(["IN"])["IN"]
    body = _bias_lines(corner, setting) + (
        f"iph 0 in dc {DC_INPUT:.6g} ac 0\ncpd in 0 {PHOTODIODE_PF}p\n"
        f"rpd in 0 {PHOTODIODE_MOHM}meg noisy=0\ncwin in 0 {wire:.6g}\n"
        + port_reading("z", levels.z)
        + "xi vdd 0 in z nfix pdi pdb zn_input\n")
    spectrum = noise_runs(preamble(corner, "zn_input noise", top=False), body, "iph", {"z": "read_z"},
                          "noise_input", corner.folder)["z"]
    return spectrum.frequency, Source(("z",), (spectrum.output,))


def ota_noise(corner, setting, levels, gm):
    """Noise currents of zn_ota into Z and into S, both outputs held, with their cross density.

    The cross density is taken from the noise of the difference of the two currents, so only its
    real part is known; the imaginary part, which comes from the few ns between the outputs, is left
    out. The z output's noise is also referred to the n input, and the gain of that run is checked
    against gm of the model's terms at 1 MHz.
    """
    body = _bias_lines(corner, setting, holds="z inn zc") + (
        f"vn inn 0 dc {levels.x:.6g} ac 0\n"
        + port_reading("z", levels.z)
        + port_reading("zc", levels.s)
        + "xo vdd 0 vref inn z zc ngm pdi pdb zn_ota\n")
    spectra = noise_runs(preamble(corner, "zn_ota noise", top=False), body, "vn",
                         {"z": "read_z", "zc": "read_zc", "difference": "read_z,read_zc"}, "noise_ota", corner.folder)
    z, zc, difference = spectra["z"], spectra["zc"], spectra["difference"]
    gain = math.sqrt(density_at(z.frequency, z.output / z.referred, F_TARGET))
    if abs(gain / abs(gm) - 1) > OTA_GAIN_TOLERANCE:
        raise NoiseError(f"the OTA noise run has a gain of {gain * 1e6:.4g} uS at 1 MHz against gm "
                         f"{abs(gm) * 1e6:.4g} uS of the AC run")
    cross = (z.output + zc.output - difference.output) / 2
    return z.frequency, Source(("z", "s"), (z.output, zc.output), cross), z.referred


def core_noise(corner, setting, levels, code):
    """Open-circuit noise voltage at X and the array's noise current at OUT, Y at AC ground."""
    loads = top_capacitance(["A", "B", "KP", "GP", "GN"])
    bits = code_bits(code)
    body = _bias_lines(corner, setting) + (
        f"vy y 0 dc {levels.z:.6g} ac 0\nix 0 x dc 0\n"
        + port_reading("out", levels.out)
        + "".join(f"vb{bit} b{bit} 0 {corner.vdd if bits[bit] else 0}\n" for bit in range(5))
        + "xc vdd 0 y x nrx out pdi pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 gp gn a b kp zn_core\n"
        "xd vdd 0 b4 b3 b2 b1 b0 pdb on4 on3 on2 on1 on0 onb4 onb3 onb2 onb1 onb0 zn_decode\n"
        + "".join(f"cj{node.lower()} {node.lower()} 0 {value:.6g}\n" for node, value in loads.items()))
    spectra = noise_runs(preamble(corner, f"zn_core noise, code {code}", top=False), body, "vy",
                         {"x": "x", "out": "read_out"}, f"noise_core_{code}", corner.folder)
    return spectra["x"].frequency, Source(("x",), (spectra["x"].output,)), Source(("out",), (spectra["out"].output,))


def output_noise(corner, setting, levels):
    """Open-circuit noise voltage at S and noise current at OUT of zn_output, with their cross density.

    S is fed from a current source with the DC input, OUT is held. The voltage at S is needed beside
    the current at OUT because the servo and follower move S, and C2 carries that into Z, where the
    loop raises it near f_p. OUT is read at OUTPUT_READING V per A, near the size of Z_S, so that
    the difference run that gives the cross density does not lose it to rounding.
    """
    body = _bias_lines(corner, setting) + (
        f"is 0 s dc {DC_INPUT:.6g} ac 0\n"
        + port_reading("out", levels.out, OUTPUT_READING)
        + "xo vdd 0 s out nfix pdi pdb vref zn_output\n")
    spectra = noise_runs(preamble(corner, "zn_output noise", top=False), body, "is",
                         {"s": "s", "out": "read_out", "difference": "s,read_out"}, "noise_output", corner.folder)
    at_s, at_out, difference = spectra["s"], spectra["out"], spectra["difference"]

    # Check that the kit resistor of the fixed reference makes noise, since its line feeds OUT
    if not np.any(vector(at_out.generators, REFERENCE_RESISTOR) > 0):
        raise NoiseError(f"{REFERENCE_RESISTOR} makes no noise at OUT")
    cross = (at_s.output + at_out.output - difference.output) / (2 * OUTPUT_READING)
    return at_s.frequency, Source(("s_series", "out"), (at_s.output, at_out.output / OUTPUT_READING ** 2), cross)


def filter_noise(corner, setting, code):
    """Noise of the whole filter in its bench at one code, referred to IN, from one .noise run."""
    head = preamble(corner, f"zapnotch noise, code {code}", nodeset=setting.nodeset)
    body = filter_circuit(corner, setting, code, f"iph 0 in dc {DC_INPUT:.6g} ac 0") + "hread_out read_out 0 vout 1\n"
    spectrum = noise_runs(head, body, "iph", {"out": "read_out"}, f"noise_filter_{code}", corner.folder)["out"]
    return spectrum.frequency, spectrum.referred


def block_noise(corner, setting, levels, terms):
    """Frequency and, for each code, each block's Source."""
    frequency, input_source = input_noise(corner, setting, levels)
    print("zn_input noise done", flush=True)
    ota_frequency, ota_source, ota_referred = ota_noise(corner, setting, levels, terms.gm)
    say("ota_input_1mhz_nv", math.sqrt(density_at(ota_frequency, ota_referred, F_TARGET)) * 1e9)
    output_frequency, output_source = output_noise(corner, setting, levels)
    print("zn_output noise done", flush=True)
    sweeps = [ota_frequency, output_frequency]
    sources = {}
    for code in CODES:
        core_frequency, conveyor, array = core_noise(corner, setting, levels, code)
        print(f"zn_core noise at code {code} done", flush=True)
        sweeps.append(core_frequency)
        sources[code] = {"input": input_source, "ota": ota_source, "conveyor": conveyor, "array": array,
                         "output": output_source}
    if any(sweep.shape != frequency.shape or not np.allclose(sweep, frequency, rtol=1e-9) for sweep in sweeps):
        raise NoiseError("the block noise runs do not share one frequency sweep")
    return frequency, sources


# Combination through the model

def _density(label, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise NoiseError(f"{label}: a density needs one dimension and two points, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{label}: density is nan or inf")
    if np.any(values < 0):
        raise NoiseError(f"{label}: density is negative")
    return values


def unit_transfer(frequency, terms, code, node):
    """Current into the next stage for a unit source of the model: z, s, s_series, x or out."""
    if node not in ("z", "s", "s_series", "x", "out"):
        raise NoiseError(f"no model node {node!r} for a noise source")
    return behavioural.solve(frequency, terms, code, {node: 1.0})[1]


def contributions(sources, transfers):
    """Each source's density at OUT, from the transfers of unit sources at the model's nodes.

    A source at one node gives |H|^2 S. One at two nodes gives |Ha|^2 Sa + |Hb|^2 Sb + 2 C Re(Ha Hb*),
    with C the real part of their cross density.
    """
    parts = {}
    for label, source in sources.items():
        missing = [node for node in source.nodes if node not in transfers]
        if missing:
            raise NoiseError(f"{label}: no transfer from {', '.join(missing)}")
        gains = []
        for node, values in zip(source.nodes, source.densities):
            gain = np.asarray(transfers[node], dtype=complex)
            if gain.shape != values.shape or not np.all(np.isfinite(gain)):
                raise NoiseError(f"{label}: transfer from {node} of shape {gain.shape} against density of "
                                 f"{values.shape}, or not finite")
            gains.append(gain)
        part = sum(np.abs(gain) ** 2 * values for gain, values in zip(gains, source.densities))
        if source.cross is not None:
            part = part + 2 * source.cross * (gains[0] * np.conj(gains[1])).real
        # A fully correlated pair can leave rounding below zero, which the cross density's bound keeps tiny
        parts[label] = np.clip(part, 0, None)
    return parts


def referred(density, gain):
    """A density at OUT referred to IN through the transfer K."""
    density = _density("density", density)
    gain = np.abs(np.asarray(gain, dtype=complex))
    if gain.shape != density.shape or not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise NoiseError("the transfer to refer through is zero, not finite or of another length")
    return density / gain ** 2


def _log_interpolate(frequency, density, at):
    """Density at the frequencies at, in log-log between points (in log f alone where one is zero)."""
    frequency = measure._frequency(frequency)
    density = _density("density", density)
    if density.shape != frequency.shape:
        raise NoiseError(f"{density.size} densities for {frequency.size} frequencies")
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise NoiseError(f"{at.min():.4g} to {at.max():.4g} Hz is outside the sweep of "
                         f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    log_at, log_frequency = np.log(at), np.log(frequency)
    if np.all(density > 0):
        return np.exp(np.interp(log_at, log_frequency, np.log(density)))
    return np.interp(log_at, log_frequency, density)


def density_at(frequency, density, at):
    return float(_log_interpolate(frequency, density, [at])[0])


def integrated_rms(frequency, density, band=BAND, points=INTEGRATION_POINTS):
    """Root of the density's integral over band, trapezoid in f on a log grid of points."""
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"band {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, points)
    return math.sqrt(float(np.trapezoid(_log_interpolate(frequency, density, grid), grid)))


def shares(frequency, parts, band=BAND):
    """Each part's share of the integral of their sum over band, in %."""
    powers = {label: integrated_rms(frequency, values, band) ** 2 for label, values in parts.items()}
    total = sum(powers.values())
    if not total > 0:
        raise NoiseError("the parts integrate to nothing")
    return {label: 100 * power / total for label, power in powers.items()}


@dataclass
class Estimate:
    """Densities at OUT, and referred to IN, at one code."""

    code: int
    parts: dict
    total: np.ndarray
    referred_parts: dict = None
    referred_total: np.ndarray = None
    filter_referred: np.ndarray = None


def combine(frequency, terms, sources):
    """Estimates at each code from the blocks' sources, through the model's transfers."""
    estimates = {}
    for code, at_code in sources.items():
        nodes = {node for source in at_code.values() for node in source.nodes}
        transfers = {node: unit_transfer(frequency, terms, code, node) for node in sorted(nodes)}
        parts = contributions(at_code, transfers)
        estimate = Estimate(code, parts, sum(parts.values()))
        if code in REFERRED_CODES:
            _, gain = behavioural.respond(frequency, terms, code)
            estimate.referred_parts = {label: referred(values, gain) for label, values in parts.items()}
            estimate.referred_total = referred(estimate.total, gain)
        estimates[code] = estimate
    return estimates


# Bench

def write_table(path, frequency, estimates):
    """Density table in A^2/Hz: each block's part at OUT, the total, the total referred to IN, and the
    whole filter's .noise referred to IN."""
    columns = {"frequency_hz": frequency}
    for code, estimate in estimates.items():
        for label, values in estimate.parts.items():
            columns[f"code{code}_{label}_a2_per_hz"] = values
        columns[f"code{code}_total_a2_per_hz"] = estimate.total
        if estimate.referred_total is not None:
            columns[f"code{code}_input_referred_a2_per_hz"] = estimate.referred_total
        if estimate.filter_referred is not None:
            columns[f"code{code}_filter_input_referred_a2_per_hz"] = estimate.filter_referred
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in zip(*columns.values()):
            writer.writerow(f"{value:.6e}" for value in row)


def read_table(path, column):
    """Frequency and one column of a density table that write_table wrote."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such density table")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][:1] != ["frequency_hz"] or column not in rows[0]:
        raise NoiseError(f"{path}: no frequency and {column} columns with data")
    index = rows[0].index(column)
    try:
        data = np.array([[float(row[0]), float(row[index])] for row in rows[1:]])
    except (ValueError, IndexError):
        raise NoiseError(f"{path}: a row that is not numbers") from None
    return measure._frequency(data[:, 0]), _density(column, data[:, 1])


def spot_name(frequency):
    """100khz, 1mhz, 4mhz"""
    if frequency >= 1e6:
        return f"{frequency / 1e6:g}mhz"
    return f"{frequency / 1e3:g}khz"


def estimate(corner):
    """Bias as the filter benches set it, block noise at the filter's levels, combined through the model."""
    setting = sample_bias(corner, F_TARGET, Q_TARGET, name="bias")
    levels = Levels.from_nodeset(setting.nodeset)
    terms = model_terms(corner, setting, levels, F_TARGET, mim_capacitance(corner))
    print("model terms done", flush=True)
    frequency, sources = block_noise(corner, setting, levels, terms)
    estimates = combine(frequency, terms, sources)

    # Check the estimate against the whole filter's own .noise at the same bias
    for code in REFERRED_CODES:
        filter_frequency, estimates[code].filter_referred = filter_noise(corner, setting, code)
        if filter_frequency.shape != frequency.shape or not np.allclose(filter_frequency, frequency, rtol=1e-9):
            raise NoiseError("the whole-filter noise run has a sweep of its own")
        print(f"whole-filter noise at code {code} done", flush=True)
    write_table(corner.folder / TABLE, frequency, estimates)

    # Figures: densities in pA/sqrt(Hz), the integral in nA rms
    say("fp_mhz", setting.fp / 1e6)
    for code in REFERRED_CODES:
        found = estimates[code]
        for spot in SPOTS:
            say(f"code{code}_density_{spot_name(spot)}_pa", math.sqrt(density_at(frequency, found.referred_total, spot)) * 1e12)
        say(f"code{code}_rms_na", integrated_rms(frequency, found.referred_total) * 1e9)
        for label, share in shares(frequency, found.referred_parts).items():
            say(f"code{code}_share_{label}_pct", share)
        for spot in SPOTS:
            say(f"code{code}_filter_density_{spot_name(spot)}_pa",
                math.sqrt(density_at(frequency, found.filter_referred, spot)) * 1e12)
        say(f"code{code}_filter_rms_na", integrated_rms(frequency, found.filter_referred) * 1e9)
    for spot in SPOTS:
        say(f"code8_output_density_{spot_name(spot)}_pa", math.sqrt(density_at(frequency, estimates[8].total, spot)) * 1e12)


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        corner = Corner.from_environment()
        print(f"bench noise at {corner.name}", flush=True)
        estimate(corner)
    except (BenchError, measure.MeasureError, spice.SimulationError, behavioural.ModelError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
