"""Input, clock and mode stimuli of the whole-circuit decks, from the known inputs.

Writes an ngspice fragment to standard output. Falling clock edge k lies at
time k x tck (the decks' clock starts high and first falls at tck), and the
logic's frame timing below is counted in those edges.
"""
import sys

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from codes import BadInput, read_inputs  # noqa: E402

# FRAME TIMING OF THE LOGIC, IN FALLING EDGES
# First falling edge after rst_n rises, 0.75 periods later. A precise start waits 300 ns, because
# array B's plate charges to vref through ref_b and the copy gate (28 ns time constant at slow_cold).
RESET_EDGE = {"fast": 6, "precise": 31}
FIRST_SAMPLE = 8       # from RESET_EDGE to half A's first sampling instant
FRAME = 16
HALF_OFFSET = 8        # half B samples this many edges after half A in fast mode
CODE_LATENCY = {"fast": 8, "precise": 9}
LAST_DECISION = 8.45   # just before r_8, the last precise decision
FAST_DECISIONS = 7     # r_1 to r_7 of a fast conversion, at sample edge + n + 0.5
BEFORE_DECISION = 0.02 # comparator inputs read this many periods before a rising edge
BEFORE_CAPTURE = 0.05  # comparator output read this many periods before the capturing fall
MODE_LEAD = 6.5        # the mode pin moves this many edges before the boundary
PERIOD = {"fast": 5e-9, "precise": 10e-9}
EDGE = 30e-12          # clock, reset and mode pin transitions
STEP = 100e-12         # input transitions


def schedule(inputs):
    """Sampling edge of each input, and the mode boundaries (edge, new mode)."""
    samples, boundaries = [], []
    mode = inputs[0][0]
    first_a = RESET_EDGE[mode] + FIRST_SAMPLE
    next_edge = {"a": first_a, "b": first_a + HALF_OFFSET}
    last_code = None
    for index, (wanted, half, _) in enumerate(inputs):
        name = "ab"[half]
        if wanted != mode:
            boundary = first_a
            while boundary < last_code:
                boundary += FRAME
            boundaries.append((boundary, wanted))
            mode = wanted
            first_a = boundary + FRAME
            next_edge = {"a": first_a, "b": boundary + HALF_OFFSET}
        if mode == "precise" and name != "a":
            raise BadInput(f"input {index}: precise mode converts on half a only")
        edge = next_edge[name]
        others = [next_edge[other] for other in "ab" if other != name and mode == "fast"]
        if others and others[0] < edge:
            raise BadInput(f"input {index}: half {name} samples out of turn")
        samples.append(edge)
        step = FRAME if mode == "precise" else HALF_OFFSET
        next_edge = {"a": edge + step, "b": edge + step} if mode == "precise" else {name: edge + FRAME, **{o: next_edge[o] for o in "ab" if o != name}}
        last_code = edge + CODE_LATENCY[mode]
    return samples, boundaries, last_code


def edge_times(count, boundaries, first_mode):
    """Absolute time of falling edges 0..count for a clock whose period changes at the boundaries."""
    times, time, mode, changes = [0.0], 0.0, first_mode, dict(boundaries)
    for edge in range(1, count + 1):
        time += PERIOD[mode]
        times.append(time)
        mode = changes.get(edge, mode)
    return times


def seconds(time):
    return time if isinstance(time, str) else f"{time * 1e12:.1f}p"


def pwl(points):
    return " ".join(f"{seconds(time)} {value}" for time, value in points)


def residue_measures(inputs, at):
    """Comparator input difference just before each precise conversion's last decision."""
    names, lines = [], []
    for index, (mode, _, _) in enumerate(inputs):
        if mode == "precise":
            names.append(f"residue_{index}")
            lines.append(f".meas tran {names[-1]} find par('v(xcore.comp_in)-v(xcore.comp_ref)') at={at(index)}")
    if names:
        worst = f"abs({names[0]})"
        for name in names[1:]:
            worst = f"max({worst},abs({name}))"
        lines.append(f".meas tran residue_max_mv param='1e3*{worst}'")
    return lines


def decision_measures(inputs, samples):
    """Comparator input difference just before each fast decision r_n, and the output that
    the next falling edge captures, for the offset bracket of benches/codes.py. The deck
    provides cmp_diff, a probe of comp_in - comp_ref (ngspice allows 99 par() calls)."""
    lines = []
    for index, (mode, _, _) in enumerate(inputs):
        if mode != "fast":
            continue
        for n in range(1, FAST_DECISIONS + 1):
            rise = samples[index] + n + 0.5
            lines.append(f".meas tran cmp_delta_{index}_{n} find v(cmp_diff) at={{{rise - BEFORE_DECISION}*tck}}")
            lines.append(f".meas tran cmp_dout_{index}_{n} find v(dout) at={{{rise + 0.5 - BEFORE_CAPTURE}*tck}}")
    return lines


