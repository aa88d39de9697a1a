# ==============================================================================
# test_decoder_routed.py  Routed decoder netlist against its sources
# ==============================================================================

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROUTED = ROOT / "flow" / "decoder" / "routed.sp"
spec = importlib.util.spec_from_file_location("decoder_netlist", ROOT / "scripts" / "decoder_netlist.py")
decoder_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decoder_netlist)


def routed_text():
    return ROUTED.read_text()


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_not_stale():
    found = re.search(r"^\* inputs sha256 ([0-9a-f]{64})$", routed_text(), re.MULTILINE)
    assert found, "flow/decoder/routed.sp gives no digest of its inputs"
    assert found.group(1) == decoder_netlist.inputs_digest(ROOT), \
        "flow/decoder/routed.sp is stale, run make decoder-routed"


def test_ports_of_contract():
    header = [line for line in routed_text().splitlines() if line.startswith(".subckt")]
    assert header == [".subckt decoder " + " ".join(decoder_netlist.PORTS)]


def test_clock_tree_drives_every_flop():
    cells = instances(routed_text())
    flops = [words for words in cells if words[-1].startswith("sg13g2_dfrbp")]
    assert len(flops) == 29
    # sg13g2_dfrbp_1 is Q Q_N CLK D RESET_B VDD VSS
    clocks = {words[3] for words in flops}
    assert "clk" not in clocks
    drivers = {words[1]: words for words in cells if words[-1].startswith("sg13g2_buf")}
    for net in clocks:
        assert net in drivers, f"flop clock {net} has no buffer"
        root = drivers[net][2]
        assert root == "clk" or drivers[root][2] == "clk"


def test_wire_capacitance_on_clock():
    text = routed_text()
    caps = [line.split() for line in text.splitlines() if line.startswith("cwire")]
    assert len(caps) > 50
    assert all(words[2] == "dvss" and 0 < float(words[3]) < 1e-12 for words in caps)
    flops = [words for words in instances(text) if words[-1].startswith("sg13g2_dfrbp")]
    leaves = {words[3] for words in flops}
    capped = {words[1] for words in caps}
    assert leaves <= capped


def test_spef_units_and_names():
    text = "\n".join(["*C_UNIT 1 PF", "*NAME_MAP", "*1 u\\[3\\]", "*2 _00_",
                      "*D_NET *1 0.0012", "*D_NET *2 0.0005"])
    caps = decoder_netlist.spef_caps(text)
    assert set(caps) == {"u[3]", "_00_"}
    assert abs(caps["u[3]"] - 1.2e-15) < 1e-21
