# ===========================================================================
# tables.py  Device tables of the units and stacks at every corner
# ===========================================================================

import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tokmere import ngspice
from tokmere.corners import ROOT, SPECIFICATION, CornerError, corners, header

TABLES    = ROOT / "design" / "tables"
RUNS      = ROOT / "build" / "tables"
UNITS     = ROOT / "build" / "units"
GENERATOR = "python/tokmere/tables.py"

# Each ngspice run is single-threaded in its own folder (ngspice.run), so
# the runs in flight take WORKERS cores
WORKERS   = 2

# Small-signal figures come from .ac at one frequency. The models are
# quasi-static, so the real part is the conductance and the imaginary part
# over omega the capacitance at any frequency.
PROBE_HZ  = 1e6
NOISE_HZ  = 10e6

# The inner nodes of a stack in weak inversion charge through gigaohms, so
# that at PROBE_HZ their capacitance would take part of the drain current.
# The stack's gm and gds are read at 1 Hz instead.
STACK_PROBE_HZ = 1.0

# Drain current noise, sensed by a zero-volt source in the drain whose
# current a 1-ohm transresistance turns into the noise output
NOISE = [f"noise v(sense) vg lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
         "let sid_a2hz = onoise_spectrum^2", "print sid_a2hz"]

POINT = re.compile(r"^point (\d+)\s*$")
VALUE = re.compile(r"^(\w+) = (\S+)\s*$")


class TableError(Exception):
    pass


# ---------------------------------------------------------------------------
# Table kinds
# ---------------------------------------------------------------------------

FAMILIES = {
    "nfet": {"device": "sky130_fd_pr__nfet_01v8", "width": 1.0},
    "pfet": {"device": "sky130_fd_pr__pfet_01v8", "width": 2.0},
}
LENGTHS = {"l0p15": 0.15, "l0p50": 0.50, "l1p00": 1.00}

# Series stacks of the summing transconductor, drawn by layout/units.tcl.
# Only the rows within the transconductor's range of bias are kept, because
# the tables are committed.
STACK_LENGTH  = "l1p00"
STACK_COUNTS  = range(2, 33)
STACK_VGS     = 0.05
STACK_CURRENT = (1e-8, 5e-6)

GMID_COLUMNS = [
    ("corner",   "",      "corner of the slice specification"),
    ("vds_v",    "V",     "drain-source voltage, magnitude"),
    ("vgs_v",    "V",     "gate-source voltage, magnitude"),
    ("id_a",     "A",     "drain current, magnitude"),
    ("gm_s",     "S",     "transconductance at the terminals"),
    ("gds_s",    "S",     "output conductance at the terminals"),
    ("vth_v",    "V",     "threshold voltage of the model, magnitude"),
    ("cgg_f",    "F",     "gate capacitance to all other terminals"),
    ("cgs_f",    "F",     "gate-source capacitance, -dQg/dVs"),
    ("cgd_f",    "F",     "gate-drain capacitance, -dQg/dVd"),
    ("cdb_f",    "F",     "drain-body capacitance, -dQb/dVd"),
    ("sid_a2hz", "A2/Hz", "drain current noise density at 10 MHz"),
]
RON_NFET_COLUMNS = [
    ("corner",   "",      "corner of the slice specification"),
    ("level_v",  "V",     "voltage of both switch terminals"),
    ("ron_ohm",  "ohm",   "on-resistance at zero drain-source voltage"),
    ("c_on_f",   "F",     "capacitance one terminal adds to its node, gate at vdd"),
    ("c_off_f",  "F",     "capacitance one terminal adds to its node, gate at 0 V"),
]
RON_TGATE_COLUMNS = [
    ("corner",   "",      "corner of the slice specification"),
    ("level_v",  "V",     "voltage of both switch terminals"),
    ("ron_ohm",  "ohm",   "on-resistance at zero drain-source voltage"),
]
RON_BOOT_COLUMNS = [
    ("corner",   "",      "corner of the slice specification"),
    ("vgs_v",    "V",     "gate-source voltage held by the boot capacitor"),
    ("level_v",  "V",     "voltage of both switch terminals"),
    ("ron_ohm",  "ohm",   "on-resistance at zero drain-source voltage"),
]
STACK_COLUMNS = [
    ("corner",   "",      "corner of the slice specification"),
    ("count",    "",      "units in series"),
    ("vds_v",    "V",     "drain-source voltage of the stack, magnitude"),
    ("vgs_v",    "V",     "gate-source voltage, magnitude"),
    ("id_a",     "A",     "drain current, magnitude"),
    ("gm_s",     "S",     "transconductance at the terminals"),
    ("gds_s",    "S",     "output conductance at the terminals"),
    ("sid_a2hz", "A2/Hz", "drain current noise density at 10 MHz"),
]
MIM_COLUMNS = [
    ("corner",   "",      "corner of the slice specification"),
    ("c_unit_f", "F",     "capacitance of one MiM unit"),
]


