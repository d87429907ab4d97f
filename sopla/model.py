# ----------------------------------------------------------------------------
# model.py  Parameter fit of the Verilog-A model from block runs
# ----------------------------------------------------------------------------
"""Parameters of ``model/sopla.va`` from transistor block runs.

The core's admittance matrix at 4 GHz, taken with every port held by a
voltage source, gives the input network, the device, the load with its bank
and the buffer element by element (``fit_core``). The stage's and the input's
grounds are the block runs' reference; the buffer's supply and ground are
ports of their own, since the package bonds them apart. The detectors' DC
steps and input admittance give the square law (``fit_detector``), two .noise
runs of the model against one of the transistors give the noise current at d
(``fit_noise``), and the gain at two tone levels gives the buffer's cubic
term (``fit_third``).
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from sopla import rf

# vssa and vssi are the reference of the block runs
PORTS = ("tn", "gi", "g", "s", "d", "ld", "rfout", "vdda", "vddb", "vssb")
F_FIT = 4e9
CODE_LOW, CODE_HIGH = 0, 7

# lumped values that the fit places on a node where a negative value would
# make the model active or unstable
NON_NEGATIVE = ("c_tn", "c_gi", "c_dc", "c_g", "c_gs", "c_lc", "r_l", "c_dec", "r_dec",
                "c_decb", "r_decb", "gm", "gm3", "g_m4", "a_cas", "c_di", "r_di")


class FitError(ValueError):
    """A block run that the fit cannot use."""


# ----------------------------------------------------------------------------
# Block run files
# ----------------------------------------------------------------------------
def read_y_columns(paths, frequency: float = F_FIT) -> np.ndarray:
    """Admittance matrix at one frequency from one wrdata file per driven port.

    File j holds the currents of every port source with port j driven by 1 V
    and the rest held at 0 V. ngspice gives a source's current into its
    positive node, so the current into the circuit is its negative.
    """
    paths = list(paths)
    if len(paths) != len(PORTS):
        raise FitError(f"{len(paths)} block run files, expected {len(PORTS)}")
    names = [f"i(vp{index + 1})" for index in range(len(PORTS))]
    y = np.zeros((len(PORTS), len(PORTS)), dtype=complex)
    for column, path in enumerate(paths):
        try:
            scale, vectors = rf.read_wrdata(path, names)
        except (rf.WrdataError, ValueError) as error:
            raise FitError(str(error)) from None
        scale = np.asarray(scale, dtype=float)
        hits = np.flatnonzero(np.isclose(scale, frequency, rtol=1e-6))
        if hits.size != 1:
            raise FitError(f"{path}: no single point at {frequency / 1e9:g} GHz")
        for row, name in enumerate(names):
            y[row, column] = -vectors[name][hits[0]]
    if not np.all(np.isfinite(y)):
        raise FitError("admittance matrix is not finite")
    return y


# ----------------------------------------------------------------------------
# Core admittance of the model
# ----------------------------------------------------------------------------
def _pole(tau: float, omega: float) -> complex:
    return 1.0 / (1.0 + 1j * omega * tau)


def _from_pole(value: complex, omega: float) -> tuple[float, float]:
    """Gain and time constant of g / (1 + j w tau) through one complex value."""
    if value.real <= 0:
        raise FitError(f"transconductance {value:.4g} has no positive real part")
    tau = max(-value.imag / (omega * value.real), 0.0)
    return abs(value) * math.hypot(1.0, omega * tau), tau


def core_y(params: dict, frequency: float = F_FIT, code: float = 4) -> np.ndarray:
    """The model's core with every port held, as ``model/sopla.va`` writes it."""
    w = 2 * math.pi * frequency
    p = params
    index = {name: number for number, name in enumerate(PORTS)}
    y = np.zeros((len(PORTS), len(PORTS)), dtype=complex)

    def shunt(node, value):
        y[index[node], index[node]] += value

    def branch(a, b, value):
        i, j = index[a], index[b]
        y[i, i] += value
        y[j, j] += value
        y[i, j] -= value
        y[j, i] -= value

    def source(into, control, value):
        y[index[into], index[control]] += value

    shunt("tn", 1j * w * p["c_tn"])
    shunt("gi", 1j * w * p["c_gi"])
    branch("gi", "g", p["g_dc"] + 1j * w * p["c_dc"])
    shunt("g", p["g_g"] + 1j * w * p["c_g"])
    branch("g", "s", p["g_gs"] + 1j * w * p["c_gs"])
    branch("g", "d", 1j * w * p["c_gd"])
    shunt("s", p["g_s"] + 1j * w * p["c_s"])
    branch("s", "d", p["g_sd"] + 1j * w * p["c_sd"])

    ym = p["gm"] * _pole(p["tau_m"], w)
    source("s", "g", -ym)
    source("s", "s", ym + p["gmb"])
    hc = p["a_cas"] * _pole(p["tau_c"], w)
    source("d", "g", hc * ym)
    source("d", "s", -hc * (ym + p["gmb"]))

    branch("d", "ld", 1 / p["r_l"] + 1j * w * p["c_rl"])
    shunt("ld", 1j * w * p["c_lc"])
    shunt("d", p["g_d0"] + code * p["g_du"] + 1j * w * (p["c_d0"] + code * p["c_du"]))
    branch("d", "vdda", p["g_dv"] + 1j * w * p["c_dv"])

    shunt("vdda", 1 / (p["r_dec"] + 1 / (1j * w * p["c_dec"])))

    # buffer, driven by d against its own ground
    y3 = p["gm3"] * _pole(p["tau_3"], w)
    for into, sign in (("rfout", 1), ("vssb", -1)):
        source(into, "d", sign * y3)
        source(into, "vssb", -sign * (y3 + p["g_mb3"]))
    branch("d", "vssb", 1j * w * p["c_db"])
    branch("d", "rfout", p["g_dr"] + 1j * w * p["c_dr"])
    branch("rfout", "vddb", p["g_m4"] + 1j * w * p["c_m4"])
    branch("rfout", "vssb", p["g_o"] + 1j * w * p["c_o"])
    shunt("rfout", 1j * w * p["c_oa"])
    branch("vddb", "vssb", 1 / (p["r_decb"] + 1 / (1j * w * p["c_decb"])))
    shunt("vssb", p["g_bs"] + 1j * w * p["c_bs"])
    return y


