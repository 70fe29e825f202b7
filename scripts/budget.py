import argparse
import concurrent.futures
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from codes import BadInput  # noqa: E402
from linearity import read_transitions  # noqa: E402

DRIVER = ROOT / "build/model/lavra_transitions_tb.vvp"
PLATES = ("a", "b")
GROUPS = 14
SWITCHED_UNITS = 127.5
IDEAL_UNITS = 128.0               # the switched 127.5 and the termination's half unit
FAST_STEPS = 128
TRANSITIONS = (1, 126)
PARALLEL_RUNS = 2
NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?")
SAMPLE_FOLDER = re.compile(r"(.+)_sample_(\d+)")

PLATE_NAMES = ["c_total", "c_comp", "c_injection", "c_injection2", "q_injection", "leak_conductance",
               "leak_current"]
NEEDED = (["vdda", "cmp_offset_mv", "cmp_trim_step_mv", "cmp_trim_code"]
          + [f"c_group_{plate}_{group}" for plate in PLATES for group in range(GROUPS)]
          + [f"{name}_{plate}" for plate in PLATES for name in PLATE_NAMES])

# Causes and their titles in the table
CAUSES = (
    ("gain", "linear gain excess"),
    ("curvature", "curvature of sampled charge"),
    ("charge_offset", "offset of sampled charge"),
    ("leakage", "leakage of off input gate"),
    ("comparator", "comparator offset after trim"),
)


class BudgetError(Exception):
    pass


# PARAMETER FILES

def read_params(path):
    """{name: text of the value} of a model parameter file, with the names the budget needs checked."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such parameter file")
    texts = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(words) != 2:
            raise BudgetError(f"{where}: expected 'name value', got {line.strip()!r}")
        name, word = words
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise BudgetError(f"{where}: {name} has the garbled value {word!r}")
        if name in texts:
            raise BudgetError(f"{where}: {name} given twice")
        texts[name] = word
    missing = [name for name in NEEDED if name not in texts]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    code = float(texts["cmp_trim_code"])
    if code != int(code) or not 0 <= code <= 31:
        raise BudgetError(f"{path}: cmp_trim_code {texts['cmp_trim_code']} is no trim code from 0 to 31")
    if float(texts["vdda"]) <= 0:
        raise BudgetError(f"{path}: vdda must be positive")
    for plate in PLATES:
        if switched(values(texts), plate) <= 0:
            raise BudgetError(f"{path}: the groups of plate {plate} add up to no capacitance")
    return texts


def values(texts):
    return {name: float(text) for name, text in texts.items()}


def write_params(texts, changes, path):
    lines = [f"{name} {repr(float(changes[name])) if name in changes else text}" for name, text in texts.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# PLATE FIGURES

def switched(params, plate):
    return sum(params[f"c_group_{plate}_{group}"] for group in range(GROUPS))


def unit(params, plate):
    return switched(params, plate) / SWITCHED_UNITS


def sampled(params, plate):
    """Linear sampled charge per volt, fF."""
    return params[f"c_total_{plate}"] - 2 * params[f"c_comp_{plate}"] + params[f"c_injection_{plate}"]


def excess(params, plate):
    """Linear excess over the ideal 128 units, in fF and in units."""
    extra = sampled(params, plate) - IDEAL_UNITS * unit(params, plate)
    return extra, extra / unit(params, plate)


def trim_shift_mv(params):
    """Threshold move of the file's trim code: bit 4 high moves it up by bits 3..0 steps, low moves it down."""
    code = int(params["cmp_trim_code"])
    magnitude = (code & 15) * params["cmp_trim_step_mv"]
    return magnitude if code & 16 else -magnitude


def residual_mv(params):
    return params["cmp_offset_mv"] + trim_shift_mv(params)


# REMOVALS

def removal(params, cause):
    """{name: value} that takes one cause out of the parameters, on both plates."""
    changes = {}
    for plate in PLATES:
        if cause == "gain":
            ideal = IDEAL_UNITS * unit(params, plate)
            changes[f"c_injection_{plate}"] = ideal - params[f"c_total_{plate}"] + 2 * params[f"c_comp_{plate}"]
        elif cause == "curvature":
            changes[f"c_injection2_{plate}"] = 0.0
        elif cause == "charge_offset":
            changes[f"q_injection_{plate}"] = 0.0
        elif cause == "leakage":
            changes[f"leak_conductance_{plate}"] = 0.0
            changes[f"leak_current_{plate}"] = 0.0
    if cause == "comparator":
        changes["cmp_offset_mv"] = -trim_shift_mv(params)
    return changes


