# ----------------------------------------------------------------------------
# bonds.py  Bond sweep document from the sweep runs
# ----------------------------------------------------------------------------
"""Writes doc/bonds.rst from the runs of make bonds.

The document is written whenever every input reads, and the script then
exits with 1 if a figure is missing or the ground bonds hold below 0.5 nH,
so that make bonds fails on either.
"""

from __future__ import annotations

import argparse
import importlib.util
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROGRAM = "doc/bonds.py"


def module(name: str, path: str):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


generator = module("bonds", "benches/bonds.py")
crossings = module("crossings_doc", "doc/crossings.py")

LABELS = {"stab.k_min": "K", "s11.s11_tol_db": "S11", "core.s21_min_db": "S21"}
EXTRACTIONS = {"c": "capacitance only", "rc": "resistance and capacitance"}


def fail(message: str) -> None:
    raise SystemExit(f"{PROGRAM}: {message}")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_config(folder: Path, name: str) -> dict:
    path = generator.config_path(folder, name)
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    if text != generator.toml_text(generator.configuration(name)):
        fail(f"{path} is not what benches/bonds.py writes now; run make bonds again")
    return tomllib.loads(text)


def git(*words: str) -> str:
    try:
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=False)
    except OSError as error:
        fail(f"git did not start: {error}")
    if done.returncode:
        fail(f"git {' '.join(words)} exited with {done.returncode}: {done.stderr.strip()}")
    return done.stdout


def tree_state(written: Path) -> dict:
    """HEAD and the paths that differ from it, the document itself left out."""
    skip = written.resolve()
    changed = []
    for line in git("status", "--porcelain=v1", "--untracked-files=all").splitlines():
        path = line[3:].split(" -> ")[-1]
        if (ROOT / path).resolve() != skip:
            changed.append(path)
    return {"commit": git("rev-parse", "HEAD").strip(), "changed": changed}


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------
def view_text(config: dict, netlists: set[str], core_drawn: bool = False) -> str:
    """The netlist that a run's figures came from, as the values name it.

    A configuration of kind models names its figures "schematic" whenever a
    cell stays schematic, so the sweep's own view of the core decides there.
    """
    if not netlists:
        return "no netlist, since the run gave no figure"
    words = []
    for netlist in sorted(netlists):
        if netlist == "schematic" and core_drawn and config.get("kind") == "models":
            words.append("the extracted core (capacitance only) with the schematics of the other cells")
        elif netlist == "schematic":
            words.append("the core's schematic and those of the other cells")
        elif netlist == "layout":
            cores = [cell for cell in config.get("cell", []) if cell.get("name") == "sopla_core"]
            parasitics = cores[0].get("parasitics", "c") if cores else "c"
            words.append(f"the extracted core ({EXTRACTIONS.get(parasitics, parasitics)}) "
                         "with the schematics of the other cells")
        else:
            words.append(f"the netlist {netlist!r}")
    return " and ".join(words)


def figure_text(row: dict, value) -> str:
    if value is None:
        return "no value"
    return f"{value:.4g}" + ("" if generator.holds(row, value) else " (missed)")


def held_text(entries: list[tuple[dict, object]]) -> str:
    if any(value is None for _, value in entries):
        return "no value"
    return "yes" if all(generator.holds(row, value) for row, value in entries) else "no"


def passives(corner: dict) -> str:
    return f"R {corner['res']}, C {corner['cap']}" if "res" in corner else "typical"


def paragraph(text: str) -> list[str]:
    return textwrap.wrap(text, 78) + [""]


def section(number: str, title: str) -> list[str]:
    heading = f"{number}. {title}"
    return [heading, "=" * len(heading), ""]


def pick_text(sweep: str, held: float | None, unit: str) -> str:
    about = generator.SWEEPS[sweep]["about"]
    if held is None:
        return (f"No swept value of the {about} holds every row at every corner, "
                "so no largest passing inductance is given.")
    return (f"The largest inductance of the {about} at which every row holds at every "
            f"corner, and at every smaller swept value, is {held:g} {unit}.")


