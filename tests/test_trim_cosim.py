# ==============================================================================
# test_trim_cosim.py  Known answers for the trim search figures
# ==============================================================================

import numpy as np
import pytest

from benches import trim_cosim
from zantrel import tester
from zantrel.measure import MeasureError

DVDD = 1.2
VDDA = 1.2
CYCLES = {"PARK_CYCLES": 4, "AZ_CYCLES": 2, "WAIT_CYCLES": 1}
REFERENCE = {"b0": 10e-6, "b1": 20e-6, "b2": 40e-6, "b3": 80e-6, "spare": 10e-6}
HALF_STEP = 0.625e-6
GAIN = 8.0
SENSE_OHMS = 2e3


# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

def compare_windows(search):
    """Start and end of the five compare phases of a search."""
    rise = lambda n: trim_cosim.FIRST_RISE + n * trim_cosim.PERIOD  # noqa: E731
    first = round((search["start"] - trim_cosim.FIRST_RISE) / trim_cosim.PERIOD)
    decision = CYCLES["AZ_CYCLES"] + CYCLES["WAIT_CYCLES"] + 1
    lead = CYCLES["PARK_CYCLES"] + CYCLES["AZ_CYCLES"] + CYCLES["WAIT_CYCLES"]
    return [(rise(first + lead + k * decision), rise(first + lead + k * decision + 1)) for k in range(5)]


