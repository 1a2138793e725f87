"""Two-stage Miller first cut from gm/ID tables"""

import argparse
import contextlib
import io
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field, fields, replace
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


def shifted_drain(vgs_gate, current, resistance):
    """Return the drain node that sits one resistor drop below the gate node that it feeds."""
    if not (math.isfinite(current) and current > 0 and math.isfinite(resistance) and resistance > 0):
        raise SizingError(f"level shift needs a positive current and resistance, got {current!r} A "
                          f"and {resistance!r} Ohm")
    return vgs_gate - current * resistance


def drain_margin(vin, vsg, drain, vsdsat, guard=0.05):
    """Return VSD - (VSD,sat + guard) for a pair device with VSD = Vin + VSG - drain."""
    return (vin + vsg - drain) - (vsdsat + guard)


def pair_drain_margins(vin, vsg, vsdsat, vgs3, vgs6, current, r3, r6, guard=0.05):
    """Return the margins of M1 (drain d1 = VGS3 - I R3) and M2 (drain x = VGS6 - I R6)."""
    return {"m1": drain_margin(vin, vsg, shifted_drain(vgs3, current, r3), vsdsat, guard),
            "m2": drain_margin(vin, vsg, shifted_drain(vgs6, current, r6), vsdsat, guard)}


def margin_ok(margin):
    return margin >= 0


def worst_margin(margins):
    """Return the (name, margin) with the least margin; one that could not be computed counts as the worst."""
    if not margins:
        raise SizingError("no margins to compare")
    checked = []
    for name, value in margins:
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise SizingError(f"margin at {name} is not a number: {value!r}")
        if math.isnan(value):
            return name, value
        checked.append((name, value))
    return min(checked, key=lambda item: item[1])


def source_bulk_voltage(vsg_of_vsb, vdd, vin, low=0.0, high=1.5, steps=60):
    """Solve VSB = VDD - Vin - VSG(VSB) for a PMOS pair whose n-well sits on VDD."""
    def excess(vsb):
        return vdd - vin - vsg_of_vsb(vsb) - vsb

    if excess(low) < 0:
        raise Unreachable(f"pair source would sit above VDD - {low:g} V (VSG {vsg_of_vsb(low):.3f} V, "
                          f"VDD {vdd:.2f} V, input {vin:.3f} V)")
    if excess(high) > 0:
        raise Unreachable(f"pair VSB above the tabled {high:g} V (VDD {vdd:.2f} V, input {vin:.3f} V)")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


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


QUANTITY_KEYS = ("id_w", "gm", "gds", "gm_id", "cgg", "cgd", "cgs", "vth", "vdsat")


class DeviceTable:
    """One device, corner point and length; values per um of width."""

    def __init__(self, arrays, name):
        self.name = name
        self.vgs = np.asarray(arrays["vgs"], dtype=float)
        self.vds = np.asarray(arrays["vds"], dtype=float)
        width = float(arrays["width"])
        self.values = {}
        for key in QUANTITY_KEYS:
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


class BodyTable:
    """One device and corner point with its source-bulk voltage swept; values per um of width."""

    def __init__(self, arrays, name):
        self.name = name
        self.vsb = np.asarray(arrays["vsb"], dtype=float)
        if self.vsb.ndim != 1 or self.vsb.size < 2 or np.any(np.diff(self.vsb) <= 0):
            raise SizingError(f"body-effect table {name}: VSB axis {self.vsb} is not increasing")
        self.slices = []
        for index, vsb in enumerate(self.vsb):
            sliced = {"vgs": arrays["vgs"], "vds": arrays["vds"], "width": arrays["width"]}
            for key in QUANTITY_KEYS:
                array = np.asarray(arrays[key], dtype=float)
                if array.ndim != 3 or array.shape[0] != self.vsb.size:
                    raise SizingError(f"body-effect table {name}: {key} has shape {array.shape}")
                sliced[key] = array[index]
            self.slices.append(DeviceTable(sliced, f"{name} VSB={vsb:g}"))

    def by_density(self, id_w, vds, vsb):
        if not self.vsb[0] <= vsb <= self.vsb[-1]:
            raise Unreachable(f"{self.name}: VSB {vsb:.3f} V outside the table "
                              f"({self.vsb[0]:g} to {self.vsb[-1]:g} V)")
        points = [table.by_density(id_w, vds) for table in self.slices]
        point = {key: float(np.interp(vsb, self.vsb, [p[key] for p in points])) for key in points[0]}
        point["vsb"] = float(vsb)
        return point

    def vsg_of_vsb(self, id_w, vds):
        def vsg(vsb):
            return self.by_density(id_w, vds, vsb)["vgs"]
        return vsg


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
        if not isinstance(self.index, dict):
            raise SizingError(f"{index_path} holds no table index; {BUILD_HINT}")
        for key in ("files", "passives", "points", "devices", "body", "resistors"):
            if key not in self.index:
                raise SizingError(f"{index_path} has no '{key}' entry; {BUILD_HINT}")

        # Read the index, failing on any malformed entry
        try:
            self.files = {(entry["device"], entry["point"], float(entry["length"])): entry["file"]
                          for entry in self.index["files"]}
            self.body_files = {(entry["device"], entry["point"], float(entry["length"])): entry["file"]
                               for entry in self.index["body"]["files"]}
            self.resistors = [(float(entry["w_um"]), float(entry["l_um"]), float(entry["ohm"]))
                              for entry in self.index["resistors"]["entries"]]
            self.passives = self.index["passives"]
            for group in ("res_high_po_rs_ohm_sq", "cap_mim_m3_1_ca_f_um2", "cap_mim_m3_1_dw_um"):
                for level in ("nom", "high", "low"):
                    float(self.passives[group][level])
            for key in ("tc1", "tc2", "tnom"):
                float(self.passives["res_high_po_tc"][key])
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{index_path} is garbled ({type(error).__name__}: {error}); {BUILD_HINT}")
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

    def body(self, device, point, length):
        key = ("body", device, point, float(length))
        if key not in self.cache:
            if key[1:] not in self.body_files:
                raise SizingError(f"no body-effect table for {device} {point} L={length}; {BUILD_HINT}")
            path = self.directory / self.body_files[key[1:]]
            if not path.is_file():
                raise SizingError(f"table file missing: {path}; {BUILD_HINT}")
            try:
                with np.load(path) as arrays:
                    self.cache[key] = BodyTable(arrays, f"{device} {point} L={length}")
            except (OSError, ValueError, KeyError) as error:
                raise SizingError(f"table file unreadable: {path} ({error}); {BUILD_HINT}")
        return self.cache[key]

    def require_body(self, needs):
        missing = [f"{device} {point} L={length}" for device, point, length in needs
                   if (device, point, float(length)) not in self.body_files]
        if missing:
            raise SizingError("body-effect tables incomplete, missing " + ", ".join(missing) + f"; {BUILD_HINT}")
        for need in needs:
            self.body(*need)

    def resistance(self, width, length):
        """Return the tt resistance of one res_high_po, linear in length between measured lengths."""
        measured = sorted((l, ohm) for w, l, ohm in self.resistors if abs(w - width) < 1e-9)
        if len(measured) < 2:
            raise SizingError(f"no res_high_po measurements at w = {width:g} um; {BUILD_HINT}")
        lengths = [l for l, _ in measured]
        if not lengths[0] <= length <= lengths[-1]:
            raise SizingError(f"res_high_po l = {length:g} um outside the measured {lengths[0]:g} to "
                              f"{lengths[-1]:g} um")
        return float(np.interp(length, lengths, [ohm for _, ohm in measured]))

    def mim_capacitance(self, width, length, level):
        areal = self.passives["cap_mim_m3_1_ca_f_um2"][level]
        grow = self.passives["cap_mim_m3_1_dw_um"][level]
        return areal * (width + grow) * (length + grow)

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
CROSSINGS_FILE = Path(__file__).resolve().parent.parent / "benches" / "crossings.toml"


