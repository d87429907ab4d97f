# ----------------------------------------------------------------------------
# bonds.py  Ground-bond sweep configurations and their reading
# ----------------------------------------------------------------------------
"""Writes the sign-off configurations of the bond sweeps into build/bonds/.

CI runs every configuration in signoff/, so these are generated at run time
and never committed. Each swept corner is a locked worst corner with one
more parameter, lgnd_sweep or tbi_sweep, which the benches read in place of
their own bond values. The rows are copies of the locked rows of the swept
figures, held at the swept corners alone. The configurations take names of
their own, so that no open item of signoff/pending applies to them.
"""

from __future__ import annotations

import argparse
import csv
import importlib.util
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROGRAM = "bonds"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
WORST = {
    "ff_cold": "K",
    "ss_cold": "gain and S11",
    "ss_hot":  "gain and S11",
}

# A configuration must name a typical corner, so the locked one is carried,
# though no row holds at it and no bench runs there.
TYPICAL = "tt"

# least inductance that each of the stage's and the buffer's ground pins must take
REQUIRED_NH = 0.5

# The input ground's bond is two bonds, 0.5 nH in the fixture, which its scale multiplies.
INPUT_BOND_NH = 0.5

SWEEPS = {
    "ground": {"param": "lgnd_sweep", "tag": "l", "values": (0.25, 0.5, 0.6, 0.75, 1.0, 1.5, 2.0),
               "scale": 1e-9, "about": "ground bonds of the stage, the load and the buffer"},
    "input":  {"param": "tbi_sweep", "tag": "bi", "values": (0.5, 1.0, 1.5, 2.0, 3.0),
               "scale": 1.0, "about": "input ground's bond"},
}

# name, locked configuration and benches of each generated configuration
CONFIGS = {
    "sopla_bonds":      {"project": "signoff/sopla.toml", "benches": ("stab", "s11")},
    "sopla_core_bonds": {"project": "signoff/sopla_core.toml", "benches": ("core",)},
}

# swept figures, each judged as the locked row that holds it at every corner
FIGURES = {
    "stab.k_min":      ("ground",),
    "s11.s11_tol_db":  ("ground", "input"),
    "core.s21_min_db": ("ground",),
}


def fail(message: str) -> None:
    raise SystemExit(f"{PROGRAM}: {message}")


def value_tag(value: float) -> str:
    return f"{value:g}".replace(".", "p")


def swept_corners(sweep: str) -> list[dict]:
    """Name, worst corner and swept value of each corner of a sweep."""
    entry = SWEEPS[sweep]
    return [{"name": f"{base}_{entry['tag']}{value_tag(value)}", "base": base,
             "sweep": sweep, "value": value}
            for value in entry["values"] for base in WORST]


def all_corners() -> list[dict]:
    return [corner for sweep in SWEEPS for corner in swept_corners(sweep)]


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------
def corner_entry(locked: dict, corner: dict) -> dict:
    if "params" in locked:
        fail(f"the locked corner {locked['name']} already sets parameters")
    sweep = SWEEPS[corner["sweep"]]
    value = float(f"{corner['value'] * sweep['scale']:.6g}")
    entry = {key: item for key, item in locked.items() if key != "name"}
    return {"name": corner["name"]} | entry | {"params": {sweep["param"]: value}}


def deck_reads(deck: Path, param: str) -> bool:
    """Whether a deck names a parameter on a line that is not a comment."""
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        fail(f"cannot read {deck}: {error.strerror}")
    word = re.compile(rf"\b{re.escape(param)}\b")
    return any(word.search(line) for line in lines if not line.lstrip().startswith("*"))


def check_hooks(benches: dict[str, dict]) -> None:
    """Every swept bench reads the parameter of each of its sweeps.

    A corner parameter that no line reads is a .param that changes nothing,
    and the bench would print its own bond's figures at every swept corner.
    """
    for figure, sweeps in FIGURES.items():
        bench = benches.get(figure.split(".", 1)[0])
        if bench is None:
            continue
        for sweep in sweeps:
            param = SWEEPS[sweep]["param"]
            if not deck_reads(ROOT / bench["deck"], param):
                fail(f"{bench['deck']} reads no {param}, so the {SWEEPS[sweep]['about']} "
                     "would not move in it")


def locked_row(files: list[tuple[Path, dict]], figure: str) -> dict:
    """The locked row that holds a figure at every corner."""
    found = [row for _, data in files for row in data.get("spec", [])
             if row["figure"] == figure and "corners" not in row and "samples" not in row
             and not row.get("stretch")]
    if len(found) != 1:
        fail(f"{len(found)} rows hold {figure} at every corner, where one is expected")
    if "min" not in found[0] and "max" not in found[0]:
        fail(f"row {found[0]['name']} of {figure} has no limit")
    return found[0]


def sweep_rows(files: list[tuple[Path, dict]], benches: tuple[str, ...]) -> list[dict]:
    rows = []
    for figure, sweeps in FIGURES.items():
        if figure.split(".", 1)[0] not in benches:
            continue
        locked = locked_row(files, figure)
        for sweep in sweeps:
            copy = {key: item for key, item in locked.items() if key in ("figure", "min", "max", "unit")}
            rows.append({"name": f"{locked['name']}_{sweep}"} | copy | {
                "corners": [corner["name"] for corner in swept_corners(sweep)],
                "reason": f"the {SWEEPS[sweep]['about']} swept at the worst corners",
                "about": f"{locked['about']}; {SWEEPS[sweep]['about']} swept",
            })
    return rows


