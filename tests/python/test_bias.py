# ===========================================================================
# test_bias.py  Figures, limits and runs of the bias design study
# ===========================================================================

import tempfile
import unittest
from pathlib import Path
from unittest import mock

from tokmere import bias

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "bias"
RUNS  = ROOT / "build" / "bias_tests"


def printed(**changes):
    """An ngspice log that prints every figure, all limits met."""
    values = {name: 150.0 for name in bias.MARGINS}
    values.update({name: 1.0 for name in bias.BRANCHES + bias.VOLTAGES})
    values.update({name: 0.3 for name in bias.DRAINS})
    values.update({"supply_ua": 15.0, "amp_cell_ua": 19.0, "amp_hold_ua": 13.0,
                   "sized_cell_ua": 19.0, "sized_hold_ua": 13.0})
    values.update(changes)
    return "".join(f"{name} = {value:e}\n" for name, value in values.items())


class Figures(unittest.TestCase):

    def test_every_figure_is_read(self):
        figures = bias.figures_of(printed())
        self.assertEqual(set(figures), set(bias.PRINTED))
        self.assertEqual(figures["supply_ua"], 15.0)

    def test_missing_figure_fails(self):
        text = "\n".join(line for line in printed().splitlines() if not line.startswith("vbpc_hold_v"))
        with self.assertRaisesRegex(bias.BiasError, "vbpc_hold_v"):
            bias.figures_of(text)

    def test_garbled_value_fails(self):
        text = printed().replace("supply_ua = 1.500000e+01", "supply_ua = 1.5e+01uA")
        with self.assertRaisesRegex(bias.BiasError, "supply_ua"):
            bias.figures_of(text)

    def test_empty_log_fails(self):
        with self.assertRaises(bias.BiasError):
            bias.figures_of("")


class Margins(unittest.TestCase):

    def test_smaller_level_low_first(self):
        figures = bias.figures_of(printed(cell_low_pcas_mv=120.0, cell_high_pcas_mv=180.0))
        self.assertEqual(bias.worst_margins(figures)["cell_pcas_mv"], 120.0)

    def test_smaller_level_high_first(self):
        figures = bias.figures_of(printed(cell_low_pcas_mv=180.0, cell_high_pcas_mv=120.0))
        self.assertEqual(bias.worst_margins(figures)["cell_pcas_mv"], 120.0)


class Limits(unittest.TestCase):

    def verdicts(self, **changes):
        return bias.verdicts(bias.figures_of(printed(**changes)))

    def test_all_met(self):
        self.assertEqual(self.verdicts(), [])

    def test_margin_at_limit_passes(self):
        self.assertEqual(self.verdicts(hold_high_pin_mv=100.0), [])

    def test_margin_just_under_limit_fails(self):
        self.assertEqual(self.verdicts(hold_high_pin_mv=99.9),
                         ["hold_pin_mv is 99.9 mV, under 100 mV"])

    def test_supply_at_limit_passes(self):
        self.assertEqual(self.verdicts(supply_ua=17.0), [])

    def test_supply_just_over_limit_fails(self):
        self.assertEqual(self.verdicts(supply_ua=17.01), ["supply_ua is 17.01 uA, over 17 uA"])

    def test_amplifier_just_over_tolerance_fails(self):
        broken = self.verdicts(amp_hold_ua=13.0 * 1.151)
        self.assertEqual(len(broken), 1)
        self.assertIn("amp_hold_ua is +15.1 %", broken[0])

    def test_amplifier_just_under_tolerance_fails(self):
        broken = self.verdicts(amp_cell_ua=19.0 * 0.849)
        self.assertEqual(len(broken), 1)
        self.assertIn("amp_cell_ua is -15.1 %", broken[0])

    def test_amplifier_inside_tolerance_passes(self):
        self.assertEqual(self.verdicts(amp_cell_ua=19.0 * 1.149, amp_hold_ua=13.0 * 0.851), [])


class Deck(unittest.TestCase):

    def test_netlist_follows_the_model_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "deck.sp"
            deck.write_text("title\n.control\nop\n.endc\n.end\n")
            with mock.patch.object(bias.kit, "header", return_value="* models\n"):
                text = bias.deck_text({"name": "tt"}, Path(folder) / "bias.spice", deck)
        lines = text.splitlines()
        self.assertEqual(lines[0], "* models")
        self.assertEqual(lines[1], f".include {(Path(folder) / 'bias.spice').resolve()}")
        self.assertNotIn("title", text)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status = bias.main(["--netlist", str(Path(folder) / "none.spice"),
                                "--report", str(Path(folder) / "report.txt"),
                                "--points", str(Path(folder) / "points.csv")])
            self.assertEqual(status, 1)
            self.assertFalse((Path(folder) / "report.txt").exists())
            self.assertFalse((Path(folder) / "points.csv").exists())

    def test_cell_pfet_drain_against_node_voltages(self):
        # Second print line on the device's nodes, against the committed table
        text = bias.DECK.read_text()
        check = "let check_pin_vds_v = v(vdd) - v(xcell_mid.pd)\nprint check_pin_vds_v\n.endc\n"
        self.assertEqual(text.count("\n.endc\n"), 1)
        RUNS.mkdir(parents=True, exist_ok=True)
        deck = RUNS / "bias.sp"
        deck.write_text(text.replace(".endc\n", check))

        figures = bias.run("tt", bias.NETLIST, RUNS, deck)
        committed = bias.input_drains()[("tt", "cell")][1]
        self.assertAlmostEqual(figures["check_pin_vds_v"], committed, delta=0.010)


class Points(unittest.TestCase):

    def test_good_case(self):
        drains = bias.input_drains(CASES / "good.csv")
        self.assertEqual(len(drains), 10)
        self.assertEqual(drains[("tt", "cell")], (0.2531, 0.3818))
        self.assertEqual(drains[("fast_cold", "hold")], (0.2150, 0.2687))

    def test_written_table_reads_back(self):
        results = {name: bias.figures_of(printed(hold_pin_vds_v=0.31234))
                   for name in bias.kit.corners()}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "bias_points.csv"
            path.write_text(bias.points_text(results))
            drains = bias.input_drains(path)
        self.assertEqual(drains[("slow_cold", "hold")], (0.3, 0.3123))

    def test_failures(self):
        cases = {
            "none.csv":              "is missing",
            "missing_column.csv":    "columns",
            "garbled.csv":           "'0.3818V' is not a number",
            "infinite.csv":          "'nan' is not a finite",
            "unknown_corner.csv":    "corner 'ss'",
            "unknown_amplifier.csv": "amplifier 'gm'",
            "duplicate.csv":         "second row for tt cell",
            "missing_row.csv":       "no row for slow_cold hold$",
        }
        for name, message in cases.items():
            with self.subTest(name), self.assertRaisesRegex(bias.BiasError, message):
                bias.input_drains(CASES / name)


class Report(unittest.TestCase):

    def test_report_names_broken_corner(self):
        results = {"tt": bias.figures_of(printed()),
                   "slow_hot": bias.figures_of(printed(cell_low_nin_mv=80.0))}
        text = bias.report(results, "build/spice/tok_bias.spice", 3.0)
        self.assertIn("tt: all limits met", text)
        self.assertIn("slow_hot: cell_nin_mv is 80.0 mV, under 100 mV", text)
        self.assertIn("Margin, cell nfet input", text)


if __name__ == "__main__":
    unittest.main()