def cases(params):
    """{case: changes}: as characterised, without each cause, and without all of them."""
    found = {"characterised": {}}
    every = {}
    for cause, _ in CAUSES:
        found[cause] = removal(params, cause)
        every.update(found[cause])
    found["all"] = every
    return found


# MODEL RUNS

def run_model(driver, params_path, folder):
    """(vdda, transitions) of one parameter file; a failed run raises with its log's first fatal line."""
    folder = Path(folder)
    out = folder / "transitions.txt"
    out.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(driver), f"+params={Path(params_path).resolve()}", f"+out={out.resolve()}"],
                          cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "transitions.log").write_text(log)
    problem = re.search(r"(?im)^.*\b(fatal|error)\b.*$", log)
    if done.returncode != 0 or problem:
        reason = problem[0].strip() if problem else f"exit {done.returncode}"
        raise BudgetError(f"model run in {folder} failed: {reason}")
    try:
        return read_transitions(out)
    except (BadInput, OSError) as error:
        raise BudgetError(f"model run in {folder} wrote no usable transitions: {error}") from None


def fast_errors(vdda, transitions):
    """{(plate, K): error of fast transition K in LSB} for the budget's transitions."""
    step = vdda / FAST_STEPS
    return {(plate, k): (transitions["fast", plate][k - 1] - k * step) / step
            for plate in PLATES for k in TRANSITIONS}


def budget(errors):
    """Rows (cause, {(plate, K): LSB}) from the errors of every case: each cause's share is the
    error with it less the error without it."""
    base = errors["characterised"]
    rows = [("characterised", base)]
    rows += [(cause, {key: base[key] - errors[cause][key] for key in base}) for cause, _ in CAUSES]
    rows.append(("total", {key: base[key] - errors["all"][key] for key in base}))
    rows.append(("remaining", dict(errors["all"])))
    return rows


# OUTPUT

def signed(value, digits):
    """value with its sign, and a plain + where it rounds to zero."""
    text = f"{value:+.{digits}f}"
    return "+" + text[1:] if float(text) == 0 else text


TITLES = dict(CAUSES, characterised="error as characterised", total="total of the causes",
              remaining="remaining, all causes removed")


def budget_table(label, path, params, rows):
    lines = [f"{label}: {path}"]
    for plate in PLATES:
        extra, units = excess(params, plate)
        lines.append(f"  plate {plate}: linear excess {signed(extra, 3)} fF ({signed(units, 4)} unit of"
                     f" {unit(params, plate):.4f} fF)")
    lines.append(f"  comparator: offset {signed(params['cmp_offset_mv'], 3)} mV, trim code {int(params['cmp_trim_code'])}"
                 f" moves {signed(trim_shift_mv(params), 3)} mV, residual {signed(residual_mv(params), 3)} mV")
    heads = [f"{plate} T{k}" for plate in PLATES for k in TRANSITIONS]
    lines.append(f"  {'error at fast transition, LSB':<32}" + "".join(f"{head:>10}" for head in heads))
    for cause, figures in rows:
        if cause in ("characterised", "total"):
            lines.append("  " + "-" * (32 + 10 * len(heads)))
        cells = "".join(f"{signed(figures[plate, k], 4):>10}" for plate in PLATES for k in TRANSITIONS)
        lines.append(f"  {TITLES[cause]:<32}{cells}")
    return "\n".join(lines) + "\n"


def budget_csv(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["label", "params", "plate", "excess_ff", "excess_units", "comparator_residual_mv", "cause"]
                        + [f"transition_{k}_lsb" for k in TRANSITIONS])
        for label, params_path, params, rows in results:
            for plate in PLATES:
                extra, units = excess(params, plate)
                for cause, figures in rows:
                    writer.writerow([label, params_path, plate, f"{extra:.6g}", f"{units:.6g}",
                                     f"{residual_mv(params):.6g}", cause]
                                    + [f"{figures[plate, k]:.6f}" for k in TRANSITIONS])


# BUDGET OF PARAMETER FILES

def labelled(words):
    """[(label, path)] from LABEL=PATH words, labels unique."""
    found = []
    for word in words:
        label, equals, path = word.partition("=")
        if not equals or not path or not re.fullmatch(r"[\w.+-]+", label):
            raise BudgetError(f"{word!r} is not LABEL=PATH with a label of letters, digits and _.+-")
        if any(label == other for other, _ in found):
            raise BudgetError(f"label {label} given twice")
        found.append((label, path))
    return found


