# ----------------------------------------------------------------------------
# test_rf.py  Tests of the stability, gain, noise and wrdata helpers
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from sopla import rf
from sopla.rf import WrdataError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
RUNS = ROOT / "build" / "rf"
PAD_DECK = CASES / "rf_pad3db.sp"

ATTENUATOR = (0.0, 2 ** -0.5, 2 ** -0.5, 0.0)    # matched 3 dB pad
SERIES_50 = (1 / 3, 2 / 3, 2 / 3, 1 / 3)         # 50 ohm in series between the ports
ACTIVE = (0.5, 0.2, 2.0, 0.5)
ACTIVE_COMPLEX = (0.5j, 0.2, 2.0, 0.3)


def two_port(*rows):
    return rf.s_matrix(*zip(*rows))


# ----------------------------------------------------------------------------
# Stability factors
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("parameters, k, mu", [
    # |D|^2 = 1/4: K = (1 + 1/4) / (2 x 1/2), mu = 1 / (0 + 1/2)
    (ATTENUATOR, 1.25, 2.0),
    # D = 1/9 - 4/9: K = (1 - 2/9 + 1/9) / (8/9), mu = (8/9) / (|1/3 + 1/9| + 4/9)
    (SERIES_50, 1.0, 1.0),
    # D = 0.25 - 0.4: K = (1 - 0.5 + 0.0225) / 0.8, mu = 0.75 / (|0.5 + 0.075| + 0.4)
    (ACTIVE, 0.653125, 0.75 / 0.975),
    # D = -0.4 + 0.15j: K = (1 - 0.25 - 0.09 + 0.1825) / 0.8,
    # mu = 0.75 / (|0.3 - (0.075 + 0.2j)| + 0.4) = 0.75 / (0.30104 + 0.4)
    (ACTIVE_COMPLEX, 1.053125, 0.75 / (math.sqrt(0.090625) + 0.4)),
])
def test_k_and_mu_by_hand(parameters, k, mu):
    s = two_port(parameters)
    assert rf.rollett_k(s) == pytest.approx([k], rel=1e-9)
    assert rf.mu(s) == pytest.approx([mu], rel=1e-9)


def test_mu_is_not_the_source_side_factor():
    # With the ports swapped the complex case gives mu' = 0.91 / (|0.12 + 0.455j| + 0.4).
    swapped = rf.mu(two_port((0.3, 0.2, 2.0, 0.5j)))
    assert swapped == pytest.approx([0.91 / (abs(0.12 + 0.455j) + 0.4)], rel=1e-9)
    assert abs(swapped[0] - rf.mu(two_port(ACTIVE_COMPLEX))[0]) > 0.02


def test_unilateral_k_and_mu_are_infinite():
    s = two_port((0.3, 0.0, 3.0, 0.0))
    assert np.isinf(rf.rollett_k(s)).all()
    assert np.isinf(rf.mu(s)).all()


def test_network_input_matches_array():
    s = two_port(ATTENUATOR, ACTIVE)
    network = skrf.Network(frequency=skrf.Frequency.from_f([3e9, 4e9], unit="hz"), s=s)
    assert rf.rollett_k(network) == pytest.approx(rf.rollett_k(s))
    assert rf.mu(network) == pytest.approx(rf.mu(s))


@pytest.mark.parametrize("order", [(ATTENUATOR, ACTIVE), (ACTIVE, ATTENUATOR)])
def test_k_and_mu_minimum_in_both_orders(order):
    s = two_port(*order)
    frequencies = [1e9, 2e9]
    where = frequencies[order.index(ACTIVE)]
    assert rf.k_min(s, frequencies) == pytest.approx((0.653125, where))
    assert rf.mu_min(s, frequencies) == pytest.approx((0.75 / 0.975, where))


@pytest.mark.parametrize("shape", [(3, 2), (2, 3, 3), (0, 2, 2)])
def test_bad_s_shape_fails(shape):
    with pytest.raises(ValueError, match="shape"):
        rf.rollett_k(np.zeros(shape, dtype=complex))


def test_non_finite_s_fails():
    s = two_port(ACTIVE)
    s[0, 1, 0] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        rf.mu(s)


