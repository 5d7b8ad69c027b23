#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# tables.py  gm/ID and memory sizing tables from ngspice
# -----------------------------------------------------------------------------
import argparse
import csv
import math
import os
import subprocess
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/ngspice"
OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

CORNERS = {
    "typ":  ("tt", 1.20, 25),
    "slow": ("ss", 1.08, 0),
    "fast": ("ff", 1.32, 70),
    "sf":   ("sf", 1.08, 0),
    "fs":   ("fs", 1.32, 70),
}

# ------------------------------------------------------------------------------
# sweep ranges
# ------------------------------------------------------------------------------
GMID_LENGTHS    = [0.13, 0.2, 0.3, 0.5, 1.0]
ACCESS_WIDTH    = 0.30
PULLDOWN_WIDTH  = 3 * ACCESS_WIDTH
ACCESS_LENGTHS  = [0.13, 0.2, 0.3, 0.5, 0.8, 1.0, 1.1, 1.2, 1.3, 1.4, 1.6, 1.8, 2.0]
PULLUP_WIDTH    = 0.15
PULLUP_LENGTHS  = [0.13, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0]
PRECHARGE_WIDTHS = [0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0]
PRECHARGE_LENGTH = 0.20    # longer than minimum, for standby leakage
DRIVER_WIDTHS   = [0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2]
LINE_SIDE_UM    = 3.8     # cap_cmim side for about 22 fF of line
EDGE            = 150e-12


# ------------------------------------------------------------------------------
# netlist helpers
# ------------------------------------------------------------------------------
def mos(name, drain, gate, source, kind, width, length, bulk=None):
    if bulk is None:
        bulk = "0" if kind == "nmos" else "vdd"
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width:g}u l={length:g}u "
            f"as={area:.4f}p ad={area:.4f}p ps={perimeter:.3f}u pd={perimeter:.3f}u")


def header(corner, title):
    process, vdd, temp = CORNERS[corner]
    return [f"{title} {corner}",
            f".lib {KIT}/models/cornerMOSlv.lib mos_{process}",
            f".lib {KIT}/models/cornerCAP.lib cap_typ",
            f".lib {KIT}/models/cornerRES.lib res_typ",
            f".temp {temp}",
            f"vdd vdd 0 {vdd}"]


def line_cap(name, node):
    return f"{name} {node} 0 cap_cmim w={LINE_SIDE_UM}u l={LINE_SIDE_UM}u"


def driven_edge(name, node, start, stop, delay):
    # real edge behind about 85 ohm of kit resistor
    return [f"v{name} {name}_src 0 pulse({start} {stop} {delay} {EDGE} {EDGE} 10n 20n)",
            f"xr{name} {name}_src {node} 0 rsil w=0.5u l=5u"]


def run(deck_lines, folder, name):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        for model in OSDI:
            handle.write(f"osdi '{KIT}/osdi/{model}.osdi'\n")
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(deck_lines) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    failed = [text for text in log.splitlines() if text.strip().lower().startswith("error")]
    if result.returncode != 0 or failed:
        sys.exit(f"ngspice failed on {deck}:\n{log[-2000:]}")
    return log


def read_columns(path):
    rows = []
    with open(path) as handle:
        for text in handle:
            if text.strip():
                rows.append([float(value) for value in text.split()])
    return rows


def printed(log, names):
    values = {}
    for text in log.splitlines():
        parts = text.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            values[parts[0].strip()] = float(parts[1].split()[0])
    missing = [name for name in names if name not in values]
    if missing:
        sys.exit(f"ngspice printed no value for {', '.join(missing)}")
    return values


