"""Two-stage Miller sizing from gm/ID tables"""

import argparse
import math
import sys
import tomllib
from collections import namedtuple
from pathlib import Path
from types import SimpleNamespace

from baogainstage.tables import BUILD_HINT, TableError, TableSet, Unreachable

TWO_PI = 2.0 * math.pi
CROSSINGS_FILE = Path(__file__).resolve().parent.parent / "benches" / "crossings.toml"
PAIR, LOAD, TAIL = "pfet_01v8_lvt", "nfet_01v8_lvt", "pfet_01v8"

# Load, ranges and budgets
CL, WIRING = 2e-12, 30e-15
INPUT_HIGH, INPUT_LOW, OUTPUT_LOW, OUTPUT_HIGH = 0.5, 0.01875, 0.15, 1.35
BUDGET_OUTPUT, BUDGET_GAIN = 0.3, 8
P2_OVER_GBW_MIN, BW_G8_BUDGET, A0_MIN_DB, A0_TARGET_DB = 2.2, 4.6e6, 64.0, 66.0
M5_VSDSAT_MAX, M6_VDSAT_MAX, M7_VSDSAT_MAX = 0.15, 0.12, 0.2
DR3_GUARD = 0.05
TAP_POLE_MIN, TAP_OVER_CROSSOVER = 150e6, 4.0

# Drain voltages of the table lookups
VDS_PAIR, VDS_LOAD, VDS_M6, VDS_M7, VDS_TAIL, VDS_LOW, VDS_BIAS = 0.5, 0.5, 0.75, 0.9, 0.2, 0.2, 0.5

# Targets of the first cut, whose ladder is its own 8 units of 6 kOhm
FIRST_CUT = {"cc": 1.0e-12, "gbw": 55e6, "pair_gm_id": 10.0, "bias_current": 10e-6, "bias_ratio": 4.0,
             "gm6_over_gm1": 10.0, "i7_over_i5": 4.0, "pair_length": 0.5, "load_length": 1.0, "m6_length": 1.0,
             "tail_length": 1.0, "tail_gm_id": 14.0, "r_unit": 6e3, "ladder_units": 8, "sense_cap": 0.1e-12}

# Sizes of circuits/, in um, F and V
# A ladder unit is two res_high_po halves in series. Each half carries its own
# contact head, so a unit is counted as two devices and not as one device of
# twice the length.
BUILT = {"pair_width": 72.0, "pair_length": 1.5, "core_width": 8.0, "core_length": 1.0, "core_units": 4,
         "reference_width": 10.0, "tail_width": 120.0, "m7_width": 320.0, "mirror_length": 1.0,
         "load_width": 56.0, "load_length": 2.0, "degeneration_width": 2.85, "degeneration_length": 5.3,
         "m6_width": 384.0, "m6_length": 0.75, "shift_source_width": 52.0, "shift_source_length": 2.0,
         "isolation_n_width": 60.0, "isolation_n_length": 0.15, "isolation_p_width": 170.0,
         "isolation_p_length": 0.42, "rb_width": 1.41, "rb_length": 57.0, "rz_width": 1.41, "rz_length": 6.0,
         "shift_width": 1.41, "shift1_length": 60.0, "shift2_length": 30.0, "cc_side": 28.0, "bypass_side": 20.0,
         "mirror_bypass_side": 12.0,
         "ladder_width": 5.73, "ladder_length": 13.2, "ladder_halves": 2, "ladder_units": 16, "tap2_units": 8,
         "fb_extra": 20e-15, "input_dc": 0.1}

# Benches that decide a hand-calculation budget, at the corners and at the crossings
DECIDED_PM = ("loop_g1, pm_g1 and pm_min at every corner", "")
DECIDED_BW = ("ac_g8, bw_g8 at every corner", "")
DECIDED_GAIN = ("gain_g8, gain_error_g8 at every corner", "")
DECIDED_OUTPUT = ("function at every corner, gain 8 from out = 0.15 V to 1.35 V",
                  "function at the crossing (make crossings), gain 8 from out = 0.15 V to 1.35 V")
DECIDED_DRAIN = ("function at every corner, gain 8 from out = 0.15 V, and swing_g8",
                 "function, gain_g8 and swing_g8 at the crossing (make crossings)")
DECIDED_LOAD = ("function at every corner, gain 8 up to out = 1.35 V, and swing_g8",
                "function, gain_g8 and swing_g8 at the crossing (make crossings)")
DECIDED_TAP = ("loop_g1, pm_min at every corner", "loop_g1, pm_min at the crossing (make crossings)")
DECIDED_LOOP = ("loop_g1, dc_gain_db at every corner", "loop_g1, dc_gain_db at the crossing (make crossings)")
NONE = ("", "")
NAME_M2 = "M2 drain margin, x = VGS6 - I_ls R6"
NAME_M1 = "M1 drain margin, d1 = VGS3 + I3 Rs - I_ls R3"
NAME_M4 = "M4 drain margin, VDS4 = x - I3 Rs at out = 1.35 V"
NAME_A0 = f"A0 >= {A0_TARGET_DB:g} dB at out = {BUDGET_OUTPUT:g} V, gain {BUDGET_GAIN}"

# Where a rule applies: corner names, or None for every corner and crossing
FIVE = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CHECKED = FIVE + ("ss_cold_low_r",)
VOLT, MILLIVOLT, MEGAHERTZ, RATIO = (1.0, ".3f", " V"), (1e3, "+.0f", " mV"), (1e-6, ".2f", " MHz"), (1.0, ".2f", "")

