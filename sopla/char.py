# ----------------------------------------------------------------------------
# char.py  Device and passive characterisation at the sign-off corners
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sopla import rf, wires

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "char" / "device.spice"
BUFFER_DECK = ROOT / "benches" / "char" / "buffer.spice"
BANK_DECK = ROOT / "benches" / "char" / "bank.spice"
BIAS = ROOT / "cir" / "sopla_bias.spice"
BUFFER = ROOT / "cir" / "sopla_buf.spice"
TRIM = ROOT / "cir" / "sopla_trim.spice"
CORE = ROOT / "cir" / "sopla_core.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
WIRES = ROOT / "cir" / "sopla_wires.spice"
# buffer runs with the extracted supply and ground paths, and without them
BUFFER_FILES = {"buffer": "buffer.dat", "buffer_schematic": "buffer_schematic.dat"}
BUFFER_VECTORS = ("y_in", "a_bg", "a_out", "a_vdd")
BANK_FILE = "bank.dat"
BANK_VECTORS = ("y_code0", "y_code7")
LIMITS = ROOT / "signoff" / "sopla.limits.toml"
OUTPUT = ROOT / "build" / "char" / "device.json"

FREQUENCY = 4e9
BAND_EDGES = {"lo": 3.1e9, "hi": 4.8e9}
ID_RANGE = (2e-3, 12e-3)
VDS_MIN = 0.3
MIM_SIDES = (10.0, 30.0)
STRIP_LENGTHS = (10.0, 20.0)

# Crossings of the acceptance ranges outside the locked corners. The bias block
# moves M1's current with the resistor corner, so fast transistors with high
# passives carry the least gm of the fast corners.
CROSSINGS = (
    {"name": "ff_hot",  "process": "ff", "vdd": 1.71, "temp": 85, "res": "low",  "cap": "low"},
    {"name": "ss_low",  "process": "ss", "vdd": 1.71, "temp": 85, "res": "low",  "cap": "low"},
    {"name": "ff_high", "process": "ff", "vdd": 1.89, "temp": 27, "res": "high", "cap": "high"},
)

# ngspice start-up as the sign-off runs use it
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|not available", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", re.M)

PRINTED = ("vgs", "vcas", "id1", "id_stack", "vx", "gm1_op", "gds1_op", "cgg1_op", "vdsat1", "vds1_op",
           "vdsat2", "vds2_op", "gm2_op", "r10", "r20", "freq")
ADMITTANCES = ("y_m1_gg", "y_m1_dg", "y_m1_gd", "y_m1_dd", "y_gg", "y_sg", "y_dg", "y_gs", "y_ss", "y_ds",
               "y_gd", "y_sd", "y_dd", "y_mim10", "y_mim30")
STACK_PORTS = ("g", "s", "d")
STACK_ADMITTANCES = tuple(f"y_{row}{column}" for row in STACK_PORTS for column in STACK_PORTS)


# ---------------------------------------------------------------- corners ----

def read_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"limits file {path} not found")
    corners = tomllib.loads(path.read_text()).get("corner")
    if not corners:
        raise ValueError(f"{path}: no [[corner]] entries")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise ValueError(f"{path}: a corner has no '{key}'")
    return corners


def pdk_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    library = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not library.is_file():
        raise FileNotFoundError(f"{library} not found")
    return library


def library_section(library, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not match:
        raise ValueError(f"{library}: no section {name}")
    lines = []
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += library_section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f".include {library.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def corner_header(corner, library):
    """Model cards for a corner, with the passive corner swapped into the process section."""
    lines = library_section(library, corner["process"])
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ" or cap != "typ":
        text = "\n".join(lines)
        if "res_nom" not in text or "cap_nom" not in text:
            raise ValueError(f"section {corner['process']} names no passive corner to replace")
        res_name = "typical" if res == "typ" else res
        cap_name = "typical" if cap == "typ" else cap
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res_name}__cap_{cap_name}")
        lines = text.split("\n")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


# -------------------------------------------------------------------- run ----

def run_deck(deck, corner, folder, log_name):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at corner {corner['name']} (exit {result.returncode}), "
                           f"see {folder / log_name}")
    problems = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if problems:
        raise RuntimeError(f"ngspice reported errors at corner {corner['name']}: {problems[0]}")
    return log


def paths_text(path=WIRES):
    """Path resistances of the wires file as parameters: M1's source for its operating point, the buffer's
    supply and ground for its runs."""
    found = wires.read_paths(path)
    return "".join(f".param r_path_{name} = {found[name]}\n" for name in ("source", "supply", "ground"))


