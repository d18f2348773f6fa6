# ===========================================================================
# test_cells.py  Cell testbenches against hand calculations
# ===========================================================================

import math
import re
import shutil
import unittest
from pathlib import Path

import numpy as np

from tokmere import corners, netlists, ngspice, tables

ROOT       = Path(__file__).resolve().parents[2]
BENCHES    = ROOT / "benches"
NETLISTS   = ROOT / "build" / "spice"
PARAMETERS = ROOT / "design" / "slice_params.spice"
RUNS       = ROOT / "build" / "cell_tests"
CORNER     = "tt"
BOLTZMANN  = 1.380649e-23
KELVIN     = 273.15

# A factor of 2 in any figure must fail, so each ratio is held within 1.5
RATIO      = 1.5

# Channel noise factor of a long device in saturation
GAMMA      = 2 / 3

# Cells of the memory-cell amplifier testbench, its bias included
AMP_CELLS  = ["tok_amp_cell", "tok_amp_hold", "tok_boot_read", "tok_bias"]

# Figures of the hand calculations that no table gives: the table point
# nearest the sizing's drain-source voltage of the amplifier's input devices,
# the level of the read at tt, and the boot capacitor's least share of vdd
# on the read switch's gate
INPUT_VDS  = 0.2
READ_LEVEL = 1.1
BOOT_SHARE = 0.875

VALUE  = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
PARAM  = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.M)
SCALE  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parameters(path):
    """The plain numeric .param values of a deck or parameter file."""
    found = {}
    for name, value in PARAM.findall(Path(path).read_text()):
        try:
            found[name] = number(value)
        except ValueError:
            continue
    return found


def deck_text(bench, cells, corner, body=None):
    """A bench deck as signoff runs it: title, models, cells, then the bench."""
    lines = (body if body is not None else (BENCHES / f"{bench}.sp").read_text()).splitlines()
    spec = corners.corner(corner)
    netlists = [f".include {NETLISTS / cell}.spice" for cell in cells]
    return "\n".join([lines[0], corners.header(spec), *netlists, *lines[1:]]) + "\n"


def run(name, text):
    """Every printed figure of one run, by name, in the order printed."""
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    output = ngspice.run(folder, text, [f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
                                        "set numdgt=10"])
    found = {}
    for key, value in VALUE.findall(output):
        found.setdefault(key.lower(), []).append(float(value))
    return found


# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------

def unit(family, length, corner, vds, current):
    """Quantities of one unit finger at a drain current, from its gm/ID table."""
    rows = tables.select(tables.gmid(family, length), corner, vds_v=vds)
    order = np.argsort(rows["id_a"])
    scale = np.log(rows["id_a"][order])
    return {key: float(np.interp(math.log(current), scale, rows[key][order]))
            for key in ("gm_s", "cgg_f", "cdb_f", "cgd_f")}


def series(first, second):
    return first * second / (first + second)


def source_transconductance(corner, sizes):
    """Both stacks as single devices of their summed length at the bias."""
    vdd, bias = corners.corner(corner)["vdd"], sizes["gm_bias"]
    stack_n, stack_p = int(sizes["gm_nstack_m"]), int(sizes["gm_pstack_m"])
    grid = sorted(set(tables.gmid("nfet", "l1p00")["vds_v"]))
    nearest = lambda level: min(grid, key=lambda vds: abs(vds - level))
    nfet = unit("nfet", "l1p00", corner, nearest(sizes["vsw"]), bias * stack_n)
    pfet = unit("pfet", "l1p00", corner, nearest(vdd - sizes["vsw"]), bias * stack_p)
    return nfet["gm_s"] / stack_n + pfet["gm_s"] / stack_p


def amplifier_units(corner, sizes, name):
    """Level-shift capacitance and input unit quantities of one amplifier."""
    length = {"cell": "l0p15", "hold": "l0p50"}[name]
    mim = float(tables.select(tables.mim(), corner)["c_unit_f"][0])
    current = sizes[f"{name}_current"]
    nin, pin = int(sizes[f"{name}_nin_m"]), int(sizes[f"{name}_pin_m"])
    nfet = unit("nfet", length, corner, INPUT_VDS, current / nin)
    pfet = unit("pfet", length, corner, INPUT_VDS, current / pin)
    return sizes[f"{name}_cls_m"] * mim, nin, nfet, pin, pfet


def input_capacitance(corner, sizes, name):
    """Capacitance of an amplifier's virtual ground through its level shift."""
    cls, nin, nfet, pin, pfet = amplifier_units(corner, sizes, name)
    return series(cls, nin * nfet["cgg_f"]) + series(cls, pin * pfet["cgg_f"])


