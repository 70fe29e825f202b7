"""Code error of a whole-circuit run against the known inputs.

Reads the codes that the logic wrapper logged (codes.txt in the run folder) and
the known inputs of the bench (tests/cases/BENCH.txt), and prints
code_error_lsb: the largest |code - floor(vin x 2^N / vdda)|, where a missing or
extra code, or one from the wrong half or mode, counts as full scale.

For a fast run it also reads the comparator's fast decisions from the deck's
log (run.log: cmp_delta_I_N, the input difference just before decision N of
input I, and cmp_dout_I_N, the output captured after it) and prints the
systematic offset at the run's trim code as the bracket that the decisions
leave: above the largest difference decided 0 and below the smallest decided 1.
offset_trim0_mv is its middle and offset_trim0_bracket_mv its width; a negative
width means the decisions do not agree with any single threshold.

For fast and precise runs it then characterises the blocks on the run's own netlist
and corner (benches/model.py), converts the same inputs with the real-number model
at trim 0, and prints model_difference_lsb, the largest code difference between the
model and the transistors, and model_analog_difference_lsb, the largest difference
of their analog errors at the last decision.

The analog error is referred to the input. The plate carries only the fraction
a = (c_total - 2 c_comp + c_injection) / c_total of a change of vin, so the
comparator input is divided by the a of the plate that the decision reads, taken
from the capacitances in the run's own model.params and never from the codes.
plate_gain_a, and plate_gain_b in fast mode, print them.
"""
import math
import os
import re
import sys

import model

BITS = {"fast": 7, "precise": 8}
HALVES = {"a": 0, "b": 1}


class BadInput(Exception):
    pass


def read_inputs(path):
    inputs = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) != 3 or words[0] not in BITS or words[1] not in HALVES:
                raise BadInput(f"{path}:{number}: expected 'mode half fraction', got {line.strip()!r}")
            fraction = float(words[2])
            if not 0.0 <= fraction <= 1.0:
                raise BadInput(f"{path}:{number}: fraction {fraction} outside 0 to 1")
            inputs.append((words[0], HALVES[words[1]], fraction))
    if not inputs:
        raise BadInput(f"{path}: no inputs")
    return inputs


def read_codes(path):
    """Lines 'time_ns code half mode', mode 0 fast and 1 precise."""
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                time_ns, code, half, mode = float(words[0]), int(words[1]), int(words[2]), int(words[3])
            except (ValueError, IndexError):
                raise BadInput(f"{path}:{number}: expected 'time_ns code half mode', got {line.strip()!r}") from None
            if len(words) != 4 or mode not in (0, 1) or half not in (0, 1) or not 0 <= code < 256:
                raise BadInput(f"{path}:{number}: out of range: {line.strip()!r}")
            codes.append((time_ns, code, half, ("fast", "precise")[mode]))
    return codes


def ideal_code(mode, fraction):
    bits = BITS[mode]
    return min(math.floor(fraction * 2 ** bits), 2 ** bits - 1)


def code_errors(inputs, codes):
    """Error of each input in LSB of its own mode, in order."""
    errors = []
    for index, (mode, half, fraction) in enumerate(inputs):
        full_scale = 2 ** BITS[mode]
        if index >= len(codes):
            errors.append(full_scale)
            continue
        _, code, got_half, got_mode = codes[index]
        if got_mode != mode or got_half != half:
            errors.append(full_scale)
        else:
            errors.append(abs(code - ideal_code(mode, fraction)))
    for _ in codes[len(inputs):]:
        errors.append(max(2 ** BITS[mode] for mode, _, _ in inputs))
    return errors


