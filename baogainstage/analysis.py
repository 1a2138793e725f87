"""Noise split and stage gains at gain 8."""

import argparse
import json
import math
import re
import subprocess
import sys
from fnmatch import fnmatchcase
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"noise_split": "benches/analysis/noise_split.sp",
         "op_gain8": "benches/analysis/op_gain8.sp", "noise_g8": "benches/noise_g8.sp"}
TOP_CELLS = ("pga_top", "baogainstage")
GAIN = 8
AGREEMENT = 0.01
JOBS = 2

# A pattern matches an element's path below xdut or the instance that holds it.
# Exact instance names keep added devices (a cascode xm3c) out of the known groups.
GROUPS = [
    ("Input pair M1, M2", "xcore.xstage1.xm1 xcore.xstage1.xm2"),
    ("Mirror M3, M4", "xcore.xstage1.xm3 xcore.xstage1.xm4"),
    ("Mirror degeneration Rs3, Rs4", "xcore.xstage1.xrs3 xcore.xstage1.xrs4"),
    ("Stage-1 shift source and sink", "xcore.xstage1.xmls xcore.xstage1.xmks"),
    ("Stage-1 shift resistor", "xcore.xstage1.xrls"),
    ("Stage-2 shift source, sink, resistor",
     "xcore.xstage2.xmls xcore.xstage2.xmks xcore.xstage2.xrls"),
    ("Driver M6", "xcore.xstage2.xm6"),
    ("Current source M7", "xcore.xstage2.xm7"),
    ("Tail M5", "xcore.xstage1.xm5"),
    ("Nulling resistor", "xcore.xstage2.xrz"),
    ("Ladder resistors", "xladder.xr*"),
    ("Sense, isolation and clamp gates", "xladder.xn* xladder.xp* xcore.xpdsw.*"),
    ("Bias", "xcore.xbias.*"),
    ("Logic", "xctrl.* xctrl_wires.* xcore.xrpdo"),
]
OTHER = "Other"


class AnalysisError(Exception):
    pass


def read_pairs(text, source):
    """Name and value of every 'name = value' line, in order."""
    pairs = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(2))
        except (AttributeError, ValueError):
            raise AnalysisError(f"{source}:{line_number}: cannot read '{line.strip()}'") from None
        if not math.isfinite(value):
            raise AnalysisError(f"{source}:{line_number}: {match.group(1)} is {value}")
        pairs.append((match.group(1).lower(), value))
    return pairs


def figure(log_text, source, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log_text)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise AnalysisError(f"{source}: no figure {name}") from None


def parse_noise(text, source):
    """Total and element path to integrated output noise, both in V rms."""
    values = {name: value for name, value in read_pairs(text, source)
              if name.startswith("onoise_total")}
    if "onoise_total" not in values:
        raise AnalysisError(f"{source}: no onoise_total")
    total = values.pop("onoise_total")

    # keep each element's total and drop its separate sources (id, 1overf, thermal)
    elements = {}
    for name, value in values.items():
        if any(name[:cut] in values for cut in range(len(name)) if name[cut] in "._"):
            continue
        match = re.fullmatch(r"onoise_total[._][a-z]\.(?:xdut\.)?(\S+)", name)
        if not match:
            raise AnalysisError(f"{source}: cannot name the element of {name}")
        elements[match.group(1)] = value
    return total, elements


def group_of(path):
    for label, patterns in GROUPS:
        if any(fnmatchcase(path, pattern) or fnmatchcase(path, pattern + ".*")
               for pattern in patterns.split()):
            return label
    return OTHER


def split_noise(elements):
    """Group label to noise power in V^2, and the elements left in Other."""
    powers = dict.fromkeys([label for label, _ in GROUPS] + [OTHER], 0.0)
    for path, value in elements.items():
        powers[group_of(path)] += value ** 2
    return powers, sorted(path for path in elements if group_of(path) == OTHER)


def parse_op(text, source):
    """Input voltage to the name and value of every figure at that point."""
    points = {}
    for name, value in read_pairs(text, source):
        if name == "vin":
            point = points.setdefault(value, {})
        elif points:
            point[name] = value
        else:
            raise AnalysisError(f"{source}: {name} comes before the first vin")
    return points


