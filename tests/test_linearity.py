import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linearity  # noqa: E402
from codes import BadInput  # noqa: E402

VDDA = 1.2
FAST_LSB = VDDA / 128
PRECISE_LSB = VDDA / 256


def ideal():
    return {
        ("fast", "a"): [k * FAST_LSB for k in range(1, 128)],
        ("fast", "b"): [k * FAST_LSB for k in range(1, 128)],
        ("precise", "a"): [k * PRECISE_LSB for k in range(1, 256)],
    }


def text(transitions, vdda=VDDA):
    lines = [f"vdda {vdda}"]
    for (mode, half), levels in transitions.items():
        lines += [f"{mode} {half} {k} {level:.12f}" for k, level in enumerate(levels, 1)]
    return "\n".join(lines) + "\n"


def write(folder, name, content):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(content)
    return path


def moved(moves):
    """Ideal transitions with some moved, given as {(mode, half, k): LSB}."""
    transitions = ideal()
    for (mode, half, k), shift in moves.items():
        step = FAST_LSB if mode == "fast" else PRECISE_LSB
        transitions[(mode, half)][k - 1] += shift * step
    return transitions


class Transfer(unittest.TestCase):
    def test_ideal_is_zero(self):
        figures = linearity.linearity(VDDA, ideal())
        self.assertEqual(set(figures), {"fast_dnl_lsb", "fast_inl_lsb", "precise_dnl_lsb", "precise_inl_lsb"})
        for value in figures.values():
            self.assertAlmostEqual(value, 0.0, places=9)

    def test_one_moved_transition(self):
        levels = moved({("fast", "a", 40): 0.3})[("fast", "a")]
        inl = linearity.inl(levels, VDDA, "fast")
        dnl = linearity.dnl(levels, VDDA, "fast")
        self.assertEqual(len(inl), 127)
        self.assertEqual(len(dnl), 126)
        self.assertAlmostEqual(inl[40 - 1], 0.3, places=9)      # INL_40
        self.assertAlmostEqual(dnl[39 - 1], 0.3, places=9)      # DNL_39 = T_40 - T_39
        self.assertAlmostEqual(dnl[40 - 1], -0.3, places=9)     # DNL_40 = T_41 - T_40
        for k in range(1, 128):
            if k != 40:
                self.assertAlmostEqual(inl[k - 1], 0.0, places=9)
        for k in range(1, 127):
            if k not in (39, 40):
                self.assertAlmostEqual(dnl[k - 1], 0.0, places=9)

    def test_first_and_last_transitions(self):
        levels = moved({("precise", "a", 1): -0.2, ("precise", "a", 255): 0.4})[("precise", "a")]
        inl = linearity.inl(levels, VDDA, "precise")
        dnl = linearity.dnl(levels, VDDA, "precise")
        self.assertAlmostEqual(inl[0], -0.2, places=9)
        self.assertAlmostEqual(inl[-1], 0.4, places=9)
        self.assertAlmostEqual(dnl[0], 0.2, places=9)
        self.assertAlmostEqual(dnl[-1], 0.4, places=9)

    def test_offset_against_full_scale(self):
        transitions = ideal()
        transitions[("precise", "a")] = [level + 0.5 * PRECISE_LSB for level in transitions[("precise", "a")]]
        figures = linearity.linearity(VDDA, transitions)
        self.assertAlmostEqual(figures["precise_inl_lsb"], 0.5, places=9)
        self.assertAlmostEqual(figures["precise_dnl_lsb"], 0.0, places=9)
        self.assertAlmostEqual(figures["fast_inl_lsb"], 0.0, places=9)

    def test_worst_in_both_orders(self):
        for moves in ({("fast", "a", 5): 0.2, ("fast", "a", 90): -0.45},
                      {("fast", "a", 5): -0.45, ("fast", "a", 90): 0.2}):
            figures = linearity.linearity(VDDA, moved(moves))
            self.assertAlmostEqual(figures["fast_inl_lsb"], 0.45, places=9)
            self.assertAlmostEqual(figures["fast_dnl_lsb"], 0.45, places=9)

    def test_worst_over_both_halves(self):
        for first, second in (("a", "b"), ("b", "a")):
            figures = linearity.linearity(VDDA, moved({("fast", first, 10): 0.3, ("fast", second, 20): -0.5}))
            self.assertAlmostEqual(figures["fast_inl_lsb"], 0.5, places=9)
            self.assertAlmostEqual(figures["fast_dnl_lsb"], 0.5, places=9)
            self.assertAlmostEqual(figures["precise_inl_lsb"], 0.0, places=9)

    def test_modes_apart(self):
        figures = linearity.linearity(VDDA, moved({("precise", "a", 128): 0.35, ("fast", "b", 64): 0.1}))
        self.assertAlmostEqual(figures["precise_inl_lsb"], 0.35, places=9)
        self.assertAlmostEqual(figures["precise_dnl_lsb"], 0.35, places=9)
        self.assertAlmostEqual(figures["fast_inl_lsb"], 0.1, places=9)
        self.assertAlmostEqual(figures["fast_dnl_lsb"], 0.1, places=9)


