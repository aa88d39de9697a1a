#!/usr/bin/env python3
# ==============================================================================
# static_linearity.py  Tester trim at 27 C, then the 256-code sweep
# ==============================================================================
"""Trims every unary cell the way the production tester does, then holds the
codes and sweeps all 256 codes at the corner's own supply and temperature.

Everything runs in one ngspice session, so the mismatch sample of the trim is
the sample of the sweep. Decisions come from the transistor preamp: the output
at the auto-zero operating point is subtracted from the output at the compare
operating point, which is what the offset storage capacitor does in time.
"""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zantrel import measure  # noqa: E402
from zantrel.ngshared import Session  # noqa: E402

UNARY = 15
BINARY = 4
DRIVERS = UNARY + BINARY + 1
TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.20
NOMINAL_CODE = 16
LSB_AMPS = 10e-6
# A comparison is taken as undecided below this preamp output step; the offset
# and the search then go either way, and both are recorded.
GATE_MARGIN = 0.15


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist):
    lines = ["static linearity core", f".include {header}", f".include {netlist}",
             ".param supply=1.2 logic=1.2 az=0 pre_en=0 spare_cal=0 half=0"]
    lines += [f".param s{k}=0 p{k}=0" for k in range(DRIVERS)]
    lines += [f".param t{i}={1 if i % 5 == 4 else 0}" for i in range(5 * UNARY)]

    lines += ["vvdda vdda 0 {supply}", "iiref 0 iref 10u", "riref iref 0 100meg",
              "xbias iref vbn vbc vdda 0 bias", "xrail vl vbn vdda 0 driver_rail",
              "vclock clk 0 0", "xclock clk ck ckb vdda 0 clock_buffer"]

    # data and park pins as DVDD levels; the clock is stopped low, so each
    # slave latch holds and gets its state from the nodesets below
    swp = [f"swp{k}" for k in range(UNARY)] + [f"bswp{j}" for j in range(BINARY)] + ["dummy_swp"]
    swn = [f"swn{k}" for k in range(UNARY)] + [f"bswn{j}" for j in range(BINARY)] + ["dummy_swn"]
    cal = [f"cal{k}" for k in range(UNARY)] + [f"bcal{j}" for j in range(BINARY)] + ["dummy_cal"]
    for k in range(DRIVERS):
        lines += [f"vd{k} d{k} 0 {{logic*s{k}}}", f"vdb{k} db{k} 0 {{logic*(1-s{k})}}",
                  f"vpark{k} park{k} 0 {{logic*p{k}}}",
                  f"xdriver{k} d{k} db{k} ck ckb park{k} {swp[k]} {swn[k]} {cal[k]} vl vdda 0 latch_driver",
                  f".nodeset v(xdriver{k}.s)={{supply*s{k}}} v(xdriver{k}.sb)={{supply*(1-s{k})}}"
                  f" v(xdriver{k}.m)={{supply*s{k}}} v(xdriver{k}.mb)={{supply*(1-s{k})}}"]
    lines += [f"vtrim{i} trim{i} 0 {{logic*t{i}}}" for i in range(5 * UNARY)]
    lines += ["vspare spare_cal 0 {logic*spare_cal}", "vhalf half 0 {logic*half}",
              "vaz az 0 {logic*az}", "vpre pre_en 0 {logic*pre_en}"]

    ports = " ".join(["outp outn sense_a sense_b", *swp[:UNARY], *swn[:UNARY], *cal[:UNARY],
                      *swp[UNARY:UNARY + BINARY], *swn[UNARY:UNARY + BINARY], *cal[UNARY:UNARY + BINARY],
                      "spare_cal half", *[f"trim{i}" for i in range(5 * UNARY)], "vbn vbc vdda 0"])
    lines += [f"xarray {ports} cell_array", "xload outp outn vdda output_load",
              "xsense sense_a sense_b vdda sense",
              "xpreamp sense_a sense_b az pre_en pre_p pre_n vbn vdda 0 preamp", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Session helpers
# ------------------------------------------------------------------------------

class Tester:
    def __init__(self, session, temp):
        self.session = session
        self.temp = temp
        self.params = {}
        self.operating_points = 0

    def set(self, **values):
        self.params.update(values)

    def solve(self):
        for name, value in self.params.items():
            self.session.command(f"alterparam {name}={value:g}")
        self.params = {}
        self.session.command("reset")
        self.session.command(f"option temp={self.temp:g}")
        self.session.op()
        self.operating_points += 1

    def value(self, node):
        return self.session.value(node)

    def trim_bits(self, cell, code):
        return {f"t{5 * cell + bit}": (code >> bit) & 1 for bit in range(5)}


def data_bits(code):
    """Latch states for a code: unary cells below the MSB nibble, then the binary cells."""
    states = {f"s{k}": int(k < code >> 4) for k in range(UNARY)}
    states.update({f"s{UNARY + j}": (code >> j) & 1 for j in range(BINARY)})
    return states


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def comparison(tester, cell, code, cache):
    """Preamp step and ideal sense difference at one trial code, from two operating points."""
    if code in cache:
        return cache[code]
    tester.set(**tester.trim_bits(cell, code), az=1)
    tester.solve()
    stored = tester.value("pre_p") - tester.value("pre_n")
    tester.set(az=0)
    tester.solve()
    step = tester.value("pre_p") - tester.value("pre_n") - stored
    ideal = tester.value("sense_a") - tester.value("sense_b")
    parked = parked_current(tester, cell)
    cache[code] = {"step": step, "ideal": ideal, "parked": parked,
                   "common_mode": 0.5 * (tester.value("sense_a") + tester.value("sense_b"))}
    return cache[code]


def parked_current(tester, cell):
    """Current of the parked cells that still reaches outp or outn, in LSB."""
    total = 0.0
    for name in [f"xunary{cell}"] + [f"xbinary{j}" for j in range(BINARY)]:
        for switch in ("xswp", "xswn"):
            total += abs(tester.value(f"@n.xarray.{name}.{switch}.nsg13_lv_nmos[ids]"))
    return total / LSB_AMPS


def search(tester, cell, decide, cache):
    return measure.binary_search(lambda code: decide(comparison(tester, cell, code, cache)))


def trim(tester, offset):
    """Codes of every unary cell, with the preamp, with the preamp and a comparator
    offset of each sign, and with the ideal sign of the sense difference."""
    codes = {"preamp": [], "plus": [], "minus": [], "ideal": []}
    records = []
    tester.set(**{f"p{UNARY + j}": 1 for j in range(BINARY)}, spare_cal=1, half=1, pre_en=1)
    for cell in range(UNARY):
        cache = {}
        tester.set(**{f"p{cell}": 1})
        codes["preamp"].append(search(tester, cell, lambda c: c["step"] > 0, cache))
        codes["plus"].append(search(tester, cell, lambda c: c["step"] > offset, cache))
        codes["minus"].append(search(tester, cell, lambda c: c["step"] > -offset, cache))
        codes["ideal"].append(search(tester, cell, lambda c: c["ideal"] > 0, cache))
        records.append(cache)
        tester.set(**{f"p{cell}": 0}, **tester.trim_bits(cell, codes["preamp"][-1]))
    tester.set(**{f"p{UNARY + j}": 0 for j in range(BINARY)}, spare_cal=0, half=0, pre_en=0, az=0)
    return codes, records


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def sweep(tester, codes, supply):
    for cell, code in enumerate(codes):
        tester.set(**tester.trim_bits(cell, code))
    outputs = []
    for code in range(256):
        tester.set(**data_bits(code))
        tester.solve()
        check_gates(tester, code, supply)
        outputs.append(tester.value("outn") - tester.value("outp"))
    return np.array(outputs)


def check_gates(tester, code, supply):
    states = data_bits(code)
    names = [(f"swp{k}", f"swn{k}") for k in range(UNARY)] + [(f"bswp{j}", f"bswn{j}") for j in range(BINARY)]
    low = tester.value("vl") + GATE_MARGIN
    for k, (positive, negative) in enumerate(names):
        high_node, low_node = (positive, negative) if states[f"s{k}"] else (negative, positive)
        if tester.value(high_node) < supply - GATE_MARGIN or tester.value(low_node) > low:
            raise measure.MeasureError(f"code {code}: switch gates of driver {k} do not hold the code "
                                       f"({high_node} {tester.value(high_node):.3f} V, {low_node} {tester.value(low_node):.3f} V)")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner_supply = float(os.environ["SIGNOFF_VDD"])
    corner_logic = float(os.environ["SIGNOFF_DVDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    offset = float(os.environ.get("ZANTREL_COMPARATOR_OFFSET", "0.0"))
    path = folder / "static_linearity.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))

    started = time.process_time()
    session = Session(folder / "static_linearity.log")
    session.command(f"source {path}")

    tester = Tester(session, TRIM_TEMP)
    tester.set(supply=TRIM_SUPPLY, logic=TRIM_SUPPLY)
    codes, records = trim(tester, offset)

    tester.temp = corner_temp
    tester.set(supply=corner_supply, logic=corner_logic)
    results = {}
    for name in ("preamp", "plus", "minus"):
        if name != "preamp" and codes[name] == codes["preamp"]:
            results[name] = results["preamp"]
            continue
        results[name] = inl_dnl(sweep(tester, codes[name], corner_supply))
    untrimmed = inl_dnl(sweep(tester, [NOMINAL_CODE] * UNARY, corner_supply))
    session.flush()

    worst_inl = max(results[name]["inl"] for name in results)
    worst_dnl = max(results[name]["dnl"] for name in results)
    steps = [abs(c["step"]) for cache in records for c in cache.values()]
    figures = {
        "inl_lsb": worst_inl,
        "dnl_lsb": worst_dnl,
        "inl_untrimmed_lsb": untrimmed["inl"],
        "inl_preamp_lsb": results["preamp"]["inl"],
        "codes_differing_from_ideal": sum(a != b for a, b in zip(codes["preamp"], codes["ideal"])),
        "parked_current_lsb": max(c["parked"] for cache in records for c in cache.values()),
        "preamp_common_mode_min_v": min(c["common_mode"] for cache in records for c in cache.values()),
        "preamp_common_mode_max_v": max(c["common_mode"] for cache in records for c in cache.values()),
        "smallest_decision_mv": min(steps) * 1e3,
        "operating_points": tester.operating_points,
        "cpu_s": time.process_time() - started,
    }
    (folder / "static_linearity.json").write_text(json.dumps({"codes": codes, "figures": figures}, indent=1))
    print("trim codes preamp: " + " ".join(map(str, codes["preamp"])))
    print("trim codes ideal:  " + " ".join(map(str, codes["ideal"])))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def inl_dnl(outputs):
    inl, dnl = measure.inl_dnl(outputs)
    return {"inl": measure.worst(inl), "dnl": measure.worst(dnl)}


if __name__ == "__main__":
    sys.exit(main())
