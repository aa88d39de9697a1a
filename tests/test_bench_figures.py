# ==============================================================================
# test_bench_figures.py  Known answers for the bench post scripts
# ==============================================================================

import numpy as np
import pytest

from benches import dac_function, patterns, ripple, step_response
from zantrel.measure import MeasureError

LSB_VOLTS = 1e-3
DVDD = 1.2


def clock(time):
    """1 GHz clock at the pin, rising at n + 0.5 ns with 50 ps edges."""
    phase = (time - 0.5e-9) % 1e-9
    return np.clip(np.minimum(phase / 50e-12, (0.5e-9 - phase) / 50e-12 + 1), 0, 1) * DVDD


# ------------------------------------------------------------------------------
# dac_function
# ------------------------------------------------------------------------------

def function_record(codes, error_at=None, error=0.0, current=3e-3):
    time = np.arange(0, 60e-9, 5e-12)
    output = np.zeros_like(time)
    for n, code in enumerate(codes):
        level = (2 * code - 255) * 0.5 * LSB_VOLTS + (error * LSB_VOLTS if n == error_at else 0.0)
        output[time >= (n + 2.75) * 1e-9] = level
    return {"time": time, "outp": -output / 2, "outn": output / 2, "clk": clock(time),
            "i_vdda": np.full_like(time, -current), "i_dvdd": np.full_like(time, -current / 2)}


def test_function_clean_record():
    codes = patterns.dac_function()
    values = dac_function.figures(function_record(codes), codes, 1.2, 1.2)
    assert values["max_error_lsb"] < 1e-9
    assert values["lsb_mv"] == pytest.approx(1.0, rel=1e-6)
    assert values["power_mw"] == pytest.approx(1.2 * 3 + 1.2 * 1.5, rel=1e-6)


@pytest.mark.parametrize("error", [0.3, -0.45])
def test_function_error_at_one_code(error):
    codes = patterns.dac_function()
    values = dac_function.figures(function_record(codes, error_at=20, error=error), codes, 1.2, 1.2)
    assert values["max_error_lsb"] == pytest.approx(abs(error), rel=0.01)


def test_function_late_output_is_caught():
    codes = patterns.dac_function()
    record = function_record(codes)
    shift = int(1e-9 / 5e-12)
    record["outn"] = np.concatenate((np.full(shift, record["outn"][0]), record["outn"][:-shift]))
    record["outp"] = -record["outn"]
    values = dac_function.figures(record, codes, 1.2, 1.2)
    assert values["max_error_lsb"] > 50


def drivers_toggled(previous, code):
    """Unary cells between the two thermometer levels plus changed binary bits."""
    return abs((code >> 4) - (previous >> 4)) + bin((code ^ previous) & 15).count("1")


def test_power_toggles_of_the_uniform_stretch():
    codes = patterns.dac_function()
    stretch = patterns.dac_function_stretch()
    assert codes[stretch - 3:stretch] == [codes[stretch - 1]] * 3
    expected = [drivers_toggled(codes[n - 1], codes[n]) for n in range(stretch + 1, stretch + 31)]
    values = dac_function.figures(function_record(codes), codes, 1.2, 1.2)
    assert values["power_toggles"] == pytest.approx(np.mean(expected), rel=1e-9)
    assert abs(values["power_toggles"] - 7.31) <= 0.05 * 7.31


def test_power_reads_the_window_alone():
    codes = patterns.dac_function()
    record = function_record(codes)
    time = record["time"]
    opens = (patterns.dac_function_stretch() + dac_function.POWER_OPENS_NS) * 1e-9
    outside = (time < opens - 1e-12) | (time > opens + 30e-9 + 1e-12)
    record["i_vdda"] = np.where(outside, -1.0, -2e-3)
    record["i_dvdd"] = np.where(outside, -1.0, -1e-3)
    values = dac_function.figures(record, codes, 1.2, 1.0)
    assert values["power_mw"] == pytest.approx(1.2 * 2 + 1.0 * 1, rel=1e-3)
    assert values["power_vdda_mw"] == pytest.approx(1.2 * 2, rel=1e-3)
    assert values["power_dvdd_mw"] == pytest.approx(1.0 * 1, rel=1e-3)


