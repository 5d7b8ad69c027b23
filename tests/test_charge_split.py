#------------------------------------------------------------------------------
# test_charge_split.py  tests of the low-power charge split
#------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import charge_split  # noqa: E402

KIT = Path("/opt/pdk")

# A macro in level-1 devices: one control driver (PRE_N, 50 fF of wire), one
# flat column whose bitline (100 fF) a pulse discharges and PRE_N restores,
# and a timing block whose inverter charges 20 fF. One operation a
# microsecond, measured over two.
TOY = """toy macro for the charge split
.model tpmos pmos level=1 vto=-0.4 kp=200u
.model tnmos nmos level=1 vto=0.4 kp=400u

.subckt sg13g2_inv_1 Y A VDD VSS
MP0 Y A VDD VDD tpmos w=4u l=0.13u
MN0 Y A VSS VSS tnmos w=2u l=0.13u
.ends sg13g2_inv_1

.subckt column bl pre_n dis vdd vss
M0 vdd pre_n bl vdd tpmos w=4u l=0.13u
M1 bl dis vss vss tnmos w=4u l=0.13u
Cw0 bl vss 100f
Cw1 bl vdd 5f
.ends column

.subckt timing in out vdd vss
XI0 out in vdd vss sg13g2_inv_1
C0 out vss 20f
.ends timing

.subckt logram pre dis vdd vss
XDPRE  pre_n  pre  vdd  vss  sg13g2_inv_1
CPRE   pre_n  vss  50f
XCOL   bl  pre_n  dis  vdd  vss  column
XTIM   pre  t_out  vdd  vss  timing
.ends logram

VDD   vdd   0  1.2
VPRE  pre   0  pulse(0 1.2 100n 10p 10p 200n 1u)
VDIS  dis   0  pulse(0 1.2 500n 10p 10p 100n 1u)
XMAC  pre dis vdd 0 logram
.ic v(xmac.bl)=1.2

.control
save i(vdd)
tran 1n 3.1u
meas tran charge integ i(vdd) from=1000.000n to=3000.000n
let idd_ua = -1e6*charge/2.000000e-06
echo "idd_ua = $&idd_ua"
.endc
.end
"""


def split(text=TOY, tmp_path=None):
    return charge_split.split_deck(text, tmp_path or Path("."), KIT)


#------------------------------------------------------------------------------
# Deck edits
#------------------------------------------------------------------------------

def test_each_pmos_source_moves_to_the_rail_of_its_part():
    deck, parts, window = split()
    assert parts == ["driver_pre_n", "bitlines", "timing"]
    assert window == pytest.approx((1e-6, 3e-6))
    assert "M0 vdd_bitlines pre_n bl vdd tpmos w=4u l=0.13u" in deck
    assert "MP0 Y A vdd_driver_pre_n VDD tpmos w=4u l=0.13u" in deck
    assert "MP0 Y A vdd_timing VDD tpmos w=4u l=0.13u" in deck


def test_wells_and_capacitors_stay_on_the_supply():
    deck, _, _ = split()
    assert "Cw1 bl vdd 5f" in deck
    assert deck.count("VDD tpmos") == 3


def test_ammeters_feed_each_rail_from_the_supply():
    deck, parts, _ = split()
    for part in parts:
        assert f"VQ_{part}  vdd  vdd_{part}  0" in deck
        assert f"meas tran q_{part} integ i(vq_{part}) from=1000.000n to=3000.000n" in deck
    assert ".global vdd_driver_pre_n vdd_bitlines vdd_timing" in deck
    assert "XMAC pre dis vdd 0 logram__split" in deck


def test_bench_cells_outside_the_macro_keep_their_supply():
    deck, _, _ = split(TOY.replace("XMAC  pre dis vdd 0 logram",
                                   "XMAC  pre dis vdd 0 logram\nXB  b  pre  vdd  0  sg13g2_inv_1"))
    assert "XB  b  pre  vdd  0  sg13g2_inv_1" in deck
    assert ".subckt sg13g2_inv_1 Y A VDD VSS" in deck


def test_unknown_column_net_fails():
    with pytest.raises(charge_split.SplitError, match="bl_renamed"):
        split(TOY.replace(" bl ", " bl_renamed ").replace("v(xmac.bl)", "v(xmac.bl_renamed)"))


def test_column_nets_of_the_drawn_column():
    assert charge_split.column_part("xsaa_x_p") == "x_nodes"
    assert charge_split.column_part("nor_zero_n") == "amplifier_outputs"
    assert charge_split.column_part("nor_zero") == "detectors"
    assert charge_split.column_part("xqr_reset_n") == "latch_set_reset"
    assert charge_split.column_part("rdata") == "latch_q"
    assert charge_split.column_part("xc15_qb") == "cells"
    assert charge_split.column_part("xln_wp") == "reference_lines"


def test_driver_of_an_unknown_net_fails():
    with pytest.raises(charge_split.SplitError, match="no control net"):
        split(TOY.replace("XDPRE  pre_n", "XDPRE  pre_x").replace("CPRE   pre_n", "CPRE   pre_x"))


def test_block_of_no_part_fails():
    with pytest.raises(charge_split.SplitError, match="belongs to no part"):
        split(TOY.replace("timing", "delay"))


def test_deck_without_charge_measurement_fails():
    with pytest.raises(charge_split.SplitError, match="charge measurement"):
        split(TOY.replace("meas tran charge", "meas tran total"))


