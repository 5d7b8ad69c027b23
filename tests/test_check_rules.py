#------------------------------------------------------------------------------
# test_check_rules.py  tests of the rule measurement script
#------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "check_rules.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def write(path, cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


def run_script(path):
    result = subprocess.run([PYTHON, str(SCRIPT), str(path)], capture_output=True, text=True)
    counts = dict((name, int(count)) for name, count in re.findall(r"^\s+(\S+)\s+(\d+)$", result.stdout, re.M))
    return result.returncode, counts, result.stdout


def clean_cell():
    """A tied N+ area and metal lines at legal spacing."""
    cell = gdstk.Cell("clean")
    box(cell, ACTIV, 0, 0, 2, 1)
    box(cell, ACTIV, 3, 0, 3.4, 0.4)
    box(cell, PSD, 2.9, -0.1, 3.5, 0.5)
    box(cell, METAL1, 0, 5, 0.5, 7)
    box(cell, METAL1, 0.72, 5, 0.88, 7)
    box(cell, METAL2, 0, 10, 0.5, 12)
    box(cell, METAL2, 0.74, 10, 0.94, 12)
    box(cell, TOPMETAL2, 0, 20, 6, 80)
    box(cell, TOPMETAL2, 11, 20, 13, 80)
    return cell


#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------


def test_clean_layout_passes(tmp_path):
    code, counts, output = run_script(write(tmp_path / "clean.gds", clean_cell()))
    assert code == 0, output
    assert counts and not any(counts.values())


# rule, layer, line width, parallel run, space, all just past the rule
SPACING = [
    ("M1.e",   (8, 0),   0.40,  2.0, 0.20),
    ("M1.f",   (8, 0),   10.5, 12.0, 0.55),
    ("M2.e",   (10, 0),  0.50,  2.0, 0.22),
    ("M2.f",   (10, 0),  10.5, 12.0, 0.55),
    ("M3.e",   (30, 0),  0.50,  2.0, 0.22),
    ("M3.f",   (30, 0),  10.5, 12.0, 0.55),
    ("M4.e",   (50, 0),  0.50,  2.0, 0.22),
    ("M4.f",   (50, 0),  10.5, 12.0, 0.55),
    ("M5.e",   (67, 0),  0.50,  2.0, 0.22),
    ("M5.f",   (67, 0),  10.5, 12.0, 0.55),
    ("TM2.bR", (134, 0), 5.50, 55.0, 4.50),
]


@pytest.mark.parametrize("rule, layer, width, run, space", SPACING, ids=[case[0] for case in SPACING])
def test_one_spacing_violation_is_counted_under_its_rule(tmp_path, rule, layer, width, run, space):
    cell = clean_cell()
    box(cell, layer, 100, 0, 100 + width, run)
    box(cell, layer, 100 + width + space, 0, 100 + width + space + 2.5, run)
    code, counts, output = run_script(write(tmp_path / "spacing.gds", cell))
    assert code != 0, output
    assert counts[rule] == 1, output
    assert sum(counts.values()) == 1, output


def test_untied_n_plus_area_is_counted_under_lu_b(tmp_path):
    cell = clean_cell()
    box(cell, ACTIV, 0, -3, 25, -2.7)
    code, counts, output = run_script(write(tmp_path / "latchup.gds", cell))
    assert code != 0, output
    assert counts["LU.b"] == 1, output
    assert sum(counts.values()) == 1, output


def test_n_plus_area_inside_nwell_needs_no_tie(tmp_path):
    cell = clean_cell()
    box(cell, ACTIV, 0, -3, 25, -2.7)
    box(cell, NWELL, -1, -4, 26, -2)
    code, counts, output = run_script(write(tmp_path / "well.gds", cell))
    assert code == 0, output


def test_narrow_lines_need_only_the_plain_spacing(tmp_path):
    cell = clean_cell()
    box(cell, METAL1, 0, 30, 0.3, 32)
    box(cell, METAL1, 0.5, 30, 0.66, 32)
    code, counts, output = run_script(write(tmp_path / "narrow.gds", cell))
    assert code == 0, output


def test_short_parallel_run_is_not_counted(tmp_path):
    cell = clean_cell()
    box(cell, METAL2, 0, 40, 0.5, 40.9)
    box(cell, METAL2, 0.72, 40, 0.92, 40.9)
    code, counts, output = run_script(write(tmp_path / "short.gds", cell))
    assert code == 0, output


def test_missing_file_fails(tmp_path):
    code, _, output = run_script(tmp_path / "absent.gds")
    assert code != 0
    assert "cannot read" in output


@pytest.mark.parametrize("content", [b"not a stream file\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c"])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    code, _, output = run_script(path)
    assert code != 0
    assert "cannot read" in output
