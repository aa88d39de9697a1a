#!/usr/bin/env python3
# ==============================================================================
# merge_extracted.py  Extracted array fingers merged into schematic devices
# ==============================================================================
"""Writes the extracted cell_array with one instance for each schematic device.

Magic writes one MOS instance for every drawn finger. Fingers in parallel
(same model, L, gate, bulk and the same pair of drain and source nets) are
summed into one instance that takes the dotted name of the schematic device
it stands for, so a probe such as @n.xanalog.xarray.xunary3.xcas.nsg13_lv_nmos[ids]
finds it. The units of a cell share all their nets and become one instance
named after the first unit. Shorted dummies are dropped and every wire
capacitor and resistor is kept as extracted.

The kit's delvto and factuo mismatch scale with 1/sqrt(m l w), so a merged
instance keeps the Pelgrom sigma of its summed area. Its dw and dl draws are
absolute per instance, so the merge changes their share: a unary cell gets
one dl draw on 5.6 um in place of 14, and one dw draw on 196 um in place of
14 on 14 um, about 3% more spread of its current at typical.
"""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

SCHEMATIC = ["circuit/cell_array.sp", "circuit/unary_cell.sp", "circuit/trim_dac.sp",
             "circuit/binary_cell.sp", "circuit/spare_cell.sp"]
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18, "": 1.0}
FINGER_KEYS = {"w", "l", "ng", "m", "ad", "as", "pd", "ps", "pre_layout"}
WIDTH_TOLERANCE = 0.01


class MergeError(Exception):
    pass


@dataclass
class Device:
    name: str
    nets: tuple  # drain, gate, source, bulk
    model: str
    length: float
    width: float


@dataclass
class Finger:
    name: str
    nets: tuple
    model: str
    values: dict


@dataclass
class Extracted:
    name: str
    ports: list
    fingers: list = field(default_factory=list)
    wires: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", text.strip().lower())
    if not match:
        raise MergeError(f"'{text}' is not a number")
    return float(match[1]) * SCALES[match[2]]


