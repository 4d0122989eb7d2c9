"""Parallel fingers of an extracted netlist joined into one device each"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$", re.I)
VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "as", "ad", "ps", "pd")


class NetlistError(Exception):
    """An extracted netlist that can't be read."""


def number(text, line):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"unreadable value {text!r} in: {line}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(text, line):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise NetlistError(f"unreadable parameter {item!r} in: {line}")
        key, value = item.split("=", 1)
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"no {key} in: {line}")
    return values


def merge(text):
    """Join transistors that share every terminal, model, length and finger width.

    The joined device carries ng fingers and the summed width, areas and perimeters, which is the
    form the schematic gives, so the simulator sees each finger as the kit models it."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups = {}
    order = []
    kept = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            if line.startswith("X") and re.search(r"sg13_lv_\w+", line):
                raise NetlistError(f"unreadable transistor: {line}")
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest, line)
        fingers = int(values.get("ng", "1"))
        finger_width = number(values["w"], line) / fingers
        ends = tuple(sorted((drain, source)))
        key = (model.lower(), ends, gate, bulk, round(number(values["l"], line), 12), round(finger_width, 12))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "values": values, "sums": {},
                           "fingers": 0}
            order.append(key)
            kept.append(key)
        group = groups[key]
        group["fingers"] += fingers
        for field in SUMMED:
            if field in values:
                group["sums"][field] = group["sums"].get(field, 0.0) + number(values[field], line)

    output = []
    for item in kept:
        if not isinstance(item, tuple):
            output.append(item)
            continue
        group = groups[item]
        model, _, gate, bulk, _, _ = item
        values = dict(group["values"])
        for field, total in group["sums"].items():
            values[field] = f"{total:.6g}"
        values["ng"] = str(group["fingers"])
        fields = " ".join(f"{key}={value}" for key, value in values.items())
        output.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} {fields}")
    return "\n".join(output) + "\n", len(order)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m rotac.fingers EXTRACTED.spice JOINED.spice")
    source, target = (Path(argument) for argument in arguments)
    if not source.is_file():
        raise SystemExit(f"{source}: no such netlist")
    text = source.read_text()
    try:
        joined, devices = merge(text)
    except NetlistError as error:
        raise SystemExit(f"{source}: {error}")
    before = sum(1 for line in text.splitlines() if MOS.match(line))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(joined)
    print(f"{source}: {before} transistors joined into {devices}, written to {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
