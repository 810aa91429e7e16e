"""Figures that plain decks leave in their run folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure


def step(folder, vector, t_step, final_window):
    data = measure.read_wrdata(Path(folder) / "step.txt", [vector])
    return measure.overshoot_pct(data["scale"], data[vector], t_step, final_window)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["overshoot_pct", "compliance"])
    parser.add_argument("--vector", default="iout")
    parser.add_argument("--step", type=float, help="time of the step, s")
    parser.add_argument("--final", type=float, help="final window, s")
    parser.add_argument("--window", type=float, nargs=2, action="append", metavar=("START", "STOP"),
                        help="a sweep window of the compliance record, s")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is unset", file=sys.stderr)
        return 1

    # Compliance
    if args.figure == "compliance":
        try:
            figures = compliance(folder, args.window)
        except measure.MeasureError as error:
            print(f"compliance failed: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0

    # Overshoot
    if args.step is None or args.final is None:
        parser.error("overshoot_pct needs --step and --final")
    try:
        value = step(folder, args.vector, args.step, args.final)
    except measure.MeasureError as error:
        print(f"overshoot failed: {error}", file=sys.stderr)
        return 1
    print(f"overshoot_pct = {value:.6g}")
    return 0


def compliance(folder, windows):
    """OUT compliance from sweeps of the OUT voltage, each a (start, stop) window of the record in seconds.

    Returns the diode's level and current of the first sweep, and the narrowest window over all sweeps.
    """
    if not windows:
        raise measure.MeasureError("no sweep window given")
    data = measure.read_wrdata(Path(folder) / "compliance.txt", ["vsweep", "iout", "iload"])
    results = []
    for start, stop in windows:
        inside = (data["scale"] >= start) & (data["scale"] <= stop)
        if np.count_nonzero(inside) < 3:
            raise measure.MeasureError(f"fewer than three points in the sweep window {start:g} to {stop:g} s")
        results.append(measure.compliance_window(data["vsweep"][inside], data["iout"][inside], data["iload"][inside]))
    return {"v_diode": results[0][0], "i_diode_ua": results[0][1] * 1e6,
            "out_low_v": max(result[2] for result in results), "out_high_v": min(result[3] for result in results)}


if __name__ == "__main__":
    sys.exit(main())
