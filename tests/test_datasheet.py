import contextlib
import io
import math
import os
import sys
import shutil
import tempfile
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VALUES = CASES / "datasheet" / "values.csv"
VDDA = 1.2


def transitions_text(fast_a, fast_b, precise):
    """A transitions file whose halves sit the given LSB above the ideal transitions."""
    lines = [f"vdda {VDDA}"]
    for mode, half, shift, bits in (("fast", "a", fast_a, 7), ("fast", "b", fast_b, 7), ("precise", "a", precise, 8)):
        step = VDDA / 2 ** bits
        lines += [f"{mode} {half} {k} {(k + shift) * step:.12f}" for k in range(1, 2 ** bits)]
    return "\n".join(lines) + "\n"


def make_run(folder, samples):
    """A run folder with model runs {(corner, sample): (fast a, fast b, precise)} and the fast_inl row
    that they give."""
    spec = Path(folder) / "spec"
    spec.mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    for (corner, sample), shifts in samples.items():
        run = spec / "model" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "transitions.txt").write_text(transitions_text(*shifts))
        rows.append(f"fast_inl,{corner} sample {sample},{max(abs(shifts[0]), abs(shifts[1])):.4f},LSB,configured")
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return spec


def picked(spec, mode):
    runs = datasheet.load_model_runs(spec, datasheet.read_values(spec / "values.csv"))
    picks, worst = datasheet.linearity_picks(runs, mode)
    return [(corner, sample) for corner, sample, _, _ in picks], worst


class Worst(unittest.TestCase):
    def test_sample_in_both_orders(self):
        self.assertEqual(datasheet.worst_sample({1: 0.2, 2: 0.45, 3: 0.1}), (2, 0.45))
        self.assertEqual(datasheet.worst_sample({1: 0.45, 2: 0.2, 3: 0.1}), (1, 0.45))
        self.assertEqual(datasheet.worst_sample({3: 0.1, 2: 0.2, 1: 0.45}), (1, 0.45))

    def test_sample_tie_takes_the_lowest(self):
        self.assertEqual(datasheet.worst_sample({4: 0.3, 2: 0.3, 7: 0.1}), (2, 0.3))

    def test_corner_in_both_orders(self):
        self.assertEqual(datasheet.worst_corner({"tt": (1, 0.2), "slow_cold": (3, 0.6), "fast_hot": (2, 0.4)}),
                         "slow_cold")
        self.assertEqual(datasheet.worst_corner({"tt": (1, 0.2), "slow_cold": (3, 0.4), "fast_hot": (2, 0.6)}),
                         "fast_hot")
        self.assertEqual(datasheet.worst_corner({"slow_cold": (3, 0.4), "tt": (1, 0.7)}), "tt")

    def test_corner_tie_keeps_tt(self):
        self.assertEqual(datasheet.worst_corner({"slow_cold": (3, 0.5), "tt": (1, 0.5)}), "tt")

    def test_value_in_both_orders(self):
        values = [("tt", 0.2), ("slow_cold", 0.7), ("fast_hot", -0.9)]
        self.assertEqual(datasheet.worst_of(values), ("slow_cold", 0.7))
        self.assertEqual(datasheet.worst_of(values[::-1]), ("slow_cold", 0.7))
        with self.assertRaises(DatasheetError):
            datasheet.worst_of([])


