# ----------------------------------------------------------------------------
# test_bonds.py  Tests of the bond sweep configurations and pick
# ----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def module(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


writer = module("bonds_doc", "doc/bonds.py")
bonds = writer.generator

K = {"name": "k_ground", "figure": "stab.k_min", "min": 1}
S11 = {"name": "s11_ground", "figure": "s11.s11_tol_db", "max": -6, "unit": "dB"}


def points(order=sorted):
    # K falls and S11 rises with the bond; both hold up to 1 nH
    figures = {0.25: (3.0, -9.0), 0.5: (2.5, -8.0), 0.75: (1.8, -7.1),
               1.0: (1.2, -6.2), 1.5: (0.9, -5.5), 2.0: (0.7, -4.0)}
    return {value: [(K, figures[value][0]), (S11, figures[value][1])] for value in order(figures)}


@pytest.fixture
def hooked(monkeypatch):
    monkeypatch.setattr(bonds, "deck_reads", lambda deck, param: True)


# ----------------------------------------------------------------------------
# Pick
# ----------------------------------------------------------------------------
def test_pick_of_a_known_table():
    assert bonds.largest_held(points()) == 1.0


def test_pick_does_not_depend_on_the_order_of_the_table():
    assert bonds.largest_held(points(lambda keys: sorted(keys, reverse=True))) == 1.0


def test_pass_above_a_failure_does_not_count():
    table = points()
    table[0.75] = [(K, 0.95), (S11, -7.1)]
    table[1.5] = [(K, 1.1), (S11, -6.5)]
    assert bonds.largest_held(table) == 0.5


def test_limits_hold_at_their_bounds():
    assert bonds.holds(K, 1.0)
    assert bonds.holds(S11, -6.0)
    assert not bonds.holds(K, 0.999)
    assert not bonds.holds(S11, -5.999)


@pytest.mark.parametrize("figure", [None, "1.5", float("nan"), math.inf, True])
def test_missing_or_garbled_figure_fails(figure):
    assert not bonds.holds(K, figure)
    table = points()
    table[0.75] = [(K, figure), (S11, -7.1)]
    assert bonds.largest_held(table) == 0.5
    table[0.25] = [(K, 3.0), (S11, figure)]
    assert bonds.largest_held(table) is None


def test_value_without_figures_fails():
    table = points()
    table[0.5] = []
    assert bonds.largest_held(table) == 0.25


def test_row_without_limit_stops():
    with pytest.raises(SystemExit):
        bonds.holds({"name": "k_ground", "figure": "stab.k_min"}, 2.0)


def test_figure_absent_from_the_run_is_none():
    rows = [dict(K, corners=[corner["name"] for corner in bonds.swept_corners("ground")])]
    values = {(K["name"], corner["name"]): (2.0, "schematic")
              for corner in bonds.swept_corners("ground") if corner["name"] != "ss_hot_l1"}
    found = bonds.sweep_points("ground", rows, values)
    assert [figure for _, figure in found[1.0]] == [2.0, 2.0, None]
    assert bonds.largest_held(found) == 0.75