UNIT_EXTRACTED  = ["The unit is the one extracted by Magic from its layout (layout/units.tcl),",
                   "with its junction and wiring capacitance."]
STACK_EXTRACTED = ["The stack is the one drawn by tokmere::stack and extracted by Magic",
                   "(layout/units.tcl), with its junction and wiring capacitance."]


def kinds():
    """Every table by name, with its columns and the lines that describe it."""
    found = {}
    for family, device in FAMILIES.items():
        for length, microns in LENGTHS.items():
            rail = "0 V" if family == "nfet" else "vdd"
            found[f"gmid_{family}_{length}"] = {
                "columns": GMID_COLUMNS,
                "keys":    ["vds_v", "vgs_v"],
                "about": [f"gm/ID table of one {device['device']} unit finger, "
                          f"W {device['width']:.0f} um, L {microns:.2f} um.",
                          f"Source and body at {rail}. Voltages and currents are magnitudes.",
                          "cgd_f is the model's transcapacitance and can be slightly negative "
                          "in saturation.",
                          "Rows are sorted by corner in the order of the specification, "
                          "then by vds_v and vgs_v."],
                "extracted": UNIT_EXTRACTED,
                "signed":    {"cgd_f"},
            }
    for family, device in FAMILIES.items():
        rail = "0 V" if family == "nfet" else "vdd"
        found[f"stack_{family}_{STACK_LENGTH}"] = {
            "columns": STACK_COLUMNS,
            "keys":    ["count", "vds_v", "vgs_v"],
            "about": [f"Series stack of count {device['device']} units, "
                      f"W {device['width']:.0f} um, L {LENGTHS[STACK_LENGTH]:.2f} um each, "
                      "all gates together.",
                      f"Source and body at {rail}, drain vds_v from the source. "
                      "Voltages and currents are magnitudes.",
                      "gm_s and gds_s are read at 1 Hz, sid_a2hz at 10 MHz.",
                      f"vgs_v steps by {STACK_VGS:g} V, and only rows with id_a from "
                      f"{STACK_CURRENT[0]:g} to {STACK_CURRENT[1]:g} A are kept.",
                      "Rows are sorted by corner in the order of the specification, "
                      "then by count, vds_v and vgs_v."],
            "extracted": STACK_EXTRACTED,
            # Below about 1 nA the drain current is the gmin of ngspice across
            # the junctions, where gm_s is at the solver's resolution and can be
            # slightly negative; those rows are not kept
            "signed":    {"gm_s"},
            "keep":      lambda row: STACK_CURRENT[0] <= row["id_a"] <= STACK_CURRENT[1],
        }
    found["ron_nfet"] = {
        "columns": RON_NFET_COLUMNS,
        "keys":    ["level_v"],
        "about": ["On-resistance of the nfet unit finger, L 0.15 um, as a switch.",
                  "Gate at the corner's vdd, body at 0 V. The on capacitance is half of",
                  "the capacitance of both terminals driven together. The off capacitance",
                  "is that of one terminal with the other terminal held.",
                  "Rows are sorted by corner in the order of the specification, then by level_v."],
        "extracted": UNIT_EXTRACTED,
        "signed":    set(),
    }
    found["ron_tgate"] = {
        "columns": RON_TGATE_COLUMNS,
        "keys":    ["level_v"],
        "about": ["On-resistance of the switch unit, nfet W 1 um and pfet W 2 um, L 0.15 um.",
                  "nfet gate at vdd and body at 0 V, pfet gate at 0 V and body at vdd.",
                  "Rows are sorted by corner in the order of the specification, then by level_v."],
        "extracted": UNIT_EXTRACTED,
        "signed":    set(),
    }
    found["ron_boot"] = {
        "columns": RON_BOOT_COLUMNS,
        "keys":    ["vgs_v", "level_v"],
        "about": ["On-resistance of the nfet unit finger, L 0.15 um, as a bootstrapped switch.",
                  "Body tied to the source, gate held vgs_v above both terminals.",
                  "Rows are sorted by corner in the order of the specification, "
                  "then by vgs_v and level_v."],
        "extracted": UNIT_EXTRACTED,
        "signed":    set(),
    }
    found["mim"] = {
        "columns": MIM_COLUMNS,
        "keys":    [],
        "about": ["Capacitance between the plates of the MiM unit cap_mim_m3_1, W 5 um, L 5 um, from .ac.",
                  "Rows are in the order of the specification."],
        "extracted": UNIT_EXTRACTED,
        "signed":    set(),
    }
    return found


