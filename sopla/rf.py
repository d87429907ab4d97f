# ----------------------------------------------------------------------------
# rf.py  Two-port stability, gain, noise figure and wrdata reading
# ----------------------------------------------------------------------------
"""S-parameter and noise arithmetic for the testbenches.

S-parameters are arrays of shape (N, 2, 2) with S[:, 0, 0] = S11,
S[:, 0, 1] = S12, S[:, 1, 0] = S21 and S[:, 1, 1] = S22, or scikit-rf
networks. Frequencies are in Hz.
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23   # J/K
T0        = 290.0          # K
Z0        = 50.0           # ohm
BAND      = (3.1e9, 4.8e9)


class WrdataError(ValueError):
    """An ngspice wrdata file that cannot be read as asked."""


# ----------------------------------------------------------------------------
# S-matrix handling
# ----------------------------------------------------------------------------
def as_s_array(s) -> np.ndarray:
    """Validated complex array of shape (N, 2, 2)."""
    if isinstance(s, skrf.Network):
        s = s.s
    array = np.asarray(s, dtype=complex)
    if array.ndim != 3 or array.shape[1:] != (2, 2) or array.shape[0] == 0:
        raise ValueError(f"S must have shape (N, 2, 2) with N > 0, got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError("S contains a value that is not finite")
    return array


def s_matrix(s11, s12, s21, s22) -> np.ndarray:
    """Stack four parameter vectors into an (N, 2, 2) array."""
    columns = [np.atleast_1d(np.asarray(value, dtype=complex)) for value in (s11, s12, s21, s22)]
    if len({column.shape for column in columns}) != 1 or columns[0].ndim != 1:
        raise ValueError("S11, S12, S21 and S22 must be vectors of one length")
    array = np.empty((columns[0].size, 2, 2), dtype=complex)
    array[:, 0, 0], array[:, 0, 1], array[:, 1, 0], array[:, 1, 1] = columns
    return as_s_array(array)


def _network(s: np.ndarray) -> skrf.Network:
    # The stability factor does not depend on frequency, so a placeholder
    # axis of 1, 2, ... Hz is given when the caller passes a bare array.
    frequency = skrf.Frequency.from_f(np.arange(1, s.shape[0] + 1, dtype=float), unit="hz")
    return skrf.Network(frequency=frequency, s=s)


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------
def rollett_k(s) -> np.ndarray:
    """Rollett stability factor K at every point, from scikit-rf."""
    array = as_s_array(s)
    network = s if isinstance(s, skrf.Network) else _network(array)
    return np.asarray(network.stability, dtype=float)


def mu(s) -> np.ndarray:
    """Edwards-Sinsky factor mu = (1 - |S11|^2) / (|S22 - D S11*| + |S12 S21|)."""
    s = as_s_array(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1.0 - np.abs(s11) ** 2
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    result = np.full(numerator.shape, np.inf)
    np.divide(numerator, denominator, out=result, where=denominator > 0.0)
    return result


# ----------------------------------------------------------------------------
# Band selection and worst points
# ----------------------------------------------------------------------------
def in_band(f_hz, band=BAND) -> np.ndarray:
    """Mask of the points inside band (low, high), edges included."""
    f_hz = np.asarray(f_hz, dtype=float)
    low, high = band
    if not low < high:
        raise ValueError(f"band is reversed or empty: {low:g} to {high:g} Hz")
    slack = 1e-9 * high
    mask = (f_hz >= low - slack) & (f_hz <= high + slack)
    if not mask.any():
        raise ValueError(f"no point between {low:g} and {high:g} Hz")
    return mask


def _points(values, f_hz, band):
    values = np.asarray(values, dtype=float)
    f_hz = np.asarray(f_hz, dtype=float)
    if values.ndim != 1 or values.shape != f_hz.shape or values.size == 0:
        raise ValueError(f"values and frequencies must be vectors of one length, "
                         f"got {values.shape} and {f_hz.shape}")
    if np.isnan(values).any() or not np.isfinite(f_hz).all():
        raise ValueError("values or frequencies contain NaN or infinity")
    if band is not None:
        mask = in_band(f_hz, band)
        values, f_hz = values[mask], f_hz[mask]
    return values, f_hz


def minimum_point(values, f_hz, band=None) -> tuple[float, float]:
    """Least value and its frequency."""
    values, f_hz = _points(values, f_hz, band)
    index = int(np.argmin(values))
    return float(values[index]), float(f_hz[index])


def maximum_point(values, f_hz, band=None) -> tuple[float, float]:
    """Greatest value and its frequency."""
    values, f_hz = _points(values, f_hz, band)
    index = int(np.argmax(values))
    return float(values[index]), float(f_hz[index])


def k_min(s, f_hz, band=None) -> tuple[float, float]:
    """Least K and its frequency."""
    return minimum_point(rollett_k(s), f_hz, band)


def mu_min(s, f_hz, band=None) -> tuple[float, float]:
    """Least mu and its frequency."""
    return minimum_point(mu(s), f_hz, band)


# ----------------------------------------------------------------------------
# Gain, match and output resistance
# ----------------------------------------------------------------------------
def _db20(values) -> np.ndarray:
    magnitude = np.abs(np.asarray(values, dtype=complex))
    if (magnitude == 0.0).any():
        raise ValueError("magnitude of zero has no value in dB")
    return 20.0 * np.log10(magnitude)


def s21_db(s) -> np.ndarray:
    return _db20(as_s_array(s)[:, 1, 0])


def s11_db(s) -> np.ndarray:
    return _db20(as_s_array(s)[:, 0, 0])


def flatness_db(gain_db, f_hz=None, band=None) -> float:
    """Greatest minus least gain, over band when frequencies are given."""
    if f_hz is None:
        if band is not None:
            raise ValueError("a band needs the frequencies")
        gain_db = np.asarray(gain_db, dtype=float)
        f_hz = np.arange(gain_db.size, dtype=float)
    high, _ = maximum_point(gain_db, f_hz, band)
    low, _ = minimum_point(gain_db, f_hz, band)
    return high - low


def output_resistance(s22, z0: float = Z0) -> np.ndarray:
    """Parallel output resistance 1 / Re(Yout), Yout = (1 - S22) / (z0 (1 + S22)).

    The shunt capacitance of the pad and the devices is left out, so the
    figure is the buffer's resistance whatever the frequency it is read at.
    """
    s22 = np.asarray(s22, dtype=complex)
    if np.any(s22 == -1.0):
        raise ValueError("S22 = -1 is a shorted output with no admittance")
    conductance = np.real((1.0 - s22) / (z0 * (1.0 + s22)))
    if np.any(conductance <= 0.0):
        raise ValueError("Re(Yout) is zero or negative, so the output is open or active")
    return 1.0 / conductance


# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------
def nf_db(inoise, rs: float = Z0, t0: float = T0) -> np.ndarray:
    """Noise figure from the input-referred noise of ngspice .noise.

    inoise is the inoise_spectrum vector in V/sqrt(Hz), the form in which
    ngspice writes it, referred to a source of a voltage source in series with
    rs. The source resistor must be the only one at t0, so F = inoise^2 /
    (4 k t0 rs).
    """
    inoise = np.asarray(inoise, dtype=float)
    if inoise.size == 0 or not np.all(np.isfinite(inoise)) or np.any(inoise <= 0.0):
        raise ValueError("inoise must be positive and finite")
    if not (rs > 0.0 and t0 > 0.0):
        raise ValueError(f"rs and t0 must be positive, got {rs!r} and {t0!r}")
    factor = inoise ** 2 / (4.0 * BOLTZMANN * t0 * rs)

    # A factor below 1 means that the source's own noise is missing or rs is
    # not the source resistance, so no figure is returned.
    if np.any(factor < 0.999):
        raise ValueError(f"noise factor below 1 ({factor.min():.4g}), the source resistor's "
                         f"noise is missing or rs is wrong")
    return 10.0 * np.log10(factor)


def nf_db_added(inoise_added, rs: float = Z0, t0: float = T0) -> np.ndarray:
    """Noise figure from the input-referred noise of the circuit alone.

    With a noiseless source resistor, inoise_added (V/sqrt(Hz)) holds only the
    noise that the circuit adds, referred to the source's series voltage. The
    source's own noise is then taken at t0 by arithmetic, F = 1 + inoise^2 /
    (4 k t0 rs), so the figure does not depend on the circuit temperature.
    """
    inoise_added = np.asarray(inoise_added, dtype=float)
    if (inoise_added.size == 0 or not np.all(np.isfinite(inoise_added))
            or np.any(inoise_added < 0.0)):
        raise ValueError("inoise_added must be zero or positive and finite")
    if not (rs > 0.0 and t0 > 0.0):
        raise ValueError(f"rs and t0 must be positive, got {rs!r} and {t0!r}")
    return 10.0 * np.log10(1.0 + inoise_added ** 2 / (4.0 * BOLTZMANN * t0 * rs))


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------
def _is_number(word: str) -> bool:
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path: str | Path, names, complex_values: bool = True):
    """Scale and vectors of an ngspice wrdata file.

    names lists the vectors in the order of the wrdata command. The file may
    repeat the scale before every vector or hold it once (wr_singlescale), and
    a header line (wr_vecnames) is checked against names. Complex vectors take
    two columns, real then imaginary. Returns (scale, {name: vector}).
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WrdataError(f"cannot read {path}: {error.strerror}") from error

    width = 2 if complex_values else 1
    count = len(names)
    layouts = {1 + width * count: "single", (1 + width) * count: "repeated"}

    header = None
    rows = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if header is None and not rows and not _is_number(words[0]):
            header = (number, words)
            continue
        if len(words) not in layouts:
            raise WrdataError(f"{path}:{number}: {len(words)} columns, expected "
                              f"{' or '.join(str(size) for size in sorted(layouts))} "
                              f"for {count} {'complex' if complex_values else 'real'} vectors")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WrdataError(f"{path}:{number}: garbled value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WrdataError(f"{path}:{number}: value not finite in {line.strip()!r}")
        if rows and len(row) != len(rows[0]):
            raise WrdataError(f"{path}:{number}: column count changes from {len(rows[0])} to {len(row)}")
        rows.append(row)

    if not rows:
        raise WrdataError(f"{path}: no data rows")
    table = np.array(rows)
    layout = layouts[table.shape[1]]

    if layout == "single":
        scale = table[:, 0]
        blocks = [table[:, 1 + width * index: 1 + width * (index + 1)] for index in range(count)]
    else:
        step = 1 + width
        scale = table[:, 0]
        blocks = []
        for index in range(count):
            if not np.array_equal(table[:, step * index], scale):
                raise WrdataError(f"{path}: scale column of {names[index]} differs from the first")
            blocks.append(table[:, step * index + 1: step * (index + 1)])

    if header is not None:
        number, words = header
        if len(words) != table.shape[1]:
            raise WrdataError(f"{path}:{number}: header has {len(words)} names for "
                              f"{table.shape[1]} columns")
        offset = 1 if layout == "single" else 0
        step = width if layout == "single" else 1 + width
        for index, name in enumerate(names):
            first = offset + step * index + (0 if layout == "single" else 1)
            found = words[first: first + width]
            if any(word.lower() != name.lower() for word in found):
                raise WrdataError(f"{path}:{number}: column of {name!r} is headed {found[0]!r}")

    if complex_values:
        vectors = {name: block[:, 0] + 1j * block[:, 1] for name, block in zip(names, blocks)}
    else:
        vectors = {name: block[:, 0].copy() for name, block in zip(names, blocks)}
    return scale, vectors


# ----------------------------------------------------------------------------
# Transient tones and recorded waveforms
# ----------------------------------------------------------------------------
def trapezoidal_tone(frequency: float, points: int) -> float:
    """Tone frequency that a fixed-step trapezoidal run must drive to stand for frequency.

    With a fixed step h the trapezoidal rule turns every reactance at w' into
    the one at w = (2 / h) tan(w' h / 2), so a run of `points` steps a period
    sees the circuit at a higher frequency than its source's. Driving
    f' = f pi / (P tan(pi / P)) with h = 1 / (P f') makes w equal 2 pi f.
    """
    if not (math.isfinite(frequency) and frequency > 0.0):
        raise ValueError(f"frequency must be positive, got {frequency!r}")
    if isinstance(points, bool) or not isinstance(points, int) or points < 4:
        raise ValueError(f"points must be an integer of 4 or more, got {points!r}")
    return frequency * math.pi / (points * math.tan(math.pi / points))


def pwl_points(times, values, tolerance: float) -> list[tuple[float, float]]:
    """Corners of a sampled waveform: every sample where the level starts or stops moving.

    A sample is dropped where it and both neighbours lie within tolerance of
    each other, so flat stretches shrink to their ends and every edge keeps
    its samples.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise ValueError("times and values must be equal vectors of two samples or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("a sample is not finite")
    if np.any(np.diff(times) <= 0.0):
        raise ValueError("times must rise")
    if not (math.isfinite(tolerance) and tolerance > 0.0):
        raise ValueError(f"tolerance must be positive, got {tolerance!r}")
    keep = [0]
    for index in range(1, times.size - 1):
        if (abs(values[index] - values[index - 1]) > tolerance
                or abs(values[index + 1] - values[index]) > tolerance):
            keep.append(index)
    keep.append(times.size - 1)
    return [(float(times[index]), float(values[index])) for index in keep]


def pwl_from(points, start: float) -> list[tuple[float, float]]:
    """PWL points from start on, moved to begin at zero with the level that they had at start."""
    if not points or any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError("points must be a non-empty list with rising times")
    if not (math.isfinite(start) and points[0][0] <= start < points[-1][0]):
        raise ValueError(f"start {start!r} lies outside the points' {points[0][0]} to {points[-1][0]} s")
    times = [time for time, _ in points]
    level = float(np.interp(start, times, [value for _, value in points]))
    return [(0.0, level)] + [(time - start, value) for time, value in points if time > start]
