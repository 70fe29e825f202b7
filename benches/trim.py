"""Trim search of the comparator, one mismatch sample per call (signoff command bench).

The offset at a trim code is the plate voltage, relative to vref, at which the decisions of
lavra_comparator flip from 0 to 1, loaded through the core's mux and an array as in lavra_core.
Each offset is a guided search of single decisions inside one ngspice process of the kit's
models ($SIGNOFF_HEADER, which carries the sample's mismatch) and the comparator ($SIGNOFF_NETLIST),
driven through its pipe, in a window centred on the offset that the codes measured so far predict. The code is searched,
not swept: the side from the sign at code 0, the magnitude by false position, then the neighbours.

Prints trim_step_mv (mean step on the side used, when code 15 of it was measured), trim_code,
trim_evaluations, offset_untrimmed_mv (signed, code 0) and offset_trimmed_mv (magnitude at the
best code). At the 27 C corner it also prints offset_chosen_mv, the chosen code's offset there
(signed), offset_held_0c_mv and offset_held_85c_mv (signed), the offsets of that code at both ends
of the temperature range at the corner's supply, and offset_held_mv, the larger magnitude. Exits 1
when a simulation fails or its output is cut short or garbled.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESOLUTION = 40e-6  # V, widest last bracket of a search: 1/37 of the 1.5 mV limit
WINDOWS = (2e-3, 12e-3, 160e-3)  # V, half-widths tried in turn around the predicted offset
UNTRIMMED_WINDOWS = (24e-3, 160e-3)  # V, half-widths at code 0, four sigma of the pair first
NOMINAL_STEP = 1.47e-3  # V per trim magnitude step, predicts code 15 from code 0; 0.25 um units at tt
BENCH_CELLS = ("sg13g2_buf_4", "sg13g2_buf_1")


class MeasurementError(Exception):
    pass


# FLIP FROM A DECISION RECORD

def find_flip(record):
    """Input at which the decisions flip from 0 to 1: the middle of the gap between the
    highest input decided 0 and the lowest decided 1."""
    lows = [level for level, high in record if not high]
    highs = [level for level, high in record if high]
    if not lows or not highs:
        raise MeasurementError("no flip in the record: every decision was " + ("1" if highs else "0"))
    if max(lows) >= min(highs):
        raise MeasurementError(f"decisions are not monotonic: 0 at {max(lows):.6g} V, 1 at {min(highs):.6g} V")
    return (max(lows) + min(highs)) / 2


def read_record(text, vdd):
    """The (input, decided 1) pairs that the deck printed. Output cut short or garbled fails."""
    problems = [line for line in text.splitlines()
                if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such|not available|invalid", line, re.I)]
    if problems:
        raise MeasurementError("ngspice: " + problems[0].strip())
    if not re.search(r"(?m)^record done\s*$", text):
        raise MeasurementError("ngspice output ends before the search did")
    record = []
    for line in text.splitlines():
        if line.startswith("record ") and line.strip() != "record done":
            words = line.split()
            try:
                level, output = float(words[1]), float(words[2])
            except (IndexError, ValueError):
                raise MeasurementError(f"garbled record line: {line.strip()!r}") from None
            if len(words) != 3 or not (math.isfinite(level) and math.isfinite(output)):
                raise MeasurementError(f"garbled record line: {line.strip()!r}")
            record.append((level, output > vdd / 2))
    if not record:
        raise MeasurementError("the deck printed no decisions")
    return record


# TRIM CODE SEARCH

def trim_code(side, magnitude):
    """trim4 low adds to the inp side and moves the threshold down, trim4 high moves it up."""
    return magnitude + 16 * side if magnitude else 0


def search(measure):
    """Best sign-magnitude code for measure(code) -> offset in V.

    The side is chosen from the sign at code 0, the magnitude of the sign change is
    sought by false position, and the neighbours of the best code are checked.
    Returns (best code, {code: offset})."""
    found = {0: measure(0)}

    def at(magnitude):
        code = trim_code(side, magnitude)
        if code not in found:
            found[code] = measure(code)
        return found[code]

    untrimmed = found[0]
    side = 0 if untrimmed > 0 else 1
    sign = 1 if untrimmed > 0 else -1
    if sign * at(15) > 0:
        low = high = 15
    else:
        # The trim is close to linear, so the sign change is sought where the line through the
        # bracket's ends crosses zero, kept strictly inside the bracket so that it always shrinks.
        low, high = 0, 15
        while high - low > 1:
            crossing = low + (high - low) * at(low) / (at(low) - at(high))
            middle = min(high - 1, max(low + 1, round(crossing)))
            if sign * at(middle) > 0:
                low = middle
            else:
                high = middle
    best = min((low, high), key=lambda magnitude: abs(at(magnitude)))
    for neighbour in (best - 1, best + 1):
        if 0 <= neighbour <= 15:
            at(neighbour)
    code = min(found, key=lambda code: (abs(found[code]), code))
    return code, found


def predicted(found, code):
    """Offset expected at a code from those already measured on its side, None when code 0
    is not known yet. With code 0 alone on the side, the nominal step stands in."""
    if 0 not in found:
        return None
    side, magnitude = divmod(code, 16)
    known = sorted((key % 16, value) for key, value in found.items() if key == 0 or key // 16 == side)
    if len(known) < 2:
        return found[0] + (NOMINAL_STEP if side else -NOMINAL_STEP) * magnitude
    (m0, v0), (m1, v1) = known[0], known[-1]
    return v0 + (v1 - v0) * (magnitude - m0) / (m1 - m0)


# DECK

def kit_cells(names, defined):
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = path.read_text()
    blocks = []
    for name in names:
        if name.lower() in defined:
            continue
        match = re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends\b[^\n]*", text)
        if not match:
            raise MeasurementError(f"{name} is not in {path}")
        blocks.append(match[0])
    return "\n".join(blocks)


def circuit(code, vdd, temperature=None):
    """The comparator loaded as in lavra_core at a trim code, with its plate at vref + trial; no
    analysis control. vdd is the run's supply, as in the corner's header; a temperature in C
    replaces the header's."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}
    bits = " ".join(f"trim{k}={code >> k & 1}" for k in range(5))

    # The switches come from the run's netlist where it has them, so a signed-off copy is never
    # shadowed by the plain schematic.
    switch = "" if "lavra_tgate" in defined else f'.include "{ROOT / "circuits/lavra_tgate.sp"}"'
    # ngspice keeps the last .temp card, so this one, after the header's, sets the run's.
    heat = "" if temperature is None else f".temp {temperature:g}"
    at = "" if temperature is None else f" at {temperature:g} C"
    return f"""* trim search at code {code}{at}
.include "{os.environ['SIGNOFF_HEADER']}"
{heat}
.include "{netlist}"
{switch}
{kit_cells(BENCH_CELLS, defined)}

.param trial=0 {bits}

vsupply vdda vss {{vdd}}
vlogic vddd vss {{vddd}}
vground vss 0 0
vclock clk_source vss pulse(0 {{vddd}} 0.5n 40p 40p 2.46n 5n)
vtrim0 trim0 vss {{trim0*vdd}}
vtrim1 trim1 vss {{trim1*vdd}}
vtrim2 trim2 vss {{trim2*vdd}}
vtrim3 trim3 vss {{trim3*vdd}}
vtrim4 trim4 vss {{trim4*vdd}}

vref ref_source vss {{vdd/2}}
rref ref_source vref 1k
xdecap vref vss cap_cmim w=36.5u l=36.5u
* Plates set through 10 kOhm: 12 ns on the array, floating for the decision,
* while the off switches' leakage moves them by under 0.1 mV. Each decision
* alters vcharge in place: a changed .param would expand the netlist again.
vcharge charge vss {{vdd/2+trial}}
rcharge charge top_a 10k
xarray_a top_a vss cap_cmim w=28.86u l=28.86u
rcharge_b ref_source top_b 10k
xarray_b top_b vss cap_cmim w=28.86u l=28.86u
xmux_a top_a comp_in vdda vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xmux_b top_b comp_in vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xreset vref comp_in vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xref_a top_a comp_ref vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xref_b top_b comp_ref vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xcopy vref comp_ref vdda vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
cw_in comp_in vss 6f
cw_ref comp_ref vss 6f
xclock clk clk_source vdda vss sg13g2_buf_4
cw_clk clk vss 8f
xcmp comp_in comp_ref clk trim0 trim1 trim2 trim3 trim4 dout vdda vss lavra_comparator
xload load dout vddd vss sg13g2_buf_1
.ic v(dout)=0

.tran 10p 2n

.end
"""


