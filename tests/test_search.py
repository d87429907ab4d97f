# ----------------------------------------------------------------------------
# test_search.py  Network search and characterisation arithmetic
# ----------------------------------------------------------------------------

import copy
import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from sopla import char, search

CASES = Path(__file__).parent / "cases"
KIT = search.Kit(mim_ca=2e-15, mim_dw=0.15)


def device_record():
    """The case's corner, its buffer run without paths the same as with them."""
    record = json.loads((CASES / "search_device.json").read_text())
    for entry in record["corners"].values():
        for key in [key for key in entry if key.startswith("buffer_")]:
            entry[key.replace("buffer_", "buffer_schematic_", 1)] = copy.deepcopy(entry[key])
    return record


# ------------------------------------------------------- known answers ----

def test_series_l_shunt_c_into_resistor():
    frequency, inductance, capacitance, resistance = 4e9, 2e-9, 0.5e-12, 100.0
    omega = 2 * math.pi * frequency

    matrix = np.zeros((1, 1, 2, 2), dtype=complex)
    search.stamp(matrix, 0, None, 1 / search.Z0)
    search.stamp(matrix, 0, 1, 1 / (1j * omega * inductance))
    search.stamp(matrix, 1, None, 1j * omega * capacitance + 1 / resistance)
    s11, gain = search.respond(search.solve_ports(matrix, 0, 1), np.zeros((1, 1, 1)))

    # by hand: Zin = jwL + (R || C), gain 2 Vout / Vs = 2 Zp / (50 + Zin)
    shunt = 1 / (1 / resistance + 1j * omega * capacitance)
    z_in = 1j * omega * inductance + shunt
    assert shunt == pytest.approx(38.7727 - 48.7232j, abs=1e-3)
    assert z_in == pytest.approx(38.7727 + 1.5423j, abs=1e-3)
    assert s11[0, 0, 0] == pytest.approx((z_in - 50) / (z_in + 50), abs=1e-9)
    assert s11[0, 0, 0] == pytest.approx(-0.12613 + 0.01957j, abs=1e-4)
    assert gain[0, 0, 0] == pytest.approx(0.85420 - 1.11255j, abs=1e-4)

    # the same resistor placed afterwards as the load at the output node
    matrix = np.zeros((1, 1, 2, 2), dtype=complex)
    search.stamp(matrix, 0, None, 1 / search.Z0)
    search.stamp(matrix, 0, 1, 1 / (1j * omega * inductance))
    search.stamp(matrix, 1, None, 1j * omega * capacitance)
    s11, gain = search.respond(search.solve_ports(matrix, 0, 1), np.full((1, 1, 1), 1 / resistance))
    assert s11[0, 0, 0] == pytest.approx(-0.12613 + 0.01957j, abs=1e-4)
    assert gain[0, 0, 0] == pytest.approx(0.85420 - 1.11255j, abs=1e-4)


def input_impedance(omega, design, tn_load):
    """Impedance into rfin: the pad and CT return on vssi, whose bond closes a triangle with L1, turned
    into a star by hand."""
    z_pad = 1 / (1j * omega * search.C_PAD)
    z_l1 = omega * design.l1 / search.COIL_Q + 1j * omega * design.l1
    z_ct = 1 / (1j * omega * design.ct)
    z_bond = search.R_BOND + 1j * omega * search.L_INPUT_BOND
    total = z_pad + z_l1 + z_ct
    arm_rfin, arm_tn, arm_vssi = z_pad * z_l1 / total, z_l1 * z_ct / total, z_pad * z_ct / total
    tn = arm_tn + 1 / tn_load
    ground = arm_vssi + z_bond
    return arm_rfin + tn * ground / (tn + ground)


