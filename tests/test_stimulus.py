import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stimulus  # noqa: E402
from codes import BadInput  # noqa: E402

FIRST = stimulus.RESET_EDGE["fast"] + stimulus.FIRST_SAMPLE
FIRST_PRECISE = stimulus.RESET_EDGE["precise"] + stimulus.FIRST_SAMPLE


class Schedule(unittest.TestCase):
    def test_fast_halves_interleave(self):
        samples, boundaries, last = stimulus.schedule([("fast", 0, 0.1), ("fast", 1, 0.9), ("fast", 0, 0.2)])
        self.assertEqual(samples, [FIRST, FIRST + 8, FIRST + 16])
        self.assertEqual(boundaries, [])
        self.assertEqual(last, FIRST + 24)

    def test_precise_one_per_frame(self):
        samples, _, last = stimulus.schedule([("precise", 0, 0.1), ("precise", 0, 0.9)])
        self.assertEqual(samples, [FIRST_PRECISE, FIRST_PRECISE + 16])
        self.assertEqual(last, FIRST_PRECISE + 25)

    def test_change_waits_for_last_code_and_a_frame_of_tracking(self):
        inputs = [("fast", 0, 0.1), ("fast", 1, 0.9), ("precise", 0, 0.5), ("fast", 1, 0.2)]
        samples, boundaries, _ = stimulus.schedule(inputs)
        self.assertEqual(boundaries, [(FIRST + 16, "precise"), (FIRST + 48, "fast")])
        self.assertEqual(samples, [FIRST, FIRST + 8, FIRST + 32, FIRST + 56])

    def test_clock_period_follows_the_mode(self):
        times = stimulus.edge_times(6, [(3, "precise")], "fast")
        self.assertAlmostEqual(times[3] - times[2], 5e-9)
        self.assertAlmostEqual(times[4] - times[3], 10e-9)

    def test_reset_rises_before_its_edge(self):
        fast = stimulus.fixed_clock([("fast", 0, 0.5)], [FIRST], FIRST + 8)
        precise = stimulus.fixed_clock([("precise", 0, 0.5)], [FIRST_PRECISE], FIRST_PRECISE + 9)
        self.assertIn(".param t_reset={5.25*tck}", fast)
        self.assertIn(".param t_reset={30.25*tck}", precise)
        inputs = [("fast", 0, 0.1), ("fast", 1, 0.9), ("precise", 0, 0.5)]
        samples, boundaries, last = stimulus.schedule(inputs)
        lines = stimulus.varying_clock(inputs, samples, boundaries, last)
        self.assertIn(".param t_reset=26250.0p", lines)

    def test_out_of_turn_inputs_fail(self):
        with self.assertRaises(BadInput):
            stimulus.schedule([("fast", 1, 0.1), ("fast", 0, 0.9)])
        with self.assertRaises(BadInput):
            stimulus.schedule([("precise", 1, 0.1)])


if __name__ == "__main__":
    unittest.main()