# Rules of both cuts and of the design as built
# A limit given as a name is read from the same result. M5 is held to its
# budget as built only at low supply and cold, where the top of the range binds.
# The tap pole is a budget rather than a hard check, because the larger pair
# puts more Cgg on fb and the phase margin that it costs is measured on the
# circuit by loop_g1 at every code.
Rule = namedtuple("Rule", "name key sense limit where unit decided stage")
RULES = [Rule(*row) for row in (
    ("I7 >= I5 (1 + CL/Cc)", "i7", ">=", "i7_needed", ("tt",), (1e6, ".0f", " uA"), NONE, "first cut"),
    (f"p2/GBW >= {P2_OVER_GBW_MIN}", "p2_gbw", ">=", P2_OVER_GBW_MIN, FIVE, RATIO, DECIDED_PM, "both"),
    (f"bw_g8 estimate >= {BW_G8_BUDGET / 1e6} MHz", "bw_g8", ">=", BW_G8_BUDGET, FIVE, MEGAHERTZ, DECIDED_BW, "both"),
    (f"A0 >= {A0_MIN_DB} dB", "a0_db", ">=", A0_MIN_DB, FIVE, (1.0, ".1f", " dB"), DECIDED_GAIN, "first cut"),
    (NAME_A0, "a0_db", ">=", A0_TARGET_DB, None, (1.0, ".1f", " dB"), DECIDED_LOOP, "as built"),
    (f"top of range VSD,sat5 + VSG <= VDD - {INPUT_HIGH} V", "headroom", "<=", "headroom_limit", CHECKED, VOLT,
     NONE, "both"),
    (f"M5 VSD,sat <= {M5_VSDSAT_MAX} V", "vsdsat5", "<=", M5_VSDSAT_MAX, CHECKED, VOLT, NONE, "first cut"),
    (f"M5 VSD,sat <= {M5_VSDSAT_MAX} V", "vsdsat5", "<=", M5_VSDSAT_MAX, ("ss_cold", "ss_cold_low_r"), VOLT, NONE,
     "as built"),
    ("DR3 margin", "dr3_margin", ">=", 0.0, CHECKED, MILLIVOLT, NONE, "first cut"),
    (f"M6 VDS,sat <= {M6_VDSAT_MAX} V", "vdsat6", "<=", M6_VDSAT_MAX, CHECKED, VOLT, DECIDED_OUTPUT, "both"),
    (f"M7 VSD,sat <= {M7_VSDSAT_MAX} V", "vsdsat7", "<=", M7_VSDSAT_MAX, CHECKED, VOLT, DECIDED_OUTPUT, "both"),
    (NAME_M2, "m2_margin", ">=", 0.0, None, MILLIVOLT, DECIDED_DRAIN, "as built"),
    (NAME_M1, "m1_margin", ">=", 0.0, None, MILLIVOLT, DECIDED_DRAIN, "as built"),
    (NAME_M4, "m4_margin", ">=", 0.0, None, MILLIVOLT, DECIDED_LOAD, "as built"),
    (f"tap pole >= {TAP_POLE_MIN / 1e6:.0f} MHz", "tap_pole", ">=", TAP_POLE_MIN, ("ff_cold",), (1e-6, ".0f", " MHz"),
     DECIDED_TAP, "both"),
    (f"tap pole >= {TAP_OVER_CROSSOVER:g} times the gain-2 crossover", "tap_ratio", ">=", TAP_OVER_CROSSOVER, None,
     (1.0, ".1f", " times"), DECIDED_TAP, "both"),
)]
Check = namedtuple("Check", "corner name ok decided_by figure", defaults=("", ""))
Corner = namedtuple("Corner", "name point vdd temp res cap")
CORNERS = (Corner("tt", "tt_27", 1.80, 27, "nom", "nom"), Corner("ss_cold", "ss_m40", 1.62, -40, "high", "high"),
           Corner("ss_hot", "ss_85", 1.62, 85, "high", "high"), Corner("ff_cold", "ff_m40", 1.98, -40, "low", "low"),
           Corner("ff_hot", "ff_85", 1.98, 85, "low", "low"))
CROSSING = Corner("ss_cold_low_r", "ss_m40", 1.62, -40, "low", "high")


class SizingError(Exception):
    pass


# Equations

def second_pole_hz(gm6, cc, c1, c2):
    return gm6 * cc / (TWO_PI * (c1 * c2 + cc * (c1 + c2)))


def pole_hz(resistance, capacitance):
    return 1.0 / (TWO_PI * resistance * capacitance)


def tap_resistance(r_unit, units_above, units_below):
    return r_unit * units_above * units_below / (units_above + units_below)


def shifted_drain(vgs_gate, current, resistance):
    if not (math.isfinite(current) and current > 0 and math.isfinite(resistance) and resistance > 0):
        raise SizingError(f"level shift needs a positive current and resistance, got {current!r} A "
                          f"and {resistance!r} Ohm")
    return vgs_gate - current * resistance


def drain_margin(vin, vsg, drain, vsdsat, guard=DR3_GUARD):
    """Return VSD - (VSD,sat + guard) of a pair device with VSD = Vin + VSG - drain."""
    return (vin + vsg - drain) - (vsdsat + guard)


def check_degeneration(current, degeneration):
    if not (math.isfinite(current) and current > 0 and math.isfinite(degeneration) and degeneration >= 0):
        raise SizingError(f"source degeneration needs a positive current and a resistance of at least 0, got "
                          f"{current!r} A and {degeneration!r} Ohm")


def diode_drain(vgs, current, degeneration, shift_current, shift_resistance):
    """Return the drain of a diode with Rs in its source and its gate one level shift above the drain."""
    check_degeneration(current, degeneration)
    if not math.isfinite(vgs):
        raise SizingError(f"diode drain needs a finite VGS, got {vgs!r} V")
    return shifted_drain(vgs + current * degeneration, shift_current, shift_resistance)


def degenerated_margin(drain, current, degeneration, vdsat, guard=DR3_GUARD):
    """Return VDS - (VDS,sat + guard) of an NMOS whose source sits I Rs above vss."""
    check_degeneration(current, degeneration)
    return (drain - current * degeneration) - (vdsat + guard)


