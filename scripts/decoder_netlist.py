#!/usr/bin/env python3
# ==============================================================================
# decoder_netlist.py  Yosys JSON to SPICE subcircuits of the logic
# ==============================================================================
"""Writes the synthesised decoder or sequencer as a SPICE subcircuit for ngspice.

Every instance takes its pin order from the kit's SPICE library, and the
cells' VDD and VSS pins are tied to dvdd and dvss. With --spef and --routed
it writes the routed decoder with the wire capacitance of each net.
"""

import argparse
import hashlib
import json
import os
import re
import sys
from pathlib import Path

PORTS = (["clk", "rst_n"] + [f"d{i}" for i in range(8)]
         + [f"u{i}" for i in range(15)] + [f"ub{i}" for i in range(15)]
         + [f"b{i}" for i in range(4)] + [f"bb{i}" for i in range(4)]
         + ["dvdd", "dvss"])
# The sequencer's instance line has 189 words, and ngspice 45 reads a dvdd at
# the end of a line that long as the parameter of that name, which leaves
# every cell unpowered. Its supplies therefore come first.
SEQUENCER_PORTS = (["dvdd", "dvss", "cal_clk", "rst_n", "cal_start", "cal_one"] + [f"cal_cell{i}" for i in range(4)]
                   + [f"trim_pins{i}" for i in range(75)] + ["cmp", "cal_busy", "scan_out"]
                   + [f"park{i}" for i in range(19)] + ["spare_cal", "half", "pre_en", "az", "cmp_clk"]
                   + [f"trim{i}" for i in range(75)])
CONTRACTS = {"decoder": PORTS, "sequencer": SEQUENCER_PORTS}
SUPPLIES = {"VDD": "dvdd", "VSS": "dvss"}

# Output pin names of sg13g2_stdcell. An output that Yosys leaves open gets a
# net of its own, and any other open pin is an error.
OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "Z", "L_HI", "L_LO", "GCLK"}

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Files that decide the routed decoder of flow/decoder/routed.sp. The file
# holds their digest, so a change to any of them shows as a stale netlist.
ROUTED_INPUTS = ["rtl/decoder.sv", "synth/decoder.tcl", "synth/decoder_flops.v",
                 "flow/common.mk", "flow/make_tracks.tcl", "flow/fastroute.tcl",
                 "flow/decoder/config.mk", "flow/decoder/constraint.sdc",
                 "flow/decoder/post_cts.tcl", "flow/decoder/export.tcl",
                 "scripts/decoder_netlist.py", "mk/decoder.mk"]


class NetlistError(Exception):
    pass


def kit_cells(text):
    """Pin order and transistor count of every subcircuit in a SPICE library."""
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif key == ".ends":
            name = None
        elif name and key[0] in "xm":
            cells[name]["devices"] += 1
    return cells


def port_nets(module):
    """Net number of every top-level port bit, named as in the subcircuit."""
    nets = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to constant {bit}")
            if bit in nets:
                raise NetlistError(f"port {name} shares a net with port {nets[bit]}")
            nets[bit] = name
    return nets


def inputs_digest(root):
    """SHA-256 over the routed decoder's input files, in ROUTED_INPUTS order."""
    digest = hashlib.sha256()
    for name in ROUTED_INPUTS:
        digest.update(name.encode() + b"\0")
        digest.update((Path(root) / name).read_bytes())
    return digest.hexdigest()


def spef_caps(text):
    """Total wire capacitance in farads of every net of a SPEF file."""
    units = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
    scale = None
    names = {}
    caps = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            scale = float(words[1]) * units[words[2].upper()]
        elif words[0].startswith("*") and words[0][1:].isdigit() and len(words) == 2:
            names[words[0]] = words[1].replace("\\", "")
        elif words[0] == "*D_NET":
            if scale is None:
                raise NetlistError("SPEF gives no *C_UNIT before its nets")
            caps[names.get(words[1], words[1])] = float(words[2]) * scale
    if not caps:
        raise NetlistError("SPEF holds no *D_NET")
    return caps


