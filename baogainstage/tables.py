"""gm/ID tables from ngspice sweeps"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8": ("n", (0.15, 0.5, 1.0, 2.0)),
    "pfet_01v8": ("p", (0.15, 0.5, 1.0, 2.0)),
    "nfet_01v8_lvt": ("n", (0.15, 0.5, 0.75, 1.0, 2.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0, 1.5, 2.0)),
}

# Process and temperature points of the five corners and the skewed crossings
POINTS = {
    "tt_27": ("tt", 27),
    "ss_m40": ("ss", -40),
    "ss_85": ("ss", 85),
    "ff_m40": ("ff", -40),
    "ff_85": ("ff", 85),
    "fs_m40": ("fs", -40),
    "fs_85": ("fs", 85),
    "sf_m40": ("sf", -40),
    "sf_85": ("sf", 85),
}
PROCESS_ORDER = ("tt", "ss", "ff", "fs", "sf")

# Body-effect sweep of the input pair's device
BODY_DEVICE = "pfet_01v8_lvt"
BODY_LENGTH = 1.5
VSB_VALUES = (0.0, 0.3, 0.6, 0.9, 1.2, 1.5)

# res_high_po geometries (width, length) measured at tt, 27 C
# The kit's model (libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po.model.spice)
# puts one contact head in series with the body of every device. Each
# measurement is therefore one body and one head, and every half of a split
# resistor carries its own head. Between the two lengths of a width the
# resistance is taken as linear in length.
RESISTOR_GEOMETRIES = ((1.41, 5.0), (1.41, 60.0), (2.85, 5.0), (2.85, 10.0), (5.73, 5.0), (5.73, 50.0))
RESISTOR_POINT = "tt_27"
RESISTOR_VOLTAGE = 1.0

WIDTH = 10.0
VGS_STEP = 0.01
VGS_MAX = 1.8
VDS_VALUES = (0.2, 0.3, 0.4, 0.5, 0.9)
QUANTITIES = ("id_w", "gm", "gds", "gm_id", "cgg", "cgd", "cgs", "vth", "vdsat")
MODEL_PARAMETERS = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgd", "cgs", "cgso", "cgdo", "cgbo")
MAX_PROCESSES = 2

LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")
PARAMETER_DIR = Path("sky130A/libs.tech/combined/continuous")


class TableError(Exception):
    pass


def point_name(process, temp):
    for name, point in POINTS.items():
        if point == (process, temp):
            return name
    raise TableError(f"no table point for process {process} at {temp} C")


def length_tag(length):
    return f"L{length:.2f}".replace(".", "p")


def table_file(device, point, length):
    return f"{device}__{point}__{length_tag(length)}.npz"


def body_file(device, point, length):
    return f"{device}__{point}__{length_tag(length)}__vsb.npz"


def kit_paths(pdk_root):
    if not pdk_root:
        raise TableError("PDK_ROOT is not set; point it at the directory that holds sky130A")
    root = Path(pdk_root)
    library = root / LIBRARY
    if not library.is_file():
        raise TableError(f"SKY130 kit not found: {library} does not exist (PDK_ROOT={pdk_root})")
    return library, root / PARAMETER_DIR


def find_ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise TableError("ngspice not found on PATH; install ngspice to build the tables")
    return path


def instances(polarity):
    """Yield (index, device, length, vds) for every instance of one deck."""
    index = 0
    for device, (device_polarity, lengths) in DEVICES.items():
        if device_polarity != polarity:
            continue
        for length in lengths:
            for vds in VDS_VALUES:
                yield index, device, length, vds
                index += 1


def all_instances():
    nmos = [(f"n{i}", d, l, v) for i, d, l, v in instances("n")]
    pmos = [(f"p{i}", d, l, v) for i, d, l, v in instances("p")]
    return nmos + pmos


def body_instances():
    """Yield (tag, vsb, vds) for the body-effect instances of every deck."""
    index = 0
    for vsb in VSB_VALUES:
        for vds in VDS_VALUES:
            yield f"b{index}", vsb, vds
            index += 1


def resistor_instances():
    """Yield (tag, width, length) for the resistors of the tt deck."""
    for index, (width, length) in enumerate(RESISTOR_GEOMETRIES):
        yield f"r{index}", width, length


def inner_name(tag, device):
    return f"m.x{tag}.msky130_fd_pr__{device}"


def write_deck(path, library, process, temps, raw_paths, resistors=False):
    lines = [f"* gm/ID sweeps, {process}", f'.lib "{library}" {process}', ""]

    # Add gate and drain sources
    lines.append("vgs gn 0 0")
    lines.append("egp gp 0 gn 0 -1")
    for number, vds in enumerate(VDS_VALUES):
        lines.append(f"vdn{number} dn{number} 0 {vds}")
        lines.append(f"vdp{number} dp{number} 0 {-vds}")
    lines.append("")

    # Add one instance for each device, length and drain voltage
    saves = []
    for tag, device, length, vds in all_instances():
        polarity = DEVICES[device][0]
        drain = f"d{polarity}{VDS_VALUES.index(vds)}"
        gate = f"g{polarity}"
        lines.append(f"x{tag} {drain} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH} l={length}")
        saves.extend(f"@{inner_name(tag, device)}[{p}]" for p in MODEL_PARAMETERS)
    lines.append("")

    # Add the body-effect instances, bulk above the source
    for number, vsb in enumerate(VSB_VALUES):
        lines.append(f"vbp{number} bp{number} 0 {vsb}")
    for tag, vsb, vds in body_instances():
        drain = f"dp{VDS_VALUES.index(vds)}"
        bulk = f"bp{VSB_VALUES.index(vsb)}"
        lines.append(f"x{tag} {drain} gp 0 {bulk} sky130_fd_pr__{BODY_DEVICE} w={WIDTH} l={BODY_LENGTH}")
        saves.extend(f"@{inner_name(tag, BODY_DEVICE)}[{p}]" for p in MODEL_PARAMETERS)
    lines.append("")

    # Add resistors across fixed sources
    if resistors:
        for tag, width, length in resistor_instances():
            lines.append(f"v{tag} n{tag} 0 {RESISTOR_VOLTAGE}")
            lines.append(f"x{tag} n{tag} 0 0 sky130_fd_pr__res_high_po w={width} l={length}")
            saves.append(f"i(v{tag})")
        lines.append("")

    # Sweep every temperature in turn
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    for start in range(0, len(saves), 8):
        lines.append("save " + " ".join(saves[start:start + 8]))
    for temp, raw in zip(temps, raw_paths):
        lines.append(f"option temp={temp}")
        lines.append(f"dc vgs 0 {VGS_MAX} {VGS_STEP}")
        lines.append(f"write {raw}")
        lines.append(f"echo progress: {process} {temp} C swept")
    lines += ["quit", ".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


def unwrap(name):
    """Strip the v(...) or i(...) that ngspice puts around saved vectors."""
    match = re.fullmatch(r"[vi]\((.*)\)", name)
    return match.group(1) if match else name


def read_raw(path):
    """Read a real binary ngspice raw file into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"ngspice wrote no data to {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path} is not a binary ngspice raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                names.append(unwrap(parts[1]))
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise TableError(f"{path} holds complex data, expected a DC sweep")
    count = int(fields.get("No. Variables", "0"))
    points = int(fields.get("No. Points", "0"))
    if count == 0 or points == 0 or len(names) != count:
        raise TableError(f"{path} holds no sweep data ({count} variables, {points} points)")
    data = np.frombuffer(blob[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size < count * points:
        raise TableError(f"{path} is truncated: {data.size} values for {count} x {points}")
    data = data[:count * points].reshape(points, count)
    return {name.lower(): data[:, column].copy() for column, name in enumerate(names)}


def extract(raw, tag, device):
    """Turn the raw vectors of one instance into table quantities."""
    base = inner_name(tag, device)
    values = {}
    for parameter in MODEL_PARAMETERS:
        key = f"@{base}[{parameter}]"
        if key not in raw:
            raise TableError(f"sweep returned no vector {key}")
        values[parameter] = raw[key]

    # Take magnitudes so that PMOS reads like NMOS
    current = np.abs(values["id"])
    gm = np.abs(values["gm"])
    table = {
        "id_w": current / WIDTH,
        "gm": gm,
        "gds": np.abs(values["gds"]),
        "gm_id": gm / np.maximum(current, 1e-30),
        "vth": np.abs(values["vth"]),
        "vdsat": np.abs(values["vdsat"]),
    }

    # Add overlaps to the intrinsic capacitances
    table["cgg"] = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
    table["cgd"] = values["cgdo"] - values["cgd"]
    table["cgs"] = values["cgso"] - values["cgs"]
    for name, array in table.items():
        if not np.all(np.isfinite(array)):
            raise TableError(f"sweep of {device} ({tag}) returned non-finite {name}")
    if current[-1] <= 0:
        raise TableError(f"sweep of {device} ({tag}) returned no drain current")
    return table


def read_parameter(path, name):
    """Evaluate one corner parameter of the kit with corner_factor = 1."""
    if not path.is_file():
        raise TableError(f"kit parameter file missing: {path}")
    pattern = re.compile(rf"\.param\s+{re.escape(name)}\s*=\s*\{{([^}}]*)\}}")
    match = pattern.search(path.read_text())
    if match is None:
        raise TableError(f"{name} not found in {path}")
    expression = match.group(1).replace("corner_factor", "1.0")
    if not re.fullmatch(r"[0-9eE.+\-*/ ()]+", expression):
        raise TableError(f"cannot evaluate {name} = {match.group(1)} in {path}")
    return float(eval(expression, {"__builtins__": {}}))


def read_resistor_tc(parameter_dir):
    path = parameter_dir / "models_resistors.spice"
    if not path.is_file():
        raise TableError(f"kit resistor models missing: {path}")
    text = path.read_text()
    coefficients = {}
    for key in ("tc1", "tc2"):
        match = re.search(rf"\.param\s+{key}sky130_fd_pr__res_generic_pobody\s*=\s*([-+0-9.eE]+)", text)
        if match is None:
            raise TableError(f"{key} of the res_high_po body not found in {path}")
        coefficients[key] = float(match.group(1))

    # Read tnom from the res_high_po body model itself
    block = re.search(r"\.subckt\s+sky130_fd_pr__res_high_po\s.*?\.ends", text, re.S)
    tnom = re.search(r"tnom\s*=\s*([-+0-9.eE]+)", block.group(0)) if block else None
    if tnom is None:
        raise TableError(f"tnom of res_high_po not found in {path}")
    coefficients["tnom"] = float(tnom.group(1))
    return coefficients


def read_passives(parameter_dir):
    passives = {"res_high_po_rs_ohm_sq": {}, "cap_mim_m3_1_ca_f_um2": {}, "cap_mim_m3_1_dw_um": {}}
    for level in ("nom", "high", "low"):
        passives["res_high_po_rs_ohm_sq"][level] = read_parameter(
            parameter_dir / f"parameters_res_{level}.spice", "sw_sky130_fd_pr__res_high_po_rs")
        passives["cap_mim_m3_1_ca_f_um2"][level] = read_parameter(
            parameter_dir / f"parameters_cap_{level}.spice", "sw_cap_mim_ca")

        # Read the MIM edge growth, which the kit adds to each drawn dimension
        passives["cap_mim_m3_1_dw_um"][level] = 1e6 * read_parameter(
            parameter_dir / f"parameters_cap_{level}.spice", "sw_cap_mim_dw")
    passives["res_high_po_tc"] = read_resistor_tc(parameter_dir)
    return passives


def relay(stream, log):
    for line in stream:
        log.append(line)
        if line.startswith("progress:"):
            print(f"  {line[len('progress:'):].strip()}", flush=True)


def start_run(ngspice, library, process, workdir):
    temps = [temp for p, temp in POINTS.values() if p == process]
    raws = [workdir / f"{process}_{point_name(process, t)}.raw" for t in temps]
    deck = workdir / f"{process}.sp"
    resistors = RESISTOR_POINT in [point_name(process, t) for t in temps]
    write_deck(deck, library, process, temps, raws, resistors)
    handle = subprocess.Popen([ngspice, "-b", str(deck)], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, cwd=workdir)
    log = []
    reader = threading.Thread(target=relay, args=(handle.stdout, log), daemon=True)
    reader.start()
    count = len(list(all_instances())) + len(list(body_instances()))
    print(f"{process}: ngspice started, {count} sweeps at "
          + ", ".join(f"{t} C" for t in temps), flush=True)
    return {"process": process, "handle": handle, "reader": reader, "log": log,
            "temps": temps, "raws": raws}


def finish_run(run):
    code = run["handle"].wait()
    run["reader"].join()
    text = "".join(run["log"])
    if "could not find a valid modelname" in text:
        raise TableError(f"{run['process']}: a size has no model bin:\n" + tail(text))
    if code != 0:
        raise TableError(f"{run['process']}: ngspice exited with {code}:\n" + tail(text))
    return text


def tail(text, lines=15):
    return "\n".join(text.splitlines()[-lines:])


def save_body_table(raw, vgs, point, out_dir):
    arrays = {name: np.zeros((len(VSB_VALUES), len(VDS_VALUES), vgs.size)) for name in QUANTITIES}
    for tag, vsb, vds in body_instances():
        for name, values in extract(raw, tag, BODY_DEVICE).items():
            arrays[name][VSB_VALUES.index(vsb), VDS_VALUES.index(vds)] = values
    name = body_file(BODY_DEVICE, point, BODY_LENGTH)
    np.savez_compressed(out_dir / name, vgs=vgs, vds=np.array(VDS_VALUES), vsb=np.array(VSB_VALUES),
                        width=WIDTH, **arrays)
    return {"device": BODY_DEVICE, "point": point, "length": BODY_LENGTH, "file": name}


def resistances(raw):
    """Return the measured res_high_po resistances of one tt raw file."""
    entries = []
    for tag, width, length in resistor_instances():
        key = f"v{tag}"
        if key not in raw:
            raise TableError(f"resistor sweep returned no current {key}")
        current = float(np.median(np.abs(raw[key])))
        if not np.isfinite(current) or current <= 0:
            raise TableError(f"res_high_po w={width} l={length} returned no current")
        entries.append({"w_um": width, "l_um": length, "ohm": RESISTOR_VOLTAGE / current})
    return entries


def save_tables(run, out_dir):
    files = []
    body = []
    resistors = []
    for temp, raw_path in zip(run["temps"], run["raws"]):
        raw = read_raw(raw_path)
        sweep = [name for name in raw if name.endswith("sweep")]
        if not sweep:
            raise TableError(f"{raw_path} has no sweep vector")
        vgs = raw[sweep[0]]
        expected = int(round(VGS_MAX / VGS_STEP)) + 1
        if vgs.size != expected:
            raise TableError(f"{raw_path}: {vgs.size} sweep points, expected {expected}")
        point = point_name(run["process"], temp)
        for device, (_, lengths) in DEVICES.items():
            for length in lengths:
                arrays = {name: np.zeros((len(VDS_VALUES), vgs.size)) for name in QUANTITIES}
                for tag, tag_device, tag_length, vds in all_instances():
                    if tag_device != device or tag_length != length:
                        continue
                    row = VDS_VALUES.index(vds)
                    for name, values in extract(raw, tag, device).items():
                        arrays[name][row] = values
                name = table_file(device, point, length)
                np.savez_compressed(out_dir / name, vgs=vgs, vds=np.array(VDS_VALUES),
                                    width=WIDTH, **arrays)
                files.append({"device": device, "point": point, "length": length, "file": name})
        body.append(save_body_table(raw, vgs, point, out_dir))
        if point == RESISTOR_POINT:
            resistors = resistances(raw)
    return files, body, resistors


def build(out_dir, pdk_root):
    started = time.monotonic()
    library, parameter_dir = kit_paths(pdk_root)
    ngspice = find_ngspice()
    passives = read_passives(parameter_dir)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    version = subprocess.run([ngspice, "-v"], capture_output=True, text=True).stdout
    version = next((line.strip("* \n") for line in version.splitlines() if "ngspice-" in line), "")

    # Run one deck per process section, two at a time
    files = []
    body = []
    resistors = []
    processes = sorted({process for process, _ in POINTS.values()}, key=PROCESS_ORDER.index)
    with tempfile.TemporaryDirectory(prefix="gmid_") as scratch:
        workdir = Path(scratch)
        pending = list(processes)
        running = []
        try:
            while pending or running:
                while pending and len(running) < MAX_PROCESSES:
                    running.append(start_run(ngspice, library, pending.pop(0), workdir))
                run = running.pop(0)
                finish_run(run)
                run_files, run_body, run_resistors = save_tables(run, out_dir)
                files += run_files
                body += run_body
                resistors += run_resistors
                print(f"{run['process']}: tables written ({time.monotonic() - started:.1f} s)", flush=True)
        finally:
            for run in running:
                run["handle"].kill()
                run["handle"].wait()

    # Write the index
    if not resistors:
        raise TableError(f"no resistor measurements at {RESISTOR_POINT}")
    index = {
        "kit": str(library),
        "ngspice": version,
        "width_um": WIDTH,
        "vgs": {"start": 0.0, "stop": VGS_MAX, "step": VGS_STEP},
        "vds": list(VDS_VALUES),
        "vsb": 0.0,
        "quantities": list(QUANTITIES),
        "units": {"id_w": "A/um", "gm": "S", "gds": "S", "gm_id": "S/A", "cgg": "F",
                  "cgd": "F", "cgs": "F", "vth": "V", "vdsat": "V"},
        "note": "PMOS values are magnitudes; gm, gds and capacitances are for the sweep width",
        "devices": {device: {"polarity": polarity, "lengths_um": list(lengths)}
                    for device, (polarity, lengths) in DEVICES.items()},
        "points": {name: {"process": process, "temp_c": temp} for name, (process, temp) in POINTS.items()},
        "passives": passives,
        "files": files,
        "body": {"device": BODY_DEVICE, "length_um": BODY_LENGTH, "vsb": list(VSB_VALUES),
                 "note": "PMOS with its bulk VSB above its source", "files": body},
        "resistors": {"device": "res_high_po", "point": RESISTOR_POINT, "entries": resistors},
    }
    (out_dir / "index.json").write_text(json.dumps(index, indent=1))
    elapsed = time.monotonic() - started
    print(f"{len(files)} tables, {len(body)} body-effect tables, {len(resistors)} resistors "
          f"and index.json in {out_dir} ({elapsed:.1f} s)", flush=True)
    return index


# Reading

BUILD_HINT = "build them with: python3 -m baogainstage.tables --out build/tables"
PER_WIDTH = ("gm", "gds", "cgg", "cgd", "cgs")
PASSIVE_KEYS = {"res_high_po_rs_ohm_sq": ("nom", "high", "low"), "cap_mim_m3_1_ca_f_um2": ("nom", "high", "low"),
                "cap_mim_m3_1_dw_um": ("nom", "high", "low"), "res_high_po_tc": ("tc1", "tc2", "tnom")}


class Unreachable(TableError):
    pass


class DeviceTable:
    """One device, corner point and length, with values per um of width"""

    def __init__(self, arrays, name):
        self.name = name
        self.vgs, self.vds = (np.asarray(arrays[key], dtype=float) for key in ("vgs", "vds"))
        self.values, self.curves = {}, {}
        for key in QUANTITIES:
            array = np.asarray(arrays[key], dtype=float)
            if array.shape != (self.vds.size, self.vgs.size):
                raise TableError(f"table {name}: {key} has shape {array.shape}")
            self.values[key] = array / float(arrays["width"]) if key in PER_WIDTH else array

    def at_vds(self, vds):
        """Return the curves at one drain voltage, kept for the next lookup there."""
        if vds not in self.curves:
            # Clamp outside the swept drain voltages, where the nearest sweep is the best estimate
            clamped = min(max(vds, self.vds[0]), self.vds[-1])
            upper = min(max(int(np.searchsorted(self.vds, clamped)), 1), self.vds.size - 1)
            fraction = (clamped - self.vds[upper - 1]) / (self.vds[upper] - self.vds[upper - 1])
            curves = {key: (1 - fraction) * array[upper - 1] + fraction * array[upper]
                      for key, array in self.values.items()}
            curves["log_density"] = np.log(np.maximum.accumulate(np.maximum(curves["id_w"], 1e-30)))
            self.curves[vds] = curves
        return self.curves[vds]

    def point(self, curves, vgs):
        point = {key: float(np.interp(vgs, self.vgs, curves[key])) for key in QUANTITIES}
        point.update(vgs=float(vgs), gm_id=point["gm"] / point["id_w"])
        return point

    def by_vgs(self, vgs, vds):
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise Unreachable(f"{self.name}: VGS {vgs:.3f} V outside the table")
        return self.point(self.at_vds(vds), vgs)

    def by_gm_id(self, gm_id, vds):
        curves = self.at_vds(vds)
        start = int(np.argmax(curves["gm_id"]))
        branch = np.minimum.accumulate(curves["gm_id"][start:])
        if not branch[-1] <= gm_id <= branch[0]:
            raise Unreachable(f"{self.name}: gm/ID {gm_id:.1f} S/A outside the table's {branch[-1]:.1f} to "
                              f"{branch[0]:.1f} S/A")
        return self.point(curves, float(np.interp(-gm_id, -branch, self.vgs[start:])))

    def vgs_of_density(self, vds):
        density = self.at_vds(vds)["log_density"]
        return lambda id_w: float(np.interp(math.log(id_w), density, self.vgs))

    def density_range(self, vds):
        density = self.at_vds(vds)["log_density"]
        return math.exp(density[0]), math.exp(density[-1])

    def by_density(self, id_w, vds):
        curves = self.at_vds(vds)
        if not curves["log_density"][0] <= math.log(id_w) <= curves["log_density"][-1]:
            raise Unreachable(f"{self.name}: {id_w * 1e6:.3g} uA/um outside the table")
        return self.point(curves, float(np.interp(math.log(id_w), curves["log_density"], self.vgs)))


class BodyTable:
    """One device and corner point with its source-bulk voltage swept"""

    def __init__(self, arrays, name):
        self.name, self.vsb = name, np.asarray(arrays["vsb"], dtype=float)
        if self.vsb.ndim != 1 or self.vsb.size < 2 or np.any(np.diff(self.vsb) <= 0):
            raise TableError(f"body-effect table {name}: VSB axis {self.vsb} is not increasing")
        if any(np.shape(arrays[key])[:1] != (self.vsb.size,) for key in QUANTITIES):
            raise TableError(f"body-effect table {name}: the arrays do not follow the VSB axis")
        self.slices = [DeviceTable({**arrays, **{key: arrays[key][index] for key in QUANTITIES}},
                                   f"{name} VSB={vsb:g}") for index, vsb in enumerate(self.vsb)]

    def by_density(self, id_w, vds, vsb):
        if not self.vsb[0] <= vsb <= self.vsb[-1]:
            raise Unreachable(f"{self.name}: VSB {vsb:.3f} V outside the table ({self.vsb[0]:g} to {self.vsb[-1]:g} V)")
        points = [table.by_density(id_w, vds) for table in self.slices]
        return {**{key: float(np.interp(vsb, self.vsb, [p[key] for p in points])) for key in points[0]}, "vsb": vsb}


class TableSet:
    """The tables of one directory, each file read on first use"""

    def __init__(self, directory):
        self.directory, self.cache = Path(directory), {}
        path = self.directory / "index.json"
        if not path.is_file():
            raise TableError(f"gm/ID tables not found: {path} does not exist; {BUILD_HINT}")
        try:
            self.index = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise TableError(f"{path} is not valid JSON ({error}); {BUILD_HINT}")
        for key in ("files", "passives", "points", "devices", "body", "resistors"):
            if not isinstance(self.index, dict) or key not in self.index:
                raise TableError(f"{path} has no '{key}' entry; {BUILD_HINT}")

        # Read the index, failing on any malformed entry
        try:
            self.files = {(body, entry["device"], entry["point"], float(entry["length"])): entry["file"]
                          for body, entries in ((False, self.index["files"]), (True, self.index["body"]["files"]))
                          for entry in entries}
            self.resistors = [(float(entry["w_um"]), float(entry["l_um"]), float(entry["ohm"]))
                              for entry in self.index["resistors"]["entries"]]
            self.passives = {group: {key: float(self.index["passives"][group][key]) for key in keys}
                             for group, keys in PASSIVE_KEYS.items()}
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path} is garbled ({type(error).__name__}: {error}); {BUILD_HINT}")

    def device(self, device, point, length, body=False):
        key = (body, device, point, float(length))
        if key not in self.cache:
            if key not in self.files:
                raise TableError(f"{'body-effect' if body else 'gm/ID'} tables incomplete, missing {device} {point} "
                                 f"L={length}; {BUILD_HINT}")
            path = self.directory / self.files[key]
            if not path.is_file():
                raise TableError(f"table file missing: {path}; {BUILD_HINT}")
            try:
                with np.load(path) as arrays:
                    self.cache[key] = (BodyTable if body else DeviceTable)(dict(arrays), f"{device} {point} L={length}")
            except (OSError, ValueError, KeyError) as error:
                raise TableError(f"table file unreadable: {path} ({error}); {BUILD_HINT}")
        return self.cache[key]

    def resistance(self, width, length, level="nom", temp=27.0):
        """Return one res_high_po, body and head, linear in length between the tt measurements at its width."""
        measured = sorted((l, ohm) for w, l, ohm in self.resistors if abs(w - width) < 1e-9)
        if len(measured) < 2:
            raise TableError(f"no res_high_po measurements at w = {width:g} um; {BUILD_HINT}")
        lengths = [l for l, _ in measured]
        if not lengths[0] <= length <= lengths[-1]:
            raise TableError(f"res_high_po l = {length:g} um outside the measured {lengths[0]:g} to {lengths[-1]:g} um")
        return float(np.interp(length, lengths, [ohm for _, ohm in measured])) * self.resistor_factor(level, temp)

    def resistor_factor(self, level, temp):
        """Return the sheet and temperature factor of res_high_po against tt at 27 C."""
        sheet, tc = self.passives["res_high_po_rs_ohm_sq"], self.passives["res_high_po_tc"]
        factor = [1.0 + tc["tc1"] * (t - tc["tnom"]) + tc["tc2"] * (t - tc["tnom"]) ** 2 for t in (temp, 27.0)]
        return sheet[level] * factor[0] / (sheet["nom"] * factor[1])

    def mim_capacitance(self, side, level):
        grow = self.passives["cap_mim_m3_1_dw_um"][level]
        return self.passives["cap_mim_m3_1_ca_f_um2"][level] * (side + grow) ** 2

    def capacitor_factor(self, level):
        return self.passives["cap_mim_m3_1_ca_f_um2"][level] / self.passives["cap_mim_m3_1_ca_f_um2"]["nom"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build gm/ID tables of the SKY130 1.8 V devices")
    parser.add_argument("--out", default="build/tables", help="output directory")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"), help="kit root (default $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        build(args.out, args.pdk_root)
    except TableError as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
