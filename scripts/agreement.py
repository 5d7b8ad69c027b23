#!/usr/bin/env python3
#------------------------------------------------------------------------------
# agreement.py  model against drawn column on separation at SET
#------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import printed_figures  # noqa: E402
from gen_benches import SEQUENCER_NETLISTS  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "agreement"
MODEL_FILES = ROOT / "model" / "files.f"
TESTBENCH = DECKS / "agreement_tb.sv"

LEVELS = 7                 # line steps of the currents deck, 100 mV apart
LEVEL_STEP_V = 0.1
LINE_TEST_A = 20e-6        # current drawn from each line in the lines deck
LINE_WINDOW_S = 800e-12    # between the two samples of a line's fall
TIMING_WINDOW_S = 1100e-12
BITLINE_DROP_V = 0.25      # falls timed in the read deck
REFERENCE_DROP_V = 0.125

# Column pairs held in the compute deck, rows 14 and 15
PAIRS = [(1, 1), (1, 0), (0, 1), (0, 0)]

# Charge deck: operations, block groups and the results each must leave,
# columns 0 to 3
KINDS = ("read", "write", "compute")
MODES = ("fast", "low_power")
GROUPS = ("column", "timing", "decoder", "sequencer", "drivers")
RESULTS = {
    ("read", "fast"): {"rd": (1, 0, 1, 0)},
    ("read", "low_power"): {"rd": (1, 1, 0, 0)},
    ("compute", "fast"): {"and": (0, 1, 0, 0), "nor": (0, 0, 0, 1)},
    ("compute", "low_power"): {"and": (1, 0, 0, 0), "nor": (0, 0, 0, 1)},
}

# Not measured by this bench; the model's own typical values
SENSE_SIGMA_MV = 11.14
SENSE_SEED = 1
RESOLVE_PS = 200.0


class MeasurementError(Exception):
    pass


#------------------------------------------------------------------------------
# Reading figures
#------------------------------------------------------------------------------

def read_figures(text, names):
    return printed_figures.read_figures(text, names, MeasurementError)


def check_log(text):
    """A failed measurement or any simulator error voids the run."""
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.lstrip().startswith("error") or " failed" in lowered or "interrupted" in lowered:
            raise MeasurementError(line.strip())


#------------------------------------------------------------------------------
# Line equations, as in the model
#------------------------------------------------------------------------------

def fit_power(voltages, currents, vdd):
    """I = I0 (V/VDD)^a through the first point, a by least squares."""
    if len(voltages) != len(currents) or len(voltages) < 2:
        raise MeasurementError("current fit needs two points or more")
    if any(current <= 0 for current in currents) or any(voltage <= 0 for voltage in voltages):
        raise MeasurementError("current fit needs positive currents and voltages")
    if abs(voltages[0] - vdd) > 1e-6:
        raise MeasurementError("current fit must start at the supply")
    first = currents[0]
    xs = [math.log(voltage / vdd) for voltage in voltages[1:]]
    ys = [math.log(current / first) for current in currents[1:]]
    exponent = sum(x * y for x, y in zip(xs, ys)) / sum(x * x for x in xs)
    return first, exponent


def time_to_reach(start_v, target_v, slew_v_ps, exponent, vdd):
    """Time in ps for dV/dt = -slew (V/VDD)^a to fall from start to target."""
    if start_v <= target_v:
        return 0.0
    if slew_v_ps <= 0 or target_v <= 0:
        raise MeasurementError("the line never reaches the threshold")
    u, target, rate = start_v / vdd, target_v / vdd, slew_v_ps / vdd
    if abs(exponent - 1.0) < 1e-6:
        return math.log(u / target) / rate
    return (u ** (1 - exponent) - target ** (1 - exponent)) / ((1 - exponent) * rate)


def capacitance_ff(current_a, window_s, first_v, second_v):
    """Charge drawn over the fall between two samples of the line."""
    if second_v >= first_v or window_s <= 0:
        raise MeasurementError("line did not fall between its samples")
    return 1e15 * current_a * window_s / (first_v - second_v)


def restore_constant_ps(precharge_s, restored_s, low_v, vdd):
    """Time constant that restores low_v to within 1% of VDD in the measured time."""
    deficit = vdd - low_v
    if restored_s <= precharge_s or deficit <= 0.01 * vdd:
        raise MeasurementError("precharge restore not seen")
    return 1e12 * (restored_s - precharge_s) / math.log(deficit / (0.01 * vdd))


