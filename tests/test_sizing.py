"""Sizing procedure, check rules, table lookups and error paths"""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from baogainstage import sizing, tables


# Equations

def test_second_pole_value():
    p2 = sizing.second_pole_hz(3.75e-3, 1e-12, 0.5e-12, 2e-12)
    assert p2 == pytest.approx(3.75e-3 * 1e-12 / (2 * math.pi * 3.5e-24), rel=1e-12)
    assert p2 == pytest.approx(170.5e6, rel=1e-3)


def test_tap_resistance_of_gain2_tap():
    # A 1640.87 Ohm unit is two 820.43 Ohm halves of 5.73 x 13.2 um; 8 units above and 8 below give 4 units
    assert sizing.tap_resistance(1640.87, 8, 8) == pytest.approx(6563.48)
    assert sizing.tap_resistance(1640.87, 12, 4) == pytest.approx(4922.61)
    assert sizing.tap_resistance(1640.87, 4, 12) == pytest.approx(4922.61)


def test_tap_pole_known_answer():
    # 6563.5 Ohm with 120 fF of Cgg halved plus 20 fF
    assert sizing.pole_hz(6563.5, 120e-15 / 2 + 20e-15) == pytest.approx(303.1e6, rel=1e-3)


def test_source_bulk_voltage_with_linear_body():
    # VSG = 0.40 + 0.2 VSB gives 1.2 VSB = 1.98 - 0.01875 - 0.40
    vsb = sizing.source_bulk_voltage(lambda v: 0.40 + 0.2 * v, 1.98, 0.01875)
    assert vsb == pytest.approx(1.56125 / 1.2, abs=1e-9)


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
    with pytest.raises(tables.Unreachable, match="above VDD"):
        sizing.source_bulk_voltage(lambda v: 1.2, 1.62, 0.5)
    with pytest.raises(tables.Unreachable, match="above the tabled"):
        sizing.source_bulk_voltage(lambda v: 0.1, 1.98, 0.0, high=1.5)


def test_drain_margin_with_body_effect():
    def vsg(vsb):
        return 0.40 + 0.2 * vsb

    # Bulk on VDD: VSG2 = 0.660208, VSD2 = 0.228958, margin = 0.228958 - 0.10 - 0.05
    vsb = sizing.source_bulk_voltage(vsg, 1.98, 0.01875)
    margin = sizing.drain_margin(0.01875, vsg(vsb), 0.45, 0.10)
    assert margin == pytest.approx(0.078958, abs=1e-6)

    # Bulk on the source loses what the body effect adds
    flat = sizing.drain_margin(0.01875, vsg(0.0), 0.45, 0.10)
    assert flat == pytest.approx(-0.18125, abs=1e-9)
    assert margin - flat == pytest.approx(0.2 * vsb, abs=1e-9)


def test_shifted_drain_sits_one_drop_below_the_gate():
    assert sizing.shifted_drain(0.55, 20e-6, 6.3e3) == pytest.approx(0.424, abs=1e-12)
    for current, resistance in ((-20e-6, 6.3e3), (0.0, 6.3e3), (20e-6, 0.0), (20e-6, float("nan")),
                                (float("inf"), 6.3e3)):
        with pytest.raises(sizing.SizingError, match="positive current and resistance"):
            sizing.shifted_drain(0.55, current, resistance)


def test_diode_drain_adds_the_degeneration_drop():
    # mg = 0.60 + 77 uA x 750 Ohm = 0.65775 V, d1 = mg - 17 uA x 14 kOhm = 0.41975 V
    assert sizing.diode_drain(0.60, 77e-6, 750.0, 17e-6, 14e3) == pytest.approx(0.41975, abs=1e-12)
    assert sizing.diode_drain(0.60, 77e-6, 0.0, 17e-6, 14e3) == pytest.approx(0.362, abs=1e-12)
    for current, degeneration in ((-77e-6, 750.0), (77e-6, -750.0), (77e-6, float("nan"))):
        with pytest.raises(sizing.SizingError, match="source degeneration"):
            sizing.diode_drain(0.60, current, degeneration, 17e-6, 14e3)
    with pytest.raises(sizing.SizingError, match="finite VGS"):
        sizing.diode_drain(float("nan"), 77e-6, 750.0, 17e-6, 14e3)


def test_m4_margin_subtracts_the_degeneration_drop():
    # VDS4 = 0.397 - 77 uA x 750 Ohm = 0.33925 V against 0.10 V + 50 mV
    assert sizing.degenerated_margin(0.397, 77e-6, 750.0, 0.10) == pytest.approx(0.18925, abs=1e-12)
    assert sizing.degenerated_margin(0.397, 77e-6, 1500.0, 0.10) == pytest.approx(0.1315, abs=1e-12)
    with pytest.raises(sizing.SizingError, match="source degeneration"):
        sizing.degenerated_margin(0.397, 77e-6, -750.0, 0.10)
    assert math.isnan(sizing.degenerated_margin(0.397, 77e-6, 750.0, float("nan")))


