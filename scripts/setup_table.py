#!/usr/bin/env python3
# ==============================================================================
# setup_table.py  Master timing table from the switching_setup runs
# ==============================================================================

import re
import sys
from pathlib import Path

RUNS = [
    ("slow_dvdd_high", "ss", "1.08", "1.32"),
    ("slow_vdda_high", "ss", "1.32", "1.08"),
    ("fast_vdda_low", "ff", "1.08", "1.32"),
    ("fast_dvdd_low", "ff", "1.32", "1.08"),
]
FIGURES = ["arrival_min_ps", "arrival_max_ps", "close_ps", "open_ps", "setup_ps", "hold_ps",
           "setup_margin_ps", "hold_margin_ps"]


def figures(log):
    text = log.read_text(errors="replace")
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = ([-0-9.eE+]+)\s*$", text, re.MULTILINE)
        if not values:
            raise SystemExit(f"{log}: no {name}")
        found[name] = float(values[-1])
    return found


def main(folder):
    folder = Path(folder)
    print("| Process | VDDA (V) | DVDD (V) | " + " | ".join(FIGURES) + " |")
    print("|---|---|---|" + "---|" * len(FIGURES))
    for run, process, vdda, dvdd in RUNS:
        logs = sorted((folder / f"setup.{run}").glob("spec/switching_setup/*/run.log"))
        if len(logs) != 1:
            raise SystemExit(f"{folder}/setup.{run}: expected one run log, found {len(logs)}")
        row = figures(logs[0])
        print(f"| {process} | {vdda} | {dvdd} | " + " | ".join(f"{row[name]:.0f}" for name in FIGURES) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/switching"))
