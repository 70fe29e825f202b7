import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from codes import BITS, BadInput, ideal_code, last_threshold, read_codes  # noqa: E402


def read_values(text, names):
    values = {}
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] in names and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                raise BadInput(f"garbled measure: {line.strip()!r}") from None
            if not math.isfinite(values[words[0]]):
                raise BadInput(f"garbled measure: {line.strip()!r}")
    missing = [name for name in names if name not in values]
    if missing:
        raise BadInput("run.log has no " + ", ".join(missing))
    return values


def plate_error(mode, fraction, code, delta, vdd):
    """Comparator input before the last decision less vin minus its ideal threshold, in LSB of the
    mode. The bench has no characterisation, so the comparator input is left as the plate carries
    it, and an ideal plate reads about 0.09 of vin minus the threshold. This is not the
    input-referred analog error of the fast and precise benches."""
    return (delta - (fraction - last_threshold(mode, code)) * vdd) / (vdd / 2 ** BITS[mode])


def first_errors(values, codes, vdd):
    """(code error, plate error) of the first code logged, in LSB of the mode."""
    mode = "precise" if values["precise_mode"] > 0.5 else "fast"
    fraction = values["first_fraction"]
    if not 0.0 <= fraction <= 1.0:
        raise BadInput(f"first input {fraction} outside 0 to 1")
    if not codes:
        return 2 ** (8 if mode == "precise" else 7), math.inf
    _, code, half, logged_mode = codes[0]
    if logged_mode != mode or half != 0:
        return 2 ** (8 if mode == "precise" else 7), math.inf
    return (abs(code - ideal_code(mode, fraction)),
            plate_error(mode, fraction, code, values["residue_0"], vdd))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(vdd):
            raise BadInput("SIGNOFF_VDD is not set")
        with open(os.path.join(folder, "run.log")) as handle:
            values = read_values(handle.read(), ("first_fraction", "precise_mode", "residue_0"))
        codes = read_codes(os.path.join(folder, "codes.txt"))
        code_error, plate = first_errors(values, codes, vdd)
    except (OSError, BadInput, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if codes:
        print(f"first code {codes[0][1]}, ideal {ideal_code('precise' if values['precise_mode'] > 0.5 else 'fast', values['first_fraction'])}")
    print(f"code_error_lsb = {code_error}")
    if math.isfinite(plate):
        print(f"plate_error_lsb = {abs(plate):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