def columns(name):
    table = kinds().get(name)
    if table is None:
        raise TableError(f"no table named '{name}'")
    return [column for column, _, _ in table["columns"]]


# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------

def steps(start, stop, step):
    """Points from start to stop inclusive, which must lie on the step grid."""
    count = round((stop - start) / step)
    if count < 0 or abs(start + count * step - stop) > 1e-9:
        raise TableError(f"{stop} V is not on the {step} V grid from {start} V")
    return [round(start + index * step, 6) for index in range(count + 1)]


def stack_drains(family, vdd):
    """Drain-source voltages of a stack with its drain at 0.40 V and 0.50 V,
    the ends of the sizing's choices of vsw."""
    if family == "nfet":
        return [0.40, 0.50]
    return [round(vdd - 0.50, 3), round(vdd - 0.40, 3)]


def boot_gates(vdd):
    return sorted({vgs for vgs in (1.20, 1.30, 1.40, 1.50, vdd) if vgs <= vdd + 1e-9})


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def point_lines(index, settings, analyses):
    """Control lines of one point: source settings, then analyses and prints."""
    lines = [f'echo "point {index}"']
    lines += [f"alter @{source}[dc] = {value:.6f}" for source, value in settings]
    for analysis in analyses:
        lines += analysis
    lines.append("destroy all")
    return lines


def ac_lines(driven, figures, hertz=PROBE_HZ):
    """One .ac with the sources in driven at 1 V, and the figures it gives."""
    omega = f"(2*pi*{hertz:g})"
    lines = [f"alter @{source}[acmag] = 1" for source in driven]
    lines.append(f"ac lin 1 {hertz:g} {hertz:g}")
    lines += [f"let {name} = {expression.replace('OMEGA', omega)}" for name, expression in figures]
    lines.append("print " + " ".join(name for name, _ in figures))
    lines += [f"alter @{source}[acmag] = 0" for source in driven]
    return lines


def deck(title, cell, netlist, points):
    if not (UNITS / f"{cell}.spice").is_file():
        raise TableError(f"{UNITS / cell}.spice is missing; make units extracts it")
    control = [".control", *[line for point in points for line in point], ".endc"]
    return "\n".join([f"* {title}", ".include header.spice", f".include {UNITS / cell}.spice",
                      *netlist, *control, ".end", ""])


def device_instance(cell, device):
    """Name of the one device instance in an extracted unit, in lower case."""
    path = UNITS / f"{cell}.spice"
    if not path.is_file():
        raise TableError(f"{path} is missing; make units extracts it")
    found = re.findall(rf"^(X\w+)\s.*\s{device}\s", path.read_text(), re.M | re.I)
    if len(found) != 1:
        raise TableError(f"{path}: {len(found)} instances of {device}, one expected")
    return found[0].lower()


def gmid_job(family, length, corner):
    vdd    = corner["vdd"]
    device = FAMILIES[family]["device"]
    cell   = f"tok_{family}_unit" + ("" if length == "l0p15" else f"_{length}")
    rail   = 0.0 if family == "nfet" else vdd
    sign   = 1.0 if family == "nfet" else -1.0
    model  = f"@m.xdut.{device_instance(cell, device)}.m{device}"

    netlist = [
        f"xdut d g s b {cell}",
        "vdrive dd 0 0 ac 0",
        "vsense dd d 0",
        "vg g 0 0 ac 0",
        f"vs s 0 {rail:g} ac 0",
        f"vb b 0 {rail:g} ac 0",
        "hsense sense 0 vsense 1",
    ]
    # Operating point, three drives, noise
    analyses = [
        ["op", "let id_a = abs(i(vsense))", f"let vth_v = abs({model}[vth])", "print id_a vth_v"],
        ac_lines(["vg"],     [("gm_s", "real(i(vsense))"), ("cgg_f", "-imag(i(vg))/OMEGA")]),
        ac_lines(["vdrive"], [("gds_s", "real(i(vsense))"), ("cgd_f", "imag(i(vg))/OMEGA"),
                              ("cdb_f", "imag(i(vb))/OMEGA")]),
        ac_lines(["vs"],     [("cgs_f", "imag(i(vg))/OMEGA")]),
        NOISE,
    ]

    # Sweep
    rows, points = [], []
    for vds in (0.10, 0.20, 0.40, 0.80):
        for vgs in steps(0.20, vdd, 0.025):
            settings = [("vg", rail + sign * vgs), ("vdrive", rail + sign * vds)]
            points.append(point_lines(len(points), settings, analyses))
            rows.append({"corner": corner["name"], "vds_v": vds, "vgs_v": vgs})
    name = f"gmid_{family}_{length}"
    return {"table": name, "run": f"{name}_{corner['name']}", "corner": corner, "rows": rows,
            "deck": deck(name, cell, netlist, points)}


