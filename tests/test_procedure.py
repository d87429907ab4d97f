# ----------------------------------------------------------------------------
# test_procedure.py  Tests of the trim procedure and serial frame
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sopla import design
from sopla.procedure import (CONSTANT_NAMES, FREQUENCIES, ProcedureError, choose_code,
                             detector_gain_db, frame_bits, frame_waveforms, pwl_text,
                             read_readings, run_procedure, square_law_constant)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = CASES / "proc_nominal.txt"

K2 = 10.0
ALPHA = 0.5
FLOOR = 0.2e-3
P_AV_W = 1e-6
LABELS = list(FREQUENCIES)


# ----------------------------------------------------------------------------
# Synthetic readings
# ----------------------------------------------------------------------------
def drop_for(gain_db):
    return K2 * ALPHA ** 2 * 100.0 * P_AV_W * 10.0 ** (gain_db / 10.0) / 2.0


def readings_for(gains, vdd=1.8, idle=1.2):
    """Readings of a part with the given gains {code: (g3p3, g4p0, g4p6)} and K2."""
    slope = 0.5
    readings = {"vdd": vdd, "det_rf_idle": idle, "det_ref_idle": idle,
                "vcal_open": 0.6, "vcal_plus": 0.63, "vcal_minus": 0.57,
                "det_ref_plus": idle - slope * 0.03 - K2 * 0.03 ** 2,
                "det_ref_minus": idle + slope * 0.03 - K2 * 0.03 ** 2}
    for label in LABELS:
        readings[f"det_rf_off_{label}"] = idle
    for code, row in gains.items():
        for label, gain in zip(LABELS, row):
            readings[f"det_rf_c{code}_{label}"] = idle - drop_for(gain)
    return readings


def flat_gains(level=12.0):
    return {code: (level, level, level) for code in range(8)}


def run(readings, **options):
    return run_procedure(readings, k2_design=K2, alpha=ALPHA, dv_floor=FLOOR, **options)


# ----------------------------------------------------------------------------
# Square law and gain arithmetic
# ----------------------------------------------------------------------------
def test_k2_equal_steps_by_hand():
    # d(V0) 1.2, d(+30 mV) 1.176, d(-30 mV) 1.206: (2.4 - 2.382) / (2 x 0.0009) = 10
    readings = {"vdd": 1.8, "det_ref_idle": 1.2, "vcal_open": 0.6, "vcal_plus": 0.63,
                "vcal_minus": 0.57, "det_ref_plus": 1.176, "det_ref_minus": 1.206}
    assert square_law_constant(readings, 10.0) == pytest.approx(10.0, rel=1e-9)


def test_k2_uses_measured_unequal_steps():
    # Steps of +31 and -28 mV. Taking both as 30 mV would read 10.53 V/V^2.
    readings = read_readings(NOMINAL)
    assert square_law_constant(readings, 10.0) == pytest.approx(10.0, rel=1e-6)


def test_k2_wrong_sign_fails():
    readings = readings_for(flat_gains())
    readings["det_ref_plus"] += 2 * K2 * 0.03 ** 2
    readings["det_ref_minus"] += 2 * K2 * 0.03 ** 2
    with pytest.raises(ProcedureError, match="K2 .* wrong sign"):
        run(readings)


@pytest.mark.parametrize("design, passes", [(10.0 / 0.45, False), (10.0 / 0.6, True),
                                            (10.0 / 1.9, True), (10.0 / 2.2, False)])
def test_k2_window(design, passes):
    readings = readings_for(flat_gains())
    if passes:
        assert square_law_constant(readings, design) == pytest.approx(K2)
    else:
        with pytest.raises(ProcedureError, match="K2 = 10 V/V\\^2 is .* design value"):
            square_law_constant(readings, design)