def source_text(sweep: str, views: dict) -> str:
    """Which netlist each figure of a sweep came from."""
    parts = []
    for name, setup in generator.CONFIGS.items():
        labels = [LABELS[figure] for figure, sweeps in generator.FIGURES.items()
                  if sweep in sweeps and figure.split(".", 1)[0] in setup["benches"]]
        if labels:
            parts.append((" and ".join(labels), views[name]))
    if len({view for _, view in parts}) == 1:
        return f"Every figure comes from {parts[0][1]}."
    (labels, view), *rest = parts
    return f"{labels} come from {view}" + "".join(f", and {more} from {other}" for more, other in rest) + "."


def first_miss(sweep: str, rows: list[dict], values: dict, inductance) -> str:
    """The rows and corners that fail at the smallest swept value that fails."""
    for value in sorted(generator.SWEEPS[sweep]["values"]):
        missed: dict[str, list[str]] = {}
        for corner in generator.swept_corners(sweep):
            if corner["value"] != value:
                continue
            for row in rows:
                if corner["name"] not in row["corners"]:
                    continue
                found = values.get((row["name"], corner["name"]))
                if found is None or not generator.holds(row, found[0]):
                    missed.setdefault(row["name"], []).append(corner["base"])
        if missed:
            parts = [f"{name} at {', '.join(corners)}" for name, corners in missed.items()]
            return f"The first failure is at {inductance(value):g} nH: {'; '.join(parts)}."
    return ""


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
def sweep_table(sweep: str, rows: list[dict], values: dict, inductance) -> list[str]:
    figures = [figure for figure, sweeps in generator.FIGURES.items() if sweep in sweeps]
    by_figure = {row["figure"]: row for row in rows if row["name"].endswith(f"_{sweep}")}
    header = ["Bond (nH)", "Corner"]
    for figure in figures:
        unit = by_figure[figure].get("unit")
        header.append(LABELS[figure] + (f" ({unit})" if unit else ""))
    body = []
    for corner in generator.swept_corners(sweep):
        entries = []
        for figure in figures:
            row = by_figure[figure]
            found = values.get((row["name"], corner["name"]))
            entries.append((row, None if found is None else found[0]))
        body.append([f"{inductance(corner['value']):g}", corner["base"]]
                    + [figure_text(row, value) for row, value in entries] + [held_text(entries)])
    return crossings.table(header + ["Held"], body)


