# ----------------------------------------------------------------------------
# records.py  Model records: trim over the passive spread, curves
# ----------------------------------------------------------------------------
"""Runs the fitted model of every corner, as the model bench leaves it in
RUNS/CORNER/spec/model/CORNER/sopla_fit.model, and writes

* the tester's procedure over every +-10% extreme of the four coils and the
  three MIMs of the network, with S21 at the chosen code, as a table in OUT,
* S21, S11 and NF of every code over 2 to 6 GHz at nominal passives, and S11
  at code 4 over every extreme of the input network, into
  RUNS/curves_CORNER.json for the datasheet's plots.

Usage: python3 benches/records.py RUNS --out OUT [--jobs N]
"""

import argparse
import itertools
import json
import math
import multiprocessing
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sopla import design, model, procedure, rf  # noqa: E402

OSDI    = ROOT / "build" / "model" / "sopla.osdi"
VALUES  = ROOT / "cir" / "sopla_values.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
CORNERS = {"tt": (1.8, 27), "ss_cold": (1.71, -40), "ss_hot": (1.71, 85), "ff_cold": (1.89, -40)}
AMPLITUDE = math.sqrt(8 * 50 * 1e-3 * 10 ** (procedure.P_AV_DBM / 10))   # V, source EMF
VCAL_STEP = 0.03
TONE_STOP = 24e-9
WINDOW    = 4e-9
SETTLE_DB = 0.1
BAND      = np.linspace(3.1e9, 4.8e9, 18)
CURVE     = np.linspace(2e9, 6e9, 81)
PASSIVES  = ("tl1", "tlg", "tls", "tld", "ct", "cdc", "cl")
INPUT_PASSIVES = ("tl1", "ct", "tlg", "tls", "cdc")


class RecordError(RuntimeError):
    pass


def typical_mims() -> dict[str, float]:
    text = VALUES.read_text()
    match = re.search(r"Typical values: CT (\d+) fF, Cdc (\d+) fF, CL (\d+) fF", text)
    if not match:
        raise RecordError(f"{VALUES.relative_to(ROOT)} lacks its line of typical values")
    return {name: float(value) * 1e-15 for name, value in zip(("ct", "cdc", "cl"), match.groups())}


def card_value(card: Path, name: str) -> float:
    match = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", card.read_text(), re.M)
    if not match:
        raise RecordError(f"{card}: no {name}")
    return float(match.group(1))


def ngspice(folder: Path, name: str, text: str) -> str:
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, check=False)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|error)\b", line)]
    if result.returncode != 0 or errors:
        raise RecordError(f"{folder / name}: ngspice failed ({errors[:2] or result.returncode})")
    return log


def instance(tag: str, vdd: float, code: int, test: int, spread: dict, source: str,
             vcal: str = "") -> str:
    """One model with its own supply, the package's bonds, pads and 50 ohm ports."""
    extras = " ".join(f"{key}={value:.6g}" for key, value in spread.items())
    lines = [
        f"Vs{tag} e{tag} 0 {vdd}",
        f"XK{tag} e{tag} v{tag} ga{tag} vb{tag} gb{tag} gi{tag} gl{tag} fx_package",
        f"{source}",
        f"Rs{tag} s{tag} i{tag} 50 noisy=0",
        f"Cpi{tag} i{tag} gi{tag} 100f",
        f"Cpo{tag} o{tag} gb{tag} 100f",
        f"Cc{tag} o{tag} l{tag} 100p",
        f"Rl{tag} l{tag} 0 50 noisy=0",
        f"N{tag} i{tag} o{tag} v{tag} ga{tag} vb{tag} gb{tag} gi{tag} gl{tag} 0 e{tag} c{tag} r{tag} f{tag} sopla_fit "
        f"code={code} test={test} {extras}",
    ]
    if vcal:
        lines.append(vcal)
    return "\n".join(lines) + "\n"


def spread_params(case: dict, mims: dict) -> dict:
    return {
        "tl1": case["tl1"], "tlg": case["tlg"], "tls": case["tls"], "tld": case["tld"],
        "dc_tn": (case["ct"] - 1) * mims["ct"], "dc_dc": (case["cdc"] - 1) * mims["cdc"],
        "dc_d": (case["cl"] - 1) * mims["cl"],
    }


