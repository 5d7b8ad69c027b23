#------------------------------------------------------------------------------
# test_gen_benches.py  tests of the whole-macro bench generator
#------------------------------------------------------------------------------

import functools
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches as generator  # noqa: E402


def fast_programme():
    p = generator.Programme()
    p.clock(5.0, generator.FAST_NS, 12)
    return p


def expected_bits(p, output, sample):
    bits = {}
    for time, _, name, bit in p.checks:
        if time == sample and name.startswith(output) and name[len(output):].isdigit():
            bits[int(name[len(output):])] = bit
    return sum(bit << column for column, bit in bits.items())


# expected outputs

def test_compute_gives_and_and_nor_of_the_two_words():
    p = fast_programme()
    p.operation(0, generator.FAST_NS, "write", 14, 0, 0x5555)
    p.operation(4, generator.FAST_NS, "write", 15, 0, 0x9999)
    sample = p.operation(8, generator.FAST_NS, "compute", 14, 15)
    assert expected_bits(p, "and", sample) == 0x1111
    assert expected_bits(p, "nor", sample) == 0x2222


def test_compute_is_symmetric_in_its_rows():
    first, second = fast_programme(), fast_programme()
    first.memory[2], first.memory[7] = 0x00FF, 0x0F0F
    second.memory[2], second.memory[7] = 0x00FF, 0x0F0F
    a = first.operation(0, generator.FAST_NS, "compute", 2, 7)
    b = second.operation(0, generator.FAST_NS, "compute", 7, 2)
    for output in ("and", "nor"):
        assert expected_bits(first, output, a) == expected_bits(second, output, b)
    assert expected_bits(first, "and", a) == 0x000F
    assert expected_bits(first, "nor", a) == 0xF000


def test_read_after_compute_keeps_the_compute_results():
    p = fast_programme()
    p.memory[3] = 0xABCD
    p.memory[9] = 0x1234
    p.operation(0, generator.FAST_NS, "compute", 3, 9)
    sample = p.operation(4, generator.FAST_NS, "read", 3)
    assert expected_bits(p, "rd", sample) == 0xABCD
    assert expected_bits(p, "and", sample) == 0xABCD & 0x1234
    assert expected_bits(p, "nor", sample) == ~(0xABCD | 0x1234) & 0xFFFF


def test_samples_fall_before_the_next_operation():
    p = fast_programme()
    sample = p.operation(0, generator.FAST_NS, "read", 1)
    assert p.edges[0] + 2 * generator.FAST_NS < sample < p.edges[0] + 3 * generator.FAST_NS


def test_unknown_operation_fails():
    with pytest.raises(KeyError):
        fast_programme().operation(0, generator.FAST_NS, "erase", 1)


# sources

def test_pwl_sorts_changes_and_skips_repeats():
    text = generator.pwl([(20.0, 0), (10.0, 1), (15.0, 1)])
    times = [float(x[:-1]) for x in re.findall(r"(\d+\.\d+n)", text)]
    assert times == sorted(times)
    assert times == [10.0, 10.05, 20.0, 20.05]


def test_pwl_of_no_change_is_a_flat_low_level():
    assert generator.pwl([]) == "0 0 1n 0"


def test_pwl_change_at_zero_sets_the_start_level_once():
    text = generator.pwl([(0.0, 1), (560.0, 0)])
    assert text.startswith("0 {1*vdd} 560.000n")
    times = [0.0] + [float(x[:-1]) for x in re.findall(r"(\d+\.\d+n)", text)]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert generator.pwl([(0.0, 1)]) == "0 {1*vdd} 1n {vdd}"


def test_clock_has_a_rise_and_a_fall_per_edge():
    text = generator.clock_pwl([5.0, 10.0], [5.0, 5.0])
    assert text.count("{vdd}") == 4
    assert "7.500n {vdd} 7.550n 0" in text


# whole decks

@pytest.fixture(scope="module")
def macro_deck():
    return "\n".join(generator.macro_bench())


def test_macro_deck_checks_every_output_after_every_operation(macro_deck):
    samples = re.findall(r"^meas tran k\d+ find v\(p_(\w+)\) at=", macro_deck, re.M)
    p, _, _ = generator.macro_programme()
    assert len(p.issued) == 10
    assert len(samples) == len(p.issued) * 48
    assert set(samples) == {f"{g}{c}" for g in ("and", "nor", "rd") for c in range(16)}


