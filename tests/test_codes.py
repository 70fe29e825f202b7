import os
import sys
import tempfile
import unittest

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import codes  # noqa: E402


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class IdealCode(unittest.TestCase):
    def test_known_answers(self):
        self.assertEqual(codes.ideal_code("fast", 0.5), 64)
        self.assertEqual(codes.ideal_code("precise", 0.5), 128)
        self.assertEqual(codes.ideal_code("fast", 0.24765625), 31)
        self.assertEqual(codes.ideal_code("precise", 0.99414063), 254)

    def test_full_scale_clamps(self):
        self.assertEqual(codes.ideal_code("fast", 1.0), 127)


class CodeErrors(unittest.TestCase):
    def test_exact_and_signs(self):
        inputs = [("fast", 0, 0.5), ("fast", 1, 0.5)]
        self.assertEqual(codes.code_errors(inputs, [(1, 63, 0, "fast"), (2, 66, 1, "fast")]), [1, 2])

    def test_worst_in_both_orders(self):
        inputs = [("fast", 0, 0.25), ("fast", 1, 0.75)]
        first = codes.code_errors(inputs, [(1, 31, 0, "fast"), (2, 99, 1, "fast")])
        second = codes.code_errors(inputs, [(1, 29, 0, "fast"), (2, 96, 1, "fast")])
        self.assertEqual(max(first), 3)
        self.assertEqual(max(second), 3)

    def test_missing_and_extra_count_full_scale(self):
        inputs = [("precise", 0, 0.5), ("precise", 0, 0.25)]
        self.assertEqual(codes.code_errors(inputs, [(1, 128, 0, "precise")]), [0, 256])
        extra = [(1, 128, 0, "precise"), (2, 64, 0, "precise"), (3, 64, 0, "precise")]
        self.assertEqual(max(codes.code_errors(inputs, extra)), 256)

    def test_wrong_half_or_mode_counts_full_scale(self):
        inputs = [("fast", 0, 0.5)]
        self.assertEqual(codes.code_errors(inputs, [(1, 64, 1, "fast")]), [128])
        self.assertEqual(codes.code_errors(inputs, [(1, 64, 0, "precise")]), [128])


class Files(unittest.TestCase):
    def test_reads_known_files(self):
        with tempfile.TemporaryDirectory() as folder:
            inputs = codes.read_inputs(write(folder, "in.txt", "# c\nfast a 0.5\nprecise a 0.25\n"))
            logged = codes.read_codes(write(folder, "codes.txt", "100.0 64 0 0\n260.5 64 0 1\n"))
        self.assertEqual(inputs, [("fast", 0, 0.5), ("precise", 0, 0.25)])
        self.assertEqual(codes.code_errors(inputs, logged), [0, 0])

    def test_garbled_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in ("fast a\n", "slow a 0.5\n", "fast a 1.5\n", "", "fast c 0.5\n"):
                with self.assertRaises(codes.BadInput):
                    codes.read_inputs(write(folder, "in.txt", text))
            for text in ("12.0 sixty 0 0\n", "12.0 64 0\n", "12.0 300 0 0\n", "12.0 64 0 2\n"):
                with self.assertRaises(codes.BadInput):
                    codes.read_codes(write(folder, "codes.txt", text))

    def test_missing_codes_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            old = os.environ.get("SIGNOFF_DIR")
            os.environ["SIGNOFF_DIR"] = folder
            try:
                self.assertNotEqual(codes.main(["codes.py", "fast"]), 0)
            finally:
                if old is None:
                    del os.environ["SIGNOFF_DIR"]
                else:
                    os.environ["SIGNOFF_DIR"] = old

    def test_unknown_bench_fails(self):
        self.assertNotEqual(codes.main(["codes.py", "nokit"]), 0)


class OffsetBracket(unittest.TestCase):
    LOG = ("cmp_delta_0_1 = 4.0e-03\ncmp_dout_0_1 = 1.2\n"
           "cmp_delta_0_2 = -3.0e-04\ncmp_dout_0_2 = 0.0\n"
           "cmp_delta_1_1 = 5.0e-04\ncmp_dout_1_1 = 1.19\n"
           "cmp_delta_1_2 = -6.0e-03\ncmp_dout_1_2 = 0.01\n")

    def test_known_answer(self):
        decisions = codes.read_decisions(self.LOG, 1.2)
        low, high = codes.offset_bracket(decisions)
        self.assertAlmostEqual(low, -0.3e-3)
        self.assertAlmostEqual(high, 0.5e-3)

    def test_sign_follows_the_output(self):
        # the same differences with the outputs swapped put the threshold elsewhere
        swapped = [(delta, not high) for delta, high in codes.read_decisions(self.LOG, 1.2)]
        low, high = codes.offset_bracket(swapped)
        self.assertAlmostEqual(low, 4e-3)
        self.assertAlmostEqual(high, -6e-3)
        self.assertLess(high - low, 0)

    def test_order_does_not_matter(self):
        decisions = codes.read_decisions(self.LOG, 1.2)
        self.assertEqual(codes.offset_bracket(decisions), codes.offset_bracket(decisions[::-1]))

    def test_garbled_or_missing_fails(self):
        for text in ("", "cmp_delta_0_1 = 1e-3\n", "cmp_dout_0_1 = 1.2\n",
                     "cmp_delta_0_1 = abc\ncmp_dout_0_1 = 1.2\n",
                     "cmp_delta_0_1 = nan\ncmp_dout_0_1 = 1.2\n"):
            with self.assertRaises(codes.BadInput, msg=text):
                codes.offset_bracket(codes.read_decisions(text, 1.2))

    def test_one_sided_decisions_fail(self):
        with self.assertRaises(codes.BadInput):
            codes.offset_bracket([(1e-3, True), (2e-3, True)])


