import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim  # noqa: E402


def linear(offset, step):
    """A comparator whose offset moves by step per magnitude unit toward zero on the right side:
    side 0 (trim4 low) lowers the threshold, side 1 raises it."""
    def measure(code):
        side, magnitude = divmod(code, 16)
        return offset + (step if side else -step) * magnitude
    return measure


class Flip(unittest.TestCase):
    def test_known_answer(self):
        record = [(-1e-3, False), (1e-3, True), (0.2e-3, True), (-0.2e-3, False)]
        self.assertAlmostEqual(trim.find_flip(record), 0.0)
        record = [(2e-3, False), (3e-3, True)]
        self.assertAlmostEqual(trim.find_flip(record), 2.5e-3)

    def test_edge_direction_matters(self):
        # a record that flips the other way is not monotonic and must fail
        with self.assertRaises(trim.MeasurementError):
            trim.find_flip([(-1e-3, True), (1e-3, False)])

    def test_no_flip_fails(self):
        for record in ([(-1e-3, False), (1e-3, False)], [(-1e-3, True), (1e-3, True)], []):
            with self.assertRaises(trim.MeasurementError):
                trim.find_flip(record)


class Record(unittest.TestCase):
    def test_reads_decisions(self):
        text = "record 1.0e-3 1.2\nrecord -1.0e-3 0.0\nrecord done\n"
        self.assertEqual(trim.read_record(text, 1.2), [(1e-3, True), (-1e-3, False)])

    def test_cut_short_or_garbled_fails(self):
        for text in ("record 1.0e-3 1.2\n",  # no end marker
                     "record 1.0e-3\nrecord done\n",
                     "record one 1.2\nrecord done\n",
                     "record 1e-3 nan\nrecord done\n",
                     "record done\n",
                     "record 1e-3 1.2\nError: timestep too small\nrecord done\n"):
            with self.assertRaises(trim.MeasurementError, msg=text):
                trim.read_record(text, 1.2)


class Search(unittest.TestCase):
    def test_positive_offset_uses_side_zero(self):
        code, found = trim.search(linear(5.3e-3, 1e-3))
        self.assertEqual(code, 5)
        self.assertAlmostEqual(found[code], 0.3e-3)

    def test_negative_offset_uses_side_one(self):
        code, found = trim.search(linear(-5.3e-3, 1e-3))
        self.assertEqual(code, 16 + 5)
        self.assertAlmostEqual(found[code], -0.3e-3)

    def test_rounds_to_the_nearer_code_either_way(self):
        self.assertEqual(trim.search(linear(5.7e-3, 1e-3))[0], 6)
        self.assertEqual(trim.search(linear(-5.7e-3, 1e-3))[0], 22)

    def test_out_of_range_stops_at_full_magnitude(self):
        code, found = trim.search(linear(20e-3, 1e-3))
        self.assertEqual(code, 15)
        self.assertAlmostEqual(found[code], 5e-3)

    def test_few_evaluations(self):
        _, found = trim.search(linear(7.4e-3, 0.9e-3))
        self.assertLessEqual(len(found), 8)

    def test_linear_trim_takes_five_evaluations_at_most(self):
        for offset in (0.4e-3, 3.3e-3, -6.6e-3, 9.9e-3, -13.2e-3):
            _, found = trim.search(linear(offset, 0.9e-3))
            self.assertLessEqual(len(found), 5, msg=offset)

    def test_curved_trim_finds_the_best_code(self):
        # steps that shrink or grow along the range, against every code of the side
        for curve in (0.03, -0.03):
            def measure(code, offset=0.0):
                side, magnitude = divmod(code, 16)
                shift = 1e-3 * magnitude * (1 + curve * magnitude)
                return offset + (shift if side else -shift)
            for offset in (2.2e-3, -2.2e-3, 7.7e-3, -7.7e-3, 12.1e-3, -12.1e-3):
                code, found = trim.search(lambda code: measure(code, offset))
                side = 0 if offset > 0 else 1
                best = min((trim.trim_code(side, m) for m in range(16)), key=lambda c: abs(measure(c, offset)))
                self.assertEqual(code, best, msg=(curve, offset))
                self.assertAlmostEqual(found[code], measure(code, offset))

    def test_zero_offset_keeps_code_zero(self):
        self.assertEqual(trim.search(linear(0.0, 1e-3))[0], 0)


class Predicted(unittest.TestCase):
    def test_nominal_step_with_code_zero_alone(self):
        self.assertAlmostEqual(trim.predicted({0: 5e-3}, 3), 5e-3 - 3 * trim.NOMINAL_STEP)
        self.assertAlmostEqual(trim.predicted({0: -5e-3}, 19), -5e-3 + 3 * trim.NOMINAL_STEP)

    def test_line_through_measured_codes(self):
        self.assertAlmostEqual(trim.predicted({0: 6e-3, 15: -9e-3}, 6), 0.0)
        self.assertAlmostEqual(trim.predicted({0: -6e-3, 31: 9e-3}, 22), 0.0)

    def test_unknown_without_code_zero(self):
        self.assertIsNone(trim.predicted({}, 5))


class Deck(unittest.TestCase):
    def deck_with(self, cells):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in cells))
            old = {key: os.environ.get(key) for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER")}
            os.environ.update(SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(Path(folder) / "header.spice"))
            try:
                return trim.deck(0, 0.0, 1e-3, 1, 1.2)
            finally:
                for key, value in old.items():
                    if value is None:
                        os.environ.pop(key, None)
                    else:
                        os.environ[key] = value

    def test_switch_from_the_netlist_when_it_has_one(self):
        self.assertNotIn("circuits/lavra_tgate.sp", self.deck_with(["lavra_comparator", "lavra_tgate"]))

    def test_switch_from_its_schematic_otherwise(self):
        self.assertIn("circuits/lavra_tgate.sp", self.deck_with(["lavra_comparator"]))


class Main(unittest.TestCase):
    def test_missing_environment_fails(self):
        old = {key: os.environ.pop(key) for key in ("SIGNOFF_DIR", "SIGNOFF_VDD") if key in os.environ}
        try:
            with self.assertRaises(KeyError):
                trim.main()
        finally:
            os.environ.update(old)


if __name__ == "__main__":
    unittest.main()
