#!/usr/bin/env python3
#------------------------------------------------------------------------------
# gen_benches.py  types out the whole-macro benches
#------------------------------------------------------------------------------
"""Writes benches/macro.sp, benches/lp_current.sp and benches/standby.sp.

The three decks share the macro, its input drivers and loads, and the
preloaded array, and differ only in their programme of operations and in
what they measure. They are long and regular (a stimulus edge per input
change, a sample per output bit), so they are typed out here.
"""
import pathlib
import sys
import tomllib

ROWS = 16
COLUMNS = 16
FAST_NS = 5.0
SLOW_NS = 250.0
EDGE_NS = 0.05
BANNER = "*" + "-" * 78
# The current benches take the routed sequencer with its wire capacitance.
SEQUENCER_NETLISTS = {
    "macro": "build/sequencer/sequencer.sp",
    "lp_current": "build/flow/sequencer_routed.sp",
    "standby": "build/flow/sequencer_routed.sp",
}
DESCRIPTIONS = {
    "macro": "whole-macro function in both modes",
    "lp_current": "low-power supply current at 1 MHz",
    "standby": "standby current, clock stopped",
}

# preloaded words, row -> value; rows 14 and 15 are written by the benches
PRELOAD = {r: (0x1234 * (r + 1) ^ 0xA5C3) & 0xFFFF for r in range(ROWS)}
PRELOAD[3] = 0x0F0F
PRELOAD[9] = 0x3333
PRELOAD[14] = 0x0000
PRELOAD[15] = 0xFFFF

# column c holds the pair (row 14, row 15) given by c % 4, so every input
# pair appears four times and the far column 15 holds a mixed pair
WORD_A = 0x5555
WORD_B = 0x9999


def drawn_cells():
    """Cells that the sign-off configuration simulates from their extracted layout."""
    config = tomllib.loads((pathlib.Path(__file__).resolve().parent.parent / "signoff" / "logram.toml").read_text())
    return {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}


DRAWN = drawn_cells()


def column_net(c, path):
    """Name of a net inside column c. An extracted netlist is flat, so its inner
    nets are named with underscores (xc3.q becomes xc3_q)."""
    return f"xmac.xcol{c}." + (path.replace(".", "_") if "column" in DRAWN else path)


class Programme:
    """Clock edges, input changes and expected outputs of one bench."""

    def __init__(self):
        self.edges = []          # rising clock edges, ns
        self.changes = {}        # input -> list of (time, level)
        self.checks = []         # (time, group, output, bit)
        self.memory = dict(PRELOAD)
        self.held = {"and": 0, "nor": 0, "rd": 0}
        self.mode = 1
        self.issued = []         # (edge, kind, a, b, data, mode)

    def clock(self, start, period, count):
        self.edges += [start + k * period for k in range(count)]

    def set(self, name, time, level):
        self.changes.setdefault(name, []).append((time, level))

    def bus(self, name, width, time, value):
        for bit in range(width):
            self.set(f"{name}{bit}", time, (value >> bit) & 1)

    def operation(self, edge, period, kind, a=0, b=0, data=0, group="function"):
        """Issue one operation at rising edge number `edge`."""
        start = self.edges[edge]
        code = {"read": 1, "write": 2, "compute": 3}[kind]
        self.issued.append((edge, kind, a, b, data, self.mode))
        self.bus("op", 2, start - period / 2, code)
        self.bus("op", 2, start + period / 2, 0)
        self.bus("a", 4, start + 1.0, a)
        self.bus("b", 4, start + 1.0, b)
        if kind == "write":
            self.bus("wd", COLUMNS, start + 1.0, data)
            self.memory[a] = data
        elif kind == "read":
            self.held["rd"] = self.memory[a]
        else:
            both = (self.memory[a], self.memory[b])
            self.held["and"] = both[0] & both[1]
            self.held["nor"] = ~(both[0] | both[1]) & 0xFFFF
        counts = 3 if self.mode else 2
        sample = self.edges[edge] + counts * period - min(0.5, period / 50)
        for output in ("and", "nor", "rd"):
            for bit in range(COLUMNS):
                expected = (self.held[output] >> bit) & 1
                self.checks.append((sample, group if output != "rd" or kind == "read" else "function",
                                    f"{output}{bit}", expected))
        return sample


def pwl(points, vdd="vdd"):
    """PWL text for a list of (time, level) changes, starting low."""
    text = ["0 0"]
    level = 0
    for time, new in sorted(points):
        if new == level:
            continue
        if time <= 0:
            text = [f"0 {{{new}*{vdd}}}"]
            level = new
            continue
        text.append(f"{time:.3f}n {{{level}*{vdd}}} {time + EDGE_NS:.3f}n {{{new}*{vdd}}}")
        level = new
    if len(text) == 1:
        text.append(f"1n {{{vdd}}}" if level else "1n 0")
    return " ".join(text)