#------------------------------------------------------------------------------
# Charge of an operation
#------------------------------------------------------------------------------

def charge_split(charge, kind, mode):
    """Charge drawn by each block group over one slot, in pC."""
    split = {}
    for group in GROUPS:
        try:
            coulombs = -charge[f"{kind}_{mode}_{group}_c"]
        except KeyError as missing:
            raise MeasurementError(f"no charge {missing}") from None
        split[group] = 1e12 * coulombs
    if sum(split.values()) <= 0:
        raise MeasurementError(f"{kind} in {mode} mode drew no charge")
    return split


def check_results(charge, vdd):
    """Every result of the charge deck's reads and computes, as expected."""
    for (kind, mode), words in RESULTS.items():
        for output, bits in words.items():
            for column, bit in enumerate(bits):
                name = f"{kind}_{mode}_{output}{column}_v"
                try:
                    level = charge[name] / vdd
                except KeyError:
                    raise MeasurementError(f"no result {name}") from None
                if (bit and level < 0.8) or (not bit and level > 0.2):
                    raise MeasurementError(f"{name} is {charge[name]:.3g} V, expected {bit}")


#------------------------------------------------------------------------------
# Separations
#------------------------------------------------------------------------------

def pulls(pair, line):
    """Cells pulling BL (cells holding 0) or BLB (cells holding 1)."""
    return sum(1 for bit in pair if bit == (0 if line == "bl" else 1))


def separations(voltages, pairs=PAIRS):
    """Least separation at SET of one-cell lines (ref - line) and unpulled
    lines (line - ref) over the columns, in mV."""
    one, unpulled = [], []
    for column, pair in enumerate(pairs):
        for line, reference in (("bl", "ra"), ("blb", "rn")):
            try:
                line_v = voltages[f"{line}{column}_v"]
                reference_v = voltages[f"{reference}{column}_v"]
            except KeyError as missing:
                raise MeasurementError(f"no voltage {missing}") from None
            count = pulls(pair, line)
            if count == 1:
                one.append(1e3 * (reference_v - line_v))
            elif count == 0:
                unpulled.append(1e3 * (line_v - reference_v))
    if not one or not unpulled:
        raise MeasurementError("the pattern holds no one-cell or no unpulled line")
    return min(one), min(unpulled)


def error_pct(model, transistors):
    """Largest relative error of the model's separations, in percent."""
    worst = 0.0
    for name, reference in transistors.items():
        if name not in model:
            raise MeasurementError(f"model gave no {name}")
        if reference <= 0:
            raise MeasurementError(f"transistor {name} is {reference} mV, not a separation")
        worst = max(worst, 100.0 * abs(model[name] - reference) / reference)
    return worst


#------------------------------------------------------------------------------
# Parameters from the block decks
#------------------------------------------------------------------------------

