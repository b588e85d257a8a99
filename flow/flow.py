"""The calibration controller through the stock OpenROAD flow, judged one Liberty corner at a time."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "pelreadout_cal.sdc"
DESIGN = "pelreadout_cal"
PLATFORM = "sky130hd"
CORNERS = {"slow": "ss", "fast": "ff"}
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)

JUDGE = """\
read_liberty {library}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

if {{![check_setup -verbose]}} {{
    puts "timing judge: the constraints leave paths unchecked"
    exit 1
}}

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
write_sdc {constraints}
"""


class FlowError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text(errors="replace")


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"garbled number {text!r} in {source}") from None
    # the timer prints INF where no path is timed
    if not math.isfinite(value):
        raise FlowError(f"{text} in {source} is not a finite number")
    return value


def worst_slacks(path):
    """Setup and hold slack in ns from a report_worst_slack pair."""
    found = {}
    for match in WORST_SLACK.finditer(read_text(path)):
        if match.group(1) in found:
            raise FlowError(f"two worst {match.group(1)} slacks in {path}")
        found[match.group(1)] = number(match.group(2), path)
    missing = {"max", "min"} - found.keys()
    if missing:
        raise FlowError(f"no worst {' or '.join(sorted(missing))} slack in {path}")
    return found["max"], found["min"]


def derate_pct(path):
    """Smallest design-wide derate, early or late, on cell and net delays of clock and data paths."""
    factors = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate" or "-cell_check" in words or "[" in line:
            continue
        value = number(words[-1], path)
        kinds = [word for word in ("-cell_delay", "-net_delay") if word in words] or ["-cell_delay", "-net_delay"]
        paths = [word for word in ("-clock", "-data") if word in words] or ["-clock", "-data"]
        edges = [word for word in ("-early", "-late") if word in words] or ["-early", "-late"]
        for key in product(kinds, paths, edges):
            factors[key] = value
    missing = [" ".join(key) for key in product(("-cell_delay", "-net_delay"), ("-clock", "-data"), ("-early", "-late"))
               if key not in factors]
    if missing:
        raise FlowError(f"no derate for {', '.join(missing)} in {path}")
    return min(100 * (1 - value) if key[2] == "-early" else 100 * (value - 1) for key, value in factors.items())


def metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"garbled metrics {path}: {error}") from None


def metric(values, name, source):
    value = values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"no number for {name} in {source}")
    return value


def route_violations(report, metrics_path):
    """Violations left by the detailed router, counted in its report and checked against its metrics."""
    listed = sum(1 for line in read_text(report).splitlines() if line.startswith("violation type:"))
    counted = metric(metrics(metrics_path), "detailedroute__route__drc_errors", metrics_path)
    if counted != listed:
        raise FlowError(f"{report} lists {listed} violations where {metrics_path} counts {counted}")
    return listed


def design_size(metrics_path):
    values = metrics(metrics_path)
    return {"die_area_um2": metric(values, "finish__design__die__area", metrics_path),
            "instances": metric(values, "finish__design__instance__count__stdcell", metrics_path)}


def flow_environment():
    # an outer make -j would otherwise hand its job slots to the flow's make
    return {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def make(work, targets, log):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is unset")
    command = ["make", "--no-print-directory", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=2", *targets]
    result = subprocess.run(command, env=flow_environment(), capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} failed (exit {result.returncode}), see {log}")
    return result.stdout


def corner_libraries(work):
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    text = make(work, [f"print-{name}" for name in names], work / "libraries.log")
    libraries = {}
    for corner, name in zip(CORNERS, names):
        match = re.search(rf"^{name}: (.+)$", text, re.MULTILINE)
        if not match or not all(Path(file).is_file() for file in match.group(1).split()):
            raise FlowError(f"no Liberty for the {corner} corner in the flow's {name}")
        libraries[corner] = match.group(1).split()
    return libraries


def judge(results, folder, corner, libraries):
    report = folder / f"timing_{corner}.rpt"
    constraints = folder / f"constraints_{corner}.sdc"
    script = folder / f"timing_{corner}.tcl"
    script.write_text(JUDGE.format(library="\nread_liberty ".join(libraries), odb=results / "6_final.odb",
                                   sdc=SDC, spef=results / "6_final.spef", constraints=constraints))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "2", str(script)],
                            capture_output=True, text=True)
    report.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the {corner} timing judge failed (exit {result.returncode}), see {report}")
    warnings = [line for line in report.read_text().splitlines() if re.match(r"\[?warning", line, re.IGNORECASE)]
    if warnings:
        raise FlowError(f"the {corner} timing judge warned: {warnings[0]}")
    return report, constraints


def body():
    signoff = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff) / "flow" if signoff else ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    libraries = corner_libraries(work)
    make(work, ["finish"], work / "flow.log")

    results, reports, logs = (work / kind / PLATFORM / DESIGN / "base" for kind in ("results", "reports", "logs"))
    figures = {"route_violations": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")}

    # one corner loaded a session, on the routed odb and its extraction
    derates = []
    for corner, short in CORNERS.items():
        report, constraints = judge(results, work, corner, libraries[corner])
        figures[f"setup_slack_{short}_ns"], figures[f"hold_slack_{short}_ns"] = worst_slacks(report)
        derates.append(derate_pct(constraints))
    figures["derate_pct"] = min(derates)
    figures.update(design_size(logs / "6_report.json"))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        body()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
