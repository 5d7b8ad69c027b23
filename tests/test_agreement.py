#------------------------------------------------------------------------------
# test_agreement.py  tests of the agreement bench's measurements
#------------------------------------------------------------------------------

import importlib.util
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("agreement", ROOT / "scripts" / "agreement.py")
agreement = importlib.util.module_from_spec(spec)
spec.loader.exec_module(agreement)

COMPUTE = agreement.deck_names("compute")


#------------------------------------------------------------------------------
# Figures from a log
#------------------------------------------------------------------------------

def test_figures_read_from_the_compute_log():
    figures = agreement.read_figures((CASES / "agreement_compute.txt").read_text(), COMPUTE)
    assert figures["bl1_v"] == 0.789598
    assert figures["set_s"] == pytest.approx(1.60826e-9)
    assert len(figures) == len(COMPUTE)


def test_measure_lines_of_ngspice_are_not_taken_as_figures():
    figures = agreement.read_figures((CASES / "agreement_compute.txt").read_text(), COMPUTE)
    assert "bl0" not in figures and "t_set" not in figures


def test_garbled_figure_fails():
    with pytest.raises(agreement.MeasurementError, match="ra2_v"):
        agreement.read_figures((CASES / "agreement_compute_garbled.txt").read_text(), COMPUTE)


def test_missing_figure_fails():
    with pytest.raises(agreement.MeasurementError, match="rn3_v"):
        agreement.read_figures((CASES / "agreement_compute_missing.txt").read_text(), COMPUTE)


def test_figure_printed_twice_fails():
    with pytest.raises(agreement.MeasurementError, match="twice"):
        agreement.read_figures("set_s = 1e-9\nset_s = 2e-9\n", {"set_s"})


def test_non_finite_figure_fails():
    with pytest.raises(agreement.MeasurementError):
        agreement.read_figures("set_s = nan\n", {"set_s"})


def test_failed_measure_in_the_log_fails():
    with pytest.raises(agreement.MeasurementError):
        agreement.check_log((CASES / "agreement_failed_measure.txt").read_text())


def test_clean_log_passes():
    agreement.check_log((CASES / "agreement_compute.txt").read_text())


#------------------------------------------------------------------------------
# Separations and error
#------------------------------------------------------------------------------

def test_separations_of_the_compute_log():
    figures = agreement.read_figures((CASES / "agreement_compute.txt").read_text(), COMPUTE)
    one, unpulled = agreement.separations(figures)
    # one-cell lines: column 1 BLB (993.655 - 799.127), least of four
    assert one == pytest.approx(194.528, abs=1e-3)
    # unpulled lines: column 0 BL (1210.77 - 1008.63), least of two
    assert unpulled == pytest.approx(202.14, abs=1e-3)


def voltages(one_line, other_line):
    """Columns 1 and 2 pull one cell on each line; the rest sit at 1.2 V."""
    values = {f"{net}{column}_v": 1.2 for net in ("bl", "blb", "ra", "rn") for column in range(4)}
    for column in range(4):
        values[f"ra{column}_v"] = values[f"rn{column}_v"] = 1.0
    values["bl1_v"], values["bl2_v"] = one_line, other_line
    values["blb1_v"] = values["blb2_v"] = 0.7
    values["bl3_v"] = values["blb0_v"] = 0.4
    return values


def test_least_one_cell_separation_in_both_orders():
    assert agreement.separations(voltages(0.85, 0.80))[0] == pytest.approx(150.0)
    assert agreement.separations(voltages(0.80, 0.85))[0] == pytest.approx(150.0)


def test_least_unpulled_separation_in_both_orders():
    first = voltages(0.8, 0.8)
    first["bl0_v"], first["blb3_v"] = 1.15, 1.25
    second = voltages(0.8, 0.8)
    second["bl0_v"], second["blb3_v"] = 1.25, 1.15
    assert agreement.separations(first)[1] == pytest.approx(150.0)
    assert agreement.separations(second)[1] == pytest.approx(150.0)


def test_separation_sign_is_reference_minus_one_cell_line():
    one, unpulled = agreement.separations(voltages(0.8, 0.8))
    assert one == pytest.approx(200.0) and unpulled == pytest.approx(200.0)


def test_missing_voltage_fails():
    values = voltages(0.8, 0.8)
    del values["rn2_v"]
    with pytest.raises(agreement.MeasurementError):
        agreement.separations(values)


def test_pattern_without_one_cell_line_fails():
    with pytest.raises(agreement.MeasurementError):
        agreement.separations(voltages(0.8, 0.8), pairs=[(1, 1), (1, 1), (0, 0), (0, 0)])


