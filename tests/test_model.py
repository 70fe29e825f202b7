import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

VDD = 1.2
UNITS = (1, 1, 1, 2, 2, 4, 4, 8, 8, 16, 16, 32, 32, 0.5)


def groups(unit_a=10.0, unit_b=10.2):
    return {(side, group): units * (unit_a if side == "a" else unit_b)
            for side in "ab" for group, units in enumerate(UNITS)}


# GROUP AND COMPENSATION CAPACITANCES

def charges(scale=1.0):
    values = {f"q_{side}_{group}": units * 12e-15 * scale for side in "ab" for group, units in enumerate(UNITS)}
    values.update({"c_comp_a_low": 23.4e-15, "c_comp_a_high": 23.6e-15, "c_comp_b_low": 23.0e-15,
                   "c_comp_b_high": 23.1e-15})
    return values


def test_group_capacitances_from_charge():
    found = model.group_capacitances(charges(), VDD)
    assert found["a", 0] == pytest.approx(10.0)
    assert found["b", 12] == pytest.approx(320.0)


def test_group_without_charge_fails():
    values = charges()
    values["q_b_3"] = -1e-15
    with pytest.raises(model.MeasurementError):
        model.group_capacitances(values, VDD)


def test_compensation_sums_both_halves_of_each_plate():
    comp = model.compensation_capacitances(charges())
    assert comp["a"] == pytest.approx(47.0)
    assert comp["b"] == pytest.approx(46.1)


@pytest.mark.parametrize("name, value", [("c_comp_b_high", 0.0), ("c_comp_a_low", -23e-15), ("c_comp_b_low", None)])
def test_compensation_missing_or_empty_fails(name, value):
    values = charges()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises((model.MeasurementError, KeyError)):
        model.compensation_capacitances(values)


def test_capacitance_names_match_the_deck():
    deck = model.capacitance_deck(StandIn())
    measured = [name for name in re.findall(r"(?m)^\.meas tran (\w+) ", deck)
                if not name.endswith(("_start", "_end"))]
    assert sorted(measured) == sorted(model.capacitance_names())
    assert "vtop_a xcore.top_a 0 {vdd/2}" in deck and "vtop_b xcore.top_b 0 {vdd/2}" in deck
    assert "@c.xcore.xcomp_b.xhigh.xcomp.c1[capacitance]" in deck
    assert "\nvclk clk_src 0 0\n" in deck


def test_group_windows_follow_one_another():
    windows = model.group_windows()
    assert sorted(group for group, _, _ in windows) == list(range(14))
    assert windows[0][:2] == (13, model.FIRST_GROUP_EDGE)
    for (group, edge, length), following in zip(windows, windows[1:]):
        assert following[1] == edge + length
    lengths = {group: length * model.GROUP_STEP for group, _, length in windows}
    assert lengths[11] == lengths[12] == pytest.approx(3e-9)
    assert lengths[0] == lengths[13] == pytest.approx(2e-9)


def test_capacitance_deck_windows():
    deck = model.capacitance_deck(StandIn())
    assert ".meas tran q_a_12_start find v(probe_a) at=32.000n" in deck
    assert ".meas tran q_a_12_end find v(probe_a) at=34.950n" in deck
    assert ".meas tran q_b_13_start find v(probe_b) at=1.000n" in deck
    assert ".meas tran q_b_13_end find v(probe_b) at=2.950n" in deck
    assert "fprobe_b 0 probe_b vtop_b 1" in deck
    assert "vpa_n12 pa_n12_src 0 pwl(0 {vddd} 32.200n {vddd} 32.280n 0)" in deck
    assert "\n.tran 100p 35n\n" in deck


def probe_deck(charge_lines, capacitor="10f"):
    """A known capacitor between a step of 1.2 V at 2 ns and a plate held at 0.6 V by vtop."""
    return "\n".join(["* charge probe", "vstep step 0 pwl(0 0 2n 0 2.1n 1.2)", f"cknown step plate {capacitor}",
                      "vtop plate 0 0.6", *model.charge_probe("vtop", "probe"), ".tran 100p 6n",
                      *charge_lines, ".end"]) + "\n"


