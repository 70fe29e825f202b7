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


# plate A carries 0.91 of the input and plate B 0.8
PARAMS = {"c_total_a": 1000.0, "c_comp_a": 50.0, "c_injection_a": 10.0,
          "c_total_b": 1100.0, "c_comp_b": 110.0, "c_injection_b": 0.0}
FAST_LSB = 1.2 / 128


class AnalogError(unittest.TestCase):
    def test_known_answers_at_unit_gain(self):
        # fast code 64 decides its last bit at 65/128 of vdda, 9.375 mV above vin = vdda/2
        self.assertAlmostEqual(codes.analog_error("fast", 0.5, 64, -9.375e-3, 1.2, 1.0), 0.0)
        self.assertAlmostEqual(codes.analog_error("fast", 0.5, 65, -9.375e-3, 1.2, 1.0), 0.0)
        self.assertAlmostEqual(codes.analog_error("fast", 0.5, 64, -4.6875e-3, 1.2, 1.0), 0.5)
        self.assertAlmostEqual(codes.analog_error("precise", 0.5, 128, 0.0, 1.2, 1.0), 1.0)
        self.assertAlmostEqual(codes.analog_error("precise", 0.5, 128, -9.375e-3, 1.2, 1.0), -1.0)

    def test_input_referred_on_both_sides_of_the_threshold(self):
        gain = codes.plate_gain(PARAMS, "a")
        self.assertAlmostEqual(gain, 0.91, places=12)
        # the last decision of codes 64 and 65 sits at 65/128; vin 0.45 LSB below decides 0, above 1
        for code, distance in ((64, -0.45), (65, 0.45), (64, -0.1), (65, 0.1)):
            fraction = (65 + distance) / 128
            delta = gain * (distance + 0.30) * FAST_LSB
            self.assertAlmostEqual(codes.analog_error("fast", fraction, code, delta, 1.2, gain), 0.30, delta=1e-6)
            # an ideal attenuated plate reads nothing
            self.assertAlmostEqual(codes.analog_error("fast", fraction, code, gain * distance * FAST_LSB, 1.2, gain),
                                   0.0, delta=1e-9)
            # the known answer tells the metric from a multiplied gain, a swapped sign or no gain
            threshold = 65 / 128 * 1.2
            for wrong in ((delta * gain - (fraction * 1.2 - threshold)) / FAST_LSB,
                          (delta / gain - (threshold - fraction * 1.2)) / FAST_LSB,
                          (delta - (fraction * 1.2 - threshold)) / FAST_LSB):
                self.assertGreater(abs(wrong - 0.30), 0.005)

    def test_threshold_from_the_bits_above(self):
        self.assertAlmostEqual(codes.last_threshold("fast", 0), 1 / 128)
        self.assertAlmostEqual(codes.last_threshold("fast", 127), 127 / 128)
        self.assertAlmostEqual(codes.last_threshold("precise", 2), 3 / 256)

    def test_each_half_reads_its_own_plate(self):
        # the same 0.30 LSB on either plate, at vin 0.2 LSB under the threshold
        inputs = [("fast", 0, 64.8 / 128), ("fast", 1, 64.8 / 128), ("precise", 0, 128.8 / 256)]
        got = [(1, 64, 0, "fast"), (2, 64, 1, "fast"), (3, 128, 0, "precise")]
        deltas = [0.91 * 0.1 * FAST_LSB, 0.8 * 0.1 * FAST_LSB, 0.91 * 0.1 * FAST_LSB / 2]
        errors = codes.analog_errors(inputs, got, deltas, 1.2, PARAMS)
        self.assertEqual(len(errors), 3)
        for error in errors:
            self.assertAlmostEqual(error, 0.30, delta=1e-6)
        self.assertEqual(codes.plate_gains(PARAMS, inputs[2:]).keys(), {"a"})

    def test_worst_in_both_orders(self):
        inputs = [("fast", 0, 0.5), ("fast", 1, 0.5)]
        got = [(1, 64, 0, "fast"), (2, 64, 1, "fast")]
        # 0.5 LSB on plate A and -0.2 on plate B, then the other way round
        for first, second in ((0.91 * -0.5 * FAST_LSB, 0.8 * -1.2 * FAST_LSB),
                              (0.91 * -1.2 * FAST_LSB, 0.8 * -0.5 * FAST_LSB)):
            text = f"cmp_delta_0_7 = {first!r}\ncmp_delta_1_7 = {second!r}\n"
            deltas = codes.last_inputs("fast", inputs, got, text)
            errors = codes.analog_errors(inputs, got, deltas, 1.2, PARAMS)
            self.assertAlmostEqual(max(abs(error) for error in errors), 0.5)

    def test_precise_reads_the_residue(self):
        inputs = [("precise", 0, 0.25)]
        got = [(1, 64, 0, "precise")]
        text = "residue_0 = -4.265625e-3\ncmp_delta_0_7 = 1.0\n"
        deltas = codes.last_inputs("precise", inputs, got, text)
        self.assertEqual(deltas, [-4.265625e-3])
        self.assertAlmostEqual(codes.analog_errors(inputs, got, deltas, 1.2, PARAMS)[0], 0.0)

    def test_missing_or_garbled_measure_fails(self):
        inputs = [("fast", 0, 0.5), ("fast", 1, 0.5)]
        got = [(1, 64, 0, "fast"), (2, 64, 1, "fast")]
        for text in ("cmp_delta_0_7 = 1e-3\n", "cmp_delta_0_7 = 1e-3\ncmp_delta_1_7 = nan\n",
                     "cmp_delta_0_7 = 1e-3\ncmp_delta_1_7 = failed\n", ""):
            with self.assertRaises(codes.BadInput):
                codes.last_inputs("fast", inputs, got, text)
        with self.assertRaises(codes.BadInput):
            codes.analog_errors(inputs, got, [1e-3], 1.2, PARAMS)