def test_error_is_the_worst_relative_error_in_both_orders():
    transistors = {"one": 200.0, "unpulled": 100.0}
    assert agreement.error_pct({"one": 210.0, "unpulled": 80.0}, transistors) == pytest.approx(20.0)
    assert agreement.error_pct({"one": 160.0, "unpulled": 105.0}, transistors) == pytest.approx(20.0)


def test_error_against_a_negative_separation_fails():
    with pytest.raises(agreement.MeasurementError):
        agreement.error_pct({"one": 10.0, "unpulled": 10.0}, {"one": -5.0, "unpulled": 100.0})


#------------------------------------------------------------------------------
# Line equations and block figures
#------------------------------------------------------------------------------

def test_power_fit_recovers_current_and_exponent():
    levels = [1.2 - 0.1 * level for level in range(7)]
    currents = [30e-6 * (level / 1.2) ** 0.2 for level in levels]
    current, exponent = agreement.fit_power(levels, currents, 1.2)
    assert current == pytest.approx(30e-6)
    assert exponent == pytest.approx(0.2)


def test_power_fit_of_a_rising_current_has_negative_exponent():
    levels = [1.2, 1.0, 0.8]
    _, exponent = agreement.fit_power(levels, [1.0, 1.1, 1.2], 1.2)
    assert exponent < 0


def test_power_fit_rejects_a_sign_error():
    with pytest.raises(agreement.MeasurementError):
        agreement.fit_power([1.2, 1.1], [-30e-6, -29e-6], 1.2)


def test_linear_fall_time():
    assert agreement.time_to_reach(1.2, 0.7, 1e-3, 0.0, 1.2) == pytest.approx(500.0)


def test_exponential_fall_time():
    assert agreement.time_to_reach(1.2, 0.6, 1e-3, 1.0, 1.2) == pytest.approx(1200 * math.log(2))


def test_fall_time_agrees_with_its_integral():
    # dV/dt = -k (V/VDD)^0.3 stepped in 0.01 ps
    vdd, slew, exponent, volts, time = 1.2, 2e-3, 0.3, 1.2, 0.0
    while volts > 0.5:
        volts -= 0.01 * slew * (volts / vdd) ** exponent
        time += 0.01
    assert agreement.time_to_reach(vdd, 0.5, slew, exponent, vdd) == pytest.approx(time, rel=1e-3)


def test_capacitance_from_fall():
    # 20 uA for 800 ps is 16 fC, over a 0.5 V fall
    assert agreement.capacitance_ff(20e-6, 8e-10, 1.15, 0.65) == pytest.approx(32.0)


def test_capacitance_with_swapped_samples_fails():
    with pytest.raises(agreement.MeasurementError):
        agreement.capacitance_ff(20e-6, 8e-10, 0.65, 1.15)


def test_restore_constant():
    # 0.6 V short of 1.2 V, back within 12 mV after 1 ns: ln(50) time constants
    assert agreement.restore_constant_ps(1e-9, 2e-9, 0.6, 1.2) == pytest.approx(1000 / math.log(50))


def test_restore_not_seen_fails():
    with pytest.raises(agreement.MeasurementError):
        agreement.restore_constant_ps(2e-9, 1e-9, 0.6, 1.2)


#------------------------------------------------------------------------------
# Charge of an operation
#------------------------------------------------------------------------------

CHARGE = agreement.deck_names("charge")


def charge_figures(name="agreement_charge.txt"):
    return agreement.read_figures((CASES / name).read_text(), CHARGE)


def test_charge_of_a_low_power_compute():
    split = agreement.charge_split(charge_figures(), "compute", "low_power")
    # sixteen drawn columns on one supply
    assert split["column"] == pytest.approx(3.25856)
    assert split["sequencer"] == pytest.approx(0.967979)
    assert sum(split.values()) == pytest.approx(6.20522, abs=1e-4)


def test_each_kind_and_mode_has_its_own_charge():
    figures = charge_figures()
    write = sum(agreement.charge_split(figures, "write", "fast").values())
    read = sum(agreement.charge_split(figures, "read", "fast").values())
    assert write == pytest.approx(2.96316, abs=1e-4)
    assert read == pytest.approx(5.55198, abs=1e-4)


def test_charge_returned_to_the_supply_fails():
    figures = {name: -value if name.endswith("_c") else value for name, value in charge_figures().items()}
    with pytest.raises(agreement.MeasurementError, match="no charge"):
        agreement.charge_split(figures, "read", "fast")


def test_missing_group_charge_fails():
    figures = charge_figures()
    del figures["write_low_power_timing_c"]
    with pytest.raises(agreement.MeasurementError, match="write_low_power_timing_c"):
        agreement.charge_split(figures, "write", "low_power")