def test_degenerated_output_conductance():
    # 11.1 uS over 1 + 947 uS x 750 Ohm = 1.71025
    assert sizing.degenerated_gds(11.1e-6, 947e-6, 750.0) == pytest.approx(6.49028e-6, rel=1e-5)
    assert sizing.degenerated_gds(11.1e-6, 947e-6, 0.0) == 11.1e-6
    for gds, gm, degeneration in ((-11.1e-6, 947e-6, 750.0), (11.1e-6, 0.0, 750.0), (11.1e-6, 947e-6, -1.0),
                                  (float("nan"), 947e-6, 750.0)):
        with pytest.raises(sizing.SizingError, match="degenerated output"):
            sizing.degenerated_gds(gds, gm, degeneration)


def test_node_gain_sums_the_conductances():
    # 7.6 + 6.49 + 0.3 uS on x with 598 uS of gm1
    total, gain = sizing.node_gain(598e-6, (7.6e-6, 6.49e-6, 0.3e-6))
    assert total == pytest.approx(14.39e-6, rel=1e-12)
    assert gain == pytest.approx(41.5566, rel=1e-5)
    assert 20 * math.log10(gain) == pytest.approx(32.37, abs=0.01)
    for gm, parts in ((598e-6, ()), (598e-6, (7.6e-6, -6.49e-6)), (598e-6, (7.6e-6, float("nan"))),
                      (0.0, (7.6e-6,)), (598e-6, (7.6e-6, "many"))):
        with pytest.raises(sizing.SizingError, match="conductance budget"):
            sizing.node_gain(gm, parts)


def test_worst_margin_counts_a_missing_margin_as_worst():
    assert sizing.worst_margin([("tt", 0.218), ("fs_85", -0.021)]) == ("fs_85", -0.021)
    assert sizing.worst_margin([("fs_85", -0.021), ("tt", 0.218)]) == ("fs_85", -0.021)
    for order in ([("tt", 0.2), ("fs_85", float("nan"))], [("fs_85", float("nan")), ("tt", 0.2)]):
        name, value = sizing.worst_margin(order)
        assert name == "fs_85" and math.isnan(value)
    with pytest.raises(sizing.SizingError, match="no margins"):
        sizing.worst_margin([])
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.worst_margin([("tt", 0.2), ("ff_hot", "many")])


def test_beta_multiplier_square_law():
    kp, vt, k, r_b, width = 100e-6, 0.4, 4.0, 10e3, 1.0

    def vsg(density):
        return vt + math.sqrt(2 * density / kp)

    current = sizing.solve_beta_multiplier(vsg, width, k, r_b)
    assert current == pytest.approx(2 * (1 - 1 / math.sqrt(k)) ** 2 / (kp * width * r_b ** 2), rel=1e-6)

    # Halve R_B and the current goes up four times
    assert sizing.solve_beta_multiplier(vsg, width, k, r_b / 2) == pytest.approx(4 * current, rel=1e-6)
    with pytest.raises(sizing.SizingError, match="no solution"):
        sizing.solve_beta_multiplier(lambda density: 0.5, 1.0, 4.0, 10e3)


# Check rules

def rule(name):
    [found] = [rule for rule in sizing.RULES if rule.name == name and rule.stage in ("as built", "both")]
    return found


CORNER = {corner.name: corner for corner in sizing.CORNERS + (sizing.CROSSING,)}
CROSSING = sizing.Corner("fs_1v62_hot_res_low", "fs_85", 1.62, 85.0, "low", "low")


def test_tap_pole_rule_fails_below_150_mhz():
    tap = rule("tap pole >= 150 MHz")
    assert tap.where == ("ff_cold",)
    passed = sizing.judge(tap, {"corner": CORNER["ff_cold"], "tap_pole": 151e6})
    failed = sizing.judge(tap, {"corner": CORNER["ff_cold"], "tap_pole": 149e6})
    assert passed.ok and not failed.ok
    assert failed.figure == "149 MHz"

    # loop_g1 decides a miss on the circuit, so it leaves the exit status alone
    assert failed.decided_by == "loop_g1, pm_min at every corner" and sizing.exit_status([failed]) == 0


def test_tap_ratio_rule_against_the_gain2_crossover():
    ratio = rule("tap pole >= 4 times the gain-2 crossover")
    assert ratio.where is None
    assert sizing.judge(ratio, {"corner": CORNER["ff_cold"], "tap_ratio": 4.0}).ok
    failed = sizing.judge(ratio, {"corner": CROSSING, "tap_ratio": 3.9})
    assert not failed.ok and failed.figure == "3.9 times"
    assert failed.decided_by == "loop_g1, pm_min at the crossing (make crossings)"


def test_loop_gain_budget_is_decided_by_loop_g1():
    target = rule(sizing.NAME_A0)
    assert target.where is None and target.limit == 66.0
    assert sizing.judge(target, {"corner": CORNER["tt"], "a0_db": 66.0}).ok
    failed = sizing.judge(target, {"corner": CORNER["ff_hot"], "a0_db": 65.9})
    assert not failed.ok and failed.figure == "65.9 dB"
    assert failed.decided_by == "loop_g1, dc_gain_db at every corner"
    assert "make crossings" in sizing.judge(target, {"corner": CROSSING, "a0_db": 60.0}).decided_by
    assert not sizing.judge(target, {"corner": CORNER["tt"], "a0_db": float("nan")}).ok


