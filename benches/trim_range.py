#!/usr/bin/env python3
# ==============================================================================
# trim_range.py  On-chip search of cells with known current offsets
# ==============================================================================
"""Searches unary cells 0, 7 and 14 through d_cosim, as trim_cosim does, in a
copy of the extracted array with bench current sources at two cell tails.
Cell 0 carries 15 uA more and cell 14 15 uA less, twelve trim steps each way,
so their codes lie near 4 and 28 and cell 7's near 16. A search that stopped
early, tried the bits in another order or inverted a decision ends far from
those codes and leaves a residue of several LSB.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import trim_cosim  # noqa: E402
from zantrel.measure import MeasureError  # noqa: E402

# Extra current drawn from each cell's tail, in amperes
OFFSETS = {0: 15e-6, 7: 0.0, 14: -15e-6}
STEP_AMPS = 1.25e-6


def planted(netlist):
    """The netlist with the offset sources added inside the extracted array."""
    end = re.search(r"^\.ends\s+cell_array\s*$", netlist, re.MULTILINE | re.IGNORECASE)
    start = re.search(r"^\.subckt\s+cell_array\s", netlist, re.MULTILINE | re.IGNORECASE)
    if not end or not start:
        raise MeasureError("the netlist holds no cell_array subcircuit")
    body = netlist[start.start():end.start()]
    lines = []
    for cell, amps in OFFSETS.items():
        if not amps:
            continue
        tail = f"xunary{cell}_tail"
        if not re.search(rf"\s{tail}\s", body):
            raise MeasureError(f"net {tail} is not in the array; trim_range needs the merged extraction")
        # A positive offset is drawn from the tail to vssa, a negative one fed from vdda
        nodes = f"{tail} vssa" if amps > 0 else f"vdda {tail}"
        lines.append(f"ioffset{cell} {nodes} dc {abs(amps):g}")
    return netlist[:end.start()] + "\n".join(lines) + "\n" + netlist[end.start():]


def expected_codes():
    return {cell: trim_cosim.NOMINAL_CODE - round(amps / STEP_AMPS) for cell, amps in OFFSETS.items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = folder / "trim_range_netlist.spice"
    netlist.write_text(planted(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    values, results = trim_cosim.run(folder, netlist, tuple(OFFSETS))
    expected = expected_codes()
    values["largest_code_distance"] = max(abs(result["code"] - expected[result["cell"]]) for result in results)
    trim_cosim.report(values, results)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"trim_range: {error}", file=sys.stderr)
        sys.exit(1)
