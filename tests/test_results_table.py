#------------------------------------------------------------------------------
# test_results_table.py  tests of the README results table
#------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "results_table.py"

CONFIG = """
[[spec]]
name = "delay"
figure = "bench.delay_ns"
max = 2.0
unit = "ns"

[[spec]]
name = "ratio"
figure = "bench.ratio"
min = 0.45
max = 0.55

[[spec]]
name = "model"
figure = "agreement.error_pct"
max = 15
unit = "%"
"""


def run(tmp_path, values, config=CONFIG):
    (tmp_path / "config.toml").write_text(config)
    (tmp_path / "values.csv").write_text(values)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "values.csv"),
                           "--config", str(tmp_path / "config.toml")],
                          capture_output=True, text=True)


def line(output, name):
    return next(row for row in output.splitlines() if row.startswith(f"| {name} |"))


def test_least_typical_and_greatest_in_either_order(tmp_path):
    for order in ("slow,1.5\nfast,0.3\ntyp,0.7", "fast,0.3\ntyp,0.7\nslow,1.5"):
        values = "row,where,value,unit,netlist\n" + "\n".join(
            f"delay,{entry},ns,schematic" for entry in order.splitlines()) + "\n"
        result = run(tmp_path, values)
        assert result.returncode == 0, result.stderr
        assert line(result.stdout, "delay") == \
            "| delay | at most 2 | 0.3 | 0.7 | 1.5 | ns | schematic | met |"


def test_a_value_outside_either_bound_is_missed(tmp_path):
    values = "row,where,value,unit,netlist\nratio,typ,0.5,,schematic\nratio,slow,0.44,,schematic\n"
    assert line(run(tmp_path, values).stdout, "ratio").endswith("| missed |")
    values = "row,where,value,unit,netlist\nratio,typ,0.56,,schematic\nratio,slow,0.5,,schematic\n"
    assert line(run(tmp_path, values).stdout, "ratio").endswith("| missed |")


def test_row_without_values_is_not_measured(tmp_path):
    result = run(tmp_path, "row,where,value,unit,netlist\ndelay,typ,1.0,ns,schematic\n")
    assert line(result.stdout, "model").endswith("| not measured |")


def test_garbled_value_fails(tmp_path):
    result = run(tmp_path, "row,where,value,unit,netlist\ndelay,typ,fast,ns,schematic\n")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_columns_fail(tmp_path):
    result = run(tmp_path, "row,value\ndelay,1.0\n")
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    (tmp_path / "config.toml").write_text(CONFIG)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.csv"),
                             "--config", str(tmp_path / "config.toml")], capture_output=True, text=True)
    assert result.returncode != 0


def test_extracted_blocks_of_a_bench_are_named(tmp_path):
    # values.csv sits in the run's spec folder, beside each bench's run folders
    spec = tmp_path / "spec"
    (spec / "bench" / "typ").mkdir(parents=True)
    (spec / "bench" / "typ" / "cells.spice").write_text(
        "* timing, extracted by Magic\n.subckt timing a b\n.ends\n"
        "* column, extracted by Magic\n.subckt column a b\n.ends\n")
    (spec / "agreement" / "typ").mkdir(parents=True)
    (spec / "agreement" / "typ" / "cells.spice").write_text("* column schematic\n")
    (tmp_path / "config.toml").write_text(CONFIG)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ndelay,typ,1.0,ns,schematic\n"
                                     "model,typ,3.0,%,schematic\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(spec / "values.csv"),
                             "--config", str(tmp_path / "config.toml")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "| schematic with extracted column and timing | met |" in line(result.stdout, "delay")
    assert "| schematic | met |" in line(result.stdout, "model")
