"""Tests of the booster probe points in the extracted OTA."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "probe_boosters.py")
CASES = os.path.join(HERE, "cases")


def run(source, output):
    return subprocess.run([sys.executable, SCRIPT, source, output], capture_output=True, text=True)


def devices(path):
    with open(path) as handle:
        return {line.split()[0]: line.split() for line in handle if line[:1] in "XC"}


class Probe(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.output = os.path.join(self.folder.name, "probed.spice")

    def tearDown(self):
        self.folder.cleanup()

    def test_cascode_gates_cut(self):
        print("test: only the outp-side cascode gates move to the probe ports", file=sys.stderr)
        result = run(os.path.join(CASES, "probe_ota.spice"), self.output)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = devices(self.output)
        self.assertEqual(found["X1"][1:5], ["foldnp", "gatenp", "outp", "vss"])
        self.assertEqual(found["X3"][1:5], ["foldpp", "gatepp", "outp", "vdd"])
        self.assertEqual(found["X4"][1:5], ["boostnp", "xbnp_mirror", "vdd", "vdd"])
        self.assertEqual(found["X5"][1:5], ["boostpp", "vbpcas", "xbpp_fold1", "vdd"])
        self.assertEqual(found["X6"][1:5], ["foldnp", "boostpp", "vss", "vss"])
        self.assertEqual(found["X2"][1:5], ["outn", "gatenn", "foldnn", "vss"])
        self.assertEqual(found["X7"][1:4], ["ibias", "nbias", "vss"])

    def test_wiring_stays_on_the_booster(self):
        print("test: wiring capacitance stays on the booster outputs", file=sys.stderr)
        self.assertEqual(run(os.path.join(CASES, "probe_ota.spice"), self.output).returncode, 0)
        found = devices(self.output)
        self.assertEqual(found["Cw1"][1:3], ["boostnp", "vss"])
        self.assertEqual(found["Cw2"][1:3], ["foldpp", "boostpp"])
        self.assertEqual(found["Cw3"][1:3], ["gatenn", "outn"])

    def test_ports(self):
        print("test: the probed copy has its own name and the four probe ports", file=sys.stderr)
        self.assertEqual(run(os.path.join(CASES, "probe_ota.spice"), self.output).returncode, 0)
        with open(self.output) as handle:
            header = [line.split() for line in handle if line.startswith(".subckt")]
        self.assertEqual(header, [[".subckt", "ota_folded_cascode_probed", "inp", "inn", "outp", "outn", "cmfbp", "cmfbn", "ibias", "gatenp", "boostnp", "gatepp", "boostpp", "vdd", "vss"]])

    def test_missing_cascode(self):
        print("test: a netlist without the NMOS cascode fails", file=sys.stderr)
        result = run(os.path.join(CASES, "probe_ota_no_cascode.spice"), self.output)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(self.output))

    def test_missing_file(self):
        print("test: a missing netlist fails", file=sys.stderr)
        result = run(os.path.join(CASES, "nonexistent.spice"), self.output)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(self.output))

    def test_wrong_cell(self):
        print("test: a netlist of another cell fails", file=sys.stderr)
        result = run(os.path.join(CASES, "model_fit_core.spice"), self.output)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
