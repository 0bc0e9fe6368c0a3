import os
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "experiments"))

import chopper  # noqa: E402

CORE = """.subckt wacmul_core VDD VSS IN1 IN2 ZERO IB OUT
XMREF1 OUT bias_p VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0
XMREF2 OUT bias_p VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0
Xin1 VDD VSS IN1 ZERO zero_b bias_p vcn x1 x3 wacmul_input
Xin2 VDD VSS IN2 ZERO zero_b bias_p vcn x2 x3 wacmul_input
Xsq1 VDD VSS x1 IB vcn vcp fold wacmul_squarer
Xsq2 VDD VSS x2 IB vcn vcp fold wacmul_squarer
Xsq3 VDD VSS x3 IB vcn vcp OUT wacmul_squarer
.ends
.subckt wacmul_input VDD VSS IN ZERO ZERO_B BIASP VCN OWN SQ3
.ends
"""


def chopped_charge(offset, steps, periods, start=0.0, step=50e-9):
    """Charge of a current that is offset plus a step per 4 us state, from start."""
    time = numpy.arange(0, start + periods * 16e-6 + step / 2, step)
    middle = time[:-1] + step / 2
    state = numpy.floor((middle - start) / 4e-6).astype(int) % 4
    current = offset + numpy.array(steps)[state]
    return time, numpy.concatenate([[0.0], numpy.cumsum(current * step)])


class Windows(unittest.TestCase):
    def test_whole_periods_remove_the_ripple(self):
        time, charge = chopped_charge(3e-9, [20e-9, -20e-9, 10e-9, -10e-9], 6)
        self.assertAlmostEqual(chopper.window_mean(time, charge, 16e-6, 64e-6) * 1e9, 3.0, places=6)
        time, charge = chopped_charge(-3e-9, [20e-9, -20e-9, 10e-9, -10e-9], 6)
        self.assertAlmostEqual(chopper.window_mean(time, charge, 8e-6, 72e-6) * 1e9, -3.0, places=6)

    def test_window_not_whole_fails(self):
        time, charge = chopped_charge(3e-9, [20e-9, -20e-9, 10e-9, -10e-9], 6)
        with self.assertRaises(ValueError):
            chopper.window_mean(time, charge, 16e-6, 63.5e-6)
        with self.assertRaises(ValueError):
            chopper.window_mean(time, charge, 16e-6, 16e-6)

    def test_window_outside_record_fails(self):
        time, charge = chopped_charge(3e-9, [20e-9, -20e-9, 10e-9, -10e-9], 2)
        with self.assertRaises(ValueError):
            chopper.window_mean(time, charge, 16e-6, 48e-6)

    def test_end_points_remove_ripple_and_pilot(self):
        # 2 nA of offset, a chop ripple and a pilot-rate line, 100 us window
        step = 50e-9
        time = numpy.arange(0, 140e-6 + step / 2, step)
        state = numpy.floor(time / 4e-6).astype(int) % 4
        current = 2e-9 + numpy.array([15e-9, -15e-9, -5e-9, 5e-9])[state] + 4e-9 * numpy.cos(2 * numpy.pi * 40e3 * time)
        charge = numpy.concatenate([[0.0], numpy.cumsum((current[1:] + current[:-1]) / 2 * step)])
        value = chopper.endpoint_mean(time, charge, 13e-6, 113e-6)
        self.assertAlmostEqual(value * 1e9, 2.0, delta=0.01)
        with self.assertRaises(ValueError):
            chopper.endpoint_mean(time, charge, 13e-6, 93e-6)
        with self.assertRaises(ValueError):
            chopper.endpoint_mean(time, charge, 5e-6, 105e-6)