def stage_gains(values, source):
    """Conductances and gm in uS, stage gains in V/V and A0 in dB at one operating point."""
    def lookup(prefix, suffix):
        for name, value in values.items():
            if name.startswith(prefix) and name.endswith(suffix):
                return value
        raise AnalysisError(f"{source}: no {prefix}...{suffix}")

    def probe(path, parameter):
        return 1e6 * lookup(f"@m.xdut.xcore.{path}.", f"[{parameter}]")

    def present(path):
        return any(name.startswith(f"@m.xdut.xcore.{path}.") for name in values)

    # divide M4's gds by its degeneration, where its source sits on a resistor
    pair = probe("xstage1.xm2", "gds")
    mirror = probe("xstage1.xm4", "gds")
    label = "Mirror M4 gds (uS)"
    if "v(xdut.xcore.xstage1.s4)" in values:
        degeneration = values["v(xdut.xcore.xstage1.s4)"] / (1e-6 * probe("xstage1.xm4", "id"))
        mirror /= 1 + 1e-6 * (probe("xstage1.xm4", "gm") + probe("xstage1.xm4", "gmbs")) * degeneration
        label = "Mirror M4 with Rs (uS)"
    at_x = {"Pair M2 gds (uS)": pair, label: mirror}
    if present("xstage2.xmks"):
        at_x["Shift sink gds (uS)"] = probe("xstage2.xmks", "gds")
    at_x["Shift source gds (uS)"] = probe("xstage2.xmls", "gds")
    ladder = abs(lookup("@r.xdut.xladder.", "[i]")) / lookup("v(xdut.vo)", "")
    at_vo = {"M6 gds (uS)": probe("xstage2.xm6", "gds"), "M7 gds (uS)": probe("xstage2.xm7", "gds"),
             "Ladder 1/R (uS)": 1e6 * ladder}
    rows = {**at_x, "G at x (uS)": sum(at_x.values()), **at_vo, "G at vo (uS)": sum(at_vo.values()),
            "gm1 (uS)": probe("xstage1.xm1", "gm"), "gm6 (uS)": probe("xstage2.xm6", "gm")}
    first = rows["gm1 (uS)"] / rows["G at x (uS)"]
    second = rows["gm6 (uS)"] / rows["G at vo (uS)"]
    return {**rows, "A1 = gm1/G_x": first, "A2 = gm6/G_vo": second,
            "A0 (dB)": 20 * math.log10(first * second)}


def number(value):
    """Four significant digits without an exponent."""
    return f"{value:.{max(0, 3 - math.floor(math.log10(abs(value) or 1)))}f}"


def table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
             for line in [header] + rows]
    return "\n".join([rule, lines[0], rule] + lines[1:] + [rule])


def noise_table(results):
    header = ["Group"] + [f"{corner} {unit}" for corner in results for unit in ("uVrms", "%")]
    rows = []
    for label in [label for label, _ in GROUPS] + [OTHER]:
        rows.append([label])
        for result in results.values():
            power = result["powers"][label]
            rows[-1] += [f"{1e6 * math.sqrt(power):.1f}", f"{100 * power / result['sum'] ** 2:.1f}"]
    for label, key in (("Sum of the groups", "sum"), ("noise_split total", "own"),
                       ("noise_g8 figure", "bench")):
        rows.append([label] + [cell for result in results.values()
                               for cell in (f"{1e6 * result[key]:.1f}", "")])
    bands = ", ".join(f"{corner} {result['band']:.2f} MHz" for corner, result in results.items())
    others = sorted({path for result in results.values() for path in result["others"]})
    return (f"Output noise at gain {GAIN}, 1 Hz to the -3 dB frequency ({bands})\n\n"
            f"{table(header, rows)}\n\nOther: {', '.join(others) or 'none'}")


def gain_table(results):
    columns = [(corner, vin) for corner in results for vin in sorted(results[corner]["gains"])]
    header = ["Quantity"] + [f"{corner} {GAIN * vin:.1f} V" for corner, vin in columns]
    labels = list(results[columns[0][0]]["gains"][columns[0][1]])
    rows = [[label] + [number(results[corner]["gains"][vin][label]) for corner, vin in columns]
            for label in labels]
    return f"Stage conductances and gains at gain {GAIN}, by corner and out level\n\n" \
        + table(header, rows)