def test_gain_by_hand():
    # K2 alpha^2 = 2.5, so Vp^2 = 2 x 1.25 mV / 2.5 = 1e-3 V^2 and the load
    # takes 1e-3 / 100 = 10 uW from 1 uW available, which is 10 dB.
    assert detector_gain_db(1.25e-3, 10.0, 0.5, 1e-6) == pytest.approx(10.0, abs=1e-9)
    assert detector_gain_db(2.5e-3, 10.0, 0.5, 1e-6) == pytest.approx(10.0 + 10 * math.log10(2))


def test_nominal_file_gains_and_code():
    result = run_procedure(read_readings(NOMINAL), k2_design=10.0, alpha=0.5, dv_floor=0.2e-3)
    assert result.code == 5
    assert not result.flagged
    assert result.k2 == pytest.approx(10.0, rel=1e-6)
    # code 5 drops 2.0, 2.2 and 2.0 mV over 0.125 mV at 0 dB
    expected = [10 * math.log10(drop / 0.125) for drop in (2.0, 2.2, 2.0)]
    assert result.gains_db[5] == pytest.approx(expected, abs=1e-6)


def test_round_trip_of_synthetic_gains():
    gains = {code: (10.0 + code, 11.0 + code / 2, 9.5 + code / 3) for code in range(8)}
    result = run(readings_for(gains), guard_db=5.0)
    for code in range(8):
        assert result.gains_db[code] == pytest.approx(gains[code], abs=1e-9)


# ----------------------------------------------------------------------------
# Test mode and reading checks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, pin", [("det_rf_idle", "det_rf"), ("det_ref_idle", "det_ref")])
def test_test_mode_not_taken(name, pin):
    readings = readings_for(flat_gains())
    readings[name] = 1.7
    with pytest.raises(ProcedureError, match=f"^{pin} at VDD: test mode did not take"):
        run(readings)


def test_source_off_reading_at_vdd_fails():
    readings = readings_for(flat_gains())
    readings["det_rf_off_4p6g"] = 1.8
    with pytest.raises(ProcedureError, match="det_rf at VDD.*det_rf_off_4p6g"):
        run(readings)


@pytest.mark.parametrize("drop", [-0.05e-3, 0.1e-3])
def test_drop_below_floor_names_code_and_frequency(drop):
    readings = readings_for(flat_gains())
    readings["det_rf_c3_4p0g"] = readings["det_rf_off_4p0g"] - drop
    with pytest.raises(ProcedureError, match="det_rf_c3_4p0g.*code 3 and 4.0 GHz"):
        run(readings)


def test_missing_reading_is_named():
    readings = readings_for(flat_gains())
    del readings["det_rf_c7_4p6g"]
    with pytest.raises(ProcedureError, match="det_rf_c7_4p6g is missing"):
        run(readings)


@pytest.mark.parametrize("value", [float("nan"), "1.2x", None])
def test_garbled_value_is_named(value):
    readings = readings_for(flat_gains())
    readings["det_ref_minus"] = value
    with pytest.raises(ProcedureError, match="det_ref_minus is not"):
        run(readings)


@pytest.mark.parametrize("name, value", [("vdd", 2.5), ("det_rf_c0_3p3g", 2.1),
                                         ("det_rf_c0_3p3g", -0.2)])
def test_out_of_range_reading_is_named(name, value):
    readings = readings_for(flat_gains())
    readings[name] = value
    with pytest.raises(ProcedureError, match=f"{name} out of range"):
        run(readings)


def test_swapped_vcal_step_fails():
    readings = readings_for(flat_gains())
    readings["vcal_plus"], readings["vcal_minus"] = readings["vcal_minus"], readings["vcal_plus"]
    with pytest.raises(ProcedureError, match="vcal_plus is -30 mV"):
        run(readings)


@pytest.mark.parametrize("constant, value", [("alpha", 1.5), ("alpha", 0.0),
                                             ("dv_floor", -1e-3), ("k2_design", float("nan"))])
