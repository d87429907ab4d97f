# ----------------------------------------------------------------------------
# test_characteristics.py  Datasheet table from the sign-off's figures
# ----------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("characteristics", ROOT / "doc" / "characteristics.py")
characteristics = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(characteristics)

CASES = Path(__file__).parent / "cases"
REPORTS = {"sopla": "characteristics_sopla.csv", "sopla_core": "characteristics_core.csv"}


def table(runs: Path, out: Path) -> dict:
    """{(parameter, condition): (min, typ, max, unit)} of the written table."""
    assert characteristics.main(["--runs", str(runs), "--out", str(out)]) == 0
    rows = {}
    for line in out.read_text().splitlines()[5:-1]:
        if line.startswith(" "):
            # continuation of the last row's condition
            (parameter, condition), figures = rows.popitem()
            rows[(parameter, f"{condition} {line.strip()}")] = figures
            continue
        parameter, condition, low, typical, high, unit, *_ = re.split(r"\s{2,}", line.strip())
        rows[(parameter, condition)] = (low, typical, high, unit)
    return rows


def runs_folder(tmp_path: Path, report: str = "", change=None) -> Path:
    """The good case laid out as the sign-off leaves it, with one report's
    lines passed through change."""
    runs = tmp_path / "runs"
    for name, case in REPORTS.items():
        path = runs / name / "spec" / "values.csv"
        path.parent.mkdir(parents=True)
        lines = (CASES / case).read_text().splitlines()
        path.write_text("\n".join(change(lines) if name == report else lines) + "\n")
    return runs


def without(*prefixes):
    return lambda lines: [line for line in lines if not line.startswith(prefixes)]


def replaced(old: str, new: str):
    return lambda lines: [line.replace(old, new) for line in lines]


# ----------------------------------------------------------------------------
# Good report
# ----------------------------------------------------------------------------
def test_good_report_gives_min_typ_max(tmp_path):
    rows = table(runs_folder(tmp_path), tmp_path / "table.rst")
    assert len(rows) == len(characteristics.ROWS)
    # least at ss_cold, greatest at ff_cold
    assert rows[("Gain S21 after trim, least in band", "3.1 to 4.8 GHz, the procedure's code")] \
        == ("11.18", "13.28", "15.72", "dB")
    # greatest at ss_cold, least at ff_cold
    assert rows[("Gain flatness after trim", "3.1 to 4.8 GHz, the procedure's code")] \
        == ("1.54", "1.73", "1.87", "dB")
    assert rows[("Input match S11, worst in band", "codes 0, 4, 7")] == ("-11.34", "-11.34", "-9.62", "dB")
    assert rows[("Gain S21 of the drawn core, least in band", "code 4, bias schematic, with resistance")] \
        == ("9.08", "12.72", "15.48", "dB")


def test_long_condition_wraps_inside_its_column(tmp_path):
    out = tmp_path / "table.rst"
    rows = table(runs_folder(tmp_path), out)
    iip3 = next(row for row in characteristics.ROWS if row[0] == "iip3")
    assert len(iip3[2]) > characteristics.CONDITION_WIDTH
    assert rows[(iip3[1], iip3[2])] == ("-15.89", "-13.85", "-12.32", "dBm")
    start = out.read_text().splitlines()[2].index(" ") + 2
    for line in out.read_text().splitlines()[5:-1]:
        if line.startswith(" "):
            assert line[:start].isspace()
            assert len(line) <= start + characteristics.CONDITION_WIDTH


def test_samples_count_at_every_corner_and_power_at_tt(tmp_path):
    rows = table(runs_folder(tmp_path), tmp_path / "table.rst")
    assert rows[("Detector gain against S21", "4 GHz, -30 dBm, 5 mismatch samples")] == ("0.02", "-", "0.62", "dB")
    assert rows[("Supply power", "code 4, detectors on")] == ("-", "17.29", "-", "mW")


# ----------------------------------------------------------------------------
# Bad reports
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("report, line, row, corner", [
    ("sopla", "nf,ss_hot,", "nf", "ss_hot"),
    ("sopla", "s21,tt,", "s21", "tt"),
    ("sopla", "k2_match,ff_cold,", "k2_match", "ff_cold"),
    ("sopla_core", "core_s21,ff_cold,", "core_s21", "ff_cold"),
])
def test_missing_corner_fails(tmp_path, report, line, row, corner):
    runs = runs_folder(tmp_path, report, without(line))
    with pytest.raises(SystemExit, match=rf"row {row} has no figure at {corner}"):
        characteristics.main(["--runs", str(runs), "--out", str(tmp_path / "table.rst")])
    assert not (tmp_path / "table.rst").exists()


def test_missing_samples_of_a_corner_fail(tmp_path):
    runs = runs_folder(tmp_path, "sopla", without("det_err_mismatch,ss_hot"))
    with pytest.raises(SystemExit, match="row det_err_mismatch has no figure at ss_hot"):
        characteristics.main(["--runs", str(runs), "--out", str(tmp_path / "table.rst")])


def test_missing_row_fails(tmp_path):
    runs = runs_folder(tmp_path, "sopla", without("startup,"))
    with pytest.raises(SystemExit, match="no figure for startup"):
        characteristics.main(["--runs", str(runs), "--out", str(tmp_path / "table.rst")])


@pytest.mark.parametrize("old, new, row, where", [
    ("iip3,ss_cold,-12.3200", "iip3,ss_cold,nan", "iip3", "ss_cold"),
    ("det_err_mismatch,ff_cold sample 2,0.0200", "det_err_mismatch,ff_cold sample 2,NaN",
     "det_err_mismatch", "ff_cold sample 2"),
    ("k,tt,42.5000", "k,tt,inf", "k", "tt"),
])
def test_nan_fails_naming_row_and_corner(tmp_path, old, new, row, where):
    runs = runs_folder(tmp_path, "sopla", replaced(old, new))
    with pytest.raises(SystemExit, match=rf"row {row} is \w+ at {where}"):
        characteristics.main(["--runs", str(runs), "--out", str(tmp_path / "table.rst")])


def test_unknown_corner_fails(tmp_path):
    runs = runs_folder(tmp_path, "sopla", replaced("k2_match,ss_hot,", "k2_match,sf_hot,"))
    with pytest.raises(SystemExit, match="row k2_match has a figure at 'sf_hot'"):
        characteristics.main(["--runs", str(runs), "--out", str(tmp_path / "table.rst")])


def test_power_at_another_corner_fails(tmp_path):
    runs = runs_folder(tmp_path, "sopla", lambda lines: lines + ["power,ss_hot,16.1000,mW,extracted"])
    with pytest.raises(SystemExit, match="row power has figures at ss_hot"):
        characteristics.main(["--runs", str(runs), "--out", str(tmp_path / "table.rst")])


def test_garbled_report_fails(tmp_path):
    runs = runs_folder(tmp_path, "sopla", replaced("nf,tt,3.9100", "nf,tt,3.9l00"))
    with pytest.raises(SystemExit, match="garbled line"):
        characteristics.main(["--runs", str(runs), "--out", str(tmp_path / "table.rst")])


def test_missing_report_fails(tmp_path):
    runs = runs_folder(tmp_path)
    (runs / "sopla_core" / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit, match="is missing"):
        characteristics.main(["--runs", str(runs), "--out", str(tmp_path / "table.rst")])