def fixed_clock(inputs, samples, last_code):
    lines = []
    levels = [("0", "0"), ("{t_ramp}", f"{{{inputs[0][2]}*vdd}}")]
    for index in range(1, len(inputs)):
        start = f"{samples[index - 1] + 0.5}*tck"
        levels += [(f"{{{start}}}", f"{{{inputs[index - 1][2]}*vdd}}"),
                   (f"{{{start}+{STEP}}}", f"{{{inputs[index][2]}*vdd}}")]
    lines.append(f"vvin vin_src 0 pwl({pwl(levels)})")
    lines.append(f".param t_first={{{samples[0]}*tck}} t_frames={{{samples[0] + FRAME * ((last_code - samples[0]) // FRAME)}*tck}}")
    lines.append(f".param t_stop={{{last_code + 2}*tck}}")
    lines.append(f".param t_reset={{{RESET_EDGE[inputs[0][0]] - 0.75}*tck}}")
    return (lines + residue_measures(inputs, lambda index: f"{{{samples[index] + LAST_DECISION}*tck}}")
            + decision_measures(inputs, samples))


def varying_clock(inputs, samples, boundaries, last_code):
    times = edge_times(last_code + 3, boundaries, inputs[0][0])
    lines = []
    first_rise = times[1] / 2
    clock = [(0, 0), (first_rise - EDGE / 2, 0), (first_rise + EDGE / 2, "{vddd}")]
    for edge in range(1, last_code + 3):
        fall, rise = times[edge], times[edge] + (times[edge + 1] - times[edge]) / 2
        clock += [(fall - EDGE / 2, "{vddd}"), (fall + EDGE / 2, 0), (rise - EDGE / 2, 0), (rise + EDGE / 2, "{vddd}")]
    lines.append(f"vclk clk_src 0 pwl({pwl(clock)})")
    levels = [(0, 0), ("{t_ramp}", f"{{{inputs[0][2]}*vdd}}")]
    for index in range(1, len(inputs)):
        start = times[samples[index - 1]] + PERIOD["fast"] / 2
        levels += [(start, f"{{{inputs[index - 1][2]}*vdd}}"), (start + STEP, f"{{{inputs[index][2]}*vdd}}")]
    lines.append(f"vvin vin_src 0 pwl({pwl(levels)})")
    level = 1 if inputs[0][0] == "precise" else 0
    mode = [(0, 0), ("{t_ramp}", f"{{{level}*vddd}}")]
    for boundary, new in boundaries:
        at = times[boundary] - MODE_LEAD * PERIOD["fast"]
        level = 1 if new == "precise" else 0
        mode += [(at, f"{{{1 - level}*vddd}}"), (at + EDGE, f"{{{level}*vddd}}")]
    lines.append(f"vmode mode_src 0 pwl({pwl(mode)})")
    lines.append(f".param t_first={seconds(times[samples[0]])} t_stop={seconds(times[last_code + 2])}")
    reset = RESET_EDGE[inputs[0][0]]
    lines.append(f".param t_reset={seconds(times[reset] - 0.75 * (times[reset] - times[reset - 1]))}")
    period = PERIOD["precise"]
    return lines + residue_measures(inputs, lambda index: seconds(times[samples[index]] + LAST_DECISION * period))


def main(argv):
    if len(argv) != 2 or argv[1] not in ("fast", "precise", "modes"):
        print("usage: stimulus.py fast|precise|modes", file=sys.stderr)
        return 2
    try:
        inputs = read_inputs(f"tests/cases/{argv[1]}.txt")
        samples, boundaries, last_code = schedule(inputs)
    except (OSError, BadInput) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"* Generated by benches/stimulus.py from tests/cases/{argv[1]}.txt. Do not edit.")
    print("* Sampling edges: " + " ".join(str(edge) for edge in samples))
    if boundaries:
        print("* Mode boundaries: " + " ".join(f"{edge} {mode}" for edge, mode in boundaries))
        print("\n".join(varying_clock(inputs, samples, boundaries, last_code)))
    else:
        print("\n".join(fixed_clock(inputs, samples, last_code)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
