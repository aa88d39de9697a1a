# ==============================================================================
# test_measure.py  Known answers for the bench measurements
# ==============================================================================

import numpy as np
import pytest

from zantrel import measure
from zantrel.measure import MeasureError

LSB_VOLTS = 1e-3
STEP = 1.25e-6
HALF_STEP = 0.625e-6
UNIT = 10e-6


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_read_columns(tmp_path):
    path = tmp_path / "record.dat"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    record = measure.read_columns(path, ["a", "b"])
    assert record["a"].tolist() == [1.0, 1.5]
    assert record["b"].tolist() == [2.0, 2.5]


def test_read_columns_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_columns(tmp_path / "absent.dat", ["a"])


def test_read_columns_garbled(tmp_path):
    path = tmp_path / "record.dat"
    path.write_text(" 0.0 1.0\n 1e-9 nan-ish\n")
    with pytest.raises(MeasureError, match="not numeric"):
        measure.read_columns(path, ["a"])


def test_read_columns_short_line(tmp_path):
    path = tmp_path / "record.dat"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5\n")
    with pytest.raises(MeasureError, match="expected 4"):
        measure.read_columns(path, ["a", "b"])


# ------------------------------------------------------------------------------
# Static linearity
# ------------------------------------------------------------------------------

def test_inl_of_a_bowed_curve():
    codes = np.arange(256)
    bow = 0.4 * np.sin(np.pi * codes / 255)
    inl, dnl = measure.inl_dnl((codes + bow) * LSB_VOLTS)
    assert measure.worst(inl) == pytest.approx(0.4, abs=1e-3)
    assert measure.worst(dnl) == pytest.approx(0.4 * np.pi / 255, rel=0.02)


def test_dnl_of_a_major_carry():
    codes = np.arange(256)
    outputs = codes + np.where(codes >= 128, 0.3, 0.0)
    inl, dnl = measure.inl_dnl(outputs * LSB_VOLTS)
    assert dnl[127] == pytest.approx(0.3, abs=2e-3)
    assert measure.worst(dnl) == pytest.approx(0.3, abs=2e-3)


def test_gain_error_cancels():
    codes = np.arange(256)
    inl, _ = measure.inl_dnl(1.07 * codes * LSB_VOLTS + 0.2)
    assert measure.worst(inl) < 1e-9


def test_inverted_output_is_refused():
    with pytest.raises(MeasureError, match="not positive"):
        measure.inl_dnl(-np.arange(256) * LSB_VOLTS)


def test_short_curve_is_refused():
    with pytest.raises(MeasureError, match="255|256"):
        measure.inl_dnl(np.arange(255) * LSB_VOLTS)


def test_endpoint_errors_need_both_ends():
    with pytest.raises(MeasureError, match="0 and 255"):
        measure.endpoint_errors([0, 10, 20], [0.0, 0.01, 0.02])


def test_worst_in_both_orders():
    assert measure.worst([0.1, -0.3, 0.2]) == pytest.approx(0.3)
    assert measure.worst([0.2, -0.3, 0.1][::-1]) == pytest.approx(0.3)
    assert measure.worst([0.5, 0.1]) == measure.worst([0.1, 0.5]) == 0.5


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([0.1, float("nan")])


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def first_order_step(tau, edge, delay):
    time = np.linspace(0, 5e-9, 5001)
    started = np.clip(time - edge - delay, 0, None)
    return time, 0.255 * (1 - np.exp(-started / tau))


def test_settle_time_of_a_first_order_step():
    tau, edge, delay = 35.75e-12, 1e-9, 0.2e-9
    time, values = first_order_step(tau, edge, delay)
    settle = measure.settle_time(time, values, edge, 0.255, 0.5e-3)
    expected = delay + tau * np.log(0.255 / 0.5e-3)
    assert settle == pytest.approx(expected, abs=2e-12)