def decoupling_text(path=CORE):
    """The buffer's decoupling, copied from the core's netlist."""
    lines = [line for line in path.read_text().splitlines()
             if re.match(r"^X(CD|RD)\w*\s+(vddb|dmpb)\s", line)]
    if not lines:
        raise ValueError(f"{path}: no decoupling on vddb")
    return "\n".join(lines) + "\n"


def run_corner(corner, library, folder, paths):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "decoupling.spice").write_text(decoupling_text())
    (folder / "corner.spice").write_text(corner_header(corner, library))
    (folder / "cells.spice").write_text(f".include {BIAS}\n.include {BUFFER}\n.include {TRIM}\n"
                                        f".include {FIXTURE}\n")
    (folder / "paths.spice").write_text(paths)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name in (*BUFFER_FILES.values(), BANK_FILE):
        (folder / name).unlink(missing_ok=True)
    values = parse_log(run_deck(DECK, corner, folder, "run.log"), corner["name"])
    buffer_log = run_deck(BUFFER_DECK, corner, folder, "buffer.log")
    vbb = re.search(r"^vbb = ([-+0-9.eE]+)\s*$", buffer_log, re.M)
    if not vbb:
        raise ValueError(f"corner {corner['name']}: the buffer run printed no vbb")
    values["vbb"] = float(vbb[1])
    for run, name in BUFFER_FILES.items():
        values[run] = read_band(folder / name, BUFFER_VECTORS, run.replace("_", " "), corner["name"])
    run_deck(BANK_DECK, corner, folder, "bank.log")
    values["bank"] = read_band(folder / BANK_FILE, BANK_VECTORS, "bank", corner["name"])
    return values


def read_band(path, names, what, corner="?"):
    """Frequencies and complex vectors of a run over the band, checked for its span."""
    try:
        frequencies, vectors = rf.read_wrdata(path, names)
    except rf.WrdataError as error:
        raise ValueError(f"corner {corner}: {error}") from error
    if frequencies.size < 2 or frequencies[0] > BAND_EDGES["lo"] + 1.0 or frequencies[-1] < BAND_EDGES["hi"] - 1.0:
        raise ValueError(f"corner {corner}: the {what} run does not span {BAND_EDGES['lo']:.3g} "
                         f"to {BAND_EDGES['hi']:.3g} Hz")
    return {"f": frequencies.real, **vectors}


def parse_log(text, name="?"):
    values = {key: float(number) for key, number in VALUE.findall(text)}
    wanted = list(PRINTED) + [f"{part}_{key}" for key in ADMITTANCES for part in ("re", "im")]
    wanted += [f"freq_{edge}" for edge in BAND_EDGES]
    wanted += [f"{part}_{edge}_{key}" for edge in BAND_EDGES for key in STACK_ADMITTANCES for part in ("re", "im")]
    missing = [key for key in wanted if key not in values]
    if missing:
        raise ValueError(f"corner {name}: the characterisation run printed no {', '.join(missing)}")
    return values


# ---------------------------------------------------------------- extract ----

