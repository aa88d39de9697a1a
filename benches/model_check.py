#!/usr/bin/env python3
# ==============================================================================
# model_check.py  Model INL against transistor INL on one sample
# ==============================================================================
"""Runs the tester procedure of static_linearity, then feeds the model the
cell currents, reference cells and sense pair that the same session read,
with the session's own trim codes, and compares the two INL curves code by
code.

The trim-condition currents are the chain levels of the trim transient and
the held currents are the cascode currents of the sweep at the corner, so
the model and the transistors share the mismatch sample. The output
admittance comes from the array deck of the model bench. Timing and noise
take no part in a static comparison, so ideal steps and no noise stand in
for them in the parameter set, which says so.
"""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import static_linearity as tester  # noqa: E402
from zantrel import measure  # noqa: E402
from zantrel import model  # noqa: E402
from zantrel.measure import MeasureError  # noqa: E402

UNARY = 15
BINARY = 4
TRIM_BITS = 5
LSB_AMPS = 10e-6


def trim_parameters(record, reads, trimmed):
    """Trim-condition currents from the tester's chain, each against the reference of its read."""
    late = [reads[f"chain{index}"] for index in range(len(tester.CHAIN))]
    unit = float(np.mean(tester.reference(record, late)))
    base, bits = [], []
    for levels in trimmed["levels"]:
        code_levels = np.asarray(levels) * unit
        bits.append([float(code_levels[1 << bit] - code_levels[0]) for bit in range(TRIM_BITS)])
        base.append(float(code_levels[0]))
    binary = [float(np.mean(tester.sample(record, f"bcal{j}", late))) for j in range(BINARY)]
    return {
        "unary_base_a": base,
        "unary_bit_a": bits,
        "binary_a": binary,
        "spare_a": float(np.mean(tester.sample(record, "spare", late))),
        "half_step_a": float(np.mean(tester.sample(record, "halfstep", late))),
        "sense_a_ohms": trimmed["figures"]["sense_a_ohms"],
        "sense_b_ohms": trimmed["figures"]["sense_b_ohms"],
    }


def held_parameters(record, reads, trim, codes):
    """Corner currents of the held codes from the sweep, with the trim bits of the chain."""
    base = []
    for cell, code in enumerate(codes):
        current = float(np.mean(tester.sample(record, f"cas{cell}", reads)))
        base.append(current - sum(trim["unary_bit_a"][cell][bit] for bit in range(TRIM_BITS) if code >> bit & 1))
    binary = [float(np.mean(tester.sample(record, f"bcas{j}", reads))) for j in range(BINARY)]
    return {"unary_base_a": base, "unary_bit_a": trim["unary_bit_a"], "binary_a": binary}


def ideal_timing():
    """Steps at the clock edge: a cell carries its whole current on the side of its code."""
    timing = {"period_s": 1e-9, "time_s": [0.0, 1e-9]}
    for event in model.EVENTS:
        on = float(event in ("turn_on", "held_on", "held_on_next"))
        timing[f"{event}_on"] = [[on, on]] * (UNARY + BINARY)
        timing[f"{event}_off"] = [[1 - on, 1 - on]] * (UNARY + BINARY)
    return timing


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    started = time.process_time()
    tester.main()

    trimmed = json.loads((folder / "static_linearity_trim.json").read_text())
    result = json.loads((folder / "static_linearity.json").read_text())
    trim_record = dict(np.load(folder / "static_linearity_trim.npz"))
    sweep_record = dict(np.load(folder / "static_linearity_sweep.npz"))
    _, trim_reads, _ = tester.trim_schedule()
    _, sweep_reads, _ = tester.sweep_schedule(tester.SWEEP_CODES)
    codes = trimmed["codes"]["preamp"]

    # ngspice's library loads the kit's device models once a process, so the
    # array deck runs in a process of its own
    admittance = folder / "model_check_admittance.json"
    status = subprocess.run([sys.executable, str(ROOT / "benches/model.py"), "--admittance", str(admittance)]).returncode
    if status != 0 or not admittance.is_file():
        raise MeasureError(f"the output admittance run failed (exit {status}); see model_array.log")
    output = json.loads(admittance.read_text())

    trim = trim_parameters(trim_record, trim_reads, trimmed)
    parameters = {
        "about": "currents, codes and sense pair from the static_linearity session of this run; "
                 "timing and noise take no part in the static comparison, so ideal steps and no noise stand in",
        "corner": os.environ["SIGNOFF_CORNER"],
        "lsb_a": LSB_AMPS,
        "trim": trim,
        "held": held_parameters(sweep_record, sweep_reads, trim, codes),
        "comparator_offset_v": tester.COMPARATOR_OFFSET_SENSE,
        "output": output,
        "timing": ideal_timing(),
        "noise": {"current_density_a_rthz": 0.0},
    }
    (folder / "model_check_parameters.json").write_text(json.dumps(parameters, indent=1))
    checked = model.validate(parameters)

    transistor_inl, _ = measure.inl_dnl(result["outputs"])
    model_inl, _ = measure.inl_dnl(model.static_output(checked, codes))
    model_codes = model.search(checked, offset=result["figures"]["preamp_residual_mv"] * 1e-3)
    figures = {
        "inl_gap_lsb": float(np.max(np.abs(np.asarray(model_inl) - np.asarray(transistor_inl)))),
        "model_inl_lsb": measure.worst(model_inl),
        "transistor_inl_lsb": measure.worst(transistor_inl),
        "model_codes_differing": sum(a != b for a, b in zip(model_codes, codes)),
        "check_cpu_s": time.process_time() - started + tester.child_cpu(),
    }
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
