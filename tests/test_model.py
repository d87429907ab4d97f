# ----------------------------------------------------------------------------
# test_model.py  Parameter fit of the Verilog-A model
# ----------------------------------------------------------------------------
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sopla import model, rf

CASES = Path(__file__).parent / "cases"
SOURCE = Path(__file__).resolve().parents[1] / "model" / "sopla.va"

# element values near the core's at tt, every one distinct
CORE = {
    "c_tn": 584e-15, "c_gi": 26e-15, "c_dc": 3.13e-12, "g_dc": 7e-6, "c_g": 100e-15,
    "g_g": 32e-6, "c_gs": 218e-15, "g_gs": 185e-6, "c_gd": 5.4e-15, "gm": 52.3e-3,
    "tau_m": 1.73e-12, "gmb": 11.4e-3, "c_s": 125e-15, "g_s": 35e-6, "c_sd": 11.1e-15,
    "g_sd": 222e-6, "a_cas": 1.005, "tau_c": 5.4e-12, "r_l": 21.13, "c_rl": 3.16e-15,
    "c_lc": 24.4e-15, "c_d0": 409e-15, "c_du": 75e-15, "g_d0": 388e-6, "g_du": 95e-6,
    "g_dv": 311e-6, "c_dv": 2.92e-15, "gm3": 30.6e-3, "tau_3": 1.05e-12, "g_mb3": 7.4e-3,
    "c_db": 127e-15, "c_dr": 31.8e-15, "g_dr": 1.7e-6, "g_m4": 2.1e-3, "c_m4": 110e-15,
    "g_o": 18.1e-3, "c_o": 48.7e-15, "c_oa": 81.5e-15, "r_dec": 1.135, "c_dec": 6.55e-12,
    "r_decb": 0.87, "c_decb": 6.14e-12, "g_bs": 119e-6, "c_bs": 93.3e-15,
}


def test_core_fit_returns_every_element():
    fitted = model.fit_core(model.core_y(CORE, code=0), model.core_y(CORE, code=7))
    for name, value in CORE.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-18), name


def test_core_fit_follows_the_code():
    fitted = model.fit_core(model.core_y(CORE, code=0), model.core_y(CORE, code=7))
    assert model.core_error(fitted, model.core_y(CORE, code=4), 4) < 1e-9
    # code 4 against a matrix of code 3 shows the bank's step
    assert model.core_error(fitted, model.core_y(CORE, code=3), 4) > 1e-3


def test_core_fit_swapped_codes_reverse_the_bank():
    fitted = model.fit_core(model.core_y(CORE, code=7), model.core_y(CORE, code=0))
    assert fitted["c_du"] == pytest.approx(-CORE["c_du"], rel=1e-6)


def test_core_fit_rejects_garbled_matrix():
    good = model.core_y(CORE, code=0)
    bad = good.copy()
    bad[2, 3] = np.nan
    with pytest.raises(model.FitError):
        model.fit_core(good, bad)
    with pytest.raises(model.FitError):
        model.fit_core(good, good[:7, :7])


def test_core_fit_rejects_reversed_transconductance():
    y = model.core_y(dict(CORE, gm=-CORE["gm"]), code=0)
    with pytest.raises(model.FitError):
        model.fit_core(y, y)


def test_core_fit_rejects_buffer_decoupling_of_the_wrong_sign():
    y = model.core_y(CORE, code=0)
    supply, ground = model.PORTS.index("vddb"), model.PORTS.index("vssb")
    y[supply, ground] = -y[supply, ground]
    with pytest.raises(model.FitError, match="buffer's supply decoupling"):
        model.fit_core(y, y)


def write_columns(folder: Path, y: np.ndarray, frequency: float = 4e9) -> list[Path]:
    paths = []
    for column in range(len(model.PORTS)):
        words = []
        for row in range(len(model.PORTS)):
            current = -y[row, column]
            words += [f"{frequency:.8e}", f"{current.real:.8e}", f"{current.imag:.8e}"]
        path = folder / f"y_{column + 1}.dat"
        path.write_text(" ".join(words) + "\n")
        paths.append(path)
    return paths


def test_block_run_files_give_the_matrix(tmp_path):
    y = model.core_y(CORE, code=4)
    read = model.read_y_columns(write_columns(tmp_path, y))
    assert np.allclose(read, y, rtol=1e-7, atol=1e-15)
    # transposed files give the transposed matrix, which the fit must not take for it
    assert not np.allclose(model.read_y_columns(write_columns(tmp_path, y.T)), y, rtol=1e-3)