class Ripple(unittest.TestCase):
    def test_states_and_triangle(self):
        time, charge = chopped_charge(1e-9, [20e-9, -20e-9, 10e-9, -10e-9], 3, start=5e-6)
        currents = chopper.state_currents(time, charge, 5e-6, 53e-6)
        for value, known in zip(currents, [21e-9, -19e-9, 11e-9, -9e-9]):
            self.assertAlmostEqual(value * 1e9, known * 1e9, places=6)
        # 20 nA for 4 us on 1 pF is 80 mV, and the corners are 0, 80, 0, 40, 0 mV
        self.assertAlmostEqual(chopper.ripple_pp(currents), 0.080, places=6)
        self.assertAlmostEqual(chopper.ripple_pp([-10e-9, 10e-9, -20e-9, 20e-9]), 0.080, places=9)
        self.assertAlmostEqual(chopper.ripple_pp([0.0, 0.0]), 0.0)

    def test_two_states_of_eight(self):
        self.assertAlmostEqual(chopper.ripple_pp([10e-9, -10e-9], state=8e-6), 0.080, places=9)

    def test_too_few_states_fail(self):
        with self.assertRaises(ValueError):
            chopper.ripple_pp([1e-9])
        time, charge = chopped_charge(1e-9, [0, 0, 0, 0], 3)
        with self.assertRaises(ValueError):
            chopper.state_currents(time, charge, 0, 40e-6)


def sine_charge(first, second, third, ripple, start=48e-6, length=400e-6, step=50e-9, sign=1):
    time = numpy.arange(0, start + length + step / 2, step)
    omega = 2 * numpy.pi * 20e3
    state = numpy.floor(time / 8e-6).astype(int) % 2
    current = (-4e-9 + sign * first * numpy.sin(omega * time) + second * numpy.cos(2 * omega * time)
               + third * numpy.sin(3 * omega * time) + ripple * numpy.where(state == 0, 1.0, -1.0))
    charge = numpy.concatenate([[0.0], numpy.cumsum((current[1:] + current[:-1]) / 2 * step)])
    return time, charge


class Spectrum(unittest.TestCase):
    def test_known_thd_with_a_ripple(self):
        # 0.5 and 0.25 nA against 25 nA: 2.236 %, with a 5 nA square ripple at 62.5 kHz beside 60 kHz
        time, charge = sine_charge(25e-9, 0.5e-9, 0.25e-9, 5e-9)
        thd, in_phase, ripple = chopper.spectrum_lines(time, charge, 48e-6, 400e-6)
        self.assertAlmostEqual(thd, 2.236, places=2)
        self.assertAlmostEqual(in_phase * 1e9, 25.0, delta=0.01)
        self.assertAlmostEqual(ripple * 1e9, 5 * 4 / numpy.pi, delta=0.1)

    def test_sign_and_order(self):
        time, charge = sine_charge(25e-9, 0.25e-9, 0.5e-9, 0, sign=-1)
        thd, in_phase, _ = chopper.spectrum_lines(time, charge, 48e-6, 400e-6)
        self.assertAlmostEqual(thd, 2.236, places=2)
        self.assertAlmostEqual(in_phase * 1e9, -25.0, delta=0.01)
        time, charge = sine_charge(25e-9, 1e-9, 0, 0)
        self.assertAlmostEqual(chopper.spectrum_lines(time, charge, 48e-6, 400e-6)[0], 4.0, places=2)

    def test_record_off_the_bins_fails(self):
        time, charge = sine_charge(25e-9, 0.5e-9, 0.25e-9, 5e-9)
        with self.assertRaises(ValueError):
            chopper.spectrum_lines(time, charge, 48e-6, 250e-6)
        with self.assertRaises(ValueError):
            chopper.spectrum_lines(time, charge, 48e-6, 200e-6)
        with self.assertRaises(ValueError):
            chopper.spectrum_lines(time, charge, 100e-6, 400e-6)