def test_settle_time_falling_step():
    tau, edge, delay = 50e-12, 1e-9, 0.1e-9
    time, values = first_order_step(tau, edge, delay)
    settle = measure.settle_time(time, 0.255 - values, edge, 0.0, 0.5e-3)
    assert settle == pytest.approx(delay + tau * np.log(0.255 / 0.5e-3), abs=2e-12)


def test_settle_time_counts_from_the_edge():
    time, values = first_order_step(40e-12, 1e-9, 0.2e-9)
    early = measure.settle_time(time, values, 1e-9, 0.255, 0.5e-3)
    late = measure.settle_time(time, values, 1.1e-9, 0.255, 0.5e-3)
    assert early - late == pytest.approx(0.1e-9, abs=1e-13)


def test_unsettled_record_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError, match="outside"):
        measure.settle_time(time, 0.01 * np.sin(2e10 * time) + 0.1, 0.0, 0.0, 0.5e-3)


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def split_record(split_amplitude, phase=0.0):
    """Differential output of a 5 uA or 10 uA current split at 10 MHz on a 127/128 pattern."""
    time = np.linspace(0, 140e-9, 140001)
    pattern = np.where((time % 2e-9) < 1e-9, -0.5, 0.5) * LSB_VOLTS
    split = split_amplitude * np.sin(2 * np.pi * 10e6 * time + phase)
    return time, pattern + 2 * 50.0 * split


@pytest.mark.parametrize("split, expected", [(5e-6, 0.5), (10e-6, 1.0)])
def test_ripple_known_split(split, expected):
    time, values = split_record(split)
    peak = measure.ripple_peak(time, values, 2e-9, 40e-9, 140e-9, LSB_VOLTS)
    assert peak == pytest.approx(expected, rel=0.01)


def test_ripple_of_the_pattern_alone_is_zero():
    time, values = split_record(0.0)
    assert measure.ripple_peak(time, values, 2e-9, 40e-9, 140e-9, LSB_VOLTS) < 2e-3


def test_ripple_window_too_short():
    time, values = split_record(5e-6)
    with pytest.raises(MeasureError, match="two pattern periods"):
        measure.ripple_peak(time, values, 2e-9, 40e-9, 41e-9, LSB_VOLTS)


def test_ripple_outside_record():
    time, values = split_record(5e-6)
    with pytest.raises(MeasureError, match="outside"):
        measure.ripple_peak(time, values, 2e-9, 100e-9, 160e-9, LSB_VOLTS)


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

def reference_for(main, position):
    """A reference that lies position steps above the cell's current at code 16."""
    return main + (16 + position) * STEP


@pytest.mark.parametrize("position, code", [(0.96, 17), (0.04, 16), (0.04 + 3, 19), (0.96 - 5, 12)])
def test_search_rounds_to_nearest(position, code):
    main = 14 * UNIT
    reference = reference_for(main, position)
    assert measure.ideal_search(main, reference, STEP, HALF_STEP) == code


def test_search_without_half_step_truncates():
    main = 14 * UNIT
    reference = reference_for(main, 0.96)
    assert measure.ideal_search(main, reference, STEP, 0.0) == 16


def test_search_ends_of_range():
    assert measure.ideal_search(0.0, 1.0, STEP, HALF_STEP) == 31
    assert measure.ideal_search(1.0, 0.0, STEP, HALF_STEP) == 0


def test_search_offset_sign():
    main = 14 * UNIT
    reference = reference_for(main, 0.4)
    assert measure.ideal_search(main, reference, STEP, HALF_STEP, offset=+0.3 * STEP) == 16
    assert measure.ideal_search(main, reference, STEP, HALF_STEP, offset=-0.3 * STEP) == 17


def test_residue_sign_and_scale():
    assert measure.residue_lsb(162.5e-6, 160e-6, UNIT) == pytest.approx(0.25)
    assert measure.residue_lsb(157.5e-6, 160e-6, UNIT) == pytest.approx(-0.25)
    with pytest.raises(MeasureError):
        measure.residue_lsb(1.0, 1.0, 0.0)


