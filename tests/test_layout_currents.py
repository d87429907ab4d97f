# ----------------------------------------------------------------------------
# test_layout_currents.py  Current and ground checks of the core's layout script
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "sopla_core.py"


def draw(tmp_path, edit=None):
    """Run a copy of the layout script beside the project's netlists."""
    (tmp_path / "layout").mkdir()
    (tmp_path / "cir").symlink_to(ROOT / "cir")
    text = SCRIPT.read_text()
    if edit:
        old, new = edit
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "layout" / "sopla_core.py").write_text(text)
    python = os.environ.get("PYTHON_EXE") or sys.executable
    return subprocess.run([python, str(tmp_path / "layout" / "sopla_core.py"), str(tmp_path / "core.gds")],
                          capture_output=True, text=True, timeout=120)


def tap_by_net(gds):
    """Tap area (um2) on the net of each label, from the drawn metal and cuts.

    Diffusion and poly are left out, so transistors and resistors join
    nothing. A via3 over capm lands on the top plate, not on metal 3.
    """
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name, number, datatype=20):
        return l2n.make_layer(layout.layer(number, datatype), name)

    # conductors and cuts
    tap, licon, li = layer("tap", 65, 44), layer("licon", 66, 44), layer("li", 67)
    mcon, m1, via1 = layer("mcon", 67, 44), layer("m1", 68), layer("via1", 68, 44)
    m2, via2, m3 = layer("m2", 69), layer("via2", 69, 44), layer("m3", 70)
    via3, m4, capm = layer("via3", 70, 44), layer("m4", 71), layer("capm", 89, 44)
    via3_plate, via3_m3 = via3 & capm, via3 - capm
    chain = [tap, licon, li, mcon, m1, via1, m2, via2, m3, via3_m3, m4]
    for a in chain + [capm, via3_plate]:
        l2n.connect(a)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    l2n.connect(capm, via3_plate)
    l2n.connect(via3_plate, m4)

    # labels
    for metal, number in ((li, 67), (m1, 68), (m2, 69), (m3, 70), (m4, 71)):
        l2n.connect(metal, l2n.make_text_layer(layout.layer(number, 5), f"text{number}"))

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    area = {}
    for net in circuit.each_net():
        if net.name:
            area[net.name] = l2n.shapes_of_net(net, tap, True).area() * layout.dbu ** 2
    return area


def test_every_dc_strap_is_listed_with_its_current(tmp_path):
    result = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = {line[:28].strip(): line for line in result.stdout.splitlines()}
    for strap in ("s strap", "d bus", "ld strap", "ld bar", "M3 vssb strap", "MP vddb strap", "rfout join",
                  "s via2", "M3 vssb via2", "MP vddb via3", "via1 on a s strip", "mcon on a vssb strip",
                  "via1 on a vddb strip"):
        assert strap in rows
    # the stage's strap at 10 mA, the buffer's at 8.5 mA
    assert "10.00 mA" in rows["s strap"] and "8.50 mA" in rows["M3 vssb strap"]
    assert (tmp_path / "core.gds").stat().st_size > 0


def test_a_strap_under_its_current_stops_the_drawing(tmp_path):
    result = draw(tmp_path, ('S_STRAP     = 12.0', 'S_STRAP     = 1.0'))
    assert result.returncode != 0
    assert "s strap carries 6.80 mA, under its 10.00 mA" in result.stderr + result.stdout
    assert not (tmp_path / "core.gds").exists()


def test_a_via_array_under_its_current_stops_the_drawing(tmp_path):
    result = draw(tmp_path, ('I_BUFFER = 8.5e-3', 'I_BUFFER = 0.1'))
    assert result.returncode != 0
    assert "under its" in result.stderr + result.stdout


def test_every_pin_on_its_own_net_and_only_vssa_on_the_substrate(tmp_path):
    result = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    header = next(line for line in (ROOT / "cir" / "sopla_core.spice").read_text().splitlines()
                  if line.lower().startswith(".subckt sopla_core "))
    pins = header.split()[2:]
    area = tap_by_net(tmp_path / "core.gds")
    # two labels on one net would come back as one name joined by a comma
    assert sorted(area) == sorted(pins)
    assert area["vssa"] > 0
    for ground in ("vssi", "vssl", "vssb"):
        assert area[ground] == 0, ground
