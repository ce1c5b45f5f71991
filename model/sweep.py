"""CAUDA compression sweep on the behavioural model"""
import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas.common import MeasError, read_wrdata, tone, whole_periods

ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES_GHZ = (7, 8, 9, 10, 11, 12, 13)
POWERS_DBM = tuple(range(-40, 6, 5)) + (-2, -1, 1, 2, 3, 4)
DIRECTIONS = ("fwd", "rev")
PERIODS = 40              # simulated periods; the last half is measured
STEPS_PER_PERIOD = 64

DECK = """* CAUDA model compression point
.include {header}
.include {sources}
.include {card}

* DIR and the tone, from 50 ohm on one port into 50 ohm on the other
Vdir dsrc 0 {dir_v}
Vtone tone 0 dc 0 sin(0 {source_v} {freq})
Rsource tone {input} 50
Rload {output} 0 50
Vidd vdd vddcore 0
NMODEL rfa rfb dir iref vddcore 0 cauda_fit

.options method=gear
.control
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata {data} v({input}) v({output})
.endc
.end
"""


class SweepError(Exception):
    """A file that the sweep needs is missing."""


def log(message):
    print(f"sweep: {message}", file=sys.stderr, flush=True)


def available_dbm_to_source(power_dbm):
    """Open-circuit amplitude of a 50 ohm source of this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def run_point(folder, run, direction, freq_ghz, power_dbm):
    """One transient; returns (delivered power in dBm, None) or (None, reason)."""
    name = f"{direction}_{freq_ghz}g_{power_dbm:+d}dbm"
    freq = freq_ghz * 1e9
    input_node, output_node = ("rfa", "rfb") if direction == "fwd" else ("rfb", "rfa")
    deck = DECK.format(
        header=run / "header.spice", sources=ROOT / "benches" / "sources.spice",
        card=run / "model_card.spice",
        dir_v="0" if direction == "fwd" else "{vdd}", source_v=available_dbm_to_source(power_dbm),
        freq=freq, input=input_node, output=output_node, step=1 / freq / STEPS_PER_PERIOD,
        stop=PERIODS / freq, data=f"{name}.dat")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return None, f"ngspice exited with {result.returncode}"
    try:
        record = read_wrdata(folder, f"{name}.dat", [f"v({output_node})"])
        start, end = whole_periods(record.path, record.t, freq, PERIODS / 2 / freq, record.t[-1])
        amplitude = tone(record.t, record[f"v({output_node})"], freq, start, end)
    except MeasError as e:
        return None, str(e)
    if amplitude <= 0:
        return None, "no output tone"
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3), None


def compression_point(powers, outputs):
    """Output power at 1 dB compression, by linear interpolation of the gain
    against the gain at the lowest drive; None if not reached."""
    gains = [out - p for p, out in zip(powers, outputs)]
    small = gains[0]
    for k in range(1, len(gains)):
        if gains[k] <= small - 1:
            share = (small - 1 - gains[k - 1]) / (gains[k] - gains[k - 1])
            return outputs[k - 1] + share * (outputs[k] - outputs[k - 1])
    return None


def write_table(path, corner, results, failures):
    lines = [".. Written by make sweep (model/sweep.py) from the behavioural model fitted at",
             f".. {corner}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Frequency", "     - Gain, fwd", "     - Output P1dB, fwd",
             "     - Gain, rev", "     - Output P1dB, rev"]
    for freq_ghz in FREQUENCIES_GHZ:
        lines.append(f"   * - {freq_ghz} GHz")
        for direction in DIRECTIONS:
            gain, p1db = results.get((direction, freq_ghz), (None, None))
            lines.append(f"     - {gain:.1f} dB" if gain is not None else "     - failed")
            if p1db is not None:
                lines.append(f"     - {p1db:.1f} dBm")
            elif gain is not None:
                lines.append(f"     - above {max(POWERS_DBM)} dBm drive")
            else:
                lines.append("     - failed")
    lines.append("")
    if failures:
        lines.append("Points that failed:")
        lines.append("")
        lines += [f"- {direction}, {freq_ghz} GHz, {power:+d} dBm: {reason}"
                  for direction, freq_ghz, power, reason in failures]
    else:
        lines.append(f"All {len(FREQUENCIES_GHZ) * len(POWERS_DBM) * len(DIRECTIONS)} points ran.")
    path.write_text("\n".join(lines) + "\n")


def plot(path, corner, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for (direction, freq_ghz), (powers, outputs) in sorted(curves.items()):
        if freq_ghz not in (7, 10, 13):
            continue
        style = "-" if direction == "fwd" else "--"
        axes.plot(powers, np.array(outputs) - np.array(powers), style, marker=".",
                  label=f"{direction}, {freq_ghz} GHz")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"CAUDA compression, model fitted at {corner} on the extracted core")
    axes.grid(True, color="0.8")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep")
    parser.add_argument("run", help="run folder of the model bench (model_card.spice, header.spice)")
    parser.add_argument("table", help="table to write (reStructuredText)")
    parser.add_argument("picture", help="plot to write (PNG)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    run = Path(args.run).resolve()
    for name in ("model_card.spice", "header.spice"):
        if not (run / name).is_file():
            print(f"sweep: error: {run / name}: missing file", file=sys.stderr)
            return 1
    corner = run.name
    folder = ROOT / "build" / "sweep"
    folder.mkdir(parents=True, exist_ok=True)

    # load the kit's compiled devices and the model in every run
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    devices = [kit / f"{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    devices.append(ROOT / "build" / "model" / "cauda.osdi")
    for device in devices:
        if not device.is_file():
            print(f"sweep: error: {device}: missing file", file=sys.stderr)
            return 1
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {device}\n" for device in devices))

    # run every point, one ngspice a worker
    points = [(d, f, p) for d in DIRECTIONS for f in FREQUENCIES_GHZ for p in sorted(POWERS_DBM)]
    log(f"{len(points)} points on {args.jobs} workers")
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        outcomes = list(pool.map(lambda point: run_point(folder, run, *point), points))

    # reduce to gain and compression point a curve
    curves, failures, results = {}, [], {}
    for (direction, freq_ghz, power), (output, reason) in zip(points, outcomes):
        if reason is not None:
            failures.append((direction, freq_ghz, power, reason))
            continue
        powers, outputs = curves.setdefault((direction, freq_ghz), ([], []))
        powers.append(power)
        outputs.append(output)
    for key, (powers, outputs) in curves.items():
        if powers[0] != min(POWERS_DBM):
            results[key] = (None, None)
            continue
        results[key] = (outputs[0] - powers[0], compression_point(powers, outputs))
        gain, p1db = results[key]
        log(f"{key[0]} {key[1]} GHz: gain {gain:.2f} dB, output P1dB "
            + (f"{p1db:.2f} dBm" if p1db is not None else "not reached"))
    for failure in failures:
        log("failed: {} {} GHz {:+d} dBm: {}".format(*failure))
    write_table(Path(args.table), corner, results, failures)
    plot(Path(args.picture), corner, curves)
    log(f"wrote {args.table} and {args.picture}")
    if failures:
        log(f"{len(failures)} of {len(points)} points failed; the table lists them")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
