"""Datasheet plots"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import compress  # noqa: E402
from .common import read_s2p  # noqa: E402


def sparam_plot(folder, target):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for direction, style in (("fwd", "-"), ("rev", "--")):
        _, f, s = read_s2p(folder, f"sparam_{direction}.s2p")
        ghz = f / 1e9
        for (i, j), name in (((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22"), ((0, 1), "S12")):
            axes.plot(ghz, 20 * np.log10(np.abs(s[:, i, j])), style, label=f"{name} {direction}")
    axes.axvspan(7, 13, color="0.9")
    axes.set_xlim(0, 25)
    axes.set_ylim(-80, 30)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title("CAUDA S-parameters, sparam bench, tt, schematic")
    axes.grid(True, color="0.8")
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target}", file=sys.stderr)


def compress_plot(folder, target):
    freq, step, levels = compress.settings(folder)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for direction, style in (("fwd", "o-"), ("rev", "x--")):
        _, pin, pout = compress.transfer(folder, f"compress_{direction}.dat", freq, step, levels)
        axes.plot(pin, pout, style, label=f"output power, {direction}")
        axes.plot(pin, pout - pin, style, label=f"gain, {direction}")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("dBm, dB")
    axes.set_title("CAUDA at 10 GHz, compress bench, tt, schematic")
    axes.grid(True, color="0.8")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target}", file=sys.stderr)


def main():
    runs, folder = Path(sys.argv[1]), Path(sys.argv[2])
    sparam_plot(runs / "cauda.sim.sparam/spec/sparam/tt", folder / "sparam_tt.png")
    compress_plot(runs / "cauda.sim.compress/spec/compress/tt", folder / "compress_tt.png")


if __name__ == "__main__":
    main()
