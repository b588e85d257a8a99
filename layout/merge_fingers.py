#!/usr/bin/env python3
"""Merges the parallel fingers of a flat extracted netlist into one device of the summed width and finger count."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}]+)")
KIT_MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"

# a device with any other parameter (sa, sb, sd, mult, m) is left as it is
MERGED = {"w", "l", "nf", "ad", "as", "pd", "ps", "nrd", "nrs"}

# The kit scales each corner's threshold shift by factors in 1/w and 1/(w l) of the whole
# device, so a merge may move that factor by this much at most. Merging the DAC's 0.5 um
# units would move it by 14 to 28% and bend the DAC's steps at every corner but tt.
TOLERANCE = 0.05


class MergeError(RuntimeError):
    pass


def number(text, line):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"unparsed value {text!r} in line: {line}")
    suffix = match.group(1)
    if suffix:
        return float(text[:-len(suffix)]) * SCALE[suffix.lower()]
    return float(text)


def format_number(value):
    return format(value, ".12g")


def statements(text):
    """Joins continuation lines and drops comments."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MergeError(f"continuation with nothing to continue: {raw}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


FUNCTIONS = {"__builtins__": {}, "sqrt": math.sqrt, "max": max, "min": min, "abs": abs,
             "floor": math.floor, "agauss": lambda *arguments: 0.0}


class Namespace(dict):
    """Names of a kit expression: the instance's size, the wrapper's own parameters, and the kit's globals."""

    def __init__(self, sizes, parameters):
        super().__init__(sizes)
        self.parameters = parameters

    def __missing__(self, name):
        if name in FUNCTIONS:
            raise KeyError(name)
        if name in self.parameters:
            value = evaluate(self.parameters[name], self)
        elif name.startswith("sw_vth0_") and not name.endswith("_mc"):
            value = 1.0
        else:
            value = 0.0
        self[name] = value
        return value


def evaluate(expression, namespace):
    return float(eval(expression.strip("{}").lower(), FUNCTIONS, namespace))


class Kit:
    """The kit's MOSFET wrappers, with the expression of each one's threshold shift."""

    def __init__(self, path):
        if not path.is_file():
            raise MergeError(f"no kit models at {path}")
        self.wrappers = {}
        name = None
        for statement in statements(path.read_text()):
            lower = statement.lower()
            if lower.startswith(".subckt"):
                name = lower.split()[1]
                self.wrappers[name] = {"parameters": {}, "elements": []}
            elif name is None:
                continue
            elif lower.startswith(".ends"):
                name = None
            elif lower.startswith(".param"):
                self.wrappers[name]["parameters"].update(
                    (key.lower(), value) for key, value in ASSIGNMENT.findall(statement))
            elif not lower.startswith("."):
                self.wrappers[name]["elements"].append(statement)

    def factor(self, model, width, length, fingers):
        """Returns what multiplies the kit's corner shift of the threshold, or None if it can't be known."""
        wrapper = self.wrappers.get(model.lower())
        if wrapper is None or len(wrapper["elements"]) != 1 or not wrapper["elements"][0].lower().startswith("m"):
            return None
        shift = dict((key.lower(), value) for key, value in ASSIGNMENT.findall(wrapper["elements"][0])).get("delvto")
        if shift is None:
            return 1.0
        sizes = {"w": width, "l": length, "nf": fingers, "mult": 1.0}
        try:
            return evaluate(shift, Namespace(sizes, wrapper["parameters"]))
        except (ArithmeticError, NameError, SyntaxError, TypeError, ValueError):
            return None


class Finger:
    def __init__(self, line, name, nodes, model, parameters):
        self.line = line
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.parameters = parameters

    def key(self):
        """Devices with the same key are exactly parallel and have equal fingers."""
        names = set(self.parameters)
        if not names <= MERGED or "w" not in names or "l" not in names:
            return None
        finger_width = self.parameters["w"] / self.parameters.get("nf", 1)
        return (self.model.lower(), self.gate, self.bulk, frozenset((self.drain, self.source)),
                format_number(self.parameters["l"]), format_number(finger_width), frozenset(names))

    def shorted(self):
        return self.drain == self.gate == self.source == self.bulk


def split_instance(line):
    """Returns the name, nodes, subcircuit and parameters of an X line."""
    tokens = line.split()
    positional = []
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or key.lower() in parameters:
                raise MergeError(f"unparsed parameter {token!r} in line: {line}")
            parameters[key.lower()] = number(value, line)
        elif parameters:
            raise MergeError(f"node or name after the parameters in line: {line}")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise MergeError(f"instance without nodes or subcircuit: {line}")
    return tokens[0], positional[:-1], positional[-1], parameters


def check_element(line):
    tokens = line.split()
    if len(tokens) < 4:
        raise MergeError(f"unparsed element line: {line}")
    for token in tokens[3:]:
        number(token.partition("=")[2] if "=" in token else token, line)


