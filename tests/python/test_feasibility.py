# ===========================================================================
# test_feasibility.py  Figures and checks of the read feasibility runner
# ===========================================================================

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tokmere import feasibility as feas

CASES = Path(__file__).resolve().parents[1] / "cases" / "feasibility"
LOG   = math.log(1000)


def first_order(tau_ns, step=0.4, edge_ns=10.0, end_ns=60.0, point_ns=0.01):
    """A first-order step from the edge, sampled to the end of its window."""
    time_s = 1e-9 * np.arange(0.0, end_ns + point_ns / 2, point_ns)
    wave = np.where(time_s < 1e-9 * edge_ns, 0.0,
                    step * (1 - np.exp(-(time_s - 1e-9 * edge_ns) / (1e-9 * tau_ns))))
    return time_s, wave


def pulse(width_ns, peak=2.05, base=1.8, rise_ns=0.05, start_ns=5.0, end_ns=10.0, point_ns=0.001):
    """A trapezoid that spends width_ns above 1.95 V, rising from base to peak."""
    time_s = 1e-9 * np.arange(0.0, end_ns, point_ns)
    slope = (peak - base) / rise_ns
    cross = (feas.STRESS_V + feas.RESOLUTION_V - base) / slope
    up = start_ns + cross
    down = up + width_ns
    t = 1e9 * time_s
    wave = np.clip(base + slope * np.minimum(t - start_ns, (down + cross) - t), base, peak)
    return time_s, wave


def figures(read_ns=5.0, out_ns=15.0, stress=None):
    return {"read_settle_rise_ns": read_ns, "read_settle_fall_ns": read_ns,
            "out_settle_rise_ns": out_ns, "out_settle_fall_ns": out_ns, "stress": stress or {}}


class Settling(unittest.TestCase):

    def test_first_order_takes_tau_times_ln_1000(self):
        time_s, wave = first_order(1.0)
        self.assertAlmostEqual(feas.settling_ns(time_s, wave, 10e-9, 60e-9), LOG, delta=0.005)

    def test_past_the_read_limit_fails(self):
        time_s, wave = first_order(8.05 / LOG, end_ns=80.0)
        settle = feas.settling_ns(time_s, wave, 10e-9, 80e-9)
        self.assertAlmostEqual(settle, 8.05, delta=0.005)
        self.assertIn("read_settle_rise_ns is over 8 ns", feas.verdicts(figures(read_ns=settle)))

    def test_inside_the_read_limit_passes(self):
        time_s, wave = first_order(7.95 / LOG, end_ns=80.0)
        settle = feas.settling_ns(time_s, wave, 10e-9, 80e-9)
        self.assertAlmostEqual(settle, 7.95, delta=0.005)
        self.assertEqual(feas.verdicts(figures(read_ns=settle)), [])

    def test_past_the_slot_limit_fails(self):
        self.assertIn("out_settle_fall_ns is over 25 ns", feas.verdicts(figures(out_ns=25.05)))

    def test_a_step_inside_the_band_settles_at_once(self):
        time_s, wave = first_order(1.0, step=0.3e-3)
        self.assertEqual(feas.settling_ns(time_s, wave, 10e-9, 60e-9), 0.0)

    def test_a_window_outside_the_waveform_fails(self):
        time_s, wave = first_order(1.0)
        with self.assertRaises(feas.FeasibilityError):
            feas.settling_ns(time_s, wave, 10e-9, 70e-9)


