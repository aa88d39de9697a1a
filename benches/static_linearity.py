#!/usr/bin/env python3
# ==============================================================================
# static_linearity.py  Tester trim at 27 C, then the 256-code sweep
# ==============================================================================
"""Trims every unary cell the way the production tester does, then holds the
codes and sweeps all 256 codes at the corner's own supply and temperature.

Everything runs in one ngspice session, so the mismatch sample of the trim is
the sample of the sweep. Decisions come from the transistor preamp: the output
at the auto-zero point is subtracted from the output at the compare point,
which is what the offset storage capacitors do in time.

Both the trim and the code sweep are DC sweeps, so each point starts from the
solution of the one before. In the code sweep the pin clock toggles every
point, which moves the holding latches of the drivers as a slow clock would.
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
TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.20
NOMINAL_CODE = 16
LSB_AMPS = 10e-6
GATE_MARGIN = 0.15

# Three-sigma input offset of the comparator latch, referred to the sense
# nodes. From the comparator block bench (10 fixed-seed samples, 2.8 mV sigma at
# its input) and the 55% transfer of the storage capacitors into its input pair,
# at the preamp's gain; the fast corner gives the largest value, 0.7 mV sigma.
COMPARATOR_OFFSET_SENSE = 2.1e-3

CODE = "floor((v(x) + 0.5) / 2)"


def bit(expression, weight):
    return f"(floor({expression} / {weight}) - 2 * floor({expression} / {2 * weight}))"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, core):
    lines = ["static linearity core", f".include {header}", f".include {netlist}", f".include {core}",
             "vvdda vdda 0 1.2", "vlogic logic_level 0 1.2", "iiref 0 iref 10u", "riref iref 0 100meg",
             "vsweep x 0 0", "vtrial y 0 0"]

    # pin clock and data from the sweep variable x: even points hold the clock
    # low with the next code, odd points raise it and the slaves take the code
    lines.append(f"bclock clk 0 v = v(logic_level) * (v(x) - 2 * {CODE})")
    for k in range(UNARY):
        on = f"u(floor({CODE} / 16) - {k} - 0.5)"
        lines += [f"bu{k} u{k} 0 v = v(logic_level) * {on}", f"bub{k} ub{k} 0 v = v(logic_level) * (1 - {on})"]
    for j in range(BINARY):
        on = bit(CODE, 2 ** j)
        lines += [f"bb{j} b{j} 0 v = v(logic_level) * {on}", f"bbb{j} bb{j} 0 v = v(logic_level) * (1 - {on})"]

    # trim pins: the static code of each cell, or the trial code of the sweep
    # variable y for the cell under test (even points auto-zero, odd compare)
    trial = "floor((v(y) + 0.5) / 2)"
    for k in range(UNARY):
        lines.append(f"vselect{k} select{k} 0 0")
        for b in range(5):
            i = 5 * k + b
            lines += [f"vstatic{i} static{i} 0 {1 if b == 4 else 0}",
                      f"btrim{i} trim{i} 0 v = v(logic_level) * (v(select{k}) * {bit(trial, 2 ** b)}"
                      f" + (1 - v(select{k})) * v(static{i}))"]
    lines += [f"vpark{k} parkbit{k} 0 0" for k in range(UNARY + BINARY)]
    lines += [f"bpark{k} park{k} 0 v = v(logic_level) * v(parkbit{k})" for k in range(UNARY + BINARY)]
    lines += ["vtrimmode trimmode 0 0",
              "bspare spare_cal 0 v = v(logic_level) * v(trimmode)",
              "bhalf half 0 v = v(logic_level) * v(trimmode)",
              "bpre pre_en 0 v = v(logic_level) * v(trimmode)",
              f"baz az 0 v = v(logic_level) * v(trimmode) * (1 - (v(y) - 2 * {trial}))",
              "vcompare cmp_clk 0 0"]

    data = [f"u{k}" for k in range(UNARY)] + [f"ub{k}" for k in range(UNARY)]
    data += [f"b{j}" for j in range(BINARY)] + [f"bb{j}" for j in range(BINARY)]
    ports = " ".join(["vdda 0 iref clk", *data, "outp outn", *[f"park{k}" for k in range(UNARY + BINARY)],
                      "spare_cal half pre_en az cmp_clk cmp_q", *[f"trim{i}" for i in range(5 * UNARY)]])
    lines.append(f"xanalog {ports} zantrel_analog")

    saves = ["v(outp)", "v(outn)", "v(xanalog.xpreamp.ap)", "v(xanalog.xpreamp.an)",
             "v(xanalog.sense_a)", "v(xanalog.sense_b)", "v(xanalog.vl)"]
    saves += [f"v(xanalog.{name}{k})" for k in range(UNARY) for name in ("swp", "swn")]
    saves += [f"v(xanalog.{name}{j})" for j in range(BINARY) for name in ("bswp", "bswn")]
    cells = [f"xunary{k}" for k in range(UNARY)] + [f"xbinary{j}" for j in range(BINARY)]
    saves += [f"@n.xanalog.xarray.{cell}.{switch}.nsg13_lv_nmos[ids]" for cell in cells for switch in ("xswp", "xswn")]
    lines += [".save " + " ".join(saves), ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Session helpers
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, session):
        self.session = session
        self.points = 0

    def alter(self, source, value):
        self.session.command(f"alter {source} dc={value:g}")

    def conditions(self, temp, supply, logic):
        self.session.command(f"option temp={temp:g}")
        self.alter("vvdda", supply)
        self.alter("vlogic", logic)

    def sweep(self, source, stop):
        self.session.command(f"dc {source} 0 {stop} 1")
        self.points += stop + 1
        return self

    def vector(self, name):
        return np.array(self.session.vector(name))


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def comparisons(bench, cell):
    """Preamp decisions, ideal sense differences and parked currents at all 32 trial codes."""
    bench.alter(f"vselect{cell}", 1)
    bench.alter(f"vpark{cell}", 1)
    bench.sweep("vtrial", 63)
    step_of = bench.vector("xanalog.xpreamp.ap") - bench.vector("xanalog.xpreamp.an")
    ideal_of = bench.vector("xanalog.sense_a") - bench.vector("xanalog.sense_b")
    parked = np.zeros(64)
    for name in [f"xunary{cell}"] + [f"xbinary{j}" for j in range(BINARY)]:
        for switch in ("xswp", "xswn"):
            parked += np.abs(bench.vector(f"@n.xanalog.xarray.{name}.{switch}.nsg13_lv_nmos[ids]"))
    common = 0.5 * (bench.vector("xanalog.sense_a") + bench.vector("xanalog.sense_b"))
    bench.alter(f"vselect{cell}", 0)
    bench.alter(f"vpark{cell}", 0)
    return {
        "step": step_of[1::2] - step_of[0::2],
        "ideal": ideal_of[1::2],
        "parked": parked[1::2] / LSB_AMPS,
        "common_mode": common[1::2],
    }


def trim(bench):
    """Codes of every cell from the preamp alone, with the comparator offset of
    each sign added, and from the ideal sign of the sense difference."""
    codes = {"preamp": [], "plus": [], "minus": [], "ideal": []}
    records = []
    for j in range(BINARY):
        bench.alter(f"vpark{UNARY + j}", 1)
    bench.alter("vtrimmode", 1)
    for cell in range(UNARY):
        record = comparisons(bench, cell)
        gain = (record["step"][31] - record["step"][0]) / (record["ideal"][31] - record["ideal"][0])
        offset = COMPARATOR_OFFSET_SENSE * gain
        step, ideal = record["step"], record["ideal"]
        codes["preamp"].append(measure.binary_search(lambda code: step[code] > 0))
        codes["plus"].append(measure.binary_search(lambda code: step[code] > offset))
        codes["minus"].append(measure.binary_search(lambda code: step[code] > -offset))
        codes["ideal"].append(measure.binary_search(lambda code: ideal[code] > 0))
        record["gain"] = gain
        records.append(record)
    for j in range(BINARY):
        bench.alter(f"vpark{UNARY + j}", 0)
    bench.alter("vtrimmode", 0)
    return codes, records


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def code_sweep(bench, codes, supply):
    for cell, code in enumerate(codes):
        for b in range(5):
            bench.alter(f"vstatic{5 * cell + b}", (code >> b) & 1)
    bench.sweep("vsweep", 511)
    outputs = (bench.vector("outn") - bench.vector("outp"))[1::2]
    check_gates(bench, supply)
    return outputs


def check_gates(bench, supply):
    """Every switch gate must sit at the level its code asks for, at every code."""
    low = bench.vector("xanalog.vl")[1::2] + GATE_MARGIN
    names = [(f"xanalog.swp{k}", f"xanalog.swn{k}") for k in range(UNARY)]
    names += [(f"xanalog.bswp{j}", f"xanalog.bswn{j}") for j in range(BINARY)]
    codes = np.arange(256)
    for k, (positive, negative) in enumerate(names):
        wanted = (codes >> 4) > k if k < UNARY else ((codes >> (k - UNARY)) & 1).astype(bool)
        up = bench.vector(positive)[1::2]
        down = bench.vector(negative)[1::2]
        high = np.where(wanted, up, down)
        other = np.where(wanted, down, up)
        bad = np.nonzero((high < supply - GATE_MARGIN) | (other > low))[0]
        if bad.size:
            code = int(bad[0])
            raise measure.MeasureError(f"code {code}: switch gates of driver {k} do not hold the code "
                                       f"({high[code]:.3f} V and {other[code]:.3f} V)")


def linearity(outputs):
    inl, dnl = measure.inl_dnl(outputs)
    return {"inl": measure.worst(inl), "dnl": measure.worst(dnl)}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"]))
    core = Path(__file__).resolve().parent.parent / "circuit" / "zantrel_analog.sp"
    path = folder / "static_linearity.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], core))

    started = time.process_time()
    session = Session(folder / "static_linearity.log")
    try:
        session.command(f"source {path}")
        bench = Bench(session)
        bench.conditions(TRIM_TEMP, TRIM_SUPPLY, TRIM_SUPPLY)
        codes, records = trim(bench)

        bench.conditions(*corner)
        results, outputs = {}, {}
        for name in ("preamp", "plus", "minus"):
            same = [other for other in results if codes[other] == codes[name]]
            if same:
                results[name] = results[same[0]]
                continue
            outputs[name] = code_sweep(bench, codes[name], corner[1])
            results[name] = linearity(outputs[name])
        outputs["untrimmed"] = code_sweep(bench, [NOMINAL_CODE] * UNARY, corner[1])
        untrimmed = linearity(outputs["untrimmed"])
    finally:
        session.flush()

    figures = {
        "inl_lsb": max(result["inl"] for result in results.values()),
        "dnl_lsb": max(result["dnl"] for result in results.values()),
        "inl_untrimmed_lsb": untrimmed["inl"],
        "dnl_untrimmed_lsb": untrimmed["dnl"],
        "inl_preamp_only_lsb": results["preamp"]["inl"],
        "codes_differing_from_ideal": sum(a != b for a, b in zip(codes["preamp"], codes["ideal"])),
        "parked_current_lsb": max(float(r["parked"].max()) for r in records),
        "preamp_common_mode_min_v": min(float(r["common_mode"].min()) for r in records),
        "preamp_common_mode_max_v": max(float(r["common_mode"].max()) for r in records),
        "preamp_gain": float(np.median([r["gain"] for r in records])),
        "dc_points": bench.points,
        "cpu_s": time.process_time() - started,
    }
    (folder / "static_linearity.json").write_text(json.dumps(
        {"codes": codes, "figures": figures, "outputs": {k: list(v) for k, v in outputs.items()}}, indent=1))
    for name in ("preamp", "plus", "minus", "ideal"):
        print(f"trim codes {name}: " + " ".join(map(str, codes[name])))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
