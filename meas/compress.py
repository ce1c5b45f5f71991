"""Output 1 dB compression"""
import sys

import numpy as np

from .common import (MeasError, cfg_list, cfg_positive, dbm, read_cfg, read_wrdata,
                     tone, whole_periods)

LEVEL_TOLERANCE = 0.02  # measured src amplitude against the cfg level
MIN_PERIODS = 5         # in the last half of a step (1 ns steps at 10 GHz give 5)


def transfer(folder, name, freq, step, levels):
    """Available input power and output power of each drive step, in dBm."""
    rec = read_wrdata(folder, name, ["src", "out"])
    pin, pout = [], []
    for k, level in enumerate(levels):
        t0, t1 = whole_periods(rec.path, rec.t, freq, (k + 0.5) * step, (k + 1) * step,
                               MIN_PERIODS)
        src = tone(rec.t, rec["src"], freq, t0, t1)
        out = tone(rec.t, rec["out"], freq, t0, t1)
        if abs(src - level) > LEVEL_TOLERANCE * level:
            raise MeasError(f"{rec.path}: step {k}: src amplitude {src:.4g} V is not the "
                            f"level {level:.4g} V of compress.cfg (steps misplaced?)")
        if out <= 0:
            raise MeasError(f"{rec.path}: step {k}: no output tone")
        pin.append(dbm(src / 2))    # available power of the 50 ohm source
        pout.append(dbm(out))       # power into the 50 ohm load
    return rec, np.array(pin), np.array(pout)


def settings(folder):
    path, cfg = read_cfg(folder, "compress.cfg", ["freq", "step", "levels"])
    freq = cfg_positive(path, cfg, "freq")
    step = cfg_positive(path, cfg, "step")
    levels = cfg_list(path, cfg, "levels")
    if len(levels) < 2 or any(b <= a for a, b in zip(levels, levels[1:])) or levels[0] <= 0:
        raise MeasError(f"{path}: levels must be two or more positive rising values")
    return freq, step, levels


def direction(folder, name, freq, step, levels):
    rec, pin, pout = transfer(folder, name, freq, step, levels)
    vc_names = rec.columns_starting("vc_")
    gain = pout - pin
    target = gain[0] - 1.0          # 1 dB below the small-signal gain
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise MeasError(f"{rec.path}: undecided: gain falls only "
                        f"{gain[0] - gain.min():.3f} dB within the levels, drive harder")
    k = below[0]
    a = (target - gain[k - 1]) / (gain[k] - gain[k - 1])   # fraction from step k-1 to k
    pin_1db = pin[k - 1] + a * (pin[k] - pin[k - 1])
    p1db = pout[k - 1] + a * (pout[k] - pout[k - 1])

    upto = rec.t <= (k + 1) * step  # from the start to the end of step k
    peaks = {n: rec[n][upto].max() for n in vc_names}
    node = max(peaks, key=peaks.get)
    print(f"{rec.path.name}: small-signal gain {gain[0]:.3f} dB, 1 dB point in step {k} "
          f"at Pin {pin_1db:.2f} dBm; vc peak {peaks[node]:.4g} V at {node}", file=sys.stderr)
    return p1db, peaks[node]


def run(folder):
    freq, step, levels = settings(folder)
    p1db = {}
    vc_peak = {}
    for d in ("fwd", "rev"):
        p1db[d], vc_peak[d] = direction(folder, f"compress_{d}.dat", freq, step, levels)
    return [
        ("p1db_fwd_dbm", p1db["fwd"]),
        ("p1db_rev_dbm", p1db["rev"]),
        ("vc_peak_fwd_v", vc_peak["fwd"]),
        ("vc_peak_rev_v", vc_peak["rev"]),
        ("vc_peak_v", max(vc_peak["fwd"], vc_peak["rev"])),
    ]
