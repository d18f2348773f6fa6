# ===========================================================================
# feasibility.py  Read feasibility runs and their report
# ===========================================================================

import argparse
import itertools
import math
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tokmere import corners as kit
from tokmere import ngspice
from tokmere.netlists import NetlistError, logical_lines

ROOT    = kit.ROOT
DECK    = ROOT / "design" / "feasibility" / "read.sp"
SWITCH  = ROOT / "design" / "feasibility" / "boot_switch.spice"
PARAMS  = ROOT / "design" / "slice_params.spice"
REPORT  = ROOT / "design" / "feasibility" / "read_report.txt"
RUNS    = ROOT / "build" / "feasibility"
CORNERS = ["tt", "slow_hot", "fast_hot"]
WORKERS = 2

BAND_V          = 0.4e-3
READ_LIMIT_NS   = 8.0
SLOT_LIMIT_NS   = 25.0
STRESS_V        = 1.95
STRESS_LIMIT_NS = 0.2
SETTLED_NS      = 1.0

# At the fast corners vdd is 1.95 V, and every pair that the switch holds at
# vdd sits within microvolts of the limit for whole frames. The time above
# the limit is therefore also taken above the limit plus 1 mV, five times
# the deck's relative tolerance of 1e-4 at 1.95 V.
RESOLUTION_V    = 1e-3

LONG = {"read_time": "30n", "slot_time": "60n"}

# Runs of every corner, as parameter settings of the deck
RUNS_OF_CORNER = {
    "read":            {},
    "long":            LONG,
    "hold_alone":      {"hold_alone": "1"},
    "hold_alone_long": {**LONG, "hold_alone": "1"},
}

# Diagnostic runs of the static error. They leave the hold stage open
# between its slot and its next read, as first built, and make one element
# ideal at a time, with the long timing so that no settling error remains.
DIAGNOSTIC_CORNER = "fast_hot"
OPEN = {**LONG, "hold_idle_reset": "0"}
DIAGNOSTICS = {
    "design, long":                   LONG,
    "design, long, hold alone":       {**LONG, "hold_alone": "1"},
    "open":                           OPEN,
    "open, hold alone":               {**OPEN, "hold_alone": "1"},
    "open, ideal read switch":        {**OPEN, "ideal_read": "1"},
    "open, ideal flip switch":        {**OPEN, "ideal_flip": "1"},
    "open, ideal output switch":      {**OPEN, "ideal_out": "1"},
    "open, ideal hold reset":         {**OPEN, "ideal_hold_rst": "1"},
    "open, ideal VGH switch":         {**OPEN, "ideal_hold_vg": "1"},
    "open, ideal memory-cell reset":  {**OPEN, "ideal_cell_rst": "1", "ideal_reset_vg": "1"},
    "open, ideal refresh switches":   {**OPEN, "ideal_refresh": "1"},
}

VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)

LEVELS  = ["cell_plus_v", "cell_minus_v", "ch_plus_v", "ch_minus_v", "out_plus_v", "out_minus_v"]
STATIC  = ["static_gain", "static_gain_error_pct", "static_offset_mv"]
SUPPLY  = ["supply_cell_ua", "supply_hold_ua", "supply_bias_ua", "supply_boot_ua", "supply_total_ua"]
EDGES   = ["read_edge_rise_ns", "read_end_rise_ns", "read_edge_fall_ns", "read_end_fall_ns",
           "out_edge_rise_ns", "out_end_rise_ns", "out_edge_fall_ns", "out_end_fall_ns"]
HOLD    = ["hold_idle_v", "hold_gp_change_mv", "hold_gm_n_us", "hold_gm_p_us",
           "hold_cgg_n_ff", "hold_cgg_p_ff", "ch_ff", "hold_cls_ff"]
MARGINS = [f"{amplifier}_margin_{device}_mv" for amplifier in ("cell", "hold")
           for device in ("nin", "ncas", "pcas", "pin")]
PRINTED = LEVELS + STATIC + SUPPLY + EDGES + HOLD + MARGINS


class FeasibilityError(Exception):
    pass


# ---------------------------------------------------------------------------
# Running a deck
# ---------------------------------------------------------------------------

