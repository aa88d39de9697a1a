# ==============================================================================
# model.py  Behavioural model of the Zantrel DAC
# ==============================================================================
"""Trim search, static transfer and output waveform of the DAC from the cell
currents, switching waveforms, output admittance and noise of block runs at
one corner.

Every function raises ModelError (a MeasureError) on a parameter or record it
cannot use, so a bench fails instead of printing a figure. load, validate and
figures take the parameter set as read from JSON, and the other functions
take it as validate returns it.
"""

import json
import math
from pathlib import Path

import numpy as np

from zantrel import measure
from zantrel.measure import CODES, TRIM_BITS, MeasureError

UNARY              = 15
BINARY             = 4
DRIVERS            = UNARY + BINARY
UNARY_WEIGHT       = 16
UNTRIMMED_CODE     = 16
STEPS_PER_PERIOD   = 128
RECORD_PERIODS     = 1024
TONE_CYCLES        = 103
LEAKAGE_DBC        = -40.0
EDGE_TOLERANCE     = 1e-3

# event of a cell in one period, the index into its waveforms
# A held cell whose next code differs has that code at its master all period,
# so what crosses to the output then is its own event.
TURN_ON, TURN_OFF, HELD_ON, HELD_OFF, HELD_ON_NEXT, HELD_OFF_NEXT = range(6)
EVENTS = ("turn_on", "turn_off", "held_on", "held_off", "held_on_next", "held_off_next")
WAVEFORMS = [f"{event}_{side}" for event in EVENTS for side in ("on", "off")]