if __name__ == "__main__":
    unittest.main()


class AnalogError(unittest.TestCase):
    def test_known_answers(self):
        # fast code 64 decides its last bit at 65/128 of vdda, 9.375 mV above vin = vdda/2
        self.assertAlmostEqual(codes.analog_error("fast", 0.5, 64, -9.375e-3, 1.2), 0.0)
        self.assertAlmostEqual(codes.analog_error("fast", 0.5, 65, -9.375e-3, 1.2), 0.0)
        self.assertAlmostEqual(codes.analog_error("fast", 0.5, 64, -4.6875e-3, 1.2), 0.5)
        self.assertAlmostEqual(codes.analog_error("precise", 0.5, 128, 0.0, 1.2), 1.0)
        self.assertAlmostEqual(codes.analog_error("precise", 0.5, 128, -9.375e-3, 1.2), -1.0)

    def test_threshold_from_the_bits_above(self):
        self.assertAlmostEqual(codes.last_threshold("fast", 0), 1 / 128)
        self.assertAlmostEqual(codes.last_threshold("fast", 127), 127 / 128)
        self.assertAlmostEqual(codes.last_threshold("precise", 2), 3 / 256)

    def test_worst_in_both_orders(self):
        inputs = [("fast", 0, 0.5), ("fast", 1, 0.5)]
        got = [(1, 64, 0, "fast"), (2, 64, 1, "fast")]
        for first, second in ((-4.6875e-3, -11.25e-3), (-11.25e-3, -4.6875e-3)):
            text = f"cmp_delta_0_7 = {first}\ncmp_delta_1_7 = {second}\n"
            errors = codes.analog_errors("fast", inputs, got, text, 1.2)
            self.assertAlmostEqual(max(abs(error) for error in errors), 0.5)

    def test_precise_reads_the_residue(self):
        inputs = [("precise", 0, 0.25)]
        text = "residue_0 = -4.6875e-3\ncmp_delta_0_7 = 1.0\n"
        self.assertAlmostEqual(codes.analog_errors("precise", inputs, [(1, 64, 0, "precise")], text, 1.2)[0], 0.0)

    def test_missing_or_garbled_measure_fails(self):
        inputs = [("fast", 0, 0.5), ("fast", 1, 0.5)]
        got = [(1, 64, 0, "fast"), (2, 64, 1, "fast")]
        for text in ("cmp_delta_0_7 = 1e-3\n", "cmp_delta_0_7 = 1e-3\ncmp_delta_1_7 = nan\n",
                     "cmp_delta_0_7 = 1e-3\ncmp_delta_1_7 = failed\n", ""):
            with self.assertRaises(codes.BadInput):
                codes.analog_errors("fast", inputs, got, text, 1.2)


# MODEL AGAINST TRANSISTORS

def test_read_residues(tmp_path):
    path = tmp_path / "residues.txt"
    path.write_text("110.000 0 0.006424052\n150.000 1 -0.003459879\n")
    assert codes.read_residues(path) == [0.006424052, -0.003459879]


@pytest.mark.parametrize("line", ["110.000 0", "110.000 2 0.1", "110.000 0 nan", "110.000 0 x", "1 0 0.1 4"])
def test_read_residues_garbled(tmp_path, line):
    path = tmp_path / "residues.txt"
    path.write_text(line + "\n")
    with pytest.raises(codes.BadInput):
        codes.read_residues(path)


def test_model_differences_both_orders():
    inputs = [("fast", 0, 0.2), ("fast", 1, 0.8)]
    transistor = [(0, 25, 0, "fast"), (1, 102, 1, "fast")]
    modelled = [(0, 26, 0, "fast"), (1, 102, 1, "fast")]
    differences, analog = codes.model_differences(inputs, transistor, modelled, [0.2, -0.4], [0.5, -0.3])
    assert differences == [1, 0]
    assert analog == pytest.approx([0.3, 0.1])
    differences, analog = codes.model_differences(inputs, modelled, transistor, [-0.4, 0.2], [-0.3, 0.5])
    assert differences == [1, 0]
    assert analog == pytest.approx([0.1, 0.3])


def test_model_differences_missing_code_is_full_scale():
    inputs = [("precise", 0, 0.2), ("precise", 0, 0.8)]
    transistor = [(0, 51, 0, "precise"), (1, 204, 0, "precise")]
    differences, _ = codes.model_differences(inputs, transistor, transistor[:1], [], [])
    assert max(differences) == 256
    differences, _ = codes.model_differences(inputs, transistor, transistor + [(2, 3, 0, "precise")], [], [])
    assert max(differences) == 256


def test_model_code_from_the_wrong_half_is_full_scale():
    inputs = [("fast", 0, 0.2), ("fast", 1, 0.8)]
    transistor = [(0, 25, 0, "fast"), (1, 102, 1, "fast")]
    modelled = [(0, 25, 1, "fast"), (1, 102, 1, "precise")]
    differences, _ = codes.model_differences(inputs, transistor, modelled, [], [])
    assert differences == [128, 128]
