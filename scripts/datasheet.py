#!/usr/bin/env python3
import argparse
import csv
import datetime
import io
import math
import re
import sys
import tempfile
from pathlib import Path

import matplotlib
import numpy
from PIL import Image, PngImagePlugin

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import linearity  # noqa: E402
import model  # noqa: E402
from codes import BITS, BadInput, ideal_code, read_codes, read_inputs  # noqa: E402

RATES = {"fast": 25e6, "precise": 6.25e6}     # conversions per second
HALVES = {"fast": ("a", "b"), "precise": ("a",)}
MODEL_ROWS = ("fast_dnl", "fast_inl", "precise_dnl", "model_agrees_fast", "model_agrees_precise")
SINE_SAMPLES = 1024
SINE_CYCLES = 101
SIZE = (6.4, 4.0)                             # inches at DPI, so 640 x 400 px
DPI = 100
PALETTE = 64
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
OTHER_COLOURS = ("tab:green", "tab:purple", "tab:brown", "tab:orange")
SAMPLE_FOLDER = re.compile(r"(.+)_sample_(\d+)$")


class DatasheetError(Exception):
    pass


# VALUES OF THE RUN

def read_values(path):
    """{row: [(where, value, unit)]} from a run's values.csv; a short line or a value that is no
    finite number raises."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {header} is not row,where,value,unit,netlist")
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{number}: expected 5 fields, got {len(fields)}")
            row, where, word, unit, _ = fields
            try:
                value = float(word)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {word!r} of {row} is no number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {word!r} of {row} is no finite number")
            table.setdefault(row, []).append((where, value, unit))
    return table


def row_values(table, row, unit):
    """[(where, value)] of one row, all in the unit given."""
    if row not in table:
        raise DatasheetError(f"values.csv has no row {row}")
    for where, _, found in table[row]:
        if found != unit:
            raise DatasheetError(f"row {row} at {where} is in {found!r}, not {unit!r}")
    return [(where, value) for where, value, _ in table[row]]


def value_at(table, row, where, unit):
    found = [value for place, value in row_values(table, row, unit) if place == where]
    if len(found) != 1:
        raise DatasheetError(f"row {row} has {len(found)} values at {where}, not one")
    return found[0]


def worst_of(values):
    """(where, value) of the largest value; the first of equal ones."""
    if not values:
        raise DatasheetError("no values to take the worst of")
    return max(values, key=lambda pair: pair[1])


def folder_of(where):
    """Run folder name of a place in values.csv: 'tt sample 4' is tt_sample_4."""
    return re.sub(r"[ =]", "_", where)


# FIGURES

def energy_per_conversion_pj(power_uw, rate):
    return power_uw * 1e-6 / rate * 1e12


def walden_fom_fj(power_uw, enob, rate):
    """Walden figure of merit P / (2^ENOB x fs) in fJ per conversion step."""
    return power_uw * 1e-6 / (2 ** enob * rate) * 1e15


# MODEL LINEARITY

def model_runs(spec):
    """{corner: {sample: transitions path}} of the model bench's runs."""
    folder = spec / "model"
    if not folder.is_dir():
        raise DatasheetError(f"no model runs: {folder} is missing")
    runs = {}
    for entry in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(entry.name)
        if not entry.is_dir() or not match:
            continue
        path = entry / "transitions.txt"
        if not path.is_file():
            raise DatasheetError(f"the model run of {match[1]} sample {match[2]} left no {path}")
        runs.setdefault(match[1], {})[int(match[2])] = path
    if not runs:
        raise DatasheetError(f"{folder} holds no CORNER_sample_N runs")
    if "tt" not in runs:
        raise DatasheetError(f"{folder} holds no tt run")
    return runs


def largest_inl(vdda, transitions, mode):
    """Largest |INL| in LSB over the halves of a mode."""
    return max(linearity.worst(linearity.inl(transitions[mode, half], vdda, mode)) for half in HALVES[mode])


def worst_sample(inls):
    """(sample, INL) of the largest INL in {sample: INL}; the lowest sample of equal ones."""
    if not inls:
        raise DatasheetError("a corner with no samples")
    sample = min(inls, key=lambda number: (-inls[number], number))
    return sample, inls[sample]


