#!/usr/bin/env python3
#------------------------------------------------------------------------------
# charge_split.py  low-power charge of one operation by part
#------------------------------------------------------------------------------
"""Splits the supply charge of the low-power current deck by part."""
import argparse
import csv
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

#------------------------------------------------------------------------------
# Settings
#------------------------------------------------------------------------------

OPERATION     = 1e-6        # s, one operation in low-power mode at 1 MHz
SUM_TOLERANCE = 0.005       # relative, parts against the run's idd_ua
WELLS_LIMIT   = 0.05        # relative, charge left on VDD outside the rails
MACRO         = "logram"
SUPPLY        = "vdd"       # supply port of every block, and the bench's net
SOURCE        = "vdd"       # the bench's supply source, whose current is idd_ua
PMOS          = re.compile(r"\w*pmos\w*", re.I)
KIT_CELL      = re.compile(r"sg13g2_\w+", re.I)

# Parts inside the column, by the net that a PMOS on VDD charges. The
# extracted column is flat, so an inner net carries its instance path with
# underscores (xsaa_x_p is x_p of the AND amplifier).
COLUMN_NETS = [
    ("x_nodes",           r"xsa[an]_x_[pn]"),
    ("bitlines",          r"blb?"),
    ("reference_lines",   r"ref_(and|nor)|xl[an]_wp"),
    ("write_drivers",     r"xwd_\w+"),
    ("amplifier_outputs", r"(and|nor)_(one|zero)_n"),
    ("detectors",         r"(and|nor)_(one|zero)"),
    ("latch_set_reset",   r"xq[anr]_(set|reset)_n"),
    ("latch_q",           r"xq[anr]_qb|and|nor|rdata"),
    ("cells",             r"xc\d+_qb?"),
]

# blocks of the macro's top level, by subcircuit
BLOCKS = {"column": "column", "timing": "timing", "row_decoder": "decoder", "sequencer": "sequencer"}

# control drivers, by the net they drive
DRIVER_NETS = ("pre_n", "sa_pre_n", "set", "ld_cmp", "ld_rd", "we", "we_n")

# kit cells of the sequencer by role
FLOP = re.compile(r"sg13g2_(df|dl|sdf)\w*", re.I)
CLOCK_GATE = re.compile(r"sg13g2_(lgcp|slgcp)\w*", re.I)
CLOCK_FOLLOWER = re.compile(r"sg13g2_(buf|inv|clkbuf|clkinv)\w*", re.I)

# Budget of section 5.2 of the architecture, pC an operation, with the parts
# in each line
BUDGET = [
    ("x nodes",                        0.30, ["x_nodes"]),
    ("lines",                          0.50, ["bitlines", "reference_lines", "write_drivers"]),
    ("amplifier outputs",              0.30, ["amplifier_outputs"]),
    ("detectors and latch load gates", 0.15, ["detectors"]),
    ("latch set and reset nodes",      0.12, ["latch_set_reset"]),
    ("latch q and pins",               0.22, ["latch_q"]),
    ("cells",                          0.02, ["cells"]),
    ("sequencer",                      0.45, ["sequencer_flops", "sequencer_clock", "sequencer_logic",
                                              "sequencer_outputs"]),
    ("control drivers",                0.40, [f"driver_{net}" for net in DRIVER_NETS]),
    ("decoder",                        0.65, ["decoder"]),
    ("timing column",                  0.20, ["timing"]),
]
WELLS = "wells_and_capacitors"
WELLS_GROUP = "wells and capacitors on VDD"


class SplitError(Exception):
    pass


#------------------------------------------------------------------------------
# Netlist reading
#------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with their continuations joined, comments kept."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def inline_includes(text, folder, kit_root, seen=()):
    """The deck with every include outside the kit replaced by its text."""
    out = []
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".include":
            path = pathlib.Path(" ".join(words[1:]).strip("\"'"))
            path = path if path.is_absolute() else folder / path
            if not path.resolve().is_relative_to(kit_root):
                if not path.is_file():
                    raise SplitError(f"included file {path} is missing")
                if path.resolve() in seen:
                    raise SplitError(f"{path} includes itself")
                out += inline_includes(path.read_text(), path.parent, kit_root, (*seen, path.resolve()))
                continue
        out.append(line)
    return out


