# ===========================================================================
# test_wiring.py  Wiring of the named nodes from extracted netlists
# ===========================================================================

import shutil
import tempfile
import unittest
from pathlib import Path

from tokmere import wiring
from tokmere.wiring import WiringError

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "wiring"


class Wiring(unittest.TestCase):

    def test_sums_by_hand(self):
        # VG: 10 fF to VSS. OUT: 4 fF to VSS and 5 fF to VDD. GN: 6 fF to VSS
        # and 0.9 fF to VBN on a continued line. GP: 8 fF to VDD. The
        # capacitors within the group VG, GN, GP, OUT count only as couplings.
        # GN and GP also carry 1.1 fF and 1.2 fF to their input drains, which
        # count in their wiring and as couplings of their own.
        found = wiring.wiring("tok_amp_cell", CASES / "good")
        hand = {"cell_vg": 10e-15, "cell_out": 9e-15, "cell_gn": 8e-15, "cell_gp": 9.2e-15,
                "cell_vg_gn": 2e-15, "cell_vg_gp": 3e-15, "cell_out_gn": 0.1e-15,
                "cell_out_gp": 0.2e-15, "cell_gn_nd": 1.1e-15, "cell_gp_pd": 1.2e-15}
        self.assertEqual(set(found), set(hand))
        for key, value in hand.items():
            self.assertAlmostEqual(found[key] / value, 1.0, places=9, msg=key)

    def test_drawn_units(self):
        self.assertEqual(wiring.drawn_units("tok_amp_cell", CASES / "good"),
                         {"cls": 2, "nin": 2, "pin": 1})

    def test_garbled_value(self):
        with self.assertRaisesRegex(WiringError, "no value in farad"):
            wiring.wiring("tok_amp_cell", CASES / "garbled")

    def test_extra_field(self):
        with self.assertRaisesRegex(WiringError, "unparsed capacitor"):
            wiring.wiring("tok_amp_cell", CASES / "extra_field")

    def test_missing_net(self):
        with self.assertRaisesRegex(WiringError, "has no net gp"):
            wiring.wiring("tok_amp_cell", CASES / "no_net")

    def test_missing_drain_net(self):
        folder = Path(tempfile.mkdtemp(prefix="wiring_"))
        try:
            text = (CASES / "good" / "tok_amp_cell.spice").read_text()
            (folder / "tok_amp_cell.spice").write_text(text.replace(" nd ", " nx ").replace(" nd\n", " nx\n"))
            with self.assertRaisesRegex(WiringError, "has no net nd"):
                wiring.wiring("tok_amp_cell", folder)
        finally:
            shutil.rmtree(folder)

    def test_missing_netlist(self):
        with self.assertRaisesRegex(WiringError, "is missing"):
            wiring.wiring("tok_amp_hold", CASES / "good")

    def test_every_cell_needed(self):
        with self.assertRaisesRegex(WiringError, "tok_amp_hold.spice is missing"):
            wiring.extracted(CASES / "good")

    def test_zero_capacitor(self):
        folder = Path(tempfile.mkdtemp(prefix="wiring_"))
        try:
            text = (CASES / "good" / "tok_amp_cell.spice").read_text()
            (folder / "tok_amp_cell.spice").write_text(text.replace("Cw0 VG VSS 1.0e-14", "Cw0 VG VSS 0"))
            with self.assertRaisesRegex(WiringError, "not positive"):
                wiring.wiring("tok_amp_cell", folder)
        finally:
            shutil.rmtree(folder)

    def test_no_subcircuit(self):
        folder = Path(tempfile.mkdtemp(prefix="wiring_"))
        try:
            (folder / "tok_amp_cell.spice").write_text("* empty\nCw0 VG VSS 1e-15\n")
            with self.assertRaisesRegex(WiringError, "holds no subcircuit"):
                wiring.wiring("tok_amp_cell", folder)
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