def test_bad_constant_fails(constant, value):
    options = {"k2_design": K2, "alpha": ALPHA, "dv_floor": FLOOR, constant: value}
    with pytest.raises(ProcedureError, match=constant):
        run_procedure(readings_for(flat_gains()), **options)


# ----------------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------------
def gains_with(best, level=12.0, lift=1.0):
    gains = flat_gains(level)
    gains[best] = (level + lift, level + lift, level + lift)
    return gains


@pytest.mark.parametrize("best", [2, 6])
def test_highest_least_gain_wins_in_both_orders(best):
    code, flagged, _ = choose_code(gains_with(best))
    assert (code, flagged) == (best, False)


@pytest.mark.parametrize("wide, narrow", [(1, 6), (6, 1)])
def test_code_outside_guard_loses(wide, narrow):
    gains = flat_gains(10.0)
    gains[wide] = (14.0, 16.5, 14.0)
    gains[narrow] = (12.0, 13.0, 12.5)
    code, flagged, _ = choose_code(gains, guard_db=2.0)
    assert (code, flagged) == (narrow, False)


@pytest.mark.parametrize("least, other", [(1, 6), (6, 1)])
def test_no_code_in_guard_returns_least_spread_flagged(least, other):
    gains = {code: (10.0, 14.0, 12.0) for code in range(8)}
    gains[least] = (10.0, 12.5, 11.0)
    gains[other] = (10.0, 13.0, 11.0)
    code, flagged, reason = choose_code(gains, guard_db=2.0)
    assert (code, flagged) == (least, True)
    assert "no code inside" in reason


@pytest.mark.parametrize("pair, winner", [((3, 5), 3), ((5, 3), 3), ((2, 5), 5),
                                          ((5, 2), 5), ((4, 3), 4), ((0, 7), 7)])
def test_ties_go_nearest_reset_code_then_lower(pair, winner):
    gains = flat_gains(10.0)
    gains[pair[0]] = (13.0, 13.0, 13.0)
    gains[pair[1]] = (13.03, 13.03, 13.03)
    code, _, reason = choose_code(gains, tie_db=0.05)
    assert code == winner
    assert "tie among codes" in reason


def test_difference_above_tie_is_not_a_tie():
    gains = flat_gains(10.0)
    gains[3] = (13.0, 13.0, 13.0)
    gains[5] = (13.1, 13.1, 13.1)
    assert choose_code(gains, tie_db=0.05)[0] == 5


def test_flagged_result_from_whole_procedure():
    gains = {code: (10.0, 13.0 + code / 10, 11.0) for code in range(8)}
    result = run(readings_for(gains))
    assert result.flagged and result.code == 0


# ----------------------------------------------------------------------------
# Readings file and command line
# ----------------------------------------------------------------------------
def test_garbled_file_names_line_and_reading():
    with pytest.raises(ProcedureError, match="proc_garbled.txt:3: det_ref_idle is not a number"):
        read_readings(CASES / "proc_garbled.txt")


def test_nan_in_file_is_named():
    with pytest.raises(ProcedureError, match="det_rf_idle is not finite"):
        read_readings(CASES / "proc_nan.txt")


@pytest.mark.parametrize("line, message", [("det_rf_c5_4p0 = 1.19", "unknown reading"),
                                           ("vdd = 1.8", "vdd is given twice"),
                                           ("vdd 1.8", "expected 'name = value'")])
def test_bad_lines_fail(tmp_path, line, message):
    path = tmp_path / "readings.txt"
    path.write_text(NOMINAL.read_text() + line + "\n")
    with pytest.raises(ProcedureError, match=message):
        read_readings(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ProcedureError, match="cannot read"):
        read_readings(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "readings.txt"
    path.write_text("# nothing\n")
    with pytest.raises(ProcedureError, match="no readings"):
        read_readings(path)


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "sopla.procedure", *arguments], cwd=ROOT,
                          capture_output=True, text=True, check=False)


def test_command_prints_code():
    result = command(str(NOMINAL))
    assert result.returncode == 0, result.stderr
    assert "code = 5" in result.stdout.splitlines()
    assert "flagged = 0" in result.stdout.splitlines()


