#------------------------------------------------------------------------------
# test_gen_netlists.py  logic of the generated row decoder
#------------------------------------------------------------------------------

import itertools
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_netlists as generator  # noqa: E402

GATES = {
    "sg13g2_inv_1":   lambda a: not a,
    "sg13g2_inv_2":   lambda a: not a,
    "sg13g2_buf_4":   lambda a: a,
    "sg13g2_nand2_1": lambda a, b: not (a and b),
    "sg13g2_nor2_1":  lambda a, b: not (a or b),
    "sg13g2_nor2_2":  lambda a, b: not (a or b),
    "sg13g2_nor3_1":  lambda a, b, c: not (a or b or c),
    "wl_driver":      lambda sel_n, stop: not (sel_n or stop),
}


def decoder_cells():
    """Instances of the generated decoder as (output, inputs, cell)."""
    cells = []
    for line in generator.decoder():
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "xX":
            continue
        cell = words[-1]
        assert cell in GATES, f"{words[0]}: no logic for {cell}"
        if cell == "wl_driver":
            cells.append((words[3], words[1:3], cell))
        else:
            cells.append((words[1], words[2:-3], cell))
    return cells


def evaluate(inputs):
    """Settles every net of the decoder from its inputs."""
    nets = dict(inputs, vdd=True, vss=False)
    cells = decoder_cells()
    for _ in range(len(cells)):
        changed = False
        for output, pins, cell in cells:
            if all(pin in nets for pin in pins):
                value = GATES[cell](*(nets[pin] for pin in pins))
                if nets.get(output) != value:
                    nets[output] = value
                    changed = True
        if not changed:
            break
    return nets


def ports(a, b, cmp, wl_en, sense, stop_n):
    values = {"cmp": cmp, "wl_en": wl_en, "sense": sense, "stop_n": stop_n}
    for bit in range(4):
        values[f"a{bit}"] = bool(a >> bit & 1)
        values[f"b{bit}"] = bool(b >> bit & 1)
    return values


@pytest.mark.parametrize("cmp,sense", [(False, False), (False, True), (True, True)])
def test_every_address_selects_its_rows(cmp, sense):
    for a, b in itertools.product(range(16), repeat=2):
        nets = evaluate(ports(a, b, cmp, True, sense, True))
        want = {a} | ({b} if cmp else set())
        high = {row for row in range(16) if nets[f"wl{row}"]}
        assert high == want, f"a={a} b={b} cmp={cmp}"
        assert nets["rwl"] == sense


def test_no_row_without_enable():
    for a, b, cmp in itertools.product(range(16), range(16), (False, True)):
        nets = evaluate(ports(a, b, cmp, False, True, True))
        assert not any(nets[f"wl{row}"] for row in range(16))
        assert not nets["rwl"]


def test_stop_ends_every_row_and_reaches_only_selected_groups():
    for a, b, cmp in itertools.product(range(16), range(16), (False, True)):
        nets = evaluate(ports(a, b, cmp, True, True, False))
        assert not any(nets[f"wl{row}"] for row in range(16))
        assert not nets["rwl"]
        assert nets["stop_r"]
        groups = {a // 4} | ({b // 4} if cmp else set())
        assert {g for g in range(4) if nets[f"stop{g}"]} == groups


def test_enable_reaches_every_row_through_one_buffer():
    cells = decoder_cells()
    assert [(output, cell) for output, pins, cell in cells if "wl_en" in pins] == [("wlg", "sg13g2_buf_4")]
    gated = sorted(output for output, pins, _ in cells if "wlg" in pins)
    assert gated == sorted([f"wl{row}_n" for row in range(16)] + ["rwl_n"])


def test_every_wire_estimate_names_a_net_of_the_decoder():
    nets = {output for output, _, _ in decoder_cells()}
    nets |= {pin for _, pins, _ in decoder_cells() for pin in pins}
    wires = [line.split() for line in generator.decoder() if line.startswith("C")]
    assert len(wires) == 16 + 1 + 4 + 1 + 1
    for name, net, ground, value in wires:
        assert net in nets and ground == "vss" and value.endswith("f"), name
