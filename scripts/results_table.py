#!/usr/bin/env python3
#------------------------------------------------------------------------------
# results_table.py  results table of a sign-off run, for the README
#------------------------------------------------------------------------------
"""Prints the README's results table from a run's spec/values.csv.

Each row of the configuration gets its limit, the least, typical and greatest
value over the corners (over every sample for a mismatch row), the netlist the
value came from, and its state. A row with no value is printed as not measured.

The run labels a value by the netlist of the bench as a whole, so a bench that
places an extracted block among schematic ones reads 'schematic'. The netlist
column therefore also names each block whose extracted subcircuit the bench's
own cells.spice in the run folder holds (Magic heads it '* NAME, extracted by').
"""
import argparse
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def fail(message):
    sys.exit(f"results_table: {message}")


def rows(config):
    """[[spec]] rows of a configuration and the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    include = data.get("include")
    if include:
        found += rows(ROOT / include)
    return found + data.get("spec", [])


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def met(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def extracted_blocks(run, bench):
    """Blocks whose extracted subcircuit the bench's runs simulated, in order."""
    names = set()
    for cells in (run / "spec" / bench).glob("*/cells.spice"):
        names.update(re.findall(r"^\* (\S+), extracted by ", cells.read_text(), re.M))
    return sorted(names)


def table(spec_rows, values, run=None):
    lines = ["| Row | Limit | Least | Typical | Greatest | Unit | Netlist | State |",
             "|---|---|---|---|---|---|---|---|"]
    for row in spec_rows:
        name = row["name"]
        got = values.get(name, [])
        if not got:
            lines.append(f"| {name} | {limit(row)} | | | | {row.get('unit', '')} | | not measured |")
            continue
        numbers = [v for _, v, _ in got]
        typical = [v for where, v, _ in got if where.split(",")[0].split(" ")[0] == "typ"]
        state = "met" if all(met(row, v) for v in numbers) else "missed"
        if row.get("stretch"):
            state += " (stretch)"
        netlist = sorted({n for _, _, n in got})
        drawn = extracted_blocks(run, row["figure"].split(".")[0]) if run else []
        if drawn:
            netlist = [f"{', '.join(netlist)} with extracted {' and '.join(drawn)}"]
        typ_text = f"{typical[0]:.4g}" if len(typical) == 1 else ""
        lines.append(f"| {name} | {limit(row)} | {min(numbers):.4g} | {typ_text} | {max(numbers):.4g} "
                     f"| {row.get('unit', '')} | {', '.join(netlist)} | {state} |")
    return "\n".join(lines)


def read_values(path):
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            fail(f"{path} has no row, where, value and netlist columns")
        for record in reader:
            try:
                number = float(record["value"])
            except (TypeError, ValueError):
                fail(f"{path}: value '{record['value']}' of row {record['row']} is not a number")
            values.setdefault(record["row"], []).append((record["where"], number, record["netlist"]))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", type=pathlib.Path, nargs="?",
                        default=ROOT / "build" / "signoff" / "logram" / "spec" / "values.csv")
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / "signoff" / "logram.toml")
    args = parser.parse_args(argv)
    if not args.values.exists():
        fail(f"no {args.values}; run signoff first")
    run = args.values.resolve().parent.parent
    print(table(rows(args.config), read_values(args.values), run))


if __name__ == "__main__":
    main()
