# ----------------------------------------------------------------------------
# crossings.py  Crossing document from the crossing run's report
# ----------------------------------------------------------------------------
"""Writes doc/crossings.rst from a run of the generated crossing configuration.

Reads the configuration, its report.json and the spec/values.csv beside it.
Values and verdicts are those of the report. Any missing file, unknown row or
row without a verdict stops the script.
"""

from __future__ import annotations

import argparse
import csv
import importlib.util
import json
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

STATUS = {"pass": "met", "fail": "missed", "error": "no value"}


def fail(message: str, program: str = "doc/crossings.py") -> None:
    raise SystemExit(f"{program}: {message}")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_config(path: Path, program: str = "doc/crossings.py") -> dict:
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}", program)
    except tomllib.TOMLDecodeError as error:
        fail(f"{path}: {error}", program)


def read_report(path: Path, program: str = "doc/crossings.py") -> dict:
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}", program)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        fail(f"{path}: not JSON: {error}", program)
    if not isinstance(report, dict) or "verdict" not in report \
            or not isinstance(report.get("checks"), dict) or "spec" not in report["checks"]:
        fail(f"{path}: no verdict or no spec check", program)
    return report


def value_rows(path: Path, names: set[str],
               program: str = "doc/crossings.py") -> list[tuple[str, str, float]]:
    """(row, where, value) of every line of a spec/values.csv, in its order."""
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}", program)
    rows = list(csv.DictReader(text.splitlines()))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        fail(f"{path}: expected the columns row, where, value, unit, netlist", program)
    values = []
    for number, row in enumerate(rows, start=2):
        if row["row"] not in names:
            fail(f"{path}:{number}: row {row['row']!r} is not in the configuration", program)
        try:
            values.append((row["row"], row["where"], float(row["value"])))
        except (TypeError, ValueError):
            fail(f"{path}:{number}: garbled value {row['value']!r}", program)
    return values