def test_macro_on_another_supply_fails():
    with pytest.raises(charge_split.SplitError, match="supply"):
        split(TOY.replace("XMAC  pre dis vdd 0 logram", "XMAC  pre dis vddb 0 logram"))


def test_missing_include_fails(tmp_path):
    with pytest.raises(charge_split.SplitError, match="missing"):
        split(TOY.replace(".control", ".include cells.spice\n.control"), tmp_path)


SEQUENCER = """.subckt sequencer clk rst_n op pre_n vdd vss
Xgate gclk clk enable vdd vss sg13g2_lgcp_1
Xbuf clknet gclk vdd vss sg13g2_buf_1
Xinv clk_n clknet vdd vss sg13g2_inv_1
Xflop count clknet next rst_n vdd vss sg13g2_dfrbpq_1
Xhalf half clk_n count rst_n vdd vss sg13g2_dfrbpq_1
Xnext next count op vdd vss sg13g2_nand2_1
Xout pre_n half vdd vss sg13g2_inv_1
C0 gclk vss 1f
.ends sequencer
"""


def test_sequencer_roles_follow_the_clock_back_from_the_flops():
    cell = charge_split.subcircuits(charge_split.logical_lines(SEQUENCER))["sequencer"]
    assert charge_split.sequencer_roles(cell) == {
        "Xgate": "clock", "Xbuf": "clock", "Xinv": "clock", "Xflop": "flops", "Xhalf": "flops",
        "Xnext": "logic", "Xout": "outputs"}


#------------------------------------------------------------------------------
# Results
#------------------------------------------------------------------------------

def test_log_figures_and_table():
    log = "q_bitlines = 2.4e-13\nq_timing = 4.8e-14\nidd_ua = 0.150\n"
    charges, idd_ua = charge_split.read_log(log, ["bitlines", "timing"])
    parts, total = charge_split.table(charges, idd_ua, (1e-6, 3e-6))
    assert parts["bitlines"] == pytest.approx(0.12)
    assert parts["timing"] == pytest.approx(0.024)
    assert total == pytest.approx(0.150)
    assert parts[charge_split.WELLS] == pytest.approx(0.006)


@pytest.mark.parametrize("log", ["q_bitlines = 2.4e-13\n", "q_bitlines = 2.4e-13\nq_timing = 4.8e-1x\nidd_ua = 1\n",
                                 "q_bitlines = 1\nq_bitlines = 1\nq_timing = 1\nidd_ua = 1\n",
                                 "q_bitlines = nan\nq_timing = 1\nidd_ua = 1\n"])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(charge_split.SplitError):
        charge_split.read_log(log, ["bitlines", "timing"])


def test_csv_round_trip_by_budget_line(tmp_path):
    parts = {"bitlines": 0.3, "reference_lines": 0.2, "x_nodes": 0.5, "driver_set": 0.1,
             charge_split.WELLS: 0.01}
    charge_split.write_csv(parts, tmp_path / "split.csv")
    groups = charge_split.read_csv(tmp_path / "split.csv")
    assert groups["lines"] == pytest.approx(0.5)
    assert groups["x nodes"] == pytest.approx(0.5)
    assert groups["control drivers"] == pytest.approx(0.1)
    assert groups[charge_split.WELLS_GROUP] == pytest.approx(0.01)
    assert groups["decoder"] == 0.0


def test_budget_of_the_architecture_totals_3_31_pc():
    assert sum(budget for _, budget, _ in charge_split.BUDGET) == pytest.approx(3.31)


@pytest.mark.parametrize("text", ["", "group,part\nlines,bitlines\n", "group,part,charge_pc\nlines,bitlines,0.x\n",
                                  "group,part,charge_pc\nlines,cells,0.1\n"])
def test_garbled_csv_fails(tmp_path, text):
    (tmp_path / "split.csv").write_text(text)
    with pytest.raises(charge_split.SplitError):
        charge_split.read_csv(tmp_path / "split.csv")


def test_missing_csv_fails(tmp_path):
    with pytest.raises(charge_split.SplitError):
        charge_split.read_csv(tmp_path / "absent.csv")


#------------------------------------------------------------------------------
# Whole run
#------------------------------------------------------------------------------

def test_missing_run_folder_fails(tmp_path, capsys):
    assert charge_split.main([str(tmp_path / "absent"), "--out", str(tmp_path / "out")]) == 1
    assert "run.sp is missing" in capsys.readouterr().err


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_toy_macro_splits_into_its_known_charges(tmp_path, capsys):
    run = tmp_path / "spec" / "lp_current" / "typ"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(TOY)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    assert charge_split.main([str(run), "--out", str(tmp_path / "out")]) == 0, capsys.readouterr().err
    groups = charge_split.read_csv(tmp_path / "out" / "charge_split.csv")

    # C times VDD for each full swing, one swing an operation. The bitline's
    # 5 fF to VDD is paid from its rail too.
    assert groups["lines"] == pytest.approx(0.105 * 1.2, rel=0.01)
    assert groups["control drivers"] == pytest.approx(0.050 * 1.2, rel=0.01)
    assert groups["timing column"] == pytest.approx(0.020 * 1.2, rel=0.01)
    assert abs(groups[charge_split.WELLS_GROUP]) < 0.001