# ----------------------------------------------------------------------------
# Worst points and band
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values, at_min, at_max", [([3.0, 1.0, 2.0], 2e9, 1e9),
                                                    ([1.0, 2.0, 3.0], 1e9, 3e9),
                                                    ([3.0, 2.0, 1.0], 3e9, 1e9)])
def test_minimum_and_maximum_points(values, at_min, at_max):
    frequencies = [1e9, 2e9, 3e9]
    assert rf.minimum_point(values, frequencies) == (min(values), at_min)
    assert rf.maximum_point(values, frequencies) == (max(values), at_max)


def test_band_limits_the_pick():
    frequencies = [2.0e9, 3.1e9, 4.0e9, 4.8e9, 6.0e9]
    gains = [0.0, 12.0, 13.0, 11.0, 30.0]
    assert rf.minimum_point(gains, frequencies, rf.BAND) == (11.0, 4.8e9)
    assert rf.maximum_point(gains, frequencies, rf.BAND) == (13.0, 4.0e9)
    assert rf.flatness_db(gains, frequencies, rf.BAND) == pytest.approx(2.0)


def test_band_edge_with_rounding_is_inside():
    assert rf.in_band([3.0999999999e9, 4.8000000001e9]).all()


def test_reversed_band_fails():
    with pytest.raises(ValueError, match="reversed"):
        rf.in_band([4e9], (4.8e9, 3.1e9))


def test_empty_band_fails():
    with pytest.raises(ValueError, match="no point"):
        rf.in_band([1e9, 2e9])


def test_mismatched_lengths_fail():
    with pytest.raises(ValueError, match="one length"):
        rf.minimum_point([1.0, 2.0], [1e9])


def test_nan_value_fails():
    with pytest.raises(ValueError, match="NaN"):
        rf.minimum_point([1.0, float("nan")], [1e9, 2e9])


# ----------------------------------------------------------------------------
# Gain, flatness and output resistance
# ----------------------------------------------------------------------------
def test_s21_and_s11_db():
    s = two_port((0.1, 0.0, 0.5, 0.0), (0.5j, 0.0, -2.0, 0.0))
    assert rf.s21_db(s) == pytest.approx([-6.0206, 6.0206], abs=1e-4)
    assert rf.s11_db(s) == pytest.approx([-20.0, -6.0206], abs=1e-4)


@pytest.mark.parametrize("gains", [[10.0, 12.0, 9.0], [9.0, 12.0, 10.0], [12.0, 9.0, 10.0]])
def test_flatness_in_every_order(gains):
    assert rf.flatness_db(gains) == pytest.approx(3.0)


def test_flatness_band_without_frequencies_fails():
    with pytest.raises(ValueError, match="frequencies"):
        rf.flatness_db([1.0, 2.0], band=rf.BAND)


def _s22_of(impedance):
    return (impedance - 50.0) / (impedance + 50.0)


@pytest.mark.parametrize("s22, resistance", [
    (0.0, 50.0), (1 / 3, 100.0), (-1 / 3, 25.0),
    # 100 ohm with a shunt capacitor of 10 mS: Z = 50 - 50j, so Re(Z) is half the resistance
    (_s22_of(1 / (0.01 + 0.01j)), 100.0),
    # 0.2 + 0.1j: (0.8 - 0.1j) / (1.2 + 0.1j) = (0.95 - 0.2j) / 1.45
    (0.2 + 0.1j, 50 * 1.45 / 0.95)])
def test_output_resistance(s22, resistance):
    assert rf.output_resistance(s22) == pytest.approx(resistance, rel=1e-9)


@pytest.mark.parametrize("s22, message", [([0.5, 1j], "open"), ([-1.0], "shorted")])
def test_output_resistance_reactive_or_shorted_fails(s22, message):
    with pytest.raises(ValueError, match=message):
        rf.output_resistance(s22)


