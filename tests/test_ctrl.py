# ----------------------------------------------------------------------------
# test_ctrl.py  Logic bench and co-simulation of the serial register
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sopla_ctrl.sv"
SHELL = ROOT / "benches" / "ctrl_cosim.sv"
RUN_LOGIC = ROOT / "benches" / "logic" / "run.sh"
CHECK_DECK = ROOT / "benches" / "ctrl_check.sp"

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------


def mutate(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1, f"pattern not found exactly once in the RTL: {old}"
    mutant = tmp_path / "sopla_ctrl_mutant.sv"
    mutant.write_text(text.replace(old, new))
    return mutant


def run_logic(rtl, work):
    return subprocess.run([str(RUN_LOGIC), str(rtl), str(work)],
                          capture_output=True, text=True, timeout=300)


def logic_figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2, result.stdout
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(failures|unknown_outputs) = (\d+)", line)
        assert match, f"unexpected line: {line!r}"
        figures[match[1]] = int(match[2])
    assert set(figures) == {"failures", "unknown_outputs"}
    return figures


def run_check_deck(tmp_path, vvp):
    # The deck finds the register through $ROOT/build/ctrl, so a scratch
    # root holding only the path file stands in for the project.
    path_file = tmp_path / "build" / "ctrl" / "sopla_ctrl_path.spice"
    path_file.parent.mkdir(parents=True)
    path_file.write_text(f'.param ctrl_vvp_file = "{vvp}"\n')
    result = subprocess.run(["ngspice", "-b", str(CHECK_DECK)], cwd=tmp_path,
                            env={**os.environ, "ROOT": str(tmp_path)},
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for match in re.finditer(r"(?m)^(code_\w+) = (\S*)$", result.stdout):
        figures[match[1]] = match[2]
    return figures


def compile_shell(tmp_path, rtl):
    vvp = tmp_path / "sopla_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sopla_ctrl_cosim", "-o", str(vvp),
                    str(rtl), str(SHELL)], check=True, timeout=120)
    return vvp


REVERSED_SHIFT = ("{shift_word[2:0], sdi}", "{sdi, shift_word[3:1]}")

# ----------------------------------------------------------------------------
# Logic bench
# ----------------------------------------------------------------------------


def test_logic_bench_passes(tmp_path):
    figures = logic_figures(run_logic(RTL, tmp_path))
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_reversed_shift_fails(tmp_path):
    mutant = mutate(tmp_path, *REVERSED_SHIFT)
    figures = logic_figures(run_logic(mutant, tmp_path / "work"))
    assert figures["failures"] > 0


def test_early_load_fails_without_frame_guard(tmp_path):
    mutant = mutate(tmp_path, "if (data_edges == WORD_BITS)\n                hold_word",
                    "if (1'b1)\n                hold_word")
    figures = logic_figures(run_logic(mutant, tmp_path / "work"))
    assert figures["failures"] > 0


def test_synchronous_reset_leaves_unknowns(tmp_path):
    mutant = mutate(tmp_path, "posedge sclk or negedge rst_n", "posedge sclk")
    figures = logic_figures(run_logic(mutant, tmp_path / "work"))
    assert figures["unknown_outputs"] > 0


def test_missing_rtl_fails(tmp_path):
    result = run_logic(tmp_path / "absent.sv", tmp_path / "work")
    assert result.returncode != 0
    assert "RTL file not found" in result.stderr
    assert "failures" not in result.stdout


def test_garbled_rtl_fails(tmp_path):
    garbled = tmp_path / "garbled.sv"
    garbled.write_text(RTL.read_text()[:400])
    result = run_logic(garbled, tmp_path / "work")
    assert result.returncode != 0
    assert "could not build" in result.stderr
    assert "failures" not in result.stdout

# ----------------------------------------------------------------------------
# Co-simulation
# ----------------------------------------------------------------------------


def test_cosim_reads_written_codes(tmp_path):
    figures = run_check_deck(tmp_path, compile_shell(tmp_path, RTL))
    assert figures == {"code_reset": "4", "code_first": "5", "code_second": "2",
                       "code_ok": "1"}


@pytest.mark.parametrize("case", ["reversed_shift", "missing_vvp"])
def test_cosim_check_catches(tmp_path, case):
    if case == "reversed_shift":
        vvp = compile_shell(tmp_path, mutate(tmp_path, *REVERSED_SHIFT))
    else:
        vvp = tmp_path / "absent.vvp"
    figures = run_check_deck(tmp_path, vvp)
    assert figures["code_ok"] == "0"
