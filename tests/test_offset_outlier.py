"""Tests of the per-block mismatch switch of the offset outlier bench."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "offset_outlier.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import offset_outlier  # noqa: E402

KIT = """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ swx_vth = {sw_vth0+sw_mm_vth0*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends
"""

CORE = """.subckt sc_biquad inp inn outp outn vdd vss
X1 xota1_foldpp g1a xota1_xcore_tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.18
X2 xota1_xbpp_fold1 xota1_foldpp xota1_xbpp_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15
X3 vdd xota1_pbias xota1_foldpp vdd sky130_fd_pr__pfet_01v8 w=280 l=0.5
X4 vss cmfb1 xota1_foldnp vss sky130_fd_pr__nfet_01v8 w=36 l=0.5
X5 v1p xota1_gatepp xota1_foldpp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35
X6 outp xota2_gatepp xota2_foldpp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35
X7 v1p cmfb1 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X8 c4rn c4ln sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X9 xcmfb1_refreshp1 p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X10 v1p cmfb1 rst vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
.ends sc_biquad
"""


class Classes(unittest.TestCase):
    def test_core_devices_fall_in_their_blocks(self):
        print("test: devices of the flat core sorted by the nets they touch", file=sys.stderr)
        lines = [line for line in CORE.split("\n") if line.startswith("X")]
        found = [offset_outlier.core_block(line) for line in lines]
        self.assertEqual(found, ["ota1_pair", "ota1_boosters", "ota1_sources", "ota1_sinks", "ota1_cascodes",
                                 "ota2_cascodes", "cmfb", "passives", "cmfb", "switches"])

    def test_only_the_chosen_block_is_switched_off(self):
        print("test: OTA 1 switched off, OTA 2 and the capacitors left", file=sys.stderr)
        netlist, counts = offset_outlier.quiet_core(CORE, {"ota1"})
        quiet = [line.split()[0] for line in netlist.split("\n") if line.endswith("device_mm=0")]
        self.assertEqual(quiet, ["X1", "X2", "X3", "X4", "X5"])
        self.assertEqual(counts["passives"], 1)

    def test_one_part_of_the_ota(self):
        print("test: the pair of OTA 1 alone", file=sys.stderr)
        netlist, _ = offset_outlier.quiet_core(CORE, {"ota1_pair"})
        quiet = [line.split()[0] for line in netlist.split("\n") if line.endswith("device_mm=0")]
        self.assertEqual(quiet, ["X1"])

    def test_kit_gets_its_switch(self):
        print("test: the kit's mismatch term scaled by device_mm", file=sys.stderr)
        text = offset_outlier.quiet_kit(KIT)
        self.assertIn("mult=1 device_mm=1", text)
        self.assertIn("mismatch_factor*device_mm*MC_MM_SWITCH", text)

    def test_instances_and_their_subcircuits(self):
        print("test: op-amp B switched off by its instance", file=sys.stderr)
        deck = [".subckt towthomas_biquad a b", "XA a b n1 opamp_two_stage", "XB n1 b n2 opamp_two_stage",
                "XR1 a b vss sky130_fd_pr__res_high_po W=1 L=2", ".ends towthomas_biquad"]
        lines, subcircuits = offset_outlier.quiet_instances(deck, {"opamp_b"})
        self.assertEqual(lines[1], "XA a b n1 opamp_two_stage")
        self.assertEqual(lines[2], "XB n1 b n2 opamp_two_stage mismatch_factor=0")
        self.assertEqual(subcircuits, {"opamp_two_stage"})
        netlist = offset_outlier.declare(".subckt opamp_two_stage inp inn outp outn\n.ends\n", subcircuits)
        self.assertIn(".subckt opamp_two_stage inp inn outp outn mismatch_factor=1", netlist)

    def test_segment_devices_fall_in_their_blocks(self):
        print("test: segment resistors with the passives, segment switches with the switches", file=sys.stderr)
        deck = [".subckt input_segment in vg short sel selb vss",
                "XR in end vss sky130_fd_pr__res_high_po W=1.41 L=50",
                "XMA end sel vg vg sky130_fd_pr__nfet_01v8_lvt W=96 L=0.15",
                "XMB end selb short short sky130_fd_pr__nfet_01v8_lvt W=96 L=0.15",
                ".ends input_segment",
                ".subckt input_segments inp inn outp outn gain1 gain0 vcm vdd vss",
                "XKEEP vcm sel4 short short sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15",
                "XP0 inp outp short vdd vss vss input_segment",
                ".ends input_segments",
                ".subckt front_end inp inn", "XPOLE inp inn polep polen vdd vss passive_pole", ".ends front_end"]
        for block, quiet in (("passives", ["XR"]), ("switches", ["XMA", "XMB", "XKEEP"])):
            lines, _ = offset_outlier.quiet_instances(deck, {block})
            self.assertEqual([line.split()[0] for line in lines if line.endswith("device_mm=0")], quiet)
        lines, _ = offset_outlier.quiet_instances(deck, set())
        self.assertFalse(any(line.endswith("device_mm=0") for line in lines))

    def test_segments_missing_fails(self):
        print("test: switches chosen in a deck without the segmented input resistor", file=sys.stderr)
        deck = [".subckt towthomas_biquad a b", "XR1 a b vss sky130_fd_pr__res_high_po W=1 L=2", ".ends towthomas_biquad"]
        with self.assertRaises(offset_outlier.OutlierError):
            offset_outlier.quiet_instances(deck, {"switches"})

    def test_missing_instance_fails(self):
        print("test: a block whose instance is not in the deck", file=sys.stderr)
        with self.assertRaises(offset_outlier.OutlierError):
            offset_outlier.quiet_instances([".subckt front_end a", ".ends"], {"canceller"})

    def test_core_missing_fails(self):
        print("test: a netlist without the flat core", file=sys.stderr)
        with self.assertRaises(offset_outlier.OutlierError):
            offset_outlier.quiet_core(".subckt other a b\n.ends\n", {"ota1"})


class Command(unittest.TestCase):
    def run_script(self, header, block="none"):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "header.spice")
            with open(path, "w") as handle:
                handle.write(header)
            environment = dict(os.environ, SIGNOFF_HEADER=path, SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"),
                               SIGNOFF_DIR=folder, SIGNOFF_VDD="1.62", SIGNOFF_BLOCK=block)
            return subprocess.run([sys.executable, SCRIPT, "--sample", "26"], capture_output=True, text=True, env=environment)

    def test_unknown_block_fails(self):
        print("test: an unknown block name", file=sys.stderr)
        done = self.run_script(".param MC_MM_SWITCH=0\n.option seed=1\n", block="opamp_c")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("is not one of", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_header_without_mismatch_switch_fails(self):
        print("test: a header with nothing to turn into the sample's", file=sys.stderr)
        done = self.run_script(".option seed=1\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("MC_MM_SWITCH", done.stderr)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