def instance(words):
    """Nodes and subcircuit of an X line, parameters left off."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise SplitError(f"instance {words[0]} names no subcircuit")
    return names[:-1], names[-1]


def transistor(words):
    """Drain, gate, source, bulk and model of an M line, or of an X line of a
    kit device."""
    if words[0][0] in "mM":
        if len(words) < 6:
            raise SplitError(f"device {words[0]} has too few terminals")
        return words[1:5], words[5]
    nodes, model = instance(words)
    if len(nodes) != 4:
        raise SplitError(f"device {words[0]} has {len(nodes)} terminals, not four")
    return nodes, model


class Subcircuit:
    def __init__(self, header, start):
        words = header.split()
        if len(words) < 2:
            raise SplitError("subcircuit without a name")
        self.name = words[1].lower()
        self.ports = [word for word in words[2:] if "=" not in word]
        self.start = start
        self.end = start
        self.body = []

    def supply(self):
        ports = [port for port in self.ports if port.lower() == SUPPLY]
        if len(ports) != 1:
            raise SplitError(f"subcircuit {self.name} has no single {SUPPLY} port")
        return ports[0]


def subcircuits(lines):
    found, current = {}, None
    for number, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current:
                raise SplitError(f"subcircuit inside {current.name}")
            current = Subcircuit(line, number)
        elif keyword == ".ends":
            if not current:
                raise SplitError(".ends outside a subcircuit")
            if current.name in found:
                raise SplitError(f"subcircuit {current.name} defined twice")
            current.end = number
            found[current.name] = current
            current = None
        elif current and words and not keyword.startswith("*"):
            current.body.append(line)
    if current:
        raise SplitError(f"subcircuit {current.name} has no .ends")
    return found


def is_pmos(words, models):
    if words[0][0] in "mM":
        return models.get(transistor(words)[1].lower()) == "pmos" or bool(PMOS.fullmatch(words[5]))
    if words[0][0] in "xX":
        return bool(PMOS.fullmatch(instance(words)[1]))
    return False


def model_types(lines):
    types = {}
    for line in lines:
        words = line.split()
        if len(words) >= 3 and words[0].lower() == ".model":
            types[words[1].lower()] = words[2].lower().split("(")[0]
    return types


#------------------------------------------------------------------------------
# Rails
#------------------------------------------------------------------------------

def column_part(net):
    parts = [part for part, pattern in COLUMN_NETS if re.fullmatch(pattern, net, re.I)]
    if len(parts) != 1:
        what = "no part" if not parts else "parts " + ", ".join(parts)
        raise SplitError(f"column net {net} matches {what}")
    return parts[0]


class Splitter:
    """Copies of the macro's subcircuits with each PMOS source on VDD moved to
    the rail of its part. Wells and capacitors stay on VDD."""

    def __init__(self, lines):
        self.lines = lines
        self.cells = subcircuits(lines)
        self.models = model_types(lines)
        self.copies = {}
        self.rails = []

    def rail(self, part):
        if part not in self.rails:
            self.rails.append(part)
        return f"vdd_{part}"

    def has_pmos(self, name, trail=()):
        cell = self.cells.get(name)
        if cell is None:
            return False
        if name in trail:
            raise SplitError(f"subcircuit {name} instantiates itself")
        for line in cell.body:
            words = line.split()
            if is_pmos(words, self.models):
                return True
            if words[0][0] in "xX" and self.has_pmos(instance(words)[1].lower(), (*trail, name)):
                return True
        return False

    def child_supply(self, cell, words):
        """Checks that an instance takes the parent's supply on its own."""
        nodes, child = instance(words)
        definition = self.cells[child.lower()]
        if len(nodes) != len(definition.ports):
            raise SplitError(f"{words[0]} in {cell.name} has {len(nodes)} nodes, {child} has "
                             f"{len(definition.ports)} ports")
        supply = nodes[definition.ports.index(definition.supply())]
        if supply.lower() != cell.supply().lower():
            raise SplitError(f"{words[0]} in {cell.name} takes its supply from {supply}")
        return nodes, child.lower()

    def moved(self, cell, words, choose):
        """A PMOS line with its channel end on the supply moved to a rail,
        chosen from the net that the other end charges."""
        terminals, _ = transistor(words)
        supply = cell.supply().lower()
        ends = [index for index in (0, 2) if terminals[index].lower() == supply]
        if not ends or len(ends) == 2:
            return words
        charged = terminals[2 - ends[0]]
        index = 1 + ends[0]
        return words[:index] + [self.rail(choose(charged))] + words[index + 1:]

    def copy(self, name, suffix, edit):
        """A copy of a subcircuit named NAME__SUFFIX, each body line edited."""
        copy_name = f"{name}__{suffix}"
        if copy_name not in self.copies:
            cell = self.cells[name]
            self.copies[copy_name] = None
            body = [" ".join(edit(cell, line.split())) for line in cell.body]
            header = " ".join([".subckt", copy_name] + self.lines[cell.start].split()[2:])
            self.copies[copy_name] = [header] + body + [f".ends {copy_name}"]
        return copy_name

    def renamed(self, words, name):
        nodes, child = instance(words)
        position = max(index for index, word in enumerate(words) if word == child)
        return words[:position] + [name] + words[position + 1:]

    # one rail for a block and all below it
    def uniform(self, name, part):
        def edit(cell, words):
            if is_pmos(words, self.models):
                return self.moved(cell, words, lambda net: part)
            if words[0][0] in "xX" and self.has_pmos(instance(words)[1].lower()):
                _, child = self.child_supply(cell, words)
                return self.renamed(words, self.uniform(child, part))
            return words
        return self.copy(name, part, edit)

    def column(self, name):
        def edit(cell, words):
            if is_pmos(words, self.models):
                return self.moved(cell, words, column_part)
            if words[0][0] in "xX" and self.has_pmos(instance(words)[1].lower()):
                raise SplitError(f"column {name} is not flat: {words[0]} holds PMOS devices")
            return words
        return self.copy(name, "split", edit)

    def sequencer(self, name):
        cell = self.cells[name]
        roles = sequencer_roles(cell)

        def edit(cell, words):
            if is_pmos(words, self.models):
                raise SplitError(f"PMOS {words[0]} directly in the sequencer")
            if words[0][0] in "xX" and self.has_pmos(instance(words)[1].lower()):
                _, child = self.child_supply(cell, words)
                if words[0] not in roles:
                    raise SplitError(f"{words[0]} in the sequencer is a {child}, not a kit cell")
                return self.renamed(words, self.uniform(child, f"sequencer_{roles[words[0]]}"))
            return words
        return self.copy(name, "split", edit)

    def macro(self):
        if MACRO not in self.cells:
            raise SplitError(f"deck holds no {MACRO} subcircuit")

        def edit(cell, words):
            if is_pmos(words, self.models):
                raise SplitError(f"PMOS {words[0]} directly in the macro")
            if words[0][0] not in "xX" or not self.has_pmos(instance(words)[1].lower()):
                return words
            nodes, child = self.child_supply(cell, words)
            if child in BLOCKS:
                block = BLOCKS[child]
                if block == "column":
                    return self.renamed(words, self.column(child))
                if block == "sequencer":
                    return self.renamed(words, self.sequencer(child))
                return self.renamed(words, self.uniform(child, block))
            if KIT_CELL.fullmatch(child):
                if nodes[0].lower() not in DRIVER_NETS:
                    raise SplitError(f"kit cell {words[0]} in the macro drives {nodes[0]}, no control net")
                return self.renamed(words, self.uniform(child, f"driver_{nodes[0].lower()}"))
            raise SplitError(f"{words[0]} in the macro is a {child}, which belongs to no part")
        return self.copy(MACRO, "split", edit)