# ----------------------------------------------------------------------------
# Fit of the core
# ----------------------------------------------------------------------------
def fit_core(y_low: np.ndarray, y_high: np.ndarray, frequency: float = F_FIT) -> dict:
    """Element values from the core's admittance at codes 0 and 7."""
    for name, y in (("code 0", y_low), ("code 7", y_high)):
        y = np.asarray(y)
        if y.shape != (len(PORTS), len(PORTS)) or not np.all(np.isfinite(y)):
            raise FitError(f"admittance matrix at {name} is not {len(PORTS)} by {len(PORTS)} and finite")
    w = 2 * math.pi * frequency
    index = {name: number for number, name in enumerate(PORTS)}
    mean = (np.asarray(y_low) + np.asarray(y_high)) / 2

    def at(matrix, a, b):
        return complex(matrix[index[a], index[b]])

    def g(value):
        return value.real

    def c(value):
        return value.imag / w

    p = {}
    p["c_tn"] = c(at(mean, "tn", "tn"))
    y_dc = -at(mean, "gi", "g")
    p["g_dc"], p["c_dc"] = g(y_dc), c(y_dc)
    p["c_gi"] = c(at(mean, "gi", "gi") - y_dc)
    y_gs = -at(mean, "g", "s")
    p["g_gs"], p["c_gs"] = g(y_gs), c(y_gs)
    p["c_gd"] = -c(at(mean, "g", "d"))
    y_g = at(mean, "g", "g") - y_dc - y_gs - 1j * w * p["c_gd"]
    p["g_g"], p["c_g"] = g(y_g), c(y_g)

    # device and cascode
    ym = -at(mean, "s", "g") - y_gs
    p["gm"], p["tau_m"] = _from_pole(ym, w)
    ym = p["gm"] * _pole(p["tau_m"], w)
    y_sd = -at(mean, "s", "d")
    p["g_sd"], p["c_sd"] = g(y_sd), c(y_sd)
    hc = (at(mean, "d", "g") + 1j * w * p["c_gd"]) / ym
    p["a_cas"], p["tau_c"] = _from_pole(hc, w)
    hc = p["a_cas"] * _pole(p["tau_c"], w)
    p["gmb"] = ((-at(mean, "d", "s") - y_sd) / hc - ym).real
    y_s = at(mean, "s", "s") - y_gs - ym - p["gmb"] - y_sd
    p["g_s"], p["c_s"] = g(y_s), c(y_s)

    # load, linear in the code between the two end codes
    y_rl = -at(mean, "d", "ld")
    if y_rl.real <= 0:
        raise FitError(f"load resistor's admittance {y_rl:.4g} has no positive real part")
    p["r_l"], p["c_rl"] = 1 / y_rl.real, c(y_rl)
    p["c_lc"] = c(at(mean, "ld", "ld") - y_rl)
    y_dv = -at(mean, "d", "vdda")
    p["g_dv"], p["c_dv"] = g(y_dv), c(y_dv)
    y_dr = -at(mean, "d", "rfout")
    p["g_dr"], p["c_dr"] = g(y_dr), c(y_dr)
    p["c_db"] = c(-at(mean, "d", "vssb"))
    rest = []
    for matrix in (y_low, y_high):
        rest.append(at(matrix, "d", "d") - y_rl - y_dv - y_dr - y_sd - 1j * w * p["c_gd"]
                    - 1j * w * p["c_db"])
    span = CODE_HIGH - CODE_LOW
    p["g_du"] = (g(rest[1]) - g(rest[0])) / span
    p["c_du"] = (c(rest[1]) - c(rest[0])) / span
    p["g_d0"] = g(rest[0]) - CODE_LOW * p["g_du"]
    p["c_d0"] = c(rest[0]) - CODE_LOW * p["c_du"]

    # stage's supply
    p["r_dec"], p["c_dec"] = _decoupling(at(mean, "vdda", "vdda") - y_dv, w, "stage's")

    # buffer on its own supply and ground; the driver's body sits on vssa
    p["gm3"], p["tau_3"] = _from_pole(at(mean, "rfout", "d") + y_dr, w)
    y3 = p["gm3"] * _pole(p["tau_3"], w)
    y_m4 = -at(mean, "rfout", "vddb")
    p["g_m4"], p["c_m4"] = g(y_m4), c(y_m4)
    y_o = -at(mean, "vssb", "rfout")
    p["g_o"], p["c_o"] = g(y_o), c(y_o)
    p["g_mb3"] = g(-at(mean, "rfout", "vssb") - y_o - y3)
    p["c_oa"] = c(at(mean, "rfout", "rfout") - y_m4 - y_dr - y_o)
    y_decb = -at(mean, "vddb", "vssb")
    p["r_decb"], p["c_decb"] = _decoupling(y_decb, w, "buffer's")
    y_bs = at(mean, "vssb", "vssb") - y_decb - y_o - 1j * w * p["c_db"] - y3 - p["g_mb3"]
    p["g_bs"], p["c_bs"] = g(y_bs), c(y_bs)

    _check_signs(p)
    return p


