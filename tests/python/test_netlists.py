# ===========================================================================
# test_netlists.py  Schematic netlists against the cell contract
# ===========================================================================

import unittest
from pathlib import Path

from tokmere import netlists

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "netlists"
BUILT = ROOT / "build" / "spice"


class Built(unittest.TestCase):
    """The netlists that make netlist writes from the xschem schematics."""

    def test_every_cell_holds_its_sizes(self):
        params = netlists.read_params()
        for cell in netlists.CELLS:
            with self.subTest(cell=cell):
                self.assertEqual(netlists.check(cell, BUILT / f"{cell}.spice", params), [])

    def test_every_cell_is_checked(self):
        self.assertEqual(sorted(netlists.CELLS), sorted([
            "tok_gm", "tok_amp_cell", "tok_amp_hold",
            "tok_boot_read", "tok_boot_output", "tok_boot_reset"]))


class Units(unittest.TestCase):

    def setUp(self):
        self.params = netlists.read_params(CASES / "slice_params.spice")

    def check(self, cell, case):
        return netlists.check(cell, CASES / case, self.params)

    def test_hand_netlists_hold(self):
        self.assertEqual(self.check("tok_amp_cell", "tok_amp_cell.spice"), [])
        self.assertEqual(self.check("tok_gm", "tok_gm.spice"), [])

    def test_one_unit_more_fails(self):
        self.assertEqual(self.check("tok_amp_cell", "tok_amp_cell_nin_plus_one.spice"),
                         ["tok_amp_cell: XMNIN has m=13, expected 12 (cell_nin_m)"])

    def test_one_unit_less_fails(self):
        self.assertEqual(self.check("tok_amp_cell", "tok_amp_cell_nin_minus_one.spice"),
                         ["tok_amp_cell: XMNIN has m=11, expected 12 (cell_nin_m)"])

    def test_a_parameter_one_unit_more_fails(self):
        params = dict(self.params)
        params["cell_nin_m"] = "13"
        self.assertEqual(netlists.check("tok_amp_cell", CASES / "tok_amp_cell.spice", params),
                         ["tok_amp_cell: XMNIN has m=12, expected 13 (cell_nin_m)"])

    def test_one_series_unit_less_fails(self):
        self.assertIn("tok_gm: stack on GN has 8 units, expected 9 (gm_nstack_m)",
                      self.check("tok_gm", "tok_gm_nfet_8.spice"))

    def test_one_series_unit_more_fails(self):
        self.assertIn("tok_gm: stack on GN has 10 units, expected 9 (gm_nstack_m)",
                      self.check("tok_gm", "tok_gm_nfet_10.spice"))

    def test_ports_out_of_order_fail(self):
        self.assertIn("tok_amp_cell: ports VG OUT VBN VBNC VBPC REFRESHB REFRESH VDD VSS, "
                      "expected VG OUT VBN VBNC VBPC REFRESH REFRESHB VDD VSS",
                      self.check("tok_amp_cell", "tok_amp_cell_ports_swapped.spice"))

    def test_discharge_one_unit_less_fails(self):
        params = netlists.read_params()
        params["boot_discharge_m"] = str(int(params["boot_discharge_m"]) - 1)
        self.assertEqual(netlists.check("tok_boot_output", BUILT / "tok_boot_output.spice", params),
                         [f"tok_boot_output: XDRIVE.{name} has m=3, expected 2 (boot_discharge_m)"
                          for name in ("XMB2", "XMN8C", "XMN8")])

    def test_discharge_one_unit_more_fails(self):
        params = netlists.read_params()
        params["boot_discharge_m"] = str(int(params["boot_discharge_m"]) + 1)
        self.assertIn("tok_boot_read: XDRIVE.XMB2 has m=3, expected 4 (boot_discharge_m)",
                      netlists.check("tok_boot_read", BUILT / "tok_boot_read.spice", params))

    def test_hold_switch_discharge_follows_the_parameter(self):
        params = netlists.read_params()
        params["boot_discharge_m"] = "1"
        self.assertIn("tok_amp_hold: XSWITCH.XDRIVE.XMN8 has m=3, expected 1 (boot_discharge_m)",
                      netlists.check("tok_amp_hold", BUILT / "tok_amp_hold.spice", params))

    def test_switch_body_on_the_substrate_fails(self):
        self.assertEqual(self.check("tok_boot_output", "tok_boot_output_body_vss.spice"),
                         ["tok_boot_output: XMSW is on IN G OUT VSS, expected IN G OUT CB"])


class Inputs(unittest.TestCase):
    """Inputs that the check cannot read fail instead of passing."""

    def test_missing_netlist_fails(self):
        with self.assertRaisesRegex(netlists.NetlistError, "is missing"):
            netlists.check("tok_amp_cell", CASES / "tok_amp_cell_absent.spice")

    def test_truncated_netlist_fails(self):
        with self.assertRaisesRegex(netlists.NetlistError, "unparsed line"):
            netlists.check("tok_amp_cell", CASES / "tok_amp_cell_truncated.spice")

    def test_ideal_element_fails(self):
        with self.assertRaisesRegex(netlists.NetlistError, "unexpected line 'CLP"):
            netlists.check("tok_amp_cell", CASES / "tok_amp_cell_ideal_cap.spice")

    def test_model_include_fails(self):
        with self.assertRaisesRegex(netlists.NetlistError, r"unexpected line '\.lib"):
            netlists.check("tok_amp_cell", CASES / "tok_amp_cell_models.spice")

    def test_netlist_of_another_cell_fails(self):
        with self.assertRaisesRegex(netlists.NetlistError, "holds no .subckt tok_amp_hold"):
            netlists.check("tok_amp_hold", CASES / "tok_amp_cell.spice")

    def test_missing_parameter_file_fails(self):
        with self.assertRaisesRegex(netlists.NetlistError, "is missing"):
            netlists.read_params(CASES / "slice_params_absent.spice")

    def test_garbled_parameter_file_fails(self):
        with self.assertRaisesRegex(netlists.NetlistError, "unparsed line '.param cell_nin_m'"):
            netlists.read_params(CASES / "slice_params_garbled.spice")

    def test_missing_discharge_parameter_fails(self):
        params = netlists.read_params()
        del params["boot_discharge_m"]
        with self.assertRaisesRegex(netlists.NetlistError, "slice_params holds no boot_discharge_m"):
            netlists.check("tok_boot_reset", BUILT / "tok_boot_reset.spice", params)

    def test_missing_parameter_fails(self):
        params = netlists.read_params()
        del params["cell_nin_m"]
        with self.assertRaisesRegex(netlists.NetlistError, "slice_params holds no cell_nin_m"):
            netlists.check("tok_amp_cell", CASES / "tok_amp_cell.spice", params)

    def test_unequal_read_and_flip_widths_fail(self):
        params = netlists.read_params()
        params["boot_flip_m"] = str(int(params["boot_read_m"]) + 1)
        with self.assertRaisesRegex(netlists.NetlistError, "one device cannot give"):
            netlists.check("tok_boot_read", BUILT / "tok_boot_read.spice", params)


if __name__ == "__main__":
    unittest.main()
