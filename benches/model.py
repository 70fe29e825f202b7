import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GROUPS = 14
FAST_SAMPLE = (11, 12)                    # groups high in the fast sampling state
PRECISE_SAMPLE = (2, 4, 6, 8, 10, 12)     # groups high in the precise sampling state
CORE_CELLS = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_inv_1", "sg13g2_nor2_1",
              "sg13g2_nor4_1", "sg13g2_dlygate4sd3_1", "sg13g2_nand2b_1", "sg13g2_and2_1")
FAST_PERIOD = 5e-9
PRECISE_PERIOD = 10e-9
BEFORE_DECISION = 0.1e-9                  # reads this long before a rising edge, as the benches do
PIN_DELAY = 0.2e-9                        # logic pins move this long after a falling edge
PARALLEL_RUNS = 3                         # ngspice runs of one characterisation side by side
DELAY_LEVELS = (1e-3, 10e-3)              # V of overdrive about the offset, for the delay fit
TRIM_CHECKS = 2                           # checks of the trim code, the second after re-choosing it

# Both plates of a fast run sample LEVEL, then move groups that bring them near vref, where the
# sampled charge is read with little error from the capacitance's voltage dependence. The middle
# run's move is small and gives the capacitance at vref.
FAST_RUNS = (
    {"name": "low", "level": 0.05, "moves": (((0, 5, 6, 7, 8, 9, 10), 1),)},
    {"name": "middle", "level": 0.5, "moves": (((5, 6), 1),)},
    {"name": "high", "level": 0.95, "moves": (((11, 12), -1), ((5, 6), 1))},
)
PRECISE_LEVEL = 0.5
PRECISE_READ = 9       # rising edge before which the precise run is read, as late as a1 of a fast run

# FALLING EDGES OF A FAST RUN
# The clock runs four cycles before the sampling instant, so the kick that the comparator leaves
# on vref and comp_ref is near its steady state. The groups move on the edge before the first
# decision and the held charge is read at the time of the last fast decision, since at slow_cold
# the compensation's hold switch still moves charge onto the plate tens of ns after the sampling
# instant. Plate B samples four cycles later and is read as late, through its own mux, which
# closes once A's has opened and two and a half cycles before the read, so comp_in has settled.
SAMPLE_EDGE = 5        # input gate A opens
MUX_A_EDGE = 6         # mux A closes
MOVE_EDGE = 7          # array A moves its groups
SAMPLE_B_EDGE = 9      # input gate B opens
MOVE_B_EDGE = 11       # array B moves its groups
MUX_B_EDGE = 14        # mux A opened one edge before
READS = {"a0": MOVE_EDGE, "step": MOVE_EDGE + 2, "a1": SAMPLE_EDGE + 8,
         "b0": MOVE_B_EDGE, "b1": SAMPLE_B_EDGE + 8}
PINS = (("sample_a", "sample_b", "mux_a", "mux_b", "ref_b", "vref_on")
        + tuple(f"p{side}_n{group}" for side in "ab" for group in range(GROUPS)))

# EDGES OF THE CAPACITANCE RUN
# The clock is stopped, and the pins move on edges this far apart. Each group rises in its own
# window, the half unit first so that no larger group's tail falls into it. At slow_cold the
# charge of groups 11 and 12 settles to 0.02 fF in 2.8 ns, and of groups up to 6 to 0.01 fF in
# 1.8 ns.
GROUP_STEP = 0.5e-9
FIRST_GROUP_EDGE = 2
GROUP_ORDER = (13,) + tuple(range(13))
COMP_HALVES = tuple((side, half) for side in "ab" for half in ("xlow", "xhigh"))


def group_windows():
    """(group, first edge, edges) of every group's window in the capacitance run, in order."""
    windows, edge = [], FIRST_GROUP_EDGE
    for group in GROUP_ORDER:
        length = 6 if 7 <= group <= 12 else 4
        windows.append((group, edge, length))
        edge += length
    return windows

DEFAULT_SOURCE = 1000.0  # Ohm in series with vin, as on the whole-circuit decks


class MeasurementError(Exception):
    pass


# NGSPICE

