"""Results table for the README"""
import csv
import re
import sys
import tomllib
from pathlib import Path

START = "<!-- results: written by make sim from the runs of signoff sim -->"
END = "<!-- end of results -->"


# signoff names the netlists of a configured run "configured": every listed
# cell with a layout is extracted. The ind bench simulates only the inductor
# model, which is no cell.
NETLISTS = {"configured": "extracted", "layout": "extracted", "schematic": "schematic"}
MODEL_ONLY = {"ind"}


def netlist_of(bench, name):
    if bench in MODEL_ONLY:
        return "model only"
    if name not in NETLISTS:
        raise SystemExit(f"table: unknown netlist {name!r} in the {bench} runs")
    return NETLISTS[name]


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


def worst(row, values):
    """The sample nearest its limit: the largest against a maximum, else the smallest."""
    return max(values) if "max" in row else min(values)


def table(config, runs):
    rows = rows_of(config)
    lines = ["| Row | Bench | Figure | Typical | Limit | Unit | Netlist |", "|---|---|---|---|---|---|---|"]
    for path in sorted(Path(runs).glob("*.sim.*/spec/values.csv")):
        found = {}
        for record in csv.DictReader(path.open()):
            if record["row"] in rows and record["where"].split()[0].rstrip(",") == "tt":
                found.setdefault(record["row"], []).append(record)
        for name, records in found.items():
            row = rows[name]
            bench, figure = row["figure"].split(".", 1)
            value = worst(row, [float(record["value"]) for record in records])
            samples = f" (worst of {len(records)} samples)" if len(records) > 1 else ""
            samples = f" ({records[0]['where'].split(', ', 1)[1]})" if ", " in records[0]["where"] else samples
            lines.append(f"| {name} | {bench} | {figure} | {value:.4g}{samples} | {limit_of(row)} "
                         f"| {records[0]['unit'] or row.get('unit', '')} | {netlist_of(bench, records[0]['netlist'])} |")
    if len(lines) == 2:
        raise SystemExit(f"table: no typical values under {runs}: run make sim first")
    print(f"table: {len(lines) - 2} typical figures", file=sys.stderr)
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
