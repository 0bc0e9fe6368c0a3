import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "core_thd.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import core_thd  # noqa: E402


def sine_record(second, third, step=50e-9, offset=-5e-9):
    time = numpy.arange(0, 300e-6 + step / 2, step)
    omega = 2 * numpy.pi * 20e3
    value = (offset + 25e-9 * numpy.sin(omega * time) + second * numpy.cos(2 * omega * time)
             + third * numpy.sin(3 * omega * time))
    return time, value


def run_on_case(name):
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(os.path.join(CASES, name), os.path.join(folder, "core_thd.txt"))
        return run_script(folder)


def run_script(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = folder
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


class KnownSignal(unittest.TestCase):
    def test_second_and_third(self):
        time, value = sine_record(0.5e-9, 0.25e-9)
        expected = 100 * numpy.hypot(0.5, 0.25) / 25
        self.assertAlmostEqual(core_thd.thd_percent(time, value), expected, places=4)

    def test_doubled_harmonic_doubles_thd(self):
        time, value = sine_record(1.0e-9, 0.0)
        self.assertAlmostEqual(core_thd.thd_percent(time, value), 4.0, places=4)

    def test_sign_and_offset_do_not_matter(self):
        time, value = sine_record(0.5e-9, 0.0, offset=30e-9)
        self.assertAlmostEqual(core_thd.thd_percent(time, -value), 2.0, places=4)

    def test_settling_period_is_skipped(self):
        time, value = sine_record(0.0, 0.0)
        value[time < 40e-6] += 50e-9 * numpy.exp(-time[time < 40e-6] / 5e-6)
        self.assertLess(core_thd.thd_percent(time, value), 1e-6)

    def test_case_file(self):
        time, value = core_thd.read_wrdata(os.path.join(CASES, "core_thd_known.txt"))
        expected = 100 * numpy.hypot(0.5, 0.25) / 25
        self.assertAlmostEqual(core_thd.thd_percent(time, value), expected, places=4)


class BadInput(unittest.TestCase):
    def test_garbled_value(self):
        with self.assertRaises(ValueError):
            core_thd.read_wrdata(os.path.join(CASES, "core_thd_garbled.txt"))

    def test_short_record(self):
        time, value = core_thd.read_wrdata(os.path.join(CASES, "core_thd_short.txt"))
        with self.assertRaises(ValueError):
            core_thd.thd_percent(time, value)

    def test_uneven_step(self):
        time, value = core_thd.read_wrdata(os.path.join(CASES, "core_thd_uneven.txt"))
        with self.assertRaises(ValueError):
            core_thd.thd_percent(time, value)

    def test_missing_file_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("thd_pct", result.stdout)

    def test_no_run_folder_exits_nonzero(self):
        result = run_script(None)
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_file_exits_nonzero(self):
        result = run_on_case("core_thd_garbled.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("thd_pct", result.stdout)

    def test_good_file_prints_figure(self):
        result = run_on_case("core_thd_known.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertRegex(result.stdout, r"^thd_pct = 2\.23\d\d$")


if __name__ == "__main__":
    unittest.main()