def test_charge_probe_known_answer(tmp_path):
    """10 fF stepped by 1.2 V delivers 12 fC in the window that holds the step, none before it,
    and the reversed window gives the charge's negative."""
    lines = (model.charge_reads("q_step", "probe", 1e-9, 4e-9) + model.charge_reads("q_before", "probe", 0.5e-9, 1.5e-9)
             + model.charge_reads("q_reversed", "probe", 4e-9, 1e-9))
    output = model.run_deck(probe_deck(lines), "probe", tmp_path)
    values = model.read_values(output, ["q_step", "q_before", "q_reversed"])
    assert values["q_step"] * 1e15 == pytest.approx(12, rel=1e-4)
    assert abs(values["q_before"]) * 1e15 < 1e-4
    assert values["q_reversed"] * 1e15 == pytest.approx(-12, rel=1e-4)


def test_charge_read_outside_the_run_fails(tmp_path):
    lines = model.charge_reads("q_late", "probe", 1e-9, 9e-9)
    with pytest.raises(model.MeasurementError):
        model.read_values(model.run_deck(probe_deck(lines), "probe", tmp_path), ["q_late"])


# CORE DECKS

class StandIn:
    """The parts of a Setup that the decks use."""
    source = 1000.0

    def includes(self, cells=()):
        return "* includes"


def instances_before_core(deck):
    """Name and cell of every subcircuit instance ahead of the core, in deck order."""
    instances = []
    for line in deck.splitlines():
        if line.startswith("xcore "):
            return instances
        if line.lower().startswith("x"):
            instances.append(line.split()[0] + " " + line.split()[-1])
    raise AssertionError("no core in the deck")


def test_every_core_deck_draws_the_same_core():
    setup = StandIn()
    decks = [model.capacitance_deck(setup), model.precise_deck(setup)]
    decks += [model.fast_deck(setup, run) for run in model.FAST_RUNS]
    first = instances_before_core(decks[0])
    assert len(first) == len(model.PINS) == 34
    assert first[0] == "xsample_a sg13g2_buf_2" and first[-1] == "xpb_n13 sg13g2_buf_2"
    for deck in decks[1:]:
        assert instances_before_core(deck) == first


def test_core_deck_without_every_pin_fails():
    pins = {name: {0: 0} for name in model.PINS if name != "ref_b"}
    with pytest.raises(model.MeasurementError):
        model.core_lines(StandIn(), "t", 5e-9, "0", pins)
    pins["ref_b"] = {0: 0}
    pins["mux_c"] = {0: 0}
    with pytest.raises(model.MeasurementError):
        model.core_lines(StandIn(), "t", 5e-9, "0", pins)


def test_source_resistance_in_the_core_decks():
    setup = StandIn()
    setup.source = 50.0
    for deck in (model.fast_deck(setup, model.FAST_RUNS[0]), model.precise_deck(setup), model.capacitance_deck(setup)):
        assert "\nrvin vin_src vin 50\n" in deck
    setup.source = 1000.0
    assert "\nrvin vin_src vin 1000\n" in model.fast_deck(setup, model.FAST_RUNS[1])


def test_fast_deck_reads_b_at_its_own_first_decision():
    deck = model.fast_deck(StandIn(), model.FAST_RUNS[1])
    at = (model.MOVE_B_EDGE - 0.5) * model.FAST_PERIOD - model.BEFORE_DECISION
    assert f".meas tran top_b_b0 find v(xcore.top_b) at={at * 1e9:.3f}n" in deck
    # after B's sampling instant and before its groups move
    assert model.SAMPLE_B_EDGE * model.FAST_PERIOD + model.PIN_DELAY < at < model.MOVE_B_EDGE * model.FAST_PERIOD


