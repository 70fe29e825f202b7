import math
import os
import re
import sys

# GROUPS AND FAST-MODE BITS
UNITS = (1, 1, 1, 2, 2, 4, 4, 8, 8, 16, 16, 32, 32, 0.5)  # group 13 is the half-unit termination
SWITCHED_UNITS = sum(UNITS)
FAST_BITS = ((11, 12), (9, 10), (7, 8), (5, 6), (3, 4), (1, 2), (0,))  # bit 6 down to bit 0
FAST_CODES = 2 ** len(FAST_BITS)
LEVELS = 2 * len(UNITS) + 1
SIDES = ("a", "b")


class BadInput(Exception):
    pass


# DECK OUTPUT

def read_measures(text):
    failed = re.search(r"(?im)^\s*(error: measure\s+\S+.*|\.?meas(?:ure)?\s+\w+\s+\S+.*failed!.*)$", text)
    if failed:
        raise BadInput(f"a measure found no event: {failed[1].strip()!r}")
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*((?:level_[ab]_\d+)|vdda_level)\s*=\s*(\S+)", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BadInput(f"garbled measure: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BadInput(f"garbled measure: {line.strip()!r}")
        if match[1] in values:
            raise BadInput(f"{match[1]} printed twice")
        values[match[1]] = value
    return values


def plate_levels(values, side):
    names = [f"level_{side}_{n}" for n in range(LEVELS)]
    missing = [name for name in names if name not in values]
    if missing:
        raise BadInput(f"the log has no {', '.join(missing[:3])}" + (" and more" if len(missing) > 3 else ""))
    return [values[name] for name in names]


# WEIGHTS

def group_steps(levels):
    """Step of each group in V, the mean of its rise and its fall, which cancels a steady drift of
    the floating plate."""
    if len(levels) != LEVELS:
        raise BadInput(f"{len(levels)} plate levels, {LEVELS} expected")
    steps = []
    for group in range(len(UNITS)):
        before, during, after = levels[2 * group:2 * group + 3]
        steps.append(((during - before) + (during - after)) / 2)
    return steps


def fast_weights(steps):
    return [sum(steps[group] for group in groups) for groups in FAST_BITS]


def fast_dnl(steps):
    """Largest |DNL| in LSB over the fast codes of a binary DAC with the measured bit weights,
    the LSB being full range over the 127 code steps."""
    weights = fast_weights(steps)
    full = sum(weights)
    if not full > 0:
        raise BadInput(f"the fast bits span {full:.4g} V, so there is no LSB to judge against")
    lsb = full / (FAST_CODES - 1)
    bits = len(weights)
    levels = [sum(weights[bits - 1 - i] for i in range(bits) if code >> i & 1) for code in range(FAST_CODES)]
    return max(abs((levels[code + 1] - levels[code]) / lsb - 1) for code in range(FAST_CODES - 1))


def nonswitched_units(steps, vdda):
    """Plate capacitance that no driver moves, in mean unit steps: the whole plate would step by
    vdda, the switched part steps by the sum of the groups."""
    switched = sum(steps)
    if not switched > 0 or not vdda > 0:
        raise BadInput(f"steps sum to {switched:.4g} V against vdda {vdda:.4g} V")
    unit = switched / SWITCHED_UNITS
    return (vdda - switched) / unit


# REPORT

def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            values = read_measures(stream.read())
        if "vdda_level" not in values:
            raise BadInput("the log has no vdda_level")
        vdda = values["vdda_level"]
        figures = {}
        for side in SIDES:
            steps = group_steps(plate_levels(values, side))
            unit = sum(steps) / SWITCHED_UNITS
            weights = fast_weights(steps)
            print(f"array {side} fast bit weights, 6 down to 0, in mean units: "
                  + " ".join(f"{weight / unit:.3f}" for weight in weights))
            print(f"array {side} group steps, 0 to 13, in mV: " + " ".join(f"{step * 1e3:.4f}" for step in steps))
            figures[f"fast_dnl_lsb_{side}"] = fast_dnl(steps)
            figures[f"nonswitched_units_{side}"] = nonswitched_units(steps, vdda)
            figures[f"unit_step_mv_{side}"] = unit * 1e3
    except (OSError, BadInput) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures["fast_dnl_lsb"] = max(figures[f"fast_dnl_lsb_{side}"] for side in SIDES)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
