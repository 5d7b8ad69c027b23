#!/usr/bin/env python3
#------------------------------------------------------------------------------
# core.py  draws the bit column and the timing column
#------------------------------------------------------------------------------
import argparse
import os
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
NWELL   = (31, 0)
PIN     = 2
TEXT    = 25

CUT         = 160   # contact side
VIA         = 190   # Via1 and Via2 side
CUT_GATE    = 150   # contact to gate edge, above Cnt.f so the dogbone clears Gat.d
ACTIV_CUT   = 70    # Activ around a contact
ENDCAP      = 50    # metal beyond a cut
POLY_CAP    = 180   # gate end cap
STUB        = 200   # Metal2 riser width
STUB_GAP    = 410   # riser centre to riser centre within a device
DEVICE_GAP  = 500   # riser centre to riser centre between devices
TRACK       = 200   # Metal3 track width
TRACK_PITCH = 440
TRACK_GAP   = 520   # riser to riser across a break in a track row
BUS         = 280   # Metal2 column line width
BUS_PITCH   = 560
STRIPE_GAP  = 300
QUIET       = ("bl", "blb", "ref_and", "ref_nor", "tbl")
TAP         = 360   # tap Activ side
TAP_EVERY   = 12000 # substrate tie spacing, below LU.b's 20 um
WELL_MARGIN = 400   # NWell around P+ Activ and the N+ tie
PSD_MARGIN  = 300   # pSD around a PMOS gate, pSD.i

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