# ----------------------------------------------------------------------------
# Noise figure arithmetic
# ----------------------------------------------------------------------------
def test_nf_db_of_known_densities():
    source = math.sqrt(4 * 1.380649e-23 * 290.0 * 50.0)
    assert rf.nf_db([source, source * math.sqrt(2), source * 2]) == pytest.approx(
        [0.0, 10 * math.log10(2), 10 * math.log10(4)], abs=1e-9)


def test_nf_db_follows_rs_and_t0():
    density = math.sqrt(4 * 1.380649e-23 * 290.0 * 50.0 * 2)
    assert rf.nf_db(density, rs=100.0) == pytest.approx(0.0, abs=1e-9)
    assert rf.nf_db(density * math.sqrt(300.0 / 290.0), t0=300.0) == pytest.approx(
        10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("density", [[], [float("nan")], [-1e-9], [0.0], [1e-10]])
def test_nf_db_bad_density_fails(density):
    with pytest.raises(ValueError):
        rf.nf_db(density)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------
EXPECTED_OUT = [0.5 + 0.25j, 0.4 - 0.3j, -0.1 + 0.7j]
EXPECTED_IN = [0.1 - 0.2j, 0.05 + 0.0j, 0.0 + 0.3j]


@pytest.mark.parametrize("name", ["rf_wrdata_single.txt", "rf_wrdata_repeated.txt"])
def test_wrdata_layouts(name):
    scale, vectors = rf.read_wrdata(CASES / name, ["v(out)", "v(in)"])
    assert scale == pytest.approx([3.1e9, 4.0e9, 4.8e9])
    assert vectors["v(out)"] == pytest.approx(EXPECTED_OUT)
    assert vectors["v(in)"] == pytest.approx(EXPECTED_IN)


def test_wrdata_real_columns():
    scale, vectors = rf.read_wrdata(CASES / "rf_wrdata_real.txt", ["v(det_rf)", "v(det_ref)"],
                                    complex_values=False)
    assert scale == pytest.approx([1e-9, 2e-9])
    assert vectors["v(det_rf)"] == pytest.approx([0.1, 0.2])
    assert vectors["v(det_ref)"] == pytest.approx([1.75, 1.7])


@pytest.mark.parametrize("name, names, message", [
    ("rf_wrdata_garbled.txt", ["v(out)", "v(in)"], ":3: garbled value"),
    ("rf_wrdata_short.txt", ["v(out)", "v(in)"], ":3: 4 columns, expected 5 or 6"),
    ("rf_wrdata_nan.txt", ["v(out)", "v(in)"], ":3: value not finite"),
    ("rf_wrdata_scale.txt", ["v(out)", "v(in)"], "scale column of v\\(in\\) differs"),
    ("rf_wrdata_header.txt", ["v(out)", "v(in)"], "column of 'v\\(in\\)' is headed 'v\\(rfin\\)'"),
    ("rf_wrdata_single.txt", ["v(out)"], "5 columns, expected 3"),
    ("rf_wrdata_absent.txt", ["v(out)"], "cannot read"),
])
def test_wrdata_bad_input_fails(name, names, message):
    with pytest.raises(WrdataError, match=message):
        rf.read_wrdata(CASES / name, names)


def test_wrdata_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text(" frequency v(out) v(out)\n")
    with pytest.raises(WrdataError, match="no data rows"):
        rf.read_wrdata(path, ["v(out)"])


# ----------------------------------------------------------------------------
# Matched 3 dB pad in ngspice
# ----------------------------------------------------------------------------
def run_pad(name, replacements=()):
    """Run the pad deck with text replacements in its own folder under build/rf."""
    text = PAD_DECK.read_text()
    for old, new in replacements:
        assert old in text, f"{old!r} not in the pad deck"
        text = text.replace(old, new)
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "pad3db.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "pad3db.sp"], cwd=folder, capture_output=True,
                            text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr
    return folder


def pad_nf_db(folder):
    frequencies, vectors = rf.read_wrdata(folder / "pad3db_inoise.txt", ["inoise_spectrum"],
                                          complex_values=False)
    assert frequencies == pytest.approx(np.linspace(3.1e9, 4.8e9, 5))
    return rf.nf_db(vectors["inoise_spectrum"])


LOSS = 2.0
WARM = 300.15


def test_pad_gives_its_loss():
    assert pad_nf_db(run_pad("pad_nominal")) == pytest.approx(
        np.full(5, 10 * math.log10(LOSS)), abs=0.02)


@pytest.mark.parametrize("circuit", ["85", "-40"])
def test_pad_figure_holds_at_other_circuit_temperatures(circuit):
    folder = run_pad(f"pad_circuit_{circuit}", [(".param tcircuit = 27", f".param tcircuit = {circuit}")])
    assert pad_nf_db(folder) == pytest.approx(np.full(5, 10 * math.log10(LOSS)), abs=0.005)


def test_warm_pad_adds_its_temperature():
    # F = 1 + (L - 1) T / T0 with the pad at 27 C
    folder = run_pad("pad_warm", [(".param tpad     = 16.85", ".param tpad     = 27")])
    expected = 10 * math.log10(1 + (LOSS - 1) * WARM / 290.0)
    assert pad_nf_db(folder) == pytest.approx(np.full(5, expected), abs=0.005)


def test_noisy_load_is_seen():
    # A 50 ohm load at 27 C adds kT/T0 L at the input: F = L (T0 + T) / T0.
    folder = run_pad("pad_noisy_load", [("noisy=0", "noisy=1")])
    expected = 10 * math.log10(LOSS * (290.0 + WARM) / 290.0)
    assert pad_nf_db(folder) == pytest.approx(np.full(5, expected), abs=0.005)


def test_noiseless_source_gives_the_pad_loss():
    # The source resistor is silent and its noise is added at 290 K by nf_db_added.
    folder = run_pad("pad_noiseless_source", [("rsource  in   a    50        dtemp={tsource-tcircuit}",
                                               "rsource  in   a    50        noisy=0")])
    frequencies, vectors = rf.read_wrdata(folder / "pad3db_inoise.txt", ["inoise_spectrum"],
                                          complex_values=False)
    assert rf.nf_db_added(vectors["inoise_spectrum"]) == pytest.approx(
        np.full(5, 10 * math.log10(LOSS)), abs=0.02)


@pytest.mark.parametrize("density, expected", [(0.0, 0.0), (math.sqrt(4 * 1.380649e-23 * 290 * 50), 3.0103),
                                               (math.sqrt(3 * 4 * 1.380649e-23 * 290 * 50), 6.0206)])
def test_nf_db_added_of_known_densities(density, expected):
    assert float(rf.nf_db_added([density])[0]) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("density", [[], [float("nan")], [-1e-9]])
def test_nf_db_added_bad_density_fails(density):
    with pytest.raises(ValueError):
        rf.nf_db_added(density)


def test_instance_temp_is_not_the_noise_temperature():
    # ngspice 45 accepts temp=16.85 on a resistor, but .noise runs it at
    # 290 K + TNOM (27) = 317 K, so the deck uses dtemp.
    folder = run_pad("pad_instance_temp", [("dtemp={tsource-tcircuit}", "temp={tsource}"),
                                           ("dtemp={tpad-tcircuit}", "temp={tpad}")])
    expected = 10 * math.log10(LOSS * 317.0 / 290.0)
    assert pad_nf_db(folder) == pytest.approx(np.full(5, expected), abs=0.005)


@pytest.mark.parametrize("name", ["pad3db_ac.txt", "pad3db_ac_repeated.txt"])
def test_pad_ac_through_wrdata(name):
    folder = run_pad(f"pad_ac_{name.split('.')[0]}")
    _, vectors = rf.read_wrdata(folder / name, ["v(out)", "v(mid)"])
    # S21 = 2 v(out) with a 1 V source behind 50 ohm: 1/sqrt(2)
    s21 = 2.0 * vectors["v(out)"]
    assert 20 * np.log10(np.abs(s21)) == pytest.approx(np.full(5, -10 * math.log10(LOSS)), abs=1e-4)


# ------------------------------------------------------ transient tones ----
def test_trapezoidal_tone_ratio():
    # pi / (10 tan(pi / 10)) = 0.96689; a factor of 2 or the inverse ratio misses
    assert rf.trapezoidal_tone(4e9, 10) == pytest.approx(4e9 * 0.966882, rel=1e-5)
    assert rf.trapezoidal_tone(4e9, 20) == pytest.approx(4e9 * 0.991762, rel=1e-5)


def test_trapezoidal_tone_stands_for_its_frequency():
    """A fixed-step trapezoidal RC low-pass driven at the tone gives the response at f.

    The pole sits at f, where the continuous gain is 1 / sqrt(2); driven at f
    itself with ten steps a period the same run reads 0.695.
    """
    f, points = 1.0, 10

    def amplitude(drive):
        h = 1.0 / (points * drive)
        tau = 1.0 / (2.0 * math.pi * f)
        v, u_old = 0.0, 0.0
        tone = 0.0
        for step in range(1, 400 * points + 1):
            u = math.sin(2.0 * math.pi * drive * step * h)
            v = (v * (1.0 - h / (2.0 * tau)) + (u + u_old) * h / (2.0 * tau)) / (1.0 + h / (2.0 * tau))
            u_old = u
            if step > 390 * points:     # the tone's bin over the last ten periods
                tone += v * complex(math.cos(2.0 * math.pi * step / points),
                                    -math.sin(2.0 * math.pi * step / points))
        return abs(tone) * 2.0 / (10 * points)

    assert amplitude(rf.trapezoidal_tone(f, points)) == pytest.approx(1.0 / math.sqrt(2.0), abs=2e-3)
    assert amplitude(f) < 1.0 / math.sqrt(2.0) - 0.01


@pytest.mark.parametrize("points", [3, 2.5, True])
def test_trapezoidal_tone_refuses_too_few_points(points):
    with pytest.raises(ValueError):
        rf.trapezoidal_tone(4e9, points)


def test_trapezoidal_tone_refuses_a_bad_frequency():
    for frequency in (0.0, -1e9, float("nan")):
        with pytest.raises(ValueError):
            rf.trapezoidal_tone(frequency, 10)


def test_pwl_points_keep_edges_and_ends():
    times = [0, 1, 2, 3, 4, 5, 6, 7]
    values = [0, 0, 0, 0.9, 1.8, 1.8, 1.8, 1.8]
    assert rf.pwl_points(times, values, 1e-3) == [(0, 0), (2, 0), (3, 0.9), (4, 1.8), (7, 1.8)]


def test_pwl_points_falling_edge():
    times = [0, 1, 2, 3, 4]
    values = [1.8, 1.8, 0.0, 0.0, 0.0]
    assert rf.pwl_points(times, values, 1e-3) == [(0, 1.8), (1, 1.8), (2, 0.0), (4, 0.0)]


@pytest.mark.parametrize("times, values", [
    ([0, 1], [0]),                    # unequal lengths
    ([0], [0]),                       # one sample
    ([0, 2, 1], [0, 0, 0]),           # time not rising
    ([0, 1, 2], [0, float("nan"), 0]),
])
def test_pwl_points_refuse_garbled_samples(times, values):
    with pytest.raises(ValueError):
        rf.pwl_points(times, values, 1e-3)


def test_pwl_from_moves_and_starts_with_the_level_at_start():
    points = [(0.0, 0.0), (1.0, 0.0), (2.0, 1.8), (5.0, 1.8), (6.0, 0.0)]
    assert rf.pwl_from(points, 1.5) == [(0.0, 0.9), (0.5, 1.8), (3.5, 1.8), (4.5, 0.0)]
    assert rf.pwl_from(points, 0.0) == [(0.0, 0.0), (1.0, 0.0), (2.0, 1.8), (5.0, 1.8), (6.0, 0.0)]


@pytest.mark.parametrize("points, start", [
    ([(0.0, 0.0), (1.0, 1.0)], 1.0),          # nothing after start
    ([(0.0, 0.0), (1.0, 1.0)], -0.5),         # before the first point
    ([(0.0, 0.0), (0.0, 1.0)], 0.0),          # times not rising
    ([], 0.0),
])
def test_pwl_from_refuses_a_bad_start_or_points(points, start):
    with pytest.raises(ValueError):
        rf.pwl_from(points, start)
