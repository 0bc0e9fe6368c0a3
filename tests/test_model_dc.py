"""Known-answer tests of the model_dc bench: its deck, fit and model run on ideal stand-in cells."""
import contextlib
import io
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_dc  # noqa: E402

CELLS = os.path.join(ROOT, "tests", "cases", "model_dc_toy_cells.spice")

TOY = {"toy_offset": -2.0, "toy_f1": 1.5, "toy_f2": -0.5, "toy_product": 30.0, "toy_e1": 0.8,
       "toy_o2": -0.6, "toy_q": 0.3, "toy_pole": 300e3, "toy_lsb": 1.1, "toy_half": 0.5, "toy_dac_zero": 0.2}


def run_bench(**changes):
    """Runs the bench's main() on the stand-in cells; returns its figures and its folder."""
    folder = tempfile.mkdtemp(prefix="model_dc_")
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(".param vdd=1.8\n")
        for name, value in {**TOY, **changes}.items():
            handle.write(f".param {name}={value}\n")
    os.environ.update(SIGNOFF_DIR=folder, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=CELLS)
    output = io.StringIO()
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        with contextlib.redirect_stdout(output):
            model_dc.main()
    finally:
        os.chdir(cwd)
    figures = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures, folder


class KnownCore(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures, cls.folder = run_bench()

    def test_agreement_on_a_model_that_fits_exactly(self):
        self.assertLess(self.figures["agree_pct"], 0.05)
        self.assertLess(self.figures["fit_residual_pct"], 0.05)

    def test_fitted_figures(self):
        self.assertAlmostEqual(self.figures["model_k_norm"], 1.2, places=3)
        self.assertAlmostEqual(self.figures["model_offset_na"], -2.0, places=3)
        self.assertAlmostEqual(self.figures["model_bw_khz"], 300.0, delta=3.0)
        self.assertAlmostEqual(self.figures["model_ilsb_na"], 1.1, places=4)
        self.assertAlmostEqual(self.figures["model_half_lsb"], 0.5, places=4)
        self.assertAlmostEqual(self.figures["model_dac_zero_na"], 0.2, places=4)

    def test_parameter_file(self):
        values = {}
        with open(os.path.join(self.folder, "model_params.txt")) as handle:
            for line in handle:
                name, value = line.split(" = ")
                values[name] = float(value)
        self.assertAlmostEqual(values["FEEDTHROUGH1_NA"], 1.5, places=3)
        self.assertAlmostEqual(values["FEEDTHROUGH2_NA"], -0.5, places=3)
        self.assertAlmostEqual(values["EVEN1_NA"], 0.8, places=3)
        self.assertAlmostEqual(values["ODD2_NA"], -0.6, places=3)
        self.assertAlmostEqual(values["QUARTIC_NA"], 0.3, places=3)
        self.assertAlmostEqual(values["ODD1_NA"], 0.0, places=3)
        errors = np.loadtxt(os.path.join(self.folder, "dac_errors.txt"))
        self.assertEqual(len(errors), 64)
        self.assertTrue(np.allclose(errors, 0.2, atol=1e-4))


class Disagreement(unittest.TestCase):
    def test_a_term_the_model_lacks_shows(self):
        # x1^3 x2 at 2 nA is not a model term; the fit spreads it and the check points show the rest
        folder = tempfile.mkdtemp(prefix="model_dc_")
        in1, in2 = np.meshgrid(model_dc.GRID_NA, model_dc.GRID_NA)
        in1, in2 = in1.ravel(), in2.ravel()
        out = 25.0 * in1 * in2 / 1e4 + 2.0 * (in1 / 100) ** 3 * (in2 / 100)
        on_fit, on_check = model_dc.split_points(in1, in2)
        params = model_dc.fit_core(in1[on_fit], in2[on_fit], out[on_fit])
        values = model_dc.core_model_parameters(params, 300.0)
        model_out = model_dc.run_model(values, in1[on_check], in2[on_check], folder)
        python_out = model_dc.evaluate(params, in1[on_check], in2[on_check])
        # the model in SystemVerilog and the fit's own evaluation are the same equation
        self.assertLess(np.max(np.abs(model_out - python_out)), 1e-3)
        agree = model_dc.agreement_pct(model_out, out[on_check])
        self.assertGreater(agree, 0.5)
        self.assertLess(agree, 8.0)

    def test_product_off_by_two_fails_the_row(self):
        in1 = np.array([100.0, -100.0, 50.0])
        in2 = np.array([100.0, 50.0, -100.0])
        transistor = 25.0 * in1 * in2 / 1e4
        self.assertGreater(model_dc.agreement_pct(2 * transistor, transistor), 3.0)


class Worst(unittest.TestCase):
    def test_largest_difference_in_either_order(self):
        self.assertAlmostEqual(model_dc.agreement_pct(np.array([1.0, 0.0]), np.array([0.0, -0.5])), 4.0)
        self.assertAlmostEqual(model_dc.agreement_pct(np.array([0.0, 1.0]), np.array([-0.5, 0.0])), 4.0)
        self.assertAlmostEqual(model_dc.agreement_pct(np.array([-1.0, 0.0]), np.array([0.0, 0.5])), 4.0)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(ValueError):
            model_dc.read_columns("/nonexistent/core_dc.dat", 2)

    def test_garbled_file(self):
        path = os.path.join(ROOT, "tests", "cases", "top_garbled.dat")
        with self.assertRaises(ValueError):
            model_dc.read_columns(path, 2)

    def test_short_sweep(self):
        with self.assertRaises(ValueError):
            model_dc.core_grid(np.zeros((80, 2)))

    def test_nan_model(self):
        with self.assertRaises(ValueError):
            model_dc.agreement_pct(np.array([np.nan]), np.array([0.0]))

    def test_dac_falling(self):
        with self.assertRaises(ValueError):
            model_dc.dac_parameters(-np.arange(65.0))

    def test_ac_that_never_falls(self):
        with self.assertRaises(ValueError):
            model_dc.bandwidth_khz(np.array([[1e3, 1.0], [1e4, 1.0], [1e5, 0.9]]))


if __name__ == "__main__":
    unittest.main()
