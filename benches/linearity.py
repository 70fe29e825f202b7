import argparse
import math
import sys

import numpy

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from codes import BITS, BadInput, read_codes  # noqa: E402

# Halves whose transitions a file must hold, each with every transition of its mode
KEYS = (("fast", "a"), ("fast", "b"), ("precise", "a"))


def read_transitions(path):
    """vdda and {(mode, half): [T_1 .. T_max]} from the transitions driver's file."""
    vdda = None
    found = {key: {} for key in KEYS}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            where = f"{path}:{number}"
            if words[0] == "vdda":
                if len(words) != 2 or vdda is not None:
                    raise BadInput(f"{where}: expected one 'vdda VOLTS', got {line.strip()!r}")
                vdda = number_of(words[1], where)
                if vdda <= 0.0:
                    raise BadInput(f"{where}: vdda must be positive")
                continue
            if len(words) != 4 or (words[0], words[1]) not in found or not words[2].isdigit():
                raise BadInput(f"{where}: expected 'mode half K VOLTS', got {line.strip()!r}")
            key = (words[0], words[1])
            k = int(words[2])
            if not 1 <= k < 2 ** BITS[key[0]]:
                raise BadInput(f"{where}: no transition {k} in {key[0]} mode")
            if k in found[key]:
                raise BadInput(f"{where}: transition {k} of {key[0]} {key[1]} given twice")
            found[key][k] = number_of(words[3], where)
    if vdda is None:
        raise BadInput(f"{path}: no vdda line")
    transitions = {}
    for key, values in found.items():
        missing = [k for k in range(1, 2 ** BITS[key[0]]) if k not in values]
        if missing:
            raise BadInput(f"{path}: {key[0]} {key[1]} lacks {len(missing)} transitions, first {missing[0]}")
        transitions[key] = [values[k] for k in sorted(values)]
    return vdda, transitions


def number_of(word, where):
    try:
        value = float(word)
    except ValueError:
        raise BadInput(f"{where}: {word!r} is no number") from None
    if not math.isfinite(value):
        raise BadInput(f"{where}: {word!r} is no finite number")
    return value


def lsb(vdda, mode):
    return vdda / 2 ** BITS[mode]


def inl(levels, vdda, mode):
    """INL_k = T_k / LSB - k for k = 1 .. 2^N - 1, against full scale."""
    step = lsb(vdda, mode)
    return [level / step - k for k, level in enumerate(levels, 1)]


def dnl(levels, vdda, mode):
    """DNL_k = (T_k+1 - T_k) / LSB - 1 for k = 1 .. 2^N - 2."""
    step = lsb(vdda, mode)
    return [(upper - lower) / step - 1.0 for lower, upper in zip(levels, levels[1:])]


def worst(values):
    return max(abs(value) for value in values)


def linearity(vdda, transitions):
    """Worst |DNL| and |INL| of each mode over its halves, in LSB."""
    figures = {}
    for mode in BITS:
        halves = [levels for (name, _), levels in transitions.items() if name == mode]
        if not halves:
            raise BadInput(f"no {mode} transitions")
        figures[f"{mode}_dnl_lsb"] = max(worst(dnl(levels, vdda, mode)) for levels in halves)
        figures[f"{mode}_inl_lsb"] = max(worst(inl(levels, vdda, mode)) for levels in halves)
    return figures


def sndr(codes, cycles):
    """SNDR in dB of a coherent sine of `cycles` cycles: bin `cycles` is the signal, bin 0 is left
    out, every other bin up to half the sampling rate is noise and distortion."""
    count = len(codes)
    if count < 8:
        raise BadInput(f"{count} codes: a coherent sine needs at least 8")
    if not 1 <= cycles < count // 2 or math.gcd(cycles, count) != 1:
        raise BadInput(f"{cycles} cycles in {count} samples is no coherent sine below half the sampling rate")
    power = numpy.abs(numpy.fft.rfft(numpy.asarray(codes, dtype=float))) ** 2
    power[1:] *= 2.0
    if count % 2 == 0:
        power[-1] /= 2.0
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0.0:
        raise BadInput("no noise or distortion at all, so the SNDR is unbounded")
    return 10.0 * math.log10(signal / rest)


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def read_sine_codes(path, bits):
    """Codes in sampling order from a 'time_ns code half mode' file of one mode."""
    logged = read_codes(path)
    if not logged:
        raise BadInput(f"{path}: no codes")
    modes = {mode for _, _, _, mode in logged}
    if len(modes) != 1 or BITS[modes.pop()] != bits:
        raise BadInput(f"{path}: codes are not all of the {bits}-bit mode")
    return [code for _, code, _, _ in logged]


def main(argv):
    parser = argparse.ArgumentParser(prog="linearity.py")
    parser.add_argument("file", help="transitions file, or a codes file with --sine")
    parser.add_argument("--sine", action="store_true", help="SNDR and ENOB of a coherent sine's codes")
    parser.add_argument("--cycles", type=int, help="sine cycles in the record")
    parser.add_argument("--bits", type=int, choices=sorted(BITS.values()), help="bits of the mode")
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.sine:
            if arguments.cycles is None or arguments.bits is None:
                parser.error("--sine needs --cycles and --bits")
            value = sndr(read_sine_codes(arguments.file, arguments.bits), arguments.cycles)
            print(f"sndr_db = {value:.2f}")
            print(f"enob = {enob(value):.3f}")
        else:
            for name, value in linearity(*read_transitions(arguments.file)).items():
                print(f"{name} = {value:.4f}")
    except (OSError, BadInput) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
