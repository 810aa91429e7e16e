"""Whole-filter testbench decks and the bias setting that every filter bench starts with."""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, spice

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "zapnotch.spice"

# Bench sources
PHOTODIODE_PF = 5.0
PHOTODIODE_MOHM = 100.0
DC_INPUT = 2e-6
EDGE = 5e-9
WAKE = 1e-6
SETTLED = 11e-6
WAKE_STEPS = (5e-9, 2e-9, 1e-9)

# Kit sections that make a mismatch sample: .lib FILE SECTION_mismatch (or _stat)
MISMATCH_SECTION = re.compile(r"(?im)^\.lib\s+(\S+)\s+(\S+)_mismatch(?=\s*$)")
STATISTICAL_SECTION = re.compile(r"(?im)^\.lib\s+\S+\s+\S+_(?:mismatch|stat)\s*$")

# Bias search: DC sweep of a pin current (start, stop, step)
CHARACTERISED_CURRENTS = [0.1e-6, 40e-6, 0.1e-6]
CORRECTION_PASSES = 2
SWEEP_POINTS_PER_DECADE = 200
FP_TOLERANCE = 1e-3
FP_REACHED = 1e-2
RX_RISE = 5e-3


class BenchError(RuntimeError):
    """A bench that could not produce its figure."""


@dataclass
class Corner:
    """What signoff tells a command bench about the run."""

    header: Path
    netlist: Path
    folder: Path
    vdd: float
    name: str

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist, TOP):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        return cls(header, netlist, Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                   os.environ.get("SIGNOFF_CORNER", "unnamed"))

    @property
    def is_sample(self):
        """True when the header loads a statistical section of the kit (a mismatch sample)."""
        return bool(STATISTICAL_SECTION.search(self.header.read_text()))

    def nominal(self):
        """The same corner with the plain kit sections in place of the _mismatch ones, or None.

        None means that the header loads a statistical section with no plain counterpart in its
        library file, so that no nominal deck can be written.
        """
        text = self.header.read_text()
        for library, section in MISMATCH_SECTION.findall(text):
            library = Path(library)
            if not library.is_file() or not re.search(rf"(?im)^\.lib\s+{re.escape(section)}\s*$",
                                                      library.read_text(errors="replace")):
                return None
        plain = MISMATCH_SECTION.sub(lambda match: match.group(0)[:-len("_mismatch")], text)
        if STATISTICAL_SECTION.search(plain):
            return None
        folder = self.folder / "nominal"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(plain)
        return Corner(header, self.netlist, folder, self.vdd, f"{self.name} nominal")


@dataclass
class Setting:
    """Bias currents at the pins and what they gave."""

    ibgm: float
    ibrx: float
    fp: float = math.nan
    q: float = math.nan
    history: list = field(default_factory=list)
    nodeset: Path = None


# Deck text

def preamble(corner, title, top=True, nodeset=None):
    """Title, models, cells and options.

    Every deck gets a shunt on every node and a small gmin, without which ngspice finds no DC solution for the
    blocks with zn_bias or the whole filter. An AC deck of the filter starts its DC solution from a nodeset that a
    wake-up transient left, and takes a larger shunt.
    """
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    options = f".options method=gear reltol=1e-4 rshunt={1e11 if nodeset else 1e12:g} abstol=1e-12 gmin=1e-11"
    if top:
        lines.append(f".include {TOP}")
    lines.append(options)
    if nodeset:
        lines.append(f".include {nodeset}")
    return "\n".join(lines) + "\n"


def inverter(name, output, driven, vdd_node="vdd"):
    """A 3.3 V CMOS inverter of kit devices, as the bench's logic driver."""
    return (f"xp{name} {output} {driven} {vdd_node} {vdd_node} sg13_hv_pmos w=2u l=0.45u\n"
            f"xn{name} {output} {driven} 0 0 sg13_hv_nmos w=1u l=0.45u\n")


def bias_mirror(name, pin, current):
    """A kit PMOS mirror on VDD that sources the bias current into a pin."""
    return (f"i{name} p{name} 0 {current:.6g}\n"
            f"xd{name} p{name} p{name} vdd vdd sg13_hv_pmos w=8u l=2u ng=2\n"
            f"xo{name} {pin}_m p{name} vdd vdd sg13_hv_pmos w=8u l=2u ng=2\n"
            f"vx{name} {pin}_m {pin} 0\n")


def code_bits(code):
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]


