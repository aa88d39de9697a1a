# ==============================================================================
# test_model.py  Known answers for the behavioural model
# ==============================================================================

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from zantrel import model
from zantrel.model import ModelError

CASE = Path(__file__).resolve().parent / "cases" / "model_parameters.json"
LSB = 10e-6
OHMS = 50.0
PERIOD = 1e-9
PERIODS = 1024
CYCLES = 103
STEPS = 16
DELAY = 300e-12
EDGE = 20e-12


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

def ideal_parameters(delays=None, points=1001):
    """Equal cells, linear 20 ps edges, no output conductance, no noise.

    delays maps cell to (turn-on, turn-off) delay after the switching edge.
    """
    delays = delays or {}
    time = np.linspace(0, PERIOD, points)
    step = lambda at: np.clip((time - at) / EDGE, 0, 1)
    timing = {"period_s": PERIOD, "time_s": time.tolist(), **{name: [] for name in model.WAVEFORMS}}
    for cell in range(model.DRIVERS):
        rise, fall = delays.get(cell, (DELAY, DELAY))
        shapes = {"turn_on_on": step(rise), "turn_on_off": 1 - step(rise),
                  "turn_off_on": 1 - step(fall), "turn_off_off": step(fall),
                  "held_on_on": np.ones(points), "held_on_off": np.zeros(points),
                  "held_off_on": np.zeros(points), "held_off_off": np.ones(points),
                  "held_on_next_on": np.ones(points), "held_on_next_off": np.zeros(points),
                  "held_off_next_on": np.zeros(points), "held_off_next_off": np.ones(points)}
        for name in model.WAVEFORMS:
            timing[name].append(shapes[name].tolist())
    cells = {"unary_base_a": [14 * LSB] * 15,
             "unary_bit_a": [[1.25e-6 * 2 ** bit for bit in range(5)] for _ in range(15)],
             "binary_a": [LSB * 2 ** j for j in range(4)]}
    return {
        "corner": "typical",
        "lsb_a": LSB,
        "trim": {**copy.deepcopy(cells), "spare_a": LSB, "half_step_a": 0.625e-6,
                 "sense_a_ohms": 2000.0, "sense_b_ohms": 2000.0},
        "held": copy.deepcopy(cells),
        "comparator_offset_v": 0.77e-3,
        "output": {"load_ohms": [OHMS, OHMS], "load_farads": [0.5e-12, 0.5e-12],
                   "cell_frequency_hz": [1e6, 1e9], "cell_real_s": [0.0, 0.0], "cell_imag_s": [0.0, 0.0],
                   "cell_off_farads": 0.0},
        "timing": timing,
        "noise": {"current_density_a_rthz": 0.0},
    }


def case():
    return json.loads(CASE.read_text())


def tone(bins, levels_dbc, cycles=CYCLES):
    """A unit sine on bin cycles with sines of the given levels on other bins,
    STEPS points a period."""
    time = np.arange(PERIODS * STEPS) / (PERIODS * STEPS)
    signal = np.sin(2 * np.pi * cycles * time)
    for at, level in zip(bins, levels_dbc):
        signal += 10 ** (level / 20) * np.sin(2 * np.pi * at * time + 0.3)
    return signal


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def test_planted_spur_is_read():
    dbc, spur = model.sfdr(tone([250], [-60.0]), PERIODS, CYCLES)
    assert dbc == pytest.approx(60.0, abs=0.1)
    assert spur == 250


@pytest.mark.parametrize("levels", [(-60.0, -66.0), (-66.0, -60.0)])
def test_worse_of_two_spurs(levels):
    dbc, spur = model.sfdr(tone([206, 409], levels), PERIODS, CYCLES)
    assert dbc == pytest.approx(60.0, abs=0.1)
    assert spur == (206 if levels[0] > levels[1] else 409)


