#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plots.py  datasheet plots redrawn from a sign-off run
#------------------------------------------------------------------------------
"""Re-simulates a few decks of a sign-off run folder and draws the datasheet's
plots from them under doc/.

Each deck is copied as the run simulated it, with wrdata lines added, and its
printed figures must equal those in the run's own log, so a plot shows the
named run. The charge plot is drawn from the CSV of scripts/charge_split.py.
"""
import argparse
import csv
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import charge_split  # noqa: E402

#------------------------------------------------------------------------------
# Settings
#------------------------------------------------------------------------------

COMPUTE_RUN     = "disturb/slow_sample_1"
WRITE_RUNS      = ["write/typ", "write/slow"]
OFFSET_CORNERS  = ["slow", "typ", "fast"]

WRITE_LIMIT     = 2e-9      # s, wordline half rise to the cell's node half fall
WRITE_START     = 25e-9     # s, the write bench's write, between two computes
CHECK_TOLERANCE = 0.002     # relative, own extraction against the deck's meas

FIGURE_SIZE     = (6.0, 3.5)
DPI             = 110

# disturb bench: column A holds 0 in row 14 and 1 in row 15
COMPUTE_VECTORS = ["v(set)", "v(bla)", "v(blba)", "v(raa)", "v(rna)"]
WRITE_VECTORS   = ["v(wl15)", "v(xcol.xc15_q)", "v(xcol.xc15_qb)"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(\s|$)")


class PlotError(Exception):
    pass


#------------------------------------------------------------------------------
# Logs and figures
#------------------------------------------------------------------------------

def figures(log):
    """Printed figures of a log, name to the value as printed (last wins)."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = match[2]
    return found


def compare_figures(reference, rerun, tolerance=0.0):
    """Differences between two sets of printed figures, as messages."""
    if not reference:
        raise PlotError("the run's log prints no figures")
    problems = []
    for name in sorted(set(reference) | set(rerun)):
        if name not in rerun:
            problems.append(f"{name} missing from the re-run")
        elif name not in reference:
            problems.append(f"{name} printed only by the re-run")
        elif tolerance == 0.0:
            if reference[name] != rerun[name]:
                problems.append(f"{name} = {rerun[name]}, run printed {reference[name]}")
        else:
            old, new = float(reference[name]), float(rerun[name])
            if abs(new - old) > tolerance * max(abs(old), 1e-30):
                problems.append(f"{name} = {rerun[name]}, run printed {reference[name]}")
    return problems


def offset_of_sample(log):
    """The offset in mV printed by one sample of the offset bench."""
    value = figures(log).get("offset_mv")
    if value is None:
        raise PlotError("no offset_mv in the log")
    offset = float(value)

    # The bench prints 1000 when its search never saw both decisions.
    if abs(offset) >= 1000:
        raise PlotError("offset search did not converge")
    return offset


def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise PlotError("a sigma needs two samples or more")
    return float(np.std(values, ddof=1))


def sigma_in_values(values_csv, corner):
    """The sense_offset sigma that the run's values.csv holds for a corner."""
    with open(values_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "sense_offset" and row["where"].split(",")[0] == corner:
                return float(row["value"])
    raise PlotError(f"values.csv has no sense_offset at {corner}")


#------------------------------------------------------------------------------
# Waveforms
#------------------------------------------------------------------------------

def read_wrdata(text, vectors):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, as arrays keyed by 'time' and each vector."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise PlotError("empty waveform file")
    header = lines[0]
    if header != ["time"] + list(vectors):
        raise PlotError(f"waveform header {header} is not time and {vectors}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise PlotError(f"waveform line {number} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"waveform line {number} is not numeric") from None
    if len(rows) < 2:
        raise PlotError("waveform has fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError("waveform holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise PlotError("waveform time runs backwards")
    return {name: data[:, column] for column, name in enumerate(header)}


def crossing(time, values, level, rising=True, after=None):
    """Time of the first crossing of a level in one direction, linearly
    interpolated, at or after a given time."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    start = time[0] if after is None else after
    above = values >= level if rising else values <= level
    for index in range(1, len(time)):
        if time[index] < start or not above[index] or above[index - 1]:
            continue
        t0, t1 = time[index - 1], time[index]
        v0, v1 = values[index - 1], values[index]
        crossed = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if crossed >= start:
            return float(crossed)
    edge = "rise" if rising else "fall"
    raise PlotError(f"no {edge} through {level:g} after {start:g} s")


def value_at(time, values, at):
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise PlotError(f"{at:g} s is outside the waveform")
    return float(np.interp(at, time, values))


#------------------------------------------------------------------------------
# Deck edits
#------------------------------------------------------------------------------

def add_wrdata(deck, vectors, path):
    """The deck with its save line widened to the vectors, and a wrdata line
    added at the end of its control section."""
    lines = deck.split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(ends) != 1 or len(starts) != 1 or starts[0] > ends[0]:
        raise PlotError("deck has no single control section")
    for index in range(starts[0] + 1, ends[0]):
        words = lines[index].split()
        if words and words[0].lower() == "save":
            missing = [vector for vector in vectors if vector not in words[1:]]
            lines[index] = " ".join([lines[index].rstrip()] + missing)
            break
    added = ["set wr_singlescale", "set wr_vecnames", f"wrdata {path} " + " ".join(vectors)]
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:])


#------------------------------------------------------------------------------
# Re-simulation
#------------------------------------------------------------------------------

class Simulation:
    """One deck copied from the run folder into a scratch folder and started
    in ngspice's batch mode."""

    running = []

    def __init__(self, run, name, scratch, vectors, reuse=False):
        self.source = run / "spec" / name
        self.folder = scratch / name.replace("/", "_")
        self.name, self.vectors = name, vectors
        for path in (self.source / "run.sp", self.source / "cells.spice", self.source / "run.log"):
            if not path.is_file():
                raise PlotError(f"{path} is missing")
        deck = (self.source / "run.sp").read_text()
        cells = (self.source / "cells.spice").read_text()
        self.deck = add_wrdata(deck, vectors, "wave.txt")
        self.environment = os.environ | {"SPICE_USERINIT_DIR": str(run / "spice"), "OMP_NUM_THREADS": "1"}
        self.process = None

        # A finished re-run of exactly this deck is taken as it is, and its
        # figures are still checked against the run's log.
        parts = ("run.sp", "cells.spice", "run.log", "wave.txt")
        self.reused = (reuse and all((self.folder / part).is_file() for part in parts)
                       and (self.folder / "run.sp").read_text() == self.deck
                       and (self.folder / "cells.spice").read_text() == cells)
        if self.reused:
            return
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / "run.sp").write_text(self.deck)
        (self.folder / "cells.spice").write_text(cells)

    def start(self):
        if self.reused:
            return self
        with open(self.folder / "run.log", "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder, env=self.environment,
                                            stdout=log, stderr=subprocess.STDOUT)
        Simulation.running.append(self.process)
        return self

    def finish(self):
        """Waits for ngspice, checks its figures against the run's log, and
        returns the waveforms and the CPU seconds the run took."""
        if not self.reused:
            _, status, usage = os.wait4(self.process.pid, 0)
            Simulation.running.remove(self.process)
            if os.waitstatus_to_exitcode(status) != 0:
                raise PlotError(f"ngspice stopped with {os.waitstatus_to_exitcode(status)} on {self.name}")
            (self.folder / "cpu.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
        cpu = self.folder / "cpu.txt"
        self.cpu = f"{float(cpu.read_text()):.0f} s CPU" if cpu.is_file() else "CPU time not recorded"
        if self.reused:
            self.cpu = "reused, " + self.cpu
        log = (self.folder / "run.log").read_text()
        problems = compare_figures(figures((self.source / "run.log").read_text()), figures(log))
        if problems:
            raise PlotError(f"re-run of {self.name} differs from the run: " + "; ".join(problems))
        wave = self.folder / "wave.txt"
        if not wave.is_file():
            raise PlotError(f"re-run of {self.name} wrote no waveforms")
        self.figures = figures(log)
        return read_wrdata(wave.read_text(), self.vectors)


def check_close(name, own, printed):
    if abs(own - printed) > CHECK_TOLERANCE * abs(printed):
        raise PlotError(f"{name} extracted as {own:.6g}, the deck printed {printed:.6g}")


#------------------------------------------------------------------------------
# Plots
#------------------------------------------------------------------------------

def axes(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.set_title(title, fontsize=9)
    axis.tick_params(labelsize=8)
    axis.grid(True, linewidth=0.3)
    return figure, axis


def save(figure, path, run_name):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "generated by scripts/plots.py", "Source": run_name})
    figure.clf()
    size = path.stat().st_size
    print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {size / 1024:.0f} kB")


def plot_compute(wave, figures_printed, run_name, out):
    time = wave["time"]
    supply = float(figures_printed["vsup"])
    t_set = crossing(time, wave["v(set)"], supply / 2, rising=True)
    check_close("t_set", t_set, float(figures_printed["t_set"]))
    separations = {}
    for line, reference, label in (("v(bla)", "v(raa)", "BL"), ("v(blba)", "v(rna)", "BLB")):
        separations[label] = value_at(time, wave[reference], t_set) - value_at(time, wave[line], t_set)
    check_close("BL separation", separations["BL"],
                float(figures_printed["r1"]) - float(figures_printed["l1"]))

    figure, axis = axes(f"Compute of the far rows 14 and 15 (holding 0 and 1), slow corner, sample 1\n"
                        f"disturb bench, {run_name}")
    window = (time >= t_set - 1.5e-9) & (time <= t_set + 2.0e-9)
    traces = [("v(bla)", "BL", "C0", "-"), ("v(blba)", "BLB", "C1", "-"),
              ("v(raa)", "REF_AND", "C0", "--"), ("v(rna)", "REF_NOR", "C1", "--"),
              ("v(set)", "SET", "0.4", "-")]
    for vector, label, colour, style in traces:
        axis.plot(1e9 * time[window], wave[vector][window], style, color=colour, linewidth=1.1, label=label)
    axis.axvline(1e9 * t_set, color="0.5", linewidth=0.6, linestyle=":")
    for (line, reference), label, colour in ((("v(bla)", "v(raa)"), "BL", "C0"),
                                             (("v(blba)", "v(rna)"), "BLB", "C1")):
        low, high = value_at(time, wave[line], t_set), value_at(time, wave[reference], t_set)
        axis.annotate("", xy=(1e9 * t_set, low), xytext=(1e9 * t_set, high),
                      arrowprops=dict(arrowstyle="<->", color=colour, linewidth=0.8))
    axis.text(1e9 * t_set + 0.1, 0.12, f"separation at SET\nBL to REF_AND {1000 * separations['BL']:.0f} mV\n"
              f"BLB to REF_NOR {1000 * separations['BLB']:.0f} mV", fontsize=7)
    axis.set_xlabel("time (ns)", fontsize=8)
    axis.set_ylabel("voltage (V)", fontsize=8)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    save(figure, out / "compute_at_set.png", run_name)
    return t_set, separations


def plot_write(waves, corners, run_name, out):
    figure, axis = axes(f"Far-cell write (row 15), {' and '.join(corners)} corners\n"
                        f"write bench, {run_name}")
    delays = {}
    for (wave, printed), corner, style in zip(waves, corners, ("-", "--")):
        time = wave["time"]
        supply = float(wave["v(xcol.xc15_q)"][0])
        t_wordline = crossing(time, wave["v(wl15)"], supply / 2, rising=True, after=WRITE_START)
        t_cell = crossing(time, wave["v(xcol.xc15_q)"], supply / 2, rising=False, after=WRITE_START)
        delays[corner] = t_cell - t_wordline
        check_close(f"write delay at {corner}", 1e9 * delays[corner], float(printed["delay_ns"]))
        window = (time >= t_wordline - 0.5e-9) & (time <= t_wordline + 2.5e-9)
        for vector, label, colour in (("v(wl15)", "WL15", "0.4"), ("v(xcol.xc15_q)", "Q", "C0"),
                                      ("v(xcol.xc15_qb)", "QB", "C1")):
            axis.plot(1e9 * time[window], wave[vector][window], style, color=colour, linewidth=1.1,
                      label=f"{label}, {corner}")
        axis.axvline(1e9 * (t_wordline + WRITE_LIMIT), color="C3", linewidth=0.8, linestyle=style)
        axis.text(1e9 * (t_wordline + WRITE_LIMIT) + 0.03, 0.55 if style == "-" else 0.35,
                  f"2 ns limit, {corner}\ndelay {1e9 * delays[corner]:.2f} ns", fontsize=7, color="C3")
    axis.set_xlabel("time (ns)", fontsize=8)
    axis.set_ylabel("voltage (V)", fontsize=8)
    axis.legend(fontsize=7, loc="center left", ncol=2)
    save(figure, out / "write_far.png", run_name)
    return delays


def plot_offsets(offsets, sigmas, run_name, out):
    figure, axis = axes(f"Input offset of the sense amplifier, 30 mismatch samples per corner\n"
                        f"offset bench, {run_name}")
    for position, corner in enumerate(offsets):
        values = np.asarray(offsets[corner])
        spread = np.linspace(-0.15, 0.15, len(values))
        axis.plot(position + spread, values, "o", markersize=3, color=f"C{position}")
        axis.hlines([sigmas[corner], -sigmas[corner]], position - 0.3, position + 0.3,
                    colors=f"C{position}", linewidth=0.8, linestyles="--")
        axis.text(position + 0.32, sigmas[corner], f"sigma {sigmas[corner]:.1f} mV", fontsize=7,
                  va="center")
    axis.set_xticks(range(len(offsets)), list(offsets))
    axis.set_xlim(-0.5, len(offsets) - 0.2)
    axis.set_xlabel("corner", fontsize=8)
    axis.set_ylabel("offset (mV)", fontsize=8)
    save(figure, out / "offset_samples.png", run_name)


def plot_charges(groups, split_name, out):
    figure, axis = axes(f"Charge per low-power operation at 1 MHz, typ, beside the budget\n"
                        f"lp_current bench split by part, {split_name}")
    names = [group for group, _, _ in charge_split.BUDGET] + [charge_split.WELLS_GROUP]
    budgets = {group: budget for group, budget, _ in charge_split.BUDGET}
    positions = np.arange(len(names))[::-1]
    charges = [groups[name] for name in names]
    axis.barh(positions + 0.2, charges, height=0.4, color="C0", label="measured")
    axis.barh(positions[:-1] - 0.2, [budgets[name] for name in names[:-1]], height=0.4, color="0.7",
              label="budget")
    for position, value in zip(positions, charges):
        axis.text(max(value, 0) + 0.02, position + 0.2, f"{value:.3f}", va="center", fontsize=6)
    total = sum(charges)
    budget = sum(budgets.values())
    axis.set_yticks(positions, names)
    axis.set_xlabel(f"charge per operation (pC), total {total:.2f} pC against a budget of {budget:.2f} pC",
                    fontsize=8)
    axis.set_xlim(min(0, min(charges)) - 0.05, 1.15 * max(charges + list(budgets.values())) + 0.2)
    axis.tick_params(axis="y", labelsize=7)
    axis.legend(fontsize=7, loc="lower right")
    save(figure, out / "charge_by_block.png", split_name)
    return total


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build/signoff/logram")
    parser.add_argument("--name", required=True, help="the run's name, printed in each title")
    parser.add_argument("--scratch", type=pathlib.Path, default=ROOT / "build/plots")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    parser.add_argument("--reuse", action="store_true", help="take finished re-runs of identical decks")
    parser.add_argument("--split", type=pathlib.Path, default=ROOT / "build/split/charge_split.csv",
                        help="CSV of scripts/charge_split.py")
    parser.add_argument("--split-name", help="the split's run, printed in the charge plot's title")
    args = parser.parse_args()
    run = args.run.resolve()

    # charge by part, read first so that a missing split stops the script early
    try:
        groups = charge_split.read_csv(args.split)
    except charge_split.SplitError as error:
        raise PlotError(str(error)) from None

    # offsets, from the logs
    offsets, sigmas = {}, {}
    for corner in OFFSET_CORNERS:
        logs = sorted((run / "spec" / "offset").glob(f"{corner}_sample_*/run.log"))
        if not logs:
            raise PlotError(f"no offset samples at {corner}")
        offsets[corner] = [offset_of_sample(log.read_text()) for log in logs]
        sigmas[corner] = sigma(offsets[corner])
        check_close(f"offset sigma at {corner}", sigmas[corner],
                    sigma_in_values(run / "spec" / "values.csv", corner))
    plot_offsets(offsets, sigmas, args.name, args.out)
    for corner in OFFSET_CORNERS:
        print(f"offset at {corner}: {len(offsets[corner])} samples, sigma {sigmas[corner]:.2f} mV")

    # compute at SET
    simulation = Simulation(run, COMPUTE_RUN, args.scratch, COMPUTE_VECTORS, reuse=args.reuse).start()
    wave = simulation.finish()
    t_set, separations = plot_compute(wave, simulation.figures, args.name, args.out)
    print(f"{COMPUTE_RUN}: SET at {1e9 * t_set:.3f} ns, separation BL {1000 * separations['BL']:.1f} mV, "
          f"BLB {1000 * separations['BLB']:.1f} mV, {simulation.cpu}")

    # far-cell write
    waves, corners = [], []
    for name in WRITE_RUNS:
        simulation = Simulation(run, name, args.scratch, WRITE_VECTORS, reuse=args.reuse).start()
        waves.append((simulation.finish(), simulation.figures))
        corners.append(name.split("/")[1])
        print(f"{name}: {simulation.cpu}")
    delays = plot_write(waves, corners, args.name, args.out)
    for corner, delay in delays.items():
        print(f"write delay at {corner}: {1e9 * delay:.3f} ns")

    # charge by part
    total = plot_charges(groups, args.split_name or args.name, args.out)
    for group, charge in groups.items():
        print(f"{group:36s} {charge:8.3f} pC")
    print(f"{'total':36s} {total:8.3f} pC")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plots: {error}")
    finally:
        for process in Simulation.running:
            process.kill()