def test_upper_limit_rule_and_limit_read_from_the_result():
    m7 = rule("M7 VSD,sat <= 0.2 V")
    assert sizing.judge(m7, {"corner": CORNER["tt"], "vsdsat7": 0.2}).ok
    assert not sizing.judge(m7, {"corner": CORNER["tt"], "vsdsat7": 0.205}).ok

    # The top of the range compares two figures of the same result
    top = rule("top of range VSD,sat5 + VSG <= VDD - 0.5 V")
    check = sizing.judge(top, {"corner": CORNER["ss_cold"], "headroom": 1.15, "headroom_limit": 1.12})
    assert not check.ok and check.figure == "1.150 V against 1.120 V"
    assert check.decided_by == ""


def test_figure_that_could_not_be_computed_fails():
    margin = rule(sizing.NAME_M2)
    check = sizing.judge(margin, {"corner": CORNER["tt"], "m2_margin": float("nan")})
    assert not check.ok and check.figure == "n/a mV"
    with pytest.raises(sizing.SizingError, match="no figure at tt"):
        sizing.judge(margin, {"corner": CORNER["tt"]})

    # A rule with a garbled sense is refused rather than read as an upper limit
    with pytest.raises(sizing.SizingError, match="unknown sense '=>'"):
        sizing.judge(margin._replace(sense="=>"), {"corner": CORNER["tt"], "m2_margin": 0.1})


def test_crossings_are_decided_by_the_crossing_benches():
    margin = rule(sizing.NAME_M1)
    at_corner = sizing.judge(margin, {"corner": CORNER["ff_hot"], "m1_margin": -0.01})
    at_crossing = sizing.judge(margin, {"corner": CROSSING, "m1_margin": -0.01})
    assert at_corner.decided_by.startswith("function at every corner")
    assert "make crossings" in at_crossing.decided_by


def test_rules_apply_where_they_should():
    figures = {rule.key: 0.0 for rule in sizing.RULES}
    figures.update(headroom_limit=1.0, i7_needed=0.0)
    results = [{**figures, "corner": corner} for corner in sizing.CORNERS + (sizing.CROSSING, CROSSING)]
    counts = {}
    for check in sizing.check_all(results, "as built"):
        counts.setdefault(check.name, []).append(check.corner)
    assert counts["tap pole >= 150 MHz"] == ["ff_cold"]
    assert len(counts["tap pole >= 4 times the gain-2 crossover"]) == 7
    assert counts["M5 VSD,sat <= 0.15 V"] == ["ss_cold", "ss_cold_low_r"]
    assert len(counts["p2/GBW >= 2.2"]) == 5 and len(counts["M6 VDS,sat <= 0.12 V"]) == 6
    assert len(counts[sizing.NAME_M2]) == 7 and "DR3 margin" not in counts
    assert len(counts[sizing.NAME_M4]) == len(counts[sizing.NAME_A0]) == 7 and "A0 >= 64.0 dB" not in counts

    # The first cut keeps its own DR3 rule, its 64 dB budget and the tail budget at all six corners
    first = {check.name for check in sizing.check_all(results, "first cut")}
    assert {"DR3 margin", "I7 >= I5 (1 + CL/Cc)", "A0 >= 64.0 dB"} <= first
    assert not {sizing.NAME_M2, sizing.NAME_M4, sizing.NAME_A0} & first


def test_exit_status_by_kind_of_miss():
    def check(ok, decided_by=""):
        return sizing.Check("ff_hot", "x", ok, decided_by)

    assert sizing.exit_status([]) == 0
    assert sizing.exit_status([check(False, "loop_g1"), check(True)]) == 0
    assert sizing.exit_status([check(False), check(False, "ac_g8")]) == 2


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
GAMMA = 0.35
PHI = 0.8
VSB = np.array([0.0, 0.3, 0.6, 0.9, 1.2, 1.5])
RESISTORS = [{"w_um": 1.41, "l_um": 5.0, "ohm": 1429.43}, {"w_um": 1.41, "l_um": 60.0, "ohm": 14096.31},
             {"w_um": 2.85, "l_um": 5.0, "ohm": 712.73}, {"w_um": 2.85, "l_um": 10.0, "ohm": 1282.23},
             {"w_um": 5.73, "l_um": 5.0, "ohm": 355.97}, {"w_um": 5.73, "l_um": 50.0, "ohm": 2904.86}]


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


def body_arrays(vt, kp, length, temp, vsb_values=VSB):
    """Stack EKV arrays whose threshold grows with VSB."""
    slices = [ekv_arrays(vt + GAMMA * (math.sqrt(PHI + vsb) - math.sqrt(PHI)), kp, length, temp)
              for vsb in vsb_values]
    arrays = {key: np.stack([item[key] for item in slices]) for key in tables.QUANTITIES}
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


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    return write_tables(tmp_path_factory.mktemp("tables"))


@pytest.fixture(scope="module")
def loaded(synthetic):
    return tables.TableSet(synthetic)


def test_lookup_by_gm_id_and_density_round_trip():
    table = tables.DeviceTable(ekv_arrays(0.45, 90e-6, 0.5, 27), "synthetic")
    point = table.by_gm_id(12.5, 0.5)
    assert point["gm_id"] == pytest.approx(12.5, rel=5e-3)
    again = table.by_density(point["id_w"], 0.5)
    assert again["vgs"] == pytest.approx(point["vgs"], abs=1e-3)
    assert table.by_gm_id(10.0, 0.5)["id_w"] > point["id_w"]

    # Values come back per um of width
    assert point["cgd"] * 1e15 == pytest.approx(0.25, rel=1e-9)


