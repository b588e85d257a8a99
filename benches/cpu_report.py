"""Prints the analysis CPU time of every bench of a signoff run, summed from the logs of its ngspice runs."""

import math
import re
import sys
from pathlib import Path

CPU_TIME = re.compile(r"^Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.MULTILINE)
RESET = re.compile(r"^Reset re-loads circuit\b.*$", re.MULTILINE)
SAMPLE = re.compile(r"_sample_\d+$")

# whole-channel transients: bench and the stem of the deck that holds the transient
TRANSIENTS = {("channel", "run"), ("frame", "run"), ("model", "agreement")}
BUDGET_SECONDS = 120


class ReportError(ValueError):
    pass


def cpu_seconds(text):
    """ngspice's count is cumulative until a reset reloads the circuit and starts it again, so the
    last line before each reset and at the end are summed, and each stretch must have one."""
    stretches = RESET.split(text)
    total = 0.0
    for index, stretch in enumerate(stretches):
        found = CPU_TIME.findall(stretch)
        if not found:
            raise ReportError("no CPU time" if len(stretches) == 1 else f"no CPU time in stretch {index + 1} of {len(stretches)}")
        try:
            seconds = float(found[-1])
        except ValueError:
            raise ReportError(f"garbled CPU time {found[-1]!r}") from None
        if not math.isfinite(seconds) or seconds < 0:
            raise ReportError(f"garbled CPU time {found[-1]!r}")
        total += seconds
    return total


def ngspice_logs(folder):
    """Each log that lies beside a deck of the same name, as signoff and spice.run write them."""
    return sorted(log for log in Path(folder).rglob("*.log") if log.with_suffix(".sp").is_file())


def place(log, folder):
    """Bench, corner folder and fault of a log, from spec/BENCH/CORNER and faults/NAME in its path."""
    parts = log.relative_to(folder).parts
    fault = next((part for parent, part in zip(parts, parts[1:]) if parent == "faults"), None)
    if "spec" in parts[:-3]:
        index = len(parts) - 1 - parts[::-1].index("spec")
        return parts[index + 1], parts[index + 2], fault
    return "/".join(parts[:-1]) or ".", "", fault


def label(bench, corner, fault):
    text = f"{bench} {corner}".strip()
    return text + (f" under fault {fault}" if fault else "")


def main(folder):
    folder = Path(folder)
    logs = ngspice_logs(folder) if folder.is_dir() else []
    if not logs:
        print(f"cpu report: no ngspice logs under {folder}", file=sys.stderr)
        return 1

    status = 0
    benches, transients = {}, []
    for log in logs:
        bench, corner_folder, fault = place(log, folder)
        try:
            seconds = cpu_seconds(log.read_text(errors="replace"))
        except ReportError as error:
            print(f"cpu report: {label(bench, corner_folder, fault)}: {error} in {log}", file=sys.stderr)
            status = 1
            continue
        key = (bench, SAMPLE.sub("", corner_folder), fault)
        total, runs = benches.get(key, (0.0, 0))
        benches[key] = (total + seconds, runs + 1)
        if (bench, log.stem) in TRANSIENTS:
            transients.append((seconds, label(bench, corner_folder, fault)))

    # per bench and corner, samples summed into their corner
    for key in sorted(benches, key=lambda key: (key[2] or "", key[0], key[1])):
        seconds, runs = benches[key]
        print(f"cpu report: {label(*key)}: {seconds:.1f} s of CPU in {runs} ngspice runs")
    seconds = sum(total for total, _ in benches.values())
    runs = sum(count for _, count in benches.values())
    print(f"cpu report: whole run: {seconds:.1f} s of CPU in {runs} ngspice runs, {seconds / 60:.1f} minutes")

    # whole-channel transients against their budget
    for seconds, name in transients:
        note = "" if seconds <= BUDGET_SECONDS else f", over the {BUDGET_SECONDS} s budget"
        print(f"cpu report: transient {name}: {seconds:.1f} s of CPU{note}")
    if transients:
        seconds, name = max(transients)
        print(f"cpu report: slowest transient: {name}, {seconds:.1f} s of CPU")
    return status


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cpu_report.py build/signoff/NAME")
    sys.exit(main(sys.argv[1]))
