"""Known-answer tests of the core_dc bench's fit: its control lines run on an ideal product."""
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import toy_deck  # noqa: E402

BENCH = os.path.join(toy_deck.ROOT, "benches", "core_dc.sp")
ALONE = os.path.join(toy_deck.ROOT, "benches", "core_alone.sp")
TOY = os.path.join(toy_deck.ROOT, "tests", "cases", "core_dc_toy.sp")


def run_toy(params=None, drop=None, bench=BENCH):
    return toy_deck.run(TOY, bench, params, drop)


class KnownProduct(unittest.TestCase):
    def test_gain_feedthrough_square_and_offset(self):
        figures, output, code = run_toy()
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(figures["k_norm"], 1.2, places=4)
        self.assertAlmostEqual(figures["feedthrough1_pct"], 20.0, places=3)
        self.assertAlmostEqual(figures["feedthrough2_pct"], 0.0, places=3)
        # 5 nA of feedthrough and 1 nA of square at full scale, against 25 nA
        self.assertAlmostEqual(figures["linearity_pct"], 24.0, places=3)
        self.assertAlmostEqual(figures["pilot_even_na"], 0.5, places=4)
        self.assertAlmostEqual(figures["offset_na"], -2.0, places=4)
        self.assertAlmostEqual(figures["vin_v"], 0.53, places=6)
        self.assertAlmostEqual(figures["vin_swing_mv"], 100.0, places=3)

    def test_signs(self):
        figures, output, code = run_toy({"k": -3e6, "f1": -0.05, "c": -1e5, "offset": "2n"})
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(figures["k_norm"], -1.2, places=4)
        self.assertAlmostEqual(figures["feedthrough1_pct"], 20.0, places=3)
        self.assertAlmostEqual(figures["linearity_pct"], 24.0, places=3)
        self.assertAlmostEqual(figures["pilot_even_na"], -0.5, places=4)
        self.assertAlmostEqual(figures["offset_na"], 2.0, places=4)

    def test_each_input_in_turn(self):
        figures, output, code = run_toy({"f1": 0, "f2": 0.1, "c": 0})
        self.assertAlmostEqual(figures["feedthrough1_pct"], 0.0, places=3)
        self.assertAlmostEqual(figures["feedthrough2_pct"], 40.0, places=3)
        self.assertAlmostEqual(figures["linearity_pct"], 40.0, places=3)
        self.assertAlmostEqual(figures["pilot_even_na"], 0.0, places=4)

    def test_larger_swing_on_either_input(self):
        for r1, r2 in (("1meg", "0.5meg"), ("0.5meg", "1meg")):
            figures, output, code = run_toy({"r1": r1, "r2": r2})
            self.assertAlmostEqual(figures["vin_swing_mv"], 100.0, places=3, msg=(r1, r2))

    def test_missing_output_fails(self):
        figures, output, code = run_toy(drop="Vmeas")
        self.assertNotIn("linearity_pct", figures)
        self.assertNotIn("k_norm", figures)
        self.assertIn("rror", output)

    def test_settling(self):
        figures, output, code = run_toy()
        self.assertLess(figures["settle_pa"], 1.0)
        # a 0.2 us lag on IN1 against 1 us steps, with feedthrough alone: each 25 nA step of IN1 moves
        # the output by 1.25 nA, and after the 0.1 us ramp the two samples, 0.55 and 0.8 us after it,
        # still differ by 1.25 nA * 2 * (1 - exp(-0.5)) * (exp(-2.75) - exp(-4))
        figures, output, code = run_toy({"lag": "0.2p", "k": 0, "c": 0})
        expected = 1250 * 2 * (1 - math.exp(-0.5)) * (math.exp(-2.75) - math.exp(-4))
        self.assertAlmostEqual(figures["settle_pa"], expected, delta=8)



class CoreAloneFit(unittest.TestCase):
    """core_alone, the drawn core's own bench, makes the same fit."""

    def test_gain_linearity_and_offset(self):
        figures, output, code = run_toy(bench=ALONE)
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(figures["k_norm"], 1.2, places=4)
        self.assertAlmostEqual(figures["linearity_pct"], 24.0, places=3)
        self.assertAlmostEqual(figures["offset_na"], -2.0, places=4)

    def test_signs(self):
        figures, output, code = run_toy({"k": -3e6, "f1": -0.05, "offset": "2n"}, bench=ALONE)
        self.assertAlmostEqual(figures["k_norm"], -1.2, places=4)
        self.assertAlmostEqual(figures["linearity_pct"], 24.0, places=3)
        self.assertAlmostEqual(figures["offset_na"], 2.0, places=4)

    def test_missing_output_fails(self):
        figures, output, code = run_toy(drop="Vmeas", bench=ALONE)
        self.assertNotIn("linearity_pct", figures)
        self.assertIn("rror", output)


if __name__ == "__main__":
    unittest.main()
