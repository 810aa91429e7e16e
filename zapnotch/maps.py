"""Long runs through the model: block terms of mismatch samples, the mismatch map and the tuning map"""

import argparse
import csv
import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import measure, model, spice
from .blocks import Characterisation, Levels, mim_capacitance, model_terms
from .deck import BenchError, Corner
from .filterbench import sample_bias, set_bias

F_TARGET = 1e6
Q_TARGET = 2.0
DRAWS = 1000
SEED = 20261224
GRID = 31
MIN_SAMPLES = 10

# Terms drawn in the mismatch map, each as nominal * (1 + sigma * N(0, 1))
DRAWN = ("gm", "rx", "a", "zc_ratio", "m", "in_gain", "c1", "c2", "tau_gm", "tau_zc", "tau_a", "tau_m",
         "r_s", "l_s", "l_x", "c_core_x", "c_array_y")
DRAWN_PER_CODE = ("b_ratio", "tau_b")


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Command benches

def terms_bench(corner):
    """Block terms of one run at the nominal bias of its corner, written to terms.json beside it."""
    setting = sample_bias(corner, F_TARGET, Q_TARGET, name="bias")
    terms = model_terms(corner, setting, Levels.from_nodeset(setting.nodeset), F_TARGET, mim_capacitance(corner))
    fp, q = model.pole(terms, F_TARGET)
    record = {"fp": setting.fp, "q": setting.q, "ibgm": setting.ibgm, "ibrx": setting.ibrx, "terms": terms.to_dict()}
    (corner.folder / "terms.json").write_text(json.dumps(record, indent=1))
    say("fp_mhz", setting.fp / 1e6)
    say("q", setting.q)

    # Compare f_p on the nominal run only: the block decks of a sample draw their own mismatch, not
    # that of the same sample's filter deck, so a sample's terms are not the terms of its filter
    if not corner.is_sample:
        say("model_fp_mhz", fp / 1e6)
        say("model_q", q)
        say("fp_error_pct", abs(fp / setting.fp - 1) * 100)
    say("zc_ratio_error_pct", (terms.zc_ratio - 1) * 100)
    say("array_error_pct", (terms.b_ratio[8] - 1) * 100)
    say("mirror_error_pct", (terms.m - 1) * 100)
    say("follower_error_pct", (terms.a - 1) * 100)


def tuning_bench(corner):
    """f_p and Q of the model over a grid of IBGM and IBRX, written to tuning.csv beside it.

    gm and Rx follow the DC characterisation of their blocks, scaled to agree with the AC terms at the
    1 MHz setting; every other term stays at that setting.
    """
    blocks = Characterisation.run(corner)
    setting = set_bias(corner, F_TARGET, Q_TARGET, name="bias", blocks=blocks)
    terms = model_terms(corner, setting, Levels.from_nodeset(setting.nodeset), F_TARGET, blocks.capacitance)
    falling = blocks.falling_rx()
    gm_scale = terms.gm / np.interp(setting.ibgm, blocks.gm_currents, blocks.gm)
    rx_scale = terms.rx / np.interp(setting.ibrx, blocks.rx_currents[:falling], blocks.rx[:falling])
    ibgm = np.geomspace(max(blocks.gm_currents[0], 0.1e-6), 8e-6, GRID)
    ibrx = np.geomspace(max(blocks.rx_currents[0], 0.1e-6), blocks.rx_currents[falling - 1], GRID)
    rows = []
    for current_gm in ibgm:
        for current_rx in ibrx:
            gm = gm_scale * float(np.interp(current_gm, blocks.gm_currents, blocks.gm))
            rx = rx_scale * float(np.interp(current_rx, blocks.rx_currents[:falling], blocks.rx[:falling]))
            point = replace(terms, gm=gm, rx=rx, l_x=terms.l_x * rx / terms.rx)
            guess = model.pole_frequency(gm, rx, terms.c1, terms.c2, terms.a)
            try:
                fp, q = model.pole(point, guess)
            except measure.MeasureError:
                fp, q = math.nan, math.nan
            rows.append((current_gm, current_rx, gm, rx, fp, q))
    with (corner.folder / "tuning.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ibgm_a", "ibrx_a", "gm_s", "rx_ohm", "fp_hz", "q"])
        writer.writerows(rows)
    table = np.array(rows)
    usable = np.isfinite(table[:, 4]) & (table[:, 5] >= 1.7) & (table[:, 5] <= 2.3)
    if not usable.any():
        raise BenchError("no point of the grid has Q within 1.7 to 2.3")
    say("ibgm_setting_ua", setting.ibgm * 1e6)
    say("ibrx_setting_ua", setting.ibrx * 1e6)
    say("fp_setting_mhz", setting.fp / 1e6)
    say("fp_low_q2_mhz", float(np.min(table[usable, 4])) / 1e6)
    say("fp_high_q2_mhz", float(np.max(table[usable, 4])) / 1e6)


