# ----------------------------------------------------------------------------
# model.py  Block runs, model fit, model runs and transistor S21
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sopla import model, rf  # noqa: E402

OSDI       = ROOT / "build" / "model" / "sopla.osdi"
SOURCE     = ROOT / "model" / "sopla.va"
VALUES     = ROOT / "cir" / "sopla_values.spice"
F0         = model.F_FIT
CHECK_CODE = 4
Z0         = 50.0

# compression run: 16 steps a period, each level read over two windows. The
# first level is the small-signal reference, since the fixed step moves the
# transient's gain by about 0.2 dB from the AC gain. The buffer's bias behind
# Rbb and Cc settles with about 10 ns after each step of the level, so a level
# is held 40 ns and read at half its hold and at its end.
STEP       = 1 / (16 * F0)
LEVELS     = (0.005, 0.02, 0.04)  # V, source amplitude
LEVEL_TIME = 40e-9
WINDOW     = 1e-9
SETTLE_DB  = 0.1

# two-tone run on the model: tones 100 MHz apart, one common period of 20 ns
F1, F2     = 3.95e9, 4.05e9
COMMON     = 20e-9
TONE_DBM   = -30.0
TWO_STEP   = COMMON / 1600
NOISE_UNIT = 1e-22              # A^2/Hz


def fail(message: str) -> None:
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def environment() -> dict:
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"{', '.join(missing)} not set; the bench runs under signoff")
    if not OSDI.is_file():
        fail(f"{OSDI.relative_to(ROOT)} is missing; make model compiles it")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        fail(f"{OSDI.relative_to(ROOT)} is older than {SOURCE.relative_to(ROOT)}; run make model")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def run(env: dict, name: str, text: str) -> str:
    """Run one deck in the bench's folder and return its output."""
    deck = env["dir"] / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=env["dir"], capture_output=True,
                            text=True, check=False)
    log = result.stdout + result.stderr
    (env["dir"] / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|error)\b", line)]
    if result.returncode != 0 or errors:
        fail(f"{name}: ngspice failed ({errors[:3] or result.returncode}); see {name}.log")
    return log


def values(log: str, name: str, names) -> dict[str, float]:
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [item for item in names if item not in found]
    if missing:
        fail(f"{name}: no value printed for {', '.join(missing)}")
    bad = [item for item in names if not math.isfinite(found[item])]
    if bad:
        fail(f"{name}: {', '.join(bad)} not finite")
    return found


def transistors(env: dict, title: str) -> str:
    # The netlist's cells come first, so dut.spice's copy of the core is the
    # one ngspice ignores: an extracted core is the one that runs.
    return (f"{title}\n.include {env['header']}\n.include {env['netlist']}\n"
            f".include {ROOT}/benches/dut.spice\n.param vdd={env['vdd']}\n")


