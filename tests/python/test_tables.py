# ===========================================================================
# test_tables.py  Device table reader, parser and figure checks
# ===========================================================================

import math
import os
import re
import shutil
import unittest
from pathlib import Path

import numpy as np

from tokmere import ngspice, tables
from tokmere.corners import ROOT, corners
from tokmere.tables import TableError

CASES = ROOT / "tests" / "cases" / "tables"
RUNS  = ROOT / "build" / "table_tests"

# Names printed per point in the ngspice output cases
RON_NAMES = ["ron_ohm", "c_on_f", "c_off_f"]

BOLTZMANN = 1.380649e-23

# Below this drain current the gmin of ngspice swamps the channel, as in
# the sizing's look-ups
ID_FLOOR  = 1e-10


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

class Reader(unittest.TestCase):

    def test_good_case(self):
        table = tables.ron_tgate(CASES / "good")
        self.assertEqual(table["corner"], ["tt", "tt", "slow_cold"])
        self.assertEqual(list(table["level_v"]), [0.0, 0.05, 0.0])
        self.assertAlmostEqual(table["ron_ohm"][2], 1210.0)

    def test_columns_in_any_order(self):
        table = tables.gmid("nfet", "l0p15", CASES / "good")
        self.assertEqual(list(table), tables.columns("gmid_nfet_l0p15"))
        self.assertEqual(list(table["vgs_v"]), [0.9, 0.925])
        self.assertLess(table["cgd_f"][1], 0)

    def test_select(self):
        table = tables.ron_tgate(CASES / "good")
        self.assertAlmostEqual(tables.select(table, "tt", level_v=0.05)["ron_ohm"][0], 843.458)
        with self.assertRaises(TableError):
            tables.select(table, "slow_hot", level_v=0.0)

    def test_missing_file(self):
        with self.assertRaisesRegex(TableError, "is missing"):
            tables.mim(CASES / "good")

    def test_garbled_number(self):
        with self.assertRaisesRegex(TableError, "is not a number"):
            tables.ron_nfet(CASES / "garbled")

    def test_short_row(self):
        with self.assertRaisesRegex(TableError, "3 fields, 4 expected"):
            tables.ron_boot(CASES / "short")

    def test_unknown_corner(self):
        with self.assertRaisesRegex(TableError, "corner 'ss'"):
            tables.mim(CASES / "unknown_corner")

    def test_missing_column(self):
        with self.assertRaisesRegex(TableError, "columns"):
            tables.ron_tgate(CASES / "missing_column")

    def test_unknown_column(self):
        with self.assertRaisesRegex(TableError, "columns"):
            tables.mim(CASES / "unknown_column")

    def test_no_rows(self):
        with self.assertRaisesRegex(TableError, "no rows"):
            tables.mim(CASES / "no_rows")

    def test_unknown_table(self):
        with self.assertRaises(TableError):
            tables.gmid("nfet", "l0p25")
        with self.assertRaises(TableError):
            tables.stack("nmos")

    def test_stack_good_case(self):
        table = tables.stack("nfet", CASES / "good")
        self.assertEqual(list(table), tables.columns("stack_nfet_l1p00"))
        self.assertEqual(list(table["count"]), [2, 14, 14])
        row = tables.select(table, "tt", count=14, vds_v=0.5)
        self.assertAlmostEqual(row["sid_a2hz"][0] / 4.010766e-26, 1.0, places=9)
        self.assertLess(tables.select(table, "slow_cold", count=14)["gm_s"][0], 0)

    def test_stack_garbled_number(self):
        with self.assertRaisesRegex(TableError, "sid_a2hz '4.01O766e-26' is not a number"):
            tables.stack("nfet", CASES / "garbled")

    def test_stack_missing_column(self):
        with self.assertRaisesRegex(TableError, "columns"):
            tables.stack("pfet", CASES / "missing_column")

    def test_stack_missing_file(self):
        with self.assertRaisesRegex(TableError, "is missing"):
            tables.stack("pfet", CASES / "good")


# ---------------------------------------------------------------------------
# Parser of the ngspice output
# ---------------------------------------------------------------------------

class Parser(unittest.TestCase):

    def parse(self, case, count=2):
        return tables.parse((CASES / "ngspice" / f"{case}.txt").read_text(), count, RON_NAMES)

    def test_good(self):
        points = self.parse("good")
        self.assertEqual(len(points), 2)
        self.assertAlmostEqual(points[1]["ron_ohm"], 980.35531)

    def test_missing_value(self):
        with self.assertRaisesRegex(TableError, "point 1: c_on_f missing"):
            self.parse("missing")

    def test_garbled_value(self):
        with self.assertRaisesRegex(TableError, "not finite"):
            self.parse("garbled")

    def test_error_line(self):
        with self.assertRaisesRegex(TableError, "Error: RHS"):
            self.parse("error")

    def test_short_output(self):
        with self.assertRaisesRegex(TableError, "1 points printed, 2 expected"):
            self.parse("short")

    def test_negative_resistance(self):
        with self.assertRaisesRegex(TableError, "not positive"):
            self.parse("negative")


