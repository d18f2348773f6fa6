# ===========================================================================
# sizing.py  Slice sizing from the device tables
# ===========================================================================

import argparse
import math
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tokmere import bias as bias_study
from tokmere import corners as corner_table
from tokmere import netlists
from tokmere import tables
from tokmere import wiring as wiring_reader

ROOT       = Path(__file__).resolve().parents[2]
DESIGN     = ROOT / "design"
FOOTPRINTS = ROOT / "tcl" / "footprints.tcl"
BOLTZMANN  = 1.380649e-23
KELVIN     = 273.15


class SizingError(Exception):
    pass


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

# Timing, swing and load of the Tokmere architecture, Sections 3 and 7
INPUTS         = 4
WINDOW         = 25e-9
FRAME          = 100e-9
FULL_SCALE     = 0.2
SWING          = 0.4
READ_TIME      = 8e-9
SLOT_TIME      = 25e-9
RESET_TIME     = 3e-9
LOAD           = 0.5e-12
SETTLE         = 1e-3
OPENINGS       = 12
NODES          = 6
CELLS          = 4
HOLDS          = 2

# Noise budget of Section 7 and rows of the slice specification
NOISE_BUDGET   = 0.6e-3
ESTIMATE_ERROR = 0.10
BUDGET_CORNER  = "fast_hot"
SETTLE_CORNERS = ("slow_hot", "fast_hot")
NOISE_CORNERS  = ("tt", "slow_hot", "fast_hot")
POWER_CORNER   = "tt"
LIMITS = {
    "noise":          0.8e-3,
    "power":          0.6e-3,
    "area":           40000.0,
    "delay":          1.5e-9,
    "nonlinearity":   0.5,
    "gain_match":     1.0,
    "gain_mismatch":  1.0,
}

# Lengths of the plan, Section 7 and R15
CELL_LENGTH    = 0.15
HOLD_LENGTH    = 0.50
SWITCH_LENGTH  = 0.15
SOURCE_LENGTH  = 1.00

# Wiring of nodes that no drawn cell holds yet, replaced by extraction when
# the slice is laid out. The named nodes of the drawn cells (VG, OUT, GN and
# GP of both amplifiers, G and CT of the bootstrapped switch) are read from
# their extracted netlists instead (wiring.py).
ROUTE_NODE     = 10e-15
WIRE_NODE      = 20e-15
WIRE_PHASE     = 30e-15
BOOT_TURN_ON   = 0.5e-9

# Bottom plate of a MiM unit to the substrate and its neighbours, 1.4 to
# 4.3 fF a unit in the extracted reference capacitor array, on the plate of
# CBF and CH that an amplifier drives: the memory-cell output and the side
# of CH that the read switch drives
MIM_BOTTOM     = 2.5e-15

# An inverter amplifier whose input swings past its overdrive delivers more
# than its quiescent current; the slewing phase takes twice that current
SLEW_FACTOR    = 2.0
ROUTING        = 2.0
BUFFER_FACTOR  = 2.0

# Shares of the slice rows that the cells' own rows take, in % (Tokmere
# Slice Cells, budget table). The sizing keeps its predictions within
# GAIN_MARGIN of them. With the input drains' coupling counted, the model
# lay 4 % under the hold stage's static gain error at fast_hot (0.543 %
# against 0.567 %), and the output's last 0.4 mV added 0.04 % at the end of
# the slot.
CELL_GAIN_ERROR = 5.0
HOLD_GAIN_ERROR = 0.6
GAIN_MARGIN     = 0.75

# A re-sizing that saves less than this share of the supply current keeps
# the drawn design, and a drawn design is kept while its predictions stay
# within KEEP_SLACK times the margins of a new design, so that sizing,
# layout and extraction settle
HYSTERESIS     = 0.03
KEEP_SLACK     = 1.05

# Design choices
VSW_CHOICES    = (0.40, 0.45, 0.50)
VCM_RATIO      = 0.5
SOURCE_RATIO   = 0.75
MARGIN         = 0.10

# Output level, in I / gm of a stack, at which its transconductance has
# fallen by 1 %, the compliance of the transconductor's testbench: 2.3
# from 0.303 V against I / gm of 0.133 V for the nfet stack of 3 units at
# 1.58 uA at slow_hot, the corner that decides the stack
COMPLIANCE     = 2.3

# Drain margin of each stacked amplifier device at the ends of the swing,
# the bias study's limit; the sizing takes 2 I / gm for each saturation
# voltage
HEADROOM       = 0.10

# The bias block draws its 2.5 uA reference, the pfet mirror's diode and four
# cascode-gate branches of about 0.7 uA (tok_bias), 6 uA in all, and one
# replica input unit for each amplifier at the amplifier's current a unit
BIAS_REFERENCE = 6e-6

# Share of its phase within which each amplifier is sized to settle. The
# model's read ran 4.5 % slower than the extracted memory cell's testbench
# at slow_hot (7.51 ns against 7.17 ns); its hold output ran 1 % faster
# than the hold testbench at fast_hot, whose gain error the output's last
# 0.4 mV also reaches at the end of the slot.
SETTLE_MARGIN  = 0.95
HOLD_MARGIN    = 0.85
SWITCH_RC      = 0.1e-9
WRITE_RC       = 0.3e-9

# The nine-unit reset switch meets SWITCH_RC with CBF at slow_hot only from
# the ron_boot table's 1.4 V row up, 87.5 % of that corner's 1.6 V, so the
# boot capacitor keeps that share of vdd across the largest switch's gate
BOOT_RATIO     = 0.875

# Units of each discharge device of a bootstrapped switch: MB2 on CB, and
# MN8C and MN8 on G. A fast step of IN while the switch is off pulls G and
# CB below ground through the off switch device. At the fast corners, where
# vdd is the 1.95 V rating itself, each millivolt below ground puts the
# devices held at vdd above their rating, and the boot_stress row allows
# 0.2 ns of it. With the eight-unit capacitor, one unit each kept a pair
# above the rating for 0.26 ns at fast_hot on the extracted cells, and three
# units for 0.16 ns (boot_switch testbench).
BOOT_DISCHARGE = 3

# The hold virtual-ground switch's channel charge lands on CH when it opens
# and shows as an output offset (35 mV at fast_hot with 11 units in the read
# feasibility study), so it is sized to a looser time constant than the
# other switches
HOLD_VG_RC     = 0.3e-9
WRITE_MIN      = 4
INPUT_UNITS    = np.array([2, 4, 6, 8, 10, 12, 14, 16, 20, 24, 28, 32])

# Space that the amplifier's layout keeps beside its nfet tile under the
# level-shift array: the output space of 2 um, the switch column and the
# dummy ring's tie (tokmere::amplifier_plan), with 1 um to spare
ARRAY_MARGIN   = 4.0

# Each level-shift capacitor takes whole groups of two MiM units. The
# sizing scales the extracted wiring of the array in proportion to its
# units, which held from 6 to 12 units of drawn arrays but not for smaller
# ones, whose dummy ring weighs more.
LEVEL_SHIFT    = np.array([6, 8, 10, 12])
CURRENTS       = np.arange(2e-6, 201e-6, 1e-6)
CBF_UNITS      = range(4, 21)
CH_UNITS       = range(2, 17)

# Below this drain current the junction leakage swamps the channel, so
# table rows under it are left out of the look-ups
ID_FLOOR       = 1e-10

# MiM mismatch from the primitive library's caparray_mc bench (40 samples,
# 0.061 % for a group of two units), scaled by the square root of the area
MIM_SIGMA_TWO  = 0.061

# Capacitance that a bootstrapped switch charges from vdd at each turn-on
# besides its gates: the boot capacitor's plates and wells and the drive
# nodes. The extracted three- and nine-unit switches, with the eight-unit
# boot capacitor and three-unit discharge devices, draw 1.91 and 2.29 uA in
# the boot_switch testbench at tt, one turn-on in 50 ns, which exceeds the
# gate charge of each by the same 44 fF at vdd.
BOOT_NODES     = 44e-15


# ---------------------------------------------------------------------------
# Device tables
# ---------------------------------------------------------------------------

def load_table(name, folder=None):
    return tables.load(name) if folder is None else tables.load(name, Path(folder))


def length_tag(length):
    return "l" + f"{length:.2f}".replace(".", "p")


class Finger:
    """One unit finger at every corner, looked up by its drain current."""

    def __init__(self, family, length, folder=None):
        self.family = family
        self.length = length
        rows = load_table(f"gmid_{family}_{length_tag(length)}", folder)
        self.curves = {}
        names = np.array(rows["corner"])
        for corner in sorted(set(rows["corner"])):
            for vds in sorted(set(rows["vds_v"][names == corner])):
                mask = (names == corner) & (rows["vds_v"] == vds) & (rows["id_a"] >= ID_FLOOR)
                order = np.argsort(rows["vgs_v"][mask])
                curve = {key: rows[key][mask][order] for key in rows if key != "corner"}
                if np.any(np.diff(curve["id_a"]) <= 0):
                    raise SizingError(f"gmid_{family}_{length_tag(length)}: drain current does "
                                      f"not rise with vgs at {corner}, vds {vds}")
                self.curves[(corner, float(vds))] = curve
        if not self.curves:
            raise SizingError(f"gmid_{family}_{length_tag(length)} has no curve")

        # Every quantity of a curve in one array, so that a look-up finds its
        # place in the curve once for all of them
        self.keys = [key for key in rows if key not in ("corner", "id_a")]
        self.stacked = {place: (np.log(curve["id_a"]), np.array([curve[key] for key in self.keys]))
                        for place, curve in self.curves.items()}
        self.grids = {corner: sorted(v for c, v in self.curves if c == corner)
                      for corner in set(rows["corner"])}

    def _at(self, corner, vds, current):
        if (corner, vds) not in self.stacked:
            raise SizingError(f"{self.family} L {self.length}: no curve at {corner}, vds {vds}")
        log_id, values = self.stacked[(corner, vds)]
        wanted = np.log(np.asarray(current, dtype=float))
        outside = (wanted < log_id[0]) | (wanted > log_id[-1])
        upper = np.clip(np.searchsorted(log_id, wanted), 1, len(log_id) - 1)
        weight = (wanted - log_id[upper - 1]) / (log_id[upper] - log_id[upper - 1])
        found = values[:, upper - 1] + weight * (values[:, upper] - values[:, upper - 1])
        found = np.where(outside, np.nan, found)
        return dict(zip(self.keys, found))

    def at(self, corner, vds, current):
        """Quantities of one unit at a drain current, NaN outside the table."""
        grid = self.grids.get(corner)
        if not grid:
            raise SizingError(f"{self.family} L {self.length}: no curve at {corner}")
        vds = min(max(vds, grid[0]), grid[-1])
        lower = max(v for v in grid if v <= vds)
        upper = min(v for v in grid if v >= vds)
        first = self._at(corner, lower, current)
        if upper == lower:
            return first
        second = self._at(corner, upper, current)
        weight = (vds - lower) / (upper - lower)
        return {key: first[key] + weight * (second[key] - first[key]) for key in first}