def test_command_option_overrides_file():
    result = command(str(NOMINAL), "--k2-design", "30")
    assert result.returncode == 1
    assert "K2 = 10 V/V^2 is 0.333 times" in result.stderr


def without_constants(tmp_path, keep=()):
    """proc_nominal.txt with its constants removed, except those in keep."""
    path = tmp_path / "readings.txt"
    lines = [line for line in NOMINAL.read_text().splitlines()
             if line.split("=")[0].strip() not in CONSTANT_NAMES
             or line.split("=")[0].strip() in keep]
    path.write_text("".join(line + "\n" for line in lines))
    return path


def printed_gains(stdout):
    """Gains of the command's table, {code: (g3p3, g4p0, g4p6)}."""
    gains = {}
    for line in stdout.splitlines():
        words = line.split()
        if len(words) == 5 and words[0].isdigit():
            gains[int(words[0])] = tuple(float(word) for word in words[1:4])
    assert sorted(gains) == list(range(8)), stdout
    return gains


def expected_gains(readings, **constants):
    result = run_procedure(readings, **constants)
    return result.code, result.gains_db


DESIGN = {"k2_design": design.K2_DESIGN, "alpha": design.ALPHA,
          "dv_floor": design.DV_FLOOR, "p_av_dbm": design.P_AV_DBM}


def test_command_without_constants_takes_design(tmp_path):
    path = without_constants(tmp_path)
    result = command(str(path))
    assert result.returncode == 0, result.stderr
    code, gains = expected_gains(read_readings(path), **DESIGN)
    assert f"code = {code}" in result.stdout.splitlines()
    for row, values in printed_gains(result.stdout).items():
        assert values == pytest.approx(gains[row], abs=0.006)

    # alpha of 0.888 against the file's 0.5 lowers every gain by 4.99 dB
    file_gains = run_procedure(read_readings(NOMINAL), k2_design=10.0, alpha=0.5,
                               dv_floor=0.2e-3).gains_db
    assert gains[5][1] - file_gains[5][1] == pytest.approx(20 * math.log10(0.5 / 0.888), abs=1e-6)


def test_command_missing_constant_comes_from_design(tmp_path):
    # The file gives every constant but alpha, which comes from the design.
    path = without_constants(tmp_path, keep=("k2_design", "dv_floor", "p_av_dbm"))
    result = command(str(path))
    assert result.returncode == 0, result.stderr
    _, gains = expected_gains(read_readings(path), k2_design=10.0, alpha=design.ALPHA,
                              dv_floor=0.2e-3)
    assert printed_gains(result.stdout)[5] == pytest.approx(gains[5], abs=0.006)
    assert "alpha is missing" not in result.stderr


def test_command_file_constant_overrides_design():
    result = command(str(NOMINAL))
    assert result.returncode == 0, result.stderr
    _, gains = expected_gains(read_readings(NOMINAL), k2_design=10.0, alpha=0.5,
                              dv_floor=0.2e-3)
    assert design.ALPHA != 0.5
    assert printed_gains(result.stdout)[5] == pytest.approx(gains[5], abs=0.006)


def test_command_option_overrides_file_gain():
    # alpha of 0.25 against the file's 0.5 raises every gain by 6.02 dB
    base = printed_gains(command(str(NOMINAL)).stdout)
    result = command(str(NOMINAL), "--alpha", "0.25")
    assert result.returncode == 0, result.stderr
    moved = printed_gains(result.stdout)
    for code in range(8):
        for before, after in zip(base[code], moved[code]):
            assert after - before == pytest.approx(20 * math.log10(2), abs=0.011)


def test_command_option_overrides_design(tmp_path):
    path = without_constants(tmp_path)
    result = command(str(path), "--k2-design", "30")
    assert result.returncode == 1
    assert "K2 = 10 V/V^2 is 0.333 times its design value 30" in result.stderr


