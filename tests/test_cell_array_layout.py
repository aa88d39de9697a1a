# ==============================================================================
# test_cell_array_layout.py  Unit placement and the array bench's arithmetic
# ==============================================================================

import numpy as np
import pytest

from benches import array_linearity
from layout import cell_array

PER_UM = 0.01 / 1000


def linear_x(x, y):
    return PER_UM * x


def owners_at(place):
    places = {("unary", k): [place] * 14 for k in range(15)}
    places |= {("binary", j): [place] * (1 << j) for j in range(4)}
    return places


# ------------------------------------------------------------------------------
# Systematic error
# ------------------------------------------------------------------------------

def test_one_offset_cell_known_answer():
    places = owners_at((0.0, 0.0))
    places["unary", 7] = [(100.0, 0.0)] * 14
    shift = 14 * PER_UM * 100.0
    expected = shift * 127 / (255 + shift)
    assert cell_array.systematic_inl(places, linear_x) == pytest.approx(expected, rel=1e-6)


def test_offset_of_either_sign():
    shift = 14 * PER_UM * 50.0
    for sign in (1, -1):
        places = owners_at((0.0, 0.0))
        places["unary", 3] = [(sign * 50.0, 0.0)] * 14
        expected = shift * (255 - 4 * 16) / (255 + sign * shift)
        assert cell_array.systematic_inl(places, linear_x) == pytest.approx(expected, rel=1e-6)


def test_mirrored_pairs_cancel_a_linear_gradient():
    places = owners_at((0.0, 0.0))
    for k in range(15):
        places["unary", k] = [(sign * (10.0 + k), sign * 3.0 * k) for sign in (1, -1)] * 7
    for name, gradient in cell_array.gradients()[:3]:
        assert cell_array.systematic_inl(places, gradient) < 1e-12, name


def test_missing_units_fail():
    places = owners_at((0.0, 0.0))
    places["unary", 4] = places["unary", 4][:13]
    with pytest.raises(ValueError, match="13 unit sites"):
        cell_array.systematic_inl(places, linear_x)
    del places["binary", 2]
    with pytest.raises(ValueError):
        cell_array.systematic_inl(places, linear_x)


def test_drawn_assignment():
    places = cell_array.unit_places()
    for k in range(15):
        assert len(places["unary", k]) == 14
        assert np.allclose(np.mean(places["unary", k], axis=0), 0.0, atol=1e-9)
    assert [len(places["binary", j]) for j in range(4)] == [1, 2, 4, 8]
    assert len(places["spare",]) == len(places["half",]) == 1
    centroid = cell_array.systematic_inl(places, linear_x)
    one_sided = cell_array.systematic_inl(cell_array.one_sided_places(), linear_x)
    assert centroid < 0.05 * one_sided


def test_trim_sites_cover_every_finger():
    sites = cell_array.trim_sites()
    fingers = {}
    for cell, part in sites.values():
        rows = cell_array.site_rows(("trim", cell), part)
        for count, _, _, gate in rows:
            fingers[gate] = fingers.get(gate, 0) + count
    assert fingers == {f"gate{k}_{bit}": 1 << bit for k in range(15) for bit in range(5)}


# ------------------------------------------------------------------------------
# Array bench
# ------------------------------------------------------------------------------

def test_transfer_known_codes():
    unary = np.full(15, 16.0)
    unary[2] = 17.0
    binary = np.array([1.0, 2.0, 4.0, 8.0])
    curve = array_linearity.transfer(unary, binary)
    assert curve[0] == 0.0
    assert curve[0x35] == 16 + 16 + 17 + 1 + 4
    assert curve[255] == 15 * 16 + 1 + 15
    assert curve[0x2F] < curve[0x30]


def test_trim_bits_follow_the_pin_order():
    codes = [0] * 15
    codes[2] = 5
    codes[14] = 16
    assert array_linearity.trim_bits(codes) == {"trim10", "trim12", "trim74"}


# ------------------------------------------------------------------------------
# Track order
# ------------------------------------------------------------------------------

def test_guarded_tracks_have_vssa_on_both_sides():
    nets = ["vssa", "tail3", "vbn", "tail4", "outp", "gate3_0", "sense_a"]
    order = cell_array.track_order(nets)
    assert order == ["vssa", "vbn", "vssa", "outp", "vssa", "sense_a", "vssa", "tail3", "tail4", "gate3_0"]
    for index, net in enumerate(order):
        if cell_array.is_guarded(net):
            assert order[index - 1] == order[index + 1] == "vssa"


def test_unguarded_lane_has_one_vssa_track():
    assert cell_array.track_order(["tail1", "vssa", "tail2"]) == ["vssa", "tail1", "tail2"]


def test_sense_tracks_come_in_pairs():
    unary, _ = cell_array.unary_slice(2)
    binary, _ = cell_array.binary_slice(1)
    for devices in (unary, binary):
        nets = cell_array.slice_nets(devices)
        assert "sense_a" in nets and "sense_b" in nets
    assert "sense_a" not in cell_array.slice_nets(binary[:2])


def test_switch_gates_are_shielded_from_each_other():
    order = cell_array.track_order(["vssa", "cs3", "swp3", "swn3", "cal3"])
    assert order == ["vssa", "swp3", "vssa", "swn3", "vssa", "cs3", "cal3"]