def test_input_ladder_with_resistive_gate():
    # a device that is only 100 ohm from gate to ground leaves the T network as a plain ladder, the gate
    # path in series with it in the drawn view
    record = device_record()
    entry = record["corners"]["tt"]
    entry["stack_g_band"] = [[[0.01, 0, 0], [0, 0, 0], [0, 0, 1e-3]]] * 3
    entry["stack_c_band"] = [[[0, 0, 0], [0, 0, 0], [0, 0, 0]]] * 3
    entry["mim_ca"], entry["mim_dw"] = KIT.mim_ca * 1e15, KIT.mim_dw
    devices = search.load_devices(record)
    design = search.Design(l1=2e-9, ct=0.4e-12, lg=6e-9, ls=0.4e-9, cdc=4e-12, rl=40.0, ld=1.5e-9, cl=50e-15)
    frequency = 4e9
    spread = search.make_spread(devices, tolerance=False)
    s11, _ = search.respond(search.input_solution([frequency], design, spread, KIT),
                            search.load_admittance([frequency], design, spread, KIT, spread.load_signs))

    omega = 2 * math.pi * frequency

    def coil(inductance):
        return omega * inductance / search.COIL_Q + 1j * omega * inductance

    # Cdc of 4 pF is drawn 30 x 66.03 um, its bottom plate on gi
    assert search.mim_bottom(design.cdc, KIT) == pytest.approx(
        12.37e-18 * 30 * 66.03 + 40.99e-18 * 2 * (30 + 66.03), rel=1e-4)
    # drawn rows with the plate load and the wiring, the first with the gate path, and one as on the
    # schematic without any of them
    assert list(spread.drawn) == [1.0, 1.0, 0.0]
    assert list(spread.resisted) == [1.0, 0.0, 0.0]
    for row, (drawn, resisted) in enumerate(((1.0, 1.0), (1.0, 0.0), (0.0, 0.0))):
        bottom = search.mim_bottom(design.cdc, KIT) * drawn
        device = 1 / (100 + search.R_PATH_GATE * resisted)
        gate = 1 / (device + 1 / search.R_GATE + 1j * omega * search.C_WIRE_G * drawn)
        node_gi = 1j * omega * bottom + 1 / (1 / (1j * omega * design.cdc) + gate)
        branch = coil(design.lg) + 1 / node_gi
        z_in = input_impedance(omega, design, 1j * omega * search.C_WIRE_TN * drawn + 1 / branch)
        assert s11[row, 0, 0] == pytest.approx((z_in - 50) / (z_in + 50), abs=1e-6)
    assert abs(s11[0, 0, 0] - s11[1, 0, 0]) > 1e-3


def test_gate_and_source_paths_in_the_drawn_view(monkeypatch):
    # a device that is 100 ohm from gate to source: the gate path, that resistor, then s with its wiring
    # beside the source path and Ls
    monkeypatch.setattr(search, "R_PATH_GATE", 25.0)
    monkeypatch.setattr(search, "R_PATH_SOURCE", 4.0)
    record = device_record()
    entry = record["corners"]["tt"]
    entry["stack_g_band"] = [[[0.01, -0.01, 0], [-0.01, 0.01, 0], [0, 0, 1e-3]]] * 3
    entry["stack_c_band"] = [[[0, 0, 0], [0, 0, 0], [0, 0, 0]]] * 3
    entry["mim_ca"], entry["mim_dw"] = KIT.mim_ca * 1e15, KIT.mim_dw
    spread = search.make_spread(search.load_devices(record), tolerance=False)
    design = search.Design(l1=2e-9, ct=0.4e-12, lg=6e-9, ls=0.4e-9, cdc=4e-12, rl=40.0, ld=1.5e-9, cl=50e-15)
    frequency = 4e9
    omega = 2 * math.pi * frequency
    s11, _ = search.respond(search.input_solution([frequency], design, spread, KIT), np.zeros((1, 1, 1)))

    def coil(inductance):
        return omega * inductance / search.COIL_Q + 1j * omega * inductance

    for row, (drawn, resisted) in enumerate(zip(spread.drawn, spread.resisted)):
        source = 1 / (1j * omega * search.C_WIRE_S * drawn + 1 / (4.0 * resisted + coil(design.ls)))
        device = 1 / (25.0 * resisted + 100 + source)
        gate = 1 / (device + 1 / search.R_GATE + 1j * omega * search.C_WIRE_G * drawn)
        node_gi = 1j * omega * search.mim_bottom(design.cdc, KIT) * drawn + 1 / (1 / (1j * omega * design.cdc) + gate)
        z_in = input_impedance(omega, design, 1j * omega * search.C_WIRE_TN * drawn
                               + 1 / (coil(design.lg) + 1 / node_gi))
        assert s11[row, 0, 0] == pytest.approx((z_in - 50) / (z_in + 50), abs=1e-9)

    # half the gate path moves the drawn view's S11, not the schematic's
    monkeypatch.setattr(search, "R_PATH_GATE", 12.5)
    halved, _ = search.respond(search.input_solution([frequency], design, spread, KIT), np.zeros((1, 1, 1)))
    assert abs(halved[0, 0, 0] - s11[0, 0, 0]) > 1e-3
    assert halved[1, 0, 0] == pytest.approx(s11[1, 0, 0], abs=1e-12)


def test_stack_behind_the_gate_path_is_the_node_eliminated():
    # the g node, then the stack's own gate behind 30 ohm, its source and drain; the gate node eliminated
    rng = np.random.default_rng(7)
    stack = rng.normal(size=(3, 3)) * 1e-2 + 1j * rng.normal(size=(3, 3)) * 1e-2
    full = np.zeros((4, 4), dtype=complex)
    full[1:, 1:] = stack
    search.stamp(full, 0, 1, 1 / 30.0)
    outside = [0, 2, 3]
    eliminated = full[np.ix_(outside, outside)] - np.outer(full[outside, 1], full[1, outside]) / full[1, 1]
    # shape (scenario, frequency, 3, 3) against one resistance per scenario
    assert search.behind_gate(stack[None, None], np.array([30.0]))[0, 0] == pytest.approx(eliminated, rel=1e-12)
    assert search.behind_gate(stack[None, None], np.array([0.0]))[0, 0] == pytest.approx(stack, rel=1e-15)
    # by hand for a plain 100 ohm from gate to ground: 1 / (30 + 100)
    plain = np.zeros((1, 1, 3, 3), dtype=complex)
    plain[0, 0, 0, 0] = 0.01
    assert search.behind_gate(plain, np.array([30.0]))[0, 0, 0, 0] == pytest.approx(1 / 130, rel=1e-12)


