# ===========================================================================
# test_sizing.py  Cases of the slice sizing script
# ===========================================================================

import math
import re
import shutil
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tokmere import sizing, tables

ROOT   = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design"
CASES  = ROOT / "tests" / "cases" / "sizing"


class StubKit:
    """Corners and supplies only, for the row verdicts."""
    corners = {name: None for name in ("tt", "slow_hot", "fast_hot", "slow_cold", "fast_cold")}

    @staticmethod
    def vdd(corner):
        return {"tt": 1.8, "slow_hot": 1.6, "slow_cold": 1.6}.get(corner, 1.95)


def figures(**values):
    """Corner figures of a design, all inside the rows unless given."""
    base = {"noise_mv": 0.5, "write_tau_ns": 0.2, "nonlinearity": 0.01, "read_ns": 6.0,
            "hold_ns": 15.0}
    result = {}
    for corner in StubKit.corners:
        result[corner] = dict(base)
        for key, by_corner in values.items():
            if corner in by_corner:
                result[corner][key] = by_corner[corner]
    return result


def judged(power=200e-6, area=10000.0, cbf=5, **values):
    design = sizing.Design(0.45, cbf, 5)
    design.corners = figures(**values)
    design.power = {"cell": power}
    design.area = area
    sizing.judge(StubKit, design)
    return design.rows


def committed_design():
    """The committed sizes, rebuilt from the tables."""
    text = (DESIGN / "slice_params.spice").read_text()
    values = dict(re.findall(r"^\.param\s+(\w+)\s+=\s+(\S+)", text, re.M))
    kit = sizing.Kit.load()
    design = sizing.build(kit, float(values["vsw"]), int(values["cbf_m"]), int(values["ch_m"]))
    return kit, design


# ---------------------------------------------------------------------------
# Row verdicts
# ---------------------------------------------------------------------------

class Rows(unittest.TestCase):

    def test_inside_every_row(self):
        rows = judged()
        self.assertTrue(all(row[4] for row in rows.values()), rows)

    def test_noise_just_past(self):
        row = judged(noise_mv={"fast_hot": 0.8001})["noise"]
        self.assertFalse(row[4])
        self.assertAlmostEqual(row[0], 0.8001)
        self.assertEqual(row[3], "fast_hot")

    def test_noise_just_inside(self):
        self.assertTrue(judged(noise_mv={"fast_hot": 0.7999})["noise"][4])

    def test_noise_ignores_cold_corners(self):
        row = judged(noise_mv={"slow_cold": 0.9})["noise"]
        self.assertTrue(row[4])
        self.assertNotEqual(row[3], "slow_cold")

    def test_power_just_past(self):
        row = judged(power=0.6001e-3 / 1.8)["power"]
        self.assertFalse(row[4])
        self.assertAlmostEqual(row[0], 0.6001, places=6)

    def test_delay_just_past(self):
        row = judged(write_tau_ns={"slow_cold": 1.5001})["delay"]
        self.assertFalse(row[4])
        self.assertEqual(row[3], "slow_cold")

    def test_nonlinearity_just_past(self):
        self.assertFalse(judged(nonlinearity={"tt": 0.5001})["nonlinearity"][4])

    def test_area_just_past(self):
        self.assertFalse(judged(area=40000.1)["area"][4])
        self.assertTrue(judged(area=39999.9)["area"][4])

    def test_gain_mismatch_just_past(self):
        # sigma = 0.061 % x sqrt(2 / CBF) x sqrt(2) reaches 1.001 % at
        # CBF = 2 / (1.001 / (0.061 x sqrt(2)))^2 units
        units = 2 / (1.001 / (sizing.MIM_SIGMA_TWO * math.sqrt(2))) ** 2
        row = judged(cbf=units)["gain_mismatch"]
        self.assertFalse(row[4])
        self.assertAlmostEqual(row[0], 1.001, places=6)

    def test_read_just_past(self):
        row = judged(read_ns={"slow_hot": 8.001})["read"]
        self.assertFalse(row[4])
        self.assertAlmostEqual(row[0], 8.001)

    def test_read_outside_settling_corners(self):
        self.assertTrue(judged(read_ns={"tt": 9.0})["read"][4])

    def test_hold_just_past(self):
        self.assertFalse(judged(hold_ns={"fast_hot": 25.001})["hold"][4])

    def test_worst_corner_both_orders(self):
        first = judged(noise_mv={"tt": 0.5, "fast_hot": 0.7})["noise"]
        second = judged(noise_mv={"tt": 0.7, "fast_hot": 0.5})["noise"]
        self.assertEqual((first[0], first[3]), (0.7, "fast_hot"))
        self.assertEqual((second[0], second[3]), (0.7, "tt"))

    def test_settling_worst_corner_both_orders(self):
        first = judged(read_ns={"slow_hot": 7.0, "fast_hot": 7.5})["read"]
        second = judged(read_ns={"slow_hot": 7.5, "fast_hot": 7.0})["read"]
        self.assertEqual(first[3], "fast_hot")
        self.assertEqual(second[3], "slow_hot")

    def test_budget_just_past(self):
        design = sizing.Design(0.45, 5, 5)
        design.corners = figures(noise_mv={"fast_hot": 0.6e3 / 1.1 * 1e-3 * 1.0001})
        self.assertGreater(sizing.budget(design), sizing.NOISE_BUDGET)
        design.corners = figures(noise_mv={"fast_hot": 0.6e3 / 1.1 * 1e-3 * 0.9999})
        self.assertLess(sizing.budget(design), sizing.NOISE_BUDGET)