def project_path(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def probes_exist(line, circuits):
    """False for a print of a stage device or node that these circuits do not have."""
    for stage, name in re.findall(r"xcore\.(xstage\d)\.(\w+)", line):
        netlist = circuits / f"pga_{stage[1:]}.spice"
        text = netlist.read_text() if netlist.is_file() else ""
        if not re.search(rf"(?m)^{name}\s|\s{name}\s", text):
            return False
    return True


def write_setup(circuits, out):
    """The configuration and the decks that simulate these circuits."""
    cells = sorted(path.stem for path in circuits.glob("*.spice") if path.stem not in TOP_CELLS)
    if not cells or not (circuits / "pga_top.spice").is_file():
        raise AnalysisError(f"{circuits}: no pga_top.spice and cells")
    top = project_path(circuits / "pga_top.spice")
    top = top if top.startswith("/") else "$ROOT/" + top
    lines = ['include = "signoff/baogainstage.limits.toml"', 'name = "analysis"',
             "[models]", 'no_liberty = "exploration"', "[library]", f"cells = {json.dumps(cells)}",
             f'schematic = "{project_path(circuits)}/{{cell}}.spice"']

    # point every deck at the pga_top of these circuits
    (out / "decks").mkdir(parents=True, exist_ok=True)
    for bench, deck in DECKS.items():
        text, count = re.subn(r"(?m)^\.include\s+\S*pga_top\.spice\s*$",
                              f".include {top}", (ROOT / deck).read_text())
        if count != 1:
            raise AnalysisError(f"{deck}: no single include of pga_top.spice")
        text = "\n".join(line for line in text.splitlines() if probes_exist(line, circuits)) + "\n"
        copy = out / "decks" / f"{bench}.sp"
        copy.write_text(text)
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{project_path(copy)}"']
    config = out / "analysis.toml"
    config.write_text("\n".join(lines) + "\n")
    return config


def simulate(config, out, corners):
    command = ["signoff", "sim", project_path(config), *DECKS, "--corner", ",".join(corners),
               "-j", str(JOBS), "--out", project_path(out / "sim")]
    print("running " + " ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise AnalysisError(f"signoff sim failed, the runs are in {out / 'sim'}")


def collect(out, corner):
    print(f"reading {corner}", flush=True)

    def read(bench, name):
        path = out / "sim" / "spec" / bench / corner / name
        if not path.is_file():
            raise AnalysisError(f"{path}: missing, the run of {bench} at {corner} failed")
        return path.read_text(), str(path)

    total, elements = parse_noise(*read("noise_split", "noise_split.dat"))
    powers, others = split_noise(elements)
    result = {"powers": powers, "others": others, "sum": math.sqrt(sum(powers.values())),
              "own": total, "band": figure(*read("noise_split", "run.log"), "band_mhz"),
              "bench": 1e-6 * figure(*read("noise_g8", "run.log"), "noise_uvrms")}

    # hold the split to the deck's own total and to the noise_g8 figure
    for key, name in (("own", "noise_split total"), ("bench", "noise_g8 figure")):
        if abs(result["sum"] / result[key] - 1) > AGREEMENT:
            raise AnalysisError(f"{corner}: the groups add up to {1e6 * result['sum']:.2f} uVrms, "
                                f"the {name} is {1e6 * result[key]:.2f} uVrms")

    # take both output levels
    points = parse_op(*read("op_gain8", "op_gain8.dat"))
    if len(points) != 2:
        raise AnalysisError(f"op_gain8 at {corner}: {len(points)} operating points, two are needed")
    result["gains"] = {vin: stage_gains(values, f"op_gain8 at {corner}")
                       for vin, values in points.items()}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baogainstage.analysis", description=__doc__)
    parser.add_argument("--circuits", type=Path, required=True, help="folder of the cells")
    parser.add_argument("--corners", default="tt,ss_hot,ff_hot")
    parser.add_argument("--out", type=Path, required=True, help="folder for the runs")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    out = args.out.resolve()
    try:
        out.mkdir(parents=True, exist_ok=True)
        config = write_setup(args.circuits.resolve(), out)
        simulate(config, out, corners)
        results = {corner: collect(out, corner) for corner in corners}
    except (AnalysisError, OSError) as error:
        print(f"analysis: error: {error}", file=sys.stderr)
        return 1

    # print both tables and keep a copy
    text = noise_table(results) + "\n\n" + gain_table(results) + "\n"
    (out / "tables.txt").write_text(text)
    print("\n" + text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