def write_csv(path, fields, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


# ------------------------------------------------------------------------------
# gm/ID of one device type
# ------------------------------------------------------------------------------
def gmid_table(corner, kind, folder, out):
    vdd = CORNERS[corner][1]
    sign = 1 if kind == "nmos" else -1
    lines = header(corner, f"gm/ID {kind}")
    lines += [f"vg g 0 0", f"vd d 0 {sign * vdd / 2}"]
    probes = []
    for index, length in enumerate(GMID_LENGTHS):
        lines.append(mos(f"xm{index}", "d", "g", "0", kind, 1.0, length, bulk="0"))
        device = f"@n.xm{index}.nsg13_lv_{kind}"
        probes += [f"{device}[ids]", f"{device}[gm]", f"{device}[gds]", f"{device}[cgg]"]
    data = f"gmid_{kind}_{corner}.txt"
    lines += [".control", "save " + " ".join(probes),
              f"dc vg 0 {sign * vdd:g} {sign * 0.02:g}",
              f"wrdata {data} " + " ".join(probes), ".endc"]
    run(lines, folder, f"gmid_{kind}_{corner}")

    rows = []
    for values in read_columns(os.path.join(folder, data)):
        vgs = abs(values[0])
        for index, length in enumerate(GMID_LENGTHS):
            ids, gm, gds, cgg = (abs(values[2 * (4 * index + k) + 1]) for k in range(4))
            if ids < 1e-12 or gds <= 0 or cgg <= 0:
                continue
            rows.append([length, vgs, gm / ids, ids * 1e6, gm / gds, gm / (2 * math.pi * cgg) / 1e9])
    write_csv(out, ["l_um", "vgs_v", "gm_id", "id_w_ua_um", "gm_gds", "ft_ghz"], rows)


# ------------------------------------------------------------------------------
# cell and reference read current against access length
# ------------------------------------------------------------------------------
def read_table(corner, folder, out):
    vdd = CORNERS[corner][1]
    lines = header(corner, "read current")
    names = []
    for index, length in enumerate(ACCESS_LENGTHS):
        lines += [f"vc{index} c{index} 0 {vdd}",
                  mos(f"xca{index}", f"c{index}", "vdd", f"cq{index}", "nmos", ACCESS_WIDTH, length),
                  mos(f"xcp{index}", f"cq{index}", "vdd", "0", "nmos", PULLDOWN_WIDTH, 0.13),
                  f"vr{index} r{index} 0 {vdd}",
                  mos(f"xra{index}", f"r{index}", "vdd", f"rq{index}", "nmos", ACCESS_WIDTH / 2, length),
                  mos(f"xrp{index}", f"rq{index}", "vdd", "0", "nmos", PULLDOWN_WIDTH / 2, 0.13)]
        names += [f"cell{index}", f"ref{index}"]
    lines += [".control", "op"]
    for index in range(len(ACCESS_LENGTHS)):
        lines += [f"let cell{index} = -i(vc{index})", f"let ref{index} = -i(vr{index})",
                  f"echo cell{index} = $&cell{index}", f"echo ref{index} = $&ref{index}"]
    lines.append(".endc")
    values = printed(run(lines, folder, f"read_{corner}"), names)

    rows = []
    for index, length in enumerate(ACCESS_LENGTHS):
        cell = values[f"cell{index}"]
        reference = values[f"ref{index}"]
        rows.append([length, cell * 1e6, reference * 1e6, reference / cell])
    write_csv(out, ["access_l_um", "cell_ua", "ref_ua", "ratio"], rows)


# ------------------------------------------------------------------------------
# write pull-down against pull-up, trip point, mixed-pair high node
# ------------------------------------------------------------------------------
def write_table(corner, folder, out):
    vdd = CORNERS[corner][1]
    lines = header(corner, "write strength")
    lines.append(f"vlow low 0 {vdd - 0.5}")
    names = []
    for p, pullup in enumerate(PULLUP_LENGTHS):
        lines += [f"vu{p} u{p} 0 {vdd / 2}",
                  mos(f"xu{p}", f"u{p}", "0", "vdd", "pmos", PULLUP_WIDTH, pullup),
                  mos(f"xtp{p}", f"t{p}", f"t{p}", "vdd", "pmos", PULLUP_WIDTH, pullup),
                  mos(f"xtn{p}", f"t{p}", f"t{p}", "0", "nmos", PULLDOWN_WIDTH, 0.13)]
        names += [f"pullup{p}", f"trip{p}"]
    for a, access in enumerate(ACCESS_LENGTHS):
        lines += [f"va{a} a{a} 0 {vdd / 2}",
                  mos(f"xa{a}", f"a{a}", "vdd", "0", "nmos", ACCESS_WIDTH, access)]
        names.append(f"access{a}")

        # cell holding 1 on a line held 0.5 V low
        for p, pullup in enumerate(PULLUP_LENGTHS):
            tag = f"{a}_{p}"
            lines += [mos(f"xpl{tag}", f"q{tag}", f"qb{tag}", "vdd", "pmos", PULLUP_WIDTH, pullup),
                      mos(f"xnl{tag}", f"q{tag}", f"qb{tag}", "0", "nmos", PULLDOWN_WIDTH, 0.13),
                      mos(f"xpr{tag}", f"qb{tag}", f"q{tag}", "vdd", "pmos", PULLUP_WIDTH, pullup),
                      mos(f"xnr{tag}", f"qb{tag}", f"q{tag}", "0", "nmos", PULLDOWN_WIDTH, 0.13),
                      mos(f"xal{tag}", "low", "vdd", f"q{tag}", "nmos", ACCESS_WIDTH, access),
                      f".nodeset v(q{tag})={vdd} v(qb{tag})=0"]
            names.append(f"high{tag}")

    lines += [".control", "op"]
    for name in names:
        if name.startswith("access"):
            expression = f"-i(va{name[6:]})"
        elif name.startswith("pullup"):
            expression = f"i(vu{name[6:]})"
        elif name.startswith("trip"):
            expression = f"v(t{name[4:]})"
        else:
            expression = f"v(q{name[4:]})"
        lines += [f"let {name} = {expression}", f"echo {name} = $&{name}"]
    lines.append(".endc")
    values = printed(run(lines, folder, f"write_{corner}"), names)

    rows = []
    for a, access in enumerate(ACCESS_LENGTHS):
        for p, pullup in enumerate(PULLUP_LENGTHS):
            rows.append([access, pullup, values[f"access{a}"] * 1e6, values[f"pullup{p}"] * 1e6,
                         values[f"trip{p}"], values[f"high{a}_{p}"]])
    write_csv(out, ["access_l_um", "pullup_l_um", "access_ua", "pullup_ua", "trip_v", "mixed_high_v"], rows)


# ------------------------------------------------------------------------------
# precharge restore time against width
# ------------------------------------------------------------------------------
def precharge_table(corner, folder, out):
    vdd = CORNERS[corner][1]
    lines = header(corner, "precharge restore")
    lines += driven_edge("pre_n", "pre_n", vdd, 0, 0.2e-9)
    names = []
    for index, width in enumerate(PRECHARGE_WIDTHS):
        lines += [mos(f"xp{index}", f"line{index}", "pre_n", "vdd", "pmos", width, PRECHARGE_LENGTH),
                  line_cap(f"xc{index}", f"line{index}"), f".ic v(line{index})=0"]
        names.append(f"restore{index}")
    lines += [".option klu method=gear reltol=1e-4", ".control", "tran 5p 6n"]
    for index in range(len(PRECHARGE_WIDTHS)):
        lines += [f"meas tran restore{index} trig v(pre_n) val={vdd / 2} fall=1 "
                  f"targ v(line{index}) val={vdd - 0.010} rise=1",
                  f"echo restore{index} = $&restore{index}"]
    lines.append(".endc")
    values = printed(run(lines, folder, f"precharge_{corner}"), names)
    rows = [[width, values[f"restore{index}"] * 1e9] for index, width in enumerate(PRECHARGE_WIDTHS)]
    write_csv(out, ["width_um", "restore_ns"], rows)


# ------------------------------------------------------------------------------
# write driver stacks against width
# ------------------------------------------------------------------------------
def driver_table(corner, folder, out):
    vdd = CORNERS[corner][1]
    lines = header(corner, "driver stacks")
    lines += driven_edge("we", "we", 0, vdd, 0.2e-9)
    lines += driven_edge("we_n", "we_n", vdd, 0, 0.2e-9)
    names = []
    for index, width in enumerate(DRIVER_WIDTHS):
        lines += [mos(f"xne{index}", f"fall{index}", "we", f"nm{index}", "nmos", width, 0.13),
                  mos(f"xnd{index}", f"nm{index}", "vdd", "0", "nmos", width, 0.13),
                  line_cap(f"xcf{index}", f"fall{index}"), f".ic v(fall{index})={vdd}",
                  mos(f"xpe{index}", f"rise{index}", "we_n", f"pm{index}", "pmos", width, 0.13),
                  mos(f"xpd{index}", f"pm{index}", "0", "vdd", "pmos", width, 0.13),
                  line_cap(f"xcr{index}", f"rise{index}"), f".ic v(rise{index})=0"]
        names += [f"fall{index}", f"rise{index}"]
    lines += [".option klu method=gear reltol=1e-4", ".control", "tran 5p 4n"]
    for index in range(len(DRIVER_WIDTHS)):
        lines += [f"meas tran fall{index} trig v(we) val={vdd / 2} rise=1 "
                  f"targ v(fall{index}) val={0.1 * vdd} fall=1",
                  f"meas tran rise{index} trig v(we_n) val={vdd / 2} fall=1 "
                  f"targ v(rise{index}) val={0.9 * vdd} rise=1",
                  f"echo fall{index} = $&fall{index}", f"echo rise{index} = $&rise{index}"]
    lines.append(".endc")
    values = printed(run(lines, folder, f"driver_{corner}"), names)
    rows = [[width, values[f"fall{index}"] * 1e9, values[f"rise{index}"] * 1e9]
            for index, width in enumerate(DRIVER_WIDTHS)]
    write_csv(out, ["width_um", "fall_ns", "rise_ns"], rows)


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="make the sizing tables")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "sizing"))
    arguments = parser.parse_args()
    out = arguments.out
    folder = os.path.join(out, "run")
    os.makedirs(out, exist_ok=True)

    for corner in CORNERS:
        for kind in ("nmos", "pmos"):
            gmid_table(corner, kind, folder, os.path.join(out, f"gmid_{kind}_{corner}.csv"))
        read_table(corner, folder, os.path.join(out, f"read_{corner}.csv"))
        write_table(corner, folder, os.path.join(out, f"write_{corner}.csv"))
        precharge_table(corner, folder, os.path.join(out, f"precharge_{corner}.csv"))
        driver_table(corner, folder, os.path.join(out, f"driver_{corner}.csv"))
        print(f"tables written for {corner}")


if __name__ == "__main__":
    main()