class Stack:
    """Series stacks of L 1.00 unit fingers as drawn, by count, from their .noise runs."""

    def __init__(self, family, folder=None):
        self.family = family
        rows = load_table(f"stack_{family}_{length_tag(SOURCE_LENGTH)}", folder)
        names = np.array(rows["corner"])
        self.curves = {}
        for corner in sorted(set(rows["corner"])):
            for count in sorted(set(rows["count"][names == corner])):
                for vds in sorted(set(rows["vds_v"][(names == corner) & (rows["count"] == count)])):
                    mask = (names == corner) & (rows["count"] == count) & (rows["vds_v"] == vds) \
                        & (rows["id_a"] >= ID_FLOOR)
                    order = np.argsort(rows["vgs_v"][mask])
                    curve = {key: rows[key][mask][order] for key in rows if key != "corner"}
                    if len(curve["id_a"]) < 2 or np.any(np.diff(curve["id_a"]) <= 0):
                        raise SizingError(f"stack_{family}: drain current does not rise with vgs "
                                          f"at {corner}, {count:.0f} units, vds {vds}")
                    self.curves[(corner, int(count), float(vds))] = curve
        if not self.curves:
            raise SizingError(f"stack_{family} has no curve")

    def counts(self, corner):
        return sorted({count for c, count, _ in self.curves if c == corner})

    def _at(self, corner, count, vds, current):
        curve = self.curves[(corner, count, vds)]
        log_id = np.log(curve["id_a"])
        wanted = math.log(current)
        if wanted < log_id[0] or wanted > log_id[-1]:
            return {key: math.nan for key in curve if key != "id_a"}
        return {key: float(np.interp(wanted, log_id, values))
                for key, values in curve.items() if key != "id_a"}

    def at(self, corner, count, vds, current):
        """Quantities of a stack of count units at a drain current, NaN outside the table."""
        grid = sorted(v for c, n, v in self.curves if c == corner and n == count)
        if not grid:
            raise SizingError(f"stack_{self.family} has no stack of {count} units at {corner}")
        vds = min(max(vds, grid[0]), grid[-1])
        lower = max(v for v in grid if v <= vds)
        upper = min(v for v in grid if v >= vds)
        first = self._at(corner, count, lower, current)
        if upper == lower:
            return first
        second = self._at(corner, count, upper, current)
        weight = (vds - lower) / (upper - lower)
        return {key: first[key] + weight * (second[key] - first[key]) for key in first}


class Switches:
    """On-resistance and terminal capacitance of the switch tables."""

    def __init__(self, folder=None):
        self.nfet = load_table("ron_nfet", folder)
        self.tgate = load_table("ron_tgate", folder)
        self.boot = load_table("ron_boot", folder)
        for rows in (self.nfet, self.tgate, self.boot):
            rows["names"] = np.array(rows["corner"])

    @staticmethod
    def _column(rows, corner, key, where=None):
        mask = rows["names"] == corner
        if where is not None:
            mask &= where
        if not np.any(mask):
            raise SizingError(f"switch table has no row at {corner}")
        order = np.argsort(rows["level_v"][mask])
        return rows["level_v"][mask][order], rows[key][mask][order]

    def _lookup(self, rows, corner, key, level, where=None):
        levels, values = self._column(rows, corner, key, where)
        if level < levels[0] - 1e-9 or level > levels[-1] + 1e-9:
            raise SizingError(f"switch table: level {level:.3f} V outside "
                              f"{levels[0]:.3f} to {levels[-1]:.3f} V at {corner}")
        return float(np.interp(level, levels, values))

    def nfet_ron(self, corner, level):
        return self._lookup(self.nfet, corner, "ron_ohm", level)

    def nfet_cap(self, corner, level, on):
        return self._lookup(self.nfet, corner, "c_on_f" if on else "c_off_f", level)

    def tgate_ron(self, corner):
        return float(self._column(self.tgate, corner, "ron_ohm")[1].max())

    def boot_ron(self, corner, vgs, levels):
        """Worst on-resistance over levels, at the largest tabulated vgs not above vgs."""
        choices = sorted(set(self.boot["vgs_v"][self.boot["names"] == corner]))
        usable = [v for v in choices if v <= vgs + 1e-9]
        if not usable:
            raise SizingError(f"ron_boot has no vgs at or below {vgs:.3f} V at {corner}")
        chosen = usable[-1]
        where = self.boot["vgs_v"] == chosen
        return max(self._lookup(self.boot, corner, "ron_ohm", level, where) for level in levels)


def mim_units(folder=None):
    rows = load_table("mim", folder)
    return {corner: float(value) for corner, value in zip(rows["corner"], rows["c_unit_f"])}


def footprints():
    """Pitch and height of each unit finger and of the MiM unit, from the drawn leaves."""
    try:
        done = subprocess.run(["tclsh", str(FOOTPRINTS)], capture_output=True, text=True, cwd=ROOT)
    except FileNotFoundError:
        raise SizingError("tclsh is missing") from None
    if done.returncode != 0:
        raise SizingError(f"{FOOTPRINTS.name}: {done.stderr.strip()}")
    found = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        try:
            found[(fields[0], float(fields[1]))] = (float(fields[2]), float(fields[3]))
        except (IndexError, ValueError):
            raise SizingError(f"{FOOTPRINTS.name}: unparsed line '{line}'") from None
    if not found:
        raise SizingError(f"{FOOTPRINTS.name} printed no footprint")
    return found


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

@dataclass
class Kit:
    corners: dict
    nfet: dict
    pfet: dict
    switches: Switches
    mim: dict
    area: dict
    stacks: dict
    wiring: dict
    wiring_sources: dict
    drawn: dict
    drains: dict

    @classmethod
    def load(cls, folder=None, extracted=wiring_reader.EXTRACTED, drains=bias_study.POINTS):
        specification = corner_table.corners()
        nfet = {length: Finger("nfet", length, folder)
                for length in (CELL_LENGTH, HOLD_LENGTH, SOURCE_LENGTH)}
        pfet = {length: Finger("pfet", length, folder)
                for length in (CELL_LENGTH, HOLD_LENGTH, SOURCE_LENGTH)}
        stacks = {family: Stack(family, folder) for family in ("nfet", "pfet")}
        mim = mim_units(folder)
        for name in specification:
            if name not in mim:
                raise SizingError(f"mim table has no row at {name}")
        try:
            values, sources = wiring_reader.extracted(extracted)
            drawn = {name: wiring_reader.drawn_units(cell, extracted)
                     for name, cell in (("cell", "tok_amp_cell"), ("hold", "tok_amp_hold"))}
        except wiring_reader.WiringError as error:
            raise SizingError(str(error)) from None
        try:
            points = bias_study.input_drains(drains)
        except bias_study.BiasError as error:
            raise SizingError(str(error)) from None
        return cls(specification, nfet, pfet, Switches(folder), mim, footprints(), stacks,
                   values, sources, drawn, points)

    def kt(self, corner):
        return BOLTZMANN * (self.corners[corner]["temp"] + KELVIN)

    def vdd(self, corner):
        return self.corners[corner]["vdd"]

    def wire(self, key):
        """Extracted wiring of a named node, in farad."""
        if key not in self.wiring:
            raise SizingError(f"no extracted wiring for {key}")
        return self.wiring[key]

    def amplifier_wire(self, name, key, nin, pin, cls):
        """Extracted wiring of an amplifier's node, scaled from the units drawn
        to the units of a candidate.

        The virtual ground, the gates and their coupling are mostly the
        level-shift array with its dummy ring and scale with its units; the
        output and its wiring to the gates run along the tiles and scale
        with the input units.
        """
        drawn = self.drawn[name]
        value = self.wire(f"{name}_{key}")
        if key in ("vg", "gn", "gp", "vg_gn", "vg_gp"):
            return value * cls / drawn["cls"]
        return value * (nin + pin) / (drawn["nin"] + drawn["pin"])

    def drain(self, corner, name):
        """Drain-source voltages of the nfet and pfet inputs that the bias sets."""
        if (corner, name) not in self.drains:
            raise SizingError(f"the bias study gives no input drain voltage of {name} at {corner}")
        return self.drains[(corner, name)]


def series(first, second):
    return first * second / (first + second)


def settle_time(load, feedback, gm, current, initial, turn_on, switch_tau):
    """Slewing then single-pole settling to SETTLE x SWING, in seconds."""
    target = SETTLE * SWING
    current = SLEW_FACTOR * current
    linear = current / (gm * feedback)
    tau = load / (feedback * gm) + switch_tau
    slewing = np.where(initial > linear, (initial - linear) * load / current, 0.0)
    start = np.minimum(initial, linear)
    return turn_on + slewing + tau * np.log(np.maximum(start / target, 1.0))