def test_stack_admittance_follows_the_band():
    # G rises as f squared and C stays put, so the quadratic must be exact between the points
    record = device_record()
    entry = record["corners"]["tt"]
    points = np.array([3.1e9, 4e9, 4.8e9])
    conductance = np.array([[0.1e-3, -0.05e-3, 0], [-45e-3, 56e-3, 0], [44e-3, -55e-3, 0.3e-3]])
    capacitance = np.array([[283e-15, -198e-15, -3e-15], [-134e-15, 203e-15, 1e-15], [-280e-15, 305e-15, 103e-15]])
    entry["stack_f"] = points.tolist()
    entry["stack_g_band"] = [(conductance * (1 + (f / 4e9) ** 2)).tolist() for f in points]
    entry["stack_c_band"] = [capacitance.tolist()] * 3
    device = search.load_devices(record)["tt"]

    frequencies = np.array([3.1e9, 3.5e9, 4.45e9])
    admittance = search.stack_admittance(device, frequencies)
    for k, frequency in enumerate(frequencies):
        expected = conductance * (1 + (frequency / 4e9) ** 2) + 1j * 2 * math.pi * frequency * capacitance
        assert admittance[k] == pytest.approx(expected, rel=1e-9, abs=1e-12)

    # by hand at 3.5 GHz: Ygg = 0.1 mS (1 + 0.765625) + j 2 pi 3.5 GHz 283 fF
    assert admittance[1, 0, 0] == pytest.approx(0.17656e-3 + 6.2235e-3j, rel=1e-4)
    assert admittance[1, 2, 0].real == pytest.approx(77.688e-3, rel=1e-4)


def test_char_extraction_known_values():
    omega = 2 * math.pi * 4e9
    values = {key: 0.0 for key in char.PRINTED}
    values.update({f"{part}_{key}": 0.0 for key in char.ADMITTANCES for part in ("re", "im")})
    values.update({f"{part}_{edge}_{key}": 0.0 for edge in char.BAND_EDGES for key in char.STACK_ADMITTANCES
                   for part in ("re", "im")})
    values.update(freq=4e9, freq_lo=3.1e9, freq_hi=4.8e9, vgs=0.87, vcas=1.42, id1=5.4e-3, vx=0.55,
                  r10=640.0, r20=1200.0)
    values.update(re_lo_y_gg=0.09e-3, re_hi_y_gg=0.21e-3, im_lo_y_dd=2 * math.pi * 3.1e9 * 121e-15,
                  re_lo_y_dg=44e-3, im_hi_y_dg=-2 * math.pi * 4.8e9 * 280e-15)
    values.update(re_y_m1_dg=0.055, im_y_m1_gg=omega * 250e-15, im_y_m1_gd=-omega * 50e-15,
                  re_y_m1_dd=3.8e-3, im_y_dd=omega * 120e-15,
                  im_y_mim10=omega * 2e-15 * 10.15 ** 2, im_y_mim30=omega * 2e-15 * 30.15 ** 2)
    band = np.array([3.1e9, 4.8e9])
    values.update(vbb=0.85, buffer={"f": band, "y_in": np.array([1e-3j, 2e-3j]), "a_bg": np.array([0.9, 0.9]),
                                    "a_out": np.array([-0.8, -0.7]), "a_vdd": np.array([0.015, 0.016])},
                  buffer_schematic={"f": band, "y_in": np.array([1e-3j, 2e-3j]), "a_bg": np.array([0.9, 0.9]),
                                    "a_out": np.array([-0.9, -0.8]), "a_vdd": np.array([0.015, 0.016])},
                  bank={"f": band, "y_code0": np.array([1e-3 + 2e-3j, 1e-3 + 3e-3j]),
                        "y_code7": np.array([2e-3 + 12e-3j, 3e-3 + 18e-3j])})
    entry = char.extract(values, {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27})
    assert entry["vbb"] == 0.85
    assert entry["buffer_f"] == [3.1e9, 4.8e9]
    assert entry["buffer_a_out"] == [[-0.8, 0.0], [-0.7, 0.0]]
    assert entry["buffer_schematic_a_out"] == [[-0.9, 0.0], [-0.8, 0.0]]
    assert entry["buffer_schematic_f"] == [3.1e9, 4.8e9]
    assert entry["bank_y_code7"][1] == [3e-3, 18e-3]
    assert entry["cgd"] == pytest.approx(50e-15, rel=1e-9)
    assert entry["cgs"] == pytest.approx(200e-15, rel=1e-9)
    assert entry["gm"] == pytest.approx(0.055)
    assert entry["cd"] == pytest.approx(120e-15, rel=1e-9)
    assert entry["mim_ca"] == pytest.approx(2.0, rel=1e-9)
    assert entry["mim_dw"] == pytest.approx(0.15, rel=1e-6)
    assert entry["strip_r_per_um"] == pytest.approx(56.0)
    assert entry["strip_r0"] == pytest.approx(80.0)

    # band points in order low edge, 4 GHz, high edge, rows and columns g, s, d
    assert entry["stack_f"] == [3.1e9, 4e9, 4.8e9]
    assert [matrix[0][0] for matrix in entry["stack_g_band"]] == pytest.approx([0.09e-3, 0.0, 0.21e-3])
    assert entry["stack_g_band"][0][2][0] == pytest.approx(44e-3)
    assert entry["stack_c_band"][0][2][2] == pytest.approx(121e-15, rel=1e-9)
    assert entry["stack_c_band"][2][2][0] == pytest.approx(-280e-15, rel=1e-9)
    assert entry["stack_c_band"][1][2][2] == pytest.approx(120e-15, rel=1e-9)

    values["id1"] = 1e-3
    with pytest.raises(ValueError, match="bias block gives 1.000 mA"):
        char.extract(values, {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27})
    values["id1"], values["freq_hi"] = 5.4e-3, 4e9
    with pytest.raises(ValueError, match="not 4800000000.0 Hz"):
        char.extract(values, {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27})


