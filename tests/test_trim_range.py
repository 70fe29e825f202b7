import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import trim_range  # noqa: E402


def sample(step, untrimmed, trimmed):
    return {"trim_step_mv": step, "offset_untrimmed_mv": untrimmed, "offset_trimmed_mv": trimmed}


class Figures(unittest.TestCase):
    def test_reads_the_bench_lines(self):
        text = ("code  0: offset +3.100 mV\ntrim_step_mv = 0.9000\ntrim_code = 3\n"
                "offset_untrimmed_mv = 3.1000\noffset_trimmed_mv = 0.4000\n")
        self.assertEqual(trim_range.read_figures(text, "x"), sample(0.9, 3.1, 0.4))

    def test_missing_garbled_or_repeated_fails(self):
        good = "trim_step_mv = 0.9\noffset_untrimmed_mv = 3.1\noffset_trimmed_mv = 0.4\n"
        for text in (good.replace("trim_step_mv = 0.9\n", ""), good.replace("3.1", "three"),
                     good.replace("0.4", "nan"), good + "offset_trimmed_mv = 0.5\n", ""):
            with self.assertRaises(trim_range.RangeError, msg=text):
                trim_range.read_figures(text, "x")


class Range(unittest.TestCase):
    def test_known_answer(self):
        # untrimmed 1, -1, 3, -3 mV: sigma sqrt(20/3); smallest range 15 x 0.9 mV
        samples = [sample(1.0, 1, 0.2), sample(0.9, -1, 0.3), sample(1.1, 3, 0.1), sample(1.2, -3, 0.4)]
        sigma, smallest, in_sigma, worst = trim_range.corner_range(samples)
        self.assertAlmostEqual(sigma, math.sqrt(20 / 3))
        self.assertAlmostEqual(smallest, 13.5)
        self.assertAlmostEqual(in_sigma, 13.5 / math.sqrt(20 / 3))
        self.assertAlmostEqual(worst, 0.4)

    def test_worst_in_both_orders(self):
        first = [sample(0.9, 2, 0.7), sample(1.2, -2, 0.1)]
        for samples in (first, first[::-1]):
            sigma, smallest, in_sigma, worst = trim_range.corner_range(samples)
            self.assertAlmostEqual(smallest, 13.5)
            self.assertAlmostEqual(worst, 0.7)

    def test_too_few_or_no_spread_fails(self):
        for samples in ([], [sample(1, 2, 0.1)], [sample(1, 2, 0.1), sample(1, 2, 0.2)]):
            with self.assertRaises(trim_range.RangeError):
                trim_range.corner_range(samples)


def held(chosen, cold, hot, step=1.4, untrimmed=3.0):
    figures = sample(step, untrimmed, abs(chosen))
    figures.update(offset_chosen_mv=chosen, offset_held_0c_mv=cold, offset_held_85c_mv=hot)
    return figures


class Drift(unittest.TestCase):
    def test_reads_the_held_lines(self):
        text = ("trim_step_mv = 1.4\noffset_untrimmed_mv = 3.0\noffset_trimmed_mv = 0.2\n"
                "offset_chosen_mv = -0.2\noffset_held_0c_mv = -0.5\noffset_held_85c_mv = 0.7\n"
                "offset_held_mv = 0.7\n")
        self.assertEqual(trim_range.read_figures(text, "x"), held(-0.2, -0.5, 0.7, untrimmed=3.0))

    def test_part_of_the_held_lines_fails(self):
        text = "trim_step_mv = 1.4\noffset_untrimmed_mv = 3.0\noffset_trimmed_mv = 0.2\n"
        for extra in ("offset_held_0c_mv = -0.5\noffset_held_85c_mv = 0.7\n",
                      "offset_chosen_mv = -0.2\noffset_held_85c_mv = 0.7\n"):
            with self.assertRaises(trim_range.RangeError, msg=extra):
                trim_range.read_figures(text + extra, "x")

    def test_known_answer(self):
        # drifts at 0 C: -0.3 and +0.4 mV (rms sqrt(0.125)); at 85 C: +1.0 and -0.6 (rms sqrt(0.68))
        samples = [held(0.2, -0.1, 1.2), held(-0.5, -0.1, -1.1)]
        drift = trim_range.corner_drift(samples)
        self.assertAlmostEqual(drift[0.0][0], math.sqrt(0.125))
        self.assertAlmostEqual(drift[0.0][1], 0.4)
        self.assertAlmostEqual(drift[0.0][2], 0.1)
        self.assertAlmostEqual(drift[85.0][0], math.sqrt(0.68))
        self.assertAlmostEqual(drift[85.0][1], 1.0)
        self.assertAlmostEqual(drift[85.0][2], 1.2)

    def test_worst_in_both_orders(self):
        first = [held(0.1, 0.2, -1.3), held(-0.1, 0.6, 0.3)]
        for samples in (first, first[::-1]):
            drift = trim_range.corner_drift(samples)
            self.assertAlmostEqual(drift[0.0][1], 0.7)
            self.assertAlmostEqual(drift[85.0][1], 1.4)
            self.assertAlmostEqual(drift[85.0][2], 1.3)

    def test_none_without_held_figures_and_a_mix_fails(self):
        self.assertIsNone(trim_range.corner_drift([sample(1, 2, 0.1), sample(1, -2, 0.2)]))
        with self.assertRaises(trim_range.RangeError):
            trim_range.corner_drift([sample(1, 2, 0.1), held(0.1, 0.2, 0.3)])


class Folder(unittest.TestCase):
    def test_reads_every_sample_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            for number, untrimmed in ((1, 4.0), (2, -4.0), (10, 0.0)):
                run = Path(folder) / f"spec/trim/slow_cold_sample_{number}"
                run.mkdir(parents=True)
                (run / "command.log").write_text(f"trim_step_mv = 1.3\noffset_untrimmed_mv = {untrimmed}\n"
                                             "offset_trimmed_mv = 0.5\n")
            logs = trim_range.sample_logs(folder)
            self.assertEqual([path.parent.name for path in logs],
                             ["slow_cold_sample_1", "slow_cold_sample_2", "slow_cold_sample_10"])

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(trim_range.RangeError):
                trim_range.sample_logs(folder)


if __name__ == "__main__":
    unittest.main()