# ---------------------------------------------------------------------------
# Settling by hand
# ---------------------------------------------------------------------------

class Settling(unittest.TestCase):

    def test_slewing_then_linear(self):
        # Slewing current 2 x 50 uA, linear range 100 uA / (1 mS x 0.5) = 0.2 V,
        # tau 1 pF / 0.5 mS = 2 ns, slewing (0.4 - 0.2) V x 1 pF / 100 uA = 2 ns,
        # then 2 ns x ln(0.2 / 0.4 mV)
        hand = 0.5e-9 + 2e-9 + 2e-9 * math.log(0.2 / 0.4e-3)
        time = sizing.settle_time(1e-12, 0.5, 1e-3, 50e-6, 0.4, 0.5e-9, 0.0)
        self.assertAlmostEqual(float(time), hand, delta=1e-13)

    def test_linear_only(self):
        hand = 2e-9 * math.log(0.1 / 0.4e-3) + 0.1e-9 * math.log(0.1 / 0.4e-3)
        time = sizing.settle_time(1e-12, 0.5, 1e-3, 100e-6, 0.1, 0.0, 0.1e-9)
        self.assertAlmostEqual(float(time), hand, delta=1e-13)


# ---------------------------------------------------------------------------
# Gain error against the charge on the virtual ground
# ---------------------------------------------------------------------------

def flipped(ch, other, shift, gate_n, gate_p, coupling, gm, rout, held=0.2):
    """Gain error of a flip-around stage from the charge on its virtual ground
    and gates, solved directly. The output starts at 0 and CH holds held;
    the amplifier drives the output by -(gm gn + gm gp) rout."""
    cls, cc = shift / 2, coupling / 2
    matrix = np.array([
        [ch + other + shift, -cls, -cls, -ch],
        [-cls, cls + gate_n + cc, 0.0, -cc],
        [-cls, 0.0, cls + gate_p + cc, -cc],
        [0.0, gm * rout, gm * rout, 1.0]])
    charge = np.array([-ch * held, 0.0, 0.0, 0.0])
    output = np.linalg.solve(matrix, charge)[3]
    return 1 - output / held


class GainError(unittest.TestCase):

    def check(self, gain, coupling):
        ch, other, shift, gate_n, gate_p, gm = 150e-15, 30e-15, 600e-15, 40e-15, 60e-15, 100e-6
        cls = shift / 2
        alpha = cls / (cls + gate_n + coupling / 2) + cls / (cls + gate_p + coupling / 2)
        rout = gain / (alpha * gm)
        series = sizing.series(cls, gate_n) + sizing.series(cls, gate_p)
        point = {"gain": gain, "shift": shift, "series": series, "coupling": coupling}
        predicted = sizing.gain_error(point, series + other, ch)
        solved = flipped(ch, other, shift, gate_n, gate_p, coupling, gm, rout)
        self.assertLess(abs(predicted / solved - 1), 0.05, (predicted, solved))
        return predicted

    def test_finite_gain(self):
        # (1 + CVG / CH) / A with CVG = 300 x 40 / 340 + 300 x 60 / 360 + 30 fF
        # = 115.29 fF, CH = 150 fF and A = 100
        self.assertAlmostEqual(self.check(100, 0.0), (1 + 115.294e-15 / 150e-15) / 100, places=6)

    def test_output_to_gates(self):
        # 0.4 fF from the output to the gates of a 3000-fold amplifier takes
        # the gain error from 0.06 % to about 0.4 %
        self.assertGreater(self.check(3000, 0.4e-15), 6 * self.check(3000, 0.0))


