import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
DESIGN = "lavra_ctrl"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
PERIODS = {200: 5.0, 250: 4.0}
PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Endcap cell")


class ReportError(Exception):
    pass


# REPORT READING
def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise ReportError(f"no {what} line")
    return int(counts[-1])


def route_violations(log):
    return last_count(log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                      "detailed route violation count")


def antenna_violations(log):
    return last_count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$",
                      "antenna check")


def klayout_violations(log):
    return last_count(log, r"^Number of DRC errors: (\d+)\s*$", "KLayout DRC total")


def one_number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{len(found)} {what} lines, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"garbled {what}: {found[0]!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {found[0]}, so nothing was timed")
    return value


def read_sta(log):
    """Setup and hold slack and the electrical violations of one STA log."""
    warnings = re.findall(r"^Warning: There (?:is|are) \d+ .*$", log, re.MULTILINE)
    if warnings:
        raise ReportError("constraints incomplete: " + "; ".join(warnings))
    electrical = 0
    for check in ("slew", "capacitance", "fanout"):
        electrical += int(one_number(log, rf"^max {check} violations (\S+)\s*$",
                                     f"max {check} violations"))
    return {
        "setup": one_number(log, r"^worst slack max (\S+)\s*$", "worst setup slack"),
        "hold": one_number(log, r"^worst slack min (\S+)\s*$", "worst hold slack"),
        "electrical": electrical,
    }


def read_cells(log):
    """Instance count and area without physical-only cells, from the final cell type report."""
    start = log.rfind("Cell type report:")
    if start < 0:
        raise ReportError("no cell type report")
    rows = {}
    for line in log[start:].splitlines()[1:]:
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$", line)
        if not match:
            break
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows:
        raise ReportError("cell type report has no total")
    cells, area = rows["Total"]
    for name in PHYSICAL_ONLY:
        count, size = rows.get(name, (0, 0.0))
        cells -= count
        area -= size
    if cells <= 0 or area <= 0:
        raise ReportError(f"cell type report leaves {cells} cells and {area} um2")
    return cells, area


def figures(route_log, final_log, drc_log, sta_logs):
    """The bench's figures. sta_logs maps (corner, MHz) to the text of its STA log."""
    timed = {key: read_sta(text) for key, text in sta_logs.items()}
    for corner in LIBERTY:
        for mhz in PERIODS:
            if (corner, mhz) not in timed:
                raise ReportError(f"no STA log for the {corner} corner at {mhz} MHz")
    cells, area = read_cells(final_log)
    parts = {
        "route": route_violations(route_log),
        "antenna": antenna_violations(route_log),
        "klayout": klayout_violations(drc_log),
        "electrical": sum(timed[corner, 200]["electrical"] for corner in LIBERTY),
    }
    return {
        "violations": sum(parts.values()),
        "setup_slack_ns": min(timed[corner, 200]["setup"] for corner in LIBERTY),
        "hold_slack_ns": min(timed[corner, 200]["hold"] for corner in LIBERTY),
        "setup_slack_250_ns": min(timed[corner, 250]["setup"] for corner in LIBERTY),
        "area_um2": area,
        "cells": cells,
        "parts": parts,
        "timed": timed,
    }


# RUNS
def run(command, log, env):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
        except OSError as error:
            raise ReportError(f"cannot start {command[0]}: {error.strerror}") from None
    if result.returncode != 0:
        raise ReportError(f"{command[0]} exited with {result.returncode}, see {log}")
    return read_text(log)


def main():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    work = os.path.join(os.path.abspath(base), "orfs")
    stage = os.path.join(PLATFORM, DESIGN, "base")
    results = os.path.join(work, "results", stage)
    logs = os.path.join(work, "logs", stage)

    # yosys-abc hangs with a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp")
    start = time.monotonic()
    try:
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)

        # STOCK FLOW
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}",
             f"WORK_HOME={work}", "finish"], os.path.join(work, "flow.log"), env)

        # LAYOUT RULES
        # The kit's minimal deck without its global density rules, which only a
        # chip's fill can meet.
        drc_log = run(["klayout", "-zz",
                       "-rd", f"in_gds={os.path.join(results, '6_final.gds')}",
                       "-rd", f"report_file={os.path.join(work, 'drc.lyrdb')}",
                       "-rd", "densityRules=false",
                       "-r", os.path.join(flow_home, "platforms", PLATFORM, "drc", "sg13g2_minimal.lydrc")],
                      os.path.join(work, "drc.log"), env)
        if not os.path.isfile(os.path.join(work, "drc.lyrdb")):
            raise ReportError("KLayout wrote no report")

        # TIMING, ONE CORNER AT A TIME
        sta_logs = {}
        for corner, liberty in LIBERTY.items():
            for mhz, period in PERIODS.items():
                sta_env = dict(env,
                               LAVRA_LIBERTY=os.path.join(flow_home, "platforms", PLATFORM, "lib", liberty),
                               LAVRA_ODB=os.path.join(results, "6_final.odb"),
                               LAVRA_SPEF=os.path.join(results, "6_final.spef"),
                               LAVRA_SDC=os.path.join(FLOW, f"{DESIGN}.sdc"),
                               LAVRA_PERIOD=str(period))
                sta_logs[corner, mhz] = run(
                    ["openroad", "-exit", "-no_init", "-threads", "2", os.path.join(FLOW, "sta.tcl")],
                    os.path.join(work, f"sta_{corner}_{mhz}.log"), sta_env)

        values = figures(read_text(os.path.join(logs, "5_2_route.log")),
                         read_text(os.path.join(logs, "6_report.log")),
                         drc_log, sta_logs)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"flow and STA took {time.monotonic() - start:.0f} s in {work}")
    for (corner, mhz), timed in sorted(values["timed"].items()):
        print(f"{corner} corner at {mhz} MHz: setup {timed['setup']:.3f} ns, hold {timed['hold']:.3f} ns")
    print("violations from route {route}, antenna {antenna}, KLayout {klayout}, "
          "slew, capacitance and fanout {electrical}".format(**values["parts"]))
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"setup_slack_250_ns = {values['setup_slack_250_ns']:.3f}")
    print(f"area_um2 = {values['area_um2']:.1f}")
    print(f"cells = {values['cells']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
