# ----------------------------------------------------------------------------
# crossings.py  Configuration of the crossing runs outside CI
# ----------------------------------------------------------------------------
"""Writes the sign-off configuration of the crossing runs into build/.

CI runs every configuration in signoff/, so this one is generated at run time
and never committed. It takes the kind, kit, cells, benches and [spice]
options of signoff/sopla.toml and signoff/sopla.limits.toml, and copies the
rows of the crossing benches with the crossing corners in place of the
locked ones. A configuration can include the locked limits only with their
corners, which add to its own, so the rows are copied instead.
"""

from __future__ import annotations

import argparse
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROJECT = ROOT / "signoff" / "sopla.toml"
NAME = "sopla_crossings"

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# ss with low passives is taken at the worse of -40 and 85 C, from one
# comparison run of the short benches at both
SS_TEMPERATURE = (
    "At 85 C the core drew 9.3 mA against 5.7 mA at -40 C, the NF was 0.9 dB higher "
    "and K with the ground return was lower, and the detectors of 4 um then drawn gave "
    "a K2 of 3.6 against 8.2 V/V^2 at -40 C, below half its design value, so the "
    "procedure stopped (see SOPLA Design Failures, section 23). Only the start-up was "
    "slower at -40 C (0.19 against 0.07 us, limit 5 us)."
)

CROSSINGS = [
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low",
     "about": "fast transistors, hot, lowest supply, low passives"},
    {"name": "ss_low", "process": "ss", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low",
     "about": "slow transistors, hot, lowest supply, low passives"},
    {"name": "ff_high", "process": "ff", "vdd": 1.89, "temp": 27, "res": "high", "cap": "high",
     "about": "fast transistors, highest supply, high passives"},
]

# Coil corners of the trim bench, which reads SIGNOFF_TLD
COILS = [
    {"name": "tt_ld_low", "process": "tt", "vdd": 1.8, "temp": 27, "params": {"tld": 0.9},
     "about": "typical, Ld at -10%"},
    {"name": "tt_ld_high", "process": "tt", "vdd": 1.8, "temp": 27, "params": {"tld": 1.1},
     "about": "typical, Ld at +10%"},
]

# shortest bench of each block
BENCHES = {
    "s11":     "LNA core",
    "noise":   "LNA core",
    "trim":    "trim bank and load",
    "buf":     "buffer",
    "startup": "bias",
    "det":     "detectors",
    "detk2":   "detectors",
    "stab":    "whole circuit",
}
COIL_BENCHES = ("trim",)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
def load(path: Path, program: str = "crossings") -> dict:
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SystemExit(f"{program}: cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"{program}: {path}: {error}") from None


def sources(path: Path = PROJECT, program: str = "crossings") -> list[tuple[Path, dict]]:
    """A configuration and every file it includes, includes first."""
    project = load(path, program)
    included = project.get("include", [])
    if isinstance(included, str):
        included = [included]
    return [(ROOT / name, load(ROOT / name, program)) for name in included] + [(path, project)]


def crossing_rows(files: list[tuple[Path, dict]]) -> list[dict]:
    """Rows of the crossing benches, one copy a crossing.

    Each copy is named ROW_CORNER and holds at its corner alone, so a run that
    stops at one crossing leaves the figures of the others in the report.
    Rows that name their own corners (the typical corner alone) or ask for
    mismatch samples are left out, because a crossing is one run at a corner
    that the locked limits do not hold.
    """
    rows = []
    for _, data in files:
        for row in data.get("spec", []):
            bench = row["figure"].split(".", 1)[0]
            if bench not in BENCHES or "corners" in row or "samples" in row:
                continue
            corners = CROSSINGS + (COILS if bench in COIL_BENCHES else [])
            for corner in corners:
                copy = dict(row)
                copy["name"] = f"{row['name']}_{corner['name']}"
                copy["corners"] = [corner["name"]]
                copy["reason"] = f"crossing {corner['name']}: {corner['about']}"
                rows.append(copy)
    found = {row["figure"].split(".", 1)[0] for row in rows}
    missing = sorted(set(BENCHES) - found)
    if missing:
        raise SystemExit(f"crossings: no row judges {', '.join(missing)}")
    return rows


# ----------------------------------------------------------------------------
# TOML output
# ----------------------------------------------------------------------------
def value_text(value, program: str = "crossings") -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item, program) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {value_text(item, program)}" for key, item in value.items()) + "}"
    raise SystemExit(f"{program}: cannot write {value!r} as TOML")


def table_text(header: str, entries: dict, program: str = "crossings") -> list[str]:
    width = max((len(key) for key in entries), default=0)
    lines = [header]
    lines += [f"{key:<{width}} = {value_text(value, program)}" for key, value in entries.items()]
    return lines + [""]


def configuration() -> str:
    files = sources()
    merged: dict = {}
    for _, data in files:
        for key, value in data.items():
            if key not in ("spec", "corner", "include"):
                merged.setdefault(key, value)

    lines = [
        "# Generated by benches/crossings.py from signoff/sopla.toml and the files that it",
        "# includes. Do not edit, and do not copy into signoff/.",
        "",
        f"name = {value_text(NAME)}",
        f"kind = {value_text(merged['kind'])}",
        f"kit  = {value_text(merged['kit'])}",
        "",
    ]
    lines += table_text("[models]", merged["models"])
    lines += table_text("[library]", merged["library"])
    for cell in merged.get("cell", []):
        lines += table_text("[[cell]]", cell)
    lines += table_text("[spice]", merged["spice"])

    for corner in CROSSINGS + COILS:
        lines += table_text("[[corner]]", {key: value for key, value in corner.items()
                                           if key != "about"})

    benches = {bench["name"]: bench for bench in merged.get("bench", [])}
    missing = sorted(set(BENCHES) - set(benches))
    if missing:
        raise SystemExit(f"crossings: signoff/sopla.toml has no bench {', '.join(missing)}")
    for name in BENCHES:
        lines += table_text("[[bench]]", benches[name])

    for row in crossing_rows(files):
        lines += table_text("[[spec]]", row)
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the crossing configuration.")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(configuration())
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