def clock_pwl(edges, periods):
    text = ["0 0"]
    for edge, period in zip(edges, periods):
        fall = edge + period / 2
        text.append(f"{edge:.3f}n 0 {edge + EDGE_NS:.3f}n {{vdd}} {fall:.3f}n {{vdd}} {fall + EDGE_NS:.3f}n 0")
    if len(text) == 1:
        text.append("1n 0")
    return " ".join(text)


def inputs():
    names = ["clk", "rst_n", "mode", "op1", "op0"]
    names += [f"a{b}" for b in range(3, -1, -1)] + [f"b{b}" for b in range(3, -1, -1)]
    names += [f"wd{c}" for c in range(COLUMNS - 1, -1, -1)]
    return names


def outputs():
    names = []
    for group in ("and", "nor", "rd"):
        names += [f"{group}{c}" for c in range(COLUMNS - 1, -1, -1)]
    return names + ["ready"]


def circuit(title, name):
    lines = [title, "", BANNER, f"* {name}.sp  {DESCRIPTIONS[name]}", BANNER,
             "* Generated by scripts/gen_benches.py; edit the script, not this file.", ""]
    lines.append("* macro and its blocks above the leaf cells")
    for block in ("logram", "row_decoder", "timing", "column"):
        lines.append(f".include $ROOT/circuits/{block}.sp")
    lines.append(f".include $ROOT/{SEQUENCER_NETLISTS[name]}")
    lines.append("")
    lines.append("* supplies: the macro's own, and one for the bench drivers and loads")
    lines.append("VDD   vdd   0  {vdd}")
    lines.append("VDDB  vddb  0  {vdd}")
    lines.append("")
    pins = " ".join(inputs()) + " " + " ".join(outputs())
    lines.append("* macro")
    lines.append(f"XMAC  {' '.join(f'p_{n}' for n in inputs())}")
    lines.append(f"+ {' '.join(f'p_{n}' for n in outputs())} vdd 0 logram")
    lines.append("")
    lines.append("* input drivers: sources through 100 ohm into kit buffers")
    for name in inputs():
        cell = "sg13g2_buf_4" if name == "clk" else "sg13g2_buf_1"
        lines.append(f"RS_{name}  s_{name}  g_{name}  100")
        lines.append(f"XB_{name}  p_{name}  g_{name}  vddb  0  {cell}")
    lines.append("")
    lines.append("* output loads: a kit inverter and 10 fF of wire each")
    for name in outputs():
        lines.append(f"XL_{name}  n_{name}  p_{name}  vddb  0  sg13g2_inv_1")
        lines.append(f"CL_{name}  p_{name}  0  10f")
    lines.append("")
    return lines, pins


def preload(lines, memory, lines_at="{vdd}"):
    lines.append("* array, latches and lines preloaded")
    ic = []
    for r in range(ROWS):
        for c in range(COLUMNS):
            bit = (memory[r] >> c) & 1
            q, qb = column_net(c, f"xc{r}.q"), column_net(c, f"xc{r}.qb")
            ic.append(f"v({q})={{{bit}*vdd}} v({qb})={{{1 - bit}*vdd}}")
    for c in range(COLUMNS):
        for net in ("bl", "blb", "ref_and", "ref_nor"):
            ic.append(f"v(xmac.{net}{c})={lines_at}")
        for latch, port in (("xqa", "and"), ("xqn", "nor"), ("xqr", "rd")):
            ic.append(f"v(p_{port}{c})=0 v({column_net(c, latch + '.qb')})={{vdd}}")
        for amp in ("and_one_n", "and_zero_n", "nor_one_n", "nor_zero_n"):
            ic.append(f"v({column_net(c, amp)})={{vdd}}")
    ic.append(f"v(xmac.tbl)={lines_at} v(xmac.stop)=0 v(xmac.stop_n)={{vdd}}")
    for item in ic:
        lines.append(f".ic {item}")
    lines.append("")


def sources(lines, programme, periods, stop_ns):
    lines.append("* stimulus")
    lines.append(f"VS_clk  s_clk  0  pwl({clock_pwl(programme.edges, periods)})")
    for name in inputs():
        if name == "clk":
            continue
        lines.append(f"VS_{name}  s_{name}  0  pwl({pwl(programme.changes.get(name, []))})")
    lines.append("")


