# ----------------------------------------------------------------------------
# test_agreement.py  Extracted core against the search's model
# ----------------------------------------------------------------------------
import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from sopla import agreement, search

CASES = Path(__file__).parent / "cases"
PRINTED = (CASES / "agreement_sim.txt").read_text()


def test_deck_runs_each_code_at_the_test_points():
    deck = agreement.deck_text(Path("/project"))
    assert deck.splitlines()[0] == "agreement bench"
    assert agreement.grid_indices() == [0, 7, 13]
    assert "sp lin 14 3.3e+09 4.6e+09" in deck
    assert deck.index("let s21_code0_4p0_db = s21[7]") < deck.index("alterparam code = 7")
    assert deck.index("alterparam code = 7") < deck.index("let s21_code7_4p6_db = s21[13]")
    assert ".include /project/cir/sopla_core.spice" in deck

    # the three gate levels of each code: t0 + 2 t1 + 4 t2
    levels = {name: expression for name, expression in re.findall(r"^V(t\d)\s+t\d 0 \{vdd \* (.*)\}$", deck, re.M)}
    for code in range(8):
        bits = [eval(levels[name].replace("floor", "math.floor"), {"math": math, "code": code})
                for name in ("t0", "t1", "t2")]
        assert bits[0] + 2 * bits[1] + 4 * bits[2] == code


def test_off_grid_frequency_fails():
    with pytest.raises(agreement.AgreementError, match="not a point of the deck's grid"):
        agreement.grid_indices((3.3e9, 3.35e9))


def test_config_takes_the_extraction_and_the_bench():
    text = ('include = "x.toml"\n\n[[cell]]\nname = "sopla_core"\nschematic = ["a.spice"]\nparasitics = "c"\n\n'
            '[[bench]]\nname = "core"\ndeck = "benches/core.sp"\n')
    config = agreement.config_text(text, "rc", "build/agreement/rc/agreement.sp")
    assert config.count("parasitics") == 1
    assert 'schematic = ["a.spice"]\nparasitics = "rc"\n' in config
    assert config.endswith('[[bench]]\nname = "agreement"\ndeck = "build/agreement/rc/agreement.sp"\n')
    with pytest.raises(agreement.AgreementError, match="no schematic line"):
        agreement.config_text('[[cell]]\nname = "x"\n[spice]\nschematic = "y"\n', "c", "deck.sp")
    with pytest.raises(agreement.AgreementError, match="no \\[\\[cell\\]\\]"):
        agreement.config_text('name = "x"\n', "c", "deck.sp")


def test_printed_figures_are_read():
    found = agreement.parse_sim(PRINTED)
    assert list(found) == list(agreement.CORNERS)
    # rows are codes 0 and 7, columns 3.3, 4.0 and 4.6 GHz
    assert found["ss_hot"] == pytest.approx(np.array([[7.5, 8.0, 7.25], [8.5, 9.0, 8.25]]))


def test_missing_or_garbled_figures_fail():
    with pytest.raises(agreement.AgreementError, match="no figures of the agreement bench at ff_cold"):
        agreement.parse_sim("\n".join(line for line in PRINTED.splitlines() if "ff_cold" not in line))
    with pytest.raises(agreement.AgreementError, match="corner tt: no figure s21_code7_4p0_db"):
        agreement.parse_sim(PRINTED.replace("s21_code7_4p0_db=11.5, ", ""))
    with pytest.raises(agreement.AgreementError, match="unreadable figure 's21_code0_3p3_db=nan'"):
        agreement.parse_sim(PRINTED.replace("s21_code0_3p3_db=10,", "s21_code0_3p3_db=nan,"))
    with pytest.raises(agreement.AgreementError, match="ran at 4100000000.0 Hz, not 4e"):
        agreement.parse_sim(PRINTED.replace("f_4p0_hz=4e+09", "f_4p0_hz=4.1e+09", 1))


def test_worst_difference_by_size_in_both_orders():
    core = {"tt": np.array([[10.0, 10.0]]), "ss_hot": np.array([[8.0, 8.0]])}
    model = {"tt": np.array([[10.5, 9.2]]), "ss_hot": np.array([[8.3, 8.6]])}
    assert agreement.worst_difference(core, model) == (pytest.approx(-0.8), ("tt", 0, 1))
    reversed_core = {"ss_hot": core["ss_hot"], "tt": core["tt"]}
    assert agreement.worst_difference(reversed_core, model) == (pytest.approx(-0.8), ("tt", 0, 1))
    model["ss_hot"] = np.array([[8.3, 9.1]])
    assert agreement.worst_difference(core, model) == (pytest.approx(1.1), ("ss_hot", 0, 1))


def test_model_side_is_the_searchs_drawn_view():
    record = json.loads((CASES / "search_device.json").read_text())
    entry = record["corners"]["tt"]
    for key in [key for key in entry if key.startswith("buffer_")]:
        entry[key.replace("buffer_", "buffer_schematic_", 1)] = copy.deepcopy(entry[key])
    devices = search.load_devices(record)
    kit = search.Kit(mim_ca=2e-15, mim_dw=0.15)
    design = search.Design(l1=2e-9, ct=0.5e-12, lg=6e-9, ls=0.4e-9, cdc=3e-12, rl=25.0, ld=1.8e-9, cl=20e-15)
    found = agreement.modelled(devices, kit, design, corners=("tt",))
    spread = search.make_spread(devices, tolerance=False)
    expected = search.code_gains(design, spread, kit, np.array(agreement.FREQUENCIES), codes=(0, 7))[:, 0, 0, :]
    assert list(spread.drawn) == [1.0, 1.0, 0.0]
    assert found["tt"] == pytest.approx(expected, rel=1e-12)
    # the capacitance-only view is the second drawn row
    plain = agreement.modelled(devices, kit, design, corners=("tt",), resisted=0.0)
    assert plain["tt"] == pytest.approx(search.code_gains(design, spread, kit, np.array(agreement.FREQUENCIES),
                                                          codes=(0, 7))[:, 1, 0, :], rel=1e-12)
    # codes 0 and 7 differ, so a swapped code index shows
    assert np.abs(found["tt"][1] - found["tt"][0]).max() > 0.1
    with pytest.raises(agreement.AgreementError, match="no corner ss_hot"):
        agreement.modelled(devices, kit, design, corners=("ss_hot",))