def run_budgets(files, driver, out):
    driver = Path(driver)
    if not driver.is_file():
        raise BudgetError(f"{driver} is not built (make model)")
    loaded = [(label, path, read_params(path)) for label, path in files]

    jobs = {}
    for label, path, texts in loaded:
        for case, changes in cases(values(texts)).items():
            folder = out / "runs" / label / case
            folder.mkdir(parents=True, exist_ok=True)
            write_params(texts, changes, folder / "model.params")
            jobs[label, case] = folder
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {key: pool.submit(run_model, driver, folder / "model.params", folder) for key, folder in jobs.items()}
        found = {}
        for (label, case), future in futures.items():
            try:
                found[label, case] = fast_errors(*future.result())
            except BudgetError as error:
                raise BudgetError(f"{label}, {case}: {error}") from None

    results = []
    for label, path, texts in loaded:
        errors = {case: found[label, case] for case in cases(values(texts))}
        results.append((label, path, values(texts), budget(errors)))
    return results


# SPREAD OVER MISMATCH SAMPLES

def sample_folders(folder):
    """{corner: [(sample, folder)]} of a run's model folders; a folder with none fails."""
    folder = Path(folder)
    if (folder / "spec" / "model").is_dir():
        folder = folder / "spec" / "model"
    if not folder.is_dir():
        raise BudgetError(f"{folder}: no such folder")
    corners = {}
    for child in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.fullmatch(child.name)
        if child.is_dir() and match:
            corners.setdefault(match[1], []).append((int(match[2]), child))
    if not corners:
        raise BudgetError(f"{folder}: no CORNER_sample_N folders")
    return {corner: sorted(samples) for corner, samples in corners.items()}


def spread(folder):
    """{corner: [(sample, plate, {K: LSB})]} from each sample's transitions."""
    found = {}
    for corner, samples in sample_folders(folder).items():
        for sample, child in samples:
            path = child / "transitions.txt"
            if not path.is_file():
                raise BudgetError(f"{child}: no transitions.txt, so that sample's run failed")
            try:
                errors = fast_errors(*read_transitions(path))
            except BadInput as error:
                raise BudgetError(str(error)) from None
            for plate in PLATES:
                found.setdefault(corner, []).append((sample, plate, {k: errors[plate, k] for k in TRANSITIONS}))
    return found


def extremes(entries, k):
    """(lowest, highest) of transition K over samples and plates, each as (LSB, sample, plate)."""
    figures = [(errors[k], sample, plate) for sample, plate, errors in entries]
    return min(figures), max(figures)


def spread_table(folder, found):
    lines = [f"spread over mismatch samples: {folder}",
             f"  {'corner':<16}{'samples':>8}" + "".join(f"{f'T{k} min':>10}{'at':>6}{f'T{k} max':>10}{'at':>6}"
                                                         for k in TRANSITIONS)]
    for corner, entries in found.items():
        cells = ""
        for k in TRANSITIONS:
            for value, sample, plate in extremes(entries, k):
                cells += f"{signed(value, 4):>10}{f'{sample}{plate}':>6}"
        lines.append(f"  {corner:<16}{len({sample for sample, _, _ in entries}):>8}{cells}")
    lines.append("  LSB; 'at' is the sample and plate")
    return "\n".join(lines) + "\n"


def spread_csv(path, found):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "sample", "plate"] + [f"transition_{k}_lsb" for k in TRANSITIONS])
        for corner, entries in found.items():
            for sample, plate, errors in entries:
                writer.writerow([corner, sample, plate] + [f"{errors[k]:.6f}" for k in TRANSITIONS])


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="error budget of the model's fast transitions 1 and 126")
    parser.add_argument("files", nargs="*", metavar="LABEL=PATH", help="model parameter files")
    parser.add_argument("--out", required=True, type=Path, help="folder for the tables, CSV files and runs")
    parser.add_argument("--samples", type=Path, metavar="DIR", help="a signoff run's model folder of mismatch samples")
    parser.add_argument("--driver", type=Path, default=DRIVER, help="transitions driver, built by make model")
    arguments = parser.parse_args(argv)
    if not arguments.files and arguments.samples is None:
        parser.error("give LABEL=PATH files, --samples DIR or both")

    arguments.out.mkdir(parents=True, exist_ok=True)
    if arguments.files:
        results = run_budgets(labelled(arguments.files), arguments.driver, arguments.out)
        text = "\n".join(budget_table(label, path, params, rows) for label, path, params, rows in results)
        (arguments.out / "budget.txt").write_text(text)
        budget_csv(arguments.out / "budget.csv", results)
        print(text)
    if arguments.samples is not None:
        found = spread(arguments.samples)
        text = spread_table(arguments.samples, found)
        (arguments.out / "spread.txt").write_text(text)
        spread_csv(arguments.out / "spread.csv", found)
        print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BudgetError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
