import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import startup  # noqa: E402
from codes import BadInput  # noqa: E402

LOG = "first_fraction = {first}\nprecise_mode = {mode}\nresidue_0 = {residue}\n"


class FirstErrors(unittest.TestCase):
    def values(self, first, mode, residue):
        return startup.read_values(LOG.format(first=first, mode=mode, residue=residue),
                                   ("first_fraction", "precise_mode", "residue_0"))

    def test_known_answers(self):
        # fast 0.67 of vdda is code 85, whose last decision sits at 85/128
        values = self.values(0.67, 0, (0.67 - 85 / 128) * 1.2)
        self.assertEqual(startup.first_errors(values, [(110.0, 85, 0, "fast")], 1.2), (0, 0.0))
        code, analog = startup.first_errors(values, [(110.0, 84, 0, "fast")], 1.2)
        self.assertEqual(code, 1)
        values = self.values(0.862, 1, 0.0)
        code, analog = startup.first_errors(values, [(230.0, 220, 0, "precise")], 1.2)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(analog, 221 - 0.862 * 256, places=6)

    def test_no_code_or_wrong_mode_is_full_scale(self):
        values = self.values(0.0, 1, 0.0)
        self.assertEqual(startup.first_errors(values, [], 1.2)[0], 256)
        self.assertEqual(startup.first_errors(values, [(230.0, 0, 0, "fast")], 1.2)[0], 256)
        values = self.values(1.0, 0, 0.0)
        self.assertEqual(startup.first_errors(values, [(110.0, 127, 1, "fast")], 1.2)[0], 128)

    def test_missing_or_garbled_log_fails(self):
        for text in ("first_fraction = 0.5\nprecise_mode = 0\n", "first_fraction = x\nprecise_mode = 0\nresidue_0 = 0\n",
                     "first_fraction = nan\nprecise_mode = 0\nresidue_0 = 0\n", ""):
            with self.assertRaises(BadInput):
                startup.read_values(text, ("first_fraction", "precise_mode", "residue_0"))
        with self.assertRaises(BadInput):
            startup.first_errors(self.values(1.5, 0, 0.0), [(110.0, 127, 0, "fast")], 1.2)

    def test_missing_run_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            old = dict(os.environ)
            os.environ.update(SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2")
            try:
                self.assertNotEqual(startup.main(), 0)
            finally:
                os.environ.clear()
                os.environ.update(old)

    def test_prints_a_plate_referred_figure(self):
        # fast 0.67 of vdda, code 85, comparator input 0.2 LSB above vin minus the threshold
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write(LOG.format(first=0.67, mode=0, residue=(0.67 - 85 / 128 + 0.2 / 128) * 1.2))
            with open(os.path.join(folder, "codes.txt"), "w") as handle:
                handle.write("110.0 85 0 0\n")
            old = dict(os.environ)
            os.environ.update(SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2")
            output = io.StringIO()
            try:
                with contextlib.redirect_stdout(output):
                    self.assertEqual(startup.main(), 0)
            finally:
                os.environ.clear()
                os.environ.update(old)
        figures = dict(line.split(" = ") for line in output.getvalue().splitlines() if " = " in line)
        self.assertEqual(figures, {"code_error_lsb": "0", "plate_error_lsb": "0.2000"})
