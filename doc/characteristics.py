# ----------------------------------------------------------------------------
# characteristics.py  Datasheet table of electrical characteristics
# ----------------------------------------------------------------------------
"""Writes doc/characteristics.rst from the figures of a sign-off run.

Reads values.csv of build/signoff/sopla/spec and build/signoff/sopla_core/spec
(or the folders given), as `signoff run` leaves them. Run it from the project
root after the sign-off: python3 doc/characteristics.py

Every row needs a finite figure at each of its corners, so a corner that
crashed or printed nan stops the script instead of narrowing the range.
"""

import argparse
import csv
import math
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CONDITION_WIDTH = 44
# rows that the specification holds at fewer corners
ROW_CORNERS = {"power": ("tt",)}

# row: parameter, condition, bench, view
ROWS = (
    ("s21", "Gain S21 after trim, least in band", "3.1 to 4.8 GHz, the procedure's code", "trim", "extracted"),
    ("flatness", "Gain flatness after trim", "3.1 to 4.8 GHz, the procedure's code", "trim", "extracted"),
    ("s21_untrimmed", "Gain S21 at the reset code, least in band", "code 4", "trim", "extracted"),
    ("flatness_untrimmed", "Gain flatness at the reset code", "code 4", "trim", "extracted"),
    ("core_s21", "Gain S21 of the drawn core, least in band", "code 4, bias schematic, with resistance", "core",
     "extracted"),
    ("s11_nominal", "Input match S11, worst in band", "codes 0, 4, 7", "s11", "extracted"),
    ("s11", "Input match S11, worst in band", "L1 CT Lg Ls Cdc, vssi bond, Ld CL at +-10%", "s11", "extracted"),
    ("nf", "Noise figure, worst in band", "codes 0, 4, 7, source at 290 K", "noise", "extracted"),
    ("k", "Rollett K, least", "0.1 to 20 GHz, every code and mode", "stab", "extracted"),
    ("k_ground_return", "Rollett K, least", "with a 0.5 nH, 0.1 ohm ground return", "stab", "extracted"),
    ("rout_low", "Output resistance, least", "1 / Re(Yout) at 4 GHz, every code and mode", "stab", "extracted"),
    ("rout_high", "Output resistance, greatest", "1 / Re(Yout) at 4 GHz, every code and mode", "stab", "extracted"),
    ("mode_delta", "Gain change in test mode", "4 GHz, the procedure's code", "trim", "extracted"),
    ("trim_det_err", "Procedure's gain against S21", "4 GHz, the procedure's code", "trim", "extracted"),
    ("trim_settled", "Change of a reading between its windows", "every code and test frequency", "trim", "extracted"),
    ("trim_interior", "Pick above the better end code", "nominal passives", "trim", "extracted"),
    ("det_err", "Detector gain against S21", "4 GHz, -30 dBm", "det", "extracted"),
    ("det_err_mismatch", "Detector gain against S21", "4 GHz, -30 dBm, 5 mismatch samples", "det", "extracted"),
    ("k2_match", "K2 of a tone against K2 of the steps", "30 mV at 4 GHz", "detk2", "schematic"),
    ("headroom_m1", "VDS - VDSAT of M1", "the procedure's code", "trim", "extracted"),
    ("headroom_m2", "VDS - VDSAT of M2", "the procedure's code", "trim", "extracted"),
    ("headroom_m3", "VDS - VDSAT of M3", "buffer with its bias", "buf", "schematic"),
    ("power", "Supply power", "code 4, detectors on", "power", "extracted"),
    ("startup", "Start-up time", "1 us and 100 us supply ramps", "startup", "extracted"),
    ("model_gain", "Model's S21 at 4 GHz", "code 4", "model", "model"),
    ("model_s21", "Model's S21 against the transistors", "4 GHz, code 4", "model", "model"),
    ("iip3", "Input IP3 of the model", "two tones at 3.95 and 4.05 GHz, not the circuit's, whose two-tone "
     "IIP3 on transistors is lower and misses -10 dBm at every corner", "model", "model"),
)


def read(path: Path, rows) -> dict:
    """{row: {corner: [(value, unit)]}} of the given rows, every sample kept."""
    if not path.is_file():
        raise SystemExit(f"characteristics: {path} is missing; run the sign-off first")
    table = {}
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                row, where, unit = line["row"], line["where"], line["unit"]
                value = float(line["value"])
            except (KeyError, TypeError, ValueError):
                raise SystemExit(f"characteristics: {path}: garbled line {line!r}") from None
            if row not in rows:
                continue
            # a mismatch sample is "tt sample 3"
            words = where.split()
            corner = words[0] if words else ""
            if corner not in CORNERS:
                raise SystemExit(f"characteristics: {path}: row {row} has a figure at {where!r}, "
                                 f"which is not a corner")
            if not math.isfinite(value):
                raise SystemExit(f"characteristics: {path}: row {row} is {value} at {where}")
            table.setdefault(row, {}).setdefault(corner, []).append((value, unit))
    return table


def check_corners(row: str, found: dict) -> None:
    """Stop unless the row has figures at exactly its corners."""
    wanted = ROW_CORNERS.get(row, CORNERS)
    missing = [corner for corner in wanted if corner not in found]
    extra = [corner for corner in found if corner not in wanted]
    if missing:
        raise SystemExit(f"characteristics: row {row} has no figure at {', '.join(missing)}")
    if extra:
        raise SystemExit(f"characteristics: row {row} has figures at {', '.join(extra)}, "
                         f"where only {', '.join(wanted)} is run")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="electrical characteristics table")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "characteristics.rst")
    args = parser.parse_args(argv)

    names = {row for row, *_ in ROWS} - {"core_s21"}
    values = read(args.runs / "sopla" / "spec" / "values.csv", names)
    core = read(args.runs / "sopla_core" / "spec" / "values.csv", {"core_s21", "s21"})
    values["core_s21"] = core.get("core_s21") or core.get("s21") or {}

    width = max(len(parameter) for _, parameter, *_ in ROWS)
    rule = f"{'=' * width}  {'=' * CONDITION_WIDTH}  ========  ========  ========  =====  =======  ========="
    lines = [
        ".. Generated by python3 doc/characteristics.py from the sign-off run's figures.",
        "",
        rule,
        f"{'Parameter':<{width}}  {'Condition':<{CONDITION_WIDTH}}  Min       Typ (tt)  Max       Unit   Run      View",
        rule,
    ]
    missing = []
    for row, parameter, condition, bench, view in ROWS:
        found = values.get(row)
        if not found:
            missing.append(row)
            continue
        check_corners(row, found)
        # several samples at a corner (mismatch): the largest and the smallest both count
        every = [value for samples in found.values() for value, _ in samples]
        unit = next(iter(found.values()))[0][1] or "-"
        typical = found.get("tt")
        typ = f"{typical[0][0]:.2f}" if typical and len(typical) == 1 else "-"
        low, high = (f"{min(every):.2f}", f"{max(every):.2f}") if len(every) > 1 else ("-", "-")
        first, *rest = textwrap.wrap(condition, CONDITION_WIDTH, break_on_hyphens=False)
        lines.append(f"{parameter:<{width}}  {first:<{CONDITION_WIDTH}}  {low:>8}  {typ:>8}  {high:>8}  "
                     f"{unit:<5}  {bench:<7}  {view}")
        # a blank first column continues the row
        lines.extend(f"{'':<{width}}  {more}" for more in rest)
    lines.append(rule)
    if missing:
        raise SystemExit("characteristics: no figure for " + ", ".join(missing))
    args.out.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
