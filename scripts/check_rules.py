#!/usr/bin/env python3
#------------------------------------------------------------------------------
# check_rules.py  latch-up tie distance and wide-metal spacing
#------------------------------------------------------------------------------
"""Measures LU.b and the wide-metal spacing rules of SG13G2 on a GDS.

LU.b is taken strictly here: every part of an N+ Activ outside NWell must lie
within 20 um of a substrate tie, where the kit's deck passes a region that
touches the grown tie anywhere. The spacing rules are also held between two
wide lines, which the kit's KLayout deck passes at any spacing because its
check is shielded by the wide copy of each line.
"""
import argparse
import sys

import klayout.db as db

#------------------------------------------------------------------------------
# Layers (sg13g2.lyp) and rules, lengths in um
#------------------------------------------------------------------------------

ACTIV = (1, 0)
PSD   = (14, 0)
NWELL = (31, 0)

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# name, metal, wider than, parallel run above, minimum space
SPACING = [
    ("M1.e",   "Metal1",    0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.0, 10.0, 0.60),
    *[(f"M{n}.e", f"Metal{n}", 0.39,  1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0,  50.0, 5.00),
]

LATCHUP_DISTANCE = 20.0
LATCHUP_STEP     = 0.5


#------------------------------------------------------------------------------
# Measurement
#------------------------------------------------------------------------------


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def latchup(layout, top):
    """N+ Activ outside NWell farther than 20 um from every P+ tie outside NWell."""
    activ, psd, well = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - well
    reach = (activ & psd) - well
    step = round(LATCHUP_STEP / layout.dbu)
    for _ in range(round(LATCHUP_DISTANCE / LATCHUP_STEP)):
        reach = reach.sized(step, step, 1)
    return (nplus - reach).merged().count()


def spacing(layout, top, metal, width, run, space):
    """Gaps narrower than space beside the parts of a line wider than width, each counted once."""
    lines = region(layout, top, METALS[metal])
    half = round(width / 2 / layout.dbu)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return 0
    # Shielding is off: with it, two wide lines facing each other hide their own
    # edges behind the wide copy and pass at any spacing.
    pairs = lines.separation_check(wide, round(space / layout.dbu), False, db.Metrics.Euclidian, None,
                                   round(run / layout.dbu) + 1, None, False)
    return pairs.polygons(1).merged().count()


def measure(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if not tops:
        raise ValueError("no cell in the file")
    counts = {"LU.b": 0}
    counts.update({rule[0]: 0 for rule in SPACING})
    for top in tops:
        counts["LU.b"] += latchup(layout, top)
        for name, metal, width, run, space in SPACING:
            counts[name] += spacing(layout, top, metal, width, run, space)
    return counts


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    failed = False
    for path in args.gds:
        try:
            counts = measure(path)
        except Exception as error:
            print(f"{path}: cannot read: {error}")
            failed = True
            continue
        print(f"{path}:")
        for name, count in counts.items():
            print(f"  {name:8s} {count}")
        failed |= any(counts.values())
    print("rules: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