def parameters(currents, lines, timing, read, charge):
    vdd = currents["supply_v"]
    levels = [vdd - LEVEL_STEP_V * level for level in range(LEVELS)]

    def path(prefix, share=1.0):
        return fit_power(levels, [-share * currents[f"{prefix}_a_{level}"] for level in range(LEVELS)], vdd)

    cell_a, cell_exponent = path("cell")
    reference_a, reference_exponent = path("reference")
    replica_a, replica_exponent = path("timing", 0.25)

    def line_cap(name, window_s=LINE_WINDOW_S):
        return capacitance_ff(LINE_TEST_A, window_s, lines[f"{name}_first_v"], lines[f"{name}_second_v"])

    bl_cap = line_cap("bl")
    blb_cap = line_cap("blb")
    reference_cap = 0.5 * (line_cap("ref_and") + line_cap("ref_nor"))
    timing_cap = line_cap("tbl", TIMING_WINDOW_S)
    precharge = max(restore_constant_ps(lines["precharge_s"], lines[f"{name}_restored_s"],
                                        lines[f"{name}_low_v"], vdd)
                    for name in ("bl", "blb", "ref_and", "ref_nor", "tbl"))

    # The wordlines' own edge delays the paths' current well past their 50%
    # point. The replica's start is its crossing less the time its measured
    # current needs to bring TBL to the threshold, timed from WL_EN, which
    # starts RWL as it does the data rows.
    threshold = timing["threshold_v"]
    replica_slew = 4 * 1e-3 * 1e6 * replica_a / timing_cap
    ideal_ps = time_to_reach(vdd, threshold, replica_slew, replica_exponent, vdd)
    lag_ps = 1e12 * (timing["crossing_s"] - timing["replica_wordline_s"]) - ideal_ps
    crossing = timing["crossing_s"]

    # The cells and half paths start later on the same edge than the replica
    # does. Each start is its line's fall in the read deck, less the time its
    # own measured current needs for that fall.
    def start_ps(line, current_a, exponent, cap_ff, drop_v):
        slew = 1e-3 * 1e6 * current_a / cap_ff
        return 1e12 * (read[f"{line}_s"] - read["wl_en_s"]) - time_to_reach(vdd, vdd - drop_v, slew, exponent, vdd)

    wordline_rise_ps = 0.5 * (start_ps("bl", cell_a, cell_exponent, bl_cap, BITLINE_DROP_V)
                              + start_ps("blb", cell_a, cell_exponent, blb_cap, BITLINE_DROP_V))
    reference_rise_ps = 0.5 * (start_ps("ref_and", reference_a, reference_exponent, reference_cap, REFERENCE_DROP_V)
                               + start_ps("ref_nor", reference_a, reference_exponent, reference_cap, REFERENCE_DROP_V))

    write_ps = 1e12 * (charge["write_cell_s"] - charge["write_wordline_s"])
    if write_ps <= 0:
        raise MeasurementError("far-cell write not seen")

    check_results(charge, vdd)

    def charge_pc(kind, mode):
        return sum(charge_split(charge, kind, mode).values())

    values = {
        "vdd_v": vdd,
        "cell_current_ua": 1e6 * cell_a,
        "cell_exponent": cell_exponent,
        "reference_ratio": reference_a / cell_a,
        "reference_exponent": reference_exponent,
        "replica_current_ua": 1e6 * replica_a,
        "replica_exponent": replica_exponent,
        "bl_cap_ff": bl_cap,
        "blb_cap_ff": blb_cap,
        "reference_cap_ff": reference_cap,
        "timing_cap_ff": timing_cap,
        "precharge_ps": precharge,
        "detector_threshold_v": threshold,
        "set_delay_ps": 1e12 * (timing["set_s"] - crossing),
        "stop_delay_ps": 1e12 * (timing["stop_s"] - crossing),
        "wordline_fall_ps": 1e12 * (timing["wordline_fall_s"] - crossing),
        "wordline_rise_ps": wordline_rise_ps,
        "replica_rise_ps": 1e12 * (timing["replica_wordline_s"] - timing["wl_en_s"]) + lag_ps,
        "backstop_ps": 1e12 * (timing["backstop_s"] - timing["rwl_en_s"]),
        "write_ps": write_ps,
        "sense_sigma_mv": SENSE_SIGMA_MV,
        "sense_seed": SENSE_SEED,
        "resolve_ps": RESOLVE_PS,
        "read_fast_pc": charge_pc("read", "fast"),
        "write_fast_pc": charge_pc("write", "fast"),
        "compute_fast_pc": charge_pc("compute", "fast"),
        "read_low_power_pc": charge_pc("read", "low_power"),
        "write_low_power_pc": charge_pc("write", "low_power"),
        "compute_low_power_pc": charge_pc("compute", "low_power"),
        "reference_rise_ps": reference_rise_ps,
    }
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"parameter {name} is not finite")
    for name in ("cell_current_ua", "replica_current_ua", "bl_cap_ff", "blb_cap_ff", "reference_cap_ff",
                 "timing_cap_ff", "precharge_ps", "set_delay_ps", "stop_delay_ps", "backstop_ps"):
        if values[name] <= 0:
            raise MeasurementError(f"parameter {name} is {values[name]}, not positive")
    return values


