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
from zantrel import measure, model  # noqa: E402

# Code n is registered by the pin clock edge at n + 0.6 ns, retimed one cycle
# later, and switched by the latch drivers on the edge after that. Its settled
# value is read at the next switching edge at the pin, n + 3.6 ns, the last
# instant before the following code starts to move the outputs.
SWITCH_EDGE_NS = 2.6
SAMPLE_NS = 3.6
FIRST_CODE = 4
PERIOD_NS = 1.0

# Power is read over 30 cycles of the uniform stretch. The window opens just
# before the pin edge that switches the stretch's second code, so the latch
# drivers switch only from one code of the stretch to the next inside it, and
# it closes while the decoder still takes codes of the stretch.
POWER_CYCLES = 30
POWER_OPENS_NS = 1 + SWITCH_EDGE_NS - 0.15
GATES = ([f"swp{k}" for k in range(15)] + [f"swn{k}" for k in range(15)]
         + [f"bswp{k}" for k in range(4)] + [f"bswn{k}" for k in range(4)])


def figures(record, codes, vdd, dvdd):
    stop_ns = record["time"][-1] * 1e9
    indices = [n for n in range(FIRST_CODE, len(codes)) if n + SAMPLE_NS <= stop_ns]
    instants = np.array([n + SAMPLE_NS for n in indices]) * 1e-9
    output = record["outn"] - record["outp"]
    settled = measure.sample(record["time"], output, instants)
    chosen = np.array([codes[n] for n in indices])
    errors, lsb = measure.endpoint_errors(chosen, settled)

    stretch = patterns.dac_function_stretch()
    opens = (stretch + POWER_OPENS_NS) * 1e-9
    closes = opens + POWER_CYCLES * PERIOD_NS * 1e-9
    if closes * 1e9 > len(codes) or closes > record["time"][-1]:
        raise measure.MeasureError("the codes or the record end before the power window closes")
    inside = record["time"][(record["time"] > opens) & (record["time"] < closes)]
    time = np.concatenate(([opens], inside, [closes]))
    analog = -np.interp(time, record["time"], record["i_vdda"]) * vdd
    digital = -np.interp(time, record["time"], record["i_dvdd"]) * dvdd
    states = model.cell_states(codes[stretch:stretch + POWER_CYCLES + 1])
    toggles = np.count_nonzero(states[1:] != states[:-1], axis=1)
    return {
        "max_error_lsb": measure.worst(errors),
        "power_mw": np.trapezoid(analog + digital, time) / (closes - opens) * 1e3,
        "power_vdda_mw": np.trapezoid(analog, time) / (closes - opens) * 1e3,
        "power_dvdd_mw": np.trapezoid(digital, time) / (closes - opens) * 1e3,
        "power_toggles": toggles.mean(),
        "lsb_mv": lsb * 1e3,
        "codes_checked": len(indices),
    }


def switching_figures(record, switching, codes, dvdd):
    """Switch gate fall, movement of vl, and the move of a held output while
    the masters take the next code. A code held for three cycles is compared
    with its own previous cycle, where the masters took the same code."""
    time = record["time"]
    if switching["time"].shape != time.shape or np.any(switching["time"] != time):
        raise measure.MeasureError("switching record is not on the time points of the output record")
    rising = measure.crossings(time, record["clk"], dvdd / 2, rising=True)
    falling = measure.crossings(time, record["clk"], dvdd / 2, rising=False)
    start = (FIRST_CODE + SWITCH_EDGE_NS - 0.5) * 1e-9
    edges = rising[rising > start]
    falls = [measure.gate_fall_times(time, switching[gate], switching["vl"], edges) for gate in GATES]
    falls = np.concatenate(falls)
    if falls.size == 0:
        raise measure.MeasureError("no switch gate fell")

    active = time >= start
    vl_pp = np.ptp(switching["vl"][active])

    output = record["outn"] - record["outp"]
    indices = [n for n in range(FIRST_CODE, len(codes)) if n + SAMPLE_NS <= time[-1] * 1e9]
    _, lsb = measure.endpoint_errors([codes[n] for n in indices],
                                     measure.sample(time, output, np.array([n + SAMPLE_NS for n in indices]) * 1e-9))
    held = [n for n in range(2, len(codes) - 1)
            if codes[n - 2] == codes[n - 1] == codes[n] != codes[n + 1] and n + SAMPLE_NS <= time[-1] * 1e9]
    stops = np.array([n + SAMPLE_NS for n in held]) * 1e-9
    starts = []
    for stop in stops:
        before = falling[(falling < stop) & (falling > stop - 1e-9)]
        if before.size != 1:
            raise measure.MeasureError(f"no single falling clock edge in the cycle before {stop * 1e9:.2f} ns")
        starts.append(before[0])
    feedthrough = measure.held_moves(time, output, starts, stops) / lsb
    moves = measure.held_moves(time, output, starts, stops, period=PERIOD_NS * 1e-9) / lsb
    return {
        "gate_fall_ps": falls.max() * 1e12,
        "vl_pp_mv": vl_pp * 1e3,
        "held_move_lsb": moves.max(),
        "held_clock_move_lsb": feedthrough.max(),
        "held_codes_checked": len(held),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = measure.read_columns(folder / "dac_function.dat", ["outp", "outn", "clk", "i_vdda", "i_dvdd"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    switching = measure.read_columns(folder / "switching.dat", ["vl"] + GATES)
    codes = patterns.dac_function()
    values = figures(record, codes, vdd, dvdd)
    values.update(switching_figures(record, switching, codes, dvdd))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"analysis_s = {measure.analysis_seconds(folder / 'run.log'):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
