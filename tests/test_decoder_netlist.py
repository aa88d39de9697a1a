# ==============================================================================
# test_decoder_netlist.py  Checks of the decoder netlist converter
# ==============================================================================

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("decoder_netlist", ROOT / "scripts" / "decoder_netlist.py")
decoder_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decoder_netlist)

KIT = """
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
"""


def design(extra_cells=None, alias=False):
    """A decoder whose u0 is the inverse of d0 and whose other outputs float."""
    ports = {"clk": [2], "rst_n": [3], "d": list(range(10, 18)), "u": list(range(20, 35)),
             "ub": list(range(40, 55)), "b": list(range(60, 64)), "bb": list(range(70, 74))}
    if alias:
        ports["ub"][0] = ports["u"][0]
    cells = {"inverter": {"type": "sg13g2_inv_1", "connections": {"A": [10], "Y": [20]}},
             "flop": {"type": "sg13g2_dfrbpq_1",
                      "connections": {"CLK": [2], "D": [11], "RESET_B": [3], "Q": [99]}}}
    cells.update(extra_cells or {})
    return {"modules": {"decoder": {
        "ports": {name: {"direction": "inout", "bits": bits} for name, bits in ports.items()},
        "cells": cells}}}


def test_pins_follow_kit_order():
    body, devices = decoder_netlist.convert(design(), decoder_netlist.kit_cells(KIT))
    lines = body.splitlines()
    assert lines[0].split()[1:] == ["decoder"] + decoder_netlist.PORTS
    assert "x1 u0 d0 dvdd dvss sg13g2_inv_1" in lines
    assert "x0 n99 clk d1 rst_n dvdd dvss sg13g2_dfrbpq_1" in lines
    assert devices == 3


def test_port_order_of_contract():
    ports = decoder_netlist.PORTS
    assert ports[:3] == ["clk", "rst_n", "d0"]
    assert ports.index("u0") == 10 and ports.index("ub0") == 25
    assert ports.index("b0") == 40 and ports.index("bb3") == 47
    assert ports[-2:] == ["dvdd", "dvss"] and len(ports) == 50


def test_unknown_cell_fails():
    bad = {"odd": {"type": "sg13g2_xyz_1", "connections": {"A": [10], "Y": [21]}}}
    with pytest.raises(decoder_netlist.NetlistError, match="not in the kit"):
        decoder_netlist.convert(design(bad), decoder_netlist.kit_cells(KIT))


def test_shared_port_net_fails():
    with pytest.raises(decoder_netlist.NetlistError, match="shares a net"):
        decoder_netlist.convert(design(alias=True), decoder_netlist.kit_cells(KIT))


def test_open_input_fails():
    bad = {"open": {"type": "sg13g2_inv_1", "connections": {"Y": [21]}}}
    with pytest.raises(decoder_netlist.NetlistError, match="pin A of sg13g2_inv_1 is not connected"):
        decoder_netlist.convert(design(bad), decoder_netlist.kit_cells(KIT))


def test_open_output_gets_own_net():
    spare = {"spare": {"type": "sg13g2_inv_1", "connections": {"A": [10]}}}
    body, _ = decoder_netlist.convert(design(spare), decoder_netlist.kit_cells(KIT))
    assert "x2 open2_y d0 dvdd dvss sg13g2_inv_1" in body.splitlines()


def test_garbled_input_fails(tmp_path):
    source = tmp_path / "decoder.json"
    source.write_text('{"modules": {"decoder": ')
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    assert decoder_netlist.main([str(source), str(tmp_path / "out.sp"), "--kit-spice", str(kit)]) == 1
    assert not (tmp_path / "out.sp").exists()


def test_missing_module_fails(tmp_path):
    source = tmp_path / "decoder.json"
    source.write_text(json.dumps({"modules": {}}))
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    assert decoder_netlist.main([str(source), str(tmp_path / "out.sp"), "--kit-spice", str(kit)]) == 1


def sequencer_design():
    """A sequencer whose ports carry their own nets and whose scan_out is cmp inverted."""
    widths = {"cal_clk": 1, "rst_n": 1, "cal_start": 1, "cal_one": 1, "cal_cell": 4, "trim_pins": 75,
              "cmp": 1, "cal_busy": 1, "scan_out": 1, "park": 19, "spare_cal": 1, "half": 1,
              "pre_en": 1, "az": 1, "cmp_clk": 1, "trim": 75}
    ports, net = {}, 2
    for name, width in widths.items():
        ports[name] = {"direction": "inout", "bits": list(range(net, net + width))}
        net += width
    cells = {"inverter": {"type": "sg13g2_inv_1",
                          "connections": {"A": ports["cmp"]["bits"], "Y": ports["scan_out"]["bits"]}}}
    return {"modules": {"sequencer": {"ports": ports, "cells": cells}}}


def test_sequencer_port_order():
    ports = decoder_netlist.SEQUENCER_PORTS
    assert ports[2:11] == ["cal_clk", "rst_n", "cal_start", "cal_one", "cal_cell0", "cal_cell1",
                           "cal_cell2", "cal_cell3", "trim_pins0"]
    assert ports.index("cmp") == 85 and ports.index("park0") == 88
    assert ports[:2] == ["dvdd", "dvss"] and ports.index("trim0") == 112 and ports[-1] == "trim74"
    assert len(ports) == 187


def test_sequencer_converts():
    body, devices = decoder_netlist.convert(sequencer_design(), decoder_netlist.kit_cells(KIT), "sequencer")
    lines = body.splitlines()
    assert lines[0].split()[1:] == ["sequencer"] + decoder_netlist.SEQUENCER_PORTS
    assert "x0 scan_out cmp dvdd dvss sg13g2_inv_1" in lines
    assert devices == 2


def test_extra_port_fails():
    design = sequencer_design()
    design["modules"]["sequencer"]["ports"]["spare"] = {"direction": "output", "bits": [900]}
    with pytest.raises(decoder_netlist.NetlistError, match="not in the subcircuit"):
        decoder_netlist.convert(design, decoder_netlist.kit_cells(KIT), "sequencer")
