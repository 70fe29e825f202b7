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


# GROUP CAPACITANCES

def charges(scale=1.0):
    values = {f"q_{side}_{group}": units * 12e-15 * scale for side in "ab" for group, units in enumerate(UNITS)}
    values["q_comp"] = 28.2e-15
    return values


def test_group_capacitances_from_charge():
    found, c_comp = model.group_capacitances(charges(), VDD)
    assert found["a", 0] == pytest.approx(10.0)
    assert found["b", 12] == pytest.approx(320.0)
    assert c_comp == pytest.approx(47.0)


def test_group_without_charge_fails():
    values = charges()
    values["q_b_3"] = -1e-15
    with pytest.raises(model.MeasurementError):
        model.group_capacitances(values, VDD)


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


def synthetic_runs(found, c_total_a, c_comp, injection):
    """Reads of the fast runs for a core whose sampled charge is the model's, with no leakage."""
    vref = VDD / 2
    c_total = {"a": c_total_a, "b": c_total_a + sum(found["b", g] for g in range(14)) - sum(found["a", g] for g in range(14))}
    runs = []
    for run in model.FAST_RUNS:
        x = run["level"] * VDD - vref
        reads = dict(run)
        for side in "ab":
            q = (c_total[side] - 2 * c_comp) * x + injection[0] + injection[1] * x + injection[2] * x * x
            reads[f"top_{side}_a0"] = vref + q / c_total[side]
            reads[f"{side}1"] = (q + model.moved_charge(run, found, side, VDD)) / c_total[side]
            reads[f"top_{side}_a1"] = vref + reads[f"{side}1"]
        reads["top_a_step"] = reads["top_a_a0"] + model.moved_charge(run, found, "a", VDD) / c_total["a"]
        runs.append(reads)
    return runs


def test_fit_plates_recovers_the_charge():
    found = groups()
    runs = synthetic_runs(found, 1430.0, 47.0, (-1.5, -30.0, 8.0))
    params = model.fit_plates(runs, found, 47.0, (0.0, 0.0), VDD)
    assert params["c_total_a"] == pytest.approx(1430.0)
    assert params["c_total_b"] == pytest.approx(1430.0 + 0.2 * 127.5)
    assert params["c_nonswitched_a"] == pytest.approx(1430.0 - 1275.0 - 47.0)
    for side in "ab":
        assert params[f"q_injection_{side}"] == pytest.approx(-1.5, abs=1e-9)
        assert params[f"c_injection_{side}"] == pytest.approx(-30.0)
        assert params[f"c_injection2_{side}"] == pytest.approx(8.0)
        for level in (0.05, 0.3, 0.95):
            x = level * VDD - VDD / 2
            expected = (params[f"c_total_{side}"] - 2 * 47.0) * x - 1.5 - 30.0 * x + 8.0 * x * x
            assert model.sampled_charge(params, side, level * VDD, VDD / 2) == pytest.approx(expected)


def test_fit_plates_plate_that_does_not_move_fails():
    found = groups()
    runs = synthetic_runs(found, 1430.0, 47.0, (0.0, 0.0, 0.0))
    middle = next(run for run in runs if run["name"] == "middle")
    middle["top_a_step"] = middle["top_a_a0"] - 0.07
    with pytest.raises(model.MeasurementError):
        model.fit_plates(runs, found, 47.0, (0.0, 0.0), VDD)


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


def test_compensation_size_from_the_core():
    assert model.compensation_size() == "w=3.9u l=3.9u"
