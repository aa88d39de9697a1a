#!/usr/bin/env python3
# ==============================================================================
# runtime_table.py  CPU time of every bench run of a sign-off
# ==============================================================================
"""Reads the run folders of a `signoff run` and prints a Markdown table of the
CPU time of each bench run against its budget.

Deck benches print analysis_s (ngspice's own analysis time) from their post
script, and command benches print cpu_s. model_check prints the cpu_s of
the tester procedure it runs first and then check_cpu_s, its whole time,
and the last of them is taken. A run whose log holds none is listed as not
measured, never as zero.
"""

import argparse
import re
import sys
from pathlib import Path

# CPU minutes for one run, from the plan's run-time budget
BUDGET_MINUTES = {
    "dac_function": 5, "ripple_digital": 12, "ripple_analog": 12, "static_linearity": 3,
    "step_response": 2, "trim_cosim": 6, "model": 4, "model_check": 4, "logic_bench": 5, "logic_reset": 5,
    "logic_flow": 5,
}
FIGURE = re.compile(r"^(analysis_s|cpu_s|check_cpu_s) = ([0-9.eE+-]+)\s*$", re.M)


def runs(spec):
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            text = "".join(log.read_text(errors="replace") for log in run.glob("*.log"))
            found = FIGURE.findall(text)
            yield bench.name, run.name, float(found[-1][1]) if found else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a sign-off, e.g. build/signoff/zantrel/spec")
    parser.add_argument("--wall", type=float, help="wall time of the whole sign-off, in seconds")
    args = parser.parse_args()
    spec = Path(args.spec)
    if not spec.is_dir():
        raise SystemExit(f"runtime_table: {spec} is not a folder")

    rows, total, missing = [], 0.0, 0
    for bench, run, seconds in runs(spec):
        budget = BUDGET_MINUTES.get(bench)
        if seconds is None:
            missing += 1
            rows.append(f"| {bench} | {run} | not measured | {budget or ''} | |")
            continue
        total += seconds
        over = "over" if budget and seconds > 60 * budget else ""
        rows.append(f"| {bench} | {run} | {seconds / 60:.1f} | {budget or ''} | {over} |")
    if not rows:
        raise SystemExit(f"runtime_table: no bench runs under {spec}")

    print("| Bench | Run | CPU minutes | Budget | |")
    print("|---|---|---|---|---|")
    print("\n".join(rows))
    print(f"\nTotal CPU time of the runs: {total / 60:.0f} minutes, {missing} runs not measured.")
    if args.wall:
        print(f"Wall time of the whole sign-off on 8 cores: {args.wall / 60:.0f} minutes.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