def read_time_constant(corner, sizes):
    """Amplifier and switch time constants of the read, added.

    The loads are the sizing's, as the testbench carries them: the outside
    loads on the virtual ground and output, the plate load on the side of
    CH that the read switch drives, and routing with the hold buffer's input
    on its other side.
    """
    vdd = corners.corner(corner)["vdd"]
    mim = float(tables.select(tables.mim(), corner)["c_unit_f"][0])
    cls, nin, nfet, pin, pfet = amplifier_units(corner, sizes, "cell")
    cbf, ch = sizes["cbf_m"] * mim, sizes["ch_m"] * mim
    plate = sizes["load_read_ch"]
    behind = input_capacitance(corner, sizes, "hold") + sizes["load_route"]

    alpha_n = cls / (cls + nin * nfet["cgg_f"])
    alpha_p = cls / (cls + pin * pfet["cgg_f"])
    gm = alpha_n * nin * nfet["gm_s"] + alpha_p * pin * pfet["gm_s"]
    c_vg = input_capacitance(corner, sizes, "cell") + sizes["load_cell_vg"]
    feedback = cbf / (cbf + c_vg)
    output = nin * (nfet["cdb_f"] + nfet["cgd_f"]) + pin * (pfet["cdb_f"] + pfet["cgd_f"])
    load = ch + plate + series(cbf, c_vg) + output + sizes["load_cell_out"]

    boot = tables.select(tables.ron_boot(), corner)
    gate = max(v for v in set(boot["vgs_v"]) if v <= BOOT_SHARE * vdd + 1e-9)
    boot = tables.select(tables.ron_boot(), corner, vgs_v=gate)
    plain = tables.select(tables.ron_nfet(), corner)
    read = float(np.interp(READ_LEVEL, boot["level_v"], boot["ron_ohm"])) / sizes["boot_read_m"]
    hold = float(np.interp(sizes["vsw"], plain["level_v"], plain["ron_ohm"])) / sizes["hold_vg_m"]
    return load / (feedback * gm) + read * (ch + plate) + hold * (ch + behind)


def bias_units(path):
    """Units of the bias netlist's devices, summed by drain, gate and source."""
    units = {}
    for line in netlists.logical_lines(Path(path).read_text()):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XM"):
            continue
        count = [int(field[2:]) for field in fields if field.lower().startswith("m=")]
        if len(count) != 1:
            raise ValueError(f"{path}: '{fields[0]}' has no single m=")
        key = tuple(net.upper() for net in fields[1:4])
        units[key] = units.get(key, 0) + count[0]
    return units


def amplifier_currents(sizes, bench):
    """Each amplifier's current from the reference through the mirror ratios."""
    units = bias_units(NETLISTS / "tok_bias.spice")
    unit_current = bench["iref"] / units[("IREF", "IREF", "VSS")]
    pfet_current = unit_current * units[("PB", "IREF", "VSS")] / units[("PB", "PB", "VDD")]
    found = {}
    for amplifier, replica in (("cell", "NRC"), ("hold", "NRH")):
        branch = pfet_current * units[(f"VBN_{amplifier.upper()}", "PB", "VDD")]
        replica_units = units[(replica, f"VBN_{amplifier.upper()}", "VSS")]
        found[amplifier] = branch * sizes[f"{amplifier}_nin_m"] / replica_units
    return found


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

class Cells(unittest.TestCase):
    """Each kind of figure once against a hand calculation, at tt on the schematics."""

    @classmethod
    def setUpClass(cls):
        cls.sizes = parameters(PARAMETERS)
        cls.gm = run("gm", deck_text("gm", ["tok_gm"], CORNER))
        cls.cell = run("amp_cell", deck_text("amp_cell", AMP_CELLS, CORNER))

    def within(self, measured, predicted):
        ratio = measured / predicted
        self.assertLess(max(ratio, 1 / ratio), RATIO, (measured, predicted))

    def test_transconductance(self):
        (measured,) = self.gm["gm_us"]
        self.within(measured * 1e-6, source_transconductance(CORNER, self.sizes))

    def test_noise_current(self):
        (measured,) = self.gm["noise_pa"]
        kelvin = corners.corner(CORNER)["temp"] + KELVIN
        predicted = math.sqrt(4 * BOLTZMANN * kelvin * GAMMA * source_transconductance(CORNER, self.sizes))
        self.within(measured * 1e-12, predicted)

    def test_amplifier_supply(self):
        bench = parameters(BENCHES / "bias.sp")
        bias = run("bias", deck_text("bias", ["tok_bias", "tok_amp_cell", "tok_amp_hold"], CORNER))
        predicted = amplifier_currents(self.sizes, bench)
        for amplifier in ("cell", "hold"):
            (measured,) = bias[f"{amplifier}_supply_ua"]
            self.within(measured * 1e-6, predicted[amplifier])

    def test_read_time_constant(self):
        predicted = read_time_constant(CORNER, self.sizes)
        self.assertEqual(len(self.cell["read_tau_ns"]), 2)
        for measured in self.cell["read_tau_ns"]:
            self.within(measured * 1e-9, predicted)


