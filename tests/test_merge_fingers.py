"""Tests of the finger merge on small extracted netlists."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "merge_fingers.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import merge_fingers  # noqa: E402

NETLIST = """* test core, extracted
.subckt core a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X3 a vss b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=1.09098k pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X5 a b sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X6 a b sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
Cw0 a b 1e-15
.ends core
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


class KnownAnswer(unittest.TestCase):
    def test_parallel_fingers_merge(self):
        print("test: three fingers, one turned round, become one device of nf 3", file=sys.stderr)
        merged, before, after = merge_fingers.merge(NETLIST.splitlines(keepends=True))
        self.assertEqual((before, after), (5, 3))
        found = devices(merged)
        first = next(words for words in found if words[0] == "X0")
        parameters = dict(word.split("=") for word in first[6:])
        self.assertEqual(float(parameters["w"]), 6)
        self.assertEqual(float(parameters["nf"]), 3)
        self.assertAlmostEqual(float(parameters["ad"]) + float(parameters["as"]), 3 * 0.87)
        self.assertAlmostEqual(float(parameters["ad"]), 0.58 + 0.58 + 0.58 if first[1] == "a" else 0.29 * 3)

    def test_other_gate_and_length_stay_apart(self):
        print("test: another gate net or length is another device; MIM units pass", file=sys.stderr)
        merged, _, _ = merge_fingers.merge(NETLIST.splitlines(keepends=True))
        names = [words[0] for words in devices(merged)]
        self.assertIn("X3", names)
        self.assertIn("X4", names)
        self.assertEqual(names.count("X5") + names.count("X6"), 2)
        x4 = next(words for words in devices(merged) if words[0] == "X4")
        self.assertAlmostEqual(float(dict(word.split("=") for word in x4[6:])["ad"]), 1090.98)
        self.assertTrue(any(line.startswith("Cw0") for line in merged))


class BadInput(unittest.TestCase):
    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            source, target = os.path.join(folder, "in.spice"), os.path.join(folder, "out.spice")
            with open(source, "w") as handle:
                handle.write(text)
            result = subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True)
            return result, os.path.exists(target)

    def test_garbled_parameter(self):
        print("test: a width that is not a number fails", file=sys.stderr)
        result, written = self.run_script(NETLIST.replace("w=2 l=0.5\nX1", "w=two l=0.5\nX1"))
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(written)

    def test_no_subcircuit(self):
        print("test: a file with no .subckt fails", file=sys.stderr)
        result, written = self.run_script("* empty\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(written)

    def test_missing_file(self):
        print("test: a missing netlist fails", file=sys.stderr)
        result = subprocess.run([sys.executable, SCRIPT, "/nonexistent.spice", "/tmp/never.spice"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
