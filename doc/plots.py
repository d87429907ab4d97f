# ----------------------------------------------------------------------------
# plots.py  Datasheet plots from the sign-off run and the model records
# ----------------------------------------------------------------------------
"""Writes the datasheet's plots into doc/.

Reads the bench folders that `signoff run signoff/sopla.toml` leaves in
build/signoff/sopla/spec (or --runs), and the curves that `make records`
leaves in build/records (or --records). Run it from the project root after
both: python3 doc/plots.py
"""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sopla import rf  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CODES = range(8)
DOC = ROOT / "doc"


def finish(figure, axis, name: str, title: str) -> None:
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / name)
    plt.close(figure)


def curves(records: Path, corner: str) -> dict:
    return json.loads((records / f"curves_{corner}.json").read_text())


def s21_codes(records: Path) -> None:
    data = curves(records, "tt")
    ghz = np.array(data["frequency_hz"]) / 1e9
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for code in CODES:
        axis.plot(ghz, data["codes"][str(code)]["s21_db"], label=f"code {code}")
    axis.axvspan(3.1, 4.8, color="0.92")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.legend(fontsize=7, ncol=4)
    finish(figure, axis, "sopla_s21_codes.png", "S21 for every trim code, model, tt, nominal passives")


def s11_extremes(records: Path) -> None:
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        data = curves(records, corner)
        ghz = np.array(data["frequency_hz"]) / 1e9
        worst = np.max(np.array(data["s11_extremes_db"]), axis=0)
        nominal = data["codes"]["4"]["s11_db"]
        line, = axis.plot(ghz, worst, label=f"{corner}, worst of 32")
        axis.plot(ghz, nominal, "--", color=line.get_color(), linewidth=0.8)
    axis.axvspan(3.1, 4.8, color="0.92")
    axis.axhline(-6, color="k", linewidth=0.6)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.legend(fontsize=7)
    finish(figure, axis, "sopla_s11_extremes.png",
           "S11 at code 4, L1 CT Lg Ls Cdc at +-10% (dashed: nominal), model")


def noise(runs: Path) -> None:
    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=100)
    for corner in CORNERS:
        path = runs / "noise" / corner / "noise_c4.dat"
        frequencies, vectors = rf.read_wrdata(path, ["inoise_spectrum"], complex_values=False)
        axis.plot(frequencies / 1e9, rf.nf_db_added(vectors["inoise_spectrum"]), label=corner)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.legend(fontsize=7)
    finish(figure, axis, "sopla_nf.png", "Noise figure at code 4, extracted core")


def stability(runs: Path) -> None:
    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=100)
    for code in CODES:
        path = runs / "stab" / "tt" / f"stab_r0_m0_c{code}.dat"
        frequencies, vectors = rf.read_wrdata(path, ["s_1_1", "s_2_1", "s_1_2", "s_2_2"])
        s = rf.s_matrix(vectors["s_1_1"], vectors["s_1_2"], vectors["s_2_1"], vectors["s_2_2"])
        axis.semilogy(frequencies / 1e9, rf.rollett_k(s), label=f"code {code}")
    axis.axhline(1, color="k", linewidth=0.6)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("K")
    axis.legend(fontsize=7, ncol=4)
    finish(figure, axis, "sopla_k.png", "Rollett K, normal mode, extracted core, tt")


def detector(runs: Path) -> None:
    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=100)
    steps = np.linspace(-0.06, 0.06, 121)
    for corner in CORNERS:
        log = (runs / "model" / corner / "detectors.log").read_text()
        card = (runs / "model" / corner / "sopla_fit.model").read_text()
        read = {name: float(value) for name, value in
                re.findall(r"^([a-z_]+) = ([-+0-9.eE]+)\s*$", log, re.M)}
        fit = {name: float(value) for name, value in
               re.findall(r"^\+\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)", card, re.M)}
        line, = axis.plot(steps * 1e3, (fit["g1"] * steps + fit["k2"] * steps ** 2) * 1e3,
                          label=f"{corner}, K2 {fit['k2']:.2f} V/V^2")
        points = [(0.0, 0.0)]
        for side in ("plus", "minus"):
            step = read[f"vcal_{side}"] - read["vcal_open"]
            points.append((step, read["det_ref_idle"] - read[f"det_ref_{side}"]))
        axis.plot([p[0] * 1e3 for p in points], [p[1] * 1e3 for p in points], "o",
                  color=line.get_color(), markersize=3)
    axis.set_xlabel("vcal step from its open level (mV)")
    axis.set_ylabel("drop of det_ref (mV)")
    axis.legend(fontsize=7)
    finish(figure, axis, "sopla_detector.png",
           "Reference detector, block run of the schematic (dots) and its fitted square law")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "sopla" / "spec")
    parser.add_argument("--records", type=Path, default=ROOT / "build" / "records")
    args = parser.parse_args(argv)
    s21_codes(args.records)
    s11_extremes(args.records)
    noise(args.runs)
    stability(args.runs)
    detector(args.runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
