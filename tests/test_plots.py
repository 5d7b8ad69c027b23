#------------------------------------------------------------------------------
# test_plots.py  tests of the datasheet plots' extraction
#------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

TIME = np.linspace(0.0, 4e-9, 401)
TRIANGLE = np.interp(TIME, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0.0, 1.2, 0.0, 1.2, 0.0])


# wrdata output of two vectors, whole, with a garbled number, and cut short
WAVE = """ time              v(a)              v(b)             
 0.0000000000e+00  0.0000000000e+00  1.2000000000e+00 
 1.0000000000e-09  6.0000000000e-01  6.0000000000e-01 
 2.0000000000e-09  1.2000000000e+00  0.0000000000e+00 
"""
WAVE_GARBLED = """ time              v(a)              v(b)             
 0.0000000000e+00  0.0000000000e+00  1.2000000000e+00 
 1.0000000000e-09  6.00000000#0e-01  6.0000000000e-01 
"""
WAVE_SHORT_ROW = """ time              v(a)              v(b)             
 0.0000000000e+00  0.0000000000e+00  1.2000000000e+00 
 1.0000000000e-09  6.0000000000e-01 
"""


def case(name):
    return (CASES / name).read_text()


#------------------------------------------------------------------------------
# Logs and figures
#------------------------------------------------------------------------------

def test_figures_read_meas_and_echo_lines():
    found = plots.figures(case("plots_sample_log.txt"))
    assert found == {"tdec": "1.746195e-10", "offset_mv": "-7.25", "qhold": "2.096953e-06",
                     "decision_ps": "174.62"}


def test_figures_keep_the_last_value_and_skip_garbled_lines():
    log = "delay_ns = 0.42\ndelay_ns = fast\n= 3\nstop_sets 0\ndelay_ns = 0.84\n"
    assert plots.figures(log) == {"delay_ns": "0.84"}


def test_equal_figures_compare_clean():
    assert plots.compare_figures({"a": "1.5", "b": "2"}, {"a": "1.5", "b": "2"}) == []


def test_changed_missing_and_extra_figures_are_reported_both_ways():
    assert len(plots.compare_figures({"a": "1.5"}, {"a": "1.50001"})) == 1
    assert len(plots.compare_figures({"a": "1.50001"}, {"a": "1.5"})) == 1
    assert plots.compare_figures({"a": "1", "b": "2"}, {"a": "1"}) == ["b missing from the re-run"]
    assert plots.compare_figures({"a": "1"}, {"a": "1", "b": "2"}) == ["b printed only by the re-run"]


def test_tolerance_admits_small_differences_only():
    assert plots.compare_figures({"a": "100"}, {"a": "100.4"}, tolerance=0.005) == []
    assert len(plots.compare_figures({"a": "100"}, {"a": "99.4"}, tolerance=0.005)) == 1
    assert len(plots.compare_figures({"a": "100"}, {"a": "200"}, tolerance=0.005)) == 1


def test_a_log_without_figures_fails():
    with pytest.raises(plots.PlotError):
        plots.compare_figures({}, {"a": "1"})


def test_offset_of_a_sample():
    assert plots.offset_of_sample(case("plots_sample_log.txt")) == -7.25


def test_offset_missing_or_unconverged_fails():
    with pytest.raises(plots.PlotError):
        plots.offset_of_sample("decision_ps = 174.62\n")
    with pytest.raises(plots.PlotError):
        plots.offset_of_sample("offset_mv = 1000\n")


def test_sigma_is_the_sample_deviation():
    assert plots.sigma([1.0, 3.0]) == pytest.approx(np.sqrt(2.0))
    assert plots.sigma([3.0, 1.0, 2.0]) == pytest.approx(1.0)
    with pytest.raises(plots.PlotError):
        plots.sigma([4.0])


