# ===========================================================================
# characterise.py  Amplifier small-signal figures on the extracted netlists
# ===========================================================================

import argparse
import math
import re
import sys
from pathlib import Path

from tokmere import corners as corner_table
from tokmere import ngspice, sizing, tables

ROOT       = Path(__file__).resolve().parents[2]
EXTRACTED  = ROOT / "build" / "extracted"
PARAMETERS = ROOT / "design" / "slice_params.spice"
BENCHES    = ROOT / "benches"
RUNS       = ROOT / "build" / "characterise"
REPORT     = RUNS / "amplifiers.txt"
CORNERS    = ("tt", "slow_hot", "fast_hot", "slow_cold", "fast_cold")

# The benches' reference current and the frequencies of the analyses. The
# gain is taken far below the dominant pole and far above the corner of the
# gate bias, the noise at the frequency of the device tables.
IREF       = 2.5e-6
GAIN_HZ    = 100
CAP_HZ     = 1e6
NOISE_HZ   = 10e6

# GN and GP take their DC level through inductors that are open in every
# small-signal analysis, as the refresh gates set them in park. The servo on
# GP holds the output at vdd/2 at DC, where the benches take the gain.
BIAS_COIL  = 1e15
SERVO_GAIN = 1000

# Figures of each run, in the order printed
FIGURES = ("supply_ua", "vbn_v", "vbnc_v", "vbpc_v", "out_v", "input_vds_n", "input_vds_p",
           "open_loop_gain", "input_ff", "gm_us", "load_ff", "gbw_mhz", "noise_nv", "quiet_noise_nv")

VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.M)


class CharacteriseError(Exception):
    pass


# ---------------------------------------------------------------------------
# Amplifiers
# ---------------------------------------------------------------------------

# Each amplifier in its own state of the slice: the memory-cell amplifier
# reading onto CH with CBF in its feedback, the hold buffer flipped around
# CH into the output load. Loads are the benches' own, by name, from the
# sizing's parameters or the bench deck. The hold buffer's output switch
# stays off and its load sits on OUT, as in the sizing, which adds the
# switch's time constant apart.
AMPLIFIERS = {
    "cell": {
        "cell":     "tok_amp_cell",
        "bench":    "amp_cell",
        "instance": "Xdut vg out vbn vbnc vbpc 0 high vdd_amp 0 gn gp tok_amp_cell",
        "bias":     "Xbias iref vbn vbnc vbpc vbn_hold vbnc_hold vbpc_hold vdd_bias 0 tok_bias",
        "feedback": "cbf_m",
        "grounded": "ch_m",
        "virtual":  "load_cell_vg",
        "fixed":    ("load_cell_out",),
    },
    "hold": {
        "cell":     "tok_amp_hold",
        "bench":    "amp_hold",
        "instance": "Xdut vg out sout 0 high vbn vbnc vbpc 0 high vdd_amp 0 gn gp tok_amp_hold",
        "bias":     "Xbias iref vbn_cell vbnc_cell vbpc_cell vbn vbnc vbpc vdd_bias 0 tok_bias",
        "feedback": "ch_m",
        "grounded": None,
        "virtual":  "load_hold_vg",
        "fixed":    ("load_hold_out", "c_load"),
    },
}


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise CharacteriseError(f"'{text}' is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match[1]) * scale.get(match[2], 1.0)


def bench_loads(bench, names):
    """Named load capacitances of a bench, from the sizing's parameters or
    the bench deck, in F."""
    path = BENCHES / f"{bench}.sp"
    for source in (path, PARAMETERS):
        if not source.is_file():
            raise CharacteriseError(f"{source} is missing")
    found = dict(PARAM.findall(PARAMETERS.read_text())) | dict(PARAM.findall(path.read_text()))
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"neither {path.name} nor {PARAMETERS.name} has "
                                f".param {', '.join(missing)}")
    return {name: number(found[name]) for name in names}


