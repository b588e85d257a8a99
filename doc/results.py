"""Prints the results table of a signoff run, one column a corner, for the README and the datasheet.

The results tables in README.md and doc/datasheet.rst, and the datasheet's tables of the
model's fitted values and of the distortion bench, were printed by this script from the run
that they name, and pasted in.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
NETLISTS = {"schematic": "schematic", "layout": "extracted"}

# rows whose figure is not a transistor simulation's, by row and then by the bench that prints it
ROW_SOURCES = {"code_agreement": "model against a transistor calibration on the {netlists}"}
SOURCES = {
    "model": "model, fitted to block runs on the {netlists}",
    "model_yield": "model, fitted to block runs on the {netlists}",
    "distortion": "model, fitted to DC sweeps on the {netlists}",
    "logic": "RTL in Verilator and Icarus",
    "flow": "OpenROAD flow on sky130_fd_sc_hd",
}


def configuration_files(configuration):
    """The configuration's own data and that of every file it includes."""
    pending, files = [configuration], []
    while pending:
        data = tomllib.loads((ROOT / pending.pop()).read_text())
        files.append(data)
        included = data.get("include", [])
        pending.extend([included] if isinstance(included, str) else included)
    return files


def limits(configuration):
    return {spec["name"]: spec for data in configuration_files(configuration) for spec in data.get("spec", [])}


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return f"at least {spec['min']:g}"


def drawn_cells(configuration):
    return [cell["name"] for data in configuration_files(configuration)
            for cell in data.get("cell", []) if cell.get("layout")]


def corner_of(where):
    """tt from "tt", "tt sample 3" or "tt, sigma of 30 samples"."""
    return where.split(",")[0].split(" ")[0]


def read_values(folder):
    """Each row's figure at each corner, the largest in magnitude where samples give several."""
    values = {}
    with open(Path(folder) / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            row = values.setdefault(record["row"], {"unit": record["unit"], "netlists": set()})
            corner, value = corner_of(record["where"]), float(record["value"])
            if corner not in row or abs(value) > abs(row[corner]):
                row[corner] = value
            row["netlists"].add(NETLISTS.get(record["netlist"], record["netlist"]))
    return values


def rows(folder, configuration):
    specs = limits(configuration)
    drawn = drawn_cells(configuration)
    for name, row in read_values(folder).items():
        spec = specs.get(name, {})
        limit = limit_text(spec) if spec else ""
        if spec.get("statistic"):
            limit += f" ({spec['statistic']} of {spec.get('samples')})"
        figures = [f"{row[corner]:.4g}" if corner in row else "" for corner in CORNERS]
        netlists = ", ".join(sorted(row["netlists"]))
        if netlists == "schematic" and drawn:
            netlists += ", " + " and ".join(cell.removeprefix("pelreadout_") for cell in drawn) + " extracted"
        bench = spec.get("figure", "").split(".")[0]
        source = ROW_SOURCES.get(name, SOURCES.get(bench, "{netlists}")).format(netlists=netlists)
        yield [name, limit, row["unit"], *figures, source]


def markdown(folder, configuration):
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | From |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows(folder, configuration)]
    return "\n".join(lines)


def restructured(folder, configuration):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [["Row", "Limit", "Unit", *CORNERS, "From"], *rows(folder, configuration)]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def bench_figures(folder, bench, names):
    """Figures that a command bench printed at each corner, from its command.log."""
    table = {}
    for corner in CORNERS:
        # a row with settings of its own, such as vdd, runs in a folder named after them too
        runs = [Path(folder) / bench / corner] + sorted((Path(folder) / bench).glob(f"{corner}_vdd_*"))
        runs = [run for run in runs if run.is_dir()]
        if len(runs) != 1:
            raise FileNotFoundError(f"{len(runs)} runs of {bench} at {corner} under {folder}")
        log = runs[0] / "command.log"
        try:
            table[corner] = spice.figures(log.read_text(), names)
        except spice.BenchError as error:
            raise ValueError(f"{log}: {error}") from error
    return table


def bench_table(folder, bench, names):
    table = bench_figures(folder, bench, names)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for name in names:
        lines.append(f"   * - {name}")
        lines += [f"     - {table[corner][name]:.4g}" for corner in CORNERS]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) >= 4 and sys.argv[1] == "bench":
        print(bench_table(sys.argv[2], sys.argv[3], sys.argv[4:]))
    elif len(sys.argv) == 4 and sys.argv[1] in ("markdown", "rst"):
        print((markdown if sys.argv[1] == "markdown" else restructured)(*sys.argv[2:]))
    else:
        sys.exit("usage: results.py markdown|rst build/signoff/NAME/spec signoff/NAME.toml\n"
                 "       results.py bench build/signoff/NAME/spec BENCH FIGURE...")
