# ==============================================================================
# test_model_bench.py  Known answers for the model bench's readings
# ==============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from zantrel.measure import MeasureError

UNIT = 10e-6
SUPPLY = 1.2


# ------------------------------------------------------------------------------
# Trim chain
# ------------------------------------------------------------------------------

def chain_record(base, bits, drift=0.0, binary=(10e-6, 20e-6, 40e-6, 80e-6)):
    """Cascode currents of one cell and the binary cells along the chain.

    drift scales every current by (1 - drift * t / stop), as a sagging vbn does.
    """
    late, early = bench.chain_reads()
    time = np.arange(0.0, bench.STEP_START_NS + 0.01, 0.01)
    code = np.full_like(time, bench.CHAIN[0])
    for index, value in enumerate(bench.CHAIN):
        if index:
            code[time >= bench.CHAIN_START_NS + index * bench.CHAIN_NS] = value
    code = code.astype(int)
    scale = 1 - drift * time / time[-1]
    cell = base + sum(weight * ((code >> bit) & 1) for bit, weight in enumerate(bits))
    record = {"time": time * 1e-9, "cas0": cell * scale}
    for j, current in enumerate(binary):
        record[f"bcas{j}"] = current * scale
    return record


def test_chain_gives_base_and_bits():
    bits = [1.2e-6, 2.6e-6, 4.9e-6, 10.3e-6, 19.7e-6]
    base, found, settle = bench.chain_currents(chain_record(140e-6, bits), ["cas0"],
                                               [f"bcas{j}" for j in range(4)])
    assert base[0] == pytest.approx(140e-6, rel=1e-9)
    assert found[0] == pytest.approx(bits, rel=1e-9)
    assert settle == pytest.approx(0.0, abs=1e-15)


def test_chain_cancels_a_common_sag():
    bits = [1.25e-6, 2.5e-6, 5e-6, 10e-6, 20e-6]
    base, found, _ = bench.chain_currents(chain_record(140e-6, bits, drift=0.05), ["cas0"],
                                          [f"bcas{j}" for j in range(4)])
    first = 1 - 0.05 * (bench.chain_reads()[0][0]) / bench.STEP_START_NS
    assert base[0] == pytest.approx(140e-6 * first, rel=1e-4)
    assert found[0] == pytest.approx([bit * first for bit in bits], rel=1e-3)


def test_chain_settle_sees_a_cell_that_moves_alone():
    record = chain_record(140e-6, [1.25e-6, 2.5e-6, 5e-6, 10e-6, 20e-6])
    late, early = bench.chain_reads()
    moving = record["time"] > (early[-1] + 1.0) * 1e-9
    record["cas0"] = record["cas0"] + moving * 3e-6
    _, _, settle = bench.chain_currents(record, ["cas0"], [f"bcas{j}" for j in range(4)])
    assert settle == pytest.approx(3e-6, rel=1e-3)


# ------------------------------------------------------------------------------
# Clocked step
# ------------------------------------------------------------------------------

def step_record(delays, edge_ps=50.0):
    """Clock and switch currents of the clocked step, each cell switching delays[k] after its edge."""
    pins, _, _, _ = bench.schedules()
    time = np.arange(bench.STEP_START_NS - 1, bench.STEP_START_NS + bench.STEP_EDGES + 1, 0.001)
    clock = np.zeros_like(time)
    for start, level in pins["clk"][1:]:
        clock = np.where(time >= start, level * SUPPLY, clock)
    record = {"time": time * 1e-9, "clk": clock}
    on_edge, off_edge = bench.STEP_START_NS + 2, bench.STEP_START_NS + 5
    names = [(f"iswp{k}", f"iswn{k}", f"cas{k}") for k in range(15)]
    names += [(f"ibswp{j}", f"ibswn{j}", f"bcas{j}") for j in range(4)]
    for (on, off, cascode), delay in zip(names, delays):
        rise = np.clip((time - on_edge - delay * 1e-3) / (edge_ps * 1e-3) + 0.5, 0, 1)
        fall = np.clip((time - off_edge - delay * 1e-3) / (edge_ps * 1e-3) + 0.5, 0, 1)
        share = rise - fall
        record[on] = UNIT * share
        record[off] = UNIT * (1 - share)
        record[cascode] = np.full_like(time, UNIT)
    return record


