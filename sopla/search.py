# ----------------------------------------------------------------------------
# search.py  Tolerance-constrained search of the input and load networks
# ----------------------------------------------------------------------------

import argparse
import itertools
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from sopla import char, wires

ROOT = Path(__file__).resolve().parent.parent
DEVICE_FILE = ROOT / "build" / "char" / "device.json"
VALUES_FILE = ROOT / "cir" / "sopla_values.spice"
NETWORK_DECK = ROOT / "benches" / "char" / "network.spice"
NETWORK_FOLDER = ROOT / "build" / "search" / "network"

# ------------------------------------------------------------- targets ----
BAND_LOW            = 3.1e9
BAND_HIGH           = 4.8e9
BAND_POINTS         = 11
Z0                  = 50.0
S11_BOUND_DB        = -7.0
# The aim leaves 1.5 dB over the floor for the network model's own error; the
# wiring it once also had to cover now comes from the extraction.
GAIN_AIM_DB         = 9.5
GAIN_FLOOR_DB       = 8.0
FLATNESS_BOUND_DB   = 3.0
TOLERANCE           = 0.10
ID_BIAS             = 6e-3
DROP_LIMIT          = 0.55

# Noise and S11 both improve as Req rises, so the highest target is tried first.
REQ_TARGETS         = (140.0, 130.0, 120.0, 110.0, 100.0, 90.0, 80.0)

# ------------------------------------------------------ fixed elements ----
COIL_Q              = 10.0
COIL_F0             = 4e9
C_PAD               = 100e-15
R_GATE              = 20e3
# CT's own ground on two bonds, as the fixture has it, which the input
# network holds with its spread, and the load's ground under CL and the
# trim bank on two
R_BOND              = 0.1
L_INPUT_BOND        = 0.5e-9
L_LOAD_BOND         = 0.5e-9
WIRES_FILE          = ROOT / "cir" / "sopla_wires.spice"
TRIM_FILE           = ROOT / "cir" / "sopla_trim.spice"
BUFFER_FILE         = ROOT / "cir" / "sopla_buf.spice"
CORE_FILE           = ROOT / "cir" / "sopla_core.spice"

# trim bank
# The bank and the buffer come from their characterisation runs at each
# corner (make char): the switch side of a unit's plate on and off, and the
# buffer's gate side and gain to the load. The search puts back the unit and
# coupling MIMs at each MIM corner and the extracted wiring of the plates and bg.
TRIM_UNITS          = 7
TRIM_CODE           = 4
TRIM_CODES          = tuple(range(TRIM_UNITS + 1))

# trim procedure as the tester runs it
TEST_FREQUENCIES    = (3.3e9, 4.0e9, 4.6e9)
TRIM_GUARD_DB       = 2.0
INTERIOR_MARGIN_DB  = 0.5
RESET_FLOOR_DB      = 10.0

# load resistor strips
# Poly to substrate over field oxide, from the kit's res_high_po model.
STRIPS              = 8
STRIP_WIDTH_UM      = 5.73
STRIP_HEAD_UM       = 2.08
STRIP_MIN_UM        = 1.0
POLY_CAP_PER_UM2    = 0.106e-15

# MIM drawing
# KLayout's capm.6 flags a MIM wider than 40 um both ways, so one side stays at 30 um.
# The bottom plate load is Magic's metal 3 to substrate area and fringe capacitance.
MIM_MAX_WIDTH_UM    = 30.0
MIM_BOTTOM_AREA     = 12.37e-18
MIM_BOTTOM_EDGE     = 40.99e-18

# Views of the circuit as (wiring, path resistance): the drawn core with its
# extracted wiring, the bottom plate of Cdc and the path resistances, as the
# resistance extraction has it; the same without the resistances, as the
# capacitance-only extraction of CI has it; and the schematic, with none (the
# kit's MIM model has no bottom plate). S11 is held in all three, gain and
# flatness in both drawn views.
VIEWS               = ((1.0, 1.0), (1.0, 0.0), (0.0, 0.0))

# model against transistors at typical
MODEL_S11_ERROR_DB  = 1.0
MODEL_GAIN_ERROR_DB = 0.5

# ------------------------------------------------------- search ranges ----
L_RANGE             = (0.2e-9, 8e-9)
CT_RANGE            = (50e-15, 3e-12)
CDC_RANGE           = (3e-12, 5e-12)
LD_RANGE            = (0.3e-9, 8e-9)
CL_RANGE            = (5e-15, 1e-12)      # 5 fF is a 1.43 um MIM, above capm.1's 1 um

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
NODES = ("rfin", "tn", "gi", "g", "s", "d", "vssi")
RFIN, TN, GI, G, S, D, VSSI = range(len(NODES))
INPUT_PARTS = ("l1", "ct", "lg", "ls", "cdc", "bond")
# parts of the input network that the search holds but does not choose
FIXED_PARTS = {"bond": L_INPUT_BOND}
LOAD_PARTS = ("ld", "cl")
CORNER_KEYS = ("process", "res", "cap")
DEVICE_KEYS = ("vdd", "temp", "vgs", "vcas", "vbb", "gm", "cgs", "cgd", "cd", "stack_f", "stack_g_band",
               "stack_c_band", "mim_ca", "mim_dw", "strip_r0", "strip_r_per_um")
SHAPES = {"stack_f": (3,), "stack_g_band": (3, 3, 3), "stack_c_band": (3, 3, 3)}
BLOCK_RUNS = {"buffer": ("y_in", "a_bg", "a_out", "a_vdd"), "buffer_schematic": ("y_in", "a_bg", "a_out", "a_vdd"),
              "bank": ("y_code0", "y_code7")}


# ----------------------------------------------------------- data types ----

@dataclass(frozen=True)
class Device:
    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float
    vgs: float
    vcas: float
    vbb: float
    gm: float
    cgs: float
    cgd: float
    cd: float
    stack_f: np.ndarray
    stack_g_band: np.ndarray
    stack_c_band: np.ndarray
    mim_ca: float
    mim_dw: float
    strip_r0: float
    strip_r_per_um: float
    buffer_f: np.ndarray
    buffer_gate: np.ndarray
    buffer_out: np.ndarray
    buffer_supply: np.ndarray
    schematic_buffer_f: np.ndarray
    schematic_buffer_gate: np.ndarray
    schematic_buffer_out: np.ndarray
    schematic_buffer_supply: np.ndarray
    bank_f: np.ndarray
    switch_on: np.ndarray
    switch_off: np.ndarray


@dataclass(frozen=True)
class Kit:
    mim_ca: float
    mim_dw: float


@dataclass(frozen=True)
class Design:
    l1: float
    ct: float
    lg: float
    ls: float
    cdc: float
    rl: float
    ld: float
    cl: float


@dataclass(frozen=True)
class Spread:
    devices: tuple
    mims: tuple
    corner: np.ndarray
    mim: np.ndarray
    drawn: np.ndarray
    resisted: np.ndarray
    signs: np.ndarray
    load_signs: np.ndarray
    typical: Device


# ------------------------------------------------------------ inputs ------


# ----------------------------------------------------------- wire loads ----
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def read_netlist(path, what):
    """Text of a netlist that the search reads, or a ValueError that names it."""
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the {what} {path}: {error.strerror}") from error


def wire_loads(path=WIRES_FILE, nodes=("tn", "g", "s", "d", "bg")):
    """Extracted wire capacitance of each node and of a trim unit's plates, from the netlist."""
    text = read_netlist(path, "wire loads")
    loads = {}
    for line in text.splitlines():
        match = re.match(r"^C\w+\s+(\S+)\s+vss\s+([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnu]?)\s*$", line.strip())
        if match:
            loads[match.group(1)] = float(match.group(2)) * SCALE[match.group(3)]
    for name in ("trim_plate_top", "trim_plate_bottom"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnu]?)\s*$", text, re.M)
        if match:
            loads[name] = float(match.group(1)) * SCALE[match.group(2)]
    missing = [node for node in (*nodes, "trim_plate_top", "trim_plate_bottom") if node not in loads]
    if missing:
        raise ValueError(f"{path}: no wire load for {', '.join(missing)}")
    return loads


