#!/usr/bin/env python3
# ==============================================================================
# plot_output.py  Differential output of dac_function as a PNG
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import dac_function, patterns  # noqa: E402
from zantrel import measure  # noqa: E402

RUN = ROOT / "build/signoff/zantrel.sim.dac_function/spec/dac_function/typical/dac_function.dat"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=str(RUN))
    parser.add_argument("--out", default=str(ROOT / "build/dac_function_typical.png"))
    parser.add_argument("--source", default="extracted array", help="what the run simulated, for the title")
    args = parser.parse_args()

    record = measure.read_columns(args.record, ["outp", "outn", "clk", "i_vdda", "i_dvdd"])
    codes = patterns.dac_function()
    time_ns = record["time"] * 1e9
    output_mv = (record["outn"] - record["outp"]) * 1e3

    figure, axis = plt.subplots(figsize=(8, 3.2), dpi=100)
    axis.plot(time_ns, output_mv, linewidth=0.8, label="v(outn) - v(outp)")
    ideal = [(n + dac_function.SWITCH_EDGE_NS, 50 * 10e-3 * (2 * code - 255)) for n, code in enumerate(codes)]
    axis.step([t for t, _ in ideal], [v for _, v in ideal], where="post", linewidth=0.6,
              color="grey", label="ideal, 1 mV per LSB")
    axis.set_xlim(0, time_ns[-1])
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential output (mV)")
    axis.set_title(f"dac_function, typical corner, {args.source}")
    axis.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
