# ===========================================================================
# test_ngspice.py  Cases of the ngspice batch run
# ===========================================================================

import os
import shutil
import unittest
from pathlib import Path

from tokmere import ngspice

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "ngspice_tests"

# A divider of two resistors, 1 V over 1 kohm and 3 kohm
DIVIDER = """* divider
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
op
print v(out)
.endc
.end
"""


class Run(unittest.TestCase):

    def setUp(self):
        shutil.rmtree(RUNS, ignore_errors=True)

    def test_divider(self):
        text = ngspice.run(RUNS / "divider", DIVIDER)
        self.assertIn("v(out) = 7.500000e-01", text)
        self.assertTrue((RUNS / "divider" / "ngspice.out").is_file())

    def test_unknown_model_fails(self):
        deck = DIVIDER.replace("r2 out 0 3k", "x2 out 0 no_such_cell")
        with self.assertRaises(ngspice.NgspiceError):
            ngspice.run(RUNS / "unknown", deck)

    def test_missing_include_fails(self):
        deck = DIVIDER.replace("v1 in 0 1", ".include no_such_file.spice\nv1 in 0 1")
        with self.assertRaises(ngspice.NgspiceError):
            ngspice.run(RUNS / "include", deck)

    def test_missing_ngspice_fails(self):
        saved = os.environ["PATH"]
        os.environ["PATH"] = str(RUNS)
        try:
            with self.assertRaises(ngspice.NgspiceError):
                ngspice.run(RUNS / "missing", DIVIDER)
        finally:
            os.environ["PATH"] = saved

    def test_first_error_line(self):
        self.assertEqual(ngspice.first_error("ok\nError: no such vector x\nmore"),
                         "Error: no such vector x")
        self.assertIsNone(ngspice.first_error("Doing analysis at TEMP = 27\n"))


if __name__ == "__main__":
    unittest.main()