def trim_side(path=TRIM_FILE):
    """Side (um) of the square unit MIM of the trim bank, from the netlist."""
    text = read_netlist(path, "trim bank")
    match = re.search(r"^XC\s+d\s+p\s+sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$", text, re.M)
    if not match:
        raise ValueError(f"{path}: no unit MIM line 'XC d p sky130_fd_pr__cap_mim_m3_1 w=.. l=..'")
    width, length = float(match[1]), float(match[2])
    if width != length or width <= 0:
        raise ValueError(f"{path}: the unit MIM must be square, got {width} by {length} um")
    return width


def coupling_sizes(path=BUFFER_FILE):
    """Width and length (um) of each of the buffer's MIMs from d to bg, from the netlist."""
    text = read_netlist(path, "buffer")
    found = re.findall(r"^XCC\w*\s+d\s+bg\s+sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$", text, re.M)
    if not found:
        raise ValueError(f"{path}: no coupling MIM line 'XCC.. d bg sky130_fd_pr__cap_mim_m3_1 w=.. l=..'")
    return tuple((float(width), float(length)) for width, length in found)


def coupling_capacitance(corner, sizes=None):
    """Cc of the buffer with a corner's (or the kit's) MIM density and edge growth."""
    sizes = COUPLING_SIZES if sizes is None else sizes
    return sum(mim_capacitance(width, length, corner.mim_ca, corner.mim_dw) for width, length in sizes)


def supply_network(path=CORE_FILE, supply="vdda", ground="vssa", damped="dmpa"):
    """One supply's decoupling from the core netlist: MIMs from the supply to its ground, MIMs from the
    supply to the damped node, and strips from that node to the ground."""
    text = read_netlist(path, "core")
    mims = re.findall(rf"^XCD\w*\s+{supply}\s+({ground}|{damped})\s+sky130_fd_pr__cap_mim_m3_1\s+"
                      rf"w=([0-9.]+)\s+l=([0-9.]+)\s*$", text, re.M)
    strips = re.findall(rf"^XRD\w*\s+{damped}\s+{ground}\s+\w+\s+sky130_fd_pr__res_high_po_5p73\s+"
                        rf"l=([0-9.]+)\s*$", text, re.M)
    network = {"direct": tuple((float(w), float(l)) for node, w, l in mims if node == ground),
               "damped": tuple((float(w), float(l)) for node, w, l in mims if node == damped),
               "strips": tuple(float(length) for length in strips)}
    if not network["direct"] or (not network["damped"]) != (not network["strips"]):
        raise ValueError(f"{path}: no decoupling 'XCD.. {supply} {ground} sky130_fd_pr__cap_mim_m3_1 w=.. l=..', "
                         f"or damped MIMs to {damped} without strips 'XRD.. {damped} {ground} BODY "
                         f"sky130_fd_pr__res_high_po_5p73 l=..'")
    return network


WIRES               = wire_loads()
PATHS               = wires.read_paths(WIRES_FILE)
TRIM_SIDE_UM        = trim_side()
COUPLING_SIZES      = coupling_sizes()
SUPPLY              = supply_network()
BUFFER_SUPPLY       = supply_network(supply="vddb", ground="vssb", damped="dmpb")
C_WIRE_TN           = WIRES["tn"]
C_WIRE_G            = WIRES["g"]
C_WIRE_S            = WIRES["s"]
C_WIRE_D            = WIRES["d"]
C_WIRE_BG           = WIRES["bg"]
C_PLATE_TOP         = WIRES["trim_plate_top"]
C_PLATE_BOTTOM      = WIRES["trim_plate_bottom"]
R_PATH_GATE         = PATHS["gate"]
R_PATH_SOURCE       = PATHS["source"]

def band(f_low=BAND_LOW, f_high=BAND_HIGH, points=BAND_POINTS):
    if not (math.isfinite(f_low) and math.isfinite(f_high)) or f_low <= 0:
        raise ValueError(f"band edges must be positive numbers, got {f_low} and {f_high}")
    if f_low >= f_high:
        raise ValueError(f"reversed band: low edge {f_low:g} Hz is not below high edge {f_high:g} Hz")
    if points < 2:
        raise ValueError(f"a band needs at least 2 points, got {points}")
    return np.linspace(f_low, f_high, points)


def load_devices(source=DEVICE_FILE):
    """Corner devices from a characterisation record (path or dict), every value checked."""
    if isinstance(source, dict):
        record, where = source, "device data"
    else:
        path = Path(source)
        if not path.is_file():
            raise FileNotFoundError(f"device data {path} not found; run make char")
        record, where = json.loads(path.read_text()), str(path)
    corners = record.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise ValueError(f"{where}: no corners")

    devices = {}
    for name, entry in corners.items():
        missing = [key for key in CORNER_KEYS + DEVICE_KEYS if key not in entry]
        if missing:
            raise ValueError(f"{where}: corner {name} has no {', '.join(missing)}")
        numbers = {}
        for key in DEVICE_KEYS:
            expected = SHAPES.get(key, ())
            try:
                value = np.asarray(entry[key], dtype=float)
            except (TypeError, ValueError):
                value = np.full(1, np.nan)
            if value.shape != expected or not np.all(np.isfinite(value)):
                raise ValueError(f"{where}: corner {name} has a bad {key}: {entry[key]!r}")
            numbers[key] = value if expected else float(value)
        for key in ("gm", "cgs", "mim_ca", "strip_r_per_um"):
            if numbers[key] <= 0:
                raise ValueError(f"{where}: corner {name} has {key} = {numbers[key]}, which must be positive")
        if numbers["stack_f"][0] <= 0 or np.any(np.diff(numbers["stack_f"]) <= 0):
            raise ValueError(f"{where}: corner {name} has stack_f {entry['stack_f']!r}, "
                             f"which must be positive and rising")
        mim_ca = numbers.pop("mim_ca") * 1e-15
        blocks = block_runs(entry, f"{where}: corner {name}")
        unit = 1j * 2 * np.pi * blocks["bank_f"] * mim_capacitance(TRIM_SIDE_UM, TRIM_SIDE_UM, mim_ca,
                                                                   numbers["mim_dw"])
        devices[name] = Device(
            name=name, process=entry["process"], res=entry["res"], cap=entry["cap"], mim_ca=mim_ca, **numbers,
            buffer_f=blocks["buffer_f"],
            buffer_gate=blocks["buffer_y_in"] / blocks["buffer_a_bg"],
            buffer_out=blocks["buffer_a_out"],
            buffer_supply=blocks["buffer_a_vdd"] / blocks["buffer_a_bg"],
            schematic_buffer_f=blocks["buffer_schematic_f"],
            schematic_buffer_gate=blocks["buffer_schematic_y_in"] / blocks["buffer_schematic_a_bg"],
            schematic_buffer_out=blocks["buffer_schematic_a_out"],
            schematic_buffer_supply=blocks["buffer_schematic_a_vdd"] / blocks["buffer_schematic_a_bg"],
            bank_f=blocks["bank_f"],
            switch_on=switch_side(blocks["bank_y_code7"] / TRIM_UNITS, unit),
            switch_off=switch_side(blocks["bank_y_code0"] / TRIM_UNITS, unit))
    return devices