def worst_corner(worsts):
    """Corner whose worst sample has the largest INL, from {corner: (sample, INL)}; tt wins a tie."""
    return max(sorted(worsts, key=lambda corner: corner != "tt"), key=lambda corner: worsts[corner][1])


def load_model_runs(spec, table):
    """{corner: {sample: (vdda, transitions)}} of the model bench's runs. Each run must give the
    fast_inl value of values.csv at its place, so the plots show the runs that the rows judged."""
    fast_inl = dict(row_values(table, "fast_inl", "LSB"))
    runs = {}
    for corner, samples in model_runs(spec).items():
        for sample, path in samples.items():
            vdda, transitions = linearity.read_transitions(path)
            where = f"{corner} sample {sample}"
            if where not in fast_inl:
                raise DatasheetError(f"values.csv has no fast_inl at {where}, though {path} exists")
            if abs(fast_inl[where] - largest_inl(vdda, transitions, "fast")) > 1e-3:
                raise DatasheetError(f"{path} does not give the fast_inl of values.csv at {where}")
            runs.setdefault(corner, {})[sample] = (vdda, transitions)
    missing = sorted(set(fast_inl) - {f"{corner} sample {sample}" for corner in runs for sample in runs[corner]})
    if missing:
        raise DatasheetError("values.csv has fast_inl at " + ", ".join(missing) + " with no model run folder")
    return runs


def linearity_picks(runs, mode):
    """[(corner, sample, vdda, transitions)] of tt and of the worst corner, each at its worst
    sample, and the worst corner."""
    worsts = {corner: worst_sample({sample: largest_inl(*run, mode) for sample, run in samples.items()})
              for corner, samples in runs.items()}
    worst = worst_corner(worsts)
    corners = ["tt"] if worst == "tt" else ["tt", worst]
    return [(corner, worsts[corner][0], *runs[corner][worsts[corner][0]]) for corner in corners], worst


# CODE ERRORS

def code_errors(inputs, codes, source):
    """Signed code - floor(vin x 2^N / vdda) of each input; a missing, extra or misplaced code raises."""
    if len(codes) != len(inputs):
        raise DatasheetError(f"{source}: {len(codes)} codes for {len(inputs)} inputs")
    errors = []
    for index, ((mode, half, fraction), (_, code, got_half, got_mode)) in enumerate(zip(inputs, codes)):
        if got_mode != mode or got_half != half:
            raise DatasheetError(f"{source}: code {index} is from {got_mode} half {got_half}, not {mode} half {half}")
        errors.append(code - ideal_code(mode, fraction))
    return errors


def corner_codes(spec, table, mode):
    """{corner: (transistor errors, model errors)} at the corners of the mode's codes row."""
    inputs = read_inputs(ROOT / "tests" / "cases" / f"{mode}.txt")
    found = {}
    for where, _ in row_values(table, f"{mode}_codes", "LSB"):
        folder = spec / mode / folder_of(where)
        errors = []
        for path in (folder / "codes.txt", folder / "model" / "codes.txt"):
            if not path.is_file():
                raise DatasheetError(f"{path} is missing")
            errors.append(code_errors(inputs, read_codes(path), path))
        found[where] = tuple(errors)
    return inputs, found


# SPECTRUM