def deck(code, center, half_width, steps, vdd):
    """The circuit with a bisection of steps decisions in center +- half_width, printed as record
    lines."""
    low, high = center - half_width, center + half_width
    control = f"""
.control
set low = {low:.9e}
set high = {high:.9e}
set count = 0
while $count < {steps}
  let middle = ($low + $high)/2
  set trial = $&middle
  let charge = {vdd / 2:.9e} + middle
  alter vcharge dc = $&charge
  run
  meas tran level find v(dout) at={DECISION_AT * 1e9:g}n
  echo "record $trial $&level"
  if level > {vdd / 2}
    set high = $trial
  else
    set low = $trial
  end
  let count = $count + 1
  set count = $&count
end
echo "record done"
.endc
"""
    text = circuit(code, vdd)
    return text[:text.rindex(".end")] + control.lstrip("\n") + ".end\n"


# GUIDED SEARCH
# Each decision also reads the latch's output difference during its regeneration (the proxy),
# which grows with the input about the flip until the latch saturates. The next input is placed
# where the line through the bracket's two ends crosses zero, halving the end that stayed put twice
# (Illinois), and a little past that crossing, away from the end that just moved, so that the
# following decision closes the bracket. Near the flip the proxy is a residue of either sign, so
# where both ends read one sign the inputs step out from the end with the smaller proxy. The
# bracket itself comes from the decisions alone, so the flip is found as by bisection and to the
# same RESOLUTION: at tt, 24 samples, in 542 decisions in place of 894, with the same codes and
# offsets within 25 uV (design notes).
PROXY = "v(xcmp.outp)-v(xcmp.outn)"
PROXY_AT = 1.2e-9     # s: 0.7 ns after the clock edge; of 1.0, 1.2 and 1.4 ns the fewest decisions at tt
DECISION_AT = 1.9e-9  # s: the output latch has long settled
STRADDLE = 1 / 3      # of RESOLUTION, past the predicted flip


