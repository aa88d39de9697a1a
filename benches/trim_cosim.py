#!/usr/bin/env python3
# ==============================================================================
# trim_cosim.py  On-chip trim search of three unary cells
# ==============================================================================
"""Runs the sequencer in d_cosim against zantrel_analog and searches unary
cells 0, 7 and 14 one after another in one transient. TRIM_COSIM_CELLS set to
"all", or to a list such as "3,9", searches those cells instead (make search).

The residue is the channel current of the cell's cal switch against those of
the binary cells and the spare unit, which is exactly what the sense resistors
carry less the half step, so it needs no resistor value. The sequencer leaves
trim mode at the last decision, so the found code is read at the comparison
that tried it. Every code except 0 is tried once, a whole decision after it
was applied. The residue is read again one cycle earlier to show it had
settled. After the search, in data mode, the cell is also compared with the
binary segment scaled to 16 LSB, because the spare unit is idle there.
Every decision is also taken the way the tester method of static_linearity
takes it, from the currents of the same comparison, and the cells whose
on-chip code that method reaches are counted.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from zantrel import measure  # noqa: E402
from zantrel import tester  # noqa: E402
from zantrel.measure import MeasureError  # noqa: E402

CELLS = (0, 7, 14)
CELLS_VARIABLE = "TRIM_COSIM_CELLS"
UNARY = 15
BINARY = 4
DRIVERS = 20
TRIM_BITS = 5
NOMINAL_CODE = 16
LSB_AMPS = 10e-6
UNARY_LSB = 16
BINARY_LSB = 15
PERIOD = 8e-9
FIRST_RISE = 2e-9
EDGE = 50e-12

# Cycles after the last decision at which the code and data-mode currents are read
READ_CYCLES = 2

# Sense and preamp levels are taken this long before cmp_clk rises, and q this
# long before it falls, which is the edge at which the sequencer samples it.
BEFORE_COMPARE = 0.1e-9
BEFORE_SAMPLE = 0.1e-9

ARRAY = "xanalog.xarray"
UNARY_PATH = ARRAY + ".xunary{cell}.{device}"
BINARY_PATH = ARRAY + ".xbinary{index}.{device}"
SPARE_PATH = ARRAY + ".xspare.{device}"


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def searched_cells(text):
    """Cells to search, from the value of TRIM_COSIM_CELLS."""
    if text is None or not text.strip():
        return CELLS
    if text.strip() == "all":
        return tuple(range(UNARY))
    try:
        cells = sorted({int(word) for word in text.replace(",", " ").split()})
    except ValueError:
        raise MeasureError(f"{CELLS_VARIABLE}={text!r} is neither 'all' nor a list of cells")
    if not cells or cells[0] < 0 or cells[-1] >= UNARY:
        raise MeasureError(f"{CELLS_VARIABLE}={text!r} names a cell outside 0 to {UNARY - 1}")
    return tuple(cells)


def phase_cycles(vvp):
    """Phase lengths that the compiled sequencer was built with."""
    text = Path(vvp).read_text(errors="replace") if Path(vvp).is_file() else None
    if text is None:
        raise MeasureError(f"{vvp} is missing (make sequencer)")
    cycles = {}
    for name in ("PARK_CYCLES", "AZ_CYCLES", "WAIT_CYCLES"):
        found = re.search(r'\.param/l "' + name + r'" .*?\+C4<([01]+)>', text)
        if not found:
            raise MeasureError(f"{vvp} does not give {name}")
        cycles[name] = int(found.group(1), 2)
    return cycles


def search_cycles(cycles):
    """cal_clk cycles from the start edge to the edge that ends the fifth decision."""
    decision = cycles["AZ_CYCLES"] + cycles["WAIT_CYCLES"] + 1
    return cycles["PARK_CYCLES"] + TRIM_BITS * decision


def schedule(cycles, cells=CELLS):
    """Rising edges at which each search starts and ends, and the read instants.

    Bench inputs change at falling edges. Between searches rst_n is pulsed low,
    which ends the 75-bit scan early and returns the trim to the pins. The
    sequencer must see cal_start low at one rising edge after rst_n rises
    before it takes a rising edge of cal_start, so the next start comes a
    cycle after the release.
    """
    rise = lambda n: FIRST_RISE + n * PERIOD  # noqa: E731
    length = search_cycles(cycles)
    searches = []
    start = 2
    for cell in cells:
        end = start + length
        searches.append({
            "cell": cell,
            "start": rise(start),
            "end": rise(end),
            "read": rise(end + READ_CYCLES),
            "reset": rise(end + READ_CYCLES) + PERIOD / 2,
        })
        start = end + READ_CYCLES + 3
    return searches, searches[-1]["read"] + PERIOD / 4


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pwl(points):
    """PWL source text with DVDD levels, from (time, level) pairs held until the next."""
    words = ["0", str(points[0][1])]
    for time, level in points[1:]:
        words += [f"{time * 1e9:.3f}n", words[-1], f"{(time + EDGE) * 1e9:.3f}n", level]
    return "pwl(" + " ".join(words) + ")"


def stimulus(searches):
    """Reset, start and cell select, changing at falling edges of cal_clk."""
    high, low = "{dvdd}", "0"
    reset = [(0, low), (FIRST_RISE + PERIOD / 2, high)]
    start = [(0, low)]
    select = {bit: [(0, high if (searches[0]["cell"] >> bit) & 1 else low)] for bit in range(4)}
    for index, search in enumerate(searches):
        start += [(search["start"] - PERIOD / 2, high), (search["start"] + PERIOD * 1.5, low)]
        if index + 1 < len(searches):
            reset += [(search["reset"], low), (search["reset"] + PERIOD, high)]
            for bit in range(4):
                select[bit].append((search["reset"], high if (searches[index + 1]["cell"] >> bit) & 1 else low))
    lines = [f"vreset   reset_source  0 {pwl(reset)}", "rreset   reset_source  rst_n  1k",
             f"vstart   start_source  0 {pwl(start)}", "rstart   start_source  cal_start  1k",
             "rone     dvdd_supply   cal_one  1k"]
    for bit in range(4):
        lines += [f"vcell{bit}   cell_source{bit}  0 {pwl(select[bit])}",
                  f"rcell{bit}   cell_source{bit}  cal_cell{bit}  1k"]
    return lines


def current_devices(cells=CELLS):
    """Channel currents to keep: name in the record, device path."""
    devices = []
    for cell in cells:
        for device in ("xcas", "xcal", "xswp", "xswn"):
            devices.append((f"{device[1:]}_u{cell}", UNARY_PATH.format(cell=cell, device=device)))
    for index in range(BINARY):
        for device in ("xcas", "xcal", "xswp", "xswn"):
            devices.append((f"{device[1:]}_b{index}", BINARY_PATH.format(index=index, device=device)))
    for device in ("xcal", "xhalfon"):
        devices.append((f"{device[1:]}_spare", SPARE_PATH.format(device=device)))
    return devices


def columns(cells=CELLS):
    """Record columns: name, ngspice vector."""
    names = [("cmp_clk", "v(cmp_clk)"), ("cmp_q", "v(cmp_q)"), ("vdda", "v(vdda)"),
             ("sense_a", "v(xanalog.sense_a)"), ("sense_b", "v(xanalog.sense_b)"),
             ("pre_p", "v(xanalog.pre_p)"), ("pre_n", "v(xanalog.pre_n)")]
    names += [(f"park{cell}", f"v(park{cell})") for cell in cells]
    names += [(f"trim{5 * cell + bit}", f"v(trim{5 * cell + bit})") for cell in cells for bit in range(TRIM_BITS)]
    names += [(name, f"@n.{path}.nsg13_lv_nmos[ids]") for name, path in current_devices(cells)]
    return names


def deck(header, netlist, core, stdcells, cosim, searches, stop):
    data = [f"u{k}" for k in range(UNARY)] + [f"ub{k}" for k in range(UNARY)]
    data += [f"b{j}" for j in range(BINARY)] + [f"bb{j}" for j in range(BINARY)]
    trim_pins = ["dvdd_supply" if (NOMINAL_CODE >> bit) & 1 else "0" for cell in range(UNARY) for bit in range(TRIM_BITS)]
    analog_ports = ["vdda 0 iref clk", *data, "outp outn", *[f"park{k}" for k in range(DRIVERS - 1)],
                    "spare_cal half pre_en az cmp_clk cmp_q", *[f"trim{i}" for i in range(UNARY * TRIM_BITS)]]
    sequencer_ports = ["cal_clk rst_n cal_start cal_one cal_cell0 cal_cell1 cal_cell2 cal_cell3 cmp_q cal_busy scan_out",
                       *[f"park{k}" for k in range(DRIVERS - 1)], "spare_cal half pre_en az cmp_clk",
                       *[f"trim{i}" for i in range(UNARY * TRIM_BITS)], *trim_pins, "dvdd_supply 0"]

    cells = [search["cell"] for search in searches]
    lines = [f"trim_cosim  On-chip trim search of unary cells {', '.join(map(str, cells))}",
             f".include {header}", f".include {netlist}", f".include {core}", f".include {stdcells}",
             f".include {cosim}", f".option method=gear rshunt={tester.RSHUNT_OHMS:g}", ""]

    lines += ["* Supplies and reference",
              "vvdda    vdda          0  {vdd}",
              "vdvdd    dvdd_supply   0  {dvdd}",
              "vbench   bench_dvdd    0  {dvdd}",
              "iiref    0             iref  10u",
              "riref    iref          0  100meg",
              "ciref    iref          0  1p", ""]

    lines += ["* cal_clk at 125 MHz and the stopped data clock, through stdcell buffers",
              f"vcal     cal_source    0  pulse(0 {{dvdd}} {FIRST_RISE * 1e9:g}n 50p 50p 3.95n 8n)",
              "rcal     cal_source    cal_drive  100",
              "xcalbuf  cal_clk       cal_drive  bench_dvdd 0 sg13g2_buf_2",
              "vclock   clock_source  0  0",
              "rclock   clock_source  clock_drive  100",
              "xclkbuf  clk           clock_drive  bench_dvdd 0 sg13g2_buf_8", ""]

    lines += ["* Retiming outputs holding code 0"]
    for name in data:
        level = "dvdd_supply" if name.startswith(("ub", "bb")) else "0"
        lines.append(f"r{name:<7} {name:<13} {level}  1k")
    lines.append("")

    # The clock is stopped low, so every slave latch holds; code 0 sets it.
    # A .nodeset is dropped when the operating point needs gmin stepping, and
    # a holding latch may then settle half way with both switches nearly off.
    lines.append("* Slave latches holding code 0")
    for k in range(DRIVERS):
        lines.append(f".ic v(xanalog.xdriver{k}.s)=0 v(xanalog.xdriver{k}.sb)={{vdd}}"
                     f" v(xanalog.xdriver{k}.m)=0 v(xanalog.xdriver{k}.mb)={{vdd}}")
    lines.append("")

    lines += ["* Sequencer and its inputs", *stimulus(searches),
              "xsequencer " + " ".join(sequencer_ports) + " sequencer_cosim_pins", ""]

    lines += ["* Core and pads", "xanalog " + " ".join(analog_ports) + " zantrel_analog",
              "cpadp    outp  0  0.5p", "cpadn    outn  0  0.5p", ""]

    vectors = [vector for _, vector in columns(cells)]
    lines += [".save " + " ".join(vectors), "", ".control",
              f"tran 100p {stop * 1e9:.3f}n 0 1n",
              "wrdata trim_cosim.dat " + " ".join(vectors),
              "rusage all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def compare_pulses(record, start, end, dvdd):
    """Rising and falling times of cmp_clk between start and end."""
    time = record["time"]
    rises = measure.crossings(time, record["cmp_clk"], dvdd / 2, rising=True)
    falls = measure.crossings(time, record["cmp_clk"], dvdd / 2, rising=False)
    rises = rises[(rises > start) & (rises < end)]
    falls = falls[(falls > start) & (falls < end + PERIOD / 2)]
    if rises.size != TRIM_BITS or falls.size != TRIM_BITS or np.any(falls <= rises):
        raise MeasureError(f"search from {start * 1e9:.1f} ns holds {rises.size} compare pulses "
                           f"and {falls.size} ends, expected {TRIM_BITS} of each")
    return rises, falls


def current(record, names, instants):
    return sum(measure.sample(record["time"], record[name], instants) for name in names)


def search_figures(record, search, dvdd):
    """Code, residue and comparison figures of one search."""
    time = record["time"]
    cell = search["cell"]
    rises, falls = compare_pulses(record, search["start"], search["end"], dvdd)
    compare = rises - BEFORE_COMPARE
    vdda = measure.sample(time, record["vdda"], falls - BEFORE_SAMPLE)
    kept = measure.sample(time, record["cmp_q"], falls - BEFORE_SAMPLE) > vdda / 2

    # Decisions against the code the sequencer applied
    code = 0
    for bit, keep in zip(reversed(range(TRIM_BITS)), kept):
        code |= int(keep) << bit
    bits = [measure.sample(time, record[f"trim{5 * cell + bit}"], [search["read"]])[0] > dvdd / 2
            for bit in range(TRIM_BITS)]
    applied = sum(int(value) << bit for bit, value in enumerate(bits))
    if applied != code:
        raise MeasureError(f"cell {cell}: decisions give code {code}, the trim pins hold {applied}")

    parked = measure.sample(time, record[f"park{cell}"], compare)
    released = measure.sample(time, record[f"park{cell}"], [search["read"]])
    if np.any(parked < dvdd / 2) or released[0] > dvdd / 2:
        raise MeasureError(f"cell {cell} is not parked at every comparison or not released after the search")

    # What each comparison judged, in trim mode with the half step
    sense_cell = current(record, [f"cal_u{cell}"], compare)
    sense_unit = current(record, [f"cal_b{index}" for index in range(BINARY)] + ["cal_spare"], compare)
    sense_reference = sense_unit + current(record, ["halfon_spare"], compare)
    against = int(np.sum((sense_cell < sense_reference) != kept))

    # Data mode after the search, against the binary segment scaled to 16 LSB
    binary = current(record, [f"cas_b{index}" for index in range(BINARY)], [search["read"]])
    data = (current(record, [f"cas_u{cell}"], [search["read"]]) - binary * UNARY_LSB / BINARY_LSB) / LSB_AMPS

    # Residue in trim mode at the comparison that tried the found code, and one
    # cycle earlier to show it had settled. The search never tries code 0, so
    # a cell that ends there is read in data mode.
    trials = [(code >> bit | 1) << bit for bit in reversed(range(TRIM_BITS))]
    if code in trials:
        instants = compare[trials.index(code)] - np.array([PERIOD, 0.0])
        reference = [f"cal_b{index}" for index in range(BINARY)] + ["cal_spare"]
        residues = (current(record, [f"cal_u{cell}"], instants) - current(record, reference, instants)) / LSB_AMPS
    else:
        residues = np.array([data[0], data[0]])

    switches = [f"swp_u{cell}", f"swn_u{cell}"]
    switches += [f"{side}_b{index}" for index in range(BINARY) for side in ("swp", "swn")]
    parked_current = sum(np.abs(measure.sample(time, record[name], compare)) for name in switches) / LSB_AMPS

    sense_a = measure.sample(time, record["sense_a"], compare)
    sense_b = measure.sample(time, record["sense_b"], compare)
    output = measure.sample(time, record["pre_p"], compare) - measure.sample(time, record["pre_n"], compare)
    residual = az_residual(sense_a - sense_b, output)
    supply = measure.sample(time, record["vdda"], compare)
    margins = tester.search_margins(supply - sense_a, supply - sense_b, sense_cell, sense_reference, residual)
    return {
        "cell": cell,
        "code": code,
        "residue_lsb": float(residues[-1]),
        "residue_data_lsb": float(data[0]),
        "drift_lsb": float(residues[-1] - residues[0]),
        "against_sign": against,
        "parked_lsb": float(np.max(parked_current)),
        "common_mode": 0.5 * (sense_a + sense_b),
        "az_residual_v": residual,
        "tester_margins": margins,
        "kept": kept,
        "decisions": list(zip(sense_cell - sense_reference, sense_a - sense_b, output, kept)),
    }


def tester_agreement(results):
    """Cells whose on-chip code the tester method reaches, and differing
    decisions that lie outside the comparator's three-sigma offset."""
    matching, outside = 0, 0
    for result in results:
        reached, beyond = tester.search_agreement(result["tester_margins"], result["kept"])
        matching += int(reached)
        outside += beyond
    return matching, outside