class DrainCoupling(unittest.TestCase):
    """A gate's wiring to its input drain counts as coupling to the output
    by the cascode's gds / gm, which lies between 1/20 and 1/200."""

    @classmethod
    def setUpClass(cls):
        cls.kit = sizing.Kit.load()

    # The hold stage as drawn, so that the extracted wiring takes no scaling
    def coupling(self, key, added):
        drawn = self.kit.drawn["hold"]
        wiring = dict(self.kit.wiring)
        self.kit.wiring[key] = wiring[key] + added
        try:
            point = sizing.amplifier_point(self.kit, "fast_hot", "hold", 24e-6, drawn["nin"],
                                           drawn["pin"], drawn["cls"], self.kit.mim["fast_hot"])
        finally:
            self.kit.wiring.clear()
            self.kit.wiring.update(wiring)
        return float(point["coupling"])

    def follow(self, family):
        drawn = self.kit.drawn["hold"]
        n, p, ncas, pcas = sizing.telescopic_devices(self.kit, "fast_hot", "hold", sizing.HOLD_LENGTH,
                                                     24e-6, drawn["nin"], drawn["pin"], 0.0)
        cascode = ncas if family == "nfet" else pcas
        return float(cascode["gds_s"] / cascode["gm_s"])

    def test_nfet_drain(self):
        base = self.coupling("hold_gn_nd", 0.0)
        added = self.coupling("hold_gn_nd", 10e-15) - base
        self.assertAlmostEqual(added / (10e-15 * self.follow("nfet")), 1.0, places=6)
        self.assertTrue(10e-15 / 200 < added < 10e-15 / 20, added)

    def test_pfet_drain(self):
        base = self.coupling("hold_gp_pd", 0.0)
        added = self.coupling("hold_gp_pd", 10e-15) - base
        self.assertAlmostEqual(added / (10e-15 * self.follow("pfet")), 1.0, places=6)
        self.assertTrue(10e-15 / 200 < added < 10e-15 / 20, added)

    def test_output_wiring_counts_whole(self):
        base = self.coupling("hold_out_gp", 0.0)
        self.assertAlmostEqual((self.coupling("hold_out_gp", 1e-15) - base) / 1e-15, 1.0, places=6)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

