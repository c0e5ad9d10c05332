"""Tests of the model bench's ngspice runs side by side."""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import model_bench  # noqa: E402
from model_fit import ModelError  # noqa: E402

DIVIDER = """* divider
v1 in 0 {volts}
r1 in out 1k
r2 out 0 {lower}
.control
op
let half = v(out)
echo "half = $&half"
.endc
.end
"""


class SideBySide(unittest.TestCase):
    def test_two_runs_keep_their_figures(self):
        print("test: two dividers at once, each with its own answer", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            bench = model_bench.Bench(folder, folder, "", "")
            first = bench.start_ngspice("first", DIVIDER.format(volts=2, lower="1k"))
            second = bench.start_ngspice("second", DIVIDER.format(volts=3, lower="2k"))
            figures_second, cpu = bench.finish_ngspice(second)
            figures_first, _ = bench.finish_ngspice(first)
            self.assertAlmostEqual(figures_first["half"], 1.0, places=6)
            self.assertAlmostEqual(figures_second["half"], 2.0, places=6)
            self.assertGreaterEqual(cpu, 0)
            self.assertEqual(bench.running, [])
            self.assertTrue(os.path.isfile(os.path.join(folder, "first.log")))

    def test_failed_run_raises(self):
        print("test: a deck with an unknown device must fail", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            bench = model_bench.Bench(folder, folder, "", "")
            run = bench.start_ngspice("broken", "* broken\nx1 a b nosuchcell\n.op\n.end\n")
            with self.assertRaisesRegex(ModelError, "broken: ngspice failed"):
                bench.finish_ngspice(run)

    def test_stop_all_ends_running_decks(self):
        print("test: stop_all kills a run left behind", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            bench = model_bench.Bench(folder, folder, "", "")
            bench.start_ngspice("long", "* long\nv1 a 0 sin(0 1 1meg)\nr1 a 0 1k\n.tran 1n 10\n.end\n")
            bench.stop_all()
            self.assertEqual(bench.running, [])


if __name__ == "__main__":
    unittest.main()