def test_power_window_past_the_record_fails():
    codes = patterns.dac_function()
    record = function_record(codes)
    short = record["time"] < 50e-9
    record = {name: values[short] for name, values in record.items()}
    with pytest.raises(MeasureError, match="power window"):
        dac_function.figures(record, codes, 1.2, 1.2)


def switching_record(record, codes, fall_tau=50e-12):
    """Each unary gate pair follows the thermometer code with an exponential fall to vl 0.4 V."""
    time = record["time"]
    switching = {"time": time, "vl": np.full_like(time, 0.4)}
    for gate in dac_function.GATES:
        switching[gate] = np.full_like(time, 0.4)
    for k in range(15):
        level = 0.4
        on = np.zeros_like(time)
        for n, code in enumerate(codes):
            on[time >= (n + 2.75) * 1e-9] = 1.0 if (code >> 4) > k else 0.0
        for name, state in ((f"swp{k}", on), (f"swn{k}", 1 - on)):
            gate = np.full_like(time, level)
            falls = np.nonzero(np.diff(state) < 0)[0]
            gate[state > 0] = 1.2
            for index in falls:
                after = (time > time[index]) & (state == 0)
                stop = np.nonzero(~after[index + 1:])[0]
                span = slice(index + 1, index + 1 + (stop[0] if stop.size else time.size))
                gate[span] = 0.4 + 0.8 * np.exp(-(time[span] - time[index]) / fall_tau)
            switching[name] = gate
    return switching


def test_switching_figures_known_bump_and_fall():
    codes = patterns.dac_function()
    record = function_record(codes)
    held = next(n for n in range(20, len(codes) - 1) if codes[n - 2] == codes[n - 1] == codes[n] != codes[n + 1])
    time = record["time"]
    bump = (time > (held + 3.3) * 1e-9) & (time < (held + 3.4) * 1e-9)
    clock_bump = sum(np.exp(-((time - (n + 3.225) * 1e-9) / 20e-12) ** 2) for n in range(len(codes)))
    for sign in (1, -1):
        moved = dict(record)
        moved["outn"] = record["outn"] + (sign * bump * 0.4 + clock_bump * 0.15) * LSB_VOLTS
        values = dac_function.switching_figures(moved, switching_record(record, codes), codes, DVDD)
        assert values["held_move_lsb"] == pytest.approx(0.4, rel=0.01)
        assert values["held_clock_move_lsb"] == pytest.approx(0.4, rel=0.01)
    assert values["gate_fall_ps"] == pytest.approx(225 + 50 * np.log(0.8 / 0.02), abs=6)
    assert values["vl_pp_mv"] == 0.0


def test_switching_figures_clock_feedthrough_alone():
    codes = patterns.dac_function()
    record = function_record(codes)
    time = record["time"]
    clock_bump = sum(np.exp(-((time - (n + 3.225) * 1e-9) / 20e-12) ** 2) for n in range(len(codes)))
    record["outn"] = record["outn"] + clock_bump * 0.15 * LSB_VOLTS
    values = dac_function.switching_figures(record, switching_record(record, codes), codes, DVDD)
    assert values["held_move_lsb"] < 1e-6
    assert values["held_clock_move_lsb"] == pytest.approx(0.15, rel=0.01)


def test_switching_figures_without_held_window_fails():
    codes = [0, 255] * 30
    record = function_record(codes)
    with pytest.raises(MeasureError, match="no held window"):
        dac_function.switching_figures(record, switching_record(record, codes), codes, DVDD)


# ------------------------------------------------------------------------------
# step_response
# ------------------------------------------------------------------------------

def step_record(rise_tau, fall_tau, delay=0.25e-9):
    time = np.arange(0, 9.6e-9, 1e-12)
    full = 255 * LSB_VOLTS
    output = np.zeros_like(time)
    rising = (time >= 5.5e-9 + delay)
    output[rising] = full * (1 - np.exp(-(time[rising] - 5.5e-9 - delay) / rise_tau))
    falling = time >= 8.5e-9 + delay
    start = output[falling][0]
    output[falling] = start * np.exp(-(time[falling] - 8.5e-9 - delay) / fall_tau)
    return {"time": time, "outp": -output / 2 + 1.0, "outn": output / 2 + 1.0, "clk": clock(time)}


def expected_settle(tau, delay=0.25e-9):
    """Counted from the clock's 50% point, 25 ps into its 50 ps edge."""
    return (delay - 25e-12 + tau * np.log(255 / 0.5)) * 1e9


