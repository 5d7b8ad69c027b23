#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# choose.py  cell and periphery sizes from the sizing tables
# -----------------------------------------------------------------------------
import argparse
import csv
import math
import os
import sys

CORNERS = ["typ", "slow", "fast", "sf", "fs"]
ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

ACCESS_WIDTH     = 0.30      # the floor that keeps the half path at 0.15 um
READ_MIN_UA      = 15.0
READ_MAX_UA      = 40.0
RATIO_TOLERANCE  = 0.05
PULLUP_SHARE     = 0.40      # of the access current at VDD/2, slow and sf
MIXED_MARGIN_V   = 0.20
PRECHARGE_NS     = 1.25      # half of the 2.5 ns restore budget
DRIVER_FALL_NS   = 0.40
DRIVER_RISE_NS   = 1.00


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# table loading
# ------------------------------------------------------------------------------
def load(folder, name, fields):
    path = os.path.join(folder, name + ".csv")
    if not os.path.isfile(path):
        raise TableError(f"missing table {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != fields:
            raise TableError(f"{path}: expected columns {','.join(fields)}, found {header}")
        rows = []
        for number, row in enumerate(reader, start=2):
            if len(row) != len(fields):
                raise TableError(f"{path}:{number}: expected {len(fields)} values")
            try:
                values = [float(value) for value in row]
            except ValueError:
                raise TableError(f"{path}:{number}: not a number in {row}") from None
            if not all(math.isfinite(value) for value in values):
                raise TableError(f"{path}:{number}: non-finite value")
            rows.append(dict(zip(fields, values)))
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def load_corners(folder, stem, fields):
    return {corner: load(folder, f"{stem}_{corner}", fields) for corner in CORNERS}


def keyed(rows, key):
    return {row[key]: row for row in rows}


def common_keys(tables, key):
    sets = [set(keyed(rows, key)) for rows in tables.values()]
    return sorted(set.intersection(*sets))


# ------------------------------------------------------------------------------
# bitcell access length
# ------------------------------------------------------------------------------
def choose_access(read):
    for length in common_keys(read, "access_l_um"):
        rows = {corner: keyed(read[corner], "access_l_um")[length] for corner in read}
        currents = [row["cell_ua"] for row in rows.values()]
        ratios = [row["ratio"] for row in rows.values()]
        if (min(currents) >= READ_MIN_UA and max(currents) <= READ_MAX_UA
                and max(abs(ratio - 0.5) for ratio in ratios) <= RATIO_TOLERANCE):
            return length, rows
    raise TableError("no access length keeps the read current within "
                     f"{READ_MIN_UA:g} to {READ_MAX_UA:g} uA and the ratio within 0.5 +- {RATIO_TOLERANCE:g}")


# ------------------------------------------------------------------------------
# bitcell pull-up length
# ------------------------------------------------------------------------------
def choose_pullup(write, access_length):
    rows = {corner: [row for row in write[corner] if row["access_l_um"] == access_length]
            for corner in write}
    if not all(rows.values()):
        raise TableError(f"write tables hold no rows at access l={access_length:g}u")
    for length in common_keys(rows, "pullup_l_um"):
        picked = {corner: keyed(rows[corner], "pullup_l_um")[length] for corner in rows}
        shares = {corner: picked[corner]["pullup_ua"] / picked[corner]["access_ua"]
                  for corner in ("slow", "sf")}
        margins = {corner: picked[corner]["mixed_high_v"] - picked[corner]["trip_v"]
                   for corner in ("slow", "fs")}
        if max(shares.values()) <= PULLUP_SHARE and min(margins.values()) >= MIXED_MARGIN_V:
            return length, shares, margins
    raise TableError(f"no pull-up length is at most {PULLUP_SHARE:g} of the access current "
                     f"with {MIXED_MARGIN_V:g} V of mixed-pair margin")


# ------------------------------------------------------------------------------
# precharge and driver widths
# ------------------------------------------------------------------------------
def choose_width(tables, column, limit, corners):
    for width in common_keys(tables, "width_um"):
        times = {corner: keyed(tables[corner], "width_um")[width][column] for corner in corners}
        if max(times.values()) <= limit:
            return width, times
    raise TableError(f"no width gives {column} within {limit:g} ns at {', '.join(corners)}")


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------
def choose(folder):
    read = load_corners(folder, "read", ["access_l_um", "cell_ua", "ref_ua", "ratio"])
    write = load_corners(folder, "write", ["access_l_um", "pullup_l_um", "access_ua",
                                           "pullup_ua", "trip_v", "mixed_high_v"])
    precharge = load_corners(folder, "precharge", ["width_um", "restore_ns"])
    driver = load_corners(folder, "driver", ["width_um", "fall_ns", "rise_ns"])

    access, read_rows = choose_access(read)
    pullup, shares, margins = choose_pullup(write, access)
    precharge_width, restore = choose_width(precharge, "restore_ns", PRECHARGE_NS, ["slow", "fast"])
    fall_width, fall = choose_width(driver, "fall_ns", DRIVER_FALL_NS, ["slow", "sf"])
    rise_width, rise = choose_width(driver, "rise_ns", DRIVER_RISE_NS, ["slow", "sf"])

    currents = ", ".join(f"{read_rows[c]['cell_ua']:.1f} uA at {c}" for c in CORNERS)
    ratios = [read_rows[c]["ratio"] for c in CORNERS]
    return [
        f"bitcell access w={ACCESS_WIDTH:.2f}u l={access:.2f}u: read current {currents}",
        f"bitcell pull-down w={3 * ACCESS_WIDTH:.2f}u l=0.13u: three times the access width",
        f"bitcell pull-up w=0.15u l={pullup:.2f}u: pull-up {shares['sf']:.2f} of access at sf, "
        f"{shares['slow']:.2f} at slow; mixed-pair high node {margins['fs']:.2f} V above trip at fs, "
        f"{margins['slow']:.2f} V at slow",
        f"ref_path access w={ACCESS_WIDTH / 2:.2f}u l={access:.2f}u, pull-down w={1.5 * ACCESS_WIDTH:.2f}u "
        f"l=0.13u: ratio {min(ratios):.3f} to {max(ratios):.3f} over corners",
        f"precharge w={precharge_width:.2f}u l=0.20u: restore {restore['slow']:.2f} ns at slow, "
        f"{restore['fast']:.2f} ns at fast",
        f"write_driver nmos stack w={fall_width:.2f}u: line to 10% in {fall['slow']:.2f} ns at slow, "
        f"{fall['sf']:.2f} ns at sf",
        f"write_driver pmos stack w={rise_width:.2f}u: line to 90% in {rise['slow']:.2f} ns at slow, "
        f"{rise['sf']:.2f} ns at sf",
    ]


def main():
    parser = argparse.ArgumentParser(description="print the chosen sizes")
    parser.add_argument("--tables", default=os.path.join(ROOT, "build", "sizing"))
    arguments = parser.parse_args()
    try:
        lines = choose(arguments.tables)
    except TableError as error:
        sys.exit(f"choose.py: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