def test_garbled_charge_log_fails():
    with pytest.raises(agreement.MeasurementError, match="compute_fast_decoder_c"):
        charge_figures("agreement_charge_garbled.txt")


def test_missing_result_in_the_charge_log_fails():
    with pytest.raises(agreement.MeasurementError, match="read_low_power_rd2_v"):
        charge_figures("agreement_charge_missing.txt")


def test_results_of_the_charge_log_pass():
    agreement.check_results(charge_figures(), 1.2)


@pytest.mark.parametrize("name, level", [("compute_fast_and1_v", 0.0), ("read_low_power_rd3_v", 1.2),
                                         ("compute_low_power_nor3_v", 0.6)])
def test_wrong_or_undecided_result_fails(name, level):
    figures = charge_figures()
    figures[name] = level
    with pytest.raises(agreement.MeasurementError, match=name):
        agreement.check_results(figures, 1.2)


def test_low_power_bench_includes_the_agreement_sequencer():
    bench = (ROOT / "benches" / "lp_current.sp").read_text()
    assert f"$ROOT/{agreement.SEQUENCER_NETLISTS['lp_current']}" in bench


#------------------------------------------------------------------------------
# Rows of each deck
#------------------------------------------------------------------------------

def selected_rows(name):
    """Rows whose select input a deck ties high."""
    text = agreement.deck_text(name, "header", "netlist", "sequencer")
    rows = {}
    for line in text.splitlines():
        words = line.lower().split()
        if len(words) == 4 and words[0].startswith("vsel"):
            rows[int(words[1][3:])] = words[2] == "hi"
    assert rows, f"{name} deck selects no row"
    return {row for row, selected in rows.items() if selected}


def test_compute_deck_selects_rows_14_and_15():
    assert selected_rows("compute") == {14, 15}


def test_timing_deck_takes_another_row_pair():
    rows = selected_rows("timing")
    assert len(rows) == 2 and not rows & selected_rows("compute")


def test_read_deck_reads_one_row_outside_the_compute():
    rows = selected_rows("read")
    assert len(rows) == 1 and not rows & selected_rows("compute")


def test_parameter_decks_load_the_rows_they_select():
    for name in ("timing", "read"):
        text = agreement.deck_text(name, "header", "netlist", "sequencer")
        for row in selected_rows(name):
            assert re.search(rf"^X\S+\s+wl{row}\s+vdd\s+0\s+column_gates$", text, re.M)
        assert not re.search(r"\bwl1[45]\s+vdd\s+0\s+column_gates", text)


#------------------------------------------------------------------------------
# The model's parameter file
#------------------------------------------------------------------------------

def run_model(tmp_path, parameter_file):
    sources = [ROOT / line.strip() for line in (ROOT / "model" / "files.f").read_text().splitlines() if line.strip()]
    binary = tmp_path / "model"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "agreement_tb", *map(str, sources),
                    str(ROOT / "rtl" / "sequencer.sv"), str(agreement.TESTBENCH)], check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+parameters={parameter_file}"],
                          capture_output=True, text=True)


def test_model_runs_on_a_full_parameter_file(tmp_path):
    result = run_model(tmp_path, CASES / "model_parameters_good.txt")
    figures = agreement.read_figures(result.stdout, {"separation_one_mv", "separation_unpulled_mv", "model_errors"})
    assert result.returncode == 0
    assert figures["model_errors"] == 0
    assert 50 < figures["separation_one_mv"] < 400


def test_model_energy_of_each_kind_and_mode(tmp_path):
    result = run_model(tmp_path, CASES / "model_parameters_good.txt")
    names = {f"energy_{kind}_{mode}_pj" for kind in agreement.KINDS for mode in agreement.MODES}
    figures = agreement.read_figures(result.stdout, names | {"lp_current_model_ua"})
    charges = {"read_fast": 5.55198, "write_fast": 2.96316, "compute_fast": 6.29081,
               "read_low_power": 5.43411, "write_low_power": 3.00564, "compute_low_power": 6.20522}
    for name, charge_pc in charges.items():
        assert figures[f"energy_{name}_pj"] == pytest.approx(1.2 * charge_pc, abs=1e-3)
    # one low-power compute in every microsecond
    assert figures["lp_current_model_ua"] == pytest.approx(6.20522, abs=1e-3)


@pytest.mark.parametrize("case", ["missing", "unknown", "garbled"])
def test_model_stops_on_a_bad_parameter_file(tmp_path, case):
    result = run_model(tmp_path, CASES / f"model_parameters_{case}.txt")
    assert result.returncode != 0
    assert "end of sequence" not in result.stdout


def test_model_stops_on_an_unreadable_parameter_file(tmp_path):
    result = run_model(tmp_path, tmp_path / "absent.txt")
    assert result.returncode != 0