def block_runs(entry, where):
    """Frequencies and complex vectors of the buffer and bank runs of one corner, checked."""
    found = {}
    for run, names in BLOCK_RUNS.items():
        try:
            frequencies = np.asarray(entry[f"{run}_f"], dtype=float)
        except KeyError:
            raise ValueError(f"{where} has no {run}_f; run make char") from None
        except (TypeError, ValueError):
            frequencies = np.full(1, np.nan)
        if (frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.isfinite(frequencies))
                or np.any(np.diff(frequencies) <= 0)):
            raise ValueError(f"{where} has a bad {run}_f: {entry[f'{run}_f']!r}")
        if frequencies[0] > BAND_LOW + 1.0 or frequencies[-1] < BAND_HIGH - 1.0:
            raise ValueError(f"{where}: the {run.replace('_', ' ')} run spans {frequencies[0]:.4g} to "
                             f"{frequencies[-1]:.4g} Hz, not the band")
        found[f"{run}_f"] = frequencies
        for name in names:
            key = f"{run}_{name}"
            if key not in entry:
                raise ValueError(f"{where} has no {key}; run make char")
            try:
                pairs = np.asarray(entry[key], dtype=float)
            except (TypeError, ValueError):
                pairs = np.full(1, np.nan)
            if pairs.shape != (frequencies.size, 2) or not np.all(np.isfinite(pairs)):
                raise ValueError(f"{where} has a bad {key}: {entry[key]!r}")
            vector = pairs[:, 0] + 1j * pairs[:, 1]
            if np.any(vector == 0):
                raise ValueError(f"{where}: {key} holds a zero")
            found[key] = vector
    return found


def switch_side(unit_admittance, mim_admittance):
    """Admittance from a unit's plate to ground: the unit's own less its MIM in series."""
    return 1.0 / (1.0 / unit_admittance - 1.0 / mim_admittance)


def along_band(grid, values, frequencies):
    """A complex vector of a block run, linear between its points, at the given frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.min() < grid[0] - 1.0 or frequencies.max() > grid[-1] + 1.0:
        raise ValueError(f"frequencies {frequencies.min():.4g} to {frequencies.max():.4g} Hz lie outside "
                         f"the block run's {grid[0]:.4g} to {grid[-1]:.4g} Hz")
    return np.interp(frequencies, grid, values.real) + 1j * np.interp(frequencies, grid, values.imag)


def series(first, second):
    return first * second / (first + second)


def buffer_response(device, mim, frequencies, wire_bg=None, schematic=False):
    """Buffer admittance at d, gain from d to the 50 ohm load and current from vdd per volt at d.

    Cc is taken at a MIM corner, and bg carries its wiring. The drawn buffer
    has its extracted supply and ground paths, the schematic's has none.
    """
    wire_bg = C_WIRE_BG if wire_bg is None else wire_bg
    if schematic:
        grid, gate, out, supply = (device.schematic_buffer_f, device.schematic_buffer_gate,
                                   device.schematic_buffer_out, device.schematic_buffer_supply)
    else:
        grid, gate, out, supply = device.buffer_f, device.buffer_gate, device.buffer_out, device.buffer_supply
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    gate = along_band(grid, gate, frequencies) + 1j * omega * wire_bg
    coupling = 1j * omega * coupling_capacitance(mim)
    divider = coupling / (coupling + gate)
    return (series(coupling, gate), divider * along_band(grid, out, frequencies),
            divider * along_band(grid, supply, frequencies))


def bank_units(device, mim, frequencies, plate_top=None, plate_bottom=None):
    """Admittance at d of one trim unit on and off, its MIM at a MIM corner, with its plates' wiring."""
    plate_top = C_PLATE_TOP if plate_top is None else plate_top
    plate_bottom = C_PLATE_BOTTOM if plate_bottom is None else plate_bottom
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    unit = 1j * omega * (mim_capacitance(TRIM_SIDE_UM, TRIM_SIDE_UM, mim.mim_ca, mim.mim_dw) + plate_top)
    on = along_band(device.bank_f, device.switch_on, frequencies)
    off = along_band(device.bank_f, device.switch_off, frequencies) + 1j * omega * plate_bottom
    return series(unit, on), series(unit, off)


_BLOCKS = {}


