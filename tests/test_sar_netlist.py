# ============================================================================
# test_sar_netlist.py      kit-cell netlist writer of the SAR logic
# ============================================================================
import copy
import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "synth"))

import spice_netlist  # noqa: E402

PORTS = [("CLK", "clk", 0, None), ("RST_N", "rst_n", 0, None),
         ("CMP", "cmp", 0, "in"), ("Q", "q", 0, "out"), ("MARK", "mark", 0, None)]


@pytest.fixture
def design():
    return json.loads((CASES / "sar_netlist_small.json").read_text())


@pytest.fixture
def cells():
    return spice_netlist.read_cell_pins((CASES / "sar_netlist_cells.spice").read_text())


def write(design, cells):
    return spice_netlist.write_netlist(design, cells, "tiny", "tiny_hd", PORTS, ["* test"])


# ----------------------------------------------------------------------------
# Known netlist
# ----------------------------------------------------------------------------
def test_pins_follow_kit_order(design, cells):
    lines = write(design, cells).splitlines()
    assert cells["sky130_fd_sc_hd__dfrtp_1"][-1] == "Q"
    assert "x1 CLK cmp_buf RST_N VSS VSS VDD VDD core_q sky130_fd_sc_hd__dfrtp_1" in lines
    assert "x3 CLK n_armed RST_N VSS VSS VDD VDD MARK sky130_fd_sc_hd__dfrtp_1" in lines


def test_buffers_and_ties(design, cells):
    lines = write(design, cells).splitlines()
    assert lines[1] == ".subckt tiny_hd CLK RST_N CMP Q MARK VDD VSS"
    assert "xin_cmp CMP VSS VSS VDD VDD cmp_buf sky130_fd_sc_hd__buf_1" in lines
    assert "xo_q core_q VSS VSS VDD VDD Q sky130_fd_sc_hd__buf_2" in lines
    assert "x2 VSS VSS VDD VDD n_armed nc2_lo sky130_fd_sc_hd__conb_1" in lines
    assert lines[-1] == ".ends tiny_hd"


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------
def test_constant_and_unknown_cell_fail(design, cells):
    tied = copy.deepcopy(design)
    tied["modules"]["tiny"]["cells"]["$abc$flop"]["connections"]["D"] = ["1"]
    with pytest.raises(spice_netlist.NetlistError, match="constant"):
        write(tied, cells)
    foreign = copy.deepcopy(design)
    foreign["modules"]["tiny"]["cells"]["$abc$flop"]["type"] = "nokit_dff"
    with pytest.raises(spice_netlist.NetlistError, match="nokit_dff"):
        write(foreign, cells)


def test_dangling_tie_and_open_input_fail(design, cells):
    dangling = copy.deepcopy(design)
    del dangling["modules"]["tiny"]["cells"]["$abc$mark"]
    with pytest.raises(spice_netlist.NetlistError, match="drives nothing"):
        spice_netlist.write_netlist(dangling, cells, "tiny", "tiny_hd", PORTS[:4], [])
    shared = copy.deepcopy(design)
    shared["modules"]["tiny"]["ports"]["mark"]["bits"] = [3]
    with pytest.raises(spice_netlist.NetlistError, match="share one net"):
        write(shared, cells)
    open_pin = copy.deepcopy(design)
    del open_pin["modules"]["tiny"]["cells"]["$abc$flop"]["connections"]["RESET_B"]
    with pytest.raises(spice_netlist.NetlistError, match="RESET_B"):
        write(open_pin, cells)


def test_missing_module_and_garbled_files(tmp_path, design, cells, capsys):
    with pytest.raises(spice_netlist.NetlistError, match="tiny"):
        spice_netlist.write_netlist({"modules": {}}, cells, "tiny", "tiny_hd", PORTS, [])
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.read_cell_pins("* no cells here\n")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"sar_logic": ')
    assert spice_netlist.main([str(garbled), str(CASES / "sar_netlist_cells.spice")]) == 1
    assert "spice_netlist:" in capsys.readouterr().err
    assert spice_netlist.main([str(tmp_path / "missing.json"),
                               str(CASES / "sar_netlist_cells.spice")]) == 1


# ----------------------------------------------------------------------------
# Committed netlist
# ----------------------------------------------------------------------------
def subckt_ports(path, name):
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"{path.name} has no subcircuit {name}")


def test_committed_netlist_matches_cosim_ports():
    hd = subckt_ports(ROOT / "netlist" / "sar_logic_hd.spice", "sar_logic_hd")
    cosim = subckt_ports(ROOT / "netlist" / "sar_logic_cosim.spice", "sar_logic_cosim")
    assert hd == cosim
    assert len(hd) == 40


def test_committed_netlist_pin_counts():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / \
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        pytest.fail(f"kit cell library {library} is missing")
    cells = spice_netlist.read_cell_pins(library.read_text())
    text = (ROOT / "netlist" / "sar_logic_hd.spice").read_text()
    assert text.startswith("* Generated by synth/synth.sh")
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert len(instances) > 100
    for words in instances:
        assert words[-1] in cells
        order = cells[words[-1]]
        assert len(words) - 2 == len(order), words[0]
        for pin, rail in (("VPWR", "VDD"), ("VPB", "VDD"), ("VGND", "VSS"), ("VNB", "VSS")):
            assert words[1 + order.index(pin)] == rail, words[0]