def test_switching_instants_and_spread():
    delays = [300.0] * 19
    delays[4] = 340.0
    timing, edges = bench.switching(step_record(delays), SUPPLY)
    figures = bench.switching_figures(timing)
    assert edges.size == bench.STEP_EDGES
    assert figures["turn_on_spread_ps"] == pytest.approx(40.0, abs=6.0)
    assert figures["turn_off_spread_ps"] == pytest.approx(40.0, abs=6.0)
    assert figures["turn_on_mean_ps"] == pytest.approx(300 + 40 / 19, abs=6.0)
    assert figures["held_on_next_fraction_max"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cells_switching_elsewhere"] == 0
    assert timing["turn_on_on"][4][-1] == pytest.approx(1.0)
    assert timing["turn_off_on"][4][-1] == pytest.approx(0.0)


def test_a_missing_clock_edge_is_refused():
    record = step_record([300.0] * 19)
    record["clk"][record["time"] > (bench.STEP_START_NS + 6.5) * 1e-9] = 0.0
    with pytest.raises(MeasureError, match="rising clock edges"):
        bench.switching(record, SUPPLY)


def test_a_cell_that_switches_elsewhere_is_counted():
    delays = [300.0] * 19
    delays[3] = -400.0
    timing, _ = bench.switching(step_record(delays), SUPPLY)
    figures = bench.switching_figures(timing)
    assert figures["cells_switching_elsewhere"] == 1
    assert figures["turn_on_spread_ps"] == pytest.approx(0.0, abs=6.0)
    assert figures["held_off_next_fraction_max"] == pytest.approx(1.0)


def test_no_cell_switching_is_refused():
    record = step_record([300.0] * 19)
    for k in range(15):
        record[f"iswp{k}"] = np.zeros_like(record["iswp0"])
    for j in range(4):
        record[f"ibswp{j}"] = np.zeros_like(record["iswp0"])
    timing, _ = bench.switching(record, SUPPLY)
    with pytest.raises(MeasureError, match="no cell"):
        bench.switching_figures(timing)


# ------------------------------------------------------------------------------
# model_check
# ------------------------------------------------------------------------------

def trim_part(bases, bit_steps):
    return {"trim": {"binary_a": np.array([10e-6, 20e-6, 40e-6, 80e-6]), "spare_a": 10e-6,
                     "unary_base_a": np.array(bases),
                     "unary_bit_a": np.array([[step * 2 ** bit for bit in range(5)] for step in bit_steps])}}


def levels_over_reference(part):
    unit = 160e-6
    return [list(model_levels(base, bits) / unit) for base, bits in
            zip(part["trim"]["unary_base_a"], part["trim"]["unary_bit_a"])]


def model_levels(base, bits):
    from zantrel import measure
    return measure.code_levels(base, bits)


def test_draw_difference_is_zero_for_the_same_currents():
    from benches import model_check

    part = trim_part([140e-6 + k * 1e-8 for k in range(15)], [1.25e-6] * 15)
    assert model_check.draw_difference(part, levels_over_reference(part)) == pytest.approx(0.0, abs=1e-12)


def test_draw_difference_reads_one_cell_off_in_lsb():
    from benches import model_check

    part = trim_part([140e-6] * 15, [1.25e-6] * 15)
    levels = levels_over_reference(part)
    levels[9] = [level * 1.001 for level in levels[9]]
    # 0.1% of code 31's 178.75 uA over 160 uA, in units of 10 uA of 16 LSB
    assert model_check.draw_difference(part, levels) == pytest.approx(0.001 * 178.75 / 10, rel=1e-6)
    levels[2] = [level - 0.002 for level in levels[2]]
    assert model_check.draw_difference(part, levels) == pytest.approx(0.032, rel=1e-6)


def test_draw_difference_refuses_levels_of_the_wrong_shape():
    from benches import model_check

    part = trim_part([140e-6] * 15, [1.25e-6] * 15)
    with pytest.raises(MeasureError, match="shape"):
        model_check.draw_difference(part, levels_over_reference(part)[:14])
