import os
import sys
import tempfile
import unittest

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


if __name__ == "__main__":
    unittest.main()