def test_sigma_in_values_picks_the_corner():
    path = CASES / "plots_values.csv"
    assert plots.sigma_in_values(path, "typ") == pytest.approx(9.306144)
    assert plots.sigma_in_values(path, "slow") == pytest.approx(7.767306)
    with pytest.raises(plots.PlotError):
        plots.sigma_in_values(path, "fast")


#------------------------------------------------------------------------------
# Waveforms
#------------------------------------------------------------------------------

def test_read_wrdata_columns():
    wave = plots.read_wrdata(WAVE, ["v(a)", "v(b)"])
    assert list(wave["time"]) == [0.0, 1e-9, 2e-9]
    assert list(wave["v(a)"]) == [0.0, 0.6, 1.2]
    assert list(wave["v(b)"]) == [1.2, 0.6, 0.0]


def test_read_wrdata_rejects_other_vectors_or_order():
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(WAVE, ["v(b)", "v(a)"])
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(WAVE, ["v(a)"])


def test_read_wrdata_rejects_garbled_files():
    for text in (WAVE_GARBLED, WAVE_SHORT_ROW):
        with pytest.raises(plots.PlotError):
            plots.read_wrdata(text, ["v(a)", "v(b)"])
    with pytest.raises(plots.PlotError):
        plots.read_wrdata("", ["v(a)"])
    with pytest.raises(plots.PlotError):
        plots.read_wrdata(" time v(a)\n 2e-9 0\n 1e-9 1\n", ["v(a)"])


def test_crossing_interpolates_rise_and_fall():
    wave = plots.read_wrdata(WAVE, ["v(a)", "v(b)"])
    assert plots.crossing(wave["time"], wave["v(a)"], 0.3) == pytest.approx(0.5e-9)
    assert plots.crossing(wave["time"], wave["v(b)"], 0.3, rising=False) == pytest.approx(1.5e-9)


def test_crossing_takes_the_first_edge_after_the_start():
    assert plots.crossing(TIME, TRIANGLE, 0.6) == pytest.approx(0.5e-9)
    assert plots.crossing(TIME, TRIANGLE, 0.6, rising=False) == pytest.approx(1.5e-9)
    assert plots.crossing(TIME, TRIANGLE, 0.6, after=1e-9) == pytest.approx(2.5e-9)
    assert plots.crossing(TIME, 1.2 - TRIANGLE, 0.6, rising=False) == pytest.approx(0.5e-9)
    assert plots.crossing(TIME, 1.2 - TRIANGLE, 0.6) == pytest.approx(1.5e-9)


def test_crossing_that_never_happens_fails():
    with pytest.raises(plots.PlotError):
        plots.crossing(TIME, TRIANGLE, 1.5)
    with pytest.raises(plots.PlotError):
        plots.crossing(TIME, TRIANGLE, 0.6, after=3.6e-9)


def test_value_at_interpolates_and_stays_inside():
    assert plots.value_at(TIME, TRIANGLE, 0.25e-9) == pytest.approx(0.3)
    with pytest.raises(plots.PlotError):
        plots.value_at(TIME, TRIANGLE, 5e-9)


#------------------------------------------------------------------------------
# Deck edits
#------------------------------------------------------------------------------

def test_add_wrdata_widens_save_and_writes_before_endc():
    deck = plots.add_wrdata(case("plots_deck.sp"), ["i(vdd)", "i(vq_decoder)"], "wave.txt")
    lines = deck.split("\n")
    assert "save i(vdd) v(p_and0) i(vq_decoder)" in lines
    assert lines[lines.index(".endc") - 1] == "wrdata wave.txt i(vdd) i(vq_decoder)"
    assert "set wr_singlescale" in lines and "set wr_vecnames" in lines


def test_add_wrdata_needs_one_control_section():
    with pytest.raises(plots.PlotError):
        plots.add_wrdata("* title\nV1 a 0 1\n.end\n", ["v(a)"], "wave.txt")
    with pytest.raises(plots.PlotError):
        plots.add_wrdata(".control\n.endc\n.control\n.endc\n", ["v(a)"], "wave.txt")


