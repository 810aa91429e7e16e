"""Saturation margin of every block"""

import argparse
import re
import sys

from . import measure, spice
from .blocks import Characterisation
from .deck import DC_INPUT, BenchError, Corner, filter_circuit, preamble
from .filterbench import set_bias

BLOCKS = {"xbias": "zn_bias", "xin": "zn_input", "xota": "zn_ota", "xcore": "zn_core", "xout": "zn_output"}
SWITCH_OVERDRIVE = 1.0
LEAST_CURRENT = 50e-9
SETTINGS = [("low", 0.39e6), ("mid", 1e6), ("high", 1.64e6)]
QUANTITIES = ("vds", "vdss", "vsat", "vgt", "ids")

# Devices that run in triode by design: the OTA's cascode-bias resistor, the lower devices of the stacked
# quarter and half copies of zn_input and zn_output (the top device of each stack carries the margin),
# and switches whose overdrive falls just under SWITCH_OVERDRIVE at 3.0 V or at a large pin current
# (zn_output's follower switch, zn_bias's pin switches and its start-up pull-down)
TRIODE = (
    "n.xdut.xota.xmbnt.",
    "n.xdut.xbias.xmgsw.", "n.xdut.xbias.xmrsw.", "n.xdut.xbias.xmss.",
    "n.xdut.xin.xmn1b.", "n.xdut.xin.xmn1c.", "n.xdut.xin.xmn1d.", "n.xdut.xin.xmpbb.",
    "n.xdut.xout.xmn1b.",
    "n.xdut.xout.xmfsw.",
)


def read_show(text):
    """Device quantities from the PSP tables of an ngspice 'show' listing.

    Returns {device: {quantity: value}}. Every device of a PSP table must carry every quantity of QUANTITIES,
    and every value must be a number.
    """
    devices = {}
    lines = text.splitlines()
    found_table = False
    for number, line in enumerate(lines):
        if "PSP103VA" not in line:
            continue
        found_table = True
        header = lines[number + 1].split() if number + 1 < len(lines) else []
        if len(header) < 2 or header[0] != "device":
            raise measure.MeasureError(f"line {number + 2}: no device row after a PSP table heading")
        names = header[1:]
        repeated = sorted(set(names) & set(devices)) or sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise measure.MeasureError(f"device names listed twice, perhaps cut short: {', '.join(repeated)}")
        table = {name: {} for name in names}
        for row in lines[number + 2:]:
            fields = row.split()
            if not fields:
                break
            if fields[0] not in QUANTITIES:
                continue
            if len(fields) != len(names) + 1:
                raise measure.MeasureError(f"{fields[0]}: {len(fields) - 1} values for {len(names)} devices")
            for name, field in zip(names, fields[1:]):
                if not measure.NUMBER.fullmatch(field):
                    raise measure.MeasureError(f"{name}: {fields[0]} is not a number ({field!r})")
                table[name][fields[0]] = float(field)
        for name, values in table.items():
            missing = [quantity for quantity in QUANTITIES if quantity not in values]
            if missing:
                raise measure.MeasureError(f"{name}: no {', '.join(missing)} in the listing")
        devices.update(table)
    if not found_table:
        raise measure.MeasureError("no PSP device table in the listing")
    return devices


def block_of(device):
    """The block that a flattened device name belongs to, or None outside the IP."""
    match = re.match(r"n\.xdut\.(x[a-z0-9]+)\.", device)
    return BLOCKS.get(match.group(1)) if match else None


def least_margins(devices):
    """Least vds - vdsat of each block over the devices that are meant to run saturated.

    Devices with more than SWITCH_OVERDRIVE of gate overdrive are switches, and devices carrying less than
    LEAST_CURRENT are off; both are left out. Returns {block: (margin, device)}.
    """
    least = {}
    for device, values in devices.items():
        block = block_of(device)
        if block is None or values["vgt"] > SWITCH_OVERDRIVE or abs(values["ids"]) < LEAST_CURRENT:
            continue
        if device.startswith(TRIODE):
            continue
        margin = values["vds"] - values["vdss"]
        if block not in least or margin < least[block][0]:
            least[block] = (margin, device)
    missing = sorted(set(BLOCKS.values()) - set(least))
    if missing:
        raise measure.MeasureError(f"no saturated device found in {', '.join(missing)}")
    return least


def margins(corner, setting, name):
    """Run the operating point of the woken filter at a setting and list its devices."""
    deck = preamble(corner, f"zapnotch operating point {name}", nodeset=setting.nodeset) + filter_circuit(
        corner, setting, 8, f"iph 0 in dc {DC_INPUT:.6g}") + (
        f".control\nset width=400\nop\nshow all : {' '.join(QUANTITIES)}\n.endc\n.end\n")
    log = spice.run(deck, name, corner.folder)
    return least_margins(read_show(log.read_text(errors="replace")))


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        corner = Corner.from_environment()
        print(f"bench margin at {corner.name}", flush=True)
        blocks = Characterisation.run(corner)
        worst = {}
        for label, target in SETTINGS:
            setting = set_bias(corner, target, 2.0, name=f"margin_{label}", blocks=blocks)
            for block, (margin, device) in margins(corner, setting, f"margin_{label}_show").items():
                print(f"{label} {block}: {margin * 1e3:.0f} mV at {device}", flush=True)
                if block not in worst or margin < worst[block]:
                    worst[block] = margin
                if label == "mid":
                    print(f"{block.removeprefix('zn_')}_mid_mv = {margin * 1e3:.4g}", flush=True)
        for block, margin in sorted(worst.items()):
            print(f"{block.removeprefix('zn_')}_mv = {margin * 1e3:.4g}", flush=True)
    except (BenchError, measure.MeasureError, spice.SimulationError) as error:
        print(f"bench margin failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