# ----------------------------------------------------------------------------
# Trim of one spread case
# ----------------------------------------------------------------------------
def trim_case(job) -> dict:
    corner, card, folder, case, mims = job
    folder.mkdir(parents=True, exist_ok=True)
    vdd, temp = CORNERS[corner]
    spread = spread_params(case, mims)
    v0 = card_value(card, "v0")
    step = 1 / (16 * max(procedure.FREQUENCIES.values()))
    parts, saves = [], []

    # detectors at rest and the vcal steps, test mode, no tone
    for tag, force in (("d0", None), ("dp", v0 + VCAL_STEP), ("dm", v0 - VCAL_STEP)):
        vcal = f"Vf{tag} c{tag} 0 {force:.6g}" if force is not None else ""
        parts.append(instance(tag, vdd, procedure.RESET_CODE, 1, spread, f"Vi{tag} s{tag} 0 0", vcal))
        saves += [f"v(r{tag})", f"v(f{tag})", f"v(c{tag})", f"v(v{tag})"]
    # every code under a tone at each test frequency
    for code in procedure.CODES:
        for label, frequency in procedure.FREQUENCIES.items():
            tag = f"t{code}{label}"
            tone = f"Vi{tag} s{tag} 0 dc 0 sin(0 {AMPLITUDE:.6g} {frequency:.6g})"
            parts.append(instance(tag, vdd, code, 1, spread, tone))
            saves.append(f"v(r{tag})")
    # S21 of every code, normal mode
    for code in procedure.CODES:
        tag = f"a{code}"
        parts.append(instance(tag, vdd, code, 0, spread, f"Vi{tag} s{tag} 0 dc 0 ac 1"))

    text = (f"records: trim, {corner}\n.include {card}\n.include {FIXTURE}\n.temp {temp}\n" + "".join(parts) + f"""
.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
tran {step:.6g} {TONE_STOP:.6g} 0 {step:.6g}
linearize {' '.join(saves)}
wrdata tones.dat {' '.join(saves)}
ac lin {len(BAND)} {BAND[0]:.6g} {BAND[-1]:.6g}
wrdata band.dat {' '.join(f'v(l{f"a{code}"})' for code in procedure.CODES)}
.endc
.end
""")
    ngspice(folder, "trim", text)
    times, vectors = rf.read_wrdata(folder / "tones.dat", saves, complex_values=False)
    last = float(times[-1])

    def mean(name, end, frequency=None):
        # a whole number of the tone's periods, since det_rf carries its ripple
        span = WINDOW if frequency is None else round(WINDOW * frequency) / frequency
        try:
            return model.window_mean(times, vectors[name], end, span)
        except model.FitError as error:
            raise RecordError(f"{folder}: {name}: {error}") from None

    readings = {
        "vdd": mean("v(vd0)", last),
        "det_rf_idle": mean("v(rd0)", last),
        "det_ref_idle": mean("v(fd0)", last),
        "vcal_open": mean("v(cd0)", last),
        "vcal_plus": mean("v(cdp)", last),
        "vcal_minus": mean("v(cdm)", last),
        "det_ref_plus": mean("v(fdp)", last),
        "det_ref_minus": mean("v(fdm)", last),
    }
    worst_settle = 0.0
    for label, frequency in procedure.FREQUENCIES.items():
        readings[f"det_rf_off_{label}"] = readings["det_rf_idle"]
        for code in procedure.CODES:
            name = f"v(rt{code}{label})"
            late = mean(name, last, frequency)
            early = mean(name, last - WINDOW, frequency)
            drop_late = readings["det_rf_idle"] - late
            drop_early = readings["det_rf_idle"] - early
            if drop_late <= 0 or drop_early <= 0:
                raise RecordError(f"{folder}: det_rf does not drop at code {code}, {label}")
            worst_settle = max(worst_settle, abs(10 * math.log10(drop_late / drop_early)))
            readings[f"det_rf_c{code}_{label}"] = late
    result = {"corner": corner, "case": case, "settle_db": worst_settle}
    if worst_settle > SETTLE_DB:
        result["error"] = f"readings move {worst_settle:.3f} dB between their two windows"
        return result
    try:
        trim = procedure.run_procedure(readings, design.K2_DESIGN, design.ALPHA, design.DV_FLOOR)
    except procedure.ProcedureError as error:
        result["error"] = str(error)
        return result
    frequencies, band = rf.read_wrdata(folder / "band.dat",
                                       [f"v(la{code})" for code in procedure.CODES])
    s21 = 20 * np.log10(np.abs(2 * band[f"v(la{trim.code})"]))
    result.update(code=trim.code, flagged=trim.flagged, s21_min_db=float(s21.min()),
                  flat_db=float(s21.max() - s21.min()))
    return result