#------------------------------------------------------------------------------
# Kit cells of the backstop: riser (x, y) on each pin, in the cell's frame
#------------------------------------------------------------------------------

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = KIT / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_PINS = {
    "sg13g2_dlygate4sd3_1": {"width": 4320, "X": (3840, 2620), "A": (600, 1745), "VSS": (1500, 0), "VDD": (2500, 3780)},
    "sg13g2_and2_1":        {"width": 2400, "X": (2025, 2650), "A": (300, 680), "B": (975, 1650)},
}
CELL_HEIGHT = 4000    # top of the VDD rail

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
        self.kit = set()

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.box(layer, x - side // 2, y - side // 2, x + side - side // 2, y + side - side // 2)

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
# An access device upright under its line: drain on top, via onto the line
#------------------------------------------------------------------------------


def access_top(device):
    return device["l"] + 2 * (CUT_GATE + CUT + ACTIV_CUT)


def draw_access(canvas, device, x, source_to, gate_to):
    """Channel along the line at x; the source is jogged on Metal1 to source_to and the
    gate run out on poly to a contact at gate_to. Returns the risers."""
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

    # source, jogged to its riser
    canvas.square(CONT, x, end // 2, CUT)
    canvas.box(METAL1, min(x, source_to) - VIA // 2 - ENDCAP, end // 2 - VIA // 2 - ENDCAP,
               max(x, source_to) + VIA // 2 + ENDCAP, end // 2 + VIA // 2 + ENDCAP)
    canvas.square(VIA1, source_to, end // 2, VIA)

    # drain, straight up to the line
    canvas.square(CONT, x, top - end // 2, CUT)
    canvas.box(METAL1, x - VIA // 2 - ENDCAP, top - end // 2 - VIA // 2 - ENDCAP, x + VIA // 2 + ENDCAP, top + 65)
    canvas.square(VIA1, x, top - end // 2, VIA)

    foot = VIA // 2 + ENDCAP
    return [(x, top - end // 2 - foot, device["d"]), (source_to, end // 2 - foot, device["s"]),
            (gate_to, middle - foot, device["g"])]


#------------------------------------------------------------------------------
# A stripe: one row of devices under a channel of Metal3 tracks
#------------------------------------------------------------------------------


def place_row(devices):
    """Gate positions and group spans for NMOS then PMOS, with ties at the start of each group.
    Access devices sit under the column lines, left of the rest."""
    items = [{"access": d, "frame": {"gate_y": 0, "top": access_top(d)}} for d in devices if "line" in d]
    free = [d for d in devices if "line" not in d]
    quiet = [d for d in free if {d["d"], d["g"], d["s"]} & set(QUIET) or d["name"].endswith("_dummy")]
    free = quiet + [d for d in free if d not in quiet]
    order = [d for d in free if d["kind"] == "n"] + [d for d in free if d["kind"] == "p"]
    cursor = 0            # right edge of the last item's extent
    last_riser = -10**9
    last_tie = -10**9
    kind = None
    for device in order:
        if device["kind"] != kind:
            if kind is not None:
                cursor += 1000
            tie = "ptap" if device["kind"] == "n" else "ntap"
            centre = max(cursor + 300 + TAP // 2, last_riser + DEVICE_GAP)
            items.append({"tie": tie, "x": centre})
            last_riser, last_tie = centre, centre
            cursor = centre + TAP // 2 + (300 if tie == "ptap" else 400)
            kind = device["kind"]
        elif kind == "n" and cursor - last_tie > TAP_EVERY:
            centre = max(cursor + 300 + TAP // 2, last_riser + DEVICE_GAP)
            items.append({"tie": "ptap", "x": centre})
            last_riser, last_tie = centre, centre
            cursor = centre + TAP // 2 + 300
        frame = mos_frame(device["w"], device["l"])
        x = max(cursor + 250 - frame["x0"], last_riser + DEVICE_GAP - frame["risers"][0])
        x = (x + 4) // 5 * 5
        items.append({"device": device, "x": x, "frame": frame})
        cursor = x + frame["x1"]
        last_riser = x + frame["risers"][2]
    return items


def pack_tracks(spans, quiet=()):
    """Track row of each net, first fit by left end. Quiet nets (the sensed lines) get
    rows of their own with an empty row between them, to keep their coupling low."""
    rows, ends = {}, []
    for net in [net for net in quiet if net in spans]:
        rows[net] = len(ends)
        ends += [10**9, 10**9]
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        if net in rows:
            continue
        for row, end in enumerate(ends):
            if low > end + TRACK_GAP:
                rows[net], ends[row] = row, high
                break
        else:
            rows[net] = len(ends)
            ends.append(high)
    return rows, len(ends)


def draw_stripe(canvas, devices, base, buses):
    """Draws one stripe at y = base; returns its top and the nets it reached."""
    local = Canvas("stripe")
    if devices[0]["kind"] == "cell":
        return finish_stripe(canvas, local, place_cells(local, devices), base, buses, CELL_HEIGHT, 0)
    items = place_row(devices)
    risers = []
    for item in items:
        if "tie" in item:
            risers += draw_tap(local, item["tie"], item["x"], "vss" if item["tie"] == "ptap" else "vdd")
        elif "access" in item:
            device = item["access"]
            risers += draw_access(local, device, device["line"], device["source_to"], device["gate_to"])
        else:
            risers += draw_mos(local, item["device"], item["x"])

    # wells and implant over the PMOS group
    pmos = [item for item in items if "device" in item and item["device"]["kind"] == "p"]
    if pmos:
        tie = [item for item in items if item.get("tie") == "ntap"][0]
        left = min(item["x"] + item["frame"]["x0"] for item in pmos)
        right = max(item["x"] + item["frame"]["x1"] for item in pmos)
        height = max(item["frame"]["top"] for item in pmos)
        local.box(PSD, left - PSD_MARGIN + 100, -PSD_MARGIN, right + PSD_MARGIN - 100, height + PSD_MARGIN)
        local.box(NWELL, tie["x"] - TAP // 2 - WELL_MARGIN, -WELL_MARGIN, right + WELL_MARGIN, height + WELL_MARGIN)
        assert right - tie["x"] < 18000, "PMOS group too long for one well tie"

    # Tracks may pass over the upright access devices, but the next stripe may not.
    floor = max([TAP] + [item["frame"]["gate_y"] for item in items if "frame" in item])
    ceiling = max([0] + [item["frame"]["top"] + 400 for item in items if "access" in item])
    return finish_stripe(canvas, local, risers, base, buses, floor, ceiling)


def place_cells(local, cells):
    """Kit cells abutted in one row, rails tapped once at the first cell."""
    library = gdstk.read_gds(str(KIT_CELLS / "gds" / "sg13g2_stdcell.gds"))
    masters = {cell.name: cell for cell in library.cells}
    ports = {}
    for line in (KIT_CELLS / "spice" / "sg13g2_stdcell.spice").read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            ports[words[1]] = words[2:]
    risers, x = [], 500
    for index, cell in enumerate(cells):
        pins = KIT_PINS[cell["model"]]
        local.cell.add(gdstk.Reference(masters[cell["model"]], (x / 1000, 0)))
        local.kit.add(masters[cell["model"]])
        for pin, net in zip(ports[cell["model"]], cell["nets"]):
            if pin in pins and (pin not in ("VDD", "VSS") or index == 0):
                px, py = pins[pin]
                local.square(VIA1, x + px, py, VIA)
                risers.append((x + px, py - VIA // 2 - ENDCAP, net))
        x += pins["width"]
    return risers


def finish_stripe(canvas, local, risers, base, buses, floor, ceiling):
    """The channel over a placed row: spans, track rows, risers and vias. A riser that
    lands on its own column line needs neither."""
    floor += 450
    risers = sorted(set(risers))
    landed = [(x, foot, net) for x, foot, net in risers if x in buses.get(net, [])]
    risers = [riser for riser in risers if riser not in landed]
    for x, _, net in risers:
        near = [other for other, places in buses.items() for place in places if abs(place - x) < 450]
        assert not near, f"riser of {net} at {x} nm too close to the {near[0]} line"
    spans = {}
    for x, _, net in risers:
        low, high = spans.get(net, (min(buses.get(net, [x])), max(buses.get(net, [x]))))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        spans[net] = (low, max(high, low + 600))
    rows, count = pack_tracks(spans, QUIET)
    track_y = {net: floor + TRACK_PITCH * row + TRACK // 2 for net, row in rows.items()}
    for x, foot, net in risers:
        y = track_y[net]
        local.box(METAL2, x - STUB // 2, foot, x + STUB // 2, y + VIA // 2 + ENDCAP)
        local.square(VIA2, x, y, VIA)
    for net, (low, high) in spans.items():
        y = track_y[net]
        local.box(METAL3, low - VIA // 2 - ENDCAP, y - TRACK // 2, high + VIA // 2 + ENDCAP, y + TRACK // 2)
        for x in buses.get(net, []):
            local.square(VIA2, x, y, VIA)

    # move up to base
    for polygon in local.cell.polygons:
        polygon.translate(0, base / 1000)
        canvas.cell.add(polygon)
    for reference in local.cell.references:
        reference.origin = (reference.origin[0], reference.origin[1] + base / 1000)
        canvas.cell.add(reference)
    canvas.kit |= local.kit
    top = base + max(floor + TRACK_PITCH * count, ceiling)
    return top, {net: base + y for net, y in track_y.items()}, {net: spans[net][0] for net in spans}


#------------------------------------------------------------------------------
# A block: stripes stacked on Metal2 column lines
#------------------------------------------------------------------------------


def draw_block(name, ports, stripes, lines, row_pitch=0, rows=0):
    """Stacks the stripes over the Metal2 column lines [(net, x)]; other nets used by more
    than one stripe get a column line of their own, further left. The last rows stripes
    are spaced at least row_pitch apart."""
    canvas = Canvas(name)
    users = {}
    for index, stripe in enumerate(stripes):
        for device in stripe:
            nets = device["nets"] if device["kind"] == "cell" else [device["d"], device["g"], device["s"], device["b"]]
            for net in nets:
                users.setdefault(net, set()).add(index)
    line_order = [net for net, _ in lines]
    shared = sorted(net for net, where in users.items() if len(where) > 1 and net not in line_order)
    xs = {}
    for net, x in lines:
        xs.setdefault(net, []).append(x)
    left = min(x for _, x in lines)
    for k, net in enumerate(shared):
        xs[net] = [left - (k + 1) * BUS_PITCH]

    base, tracks, spans = 0, {}, []
    for index, stripe in enumerate(stripes):
        top, track_y, left = draw_stripe(canvas, stripe, base, xs)
        spans.append((base, top))
        for net, y in track_y.items():
            tracks.setdefault(net, (left[net], y))
        base = max(top + STRIPE_GAP, base + row_pitch if index >= len(stripes) - rows else 0)
    canvas.row_pitch = spans[-1][0] - spans[-2][0]

    # column lines over the stripes that use them
    height = spans[-1][1]
    ends = {}
    for net, places in xs.items():
        where = users.get(net, set())
        if net in ("vdd", "vss"):
            low, high = -500, height + 300
        else:
            low, high = spans[min(where)][0], spans[max(where)][1]
        ends[net] = high - 200
        for x in places:
            canvas.box(METAL2, x - BUS // 2, low, x + BUS // 2, high)

    # port labels, on the column line where there is one
    for port in ports:
        if port in xs:
            canvas.label(METAL2, port, xs[port][0], ends[port])
        elif port in tracks:
            x, y = tracks[port]
            canvas.label(METAL3, port, x, y)
        else:
            sys.exit(f"{name}: port {port} reaches no device")
    return canvas


#------------------------------------------------------------------------------
# The column
#------------------------------------------------------------------------------

PAIR_FINGERS = 4
LINE_RIGHT   = -700   # the rightmost column line, left of the periphery

# Column lines (net.index) and riser spots (/name) across a row, in nm. Every line
# stands 800 nm from the shield on either side, and the cell's own risers stand
# together between the shields of BL and BLB, away from both.
COLUMN_SPOTS = [
    ("vss.0",   0),    ("/left",  500),  ("ref_and", 1300), ("vss.1",   2100),
    ("bl",      2900), ("vss.2",  3700), ("/q",      4200), ("/wl",     4700),
    ("/qb",     5200), ("vss.3",  5700), ("blb",     6500), ("vss.4",   7300),
    ("ref_nor", 8100), ("/right", 8900), ("vss.5",   9400), ("vdd",     9900),
]
TIMING_SPOTS = [
    ("vss.0",   0),    ("/rwl",   500),  ("tbl",     1300), ("vss.1",   2100),
    ("/mid",    2600), ("vdd",    3100),
]


def leftovers(devices, stripes):
    """Stripes for instances that the floorplan does not name yet, one each, placed first."""
    drawn = {re.sub(r"(_f\d+)?(_dummy)?$", "", device["name"]) for stripe in stripes for device in stripe}
    rest = {}
    for device in devices:
        if device["name"] not in drawn:
            rest.setdefault(device["name"].split("_")[0], []).append(device)
    for instance in rest:
        print(f"note: {instance} is not in the floorplan; drawn in a stripe of its own")
    return [rest[instance] for instance in sorted(rest)]


def access(device, line, source_to, gate_to, spots):
    """The device placed upright under the line named, with its source and gate run out
    to the spots named."""
    places = dict(spots)
    return dict(device, line=places[line], source_to=places[source_to], gate_to=places[gate_to])


def positions(table):
    """Line and riser positions, shifted so that the last one is LINE_RIGHT."""
    shift = LINE_RIGHT - table[-1][1]
    return [(name, x + shift) for name, x in table]


def sense_amp_stripe(devices, instance):
    """The input pair split into fingers, interdigitated ABBA with a dummy at each end."""
    own = pick(devices, instance)
    plus = pick(own, f"{instance}_xinp")[0]
    minus = pick(own, f"{instance}_xinn")[0]
    fingers = {"a": split(plus, PAIR_FINGERS), "b": split(minus, PAIR_FINGERS)}
    pattern = ("abba" * PAIR_FINGERS)[:2 * PAIR_FINGERS]
    pair = [fingers[side].pop() for side in pattern]
    rest = [device for device in own if device not in (plus, minus)]
    return [dummy(pair[0])] + pair + [dummy(pair[-1])] + rest


def column(subckts):
    """Rows under the four lines: each row holds a cell and one junction of each
    reference line's load, every access device drawn alike with its drain under
    its line."""
    ports = subckts["column"]["ports"]
    devices = flatten(subckts, "column", ports)
    spots = positions(COLUMN_SPOTS)
    lines = [(name.split(".")[0], x) for name, x in spots if "/" not in name]

    rows = []
    for row in range(16):
        cell = pick(devices, f"xc{row}")
        rows.append([access(pick(devices, f"xla_xa{row}")[0], "ref_and", "vss.0", "vss.0", spots),
                     access(pick(cell, f"xc{row}_xal")[0], "bl", "/q", "/wl", spots),
                     access(pick(cell, f"xc{row}_xar")[0], "blb", "/qb", "/wl", spots),
                     access(pick(devices, f"xln_xa{row}")[0], "ref_nor", "vss.5", "vss.5", spots)]
                    + [device for device in cell if device["name"][-3:] not in ("xal", "xar")])
    junctions = [f"xl{side}_x{part}" for side in "an" for part in ("wpe", "wpd", "wne", "wnd")]
    stripes = [pick(devices, "xqr"), pick(devices, "xqn"), pick(devices, "xqa"),
               sense_amp_stripe(devices, "xsan"), sense_amp_stripe(devices, "xsaa"),
               pick(devices, "xwd", *junctions), pick(devices, "xpc"),
               [access(pick(devices, "xra_xa")[0], "ref_and", "/left", "/wl", spots),
                access(pick(devices, "xrn_xa")[0], "ref_nor", "/right", "/wl", spots),
                pick(devices, "xra_xpd")[0], pick(devices, "xrn_xpd")[0]]] + rows
    return draw_block("column", ports, leftovers(devices, stripes) + stripes, lines)


#------------------------------------------------------------------------------
# The timing column
#------------------------------------------------------------------------------


def timing(subckts, row_pitch):
    """TBL drawn as a bitline: sixteen empty rows at the column's row pitch, then the
    four replica paths, each access device with its drain under the line."""
    ports = subckts["timing"]["ports"]
    devices = flatten(subckts, "timing", ports)
    spots = positions(TIMING_SPOTS)
    lines = [(name.split(".")[0], x) for name, x in spots if "/" not in name]

    rows = []
    for k in range(4):
        path = pick(devices, f"xrp{k}")
        rows.append([access(pick(path, f"xrp{k}_xac")[0], "tbl", "/mid", "/rwl", spots), pick(path, f"xrp{k}_xpd")[0]])
    stripes = [pick(devices, "xbs"), pick(devices, "xrc"), pick(devices, "xpre")] + rows
    return draw_block("timing", ports, leftovers(devices, stripes) + stripes, lines, row_pitch, len(rows))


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
    for canvas in (bits, timing(subckts, bits.row_pitch)):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(canvas.cell, *canvas.kit)
        library.write_gds(out / f"{canvas.cell.name}.gds")
        print(f"{canvas.cell.name}: {out / (canvas.cell.name + '.gds')}")


if __name__ == "__main__":
    main()
