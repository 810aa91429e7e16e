"""Figures that plain decks leave in their run folder."""

import argparse
import os
import sys
from pathlib import Path

from . import measure


def step(folder, vector, t_step, final_window):
    data = measure.read_wrdata(Path(folder) / "step.txt", [vector])
    return measure.overshoot_pct(data["scale"], data[vector], t_step, final_window)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["overshoot_pct"])
    parser.add_argument("--vector", default="iout")
    parser.add_argument("--step", type=float, required=True, help="time of the step, s")
    parser.add_argument("--final", type=float, required=True, help="final window, s")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is unset", file=sys.stderr)
        return 1
    try:
        value = step(folder, args.vector, args.step, args.final)
    except measure.MeasureError as error:
        print(f"overshoot failed: {error}", file=sys.stderr)
        return 1
    print(f"overshoot_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
