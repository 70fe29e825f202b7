import csv
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import budget  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "budget.py"
SOURCES = ["model/lavra_model.sv", "model/lavra_model_core.sv", "model/lavra_model_params.sv",
           "model/lavra_transitions_tb.sv", "rtl/lavra_sar.sv", "rtl/lavra_ctrl.sv"]
TOLERANCE = 3e-4                  # LSB; the driver bisects to 1e-4 LSB

# MODEL EQUATIONS
# With binary groups, transition K of a fast half is where the held charge meets the moved groups
# at its last deciding comparison: c2 x^2 + S x = vdda (K - 64) unit + threshold c_total - q0
# - I t, with x = vin - vref. That comparison comes 37.5 ns after the sampling instant for
# transition 1 and 32.5 ns for transition 126 (its lowest set bit is the sixth decision).
UNIT = 9.8
C_TOTAL = 1351.5
VDDA = 1.2
VREF = 0.6
STEP = VDDA / 128
IDEAL = 128 * UNIT
LEAK_TIME_NS = {1: 37.5, 126: 32.5}


def expected(k, sampled=IDEAL, curvature=0.0, offset=0.0, leak_na=0.0, threshold_mv=0.0):
    right = VDDA * (k - 64) * UNIT + threshold_mv * 1e-3 * C_TOTAL - offset - leak_na * LEAK_TIME_NS[k] * 1e-3
    if curvature == 0.0:
        x = right / sampled
    else:
        x = (-sampled + math.sqrt(sampled ** 2 + 4 * curvature * right)) / (2 * curvature)
    return (VREF + x - k * STEP) / STEP


# budget_causes.params
PLATE_A = {"sampled": IDEAL + UNIT, "threshold_mv": -1.2}
PLATE_B = {"curvature": 10.0, "offset": 4.0, "leak_na": 50.0, "threshold_mv": -1.2}
WITHOUT = {"gain": {"sampled": IDEAL}, "curvature": {"curvature": 0.0}, "charge_offset": {"offset": 0.0},
           "leakage": {"leak_na": 0.0}, "comparator": {"threshold_mv": 0.0}}


# DRIVER AND RUNS

