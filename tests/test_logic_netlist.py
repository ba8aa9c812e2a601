import copy
import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "logic_netlist.py"

spec = importlib.util.spec_from_file_location("logic_netlist", SCRIPT)
logic_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_netlist)

TINY = """\
* tiny in sky130_fd_sc_hd cells, written by scripts/logic_netlist.py from logic_netlist_tiny.json
.subckt tiny vin gnd clk reset_n q_1 q_0
Xu0 q_0 gnd gnd vin vin n6 sky130_fd_sc_hd__inv_1
Xbit0 clk n6 reset_n gnd gnd vin vin q_0 sky130_fd_sc_hd__dfrtp_1
Xbit1 clk n7 reset_n gnd gnd vin vin q_1 sky130_fd_sc_hd__dfrtp_1
Xu3 gnd gnd vin vin n7 xu3_lo sky130_fd_sc_hd__conb_1
.ends tiny
"""


@pytest.fixture(scope="module")
def kit_spice():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    assert path.is_file(), path
    return path


@pytest.fixture(scope="module")
def kit_pins(kit_spice):
    return logic_netlist.read_kit_pins(kit_spice.read_text())


def tiny():
    return json.loads((CASES / "logic_netlist_tiny.json").read_text())


def write(design, kit_pins, top="tiny"):
    return logic_netlist.write_subckt(design, kit_pins, top, "logic_netlist_tiny.json")


def tiny_cell(design, name):
    return design["modules"]["tiny"]["cells"][name]


# KIT PIN ORDER
def test_kit_pin_order_of_a_flop(kit_pins):
    assert kit_pins["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_kit_pin_order_across_a_continuation_line(kit_pins):
    assert kit_pins["sky130_fd_sc_hd__sdfbbp_1"] == [
        "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]


def test_kit_pin_order_of_the_clock_gate(kit_pins):
    assert kit_pins["sky130_fd_sc_hd__dlclkp_1"] == ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]


def test_kit_without_subcircuits_fails():
    with pytest.raises(logic_netlist.NetlistError):
        logic_netlist.read_kit_pins("* no cells here\nM1 d g s b nfet\n")


# KNOWN ANSWER
def test_tiny_netlist(kit_pins):
    assert write(tiny(), kit_pins) == TINY


def test_command_writes_tiny_netlist(tmp_path, kit_spice):
    output = tmp_path / "tiny.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), "--top", "tiny", str(CASES / "logic_netlist_tiny.json"),
                             str(kit_spice), str(output)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == TINY


def test_swapped_flop_pins_change_the_netlist(kit_pins):
    design = tiny()
    connections = tiny_cell(design, "bit0")["connections"]
    connections["D"], connections["CLK"] = connections["CLK"], connections["D"]
    assert "Xbit0 n6 clk reset_n gnd gnd vin vin q_0 sky130_fd_sc_hd__dfrtp_1" in write(design, kit_pins)


def test_inner_net_takes_its_public_name(kit_pins):
    design = tiny()
    netnames = design["modules"]["tiny"]["netnames"]
    netnames["next_q"] = {"hide_name": 0, "bits": [6]}
    netnames["q_1"] = {"hide_name": 0, "bits": [7]}
    netlist = write(design, kit_pins)
    assert "Xbit0 clk next_q reset_n gnd gnd vin vin q_0 sky130_fd_sc_hd__dfrtp_1" in netlist
    assert "Xbit1 clk n7 reset_n gnd gnd vin vin q_1 sky130_fd_sc_hd__dfrtp_1" in netlist


# BROKEN INPUTS
def test_unknown_cell_fails(kit_pins):
    design = tiny()
    tiny_cell(design, "bit1")["type"] = "sky130_fd_sc_hd__dfrtp_3"
    with pytest.raises(logic_netlist.NetlistError, match="not a cell of the kit"):
        write(design, kit_pins)


def test_cell_of_another_library_fails(kit_pins):
    design = tiny()
    tiny_cell(design, "bit1")["type"] = "$_DFF_PN0_"
    with pytest.raises(logic_netlist.NetlistError):
        write(design, kit_pins)


def test_unconnected_input_fails(kit_pins):
    design = tiny()
    del tiny_cell(design, "bit0")["connections"]["RESET_B"]
    with pytest.raises(logic_netlist.NetlistError, match="unconnected"):
        write(design, kit_pins)


def test_pin_the_kit_cell_lacks_fails(kit_pins):
    design = tiny()
    tiny_cell(design, "bit0")["connections"]["SET_B"] = [3]
    with pytest.raises(logic_netlist.NetlistError, match="lacks"):
        write(design, kit_pins)


def test_constant_on_a_pin_fails(kit_pins):
    design = tiny()
    tiny_cell(design, "bit1")["connections"]["D"] = ["1"]
    with pytest.raises(logic_netlist.NetlistError, match="constant"):
        write(design, kit_pins)


def test_two_ports_on_one_net_fail(kit_pins):
    design = tiny()
    design["modules"]["tiny"]["ports"]["q"]["bits"] = [4, 4]
    with pytest.raises(logic_netlist.NetlistError, match="one net"):
        write(design, kit_pins)


def test_missing_top_fails(kit_pins):
    with pytest.raises(logic_netlist.NetlistError, match="no module"):
        write(tiny(), kit_pins, top="odila_ctrl")


@pytest.mark.parametrize("damage", ["no cells", "no direction", "not json modules"])
def test_garbled_netlist_fails(kit_pins, damage):
    design = tiny()
    module = design["modules"]["tiny"]
    if damage == "no cells":
        module["cells"] = {}
    elif damage == "no direction":
        del module["ports"]["clk"]["direction"]
    else:
        design = {"modules": [copy.deepcopy(module)]}
    with pytest.raises(logic_netlist.NetlistError):
        write(design, kit_pins)


def test_truncated_netlist_fails_the_command(tmp_path, kit_spice):
    netlist = tmp_path / "cut.json"
    netlist.write_text((CASES / "logic_netlist_tiny.json").read_text()[:900])
    output = tmp_path / "cut.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), "--top", "tiny", str(netlist), str(kit_spice), str(output)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not output.exists()
