#!/usr/bin/env python3
#------------------------------------------------------------------------------
# core.py  draws the bit column and the timing column
#------------------------------------------------------------------------------
import argparse
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"

#------------------------------------------------------------------------------
# Kit layers (sg13g2.map), lengths in nm
#------------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
VIA3    = (49, 0)
METAL4  = (50, 0)
NWELL   = (31, 0)
PIN     = 2
TEXT    = 25

CUT         = 160   # contact side
VIA         = 190   # Via1 to Via3 side
CUT_GATE    = 150   # contact to gate edge, above Cnt.f so the dogbone clears Gat.d
ACTIV_CUT   = 70    # Activ around a contact
ENDCAP      = 50    # metal beyond a cut
POLY_CAP    = 180   # gate end cap
STUB        = 200   # Metal2 riser width
STUB_GAP    = 410   # riser centre to riser centre within a device
DEVICE_GAP  = 500   # riser centre to riser centre between devices
PAD         = 720   # length of a stacked via's pads, for the 0.144 um2 of M2.d to M4.d
SQUARE      = 380   # side of a square Metal3 pad, for the same area
TRACK       = 200   # Metal3 track width
TRACK_PITCH = 440
WIDE_PITCH  = 640
TRACK_GAP   = 520   # riser to riser across a break in a track row
M1_TRACK    = 210   # Metal1 track width in a tile's channel
M1_PITCH    = 500   # a riser from the row above clears one from below at the next track
LINE        = 200   # Metal4 column line width
SPUR        = 200   # Metal4 width of a net shared by stripes
SLOT_PITCH  = 500
STRIPE_GAP  = 300
WIDTH       = 11600 # block width; devices, risers and shared nets stay inside
SIDE        = 100   # a row starts here, so a leading well tie's NWell starts at the side
FINGER      = 1000  # widest finger, wider devices are folded
QUIET       = ("bl", "blb", "ref_and", "ref_nor", "tbl")
TAP         = 360   # tap Activ side
TAP_EVERY   = 12000 # substrate tie spacing, below LU.b's 20 um
WELL_MARGIN = 400   # NWell around P+ Activ and the N+ tie
WELL_SPACE  = 620   # NW.b
PSD_MARGIN  = 300   # pSD around a PMOS gate, pSD.i

# Control nets run across the column on Metal3 from side to side, so that the
# columns of the array join them by abutment.
ACROSS = {"rwl", "pre_n", "sa_pre_n", "set", "we", "we_n", "ld_cmp", "ld_rd"} | {f"wl{k}" for k in range(16)}

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

#------------------------------------------------------------------------------
# Netlist reading
#------------------------------------------------------------------------------


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+.\deE]+)([fpnum]?)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in pathlib.Path(path).read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "parts": []}
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current["parts"].append({"name": words[0], "model": nodes[-1], "nodes": nodes[:-1], "params": params})
    return subckts


def flatten(subckts, name, nets, prefix=""):
    """Devices and kit cells of one subcircuit, with nets named from the level above."""
    body = subckts[name]
    local = dict(zip(body["ports"], nets))
    found = []
    for part in body["parts"]:
        mapped = [local.get(node, f"{prefix}{node}") for node in part["nodes"]]
        path = f"{prefix}{part['name'].lower()}"
        if part["model"] in MODELS:
            drain, gate, source, bulk = mapped
            assert bulk == {"n": "vss", "p": "vdd"}[MODELS[part["model"]]], f"{path}: body on {bulk}"
            found.append({"name": path, "kind": MODELS[part["model"]], "d": drain, "g": gate, "s": source, "b": bulk,
                          "w": round(si(part["params"]["w"]) * 1e9), "l": round(si(part["params"]["l"]) * 1e9)})
        elif part["model"] in subckts:
            found += flatten(subckts, part["model"], mapped, path + "_")
        else:
            found.append({"name": path, "kind": "cell", "model": part["model"], "nets": mapped})
    return found


def pick(devices, *names):
    """Devices whose path starts with one of the instance names."""
    wanted = [name.lower() for name in names]
    return [device for device in devices if any(device["name"] == w or device["name"].startswith(w + "_") for w in wanted)]


