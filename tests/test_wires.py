# ----------------------------------------------------------------------------
# test_wires.py  Wire loads for the search from an extracted netlist
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from sopla import search, wires

CASES = Path(__file__).parent / "cases"
PIECES = (CASES / "wires_core_rc.spice").read_text()


def without_resistance(text):
    """The capacitance extraction of the same drawing: every piece on its net, no resistor."""
    lines = [" ".join(word if word.startswith("sky130_") else re.sub(r"__.*", "", word) for word in line.split())
             for line in text.splitlines() if not line.startswith("Rw")]
    return "\n".join(lines) + "\n"


def test_known_totals():
    values = wires.loads((CASES / "wires_core.spice").read_text())
    # g: 20 to vssa and 2 to d; 100 to gi lies across Cdc and is left out
    assert values["g"] == pytest.approx(22e-15)
    # d: 2 + 30 + 40; 80 across Cc and the plates' 4 and 6 left out
    assert values["d"] == pytest.approx(72e-15)
    # the buffer gate: 25 to vssa, 80 across Cc left out
    assert values["bg"] == pytest.approx(25e-15)
    # plates: mean of 4 and 6 from d, mean of 7 and 9 + 2 to the rest
    assert values["plate_top"] == pytest.approx(5e-15)
    assert values["plate_bottom"] == pytest.approx(9e-15)
    assert values["s"] == pytest.approx(35e-15)
    assert values["tn"] == pytest.approx(10e-15)
    assert values["rfout"] == pytest.approx(0.3e-15)


def test_pieces_add_up_to_their_nets():
    values = wires.loads(PIECES)
    # the same totals as the capacitance case, each spread over two or three pieces
    assert values == pytest.approx(wires.loads((CASES / "wires_core.spice").read_text()), rel=1e-12)
    assert values["g"] == pytest.approx(22e-15)
    assert values["d"] == pytest.approx(72e-15)
    assert values["plate_top"] == pytest.approx(5e-15)
    assert values["plate_bottom"] == pytest.approx(9e-15)
    assert wires.plates(PIECES) == {"pa", "pb"}
    assert wires.loads(without_resistance(PIECES)) == pytest.approx(values, rel=1e-12)


def test_path_resistances_by_hand():
    found = wires.paths(PIECES)
    # gate: 2 ohm to a star of two 4 ohm arms, half the current in each: 2 + 4 / 2
    assert found["gate"] == pytest.approx(4.0, rel=1e-12)
    # source: a ladder of two 1 ohm steps, a terminal on each rung: (1 + 1.5) / 2
    assert found["source"] == pytest.approx(1.25, rel=1e-12)
    # ground: two terminals shorted together, 3 ohm from the port
    assert found["ground"] == pytest.approx(3.0, rel=1e-12)
    # supply: one terminal on the port itself, one at 6 ohm carrying half: (0 + 3) / 2
    assert found["supply"] == pytest.approx(1.5, rel=1e-12)


def test_unequal_arms_in_both_orders():
    arms = [("g", "g__a", 1.0), ("g", "g__b", 3.0)]
    # an arm to each terminal, half the current in each: (1 / 2 + 3 / 2) / 2
    assert wires.path_resistance(arms, "g", ["g__a", "g__b"]) == pytest.approx(1.0, rel=1e-12)
    assert wires.path_resistance(arms[::-1], "g", ["g__b", "g__a"]) == pytest.approx(1.0, rel=1e-12)
    # both terminals on the far arm: 3 ohm carrying the whole current
    assert wires.path_resistance(arms, "g", ["g__b", "g__b"]) == pytest.approx(3.0, rel=1e-12)
    # a resistor of another net is not part of the path
    assert wires.path_resistance(arms + [("vss", "g__b", 1e-3)], "g", ["g__a", "g__b"]) == pytest.approx(1.0)


def test_capacitance_extraction_has_no_path_resistance(tmp_path):
    text = without_resistance(PIECES)
    assert not wires.has_resistance(text)
    assert wires.paths(text) == {"gate": 0.0, "source": 0.0, "ground": 0.0, "supply": 0.0}
    out = tmp_path / "wires.spice"
    assert wires.main([str(CASES / "wires_core_rc.spice"), "--out", str(out)]) == 0
    assert "no wiring resistance" not in out.read_text()
    netlist = tmp_path / "core_c.spice"
    netlist.write_text(text)
    assert wires.main([str(netlist), "--out", str(out)]) == 0
    assert "no wiring resistance, so every path is 0 ohm" in out.read_text()
    assert wires.read_paths(out) == {"gate": 0.0, "source": 0.0, "ground": 0.0, "supply": 0.0}


def test_both_extractions_together(tmp_path):
    netlist = tmp_path / "core_c.spice"
    netlist.write_text(without_resistance(PIECES))
    out = tmp_path / "wires.spice"
    assert wires.main([str(netlist), "--resistance", str(CASES / "wires_core_rc.spice"), "--out", str(out)]) == 0
    assert wires.read_paths(out) == pytest.approx({"gate": 4.0, "source": 1.25, "ground": 3.0, "supply": 1.5})
    assert search.wire_loads(out)["d"] == pytest.approx(72e-15, rel=1e-3)


def test_unreached_terminal_fails():
    text = PIECES.replace("Rw3 g__a g__t2 4\n", "")
    with pytest.raises(wires.WireError, match="gate path: g__t2 is not reached from the port g"):
        wires.paths(text)
    text = PIECES.replace("Rw8 vddb vddb__b 6\n", "")
    with pytest.raises(wires.WireError, match="supply path: vddb__b"):
        wires.paths(text)


def test_garbled_resistor_fails():
    with pytest.raises(wires.WireError, match="line .*: not a resistance: '4ohm'"):
        wires.paths(PIECES.replace("Rw2 g__a g__t1 4\n", "Rw2 g__a g__t1 4ohm\n"))
    with pytest.raises(wires.WireError, match="a resistor needs two nodes and a value"):
        wires.paths(PIECES.replace("Rw5 s__1 s__2 1\n", "Rw5 s__1 s__2\n"))
    with pytest.raises(wires.WireError, match="not a resistance: '-2'"):
        wires.paths(PIECES.replace("Rw1 g g__a 2\n", "Rw1 g g__a -2\n"))


def test_missing_device_fails():
    text = "".join(line + "\n" for line in PIECES.splitlines() if not line.startswith(("X4 ", "X5 ")))
    with pytest.raises(wires.WireError, match="no M4"):
        wires.paths(text)


def test_written_file_reads_back_in_the_search(tmp_path):
    values = wires.loads((CASES / "wires_core.spice").read_text())
    resistances = wires.paths(PIECES)
    out = tmp_path / "wires.spice"
    out.write_text(wires.wires_text(values, resistances, "a test case", "another"))
    read = search.wire_loads(out)
    for node in ("tn", "g", "s", "d", "bg"):
        assert read[node] == pytest.approx(values[node], rel=1e-3)
    assert wires.read_paths(out) == pytest.approx(resistances, rel=1e-4)
    out.write_text(out.read_text().replace(".param r_path_ground", "* .param r_path_ground"))
    with pytest.raises(wires.WireError, match="no path resistance r_path_ground"):
        wires.read_paths(out)


def test_garbled_value_fails():
    text = (CASES / "wires_core.spice").read_text().replace("Cw5 d vssa 40f", "Cw5 d vssa forty")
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