def _decoupling(y: complex, omega: float, name: str) -> tuple[float, float]:
    """Series R and C of a decoupling network through its admittance."""
    if y.imag <= 0:
        raise FitError(f"{name} supply decoupling {y:.4g} is not capacitive")
    z = 1 / y
    return max(z.real, 1e-3), -1 / (omega * z.imag)


def _check_signs(params: dict) -> None:
    negative = [name for name in NON_NEGATIVE if name in params and params[name] <= 0]
    if negative:
        raise FitError("not positive: " + ", ".join(f"{name} = {params[name]:.4g}" for name in negative))


def core_error(params: dict, y: np.ndarray, code: float, frequency: float = F_FIT,
               floor: float = 1e-3) -> float:
    """Largest error of the model's core admittance, relative to the larger of
    the entry and floor (S), over every entry."""
    model = core_y(params, frequency, code)
    y = np.asarray(y)
    return float(np.max(np.abs(model - y) / np.maximum(np.abs(y), floor)))


# ----------------------------------------------------------------------------
# Detectors
# ----------------------------------------------------------------------------
def fit_detector(dc: dict, y_in: complex, alpha: complex, frequency: float = F_FIT) -> dict:
    """Square law, idle drops and input of the detectors.

    dc holds vdd, vcal_open, det_rf_idle, det_ref_idle, vcal_plus,
    vcal_minus, det_ref_plus, det_ref_minus and i_plus (the current that
    forces vcal_plus into vcal). y_in is the RF detector's input admittance
    at rfout and alpha the gate's share of rfout.
    """
    names = ("vdd", "vcal_open", "det_rf_idle", "det_ref_idle", "vcal_plus", "vcal_minus",
             "det_ref_plus", "det_ref_minus", "i_plus")
    missing = [name for name in names if name not in dc]
    if missing:
        raise FitError("detector run lacks " + ", ".join(missing))
    values = {name: float(dc[name]) for name in names}
    if not all(math.isfinite(value) for value in values.values()):
        raise FitError("detector run has a value that is not finite")
    up = values["vcal_plus"] - values["vcal_open"]
    down = values["vcal_minus"] - values["vcal_open"]
    if up <= 0 or down >= 0:
        raise FitError(f"vcal steps {up:.4g} V and {down:.4g} V do not straddle the open level")
    drop_idle = values["vdd"] - values["det_ref_idle"]
    rise_up = (values["vdd"] - values["det_ref_plus"]) - drop_idle
    rise_down = (values["vdd"] - values["det_ref_minus"]) - drop_idle
    # drop(x) = drop_idle + g1 x + k2 x^2 through both steps
    k2 = (rise_up / up - rise_down / down) / (up - down)
    g1 = rise_up / up - k2 * up
    if k2 <= 0:
        raise FitError(f"square-law constant {k2:.4g} V/V^2 is not positive")
    if values["i_plus"] <= 0:
        raise FitError(f"vcal takes {values['i_plus']:.4g} A at its upper step")
    y_in = complex(y_in)
    if y_in.imag <= 0:
        raise FitError(f"detector input {y_in:.4g} is not capacitive")
    z_in = 1 / y_in
    w = 2 * math.pi * frequency
    return {
        "k2": k2,
        "g1": g1,
        "v0": values["vcal_open"],
        "r_b": up / values["i_plus"],
        "drop_rf": values["vdd"] - values["det_rf_idle"],
        "drop_ref": drop_idle,
        "alpha": abs(complex(alpha)),
        "r_di": max(z_in.real, 1e-3),
        "c_di": -1 / (w * z_in.imag),
    }