# ----------------------------------------------------------------------------
# Curves of one corner at nominal passives
# ----------------------------------------------------------------------------
def curves(job) -> dict:
    corner, card, folder, mims = job
    folder.mkdir(parents=True, exist_ok=True)
    vdd, temp = CORNERS[corner]
    parts = [instance(f"a{code}", vdd, code, 0, {}, f"Via{code} sa{code} 0 dc 0 ac 1")
             for code in procedure.CODES]
    # S11 at code 4 over every extreme of the input network
    extremes = [dict(zip(INPUT_PASSIVES, levels))
                for levels in itertools.product((0.9, 1.1), repeat=len(INPUT_PASSIVES))]
    for number, levels in enumerate(extremes):
        case = dict({name: 1.0 for name in PASSIVES}, **levels)
        parts.append(instance(f"x{number}", vdd, procedure.RESET_CODE, 0, spread_params(case, mims),
                              f"Vix{number} sx{number} 0 dc 0 ac 1"))
    # each .noise adds a spectrum plot and an integrated one
    noise = "\n".join(f"noise v(la{code}) Via{code} lin {len(CURVE)} {CURVE[0]:.6g} {CURVE[-1]:.6g}\n"
                      f"setplot noise{2 * number + 1}\nwrdata noise{code}.dat inoise_spectrum"
                      for number, code in enumerate(procedure.CODES))
    text = (f"records: curves, {corner}\n.include {card}\n.include {FIXTURE}\n.temp {temp}\n" + "".join(parts) + f"""
.option sparse
.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
ac lin {len(CURVE)} {CURVE[0]:.6g} {CURVE[-1]:.6g}
wrdata curves.dat {' '.join(f'v(la{code}) v(ia{code})' for code in procedure.CODES)}
wrdata extremes.dat {' '.join(f'v(ix{number})' for number in range(len(extremes)))}
{noise}
.endc
.end
""")
    ngspice(folder, "curves", text)
    names = [name for code in procedure.CODES for name in (f"v(la{code})", f"v(ia{code})")]
    frequencies, vectors = rf.read_wrdata(folder / "curves.dat", names)
    out = {"frequency_hz": frequencies.tolist(), "codes": {}}
    for code in procedure.CODES:
        _, noise_vectors = rf.read_wrdata(folder / f"noise{code}.dat", ["inoise_spectrum"],
                                          complex_values=False)
        out["codes"][str(code)] = {
            "s21_db": (20 * np.log10(np.abs(2 * vectors[f"v(la{code})"]))).tolist(),
            "s11_db": (20 * np.log10(np.abs(2 * vectors[f"v(ia{code})"] - 1))).tolist(),
            "nf_db": rf.nf_db_added(noise_vectors["inoise_spectrum"]).tolist(),
        }
    names = [f"v(ix{number})" for number in range(len(extremes))]
    _, vectors = rf.read_wrdata(folder / "extremes.dat", names)
    out["s11_extremes_db"] = [(20 * np.log10(np.abs(2 * vectors[name] - 1))).tolist() for name in names]
    return out


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def describe(case: dict) -> str:
    return " ".join(f"{name}{'+' if case[name] > 1 else '-'}" for name in PASSIVES)