def with_gates(text, cell):
    """The netlist of cell with its inner nets GN and GP added as ports."""
    header = re.compile(rf"^(\.subckt\s+{cell}\b[^\n]*)$", re.M | re.I)
    match = header.search(text)
    if match is None:
        raise CharacteriseError(f"the netlist holds no .subckt {cell}")
    end = re.compile(r"^\.ends\b", re.M | re.I).search(text, match.end())
    if end is None:
        raise CharacteriseError(f"the .subckt {cell} has no .ends")
    body = text[match.end():end.start()]
    for net in ("gn", "gp"):
        if not re.search(rf"(?<![\w.]){net}(?![\w.])", body, re.I):
            raise CharacteriseError(f"{cell} has no net {net.upper()}")
    return text[:match.start()] + match[1] + " GN GP" + text[match.end():]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(name, corner, netlists):
    """The characterisation deck of one amplifier at one corner."""
    amplifier = AMPLIFIERS[name]
    loads = bench_loads(amplifier["bench"], (amplifier["virtual"],) + amplifier["fixed"])
    fixed = sum(loads[key] for key in amplifier["fixed"])
    grounded = f"{{{amplifier['grounded']} * mim_unit}}" if amplifier["grounded"] else "0"
    return "\n".join([
        f"{name} amplifier characterisation",
        corner_table.header(corner_table.corner(corner)).rstrip(),
        f".include {PARAMETERS}",
        f".include {netlists['tok_bias']}",
        f".include {netlists[amplifier['cell']]}",
        "",
        ".param mim_unit = {sw_cap_mim_ca * (5 + sw_cap_mim_dw*1e6)**2}",
        "Vdd_amp   vdd_amp  0  {vdd}",
        "Vdd_bias  vdd_bias 0  {vdd}",
        "Vhigh     high     0  {vdd}",
        f"Iref      vdd_bias iref {IREF:g}",
        amplifier["bias"],
        amplifier["instance"],
        "",
        "* Gate bias open in every small-signal analysis, output servoed to vdd/2",
        f"Lgn       gn       vbn    {BIAS_COIL:g}",
        f"Bservo    gp_set   0      V = max(0, min({{vdd}}, {{vdd/2}} + {SERVO_GAIN:g} * (v(out) - {{vcm}})))",
        f"Lgp       gp_set   gp     {BIAS_COIL:g}",
        ".nodeset v(gp)={vdd/2} v(out)={vcm}",
        "",
        "* Driven virtual ground, the load through a sense source, and the",
        "* bias lines' bypass that the quiet noise run switches in",
        "Vvg       vg       0      dc {vsw} ac 1",
        "Vsense    out      loaded 0",
        "Cload     loaded   0      1e-18",
        "Cquiet_n  vbnc     0      1e-18",
        "Cquiet_p  vbpc     0      1e-18",
        "",
        f".csparam feedback = {{{amplifier['feedback']} * mim_unit}}",
        f".csparam grounded = {grounded}",
        f".csparam fixed    = {fixed:.6g}",
        f".csparam c_vg     = {loads[amplifier['virtual']]:.6g}",
        ".csparam vdd_level = {vdd}",
        "",
        ".control",
        "op",
        "let supply_ua = -1e6 * i(vdd_amp)",
        "let vbn_v = v(vbn)",
        "let vbnc_v = v(vbnc)",
        "let vbpc_v = v(vbpc)",
        "let out_v = v(out)",
        "let input_vds_n = v(xdut.nd)",
        "let input_vds_p = vdd_level - v(xdut.pd)",
        "print supply_ua vbn_v vbnc_v vbpc_v out_v input_vds_n input_vds_p",
        "",
        "* Open-loop gain",
        f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}",
        "let open_loop_gain = abs(v(out))",
        "print open_loop_gain",
        "",
        "* Input capacitance and transconductance into the shorted output",
        "alter cload = 1",
        f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
        f"let input = abs(imag(i(vvg))) / (2 * pi * {CAP_HZ:g})",
        "let input_ff = 1e15 * input",
        "let gm_us = 1e6 * abs(i(vsense))",
        "print input_ff gm_us",
        "",
        "* Gain-bandwidth with the load of the sizing: the grounded capacitor,",
        "* the bench's fixed loads and the feedback capacitor in series with",
        "* the virtual ground",
        "let virtual = c_vg + input",
        "let total = grounded + fixed + feedback * virtual / (feedback + virtual)",
        "let load_ff = 1e15 * total",
        "print load_ff",
        "alter cload = $&total",
        "ac dec 40 1meg 10g",
        "let gain = abs(v(out))",
        "meas ac unity_hz when gain=1",
        "let gbw_mhz = 1e-6 * unity_hz",
        "print gbw_mhz",
        "",
        "* Input noise density, with the bias lines as drawn, then bypassed",
        f"noise v(out) vvg lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
        "let noise_nv = 1e9 * inoise_spectrum",
        "print noise_nv",
        "alter cquiet_n = 1",
        "alter cquiet_p = 1",
        f"noise v(out) vvg lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
        "let quiet_noise_nv = 1e9 * inoise_spectrum",
        "print quiet_noise_nv",
        ".endc",
        ".end",
    ]) + "\n"