def sequencer_roles(cell):
    """Role of each kit cell instance: flop, clock gate and clock tree
    (traced back from the flops' clock pins), output or logic."""
    cells = {}
    for line in cell.body:
        words = line.split()
        if words[0][0] in "xX":
            nodes, name = instance(words)
            if KIT_CELL.fullmatch(name):
                cells[words[0]] = (name, nodes)
    drivers = {nodes[0].lower(): key for key, (name, nodes) in cells.items()}

    clock_nets = [nodes[1].lower() for name, nodes in cells.values() if FLOP.fullmatch(name)]
    roles, seen = {}, set()
    while clock_nets:
        net = clock_nets.pop()
        if net in seen or net not in drivers:
            continue
        seen.add(net)
        key = drivers[net]
        name, nodes = cells[key]
        if FLOP.fullmatch(name):
            continue
        roles[key] = "clock"
        if CLOCK_GATE.fullmatch(name):
            clock_nets.append(nodes[1].lower())
        elif CLOCK_FOLLOWER.fullmatch(name):
            clock_nets += [node.lower() for node in nodes[1:-2]]

    ports = {port.lower() for port in cell.ports}
    for key, (name, nodes) in cells.items():
        if FLOP.fullmatch(name):
            roles[key] = "flops"
        elif key not in roles:
            roles[key] = "outputs" if nodes[0].lower() in ports else "logic"
    return roles


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def charge_window(lines):
    for line in lines:
        match = re.match(rf"meas tran charge integ i\({SOURCE}\) from=([\d.e+-]+)n to=([\d.e+-]+)n", line.strip(), re.I)
        if match:
            return float(match[1]) * 1e-9, float(match[2]) * 1e-9
    raise SplitError("deck has no charge measurement on the supply")


