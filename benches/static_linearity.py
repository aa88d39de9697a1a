#!/usr/bin/env python3
# ==============================================================================
# static_linearity.py  Tester trim at 27 C, then the 256-code sweep
# ==============================================================================
"""Trims every unary cell the way the production tester does, then holds the
codes and sweeps all 256 codes at the corner's own supply and temperature.

Everything runs in one ngspice session, so the mismatch sample of the trim is
the sample of the sweep. Each trim decision comes from the transistor preamp:
its output at the end of an auto-zero phase is subtracted from its output at
the end of the compare phase that follows, which is what the offset storage
capacitors do. The phases are one transient, stopped and resumed from here,
because every operating point of the core needs gmin stepping from scratch.
The code sweep is a second transient with a 2 ns clock, read at the end of
each code. It converts the codes that fix every cell's weight (0, each unary
level with the binary cells off, the binary codes at unary levels 0 and 15,
and 255) and builds the other codes by superposition, with the binary weights
taken linearly between unary levels 0 and 15 to follow the output voltage.
Codes 127 and 128 are converted too and compared with the superposition.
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
DRIVERS = UNARY + BINARY
TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.20
NOMINAL_CODE = 16
LSB_AMPS = 10e-6
TRIM_STEP_AMPS = 1.25e-6
SENSE_OHMS = 2000.0
LOAD_OHMS = 50.0
GATE_MARGIN = 0.15

# Phase lengths. The preamp's inputs both sit on sense_b in auto-zero, so one
# auto-zero phase a cell serves every trial code. A compare phase also lets
# the trim gates settle after a new trial code (20 ns at the slow corner).
AUTO_ZERO_NS = 20.0
COMPARE_NS = 25.0
# Code n enters at n 2 ns, the clock rises at n 2 + 1.5 ns and the slaves
# switch it, and it is read 50 ps before the clock falls and the masters open.
SWEEP_PERIOD_NS = 2.0
SAMPLE_NS = 1.95
SWEEP_START_NS = 6000.0
SWEEP_CODES = sorted({0, 1, 2, 4, 8, 127, 128, 255} | {16 * m for m in range(1, 16)} | {240 + b for b in (1, 2, 4, 8)})
EDGE_NS = 0.05

# Three-sigma input offset of the comparator latch, referred to the sense
# nodes. The comparator block bench gives 4.7 mV sigma at typical (10
# fixed-seed samples) and about 10 mV at fast (3 samples), and the gain from
# the sense nodes to the comparator is 14 at fast, its lowest, so the fast
# corner sets the value: 0.7 mV sigma.
COMPARATOR_OFFSET_SENSE = 2.1e-3


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def wanted_states(code):
    """Data level of each latch driver at a code: thermometer, then binary."""
    return [int((code >> 4) > k) for k in range(UNARY)] + [(code >> j) & 1 for j in range(BINARY)]


def pwl(levels, period, offset, high):
    """A 0/high pattern changing at offset + n period, with EDGE_NS edges."""
    points = [f"0 {levels[0] * high:g}"]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            start = n * period + offset
            points.append(f"{start:.3f}n {levels[n - 1] * high:g} {start + EDGE_NS:.3f}n {levels[n] * high:g}")
    return "pwl(" + " ".join(points) + ")"


def deck(header, netlist, core, logic):
    """The core with DC tester pins, and the code sweep as PWL sources that stay
    at 0 until SWEEP_START_NS, beyond the end of any trim."""
    codes = [0] + SWEEP_CODES
    lines = ["static linearity core", f".include {header}", f".include {netlist}", f".include {core}",
             "vvdda vdda 0 1.2", "iiref 0 iref 10u", "riref iref 0 100meg", "ciref iref 0 1p",
             "* a pin stepped by the tester can need more than 10 iterations at a time point",
             ".option itl4=50 reltol=1e-4"]

    clock = []
    for _ in codes:
        clock += [0, 1]
    start = SWEEP_START_NS - SWEEP_PERIOD_NS
    lines += [f"vclock clock_drive 0 {pwl(clock, SWEEP_PERIOD_NS / 2, start + 0.5, logic)}",
              "rclock clock_drive clk 1k"]
    names = [f"u{k}" for k in range(UNARY)] + [f"b{j}" for j in range(BINARY)]
    complements = [f"ub{k}" for k in range(UNARY)] + [f"bb{j}" for j in range(BINARY)]
    for k in range(DRIVERS):
        levels = [wanted_states(code)[k] for code in codes]
        inverse = [0] + [1 - level for level in levels[1:]]
        lines += [f"vdata{k} data_drive{k} 0 {pwl(levels, SWEEP_PERIOD_NS, start, logic)}",
                  f"rdata{k} data_drive{k} {names[k]} 1k",
                  f"vdatab{k} datab_drive{k} 0 {pwl(inverse, SWEEP_PERIOD_NS, start, logic)}",
                  f"rdatab{k} datab_drive{k} {complements[k]} 1k"]

    # trim, park and trim-mode pins: DC levels the tester sets, through 1 kohm
    for pin, name, level in tester_pins():
        lines += [f"v{name} drive_{name} 0 {level * 1.2:g}", f"r{name} drive_{name} {pin} 1k"]
    lines.append("vcompare cmp_clk 0 0")

    # every latch starts at code 0, so no operating point leaves one
    # metastable for the transient to resolve
    lines += [f".nodeset v(xanalog.xdriver{k}.s)=0 v(xanalog.xdriver{k}.sb)=1.2"
              f" v(xanalog.xdriver{k}.m)=0 v(xanalog.xdriver{k}.mb)=1.2" for k in range(DRIVERS + 1)]

    ports = " ".join(["vdda 0 iref clk", *names[:UNARY], *complements[:UNARY], *names[UNARY:], *complements[UNARY:],
                      "outp outn", *[f"park{k}" for k in range(DRIVERS)],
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


def tester_pins():
    """(pin, source name, level at load) of every DC pin the tester drives."""
    pins = [(f"trim{i}", f"t{i}", 1 if i % 5 == 4 else 0) for i in range(5 * UNARY)]
    pins += [(f"park{k}", f"p{k}", 0) for k in range(DRIVERS)]
    pins += [("spare_cal", "spare", 0), ("half", "half", 0), ("pre_en", "pre", 0), ("az", "az", 0)]
    return pins


# ------------------------------------------------------------------------------
# Tester
# ------------------------------------------------------------------------------

class Tester:
    """Sets DC bits between phases of one transient and reads the end of each phase."""

    def __init__(self, session, logic):
        self.session = session
        self.logic = logic
        self.time_ns = 0.0
        self.running = False
        self.phases = 0

    def set(self, name, level):
        self.session.command(f"alter v{name} dc={level * self.logic:g}")

    def run(self, duration_ns):
        self.time_ns += duration_ns
        self.session.command("delete all")
        self.session.command(f"stop when time > {self.time_ns:.4f}n")
        if self.time_ns >= SWEEP_START_NS:
            raise measure.MeasureError(f"the trim ran past {SWEEP_START_NS} ns, where the code sweep begins")
        self.session.command("resume" if self.running else f"tran 20p {SWEEP_START_NS}n 0 1n")
        self.running = True
        self.phases += 1

    def value(self, name):
        return self.session.value(name)

    def trim_code(self, cell, code):
        for bit in range(5):
            self.set(f"t{5 * cell + bit}", (code >> bit) & 1)


def auto_zero(tester):
    tester.set("az", 1)
    tester.run(AUTO_ZERO_NS)
    stored = tester.value("xanalog.xpreamp.ap") - tester.value("xanalog.xpreamp.an")
    tester.set("az", 0)
    return stored


def comparison(tester, cell, code, cache, stored):
    """Preamp step, ideal sense difference and parked current at one trial code."""
    if code in cache:
        return cache[code]
    tester.trim_code(cell, code)
    tester.run(COMPARE_NS)
    step = tester.value("xanalog.xpreamp.ap") - tester.value("xanalog.xpreamp.an") - stored
    sense_a, sense_b = tester.value("xanalog.sense_a"), tester.value("xanalog.sense_b")
    parked = 0.0
    for name in [f"xunary{cell}"] + [f"xbinary{j}" for j in range(BINARY)]:
        for switch in ("xswp", "xswn"):
            parked += abs(tester.value(f"@n.xanalog.xarray.{name}.{switch}.nsg13_lv_nmos[ids]"))
    cache[code] = {"step": step, "ideal": sense_a - sense_b, "parked": parked / LSB_AMPS,
                   "common_mode": 0.5 * (sense_a + sense_b)}
    return cache[code]


def trim(tester):
    """Codes of every cell from the preamp, with the comparator offset of each
    sign added, and from the ideal sign of the sense difference."""
    codes = {"preamp": [], "plus": [], "minus": [], "ideal": []}
    records, gains = [], []
    for j in range(BINARY):
        tester.set(f"p{UNARY + j}", 1)
    for name in ("spare", "half", "pre"):
        tester.set(name, 1)
    for cell in range(UNARY):
        tester.set(f"p{cell}", 1)
        tester.trim_code(cell, NOMINAL_CODE)
        cache, stored = {}, auto_zero(tester)
        search = lambda decide: measure.binary_search(lambda code: decide(comparison(tester, cell, code, cache, stored)))
        codes["preamp"].append(search(lambda c: c["step"] > 0))
        visited = sorted(cache)
        low, high = cache[visited[0]], cache[visited[-1]]
        gain = (high["step"] - low["step"]) / (high["ideal"] - low["ideal"]) if visited[0] != visited[-1] else 10.0
        offset = COMPARATOR_OFFSET_SENSE * gain
        codes["plus"].append(search(lambda c: c["step"] > offset))
        codes["minus"].append(search(lambda c: c["step"] > -offset))
        codes["ideal"].append(search(lambda c: c["ideal"] > 0))
        gains.append(gain)
        records.append(cache)
        tester.trim_code(cell, codes["preamp"][-1])
        tester.set(f"p{cell}", 0)
        print(f"cell {cell} trimmed to {codes['preamp'][-1]} after {tester.phases} phases, "
              f"{time.process_time():.0f} s", file=sys.stderr, flush=True)
    for j in range(BINARY):
        tester.set(f"p{UNARY + j}", 0)
    for name in ("spare", "half", "pre", "az"):
        tester.set(name, 0)
    return codes, records, gains


# ------------------------------------------------------------------------------
# Code sweep
# ------------------------------------------------------------------------------

def code_sweep(session, supply):
    """SWEEP_CODES at a 2 ns clock, each read at its end; returns code to output."""
    session.command("delete all")
    stop = SWEEP_START_NS + len(SWEEP_CODES) * SWEEP_PERIOD_NS + 1.0
    session.command(f"tran 20p {stop:.1f}n 0 2n")
    time_axis = np.array(session.vector("time"))
    instants = (SWEEP_START_NS + np.arange(len(SWEEP_CODES)) * SWEEP_PERIOD_NS + 0.5 + SAMPLE_NS) * 1e-9

    def read(name):
        return measure.sample(time_axis, np.array(session.vector(name)), instants)

    outputs = read("outn") - read("outp")
    low = read("xanalog.vl") + GATE_MARGIN
    names = [(f"xanalog.swp{k}", f"xanalog.swn{k}") for k in range(UNARY)]
    names += [(f"xanalog.bswp{j}", f"xanalog.bswn{j}") for j in range(BINARY)]
    for k, (positive, negative) in enumerate(names):
        wanted = np.array([wanted_states(code)[k] for code in SWEEP_CODES], bool)
        up, down = read(positive), read(negative)
        high = np.where(wanted, up, down)
        other = np.where(wanted, down, up)
        bad = np.nonzero((high < supply - GATE_MARGIN) | (other > low))[0]
        if bad.size:
            code = SWEEP_CODES[int(bad[0])]
            index = int(bad[0])
            raise measure.MeasureError(f"code {code}: switch gates of driver {k} do not hold the code "
                                       f"({high[index]:.3f} V and {other[index]:.3f} V)")
    return dict(zip(SWEEP_CODES, outputs))


def shifted(outputs, codes, new_codes, steps):
    """The transfer curve with the trim codes changed, from each cell's own
    measured trim step: a unary cell adds its change to every code above it."""
    result = np.array(outputs, float)
    for cell, (old, new) in enumerate(zip(codes, new_codes)):
        result[np.arange(256) >> 4 > cell] += (new - old) * steps[cell]
    return result


def linearity(outputs):
    inl, dnl = measure.inl_dnl(outputs)
    return {"inl": measure.worst(inl), "dnl": measure.worst(dnl)}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp, supply, logic = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("TEMP", "VDD", "DVDD"))
    core = Path(__file__).resolve().parent.parent / "circuit" / "zantrel_analog.sp"
    path = folder / "static_linearity.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], core, logic))

    started = time.process_time()
    session = Session(folder / "static_linearity.log")
    try:
        session.command(f"source {path}")
        session.command(f"option temp={TRIM_TEMP:g}")
        session.command(f"alter vvdda dc={TRIM_SUPPLY:g}")
        tester = Tester(session, TRIM_SUPPLY)
        codes, records, gains = trim(tester)

        # codes held, pins at the corner's DVDD level
        session.command(f"option temp={temp:g}")
        session.command(f"alter vvdda dc={supply:g}")
        tester.logic = logic
        for pin, name, _ in tester_pins():
            if name.startswith("t"):
                cell, bit = divmod(int(name[1:]), 5)
                tester.set(name, (codes["preamp"][cell] >> bit) & 1)
            else:
                tester.set(name, 0)
        measured = code_sweep(session, supply)
    finally:
        session.flush()

    outputs = measure.superpose(measured)
    lsb_volts = (measured[255] - measured[0]) / 255
    superposition = max(abs(outputs[code] - measured[code]) / lsb_volts for code in (127, 128, 255))

    # One trim step of each cell at the output, from its own comparisons. The
    # nominal resistor values turn sense volts into output volts, so the
    # corner's rppd spread scales this estimate by up to 9%.
    steps = []
    for cache in records:
        visited = sorted(cache)
        span = visited[-1] - visited[0]
        sense_step = (cache[visited[0]]["ideal"] - cache[visited[-1]]["ideal"]) / span if span else SENSE_OHMS * TRIM_STEP_AMPS
        steps.append(sense_step / SENSE_OHMS * 2 * LOAD_OHMS)
    variants = {name: linearity(shifted(outputs, codes["preamp"], codes[name], steps))
                for name in ("plus", "minus")}
    variants["preamp"] = linearity(outputs)
    untrimmed = linearity(shifted(outputs, codes["preamp"], [NOMINAL_CODE] * UNARY, steps))

    figures = {
        "inl_lsb": max(v["inl"] for v in variants.values()),
        "dnl_lsb": max(v["dnl"] for v in variants.values()),
        "inl_untrimmed_lsb": untrimmed["inl"],
        "dnl_untrimmed_lsb": untrimmed["dnl"],
        "inl_preamp_only_lsb": variants["preamp"]["inl"],
        "codes_differing_from_ideal": sum(a != b for a, b in zip(codes["preamp"], codes["ideal"])),
        "parked_current_lsb": max(c["parked"] for cache in records for c in cache.values()),
        "preamp_common_mode_min_v": min(c["common_mode"] for cache in records for c in cache.values()),
        "preamp_common_mode_max_v": max(c["common_mode"] for cache in records for c in cache.values()),
        "preamp_gain": float(np.median(gains)),
        "superposition_error_lsb": superposition,
        "trim_phases": tester.phases,
        "cpu_s": time.process_time() - started,
    }
    (folder / "static_linearity.json").write_text(json.dumps(
        {"codes": codes, "figures": figures, "measured": {str(k): v for k, v in measured.items()},
         "outputs": list(outputs), "trim_steps_v": steps}, indent=1))
    for name in ("preamp", "plus", "minus", "ideal"):
        print(f"trim codes {name}: " + " ".join(map(str, codes[name])))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
