"""Tests of the wiring capacitance sum."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "wiring_caps.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import wiring_caps  # noqa: E402

NETLIST = """* test core, extracted
.subckt core g1a v1p vss
X0 g1a v1p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
Cw0 g1a vss 10e-15
Cw1 g1a v1p 2.5e-15
Cw2 v1p vss 40e-15
Cw3 vss vss 1e-15
.ends core
"""


def run_script(text, *nets):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "core.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return subprocess.run([sys.executable, SCRIPT, path, *nets], capture_output=True, text=True)


class KnownAnswer(unittest.TestCase):
    def test_coupling_counts_on_both_nets(self):
        print("test: 10 fF to ground and 2.5 fF of coupling give 12.5 fF, the MIM unit is no wiring", file=sys.stderr)
        totals = wiring_caps.wiring(NETLIST.splitlines())
        self.assertAlmostEqual(totals["g1a"], 12.5)
        self.assertAlmostEqual(totals["v1p"], 42.5)

    def test_capacitor_on_one_net_counts_once(self):
        print("test: a capacitor from vss to vss counts once", file=sys.stderr)
        self.assertAlmostEqual(wiring_caps.wiring(NETLIST.splitlines())["vss"], 51.0)

    def test_script_prints_each_net(self):
        print("test: the script prints one figure a net, in the order asked", file=sys.stderr)
        result = run_script(NETLIST, "v1p", "g1a")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.split("\n")[:2], ["wiring_ff_v1p = 42.5", "wiring_ff_g1a = 12.5"])


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        print("test: a missing netlist fails", file=sys.stderr)
        result = subprocess.run([sys.executable, SCRIPT, "/nonexistent/core.spice"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_missing_net_fails(self):
        print("test: a net with no capacitor fails", file=sys.stderr)
        result = run_script(NETLIST, "g1a", "g2a")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("g2a", result.stderr)

    def test_garbled_value_fails(self):
        print("test: a garbled capacitor value fails", file=sys.stderr)
        self.assertNotEqual(run_script(NETLIST.replace("40e-15", "4O"), "g1a").returncode, 0)

    def test_no_capacitor_fails(self):
        print("test: a netlist without capacitors fails", file=sys.stderr)
        text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("C"))
        self.assertNotEqual(run_script(text, "g1a").returncode, 0)


if __name__ == "__main__":
    unittest.main()