def test_analysis_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nTotal analysis time (seconds) = 12.5 \nmore\nTotal analysis time (seconds) = 331.25 \n")
    assert measure.analysis_seconds(log) == 331.25
    log.write_text("no such line\n")
    with pytest.raises(MeasureError, match="no analysis"):
        measure.analysis_seconds(log)
    with pytest.raises(MeasureError, match="missing"):
        measure.analysis_seconds(tmp_path / "absent.log")


# ------------------------------------------------------------------------------
# Superposition of cell weights
# ------------------------------------------------------------------------------

def weighted_curve(unary_errors, binary_errors, droop=0.0):
    """Outputs of a DAC whose cells have known errors, in LSB, and whose binary
    weights shrink linearly with the unary level by droop."""
    curve = []
    for code in range(256):
        level = code >> 4
        value = sum(16 + unary_errors[m] for m in range(level))
        for j in range(4):
            if (code >> j) & 1:
                value += ((1 << j) + binary_errors[j]) * (1 - droop * level / 15)
        curve.append(value * LSB_VOLTS)
    return np.array(curve)


def test_superpose_rebuilds_a_known_curve():
    rng = np.random.default_rng(7)
    unary, binary = rng.normal(0, 0.3, 15), rng.normal(0, 0.05, 4)
    curve = weighted_curve(unary, binary, droop=0.01)
    measured = {code: curve[code] for code in [0, 1, 2, 4, 8, 241, 242, 244, 248] + [16 * m for m in range(1, 16)]}
    assert np.max(np.abs(measure.superpose(measured) - curve)) < 1e-9


def test_superpose_keeps_a_major_carry_error():
    unary = np.zeros(15)
    unary[7] = 0.4
    curve = weighted_curve(unary, np.zeros(4))
    measured = {code: curve[code] for code in [0, 1, 2, 4, 8, 241, 242, 244, 248] + [16 * m for m in range(1, 16)]}
    _, dnl = measure.inl_dnl(measure.superpose(measured))
    assert dnl[127] == pytest.approx(0.4 - 0.4 / 255 * 1, abs=0.01)


def test_superpose_needs_every_weight():
    with pytest.raises(MeasureError, match="needs codes"):
        measure.superpose({0: 0.0, 16: 0.016})


# ------------------------------------------------------------------------------
# Switch gates and held outputs
# ------------------------------------------------------------------------------

def falling_gate(tau, delay=50e-12, rail=0.4):
    """Gate high until edge 1 ns plus delay, then an exponential fall to the rail."""
    time = np.arange(0, 4e-9, 1e-12)
    gate = np.full_like(time, 1.2)
    after = time >= 1e-9 + delay
    gate[after] = rail + 0.8 * np.exp(-(time[after] - 1e-9 - delay) / tau)
    return time, gate, np.full_like(time, rail)


@pytest.mark.parametrize("tau", [50e-12, 100e-12])
def test_gate_fall_known_time_constant(tau):
    time, gate, rail = falling_gate(tau)
    falls = measure.gate_fall_times(time, gate, rail, [1e-9, 2e-9, 3e-9])
    assert falls.tolist() == pytest.approx([50e-12 + tau * np.log(0.8 / 0.02)], abs=2e-12)


def test_gate_fall_follows_a_moving_rail():
    time, gate, rail = falling_gate(50e-12)
    rail = rail + 0.05 * (time > 2.5e-9)
    gate = gate + 0.05 * (time > 2.5e-9)
    falls = measure.gate_fall_times(time, gate, rail, [1e-9, 2e-9, 3e-9])
    assert falls[0] == pytest.approx(50e-12 + 50e-12 * np.log(40), abs=2e-12)


def test_gate_fall_ignores_a_rising_gate():
    time, gate, rail = falling_gate(50e-12)
    assert measure.gate_fall_times(time, gate[::-1], rail, [1e-9, 2e-9, 3e-9]).size == 0