def test_passive_sizing_round_trip():
    width, length = search.mim_sides(5e-12, KIT)
    assert width == search.MIM_MAX_WIDTH_UM
    assert search.mim_capacitance(width, length, KIT.mim_ca, KIT.mim_dw) == pytest.approx(5e-12)
    width, length = search.mim_sides(500e-15, KIT)
    assert width == pytest.approx(length)
    assert search.mim_capacitance(width, length, KIT.mim_ca, KIT.mim_dw) == pytest.approx(500e-15)

    device = search.load_devices(device_record())["tt"]
    assert search.strip_resistance(search.strip_length(60.0, device), device) == pytest.approx(60.0)
    with pytest.raises(ValueError, match="heads of 8 strips"):
        search.strip_length(0.9 * device.strip_r0 / search.STRIPS, device)


# -------------------------------------------------------------- errors ----

def test_reversed_band_fails():
    with pytest.raises(ValueError, match="reversed band"):
        search.band(4.8e9, 3.1e9)
    with pytest.raises(ValueError, match="reversed band"):
        search.band(4e9, 4e9)
    assert search.band()[[0, -1]] == pytest.approx([3.1e9, 4.8e9])
    assert len(search.band()) == 11


def test_missing_device_value_is_named():
    record = device_record()
    del record["corners"]["tt"]["cgs"]
    with pytest.raises(ValueError, match=r"corner tt has no cgs"):
        search.load_devices(record)


def test_garbled_device_value_is_named():
    record = device_record()
    record["corners"]["tt"]["gm"] = "fast"
    with pytest.raises(ValueError, match=r"bad gm"):
        search.load_devices(record)
    record = device_record()
    record["corners"]["tt"]["stack_c_band"] = record["corners"]["tt"]["stack_c_band"][:2]
    with pytest.raises(ValueError, match=r"bad stack_c_band"):
        search.load_devices(record)
    record = device_record()
    record["corners"]["tt"]["stack_g_band"][1][2][0] = "nan"
    with pytest.raises(ValueError, match=r"bad stack_g_band"):
        search.load_devices(record)


def test_missing_band_admittance_is_named():
    record = device_record()
    del record["corners"]["tt"]["stack_f"]
    with pytest.raises(ValueError, match=r"corner tt has no stack_f"):
        search.load_devices(record)


def test_falling_band_frequencies_fail():
    record = device_record()
    record["corners"]["tt"]["stack_f"] = [4.8e9, 4e9, 3.1e9]
    with pytest.raises(ValueError, match=r"stack_f .* must be positive and rising"):
        search.load_devices(record)


def test_missing_device_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make char"):
        search.load_devices(tmp_path / "device.json")


def test_no_typical_corner_fails():
    record = device_record()
    record["corners"]["tt"]["process"] = "ss"
    with pytest.raises(ValueError, match="no typical corner"):
        search.nominal_device(search.load_devices(record))


def test_truncated_char_log_fails():
    text = (CASES / "search_char_truncated.log").read_text()
    with pytest.raises(ValueError, match="printed no vdsat1"):
        char.parse_log(text, "tt")
    with pytest.raises(ValueError, match=r"printed no re_y_m1_gg.*freq_lo, freq_hi, re_lo_y_gg"):
        char.parse_log("".join(f"{key} = 1.0\n" for key in char.PRINTED), "tt")