def load_crossings(path, points):
    """Return the corners of a crossings file, each placed on the table point of its process and temperature."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"crossings file not found: {path}")
    try:
        by_process = {(str(entry["process"]), float(entry["temp_c"])): name for name, entry in points.items()}
        corners = []
        missing = []
        for entry in tomllib.loads(path.read_text())["corner"]:
            corner = Corner(str(entry["name"]), "", float(entry["vdd"]), float(entry["temp"]), entry["res"],
                            entry["cap"])
            if corner.res not in ("low", "high") or corner.cap not in ("low", "high"):
                raise ValueError(f"{corner.name} has res {corner.res!r} and cap {corner.cap!r}")
            point = by_process.get((str(entry["process"]), corner.temp))
            if point is None:
                missing.append(f"{corner.name} ({entry['process']} at {corner.temp:g} C)")
                continue
            corners.append(replace(corner, point=point))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise SizingError(f"{path} is garbled ({type(error).__name__}: {error})")
    if missing:
        raise SizingError("gm/ID tables have no process point for the crossings " + ", ".join(missing)
                          + f"; {BUILD_HINT}")
    if not corners:
        raise SizingError(f"{path} lists no crossings")
    return corners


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


# As-built design

@dataclass
class Built:
    pair_width: float = field(default=32.0, metadata={"help": "M1/M2 width, um"})
    pair_length: float = field(default=1.0, metadata={"help": "M1/M2 length, um"})
    core_width: float = field(default=8.0, metadata={"help": "bias core unit width, um"})
    core_length: float = field(default=1.0, metadata={"help": "bias core length, um"})
    core_units: int = field(default=4, metadata={"help": "bias core K, units with R_B in their source"})
    rb_width: float = field(default=1.41, metadata={"help": "R_B res_high_po width, um"})
    rb_length: float = field(default=57.0, metadata={"help": "R_B res_high_po length, um"})
    reference_width: float = field(default=10.0, metadata={"help": "pfet_01v8 reference width of M5 and M7, um"})
    tail_width: float = field(default=80.0, metadata={"help": "M5 width, um"})
    m7_width: float = field(default=320.0, metadata={"help": "M7 width, um"})
    mirror_length: float = field(default=1.0, metadata={"help": "length of M5, M7, the shift sources and their "
                                                                "reference, um"})
    load_width: float = field(default=48.0, metadata={"help": "M3/M4 width, um"})
    load_length: float = field(default=2.0, metadata={"help": "M3/M4 length, um"})
    m6_width: float = field(default=384.0, metadata={"help": "M6 width, um"})
    m6_length: float = field(default=0.75, metadata={"help": "M6 length, um"})
    cc_side: float = field(default=22.4, metadata={"help": "Cc cap_mim_m3_1 side, square, um"})
    rz_width: float = field(default=1.41, metadata={"help": "Rz res_high_po width, um"})
    rz_length: float = field(default=9.0, metadata={"help": "Rz res_high_po length, um"})
    shift_source_width: float = field(default=20.0, metadata={"help": "level-shift source pfet_01v8 width, um"})
    shift_sink_width: float = field(default=8.0, metadata={"help": "level-shift sink nfet_01v8 width, um"})
    shift_sink_length: float = field(default=2.0, metadata={"help": "level-shift sink and ng diode length, um"})
    ng_diode_width: float = field(default=4.0, metadata={"help": "nfet_01v8 diode width on ng, carries I_B, um"})
    shift_width: float = field(default=1.41, metadata={"help": "level-shift res_high_po width, um"})
    shift1_length: float = field(default=31.0, metadata={"help": "stage-1 shift res_high_po length, mg to d1, um"})
    shift2_length: float = field(default=26.0, metadata={"help": "stage-2 shift res_high_po length, xg to x, um"})
    bypass_side: float = field(default=20.0, metadata={"help": "C6 cap_mim_m3_1 side across the x-side shift, um"})
    ladder_width: float = field(default=3.0, metadata={"help": "ladder unit res_high_po width, um"})
    ladder_length: float = field(default=50.0, metadata={"help": "ladder unit res_high_po length, um"})
    ladder_units: int = field(default=8, metadata={"help": "ladder units"})
    isolation_n_width: float = field(default=60.0, metadata={"help": "isolation nfet_01v8_lvt width, um"})
    isolation_n_length: float = field(default=0.15, metadata={"help": "isolation nfet_01v8_lvt length, um"})
    isolation_p_width: float = field(default=170.0, metadata={"help": "isolation pfet_01v8_lvt width, um"})
    isolation_p_length: float = field(default=0.42, metadata={"help": "isolation pfet_01v8_lvt length, um"})
    fb_extra: float = field(default=20e-15, metadata={"help": "sense gates and wiring at fb, F"})
    input_dc: float = field(default=0.1, metadata={"help": "input of the gm1 and tap-pole figures, V"})

    def lengths_needed(self):
        return {(PAIR, self.pair_length), (PAIR, self.core_length), (LOAD, self.load_length),
                (LOAD, self.m6_length), (TAIL, self.mirror_length), (BIAS_N, self.shift_sink_length)}


@dataclass
class Check:
    section: str
    corner: str
    name: str
    ok: bool
    decided_by: str = ""
    figure: str = ""

    def label(self):
        return f"{self.name} at {self.corner}"


def exit_status(checks):
    """Return 0 unless an as-built check without a deciding circuit simulation misses."""
    return 2 if any(not c.ok and c.section == "as built" and not c.decided_by for c in checks) else 0


def pair_point(body, density, vds, vdd, vin):
    """Return the pair's table point with its n-well on VDD, or the reason under "error" without one."""
    try:
        vsb = source_bulk_voltage(body.vsg_of_vsb(density, vds), vdd, vin,
                                  low=float(body.vsb[0]), high=float(body.vsb[-1]))
    except Unreachable as error:
        return {"error": str(error)}
    return body.by_density(density, vds, vsb)