class Inputs(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="sizing_"))
        for path in (DESIGN / "tables").glob("*.csv"):
            shutil.copy(path, self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_missing_table(self):
        (self.folder / "mim.csv").unlink()
        with self.assertRaises(tables.TableError):
            sizing.Kit.load(self.folder)

    def test_garbled_table(self):
        path = self.folder / "gmid_nfet_l0p15.csv"
        lines = path.read_text().splitlines()
        index = next(i for i, line in enumerate(lines) if line.startswith("tt,"))
        fields = lines[index].split(",")
        fields[4] = "1.2.3"
        lines[index] = ",".join(fields)
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaises(tables.TableError):
            sizing.Kit.load(self.folder)

    def test_current_falling_with_vgs(self):
        path = self.folder / "gmid_pfet_l0p50.csv"
        lines = path.read_text().splitlines()
        rows = [i for i, line in enumerate(lines) if line.startswith("tt,0.200,")]
        first, second = lines[rows[30]].split(","), lines[rows[31]].split(",")
        first[3], second[3] = second[3], first[3]
        lines[rows[30]], lines[rows[31]] = ",".join(first), ",".join(second)
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaises(sizing.SizingError):
            sizing.Finger("pfet", 0.50, self.folder)

    def test_garbled_footprint(self):
        saved = sizing.FOOTPRINTS
        sizing.FOOTPRINTS = CASES / "garbled_footprints.tcl"
        try:
            with self.assertRaises(sizing.SizingError):
                sizing.footprints()
        finally:
            sizing.FOOTPRINTS = saved

    def test_footprints_follow_the_leaves(self):
        # nfet L 0.15 pitch 0.99 um and height 2.215 um, MiM pitch 6.48 um,
        # read from the unit plans of the Tcl package
        found = sizing.footprints()
        self.assertEqual(found[("nfet", 0.15)], (0.99, 2.215))
        self.assertEqual(found[("mim", 0.0)], (6.48, 6.48))


# ---------------------------------------------------------------------------
# Noise by hand
# ---------------------------------------------------------------------------

class Noise(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.kit, cls.design = committed_design()

    def test_input_current_noise(self):
        # Output variance 4 x S x 12.5 ns / CBF^2, with S the drain noise of
        # the two series stacks as drawn, read off the nearest rows of their
        # tables
        corner = "fast_hot"
        design, kit = self.design, self.kit
        bias = design.source["bias"]
        density = 0.0
        for family, count, vds in (("nfet", design.source["stack_n"], design.vsw),
                                   ("pfet", design.source["stack_p"], kit.vdd(corner) - design.vsw)):
            rows = tables.stack(family)
            keep = np.array([c == corner for c in rows["corner"]]) & (rows["count"] == count)
            grid = sorted(set(rows["vds_v"][keep]))
            keep &= rows["vds_v"] == min(grid, key=lambda v: abs(v - vds))
            index = np.argmin(np.abs(np.log(rows["id_a"][keep] / bias)))
            density += rows["sid_a2hz"][keep][index]
        cbf = design.cbf * kit.mim[corner]
        hand = math.sqrt(4 * density * 12.5e-9) / cbf
        predicted = design.corners[corner]["terms"]["input"]
        self.assertLess(abs(predicted / hand - 1), 0.25, (predicted, hand))

    def test_reset_noise(self):
        # kT/CBF, raised by the virtual-ground capacitance that shares the
        # frozen charge, at most by half for these sizes
        corner = "fast_hot"
        cbf = self.design.cbf * self.kit.mim[corner]
        hand = math.sqrt(1.380649e-23 * (85 + 273.15) / cbf)
        predicted = self.design.corners[corner]["terms"]["reset"]
        self.assertGreaterEqual(predicted / hand, 1.0)
        self.assertLess(predicted / hand, 1.5)


# ---------------------------------------------------------------------------
# Rebuild
# ---------------------------------------------------------------------------

class Rebuild(unittest.TestCase):

    def setUp(self):
        text = (DESIGN / "slice_params.spice").read_text()
        self.values = dict(re.findall(r"^\.param\s+(\w+)\s+=\s+(\S+)", text, re.M))

    def test_parameters_rebuild_identically(self):
        # The search takes minutes, so the committed design is sized as drawn;
        # make sizing runs the search and keeps the drawn design once it
        # settles
        folder = Path(tempfile.mkdtemp(prefix="sizing_"))
        try:
            self.assertEqual(sizing.main(["--output", str(folder), "--keep"]), 0)
            for name in ("slice_params.spice", "slice_params.tcl", "sizing_report.txt"):
                self.assertEqual((folder / name).read_text(), (DESIGN / name).read_text(), name)
        finally:
            shutil.rmtree(folder)

    def test_search_near_the_committed_design(self):
        vsw, cbf, ch = float(self.values["vsw"]), int(self.values["cbf_m"]), int(self.values["ch_m"])
        saved = sizing.VSW_CHOICES, sizing.CBF_UNITS, sizing.CH_UNITS
        sizing.VSW_CHOICES = (vsw,)
        sizing.CBF_UNITS = range(cbf - 1, cbf + 2)
        sizing.CH_UNITS = range(max(2, ch - 1), ch + 2)
        try:
            kit = sizing.Kit.load()
            found = sizing.settled(kit, sizing.drawn_design(kit, DESIGN / "slice_params.spice"),
                                   sizing.search(kit))
        finally:
            sizing.VSW_CHOICES, sizing.CBF_UNITS, sizing.CH_UNITS = saved
        self.assertEqual((found.vsw, found.cbf, found.ch), (vsw, cbf, ch))
        self.assertEqual(sizing.parameters(found), sizing.parameters(
            sizing.drawn_design(kit, DESIGN / "slice_params.spice")))

    def test_drawn_design_that_misses(self):
        # A memory-cell amplifier of 2 uA cannot settle the read
        folder = Path(tempfile.mkdtemp(prefix="sizing_"))
        try:
            text = (DESIGN / "slice_params.spice").read_text()
            starved = re.sub(r"(\.param cell_current\s+= )\S+", r"\g<1>2u", text)
            (folder / "drawn.spice").write_text(starved)
            self.assertIsNone(sizing.drawn_design(sizing.Kit.load(), folder / "drawn.spice"))
            self.assertEqual(sizing.main(["--output", str(folder), "--keep",
                                          "--drawn", str(folder / "drawn.spice")]), 1)
            (folder / "garbled.spice").write_text(text.replace("cbf_m", "cbf_m_", 1))
            self.assertIsNone(sizing.drawn_design(sizing.Kit.load(), folder / "garbled.spice"))
        finally:
            shutil.rmtree(folder)

    def test_hysteresis_both_ways(self):
        class Found:
            def __init__(self, supply):
                self.power = {"all": supply}
        drawn = Found(100e-6)
        cheaper = Found(100e-6 * (1 - sizing.HYSTERESIS) * 0.999)
        close = Found(100e-6 * (1 - sizing.HYSTERESIS) * 1.001)
        self.assertIs(sizing.settled(None, drawn, cheaper), cheaper)
        self.assertIs(sizing.settled(None, drawn, close), drawn)
        self.assertIs(sizing.settled(None, None, close), close)


if __name__ == "__main__":
    unittest.main()
