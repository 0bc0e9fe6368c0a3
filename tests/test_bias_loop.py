"""Known-answer tests of the bias_loop bench's measurement: its control lines run on ideal loops."""
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import toy_deck  # noqa: E402

BENCH = os.path.join(toy_deck.ROOT, "benches", "bias_loop.sp")
TOY = os.path.join(toy_deck.ROOT, "tests", "cases", "bias_loop_toy.sp")


def run_toy(params=None, drop=None):
    figures, output, _ = toy_deck.run(TOY, BENCH, params, drop)
    return figures, output


class KnownLoops(unittest.TestCase):
    def test_return_ratios_and_poles(self):
        figures, output = run_toy()
        self.assertAlmostEqual(figures["rr_low_sq1"], 1.0, delta=0.01, msg=output)
        self.assertAlmostEqual(figures["rr_low_sq2"], 2.0, delta=0.02)
        self.assertAlmostEqual(figures["rr_low_sq3"], 0.5, delta=0.005)
        # a negative feedback loop reads a return ratio near zero degrees, not 180
        for k in (1, 2, 3):
            self.assertLess(abs(figures["rr_phase_low_sq%d" % k]), 2.0)
        self.assertAlmostEqual(figures["rr_pole_khz_sq1"], 200, delta=4)
        self.assertAlmostEqual(figures["rr_pole_khz_sq2"], 100, delta=2)
        self.assertAlmostEqual(figures["rr_pole_khz_sq3"], 400, delta=8)
        self.assertAlmostEqual(figures["ps_khz"], 300, delta=6)
        self.assertAlmostEqual(figures["rr_pole_min_khz"], 100, delta=2)
        self.assertAlmostEqual(figures["pole_ratio"], 1 / 3, delta=0.01)

    def test_lowest_pole_in_each_place(self):
        for poles, lowest in (((50e3, 200e3, 400e3), 50), ((400e3, 50e3, 200e3), 50),
                              ((200e3, 400e3, 50e3), 50), ((400e3, 200e3, 100e3), 100)):
            params = {"fp1": poles[0], "fp2": poles[1], "fp3": poles[2]}
            figures, output = run_toy(params)
            self.assertAlmostEqual(figures["rr_pole_min_khz"], lowest, delta=lowest * 0.02, msg=poles)
            self.assertAlmostEqual(figures["pole_ratio"], lowest / 300, delta=0.01, msg=poles)

    def test_missing_probe_gives_no_figure(self):
        figures, output = run_toy(drop="Eprobe2")
        self.assertNotIn("rr_low_sq2", figures)
        self.assertNotIn("pole_ratio", figures)
        self.assertIn("rror", output)


if __name__ == "__main__":
    unittest.main()
