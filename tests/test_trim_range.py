# ==============================================================================
# test_trim_range.py  Offsets planted in the array copy of trim_range
# ==============================================================================

import pytest

from benches import trim_range
from zantrel.measure import MeasureError

ARRAY = """* array
.subckt cell_array outp outn vbn vbc vdda vssa
xunary0.xcas xunary0_cs vbc xunary0_tail vssa sg13_lv_nmos w=48u l=0.5u
xunary14.xcas xunary14_cs vbc xunary14_tail vssa sg13_lv_nmos w=48u l=0.5u
.ends cell_array
.subckt bias iref vbn vbc vdda vssa
.ends bias
"""


def test_offsets_go_inside_the_array():
    text = trim_range.planted(ARRAY)
    body = text[text.index(".subckt cell_array"):text.index(".ends cell_array")]
    assert "ioffset0 xunary0_tail vssa dc 1.5e-05" in body
    assert "ioffset14 vdda xunary14_tail dc 1.5e-05" in body
    assert "ioffset7" not in text
    assert text.endswith(".subckt bias iref vbn vbc vdda vssa\n.ends bias\n")


def test_expected_codes_are_twelve_steps_either_way():
    assert trim_range.expected_codes() == {0: 4, 7: 16, 14: 28}


def test_schematic_array_is_refused():
    with pytest.raises(MeasureError, match="xunary14_tail"):
        trim_range.planted(ARRAY.replace("xunary14_tail", "tail"))


def test_missing_array_is_refused():
    with pytest.raises(MeasureError, match="no cell_array"):
        trim_range.planted(ARRAY.replace(".ends cell_array", ".ends"))