# PLATE GAIN

def params_text(**changes):
    values = {**PARAMS, "c_group_a_0": 20.5, **changes}
    return "# fast run\n" + "".join(f"{name} {value}\n" for name, value in values.items() if value is not None)


def test_read_params(tmp_path):
    path = tmp_path / "model.params"
    path.write_text(params_text())
    params = codes.read_params(path)
    assert params["c_comp_b"] == 110.0 and params["c_group_a_0"] == 20.5
    assert codes.plate_gain(params, "a") == pytest.approx(0.91, abs=1e-12)
    assert codes.plate_gain(params, "b") == pytest.approx(0.8, abs=1e-12)


@pytest.mark.parametrize("text", ["c_total_a 1e3x\n", "c_total_a\n", "c_total_a 1e3 fF\n", "c_total_a nan\n",
                                  "c_total_a inf\n", "c_total_a 1e3\nc_total_a 1e3\n"])
def test_read_params_garbled(tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text(params_text(c_total_a=None) + text)
    with pytest.raises(codes.BadInput):
        codes.read_params(path)


@pytest.mark.parametrize("name", ["c_total_a", "c_comp_a", "c_injection_a"])
def test_missing_gain_parameter_fails(name):
    params = {key: value for key, value in PARAMS.items() if key != name}
    with pytest.raises(codes.BadInput, match=name):
        codes.plate_gain(params, "a")
    assert codes.plate_gain(params, "b") == pytest.approx(0.8)


@pytest.mark.parametrize("changes", [{"c_comp_a": 260.0}, {"c_comp_a": 255.0}, {"c_injection_a": 101.0},
                                     {"c_total_a": 0.0}, {"c_total_a": -1000.0}])
def test_gain_out_of_range_fails(changes):
    with pytest.raises(codes.BadInput):
        codes.plate_gain({**PARAMS, **changes}, "a")


def test_gain_at_the_range_ends():
    assert codes.plate_gain({**PARAMS, "c_comp_a": 5.0}, "a") == pytest.approx(1.0)
    assert codes.plate_gain({**PARAMS, "c_comp_a": 254.0}, "a") == pytest.approx(0.502)


def precise_run(tmp_path, monkeypatch, params):
    """The precise post script on a run whose every input sits 0.30 LSB high on the input side,
    with model.agreement replaced by files that give the model 0.10 LSB."""
    root = os.path.join(os.path.dirname(__file__), "..")
    inputs = codes.read_inputs(os.path.join(root, "tests", "cases", "precise.txt"))
    lsb = 1.2 / 256
    logged, log, model_codes, residues = [], [], [], []
    for index, (mode, half, fraction) in enumerate(inputs):
        code = codes.ideal_code(mode, fraction)
        distance = fraction * 1.2 - codes.last_threshold(mode, code) * 1.2
        logged.append(f"{100 * (index + 1)} {code} {half} 1\n")
        log.append(f"residue_{index} = {0.91 * (distance + 0.30 * lsb)!r}\n")
        model_codes.append(f"{100 * (index + 1)} {code} {half} 1\n")
        residues.append(f"{100 * (index + 1)} {half} {0.91 * (distance + 0.10 * lsb)!r}\n")
    write(tmp_path, "codes.txt", "".join(logged))
    write(tmp_path, "run.log", "".join(log))
    work = tmp_path / "model"
    work.mkdir()

    def agreement(bench, folder, vdd, vddd):
        if params is not None:
            write(work, "model.params", params)
        return write(work, "codes.txt", "".join(model_codes)), write(work, "residues.txt", "".join(residues))

    monkeypatch.setattr(codes.model, "agreement", agreement)
    monkeypatch.chdir(root)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    return codes.main(["codes.py", "precise"])


def test_post_script_refers_both_sides_to_the_input(tmp_path, monkeypatch, capsys):
    assert precise_run(tmp_path, monkeypatch, params_text()) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["plate_gain_a"]) == pytest.approx(0.91)
    assert "plate_gain_b" not in figures
    assert float(figures["analog_error_lsb"]) == pytest.approx(0.30, abs=1e-4)
    assert float(figures["model_analog_difference_lsb"]) == pytest.approx(0.20, abs=1e-4)
    assert figures["code_error_lsb"] == "0"


@pytest.mark.parametrize("params", [None, params_text(c_injection_a=None), params_text(c_comp_a="0.05k"),
                                    params_text(c_comp_a=300.0)])
def test_post_script_fails_without_a_gain(tmp_path, monkeypatch, capsys, params):
    assert precise_run(tmp_path, monkeypatch, params) == 1
    output = capsys.readouterr()
    assert "analog_error_lsb" not in output.out
    assert "error: model:" in output.err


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