def az_residual(inputs, outputs):
    """Input-referred offset left after auto-zero at the last comparison.

    The last two trial codes differ by exactly one trim step, which is the
    known input step that gives the preamp gain.
    """
    return measure.residual_offset(inputs, outputs)[0]


def figures(record, searches, dvdd):
    cells = [search["cell"] for search in searches]
    missing = [name for name, _ in columns(cells) if name not in record]
    if missing or "time" not in record:
        raise MeasureError(f"record lacks {', '.join(missing) or 'time'}")
    results = [search_figures(record, search, dvdd) for search in searches]
    common_mode = np.concatenate([result["common_mode"] for result in results])
    values = {"residue_lsb": measure.worst([result["residue_lsb"] for result in results])}
    for result in results:
        values[f"cell{result['cell']}_code"] = result["code"]
        values[f"cell{result['cell']}_residue_lsb"] = result["residue_lsb"]
        values[f"cell{result['cell']}_residue_data_lsb"] = result["residue_data_lsb"]
        values[f"cell{result['cell']}_matches_tester"] = tester_agreement([result])[0]
    values.update({
        "settle_drift_lsb": measure.worst([result["drift_lsb"] for result in results]),
        "decisions_against_sign": sum(result["against_sign"] for result in results),
        "parked_current_lsb": max(result["parked_lsb"] for result in results),
        "preamp_common_mode_min_v": float(common_mode.min()),
        "preamp_common_mode_max_v": float(common_mode.max()),
        "az_residual_mv": measure.worst([result["az_residual_v"] for result in results]) * 1e3,
    })
    values["codes_matching_tester"], values["decisions_against_tester_beyond_offset"] = tester_agreement(results)
    values["cells_searched"] = len(results)
    return values, results


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def simulate(folder, text):
    path = folder / "trim_cosim.sp"
    path.write_text(text)
    data = folder / "trim_cosim.dat"
    if data.exists():
        data.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "trim_cosim.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / "trim_cosim.log").read_text(errors="replace")
    failed = re.search(r"^(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", text, re.MULTILINE)
    if status != 0 or failed:
        raise MeasureError(f"ngspice failed (exit {status}): {failed.group(0) if failed else 'see trim_cosim.log'}")
    return cpu


