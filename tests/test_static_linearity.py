# ==============================================================================
# test_static_linearity.py  Known answers for the tester trim and the sweep
# ==============================================================================

import numpy as np
import pytest

from zantrel import tester as bench
from zantrel.measure import MeasureError

UNIT = 160e-6
HALF = 0.625e-6
STEP = 1.25e-6
OHMS = 2000.0
SUPPLY = 1.2
GAIN = 20.0


# ------------------------------------------------------------------------------
# Synthetic trim record
# ------------------------------------------------------------------------------

def cell_current(cell, code, margins):
    """Cell current at a code. Code 17 sits margins[cell] volts above the
    reference and half step at the sense nodes, so its decision is that close."""
    return UNIT + HALF + margins.get(cell, -0.4 * STEP * OHMS) / OHMS + (code - 17) * STEP


def trim_record(margins, residual=0.0, sag=1.0, ohms_a=OHMS):
    """Chain and comparisons of the trim schedule with known currents.

    sag scales every current of the chain together, which the reference
    cancels. Outputs follow GAIN (input + residual).
    """
    pins, reads, stop = bench.trim_schedule()
    time = np.arange(0.0, stop + 0.05, 0.05)
    record = {"time": time * 1e-9}
    names = [name for name, _ in bench.currents()] + ["sense_a", "sense_b", "pre_p", "pre_n"]
    record.update({name: np.zeros_like(time) for name in names})
    phases = [(reads[f"chain{i}"] - bench.CHAIN_NS - (bench.START_NS if i == 0 else 0), reads[f"chain{i}"], code)
              for i, code in enumerate(bench.CHAIN)]
    for index, (start, end, code) in enumerate(phases):
        inside = (time > start) & (time <= end + 0.5)
        scale = sag ** index
        for cell in range(bench.UNARY):
            record[f"cas{cell}"][inside] = cell_current(cell, code, margins) * scale
        for j in range(bench.BINARY):
            record[f"bcal{j}"][inside] = (1 << j) * UNIT / 16 * scale
        record["spare"][inside] = UNIT / 16 * scale
        record["halfstep"][inside] = HALF * scale
    for index, code in enumerate(bench.RESIDUAL_CODES):
        at = reads[f"compare{index}"]
        inside = (time > at - 20) & (time <= at + 1)
        current = cell_current(bench.RESIDUAL_CELL, code, margins)
        record[f"cas{bench.RESIDUAL_CELL}"][inside] = current
        record[f"cal{bench.RESIDUAL_CELL}"][inside] = current
        for j in range(bench.BINARY):
            record[f"bcal{j}"][inside] = (1 << j) * UNIT / 16
            record[f"ibswp{j}"][inside] = 1e-9
        record["spare"][inside] = UNIT / 16
        record["halfstep"][inside] = HALF
        record["sense_a"][inside] = SUPPLY - ohms_a * current
        record["sense_b"][inside] = SUPPLY - OHMS * (UNIT + HALF)
        difference = record["sense_a"][inside] - record["sense_b"][inside]
        record["pre_p"][inside] = GAIN * (difference + residual)
    return record, reads


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def test_codes_residues_and_figures():
    record, reads = trim_record({3: 0.5e-3})
    result = bench.trim(record, reads)
    assert result["codes"]["preamp"][0] == 17
    assert result["codes"]["preamp"][3] == 16
    assert result["residues"][0] == pytest.approx((HALF - 0.4 * STEP) / UNIT * 16, abs=1e-6)
    figures = result["figures"]
    assert figures["preamp_gain"] == pytest.approx(GAIN, rel=1e-6)
    assert figures["preamp_residual_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["sense_a_ohms"] == pytest.approx(OHMS, rel=1e-6)
    assert figures["half_step_lsb"] == pytest.approx(HALF / UNIT * 16, rel=1e-6)
    assert figures["parked_current_lsb"] == pytest.approx(4e-9 / 10e-6, rel=1e-3)
    assert figures["codes_differing_from_ideal"] == 0
    assert figures["codes_not_nearest"] == 0
    assert figures["rounding_point_lsb"] == pytest.approx(HALF / UNIT * 16, rel=1e-6)


@pytest.mark.parametrize("residual, preamp, plus, minus", [(1e-3, 17, 18, 16), (-1e-3, 16, 17, 15)])
def test_offsets_move_a_close_decision(residual, preamp, plus, minus, monkeypatch):
    # cell 3 at code 17 sits 0.5 mV above the threshold, and a 2.1 mV
    # comparator offset moves it one code either way
    monkeypatch.setattr(bench, "COMPARATOR_OFFSET_SENSE", 2.1e-3)
    record, reads = trim_record({3: 0.5e-3}, residual=residual)
    result = bench.trim(record, reads)
    assert result["figures"]["preamp_residual_mv"] == pytest.approx(residual * 1e3, abs=1e-6)
    assert result["codes"]["ideal"][3] == 16
    assert result["codes"]["preamp"][3] == preamp
    assert result["codes"]["plus"][3] == plus
    assert result["codes"]["minus"][3] == minus
    assert result["figures"]["codes_differing_from_ideal"] == int(preamp != 16)


def test_offset_rounds_a_cell_away_from_its_nearest_code():
    # cell 3 at code 17 sits 0.14 of a step above the reference, 0.9 mV below the threshold
    record, reads = trim_record({3: -0.9e-3}, residual=-1e-3)
    result = bench.trim(record, reads)
    assert result["codes"]["nearest"][3] == 17
    assert result["codes"]["preamp"][3] == 16
    assert result["figures"]["codes_not_nearest"] == 1
    assert result["figures"]["rounding_point_lsb"] == pytest.approx((HALF - 1e-3 / OHMS) / UNIT * 16, rel=1e-6)


def test_common_sag_cancels():
    record, reads = trim_record({3: 0.5e-3}, sag=0.98)
    result = bench.trim(record, reads)
    assert result["codes"]["preamp"][3] == 16
    assert result["codes"]["preamp"][0] == 17


def test_sense_resistor_mismatch_moves_the_code():
    # sense_a 0.5% high: the cell reads 0.8 mV larger at the sense nodes
    record, reads = trim_record({3: -0.5e-3}, ohms_a=OHMS * 1.005)
    result = bench.trim(record, reads)
    assert result["figures"]["sense_a_ohms"] == pytest.approx(OHMS * 1.005, rel=1e-6)
    assert result["codes"]["preamp"][3] == 16


def test_trim_without_comparisons_fails():
    record, reads = trim_record({})
    record["pre_p"][:] = 0.0
    with pytest.raises(MeasureError, match="not positive"):
        bench.trim(record, reads)


# ------------------------------------------------------------------------------
# Sweep and transfer
# ------------------------------------------------------------------------------

def curve(unary_errors):
    codes = np.arange(256)
    return (codes + np.array([sum(unary_errors[:code >> 4]) for code in codes])) * 1e-3


def trimmed_at(codes):
    levels = [list(1 + (np.arange(32) - 16) * STEP / UNIT) for _ in range(bench.UNARY)]
    return {"codes": {name: list(codes) for name in ("preamp", "plus", "minus", "nearest")}, "levels": levels}


@pytest.mark.parametrize("first, second", [(0.1, -0.04), (-0.04, 0.1)])
def test_superposition_error_is_added_in_both_orders(first, second):
    outputs = curve(np.zeros(15))
    weights = {code: outputs[code] for code in bench.WEIGHT_CODES}
    checks = {code: outputs[code] for code in bench.CHECK_CODES}
    checks[50] += first * 1e-3
    checks[199] += second * 1e-3
    figures, errors, _, _ = bench.transfer(weights, checks, trimmed_at([16] * 15))
    assert figures["superposition_error_lsb"] == pytest.approx(0.1, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0.1, abs=1e-3)


def test_untrimmed_curve_from_the_codes():
    # cell 7 is one LSB high and trimmed to code 8, eight steps (0.0625 LSB each... 0.5 LSB) down
    errors = np.zeros(15)
    outputs = curve(errors)
    weights = {code: outputs[code] for code in bench.WEIGHT_CODES}
    checks = {code: outputs[code] for code in bench.CHECK_CODES}
    codes = [16] * 15
    codes[7] = 8
    figures, _, _, _ = bench.transfer(weights, checks, trimmed_at(codes))
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-6)
    # back at code 16 cell 7 is 8 steps of 1.25 uA, 1 LSB, high
    assert figures["inl_untrimmed_lsb"] == pytest.approx(1.0 * (1 - 128 / 255), abs=0.01)


