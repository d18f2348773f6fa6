# ===========================================================================
# test_stress.py  Cases of the device stress script
# ===========================================================================

import contextlib
import io
import shutil
import unittest
from pathlib import Path

from tokmere import ngspice
from tokmere import stress

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "stress"
RUNS  = ROOT / "build" / "stress_tests"

# The drain of the edge case's nfet rises from 1.942 to 1.96 V in 50 ps at
# 1 ns and falls back in 50 ps, so each crossing of 1.951 V falls midway
# along its edge and the time above 1.951 V is the width. The subcircuit's
# source puts v(xcell.mid) in the raw file, the gate net of the device.
EDGE = """* stress edge case
.param width = {width}
.subckt cell d
vmid mid 0 0.5
.ends
xcell d cell
vd d 0 pwl(0 1.942 1n 1.942 1.05n 1.96 {{1n + width}} 1.96 {{1.05n + width}} 1.942)
.control
tran 10p 3n
write edge.raw
.endc
.end
"""

# A drain held at one level for the whole run, as a switch holds a pair at vdd
HELD = """* stress held case
.subckt cell d
vmid mid 0 0.5
.ends
xcell d cell
vd d 0 {level}
.control
tran 10p 3n
write held.raw
.endc
.end
"""


def simulated(name, deck):
    """Raw file that ngspice writes from a deck, in a run folder of its own."""
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    ngspice.run(folder, deck)
    raws = list(folder.glob("*.raw"))
    if len(raws) != 1:
        raise AssertionError(f"{name}: ngspice wrote {len(raws)} raw files")
    return raws[0]


def judged(raw, *netlists):
    """Stress results and figures of a raw file against netlists of the cases."""
    found = stress.devices([CASES / netlist for netlist in netlists])
    results = stress.stress(stress.read_raw(raw), found)
    return results, stress.figures(results)


