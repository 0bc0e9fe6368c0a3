import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import warmup_top  # noqa: E402
from top import MeasurementError  # noqa: E402

VDD = 1.8
VREF = 0.9
DONE = 375.5e-6


def synthetic_run(columns, cap=1.0e-12, offset=0.6e-9, code=41, held=False, late_code=None, zero_after=0.0):
    time = numpy.arange(0, warmup_top.STOP + 1e-9, 50e-9)
    data = {name: numpy.zeros_like(time) for name in columns}
    data["time"] = time
    after = time >= (0 if held else DONE)

    data["v(done)"] = numpy.where(after, VDD, 0.0)
    data["v(zero)"] = numpy.where(after, zero_after, VDD)
    data["v(half)"] = numpy.where(after, VDD, 0.0)
    data["v(sample)"] = numpy.zeros_like(time)
    data["v(clk_comp)"] = numpy.zeros_like(time)
    data["v(comp_invalid)"] = numpy.zeros_like(time)
    data["v(int_rst)"] = numpy.where(time < (warmup_top.QUIET if held else 65.5e-6), VDD, 0.0)
    for bit in range(6):
        level = VDD if (code >> bit) & 1 else 0.0
        start = VDD if bit == 5 else 0.0
        data[f"v(trim{bit})"] = numpy.where(after, level, start)
    if late_code is not None:
        late = time >= warmup_top.QUIET + 20e-6
        for bit in range(6):
            data[f"v(trim{bit})"][late] = VDD if (late_code >> bit) & 1 else 0.0
    if "v(rst_n)" in columns:
        data["v(rst_n)"] = numpy.where(time >= 60.5e-6, VDD, 0.0)
        data["v(clk)"] = numpy.where(numpy.mod(time, 1e-6) >= 0.5e-6, VDD, 0.0)

    # a net current into SUM makes OUT fall from the quiet window on
    out = numpy.full_like(time, VREF + 0.05)
    quiet = time >= warmup_top.QUIET
    out[quiet] -= offset * (time[quiet] - warmup_top.QUIET) / cap
    data["v(out)"] = out

    data["v(cap_probe)"] = numpy.minimum(time / 1e-6, 1.0)
    data["i(vcap_probe)"] = numpy.where(time < 1e-6, -cap * 1e6, 0.0)
    return data


