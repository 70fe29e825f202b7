import math
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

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


def comparator(flip, gain=50.0, saturation=0.6, proxy_shift=0.0, residue_within=0.0, residue_sign=None):
    """decide(input) of a comparator that flips at flip; its proxy is a saturating line through
    flip + proxy_shift, and within residue_within of the flip a residue of 0.6 mV whose sign
    residue_sign(input) gives. Also returns the list of inputs tried."""
    tried = []

    def decide(level):
        tried.append(level)
        proxy = saturation * math.tanh(gain * (level - flip - proxy_shift) / saturation)
        if abs(level - flip) < residue_within:
            proxy = 0.6e-3 * residue_sign(level)
        return level > flip, proxy
    return decide, tried


def bisection_decisions(half_width):
    return math.ceil(math.log2(2 * half_width / trim.RESOLUTION))


class Guided(unittest.TestCase):
    CASES = ((1.5117e-3, 0.0, 24e-3), (-6.1e-3, 0.0, 24e-3), (0.3e-3, 0.2e-3, 2e-3),
             (-0.9e-3, -0.5e-3, 2e-3), (11e-3, 0.0, 12e-3))

    def check(self, flip, center, half_width, **proxy):
        decide, tried = comparator(flip, **proxy)
        record = trim.guided_record(decide, center, half_width)
        lows = [level for level, high in record if not high]
        highs = [level for level, high in record if high]
        self.assertLessEqual(min(highs) - max(lows), trim.RESOLUTION)
        self.assertLessEqual(abs(trim.find_flip(record) - flip), trim.RESOLUTION / 2)
        return len(tried)

    def test_known_flip_with_a_straight_proxy_in_fewer_decisions(self):
        for flip, center, half_width in self.CASES:
            count = self.check(flip, center, half_width)
            self.assertLess(count, bisection_decisions(half_width), msg=flip)

    def test_proxy_off_the_flip_either_way(self):
        for flip, center, half_width in self.CASES:
            for shift in (30e-6, -30e-6, 300e-6, -300e-6):
                self.check(flip, center, half_width, proxy_shift=shift)

    def test_residue_of_either_sign_near_the_flip(self):
        for flip, center, half_width in self.CASES:
            for sign in (lambda level: 1, lambda level: -1, lambda level: 1 if int(level * 1e7) % 2 else -1):
                self.check(flip, center, half_width, residue_within=60e-6, residue_sign=sign)

    def test_no_flip_in_the_window_ends_at_its_edge(self):
        for flip in (30e-3, -30e-3):
            decide, tried = comparator(flip)
            record = trim.guided_record(decide, 0.0, 24e-3)
            self.assertTrue(all(high == (flip < 0) for _, high in record))
            with self.assertRaises(trim.MeasurementError):
                trim.find_flip(record)
            self.assertLessEqual(len(tried), 2 * bisection_decisions(24e-3) + 2)

    def test_garbled_proxy_fails(self):
        with self.assertRaises(trim.MeasurementError):
            trim.guided_record(lambda level: (level > 0, float("nan")), 0.0, 1e-3)


class Decision(unittest.TestCase):
    def test_reads_both_answers(self):
        self.assertEqual(trim.read_decision("x\ndecision 1.2 0.0123\n", 1.2), (True, 0.0123))
        self.assertEqual(trim.read_decision("decision 1.5e-07 -0.004\n", 1.2), (False, -0.004))

    def test_missing_garbled_or_failed_fails(self):
        for text in ("", "decision 1.2\n", "decision one 0.1\n", "decision 1.2 nan\n",
                     "decision 1.2 0.1\ndecision 0 -0.1\n", "Error: no such vector proxy_now\ndecision 1.2 0.1\n"):
            with self.assertRaises(trim.MeasurementError, msg=text):
                trim.read_decision(text, 1.2)


# A stand-in for the comparator: behavioural sources that flip at 1.2 mV above vref = 0.6 V, with
# a proxy of 50 V/V about it, behind the node names that the session reads.
STAND_IN = """* stand-in comparator
vcharge charge 0 0.6
xcmp charge dout stand_in
.subckt stand_in in out
boutp outp 0 v = 50*(v(in)-0.6012)
routp outp 0 1k
boutn outn 0 v = 0
routn outn 0 1k
bout out 0 v = v(in) > 0.6012 ? 1.2 : 0
rout out 0 1k
.ends
.tran 10p 2n
.end
"""