def guided_record(decide, center, half_width, resolution=RESOLUTION):
    """Decisions in center +- half_width until the highest input decided 0 and the lowest decided
    1 lie within resolution, or the decisions reach a window edge. decide(input) returns (decided
    1, proxy), the proxy growing with the input. Returns the record [(input, decided 1)]."""
    low, high = center - half_width, center + half_width
    below = above = None              # [input, proxy, proxy as read] of the highest 0 and lowest 1
    kept = None                       # the end that stayed put at the last decision
    crawl = 0                         # steps out from an end so far
    record = []
    trial = center
    limit = 2 * max(1, math.ceil(math.log2(2 * half_width / resolution))) + 2
    for _ in range(limit):
        decided, proxy = decide(trial)
        if not (math.isfinite(trial) and math.isfinite(proxy)):
            raise MeasurementError(f"decision at {trial!r} V read a proxy of {proxy!r}")
        record.append((trial, decided))
        # every input lies inside the bracket, so a 1 is always its lowest and a 0 its highest
        if decided:
            if kept == "below" and below is not None:
                below[1] /= 2
            above, kept = [trial, proxy, proxy], "below"
        else:
            if kept == "above" and above is not None:
                above[1] /= 2
            below, kept = [trial, proxy, proxy], "above"
        start = below[0] if below else low
        end = above[0] if above else high
        if end - start <= resolution:
            return record
        if below and above and below[1] < 0 < above[1]:
            crossing = start + (end - start) * below[1] / (below[1] - above[1])
            trial = crossing + (-1 if decided else 1) * STRADDLE * resolution
            crawl = 0
        elif below and above:
            # Within some tens of uV of the flip the proxy is a small residue of either sign, so
            # both ends can read one sign. The end with the smaller proxy lies near the flip, and
            # the inputs step out from it, doubling each time, toward the other end.
            step = min((1 - STRADDLE) * resolution * 2 ** crawl, (end - start) / 2)
            trial = start + step if abs(below[2]) <= abs(above[2]) else end - step
            crawl += 1
        else:
            trial = (start + end) / 2
        trial = min(end - resolution / 4, max(start + resolution / 4, trial))
    raise MeasurementError(f"no bracket of {resolution * 1e6:g} uV after {limit} decisions")


class Session:
    """One ngspice process on the circuit of one trim code, driven through its pipe: each decision
    alters the plate's source and runs the transient again."""

    def __init__(self, text, path, vdd):
        self.vdd = vdd
        self.path = Path(path)
        self.path.write_text(text)
        self.transcript = []
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.path.parent, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def command(self, text):
        """Output of text up to a marker echoed after it; a dead process or an error line fails."""
        marker = "trim command done"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            output.append(line)
        else:
            self.close()
            raise MeasurementError(f"ngspice stopped on {self.path.name}")
        output = "".join(output)
        self.transcript.append(output)
        return output

    def decide(self, level):
        output = self.command("\n".join([
            f"alter vcharge dc = {self.vdd / 2 + level:.9e}", "run",
            f"meas tran level find v(dout) at={DECISION_AT * 1e9:g}n",
            f"let proxy_now = {PROXY}", f"meas tran proxy find proxy_now at={PROXY_AT * 1e9:g}n",
            "echo decision $&level $&proxy"]))
        return read_decision(output, self.vdd)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.path.with_suffix(".log").write_text("".join(self.transcript))