def test_block_run_files_missing_or_garbled(tmp_path):
    paths = write_columns(tmp_path, model.core_y(CORE, code=4))
    with pytest.raises(model.FitError):
        model.read_y_columns(paths[:-1])
    paths[3].unlink()
    with pytest.raises(model.FitError):
        model.read_y_columns(paths)
    paths[3] = CASES / "model_y_garbled.dat"
    with pytest.raises(model.FitError):
        model.read_y_columns(paths)


def test_block_run_files_at_another_frequency(tmp_path):
    paths = write_columns(tmp_path, model.core_y(CORE, code=4), frequency=3.9e9)
    with pytest.raises(model.FitError):
        model.read_y_columns(paths)


# ----------------------------------------------------------------------------
# Verilog-A model against the fit's admittance
# ----------------------------------------------------------------------------
COILS    = {"l1": 2.62e-9, "lg": 6.95e-9, "ls": 0.53e-9, "ld": 1.83e-9}
DETECTOR = {"alpha": 0.888, "k2": 19.2, "g1": 3.0, "v0": 0.5, "r_b": 10e3, "drop_rf": 0.4,
            "drop_ref": 0.4, "r_di": 52.0, "c_di": 19e-15}
PINS     = ("rfin", "rfout", "vdda", "vddb", "vssb", "vssi", "board", "vdd_board")
INNER    = ("tn", "gi", "g", "s", "d", "ld")


def pin_admittance(params: dict, frequency: float = 4e9, code: int = 4) -> np.ndarray:
    """Admittance at the model's pins with vssa as reference, from the fit's
    core matrix with the coils, CT's own return and the detector's input."""
    w = 2 * math.pi * frequency
    names = list(model.PORTS) + ["rfin", "board", "vssi", "vdd_board"]
    index = {name: number for number, name in enumerate(names)}
    y = np.zeros((len(names), len(names)), dtype=complex)
    y[:len(model.PORTS), :len(model.PORTS)] = model.core_y(params, frequency, code)

    def branch(a, b, value):
        i, j = index[a], index[b]
        y[i, i] += value
        y[j, j] += value
        y[i, j] -= value
        y[j, i] -= value

    # the model's coils, Q of 10 at 4 GHz
    def coil(inductance):
        return 1 / (1j * w * inductance + 2 * math.pi * 4e9 * inductance / 10)

    y[index["tn"], index["tn"]] -= 1j * w * params["c_tn"]
    branch("tn", "vssi", 1j * w * params["c_tn"])
    branch("rfin", "tn", coil(params["l1"]))
    branch("tn", "gi", coil(params["lg"]))
    branch("s", "board", coil(params["ls"]))
    branch("ld", "vdd_board", coil(params["ld"]))
    y[index["rfout"], index["rfout"]] += 1 / (params["r_di"] + 1 / (1j * w * params["c_di"]))

    pins = [index[name] for name in PINS]
    inner = [index[name] for name in INNER]
    a, b = y[np.ix_(pins, pins)], y[np.ix_(pins, inner)]
    c, d = y[np.ix_(inner, pins)], y[np.ix_(inner, inner)]
    return a - b @ np.linalg.solve(d, c)