def stack_job(family, count, corner):
    vdd  = corner["vdd"]
    cell = f"tok_stack_{family}_{STACK_LENGTH}_n{count}"
    rail = 0.0 if family == "nfet" else vdd
    sign = 1.0 if family == "nfet" else -1.0

    # The bodies are tied to the rail port inside the stack
    netlist = [
        f"xdut d g s {cell}",
        "vdrive dd 0 0 ac 0",
        "vsense dd d 0",
        "vg g 0 0 ac 0",
        f"vs s 0 {rail:g} ac 0",
        "hsense sense 0 vsense 1",
    ]
    analyses = [
        ["op", "let id_a = abs(i(vsense))", "print id_a"],
        ac_lines(["vg"],     [("gm_s", "real(i(vsense))")], STACK_PROBE_HZ),
        ac_lines(["vdrive"], [("gds_s", "real(i(vsense))")], STACK_PROBE_HZ),
        NOISE,
    ]

    # Sweep
    rows, points = [], []
    for vds in stack_drains(family, vdd):
        for vgs in steps(0.30, vdd, STACK_VGS):
            settings = [("vg", rail + sign * vgs), ("vdrive", rail + sign * vds)]
            points.append(point_lines(len(points), settings, analyses))
            rows.append({"corner": corner["name"], "count": count, "vds_v": vds, "vgs_v": vgs})
    name = f"stack_{family}_{STACK_LENGTH}"
    return {"table": name, "run": f"{name}_n{count}_{corner['name']}", "corner": corner,
            "rows": rows, "deck": deck(name, cell, netlist, points)}


def ron_nfet_job(corner):
    vdd = corner["vdd"]
    netlist = [
        "xdut a g b body tok_nfet_unit",
        "va a 0 0 ac 0",
        "vb b 0 0 ac 0",
        "vg g 0 0",
        "vbody body 0 0",
    ]
    # On, then off with the gate low
    analyses = [
        ac_lines(["va"],       [("ron_ohm", "1/real(i(vb))")]),
        ac_lines(["va", "vb"], [("c_on_f", "-imag(i(va)+i(vb))/(2*OMEGA)")]),
        ["alter @vg[dc] = 0"],
        ac_lines(["va"],       [("c_off_f", "-imag(i(va))/OMEGA")]),
    ]

    # Sweep
    rows, points = [], []
    for level in steps(0.20, 0.80, 0.025):
        settings = [("va", level), ("vb", level), ("vg", vdd)]
        points.append(point_lines(len(points), settings, analyses))
        rows.append({"corner": corner["name"], "level_v": level})
    return {"table": "ron_nfet", "run": f"ron_nfet_{corner['name']}", "corner": corner,
            "rows": rows, "deck": deck("ron_nfet", "tok_nfet_unit", netlist, points)}


def ron_tgate_job(corner):
    vdd = corner["vdd"]
    netlist = [
        "xdut a b en enb vdd_n 0 tok_switch_unit",
        "va a 0 0 ac 0",
        "vb b 0 0 ac 0",
        f"ven en 0 {vdd:g}",
        "venb enb 0 0",
        f"vsupply vdd_n 0 {vdd:g}",
    ]
    analyses = [ac_lines(["va"], [("ron_ohm", "1/real(i(vb))")])]

    rows, points = [], []
    for level in steps(0.0, vdd, 0.05):
        points.append(point_lines(len(points), [("va", level), ("vb", level)], analyses))
        rows.append({"corner": corner["name"], "level_v": level})
    return {"table": "ron_tgate", "run": f"ron_tgate_{corner['name']}", "corner": corner,
            "rows": rows, "deck": deck("ron_tgate", "tok_switch_unit", netlist, points)}