class Failures(unittest.TestCase):
    """A bench that cannot measure must fail, never print a figure."""

    def test_missing_netlist_fails(self):
        text = deck_text("gm", ["no_such_cell"], CORNER)
        with self.assertRaises(ngspice.NgspiceError):
            run("gm_missing", text)

    def test_garbled_netlist_fails(self):
        folder = RUNS / "garbled"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = (NETLISTS / "tok_gm.spice").read_text()
        (folder / "tok_gm.spice").write_text(netlist.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet", 1))
        text = deck_text("gm", [], CORNER).replace("\n.include", f"\n.include {folder}/tok_gm.spice\n.include", 1)
        with self.assertRaises(ngspice.NgspiceError):
            run("gm_garbled", text)

    def test_read_that_never_settles_fails(self):
        # The read switch never turns on, so CH never leaves its preset. The
        # ONB edge still couples about 0.4 mV onto CH through the off switch,
        # which the settling measurement alone would take for a read.
        body = (BENCHES / "amp_cell.sp").read_text()
        drive = "Bon_read   on_read   0 V = {vdd} * v(p_read)"
        self.assertIn(drive, body)
        body = body.replace(drive, "Bon_read   on_read   0 V = 0")
        with self.assertRaises(ngspice.NgspiceError):
            run("amp_cell_no_read", deck_text("amp_cell", AMP_CELLS, CORNER, body))
        log = (RUNS / "amp_cell_no_read" / "ngspice.out").read_text()
        self.assertRegex(log, r"meas tran halfway_rise .* failed")
        self.assertNotRegex(log, r"(?m)^read_ns = ")


class Linearity(unittest.TestCase):
    """The hold bench's best-fit line and largest deviation on ideal waveforms."""

    LEVELS = (-0.2, 0.2, -0.1, 0.1, 0.0)
    SLOPE  = 0.99

    def measure(self, name, bows):
        """inl_pct and gain_error_pct of the hold bench's measurement on
        outputs that leave a line by the given bows, one a level."""
        text = (BENCHES / "amp_hold.sp").read_text()
        values = {key: number(value) for key, value in PARAM.findall(text)
                  if re.fullmatch(r"[-+\d.e]+[fpnumk]?", value)}
        values.update({"vsw": 0.5})
        first, track, gap, slot, edge = (values[k] for k in ("t_first", "track_len", "gap", "slot_len", "tedge"))
        frame = track + gap + slot + 2e-9 + 2 * edge
        flip = track + edge + gap

        # Each frame holds its level on CH, and the output steps from the
        # opposite level to its own as the slot starts
        held, output = [], []
        for index, (level, bow) in enumerate(zip(self.LEVELS, bows)):
            start = first + index * frame
            final = 0.5 + self.SLOPE * level + bow
            held += [f"{start:.6e} {level:.6f}", f"{start + frame - 1e-10:.6e} {level:.6f}"]
            output += [f"{start:.6e} {0.5 - level:.6f}", f"{start + flip + edge:.6e} {0.5 - level:.6f}",
                       f"{start + flip + edge + 1e-9:.6e} {final:.6f}",
                       f"{start + frame - 1e-10:.6e} {final:.6f}"]
        measurement = text[text.index("* Measurement"):]
        lines = ["* ideal hold waveforms",
                 *[f".param {key} = {value:.9g}" for key, value in values.items()],
                 f".param frame = {frame:.9g}",
                 f".param t_stop = {first + 5 * frame:.9g}",
                 f".param t_slot = {first + flip:.9g}",
                 "Vvg vg 0 0.5",
                 f"Vchl chl vg PWL(0 {self.LEVELS[0]} {' '.join(held)})",
                 f"Vsout sout 0 PWL(0 {0.5 - self.LEVELS[0]} {' '.join(output)})",
                 "Vdd_hold vdd_hold 0 1.8",
                 "Rdd_hold vdd_hold 0 100k",
                 *measurement.splitlines()]
        figures = run(name, "\n".join(lines) + "\n")
        return figures["inl_pct"][0], figures["gain_error_pct"][0]

    def expected(self, bows):
        outputs = [0.5 + self.SLOPE * level + bow for level, bow in zip(self.LEVELS, bows)]
        slope, offset = np.polyfit(self.LEVELS, outputs, 1)
        largest = max(abs(out - slope * level - offset) for level, out in zip(self.LEVELS, outputs))
        return 100 * largest / 0.4, 100 * (1 - slope)

    def test_straight_line(self):
        inl, gain_error = self.measure("line_straight", (0, 0, 0, 0, 0))
        self.assertAlmostEqual(inl, 0, places=4)
        self.assertAlmostEqual(gain_error, 100 * (1 - self.SLOPE), places=3)

    def test_largest_deviation_in_both_orders(self):
        # A bow of 1 mV at one end and 0.3 mV at the other, then the other
        # way round
        for name, bows in (("line_bow_low", (1e-3, 0.3e-3, 0, 0, 0)),
                           ("line_bow_high", (0.3e-3, 1e-3, 0, 0, 0))):
            inl, gain_error = self.measure(name, bows)
            wanted_inl, wanted_error = self.expected(bows)
            self.assertAlmostEqual(inl, wanted_inl, places=3)
            self.assertAlmostEqual(gain_error, wanted_error, places=3)


if __name__ == "__main__":
    unittest.main()
