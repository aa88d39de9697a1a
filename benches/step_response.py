#!/usr/bin/env python3
# ==============================================================================
# step_response.py  Settling time of full-scale steps
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zantrel import measure  # noqa: E402

# Code 255 enters at 3 ns and code 0 at 6 ns; each is switched by the rising
# clock edge three cycles later and held until the next switch or the end of
# the record. The level of
# each held code is read in its quietest window, because the masters take the
# next code half a cycle before the next switch and can disturb the output.
STEPS = [
    {"name": "rise", "edge_near": 5.6e-9, "stop": 8.6e-9},
    {"name": "fall", "edge_near": 8.6e-9, "stop": 10.6e-9},
]
ZERO_HOLD = (3.0e-9, 5.5e-9)
QUIET_WIDTH = 0.2e-9
QUIET_AFTER = 0.3e-9


def figures(record, dvdd):
    time = record["time"]
    output = record["outn"] - record["outp"]
    edges = measure.crossings(time, record["clk"], dvdd / 2, rising=True)
    switches = []
    for step in STEPS:
        near = edges[abs(edges - step["edge_near"]) < 0.25e-9]
        if len(near) != 1:
            raise measure.MeasureError(f"no single clock edge near {step['edge_near'] * 1e9:.1f} ns")
        stop = min(step["stop"], time[-1])
        final = measure.quiet_level(time, output, near[0] + QUIET_AFTER, stop, QUIET_WIDTH)
        switches.append((step, near[0], stop, final))

    zero = measure.quiet_level(time, output, *ZERO_HOLD, QUIET_WIDTH)
    lsb = (switches[0][3] - zero) / 255
    if lsb <= 0:
        raise measure.MeasureError("the full-scale step has the wrong sign")
    values = {"lsb_mv": lsb * 1e3}
    settles = []
    for step, edge, stop, final in switches:
        window = time <= stop
        settle = measure.settle_time(time[window], output[window], edge, final, 0.5 * lsb)
        values[f"settle_{step['name']}_ns"] = settle * 1e9
        settles.append(settle * 1e9)
    values["settle_ns"] = max(settles)
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = measure.read_columns(folder / "step_response.dat", ["outp", "outn", "clk"])
    for key, value in figures(record, float(os.environ["SIGNOFF_DVDD"])).items():
        print(f"{key} = {value:.6g}")
    print(f"analysis_s = {measure.analysis_seconds(folder / 'run.log'):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
