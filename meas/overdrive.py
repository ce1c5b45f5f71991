"""Collector peaks past compression"""
import sys

import numpy as np

from .common import MeasError
from .compress import direction, settings, transfer

VC_MAX = 1.6    # npn13G2 BVceo, typical


def step_peaks(rec, step, count):
    """Highest voltage of each vc_ column within each drive step."""
    names = rec.columns_starting("vc_")
    peaks = np.empty((count, len(names)))
    for k in range(count):
        inside = (rec.t > k * step) & (rec.t <= (k + 1) * step)
        if not inside.any():
            raise MeasError(f"{rec.path}: too short: no samples in step {k}")
        peaks[k] = [rec[n][inside].max() for n in names]
    return names, peaks


def highest_safe_input(path, pin, names, peaks):
    """Available input at which the highest collector first reaches VC_MAX,
    linear in dBm between the steps on either side. Returns the input, the
    node that crosses first and whether the input is only a lower bound."""
    worst = peaks.max(axis=1)
    over = np.nonzero(worst > VC_MAX)[0]
    if len(over) == 0:
        return pin[-1], names[int(np.argmax(peaks[-1]))], True
    k = over[0]
    node = names[int(np.argmax(peaks[k]))]
    if k == 0:
        raise MeasError(f"{path}: undecided: {node} is above {VC_MAX} V already in the "
                        f"first step, at {pin[0]:.2f} dBm")
    a = (VC_MAX - worst[k - 1]) / (worst[k] - worst[k - 1])
    return pin[k - 1] + a * (pin[k] - pin[k - 1]), node, False


def overdrive(folder, name, freq, step, levels):
    rec, pin, pout = transfer(folder, name, freq, step, levels)

    # take the input 1 dB point from the output point and the gain there
    p1db, _ = direction(folder, name, freq, step, levels)
    pin_1db = p1db - (pout[0] - pin[0] - 1.0)

    names, peaks = step_peaks(rec, step, len(levels))
    safe, node, bound = highest_safe_input(rec.path, pin, names, peaks)
    if bound:
        print(f"{rec.path.name}: every collector stays at or below {VC_MAX} V up to the last "
              f"step, so {safe:.2f} dBm is a lower bound (highest {node} at "
              f"{peaks[-1].max():.4g} V)", file=sys.stderr)
    else:
        print(f"{rec.path.name}: {node} reaches {VC_MAX} V first, at {safe:.2f} dBm, "
              f"{safe - pin_1db:.2f} dB past the input 1 dB point", file=sys.stderr)
    return safe, pin_1db


def run(folder):
    freq, step, levels = settings(folder)
    safe, pin_1db, margin = {}, {}, {}
    for d in ("fwd", "rev"):
        safe[d], pin_1db[d] = overdrive(folder, f"overdrive_{d}.dat", freq, step, levels)
        margin[d] = safe[d] - pin_1db[d]
    return [
        ("max_input_fwd_dbm", safe["fwd"]),
        ("max_input_rev_dbm", safe["rev"]),
        ("pin_1db_fwd_dbm", pin_1db["fwd"]),
        ("pin_1db_rev_dbm", pin_1db["rev"]),
        ("overdrive_margin_fwd_db", margin["fwd"]),
        ("overdrive_margin_rev_db", margin["rev"]),
        ("max_input_dbm", min(safe.values())),
        ("overdrive_margin_db", min(margin.values())),
    ]
