"""Figures of the zn_core step and start-up decks."""

import argparse
import os
import sys
from pathlib import Path

from . import measure

LOOP_CODES = (8, 16, 31)
LOOP_STEP = 200e-9
LOOP_FINAL = 100e-9
STARTUP_WINDOW = (125e-6, 135e-6)
WAKE_WINDOW = (180e-6, 190e-6)
STARTUP_FLOOR = 1e-6


def loop(folder):
    """Overshoot of GP and GN at each code, and the worst of each loop."""
    figures = {}
    for code in LOOP_CODES:
        data = measure.read_wrdata(Path(folder) / f"loop{code}.txt", [f"gp{code}", f"gn{code}"])
        for side in ("p", "n"):
            figures[f"{side}{code}_pct"] = measure.overshoot_pct(
                data["scale"], data[f"g{side}{code}"], LOOP_STEP, LOOP_FINAL)
    for side in ("p", "n"):
        _, figures[f"{side}_worst_pct"] = measure.largest(
            {name: value for name, value in figures.items() if name.startswith(side)})
    return figures


def startup(folder):
    """Core supply current after the supply ramp, after a later wake-up, and their ratio."""
    data = measure.read_wrdata(Path(folder) / "startup.txt", ["icore"])
    t, current = data["scale"], data["icore"]
    return {"startup_ua": measure.window_mean(t, current, STARTUP_WINDOW) * 1e6,
            "wake_ua": measure.window_mean(t, current, WAKE_WINDOW) * 1e6,
            "ratio": measure.window_ratio(t, current, STARTUP_WINDOW, WAKE_WINDOW, STARTUP_FLOOR)}


FIGURES = {"loop": loop, "startup": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", choices=sorted(FIGURES))
    deck = parser.parse_args(argv).deck
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is unset", file=sys.stderr)
        return 1
    try:
        figures = FIGURES[deck](folder)
    except measure.MeasureError as error:
        print(f"{deck} figures failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
