# ----------------------------------------------------------------------------
# test_layout_currents.py  DC current checks of the core's layout script
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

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


def test_every_dc_strap_is_listed_with_its_current(tmp_path):
    result = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = {line[:28].strip(): line for line in result.stdout.splitlines()}
    for strap in ("s strap", "d bus", "ld strap", "ld bar", "M3 vssb strap", "MP vddb strap", "rfout join",
                  "s via2", "M3 vssb via2", "MP vddb via3", "via1 on a s strip", "mcon on a vssb strip",
                  "via1 on a vddb strip"):
        assert strap in rows
    # the stage's strap at 10 mA, the buffer's at 7 mA
    assert "10.00 mA" in rows["s strap"] and "7.00 mA" in rows["M3 vssb strap"]
    assert (tmp_path / "core.gds").stat().st_size > 0


def test_a_strap_under_its_current_stops_the_drawing(tmp_path):
    result = draw(tmp_path, ('S_STRAP     = 12.0', 'S_STRAP     = 1.0'))
    assert result.returncode != 0
    assert "s strap carries 6.80 mA, under its 10.00 mA" in result.stderr + result.stdout
    assert not (tmp_path / "core.gds").exists()


def test_a_via_array_under_its_current_stops_the_drawing(tmp_path):
    result = draw(tmp_path, ('I_BUFFER = 7e-3', 'I_BUFFER = 0.1'))
    assert result.returncode != 0
    assert "under its" in result.stderr + result.stdout
