#------------------------------------------------------------------------------
# test_verilog_to_spice.py  tests of the netlist converter
#------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "verilog_to_spice.py"
LIBRARY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
SMALL_PORTS = ["clk", "rst_n", "in1", "in0", "out", "out_n"]

sys.path.insert(0, str(ROOT / "scripts"))
import verilog_to_spice as converter  # noqa: E402


def run(case, ports, tmp_path, extra=()):
    output = tmp_path / "out.sp"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / case), "--library", str(LIBRARY),
         *extra, "--ports", *ports, "-o", str(output)],
        capture_output=True, text=True)
    return result, output


#------------------------------------------------------------------------------
# Kit library
#------------------------------------------------------------------------------

def test_kit_pin_order():
    # Read off the kit's .subckt lines
    cells = converter.read_library(LIBRARY)
    assert cells["sg13g2_dfrbp_1"]["pins"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_nand2b_1"]["pins"] == ["Y", "A_N", "B", "VDD", "VSS"]
    assert cells["sg13g2_inv_1"]["transistors"] == 2


#------------------------------------------------------------------------------
# Known netlist
#------------------------------------------------------------------------------

def test_small_netlist(tmp_path):
    result, output = run("netlist_small.v", SMALL_PORTS, tmp_path)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()

    assert ".subckt small clk rst_n in1 in0 out out_n vdd vss" in lines
    assert "X_1_ _0_ in1 in0 vdd vss sg13g2_nand2b_1" in lines
    assert "Xstage_one held _0_ vdd in0 vdd vss sg13g2_a21oi_1" in lines
    assert "Xflop out flop_q_n_open clk held rst_n vdd vss sg13g2_dfrbp_1" in lines
    assert "X_2_ out_n held vdd vss sg13g2_inv_1" in lines
    assert lines[-1] == ".ends small"
    assert sum(line.startswith("X") for line in lines) == 4

    assert "cells = 4" in result.stdout.splitlines()
    assert "flops = 1" in result.stdout.splitlines()


def test_port_order_follows_command_line(tmp_path):
    ports = list(reversed(SMALL_PORTS))
    result, output = run("netlist_small.v", ports, tmp_path)
    assert result.returncode == 0, result.stderr
    assert ".subckt small out_n out in0 in1 rst_n clk vdd vss" in output.read_text()


#------------------------------------------------------------------------------
# Faulty input
#------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("netlist_garbled.v", "line 8: expected ','"),
    ("netlist_unknown_cell.v", "unknown cell sg13g2_nand9_1"),
    ("netlist_open_input.v", "input B of _0_"),
    ("netlist_unknown_pin.v", "has no pin Z"),
    ("netlist_shorted_ports.v", "shorted"),
])
def test_bad_netlist_fails(case, message, tmp_path):
    ports = {"netlist_unknown_cell.v": ["a", "b", "y"],
             "netlist_shorted_ports.v": ["a", "y", "y_copy"]}.get(case, ["a", "y"])
    result, output = run(case, ports, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_port_fails(tmp_path):
    result, output = run("netlist_small.v", SMALL_PORTS + ["enable"], tmp_path)
    assert result.returncode != 0
    assert "ports not in the netlist: enable" in result.stderr
    assert not output.exists()


def test_unlisted_port_fails(tmp_path):
    result, _ = run("netlist_small.v", SMALL_PORTS[:-1], tmp_path)
    assert result.returncode != 0
    assert "out_n" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result, _ = run("netlist_absent.v", SMALL_PORTS, tmp_path)
    assert result.returncode != 0


#------------------------------------------------------------------------------
# Wire capacitance from SPEF
#------------------------------------------------------------------------------

# A small SPEF for the converter, typed here in the router's format
SPEF_SMALL = """*SPEF "ieee 1481-1999"
*DESIGN "small"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 in[1]
*2 in[0]
*3 _0_
*4 gate\\.mid
*5 out
*6 out_n
*7 clk
*8 rst_n

*PORTS
in[1] I
in[0] I

*D_NET *1 0.0012
*CONN
*P in[1] I
*I *8:A_N I *D sg13g2_nand2b_1
*CAP
1 *1 0.0012
*RES
1 *1 *8:A_N 12.5
*END

*D_NET *2 0.0025
*CONN
*P in[0] I
*CAP
1 *2 0.0025
*END

*D_NET *3 0.0004
*END

*D_NET *4 0.0030
*END

*D_NET *7 0.0100
*END

*D_NET *5 0.0021
*END

*D_NET *6 0.0006
*END

*D_NET *8 0.0048
*END
"""


def write_spef(tmp_path, text):
    path = tmp_path / "case.spef"
    path.write_text(text)
    return path


def test_spef_totals_in_farads(tmp_path):
    caps = converter.read_spef(write_spef(tmp_path, SPEF_SMALL))
    assert caps["in[0]"] == pytest.approx(2.5e-15)
    assert caps["gate.mid"] == pytest.approx(3.0e-15)
    assert caps["clk"] == pytest.approx(10e-15)
    assert len(caps) == 8


def test_spef_unit_scales_values(tmp_path):
    text = SPEF_SMALL.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    caps = converter.read_spef(write_spef(tmp_path, text))
    assert caps["in[0]"] == pytest.approx(2.5e-18)


def test_routed_netlist_gets_one_capacitor_per_net(tmp_path):
    result, output = run("netlist_small.v", SMALL_PORTS, tmp_path, ["--spef", str(write_spef(tmp_path, SPEF_SMALL))])
    assert result.returncode == 0, result.stderr
    capacitors = [line.split() for line in output.read_text().splitlines() if line.startswith("Cw_")]
    values = {node: value for _, node, ground, value in capacitors if ground == "vss"}
    # gate.mid is joined to held by an assign, so its capacitance lands there
    assert values == {"_0_": "0.4f", "clk": "10f", "held": "3f", "in0": "2.5f", "in1": "1.2f",
                      "out": "2.1f", "out_n": "0.6f", "rst_n": "4.8f"}
    assert "wire_cap_ff = 24.6" in result.stdout.splitlines()


@pytest.mark.parametrize("old, new, message", [
    ("*D_NET *4 0.0030", "*D_NET *4 O.0030", "not a number"),
    ("*D_NET *4 0.0030", "*D_NET *9 0.0030", "not in the name map"),
    ("*D_NET *4 0.0030", "*D_NET *4 -0.0030", "negative"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 XF", "unknown capacitance unit"),
    ("*C_UNIT 1 PF", "", "before *C_UNIT"),
    ("*D_NET *7 0.0100", "*D_NET *1 0.0100", "given twice"),
])
def test_garbled_spef_fails(old, new, message, tmp_path):
    text = SPEF_SMALL
    assert old in text
    with pytest.raises(converter.NetlistError, match=re.escape(message)):
        converter.read_spef(write_spef(tmp_path, text.replace(old, new)))


def test_spef_missing_a_net_fails(tmp_path):
    text = SPEF_SMALL.replace("*D_NET *3 0.0004\n*END\n", "")
    with pytest.raises(converter.NetlistError, match="no SPEF capacitance for 1 nets: _0_"):
        converter.convert(CASES / "netlist_small.v", LIBRARY, SMALL_PORTS, spef=write_spef(tmp_path, text))


def test_spef_without_nets_fails(tmp_path):
    with pytest.raises(converter.NetlistError, match="no \\*D_NET"):
        converter.read_spef(write_spef(tmp_path, "*SPEF \"ieee 1481-1999\"\n*C_UNIT 1 PF\n"))


def test_spef_net_missing_from_netlist_fails(tmp_path):
    text = SPEF_SMALL.replace("*7 clk", "*7 clock")
    with pytest.raises(converter.NetlistError, match="SPEF net clock is not in the netlist"):
        converter.convert(CASES / "netlist_small.v", LIBRARY, SMALL_PORTS, spef=write_spef(tmp_path, text))


def test_missing_spef_fails(tmp_path):
    result, output = run("netlist_small.v", SMALL_PORTS, tmp_path, ["--spef", str(tmp_path / "absent.spef")])
    assert result.returncode != 0
    assert not output.exists()
