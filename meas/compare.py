"""Schematic against extracted figures for the documents"""
import csv
import sys
from pathlib import Path

from .table import rows_of

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
ROWS = ("s21_fwd", "s21_rev", "flat_fwd", "s11_fwd", "s22_fwd", "s12_fwd", "k_fwd", "k_rev",
        "p1db_fwd", "p1db_rev", "vc_peak", "idd", "s21_tempco",
        "nf_fwd", "switch_vc_peak")
HEADER = """.. Written by make compare (python3 -m meas.compare) from the runs named
   below; edit the generator, not this file.

"""


def read_runs(folder, prefix):
    """Values by row and corner from the values.csv of every run under folder/prefix.*"""
    values = {}
    paths = sorted(Path(folder).glob(f"{prefix}.*/spec/values.csv"))
    if not paths:
        raise SystemExit(f"compare: no runs {prefix}.* under {folder}")
    for path in paths:
        for record in csv.DictReader(path.open()):
            corner = record["where"].split()[0].rstrip(",")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return values


def worst(row, numbers):
    return max(numbers) if "max" in row else min(numbers)


def cell(row, by_corner):
    """Typical value and the worst corner, as 'tt / worst (corner)'."""
    corners = row.get("corners", CORNERS)
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        raise SystemExit(f"compare: row {row['name']} has no value at {', '.join(missing)}")
    each = {corner: worst(row, by_corner[corner]) for corner in corners}
    corner = max(corners, key=each.get) if "max" in row else min(corners, key=each.get)
    return f"{each['tt']:.3g} / {each[corner]:.3g} ({corner})"


def table(config, folder, names=ROWS):
    rows = rows_of(config)
    schematic = read_runs(folder, "schematic")
    extracted = read_runs(folder, "extracted")
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Schematic, tt / worst", "     - Extracted, tt / worst"]
    for name in names:
        row = rows[name]
        if name not in schematic or name not in extracted:
            raise SystemExit(f"compare: row {name} is missing from the runs")
        limit = " and ".join(([f"at least {row['min']:g}"] if "min" in row else [])
                             + ([f"at most {row['max']:g}"] if "max" in row else []))
        unit = f" {row['unit']}" if row.get("unit") else ""
        lines += [f"   * - ``{name}``", f"     - {limit}{unit}",
                  f"     - {cell(row, schematic[name])}", f"     - {cell(row, extracted[name])}"]
    print(f"compare: {len(names)} rows", file=sys.stderr)
    return "\n".join(lines) + "\n"


def main():
    config, folder, out = sys.argv[1:4]
    Path(out).write_text(HEADER + table(config, folder))


if __name__ == "__main__":
    main()
