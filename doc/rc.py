# ----------------------------------------------------------------------------
# rc.py  Resistance-extraction document from both sign-off runs
# ----------------------------------------------------------------------------
"""Writes doc/rc_figures.rst from the sign-off runs of make rc.

`stamp` records the work tree before the runs. `write` reads the two
configurations, both report.json files with the spec/values.csv beside each,
and the CPU times of the single-bench runs at one corner, and writes the
document. It stops on any missing or garbled input, on reports from another
layout or another set of inputs, and on a work tree that changed after the
stamp.
"""

from __future__ import annotations

import argparse
import hashlib
import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROGRAM = "doc/rc.py"


def module(name: str, path: str):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


crossings = module("crossings_doc", "doc/crossings.py")
generator = module("rc", "benches/rc.py")

SIDES = ("c", "rc")
LABELS = {"c": "C", "rc": "RC"}
EXTRACTIONS = {"c": "capacitance only", "rc": "resistance and capacitance"}
VERDICTS = ("PASS", "OPEN", "FAIL")
GNU_TIME = re.compile(r"^(\d+(?:\.\d+)?) (\d+(?:\.\d+)?) (\d+(?:\.\d+)?)$")
EXITED = re.compile(r"^Command (exited with non-zero status|terminated by signal) (\d+)$")


def fail(message: str) -> None:
    crossings.fail(message, PROGRAM)