@dataclass
class Amplifier:
    """Telescopic inverter with level-shift capacitors at one current."""
    name: str
    length: float
    current: float
    nin: int
    pin: int
    cls: int

    @property
    def ncas(self):
        return self.nin

    @property
    def pcas(self):
        return self.pin


def telescopic_devices(kit, corner, name, length, current, nin, pin, shift):
    """Unit quantities of the four stacked devices with the output at vcm + shift.

    The input devices sit at the drain voltages that the bias sets at vcm
    and the cascodes take the rest of the supply.
    """
    vdd, centre = kit.vdd(corner), vcm(kit, corner) + shift
    nin_vds, pin_vds = kit.drain(corner, name)
    return (kit.nfet[length].at(corner, nin_vds, current / nin),
            kit.pfet[length].at(corner, pin_vds, current / pin),
            kit.nfet[length].at(corner, centre - nin_vds, current / nin),
            kit.pfet[length].at(corner, vdd - centre - pin_vds, current / pin))


def amplifier_point(kit, corner, name, current, nin, pin, cls, c_unit, shift=0.0):
    """Small-signal figures of the amplifier, vectorised over unit counts.

    The level-shift capacitors carry the extracted wiring from VG to each
    gate beside them, and each gate its extracted wiring to the quiet nets.
    """
    length = CELL_LENGTH if name == "cell" else HOLD_LENGTH
    nin, pin, cls = (np.asarray(x, dtype=float) for x in (nin, pin, cls))
    n, p, ncas, pcas = telescopic_devices(kit, corner, name, length, current, nin, pin, shift)
    def wire(key):
        return kit.amplifier_wire(name, key, nin, pin, cls)

    shift_n = cls * c_unit + wire("vg_gn")
    shift_p = cls * c_unit + wire("vg_gp")
    gate_n = nin * n["cgg_f"] + wire("gn")
    gate_p = pin * p["cgg_f"] + wire("gp")
    alpha_n = shift_n / (shift_n + gate_n)
    alpha_p = shift_p / (shift_p + gate_p)
    gm = alpha_n * nin * n["gm_s"] + alpha_p * pin * p["gm_s"]

    # Each input drain follows the output by the cascode's gds / gm, so the
    # gate's capacitance to it acts as that fraction of a coupling to OUT
    follow_n = ncas["gds_s"] / ncas["gm_s"]
    follow_p = pcas["gds_s"] / pcas["gm_s"]
    drains = (nin * n["cgd_f"] + wire("gn_nd")) * follow_n \
        + (pin * p["cgd_f"] + wire("gp_pd")) * follow_p
    noise_current = nin * n["sid_a2hz"] + pin * p["sid_a2hz"]
    rout = 1.0 / (nin * ncas["gds_s"] * n["gds_s"] / ncas["gm_s"]
                  + pin * pcas["gds_s"] * p["gds_s"] / pcas["gm_s"])
    return {
        "gm":       gm,
        "noise":    noise_current / gm ** 2,
        "gain":     gm * rout,
        "shift":    shift_n + shift_p,
        "series":   series(shift_n, gate_n) + series(shift_p, gate_p),
        "coupling": wire("out_gn") + wire("out_gp") + drains,
        "input":    series(shift_n, gate_n) + series(shift_p, gate_p) + wire("vg"),
        "output":   nin * (ncas["cdb_f"] + ncas["cgd_f"]) + pin * (pcas["cdb_f"] + pcas["cgd_f"])
                    + wire("out"),
        "low":      2 * current / (nin * n["gm_s"]) + 2 * current / (nin * ncas["gm_s"]),
        "high":     2 * current / (pin * p["gm_s"]) + 2 * current / (pin * pcas["gm_s"]),
    }


# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

@dataclass
class Design:
    vsw: float
    cbf: int
    ch: int
    full_scale: float = 0.0
    source: dict = field(default_factory=dict)
    units: dict = field(default_factory=dict)
    cell: Amplifier = None
    hold: Amplifier = None
    corners: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    faulted: dict = field(default_factory=dict)
    power: dict = field(default_factory=dict)
    area: float = 0.0
    loads: dict = field(default_factory=dict)
    failed: str = ""


def vcm(kit, corner):
    return VCM_RATIO * kit.vdd(corner)


def mid_levels(kit, corner):
    centre = vcm(kit, corner)
    return (centre - SWING / 2 - 0.05, centre, centre + SWING / 2 + 0.05)


def size_source(kit, design):
    """Complementary current-source transconductor at a large overdrive."""
    nominal = kit.mim["tt"] * design.cbf
    design.full_scale = FULL_SCALE * nominal / FRAME
    bias = SOURCE_RATIO * design.full_scale
    nstack, pstack = kit.stacks["nfet"], kit.stacks["pfet"]

    def transconductance(stack, corner, count, vds):
        value = stack.at(corner, count, vds, bias)["gm_s"]
        return 0.0 if math.isnan(value) else value

    # The pfet half matches the nfet half's transconductance at tt
    counts_n, counts_p = nstack.counts("tt"), pstack.counts("tt")
    vds_p = kit.vdd("tt") - design.vsw
    gm_n = {count: transconductance(nstack, "tt", count, design.vsw) for count in counts_n}
    gm_p = {count: transconductance(pstack, "tt", count, vds_p) for count in counts_p}
    matched = {count: min(counts_p, key=lambda other: abs(gm_p[other] - gm_n[count]))
               for count in counts_n}

    # Most nfet units in series, for the largest overdrive, that keep both
    # halves saturated at vsw at every corner
    fitting = []
    for count in counts_n:
        fits = True
        for corner in kit.corners:
            vdd = kit.vdd(corner)
            gm_n = transconductance(nstack, corner, count, design.vsw)
            gm_p = transconductance(pstack, corner, matched[count], vdd - design.vsw)
            if gm_n <= 0 or gm_p <= 0:
                fits = False
                break
            low, high = COMPLIANCE * bias / gm_n, vdd - COMPLIANCE * bias / gm_p
            fits &= low <= design.vsw - MARGIN and high >= design.vsw + MARGIN
        if fits:
            fitting.append(count)
    if not fitting:
        raise SizingError(f"no source stack stays saturated at vsw {design.vsw} V")
    design.source = {"bias": bias, "stack_n": fitting[-1], "stack_p": matched[fitting[-1]]}


def source_point(kit, design, corner):
    """Transconductor at vsw from the .noise runs of its two stacks as drawn.

    The drain capacitance is that of the stack's top unit, a unit finger at
    the stack's current.
    """
    bias = design.source["bias"]
    stack_n, stack_p = design.source["stack_n"], design.source["stack_p"]
    vdd = kit.vdd(corner)
    n = kit.stacks["nfet"].at(corner, stack_n, design.vsw, bias)
    p = kit.stacks["pfet"].at(corner, stack_p, vdd - design.vsw, bias)
    top_n = kit.nfet[SOURCE_LENGTH].at(corner, 0.1, bias)
    top_p = kit.pfet[SOURCE_LENGTH].at(corner, 0.1, bias)
    values = list(n.values()) + list(p.values()) + [top_n["cdb_f"], top_p["cdb_f"]]
    if any(np.isnan(v) for v in values):
        raise SizingError(f"transconductor bias is outside the stack tables at {corner}")
    return {
        "noise":     n["sid_a2hz"] + p["sid_a2hz"],
        "gm":        n["gm_s"] + p["gm_s"],
        "rout":      1.0 / (n["gds_s"] + p["gds_s"]),
        "low":       COMPLIANCE * bias / n["gm_s"],
        "high":      vdd - COMPLIANCE * bias / p["gm_s"],
        "output":    float(top_n["cdb_f"] + top_n["cgd_f"] + top_p["cdb_f"] + top_p["cgd_f"]),
        "input":     design.full_scale / (n["gm_s"] + p["gm_s"]),
    }


def node_capacitance(kit, design, corner, source):
    """Summation-node capacitance without inputs, and the capacitance one input brings."""
    level = design.vsw
    units = design.units
    base = (units["write"] * ((CELLS - 1) * kit.switches.nfet_cap(corner, level, False)
                              + kit.switches.nfet_cap(corner, level, True))
            + units["dump"] * kit.switches.nfet_cap(corner, level, False)
            + INPUTS * units["mux"] * kit.switches.nfet_cap(corner, level, False)
            + WIRE_NODE)
    per_input = source["output"] + units["mux"] * (kit.switches.nfet_cap(corner, level, True)
                                                   - kit.switches.nfet_cap(corner, level, False))
    return base, per_input


def vg_parasitic(kit, design, corner):
    """Virtual-ground capacitance outside tok_amp_cell: off write and reset switches, routing."""
    level = design.vsw
    return (NODES * design.units["write"] * kit.switches.nfet_cap(corner, level, False)
            + design.units["reset_vg"] * kit.switches.nfet_cap(corner, level, False) + ROUTE_NODE)


def out_parasitic(kit, design, corner, switches):
    """Off bootstrapped switches on an amplifier output, and its routing outside the cell."""
    level = vcm(kit, corner)
    return sum(design.units[name] for name in switches) \
        * kit.switches.nfet_cap(corner, min(level, 0.8), False) + ROUTE_NODE


def ch_plate(kit, design, corner):
    """Side of CH that the read and flip switches drive: bottom plate, switches, routing."""
    level = vcm(kit, corner)
    switches = 2 * design.units["boot_read"] + design.units["boot_flip"]
    return design.ch * MIM_BOTTOM + ROUTE_NODE \
        + switches * kit.switches.nfet_cap(corner, min(level, 0.8), False)