def read_decision(text, vdd):
    """(decided 1, proxy) from a decision's output. An error, or a missing or garbled line, fails."""
    problems = [line for line in text.splitlines()
                if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such|not available|invalid", line, re.I)]
    if problems:
        raise MeasurementError("ngspice: " + problems[0].strip())
    lines = [line.split() for line in text.splitlines() if line.startswith("decision ")]
    if len(lines) != 1 or len(lines[0]) != 3:
        raise MeasurementError(f"no decision line in {text[-200:]!r}")
    try:
        level, proxy = float(lines[0][1]), float(lines[0][2])
    except ValueError:
        raise MeasurementError(f"garbled decision line: {' '.join(lines[0])!r}") from None
    if not (math.isfinite(level) and math.isfinite(proxy)):
        raise MeasurementError(f"garbled decision line: {' '.join(lines[0])!r}")
    return level > vdd / 2, proxy


def flip_in_windows(decide, center, windows):
    """Flip of decide about center, in each half-width of windows in turn until one holds it."""
    for half_width in windows:
        try:
            return find_flip(guided_record(decide, center, half_width))
        except MeasurementError as error:
            if not str(error).startswith("no flip"):
                raise
    raise MeasurementError(f"no flip within {windows[-1] * 1e3:g} mV")


def measure_offset(code, found, vdd, folder, temperature=None):
    """Offset at code: a guided search in the window that the codes measured so far predict,
    widened in turn while the window holds no flip, in one ngspice process. With a temperature,
    found holds this code's offset at the corner's own, and the search starts there."""
    if temperature is None:
        guess = predicted(found, code)
        name = f"trim_{code:02d}.sp"
    else:
        guess = found[code]
        name = f"trim_{code:02d}_{temperature:g}c.sp"
    session = Session(circuit(code, vdd, temperature), Path(folder) / name, vdd)
    try:
        return flip_in_windows(session.decide, guess or 0.0, WINDOWS if guess is not None else UNTRIMMED_WINDOWS)
    except MeasurementError as error:
        raise MeasurementError(f"code {code}: {error}") from None
    finally:
        session.close()


# ONE CODE OVER TEMPERATURE
# A chip trims each comparator once and then runs over the whole temperature range. At the
# corner at TRIM_TEMPERATURE the code chosen there is measured again at each end of the range,
# at the corner's supply.
TRIM_TEMPERATURE = 27.0          # C, where the code is chosen
TEMPERATURE_ENDS = (0.0, 85.0)   # C, the specification's range


def held_offsets(measure_at, code):
    """{temperature: offset} of one code at each end of the range, from measure_at(code, temperature)."""
    return {temperature: measure_at(code, temperature) for temperature in TEMPERATURE_ENDS}


def worst_held(offsets):
    """Largest offset magnitude over the temperatures, in V. None or an empty map fails."""
    if not offsets:
        raise MeasurementError("no offset over temperature was measured")
    values = list(offsets.values())
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise MeasurementError(f"garbled offsets over temperature: {offsets!r}")
    return max(abs(value) for value in values)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = {}

    def measure(code):
        found[code] = measure_offset(code, found, vdd, folder)
        print(f"code {code:2d}: offset {found[code] * 1e3:+.3f} mV", file=sys.stderr)
        return found[code]

    code, found = search(measure)
    side = 0 if found[0] > 0 else 16
    if side + 15 in found:
        print(f"trim_step_mv = {abs(found[side + 15] - found[0]) * 1e3 / 15:.4f}")
    print(f"trim_code = {code}")
    print(f"trim_evaluations = {len(found)}")
    print(f"offset_untrimmed_mv = {found[0] * 1e3:.4f}")
    print(f"offset_trimmed_mv = {abs(found[code]) * 1e3:.4f}")

    temperature = float(os.environ["SIGNOFF_TEMP"])
    if temperature != TRIM_TEMPERATURE:
        print(f"trim: the code is held over temperature only at the {TRIM_TEMPERATURE:g} C corner",
              file=sys.stderr)
        return
    held = held_offsets(lambda code, heat: measure_offset(code, found, vdd, folder, heat), code)
    print(f"offset_chosen_mv = {found[code] * 1e3:.4f}")
    for heat, offset in held.items():
        print(f"offset_held_{heat:g}c_mv = {offset * 1e3:.4f}")
    print(f"offset_held_mv = {worst_held(held) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
