# ===========================================================================
# bias.py  Bias design study at every corner and its report
# ===========================================================================

import argparse
import math
import sys
import time
from pathlib import Path

from tokmere import corners as kit
from tokmere import ngspice
from tokmere.feasibility import FeasibilityError, parse_printed

ROOT    = kit.ROOT
DECK    = ROOT / "design" / "bias" / "bias.sp"
NETLIST = ROOT / "build" / "spice" / "tok_bias.spice"
REPORT  = ROOT / "design" / "bias" / "bias_report.txt"
POINTS  = ROOT / "design" / "bias" / "bias_points.csv"
RUNS    = ROOT / "build" / "bias"

# Limits of the study. The supply is the sizing budget of 5 uA for the
# reference and 12.5 % of each amplifier's current for each of its three
# bias branches. The amplifier tolerance covers the mirrors' drain-voltage
# error at the corners; the power row keeps a margin far larger.
MARGIN_LIMIT_MV     = 100.0
SUPPLY_LIMIT_UA     = 17.0
AMPLIFIER_TOLERANCE = 0.15

AMPLIFIERS = ["cell", "hold"]
DEVICES    = ["nin", "ncas", "pcas", "pin"]
LEVELS     = ["low", "high"]

SUPPLIES = ["supply_ua", "amp_cell_ua", "amp_hold_ua", "sized_cell_ua", "sized_hold_ua"]
BRANCHES = ["pdiode_ua", "replica_cell_ua", "replica_hold_ua", "gate_n_cell_ua", "gate_n_hold_ua",
            "gate_p_cell_ua", "gate_p_hold_ua"]
VOLTAGES = ["vbn_cell_v", "vbnc_cell_v", "vbpc_cell_v", "vbn_hold_v", "vbnc_hold_v", "vbpc_hold_v"]
MARGINS  = [f"{amplifier}_{level}_{device}_mv" for amplifier in AMPLIFIERS
            for level in LEVELS for device in DEVICES]
DRAINS   = [f"{amplifier}_{device}_vds_v" for amplifier in AMPLIFIERS for device in ["nin", "pin"]]
PRINTED  = SUPPLIES + BRANCHES + VOLTAGES + MARGINS + DRAINS

# Columns of bias_points.csv, with unit and meaning
POINT_COLUMNS = [
    ("corner",    "",  "corner of the slice specification"),
    ("amplifier", "",  "cell, the memory-cell amplifier, or hold, the hold buffer"),
    ("nin_vds_v", "V", "drain-source voltage of the nfet input device, magnitude"),
    ("pin_vds_v", "V", "drain-source voltage of the pfet input device, magnitude"),
]


class BiasError(Exception):
    pass


# ---------------------------------------------------------------------------
# Running the deck
# ---------------------------------------------------------------------------

def deck_text(corner, netlist, deck=DECK):
    """The deck of one corner: model lines, the bias netlist, the deck body."""
    lines = Path(deck).read_text().split("\n")
    return kit.header(corner) + f".include {Path(netlist).resolve()}\n" + "\n".join(lines[1:]) + "\n"


def figures_of(text):
    """Figures that one run printed, every one of PRINTED present."""
    try:
        return parse_printed(text, PRINTED)
    except FeasibilityError as error:
        raise BiasError(str(error)) from None


def run(corner_name, netlist, runs=RUNS, deck=DECK):
    folder = Path(runs) / corner_name
    try:
        text = ngspice.run(folder, deck_text(kit.corner(corner_name), netlist, deck),
                           [f"setcs sourcepath = ( $sourcepath {ROOT} )"])
    except ngspice.NgspiceError as error:
        raise BiasError(f"{corner_name}: {error}") from None
    try:
        return figures_of(text)
    except BiasError as error:
        raise BiasError(f"{corner_name}: {error}") from None


# ---------------------------------------------------------------------------
# Figures and limits
# ---------------------------------------------------------------------------

def worst_margins(figures):
    """Smaller margin of each device over the two output levels, in mV."""
    return {f"{amplifier}_{device}_mv": min(figures[f"{amplifier}_{level}_{device}_mv"]
                                            for level in LEVELS)
            for amplifier in AMPLIFIERS for device in DEVICES}


def amplifier_errors(figures):
    """Amplifier current against the sized current, in %."""
    return {amplifier: 100.0 * (figures[f"amp_{amplifier}_ua"] / figures[f"sized_{amplifier}_ua"] - 1)
            for amplifier in AMPLIFIERS}


