"""Every specification row at typical and at its worst corner"""
import csv
import sys
from pathlib import Path

from .table import limit_of, netlist_of, rows_of


def corner_of(where):
    """The corner that a record's place starts with, as in "tt sample 3" or
    "slow_hot dir_margin=0.3"."""
    return where.replace(",", " ").split()[0]


def nearest_limit(row, values):
    """The value nearest the row's limit: the largest against a maximum."""
    return max(values) if "max" in row else min(values)


def collect(config, values_csv):
    rows = rows_of(config)
    path = Path(values_csv)
    if not path.is_file():
        raise SystemExit(f"rows: {path}: missing file")
    found = {}
    for record in csv.DictReader(path.open()):
        if record["row"] not in rows:
            continue
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise SystemExit(f"rows: {path}: row {record['row']}: value {record['value']!r}")
        found.setdefault(record["row"], []).append((corner_of(record["where"]), value, record))
    missing = [name for name in rows if name not in found]
    if missing:
        raise SystemExit(f"rows: {path}: no values for {', '.join(missing)}")
    return rows, found


def table(config, values_csv, run):
    rows, found = collect(config, values_csv)
    lines = [f".. Written by make rows (meas/rows.py) from {values_csv}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Bench", "     - tt", "     - Worst", "     - At", "     - Limit",
             "     - Netlist"]
    # Group the rows by bench, in the order that the configuration gives them
    order = sorted(rows.items(), key=lambda item: item[1]["figure"].split(".", 1)[0])
    for name, row in order:
        entries = found[name]
        bench = row["figure"].split(".", 1)[0]
        unit = f" {row['unit']}" if row.get("unit") else ""
        typical = [value for corner, value, _ in entries if corner == "tt"]
        worst = nearest_limit(row, [value for _, value, _ in entries])
        at = sorted({record["where"] for _, value, record in entries if value == worst})
        lines += [f"   * - {name}", f"     - {bench}",
                  f"     - {nearest_limit(row, typical):.4g}{unit}" if typical else "     - not run",
                  f"     - {worst:.4g}{unit}", f"     - {', '.join(at)}",
                  f"     - {limit_of(row)}{unit}",
                  f"     - {netlist_of(bench, entries[0][2]['netlist'])}"]
    lines += ["", f"Every row of ``signoff/cauda.toml`` from ``{run}``. Rows with mismatch",
              "samples give the sample nearest the limit, and a statistic row its statistic.", ""]
    print(f"rows: {len(rows)} rows", file=sys.stderr)
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        raise SystemExit("usage: python3 -m meas.rows CONFIG VALUES_CSV RUN TABLE")
    config, values_csv, run, target = argv
    Path(target).write_text(table(config, values_csv, run))
    print(f"rows: wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    main()
