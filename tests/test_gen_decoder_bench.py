#------------------------------------------------------------------------------
# test_gen_decoder_bench.py  tests of the row-decoder bench generator
#------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "gen_decoder_bench.py"

sys.path.insert(0, str(ROOT / "scripts"))
import gen_decoder_bench as generator  # noqa: E402

LINES = [f"wl{r}" for r in range(16)] + ["rwl"]


def generate(tmp_path, *options):
    output = tmp_path / "decoder.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), "-o", str(output), *options],
                            capture_output=True, text=True)
    return result, output


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    result, output = generate(tmp_path_factory.mktemp("deck"))
    assert result.returncode == 0, result.stderr
    return output.read_text()


def step_header(deck, step):
    found = re.search(rf"^\* step {step}: a=(\d+) b=(\d+) cmp=(\d) sense=(\d)$", deck, re.M)
    assert found, f"step {step} missing"
    return tuple(int(x) for x in found.groups())


def rows_required_high(deck, step):
    """Rows whose error term for this step fires when the line is low."""
    terms = re.findall(rf"\(s{step}_(\w+) (lt|gt) vhalf\)", deck)
    assert len(terms) == len(LINES)
    return {name for name, test in terms if test == "lt"}


# samples
def test_one_sample_per_line_per_step(deck):
    steps = int(re.search(r'echo "steps = (\d+)"', deck).group(1))
    assert steps == 34
    samples = re.findall(r"^meas tran s(\d+)_(\w+) find v\((\w+)\) at=", deck, re.M)
    assert len(samples) == steps * len(LINES)
    seen = {(int(step), name) for step, name, _ in samples}
    assert seen == {(step, name) for step in range(steps) for name in LINES}
    assert all(name == probe for _, name, probe in samples)


def test_samples_in_middle_of_pulse(deck):
    times = [float(t) for t in re.findall(r"^meas tran s\d+_wl0 find v\(wl0\) at=([\d.]+)n", deck, re.M)]
    assert times[:2] == [3.0, 7.0]


# expected rows
def test_cmp_low_selects_port_a_alone(deck):
    assert step_header(deck, 5) == (5, 8, 0, 1)
    assert rows_required_high(deck, 5) == {"wl5", "rwl"}


def test_cmp_high_selects_both_ports(deck):
    assert step_header(deck, 19) == (3, 10, 1, 1)
    assert rows_required_high(deck, 19) == {"wl3", "wl10", "rwl"}


def test_equal_addresses_select_one_row(deck):
    assert step_header(deck, 32) == (5, 5, 1, 1)
    assert rows_required_high(deck, 32) == {"wl5", "rwl"}


def test_rwl_follows_sense(deck):
    assert step_header(deck, 4) == (4, 7, 0, 0)
    assert rows_required_high(deck, 4) == {"wl4"}
    assert "(s4_rwl gt vhalf)" in deck
    assert "(s19_rwl lt vhalf)" in deck


# bad requests
@pytest.mark.parametrize("options", [["--width", "3"], ["--width", "5"], ["--rows", "15"],
                                     ["--rows", "32"], ["--same", "1"], ["--same", "17"]])
def test_wrong_width_or_count_fails(tmp_path, options):
    result, output = generate(tmp_path, *options)
    assert result.returncode != 0
    assert "gen_decoder_bench:" in result.stderr
    assert not output.exists()


def test_netlist_without_decoder_fails(tmp_path):
    netlist = tmp_path / "empty.sp"
    netlist.write_text("* no subcircuit here\n")
    result, _ = generate(tmp_path, "--netlist", str(netlist))
    assert result.returncode != 0
    assert "no row_decoder" in result.stderr


def test_narrow_netlist_fails(tmp_path):
    netlist = tmp_path / "narrow.sp"
    netlist.write_text(".subckt row_decoder a2 a1 a0 b2 b1 b0 cmp wl_en sense stop_n\n"
                       "+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 rwl vdd vss\n.ends\n")
    result, _ = generate(tmp_path, "--netlist", str(netlist))
    assert result.returncode != 0
    assert "netlist has 3" in result.stderr


def test_expected_rows_model():
    assert generator.expected(2, 9, 0) == {2}
    assert generator.expected(2, 9, 1) == {2, 9}
    assert generator.expected(7, 7, 1) == {7}