def test_missing_weight_code_fails():
    outputs = curve(np.zeros(15))
    weights = {code: outputs[code] for code in bench.WEIGHT_CODES if code != 112}
    with pytest.raises(MeasureError, match="needs codes"):
        bench.transfer(weights, {255: outputs[255]}, trimmed_at([16] * 15))


def sweep_record(gate_fault=None, late_code=None):
    pins, reads, stop = bench.sweep_schedule(bench.SWEEP_CODES)
    time = np.arange(0.0, stop, 0.05)
    record = {"time": time * 1e-9, "vl": np.full_like(time, 0.4)}
    index = np.clip(np.searchsorted(bench.SWEEP_START_NS + np.arange(len(bench.SWEEP_CODES)) * bench.CODE_NS,
                                    time, side="right") - 1, 0, None)
    codes = np.array(bench.SWEEP_CODES)[index]
    level = codes * 1e-3
    if late_code is not None:
        at = bench.SWEEP_CODES.index(late_code)
        tail = (index == at) & (time > reads[at] - bench.SETTLE_NS - 0.5)
        level = np.where(tail, level + 0.05e-3 * (time - reads[at]), level)
    record["outn"], record["outp"] = level / 2, -level / 2
    for k in range(bench.DRIVERS):
        on = np.array([bench.wanted_states(code)[k] for code in codes], bool)
        prefix = ("swp", "swn") if k < bench.UNARY else ("bswp", "bswn")
        number = k if k < bench.UNARY else k - bench.UNARY
        record[f"{prefix[0]}{number}"] = np.where(on, 1.2, 0.4)
        record[f"{prefix[1]}{number}"] = np.where(on, 0.4, 1.2)
    if gate_fault:
        record[gate_fault] = record[gate_fault] + 0.2
    return record, reads