def record(codes, residues, az_offsets=(0.0, 0.0, 0.0), drop_pulse=False, wrong_trim=False):
    """Three searches that end on codes with the given residues, in LSB.

    The cell moves 1.25 uA per code step and sits residue above the reference
    at its code, in trim mode and against 16/15 of the binary cells in data
    mode. Residues below half a step keep the decisions on the codes.
    """
    searches, stop = trim_cosim.schedule(CYCLES)
    time = np.arange(0.0, stop + 1e-9, 0.02e-9)
    rec = {name: np.zeros_like(time) for name, _ in trim_cosim.columns()}
    rec["time"] = time
    rec["vdda"][:] = VDDA
    for name, value in REFERENCE.items():
        rec[f"cal_{name}"][:] = value
        if name != "spare":
            rec[f"cas_{name}"][:] = value
    rec["halfon_spare"][:] = HALF_STEP
    for index in range(4):
        rec[f"swp_b{index}"][:] = 1e-9
        rec[f"swn_b{index}"][:] = -1e-9

    reference = sum(REFERENCE.values())
    for search, code, residue, offset in zip(searches, codes, residues, az_offsets):
        cell = search["cell"]
        windows = compare_windows(search)
        if drop_pulse:
            windows = windows[:-1]
        rec[f"park{cell}"][(time >= search["start"]) & (time < search["end"] + 1e-9)] = DVDD
        rec[f"cas_u{cell}"][:] = 160e-6 + residue * 1e-5
        rec[f"swp_u{cell}"][:] = 2e-9

        trial, kept = 0, 0
        for bit, (begin, end) in zip(reversed(range(5)), windows):
            trial = kept | (1 << bit)
            keep = (code >> bit) & 1
            kept |= keep << bit
            cell_current = reference + HALF_STEP + (trial - code - 0.5) * 1.25e-6 + residue * 1e-5
            active = (time >= begin - 12e-9) & (time < end + 0.5e-9)
            rec[f"cal_u{cell}"][active] = cell_current
            sense = -(cell_current - reference - HALF_STEP) * SENSE_OHMS
            rec["sense_a"][active] = 0.9 + sense
            rec["sense_b"][active] = 0.9
            rec["pre_p"][active] = GAIN * (sense + offset)
            rec["cmp_clk"][(time >= begin + 0.1e-9) & (time < end + 0.1e-9)] = DVDD
            rec["cmp_q"][(time >= begin + 0.5e-9) & (time < end + 0.5e-9)] = VDDA * keep

        after = time >= search["end"]
        applied = code ^ 1 if wrong_trim else code
        for bit in range(5):
            rec[f"trim{5 * cell + bit}"][after] = DVDD * ((applied >> bit) & 1)
    return rec, searches


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_codes_and_residues():
    rec, searches = record((21, 9, 30), (0.05, -0.03, 0.01))
    values, results = trim_cosim.figures(rec, searches, DVDD)
    assert [values[f"cell{cell}_code"] for cell in (0, 7, 14)] == [21, 9, 30]
    assert values["cell0_residue_lsb"] == pytest.approx(0.05, abs=1e-9)
    assert values["cell7_residue_lsb"] == pytest.approx(-0.03, abs=1e-9)
    assert values["cell7_residue_data_lsb"] == pytest.approx(-0.03, abs=1e-9)
    assert values["residue_lsb"] == pytest.approx(0.05, abs=1e-9)
    assert values["settle_drift_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["decisions_against_sign"] == 0
    assert values["codes_matching_tester"] == 3
    assert values["cells_searched"] == 3


def test_edge_codes():
    rec, searches = record((1, 31, 16), (0.02, -0.04, 0.0))
    values, _ = trim_cosim.figures(rec, searches, DVDD)
    assert [values[f"cell{cell}_code"] for cell in (0, 7, 14)] == [1, 31, 16]
    assert values["cell7_residue_lsb"] == pytest.approx(-0.04, abs=1e-9)


def test_code_zero_is_read_in_data_mode():
    # the search never tries code 0, so a cell far too strong is read after it
    rec, searches = record((0, 1, 31), (0.05, 0.0, 0.0))
    values, _ = trim_cosim.figures(rec, searches, DVDD)
    assert values["cell0_code"] == 0
    assert values["cell0_residue_lsb"] == pytest.approx(values["cell0_residue_data_lsb"])
    assert values["cell0_residue_lsb"] == pytest.approx(0.05, abs=1e-6)


def test_comparison_figures():
    rec, searches = record((16, 16, 16), (0.0, 0.0, 0.0), az_offsets=(0.4e-3, -0.9e-3, 0.1e-3))
    values, _ = trim_cosim.figures(rec, searches, DVDD)
    assert values["az_residual_mv"] == pytest.approx(0.9, abs=1e-6)
    assert values["parked_current_lsb"] == pytest.approx(10e-9 / 1e-5, rel=1e-6)
    assert values["preamp_common_mode_max_v"] == pytest.approx(0.9 + 0.5 * 0.625e-6 * 2e3, abs=1e-9)
    assert values["preamp_common_mode_min_v"] < 0.9


def test_worst_residue_in_both_orders():
    for residues in ((0.06, -0.01, 0.02), (0.02, -0.01, -0.06), (-0.01, 0.06, 0.02)):
        rec, searches = record((16, 17, 15), residues)
        values, _ = trim_cosim.figures(rec, searches, DVDD)
        assert values["residue_lsb"] == pytest.approx(0.06, abs=1e-9)


def test_worst_az_residual_in_both_orders():
    for offsets in ((1.5e-3, -0.2e-3, 0.0), (0.0, -0.2e-3, -1.5e-3)):
        rec, searches = record((16, 16, 16), (0.0, 0.0, 0.0), az_offsets=offsets)
        values, _ = trim_cosim.figures(rec, searches, DVDD)
        assert values["az_residual_mv"] == pytest.approx(1.5, abs=1e-6)


def test_tester_parts_from_a_cell_beyond_half_a_step():
    # cell 7 sits 1.5 trim steps above code 9, so the tester keeps fewer bits
    rec, searches = record((21, 9, 30), (0.0, 0.1875, 0.0))
    values, _ = trim_cosim.figures(rec, searches, DVDD)
    assert values["codes_matching_tester"] == 2
    assert values["decisions_against_tester_beyond_offset"] == 1


def test_tester_margin_known_answer():
    # 2 kohm each side, cell 1 uA below the reference, 0.3 mV of residual
    cell = np.array([160e-6, 161e-6])
    reference = np.array([161e-6, 161e-6])
    margins = tester.search_margins(cell * 2e3, reference * 2e3, cell, reference, 0.3e-3)
    assert margins == pytest.approx([2.3e-3, 0.3e-3], abs=1e-9)


def test_search_length():
    assert trim_cosim.search_cycles(CYCLES) == 24
    assert trim_cosim.search_cycles({"PARK_CYCLES": 4, "AZ_CYCLES": 3, "WAIT_CYCLES": 2}) == 34


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

def test_missing_compare_pulse():
    rec, searches = record((21, 9, 30), (0.0, 0.0, 0.0), drop_pulse=True)
    with pytest.raises(MeasureError, match="4 compare pulses"):
        trim_cosim.figures(rec, searches, DVDD)


def test_trim_disagrees_with_decisions():
    rec, searches = record((21, 9, 30), (0.0, 0.0, 0.0), wrong_trim=True)
    with pytest.raises(MeasureError, match="decisions give code 21"):
        trim_cosim.figures(rec, searches, DVDD)


def test_missing_column():
    rec, searches = record((21, 9, 30), (0.0, 0.0, 0.0))
    del rec["cal_spare"]
    with pytest.raises(MeasureError, match="lacks cal_spare"):
        trim_cosim.figures(rec, searches, DVDD)


def test_phase_cycles(tmp_path):
    path = tmp_path / "sequencer.vvp"
    path.write_text('P_1 .param/l "AZ_CYCLES" 0 3 12, +C4<011>;\n'
                    'P_2 .param/l "PARK_CYCLES" 0 3 11, +C4<0100>;\n'
                    'P_3 .param/l "WAIT_CYCLES" 0 3 13, +C4<010>;\n')
    assert trim_cosim.phase_cycles(path) == {"PARK_CYCLES": 4, "AZ_CYCLES": 3, "WAIT_CYCLES": 2}
    path.write_text('P_1 .param/l "AZ_CYCLES" 0 3 12, +C4<011>;\n')
    with pytest.raises(MeasureError, match="PARK_CYCLES"):
        trim_cosim.phase_cycles(path)
    with pytest.raises(MeasureError, match="missing"):
        trim_cosim.phase_cycles(tmp_path / "absent.vvp")


def test_searched_cells():
    assert trim_cosim.searched_cells(None) == (0, 7, 14)
    assert trim_cosim.searched_cells("all") == tuple(range(15))
    assert trim_cosim.searched_cells("9, 3") == (3, 9)
    for text in ("15", "-1", "seven"):
        with pytest.raises(MeasureError, match="TRIM_COSIM_CELLS"):
            trim_cosim.searched_cells(text)


def test_schedule_of_every_cell():
    searches, stop = trim_cosim.schedule(CYCLES, tuple(range(15)))
    assert [search["cell"] for search in searches] == list(range(15))
    assert all(later["start"] > earlier["reset"] for earlier, later in zip(searches, searches[1:]))
    period = trim_cosim.PERIOD
    assert all(later["start"] - period / 2 - (earlier["reset"] + period) > 0.99 * period
               for earlier, later in zip(searches, searches[1:]))
    assert stop > searches[-1]["read"]
    assert len(trim_cosim.columns(tuple(range(15)))) == 7 + 15 * 10 + 4 * 4 + 2