def table(results: list[dict], cards: dict) -> str:
    lines = [
        ".. Generated by `make records` (python3 benches/records.py). Do not edit by hand.",
        "",
        "=====================",
        "SOPLA Model Records",
        "=====================",
        "",
        "1. Trim over the passive spread",
        "===============================",
        "",
        "The tester's procedure was run on the fitted model of each corner at every one of",
        f"the {2 ** len(PASSIVES)} combinations of L1, Lg, Ls, Ld, CT, Cdc and CL at +-10%, reading",
        "det_rf after 20 and 24 ns of the tone, over whole periods, and S21 was taken at the code that it chose.",
        "Each corner's model was fitted by the model bench on the extracted core",
        "(`signoff sim signoff/sopla.toml model --corner C`). The MIM extremes are +-10%",
        "of the typical values of the values file, on top of the corner's fitted capacitance.",
        "The table below gives the worst case of each corner.",
        "",
        "=========  =====  =======  ======  ===========  ==========  ==========================",
        "Corner     Runs   Errors   Flags   S21 min dB   Flat dB     Worst S21 min at",
        "=========  =====  =======  ======  ===========  ==========  ==========================",
    ]
    notes = []
    for corner in CORNERS:
        rows = [result for result in results if result["corner"] == corner]
        done = [row for row in rows if "error" in row or "code" in row]
        errors = [row for row in rows if "error" in row]
        good = [row for row in rows if "code" in row]
        flags = sum(row["flagged"] for row in good)
        if good:
            worst = min(good, key=lambda row: row["s21_min_db"])
            flat = max(row["flat_db"] for row in good)
            lines.append(f"{corner:<9}  {len(done):>5}  {len(errors):>7}  {flags:>6}  "
                         f"{worst['s21_min_db']:>11.2f}  {flat:>10.2f}  {describe(worst['case'])}")
        else:
            lines.append(f"{corner:<9}  {len(done):>5}  {len(errors):>7}  {flags:>6}  "
                         f"{'-':>11}  {'-':>10}  no run gave a code")
        codes = sorted({row["code"] for row in good})
        settle = max((row["settle_db"] for row in rows), default=float("nan"))
        notes.append(f"* {corner}: codes chosen {', '.join(str(code) for code in codes) or 'none'}; "
                     f"readings agree between windows within {settle:.3f} dB; "
                     f"{sum(row['s21_min_db'] < 8 for row in good)} runs below 8 dB, "
                     f"{sum(row['flat_db'] > 3 for row in good)} runs above 3 dB of flatness.")
        for row in errors[:3]:
            notes.append(f"* {corner}, {describe(row['case'])}: the procedure stopped: {row['error']}")
    lines += ["=========  =====  =======  ======  ===========  ==========  ==========================",
              "", "Codes and misses of each corner are listed below.", ""] + notes + [""]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    args.runs = args.runs.resolve()

    if not OSDI.is_file():
        print(f"records: {OSDI} is missing; make model compiles it", file=sys.stderr)
        return 1
    cards = {}
    for corner in CORNERS:
        card = args.runs / corner / "spec" / "model" / corner / "sopla_fit.model"
        if not card.is_file():
            print(f"records: no fitted model at {card}", file=sys.stderr)
            return 1
        cards[corner] = card
    try:
        mims = typical_mims()
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    cases = [dict(zip(PASSIVES, levels))
             for levels in itertools.product((0.9, 1.1), repeat=len(PASSIVES))]
    jobs = [(corner, cards[corner], args.runs / "work" / corner / f"case{number:03d}", case, mims)
            for corner in CORNERS for number, case in enumerate(cases)]
    curve_jobs = [(corner, cards[corner], args.runs / "work" / corner / "curves", mims)
                  for corner in CORNERS]
    try:
        with multiprocessing.Pool(max(1, args.jobs)) as pool:
            results = pool.map(trim_case, jobs)
            curve_sets = pool.map(curves, curve_jobs)
    except (RecordError, rf.WrdataError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    for (corner, *_), data in zip(curve_jobs, curve_sets):
        (args.runs / f"curves_{corner}.json").write_text(json.dumps(data))
    args.out.write_text(table(results, cards))
    print(f"records: {len(results)} trim runs, curves of {len(curve_sets)} corners; {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