def extract(values, corner):
    omega = 2 * math.pi * values["freq"]
    if abs(values["freq"] - FREQUENCY) > 1.0:
        raise ValueError(f"corner {corner['name']}: AC ran at {values['freq']} Hz, not {FREQUENCY} Hz")
    if not ID_RANGE[0] <= values["id1"] <= ID_RANGE[1] or values["vx"] < VDS_MIN:
        raise ValueError(f"corner {corner['name']}: the bias block gives {values['id1'] * 1e3:.3f} mA "
                         f"and {values['vx']:.3f} V at M1's drain")

    for edge, frequency in BAND_EDGES.items():
        if abs(values[f"freq_{edge}"] - frequency) > 1.0:
            raise ValueError(f"corner {corner['name']}: AC ran at {values[f'freq_{edge}']} Hz, not {frequency} Hz")

    def admittance(key):
        return complex(values[f"re_{key}"], values[f"im_{key}"])

    # stack at the low edge, 4 GHz and the high edge
    band = []
    for prefix, frequency in (("lo_", BAND_EDGES["lo"]), ("", FREQUENCY), ("hi_", BAND_EDGES["hi"])):
        matrix = [[admittance(f"{prefix}y_{row}{column}") for column in STACK_PORTS] for row in STACK_PORTS]
        band.append((matrix, 2 * math.pi * frequency))

    # mim: C = ca (side + dw)^2 on two squares
    roots = [math.sqrt(admittance(f"y_mim{int(side)}").imag / omega) for side in MIM_SIDES]
    root_ca = (roots[1] - roots[0]) / (MIM_SIDES[1] - MIM_SIDES[0])
    mim_dw = roots[0] / root_ca - MIM_SIDES[0]

    # strip: R = r0 + r_per_um l
    r_per_um = (values["r20"] - values["r10"]) / (STRIP_LENGTHS[1] - STRIP_LENGTHS[0])
    r0 = values["r10"] - r_per_um * STRIP_LENGTHS[0]

    cgg = admittance("y_m1_gg").imag / omega
    cgd = -admittance("y_m1_gd").imag / omega
    stack = [[admittance(f"y_{row}{column}") for column in STACK_PORTS] for row in STACK_PORTS]
    record = {
        "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
        "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
        "vgs": values["vgs"], "vcas": values["vcas"], "id": values["id1"], "id_stack": values["id_stack"],
        "vds1": values["vds1_op"], "vdsat1": values["vdsat1"], "vds2": values["vds2_op"], "vdsat2": values["vdsat2"],
        "gm": admittance("y_m1_dg").real, "gds": admittance("y_m1_dd").real,
        "cgs": cgg - cgd, "cgd": cgd, "cgg": cgg,
        "gm2": values["gm2_op"], "cd": stack[2][2].imag / omega,
        "stack_g": [[entry.real for entry in row] for row in stack],
        "stack_c": [[entry.imag / omega for entry in row] for row in stack],
        "stack_f": [BAND_EDGES["lo"], FREQUENCY, BAND_EDGES["hi"]],
        "stack_g_band": [[[entry.real for entry in row] for row in matrix] for matrix, _ in band],
        "stack_c_band": [[[entry.imag / w for entry in row] for row in matrix] for matrix, w in band],
        "mim_ca": root_ca ** 2 * 1e15, "mim_dw": mim_dw,
        "strip_r0": r0, "strip_r_per_um": r_per_um,
        "vbb": values["vbb"],
    }
    for run in BUFFER_FILES:
        record.update(band_record(values[run], run, BUFFER_VECTORS))
    record.update(band_record(values["bank"], "bank", BANK_VECTORS))
    return record


def band_record(run, prefix, names):
    """A band run as JSON lists: its frequencies and each vector as real and imaginary pairs."""
    record = {f"{prefix}_f": [float(value) for value in run["f"]]}
    record.update({f"{prefix}_{name}": [[float(value.real), float(value.imag)] for value in run[name]]
                   for name in names})
    return record


# ------------------------------------------------------------------- main ----

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopla.char")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args(argv)

    corners = read_corners(arguments.limits) + [dict(crossing) for crossing in CROSSINGS]
    library = pdk_library()
    paths = paths_text()
    output = Path(arguments.out)
    folder = output.parent

    with ThreadPoolExecutor(max_workers=max(1, min(len(corners), arguments.jobs))) as pool:
        runs = {corner["name"]: pool.submit(run_corner, corner, library, folder / corner["name"], paths)
                for corner in corners}
        data = {name: extract(run.result(), next(c for c in corners if c["name"] == name))
                for name, run in runs.items()}

    record = {
        "generated_by": "python3 -m sopla.char",
        "frequency_hz": FREQUENCY,
        "units": "A, V, S, F, ohm; mim_ca in fF/um2, mim_dw and lengths in um; stack ports g, s, d",
        "corners": data,
    }
    output.write_text(json.dumps(record, indent=2) + "\n")

    print(f"{'corner':8} {'id mA':>6} {'vgs V':>6} {'vcas V':>6} {'gm mS':>6} {'cgs fF':>6} {'cgd fF':>6} {'cd fF':>6} "
          f"{'fT GHz':>6} {'M1 mV':>6} {'M2 mV':>6} {'fF/um2':>6} {'R20':>6}")
    for name, entry in data.items():
        f_t = entry["gm"] / (2 * math.pi * entry["cgg"]) / 1e9
        print(f"{name:8} {entry['id'] * 1e3:6.2f} {entry['vgs']:6.3f} {entry['vcas']:6.3f} {entry['gm'] * 1e3:6.1f} {entry['cgs'] * 1e15:6.1f} "
              f"{entry['cgd'] * 1e15:6.1f} {entry['cd'] * 1e15:6.1f} {f_t:6.1f} "
              f"{(entry['vds1'] - entry['vdsat1']) * 1e3:6.0f} {(entry['vds2'] - entry['vdsat2']) * 1e3:6.0f} "
              f"{entry['mim_ca']:6.3f} {entry['strip_r0'] + 20 * entry['strip_r_per_um']:6.1f}")
    print("M1 and M2 columns are VDS - VDSAT, R20 is one 20 um strip in ohm")
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
