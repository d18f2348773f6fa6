# ===========================================================================
# test_characterise.py  Amplifier characterisation and switch resistance checks
# ===========================================================================

import math
import re
import shutil
import unittest
from pathlib import Path

import numpy as np

from tokmere import characterise, corners, ngspice, sizing, tables

ROOT       = Path(__file__).resolve().parents[2]
BENCHES    = ROOT / "benches"
NETLISTS   = ROOT / "build" / "spice"
PARAMETERS = ROOT / "design" / "slice_params.spice"
RUNS       = ROOT / "build" / "characterise_tests"
CORNER     = "tt"

# A factor of 2 in any figure must fail, so each ratio is held within 1.5
RATIO      = 1.5

# Levels of the switch bench at which its on-resistance is compared
LEVELS     = (0.45, 0.90, 1.30)

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.M)
VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def sizes():
    found = {}
    for name, value in PARAM.findall(PARAMETERS.read_text()):
        try:
            found[name] = characterise.number(value)
        except characterise.CharacteriseError:
            continue
    return found


def printed(name, text):
    """Every printed figure of one run, by name."""
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    output = ngspice.run(folder, text, [f"setcs sourcepath = ( $sourcepath '{ROOT}' )", "set numdgt=10"])
    return {key.lower(): float(value) for key, value in VALUE.findall(output)}


# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------

def telescopic_gain(corner, figures, values):
    """gm over gds of the four stacked devices, each from its table at the
    drain-source voltage and current per unit of the run."""
    vdd = corners.corner(corner)["vdd"]
    mim = float(tables.select(tables.mim(), corner)["c_unit_f"][0])
    current = figures["supply_ua"] * 1e-6
    nin, pin, cls = int(values["cell_nin_m"]), int(values["cell_pin_m"]), values["cell_cls_m"] * mim
    nfet, pfet = sizing.Finger("nfet", 0.15), sizing.Finger("pfet", 0.15)
    vds_n, vds_p, out = figures["input_vds_n"], figures["input_vds_p"], figures["out_v"]

    n_in = nfet.at(corner, vds_n, current / nin)
    n_cas = nfet.at(corner, out - vds_n, current / nin)
    p_cas = pfet.at(corner, vdd - vds_p - out, current / pin)
    p_in = pfet.at(corner, vds_p, current / pin)

    alpha_n = cls / (cls + nin * n_in["cgg_f"])
    alpha_p = cls / (cls + pin * p_in["cgg_f"])
    gm = alpha_n * nin * n_in["gm_s"] + alpha_p * pin * p_in["gm_s"]
    gds = nin * n_cas["gds_s"] * n_in["gds_s"] / n_cas["gm_s"] \
        + pin * p_cas["gds_s"] * p_in["gds_s"] / p_cas["gm_s"]
    return float(gm / gds)


def boot_resistance(corner, values, level):
    """The bootstrapped unit's table resistance at the gate-source voltage
    that the boot capacitor leaves after sharing its charge with the gates,
    over the read switch's unit count."""
    vdd = corners.corner(corner)["vdd"]
    mim = float(tables.select(tables.mim(), corner)["c_unit_f"][0])
    gate = sizing.Finger("nfet", 0.15).curves[(corner, 0.1)]["cgg_f"][-1]
    boot = values["boot_cap_m"] * mim
    loaded = (values["boot_read_m"] + 3 * values["boot_aux_m"]) * gate + 2e-15
    vgs = vdd * boot / (boot + loaded)

    rows = tables.select(tables.ron_boot(), corner)
    grid = sorted(set(rows["vgs_v"]))
    at_gate = []
    for gate_level in grid:
        chosen = tables.select(tables.ron_boot(), corner, vgs_v=gate_level)
        order = np.argsort(chosen["level_v"])
        at_gate.append(np.interp(level, chosen["level_v"][order], chosen["ron_ohm"][order]))
    return float(np.interp(vgs, grid, at_gate)) / values["boot_read_m"]


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

class Gain(unittest.TestCase):
    """The memory-cell amplifier's open-loop gain on its schematic against
    gm/gds of the tables, and its figures against the sizing's load."""

    @classmethod
    def setUpClass(cls):
        cls.values = sizes()
        netlists = characterise.gated_netlists(NETLISTS, RUNS / "gated")
        cls.figures = characterise.measure("cell", CORNER, netlists, RUNS)

    def within(self, measured, predicted):
        ratio = measured / predicted
        self.assertLess(max(ratio, 1 / ratio), RATIO, (measured, predicted))

    def test_open_loop_gain(self):
        self.within(self.figures["open_loop_gain"], telescopic_gain(CORNER, self.figures, self.values))

    def test_output_held_at_half_supply(self):
        vdd = corners.corner(CORNER)["vdd"]
        self.assertAlmostEqual(self.figures["out_v"], vdd / 2, delta=1e-3)

    def test_gain_bandwidth_from_transconductance_and_load(self):
        # The load adds the amplifier's own output capacitance, so the
        # gain-bandwidth lies below gm over the load and within the ratio
        bound = self.figures["gm_us"] * 1e-6 / (2 * math.pi * self.figures["load_ff"] * 1e-15) * 1e-6
        self.assertLess(self.figures["gbw_mhz"], bound)
        self.within(self.figures["gbw_mhz"], bound)

    def test_quiet_bias_lowers_noise(self):
        self.assertLessEqual(self.figures["quiet_noise_nv"], self.figures["noise_nv"])