def test_lookup_above_peak_is_unreachable():
    table = tables.DeviceTable(ekv_arrays(0.45, 90e-6, 0.5, 85), "synthetic")
    peak = table.at_vds(0.5)["gm_id"].max()
    assert peak < 30
    with pytest.raises(tables.Unreachable, match="outside the table"):
        table.by_gm_id(peak + 1, 0.5)
    with pytest.raises(tables.Unreachable, match="uA/um outside the table"):
        table.by_density(1.0, 0.5)


def test_lookup_interpolates_between_drain_voltages():
    arrays = ekv_arrays(0.45, 90e-6, 0.5, 27)
    arrays["vdsat"] = np.array([[0.1] * VGS.size, [0.2] * VGS.size, [0.6] * VGS.size])
    table = tables.DeviceTable(arrays, "synthetic")
    assert table.at_vds(0.35)["vdsat"][0] == pytest.approx(0.15)
    assert table.at_vds(0.7)["vdsat"][0] == pytest.approx(0.4)
    assert table.at_vds(0.05)["vdsat"][0] == pytest.approx(0.1)


def test_body_table_interpolates_in_vsb():
    table = tables.BodyTable(body_arrays(0.45, 90e-6, 1.0, 27), "synthetic")
    density = table.slices[0].by_gm_id(10.0, 0.5)["id_w"]
    flat = table.by_density(density, 0.5, 0.0)["vgs"]
    steep = table.by_density(density, 0.5, 0.6)["vgs"]

    # The threshold shift carries into VSG at a fixed density
    assert steep - flat == pytest.approx(GAMMA * (math.sqrt(PHI + 0.6) - math.sqrt(PHI)), abs=2e-3)
    with pytest.raises(tables.Unreachable, match="VSB 1.600 V outside"):
        table.by_density(density, 0.5, 1.6)

    # A reversed VSB axis is refused
    arrays = body_arrays(0.45, 90e-6, 1.0, 27)
    arrays["vsb"] = arrays["vsb"][::-1]
    with pytest.raises(tables.TableError, match="not increasing"):
        tables.BodyTable(arrays, "synthetic")


def test_resistance_and_mim_from_tables(loaded):
    # Linear in length: 355.97 + 8.2/45 of (2904.86 - 355.97), scaled by sheet and temperature
    assert loaded.resistance(5.73, 13.2) == pytest.approx(820.43, abs=0.01)
    factor = loaded.resistor_factor("low", -40)
    assert factor == pytest.approx(277.0 / 325.0 * (1 + 0.514e-3 * -70 + 1.22e-6 * 4900)
                                   / (1 + 0.514e-3 * -3 + 1.22e-6 * 9))
    assert loaded.resistance(5.73, 13.2, "low", -40) == pytest.approx(820.43 * factor, abs=0.01)
    with pytest.raises(tables.TableError, match="w = 3 um"):
        loaded.resistance(3.0, 40.0)
    with pytest.raises(tables.TableError, match="outside"):
        loaded.resistance(1.41, 70.0)

    # The plate grows by dw on each side
    assert loaded.mim_capacitance(23.5, "nom") * 1e15 == pytest.approx(2 * 23.65 ** 2)


# Procedure on synthetic tables

def test_first_cut_procedure(loaded):
    design = sizing.size(loaded, 4.0)
    assert not design.failure

    # gm1 is sized on Cc + Cgd6 + wiring and I5 = 2 gm1/(gm/ID), so Cgd6 raises it above the first pass
    assert design.gm1 == pytest.approx(2 * math.pi * 55e6 * (1e-12 + design.cgd6 + 30e-15), rel=1e-6)
    assert design.gm1 > design.gm1_start and design.cgd6 > 0
    assert design.i5 == pytest.approx(2 * design.gm1 / 10.0) and design.i7 == pytest.approx(4 * design.i5)

    # Rz places the zero on p2: 1/(Cc (1/gm6 - Rz)) = -p2
    zero = 1 / (2 * math.pi * design.cc * (1 / design.gm6 - design.rz))
    assert zero == pytest.approx(-sizing.second_pole_hz(design.gm6, design.cc, design.c1, sizing.CL), rel=1e-9)

    # Every first-cut rule finds its figure at the corners and the tt check follows the stage-2 condition
    results = [sizing.evaluate(loaded, design, corner) for corner in sizing.CORNERS + (sizing.CROSSING,)]
    checks = sizing.check_all(results, "first cut")
    [stage2] = [check for check in checks if check.name == "I7 >= I5 (1 + CL/Cc)"]
    assert stage2.ok == (design.i7 >= design.i5 * (1 + sizing.CL / design.cc))
    assert len(checks) == 1 + 5 * 3 + 6 * 5 + 1 + 6