def write_parameters(values, path):
    lines = ["# model parameters from the agreement block decks at corner "
             + os.environ.get("SIGNOFF_CORNER", "unknown"),
             "# sense_sigma_mv, sense_seed and resolve_ps are the model's own typical values"]
    lines += [f"{name} {value:.6g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def deck_names(name):
    names = {"supply_v"}
    if name == "currents":
        names |= {f"{path}_a_{level}" for path in ("cell", "reference", "timing") for level in range(LEVELS)}
    elif name == "lines":
        names |= {"precharge_s"}
        names |= {f"{line}_{figure}" for line in ("bl", "blb", "ref_and", "ref_nor", "tbl")
                  for figure in ("first_v", "second_v", "low_v", "restored_s")}
    elif name == "timing":
        names |= {"threshold_v", "wl_en_s", "rwl_en_s", "wordline_s", "replica_wordline_s", "crossing_s",
                  "set_s", "stop_s", "wordline_fall_s", "backstop_s"}
    elif name == "read":
        names |= {"wl_en_s", "bl_s", "blb_s", "ref_and_s", "ref_nor_s"}
    elif name == "charge":
        names |= {"write_wordline_s", "write_cell_s"}
        names |= {f"{kind}_{mode}_{group}_c" for kind in KINDS for mode in MODES for group in GROUPS}
        names |= {f"{kind}_{mode}_{output}{column}_v" for (kind, mode), words in RESULTS.items()
                  for output, bits in words.items() for column in range(len(bits))}
    elif name == "compute":
        names |= {"set_s"}
        names |= {f"{line}{column}_v" for line in ("bl", "blb", "ra", "rn") for column in range(len(PAIRS))}
    return names


def deck_text(name, header, netlist, sequencer):
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist)).replace("@ROOT@", str(ROOT))
    return text.replace("@SEQUENCER@", str(sequencer))


def run_deck(name, work, header, netlist, sequencer):
    text = deck_text(name, header, netlist, sequencer)
    deck = work / f"agreement_{name}.sp"
    log = work / f"agreement_{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise MeasurementError(f"{name} deck: ngspice exit {result.returncode}")
    try:
        check_log(output)
        return read_figures(output, deck_names(name))
    except MeasurementError as error:
        raise MeasurementError(f"{name} deck: {error}") from None


def run_model(values, work):
    parameter_file = work / "model_parameters.txt"
    write_parameters(values, parameter_file)
    binary = work / "agreement_model"
    sources = [line.strip() for line in MODEL_FILES.read_text().splitlines() if line.strip()]
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "agreement_tb"]
    command += [str(ROOT / source) for source in sources]
    command += [str(ROOT / "rtl" / "sequencer.sv"), str(TESTBENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError("model compile: " + result.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(binary), f"+parameters={parameter_file}"],
                            cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / "agreement_model.log").write_text(output)
    if result.returncode != 0 or "end of sequence" not in output:
        raise MeasurementError("model run did not finish")
    return read_figures(output, {"separation_one_mv", "separation_unpulled_mv", "model_errors",
                                 "lp_current_model_ua"}
                        | {f"energy_{kind}_{mode}_pj" for kind in KINDS for mode in MODES})


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as missing:
        print(f"agreement: {missing} not set", file=sys.stderr)
        return 1

    try:
        # the low-power current bench's own sequencer netlist
        sequencer = ROOT / SEQUENCER_NETLISTS["lp_current"]
        if not sequencer.is_file():
            raise MeasurementError(f"no sequencer netlist {sequencer}")
        figures = {name: run_deck(name, work, header, netlist, sequencer)
                   for name in ("currents", "lines", "timing", "read", "charge", "compute")}
        values = parameters(figures["currents"], figures["lines"], figures["timing"], figures["read"],
                            figures["charge"])
        model = run_model(values, work)
        one, unpulled = separations(figures["compute"])
    except MeasurementError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    # The record comes first, so a run that fails below still shows both sides.
    predicted = {"one": model["separation_one_mv"], "unpulled": model["separation_unpulled_mv"]}
    transistors = {"one": one, "unpulled": unpulled}
    print(f"model_one_mv = {predicted['one']:.4g}")
    print(f"model_unpulled_mv = {predicted['unpulled']:.4g}")
    print(f"model_compute_errors = {model['model_errors']:g}")
    print(f"transistor_one_mv = {one:.4g}")
    print(f"transistor_unpulled_mv = {unpulled:.4g}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for kind in KINDS:
        for mode in MODES:
            print(f"energy_{kind}_{mode}_pj = {model[f'energy_{kind}_{mode}_pj']:.4g}")
    print(f"lp_current_model_ua = {model['lp_current_model_ua']:.4g}")

    try:
        error = error_pct(predicted, transistors)
    except MeasurementError as failure:
        print(f"agreement: {failure}", file=sys.stderr)
        return 1
    print(f"separation_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