def printed(*arguments):
    """Exit code, standard output and standard error of the script's main."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = stress.main([str(argument) for argument in arguments])
    return code, out.getvalue(), err.getvalue()


class Allowance(unittest.TestCase):

    def edge(self, width_ns):
        raw = simulated(f"edge_{width_ns:g}", EDGE.format(width=f"{width_ns}n"))
        return judged(raw, "edge.spice")

    def test_just_over_the_allowance(self):
        results, figures = self.edge(0.21)
        self.assertAlmostEqual(figures["stress_time_ns"], 0.21, delta=1e-4)
        self.assertGreater(figures["stress_time_ns"], 0.2)
        self.assertAlmostEqual(figures["stress_peak_v"], 1.96, delta=1e-9)
        pair, _ = stress.worst_pair(results[0])
        self.assertEqual(results[0]["device"].name, "xcell.xm1")
        self.assertIn(pair, ("d-s", "d-b"))

    def test_just_under_the_allowance(self):
        _, figures = self.edge(0.19)
        self.assertAlmostEqual(figures["stress_time_ns"], 0.19, delta=1e-4)
        self.assertLess(figures["stress_time_ns"], 0.2)

    def test_a_pair_held_at_the_limit_counts_no_time(self):
        raw = simulated("held_1p950", HELD.format(level="1.950"))
        _, figures = judged(raw, "edge.spice")
        self.assertEqual(figures["stress_time_ns"], 0.0)
        self.assertEqual(figures["overstressed_1v8"], 0)

    def test_a_pair_held_past_the_resolution_counts_the_whole_run(self):
        raw = simulated("held_1p952", HELD.format(level="1.952"))
        _, figures = judged(raw, "edge.spice")
        self.assertAlmostEqual(figures["stress_time_ns"], 3.0, delta=1e-6)
        self.assertEqual(figures["overstressed_1v8"], 1)


class Worst(unittest.TestCase):

    def worst_of(self, raw, netlist):
        results, figures = judged(CASES / raw, netlist)
        first = stress.ranked(results)[0]
        return first["device"].name, figures["stress_time_ns"]

    def test_first_device_worst_in_both_orders(self):
        for netlist in ("two_devices_ab.spice", "two_devices_ba.spice"):
            name, time_ns = self.worst_of("a_worse_raw.txt", netlist)
            self.assertEqual(name, "xa")
            self.assertAlmostEqual(time_ns, 0.3, delta=1e-9)

    def test_second_device_worst_in_both_orders(self):
        for netlist in ("two_devices_ab.spice", "two_devices_ba.spice"):
            name, time_ns = self.worst_of("b_worse_raw.txt", netlist)
            self.assertEqual(name, "xb")
            self.assertAlmostEqual(time_ns, 0.3, delta=1e-9)

    def test_the_table_names_the_worst_device_first(self):
        code, out, _ = printed(CASES / "b_worse_raw.txt", CASES / "two_devices_ab.spice")
        self.assertEqual(code, 0)
        rows = [line.split() for line in out.splitlines() if line.startswith("  x")]
        self.assertEqual([row[0] for row in rows], ["xb", "xa"])
        self.assertIn("stress_time_ns = 0.3000", out)
        table = out.split("stress: worst", 1)[1]
        self.assertNotIn("=", table)


class Ratings(unittest.TestCase):

    def test_thick_oxide_device_at_3_v_passes(self):
        _, figures = judged(CASES / "thick_raw.txt", "thick_pass.spice")
        self.assertEqual(figures["overstressed_5v"], 0)
        self.assertEqual(figures["thick_time_ns"], 0.0)
        self.assertAlmostEqual(figures["thick_gate_peak_v"], 3.0)
        self.assertNotIn("stress_time_ns", figures)

    def test_thick_oxide_devices_past_their_ratings_fail(self):
        results, figures = judged(CASES / "thick_raw.txt", "thick.spice")
        self.assertEqual(figures["overstressed_5v"], 2)
        by_name = {result["device"].name: stress.worst_pair(result) for result in results}
        self.assertEqual(by_name["xt1"][1]["above_ns"], 0.0)
        self.assertIn(by_name["xt2"][0], ("d-g", "g-s", "g-b"))
        self.assertAlmostEqual(by_name["xt2"][1]["above_ns"], 1.0, delta=1e-9)
        self.assertEqual(by_name["xt3"][0], "d-s")
        self.assertAlmostEqual(by_name["xt3"][1]["peak_v"], 10.6)

    def test_a_1v8_device_at_3_v_fails(self):
        _, figures = judged(CASES / "thick_raw.txt", "thin_at_3v.spice")
        self.assertEqual(figures["overstressed_1v8"], 1)
        self.assertAlmostEqual(figures["stress_time_ns"], 1.0, delta=1e-9)


class HandCalculation(unittest.TestCase):

    def test_time_above_on_a_linear_ramp(self):
        # The gate ramps from 0 to 2.2 V in 5 ns and back in 5 ns, so it
        # spends 2 x 5 ns x (2.2 - 1.951) / 2.2 = 1.13182 ns above 1.951 V
        _, figures = judged(CASES / "triangle_raw.txt", "triangle.spice")
        self.assertAlmostEqual(figures["stress_time_ns"], 1.13182, delta=1e-5)
        self.assertAlmostEqual(figures["stress_peak_v"], 2.2)


class Inputs(unittest.TestCase):

    def test_a_missing_raw_file_fails(self):
        code, out, err = printed(CASES / "absent_raw.txt", CASES / "triangle.spice")
        self.assertEqual(code, 1)
        self.assertIn("is missing", err)
        self.assertNotIn("stress_time_ns", out)

    def test_a_garbled_ascii_raw_file_fails(self):
        code, out, err = printed(CASES / "garbled_raw.txt", CASES / "triangle.spice")
        self.assertEqual(code, 1)
        self.assertIn("not a number", err)
        self.assertNotIn("stress_time_ns", out)

    def test_a_truncated_binary_raw_file_fails(self):
        raw = simulated("edge_truncated", EDGE.format(width="0.21n"))
        data = raw.read_bytes()
        cut = raw.with_name("truncated.raw")
        cut.write_bytes(data[:-12])
        with self.assertRaisesRegex(stress.StressError, "bytes of data"):
            stress.read_raw(cut)

    def test_a_raw_file_without_a_header_fails(self):
        cut = RUNS / "headless.raw"
        RUNS.mkdir(parents=True, exist_ok=True)
        cut.write_bytes(b"\x00\x01\x02binary junk without a header line\n")
        with self.assertRaises(stress.StressError):
            stress.read_raw(cut)

    def test_a_netlist_with_no_device_fails(self):
        code, out, err = printed(CASES / "triangle_raw.txt", CASES / "no_device.spice")
        self.assertEqual(code, 1)
        self.assertIn("no rated MOS device", err)
        self.assertNotIn("stress_time_ns", out)

    def test_a_terminal_net_missing_from_the_raw_file_fails(self):
        code, out, err = printed(CASES / "triangle_raw.txt", CASES / "missing_net.spice")
        self.assertEqual(code, 1)
        self.assertIn("v(nowhere)", err)
        self.assertNotIn("stress_time_ns", out)

    def test_an_unrated_kit_transistor_fails(self):
        with self.assertRaisesRegex(stress.StressError, "no rating"):
            stress.devices([CASES / "unrated.spice"])

    def test_an_undefined_subcircuit_fails(self):
        with self.assertRaisesRegex(stress.StressError, "absent_cell"):
            stress.devices([CASES / "undefined.spice"])

    def test_a_garbled_netlist_fails(self):
        code, out, err = printed(CASES / "triangle_raw.txt", CASES / "garbled.spice")
        self.assertEqual(code, 1)
        self.assertIn("has no .ends", err)
        self.assertNotIn("stress_time_ns", out)

    def test_a_missing_netlist_fails(self):
        with self.assertRaisesRegex(stress.StressError, "is missing"):
            stress.devices([CASES / "absent.spice"])


if __name__ == "__main__":
    unittest.main()
