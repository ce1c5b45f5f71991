"""Datasheet plots"""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from . import compress, noise, switchover  # noqa: E402
from .common import Z0, MeasError, read_s2p, read_wrdata  # noqa: E402
from .table import NETLISTS  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
COLORS = {"tt": "C0", "slow_cold": "C9", "slow_hot": "C3", "fast_cold": "C2"}
SPARAMS = (((1, 0), "S21", "-"), ((0, 0), "S11", "--"), ((1, 1), "S22", ":"))


def run_folder(runs, out, bench, corner):
    """Folder of one run of `signoff sim ... --out runs/out`."""
    folder = Path(runs) / out / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasError(f"{folder}: missing run of the {bench} bench at {corner}")
    return folder


def netlist(*folders):
    """Netlist of the runs as the README names it, from their values.csv."""
    names = set()
    for folder in folders:
        path = folder.parent.parent / "values.csv"
        if not path.is_file():
            raise MeasError(f"{path}: missing file")
        with path.open() as rows:
            names |= {NETLISTS.get(row["netlist"], row["netlist"]) for row in csv.DictReader(rows)}
    if len(names) != 1:
        raise MeasError(f"{folders[0]}: the runs name the netlists {sorted(names)}, expected one")
    return names.pop()


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"plot: wrote {target}", file=sys.stderr)


