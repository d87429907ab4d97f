# ----------------------------------------------------------------------------
# test_stab_post.py  Tests of the stab bench's figures
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from sopla.rf import WrdataError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("stab_post", ROOT / "benches" / "stab_post.py")
stab_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stab_post)

FREQUENCIES = (0.1e9, 1.0e9, 4.0e9, 20e9)

# S11, S21, S12, S22 in the bench's wrdata order
ATTENUATOR = (0.0, 2 ** -0.5, 2 ** -0.5, 0.0)   # K 1.25, mu 2, Rout 50 ohm
SERIES_50  = (1 / 3, 2 / 3, 2 / 3, 1 / 3)       # K 1, mu 1, Rout 100 ohm
ACTIVE     = (0.5, 2.0, 0.2, 0.5)               # K 0.653125, mu 0.75 / 0.975


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
def write_run(path, points):
    """One wrdata file, single scale with names, one S tuple a frequency."""
    lines = ["frequency " + " ".join(f"{name} {name}" for name in stab_post.NAMES)]
    for frequency, values in zip(FREQUENCIES, points):
        row = [f"{frequency:.6e}"]
        for value in values:
            row += [f"{complex(value).real:.9e}", f"{complex(value).imag:.9e}"]
        lines.append(" ".join(row))
    path.write_text("\n".join(lines) + "\n")


def write_runs(folder, special=None):
    """Every run an attenuator, with special = {(ret, mode, code): points}."""
    special = special or {}
    for ret in (0, 1):
        for mode in (0, 1):
            for code in range(8):
                points = special.get((ret, mode, code), [ATTENUATOR] * len(FREQUENCIES))
                write_run(folder / f"stab_r{ret}_m{mode}_c{code}.dat", points)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_known_figures(tmp_path):
    write_runs(tmp_path, {(0, 1, 3): [ATTENUATOR, SERIES_50, SERIES_50, ATTENUATOR]})
    figures = stab_post.figures(tmp_path)
    assert figures["k_min"] == pytest.approx(1.0)
    assert figures["mu_min"] == pytest.approx(1.0)
    assert figures["k_min_ghz"] == pytest.approx(1.0)
    assert figures["k_return_min"] == pytest.approx(1.25)
    assert figures["mu_return_min"] == pytest.approx(2.0)
    assert figures["rout_min_ohm"] == pytest.approx(50.0)
    assert figures["rout_max_ohm"] == pytest.approx(100.0)


@pytest.mark.parametrize("first, second", [((0, 2), (1, 6)), ((1, 6), (0, 2))])
def test_return_worst_in_both_orders(tmp_path, first, second):
    # The active two-port falls at 4 GHz in one run and at 20 GHz in another,
    # with a milder one at 0.1 GHz in the other run.
    mild = [SERIES_50, ATTENUATOR, ATTENUATOR, ATTENUATOR]
    worst = [ATTENUATOR, ATTENUATOR, ACTIVE, ATTENUATOR]
    write_runs(tmp_path, {(1, *first): worst, (1, *second): mild})
    figures = stab_post.figures(tmp_path)
    assert figures["k_return_min"] == pytest.approx(0.653125)
    assert figures["k_return_min_ghz"] == pytest.approx(4.0)
    assert figures["mu_return_min"] == pytest.approx(0.75 / 0.975)
    assert figures["mu_return_min_ghz"] == pytest.approx(4.0)
    assert figures["k_min"] == pytest.approx(1.25)


def test_return_does_not_leak_into_chip_figures(tmp_path):
    write_runs(tmp_path, {(1, 0, 0): [ACTIVE] * len(FREQUENCIES)})
    figures = stab_post.figures(tmp_path)
    assert figures["k_min"] == pytest.approx(1.25)
    assert figures["rout_max_ohm"] == pytest.approx(50.0)
    assert figures["k_return_min"] < 1.0


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "stab_r1_m1_c7.dat").unlink()
    with pytest.raises(WrdataError, match="stab_r1_m1_c7.dat"):
        stab_post.figures(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "stab_r0_m0_c4.dat"
    path.write_text(path.read_text().replace("e-01", "e-O1", 1))
    with pytest.raises(WrdataError, match="garbled"):
        stab_post.figures(tmp_path)
