# ----------------------------------------------------------------------------
# plots.py  Datasheet plots from the sign-off run's bench folders
# ----------------------------------------------------------------------------
"""Writes doc/sopla_sparams.png and doc/sopla_nf.png.

Reads the typical-corner runs that `signoff run signoff/sopla.toml` leaves in
build/signoff/sopla/spec (stab and noise benches, extracted core). Run it from the
project root after the sign-off run: python3 doc/plots.py
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sopla import rf  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "sopla" / "spec"
CODES = (0, 4, 7)


def sparams() -> None:
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in CODES:
        path = RUNS / "stab" / "tt" / f"stab_r0_m0_c{code}.dat"
        frequencies, vectors = rf.read_wrdata(path, ["s_1_1", "s_2_1", "s_1_2", "s_2_2"])
        band = (frequencies >= 1e9) & (frequencies <= 8e9)
        ghz = frequencies[band] / 1e9
        axis.plot(ghz, 20 * np.log10(np.abs(vectors["s_2_1"][band])), label=f"S21, code {code}")
        axis.plot(ghz, 20 * np.log10(np.abs(vectors["s_1_1"][band])), "--", label=f"S11, code {code}")
    axis.axvspan(3.1, 4.8, color="0.9")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("SOPLA S-parameters, extracted core, tt, normal mode")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "sopla_sparams.png")


def noise() -> None:
    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=100)
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        path = RUNS / "noise" / corner / "noise_c4.dat"
        frequencies, vectors = rf.read_wrdata(path, ["inoise_spectrum"], complex_values=False)
        axis.plot(frequencies / 1e9, rf.nf_db_added(vectors["inoise_spectrum"]), label=corner)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title("SOPLA noise figure, extracted core, code 4")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "sopla_nf.png")


if __name__ == "__main__":
    sparams()
    noise()