def run_deck(text, name, folder):
    """Runs one deck in folder and returns its output; a failed run or an error line raises."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    path.with_suffix(".log").write_text(output)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode} on {path.name}")
    problem = re.search(r"(?im)^\s*(error|fatal)\b.*$|^.*(simulation\(s\) aborted|timestep too small|failed!).*$", output)
    if problem:
        raise MeasurementError(f"{path.name}: {problem[0].strip()}")
    return output


def read_values(text, names):
    """The values printed as 'name = number' for every one of names; a missing or garbled one raises."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise MeasurementError(f"garbled value: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"garbled value: {line.strip()!r}")
            values[match[1]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError("not printed: " + ", ".join(missing))
    return values


class Setup:
    """Corner header, netlist and supplies of one characterisation."""

    def __init__(self, header, netlist, folder, vdd, vddd, source=DEFAULT_SOURCE):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.vdd = vdd
        self.vddd = vddd
        if not (math.isfinite(source) and source > 0):
            raise MeasurementError(f"source resistance {source:g} Ohm is not positive")
        self.source = source
        if not self.header.is_file():
            raise MeasurementError(f"no corner header at {self.header}")
        if not self.netlist.is_file():
            raise MeasurementError(f"no netlist at {self.netlist}")
        # The trim search's deck reads both from the environment.
        os.environ["SIGNOFF_HEADER"] = str(self.header)
        os.environ["SIGNOFF_NETLIST"] = str(self.netlist)
        text = self.netlist.read_text()
        self.defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
        for cell in ("lavra_cdac", "lavra_comparator", "lavra_tgate"):
            if cell not in self.defined:
                raise MeasurementError(f"{cell} is not in {self.netlist}")

    def includes(self, cells=CORE_CELLS):
        return "\n".join([f'.include "{self.header}"', f'.include "{self.netlist}"',
                          trim.kit_cells(cells, self.defined)])


# CORE DECKS

def pin_source(name, level_of_edge, period, vddd_expr="{vddd}"):
    """PWL for a logic pin that starts at level_of_edge[0] and takes level_of_edge[edge] after
    each falling edge listed, driven through the logic's sg13g2_buf_2. A pin that never moves
    gets a DC source on the same buffer."""
    if len(level_of_edge) == 1:
        return [f"v{name} {name}_src 0 {vddd_expr if level_of_edge[0] else 0}",
                f"x{name} {name} {name}_src vddd vss sg13g2_buf_2"]
    points = [f"0 {vddd_expr if level_of_edge[0] else 0}"]
    for edge, level in sorted(level_of_edge.items()):
        if edge == 0:
            continue
        at = edge * period + PIN_DELAY
        previous = points[-1].split()[1]
        points.append(f"{at * 1e9:.3f}n {previous}")
        points.append(f"{(at + 80e-12) * 1e9:.3f}n {vddd_expr if level else 0}")
    return [f"v{name} {name}_src 0 pwl({' '.join(points)})", f"x{name} {name} {name}_src vddd vss sg13g2_buf_2"]


def core_lines(setup, title, period, vin, pins, clock=True):
    """lavra_core with its logic pins driven by sources, up to its output load. vin is the
    source's value or PWL; pins maps every pin in PINS to {edge: level}."""
    if sorted(pins) != sorted(PINS):
        raise MeasurementError(f"a core deck drives {sorted(set(pins) ^ set(PINS))} wrongly")
    lines = [f"* model: {title}", setup.includes(), f'.include "{ROOT / "circuits/lavra_core.sp"}"', "",
             f".param tck={period * 1e9:g}n",
             "vvdda vdda 0 {vdd}", "vvddd vddd 0 {vddd}", "vvss vss 0 0",
             f"vvin vin_src 0 {vin}", f"rvin vin_src vin {setup.source:g}",
             "vvref vref_src 0 {vdd/2}", "rvref vref_src vref 1k",
             "vclk clk_src 0 pulse(0 {vddd} {tck/2} 30p 30p {tck/2-30p} {tck})" if clock else "vclk clk_src 0 0",
             "rclk clk_src clk 50", "vtrim trim_src 0 0"]
    lines += [f"rtrim{bit} trim_src trim{bit} 100" for bit in range(5)]
    # Every pin gets its buffer, moving or not, and in the same order: the kit draws each
    # instance's mismatch in netlist order, so every core deck then holds the same core.
    for name in PINS:
        lines += pin_source(name, pins[name], period)
    ports = " ".join([f"pa_n{k}" for k in range(GROUPS)] + [f"pb_n{k}" for k in range(GROUPS)])
    lines += [f"xcore vin vref clk trim0 trim1 trim2 trim3 trim4 {ports}",
              "+ sample_a sample_b mux_a mux_b ref_b vref_on dout vdda vddd vss lavra_core",
              "xdout_load load dout vddd vss sg13g2_buf_1"]
    return lines


def core_deck(setup, title, period, level, far, pins, reads, stop_edge):
    """A core run. reads maps a name to the rising edge before which comp_in - comp_ref and
    both plates are read."""
    turn = (SAMPLE_EDGE + 0.5) * period * 1e9
    vin = f"pwl(0 {{{level}*vdd}} {turn:g}n {{{level}*vdd}} {turn + 0.1:g}n {{{far}*vdd}})"
    lines = core_lines(setup, title, period, vin, pins)
    lines += ["eprobe cmp_diff 0 xcore.comp_in xcore.comp_ref 1",
              ".save v(cmp_diff) v(vdda) v(xcore.top_a) v(xcore.top_b)",
              ".option reltol=1e-3",
              # The step may grow to 300 ps where the core is quiet (ngspice otherwise caps it at
              # the 100 ps print step): 15 to 27% fewer iterations, and the held reads move by
              # under 20 uV, a fifth of what reltol 1e-3 itself leaves (design notes).
              f".tran 100p {(stop_edge - 0.5) * period * 1e9:g}n 0 300p",
              f".meas tran vdda_level find v(vdda) at={0.5 * period * 1e9:g}n"]
    for name, edge in reads.items():
        at = f"{((edge - 0.5) * period - BEFORE_DECISION) * 1e9:.3f}n"
        lines.append(f".meas tran {name} find v(cmp_diff) at={at}")
        lines.append(f".meas tran top_a_{name} find v(xcore.top_a) at={at}")
        lines.append(f".meas tran top_b_{name} find v(xcore.top_b) at={at}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# GROUP AND COMPENSATION CAPACITANCES

def capacitance_deck(setup):
    """The core with both plates held at vdd/2 by sources on its plate nodes, its input gates
    open and its clock stopped. Each group's bottom rises in turn, and the charge that its plate
    source takes is the group's capacitance times vdda. The compensation halves' capacitors are
    read from the same instances."""
    windows = group_windows()
    pins = {"sample_a": {0: 0}, "sample_b": {0: 0}, "mux_a": {0: 0}, "mux_b": {0: 0}, "ref_b": {0: 0},
            "vref_on": {0: 1}}
    for side in "ab":
        for group, edge, _ in windows:
            pins[f"p{side}_n{group}"] = {0: 1, edge: 0}
    lines = core_lines(setup, "group and compensation capacitances in the core", GROUP_STEP, "{vdd/2}", pins,
                       clock=False)
    lines += ["vtop_a xcore.top_a 0 {vdd/2}", "vtop_b xcore.top_b 0 {vdd/2}"]
    for side in "ab":
        lines += charge_probe(f"vtop_{side}", f"probe_{side}")
    halves = [f"@c.xcore.xcomp_{side}.{half}.xcomp.c1[capacitance]" for side, half in COMP_HALVES]
    stop = (windows[-1][1] + windows[-1][2]) * GROUP_STEP

    lines += [".save v(probe_a) v(probe_b) " + " ".join(halves), f".tran 100p {stop * 1e9:g}n"]
    for (side, half), vector in zip(COMP_HALVES, halves):
        lines.append(f".meas tran c_comp_{side}_{half[1:]} find {vector} at={GROUP_STEP * 1e9:g}n")
    for group, edge, length in windows:
        for side in "ab":
            lines += charge_reads(f"q_{side}_{group}", f"probe_{side}", edge * GROUP_STEP,
                                  (edge + length) * GROUP_STEP - 0.05e-9)
    lines.append(".end")
    return "\n".join(lines) + "\n"


# A plate source's current is mirrored onto a probe capacitor, whose voltage is then the charge
# that the source delivered, integrated by the simulator's own method at its own time points and so
# independent of the step. A trapezoid sum of the current (meas integ) is not: at tt, sample 1, it
# read the half unit at 4.594 fF with a 10 ps step and 4.686 fF with 2 ps. The probe reads every
# group within 1e-4 of the 2 ps sum, with a 10 or a 100 ps step alike, in a quarter of the time
# that the 10 ps sum took.
PROBE_FARAD = 1e-12


def charge_probe(source, node):
    """A unity mirror of source's current into PROBE_FARAD on node. The node starts at 0: left to
    the operating point, the plate's leakage into the resistor put it at kilovolts, which took
    thousands of iterations and cost the reads their precision. The resistor only gives the node a
    DC path and loses under 1e-12 of the charge over a run."""
    return [f"f{node} 0 {node} {source} 1", f"c{node} {node} 0 {PROBE_FARAD:g}", f"r{node} {node} 0 1e15",
            f".ic v({node})=0"]


def charge_reads(name, node, start, end):
    """Measures that print name = the charge (C) delivered between start and end (s)."""
    return [f".meas tran {name}_start find v({node}) at={start * 1e9:.3f}n",
            f".meas tran {name}_end find v({node}) at={end * 1e9:.3f}n",
            f".meas tran {name} param='({name}_end-{name}_start)*{PROBE_FARAD:g}'"]


def capacitance_names():
    return ([f"q_{side}_{group}" for side in "ab" for group in range(GROUPS)]
            + [f"c_comp_{side}_{half[1:]}" for side, half in COMP_HALVES])


def group_capacitances(values, vdd):
    """fF of each group and side from the charges in C."""
    groups = {}
    for side in "ab":
        for group in range(GROUPS):
            charge = values[f"q_{side}_{group}"]
            if charge <= 0:
                raise MeasurementError(f"group {group} of array {side} took no charge ({charge:g} C)")
            groups[side, group] = charge / vdd * 1e15
    return groups


def compensation_capacitances(values):
    """fF of each plate's compensation, both halves, from each half's capacitor in F."""
    comp = {"a": 0.0, "b": 0.0}
    for side, half in COMP_HALVES:
        name = f"c_comp_{side}_{half[1:]}"
        if values[name] <= 0:
            raise MeasurementError(f"{name} is {values[name]:g} F")
        comp[side] += values[name] * 1e15
    return comp


# CORE RUNS

def plate_pins(array, high_groups, moves):
    """{pin: {edge: level}} of one array's bottom-plate inputs (active low). moves maps an edge to
    ((groups, sign), ...): the groups go high (sign 1) or low (sign -1) after that edge."""
    pins = {}
    for group in range(GROUPS):
        high = group in high_groups
        levels = {0: not high}
        for edge, changes in moves.items():
            for groups, sign in changes:
                if group in groups:
                    high = sign > 0
                    levels[edge] = not high
        pins[f"p{array}_n{group}"] = levels
    return pins


def moved_charge(run, groups, side, vdd):
    """Charge (fC) that a run's moves put on a plate."""
    return vdd * sum(sign * groups[side, group] for moved, sign in run["moves"] for group in moved)


def fast_deck(setup, run):
    pins = {"sample_a": {0: 1, SAMPLE_EDGE: 0}, "sample_b": {0: 1, SAMPLE_B_EDGE: 0},
            "mux_a": {0: 0, MUX_A_EDGE: 1, MUX_B_EDGE - 1: 0}, "mux_b": {0: 0, MUX_B_EDGE: 1},
            "ref_b": {0: 0}, "vref_on": {0: 1}}
    pins.update(plate_pins("a", FAST_SAMPLE, {MOVE_EDGE: run["moves"]}))
    pins.update(plate_pins("b", FAST_SAMPLE, {MOVE_B_EDGE: run["moves"]}))
    return core_deck(setup, f"fast, plates sample {run['level']} of vdda", FAST_PERIOD,
                     run["level"], run["level"], pins, READS, READS["b1"])


def precise_deck(setup):
    """Precise sampling: A samples vin while B's plate, joined to comp_ref, holds vref until the
    copy gate opens on the same edge."""
    pins = {"sample_a": {0: 1, SAMPLE_EDGE: 0}, "sample_b": {0: 0},
            "mux_a": {0: 0, MUX_A_EDGE: 1}, "mux_b": {0: 0},
            "ref_b": {0: 1}, "vref_on": {0: 1, SAMPLE_EDGE: 0}}
    pins.update(plate_pins("a", PRECISE_SAMPLE, {}))
    pins.update(plate_pins("b", PRECISE_SAMPLE, {}))
    return core_deck(setup, f"precise, plate A samples {PRECISE_LEVEL} of vdda", PRECISE_PERIOD,
                     PRECISE_LEVEL, PRECISE_LEVEL, pins, {"p0": PRECISE_READ}, PRECISE_READ)


# GATE LEAKAGE

def leakage_deck(setup):
    """The off input gate between vin and a plate held at vref: the current onto the plate
    with vin at either rail."""
    return "\n".join(["* model: leakage of the off input gate", setup.includes(()), "",
                      "vvdda vdda 0 {vdd}", "vvss vss 0 0", "vvin vin 0 0", "vplate plate 0 {vdd/2}",
                      "xgate vin plate vss vdda vss lavra_tgate",
                      ".dc vvin 0 {vdd} {vdd/2}",
                      ".meas dc leak_low find i(vplate) at=0",
                      ".meas dc leak_high find i(vplate) at={vdd}", ".end"]) + "\n"


def gate_leakage(values, vdd):
    """(conductance nS, current nA at vin = plate) from the currents in A with vin at 0 and vdd."""
    low, high = values["leak_low"] * 1e9, values["leak_high"] * 1e9
    return (high - low) / vdd, (high + low) / 2


# FITS

def sampling_time(period):
    return SAMPLE_EDGE * period + PIN_DELAY


def read_time(edge, period):
    return (edge - 0.5) * period - BEFORE_DECISION


def drift(conductance, current, c_total, segments):
    """Plate movement in V over segments of (ns, vin - plate in V) under the leakage."""
    return sum((conductance * distance + current) * duration for duration, distance in segments) * 1e-3 / c_total


def quadratic_through(points):
    """(q0, q1, q2) of q0 + q1 x + q2 x^2 through three (x, q) points."""
    if len(points) != 3:
        raise MeasurementError("the injection fit needs exactly three levels")
    (x0, y0), (x1, y1), (x2, y2) = points
    if len({x0, x1, x2}) != 3:
        raise MeasurementError("the injection fit needs three different levels")
    slope01 = (y1 - y0) / (x1 - x0)
    slope12 = (y2 - y1) / (x2 - x1)
    q2 = (slope12 - slope01) / (x2 - x0)
    q1 = slope01 - q2 * (x0 + x1)
    q0 = y0 - q1 * x0 - q2 * x0 * x0
    return q0, q1, q2


def fit_plates(runs, groups, comp, leakage, vdd, period=FAST_PERIOD):
    """Parameters of both plates from the fast runs, each a dict of the run's settings and its
    reads in V, the groups' and each plate's compensation capacitance in fF, and the gate's
    leakage (conductance nS, current nA). Returns the parameter dict under the model file's
    names."""
    vref = vdd / 2
    params = {}
    conductance, current = leakage

    # plate A's capacitance with its mux closed, from its own node; B's is taken with the same
    # capacitance besides its groups and compensation
    middle = next(run for run in runs if run["name"] == "middle")
    rise = middle["top_a_step"] - middle["top_a_a0"]
    if rise <= 0:
        raise MeasurementError("plate A did not move with its groups in the middle run")
    switched = {side: sum(groups[side, group] for group in range(GROUPS)) for side in "ab"}
    totals = {"a": moved_charge(middle, groups, "a", vdd) / rise}
    totals["b"] = totals["a"] + switched["b"] + comp["b"] - switched["a"] - comp["a"]
    nonswitched = totals["a"] - switched["a"] - comp["a"]
    if nonswitched <= 0:
        raise MeasurementError(f"plate A's {totals['a']:.1f} fF leave {nonswitched:.1f} fF besides its groups"
                               f" ({switched['a']:.1f} fF) and compensation ({comp['a']:.1f} fF)")

    for side in "ab":
        c_total = totals[side]
        sample = (SAMPLE_EDGE if side == "a" else SAMPLE_B_EDGE) * period + PIN_DELAY
        move = (MOVE_EDGE if side == "a" else MOVE_B_EDGE) * period + PIN_DELAY
        read = read_time(READS[f"{side}1"], period)
        fit = []
        for run in runs:
            level = run["level"] * vdd
            held = run[f"{side}1"]
            first = run[f"top_{side}_{side}0"] - vref
            segments = [((move - sample) * 1e9, level - (vref + first)), ((read - move) * 1e9, level - (vref + held))]
            charge = c_total * (held - drift(conductance, current, c_total, segments))
            charge -= moved_charge(run, groups, side, vdd)
            fit.append((level - vref, charge - (c_total - 2 * comp[side]) * (level - vref)))
        q0, q1, q2 = quadratic_through(fit)
        params.update({f"c_total_{side}": c_total, f"c_comp_{side}": comp[side],
                       f"c_nonswitched_{side}": c_total - switched[side] - comp[side],
                       f"q_injection_{side}": q0, f"c_injection_{side}": q1, f"c_injection2_{side}": q2,
                       f"leak_conductance_{side}": conductance, f"leak_current_{side}": current})
        for group in range(GROUPS):
            params[f"c_group_{side}_{group}"] = groups[side, group]
    return params


def sampled_charge(params, side, level, vref):
    """The model's held charge of a plate (fC) for an input level (V), as lavra_model.sv has it."""
    switched = sum(params[f"c_group_{side}_{group}"] for group in range(GROUPS))
    x = level - vref
    return ((switched + params[f"c_nonswitched_{side}"] - params[f"c_comp_{side}"]) * x
            + params[f"q_injection_{side}"] + params[f"c_injection_{side}"] * x + params[f"c_injection2_{side}"] * x * x)


def fit_reference(params, held, vdd, period=PRECISE_PERIOD):
    """q_reference_b (fC) from the precise read: comp_in - comp_ref before the first decision."""
    vref = vdd / 2
    level = PRECISE_LEVEL * vdd
    read = read_time(PRECISE_READ, period)
    plate_a = sampled_charge(params, "a", level, vref) / params["c_total_a"]
    plate_a += drift(params["leak_conductance_a"], params["leak_current_a"], params["c_total_a"],
                     [((read - sampling_time(period)) * 1e9, level - (vref + plate_a))])
    return params["c_total_b"] * (plate_a - held)


# COMPARATOR

def best_code(offset, step):
    """Trim code that brings offset (V) nearest 0 with the given step (V): trim4 high moves the
    threshold up, low moves it down; magnitude 0 adds nothing."""
    if step <= 0:
        raise MeasurementError(f"trim step {step:g} V is not positive")
    magnitude = min(15, round(abs(offset) / step))
    return trim.trim_code(0 if offset > 0 else 1, magnitude)


def threshold_at(code, offset, step):
    side, magnitude = divmod(code, 16)
    return offset + (step if side else -step) * magnitude


def one_decision(setup, code, level):
    text = trim.deck(code, level, 0.0, 1, setup.vdd)
    output = run_deck(text, f"check_{code:02d}_{'up' if level > 0 else 'down'}_{abs(level) * 1e6:.0f}uv", setup.folder)
    record = trim.read_record(output, setup.vdd)
    return record[0][1]


def rechosen_code(offset, step, code, measured):
    """(offset, step, code) after a failed check at code, from the threshold measured there: at
    code 0 it is the offset, and elsewhere it gives the step on the code's side."""
    side, magnitude = divmod(code, 16)
    if magnitude == 0:
        offset = measured
    else:
        shift = (measured - offset) if side else (offset - measured)
        if shift <= 0:
            raise MeasurementError(f"code {code} moves the threshold from {offset * 1e3:.3f} mV to"
                                   f" {measured * 1e3:.3f} mV, away from its side's direction")
        step = shift / magnitude
    return offset, step, best_code(offset, step)


def comparator(setup, with_noise=True):
    """Offset at trim 0, trim step on the side used, the best code, delay fit and noise."""
    found = {}
    offset = trim.measure_offset(0, found, setup.vdd, setup.folder)
    found[0] = offset
    side = 0 if offset > 0 else 16
    found[side + 15] = trim.measure_offset(side + 15, found, setup.vdd, setup.folder)
    step = abs(found[side + 15] - offset) / 15
    code = best_code(offset, step)

    # one decision either side of the predicted threshold; a failed check measures the code's
    # threshold, and the code is chosen and checked once more
    for attempt in range(TRIM_CHECKS):
        predicted = threshold_at(code, offset, step)
        margin = step / 2
        checked = one_decision(setup, code, predicted + margin) and not one_decision(setup, code, predicted - margin)
        if checked or attempt == TRIM_CHECKS - 1:
            break
        measured = trim.measure_offset(code, found, setup.vdd, setup.folder)
        found[code] = measured
        offset, step, code = rechosen_code(offset, step, code, measured)

    worst = delays(setup, offset)
    tau = (worst[0] - worst[1]) / math.log(DELAY_LEVELS[1] / DELAY_LEVELS[0])
    params = {"cmp_offset_mv": offset * 1e3, "cmp_trim_step_mv": step * 1e3, "cmp_trim_code": code,
              "cmp_trim_checked": int(checked), "cmp_delay_t0_ns": worst[0], "cmp_delay_tau_ns": tau}
    if with_noise:
        params["cmp_noise_uv"] = noise(setup)
    return params


def bench_text(path, setup, replacements):
    """A comparator bench deck with the run's header and netlist in place of its own includes."""
    lines = Path(path).read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith((".include", ".param vdd="))]
    text = "\n".join([lines[0], setup.includes(("sg13g2_buf_1", "sg13g2_buf_4"))] + body) + "\n"
    for old, new in replacements:
        if old not in text:
            raise MeasurementError(f"{path}: {old!r} not found")
        text = text.replace(old, new)
    return text


def delay_deck(setup, offset, polarity):
    """The trim search's deck at code 0, so the comparator keeps the mismatch it had there, with
    one decision at each overdrive about its offset. The output latch starts on the other answer."""
    text = trim.deck(0, offset, 0.0, 1, setup.vdd)
    if polarity < 0:
        text = text.replace(".ic v(dout)=0", ".ic v(xcmp.doutb)=0")
    edge = "rise" if polarity > 0 else "fall"
    control = [".control"]
    for index, level in enumerate(DELAY_LEVELS):
        control += [f"alter vcharge dc = {setup.vdd / 2 + offset + polarity * level:.9e}", "run",
                    f"meas tran delay_{index} trig v(clk) val={setup.vdd / 2} rise=1 targ v(dout) val={setup.vdd / 2} {edge}=1",
                    f"print delay_{index}"]
    control.append(".endc")
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    return text[:start] + "\n".join(control) + text[end:]


def worse_delays(up, down):
    """Worse polarity at each overdrive level, in ns, from the delays in s of both polarities."""
    if len(up) != len(down) or not up:
        raise MeasurementError("the delays of the two polarities do not pair up")
    worst = []
    for rising, falling in zip(up, down):
        if not (rising > 0 and falling > 0):
            raise MeasurementError(f"a delay of {rising:g} s or {falling:g} s is no delay")
        worst.append(max(rising, falling) * 1e9)
    return worst


def delays(setup, offset):
    """Worse-polarity delay (ns) at each overdrive level about the offset at trim 0."""
    names = [f"delay_{index}" for index in range(len(DELAY_LEVELS))]
    measured = {}
    for polarity, name in ((1, "up"), (-1, "down")):
        output = run_deck(delay_deck(setup, offset, polarity), f"delay_{name}", setup.folder)
        values = read_values(output, names)
        measured[polarity] = [values[name] for name in names]
    return worse_delays(measured[1], measured[-1])


def noise(setup):
    output = run_deck(bench_text(ROOT / "benches/noise.sp", setup, []), "noise", setup.folder)
    return read_values(output, ["input_noise_uv"])["input_noise_uv"]


# LIBERTY FIGURE OF THE CAPTURE

def capture_setup_ns(vdd):
    """Setup of sg13g2_dfrbpq_1 at the corner, as benches/lavra_logic.inc takes it (rising D)."""
    text = (ROOT / "benches/lavra_logic.inc").read_text()
    match = re.search(r"lavra_setup_rise = \{lavra_slow \? ([\d.]+)n : \(lavra_fast \? ([\d.]+)n : ([\d.]+)n\)\}", text)
    if not match:
        raise MeasurementError("no setup time in benches/lavra_logic.inc")
    slow, fast, typical = (float(value) for value in match.groups())
    return slow if vdd < 1.14 else fast if vdd > 1.26 else typical


# CHARACTERISATION

def parallel_runs():
    """Runs side by side: PARALLEL_RUNS, or fewer on a machine that gives this process fewer cores, so
    that a run inside a whole check on two cores stays well within its time-out."""
    return max(1, min(PARALLEL_RUNS, len(os.sched_getaffinity(0))))


def characterise(setup, with_noise=True, log=sys.stderr):
    """Every parameter of the model file; without noise, cmp_noise_uv is left out."""
    started = time.time()
    output = run_deck(leakage_deck(setup), "leakage", setup.folder)
    leakage = gate_leakage(read_values(output, ["leak_low", "leak_high"]), setup.vdd)

    # The core runs and the comparator's chain share nothing, so up to three of them run side by
    # side, each on one thread (signoff's start-up file sets num_threads). The longest go first:
    # the comparator's chain, the capacitances and the low run.
    reads = [f"{prefix}{name}" for name in READS for prefix in ("", "top_a_", "top_b_")]

    def fast_run(run):
        output = run_deck(fast_deck(setup, run), f"core_{run['name']}", setup.folder)
        return {**run, **read_values(output, reads)}

    def capacitance_run():
        values = read_values(run_deck(capacitance_deck(setup), "core_capacitances", setup.folder),
                             capacitance_names())
        return group_capacitances(values, setup.vdd), compensation_capacitances(values)

    def precise_run():
        return read_values(run_deck(precise_deck(setup), "core_precise", setup.folder), ["p0"])["p0"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel_runs()) as pool:
        comparator_job = pool.submit(comparator, setup, with_noise)
        capacitance_job = pool.submit(capacitance_run)
        fast_jobs = [pool.submit(fast_run, run) for run in FAST_RUNS]
        precise_job = pool.submit(precise_run)
        runs = [job.result() for job in fast_jobs]
        groups, comp = capacitance_job.result()
        held = precise_job.result()
        comparator_params = comparator_job.result()

    params = fit_plates(runs, groups, comp, leakage, setup.vdd)
    params["q_reference_b"] = fit_reference(params, held, setup.vdd)
    params.update(comparator_params)
    params["capture_setup_ns"] = capture_setup_ns(setup.vdd)
    params["vdda"] = setup.vdd
    params["vref"] = setup.vdd / 2
    print(f"characterisation took {time.time() - started:.0f} s", file=log)
    return params


PARAMETER_ORDER = (["vdda", "vref"]
                   + [f"c_group_{side}_{group}" for side in "ab" for group in range(GROUPS)]
                   + [f"{name}_{side}" for side in "ab" for name in
                      ("c_total", "c_comp", "c_nonswitched", "q_injection", "c_injection", "c_injection2",
                       "leak_conductance", "leak_current")]
                   + ["q_reference_b", "cmp_offset_mv", "cmp_trim_step_mv", "cmp_trim_code", "cmp_noise_uv",
                      "cmp_delay_t0_ns", "cmp_delay_tau_ns", "capture_setup_ns"])
UNMEASURED_NOISE = ("# cmp_noise_uv was not measured: these parameters serve the transitions driver,"
                    " which runs with the noise off, and +noise stops on them")


def write_params(params, path, title):
    lines = [f"# {title}", "# Written by benches/model.py from block simulations; do not edit."]
    for name in PARAMETER_ORDER:
        if name == "cmp_noise_uv" and name not in params:
            lines.append(UNMEASURED_NOISE)
            continue
        value = params[name]
        lines.append(f"{name} {value:d}" if isinstance(value, int) else f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


# MODEL RUNS

def run_model(binary, arguments, folder):
    path = ROOT / "build/model" / binary
    if not path.is_file():
        raise MeasurementError(f"{path} is not built (make all)")
    done = subprocess.run(["vvp", "-n", str(path)] + arguments, cwd=folder, capture_output=True, text=True)
    Path(folder, binary.replace(".vvp", ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*(fatal|error)", done.stdout + done.stderr):
        raise MeasurementError(f"{binary} failed (exit {done.returncode}); see its log in {folder}")
    return done.stdout


def run_codes(params_path, inputs_path, out_path, folder, trim_code=0):
    run_model("lavra_codes_tb.vvp", [f"+params={params_path}", f"+inputs={inputs_path}", f"+out={out_path}",
                                     f"+trim={trim_code}"], folder)


# AGREEMENT WITH A WHOLE-CIRCUIT RUN

def corner_header(run_deck_path):
    """The corner's models, options and parameters: the head of a deck run, up to its cells."""
    lines = Path(run_deck_path).read_text().splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            return "\n".join(lines[:index]) + "\n"
    raise MeasurementError(f"{run_deck_path} has no '.include cells.spice' line")


def clock_period_ns(run_deck_path):
    """The run's clock period from its last '.param fclk=', since signoff appends a row's values."""
    values = re.findall(r"(?im)^\.param\s+fclk\s*=\s*(\S+)", Path(run_deck_path).read_text())
    if not values:
        raise MeasurementError(f"{run_deck_path} sets no fclk")
    try:
        frequency = float(values[-1].strip("{}'\""))
    except ValueError:
        raise MeasurementError(f"{run_deck_path}: fclk {values[-1]!r} is not a number") from None
    if frequency <= 0:
        raise MeasurementError(f"{run_deck_path}: fclk {frequency:g} is not positive")
    return 1e9 / frequency


SPICE_SCALE = {"": 1.0, "k": 1e3, "meg": 1e6, "m": 1e-3}


def deck_source_ohm(run_deck_path):
    """The run's source resistance from its last '.param rsource=', since signoff appends a row's
    values after the deck's own."""
    values = re.findall(r"(?im)^\.param\s+rsource\s*=\s*(\S+)", Path(run_deck_path).read_text())
    if not values:
        raise MeasurementError(f"{run_deck_path} sets no rsource")
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(meg|k|m)?(?:ohm)?", values[-1].strip("{}'\"").lower())
    try:
        value = float(match[1]) * SPICE_SCALE[match[2] or ""]
    except (TypeError, ValueError):
        raise MeasurementError(f"{run_deck_path}: rsource {values[-1]!r} is not a resistance") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{run_deck_path}: rsource {values[-1]!r} is not positive")
    return value


def agreement(bench, folder, vdd, vddd):
    """Characterises the blocks of a whole-circuit run at its corner, on its own netlist, and
    converts the bench's known inputs with the model at trim 0, as the deck does. Returns the
    paths of the model's codes and of its comparator inputs at each last decision."""
    folder = Path(folder).resolve()
    work = folder / "model"
    work.mkdir(exist_ok=True)
    header = work / "header.spice"
    header.write_text(corner_header(folder / "run.sp"))
    setup = Setup(header, os.environ["SIGNOFF_NETLIST"], work, vdd, vddd, deck_source_ohm(folder / "run.sp"))
    params = characterise(setup)
    write_params(params, work / "model.params", f"{bench} run in {folder.name}")
    codes, residues = work / "codes.txt", work / "residues.txt"
    run_model("lavra_codes_tb.vvp", [f"+params={work / 'model.params'}",
                                     f"+inputs={ROOT / 'tests' / 'cases' / (bench + '.txt')}",
                                     f"+out={codes}", f"+residues={residues}", "+trim=0",
                                     f"+period_ns={clock_period_ns(folder / 'run.sp'):.6f}"], work)
    return codes, residues


def source_resistance(text):
    """The --source value in Ohm: a finite positive number."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of Ohm") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive resistance")
    return value


def params_title(environment, source):
    """Title line of the bench's parameter file: the corner, the mismatch sample and the source."""
    seed = environment.get("SIGNOFF_SEED", "").strip()
    sample = f"seed {seed}" if seed else "nominal sample"
    return f"corner {environment.get('SIGNOFF_CORNER', '?')}, {sample}, source {source:g} Ohm"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="characterises the blocks at the run's corner and sample, and "
                                                 "prints the model's linearity")
    parser.add_argument("--source", type=source_resistance, default=DEFAULT_SOURCE, metavar="OHMS",
                        help=f"resistance in series with vin in the core runs, {DEFAULT_SOURCE:g} without it")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(sys.argv[1:] if argv is None else argv)
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    setup = Setup(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder,
                  float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"]), arguments.source)

    # Another source than the whole-circuit decks' serves the linearity rows alone, and the
    # transitions driver runs with the noise off, so the noise estimate is left out there.
    with_noise = arguments.source == DEFAULT_SOURCE
    params = characterise(setup, with_noise)
    write_params(params, folder / "model.params", params_title(os.environ, arguments.source))
    for name in ("c_total_a", "c_total_b", "c_comp_a", "c_comp_b", "c_nonswitched_a", "c_nonswitched_b",
                 "q_injection_a", "c_injection_a", "leak_conductance_a", "leak_current_a", "q_reference_b",
                 "cmp_offset_mv", "cmp_trim_step_mv", "cmp_trim_code", "cmp_trim_checked", "cmp_delay_t0_ns",
                 "cmp_delay_tau_ns", "cmp_noise_uv"):
        if name != "cmp_noise_uv" or with_noise:
            print(f"{name} = {params[name]:.6g}")
    run_model("lavra_transitions_tb.vvp", [f"+params={folder / 'model.params'}", f"+out={folder / 'transitions.txt'}"],
              folder)
    import linearity
    sys.stdout.flush()
    return linearity.main(["linearity.py", str(folder / "transitions.txt")])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