def configuration(name: str) -> dict:
    setup = CONFIGS[name]
    files = crossings.sources(ROOT / setup["project"], PROGRAM)
    merged: dict = {}
    for _, data in files:
        for key, value in data.items():
            if key in ("cell", "bench"):
                merged.setdefault(key, []).extend(value)
            elif key not in ("spec", "corner", "include", "fault", "rebuilt", "name"):
                merged.setdefault(key, value)

    locked = {corner["name"]: corner for _, data in files for corner in data.get("corner", [])}
    missing = sorted((set(WORST) | {TYPICAL}) - set(locked))
    if missing:
        fail(f"{setup['project']} has no corner {', '.join(missing)}")

    benches = {bench["name"]: bench for bench in merged.pop("bench", [])}
    absent = [bench for bench in setup["benches"] if bench not in benches]
    if absent:
        fail(f"{setup['project']} has no bench {', '.join(absent)}")

    check_hooks({bench: benches[bench] for bench in setup["benches"]})
    rows = sweep_rows(files, setup["benches"])
    used = {corner for row in rows for corner in row["corners"]}
    corners = [locked[TYPICAL]] + [corner_entry(locked[corner["base"]], corner)
                                   for corner in all_corners() if corner["name"] in used]
    return {"name": name} | merged | {
        "corner": corners,
        "bench": [benches[bench] for bench in setup["benches"]],
        "spec": rows,
    }


def toml_text(data: dict) -> str:
    plain = {key: value for key, value in data.items()
             if not isinstance(value, dict)
             and not (isinstance(value, list) and value and all(isinstance(item, dict) for item in value))}
    lines = [
        f"# Generated by benches/bonds.py from {CONFIGS[data['name']]['project']} and the files",
        "# that it includes. Do not edit, and do not copy into signoff/.",
        "",
    ]
    lines += [f"{key} = {crossings.value_text(value, PROGRAM)}" for key, value in plain.items()] + [""]
    for key, value in data.items():
        if key in plain:
            continue
        if isinstance(value, dict):
            lines += crossings.table_text(f"[{key}]", value, PROGRAM)
        else:
            for entry in value:
                lines += crossings.table_text(f"[[{key}]]", entry, PROGRAM)
    text = "\n".join(lines)

    # the text must read back as exactly the configuration meant
    if tomllib.loads(text) != data:
        fail(f"the written configuration {data['name']} does not read back as meant")
    return text


def config_path(folder: Path, name: str) -> Path:
    return folder / f"{name}.toml"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def read_values(path: Path, names: set[str]) -> dict[tuple[str, str], tuple[float, str]]:
    """(value, netlist) by row and corner from a run's spec/values.csv."""
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    lines = list(csv.DictReader(text.splitlines()))
    header = text.splitlines()[0].split(",") if text.strip() else []
    if header != ["row", "where", "value", "unit", "netlist"]:
        fail(f"{path}: expected the columns row, where, value, unit, netlist")

    values = {}
    for number, line in enumerate(lines, start=2):
        key = (line["row"], line["where"])
        if line["row"] not in names:
            fail(f"{path}:{number}: row {line['row']!r} is not in the configuration")
        if key in values:
            fail(f"{path}:{number}: a second value of row {key[0]} at {key[1]}")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            fail(f"{path}:{number}: garbled value {line['value']!r}")
        values[key] = (value, line["netlist"])
    return values


def holds(row: dict, value) -> bool:
    """Whether a figure is a number within the row's limits; anything else fails."""
    if "min" not in row and "max" not in row:
        fail(f"row {row.get('name', '?')} has no limit")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return False
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def largest_held(points: dict[float, list[tuple[dict, object]]]) -> float | None:
    """The largest swept value up to which every row holds, or None.

    points maps each swept value to its (row, figure) pairs. A value with no
    pairs, or above one that fails, does not count.
    """
    held = None
    for value in sorted(points):
        entries = points[value]
        if not entries or not all(holds(row, figure) for row, figure in entries):
            break
        held = value
    return held


def sweep_points(sweep: str, rows: list[dict],
                 values: dict[tuple[str, str], tuple[float, str]]) -> dict[float, list[tuple[dict, object]]]:
    """(row, figure) pairs of every swept value, None where the run gave no figure."""
    points: dict[float, list[tuple[dict, object]]] = {}
    for corner in swept_corners(sweep):
        entries = points.setdefault(corner["value"], [])
        for row in rows:
            if corner["name"] in row["corners"]:
                found = values.get((row["name"], corner["name"]))
                entries.append((row, None if found is None else found[0]))
    return points


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the bond sweep configurations.")
    parser.add_argument("--out", type=Path, required=True, help="folder of the configurations")
    options = parser.parse_args(argv)
    options.out.mkdir(parents=True, exist_ok=True)
    for name in CONFIGS:
        path = config_path(options.out, name)
        path.write_text(toml_text(configuration(name)))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