# READING A DECK'S OUTPUT

def test_read_values_known_and_missing():
    text = "a0 = -2.5e-03\nother = 1\ntop_a_a0 =  6.0e-01\n"
    assert model.read_values(text, ["a0", "top_a_a0"]) == {"a0": -2.5e-3, "top_a_a0": 0.6}
    with pytest.raises(model.MeasurementError):
        model.read_values(text, ["a0", "a1"])


@pytest.mark.parametrize("line", ["a0 = failed", "a0 = nan", "a0 = inf"])
def test_read_values_garbled(line):
    with pytest.raises(model.MeasurementError):
        model.read_values(line, ["a0"])


# FITS

def test_quadratic_through_three_points():
    points = [(x, 1.5 - 2.0 * x + 7.0 * x * x) for x in (-0.5, 0.1, 0.55)]
    assert model.quadratic_through(points) == pytest.approx((1.5, -2.0, 7.0))
    assert model.quadratic_through(points[::-1]) == pytest.approx((1.5, -2.0, 7.0))


@pytest.mark.parametrize("points", [[(0, 1), (1, 2)], [(0, 1), (0, 2), (1, 3)]])
def test_quadratic_needs_three_levels(points):
    with pytest.raises(model.MeasurementError):
        model.quadratic_through(points)


def test_moved_charge_signs():
    run = {"moves": (((11, 12), -1), ((5, 6), 1))}
    assert model.moved_charge(run, groups(), "a", VDD) == pytest.approx(VDD * (-640 + 80))


COMP = {"a": 47.0, "b": 46.1}


def synthetic_runs(found, c_total_a, comp, injection, leakage=(0.0, 0.0)):
    """Reads of the fast runs for a core whose sampled charge is the model's, with the fit's own
    leakage: each plate drifts from its sampling instant, and B's a0 read is taken while it
    still tracks vin."""
    vref = VDD / 2
    conductance, current = leakage
    switched = {side: sum(found[side, g] for g in range(14)) for side in "ab"}
    c_total = {"a": c_total_a, "b": c_total_a + switched["b"] + comp["b"] - switched["a"] - comp["a"]}
    period = model.FAST_PERIOD
    runs = []
    for run in model.FAST_RUNS:
        level = run["level"] * VDD
        x = level - vref
        reads = dict(run)
        for side in "ab":
            c = c_total[side]
            q = (c - 2 * comp[side]) * x + injection[0] + injection[1] * x + injection[2] * x * x
            sample = (model.SAMPLE_EDGE if side == "a" else model.SAMPLE_B_EDGE) * period + model.PIN_DELAY
            move = (model.MOVE_EDGE if side == "a" else model.MOVE_B_EDGE) * period + model.PIN_DELAY
            read = model.read_time(model.READS[f"{side}1"], period)
            first = q / c + 0.3e-3
            # held - drift(held) = (q + moved) / c, solved for held
            k = 1e-3 / c
            t1, t2 = (move - sample) * 1e9, (read - move) * 1e9
            held = ((q + model.moved_charge(run, found, side, VDD)) / c
                    + k * (conductance * (x - first) * t1 + current * (t1 + t2) + conductance * x * t2)) / (1 + k * conductance * t2)
            reads[f"top_{side}_{side}0"] = vref + first
            reads[f"{side}1"] = held
            reads[f"top_{side}_a1"] = vref + held
        reads["top_b_a0"] = level
        reads["top_a_step"] = reads["top_a_a0"] + model.moved_charge(run, found, "a", VDD) / c_total["a"]
        runs.append(reads)
    return runs