def test_sweep_reads_settled_codes():
    record, reads = sweep_record()
    bench.gate_check(record, reads, 1.2)
    weights, checks, settle = bench.sweep(record, reads)
    assert weights[128] == pytest.approx(0.128)
    assert checks[161] == pytest.approx(0.161)
    assert settle == pytest.approx(0.0, abs=1e-9)


def test_sweep_sees_a_code_still_moving():
    record, reads = sweep_record(late_code=87)
    _, _, settle = bench.sweep(record, reads)
    assert settle == pytest.approx(0.05 * (bench.SETTLE_NS + 0.1 - 0.1), rel=0.05)


def test_gate_above_vl_fails():
    record, reads = sweep_record(gate_fault="swn3")
    with pytest.raises(MeasureError, match="driver 3"):
        bench.gate_check(record, reads, 1.2)


# ------------------------------------------------------------------------------
# Fresh run
# ------------------------------------------------------------------------------

def test_fresh_point_reads_a_divider(tmp_path):
    text = "divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k\n.end\n"
    values = bench.fresh_point(tmp_path, text, [("b", "v(b)")])
    assert values["b"] == pytest.approx(0.9, rel=1e-6)


def test_fresh_point_without_the_probe_fails(tmp_path):
    text = "divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k\n.end\n"
    with pytest.raises(MeasureError, match="printed no missing"):
        bench.fresh_point(tmp_path, text, [("missing", "v(missing)")])