def test_short_network_log_fails():
    rows = "".join(f"{index}\t{3.1e9 + index * 0.17e9:e}\t-12.0\t14.0\t11.0\n" for index in range(10))
    with pytest.raises(ValueError, match="10 frequency points, not 11"):
        search.parse_network_log("r_strip = 129.4\n" + rows, search.band())
    with pytest.raises(ValueError, match="no r_strip"):
        search.parse_network_log(rows, search.band())


# ---------------------------------------------------------- worst case ----

def test_worst_picks_largest_in_both_orders():
    assert search.worst([-8.0, -6.5], ["a", "b"]) == (-6.5, "b")
    assert search.worst([-6.5, -8.0], ["b", "a"]) == (-6.5, "b")


def test_worst_picks_smallest_in_both_orders():
    assert search.worst([10.2, 9.1], ["a", "b"], larger_is_worse=False) == (9.1, "b")
    assert search.worst([9.1, 10.2], ["b", "a"], larger_is_worse=False) == (9.1, "b")


def test_worst_rejects_nan_and_mismatch():
    with pytest.raises(ValueError, match="not a number at b"):
        search.worst([1.0, float("nan")], ["a", "b"])
    with pytest.raises(ValueError, match="2 values against 3 labels"):
        search.worst([1.0, 2.0], ["a", "b", "c"])


def test_spread_covers_every_extreme():
    record = device_record()
    hot = copy.deepcopy(record["corners"]["tt"])
    hot.update(process="ss", res="high", cap="high", mim_ca=2.23, mim_dw=0.245)
    record["corners"]["ss_hot"] = hot
    spread = search.make_spread(search.load_devices(record))
    assert len(spread.corner) == 2 * 2 * len(search.VIEWS) * 2 ** len(search.INPUT_PARTS)
    assert sorted(set(spread.drawn)) == [0.0, 1.0]
    assert len(spread.load_signs) == 2 ** len(search.LOAD_PARTS)
    assert [mim.cap for mim in spread.mims] == ["typ", "high"]
    assert len(set(map(tuple, spread.signs))) == 2 ** len(search.INPUT_PARTS)
    assert set(np.unique(spread.signs)) == {-1.0, 1.0}


def test_network_check_rejects_a_wrong_strip():
    devices = search.load_devices(device_record())
    design = search.Design(l1=2.6e-9, ct=0.56e-12, lg=7e-9, ls=0.44e-9, cdc=3e-12, rl=32.3, ld=1.45e-9, cl=20e-15)
    frequencies = search.band()
    measured = {"r_strip": 2 * search.STRIPS * design.rl, "s11_db": np.full(11, -11.0), "gain_db": np.full(11, 14.0),
                "s21_db": np.full(11, 11.0)}
    with pytest.raises(RuntimeError, match="strip measures"):
        search.compare_network(measured, design, devices, KIT, frequencies)


def test_wire_loads_come_from_the_netlist(tmp_path):
    wires = tmp_path / "wires.spice"
    wires.write_text(".subckt sopla_wires tn g s d bg rfout vdd vss\nCtn tn vss 15f\nCg g vss 10f\n"
                     "Cs s vss 20f\nCd d vss 25.5f\nCbg bg vss 0.03p\n.ends\n"
                     ".param trim_plate_top    = 4.2f\n.param trim_plate_bottom = 9f\n")
    loads = search.wire_loads(wires)
    assert loads["tn"] == pytest.approx(15e-15, rel=1e-9)
    assert loads["d"] == pytest.approx(25.5e-15, rel=1e-9)
    assert loads["bg"] == pytest.approx(30e-15, rel=1e-9)
    assert loads["trim_plate_bottom"] == pytest.approx(9e-15, rel=1e-9)


def test_missing_wire_load_is_named(tmp_path):
    wires = tmp_path / "wires.spice"
    wires.write_text(".subckt sopla_wires tn g s d rfout vdd vss\nCtn tn vss 15f\nCg g vss 10f\n.ends\n")
    with pytest.raises(ValueError, match="s, d"):
        search.wire_loads(wires)


# ------------------------------------------------------------------ trim ----

def ramp_gains(best):
    """Test-point gains of eight codes whose least gain peaks at code best."""
    codes = np.arange(8, dtype=float)[:, None]
    return np.array([[10.0, 10.5, 11.0]]) - 0.3 * np.abs(codes - best)


@pytest.mark.parametrize("best", [1, 6])
def test_chosen_code_is_the_highest_least_gain(best):
    assert int(search.chosen_codes(ramp_gains(best))) == best
    reversed_codes = ramp_gains(best)[::-1]
    assert int(search.chosen_codes(reversed_codes)) == 7 - best


def test_chosen_code_skips_a_code_outside_the_guard():
    gains = ramp_gains(5)
    gains[5] = [12.0, 13.0, 15.0]     # higher least gain, spread 3 dB
    assert int(search.chosen_codes(gains)) in (4, 6)