def test_fit_plates_recovers_the_charge():
    found = groups()
    runs = synthetic_runs(found, 1430.0, COMP, (-1.5, -30.0, 8.0))
    params = model.fit_plates(runs, found, COMP, (0.0, 0.0), VDD)
    assert params["c_total_a"] == pytest.approx(1430.0)
    assert params["c_total_b"] == pytest.approx(1430.0 + 0.2 * 127.5 - 0.9)
    assert params["c_comp_a"] == pytest.approx(47.0)
    assert params["c_comp_b"] == pytest.approx(46.1)
    assert params["c_nonswitched_a"] == pytest.approx(1430.0 - 1275.0 - 47.0)
    assert params["c_nonswitched_b"] == pytest.approx(params["c_nonswitched_a"])
    for side in "ab":
        assert params[f"q_injection_{side}"] == pytest.approx(-1.5, abs=1e-9)
        assert params[f"c_injection_{side}"] == pytest.approx(-30.0)
        assert params[f"c_injection2_{side}"] == pytest.approx(8.0)
        for level in (0.05, 0.3, 0.95):
            x = level * VDD - VDD / 2
            expected = (params[f"c_total_{side}"] - 2 * COMP[side]) * x - 1.5 - 30.0 * x + 8.0 * x * x
            assert model.sampled_charge(params, side, level * VDD, VDD / 2) == pytest.approx(expected)


def test_fit_plates_takes_b_leakage_from_its_own_plate():
    # 30 nS and -12 nA, as at fast_hot; B's a0 read still follows vin
    found = groups()
    leakage = (30.0, -12.0)
    runs = synthetic_runs(found, 1430.0, COMP, (-1.5, -30.0, 8.0), leakage)
    params = model.fit_plates(runs, found, COMP, leakage, VDD)
    for side in "ab":
        assert params[f"q_injection_{side}"] == pytest.approx(-1.5, abs=1e-6)
        assert params[f"c_injection_{side}"] == pytest.approx(-30.0, abs=1e-6)
        assert params[f"c_injection2_{side}"] == pytest.approx(8.0, abs=1e-6)

    # B's first segment from its a0 read, which still follows vin, would have seen no drift
    for run in runs:
        run["top_b_b0"] = run["top_b_a0"]
    shifted = model.fit_plates(runs, found, COMP, leakage, VDD)
    assert abs(shifted["c_injection_b"] + 30.0) > 0.02
    assert shifted["c_injection_a"] == pytest.approx(-30.0, abs=1e-6)


def test_fit_plates_without_b_own_read_fails():
    found = groups()
    runs = synthetic_runs(found, 1430.0, COMP, (0.0, 0.0, 0.0))
    del runs[2]["top_b_b0"]
    with pytest.raises(KeyError):
        model.fit_plates(runs, found, COMP, (0.0, 0.0), VDD)


def test_fit_plates_plate_that_does_not_move_fails():
    found = groups()
    runs = synthetic_runs(found, 1430.0, COMP, (0.0, 0.0, 0.0))
    middle = next(run for run in runs if run["name"] == "middle")
    middle["top_a_step"] = middle["top_a_a0"] - 0.07
    with pytest.raises(model.MeasurementError):
        model.fit_plates(runs, found, COMP, (0.0, 0.0), VDD)


def test_fit_plates_plate_smaller_than_its_parts_fails():
    # 1300 fF against 1275 fF of groups and 47 fF of compensation
    found = groups()
    runs = synthetic_runs(found, 1300.0, COMP, (0.0, 0.0, 0.0))
    with pytest.raises(model.MeasurementError):
        model.fit_plates(runs, found, COMP, (0.0, 0.0), VDD)


def test_gate_leakage_both_orders():
    conductance, current = model.gate_leakage({"leak_low": -2e-9, "leak_high": 4e-9}, VDD)
    assert conductance == pytest.approx(6 / VDD)
    assert current == pytest.approx(1.0)
    conductance, current = model.gate_leakage({"leak_low": 4e-9, "leak_high": -2e-9}, VDD)
    assert conductance == pytest.approx(-6 / VDD)


