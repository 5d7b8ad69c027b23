#!/usr/bin/env python3
#------------------------------------------------------------------------------
# flow_bench.py  violations and slack of the routed sequencer
#------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import printed_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RESULTS = "build/flow/results/ihp-sg13g2/sequencer/base"
REPORTS = "build/flow/reports/ihp-sg13g2/sequencer/base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORNER_FIGURES = ("clocks", "setup_slack_ns", "hold_slack_ns", "antenna_nets", "drc_markers", "routed",
                  "area_um2")
CLOCKS = 2


class FlowError(Exception):
    pass


#------------------------------------------------------------------------------
# Readers
#------------------------------------------------------------------------------

def count_drc_markers(text):
    """Markers in a detailed router report; an empty report holds none."""
    markers = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif line[0] in " \t" and markers:
            continue
        else:
            raise FlowError(f"router report line {number} is not a marker: {line[:60]}")
    return markers


def read_figures(text, names):
    return printed_figures.read_figures(text, names, FlowError)


def worst(corners, name, largest=False):
    """Least value of one figure over the corners, or the largest for a count."""
    if not corners:
        raise FlowError("no corners")
    values = [figures[name] for figures in corners.values()]
    return max(values) if largest else min(values)


#------------------------------------------------------------------------------
# Timing at each corner
#------------------------------------------------------------------------------

def corner_figures(corner, odb, spef, sdc, liberty):
    environment = dict(os.environ, FLOW_ODB=str(odb), FLOW_SPEF=str(spef),
                       FLOW_SDC=str(sdc), FLOW_LIBERTY=str(liberty))
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
               str(ROOT / "scripts" / "flow_timing.tcl")]
    result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "Error:" in result.stdout + result.stderr:
        sys.stderr.write(result.stdout + result.stderr)
        raise FlowError(f"openroad failed at the {corner} corner")
    figures = read_figures(result.stdout, CORNER_FIGURES)
    if figures["clocks"] != CLOCKS:
        raise FlowError(f"{corner}: {figures['clocks']:g} clocks, expected {CLOCKS}")
    if figures["routed"] != 1:
        raise FlowError(f"{corner}: the design is not fully routed")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print violations and slack of the routed sequencer.")
    parser.add_argument("--results", default=RESULTS)
    parser.add_argument("--reports", default=REPORTS)
    parser.add_argument("--sdc", default="flow/constraint.sdc")
    args = parser.parse_args(argv)

    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = pdk_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    results = ROOT / args.results
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    drc_report = ROOT / args.reports / "5_route_drc.rpt"

    try:
        for path in (odb, spef, drc_report, ROOT / args.sdc):
            if not path.is_file():
                raise FlowError(f"{path} is missing")
        markers = count_drc_markers(drc_report.read_text())
        corners = {corner: corner_figures(corner, odb, spef, ROOT / args.sdc, library / name)
                   for corner, name in LIBERTY.items()}
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    # corner log
    for corner, figures in corners.items():
        print(f"{corner}: setup {figures['setup_slack_ns']:.4f} ns, hold {figures['hold_slack_ns']:.4f} ns, "
              f"drc markers {figures['drc_markers']:.0f}, antenna nets {figures['antenna_nets']:.0f}",
              file=sys.stderr)

    # The router's report and its markers in the database should agree. The
    # larger count stands if they do not.
    markers = max(markers, worst(corners, "drc_markers", largest=True))
    antenna_nets = worst(corners, "antenna_nets", largest=True)

    # figures
    print(f"violations = {markers + antenna_nets:.0f}")
    print(f"setup_slack_ns = {worst(corners, 'setup_slack_ns'):.4f}")
    print(f"hold_slack_ns = {worst(corners, 'hold_slack_ns'):.4f}")
    print(f"area_um2 = {corners['slow']['area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
