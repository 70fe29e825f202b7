"""Range of the comparator trim in untrimmed sigma, and the drift of the chosen code over
temperature, from the trim bench's mismatch runs at a corner.

    python3 scripts/trim_range.py build/trim/tt build/trim/slow_cold [build/trim/fast_hot ...]

Each folder is a `signoff sim ... trim --corner C --samples N --out FOLDER` run. Every sample's
command.log must give trim_step_mv, offset_untrimmed_mv and offset_trimmed_mv. The range of a sample
is 15 steps on the side it uses, and the corner's range is the smallest over its samples, in units
of the untrimmed offset's standard deviation over the samples. At the 27 C corner every sample also
gives offset_chosen_mv and offset_held_0c_mv and offset_held_85c_mv, and the drift of a sample at a
temperature is its held offset less its chosen one. Prints one line per corner, and one more for the
drift where the corner has it; exits 1 on a missing or garbled log, a corner with fewer than two
samples, or held figures in some of a corner's samples and not in others.
"""
import math
import re
import statistics
import sys
from pathlib import Path

MAGNITUDE_STEPS = 15
FIGURES = ("trim_step_mv", "offset_untrimmed_mv", "offset_trimmed_mv")
HELD = {0.0: "offset_held_0c_mv", 85.0: "offset_held_85c_mv"}  # C: figure
CHOSEN = "offset_chosen_mv"
TRIM_TEMPERATURE = 27.0  # C, where the bench chooses the code


class RangeError(Exception):
    pass


def read_figures(text, source):
    """{figure: value} of FIGURES, and of CHOSEN and HELD where printed, as 'name = number'; each
    must appear at most once, FIGURES once, and CHOSEN and HELD all or none."""
    wanted = (*FIGURES, CHOSEN, *HELD.values())
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match[1] not in wanted:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise RangeError(f"{source}: garbled {match[1]}: {match[2]!r}") from None
        if not math.isfinite(value) or match[1] in found:
            raise RangeError(f"{source}: {match[1]} is {match[2]!r} or printed twice")
        found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RangeError(f"{source}: no {', '.join(missing)}")
    held = [name for name in (CHOSEN, *HELD.values()) if name in found]
    if held and len(held) != 1 + len(HELD):
        raise RangeError(f"{source}: {', '.join(held)} without the rest of the held figures")
    return found


def corner_range(samples):
    """(sigma, smallest range, range in sigma, worst trimmed) in mV from the samples' figures."""
    if len(samples) < 2:
        raise RangeError(f"{len(samples)} sample(s): a standard deviation needs two")
    sigma = statistics.stdev(sample["offset_untrimmed_mv"] for sample in samples)
    if sigma <= 0:
        raise RangeError("the untrimmed offsets do not spread")
    smallest = min(MAGNITUDE_STEPS * sample["trim_step_mv"] for sample in samples)
    worst = max(sample["offset_trimmed_mv"] for sample in samples)
    return sigma, smallest, smallest / sigma, worst


def corner_drift(samples):
    """{temperature: (rms drift, largest drift magnitude, worst held magnitude)} in mV, or None
    where no sample has held figures. The rms is about zero: the drift of a code that a chip
    trimmed at 27 C carries, not its spread about a mean."""
    having = [CHOSEN in sample for sample in samples]
    if not any(having):
        return None
    if not all(having):
        raise RangeError(f"held figures in {sum(having)} of {len(samples)} samples")
    result = {}
    for temperature, name in HELD.items():
        drifts = [sample[name] - sample[CHOSEN] for sample in samples]
        rms = math.sqrt(sum(drift * drift for drift in drifts) / len(drifts))
        result[temperature] = (rms, max(abs(drift) for drift in drifts),
                               max(abs(sample[name]) for sample in samples))
    return result


def sample_logs(folder):
    """The log of every mismatch sample in a signoff sim folder of the trim bench."""
    logs = sorted(Path(folder).glob("spec/trim/*_sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise RangeError(f"{folder}: no sample logs under spec/trim")
    return logs


def main(argv):
    if not argv:
        raise RangeError("give one or more trim run folders")
    for folder in argv:
        logs = sample_logs(folder)
        samples = [read_figures(path.read_text(), path) for path in logs]
        sigma, smallest, in_sigma, worst = corner_range(samples)
        corner = logs[0].parent.name.split("_sample_")[0]
        print(f"{corner}: {len(samples)} samples, untrimmed sigma {sigma:.3f} mV, "
              f"smallest range {smallest:.2f} mV = {in_sigma:.2f} sigma, "
              f"worst trimmed {worst:.3f} mV")
        drift = corner_drift(samples)
        if drift is None:
            continue
        print(f"{corner}: code chosen at {TRIM_TEMPERATURE:g} C, " + "; ".join(
            f"at {temperature:g} C drift {rms:.3f} mV rms "
            f"({rms / abs(temperature - TRIM_TEMPERATURE) * 1e3:.1f} uV/C), "
            f"largest {largest:.3f} mV, worst held {held:.3f} mV"
            for temperature, (rms, largest, held) in drift.items()))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RangeError, OSError) as error:
        print(f"trim_range: {error}", file=sys.stderr)
        sys.exit(1)
