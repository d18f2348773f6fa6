# ===========================================================================
# test_amplifier.py  Sizing predictions against a simulated amplifier
# ===========================================================================

import math
import re
import shutil
import unittest
from pathlib import Path

import numpy as np

from tokmere import corners, ngspice, sizing

ROOT       = Path(__file__).resolve().parents[2]
AMPLIFIER  = ROOT / "design" / "feasibility" / "amplifier.spice"
PARAMETERS = ROOT / "design" / "slice_params.spice"
RUNS       = ROOT / "build" / "sizing_tests"
CORNER     = "slow_hot"
NOISE_HZ   = 10e6
BIAS_BRANCH = 2e-6

# A factor of 2 in any figure must fail, so each ratio is held within 1.5
RATIO      = 1.5

# Extracted wiring of the amplifier's nodes as the sizing counts it, each on
# its two nets in the deck
WIRES = {
    "vg":     ("vg", "0"),
    "out":    ("out", "0"),
    "gn":     ("gn", "0"),
    "gp":     ("gp", "0"),
    "vg_gn":  ("vg", "gn"),
    "vg_gp":  ("vg", "gp"),
    "out_gn": ("out", "gn"),
    "out_gp": ("out", "gp"),
}

VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


def run(name, lines):
    """Printed figures of one single-threaded ngspice run, with its folder."""
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    output = ngspice.run(folder, "\n".join(lines) + "\n", ["set numdgt=8"])
    return {name.lower(): float(value) for name, value in VALUE.findall(output)}, folder


