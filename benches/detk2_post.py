# ----------------------------------------------------------------------------
# detk2_post.py  K2 from the vcal steps against K2 from a 4 GHz tone
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sopla import design, procedure  # noqa: E402

REQUIRED = ("vdd", "vcal_open", "vcal_plus", "vcal_minus", "det_ref_idle", "det_ref_plus",
            "det_ref_minus", "alpha", "det_rf_idle", "det_rf_on", "vrf")


def main() -> int:
    path = Path(os.environ["SIGNOFF_DIR"]) / "readings.txt"
    readings = {}
    for line in path.read_text().splitlines():
        name, sep, word = line.partition("=")
        if sep:
            readings[name.strip()] = float(word)
    missing = [name for name in REQUIRED if name not in readings]
    if missing:
        raise SystemExit(f"{path}: missing {', '.join(missing)}")

    k2_steps = procedure.square_law_constant(readings, design.K2_DESIGN)
    gate = readings["alpha"] * readings["vrf"]
    drop = readings["det_rf_idle"] - readings["det_rf_on"]
    if not drop > 0:
        raise SystemExit(f"det_rf did not drop under the tone ({drop * 1e3:.3f} mV)")
    k2_tone = 2.0 * drop / gate ** 2
    print(f"gate amplitude {gate * 1e3:.2f} mV, drop {drop * 1e3:.3f} mV")
    print(f"k2_steps = {k2_steps:.4f}")
    print(f"k2_tone = {k2_tone:.4f}")
    print(f"k2_match_db = {abs(10 * math.log10(k2_tone / k2_steps)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
