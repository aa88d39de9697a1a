#!/usr/bin/env python3
# ==============================================================================
# top.py  Search, scan and code levels of the whole macro
# ==============================================================================
"""Reads the record of benches/top.sp and prints its figures, or with
--record writes the run's page for runs/top/."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from zantrel import measure  # noqa: E402
from zantrel.measure import MeasureError  # noqa: E402

CELL = 7
PIN_CODE = 16
UNARY = 15
TRIM_BITS = 5
SCAN_BITS = UNARY * TRIM_BITS
CAL_PERIOD = 8e-9
BEFORE_SAMPLE = 0.1e-9

# Codes of the data phase: start of each four-cycle window. A code starting at
# t0 is switched by the latch drivers at t0 + 2.5 ns and read 0.1 ns before
# the edge that switches the next one.
CODES = ((0, 816e-9), (255, 820e-9), (128, 824e-9), (64, 828e-9))
READ_AFTER = 6.4e-9

COLUMNS = ["cal_clk", "clk", "cal_busy", "scan_out", "outp", "outn", "cmp_clk", "cmp_q", "park7",
           "code35", "code36", "code37", "code38", "code39", "pin35", "pin36", "pin37", "pin38", "pin39",
           "rst_n"]

# The scan receiver drives cell 7's pins after cal_busy falls, and rst_n is
# pulsed low from 812 to 813 ns so the cells take the pins again.
PINS_READ = 811.8e-9
RESET_READ = 815.5e-9

# Bound of a code level against the line through codes 0 and 255
LEVEL_BOUND_LSB = 0.5


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def scan_edges(record, dvdd):
    """E(0) to E(75): the rising edges of cal_clk from the end of the last
    decision to the fall of cal_busy."""
    time = record["time"]
    rises = measure.crossings(time, record["cal_clk"], dvdd / 2, rising=True)
    falls = measure.crossings(time, record["cal_busy"], dvdd / 2, rising=False)
    if falls.size != 1:
        raise MeasureError(f"cal_busy falls {falls.size} times, expected once")
    before = rises[rises < falls[0]]
    if before.size < SCAN_BITS + 1:
        raise MeasureError("fewer cal_clk edges than the scan needs before cal_busy falls")
    return before[-(SCAN_BITS + 1):]


def decisions(record, dvdd, end):
    """Comparator decisions, MSB first, read just before cmp_clk falls."""
    time = record["time"]
    falls = measure.crossings(time, record["cmp_clk"], dvdd / 2, rising=False)
    falls = falls[falls < end + CAL_PERIOD / 2]
    if falls.size != TRIM_BITS:
        raise MeasureError(f"{falls.size} comparisons before the scan, expected {TRIM_BITS}")
    kept = measure.sample(time, record["cmp_q"], falls - BEFORE_SAMPLE) > dvdd / 2
    return [int(bit) for bit in kept], falls


def figures(record, dvdd):
    missing = [name for name in COLUMNS if name not in record]
    if missing:
        raise MeasureError(f"record lacks {', '.join(missing)}")
    time = record["time"]
    edges = scan_edges(record, dvdd)
    if np.any(np.abs(np.diff(edges) - CAL_PERIOD) > 0.1e-9):
        raise MeasureError("cal_clk edges of the scan are not 8 ns apart")

    # Search
    kept, compare_falls = decisions(record, dvdd, edges[0])
    decided = sum(bit << (TRIM_BITS - 1 - index) for index, bit in enumerate(kept))
    if abs(compare_falls[-1] - edges[0]) > 1e-9:
        raise MeasureError("the last comparison does not end at the first scan edge")
    middle = edges[0] + CAL_PERIOD / 2
    applied = sum(int(measure.sample(time, record[f"code{5 * CELL + bit}"], [middle])[0] > dvdd / 2) << bit
                  for bit in range(TRIM_BITS))
    parked = measure.sample(time, record["park7"], compare_falls - BEFORE_SAMPLE)

    # Scan, bit i read half a period after E(i)
    levels = measure.sample(time, record["scan_out"], edges[:-1] + CAL_PERIOD / 2)
    scanned = [int(level > dvdd / 2) for level in levels]
    expected = []
    for cell in range(UNARY):
        code = applied if cell == CELL else PIN_CODE
        expected += [(code >> bit) & 1 for bit in range(TRIM_BITS)]
    scan_code = sum(bit << index for index, bit in enumerate(scanned[5 * CELL:5 * CELL + TRIM_BITS]))
    busy = measure.sample(time, record["cal_busy"], [edges[0] - CAL_PERIOD / 2, edges[-1] + CAL_PERIOD / 2])

    # Scanned code on the pins, and taken by the cells after reset
    pins_code = sum(int(measure.sample(time, record[f"pin{5 * CELL + bit}"], [PINS_READ])[0] > dvdd / 2) << bit
                    for bit in range(TRIM_BITS))
    reset_code = sum(int(measure.sample(time, record[f"code{5 * CELL + bit}"], [RESET_READ])[0] > dvdd / 2)
                     << bit for bit in range(TRIM_BITS))
    reset_low = measure.sample(time, record["rst_n"], [812.5e-9])[0] < dvdd / 2

    # Codes at 1 GS/s
    output = record["outn"] - record["outp"]
    level = {code: measure.sample(time, output, [start + READ_AFTER])[0] for code, start in CODES}
    lsb = (level[255] - level[0]) / 255
    if lsb <= 0:
        raise MeasureError("the output does not rise from code 0 to code 255")

    values = {
        "found_code": applied,
        "decided_code": decided,
        "cell_parked_at_comparisons": int(np.sum(parked > dvdd / 2)),
        "scan_code": scan_code,
        "scan_mismatches": sum(a != b for a, b in zip(scanned, expected)),
        "busy_during_scan": int(busy[0] > dvdd / 2),
        "busy_after_scan": int(busy[1] > dvdd / 2),
        "scan_end_ns": edges[-1] * 1e9,
        "pins_code": pins_code,
        "reset_code": reset_code,
        "lsb_mv": lsb * 1e3,
    }
    for code, _ in CODES:
        values[f"level_{code}_mv"] = level[code] * 1e3
    for code in (64, 128):
        values[f"error_{code}_lsb"] = (level[code] - level[0]) / lsb - code

    checks = {
        "the decisions give the code on the trim outputs": decided == applied,
        "the cell is parked at every comparison": values["cell_parked_at_comparisons"] == TRIM_BITS,
        "the scan carries the trim outputs and pins": values["scan_mismatches"] == 0,
        "cal_busy is high during the scan and low after it": (values["busy_during_scan"], values["busy_after_scan"]) == (1, 0),
        "the receiver drives the scanned code onto the pins": pins_code == scan_code,
        "rst_n is low between the scan and the codes": bool(reset_low),
        "the cell takes the pins after reset": reset_code == pins_code,
        "codes 64 and 128 lie within 0.5 LSB of the line": all(abs(values[f"error_{code}_lsb"]) <= LEVEL_BOUND_LSB
                                                              for code in (64, 128)),
    }
    failed = [name for name, passed in checks.items() if not passed]
    values["checks_failed"] = len(failed)
    return values, scanned, failed


def simulate_figures():
    folder = Path(os.environ["SIGNOFF_DIR"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    record = measure.read_columns(folder / "top.dat", COLUMNS)
    values, scanned, failed = figures(record, dvdd)
    print("scan_bits " + "".join(map(str, scanned)))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name in failed:
        print(f"failed: {name}")
    print(f"analysis_s = {measure.analysis_seconds(folder / 'run.log'):.1f}")
    return 1 if failed else 0


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def git(*words):
    result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def read_figures(text):
    return {name: value for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def record_page(folder, output, trim_log, corner):
    """Writes the page of one top-level run, passed or failed."""
    status = (folder / "status").read_text().strip() if (folder / "status").is_file() else "missing"
    command = (folder / "command").read_text().strip() if (folder / "command").is_file() else "unknown"
    run_log = folder / "run" / "spec" / "top" / corner / "run.log"
    text = run_log.read_text(errors="replace") if run_log.is_file() else ""
    values = read_figures(text)
    scan = re.search(r"^scan_bits ([01]+)$", text, re.MULTILINE)
    cpu = None
    if (folder / "cpu").is_file():
        found = re.search(r"^cpu_s (\S+) (\S+)$", (folder / "cpu").read_text(), re.MULTILINE)
        cpu = f"{float(found.group(1)) + float(found.group(2)):.0f}" if found else None
    # The commit is taken when the run starts, since the tree may move on during it
    if (folder / "commit").is_file():
        commit = (folder / "commit").read_text().strip()
    else:
        dirty = " with changes not committed" if git("status", "--porcelain", "--untracked-files=no") else ""
        commit = git("rev-parse", "--short", "HEAD") + dirty

    lines = [f"# Zantrel top level at {corner}", "",
             f"This page is generated by `benches/top.py --record` after `make top`. It records one run of "
             f"benches/top.sp on the macro of circuit/zantrel.sp at the {corner} corner, with the "
             f"standard-cell sequencer of synth/sequencer.tcl and the extracted cell array.", ""]
    lines += ["## 1 Run", "", "The run is described in the following table.", "",
              "| Item | Value |", "|---|---|",
              f"| Commit | {commit} |",
              f"| Command | `{command}` |",
              f"| Exit status | {status} |",
              f"| CPU time of the simulation (s) | {cpu or 'not recorded'} |",
              f"| Analysis time printed by ngspice (s) | {values.get('analysis_s', 'not printed')} |", ""]

    if "found_code" not in values:
        tail = "\n".join((folder / "sim.log").read_text(errors="replace").splitlines()[-25:]) \
            if (folder / "sim.log").is_file() else "no log"
        lines += ["## 2 Failure", "", "The run failed, and no figure was read. The end of its log follows.", "",
                  "```", tail, "```", ""]
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text("\n".join(lines))
        return 1

    trim_code = None
    if trim_log and Path(trim_log).is_file():
        trim_code = read_figures(Path(trim_log).read_text(errors="replace")).get(f"cell{CELL}_code")
    lines += ["## 2 Search and scan", "",
              f"Cell {CELL} was searched alone (cal_one high), with code {PIN_CODE} on every trim pin. "
              "The results are given in the following table.", "",
              "| Figure | Value |", "|---|---|",
              f"| Code on the trim outputs after the search | {values['found_code']} |",
              f"| Code of the five comparator decisions | {values['decided_code']} |",
              f"| Comparisons with the cell parked | {values['cell_parked_at_comparisons']} of {TRIM_BITS} |",
              f"| Code of cell {CELL} read back from scan_out | {values['scan_code']} |",
              f"| Scan bits that differ from the trim outputs and pins | {values['scan_mismatches']} of {SCAN_BITS} |",
              f"| cal_busy during the scan, after E(75) | {values['busy_during_scan']}, {values['busy_after_scan']} |",
              f"| Code of cell {CELL} read from the pins after the scan, and taken after reset | "
              f"{values['pins_code']}, {values['reset_code']} |",
              f"| Code of cell {CELL} in trim_cosim at {corner} without mismatch | "
              f"{trim_code if trim_code is not None else 'not run'} |", ""]
    if scan:
        bits = scan.group(1)
        lines += ["The scan bits as read, bit 0 first, five to a cell, are:", "",
                  "```", " ".join(bits[i:i + TRIM_BITS] for i in range(0, len(bits), TRIM_BITS)), "```", ""]
    lines += ["## 3 Codes at 1 GS/s", "",
              "After the scan the data clock runs at 1 GHz. Each level is v(outn) - v(outp) read 0.1 ns "
              "before the next code is switched, and the errors are against the line through codes 0 and 255.",
              "", "| Code | Level (mV) | Error (LSB) |", "|---|---|---|"]
    for code, _ in CODES:
        error = values.get(f"error_{code}_lsb", "")
        lines.append(f"| {code} | {float(values[f'level_{code}_mv']):.3f} | "
                     f"{f'{float(error):+.4f}' if error else ''} |")
    lines += ["", f"The LSB of the run is {float(values['lsb_mv']):.4f} mV.", ""]
    failed = re.findall(r"^failed: (.+)$", text, re.MULTILINE)
    lines += ["## 4 Checks", ""]
    if failed:
        lines += ["The following checks of benches/top.py failed:", ""] + [f"- {name}" for name in failed] + [""]
    elif status == "0":
        lines += ["Every check of benches/top.py passed: the decisions give the trim code, the cell is parked at "
                  "each comparison, the scan carries the trim outputs, the receiver puts the scanned code on the "
                  "pins and the cell takes it after reset, and codes 64 and 128 lie within 0.5 LSB of the line "
                  "through codes 0 and 255.", ""]
    else:
        lines += [f"The run exited with status {status} and printed no failed check.", ""]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", nargs=2, type=Path, metavar=("FOLDER", "PAGE"))
    parser.add_argument("--trim-cosim", type=Path)
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args()
    if args.record:
        return record_page(*args.record, args.trim_cosim, args.corner)
    return simulate_figures()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"top: {error}", file=sys.stderr)
        sys.exit(1)