class ModelError(MeasureError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Shapes name their free lengths by letter: F frequencies of the admittance
# table, M points of the timing grid.

POSITIVE, NON_NEGATIVE, FINITE = "positive", "non-negative", "finite"

SCHEMA = [
    ("lsb_a",                        (),                  POSITIVE),
    ("trim.unary_base_a",            (UNARY,),            POSITIVE),
    ("trim.unary_bit_a",             (UNARY, TRIM_BITS),  POSITIVE),
    ("trim.binary_a",                (BINARY,),           POSITIVE),
    ("trim.spare_a",                 (),                  POSITIVE),
    ("trim.half_step_a",             (),                  POSITIVE),
    ("trim.sense_a_ohms",            (),                  POSITIVE),
    ("trim.sense_b_ohms",            (),                  POSITIVE),
    ("held.unary_base_a",            (UNARY,),            POSITIVE),
    ("held.unary_bit_a",             (UNARY, TRIM_BITS),  POSITIVE),
    ("held.binary_a",                (BINARY,),           POSITIVE),
    ("comparator_offset_v",          (),                  NON_NEGATIVE),
    ("output.load_ohms",             (2,),                POSITIVE),
    ("output.load_farads",           (2,),                POSITIVE),
    ("output.cell_frequency_hz",     ("F",),              POSITIVE),
    ("output.cell_real_s",           ("F",),              FINITE),
    ("output.cell_imag_s",           ("F",),              FINITE),
    ("output.cell_off_farads",       (),                  NON_NEGATIVE),
    ("timing.period_s",              (),                  POSITIVE),
    ("timing.time_s",                ("M",),              NON_NEGATIVE),
    *[(f"timing.{name}",             (DRIVERS, "M"),      FINITE) for name in WAVEFORMS],
    ("noise.current_density_a_rthz", (),                  NON_NEGATIVE),
]


def lookup(parameters, key):
    value = parameters
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise ModelError(f"parameter {key} is missing")
        value = value[part]
    return value


def checked_array(key, value, shape, rule, lengths):
    """One parameter as a float array of the schema's shape and sign."""
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {key} is not a regular array of numbers") from None
    wanted = []
    for index, size in enumerate(shape):
        if isinstance(size, str) and index < array.ndim:
            size = lengths.setdefault(size, array.shape[index])
        wanted.append(size)
    wanted = tuple(wanted)
    if array.shape != wanted:
        raise ModelError(f"parameter {key} has shape {array.shape}, expected {wanted}")
    if 0 in array.shape:
        raise ModelError(f"parameter {key} is empty")
    bad = ~np.isfinite(array)
    if rule == POSITIVE:
        bad |= ~(array > 0)
    elif rule == NON_NEGATIVE:
        bad |= ~(array >= 0)
    if np.any(bad):
        where = tuple(int(index) for index in np.argwhere(bad)[0])
        raise ModelError(f"parameter {key} must be {rule} and finite, has {array[where]!r} at {list(where)}")
    return float(array) if array.ndim == 0 else array


def validate(parameters):
    """The parameter set as nested dicts of float arrays, checked key by key."""
    if not isinstance(parameters, dict):
        raise ModelError("parameters must be one JSON object")
    corner = lookup(parameters, "corner")
    if not isinstance(corner, str) or not corner:
        raise ModelError("parameter corner must be a non-empty string")

    result, lengths = {"corner": corner}, {}
    for key, shape, rule in SCHEMA:
        group, _, name = key.rpartition(".")
        array = checked_array(key, lookup(parameters, key), shape, rule, lengths)
        (result.setdefault(group, {}) if group else result)[name] = array

    # timing grid over one period
    timing = result["timing"]
    period, time = timing["period_s"], timing["time_s"]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ModelError("parameter timing.time_s must hold two or more strictly increasing times")
    if time[0] > EDGE_TOLERANCE * period or abs(time[-1] - period) > EDGE_TOLERANCE * period:
        raise ModelError(f"parameter timing.time_s must run from 0 to timing.period_s ({period:.4g} s), "
                         f"runs from {time[0]:.4g} to {time[-1]:.4g} s")

    # admittance table
    output = result["output"]
    if np.any(np.diff(output["cell_frequency_hz"]) <= 0):
        raise ModelError("parameter output.cell_frequency_hz must be strictly increasing")
    if output["cell_real_s"][0] < 0:
        raise ModelError(f"parameter output.cell_real_s is negative at the lowest frequency "
                         f"({output['cell_real_s'][0]:.3g} S)")
    if cell_admittance(result)[1] < 0:
        raise ModelError("parameter output.cell_imag_s gives a negative cell capacitance")
    return result


def load(path):
    """The validated parameter set of a JSON file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} is missing")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"parameter file {path.name} is not JSON: {error}") from None
    return validate(parameters)


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

def search(parameters, offset=0.0):
    """Trim code of every unary cell at the trim conditions.

    A trial bit is kept while Ra I_k(c) < Rb (binary + spare + half step)
    + offset. offset is the comparator's threshold in volts at the sense
    nodes, and a positive one makes the cell read smaller, so its code rises.
    """
    trim = parameters["trim"]
    reference = trim["binary_a"].sum() + trim["spare_a"] + trim["half_step_a"]
    threshold = trim["sense_b_ohms"] * reference + offset
    codes = []
    for base, bits in zip(trim["unary_base_a"], trim["unary_bit_a"]):
        levels = measure.code_levels(base, bits)
        codes.append(measure.binary_search(lambda code: trim["sense_a_ohms"] * levels[code] < threshold))
    return codes


def trim_residues(parameters, codes):
    """Current of each cell at its code less the sixteen reference units, in LSB."""
    trim = parameters["trim"]
    reference = trim["binary_a"].sum() + trim["spare_a"]
    found = [measure.code_levels(base, bits)[code]
             for base, bits, code in zip(trim["unary_base_a"], trim["unary_bit_a"], checked_codes(codes))]
    return (np.array(found) - reference) / parameters["lsb_a"]


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def checked_codes(codes):
    codes = np.asarray(codes)
    if codes.shape != (UNARY,) or np.any((codes < 0) | (codes >= 1 << TRIM_BITS)) or np.any(codes % 1):
        raise ModelError(f"trim codes must be {UNARY} integers from 0 to {(1 << TRIM_BITS) - 1}")
    return codes.astype(int)


def held_currents(parameters, codes):
    """DC current of each cell at the corner, unary cells at their trim codes,
    then the binary cells."""
    held = parameters["held"]
    unary = [measure.code_levels(base, bits)[code]
             for base, bits, code in zip(held["unary_base_a"], held["unary_bit_a"], checked_codes(codes))]
    return np.concatenate((unary, held["binary_a"]))


def cell_states(codes):
    """Which cells a code steers to outp: thermometer cells 0 to 14, then binary."""
    codes = np.asarray(codes, int)
    if np.any((codes < 0) | (codes >= CODES)):
        raise ModelError(f"a data code lies outside 0..{CODES - 1}")
    unary = (codes[..., None] >> 4) > np.arange(UNARY)
    binary = (codes[..., None] >> np.arange(BINARY)) & 1
    return np.concatenate((unary, binary.astype(bool)), axis=-1)


def cell_scales():
    """Admittance of each cell in units of one unary cell."""
    return np.concatenate((np.ones(UNARY), (1 << np.arange(BINARY)) / UNARY_WEIGHT))


def cell_admittance(parameters):
    """Conductance and capacitance of one unary cell at the output it is steered to.

    G is the real part at the lowest frequency of the table and C the mean of
    imag / (2 pi f) over the table.
    """
    output = parameters["output"]
    conductance = output["cell_real_s"][0]
    capacitance = np.mean(output["cell_imag_s"] / (2 * np.pi * output["cell_frequency_hz"]))
    return float(conductance), float(capacitance)


def static_output(parameters, codes):
    """Settled v(outn) - v(outp) of every data code, with the trim codes held.

    Each load drop is the current into the node over the load conductance plus
    that of every cell steered to it.
    """
    currents = held_currents(parameters, codes)
    states = cell_states(np.arange(CODES))
    loads = 1 / parameters["output"]["load_ohms"]
    conductance, _ = cell_admittance(parameters)
    scales = cell_scales()

    drop_p = (states @ currents) / (loads[0] + conductance * (states @ scales))
    drop_n = (~states @ currents) / (loads[1] + conductance * (~states @ scales))
    return drop_p - drop_n


def linearity(parameters, codes):
    """INL and DNL of the static transfer, endpoint fit, in LSB."""
    return measure.inl_dnl(static_output(parameters, codes))


# ------------------------------------------------------------------------------
# Output waveform
# ------------------------------------------------------------------------------

def resampled_waveforms(parameters, steps):
    """Waveforms on steps uniform points of one period, arrays of
    [cell, event, point] for the on side and the off side."""
    timing = parameters["timing"]
    grid = np.arange(steps) * timing["period_s"] / steps
    sides = []
    for side in ("on", "off"):
        table = np.empty((DRIVERS, len(EVENTS), steps))
        for index, event in enumerate(EVENTS):
            for cell in range(DRIVERS):
                table[cell, index] = np.interp(grid, timing["time_s"], timing[f"{event}_{side}"][cell])
        sides.append(table)
    return sides


def cell_events(states):
    """Event of every cell in every period, the record taken as periodic."""
    before = np.roll(states, 1, axis=0)
    after = np.roll(states, -1, axis=0)
    return np.select([~before & states, before & ~states, states & ~after, states, after],
                     [TURN_ON, TURN_OFF, HELD_ON_NEXT, HELD_ON, HELD_OFF_NEXT], HELD_OFF)


def ramp_share(x):
    """(1 - exp(-x) (1 + x)) / x, with its series where it cancels."""
    x = np.asarray(x, float)
    small = x < 1e-4
    safe = np.where(small, 1.0, x)
    exact = (-np.expm1(-safe) - safe * np.exp(-safe)) / safe
    return np.where(small, x / 2 - x * x / 3, exact)


def node_drop(current, conductance, capacitance, step):
    """Drop across one load, C dU/dt = i - G U, in periodic steady state.

    current is [period, point] with the current linear between points, and G
    and C hold over each period, so every step is integrated exactly.
    """
    periods, steps = current.shape
    following = np.roll(current.ravel(), -1).reshape(periods, steps)
    x = step * conductance / capacitance
    decay = np.exp(-x)
    forcing = (following * -np.expm1(-x)[:, None]
               - (following - current) * ramp_share(x)[:, None]) / conductance[:, None]

    # zero-state response within each period
    response = np.zeros((periods, steps + 1))
    for point in range(steps):
        response[:, point + 1] = decay * response[:, point] + forcing[:, point]

    # drop at the start of each period, the record repeating
    across = np.exp(-steps * x)
    level = 0.0
    for period in range(periods):
        level = across[period] * level + response[period, steps]
    level /= -np.expm1(-steps * x.sum())
    starts = np.empty(periods)
    for period in range(periods):
        starts[period] = level
        level = across[period] * level + response[period, steps]

    return response[:, :steps] + starts[:, None] * decay[:, None] ** np.arange(steps)


def dynamic_output(parameters, data, codes, seed=1, steps=STEPS_PER_PERIOD):
    """v(outn) - v(outp) over a periodic sequence of data codes, one per period.

    Each period starts at the switching clock edge. Returns the time and the
    output on steps points a period. The noise is an estimate: a seeded
    Gaussian current of the .noise density, white up to half the step rate,
    added half to outp and half, inverted, to outn.
    """
    timing, output = parameters["timing"], parameters["output"]
    states = cell_states(data)
    if states.ndim != 2 or states.shape[0] < 2:
        raise ModelError("the data sequence must hold two or more codes")
    periods = states.shape[0]
    step = timing["period_s"] / steps

    # cell currents
    currents = held_currents(parameters, codes)
    events = cell_events(states)
    on_side, off_side = resampled_waveforms(parameters, steps)
    into_p = np.zeros((periods, steps))
    into_n = np.zeros((periods, steps))
    for cell in range(DRIVERS):
        into_p += currents[cell] * on_side[cell, events[:, cell]]
        into_n += currents[cell] * off_side[cell, events[:, cell]]

    # noise
    density = parameters["noise"]["current_density_a_rthz"]
    noise = np.random.default_rng(seed).standard_normal((periods, steps)) * density / math.sqrt(2 * step)
    into_p += noise / 2
    into_n -= noise / 2

    # admittance of the cells on each side
    cell_g, cell_c = cell_admittance(parameters)
    scales = cell_scales()
    steered_p, steered_n = states @ scales, ~states @ scales
    load_g = 1 / output["load_ohms"]
    load_c, off_c = output["load_farads"], output["cell_off_farads"]
    drop_p = node_drop(into_p, load_g[0] + cell_g * steered_p,
                       load_c[0] + cell_c * steered_p + off_c * steered_n, step)
    drop_n = node_drop(into_n, load_g[1] + cell_g * steered_n,
                       load_c[1] + cell_c * steered_n + off_c * steered_p, step)
    return np.arange(periods * steps) * step, (drop_p - drop_n).ravel()


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def tone_cycles(frequency, periods, rate):
    """Cycles of a tone in a record of periods samples, refused unless coherent."""
    cycles = frequency * periods / rate
    whole = round(cycles)
    if abs(cycles - whole) > 1e-6:
        raise ModelError(f"{frequency / 1e6:.6g} MHz is {cycles:.4f} cycles in {periods} samples at "
                         f"{rate / 1e9:.4g} GS/s, so it is not on a bin")
    check_coherent(periods, whole)
    return whole


def check_coherent(periods, cycles):
    if not (0 < cycles < periods / 2) or math.gcd(int(cycles), int(periods)) != 1:
        raise ModelError(f"{cycles} cycles in {periods} samples must lie below half the record "
                         "and share no factor with it")


def sine_codes(periods, cycles):
    """A full-scale sine of cycles whole cycles, rounded to codes."""
    check_coherent(periods, cycles)
    phase = 2 * np.pi * cycles * np.arange(periods) / periods
    return np.clip(np.round((CODES - 1) / 2 * (1 + np.sin(phase))), 0, CODES - 1).astype(int)


def sfdr(output, periods, cycles):
    """SFDR in dBc of a record of periods sample periods and the bin of the
    largest spur, over bins 1 to periods / 2.

    The tone must sit on bin cycles. Leakage into the bins beside it above
    LEAKAGE_DBC means that it does not, and is refused.
    """
    output = np.asarray(output, float)
    check_coherent(periods, cycles)
    if output.ndim != 1 or output.size % periods or not np.all(np.isfinite(output)):
        raise ModelError(f"a record of {output.size} points is not {periods} whole periods of finite values")
    magnitude = np.abs(np.fft.rfft(output))[:periods // 2 + 1]
    tone = magnitude[cycles]
    beside = max(magnitude[cycles - 1] if cycles > 1 else 0.0, magnitude[cycles + 1])
    if not tone > 0:
        raise ModelError(f"the record holds nothing on bin {cycles}")
    if not beside < tone * 10 ** (LEAKAGE_DBC / 20):
        leakage = 20 * np.log10(beside / tone)
        raise ModelError(f"the tone is not on bin {cycles}: the bins beside it hold {leakage:.1f} dBc")

    spurs = magnitude.copy()
    spurs[[0, cycles]] = 0.0
    spur = int(np.argmax(spurs))
    return float(20 * np.log10(tone / spurs[spur])), spur


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(parameters, seed=1):
    """Trim codes, INL, DNL and SFDR of one parameter set.

    The search is run with the comparator threshold at 0, +offset and
    -offset, and each figure is the worse of + and -. The tone is a
    full-scale sine of TONE_CYCLES cycles in RECORD_PERIODS periods.
    """
    parameters = validate(parameters)
    offset = parameters["comparator_offset_v"]
    period = parameters["timing"]["period_s"]
    data = sine_codes(RECORD_PERIODS, TONE_CYCLES)

    variants = {}
    for name, threshold in (("centre", 0.0), ("plus", offset), ("minus", -offset)):
        codes = search(parameters, threshold)
        inl, dnl = linearity(parameters, codes)
        _, record = dynamic_output(parameters, data, codes, seed)
        dbc, spur = sfdr(record, RECORD_PERIODS, TONE_CYCLES)
        variants[name] = {"codes": codes, "inl_lsb": measure.worst(inl), "dnl_lsb": measure.worst(dnl),
                          "sfdr_dbc": dbc, "spur_hz": spur / (RECORD_PERIODS * period),
                          "residue_lsb": measure.worst(trim_residues(parameters, codes))}
    inl, dnl = linearity(parameters, [UNTRIMMED_CODE] * UNARY)

    bounds = [variants["plus"], variants["minus"]]
    worst_sfdr = min(bounds, key=lambda variant: variant["sfdr_dbc"])
    return {
        "corner": parameters["corner"],
        "codes": {name: variant["codes"] for name, variant in variants.items()},
        "inl_lsb": max(variant["inl_lsb"] for variant in bounds),
        "dnl_lsb": max(variant["dnl_lsb"] for variant in bounds),
        "sfdr_dbc": worst_sfdr["sfdr_dbc"],
        "spur_hz": worst_sfdr["spur_hz"],
        "tone_hz": TONE_CYCLES / (RECORD_PERIODS * period),
        "inl_untrimmed_lsb": measure.worst(inl),
        "dnl_untrimmed_lsb": measure.worst(dnl),
        "variants": variants,
    }


# ------------------------------------------------------------------------------
# Trim study
# ------------------------------------------------------------------------------
# A nominal array at typical: a unary cell is 14 LSB at trim code 0 and its
# five trim bits weigh 1.25 uA times 2^b, so code 16 makes it 16 LSB. The
# search runs through search() with its sense pair and comparator threshold.

STUDY_LSB_A        = 10e-6
STUDY_TRIM_UNIT_A  = 1.25e-6
STUDY_BASE_A       = 14 * STUDY_LSB_A
STUDY_SENSE_OHMS   = 2000.0
STUDY_SEEDS        = 50


def study_array(sigma, gradient, rng, sense_mismatch=0.0):
    """Trim parameters of one drawn array, without output conductance.

    Every unit source of one LSB spreads by 4 sigma, so a unary cell of
    sixteen units spreads by sigma and so does the reference (binary cells
    and spare, sixteen units). The unary cells stand in a row in code order
    with a linear gradient of gradient from the first to the last, and the
    reference sits at its middle. The trim bits are exact. sense_mismatch is
    Ra / Rb - 1.
    """
    place = np.linspace(-0.5, 0.5, UNARY)
    error = sigma * rng.standard_normal(UNARY) + gradient * place
    weights = 2.0 ** np.arange(BINARY)
    unit_sigma = 4 * sigma
    binary = STUDY_LSB_A * weights * (1 + unit_sigma * rng.standard_normal(BINARY) / np.sqrt(weights))
    spare = STUDY_LSB_A * (1 + unit_sigma * rng.standard_normal())
    cells = {
        "unary_base_a": STUDY_BASE_A + UNARY_WEIGHT * STUDY_LSB_A * error,
        "unary_bit_a": np.tile(STUDY_TRIM_UNIT_A * 2.0 ** np.arange(TRIM_BITS), (UNARY, 1)),
        "binary_a": binary,
    }
    return {
        "lsb_a": STUDY_LSB_A,
        "trim": {**cells, "spare_a": spare, "half_step_a": STUDY_TRIM_UNIT_A / 2,
                 "sense_a_ohms": STUDY_SENSE_OHMS * (1 + sense_mismatch), "sense_b_ohms": STUDY_SENSE_OHMS},
    }


def study_linearity(parameters, codes):
    """INL and DNL of the sum of the steered cell currents, endpoint fit, in LSB."""
    trim = parameters["trim"]
    unary = [measure.code_levels(base, bits)[code]
             for base, bits, code in zip(trim["unary_base_a"], trim["unary_bit_a"], checked_codes(codes))]
    outputs = cell_states(np.arange(CODES)) @ np.concatenate((unary, trim["binary_a"]))
    inl, dnl = measure.inl_dnl(outputs)
    return measure.worst(inl), measure.worst(dnl)


def trim_study(sigma, gradient=0.0, seeds=STUDY_SEEDS, sense_mismatch=0.0, offset_v=0.0):
    """INL and DNL before and after the search over seeded arrays.

    Returns arrays of one value a seed, seeds 1 to seeds: inl_before,
    inl_after, dnl_before, dnl_after. offset_v is the comparator threshold
    at the sense nodes, as in search().
    """
    found = {name: [] for name in ("inl_before", "inl_after", "dnl_before", "dnl_after")}
    for seed in range(1, seeds + 1):
        parameters = study_array(sigma, gradient, np.random.default_rng(seed), sense_mismatch)
        for when, codes in (("before", [UNTRIMMED_CODE] * UNARY), ("after", search(parameters, offset_v))):
            inl, dnl = study_linearity(parameters, codes)
            found[f"inl_{when}"].append(inl)
            found[f"dnl_{when}"].append(dnl)
    return {name: np.array(values) for name, values in found.items()}
