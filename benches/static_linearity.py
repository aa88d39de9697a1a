#!/usr/bin/env python3
# ==============================================================================
# static_linearity.py  Tester trim at 27 C, then the held-code sweep
# ==============================================================================
"""Runs the tester procedure of zantrel/tester.py on the analog core and
prints its codes and figures."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from zantrel import tester  # noqa: E402
from zantrel.measure import MeasureError  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp, supply, logic = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("TEMP", "VDD", "DVDD"))
    trimmed, result, failure = tester.run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                          ROOT / "circuit/zantrel_analog.sp", temp, supply, logic)

    for name in ("preamp", "plus", "minus", "ideal", "nearest"):
        print(f"trim codes {name}: " + " ".join(map(str, trimmed["codes"][name])))
    for cell, residue in enumerate(trimmed["residues"]):
        print(f"cell{cell}_residue_lsb = {residue:.6g}")
    for code, error in result["superposition_errors"].items():
        print(f"superposition_error_code{code}_lsb = {error:.6g}")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    if failure:
        raise MeasureError(failure)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"static_linearity: {error}", file=sys.stderr)
        sys.exit(1)
