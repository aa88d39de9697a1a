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

# CPU minutes for one run (doc/runtime.md section 3)
BUDGET_MINUTES = {
    "dac_function":        8.5,
    "step_response":       3,
    "ripple_digital":     18,
    "ripple_analog":      10,
    "comparator_decision": 0.5,
    "static_linearity":    4,
    "trim_cosim":          6,
    "trim_range":          6,
    "model":               3,
    "model_check":         5,
    "logic_flow":         12,
    "logic_bench":         0.5,
    "logic_reset":         0.5,
    "array_linearity":     4,
}
FIGURE = re.compile(r"^(analysis_s|cpu_s|check_cpu_s) = ([0-9.eE+-]+)\s*$", re.M)


def runs(spec):
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            # Only the logs that signoff keeps of the run itself: a command may
            # leave logs of its own subprocesses beside them (model_check runs
            # the model bench), whose CPU time is already in its own figure.
            logs = [run / name for name in ("run.log", "post.log", "command.log")]
            text = "".join(log.read_text(errors="replace") for log in logs if log.is_file())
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

    rows, total, missing, budgeted = [], 0.0, 0, 0.0
    for bench, run, seconds in runs(spec):
        budget = BUDGET_MINUTES.get(bench)
        budgeted += budget or 0
        if seconds is None:
            missing += 1
            rows.append(f"| {bench} | {run} | not measured | {budget or ''} | |")
            continue
        total += seconds
        over = "over" if budget and seconds > 60 * budget else ""
        rows.append(f"| {bench} | {run} | {seconds / 60:.1f} | {budget or ''} | {over} |")
        if budget is None:
            print(f"runtime_table: no budget for {bench}", file=sys.stderr)
    if not rows:
        raise SystemExit(f"runtime_table: no bench runs under {spec}")

    print("| Bench | Run | CPU minutes | Budget | |")
    print("|---|---|---|---|---|")
    print("\n".join(rows))
    print(f"\nTotal CPU time of the runs: {total / 60:.0f} minutes against a budget of {budgeted:.0f}, "
          f"{missing} runs not measured.")
    if args.wall:
        print(f"Wall time of the whole sign-off on 8 cores: {args.wall / 60:.0f} minutes.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
