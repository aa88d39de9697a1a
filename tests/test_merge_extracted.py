# ==============================================================================
# test_merge_extracted.py  Finger merge of the extracted array
# ==============================================================================

import pytest

from layout import merge_extracted
from layout.merge_extracted import MergeError

SCHEMATIC = """
.subckt top out sel g vss
xcell0 out sel g vss cell fingers=2
xdummy vss vss vss vss sg13_lv_nmos w=1u l=1u
.ends top

.subckt cell out sel g vss fingers=1
xunit0 t g vss vss sg13_lv_nmos w=2u l=1u ng=2
xunit1 t g vss vss sg13_lv_nmos w={1u*fingers} l=1u ng=2
xsw    out sel t vss sg13_lv_nmos w=1u l=0.2u
.ends cell
"""

UNITS = [
    "X0 xcell0_t g vss vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=1u l=1u pre_layout=0",
    "X1 vss g xcell0_t vss sg13_lv_nmos ad=2p pd=5u as=1p ps=3u w=1u l=1u pre_layout=0",
    "X2 xcell0_t g vss vss sg13_lv_nmos ad=0.5p pd=2u as=0 ps=0 w=1u l=1u pre_layout=0",
    "X3 vss g xcell0_t vss sg13_lv_nmos ad=0 pd=0 as=0.5p ps=2u w=1u l=1u pre_layout=0",
]
SWITCH = "X4 out sel xcell0_t vss sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=1.5u w=1u l=0.2u pre_layout=0"
DUMMY = "X5 vss vss vss vss sg13_lv_nmos ad=9n pd=1m as=0 ps=0 w=1u l=1u pre_layout=0"
CAPACITOR = "Cw0 out vss 1.5e-15"


def extraction(*elements):
    return "\n".join(["* top, extracted by Magic", ".subckt top out sel g vss", *elements, ".ends top", ""])


def merged(*elements, schematic=SCHEMATIC):
    extracted = merge_extracted.read_extracted(extraction(*elements))
    devices = merge_extracted.schematic_devices([schematic], "top")
    return extracted, {name: (nets, values) for name, nets, _, values in merge_extracted.merge(extracted, devices)}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_schematic_is_flattened_with_magic_net_names():
    devices = merge_extracted.schematic_devices([SCHEMATIC], "top")
    named = {device.name: device for device in devices}
    assert set(named) == {"xcell0.xunit0", "xcell0.xunit1", "xcell0.xsw", "xdummy"}
    assert named["xcell0.xsw"].nets == ("out", "sel", "xcell0_t", "vss")
    assert named["xcell0.xunit1"].width == pytest.approx(2e-6)
    assert named["xcell0.xsw"].length == pytest.approx(0.2e-6)


def test_parallel_fingers_merge_into_first_unit():
    extracted, found = merged(*UNITS, SWITCH, DUMMY, CAPACITOR)
    assert set(found) == {"xcell0.xunit0", "xcell0.xsw"}
    nets, values = found["xcell0.xunit0"]
    assert nets == ("xcell0_t", "g", "vss", "vss")
    assert merge_extracted.number(values["w"]) == pytest.approx(4e-6)
    assert values["ng"] == "4"
    assert values["l"] == "1u"
    # drain is xcell0_t: 1p + 1p + 0.5p + 0.5p, source 2p + 2p
    assert merge_extracted.number(values["ad"]) == pytest.approx(3e-12)
    assert merge_extracted.number(values["as"]) == pytest.approx(4e-12)
    assert merge_extracted.number(values["pd"]) == pytest.approx(10e-6)
    assert merge_extracted.number(values["ps"]) == pytest.approx(10e-6)
    assert values["pre_layout"] == "0"


@pytest.mark.parametrize("order", [UNITS, UNITS[::-1]])
def test_drain_follows_schematic_in_either_finger_order(order):
    _, found = merged(*order, SWITCH)
    nets, values = found["xcell0.xunit0"]
    assert nets[0] == "xcell0_t" and nets[2] == "vss"
    assert merge_extracted.number(values["ad"]) == pytest.approx(3e-12)
    assert merge_extracted.number(values["as"]) == pytest.approx(4e-12)


def test_flipped_single_finger_is_turned_back():
    flipped = "X4 xcell0_t sel out vss sg13_lv_nmos ad=0.3p pd=1.5u as=0.2p ps=1u w=1u l=0.2u pre_layout=0"
    _, found = merged(*UNITS, flipped)
    nets, values = found["xcell0.xsw"]
    assert nets == ("out", "sel", "xcell0_t", "vss")
    assert merge_extracted.number(values["ad"]) == pytest.approx(0.2e-12)
    assert merge_extracted.number(values["as"]) == pytest.approx(0.3e-12)


def test_text_keeps_ports_capacitors_and_drops_dummies():
    extracted, _ = merged(*UNITS, SWITCH, DUMMY, CAPACITOR)
    devices = merge_extracted.schematic_devices([SCHEMATIC], "top")
    text = merge_extracted.merged_text(extracted, merge_extracted.merge(extracted, devices))
    lines = text.splitlines()
    assert ".subckt top out sel g vss" in lines
    assert CAPACITOR in lines
    assert "X5" not in text and "9n" not in text
    assert [line.split()[0] for line in lines if line.startswith("x")] == ["xcell0.xsw", "xcell0.xunit0"]
    assert lines[-1] == ".ends top"


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_group_with_no_schematic_device_fails():
    stray = "X6 out sel xcell0_t vss sg13_lv_nmos w=1u l=0.5u pre_layout=0"
    with pytest.raises(MergeError, match="match no schematic device"):
        merged(*UNITS, SWITCH, stray)


def test_group_matching_two_kinds_fails():
    schematic = SCHEMATIC.replace("xsw    out sel t vss sg13_lv_nmos w=1u l=0.2u",
                                  "xsw    out sel t vss sg13_lv_nmos w=1u l=0.2u\nxother out sel t vss sg13_lv_nmos w=1u l=0.2u")
    with pytest.raises(MergeError, match="different kinds"):
        merged(*UNITS, SWITCH, schematic=schematic)


def test_schematic_device_with_no_finger_fails():
    with pytest.raises(MergeError, match="no drawn finger: xcell0.xsw"):
        merged(*UNITS)


def test_width_that_disagrees_fails():
    with pytest.raises(MergeError, match="drawn against"):
        merged(*UNITS[:2], SWITCH)


@pytest.mark.parametrize("line", [
    "X6 out sel xcell0_t vss sg13_lv_nmos w=1u l=0.2u m=2",
    "X6 out sel xcell0_t vss sg13_lv_nmos w=1u l=0.2u nrd=1",
    "X6 out sel xcell0_t vss cap_cmim w=1u l=1u",
    "V1 out 0 1",
    "Cw1 out vss",
])
def test_garbled_extraction_fails(line):
    with pytest.raises(MergeError):
        merge_extracted.read_extracted(extraction(*UNITS, line))


def test_main_fails_and_writes_nothing(tmp_path):
    source, target, schematic = tmp_path / "top.spice", tmp_path / "merged.spice", tmp_path / "top.sp"
    source.write_text(extraction(*UNITS))
    schematic.write_text(SCHEMATIC)
    assert merge_extracted.main([str(source), str(target), "--schematic", str(schematic), "--top", "top"]) == 1
    assert not target.exists()
    assert merge_extracted.main([str(tmp_path / "missing.spice"), str(target), "--schematic", str(schematic)]) == 1
