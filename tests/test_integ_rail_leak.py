"""Known-answer tests of the integ_rail_leak bench's leakage figure: its control lines run on level 1 devices."""
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import toy_deck  # noqa: E402

BENCH = os.path.join(toy_deck.ROOT, "benches", "integ_rail_leak.sp")
TOY = os.path.join(toy_deck.ROOT, "tests", "cases", "integ_rail_leak_toy.sp")

# junction saturation currents of the toy models, pA
IS_N = 0.25
IS_P = 0.5


def clamp(channel, saturation):
    # a level 1 device returns its drain junction, gmin included, in [id] as well, so a clamp with
    # its drain junction 1 V reversed reads the channel, IS and 1 pA there, and IS at its junction
    return channel + saturation + 1.0 + saturation


def switch(channel, saturation):
    return channel + saturation


def sweep(low, high, switch_n, switch_p):
    return (4 * clamp(low, IS_N) + 4 * clamp(high, IS_P)
            + switch(switch_n, IS_N) + switch(switch_p, IS_P))


def run_toy(params=None, drop=None):
    figures, output, _ = toy_deck.run(TOY, BENCH, params, drop)
    return figures, output


class KnownLeakage(unittest.TestCase):
    def test_bottom_rail_worse(self):
        # spikes of 40 pA lie just outside both ends of each window and must not count
        figures, output = run_toy()
        top = sweep(1, 0.5, 2, 3)
        bottom = sweep(0.5, 2, 1, 0.25)
        self.assertAlmostEqual(top, 25.75)
        self.assertAlmostEqual(bottom, 26.0)
        self.assertAlmostEqual(figures["sweep_top_pa"], top, delta=0.01, msg=output)
        self.assertAlmostEqual(figures["sweep_bottom_pa"], bottom, delta=0.01)
        self.assertAlmostEqual(figures["leak_pa"], bottom, delta=0.01)
        self.assertAlmostEqual(figures["clamp_pa"], 24.0, delta=0.01)
        self.assertAlmostEqual(figures["switch_pa"], 5.75, delta=0.01)

    def test_top_rail_worse(self):
        params = {"low_top": 0.5, "high_top": 2, "switch_n_top": 1, "switch_p_top": 0.25,
                  "low_bottom": 1, "high_bottom": 0.5, "switch_n_bottom": 2, "switch_p_bottom": 3}
        figures, output = run_toy(params)
        self.assertAlmostEqual(figures["sweep_top_pa"], 26.0, delta=0.01, msg=output)
        self.assertAlmostEqual(figures["sweep_bottom_pa"], 25.75, delta=0.01)
        self.assertAlmostEqual(figures["leak_pa"], 26.0, delta=0.01)

    def test_junctions_alone(self):
        # with gmin left on the junctions this would read 4 pA more for each clamp
        params = {name: 0 for name in ("low_top", "high_top", "switch_n_top", "switch_p_top",
                                       "low_bottom", "high_bottom", "switch_n_bottom", "switch_p_bottom")}
        figures, output = run_toy(params)
        self.assertAlmostEqual(sweep(0, 0, 0, 0), 14.75)
        self.assertAlmostEqual(figures["sweep_top_pa"], 14.75, delta=0.01, msg=output)
        self.assertAlmostEqual(figures["leak_pa"], 14.75, delta=0.01)

    def test_channel_scale(self):
        # 8 pA more on the low clamp at the top rail reads 32 pA more, counted four times
        figures, output = run_toy({"low_top": 9})
        self.assertAlmostEqual(figures["sweep_top_pa"], 57.75, delta=0.01, msg=output)
        self.assertAlmostEqual(figures["leak_pa"], 57.75, delta=0.01)


class MissingRail(unittest.TestCase):
    def assert_no_figure(self, params=None, drop=None):
        figures, output = run_toy(params, drop)
        self.assertNotIn("leak_pa", figures, output)
        self.assertIn("rror", output)

    def test_top_rail_not_reached(self):
        self.assert_no_figure({"out_high": 1.4})

    def test_bottom_rail_not_reached(self):
        self.assert_no_figure({"out_low": 0.4})

    def test_never_back_through_vref(self):
        self.assert_no_figure({"out_end": 0.5})

    def test_missing_vref(self):
        self.assert_no_figure(drop="Vvref")

    def test_missing_clamp(self):
        self.assert_no_figure(drop="Xmclamphigh0")


if __name__ == "__main__":
    unittest.main()