def ron_boot_job(corner):
    netlist = [
        "xdut a g b b tok_nfet_unit",
        "va a 0 0 ac 0",
        "vb b 0 0 ac 0",
        "vg g 0 0",
    ]
    analyses = [ac_lines(["va"], [("ron_ohm", "1/real(i(vb))")])]

    rows, points = [], []
    for vgs in boot_gates(corner["vdd"]):
        for level in steps(0.30, 1.40, 0.05):
            settings = [("va", level), ("vb", level), ("vg", level + vgs)]
            points.append(point_lines(len(points), settings, analyses))
            rows.append({"corner": corner["name"], "vgs_v": vgs, "level_v": level})
    return {"table": "ron_boot", "run": f"ron_boot_{corner['name']}", "corner": corner,
            "rows": rows, "deck": deck("ron_boot", "tok_nfet_unit", netlist, points)}


def mim_job(corner):
    # The current into the bottom plate leaves out the plates' capacitance
    # to the substrate, which is not part of the unit's value
    netlist = ["xdut top bottom tok_mim_unit", "vtop top 0 0 ac 0", "vbottom bottom 0 0 ac 0"]
    analyses = [ac_lines(["vtop"], [("c_unit_f", "imag(i(vbottom))/OMEGA")])]
    points = [point_lines(0, [], analyses)]
    return {"table": "mim", "run": f"mim_{corner['name']}", "corner": corner,
            "rows": [{"corner": corner["name"]}],
            "deck": deck("mim", "tok_mim_unit", netlist, points)}


def jobs(table):
    found = []
    for corner in table.values():
        for family in FAMILIES:
            for length in LENGTHS:
                found.append(gmid_job(family, length, corner))
        found += [ron_nfet_job(corner), ron_tgate_job(corner), ron_boot_job(corner), mim_job(corner)]
        for family in FAMILIES:
            for count in STACK_COUNTS:
                found.append(stack_job(family, count, corner))
    return found


# ---------------------------------------------------------------------------
# Running and parsing
# ---------------------------------------------------------------------------

def errors(text):
    if line := ngspice.first_error(text):
        raise TableError(f"ngspice: {line}")


def parse(text, count, names, signed=frozenset()):
    """Figures of count points from ngspice output, as one dict per point.

    Figures in signed may take either sign, all others must be positive.
    """
    errors(text)

    points, current = [], None
    for line in text.splitlines():
        if match := POINT.match(line):
            if int(match.group(1)) != len(points):
                raise TableError(f"point {match.group(1)} follows point {len(points) - 1}")
            current = {}
            points.append(current)
        elif match := VALUE.match(line):
            name, number = match.groups()
            if current is None or name not in names:
                raise TableError(f"unexpected line '{line.strip()}'")
            if name in current:
                raise TableError(f"point {len(points) - 1}: {name} printed twice")
            try:
                value = float(number)
            except ValueError:
                raise TableError(f"point {len(points) - 1}: {name} = {number} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"point {len(points) - 1}: {name} = {number} is not finite")
            if value <= 0 and name not in signed:
                raise TableError(f"point {len(points) - 1}: {name} = {number} is not positive")
            current[name] = value

    if len(points) != count:
        raise TableError(f"{len(points)} points printed, {count} expected")
    for index, point in enumerate(points):
        missing = [name for name in names if name not in point]
        if missing:
            raise TableError(f"point {index}: {', '.join(missing)} missing")
    return points


def run(job):
    """Rows of one job, with the figures its deck printed."""
    folder = RUNS / job["run"]
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header(job["corner"]))
    names = [column for column in columns(job["table"]) if column not in job["rows"][0]]
    try:
        text = ngspice.run(folder, job["deck"], ["set numdgt=12"])
        figures = parse(text, len(job["rows"]), names, kinds()[job["table"]]["signed"])
    except (TableError, ngspice.NgspiceError) as error:
        raise TableError(f"{job['run']}: {error} (see {folder / 'ngspice.out'})") from None
    return [row | point for row, point in zip(job["rows"], figures)]


def run_all(todo):
    """Rows of every job by table. The first failure stops the rest."""
    tables = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(run, job) for job in todo]
        try:
            for job, future in zip(todo, futures):
                tables.setdefault(job["table"], []).extend(future.result())
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return tables


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def field(column, value, keys):
    if column == "corner":
        return value
    if column == "count":
        return f"{value:d}"
    if column in keys:
        return f"{value:.3f}"
    return f"{value:.6e}"