def test_drift_units():
    # 10 nA for 40 ns on 1 pF is 0.4 mV
    assert model.drift(0.0, 10.0, 1000.0, [(40.0, 0.3)]) == pytest.approx(0.4e-3)
    assert model.drift(10.0, 0.0, 1000.0, [(20.0, 1.0), (20.0, -1.0)]) == pytest.approx(0.0)


# TRIM

def test_best_code_sides_and_clip():
    assert model.best_code(3.4e-3, 0.85e-3) == 4          # offset up: trim4 low moves the threshold down
    assert model.best_code(-3.4e-3, 0.85e-3) == 20
    assert model.best_code(0.3e-3, 0.85e-3) == 0
    assert model.best_code(-30e-3, 0.85e-3) == 31
    with pytest.raises(model.MeasurementError):
        model.best_code(1e-3, 0.0)


def test_rechosen_code_from_the_measured_step_both_sides():
    # code 4 was chosen for a 0.85 mV step, but it moves the threshold by 0.6 mV a step
    offset, step, code = model.rechosen_code(3.4e-3, 0.85e-3, 4, 3.4e-3 - 4 * 0.6e-3)
    assert (offset, code) == (3.4e-3, 6)
    assert step == pytest.approx(0.6e-3)
    offset, step, code = model.rechosen_code(-3.4e-3, 0.85e-3, 20, -3.4e-3 + 4 * 0.6e-3)
    assert (offset, code) == (-3.4e-3, 22)
    assert step == pytest.approx(0.6e-3)
    # a larger step than predicted takes the code down
    assert model.rechosen_code(3.4e-3, 0.5e-3, 7, 3.4e-3 - 7 * 0.85e-3)[2] == 4


def test_rechosen_code_at_zero_takes_the_new_offset():
    offset, step, code = model.rechosen_code(0.3e-3, 0.85e-3, 0, -1.8e-3)
    assert (offset, step, code) == (-1.8e-3, 0.85e-3, 18)


@pytest.mark.parametrize("code, measured", [(4, 3.4e-3 + 1e-3), (4, 3.4e-3), (20, -3.4e-3 - 1e-3)])
def test_rechosen_code_trim_the_wrong_way_fails(code, measured):
    offset = 3.4e-3 if code < 16 else -3.4e-3
    with pytest.raises(model.MeasurementError):
        model.rechosen_code(offset, 0.85e-3, code, measured)


class Comparator:
    """A comparator whose trim step on each side is step, with code 15 of the side measured at
    scale times its true threshold shift, so the first code misses."""

    def __init__(self, offset, step, scale):
        self.offset, self.step, self.scale = offset, step, scale
        self.decisions, self.measures = [], []

    def threshold(self, code):
        side, magnitude = divmod(code, 16)
        return self.offset + (self.step if side else -self.step) * magnitude

    def measure_offset(self, code, found, vdd, folder):
        self.measures.append(code)
        shift = self.threshold(code) - self.offset
        return self.offset + (self.scale * shift if code % 16 == 15 else shift)

    def one_decision(self, setup, code, level):
        self.decisions.append(code)
        return level > self.threshold(code)


def comparator_with(monkeypatch, bench):
    monkeypatch.setattr(model.trim, "measure_offset", bench.measure_offset)
    monkeypatch.setattr(model, "one_decision", bench.one_decision)
    monkeypatch.setattr(model, "delays", lambda setup, offset: [0.6, 0.5])
    monkeypatch.setattr(model, "noise", lambda setup: 590.0)
    setup = StandIn()
    setup.vdd, setup.folder = VDD, "."
    return model.comparator(setup)


@pytest.mark.parametrize("offset, expected", [(3.4e-3, 6), (-3.4e-3, 22)])
def test_comparator_rechooses_the_code_after_a_failed_check(monkeypatch, offset, expected):
    # code 15 reads a 0.85 mV step where the true one is 0.6 mV: code 4 is chosen first
    bench = Comparator(offset, 0.6e-3, 0.85 / 0.6)
    params = comparator_with(monkeypatch, bench)
    assert params["cmp_trim_code"] == expected
    assert params["cmp_trim_checked"] == 1
    assert params["cmp_trim_step_mv"] == pytest.approx(0.6)
    assert bench.decisions[0] == expected - 2
    assert bench.decisions[-1] == expected
    assert params["cmp_noise_uv"] == 590.0