# Records built from the runs

def _commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def read_terms(path):
    record = json.loads(Path(path).read_text())
    return record, model.Terms.from_dict(record["terms"])


def _relative_sigma(name, values, nominal):
    values = np.asarray(values, dtype=float)
    if nominal == 0:
        if np.any(values != 0):
            raise BenchError(f"{name} is zero at the nominal run but not in every sample")
        return 0.0
    return float(np.std(values / nominal - 1, ddof=1))


def sample_sigmas(nominal, samples):
    """Relative sigma of every drawn term over the samples."""
    sigmas = {}
    for name in DRAWN:
        sigmas[name] = _relative_sigma(name, [getattr(terms, name) for terms in samples], getattr(nominal, name))
    for name in DRAWN_PER_CODE:
        for code, value in getattr(nominal, name).items():
            sigmas[f"{name}_{code}"] = _relative_sigma(f"{name}_{code}",
                                                       [getattr(terms, name)[code] for terms in samples], value)
    return sigmas


def draw(nominal, sigmas, generator):
    """One mismatch draw: every term scaled by its own normal error."""
    changes = {name: getattr(nominal, name) * (1 + sigmas[name] * generator.standard_normal()) for name in DRAWN}
    for name in DRAWN_PER_CODE:
        changes[name] = {code: value * (1 + sigmas[f"{name}_{code}"] * generator.standard_normal())
                         for code, value in getattr(nominal, name).items()}
    return replace(nominal, **changes)


def figures(terms):
    """Depth at the minimum, rejection of a tone on 1 MHz, and of a tone on the draw's own f_p (trimmed)."""
    _, depth = model.notch(terms)
    fp, _ = model.pole(terms, F_TARGET)
    return depth, model.rejection_db(terms, F_TARGET), model.rejection_db(terms, fp)


def statistics(values):
    values = np.asarray(values)
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "mean_less_3sigma": mean - 3 * sigma, "min": float(np.min(values)),
            "percentile_1": float(np.percentile(values, 1))}


def mismatch_map(nominal_path, folder, target, plot, repaired_zc_sigma):
    """1,000 draws through the model with the sigmas of the sample runs in folder, with the present copies and
    with the z/zc copy sigma of the RV-4 repair."""
    folder = Path(folder)
    if not Path(nominal_path).is_file():
        raise BenchError(f"{nominal_path}: no such file")
    _, nominal = read_terms(nominal_path)
    paths = sorted(folder.glob("*_sample_*/terms.json"))
    if len(paths) < MIN_SAMPLES:
        raise BenchError(f"{folder}: {len(paths)} sample runs, at least {MIN_SAMPLES} needed")
    samples = [read_terms(path)[1] for path in paths]
    sigmas = sample_sigmas(nominal, samples)
    print(f"{len(samples)} samples read; zc_ratio sigma {sigmas['zc_ratio'] * 100:.3g} %", flush=True)

    # Evaluate the model at each sample's own terms
    own = [figures(terms) for terms in samples]

    # Draw with the repaired copies and with the old ones
    results = {}
    for label, zc_sigma in (("present", sigmas["zc_ratio"]), ("repaired", repaired_zc_sigma / 100)):
        generator = np.random.default_rng(SEED)
        chosen = dict(sigmas, zc_ratio=zc_sigma)
        drawn = []
        for index in range(DRAWS):
            drawn.append(figures(draw(nominal, chosen, generator)))
            if (index + 1) % 250 == 0:
                print(f"{label}: {index + 1} draws", flush=True)
        results[label] = np.array(drawn)

    _write_mismatch_record(target, sigmas, repaired_zc_sigma, own, results)
    _plot_mismatch(plot, results, np.array(own))


