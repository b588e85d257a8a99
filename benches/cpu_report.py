"""Prints the analysis CPU time that ngspice gives for each whole-channel transient of a signoff run, the model's included."""

import re
import sys
from pathlib import Path

TRANSIENTS = ("channel/*/run.log", "frame/*/run.log", "model/*/agreement.log")
BUDGET_SECONDS = 180


def cpu_seconds(log):
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log.read_text(errors="replace"))
    return float(match.group(1)) if match else None


def main(folder):
    logs = sorted(log for pattern in TRANSIENTS for log in Path(folder).glob(f"**/{pattern}"))
    if not logs:
        print(f"cpu report: no channel or frame run logs under {folder}", file=sys.stderr)
        return 1
    status = 0
    for log in logs:
        seconds = cpu_seconds(log)
        # a fault's reruns sit under faults/NAME, so they are named apart from the clean runs
        fault = next((part for parent, part in zip(log.parts, log.parts[1:]) if parent == "faults"), None)
        run = f"{log.parent.parent.name} {log.parent.name}" + (f" under fault {fault}" if fault else "")
        if seconds is None:
            print(f"cpu report: {run}: no CPU time in {log}", file=sys.stderr)
            status = 1
            continue
        note = "" if seconds <= BUDGET_SECONDS else f", over the {BUDGET_SECONDS} s budget"
        print(f"cpu report: {run}: {seconds:.1f} s of CPU{note}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
