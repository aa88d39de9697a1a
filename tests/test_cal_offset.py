# ==============================================================================
# test_cal_offset.py  Known answers for the comparator threshold reader
# ==============================================================================

import numpy as np
import pytest

from benches.blocks import cal_offset
from zantrel.measure import MeasureError

VDD = 1.2
SPAN = 2e-3


def record(rising_threshold, falling_threshold):
    """Staircase and decisions of the bench, with given flip points up and down."""
    period, count = cal_offset.PERIOD, cal_offset.DECISIONS
    time = np.arange(0, 2 * count * period + 1e-9, 0.1e-9)
    step = np.minimum(time // period, 2 * count - 1)
    levels = -SPAN + 2 * SPAN * np.arange(count) / (count - 1)
    ramp = np.concatenate((levels, levels[::-1]))[step.astype(int)]
    decision = np.zeros_like(time)
    for k in range(2 * count):
        start = k * period
        seen = np.interp(start + cal_offset.READ_AT, time, ramp)
        threshold = rising_threshold if k < count else falling_threshold
        decision[(time >= start + 25e-9) & (time < start + period)] = VDD * (seen > threshold)
        if k > 0:
            previous = decision[np.searchsorted(time, start - 1e-9)]
            decision[(time >= start) & (time < start + 25e-9)] = previous
    return time, decision, ramp


def test_threshold_of_a_known_offset():
    rising, falling = cal_offset.thresholds(*record(0.5e-3, 0.5e-3), VDD)
    assert rising == pytest.approx(0.5e-3, abs=0.08e-3)
    assert falling == pytest.approx(0.5e-3, abs=0.08e-3)


def test_hysteresis_in_both_orders():
    rising, falling = cal_offset.thresholds(*record(0.9e-3, 0.3e-3), VDD)
    assert rising - falling == pytest.approx(0.6e-3, abs=0.16e-3)
    rising, falling = cal_offset.thresholds(*record(-0.3e-3, -0.9e-3), VDD)
    assert (rising + falling) / 2 == pytest.approx(-0.6e-3, abs=0.08e-3)


def test_offset_beyond_the_ramp_fails():
    with pytest.raises(MeasureError, match="flips"):
        cal_offset.thresholds(*record(3e-3, 3e-3), VDD)


def test_chattering_decision_fails():
    time, decision, ramp = record(0.5e-3, 0.5e-3)
    decision[(time > 3e-7) & (time < 3.2e-7)] = VDD
    with pytest.raises(MeasureError, match="flips"):
        cal_offset.thresholds(time, decision, ramp, VDD)