def merged_parameters(fingers):
    first = fingers[0]
    total = dict.fromkeys(("w", "nf", "ad", "as", "pd", "ps"), 0.0)
    conductance = {"nrd": 0.0, "nrs": 0.0}
    for finger in fingers:
        parameters = finger.parameters
        drain_side, source_side = ("s", "d") if finger.drain != first.drain else ("d", "s")
        total["w"] += parameters["w"]
        total["nf"] += parameters.get("nf", 1)
        total["ad"] += parameters.get("a" + drain_side, 0.0)
        total["as"] += parameters.get("a" + source_side, 0.0)
        total["pd"] += parameters.get("p" + drain_side, 0.0)
        total["ps"] += parameters.get("p" + source_side, 0.0)

        # diffusion squares add as conductances, because the kit's sheet resistance follows nf/w
        for name, side in (("nrd", drain_side), ("nrs", source_side)):
            squares = parameters.get("nr" + side)
            if squares is not None:
                conductance[name] = math.inf if squares == 0 else conductance[name] + 1 / squares

    values = {"w": total["w"], "l": first.parameters["l"], "nf": total["nf"]}
    for name in ("ad", "as", "pd", "ps"):
        if name in first.parameters:
            values[name] = total[name]
    for name in ("nrd", "nrs"):
        if name in first.parameters:
            values[name] = 0.0 if conductance[name] == math.inf else 1 / conductance[name]
    return values


def keeps_threshold(fingers, values, kit):
    merged = kit.factor(fingers[0].model, values["w"], values["l"], values["nf"])
    if merged is None:
        return False
    for finger in fingers:
        parameters = finger.parameters
        own = kit.factor(finger.model, parameters["w"], parameters["l"], parameters.get("nf", 1))
        if own is None or abs(merged - own) > TOLERANCE * abs(own):
            return False
    return True


def merge_group(fingers, kit):
    """Returns the lines that stand for a group of parallel fingers."""
    if len(fingers) == 1:
        return [fingers[0].line]
    values = merged_parameters(fingers)

    # a device with every terminal on one net carries nothing, so any merge of such is exact
    if not fingers[0].shorted() and not keeps_threshold(fingers, values, kit):
        return [finger.line for finger in fingers]

    first = fingers[0]
    order = list(first.parameters) + [name for name in values if name not in first.parameters]
    text = " ".join(f"{name}={format_number(values[name])}" for name in order)
    nodes = " ".join((first.drain, first.gate, first.source, first.bulk))
    return [f"{first.name} {nodes} {first.model} {text}"]


def merge(text, kit):
    """Returns the merged netlist and the device counts before and after."""
    groups = {}
    slots = []
    subcircuits = ends = 0

    for line in text.splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if not stripped or stripped.startswith("*"):
            slots.append(line)
        elif stripped.startswith("+"):
            raise MergeError(f"continuation line, which the extraction never writes: {line}")
        elif lower.startswith(".subckt") and len(stripped.split()) > 1:
            subcircuits += 1
            slots.append("* parallel fingers merged by layout/merge_fingers.py")
            slots.append(line)
        elif lower.startswith(".ends"):
            ends += 1
            slots.append(line)
        elif lower == ".end":
            slots.append(line)
        elif lower[0] in "cr":
            check_element(stripped)
            slots.append(line)
        elif lower[0] == "x":
            name, nodes, model, parameters = split_instance(stripped)
            if not MOSFET.match(model):
                slots.append([line])
                continue
            if len(nodes) != 4:
                raise MergeError(f"transistor without four nodes: {line}")
            finger = Finger(line, name, nodes, model, parameters)
            key = finger.key()
            if key is None:
                slots.append([line])
            elif key in groups:
                groups[key].append(finger)
            else:
                groups[key] = [finger]
                slots.append(groups[key])
        else:
            raise MergeError(f"unparsed line: {line}")

    if subcircuits != 1 or ends != 1:
        raise MergeError(f"expected one flat subcircuit, found {subcircuits} .subckt and {ends} .ends lines")

    output = []
    before = after = 0
    for slot in slots:
        if isinstance(slot, str):
            output.append(slot)
            continue
        lines = slot if isinstance(slot[0], str) else merge_group(slot, kit)
        before += len(slot)
        after += len(lines)
        output.extend(lines)
    return "\n".join(output) + "\n", before, after


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--models", type=Path, help=f"the kit's MOSFET models (default $PDK_ROOT/{KIT_MODELS})")
    arguments = parser.parse_args(argv[1:])

    try:
        models = arguments.models
        if models is None:
            if not os.environ.get("PDK_ROOT"):
                raise MergeError("PDK_ROOT is unset and no --models given")
            models = Path(os.environ["PDK_ROOT"]) / KIT_MODELS
        if not arguments.extracted.is_file():
            raise MergeError(f"no extracted netlist at {arguments.extracted}")
        text, before, after = merge(arguments.extracted.read_text(), Kit(models))
    except MergeError as error:
        print(f"merge_fingers: {arguments.extracted}: {error}", file=sys.stderr)
        return 1

    target = arguments.merged
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    partial.write_text(text)
    partial.replace(target)
    print(f"{arguments.extracted.stem}: {before} devices, {after} after merging parallel fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