def evaluate(text, scope):
    """A parameter value: a number, a name or a plain arithmetic expression."""
    body = text.strip().strip("{}'\"").lower()
    try:
        return number(body)
    except MergeError:
        pass

    def replace(match):
        word = match[0]
        if re.fullmatch(r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(meg|[tgkmunpfa])?[a-z]*", word):
            return repr(number(word))
        if word not in scope:
            raise MergeError(f"'{word}' in '{text}' has no value")
        return repr(scope[word])

    expression = re.sub(r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*|[a-z_]\w*", replace, body)
    if not re.fullmatch(r"[\d.e+\-*/() ]+", expression):
        raise MergeError(f"cannot evaluate '{text}'")
    return float(eval(expression, {"__builtins__": {}}))


def spice_lines(text):
    """Whole lines with continuations joined and comments removed."""
    joined = []
    for raw in text.splitlines():
        line = re.sub(r";.*|\s\$\s.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MergeError(f"continuation with nothing before it: '{raw}'")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def split_element(line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    nodes = [word for word in words[1:] if "=" not in word]
    values = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
    return words[0], nodes, values


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def read_subcircuits(texts):
    parts, inside = {}, None
    for text in texts:
        for line in spice_lines(text):
            words = line.split()
            card = words[0].lower()
            if card == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.split("=", 1) for word in re.sub(r"\s*=\s*", "=", line).split()[2:] if "=" in word)
                inside = parts[words[1].lower()] = {"ports": ports, "defaults": defaults, "elements": []}
            elif card == ".ends":
                inside = None
            elif card.startswith("."):
                continue
            elif inside is None:
                raise MergeError(f"element outside a .subckt: '{line}'")
            else:
                inside["elements"].append(split_element(line))
    return parts


def schematic_devices(texts, top):
    """Every MOS under top, named by its dotted path, on nets named as Magic
    names them (x1/n becomes x1_n)."""
    parts = read_subcircuits(texts)
    if top.lower() not in parts:
        raise MergeError(f"the schematic has no .subckt {top}")
    devices = []

    def walk(part, path, nets, scope):
        for name, nodes, values in part["elements"]:
            model = nodes[-1].lower()
            mapped = tuple(nets.get(node.lower(), "_".join([*path, node.lower()])) for node in nodes[:-1])
            if model in parts:
                child = parts[model]
                if len(child["ports"]) != len(mapped):
                    raise MergeError(f"{'.'.join([*path, name])} has {len(mapped)} nodes, {model} has {len(child['ports'])} ports")
                inner = {key.lower(): evaluate(value, scope) for key, value in child["defaults"].items()}
                inner |= {key: evaluate(value, scope) for key, value in values.items()}
                walk(child, [*path, name.lower()], dict(zip((port.lower() for port in child["ports"]), mapped)), inner)
            elif MOS.fullmatch(model):
                if len(mapped) != 4:
                    raise MergeError(f"{'.'.join([*path, name])} has {len(mapped)} nodes")
                times = evaluate(values.get("m", "1"), scope)
                devices.append(Device(".".join([*path, name.lower()]), mapped, model,
                                      evaluate(values["l"], scope), evaluate(values["w"], scope) * times))
            else:
                raise MergeError(f"{'.'.join([*path, name])}: {model} is neither a MOS nor a subcircuit of the schematic")

    walk(parts[top.lower()], [], {port.lower(): port.lower() for port in parts[top.lower()]["ports"]}, {})
    return devices


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def read_extracted(text):
    found = None
    for line in spice_lines(text):
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            if found:
                raise MergeError("the extraction holds more than one .subckt")
            found = Extracted(words[1], words[2:])
        elif card == ".ends":
            continue
        elif card.startswith("."):
            raise MergeError(f"unexpected card in the extraction: '{line}'")
        elif found is None:
            raise MergeError(f"element outside the .subckt: '{line}'")
        elif card[0] in "cr":
            name, nodes, values = split_element(line)
            if len(nodes) != 3 or values:
                raise MergeError(f"cannot read the wire '{line}'")
            number(nodes[2])
            found.wires.append(line)
        elif card[0] == "x":
            name, nodes, values = split_element(line)
            if len(nodes) != 5 or not MOS.fullmatch(nodes[-1]):
                raise MergeError(f"'{line}' is no MOS of the kit")
            if unknown := set(values) - FINGER_KEYS:
                raise MergeError(f"{name} has parameters that are not merged: {' '.join(sorted(unknown))}")
            if number(values.get("m", "1")) != 1:
                raise MergeError(f"{name} has m={values['m']}")
            found.fingers.append(Finger(name, tuple(node.lower() for node in nodes[:4]), nodes[4].lower(), values))
        else:
            raise MergeError(f"unexpected element in the extraction: '{line}'")
    if found is None:
        raise MergeError("the extraction holds no .subckt")
    return found


# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------

def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def group_key(model, length, nets):
    drain, gate, source, bulk = nets
    return model, round(length * 1e12), tuple(sorted((drain, source))), gate, bulk


def kind(device):
    return device.model, round(device.length * 1e12), re.sub(r"\d+$", "", device.name)


def merge(extracted, devices):
    """(name, nets, model, values) of every merged instance, in name order."""
    wanted = defaultdict(list)
    for device in devices:
        if len(set(device.nets)) > 1:
            wanted[group_key(device.model, device.length, device.nets)].append(device)

    groups = defaultdict(list)
    for finger in extracted.fingers:
        if len(set(finger.nets)) > 1:
            groups[group_key(finger.model, number(finger.values["l"]), finger.nets)].append(finger)

    merged, covered = [], set()
    for key, fingers in groups.items():
        model, _, (one, other), gate, bulk = key
        matches = sorted(wanted.get(key, []), key=lambda device: natural(device.name))
        if not matches:
            raise MergeError(f"{len(fingers)} {model} finger(s) of L {number(fingers[0].values['l']) * 1e6:g} um on "
                             f"{one}, {gate}, {other}, {bulk} match no schematic device (first {fingers[0].name})")
        if len({kind(device) for device in matches}) > 1:
            raise MergeError(f"fingers {fingers[0].name} and others match devices of different kinds: "
                             + ", ".join(device.name for device in matches))
        first = matches[0]
        drawn = sum(number(finger.values["w"]) for finger in fingers)
        drawn_w = sum(device.width for device in matches)
        if abs(drawn / drawn_w - 1) > WIDTH_TOLERANCE:
            raise MergeError(f"{first.name}: {drawn * 1e6:g} um drawn against {drawn_w * 1e6:g} um in the schematic")
        covered.update(device.name for device in matches)
        merged.append((first.name, first.nets, model, summed(fingers, first.nets)))

    if missing := sorted((device.name for key in wanted for device in wanted[key] if device.name not in covered), key=natural):
        raise MergeError(f"{len(missing)} schematic device(s) have no drawn finger: {', '.join(missing[:6])}")
    return sorted(merged, key=lambda one: natural(one[0]))


def summed(fingers, nets):
    """Parameters of the fingers as one instance, areas turned to the schematic's drain."""
    drain = nets[0]
    totals = defaultdict(float)
    kept = {}
    for finger in fingers:
        flipped = finger.nets[0] != drain
        totals["w"] += number(finger.values["w"])
        totals["ng"] += number(finger.values.get("ng", "1"))
        for key in ("ad", "as", "pd", "ps"):
            if key in finger.values:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if flipped else key
                totals[target] += number(finger.values[key])
        for key in ("l", "pre_layout"):
            if key in finger.values:
                if kept.setdefault(key, finger.values[key]) != finger.values[key]:
                    raise MergeError(f"{finger.name} has {key}={finger.values[key]}, the others of its group {kept[key]}")
    values = {"w": f"{totals['w'] * 1e6:.6g}u", "l": kept["l"], "ng": f"{round(totals['ng'])}"}
    values |= {key: f"{totals[key]:.6g}" for key in ("ad", "as", "pd", "ps") if key in totals}
    if "pre_layout" in kept:
        values["pre_layout"] = kept["pre_layout"]
    return values


def merged_text(extracted, merged):
    # Instance names hold dots, which ngspice keeps, so the flattened path is
    # the schematic's own and device probes written for it still resolve.
    lines = [f"* {extracted.name}, fingers merged from Magic's extraction",
             f".subckt {extracted.name} {' '.join(extracted.ports)}"]
    for name, nets, model, values in merged:
        lines.append(" ".join([name, *nets, model, *(f"{key}={value}" for key, value in values.items())]))
    lines += extracted.wires
    lines += [f".ends {extracted.name}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--schematic", nargs="+", type=Path, default=[Path(path) for path in SCHEMATIC])
    parser.add_argument("--top", default="cell_array")
    args = parser.parse_args(argv)

    try:
        extracted = read_extracted(args.extracted.read_text())
        if extracted.name.lower() != args.top.lower():
            raise MergeError(f"{args.extracted} holds {extracted.name}, not {args.top}")
        devices = schematic_devices([path.read_text() for path in args.schematic], args.top)
        merged = merge(extracted, devices)
    except (MergeError, OSError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1

    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(merged_text(extracted, merged))
    dummies = sum(len(set(finger.nets)) == 1 for finger in extracted.fingers)
    print(f"{args.merged}: {len(extracted.fingers)} fingers, {dummies} shorted dummies dropped, "
          f"{len(merged)} instances, {len(extracted.wires)} wires")
    return 0


if __name__ == "__main__":
    sys.exit(main())