# ----------------------------------------------------------------------------
# Noise and third-order term
# ----------------------------------------------------------------------------
def fit_noise(transistor: float, model_zero: float, model_unit: float, unit: float) -> float:
    """Density of the noise current at d (A^2/Hz).

    The output noise densities (V^2/Hz) are the transistors', and the model's
    with the current at 0 and at unit. The model's density is linear in it.
    """
    for name, value in (("transistor", transistor), ("model at zero", model_zero),
                        ("model at unit", model_unit), ("unit", unit)):
        if not math.isfinite(value) or value <= 0:
            raise FitError(f"noise density of the {name} run is {value!r}")
    slope = (model_unit - model_zero) / unit
    if slope <= 0:
        raise FitError("the model's output noise does not grow with the current at d")
    if transistor < model_zero:
        raise FitError(f"the transistors' output noise {transistor:.4g} V^2/Hz is below the "
                       f"model's passive noise {model_zero:.4g} V^2/Hz")
    return (transistor - model_zero) / slope


def fit_third(gain_small: float, amplitudes, gains, drive: float) -> float:
    """Cubic term b3 (1/V^2) of the buffer, i = gm3 (u + b3 u^3).

    gains are the fundamental's gain at the source amplitudes (V), gain_small
    the AC gain, and drive |u / source amplitude| at the fit frequency. A
    cubic term makes the fundamental's gain 1 + 3/4 b3 u^2 of the small one.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if amplitudes.size == 0 or amplitudes.shape != gains.shape:
        raise FitError("compression run needs as many gains as amplitudes")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains))
            and math.isfinite(gain_small) and math.isfinite(drive)):
        raise FitError("compression run has a value that is not finite")
    if gain_small <= 0 or drive <= 0 or np.any(amplitudes <= 0) or np.any(gains <= 0):
        raise FitError("compression run has a gain or amplitude that is not positive")
    u2 = (drive * amplitudes) ** 2
    ratio = gains / gain_small - 1
    # least squares through the origin of ratio = 3/4 b3 u^2
    return float(np.sum(ratio * u2) / (0.75 * np.sum(u2 * u2)))


# ----------------------------------------------------------------------------
# Tone arithmetic
# ----------------------------------------------------------------------------
def tone(samples, times, frequency: float) -> complex:
    """Complex amplitude of one tone over whole periods of uniform samples.

    The window is the whole span of times, which must hold a whole number of
    periods of frequency within one sample.
    """
    samples = np.asarray(samples, dtype=float)
    times = np.asarray(times, dtype=float)
    if samples.size < 4 or samples.shape != times.shape:
        raise FitError("tone window needs four or more samples with their times")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(times))):
        raise FitError("tone window has a value that is not finite")
    step = np.diff(times)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise FitError("tone window is not uniformly sampled")
    span = times[-1] - times[0] + step.mean()
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise FitError(f"tone window holds {periods:.4f} periods, not a whole number")
    return complex(2 * np.mean(samples * np.exp(-2j * math.pi * frequency * times)))


def window_mean(times, samples, end: float, span: float) -> float:
    """Mean of a sampled level over (end - span, end), by the trapezoidal rule
    with the window's edges interpolated."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if times.shape != samples.shape or times.size < 2:
        raise FitError("window needs samples with their times")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(samples))):
        raise FitError("window has a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise FitError("window's times do not rise")
    start = end - span
    slack = 1e-6 * span
    if not span > 0 or start < times[0] - slack or end > times[-1] + slack:
        raise FitError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (times > start) & (times < end)
    if inside.sum() < 8:
        raise FitError("window holds fewer than eight samples")
    grid = np.concatenate(([start], times[inside], [end]))
    return float(np.trapezoid(np.interp(grid, times, samples), grid) / span)


def dbm(amplitude: float, resistance: float = 50.0) -> float:
    """Power of a sine of the given peak amplitude in resistance, dBm."""
    if amplitude <= 0 or not math.isfinite(amplitude):
        raise FitError(f"amplitude {amplitude!r} has no power")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def iip3_dbm(p_in_dbm: float, fundamentals, products) -> float:
    """Input IP3 from one tone's available power and the output amplitudes of
    both fundamentals and both third-order products, taking the smaller
    fundamental against the larger product."""
    fundamentals = [float(value) for value in fundamentals]
    products = [float(value) for value in products]
    if len(fundamentals) != 2 or len(products) != 2:
        raise FitError("two-tone run needs two fundamentals and two third-order products")
    every = fundamentals + products + [float(p_in_dbm)]
    if not all(math.isfinite(value) for value in every):
        raise FitError("two-tone run has a value that is not finite")
    if min(fundamentals) <= 0 or min(products) <= 0:
        raise FitError("two-tone run gave no fundamental or no third-order product")
    return p_in_dbm + 10 * math.log10(min(fundamentals) / max(products))


# ----------------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------------
MODEL_NAMES = ("c_tn", "c_gi", "c_dc", "g_dc", "c_g", "g_g", "c_gs", "g_gs", "c_gd", "gm",
               "tau_m", "gmb", "c_s", "g_s", "c_sd", "g_sd", "a_cas", "tau_c", "r_l", "c_rl",
               "c_lc", "c_d0", "c_du", "g_d0", "g_du", "g_dv", "c_dv", "gm3", "tau_3", "b3",
               "c_dr", "g_dr", "c_db", "g_mb3", "g_m4", "c_m4", "g_o", "c_o", "c_oa", "r_dec",
               "c_dec", "r_decb", "c_decb", "g_bs", "c_bs", "idd", "idd_b", "in_d",
               "alpha", "k2", "g1", "v0", "r_b", "drop_rf", "drop_ref", "r_di", "c_di")


def model_card(name: str, params: dict) -> str:
    """A .model line of the fitted parameters, one a continuation line."""
    missing = [item for item in MODEL_NAMES if item not in params]
    if missing:
        raise FitError("model card lacks " + ", ".join(missing))
    lines = [f".model {name} sopla"]
    for item in MODEL_NAMES:
        value = float(params[item])
        if not math.isfinite(value):
            raise FitError(f"{item} is not finite")
        lines.append(f"+ {item:<8} = {value:.6e}")
    return "\n".join(lines) + "\n"


def write_card(path: str | Path, name: str, params: dict, header: str = "") -> None:
    Path(path).write_text(header + model_card(name, params))
