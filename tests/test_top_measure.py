import os
import subprocess
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import top  # noqa: E402

VDD = 1.8
VREF = 0.9


def synthetic_run(cap=1.12e-12, untrimmed=-7e-9, offset=0.8e-9, pilot_in=5.5e-9, pilot_anti=-4.0e-9,
                  done=374.5e-6, code=45, supply=8e-6, drop1=0.02, drop2=-0.01, quiet_drift=0.0):
    time = numpy.arange(0, 528e-6, 50e-9)
    data = {name: numpy.zeros_like(time) for name in top.COLUMNS}
    data["time"] = time

    data["v(rst_n)"] = numpy.where(time >= 60e-6, VDD, 0.0)
    data["v(clk)"] = numpy.where(numpy.mod(time, 1e-6) >= 0.5e-6, VDD, 0.0)
    data["v(int_rst)"] = numpy.where((time >= 60e-6) & (time < 65.5e-6), VDD, 0.0)
    data["v(clk_comp)"] = numpy.where((time >= 113.5e-6) & (time < 114.5e-6), VDD, 0.0)
    data["v(done)"] = numpy.where(time >= done, VDD, 0.0)
    data["v(zero)"] = numpy.where(time < done, VDD, 0.0)
    data["v(half)"] = numpy.where(time >= done, VDD, 0.0)
    for bit in range(6):
        level = VDD if (code >> bit) & 1 else 0.0
        start = VDD if bit == 5 else 0.0
        data[f"v(trim{bit})"] = numpy.where(time >= done, level, start)

    # integrator output piece by piece
    out = numpy.full_like(time, VREF)
    first = (time >= 65.5e-6) & (time < 113.5e-6)
    out[first] = VREF - untrimmed * (time[first] - 65.5e-6) / cap
    quiet = (time >= 377e-6) & (time < 427e-6)
    out[quiet] = VREF - offset * (time[quiet] - 377e-6) / cap + quiet_drift * (time[quiet] - 377e-6) / 50e-6
    level = VREF - offset * 50e-6 / cap + quiet_drift
    inphase = (time >= 427e-6) & (time < 477e-6)
    out[inphase] = level - pilot_in * (time[inphase] - 427e-6) / cap
    level -= pilot_in * 50e-6 / cap
    anti = time >= 477e-6
    out[anti] = level - pilot_anti * (time[anti] - 477e-6) / cap
    data["v(out)"] = out
    data["v(xdut.vref)"] = numpy.full_like(time, VREF)

    data["v(phase)"] = sum(numpy.where(time >= edge, 1.0, 0.0) for edge in (377e-6, 427e-6, 477e-6, 527e-6))
    data["v(vin)"] = numpy.full_like(time, 0.45)
    data["v(in1)"] = 0.45 + drop1 + numpy.zeros_like(time)
    data["v(in2)"] = 0.45 + drop2 + numpy.zeros_like(time)
    data["v(cap_probe)"] = numpy.minimum(time / 1e-6, 1.0)
    data["i(vcap_probe)"] = numpy.where(time < 1e-6, -cap * 1e6, 0.0)
    data["i(vdd_ip)"] = numpy.full_like(time, -supply)
    return data


# 0.36 uW of logic at 1.8 V is 0.2 uA
LOGIC_WATTS = 0.36e-6


def measure(data, logic_watts=LOGIC_WATTS):
    return top.measure(data, logic_watts)


def write_run(folder, data):
    with open(os.path.join(folder, "top.dat"), "w") as handle:
        handle.write(" ".join(top.COLUMNS) + "\n")
        for row in zip(*(data[name] for name in top.COLUMNS)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_script(folder):
    script = os.path.join(HERE, "..", "benches", "top.py")
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)