def split_deck(text, folder, kit_root):
    """The split copy of a low-power deck and the parts it measures."""
    lines = inline_includes(text, folder, kit_root)
    splitter = Splitter(lines)

    inside = {index for cell in splitter.cells.values() for index in range(cell.start, cell.end + 1)}
    macros = [index for index, line in enumerate(lines)
              if index not in inside and line.split()[:1] and line.split()[0][0] in "xX"
              and instance(line.split())[1].lower() == MACRO]
    if len(macros) != 1:
        raise SplitError(f"deck places {len(macros)} copies of {MACRO}, not one")
    words = lines[macros[0]].split()
    nodes, _ = instance(words)
    supply = nodes[splitter.cells[MACRO].ports.index(splitter.cells[MACRO].supply())]
    if supply.lower() != SUPPLY:
        raise SplitError(f"the macro takes its supply from {supply}, not {SUPPLY}")
    lines[macros[0]] = " ".join(splitter.renamed(words, splitter.macro()))
    if not splitter.rails:
        raise SplitError("no PMOS on the supply was found")

    sources = [index for index, line in enumerate(lines)
               if line.split()[:3] and [word.lower() for word in line.split()[:3]] == [SOURCE, SUPPLY, "0"]]
    if len(sources) != 1:
        raise SplitError(f"deck has no single source {SOURCE} from {SUPPLY} to ground")
    ammeters = [".global " + " ".join(f"vdd_{part}" for part in splitter.rails)]
    ammeters += [f"VQ_{part}  {SUPPLY}  vdd_{part}  0" for part in splitter.rails]

    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(controls) != 1 or len(ends) != 1:
        raise SplitError("deck has no single control section")
    start, stop = charge_window(lines[controls[0]:ends[0]])
    measures = []
    for part in splitter.rails:
        measures.append(f"meas tran q_{part} integ i(vq_{part}) from={start * 1e9:.3f}n to={stop * 1e9:.3f}n")
        measures.append(f'echo "q_{part} = $&q_{part}"')
    saves = [index for index in range(controls[0], ends[0]) if lines[index].split()[:1] == ["save"]]
    if len(saves) != 1:
        raise SplitError("deck's control section has no single save line")
    lines[saves[0]] += " " + " ".join(f"i(vq_{part})" for part in splitter.rails)

    copies = [line for body in splitter.copies.values() for line in body]
    deck = (lines[:sources[0] + 1] + ammeters + lines[sources[0] + 1:controls[0]]
            + ["* split copies of the macro's blocks"] + copies + [""]
            + lines[controls[0]:ends[0]] + measures + lines[ends[0]:])
    return "\n".join(deck) + "\n", splitter.rails, (start, stop)


#------------------------------------------------------------------------------
# Results
#------------------------------------------------------------------------------

def read_log(text, parts):
    """Charge of each part in coulombs and the copy's idd_ua, from its log."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(q_\w+|idd_ua)\s*=\s*(\S+)\s*$", line)
        if match:
            name = match[1]
            if name in found:
                raise SplitError(f"{name} printed twice")
            try:
                found[name] = float(match[2])
            except ValueError:
                raise SplitError(f"{name} is {match[2]}, not a number") from None
            if not math.isfinite(found[name]):
                raise SplitError(f"{name} is not finite")
    missing = [name for name in [f"q_{part}" for part in parts] + ["idd_ua"] if name not in found]
    if missing:
        raise SplitError("log prints no " + ", ".join(missing))
    return {part: found[f"q_{part}"] for part in parts}, found["idd_ua"]


def table(charges, idd_ua, window):
    """pC an operation of each part, the wells and capacitors left on VDD,
    the sum and the copy's own figure."""
    operations = (window[1] - window[0]) / OPERATION
    parts = {part: 1e12 * charge / operations for part, charge in charges.items()}
    total = idd_ua * 1e-6 * OPERATION * 1e12
    parts[WELLS] = total - sum(parts.values())
    return parts, total


def group_of(part):
    if part == WELLS:
        return WELLS_GROUP
    for group, _, members in BUDGET:
        if part in members:
            return group
    raise SplitError(f"part {part} is in no line of the budget")


