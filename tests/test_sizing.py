"""Sizing equations, table lookups and error paths"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from baogainstage import sizing, tables


# Sizing equations

def test_miller_gm1_counts_cgd6_and_wiring():
    gm1 = sizing.miller_gm1(55e6, 1.0e-12, 50e-15, 30e-15)
    assert gm1 == pytest.approx(2 * math.pi * 55e6 * 1.08e-12, rel=1e-9)
    assert gm1 == pytest.approx(373.2e-6, rel=1e-3)


def test_tail_current_is_twice_gm1_over_gm_id():
    assert sizing.tail_current(375e-6, 10.0) == pytest.approx(75e-6, rel=1e-12)
    assert sizing.tail_current(375e-6, 20.0) == pytest.approx(37.5e-6, rel=1e-12)


def test_slew_rates_and_stage2_condition():
    stage1, stage2 = sizing.slew_rates(75e-6, 300e-6, 1e-12, 2e-12)
    assert stage1 == pytest.approx(75e6)
    assert stage2 == pytest.approx(112.5e6)
    assert sizing.stage2_current_ok(75e-6, 300e-6, 1e-12, 2e-12)
    assert sizing.stage2_current_ok(75e-6, 225e-6, 1e-12, 2e-12)
    assert not sizing.stage2_current_ok(75e-6, 150e-6, 1e-12, 2e-12)


def test_nulling_resistor_value():
    rz = sizing.nulling_resistor(1e-12, 2e-12, 0.5e-12, 3.75e-3)
    assert rz == pytest.approx(4.5e-12 / (3.75e-3 * 1e-12), rel=1e-12)
    assert rz == pytest.approx(1200.0, rel=1e-9)


def test_nulling_resistor_puts_zero_on_p2():
    cc, cl, c1, gm6 = 1e-12, 2e-12, 0.57e-12, 3.65e-3
    rz = sizing.nulling_resistor(cc, cl, c1, gm6)
    p2 = sizing.second_pole_hz(gm6, cc, c1, cl)
    assert sizing.zero_hz(cc, rz, gm6) == pytest.approx(-p2, rel=1e-9)


def test_zero_is_right_half_plane_without_rz():
    assert sizing.zero_hz(1e-12, 0.0, 3.75e-3) == pytest.approx(3.75e-3 / (2 * math.pi * 1e-12))


def test_second_pole_value():
    p2 = sizing.second_pole_hz(3.75e-3, 1e-12, 0.5e-12, 2e-12)
    assert p2 == pytest.approx(3.75e-3 * 1e-12 / (2 * math.pi * 3.5e-24), rel=1e-12)
    assert p2 == pytest.approx(170.5e6, rel=1e-3)


def test_pair_headroom_adds_tail_and_pair():
    assert sizing.pair_headroom(0.15, 0.97) == pytest.approx(1.12)


def test_dr3_margin_value_and_sign():
    margin = sizing.dr3_margin(0.01875, 0.60, 0.55, 0.10)
    assert margin == pytest.approx(0.06875 - 0.15, abs=1e-12)

    # Raise VGS3 and the margin falls; raise VSG2 and it grows
    assert sizing.dr3_margin(0.01875, 0.60, 0.65, 0.10) < margin
    assert sizing.dr3_margin(0.01875, 0.70, 0.55, 0.10) > margin
    assert sizing.dr3_margin(0.01875, 0.60, 0.55, 0.10, guard=0.0) == pytest.approx(0.06875 - 0.10)


def test_source_bulk_voltage_with_linear_body():
    # VSG = 0.40 + 0.2 VSB gives 1.2 VSB = 1.98 - 0.01875 - 0.40
    vsb = sizing.source_bulk_voltage(lambda v: 0.40 + 0.2 * v, 1.98, 0.01875)
    assert vsb == pytest.approx(1.56125 / 1.2, abs=1e-9)
    assert vsb == pytest.approx(1.301042, abs=1e-6)


def test_source_bulk_voltage_with_square_root_body():
    gamma, phi = 0.4, 0.8

    def vsg(vsb):
        return 0.6 + gamma * (math.sqrt(phi + vsb) - math.sqrt(phi))

    # Solve s^2 + gamma s - (VDD - Vin - 0.6 + gamma sqrt(phi) + phi) = 0 with s = sqrt(phi + VSB)
    constant = 1.62 - 0.5 - 0.6 + gamma * math.sqrt(phi) + phi
    root = (-gamma + math.sqrt(gamma ** 2 + 4 * constant)) / 2
    vsb = sizing.source_bulk_voltage(vsg, 1.62, 0.5)
    assert vsb == pytest.approx(root ** 2 - phi, abs=1e-9)
    assert vsb + vsg(vsb) == pytest.approx(1.12, abs=1e-9)


def test_source_bulk_voltage_outside_table_is_unreachable():
    with pytest.raises(sizing.Unreachable, match="above VDD"):
        sizing.source_bulk_voltage(lambda v: 1.2, 1.62, 0.5)
    with pytest.raises(sizing.Unreachable, match="above the tabled"):
        sizing.source_bulk_voltage(lambda v: 0.1, 1.98, 0.0, high=1.5)


def test_dr3_margin_with_body_effect():
    def vsg(vsb):
        return 0.40 + 0.2 * vsb

    # Bulk on VDD: VSG2 = 0.660208, VSD2 = 0.228958, margin = 0.228958 - 0.10 - 0.05
    vsb = sizing.source_bulk_voltage(vsg, 1.98, 0.01875)
    margin = sizing.dr3_margin(0.01875, vsg(vsb), 0.45, 0.10)
    assert vsg(vsb) == pytest.approx(0.660208, abs=1e-6)
    assert margin == pytest.approx(0.078958, abs=1e-6)

    # Bulk on the source loses the 0.26 V that the body effect adds
    flat = sizing.dr3_margin(0.01875, vsg(0.0), 0.45, 0.10)
    assert flat == pytest.approx(-0.18125, abs=1e-9)
    assert margin - flat == pytest.approx(0.2 * vsb, abs=1e-9)


def test_shifted_drain_sits_one_drop_below_the_gate():
    assert sizing.shifted_drain(0.55, 20e-6, 6.3e3) == pytest.approx(0.424, abs=1e-12)
    assert sizing.shifted_drain(0.58, 20e-6, 7.4e3) == pytest.approx(0.432, abs=1e-12)


def test_shifted_drain_rejects_garbled_shift():
    for current, resistance in ((-20e-6, 6.3e3), (0.0, 6.3e3), (20e-6, 0.0), (20e-6, float("nan")),
                                (float("inf"), 6.3e3)):
        with pytest.raises(sizing.SizingError, match="positive current and resistance"):
            sizing.shifted_drain(0.55, current, resistance)


def test_pair_drain_margins_known_answer():
    # x = 0.55 - 20 uA * 6.3 kOhm = 0.424 V, VSD2 = 0.01875 + 0.75 - 0.424 = 0.34475 V
    # d1 = 0.58 - 20 uA * 7.4 kOhm = 0.432 V, VSD1 = 0.33675 V; both against 0.25 + 0.05 V
    margins = sizing.pair_drain_margins(0.01875, 0.75, 0.25, 0.58, 0.55, 20e-6, 7.4e3, 6.3e3)
    assert margins["m2"] == pytest.approx(0.04475, abs=1e-9)
    assert margins["m1"] == pytest.approx(0.03675, abs=1e-9)

    # A shift of twice the drop, one of the wrong sign and none at all all read differently
    assert sizing.drain_margin(0.01875, 0.75, 0.55 - 2 * 0.126, 0.25) == pytest.approx(0.17075, abs=1e-9)
    assert sizing.drain_margin(0.01875, 0.75, 0.55 + 0.126, 0.25) == pytest.approx(-0.20725, abs=1e-9)
    assert sizing.dr3_margin(0.01875, 0.75, 0.55, 0.25) == pytest.approx(-0.08125, abs=1e-9)
    assert sizing.pair_drain_margins(0.01875, 0.75, 0.25, 0.58, 0.55, 20e-6, 7.4e3, 6.3e3,
                                     guard=0.0)["m2"] == pytest.approx(0.09475, abs=1e-9)


def test_pair_drain_margins_keep_each_gate_with_its_own_resistor():
    # Swap the gate voltages, then the resistors; each margin must follow its own pair
    swapped_gates = sizing.pair_drain_margins(0.01875, 0.75, 0.25, 0.55, 0.58, 20e-6, 7.4e3, 6.3e3)
    assert swapped_gates["m1"] == pytest.approx(0.06675, abs=1e-9)
    assert swapped_gates["m2"] == pytest.approx(0.01475, abs=1e-9)
    swapped_resistors = sizing.pair_drain_margins(0.01875, 0.75, 0.25, 0.58, 0.55, 20e-6, 6.3e3, 7.4e3)
    assert swapped_resistors["m1"] == pytest.approx(0.01475, abs=1e-9)
    assert swapped_resistors["m2"] == pytest.approx(0.06675, abs=1e-9)


def test_pair_drain_margin_without_pair_point_fails():
    margins = sizing.pair_drain_margins(0.01875, float("nan"), float("nan"), 0.58, 0.55, 20e-6, 7.4e3, 6.3e3)
    assert math.isnan(margins["m1"]) and math.isnan(margins["m2"])
    assert not sizing.margin_ok(margins["m2"])
    assert sizing.margin_ok(0.0) and not sizing.margin_ok(-1e-6)


def test_worst_margin_in_both_orders():
    assert sizing.worst_margin([("tt", 0.218), ("fs_85", -0.021)]) == ("fs_85", -0.021)
    assert sizing.worst_margin([("fs_85", -0.021), ("tt", 0.218)]) == ("fs_85", -0.021)
    assert sizing.worst_margin([("a", 0.03), ("b", 0.02), ("c", 0.05)]) == ("b", 0.02)


def test_worst_margin_counts_a_missing_margin_as_worst():
    for order in ([("tt", 0.2), ("fs_85", float("nan"))], [("fs_85", float("nan")), ("tt", 0.2)]):
        name, value = sizing.worst_margin(order)
        assert name == "fs_85" and math.isnan(value)
    with pytest.raises(sizing.SizingError, match="no margins"):
        sizing.worst_margin([])
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.worst_margin([("tt", 0.2), ("ff_hot", "many")])
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.worst_margin([("ff_hot", None)])


def test_tap_resistance_of_gain2_tap():
    assert sizing.tap_resistance(6e3, 4, 4) == pytest.approx(12e3)
    assert sizing.tap_resistance(6e3, 2, 6) == pytest.approx(9e3)
    assert sizing.tap_resistance(6e3, 6, 2) == pytest.approx(9e3)


def test_tap_pole():
    assert sizing.pole_hz(12e3, 0.13e-12) == pytest.approx(1 / (2 * math.pi * 12e3 * 0.13e-12))
    assert sizing.pole_hz(12e3, 0.13e-12) == pytest.approx(102.0e6, rel=1e-3)


def test_tap_pole_as_built():
    # 4R || 4R with R = 5.55 kOhm, 120 fF of Cgg halved plus 20 fF
    r_tap = sizing.tap_resistance(5.55e3, 4, 4)
    assert r_tap == pytest.approx(11.1e3)
    assert sizing.pole_hz(r_tap, 120e-15 / 2 + 20e-15) == pytest.approx(179.2e6, rel=1e-3)


def test_exit_status_by_kind_of_miss():
    def check(section, ok, decided_by=""):
        return sizing.Check(section, "ff_hot", "x", ok, decided_by)

    assert sizing.exit_status([]) == 0
    assert sizing.exit_status([check("first cut", False), check("as built", True)]) == 0
    assert sizing.exit_status([check("as built", False, "loop_g1"), check("as built", True)]) == 0
    assert sizing.exit_status([check("first cut", False), check("as built", False)]) == 2
    assert sizing.exit_status([check("as built", False), check("as built", False, "ac_g8")]) == 2


def test_resistor_temperature_factor():
    tc = {"tc1": 0.514e-3, "tc2": 1.22e-6, "tnom": 30.0}
    assert sizing.resistor_temperature_factor(30.0, tc) == pytest.approx(1.0)
    assert sizing.resistor_temperature_factor(85.0, tc) == pytest.approx(1 + 0.514e-3 * 55 + 1.22e-6 * 55 ** 2)
    assert sizing.resistor_temperature_factor(-40.0, tc) < 1.0


def test_beta_multiplier_square_law():
    kp, vt, k, r_b, width = 100e-6, 0.4, 4.0, 10e3, 1.0

    def vsg(density):
        return vt + math.sqrt(2 * density / kp)

    current = sizing.solve_beta_multiplier(vsg, width, k, r_b)
    assert current == pytest.approx(2 * (1 - 1 / math.sqrt(k)) ** 2 / (kp * width * r_b ** 2), rel=1e-6)
    assert current == pytest.approx(50e-6, rel=1e-6)

    # The unit device's gm is 1/R_B for K = 4
    gm = math.sqrt(2 * kp * width * current)
    assert gm * r_b == pytest.approx(1.0, rel=1e-6)

    # Halve R_B and the current goes up four times
    assert sizing.solve_beta_multiplier(vsg, width, k, r_b / 2) == pytest.approx(4 * current, rel=1e-6)


def test_beta_multiplier_without_solution_fails():
    with pytest.raises(sizing.SizingError, match="no solution"):
        sizing.solve_beta_multiplier(lambda density: 0.5, 1.0, 4.0, 10e3)


# Synthetic tables

VGS = np.round(np.arange(0, 1.8 + 1e-9, 0.01), 6)
VDS = np.array([0.2, 0.5, 0.9])
WIDTH = 10.0
THERMAL = {27: 0.02585, -40: 0.02008, 85: 0.03144}
VT_SHIFT = {"tt": {"n": 0.0, "p": 0.0}, "ss": {"n": 0.05, "p": 0.05}, "ff": {"n": -0.05, "p": -0.05},
            "fs": {"n": 0.03, "p": -0.12}, "sf": {"n": -0.03, "p": 0.12}}
DEVICE_MODEL = {
    "nfet_01v8": (0.55, 300e-6), "pfet_01v8": (0.75, 80e-6),
    "nfet_01v8_lvt": (0.42, 300e-6), "pfet_01v8_lvt": (0.45, 90e-6),
}


def ekv_arrays(vt, kp, length, temp):
    """Return table arrays of a long-channel EKV device at width WIDTH."""
    phi = THERMAL[temp]
    slope = 1.3
    x = (VGS - vt) / (2 * slope * phi)
    soft = np.log1p(np.exp(x))
    id_w = 2 * slope * (kp / length) * phi ** 2 * soft ** 2 + 1e-15
    gm_w = 2 * (kp / length) * phi * soft / (1 + np.exp(-x))
    rows = np.ones((VDS.size, 1))
    flat = np.ones(VGS.size)
    cgg = (8e-15 * length * (0.2 + 0.5 / (1 + np.exp(-x))) + 0.3e-15) * WIDTH
    return {
        "vgs": VGS, "vds": VDS, "width": np.array(WIDTH),
        "id_w": rows * id_w, "gm": rows * gm_w * WIDTH, "gds": rows * id_w * WIDTH * 0.05 / length,
        "gm_id": rows * gm_w / id_w, "cgg": rows * cgg, "cgd": rows * flat * 0.25e-15 * WIDTH,
        "cgs": rows * 0.6 * cgg, "vth": rows * flat * vt,
        "vdsat": rows * (2 * slope * phi * soft + 2 * phi),
    }


GAMMA = 0.35
PHI = 0.8
VSB = np.array([0.0, 0.3, 0.6, 0.9, 1.2, 1.5])
RESISTORS = [{"w_um": 1.0, "l_um": 5.0, "ohm": 2003.84}, {"w_um": 1.0, "l_um": 50.0, "ohm": 16621.07},
             {"w_um": 3.0, "l_um": 5.0, "ohm": 677.36}, {"w_um": 3.0, "l_um": 50.0, "ohm": 5546.52},
             {"w_um": 1.41, "l_um": 5.0, "ohm": 1429.43}, {"w_um": 1.41, "l_um": 60.0, "ohm": 14096.31}]


def body_arrays(vt, kp, length, temp, vsb_values=VSB):
    """Stack EKV arrays whose threshold grows with VSB."""
    slices = [ekv_arrays(vt + GAMMA * (math.sqrt(PHI + vsb) - math.sqrt(PHI)), kp, length, temp)
              for vsb in vsb_values]
    arrays = {key: np.stack([item[key] for item in slices]) for key in sizing.QUANTITY_KEYS}
    arrays.update(vgs=VGS, vds=VDS, width=np.array(WIDTH), vsb=np.asarray(vsb_values))
    return arrays


def corner_model(device, process, temp):
    vt, kp = DEVICE_MODEL[device]
    shift = VT_SHIFT[process][tables.DEVICES[device][0]]
    return vt + shift - 0.002 * (temp - 27), kp * (300 / (temp + 273)) ** 1.5


def write_tables(directory, skip=None, points=None):
    points = points or tables.POINTS
    files = []
    for device in DEVICE_MODEL:
        for length in tables.DEVICES[device][1]:
            for point, (process, temp) in points.items():
                name = tables.table_file(device, point, length)
                if name == skip:
                    continue
                np.savez(directory / name, **ekv_arrays(*corner_model(device, process, temp), length, temp))
                files.append({"device": device, "point": point, "length": length, "file": name})

    # Add the body-effect tables of the pair
    body = []
    for point, (process, temp) in points.items():
        name = tables.body_file(tables.BODY_DEVICE, point, tables.BODY_LENGTH)
        if name == skip:
            continue
        np.savez(directory / name, **body_arrays(*corner_model(tables.BODY_DEVICE, process, temp),
                                                 tables.BODY_LENGTH, temp))
        body.append({"device": tables.BODY_DEVICE, "point": point, "length": tables.BODY_LENGTH, "file": name})
    index = {
        "devices": {device: {"polarity": polarity, "lengths_um": list(lengths)}
                    for device, (polarity, lengths) in tables.DEVICES.items()},
        "points": {name: {"process": p, "temp_c": t} for name, (p, t) in points.items()},
        "passives": {
            "res_high_po_rs_ohm_sq": {"nom": 325.0, "high": 370.0, "low": 277.0},
            "cap_mim_m3_1_ca_f_um2": {"nom": 2e-15, "high": 2.23e-15, "low": 1.78e-15},
            "cap_mim_m3_1_dw_um": {"nom": 0.15, "high": 0.245, "low": 0.055},
            "res_high_po_tc": {"tc1": 0.514e-3, "tc2": 1.22e-6, "tnom": 30.0},
        },
        "files": files,
        "body": {"device": tables.BODY_DEVICE, "length_um": tables.BODY_LENGTH, "vsb": VSB.tolist(), "files": body},
        "resistors": {"device": "res_high_po", "point": "tt_27", "entries": RESISTORS},
    }
    (directory / "index.json").write_text(json.dumps(index))
    return directory


def test_lookup_by_gm_id_and_density_round_trip():
    table = sizing.DeviceTable(ekv_arrays(0.45, 90e-6, 0.5, 27), "synthetic")
    point = table.by_gm_id(12.5, 0.5)
    assert point["gm_id"] == pytest.approx(12.5, rel=5e-3)
    again = table.by_density(point["id_w"], 0.5)
    assert again["vgs"] == pytest.approx(point["vgs"], abs=1e-3)
    assert table.by_gm_id(10.0, 0.5)["id_w"] > point["id_w"]

    # Values come back per um of width
    assert point["cgd"] == pytest.approx(0.25e-15, rel=1e-9)


def test_lookup_above_peak_is_unreachable():
    table = sizing.DeviceTable(ekv_arrays(0.45, 90e-6, 0.5, 85), "synthetic")
    peak = table.peak_gm_id(0.5)
    assert peak < 30
    with pytest.raises(sizing.Unreachable, match="above"):
        table.by_gm_id(peak + 1, 0.5)


def test_lookup_interpolates_between_drain_voltages():
    arrays = ekv_arrays(0.45, 90e-6, 0.5, 27)
    arrays["vdsat"] = np.array([[0.1] * VGS.size, [0.2] * VGS.size, [0.6] * VGS.size])
    table = sizing.DeviceTable(arrays, "synthetic")
    assert table.at_vds(0.35)["vdsat"][0] == pytest.approx(0.15)
    assert table.at_vds(0.7)["vdsat"][0] == pytest.approx(0.4)
    assert table.at_vds(0.05)["vdsat"][0] == pytest.approx(0.1)


def test_body_table_interpolates_in_vsb():
    table = sizing.BodyTable(body_arrays(0.45, 90e-6, 1.0, 27), "synthetic")
    density = table.slices[0].by_gm_id(10.0, 0.5)["id_w"]
    flat = table.by_density(density, 0.5, 0.0)["vgs"]
    steep = table.by_density(density, 0.5, 0.6)["vgs"]
    middle = table.by_density(density, 0.5, 0.45)["vgs"]

    # The threshold shift carries into VSG at a fixed density
    assert steep - flat == pytest.approx(GAMMA * (math.sqrt(PHI + 0.6) - math.sqrt(PHI)), abs=2e-3)
    assert middle == pytest.approx(np.interp(0.45, VSB, [table.by_density(density, 0.5, v)["vgs"] for v in VSB]))
    with pytest.raises(sizing.Unreachable, match="VSB 1.600 V outside"):
        table.by_density(density, 0.5, 1.6)


def test_body_table_rejects_bad_vsb_axis():
    arrays = body_arrays(0.45, 90e-6, 1.0, 27)
    arrays["vsb"] = arrays["vsb"][::-1]
    with pytest.raises(sizing.SizingError, match="not increasing"):
        sizing.BodyTable(arrays, "synthetic")


def test_resistance_and_mim_from_tables(tmp_path):
    write_tables(tmp_path)
    loaded = sizing.Tables(tmp_path)

    # Linear in length: 2003.84 + 35/45 of (16621.07 - 2003.84)
    assert loaded.resistance(1.0, 40.0) == pytest.approx(13372.79, abs=0.01)
    assert loaded.resistance(3.0, 50.0) == pytest.approx(5546.52)
    with pytest.raises(sizing.SizingError, match="w = 2 um"):
        loaded.resistance(2.0, 40.0)
    with pytest.raises(sizing.SizingError, match="outside"):
        loaded.resistance(1.0, 60.0)

    # The plate grows by dw on each side
    assert loaded.mim_capacitance(23.5, 23.5, "nom") == pytest.approx(2e-15 * 23.65 ** 2)
    assert loaded.mim_capacitance(23.5, 23.5, "high") == pytest.approx(1.2573e-12, rel=1e-4)


CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"


def netlist_size(cell, name):
    """Return the w and l of one instance line of a netlist in circuits/."""
    for line in (CIRCUITS / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            return float(values["w"]), float(values["l"])
    raise AssertionError(f"{name} is not in circuits/{cell}.spice")


def instances_named(cell, prefix):
    return [line.split()[0] for line in (CIRCUITS / f"{cell}.spice").read_text().splitlines()
            if line.startswith(prefix)]


def test_built_defaults_are_the_netlist_sizes():
    built = sizing.Built()
    assert netlist_size("pga_stage1", "xm1") == netlist_size("pga_stage1", "xm2") == (built.pair_width,
                                                                                      built.pair_length)
    assert netlist_size("pga_stage1", "xm3") == netlist_size("pga_stage1", "xm4") == (built.load_width,
                                                                                      built.load_length)
    assert netlist_size("pga_stage1", "xm5") == (built.tail_width, built.mirror_length)
    assert netlist_size("pga_stage2", "xm6") == (built.m6_width, built.m6_length)
    assert netlist_size("pga_stage2", "xm7") == (built.m7_width, built.mirror_length)
    assert netlist_size("pga_stage2", "xrz") == (built.rz_width, built.rz_length)
    assert netlist_size("pga_stage2", "xcc") == (built.cc_side, built.cc_side)
    assert netlist_size("pga_stage2", "xc6") == (built.bypass_side, built.bypass_side)

    # Both level shifts, each with its own resistor length
    for cell, length in (("pga_stage1", built.shift1_length), ("pga_stage2", built.shift2_length)):
        assert netlist_size(cell, "xmls") == (built.shift_source_width, built.mirror_length)
        assert netlist_size(cell, "xmks") == (built.shift_sink_width, built.shift_sink_length)
        assert netlist_size(cell, "xrls") == (built.shift_width, length)

    # Bias, isolation gate and ladder
    assert netlist_size("pga_bias", "xmp1") == netlist_size("pga_bias", "xmp2a") == (built.core_width,
                                                                                     built.core_length)
    assert len(instances_named("pga_bias", "xmp2")) == built.core_units
    assert netlist_size("pga_bias", "xrb") == (built.rb_width, built.rb_length)
    assert netlist_size("pga_bias", "xmn2") == (built.ng_diode_width, built.shift_sink_length)
    assert netlist_size("pga_bias", "xmp3") == (built.reference_width, built.mirror_length)
    assert netlist_size("pga_pdsw", "xmin") == (built.isolation_n_width, built.isolation_n_length)
    assert netlist_size("pga_pdsw", "xmip") == (built.isolation_p_width, built.isolation_p_length)
    assert netlist_size("pga_ladder", "xr1") == (built.ladder_width, built.ladder_length)
    assert len(instances_named("pga_ladder", "xr")) == built.ladder_units

    # Pin the redesign's values so that a reading slip cannot pass
    assert (built.m6_width, built.m6_length, built.cc_side, built.bypass_side) == (384.0, 0.75, 22.4, 20.0)
    assert (built.rb_width, built.rb_length, built.rz_width, built.rz_length) == (1.41, 57.0, 1.41, 9.0)
    assert (built.shift_width, built.shift1_length, built.shift2_length) == (1.41, 31.0, 26.0)
    assert (built.isolation_n_width, built.isolation_p_width, built.isolation_p_length) == (60.0, 170.0, 0.42)
    assert built.fb_extra == pytest.approx(20e-15)


def test_level_shift_as_built_on_synthetic_tables(tmp_path):
    write_tables(tmp_path)
    loaded = sizing.Tables(tmp_path)
    inputs = sizing.Inputs()
    corner = sizing.CORNERS[0]
    result = sizing.evaluate_built(loaded, inputs, sizing.Built(), corner)

    # 20/10 of the reference and 8/4 of the ng diode, R3 and R6 from the 1.41 um measurements
    assert result["i_shift"] == pytest.approx(2 * result["i_b"], rel=1e-12)
    assert result["i_sink"] == pytest.approx(2 * result["i_b"], rel=1e-12)
    factor = loaded.resistor_factor("nom", 27)
    assert result["r3"] == pytest.approx((1429.43 + 26 / 55 * (14096.31 - 1429.43)) * factor, rel=1e-9)
    assert result["r6"] == pytest.approx((1429.43 + 21 / 55 * (14096.31 - 1429.43)) * factor, rel=1e-9)
    assert result["x"] == pytest.approx(result["vgs6"] - result["i_shift"] * result["r6"], abs=1e-12)
    assert result["d1"] == pytest.approx(result["vgs3"] - result["i_shift"] * result["r3"], abs=1e-12)
    assert result["m2_margin"] == pytest.approx(
        inputs.input_low + result["vsg_low"] - result["x"] - result["vsdsat_low"] - 0.05, abs=1e-12)

    # Ten um more of R6 lowers x and raises only M2's margin, by I_ls times the added resistance
    longer = sizing.evaluate_built(loaded, inputs, sizing.Built(shift2_length=36.0), corner)
    added = 10 / 55 * (14096.31 - 1429.43) * factor * result["i_shift"]
    assert longer["m2_margin"] - result["m2_margin"] == pytest.approx(added, rel=1e-6)
    assert longer["m1_margin"] == pytest.approx(result["m1_margin"], abs=1e-12)


def test_crossings_are_placed_on_table_points(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text('[[corner]]\nname = "fs_hot"\nprocess = "fs"\nvdd = 1.62\ntemp = 85\nres = "low"\n'
                    'cap = "low"\n\n[[corner]]\nname = "sf_cold"\nprocess = "sf"\nvdd = 1.98\ntemp = -40\n'
                    'res = "high"\ncap = "high"\n')
    points = {name: {"process": p, "temp_c": t} for name, (p, t) in tables.POINTS.items()}
    corners = sizing.load_crossings(path, points)
    assert corners == [sizing.Corner("fs_hot", "fs_85", 1.62, 85.0, "low", "low"),
                       sizing.Corner("sf_cold", "sf_m40", 1.98, -40.0, "high", "high")]


def test_every_crossing_of_the_project_has_a_table_point():
    points = {name: {"process": p, "temp_c": t} for name, (p, t) in tables.POINTS.items()}
    corners = sizing.load_crossings(sizing.CROSSINGS_FILE, points)
    assert {corner.point for corner in corners} >= {"fs_85", "fs_m40", "sf_85", "sf_m40"}
    assert "fs_1v62_hot_res_low" in [corner.name for corner in corners]


def test_crossing_without_table_point_fails(tmp_path):
    points = {name: {"process": p, "temp_c": t} for name, (p, t) in tables.POINTS.items()
              if p not in ("fs", "sf")}
    with pytest.raises(sizing.SizingError, match="no process point for the crossings sf_1v62_cold_res_high"):
        sizing.load_crossings(sizing.CROSSINGS_FILE, points)


@pytest.mark.parametrize("text, reason", [
    ('[[corner]]\nname = "a"\nprocess = "fs"\ntemp = 85\nres = "low"\ncap = "low"\n', "KeyError"),
    ('[[corner]]\nname = "a"\nprocess = "fs"\nvdd = 1.62\ntemp = 85\nres = "medium"\ncap = "low"\n',
     "res 'medium'"),
    ('[[corner]]\nname = "a"\nvdd = "low"\n', "KeyError|ValueError"),
    ("[[corner\n", "TOMLDecodeError"),
    ('name = "crossings"\n', "KeyError"),
])
def test_garbled_crossings_fail(tmp_path, text, reason):
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    points = {name: {"process": p, "temp_c": t} for name, (p, t) in tables.POINTS.items()}
    with pytest.raises(sizing.SizingError, match=f"garbled.*({reason})"):
        sizing.load_crossings(path, points)


def test_missing_crossings_file_fails(tmp_path, capsys):
    write_tables(tmp_path)
    assert sizing.main(["--tables", str(tmp_path), "--crossings", str(tmp_path / "absent.toml")]) == 1
    assert "crossings file not found" in capsys.readouterr().err


def test_tables_without_skewed_points_fail(tmp_path, capsys):
    write_tables(tmp_path, points={name: point for name, point in tables.POINTS.items()
                                   if point[0] in ("tt", "ss", "ff")})
    assert sizing.main(["--tables", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "no process point for the crossings" in error and "fs_1v62_hot_res_low (fs at 85 C)" in error


def test_full_run_on_synthetic_tables(tmp_path, capsys):
    write_tables(tmp_path)
    code = sizing.main(["--tables", str(tmp_path), "--verbose"])
    output = capsys.readouterr().out
    assert code in (0, 2)
    assert "not a circuit simulation" in output
    assert "I7 = 2 I5 (recorded failing case)" in output
    assert "First cut: FAIL" in output
    for name in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_cold_low_r"):
        assert f"  {name} " in output
    assert "tap pole" in output

    # The as-built section and a status that matches its misses
    assert "As built at the five corners" in output
    assert "DR3 margin at ff_hot, input 18.75 mV" in output
    assert "top of the range at ss_cold_low_r" in output
    assert (code == 2) == ("FAIL as built" in output)
    assert output.strip().splitlines()[-1].startswith("sizing: ")

    # Both drain margins at every corner and crossing
    assert "VSD2 = Vin + VSG2 - (VGS6 - I_ls R6) and VSD1 = Vin + VSG1 - (VGS3 - I_ls R3)" in output
    for name in ("ss_cold_low_r", "ff_hot_low_vdd", "sf_1v62_cold_res_high", "fs_1v98_hot_res_low"):
        assert f"  {name} " in output


def test_default_output_is_the_summary(tmp_path, capsys):
    write_tables(tmp_path)
    code = sizing.main(["--tables", str(tmp_path)])
    summary = capsys.readouterr().out
    sizing.main(["--tables", str(tmp_path), "--verbose"])
    verbose = capsys.readouterr().out
    lines = summary.strip().splitlines()
    assert len(lines) < 70 < len(verbose.splitlines())
    assert "As built at the five corners" not in summary and "Procedure first cut" not in summary
    assert lines[-1] == verbose.strip().splitlines()[-1]

    # Sizes, a verdict for every check and the bench that decides each miss
    assert "M6 nfet_01v8_lvt 384/0.75" in summary and "R3 1.41 x 31, R6 1.41 x 26 um" in summary
    assert "first cut I7 = 2 I5: FAIL (recorded failing case)" in summary
    for name in (sizing.NAME_M2, sizing.NAME_M1, "p2/GBW >= 2.2", "A0 >= 64.0 dB", "tap pole >= 150 MHz"):
        assert f"  {name}: " in summary
    for line in lines:
        if "missed in the hand calculation at" in line:
            assert "decided on the circuit by " in line
    points = {name: {"process": p, "temp_c": t} for name, (p, t) in tables.POINTS.items()}
    count = len(sizing.load_crossings(sizing.CROSSINGS_FILE, points))
    assert f"{count} crossings: least M2 " in summary
    assert (code == 2) == ("FAIL as built" in summary)


def test_built_option_changes_the_as_built_figures(tmp_path, capsys):
    write_tables(tmp_path)
    sizing.main(["--tables", str(tmp_path), "--verbose"])
    default = capsys.readouterr().out
    sizing.main(["--tables", str(tmp_path), "--verbose", "--built-fb-extra", "200e-15"])
    loaded = capsys.readouterr().out
    assert "Cgg(M1)/2 + 20 fF" in default
    assert "Cgg(M1)/2 + 200 fF" in loaded


# Missing and broken tables

def test_missing_tables_fail_with_build_hint(tmp_path, capsys):
    with pytest.raises(sizing.SizingError, match="python3 -m baogainstage.tables"):
        sizing.Tables(tmp_path / "absent")
    assert sizing.main(["--tables", str(tmp_path / "absent")]) == 1
    assert "gm/ID tables not found" in capsys.readouterr().err


def test_incomplete_tables_fail(tmp_path, capsys):
    write_tables(tmp_path, skip=tables.table_file("nfet_01v8_lvt", "ss_85", 1.0))
    assert sizing.main(["--tables", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "incomplete" in error and "nfet_01v8_lvt ss_85 L=1.0" in error


def test_listed_table_file_missing_fails(tmp_path, capsys):
    write_tables(tmp_path)
    (tmp_path / tables.table_file("pfet_01v8_lvt", "tt_27", 0.5)).unlink()
    assert sizing.main(["--tables", str(tmp_path)]) == 1
    assert "table file missing" in capsys.readouterr().err


def test_garbled_index_fails(tmp_path, capsys):
    (tmp_path / "index.json").write_text("{ not json")
    assert sizing.main(["--tables", str(tmp_path)]) == 1
    assert "not valid JSON" in capsys.readouterr().err


def test_index_without_body_tables_fails(tmp_path, capsys):
    write_tables(tmp_path)
    index = json.loads((tmp_path / "index.json").read_text())
    del index["body"]
    (tmp_path / "index.json").write_text(json.dumps(index))
    assert sizing.main(["--tables", str(tmp_path)]) == 1
    assert "no 'body' entry" in capsys.readouterr().err


def test_garbled_resistor_entry_fails(tmp_path, capsys):
    write_tables(tmp_path)
    index = json.loads((tmp_path / "index.json").read_text())
    index["resistors"]["entries"][0]["ohm"] = "many"
    (tmp_path / "index.json").write_text(json.dumps(index))
    assert sizing.main(["--tables", str(tmp_path)]) == 1
    assert "garbled" in capsys.readouterr().err


def test_missing_body_table_fails(tmp_path, capsys):
    write_tables(tmp_path, skip=tables.body_file("pfet_01v8_lvt", "ff_85", 1.0))
    assert sizing.main(["--tables", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "body-effect tables incomplete" in error and "pfet_01v8_lvt ff_85 L=1.0" in error


# Table builder checks that need no simulator

def test_unset_kit_fails():
    with pytest.raises(tables.TableError, match="PDK_ROOT is not set"):
        tables.kit_paths(None)


def test_wrong_kit_fails(tmp_path, capsys):
    assert tables.main(["--out", str(tmp_path / "out"), "--pdk-root", str(tmp_path / "nokit")]) == 1
    assert "SKY130 kit not found" in capsys.readouterr().err


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(tables.TableError, match="ngspice not found"):
        tables.find_ngspice()


def write_raw(path, names, data):
    header = (f"Title: test\nDate: none\nPlotname: DC transfer characteristic\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(data)}\nVariables:\n")
    header += "".join(f"\t{i}\t{name}\tvoltage\n" for i, name in enumerate(names))
    path.write_bytes(header.encode() + b"Binary:\n" + np.asarray(data, dtype="<f8").tobytes())


def test_read_raw_round_trip(tmp_path):
    path = tmp_path / "sweep.raw"
    write_raw(path, ["v(v-sweep)", "i(@m.xn0.msky130_fd_pr__nfet_01v8[id])"], [[0.0, 1e-9], [0.1, 2e-8], [0.2, 3e-7]])
    raw = tables.read_raw(path)
    assert list(raw) == ["v-sweep", "@m.xn0.msky130_fd_pr__nfet_01v8[id]"]
    assert raw["@m.xn0.msky130_fd_pr__nfet_01v8[id]"].tolist() == [1e-9, 2e-8, 3e-7]


def test_read_raw_without_points_fails(tmp_path):
    path = tmp_path / "empty.raw"
    write_raw(path, ["v(v-sweep)"], np.zeros((0, 1)))
    with pytest.raises(tables.TableError, match="no sweep data"):
        tables.read_raw(path)
    with pytest.raises(tables.TableError, match="no data"):
        tables.read_raw(tmp_path / "absent.raw")


def test_deck_holds_body_and_resistor_instances(tmp_path):
    deck = tmp_path / "tt.sp"
    tables.write_deck(deck, "kit.lib", "tt", [27], [tmp_path / "tt.raw"], resistors=True)
    text = deck.read_text()
    assert "vbp5 bp5 0 1.5" in text
    assert "xb0 dp0 gp 0 bp0 sky130_fd_pr__pfet_01v8_lvt w=10.0 l=1.0" in text
    assert "xr3 nr3 0 0 sky130_fd_pr__res_high_po w=3.0 l=50.0" in text
    assert "xr5 nr5 0 0 sky130_fd_pr__res_high_po w=1.41 l=60.0" in text
    assert text.count(" sky130_fd_pr__pfet_01v8_lvt ") == 4 * 5 + 6 * 5
    assert text.count(" sky130_fd_pr__nfet_01v8_lvt ") == 5 * 5

    # Only the tt deck carries the resistors
    tables.write_deck(deck, "kit.lib", "ss", [-40, 85], [tmp_path / "a.raw", tmp_path / "b.raw"])
    assert "res_high_po" not in deck.read_text()

    # The skewed processes load their own sections of the kit
    tables.write_deck(deck, "kit.lib", "fs", [-40, 85], [tmp_path / "a.raw", tmp_path / "b.raw"])
    assert '.lib "kit.lib" fs' in deck.read_text()


def test_skewed_points_are_tabled():
    assert tables.point_name("fs", 85) == "fs_85" and tables.point_name("sf", -40) == "sf_m40"
    assert sorted(tables.PROCESS_ORDER) == sorted({process for process, _ in tables.POINTS.values()})
    with pytest.raises(tables.TableError, match="no table point for process fs at 27 C"):
        tables.point_name("fs", 27)


def test_resistances_from_currents():
    raw = {"vr0": np.array([-1 / 2000.0] * 3), "vr1": np.array([-1 / 16000.0] * 3),
           "vr2": np.array([-1 / 700.0] * 3), "vr3": np.array([-1 / 5550.0] * 3),
           "vr4": np.array([-1 / 1430.0] * 3), "vr5": np.array([-1 / 14100.0] * 3)}
    entries = tables.resistances(raw)
    assert [(e["w_um"], e["l_um"]) for e in entries] == [(1.0, 5.0), (1.0, 50.0), (3.0, 5.0), (3.0, 50.0),
                                                         (1.41, 5.0), (1.41, 60.0)]
    assert [e["ohm"] for e in entries] == pytest.approx([2000.0, 16000.0, 700.0, 5550.0, 1430.0, 14100.0])
    del raw["vr2"]
    with pytest.raises(tables.TableError, match="no current vr2"):
        tables.resistances(raw)
    raw["vr2"] = np.zeros(3)
    with pytest.raises(tables.TableError, match="w=3.0 l=5.0 returned no current"):
        tables.resistances(raw)


def test_extract_fails_on_missing_vector():
    with pytest.raises(tables.TableError, match="no vector"):
        tables.extract({}, "n0", "nfet_01v8")


def test_read_parameter_evaluates_corner_factor(tmp_path):
    path = tmp_path / "parameters_res_high.spice"
    path.write_text(".param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*45.0} + "
                    "process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)\n")
    assert tables.read_parameter(path, "sw_sky130_fd_pr__res_high_po_rs") == pytest.approx(370.0)
    with pytest.raises(tables.TableError, match="not found"):
        tables.read_parameter(path, "sw_cap_mim_ca")