def macro_programme():
    p = Programme()
    # reset, then fast mode at 200 MHz
    p.clock(5.0, FAST_NS, 36)
    p.set("mode", 0.0, 1)
    p.set("rst_n", p.edges[1] + FAST_NS / 2, 1)
    fast = [
        (4, "write", 14, 0, WORD_A, "function"),
        (8, "write", 15, 0, WORD_B, "function"),
        (12, "read", 14, 0, 0, "function"),
        (16, "read", 15, 0, 0, "function"),
        (20, "compute", 14, 15, 0, "compute"),
        (28, "compute", 3, 9, 0, "compute"),
        (31, "compute", 9, 14, 0, "compute_15ns"),
    ]
    for edge, kind, a, b, data, group in fast:
        p.operation(edge, FAST_NS, kind, a, b, data, group)
    periods = [FAST_NS] * len(p.edges)

    # low-power mode at 4 MHz: write the complement, read it, compute with it
    start = p.edges[-1] + FAST_NS
    first = len(p.edges)
    p.clock(start + SLOW_NS, SLOW_NS, 8)
    periods += [SLOW_NS] * 8
    p.mode = 0
    p.set("mode", p.edges[first + 1] - SLOW_NS / 2, 0)
    slow = [
        (first + 1, "write", 14, 0, WORD_A ^ 0xFFFF),
        (first + 3, "read", 14, 0, 0),
        (first + 5, "compute", 14, 15, 0),
    ]
    last = 0.0
    for edge, kind, a, b, data in slow:
        last = p.operation(edge, SLOW_NS, kind, a, b, data, "function")
    stop_ns = last + 1.0
    return p, periods, stop_ns


def macro_bench():
    p, periods, stop_ns = macro_programme()
    lines, _ = circuit("logram whole-macro bench: writes, reads and computes in both modes", "macro")
    preload(lines, PRELOAD)
    sources(lines, p, periods, stop_ns)
    lines.append("* Relative tolerance 1e-3 for this deck alone. At slow it gave the same")
    lines.append("* errors and a one-cell drop of 429 mV against 425 mV at 1e-4, in half the")
    lines.append("* CPU time (note 'Relative tolerance of the macro deck').")
    lines.append(".option reltol=1e-3")
    lines.append("")
    lines.append("* analysis and checks")
    lines.append(".control")
    lines.append("set num_threads=1")
    probes = " ".join(f"v(p_{n})" for n in outputs() if n != "ready")
    lines.append(f"save v(vdd) {probes} v(xmac.set) v(xmac.bl15) v(xmac.blb15) v(xmac.ref_and15)")
    lines.append(f"+ v(xmac.ref_nor15) v(xmac.bl0) v(xmac.ref_and0) v({column_net(15, 'xc14.q')}) v({column_net(15, 'xc15.q')})")
    lines.append("* The fourth argument lets the step grow in the long low-power counts.")
    lines.append("* Without it the step is held to 200 ps over all 2 us.")
    lines.append(f"tran 200p {stop_ns:.1f}n 0 10n")
    lines.append("* the supply as a scalar; a bare vdd here is the node's vector")
    lines.append("meas tran vsup find v(vdd) at=1n")
    groups = {"function": [], "compute": [], "compute_15ns": []}
    for index, (time, group, output, bit) in enumerate(p.checks):
        name = f"k{index}"
        lines.append(f"meas tran {name} find v(p_{output}) at={time:.3f}n")
        test = f"({name} lt vsup/2)" if bit else f"({name} gt vsup/2)"
        groups[group].append(test)
    for group, tests in groups.items():
        lines.append(f"let {group}_errors = 0")
        for k in range(0, len(tests), 16):
            lines.append(f"let {group}_errors = {group}_errors + " + " + ".join(tests[k:k + 16]))
    lines.append("let errors = function_errors + compute_errors")
    lines.append("echo \"errors = $&errors\"")
    lines.append("echo \"compute_errors = $&compute_errors\"")
    lines.append("echo \"compute_15ns_errors = $&compute_15ns_errors\"")

    # One-cell drop and separations at SET, for the first compute (rows 14
    # and 15) and the read of row 14. Column 15 holds a 0 in row 14 and a
    # mixed pair, so BL15 is pulled by one cell in both; BL0 is unpulled.
    for prefix, edge in (("", 20), ("read_", 12)):
        after = p.edges[edge] + FAST_NS
        lines.append(f"meas tran {prefix}t_set when v(xmac.set)=vsup/2 rise=1 from={after:.3f}n")
        for net, name in (("bl15", "bl15"), ("ref_and15", "ra15"), ("bl0", "bl0"), ("ref_and0", "ra0")):
            lines.append(f"meas tran {prefix}v_{name} find v(xmac.{net}) at={prefix}t_set")
        lines.append(f"meas tran {prefix}v_min15 min v(xmac.bl15) from={prefix}t_set to={after + FAST_NS:.3f}n")
        lines.append(f"let {prefix}drop_mv = 1000*(vsup - {prefix}v_bl15)")
        lines.append(f"let {prefix}sep_low_mv = 1000*({prefix}v_ra15 - {prefix}v_bl15)")
        lines.append(f"let {prefix}sep_high_mv = 1000*({prefix}v_bl0 - {prefix}v_ra0)")
        lines.append(f"let {prefix}bl_min_mv = 1000*{prefix}v_min15")
        for name in ("drop_mv", "sep_low_mv", "sep_high_mv", "bl_min_mv"):
            lines.append(f"echo \"{prefix}{name} = $&{prefix}{name}\"")
    lines.append(".endc")
    lines.append(".end")
    return lines


