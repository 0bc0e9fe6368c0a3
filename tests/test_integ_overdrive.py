"""Known-answer tests of the integ_overdrive bench's recovery and clamp figures: its control lines run on an RC
and level 1 clamps."""
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import toy_deck  # noqa: E402

BENCH = os.path.join(toy_deck.ROOT, "benches", "integ_overdrive.sp")
TOY = os.path.join(toy_deck.ROOT, "tests", "cases", "integ_overdrive_toy.sp")


def run_toy(params=None, drop=None):
    figures, output, _ = toy_deck.run(TOY, BENCH, params, drop)
    return figures, output


def clamp(channel, saturation):
    # channel, IS and 1 pA of gmin in [id], IS at the drain junction, four units
    return 4 * (channel + 2 * saturation + 1.0)


class KnownRecovery(unittest.TestCase):
    def test_fall_through_one_time_constant(self):
        figures, output = run_toy()
        self.assertAlmostEqual(figures["recovery_us"], math.log(50), delta=0.02, msg=output)

    def test_twice_the_time_constant(self):
        figures, output = run_toy({"tau": "2u"})
        self.assertAlmostEqual(figures["recovery_us"], 2 * math.log(50), delta=0.03, msg=output)

    def test_below_the_reset_level(self):
        figures, output = run_toy({"deviation": "-50m"})
        self.assertAlmostEqual(figures["recovery_us"], math.log(50), delta=0.02, msg=output)

    def test_late_excursion_counts(self):
        # 3 mV from 150 to 160 us, falling over 0.1 us, is last within 1 mV at 160.067 us
        figures, output = run_toy({"bump": "3m"})
        self.assertAlmostEqual(figures["recovery_us"], 30 + 0.1 * 2 / 3, delta=0.01, msg=output)

    def test_always_within_the_band(self):
        figures, output = run_toy({"deviation": "0.5m"})
        self.assertEqual(figures["recovery_us"], 0, output)

    def test_never_back(self):
        figures, output = run_toy({"hold": "300u"})
        self.assertNotIn("recovery_us", figures, output)
        self.assertIn("rror", output)

    def test_missing_sum(self):
        figures, output = run_toy(drop="Vbump")
        self.assertNotIn("recovery_us", figures, output)
        self.assertIn("rror", output)


class KnownClamp(unittest.TestCase):
    def test_top_end_worse(self):
        # 40 pA on every channel away from the crossings
        figures, output = run_toy()
        bottom = clamp(1, 0.25) + clamp(0.5, 0.5)
        top = clamp(0.25, 0.25) + clamp(2, 0.5)
        self.assertAlmostEqual(bottom, 20.0)
        self.assertAlmostEqual(top, 23.0)
        self.assertAlmostEqual(figures["clamp_bottom_pa"], bottom, delta=0.01, msg=output)
        self.assertAlmostEqual(figures["clamp_top_pa"], top, delta=0.01)
        self.assertAlmostEqual(figures["clamp_leak_pa"], top, delta=0.01)

    def test_bottom_end_worse(self):
        params = {"low_bottom": 0.25, "high_bottom": 2, "low_top": 1, "high_top": 0.5}
        figures, output = run_toy(params)
        self.assertAlmostEqual(figures["clamp_bottom_pa"], 23.0, delta=0.01, msg=output)
        self.assertAlmostEqual(figures["clamp_top_pa"], 20.0, delta=0.01)
        self.assertAlmostEqual(figures["clamp_leak_pa"], 23.0, delta=0.01)

    def test_low_end_not_reached(self):
        figures, output = run_toy({"out_low": 0.4})
        self.assertNotIn("clamp_leak_pa", figures, output)
        self.assertIn("rror", output)

    def test_high_end_not_reached(self):
        figures, output = run_toy({"out_high": 1.4})
        self.assertNotIn("clamp_leak_pa", figures, output)
        self.assertIn("rror", output)

    def test_missing_clamp(self):
        figures, output = run_toy(drop="Xmclamplow0")
        self.assertNotIn("clamp_leak_pa", figures, output)
        self.assertIn("rror", output)


if __name__ == "__main__":
    unittest.main()