def text(name, rows, order):
    table = kinds()[name]
    names = columns(name)
    width = max(len(column) for column in names)
    lines = [f"# {name}.csv  generated by {GENERATOR} through `make tables`. Do not edit.",
             *[f"# {line}" for line in table["about"] + table["extracted"]],
             "# Columns, units and meaning:"]
    for column, unit, meaning in table["columns"]:
        lines.append(f"#   {column:<{width}}  {unit or '-':<5}  {meaning}")
    lines.append(",".join(names))

    keys = table["keys"]
    key  = lambda row: (order[row["corner"]], *[row[column] for column in keys])
    kept = [row for row in rows if table.get("keep", lambda row: True)(row)]
    for row in sorted(kept, key=key):
        lines.append(",".join(field(column, row[column], keys) for column in names))
    return "\n".join(lines) + "\n"


def write(tables, order):
    """Every table is formatted before the first is written."""
    texts = {name: text(name, rows, order) for name, rows in tables.items()}

    # Atomic replacement of each file
    TABLES.mkdir(parents=True, exist_ok=True)
    for name, content in texts.items():
        partial = TABLES / f".{name}.csv.new"
        partial.write_text(content)
        partial.replace(TABLES / f"{name}.csv")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def load(name, folder=TABLES, specification=SPECIFICATION):
    """Rows of a table as numpy arrays by column, the corner column as a list."""
    expected = columns(name)
    path = Path(folder) / f"{name}.csv"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"{path} is missing") from None
    try:
        known = corners(specification)
    except CornerError as error:
        raise TableError(str(error)) from None

    # Header line
    body = [(number, line) for number, line in enumerate(lines, 1)
            if line.strip() and not line.startswith("#")]
    if not body:
        raise TableError(f"{path}: no header line")
    heading = [column.strip() for column in body[0][1].split(",")]
    missing = [column for column in expected if column not in heading]
    unknown = [column for column in heading if column not in expected]
    if missing or unknown or len(set(heading)) != len(heading):
        raise TableError(f"{path}: columns {heading}, expected {expected}")
    if len(body) == 1:
        raise TableError(f"{path}: no rows")

    # Rows
    values = {column: [] for column in heading}
    for number, line in body[1:]:
        fields = [item.strip() for item in line.split(",")]
        if len(fields) != len(heading):
            raise TableError(f"{path}:{number}: {len(fields)} fields, {len(heading)} expected")
        for column, item in zip(heading, fields):
            if column == "corner":
                if item not in known:
                    raise TableError(f"{path}:{number}: corner '{item}' is not in {specification}")
                values[column].append(item)
                continue
            try:
                value = float(item)
            except ValueError:
                raise TableError(f"{path}:{number}: {column} '{item}' is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {column} '{item}' is not finite")
            values[column].append(value)

    return {column: values[column] if column == "corner" else np.array(values[column])
            for column in expected}


def select(table, corner, **equal):
    """Rows of one corner whose named columns equal the given values."""
    keep = np.array([name == corner for name in table["corner"]])
    for column, value in equal.items():
        keep &= np.isclose(table[column], value, rtol=0, atol=1e-9)
    if not keep.any():
        raise TableError(f"no row at {corner} with {equal}")
    return {column: [name for name, kept in zip(values, keep) if kept] if column == "corner"
            else values[keep] for column, values in table.items()}


def gmid(family, length, folder=TABLES):
    if family not in FAMILIES or length not in LENGTHS:
        raise TableError(f"no gm/ID table for {family} {length}")
    return load(f"gmid_{family}_{length}", folder)


def ron_nfet(folder=TABLES):
    return load("ron_nfet", folder)


def ron_tgate(folder=TABLES):
    return load("ron_tgate", folder)


def ron_boot(folder=TABLES):
    return load("ron_boot", folder)


def mim(folder=TABLES):
    return load("mim", folder)


def stack(family, folder=TABLES):
    if family not in FAMILIES:
        raise TableError(f"no stack table for {family}")
    return load(f"stack_{family}_{STACK_LENGTH}", folder)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    try:
        table = corners()
        order = {name: index for index, name in enumerate(table)}
        todo = jobs(table)
        print(f"tables: {len(todo)} ngspice runs, {WORKERS} at a time, under {RUNS}")
        write(run_all(todo), order)
    except (TableError, CornerError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: {len(kinds())} tables written under {TABLES}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