def write_csv(parts, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "part", "charge_pc"])
        for part, charge in parts.items():
            writer.writerow([group_of(part), part, f"{charge:.6f}"])


def read_csv(path):
    """Charge by budget line from a split's CSV, in the order of the budget."""
    groups = {group: 0.0 for group, _, _ in BUDGET} | {WELLS_GROUP: 0.0}
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SplitError(f"cannot read {path}: {error.strerror}") from None
    if not rows or set(rows[0]) != {"group", "part", "charge_pc"}:
        raise SplitError(f"{path} is not a charge split")
    for row in rows:
        if row["group"] not in groups or group_of(row["part"]) != row["group"]:
            raise SplitError(f"{path}: part {row['part']} in line {row['group']}")
        try:
            charge = float(row["charge_pc"])
        except ValueError:
            raise SplitError(f"{path}: charge of {row['part']} is {row['charge_pc']}") from None
        if not math.isfinite(charge):
            raise SplitError(f"{path}: charge of {row['part']} is not finite")
        groups[row["group"]] += charge
    return groups


def report(parts, total, reference=None):
    lines = [f"{'part':32s} {'pC/op':>8s}"]
    lines += [f"{part:32s} {charge:8.3f}" for part, charge in parts.items()]
    lines += ["", f"{'line of the budget':32s} {'budget':>8s} {'pC/op':>8s}"]
    for group, budget, members in BUDGET:
        lines.append(f"{group:32s} {budget:8.2f} {sum(parts.get(part, 0.0) for part in members):8.3f}")
    lines.append(f"{WELLS_GROUP:32s} {'':8s} {parts[WELLS]:8.3f}")
    lines.append(f"{'sum of the parts':32s} {sum(budget for _, budget, _ in BUDGET):8.2f} "
                 f"{sum(parts.values()):8.3f}")
    lines.append(f"{'idd_ua of the copy':32s} {'':8s} {total:8.3f}")
    if reference is not None:
        lines.append(f"{'idd_ua of the run':32s} {'':8s} {reference:8.3f}")
    return "\n".join(lines)


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def run_figure(log, name):
    for line in log.splitlines():
        match = re.match(rf"^\s*{name}\s*=\s*(\S+)\s*$", line)
        if match:
            return float(match[1])
    return None


def spice_init(folder):
    for parent in [folder, *folder.parents]:
        if (parent / "spice" / ".spiceinit").is_file():
            return parent / "spice"
    raise SplitError(f"no spice/.spiceinit above {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="folder of an lp_current run, with run.sp and cells.spice")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "split")
    parser.add_argument("--deck-only", action="store_true", help="write the split deck and stop")
    args = parser.parse_args(argv)

    try:
        folder = args.run.resolve()
        deck_path = folder / "run.sp"
        if not deck_path.is_file():
            raise SplitError(f"{deck_path} is missing")
        kit_root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
        deck, parts, window = split_deck(deck_path.read_text(), folder, kit_root)
        args.out.mkdir(parents=True, exist_ok=True)
        (args.out / "run.sp").write_text(deck)
        print(f"{args.out / 'run.sp'}: {len(parts)} rails")
        if args.deck_only:
            return 0

        environment = os.environ | {"SPICE_USERINIT_DIR": str(spice_init(folder)), "OMP_NUM_THREADS": "1"}
        with open(args.out / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT)
        text = (args.out / "run.log").read_text()
        if result.returncode != 0:
            raise SplitError(f"ngspice stopped with {result.returncode}, see {args.out / 'run.log'}")
        charges, idd_ua = read_log(text, parts)
        split, total = table(charges, idd_ua, window)
        reference = None
        if (folder / "run.log").is_file():
            reference = run_figure((folder / "run.log").read_text(), "idd_ua")
        print(report(split, total, reference))
        write_csv(split, args.out / "charge_split.csv")

        # The parts are held to the run's own figure where the folder has its
        # log, since the ammeters change the matrix the solver sees.
        figure = total if reference is None else reference * 1e-6 * OPERATION * 1e12
        if abs(sum(split.values()) - figure) > SUM_TOLERANCE * abs(figure):
            raise SplitError(f"parts sum to {sum(split.values()):.4f} pC against {figure:.4f} pC")
        if abs(split[WELLS]) > WELLS_LIMIT * abs(figure):
            raise SplitError(f"{split[WELLS]:.3f} pC stayed on VDD outside the rails")
    except SplitError as error:
        print(f"charge_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