class BootResistance(unittest.TestCase):
    """The read switch's on-resistance in the switch bench against the
    ron_boot table, on the schematic at tt."""

    @classmethod
    def setUpClass(cls):
        cls.values = sizes()

        # The bench without the raw file and the leakage transient
        body = (BENCHES / "boot_switch.sp").read_text()
        cut = body.index("* Leakage over 2 us")
        body = body[:cut].replace("write boot_switch.raw", "") + ".endc\n.end\n"
        lines = body.splitlines()
        spec = corners.corner(CORNER)
        netlists = [f".include {NETLISTS / cell}.spice" for cell in ("tok_boot_read", "tok_boot_reset")]
        text = "\n".join([lines[0], corners.header(spec), *netlists, *lines[1:]]) + "\n"
        cls.figures = printed("boot_ron", text)

    def test_each_level(self):
        for level in LEVELS:
            measured = self.figures[f"ron_read_{round(level * 1000)}mv_ohm"]
            predicted = boot_resistance(CORNER, self.values, level)
            ratio = measured / predicted
            self.assertLess(max(ratio, 1 / ratio), RATIO, (level, measured, predicted))

    def test_worst_level(self):
        levels = [0.45 + 0.05 * index for index in range(18)]
        worst = max(self.figures[f"ron_read_{round(level * 1000)}mv_ohm"] for level in levels)
        # The echoed levels carry six digits, the printed worst ten
        self.assertAlmostEqual(self.figures["ron_read_ohm"] / worst, 1, places=5)


class Parser(unittest.TestCase):
    """The characterisation's log parser, netlist ports and bench loads."""

    LOG = "\n".join(f"{name} = {index + 1}.5" for index, name in enumerate(characterise.FIGURES))

    def test_every_figure(self):
        found = characterise.parse(self.LOG)
        self.assertEqual(found["supply_ua"], 1.5)
        self.assertEqual(len(found), len(characterise.FIGURES))

    def test_missing_figure_fails(self):
        log = self.LOG.replace("gbw_mhz = ", "gbw = ")
        with self.assertRaisesRegex(characterise.CharacteriseError, "no figure gbw_mhz"):
            characterise.parse(log)

    def test_garbled_figure_fails(self):
        for garbled in ("noise_nv = 1.2.3", "noise_nv = nan", "noise_nv = inf"):
            log = re.sub(r"(?m)^noise_nv = .*$", garbled, self.LOG)
            with self.assertRaises(characterise.CharacteriseError):
                characterise.parse(log)

    def test_figure_printed_twice_fails(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "twice"):
            characterise.parse(self.LOG + "\nopen_loop_gain = 60")

    def test_gates_added_as_ports(self):
        text = ".subckt tok_amp_cell VG OUT VDD VSS\nX1 a gn b c\nX2 d gp e f\n.ends\n"
        self.assertIn(".subckt tok_amp_cell VG OUT VDD VSS GN GP\n", characterise.with_gates(text, "tok_amp_cell"))

    def test_missing_cell_or_net_fails(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "no .subckt"):
            characterise.with_gates(".subckt other A B\n.ends\n", "tok_amp_cell")
        with self.assertRaisesRegex(characterise.CharacteriseError, "no net GP"):
            characterise.with_gates(".subckt tok_amp_cell A B\nX1 a gn b\nX2 gpx c d\n.ends\n", "tok_amp_cell")
        with self.assertRaisesRegex(characterise.CharacteriseError, "no .ends"):
            characterise.with_gates(".subckt tok_amp_cell A B\nX1 a gn gp\n", "tok_amp_cell")

    def test_missing_netlist_fails(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "is missing"):
            characterise.gated_netlists(RUNS / "no_such_folder", RUNS / "missing")

    def test_missing_bench_load_fails(self):
        with self.assertRaisesRegex(characterise.CharacteriseError,
                                    r"neither amp_cell\.sp nor slice_params\.spice has \.param c_nothing$"):
            characterise.bench_loads("amp_cell", ("load_cell_vg", "c_nothing"))

    def test_failed_run_fails(self):
        netlists = characterise.gated_netlists(NETLISTS, RUNS / "broken")
        text = netlists["tok_amp_cell"].read_text()
        netlists["tok_amp_cell"].write_text(text.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet", 1))
        with self.assertRaises(characterise.CharacteriseError):
            characterise.measure("cell", CORNER, netlists, RUNS / "broken")


if __name__ == "__main__":
    unittest.main()
