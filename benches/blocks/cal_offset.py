#!/usr/bin/env python3
# ==============================================================================
# cal_offset.py  Comparator threshold from the two input staircases
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from zantrel import measure  # noqa: E402

PERIOD = 32e-9
READ_AT = 31.9e-9
DECISIONS = 41


def thresholds(time, decision, sense, logic_high):
    """Input difference at which the decisions flip, one way along the
    staircase and back.

    Each threshold is the midpoint of the two inputs that bracket the flip.
    Each input is read settled at the end of its step, where the decision is
    read too, so whatever the switching leaves on the sense nodes at the
    comparison counts as offset. A staircase whose decisions never flip, or
    flip back and forth more than once, has no threshold and fails.
    """
    starts = np.arange(2 * DECISIONS) * PERIOD
    bits = measure.sample(time, decision, starts + READ_AT) > logic_high / 2
    inputs = measure.sample(time, sense, starts + READ_AT)
    found = []
    for half in (slice(0, DECISIONS), slice(DECISIONS, 2 * DECISIONS)):
        level, value = bits[half], inputs[half]
        flips = np.nonzero(level[1:] != level[:-1])[0]
        if flips.size != 1:
            raise measure.MeasureError(f"{flips.size} flips in one staircase, expected exactly one")
        k = flips[0]
        found.append((value[k] + value[k + 1]) / 2)
    rising, falling = found
    if bits[0] == bits[DECISIONS - 1]:
        raise measure.MeasureError("the decision is the same at both ends of the staircase")
    return rising, falling


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = measure.read_columns(folder / "cal_offset.dat", ["q", "input", "vcm"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rising, falling = thresholds(record["time"], record["q"], record["input"], vdd)
    print(f"offset_sense_mv = {(rising + falling) / 2 * 1e3:.4f}")
    print(f"hysteresis_sense_mv = {abs(rising - falling) * 1e3:.4f}")
    print(f"clamp_level_v = {record['vcm'][-1]:.4f}")
    print(f"analysis_s = {measure.analysis_seconds(folder / 'run.log'):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
