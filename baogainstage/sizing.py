"""Two-stage Miller first cut from gm/ID tables"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

TWO_PI = 2.0 * math.pi
BUILD_HINT = "build them with: python3 -m baogainstage.tables --out build/tables"


class SizingError(Exception):
    pass


# Sizing equations

def miller_gm1(gbw_hz, cc, cgd6, wiring):
    return TWO_PI * gbw_hz * (cc + cgd6 + wiring)


def tail_current(gm1, gm_id):
    return 2.0 * gm1 / gm_id


def slew_rates(i5, i7, cc, cl):
    """Return the stage-1 slew I5/Cc and the stage-2 rising slew (I7 - I5)/CL."""
    return i5 / cc, (i7 - i5) / cl


def stage2_current_ok(i5, i7, cc, cl):
    return i7 >= i5 * (1.0 + cl / cc)


def nulling_resistor(cc, cl, c1, gm6):
    return (cc + cl + c1 + c1 * cl / cc) / (gm6 * cc)


def second_pole_hz(gm6, cc, c1, c2):
    return gm6 * cc / (TWO_PI * (c1 * c2 + cc * (c1 + c2)))


def zero_hz(cc, rz, gm6):
    """Return the Miller zero, negative when it lies in the left half-plane."""
    return 1.0 / (TWO_PI * cc * (1.0 / gm6 - rz))


def pair_headroom(vsdsat5, vsg_pair):
    return vsdsat5 + vsg_pair


def dr3_margin(vin, vsg2, vgs3, vsdsat2, guard=0.05):
    """Return VSD2 - (VSD,sat2 + guard) with VSD2 = Vin + VSG2 - VGS3."""
    return (vin + vsg2 - vgs3) - (vsdsat2 + guard)


def parallel(*resistances):
    return 1.0 / sum(1.0 / r for r in resistances)


def tap_resistance(r_unit, units_above, units_below):
    return parallel(units_above * r_unit, units_below * r_unit)


def pole_hz(resistance, capacitance):
    return 1.0 / (TWO_PI * resistance * capacitance)


def resistor_temperature_factor(temp, tc):
    delta = temp - tc["tnom"]
    return 1.0 + tc["tc1"] * delta + tc["tc2"] * delta * delta


def solve_beta_multiplier(vsg_of_density, w_unit, k, r_b, low=1e-9, high=1e-3, steps=80):
    """Return the current of a beta multiplier whose K-times-wider device has R_B in its source.

    The equation VSG(I/W) = VSG(I/(K W)) + I R_B is solved by bisection on log I.
    """
    def excess(current):
        return vsg_of_density(current / w_unit) - vsg_of_density(current / (k * w_unit)) - current * r_b

    if excess(low) <= 0 or excess(high) >= 0:
        raise SizingError(f"beta multiplier has no solution between {low:g} and {high:g} A (R_B {r_b:.0f} Ohm)")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# Table access

class Unreachable(Exception):
    pass


class DeviceTable:
    """One device, corner point and length; values per um of width."""

    def __init__(self, arrays, name):
        self.name = name
        self.vgs = np.asarray(arrays["vgs"], dtype=float)
        self.vds = np.asarray(arrays["vds"], dtype=float)
        width = float(arrays["width"])
        self.values = {}
        for key in ("id_w", "gm", "gds", "gm_id", "cgg", "cgd", "cgs", "vth", "vdsat"):
            array = np.asarray(arrays[key], dtype=float)
            if array.shape != (self.vds.size, self.vgs.size):
                raise SizingError(f"table {name}: {key} has shape {array.shape}")
            if key in ("gm", "gds", "cgg", "cgd", "cgs"):
                array = array / width
            self.values[key] = array

    def at_vds(self, vds):
        # Clamp outside the swept drain voltages because the nearest sweep is the best estimate
        vds = min(max(vds, self.vds[0]), self.vds[-1])
        upper = int(np.searchsorted(self.vds, vds))
        upper = min(max(upper, 1), self.vds.size - 1)
        lower = upper - 1
        fraction = (vds - self.vds[lower]) / (self.vds[upper] - self.vds[lower])
        return {key: (1 - fraction) * array[lower] + fraction * array[upper]
                for key, array in self.values.items()}

    def _point(self, curves, vgs):
        point = {key: float(np.interp(vgs, self.vgs, curve)) for key, curve in curves.items()}
        point["vgs"] = float(vgs)
        point["gm_id"] = point["gm"] / point["id_w"]
        return point

    def by_vgs(self, vgs, vds):
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise Unreachable(f"{self.name}: VGS {vgs:.3f} V outside the table")
        return self._point(self.at_vds(vds), vgs)

    def peak_gm_id(self, vds):
        return float(self.at_vds(vds)["gm_id"].max())

    def by_gm_id(self, gm_id, vds):
        curves = self.at_vds(vds)
        start = int(np.argmax(curves["gm_id"]))
        branch = np.minimum.accumulate(curves["gm_id"][start:])
        if gm_id > branch[0]:
            raise Unreachable(f"{self.name}: gm/ID {gm_id:.1f} S/A above the table's {branch[0]:.1f} S/A")
        if gm_id < branch[-1]:
            raise Unreachable(f"{self.name}: gm/ID {gm_id:.1f} S/A below the table's {branch[-1]:.1f} S/A")
        vgs = float(np.interp(-gm_id, -branch, self.vgs[start:]))
        return self._point(curves, vgs)

    def by_density(self, id_w, vds):
        curves = self.at_vds(vds)
        log_density = np.log(np.maximum.accumulate(np.maximum(curves["id_w"], 1e-30)))
        target = math.log(id_w)
        if not log_density[0] <= target <= log_density[-1]:
            raise Unreachable(f"{self.name}: {id_w * 1e6:.3g} uA/um outside the table")
        vgs = float(np.interp(target, log_density, self.vgs))
        return self._point(curves, vgs)

    def density_range(self, vds):
        id_w = self.at_vds(vds)["id_w"]
        return float(id_w.min()), float(id_w.max())

    def vgs_of_density(self, vds):
        curves = self.at_vds(vds)
        log_density = np.log(np.maximum.accumulate(np.maximum(curves["id_w"], 1e-30)))

        def vgs(id_w):
            return float(np.interp(math.log(id_w), log_density, self.vgs))
        return vgs


class Tables:
    def __init__(self, directory):
        self.directory = Path(directory)
        index_path = self.directory / "index.json"
        if not index_path.is_file():
            raise SizingError(f"gm/ID tables not found: {index_path} does not exist; {BUILD_HINT}")
        try:
            self.index = json.loads(index_path.read_text())
        except json.JSONDecodeError as error:
            raise SizingError(f"{index_path} is not valid JSON ({error}); {BUILD_HINT}")
        for key in ("files", "passives", "points", "devices"):
            if key not in self.index:
                raise SizingError(f"{index_path} has no '{key}' entry; {BUILD_HINT}")
        self.files = {(entry["device"], entry["point"], float(entry["length"])): entry["file"]
                      for entry in self.index["files"]}
        self.passives = self.index["passives"]
        self.cache = {}

    def require(self, needs):
        missing = [f"{device} {point} L={length}" for device, point, length in needs
                   if (device, point, float(length)) not in self.files]
        if missing:
            raise SizingError("gm/ID tables incomplete, missing " + ", ".join(missing) + f"; {BUILD_HINT}")
        for need in needs:
            self.device(*need)

    def device(self, device, point, length):
        key = (device, point, float(length))
        if key not in self.cache:
            if key not in self.files:
                raise SizingError(f"no table for {device} {point} L={length}; {BUILD_HINT}")
            path = self.directory / self.files[key]
            if not path.is_file():
                raise SizingError(f"table file missing: {path}; {BUILD_HINT}")
            try:
                with np.load(path) as arrays:
                    self.cache[key] = DeviceTable(arrays, f"{device} {point} L={length}")
            except (OSError, ValueError, KeyError) as error:
                raise SizingError(f"table file unreadable: {path} ({error}); {BUILD_HINT}")
        return self.cache[key]

    def sheet_resistance(self, level):
        return self.passives["res_high_po_rs_ohm_sq"][level]

    def resistor_factor(self, level, temp):
        tc = self.passives["res_high_po_tc"]
        nominal = self.sheet_resistance("nom") * resistor_temperature_factor(27.0, tc)
        return self.sheet_resistance(level) * resistor_temperature_factor(temp, tc) / nominal

    def capacitor_factor(self, level):
        areal = self.passives["cap_mim_m3_1_ca_f_um2"]
        return areal[level] / areal["nom"]


# Corners and design inputs

@dataclass(frozen=True)
class Corner:
    name: str
    point: str
    vdd: float
    temp: float
    res: str
    cap: str


CORNERS = (
    Corner("tt", "tt_27", 1.80, 27, "nom", "nom"),
    Corner("ss_cold", "ss_m40", 1.62, -40, "high", "high"),
    Corner("ss_hot", "ss_85", 1.62, 85, "high", "high"),
    Corner("ff_cold", "ff_m40", 1.98, -40, "low", "low"),
    Corner("ff_hot", "ff_85", 1.98, 85, "low", "low"),
)
CROSSING = Corner("ss_cold_low_r", "ss_m40", 1.62, -40, "low", "high")

PAIR = "pfet_01v8_lvt"
LOAD = "nfet_01v8_lvt"
TAIL = "pfet_01v8"
BIAS_N = "nfet_01v8"


@dataclass
class Inputs:
    cl: float = 2e-12
    cc: float = 1.0e-12
    gbw: float = 55e6
    wiring: float = 30e-15
    pair_gm_id: float = 10.0
    bias_current: float = 10e-6
    gm6_over_gm1: float = 10.0
    i7_over_i5: float = 4.0
    pair_length: float = 0.5
    load_length: float = 1.0
    m6_length: float = 1.0
    tail_length: float = 1.0
    tail_gm_id: float = 14.0
    bias_n_length: float = 1.0
    bias_n_gm_id: float = 10.0
    bias_ratio: float = 4.0
    input_high: float = 0.5
    input_low: float = 0.01875
    output_low: float = 0.15
    output_high: float = 1.35
    r_unit: float = 6e3
    sense_cap: float = 0.1e-12
    ladder_units: int = 8

    def lengths_needed(self):
        return {(PAIR, self.pair_length), (LOAD, self.load_length), (LOAD, self.m6_length),
                (TAIL, self.tail_length), (BIAS_N, self.bias_n_length)}


# Limits from the architecture's budgets
P2_OVER_GBW_MIN = 2.2
BW_G8_BUDGET = 4.6e6
A0_MIN_DB = 64.0
M5_VSDSAT_MAX = 0.15
M6_VDSAT_MAX = 0.12
M7_VSDSAT_MAX = 0.2
DR3_GUARD = 0.05
TAP_POLE_MIN = 150e6
TAP_OVER_CROSSOVER = 4.0

# Operating drain voltages for the table lookups
VDS_PAIR = 0.5
VDS_LOAD = 0.5
VDS_M6 = 0.75
VDS_M7 = 0.9
VDS_TAIL = 0.2
VDS_LOW = 0.2
VDS_BIAS = 0.5


@dataclass
class Device:
    name: str
    kind: str
    width: float
    length: float
    current: float
    gm_id: float
    vgs: float
    vdsat: float
    role: str


@dataclass
class Design:
    inputs: Inputs
    gm1: float = 0.0
    i5: float = 0.0
    i7: float = 0.0
    gm6: float = 0.0
    m6_gm_id: float = 0.0
    cgd6: float = 0.0
    c1: float = 0.0
    rz: float = 0.0
    r_b: float = 0.0
    iterations: int = 0
    gm1_start: float = 0.0
    width6_start: float = 0.0
    cgd6_start: float = 0.0
    failure: str = ""
    devices: dict = field(default_factory=dict)


def size(tables, inputs):
    """Apply the two-stage Miller procedure at tt with the given I7/I5."""
    design = Design(inputs)
    point = "tt_27"
    pair = tables.device(PAIR, point, inputs.pair_length)
    load = tables.device(LOAD, point, inputs.load_length)
    m6_table = tables.device(LOAD, point, inputs.m6_length)
    tail = tables.device(TAIL, point, inputs.tail_length)
    bias_n = tables.device(BIAS_N, point, inputs.bias_n_length)

    # Iterate gm1 on Cc + Cgd6 + wiring
    cgd6 = 0.0
    m6 = None
    for iteration in range(1, 51):
        gm1 = miller_gm1(inputs.gbw, inputs.cc, cgd6, inputs.wiring)
        i5 = tail_current(gm1, inputs.pair_gm_id)
        i7 = inputs.i7_over_i5 * i5
        gm6 = inputs.gm6_over_gm1 * gm1
        design.gm1, design.i5, design.i7, design.gm6 = gm1, i5, i7, gm6
        if iteration == 1:
            design.gm1_start = gm1
        design.m6_gm_id = gm6 / i7
        design.iterations = iteration
        try:
            m6 = m6_table.by_gm_id(design.m6_gm_id, VDS_M6)
        except Unreachable as error:
            design.failure = f"M6 cannot reach {design.m6_gm_id:.1f} S/A at tt ({error})"
            return design
        width6 = i7 / m6["id_w"]
        new_cgd6 = m6["cgd"] * width6
        if iteration == 1:
            design.width6_start, design.cgd6_start = width6, new_cgd6
        if abs(new_cgd6 - cgd6) < 1e-17:
            cgd6 = new_cgd6
            break
        cgd6 = new_cgd6
    else:
        raise SizingError("gm1 iteration on Cgd6 did not converge in 50 steps")
    design.cgd6 = cgd6

    # Size the pair and the bias core at the pair's density
    pair_point = pair.by_gm_id(inputs.pair_gm_id, VDS_PAIR)
    width_pair = (design.i5 / 2) / pair_point["id_w"]
    width_core = inputs.bias_current / pair_point["id_w"]
    vsg = pair.vgs_of_density(VDS_BIAS)
    design.r_b = (vsg(pair_point["id_w"]) - vsg(pair_point["id_w"] / inputs.bias_ratio)) / inputs.bias_current

    # Match VGS3 to VGS6 so that the mirror carries no systematic offset
    width6 = design.i7 / m6["id_w"]
    load_point = load.by_vgs(m6["vgs"], VDS_LOAD)
    width_load = (design.i5 / 2) / load_point["id_w"]

    # Size the tail, M7 and their reference at one density
    tail_point = tail.by_gm_id(inputs.tail_gm_id, VDS_TAIL)
    width_tail = design.i5 / tail_point["id_w"]
    width_m7 = design.i7 / tail_point["id_w"]
    width_tail_ref = inputs.bias_current / tail_point["id_w"]
    bias_point = bias_n.by_gm_id(inputs.bias_n_gm_id, VDS_BIAS)
    width_bias_n = inputs.bias_current / bias_point["id_w"]
    core_wide = pair.by_density(pair_point["id_w"] / inputs.bias_ratio, VDS_BIAS)

    def device(name, kind, width, length, current, point_values, role):
        return Device(name, kind, width, length, current, point_values["gm_id"], point_values["vgs"],
                      point_values["vdsat"], role)

    design.devices = {
        "M1/M2": device("M1/M2", PAIR, width_pair, inputs.pair_length, design.i5 / 2, pair_point, "input pair"),
        "M3/M4": device("M3/M4", LOAD, width_load, inputs.load_length, design.i5 / 2, load_point, "mirror load"),
        "M5": device("M5", TAIL, width_tail, inputs.tail_length, design.i5, tail_point, "tail"),
        "M6": device("M6", LOAD, width6, inputs.m6_length, design.i7, m6, "second stage"),
        "M7": device("M7", TAIL, width_m7, inputs.tail_length, design.i7, tail_point, "second-stage source"),
        "MB1": device("MB1", PAIR, width_core, inputs.pair_length, inputs.bias_current, pair_point,
                      "bias core, unit"),
        "MB2": device("MB2", PAIR, inputs.bias_ratio * width_core, inputs.pair_length, inputs.bias_current,
                      core_wide, f"bias core, {inputs.bias_ratio:g} units, R_B in source"),
        "MB3-MB5": device("MB3-MB5", BIAS_N, width_bias_n, inputs.bias_n_length, inputs.bias_current,
                          bias_point, "bias NMOS mirror, three legs"),
        "MB6": device("MB6", TAIL, width_tail_ref, inputs.tail_length, inputs.bias_current, tail_point,
                      "reference of M5 and M7"),
    }

    # Place the zero on p2 with C1 counted
    corner = evaluate(tables, design, CORNERS[0])
    design.c1 = corner["c1"]
    design.rz = nulling_resistor(inputs.cc, inputs.cl, design.c1, design.gm6)
    return design


def evaluate(tables, design, corner):
    """Evaluate a sized design at one corner with constant-gm bias scaling."""
    inputs = design.inputs
    devices = design.devices
    point = corner.point
    pair = tables.device(PAIR, point, inputs.pair_length)
    load = tables.device(LOAD, point, inputs.load_length)
    m6_table = tables.device(LOAD, point, inputs.m6_length)
    tail = tables.device(TAIL, point, inputs.tail_length)
    r_factor = tables.resistor_factor(corner.res, corner.temp)
    c_factor = tables.capacitor_factor(corner.cap)

    # Solve the bias core at this corner
    r_b = design.r_b * r_factor
    width_core = devices["MB1"].width
    lowest, highest = pair.density_range(VDS_BIAS)
    i_b = solve_beta_multiplier(pair.vgs_of_density(VDS_BIAS), width_core, inputs.bias_ratio, r_b,
                                low=1.01 * lowest * inputs.bias_ratio * width_core,
                                high=0.99 * highest * width_core)
    scale = i_b / inputs.bias_current
    i5 = design.i5 * scale
    i7 = design.i7 * scale

    # Look up every device at its density
    density_pair = i_b / width_core
    m2 = pair.by_density(density_pair, VDS_PAIR)
    m2_low = pair.by_density(density_pair, VDS_LOW)
    m4 = load.by_density((i5 / 2) / devices["M3/M4"].width, VDS_LOAD)
    m6 = m6_table.by_density(i7 / devices["M6"].width, VDS_M6)
    m6_low = m6_table.by_density(i7 / devices["M6"].width, VDS_LOW)
    m5 = tail.by_density(i5 / devices["M5"].width, VDS_TAIL)
    m7 = tail.by_density(i7 / devices["M7"].width, VDS_M7)
    m7_low = tail.by_density(i7 / devices["M7"].width, VDS_LOW)
    width_pair = devices["M1/M2"].width
    width_load = devices["M3/M4"].width
    width6 = devices["M6"].width
    width7 = devices["M7"].width

    gm1 = m2["gm"] * width_pair
    gm6 = m6["gm"] * width6
    cgd6 = m6["cgd"] * width6
    c1 = (m6["cgg"] - m6["cgd"]) * width6 + m4["cgd"] * width_load + m2["cgd"] * width_pair
    c2 = inputs.cl + m7["cgd"] * width7
    cc = inputs.cc * c_factor
    cc_effective = cc + cgd6 + inputs.wiring
    gbw = gm1 / (TWO_PI * cc_effective)
    p2 = second_pole_hz(gm6, cc_effective, c1, c2)
    rz = design.rz * r_factor
    ladder = inputs.ladder_units * inputs.r_unit * r_factor
    gain1 = gm1 / ((m2["gds"] * width_pair) + (m4["gds"] * width_load))
    gain2 = gm6 / (m6["gds"] * width6 + m7["gds"] * width7 + 1.0 / ladder)

    # Headroom at the input and output extremes
    headroom_limit = corner.vdd - inputs.input_high
    vsd2 = inputs.input_low + m2_low["vgs"] - m4["vgs"]
    margin = dr3_margin(inputs.input_low, m2_low["vgs"], m4["vgs"], m2_low["vdsat"], DR3_GUARD)
    return {
        "corner": corner, "i_b": i_b, "r_b": r_b, "i5": i5, "i7": i7, "gm1": gm1, "gm6": gm6,
        "cgd6": cgd6, "c1": c1, "c2": c2, "cc": cc, "cc_effective": cc_effective, "gbw": gbw, "p2": p2,
        "rz": rz, "zero": zero_hz(cc, rz, gm6) if rz > 0 else float("nan"),
        "a1_db": 20 * math.log10(gain1), "a2_db": 20 * math.log10(gain2),
        "a0_db": 20 * math.log10(gain1 * gain2), "gm6_gm_id": gm6 / i7,
        "m6_required": inputs.gm6_over_gm1 * gm1 / i7, "m6_peak": m6_table.peak_gm_id(VDS_M6),
        "gm1_r_b": gm1 * r_b, "vsg_pair": m2["vgs"], "vsdsat5": m5["vdsat"],
        "headroom": pair_headroom(m5["vdsat"], m2["vgs"]), "headroom_limit": headroom_limit,
        "vsd2": vsd2, "vsg2_low": m2_low["vgs"], "vsdsat2": m2_low["vdsat"], "vgs3": m4["vgs"], "dr3_margin": margin,
        "vdsat6": m6_low["vdsat"], "vsdsat7": m7_low["vdsat"], "cgs_pair": m2["cgs"] * width_pair,
    }


# Report

def section(title):
    print()
    print(title)
    print("-" * len(title))


def table(headers, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(headers, *rows)]
    print("  " + "  ".join(str(h).rjust(w) for h, w in zip(headers, widths)))
    for row in rows:
        print("  " + "  ".join(str(v).rjust(w) for v, w in zip(row, widths)))


def verdict(ok):
    return "pass" if ok else "FAIL"


def print_inputs(inputs):
    section("Inputs")
    rows = [
        ("CL", f"{inputs.cl * 1e12:.2f} pF", "SAR ADC input"),
        ("Cc", f"{inputs.cc * 1e12:.2f} pF", f"Cc > 0.2 CL ({0.2 * inputs.cl * 1e12:.2f} pF), 0.5 CL chosen"),
        ("GBW at tt", f"{inputs.gbw / 1e6:.0f} MHz", "target"),
        ("wiring at stage-1 output", f"{inputs.wiring * 1e15:.0f} fF", "estimate"),
        ("pair gm/ID", f"{inputs.pair_gm_id:.1f} S/A", PAIR + f", L = {inputs.pair_length} um"),
        ("I_B", f"{inputs.bias_current * 1e6:.0f} uA", "a branch"),
        ("gm6/gm1", f"{inputs.gm6_over_gm1:.0f}", ""),
        ("M3/M4 L", f"{inputs.load_length} um", LOAD),
        ("M6 L", f"{inputs.m6_length} um", LOAD),
        ("M5/M7 L, gm/ID", f"{inputs.tail_length} um, {inputs.tail_gm_id:.0f} S/A", TAIL),
    ]
    for name, value, note in rows:
        print(f"  {name:26s} {value:>14s}  {note}")


def print_first_cut(tables, first):
    inputs = first.inputs
    section(f"Procedure first cut, I7 = {inputs.i7_over_i5:g} I5 (recorded failing case)")
    print(f"  gm1 = wu (Cc + Cgd6 + wiring): {first.gm1_start * 1e6:.0f} uS with Cgd6 = 0, "
          f"{first.gm1 * 1e6:.0f} uS after {first.iterations} iterations")
    print(f"  I5 = 2 gm1/(gm/ID) = {first.i5 * 1e6:.1f} uA, slew I5/Cc = {first.i5 / inputs.cc / 1e6:.0f} V/us")
    print(f"  gm6 = {inputs.gm6_over_gm1:g} gm1 = {first.gm6 * 1e3:.2f} mS, "
          f"I7 = {inputs.i7_over_i5:g} I5 = {first.i7 * 1e6:.0f} uA")
    print(f"  M6 needs gm/ID = gm6/I7 = {first.m6_gm_id:.1f} S/A")

    # Show the peak gm/ID of every tabled M6 length
    lengths = tables.index["devices"][LOAD]["lengths_um"]
    rows = []
    out_of_reach = []
    for corner in CORNERS:
        peaks = [tables.device(LOAD, corner.point, length).peak_gm_id(VDS_M6) for length in lengths]
        rows.append([corner.name, f"{corner.temp:+.0f}"] + [f"{peak:.1f}" for peak in peaks])
        short = [f"{length:g}" for length, peak in zip(lengths, peaks) if peak < first.m6_gm_id]
        if short:
            out_of_reach.append(f"{corner.name} (L {', '.join(short)} um)")
    print(f"  peak gm/ID of {LOAD} in the tables (VGS >= 0, VDS {VDS_M6} V):")
    table(["corner", "T (C)"] + [f"L {length:g}" for length in lengths], rows)
    print(f"  {first.m6_gm_id:.1f} S/A is out of reach at: {', '.join(out_of_reach) or 'no corner'}")
    if first.failure:
        print(f"  {first.failure}")
        print("  First cut: FAIL (M6 cannot be sized)")
        return []
    m6 = first.devices["M6"]
    print(f"  first pass: M6 W = {first.width6_start:.0f} um, Cgd6 = {first.cgd6_start * 1e15:.0f} fF, "
          "which raises gm1 and so W6 again")
    print(f"  M6 at tt: W = {m6.width:.0f} um, L = {m6.length:g} um, {m6.current / m6.width * 1e9:.0f} nA/um, "
          f"Cgd6 = {first.cgd6 * 1e15:.0f} fF, C1 = {first.c1 * 1e15:.0f} fF")

    # Hold the tt sizes and move to each corner
    results = [evaluate(tables, first, corner) for corner in CORNERS]
    rows = []
    for result in results:
        rows.append([result["corner"].name, f"{first.m6_gm_id:.1f}", f"{result['m6_peak']:.1f}",
                     f"{result['gm6_gm_id']:.1f}", f"{result['gm6'] / result['gm1']:.1f}",
                     f"{result['cgd6'] * 1e15:.0f}", f"{result['c1'] * 1e15:.0f}",
                     f"{result['gbw'] / 1e6:.1f}", f"{result['p2'] / result['gbw']:.2f}"])
    table(["corner", "needed gm/ID", "table peak", "M6 gm/ID", "gm6/gm1", "Cgd6 fF", "C1 fF", "GBW MHz",
           "p2/GBW"], rows)
    worst = min(results, key=lambda r: r["p2"] / r["gbw"])
    stage1, stage2 = slew_rates(first.i5, first.i7, inputs.cc, inputs.cl)
    print(f"  lowest p2/GBW {worst['p2'] / worst['gbw']:.2f} at {worst['corner'].name} "
          f"(at least {P2_OVER_GBW_MIN} wanted)")
    print(f"  rising slew: stage 1 {stage1 / 1e6:.0f} V/us, stage 2 (I7 - I5)/CL {stage2 / 1e6:.0f} V/us, "
          f"I7 >= I5 (1 + CL/Cc): {verdict(stage2_current_ok(first.i5, first.i7, inputs.cc, inputs.cl))}")
    print("  First cut: FAIL (the DR2 conflict, kept as a recorded failing case)")
    return results


def print_design(design):
    inputs = design.inputs
    section(f"Departure used, I7 = {inputs.i7_over_i5:g} I5")
    stage1, stage2 = slew_rates(design.i5, design.i7, inputs.cc, inputs.cl)
    ok = stage2_current_ok(design.i5, design.i7, inputs.cc, inputs.cl)
    print(f"  gm1 = {design.gm1 * 1e6:.0f} uS ({design.iterations} iterations), I5 = {design.i5 * 1e6:.1f} uA, "
          f"I7 = {design.i7 * 1e6:.0f} uA")
    print(f"  gm6 = {design.gm6 * 1e3:.2f} mS, M6 gm/ID = {design.m6_gm_id:.1f} S/A")
    print(f"  I7 >= I5 (1 + CL/Cc) = {design.i5 * (1 + inputs.cl / inputs.cc) * 1e6:.0f} uA: {verdict(ok)}")
    print(f"  slew: stage 1 I5/Cc {stage1 / 1e6:.0f} V/us, stage 2 (I7 - I5)/CL {stage2 / 1e6:.0f} V/us")
    print(f"  Cgd6 = {design.cgd6 * 1e15:.1f} fF, C1 = {design.c1 * 1e15:.0f} fF")
    return ok


def print_devices(tables, design):
    inputs = design.inputs
    section("Device sizes at tt")
    rows = []
    for device in design.devices.values():
        rows.append([device.name, device.kind, f"{device.width:.2f}", f"{device.length:.2f}",
                     f"{device.width / device.length:.1f}", f"{device.current * 1e6:.1f}",
                     f"{device.gm_id:.1f}", f"{device.vgs:.3f}", f"{device.vdsat:.3f}", device.role])
    table(["device", "type", "W um", "L um", "W/L", "I uA", "gm/ID", "|VGS| V", "|VDsat| V", "role"], rows)
    sheet = tables.sheet_resistance("nom")
    m3 = design.devices["M3/M4"]
    m6 = design.devices["M6"]
    ratio = (m6.width / m6.length) / (m3.width / m3.length)
    print(f"  (W/L)6/(W/L)3 = {ratio:.2f} against 2 I7/I5 = {2 * design.i7 / design.i5:.2f} "
          f"(VGS6 = VGS3 = {m6.vgs:.3f} V)")
    print(f"  R_B = {design.r_b / 1e3:.2f} kOhm ({design.r_b / sheet:.1f} squares of res_high_po), "
          f"K = {inputs.bias_ratio:g}")
    print(f"  Rz = (Cc + CL + C1 + C1 CL/Cc)/(gm6 Cc) = {design.rz:.0f} Ohm "
          f"({design.rz / sheet:.2f} squares of res_high_po)")
    print(f"  Cc = {inputs.cc * 1e12:.2f} pF cap_mim_m3_1, "
          f"{inputs.cc / tables.passives['cap_mim_m3_1_ca_f_um2']['nom']:.0f} um2")


def print_corners(results):
    section("Corners (bias solved from the tables with R_B at its corner, Cc at its cap corner)")
    rows = []
    checks = []
    for result in results:
        corner = result["corner"]
        ratio = result["p2"] / result["gbw"]
        checks += [(corner.name, f"p2/GBW >= {P2_OVER_GBW_MIN}", ratio >= P2_OVER_GBW_MIN),
                   (corner.name, f"GBW/8 >= {BW_G8_BUDGET / 1e6} MHz", result["gbw"] / 8 >= BW_G8_BUDGET),
                   (corner.name, f"A0 >= {A0_MIN_DB} dB", result["a0_db"] >= A0_MIN_DB)]
        rows.append([corner.name, corner.res, f"{result['i_b'] * 1e6:.2f}", f"{result['gm1'] * 1e6:.0f}",
                     f"{result['gm1_r_b'] / results[0]['gm1_r_b']:.3f}", f"{result['gm6'] * 1e3:.2f}",
                     f"{result['gm6_gm_id']:.1f}", f"{result['cgd6'] * 1e15:.1f}", f"{result['c1'] * 1e15:.0f}",
                     f"{result['cc'] * 1e12:.3f}", f"{result['gbw'] / 1e6:.1f}", f"{result['gbw'] / 8e6:.2f}",
                     f"{ratio:.2f}", f"{-result['zero'] / result['p2']:.2f}",
                     f"{result['a1_db']:.0f}+{result['a2_db']:.0f}={result['a0_db']:.0f}"])
    table(["corner", "R", "I_B uA", "gm1 uS", "gm1 R_B", "gm6 mS", "M6 gm/ID", "Cgd6 fF", "C1 fF", "Cc pF",
           "GBW MHz", "GBW/8", "p2/GBW", "-z/p2", "A1+A2=A0 dB"], rows)
    print("  gm1 R_B is relative to tt; -z/p2 is the Rz zero over p2 (1 is cancellation);")
    print("  A2 counts the ladder as the stage-2 load; GBW/8 estimates bw_g8 before layout")
    print(f"  wanted: p2/GBW >= {P2_OVER_GBW_MIN}, GBW/8 >= {BW_G8_BUDGET / 1e6} MHz, A0 >= {A0_MIN_DB} dB")
    return checks


def print_headroom(results, inputs):
    section("Headroom")
    checks = []
    rows = []
    for result in results:
        corner = result["corner"]
        headroom_ok = result["headroom"] <= result["headroom_limit"] and result["vsdsat5"] <= M5_VSDSAT_MAX
        dr3_ok = result["dr3_margin"] >= 0
        m6_ok = result["vdsat6"] <= M6_VDSAT_MAX
        m7_ok = result["vsdsat7"] <= M7_VSDSAT_MAX
        checks += [(corner.name, "input headroom", headroom_ok), (corner.name, "DR3 margin", dr3_ok),
                   (corner.name, "M6 VDS,sat", m6_ok), (corner.name, "M7 VSD,sat", m7_ok)]
        shift = f"{-result['dr3_margin'] * 1e3:.0f}" if not dr3_ok else "-"
        rows.append([corner.name, f"{corner.vdd:.2f}", f"{result['vsdsat5']:.3f}", f"{result['vsg_pair']:.3f}",
                     f"{result['headroom']:.3f}", f"{result['headroom_limit']:.2f}", verdict(headroom_ok),
                     f"{result['vsg2_low']:.3f}", f"{result['vgs3']:.3f}", f"{result['vsd2']:+.3f}",
                     f"{result['vsdsat2']:.3f}", f"{result['dr3_margin'] * 1e3:+.0f}", shift, verdict(dr3_ok),
                     f"{result['vdsat6']:.3f}", verdict(m6_ok), f"{result['vsdsat7']:.3f}", verdict(m7_ok)])
    print(f"  input {inputs.input_high} V: VSD,sat5 (<= {M5_VSDSAT_MAX} V) + VSG(pair) <= VDD - {inputs.input_high} V")
    print(f"  input {inputs.input_low * 1e3:.2f} mV: VSD2 = Vin + VSG2 - VGS3 >= VSD,sat2 + "
          f"{DR3_GUARD * 1e3:.0f} mV; the shift column is the M3/M4 level shift that closes it")
    print(f"  M6 VDS,sat <= {M6_VDSAT_MAX} V at out {inputs.output_low} V; "
          f"M7 VSD,sat <= {M7_VSDSAT_MAX} V at out {inputs.output_high} V")
    table(["corner", "VDD", "VSDsat5", "VSGpair", "sum", "limit", "", "VSG2", "VGS3", "VSD2", "VSDsat2",
           "DR3 mV", "shift mV", "", "VDSsat6", "", "VSDsat7", ""], rows)
    hot = next((r for r in results if r["corner"].name == "ff_hot"), None)
    if hot is not None:
        if hot["dr3_margin"] < 0:
            print(f"  DR3 margin at ff_hot {hot['dr3_margin'] * 1e3:+.0f} mV: the M3/M4 level shift is needed "
                  f"and must be at least {-hot['dr3_margin'] * 1e3:.0f} mV")
        else:
            print(f"  DR3 margin at ff_hot {hot['dr3_margin'] * 1e3:+.0f} mV: the M3/M4 level shift is not needed")
    return checks


def print_tap_pole(tables, design, results, inputs):
    section("Tap pole at the gain-2 tap (DR4)")
    cold = next(r for r in results if r["corner"].name == "ff_cold")
    corner = cold["corner"]
    half = inputs.ladder_units // 2
    r_unit = inputs.r_unit * tables.resistor_factor(corner.res, corner.temp)
    r_tap = tap_resistance(r_unit, half, inputs.ladder_units - half)
    c_fb = cold["cgs_pair"] + inputs.sense_cap
    f_tap = pole_hz(r_tap, c_fb)
    crossover = cold["gbw"] / 2
    ok_absolute = f_tap >= TAP_POLE_MIN
    ok_relative = f_tap >= TAP_OVER_CROSSOVER * crossover
    limit = max(TAP_POLE_MIN, TAP_OVER_CROSSOVER * crossover)
    print(f"  R_unit {inputs.r_unit / 1e3:.2f} kOhm nominal, {r_unit / 1e3:.2f} kOhm at ff_cold; "
          f"tap Thevenin {half}R || {inputs.ladder_units - half}R = {r_tap / 1e3:.2f} kOhm")
    print(f"  C at fb = Cgs of one pair device {cold['cgs_pair'] * 1e15:.0f} fF + sense-gate estimate "
          f"{inputs.sense_cap * 1e15:.0f} fF = {c_fb * 1e15:.0f} fF")
    print(f"  tap pole {f_tap / 1e6:.0f} MHz >= {TAP_POLE_MIN / 1e6:.0f} MHz: {verdict(ok_absolute)}")
    print(f"  gain-2 crossover at ff_cold {crossover / 1e6:.1f} MHz, tap pole >= {TAP_OVER_CROSSOVER:g} times that "
          f"= {TAP_OVER_CROSSOVER * crossover / 1e6:.0f} MHz: {verdict(ok_relative)}")
    print(f"  largest C at fb for both: {1e15 / (TWO_PI * r_tap * limit):.0f} fF; largest nominal R_unit with "
          f"{c_fb * 1e15:.0f} fF: {inputs.r_unit * (f_tap / limit) / 1e3:.2f} kOhm")
    return [("ff_cold", f"tap pole >= {TAP_POLE_MIN / 1e6:.0f} MHz", ok_absolute),
            ("ff_cold", f"tap pole >= {TAP_OVER_CROSSOVER:g} times the gain-2 crossover", ok_relative)]


def run(tables, inputs):
    print("baogainstage op-amp first cut from gm/ID tables")
    print("This is a hand-calculation model on ngspice DC tables, not a circuit simulation.")
    print(f"tables: {tables.directory} ({tables.index.get('ngspice', 'ngspice')})")
    needs = {(device, corner.point, length) for device, length in inputs.lengths_needed()
             for corner in CORNERS + (CROSSING,)}
    tables.require(sorted(needs))
    print_inputs(inputs)

    first = size(tables, replace(inputs, i7_over_i5=2.0))
    print_first_cut(tables, first)

    design = size(tables, inputs)
    if design.failure:
        raise SizingError(f"the departure I7 = {inputs.i7_over_i5:g} I5 cannot be sized: {design.failure}")
    checks = [("tt", "I7 >= I5 (1 + CL/Cc)", print_design(design))]
    print_devices(tables, design)
    results = [evaluate(tables, design, corner) for corner in CORNERS]
    checks += print_corners(results)
    crossing = evaluate(tables, design, CROSSING)
    checks += print_headroom(results + [crossing], inputs)
    cold = next(r for r in results if r["corner"].name == "ss_cold")
    print(f"  {CROSSING.name} is ss, {CROSSING.vdd} V, {CROSSING.temp:.0f} C with low resistance: "
          f"I_B {crossing['i_b'] * 1e6:.2f} uA, {crossing['i_b'] / cold['i_b']:.2f} times ss_cold, "
          f"VSD,sat5 {crossing['vsdsat5'] / cold['vsdsat5']:.2f} times")
    checks += print_tap_pole(tables, design, results, inputs)

    section("Summary")
    failed = [f"{name} at {corner}" for corner, name, ok in checks if not ok]
    print("  first cut I7 = 2 I5: FAIL (recorded failing case)")
    print(f"  design I7 = {inputs.i7_over_i5:g} I5: {len(checks) - len(failed)} of {len(checks)} checks pass")
    for item in failed:
        print(f"  FAIL {item}")
    print("  All figures are a first cut from gm/ID tables, not a circuit simulation.")
    return not failed


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="First-cut sizing of the baogainstage op-amp from gm/ID tables",
        epilog="Exit status: 0 when every check of the design passes, 2 when one fails, "
               "1 when the tables are missing or incomplete.")
    parser.add_argument("--tables", default="build/tables", help="directory of tables and index.json")
    parser.add_argument("--r-unit", type=float, default=6e3, help="ladder unit resistance, Ohm (nominal)")
    parser.add_argument("--sense-cap", type=float, default=0.1e-12, help="sense-gate capacitance at fb, F")
    parser.add_argument("--m6-length", type=float, default=Inputs.m6_length, help="M6 length, um")
    parser.add_argument("--load-length", type=float, default=Inputs.load_length, help="M3/M4 length, um")
    parser.add_argument("--tail-length", type=float, default=Inputs.tail_length, help="M5/M7 length, um")
    parser.add_argument("--tail-gm-id", type=float, default=Inputs.tail_gm_id, help="M5/M7 gm/ID, S/A")
    args = parser.parse_args(argv)
    inputs = Inputs(r_unit=args.r_unit, sense_cap=args.sense_cap, m6_length=args.m6_length,
                    load_length=args.load_length, tail_length=args.tail_length, tail_gm_id=args.tail_gm_id)
    try:
        tables = Tables(args.tables)
        passed = run(tables, inputs)
    except (SizingError, Unreachable) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 2


if __name__ == "__main__":
    sys.exit(main())