class Linearity(unittest.TestCase):
    def test_worst_corner_and_sample(self):
        samples = {("tt", 1): (0.1, -0.2, 0.5), ("tt", 2): (0.3, 0.0, 0.1),
                   ("slow_cold", 1): (0.25, 0.0, -0.7), ("slow_cold", 2): (0.0, 0.1, 0.2)}
        with tempfile.TemporaryDirectory() as folder:
            spec = make_run(folder, samples)
            self.assertEqual(picked(spec, "fast"), ([("tt", 2)], "tt"))
            self.assertEqual(picked(spec, "precise"), ([("tt", 1), ("slow_cold", 1)], "slow_cold"))

    def test_worst_corner_and_sample_swapped(self):
        samples = {("tt", 1): (0.3, 0.0, 0.1), ("tt", 2): (0.1, -0.2, 0.5),
                   ("slow_cold", 1): (0.0, 0.1, 0.2), ("slow_cold", 2): (0.0, -0.35, -0.7)}
        with tempfile.TemporaryDirectory() as folder:
            spec = make_run(folder, samples)
            self.assertEqual(picked(spec, "fast"), ([("tt", 1), ("slow_cold", 2)], "slow_cold"))
            self.assertEqual(picked(spec, "precise"), ([("tt", 2), ("slow_cold", 2)], "slow_cold"))

    def test_half_b_counts(self):
        samples = {("tt", 1): (0.1, 0.0, 0.0), ("fast_hot", 1): (0.0, -0.4, 0.0)}
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(picked(make_run(folder, samples), "fast"), ([("tt", 1), ("fast_hot", 1)], "fast_hot"))

    def test_missing_runs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = make_run(folder, {("tt", 1): (0.1, 0.0, 0.0), ("slow_cold", 1): (0.2, 0.0, 0.0)})
            (spec / "model" / "slow_cold_sample_1" / "transitions.txt").unlink()
            with self.assertRaises(DatasheetError):
                picked(spec, "fast")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(DatasheetError):
                picked(make_run(folder, {("slow_cold", 1): (0.2, 0.0, 0.0)}), "fast")
        with tempfile.TemporaryDirectory() as folder:
            spec = make_run(folder, {})
            with self.assertRaises(DatasheetError):
                datasheet.model_runs(spec)
            (spec / "model" / "tt").mkdir(parents=True)
            with self.assertRaises(DatasheetError):
                datasheet.model_runs(spec)

    def test_row_without_its_run_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = make_run(folder, {("tt", 1): (0.1, 0.0, 0.0), ("fast_hot", 1): (0.3, 0.0, 0.0)})
            shutil.rmtree(spec / "model" / "fast_hot_sample_1")
            with self.assertRaises(DatasheetError):
                picked(spec, "fast")

    def test_run_unlike_its_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = make_run(folder, {("tt", 1): (0.1, 0.0, 0.0)})
            (spec / "values.csv").write_text("row,where,value,unit,netlist\nfast_inl,tt sample 1,0.2,LSB,configured\n")
            with self.assertRaises(DatasheetError):
                picked(spec, "fast")
            (spec / "values.csv").write_text("row,where,value,unit,netlist\nfast_inl,tt sample 2,0.1,LSB,configured\n")
            with self.assertRaises(DatasheetError):
                picked(spec, "fast")


