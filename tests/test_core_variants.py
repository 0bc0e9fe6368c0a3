import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "experiments"))

import core_variants  # noqa: E402

CORE = """Xin1 VDD VSS IN1 ZERO zero_b bias_p vcn x1 x3 wacmul_input
Xin2 VDD VSS IN2 ZERO zero_b bias_p vcn x2 x3 wacmul_input
Xsq1 VDD VSS x1 IB vcn vcp fold wacmul_squarer
Xsq2 VDD VSS x2 IB vcn vcp fold wacmul_squarer
Xsq3 VDD VSS x3 IB vcn vcp OUT wacmul_squarer
"""


class Rotation(unittest.TestCase):
    def test_mean_of_states(self):
        self.assertAlmostEqual(core_variants.rotated([0.6, -0.2, -0.4, 0.2]), 0.05)
        self.assertAlmostEqual(core_variants.rotated([0.2, -0.4, -0.2, 0.6]), 0.05)
        self.assertAlmostEqual(core_variants.rotated([-1.0]), -1.0)

    def test_no_states_fails(self):
        with self.assertRaises(ValueError):
            core_variants.rotated([])

    def test_second_harmonic(self):
        # 1 nA of even part at 100 nA is 0.5 nA at twice the frequency, 2% of 25 nA
        self.assertAlmostEqual(core_variants.second_harmonic_pct(1.0, 25.0), 2.0)
        self.assertAlmostEqual(core_variants.second_harmonic_pct(-1.0, -25.0), 2.0)
        self.assertAlmostEqual(core_variants.second_harmonic_pct(2.0, 25.0), 4.0)


class Netlists(unittest.TestCase):
    def test_squarer_roles_exchange(self):
        text = core_variants.edit_netlist(CORE, core_variants.VARIANTS["sq23_in2_copies"])
        self.assertIn("Xsq2 VDD VSS x3 IB vcn vcp OUT wacmul_squarer", text)
        self.assertIn("Xsq3 VDD VSS x2 IB vcn vcp fold wacmul_squarer", text)
        self.assertIn("Xin2 VDD VSS IN2 ZERO zero_b bias_p vcn x3 x2 wacmul_input", text)
        self.assertIn("Xin1 VDD VSS IN1 ZERO zero_b bias_p vcn x1 x3 wacmul_input", text)

    def test_edit_that_matches_nothing_fails(self):
        with self.assertRaises(ValueError):
            core_variants.edit_netlist(CORE.replace("Xsq2", "Xsqb"), core_variants.VARIANTS["sq23"])


class Figures(unittest.TestCase):
    def write_log(self, folder, text):
        path = os.path.join(folder, "runs", "spec", "core_dc", "typical_sample_1")
        os.makedirs(path)
        with open(os.path.join(path, "run.log"), "w") as handle:
            handle.write(text)

    def test_reads_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_log(folder, "even2_na = -0.25\nlinearity_pct = 12.5\n")
            self.assertEqual(core_variants.sample_figures(folder, 1, ["linearity_pct", "even2_na"]), [12.5, -0.25])

    def test_missing_or_garbled_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_log(folder, "even2_na = \nlinearity_pct = 12.5\n")
            with self.assertRaises(ValueError):
                core_variants.sample_figures(folder, 1, ["even2_na"])

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                core_variants.sample_figures(folder, 1, ["even2_na"])


if __name__ == "__main__":
    unittest.main()