def read_parameter(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == name:
            try:
                return float(words[1])
            except ValueError:
                raise DatasheetError(f"{path}: {name} {words[1]!r} is no number") from None
    raise DatasheetError(f"{path} sets no {name}")


def sine_codes(params, mode, folder):
    out = Path(folder) / f"sine_{mode}.txt"
    model.run_model("lavra_sine_tb.vvp", [f"+params={Path(params).resolve()}", f"+mode={mode}", "+noise",
                                          f"+out={out}", f"+samples={SINE_SAMPLES}", f"+cycles={SINE_CYCLES}"], folder)
    return linearity.read_sine_codes(out, BITS[mode])


def spectrum_dbfs(codes, bits):
    """Amplitude of bins 1 to half the sampling rate in dB against a full-scale sine, 2^(N-1) codes."""
    count = len(codes)
    amplitude = numpy.abs(numpy.fft.rfft(numpy.asarray(codes, dtype=float)))[1:] * 2.0 / count
    if count % 2 == 0:
        amplitude[-1] /= 2.0
    return 20.0 * numpy.log10(numpy.maximum(amplitude, 1e-12) / 2 ** (bits - 1))


# DRAWING

def colour(corner, order):
    return COLOURS.get(corner, OTHER_COLOURS[order % len(OTHER_COLOURS)])


def save(figure, path, note):
    """A palette of 64 colours keeps a spectrum's noise floor to a few tens of kB."""
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", note)
    Image.open(buffer).convert("RGB").quantize(PALETTE).save(path, pnginfo=info, optimize=True)


def draw_linearity(mode, picks, worst, path, note):
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    bits = BITS[mode]
    for order, (corner, sample, vdda, transitions) in enumerate(picks):
        for half in HALVES[mode]:
            levels = transitions[mode, half]
            style = {"color": colour(corner, order), "linestyle": "-" if half == "a" else "--", "linewidth": 0.8}
            label = f"{corner} sample {sample}" + (f", half {half.upper()}" if mode == "fast" else "")
            upper.plot(range(1, 2 ** bits - 1), linearity.dnl(levels, vdda, mode), drawstyle="steps-mid", **style)
            lower.plot(range(1, 2 ** bits), linearity.inl(levels, vdda, mode), drawstyle="steps-mid", label=label,
                       **style)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 2 ** bits)
    for axes in (upper, lower):
        axes.axhline(0.0, color="grey", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
    lower.legend(fontsize=7, loc="best", ncol=2)
    shown = ", ".join(f"{corner} sample {sample}" for corner, sample, _, _ in picks)
    upper.set_title(f"{mode.capitalize()} mode model, {bits} bits: {shown}, worst INL at {worst}", fontsize=9)
    save(figure, path, note)


def draw_codes(mode, inputs, found, path, note):
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    order = sorted(range(len(inputs)), key=lambda index: inputs[index][2])
    spread = numpy.linspace(-0.25, 0.25, len(found)) if len(found) > 1 else [0.0]
    for number, (corner, (transistor, modelled)) in enumerate(found.items()):
        shade = colour(corner, number)
        places = numpy.arange(len(inputs)) + spread[number]
        axes.plot(places - 0.05, [transistor[index] for index in order], "o", color=shade, markersize=4)
        axes.plot(places + 0.05, [modelled[index] for index in order], "o", markerfacecolor="none",
                  markeredgecolor=shade, markersize=6)
    axes.axhline(0.0, color="grey", linewidth=0.5)
    labels = [f"{inputs[index][2]:.4f}" + (f" {'AB'[inputs[index][1]]}" if mode == "fast" else "") for index in order]
    axes.set_xticks(range(len(inputs)), labels, rotation=90, fontsize=7)
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_xlabel("input, fraction of vdda" + (" and half" if mode == "fast" else ""))
    axes.set_ylabel("code error (LSB)")
    axes.grid(True, axis="y", linewidth=0.3)
    handles = [Line2D([], [], color=colour(corner, number), linewidth=4) for number, corner in enumerate(found)]
    handles += [Line2D([], [], marker="o", color="black", linestyle="none", markersize=4),
                Line2D([], [], marker="o", markerfacecolor="none", markeredgecolor="black", linestyle="none",
                       markersize=6)]
    highest = max(max(max(errors) for errors in pair) for pair in found.values())
    lowest = min(min(min(errors) for errors in pair) for pair in found.values())
    axes.set_ylim(lowest - 0.5, highest + 1.2)
    axes.legend(handles, list(found) + ["transistors", "model"], fontsize=7, loc="upper center",
                ncol=len(found) + 2)
    full_scale = 2 ** BITS[mode]
    axes.set_title(f"{mode.capitalize()} mode, {len(inputs)} known inputs: code - floor(vin x {full_scale} / vdda)",
                   fontsize=9)
    save(figure, path, note)


def draw_spectrum(mode, codes, sndr_db, params, noise_uv, path, note):
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    levels = spectrum_dbfs(codes, BITS[mode])
    frequencies = numpy.arange(1, len(levels) + 1) * RATES[mode] / len(codes) / 1e6
    axes.plot(frequencies, levels, linewidth=0.7, color="tab:blue")
    axes.set_xlim(0, RATES[mode] / 2e6)
    axes.set_ylim(max(-120.0, float(levels.min()) - 5.0), 5.0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("amplitude (dBFS)")
    axes.grid(True, linewidth=0.3)
    axes.text(0.99, 0.97, f"{len(codes)} samples, {SINE_CYCLES} cycles, {RATES[mode] / 1e6:g} MS/s\n"
              f"comparator noise {noise_uv:.0f} uV rms\n{params}",
              transform=axes.transAxes, ha="right", va="top", fontsize=7)
    axes.set_title(f"{mode.capitalize()} mode, model with noise: SNDR {sndr_db:.2f} dB, "
                   f"ENOB {linearity.enob(sndr_db):.2f}", fontsize=9)
    save(figure, path, note)


# RUN

def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/lavra")
    parser.add_argument("out", help="folder for the plots and figures.txt")
    parser.add_argument("--params", help="parameter file of the sine runs, spec/fast/tt/model/model.params of the "
                                         "run without it")
    arguments = parser.parse_args(argv[1:])
    spec = Path(arguments.run) / "spec"
    out = Path(arguments.out)
    params = Path(arguments.params) if arguments.params else spec / "fast" / "tt" / "model" / "model.params"
    try:
        values_path = spec / "values.csv"
        table = read_values(values_path)
        dated = datetime.datetime.fromtimestamp(values_path.stat().st_mtime, datetime.timezone.utc)
        note = (f"Generated by scripts/datasheet.py from {arguments.run}; do not edit. "
                f"values.csv of {dated:%Y-%m-%d %H:%M} UTC.")
        if not params.is_file():
            raise DatasheetError(f"no parameter file for the sine runs at {params}")
        noise_uv = read_parameter(params, "cmp_noise_uv")

        # inputs of every plot and figure, before anything is written
        runs = load_model_runs(spec, table)
        picks = {mode: linearity_picks(runs, mode) for mode in BITS}
        codes = {mode: corner_codes(spec, table, mode) for mode in BITS}
        with tempfile.TemporaryDirectory() as work:
            sines = {mode: sine_codes(params, mode, work) for mode in BITS}
        power = value_at(table, "fast_power", "tt", "uW")

        figures = {}
        sndrs = {mode: linearity.sndr(sines[mode], SINE_CYCLES) for mode in BITS}
        for mode in BITS:
            figures[f"sndr_{mode}_db"] = f"{sndrs[mode]:.2f}"
            figures[f"enob_{mode}"] = f"{linearity.enob(sndrs[mode]):.3f}"
        enob_fast = linearity.enob(sndrs["fast"])
        figures["energy_per_conversion_fast_pj"] = f"{energy_per_conversion_pj(power, RATES['fast']):.3f}"
        figures["walden_fom_fast_fj"] = f"{walden_fom_fj(power, enob_fast, RATES['fast']):.2f}"
        for row in MODEL_ROWS:
            where, value = worst_of(row_values(table, row, "LSB"))
            figures[f"{row}_lsb"] = f"{value:.4g}"
            figures[f"{row}_where"] = where

        out.mkdir(parents=True, exist_ok=True)
        for mode in BITS:
            draw_linearity(mode, *picks[mode], out / f"linearity_{mode}.png", note)
            draw_codes(mode, *codes[mode], out / f"codes_{mode}.png", note)
            draw_spectrum(mode, sines[mode], sndrs[mode], params, noise_uv, out / f"spectrum_{mode}.png", note)
        text = "".join(f"{name} = {value}\n" for name, value in figures.items())
        (out / "figures.txt").write_text(f"# {note}\n" + text)
    except (OSError, BadInput, DatasheetError, model.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