def test_gate_fall_unsettled_gives_the_low_interval():
    time, gate, rail = falling_gate(2e-9)
    falls = measure.gate_fall_times(time, gate, rail, [1e-9, 2e-9, 3e-9])
    assert falls[0] == pytest.approx(2e-9, abs=2e-12)


def test_gate_fall_records_differ_fails():
    time, gate, rail = falling_gate(50e-12)
    with pytest.raises(MeasureError, match="differ"):
        measure.gate_fall_times(time, gate[:-1], rail[:-1], [1e-9, 2e-9])


def test_held_move_known_bump_both_signs():
    time = np.arange(0, 3e-9, 1e-12)
    output = np.full_like(time, 0.1)
    output[(time > 1.2e-9) & (time < 1.4e-9)] += 2e-3
    output[(time > 2.2e-9) & (time < 2.3e-9)] -= 3e-3
    moves = measure.held_moves(time, output, [1e-9, 2e-9], [1.5e-9, 2.5e-9])
    assert moves.tolist() == pytest.approx([2e-3, 3e-3], rel=1e-6)


def test_held_move_counts_a_step_at_the_window_end():
    time = np.arange(0, 3e-9, 1e-12)
    output = 0.1 + 1e-3 * (time > 1.45e-9)
    moves = measure.held_moves(time, output, [1e-9], [1.5e-9])
    assert moves[0] == pytest.approx(1e-3)


def test_held_move_window_outside_record_fails():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasureError, match="outside"):
        measure.held_moves(time, np.zeros_like(time), [2.8e-9], [3.2e-9])


def test_held_move_cancels_what_repeats_every_period():
    time = np.arange(0, 3e-9, 1e-12)
    output = np.full_like(time, 0.1)
    for cycle in (0.0, 1e-9):
        output[(time > 1.2e-9 + cycle) & (time < 1.3e-9 + cycle)] += 2e-3
    output[(time > 2.35e-9) & (time < 2.4e-9)] -= 0.5e-3
    moves = measure.held_moves(time, output, [2e-9], [2.5e-9], period=1e-9)
    assert moves[0] == pytest.approx(0.5e-3, rel=1e-6)
    assert measure.held_moves(time, output, [2e-9], [2.5e-9])[0] == pytest.approx(2e-3, rel=1e-6)


def test_held_move_earlier_window_outside_record_fails():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasureError, match="outside"):
        measure.held_moves(time, np.zeros_like(time), [0.5e-9], [0.9e-9], period=1e-9)


def test_quiet_level_skips_a_disturbance():
    time = np.arange(0, 3e-9, 1e-12)
    values = np.full_like(time, 0.2)
    values[(time > 2.0e-9) & (time < 2.6e-9)] += 0.01 * np.sin(time[(time > 2.0e-9) & (time < 2.6e-9)] * 2e10)
    values[time < 0.5e-9] = 0.0
    assert measure.quiet_level(time, values, 0.6e-9, 2.99e-9, 0.2e-9) == pytest.approx(0.2, abs=1e-9)


def test_quiet_level_picks_the_flat_hold_in_both_orders():
    time = np.arange(0, 2e-9, 1e-12)
    ramp_first = np.where(time < 1e-9, time * 1e8, 0.1)
    flat_first = np.where(time < 1e-9, 0.1, 0.1 + (time - 1e-9) * 1e8)
    assert measure.quiet_level(time, ramp_first, 0.0, 2e-9, 0.2e-9) == pytest.approx(0.1)
    assert measure.quiet_level(time, flat_first, 0.0, 2e-9, 0.2e-9) == pytest.approx(0.1)


def test_quiet_level_outside_the_record_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError, match="outside"):
        measure.quiet_level(time, np.zeros_like(time), 0.5e-9, 1.5e-9, 0.2e-9)
    with pytest.raises(MeasureError, match="fit"):
        measure.quiet_level(time, np.zeros_like(time), 0.5e-9, 0.6e-9, 0.2e-9)


# ------------------------------------------------------------------------------
# Tester trim from cell currents
# ------------------------------------------------------------------------------