def boot_load(kit, units, gate):
    """Capacitance that shares the boot capacitor's charge, with the largest switch."""
    largest = max(units[name] for name in ("boot_read", "boot_reset", "boot_flip", "boot_out"))
    return (largest + 3 * units["boot_aux"]) * gate + 2e-15 \
        + kit.wire("boot_gate") + kit.wire("boot_top")


def boot_vgs(kit, design, corner):
    """Gate-to-source voltage of the bootstrapped switches after charge sharing."""
    gate = kit.nfet[SWITCH_LENGTH].curves[(corner, 0.1)]["cgg_f"][-1]
    boot = design.units["boot_cap"] * kit.mim[corner]
    return kit.vdd(corner) * boot / (boot + boot_load(kit, design.units, gate))


def boot_driven(kit):
    """Capacitance that an on bootstrapped switch hangs on its driven side.

    While the switch conducts, its body, its gate and the boot capacitor's
    top follow the driven side, so their wiring to the quiet nets loads
    whatever drives it. The nets are those of the extracted reset switch,
    the largest.
    """
    return kit.wire("boot_body") + kit.wire("boot_top") + kit.wire("boot_gate")


def hold_input(kit, design, corner):
    """Capacitance on the hold virtual ground while CH tracks, with its switch open."""
    hold = design.hold
    point = amplifier_point(kit, corner, "hold", hold.current, hold.nin, hold.pin, hold.cls,
                            kit.mim[corner])
    return float(point["input"]) + ROUTE_NODE \
        + design.units["hold_vg"] * kit.switches.nfet_cap(corner, design.vsw, False)


def gain_error(point, c_vg, feedback_cap):
    """Closed-loop gain error of a stage whose output settles on its feedback
    capacitor: the finite gain, and the output's coupling to the gates.

    With the gates held still by the loop, a capacitor Cc from the output to
    the gates moves the virtual ground by Cc / Cls of the output, which the
    charge on the virtual ground turns into a gain error of that times
    (Cf + Cvg + Cls) / Cf, where Cls is both level-shift capacitors and Cvg
    the rest of the virtual ground's capacitance.
    """
    others = c_vg - point["series"] + point["shift"]
    finite = (1 + c_vg / feedback_cap) / point["gain"]
    coupled = point["coupling"] / point["shift"] * (feedback_cap + others) / feedback_cap
    return finite + coupled


def read_figures(kit, design, corner, nin, pin, cls, current):
    """Settling of the memory-cell read onto CH, vectorised.

    The hold stage's virtual ground lies behind CH, held at vsw by its
    switch, with the hold amplifier's input beside the switch.
    """
    c_unit = kit.mim[corner]
    point = amplifier_point(kit, corner, "cell", current, nin, pin, cls, c_unit)
    cbf, ch = design.cbf * c_unit, design.ch * c_unit
    c_vg = point["input"] + vg_parasitic(kit, design, corner)
    feedback = cbf / (cbf + c_vg)
    plate = ch_plate(kit, design, corner)
    load = point["output"] + out_parasitic(kit, design, corner, ("boot_reset", "boot_read")) \
        + design.cbf * MIM_BOTTOM + boot_driven(kit) + plate + ch + series(cbf, c_vg)
    read = kit.switches.boot_ron(corner, boot_vgs(kit, design, corner), mid_levels(kit, corner)) \
        / design.units["boot_read"]
    hold_vg = kit.switches.nfet_ron(corner, design.vsw) / design.units["hold_vg"]
    switch_tau = read * (ch + plate) + hold_vg * (ch + hold_input(kit, design, corner))
    time = settle_time(load, feedback, point["gm"], current, SWING * ch / load,
                       BOOT_TURN_ON, switch_tau)
    return time, dict(point, feedback=feedback, load=load, c_vg=c_vg, switch=read + hold_vg,
                      error=gain_error(point, c_vg, cbf))


def hold_figures(kit, design, corner, nin, pin, cls, current):
    """Settling of the flip-around hold buffer into the output load, vectorised."""
    c_unit = kit.mim[corner]
    point = amplifier_point(kit, corner, "hold", current, nin, pin, cls, c_unit)
    ch = design.ch * c_unit
    c_vgh = point["input"] + ROUTE_NODE \
        + design.units["hold_vg"] * kit.switches.nfet_cap(corner, design.vsw, False)
    feedback = ch / (ch + c_vgh)
    plate = ch_plate(kit, design, corner)
    load = point["output"] + out_parasitic(kit, design, corner, ("boot_flip", "boot_out", "boot_reset")) \
        + 2 * boot_driven(kit) + plate + LOAD + series(ch, c_vgh)
    vgs = boot_vgs(kit, design, corner)
    levels = mid_levels(kit, corner)
    resistance_out = kit.switches.boot_ron(corner, vgs, levels) / design.units["boot_out"]
    resistance_flip = kit.switches.boot_ron(corner, vgs, levels) / design.units["boot_flip"]
    switch_tau = resistance_out * LOAD + resistance_flip * (series(ch, c_vgh) + plate)
    time = settle_time(load, feedback, point["gm"], current, SWING * LOAD / load,
                       BOOT_TURN_ON, switch_tau)
    return time, dict(point, feedback=feedback, load=load, c_vg=c_vgh,
                      switch=resistance_out + resistance_flip, error=gain_error(point, c_vgh, ch))


def size_amplifier(kit, design, name, limit, figures, error_limit):
    """Smallest current, then fastest unit counts, that settle at SETTLE_CORNERS
    with a gain error within error_limit and HEADROOM on each device at the
    ends of the swing, at every corner.

    Settling improves with current, so the smallest current that settles is
    found by bisection. More current lowers the open-loop gain, so the
    currents from there up are tried in turn until one also keeps the gain
    error within its limit.
    """
    grid_n, grid_p, grid_c = np.meshgrid(INPUT_UNITS, INPUT_UNITS, LEVEL_SHIFT, indexing="ij")
    grid_n, grid_p, grid_c = grid_n.ravel(), grid_p.ravel(), grid_c.ravel()

    # The amplifier's layout lays its nfet tile of input and cascode units
    # and two dummies, and the output space, under the level-shift array and
    # needs one column of the array's dummy ring left of it
    length = CELL_LENGTH if name == "cell" else HOLD_LENGTH
    finger = kit.area[("nfet", length)][0]
    column = kit.area[("mim", 0.0)][0]
    drawable = grid_c * column >= (2 * grid_n + 2) * finger + column + ARRAY_MARGIN

    def worst(current, checked):
        slowest = np.where(drawable, 0.0, np.inf)
        for corner in kit.corners if checked else SETTLE_CORNERS:
            time, point = figures(kit, design, corner, grid_n, grid_p, grid_c, current)
            if corner in SETTLE_CORNERS:
                slowest = np.maximum(slowest, np.nan_to_num(time, nan=np.inf))
            if checked:
                error = np.nan_to_num(point["error"], nan=np.inf)
                room = min(vcm(kit, corner), kit.vdd(corner) - vcm(kit, corner)) - SWING / 2
                swing = (np.nan_to_num(point["low"], nan=np.inf) <= room - 2 * HEADROOM) \
                    & (np.nan_to_num(point["high"], nan=np.inf) <= room - 2 * HEADROOM)
                slowest = np.where((error * 100 <= error_limit) & swing, slowest, np.inf)
        return slowest

    def fits(index, checked):
        return float(worst(CURRENTS[index], checked).min()) <= limit

    low, high = 0, len(CURRENTS) - 1
    if not fits(high, False):
        return None
    while low < high:
        middle = (low + high) // 2
        if fits(middle, False):
            high = middle
        else:
            low = middle + 1
    for index in range(high, len(CURRENTS)):
        slowest = worst(CURRENTS[index], True)
        if float(slowest.min()) <= limit:
            best = int(np.argmin(slowest))
            return Amplifier(name, length, float(CURRENTS[index]), int(grid_n[best]),
                             int(grid_p[best]), int(grid_c[best]))
    return None


def size_switches(kit, design):
    """Switch units from the on-resistance tables at their worst corner."""
    units = design.units
    units.update({"mux": 1, "dump": 1, "refresh": 1, "boot_aux": 1,
                  "boot_discharge": BOOT_DISCHARGE})
    ron_vsw = max(kit.switches.nfet_ron(corner, design.vsw) for corner in kit.corners)

    # Write switches: at least four units, and the node time constant
    units.setdefault("write", WRITE_MIN)
    units.setdefault("reset_vg", 2)
    units.setdefault("hold_vg", 2)
    for _ in range(3):
        largest = 0.0
        for corner in kit.corners:
            source = source_point(kit, design, corner)
            base, per_input = node_capacitance(kit, design, corner, source)
            largest = max(largest, base + INPUTS * per_input)
        units["write"] = max(WRITE_MIN, math.ceil(ron_vsw * largest / WRITE_RC))

    # Virtual-ground reset within the 3 ns reset to 0.1 mV of a 0.4 V step
    charge = 0.0
    for corner in kit.corners:
        c_unit = kit.mim[corner]
        charge = max(charge, design.cbf * c_unit + vg_parasitic(kit, design, corner) + 50e-15)
    units["reset_vg"] = max(1, math.ceil(ron_vsw * charge * math.log(SWING / 1e-4) / RESET_TIME))

    # Hold virtual ground and the bootstrapped switches against SWITCH_RC
    for name in ("boot_read", "boot_flip", "boot_reset", "boot_out", "boot_cap"):
        units.setdefault(name, 4)
    units["hold_vg"] = max(1, math.ceil(ron_vsw * max(design.ch * kit.mim[c] for c in kit.corners)
                                        / HOLD_VG_RC))
    gate = max(kit.nfet[SWITCH_LENGTH].curves[(c, 0.1)]["cgg_f"][-1] for c in kit.corners)
    low = min(kit.mim.values())

    # Round up to whole groups of the capacitor array, two units each
    def boot_capacitor():
        loaded = boot_load(kit, units, gate)
        return 2 * max(1, math.ceil(BOOT_RATIO / (1 - BOOT_RATIO) * loaded / low / 2))

    # The capacitor is sized before the switches in each pass, because the
    # wiring leaves a large switch on four units below the ron_boot table.
    # The switches in a settling path meet SWITCH_RC; the output reset only
    # has to bring CBF to 0.1 mV of its level within the 3 ns reset, as the
    # virtual-ground reset does.
    for _ in range(3):
        units["boot_cap"] = boot_capacitor()
        for name, capacitance in (("boot_read", design.ch), ("boot_flip", design.ch),
                                  ("boot_reset", design.cbf), ("boot_out", None)):
            needed = 1
            for corner in kit.corners:
                load = LOAD if capacitance is None else capacitance * kit.mim[corner]
                ron = kit.switches.boot_ron(corner, boot_vgs(kit, design, corner),
                                            mid_levels(kit, corner))
                if name == "boot_reset":
                    time = RESET_TIME / math.log(SWING / 1e-4)
                    needed = max(needed, math.ceil(ron * (load + 50e-15) / time))
                else:
                    needed = max(needed, math.ceil(ron * load / SWITCH_RC))
            units[name] = needed
    units["boot_cap"] = boot_capacitor()