def sparam_plot(runs, target):
    folder = run_folder(runs, "cauda.sim.sparam", "sparam", "tt")
    data = {d: read_s2p(folder, f"sparam_{d}.s2p")[1:] for d in ("fwd", "rev")}
    kind = netlist(folder)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for direction, style in (("fwd", "-"), ("rev", "--")):
        f, s = data[direction]
        for (i, j), name in (((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22"), ((0, 1), "S12")):
            axes.plot(f / 1e9, 20 * np.log10(np.abs(s[:, i, j])), style, label=f"{name} {direction}")
    axes.axvspan(7, 13, color="0.9")
    axes.set_xlim(0, 25)
    axes.set_ylim(-80, 30)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title(f"CAUDA S-parameters, sparam bench, tt, {kind}")
    axes.grid(True, color="0.8")
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    save(figure, target)


def compress_plot(runs, target):
    folder = run_folder(runs, "cauda.sim.compress", "compress", "tt")
    freq, step, levels = compress.settings(folder)
    data = {d: compress.transfer(folder, f"compress_{d}.dat", freq, step, levels)[1:]
            for d in ("fwd", "rev")}
    kind = netlist(folder)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for direction, style in (("fwd", "o-"), ("rev", "x--")):
        pin, pout = data[direction]
        axes.plot(pin, pout, style, label=f"output power, {direction}")
        axes.plot(pin, pout - pin, style, label=f"gain, {direction}")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("dBm, dB")
    axes.set_title(f"CAUDA at {freq / 1e9:g} GHz, compress bench, tt, {kind}")
    axes.grid(True, color="0.8")
    axes.legend(fontsize=7)
    save(figure, target)


def sparam_corners_plot(runs, target):
    folders = [run_folder(runs, f"corners.sparam.{c}", "sparam", c) for c in CORNERS]
    data = {(c, d): read_s2p(folder, f"sparam_{d}.s2p")[1:]
            for c, folder in zip(CORNERS, folders) for d in ("fwd", "rev")}
    kind = netlist(*folders)
    figure, panels = plt.subplots(1, 2, figsize=(6, 3.6), dpi=100, sharey=True)
    for axes, direction in zip(panels, ("fwd", "rev")):
        for corner in CORNERS:
            f, s = data[corner, direction]
            for (i, j), _, style in SPARAMS:
                axes.plot(f / 1e9, 20 * np.log10(np.abs(s[:, i, j])), style,
                          color=COLORS[corner], linewidth=1)
        axes.axvspan(7, 13, color="0.9")
        axes.set_xlim(0, 20)
        axes.set_ylim(-40, 25)
        axes.set_xlabel("frequency (GHz)")
        axes.set_title(f"{direction}, port 1 = {'rfa' if direction == 'fwd' else 'rfb'}", fontsize=9)
        axes.grid(True, color="0.8")
    panels[0].set_ylabel("dB")
    panels[0].legend([Line2D([], [], color=COLORS[c]) for c in CORNERS], CORNERS,
                     fontsize=7, loc="lower left")
    panels[1].legend([Line2D([], [], color="k", linestyle=style) for _, _, style in SPARAMS],
                     [name for _, name, _ in SPARAMS], fontsize=7, loc="lower left")
    figure.suptitle(f"CAUDA S-parameters, sparam bench, four corners, {kind}", fontsize=11)
    save(figure, target)


def noise_plot(runs, target):
    folders = [run_folder(runs, f"corners.noise.{c}", "noise", c) for c in CORNERS]
    data = {}
    for corner, folder in zip(CORNERS, folders):
        kelvin = noise.run_temperature(folder)
        for direction in ("fwd", "rev"):
            data[corner, direction] = noise.band_figure(folder, direction, kelvin)
    kind = netlist(*folders)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        for direction, style in (("fwd", "o-"), ("rev", "x--")):
            f, nf = data[corner, direction]
            axes.plot(f / 1e9, nf, style, color=COLORS[corner], markersize=3,
                      label=f"{corner} {direction}")
    axes.set_xlim(7, 13)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure, 290 K source (dB)")
    axes.set_title(f"CAUDA noise figure, noise bench, four corners, {kind}")
    axes.grid(True, color="0.8")
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    save(figure, target)


def switchover_plot(runs, target):
    folder = run_folder(runs, "corners.switchover.tt", "switchover", "tt")
    freq, window, _, edges = switchover.settings(folder)
    rec = read_wrdata(folder, "switchover.dat", ["dir", "out_b", "out_a"])
    starts = switchover.window_starts(rec.t, window)
    if len(starts) == 0 or edges[-1] >= rec.t[-1]:
        raise MeasError(f"{rec.path}: too short for the edges {edges}")

    # Tone levels in dBm into the 50 ohm port, at the end of each window
    offset = 10 * np.log10(2 * Z0 * 1e-3)
    fwd = switchover.levels_db(rec, "out_b", freq["fwd"], starts, window) - offset
    rev = switchover.levels_db(rec, "out_a", freq["rev"], starts, window) - offset
    ends = (starts + window) * 1e9
    kind = netlist(folder)

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    high = rec["dir"] > (rec["dir"].max() + rec["dir"].min()) / 2
    axes.fill_between(rec.t * 1e9, 0, 1, where=high, transform=axes.get_xaxis_transform(),
                      color="0.9", label="DIR high (reverse)")
    axes.plot(ends, fwd, label=f"rfb at {freq['fwd'] / 1e9:g} GHz (forward)")
    axes.plot(ends, rev, "--", label=f"rfa at {freq['rev'] / 1e9:g} GHz (reverse)")
    axes.set_xlim(0, rec.t[-1] * 1e9)
    axes.set_xlabel(f"time (ns), tone levels at the end of each {window * 1e9:g} ns window")
    axes.set_ylabel("output tone (dBm)")
    axes.set_title(f"CAUDA switchover, switchover bench, tt, {kind}")
    axes.grid(True, color="0.8")
    axes.legend(fontsize=7, loc="center right")
    save(figure, target)


# Plots by the name of their file
PLOTS = {
    "sparam_tt": sparam_plot,
    "compress_tt": compress_plot,
    "sparam_corners": sparam_corners_plot,
    "noise_corners": noise_plot,
    "switchover_tt": switchover_plot,
}
SIM_PLOTS = ["sparam_tt", "compress_tt"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.plot",
                                     description="Write datasheet plots from signoff sim runs.")
    parser.add_argument("runs", help="folder of the runs (build/signoff)")
    parser.add_argument("doc", help="folder of the plots")
    parser.add_argument("plots", nargs="*", metavar="plot",
                        help=f"one of {', '.join(PLOTS)} (default: {' '.join(SIM_PLOTS)}, those of make sim)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {unknown[0]!r}")
    for name in args.plots or SIM_PLOTS:
        try:
            PLOTS[name](args.runs, Path(args.doc) / f"{name}.png")
        except MeasError as e:
            print(f"plot: error: {name}: {e}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