def test_spur_at_the_edge_of_the_zone_counts():
    dbc, spur = model.sfdr(tone([PERIODS // 2], [-55.0]), PERIODS, CYCLES)
    assert (dbc, spur) == (pytest.approx(55.0, abs=0.1), PERIODS // 2)


def test_tone_off_its_bin_is_refused():
    with pytest.raises(ModelError, match="not on bin"):
        model.sfdr(tone([], [], cycles=CYCLES + 0.3), PERIODS, CYCLES)
    with pytest.raises(ModelError, match="not on a bin"):
        model.tone_cycles(100e6, PERIODS, 1e9)
    with pytest.raises(ModelError, match="share no factor"):
        model.sine_codes(PERIODS, 102)
    assert model.tone_cycles(CYCLES / PERIODS * 1e9, PERIODS, 1e9) == CYCLES


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def test_heavy_unary_cell():
    """Cell 7 held 0.8 LSB heavy steps the curve at code 128. With the line
    through codes 0 and 255 the INL is e (c - c (255 + e) / 255) / gain
    with gain (255 + e) / 255."""
    parameters = ideal_parameters()
    parameters["held"]["unary_base_a"][7] += 0.8 * LSB
    inl, dnl = model.linearity(model.validate(parameters), [16] * 15)
    gain = (255 + 0.8) / 255
    codes = np.arange(256)
    expected = (codes + 0.8 * (codes >= 128) - codes * gain) / gain
    assert inl == pytest.approx(expected, abs=1e-9)
    assert dnl[127] == pytest.approx(0.8 / gain - (gain - 1) / gain, abs=1e-9)
    assert inl[127] == pytest.approx(-0.3972, abs=1e-4)


def test_output_rises_with_code_and_sees_cell_conductance():
    """With 1 uS a unary cell at the lowest frequency of the table, code 255
    puts 15 + 15/16 cells on outp and none on outn, and code 0 the reverse."""
    parameters = ideal_parameters()
    parameters["output"]["cell_real_s"] = [1e-6, 4e-6]
    output = model.static_output(model.validate(parameters), [16] * 15)
    cells = 15 + 15 / 16
    assert output[255] == pytest.approx(255 * LSB / (1 / OHMS + cells * 1e-6), rel=1e-12)
    assert output[0] == pytest.approx(-255 * LSB / (1 / OHMS + cells * 1e-6), rel=1e-12)
    assert output[129] - output[128] == pytest.approx(2 * LSB * OHMS, rel=2e-3)


def test_untrimmed_codes_use_code_16():
    """Bit 4 of cell 3 held 1.25 uA heavy makes the cell 0.125 LSB heavy at
    code 16, a step at code 64 whose INL peaks there at e (1 - 64 / 255)."""
    parameters = ideal_parameters()
    parameters["held"]["unary_bit_a"][3][4] = 21.25e-6
    inl, _ = model.linearity(model.validate(parameters), [16] * 15)
    assert model.measure.worst(inl) == pytest.approx(0.125 * 191 / 255.125, rel=1e-6)


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------
# The reference is 15 units, a spare and a half step (160.625 uA), and the
# trim steps are 1.25 uA, so a cell of base B ends on the largest code below
# (160.625 uA - B) / 1.25 uA. An offset of 3 mV at 2 kohm is 1.5 uA.

@pytest.mark.parametrize("base, offset, code", [
    (140e-6, 0.0, 16),
    (143e-6, 0.0, 14),
    (137e-6, 0.0, 18),
    (140e-6, 3e-3, 17),
    (140e-6, -3e-3, 15),
    (130e-6, 0.0, 24),
    (150e-6, 0.0, 8),
])
def test_search_known_answers(base, offset, code):
    parameters = ideal_parameters()
    parameters["trim"]["unary_base_a"][5] = base
    assert model.search(model.validate(parameters), offset)[5] == code


def test_search_reads_the_sense_ratio():
    """A sense resistor 1% high on the cell side reads the cell 1% heavy, so
    the threshold falls to 159.03 uA and the code to 15."""
    parameters = ideal_parameters()
    parameters["trim"]["sense_a_ohms"] = 2020.0
    assert model.search(model.validate(parameters)) == [15] * 15


def test_search_limits():
    parameters = ideal_parameters()
    parameters["trim"]["unary_base_a"][0] = 100e-6
    parameters["trim"]["unary_base_a"][1] = 170e-6
    assert model.search(model.validate(parameters))[:2] == [31, 0]


# ------------------------------------------------------------------------------
# Output waveform
# ------------------------------------------------------------------------------

def test_ideal_set():
    """Rounding a full-scale sine to 8 bits alone gives 65.6 dBc, so the
    ideal set must reach 65 dBc."""
    values = model.figures(ideal_parameters())
    assert values["inl_lsb"] < 1e-9 and values["dnl_lsb"] < 1e-9
    assert values["codes"]["plus"] == values["codes"]["minus"] == [16] * 15
    assert values["variants"]["plus"]["residue_lsb"] < 1e-9
    assert values["sfdr_dbc"] > 65.0


def test_skew_of_one_cell():
    """Cell 7 switches 100 ps late on both edges. It toggles at mid-scale,
    so its error is a pulse of 2 w LSB dt at each toggle, of opposite signs
    half a tone period apart. The odd harmonics of that train have
    (w / 255) 2 pi f dt (4 / pi) of the tone, and the output holds each
    sample a period, which scales the 3rd harmonic (301.8 MHz) by
    sin(pi f3 T) / (pi f3 T) = 0.857. The estimate is 47.27 dBc, 0.76 dB
    below the plain (w / 255) 2 pi f dt form."""
    skew = 100e-12
    values = model.figures(ideal_parameters({7: (DELAY + skew, DELAY + skew)}))
    frequency = CYCLES / PERIODS / PERIOD
    third = 3 * frequency * PERIOD
    estimate = 16 / 255 * 2 * np.pi * frequency * skew * 4 / np.pi * np.sin(np.pi * third) / (np.pi * third)
    assert values["sfdr_dbc"] == pytest.approx(-20 * np.log10(estimate), abs=0.5)
    assert values["spur_hz"] == pytest.approx(3 * frequency)


def test_edges_follow_their_events():
    """Cell 0 turns on 200 ps and off 600 ps after its edge, so the output
    crosses half a cell in the middle of those edges in periods 1 and 3. The
    loads carry 1 fF, so that the RC delay is negligible."""
    parameters = ideal_parameters({0: (200e-12, 600e-12)})
    parameters["output"]["load_farads"] = [1e-15, 1e-15]
    parameters = model.validate(parameters)
    data = [0, 16, 16, 0, 0, 0, 0, 0]
    time, output = model.dynamic_output(parameters, data, [16] * 15, steps=200)
    middle = (output.max() + output.min()) / 2
    rising = model.measure.crossings(time, output, middle, rising=True)
    falling = model.measure.crossings(time, output, middle, rising=False)
    assert rising == pytest.approx([1e-9 + 200e-12 + EDGE / 2], abs=3e-12)
    assert falling == pytest.approx([3e-9 + 600e-12 + EDGE / 2], abs=3e-12)


def test_capacitance_follows_the_steering():
    """From code 0 to 255 every cell leaves outn for outp. A cell adds 30 fF
    (the mean of the 25 fF and 35 fF of its table) where it is steered and 10 fF where it is not, so outp settles with
    50 ohm (0.5 pF + 15.94 x 30 fF) and outn with 50 ohm (0.5 pF + 15.94 x
    10 fF). After a linear edge of length E from t0 a node is left with
    (tau / E) (exp(E / tau) - 1) exp(-(t - t0) / tau) of its step."""
    parameters = ideal_parameters()
    parameters["output"]["cell_imag_s"] = [2 * np.pi * 1e6 * 25e-15, 2 * np.pi * 1e9 * 35e-15]
    parameters["output"]["cell_off_farads"] = 10e-15
    parameters = model.validate(parameters)
    data = [0] * 4 + [255] * 4
    time, output = model.dynamic_output(parameters, data, [16] * 15, steps=200)
    cells = 15 + 15 / 16
    full = 255 * LSB * OHMS
    later = time[time >= 4e-9 + DELAY][:120] - (4e-9 + DELAY)
    left = lambda tau: tau / EDGE * np.expm1(EDGE / tau) * np.exp(-later / tau)
    expected = full * (1 - left(OHMS * (0.5e-12 + cells * 30e-15))) - full * left(OHMS * (0.5e-12 + cells * 10e-15))
    inside = later >= EDGE
    assert output[time >= 4e-9 + DELAY][:120][inside] == pytest.approx(expected[inside], abs=1e-7)


def test_settled_output_matches_static_transfer():
    """The case's currents and admittance with ideal edges and no noise:
    the end of every period holds the static output of its code. The cells
    switch 20 ps after the edge, so that the output settles to 1e-9 V."""
    parameters = ideal_parameters({cell: (20e-12, 20e-12) for cell in range(model.DRIVERS)})
    parameters.update({name: case()[name] for name in ("held", "output")})
    parameters = model.validate(parameters)
    codes = [18, 14, 14, 16, 16, 18, 19, 19, 19, 15, 17, 17, 18, 20, 20]
    data = [0, 255, 128, 127, 37, 200, 3, 99]
    _, output = model.dynamic_output(parameters, data, codes, steps=64)
    settled = output.reshape(len(data), 64)[:, -1]
    assert settled == pytest.approx(model.static_output(parameters, codes)[data], abs=1e-9)


def test_noise_density():
    """1 nA/rtHz of differential current gives 50 nV/rtHz across the loads,
    read as the mean one-sided density over the first Nyquist zone."""
    parameters = ideal_parameters()
    parameters["noise"]["current_density_a_rthz"] = 1e-9
    parameters = model.validate(parameters)
    _, output = model.dynamic_output(parameters, [128] * PERIODS, [16] * 15, seed=3, steps=STEPS)
    rate = STEPS / PERIOD
    density = 2 * np.abs(np.fft.rfft(output - output.mean())) ** 2 / (rate * output.size)
    assert np.sqrt(density[1:PERIODS // 2 + 1].mean()) == pytest.approx(50e-9, rel=0.05)


def test_noise_is_seeded():
    parameters = model.validate(case())
    data = model.sine_codes(64, 7)
    first = model.dynamic_output(parameters, data, [16] * 15, seed=1)[1]
    assert np.array_equal(first, model.dynamic_output(parameters, data, [16] * 15, seed=1)[1])
    assert not np.array_equal(first, model.dynamic_output(parameters, data, [16] * 15, seed=2)[1])


# ------------------------------------------------------------------------------
# Figures of the case
# ------------------------------------------------------------------------------

def test_figures_of_the_case():
    """A call takes about 0.3 s of CPU time."""
    values = model.figures(model.load(CASE), seed=1)
    plus, minus = values["codes"]["plus"], values["codes"]["minus"]
    assert all(high >= low for high, low in zip(plus, minus))
    assert values["inl_lsb"] < values["inl_untrimmed_lsb"]
    assert 50 < values["sfdr_dbc"] < 75
    assert values["tone_hz"] == pytest.approx(100.5859375e6)
    assert values == model.figures(case(), seed=1)


# ------------------------------------------------------------------------------
# Parameter errors
# ------------------------------------------------------------------------------

def remove(key):
    def change(parameters):
        *path, name = key.split(".")
        group = parameters
        for part in path:
            group = group[part]
        del group[name]
    return change


def assign(key, value):
    def change(parameters):
        *path, name = key.split(".")
        group = parameters
        for part in path:
            group = group[part]
        group[name] = value(group[name]) if callable(value) else value
    return change


@pytest.mark.parametrize("change, message", [
    (remove("held.binary_a"), "held.binary_a is missing"),
    (remove("corner"), "corner is missing"),
    (remove("noise"), "noise.current_density_a_rthz is missing"),
    (assign("trim.unary_bit_a", lambda value: [row[:4] for row in value]), r"trim.unary_bit_a has shape \(15, 4\)"),
    (assign("trim.binary_a", [1e-5, 2e-5, 4e-5]), "trim.binary_a has shape"),
    (assign("output.load_ohms", [50.0, -50.0]), "output.load_ohms must be positive"),
    (assign("trim.spare_a", 0.0), "trim.spare_a must be positive"),
    (assign("trim.sense_b_ohms", "2k"), "trim.sense_b_ohms is not a regular array"),
    (assign("output.cell_imag_s", [0.0, 1e-4, 2e-4]), r"output.cell_imag_s has shape \(3,\)"),
    (assign("timing.turn_off_on", lambda value: value[:1] + [[float("nan")] * len(value[1])] + value[2:]),
     "timing.turn_off_on must be finite"),
    (assign("timing.held_on_off", lambda value: [row[:-1] for row in value]), "timing.held_on_off has shape"),
    (assign("timing.time_s", lambda value: [point * 0.9 for point in value]), "timing.time_s must run from 0"),
    (assign("comparator_offset_v", float("inf")), "comparator_offset_v must be non-negative and finite"),
])
def test_parameter_error_names_the_key(change, message):
    parameters = case()
    change(parameters)
    with pytest.raises(ModelError, match=message):
        model.figures(parameters)


def test_missing_file(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.load(tmp_path / "absent.json")


def test_events_of_a_short_sequence():
    """Cell 0 of codes 0, 16, 16, 0, 0 (the record periodic): held off with a
    turn-on next, turn-on, held on with a turn-off next, turn-off, held off
    with a turn-on next (the record wraps to code 0 then 16)."""
    events = model.cell_events(model.cell_states([0, 16, 16, 0, 0]))[:, 0]
    assert events.tolist() == [model.HELD_OFF_NEXT, model.TURN_ON, model.HELD_ON_NEXT, model.TURN_OFF,
                               model.HELD_OFF]
    events = model.cell_events(model.cell_states([16, 16, 16, 0, 0, 0]))[:, 0]
    assert events.tolist() == [model.TURN_ON, model.HELD_ON, model.HELD_ON_NEXT, model.TURN_OFF,
                               model.HELD_OFF, model.HELD_OFF_NEXT]


# ------------------------------------------------------------------------------
# Trim study
# ------------------------------------------------------------------------------

def test_study_equal_cells_stay_at_code_16():
    parameters = model.study_array(0.0, 0.0, np.random.default_rng(1))
    codes = model.search(parameters)
    assert codes == [model.UNTRIMMED_CODE] * model.UNARY
    assert model.study_linearity(parameters, codes) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_study_gradient_bow():
    # cells 0 to 7 carry 0.32 LSB * (k / 14 - 0.5), which sums to -0.64 LSB at code 128
    parameters = model.study_array(0.0, 0.02, np.random.default_rng(1))
    inl, dnl = model.study_linearity(parameters, [model.UNTRIMMED_CODE] * model.UNARY)
    assert inl == pytest.approx(0.64, abs=1e-6)
    assert dnl == pytest.approx(0.16, abs=1e-6)
    inl, _ = model.study_linearity(parameters, model.search(parameters))
    assert inl < 0.1


def test_study_common_offset_moves_every_cell():
    # 2 mV at the sense nodes is 0.1 LSB, so the rounding edge sits 0.1625 LSB above the reference
    parameters = model.study_array(0.0, 0.0, np.random.default_rng(1))
    # every unary cell then weighs 16.125 LSB against 15 LSB of binary cells, so
    # code 15 lies 15 - 15 * (15 * 16.125 + 15) / 255 = -0.1095 LSB off the line
    codes = model.search(parameters, offset=2e-3)
    assert codes == [model.UNTRIMMED_CODE + 1] * model.UNARY
    assert model.study_linearity(parameters, codes)[0] == pytest.approx(0.1095, abs=1e-4)


def test_study_sense_mismatch_reads_cells_high():
    parameters = model.study_array(0.0, 0.0, np.random.default_rng(1), sense_mismatch=0.01)
    assert model.search(parameters) == [model.UNTRIMMED_CODE - 1] * model.UNARY


def test_study_trim_corrects_wide_cells():
    found = model.trim_study(0.03, seeds=10)
    assert np.all(found["inl_after"] < found["inl_before"])


def test_study_is_seeded():
    first, second = model.trim_study(0.01, seeds=3), model.trim_study(0.01, seeds=3)
    for name in first:
        assert np.array_equal(first[name], second[name])