def logic_source(name, levels, vdd):
    """The inverter input for a digital pin: a constant, or a PWL of (time, level) with real edges."""
    if isinstance(levels, (int, bool)):
        return f"v{name} {name}_n 0 {0 if levels else vdd}\n"
    points = []
    for time, level in levels:
        value = 0 if level else vdd
        if points:
            points.append(f"{time:.9g} {points[-1].split()[1]}")
            time += EDGE
        points.append(f"{time:.9g} {value}")
    return f"v{name} {name}_n 0 pwl({' '.join(points)})\n"


def filter_circuit(corner, setting, code, input_source, pd=0):
    """The whole filter in its bench: photodiode, bias mirrors, PD and code through inverters, next-stage load.

    code and pd are a constant or a list of (time, level) steps.
    """
    text = [f"vdd vdd 0 {corner.vdd}", "vsup vdd vddip 0",
            bias_mirror("bgm", "ibgm", setting.ibgm), bias_mirror("brx", "ibrx", setting.ibrx),
            input_source,
            f"cpd in 0 {PHOTODIODE_PF}p", f"rpd in 0 {PHOTODIODE_MOHM}meg",
            logic_source("pd", pd, corner.vdd), inverter("pd", "pd", "pd_n")]
    if isinstance(code, int):
        for bit, level in enumerate(code_bits(code)):
            text += [logic_source(f"b{bit}", level, corner.vdd), inverter(f"b{bit}", f"b{bit}", f"b{bit}_n")]
    else:
        for bit in range(5):
            steps = [(time, code_bits(value)[bit]) for time, value in code]
            text += [logic_source(f"b{bit}", steps, corner.vdd), inverter(f"b{bit}", f"b{bit}", f"b{bit}_n")]
    text += ["vout out outl 0", "xload outl outl 0 0 sg13_hv_nmos w=10u l=2u",
             "xdut vddip 0 in out ibgm ibrx pd b4 b3 b2 b1 b0 zapnotch"]
    return "\n".join(text) + "\n"


# Block characterisation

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
        return Setting(_interpolate(omega * self.capacitance * q, self.gm_currents, self.gm),
                       _interpolate(q / (omega * self.capacitance), self.rx_currents[:falling], self.rx[:falling]))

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


# Whole-filter AC

def operating_point(corner, setting, code, name):
    """Wake the filter in a transient and keep its node voltages as a nodeset for the AC decks.

    ngspice stops some wake-ups (mismatch samples) with "timestep too small" just after PD falls,
    and the same deck passes with a finer print step, so a failed wake-up is run again at the
    steps of WAKE_STEPS in turn.
    """
    for attempt, step in enumerate(WAKE_STEPS):
        deck = preamble(corner, f"zapnotch wake-up for the DC solution, code {code}") + filter_circuit(
            corner, setting, code, f"iph 0 in dc {DC_INPUT:.6g}", [(0.0, 1), (WAKE, 0)]) + (
            f".control\ntran {step:.6g} {WAKE + SETTLED:.6g}\nwrnodev {name}.ic\n.endc\n.end\n")
        try:
            spice.run(deck, name, corner.folder)
            break
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(WAKE_STEPS) - 1:
                raise
            print(f"{name}: wake-up stopped at a {step * 1e9:g} ns step, run again at "
                  f"{WAKE_STEPS[attempt + 1] * 1e9:g} ns", flush=True)
    written = (corner.folder / f"{name}.ic").read_text().splitlines()
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in written if line.startswith(".ic ")]
    if len(lines) < 20:
        raise BenchError(f"{name}.ic holds {len(lines)} node voltages")
    path = corner.folder / f"{name}.nodeset"
    path.write_text("\n".join(lines) + "\n")
    return path


def ac_response(corner, setting, code, start, stop, name, points=SWEEP_POINTS_PER_DECADE, linear=None):
    """V(X) and the transfer K = I(OUT)/I(IN) over a sweep; linear is the point count of a linear sweep."""
    if setting.nodeset is None:
        raise BenchError("an AC deck needs the nodeset of a wake-up transient")
    sweep = f"ac lin {linear} {start:.9g} {stop:.9g}" if linear else f"ac dec {points} {start:.9g} {stop:.9g}"
    deck = preamble(corner, f"zapnotch AC, code {code}", nodeset=setting.nodeset) + filter_circuit(
        corner, setting, code, f"iph 0 in dc {DC_INPUT:.6g} ac 1") + (
        ".control\nset wr_singlescale\nset wr_vecnames\n"
        f"{sweep}\nlet vx = v(xdut.x)\nlet k = i(vout)\nwrdata {name}.txt vx k\n.endc\n.end\n")
    spice.run(deck, name, corner.folder)
    data = measure.read_wrdata(corner.folder / f"{name}.txt", ["vx", "k"])
    return data["scale"], data["vx"], data["k"]