def evaluate_built(tables, inputs, built, corner):
    """Evaluate the netlist sizes at one corner."""
    point = corner.point
    core = tables.device(PAIR, point, built.core_length)
    body = tables.body(PAIR, point, built.pair_length)
    load = tables.device(LOAD, point, built.load_length)
    m6_table = tables.device(LOAD, point, built.m6_length)
    mirror = tables.device(TAIL, point, built.mirror_length)
    sink_table = tables.device(BIAS_N, point, built.shift_sink_length)
    r_factor = tables.resistor_factor(corner.res, corner.temp)

    # Solve the bias core and scale the mirrors by width
    r_b = tables.resistance(built.rb_width, built.rb_length) * r_factor
    lowest, highest = core.density_range(VDS_BIAS)
    i_b = solve_beta_multiplier(core.vgs_of_density(VDS_BIAS), built.core_width, built.core_units, r_b,
                                low=1.01 * lowest * built.core_units * built.core_width,
                                high=0.99 * highest * built.core_width)
    i5 = i_b * built.tail_width / built.reference_width
    i7 = i_b * built.m7_width / built.reference_width
    i_shift = i_b * built.shift_source_width / built.reference_width
    i_sink = i_b * built.shift_sink_width / built.ng_diode_width
    density = (i5 / 2) / built.pair_width

    # Look up the pair with its body effect, the others at VSB = 0
    m2 = pair_point(body, density, VDS_PAIR, corner.vdd, built.input_dc)
    if "error" in m2:
        raise SizingError(f"as built at {corner.name}: {m2['error']}")
    m2_top = pair_point(body, density, VDS_PAIR, corner.vdd, inputs.input_high)
    m2_low = pair_point(body, density, VDS_LOW, corner.vdd, inputs.input_low)
    m2_low_flat = body.by_density(density, VDS_LOW, 0.0)
    m6 = m6_table.by_density(i7 / built.m6_width, VDS_M6)
    m6_bottom = m6_table.by_density(i7 / built.m6_width, inputs.output_low)

    # Take M4 and the x-side sink at x, one shift below M6's gate, because the sink's gds is steep there
    r3 = tables.resistance(built.shift_width, built.shift1_length) * r_factor
    r6 = tables.resistance(built.shift_width, built.shift2_length) * r_factor
    x_middle = shifted_drain(m6["vgs"], i_shift, r6)
    m4 = load.by_density((i5 / 2) / built.load_width, x_middle)
    source = mirror.by_density(i_shift / built.shift_source_width, VDS_M7)
    sink = sink_table.by_density(i_sink / built.shift_sink_width, x_middle)

    # Take M5 at the VSD that the top of the input range leaves it, since it sits in triode at 0.2 V
    vsd5 = VDS_TAIL if "error" in m2_top else max(VDS_TAIL, corner.vdd - inputs.input_high - m2_top["vgs"])
    m5 = mirror.by_density(i5 / built.tail_width, vsd5)
    m7 = mirror.by_density(i7 / built.m7_width, VDS_M7)

    # Small-signal figures
    gm1 = m2["gm"] * built.pair_width
    gm6 = m6["gm"] * built.m6_width
    cgd6 = m6["cgd"] * built.m6_width
    c1 = ((m6["cgg"] - m6["cgd"]) * built.m6_width + m4["cgd"] * built.load_width
          + m2["cgd"] * built.pair_width + source["cgd"] * built.shift_source_width
          + sink["cgd"] * built.shift_sink_width)
    c2 = inputs.cl + m7["cgd"] * built.m7_width
    cc = tables.mim_capacitance(built.cc_side, built.cc_side, corner.cap)
    cc_effective = cc + cgd6 + inputs.wiring
    gbw = gm1 / (TWO_PI * cc)
    p2 = second_pole_hz(gm6, cc_effective, c1, c2)
    rz = tables.resistance(built.rz_width, built.rz_length) * r_factor
    r_unit = tables.resistance(built.ladder_width, built.ladder_length) * r_factor
    gain1 = gm1 / (m2["gds"] * built.pair_width + m4["gds"] * built.load_width
                   + source["gds"] * built.shift_source_width + sink["gds"] * built.shift_sink_width)
    gain2 = gm6 / (m6["gds"] * built.m6_width + m7["gds"] * built.m7_width
                   + 1.0 / (built.ladder_units * r_unit))

    # Tap pole of the gain-2 code
    half = built.ladder_units // 2
    r_tap = tap_resistance(r_unit, half, built.ladder_units - half)
    cgg_pair = m2["cgg"] * built.pair_width
    c_fb = cgg_pair / 2 + built.fb_extra

    # Top of the input range
    top = float("nan")
    if "error" not in m2_top:
        top = pair_headroom(m5["vdsat"], m2_top["vgs"])

    # Place d1 and x one shift below the gates, M3 looked up again at its own drain
    m3 = load.by_density((i5 / 2) / built.load_width, VDS_LOAD)
    m3 = load.by_density((i5 / 2) / built.load_width, shifted_drain(m3["vgs"], i_shift, r3))
    d1 = shifted_drain(m3["vgs"], i_shift, r3)
    x = shifted_drain(m6_bottom["vgs"], i_shift, r6)

    # Bottom of the input range, M1 and M2 on their own drains
    nan = float("nan")
    vsg_low, vsdsat_low = (nan, nan) if "error" in m2_low else (m2_low["vgs"], m2_low["vdsat"])
    margins = pair_drain_margins(inputs.input_low, vsg_low, vsdsat_low, m3["vgs"], m6_bottom["vgs"],
                                 i_shift, r3, r6, DR3_GUARD)
    flat = pair_drain_margins(inputs.input_low, m2_low_flat["vgs"], m2_low_flat["vdsat"], m3["vgs"],
                              m6_bottom["vgs"], i_shift, r3, r6, DR3_GUARD)
    sink_bottom = sink_table.by_density(i_sink / built.shift_sink_width, min(d1, x))
    nmos_side = min(d1, x) - max(m3["vdsat"], sink_bottom["vdsat"])
    return {
        "corner": corner, "i_b": i_b, "r_b": r_b, "i5": i5, "i7": i7, "density": density,
        "m2": m2, "m2_top": m2_top, "m2_low": m2_low, "m3": m3, "m4": m4, "m5": m5, "m6": m6, "m7": m7,
        "m6_bottom": m6_bottom, "sink": sink,
        "gm1": gm1, "gm6": gm6, "cgd6": cgd6, "c1": c1, "c2": c2, "cc": cc, "cc_effective": cc_effective,
        "gbw": gbw, "bw_g8": gm1 / (TWO_PI * cc_effective) / 8, "p2": p2, "rz": rz,
        "rz_formula": nulling_resistor(cc, inputs.cl, c1, gm6), "zero": zero_hz(cc, rz, gm6),
        "a1_db": 20 * math.log10(gain1), "a2_db": 20 * math.log10(gain2),
        "a0_db": 20 * math.log10(gain1 * gain2), "r_unit": r_unit, "r_tap": r_tap,
        "cgg_pair": cgg_pair, "c_fb": c_fb, "tap_pole": pole_hz(r_tap, c_fb), "crossover_g2": gbw / 2,
        "headroom": top, "headroom_limit": corner.vdd - inputs.input_high,
        "i_shift": i_shift, "i_sink": i_sink, "r3": r3, "r6": r6, "vgs3": m3["vgs"], "vgs6": m6_bottom["vgs"],
        "d1": d1, "x": x, "vsg_low": vsg_low, "vsdsat_low": vsdsat_low,
        "m1_margin": margins["m1"], "m2_margin": margins["m2"],
        "m1_margin_flat": flat["m1"], "m2_margin_flat": flat["m2"], "nmos_side": nmos_side,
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


# Circuit simulations that overrule a hand-calculation budget
DECIDED_DR3 = "function at every corner, gain 8 from out = 0.15 V, and swing_g8"
DECIDED_OUTPUT = "function at every corner, gain 8 from out = 0.15 V to 1.35 V"
DECIDED_PM = "loop_g1, pm_g1 and pm_min at every corner"
DECIDED_BW = "ac_g8, bw_g8 at every corner"
DECIDED_GAIN = "gain_g8, gain_error_g8 at every corner"
DECIDED_TAP = "loop_g1, pm_min over the four codes at every corner"
DECIDED_CROSSING_DRAIN = "function, gain_g8 and swing_g8 at the crossing (make crossings)"
DECIDED_CROSSING_OUTPUT = "function at the crossing (make crossings), gain 8 from out = 0.15 V to 1.35 V"

NAME_M2 = "M2 drain margin, x = VGS6 - I_ls R6"
NAME_M1 = "M1 drain margin, d1 = VGS3 - I_ls R3"


def at_corner(corner, at_corners, at_crossings):
    return at_corners if corner in CORNERS else at_crossings


def details(verbose):
    """Return a context that shows the detailed tables only when asked for."""
    return contextlib.nullcontext() if verbose else contextlib.redirect_stdout(io.StringIO())


def print_built_inputs(tables, built):
    section("As built (sizes of circuits/, evaluated on the tables)")
    rows = [
        ("M1/M2", PAIR, built.pair_width, built.pair_length, "n-well on vdd"),
        ("bias core", PAIR, built.core_width, built.core_length,
         f"unit, K = {built.core_units} units with R_B, wells on their sources"),
        ("M3/M4", LOAD, built.load_width, built.load_length, "gates on mg"),
        ("M5", TAIL, built.tail_width, built.mirror_length,
         f"{built.tail_width / built.reference_width:g} units of the reference"),
        ("M6", LOAD, built.m6_width, built.m6_length, "gate on xg"),
        ("M7", TAIL, built.m7_width, built.mirror_length,
         f"{built.m7_width / built.reference_width:g} units of the reference"),
        ("reference", TAIL, built.reference_width, built.mirror_length, "carries I_B"),
        ("shift source", TAIL, built.shift_source_width, built.mirror_length,
         f"{built.shift_source_width / built.reference_width:g} units of the reference, into mg and into xg"),
        ("shift sink", BIAS_N, built.shift_sink_width, built.shift_sink_length,
         f"{built.shift_sink_width / built.ng_diode_width:g} times the ng diode, out of d1 and out of x"),
        ("isolation N", LOAD, built.isolation_n_width, built.isolation_n_length, "not evaluated here"),
        ("isolation P", PAIR, built.isolation_p_width, built.isolation_p_length, "not evaluated here"),
    ]
    table(["device", "type", "W um", "L um", "note"],
          [[name, kind, f"{width:g}", f"{length:g}", note] for name, kind, width, length, note in rows])

    def resistor(width, length):
        return f"{tables.resistance(width, length) / 1e3:.2f} kOhm"

    def mim(side):
        return f"{tables.mim_capacitance(side, side, 'nom') * 1e12:.3f} pF"

    passives = [
        ("R_B", f"res_high_po w = {built.rb_width:g} l = {built.rb_length:g}",
         resistor(built.rb_width, built.rb_length)),
        ("Rz", f"res_high_po w = {built.rz_width:g} l = {built.rz_length:g}, xg to Cc",
         resistor(built.rz_width, built.rz_length)),
        ("R3", f"res_high_po w = {built.shift_width:g} l = {built.shift1_length:g}, mg to d1",
         resistor(built.shift_width, built.shift1_length)),
        ("R6", f"res_high_po w = {built.shift_width:g} l = {built.shift2_length:g}, xg to x",
         resistor(built.shift_width, built.shift2_length)),
        ("R_unit", f"res_high_po w = {built.ladder_width:g} l = {built.ladder_length:g}, "
         f"{built.ladder_units} units", resistor(built.ladder_width, built.ladder_length)),
        ("Cc", f"cap_mim_m3_1 {built.cc_side:g} x {built.cc_side:g} um", mim(built.cc_side)),
        ("C6", f"cap_mim_m3_1 {built.bypass_side:g} x {built.bypass_side:g} um, across R6", mim(built.bypass_side)),
    ]
    table(["passive", "device", "tt, 27 C"], [list(row) for row in passives])
    print("  Resistances were measured by ngspice in the tables run, the MIMs follow the kit's area and edge terms.")
    print("  Mirror currents follow the width ratios, and only the pair carries a body effect.")
    print("  The isolation gate is left to the isolation and wakeup benches, since the tables hold no triode sweep.")


def print_built_corners(results, inputs, built):
    section("As built at the five corners")
    rows = []
    checks = []
    for result in results:
        corner = result["corner"]
        ratio = result["p2"] / result["gbw"]
        checks += [
            Check("as built", corner.name, f"p2/GBW >= {P2_OVER_GBW_MIN}", ratio >= P2_OVER_GBW_MIN, DECIDED_PM,
                  f"{ratio:.2f}"),
            Check("as built", corner.name, f"bw_g8 estimate >= {BW_G8_BUDGET / 1e6} MHz",
                  result["bw_g8"] >= BW_G8_BUDGET, DECIDED_BW, f"{result['bw_g8'] / 1e6:.2f} MHz"),
            Check("as built", corner.name, f"A0 >= {A0_MIN_DB} dB", result["a0_db"] >= A0_MIN_DB, DECIDED_GAIN,
                  f"{result['a0_db']:.1f} dB"),
        ]
        rows.append([corner.name, f"{result['i_b'] * 1e6:.2f}", f"{result['i5'] * 1e6:.0f}",
                     f"{result['i7'] * 1e6:.0f}", f"{result['gm1'] * 1e6:.0f}", f"{result['gm6'] * 1e3:.2f}",
                     f"{result['gm6'] / result['i7']:.1f}", f"{result['cgd6'] * 1e15:.1f}",
                     f"{result['c1'] * 1e15:.0f}", f"{result['cc'] * 1e12:.3f}", f"{result['gbw'] / 1e6:.1f}",
                     f"{ratio:.2f}", f"{-result['zero'] / result['p2']:.2f}", f"{result['bw_g8'] / 1e6:.2f}",
                     f"{result['a1_db']:.1f}+{result['a2_db']:.1f}={result['a0_db']:.1f}"])
    table(["corner", "I_B uA", "I5 uA", "I7 uA", "gm1 uS", "gm6 mS", "M6 gm/ID", "Cgd6 fF", "C1 fF", "Cc pF",
           "GBW MHz", "p2/GBW", "-z/p2", "bw_g8 est", "A1+A2=A0 dB"], rows)
    print(f"  gm1 with the input at {built.input_dc:g} V; GBW = gm1/(2 pi Cc); p2 counts Cc + Cgd6 + "
          f"{inputs.wiring * 1e15:.0f} fF wiring")
    print("  C1 lumps x and xg, which C6 ties together, and counts the shift source and sink; A1 counts their gds")
    print("  bw_g8 est = gm1/(2 pi (Cc + Cgd6 + wiring))/8 in MHz; -z/p2 is the Rz zero over p2")
    tt = results[0]
    print(f"  Rz as built {tt['rz']:.0f} Ohm at tt, zero-on-p2 formula {tt['rz_formula']:.0f} Ohm")
    print(f"  wanted: p2/GBW >= {P2_OVER_GBW_MIN}, bw_g8 est >= {BW_G8_BUDGET / 1e6} MHz, A0 >= {A0_MIN_DB} dB "
          "(hand-calculation budgets, the circuit benches decide)")
    return checks


def print_built_headroom(results, inputs):
    section("As built headroom, top of the input range and output stage")
    rows = []
    checks = []
    for result in results:
        corner = result["corner"]
        top = result["m2_top"]
        top_ok = result["headroom"] <= result["headroom_limit"]
        tail_ok = result["m5"]["vdsat"] <= M5_VSDSAT_MAX
        checks.append(Check("as built", corner.name, f"top of range VSD,sat5 + VSG <= VDD - {inputs.input_high} V",
                            top_ok, figure=f"{result['headroom']:.3f} V against {result['headroom_limit']:.2f} V"))

        # The tail's budget belongs to the top of the range at low supply and cold
        if corner.name in ("ss_cold", CROSSING.name):
            checks.append(Check("as built", corner.name, f"M5 VSD,sat <= {M5_VSDSAT_MAX} V", tail_ok,
                                figure=f"{result['m5']['vdsat']:.3f} V"))

        # The output stage's budgets at both ends of the output range
        decided = at_corner(corner, DECIDED_OUTPUT, DECIDED_CROSSING_OUTPUT)
        checks += [Check("as built", corner.name, f"M6 VDS,sat <= {M6_VDSAT_MAX} V",
                         result["m6"]["vdsat"] <= M6_VDSAT_MAX, decided, f"{result['m6']['vdsat']:.3f} V"),
                   Check("as built", corner.name, f"M7 VSD,sat <= {M7_VSDSAT_MAX} V",
                         result["m7"]["vdsat"] <= M7_VSDSAT_MAX, decided, f"{result['m7']['vdsat']:.3f} V")]
        top_cells = ["n/a", "n/a"] if "error" in top else [f"{top['vsb']:.3f}", f"{top['vgs']:.3f}"]
        rows.append([corner.name, f"{corner.vdd:.2f}", f"{result['i_b'] * 1e6:.2f}"] + top_cells
                    + [f"{result['m5']['vdsat']:.3f}",
                       verdict(tail_ok) if corner.name in ("ss_cold", CROSSING.name) else "",
                       f"{result['headroom']:.3f}", f"{result['headroom_limit']:.2f}", verdict(top_ok),
                       f"{result['m6']['vdsat']:.3f}", f"{result['m7']['vdsat']:.3f}"])
    print(f"  top, input {inputs.input_high} V: VSD,sat5 + VSG(pair) <= VDD - {inputs.input_high} V, "
          f"with VSD,sat5 <= {M5_VSDSAT_MAX} V at ss_cold and {CROSSING.name}")
    print(f"  output: M6 VDS,sat <= {M6_VDSAT_MAX} V and M7 VSD,sat <= {M7_VSDSAT_MAX} V")
    print("  VSB solves VSB = VDD - Vin - VSG(VSB) with the pair's n-well on vdd")
    table(["corner", "VDD", "I_B uA", "VSBtop", "VSGtop", "VSDsat5", "", "sum", "limit", "", "VDSsat6",
           "VSDsat7"], rows)
    for result in results:
        if "error" in result["m2_top"]:
            print(f"  {result['corner'].name}: no pair operating point: {result['m2_top']['error']}")

    # Name the cases that the plan singles out
    by_name = {r["corner"].name: r for r in results}
    for name in ("ss_cold", CROSSING.name):
        result = by_name.get(name)
        if result is not None:
            spare = result["headroom_limit"] - result["headroom"]
            print(f"  top of the range at {name}: {result['headroom']:.3f} V against "
                  f"{result['headroom_limit']:.2f} V ({spare * 1e3:+.0f} mV), VSD,sat5 {result['m5']['vdsat']:.3f} V")
    cold, crossing = by_name.get("ss_cold"), by_name.get(CROSSING.name)
    if cold is not None and crossing is not None:
        print(f"  {CROSSING.name} is ss, {CROSSING.vdd} V, {CROSSING.temp:.0f} C with low resistance: "
              f"I_B {crossing['i_b'] * 1e6:.2f} uA, {crossing['i_b'] / cold['i_b']:.2f} times ss_cold")
    return checks


def margin_cell(value):
    return "n/a" if math.isnan(value) else f"{value * 1e3:+.0f}"


def print_built_margins(results, inputs):
    section("As built pair drain margins at the bottom of the input range")
    rows = []
    checks = []
    for result in results:
        corner = result["corner"]
        decided = at_corner(corner, DECIDED_DR3, DECIDED_CROSSING_DRAIN)
        m2_ok, m1_ok = margin_ok(result["m2_margin"]), margin_ok(result["m1_margin"])
        checks += [Check("as built", corner.name, NAME_M2, m2_ok, decided, f"{margin_cell(result['m2_margin'])} mV"),
                   Check("as built", corner.name, NAME_M1, m1_ok, decided, f"{margin_cell(result['m1_margin'])} mV")]
        low = result["m2_low"]
        pair_cells = ["n/a", "n/a", "n/a"] if "error" in low else [
            f"{low['vsb']:.3f}", f"{low['vgs']:.3f}", f"{low['vdsat']:.3f}"]
        spare = result["headroom_limit"] - result["headroom"]
        rows.append([corner.name, f"{corner.vdd:.2f}", f"{result['i_b'] * 1e6:.2f}",
                     f"{result['i_shift'] * 1e6:.1f}"] + pair_cells
                    + [f"{result['vgs6']:.3f}", f"{result['i_shift'] * result['r6']:.3f}", f"{result['x']:.3f}",
                       margin_cell(result["m2_margin"]), f"{result['vgs3']:.3f}",
                       f"{result['i_shift'] * result['r3']:.3f}", f"{result['d1']:.3f}",
                       margin_cell(result["m1_margin"]), margin_cell(result["m2_margin_flat"]),
                       f"{result['nmos_side'] * 1e3:+.0f}", "n/a" if math.isnan(spare) else f"{spare * 1e3:+.0f}",
                       verdict(m2_ok and m1_ok)])
    print(f"  input {inputs.input_low * 1e3:.2f} mV (out {inputs.output_low} V at gain 8): "
          f"VSD2 = Vin + VSG2 - (VGS6 - I_ls R6) and VSD1 = Vin + VSG1 - (VGS3 - I_ls R3),")
    print(f"  each >= VSD,sat of the pair + {DR3_GUARD * 1e3:.0f} mV; VSG1 = VSG2 because both carry I5/2 "
          "with fb at inp")
    print(f"  VGS6 at out {inputs.output_low} V (the tables start at VDS 0.2 V), VGS3 at M3's own drain d1, "
          "R3 and R6 at the corner's resistance")
    print("  flat repeats the M2 margin at VSB = 0; NMOS is the least VDS - VDS,sat of M3, M4 and the sinks at d1 "
          "and x; top is the spare of the top of the range (figures only, not checks)")
    table(["corner", "VDD", "I_B uA", "I_ls uA", "VSBlow", "VSG2", "VSDsat", "VGS6", "I R6", "x", "M2 mV",
           "VGS3", "I R3", "d1", "M1 mV", "flat mV", "NMOS mV", "top mV", ""], rows)
    for result in results:
        if "error" in result["m2_low"]:
            print(f"  {result['corner'].name}: no pair operating point: {result['m2_low']['error']}")

    hot = next((r for r in results if r["corner"].name == "ff_hot"), None)
    if hot is not None:
        print(f"  DR3 margin at ff_hot, input {inputs.input_low * 1e3:.2f} mV: M2 {margin_cell(hot['m2_margin'])} mV "
              f"at x, M1 {margin_cell(hot['m1_margin'])} mV at d1 "
              f"(M2 {margin_cell(hot['m2_margin_flat'])} mV at VSB = 0)")
    return checks


def print_built_tap(results, built):
    section("As built tap pole at the gain-2 tap (DR4)")
    half = built.ladder_units // 2
    rows = []
    for result in results:
        rows.append([result["corner"].name, f"{result['r_unit'] / 1e3:.2f}", f"{result['r_tap'] / 1e3:.2f}",
                     f"{result['cgg_pair'] * 1e15:.0f}", f"{result['c_fb'] * 1e15:.0f}",
                     f"{result['tap_pole'] / 1e6:.0f}", f"{result['crossover_g2'] / 1e6:.1f}",
                     f"{result['tap_pole'] / result['crossover_g2']:.1f}"])
    print(f"  tap Thevenin {half}R || {built.ladder_units - half}R; C at fb = Cgg(M1)/2 + "
          f"{built.fb_extra * 1e15:.0f} fF, with the input at {built.input_dc:g} V")
    print("  assumed: Cgg of one pair device is halved because its source follows its gate in the closed loop,")
    print(f"  and {built.fb_extra * 1e15:.0f} fF of sense gates and wiring at fb is an estimate, not a table figure")
    table(["corner", "R_unit kOhm", "R_tap kOhm", "Cgg(M1) fF", "C_fb fF", "tap MHz", "g2 crossover MHz",
           "ratio"], rows)
    cold = next(r for r in results if r["corner"].name == "ff_cold")
    ok_absolute = cold["tap_pole"] >= TAP_POLE_MIN
    ok_relative = cold["tap_pole"] >= TAP_OVER_CROSSOVER * cold["crossover_g2"]
    print(f"  ff_cold: tap pole {cold['tap_pole'] / 1e6:.0f} MHz >= {TAP_POLE_MIN / 1e6:.0f} MHz: "
          f"{verdict(ok_absolute)}; >= {TAP_OVER_CROSSOVER:g} times the gain-2 crossover "
          f"({TAP_OVER_CROSSOVER * cold['crossover_g2'] / 1e6:.0f} MHz): {verdict(ok_relative)}")
    figure = f"{cold['tap_pole'] / 1e6:.0f} MHz"
    return [Check("as built", "ff_cold", f"tap pole >= {TAP_POLE_MIN / 1e6:.0f} MHz", ok_absolute, DECIDED_TAP,
                  figure),
            Check("as built", "ff_cold", f"tap pole >= {TAP_OVER_CROSSOVER:g} times the gain-2 crossover",
                  ok_relative, DECIDED_TAP, f"{cold['tap_pole'] / cold['crossover_g2']:.1f} times")]


def grouped(checks):
    """Return the checks grouped by name, in the order that the names first appear."""
    groups = {}
    for check in checks:
        groups.setdefault(check.name, []).append(check)
    return groups


def print_key_sizes(tables, built, tt):
    print("  as built: M1/M2 {0} {1:g}/{2:g}, M3/M4 {3} {4:g}/{5:g}, M6 {3} {6:g}/{7:g}, M5 and M7 {8} "
          "{9:g}/{11:g} and {10:g}/{11:g} um".format(
              PAIR, built.pair_width, built.pair_length, LOAD, built.load_width, built.load_length,
              built.m6_width, built.m6_length, TAIL, built.tail_width, built.m7_width, built.mirror_length))
    print(f"  res_high_po R_B {built.rb_width:g} x {built.rb_length:g}, Rz {built.rz_width:g} x {built.rz_length:g}, "
          f"R3 {built.shift_width:g} x {built.shift1_length:g}, R6 {built.shift_width:g} x {built.shift2_length:g} um; "
          f"cap_mim_m3_1 Cc {built.cc_side:g} and C6 {built.bypass_side:g} um square")
    print(f"  at tt: I_B {tt['i_b'] * 1e6:.2f} uA, I5 {tt['i5'] * 1e6:.0f} uA, I7 {tt['i7'] * 1e6:.0f} uA, "
          f"R_B {tt['r_b'] / 1e3:.2f} kOhm, Rz {tt['rz'] / 1e3:.2f} kOhm, "
          f"Cc {tables.mim_capacitance(built.cc_side, built.cc_side, 'nom') * 1e12:.3f} pF, "
          f"C6 {tables.mim_capacitance(built.bypass_side, built.bypass_side, 'nom') * 1e12:.3f} pF")
    print(f"  level shift at tt: {tt['i_shift'] * 1e6:.1f} uA through R3 {tt['r3'] / 1e3:.2f} kOhm "
          f"(mg to d1, {tt['i_shift'] * tt['r3']:.3f} V) and R6 {tt['r6'] / 1e3:.2f} kOhm "
          f"(xg to x, {tt['i_shift'] * tt['r6']:.3f} V)")
    print(f"  isolation gate {LOAD} {built.isolation_n_width:g}/{built.isolation_n_length:g} and {PAIR} "
          f"{built.isolation_p_width:g}/{built.isolation_p_length:g} um, left to the isolation and wakeup benches")


def print_margin_summary(results, crossings, inputs):
    print(f"  pair drain margins at {inputs.input_low * 1e3:.2f} mV in, VSD - (VSD,sat + {DR3_GUARD * 1e3:.0f} mV):")
    rows = [[r["corner"].name, f"{r['i_b'] * 1e6:.2f}", f"{r['vsdsat_low']:.3f}", margin_cell(r["m2_margin"]),
             margin_cell(r["m1_margin"])] for r in results]
    table(["corner", "I_B uA", "VSDsat V", "M2 at x mV", "M1 at d1 mV"], rows)
    if crossings:
        name2, least2 = worst_margin([(r["corner"].name, r["m2_margin"]) for r in crossings])
        name1, least1 = worst_margin([(r["corner"].name, r["m1_margin"]) for r in crossings])
        print(f"  {len(crossings)} crossings: least M2 {margin_cell(least2)} mV at {name2}, "
              f"least M1 {margin_cell(least1)} mV at {name1}")


def print_summary(checks, tables, built, results, crossings, inputs):
    section("Summary")
    print_key_sizes(tables, built, results[0])
    print_margin_summary(results, crossings, inputs)
    first = [c for c in checks if c.section == "first cut"]
    as_built = [c for c in checks if c.section == "as built"]
    print("  first cut I7 = 2 I5: FAIL (recorded failing case)")
    print(f"  first cut I7 = 4 I5: {sum(c.ok for c in first)} of {len(first)} checks pass "
          "(recorded, the as-built sizes replace it)")
    for name, group in grouped(first).items():
        missed = [c.corner for c in group if not c.ok]
        if missed:
            print(f"    missed in the first cut: {name} at {', '.join(missed)}")
    print(f"  as built: {sum(c.ok for c in as_built)} of {len(as_built)} checks pass")
    for name, group in grouped(as_built).items():
        passed = sum(c.ok for c in group)
        hard = [c for c in group if not c.ok and not c.decided_by]
        status = "pass" if passed == len(group) else "FAIL" if hard else "miss"
        print(f"    {status}  {name}: {passed} of {len(group)}")
        for decided_by in dict.fromkeys(c.decided_by for c in group if not c.ok and c.decided_by):
            misses = [f"{c.corner} ({c.figure})" for c in group if not c.ok and c.decided_by == decided_by]
            print(f"          missed in the hand calculation at {', '.join(misses)}; decided on the circuit by "
                  f"{decided_by}")
        for check in hard:
            print(f"          FAIL as built: {check.label()} ({check.figure})")
    print("  All figures are a hand calculation on gm/ID tables, not a circuit simulation; "
          "--verbose prints every table.")
    hard = [check for check in as_built if not check.ok and not check.decided_by]
    if hard:
        print("sizing: FAIL, as-built checks missed: " + ", ".join(c.label() for c in hard))
    else:
        print("sizing: pass, no as-built check missed outside the recorded first cut "
              "and the hand-calculation budgets")
    return exit_status(checks)


def run(tables, inputs, built=None, crossings=(), verbose=False, crossings_source="no crossings file"):
    built = built or Built()
    print("baogainstage op-amp first cut from gm/ID tables")
    print("This is a hand-calculation model on ngspice DC tables, not a circuit simulation.")
    print(f"tables: {tables.directory} ({tables.index.get('ngspice', 'ngspice')}), points "
          + ", ".join(tables.index["points"]))
    print(f"crossings: {crossings_source}, {len(crossings)} corners")
    corners = CORNERS + (CROSSING,)
    needs = {(device, corner.point, length) for device, length in inputs.lengths_needed()
             for corner in corners}
    needs |= {(device, corner.point, length) for device, length in built.lengths_needed()
              for corner in corners + tuple(crossings)}
    tables.require(sorted(needs))
    tables.require_body(sorted({(PAIR, corner.point, built.pair_length) for corner in corners + tuple(crossings)}))

    # Recorded first cut and its departure
    print(f"  first cut: procedure at tt, I7 = 2 I5 and {inputs.i7_over_i5:g} I5, then the five corners and "
          f"{CROSSING.name}", flush=True)
    with details(verbose):
        print_inputs(inputs)
        first = size(tables, replace(inputs, i7_over_i5=2.0))
        print_first_cut(tables, first)
        design = size(tables, inputs)
        if design.failure:
            raise SizingError(f"the departure I7 = {inputs.i7_over_i5:g} I5 cannot be sized: {design.failure}")
        procedure = [("tt", "I7 >= I5 (1 + CL/Cc)", print_design(design))]
        print_devices(tables, design)
        results = [evaluate(tables, design, corner) for corner in CORNERS]
        procedure += print_corners(results)
        crossing = evaluate(tables, design, CROSSING)
        procedure += print_headroom(results + [crossing], inputs)
        cold = next(r for r in results if r["corner"].name == "ss_cold")
        print(f"  {CROSSING.name} is ss, {CROSSING.vdd} V, {CROSSING.temp:.0f} C with low resistance: "
              f"I_B {crossing['i_b'] * 1e6:.2f} uA, {crossing['i_b'] / cold['i_b']:.2f} times ss_cold, "
              f"VSD,sat5 {crossing['vsdsat5'] / cold['vsdsat5']:.2f} times")
        procedure += print_tap_pole(tables, design, results, inputs)
    checks = [Check("first cut", corner, name, ok) for corner, name, ok in procedure]

    # As built
    if verbose:
        print()
    print(f"  as built: the five corners, {CROSSING.name} and {len(crossings)} crossings", flush=True)
    built_results = [evaluate_built(tables, inputs, built, corner) for corner in CORNERS]
    built_crossing = evaluate_built(tables, inputs, built, CROSSING)
    crossing_results = [evaluate_built(tables, inputs, built, corner) for corner in crossings]
    with details(verbose):
        print_built_inputs(tables, built)
        checks += print_built_corners(built_results, inputs, built)
        checks += print_built_headroom(built_results + [built_crossing], inputs)
        checks += print_built_margins(built_results + [built_crossing] + crossing_results, inputs)
        checks += print_built_tap(built_results, built)
    return print_summary(checks, tables, built, built_results + [built_crossing], crossing_results, inputs)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Sizing of the baogainstage op-amp from gm/ID tables: the procedure's first cut and the "
                    "design as built",
        epilog="Exit status: 1 when the tables or the crossings file are missing, incomplete or garbled; 2 when "
               "an as-built check misses that no circuit simulation decides; 0 otherwise. Misses of the recorded "
               "first cut and of the hand-calculation budgets are printed and do not set the status.")
    parser.add_argument("--tables", default="build/tables", help="directory of tables and index.json")
    parser.add_argument("--crossings", default=CROSSINGS_FILE,
                        help="corners of make crossings, evaluated as built (default %(default)s)")
    parser.add_argument("--verbose", "-v", action="store_true",
                        help="print every table of the procedure and of the design as built, not only the summary")
    first_cut = parser.add_argument_group("first cut")
    first_cut.add_argument("--r-unit", type=float, default=6e3, help="ladder unit resistance, Ohm (nominal)")
    first_cut.add_argument("--sense-cap", type=float, default=0.1e-12, help="sense-gate capacitance at fb, F")
    first_cut.add_argument("--m6-length", type=float, default=Inputs.m6_length, help="M6 length, um")
    first_cut.add_argument("--load-length", type=float, default=Inputs.load_length, help="M3/M4 length, um")
    first_cut.add_argument("--tail-length", type=float, default=Inputs.tail_length, help="M5/M7 length, um")
    first_cut.add_argument("--tail-gm-id", type=float, default=Inputs.tail_gm_id, help="M5/M7 gm/ID, S/A")

    # Add one option for every as-built size
    as_built = parser.add_argument_group("as built (defaults are the netlists in circuits/)")
    for item in fields(Built):
        as_built.add_argument("--built-" + item.name.replace("_", "-"), dest="built_" + item.name,
                              type=item.type,
                              default=item.default, help=item.metadata["help"] + " (default %(default)s)")
    args = parser.parse_args(argv)
    inputs = Inputs(r_unit=args.r_unit, sense_cap=args.sense_cap, m6_length=args.m6_length,
                    load_length=args.load_length, tail_length=args.tail_length, tail_gm_id=args.tail_gm_id)
    built = Built(**{item.name: getattr(args, "built_" + item.name) for item in fields(Built)})
    try:
        tables = Tables(args.tables)
        crossings = load_crossings(args.crossings, tables.index["points"])
        source = Path(args.crossings).resolve()
        with contextlib.suppress(ValueError):
            source = source.relative_to(Path.cwd())
        return run(tables, inputs, built, crossings, args.verbose, str(source))
    except (SizingError, Unreachable) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
