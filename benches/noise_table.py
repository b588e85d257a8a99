"""Per-device output noise from ngspice's noise summary, grouped by block."""

import re
import sys
from pathlib import Path

from spice import BenchError

TOTAL = re.compile(r"^onoise_total\s*=\s*(\S+)$")
MOSFET = re.compile(r"^onoise_total\.m\.(?P<path>.+)\.m[^.]+\s*=\s*(?P<value>\S+)$")
KIT_RESISTOR = re.compile(r"^onoise_total_r\.(?P<path>.+)\.(?:rbody|rhead)\s*=\s*(?P<value>\S+)$")
PLAIN_RESISTOR = re.compile(r"^onoise_total_(?P<path>r[a-z0-9]+)\s*=\s*(?P<value>\S+)$")
PART = re.compile(r"^(?:inoise|onoise)\S*\s*=\s*\S+$")

BLOCKS = {
    "xpre": "preamp",
    "xdac": "trim DAC",
    "xsw": "input switch",
    "xbias": "bias",
    "xpost": "postamp",
    "xladder": "ladder",
    "xfilter": "filter resistors and switches",
    "xfamp": "filter amplifier",
    "xdrv": "driver",
    "xtune": "tuner",
    "xtlatch": "tune latch",
    "xolatch": "offset latch",
    "xchin": "input chopper",
    "xdacb": "second trim DAC",
    "xclk": "chopping clock",
    "xlpf": "latch low-pass",
}

BENCH_NAMES = {"rdet": "700 ohm source"}


def number(text, line):
    try:
        return float(text)
    except ValueError as error:
        raise BenchError(f"unreadable noise figure in: {line}") from error


def read_summary(text):
    """Returns the total output noise and each device's integrated output noise, both in V rms."""
    total = None
    devices = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line or not line.startswith(("inoise", "onoise")):
            continue
        if not PART.match(line):
            raise BenchError(f"unparsed noise summary line: {line}")
        if (match := TOTAL.match(line)):
            total = number(match.group(1), line)
            continue
        for pattern in (MOSFET, KIT_RESISTOR, PLAIN_RESISTOR):
            match = pattern.match(line)
            if match:
                value = number(match.group("value"), line)
                path = match.group("path")
                devices[path] = (devices.get(path, 0.0) ** 2 + value ** 2) ** 0.5
                break
    if total is None:
        raise BenchError("the noise summary has no onoise_total")
    if not devices:
        raise BenchError("the noise summary lists no device")
    summed = sum(value ** 2 for value in devices.values()) ** 0.5
    if abs(summed - total) > 0.01 * total:
        raise BenchError(f"devices sum to {summed:.4g} V rms against a total of {total:.4g}")
    return total, devices


def block_of(path):
    parts = path.split(".")
    if parts[0] == "xcore" and len(parts) > 2:
        return BLOCKS.get(parts[1], parts[1])
    if parts[0] == "xcore":
        return "core"
    return BENCH_NAMES.get(parts[0], "bench " + parts[0])


def by_block(devices):
    blocks = {}
    for path, value in devices.items():
        name = block_of(path)
        blocks[name] = (blocks.get(name, 0.0) ** 2 + value ** 2) ** 0.5
    return blocks


def preamp_and_chain(devices):
    """The preamp's share of the output noise, and that of every other block of the core."""
    preamp = chain = 0.0
    for path, value in devices.items():
        if not path.startswith("xcore."):
            continue
        # the input chopper sits at the preamp's gates, inside its share of the budget
        if block_of(path) in ("preamp", "input chopper"):
            preamp += value ** 2
        else:
            chain += value ** 2
    return preamp ** 0.5, chain ** 0.5


def table(total, devices, largest=15):
    blocks = by_block(devices)
    lines = [f"{'block':32s} {'uV rms':>8s}"]
    for name, value in sorted(blocks.items(), key=lambda item: -item[1]):
        if value >= 0.005 * total:
            lines.append(f"{name:32s} {value * 1e6:8.1f}")
    lines.append(f"{'total':32s} {total * 1e6:8.1f}")
    lines += ["", f"{'device':32s} {'uV rms':>8s}"]
    for path, value in sorted(devices.items(), key=lambda item: -item[1])[:largest]:
        lines.append(f"{path:32s} {value * 1e6:8.1f}")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        raise BenchError("usage: noise_table.py NOISE_SUMMARY")
    path = Path(arguments[0])
    if not path.is_file():
        raise BenchError(f"no noise summary {path}")
    total, devices = read_summary(path.read_text())
    print(table(total, devices))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"noise table failed: {error}", file=sys.stderr)
        sys.exit(1)