# ---------------------------------------------------------------------------
# Sweeps and writer
# ---------------------------------------------------------------------------

class Sweeps(unittest.TestCase):

    def test_steps(self):
        self.assertEqual(len(tables.steps(0.20, 1.95, 0.025)), 71)
        self.assertEqual(tables.steps(0.0, 1.6, 0.05)[-1], 1.6)
        with self.assertRaises(TableError):
            tables.steps(0.20, 1.61, 0.025)

    def test_stack_drains(self):
        self.assertEqual(tables.stack_drains("nfet", 1.80), [0.40, 0.50])
        self.assertEqual(tables.stack_drains("pfet", 1.60), [1.10, 1.20])
        self.assertEqual(tables.stack_drains("pfet", 1.95), [1.45, 1.55])

    def test_stack_rows_kept(self):
        keep = tables.kinds()["stack_nfet_l1p00"]["keep"]
        low, high = tables.STACK_CURRENT
        self.assertTrue(keep({"id_a": low}))
        self.assertTrue(keep({"id_a": high}))
        self.assertFalse(keep({"id_a": low * 0.99}))
        self.assertFalse(keep({"id_a": high * 1.01}))

    def test_boot_gates(self):
        self.assertEqual(tables.boot_gates(1.60), [1.2, 1.3, 1.4, 1.5, 1.6])
        self.assertEqual(tables.boot_gates(1.50), [1.2, 1.3, 1.4, 1.5])
        self.assertEqual(tables.boot_gates(1.95)[-1], 1.95)

    def test_written_table_reads_back(self):
        order = {"tt": 0, "slow_hot": 1}
        rows = [{"corner": "slow_hot", "level_v": 0.05, "ron_ohm": 2000.0},
                {"corner": "tt", "level_v": 0.05, "ron_ohm": 900.0},
                {"corner": "tt", "level_v": 0.0, "ron_ohm": 800.0}]
        folder = RUNS / "written"
        folder.mkdir(parents=True, exist_ok=True)
        content = tables.text("ron_tgate", rows, order)
        self.assertTrue(content.startswith("# ron_tgate.csv  generated by python/tokmere/tables.py"))
        (folder / "ron_tgate.csv").write_text(content)
        table = tables.ron_tgate(folder)
        self.assertEqual(table["corner"], ["tt", "tt", "slow_hot"])
        self.assertEqual(list(table["ron_ohm"]), [800.0, 900.0, 2000.0])

    def test_stack_count_is_written_whole(self):
        order = {"tt": 0}
        figures = {"id_a": 3e-7, "gm_s": 2.6e-6, "gds_s": 5e-9, "sid_a2hz": 4e-26}
        rows = [{"corner": "tt", "count": 14, "vds_v": 0.5, "vgs_v": 0.8} | figures,
                {"corner": "tt", "count": 2, "vds_v": 0.6, "vgs_v": 0.8} | figures]
        content = tables.text("stack_nfet_l1p00", rows, order)
        lines = [line for line in content.splitlines() if not line.startswith("#")]
        self.assertEqual(lines[1], "tt,2,0.600,0.800,3.000000e-07,2.600000e-06,5.000000e-09,4.000000e-26")
        self.assertTrue(lines[2].startswith("tt,14,0.500,"))


# ---------------------------------------------------------------------------
# Figures against a second calculation
# ---------------------------------------------------------------------------

class Figures(unittest.TestCase):

    def test_gm_against_current_steps(self):
        # Central difference over the neighbouring rows, 25 mV either side.
        # At tt, vds 0.4 V and vgs 0.9 V the nfet row gives 224.3 uS and the
        # difference (30.69 - 19.50 uA) / 50 mV about 223.9 uS.
        for family in ("nfet", "pfet"):
            table = tables.gmid(family, "l0p15")
            rows = [tables.select(table, "tt", vds_v=0.4, vgs_v=vgs) for vgs in (0.875, 0.9, 0.925)]
            difference = (rows[2]["id_a"][0] - rows[0]["id_a"][0]) / 0.05
            self.assertAlmostEqual(difference / rows[1]["gm_s"][0], 1.0, delta=0.02, msg=family)

    def test_ron_against_operating_point(self):
        # 10 mV across the switch around the level, in one DC operating point
        self.assertIn("PDK_ROOT", os.environ, "PDK_ROOT is not set")
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not on the path")
        library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
        self.assertTrue(library.is_file(), f"{library} is missing")

        typical, level = corners()["tt"], 0.45
        folder = RUNS / "ron_nfet"
        shutil.rmtree(folder, ignore_errors=True)
        output = ngspice.run(folder, "\n".join([
            "* ron_nfet operating point",
            f".lib {library} tt",
            f".temp {typical['temp']:g}",
            f".include {ROOT / 'spice/leaf/tok_nfet_unit.spice'}",
            "xdut a g b 0 tok_nfet_unit",
            f"va a 0 {level + 0.005:.4f}",
            f"vb b 0 {level - 0.005:.4f}",
            f"vg g 0 {typical['vdd']:g}",
            ".control", "op", "print i(vb)", ".endc", ".end", ""]), ["set numdgt=12"])
        match = re.search(r"^i\(vb\) = (\S+)$", output, re.M)
        self.assertIsNotNone(match, output)

        resistance = 0.010 / float(match.group(1))
        row = tables.select(tables.ron_nfet(), "tt", level_v=level)
        self.assertAlmostEqual(row["ron_ohm"][0] / resistance, 1.0, delta=0.01)

    def test_mim_against_kit_parameters(self):
        # The kit's MiM model is Ca (W + dw) (L + dw), with no perimeter
        # parameter of its own. Its nominal values in the sky130A combined
        # capacitor parameters are sw_cap_mim_ca = 2e-15 F/um2 and
        # sw_cap_mim_dw = 0.15 um, so dw adds Ca dw / 2 per um of perimeter.
        # The table is made on the extracted unit, whose wiring adds a
        # capacitance between the plates that is read from its netlist.
        area_f, dw_um = 2e-15, 0.15
        area, perimeter = 5.0 * 5.0, 4 * 5.0
        netlist = (tables.UNITS / "tok_mim_unit.spice").read_text()
        wiring = re.findall(r"^C\w+\s+(?:BOT\s+TOP|TOP\s+BOT)\s+(\S+)f\s*$", netlist, re.M)
        self.assertEqual(len(wiring), 1, netlist)
        expected = area_f * (area + dw_um / 2 * perimeter + dw_um ** 2) + float(wiring[0]) * 1e-15
        unit = tables.select(tables.mim(), "tt")["c_unit_f"][0]
        self.assertAlmostEqual(unit / expected, 1.0, delta=0.005)


