# ----------------------------------------------------------------------------
# trim.py  Tester's trim of the whole circuit, then AC gain
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sopla import design, procedure, rf  # noqa: E402

# ----------------------------------------------------------------------------
# Serial write and tone timing
# ----------------------------------------------------------------------------
# The tone stays on while codes 1 to 7 are written, so the bias networks
# behind Cc and Cdc settle once for each frequency and a new code only has to
# re-settle its own change of amplitude. The waits are the datasheet's.
SCLK_PERIOD  = 5e-9       # 200 MHz
EDGE         = 100e-12
RESET_END    = 3e-9
FIRST_WRITE  = 10e-9
WRITE_TIME   = procedure.FRAME_PERIODS * SCLK_PERIOD
ENABLE_WAIT  = 260e-9     # det_rf's idle level settles with a 24 ns tail after det_en rises (ss_hot)
IDLE_LEAD    = 10e-9      # a tone run starts this long before its idle read
ENABLE_STEP  = 100e-12    # the enable run, which has no tone
TONE_WAIT    = design.TONE_WAIT
CODE_WAIT    = design.CODE_WAIT
TONE_RAMP    = 1e-9
READ_TIME    = 4e-9
POINTS       = 8          # fixed steps a period of the tone, its frequency pre-warped
VCAL_STEP    = 0.03
REGISTER_STEP = 50e-12    # the register's run, whose outputs ramp in 100 ps


def fail(message: str) -> None:
    print(f"trim: {message}", file=sys.stderr)
    sys.exit(1)


def environment() -> dict:
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"{', '.join(missing)} not set; the bench runs under signoff")
    # Ld at its tolerance extremes, for the crossing runs
    try:
        tld = float(os.environ.get("SIGNOFF_TLD", "1"))
    except ValueError:
        fail(f"SIGNOFF_TLD is not a number: {os.environ['SIGNOFF_TLD']!r}")
    if not 0.5 < tld < 1.5:
        fail(f"SIGNOFF_TLD of {tld} is not a coil tolerance")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "tld": tld,
    }


def preamble(env: dict, title: str) -> str:
    return (f"{title}\n.include {env['header']}\n.include {env['netlist']}\n"
            f".include {ROOT}/benches/dut.spice\n")


def run(env: dict, name: str, text: str) -> str:
    """Run one deck in the bench's folder and return its output."""
    deck = env["dir"] / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=env["dir"], capture_output=True,
                            text=True, env=dict(os.environ, ROOT=str(ROOT)), check=False)
    log = result.stdout + result.stderr
    (env["dir"] / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|error)\b", line)]
    if result.returncode != 0 or errors:
        fail(f"{name}: ngspice failed ({errors[:3] or result.returncode}); see {name}.log")
    return log