# ---------------------------------------------------------------------------
# Noise, gain and power
# ---------------------------------------------------------------------------

def noise_terms(kit, design, corner, cbf_scale=1.0):
    """Output noise variance of each term of Section 7, in V^2."""
    c_unit = kit.mim[corner]
    kt = kit.kt(corner)
    cbf = design.cbf * c_unit * cbf_scale
    ch = design.ch * c_unit
    source = source_point(kit, design, corner)
    cell, hold = design.cell, design.hold

    scaled = Design(design.vsw, design.cbf * cbf_scale, design.ch, units=design.units,
                    cell=cell, hold=hold)
    _, read = read_figures(kit, scaled, corner, cell.nin, cell.pin, cell.cls, cell.current)
    _, buffer = hold_figures(kit, design, corner, hold.nin, hold.pin, hold.cls, hold.current)
    base, per_input = node_capacitance(kit, design, corner, source)

    # Write state: the nodes hang on the virtual ground
    node_sum = NODES * base + INPUTS * per_input
    node_worst = base + INPUTS * per_input
    c_vg = read["c_vg"]
    write_feedback = cbf / (cbf + c_vg + node_worst)
    write_load = read["output"] + out_parasitic(kit, design, corner, ("boot_reset", "boot_read")) \
        + design.cbf * cbf_scale * MIM_BOTTOM + series(cbf, c_vg + node_worst)
    write_band = write_feedback * read["gm"] / write_load / 4
    vg_variance = read["noise"] * write_band
    read_band = read["feedback"] * read["gm"] / read["load"] / 4
    hold_band = buffer["feedback"] * buffer["gm"] / buffer["load"] / 4

    return {
        "input":    INPUTS * source["noise"] * WINDOW / 2 / cbf ** 2,
        "reset":    kt * (cbf + c_vg) / cbf ** 2,
        "amplifier": read["noise"] * read_band / read["feedback"] ** 2,
        "write":    (2 * kt * node_sum + 2 * node_worst ** 2 * vg_variance) / cbf ** 2,
        "hold":     kt * (ch + buffer["c_vg"]) / ch ** 2,
        "buffer":   buffer["noise"] * hold_band / buffer["feedback"] ** 2,
    }


def cell_gain(kit, design, corner, cbf_scale=1.0):
    """Charge-to-output gain of a memory cell with its finite amplifier gain, in V/C."""
    c_unit = kit.mim[corner]
    cbf = design.cbf * c_unit * cbf_scale
    cell, hold = design.cell, design.hold
    scaled = Design(design.vsw, design.cbf * cbf_scale, design.ch, units=design.units,
                    cell=cell, hold=hold)
    _, read = read_figures(kit, scaled, corner, cell.nin, cell.pin, cell.cls, cell.current)
    _, buffer = hold_figures(kit, design, corner, hold.nin, hold.pin, hold.cls, hold.current)
    cell_error, hold_error = float(read["error"]), float(buffer["error"])
    return float(1 / cbf / (1 + cell_error) / (1 + hold_error)), cell_error, hold_error


def nonlinearity(kit, design, corner):
    """Best-fit deviation over the swing from the change of the gain error, in %.

    A gain error that changes evenly by d over the swing bows the transfer
    by d/12 of the swing from its least-squares line.
    """
    cell = design.cell
    c_unit = kit.mim[corner]
    cbf = design.cbf * c_unit
    errors = []
    for shift in (-SWING / 2, SWING / 2):
        point = amplifier_point(kit, corner, "cell", cell.current, cell.nin, cell.pin, cell.cls,
                                c_unit, shift)
        c_vg = point["input"] + vg_parasitic(kit, design, corner)
        errors.append(float((1 + c_vg / cbf) / point["gain"]))
    return abs(errors[1] - errors[0]) / 12 * 100


def clock_lines(kit, design, corner):
    """Each phase line with its count, gate load, toggles a frame and supply current.

    A line charges its gates and wire once a toggle, and its buffer chain
    draws BUFFER_FACTOR times that. Write, reset and read phases toggle once
    a frame, the hold phases twice.
    """
    vdd = kit.vdd(corner)
    units = design.units
    gate = kit.nfet[SWITCH_LENGTH].curves[(corner, 0.1)]["cgg_f"][-1]
    inputs = 2 * (units["boot_aux"] + units["boot_discharge"]) * gate
    lines = [
        ("write phase",            8,     3 * units["write"] * gate,         1),
        ("reset phase",            CELLS, units["reset_vg"] * gate + inputs, 1),
        ("read phase",             CELLS, inputs,                            1),
        ("hold track phase",       HOLDS, units["hold_vg"] * gate + inputs,  2),
        ("hold flip phase",        HOLDS, inputs,                            2),
        ("hold output phase",      HOLDS, inputs,                            2),
    ]
    return [(name, count, load, rate,
             BUFFER_FACTOR * count * (load + WIRE_PHASE) * vdd * rate / FRAME)
            for name, count, load, rate in lines]


def supply(kit, design, corner):
    """Supply current of the slice by consumer, in A."""
    vdd = kit.vdd(corner)
    units = design.units
    gate = kit.nfet[SWITCH_LENGTH].curves[(corner, 0.1)]["cgg_f"][-1]
    cell, hold = design.cell, design.hold
    bias = BIAS_REFERENCE + cell.current / cell.nin + hold.current / hold.nin

    clock = sum(line[4] for line in clock_lines(kit, design, corner))

    # A turn-on moves the switch's gate charge out of the boot capacitor,
    # which vdd restores while the switch is off, with the boot nodes
    def charge(name):
        return ((units[name] + 2 * units["boot_aux"]) * gate + BOOT_NODES) * vdd

    boot = (CELLS * (charge("boot_reset") + charge("boot_read"))
            + HOLDS * 2 * (charge("boot_reset") + charge("boot_flip") + charge("boot_out"))) / FRAME
    return {
        "cell":   CELLS * cell.current,
        "hold":   HOLDS * hold.current,
        "bias":   bias,
        "boot":   boot,
        "clock":  clock,
    }


def area(kit, design):
    """Drawn unit area of the slice times a routing factor, in um^2."""
    units = design.units
    nfet = lambda length: math.prod(kit.area[("nfet", length)])
    pfet = lambda length: math.prod(kit.area[("pfet", length)])
    mim = math.prod(kit.area[("mim", 0.0)])
    cell, hold = design.cell, design.hold
    amplifiers = CELLS * (2 * cell.nin * nfet(cell.length) + 2 * cell.pin * pfet(cell.length)) \
        + HOLDS * (2 * hold.nin * nfet(hold.length) + 2 * hold.pin * pfet(hold.length))
    capacitors = mim * (CELLS * (design.cbf + 2 * cell.cls) + HOLDS * (design.ch + 2 * hold.cls)
                        + 14 * units["boot_cap"])
    boot = 14 * (7 * units["boot_aux"] + 3 * units["boot_discharge"]) * nfet(SWITCH_LENGTH) \
        + (CELLS * (units["boot_reset"] + units["boot_read"])
           + HOLDS * (units["boot_reset"] + units["boot_flip"] + units["boot_out"])) * nfet(SWITCH_LENGTH)
    vsw = (INPUTS * NODES * units["mux"] + NODES * CELLS * units["write"] + NODES * units["dump"]
           + CELLS * units["reset_vg"] + HOLDS * units["hold_vg"]) * nfet(SWITCH_LENGTH)
    refresh = 2 * (CELLS + HOLDS) * units["refresh"] * (nfet(SWITCH_LENGTH) + pfet(SWITCH_LENGTH))
    return ROUTING * (amplifiers + capacitors + boot + vsw + refresh)


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def bench_loads(kit, design):
    """Capacitance that the cell testbenches add for what the slice joins to
    each node and no cell of theirs holds, the largest over the corners.

    The read testbench holds the memory-cell amplifier with CBF, one read
    switch, CH, the hold virtual-ground switch and the hold buffer; the
    hold testbench holds the hold buffer with CH and the flip switch.
    """
    found = {}

    def keep(name, value):
        found[name] = max(found.get(name, 0.0), float(value))

    for corner in kit.corners:
        off = kit.switches.nfet_cap(corner, min(vcm(kit, corner), 0.8), False)
        source = source_point(kit, design, corner)
        base, per_input = node_capacitance(kit, design, corner, source)
        bottom = design.ch * MIM_BOTTOM + ROUTE_NODE
        keep("load_cell_vg",  vg_parasitic(kit, design, corner))
        keep("load_cell_out", out_parasitic(kit, design, corner, ("boot_reset",))
             + design.cbf * MIM_BOTTOM)
        keep("load_node",     base + INPUTS * per_input)
        keep("load_read_ch",  bottom + (design.units["boot_read"] + design.units["boot_flip"]) * off)
        keep("load_flip_ch",  bottom + 2 * design.units["boot_read"] * off)
        keep("load_hold_vg",  ROUTE_NODE
             + design.units["hold_vg"] * kit.switches.nfet_cap(corner, design.vsw, False))
        keep("load_hold_out", out_parasitic(kit, design, corner, ("boot_reset",)))
        keep("load_route",    ROUTE_NODE)
    return found