def _row(label, stats):
    return (f"| {label} | {stats['mean']:.1f} | {stats['sigma']:.2f} | {stats['mean_less_3sigma']:.1f} | "
            f"{stats['percentile_1']:.1f} | {stats['min']:.1f} |")


def _write_mismatch_record(target, sigmas, repaired_zc_sigma, own, results):
    own = np.array(own)
    lines = [
        "# Mismatch map",
        "",
        f"Generated by `make mismatch-map` (zapnotch/maps.py) on commit {_commit()} from the terms bench, "
        f"nominal and {len(own)} mismatch samples at typical. Every figure here comes from the model, with terms taken from the schematic blocks and the "
        "extracted zn_core at typical, at the nominal 1 MHz bias, with no trim.",
        "",
        "## Block sigmas",
        "",
        f"The relative sigma of each term over the {len(own)} mismatch samples of the terms bench:",
        "",
        "| term | sigma (%) |",
        "|---|---|",
    ]
    lines += [f"| {name} | {value * 100:.3g} |" for name, value in sigmas.items()]
    lines += [
        "",
        "## The samples themselves",
        "",
        "The model evaluated at each sample's own terms. The block benches of a sample draw their own "
        "mismatch, not that of the same sample's whole-filter deck, so each sample here is a set of "
        "independent block draws rather than one die, and its f_p is not compared with the transistors'.",
        "",
        "| figure (dB) | mean | sigma | mean less 3 sigma | 1st percentile | least |",
        "|---|---|---|---|---|---|",
        _row("depth at the minimum", statistics(own[:, 0])),
        _row("rejection of a tone on 1 MHz", statistics(own[:, 1])),
        _row("rejection of a tone on its own f_p", statistics(own[:, 2])),
        "",
        f"## {DRAWS} draws",
        "",
        f"Each term is drawn on its own from a normal distribution with the sigma above (seed {SEED}). "
        "The present copies of zn_ota keep the z/zc ratio sigma above. With the repair of the OTA's copies "
        f"(design review, finding RV-4) the ratio takes a sigma of {repaired_zc_sigma:.3g} %, the figure of "
        "the candidate with three times the diode current, whose other terms are not drawn here and which "
        "the cell does not carry because it breaks the active power row.",
        "",
        "| figure (dB) | mean | sigma | mean less 3 sigma | 1st percentile | least |",
        "|---|---|---|---|---|---|",
    ]
    for label, data in results.items():
        lines.append(_row(f"depth, {label} copies", statistics(data[:, 0])))
        lines.append(_row(f"rejection on 1 MHz, {label} copies", statistics(data[:, 1])))
        lines.append(_row(f"rejection on its own f_p, {label} copies", statistics(data[:, 2])))
    lines += ["", "Correlations between terms are left out, and the terms of the bias block are drawn only as "
              "they reach gm and Rx. The rejection of a tone on 1 MHz follows f_p, which gm and Rx spread with "
              "no trim; with f_p 1 % off the tone the model gives about 27 dB at typical. A tone on each draw's own "
              "f_p stands for a die whose bias is trimmed to its pilot tone, and shows what the copy ratio alone "
              "costs.", ""]
    Path(target).write_text("\n".join(lines))
    print(f"wrote {target}", flush=True)


