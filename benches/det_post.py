# ----------------------------------------------------------------------------
# det_post.py  Detector-derived gain against AC S21 at 4 GHz
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sopla import design, procedure  # noqa: E402

REQUIRED = ("vdd", "vcal_open", "vcal_plus", "vcal_minus", "det_ref_idle", "det_ref_plus",
            "det_ref_minus", "det_rf_idle", "det_rf_on_100ns", "det_rf_on_200ns", "s21_ac_db")


def read(path: Path) -> dict[str, float]:
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, sep, word = line.partition("=")
        if not sep:
            raise SystemExit(f"{path}:{number}: expected 'name = value', got {line!r}")
        values[name.strip()] = float(word)
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise SystemExit(f"{path}: missing {', '.join(missing)}")
    return values


def main() -> int:
    readings = read(Path(os.environ["SIGNOFF_DIR"]) / "readings.txt")
    procedure.check_test_mode(readings)
    k2 = procedure.square_law_constant(readings, design.K2_DESIGN)
    p_av = 1e-3 * 10 ** (design.P_AV_DBM / 10)
    s21 = readings["s21_ac_db"]
    print(f"k2 = {k2:.4f}")

    errors = {}
    for window in ("100ns", "200ns"):
        drop = readings["det_rf_idle"] - readings[f"det_rf_on_{window}"]
        if not drop > design.DV_FLOOR:
            raise SystemExit(f"det_rf drop {drop * 1e3:.3f} mV after {window} is below the floor")
        gain = procedure.detector_gain_db(drop, k2, design.ALPHA, p_av)
        errors[window] = abs(gain - s21)
        print(f"window {window}: dV {drop * 1e3:.3f} mV, detector gain {gain:.3f} dB, "
              f"AC S21 {s21:.3f} dB, error {errors[window]:.3f} dB")

    print(f"det_err_100ns_db = {errors['100ns']:.4f}")
    print(f"det_err_db = {errors['200ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