class Figures(unittest.TestCase):
    def test_energy_per_conversion(self):
        self.assertAlmostEqual(datasheet.energy_per_conversion_pj(120.0, 25e6), 4.8, places=9)
        self.assertAlmostEqual(datasheet.energy_per_conversion_pj(107.764, 25e6), 4.31056, places=9)
        self.assertAlmostEqual(datasheet.energy_per_conversion_pj(120.0, 6.25e6), 19.2, places=9)

    def test_walden_fom(self):
        self.assertAlmostEqual(datasheet.walden_fom_fj(120.0, 6.0, 25e6), 75.0, places=9)
        self.assertAlmostEqual(datasheet.walden_fom_fj(120.0, 7.0, 25e6), 37.5, places=9)
        self.assertAlmostEqual(datasheet.walden_fom_fj(107.764, 6.5, 25e6), 4.31056e3 / 2 ** 6.5, places=9)

    def test_spectrum_of_known_tones(self):
        count = 1024
        n = numpy.arange(count)
        codes = 64 + 64 * numpy.sin(2 * math.pi * 101 * n / count) + 0.64 * numpy.cos(2 * math.pi * 303 * n / count)
        levels = datasheet.spectrum_dbfs(list(codes), 7)
        self.assertEqual(len(levels), count // 2)
        self.assertAlmostEqual(levels[101 - 1], 0.0, places=6)
        self.assertAlmostEqual(levels[303 - 1], -40.0, places=6)
        self.assertAlmostEqual(datasheet.spectrum_dbfs(list(codes), 8)[101 - 1], -20 * math.log10(2), places=6)


class Values(unittest.TestCase):
    def test_reads_the_fixture(self):
        table = datasheet.read_values(VALUES)
        self.assertEqual(datasheet.value_at(table, "fast_power", "tt", "uW"), 120.0)
        self.assertEqual(datasheet.worst_of(datasheet.row_values(table, "fast_dnl", "LSB")), ("tt sample 2", 0.31))
        self.assertEqual(datasheet.worst_of(datasheet.row_values(table, "fast_inl", "LSB")),
                         ("slow_cold sample 1", 0.44))
        self.assertEqual(datasheet.worst_of(datasheet.row_values(table, "model_agrees_fast", "LSB")),
                         ("slow_cold", 1.0))
        self.assertEqual(datasheet.worst_of(datasheet.row_values(table, "model_agrees_precise", "LSB")), ("tt", 1.0))
        self.assertEqual(table["offset_untrimmed_sigma"], [("tt, sigma of 24 samples", 4.0, "mV")])
        self.assertEqual(datasheet.folder_of("tt sample 4"), "tt_sample_4")
        self.assertEqual(datasheet.folder_of("tt fclk=250000000.0"), "tt_fclk_250000000.0")

    def test_missing_row_or_place_fails(self):
        table = datasheet.read_values(VALUES)
        with self.assertRaises(DatasheetError):
            datasheet.row_values(table, "fast_analog_error", "LSB")
        with self.assertRaises(DatasheetError):
            datasheet.value_at(table, "fast_power", "slow_cold", "uW")
        with self.assertRaises(DatasheetError):
            datasheet.value_at(table, "fast_power", "tt", "mW")

    def test_bad_files_fail(self):
        good = VALUES.read_text()
        cases = {
            "garbled value": good.replace("fast_power,tt,120.0,", "fast_power,tt,12O.0,"),
            "empty value": good.replace("fast_power,tt,120.0,", "fast_power,tt,,"),
            "not finite": good.replace("fast_power,tt,120.0,", "fast_power,tt,nan,"),
            "short line": good + "fast_dnl,tt sample 3,0.1\n",
            "other header": good.replace("row,where,value,unit,netlist", "row,where,value,unit"),
            "empty": "",
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, content in cases.items():
                path = Path(folder) / "values.csv"
                path.write_text(content)
                with self.subTest(name):
                    with self.assertRaises(DatasheetError):
                        datasheet.read_values(path)
            with self.assertRaises(OSError):
                datasheet.read_values(Path(folder) / "none.csv")


class CodeErrors(unittest.TestCase):
    def test_signed_errors(self):
        inputs = [("fast", 0, 0.5), ("fast", 1, 0.24765625), ("precise", 0, 0.99414063)]
        codes = [(100.0, 63, 0, "fast"), (140.0, 33, 1, "fast"), (300.0, 254, 0, "precise")]
        self.assertEqual(datasheet.code_errors(inputs, codes, "codes.txt"), [-1, 2, 0])

    def test_full_scale_input(self):
        self.assertEqual(datasheet.code_errors([("fast", 0, 1.0)], [(1.0, 127, 0, "fast")], "codes.txt"), [0])

    def test_missing_extra_or_misplaced_codes_fail(self):
        inputs = [("fast", 0, 0.5), ("fast", 1, 0.5)]
        for codes in ([(1.0, 64, 0, "fast")],
                      [(1.0, 64, 0, "fast"), (2.0, 64, 1, "fast"), (3.0, 64, 0, "fast")],
                      [(1.0, 64, 0, "fast"), (2.0, 64, 0, "fast")],
                      [(1.0, 64, 0, "fast"), (2.0, 128, 1, "precise")]):
            with self.subTest(codes=codes):
                with self.assertRaises(DatasheetError):
                    datasheet.code_errors(inputs, codes, "codes.txt")

    def test_corner_files(self):
        inputs = datasheet.read_inputs(CASES / "precise.txt")
        ideal = [datasheet.ideal_code("precise", fraction) for _, _, fraction in inputs]
        with tempfile.TemporaryDirectory() as folder:
            spec = Path(folder) / "spec"
            (spec / "precise" / "tt" / "model").mkdir(parents=True)
            (spec / "values.csv").write_text("row,where,value,unit,netlist\nprecise_codes,tt,1.0,LSB,schematic\n")
            table = datasheet.read_values(spec / "values.csv")
            lines = [f"{100.0 * (index + 1):.3f} {code + (index == 2)} 0 1\n" for index, code in enumerate(ideal)]
            (spec / "precise" / "tt" / "codes.txt").write_text("".join(lines))
            with self.assertRaises(DatasheetError):
                datasheet.corner_codes(spec, table, "precise")
            model = [f"{100.0 * (index + 1):.3f} {code - (index == 5)} 0 1\n" for index, code in enumerate(ideal)]
            (spec / "precise" / "tt" / "model" / "codes.txt").write_text("".join(model))
            _, found = datasheet.corner_codes(spec, table, "precise")
        transistor, modelled = found["tt"]
        self.assertEqual(transistor, [0, 0, 1] + [0] * (len(inputs) - 3))
        self.assertEqual(modelled, [0] * 5 + [-1] + [0] * (len(inputs) - 6))


class Run(unittest.TestCase):
    def fails(self, run, out, word):
        printed = io.StringIO()
        with contextlib.redirect_stderr(printed):
            status = datasheet.main(["datasheet.py", str(run), str(out)])
        self.assertEqual(status, 1)
        self.assertIn(word, printed.getvalue())
        self.assertFalse(out.exists())

    def test_missing_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "out"
            spec = make_run(Path(folder) / "run", {("tt", 1): (0.1, 0.0, 0.0)})
            self.fails(spec.parent, out, "model.params")
            (spec / "values.csv").unlink()
            self.fails(spec.parent, out, "values.csv")


if __name__ == "__main__":
    unittest.main()
