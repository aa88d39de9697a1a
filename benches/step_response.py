#!/usr/bin/env python3
# ==============================================================================
# step_response.py  Settling time of full-scale steps
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zantrel import measure  # noqa: E402

# Code 255 enters at 4 ns and code 0 at 7 ns; each is switched by the rising
# clock edge three cycles later and held until the next switch.
STEPS = [
    {"name": "rise", "edge_near": 6.6e-9, "final_at": 9.55e-9, "stop": 9.6e-9},
    {"name": "fall", "edge_near": 9.6e-9, "final_at": 10.55e-9, "stop": 10.6e-9},
]
ZERO_AT = 6.55e-9
FULL_AT = 9.55e-9


def figures(record, dvdd):
    time = record["time"]
    output = record["outn"] - record["outp"]
    zero, full = measure.sample(time, output, [ZERO_AT, FULL_AT])
    lsb = (full - zero) / 255
    if lsb <= 0:
        raise measure.MeasureError("the full-scale step has the wrong sign")
    edges = measure.crossings(time, record["clk"], dvdd / 2, rising=True)
    values = {"lsb_mv": lsb * 1e3}
    settles = []
    for step in STEPS:
        near = edges[abs(edges - step["edge_near"]) < 0.25e-9]
        if len(near) != 1:
            raise measure.MeasureError(f"no single clock edge near {step['edge_near'] * 1e9:.1f} ns")
        window = time <= step["stop"]
        final = measure.sample(time, output, [step["final_at"]])[0]
        settle = measure.settle_time(time[window], output[window], near[0], final, 0.5 * lsb)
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