def values(log: str, name: str, names) -> dict[str, float]:
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)", line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [item for item in names if item not in found]
    if missing:
        fail(f"{name}: no value printed for {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Square-law steps
# ----------------------------------------------------------------------------
STATIC_PORTS = """
Vsup  vext 0 {vdd}
XPKG  vext vdda vssa vddb vssb vssi vssl fx_package
XPOUT rfout vssb fx_pad
XCPL  rfout rfo fx_couple
"""


def calibration(env: dict) -> dict[str, float]:
    """DC readings of the test-mode check and the vcal steps, code 4."""
    text = preamble(env, "trim bench: vcal steps") + STATIC_PORTS + f"""
RIN   rfin 0 50
XPIN  rfin vssi fx_pad
RLOAD rfo 0 50
Vt0   t0 0 0
Vt1   t1 0 0
Vt2   t2 0 {{vdd}}
Ven   en 0 {{vdd}}
VFRC  frc 0 0
RFRC  frc vcal 1e12
XDUT  rfin rfout vdda vssa vddb vssb vssi vssl vext t0 t1 t2 en vcal det_rf det_ref sopla_ana tld={env['tld']}

.control
set num_threads=1
op
let vs = v(vext)
let v0 = v(vcal)
let d0 = v(det_ref)
let r0 = v(det_rf)
echo "vdd = $&vs"
echo "vcal_open = $&v0"
echo "det_ref_idle = $&d0"
echo "det_rf_idle = $&r0"
set vopen = $&v0
alter rfrc = 1
alter vfrc dc = $vopen + {VCAL_STEP}
op
let vp = v(vcal)
let dp = v(det_ref)
echo "vcal_plus = $&vp"
echo "det_ref_plus = $&dp"
alter vfrc dc = $vopen - {VCAL_STEP}
op
let vm = v(vcal)
let dm = v(det_ref)
echo "vcal_minus = $&vm"
echo "det_ref_minus = $&dm"
.endc
.end
"""
    names = ("vdd", "vcal_open", "det_ref_idle", "det_rf_idle", "vcal_plus", "det_ref_plus",
             "vcal_minus", "det_ref_minus")
    return values(run(env, "calibration", text), "calibration", names)


# ----------------------------------------------------------------------------
# Serial writes under a held tone
# ----------------------------------------------------------------------------
# The register takes nothing back from the analog circuit, so its outputs are
# recorded once in a co-simulation of the tester's writes and then drive the
# circuit's trim and det_en pins in the other runs. With the register in the
# tone run, ngspice rejected a fifth of the time steps at 10 a period.
#
# The enable run follows det_en from its first write to the idle read and on
# for another ENABLE_WAIT, with no tone and coarse steps. Each tone run starts
# IDLE_LEAD before the idle read, from the operating point with det_en high
# and code 0 written, which is where the enable run's late window has settled;
# the tester's idle reading is that run's idle plus the enable run's change
# from its read window at the wait to the late one.
def schedule() -> tuple[list, float, float, list, float]:
    """Writes, idle read end, tone start, read ends of each code and the stop time."""
    writes = [(FIRST_WRITE, procedure.CODES[0], 1)]
    idle_read = FIRST_WRITE + WRITE_TIME + ENABLE_WAIT
    tone_on = idle_read + 1e-9
    reads = [(procedure.CODES[0], tone_on + TONE_RAMP + TONE_WAIT, TONE_WAIT)]
    for code in procedure.CODES[1:]:
        start = reads[-1][1] + 1e-9
        writes.append((start, code, 1))
        reads.append((code, start + WRITE_TIME + CODE_WAIT, CODE_WAIT))
    return writes, idle_read, tone_on, reads, reads[-1][1] + 1e-9


REGISTER_PINS = ("trim0", "trim1", "trim2", "det_en")


def register(env: dict) -> dict[str, list]:
    """PWL points of the register's trim and det_en outputs under the tester's writes.

    Each output must hold the written code's bit over every read window.
    """
    vdd = env["vdd"]
    writes, idle_read, tone_on, reads, stop = schedule()
    pins = procedure.frame_waveforms(writes, SCLK_PERIOD, EDGE, vdd)
    reset = procedure.pwl_text([(0.0, 0.0), (RESET_END, 0.0), (RESET_END + EDGE, vdd)])
    text = preamble(env, "trim bench: register under the serial writes") + f"""
.include {ROOT}/benches/ctrl_cosim.spice

Vsup  vdd 0 {{vdd}}
Vsclk sclk_src 0 {procedure.pwl_text(pins["sclk"])}
Vsdi  sdi_src 0 {procedure.pwl_text(pins["sdi"])}
Vsle  sle_src 0 {procedure.pwl_text(pins["sle"])}
Vrst  rst_src 0 {reset}
XLCK  sclk_src sclk fx_logic
XLDI  sdi_src sdi fx_logic
XLLE  sle_src sle fx_logic
XLRS  rst_src rst_n fx_logic
XCTRL sclk sdi sle rst_n sdo trim0 trim1 trim2 det_en vdd 0 ctrl_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {REGISTER_STEP:.6g} {stop:.6g} 0 {REGISTER_STEP:.6g}
wrdata register.dat {" ".join(f"v({pin})" for pin in REGISTER_PINS)}
.endc
.end
"""
    run(env, "register", text)
    try:
        times, vectors = rf.read_wrdata(env["dir"] / "register.dat",
                                        [f"v({pin})" for pin in REGISTER_PINS], complex_values=False)
    except rf.WrdataError as error:
        fail(f"register: {error}")
    windows = [(None, idle_read)] + [(code, end) for code, end, _ in reads]
    for code, end in windows:
        inside = (times >= end - READ_TIME) & (times <= end)
        if not inside.any():
            fail(f"register: no sample in the read window ending at {end * 1e9:.1f} ns")
        written = procedure.CODES[0] if code is None else code
        want = {"trim0": written & 1, "trim1": (written >> 1) & 1, "trim2": (written >> 2) & 1, "det_en": 1}
        for pin in REGISTER_PINS:
            levels = vectors[f"v({pin})"][inside]
            low, high = levels.min(), levels.max()
            if not ((want[pin] and low > 0.9 * vdd) or (not want[pin] and high < 0.1 * vdd)):
                fail(f"register: {pin} is not {want[pin]} in the read window of code {written} "
                     f"ending at {end * 1e9:.1f} ns")
    return {pin: rf.pwl_points(times, vectors[f"v({pin})"], 1e-3 * vdd) for pin in REGISTER_PINS}


def register_sources(points: dict[str, list], start: float = 0.0, end: float | None = None) -> str:
    """Sources on the circuit's trim and det_en pins from the register's outputs, from start on,
    held from end on."""
    lines = ["* the register's recorded outputs"]
    for name, pin in (("Vtr0", "trim0"), ("Vtr1", "trim1"), ("Vtr2", "trim2"), ("Vden", "det_en")):
        wave = rf.pwl_from(points[pin], start)
        if end is not None:
            held = float(np.interp(end - start, [time for time, _ in wave], [level for _, level in wave]))
            wave = [(time, level) for time, level in wave if time < end - start] + [(end - start, held)]
        lines.append(f"{name:<5} {pin} 0 {procedure.pwl_text(wave)}")
    return "\n".join(lines) + "\n"


def enable(env: dict, points: dict[str, list]) -> dict[str, float]:
    """det_rf idle at the tester's read after det_en rises, and ENABLE_WAIT later with code 0 held."""
    writes, idle_read, tone_on, reads, stop = schedule()
    late = idle_read + ENABLE_WAIT
    text = preamble(env, "trim bench: detector enable") + STATIC_PORTS + """
RIN   rfin 0 50
XPIN  rfin vssi fx_pad
RLOAD rfo 0 50

""" + register_sources(points, end=idle_read) + f"""
* the tester's vcal pin is open
XDUT  rfin rfout vdda vssa vddb vssb vssi vssl vext trim0 trim1 trim2 det_en vcal det_rf det_ref sopla_ana tld={env['tld']}

.control
set num_threads=1
save v(det_rf)
tran {ENABLE_STEP:.6g} {late:.9g} 0 {ENABLE_STEP:.6g}
meas tran idle_at_wait avg v(det_rf) from={idle_read - READ_TIME:.9g} to={idle_read:.9g}
meas tran idle_late avg v(det_rf) from={late - READ_TIME:.9g} to={late:.9g}
.endc
.end
"""
    return values(run(env, "enable", text), "enable", ("idle_at_wait", "idle_late"))


def sweep(env: dict, label: str, frequency: float, points: dict[str, list]) -> dict[str, float]:
    """det_rf idle and at every code under the held tone, with an early and a final window."""
    writes, idle_read, tone_on, reads, stop = schedule()
    start = idle_read - IDLE_LEAD
    idle_read, tone_on, stop = idle_read - start, tone_on - start, stop - start
    reads = [(code, end - start, wait) for code, end, wait in reads]
    envelope = procedure.pwl_text([(0.0, 0.0), (tone_on, 0.0), (tone_on + TONE_RAMP, 1.0)])
    amplitude = 2.0 * (100.0 * 1e-3 * 10 ** (design.P_AV_DBM / 10)) ** 0.5
    drive = rf.trapezoidal_tone(frequency, POINTS)
    step = 1.0 / (POINTS * drive)
    # a whole number of the tone's periods, so its ripple on det_rf averages out
    window = round(READ_TIME * drive) / drive

    lines = [f"meas tran det_rf_off_{label} avg v(det_rf) from={idle_read - window:.9g} "
             f"to={idle_read:.9g}"]
    for code, end, wait in reads:
        early = end - wait / 2
        lines.append(f"meas tran det_rf_c{code}_{label} avg v(det_rf) "
                     f"from={end - window:.9g} to={end:.9g}")
        lines.append(f"meas tran early_c{code}_{label} avg v(det_rf) "
                     f"from={early - window:.9g} to={early:.9g}")

    text = preamble(env, f"trim bench: serial writes at {label}") + STATIC_PORTS + f"""
* tone through 50 ohm, held on from tone_on
* At {POINTS} fixed steps a period, the trapezoidal rule sees the circuit at
* {frequency / 1e9:.2f} GHz when the source runs at {drive / 1e9:.4f} GHz.
Venv  env 0 {envelope}
BTONE tone 0 v = {amplitude:.6g} * v(env) * sin(2*pi*{drive:.9g}*time)
RSRC  tone rfin 50
XPIN  rfin vssi fx_pad
RLOAD rfo 0 50

{register_sources(points, start)}
* the tester's vcal pin is open
XDUT  rfin rfout vdda vssa vddb vssb vssi vssl vext trim0 trim1 trim2 det_en vcal det_rf det_ref sopla_ana tld={env['tld']}

.control
set num_threads=1
save v(det_rf)
tran {step:.6g} {stop:.6g} 0 {step:.6g}
{chr(10).join(lines)}
.endc
.end
"""
    names = [f"det_rf_off_{label}"]
    names += [f"{kind}_c{code}_{label}" for code in procedure.CODES for kind in ("det_rf", "early")]
    return values(run(env, f"sweep_{label}", text), f"sweep_{label}", names)


def settling_db(readings: dict, idle: dict[str, float]) -> float:
    """Worst change of a code's drop in dB of gain, between its early and final window, between
    the idle read at the tester's wait and the late one, and between the late one and the tone
    run's own idle read from its operating point."""
    worst = 0.0
    drift = idle["idle_at_wait"] - idle["idle_late"]
    for label in procedure.FREQUENCIES:
        settled = readings[f"det_rf_off_{label}"]
        start = settled - idle["idle_late"]
        for code in procedure.CODES:
            final = settled - readings[f"det_rf_c{code}_{label}"]
            early = settled - readings[f"early_c{code}_{label}"]
            if not (final > design.DV_FLOOR and early > design.DV_FLOOR):
                fail(f"code {code} at {label}: drops of {early * 1e3:.3f} and {final * 1e3:.3f} mV "
                     f"are under the floor")
            worst = max(worst, abs(10.0 * np.log10(final / early)),
                        abs(10.0 * np.log10((final + drift) / final)),
                        abs(10.0 * np.log10((final - start) / final)))
    return worst


# ----------------------------------------------------------------------------
# Replicas of M1 and M2
# ----------------------------------------------------------------------------
def stage_sizes() -> dict[str, str]:
    """Model and sizes of M1 and M2, as the input stage's netlist gives them."""
    sizes = {}
    for line in (ROOT / "cir" / "sopla_lna.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper() in ("XM1", "XM2"):
            sizes[words[0].upper()] = " ".join(words[5:])
    return sizes


def replicas(env: dict) -> tuple[str, str]:
    """Replica devices and the control lines that bias them from the operating point.

    The drawn core's devices are renumbered in its extraction, so VDSAT is read
    from a replica of each device at the same terminal voltages.
    """
    netlist = Path(env["netlist"]).read_text()
    n1 = "xdut.xcore.xlna_n1" if "xlna_n1" in netlist else "xdut.xcore.xlna.n1"
    sizes = stage_sizes()
    devices = f"""
* replicas of M1 and M2 for their VDSAT
VRG1  rg1 0 0
VRD1  rd1 0 0
VRB1  rb1 0 0
XRM1  rd1 rg1 0 rb1 {sizes["XM1"]}
VRG2  rg2 0 0
VRD2  rd2 0 0
VRB2  rb2 0 0
XRM2  rd2 rg2 0 rb2 {sizes["XM2"]}
"""
    control = f"""op
let vn1 = v({n1})
let vds1 = vn1 - v(xdut.s)
let vgs1 = v(xdut.g) - v(xdut.s)
let vbs1 = v(vssa) - v(xdut.s)
let vds2 = v(xdut.d) - vn1
let vgs2 = v(xdut.vcas) - vn1
let vbs2 = v(vssa) - vn1
set vds1 = $&vds1
set vds2 = $&vds2
alter vrd1 dc = $&vds1
alter vrg1 dc = $&vgs1
alter vrb1 dc = $&vbs1
alter vrd2 dc = $&vds2
alter vrg2 dc = $&vgs2
alter vrb2 dc = $&vbs2
op
let m1 = $vds1 - @m.xrm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2 = $vds2 - @m.xrm2.msky130_fd_pr__nfet_01v8[vdsat]"""
    return devices, control


# ----------------------------------------------------------------------------
# AC gain at the chosen code, the reset code and both end codes
# ----------------------------------------------------------------------------
AC_RUNS = (("trimmed", "chosen", 0, 0), ("reset", procedure.RESET_CODE, 0, 0), ("test_mode", "chosen", 1, 0),
           ("code0", 0, 0, 0), ("code7", 7, 0, 0), ("return", "chosen", 0, 1))


def ac(env: dict, code: int) -> dict[str, float]:
    chosen = [(code >> index) & 1 for index in range(3)]
    runs = []
    for name, which, mode, ground in AC_RUNS:
        value = code if which == "chosen" else which
        bits = [(value >> index) & 1 for index in range(3)]
        runs.append(f"""alterparam b0 = {bits[0]}
alterparam b1 = {bits[1]}
alterparam b2 = {bits[2]}
alterparam mode = {mode}
alterparam ground = {ground}
reset
sp lin 18 3.1e9 4.8e9
wrdata ac_{name}.dat s_2_1
destroy all""")
    devices, control = replicas(env)
    text = (preamble(env, "trim bench: AC") + STATIC_PORTS.replace("fx_package", "fx_package lgnd={0.5n + ground*(ground_bond_max - 0.5n)} tbi={1 + 0.1*ground}")
            + devices + f"""
.param b0={chosen[0]} b1={chosen[1]} b2={chosen[2]} mode=0 ground=0
VIN   rfin 0 dc 0 ac 1 portnum 1 z0 50
XPIN  rfin vssi fx_pad
VOUT  rfo 0 dc 0 ac 0 portnum 2 z0 50
Vt0   t0 0 {{vdd*b0}}
Vt1   t1 0 {{vdd*b1}}
Vt2   t2 0 {{vdd*b2}}
Ven   en 0 {{vdd*mode}}
XDUT  rfin rfout vdda vssa vddb vssb vssi vssl vext t0 t1 t2 en vcal det_rf det_ref sopla_ana tld={env['tld']}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
let m1mv = m1*1000
let m2mv = m2*1000
echo "vds_margin_m1_mv = $&m1mv"
echo "vds_margin_m2_mv = $&m2mv"
destroy all
{chr(10).join(runs)}
.endc
.end
""")
    return values(run(env, "ac", text), "ac", ("vds_margin_m1_mv", "vds_margin_m2_mv"))


def gain(env: dict, name: str):
    frequencies, vectors = rf.read_wrdata(env["dir"] / f"ac_{name}.dat", ["s_2_1"])
    return frequencies, 20.0 * np.log10(np.abs(vectors["s_2_1"]))


def at(frequencies, values, frequency: float) -> float:
    index = int(abs(frequencies - frequency).argmin())
    if abs(frequencies[index] - frequency) > 1e6:
        fail(f"no AC point at {frequency / 1e9:.2f} GHz")
    return float(values[index])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main() -> int:
    env = environment()
    started = time.time()

    readings = calibration(env)
    points = register(env)
    idle = enable(env, points)
    for label, frequency in procedure.FREQUENCIES.items():
        readings.update(sweep(env, label, frequency, points))
    settled = settling_db(readings, idle)
    # the tester reads the idle level at its wait, before it has quite settled
    for label in procedure.FREQUENCIES:
        readings[f"det_rf_off_{label}"] += idle["idle_at_wait"] - idle["idle_late"]
    with open(env["dir"] / "readings.txt", "w") as handle:
        for name, value in readings.items():
            if not name.startswith("early_"):
                handle.write(f"{name} = {value:.9g}\n")

    tester = {name: value for name, value in readings.items() if not name.startswith("early_")}
    try:
        result = procedure.run_procedure(tester, design.K2_DESIGN, design.ALPHA,
                                         design.DV_FLOOR, design.P_AV_DBM)
    except procedure.ProcedureError as error:
        fail(f"procedure stopped: {error}")
    for code, gains in result.gains_db.items():
        print(f"code {code}: detector gain " + ", ".join(f"{value:.2f}" for value in gains)
              + " dB at 3.3, 4.0, 4.6 GHz")
    print(f"procedure: {result.reason}")

    margins = ac(env, result.code)
    curves = {name: gain(env, name) for name, *_ in AC_RUNS}
    frequencies, trimmed = curves["trimmed"]
    least = {code: min(gains) for code, gains in result.gains_db.items()}
    detector_4g = result.gains_db[result.code][list(procedure.FREQUENCIES).index("4p0g")]

    def floor(name):
        return rf.minimum_point(curves[name][1], frequencies, rf.BAND)[0]

    def flat(name):
        return rf.flatness_db(curves[name][1], frequencies, rf.BAND)

    print(f"code = {result.code}")
    print(f"flagged = {int(result.flagged)}")
    print(f"k2 = {result.k2:.4f}")
    print(f"s21_min_db = {floor('trimmed'):.4f}")
    print(f"s21_flat_db = {flat('trimmed'):.4f}")
    print(f"s21_min_untrimmed_db = {floor('reset'):.4f}")
    print(f"s21_flat_untrimmed_db = {flat('reset'):.4f}")
    print(f"s21_min_return_db = {floor('return'):.4f}")
    print(f"s21_flat_return_db = {flat('return'):.4f}")
    print(f"mode_delta_db = {abs(at(frequencies, curves['test_mode'][1], 4e9) - at(frequencies, trimmed, 4e9)):.4f}")
    print(f"det_err_db = {abs(detector_4g - at(frequencies, trimmed, 4e9)):.4f}")
    print(f"settle_db = {settled:.4f}")
    print(f"idle_drift_uv = {(idle['idle_at_wait'] - idle['idle_late']) * 1e6:.2f}")
    print(f"interior_db = {least[result.code] - max(least[procedure.CODES[0]], least[procedure.CODES[-1]]):.4f}")
    for label, frequency in (("3p3", 3.3e9), ("4p6", 4.6e9)):
        leverage = at(frequencies, curves["code7"][1], frequency) - at(frequencies, curves["code0"][1], frequency)
        print(f"leverage_{label}_db = {leverage:.4f}")
    print(f"vds_margin_m1_mv = {margins['vds_margin_m1_mv']:.1f}")
    print(f"vds_margin_m2_mv = {margins['vds_margin_m2_mv']:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