def build(kit, vsw, cbf, ch):
    """A complete design at one vsw, CBF and CH, or one whose field failed
    says which amplifier cannot be sized and why.

    The hold buffer is sized first, because the read sees its input behind
    CH. An amplifier that settles at no current fails with 'settling'; one
    that settles only with too large a gain error fails with 'gain error'.
    """
    design = Design(vsw, cbf, ch)
    size_source(kit, design)
    size_switches(kit, design)
    for name, limit, figures, error in (
            ("hold", HOLD_MARGIN * SLOT_TIME, hold_figures, HOLD_GAIN_ERROR),
            ("cell", SETTLE_MARGIN * READ_TIME, read_figures, CELL_GAIN_ERROR)):
        amplifier = size_amplifier(kit, design, name, limit, figures, GAIN_MARGIN * error)
        if amplifier is None:
            settles = size_amplifier(kit, design, name, limit, figures, math.inf) is not None
            design.failed = f"{name} {'gain error' if settles else 'settling'}"
            return design
        setattr(design, name, amplifier)
    evaluate(kit, design)
    return design


def evaluate(kit, design):
    cell, hold = design.cell, design.hold
    for corner in kit.corners:
        read_time, read = read_figures(kit, design, corner, cell.nin, cell.pin, cell.cls,
                                       cell.current)
        hold_time, buffer = hold_figures(kit, design, corner, hold.nin, hold.pin, hold.cls,
                                         hold.current)
        if not (np.isfinite(read_time) and np.isfinite(hold_time)):
            raise SizingError(f"amplifier bias is outside the device tables at {corner}")
        terms = noise_terms(kit, design, corner)
        gain, cell_error, hold_error = cell_gain(kit, design, corner)
        source = source_point(kit, design, corner)
        base, per_input = node_capacitance(kit, design, corner, source)
        write_tau = kit.switches.nfet_ron(corner, design.vsw) / design.units["write"] \
            * (base + INPUTS * per_input)
        design.corners[corner] = {
            "read_ns":       float(read_time) * 1e9,
            "hold_ns":       float(hold_time) * 1e9,
            "cell_gbw_mhz":  float(read["gm"] / read["load"] / 2 / math.pi) * 1e-6,
            "hold_gbw_mhz":  float(buffer["gm"] / buffer["load"] / 2 / math.pi) * 1e-6,
            "cell_gain":     float(read["gain"]),
            "hold_gain":     float(buffer["gain"]),
            "cell_noise_nv": math.sqrt(float(read["noise"])) * 1e9,
            "cell_low_v":    float(read["low"]),
            "cell_high_v":   kit.vdd(corner) - float(read["high"]),
            "hold_low_v":    float(buffer["low"]),
            "hold_high_v":   kit.vdd(corner) - float(buffer["high"]),
            "cell_error_pct": cell_error * 100,
            "hold_error_pct": hold_error * 100,
            "gain":          gain,
            "terms":         {name: math.sqrt(float(value)) for name, value in terms.items()},
            "noise_mv":      math.sqrt(sum(float(v) for v in terms.values())) * 1e3,
            "source":        source,
            "write_tau_ns":  write_tau * 1e9,
            "boot_vgs":      boot_vgs(kit, design, corner),
            "boot_ron":      kit.switches.boot_ron(corner, boot_vgs(kit, design, corner),
                                                   mid_levels(kit, corner)),
            "nfet_ron":      kit.switches.nfet_ron(corner, design.vsw),
            "tgate_ron":     kit.switches.tgate_ron(corner),
            "nonlinearity":  nonlinearity(kit, design, corner),
        }
        faulted = noise_terms(kit, design, corner, cbf_scale=0.5)
        halved, _, _ = cell_gain(kit, design, corner, cbf_scale=0.5)
        design.faulted[corner] = {
            "noise_mv":  math.sqrt(sum(float(v) for v in faulted.values())) * 1e3,
            "gain_match_pct": abs(gain / halved - 1) * 100,
        }
    design.power = supply(kit, design, POWER_CORNER)
    design.area = area(kit, design)
    design.loads = bench_loads(kit, design)
    judge(kit, design)


def budget(design):
    return design.corners[BUDGET_CORNER]["noise_mv"] * 1e-3 * (1 + ESTIMATE_ERROR)


def judge(kit, design):
    """Each slice row as met or unmet by prediction, with the worst corner."""
    rows = {}

    def worst(key, corners):
        corner = max(corners, key=lambda c: design.corners[c][key])
        return design.corners[corner][key], corner

    value, corner = worst("noise_mv", NOISE_CORNERS)
    rows["noise"] = (value, "mV", LIMITS["noise"] * 1e3, corner)
    power = sum(design.power.values()) * kit.vdd(POWER_CORNER)
    rows["power"] = (power * 1e3, "mW", LIMITS["power"] * 1e3, POWER_CORNER)
    rows["area"] = (design.area, "um2", LIMITS["area"], "all")
    value, corner = worst("write_tau_ns", kit.corners)
    rows["delay"] = (value, "ns", LIMITS["delay"] * 1e9, corner)
    value, corner = worst("nonlinearity", kit.corners)
    rows["nonlinearity"] = (value, "%", LIMITS["nonlinearity"], corner)
    sigma = MIM_SIGMA_TWO * math.sqrt(2 / design.cbf) * math.sqrt(2)
    rows["gain_mismatch"] = (sigma, "%", LIMITS["gain_mismatch"], "tt")
    rows["gain_match"] = (0.0, "%", LIMITS["gain_match"], "all")
    value, corner = worst("read_ns", SETTLE_CORNERS)
    rows["read"] = (value, "ns", READ_TIME * 1e9, corner)
    value, corner = worst("hold_ns", SETTLE_CORNERS)
    rows["hold"] = (value, "ns", SLOT_TIME * 1e9, corner)
    design.rows = {name: (value, unit, limit, corner, value <= limit)
                   for name, (value, unit, limit, corner) in rows.items()}


def search(kit):
    """The design of least supply current that meets the noise budget.

    For each vsw and CBF the smallest CH is found by bisection, because the
    budget and the hold buffer's gain error fall as CH grows while the read
    needs more current, until at some large CH an amplifier can no longer
    be sized. A CH whose design meets every limit, or fails for any reason
    but the hold buffer's gain error, lies at or above the one sought.
    """
    def meets(design):
        return not design.failed and budget(design) <= NOISE_BUDGET

    def above(design):
        return meets(design) or (design.failed and design.failed != "hold gain error")

    built = {}

    def design(vsw, cbf, ch):
        if (vsw, cbf, ch) not in built:
            built[(vsw, cbf, ch)] = build(kit, vsw, cbf, ch)
        return built[(vsw, cbf, ch)]

    best = None
    for vsw in VSW_CHOICES:
        for cbf in CBF_UNITS:
            low, high = 0, len(CH_UNITS) - 1
            while low < high:
                middle = (low + high) // 2
                if above(design(vsw, cbf, CH_UNITS[middle])):
                    high = middle
                else:
                    low = middle + 1
            found = design(vsw, cbf, CH_UNITS[high])
            if not meets(found):
                continue
            rank = (sum(found.power.values()), found.cbf + found.ch, found.cbf, found.vsw)
            if best is None or rank < best[0]:
                best = (rank, found)
    if best is None:
        raise SizingError(f"no CBF of {CBF_UNITS[0]} to {CBF_UNITS[-1]} units and CH of "
                          f"{CH_UNITS[0]} to {CH_UNITS[-1]} units meets the noise budget")
    return best[1]


def drawn_design(kit, path):
    """The design that the parameter file describes, with the switches sized
    anew, or None when the file is missing or its design misses a limit.

    The amplifiers keep the currents and units drawn, so that a design whose
    layout was extracted is judged as drawn.
    """
    try:
        values = netlists.read_params(path)
        vsw, cbf, ch = float(values["vsw"]), int(values["cbf_m"]), int(values["ch_m"])
        design = Design(vsw, cbf, ch)
        for name, length in (("cell", CELL_LENGTH), ("hold", HOLD_LENGTH)):
            current = netlists.number(values[f"{name}_current"].rstrip("u"), name) * 1e-6
            setattr(design, name, Amplifier(name, length, current, int(values[f"{name}_nin_m"]),
                                            int(values[f"{name}_pin_m"]), int(values[f"{name}_cls_m"])))
    except (netlists.NetlistError, KeyError, ValueError):
        return None
    size_source(kit, design)
    size_switches(kit, design)
    try:
        evaluate(kit, design)
    except SizingError:
        return None
    limits = (("read_ns", KEEP_SLACK * SETTLE_MARGIN * READ_TIME * 1e9, SETTLE_CORNERS),
              ("hold_ns", KEEP_SLACK * HOLD_MARGIN * SLOT_TIME * 1e9, SETTLE_CORNERS),
              ("cell_error_pct", KEEP_SLACK * GAIN_MARGIN * CELL_GAIN_ERROR, kit.corners),
              ("hold_error_pct", KEEP_SLACK * GAIN_MARGIN * HOLD_GAIN_ERROR, kit.corners))
    for key, limit, corners in limits:
        if any(design.corners[corner][key] > limit for corner in corners):
            return None
    for corner in kit.corners:
        room = min(vcm(kit, corner), kit.vdd(corner) - vcm(kit, corner)) - SWING / 2 - 2 * HEADROOM
        figures = design.corners[corner]
        if max(figures["cell_low_v"], figures["hold_low_v"]) > room:
            return None
        if kit.vdd(corner) - min(figures["cell_high_v"], figures["hold_high_v"]) > room:
            return None
    return design if budget(design) <= NOISE_BUDGET else None


