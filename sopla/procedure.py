# ----------------------------------------------------------------------------
# procedure.py  Production tester's trim procedure and serial frame
# ----------------------------------------------------------------------------
"""Trim code choice from the DC readings of a production tester.

In test mode the tester calibrates the square law of the reference detector
with DC steps on vcal, then derives the gain of every trim code at three
in-band frequencies from the drop of det_rf under a CW source at rfin.

Readings are volts, given in a text file as one ``name = value`` per line.
Blank lines and text after ``#`` are ignored. In the names below FREQ is one
of 3p3g, 4p0g and 4p6g, and N is a trim code from 0 to 7.

=================  ===========================================================
Name               Reading
=================  ===========================================================
vdd                supply at the pins
det_rf_idle        det_rf in test mode with the source off
det_ref_idle       det_ref with vcal open
vcal_open          vcal left open (V0)
vcal_plus          vcal forced near V0 + 30 mV, as measured
vcal_minus         vcal forced near V0 - 30 mV, as measured
det_ref_plus       det_ref with vcal at vcal_plus
det_ref_minus      det_ref with vcal at vcal_minus
det_rf_off_FREQ    det_rf with the source off, read once for FREQ
det_rf_cN_FREQ     det_rf at code N with the source on at FREQ
=================  ===========================================================

The same file may carry the design constants below. An option of the command
line takes precedence over the file, and the file over ``sopla.design``.

=================  ===========================================================
Name               Constant
=================  ===========================================================
k2_design          design square-law constant of the detectors (V/V^2)
alpha              coupling ratio Cdet / (Cdet + Cg) of the RF detector
dv_floor           least drop of det_rf accepted as a reading (V)
p_av_dbm           available power of the source (dBm), -30 when absent
=================  ===========================================================

``python3 -m sopla.procedure FILE`` prints the gains and ``code = N``.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sopla import design

# ----------------------------------------------------------------------------
# Test points and limits
# ----------------------------------------------------------------------------
FREQUENCIES = {"3p3g": 3.3e9, "4p0g": 4.0e9, "4p6g": 4.6e9}
CODES = tuple(range(8))
RESET_CODE = 4

VDD_RANGE       = (1.6, 2.0)      # V
PIN_MARGIN      = 0.05            # V outside 0 to VDD
TEST_MODE_DROP  = 0.2             # V below VDD
VCAL_STEP_RANGE = (0.015, 0.06)   # V, size of each vcal step
K2_WINDOW       = (0.5, 2.0)      # times the design value
LOAD_FACTOR     = 100.0           # ohm, 2 x 50 ohm for a peak amplitude

# The band edges (3.1 and 4.8 GHz) are not read, so the guard on the spread
# of the three points stays below the 3 dB flatness limit.
GUARD_DB = 2.0
TIE_DB   = 0.05
P_AV_DBM = -30.0

CONSTANT_NAMES = ("k2_design", "alpha", "dv_floor", "p_av_dbm")


class ProcedureError(ValueError):
    """A reading or constant that stops the procedure."""


@dataclass(frozen=True)
class TrimResult:
    """Chosen code, gains in dB per code in FREQUENCIES order, and K2."""

    code: int
    gains_db: dict[int, tuple[float, ...]]
    k2: float
    flagged: bool
    reason: str


# ----------------------------------------------------------------------------
# Readings file
# ----------------------------------------------------------------------------
def reading_names() -> list[str]:
    """Every reading that the procedure needs."""
    names = ["vdd", "det_rf_idle", "det_ref_idle", "vcal_open", "vcal_plus",
             "vcal_minus", "det_ref_plus", "det_ref_minus"]
    names += [f"det_rf_off_{label}" for label in FREQUENCIES]
    names += [f"det_rf_c{code}_{label}" for code in CODES for label in FREQUENCIES]
    return names


_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")
_KNOWN = frozenset(reading_names()) | frozenset(CONSTANT_NAMES)


def read_readings(path: str | Path) -> dict[str, float]:
    """Parse a readings file. Unknown, repeated or garbled lines are errors."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ProcedureError(f"cannot read {path}: {error.strerror}") from error

    values: dict[str, float] = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        match = _LINE.match(line)
        if not match:
            raise ProcedureError(f"{path}:{number}: expected 'name = value', got {raw.strip()!r}")
        name, word = match.groups()
        if name not in _KNOWN:
            raise ProcedureError(f"{path}:{number}: unknown reading {name!r}")
        if name in values:
            raise ProcedureError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(word)
        except ValueError:
            raise ProcedureError(f"{path}:{number}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise ProcedureError(f"{path}:{number}: {name} is not finite: {word!r}")
        values[name] = value

    if not values:
        raise ProcedureError(f"{path}: no readings")
    return values


# ----------------------------------------------------------------------------
# Reading checks
# ----------------------------------------------------------------------------
def _number(readings: dict, name: str) -> float:
    if name not in readings:
        raise ProcedureError(f"{name} is missing")
    value = readings[name]
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ProcedureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ProcedureError(f"{name} is not finite: {value!r}")
    return value


def _supply(readings: dict) -> float:
    vdd = _number(readings, "vdd")
    low, high = VDD_RANGE
    if not low <= vdd <= high:
        raise ProcedureError(f"vdd out of range: {vdd:.4g} V, expected {low} to {high} V")
    return vdd


def _pin(readings: dict, name: str, vdd: float) -> float:
    value = _number(readings, name)
    if not -PIN_MARGIN <= value <= vdd + PIN_MARGIN:
        raise ProcedureError(f"{name} out of range: {value:.4g} V with vdd at {vdd:.4g} V")
    return value


def _enabled(readings: dict, name: str, vdd: float) -> float:
    value = _pin(readings, name, vdd)
    if value > vdd - TEST_MODE_DROP:
        pin = "det_ref" if name.startswith("det_ref") else "det_rf"
        raise ProcedureError(
            f"{pin} at VDD: test mode did not take ({name} = {value:.4g} V, vdd = {vdd:.4g} V)")
    return value


def check_test_mode(readings: dict) -> None:
    """Both detector outputs must sit TEST_MODE_DROP or more below VDD."""
    vdd = _supply(readings)
    for name in ("det_rf_idle", "det_ref_idle"):
        _enabled(readings, name, vdd)


# ----------------------------------------------------------------------------
# Square-law constant
# ----------------------------------------------------------------------------
def square_law_constant(readings: dict, k2_design: float) -> float:
    """K2 in V/V^2 from det_ref at vcal open and at the two forced levels.

    det_ref is fitted with a quadratic in the measured step from vcal_open, so
    unequal steps are handled. K2 is the even-order coefficient taken as a
    drop, which for equal steps V is (2 d(V0) - d(V0 + V) - d(V0 - V)) / (2 V^2).
    """
    k2_design = _positive("k2_design", k2_design)
    vdd = _supply(readings)
    open_level = _pin(readings, "vcal_open", vdd)
    steps = [0.0]
    for side, sign in (("plus", 1.0), ("minus", -1.0)):
        name = f"vcal_{side}"
        step = _pin(readings, name, vdd) - open_level
        low, high = VCAL_STEP_RANGE
        if not low <= sign * step <= high:
            raise ProcedureError(
                f"{name} is {step * 1e3:+.4g} mV from vcal_open, expected "
                f"{sign * low * 1e3:+.4g} to {sign * high * 1e3:+.4g} mV")
        steps.append(step)

    levels = [_enabled(readings, "det_ref_idle", vdd),
              _pin(readings, "det_ref_plus", vdd),
              _pin(readings, "det_ref_minus", vdd)]
    k2 = -float(np.polyfit(steps, levels, 2)[0])

    if not k2 > 0.0:
        raise ProcedureError(
            f"K2 = {k2:.4g} V/V^2 has the wrong sign, det_ref must drop on both sides of vcal_open")
    low, high = K2_WINDOW
    ratio = k2 / k2_design
    if not low <= ratio <= high:
        raise ProcedureError(
            f"K2 = {k2:.4g} V/V^2 is {ratio:.3g} times its design value "
            f"{k2_design:.4g} V/V^2, outside {low} to {high}")
    return k2


# ----------------------------------------------------------------------------
# Gain from the detector drop
# ----------------------------------------------------------------------------
def detector_gain_db(drop: float, k2: float, alpha: float, p_av_w: float) -> float:
    """Gain in dB from the mean drop dV of det_rf under a CW source.

    A tone of amplitude A at the detector's gate lowers its mean drain voltage
    by K2 A^2 / 2. The gate sees A = alpha Vp, where Vp is the amplitude at the
    output pad, and the power delivered into the 50 ohm load is Vp^2 / 100 ohm.
    The delivered power over the available power P_av is therefore

        G = (2 dV / (K2 alpha^2)) / (100 ohm x P_av)

    which equals |S21|^2 into 50 ohm, whatever the input match.
    """
    pad_amplitude_squared = 2.0 * drop / (k2 * alpha ** 2)
    return 10.0 * math.log10(pad_amplitude_squared / (LOAD_FACTOR * p_av_w))


def measure_gains(readings: dict, k2: float, alpha: float, dv_floor: float,
                  p_av_w: float) -> dict[int, tuple[float, ...]]:
    """Gain in dB of every code at every test frequency."""
    vdd = _supply(readings)
    idle = {label: _enabled(readings, f"det_rf_off_{label}", vdd) for label in FREQUENCIES}

    gains = {}
    for code in CODES:
        row = []
        for label, frequency in FREQUENCIES.items():
            name = f"det_rf_c{code}_{label}"
            drop = idle[label] - _pin(readings, name, vdd)
            if not drop > dv_floor:
                raise ProcedureError(
                    f"{name}: dV = {drop * 1e3:.4g} mV at code {code} and "
                    f"{frequency / 1e9:.1f} GHz, floor {dv_floor * 1e3:.4g} mV")
            row.append(detector_gain_db(drop, k2, alpha, p_av_w))
        gains[code] = tuple(row)
    return gains


# ----------------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------------
def choose_code(gains_db: dict[int, tuple[float, ...]], guard_db: float = GUARD_DB,
                tie_db: float = TIE_DB) -> tuple[int, bool, str]:
    """Code with the highest least gain whose spread stays within the guard.

    Codes within tie_db of the best go to the code nearest RESET_CODE, then to
    the lower one. When no spread fits the guard, the code with the least
    spread is returned and flagged.
    """
    guard_db = _positive("guard_db", guard_db)
    if not (math.isfinite(tie_db) and tie_db >= 0.0):
        raise ProcedureError(f"tie_db must be zero or more, got {tie_db!r}")
    if not gains_db:
        raise ProcedureError("no gains to choose from")

    least, spread = {}, {}
    for code, values in gains_db.items():
        values = [float(value) for value in values]
        if not values or not all(math.isfinite(value) for value in values):
            raise ProcedureError(f"gains of code {code} are missing or not finite: {values!r}")
        least[code] = min(values)
        spread[code] = max(values) - min(values)

    inside = [code for code in gains_db if spread[code] <= guard_db]
    if inside:
        best = max(least[code] for code in inside)
        tied = [code for code in inside if least[code] >= best - tie_db]
    else:
        best = min(spread.values())
        tied = [code for code in gains_db if spread[code] <= best + tie_db]
    code = min(tied, key=lambda candidate: (abs(candidate - RESET_CODE), candidate))

    if inside:
        reason = (f"highest least gain ({least[code]:.2f} dB) with a spread of "
                  f"{spread[code]:.2f} dB inside the {guard_db:g} dB guard")
    else:
        reason = (f"no code inside the {guard_db:g} dB guard, least spread "
                  f"({spread[code]:.2f} dB)")
    if len(tied) > 1:
        reason += f", tie among codes {sorted(tied)} within {tie_db:g} dB"
    return code, not inside, reason


# ----------------------------------------------------------------------------
# Whole procedure
# ----------------------------------------------------------------------------
def _positive(name: str, value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ProcedureError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(value) and value > 0.0):
        raise ProcedureError(f"{name} must be positive and finite, got {value!r}")
    return value


def run_procedure(readings: dict, k2_design: float, alpha: float, dv_floor: float,
                  p_av_dbm: float = P_AV_DBM, guard_db: float = GUARD_DB,
                  tie_db: float = TIE_DB) -> TrimResult:
    """Test-mode check, K2 calibration, gains and code choice."""
    k2_design = _positive("k2_design", k2_design)
    alpha = _positive("alpha", alpha)
    if alpha >= 1.0:
        raise ProcedureError(f"alpha is a capacitive ratio below 1, got {alpha!r}")
    dv_floor = _positive("dv_floor", dv_floor)
    try:
        p_av_dbm = float(p_av_dbm)
    except (TypeError, ValueError):
        raise ProcedureError(f"p_av_dbm is not a number: {p_av_dbm!r}") from None
    if not math.isfinite(p_av_dbm):
        raise ProcedureError(f"p_av_dbm is not finite: {p_av_dbm!r}")
    p_av_w = 1e-3 * 10.0 ** (p_av_dbm / 10.0)

    check_test_mode(readings)
    k2 = square_law_constant(readings, k2_design)
    gains = measure_gains(readings, k2, alpha, dv_floor, p_av_w)
    code, flagged, reason = choose_code(gains, guard_db, tie_db)
    return TrimResult(code=code, gains_db=gains, k2=k2, flagged=flagged, reason=reason)


# ----------------------------------------------------------------------------
# Serial frame
# ----------------------------------------------------------------------------
FRAME_PERIODS = 5   # four data edges and the load edge


def _code(code) -> int:
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
        raise ValueError(f"trim code must be an integer from 0 to 7, got {code!r}")
    return int(code)


def _bit(bit) -> int:
    if bit not in (0, 1) or isinstance(bit, float):
        raise ValueError(f"det_en must be 0 or 1, got {bit!r}")
    return int(bit)


def frame_bits(code: int, det_en: int) -> list[int]:
    """sdi bits in send order: det_en, then trim[2], trim[1], trim[0]."""
    code = _code(code)
    return [_bit(det_en), (code >> 2) & 1, (code >> 1) & 1, code & 1]


def frame_waveforms(writes, period: float, edge: float,
                    vdd: float) -> dict[str, list[tuple[float, float]]]:
    """PWL points of sclk, sdi and sle for writes given as (start, code, det_en).

    Every edge is centred on its nominal time, so the 50% crossing falls on it.
    Bit i goes onto sdi at start + i T with the falling sclk edge and is sampled
    by the rise at start + (i + 1/2) T. sle is high from start + 4 T to
    start + 5 T around the fifth rise, which loads the holding register. Each
    write needs FRAME_PERIODS periods, and the lines idle low between writes.
    """
    if not (math.isfinite(period) and period > 0.0):
        raise ValueError(f"period must be positive, got {period!r}")
    if not (math.isfinite(edge) and 0.0 < edge < period / 2.0):
        raise ValueError(f"edge must lie between 0 and half the period, got {edge!r}")
    if not (math.isfinite(vdd) and vdd > 0.0):
        raise ValueError(f"vdd must be positive, got {vdd!r}")

    changes: dict[str, list[tuple[float, int]]] = {"sclk": [], "sdi": [], "sle": []}
    free_from = edge
    for start, code, det_en in writes:
        if not (math.isfinite(start) and start >= free_from):
            raise ValueError(f"write at {start!r} s starts before {free_from:.6g} s")
        bits = frame_bits(code, det_en)

        for index in range(FRAME_PERIODS):
            changes["sclk"].append((start + (index + 0.5) * period, 1))
            changes["sclk"].append((start + (index + 1.0) * period, 0))
        for index, bit in enumerate(bits):
            changes["sdi"].append((start + index * period, bit))
        changes["sdi"].append((start + len(bits) * period, 0))
        changes["sle"].append((start + len(bits) * period, 1))
        changes["sle"].append((start + FRAME_PERIODS * period, 0))

        free_from = start + FRAME_PERIODS * period

    waveforms = {}
    for signal, steps in changes.items():
        level = 0
        points = [(0.0, 0.0)]
        for time, new_level in steps:
            if new_level == level:
                continue
            points.append((time - edge / 2.0, level * vdd))
            points.append((time + edge / 2.0, new_level * vdd))
            level = new_level
        waveforms[signal] = points
    return waveforms


def pwl_text(points: list[tuple[float, float]]) -> str:
    """ngspice PWL argument, for example pwl(0 0 1e-9 1.8)."""
    pairs = " ".join(f"{time:.12g} {volts:.6g}" for time, volts in points)
    return f"pwl({pairs})"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
DESIGN_CONSTANTS = {"k2_design": design.K2_DESIGN, "alpha": design.ALPHA,
                    "dv_floor": design.DV_FLOOR, "p_av_dbm": design.P_AV_DBM}


def _constants(readings: dict, options: argparse.Namespace) -> dict[str, float]:
    constants = {}
    for name in CONSTANT_NAMES:
        given = getattr(options, name)
        if given is not None:
            constants[name] = given
        elif name in readings:
            constants[name] = readings[name]
        else:
            constants[name] = DESIGN_CONSTANTS[name]
    return constants


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m sopla.procedure",
                                     description="Choose the trim code from tester readings.",
                                     epilog="Each constant comes from its option, else from the "
                                            "file, else from sopla.design.")
    parser.add_argument("file", help="readings file, one 'name = value' per line")
    parser.add_argument("--k2-design", dest="k2_design", type=float)
    parser.add_argument("--alpha", type=float)
    parser.add_argument("--dv-floor", dest="dv_floor", type=float)
    parser.add_argument("--p-av-dbm", dest="p_av_dbm", type=float)
    parser.add_argument("--guard-db", dest="guard_db", type=float, default=GUARD_DB)
    parser.add_argument("--tie-db", dest="tie_db", type=float, default=TIE_DB)
    options = parser.parse_args(argv)

    try:
        readings = read_readings(options.file)
        constants = _constants(readings, options)
        result = run_procedure(readings, guard_db=options.guard_db,
                               tie_db=options.tie_db, **constants)
    except ProcedureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    header = "".join(f"{frequency / 1e9:>6.1f} GHz" for frequency in FREQUENCIES.values())
    print(f"k2 = {result.k2:.6g}")
    print(f"code{header}  spread (dB)")
    for code, values in result.gains_db.items():
        row = "".join(f"{value:>10.2f}" for value in values)
        print(f"{code:>4}{row}{max(values) - min(values):>8.2f}")
    print(f"code = {result.code}")
    print(f"flagged = {int(result.flagged)}")
    print(f"reason = {result.reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