def last_threshold(mode, code):
    """Ideal threshold of the last decision, as a fraction of vdda: the bits above it and a half LSB more."""
    return (2 * (code // 2) + 1) / 2 ** BITS[mode]


def analog_error(mode, fraction, code, delta, vdd, gain):
    """Comparator input before the last decision, divided by the plate's gain, against vin less the
    ideal threshold, in LSB of the mode."""
    lsb = vdd / 2 ** BITS[mode]
    return (delta / gain - (fraction - last_threshold(mode, code)) * vdd) / lsb


# PLATE GAIN

def read_params(path):
    """Lines 'name value' of a model.params file, '#' starting a comment."""
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            try:
                if len(words) != 2:
                    raise ValueError
                value = float(words[1])
            except ValueError:
                raise BadInput(f"{path}:{number}: expected 'name value', got {line.strip()!r}") from None
            if not math.isfinite(value) or words[0] in params:
                raise BadInput(f"{path}:{number}: garbled or repeated: {line.strip()!r}")
            params[words[0]] = value
    return params


def plate_gain(params, plate):
    """Fraction of a change of vin that plate a or b carries: its linear sampled charge per volt
    over its capacitance with the mux closed."""
    names = [f"{name}_{plate}" for name in ("c_total", "c_comp", "c_injection")]
    missing = [name for name in names if name not in params]
    if missing:
        raise BadInput("model.params has no " + ", ".join(missing))
    c_total, c_comp, c_injection = (params[name] for name in names)
    if not c_total > 0:
        raise BadInput(f"c_total_{plate} {c_total:g} fF is not positive")
    gain = (c_total - 2 * c_comp + c_injection) / c_total
    if not 0.5 < gain <= 1.0:
        raise BadInput(f"plate {plate} carries {gain:.4f} of the input, outside 0.5 to 1")
    return gain


def decision_plate(mode, half):
    """Plate on comp_in at the last decision: a fast half reads its own, and precise mode reads A
    against B holding vref."""
    return "ab"[half] if mode == "fast" else "a"


def plate_gains(params, inputs):
    """Gain of every plate that the inputs' last decisions read."""
    plates = sorted({decision_plate(mode, half) for mode, half, _ in inputs})
    return {plate: plate_gain(params, plate) for plate in plates}


def read_measures(text, pattern):
    """Values of the measures whose names match pattern, keyed by the number in its group."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(" + pattern + r")\s*=\s*(\S+)", line)
        if not match:
            continue
        try:
            value = float(match[3])
        except ValueError:
            raise BadInput(f"garbled measure: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BadInput(f"garbled measure: {line.strip()!r}")
        values[int(match[2])] = value
    return values


def last_inputs(bench, inputs, codes, text):
    """Comparator input (V) just before the last decision of each converted input: cmp_delta_I_7
    or residue_I in run.log."""
    pattern = r"cmp_delta_(\d+)_7" if bench == "fast" else r"residue_(\d+)"
    measured = read_measures(text, pattern)
    deltas = []
    for index in range(min(len(inputs), len(codes))):
        if index not in measured:
            raise BadInput(f"input {index} has no comparator input before its last decision")
        deltas.append(measured[index])
    if not deltas:
        raise BadInput("no conversion to judge")
    return deltas


def analog_errors(inputs, codes, deltas, vdd, params):
    """Analog error of each converted input at its last decision, in LSB, referred to the input:
    the comparator input over the gain of the plate it reads, less vin minus the threshold that the
    bits above put there. The comparator's own offset is not in it."""
    count = min(len(inputs), len(codes))
    if len(deltas) < count:
        raise BadInput(f"{count} conversions but {len(deltas)} comparator inputs")
    gains = plate_gains(params, inputs[:count])
    return [analog_error(mode, fraction, codes[index][1], deltas[index], vdd, gains[decision_plate(mode, half)])
            for index, (mode, half, fraction) in enumerate(inputs[:count])]


def read_decisions(text, vdd):
    """(input difference in V, decided 1) for each fast decision in a deck's log."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(cmp_(?:delta|dout)_\d+_\d+)\s*=\s*(\S+)", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise BadInput(f"garbled measure: {line.strip()!r}") from None
            if not math.isfinite(values[match[1]]):
                raise BadInput(f"garbled measure: {line.strip()!r}")
    decisions = []
    for name in sorted(values):
        if name.startswith("cmp_delta_"):
            other = "cmp_dout_" + name[len("cmp_delta_"):]
            if other not in values:
                raise BadInput(f"{name} has no {other}")
            decisions.append((values[name], values[other] > vdd / 2))
    if len(decisions) != sum(name.startswith("cmp_dout_") for name in values):
        raise BadInput("a captured output has no input difference")
    if not decisions:
        raise BadInput("the log holds no comparator decisions")
    return decisions


def offset_bracket(decisions):
    """(low, high): the threshold lies above every difference decided 0 and below every one decided 1."""
    zeros = [delta for delta, high in decisions if not high]
    ones = [delta for delta, high in decisions if high]
    if not zeros or not ones:
        raise BadInput("every decision went one way, so they bound no threshold")
    return max(zeros), min(ones)


def read_residues(path):
    """Lines 'time_ns half volts' that the model's codes driver writes with each code."""
    residues = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                if len(words) != 3:
                    raise ValueError
                value = float(words[2])
                half = int(words[1])
                float(words[0])
            except ValueError:
                raise BadInput(f"{path}:{number}: expected 'time_ns half volts', got {line.strip()!r}") from None
            if half not in (0, 1) or not math.isfinite(value):
                raise BadInput(f"{path}:{number}: out of range: {line.strip()!r}")
            residues.append(value)
    return residues


def model_differences(inputs, codes, model_codes, analog, model_analog):
    """Code difference of each input between the model and the transistors, a missing code on
    either side or a model code from the wrong half or mode counting as full scale, and the
    difference of their analog errors where both exist."""
    differences, analog_differences = [], []
    for index, (mode, half, _) in enumerate(inputs):
        if index >= len(codes) or index >= len(model_codes) or model_codes[index][2:] != (half, mode):
            differences.append(2 ** BITS[mode])
            continue
        differences.append(abs(codes[index][1] - model_codes[index][1]))
        if index < len(analog) and index < len(model_analog):
            analog_differences.append(abs(analog[index] - model_analog[index]))
    if len(codes) > len(inputs) or len(model_codes) > len(inputs):
        differences.append(max(2 ** BITS[mode] for mode, _, _ in inputs))
    return differences, analog_differences


def main(argv):
    if len(argv) != 2 or argv[1] not in ("fast", "precise", "modes"):
        print("usage: codes.py fast|precise|modes", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        inputs = read_inputs(os.path.join("tests", "cases", argv[1] + ".txt"))
        codes = read_codes(os.path.join(folder, "codes.txt"))
    except (OSError, BadInput) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    errors = code_errors(inputs, codes)
    analog = []
    if argv[1] in ("fast", "precise"):
        try:
            with open(os.path.join(folder, "run.log")) as handle:
                text = handle.read()
            vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
            if not math.isfinite(vdd):
                raise BadInput("SIGNOFF_VDD is not set")
            deltas = last_inputs(argv[1], inputs, codes, text)
            if argv[1] == "fast":
                low, high = offset_bracket(read_decisions(text, vdd))
        except (OSError, BadInput, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    model_codes, model_analog = [], []
    if argv[1] in ("fast", "precise"):
        try:
            vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
            if not math.isfinite(vddd):
                raise BadInput("SIGNOFF_VDDD is not set")
            codes_path, residues_path = model.agreement(argv[1], folder, vdd, vddd)
            params = read_params(os.path.join(os.path.dirname(codes_path), "model.params"))
            gains = plate_gains(params, inputs)
            analog = analog_errors(inputs, codes, deltas, vdd, params)
            model_codes = read_codes(codes_path)
            residues = read_residues(residues_path)
            if len(residues) != len(model_codes):
                raise BadInput("the model logged a different number of codes and residues")
            model_analog = analog_errors(inputs, model_codes, residues, vdd, params)
        except (OSError, BadInput, ValueError, model.MeasurementError) as error:
            print(f"error: model: {error}", file=sys.stderr)
            return 1
    for index, error in enumerate(errors):
        if index < len(inputs) and index < len(codes):
            mode, _, fraction = inputs[index]
            line = f"input {index}: {mode} {fraction:.6f} ideal {ideal_code(mode, fraction)} code {codes[index][1]}"
            if index < len(analog):
                line += f" analog error {analog[index]:+.3f} LSB"
            if index < len(model_codes):
                line += f", model code {model_codes[index][1]}"
            if index < len(model_analog):
                line += f" analog error {model_analog[index]:+.3f} LSB"
            print(line)
    if argv[1] == "fast":
        print(f"offset_trim0_mv = {(low + high) / 2 * 1e3:.4f}")
        print(f"offset_trim0_bracket_mv = {(high - low) * 1e3:.4f}")
    if analog:
        for plate, gain in gains.items():
            print(f"plate_gain_{plate} = {gain:.5f}")
        print(f"analog_error_lsb = {max(abs(error) for error in analog):.4f}")
    print(f"codes_logged = {len(codes)}")
    print(f"code_error_lsb = {max(errors)}")
    if argv[1] in ("fast", "precise"):
        differences, analog_differences = model_differences(inputs, codes, model_codes, analog, model_analog)
        if not analog_differences:
            print("error: no input has both analog errors", file=sys.stderr)
            return 1
        print(f"model_analog_difference_lsb = {max(analog_differences):.4f}")
        print(f"model_difference_lsb = {max(differences)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
