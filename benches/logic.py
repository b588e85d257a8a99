"""The controller's self-checking Verilator bench and its Icarus reset test, built from rtl/."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "pelreadout_cal.sv"
BENCH = ROOT / "benches" / "logic_bench.sv"
RESET_TEST = ROOT / "benches" / "logic_reset.sv"
TOOLS = ("verilator", "iverilog", "vvp")
BUILD_SECONDS = 900
RUN_SECONDS = 300


class BenchError(RuntimeError):
    pass


def count(text, name):
    """Reads the one line 'name = N' of a simulation's output, N a whole number."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise BenchError(f"no {name} line in the simulation output")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} {name} lines in the simulation output")
    match = re.fullmatch(rf"{name}\s*=\s*([0-9]+)", lines[0])
    if not match:
        raise BenchError(f"garbled figure line: {lines[0]}")
    return int(match.group(1))


def cases_run(text):
    match = re.search(r"^ran ([0-9]+) cases$", text, re.MULTILINE)
    if not match or int(match.group(1)) == 0:
        raise BenchError("the bench did not report the cases it ran")
    return int(match.group(1))


def run_tool(command, folder, log_name, seconds):
    log = folder / log_name
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} took longer than {seconds} s") from error
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return result.stdout


def verilator_bench(folder):
    build = folder / "verilator"
    build.mkdir(exist_ok=True)
    run_tool(["verilator", "--binary", "--timing", "-j", "2", "--top-module", "logic_bench",
              "-Mdir", str(build), "-o", "logic_bench", str(CONTROLLER), str(BENCH)],
             folder, "verilator_build.log", BUILD_SECONDS)
    output = run_tool([str(build / "logic_bench")], folder, "logic_bench.log", RUN_SECONDS)
    for line in output.splitlines():
        if line.startswith("FAIL "):
            print(line)
    print(f"logic bench: {cases_run(output)} cases")
    return count(output, "failures")


def icarus_reset(folder):
    image = folder / "logic_reset.vvp"
    run_tool(["iverilog", "-g2012", "-s", "logic_reset", "-o", str(image), str(CONTROLLER), str(RESET_TEST)],
             folder, "iverilog.log", BUILD_SECONDS)
    output = run_tool(["vvp", "-n", str(image)], folder, "logic_reset.log", RUN_SECONDS)
    for line in output.splitlines():
        if line.startswith("unknown after reset"):
            print(line)
    return count(output, "unknown_outputs")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError("not installed: " + ", ".join(missing))

    failures = verilator_bench(folder)
    unknown_outputs = icarus_reset(folder)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