class Amplifier(unittest.TestCase):
    """The memory-cell amplifier in its read, with the loads that the script assumes."""

    @classmethod
    def setUpClass(cls):
        text = PARAMETERS.read_text()
        values = dict(re.findall(r"^\.param\s+(\w+)\s+=\s+(\S+)", text, re.M))
        kit = sizing.Kit.load()
        design = sizing.build(kit, float(values["vsw"]), int(values["cbf_m"]), int(values["ch_m"]))
        cell = design.cell
        cls.time, cls.read = sizing.read_figures(kit, design, CORNER, cell.nin, cell.pin, cell.cls,
                                                 cell.current)
        cls.kit, cls.design = kit, design

        # Loads that the sizing counts on VG and OUT beside the amplifier's
        # devices: the outside loads, the bottom plate of CBF, the read
        # switch's driven side, and the extracted wiring scaled to the units
        cls.extra_vg = sizing.vg_parasitic(kit, design, CORNER)
        cls.extra_out = sizing.out_parasitic(kit, design, CORNER, ("boot_reset", "boot_read")) \
            + design.cbf * sizing.MIM_BOTTOM + sizing.boot_driven(kit)
        cls.wire = {key: float(kit.amplifier_wire("cell", key, cell.nin, cell.pin, cell.cls))
                    for key in WIRES}

        # Both sides of CH in the read
        cls.plate = sizing.ch_plate(kit, design, CORNER)
        cls.hold_input = sizing.hold_input(kit, design, CORNER)
        cls.read_ron = kit.switches.boot_ron(CORNER, sizing.boot_vgs(kit, design, CORNER),
                                             sizing.mid_levels(kit, CORNER)) / design.units["boot_read"]
        cls.hold_vg_ron = kit.switches.nfet_ron(CORNER, design.vsw) / design.units["hold_vg"]

    def deck(self, analyses):
        design, cell = self.design, self.design.cell
        corner = self.kit.corners[CORNER]
        vdd = corner["vdd"]
        per_n = cell.current / cell.nin
        return [
            "* memory-cell amplifier in its read",
            corners.header(corner),
            f".include {PARAMETERS}",
            f".include {AMPLIFIER}",
            f"vdd vdd 0 {vdd}",
            "vref_refresh refresh 0 0",
            "vref_refreshb refreshb 0 {vdd}",

            # Bias replicas of the feasibility study at the amplifier's current per unit
            f"ibn vdd vbn {per_n:.6g}",
            f"ibnc vdd vbnc {BIAS_BRANCH:.6g}",
            f"ibpc vbpc 0 {BIAS_BRANCH:.6g}",
            "xbias vbn vbnc vbpc vdd 0 tok_amplifier_bias",
            "+ nin_l={cell_nin_l} ncas_l={cell_ncas_l} pcas_l={cell_pcas_l}",

            # Amplifier with its feedback capacitor and the script's parasitics
            "xamp vg out gn gp vbn vbnc vbpc refresh refreshb vdd 0 tok_amplifier",
            "+ nin_m={cell_nin_m} nin_l={cell_nin_l} ncas_m={cell_ncas_m} ncas_l={cell_ncas_l}",
            "+ pcas_m={cell_pcas_m} pcas_l={cell_pcas_l} pin_m={cell_pin_m} pin_l={cell_pin_l}",
            "+ cls_m={cell_cls_m} refresh_m={refresh_m}",
            "xcbf out vg sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={cbf_m}",
            f"cvg vg 0 {self.extra_vg:.6g}",
            f"cout out 0 {self.extra_out:.6g}",
            *[f"cwire_{key} {' '.join(nodes)} {self.wire[key]:.6g}" for key, nodes in WIRES.items()],

            # Refresh levels through resistors far above any impedance in the band
            "rgn gn vbn 1g",
            "rgp gp out 1g",
            "rvg vg vswn 1g",
            "vvsw vswn 0 {vsw}",
            *analyses,
            ".end",
        ]

    def test_gain_bandwidth(self):
        # Open loop, the virtual ground driven and the output loaded by the
        # read's load less the amplifier's own output capacitance
        load = float(self.read["load"] - self.read["output"]) - self.extra_out
        analyses = [
            f"cload out 0 {load:.6g}",
            "vdrive vg_drive 0 dc {vsw} ac 1",
            "rdrive vg_drive vg 1m",
            ".control",
            "ac dec 40 1e6 1e10",
            "let gain = abs(v(out))",
            "meas ac unity_hz when gain=1",
            ".endc",
        ]
        deck = [line for line in self.deck(analyses) if not line.startswith(("xcbf", "rvg"))]
        figures, _ = run("amplifier_gain_bandwidth", deck)
        predicted = float(self.read["gm"] / self.read["load"]) / 2 / math.pi
        ratio = figures["unity_hz"] / predicted
        self.assertLess(max(ratio, 1 / ratio), RATIO, (figures["unity_hz"], predicted))

    def test_input_noise(self):
        # Below the corner the output noise is the input noise over beta
        analyses = [
            "xch out 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={ch_m}",
            "iin 0 vg dc 0 ac 1",
            ".control",
            f"noise v(out) iin lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
            "setplot noise1",
            "let output_noise = onoise_spectrum",
            "print output_noise",
            ".endc",
        ]
        figures, _ = run("amplifier_noise", self.deck(analyses))
        measured = figures["output_noise"] * float(self.read["feedback"])
        predicted = math.sqrt(float(self.read["noise"]))
        ratio = measured / predicted
        self.assertLess(max(ratio, 1 / ratio), RATIO, (measured, predicted))

    def test_read_settling(self):
        # CH holds a level 0.4 V below the output and is connected through the
        # read switch at 2 ns; the switch's own turn-on is left out. Its driven
        # plate carries the plate load, and its other plate the hold stage's
        # input behind the hold virtual-ground switch.
        self.assertAlmostEqual(self.read_ron + self.hold_vg_ron, float(self.read["switch"]))
        analyses = [
            "xch chtop vgh sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={ch_m}",
            f"cplate chtop 0 {self.plate:.6g}",
            f"chold vgh 0 {self.hold_input:.6g}",
            f"rhold vgh vswn {self.hold_vg_ron:.6g}",
            f".model read_switch sw vt=0.9 vh=0.05 ron={self.read_ron:.6g} roff=1e13",
            ".model preset_switch sw vt=0.9 vh=0.05 ron=1 roff=1e13",
            "vclose close 0 pulse(0 1.8 2n 10p 10p 1 2)",
            "vopen open 0 pulse(1.8 0 1.9n 10p 10p 1 2)",
            "sread out chtop close 0 read_switch",
            "spreset chtop low open 0 preset_switch",
            f"blow low 0 v=v(out)-{sizing.SWING}",
            ".control",
            "tran 5p 42n 0 5p",
            "wrdata read.txt v(out)",
            ".endc",
        ]
        _, folder = run("amplifier_read", self.deck(analyses))

        data = np.loadtxt(folder / "read.txt")
        time, output = data[:, 0], data[:, 1]
        final = output[-1]
        outside = np.nonzero(np.abs(output - final) > sizing.SETTLE * sizing.SWING)[0]
        self.assertGreater(len(outside), 0, "the output never left the settling band")
        measured = time[outside[-1]] - 2e-9
        predicted = float(self.time) - sizing.BOOT_TURN_ON
        ratio = measured / predicted
        self.assertLess(max(ratio, 1 / ratio), RATIO, (measured, predicted))


if __name__ == "__main__":
    unittest.main()