def read_values(path: Path, names: set[str]) -> dict[tuple[str, str], float]:
    return {(row, where): value for row, where, value in value_rows(path, names)}


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def table(header: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def limit_text(row: dict) -> str:
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def passives(corner: dict) -> str:
    if "res" not in corner:
        return "typical"
    return f"R {corner['res']}, C {corner['cap']}"


def coil(corner: dict) -> str:
    tld = corner.get("params", {}).get("tld")
    return "nominal" if tld is None else f"{(tld - 1) * 100:+.0f}%"


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
def document(config: dict, report: dict, values: dict, command: str) -> str:
    corners = [corner["name"] for corner in config["corner"]]
    spec_check = report["checks"]["spec"]
    items = {item["name"]: item for item in spec_check["items"]}

    # base rows in order, with their copies by corner
    rows: dict[str, dict] = {}
    for row in config["spec"]:
        corner = row["corners"][0]
        base = row["name"][: -len(corner) - 1]
        if row["name"] != f"{base}_{corner}" or corner not in corners:
            fail(f"row {row['name']!r} is not named ROW_CORNER")
        entry = rows.setdefault(base, {"row": row, "at": {}})
        entry["at"][corner] = row["name"]
        if not row.get("stretch") and row["name"] not in items:
            fail(f"the report has no verdict on row {row['name']!r}")

    def cell(name: str, stretch: bool) -> str:
        value = values.get((name, config_corner[name]))
        if stretch:
            return "no value" if value is None else f"{value:.4g}"
        status = items[name]["status"]
        if status not in STATUS:
            fail(f"row {name!r} has the status {status!r}")
        if status == "error":
            return "no value"
        if value is None:
            fail(f"row {name!r} is {status} in the report but has no value")
        return f"{value:.4g}" if status == "pass" else f"{value:.4g} (missed)"

    config_corner = {row["name"]: row["corners"][0] for row in config["spec"]}

    lines = [
        "===================",
        "SOPLA Crossing Runs",
        "===================",
        "",
        ".. Generated by doc/crossings.py from the report of the crossing run. Do not edit.",
        "",
        "The locked corners of the specification pair slow transistors with high",
        "passives and fast transistors with low passives. The crossings below take",
        "the other pairings that the specification's ranges of 1.71 to 1.89 V and",
        "-40 to 85 C allow, and each block's shortest testbench runs once at each of",
        "them. The trim testbench also runs at the typical corner with the load coil",
        "Ld at its -10% and +10% extremes. The figures come from the extracted",
        "core with the schematics of the bias, the detectors and the drivers, and",
        "detk2 from the detectors' schematic alone. The crossings are judged",
        "against copies of the specification's rows and are not part of CI.",
        "",
        "1. Crossings",
        "============",
        "",
        "The corners of the run are listed below.",
        "",
    ]
    described = {corner["name"]: corner for corner in crossings.CROSSINGS + crossings.COILS}
    corner_rows = []
    for corner in config["corner"]:
        about = described.get(corner["name"], {}).get("about")
        if about is None:
            fail(f"corner {corner['name']!r} is not described in benches/crossings.py")
        corner_rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}",
                            f"{corner['temp']:g}", passives(corner), coil(corner), about])
    lines += table(["Corner", "Transistors", "Supply (V)", "Temp. (C)", "Passives", "Ld",
                    "Description"], corner_rows)
    lines += textwrap.wrap("The slow crossing with low passives is taken at 85 C. "
                           + crossings.SS_TEMPERATURE, 78)
    lines += [
        "",
        "2. Results",
        "==========",
        "",
        "A value marked missed fails its row, and no value means that the run at",
        "that corner stopped before it printed the figure (section 3 gives the",
        "reason). Stretch rows are printed and judge nothing.",
        "",
    ]

    for number, (bench, block) in enumerate(crossings.BENCHES.items(), start=1):
        bench_rows = [entry for entry in rows.values()
                      if entry["row"]["figure"].split(".", 1)[0] == bench]
        if not bench_rows:
            fail(f"no row of bench {bench}")
        used = [corner for corner in corners if any(corner in entry["at"] for entry in bench_rows)]
        title = f"2.{number}. {bench} ({block})"
        lines += [title, "-" * len(title), "",
                  f"The rows of the {bench} testbench at each corner are given below.", ""]
        body = []
        for entry in bench_rows:
            row = entry["row"]
            stretch = bool(row.get("stretch"))
            base = entry["row"]["name"][: -len(row["corners"][0]) - 1]
            label = base + (" (stretch)" if stretch else "")
            cells = [cell(entry["at"][corner], stretch) if corner in entry["at"] else "-"
                     for corner in used]
            body.append([label, limit_text(row), row.get("unit", "")] + cells)
        lines += table(["Row", "Limit", "Unit"] + used, body)

    lines += ["3. Failures", "===========", ""]
    failures = [[name, items[name]["status"], items[name]["text"]]
                for name in items if items[name]["status"] != "pass"]
    if failures:
        lines += ["Every row that was missed or gave no value is listed below with the",
                  "report's own words.", ""]
        lines += table(["Row", "Status", "Report"],
                       [[name, STATUS.get(status, status), text] for name, status, text in failures])
    else:
        lines += ["Every binding row was met.", ""]

    trim_names = [entry["at"] for entry in rows.values()
                  if entry["row"]["figure"].startswith("trim.")]
    pairs = [(values.get((at["tt_ld_low"], "tt_ld_low")), values.get((at["tt_ld_high"], "tt_ld_high")))
             for at in trim_names if "tt_ld_low" in at and "tt_ld_high" in at]
    pairs = [pair for pair in pairs if None not in pair]
    if pairs and all(low == high for low, high in pairs):
        lines += ["Note that every trim figure is equal with Ld at -10% and at +10%, so the",
                  "coil tolerance did not reach the trim testbench's netlist in this run.", ""]

    lines += [
        "4. Run",
        "======",
        "",
        f"The figures were made by ``{command}``. It writes the configuration with",
        "``python3 benches/crossings.py`` into ``build/crossings/`` and runs the spec",
        "check of ``signoff run`` on it with the jobs that the command gives. The lock check is left out",
        "because the configuration holds its own copy of the rows. The run's verdict",
        f"was {report['verdict']}, from signoff {report.get('version', 'of unknown version')}.",
        "",
    ]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the crossing document.")
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--report", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--command", default="make crossings")
    options = parser.parse_args(argv)

    config = read_config(options.config)
    report = read_report(options.report)
    names = {row["name"] for row in config.get("spec", [])}
    if not names:
        fail(f"{options.config}: no rows")
    values = read_values(options.report.parent / "spec" / "values.csv", names)
    options.out.write_text(document(config, report, values, options.command))
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