def simulated_pin_admittance(folder: Path, params: dict, frequency: float = 4e9) -> np.ndarray:
    """The same matrix from ngspice on the compiled model, one pin driven a run."""
    osdi = folder / "sopla.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], check=True, capture_output=True)
    card = model.model_card("sopla_fit", params) + "".join(
        f"+ {name:<8} = {value:.6e}\n" for name, value in COILS.items())
    sources = "\n".join(f"V{pin} {pin} 0 dc 0 ac 0" for pin in PINS)
    runs = "\n".join(f"alter v{pin} acmag = 1\nac lin 1 {frequency:g} {frequency:g}\n"
                     f"wrdata y_{pin}.dat {' '.join(f'i(v{other})' for other in PINS)}\n"
                     f"alter v{pin} acmag = 0" for pin in PINS)
    (folder / "pins.sp").write_text(f"""pin admittance of the model
{card}
{sources}
Vdet  det 0 0
NDUT  rfin rfout vdda 0 vddb vssb vssi 0 board vdd_board det det det sopla_fit code=4
.control
pre_osdi {osdi}
set num_threads=1
{runs}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=folder, capture_output=True,
                            text=True, check=False)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in log.lower(), log
    y = np.zeros((len(PINS), len(PINS)), dtype=complex)
    for column, pin in enumerate(PINS):
        _, vectors = rf.read_wrdata(folder / f"y_{pin}.dat", [f"i(v{other})" for other in PINS])
        for row, other in enumerate(PINS):
            y[row, column] = -vectors[f"i(v{other})"][0]
    return y


@pytest.fixture(scope="module")
def card_params():
    params = dict(CORE, **COILS, **DETECTOR)
    params.update(b3=0.0, idd=6.3e-3, idd_b=3.4e-3, in_d=0.0)
    return params


def test_compiled_model_matches_core_y_at_its_pins(tmp_path, card_params):
    simulated = simulated_pin_admittance(tmp_path, card_params)
    expected = pin_admittance(card_params)
    # the 1 nF blocks and the 100 ns high-pass move an entry by about 0.1%
    error = np.abs(simulated - expected) / np.maximum(np.abs(expected), 1e-3)
    assert error.max() < 3e-3
    vssi, rfin = PINS.index("vssi"), PINS.index("rfin")
    assert abs(simulated[vssi, rfin]) > 1e-3


@pytest.mark.parametrize("changes", [
    {"c_tn": 2 * CORE["c_tn"]},
    {"c_decb": 2 * CORE["c_decb"]},
    {"g_mb3": -CORE["g_mb3"]},
    {"c_db": 2 * CORE["c_db"]},
])
def test_pin_admittance_sees_a_wrong_element(card_params, changes):
    right = pin_admittance(card_params)
    wrong = pin_admittance(dict(card_params, **changes))
    assert np.max(np.abs(wrong - right) / np.maximum(np.abs(right), 1e-3)) > 1e-2


# ----------------------------------------------------------------------------
# Detectors
# ----------------------------------------------------------------------------
def detector_readings(k2=7.5, g1=3.8, step=0.03, vdd=1.8, v0=0.826, idle=0.44, r_b=13.2e3):
    def drop(x):
        return idle + g1 * x + k2 * x * x

    return {
        "vdd": vdd, "vcal_open": v0, "det_rf_idle": vdd - 0.43, "det_ref_idle": vdd - idle,
        "vcal_plus": v0 + step, "vcal_minus": v0 - step * 0.98,
        "det_ref_plus": vdd - drop(step), "det_ref_minus": vdd - drop(-step * 0.98),
        "i_plus": step / r_b,
    }


def test_detector_fit_known_square_law():
    fitted = model.fit_detector(detector_readings(), 1j * 2 * math.pi * 4e9 * 8e-15, 0.967)
    assert fitted["k2"] == pytest.approx(7.5, rel=1e-9)
    assert fitted["g1"] == pytest.approx(3.8, rel=1e-9)
    assert fitted["r_b"] == pytest.approx(13.2e3, rel=1e-9)
    assert fitted["drop_ref"] == pytest.approx(0.44, rel=1e-9)
    assert fitted["drop_rf"] == pytest.approx(0.43, rel=1e-9)
    assert fitted["c_di"] == pytest.approx(8e-15, rel=1e-9)
    assert fitted["alpha"] == pytest.approx(0.967)


def test_detector_fit_takes_the_magnitude_of_alpha():
    fitted = model.fit_detector(detector_readings(), 1j * 1e-4, 0.6 - 0.8j)
    assert fitted["alpha"] == pytest.approx(1.0)


def test_detector_fit_rejects_swapped_steps():
    readings = detector_readings()
    readings["vcal_plus"], readings["vcal_minus"] = readings["vcal_minus"], readings["vcal_plus"]
    with pytest.raises(model.FitError):
        model.fit_detector(readings, 1j * 1e-4, 0.97)


def test_detector_fit_rejects_missing_or_garbled_reading():
    readings = detector_readings()
    del readings["i_plus"]
    with pytest.raises(model.FitError):
        model.fit_detector(readings, 1j * 1e-4, 0.97)
    readings = detector_readings()
    readings["det_ref_plus"] = float("nan")
    with pytest.raises(model.FitError):
        model.fit_detector(readings, 1j * 1e-4, 0.97)


def test_detector_fit_rejects_inverted_law():
    with pytest.raises(model.FitError):
        model.fit_detector(detector_readings(k2=-7.5), 1j * 1e-4, 0.97)


# ----------------------------------------------------------------------------
# Noise and third-order term
# ----------------------------------------------------------------------------
def test_noise_fit_known_density():
    zero, slope, density = 9.5e-18, 3.8e3, 6.3e-22
    assert model.fit_noise(zero + slope * density, zero, zero + slope * 1e-22, 1e-22) == \
        pytest.approx(density, rel=1e-9)


def test_noise_fit_rejects_transistors_below_the_model():
    with pytest.raises(model.FitError):
        model.fit_noise(9e-18, 9.5e-18, 9.9e-18, 1e-22)
    with pytest.raises(model.FitError):
        model.fit_noise(1.2e-17, 9.9e-18, 9.5e-18, 1e-22)
    with pytest.raises(model.FitError):
        model.fit_noise(float("nan"), 9.5e-18, 9.9e-18, 1e-22)


def test_third_order_fit_known_term():
    b3, drive, small = -4.8, 3.77, 2.68
    amplitudes = np.array([0.02, 0.04])
    gains = small * (1 + 0.75 * b3 * (drive * amplitudes) ** 2)
    assert model.fit_third(small, amplitudes, gains, drive) == pytest.approx(b3, rel=1e-9)
    expanding = small * (1 - 0.75 * b3 * (drive * amplitudes) ** 2)
    assert model.fit_third(small, amplitudes, expanding, drive) == pytest.approx(-b3, rel=1e-9)


def test_third_order_fit_rejects_garbled_run():
    with pytest.raises(model.FitError):
        model.fit_third(2.68, [0.02, 0.04], [2.6], 3.77)
    with pytest.raises(model.FitError):
        model.fit_third(2.68, [0.02, 0.04], [2.6, float("nan")], 3.77)
    with pytest.raises(model.FitError):
        model.fit_third(2.68, [], [], 3.77)


# ----------------------------------------------------------------------------
# Tone arithmetic
# ----------------------------------------------------------------------------
def test_tone_amplitude_and_phase():
    frequency = 4e9
    times = np.arange(64) / (16 * frequency)
    samples = 0.3 * np.sin(2 * math.pi * frequency * times) + 0.1
    value = model.tone(samples, times, frequency)
    assert abs(value) == pytest.approx(0.3, rel=1e-9)
    assert value.imag == pytest.approx(-0.3, rel=1e-9)
    # a tone beside it in the same window leaves no trace
    other = samples + 0.2 * np.sin(2 * math.pi * 2 * frequency * times)
    assert abs(model.tone(other, times, frequency)) == pytest.approx(0.3, rel=1e-9)


def test_tone_rejects_partial_periods_and_uneven_steps():
    frequency = 4e9
    times = np.arange(60) / (16 * frequency)
    with pytest.raises(model.FitError):
        model.tone(np.sin(2 * math.pi * frequency * times), times, frequency)
    times = np.arange(64) / (16 * frequency)
    times[10] += 1e-13
    with pytest.raises(model.FitError):
        model.tone(np.sin(2 * math.pi * frequency * times), times, frequency)


def test_dbm_of_a_known_sine():
    assert model.dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-12)
    assert model.dbm(0.02) == pytest.approx(-23.979, abs=1e-3)


def test_iip3_takes_the_worse_tones_in_both_orders():
    assert model.iip3_dbm(-30, [1.0, 0.9], [0.01, 0.005]) == pytest.approx(
        -30 + 10 * math.log10(0.9 / 0.01))
    assert model.iip3_dbm(-30, [0.9, 1.0], [0.005, 0.01]) == pytest.approx(
        -30 + 10 * math.log10(0.9 / 0.01))
    assert model.iip3_dbm(-30, [1.0, 1.0], [0.01, 0.01]) == pytest.approx(-10.0)


def test_iip3_rejects_missing_products():
    with pytest.raises(model.FitError):
        model.iip3_dbm(-30, [1.0, 1.0], [0.0, 0.01])
    with pytest.raises(model.FitError):
        model.iip3_dbm(-30, [1.0], [0.01, 0.01])


# ----------------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------------
def test_model_card_holds_every_parameter():
    params = {name: index + 1.0 for index, name in enumerate(model.MODEL_NAMES)}
    text = model.model_card("sopla_fit", params)
    assert text.startswith(".model sopla_fit sopla\n")
    assert len(text.splitlines()) == len(model.MODEL_NAMES) + 1
    del params["k2"]
    with pytest.raises(model.FitError):
        model.model_card("sopla_fit", params)
    params["k2"] = float("inf")
    with pytest.raises(model.FitError):
        model.model_card("sopla_fit", params)


def test_window_mean_over_whole_periods():
    frequency = 4.6e9
    times = np.arange(0, 12e-9, 1 / (16 * 4.6e9) * 1.37)
    samples = 1.35 - 0.008 + 0.013 * np.sin(2 * math.pi * frequency * times)
    span = round(4e-9 * frequency) / frequency
    assert model.window_mean(times, samples, 10e-9, span) == pytest.approx(1.342, abs=2e-6)
    # a window of half a period more keeps part of the ripple
    assert abs(model.window_mean(times, samples, 10e-9, span + 0.5 / frequency)
               - 1.342) > 1e-4


def test_window_mean_of_a_ramp_and_its_edges():
    times = np.linspace(0, 10e-9, 1001)
    assert model.window_mean(times, times * 1e9, 8e-9, 4e-9) == pytest.approx(6.0, rel=1e-9)
    with pytest.raises(model.FitError):
        model.window_mean(times, times * 1e9, 12e-9, 4e-9)
    with pytest.raises(model.FitError):
        model.window_mean(times[::-1], times * 1e9, 8e-9, 4e-9)
    samples = times * 1e9
    samples[500] = np.nan
    with pytest.raises(model.FitError):
        model.window_mean(times, samples, 8e-9, 4e-9)