def test_tap_pole_as_built(loaded):
    built = sizing.built_sizes()
    result = sizing.evaluate_built(loaded, built, sizing.CORNERS[0])

    # Each unit is two 5.73 x 13.2 um halves, the gain-2 tap sees 8 units parallel 8 units
    assert (built.ladder_width, built.ladder_length) == (5.73, 13.2)
    assert result["r_unit"] == pytest.approx(2 * 820.4344, rel=1e-9)
    assert result["r_tap"] == pytest.approx(6563.48, abs=0.01)

    # C_fb is half the Cgg of M1, at its own operating point with the input at 0.1 V, plus 20 fF
    body = loaded.device(tables.BODY_DEVICE, "tt_27", tables.BODY_LENGTH, body=True)
    m1 = sizing.pair_point(body, result["i5"] / 2 / built.pair_width, sizing.VDS_PAIR, 1.8, 0.1)
    assert result["c_fb"] * 1e15 == pytest.approx(m1["cgg"] * built.pair_width / 2 * 1e15 + 20, rel=1e-12)
    assert result["tap_pole"] == pytest.approx(1 / (2 * math.pi * result["r_tap"] * result["c_fb"]), rel=1e-12)
    assert result["tap_ratio"] == pytest.approx(result["tap_pole"] / (result["gbw"] / 2), rel=1e-12)

    # Extra capacitance on fb lowers the pole, and a tap nearer ref lowers R_tap
    heavier = sizing.evaluate_built(loaded, sizing.built_sizes(fb_extra=120e-15), sizing.CORNERS[0])
    assert (heavier["c_fb"] - result["c_fb"]) * 1e15 == pytest.approx(100)
    assert heavier["tap_pole"] < result["tap_pole"]
    lower = sizing.evaluate_built(loaded, sizing.built_sizes(tap2_units=4), sizing.CORNERS[0])
    assert lower["r_tap"] == pytest.approx(3 * result["r_unit"], rel=1e-12)
    with pytest.raises(sizing.SizingError, match="inside the ladder"):
        sizing.built_sizes(tap2_units=16)


def test_level_shift_as_built(loaded):
    corner = sizing.CORNERS[0]
    result = sizing.evaluate_built(loaded, sizing.built_sizes(), corner)

    # The 52/2 sources copy the 10/1 reference's VSG, so their current comes from the L = 2 table
    mirror = loaded.device(sizing.TAIL, "tt_27", 1.0)
    density = result["i_b"] / 10.0
    vsg = mirror.by_density(density, mirror.by_density(density, sizing.VDS_M7)["vgs"])["vgs"]
    source = loaded.device(sizing.TAIL, "tt_27", 2.0).by_vgs(vsg, sizing.VDS_M7)
    assert result["i_shift"] == pytest.approx(52 * source["id_w"], rel=1e-12)
    assert result["i3"] == pytest.approx(result["i5"] / 2 + result["i_shift"], rel=1e-12)

    # R3, R6 and Rs from the 1.41 and 2.85 um measurements
    assert result["r3"] == pytest.approx(14096.31, rel=1e-9)
    assert result["r6"] == pytest.approx(1429.43 + 25 / 55 * (14096.31 - 1429.43), rel=1e-9)
    assert result["rs"] == pytest.approx(712.73 + 0.3 / 5 * (1282.23 - 712.73), rel=1e-9)

    # d1 carries the degeneration drop of the mirror current, x carries none
    assert result["d1"] == pytest.approx(result["vgs3"] + result["i3"] * result["rs"]
                                         - result["i_shift"] * result["r3"], abs=1e-12)
    assert result["x"] == pytest.approx(result["vgs6"] - result["i_shift"] * result["r6"], abs=1e-12)
    assert result["m2_margin"] == pytest.approx(
        sizing.INPUT_LOW + result["vsg_low"] - result["x"] - result["vsdsat_low"] - 0.05, abs=1e-12)
    assert result["m4_margin"] == pytest.approx(
        result["x_top"] - result["i3"] * result["rs"] - result["vdsat4"] - 0.05, abs=1e-12)
    assert result["x_top"] <= result["x_budget"] <= result["x"]

    # Ten um more of R6 lowers x, raises M2's margin and lowers M4's, by I_ls times the added resistance
    longer = sizing.evaluate_built(loaded, sizing.built_sizes(shift2_length=40.0), corner)
    added = 10 / 55 * (14096.31 - 1429.43) * result["i_shift"]
    assert longer["m2_margin"] - result["m2_margin"] == pytest.approx(added, rel=1e-6)
    assert longer["m4_margin"] < result["m4_margin"] - 0.5 * added
    assert longer["m1_margin"] == pytest.approx(result["m1_margin"], abs=1e-12)

    # A longer Rs lowers M1's margin by the added drop of I3
    degenerated = sizing.evaluate_built(loaded, sizing.built_sizes(degeneration_length=10.0), corner)
    assert degenerated["m1_margin"] < result["m1_margin"] - 0.5 * 4.7 / 5 * (1282.23 - 712.73) * result["i3"]


def test_conductance_budget_as_built(loaded):
    result = sizing.evaluate_built(loaded, sizing.built_sizes(), sizing.CORNERS[0])

    # G_x holds the pair, M4 divided by 1 + gm4 Rs and the shift source
    assert result["g_m4_out"] == pytest.approx(result["g_m4"] / (1 + result["gm_rs"]), rel=1e-12)
    assert result["g_x"] == pytest.approx(result["g_pair"] + result["g_m4_out"] + result["g_source"], rel=1e-12)
    assert result["g_vo"] == pytest.approx(result["g_m6"] + result["g_m7"] + result["g_ladder"], rel=1e-12)
    assert result["g_ladder"] == pytest.approx(1 / (16 * result["r_unit"]), rel=1e-12)
    assert result["a1_db"] == pytest.approx(20 * math.log10(result["gm1_budget"] / result["g_x"]), abs=1e-9)
    assert result["a2_db"] == pytest.approx(20 * math.log10(result["gm6_budget"] / result["g_vo"]), abs=1e-9)
    assert result["a0_db"] == pytest.approx(result["a1_db"] + result["a2_db"], abs=1e-9)

    # A wider, shorter Rs degenerates M4 less, so more of its gds reaches x
    flat = sizing.evaluate_built(loaded, sizing.built_sizes(degeneration_width=5.73, degeneration_length=5.0),
                                 sizing.CORNERS[0])
    assert flat["gm_rs"] < result["gm_rs"] and flat["g_m4_out"] > result["g_m4_out"]


CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"


def instances(cell):
    """Return the name, w and l of every instance line of a netlist in circuits/."""
    found = {}
    for line in (CIRCUITS / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            values = dict(word.split("=", 1) for word in words if "=" in word)
            model = [word for word in words[1:] if "=" not in word][-1]
            found[words[0]] = (model, float(values.get("w", "nan")), float(values.get("l", "nan")))
    return found


def nodes(cell):
    """Return the nodes of every instance line of a netlist in circuits/."""
    found = {}
    for line in (CIRCUITS / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            found[words[0]] = [word for word in words[1:] if "=" not in word][:-1]
    return found


def size_of(cell, name):
    _, width, length = instances(cell)[name]
    return width, length


def test_built_defaults_are_the_netlist_sizes():
    b = sizing.built_sizes()
    assert size_of("pga_stage1", "xm1") == size_of("pga_stage1", "xm2") == (b.pair_width, b.pair_length)
    assert size_of("pga_stage1", "xm3") == size_of("pga_stage1", "xm4") == (b.load_width, b.load_length)
    assert size_of("pga_stage1", "xm5") == (b.tail_width, b.mirror_length)
    assert size_of("pga_stage2", "xm6") == (b.m6_width, b.m6_length)
    assert size_of("pga_stage2", "xm7") == (b.m7_width, b.mirror_length)
    assert size_of("pga_stage2", "xrz") == (b.rz_width, b.rz_length)
    assert size_of("pga_stage2", "xcc") == (b.cc_side, b.cc_side)
    assert size_of("pga_stage2", "xc6") == (b.bypass_side, b.bypass_side)
    assert size_of("pga_stage1", "xc3") == (b.mirror_bypass_side, b.mirror_bypass_side)

    # Both level shifts, each with its own resistor length, and the mirror's degeneration
    for cell, length in (("pga_stage1", b.shift1_length), ("pga_stage2", b.shift2_length)):
        assert size_of(cell, "xmls") == (b.shift_source_width, b.shift_source_length)
        assert size_of(cell, "xrls") == (b.shift_width, length)
    assert size_of("pga_stage1", "xrs3") == size_of("pga_stage1", "xrs4") == (b.degeneration_width,
                                                                              b.degeneration_length)

    # Bias and isolation gate
    assert size_of("pga_bias", "xmp1") == size_of("pga_bias", "xmp2a") == (b.core_width, b.core_length)
    assert len([name for name in instances("pga_bias") if name.startswith("xmp2")]) == b.core_units
    assert size_of("pga_bias", "xrb") == (b.rb_width, b.rb_length)
    assert size_of("pga_bias", "xmp3") == (b.reference_width, b.mirror_length)
    assert size_of("pga_pdsw", "xmin") == (b.isolation_n_width, b.isolation_n_length)
    assert size_of("pga_pdsw", "xmip") == (b.isolation_p_width, b.isolation_p_length)


def test_built_topology_is_the_netlist_topology():
    stage1, stage2 = nodes("pga_stage1"), nodes("pga_stage2")

    # M3 and M4 each stand on their own Rs to vss
    assert stage1["xm3"][:2] == ["d1", "mg"] and stage1["xm4"][:2] == ["x", "mg"]
    assert stage1["xm3"][2] != stage1["xm4"][2]
    for mirror, resistor in (("xm3", "xrs3"), ("xm4", "xrs4")):
        assert stage1[mirror][2] != "vss" and stage1[mirror][3] == "vss"
        assert stage1[resistor][:2] == [stage1[mirror][2], "vss"]

    # The shift sources feed mg and xg from pb, and no sink is left at d1 or x
    assert stage1["xmls"][:3] == ["mg", "pb", "vdd"] and stage1["xrls"][:2] == ["mg", "d1"]
    assert stage2["xmls"][:3] == ["xg", "pb", "vdd"] and stage2["xrls"][:2] == ["xg", "x"]
    nmos = [name for cell in ("pga_stage1", "pga_stage2") for name, (model, _, _) in instances(cell).items()
            if "nfet" in model]
    assert sorted(nmos) == ["xm3", "xm4", "xm6"]


def test_built_ladder_is_the_netlist_ladder():
    b = sizing.built_sizes()
    resistors = [(width, length) for model, width, length in instances("pga_ladder").values()
                 if model.endswith("res_high_po")]
    assert resistors == [(b.ladder_width, b.ladder_length)] * (b.ladder_units * b.ladder_halves)


# Crossings

POINTS = {name: {"process": p, "temp_c": t} for name, (p, t) in tables.POINTS.items()}


def test_crossings_are_placed_on_table_points(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text('[[corner]]\nname = "fs_hot"\nprocess = "fs"\nvdd = 1.62\ntemp = 85\nres = "low"\n'
                    'cap = "low"\n\n[[corner]]\nname = "sf_cold"\nprocess = "sf"\nvdd = 1.98\ntemp = -40\n'
                    'res = "high"\ncap = "high"\n')
    assert sizing.load_crossings(path, POINTS) == [sizing.Corner("fs_hot", "fs_85", 1.62, 85.0, "low", "low"),
                                                   sizing.Corner("sf_cold", "sf_m40", 1.98, -40.0, "high", "high")]


def test_every_crossing_of_the_project_has_a_table_point():
    corners = sizing.load_crossings(sizing.CROSSINGS_FILE, POINTS)
    assert {corner.point for corner in corners} >= {"fs_85", "fs_m40", "sf_85", "sf_m40"}
    points = {name: point for name, point in POINTS.items() if point["process"] not in ("fs", "sf")}
    with pytest.raises(sizing.SizingError, match="no process point for the crossings sf_1v62_cold_res_high"):
        sizing.load_crossings(sizing.CROSSINGS_FILE, points)


@pytest.mark.parametrize("text, reason", [
    ('[[corner]]\nname = "a"\nprocess = "fs"\ntemp = 85\nres = "low"\ncap = "low"\n', "KeyError"),
    ('[[corner]]\nname = "a"\nprocess = "fs"\nvdd = 1.62\ntemp = 85\nres = "medium"\ncap = "low"\n',
     "res 'medium'"),
    ("[[corner\n", "TOMLDecodeError"),
    ('name = "crossings"\n', "KeyError"),
])
def test_garbled_crossings_fail(tmp_path, text, reason):
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=f"garbled.*({reason})"):
        sizing.load_crossings(path, POINTS)


# Whole runs on synthetic tables

def summary_rows(output, heading):
    """Return the table of a summary whose heading line holds heading, as {corner: [figures]}."""
    lines = output.splitlines()
    start = next(index for index, line in enumerate(lines) if heading in line and line.split()[0] == "corner")
    width = len(lines[start + 1].split())
    rows = {}
    for line in lines[start + 1:]:
        words = line.split()
        if len(words) != width or not all(re.fullmatch(r"[-+\d.]+", word) for word in words[1:]):
            break
        rows[words[0]] = [float(word) for word in words[1:]]
    return rows


def tap_rows(output):
    """Return the tap-pole table of a summary as {corner: (MHz, ratio)}."""
    return {name: (row[3], row[5]) for name, row in summary_rows(output, "R_tap kOhm").items()}


def test_full_run_checks_the_tap_pole_at_every_corner(synthetic, capsys):
    code = sizing.main(["--tables", str(synthetic)])
    output = capsys.readouterr().out
    assert code in (0, 2)
    assert (code == 2) == ("FAIL as built" in output)

    # A tap-pole row for each corner and crossing, 150 MHz judged at ff_cold and the ratio everywhere
    names = [corner.name for corner in sizing.CORNERS + (sizing.CROSSING,)]
    names += [corner.name for corner in sizing.load_crossings(sizing.CROSSINGS_FILE, POINTS)]
    rows = tap_rows(output)
    assert list(rows) == names
    above = int(rows["ff_cold"][0] >= 150)
    assert re.search(rf"(pass|miss)  tap pole >= 150 MHz: {above} of 1", output)
    ratios = sum(ratio >= 4 for _, ratio in rows.values())
    assert re.search(rf"(pass|miss)  tap pole >= 4 times the gain-2 crossover: {ratios} of {len(names)}", output)

    # The least pole names a corner whose row shows the lowest figure
    least, corner = re.search(r"least tap pole (\d+) MHz at (\w+),", output).groups()
    assert float(least) == rows[corner][0] == min(pole for pole, _ in rows.values())


def test_full_run_prints_the_conductance_budget(synthetic, capsys):
    sizing.main(["--tables", str(synthetic)])
    output = capsys.readouterr().out
    names = [corner.name for corner in sizing.CORNERS + (sizing.CROSSING,)]
    names += [corner.name for corner in sizing.load_crossings(sizing.CROSSINGS_FILE, POINTS)]

    # Both nodes at every corner and crossing, each total the sum of its printed parts
    at_x, at_vo = summary_rows(output, "G_x"), summary_rows(output, "G_vo")
    assert list(at_x) == list(at_vo) == names
    for name in names:
        pair, m4, gm_rs, m4_out, source, g_x, _, a1 = at_x[name]
        m6, m7, ladder, g_vo, _, a2, a0 = at_vo[name]
        assert m4_out == pytest.approx(m4 / (1 + gm_rs), abs=0.02 + 0.01 * m4)
        assert g_x == pytest.approx(pair + m4_out + source, abs=0.02)
        assert g_vo == pytest.approx(m6 + m7 + ladder, abs=0.2)
        assert a0 == pytest.approx(a1 + a2, abs=0.15)

    # The least A0 names the corner of the lowest row, and the 66 dB budget is judged everywhere
    least, corner = re.search(r"least A0 ([\d.]+) dB at (\w+)", output).groups()
    assert float(least) == at_vo[corner][6] == min(row[6] for row in at_vo.values())
    assert re.search(rf"(pass|miss)  {re.escape(sizing.NAME_A0)}: \d+ of {len(names)}", output)


def test_heavy_fb_misses_the_tap_pole_budget(synthetic, capsys):
    code = sizing.main(["--tables", str(synthetic), "--built-fb-extra", "1e-12"])
    output = capsys.readouterr().out
    assert tap_rows(output)["ff_cold"][0] < 150
    assert re.search(r"(miss|FAIL)  tap pole >= 150 MHz: 0 of 1", output)
    assert re.search(r"missed in the hand calculation at ff_cold \(\d+ MHz\); decided on the circuit by "
                     r"loop_g1, pm_min at every corner", output)
    assert "FAIL as built: tap pole" not in output
    assert (code == 2) == ("FAIL as built" in output)


def test_tail_budget_miss_sets_the_exit_status(synthetic, capsys):
    # A quarter of the tail width runs M5 at four times the density, beyond its VSD,sat budget
    code = sizing.main(["--tables", str(synthetic), "--built-tail-width", "20", "--verbose"])
    output = capsys.readouterr().out
    assert code == 2
    assert "FAIL as built: M5 VSD,sat <= 0.15 V at ss_cold" in output
    assert output.strip().splitlines()[-1].startswith("sizing: FAIL")

    # The verbose dump carries every stage
    for title in ("First cut, I7 = 2 I5", "First cut, I7 = 4 I5", "As built"):
        assert f"\n{title}\n" in output


# Missing and broken tables

def test_missing_tables_fail_with_build_hint(tmp_path, capsys):
    with pytest.raises(tables.TableError, match="python3 -m baogainstage.tables"):
        tables.TableSet(tmp_path / "absent")
    assert sizing.main(["--tables", str(tmp_path / "absent")]) == 1
    assert "gm/ID tables not found" in capsys.readouterr().err


def test_missing_crossings_file_fails(synthetic, tmp_path, capsys):
    assert sizing.main(["--tables", str(synthetic), "--crossings", str(tmp_path / "absent.toml")]) == 1
    assert "crossings file not found" in capsys.readouterr().err


def test_tables_without_skewed_points_fail(tmp_path, capsys):
    write_tables(tmp_path, points={name: point for name, point in tables.POINTS.items()
                                   if point[0] in ("tt", "ss", "ff")})
    assert sizing.main(["--tables", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "no process point for the crossings" in error and "fs_1v62_hot_res_low (fs at 85 C)" in error


@pytest.mark.parametrize("skip, message", [
    (tables.table_file("nfet_01v8_lvt", "ss_85", 1.0), "gm/ID tables incomplete, missing nfet_01v8_lvt ss_85 L=1.0"),
    (tables.body_file("pfet_01v8_lvt", "ff_85", 1.5), "body-effect tables incomplete, missing pfet_01v8_lvt ff_85"),
])
def test_incomplete_tables_fail(tmp_path, capsys, skip, message):
    write_tables(tmp_path, skip=skip)
    assert sizing.main(["--tables", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_listed_table_file_missing_fails(tmp_path, capsys):
    write_tables(tmp_path)
    (tmp_path / tables.table_file("pfet_01v8_lvt", "tt_27", 0.5)).unlink()
    assert sizing.main(["--tables", str(tmp_path)]) == 1
    assert "table file missing" in capsys.readouterr().err


def drop_body(index):
    del index["body"]


def garble_resistor(index):
    index["resistors"]["entries"][0]["ohm"] = "many"


def drop_tnom(index):
    del index["passives"]["res_high_po_tc"]["tnom"]


@pytest.mark.parametrize("damage, message", [(drop_body, "no 'body' entry"), (garble_resistor, "garbled"),
                                             (drop_tnom, "garbled")])
def test_garbled_index_fails(synthetic, tmp_path, capsys, damage, message):
    index = json.loads((synthetic / "index.json").read_text())
    damage(index)
    (tmp_path / "index.json").write_text(json.dumps(index))
    assert sizing.main(["--tables", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_index_that_is_not_json_fails(tmp_path, capsys):
    (tmp_path / "index.json").write_text("{ not json")
    assert sizing.main(["--tables", str(tmp_path)]) == 1
    assert "not valid JSON" in capsys.readouterr().err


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
    assert "xb0 dp0 gp 0 bp0 sky130_fd_pr__pfet_01v8_lvt w=10.0 l=1.5" in text
    assert "xr1 nr1 0 0 sky130_fd_pr__res_high_po w=1.41 l=60.0" in text
    assert "xr2 nr2 0 0 sky130_fd_pr__res_high_po w=2.85 l=5.0" in text
    assert "xr5 nr5 0 0 sky130_fd_pr__res_high_po w=5.73 l=50.0" in text
    assert text.count(" sky130_fd_pr__pfet_01v8_lvt ") == 5 * 5 + 6 * 5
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
    ohms = [1430.0, 14100.0, 713.0, 1282.0, 356.0, 2905.0]
    raw = {f"vr{index}": np.array([-1 / ohm] * 3) for index, ohm in enumerate(ohms)}
    entries = tables.resistances(raw)
    assert [(e["w_um"], e["l_um"]) for e in entries] == [(1.41, 5.0), (1.41, 60.0), (2.85, 5.0), (2.85, 10.0),
                                                         (5.73, 5.0), (5.73, 50.0)]
    assert [e["ohm"] for e in entries] == pytest.approx(ohms)
    del raw["vr4"]
    with pytest.raises(tables.TableError, match="no current vr4"):
        tables.resistances(raw)
    raw["vr4"] = np.zeros(3)
    with pytest.raises(tables.TableError, match="w=5.73 l=5.0 returned no current"):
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
