"""Noise figure from .noise"""
import math
import re
import sys

import numpy as np

from .common import MeasError, need_file, read_lines, read_wrdata, to_float

# Port resistors of the noise deck: the driven source and the output load.
PORTS = {"fwd": ("rsa", "rsb"), "rev": ("rsb", "rsa")}
TOP = 5
BAND = (7e9, 13e9)


def read_print_all(folder, name):
    """Lines 'key = value' of ngspice's print all, as (key, value) pairs."""
    path = need_file(folder, name)
    pairs = []
    for number, line in enumerate(read_lines(path), 1):
        key, equals, value = line.partition(" = ")
        if not equals:
            raise MeasError(f"{path}:{number}: expected 'key = value', got {line[:60]!r}")
        pairs.append((key.strip(), to_float(value.strip(), f"{path}:{number}")))
    return path, pairs


def device_totals(path, pairs):
    """Output noise densities (V/sqrt(Hz)) of whole devices.

    ngspice lists each device's total as onoise_NAME and its parts as
    onoise_NAME_PART, where a part name may repeat, so a key that extends
    another key is a part.
    """
    densities = sorted((key[len("onoise_"):], value) for key, value in pairs if key.startswith("onoise_"))
    totals = {}
    for name, value in densities:
        if any(name.startswith(other + "_") for other in totals):
            continue
        if name in totals:
            raise MeasError(f"{path}: key 'onoise_{name}' given twice")
        totals[name] = value
    if "spectrum" not in totals:
        raise MeasError(f"{path}: missing key 'onoise_spectrum'")
    return totals


def group_of(device):
    """Collapse the unit index of repeated instances: xa1.xi7.xq -> xa1.xi*.xq."""
    path = re.sub(r"^[a-z]\.(xdut\.)?(xcore\.)?", "", device)
    return re.sub(r"\.(x[a-z]+)\d+(?=\.)", r".\1*", path)


def run_temperature(folder):
    """Circuit temperature of the run in kelvin, as the deck printed it."""
    path, pairs = read_print_all(folder, "noise_temp.txt")
    values = [value for key, value in pairs if key == "v(tempk)"]
    if len(values) != 1:
        raise MeasError(f"{path}: expected one 'v(tempk)' line")
    if not 200 < values[0] < 420:
        raise MeasError(f"{path}: temperature {values[0]:.4g} K is outside 200 to 420 K")
    return values[0]


def noise_factor(path, total, source, load, kelvin):
    """Noise factor referred to a 290 K source, from output noise powers."""
    # F is all output noise but the load's over the source resistor's own.
    factor = (total - load) / source
    if np.min(factor) < 1 - 1e-6:
        raise MeasError(f"{path}: noise factor {np.min(factor):.4g} is below 1")

    # Refer to a 290 K source: .noise gives the source resistor the run's temperature.
    return 1 + (factor - 1) * kelvin / 290


def noise_figure(folder, direction, kelvin):
    path, pairs = read_print_all(folder, f"noise_{direction}.txt")
    source, load = PORTS[direction]
    totals = device_totals(path, pairs)
    total = totals.pop("spectrum") ** 2
    for port in (source, load):
        if port not in totals:
            raise MeasError(f"{path}: missing key 'onoise_{port}'")

    factor = noise_factor(path, total, totals[source] ** 2, totals[load] ** 2, kelvin)

    # Report the largest groups of devices
    groups = {}
    for device, density in totals.items():
        if device not in (source, load):
            groups[group_of(device)] = groups.get(group_of(device), 0) + density ** 2
    added = total - totals[source] ** 2 - totals[load] ** 2
    print(f"{path.name}: largest of {len(groups)} noise groups, share of the added noise:", file=sys.stderr)
    for name in sorted(groups, key=groups.get, reverse=True)[:TOP]:
        print(f"  {name} {100 * groups[name] / added:.1f} %", file=sys.stderr)
    return 10 * math.log10(factor)


def band_figure(folder, direction, kelvin):
    """Frequencies and noise figures in dB of the band sweep, 290 K source."""
    source, load = (f"onoise_{port}" for port in PORTS[direction])
    rec = read_wrdata(folder, f"noise_band_{direction}.dat", ["onoise_spectrum", source, load],
                      scale="frequency")
    f = rec.t
    if f[0] > BAND[0] * (1 + 1e-9) or f[-1] < BAND[1] * (1 - 1e-9):
        raise MeasError(f"{rec.path}: the sweep {f[0]:.4g} to {f[-1]:.4g} Hz does not cover "
                        f"{BAND[0]:.4g} to {BAND[1]:.4g} Hz")
    if np.any(rec[source] <= 0):
        raise MeasError(f"{rec.path}: no noise from the source resistor {source}")
    factor = noise_factor(rec.path, rec["onoise_spectrum"] ** 2, rec[source] ** 2, rec[load] ** 2, kelvin)
    return f, 10 * np.log10(factor)


def run(folder):
    kelvin = run_temperature(folder)
    return [
        ("nf_fwd_db", noise_figure(folder, "fwd", kelvin)),
        ("nf_rev_db", noise_figure(folder, "rev", kelvin)),
    ]
