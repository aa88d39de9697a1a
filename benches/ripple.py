#!/usr/bin/env python3
# ==============================================================================
# ripple.py  Supply ripple figures of ripple_digital and ripple_analog
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zantrel import measure  # noqa: E402

COLUMNS = ["outp", "outn", "clk", "swp7", "swn7", "bswp3", "bswn3"]
PATTERN_PERIOD = 2e-9
# one 10 MHz period, from the first 2 ns mean after the bias has settled from
# the full-scale steps
WINDOW = (12e-9, 112e-9)
# codes 255 and 0, read at the switching edges that end them
FULL_SCALE_AT = 7.6e-9
ZERO_AT = 9.6e-9


def crossing_skew(time, positive, negative, window):
    """Peak change of the switch-pair crossing asymmetry over the window, in ps.

    Each crossing of swp and swn is taken as the switching instant; towards outp
    when swp rises. The asymmetry of a pattern period is the outp-going instant
    less the outn-going one, both measured from the period start.
    """
    difference = positive - negative
    towards_outp = measure.crossings(time, difference, 0.0, rising=True)
    towards_outn = measure.crossings(time, difference, 0.0, rising=False)
    start, stop = window
    asymmetry = []
    for left in np.arange(start, stop - PATTERN_PERIOD / 2, PATTERN_PERIOD):
        up = towards_outp[(towards_outp >= left) & (towards_outp < left + PATTERN_PERIOD)]
        down = towards_outn[(towards_outn >= left) & (towards_outn < left + PATTERN_PERIOD)]
        if len(up) != 1 or len(down) != 1:
            raise measure.MeasureError(f"pattern period at {left * 1e9:.1f} ns has {len(up)} and {len(down)} switchings")
        asymmetry.append((up[0] - left) - (down[0] - left - PATTERN_PERIOD / 2))
    asymmetry = np.array(asymmetry)
    return float(np.max(np.abs(asymmetry - asymmetry.mean())) * 1e12)


def figures(name, record):
    output = record["outn"] - record["outp"]
    full, zero = measure.sample(record["time"], output, [FULL_SCALE_AT, ZERO_AT])
    lsb = (full - zero) / 255
    values = {
        "ripple_lsb": measure.ripple_peak(record["time"], output, PATTERN_PERIOD, *WINDOW, lsb),
        "lsb_mv": lsb * 1e3,
    }
    if name == "ripple_digital":
        values["cell7_skew_ps"] = crossing_skew(record["time"], record["swp7"], record["swn7"], WINDOW)
        values["binary8_skew_ps"] = crossing_skew(record["time"], record["bswp3"], record["bswn3"], WINDOW)
    return values


def main(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = measure.read_columns(folder / f"{name}.dat", COLUMNS)
    for key, value in figures(name, record).items():
        print(f"{key} = {value:.6g}")
    print(f"analysis_s = {measure.analysis_seconds(folder / 'run.log'):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
