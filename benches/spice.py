"""Running ngspice from the command benches and reading what it writes."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def run(deck_text, folder, name):
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"ngspice reported an error on {deck}: {line.strip()}")
    return result.stdout


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing from the simulation output: " + ", ".join(missing))
    return found


def load_numbers(path, columns, rows=None):
    """Reads a whitespace table of numbers and checks its shape."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"garbled data file {path}: {error}") from error
    wrong_rows = data.shape[0] < 2 if rows is None else data.shape[0] != rows
    if wrong_rows or data.shape[1] != columns:
        expected = f"{rows} rows of " if rows else ""
        raise BenchError(f"data file {path} has shape {data.shape}, expected {expected}{columns} columns")
    return data


def read_table(path, columns):
    """Reads a wrdata file whose columns alternate x and y, and returns x with each y."""
    data = load_numbers(path, 2 * columns)
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(body):
    try:
        body()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