def test_step_known_time_constants():
    values = step_response.figures(step_record(40e-12, 60e-12), DVDD)
    assert values["settle_rise_ns"] == pytest.approx(expected_settle(40e-12), abs=0.003)
    assert values["settle_fall_ns"] == pytest.approx(expected_settle(60e-12), abs=0.003)
    assert values["settle_ns"] == pytest.approx(expected_settle(60e-12), abs=0.003)


def test_step_worst_in_both_orders():
    values = step_response.figures(step_record(60e-12, 40e-12), DVDD)
    assert values["settle_ns"] == pytest.approx(expected_settle(60e-12), abs=0.003)


def bump(record, start, stop, lsb_count):
    """Adds a half-sine disturbance of lsb_count LSB peak to the differential output."""
    time = record["time"]
    inside = (time >= start) & (time < stop)
    shape = np.where(inside, np.sin(np.pi * (time - start) / (stop - start)), 0.0)
    record["outn"] = record["outn"] + shape * lsb_count * LSB_VOLTS / 2
    record["outp"] = record["outp"] - shape * lsb_count * LSB_VOLTS / 2
    return record


def test_step_reference_ignores_a_disturbance_near_the_old_instant():
    # 0.45 LSB peaking at 8.55 ns stays in the band, and read as the final
    # level there it would move the rising settle by 26 ps
    record = bump(step_record(40e-12, 60e-12), 8.3e-9, 8.8e-9, 0.45)
    values = step_response.figures(record, DVDD)
    assert values["settle_rise_ns"] == pytest.approx(expected_settle(40e-12), abs=0.003)


def test_step_counts_a_disturbance_outside_the_band():
    # 1 LSB peak leaves the band from 8.2 + 0.2/6 ns to 8.2 + 0.2 5/6 ns
    record = bump(step_record(40e-12, 60e-12), 8.2e-9, 8.4e-9, 1.0)
    values = step_response.figures(record, DVDD)
    assert values["settle_rise_ns"] == pytest.approx(8.2 + 0.2 * 5 / 6 - 5.525, abs=0.003)


def test_step_with_inverted_output_fails():
    record = step_record(40e-12, 40e-12)
    record["outp"], record["outn"] = record["outn"], record["outp"]
    with pytest.raises(MeasureError, match="sign"):
        step_response.figures(record, DVDD)


def test_step_without_clock_fails():
    record = step_record(40e-12, 40e-12)
    record["clk"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="clock edge"):
        step_response.figures(record, DVDD)


# ------------------------------------------------------------------------------
# ripple crossing skew
# ------------------------------------------------------------------------------

def switch_pair(skew_amplitude, base_outp=0.25e-9, base_outn=0.25e-9):
    """Switch gates for a cell toggling every 1 ns, its outp-going crossing moved by a 10 MHz skew."""
    time = np.arange(0, 140000) * 1e-12
    period = np.arange(time.size) // 1000
    difference = np.zeros_like(time)
    for n in range(140):
        start = n * 1e-9
        towards_outp = n % 2 == 0
        instant = start + (base_outp + skew_amplitude * np.sin(2 * np.pi * 10e6 * start) if towards_outp else base_outn)
        inside = period == n
        sign = 1.0 if towards_outp else -1.0
        difference[inside] = sign * np.tanh((time[inside] - instant) / 10e-12)
    return time, difference


@pytest.mark.parametrize("amplitude", [15e-12, 30e-12])
def test_crossing_skew_known_amplitude(amplitude):
    time, difference = switch_pair(amplitude)
    skew = ripple.crossing_skew(time, difference, np.zeros_like(difference), (40e-9, 140e-9))
    assert skew == pytest.approx(amplitude * 1e12, rel=0.03)


def test_crossing_skew_constant_offset_is_zero():
    time, difference = switch_pair(0.0, base_outp=0.30e-9, base_outn=0.22e-9)
    assert ripple.crossing_skew(time, difference, np.zeros_like(difference), (40e-9, 140e-9)) < 0.5


def test_crossing_skew_missing_switching_fails():
    time, difference = switch_pair(0.0)
    difference[(time > 60e-9) & (time < 62e-9)] = -1.0
    with pytest.raises(MeasureError, match="switchings"):
        ripple.crossing_skew(time, difference, np.zeros_like(difference), (40e-9, 140e-9))