def verdicts(figures):
    """Broken limits of one corner, as sentences; empty when all are met."""
    broken = []
    for name, margin in worst_margins(figures).items():
        if margin < MARGIN_LIMIT_MV:
            broken.append(f"{name} is {margin:.1f} mV, under {MARGIN_LIMIT_MV:.0f} mV")
    if figures["supply_ua"] > SUPPLY_LIMIT_UA:
        broken.append(f"supply_ua is {figures['supply_ua']:.2f} uA, over {SUPPLY_LIMIT_UA:.0f} uA")
    for amplifier, error in amplifier_errors(figures).items():
        if abs(error) > 100.0 * AMPLIFIER_TOLERANCE:
            broken.append(f"amp_{amplifier}_ua is {error:+.1f} % from its sized current, "
                          f"beyond {100.0 * AMPLIFIER_TOLERANCE:.0f} %")
    return broken


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

ROWS = [
    ("Supply of the bias, reference included", "uA", lambda f: f["supply_ua"], "{:.2f}"),
    ("Pfet mirror diode branch", "uA", lambda f: f["pdiode_ua"], "{:.3f}"),
    ("Replica, memory-cell amplifier", "uA", lambda f: f["replica_cell_ua"], "{:.3f}"),
    ("Replica, hold buffer", "uA", lambda f: f["replica_hold_ua"], "{:.3f}"),
    ("VBNC gate, memory-cell amplifier", "uA", lambda f: f["gate_n_cell_ua"], "{:.3f}"),
    ("VBNC gate, hold buffer", "uA", lambda f: f["gate_n_hold_ua"], "{:.3f}"),
    ("VBPC gate, memory-cell amplifier", "uA", lambda f: f["gate_p_cell_ua"], "{:.3f}"),
    ("VBPC gate, hold buffer", "uA", lambda f: f["gate_p_hold_ua"], "{:.3f}"),
    ("VBN_CELL", "V", lambda f: f["vbn_cell_v"], "{:.4f}"),
    ("VBNC_CELL", "V", lambda f: f["vbnc_cell_v"], "{:.4f}"),
    ("VBPC_CELL", "V", lambda f: f["vbpc_cell_v"], "{:.4f}"),
    ("VBN_HOLD", "V", lambda f: f["vbn_hold_v"], "{:.4f}"),
    ("VBNC_HOLD", "V", lambda f: f["vbnc_hold_v"], "{:.4f}"),
    ("VBPC_HOLD", "V", lambda f: f["vbpc_hold_v"], "{:.4f}"),
    ("Memory-cell amplifier current", "uA", lambda f: f["amp_cell_ua"], "{:.2f}"),
    ("Same, against its sized current", "%", lambda f: amplifier_errors(f)["cell"], "{:+.1f}"),
    ("Hold buffer current", "uA", lambda f: f["amp_hold_ua"], "{:.2f}"),
    ("Same, against its sized current", "%", lambda f: amplifier_errors(f)["hold"], "{:+.1f}"),
] + [(f"Margin, {amplifier} {label}", "mV",
      (lambda key: lambda f: worst_margins(f)[key])(f"{amplifier}_{device}_mv"), "{:.0f}")
     for amplifier in AMPLIFIERS
     for device, label in zip(DEVICES, ["nfet input", "nfet cascode", "pfet cascode", "pfet input"])
] + [(f"Drain-source voltage, {amplifier} {label}", "V",
      (lambda key: lambda f: f[key])(f"{amplifier}_{device}_vds_v"), "{:.4f}")
     for amplifier in AMPLIFIERS
     for device, label in zip(["nin", "pin"], ["nfet input", "pfet input"])]


def report(results, netlist, wall_s):
    """Text of design/bias/bias_report.txt from the figures of each corner."""
    names = list(results)
    rule = "=" * 78
    lines = [rule, "bias_report.txt  Bias design figures", rule, "",
             "Generated by `make bias` (python/tokmere/bias.py) from design/bias/bias.sp.",
             "Do not edit.", "",
             f"Bias netlist: {netlist}",
             f"Wall time of the runs: {wall_s:.0f} s", "",
             "1. Figures", "",
             "Each corner ran one operating point with the bias driving the memory-cell",
             "amplifier and the hold buffer of design/feasibility/amplifier.spice in park",
             "refresh. A margin is the smaller |vds| - |vdsat| of a device with the",
             "output held at vdd/2 - 0.2 V and at vdd/2 + 0.2 V and the gates of refresh.",
             "A drain-source voltage is the |vds| of an input device with the output",
             "held at vdd/2 and the gates of refresh. The same voltages are written to",
             "design/bias/bias_points.csv for the sizing.",
             ""]
    header = f"{'Figure':<42}{'Unit':<6}" + "".join(f"{name:>11}" for name in names)
    lines.append(header)
    for label, unit, value, style in ROWS:
        lines.append(f"{label:<42}{unit:<6}" + "".join(f"{style.format(value(results[name])):>11}"
                                                      for name in names))
    lines += ["", "2. Limits", "",
              f"Each margin is at least {MARGIN_LIMIT_MV:.0f} mV, the supply at most "
              f"{SUPPLY_LIMIT_UA:.0f} uA, and each amplifier",
              f"current within {100 * AMPLIFIER_TOLERANCE:.0f} % of its sized current.", ""]
    for name in names:
        broken = verdicts(results[name])
        lines.append(f"{name}: " + ("all limits met" if not broken else "; ".join(broken)))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Input drain voltages
