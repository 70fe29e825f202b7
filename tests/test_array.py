import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# The bench's script shares its name with the standard library's array module, so it is
# loaded from its path under another name.
spec = importlib.util.spec_from_file_location("array_bench", BENCHES / "array.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

UNITS = [1, 1, 1, 2, 2, 4, 4, 8, 8, 16, 16, 32, 32, 0.5]
VDDA = 1.2
PLATE_UNITS = 131.5


# PLATE LEVELS FROM STEPS

def levels_for(steps, start=0.6, drift=0.0):
    """Plate just before each edge when group k rises then falls, with a steady drift per edge."""
    levels = [start]
    for step in steps:
        levels.append(levels[-1] + step + drift)
        levels.append(levels[-1] - step + drift)
    return levels


def ideal_steps(units=UNITS):
    unit = VDDA / PLATE_UNITS
    return [count * unit for count in units]


def log_text(steps_a, steps_b, vdda=VDDA):
    lines = [f"vdda_level          =  {vdda:.9e}"]
    for side, steps in (("a", steps_a), ("b", steps_b)):
        for n, level in enumerate(levels_for(steps)):
            lines.append(f"level_{side}_{n}           =  {level:.9e}")
    return "\n".join(lines) + "\n"


def run_post(tmp_path, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(BENCHES / "array.py")], capture_output=True, text=True, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# STEPS

def test_steps_from_levels():
    steps = ideal_steps()
    assert bench.group_steps(levels_for(steps)) == pytest.approx(steps, abs=1e-12)


def test_drift_cancels():
    steps = ideal_steps()
    assert bench.group_steps(levels_for(steps, drift=0.4e-3)) == pytest.approx(steps, abs=1e-12)


def test_fall_first_gives_negative_steps():
    steps = ideal_steps()
    assert bench.group_steps(levels_for([-step for step in steps]))[11] == pytest.approx(-steps[11])


def test_wrong_level_count_fails():
    with pytest.raises(bench.BadInput):
        bench.group_steps(levels_for(ideal_steps())[:-1])


# DNL AND NON-SWITCHED UNITS

def test_ideal_array():
    steps = ideal_steps()
    assert bench.fast_dnl(steps) == pytest.approx(0, abs=1e-9)
    assert bench.nonswitched_units(steps, VDDA) == pytest.approx(PLATE_UNITS - 127.5)


def test_msb_one_percent_high():
    """Group 11 at 32.32 units: code 63 to 64 is 1.32 units wide against an LSB of 127.32/127."""
    units = list(UNITS)
    units[11] = 32.32
    assert bench.fast_dnl(ideal_steps(units)) == pytest.approx(1.32 * 127 / 127.32 - 1, abs=1e-9)


def test_lsb_group_low():
    """Group 0 at 0.9 units is bit 0 alone: codes that set it are 0.9 units wide and codes that
    carry out of it 1.1, against an LSB of 126.9/127."""
    units = list(UNITS)
    units[0] = 0.9
    lsb = 126.9 / 127
    assert bench.fast_dnl(ideal_steps(units)) == pytest.approx(1.1 / lsb - 1, abs=1e-9)


def test_split_pair_moves_as_one():
    """Groups 11 and 12 make bit 6 together, so opposite errors in them leave it exact."""
    units = list(UNITS)
    units[11], units[12] = 32.32, 31.68
    assert bench.fast_dnl(ideal_steps(units)) == pytest.approx(0, abs=1e-9)
    units = list(UNITS)
    units[10], units[11] = 16.32, 31.68
    assert bench.fast_dnl(ideal_steps(units)) > 0.3


def test_half_unit_is_switched_but_not_a_fast_bit():
    units = list(UNITS)
    units[13] = 1.5
    steps = ideal_steps(units)
    assert bench.fast_dnl(steps) == pytest.approx(0, abs=1e-9)
    unit = sum(steps) / 127.5
    assert bench.nonswitched_units(steps, VDDA) == pytest.approx((VDDA - sum(steps)) / unit)
    assert bench.nonswitched_units(steps, VDDA) == pytest.approx(127.5 * (PLATE_UNITS / 128.5 - 1))


def test_nonswitched_known_answer():
    """A plate of 150 units with 127.5 switched leaves 22.5, twice what a 139 unit plate does."""
    steps = [count * VDDA / 150 for count in UNITS]
    assert bench.nonswitched_units(steps, VDDA) == pytest.approx(22.5)
    steps = [count * VDDA / 139 for count in UNITS]
    assert bench.nonswitched_units(steps, VDDA) == pytest.approx(11.5)


def test_no_switching_fails():
    with pytest.raises(bench.BadInput):
        bench.fast_dnl([0.0] * 14)
    with pytest.raises(bench.BadInput):
        bench.nonswitched_units([0.0] * 14, VDDA)


# WHOLE SCRIPT

def skewed(group, units_of_group):
    units = list(UNITS)
    units[group] = units_of_group
    return ideal_steps(units)


@pytest.mark.parametrize("worse", ["a", "b"])
def test_worse_array_in_both_orders(tmp_path, worse):
    """Group 11 at 32.32 units against group 9 at 16.08, whose worst code is the 0.92 unit one
    that carries out of bit 5."""
    bad, good = skewed(11, 32.32), skewed(9, 16.08)
    values = figures(run_post(tmp_path, log_text(bad, good) if worse == "a" else log_text(good, bad)))
    other = "b" if worse == "a" else "a"
    assert values["fast_dnl_lsb"] == pytest.approx(1.32 * 127 / 127.32 - 1, abs=1e-4)
    assert values[f"fast_dnl_lsb_{worse}"] == values["fast_dnl_lsb"]
    assert values[f"fast_dnl_lsb_{other}"] == pytest.approx(1 - 0.92 * 127 / 127.08, abs=1e-4)
    assert values[f"nonswitched_units_{worse}"] == pytest.approx((PLATE_UNITS - 127.82) * 127.5 / 127.82, abs=1e-3)
    assert values[f"nonswitched_units_{other}"] == pytest.approx((PLATE_UNITS - 127.58) * 127.5 / 127.58, abs=1e-3)


def test_missing_log_fails(tmp_path):
    assert run_post(tmp_path, None).returncode != 0


def test_missing_level_fails(tmp_path):
    text = "\n".join(line for line in log_text(ideal_steps(), ideal_steps()).splitlines()
                     if not line.startswith("level_b_17 "))
    assert run_post(tmp_path, text).returncode != 0


def test_missing_vdda_fails(tmp_path):
    text = "\n".join(line for line in log_text(ideal_steps(), ideal_steps()).splitlines()
                     if not line.startswith("vdda_level"))
    assert run_post(tmp_path, text).returncode != 0


def test_failed_measure_fails(tmp_path):
    text = log_text(ideal_steps(), ideal_steps()) + "Error: measure  level_a_3  find(AT) : out of interval\n"
    assert run_post(tmp_path, text).returncode != 0


@pytest.mark.parametrize("value", ["nan", "1.2.3", "inf"])
def test_garbled_level_fails(tmp_path, value):
    text = log_text(ideal_steps(), ideal_steps()).replace("level_a_5 ", f"level_a_5 = {value}\nx ", 1)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("x "))
    assert run_post(tmp_path, text).returncode != 0