def test_chosen_code_with_no_code_in_the_guard_takes_the_least_spread():
    gains = np.array([[10.0, 12.5 + 0.1 * abs(code - 2), 13.0 + 0.1 * abs(code - 2)] for code in range(8)])
    assert int(search.chosen_codes(gains)) == 2


def test_chosen_code_ties_go_to_the_reset_code():
    assert int(search.chosen_codes(np.full((8, 3), 11.0))) == search.TRIM_CODE


@pytest.mark.parametrize("gains", [np.full((7, 3), 11.0), np.full((8, 3), np.nan)])
def test_chosen_code_rejects_bad_gains(gains):
    with pytest.raises(ValueError):
        search.chosen_codes(gains)


def test_interior_margin_by_hand():
    gains = ramp_gains(3)
    # least gains 10 - 0.3 |code - 3|: code 0 at 9.1, code 7 at 8.8, chosen at 10.0
    assert search.interior_margin(gains, 3) == pytest.approx(0.9, abs=1e-12)
    # an end code: minus its step from the code beside it, 9.4 - 9.1 and 9.1 - 8.8
    assert search.interior_margin(gains, 0) == pytest.approx(-0.3, abs=1e-12)
    assert search.interior_margin(gains, 7) == pytest.approx(-0.3, abs=1e-12)
    # an end code that beats its neighbour is still not interior
    steep = ramp_gains(0)
    assert search.interior_margin(steep, 0) == pytest.approx(-0.3, abs=1e-12)


def test_bank_switch_side_from_the_bank_runs():
    # the case's bank: 6.5 um units on switches of 25 ohm on and 12 fF off
    device = search.load_devices(device_record())["tt"]
    assert search.TRIM_SIDE_UM == 6.5
    omega = 2 * math.pi * device.bank_f
    assert device.switch_on == pytest.approx(np.full(2, 1 / 25), rel=1e-9)
    assert device.switch_off == pytest.approx(1j * omega * 12e-15, rel=1e-9)


def load_case():
    """The case's corner at nominal passives, a load design and 4 GHz."""
    spread = search.make_spread(search.load_devices(device_record()), tolerance=False)
    design = search.Design(l1=2e-9, ct=0.5e-12, lg=6e-9, ls=0.4e-9, cdc=3e-12, rl=25.0, ld=1.8e-9, cl=20e-15)
    return spread, design, 4e9, 2 * math.pi * 4e9


def test_trim_codes_add_units_at_node_d():
    spread, design, frequency, omega = load_case()
    wiring = {"bg": 0.0, "plate_top": 3e-15, "plate_bottom": 5e-15}
    low, high = (search.load_admittance([frequency], design, spread, KIT, spread.load_signs, code, wiring)[0, 0, 0]
                 for code in (0, 7))
    unit = 1j * omega * (2e-15 * 6.65 ** 2 + 3e-15)
    on = unit / 25 / (unit + 1 / 25)
    below = 1j * omega * (12e-15 + 5e-15)
    off = unit * below / (unit + below)
    # the units and CL return through the load ground's bond
    cl = 1j * omega * search.mim_at(design.cl, KIT, spread.mims[0])
    bond = search.R_BOND + 1j * omega * search.L_LOAD_BOND
    returned = [1 / (1 / (cl + 7 * unit_state) + bond) for unit_state in (off, on)]
    assert high - low == pytest.approx(returned[1] - returned[0], rel=1e-9)
    with pytest.raises(ValueError):
        search.load_admittance([frequency], design, spread, KIT, spread.load_signs, 8)