# ---------------------------------------------------------------------------
# Series stacks against hand calculations
# ---------------------------------------------------------------------------

def curve(table, corner, **equal):
    """Rows of one drain-current curve above the floor, in rising current."""
    rows = tables.select(table, corner, **equal)
    keep = rows["id_a"] >= ID_FLOOR
    order = np.argsort(rows["vgs_v"][keep])
    found = {column: values[keep][order] for column, values in rows.items() if column != "corner"}
    if np.any(np.diff(found["id_a"]) <= 0):
        raise AssertionError(f"drain current does not rise with vgs at {corner}, {equal}")
    return found


def at_current(rows, current, column):
    """A figure of a curve at a drain current, interpolated in log current."""
    if not rows["id_a"][0] <= current <= rows["id_a"][-1]:
        raise AssertionError(f"{current:.3e} A is outside the curve")
    return float(np.interp(math.log(current), np.log(rows["id_a"]), rows[column]))


class Stacks(unittest.TestCase):

    # Transconductor bias of the sizing report and the slice's nfet stack
    CURRENT = 747e-9
    COUNT   = 14

    @classmethod
    def setUpClass(cls):
        cls.stack = tables.stack("nfet")
        cls.unit  = tables.gmid("nfet", "l1p00")
        cls.temp  = corners()["tt"]["temp"] + 273.15

    def test_long_stack_noise_is_thermal(self):
        # Flicker noise is small at 10 MHz for a long stack, so the noise
        # lies between 4kT (2/3) gm of strong inversion and twice 4kT gm.
        # The row at 732 nA gives 0.87 x 4kT gm.
        rows = curve(self.stack, "tt", count=self.COUNT, vds_v=0.5)
        row = int(np.argmin(np.abs(np.log(rows["id_a"] / 0.75e-6))))
        thermal = 4 * BOLTZMANN * self.temp * rows["gm_s"][row]
        self.assertAlmostEqual(rows["id_a"][row] / 0.75e-6, 1.0, delta=0.25)
        self.assertGreater(rows["sid_a2hz"][row], 2 / 3 * thermal)
        self.assertLess(rows["sid_a2hz"][row], 2 * thermal)

    def test_short_stack_is_noisier(self):
        short = at_current(curve(self.stack, "tt", count=2, vds_v=0.5), 0.75e-6, "sid_a2hz")
        long  = at_current(curve(self.stack, "tt", count=self.COUNT, vds_v=0.5), 0.75e-6, "sid_a2hz")
        self.assertGreater(short, long)

    def test_stack_below_unit_over_count(self):
        # The sizing's model of a stack: one unit at the same gm/ID, that is
        # at COUNT times the current, with its noise over COUNT. The unit's flicker
        # noise falls as 1/COUNT^3 in the stack, so the stack is well below.
        # At tt the stack gives 0.22 of the model.
        stack = at_current(curve(self.stack, "tt", count=self.COUNT, vds_v=0.5),
                           self.CURRENT, "sid_a2hz")
        lower = at_current(curve(self.unit, "tt", vds_v=0.4), self.COUNT * self.CURRENT, "sid_a2hz")
        upper = at_current(curve(self.unit, "tt", vds_v=0.8), self.COUNT * self.CURRENT, "sid_a2hz")
        model = (lower + (upper - lower) * (0.5 - 0.4) / (0.8 - 0.4)) / self.COUNT
        self.assertLess(stack / model, 0.4)


if __name__ == "__main__":
    unittest.main()
