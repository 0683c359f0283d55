#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py : parallel MOS fingers of an extracted netlist merged
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)

# Finger widths closer than this are one width (1 pm)
WIDTH_RESOLUTION = 1e-12

# Junction defaults of the kit's MOS subcircuits
KIT_AREA_LIMIT = 1e-50
KIT_Z1 = 0.34e-6
KIT_Z2 = 0.38e-6
KIT_WIDTH_MIN = 0.15e-6


class NetlistError(Exception):
    pass


# ==============================================================================
# Reading
# ==============================================================================

def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def split_instance(line):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    parameters = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    return positional, parameters


# ==============================================================================
# Devices
# ==============================================================================

def kit_junctions(width, ng):
    # The kit's subcircuit ignores as, ad, ps and pd whenever as is zero and
    # computes all four from w and ng. Magic writes as=0 on some fingers, so
    # those fingers take these values before they are summed, as they would
    # in a simulation of Magic's netlist.
    finger = max(width / ng, KIT_WIDTH_MIN)
    if ng % 2:
        area = finger * (KIT_Z1 + (ng - 1) / 2 * KIT_Z2)
        perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + KIT_Z1 + (ng - 1) / 2 * KIT_Z2)
        return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    inner = max(ng - 2, 0) / 2
    return {
        "as": finger * (2 * KIT_Z1 + inner * KIT_Z2),
        "ad": finger * KIT_Z2 / 2 * ng,
        "ps": 2 * (finger * (2 + inner) + 2 * KIT_Z1 + inner * KIT_Z2),
        "pd": (finger + KIT_Z2) * ng,
    }


class Device:
    def __init__(self, name, nets, model, parameters):
        self.name = name
        self.nets = list(nets)
        self.model = model
        self.parameters = dict(parameters)
        self.ng = int(round(number(self.parameters.get("ng", "1"))))
        self.values = {key: number(self.parameters.get(key, "0")) for key in SUMMED}
        if self.values["as"] <= KIT_AREA_LIMIT:
            self.values.update(kit_junctions(self.values["w"], self.ng))

        # Source and drain are exchangeable in the kit's symmetric model, so
        # each device is turned to one orientation with its junctions, and
        # mirrored fingers of one device then group together.
        if self.nets[2] < self.nets[0]:
            self.reverse()

    def reverse(self):
        drain, gate, source, bulk = self.nets
        self.nets = [source, gate, drain, bulk]
        self.values["as"], self.values["ad"] = self.values["ad"], self.values["as"]
        self.values["ps"], self.values["pd"] = self.values["pd"], self.values["ps"]

    def shorted(self):
        return len(set(self.nets)) == 1

    def key(self):
        finger_width = round(self.values["w"] / self.ng / WIDTH_RESOLUTION)
        others = tuple(sorted((key, value) for key, value in self.parameters.items()
                              if key not in SUMMED and key != "ng"))
        return (tuple(self.nets), self.model, finger_width, others)


def parse_mos(line):
    positional, parameters = split_instance(line)
    if len(positional) != 6 or positional[5].lower() not in MOS_MODELS:
        return None
    return Device(positional[0], positional[1:5], positional[5], parameters)


def format_value(value):
    return f"{value:.9g}"


def merged_line(devices):
    first = devices[0]
    nets = list(first.nets)
    totals = {key: sum(device.values[key] for device in devices) for key in SUMMED}
    ng = sum(device.ng for device in devices)

    # A zero source area would bring back the kit's defaults, so the merged
    # device is turned round when all of its area lies on the drain side.
    if totals["as"] <= KIT_AREA_LIMIT:
        nets[0], nets[2] = nets[2], nets[0]
        totals["as"], totals["ad"] = totals["ad"], totals["as"]
        totals["ps"], totals["pd"] = totals["pd"], totals["ps"]

    words = [first.name, *nets, first.model]
    for key, value in first.parameters.items():
        if key in SUMMED:
            continue
        words.append(f"{key}={ng if key == 'ng' else value}")
    if "ng" not in first.parameters:
        words.append(f"ng={ng}")
    words += [f"{key}={format_value(totals[key])}" for key in SUMMED]
    return " ".join(words)


# ==============================================================================
# Capacitors
# ==============================================================================

def parse_capacitor(line):
    words = line.split()
    if not words[0].upper().startswith("C") or len(words) != 4 or "=" in line:
        return None
    return words[0], words[1], words[2], number(words[3])


# ==============================================================================
# Merge
# ==============================================================================

def merge(text):
    output = []
    groups = {}
    capacitors = {}
    counts = {"devices": 0, "dummies": 0, "merged": 0, "capacitors": 0}

    for line in logical_lines(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.startswith("."):
            output.append(line)
            continue

        device = parse_mos(stripped) if stripped[0] in "Xx" else None
        if device is not None:
            counts["devices"] += 1
            if device.shorted():
                counts["dummies"] += 1
                continue
            key = device.key()
            if key not in groups:
                groups[key] = []
                output.append(("mos", key))
            groups[key].append(device)
            continue

        capacitor = parse_capacitor(stripped)
        if capacitor is not None:
            name, positive, negative, value = capacitor
            counts["capacitors"] += 1
            pair = tuple(sorted((positive, negative)))
            if pair not in capacitors:
                capacitors[pair] = [name, 0.0]
                output.append(("cap", pair))
            capacitors[pair][1] += value
            continue

        output.append(line)

    lines = ["* exactly parallel fingers merged, shorted dummies dropped"]
    for entry in output:
        if isinstance(entry, str):
            lines.append(entry)
        elif entry[0] == "mos":
            lines.append(merged_line(groups[entry[1]]))
            counts["merged"] += 1
        else:
            name, value = capacitors[entry[1]]
            lines.append(f"{name} {entry[1][0]} {entry[1][1]} {format_value(value)}")
    return "\n".join(lines) + "\n", counts


# ==============================================================================
# Command line
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="Merge exactly parallel MOS fingers of an extracted netlist.")
    parser.add_argument("source", type=Path, help="netlist written by signoff extract")
    parser.add_argument("target", type=Path, help="merged netlist")
    arguments = parser.parse_args()

    try:
        text, counts = merge(arguments.source.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {arguments.source}: {error}")

    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(text)
    print(f"wrote {arguments.target}: {counts['devices']} devices, {counts['dummies']} dummies dropped, "
          f"{counts['merged']} merged devices, {counts['capacitors']} capacitors")


if __name__ == "__main__":
    main()
