#!/usr/bin/env python3
# ==============================================================================
# dac_function.py  Settled code error and power of dac_function
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import patterns  # noqa: E402
from zantrel import measure  # noqa: E402

# Code n is registered by the pin clock edge at n + 0.6 ns, retimed one cycle
# later, and switched by the latch drivers on the edge after that. Its settled
# value is read at the next switching edge at the pin, n + 3.6 ns, the last
# instant before the following code starts to move the outputs.
SWITCH_EDGE_NS = 2.6
SAMPLE_NS = 3.6
FIRST_CODE = 4
POWER_FROM_NS = 4.0


def figures(record, codes, vdd, dvdd):
    stop_ns = record["time"][-1] * 1e9
    indices = [n for n in range(FIRST_CODE, len(codes)) if n + SAMPLE_NS <= stop_ns]
    instants = np.array([n + SAMPLE_NS for n in indices]) * 1e-9
    output = record["outn"] - record["outp"]
    settled = measure.sample(record["time"], output, instants)
    chosen = np.array([codes[n] for n in indices])
    errors, lsb = measure.endpoint_errors(chosen, settled)

    time = record["time"]
    window = time >= POWER_FROM_NS * 1e-9
    power = -(record["i_vdda"] * vdd + record["i_dvdd"] * dvdd)
    energy = np.trapezoid(power[window], time[window])
    return {
        "max_error_lsb": measure.worst(errors),
        "power_mw": energy / (time[window][-1] - time[window][0]) * 1e3,
        "lsb_mv": lsb * 1e3,
        "codes_checked": len(indices),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = measure.read_columns(folder / "dac_function.dat", ["outp", "outn", "clk", "i_vdda", "i_dvdd"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    for name, value in figures(record, patterns.dac_function(), vdd, dvdd).items():
        print(f"{name} = {value:.6g}")
    print(f"analysis_s = {measure.analysis_seconds(folder / 'run.log'):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