class TransitionFiles(unittest.TestCase):
    def test_reads_and_prints(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "transitions.txt", text(moved({("fast", "b", 7): -0.25})))
            vdda, transitions = linearity.read_transitions(path)
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                status = linearity.main(["linearity.py", path])
        self.assertEqual(vdda, VDDA)
        self.assertEqual(len(transitions[("precise", "a")]), 255)
        self.assertEqual(status, 0)
        lines = printed.getvalue().splitlines()
        self.assertEqual([line.split(" = ")[0] for line in lines],
                         ["fast_dnl_lsb", "fast_inl_lsb", "precise_dnl_lsb", "precise_inl_lsb"])
        self.assertAlmostEqual(float(lines[1].split(" = ")[1]), 0.25, places=4)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                linearity.read_transitions(os.path.join(folder, "none.txt"))
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertNotEqual(linearity.main(["linearity.py", os.path.join(folder, "none.txt")]), 0)

    def test_bad_files_fail(self):
        good = text(ideal())

        def edited(start, replacement):
            lines = [replacement if line.startswith(start) else line for line in good.splitlines()]
            return "".join(line + "\n" for line in lines if line is not None)

        cases = {
            "garbled line": good + "fast a\n",
            "garbled number": edited("fast a 3 ", "fast a 3 0.028x"),
            "garbled index": edited("fast a 3 ", "fast a three 0.028125"),
            "missing transition": edited("precise a 17 ", None),
            "duplicated transition": good + "fast b 12 0.1125\n",
            "transition out of range": good + "fast a 128 1.2\n",
            "unknown half": good + "precise b 1 0.0046875\n",
            "missing half": edited("fast b ", None),
            "missing vdda": edited("vdda ", None),
            "duplicated vdda": good + "vdda 1.2\n",
            "infinite level": edited("fast a 9 ", "fast a 9 inf"),
            "comment": edited("fast a 9 ", "# fast a 9 0.084375"),
            "empty": "",
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, content in cases.items():
                path = write(folder, "transitions.txt", content)
                with self.subTest(name):
                    with self.assertRaises(BadInput):
                        linearity.read_transitions(path)
                    with contextlib.redirect_stderr(io.StringIO()):
                        self.assertNotEqual(linearity.main(["linearity.py", path]), 0)


def quantised_sine(bits, count=1024, cycles=101, amplitude=0.499):
    """Codes of an ideal N-bit quantiser, floor(vin x 2^N / vdda), for a sine around mid-scale."""
    levels = 0.5 + amplitude * numpy.sin(2 * math.pi * cycles * numpy.arange(count) / count)
    return [min(int(math.floor(level * 2 ** bits)), 2 ** bits - 1) for level in levels]


class Sine(unittest.TestCase):
    def test_ideal_quantiser(self):
        for bits in (7, 8):
            value = linearity.sndr(quantised_sine(bits), 101)
            self.assertAlmostEqual(value, 6.02 * bits + 1.76, delta=0.5)
            self.assertAlmostEqual(linearity.enob(value), bits, delta=0.1)

    def test_known_tones(self):
        count = 1024
        n = numpy.arange(count)
        signal = 40.0 * numpy.sin(2 * math.pi * 101 * n / count)
        spur = 0.4 * numpy.sin(2 * math.pi * 303 * n / count)
        self.assertAlmostEqual(linearity.sndr(list(signal + spur + 60.0), 101), 40.0, places=6)
        # the tone at half the sampling rate holds its whole power in one bin
        nyquist = 0.4 * numpy.cos(math.pi * n)
        expected = 10 * math.log10((40.0 ** 2 / 2) / 0.4 ** 2)
        self.assertAlmostEqual(linearity.sndr(list(signal + nyquist), 101), expected, places=6)

    def test_signal_bin_from_cycles(self):
        codes = quantised_sine(8)
        self.assertLess(linearity.sndr(codes, 103), 0.0)
        with self.assertRaises(BadInput):
            linearity.sndr(codes, 512)
        with self.assertRaises(BadInput):
            linearity.sndr(codes, 128)
        with self.assertRaises(BadInput):
            linearity.sndr(codes[:4], 1)

    def test_codes_file(self):
        codes = quantised_sine(7)
        content = "".join(f"{40.0 * (i + 1):.3f} {code} {i % 2} 0\n" for i, code in enumerate(codes))
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "sine.txt", content)
            self.assertEqual(linearity.read_sine_codes(path, 7), codes)
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                status = linearity.main(["linearity.py", "--sine", path, "--cycles", "101", "--bits", "7"])
            self.assertEqual(status, 0)
            self.assertIn("sndr_db = ", printed.getvalue())
            self.assertIn("enob = ", printed.getvalue())
            with self.assertRaises(BadInput):
                linearity.read_sine_codes(path, 8)
            garbled = write(folder, "garbled.txt", content + "12.0 x 0 0\n")
            with self.assertRaises(BadInput):
                linearity.read_sine_codes(garbled, 7)
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertNotEqual(linearity.main(["linearity.py", "--sine", garbled, "--cycles", "101",
                                                    "--bits", "7"]), 0)
                self.assertNotEqual(linearity.main(["linearity.py", "--sine", os.path.join(folder, "none.txt"),
                                                    "--cycles", "101", "--bits", "7"]), 0)
            with self.assertRaises(BadInput):
                linearity.read_sine_codes(write(folder, "empty.txt", ""), 7)


if __name__ == "__main__":
    unittest.main()