class Fit(unittest.TestCase):
    def grid(self, k, offset, error):
        points = []
        for first in chopper.GRID:
            for second in chopper.GRID:
                extra = error if (first, second) == (100e-9, -50e-9) else 0.0
                points.append((first, second, offset + k * first * second + extra))
        return points

    def test_known_product(self):
        k, linearity, zero = chopper.fit_product(self.grid(1 / 400e-9, 3e-9, 0.0))
        self.assertAlmostEqual(k * 400e-9, 1.0, places=9)
        self.assertAlmostEqual(linearity, 0.0, places=6)
        self.assertAlmostEqual(zero * 1e9, 3.0, places=9)
        k, _, _ = chopper.fit_product(self.grid(-1 / 400e-9, 0.0, 0.0))
        self.assertAlmostEqual(k * 400e-9, -1.0, places=9)

    def test_one_point_off(self):
        # 1 nA off at one point of 25 with the fit pulled by its share
        k, linearity, _ = chopper.fit_product(self.grid(1 / 400e-9, 0.0, 1e-9))
        x = -5e-15
        pull = x * 1e-9 / (sum(a * a * b * b for a in chopper.GRID for b in chopper.GRID))
        self.assertAlmostEqual(k, 1 / 400e-9 + pull, places=3)
        self.assertAlmostEqual(linearity, 100 * (1e-9 - pull * x) / 25e-9, places=6)
        k, linearity2, _ = chopper.fit_product(self.grid(1 / 400e-9, 0.0, -1e-9))
        self.assertAlmostEqual(linearity2, linearity, places=6)

    def test_grid_without_zero_fails(self):
        points = [point for point in self.grid(1 / 400e-9, 0.0, 0.0) if point[:2] != (0.0, 0.0)]
        with self.assertRaises(ValueError):
            chopper.fit_product(points)
        with self.assertRaises(ValueError):
            chopper.fit_product([(0.0, 0.0, 1e-9), (0.0, 1e-7, 1e-9), (1e-7, 0.0, 1e-9), (0.0, -1e-7, 1e-9)])


class Calibration(unittest.TestCase):
    def test_worst_window_under_the_pilot(self):
        # a 40 kHz line of 2 nA: 48 us windows read up to about 4% of it
        step = 50e-9
        time = numpy.arange(0, 240e-6 + step / 2, step)
        current = 1e-9 + 2e-9 * numpy.cos(2 * numpy.pi * 40e3 * time)
        charge = numpy.concatenate([[0.0], numpy.cumsum((current[1:] + current[:-1]) / 2 * step)])
        pilot = chopper.endpoint_mean(time, charge, 120e-6, 220e-6)
        residual = chopper.calibration_residual(time, charge, pilot)
        readings = [2e-9 * (numpy.sin(2 * numpy.pi * 40e3 * (t + 48e-6)) - numpy.sin(2 * numpy.pi * 40e3 * t))
                    / (2 * numpy.pi * 40e3 * 48e-6) for t in 120e-6 + 16e-6 * numpy.arange(4)]
        self.assertAlmostEqual(residual * 1e9, -max(readings, key=abs) * 1e9, delta=1e-3)
        self.assertGreater(abs(residual), 0.02e-9)


class Records(unittest.TestCase):
    def test_reads_columns(self):
        record = chopper.read_record(os.path.join(CASES, "chopper_record.txt"), ["q", "q_core", "q_drive"])
        self.assertEqual(len(record["time"]), 4)
        self.assertAlmostEqual(record["q"][2], -2e-15)

    def test_garbled_or_missing_fails(self):
        with self.assertRaises(ValueError):
            chopper.read_record(os.path.join(CASES, "chopper_garbled.txt"), ["q"])
        with self.assertRaises(ValueError):
            chopper.read_record(os.path.join(CASES, "chopper_record.txt"), ["q", "q_out"])
        with self.assertRaises(OSError):
            chopper.read_record(os.path.join(CASES, "chopper_none.txt"), ["q"])

    def test_post_without_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                chopper.print_figures("offset", folder)
            with self.assertRaises(ValueError):
                chopper.print_figures("noise", folder)

    def test_log_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "runs_offset", "spec", "chop_offset", "slow_sample_2")
            os.makedirs(path)
            with open(os.path.join(path, "post.log"), "w") as handle:
                handle.write("offset_na = -12.5\npilot_change_na = nan(ind)\n")
            self.assertEqual(chopper.sample_figure(folder, "offset", "slow", 2, "offset_na"), -12.5)
            with self.assertRaises(ValueError):
                chopper.sample_figure(folder, "offset", "slow", 2, "pilot_change_na")
            with self.assertRaises(ValueError):
                chopper.sample_figure(folder, "offset", "slow", 2, "ripple_mv")

    def test_table_without_runs_is_incomplete(self):
        saved = chopper.OUT
        with tempfile.TemporaryDirectory() as folder:
            chopper.OUT = folder
            try:
                text, complete = chopper.table(["double"])
            finally:
                chopper.OUT = saved
        self.assertFalse(complete)
        self.assertIn("not run", text)

    def test_worst_and_spread(self):
        self.assertEqual(chopper.worst_and_spread([0.2, -0.5, 0.3]), (-0.5, 0.8))
        self.assertEqual(chopper.worst_and_spread([-0.3, 0.5, 0.2]), (0.5, 0.8))
        with self.assertRaises(ValueError):
            chopper.worst_and_spread([])