def coils() -> dict[str, float]:
    found = {}
    for line in VALUES.read_text().splitlines():
        match = re.match(r"^\.param\s+(l1|lg|ls|ld)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if sorted(found) != ["l1", "ld", "lg", "ls"]:
        fail(f"{VALUES.relative_to(ROOT)} lacks a coil value")
    return found


def code_levels(code: int) -> str:
    return "\n".join(f"Vt{bit}   t{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(3)) + "\n"


# ----------------------------------------------------------------------------
# Package and ports
# ----------------------------------------------------------------------------
# The model has the chip's supply and ground pins, so the chip and the model
# sit in the same package. The model's Ls ends on its pin board, which goes to
# node 0 as sopla_ana's Ls does, and its Ld on vdd_board, the supply.
PACKAGE = """
Vsup  vext 0 {vdd}
XPKG  vext vdda vssa vddb vssb vssi vssl fx_package
"""

CHIP_PINS  = "vdda vssa vddb vssb vssi vssl vext t0 t1 t2 en vcal det_rf det_ref"
MODEL_PINS = ("rfin", "rfout", "vdda", "vssa", "vddb", "vssb", "vssi", "vssl", "board", "vdd_board", "vcal",
              "det_rf", "det_ref")


# S-parameter ports, pads on their own pins' grounds
S_PORTS = """VIN   rfsrc 0 dc 0 ac 1 portnum 1 z0 50
XPIN  rfsrc vssi fx_pad
XPOUT rfout vssb fx_pad
XCPL  rfout rfo fx_couple
VOUT  rfo 0 dc 0 ac 0 portnum 2 z0 50
"""

# 50 ohm source resistor and load; each deck adds its source at src
LOADED_PORTS = """RSRC  src rfin 50
XPIN  rfin vssi fx_pad
XPOUT rfout vssb fx_pad
XCPL  rfout rfo fx_couple
RLOAD rfo 0 50
"""


def model_line(**nodes) -> str:
    """The model's instance at the check code, every pin on the node of its
    own name, board on node 0 and vdd_board on the supply, unless nodes moves
    them."""
    unknown = sorted(set(nodes) - set(MODEL_PINS))
    if unknown:
        fail(f"the model has no pin {', '.join(unknown)}")
    wired = " ".join(dict({"board": "0", "vdd_board": "vext"}, **nodes).get(pin, pin) for pin in MODEL_PINS)
    return f"NDUT  {wired} sopla_fit code={CHECK_CODE}\n"


# ----------------------------------------------------------------------------
# Block runs on transistors
# ----------------------------------------------------------------------------
def core_block(env: dict, code: int) -> np.ndarray:
    """The core's admittance matrix at one code, every port held by a source."""
    held = {"tn": "0", "gi": "0", "s": "0", "ld": "{vdd}", "vdda": "{vdd}", "vddb": "{vdd}",
            "vssb": "0"}
    lines = []
    for number, port in enumerate(model.PORTS, start=1):
        if port in held:
            lines.append(f"VP{number} {port} 0 dc {held[port]} ac 0")
        else:
            # g, d and rfout find their own level first, then are held at it
            lines.append(f"VP{number} h{number} 0 dc 0 ac 0")
            lines.append(f"RP{number} h{number} {port} 1e12")
    free = [number for number, port in enumerate(model.PORTS, start=1) if port not in held]
    alters = "\n".join(f"let dc{number} = v({model.PORTS[number - 1]})\n"
                       f"alter vp{number} dc = dc{number}\nalter rp{number} = 1e-3" for number in free)
    columns = []
    currents = " ".join(f"i(vp{number})" for number in range(1, len(model.PORTS) + 1))
    for number in range(1, len(model.PORTS) + 1):
        columns.append(f"alter vp{number} acmag = 1\nac lin 1 {F0:.6g} {F0:.6g}\n"
                       f"wrdata y{code}_{number}.dat {currents}\nalter vp{number} acmag = 0")
    stage = " - ".join(f"i(vp{model.PORTS.index(port) + 1})" for port in ("ld", "vdda"))
    buffer = f"i(vp{model.PORTS.index('vddb') + 1})"
    text = transistors(env, f"model bench: core admittance, code {code}") + code_levels(code) + f"""
Ven   en 0 0

* bias on a supply of its own, so that the ports see the core alone
Vsup  vbias 0 {{vdd}}
XBIAS vbias 0 en vb1 vcas vbb idet sopla_bias
RDET  idet 0 1meg

* the stage's and the input's grounds are node 0, the buffer's is a port
XCORE tn gi g s d ld vb1 vcas vbb rfout t0 t1 t2 vdda 0 vddb vssb 0 0 sopla_core
{chr(10).join(lines)}

.control
set num_threads=1
op
let idd = -i(vsup) - {stage}
let idd_b = -{buffer}
echo "idd = $&idd"
echo "idd_b = $&idd_b"
{alters}
{chr(10).join(columns)}
.endc
.end
"""
    log = run(env, f"core{code}", text)
    env.setdefault("currents", {})[code] = values(log, f"core{code}", ["idd", "idd_b"])
    try:
        return model.read_y_columns([env["dir"] / f"y{code}_{number}.dat"
                                     for number in range(1, len(model.PORTS) + 1)])
    except model.FitError as error:
        fail(f"core{code}: {error}")


def detector_block(env: dict) -> dict:
    """The detectors' idle levels, vcal steps and the RF detector's coupling
    alpha in test mode, where the procedure reads them, and the RF detector's
    input in normal mode."""
    text = transistors(env, "model bench: detectors") + """
Vsup  vdda 0 {vdd}
Ven   en 0 {vdd}
XBIAS vdda 0 en vb1 vcas vbb idet sopla_bias
RB1   vb1 0 1meg
VRF   rfout 0 dc 0.75 ac 1
VFRC  frc 0 0
RFRC  frc vcal 1e12
XDET  rfout vcal det_rf det_ref idet vdda 0 sopla_det

.control
set num_threads=1
op
let vs = v(vdda)
let v0 = v(vcal)
let d0 = v(det_ref)
let r0 = v(det_rf)
echo "vdd = $&vs"
echo "vcal_open = $&v0"
echo "det_ref_idle = $&d0"
echo "det_rf_idle = $&r0"
set vopen = $&v0
alter rfrc = 1e-3
alter vfrc dc = $vopen + 0.03
op
let vp = v(vcal)
let dp = v(det_ref)
let ip = -i(vfrc)
echo "vcal_plus = $&vp"
echo "det_ref_plus = $&dp"
echo "i_plus = $&ip"
alter vfrc dc = $vopen - 0.03
op
let vm = v(vcal)
let dm = v(det_ref)
echo "vcal_minus = $&vm"
echo "det_ref_minus = $&dm"
alter rfrc = 1e12
ac lin 1 {f0:.6g} {f0:.6g}
let ar = real(v(xdet.gr))
let ai = imag(v(xdet.gr))
echo "alpha_re = $&ar"
echo "alpha_im = $&ai"
alter ven dc = 0
ac lin 1 {f0:.6g} {f0:.6g}
let yr = -real(i(vrf))
let yi = -imag(i(vrf))
echo "y_in_re = $&yr"
echo "y_in_im = $&yi"
.endc
.end
""".replace("{f0:.6g}", f"{F0:.6g}")
    names = ["vdd", "vcal_open", "det_ref_idle", "det_rf_idle", "vcal_plus", "det_ref_plus",
             "i_plus", "vcal_minus", "det_ref_minus", "y_in_re", "y_in_im", "alpha_re", "alpha_im"]
    return values(run(env, "detectors", text), "detectors", names)


def lna_block(env: dict) -> dict:
    """The analog top in its package between 50 ohm ports at code 4: AC gain
    and the buffer's drive, output noise, and the gain at two tone levels."""
    stop = LEVEL_TIME * len(LEVELS)
    steps = [(number * LEVEL_TIME, level) for number, level in enumerate(LEVELS)]
    # amplitude steps at whole periods, 20 ps ramps
    points = ["0 0"]
    for start, level in steps:
        points.append(f"{start + 20e-12:.6g} {level:.6g}")
        points.append(f"{start + LEVEL_TIME:.6g} {level:.6g}")
    circuit = (transistors(env, "model bench: analog top in its package") + code_levels(CHECK_CODE)
               + PACKAGE + LOADED_PORTS
               + f"Ven   en 0 0\nXDUT  rfin rfout {CHIP_PINS} sopla_ana\n")

    # the buffer's drive is d against its own ground, as the model's
    log = run(env, "lna", circuit + f"""VIN   src 0 dc 0 ac 1

.control
set num_threads=1
op
ac lin 1 {F0:.6g} {F0:.6g}
let gs = mag(v(rfo))
let dv = mag(v(xdut.d) - v(vssb))
echo "gain_small = $&gs"
echo "drive_d = $&dv"
noise v(rfo) vin lin 1 {F0:.6g} {F0:.6g}
setplot noise1
let on = onoise_spectrum * onoise_spectrum
echo "onoise = $&on"
.endc
.end
""")
    result = values(log, "lna", ["gain_small", "drive_d", "onoise"])

    run(env, "compression", circuit + f"""BIN   src 0 v = v(amp) * sin({2 * math.pi * F0:.9g} * time)
VAMP  amp 0 pwl({' '.join(points)})

.control
set num_threads=1
tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}
linearize v(rfo)
wrdata compression.dat v(rfo)
.endc
.end
""")
    try:
        times, vectors = rf.read_wrdata(env["dir"] / "compression.dat", ["v(rfo)"], complex_values=False)
    except rf.WrdataError as error:
        fail(f"compression: {error}")
    result["gains"] = level_gains(times, vectors["v(rfo)"], steps)
    return result


def level_gains(times, samples, steps) -> list[float]:
    """Gain of every level from its final window, once it has moved by no more
    than SETTLE_DB since the window at half its hold."""
    gains = []
    for start, level in steps:
        readings = []
        for window_end in (start + LEVEL_TIME / 2, start + LEVEL_TIME):
            inside = (times >= window_end - WINDOW - STEP / 2) & (times < window_end - STEP / 2)
            try:
                amplitude = abs(model.tone(samples[inside], times[inside], F0))
            except model.FitError as error:
                fail(f"compression at {level} V: {error}")
            readings.append(amplitude / level)
        if not min(readings) > 0:
            fail(f"compression at {level} V: no tone in a window")
        change = abs(20 * math.log10(readings[1] / readings[0]))
        if not change <= SETTLE_DB:
            fail(f"compression at {level} V: the gain moves {change:.3f} dB between its two windows")
        gains.append(readings[1])
    return gains


# ----------------------------------------------------------------------------
# Runs of the model
# ----------------------------------------------------------------------------
def model_text(env: dict, card: Path, title: str) -> str:
    # the header that sets the corner's temperature is the transistors' own
    return (f"{title}\n.include {card}\n.include {ROOT}/benches/fixture.spice\n"
            f".temp {env['temp']}\n.param vdd={env['vdd']}\n")


def model_noise(env: dict, card: Path) -> float:
    text = (model_text(env, card, "model bench: model noise") + PACKAGE + LOADED_PORTS
            + "VIN   src 0 dc 0 ac 1\n" + model_line() + f"""
.control
pre_osdi {OSDI}
set num_threads=1
noise v(rfo) vin lin 1 {F0:.6g} {F0:.6g}
setplot noise1
let on = onoise_spectrum * onoise_spectrum
echo "onoise = $&on"
.endc
.end
""")
    return values(run(env, f"noise_{card.stem}", text), "model noise", ["onoise"])["onoise"]


def s21(env: dict, name: str, text: str) -> float:
    text += f"""
.control
{'pre_osdi ' + str(OSDI) if 'sopla_fit' in text else ''}
set num_threads=1
sp lin 1 {F0:.6g} {F0:.6g}
let s21 = db(s_2_1)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
echo "s21_db = $&s21"
echo "s21_re = $&s21r"
echo "s21_im = $&s21i"
.endc
.end
"""
    return values(run(env, name, text), name, ["s21_db", "s21_re", "s21_im"])


def model_s21(env: dict, card: Path) -> dict:
    text = model_text(env, card, "model bench: model S21") + PACKAGE + S_PORTS + model_line(rfin="rfsrc")
    return s21(env, "model_s21", text)


def transistor_s21(env: dict) -> dict:
    text = (transistors(env, "model bench: transistor S21") + code_levels(CHECK_CODE)
            + PACKAGE + S_PORTS
            + f"Ven   en 0 0\nXDUT  rfsrc rfout {CHIP_PINS} sopla_ana\n")
    return s21(env, "transistor_s21", text)


def two_tone(env: dict, card: Path) -> float:
    """Input IP3 of the model from two tones, read over two common periods."""
    amplitude = math.sqrt(8 * Z0 * 10 ** (TONE_DBM / 10) * 1e-3)
    stop = 3 * COMMON
    text = (model_text(env, card, "model bench: two tones") + PACKAGE + LOADED_PORTS + f"""VIN   tone 0 dc 0 sin(0 {amplitude:.6g} {F1:.6g})
VIN2  src tone dc 0 sin(0 {amplitude:.6g} {F2:.6g})
""" + model_line() + f"""
.control
pre_osdi {OSDI}
set num_threads=1
tran {TWO_STEP:.6g} {stop:.6g} 0 {TWO_STEP:.6g}
linearize v(rfo)
wrdata two_tone.dat v(rfo)
.endc
.end
""")
    run(env, "two_tone", text)
    try:
        times, vectors = rf.read_wrdata(env["dir"] / "two_tone.dat", ["v(rfo)"], complex_values=False)
    except rf.WrdataError as error:
        fail(f"two_tone: {error}")
    low, high = 2 * F1 - F2, 2 * F2 - F1
    readings = []
    for start in (COMMON, 2 * COMMON):
        inside = (times >= start - TWO_STEP / 2) & (times < start + COMMON - TWO_STEP / 2)
        try:
            tones = [abs(model.tone(vectors["v(rfo)"][inside], times[inside], frequency))
                     for frequency in (F1, F2, low, high)]
        except model.FitError as error:
            fail(f"two_tone: {error}")
        readings.append(tones)
    for index, name in enumerate(("f1", "f2", "2f1-f2", "2f2-f1")):
        first, last = readings[0][index], readings[1][index]
        if first <= 0 or last <= 0 or abs(20 * math.log10(last / first)) > SETTLE_DB:
            fail(f"two_tone: the {name} tone is not settled over the two read periods "
                 f"({first:.4g} V, then {last:.4g} V)")
    try:
        return model.iip3_dbm(TONE_DBM, readings[1][:2], readings[1][2:])
    except model.FitError as error:
        fail(f"two_tone: {error}")


# ----------------------------------------------------------------------------
# Fit and figures
# ----------------------------------------------------------------------------
def main() -> int:
    env = environment()
    y = {code: core_block(env, code) for code in (model.CODE_LOW, CHECK_CODE, model.CODE_HIGH)}
    detectors = detector_block(env)
    lna = lna_block(env)

    try:
        params = model.fit_core(y[model.CODE_LOW], y[model.CODE_HIGH])
        params.update(model.fit_detector(
            detectors, complex(detectors["y_in_re"], detectors["y_in_im"]),
            complex(detectors["alpha_re"], detectors["alpha_im"])))
    except model.FitError as error:
        fail(f"fit: {error}")
    params.update(env["currents"][CHECK_CODE])
    params.update(coils())
    params["b3"] = 0.0

    def card(name: str, **changes) -> Path:
        path = env["dir"] / f"{name}.model"
        values_ = dict(params, **changes)
        extra = "".join(f"+ {key:<8} = {values_[key]:.6e}\n" for key in ("l1", "lg", "ls", "ld"))
        try:
            path.write_text(f"* {name}.model  fitted by benches/model.py\n"
                            + model.model_card("sopla_fit", values_) + extra)
        except model.FitError as error:
            fail(f"fit: {error}")
        return path

    try:
        zero = model_noise(env, card("noise_zero", in_d=0.0))
        unit = model_noise(env, card("noise_unit", in_d=NOISE_UNIT))
        params["in_d"] = model.fit_noise(lna["onoise"], zero, unit, NOISE_UNIT)
        h3 = abs(1 / (1 + 2j * math.pi * F0 * params["tau_3"]))
        params["b3"] = model.fit_third(lna["gains"][0], LEVELS[1:], lna["gains"][1:],
                                       lna["drive_d"] * h3)
    except model.FitError as error:
        fail(f"fit: {error}")
    fitted = card("sopla_fit")

    check = model.core_error(params, y[CHECK_CODE], CHECK_CODE)
    modelled = model_s21(env, fitted)
    measured = transistor_s21(env)
    iip3 = two_tone(env, fitted)

    error_db = abs(modelled["s21_db"] - measured["s21_db"])
    print(f"core_fit_err = {check:.4f}")
    print(f"gm_ms = {params['gm'] * 1e3:.3f}")
    print(f"gm3_ms = {params['gm3'] * 1e3:.3f}")
    print(f"r_l_ohm = {params['r_l']:.3f}")
    print(f"b3 = {params['b3']:.5g}")
    for level, value in zip(LEVELS, lna["gains"]):
        print(f"compression_{level * 1e3:.0f}mv_db = {20 * math.log10(value / lna['gains'][0]):.4f}")
    print(f"in_d = {params['in_d']:.5g}")
    print(f"k2 = {params['k2']:.4f}")
    print(f"alpha = {params['alpha']:.4f}")
    print(f"s21_transistor_db = {measured['s21_db']:.4f}")
    print(f"s21_4g_db = {modelled['s21_db']:.4f}")
    print(f"s21_err_db = {error_db:.4f}")
    print(f"iip3_dbm = {iip3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
