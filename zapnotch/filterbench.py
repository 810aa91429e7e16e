"""Whole-filter testbench decks and the bias setting that every filter bench starts with."""

import fcntl
import hashlib
import json
import os
from pathlib import Path

from . import measure, spice
from .blocks import Characterisation
from .deck import DC_INPUT, ROOT, SETTLED, TOP, WAKE, WAKE_STEPS, BenchError, Setting, filter_circuit, preamble

# Bias correction passes
CORRECTION_PASSES = 2
SWEEP_POINTS_PER_DECADE = 200
FP_TOLERANCE = 1e-3
FP_REACHED = 1e-2

# Bias settings shared by the benches of one corner
BIAS_STORE = ROOT / "build" / "bias"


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

    def deck(nodeset):
        return preamble(corner, f"zapnotch AC, code {code}", nodeset=nodeset) + filter_circuit(
            corner, setting, code, f"iph 0 in dc {DC_INPUT:.6g} ac 1") + (
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"{sweep}\nlet vx = v(xdut.x)\nlet k = i(vout)\nwrdata {name}.txt vx k\n.endc\n.end\n")

    # The nodeset of a wake-up at another code can leave the DC solution without a start, so the
    # filter is woken once at this deck's own code and the deck run again
    try:
        spice.run(deck(setting.nodeset), name, corner.folder)
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"{name}: no DC solution from the nodeset, woken again at code {code}", flush=True)
        spice.run(deck(operating_point(corner, setting, code, f"{name}_op")), name, corner.folder)
    data = measure.read_wrdata(corner.folder / f"{name}.txt", ["vx", "k"])
    return data["scale"], data["vx"], data["k"]


def bias_key(corner, fp, q, code, reach):
    """A digest of all that a bias setting depends on: models, netlists, bench code and target.

    The title lines of the header and netlist name the bench and the seed line only matters with a
    statistical section, so they are left out; benches of one corner then share a key.
    """
    header = [line for line in corner.header.read_text().splitlines()[1:]
              if not line.lower().startswith(".option seed")]
    netlist = [line for line in corner.netlist.read_text().splitlines() if not line.startswith("*")]
    digest = hashlib.sha256()
    for part in ("\n".join(header), "\n".join(netlist), TOP.read_text(), repr((fp, q, code, reach))):
        digest.update(part.encode() + b"\0")
    for source in sorted(Path(__file__).parent.glob("*.py")):
        digest.update(source.read_bytes() + b"\0")
    return digest.hexdigest()[:32]


def set_bias(corner, fp, q, code=8, name="tune", blocks=None, reach=FP_REACHED):
    """The bias for f_p and Q, found once for a corner and netlist and then shared by its benches.

    A deterministic search gives every bench of a corner the same currents, so the first bench to need
    them runs the search under a lock and stores the result with its nodeset; the others wait and read
    it. A mismatch-sample deck is never shared.
    """
    if corner.is_sample:
        return search_bias(corner, fp, q, code, name, blocks, reach)
    BIAS_STORE.mkdir(parents=True, exist_ok=True)
    key = bias_key(corner, fp, q, code, reach)
    stored = BIAS_STORE / f"{key}.json"
    with open(BIAS_STORE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.is_file():
            return read_bias(stored, corner, name)
        setting = search_bias(corner, fp, q, code, name, blocks, reach)
        record = {"ibgm": setting.ibgm, "ibrx": setting.ibrx, "fp": setting.fp, "q": setting.q,
                  "history": setting.history, "nodeset": setting.nodeset.read_text(), "folder": str(corner.folder)}
        partial = stored.with_suffix(f".{os.getpid()}.part")
        partial.write_text(json.dumps(record))
        partial.replace(stored)
        return setting


def read_bias(stored, corner, name):
    """A stored bias setting, with its nodeset written into this bench's folder."""
    try:
        record = json.loads(stored.read_text())
        setting = Setting(float(record["ibgm"]), float(record["ibrx"]), float(record["fp"]), float(record["q"]),
                          [tuple(entry) for entry in record["history"]])
        nodeset = str(record["nodeset"])
        origin = str(record["folder"])
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{stored}: unreadable bias record ({error})") from None
    if not nodeset.strip():
        raise BenchError(f"{stored}: bias record without a nodeset")
    setting.nodeset = corner.folder / f"{name}_op.nodeset"
    setting.nodeset.write_text(nodeset)
    print(f"{name}: bias found by the run in {origin}: IBGM {setting.ibgm * 1e6:.4g} uA, "
          f"IBRX {setting.ibrx * 1e6:.4g} uA, f_p {setting.fp / 1e6:.5g} MHz, Q {setting.q:.4g}", flush=True)
    return setting


def search_bias(corner, fp, q, code=8, name="tune", blocks=None, reach=FP_REACHED):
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
