# ==============================================================================
# measure.py  Figures of the Zantrel benches
# ==============================================================================
"""Measurements shared by the benches' post scripts and the model.

Every function raises MeasureError on input it cannot read, so a bench with a
missing or garbled record fails instead of printing a figure.
"""

import math
import re
from pathlib import Path

import numpy as np

CODES = 256
TRIM_BITS = 5


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_columns(path, columns):
    """Reads an ngspice wrdata file into a dict of arrays.

    wrdata writes the scale before every vector, so a file of n vectors has 2n
    numbers a line; the names are given in the order of the wrdata command.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"record {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numeric: {line[:60]!r}") from None
        if len(values) != 2 * len(columns):
            raise MeasureError(f"{path.name} line {number} has {len(values)} numbers, expected {2 * len(columns)}")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise MeasureError(f"record {path} holds {len(rows)} rows")
    table = np.array(rows)
    record = {"time": table[:, 0]}
    record.update({name: table[:, index + 1] for index, name in enumerate(columns)})
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"record {path} holds a value that is not finite")
    return record


def analysis_seconds(log_path):
    """Analysis time that ngspice printed for `rusage time` at the end of a deck."""
    path = Path(log_path)
    if not path.is_file():
        raise MeasureError(f"log {path} is missing")
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", path.read_text(errors="replace"))
    if not found:
        raise MeasureError(f"log {path.name} holds no analysis time")
    return float(found[-1])


def sample(time, values, instants):
    """Linear interpolation at the given instants, which must lie inside the record."""
    time = np.asarray(time, float)
    instants = np.asarray(instants, float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"sample instants {instants.min():.3g}..{instants.max():.3g} s lie outside the record")
    return np.interp(instants, time, values)


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, by linear interpolation."""
    time = np.asarray(time, float)
    values = np.asarray(values, float) - level
    if rising:
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    share = values[index] / (values[index] - values[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


# ------------------------------------------------------------------------------
# Static linearity
# ------------------------------------------------------------------------------

def endpoint_errors(codes, outputs):
    """Error of each settled output against the line through codes 0 and 255, in LSB.

    The LSB is the endpoint swing divided by 255, so a gain error cancels.
    """
    codes = np.asarray(codes, int)
    outputs = np.asarray(outputs, float)
    if codes.shape != outputs.shape or codes.size == 0:
        raise MeasureError("codes and outputs differ in length or are empty")
    if not np.all(np.isfinite(outputs)):
        raise MeasureError("an output is not finite")
    low = outputs[codes == 0]
    high = outputs[codes == CODES - 1]
    if low.size == 0 or high.size == 0:
        raise MeasureError("codes 0 and 255 must both be present for the endpoint line")
    zero, full = low.mean(), high.mean()
    lsb = (full - zero) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError(f"endpoint LSB {lsb:.3g} is not positive: output sign or order is wrong")
    return (outputs - zero - lsb * codes) / lsb, lsb


def inl_dnl(outputs):
    """INL and DNL of a full 256-code transfer curve, endpoint fit, in LSB."""
    outputs = np.asarray(outputs, float)
    if outputs.size != CODES:
        raise MeasureError(f"transfer curve has {outputs.size} codes, expected {CODES}")
    inl, _ = endpoint_errors(np.arange(CODES), outputs)
    dnl = np.diff(inl)
    return inl, dnl


def superpose(measured):
    """A 256-code transfer curve from the codes that fix each cell's weight.

    measured maps code to output and must hold 0, every unary level 16 m, the
    binary codes 1, 2, 4, 8 and 240 plus each of them. Unary levels add up as
    measured, and each binary weight is taken linearly between its value at
    unary level 0 and at level 15, which follows the output voltage.
    """
    needed = {0, 1, 2, 4, 8} | {16 * m for m in range(1, 16)} | {240 + b for b in (1, 2, 4, 8)}
    missing = sorted(needed - set(measured))
    if missing:
        raise MeasureError(f"superposition needs codes {missing}")
    zero = measured[0]
    unary = np.array([0.0] + [measured[16 * m] - zero for m in range(1, 16)])
    low = np.array([measured[1 << j] - zero for j in range(4)])
    high = np.array([measured[240 + (1 << j)] - measured[240] for j in range(4)])
    curve = np.empty(CODES)
    for code in range(CODES):
        level, bits = code >> 4, [(code >> j) & 1 for j in range(4)]
        weights = low + (high - low) * level / 15
        curve[code] = zero + unary[level] + np.dot(bits, weights)
    return curve


def worst(values):
    """Largest magnitude of a set of figures, whatever their sign and order."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite figure to take the worst of")
    return float(np.max(np.abs(values)))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_time(time, values, edge, final, tolerance):
    """Time from edge until values stay within tolerance of final.

    The record must run on past the last excursion; a record that ends outside
    the band has not settled and raises.
    """
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    after = time >= edge
    if not np.any(after):
        raise MeasureError("record ends before the switching edge")
    outside = np.abs(values - final) > tolerance
    if outside[-1]:
        raise MeasureError("record ends outside the settling band")
    index = np.nonzero(outside & after)[0]
    if index.size == 0:
        return 0.0
    last = index[-1]
    # interpolate the exit from the band between samples last and last + 1
    before, beyond = values[last] - final, values[last + 1] - final
    bound = math.copysign(tolerance, before)
    share = (before - bound) / (before - beyond) if before != beyond else 0.0
    return float(time[last] + share * (time[last + 1] - time[last]) - edge)


def gate_fall_times(time, gate, rail, edges, tolerance=0.02, swing=0.3):
    """Time from each switching edge until a falling switch gate stays within
    tolerance of the low rail.

    A gate falls in the cycle from edges[k] to edges[k + 1] when it starts more
    than swing above the rail and has dropped by half of swing at the next
    edge, so a slow gate is counted too. The band is searched until the edge
    at which the gate next rises, so a gate that never settles in its low
    interval gives the whole interval.
    """
    time = np.asarray(time, float)
    height = np.asarray(gate, float) - np.asarray(rail, float)
    edges = np.asarray(edges, float)
    if height.shape != time.shape:
        raise MeasureError("gate and rail records differ in length from time")
    if edges.size < 2:
        raise MeasureError("fewer than two switching edges")
    at_edges = np.interp(edges, time, height)
    times = []
    rises = np.nonzero(np.diff(at_edges) > swing / 2)[0]
    for k in range(edges.size - 1):
        if not (at_edges[k] > swing and at_edges[k + 1] < at_edges[k] - swing / 2):
            continue
        later = rises[rises > k]
        end = edges[later[0]] if later.size else edges[-1]
        inside = (time >= edges[k]) & (time <= end)
        outside = np.nonzero(inside & (height > tolerance))[0]
        times.append(time[outside[-1]] - edges[k] if outside.size else 0.0)
    return np.array(times)


def held_moves(time, output, starts, stops, period=None):
    """Largest excursion of output in each window from its value at the start.

    With a period, each window is compared with the same window one period
    earlier, so that what repeats every cycle (clock feedthrough) cancels and
    only what differs between the two cycles is left.
    """
    time = np.asarray(time, float)
    output = np.asarray(output, float)
    moves = []
    for start, stop in zip(starts, stops):
        first = start - (period or 0.0)
        if not (time[0] <= first and start < stop <= time[-1]):
            raise MeasureError(f"window {first:.4g}..{stop:.4g} s lies outside the record")
        inside = time[(time > start) & (time < stop)]
        points = np.concatenate(([start], inside, [stop]))
        excursion = np.interp(points, time, output) - np.interp(start, time, output)
        if period:
            earlier = points - period
            excursion -= np.interp(earlier, time, output) - np.interp(first, time, output)
        moves.append(np.max(np.abs(excursion)))
    if not moves:
        raise MeasureError("no held window")
    return np.array(moves)


def quiet_level(time, values, start, stop, width):
    """Mean of values over the window of the given width, inside start..stop,
    whose peak-to-peak is least.

    Windows start every tenth of a width. The level of a held code is read
    there rather than at a fixed instant, which can fall inside a disturbance.
    """
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if width <= 0 or stop - start < width:
        raise MeasureError("the quiet window does not fit between start and stop")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"quiet window {start:.3g}..{stop:.3g} s lies outside the record")
    best = None
    for left in np.arange(start, stop - width + width * 1e-6, width / 10):
        inside = (time >= left) & (time <= left + width)
        if np.count_nonzero(inside) < 3:
            raise MeasureError("too few points in a quiet window")
        spread = np.ptp(values[inside])
        if best is None or spread < best[0]:
            best = (spread, float(np.mean(values[inside])))
    return best[1]

# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def cycle_averages(time, values, period, start, stop):
    """Mean of values over each whole period from start to stop (trapezoidal)."""
    count = int(round((stop - start) / period))
    if count < 2:
        raise MeasureError("fewer than two pattern periods in the window")
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    sample(time, values, [start, start + count * period])
    means = []
    for index in range(count):
        left, right = start + index * period, start + (index + 1) * period
        inside = (time > left) & (time < right)
        grid = np.concatenate(([left], time[inside], [right]))
        level = np.concatenate((sample(time, values, [left]), values[inside], sample(time, values, [right])))
        means.append(np.trapezoid(level, grid) / period)
    return np.array(means)


def ripple_peak(time, values, period, start, stop, lsb):
    """Peak excursion of the cycle-averaged output from its mean, in LSB."""
    if not lsb > 0:
        raise MeasureError(f"LSB {lsb!r} must be positive")
    means = cycle_averages(time, values, period, start, stop)
    return float(np.max(np.abs(means - means.mean())) / lsb)


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

def binary_search(below_reference, bits=TRIM_BITS):
    """Successive approximation, MSB first.

    below_reference(code) is the decision at a trial code: True while the cell
    is still below the reference, so the trial bit is kept.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if below_reference(trial):
            code = trial
    return code


def ideal_search(main_current, reference, step, half_step, offset=0.0):
    """The search against reference plus half_step, with an input offset in amperes.

    A positive offset makes the cell look larger than it is.
    """
    return binary_search(lambda code: main_current + code * step + offset < reference + half_step)


def residue_lsb(cell_current, reference, lsb):
    """Cell current at its found code against the reference, in LSB."""
    if not lsb > 0:
        raise MeasureError(f"LSB {lsb!r} must be positive")
    return (cell_current - reference) / lsb


# ------------------------------------------------------------------------------
# Tester trim from cell currents
# ------------------------------------------------------------------------------

def chain_weights(chain, levels, bits=TRIM_BITS):
    """Level at code 0 and the weight of each trim bit, from a descending chain.

    chain starts at the code with every bit set, clears exactly one bit a step
    and ends at 0; levels holds the cell's level at each code of it.
    """
    chain = [int(code) for code in chain]
    levels = np.asarray(levels, float)
    if len(chain) != bits + 1 or levels.shape != (bits + 1,):
        raise MeasureError(f"a chain of {bits} bits needs {bits + 1} codes and levels, got {len(chain)} and {levels.size}")
    if chain[0] != (1 << bits) - 1 or chain[-1] != 0:
        raise MeasureError(f"chain {chain} must run from {(1 << bits) - 1} to 0")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a chain level is not finite")
    weights = np.zeros(bits)
    for (before, after), (high, low) in zip(zip(chain, chain[1:]), zip(levels, levels[1:])):
        cleared = before ^ after
        if after & ~before or cleared & (cleared - 1):
            raise MeasureError(f"chain step {before} to {after} does not clear exactly one bit")
        weights[cleared.bit_length() - 1] = high - low
    return float(levels[-1]), weights


def code_levels(base, weights):
    """Level of every trim code from its level at code 0 and its bit weights."""
    codes = np.arange(1 << len(weights))
    bits = (codes[:, None] >> np.arange(len(weights))) & 1
    return base + bits @ np.asarray(weights, float)


def tester_code(levels, threshold):
    """The search on computed levels: a trial bit is kept while the level is below threshold."""
    levels = np.asarray(levels, float)
    if levels.size != 1 << TRIM_BITS or not np.all(np.isfinite(levels)) or not math.isfinite(threshold):
        raise MeasureError(f"tester search needs {1 << TRIM_BITS} finite levels and a finite threshold")
    return binary_search(lambda code: levels[code] < threshold)


def residual_offset(inputs, outputs):
    """Input-referred offset left after auto-zero at the last of two or more comparisons.

    inputs are the sense differences and outputs the preamp outputs at each
    comparison. The last two inputs must differ, which gives the gain.
    Returns (offset, gain); a positive offset makes the cell read smaller.
    """
    inputs = np.asarray(inputs, float)
    outputs = np.asarray(outputs, float)
    if inputs.size < 2 or inputs.shape != outputs.shape:
        raise MeasureError("residual offset needs two or more comparisons with an output each")
    step = inputs[-1] - inputs[-2]
    if abs(step) < 1e-5:
        raise MeasureError(f"the last two comparisons differ by {step * 1e3:.4f} mV at the sense nodes, "
                           "too little to take the preamp gain from")
    gain = (outputs[-1] - outputs[-2]) / step
    if not gain > 0:
        raise MeasureError(f"preamp gain {gain:.3g} from the last two comparisons is not positive")
    return float(outputs[-1] / gain - inputs[-1]), float(gain)
