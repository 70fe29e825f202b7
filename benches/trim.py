"""Trim search of the comparator, one mismatch sample per call (signoff command bench).

The offset at a trim code is the plate voltage, relative to vref, at which the decisions of
lavra_comparator flip from 0 to 1, loaded through the core's mux and an array as in lavra_core.
Each offset is a bisection of single decisions inside one ngspice run of the kit's models
($SIGNOFF_HEADER, which carries the sample's mismatch) and the comparator ($SIGNOFF_NETLIST),
in a window centred on the offset that the codes measured so far predict. The code is searched,
not swept: the side from the sign at code 0, the magnitude by false position, then the neighbours.

Prints trim_step_mv (mean step on the side used, when code 15 of it was measured), trim_code,
trim_evaluations, offset_untrimmed_mv (signed, code 0) and offset_trimmed_mv (magnitude at the
best code). Exits 1 when a simulation fails or its output is cut short or garbled.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESOLUTION = 40e-6  # V, last bisection interval: 1/37 of the 1.5 mV limit
WINDOWS = (2e-3, 12e-3, 160e-3)  # V, half-widths tried in turn around the predicted offset
UNTRIMMED_WINDOWS = (24e-3, 160e-3)  # V, half-widths at code 0, four sigma of the pair first
NOMINAL_STEP = 0.9e-3  # V per trim magnitude step, predicts code 15 from code 0 (tt, first cut)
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


def deck(code, center, half_width, steps, vdd):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}
    bits = " ".join(f"trim{k}={code >> k & 1}" for k in range(5))
    low, high = center - half_width, center + half_width

    # The switches come from the run's netlist where it has them, so a signed-off copy is never
    # shadowed by the plain schematic.
    switch = "" if "lavra_tgate" in defined else f'.include "{ROOT / "circuits/lavra_tgate.sp"}"'
    return f"""* trim search at code {code}
.include "{os.environ['SIGNOFF_HEADER']}"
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
* while the off switches' leakage moves them by under 0.1 mV.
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

.control
set low = {low:.9e}
set high = {high:.9e}
set count = 0
while $count < {steps}
  let middle = ($low + $high)/2
  set trial = $&middle
  alterparam trial = $trial
  reset
  run
  meas tran level find v(dout) at=1.9n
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
.end
"""


def simulate(code, center, half_width, vdd, folder):
    steps = max(1, math.ceil(math.log2(2 * half_width / RESOLUTION)))
    path = folder / f"trim_{code:02d}_{round(half_width * 1e3)}mv.sp"
    path.write_text(deck(code, center, half_width, steps, vdd))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    path.with_suffix(".log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode} on {path.name}")
    return read_record(done.stdout + done.stderr, vdd)


def measure_offset(code, found, vdd, folder):
    guess = predicted(found, code)
    for half_width in WINDOWS if guess is not None else UNTRIMMED_WINDOWS:
        try:
            return find_flip(simulate(code, guess or 0.0, half_width, vdd, folder))
        except MeasurementError as error:
            if not str(error).startswith("no flip"):
                raise
    raise MeasurementError(f"code {code}: no flip within {WINDOWS[-1] * 1e3:g} mV")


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


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