def test_comparator_passing_check_keeps_the_code(monkeypatch):
    bench = Comparator(3.4e-3, 0.85e-3, 1.0)
    params = comparator_with(monkeypatch, bench)
    assert (params["cmp_trim_code"], params["cmp_trim_checked"]) == (4, 1)
    assert bench.measures == [0, 15] and bench.decisions == [4, 4]


def test_comparator_checks_twice_at_most(monkeypatch):
    bench = Comparator(3.4e-3, 0.6e-3, 0.85 / 0.6)
    bench.one_decision = lambda setup, code, level: bench.decisions.append(code) or False
    params = comparator_with(monkeypatch, bench)
    assert params["cmp_trim_checked"] == 0
    assert len(bench.decisions) <= 2 * model.TRIM_CHECKS
    assert bench.measures == [0, 15, 4]


def test_comparator_without_noise_leaves_it_out(monkeypatch):
    bench = Comparator(3.4e-3, 0.85e-3, 1.0)
    monkeypatch.setattr(model.trim, "measure_offset", bench.measure_offset)
    monkeypatch.setattr(model, "one_decision", bench.one_decision)
    monkeypatch.setattr(model, "delays", lambda setup, offset: [0.6, 0.5])
    monkeypatch.setattr(model, "noise", lambda setup: pytest.fail("noise measured"))
    setup = StandIn()
    setup.vdd, setup.folder = VDD, "."
    assert "cmp_noise_uv" not in model.comparator(setup, with_noise=False)


def test_threshold_at_code():
    assert model.threshold_at(4, 3.4e-3, 0.85e-3) == pytest.approx(0.0)
    assert model.threshold_at(20, -3.4e-3, 0.85e-3) == pytest.approx(0.0)
    assert model.threshold_at(0, 1e-3, 0.85e-3) == pytest.approx(1e-3)


# RUN DECKS OF A WHOLE-CIRCUIT BENCH

def test_corner_header_and_clock(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.lib x mos_tt\n.param vdd=1.2\n.include cells.spice\n.param fclk=200e6\n"
                    ".param tck={1/fclk}\n.param fclk=250e6\n")
    assert model.corner_header(deck) == "* run at tt\n.lib x mos_tt\n.param vdd=1.2\n"
    assert model.clock_period_ns(deck) == pytest.approx(4.0)


@pytest.mark.parametrize("text", ["* run\n.param vdd=1.2\n", "* run\n.include cells.spice\n.param fclk=fast\n",
                                  "* run\n.include cells.spice\n.param fclk=0\n"])
def test_run_deck_without_header_or_clock_fails(tmp_path, text):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(model.MeasurementError):
        model.corner_header(deck)
        model.clock_period_ns(deck)


@pytest.mark.parametrize("values, ohm", [(["1k"], 1000.0), (["1k", "50"], 50.0), (["50", "1k"], 1000.0),
                                         (["2.2meg"], 2.2e6), (["{500}"], 500.0), (["1e3"], 1000.0)])
def test_source_of_a_run_is_its_last_value(tmp_path, values, ohm):
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.include cells.spice\n" + "".join(f".param rsource={value}\n" for value in values))
    assert model.deck_source_ohm(deck) == pytest.approx(ohm)


@pytest.mark.parametrize("text", ["* run\n.param vdd=1.2\n", "* run\n.param rsource=low\n",
                                  "* run\n.param rsource=0\n", "* run\n.param rsource=5x\n"])
def test_run_without_a_source_fails(tmp_path, text):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(model.MeasurementError):
        model.deck_source_ohm(deck)