def set_bias(corner, fp, q, code=8, name="tune", blocks=None, reach=FP_REACHED):
    """Aim from block characterisation, then correct f_p by scaling both currents together.

    blocks is a characterisation of this run to reuse. Returns the Setting with the f_p and Q of the last pass.
    A last f_p further than reach (relative) from fp raises BenchError; reach None takes whatever was reached.
    """
    blocks = blocks or Characterisation.run(corner)
    setting = blocks.aim(fp, q)
    setting.nodeset = operating_point(corner, setting, code, f"{name}_op")
    for step in range(CORRECTION_PASSES + 1):
        # A corrected bias can leave the first nodeset too far off for a DC solution, so the filter
        # is woken again at the new bias once
        try:
            freq, vx, _ = ac_response(corner, setting, code, fp / 8, fp * 8, f"{name}_{step}")
        except spice.SimulationError as error:
            if step == 0 or "Timestep too small" not in str(error):
                raise
            print(f"{name} pass {step}: no DC solution from the first nodeset, woken again at this bias", flush=True)
            setting.nodeset = operating_point(corner, setting, code, f"{name}_op{step}")
            freq, vx, _ = ac_response(corner, setting, code, fp / 8, fp * 8, f"{name}_{step}")
        setting.fp, setting.q = measure.pole_frequency_and_q(freq, vx)
        setting.history.append((setting.ibgm, setting.ibrx, setting.fp, setting.q))
        print(f"{name} pass {step}: IBGM {setting.ibgm * 1e6:.4g} uA, IBRX {setting.ibrx * 1e6:.4g} uA, "
              f"f_p {setting.fp / 1e6:.5g} MHz, Q {setting.q:.4g}", flush=True)
        if step == CORRECTION_PASSES or abs(setting.fp / fp - 1) < FP_TOLERANCE:
            break
        scale = (fp / setting.fp) ** (1 / blocks.frequency_exponent(setting))
        setting = Setting(setting.ibgm * scale, setting.ibrx * scale, history=setting.history, nodeset=setting.nodeset)
    if reach is not None and abs(setting.fp / fp - 1) > reach:
        raise BenchError(f"f_p ended at {setting.fp / 1e6:.4g} MHz against {fp / 1e6:.4g} MHz after "
                         f"{CORRECTION_PASSES} corrections")
    return setting


def sample_bias(corner, fp, q, code=8, name="tune"):
    """The bias for a bench run: its own setting, or for a mismatch sample that of the nominal run.

    A sample takes the pin currents that the nominal run at its corner reaches (characterisation
    and AC correction on the nominal deck), because a die is not trimmed before the binding rows.
    A sample whose header has no nominal counterpart aims from its own block characterisation
    with no AC correction. Either way the sample's own f_p and Q at that bias are measured and
    returned.
    """
    if not corner.is_sample:
        return set_bias(corner, fp, q, code, name)
    nominal = corner.nominal()
    if nominal is not None:
        reached = set_bias(nominal, fp, q, code, name)
        print(f"{name}: sample takes the nominal bias, IBGM {reached.ibgm * 1e6:.4g} uA, "
              f"IBRX {reached.ibrx * 1e6:.4g} uA", flush=True)
        setting = Setting(reached.ibgm, reached.ibrx)
    else:
        setting = Characterisation.run(corner).aim(fp, q)
        print(f"{name}: no nominal deck for this sample, aimed from its block characterisation alone, "
              f"IBGM {setting.ibgm * 1e6:.4g} uA, IBRX {setting.ibrx * 1e6:.4g} uA", flush=True)
    setting.nodeset = operating_point(corner, setting, code, f"{name}_sample_op")
    freq, vx, _ = ac_response(corner, setting, code, fp / 8, fp * 8, f"{name}_sample")
    setting.fp, setting.q = measure.pole_frequency_and_q(freq, vx)
    print(f"{name}: sample f_p {setting.fp / 1e6:.5g} MHz, Q {setting.q:.4g}", flush=True)
    return setting