def write_run(folder, name, data, columns, temp):
    with open(os.path.join(folder, f"{name}.dat"), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(data[column] for column in columns)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000\n")


CALIBRATION = ["time", *warmup_top.CALIBRATION]
HELD = ["time", *warmup_top.HELD]


class Calibration(unittest.TestCase):
    def test_code_and_offset(self):
        code, offset = warmup_top.calibrated(synthetic_run(CALIBRATION, offset=0.6e-9, code=41), VDD)
        self.assertEqual(code, 41)
        self.assertAlmostEqual(offset * 1e9, 0.6, delta=0.005)

    def test_negative_offset_keeps_its_sign(self):
        code, offset = warmup_top.calibrated(synthetic_run(CALIBRATION, offset=-1.3e-9, code=22), VDD)
        self.assertEqual(code, 22)
        self.assertAlmostEqual(offset * 1e9, -1.3, delta=0.005)

    def test_capacitance_at_the_corner_is_used(self):
        _, slow = warmup_top.calibrated(synthetic_run(CALIBRATION, cap=1.12e-12, offset=1.0e-9), VDD)
        _, fast = warmup_top.calibrated(synthetic_run(CALIBRATION, cap=0.88e-12, offset=1.0e-9), VDD)
        self.assertAlmostEqual(slow * 1e9, 1.0, delta=0.005)
        self.assertAlmostEqual(fast * 1e9, 1.0, delta=0.005)

    def test_every_bit_is_read(self):
        for code in (0, 1, 32, 45, 18, 63):
            found, _ = warmup_top.calibrated(synthetic_run(CALIBRATION, code=code), VDD)
            self.assertEqual(found, code)

    def test_code_that_moves_after_done_fails(self):
        with self.assertRaises(MeasurementError):
            warmup_top.calibrated(synthetic_run(CALIBRATION, code=41, late_code=40), VDD)

    def test_calibration_that_never_ends_fails(self):
        data = synthetic_run(CALIBRATION)
        data["v(done)"] = numpy.zeros_like(data["time"])
        with self.assertRaises(MeasurementError):
            warmup_top.calibrated(data, VDD)

    def test_unknown_comparator_output_fails(self):
        data = synthetic_run(CALIBRATION)
        data["v(comp_invalid)"] = numpy.where(data["time"] >= 200e-6, VDD, 0.0)
        with self.assertRaises(MeasurementError):
            warmup_top.calibrated(data, VDD)

    def test_saturated_output_fails(self):
        with self.assertRaises(MeasurementError):
            warmup_top.calibrated(synthetic_run(CALIBRATION, offset=30e-9), VDD)


class Held(unittest.TestCase):
    def test_offset_with_the_code_held(self):
        offset = warmup_top.held(synthetic_run(HELD, offset=-2.4e-9, code=37, held=True), VDD, 37)
        self.assertAlmostEqual(offset * 1e9, -2.4, delta=0.005)

    def test_other_code_on_the_lines_fails(self):
        with self.assertRaises(MeasurementError):
            warmup_top.held(synthetic_run(HELD, code=37, held=True), VDD, 36)

    def test_zero_left_high_fails(self):
        with self.assertRaises(MeasurementError):
            warmup_top.held(synthetic_run(HELD, code=37, held=True, zero_after=VDD), VDD, 37)

    def test_levels_for_a_code(self):
        lines = warmup_top.held_levels(45).splitlines()
        levels = dict(re.match(r"Ahold_(\w+) d_\w+ level_(high|low)$", line).groups() for line in lines)
        self.assertEqual([levels[f"trim{bit}"] for bit in range(5, -1, -1)],
                         ["high", "low", "high", "high", "low", "high"])
        self.assertEqual((levels["zero"], levels["half"], levels["sample"], levels["comp_clk"], levels["done"],
                          levels["comp_invalid"]), ("low", "high", "low", "low", "high", "low"))
        self.assertNotIn("int_rst", levels)


class Worse(unittest.TestCase):
    def test_larger_magnitude_in_both_orders(self):
        self.assertAlmostEqual(warmup_top.worse(0.4e-9, -1.2e-9), 1.2e-9, delta=1e-15)
        self.assertAlmostEqual(warmup_top.worse(-1.2e-9, 0.4e-9), 1.2e-9, delta=1e-15)
        self.assertAlmostEqual(warmup_top.worse(0.9e-9, 0.3e-9), 0.9e-9, delta=1e-15)
        self.assertAlmostEqual(warmup_top.worse(0.3e-9, 0.9e-9), 0.9e-9, delta=1e-15)

    def test_missing_value_fails(self):
        with self.assertRaises(MeasurementError):
            warmup_top.worse(float("nan"), 0.4e-9)
        with self.assertRaises((MeasurementError, TypeError, ValueError)):
            warmup_top.worse(None, 0.4e-9)


class Decks(unittest.TestCase):
    def test_both_decks_expand_the_same_devices(self):
        setup = {"header": "header.spice", "netlist": "cells.spice", "root": "/project"}
        with tempfile.TemporaryDirectory() as folder:
            texts = []
            calibration = warmup_top.CALIBRATION_SOURCES.format(quiet="377u", logic="/project/logic")
            held = warmup_top.HELD_SOURCES.format(release="377u", fall="377.005u", levels=warmup_top.held_levels(41))
            for name, sources in (("calibration", calibration), ("held", held)):
                path = os.path.join(folder, f"{name}.sp")
                warmup_top.write_deck(path, setup, name, name, 0, sources, warmup_top.HELD)
                with open(path) as handle:
                    texts.append(handle.read())
        devices = [[line for line in text.splitlines() if line[:1] and line[0].upper() in "XRCMDQ"] for text in texts]
        self.assertEqual(devices[0], devices[1])
        self.assertTrue(any(line.startswith("Xdut ") for line in devices[0]))
        for text in texts:
            lines = text.splitlines()
            self.assertLess(lines.index(".include header.spice"), lines.index(".temp 0"))


class Collect(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="warmup_top_")
        self.addCleanup(shutil.rmtree, self.folder)

    def test_good_run(self):
        write_run(self.folder, "read", synthetic_run(HELD, held=True), HELD, 70)
        data = warmup_top.collect(self.folder, "read", 70, warmup_top.HELD)
        self.assertIn("v(out)", data)

    def test_header_temperature_left_in_place_fails(self):
        write_run(self.folder, "read", synthetic_run(HELD, held=True), HELD, 70)
        shutil.copy(os.path.join(CASES, "warmup_top_header_temp.log"), os.path.join(self.folder, "read.log"))
        with self.assertRaises(MeasurementError):
            warmup_top.collect(self.folder, "read", 70, warmup_top.HELD)

    def test_log_without_temperature_fails(self):
        write_run(self.folder, "read", synthetic_run(HELD, held=True), HELD, 70)
        with open(os.path.join(self.folder, "read.log"), "w") as handle:
            handle.write("Circuit: * warmup_top\n")
        with self.assertRaises(MeasurementError):
            warmup_top.collect(self.folder, "read", 70, warmup_top.HELD)

    def test_missing_data_fails(self):
        write_run(self.folder, "read", synthetic_run(HELD, held=True), HELD, 70)
        os.remove(os.path.join(self.folder, "read.dat"))
        with self.assertRaises(MeasurementError):
            warmup_top.collect(self.folder, "read", 70, warmup_top.HELD)

    def test_garbled_data_fails(self):
        write_run(self.folder, "read", synthetic_run(HELD, held=True), HELD, 70)
        shutil.copy(os.path.join(CASES, "warmup_top_garbled.dat"), os.path.join(self.folder, "read.dat"))
        with self.assertRaises(MeasurementError):
            warmup_top.collect(self.folder, "read", 70, warmup_top.HELD)

    def test_run_that_stopped_early_fails(self):
        data = synthetic_run(HELD, held=True)
        short = data["time"] < 400e-6
        write_run(self.folder, "read", {name: values[short] for name, values in data.items()}, HELD, 70)
        with self.assertRaises(MeasurementError):
            warmup_top.collect(self.folder, "read", 70, warmup_top.HELD)


class Script(unittest.TestCase):
    def test_missing_environment_fails(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        with tempfile.TemporaryDirectory() as folder:
            environment["SIGNOFF_DIR"] = folder
            script = os.path.join(HERE, "..", "benches", "warmup_top.py")
            result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True,
                                    cwd=os.path.join(HERE, ".."))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
