#!/usr/bin/env python3
# ==============================================================================
# array_linearity.py  Trimmed DNL of the current-cell array alone
# ==============================================================================
"""Trims every unary cell at 27 C and 1.20 V from the array's own currents,
then weighs every cell at the corner with the codes held.

The array is biased by the schematic bias block from 10 uA, and its outputs
and sense nodes are held by voltage sources at their working levels, so each
weight is one operating point. A trim decision compares the cal-switch
current of the cell on sense_a with that of the four binary cells, the spare
unit and the half step on sense_b, which is the comparison the preamp makes.
Everything runs in one ngspice session, so the trim and the weighing share
one mismatch sample.
"""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from zantrel import measure  # noqa: E402
from zantrel.ngshared import Session  # noqa: E402

UNARY = 15
BINARY = 4
TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.20
NOMINAL_CODE = 16
IREF_AMPS = 10e-6

# Working levels below VDDA: 1.28 mA of half scale in 50 ohm at the outputs,
# 160 uA in 2 kohm at the sense nodes.
OUTPUT_DROP = 0.064
SENSE_DROP = 0.32

SWITCHES = ([f"swp{k}" for k in range(UNARY)] + [f"swn{k}" for k in range(UNARY)] + [f"cal{k}" for k in range(UNARY)]
            + [f"bswp{j}" for j in range(BINARY)] + [f"bswn{j}" for j in range(BINARY)] + [f"bcal{j}" for j in range(BINARY)])
LOGIC = ["spare_cal", "half"] + [f"trim{i}" for i in range(5 * UNARY)]
PORTS = (["outp", "outn", "sense_a", "sense_b"]
         + [f"swp{k}" for k in range(UNARY)] + [f"swn{k}" for k in range(UNARY)] + [f"cal{k}" for k in range(UNARY)]
         + [f"bswp{j}" for j in range(BINARY)] + [f"bswn{j}" for j in range(BINARY)] + [f"bcal{j}" for j in range(BINARY)]
         + ["spare_cal", "half"] + [f"trim{i}" for i in range(5 * UNARY)] + ["vbn", "vbc", "vdda", "0"])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist):
    lines = ["array linearity", f".include {header}", f".include {netlist}", f".include {ROOT / 'circuit/bias.sp'}",
             f"vvdda vdda 0 {TRIM_SUPPLY:g}",
             f"iiref 0 iref {IREF_AMPS:g}",
             "xbias iref vbn vbc vdda 0 bias",
             f"voutp outp 0 {TRIM_SUPPLY - OUTPUT_DROP:g}",
             f"voutn outn 0 {TRIM_SUPPLY - OUTPUT_DROP:g}",
             f"vsensea sense_a 0 {TRIM_SUPPLY - SENSE_DROP:g}",
             f"vsenseb sense_b 0 {TRIM_SUPPLY - SENSE_DROP:g}",
             "* Without a start near the bias levels, every point with a trim bit set",
             "* fails direct Newton and takes gmin stepping, 9 s instead of 1 s.",
             ".nodeset v(vbn)=0.36 v(vbc)=0.64"]
    lines += [f"v{pin} {pin} 0 0" for pin in SWITCHES + LOGIC]
    lines += ["xarray " + " ".join(PORTS) + " cell_array", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class Bench:
    """Pin levels and operating points in one session."""

    def __init__(self, session):
        self.session = session
        self.supply = TRIM_SUPPLY
        self.logic = TRIM_SUPPLY
        self.levels = {}
        self.points = 0

    def corner(self, temp, supply, logic):
        self.supply, self.logic = supply, logic
        self.session.command(f"option temp={temp:g}")
        for source, level in (("vdda", supply), ("outp", supply - OUTPUT_DROP), ("outn", supply - OUTPUT_DROP),
                              ("sensea", supply - SENSE_DROP), ("senseb", supply - SENSE_DROP)):
            self.session.command(f"alter v{source} dc={level:g}")

    def pins(self, high):
        """Drives every switch and logic pin, high where named in high."""
        for pin in SWITCHES + LOGIC:
            level = (self.supply if pin in SWITCHES else self.logic) if pin in high else 0.0
            if self.levels.get(pin) != level:
                self.session.command(f"alter v{pin} dc={level:g}")
                self.levels[pin] = level

    def currents(self):
        """Currents drawn from outp and sense_a, sense_b, in amperes."""
        self.session.command("op")
        self.points += 1
        return {name: -self.session.value(f"v{name}#branch") for name in ("outp", "sensea", "senseb")}


def trim_bits(codes):
    return {f"trim{5 * k + bit}" for k, code in enumerate(codes) for bit in range(5) if code >> bit & 1}


def trim(bench):
    """Codes of every unary cell against the binary cells, spare and half step."""
    codes = [NOMINAL_CODE] * UNARY
    reference = {f"bcal{j}" for j in range(BINARY)} | {"spare_cal", "half"}
    for cell in range(UNARY):
        parked = {f"swn{k}" for k in range(UNARY) if k != cell} | reference | {f"cal{cell}"}

        def below(code):
            codes[cell] = code
            bench.pins(parked | trim_bits(codes))
            found = bench.currents()
            return found["sensea"] < found["senseb"]

        codes[cell] = measure.binary_search(below)
    return codes


def weigh(bench, codes):
    """Current of each cell into outp with the others steered to outn."""
    idle = {f"swn{k}" for k in range(UNARY)} | {f"bswn{j}" for j in range(BINARY)} | trim_bits(codes)
    bench.pins(idle)
    zero = bench.currents()["outp"]
    unary, binary = [], []
    for k in range(UNARY):
        bench.pins(idle - {f"swn{k}"} | {f"swp{k}"})
        unary.append(bench.currents()["outp"] - zero)
    for j in range(BINARY):
        bench.pins(idle - {f"bswn{j}"} | {f"bswp{j}"})
        binary.append(bench.currents()["outp"] - zero)
    return np.array(unary), np.array(binary)


def transfer(unary, binary):
    """Output current of every code from the cell weights."""
    curve = np.empty(256)
    for code in range(256):
        curve[code] = unary[:code >> 4].sum() + sum(binary[j] for j in range(BINARY) if code >> j & 1)
    return curve


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp, supply, logic = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("TEMP", "VDD", "DVDD"))
    path = folder / "array_linearity.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))

    started = time.process_time()
    session = Session(folder / "array_linearity.log")
    try:
        session.command(f"source {path}")
        bench = Bench(session)
        bench.corner(TRIM_TEMP, TRIM_SUPPLY, TRIM_SUPPLY)
        codes = trim(bench)
        bench.corner(temp, supply, logic)
        unary, binary = weigh(bench, codes)
    finally:
        session.flush()

    inl, dnl = measure.inl_dnl(transfer(unary, binary))
    figures = {
        "dnl_lsb": measure.worst(dnl),
        "inl_lsb": measure.worst(inl),
        "lsb_ua": (unary.sum() + binary.sum()) / 255 * 1e6,
        "operating_points": bench.points,
        "cpu_s": time.process_time() - started,
    }
    (folder / "array_linearity.json").write_text(json.dumps(
        {"codes": codes, "unary_a": unary.tolist(), "binary_a": binary.tolist(), "figures": figures}, indent=1))
    print("trim codes: " + " ".join(map(str, codes)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