def deck_text(corner, settings, deck=DECK):
    """The deck of one run, with the corner's header and the settings."""
    lines = Path(deck).read_text().split("\n")
    body = lines[1:]
    control = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    if len(control) != 1:
        raise FeasibilityError(f"{deck} has {len(control)} .control lines, wanted one")
    settings_lines = [f".param {name} = {value}" for name, value in settings.items()]
    at = control[0]
    return kit.header(corner) + "\n".join(body[:at] + settings_lines + body[at:]) + "\n"


def parse_printed(text, required):
    """Figures of an ngspice log as {name: value}, with every required one."""
    figures = {}
    for name, number in VALUE.findall(text):
        name = name.lower()
        try:
            value = float(number)
        except ValueError:
            raise FeasibilityError(f"{name} = {number} is not a number") from None
        if not math.isfinite(value):
            raise FeasibilityError(f"{name} = {number} is not finite")
        if name in figures and figures[name] != value:
            raise FeasibilityError(f"{name} is printed twice, as {figures[name]} and {value}")
        figures[name] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise FeasibilityError(f"no figure printed for {', '.join(missing)}")
    return figures


def run(corner_name, name, settings, params, runs=RUNS):
    """Figures that one run prints, with the folder that holds its waveforms."""
    folder = Path(runs) / corner_name / name.replace(", ", "_").replace(" ", "_")
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "design").mkdir(parents=True)

    # The deck includes design/slice_params.spice, which ngspice finds here
    # before it searches the project root
    shutil.copyfile(params, folder / "design" / "slice_params.spice")
    started = time.monotonic()
    try:
        text = ngspice.run(folder, deck_text(kit.corner(corner_name), settings),
                           [f"setcs sourcepath = ( $sourcepath {ROOT} )"])
    except ngspice.NgspiceError as error:
        raise FeasibilityError(f"{corner_name} {name}: {error}") from None
    seconds = time.monotonic() - started
    try:
        figures = parse_printed(text, PRINTED)
    except FeasibilityError as error:
        raise FeasibilityError(f"{corner_name} {name}: {error}") from None
    return {"figures": figures, "folder": folder, "seconds": seconds}


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise FeasibilityError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise FeasibilityError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise FeasibilityError(f"{path} has no header line starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise FeasibilityError(f"{path} line {number} has {len(fields)} fields, wanted {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise FeasibilityError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise FeasibilityError(f"{path} line {number} is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise FeasibilityError(f"{path} holds fewer than two points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise FeasibilityError(f"{path} has a time that runs backwards")
    found = {name: table[:, index] for index, name in enumerate(names)}
    missing = [column for column in columns if column.lower() not in found]
    if missing:
        raise FeasibilityError(f"{path} lacks {', '.join(missing)}")
    return found


def settling_ns(time_s, wave, edge_s, end_s, band=BAND_V):
    """Time from the edge to the last exit from the band around the end value."""
    if not time_s[0] <= edge_s < end_s <= time_s[-1]:
        raise FeasibilityError(f"settling window {edge_s} to {end_s} s is outside the waveform")
    final = np.interp(end_s, time_s, wave)
    inside = (time_s >= edge_s) & (time_s <= end_s)
    t, v = time_s[inside], wave[inside]
    outside = np.flatnonzero(np.abs(v - final) > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        raise FeasibilityError("the waveform is outside the band at the end of its window")

    # Exit between the last point outside and the next one
    error0, error1 = abs(v[last] - final) - band, abs(v[last + 1] - final) - band
    crossing = t[last] + (t[last + 1] - t[last]) * error0 / (error0 - error1)
    return 1e9 * (crossing - edge_s)


def longest_above(time_s, magnitude, limit=STRESS_V):
    """Longest continuous time, in ns, that a magnitude spends above the limit."""
    above = magnitude > limit
    if not above.any():
        return 0.0
    longest = 0.0
    changes = np.flatnonzero(np.diff(above.astype(int)))
    starts = ([0] if above[0] else []) + [index + 1 for index in changes if not above[index]]
    ends = [index for index in changes if above[index]] + ([len(above) - 1] if above[-1] else [])
    for start, end in zip(starts, ends):
        begin = crossing_time(time_s, magnitude, start - 1, limit) if start > 0 else time_s[0]
        finish = crossing_time(time_s, magnitude, end, limit) if end < len(above) - 1 else time_s[-1]
        longest = max(longest, finish - begin)
    return 1e9 * longest


def crossing_time(time_s, wave, index, level):
    """Time at which the wave crosses the level between index and index + 1."""
    v0, v1 = wave[index] - level, wave[index + 1] - level
    return time_s[index] + (time_s[index + 1] - time_s[index]) * v0 / (v0 - v1)


# ---------------------------------------------------------------------------
# Switch stress
# ---------------------------------------------------------------------------

def netlist_lines(path):
    """Lines of a netlist file, with its continuations joined."""
    try:
        return logical_lines(Path(path).read_text())
    except NetlistError as error:
        raise FeasibilityError(f"{path}: {error}") from None


def switch_devices(path=SWITCH, name="tok_boot_switch"):
    """Ports of the switch and the four terminals of each of its transistors."""
    ports, devices, inside = None, {}, False
    for line in netlist_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(fields) >= 6 and "fet_01v8" in fields[5].lower():
            devices[fields[0].upper()] = [field.lower() for field in fields[1:5]]
    if ports is None or not devices:
        raise FeasibilityError(f"{path} holds no {name} with transistors")
    return ports, devices


def switch_instances(path=DECK, name="tok_boot_switch"):
    """Nodes of every instance of the switch in the deck, by instance name."""
    instances = {}
    for line in netlist_lines(path):
        fields = line.split()
        if fields[0].lower().startswith("x"):
            model = [field for field in fields[1:] if "=" not in field]
            if model and model[-1].lower() == name:
                instances[fields[0].lower()] = [field.lower() for field in model[:-1]]
    if not instances:
        raise FeasibilityError(f"{path} holds no instance of {name}")
    return instances


def stress(table, ports, devices, instances):
    """Peak, settled value and longest times above the limit of every device."""
    time_s = table["time"]
    for instance, nodes in instances.items():
        if len(nodes) != len(ports):
            raise FeasibilityError(f"{instance} has {len(nodes)} nodes, its switch {len(ports)} ports")

    # Settled samples lie at least SETTLED_NS from every edge of every switch
    # and of every bench phase
    clocks = [wave(table, dict(zip(ports, nodes))["on"], instance) for instance, nodes in instances.items()]
    clocks += [values for name, values in table.items() if name.startswith("v(p_")]
    settled = np.ones(len(time_s), bool)
    for clock in clocks:
        high = clock > (clock.max() + clock.min()) / 2
        for edge in time_s[np.flatnonzero(np.diff(high.astype(int)))]:
            settled &= np.abs(time_s - edge) >= 1e-9 * SETTLED_NS

    results = []
    for instance, nodes in instances.items():
        where = dict(zip(ports, nodes))
        for device, terminals in devices.items():
            voltages = [wave(table, where.get(node, f"{instance}.{node}"), instance) for node in terminals]
            worst = {"instance": instance, "device": device, "peak_v": 0.0, "peak_pair": "",
                     "sustained_v": 0.0, "sustained_pair": "", "above_ns": 0.0, "above_pair": "",
                     "strict_ns": 0.0, "strict_pair": ""}
            for (first, a), (second, b) in itertools.combinations(enumerate(voltages), 2):
                if terminals[first] == terminals[second]:
                    continue
                pair = "dgsb"[first] + "dgsb"[second]
                magnitude = np.abs(a - b)
                peak = magnitude.max()
                strict = longest_above(time_s, magnitude, STRESS_V)
                above = longest_above(time_s, magnitude, STRESS_V + RESOLUTION_V)
                sustained = magnitude[settled].max() if settled.any() else 0.0
                if peak > worst["peak_v"]:
                    worst.update(peak_v=peak, peak_pair=pair)
                if sustained > worst["sustained_v"]:
                    worst.update(sustained_v=sustained, sustained_pair=pair)
                if above > worst["above_ns"]:
                    worst.update(above_ns=above, above_pair=pair)
                if strict > worst["strict_ns"]:
                    worst.update(strict_ns=strict, strict_pair=pair)
            results.append(worst)
    return results


def wave(table, node, instance):
    if node in ("0", "gnd"):
        return np.zeros_like(table["time"])
    key = f"v({node})"
    if key not in table:
        raise FeasibilityError(f"stress.txt lacks {key} of {instance}")
    return table[key]


def worst_by_device(results):
    """The worst instance of each device, by time above the limit, then peak."""
    worst = {}
    for result in results:
        best = worst.get(result["device"])
        if best is None or (result["above_ns"], result["peak_v"]) > (best["above_ns"], best["peak_v"]):
            worst[result["device"]] = result
    return worst


# ---------------------------------------------------------------------------
# Figures of a corner
# ---------------------------------------------------------------------------

def corner_figures(read, long, alone, alone_long):
    """Figures of one corner from its four runs."""
    printed, final = read["figures"], long["figures"]
    figures = {name: printed[name] for name in LEVELS + STATIC + SUPPLY + MARGINS}

    settle = read_wrdata(long["folder"] / "settle.txt", ["ch", "v(load)"])
    for sense in ("rise", "fall"):
        figures[f"read_settle_{sense}_ns"] = settling_ns(
            settle["time"], settle["ch"],
            1e-9 * final[f"read_edge_{sense}_ns"], 1e-9 * final[f"read_end_{sense}_ns"])
        figures[f"out_settle_{sense}_ns"] = settling_ns(
            settle["time"], settle["v(load)"],
            1e-9 * final[f"out_edge_{sense}_ns"], 1e-9 * final[f"out_end_{sense}_ns"])
    figures["held_dynamic_error_plus_mv"] = 1000 * (printed["ch_plus_v"] - final["ch_plus_v"])
    figures["held_dynamic_error_minus_mv"] = 1000 * (printed["ch_minus_v"] - final["ch_minus_v"])
    figures["long_gain_error_pct"] = final["static_gain_error_pct"]
    figures["hold_gain_error_pct"] = alone["figures"]["static_gain_error_pct"]
    figures["hold_offset_mv"] = alone["figures"]["static_offset_mv"]
    figures["beyond_hold_pct"] = figures["static_gain_error_pct"] - figures["hold_gain_error_pct"]
    figures["hold_long_gain_error_pct"] = alone_long["figures"]["static_gain_error_pct"]
    figures["long_beyond_hold_pct"] = figures["long_gain_error_pct"] - figures["hold_long_gain_error_pct"]

    ports, devices = switch_devices()
    instances = switch_instances()
    columns = [f"v({node})" for nodes in instances.values() for node in nodes if node != "0"]
    columns += [f"v({instance}.{node})" for instance in instances
                for node in sorted({node for terminals in devices.values() for node in terminals} - set(ports))]
    table = read_wrdata(read["folder"] / "stress.txt", columns)
    figures["stress"] = worst_by_device(stress(table, ports, devices, instances))
    return figures


def verdicts(figures):
    """Limits that a corner's figures miss, as a list of sentences."""
    missed = []
    for sense in ("rise", "fall"):
        if figures[f"read_settle_{sense}_ns"] > READ_LIMIT_NS:
            missed.append(f"read_settle_{sense}_ns is over {READ_LIMIT_NS:g} ns")
        if figures[f"out_settle_{sense}_ns"] > SLOT_LIMIT_NS:
            missed.append(f"out_settle_{sense}_ns is over {SLOT_LIMIT_NS:g} ns")
    for device, worst in figures["stress"].items():
        if worst["above_ns"] > STRESS_LIMIT_NS:
            missed.append(f"{device} is above {STRESS_V + RESOLUTION_V:g} V for {worst['above_ns']:.3f} ns")
    return missed


# ---------------------------------------------------------------------------
# Static error by hand
# ---------------------------------------------------------------------------

def gate_charge_estimate(open_run, reference):
    """Gain error that a charge on the hold amplifier's GP predicts, beside the measured one.

    A charge that reaches GP between two reads raises GP at the second read by
    dGP with VGH held at vsw. In the next slot the amplifier balances its
    input currents, gm_n dGN + gm_p dGP = 0, while the charges on GN and on
    VGH, which the read set with GP already raised, stay fixed. The output
    then moves by -K dGP.
    """
    cls, ch = open_run["hold_cls_ff"], open_run["ch_ff"]
    gm_n, gm_p = open_run["hold_gm_n_us"], open_run["hold_gm_p_us"]
    a_n = cls / (cls + open_run["hold_cgg_n_ff"])
    a_p = cls / (cls + open_run["hold_cgg_p_ff"])
    k = gm_p * (ch + cls * (2 - a_n - a_p)) / (ch * (gm_n * a_n + gm_p * a_p))
    shift_mv = -k * open_run["hold_gp_change_mv"]
    swing_mv = 1000 * (open_run["cell_plus_v"] - open_run["cell_minus_v"])
    return {"a_n": a_n, "a_p": a_p, "k": k, "shift_mv": shift_mv,
            "predicted_pct": -100 * shift_mv / swing_mv,
            "measured_pct": open_run["static_gain_error_pct"] - reference["static_gain_error_pct"]}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(results, diagnostics, params, wall_s):
    corners = list(results)
    rows = [
        ("read_settle_rise_ns",         "CH settling, rising 400 mV step",   "ns", "{:.2f}"),
        ("read_settle_fall_ns",         "CH settling, falling 400 mV step",  "ns", "{:.2f}"),
        ("held_dynamic_error_plus_mv",  "Held CH after 8 ns less 30 ns, +",  "mV", "{:+.3f}"),
        ("held_dynamic_error_minus_mv", "Held CH after 8 ns less 30 ns, -",  "mV", "{:+.3f}"),
        ("out_settle_rise_ns",          "Output settling, rising",           "ns", "{:.2f}"),
        ("out_settle_fall_ns",          "Output settling, falling",          "ns", "{:.2f}"),
        ("cell_plus_v",                 "Memory-cell output, + sample",      "V",  "{:.4f}"),
        ("cell_minus_v",                "Memory-cell output, - sample",      "V",  "{:.4f}"),
        ("out_plus_v",                  "Slice output, + sample",            "V",  "{:.4f}"),
        ("out_minus_v",                 "Slice output, - sample",            "V",  "{:.4f}"),
        ("static_gain_error_pct",       "Gain error, cell to output",        "%",  "{:+.3f}"),
        ("static_offset_mv",            "Offset, cell to output",            "mV", "{:+.2f}"),
        ("hold_gain_error_pct",         "Gain error, hold stage alone",      "%",  "{:+.3f}"),
        ("hold_offset_mv",              "Offset, hold stage alone",          "mV", "{:+.2f}"),
        ("beyond_hold_pct",             "Gain error beyond the hold stage",  "%",  "{:+.3f}"),
        ("long_gain_error_pct",         "Same, long: cell to output",        "%",  "{:+.3f}"),
        ("hold_long_gain_error_pct",    "Same, long: hold stage alone",      "%",  "{:+.3f}"),
        ("long_beyond_hold_pct",        "Same, long: beyond the hold stage", "%",  "{:+.3f}"),
        ("supply_cell_ua",              "Supply, memory-cell amplifier",     "uA", "{:.1f}"),
        ("supply_hold_ua",              "Supply, hold amplifier",            "uA", "{:.1f}"),
        ("supply_bias_ua",              "Supply, bias of both amplifiers",   "uA", "{:.1f}"),
        ("supply_boot_ua",              "Supply, five bootstrapped switches", "uA", "{:.1f}"),
        ("supply_total_ua",             "Supply, total",                     "uA", "{:.1f}"),
        ("cell_margin_nin_mv",          "Margin, cell nfet input",           "mV", "{:.0f}"),
        ("cell_margin_ncas_mv",         "Margin, cell nfet cascode",         "mV", "{:.0f}"),
        ("cell_margin_pcas_mv",         "Margin, cell pfet cascode",         "mV", "{:.0f}"),
        ("cell_margin_pin_mv",          "Margin, cell pfet input",           "mV", "{:.0f}"),
        ("hold_margin_nin_mv",          "Margin, hold nfet input",           "mV", "{:.0f}"),
        ("hold_margin_ncas_mv",         "Margin, hold nfet cascode",         "mV", "{:.0f}"),
        ("hold_margin_pcas_mv",         "Margin, hold pfet cascode",         "mV", "{:.0f}"),
        ("hold_margin_pin_mv",          "Margin, hold pfet input",           "mV", "{:.0f}"),
    ]
    out = []
    rule = "=" * 78
    source = f"Parameters: {params}"
    if str(params) != "design/slice_params.spice":
        source += ", in place of design/slice_params.spice"
    out += [rule, "read_report.txt  Read feasibility figures", rule, "",
            "Generated by `make feasibility` (python/tokmere/feasibility.py) from",
            "design/feasibility/read.sp. Do not edit.", "",
            source, f"Wall time of the runs: {wall_s:.0f} s", ""]

    out += ["1. Figures", "",
            "Each corner ran the deck with the 8 ns read and 25 ns slot and, for the",
            "final values, with a 30 ns read and 60 ns slot ('long'). Both timings ran",
            "again with an ideal source in place of the memory cell ('hold stage",
            "alone'). Settling is to 0.4 mV from the 50 % point of the switch edge.",
            "Supply currents are averaged over one frame. A margin is the smaller",
            "|vds| - |vdsat| of a device at the two output levels, at the end of the",
            "reads for the memory cell and at the end of the slots for the hold stage.", ""]
    width = max(len(row[1]) for row in rows) + 2
    out.append(f"{'Figure':<{width}}{'Unit':<6}" + "".join(f"{corner:>12}" for corner in corners))
    for key, label, unit, style in rows:
        out.append(f"{label:<{width}}{unit:<6}" + "".join(f"{style.format(results[corner][key]):>12}"
                                                          for corner in corners))
    out.append("")

    out += ["2. Limits", ""]
    for corner in corners:
        missed = verdicts(results[corner])
        out.append(f"{corner}: " + ("all limits met" if not missed else "; ".join(missed)))
    out.append("")

    out += ["3. Bootstrapped-switch stress", "",
            "The table gives each device's largest terminal-pair voltage over the five",
            f"switches, its largest value {SETTLED_NS:g} ns or more from every switch and bench",
            f"edge, and the longest time that one pair spends above {STRESS_V + RESOLUTION_V:g} V and above",
            f"{STRESS_V:g} V. Pairs are named by terminal, d g s b. The limit is judged on the",
            "first of the two times, because at the fast corners the pairs that a",
            "switch holds at vdd sit within microvolts of 1.95 V.", ""]
    for corner in corners:
        out.append(f"{corner}:")
        out.append(f"  {'Device':<7}{'Peak V':>8} {'pair':<5}{'Settled V':>10} {'pair':<5}"
                   f"{'>1.951 ns':>10} {'pair':<5}{'>1.95 ns':>9}  {'switch':<10}")
        for device, worst in results[corner]["stress"].items():
            out.append(f"  {device:<7}{worst['peak_v']:>8.3f} {worst['peak_pair']:<5}"
                       f"{worst['sustained_v']:>10.3f} {worst['sustained_pair']:<5}"
                       f"{worst['above_ns']:>10.3f} {worst['above_pair'] or '-':<5}"
                       f"{worst['strict_ns']:>9.3f}  {worst['instance']:<10}")
        out.append("")

    if diagnostics:
        out += ["4. Static error diagnosis", "",
                f"Runs at {DIAGNOSTIC_CORNER} with the 30 ns read and 60 ns slot. 'Open' leaves the",
                "hold stage open between its slot and its next read; the design holds it in",
                "reset then. Each ideal switch is kept in place but never turned on, and an",
                "ideal switch of 10 ohm does its work. The refresh gates are shrunk to a",
                "thousandth of a unit instead, beside ideal switches. Idle V is the hold",
                "output averaged from the end of the + sample's slot to the next read.", ""]
        out.append(f"{'Run':<32}{'Gain error %':>13}{'Offset mV':>11}{'Out + V':>9}{'Out - V':>9}"
                   f"{'Idle V':>8}")
        for name, figures in diagnostics.items():
            out.append(f"{name:<32}{figures['static_gain_error_pct']:>+13.3f}"
                       f"{figures['static_offset_mv']:>+11.2f}{figures['out_plus_v']:>9.4f}"
                       f"{figures['out_minus_v']:>9.4f}{figures['hold_idle_v']:>8.3f}")
        out.append("")
        if "open" in diagnostics and "open, ideal refresh switches" in diagnostics:
            estimate = gate_charge_estimate(diagnostics["open"], diagnostics["open, ideal refresh switches"])
            figures = diagnostics["open"]
            out += ["5. Static error by hand", "",
                    "In the open runs the hold amplifier runs open loop after its slot and its",
                    "output rails near vdd. The pfet of the refresh gate from GP to the output",
                    "then has its source at the output and its gate at vdd, and it leaks into",
                    "GP until the next read. An ideal flip switch removes the error too,",
                    "because without the real switch's turn-off charge the open output rises",
                    "more slowly (Idle V above). A charge q on GP raises it at the next read",
                    "by dGP = q / (Cls + Cgg,p), with VGH held at vsw. In the next slot the",
                    "amplifier balances its input currents, gm,n dGN + gm,p dGP = 0, while",
                    "the charges on GN and on VGH, which the read set with GP already raised,",
                    "stay fixed. The output moves by -K dGP, with",
                    "",
                    "  K  = gm,p (CH + Cls (2 - an - ap)) / (CH (gm,n an + gm,p ap))",
                    "  an = Cls / (Cls + Cgg,n),  ap = Cls / (Cls + Cgg,p)",
                    "",
                    "The table below takes the capacitances and the input devices' gm and Cgg",
                    "from the 'open' run, gm and Cgg at its park-refresh operating point. The",
                    "predicted gain error is the output shift of the second sample over the",
                    "memory-cell swing. The measured one is the 'open' run less the 'open, ideal",
                    "refresh switches' run.", ""]
            hand = [("CH", f"{figures['ch_ff']:.1f}", "fF"),
                    ("Cls", f"{figures['hold_cls_ff']:.1f}", "fF"),
                    ("Cgg,n and Cgg,p", f"{figures['hold_cgg_n_ff']:.1f} and {figures['hold_cgg_p_ff']:.1f}", "fF"),
                    ("gm,n and gm,p", f"{figures['hold_gm_n_us']:.1f} and {figures['hold_gm_p_us']:.1f}", "uS"),
                    ("an and ap", f"{estimate['a_n']:.3f} and {estimate['a_p']:.3f}", ""),
                    ("K", f"{estimate['k']:.3f}", ""),
                    ("dGP between the two reads", f"{figures['hold_gp_change_mv']:+.3f}", "mV"),
                    ("Output shift, -K dGP", f"{estimate['shift_mv']:+.3f}", "mV"),
                    ("Gain error, predicted", f"{estimate['predicted_pct']:+.3f}", "%"),
                    ("Gain error, measured", f"{estimate['measured_pct']:+.3f}", "%")]
            for label, value, unit in hand:
                out.append(f"  {label:<28}{value:>16} {unit}")
            out.append("")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="Read feasibility runs of the memory cell and hold stage")
    parser.add_argument("--params", type=Path, default=PARAMS,
                        help="parameter file in place of design/slice_params.spice")
    parser.add_argument("--corners", nargs="+", default=CORNERS, help="corners to run")
    parser.add_argument("--no-diagnostics", action="store_true",
                        help="leave out the static-error diagnosis runs")
    parser.add_argument("--report", type=Path, default=REPORT, help="report file to write")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    started = time.monotonic()
    try:
        if not options.params.is_file():
            raise FeasibilityError(f"{options.params} is missing")
        for name in options.corners:
            kit.corner(name)

        jobs = [(corner, name, settings) for corner in options.corners
                for name, settings in RUNS_OF_CORNER.items()]
        if not options.no_diagnostics:
            jobs += [(DIAGNOSTIC_CORNER, name, settings) for name, settings in DIAGNOSTICS.items()]

        def attempt(job):
            corner, name, settings = job
            print(f"feasibility: {corner} {name}", flush=True)
            return job, run(corner, name, settings, options.params)

        with ThreadPoolExecutor(WORKERS) as pool:
            done = {(job[0], job[1]): result for job, result in pool.map(attempt, jobs)}

        results = {corner: corner_figures(done[corner, "read"], done[corner, "long"],
                                          done[corner, "hold_alone"], done[corner, "hold_alone_long"])
                   for corner in options.corners}
        diagnostics = {name: done[DIAGNOSTIC_CORNER, name]["figures"]
                       for name in DIAGNOSTICS if (DIAGNOSTIC_CORNER, name) in done}
    except (FeasibilityError, kit.CornerError) as error:
        print(f"feasibility: FAIL {error}", file=sys.stderr)
        return 1

    wall = time.monotonic() - started
    try:
        shown = options.params.resolve().relative_to(ROOT)
    except ValueError:
        shown = options.params
    text = report(results, diagnostics, shown, wall)
    options.report.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