def test_picked_gains_are_the_picked_codes_gains():
    # two scenarios and the load spread, each scenario and load on its own code, in both orders
    spread, design, frequency, _ = load_case()
    frequencies = np.array([3.2e9, frequency, 4.7e9])
    solution = search.input_solution(frequencies, design, spread, KIT)
    every = search.code_gains(design, spread, KIT, frequencies, solution)
    loads = len(spread.load_signs)
    for first, second in ((1, 6), (6, 1)):
        picked = np.array([[first, second] * (loads // 2) + [first] * (loads % 2)] * len(spread.corner))
        gains = search.picked_gains(design, spread, KIT, frequencies, solution, picked)
        for (row, load), code in np.ndenumerate(picked):
            assert np.array_equal(gains[row, load], every[code, row, load])
    assert not np.allclose(every[1], every[6])
    only = search.code_gains(design, spread, KIT, frequencies, solution, (search.TRIM_CODE,))
    assert np.array_equal(only[0], every[search.TRIM_CODE])


def test_buffer_through_cc_with_gate_wiring():
    device = search.load_devices(device_record())["tt"]
    frequency = np.array([4e9])
    omega = 2 * math.pi * frequency
    cc = search.coupling_capacitance(KIT)
    # two 22 um MIMs at 2 fF/um2 with 0.15 um of edge growth
    assert cc == pytest.approx(2 * 2e-15 * 22.15 ** 2, rel=1e-9)
    admittance, gain, supply = search.buffer_response(device, KIT, frequency, wire_bg=0.0)
    divider = 1 - 150e-15 / cc
    assert admittance == pytest.approx(1j * omega * 150e-15, rel=1e-9)
    assert gain == pytest.approx(-0.8 * divider, rel=1e-9)
    assert supply == pytest.approx(15e-3, rel=1e-9)
    # 30 fF of wiring on bg joins the gate's own 150 Cc / (Cc - 150) fF
    gate = 150e-15 * cc / (cc - 150e-15) + 30e-15
    admittance, gain, supply = search.buffer_response(device, KIT, frequency, wire_bg=30e-15)
    assert admittance == pytest.approx(1j * omega * cc * gate / (cc + gate), rel=1e-9)
    assert gain == pytest.approx(-0.8 * cc / (cc + gate), rel=1e-9)
    assert supply == pytest.approx(15e-3 / divider * cc / (cc + gate), rel=1e-9)


def test_block_run_outside_the_band_fails():
    record = device_record()
    record["corners"]["tt"]["bank_f"] = [3.3e9, 4.8e9]
    with pytest.raises(ValueError, match="bank run spans"):
        search.load_devices(record)
    record = device_record()
    del record["corners"]["tt"]["buffer_a_vdd"]
    with pytest.raises(ValueError, match="no buffer_a_vdd"):
        search.load_devices(record)
    record = device_record()
    record["corners"]["tt"]["buffer_a_out"] = [[-0.8, 0.0]]
    with pytest.raises(ValueError, match="bad buffer_a_out"):
        search.load_devices(record)


def test_supply_network_from_the_netlist(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("XCD1  vdda vssa sky130_fd_pr__cap_mim_m3_1 w=55 l=55\n"
                       "XCD2  vdda dmpa sky130_fd_pr__cap_mim_m3_1 w=50 l=40\n"
                       "XRD1  dmpa vssa vssa sky130_fd_pr__res_high_po_5p73 l=1\n"
                       "XCD3  vddb vssb sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n"
                       "XCD4  vddb dmpb sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n"
                       "XRD5  dmpb vssb vssa sky130_fd_pr__res_high_po_5p73 l=2\n")
    assert search.supply_network(netlist) == {"direct": ((55.0, 55.0),), "damped": ((50.0, 40.0),),
                                              "strips": (1.0,)}
    assert search.supply_network(netlist, "vddb", "vssb", "dmpb") == {"direct": ((30.0, 30.0),),
                                                                       "damped": ((20.0, 20.0),),
                                                                       "strips": (2.0,)}
    netlist.write_text("XCD3  vdda dmpa sky130_fd_pr__cap_mim_m3_1 w=50 l=40\n")
    with pytest.raises(ValueError, match="no decoupling"):
        search.supply_network(netlist)


def test_load_to_the_board_supply_by_hand():
    """RL, ld and Ld to the board's decoupled supply, a ladder from d, beside CL and the bank on their
    bond."""
    spread, design, frequency, omega = load_case()
    wiring = {"bg": 0.0, "plate_top": 0.0, "plate_bottom": 0.0}
    total = search.load_admittance([frequency], design, spread, KIT, spread.load_signs, 0, wiring)[0, 0, 0]
    buffer_y, _, _, _, off = (value[0, 0] for value in search.blocks(spread, [frequency], wiring))
    length = search.strip_length(design.rl, spread.typical)
    rl = search.strip_resistance(length, spread.typical)
    strip = search.strip_capacitance(length)
    cl = search.mim_at(design.cl, KIT, spread.mims[0])
    coil = search.coil_resistance(design.ld) + 1j * omega * design.ld
    branch = 1 / (rl + 1 / (1j * omega * strip / 2 + 1 / coil))
    # CL and the bank return through the load ground's bond
    bank = 1j * omega * cl + 7 * off
    bond = search.R_BOND + 1j * omega * search.L_LOAD_BOND
    expected = 1j * omega * strip / 2 + buffer_y + branch + 1 / (1 / bank + bond)
    assert total == pytest.approx(expected, rel=1e-9)


def test_trim_side_from_the_netlist(tmp_path):
    netlist = tmp_path / "trim.spice"
    netlist.write_text(".subckt u d t vdd vss\nXC   d   p   sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5\n.ends\n")
    assert search.trim_side(netlist) == 6.5
    netlist.write_text("XC   d   p   sky130_fd_pr__cap_mim_m3_1 w=6.5 l=5\n")
    with pytest.raises(ValueError, match="square"):
        search.trim_side(netlist)
    netlist.write_text("* no unit\n")
    with pytest.raises(ValueError, match="no unit MIM"):
        search.trim_side(netlist)
    with pytest.raises(ValueError, match="cannot read"):
        search.trim_side(tmp_path / "missing.spice")


# ------------------------------------------------------------ Req target ----

def fake_result(target, s11_db):
    design = search.Design(l1=2.6e-9, ct=0.56e-12, lg=7e-9, ls=target * 1e-11, cdc=3e-12, rl=21.1, ld=1.79e-9,
                           cl=5e-15)
    sizes = {"ct_w": 16.54, "ct_l": 16.54, "cdc_w": 30.0, "cdc_l": 49.6, "cl_w": 1.43, "cl_l": 1.43, "rl_l": 1.7}
    figures = search.Figures(s11_db, "tt, mim typ, 4.46 GHz", 9.5, "ss_cold, mim high, 3.10 GHz", 2.5,
                             "ff_hot, mim high", {"tt": s11_db - 2}, {"tt": target}, {"tt": 4}, {"tt": 1.1},
                             {"tt": 12.9})
    return target, sizes, design, figures


def test_one_target_writes_what_the_sweep_writes(monkeypatch):
    # 140 and 130 ohm miss S11, 120 ohm meets every bound, so the sweep takes 120 ohm
    results = {140.0: fake_result(140.0, -6.5), 130.0: fake_result(130.0, -6.8), 120.0: fake_result(120.0, -7.4),
               110.0: fake_result(110.0, -7.9)}
    monkeypatch.setattr(search, "search_target", lambda target, *rest: results[target])
    swept, tried = search.search(None, KIT, search.band(), targets=tuple(results))
    assert swept[0] == 120.0 and len(tried) == 3
    alone, tried = search.search(None, KIT, search.band(), targets=(120.0,))
    assert alone == swept and len(tried) == 1

    texts = [search.values_text(result[2], result[1], result[3], "make search", search.misses(result[3], result[2]),
                                result[0]) for result in (swept, alone)]
    assert texts[0] == texts[1]
    assert ".param search_req_target = 120  $ ohm" in texts[0]
    assert "plan" not in texts[0]

    # where every target misses, the fewest misses and then the least worst S11 win, in both orders
    for order in ((140.0, 130.0), (130.0, 140.0)):
        chosen, _ = search.search(None, KIT, search.band(), targets=order)
        assert chosen[0] == 130.0
    missed = search.values_text(results[140.0][2], results[140.0][1], results[140.0][3], "make search",
                                search.misses(results[140.0][3], results[140.0][2]), 140.0)
    assert "* bounds missed at this Req target: worst S11 above -7.0 dB" in missed


def test_recorded_target_reads_back(tmp_path):
    result = fake_result(97.5, -7.4)
    values = tmp_path / "values.spice"
    values.write_text(search.values_text(result[2], result[1], result[3], "make search", (), result[0]))
    assert search.recorded_target(values) == 97.5
    values.write_text(".param search_s11_db = -6.98\n")
    assert search.recorded_target(values) is None
    values.write_text(".param search_req_target = -100\n")
    with pytest.raises(ValueError, match="positive number of ohm"):
        search.recorded_target(values)
    with pytest.raises(ValueError, match="positive number of ohm, got 'many'"):
        search.checked_target("many")
    with pytest.raises(ValueError, match="cannot read the values"):
        search.recorded_target(tmp_path / "missing.spice")


def test_range_edges_name_the_cdc_range():
    design = fake_result(120.0, -7.4)[2]
    notes = search.range_edges(design)
    assert notes[0].startswith("Cdc sits on the low edge of its 3 to 5 pF range")
    assert search.range_edges(replace(design, cdc=5e-12))[0] == "Cdc sits on the high edge of its 3 to 5 pF range"


def test_values_text_names_the_shortest_strip():
    result = fake_result(120.0, -7.4)
    shortest = dict(result[1], rl_l=search.STRIP_MIN_UM)
    longer = dict(result[1], rl_l=search.STRIP_MIN_UM + 0.5)
    note = "RL sits on its shortest strip"
    assert note in search.values_text(result[2], shortest, result[3], "make search")
    assert note not in search.values_text(result[2], longer, result[3], "make search")


def test_schematic_view_takes_the_buffer_without_paths():
    record = device_record()
    entry = record["corners"]["tt"]
    entry["buffer_schematic_a_out"] = [[-1.6, 0.0] for _ in entry["buffer_schematic_a_out"]]
    device = search.load_devices(record)["tt"]
    frequency = np.array([4e9])
    _, drawn, _ = search.buffer_response(device, KIT, frequency, wire_bg=0.0)
    _, schematic, _ = search.buffer_response(device, KIT, frequency, wire_bg=0.0, schematic=True)
    # the case's drawn buffer gives -0.8 from bg to the load, the schematic's twice that
    assert schematic == pytest.approx(2 * drawn, rel=1e-9)
    del record["corners"]["tt"]["buffer_schematic_f"]
    with pytest.raises(ValueError, match="no buffer_schematic_f; run make char"):
        search.load_devices(record)
