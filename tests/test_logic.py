import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

BENCH = ("failures", "checks")
RESET = ("unknown_outputs",)
FINISH = "tests/rtl/lavra_logic_tb.sv:900: $finish called at 50152525 (1ps)\n"


def bench_log(*lines):
    return "527 samples, 521 codes\n" + "".join(line + "\n" for line in lines) + FINISH


class KnownAnswer(unittest.TestCase):
    def test_bench(self):
        text = bench_log("failures = 3", "checks = 81350")
        self.assertEqual(logic.read_run(text, 0, BENCH), {"failures": 3, "checks": 81350})

    def test_reset(self):
        text = "step 1, rst_n low: 0 unknown bits\nunknown_outputs = 2\n" + FINISH
        self.assertEqual(logic.read_run(text, 0, RESET), {"unknown_outputs": 2})

    def test_failure_lines_are_no_figures(self):
        text = bench_log("FAIL at falling edge 35 (172.51 ns): code 0, expected 1", "failures = 1", "checks = 9")
        self.assertEqual(logic.read_run(text, 0, BENCH)["failures"], 1)


class Refused(unittest.TestCase):
    def refuses(self, text, returncode=0, names=BENCH):
        with self.assertRaises(logic.BenchError):
            logic.read_run(text, returncode, names)

    def test_missing_line(self):
        self.refuses(bench_log("checks = 81350"))
        self.refuses(bench_log("failures = 0"))
        self.refuses(bench_log("failures = 0", "checks = 81350"), names=RESET)

    def test_garbled_number(self):
        for number in ("", "x", "3x", "-1", "1.5", "nan", "0 0"):
            self.refuses(bench_log(f"failures = {number}", "checks = 81350"))

    def test_two_summary_lines(self):
        self.refuses(bench_log("failures = 0", "checks = 81350", "failures = 0"))
        self.refuses(bench_log("failures = 0", "checks = 81350", "checks = 81350"))

    def test_no_checks(self):
        self.refuses(bench_log("failures = 0", "checks = 0"))
        self.refuses(bench_log("failures = 5", "checks = 4"))

    def test_stopped_early(self):
        self.refuses("failures = 0\nchecks = 81350\n")
        self.refuses(bench_log("failures = 0", "checks = 81350"), returncode=1)


class Compile(unittest.TestCase):
    def test_compile_error(self):
        self.assertTrue(shutil.which("iverilog"), "iverilog is not installed")
        with tempfile.TemporaryDirectory() as work:
            source = os.path.join(work, "broken.sv")
            with open(source, "w") as handle:
                handle.write("module broken;\n    logic value\nendmodule\n")
            with open(os.path.join(work, "broken.vvp"), "w") as handle:
                handle.write("an earlier build\n")
            with self.assertRaises(logic.BenchError):
                logic.compile_bench("broken", [source], work)
            self.assertFalse(os.path.exists(os.path.join(work, "broken.vvp")))


if __name__ == "__main__":
    unittest.main()
