"""Deck pieces of the filter benches: the run's corner, bias settings, sources and the filter in its bench."""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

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
    bias_vdd: float = None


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


def bias_mirror(name, pin, current, supply="vdd"):
    """A kit PMOS mirror on a supply node that sources the bias current into a pin."""
    return (f"i{name} p{name} 0 {current:.6g}\n"
            f"xd{name} p{name} p{name} {supply} {supply} sg13_hv_pmos w=8u l=2u ng=2\n"
            f"xo{name} {pin}_m p{name} {supply} {supply} sg13_hv_pmos w=8u l=2u ng=2\n"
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

    code and pd are a constant or a list of (time, level) steps. A setting with a bias_vdd has its bias
    mirrors on a rail of their own at that voltage, so that the pin currents stay as set while VDD moves.
    """
    supply = "vdd" if setting.bias_vdd is None else "vbias"
    text = [f"vdd vdd 0 {corner.vdd}", "vsup vdd vddip 0",
            bias_mirror("bgm", "ibgm", setting.ibgm, supply), bias_mirror("brx", "ibrx", setting.ibrx, supply),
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
    if setting.bias_vdd is not None:
        text.append(f"vbias vbias 0 {setting.bias_vdd}")
    return "\n".join(text) + "\n"