class Netlists(unittest.TestCase):
    def test_chopped_core(self):
        text = chopper.edit_netlist(CORE, chopper.CHOP_EDITS)
        self.assertIn(".subckt wacmul_core VDD VSS IN1 IN2 ZERO IB OUT S1 S2 SO\n", text)
        self.assertIn("Xsq3 VDD VSS x3 IB vcn vcp tb wacmul_squarer", text)
        self.assertIn("Xsq1 VDD VSS x1 IB vcn vcp ta wacmul_squarer", text)
        self.assertIn("XMREF2 tb bias_p", text)
        self.assertIn("Xchop2 VDD VSS vin2 IB bias_p vcn n2own n2sq3 S2 x2 x3 wacmul_chop_input", text)
        self.assertIn("Xchop_out VDD VSS ta tb fold OUT SO wacmul_chop_output", text)
        self.assertNotIn(" fold wacmul_squarer", text)

    def test_centred_copies(self):
        squarer = ("XMO1 net13 t VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0\n"
                    "XMO2 net13 t VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0\n")
        text = chopper.edit_netlist(chopper.edit_netlist(CORE, chopper.CHOP_EDITS) + squarer, chopper.CENTRED_EDITS)
        self.assertEqual(text.count("W=8.32 nf=1 ad=2.413 as=2.413 pd=17.22 ps=17.22"), 2)
        self.assertIn("XMREF1 tb bias_p VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2.08 nf=1 ad=0.6032", text)
        with self.assertRaises(ValueError):
            chopper.edit_netlist(CORE + squarer, chopper.CENTRED_EDITS)

    def test_edit_that_matches_nothing_fails(self):
        with self.assertRaises(ValueError):
            chopper.edit_netlist(CORE.replace("Xsq2", "Xsqb"), chopper.CHOP_EDITS)

    def test_sequences(self):
        # sign of each state from the square waves: so = s1 * s2, and every pair visits its four states
        signs = []
        for state in range(4):
            middle = state * 4e-6 + 2e-6
            level = {}
            for name, timing in chopper.DOUBLE.items():
                delay, high, period = timing
                phase = (middle - delay) % period
                level[name] = -1 if middle >= delay and phase < high else 1
            signs.append((level["s1"], level["s2"], level["so"]))
        for s1, s2, so in signs:
            self.assertEqual(so, s1 * s2)
        self.assertEqual(sorted((s1, s2) for s1, s2, _ in signs), [(-1, -1), (-1, 1), (1, -1), (1, 1)])
        self.assertIn("pulse(0 {vdd} 4u 5n 5n 7.995u 16u)", chopper.control_source(chopper.DOUBLE["s1"]))
        self.assertEqual(chopper.control_source(None), "dc 0")

    def test_deck_holds_the_drivers(self):
        deck = chopper.deck_text("offset", "double")
        self.assertIn("Xdut vdd_core 0 in1 in2 zero ib_core out s1 s2 so wacmul_core", deck)
        self.assertIn("Xso so_in 0 0 vdd_drive vdd_drive so sky130_fd_sc_hd__buf_2", deck)
        self.assertIn("sin(0 100n 20k 96u)", deck)
        static = chopper.deck_text("thd", "static")
        self.assertIn("out wacmul_core", static)
        self.assertNotIn("Xs1", static)


if __name__ == "__main__":
    unittest.main()