def settled(kit, drawn, found):
    """The drawn design, unless the one found saves more than HYSTERESIS of
    its supply current."""
    if drawn is None:
        return found
    if sum(found.power.values()) < (1 - HYSTERESIS) * sum(drawn.power.values()):
        return found
    return drawn


# ---------------------------------------------------------------------------
# Topology tables
# ---------------------------------------------------------------------------

def switch_table(kit, design):
    """Every switch with its node, level, kind, units and worst on-resistance."""
    units = design.units
    vsw = f"vsw {design.vsw:.2f} V"
    mid = f"{VCM_RATIO:g} vdd +/- {SWING / 2 + 0.05:.2f} V"

    def nfet(name):
        return max((kit.switches.nfet_ron(c, design.vsw) / units[name], c) for c in kit.corners)

    def boot(name):
        return max((kit.switches.boot_ron(c, boot_vgs(kit, design, c), mid_levels(kit, c))
                    / units[name], c) for c in kit.corners)

    def tgate(name):
        return max((kit.switches.tgate_ron(c) / units[name], c) for c in kit.corners)

    rows = [
        ("profile multiplexer", INPUTS * NODES, "input to summation node", vsw, "nfet near vsw", "mux", nfet),
        ("write W(j,i)", NODES * CELLS, "summation node to virtual ground", vsw, "nfet near vsw", "write", nfet),
        ("dump", NODES, "summation node to vsw, park", vsw, "nfet near vsw", "dump", nfet),
        ("virtual-ground reset", CELLS, "memory-cell virtual ground to vswN", vsw, "nfet near vsw", "reset_vg", nfet),
        ("hold virtual ground", HOLDS, "hold virtual ground to vsw", vsw, "nfet near vsw", "hold_vg", nfet),
        ("output reset", CELLS + HOLDS, "amplifier output to vcm", mid, "bootstrapped", "boot_reset", boot),
        ("read", CELLS, "memory-cell output to CH", mid, "bootstrapped", "boot_read", boot),
        ("flip", HOLDS, "CH to hold output", mid, "bootstrapped", "boot_flip", boot),
        ("output", HOLDS, "hold output to slice output", mid, "bootstrapped", "boot_out", boot),
        ("level-shift refresh", 2 * (CELLS + HOLDS), "amplifier gate to vbn or output", "0 to vdd",
         "plain, park only", "refresh", tgate),
    ]
    table = []
    for name, count, node, level, kind, key, lookup in rows:
        ron, corner = lookup(key)
        table.append((name, count, node, level, kind, units[key], ron, corner))
    return table


def wiring_table(kit, design):
    """Each named node's wiring with whether it was extracted or estimated."""
    def shown(key):
        path = kit.wiring_sources[key]
        try:
            path = path.resolve().relative_to(ROOT)
        except ValueError:
            pass
        return f"extracted, {path}"

    labels = [
        ("cell_vg",     "memory-cell virtual ground in tok_amp_cell"),
        ("cell_out",    "memory-cell output in tok_amp_cell"),
        ("cell_gn",     "memory-cell GN"),
        ("cell_gp",     "memory-cell GP"),
        ("cell_vg_gn",  "memory-cell VG to GN, beside CLN"),
        ("cell_vg_gp",  "memory-cell VG to GP, beside CLP"),
        ("cell_out_gn", "memory-cell OUT to GN"),
        ("cell_out_gp", "memory-cell OUT to GP"),
        ("cell_gn_nd",  "memory-cell GN to its input drain"),
        ("cell_gp_pd",  "memory-cell GP to its input drain"),
        ("hold_vg",     "hold virtual ground in tok_amp_hold"),
        ("hold_out",    "hold output in tok_amp_hold"),
        ("hold_gn",     "hold GN"),
        ("hold_gp",     "hold GP"),
        ("hold_vg_gn",  "hold VG to GN, beside CLN"),
        ("hold_vg_gp",  "hold VG to GP, beside CLP"),
        ("hold_out_gn", "hold OUT to GN"),
        ("hold_out_gp", "hold OUT to GP"),
        ("hold_gn_nd",  "hold GN to its input drain"),
        ("hold_gp_pd",  "hold GP to its input drain"),
        ("boot_gate",   "bootstrapped switch G"),
        ("boot_top",    "bootstrapped switch CT"),
    ]
    rows = [(label, kit.wire(key), shown(key)) for key, label in labels]
    estimated = "estimated, no layout yet"
    rows += [
        ("memory-cell virtual ground outside tok_amp_cell", ROUTE_NODE, estimated),
        ("memory-cell output outside tok_amp_cell", ROUTE_NODE + design.cbf * MIM_BOTTOM,
         f"estimated, no layout yet (CBF bottom plate {design.cbf} x {MIM_BOTTOM * 1e15:.1f} fF)"),
        ("CH, plate of the read and flip switches", ROUTE_NODE + design.ch * MIM_BOTTOM,
         f"estimated, no layout yet (CH bottom plate {design.ch} x {MIM_BOTTOM * 1e15:.1f} fF)"),
        ("CH, plate of the hold virtual ground outside tok_amp_hold", ROUTE_NODE, estimated),
        ("hold output outside tok_amp_hold", ROUTE_NODE, estimated),
        ("summation node", WIRE_NODE, estimated),
        ("clock phase line", WIRE_PHASE, estimated),
    ]
    return rows


def capacitor_table(kit, design):
    """Every capacitor with how each plate is set (R17)."""
    units = design.units
    return [
        ("CBF", CELLS, design.cbf, "virtual ground to vswN in reset", "output to vcm in reset"),
        ("CH", HOLDS, design.ch, "hold virtual ground to vsw while reading",
         "memory-cell output while reading (overwritten by tracking)"),
        ("memory-cell level shift, nfet", CELLS, design.cell.cls,
         "virtual ground to vswN in park refresh", "gate to vbn in park refresh"),
        ("memory-cell level shift, pfet", CELLS, design.cell.cls,
         "virtual ground to vswN in park refresh", "gate to the amplifier output in park refresh"),
        ("hold level shift, nfet", HOLDS, design.hold.cls,
         "hold virtual ground to vsw in park refresh", "gate to vbn in park refresh"),
        ("hold level shift, pfet", HOLDS, design.hold.cls,
         "hold virtual ground to vsw in park refresh", "gate to the amplifier output in park refresh"),
        ("boot capacitor", 14, units["boot_cap"], "bottom to ground while off", "top to vdd while off"),
        ("summation node (parasitic)", NODES, 0, "to vsw by its dump switch in park",
         "overwritten by the connected virtual ground in receive"),
        ("output load (external)", 1, 0, "ground", "overwritten by the driving hold stage"),
    ]


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def parameters(design):
    """Every sized value, by the name that the schematics and layouts use."""
    units = design.units
    values = [("vsw", f"{design.vsw:.3f}"), ("vcm", f"{{{VCM_RATIO:g}*vdd}}")]
    for amplifier in (design.cell, design.hold):
        prefix = amplifier.name
        values += [
            (f"{prefix}_current", f"{amplifier.current * 1e6:.0f}u"),
            (f"{prefix}_nin_m", str(amplifier.nin)), (f"{prefix}_nin_l", f"{amplifier.length:.2f}"),
            (f"{prefix}_ncas_m", str(amplifier.ncas)), (f"{prefix}_ncas_l", f"{amplifier.length:.2f}"),
            (f"{prefix}_pcas_m", str(amplifier.pcas)), (f"{prefix}_pcas_l", f"{amplifier.length:.2f}"),
            (f"{prefix}_pin_m", str(amplifier.pin)), (f"{prefix}_pin_l", f"{amplifier.length:.2f}"),
            (f"{prefix}_cls_m", str(amplifier.cls)),
        ]
    values += [("cbf_m", str(design.cbf)), ("ch_m", str(design.ch))]
    for name in ("boot_read", "boot_reset", "boot_flip", "boot_out", "boot_cap", "boot_aux",
                 "boot_discharge", "reset_vg", "hold_vg", "write", "mux", "dump", "refresh"):
        values.append((f"{name}_m", str(units[name])))
    values += [
        ("gm_full_scale", f"{design.full_scale * 1e9:.1f}n"),
        ("gm_bias", f"{design.source['bias'] * 1e9:.1f}n"),
        ("gm_nstack_m", str(design.source["stack_n"])),
        ("gm_pstack_m", str(design.source["stack_p"])),
        ("gm_l", f"{SOURCE_LENGTH:.2f}"),
    ]
    values += [(name, f"{value * 1e15:.0f}f") for name, value in design.loads.items()]
    return values