def run(folder, netlist, cells):
    """Searches cells one after another and returns the figures and the
    result of each search."""
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    vvp = ROOT / "build/gen/sequencer.vvp"
    searches, stop = schedule(phase_cycles(vvp), cells)

    # d_cosim takes the compiled module from the run folder
    cosim = folder / "sequencer_cosim.sp"
    (folder / "sequencer.vvp").write_bytes(vvp.read_bytes())
    cosim.write_text((ROOT / "benches/cosim/sequencer_cosim.sp").read_text()
                     .replace("$ROOT/build/gen/sequencer.vvp", "./sequencer.vvp"))

    text = deck(os.environ["SIGNOFF_HEADER"], netlist, ROOT / "circuit/zantrel_analog.sp",
                stdcells, cosim, searches, stop)
    cpu = simulate(folder, text)
    record = measure.read_columns(folder / "trim_cosim.dat", [name for name, _ in columns(cells)])
    values, results = figures(record, searches, dvdd)
    values["cpu_s"] = cpu
    return values, results


def report(values, results):
    for result in results:
        for index, ((difference, sense, output, kept), margin) in enumerate(zip(result["decisions"],
                                                                               result["tester_margins"])):
            print(f"cell {result['cell']} decision {index}: cell less reference and half step "
                  f"{difference * 1e6:+.3f} uA, sense_a - sense_b {sense * 1e3:+.3f} mV, "
                  f"preamp {output * 1e3:+.3f} mV, {'kept' if kept else 'cleared'}, "
                  f"tester margin {margin * 1e3:+.3f} mV")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = searched_cells(os.environ.get(CELLS_VARIABLE))
    values, results = run(folder, os.environ["SIGNOFF_NETLIST"], cells)
    report(values, results)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"trim_cosim: {error}", file=sys.stderr)
        sys.exit(1)
