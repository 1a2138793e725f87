#!/usr/bin/env python3
"""pga_ctrl routed netlist to SPICE"""

import os
import re
import sys
from pathlib import Path

PORTS = ["g1", "g0", "pd", "sel0", "sel1", "sel2", "sel3",
         "selb0", "selb1", "selb2", "selb3", "pdo", "pdob", "vdd", "vss"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def fail(message):
    sys.exit(f"write_spice: {message}")


def node(net):
    """SPICE node of a Verilog or SPEF net name, sel[0] becoming sel0."""
    name = net.strip().lstrip("\\").replace("\\", "")
    return re.sub(r"[^A-Za-z0-9_]", "", name.replace("[", "").replace("]", ""))


def read_kit(path):
    """Pin order of every kit cell, and whether the cell holds devices."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"pins": [w for w in words[2:] if "=" not in w], "devices": False}
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None and words[0][0].lower() in "xm":
            cells[name]["devices"] = True
    return cells


def read_verilog(path):
    """Ports and instances (name, master, pin to net) of a flat gate netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    ports, instances = [], []
    for statement in (s.strip() for s in text.split(";")):
        if not statement or statement == "endmodule":
            continue
        keyword = statement.split()[0]
        if keyword == "module":
            continue
        if keyword in ("input", "output", "inout", "wire"):
            if keyword == "wire":
                continue
            match = re.fullmatch(r"(\w+)\s*(?:\[(\d+):(\d+)\])?\s*(.+)", statement, flags=re.S)
            high, low = match.group(2), match.group(3)
            for name in (n.strip() for n in match.group(4).split(",")):
                if high is None:
                    ports.append(name)
                else:
                    step = 1 if int(low) <= int(high) else -1
                    ports += [f"{name}[{i}]" for i in range(int(low), int(high) + step, step)]
            continue
        match = re.fullmatch(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)", statement, flags=re.S)
        if not match:
            fail(f"{path.name}: cannot read '{statement[:60]}'")
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match.group(3)))
        instances.append((match.group(2).lstrip("\\"), match.group(1), pins))
    return ports, instances


def read_def_components(path):
    """Instance name to master of every placed component."""
    text = path.read_text()
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, flags=re.S | re.M)
    if not section:
        fail(f"{path.name} has no COMPONENTS section")
    return {m.group(1).replace("\\", ""): m.group(2)
            for m in re.finditer(r"^\s*-\s+(\S+)\s+(\S+)", section.group(1), flags=re.M)}


def read_spef(path):
    """Total capacitance in farads of every net in a SPEF file."""
    text = path.read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, flags=re.M)
    scales = {"PF": 1e-12, "FF": 1e-15}
    if not unit or unit.group(2).upper() not in scales:
        fail(f"{path.name} has no readable *C_UNIT")
    scale = float(unit.group(1)) * scales[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, flags=re.M))
    totals = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, flags=re.M):
        totals[names.get(key, key)] = float(value) * scale
    return totals


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: write_spice.py WORKDIR OUTDIR")
    results = Path(sys.argv[1]) / "results/sky130hd/pga_ctrl/base"
    outdir = Path(sys.argv[2])
    for name in ("6_final.v", "6_final.def", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"{results / name} is missing")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    kit = read_kit(Path(os.environ["PDK_ROOT"]) / KIT_SPICE)
    ports, instances = read_verilog(results / "6_final.v")
    print(f"write_spice: {len(instances)} instances in 6_final.v", file=sys.stderr)

    # Check the ports against the subcircuit line
    if sorted(node(p) for p in ports) != sorted(PORTS[:-2]):
        fail(f"6_final.v ports {sorted(ports)} differ from the pga_ctrl ports")

    # Add supply-only device cells that write_verilog leaves out, such as decaps
    logical = {name for name, _, _ in instances}
    for name, master in sorted(read_def_components(results / "6_final.def").items()):
        if name in logical:
            continue
        if master not in kit:
            fail(f"{master} of {name} is not a kit cell")
        if not kit[master]["devices"]:
            continue
        if not set(kit[master]["pins"]) <= set(SUPPLIES):
            fail(f"{name} ({master}) has signal pins but is missing from 6_final.v")
        instances.append((name, master, {}))

    # Map every net to a node, refusing two nets on one node
    nodes = {}
    for _, _, pins in instances:
        for net in pins.values():
            if net:
                nodes[net.lstrip("\\")] = node(net)
    if len(set(nodes.values())) != len(nodes) or set(nodes.values()) & {"vdd", "vss"}:
        fail("two nets map to one SPICE node")

    # Write one X line per device cell
    lines = []
    for name, master, pins in sorted(instances):
        if master not in kit:
            fail(f"{master} of {name} is not a kit cell")
        if not kit[master]["devices"]:
            continue
        terminals = []
        for pin in kit[master]["pins"]:
            if pin in SUPPLIES:
                terminals.append(SUPPLIES[pin])
            elif pins.get(pin):
                terminals.append(nodes[pins[pin].lstrip("\\")])
            else:
                terminals.append(node(f"nc_{name}_{pin}"))
        unknown = set(pins) - set(kit[master]["pins"])
        if unknown:
            fail(f"{name} ({master}) has pins {sorted(unknown)} that the kit cell lacks")
        lines.append(f"x{node(name)} {' '.join(terminals)} {master}")

    # Lump the routed wire capacitance of every net to vss
    caps = []
    for net, farads in sorted(read_spef(results / "6_final.spef").items(),
                              key=lambda item: node(item[0])):
        key = net.replace("\\", "")
        if key not in nodes:
            fail(f"6_final.spef net {net} is not in 6_final.v")
        if farads > 0:
            caps.append(f"cw_{nodes[key]} {nodes[key]} vss {farads * 1e15:.3f}f")
    print(f"write_spice: {len(caps)} wire loads from 6_final.spef", file=sys.stderr)

    # Write the cells, which the macro's layout is compared with
    cells = [
        "* pga_ctrl gain decoder and power-down drivers, routed",
        "",
        "* Generated by flow/write_spice.py from the routed netlist (6_final.v and",
        "* 6_final.def of the OpenROAD flow). Do not edit by hand, rerun the flow instead.",
        "* Fill and tap cells hold no devices and are left out. The routed wire loads",
        "* are in pga_ctrl_wires.spice, because LVS refuses a capacitor here.",
        "",
        f".subckt pga_ctrl {' '.join(PORTS)}",
        "", "* cells", *lines,
        "", ".ends pga_ctrl", "",
    ]

    # Write the wire loads, which only the simulated top instantiates
    wires = [
        "* pga_ctrl routed wire loads",
        "",
        "* Generated by flow/write_spice.py from 6_final.spef of the OpenROAD flow. Do not",
        "* edit by hand, rerun the flow instead. Each net's extracted wire capacitance,",
        "* coupling included, is lumped to vss.",
        "",
        f".subckt pga_ctrl_wires {' '.join(PORTS[:-2] + ['vss'])}",
        *caps,
        ".ends pga_ctrl_wires", "",
    ]
    outdir.mkdir(parents=True, exist_ok=True)
    for name, text in (("pga_ctrl.spice", cells), ("pga_ctrl_wires.spice", wires)):
        (outdir / name).write_text("\n".join(text))
        print(f"write_spice: wrote {outdir / name}", file=sys.stderr)


if __name__ == "__main__":
    main()