class KnownAnswer(unittest.TestCase):
    def test_figures(self):
        figures = measure(synthetic_run())
        self.assertAlmostEqual(figures["cap_pf"], 1.12, places=3)
        self.assertAlmostEqual(figures["offset_na"], 0.8, places=2)
        self.assertAlmostEqual(figures["offset_signed_na"], 0.8, places=2)
        self.assertAlmostEqual(figures["offset_untrimmed_na"], -7.0, places=1)
        self.assertAlmostEqual(figures["pilot_in_na"], 5.5, places=2)
        self.assertAlmostEqual(figures["pilot_anti_na"], -4.0, places=2)
        self.assertAlmostEqual(figures["pilot_error_pct"], 4.0, places=1)
        self.assertEqual(figures["cal_cycles"], 315)
        self.assertEqual(figures["trim_code"], 45)
        self.assertEqual(figures["trial_code"], 32)
        self.assertAlmostEqual(figures["idd_analog_ua"], 8.0, places=3)
        self.assertAlmostEqual(figures["idd_logic_ua"], 0.2, places=4)
        self.assertAlmostEqual(figures["idd_ua"], 8.2, places=4)

    def test_logic_power_scales_the_supply_figure(self):
        figures = measure(synthetic_run(), 2 * LOGIC_WATTS)
        self.assertAlmostEqual(figures["idd_ua"], 8.4, places=4)
        self.assertAlmostEqual(figures["shunt1_na"], 0.2, places=3)
        self.assertAlmostEqual(figures["shunt2_na"], -0.1, places=3)

    def test_negative_offset_keeps_its_sign(self):
        figures = measure(synthetic_run(offset=-1.3e-9))
        self.assertAlmostEqual(figures["offset_signed_na"], -1.3, places=2)
        self.assertAlmostEqual(figures["offset_na"], 1.3, places=2)

    def test_capacitance_at_the_corner_is_used(self):
        slow = measure(synthetic_run(cap=1.12e-12, offset=1.0e-9))
        fast = measure(synthetic_run(cap=0.88e-12, offset=1.0e-9))
        self.assertAlmostEqual(slow["offset_na"], 1.0, places=2)
        self.assertAlmostEqual(fast["offset_na"], 1.0, places=2)
        self.assertAlmostEqual(fast["cap_pf"], 0.88, places=3)

    def test_worst_pilot_window_in_both_orders(self):
        first = measure(synthetic_run(pilot_in=6.0e-9, pilot_anti=-4.5e-9))
        second = measure(synthetic_run(pilot_in=5.5e-9, pilot_anti=-6.0e-9))
        self.assertAlmostEqual(first["pilot_error_pct"], 4.0, places=1)
        self.assertAlmostEqual(second["pilot_error_pct"], 4.0, places=1)

    def test_offset_with_the_pilot_on(self):
        figures = measure(synthetic_run(offset=0.2e-9, pilot_in=6.0e-9, pilot_anti=-4.0e-9))
        self.assertAlmostEqual(figures["pilot_offset_signed_na"], 0.8, places=2)
        self.assertAlmostEqual(figures["pilot_offset_na"], 0.8, places=2)

    def test_negative_offset_with_the_pilot_on(self):
        figures = measure(synthetic_run(offset=-0.2e-9, pilot_in=4.0e-9, pilot_anti=-6.0e-9))
        self.assertAlmostEqual(figures["pilot_offset_signed_na"], -0.8, places=2)
        self.assertAlmostEqual(figures["pilot_offset_na"], 0.8, places=2)

    def test_swapped_pilot_sign_fails_the_row(self):
        figures = measure(synthetic_run(pilot_in=-5.0e-9, pilot_anti=5.0e-9))
        self.assertAlmostEqual(figures["pilot_error_pct"], 40.0, places=1)

    def test_untrimmed_offset_read_before_the_output_clips(self):
        data = synthetic_run(untrimmed=-30e-9)
        data["v(out)"] = numpy.clip(data["v(out)"], 0.05, VDD - 0.05)
        figures = measure(data)
        self.assertAlmostEqual(figures["offset_untrimmed_na"], -30.0, places=1)

    def test_late_done_counts_more_cycles(self):
        figures = measure(synthetic_run(done=376.5e-6))
        self.assertEqual(figures["cal_cycles"], 317)


POWER_REPORT = """Annotated 629 pin activities.
vcd           629
unannotated     0
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           2.8092e-08 0.0000e+00 3.1331e-10 2.8406e-08   7.5%
Clock                2.4524e-07 1.0524e-07 3.0312e-10 3.5078e-07  92.4%
----------------------------------------------------------------
Total                2.7333e-07 1.0524e-07 1.0125e-09 3.7959e-07 100.0%
"""


class LogicPower(unittest.TestCase):
    def test_annotated_pins(self):
        self.assertEqual(top.annotated_pins(POWER_REPORT), 629)

    def test_report_without_annotation_fails(self):
        with self.assertRaises(top.MeasurementError):
            top.annotated_pins(POWER_REPORT.replace("vcd           629", "vcd"))

    def test_missing_activity_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(top.MeasurementError):
                top.logic_power(folder)

    def test_empty_activity_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            open(os.path.join(folder, top.LOGIC_VCD), "w").close()
            with self.assertRaises(top.MeasurementError):
                top.logic_power(folder)


class BadInput(unittest.TestCase):
    def test_saturated_output_cannot_be_read(self):
        with self.assertRaises(top.MeasurementError):
            measure(synthetic_run(quiet_drift=-0.7))

    def test_calibration_that_never_ends(self):
        with self.assertRaises(top.MeasurementError):
            measure(synthetic_run(done=600e-6))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(HERE, "cases", "top_garbled.dat")) as source:
                text = source.read()
            with open(os.path.join(folder, "top.dat"), "w") as handle:
                handle.write(text)
            result = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            data = synthetic_run()
            write_run(folder, data)
            path = os.path.join(folder, "top.dat")
            with open(path) as handle:
                lines = handle.readlines()
            lines[0] = lines[0].replace("v(done)", "v(dome)")
            with open(path, "w") as handle:
                handle.writelines(lines)
            result = run_script(folder)
        self.assertNotEqual(result.returncode, 0)

    def test_good_file_without_logic_activity_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, synthetic_run())
            result = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("logic activity", result.stderr)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