class Session(unittest.TestCase):
    def test_decisions_through_the_pipe(self):
        with tempfile.TemporaryDirectory() as folder:
            session = trim.Session(STAND_IN, Path(folder) / "stand_in.sp", 1.2)
            try:
                high, proxy = session.decide(2.2e-3)
                self.assertTrue(high)
                self.assertAlmostEqual(proxy, 0.05, places=6)
                high, proxy = session.decide(0.2e-3)
                self.assertFalse(high)
                self.assertAlmostEqual(proxy, -0.05, places=6)
                flip = trim.find_flip(trim.guided_record(session.decide, 0.0, 24e-3))
            finally:
                session.close()
            self.assertAlmostEqual(flip, 1.2e-3, delta=trim.RESOLUTION / 2)
            self.assertIn("decision", (Path(folder) / "stand_in.log").read_text())

    def test_a_deck_that_does_not_load_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            session = trim.Session("* broken\nvcharge charge 0 0.6\n.tran 10p 2n\n.end\n",
                                   Path(folder) / "broken.sp", 1.2)
            try:
                with self.assertRaises(trim.MeasurementError):
                    session.decide(1e-3)
            finally:
                session.close()


# The same stand-in with a flip that moves by 10 uV per C from 27 C, and the header's card first.
HEATED = """* stand-in comparator over temperature
.temp 27
.temp {temperature}
vcharge charge 0 0.6
xcmp charge dout stand_in
.subckt stand_in in out
boutp outp 0 v = 50*(v(in)-0.6012-10u*(temper-27))
routp outp 0 1k
boutn outn 0 v = 0
routn outn 0 1k
bout out 0 v = v(in) > 0.6012+10u*(temper-27) ? 1.2 : 0
rout out 0 1k
.ends
.tran 10p 2n
.end
"""


class Temperature(unittest.TestCase):
    def test_last_temperature_card_sets_the_run(self):
        # known answer: 1.2 mV at 27 C, 0.93 mV at 0 C, 1.78 mV at 85 C
        for temperature, flip in ((0, 0.93e-3), (85, 1.78e-3), (27, 1.2e-3)):
            with tempfile.TemporaryDirectory() as folder:
                session = trim.Session(HEATED.format(temperature=temperature), Path(folder) / "heated.sp", 1.2)
                try:
                    found = trim.flip_in_windows(session.decide, 1.2e-3, trim.WINDOWS)
                finally:
                    session.close()
            self.assertAlmostEqual(found, flip, delta=trim.RESOLUTION / 2, msg=temperature)

    def test_held_offsets_at_both_ends(self):
        calls = []

        def measure_at(code, temperature):
            calls.append((code, temperature))
            return {0.0: 0.4e-3, 85.0: -1.1e-3}[temperature]

        self.assertEqual(trim.held_offsets(measure_at, 21), {0.0: 0.4e-3, 85.0: -1.1e-3})
        self.assertEqual(calls, [(21, 0.0), (21, 85.0)])

    def test_worst_held_in_both_orders(self):
        self.assertAlmostEqual(trim.worst_held({0.0: 0.4e-3, 85.0: -1.1e-3}), 1.1e-3)
        self.assertAlmostEqual(trim.worst_held({0.0: -1.1e-3, 85.0: 0.4e-3}), 1.1e-3)
        self.assertAlmostEqual(trim.worst_held({0.0: 0.9e-3, 85.0: 0.2e-3}), 0.9e-3)

    def test_missing_or_garbled_offsets_fail(self):
        for offsets in ({}, None, {0.0: float("nan"), 85.0: 1e-3}, {0.0: None, 85.0: 1e-3}, {0.0: "1e-3"}):
            with self.assertRaises(trim.MeasurementError, msg=repr(offsets)):
                trim.worst_held(offsets)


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
    def circuit_with(self, cells, make):
        """make() with a run netlist that defines cells and a header beside it in the environment."""
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in cells))
            paths = {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(Path(folder) / "header.spice")}
            with mock.patch.dict(os.environ, paths):
                return make()

    def deck_with(self, cells):
        return self.circuit_with(cells, lambda: trim.deck(0, 0.0, 1e-3, 1, 1.2))

    def test_switch_from_the_netlist_when_it_has_one(self):
        self.assertNotIn("circuits/lavra_tgate.sp", self.deck_with(["lavra_comparator", "lavra_tgate"]))

    def test_switch_from_its_schematic_otherwise(self):
        self.assertIn("circuits/lavra_tgate.sp", self.deck_with(["lavra_comparator"]))

    def test_temperature_card_after_the_header(self):
        heated, plain = self.circuit_with(["lavra_comparator", "lavra_tgate"],
                                          lambda: (trim.circuit(3, 1.2, 85.0), trim.circuit(3, 1.2)))
        self.assertLess(heated.index("header.spice"), heated.index(".temp 85\n"))
        self.assertNotIn(".temp", plain)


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