def lp_current_bench():
    """Computes at one per microsecond in low-power mode, results toggling."""
    p = Programme()
    p.mode = 0
    p.clock(SLOW_NS, SLOW_NS, 16)
    p.set("rst_n", p.edges[0] + SLOW_NS / 2, 1)
    pairs = [(14, 15), (3, 9)]
    for k, edge in enumerate(range(2, 15, 4)):
        a, b = pairs[k % 2]
        p.operation(edge, SLOW_NS, "compute", a, b)
    start = p.edges[6]
    stop = p.edges[14]
    memory = dict(PRELOAD)
    memory[14] = WORD_A
    memory[15] = WORD_B

    lines, _ = circuit("logram low-power supply current at 1e6 computes per second", "lp_current")
    preload(lines, memory)
    sources(lines, p, [SLOW_NS] * len(p.edges), stop)
    lines.append("* average supply current over two operations, after two to settle")
    lines.append(".control")
    lines.append("save i(vdd) v(p_and0) v(p_nor1)")
    lines.append(f"tran 1n {stop + 1.0:.1f}n 0 5n")
    lines.append(f"meas tran charge integ i(vdd) from={start:.3f}n to={stop:.3f}n")
    lines.append(f"let idd_ua = -1e6*charge/{(stop - start) * 1e-9:.6e}")
    lines.append("echo \"idd_ua = $&idd_ua\"")

    # Charge of one operation by window, averaged over the two measured:
    # start and precharge (rising edge, first half count), wordline phase
    # (falling edge, second half count), closing rising edge, and idle.
    windows = {"q_start_pc": (-2.0, SLOW_NS / 2 - 2.0),
               "q_wordline_pc": (SLOW_NS / 2 - 2.0, SLOW_NS - 2.0),
               "q_close_pc": (SLOW_NS - 2.0, SLOW_NS + 20.0),
               "q_idle_pc": (SLOW_NS + 20.0, 4 * SLOW_NS - 2.0)}
    measured = [edge for edge, *_ in p.issued if start <= p.edges[edge] < stop]
    for name, (begin, end) in windows.items():
        parts = []
        for k, edge in enumerate(measured):
            t0 = p.edges[edge]
            lines.append(f"meas tran {name}{k} integ i(vdd) from={t0 + begin:.3f}n to={t0 + end:.3f}n")
            parts.append(f"{name}{k}")
        lines.append(f"let {name} = -1e12*({' + '.join(parts)})/{len(parts)}")
        lines.append(f"echo \"{name} = $&{name}\"")
    lines.append(".endc")
    lines.append(".end")
    return lines


def standby_bench():
    """Clock stopped, data held, floating lines started at mid-rail."""
    p = Programme()
    p.set("rst_n", 1.0, 1)
    lines, _ = circuit("logram standby current with the clock stopped", "standby")
    preload(lines, PRELOAD, lines_at="{vdd/2}")
    sources(lines, p, [], 0)
    lines.append("* average supply current over the last 10 us of 50 us")
    lines.append(".control")
    lines.append(f"save i(vdd) v(xmac.bl0) v(xmac.tbl) v({column_net(15, 'xc15.q')})")
    lines.append("tran 100n 50u 0 500n")
    lines.append("meas tran charge integ i(vdd) from=40u to=50u")
    lines.append(f"meas tran q_end find v({column_net(15, 'xc15.q')}) at=50u")
    lines.append("let idd_ua = -1e6*charge/10e-6")
    lines.append("echo \"idd_ua = $&idd_ua\"")
    lines.append(".endc")
    lines.append(".end")
    return lines


def main():
    root = pathlib.Path(__file__).resolve().parent.parent
    for name, build in (("macro", macro_bench), ("lp_current", lp_current_bench),
                        ("standby", standby_bench)):
        (root / "benches" / f"{name}.sp").write_text("\n".join(build()) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
