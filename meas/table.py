"""Results table for the README"""
import csv
import re
import sys
import tomllib
from pathlib import Path

START = "<!-- results: written by make sim from the runs of signoff sim -->"
END = "<!-- end of results -->"


def rows_of(config):
    """Spec rows by name, from a configuration and the files that it includes."""
    rows, todo = {}, [Path(config)]
    while todo:
        table = tomllib.loads(todo.pop().read_text())
        todo += [Path(table["include"])] if "include" in table else []
        rows |= {row["name"]: row for row in table.get("spec", [])}
    return rows


def limit_of(row):
    parts = ([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else [])
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def table(config, runs):
    rows = rows_of(config)
    lines = ["| Row | Bench | Figure | Typical | Limit | Unit | Netlist |", "|---|---|---|---|---|---|---|"]
    found = 0
    for path in sorted(Path(runs).glob("*.sim.*/spec/values.csv")):
        for record in csv.DictReader(path.open()):
            row = rows.get(record["row"])
            if row is None or record["where"] != "tt":
                continue
            bench, figure = row["figure"].split(".", 1)
            lines.append(f"| {record['row']} | {bench} | {figure} | {float(record['value']):.4g} | {limit_of(row)} "
                         f"| {record['unit'] or row.get('unit', '')} | {record['netlist']} |")
            found += 1
    if not found:
        raise SystemExit(f"table: no typical values under {runs}: run make sim first")
    print(f"table: {found} typical figures", file=sys.stderr)
    return "\n".join(lines)


def main():
    config, runs, readme = sys.argv[1:4]
    text = Path(readme).read_text()
    if START not in text or END not in text:
        raise SystemExit(f"table: {readme} has no results markers")
    new = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: f"{START}\n{table(config, runs)}\n{END}", text, flags=re.S)
    Path(readme).write_text(new)


if __name__ == "__main__":
    main()
