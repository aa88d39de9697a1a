#!/usr/bin/env python3
# ==============================================================================
# model_check.py  Model INL against transistor INL on one sample
# ==============================================================================
"""Runs the tester procedure on the analog core, then the model bench on the
same corner sample in a process of its own, and compares the model's INL at
the codes of its own search with the transistor INL code by code.

The model bench builds its deck with the tester's deck writer and the same
netlist, so it draws the same mismatch sample. draw_difference_lsb shows it:
the largest difference between the two sessions' trim-mode code levels. The
model searches its own currents and sense pair with the comparator threshold
that the tester measured in this sample, so both searches judge against the
same threshold.
"""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from zantrel import measure  # noqa: E402
from zantrel import model  # noqa: E402
from zantrel import tester  # noqa: E402
from zantrel.measure import MeasureError  # noqa: E402

UNARY = 15


def draw_difference(parameters, levels):
    """Largest difference, in LSB, between the model's trim-mode level of each
    cell at each chain code and the tester's, both over the sixteen reference
    units."""
    trim = parameters["trim"]
    unit = float(np.sum(trim["binary_a"]) + trim["spare_a"])
    levels = np.asarray(levels, float)
    if levels.shape != (UNARY, 1 << tester.TRIM_BITS):
        raise MeasureError(f"tester levels have shape {levels.shape}, expected ({UNARY}, {1 << tester.TRIM_BITS})")
    worst = 0.0
    for cell, (base, bits) in enumerate(zip(trim["unary_base_a"], trim["unary_bit_a"])):
        own = measure.code_levels(base, bits) / unit
        chain = list(tester.CHAIN)
        worst = max(worst, float(np.max(np.abs(own[chain] - levels[cell][chain]))) * tester.UNARY_LSB)
    return worst


def model_bench(folder):
    """The model bench's parameter set of this corner sample, from its own run."""
    log = folder / "model_bench.log"
    with open(log, "w") as stream:
        status = subprocess.run([sys.executable, str(ROOT / "benches/model.py")], stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"the model bench failed (exit {status}); see {log.name}")
    return model.load(folder / "model_parameters.json")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp, supply, logic = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("TEMP", "VDD", "DVDD"))
    started = time.process_time()
    trimmed, result, failure = tester.run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                          ROOT / "circuit/zantrel_analog.sp", temp, supply, logic)
    if failure:
        raise MeasureError(failure)

    parameters = model_bench(folder)
    threshold = result["figures"]["preamp_residual_mv"] * 1e-3
    codes = trimmed["codes"]["preamp"]
    model_codes = model.search(parameters, offset=threshold)

    transistor_inl, _ = measure.inl_dnl(result["outputs"])
    model_inl, _ = measure.inl_dnl(model.static_output(parameters, model_codes))
    figures = {
        "inl_gap_lsb": float(np.max(np.abs(np.asarray(model_inl) - np.asarray(transistor_inl)))),
        "model_inl_lsb": measure.worst(model_inl),
        "transistor_inl_lsb": measure.worst(transistor_inl),
        "model_codes_differing": sum(a != b for a, b in zip(model_codes, codes)),
        "draw_difference_lsb": draw_difference(parameters, trimmed["levels"]),
        "check_cpu_s": time.process_time() - started + tester.child_cpu(),
    }
    print("transistor codes: " + " ".join(map(str, codes)))
    print("model codes: " + " ".join(map(str, model_codes)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model_check: {error}", file=sys.stderr)
        sys.exit(1)
