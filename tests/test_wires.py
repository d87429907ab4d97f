# ----------------------------------------------------------------------------
# test_wires.py  Wire loads for the search from an extracted netlist
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from sopla import search, wires

CASES = Path(__file__).parent / "cases"


def test_known_totals():
    values = wires.loads((CASES / "wires_core.spice").read_text())
    # g: 20 to vss and 2 to d; 100 to gi lies across Cdc and is left out
    assert values["g"] == pytest.approx(22e-15)
    # d: 2 + 30 + 40; 80 across Cc and the plates' 4 and 6 left out
    assert values["d"] == pytest.approx(72e-15)
    # the buffer gate: 25 to vss, 80 across Cc left out
    assert values["bg"] == pytest.approx(25e-15)
    # plates: mean of 4 and 6 from d, mean of 7 and 9 + 2 to the rest
    assert values["plate_top"] == pytest.approx(5e-15)
    assert values["plate_bottom"] == pytest.approx(9e-15)
    assert values["s"] == pytest.approx(35e-15)
    assert values["tn"] == pytest.approx(10e-15)
    assert values["rfout"] == pytest.approx(0.3e-15)


def test_written_file_reads_back_in_the_search(tmp_path):
    values = wires.loads((CASES / "wires_core.spice").read_text())
    out = tmp_path / "wires.spice"
    out.write_text(wires.wires_text(values, "a test case"))
    read = search.wire_loads(out)
    for node in ("tn", "g", "s", "d", "bg"):
        assert read[node] == pytest.approx(values[node], rel=1e-3)


def test_garbled_value_fails():
    text = (CASES / "wires_core.spice").read_text().replace("Cw5 d vss 40f", "Cw5 d vss forty")
    with pytest.raises(wires.WireError, match="not a capacitance"):
        wires.loads(text)


def test_missing_node_fails():
    text = "\n".join(line for line in (CASES / "wires_core.spice").read_text().splitlines()
                     if not line.startswith("Cw0 "))
    with pytest.raises(wires.WireError, match="tn"):
        wires.loads(text)


def test_no_trim_unit_fails():
    text = "\n".join(line for line in (CASES / "wires_core.spice").read_text().splitlines()
                     if not line.startswith(("X1 ", "X2 ")))
    with pytest.raises(wires.WireError, match="no trim unit"):
        wires.loads(text)


def test_no_capacitor_fails():
    with pytest.raises(wires.WireError, match="no wiring capacitor"):
        wires.loads(".subckt sopla_core a b\n.ends\n")


def test_unreadable_netlist_fails(tmp_path, capsys):
    assert wires.main([str(tmp_path / "missing.spice"), "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