def blocks(spread, frequencies, wiring=None):
    """Per scenario, shape (scenario, frequency): buffer admittance, gain and supply current, and a unit on
    and off.

    The drawn views carry the extracted wiring of bg and the plates, or wiring's values in their place,
    and the view with path resistance the buffer's supply and ground paths; the schematic carries none.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    wiring = tuple(sorted((wiring or {}).items()))
    key = (id(spread), frequencies.tobytes(), wiring)
    cached = _BLOCKS.get(key)
    if cached is not None and cached[0] is spread:
        return cached[1]
    given = dict(wiring)
    schematic = {"bg": 0.0, "plate_top": 0.0, "plate_bottom": 0.0}
    rows = list(zip(spread.corner.tolist(), spread.mim.tolist(), spread.drawn.tolist(), spread.resisted.tolist()))
    parts = {}
    for corner, mim, drawn, resisted in set(rows):
        device, capacitor = spread.devices[corner], spread.mims[mim]
        loads = given if drawn else schematic
        buffer_y, gain, supply = buffer_response(device, capacitor, frequencies, loads.get("bg"), not resisted)
        on, off = bank_units(device, capacitor, frequencies, loads.get("plate_top"), loads.get("plate_bottom"))
        parts[corner, mim, drawn, resisted] = (buffer_y, gain, supply, on, off)
    result = tuple(np.stack([parts[row][index] for row in rows]) for index in range(5))
    if len(_BLOCKS) > 64:
        _BLOCKS.clear()
    _BLOCKS[key] = (spread, result)
    return result


def nominal_device(devices):
    for device in devices.values():
        if device.process == "tt" and device.res == "typ" and device.cap == "typ":
            return device
    raise ValueError("device data has no typical corner (process tt with typical res and cap)")


def read_kit():
    """Nominal MIM density (F/um2) and edge growth (um) from the kit's parameter file."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.tech", "combined", "continuous", "parameters_cap_nom.spice")
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found")
    text = path.read_text()
    found = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{key}\s*=\s*\{{\s*({NUMBER})", text, re.M)
        if not match:
            raise ValueError(f"{path}: no value for {key}")
        found[key] = float(match[1])
    return Kit(mim_ca=found["sw_cap_mim_ca"], mim_dw=found["sw_cap_mim_dw"] * 1e6)


# -------------------------------------------------------------- passives ----

def mim_sides(capacitance, kit):
    """Sides (um) of a cap_mim_m3_1 of the given nominal value, width held to the rule."""
    side = math.sqrt(capacitance / kit.mim_ca) - kit.mim_dw
    if side <= MIM_MAX_WIDTH_UM:
        return side, side
    width = MIM_MAX_WIDTH_UM
    return width, capacitance / (kit.mim_ca * (width + kit.mim_dw)) - kit.mim_dw


def mim_capacitance(width, length, mim_ca, mim_dw):
    return mim_ca * (width + mim_dw) * (length + mim_dw)


def mim_bottom(capacitance, kit):
    """Metal 3 bottom plate to substrate, from Magic's extraction values for metal 3."""
    width, length = mim_sides(capacitance, kit)
    return MIM_BOTTOM_AREA * width * length + MIM_BOTTOM_EDGE * 2 * (width + length)


def mim_at(capacitance, kit, corner):
    """A MIM sized for a nominal value, evaluated with a corner's density and edge growth."""
    width, length = mim_sides(capacitance, kit)
    return mim_capacitance(width, length, corner.mim_ca, corner.mim_dw)


def strip_length(rl, device):
    """Body length (um) of one res_high_po_5p73 strip so that STRIPS in parallel give rl."""
    length = (STRIPS * rl - device.strip_r0) / device.strip_r_per_um
    if length <= 0:
        raise ValueError(f"RL of {rl:.1f} ohm is below the heads of {STRIPS} strips ({device.strip_r0 / STRIPS:.1f} ohm)")
    return length


def strip_resistance(length, device):
    return (device.strip_r0 + device.strip_r_per_um * length) / STRIPS


def strip_capacitance(length):
    return STRIPS * POLY_CAP_PER_UM2 * STRIP_WIDTH_UM * (length + STRIP_HEAD_UM)


def coil_resistance(inductance):
    return 2 * math.pi * COIL_F0 * inductance / COIL_Q


def req(device, ls):
    return device.gm / device.cgs * ls


# ---------------------------------------------------------------- spread ----

def mim_corners(devices):
    """One device record for each capacitor corner present (low, typ, high)."""
    found = {}
    for device in devices.values():
        found.setdefault(device.cap, device)
    return tuple(found[cap] for cap in ("low", "typ", "high") if cap in found)


def make_spread(devices, tolerance=True, typical=None):
    """Every device corner against every MIM corner, view and passive extreme.

    RL is drawn at typical, so the typical device sets the strip length in every corner.
    """
    corners = tuple(devices.values())
    mims = mim_corners(devices)
    levels = (-1.0, 1.0) if tolerance else (0.0,)
    rows = list(itertools.product(range(len(corners)), range(len(mims)), VIEWS,
                                  itertools.product(levels, repeat=len(INPUT_PARTS))))
    return Spread(devices=corners, mims=mims,
                  corner=np.array([row[0] for row in rows]),
                  mim=np.array([row[1] for row in rows]),
                  drawn=np.array([row[2][0] for row in rows]),
                  resisted=np.array([row[2][1] for row in rows]),
                  signs=np.array([row[3] for row in rows]),
                  load_signs=np.array(list(itertools.product(levels, repeat=len(LOAD_PARTS)))),
                  typical=typical or nominal_device(devices))


def scenario_label(spread, index, load_index=None):
    corner = spread.devices[spread.corner[index]].name
    mim = spread.mims[spread.mim[index]].cap
    signs = list(zip(INPUT_PARTS, spread.signs[index]))
    if load_index is not None:
        signs += list(zip(LOAD_PARTS, spread.load_signs[load_index]))
    moved = " ".join(f"{part}{'+' if sign > 0 else '-'}" for part, sign in signs if sign)
    view = ("" if spread.resisted[index] else ", capacitance only") if spread.drawn[index] else ", schematic"
    return f"{corner}, mim {mim}{view}" + (f", {moved}" if moved else "")


# --------------------------------------------------------------- network ----

def stamp(matrix, a, b, admittance):
    matrix[..., a, a] += admittance
    if b is not None:
        matrix[..., b, b] += admittance
        matrix[..., a, b] -= admittance
        matrix[..., b, a] -= admittance


def coil_admittance(inductance, omega, wiring=0.0):
    """A coil with its loss, and wiring resistance in series where given."""
    inductance = np.asarray(inductance)[..., None]
    wiring = np.asarray(wiring)[..., None]
    return 1.0 / (coil_resistance(1.0) * inductance + wiring + 1j * omega * inductance)


def stack_admittance(device, frequencies):
    """Stack admittance (g, s, d) at each frequency, quadratic through the three characterised points."""
    frequencies = np.asarray(frequencies, dtype=float)
    points = device.stack_f
    weights = np.ones((len(frequencies), len(points)))
    for k in range(len(points)):
        for m in range(len(points)):
            if m != k:
                weights[:, k] *= (frequencies - points[m]) / (points[k] - points[m])
    conductance = np.einsum("fk,kij->fij", weights, device.stack_g_band)
    capacitance = np.einsum("fk,kij->fij", weights, device.stack_c_band)
    return conductance + 1j * 2 * np.pi * frequencies[:, None, None] * capacitance


def behind_gate(stack, resistance):
    """Stack admittance (g, s, d) seen through a series resistance on its gate.

    This is the stack with the gate path as a node of its own, eliminated, so
    that a zero resistance needs no special case.
    """
    resistance = np.asarray(resistance, dtype=float).reshape(np.shape(resistance) + (1, 1, 1))
    column, row = stack[..., :, :1], stack[..., :1, :]
    return stack - resistance * column * row / (1.0 + resistance * stack[..., :1, :1])


def input_solution(frequencies, design, spread, kit):
    """Columns rfin and d of the impedance matrix, source included, load left off.

    In the view with path resistance the gate path lies between node g and the stack's gate,
    and the source path in series with Ls.
    """
    omega = 2 * np.pi * np.asarray(frequencies)
    count = len(spread.corner)
    moved = {part: FIXED_PARTS.get(part, getattr(design, part, None)) * (1 + TOLERANCE * spread.signs[:, k])
             for k, part in enumerate(INPUT_PARTS)}
    factor = {part: np.array([mim_at(getattr(design, part), kit, mim) / getattr(design, part)
                              for mim in spread.mims])[spread.mim] for part in ("ct", "cdc")}

    matrix = np.zeros((count, len(omega), len(NODES), len(NODES)), dtype=complex)
    jw = 1j * omega[None, :]
    stamp(matrix, RFIN, None, 1.0 / Z0)
    stamp(matrix, RFIN, VSSI, jw * C_PAD)
    drawn = spread.drawn[:, None]
    stamp(matrix, RFIN, TN, coil_admittance(moved["l1"], omega))
    stamp(matrix, TN, VSSI, jw * (moved["ct"] * factor["ct"])[:, None])
    stamp(matrix, TN, None, jw * C_WIRE_TN * drawn)
    stamp(matrix, VSSI, None, 1.0 / (R_BOND + 1j * omega[None, :] * moved["bond"][:, None]))
    stamp(matrix, TN, GI, coil_admittance(moved["lg"], omega))
    stamp(matrix, GI, G, jw * (moved["cdc"] * factor["cdc"])[:, None])
    stamp(matrix, GI, None, jw * mim_bottom(design.cdc, kit) * drawn)
    stamp(matrix, G, None, 1.0 / R_GATE + jw * C_WIRE_G * drawn)
    stamp(matrix, S, None, coil_admittance(moved["ls"], omega, R_PATH_SOURCE * spread.resisted)
          + jw * C_WIRE_S * drawn)
    stamp(matrix, D, None, jw * C_WIRE_D * drawn)

    stack = np.stack([stack_admittance(device, frequencies) for device in spread.devices])[spread.corner]
    matrix[..., G:D + 1, G:D + 1] += behind_gate(stack, R_PATH_GATE * spread.resisted)

    return solve_ports(matrix, RFIN, D)


def solve_ports(matrix, source, output):
    """Impedance matrix entries between the source and output nodes of a nodal matrix."""
    drive = np.zeros(matrix.shape[:-1] + (2,), dtype=complex)
    drive[..., source, 0] = 1.0
    drive[..., output, 1] = 1.0
    solution = np.linalg.solve(matrix, drive)
    return {"z00": solution[..., source, 0], "zd0": solution[..., output, 0],
            "z0d": solution[..., source, 1], "zdd": solution[..., output, 1]}


def load_admittance(frequencies, design, spread, kit, load_signs, code=TRIM_CODE, wiring=None):
    """Admittance at d of the load, buffer, trim bank and strips, shape (scenario, load, frequency)."""
    if code not in TRIM_CODES:
        raise ValueError(f"trim code must be one of {TRIM_CODES}, got {code!r}")
    return with_bank(load_parts(frequencies, design, spread, kit, load_signs, wiring), code)


def with_bank(parts, code):
    """The whole load at d for a code, a number or an array of shape (scenario, load, 1): CL and the bank
    return together through the load ground's bond."""
    base, shunt, on, off, bond = parts
    on, off = on[:, None, :], off[:, None, :]
    return base + series(shunt + code * on + (TRIM_UNITS - code) * off, 1.0 / bond)


def load_parts(frequencies, design, spread, kit, load_signs, wiring=None):
    """The load at d without CL and the trim bank, and CL, shape (scenario, load, frequency), a unit on and
    off, shape (scenario, frequency), and the impedance of the load ground's bond."""
    omega = 2 * np.pi * np.asarray(frequencies)[None, None, :]
    ld = design.ld * (1 + TOLERANCE * load_signs[:, 0])[None, :, None]
    cl_moved = design.cl * (1 + TOLERANCE * load_signs[:, 1])[None, :, None]
    cl_factor = np.array([mim_at(design.cl, kit, mim) / design.cl for mim in spread.mims])[spread.mim]

    length = strip_length(design.rl, spread.typical)
    rl = np.array([strip_resistance(length, device) for device in spread.devices])[spread.corner]
    strip = strip_capacitance(length)

    buffer_y, _, _, on, off = blocks(spread, frequencies, wiring)

    # RL from d to ld, which carries half the strips' capacitance, and Ld on to the board's decoupled
    # supply; node ld solved for 1 V at d
    g_rl = 1.0 / rl[:, None, None]
    y_coil = 1.0 / (coil_resistance(ld) + 1j * omega * ld)
    v_ld = g_rl / (g_rl + 1j * omega * strip / 2 + y_coil)
    shunt = 1j * omega * cl_moved * cl_factor[:, None, None]
    bond = R_BOND + 1j * omega * L_LOAD_BOND
    return (1j * omega * strip / 2 + buffer_y[:, None, :] + g_rl * (1.0 - v_ld)), shunt, on, off, bond


def respond(solution, admittance):
    """S11 and gain to node d (2 Vd / Vs) once a load admittance is placed at d."""
    z00, zd0, z0d, zdd = (solution[key][:, None, :] for key in ("z00", "zd0", "z0d", "zdd"))
    denominator = 1 + zdd * admittance
    gain = loaded_gain(zd0, denominator)
    z_loaded = z00 - z0d * zd0 * admittance / denominator
    z_in = z_loaded / (1 - z_loaded / Z0)
    return (z_in - Z0) / (z_in + Z0), gain


def loaded_gain(zd0, denominator):
    """Gain to node d (2 Vd / Vs) from the transfer impedance and the load's denominator 1 + Zdd Y."""
    return 2.0 / Z0 * zd0 / denominator


def gain_at(solution, admittance):
    """The gain of respond alone, without S11, for the trim's many loads."""
    zd0, zdd = (solution[key][:, None, :] for key in ("zd0", "zdd"))
    return loaded_gain(zd0, 1 + zdd * admittance)


def db(value):
    return 20 * np.log10(np.abs(value))


# ----------------------------------------------------------- worst case ----

def worst(values, labels, larger_is_worse=True):
    """The worst value and its label. Ties keep the first."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or values.size != len(labels):
        raise ValueError(f"{values.size} values against {len(labels)} labels")
    if np.any(np.isnan(values)):
        raise ValueError(f"not a number at {labels[int(np.flatnonzero(np.isnan(values))[0])]}")
    index = int(np.argmax(values) if larger_is_worse else np.argmin(values))
    return float(values[index]), labels[index]


# ------------------------------------------------------------------ trim ----

def code_gains(design, spread, kit, frequencies, solution=None, codes=TRIM_CODES):
    """S21 in dB of the given trim codes (every code by default), shape (code, scenario, load, frequency)."""
    if solution is None:
        solution = input_solution(frequencies, design, spread, kit)
    buffer_db = db(blocks(spread, frequencies)[1])[:, None, :]
    parts = load_parts(frequencies, design, spread, kit, spread.load_signs)
    return np.stack([db(gain_at(solution, with_bank(parts, code))) + buffer_db for code in codes])


def picked_gains(design, spread, kit, frequencies, solution, picked):
    """S21 in dB of one code per scenario and load, picked of shape (scenario, load), the same figures as
    code_gains gives for that code, shape (scenario, load, frequency)."""
    buffer_db = db(blocks(spread, frequencies)[1])[:, None, :]
    admittance = with_bank(load_parts(frequencies, design, spread, kit, spread.load_signs), picked[..., None])
    return db(gain_at(solution, admittance)) + buffer_db


def chosen_codes(test_gains, guard_db=TRIM_GUARD_DB):
    """The tester's code from gains at the test frequencies, shape (code, ...) to (...).

    The code with the highest least gain among those whose spread stays inside
    the guard, ties to the code nearest the reset code; the least spread where
    no code fits the guard.
    """
    test_gains = np.asarray(test_gains, dtype=float)
    if test_gains.shape[0] != len(TRIM_CODES) or not np.all(np.isfinite(test_gains)):
        raise ValueError(f"expected finite gains of {len(TRIM_CODES)} codes, got shape {test_gains.shape}")
    least = test_gains.min(axis=-1)
    spread = test_gains.max(axis=-1) - least
    codes = np.array(TRIM_CODES, dtype=float).reshape((-1,) + (1,) * (least.ndim - 1))
    preference = 1e-6 * np.abs(codes - TRIM_CODE)
    score = np.where(spread <= guard_db, least, -np.inf) - preference
    inside = np.isfinite(score).any(axis=0)
    return np.where(inside, score.argmax(axis=0), (-spread - preference).argmax(axis=0))


def interior_margin(test_gains, code):
    """How far the least gain of both end codes lies below the chosen code's, in dB.

    An end code is never interior: its margin is minus its step from the code
    beside it, so that the search still sees how far outside the range the
    optimum lies.
    """
    least = np.asarray(test_gains, dtype=float).min(axis=-1)
    if code in (TRIM_CODES[0], TRIM_CODES[-1]):
        beside = TRIM_CODES[1] if code == TRIM_CODES[0] else TRIM_CODES[-2]
        return -abs(float(least[code] - least[beside]))
    return float(least[code] - max(least[TRIM_CODES[0]], least[TRIM_CODES[-1]]))


@dataclass(frozen=True)
class Figures:
    s11_db: float
    s11_where: str
    gain_db: float
    gain_where: str
    flatness_db: float
    flatness_where: str
    nominal_s11_db: dict
    req_ohm: dict
    codes: dict
    interior_db: dict
    reset_gain_db: dict


class Corners:
    """Per-corner runs at nominal passives, with the input solved once."""

    def __init__(self, devices, kit, frequencies, design):
        nominal = nominal_device(devices)
        self.frequencies = np.asarray(frequencies)
        self.test = np.array(TEST_FREQUENCIES)
        self.spreads = {name: make_spread({name: device}, tolerance=False, typical=nominal)
                        for name, device in devices.items()}
        self.solutions = {name: (input_solution(self.frequencies, design, spread, kit),
                                 input_solution(self.test, design, spread, kit))
                          for name, spread in self.spreads.items()}
        self.kit = kit

    def trim(self, design):
        """Chosen code, interior margin and reset-code floor at each corner."""
        codes, interior, reset = {}, {}, {}
        for name, spread in self.spreads.items():
            band, test = self.solutions[name]
            gains = code_gains(design, spread, self.kit, self.test, test)[:, 0, 0, :]
            code = int(chosen_codes(gains))
            codes[name] = code
            interior[name] = interior_margin(gains, code)
            reset[name] = float(code_gains(design, spread, self.kit, self.frequencies, band, (TRIM_CODE,))[0].min())
        return codes, interior, reset


def trimmed_gains(design, spread, kit, frequencies, solutions):
    """Band gain of the code that the tester picks in each scenario, shape (scenario, load, frequency)."""
    band, test = solutions
    picked = chosen_codes(code_gains(design, spread, kit, np.array(TEST_FREQUENCIES), test))
    return picked_gains(design, spread, kit, frequencies, band, picked)


def evaluate(design, devices, kit, frequencies, tolerance=True):
    spread = make_spread(devices, tolerance)
    solutions = (input_solution(frequencies, design, spread, kit),
                 input_solution(np.array(TEST_FREQUENCIES), design, spread, kit))
    admittance = load_admittance(frequencies, design, spread, kit, spread.load_signs)
    s11_db = db(respond(solutions[0], admittance)[0])
    # gain and flatness count in the drawn view alone
    drawn = (spread.drawn == 1.0)[:, None]
    trimmed = trimmed_gains(design, spread, kit, frequencies, solutions)
    gain_db = np.where(drawn[..., None], trimmed, np.inf)

    cases = [(index, load) for index in range(len(spread.corner)) for load in range(len(spread.load_signs))]
    labels = [scenario_label(spread, index, load) for index, load in cases]
    points = [f"{label}, {frequency / 1e9:.2f} GHz" for label in labels for frequency in frequencies]
    s11_worst, s11_where = worst(s11_db.reshape(-1), points)
    gain_worst, gain_where = worst(gain_db.reshape(-1), points, larger_is_worse=False)
    flatness = np.where(drawn, trimmed.max(axis=-1) - trimmed.min(axis=-1), -np.inf)
    flatness_worst, flatness_where = worst(flatness.reshape(-1), labels)

    nominal_s11 = {}
    for name, device in devices.items():
        alone = make_spread({name: device}, tolerance=False, typical=nominal_device(devices))
        s11 = respond(input_solution(frequencies, design, alone, kit),
                      load_admittance(frequencies, design, alone, kit, alone.load_signs))[0]
        nominal_s11[name] = float(db(s11).max())
    codes, interior, reset = Corners(devices, kit, frequencies, design).trim(design)
    return Figures(s11_worst, s11_where, gain_worst, gain_where, flatness_worst, flatness_where,
                   nominal_s11, {name: req(device, design.ls) for name, device in devices.items()},
                   codes, interior, reset)


# ---------------------------------------------------------------- search ----

def refine(cost, starts, restarts=2):
    """Nelder-Mead from each start, restarted from its end point.

    The costs are worst cases over the spread, with kinks where the worst case
    or the picked code changes, and a simplex that collapses on a kink stops
    short; a fresh simplex from the end point goes on.
    """
    best = None
    for start in starts:
        result = None
        for _ in range(1 + restarts):
            point = np.array(start) if result is None else result.x
            result = minimize(cost, point, method="Nelder-Mead",
                              options={"maxiter": 600, "xatol": 1e-4, "fatol": 1e-4})
        if best is None or result.fun < best.fun:
            best = result
    return best


def search_input(devices, kit, frequencies, design, grid=True):
    """L1, CT, Lg and Cdc for the least worst-case S11, with Ls and the load held."""
    spread = make_spread(devices)
    lower = np.log([L_RANGE[0], CT_RANGE[0], L_RANGE[0], CDC_RANGE[0]])
    upper = np.log([L_RANGE[1], CT_RANGE[1], L_RANGE[1], CDC_RANGE[1]])

    def unpack(x):
        l1, ct, lg, cdc = np.exp(np.clip(x, lower, upper))
        return replace(design, l1=l1, ct=ct, lg=lg, cdc=cdc)

    # the load's parts (RL, Ld, CL) are held here, so its admittance is the same at every trial
    admittance = load_admittance(frequencies, design, spread, kit, spread.load_signs)

    def cost(x):
        trial = unpack(x)
        solution = input_solution(frequencies, trial, spread, kit)
        return float(db(respond(solution, admittance)[0]).max())

    starts = [np.log([design.l1, design.ct, design.lg, design.cdc])]
    if grid:
        points = itertools.product(np.geomspace(0.3e-9, 6e-9, 8), np.geomspace(0.1e-12, 2e-12, 8),
                                   np.geomspace(0.3e-9, 6e-9, 8), (4e-12,))
        scored = sorted((cost(np.log(point)), tuple(np.log(point))) for point in points)
        starts = [start for _, start in scored[:3]]
    best = refine(cost, starts)
    return unpack(best.x), float(best.fun)


def search_load(devices, kit, frequencies, design, grid=True):
    """RL, Ld and CL for the widest margin on the trimmed gain and flatness, the trim's reach and the reset code.

    In every scenario of the spread the code is the one that the tester's
    procedure picks. At nominal passives the pick must lie inside the code
    range at every corner, with both end codes INTERIOR_MARGIN_DB or more
    below it, and the reset code alone must keep RESET_FLOOR_DB.
    """
    spread = make_spread(devices)
    solutions = (input_solution(frequencies, design, spread, kit),
                 input_solution(np.array(TEST_FREQUENCIES), design, spread, kit))
    corners = Corners(devices, kit, frequencies, design)
    drawn = spread.drawn == 1.0
    rl_min = strip_resistance(STRIP_MIN_UM, nominal_device(devices))
    lower = np.log([LD_RANGE[0], CL_RANGE[0]])
    upper = np.log([LD_RANGE[1], CL_RANGE[1]])

    def unpack(x):
        share = float(np.clip(x[0], 0.0, 1.0))
        ld, cl = np.exp(np.clip(x[1:], lower, upper))
        rl_max = DROP_LIMIT / ID_BIAS - coil_resistance(ld)
        return replace(design, rl=rl_min + share * (rl_max - rl_min), ld=ld, cl=cl)

    def cost(x):
        trial = unpack(x)
        gain_db = trimmed_gains(trial, spread, kit, frequencies, solutions)[drawn]
        flatness = (gain_db.max(axis=-1) - gain_db.min(axis=-1)).max()
        _, interior, reset = corners.trim(trial)
        return -min(gain_db.min() - GAIN_AIM_DB, FLATNESS_BOUND_DB - flatness,
                    min(interior.values()) - INTERIOR_MARGIN_DB, min(reset.values()) - RESET_FLOOR_DB)

    rl_max = DROP_LIMIT / ID_BIAS - coil_resistance(design.ld)
    starts = [np.array([(design.rl - rl_min) / (rl_max - rl_min), np.log(design.ld), np.log(design.cl)])]
    if grid:
        points = itertools.product(np.linspace(0, 1, 6), np.geomspace(0.5e-9, 6e-9, 10),
                                   np.geomspace(20e-15, 800e-15, 8))
        scored = sorted((cost(np.array([share, np.log(ld), np.log(cl)])), (share, np.log(ld), np.log(cl)))
                        for share, ld, cl in points)
        starts = [start for _, start in scored[:3]]
    return unpack(refine(cost, starts).x)


def search_target(target, devices, kit, frequencies):
    """Both networks for one Req target, drawn and judged."""
    nominal = nominal_device(devices)
    design = Design(l1=1e-9, ct=0.5e-12, lg=2e-9, ls=target * nominal.cgs / nominal.gm, cdc=4e-12,
                    rl=50.0, ld=1.5e-9, cl=50e-15)
    design, _ = search_input(devices, kit, frequencies, design)
    design = search_load(devices, kit, frequencies, design)

    # second pass with the load in place, since Cgd couples it into S11
    design, _ = search_input(devices, kit, frequencies, design, grid=False)
    design = search_load(devices, kit, frequencies, design, grid=False)

    sizes, drawn = realise(design, devices, kit)
    return target, sizes, drawn, evaluate(drawn, devices, kit, frequencies)


def search(devices, kit, frequencies, jobs=1, targets=REQ_TARGETS):
    """The first Req target whose drawn result meets every bound, else the one with the fewest misses
    and then the least worst S11, with every target's result.

    With jobs above 1 the targets run side by side and the choice is the same.
    """
    tried = []
    if jobs > 1 and len(targets) > 1:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            runs = [pool.submit(search_target, target, devices, kit, frequencies) for target in targets]
            tried = [run.result() for run in runs]
    else:
        for target in targets:
            tried.append(search_target(target, devices, kit, frequencies))
            if not misses(tried[-1][3], tried[-1][2]):
                break
    for result in tried:
        if not misses(result[3], result[2]):
            return result, tried
    return min(tried, key=lambda result: (len(misses(result[3], result[2])), result[3].s11_db)), tried


def recorded_target(path):
    """The Req target in ohm that a values file records, or None where it records none."""
    text = read_netlist(path, "values")
    match = re.search(rf"^\.param\s+search_req_target\s*=\s*({NUMBER})\b", text, re.M)
    return None if match is None else checked_target(match[1], path)


def checked_target(text, where="--target"):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{where}: a Req target must be a positive number of ohm, got {text!r}")
    return value


def drop(design):
    return ID_BIAS * (design.rl + coil_resistance(design.ld))


def misses(figures, design):
    found = []
    if figures.s11_db > S11_BOUND_DB:
        found.append(f"worst S11 above {S11_BOUND_DB} dB")
    if figures.gain_db < GAIN_FLOOR_DB:
        found.append(f"trimmed gain floor below {GAIN_FLOOR_DB} dB")
    if min(figures.interior_db.values()) < INTERIOR_MARGIN_DB:
        found.append(f"an end code within {INTERIOR_MARGIN_DB} dB of the chosen code at nominal passives")
    if min(figures.reset_gain_db.values()) < GAIN_FLOOR_DB:
        found.append(f"reset code below {GAIN_FLOOR_DB} dB")
    if figures.flatness_db > FLATNESS_BOUND_DB:
        found.append(f"flatness above {FLATNESS_BOUND_DB} dB")
    if drop(design) > DROP_LIMIT + 1e-9:
        found.append(f"DC drop above {DROP_LIMIT} V")
    return found


# ---------------------------------------------------------------- layout ----

def realise(design, devices, kit):
    """Drawn sizes on a 0.01 um grid, and the design that those sizes give back."""
    nominal = nominal_device(devices)
    sizes = {}
    for part in ("ct", "cdc", "cl"):
        width, length = mim_sides(getattr(design, part), kit)
        sizes[f"{part}_w"], sizes[f"{part}_l"] = round(width, 2), round(length, 2)
    sizes["rl_l"] = round(strip_length(design.rl, nominal), 2)
    drawn = replace(design, **{part: mim_capacitance(sizes[f"{part}_w"], sizes[f"{part}_l"], kit.mim_ca, kit.mim_dw)
                               for part in ("ct", "cdc", "cl")},
                    rl=strip_resistance(sizes["rl_l"], nominal))
    return sizes, drawn


def read_values(path, devices, kit):
    """The drawn design and its sizes from a values file, as realise gives them."""
    text = read_netlist(path, "values")
    sizes = {}
    for name in ("l1", "lg", "ls", "ld", "ct_w", "ct_l", "cdc_w", "cdc_l", "cl_w", "cl_l", "rl_l"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*({NUMBER})\s*(?:\$.*)?$", text, re.M)
        if not match:
            raise ValueError(f"{path}: no value for {name}")
        sizes[name] = float(match[1])
    nominal = nominal_device(devices)
    design = Design(l1=sizes.pop("l1"), lg=sizes.pop("lg"), ls=sizes.pop("ls"), ld=sizes.pop("ld"),
                    **{part: mim_capacitance(sizes[f"{part}_w"], sizes[f"{part}_l"], kit.mim_ca, kit.mim_dw)
                       for part in ("ct", "cdc", "cl")},
                    rl=strip_resistance(sizes["rl_l"], nominal))
    return design, sizes


def check_network(design, sizes, devices, kit, frequencies, folder=NETWORK_FOLDER):
    """The drawn networks around transistors in ngspice at typical, and one RL strip."""
    nominal = nominal_device(devices)
    corner = {"name": nominal.name, "process": nominal.process, "res": nominal.res, "cap": nominal.cap,
              "temp": nominal.temp, "vdd": nominal.vdd}
    parameters = {"l1": design.l1, "lg": design.lg, "ls": design.ls, "ld": design.ld, **sizes,
                  "vgs_bias": nominal.vgs, "vcas_bias": nominal.vcas, "vbb_bias": nominal.vbb,
                  "coil_q": COIL_Q, "coil_f0": COIL_F0,
                  "c_pad": C_PAD, "r_gate": R_GATE, "c_bottom_gi": mim_bottom(design.cdc, kit),
                  "c_wire_tn": C_WIRE_TN, "c_wire_g": C_WIRE_G, "c_wire_s": C_WIRE_S, "c_wire_d": C_WIRE_D,
                  **{f"r_path_{name}": value for name, value in PATHS.items()}}
    if TRIM_CODE != 4:
        raise ValueError(f"the network check's deck sets code 4, not {TRIM_CODE}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(char.corner_header(corner, char.pdk_library()))
    (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in (TRIM_FILE, BUFFER_FILE,
                                                                                 char.FIXTURE)))
    (folder / "supply.spice").write_text(supply_text())
    (folder / "values.spice").write_text("".join(f".param {name} = {value}\n" for name, value in parameters.items()))
    (folder / ".spiceinit").write_text(char.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", str(NETWORK_DECK)], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or char.ERROR.search(log):
        raise RuntimeError(f"network check run failed, see {folder / 'run.log'}")
    return parse_network_log(log, frequencies)


def supply_text(network=None, buffer=None):
    """The stage's and the buffer's decoupling as netlist lines for the network check."""
    lines = []
    for (supply, ground, node), chosen in ((("vdda", "vssa", "dmpa"), SUPPLY if network is None else network),
                                           (("vddb", "vssb", "dmpb"), BUFFER_SUPPLY if buffer is None else buffer)):
        lines += [f"XCD{supply}{index} {supply} {ground} sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"
                  for index, (w, l) in enumerate(chosen["direct"], start=1)]
        lines += [f"XCD{node}{index} {supply} {node} sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"
                  for index, (w, l) in enumerate(chosen["damped"], start=1)]
        lines += [f"XRD{node}{index} {node} {ground} vssa sky130_fd_pr__res_high_po_5p73 l={length}"
                  for index, length in enumerate(chosen["strips"], start=1)]
    return "\n".join(lines) + "\n"


def parse_network_log(log, frequencies):
    strip = re.search(rf"^\s*r_strip\s*=\s*({NUMBER})\s*$", log, re.M)
    rows = re.findall(rf"^\s*(\d+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$", log, re.M)
    if not strip:
        raise ValueError("network check printed no r_strip")
    if len(rows) != len(frequencies):
        raise ValueError(f"network check printed {len(rows)} frequency points, not {len(frequencies)}")
    table = np.array([[float(value) for value in row[1:]] for row in rows])
    if not np.allclose(table[:, 0], frequencies, rtol=1e-6):
        raise ValueError("network check ran at other frequencies than the band points")
    return {"r_strip": float(strip[1]), "s11_db": table[:, 1], "gain_db": table[:, 2], "s21_db": table[:, 3]}


def compare_network(measured, design, devices, kit, frequencies):
    """Transistor run against the model at typical with nominal passives."""
    nominal = nominal_device(devices)
    expected_strip = STRIPS * design.rl
    if abs(measured["r_strip"] - expected_strip) > 0.005 * expected_strip:
        raise RuntimeError(f"one RL strip measures {measured['r_strip']:.2f} ohm, not {expected_strip:.2f} ohm")
    spread = make_spread({nominal.name: nominal}, tolerance=False)
    # the check's deck carries the plate load of Cdc, the node wiring and the paths, and the blocks
    # without bg's or the plates' wiring
    wiring = {"bg": 0.0, "plate_top": 0.0, "plate_bottom": 0.0}
    s11, gain = respond(input_solution(frequencies, design, spread, kit),
                        load_admittance(frequencies, design, spread, kit, spread.load_signs, wiring=wiring))
    drawn = int(np.flatnonzero(spread.drawn == 1.0)[0])
    buffer_db = db(blocks(spread, frequencies, wiring)[1])[drawn]
    model = {"s11_db": db(s11)[drawn, 0], "gain_db": db(gain)[drawn, 0]}
    model["s21_db"] = model["gain_db"] + buffer_db
    s11_error = abs(measured["s11_db"].max() - model["s11_db"].max())
    gain_error = max(np.abs(measured[name] - model[name]).max() for name in ("gain_db", "s21_db"))
    if s11_error > MODEL_S11_ERROR_DB or gain_error > MODEL_GAIN_ERROR_DB:
        raise RuntimeError(f"the network model is off the transistors at typical by {s11_error:.2f} dB "
                           f"of worst S11 and {gain_error:.2f} dB of gain")
    return model


# ---------------------------------------------------------------- output ----

def range_edges(design):
    """A line for each value that the search left on an edge of its range, with what binds there."""
    notes = []
    cdc_range = f"{CDC_RANGE[0] * 1e12:g} to {CDC_RANGE[1] * 1e12:g} pF"
    if design.cdc <= CDC_RANGE[0] * 1.01:
        notes.append(f"Cdc sits on the low edge of its {cdc_range} range: its bottom plate loads gi, "
                     f"so S11 wants it smaller")
    elif design.cdc >= CDC_RANGE[1] * 0.99:
        notes.append(f"Cdc sits on the high edge of its {cdc_range} range")
    for name, value, (low, high) in (("Ld", design.ld, LD_RANGE), ("CL", design.cl, CL_RANGE)):
        if value <= low * 1.01:
            notes.append(f"{name} sits on the low edge of its range: node d holds more capacitance than the "
                         f"load's peak wants, and the trim bank, not {name}, places the peak")
        elif value >= high * 0.99:
            notes.append(f"{name} sits on the high edge of its range")
    return notes


def values_text(design, sizes, figures, command, missed=(), target=None):
    rows = [("l1", design.l1, "H"), ("lg", design.lg, "H"), ("ls", design.ls, "H"), ("ld", design.ld, "H"),
            ("ct_w", sizes["ct_w"], "um"), ("ct_l", sizes["ct_l"], "um"),
            ("cdc_w", sizes["cdc_w"], "um"), ("cdc_l", sizes["cdc_l"], "um"),
            ("cl_w", sizes["cl_w"], "um"), ("cl_l", sizes["cl_l"], "um"),
            ("rl_l", sizes["rl_l"], "um")]
    lines = [
        "* " + "-" * 76,
        "* sopla_values.spice  Input and load network values from the search",
        "* " + "-" * 76,
        f"* Generated by `{command}` (python3 -m sopla.search) from build/char/device.json.",
        "* Do not edit by hand.",
        "",
    ]
    for name, value, unit in rows:
        text = f"{value:.4e}" if unit == "H" else f"{value:.2f}"
        lines.append(f".param {name:<6} = {text:<11} $ {unit}")
    lines.append(f".param search_s11_db = {figures.s11_db:.2f}  $ dB, predicted worst S11 over the spread")
    if target is not None:
        lines.append(f".param search_req_target = {target:g}  $ ohm, Req at typical that Ls was sized for")
    lines += [
        "",
        f"* Typical values: CT {design.ct * 1e15:.0f} fF, Cdc {design.cdc * 1e15:.0f} fF, "
        f"CL {design.cl * 1e15:.0f} fF, RL {design.rl:.1f} ohm ({STRIPS} strips in parallel)",
        f"* predicted worst S11   {figures.s11_db:6.2f} dB at {figures.s11_where}",
        f"* predicted gain floor  {figures.gain_db:6.2f} dB after trim at {figures.gain_where}",
        f"* predicted flatness    {figures.flatness_db:6.2f} dB after trim at {figures.flatness_where}",
        "* predicted trim at nominal passives (code, end codes below it, reset code floor):",
    ]
    lines += [f"*   {name:<8} code {figures.codes[name]}, {figures.interior_db[name]:5.2f} dB, "
              f"{figures.reset_gain_db[name]:6.2f} dB" for name in figures.codes]
    lines += [f"* {note}" for note in range_edges(design)]
    if sizes["rl_l"] <= STRIP_MIN_UM + 1e-9:
        lines.append(f"* RL sits on its shortest strip of {STRIP_MIN_UM:g} um: the gain floor and the flatness over "
                     f"the spread want a lower Q of the load than the strips can give")
    if missed:
        lines.append("* bounds missed at this Req target: " + ", ".join(missed))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopla.search")
    parser.add_argument("--device", default=str(DEVICE_FILE))
    parser.add_argument("--out", default=str(VALUES_FILE))
    parser.add_argument("--command", default="make search", help="command named in the written file's header")
    parser.add_argument("--jobs", type=int, default=1, help="Req targets searched at once")
    chosen = parser.add_mutually_exclusive_group()
    chosen.add_argument("--target", metavar="OHMS", help="search this Req target alone")
    chosen.add_argument("--target-from", metavar="VALUES",
                        help="search the Req target that a values file records, or every target where it "
                             "records none")
    arguments = parser.parse_args(argv)

    targets = REQ_TARGETS
    if arguments.target is not None:
        targets = (checked_target(arguments.target),)
    elif arguments.target_from is not None:
        recorded = recorded_target(arguments.target_from)
        if recorded is None:
            print(f"{arguments.target_from} records no Req target: searching every target", file=sys.stderr)
        else:
            targets = (recorded,)

    devices = load_devices(arguments.device)
    kit = read_kit()
    nominal = nominal_device(devices)
    if abs(nominal.mim_ca - kit.mim_ca) > 0.005 * kit.mim_ca:
        raise RuntimeError(f"MIM density at typical measures {nominal.mim_ca:.4g} F/um2 "
                           f"against {kit.mim_ca:.4g} F/um2 in the kit's parameter file")
    frequencies = band()

    # search, draw, then judge what is drawn
    (target, sizes, drawn, figures), tried = search(devices, kit, frequencies, arguments.jobs, targets)
    for other, _, design, result in tried:
        print(f"Req target {other:.0f} ohm: worst S11 {result.s11_db:.2f} dB, gain floor {result.gain_db:.2f} dB, "
              f"flatness {result.flatness_db:.2f} dB, misses: {', '.join(misses(result, design)) or 'none'}")
    measured = check_network(drawn, sizes, devices, kit, frequencies)
    model = compare_network(measured, drawn, devices, kit, frequencies)

    print(f"Req target: {target:.0f} ohm at typical")
    print("Req:        " + ", ".join(f"{name} {value:.0f} ohm" for name, value in figures.req_ohm.items()))
    print("S11, nominal passives: " + ", ".join(f"{name} {value:.2f} dB"
                                                for name, value in figures.nominal_s11_db.items()))
    print(f"DC drop:    {drop(drawn):.3f} V at {ID_BIAS * 1e3:.0f} mA (limit {DROP_LIMIT} V)")
    print(f"typical, transistors against model: worst S11 {measured['s11_db'].max():.2f} / "
          f"{model['s11_db'].max():.2f} dB, gain to d {measured['gain_db'].min():.2f} to "
          f"{measured['gain_db'].max():.2f} / {model['gain_db'].min():.2f} to {model['gain_db'].max():.2f} dB, "
          f"S21 {measured['s21_db'].min():.2f} to {measured['s21_db'].max():.2f} / "
          f"{model['s21_db'].min():.2f} to {model['s21_db'].max():.2f} dB, one strip {measured['r_strip']:.2f} ohm")

    missed = misses(figures, drawn)
    Path(arguments.out).write_text(values_text(drawn, sizes, figures, arguments.command, missed, target))
    print(f"wrote {arguments.out}" + (", missing " + ", ".join(missed) if missed else ""))

    print(f"predicted worst S11   {figures.s11_db:6.2f} dB (bound {S11_BOUND_DB} dB) at {figures.s11_where}")
    print(f"predicted gain floor  {figures.gain_db:6.2f} dB (aim {GAIN_AIM_DB} dB) at {figures.gain_where}")
    print(f"predicted flatness    {figures.flatness_db:6.2f} dB (bound {FLATNESS_BOUND_DB} dB) "
          f"at {figures.flatness_where}")
    for name in figures.codes:
        print(f"trim at {name:<8} code {figures.codes[name]}, end codes {figures.interior_db[name]:.2f} dB "
              f"below it (at least {INTERIOR_MARGIN_DB}), reset code {figures.reset_gain_db[name]:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