def degenerated_gds(gds, gm, degeneration):
    """Return the output conductance of a device with Rs in its source, gds/(1 + gm Rs)."""
    if not (math.isfinite(gds) and gds > 0 and math.isfinite(gm) and gm > 0 and math.isfinite(degeneration)
            and degeneration >= 0):
        raise SizingError(f"degenerated output needs positive gm and gds and Rs of at least 0, got gm {gm!r} S, "
                          f"gds {gds!r} S and Rs {degeneration!r} Ohm")
    return gds / (1.0 + gm * degeneration)


def node_gain(gm, conductances):
    """Return the total conductance on a node and the gain gm/G into it."""
    try:
        parts = [float(value) for value in conductances]
        gm = float(gm)
    except (TypeError, ValueError):
        raise SizingError(f"conductance budget needs numbers, got gm {gm!r} and {conductances!r}")
    if not parts or not all(math.isfinite(value) and value > 0 for value in parts + [gm]):
        raise SizingError(f"conductance budget needs a positive gm and positive conductances, got gm {gm!r} "
                          f"and {parts!r}")
    total = math.fsum(parts)
    return total, gm / total


def worst_margin(margins):
    """Return the (name, value) with the least value; one that could not be computed counts as the worst."""
    if not margins:
        raise SizingError("no margins to compare")
    checked = []
    for name, value in margins:
        try:
            checked.append((name, float(value)))
        except (TypeError, ValueError):
            raise SizingError(f"margin at {name} is not a number: {value!r}")
    return min(checked, key=lambda item: (not math.isnan(item[1]), item[1]))


def bisect(excess, low, high, steps, middle=lambda low, high: 0.5 * (low + high)):
    """Narrow [low, high] around the root of a falling excess and return its middle."""
    for _ in range(steps):
        point = middle(low, high)
        low, high = (point, high) if excess(point) > 0 else (low, point)
    return middle(low, high)


def source_bulk_voltage(vsg_of_vsb, vdd, vin, low=0.0, high=1.5, steps=60):
    """Solve VSB = VDD - Vin - VSG(VSB) for a PMOS pair whose n-well sits on VDD."""
    def excess(vsb):
        return vdd - vin - vsg_of_vsb(vsb) - vsb

    if excess(low) < 0:
        raise Unreachable(f"pair source would sit above VDD - {low:g} V (VSG {vsg_of_vsb(low):.3f} V, "
                          f"VDD {vdd:.2f} V, input {vin:.3f} V)")
    if excess(high) > 0:
        raise Unreachable(f"pair VSB above the tabled {high:g} V (VDD {vdd:.2f} V, input {vin:.3f} V)")
    return bisect(excess, low, high, steps)


def solve_beta_multiplier(vsg_of_density, w_unit, k, r_b, low=1e-9, high=1e-3, steps=80):
    """Solve VSG(I/W) = VSG(I/(K W)) + I R_B for the core current, by bisection on log I."""
    def excess(current):
        return vsg_of_density(current / w_unit) - vsg_of_density(current / (k * w_unit)) - current * r_b

    if excess(low) <= 0 or excess(high) >= 0:
        raise SizingError(f"beta multiplier has no solution between {low:g} and {high:g} A (R_B {r_b:.0f} Ohm)")
    return bisect(excess, low, high, steps, lambda low, high: math.sqrt(low * high))


def core_current(table, width, units, r_b):
    """Solve the beta multiplier within the densities that the table holds."""
    lowest, highest = table.density_range(VDS_BIAS)
    return solve_beta_multiplier(table.vgs_of_density(VDS_BIAS), width, units, r_b,
                                 low=1.01 * lowest * units * width, high=0.99 * highest * width)


def pair_point(body, id_w, vds, vdd, vin):
    """Return the point of a pair device with its n-well on VDD, or NaN figures and the reason."""
    try:
        vsb = source_bulk_voltage(lambda v: body.by_density(id_w, vds, v)["vgs"], vdd, vin,
                                  low=float(body.vsb[0]), high=float(body.vsb[-1]))
    except Unreachable as error:
        return {"error": str(error), "vsb": math.nan, "vgs": math.nan, "vdsat": math.nan}
    return body.by_density(id_w, vds, vsb)


