"""Known-answer tests of the VREF settling figure of the bias_start bench, its lines run on an RC."""
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import toy_deck  # noqa: E402

BENCH = os.path.join(toy_deck.ROOT, "benches", "bias_start.sp")
TOY = os.path.join(toy_deck.ROOT, "tests", "cases", "vref_settle_toy.sp")


def vref_lines():
    """The bench's tran line and its vref block, from the comment above it to the figure's echo."""
    control = toy_deck.control_lines(BENCH).splitlines()
    tran = [line for line in control if line.startswith("tran ")]
    start = next(i for i, line in enumerate(control) if line.startswith("* vref to 1 mV"))
    end = next(i for i, line in enumerate(control) if line.startswith('echo "vref_settle_us'))
    return "\n".join([".control"] + tran + control[start:end + 1] + [".endc", ""])


def run_toy(params=None, drop=None):
    figures, output, code = toy_deck.run(TOY, BENCH, params, drop, control=vref_lines())
    return figures.get("vref_settle_us"), output


def expected_us(tau, step=1.0, tstep=10e-6):
    return (tstep + tau * math.log(step / 1e-3)) * 1e6


class KnownSettling(unittest.TestCase):
    def test_rise(self):
        figure, output = run_toy({"tau": "3u", "level": 0.9})
        self.assertIsNotNone(figure, output)
        self.assertAlmostEqual(figure, expected_us(3e-6, 0.9), delta=0.3)

    def test_twice_the_time_constant(self):
        figure, output = run_toy({"tau": "6u", "level": 0.9})
        self.assertAlmostEqual(figure, expected_us(6e-6, 0.9), delta=0.5, msg=output)

    def test_fall_from_above(self):
        # 1.8 V charged through 3 us for 9 us before the step, then a fall to 0.9 V
        start = 1.8 * (1 - math.exp(-9 / 3))
        figure, output = run_toy({"tau": "3u", "level": 0.9, "level_start": 1.8})
        self.assertAlmostEqual(figure, expected_us(3e-6, start - 0.9), delta=0.3, msg=output)

    def test_level_that_never_settles(self):
        # 3 mV over the last 10 us, 1.5 mV either side of its mean there
        figure, output = run_toy({"tau": "3u", "level": 0.9, "wander": 300})
        self.assertEqual(figure, 100, output)
        self.assertIn("vref moves", output)

    def test_missing_vref_gives_no_figure(self):
        figure, output = run_toy(drop="Bwander")
        self.assertIsNone(figure, output)
        self.assertIn("rror", output)


if __name__ == "__main__":
    unittest.main()
