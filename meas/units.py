"""Unit collector currents against the reference"""
from .common import MeasError, cfg_positive, need_file, read_cfg, read_lines, to_float

ON_FRACTION = 0.1     # a unit above a tenth of iref/4 is on
# The diode-connected reference sits at Vbc of +35 to +45 mV. The feed
# resistors bring the gain units' collectors down to 23 mV above their bases
# at slow_hot, so the split lies at 0 V.
REFERENCE_VBC = 0.0


def read_show(folder, name):
    """Collector current and Vbc of every HBT from ngspice `show q : ic vbc`."""
    path = need_file(folder, name)
    devices = []
    block = None
    for n, line in enumerate(read_lines(path), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            block = [{} for _ in words[1:]]
            devices += block
        elif words[0] in ("ic", "vbc"):
            if block is None or len(words) - 1 != len(block):
                raise MeasError(f"{path}:{n}: {words[0]} row does not match its device row")
            for device, text in zip(block, words[1:]):
                device[words[0]] = to_float(text, f"{path}:{n}")
    if not devices:
        raise MeasError(f"{path}: no devices listed")
    for device in devices:
        if set(device) != {"ic", "vbc"}:
            raise MeasError(f"{path}: a device lacks ic or vbc")
    return path, devices


def direction(folder, name, iref, gain_count, reference_count):
    """Gain-unit and reference currents of one direction, as fractions of iref/4."""
    path, devices = read_show(folder, name)
    share = iref / 4
    on = [d for d in devices if d["ic"] > ON_FRACTION * share]
    gain = [d["ic"] / share for d in on if d["vbc"] < REFERENCE_VBC]
    reference = [d["ic"] / share for d in on if d["vbc"] >= REFERENCE_VBC]
    if len(gain) != gain_count or len(reference) != reference_count:
        raise MeasError(f"{path}: {len(gain)} gain units and {len(reference)} reference units on, "
                        f"expected {gain_count} and {reference_count}")
    return gain, reference


def run(folder):
    path, cfg = read_cfg(folder, "units.cfg",
                         ["gain_units", "reference_units", "iref_fwd", "iref_rev"])
    counts = [int(cfg_positive(path, cfg, key)) for key in ("gain_units", "reference_units")]
    gain, reference = [], []
    for side in ("fwd", "rev"):
        iref = cfg_positive(path, cfg, f"iref_{side}")
        units, refs = direction(folder, f"units_{side}.txt", iref, *counts)
        gain += units
        reference += refs

    # keep the worst unit of either direction
    error = max(gain, key=lambda x: abs(x - 1))
    return [
        ("unit_error_pct", 100 * abs(error - 1)),
        ("unit_low_pct", 100 * (min(gain) - 1)),
        ("unit_high_pct", 100 * (max(gain) - 1)),
        ("reference_error_pct", 100 * (max(reference, key=lambda x: abs(x - 1)) - 1)),
    ]