def write_parameters(design, folder):
    values = parameters(design)
    width = max(len(name) for name, _ in values)
    rule = "=" * 75
    spice = [f"* {rule}", "* slice_params.spice  Slice sizes from the sizing script", f"* {rule}", "",
             "* Generated by python/tokmere/sizing.py (make sizing) from design/tables.", ""]
    spice += [f".param {name:<{width}} = {value}" for name, value in values]
    tcl = [f"# {rule}", "# slice_params.tcl  Slice sizes from the sizing script", f"# {rule}", "",
           "# Generated by python/tokmere/sizing.py (make sizing) from design/tables.", "",
           "namespace eval tokmere::slice {"]
    for name, value in values:
        if value.startswith("{"):
            value = "{" + value + "}"
        tcl.append(f"    variable {name:<{width}} {value}")
    tcl.append("}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "slice_params.spice").write_text("\n".join(spice) + "\n")
    (folder / "slice_params.tcl").write_text("\n".join(tcl) + "\n")


def report(kit, design):
    """The printout of the sizing, as lines."""
    lines = []
    out = lines.append
    corners = list(kit.corners)

    def table(title, header, rows):
        out("")
        out(title)
        out("-" * len(title))
        widths = [max(len(str(x)) for x in column) for column in zip(header, *rows)]
        for row in [header] + rows:
            out("  ".join(str(x).ljust(w) for x, w in zip(row, widths)).rstrip())

    out("Tokmere slice sizing (make sizing)")
    table("1. Choices", ["Quantity", "Value"], [
        ["vsw", f"{design.vsw:.2f} V"],
        ["vcm", f"{VCM_RATIO:g} x vdd"],
        ["CBF", f"{design.cbf} MiM units, {design.cbf * kit.mim['tt'] * 1e15:.0f} fF at tt, "
                f"{design.cbf * kit.mim[BUDGET_CORNER] * 1e15:.0f} fF at {BUDGET_CORNER}"],
        ["CH", f"{design.ch} MiM units, {design.ch * kit.mim['tt'] * 1e15:.0f} fF at tt"],
        ["Full-scale input current", f"{design.full_scale * 1e9:.0f} nA a transconductor"],
        ["Transconductor bias", f"{design.source['bias'] * 1e9:.0f} nA, nfet {design.source['stack_n']} "
                                f"and pfet {design.source['stack_p']} L 1.00 units in series"],
        ["Memory-cell amplifier", f"{design.cell.current * 1e6:.0f} uA, nfet {design.cell.nin} and "
                                  f"pfet {design.cell.pin} units of L {design.cell.length:.2f}, "
                                  f"level shift {design.cell.cls} MiM units"],
        ["Hold buffer", f"{design.hold.current * 1e6:.0f} uA, nfet {design.hold.nin} and "
                        f"pfet {design.hold.pin} units of L {design.hold.length:.2f}, "
                        f"level shift {design.hold.cls} MiM units"],
    ])
    table("2. Wiring of the named nodes", ["Node", "Wiring, fF", "Source"],
          [[label, f"{value * 1e15:.2f}", source] for label, value, source in wiring_table(kit, design)])

    table("3. Input drain voltages from the bias, V", ["Device"] + corners,
          [[f"{name} {device} input"] + [f"{kit.drain(c, name)[index]:.3f}" for c in corners]
           for name in ("cell", "hold") for index, device in enumerate(("nfet", "pfet"))])

    table("4. Switches", ["Switch", "Count", "Node", "Level", "Kind", "Units", "Worst ron", "At"],
          [[n, c, node, level, kind, u, f"{r:.0f} ohm", corner]
           for n, c, node, level, kind, u, r, corner in switch_table(kit, design)])
    table("5. Capacitors and their reset", ["Capacitor", "Count", "MiM units", "Plate one", "Plate two"],
          [[n, c, u if u else "-", a, b] for n, c, u, a, b in capacitor_table(kit, design)])

    keys = [("read_ns", "CH read settling, ns", "{:.2f}"), ("hold_ns", "Output settling, ns", "{:.2f}"),
            ("cell_gbw_mhz", "Memory-cell gm/C, MHz", "{:.0f}"), ("hold_gbw_mhz", "Hold gm/C, MHz", "{:.0f}"),
            ("cell_gain", "Memory-cell open-loop gain", "{:.0f}"), ("hold_gain", "Hold open-loop gain", "{:.0f}"),
            ("cell_error_pct", "Memory-cell gain error, %", "{:.3f}"),
            ("hold_error_pct", "Hold gain error, %", "{:.3f}"),
            ("cell_noise_nv", "Memory-cell input noise, nV/rtHz", "{:.2f}"),
            ("cell_low_v", "Memory-cell output low limit, V", "{:.2f}"),
            ("cell_high_v", "Memory-cell output high limit, V", "{:.2f}"),
            ("hold_low_v", "Hold output low limit, V", "{:.2f}"),
            ("hold_high_v", "Hold output high limit, V", "{:.2f}"),
            ("boot_vgs", "Bootstrapped gate-source, V", "{:.2f}"),
            ("boot_ron", "Bootstrapped unit ron, ohm", "{:.0f}"),
            ("nfet_ron", "nfet unit ron at vsw, ohm", "{:.0f}"),
            ("tgate_ron", "Transmission-gate unit worst ron, ohm", "{:.0f}"),
            ("write_tau_ns", "Summation-node time constant, ns", "{:.3f}"),
            ("nonlinearity", "Nonlinearity, %", "{:.4f}")]
    table("6. Amplifiers and switches by corner", ["Figure"] + corners,
          [[label] + [fmt.format(design.corners[c][key]) for c in corners] for key, label, fmt in keys])

    source_keys = [("noise", "Output noise, pA/rtHz", lambda v: f"{math.sqrt(v) * 1e12:.3f}"),
                   ("rout", "Output resistance, Mohm", lambda v: f"{v * 1e-6:.1f}"),
                   ("low", "Compliance low, V", lambda v: f"{v:.2f}"),
                   ("high", "Compliance high, V", lambda v: f"{v:.2f}"),
                   ("input", "Input full scale, mV peak", lambda v: f"{v * 1e3:.0f}")]
    table("7. Transconductor by corner", ["Figure"] + corners,
          [[label] + [fmt(float(design.corners[c]["source"][key])) for c in corners]
           for key, label, fmt in source_keys])

    terms = ["input", "reset", "amplifier", "write", "hold", "buffer"]
    rows = [[term] + [f"{design.corners[c]['terms'][term] * 1e3:.3f}" for c in corners] for term in terms]
    rows.append(["total"] + [f"{design.corners[c]['noise_mv']:.3f}" for c in corners])
    table("8. Output noise by term, mV rms", ["Term"] + corners, rows)
    out(f"Budget at {BUDGET_CORNER} with the kit's low capacitance and {ESTIMATE_ERROR * 100:.0f} % "
        f"estimate error: {budget(design) * 1e3:.3f} mV against {NOISE_BUDGET * 1e3:.1f} mV.")

    power = design.power
    vdd = kit.vdd(POWER_CORNER)
    rows = [[name, f"{value * 1e6:.1f}", f"{value * vdd * 1e3:.3f}"] for name, value in power.items()]
    rows.append(["total", f"{sum(power.values()) * 1e6:.1f}", f"{sum(power.values()) * vdd * 1e3:.3f}"])
    table(f"9. Supply at {POWER_CORNER}, {vdd:.2f} V", ["Consumer", "uA", "mW"], rows)

    table(f"9.1 Clock lines at {POWER_CORNER}", ["Line", "Count", "Gates, fF", "Wire, fF", "Toggles a frame",
                                                  "Current, uA"],
          [[name, count, f"{load * 1e15:.1f}", f"{WIRE_PHASE * 1e15:.0f}", rate, f"{current * 1e6:.1f}"]
           for name, count, load, rate, current in clock_lines(kit, design, POWER_CORNER)])

    table("10. Slice rows by prediction", ["Row", "Predicted", "Limit", "Worst corner", "Verdict"],
          [[name, f"{value:.4g} {unit}", f"{limit:g} {unit}", corner, "met" if met else "unmet"]
           for name, (value, unit, limit, corner, met) in design.rows.items()])

    out("The gain_match row is zero by symmetry, because the four cells are drawn alike. The droop,")
    out("pattern, noise_model, model_gain and model_delay rows are not predicted here; they need the")
    out("slice testbenches and the Verilog-A model of later steps.")

    table("11. Memory cell 1 with CBF halved", ["Figure"] + list(NOISE_CORNERS), [
        ["noise, mV rms"] + [f"{design.faulted[c]['noise_mv']:.3f}" for c in NOISE_CORNERS],
        ["gain_match, %"] + [f"{design.faulted[c]['gain_match_pct']:.1f}" for c in NOISE_CORNERS],
    ])
    out(f"Area estimate: {design.area:.0f} um2 (drawn units times a routing factor of {ROUTING:g}).")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tokmere.sizing")
    parser.add_argument("--tables", type=Path, default=None, help="folder of the device tables")
    parser.add_argument("--output", type=Path, default=DESIGN, help="folder of the parameter files")
    parser.add_argument("--extracted", type=Path, default=wiring_reader.EXTRACTED,
                        help="folder of the netlists that signoff extract writes")
    parser.add_argument("--drains", type=Path, default=bias_study.POINTS,
                        help="input drain voltages from the bias study")
    parser.add_argument("--drawn", type=Path, default=DESIGN / "slice_params.spice",
                        help="parameters of the layouts that were extracted")
    parser.add_argument("--keep", action="store_true",
                        help="keep the drawn design without searching; it must meet every limit")
    arguments = parser.parse_args(argv)
    try:
        kit = Kit.load(arguments.tables, arguments.extracted, arguments.drains)
        drawn = drawn_design(kit, arguments.drawn)
        if not arguments.keep:
            design = settled(kit, drawn, search(kit))
        elif drawn is None:
            raise SizingError(f"the design of {arguments.drawn} is missing or misses a limit")
        else:
            design = drawn
    except (SizingError, tables.TableError, corner_table.CornerError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    write_parameters(design, arguments.output)
    lines = report(kit, design)
    (arguments.output / "sizing_report.txt").write_text(
        "Generated by python/tokmere/sizing.py (make sizing).\n\n" + "\n".join(lines) + "\n")
    print("\n".join(lines))
    unmet = [name for name, row in design.rows.items() if not row[4]]
    if unmet:
        print(f"sizing: unmet by prediction: {', '.join(unmet)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