def parse(text, names=FIGURES):
    """Each named figure of a run's log, once, as a finite number."""
    found = {}
    for key, value in VALUE.findall(text):
        key = key.lower()
        if key not in names:
            continue
        if key in found:
            raise CharacteriseError(f"{key} printed twice")
        try:
            found[key] = float(value)
        except ValueError:
            raise CharacteriseError(f"{key} = {value} is not a number") from None
        if not math.isfinite(found[key]):
            raise CharacteriseError(f"{key} = {value} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"no figure {', '.join(missing)}")
    return found


def measure(name, corner, netlists, runs=RUNS):
    """Figures of one amplifier at one corner, from its own run folder."""
    folder = runs / f"{name}_{corner}"
    try:
        output = ngspice.run(folder, deck(name, corner, netlists), ["set numdgt=8"])
    except ngspice.NgspiceError as error:
        raise CharacteriseError(f"{name} at {corner}: {error}") from None
    try:
        return parse(output)
    except CharacteriseError as error:
        raise CharacteriseError(f"{name} at {corner}: {error}") from None


def gated_netlists(folder, runs=RUNS):
    """Copies of the extracted netlists, amplifiers with GN and GP as ports."""
    found = {}
    runs.mkdir(parents=True, exist_ok=True)
    for cell in ("tok_bias", "tok_amp_cell", "tok_amp_hold"):
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise CharacteriseError(f"{path} is missing")
        text = path.read_text()
        if cell != "tok_bias":
            text = with_gates(text, cell)
        copy = runs / f"{cell}.spice"
        copy.write_text(text)
        found[cell] = copy
    return found


# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------

def predictions(corners):
    """The sizing script's figures of both amplifiers at the committed sizes."""
    values = dict(PARAM.findall(PARAMETERS.read_text()))
    try:
        kit = sizing.Kit.load()
        design = sizing.build(kit, float(values["vsw"]), int(values["cbf_m"]), int(values["ch_m"]))
    except (KeyError, sizing.SizingError, tables.TableError, corner_table.CornerError) as error:
        raise CharacteriseError(f"sizing: {error}") from None
    found = {}
    for corner in corners:
        for name, figures, amplifier in (("cell", sizing.read_figures, design.cell),
                                         ("hold", sizing.hold_figures, design.hold)):
            _, point = figures(kit, design, corner, amplifier.nin, amplifier.pin, amplifier.cls,
                               amplifier.current)
            found[(name, corner)] = {
                "supply_ua":      amplifier.current * 1e6,
                "open_loop_gain": float(point["gain"]),
                "input_ff":       float(point["input"]) * 1e15,
                "gm_us":          float(point["gm"]) * 1e6,
                "load_ff":        float(point["load"]) * 1e15,
                "gbw_mhz":        float(point["gm"] / point["load"]) / 2 / math.pi * 1e-6,
                "quiet_noise_nv": math.sqrt(float(point["noise"])) * 1e9,
            }
    return found


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

LABELS = (
    ("supply_ua",      "Supply, uA",                           "{:.2f}"),
    ("vbn_v",          "VBN, V",                               "{:.3f}"),
    ("vbnc_v",         "VBNC, V",                              "{:.3f}"),
    ("vbpc_v",         "VBPC, V",                              "{:.3f}"),
    ("out_v",          "Output at DC, V",                      "{:.3f}"),
    ("input_vds_n",    "Input nfet drain-source, V",           "{:.3f}"),
    ("input_vds_p",    "Input pfet source-drain, V",           "{:.3f}"),
    ("open_loop_gain", "Open-loop gain at 100 Hz",             "{:.1f}"),
    ("input_ff",       "Input capacitance, fF",                "{:.1f}"),
    ("gm_us",          "Transconductance from VG, uS",         "{:.1f}"),
    ("load_ff",        "Load on the output, fF",               "{:.1f}"),
    ("gbw_mhz",        "Gain-bandwidth, MHz",                  "{:.1f}"),
    ("noise_nv",       "Input noise at 10 MHz, nV/rtHz",       "{:.2f}"),
    ("quiet_noise_nv", "Same, bias lines bypassed, nV/rtHz",   "{:.2f}"),
)


def report(measured, predicted, corners):
    """Lines of the report, measured beside predicted at each corner."""
    lines = ["Generated by python/tokmere/characterise.py (make characterise).", ""]
    for name in AMPLIFIERS:
        title = f"{AMPLIFIERS[name]['cell']}, extracted against the sizing script"
        lines += [title, "-" * len(title)]
        header = ["Figure"] + [f"{corner} {kind}" for corner in corners
                               for kind in ("extracted", "sizing")]
        rows = [header]
        for key, label, form in LABELS:
            row = [label]
            for corner in corners:
                row.append(form.format(measured[(name, corner)][key]))
                guess = predicted[(name, corner)].get(key)
                row.append("-" if guess is None else form.format(guess))
            rows.append(row)
        widths = [max(len(row[i]) for row in rows) for i in range(len(header))]
        lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
                  for row in rows]
        lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tokmere.characterise")
    parser.add_argument("--netlists", type=Path, default=EXTRACTED,
                        help="folder of tok_bias, tok_amp_cell and tok_amp_hold netlists")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--output", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    try:
        netlists = gated_netlists(arguments.netlists)
        measured = {(name, corner): measure(name, corner, netlists)
                    for corner in arguments.corners for name in AMPLIFIERS}
        predicted = predictions(arguments.corners)
    except (CharacteriseError, corner_table.CornerError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    lines = report(measured, predicted, arguments.corners)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
