import argparse
import json
import tomllib
from pathlib import Path

CONFIG = Path("signoff/lavra.toml")
BENCHES = ("gate", "comparator", "trim", "noise")

# CROSSINGS OF THE SPECIFICATION'S RANGES
# Each is a locked corner with some of its conditions moved. The slow_cold corner is itself the
# slow and cold crossing. The design has no HBT, so hbt stays with the transistors' side.
CROSSINGS = {
    "fast_hot_low": ("fast_hot", {"vdd": 1.08, "params": {"vddd": 1.08}}),
    "slow_cold_bcs": ("slow_cold", {"res": "bcs", "cap": "bcs"}),
    "fast_hot_wcs": ("fast_hot", {"res": "wcs", "cap": "wcs"}),
    "slow_hot": ("slow_cold", {"temp": 85}),
    "fast_cold": ("fast_hot", {"temp": 0}),
}


def literal(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(literal(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {literal(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def lines(entries):
    return [f"{key} = {literal(value)}" for key, value in entries.items()]


def table(header, entries):
    return "\n".join([header] + lines(entries)) + "\n"


def main(target, names=BENCHES):
    project = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(Path(project["include"]).read_text())

    # CORNERS
    corners = {corner["name"]: corner for corner in limits["corner"]}
    for name, (base, changes) in CROSSINGS.items():
        corner = dict(corners[base], name=name)
        corner["params"] = dict(corner.get("params", {}), **changes.get("params", {}))
        corner.update({key: value for key, value in changes.items() if key != "params"})
        corners[name] = corner

    # ROWS OF THESE BENCHES
    rows = [row for row in limits.get("spec", []) + project.get("spec", [])
            if row["figure"].split(".")[0] in names]
    benches = [bench for bench in project["bench"] if bench["name"] in names]
    lacking = [name for name in names if name not in {bench["name"] for bench in benches}]
    if lacking:
        raise SystemExit(f"crossings: {CONFIG} has no bench {', '.join(lacking)}")

    parts = ["\n".join(lines({"kind": limits["kind"], "kit": limits["kit"]})) + "\n",
             table("[models]", limits["models"]),
             table("[spice]", project["spice"])]
    parts += [table("[[corner]]", corner) for corner in corners.values()]
    parts += [table("[[cell]]", cell) for cell in project["cell"]]
    parts += [table("[[bench]]", bench) for bench in benches]
    parts += [table("[[spec]]", row) for row in rows]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(parts))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="writes a configuration with the crossings as extra corners")
    parser.add_argument("target", nargs="?", type=Path, default=Path("build/crossings/crossings.toml"))
    parser.add_argument("--bench", action="append", metavar="NAME",
                        help=f"a bench to carry, in place of {', '.join(BENCHES)}; give it once for each")
    arguments = parser.parse_args()
    main(arguments.target, tuple(arguments.bench) if arguments.bench else BENCHES)