def split(device, fingers):
    """Fingers on a 10 nm grid whose widths add up to the device's."""
    widths = [device["w"] // fingers // 10 * 10] * fingers
    for k in range((device["w"] - sum(widths)) // 10):
        widths[k % fingers] += 10
    assert sum(widths) == device["w"], f"{device['name']}: width off the 10 nm grid"
    return [dict(device, name=f"{device['name']}_f{k}", w=width) for k, width in enumerate(widths)]


def dummy(device):
    rail = "vss" if device["kind"] == "n" else "vdd"
    return dict(device, name=device["name"] + "_dummy", d=rail, g=rail, s=rail)


#------------------------------------------------------------------------------
# Drawing primitives
#------------------------------------------------------------------------------


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.metal2 = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.box(layer, x - side // 2, y - side // 2, x + side - side // 2, y + side - side // 2)

    def stack(self, x, y, down=False):
        """Via2 and Via3 on Via1 at (x, y), with pads long enough for the area rules."""
        low, high = (y - PAD + VIA // 2 + ENDCAP, y + VIA // 2 + ENDCAP) if down else (y - VIA // 2 - ENDCAP, y + PAD - VIA // 2 - ENDCAP)
        for layer in (METAL2, METAL3):
            self.box(layer, x - STUB // 2, low, x + STUB // 2, high)
        self.square(VIA2, x, y, VIA)
        self.square(VIA3, x, y, VIA)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=TEXT))
        self.box((layer[0], PIN), x - 90, y - 90, x + 90, y + 90)


#------------------------------------------------------------------------------
# One transistor: gate along y, source left, drain right, risers on Metal2
#------------------------------------------------------------------------------


def mos_frame(w, l):
    """Extents and riser positions of a transistor whose gate starts at x = 0."""
    top = max(w, CUT + 2 * ACTIV_CUT)
    left_cut, right_cut = -CUT_GATE - CUT // 2, l + CUT_GATE + CUT // 2
    left = min(left_cut, l // 2 - STUB_GAP)
    right = max(right_cut, l // 2 + STUB_GAP)
    edge = CUT_GATE + CUT + ACTIV_CUT
    return {"top": top, "cuts": (left_cut, right_cut), "risers": (left, l // 2, right),
            "x0": min(left - VIA // 2 - ENDCAP, -edge), "x1": max(right + VIA // 2 + ENDCAP, l + edge),
            "gate_y": top + 385}


def draw_mos(canvas, device, x):
    """Draws the device with its gate at x; returns [(riser x, riser foot y, net)]."""
    w, l = device["w"], device["l"]
    frame = mos_frame(w, l)
    top = frame["top"]
    edge = CUT_GATE + CUT + ACTIV_CUT

    # diffusion, with a dogbone under narrow gates
    if w >= CUT + 2 * ACTIV_CUT:
        canvas.box(ACTIV, x - edge, 0, x + l + edge, w)
    else:
        canvas.box(ACTIV, x - 80, 0, x + l + 80, w)
        canvas.box(ACTIV, x - edge, 0, x - 80, top)
        canvas.box(ACTIV, x + l + 80, 0, x + l + edge, top)

    # gate and its contact
    canvas.box(GATPOLY, x, -POLY_CAP, x + l, top + 235)
    half = max(l, 300) // 2
    canvas.box(GATPOLY, x + l // 2 - half, top + 235, x + l // 2 + half, top + 535)
    canvas.square(CONT, x + l // 2, frame["gate_y"], CUT)
    canvas.square(METAL1, x + l // 2, frame["gate_y"], 320)
    canvas.square(VIA1, x + l // 2, frame["gate_y"], VIA)

    # source and drain contact columns
    count = max(1, (top - 2 * ACTIV_CUT + 180) // (CUT + 180))
    span = count * CUT + (count - 1) * 180
    first = (top - span) // 2 // 5 * 5
    foot = first + CUT // 2
    feet = []
    for cut_x, riser_x, net in zip(frame["cuts"], frame["risers"][::2], (device["s"], device["d"])):
        for k in range(count):
            canvas.square(CONT, x + cut_x, first + CUT // 2 + k * (CUT + 180), CUT)
        low = min(first - ENDCAP, foot - VIA // 2 - ENDCAP) - 100
        high = max(first + span + ENDCAP, foot + VIA // 2 + ENDCAP)
        canvas.box(METAL1, x + min(cut_x - CUT // 2 - ENDCAP, riser_x - VIA // 2 - ENDCAP), low,
                   x + max(cut_x + CUT // 2 + ENDCAP, riser_x + VIA // 2 + ENDCAP), high)
        canvas.square(VIA1, x + riser_x, foot, VIA)
        feet.append((x + riser_x, foot - VIA // 2 - ENDCAP, net))
    feet.insert(1, (x + l // 2, frame["gate_y"] - VIA // 2 - ENDCAP, device["g"]))
    return feet


def terminals(device):
    if "gates" in device:
        return {net for net in device["nodes"] if net} | {net for _, net in device["gates"]}
    return {device["d"], device["g"], device["s"]}


def frame_of(device):
    """Frame of a single device or of a chain; risers and their nets left to right."""
    if "gates" not in device:
        frame = mos_frame(device["w"], device["l"])
        return dict(frame, nets=(device["s"], device["g"], device["d"]))
    gates, nodes = device["gates"], device["nodes"]
    top = max(device["w"], CUT + 2 * ACTIV_CUT)
    edge = CUT_GATE + CUT + ACTIV_CUT
    centres = [gates[0][0] // 2]
    for k in range(1, len(gates)):
        longest = max(gates[k - 1][0], gates[k][0])
        pitch = max(2 * STUB_GAP, longest + 2 * CUT_GATE + CUT) if nodes[k] else max(DEVICE_GAP, longest + 180)
        centres.append(centres[-1] + (pitch + 4) // 5 * 5)
    starts = [centre - l // 2 for centre, (l, _) in zip(centres, gates)]
    ends = [start + l for start, (l, _) in zip(starts, gates)]
    left_cut, right_cut = starts[0] - CUT_GATE - CUT // 2, ends[-1] + CUT_GATE + CUT // 2
    left, right = min(left_cut, centres[0] - STUB_GAP), max(right_cut, centres[-1] + STUB_GAP)
    risers, nets, cuts = [left], [nodes[0]], [(left_cut, left, nodes[0])]
    for k, (centre, (_, gate)) in enumerate(zip(centres, gates)):
        if k and nodes[k]:
            middle = (centres[k - 1] + centre) // 2
            risers.append(middle)
            nets.append(nodes[k])
            cuts.append((middle, middle, nodes[k]))
        risers.append(centre)
        nets.append(gate)
    risers.append(right)
    nets.append(nodes[-1])
    cuts.append((right_cut, right, nodes[-1]))
    return {"top": top, "risers": tuple(risers), "nets": tuple(nets), "cuts": cuts, "centres": centres,
            "starts": starts, "ends": ends, "x0": min(left - VIA // 2 - ENDCAP, starts[0] - edge),
            "x1": max(right + VIA // 2 + ENDCAP, ends[-1] + edge), "gate_y": top + 385}


def draw_chain(canvas, device, x):
    """Gates in a row on one diffusion; a node shared by two gates and nothing else
    has no contact. Returns the risers as draw_mos does."""
    frame = frame_of(device)
    top, w = frame["top"], device["w"]
    edge = CUT_GATE + CUT + ACTIV_CUT
    starts, ends = frame["starts"], frame["ends"]

    # diffusion, widened at the contacts under narrow gates
    if w >= CUT + 2 * ACTIV_CUT:
        canvas.box(ACTIV, x + starts[0] - edge, 0, x + ends[-1] + edge, w)
    else:
        canvas.box(ACTIV, x + starts[0] - 80, 0, x + ends[-1] + 80, w)
        canvas.box(ACTIV, x + starts[0] - edge, 0, x + starts[0] - 80, top)
        canvas.box(ACTIV, x + ends[-1] + 80, 0, x + ends[-1] + edge, top)
        for k in range(1, len(starts)):
            if device["nodes"][k]:
                canvas.box(ACTIV, x + ends[k - 1] + 80, 0, x + starts[k] - 80, top)

    # gates and their contacts
    feet = []
    for start, end, centre, (l, net) in zip(starts, ends, frame["centres"], device["gates"]):
        canvas.box(GATPOLY, x + start, -POLY_CAP, x + end, top + 235)
        half = max(l, 300) // 2
        canvas.box(GATPOLY, x + centre - half, top + 235, x + centre + half, top + 535)
        canvas.square(CONT, x + centre, frame["gate_y"], CUT)
        canvas.square(METAL1, x + centre, frame["gate_y"], 320)
        canvas.square(VIA1, x + centre, frame["gate_y"], VIA)
        feet.append((x + centre, frame["gate_y"] - VIA // 2 - ENDCAP, net))

    # contacted nodes
    count = max(1, (top - 2 * ACTIV_CUT + 180) // (CUT + 180))
    span = count * CUT + (count - 1) * 180
    first = (top - span) // 2 // 5 * 5
    foot = first + CUT // 2
    for cut_x, riser_x, net in frame["cuts"]:
        for k in range(count):
            canvas.square(CONT, x + cut_x, first + CUT // 2 + k * (CUT + 180), CUT)
        low = min(first - ENDCAP, foot - VIA // 2 - ENDCAP) - 100
        high = max(first + span + ENDCAP, foot + VIA // 2 + ENDCAP)
        canvas.box(METAL1, x + min(cut_x - CUT // 2 - ENDCAP, riser_x - VIA // 2 - ENDCAP), low,
                   x + max(cut_x + CUT // 2 + ENDCAP, riser_x + VIA // 2 + ENDCAP), high)
        canvas.square(VIA1, x + riser_x, foot, VIA)
        feet.append((x + riser_x, foot - VIA // 2 - ENDCAP, net))
    return feet


def chains(devices, everything, ports):
    """Pairs of equal-width devices of a group drawn on one diffusion: two in series
    whose shared node goes nowhere else lose that node's contact, two on the same
    supply share its contact."""
    uses = {}
    for device in everything:
        for terminal in "dgs":
            uses.setdefault(device[terminal], []).append(terminal)
    inner = {net for net, where in uses.items() if len(where) == 2 and "g" not in where and net not in ports}
    single = [d for d in devices if "line" not in d and not re.search(r"_f\d+|_dummy", d["name"]) and d["w"] <= FINGER]
    merged, taken = [], set()
    for shared_kind in ("inner", "supply"):
        for a in single:
            for b in single:
                if a is b or id(a) in taken or id(b) in taken or a["kind"] != b["kind"] or a["w"] != b["w"]:
                    continue
                shared = ({a["s"], a["d"]} & {b["s"], b["d"]})
                shared = {net for net in shared if (net in inner) == (shared_kind == "inner")
                          and (shared_kind == "inner" or net in ("vss", "vdd"))}
                if not shared:
                    continue
                net = shared.pop()
                if len(({a["s"], a["d"], b["s"], b["d"]} - {net}) & set(QUIET)) > 1:
                    continue
                outer_a = a["s"] if a["d"] == net else a["d"]
                outer_b = b["s"] if b["d"] == net else b["d"]
                merged.append({"name": a["name"] + "+" + b["name"], "kind": a["kind"], "w": a["w"],
                               "gates": [(a["l"], a["g"]), (b["l"], b["g"])],
                               "nodes": [outer_a, None if shared_kind == "inner" else net, outer_b],
                               "s": outer_a, "d": outer_b, "g": a["g"]})
                taken |= {id(a), id(b)}
    return [d for d in devices if id(d) not in taken] + merged


def draw_tap(canvas, kind, x, net):
    """A substrate tie (P+) or well tie (N+) centred on x; returns its riser."""
    canvas.box(ACTIV, x - TAP // 2, 0, x + TAP // 2, TAP)
    if kind == "ptap":
        canvas.box(PSD, x - TAP // 2 - 100, -100, x + TAP // 2 + 100, TAP + 100)
    canvas.square(CONT, x, TAP // 2, CUT)
    canvas.square(METAL1, x, TAP // 2, 320)
    canvas.square(VIA1, x, TAP // 2, VIA)
    return [(x, TAP // 2 - VIA // 2 - ENDCAP, net)]


#------------------------------------------------------------------------------
# An access device upright under its line: drain below, stacked onto the line
#------------------------------------------------------------------------------


def access_top(device):
    return device["l"] + 2 * (CUT_GATE + CUT + ACTIV_CUT)


def draw_access(canvas, device, x, source_to, gate_to):
    """Channel along the line at x, drain contact at the foot; the source is jogged on
    Metal1 to source_to and the gate run out on poly to a contact at gate_to. Returns
    the risers."""
    w, l = device["w"], device["l"]
    pad = CUT // 2 + ACTIV_CUT
    end = CUT + 2 * ACTIV_CUT
    top = access_top(device)
    gate_low = end + CUT_GATE - ACTIV_CUT
    middle = gate_low + l // 2

    # diffusion, widened at the contacts
    canvas.box(ACTIV, x - w // 2, 0, x + w - w // 2, top)
    canvas.box(ACTIV, x - pad, 0, x + pad, end)
    canvas.box(ACTIV, x - pad, top - end, x + pad, top)

    # gate, and its run out to the contact
    reach = max(w // 2, pad) + POLY_CAP
    canvas.box(GATPOLY, x - reach, gate_low, x + reach, gate_low + l)
    canvas.box(GATPOLY, min(x, gate_to - 150), middle - 150, max(x, gate_to + 150), middle + 150)
    canvas.square(CONT, gate_to, middle, CUT)
    canvas.square(METAL1, gate_to, middle, 320)
    canvas.square(VIA1, gate_to, middle, VIA)

    # drain under the line
    canvas.square(CONT, x, end // 2, CUT)
    canvas.box(METAL1, x - VIA // 2 - ENDCAP, end // 2 - VIA // 2 - ENDCAP, x + VIA // 2 + ENDCAP, end // 2 + VIA // 2 + 2 * ENDCAP)
    canvas.square(VIA1, x, end // 2, VIA)

    # source, jogged to its riser
    canvas.square(CONT, x, top - end // 2, CUT)
    canvas.box(METAL1, min(x, source_to) - VIA // 2 - ENDCAP, top - end // 2 - VIA // 2 - ENDCAP,
               max(x, source_to) + VIA // 2 + ENDCAP, top - end // 2 + VIA // 2 + ENDCAP)
    canvas.square(VIA1, source_to, top - end // 2, VIA)

    foot = VIA // 2 + ENDCAP
    return [(x, end // 2 - foot, device["d"]), (source_to, top - end // 2 - foot, device["s"]),
            (gate_to, middle - foot, device["g"])]


#------------------------------------------------------------------------------
# A stripe: one row of devices under a channel of Metal3 tracks
#------------------------------------------------------------------------------


def fold(device):
    return split(device, -(-device["w"] // FINGER)) if device["w"] > FINGER else [device]


def turned(device):
    if "gates" in device:
        return dict(device, gates=device["gates"][::-1], nodes=device["nodes"][::-1], s=device["d"], d=device["s"])
    return dict(device, s=device["d"], d=device["s"])


def arrange(head, devices, below=()):
    """Devices after head in an order that keeps each net's devices together: each next
    device shares the most signal nets with those placed last, or, when a row below is
    given, the devices follow the mean place of their nets there."""
    signals = lambda device: terminals(device) - {"vss", "vdd"}
    if below:
        where = {}
        for index, device in enumerate(below):
            for net in signals(device):
                where.setdefault(net, []).append(index)
        def place(device):
            spots = [spot for net in signals(device) for spot in where.get(net, [])]
            return sum(spots) / len(spots) if spots else len(below)
        return head + sorted(devices, key=place)
    order, left = list(head), list(devices)
    while left:
        recent = set().union(*[signals(device) for device in order[-2:]]) if order else set()
        best = max(left, key=lambda device: (len(signals(device) & recent), -left.index(device)))
        order.append(best)
        left.remove(best)
    return order


def place_rows(devices, lines, defer=True):
    """Rows of items that fit the block: access devices under their lines, then the NMOS
    and the PMOS group, each opened by its tie. A device that does not fit opens a row."""
    access = [d for d in devices if "line" in d]
    free = [finger for d in devices if "line" not in d for finger in fold(d)]
    quiet = [d for d in free if terminals(d) & set(QUIET) or d["name"].endswith("_dummy")]
    quiet.sort(key=lambda d: min([lines[net] for net in terminals(d) if net in lines] or [0]))
    rest = [d for d in free if d not in quiet]
    order = arrange([d for d in quiet if d["kind"] == "n"], [d for d in rest if d["kind"] == "n"])
    order += arrange([d for d in quiet if d["kind"] == "p"], [d for d in rest if d["kind"] == "p"], order)
    rows = []

    def open_row(items, cursor):
        rows.append({"items": items, "cursor": cursor, "riser": -10**9, "tie": -10**9, "kind": None})

    def put(row, device):
        cursor, riser, tie, kind = row["cursor"], row["riser"], row["tie"], row["kind"]
        added = []
        if defer and kind is None and len(rows) == 1 and terminals(device) & set(lines):
            # The tie of a row that starts on the lines is placed last, in a gap, so
            # that the first device can still reach the leftmost line.
            row["pending"] = "ptap" if device["kind"] == "n" else "ntap"
            kind, tie = device["kind"], cursor
        if device["kind"] != kind or (kind == "n" and cursor - tie > TAP_EVERY):
            if kind is not None and device["kind"] != kind:
                cursor += 1000
            name = "ptap" if device["kind"] == "n" else "ntap"
            centre = max(cursor + 300 + TAP // 2, riser + DEVICE_GAP)
            added.append({"tie": name, "x": centre})
            riser = tie = centre
            cursor = centre + TAP // 2 + (300 if name == "ptap" else 400)
        # A drain or source on a sensed line is moved right until its riser stands
        # under the line, where it is stacked onto it and needs no track. The device
        # is turned round if that lands it sooner.
        choices = []
        for variant in (device, turned(device)):
            frame = frame_of(variant)
            least = max(cursor + 250 - frame["x0"], riser + DEVICE_GAP - frame["risers"][0])
            least = (least + 4) // 5 * 5
            choices.append((10**9, least, variant, frame))
            for net, offset in ((frame["nets"][-1], frame["risers"][-1]), (frame["nets"][0], frame["risers"][0])):
                if net in lines and lines[net] - offset >= least:
                    choices.append((lines[net] - offset, lines[net] - offset, variant, frame))
        landing = [choice for choice in choices if choice[0] < 10**9]
        _, x, device, frame = min(landing or choices[:1], key=lambda choice: choice[1])
        if x + frame["x1"] > WIDTH - WELL_MARGIN - SIDE:
            return False
        added.append({"device": device, "x": x, "frame": frame})
        row.update(items=row["items"] + added, cursor=x + frame["x1"], riser=x + frame["risers"][-1],
                   tie=tie, kind=device["kind"])
        return True

    start = max((max(d["line"], d["source_to"], d["gate_to"]) + 400 for d in access), default=SIDE)
    open_row([{"access": d, "frame": {"gate_y": 0, "top": access_top(d)}} for d in access], start)
    for device in order:
        if not put(rows[-1], device):
            open_row([], SIDE)
            assert put(rows[-1], device), f"{device['name']}: wider than the block"
    for row in rows:
        if row.get("pending"):
            spot = tie_spot(row["items"])
            if spot is None:
                return place_rows(devices, lines, defer=False)
            row["items"].append({"tie": row["pending"], "x": spot})
    return [row["items"] for row in rows if row["items"]]


def tie_spot(items):
    """Centre of the leftmost gap in a row that takes a tie."""
    devices = sorted((item["x"] + item["frame"]["x0"], item["x"] + item["frame"]["x1"],
                      [item["x"] + offset for offset in item["frame"]["risers"]]) for item in items if "device" in item)
    risers = [x for _, _, places in devices for x in places]
    edges = [(-10**9, SIDE - 200)] + [(x0, x1) for x0, x1, _ in devices] + [(WIDTH - WELL_MARGIN - SIDE + 250, 10**9)]
    for (_, left), (right, _) in zip(edges, edges[1:]):
        for centre in range(left + 250 + 280, right - 250 - 280 + 1, 10):
            if all(abs(centre - x) >= DEVICE_GAP for x in risers):
                return centre
    return None


def nets_of(items):
    nets = set()
    for item in items:
        device = item.get("device") or item.get("access")
        if device:
            nets |= terminals(device)
        else:
            nets.add("vss" if item["tie"] == "ptap" else "vdd")
    return nets


def pack_tracks(spans, blocked, pitch=TRACK_PITCH):
    """Track y of each net, first fit by left end from the row's foot, clear of the
    stacked pads. A quiet net (a sensed line) keeps the track places on either side
    of its own empty along its length, to keep its coupling low."""
    placed = []   # (y, low, high, quiet)
    track_y = {}
    quiet = [net for net in QUIET if net in spans]
    for net in quiet + sorted((net for net in spans if net not in quiet), key=lambda net: (spans[net] == (0, WIDTH), spans[net])):
        low, high = spans[net]
        x0, x1 = low - VIA // 2 - ENDCAP, high + VIA // 2 + ENDCAP
        y = TRACK // 2
        while True:
            lift = []
            for other, start, end, hush in placed:
                reach = 2 * TRACK_PITCH if hush or net in quiet else pitch
                margin = 600 if hush or net in quiet else TRACK_GAP
                if start <= high + margin and low <= end + margin and abs(other - y) < reach:
                    lift.append(other + reach)
            for (px0, py0, px1, py1), _ in blocked:
                if px0 < x1 + 210 and x0 < px1 + 210 and py0 < y + TRACK // 2 + 210 and y - TRACK // 2 < py1 + 210:
                    lift.append(py1 + 210 + TRACK // 2)
            if not lift:
                break
            y = max(y + 10, min(lift) // 10 * 10 + 10 if min(lift) % 10 else min(lift))
        placed.append((y, low, high, net in quiet))
        track_y[net] = y
    return track_y


def draw_stripe(canvas, items, base, here, lines_here, across, pitch=TRACK_PITCH, channel=None):
    """Draws one row at y = base under its tracks. here holds the Metal4 verticals that
    pass the row, lines_here those of the column lines, which risers may land on.
    channel holds, for a tile's own nets, the y of their Metal1 tracks under the row
    and their track slots over it. Returns the row's top, the y of each track and the
    y of the tracks over the row."""
    local = Canvas("stripe")
    risers = []
    for item in items:
        if "tie" in item:
            risers += draw_tap(local, item["tie"], item["x"], "vss" if item["tie"] == "ptap" else "vdd")
        elif "access" in item:
            device = item["access"]
            risers += draw_access(local, device, device["line"], device["source_to"], device["gate_to"])
        else:
            draw = draw_chain if "gates" in item["device"] else draw_mos
            risers += draw(local, item["device"], item["x"])

    # wells and implant over the PMOS group
    pmos = [item for item in items if "device" in item and item["device"]["kind"] == "p"]
    if pmos:
        tie = [item for item in items if item.get("tie") == "ntap"][0]
        left = min(item["x"] + item["frame"]["x0"] for item in pmos)
        right = max(item["x"] + item["frame"]["x1"] for item in pmos)
        height = max(item["frame"]["top"] for item in pmos)
        for side, after in ((left, tie["x"]), (tie["x"], right)):
            group = [item for item in pmos if side <= item["x"] <= after]
            if group:
                local.box(PSD, min(item["x"] + item["frame"]["x0"] for item in group) - PSD_MARGIN + 100, -PSD_MARGIN,
                          max(item["x"] + item["frame"]["x1"] for item in group) + PSD_MARGIN - 100, height + PSD_MARGIN)
        left, right = min(left, tie["x"] - TAP // 2), max(right, tie["x"] + TAP // 2)
        # A well that ends within NW.b of a side is run to it, so that it merges with
        # the well of the column beside.
        well_left, well_right = left - WELL_MARGIN, right + WELL_MARGIN
        well_left = 0 if well_left < WELL_SPACE else well_left
        well_right = WIDTH if well_right > WIDTH - WELL_SPACE else well_right
        local.box(NWELL, well_left, -WELL_MARGIN, well_right, height + WELL_MARGIN)
        assert right - tie["x"] < 18000, "PMOS group too long for one well tie"

    below, slots = channel or ({}, {})
    risers = sorted(set(risers))
    own = [riser for riser in risers if riser[2] in below or riser[2] in slots]
    risers = [riser for riser in risers if riser not in own]

    # risers on a column line of their own net are stacked onto it
    landed = [(x, foot, net) for x, foot, net in risers if x in lines_here.get(net, [])]
    risers = [riser for riser in risers if riser not in landed]
    stacks = {}
    for x, foot, net in landed:
        stacks.setdefault((x, net), []).append(foot + VIA // 2 + ENDCAP)
    blocked = stack_all(local, stacks)

    # tracks over the devices, wherever no stacked pad is in the way
    spans, full = {}, set()
    for x, _, net in risers:
        low, high = spans.get(net, (min(here.get(net, [x])), max(here.get(net, [x]))))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        spans[net] = (low, max(high, low + 600))
        if net in across:
            spans[net] = (0, WIDTH)
            full.add(net)
    track_y = pack_tracks(spans, blocked, pitch)
    reach = []
    for x, foot, net in risers:
        y = track_y[net]
        low = min(foot, y - VIA // 2 - ENDCAP)
        high = max(foot + VIA + 2 * ENDCAP, y + VIA // 2 + ENDCAP, low + PAD)
        local.box(METAL2, x - STUB // 2, low, x + STUB // 2, high)
        local.square(VIA2, x, y, VIA)
        canvas.metal2.append((x, base + low, base + high, net))
        reach.append(high)
    for net, (low, high) in spans.items():
        y = track_y[net]
        if net in full:
            local.box(METAL3, 0, y - TRACK // 2, WIDTH, y + TRACK // 2)
        else:
            local.box(METAL3, low - VIA // 2 - ENDCAP, y - TRACK // 2, high + VIA // 2 + ENDCAP, y + TRACK // 2)
        for x in here.get(net, []):
            local.square(VIA3, x, y, VIA)

    # A tile's own nets run on Metal1 tracks above the Metal3 tracks, so that a riser
    # coming down from the next row clears the risers going up to Metal3.
    extent = [item["frame"]["top"] + 545 + 285 for item in items if "device" in item]
    first = max(extent + [y + 500 for y in track_y.values()] + [high + 355 for high in reach])
    above = {net: base + first + slot * M1_PITCH for net, slot in slots.items()}
    for x, foot, net in own:
        ys = [y - base for y in (below.get(net), above.get(net)) if y is not None]
        low = min(foot, min(ys) - VIA // 2 - ENDCAP)
        high = max(foot + VIA + 2 * ENDCAP, max(ys) + VIA // 2 + ENDCAP, low + PAD)
        local.box(METAL2, x - STUB // 2, low, x + STUB // 2, high)
        canvas.metal2.append((x, base + low, base + high, net))

    # The next row starts STRIPE_GAP above the top. Gate contacts and diffusion need
    # 300 nm more, and a well must clear the next row's well by NW.b.
    extent = [TAP + 100] + [access_top(item["access"]) for item in items if "access" in item]
    extent += [item["frame"]["top"] + 545 for item in items if "device" in item]
    top = max(extent) + 300
    if pmos:
        top = max(top, height + 2 * WELL_MARGIN + WELL_SPACE - STRIPE_GAP)
    # N+ diffusion clears a well of the next row by NW.d
    active = [TAP] + [access_top(item["access"]) for item in items if "access" in item]
    active += [item["frame"]["top"] for item in items if "device" in item]
    top = max(top, max(active) + WELL_MARGIN + 320 - STRIPE_GAP)
    top = max([top] + reach + [y + TRACK // 2 + 140 for y in track_y.values()])
    top = (top + 4) // 5 * 5

    # move up to base
    for polygon in local.cell.polygons:
        polygon.translate(0, base / 1000)
        canvas.cell.add(polygon)
    if above:
        top = max(top, max(above.values()) - base + 380 - STRIPE_GAP)
    return base + top, {net: base + y for net, y in track_y.items()}, {net: spans[net][0] for net in spans}, above


def stack_all(canvas, stacks):
    """Via stacks onto the column lines. The Metal3 pad lies across, under the tracks'
    direction, unless another stack stands too near; returns the pads as blocked areas."""
    blocked = []
    spots = [(x, y) for (x, _), places in stacks.items() for y in places]
    for (x, net), places in stacks.items():
        for layer in (METAL2,):
            canvas.box(layer, x - STUB // 2, min(places) - VIA // 2 - ENDCAP, x + STUB // 2, max(max(places) + VIA // 2 + ENDCAP, min(places) + PAD - VIA // 2 - ENDCAP))
        for y in places:
            canvas.square(VIA2, x, y, VIA)
            canvas.square(VIA3, x, y, VIA)
            crowded = [1 for sx, sy in spots if sx != x and abs(sx - x) < PAD + 210 and abs(sy - y) < TRACK + 210]
            if crowded:
                pad = (x - STUB // 2, y - VIA // 2 - ENDCAP, x + STUB // 2, y + PAD - VIA // 2 - ENDCAP)
            else:
                pad = (x - SQUARE // 2, y - SQUARE // 2, x + SQUARE // 2, y + SQUARE // 2)
            canvas.box(METAL3, *pad)
            blocked.append((pad, net))
        if len(places) > 1:
            canvas.box(METAL3, x - STUB // 2, min(places), x + STUB // 2, max(places))
            blocked.append(((x - STUB // 2, min(places), x + STUB // 2, max(places)), net))
    return blocked


#------------------------------------------------------------------------------
# A block: rows stacked under Metal4 verticals
#------------------------------------------------------------------------------


def fill_channel(index, stripes, own):
    """Metal1 track slots over row index for the tiles' own nets: nets reached from the
    row below lowest, then those reached from both sides, then those from the row above."""
    below = riser_places(stripes[index])
    above = riser_places(stripes[index + 1]) if index + 1 < len(stripes) else {}
    nets = [net for net, rows in own.items() if index in rows]
    reach = {net: sorted(below.get(net, []) + above.get(net, [])) for net in nets}
    order = sorted(nets, key=lambda net: (bool(above.get(net)) - bool(below.get(net)), net))
    # Two risers of a net closer than the Metal2 spacing, one from either side, are
    # bridged at the track and share one via.
    bridges = []
    for net in nets:
        for x, other in zip(reach[net], reach[net][1:]):
            if 0 < other - x < STUB + 210:
                bridges.append((net, x, other))
    slots, taken = {}, []
    for net in order:
        low, high = reach[net][0] - VIA // 2 - ENDCAP, max(reach[net][-1] + VIA // 2 + ENDCAP, reach[net][0] + 305)
        slot = 0
        while any(other == slot and low < end + 180 and start < high + 180 for other, start, end in taken):
            slot += 1
        taken.append((slot, low, high))
        slots[net] = slot
    return slots, reach, bridges


def check_metal2(name, risers):
    """Stops on two Metal2 risers of different nets closer than the spacing rule."""
    risers = sorted(risers)
    for k, (x, low, high, net) in enumerate(risers):
        for other, start, end, other_net in risers[k + 1:]:
            if other - x >= STUB + 210:
                break
            if other_net != net and start < high + 210 and low < end + 210:
                sys.exit(f"{name}: Metal2 of {net} at x {x} meets {other_net} at x {other}, y {max(low, start)}")


def allocate(reach, fixed, centres):
    """Metal4 slot of each net that more than one row uses, given its first and last row.
    A slot keeps clear of the column lines present over the same rows, and stands as
    near the net's risers and as far from other verticals as it can."""
    candidates = range(550, WIDTH - WELL_MARGIN - SIDE + 1, 50)
    taken = []    # (x, first, last, width)
    slots = {}
    for net, (first, last) in sorted(reach.items(), key=lambda item: (item[1][0] - item[1][1], item[0])):
        costs = []
        for x in candidates:
            near = [abs(place - x) - (width - SPUR) // 2 for place, low, high, width in fixed + taken
                    if low <= last and first <= high]
            if all(gap >= SLOT_PITCH - 30 for gap in near):
                crowd = sum(1 for gap in near if gap < 2 * SLOT_PITCH)
                costs.append((abs(x - centres[net]) + 1500 * crowd, x))
        if not costs:
            sys.exit(f"no Metal4 slot left for {net} over rows {first} to {last}")
        slots[net] = min(costs)[1]
        taken.append((slots[net], first, last, SPUR))
    return slots


def riser_places(items):
    places = {}
    for item in items:
        if "tie" in item:
            places.setdefault("vss" if item["tie"] == "ptap" else "vdd", []).append(item["x"])
        elif "access" in item:
            device = item["access"]
            for net, x in ((device["d"], device["line"]), (device["s"], device["source_to"]), (device["g"], device["gate_to"])):
                places.setdefault(net, []).append(x)
        else:
            device = item["device"]
            for net, offset in zip(item["frame"]["nets"], item["frame"]["risers"]):
                places.setdefault(net, []).append(item["x"] + offset)
    return places


def draw_block(name, ports, groups, lines, across=(), floors=None, line_low=None, least_top=0, wide_group=0):
    """Stacks the groups of devices, each in one or more rows, from y = 0 up. A group is
    a list of devices for the row placer, or a tile whose rows are already placed and
    whose own nets run on Metal1 tracks between them. lines holds the column lines
    (net, x, kind): a rail runs the whole height, a sensed line or a shield from the
    first row that uses a sensed line (or from line_low) up. The nets in across run from
    side to side on Metal3. floors gives the lowest base of some groups, least_top the
    lowest top of the block."""
    floors = floors or {}
    sensed_x = {net: x for net, x, _ in lines if net in QUIET}
    everything = [device for group in groups if not isinstance(group, dict) for device in group]
    placed = [group["rows"] if isinstance(group, dict) else place_rows(chains(group, everything, ports), sensed_x)
              for group in groups]
    stripes = [items for group in placed for items in group]
    starts = [sum(len(group) for group in placed[:k]) for k in range(len(placed))]
    own = {}
    for group, start in zip(groups, starts):
        if isinstance(group, dict):
            own.update({net: [start + row for row in rows] for net, rows in group["channels"].items()})
    users = {}
    for index, items in enumerate(stripes):
        for net in nets_of(items) - set(own):
            users.setdefault(net, set()).add(index)
    channels = {index: fill_channel(index, stripes, own) for index in sorted({c for rows in own.values() for c in rows})}

    # A control net runs from side to side in the first row that uses it; the other
    # rows reach it over a Metal4 spur.

    # Column lines. The sensed lines and their shields all start at the first row that
    # uses any of them, so that every line runs as long as the others.
    last = len(stripes) - 1
    sensed = min(min(users[net]) for net in QUIET if net in users)
    fixed = [(net, x, 0 if kind == "rail" else sensed, kind) for net, x, kind in lines]
    line_nets = {net for net, _, _ in lines}
    shared = {net: (min(where), max(where)) for net, where in users.items() if len(where) > 1 and net not in line_nets}
    places = {}
    for items in stripes:
        for net, xs in riser_places(items).items():
            places.setdefault(net, []).extend(xs)
    centres = {net: sorted(xs)[len(xs) // 2] for net, xs in places.items()}
    # A line drawn wider for balance is widened only from wide_group up, clear of the
    # periphery's spurs.
    wide = starts[wide_group]
    bounds = [(x, first, wide - 1, LINE) for net, x, first, _ in fixed if first < wide]
    bounds += [(x, max(first, wide), last, LINE_WIDTHS.get(net, LINE)) for net, x, first, _ in fixed]
    slots = allocate(shared, bounds, centres)

    def present(index, only_lines=False):
        here = {}
        for net, x, first, _ in fixed:
            if index >= first:
                here.setdefault(net, []).append(x)
        if not only_lines:
            for net, x in slots.items():
                if shared[net][0] <= index <= shared[net][1]:
                    here.setdefault(net, []).append(x)
        return here

    canvas = Canvas(name)
    base, tracks, spans, track_rows, channel_y = 0, {}, [], [], {}
    group_bases = []
    for group, start in enumerate(starts):
        base = max(base, floors.get(group, 0))
        group_bases.append(base)
        for index in range(start, start + len(placed[group])):
            whole = {net for net in across if net in users and min(users[net]) == index}
            # Rows under the lines are kept short; below them, tracks are spread to cut
            # their coupling.
            pitch = TRACK_PITCH if index >= sensed else WIDE_PITCH
            below = {net: channel_y[index - 1][net] for net in channel_y.get(index - 1, {})}
            wanted = channels[index][0] if index in channels else {}
            for net in nets_of(stripes[index]) & set(own):
                if net not in below and net not in wanted:
                    sys.exit(f"{name}: {net} has no Metal1 track beside row {index}")
            top, track_y, left, above = draw_stripe(canvas, stripes[index], base, present(index), present(index, True),
                                                    whole, pitch, (below, wanted))
            if above:
                channel_y[index] = above
            spans.append((base, top))
            track_rows.append(track_y)
            for net, y in track_y.items():
                tracks.setdefault(net, (max(left[net], 200), y))
            base = top + STRIPE_GAP
    canvas.group_bases = group_bases

    # column lines over the rows from their first user up
    height = max(spans[-1][1] + 300, least_top)
    ends = {}
    for net, x, first, kind in fixed:
        low = -500 if kind == "rail" else min(spans[first][0] - 100, line_low or spans[first][0] - 100)
        high = height
        width = LINE_WIDTHS.get(net, LINE)
        middle = max(low, group_bases[wide_group] - STRIPE_GAP // 2)
        canvas.box(METAL4, x - LINE // 2, low, x + LINE // 2, middle)
        canvas.box(METAL4, x - width // 2, middle, x + width // 2, high)
        ends[net] = high - 200
        if net in QUIET:
            canvas.line_low = low
    for net, x in slots.items():
        first, last = shared[net]
        canvas.box(METAL4, x - SPUR // 2, track_rows[first][net] - VIA // 2 - ENDCAP,
                   x + SPUR // 2, track_rows[last][net] + VIA // 2 + ENDCAP)

    # Metal1 tracks of the tiles' own nets
    for index, (slots, reach, bridges) in channels.items():
        for net in slots:
            y = channel_y[index][net]
            low, high = min(reach[net]) - VIA // 2 - ENDCAP, max(reach[net]) + VIA // 2 + ENDCAP
            high = max(high, low + 450)
            canvas.box(METAL1, low, y - M1_TRACK // 2, high, y + M1_TRACK // 2)
            bridged = {other for bridge_net, _, other in bridges if bridge_net == net}
            for x in sorted(set(reach[net]) - bridged):
                canvas.square(VIA1, x, y, VIA)
            tracks.setdefault(net, (reach[net][0], y, METAL1))
        for net, x, other in bridges:
            y = channel_y[index][net]
            canvas.box(METAL2, x - STUB // 2, y - VIA // 2 - ENDCAP, other + STUB // 2, y + VIA // 2 + ENDCAP)
    check_metal2(name, canvas.metal2)

    # port labels, on the column line where there is one
    places = {net: x for net, x, _ in lines}
    for port in ports:
        if port in places:
            canvas.label(METAL4, port, places[port], ends[port])
        elif port in own:
            x, y, layer = tracks[port]
            canvas.label(layer, port, x, y)
        elif port in tracks:
            x, y = tracks[port]
            canvas.label(METAL3, port, x, y)
        else:
            sys.exit(f"{name}: port {port} reaches no device")
    canvas.width = WIDTH
    canvas.height = height
    return canvas


#------------------------------------------------------------------------------
# The column
#------------------------------------------------------------------------------

# Column lines on Metal4 (net, x in nm, kind). Every sensed line stands 800 nm
# from a VSS shield on either side; the outer shields are rails.
COLUMN_LINES = [
    ("vss",     300,  "rail"),
    ("ref_and", 1300, "line"),
    ("vss",     2300, "line"),
    ("bl",      3300, "line"),
    ("vss",     4300, "line"),
    ("blb",     5300, "line"),
    ("vss",     6300, "line"),
    ("ref_nor", 7300, "line"),
    ("vss",     8300, "rail"),
    ("vdd",     8900, "rail"),
]
LINE_WIDTHS = {"bl": 550, "ref_and": 730, "ref_nor": 520, "tbl": 520}
# The timing column's tracks keep clear of its left side, where the column's
# control tracks end.
TIMING_LINES = [
    ("vss",     400,  "rail"),
    ("tbl",     1200, "line"),
    ("vss",     2000, "rail"),
    ("vdd",     2600, "rail"),
]


def leftovers(devices, groups):
    """Groups for instances that the floorplan does not name yet, one each, placed first."""
    names = [device["name"] for group in groups if not isinstance(group, dict) for device in group]
    names += [name for group in groups if isinstance(group, dict) for items in group["rows"]
              for item in items if "device" in item for name in item["device"]["name"].split("+")]
    drawn = {re.sub(r"(_f\d+)?(_dummy)?$", "", name) for name in names}
    rest = {}
    for device in devices:
        if device["name"] not in drawn:
            rest.setdefault(device["name"].split("_")[0], []).append(device)
    for instance in rest:
        print(f"note: {instance} is not in the floorplan; drawn in rows of its own")
    return [rest[instance] for instance in sorted(rest)]


def access(device, line, source_to, gate_to):
    """The device placed upright at x = line, with its source jogged to x = source_to and
    its gate run out to x = gate_to."""
    return dict(device, line=line, source_to=source_to, gate_to=gate_to)


#------------------------------------------------------------------------------
# Amplifier tiles: each amplifier with its detectors and latches, hand placed
#------------------------------------------------------------------------------


def joined(first, second, contact=True):
    """Two devices of equal width on one diffusion, joined at the node they share."""
    shared = ({first["s"], first["d"]} & {second["s"], second["d"]}).pop()
    assert first["kind"] == second["kind"] and first["w"] == second["w"], first["name"]
    outer = [first["s"] if first["d"] == shared else first["d"], second["s"] if second["d"] == shared else second["d"]]
    return {"name": first["name"] + "+" + second["name"], "kind": first["kind"], "w": first["w"],
            "gates": [(first["l"], first["g"]), (second["l"], second["g"])],
            "nodes": [outer[0], shared if contact else None, outer[1]], "s": outer[0], "d": outer[1], "g": first["g"]}


def at(device, x):
    return {"device": device, "x": x, "frame": frame_of(device)}


def tie(kind, x):
    return {"tie": kind, "x": x}


def latch_row(devices, latch):
    part = lambda name: pick(devices, f"{latch}_{name}")[0]
    return [tie("ptap", 440),
            at(joined(part("xwbb"), part("xwba"), contact=False), 1330),
            at(joined(part("xbn"), part("xqn")), 3190),
            at(joined(part("xwqa"), part("xwqb"), contact=False), 5370),
            tie("ntap", 7270),
            at(part("xqp"), 8210),
            at(part("xbp"), 9500)]


def detector_row(devices, amplifier, shift):
    part = lambda name: pick(devices, f"{amplifier}_{name}")[0]
    return [tie("ntap", 1690 + shift),
            at(joined(part("xdop"), part("xdzp")), 2630 + shift),
            at(joined(part("xpop"), part("xpon")), 4775 + shift),
            at(joined(part("xdzn"), part("xdon")), 7480 + shift)]


def core_row(devices, amplifier, shift):
    part = lambda name: pick(devices, f"{amplifier}_{name}")[0]
    return [tie("ptap", 440 + shift),
            at(part("xlnp"), 1280 + shift),
            at(turned(part("xlnn")), 2690 + shift),
            tie("ntap", 4360 + shift),
            at(joined(part("xpxn"), part("xpxp")), 5300 + shift),
            at(joined(part("xlpp"), part("xlpn")), 7445 + shift)]


def pair_row(devices, amplifier, places):
    """The input pair on one diffusion, its two halves mirrored about the shared tail
    contact, between two dummies at equal distances; then the tail device and a tie."""
    part = lambda name: pick(devices, f"{amplifier}_{name}")[0]
    left, right = (part(name) for name in places["halves"])
    return [at(dummy(left), places["pair"] - 1360), at(joined(left, right), places["pair"]),
            at(dummy(left), places["pair"] + 2180),
            at(turned(part("xtail")), places["tail"]), tie("ptap", places["tie"])]


def amplifier_tile(devices, amplifier, latches, places):
    """Rows from the bottom: one per latch, the detectors with the output precharge,
    the latch core with the x node precharge, the input pair. Each of the tile's own
    nets runs on a Metal1 track over the rows it joins."""
    shift = places["shift"]
    rows = [latch_row(devices, latch) for latch in latches]
    rows += [detector_row(devices, amplifier, shift), core_row(devices, amplifier, shift), pair_row(devices, amplifier, places)]
    out = {"xsaa": "and", "xsan": "nor"}[amplifier]
    detector = len(latches)
    channels = {}
    for row, latch in enumerate(latches):
        q = pick(devices, f"{latch}_xqn")[0]["d"]
        channels[q] = channels[f"{latch}_qb"] = [row]
    channels[f"{out}_one"] = channels[f"{out}_zero"] = list(range(detector))
    channels[f"{out}_one_n"] = channels[f"{out}_zero_n"] = [detector]
    channels[f"{amplifier}_x_p"] = channels[f"{amplifier}_x_n"] = channels[f"{amplifier}_tail"] = [detector + 1]
    return {"rows": rows, "channels": channels}


def column(subckts):
    """Rows under the four lines: each row holds a cell and one junction of each
    reference line's load, every access device drawn alike with its drain under
    its line."""
    ports = subckts["column"]["ports"]
    devices = flatten(subckts, "column", ports)
    x = {net: place for net, place, _ in COLUMN_LINES if net != "vss"}

    # Two rows of cells share one row of pull-ups.
    rows = []
    for row in range(16):
        cell = pick(devices, f"xc{row}")
        rows.append([access(pick(devices, f"xla_xa{row}")[0], x["ref_and"], x["ref_and"] + 410, x["ref_and"] + 410),
                     access(pick(cell, f"xc{row}_xal")[0], x["bl"], x["bl"] - 410, x["bl"] + 410),
                     access(pick(cell, f"xc{row}_xar")[0], x["blb"], x["blb"] + 410, x["blb"] - 410),
                     access(pick(devices, f"xln_xa{row}")[0], x["ref_nor"], x["ref_nor"] - 410, x["ref_nor"] - 410)]
                    + pick(cell, f"xc{row}_xpdl", f"xc{row}_xpdr"))
        if row % 2:
            rows.append(pick(devices, *[f"xc{row - side}_xpu{half}" for side in (1, 0) for half in "lr"]))
            rows.append(rows.pop(-2))
    # The reference lines' driver junctions are drawn as the write driver's own
    # output stacks, in rows of their own beside it.
    driver = [pick(devices, "xwd_xbnd", "xwd_xbne", "xwd_xcne", "xwd_xcnd", "xwd_xinn",
                   "xla_xwnd", "xla_xwne", "xln_xwne", "xln_xwnd"),
              pick(devices, "xwd_xbpd", "xwd_xbpe", "xwd_xcpe", "xwd_xcpd", "xwd_xinp",
                   "xla_xwpd", "xla_xwpe", "xln_xwpe", "xln_xwpd")]
    # The AND tile stands below the NOR tile, so the lines run down over the NOR
    # tile to the AND pair. The NOR tile's inner rows are moved right, under its pair.
    # Each pair lands one gate on its line and reaches the other line on Metal3.
    tiles = [amplifier_tile(devices, "xsaa", ["xqr", "xqa"],
                            {"shift": 0, "halves": ("xinn", "xinp"), "pair": 2355, "tail": 5805, "tie": 7200}),
             amplifier_tile(devices, "xsan", ["xqn"],
                            {"shift": 1600, "halves": ("xinp", "xinn"), "pair": 5175, "tail": 8625, "tie": 10020})]
    groups = [*tiles, *driver, pick(devices, "xpc"),
              [access(pick(devices, "xra_xa")[0], x["ref_and"], x["ref_and"] - 500, x["ref_and"] + 500),
               access(pick(devices, "xrn_xa")[0], x["ref_nor"], x["ref_nor"] + 500, x["ref_nor"] - 500),
               pick(devices, "xra_xpd")[0], pick(devices, "xrn_xpd")[0]]] + rows
    groups = leftovers(devices, groups) + groups
    array = len(groups) - len(rows)
    block = draw_block("column", ports, groups, COLUMN_LINES, ACROSS, wide_group=array)
    block.row_pitch = (block.height - block.group_bases[array]) / 16
    block.access_bases = [block.group_bases[array + k] for k in (0, 2, 3, 5)]
    return block


#------------------------------------------------------------------------------
# The timing column
#------------------------------------------------------------------------------


def timing(subckts, bits):
    """TBL drawn as a bitline of the array beside the column: it runs over the same
    height as the bitlines, its detector starts where they start, and the four replica
    paths stand in the rows of cells 0 to 3, each access device with its drain under
    the line."""
    ports = subckts["timing"]["ports"]
    devices = flatten(subckts, "timing", ports)
    x = {net: place for net, place, _ in TIMING_LINES if net != "vss"}

    rows = []
    for k in range(4):
        path = pick(devices, f"xrp{k}")
        rows.append([access(pick(path, f"xrp{k}_xac")[0], x["tbl"], x["tbl"] + 500, x["tbl"] - 500),
                     pick(path, f"xrp{k}_xpd")[0]])
    groups = [pick(devices, "xrc"), pick(devices, "xbs"), pick(devices, "xpre")] + rows
    groups = leftovers(devices, groups) + groups
    first = len(groups) - len(rows)
    floors = {first - 3: bits.line_low, **{first + k: base for k, base in enumerate(bits.access_bases)}}
    block = draw_block("timing", ports, groups, TIMING_LINES, (), floors, bits.line_low, bits.height)
    block.row_pitch = bits.row_pitch
    return block


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args()
    subckts = read_subckts(sorted(CIRCUITS.glob("*.sp")))
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    bits = column(subckts)
    beside = timing(subckts, bits)
    for canvas in (bits, beside):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(canvas.cell)
        library.write_gds(out / f"{canvas.cell.name}.gds")
        print(f"{canvas.cell.name}: {canvas.width / 1000:.2f} by {canvas.height / 1000:.2f} um, "
              f"row pitch {canvas.row_pitch / 1000:.2f} um, {out / (canvas.cell.name + '.gds')}")

    # abutment check: two columns between two timing columns
    tile = gdstk.Cell("tile")
    for place, canvas in enumerate((beside, bits, bits, beside)):
        tile.add(gdstk.Reference(canvas.cell, ((place - 1) * WIDTH / 1000, 0)))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(tile, bits.cell, beside.cell)
    library.write_gds(out / "tile.gds")
    print(f"tile: {out / 'tile.gds'}")


if __name__ == "__main__":
    main()
