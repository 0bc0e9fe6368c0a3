import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
SCRIPT = os.path.join(BENCHES, "offset_stats.py")
sys.path.insert(0, BENCHES)
import offset_stats  # noqa: E402

CASE = os.path.join(HERE, "cases", "offset_values.csv")


class OffsetStats(unittest.TestCase):
    def test_known_answer(self):
        # values -2, 0, 2, 4: mean 1, sample sigma sqrt(20/3)
        values = offset_stats.read_values(CASE, "offset_spread")
        self.assertEqual(values, [-2.0, 0.0, 2.0, 4.0])
        result = offset_stats.stats(values, -32.0, 31.5)
        self.assertAlmostEqual(result["mean_na"], 1.0)
        self.assertAlmostEqual(result["sigma_na"], (20 / 3) ** 0.5)
        self.assertEqual(result["min_na"], -2.0)
        self.assertEqual(result["max_na"], 4.0)
        # offsets -31.5 .. +32 are trimmable; +32 is 31 nA above the mean
        self.assertAlmostEqual(result["trim_sigma"], 31.0 / (20 / 3) ** 0.5)

    def test_factor_of_two_caught(self):
        values = offset_stats.read_values(CASE, "offset_spread")
        base = offset_stats.stats(values, -32.0, 31.5)
        doubled = offset_stats.stats([2 * v for v in values], -32.0, 31.5)
        self.assertAlmostEqual(doubled["sigma_na"], 2 * base["sigma_na"])
        self.assertNotAlmostEqual(doubled["trim_sigma"], base["trim_sigma"], places=2)

    def run_cli(self, text, *extra):
        with tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False) as handle:
            handle.write(text)
        try:
            return subprocess.run([sys.executable, SCRIPT, handle.name,
                                   "--min-samples", "4", *extra], capture_output=True, text=True)
        finally:
            os.unlink(handle.name)

    def test_cli_prints(self):
        with open(CASE) as handle:
            run = self.run_cli(handle.read())
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("mean_na = 1", run.stdout)
        self.assertIn("samples = 4", run.stdout)

    def test_missing_file_fails(self):
        run = subprocess.run([sys.executable, SCRIPT, "/nonexistent/values.csv"],
                             capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)

    def test_garbled_fails(self):
        self.assertNotEqual(self.run_cli("row,where,value\noffset_spread,s1,abc\n").returncode, 0)
        self.assertNotEqual(self.run_cli("garbage without columns\n1,2\n").returncode, 0)
        self.assertNotEqual(self.run_cli("row,where,value\noffset_spread,s1,nan\n" * 5).returncode, 0)

    def test_too_few_samples_fails(self):
        self.assertNotEqual(self.run_cli("row,where,value\noffset_spread,s1,1\noffset_spread,s2,2\n").returncode, 0)


if __name__ == "__main__":
    unittest.main()