# ----------------------------------------------------------------------------
# Serial frame
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code, det_en, bits", [(5, 0, [0, 1, 0, 1]), (5, 1, [1, 1, 0, 1]),
                                                (1, 0, [0, 0, 0, 1]), (4, 0, [0, 1, 0, 0]),
                                                (3, 1, [1, 0, 1, 1])])
def test_frame_bits(code, det_en, bits):
    assert frame_bits(code, det_en) == bits


@pytest.mark.parametrize("code, det_en", [(8, 0), (-1, 0), (2.0, 0), (True, 0), (3, 2), (3, 0.5)])
def test_frame_bits_rejects_bad_values(code, det_en):
    with pytest.raises(ValueError):
        frame_bits(code, det_en)


PERIOD = 5e-9
EDGE = 0.1e-9
VDD = 1.8
WRITES = [(10e-9, 5, 0), (40e-9, 3, 1)]


def level(points, time):
    times, volts = zip(*points)
    return float(np.interp(time, times, volts))


def rising_crossings(points, threshold):
    crossings = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < threshold <= v1:
            crossings.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return crossings


def test_waveform_points_increase_and_start_low():
    waves = frame_waveforms(WRITES, PERIOD, EDGE, VDD)
    for points in waves.values():
        times = [time for time, _ in points]
        assert points[0] == (0.0, 0.0)
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_sclk_rises_at_half_periods():
    waves = frame_waveforms(WRITES, PERIOD, EDGE, VDD)
    rises = rising_crossings(waves["sclk"], VDD / 2)
    expected = [start + (index + 0.5) * PERIOD for start, _, _ in WRITES for index in range(5)]
    assert rises == pytest.approx(expected, abs=1e-15)


def test_sdi_and_sle_around_each_rise():
    waves = frame_waveforms(WRITES, PERIOD, EDGE, VDD)
    rises = rising_crossings(waves["sclk"], VDD / 2)
    for number, (_, code, det_en) in enumerate(WRITES):
        frame_rises = rises[5 * number: 5 * number + 5]
        for rise, bit in zip(frame_rises, frame_bits(code, det_en)):
            for offset in (-PERIOD / 4, 0.0, PERIOD / 4):
                assert level(waves["sdi"], rise + offset) == pytest.approx(bit * VDD)
                assert level(waves["sle"], rise + offset) == 0.0
        for offset in (-PERIOD / 4, 0.0, PERIOD / 4):
            assert level(waves["sle"], frame_rises[4] + offset) == pytest.approx(VDD)


def test_register_model_loads_each_write():
    # Shift on a rise with sle low, load the holding register on a rise with sle high.
    waves = frame_waveforms(WRITES, PERIOD, EDGE, VDD)
    shift, loads = 0, []
    for rise in rising_crossings(waves["sclk"], VDD / 2):
        if level(waves["sle"], rise) > VDD / 2:
            loads.append((shift & 0b111, shift >> 3))
        else:
            shift = ((shift << 1) | int(level(waves["sdi"], rise) > VDD / 2)) & 0b1111
    assert loads == [(5, 0), (3, 1)]


@pytest.mark.parametrize("writes, period, edge", [([(10e-9, 5, 0), (30e-9, 3, 0)], 5e-9, 0.1e-9),
                                                  ([(0.05e-9, 5, 0)], 5e-9, 0.1e-9),
                                                  ([(10e-9, 5, 0)], 5e-9, 2.5e-9),
                                                  ([(10e-9, 5, 0)], -5e-9, 0.1e-9),
                                                  ([(10e-9, 9, 0)], 5e-9, 0.1e-9)])
def test_bad_writes_fail(writes, period, edge):
    with pytest.raises(ValueError):
        frame_waveforms(writes, period, edge, VDD)


def test_pwl_text():
    assert pwl_text([(0.0, 0.0), (1e-9, 1.8)]) == "pwl(0 0 1e-09 1.8)"
