"""Direction switchover"""
import sys

import numpy as np

from .common import (MIN_SAMPLES_PER_PERIOD, MeasError, cfg_list, cfg_number, cfg_positive,
                     read_cfg, read_wrdata, tone)

WITHIN_DB = 0.5   # settled: every later window within this of the final level
FINAL_WINDOWS = 2  # the final level is the mean of this many last windows


def levels_db(rec, column, freq, starts, window):
    """Tone amplitude in dB of each window [start, start + window]."""
    amp = np.array([tone(rec.t, rec[column], freq, s, s + window) for s in starts])
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amp)


def settle_time(path, edge, stop, window, ends, level):
    """Time from the edge to the end of the first window from which on every
    window ending in (edge, stop] stays within WITHIN_DB of the final level,
    the mean of the last FINAL_WINDOWS windows."""
    tol = window * 1e-6
    after = (ends > edge + tol) & (ends <= stop + tol)
    ends, level = ends[after], level[after]
    if len(ends) < FINAL_WINDOWS or ends[-FINAL_WINDOWS] - window < edge - tol:
        raise MeasError(f"{path}: too short: fewer than {FINAL_WINDOWS} whole windows "
                        f"between the edge at {edge:.4g} s and {stop:.4g} s")
    final = np.mean(level[-FINAL_WINDOWS:])
    if not np.isfinite(final):
        raise MeasError(f"{path}: no tone after the edge at {edge:.4g} s")
    outside = np.nonzero(np.abs(level - final) > WITHIN_DB)[0]
    first = outside[-1] + 1 if len(outside) else 0
    if first >= len(ends):
        raise MeasError(f"{path}: undecided: the level after the edge at {edge:.4g} s "
                        f"does not settle within {WITHIN_DB} dB before {stop:.4g} s")
    return ends[first] - edge


def settings(folder):
    path, cfg = read_cfg(folder, "switchover.cfg",
                         ["freq_fwd", "freq_rev", "window", "vdd_nominal", "edges"])
    freq = {"fwd": cfg_positive(path, cfg, "freq_fwd"), "rev": cfg_positive(path, cfg, "freq_rev")}
    window = cfg_positive(path, cfg, "window")
    vdd_nominal = cfg_number(path, cfg, "vdd_nominal")
    edges = cfg_list(path, cfg, "edges")
    for d, f in freq.items():
        periods = window * f
        if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
            raise MeasError(f"{path}: window holds {periods:.4f} periods of freq_{d}, "
                            f"not a whole number")
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise MeasError(f"{path}: edges must rise")
    return freq, window, vdd_nominal, edges


def window_starts(t, window):
    """Windows that fit the record, a quarter window apart."""
    count = int(np.floor((t[-1] - t[0] - window) / (window / 4) + 1e-6)) + 1
    return t[0] + np.arange(max(count, 0)) * window / 4


def run(folder):
    freq, window, vdd_nominal, edges = settings(folder)
    rec = read_wrdata(folder, "switchover.dat", ["dir", "out_b", "out_a", "vdd"])
    t = rec.t
    if edges[0] <= t[0] or edges[-1] >= t[-1]:
        raise MeasError(f"{rec.path}: edges outside the record {t[0]:.4g} s to {t[-1]:.4g} s")
    if len(t) < MIN_SAMPLES_PER_PERIOD * (t[-1] - t[0]) * max(freq.values()):
        raise MeasError(f"{rec.path}: too coarse: {len(t)} samples, need "
                        f"{MIN_SAMPLES_PER_PERIOD} per period of the faster tone")
    starts = window_starts(t, window)
    ends = starts + window
    level = {"fwd": levels_db(rec, "out_b", freq["fwd"], starts, window),
             "rev": levels_db(rec, "out_a", freq["rev"], starts, window)}

    # DIR before and after each edge, read at the middle of each interval
    bounds = [t[0]] + edges + [t[-1]]
    threshold = (rec["dir"].max() + rec["dir"].min()) / 2
    high = [np.interp((a + b) / 2, t, rec["dir"]) > threshold for a, b in zip(bounds, bounds[1:])]
    settle = {"up": [], "down": []}
    for i, edge in enumerate(edges):
        if high[i] == high[i + 1]:
            raise MeasError(f"{rec.path}: dir does not change at the edge {edge:.4g} s")
        kind, selected = ("up", "rev") if high[i + 1] else ("down", "fwd")
        s = settle_time(rec.path, edge, bounds[i + 2], window, ends, level[selected])
        print(f"{rec.path.name}: DIR {kind} at {edge * 1e9:.3f} ns, {selected} settles "
              f"in {s * 1e9:.3f} ns", file=sys.stderr)
        settle[kind].append(s)
    for kind in ("up", "down"):
        if not settle[kind]:
            raise MeasError(f"{rec.path}: no DIR {kind} edge among the edges")

    vc_names = rec.columns_starting("vc_")
    peaks = {n: rec[n].max() for n in vc_names}
    node = max(peaks, key=peaks.get)
    print(f"{rec.path.name}: vc peak {peaks[node]:.4g} V at {node}", file=sys.stderr)
    up, down = max(settle["up"]), max(settle["down"])
    return [
        ("settle_ns", max(up, down) * 1e9),
        ("settle_up_ns", up * 1e9),
        ("settle_down_ns", down * 1e9),
        ("vc_switch_peak_v", peaks[node]),
        ("vdd_peak_v", rec["vdd"].max()),
        ("vdd_dip_v", vdd_nominal - rec["vdd"].min()),
    ]