# ----------------------------------------------------------------------------
# Work tree
# ----------------------------------------------------------------------------
def git(*words: str, root: Path = ROOT) -> bytes:
    try:
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, check=False)
    except OSError as error:
        fail(f"git did not start: {error}")
    if done.returncode:
        fail(f"git {' '.join(words)} exited with {done.returncode}: "
             f"{done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def tree_state(root: Path = ROOT) -> dict:
    """HEAD, whether the tree differs from it, and a digest of that difference."""
    commit = git("rev-parse", "HEAD", root=root).decode().strip()
    status = git("status", "--porcelain=v1", "-z", "--untracked-files=all", root=root)
    digest = hashlib.sha256(status + git("diff", "HEAD", "--binary", root=root))
    for entry in status.split(b"\0"):
        path = root / entry[3:].decode(errors="replace")
        if entry.startswith(b"?? ") and path.is_file():
            digest.update(path.read_bytes())
    return {"commit": commit, "dirty": bool(status), "digest": digest.hexdigest()}


def read_stamp(path: Path) -> dict:
    try:
        stamp = json.loads(path.read_text())
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        fail(f"{path}: not JSON: {error}")
    if not isinstance(stamp, dict) or set(stamp) != {"commit", "dirty", "digest"}:
        fail(f"{path}: expected commit, dirty and digest")
    return stamp


def same_tree(stamp: dict, now: dict) -> None:
    if stamp["commit"] != now["commit"]:
        fail(f"HEAD moved from {stamp['commit']} to {now['commit']} during the runs")
    if stamp != now:
        fail("the work tree changed during the runs")


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------
def configuration(path: Path) -> dict:
    """The file itself, with the rows, corners and benches of its includes."""
    files = generator.crossings.sources(path, PROGRAM)
    merged = {"file": files[-1][1], "spec": [], "corner": [], "bench": [], "cell": []}
    for _, data in files:
        for key in ("spec", "corner", "bench", "cell"):
            merged[key] += data.get(key, [])
    if not merged["spec"] or not merged["corner"]:
        fail(f"{path}: no rows or no corners")
    return merged


def same_configuration(c_config: dict, rc_config: dict) -> None:
    if generator.with_resistance(c_config["file"]) != rc_config["file"]:
        fail("the RC configuration is not the C one with parasitics = \"rc\" on "
             f"{generator.CORE}; remake it with benches/rc.py")


def rows_of(config: dict) -> list[dict]:
    corners = [corner["name"] for corner in config["corner"]]
    rows = []
    for row in config["spec"]:
        wanted = row.get("corners") or corners
        unknown = [corner for corner in wanted if corner not in corners]
        if unknown:
            fail(f"row {row['name']!r} names the unknown corner {unknown[0]!r}")
        rows.append(dict(row, corners=list(wanted)))
    return rows


def layout_of(config: dict) -> str:
    cores = [cell for cell in config["cell"] if cell.get("name") == generator.CORE]
    if len(cores) != 1 or not cores[0].get("layout"):
        fail(f"the configuration gives no layout of {generator.CORE}")
    return cores[0]["layout"]


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def read_run(report_path: Path, rows: list[dict]) -> dict:
    """The report, its spec items by name, and the values by row and corner."""
    report = crossings.read_report(report_path, PROGRAM)
    if report.get("name") != generator.NAME:
        fail(f"{report_path}: a run of {report.get('name')!r}, not of {generator.NAME!r}")
    if report["verdict"] not in VERDICTS or report.get("not_run") or report.get("early"):
        fail(f"{report_path}: verdict {report['verdict']}, not a whole sign-off run")
    items = report["checks"]["spec"].get("items")
    if not isinstance(items, list):
        fail(f"{report_path}: the spec check has no items")
    values_path = report_path.parent / "spec" / "values.csv"
    names = {row["name"] for row in rows}
    found = crossings.value_rows(values_path, names, PROGRAM)
    return {"report": report, "path": report_path,
            "items": {item["name"]: item for item in items},
            "values": by_corner(found, rows, values_path)}


def by_corner(found: list, rows: list[dict], path: Path) -> dict:
    """{row: {corner: [values]}}. A row has values at every corner it names, or at none."""
    values: dict = {}
    corners = {row["name"]: row["corners"] for row in rows}
    for name, where, value in found:
        match = re.match(r"[\w.+-]+", where)
        corner = match[0] if match else ""
        if corner not in corners[name]:
            fail(f"{path}: row {name} has a value at {where!r}, outside its corners")
        values.setdefault(name, {}).setdefault(corner, []).append(value)
    for name, at in values.items():
        missing = [corner for corner in corners[name] if corner not in at]
        if missing:
            fail(f"{path}: row {name} has no value at {', '.join(missing)}")
    return values


def check_inputs(runs: dict, layout: str, root: Path = ROOT) -> str:
    """Both runs read the same files, the layout among them, as they are now. Returns its digest."""
    inputs = {}
    for side, run in runs.items():
        given = run["report"].get("inputs")
        if not isinstance(given, dict) or layout not in given:
            fail(f"{run['path']}: the report does not list the layout {layout} among its inputs")
        inputs[side] = given
    for path in sorted(set(inputs["c"]) & set(inputs["rc"])):
        if inputs["c"][path] != inputs["rc"][path]:
            fail(f"the two runs read different {path}")
    for side, given in inputs.items():
        for path, digest in given.items():
            try:
                now = hashlib.sha256((root / path).read_bytes()).hexdigest()
            except OSError:
                fail(f"{path}, read by the {LABELS[side]} run, is gone")
            if now != digest:
                fail(f"{path} changed after the {LABELS[side]} run")
    return inputs["c"][layout]


# ----------------------------------------------------------------------------
# CPU times
# ----------------------------------------------------------------------------
def read_time(path: Path) -> dict:
    """Wall and CPU seconds from /usr/bin/time -f "%e %U %S", and how the command ended."""
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    match = GNU_TIME.match(lines[-1]) if lines else None
    if not match:
        fail(f"{path}: garbled time {lines[-1] if lines else ''!r}")
    ended = "exit 0"
    for line in lines[:-1]:
        exited = EXITED.match(line)
        if not exited:
            fail(f"{path}: garbled line {line!r}")
        ended = ("exit " if exited[1].startswith("exited") else "signal ") + exited[2]
    wall, user, system = map(float, match.groups())
    return {"wall": wall, "cpu": user + system, "ended": ended}


def read_cpu(folder: Path, benches: list[str], corner: str) -> dict:
    """{side: {"extract": time, bench: time}}, each bench with the runs it made."""
    cpu = {}
    for side in SIDES:
        cpu[side] = {"extract": read_time(folder / "extract" / f"{side}.time")}
        for bench in benches:
            entry = read_time(folder / "sim" / side / f"{bench}.time")
            runs = folder / "sim" / side / bench / "spec" / bench
            points = sorted(path.name for path in runs.iterdir()) if runs.is_dir() else []
            if any(not point.startswith(corner) for point in points):
                fail(f"{runs}: runs at {', '.join(points)}, not only at {corner}")
            cpu[side][bench] = entry | {"runs": len(points)}
    return cpu


# ----------------------------------------------------------------------------
# Judgement of a row at a corner
# ----------------------------------------------------------------------------
def margin(row: dict, value: float) -> float:
    bars = [value - row["min"]] if "min" in row else []
    bars += [row["max"] - value] if "max" in row else []
    return min(bars, default=0.0)


def at_corner(row: dict, numbers: list[float]) -> tuple[float, bool]:
    """The worst value at a corner, and whether it meets the row's limit."""
    worst = min(numbers, key=lambda value: margin(row, value))
    return worst, margin(row, worst) >= 0


def agree(row: dict, run: dict, side: str) -> None:
    """The report's verdict on a binding row fits its values corner by corner."""
    item = run["items"].get(row["name"])
    if item is None:
        fail(f"the {LABELS[side]} report has no verdict on row {row['name']!r}")
    status = item.get("status")
    if status not in crossings.STATUS:
        fail(f"row {row['name']!r} has the status {status!r} in the {LABELS[side]} report")
    values = run["values"].get(row["name"])
    if values is None:
        if status == "pass":
            fail(f"row {row['name']!r} passed in the {LABELS[side]} report but has no value")
        return
    met = all(at_corner(row, numbers)[1] for numbers in values.values())
    if met != (status == "pass"):
        fail(f"row {row['name']!r} is {status} in the {LABELS[side]} report, "
             f"but its values are {'all' if met else 'not all'} within its limit")


def value_text(row: dict, numbers: list[float] | None) -> tuple[str, bool | None]:
    if not numbers:
        return "no value", None
    worst, met = at_corner(row, numbers)
    if "min" not in row and "max" not in row:
        return f"{worst:.4g}", True
    return f"{worst:.4g}" + ("" if met else " (missed)"), met


def status_text(results: dict) -> str:
    missing = [LABELS[side] for side, met in results.items() if met is None]
    missed = [LABELS[side] for side, met in results.items() if met is False]
    words = []
    if missed:
        words.append("missed on both" if len(missed) == len(SIDES) else f"missed on {missed[0]}")
    if missing:
        words.append("no value on both" if len(missing) == len(SIDES) else f"no value on {missing[0]}")
    return ", ".join(words) or "met on both"


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
def section(number: str, title: str, underline: str) -> list[str]:
    heading = f"{number}. {title}"
    return [heading, underline * len(heading), ""]


def cpu_text(entry: dict) -> str:
    if entry.get("runs") == 0:
        return f"no run ({entry['ended']})"
    text = f"{entry['cpu']:.1f}"
    return text if entry["ended"] == "exit 0" else f"{text} ({entry['ended']})"


def document(rows: list[dict], corners: list[str], runs: dict, header: dict,
             cpu: dict | None = None, benches: dict | None = None) -> str:
    """rows with their corners, runs by side, header facts; cpu and benches for the run-time table."""
    for row in rows:
        if not row.get("stretch"):
            for side in SIDES:
                agree(row, runs[side], side)

    reports = {side: runs[side]["report"] for side in SIDES}
    title = "SOPLA Resistance-Extraction Runs"
    lines = [
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        f".. Generated by {PROGRAM} from the reports of ``{header['command']}``. Do not edit.",
        "",
        f"The sign-off of SOPLA simulates the drawn core {generator.CORE} from its layout,",
        "extracted by Magic with capacitance only, together with the schematics of the",
        "bias, the detectors and the register's drivers. Here the same sign-off is run",
        "again with the core extracted with wire resistance as well, and every figure",
        "of that run is set beside the figure of the capacitance-only run. The",
        "resistance extraction is not part of CI, because the trim testbench runs",
        "about nine times longer on it.",
        "",
        "The runs behind this document are identified below.",
        "",
    ]
    dirty = "with uncommitted changes" if header["dirty"] else "clean"
    lines += crossings.table(["Item", "Value"], [
        ["Generated by", f"{PROGRAM}, from the reports of {header['command']}"],
        ["Command", header["command"]],
        ["Commit", header["commit"]],
        ["Work tree", dirty],
        ["Layout", f"{header['layout']}, SHA-256 {header['layout_digest'][:16]}"],
        ["signoff", ", ".join(dict.fromkeys(str(reports[side].get("version", "unknown"))
                                            for side in SIDES))],
    ])

    # runs
    lines += section("1", "Runs", "=")
    lines += ["Both runs hold the same testbenches, rows, corners, planted faults and",
              "open items. Only the extraction of the core differs, as listed below.", ""]
    lines += crossings.table(["Run", "Configuration", "Core extraction", "Verdict", "Report"],
                             [[LABELS[side], header["configs"][side], EXTRACTIONS[side],
                               reports[side]["verdict"], shown(runs[side]["path"])]
                              for side in SIDES])

    # results
    lines += section("2", "Results by corner", "=")
    lines += ["Each value is the worst of the corner's runs (mismatch samples included).",
              "A value marked missed fails its row at that corner, and no value means",
              "that a run of the row gave no figure, for the reason in section 3.",
              "Stretch rows are printed and judge nothing.", ""]
    for number, corner in enumerate(corners, start=1):
        lines += section(f"2.{number}", corner, "-")
        lines += [f"The rows at {corner} on both extractions are given below.", ""]
        body = []
        for row in rows:
            if corner not in row["corners"]:
                continue
            cells, results = [], {}
            for side in SIDES:
                numbers = runs[side]["values"].get(row["name"], {}).get(corner)
                text, results[side] = value_text(row, numbers)
                cells.append(text)
            label = row["name"] + (" (stretch)" if row.get("stretch") else "")
            body.append([label, crossings.limit_text(row) or "none", row.get("unit", "") or "-",
                         *cells, status_text(results)])
        lines += crossings.table(["Row", "Limit", "Unit", "C", "RC", "Status"], body)

    # misses
    lines += section("3", "Rows missed", "=")
    missed = []
    for row in rows:
        if row.get("stretch"):
            continue
        words = []
        for side in SIDES:
            item = runs[side]["items"][row["name"]]
            if item["status"] == "pass":
                words.append("met")
            else:
                word = crossings.STATUS[item["status"]]
                words.append(f"{word}: {item.get('text', '')}" + (" (open)" if "pending" in item else ""))
        if any(word != "met" for word in words):
            missed.append([row["name"], *words])
    if missed:
        lines += ["Every binding row that was missed or gave no value on either extraction",
                  "is listed below with the report's own words. Open rows stand in",
                  "signoff/pending.", ""]
        lines += crossings.table(["Row", "C", "RC"], missed)
    else:
        lines += ["Every binding row was met on both extractions.", ""]

    # checks and their other items
    lines += section("4", "Checks", "=")
    lines += ["The status of every check of the sign-off on each extraction is given",
              "below.", ""]
    names = list(dict.fromkeys(name for side in SIDES for name in reports[side]["checks"]))

    def check_status(side: str, name: str) -> str:
        check = reports[side]["checks"].get(name)
        return "not run" if check is None else str(check.get("status", "unknown"))

    lines += crossings.table(["Check", "C", "RC"],
                             [[name, check_status("c", name), check_status("rc", name)]
                              for name in names])
    row_names = {row["name"] for row in rows}
    found_items: dict = {}
    for side in SIDES:
        for name, check in reports[side]["checks"].items():
            for item in check.get("items", []):
                if name != "spec" or item.get("name") not in row_names:
                    found_items.setdefault(f"{name}:{item.get('name')}", {})[side] = item
    others = {key: found for key, found in found_items.items()
              if any(item.get("status") != "pass" for item in found.values())}
    if others:
        lines += ["Items other than the rows that did not pass on either extraction are",
                  "listed below.", ""]

        def item_text(item: dict | None) -> str:
            if item is None:
                return "no such item"
            if item.get("status") == "pass":
                return "passed"
            return f"{item.get('status')}: {item.get('text', '')}" + (" (open)" if "pending" in item else "")

        lines += crossings.table(["Item", "C", "RC"],
                                 [[key, item_text(found.get("c")), item_text(found.get("rc"))]
                                  for key, found in others.items()])

    # figures without a row
    figures = {side: reports[side].get("figures", {}) for side in SIDES}
    plain = list(dict.fromkeys(name for side in SIDES for name in figures[side]
                               if not name.startswith("spec.")))
    if plain:
        lines += section("5", "Other figures", "=")
        lines += ["The figures of the runs that no row of section 2 holds are given below.", ""]

        def figure_text(side: str, name: str) -> str:
            value = figures[side].get(name)
            return "none" if value is None else f"{value:.5g}"

        lines += crossings.table(["Figure", "C", "RC"],
                                 [[name, figure_text("c", name), figure_text("rc", name)]
                                  for name in plain])
        number = 6
    else:
        number = 5

    # run time
    if cpu is not None:
        corner = header["cpu_corner"]
        lines += section(str(number), f"Run time at {corner}", "=")
        lines += [
            "Neither report.json nor the run folders of signoff hold the processor time",
            f"of a run. So each testbench is run again at {corner} with signoff sim on",
            "both configurations, one ngspice run at a time for each testbench, under",
            "/usr/bin/time. A time is the user and system time of signoff and every",
            "process that it started, and holds one extraction of the core, whose own",
            "time is given in the first line. Runs counts the testbench's runs, its",
            "mismatch samples included, and the sign-off corners are those at which",
            "the sign-off itself runs the testbench, so a testbench that it runs only at",
            f"tt is timed at {corner} all the same.",
            "",
            f"The processor time of every testbench at {corner} is given below.",
            "",
        ]
        body = [[f"{generator.CORE} extraction", "-", "-", cpu_text(cpu["c"]["extract"]),
                 cpu_text(cpu["rc"]["extract"]), ratio(cpu["c"]["extract"], cpu["rc"]["extract"])]]
        for bench in benches["timed"]:
            c_entry, rc_entry = cpu["c"][bench], cpu["rc"][bench]
            runs_text = str(c_entry["runs"]) if c_entry["runs"] == rc_entry["runs"] \
                else f"{c_entry['runs']} / {rc_entry['runs']}"
            signed = [corner for corner in corners
                      if any(row["figure"].split(".", 1)[0] == bench and corner in row["corners"]
                             for row in rows)]
            body.append([bench, runs_text, "all" if signed == corners else ", ".join(signed) or "none",
                         cpu_text(c_entry), cpu_text(rc_entry), ratio(c_entry, rc_entry)])
        lines += crossings.table(["Testbench", "Runs", "Sign-off corners", "C (s)", "RC (s)", "RC / C"],
                                 body)
        if benches["untimed"]:
            lines += ["The testbenches below simulate no corner and hold no extracted cell, so",
                      "they were not timed.", ""]
            lines += crossings.table(["Testbench", "Reason"],
                                     [[name, reason] for name, reason in benches["untimed"].items()])
        lines += ["A time marked with an exit status other than 0 comes from a run in which",
                  "a row was missed or a simulation failed, and its log lies beside the time",
                  "file under build/rc/cpu/.", ""]
        number += 1

    lines += section(str(number), "Run", "=")
    lines += [
        f"The document was made by ``{header['command']}``. It records the work tree,",
        "writes the RC configuration with ``python3 benches/rc.py`` into",
        "``build/rc/``, runs ``signoff run`` on signoff/sopla.toml and then on the",
        "RC configuration, times the testbenches, and writes this file with",
        f"``python3 {PROGRAM}``. The work tree was the same after the runs, and both",
        "runs read the same layout and the same files.",
        "",
    ]
    return "\n".join(lines)


def ratio(c_entry: dict, rc_entry: dict) -> str:
    if c_entry.get("runs") == 0 or rc_entry.get("runs") == 0 or c_entry["cpu"] <= 0:
        return "-"
    return f"{rc_entry['cpu'] / c_entry['cpu']:.1f}"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def write(options: argparse.Namespace) -> int:
    stamp = read_stamp(options.stamp)
    configs = {"c": configuration(options.c_config), "rc": configuration(options.rc_config)}
    same_configuration(configs["c"], configs["rc"])
    rows = rows_of(configs["c"])
    corners = [corner["name"] for corner in configs["c"]["corner"]]
    runs = {"c": read_run(options.c_report, rows), "rc": read_run(options.rc_report, rows)}
    layout = layout_of(configs["c"])
    digest = check_inputs(runs, layout)

    benches = {"timed": generator.timed_benches(configs["c"]["file"]),
               "untimed": {bench["name"]: bench["no_corners"] for bench in configs["c"]["bench"]
                           if "no_corners" in bench}}
    cpu = read_cpu(options.cpu, benches["timed"], options.cpu_corner)

    now = tree_state()
    same_tree(stamp, now)
    header = {"command": options.command, "commit": now["commit"], "dirty": now["dirty"],
              "layout": layout, "layout_digest": digest, "cpu_corner": options.cpu_corner,
              "configs": {"c": shown(options.c_config), "rc": shown(options.rc_config)}}
    text = document(rows, corners, runs, header, cpu, benches)
    options.out.write_text(text)
    print(f"wrote {options.out}")
    return 0


def shown(path: Path) -> str:
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the resistance-extraction document.")
    commands = parser.add_subparsers(dest="step", required=True)
    stamp = commands.add_parser("stamp", help="record the work tree before the runs")
    stamp.add_argument("--out", type=Path, required=True)
    page = commands.add_parser("write", help="write the document after the runs")
    page.add_argument("--stamp", type=Path, required=True)
    page.add_argument("--c-config", type=Path, required=True)
    page.add_argument("--c-report", type=Path, required=True)
    page.add_argument("--rc-config", type=Path, required=True)
    page.add_argument("--rc-report", type=Path, required=True)
    page.add_argument("--cpu", type=Path, required=True)
    page.add_argument("--cpu-corner", default="ss_hot")
    page.add_argument("--out", type=Path, required=True)
    page.add_argument("--command", default="make rc")
    options = parser.parse_args(argv)

    if options.step == "stamp":
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(json.dumps(tree_state(), indent=1) + "\n")
        print(f"wrote {options.out}")
        return 0
    return write(options)


if __name__ == "__main__":
    sys.exit(main())