# ----------------------------------------------------------------------------
# Values file
# ----------------------------------------------------------------------------
HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("text", [
    HEADER + "k_ground,ff_cold_l1,abc,,schematic\n",
    HEADER + "k_ground,ff_cold_l1,,,schematic\n",
    HEADER + "k_ground,ff_cold_l1,2.1,,schematic\nk_ground,ff_cold_l1,2.2,,schematic\n",
    HEADER + "k_other,ff_cold_l1,2.1,,schematic\n",
    "row,where,value\nk_ground,ff_cold_l1,2.1\n",
    "",
])
def test_garbled_values_file_stops(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        bonds.read_values(path, {"k_ground"})


def test_values_file_reads_value_and_netlist(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "k_ground,ff_cold_l1,2.1,,schematic\nk_ground,ss_hot_l1,3,,layout\n")
    assert bonds.read_values(path, {"k_ground"}) == {
        ("k_ground", "ff_cold_l1"): (2.1, "schematic"), ("k_ground", "ss_hot_l1"): (3.0, "layout")}


def test_missing_values_file_stops(tmp_path):
    with pytest.raises(SystemExit):
        bonds.read_values(tmp_path / "values.csv", {"k_ground"})


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------
def test_corners_carry_the_swept_bond(hooked):
    config = bonds.configuration("sopla_bonds")
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert corners["ff_cold_l1p5"]["params"] == {"lgnd_sweep": 1.5e-9}
    assert corners["ss_hot_l0p25"]["params"] == {"lgnd_sweep": 2.5e-10}
    assert corners["ss_cold_bi0p5"]["params"] == {"tbi_sweep": 0.5}
    assert (corners["ff_cold_l1"]["process"], corners["ff_cold_l1"]["temp"]) == ("ff", -40)
    assert "params" not in corners["tt"]
    assert all("tt" not in row["corners"] for row in config["spec"])


def test_rows_copy_the_locked_limits(hooked):
    rows = {row["name"]: row for name in bonds.CONFIGS for row in bonds.configuration(name)["spec"]}
    assert set(rows) == {"k_ground", "s11_ground", "s11_input", "core_s21_ground"}
    assert rows["k_ground"]["min"] == 1
    assert rows["s11_ground"]["max"] == -6 and rows["s11_input"]["max"] == -6
    assert rows["core_s21_ground"]["min"] == 8
    assert len(rows["s11_input"]["corners"]) == len(bonds.WORST) * len(bonds.SWEEPS["input"]["values"])


def test_written_configuration_reads_back(hooked):
    for name in bonds.CONFIGS:
        text = bonds.toml_text(bonds.configuration(name))
        assert text.startswith("# Generated by benches/bonds.py")
        assert bonds.tomllib.loads(text)["name"] == name


def test_names_meet_no_open_item():
    keys = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    names = {key.split(":", 1)[0] for key in keys if ":" in key}
    assert not names & set(bonds.CONFIGS)


def test_bench_that_does_not_read_the_sweep_stops(tmp_path, monkeypatch):
    deck = tmp_path / "stab.sp"
    deck.write_text("stab bench\n* lgnd_sweep is read nowhere\n.param lgnd=0.5n\n.end\n")
    assert not bonds.deck_reads(deck, "lgnd_sweep")
    deck.write_text("stab bench\n.param lgnd_sweep=0 lgnd={lgnd_sweep > 0 ? lgnd_sweep : 0.5n}\n.end\n")
    assert bonds.deck_reads(deck, "lgnd_sweep")
    monkeypatch.setattr(bonds, "deck_reads", lambda path, param: False)
    with pytest.raises(SystemExit):
        bonds.configuration("sopla_bonds")


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
def made_up_values(configs, skip=()):
    """K 3 - L, S11 -9 + 2 L, S21 12 - 2 L: all hold up to 1.5 nH."""
    figures = {"stab.k_min": lambda value: 3 - value, "s11.s11_tol_db": lambda value: -9 + 2 * value,
               "core.s21_min_db": lambda value: 12 - 2 * value}
    values = {}
    for config in configs.values():
        for row in config["spec"]:
            for corner in bonds.all_corners():
                if corner["name"] in row["corners"] and (row["name"], corner["name"]) not in skip:
                    values[(row["name"], corner["name"])] = (figures[row["figure"]](corner["value"]),
                                                            "schematic")
    return values


def test_document_gives_the_pick_and_the_view(hooked):
    configs = {name: bonds.configuration(name) for name in bonds.CONFIGS}
    state = {"commit": "0" * 40, "changed": ["benches/stab.sp"]}
    text, problems = writer.document(configs, made_up_values(configs), state, "make bonds BONDS_SCHEMATIC=1")
    assert problems == []
    assert text.startswith("=================\nSOPLA Bond Sweeps\n")
    assert "``make bonds BONDS_SCHEMATIC=1`` on commit" in text.split("\n\n")[1]
    assert ("every smaller swept value, is 1.5 nH. The first failure is at 2 nH: s11_ground at "
            "ff_cold, ss_cold, ss_hot. That meets the required 0.5 nH.") in text.replace("\n", " ")
    assert "Every figure comes from the core's schematic and those of the other cells." in text.replace("\n", " ")
    assert "local changes to benches/stab.sp" in text


def test_document_with_a_missing_figure_does_not_pass(hooked):
    configs = {name: bonds.configuration(name) for name in bonds.CONFIGS}
    state = {"commit": "0" * 40, "changed": []}
    values = made_up_values(configs, skip={("core_s21_ground", "ss_cold_l1")})
    text, problems = writer.document(configs, values, state, "make bonds")
    assert problems == ["no value for 1 of the swept figures"]
    assert "no value" in text
    flat = text.replace("\n", " ")
    assert "is 0.75 nH. The first failure is at 1 nH: core_s21_ground at ss_cold." in flat


def test_document_under_the_required_bond_does_not_pass(hooked):
    configs = {name: bonds.configuration(name) for name in bonds.CONFIGS}
    state = {"commit": "0" * 40, "changed": []}
    values = made_up_values(configs)
    values[("k_ground", "ff_cold_l0p5")] = (0.8, "schematic")
    text, problems = writer.document(configs, values, state, "make bonds")
    assert problems == ["the ground bonds hold below 0.5 nH"]
    assert "The required 0.5 nH is not met." in text.replace("\n", " ")