CHAIN = (31, 30, 28, 24, 16, 0)
BIT_WEIGHTS = np.array([1.2, 2.6, 4.9, 10.3, 19.7])


def chain_of(base, weights):
    return [base + sum(weights[bit] for bit in range(5) if (code >> bit) & 1) for code in CHAIN]


def test_chain_weights_known_bits():
    base, weights = measure.chain_weights(CHAIN, chain_of(140.0, BIT_WEIGHTS))
    assert base == pytest.approx(140.0)
    assert weights == pytest.approx(BIT_WEIGHTS)
    levels = measure.code_levels(base, weights)
    assert levels[0] == pytest.approx(140.0)
    assert levels[21] == pytest.approx(140.0 + 1.2 + 4.9 + 19.7)
    assert levels[31] == pytest.approx(140.0 + BIT_WEIGHTS.sum())


def test_chain_weights_in_another_order():
    chain = (31, 15, 7, 3, 1, 0)
    levels = [140.0 + sum(BIT_WEIGHTS[bit] for bit in range(5) if (code >> bit) & 1) for code in chain]
    _, weights = measure.chain_weights(chain, levels)
    assert weights == pytest.approx(BIT_WEIGHTS)


@pytest.mark.parametrize("chain", [(31, 28, 24, 16, 0, 0), (30, 28, 24, 16, 8, 0), (31, 30, 28, 24, 16, 1)])
def test_chain_must_clear_one_bit_a_step(chain):
    with pytest.raises(MeasureError):
        measure.chain_weights(chain, np.arange(6.0))


def test_chain_needs_every_level():
    with pytest.raises(MeasureError, match="needs 6"):
        measure.chain_weights(CHAIN, [1.0, 2.0])
    with pytest.raises(MeasureError, match="finite"):
        measure.chain_weights(CHAIN, [1.0, 2.0, np.nan, 4.0, 5.0, 6.0])


@pytest.mark.parametrize("position, code", [(0.3, 17), (1.3, 18), (-0.2, 16)])
def test_tester_code_lands_below_threshold(position, code):
    levels = 140.0 + STEP * 1e6 * np.arange(32)
    threshold = 140.0 + STEP * 1e6 * (17 + position)
    assert measure.tester_code(levels, threshold) == code


def test_tester_code_follows_a_bit_error():
    # bit 4 runs one step low, so code 16 sits below code 15
    levels = measure.code_levels(0.0, [1.0, 2.0, 4.0, 8.0, 14.0])
    assert measure.tester_code(levels, 14.5) == 16
    assert measure.tester_code(levels, 15.5) == 17


def test_tester_code_refuses_garbled_levels():
    with pytest.raises(MeasureError):
        measure.tester_code(np.arange(16.0), 3.0)
    with pytest.raises(MeasureError):
        measure.tester_code(np.arange(32.0), float("nan"))


@pytest.mark.parametrize("offset", [0.4e-3, -0.7e-3])
def test_residual_offset_known_answer(offset):
    inputs = np.array([1.3e-3, -1.2e-3])
    residual, gain = measure.residual_offset(inputs, 22.0 * (inputs + offset))
    assert residual == pytest.approx(offset, abs=1e-9)
    assert gain == pytest.approx(22.0)


def test_residual_offset_in_both_orders():
    inputs = np.array([-1.2e-3, 1.3e-3])
    residual, _ = measure.residual_offset(inputs, 22.0 * (inputs + 0.4e-3))
    assert residual == pytest.approx(0.4e-3, abs=1e-9)


def test_residual_offset_refuses_bad_comparisons():
    with pytest.raises(MeasureError, match="too little"):
        measure.residual_offset([1e-3, 1e-3], [0.02, 0.02])
    with pytest.raises(MeasureError, match="not positive"):
        measure.residual_offset([1e-3, -1e-3], [-0.02, 0.02])
    with pytest.raises(MeasureError, match="two or more"):
        measure.residual_offset([1e-3], [0.02])
