import argparse
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = ["model/lavra_model.sv", "model/lavra_model_core.sv", "model/lavra_model_params.sv"]
RTL = ["rtl/lavra_sar.sv", "rtl/lavra_ctrl.sv"]
PARAMS = "tests/cases/model_nominal.params"
BENCHES = {
    "bench": ("lavra_logic_tb", ("failures", "checks")),
    "reset": ("lavra_reset_tb", ("unknown_outputs",)),
}


class BenchError(Exception):
    pass


# LOG READING
def read_figures(text, names):
    """Each named count from its one 'name = N' line of a testbench's output."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=(.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{len(found)} '{name} =' lines, expected one")
        number = found[0].strip()
        if not re.fullmatch(r"\d+", number):
            raise BenchError(f"garbled {name}: {number!r}")
        values[name] = int(number)
    if "checks" in values:
        if values["checks"] == 0:
            raise BenchError("the bench made no checks")
        if values.get("failures", 0) > values["checks"]:
            raise BenchError(f"{values['failures']} failures in {values['checks']} checks")
    return values


def read_run(text, returncode, names):
    """Figures of a finished simulation; a simulation that stopped or crashed has none."""
    if returncode != 0:
        raise BenchError(f"vvp exited with {returncode}")
    if not re.search(r"^\S+: \$finish called at ", text, re.MULTILINE):
        raise BenchError("the simulation did not reach $finish")
    return read_figures(text, names)


# SIMULATION
def compile_bench(top, sources, work):
    """A fresh iverilog build, so a patched copy of the RTL is always the one simulated."""
    target = os.path.join(work, f"{top}.vvp")
    if os.path.exists(target):
        os.remove(target)
    command = ["iverilog", "-g2012", "-s", top, "-o", target] + sources
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog did not run: {error}") from None
    if result.returncode != 0 or not os.path.isfile(target):
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return target


def run_bench(which, work):
    top, names = BENCHES[which]
    start = time.monotonic()
    target = compile_bench(top, MODEL + RTL + [f"tests/rtl/{top}.sv"], work)
    log = os.path.join(work, f"{top}.log")
    try:
        result = subprocess.run(["vvp", "-n", target, f"+params={PARAMS}"], cwd=ROOT, capture_output=True,
                                text=True)
    except OSError as error:
        raise BenchError(f"vvp did not run: {error}") from None
    text = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(text)
    for line in [line for line in text.splitlines() if line.startswith("FAIL")][:10]:
        print(f"{top}: {line}", file=sys.stderr)
    try:
        values = read_run(text, result.returncode, names)
    except BenchError as error:
        raise BenchError(f"{top}: {error} (log {log})") from None
    print(f"{top}: {time.monotonic() - start:.1f} s, log {log}")
    return values


def main():
    parser = argparse.ArgumentParser(description="LAVRA logic bench and reset test around the model")
    parser.add_argument("which", nargs="?", choices=sorted(BENCHES), help="one testbench; both without it")
    parser.add_argument("--check", action="store_true", help="exit 1 when a figure is not zero")
    args = parser.parse_args()

    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    values = {}
    try:
        for which in [args.which] if args.which else ["bench", "reset"]:
            values.update(run_bench(which, work))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    if args.check and (values.get("failures", 0) or values.get("unknown_outputs", 0)):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
