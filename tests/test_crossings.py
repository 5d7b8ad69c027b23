#------------------------------------------------------------------------------
# test_crossings.py  tests of the crossing table's readers
#------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_figures_take_the_last_value_of_each_name():
    log = "delay_ns = 0.42\nnoise line\nstop_sets = 0\ndelay_ns = 0.84\n"
    assert crossings.figures(log) == {"delay_ns": 0.84, "stop_sets": 0.0}


def test_figures_skip_garbled_lines():
    assert crossings.figures("delay_ns = fast\n= 3\ndelay_ns 0.4\n") == {}


def test_rows_read_state_and_value():
    out = ("row write_far, met on the schematic: 0.3262 (at most 2) at slow temp=70.0\n"
           "row standby, missed on the schematic: 1.80162 uA (at most 1.5) at fast\n")
    assert crossings.rows(out) == {"write_far": ("met", 0.3262), "standby": ("missed", 1.80162)}


def test_cell_lists_figures_then_rows():
    text = crossings.cell("write", ["delay_ns"], 0, "", {"delay_ns": 0.5}, {"write_far": ("met", 0.5)})
    assert text == "delay_ns 0.5; write_far 0.5 met"


def test_cell_of_a_failed_run_says_so():
    text = crossings.cell("write", ["delay_ns"], 1, "error: deck failed\n", {}, {})
    assert text.startswith("did not run: error: deck failed")


def test_cell_with_a_missing_figure_says_so():
    text = crossings.cell("disturb", ["flips", "drop_mv"], 0, "", {"flips": 0.0}, {"no_flip": ("met", 0)})
    assert text == "figure not printed: drop_mv"


def test_netlists_name_the_drawn_blocks():
    text = crossings.netlists()
    assert "column" in text and "timing" in text and "extracted" in text