# ---------------------------------------------------------------------------

def points_text(results):
    """Text of design/bias/bias_points.csv, rows in the order of results."""
    width = max(len(column) for column, _, _ in POINT_COLUMNS)
    lines = ["# bias_points.csv  generated by python/tokmere/bias.py through make bias. Do not edit.",
             "# Drain-source voltage of the input devices of both telescopic amplifiers,",
             "# from the bias design study of design/bias/bias.sp. Each amplifier is",
             "# biased by the bias netlist, its output held at vdd/2 and its gates at",
             "# their park refresh levels.",
             "# Rows are in the order of the specification, the memory-cell amplifier first.",
             "# Columns, units and meaning:"]
    for column, unit, meaning in POINT_COLUMNS:
        lines.append(f"#   {column:<{width}}  {unit or '-':<5}  {meaning}")
    lines.append(",".join(column for column, _, _ in POINT_COLUMNS))
    for name, figures in results.items():
        for amplifier in AMPLIFIERS:
            lines.append(f"{name},{amplifier},{figures[f'{amplifier}_nin_vds_v']:.4f},"
                         f"{figures[f'{amplifier}_pin_vds_v']:.4f}")
    return "\n".join(lines) + "\n"


def voltage(path, number, column, item):
    try:
        value = float(item)
    except ValueError:
        raise BiasError(f"{path}:{number}: {column} '{item}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BiasError(f"{path}:{number}: {column} '{item}' is not a finite positive voltage")
    return value


def input_drains(path=POINTS, specification=kit.SPECIFICATION):
    """Input drain voltages as {(corner, amplifier): (nin_vds, pin_vds)}, in V.

    Every corner of the specification has one row for each amplifier.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BiasError(f"{path} is missing") from None
    try:
        known = kit.corners(specification)
    except kit.CornerError as error:
        raise BiasError(str(error)) from None

    # Header line
    body = [(number, line) for number, line in enumerate(lines, 1)
            if line.strip() and not line.startswith("#")]
    if not body:
        raise BiasError(f"{path}: no header line")
    heading = [column.strip() for column in body[0][1].split(",")]
    expected = [column for column, _, _ in POINT_COLUMNS]
    if sorted(heading) != sorted(expected):
        raise BiasError(f"{path}: columns {heading}, expected {expected}")

    # Rows
    drains = {}
    for number, line in body[1:]:
        fields = [item.strip() for item in line.split(",")]
        if len(fields) != len(heading):
            raise BiasError(f"{path}:{number}: {len(fields)} fields, {len(heading)} expected")
        row = dict(zip(heading, fields))
        if row["corner"] not in known:
            raise BiasError(f"{path}:{number}: corner '{row['corner']}' is not in {specification}")
        if row["amplifier"] not in AMPLIFIERS:
            raise BiasError(f"{path}:{number}: amplifier '{row['amplifier']}' is not one of {AMPLIFIERS}")
        key = (row["corner"], row["amplifier"])
        if key in drains:
            raise BiasError(f"{path}:{number}: second row for {row['corner']} {row['amplifier']}")
        drains[key] = tuple(voltage(path, number, column, row[column])
                            for column in ["nin_vds_v", "pin_vds_v"])

    missing = [f"{corner} {amplifier}" for corner in known for amplifier in AMPLIFIERS
               if (corner, amplifier) not in drains]
    if missing:
        raise BiasError(f"{path}: no row for {', '.join(missing)}")
    return drains


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="Bias design study at every corner")
    parser.add_argument("--netlist", type=Path, default=NETLIST,
                        help="bias netlist in place of the schematic's build/spice/tok_bias.spice")
    parser.add_argument("--report", type=Path, default=REPORT, help="report file to write")
    parser.add_argument("--points", type=Path, default=POINTS, help="input drain table to write")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    started = time.monotonic()
    try:
        if not options.netlist.is_file():
            raise BiasError(f"{options.netlist} is missing")
        results = {}
        for name in kit.corners():
            print(f"bias: {name}", flush=True)
            results[name] = run(name, options.netlist)
    except (BiasError, kit.CornerError) as error:
        print(f"bias: FAIL {error}", file=sys.stderr)
        return 1

    try:
        shown = options.netlist.resolve().relative_to(ROOT)
    except ValueError:
        shown = options.netlist
    text = report(results, shown, time.monotonic() - started)
    options.report.write_text(text)
    options.points.write_text(points_text(results))
    print(text, end="")
    broken = [name for name in results if verdicts(results[name])]
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
