"""Prints the results table of a signoff run, one column a corner, for the README and the datasheet.

The results tables in README.md and doc/datasheet.rst were printed by this script from the run
that they name, and pasted in.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
NETLISTS = {"schematic": "schematic", "layout": "extracted"}


def limits(configuration):
    rows = {}
    path = ROOT / configuration
    while path:
        data = tomllib.loads(path.read_text())
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
        path = ROOT / data["include"] if "include" in data else None
    return rows


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return f"at least {spec['min']:g}"


def read_values(folder):
    values = {}
    with open(Path(folder) / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            row = values.setdefault(record["row"], {"unit": record["unit"], "netlists": set()})
            row[record["where"]] = float(record["value"])
            row["netlists"].add(NETLISTS.get(record["netlist"], record["netlist"]))
    return values


def table(folder, configuration):
    specs = limits(configuration)
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | From |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, row in read_values(folder).items():
        figures = [f"{row[corner]:.4g}" if corner in row else "" for corner in CORNERS]
        spec = specs.get(name, {})
        limit = limit_text(spec) if spec else ""
        if spec.get("statistic"):
            limit += f" ({spec['statistic']}, {spec.get('samples')} samples)"
        lines.append(f"| {name} | {limit} | {row['unit']} | " + " | ".join(figures)
                     + f" | {', '.join(sorted(row['netlists']))} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results.py build/signoff/NAME/spec signoff/NAME.toml")
    print(table(sys.argv[1], sys.argv[2]))