def _plot_mismatch(target, results, own):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 3, figsize=(10, 3), dpi=100)
    for axis, column, title in ((axes[0], 0, "depth at the minimum"), (axes[1], 1, "rejection on 1 MHz"),
                                (axes[2], 2, "rejection on its own f_p")):
        for label, data in results.items():
            axis.hist(data[:, column], bins=40, histtype="step", label=f"{label} copies")
        axis.hist(own[:, column], bins=15, histtype="step", linestyle="--", label="samples' own terms")
        axis.set_xlabel("dB")
        axis.set_title(title, fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("count")
    axes[2].legend(fontsize=7)
    figure.suptitle(f"Mismatch map, model, {DRAWS} draws at typical", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}", flush=True)


def tuning_map(folder, target, plot):
    """The tuning runs of every corner in folder, as a record and a plot of f_p with Q contours."""
    folder = Path(folder)
    corners = sorted(path.parent.name for path in folder.glob("*/tuning.csv"))
    if not corners:
        raise BenchError(f"{folder}: no tuning.csv")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(corners), figsize=(3.4 * len(corners) + 1, 3.4), dpi=100, squeeze=False,
                                layout="constrained")
    lines = ["# Tuning map", "",
             f"Generated by `make tuning-map` (zapnotch/maps.py) on commit {_commit()} from the runs in {folder}. "
             "f_p and Q come from the model. gm and Rx follow the DC characterisation of zn_ota and of the "
             "extracted zn_core against their pin currents, and every other term stays at the corner's 1 MHz "
             "setting.", "",
             "| corner | f_p range with Q in 1.7 to 2.3 (MHz) | Q range over the grid |", "|---|---|---|"]
    for axis, corner in zip(axes[0], corners):
        table = np.genfromtxt(folder / corner / "tuning.csv", delimiter=",", names=True)
        if table.size < 4 or not np.all(np.isfinite(table["ibgm_a"])):
            raise BenchError(f"{folder / corner / 'tuning.csv'}: garbled")
        ibgm = np.unique(table["ibgm_a"])
        ibrx = np.unique(table["ibrx_a"])
        fp = table["fp_hz"].reshape(len(ibgm), len(ibrx))
        q = table["q"].reshape(len(ibgm), len(ibrx))
        band = np.isfinite(fp) & (q >= 1.7) & (q <= 2.3)
        lines.append(f"| {corner} | {np.nanmin(fp[band]) / 1e6:.3f} to {np.nanmax(fp[band]) / 1e6:.3f} | "
                     f"{np.nanmin(q):.2f} to {np.nanmax(q):.2f} |")
        filled = axis.contourf(ibrx * 1e6, ibgm * 1e6, fp / 1e6, levels=[0.2, 0.3, 0.39, 0.5, 0.7, 1.0, 1.3, 1.64,
                                                                        2.0, 2.5, 3.0], extend="both")
        lines_q = axis.contour(ibrx * 1e6, ibgm * 1e6, q, levels=[1.0, 1.7, 2.0, 2.3, 3.0], colors="k",
                               linewidths=0.6)
        axis.clabel(lines_q, fontsize=6, fmt="%.1f")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xlabel("IBRX (uA)")
        axis.set_title(f"{corner}, lines of equal Q", fontsize=8)
    axes[0][0].set_ylabel("IBGM (uA)")
    figure.colorbar(filled, ax=axes[0].tolist(), label="f_p (MHz)")
    figure.savefig(plot)
    lines.append("")
    Path(target).write_text("\n".join(lines))
    print(f"wrote {target} and {plot}", flush=True)


BENCHES = {"terms": terms_bench, "tuning": tuning_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in BENCHES:
        commands.add_parser(name, help=f"command bench {name}, run by signoff")
    mismatch = commands.add_parser("mismatch", help="mismatch map from the runs of the terms bench")
    mismatch.add_argument("nominal", help="terms.json of the nominal run")
    mismatch.add_argument("folder", help="folder of the sample runs")
    mismatch.add_argument("target")
    mismatch.add_argument("plot")
    mismatch.add_argument("--repaired-zc-sigma", type=float, required=True,
                          help="z/zc ratio sigma of the repaired OTA copies, in %%")
    tuning = commands.add_parser("tuning-map", help="tuning map from the runs of the tuning bench")
    tuning.add_argument("folder")
    tuning.add_argument("target")
    tuning.add_argument("plot")
    args = parser.parse_args(argv)
    try:
        if args.command in BENCHES:
            corner = Corner.from_environment()
            print(f"bench {args.command} at {corner.name}", flush=True)
            BENCHES[args.command](corner)
        elif args.command == "mismatch":
            mismatch_map(args.nominal, args.folder, args.target, args.plot, args.repaired_zc_sigma)
        else:
            tuning_map(args.folder, args.target, args.plot)
    except (BenchError, measure.MeasureError, spice.SimulationError, model.ModelError, OSError, ValueError) as error:
        print(f"{args.command} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