def test_macro_programme_writes_reads_and_computes_in_both_modes():
    p, _, _ = generator.macro_programme()
    done = {(kind, mode) for _, kind, _, _, _, mode in p.issued}
    assert done >= {(k, m) for k in ("write", "read", "compute") for m in (0, 1)}


def test_low_power_write_changes_the_word_it_reads_back():
    p, _, _ = generator.macro_programme()
    low = [op for op in p.issued if op[5] == 0]
    write = next(op for op in low if op[1] == "write")
    assert write[4] == generator.WORD_A ^ 0xFFFF != generator.WORD_A
    assert any(op[1] == "read" and op[2] == write[2] for op in low)
    assert any(op[1] == "compute" and write[2] in op[2:4] for op in low)


def test_macro_deck_prints_the_locked_figures(macro_deck):
    for name in ("errors", "compute_errors", "compute_15ns_errors", "drop_mv", "sep_low_mv",
                 "sep_high_mv", "bl_min_mv"):
        assert f'echo "{name} = $&{name}"' in macro_deck


def test_stretch_computes_are_kept_out_of_errors(macro_deck):
    assert "let errors = function_errors + compute_errors" in macro_deck
    assert "compute_15ns_errors" not in macro_deck.split("let errors =")[1].splitlines()[0]


#------------------------------------------------------------------------------
# Unexpanded text in every generated deck
#------------------------------------------------------------------------------

import agreement  # noqa: E402
import gen_decoder_bench  # noqa: E402

# supplied by signoff to every deck
SIGNOFF_PARAMETERS = {"vdd"}
SPICE_FUNCTIONS = {"abs", "sqrt", "exp", "log", "pow", "min", "max", "agauss", "gauss", "if"}
NUMBER = re.compile(r"\d+(\.\d*)?([eE][-+]?\d+)?[a-zA-Z]*|\.\d+([eE][-+]?\d+)?[a-zA-Z]*")


def deck_parameters(deck):
    names = set(SIGNOFF_PARAMETERS)
    for line in deck.splitlines():
        if re.match(r"\s*\.(cs)?param\b", line, re.I):
            names |= set(re.findall(r"(\w+)\s*=", line.split(None, 1)[1]))
    return names


def unexpanded(deck):
    """Brace groups that are not SPICE expressions over the deck's parameters,
    and generator placeholders left in the text."""
    known = deck_parameters(deck) | SPICE_FUNCTIONS
    found = re.findall(r"@[A-Z_]+@", deck)
    for group in re.findall(r"\{([^{}]*)\}", deck):
        names = set(re.findall(r"[A-Za-z_]\w*", NUMBER.sub(" ", group)))
        if not names <= known or re.search(r"['\"\[\]]", group):
            found.append("{" + group + "}")
    found += [line for line in deck.splitlines() if line.count("{") != line.count("}")]
    return found


GENERATED = {
    "macro": lambda: "\n".join(generator.macro_bench()),
    "lp_current": lambda: "\n".join(generator.lp_current_bench()),
    "standby": lambda: "\n".join(generator.standby_bench()),
    "decoder": lambda: gen_decoder_bench.deck(gen_decoder_bench.steps(2)),
}
for stem in sorted(path.stem for path in agreement.DECKS.glob("*.sp")):
    GENERATED[f"agreement_{stem}"] = functools.partial(agreement.deck_text, stem, "/run/header.spice",
                                                       "/run/netlist.spice", "/build/sequencer.sp")


def test_check_finds_a_python_expression_left_in_braces():
    assert unexpanded("save v({column_net(15, 'xc14.q')})") == ["{column_net(15, 'xc14.q')}"]
    assert unexpanded("V1 a 0 {vdd_typo}") == ["{vdd_typo}"]
    assert unexpanded("V1 a 0 {vdd") == ["V1 a 0 {vdd"]
    assert unexpanded(".include @HEADER@") == ["@HEADER@"]


def test_check_passes_spice_expressions():
    deck = ".param vcm = {vdd - 0.3}\nV1 a 0 pwl(0 {0*vdd} 1.000n {1*vdd})\nV2 b 0 {vcm+1e-3} {max(vdd/2, 0.5)}"
    assert unexpanded(deck) == []


@pytest.mark.parametrize("name", sorted(GENERATED))
def test_generated_deck_has_no_unexpanded_text(name):
    assert unexpanded(GENERATED[name]()) == []


@pytest.mark.parametrize("path", sorted((ROOT / "benches").rglob("*.sp")), ids=lambda path: path.name)
def test_committed_deck_has_no_unexpanded_braces(path):
    deck = path.read_text()
    assert [item for item in unexpanded(deck) if not item.startswith("@")] == []