def load_crossings(path, points):
    """Return the corners of a crossings file, each on the table point of its process and temperature."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"crossings file not found: {path}")
    corners, missing = [], []
    try:
        by_process = {(str(entry["process"]), float(entry["temp_c"])): name for name, entry in points.items()}
        for entry in tomllib.loads(path.read_text())["corner"]:
            corner = Corner(str(entry["name"]), "", float(entry["vdd"]), float(entry["temp"]), entry["res"],
                            entry["cap"])
            if corner.res not in ("low", "high") or corner.cap not in ("low", "high"):
                raise ValueError(f"{corner.name} has res {corner.res!r} and cap {corner.cap!r}")
            point = by_process.get((str(entry["process"]), corner.temp))
            if point is None:
                missing.append(f"{corner.name} ({entry['process']} at {corner.temp:g} C)")
            corners.append(corner._replace(point=point))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise SizingError(f"{path} is garbled ({type(error).__name__}: {error})")
    if missing:
        raise SizingError(f"gm/ID tables have no process point for the crossings {', '.join(missing)}; {BUILD_HINT}")
    if not corners:
        raise SizingError(f"{path} lists no crossings")
    return corners


# Checks

def judge(rule, result):
    """Judge one result by one rule; a figure that could not be computed fails."""
    corner = result["corner"]
    if rule.sense not in (">=", "<="):
        raise SizingError(f"rule '{rule.name}' has an unknown sense {rule.sense!r}")
    try:
        value = float(result[rule.key])
        limit = float(result[rule.limit] if isinstance(rule.limit, str) else rule.limit)
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"rule '{rule.name}' has no figure at {corner.name} ({type(error).__name__}: {error})")
    scale, spec, unit = rule.unit
    figure = cell(value, scale, spec) + unit + (f" against {cell(limit, scale, spec)}{unit}"
                                                if isinstance(rule.limit, str) else "")
    ok = value >= limit if rule.sense == ">=" else value <= limit
    return Check(corner.name, rule.name, ok, rule.decided[corner not in CORNERS], figure)


def check_all(results, stage):
    return [judge(rule, result) for rule in RULES if rule.stage in (stage, "both") for result in results
            if rule.where is None or result["corner"].name in rule.where]


def exit_status(checks):
    """Return 2 when an as-built check misses that no circuit simulation decides, else 0."""
    return 2 if any(not check.ok and not check.decided_by for check in checks) else 0


# First cut

def size(tables, i7_over_i5):
    """Apply the two-stage Miller procedure at tt."""
    design = SimpleNamespace(**{**FIRST_CUT, "i7_over_i5": i7_over_i5}, gm1_start=0.0, cgd6=0.0, failure="")
    pair, load, m6_table, tail = (tables.device(kind, "tt_27", length) for kind, length in (
        (PAIR, design.pair_length), (LOAD, design.load_length), (LOAD, design.m6_length), (TAIL, design.tail_length)))

    # Iterate gm1 on Cc + Cgd6 + wiring, with I5 = 2 gm1/(gm/ID)
    for iteration in range(1, 51):
        design.iterations = iteration
        design.gm1 = TWO_PI * design.gbw * (design.cc + design.cgd6 + WIRING)
        design.gm1_start = design.gm1_start or design.gm1
        design.i5 = 2 * design.gm1 / design.pair_gm_id
        design.i7, design.gm6 = design.i7_over_i5 * design.i5, design.gm6_over_gm1 * design.gm1
        design.m6_gm_id = design.gm6 / design.i7
        try:
            m6 = m6_table.by_gm_id(design.m6_gm_id, VDS_M6)
        except Unreachable as error:
            design.failure = f"M6 cannot reach {design.m6_gm_id:.1f} S/A at tt ({error})"
            return design
        previous, design.cgd6 = design.cgd6, m6["cgd"] * design.i7 / m6["id_w"]
        if abs(design.cgd6 - previous) < 1e-17:
            break
    else:
        raise SizingError("gm1 iteration on Cgd6 did not converge in 50 steps")

    # Size the pair and core at one density, M3/M4 at VGS6, M5 and M7 at one density
    pair_at = pair.by_gm_id(design.pair_gm_id, VDS_PAIR)
    vsg = pair.vgs_of_density(VDS_BIAS)
    design.r_b = (vsg(pair_at["id_w"]) - vsg(pair_at["id_w"] / design.bias_ratio)) / design.bias_current
    load_point = load.by_vgs(m6["vgs"], VDS_LOAD)
    tail_point = tail.by_gm_id(design.tail_gm_id, VDS_TAIL)
    design.widths = {"pair": design.i5 / 2 / pair_at["id_w"], "core": design.bias_current / pair_at["id_w"],
                     "load": design.i5 / 2 / load_point["id_w"], "m6": design.i7 / m6["id_w"],
                     "tail": design.i5 / tail_point["id_w"], "m7": design.i7 / tail_point["id_w"]}

    # Place the zero on p2 with C1 counted
    design.c1 = evaluate(tables, design, CORNERS[0])["c1"]
    design.rz = (design.cc + CL + design.c1 + design.c1 * CL / design.cc) / (design.gm6 * design.cc)
    return design


def evaluate(tables, design, corner):
    """Evaluate the first cut at one corner with its tt sizes and the bias solved again."""
    widths = design.widths
    pair, load, m6_table, tail = (tables.device(kind, corner.point, length) for kind, length in (
        (PAIR, design.pair_length), (LOAD, design.load_length), (LOAD, design.m6_length), (TAIL, design.tail_length)))
    r_factor = tables.resistor_factor(corner.res, corner.temp)
    i_b = core_current(pair, widths["core"], design.bias_ratio, design.r_b * r_factor)
    i5, i7 = design.i5 * i_b / design.bias_current, design.i7 * i_b / design.bias_current

    # Look up every device at its density
    m2, m2_low = (pair.by_density(i_b / widths["core"], vds) for vds in (VDS_PAIR, VDS_LOW))
    m4 = load.by_density(i5 / 2 / widths["load"], VDS_LOAD)
    m6, m6_low = (m6_table.by_density(i7 / widths["m6"], vds) for vds in (VDS_M6, VDS_LOW))
    m5 = tail.by_density(i5 / widths["tail"], VDS_TAIL)
    m7, m7_low = (tail.by_density(i7 / widths["m7"], vds) for vds in (VDS_M7, VDS_LOW))

    # Work out the small-signal figures, with the first cut's ladder on vo
    gm1, gm6, cgd6 = m2["gm"] * widths["pair"], m6["gm"] * widths["m6"], m6["cgd"] * widths["m6"]
    c1 = (m6["cgg"] - m6["cgd"]) * widths["m6"] + m4["cgd"] * widths["load"] + m2["cgd"] * widths["pair"]
    cc_effective = design.cc * tables.capacitor_factor(corner.cap) + cgd6 + WIRING
    gbw = gm1 / (TWO_PI * cc_effective)
    gain1 = gm1 / (m2["gds"] * widths["pair"] + m4["gds"] * widths["load"])
    gain2 = gm6 / (m6["gds"] * widths["m6"] + m7["gds"] * widths["m7"]
                   + 1.0 / (design.ladder_units * design.r_unit * r_factor))

    # Find the gain-2 tap's pole with the pair's Cgs and the sense gates on fb
    half = design.ladder_units // 2
    r_tap = tap_resistance(design.r_unit * r_factor, design.ladder_units - half, half)
    c_fb = m2["cgs"] * widths["pair"] + design.sense_cap
    tap_pole = pole_hz(r_tap, c_fb)
    return {"corner": corner, "i_b": i_b, "i5": i5, "i7": i7, "i7_needed": i5 * (1 + CL / design.cc), "gm1": gm1,
            "gm6": gm6, "gm6_gm_id": gm6 / i7, "m6_peak": m6_table.at_vds(VDS_M6)["gm_id"].max(), "cgd6": cgd6,
            "c1": c1, "gbw": gbw, "bw_g8": gbw / 8, "a0_db": 20 * math.log10(gain1 * gain2),
            "p2_gbw": second_pole_hz(gm6, cc_effective, c1, CL + m7["cgd"] * widths["m7"]) / gbw,
            "vsdsat5": m5["vdsat"], "headroom": m5["vdsat"] + m2["vgs"], "headroom_limit": corner.vdd - INPUT_HIGH,
            "dr3_margin": drain_margin(INPUT_LOW, m2_low["vgs"], m4["vgs"], m2_low["vdsat"]),
            "vdsat6": m6_low["vdsat"], "vsdsat7": m7_low["vdsat"], "r_tap": r_tap, "c_fb": c_fb,
            "tap_pole": tap_pole, "crossover_g2": gbw / 2, "tap_ratio": tap_pole / (gbw / 2)}


# Design as built

def built_sizes(**changes):
    built = SimpleNamespace(**{**BUILT, **changes})
    if set(changes) - set(BUILT):
        raise SizingError(f"no as-built size named {', '.join(sorted(set(changes) - set(BUILT)))}")
    if not 0 < built.tap2_units < built.ladder_units:
        raise SizingError(f"the gain-2 tap must sit inside the ladder, not at {built.tap2_units} of "
                          f"{built.ladder_units} units")
    return built


def evaluate_built(tables, built, corner):
    """Evaluate the netlist sizes at one corner."""
    core, load, m6_table, mirror, shift_table = (tables.device(kind, corner.point, length) for kind, length in (
        (PAIR, built.core_length), (LOAD, built.load_length), (LOAD, built.m6_length), (TAIL, built.mirror_length),
        (TAIL, built.shift_source_length)))
    body = tables.device(PAIR, corner.point, built.pair_length, body=True)

    def resistor(width, length):
        return tables.resistance(width, length, corner.res, corner.temp)

    # Solve the bias core and scale the mirrors of the reference's length by width
    r_b = resistor(built.rb_width, built.rb_length)
    i_b = core_current(core, built.core_width, built.core_units, r_b)
    i5, i7 = i_b * built.tail_width / built.reference_width, i_b * built.m7_width / built.reference_width
    density = i5 / 2 / built.pair_width

    # Copy the reference's VSG, taken at its own drain, onto the longer shift sources
    reference = i_b / built.reference_width
    vsg_reference = mirror.by_density(reference, mirror.by_density(reference, VDS_M7)["vgs"])["vgs"]
    source = shift_table.by_vgs(vsg_reference, VDS_M7)
    i_shift = source["id_w"] * built.shift_source_width
    i3 = i5 / 2 + i_shift

    # Look up the pair with its body effect at three inputs, the others at VSB = 0
    m2 = pair_point(body, density, VDS_PAIR, corner.vdd, built.input_dc)
    if "error" in m2:
        raise SizingError(f"as built at {corner.name}: {m2['error']}")
    m2_top = pair_point(body, density, VDS_PAIR, corner.vdd, INPUT_HIGH)
    m2_low = pair_point(body, density, VDS_LOW, corner.vdd, INPUT_LOW)
    m6_at = {vds: m6_table.by_density(i7 / built.m6_width, vds)
             for vds in (VDS_M6, OUTPUT_LOW, BUDGET_OUTPUT, OUTPUT_HIGH)}
    m6 = m6_at[VDS_M6]

    # Take M5 at the VSD that the top of the input range leaves it, since it sits in triode at 0.2 V
    vsd5 = VDS_TAIL if "error" in m2_top else max(VDS_TAIL, corner.vdd - INPUT_HIGH - m2_top["vgs"])
    m5 = mirror.by_density(i5 / built.tail_width, vsd5)
    m7 = mirror.by_density(i7 / built.m7_width, VDS_M7)

    # Place d1 one shift below mg, M3 looked up again at its own drain
    # M3 and M4 are taken at VSB = 0 although their sources sit I3 Rs above vss,
    # so VGS3 reads about 10 mV low.
    r3, r6 = resistor(built.shift_width, built.shift1_length), resistor(built.shift_width, built.shift2_length)
    rs = resistor(built.degeneration_width, built.degeneration_length)
    m3 = load.by_density(i3 / built.load_width, VDS_LOAD)
    m3 = load.by_density(i3 / built.load_width, diode_drain(m3["vgs"], i3, rs, i_shift, r3) - i3 * rs)
    d1 = diode_drain(m3["vgs"], i3, rs, i_shift, r3)

    # Place x one shift below M6's gate at the bottom, the budget point and the top of the range
    # The tables stop at VDS = 0.9 V, so M6 at out = 1.35 V and M7 at out = 0.3 V
    # are taken at 0.9 V. x_top then reads a few mV high and M7's gds a few uS high.
    x, x_budget, x_top = (shifted_drain(m6_at[vds]["vgs"], i_shift, r6)
                          for vds in (OUTPUT_LOW, BUDGET_OUTPUT, OUTPUT_HIGH))
    m4_top = load.by_density(i3 / built.load_width, x_top - i3 * rs)

    # Budget the conductances at x and vo with out at the bottom of gain_g8's sweep
    vin = BUDGET_OUTPUT / BUDGET_GAIN
    m2_budget = pair_point(body, density, VDS_PAIR, corner.vdd, vin)
    if "error" not in m2_budget:
        m2_budget = pair_point(body, density, vin + m2_budget["vgs"] - x_budget, corner.vdd, vin)
    m4 = load.by_density(i3 / built.load_width, x_budget - i3 * rs)
    m6_budget = m6_at[BUDGET_OUTPUT]
    r_unit = built.ladder_halves * resistor(built.ladder_width, built.ladder_length)
    budget = {"g_pair": m2_budget["gds"] * built.pair_width, "gm1_budget": m2_budget["gm"] * built.pair_width,
              "g_m4": m4["gds"] * built.load_width, "gm_rs": m4["gm"] * built.load_width * rs,
              "g_source": source["gds"] * built.shift_source_width, "g_m6": m6_budget["gds"] * built.m6_width,
              "g_m7": m7["gds"] * built.m7_width, "g_ladder": 1.0 / (built.ladder_units * r_unit),
              "gm6_budget": m6_budget["gm"] * built.m6_width}
    budget["g_m4_out"] = degenerated_gds(budget["g_m4"], m4["gm"] * built.load_width, rs)
    budget["g_x"], gain1 = math.nan, math.nan
    if "error" not in m2_budget:
        budget["g_x"], gain1 = node_gain(budget["gm1_budget"], (budget["g_pair"], budget["g_m4_out"],
                                                                budget["g_source"]))
    budget["g_vo"], gain2 = node_gain(budget["gm6_budget"], (budget["g_m6"], budget["g_m7"], budget["g_ladder"]))

    # Work out the small-signal figures
    gm1, gm6, cgd6 = m2["gm"] * built.pair_width, m6["gm"] * built.m6_width, m6["cgd"] * built.m6_width
    c1 = ((m6["cgg"] - m6["cgd"]) * built.m6_width + m4["cgd"] * built.load_width + m2["cgd"] * built.pair_width
          + source["cgd"] * built.shift_source_width)
    cc = tables.mim_capacitance(built.cc_side, corner.cap)
    gbw = gm1 / (TWO_PI * cc)
    p2 = second_pole_hz(gm6, cc + cgd6 + WIRING, c1, CL + m7["cgd"] * built.m7_width)
    rz = resistor(built.rz_width, built.rz_length)
    zero = 1.0 / (TWO_PI * cc * (1.0 / gm6 - rz))

    # Find the gain-2 tap's pole with everything on fb
    r_tap = tap_resistance(r_unit, built.ladder_units - built.tap2_units, built.tap2_units)
    c_fb = m2["cgg"] * built.pair_width / 2 + built.fb_extra
    tap_pole = pole_hz(r_tap, c_fb)
    errors = [f"input {level:g} V: {point['error']}" for level, point in
              ((INPUT_HIGH, m2_top), (INPUT_LOW, m2_low), (vin, m2_budget)) if "error" in point]
    return {"corner": corner, "errors": errors, "vdd": corner.vdd, "i_b": i_b, "i5": i5, "i7": i7,
            "i_shift": i_shift, "i3": i3, "r_b": r_b, "rz": rz, "rs": rs,
            "rz_zero_on_p2": (cc + CL + c1 + c1 * CL / cc) / (gm6 * cc), "zero_over_p2": -zero / p2, "r3": r3,
            "r6": r6, "gm1": gm1, "gm6": gm6, "cgd6": cgd6, "c1": c1, "cc": cc, "gbw": gbw,
            "p2_gbw": p2 / gbw, "bw_g8": gm1 / (TWO_PI * (cc + cgd6 + WIRING)) / 8, **budget,
            "a1_db": 20 * math.log10(gain1), "a2_db": 20 * math.log10(gain2),
            "a0_db": 20 * math.log10(gain1 * gain2), "r_unit": r_unit,
            "r_tap": r_tap, "c_fb": c_fb, "tap_pole": tap_pole, "crossover_g2": gbw / 2,
            "tap_ratio": tap_pole / (gbw / 2), "headroom": m5["vdsat"] + m2_top["vgs"],
            "headroom_limit": corner.vdd - INPUT_HIGH, "vsdsat5": m5["vdsat"], "vdsat6": m6["vdsat"],
            "vsdsat7": m7["vdsat"], "vgs3": m3["vgs"], "d1": d1, "vgs6": m6_at[OUTPUT_LOW]["vgs"], "x": x,
            "x_budget": x_budget, "x_top": x_top, "vdsat4": m4_top["vdsat"], "vsb_low": m2_low["vsb"],
            "vsg_low": m2_low["vgs"], "vsdsat_low": m2_low["vdsat"],
            "m1_margin": drain_margin(INPUT_LOW, m2_low["vgs"], d1, m2_low["vdsat"]),
            "m2_margin": drain_margin(INPUT_LOW, m2_low["vgs"], x, m2_low["vdsat"]),
            "m4_margin": degenerated_margin(x_top, i3, rs, m4_top["vdsat"])}


# Report

def cell(value, scale=1e3, spec="+.0f"):
    return "n/a" if math.isnan(value) else format(value * scale, spec)


def table(results, columns):
    """Print one row a corner; each column is (heading, key, scale, format)."""
    rows = [["corner"] + [column[0] for column in columns]]
    rows += [[result["corner"].name] + [cell(result[key], scale, spec) for _, key, scale, spec in columns]
             for result in results]
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    for row in rows:
        print("  " + "  ".join(item.rjust(width) for item, width in zip(row, widths)))


def section(title):
    print(f"\n{title}\n{'-' * len(title)}")


def dump(title, scalars, results):
    """Print every number of one stage in SI units, its scalars first and then eight columns at a time."""
    section(title)
    numbers = [f"{key} {value:.4g}" for key, value in scalars.items() if isinstance(value, (int, float))]
    for start in range(0, len(numbers), 6):
        print("  " + ", ".join(numbers[start:start + 6]))
    keys = [key for key, value in results[0].items() if isinstance(value, (int, float))] if results else []
    for start in range(0, len(keys), 8):
        table(results, [(key, key, 1, ".4g") for key in keys[start:start + 8]])


def grouped(checks):
    groups = {}
    for check in checks:
        groups.setdefault(check.name, []).append(check)
    return groups.items()


def print_summary(tables, built, cuts, results, checks):
    section("Summary")
    tt, b = results[0], built
    print(f"  M1/M2 {PAIR} {b.pair_width:g}/{b.pair_length:g}, M3/M4 {LOAD} {b.load_width:g}/{b.load_length:g}, "
          f"M6 {LOAD} {b.m6_width:g}/{b.m6_length:g}, M5 and M7 {TAIL} {b.tail_width:g}/{b.mirror_length:g} and "
          f"{b.m7_width:g}/{b.mirror_length:g}, shift sources {TAIL} {b.shift_source_width:g}/"
          f"{b.shift_source_length:g} um")
    print(f"  res_high_po R_B {b.rb_width:g} x {b.rb_length:g}, Rz {b.rz_width:g} x {b.rz_length:g}, "
          f"R3 {b.shift_width:g} x {b.shift1_length:g}, R6 {b.shift_width:g} x {b.shift2_length:g}, Rs "
          f"{b.degeneration_width:g} x {b.degeneration_length:g} um, ladder {b.ladder_units} units of "
          f"{b.ladder_halves} halves {b.ladder_width:g} x {b.ladder_length:g} um; cap_mim_m3_1 Cc {b.cc_side:g}, "
          f"C6 {b.bypass_side:g} and C3 {b.mirror_bypass_side:g} um square")
    print(f"  at tt: I_B {tt['i_b'] * 1e6:.2f} uA, I5 {tt['i5'] * 1e6:.0f} uA, I7 {tt['i7'] * 1e6:.0f} uA, "
          f"R_B {tt['r_b'] / 1e3:.2f} kOhm, Rz {tt['rz'] / 1e3:.2f} kOhm, ladder unit {tt['r_unit'] / 1e3:.2f} kOhm, "
          f"Cc {tt['cc'] * 1e12:.3f} pF, C6 {tables.mim_capacitance(b.bypass_side, 'nom') * 1e12:.3f} pF, "
          f"C3 {tables.mim_capacitance(b.mirror_bypass_side, 'nom') * 1e12:.3f} pF")
    print(f"  level shift at tt: {tt['i_shift'] * 1e6:.1f} uA through R3 {tt['r3'] / 1e3:.2f} kOhm (mg to d1, "
          f"{tt['i_shift'] * tt['r3']:.3f} V) and R6 {tt['r6'] / 1e3:.2f} kOhm (xg to x, "
          f"{tt['i_shift'] * tt['r6']:.3f} V), returned through M3 and M4 with no sinks")
    print(f"  mirror at tt: I3 = I5/2 + I_ls = {tt['i3'] * 1e6:.1f} uA through Rs {tt['rs']:.0f} Ohm "
          f"({tt['i3'] * tt['rs']:.3f} V), d1 {tt['d1']:.3f} V, x {tt['x_budget']:.3f} V at out = "
          f"{BUDGET_OUTPUT:g} V")
    print(f"  isolation gate {LOAD} {b.isolation_n_width:g}/{b.isolation_n_length:g} and {PAIR} "
          f"{b.isolation_p_width:g}/{b.isolation_p_length:g} um, left to the isolation and wakeup benches")

    # Print both first cuts, which are recorded and set no status
    for (design, cut), note in zip(cuts, ("recorded failing case", "recorded, the as-built sizes replace it")):
        passed = sum(check.ok for check in cut)
        print(f"  first cut I7 = {design.i7_over_i5:g} I5: {'pass' if passed == len(cut) else 'FAIL'}, "
              f"{passed} of {len(cut)} checks pass ({note})")
        for name, group in grouped(cut):
            misses = [f"{check.corner} ({check.figure})" for check in group if not check.ok]
            if misses:
                print(f"    missed in the first cut: {name} at {', '.join(misses)}")

    # Print every as-built check, with the bench that decides each miss
    print(f"  as built: {sum(check.ok for check in checks)} of {len(checks)} checks pass")
    for name, group in grouped(checks):
        hard = [check for check in group if not check.ok and not check.decided_by]
        passed = sum(check.ok for check in group)
        print(f"    {'pass' if passed == len(group) else 'FAIL' if hard else 'miss'}  {name}: {passed} of {len(group)}")
        for decided_by in dict.fromkeys(check.decided_by for check in group if not check.ok and check.decided_by):
            misses = [f"{check.corner} ({check.figure})" for check in group
                      if not check.ok and check.decided_by == decided_by]
            print(f"          missed in the hand calculation at {', '.join(misses)}; decided on the circuit by "
                  f"{decided_by}")
        for check in hard:
            print(f"          FAIL as built: {check.name} at {check.corner} ({check.figure})")
    for result in results:
        for error in result["errors"]:
            print(f"  no pair operating point at {result['corner'].name}, {error}")

    # Print the drain margins of the pair and of M4
    crossings = results[len(CORNERS) + 1:]
    print(f"  drain margins, VDS - (VDS,sat + {DR3_GUARD * 1e3:.0f} mV), of the pair at {INPUT_LOW * 1e3:.2f} mV in "
          f"with out = {OUTPUT_LOW:g} V, and of M4 with out = {OUTPUT_HIGH:g} V:")
    table(results[:len(CORNERS) + 1], [("I_B uA", "i_b", 1e6, ".2f"), ("VSDsat V", "vsdsat_low", 1, ".3f"),
                                       ("x V", "x", 1, ".3f"), ("M2 at x mV", "m2_margin", 1e3, "+.0f"),
                                       ("d1 V", "d1", 1, ".3f"), ("M1 at d1 mV", "m1_margin", 1e3, "+.0f"),
                                       ("x top V", "x_top", 1, ".3f"), ("VDSsat4 V", "vdsat4", 1, ".3f"),
                                       ("M4 mV", "m4_margin", 1e3, "+.0f")])
    if crossings:
        least = [(label, *worst_margin([(result["corner"].name, result[key]) for result in crossings]))
                 for label, key in (("M2", "m2_margin"), ("M1", "m1_margin"), ("M4", "m4_margin"))]
        print(f"  {len(crossings)} crossings: " + ", ".join(f"least {label} {cell(value)} mV at {name}"
                                                             for label, name, value in least))

    # Print the conductance budgets at x and vo, then the least loop gain
    print(f"  conductance budget at x, uS, with out = {BUDGET_OUTPUT:g} V at gain {BUDGET_GAIN}; M4's gds is "
          f"divided by 1 + gm4 Rs:")
    table(results, [("pair", "g_pair", 1e6, ".2f"), ("M4", "g_m4", 1e6, ".2f"), ("gm4 Rs", "gm_rs", 1, ".2f"),
                    ("M4 out", "g_m4_out", 1e6, ".2f"), ("source", "g_source", 1e6, ".2f"),
                    ("G_x", "g_x", 1e6, ".2f"), ("gm1", "gm1_budget", 1e6, ".0f"), ("A1 dB", "a1_db", 1, ".1f")])
    print("  conductance budget at vo, uS, with the whole ladder on vo:")
    table(results, [("M6", "g_m6", 1e6, ".1f"), ("M7", "g_m7", 1e6, ".1f"), ("ladder", "g_ladder", 1e6, ".1f"),
                    ("G_vo", "g_vo", 1e6, ".1f"), ("gm6", "gm6_budget", 1e6, ".0f"), ("A2 dB", "a2_db", 1, ".1f"),
                    ("A0 dB", "a0_db", 1, ".1f")])
    lowest = worst_margin([(result["corner"].name, result["a0_db"]) for result in results])
    print(f"  least A0 {cell(lowest[1], 1, '.1f')} dB at {lowest[0]}")

    # Print the gain-2 tap pole everywhere, then its least figures
    print(f"  gain-2 tap pole, R_tap = {b.ladder_units - b.tap2_units}R || {b.tap2_units}R of ladder units R, "
          f"C_fb = Cgg(M1)/2 + {b.fb_extra * 1e15:.0f} fF:")
    table(results, [("R kOhm", "r_unit", 1e-3, ".2f"), ("R_tap kOhm", "r_tap", 1e-3, ".2f"),
                    ("C_fb fF", "c_fb", 1e15, ".0f"), ("tap MHz", "tap_pole", 1e-6, ".0f"),
                    ("g2 crossover MHz", "crossover_g2", 1e-6, ".1f"), ("ratio", "tap_ratio", 1, ".1f")])
    lowest = worst_margin([(result["corner"].name, result["tap_pole"]) for result in results])
    closest = worst_margin([(result["corner"].name, result["tap_ratio"]) for result in results])
    print(f"  least tap pole {cell(lowest[1], 1e-6, '.0f')} MHz at {lowest[0]}, "
          f"least ratio {cell(closest[1], 1, '.1f')} at {closest[0]}")

    print("  Every figure is a hand calculation on gm/ID tables, not a circuit simulation.")
    hard = [check for check in checks if not check.ok and not check.decided_by]
    if hard:
        print("sizing: FAIL, as-built checks missed: " + ", ".join(f"{c.name} at {c.corner}" for c in hard))
    else:
        print("sizing: pass, no as-built check missed outside the recorded first cut and the hand-calculation budgets")
    return exit_status(checks)


def run(tables, built, crossings, verbose=False):
    print(f"sizing on {tables.directory} ({tables.index.get('ngspice', 'ngspice')}) with {len(crossings)} crossings")

    # Size the procedure's cut and the departure
    print(f"  sizing the first cut at tt with I7 = 2 I5 and I7 = {FIRST_CUT['i7_over_i5']:g} I5", flush=True)
    cuts = []
    for ratio in (2.0, FIRST_CUT["i7_over_i5"]):
        design = size(tables, ratio)
        results = [] if design.failure else [evaluate(tables, design, corner) for corner in CORNERS + (CROSSING,)]
        cuts.append((design, check_all(results, "first cut") or [Check("tt", "M6 sized", False, "", design.failure)]))
        if verbose:
            widths = {f"W_{name}": width for name, width in getattr(design, "widths", {}).items()}
            dump(f"First cut, I7 = {ratio:g} I5", {**vars(design), **widths}, results)
    if cuts[-1][0].failure:
        raise SizingError(f"the departure I7 = {FIRST_CUT['i7_over_i5']:g} I5 cannot be sized: {cuts[-1][0].failure}")

    # Evaluate the netlist sizes
    print(f"  evaluating the sizes as built at the five corners, {CROSSING.name} and {len(crossings)} crossings",
          flush=True)
    results = [evaluate_built(tables, built, corner) for corner in CORNERS + (CROSSING,) + tuple(crossings)]
    if verbose:
        dump("As built", vars(built), results)
    return print_summary(tables, built, cuts, results, check_all(results, "as built"))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Two-stage Miller sizing of the baogainstage op-amp from gm/ID tables",
        epilog="Exit status: 1 when the tables or the crossings file are missing, incomplete or garbled; 2 when "
               "an as-built check misses that no circuit simulation decides; 0 otherwise.")
    parser.add_argument("--tables", default="build/tables", help="directory of tables and index.json")
    parser.add_argument("--crossings", default=CROSSINGS_FILE, help="corners of make crossings")
    parser.add_argument("--verbose", "-v", action="store_true", help="print every figure of every stage as well")

    # Add one option for every as-built size
    group = parser.add_argument_group("as built", "defaults are the sizes of circuits/, in um, F and V")
    for name, value in BUILT.items():
        group.add_argument("--built-" + name.replace("_", "-"), dest=name, type=type(value), default=value,
                           help="default %(default)s")
    args = parser.parse_args(argv)
    try:
        tables = TableSet(args.tables)
        crossings = load_crossings(args.crossings, tables.index["points"])
        return run(tables, built_sizes(**{name: getattr(args, name) for name in BUILT}), crossings, args.verbose)
    except (SizingError, TableError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