def document(configs: dict, values: dict, state: dict, command: str) -> tuple[str, list[str]]:
    rows = [row for config in configs.values() for row in config["spec"]]
    corners = {corner["name"]: corner for config in configs.values() for corner in config["corner"]}
    views = {name: view_text(config, {netlist for (row, _), (_, netlist) in values.items()
                                      if row in {entry["name"] for entry in config["spec"]}},
                             "BONDS_SCHEMATIC" not in command)
             for name, config in configs.items()}
    benches = {name: " and ".join(generator.CONFIGS[name]["benches"]) for name in configs}
    ground = generator.largest_held(generator.sweep_points("ground", rows, values))
    scale = generator.INPUT_BOND_NH
    input_held = generator.largest_held(generator.sweep_points("input", rows, values))
    missing = sum(value is None for sweep in generator.SWEEPS
                  for entries in generator.sweep_points(sweep, rows, values).values()
                  for _, value in entries)

    changed = state["changed"]
    tree = "clean" if not changed else "local changes to " + ", ".join(changed)
    lines = [
        "=================",
        "SOPLA Bond Sweeps",
        "=================",
        "",
        f".. Generated by doc/bonds.py from the runs of ``{command}`` on commit",
        f".. {state['commit']}. Do not edit.",
        "",
    ]
    lines += paragraph(
        "SOPLA sits in its package with a bond of 0.1 ohm on every supply and ground pin. "
        "The stage's ground vssa, the load's ground vssl and the buffer's ground vssb each "
        "reach the board's ground through a bond of inductance lgnd, and CT's own ground vssi "
        f"through two bonds of {generator.INPUT_BOND_NH:g} nH in all, scaled by tbi. The "
        "testbenches take lgnd at 0.5 nH, the datasheet's double bonds, and the ground-return "
        "rows at the datasheet's largest ground bond, ground_bond_max of the fixture. Each "
        "ground pin must take at least "
        f"{generator.REQUIRED_NH:g} nH. The sweeps below move lgnd from "
        f"{min(generator.SWEEPS['ground']['values']):g} to "
        f"{max(generator.SWEEPS['ground']['values']):g} nH, and the input ground's bond from "
        f"{min(generator.SWEEPS['input']['values']) * scale:g} to "
        f"{max(generator.SWEEPS['input']['values']) * scale:g} nH, at the corners that bound "
        "stability, gain and input match. They are judged against copies of the "
        "specification's rows and are not part of CI.")
    lines += paragraph("The runs behind this document are identified below.")
    lines += crossings.table(["Item", "Value"], [
        ["Generated by", PROGRAM],
        ["Command", command],
        ["Commit", state["commit"]],
        ["Work tree", tree],
    ] + [[f"Figures of {benches[name]}", views[name]] for name in configs])

    lines += section("1", "Corners")
    lines += paragraph("Each swept corner is one of the locked corners below with the swept "
                       "bond added as a parameter, lgnd_sweep in henries or tbi_sweep as a "
                       "scale, which the testbenches take in place of their own bond values.")
    corner_rows = []
    for base, bound in generator.WORST.items():
        locked = next(entry for entry in corners.values() if entry["name"].startswith(f"{base}_"))
        corner_rows.append([base, locked["process"], f"{locked['vdd']:g}", f"{locked['temp']:g}",
                            passives(locked), bound])
    lines += crossings.table(["Corner", "Transistors", "Supply (V)", "Temp. (C)", "Passives",
                              "Worst for"], corner_rows)

    lines += section("2", "Rows")
    lines += paragraph("The swept figures are judged by the specification's rows below, "
                       "held at every swept corner.")
    row_rows = [[row["name"], row["figure"], crossings.limit_text(row), row.get("unit", ""),
                 generator.SWEEPS[row["name"].rsplit("_", 1)[1]]["about"]] for row in rows]
    lines += crossings.table(["Row", "Figure", "Limit", "Unit", "Swept"], row_rows)

    lines += section("3", "Ground bonds of the stage, the load and the buffer")
    lines += paragraph("The figures against the inductance of each of the vssa, vssl and vssb "
                       f"bonds are given below, with the input ground's bond at "
                       f"{generator.INPUT_BOND_NH:g} nH. A value marked "
                       "missed fails its row, and no value means that the run gave no figure. "
                       + source_text("ground", views))
    lines += sweep_table("ground", rows, values, lambda value: value)
    lines += paragraph(" ".join(filter(None, [
        pick_text("ground", ground, "nH"),
        first_miss("ground", rows, values, lambda value: value),
        f"That meets the required {generator.REQUIRED_NH:g} nH."
        if ground is not None and ground >= generator.REQUIRED_NH
        else f"The required {generator.REQUIRED_NH:g} nH is not met."])))

    lines += section("4", "Input ground bond")
    lines += paragraph("The input match against the inductance of the vssi bond is given below, "
                       "with the stage's, the load's and the buffer's bonds at 0.5 nH. The passive extremes "
                       "move the vssi bond by 10% about each swept value. "
                       + source_text("input", views))
    lines += sweep_table("input", rows, values, lambda value: value * scale)
    lines += paragraph(" ".join(filter(None, [
        pick_text("input", None if input_held is None else input_held * scale, "nH"),
        first_miss("input", rows, values, lambda value: value * scale)])))

    lines += section("5", "Run")
    lines += paragraph(
        f"The figures were made by ``{command}``. It writes the configurations with "
        "``python3 benches/bonds.py`` into ``build/bonds/``, runs each with ``signoff sim``, "
        "one ngspice thread a run, and reads the figures from the "
        "``spec/values.csv`` of each run.")
    problems = []
    if missing:
        problems.append(f"no value for {missing} of the swept figures")
    if ground is None or ground < generator.REQUIRED_NH:
        problems.append(f"the ground bonds hold below {generator.REQUIRED_NH:g} nH")
    return "\n".join(lines), problems


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the bond sweep document.")
    parser.add_argument("--configs", type=Path, required=True, help="folder of the configurations")
    parser.add_argument("--runs", type=Path, required=True, help="folder of the runs")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--command", default="make bonds")
    options = parser.parse_args(argv)

    configs = {name: read_config(options.configs, name) for name in generator.CONFIGS}
    values = {}
    for name, config in configs.items():
        names = {row["name"] for row in config["spec"]}
        values |= generator.read_values(options.runs / name / "spec" / "values.csv", names)
    text, problems = document(configs, values, tree_state(options.out), options.command)
    options.out.write_text(text)
    print(f"wrote {options.out}")
    if problems:
        print(f"{PROGRAM}: {'; '.join(problems)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