class Stress(unittest.TestCase):

    def test_just_over_the_allowance(self):
        time_s, wave = pulse(0.21)
        self.assertAlmostEqual(feas.longest_above(time_s, wave, 1.951), 0.21, delta=0.002)

    def test_just_under_the_allowance(self):
        time_s, wave = pulse(0.19)
        self.assertAlmostEqual(feas.longest_above(time_s, wave, 1.951), 0.19, delta=0.002)

    def test_longest_of_two_intervals(self):
        time_s, first = pulse(0.19, start_ns=2.0)
        _, second = pulse(0.21, start_ns=6.0)
        both = np.maximum(first, second)
        self.assertAlmostEqual(feas.longest_above(time_s, both, 1.951), 0.21, delta=0.002)

    def test_verdict_at_the_allowance(self):
        over = {"XMA": {"above_ns": 0.21}}
        under = {"XMA": {"above_ns": 0.19}}
        self.assertEqual(len(feas.verdicts(figures(stress=over))), 1)
        self.assertEqual(feas.verdicts(figures(stress=under)), [])

    def stress_of(self, first_ns, second_ns):
        """Stress of the two-instance case, XMA's drain-gate pair over the limit."""
        ports, devices = feas.switch_devices(CASES / "two_device_switch.spice")
        instances = feas.switch_instances(CASES / "two_instances.sp")
        time_s, first = pulse(first_ns)
        _, second = pulse(second_ns)
        zero = np.zeros_like(time_s)
        table = {"time": time_s, "v(vdd)": zero + 1.95,
                 "v(a)": first, "v(b)": zero + 1.0, "v(on1)": zero, "v(onb1)": zero,
                 "v(xfirst.g)": zero, "v(c)": second, "v(d)": zero + 1.0, "v(on2)": zero,
                 "v(onb2)": zero, "v(xsecond.g)": zero}
        return feas.worst_by_device(feas.stress(table, ports, devices, instances))

    def test_worst_instance_first(self):
        worst = self.stress_of(0.3, 0.1)["XMA"]
        self.assertEqual(worst["instance"], "xfirst")
        self.assertAlmostEqual(worst["above_ns"], 0.3, delta=0.002)
        self.assertEqual(worst["above_pair"], "dg")

    def test_worst_instance_second(self):
        worst = self.stress_of(0.1, 0.3)["XMA"]
        self.assertEqual(worst["instance"], "xsecond")
        self.assertAlmostEqual(worst["above_ns"], 0.3, delta=0.002)

    def test_devices_are_judged_apart(self):
        worst = self.stress_of(0.3, 0.1)
        self.assertEqual(set(worst), {"XMA", "XMB"})
        self.assertEqual(worst["XMB"]["above_ns"], 0.0)

    def test_a_missing_node_fails(self):
        ports, devices = feas.switch_devices(CASES / "two_device_switch.spice")
        instances = feas.switch_instances(CASES / "two_instances.sp")
        time_s, wave = pulse(0.3)
        with self.assertRaises(feas.FeasibilityError):
            feas.stress({"time": time_s, "v(a)": wave}, ports, devices, instances)

    def test_the_deck_covers_every_switch_node(self):
        ports, devices = feas.switch_devices()
        instances = feas.switch_instances()
        self.assertEqual(set(instances), {"xread", "xcellrst", "xholdrst", "xflip", "xout"})
        written = next(line for line in feas.DECK.read_text().splitlines()
                       if line.startswith("wrdata stress.txt")).lower().split()[2:]
        internal = {node for terminals in devices.values() for node in terminals} - set(ports)
        for instance, nodes in instances.items():
            for node in nodes:
                if node != "0":
                    self.assertIn(f"v({node})", written)
            for node in internal:
                self.assertIn(f"v({instance}.{node})", written)


class Inputs(unittest.TestCase):

    def test_a_missing_wrdata_file_fails(self):
        with self.assertRaisesRegex(feas.FeasibilityError, "is missing"):
            feas.read_wrdata(CASES / "absent.txt", ["ch"])

    def test_a_short_row_fails(self):
        with self.assertRaisesRegex(feas.FeasibilityError, "line 3 has 2 fields"):
            feas.read_wrdata(CASES / "settle_short_row.txt", ["ch"])

    def test_a_garbled_number_fails(self):
        with self.assertRaisesRegex(feas.FeasibilityError, "line 3 is not numeric"):
            feas.read_wrdata(CASES / "settle_not_numeric.txt", ["ch"])

    def test_a_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "settle.txt"
            path.write_text("time ch\n0 1\n1e-9 2\n")
            with self.assertRaisesRegex(feas.FeasibilityError, "lacks v\\(load\\)"):
                feas.read_wrdata(path, ["ch", "v(load)"])

    def test_a_missing_printed_figure_fails(self):
        text = (CASES / "printed_missing.out").read_text()
        with self.assertRaisesRegex(feas.FeasibilityError, "ch_minus_v"):
            feas.parse_printed(text, feas.LEVELS)

    def test_a_garbled_printed_figure_fails(self):
        text = (CASES / "printed_garbled.out").read_text()
        with self.assertRaisesRegex(feas.FeasibilityError, "not a number"):
            feas.parse_printed(text, ["cell_plus_v"])

    def test_printed_figures_are_read(self):
        text = (CASES / "printed_missing.out").read_text()
        found = feas.parse_printed(text, ["cell_plus_v", "out_minus_v"])
        self.assertEqual(found["cell_plus_v"], 1.1031)
        self.assertEqual(found["out_minus_v"], 0.7222)


if __name__ == "__main__":
    unittest.main()
