"""Plots for the datasheet, from the files that the benches leave in their run folders."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

from . import measure  # noqa: E402
from .noise import read_table  # noqa: E402


def run_output(folder, target, source):
    """Output current of the whole-filter transient: wake, then codes 0, 8 and 16."""
    data = measure.read_wrdata(Path(folder) / "run.txt", ["iout", "vout"])
    figure, axes = plt.subplots(figsize=(7, 3), dpi=100)
    axes.plot(data["scale"] * 1e6, data["iout"] * 1e6, linewidth=0.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("I(OUT) (uA)")
    axes.set_title(f"zapnotch, 1 uApk tone on 2 uA, codes 0, 8, 16 ({Path(folder).name}, {source})")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    _save(figure, target)


def responses(folder, target, source):
    """Direct, notch and all-pass responses of the transistors, with the model's over them."""
    folder = Path(folder)
    sweeps = {code: measure.read_wrdata(folder / name, ["vx", "k"]) for code, name in
              ((0, "model_direct_sweep.txt"), (8, "model_notch_coarse.txt"), (16, "model_allpass.txt"))}
    table = np.loadtxt(folder / "model_response.txt")
    if table.ndim != 2 or table.shape[1] != 4:
        raise measure.MeasureError(f"{folder / 'model_response.txt'}: expected four columns")
    figure, axes = plt.subplots(figsize=(7, 3.4), dpi=100)
    for column, (code, label) in enumerate(((0, "direct, code 0"), (8, "notch, code 8"), (16, "all-pass, code 16")),
                                           start=1):
        data = sweeps[code]
        axes.semilogx(data["scale"], 20 * np.log10(np.abs(data["k"])), linewidth=1.2, label=label)
        axes.semilogx(table[:, 0], 20 * np.log10(table[:, column]), linestyle="--", linewidth=0.7, color="k",
                      label="model" if code == 16 else None)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|I(OUT) / I(IN)| (dB)")
    axes.set_ylim(-50, 3)
    axes.set_title(f"zapnotch at the 1 MHz setting ({folder.name}, {source})", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    _save(figure, target)


def wake(folder, target, source):
    """Output current after PD falls, 2 uA DC input, code 8, whole and near its final value."""
    data = measure.read_wrdata(Path(folder) / "settle.txt", ["iout", "vpd"])
    time, current = data["scale"] * 1e6, data["iout"] * 1e6
    final = float(np.interp(40.0, time, current))
    figure, (whole, near) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    for axes in (whole, near):
        axes.plot(time, current, linewidth=0.8)
        axes.set_xlabel("time (us)")
        axes.grid(True, linewidth=0.3)
    whole.set_xlim(4, 14)
    whole.set_ylabel("I(OUT) (uA)")
    whole.set_title("PD falls at 5 us", fontsize=8)
    for edge in (-0.02, 0.02):
        near.axhline(final + edge, color="k", linewidth=0.6, linestyle=":")
    near.set_xlim(6, 14)
    near.set_ylim(final - 0.5, final + 0.5)
    near.set_title("near the final value, dotted: 1 % of the 2 uA input", fontsize=8)
    figure.suptitle(f"wake-up with 2 uA DC at code 8 ({Path(folder).name}, {source})", fontsize=9)
    figure.tight_layout()
    _save(figure, target)


def _save(figure, target):
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target}")


def noise_density(folders, target, source="", code=16):
    """Input-referred noise density at one code from the noise bench's tables: the estimate through the model
    (solid) and the whole filter's .noise (dashed) at each corner."""
    if not folders:
        raise measure.MeasureError("no run folders of the noise bench given")
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for folder in folders:
        table = Path(folder) / "noise.csv"
        frequency, density = read_table(table, f"code{code}_input_referred_a2_per_hz")
        line, = axes.loglog(frequency, density ** 0.5 * 1e12, linewidth=1.0, label=f"{Path(folder).name}, model")
        frequency, density = read_table(table, f"code{code}_filter_input_referred_a2_per_hz")
        axes.loglog(frequency, density ** 0.5 * 1e12, linewidth=0.8, linestyle="--", color=line.get_color(),
                    label=f"{Path(folder).name}, whole filter")
    axes.axvspan(10e3, 4e6, color="0.93", zorder=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (pA/sqrt(Hz))")
    axes.set_title(f"zapnotch input-referred noise at code {code}, estimates from .noise", fontsize=9)
    axes.set_yticks([10, 20, 30, 50, 100, 200])
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    _save(figure, target)


PLOTS = {"run": run_output, "responses": responses, "wake": wake, "noise": noise_density}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("folder", nargs="+", help="run folder of the bench, or one for each corner (noise)")
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("--source", default="zn_core extracted",
                        help="what the run simulated, for the title (default: zn_core extracted)")
    args = parser.parse_args(argv)
    try:
        if args.plot != "noise" and len(args.folder) != 1:
            raise ValueError(f"the {args.plot} plot takes one run folder, not {len(args.folder)}")
        folders = args.folder if args.plot == "noise" else args.folder[0]
        PLOTS[args.plot](folders, args.target, args.source)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