def test_capture_setup_by_supply():
    assert model.capture_setup_ns(1.08) == pytest.approx(0.1907)
    assert model.capture_setup_ns(1.2) == pytest.approx(0.1125)
    assert model.capture_setup_ns(1.32) == pytest.approx(0.0758)


def test_worse_delays_both_orders():
    assert model.worse_delays([0.6e-9, 0.45e-9], [0.55e-9, 0.5e-9]) == pytest.approx([0.6, 0.5])
    assert model.worse_delays([0.55e-9, 0.5e-9], [0.6e-9, 0.45e-9]) == pytest.approx([0.6, 0.5])


@pytest.mark.parametrize("up, down", [([0.0], [0.5e-9]), ([0.5e-9], [-1e-10]), ([0.5e-9], []), ([], [])])
def test_worse_delays_without_a_delay_fails(up, down):
    with pytest.raises(model.MeasurementError):
        model.worse_delays(up, down)


# SOURCE AND PARAMETER FILE

def test_source_argument():
    assert model.parse_arguments([]).source == 1000.0
    assert model.parse_arguments(["--source", "50"]).source == 50.0
    assert model.parse_arguments(["--source=2.2e3"]).source == 2200.0


@pytest.mark.parametrize("argv", [["--source", "0"], ["--source", "-50"], ["--source", "fifty"], ["--source", "nan"],
                                  ["--source", "inf"], ["--source"], ["--sources", "50"], ["50"]])
def test_source_argument_garbled_fails(argv):
    with pytest.raises(SystemExit) as stop:
        model.parse_arguments(argv)
    assert stop.value.code != 0


def test_setup_takes_the_source(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in ("lavra_cdac", "lavra_comparator", "lavra_tgate")))
    assert model.Setup(header, netlist, tmp_path, 1.2, 1.2, 50.0).source == 50.0
    assert model.Setup(header, netlist, tmp_path, 1.2, 1.2).source == 1000.0
    for source in (0.0, -1.0, float("nan")):
        with pytest.raises(model.MeasurementError):
            model.Setup(header, netlist, tmp_path, 1.2, 1.2, source)


def nominal_params():
    params = {}
    for line in (Path(__file__).resolve().parent / "cases" / "model_nominal.params").read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            params[words[0]] = int(words[1]) if words[0] == "cmp_trim_code" else float(words[1])
    return params


def test_write_params_with_and_without_noise(tmp_path):
    params = nominal_params()
    model.write_params(params, tmp_path / "with.params", "test")
    text = (tmp_path / "with.params").read_text()
    assert "\ncmp_noise_uv 590\n" in text and "not measured" not in text
    del params["cmp_noise_uv"]
    model.write_params(params, tmp_path / "without.params", "test")
    text = (tmp_path / "without.params").read_text()
    assert "\ncmp_noise_uv " not in text
    assert "# cmp_noise_uv was not measured" in text
    assert len(text.splitlines()) == len((tmp_path / "with.params").read_text().splitlines())


def test_write_params_missing_parameter_fails(tmp_path):
    params = nominal_params()
    del params["c_comp_b"]
    with pytest.raises(KeyError):
        model.write_params(params, tmp_path / "model.params", "test")


def test_params_title_names_the_sample():
    assert model.params_title({"SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "3"}, 1000.0) == "corner tt, seed 3, source 1000 Ohm"
    assert model.params_title({"SIGNOFF_CORNER": "slow_cold", "SIGNOFF_SEED": ""}, 50.0) == \
        "corner slow_cold, nominal sample, source 50 Ohm"
    assert model.params_title({}, 50.0) == "corner ?, nominal sample, source 50 Ohm"


def test_parallel_runs_follow_the_cores(monkeypatch):
    for cores, expected in ((1, 1), (2, 2), (3, 3), (8, 3)):
        monkeypatch.setattr(model.os, "sched_getaffinity", lambda pid, cores=cores: set(range(cores)))
        assert model.parallel_runs() == expected