@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    """The transitions driver, compiled here from the sources as they stand."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the model")
    path = tmp_path_factory.mktemp("driver") / "lavra_transitions_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "lavra_transitions_tb", "-o", str(path)] + SOURCES,
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT)] + [str(word) for word in arguments],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def rows(driver, tmp_path_factory):
    """{(label, plate, cause): row} of one budget of both case files."""
    out = tmp_path_factory.mktemp("budget")
    done = run("--out", out, "--driver", driver, f"causes={CASES / 'budget_causes.params'}",
               f"removed={CASES / 'budget_removed.params'}")
    assert done.returncode == 0, done.stderr
    assert "linear gain excess" in done.stdout and (out / "budget.txt").read_text() in done.stdout + "\n"
    with open(out / "budget.csv") as handle:
        return {(row["label"], row["plate"], row["cause"]): row for row in csv.DictReader(handle)}


def figure(rows, label, plate, cause, k):
    return float(rows[label, plate, cause][f"transition_{k}_lsb"])


# KNOWN ANSWERS

@pytest.mark.parametrize("k", budget.TRANSITIONS)
@pytest.mark.parametrize("plate", budget.PLATES)
def test_causes_removed_by_hand_leave_nothing(rows, plate, k):
    for cause in ("characterised", "gain", "curvature", "charge_offset", "leakage", "comparator", "total",
                  "remaining"):
        assert figure(rows, "removed", plate, cause, k) == pytest.approx(0.0, abs=TOLERANCE), cause
    assert float(rows["removed", plate, "total"]["comparator_residual_mv"]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("k", budget.TRANSITIONS)
@pytest.mark.parametrize("plate, settings", [("a", PLATE_A), ("b", PLATE_B)])
def test_each_cause_against_the_model_equations(rows, plate, settings, k):
    for cause, removed in WITHOUT.items():
        share = expected(k, **settings) - expected(k, **{**settings, **removed})
        assert figure(rows, "causes", plate, cause, k) == pytest.approx(share, abs=TOLERANCE), cause
    assert figure(rows, "causes", plate, "characterised", k) == pytest.approx(expected(k, **settings), abs=TOLERANCE)
    assert figure(rows, "causes", plate, "total", k) == pytest.approx(expected(k, **settings), abs=TOLERANCE)
    assert figure(rows, "causes", plate, "remaining", k) == pytest.approx(0.0, abs=TOLERANCE)


def test_one_unit_of_gain_pivots_about_vref(rows):
    # The sampled charge is referred to vref, so a gain error turns the transitions about code 64:
    # one unit in 129 moves transition 126 by -62/129 and transition 1 by +63/129, less the
    # residual offset's share.
    assert figure(rows, "causes", "a", "gain", 126) == pytest.approx(-0.4796, abs=1e-3)
    assert figure(rows, "causes", "a", "gain", 1) == pytest.approx(0.4894, abs=1e-3)
    assert figure(rows, "causes", "b", "gain", 126) == pytest.approx(0.0, abs=TOLERANCE)


def test_excess_and_residual_beside_the_terms(rows):
    plate_a = rows["causes", "a", "gain"]
    assert float(plate_a["excess_ff"]) == pytest.approx(9.8, abs=1e-6)
    assert float(plate_a["excess_units"]) == pytest.approx(1.0, abs=1e-6)
    assert float(rows["causes", "b", "gain"]["excess_ff"]) == pytest.approx(0.0, abs=1e-6)
    assert float(plate_a["comparator_residual_mv"]) == pytest.approx(-1.2, abs=1e-9)


# REMOVALS

def nominal():
    return budget.values(budget.read_params(CASES / "model_nominal.params"))


@pytest.mark.parametrize("code, cancelled", [(18, -1.8), (5, 4.5), (21, -4.5), (16, 0.0), (0, 0.0)])
def test_comparator_offset_that_the_trim_cancels(code, cancelled):
    params = dict(nominal(), cmp_trim_code=float(code), cmp_offset_mv=7.0)
    changes = budget.removal(params, "comparator")
    assert changes == {"cmp_offset_mv": pytest.approx(cancelled)}
    assert budget.residual_mv({**params, **changes}) == pytest.approx(0.0, abs=1e-12)


def test_gain_removal_sets_128_units_on_each_plate():
    params = dict(nominal(), c_injection_a=6.7, c_comp_b=40.0, c_nonswitched_b=62.0)
    changes = budget.removal(params, "gain")
    assert changes["c_injection_a"] == pytest.approx(-3.1)
    assert changes["c_injection_b"] == pytest.approx(IDEAL - C_TOTAL + 80.0)
    for plate in budget.PLATES:
        assert budget.excess({**params, **changes}, plate)[0] == pytest.approx(0.0, abs=1e-9)


# FAILURES

def test_missing_file_fails(tmp_path, driver):
    done = run("--out", tmp_path, "--driver", driver, f"gone={tmp_path / 'gone.params'}")
    assert done.returncode != 0 and "no such parameter file" in done.stderr


def test_missing_parameter_fails(tmp_path, driver):
    path = tmp_path / "short.params"
    path.write_text("".join(line for line in (CASES / "model_nominal.params").read_text().splitlines(True)
                            if not line.startswith("c_comp_b ")))
    done = run("--out", tmp_path, "--driver", driver, f"short={path}")
    assert done.returncode != 0 and "no c_comp_b" in done.stderr


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", "-", "1e999"])
def test_garbled_value_fails(tmp_path, driver, value):
    path = tmp_path / "garbled.params"
    path.write_text((CASES / "model_nominal.params").read_text().replace("c_injection_a -3.1", f"c_injection_a {value}"))
    done = run("--out", tmp_path, "--driver", driver, f"garbled={path}")
    assert done.returncode != 0 and "c_injection_a has the garbled value" in done.stderr


def test_failed_model_run_fails(tmp_path, driver):
    path = tmp_path / "unknown.params"
    path.write_text((CASES / "model_nominal.params").read_text() + "c_unknown_a 1.0\n")
    done = run("--out", tmp_path, "--driver", driver, f"unknown={path}")
    assert done.returncode != 0 and "failed" in done.stderr and "c_unknown_a" in done.stderr


def test_missing_driver_fails(tmp_path):
    done = run("--out", tmp_path, "--driver", tmp_path / "none.vvp", f"nominal={CASES / 'model_nominal.params'}")
    assert done.returncode != 0 and "is not built" in done.stderr


@pytest.mark.parametrize("word", ["nolabel", "=x.params", "a/b=x.params"])
def test_bad_label_fails(tmp_path, driver, word):
    done = run("--out", tmp_path, "--driver", driver, word)
    assert done.returncode != 0 and "LABEL=PATH" in done.stderr


# SPREAD OVER SAMPLES

def write_transitions(folder, errors):
    """A transitions file whose fast transitions 1 and 126 of each plate are off by errors[plate, K] LSB."""
    folder.mkdir(parents=True)
    lines = [f"vdda {VDDA}"]
    for plate in budget.PLATES:
        lines += [f"fast {plate} {k} {(k + errors.get((plate, k), 0.0)) * STEP:.10f}" for k in range(1, 128)]
    lines += [f"precise a {k} {k * VDDA / 256:.10f}" for k in range(1, 256)]
    (folder / "transitions.txt").write_text("\n".join(lines) + "\n")


def test_spread_picks_either_plate_in_either_order(tmp_path):
    model = tmp_path / "spec" / "model"
    write_transitions(model / "tt_sample_1", {("a", 1): 0.30, ("b", 1): -0.10, ("a", 126): -0.2, ("b", 126): 0.1})
    write_transitions(model / "tt_sample_2", {("a", 1): 0.05, ("b", 1): -0.40, ("a", 126): 0.0, ("b", 126): 0.0})
    write_transitions(model / "slow_cold_sample_1", {("a", 1): -0.25, ("b", 1): 0.35})
    write_transitions(model / "slow_cold_sample_2", {("a", 1): 0.10, ("b", 1): 0.15, ("b", 126): -0.3})
    (model / "tt").mkdir()

    found = budget.spread(tmp_path)
    assert sorted(found) == ["slow_cold", "tt"]
    low, high = budget.extremes(found["tt"], 1)
    assert low == (pytest.approx(-0.40, abs=1e-6), 2, "b") and high == (pytest.approx(0.30, abs=1e-6), 1, "a")
    low, high = budget.extremes(found["slow_cold"], 1)
    assert low == (pytest.approx(-0.25, abs=1e-6), 1, "a") and high == (pytest.approx(0.35, abs=1e-6), 1, "b")
    low, high = budget.extremes(found["slow_cold"], 126)
    assert low[1:] == (2, "b") and low[0] == pytest.approx(-0.3, abs=1e-6)

    done = run("--out", tmp_path / "out", "--samples", model)
    assert done.returncode == 0, done.stderr
    assert "-0.4000    2b" in done.stdout and "+0.3500    1b" in done.stdout
    with open(tmp_path / "out" / "spread.csv") as handle:
        assert len(list(csv.DictReader(handle))) == 8


def test_spread_without_samples_fails(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    done = run("--out", tmp_path / "out", "--samples", tmp_path)
    assert done.returncode != 0 and "no CORNER_sample_N folders" in done.stderr


def test_spread_with_a_failed_sample_fails(tmp_path):
    write_transitions(tmp_path / "tt_sample_1", {})
    (tmp_path / "tt_sample_2").mkdir()
    done = run("--out", tmp_path / "out", "--samples", tmp_path)
    assert done.returncode != 0 and "tt_sample_2: no transitions.txt" in done.stderr


def test_spread_with_a_short_transitions_file_fails(tmp_path):
    write_transitions(tmp_path / "tt_sample_1", {})
    path = tmp_path / "tt_sample_1" / "transitions.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-5]) + "\n")
    done = run("--out", tmp_path / "out", "--samples", tmp_path)
    assert done.returncode != 0 and "lacks" in done.stderr