def net_names(module):
    """Net number of every named wire bit, as name or name[index]."""
    bits = {}
    for name, info in module.get("netnames", {}).items():
        wire = info["bits"]
        for index, bit in enumerate(wire):
            if isinstance(bit, str):
                continue
            bits[name if len(wire) == 1 else f"{name}[{index}]"] = bit
    return bits


def convert(design, cells, top="decoder", caps=None):
    """Returns the subcircuit text and the transistor count.

    caps maps net names to wire capacitance, which is placed from the net to
    dvss.
    """
    module = design["modules"].get(top)
    if module is None:
        raise NetlistError(f"module {top} is not in the Yosys output")

    ports = CONTRACTS[top]
    nets = port_nets(module)
    missing = [port for port in ports if port not in nets.values() and port not in SUPPLIES.values()]
    if missing:
        raise NetlistError(f"ports missing from the design: {' '.join(missing)}")
    unlisted = sorted(set(nets.values()) - set(ports))
    if unlisted:
        raise NetlistError(f"ports not in the subcircuit: {' '.join(unlisted)}")

    def node(bit):
        if isinstance(bit, str):
            raise NetlistError(f"constant {bit} reaches a cell pin; map it to a tie cell")
        return nets.get(bit, f"n{bit}")

    lines = [f".subckt {top} " + " ".join(ports)]
    devices = 0
    for index, (_, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            raise NetlistError(f"cell {kind} is not in the kit's SPICE library")
        connections = cell["connections"]
        pins = []
        for pin in cells[kind]["pins"]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {kind} is {len(bits)} bits wide")
                pins.append(node(bits[0]))
            elif pin in OUTPUT_PINS:
                pins.append(f"open{index}_{pin.lower()}")
            else:
                raise NetlistError(f"pin {pin} of {kind} is not connected")
        extra = set(connections) - set(cells[kind]["pins"])
        if extra:
            raise NetlistError(f"{kind} has no pin {' '.join(sorted(extra))}")
        lines.append(f"x{index} " + " ".join(pins) + f" {kind}")
        devices += cells[kind]["devices"]

    # Wire capacitance
    if caps:
        bits = net_names(module)
        for count, (name, farads) in enumerate(sorted(caps.items())):
            if name not in bits:
                raise NetlistError(f"SPEF net {name} is not in the netlist")
            lines.append(f"cwire{count} {node(bits[name])} dvss {farads:.4g}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", devices


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", choices=sorted(CONTRACTS), default="decoder")
    parser.add_argument("--kit-spice", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICE)
    parser.add_argument("--spef", type=Path, help="wire parasitics of the routed block")
    parser.add_argument("--routed", action="store_true",
                        help="write the routed decoder without the kit include, for flow/decoder/routed.sp")
    args = parser.parse_args(argv)

    try:
        design = json.loads(args.json.read_text())
        cells = kit_cells(args.kit_spice.read_text())
        caps = spef_caps(args.spef.read_text()) if args.spef else None
        body, devices = convert(design, cells, args.top, caps)
        digest = inputs_digest(Path(__file__).resolve().parent.parent) if args.routed else None
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"decoder_netlist: {error}", file=sys.stderr)
        return 1

    if args.routed:
        header = (f"* {args.top}, routed by the OpenROAD flow, {devices} transistors and the wire\n"
                  f"* capacitance of the flow's extraction. Generated by `make decoder-routed`\n"
                  f"* (scripts/decoder_netlist.py); do not edit.\n"
                  f"* inputs sha256 {digest}\n")
    else:
        header = (f"* {args.top}, synthesised from rtl/{args.top}.sv to sg13g2_stdcell, {devices} transistors\n"
                  f".include {args.kit_spice.resolve()}\n")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(header + body)
    print(f"decoder_netlist: {args.output} with {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
